* tank_c.spice  the tank cell's capacitance-only extraction
.subckt vco2g44_tank OUTP OUTN VDD VSS
X0 OUTP VDD VSS sky130_fd_pr__cap_var_lvt w=3 l=0.35
Cw0 OUTP VSS 4e-15
Cw1 OUTN VSS 4e-15
Cw2 pa0 VSS 2e-15
.ends
