* ideal_core.spice  ideal tank with a cubic negative resistor
* The test gives the parameters: the differential capacitance at code 0 and
* Vtune 0 (c_base), its step per code (c_code) and its fall over 1 V of Vtune
* (c_tune); the cubic's linear term at Vtune 0 (g_one), its slope in Vtune
* (g_tune) and its cubic term (g_three); the supply current at Vtune 0
* (i_core) and its slope in Vtune (i_tune).

* the tank cell holds all of it, because it alone sees Vtune
.subckt vco2g44_tank OUTP OUTN VTUNE B0 B1 B2 VDD VSS
bcode code VSS v = (v(B0) > 0.5 ? 1 : 0) + (v(B1) > 0.5 ? 2 : 0) + (v(B2) > 0.5 ? 4 : 0)
ccap OUTP OUTN C='c_base + c_code * v(code) - c_tune * v(VTUNE)'
bneg OUTP OUTN i = -(g_one + g_tune * v(VTUNE)) * v(OUTP, OUTN) + g_three * v(OUTP, OUTN) * v(OUTP, OUTN) * v(OUTP, OUTN)
bsupply VDD VSS i = i_core + i_tune * v(VTUNE)
.ends vco2g44_tank

* no pair in the gm cell
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
rtail TAIL VSS 1k
.ends vco2g44_gm

.subckt vco2g44_bias IBIAS TAIL VSS
rbias IBIAS VSS 20k
.ends vco2g44_bias
