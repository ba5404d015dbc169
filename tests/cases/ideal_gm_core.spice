* ideal_gm_core.spice  ideal tank whose negative conductance sits in the gm cell
* The test gives the parameters: the differential capacitance at code 0 and
* Vtune 0 (c_base), its step per code (c_code) and its fall over 1 V of Vtune
* (c_tune); the gm cell's linear negative conductance (g_neg) and its cubic
* term (g_three); the tank's loss at Vtune 0 (g_loss) and its slope in Vtune
* (g_slope); the supply current (i_core). The op bench's second gm cell then
* reads G_neg = g_neg, and its tank loss is g_loss + g_slope Vtune.

.subckt vco2g44_tank OUTP OUTN VTUNE B0 B1 B2 VDD VSS
bcode code VSS v = (v(B0) > 0.5 ? 1 : 0) + (v(B1) > 0.5 ? 2 : 0) + (v(B2) > 0.5 ? 4 : 0)
ccap OUTP OUTN C='c_base + c_code * v(code) - c_tune * v(VTUNE)'
bloss OUTP OUTN i = (g_loss + g_slope * v(VTUNE)) * v(OUTP, OUTN)
bsupply VDD VSS i = i_core
.ends vco2g44_tank

.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
bneg OUTP OUTN i = -g_neg * v(OUTP, OUTN) + g_three * v(OUTP, OUTN) * v(OUTP, OUTN) * v(OUTP, OUTN)
rtail TAIL VSS 1k
.ends vco2g44_gm

.subckt vco2g44_bias IBIAS TAIL VSS
rbias IBIAS VSS 20k
.ends vco2g44_bias
