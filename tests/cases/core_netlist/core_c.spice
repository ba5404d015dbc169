* core_c.spice  the core's capacitance-only extraction
.subckt vco2g44_core OUTP OUTN VDD VSS
X0 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 OUTP VDD VSS sky130_fd_pr__cap_var_lvt w=3 l=0.35
Cw0 OUTP OUTN 12e-15
Cw1 OUTP VSS 9e-15
Cw2 OUTN VSS 7e-15
Cw3 tail VSS 4.99e-15
Cw4 xtank_pa0 VSS 2.1e-15
Cw5 OUTP VDD 1e-15
.ends
