* a gm cell whose cross pair names a model the kit does not have
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
XM1 OUTP OUTN TAIL TAIL sky130_fd_pr__nfet_01v8_garbled L=0.15 W=40 nf=8
XM2 OUTN OUTP TAIL TAIL sky130_fd_pr__nfet_01v8_garbled L=0.15 W=40 nf=8
.ends
