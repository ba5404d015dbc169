* run at tt, 1 V, 27 C
.option seed=1
.temp 27
.param vdd=1.0
.include "spiral.spice"
.include cells.spice
XGM OUTP OUTN TAIL VB VDD VSS vco2g44_gm
XTANK OUTP OUTN VTUNE B0 B1 B2 VDD VSS vco2g44_tank
XBIAS IBIAS TAIL VSS vco2g44_bias
VVDD VDD 0 {vdd}
VTUNE VTUNE 0 0
xl OUTP OUTN VDD VSS vco2g44_spiral
ikick OUTN OUTP dc 0 pulse(0 17.49m 0 5p 5p 10p)
vt0 isf_t0 0 dc 1
vw isf_w 0 dc 1e-12
vadiff isf_adiff 0 dc 0
bpulses isf_p 0 v = exp(-(time - v(isf_t0)) * (time - v(isf_t0)) / (v(isf_w) * v(isf_w)))
bdiff OUTN OUTP i = v(isf_adiff) * v(isf_p)
rpdiff OUTP pdiff 1e+15 noisy=0
cpdiff pdiff OUTN 1e-18
rptail TAIL ptail 1e+15 noisy=0
cptail ptail VSS 1e-18
vnin nin 0 dc 0 ac 1
.control
set num_threads = 1
let code = 0
let h = 0
let code = 7
op
let const.vdd_v = v(VDD)
let code = 3
.endc
.end
