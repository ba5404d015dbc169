# ISF and phase-noise budget at tt

Run of revision 9ffc3e7 by `make isf-figure`: the isf bench's deck at tt, band centre
(Vtune 0.5 V), with the extracted gm cell and the tank and bias cells from their
schematics, post-processed by gradetank.isf. The oscillation is at 2.4405 GHz, and
q_max is 315.2 fC. CPU time 465 s user, 1 s system.

Gamma_rms across the tank is 0.7737, C0 of the ISF from OUTP to TAIL is
0.1754, and the largest move of the amplitude after an injection is
0.37%.

The noise budget at 1 MHz offset, in dBc/Hz, is given in the following table.

| source | L(1 MHz) |
|---|---|
| thermal noise of the core and spiral, through the ISF across the tank | -109.1 |
| device flicker noise, through C0 of the ISF from OUTP to TAIL | -108.2 |
| tail source, thermal | -118.9 |
| tail source, flicker | -117.0 |
| spiral, part of the thermal line | -118.4 |
| gm cell, part of the thermal line | -109.7 |
| tank cell, part of the thermal line | -128.7 |
| bias cell, part of the thermal line | -182.6 |
| total | -105.1 |

The ISF of each injection is given in the following table.

| phase (cycles) | across the tank | OUTP to TAIL | TAIL to VSS |
|---|---|---|---|
| 0.0000 | +1.0311 | -0.6661 | +0.0319 |
| 0.0625 | +0.8123 | -0.5975 | +0.0244 |
| 0.1249 | +0.4413 | -0.2829 | -0.0521 |
| 0.1874 | +0.0156 | +0.1014 | -0.1263 |
| 0.2499 | -0.3855 | +0.4558 | -0.1753 |
| 0.3124 | -0.7382 | +0.7123 | -0.1935 |
| 0.3749 | -0.9942 | +0.7787 | -0.1618 |
| 0.4374 | -1.0869 | +0.6192 | -0.0589 |
| 0.4999 | -1.0321 | +0.3602 | +0.0299 |
| 0.5624 | -0.8303 | +0.2200 | +0.0244 |
| 0.6249 | -0.4747 | +0.1830 | -0.0514 |
| 0.6875 | -0.0531 | +0.1431 | -0.1257 |
| 0.7500 | +0.3534 | +0.0850 | -0.1763 |
| 0.8125 | +0.7181 | -0.0217 | -0.1976 |
| 0.8750 | +0.9871 | -0.2154 | -0.1614 |
| 0.9375 | +1.0944 | -0.4720 | -0.0572 |
