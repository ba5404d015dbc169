* the gm cell with its cross pair left out: only the auxiliary pair, so the
* core cannot start and the op bench must say so
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
XM3 OUTN OUTP OUTN VB sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725
+ nrs=0.00725 sa=0 sb=0 sd=0
XM4 OUTP OUTN OUTP VB sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725
+ nrs=0.00725 sa=0 sb=0 sd=0
.ends
