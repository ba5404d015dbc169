* a small gm cell in the form of Magic's rc extraction: two cross-pair
* fingers a side, one auxiliary finger a side, a looped wire mesh on each
* net, and a capacitor on a drain terminal
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
X0 OUTP__t1 OUTN__t1 TAIL__t1 TAIL__t2 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 TAIL__t3 OUTN__t2 OUTP__t2 TAIL__t4 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 OUTN__t3 OUTP__t3 TAIL__t5 TAIL__t6 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 TAIL__t7 OUTP__t4 OUTN__t4 TAIL__t8 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 OUTP__t5 OUTN__t5 OUTP__t5 VB__t1 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X5 OUTN__t6 OUTP__t6 OUTN__t6 VB__t2 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
Rw0 OUTP OUTP__n1 0.5
Rw1 OUTP__n1 OUTP__n2 1.0
Rw2 OUTP OUTP__n2 2.0
Rw3 OUTP__n1 OUTP__t1 40
Rw4 OUTP__n2 OUTP__t2 42
Rw5 OUTP__n1 OUTP__t3 450
Rw6 OUTP__n2 OUTP__t4 470
Rw7 OUTP__n1 OUTP__t5 20
Rw8 OUTP__n2 OUTP__t6 380
Rw9 OUTP__t1 OUTP__t2 5000
Rw10 OUTN OUTN__n1 0.5
Rw11 OUTN__n1 OUTN__n2 1.0
Rw12 OUTN OUTN__n2 2.0
Rw13 OUTN__n1 OUTN__t3 40
Rw14 OUTN__n2 OUTN__t4 42
Rw15 OUTN__n1 OUTN__t1 450
Rw16 OUTN__n2 OUTN__t2 470
Rw17 OUTN__n1 OUTN__t6 20
Rw18 OUTN__n2 OUTN__t5 380
Rw19 TAIL TAIL__n1 0.8
Rw20 TAIL__n1 TAIL__n2 1.5
Rw21 TAIL TAIL__n2 3.0
Rw22 TAIL__n1 TAIL__t1 35
Rw23 TAIL__n2 TAIL__t3 36
Rw24 TAIL__n1 TAIL__t5 35
Rw25 TAIL__n2 TAIL__t7 36
Rw26 TAIL__n1 TAIL__t2 130
Rw27 TAIL__n2 TAIL__t4 135
Rw28 TAIL__n1 TAIL__t6 130
Rw29 TAIL__n2 TAIL__t8 135
Rw30 TAIL__t2 TAIL__t6 400
Rw31 VB VB__t1 130
Rw32 VB VB__t2 140
Rw33 VB__t1 VB__t2 2000
Cw0 OUTP__n1 OUTN__n1 5e-15
Cw1 TAIL__n2 VDD 7e-15
Cw2 OUTP__t1 VSS 1e-15
.ends vco2g44_gm
