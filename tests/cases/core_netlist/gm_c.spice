* gm_c.spice  the gm cell's capacitance-only extraction
.subckt vco2g44_gm OUTP OUTN TAIL VDD VSS
X0 OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
Cw0 OUTP OUTN 10e-15
Cw1 OUTP VSS 3e-15
Cw2 OUTN VSS 3e-15
Cw3 TAIL VSS 5e-15
.ends
