* a small netlist in the form of signoff's rc extraction of vco2g44_gm
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
X0 OUTP__label0xt1 OUTN__label2xt2 TAIL__label1xt3 TAIL__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 OUTN__label2xt5 OUTP__label0xt6 OUTN__label2xt5 VB__label3xt7 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X2 OUTP__label0xt8 OUTP__label0xt8 OUTP__label0xt8 VB__label3xt9 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
Rw0 OUTP OUTP__label0xt1 2.5
Rw1 OUTN OUTN__label2xt2 50.0
Rw2 TAIL TAIL__label1xt3 1.5
Rw3 TAIL TAIL__label1xt4 10.0
Rw4 OUTN OUTN__label2xt5 3.0
Rw5 OUTP OUTP__label0xt6 40.0
Rw6 VB VB__label3xt7 100.0
Rw7 OUTP OUTP__label0xt8 3.0
Rw8 VB VB__label3xt9 100.0
Cw0 OUTN__label2xt2 OUTP__label0xt1 8e-15
Cw1 OUTP__label0xt1 TAIL__label1xt3 6e-15
Cw2 OUTN__label2xt5 VB__label3xt7 2e-15
Cw3 OUTP__label0xt6 VDD 1e-15
Cw4 TAIL VDD 9e-15
.ends vco2g44_gm
