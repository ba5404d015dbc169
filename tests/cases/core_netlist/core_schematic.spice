* core_schematic.spice  a core of two cells, as xschem writes it
.subckt vco2g44_core OUTP OUTN VDD VSS
XGM OUTP OUTN TAIL VDD VSS vco2g44_gm
XTANK OUTP OUTN VDD VSS vco2g44_tank
.ends
