* hard_start_core.spice  ideal tank that oscillates only once kicked
* A quintic conductance across the tank loses at a small swing and gives at
* the amplitudes between its two roots, so a kick near the swing settles at
* the upper root and a small kick dies away. The test gives the differential
* capacitance (c_base), the linear, cubic and quintic terms (g_one, g_three,
* g_five) and the supply current (i_core).

.subckt vco2g44_tank OUTP OUTN VTUNE B0 B1 B2 VDD VSS
ccap OUTP OUTN C='c_base'
bneg OUTP OUTN i = g_one * v(OUTP, OUTN) - g_three * v(OUTP, OUTN) * v(OUTP, OUTN) * v(OUTP, OUTN) + g_five * v(OUTP, OUTN) * v(OUTP, OUTN) * v(OUTP, OUTN) * v(OUTP, OUTN) * v(OUTP, OUTN)
bsupply VDD VSS i = i_core
.ends vco2g44_tank

* no pair in the gm cell
.subckt vco2g44_gm OUTP OUTN TAIL VB VDD VSS
rtail TAIL VSS 1k
.ends vco2g44_gm

.subckt vco2g44_bias IBIAS TAIL VSS
rbias IBIAS VSS 20k
.ends vco2g44_bias
