# ISF and phase-noise budget at tt

Run of revision 760b2bc by `make isf-figure`: the isf bench's deck at tt, band centre
(Vtune 0.5 V), on the drawn core as sign-off simulates it, post-processed by
gradetank.isf. The oscillation is at 2.4423 GHz, and
q_max is 316.3 fC. CPU time 61 s user, 0 s system.

Gamma_rms across the tank is 0.7623, C0 of the ISF from OUTP to TAIL is
0.1380, and the largest move of the amplitude after an injection is
0.39%.

The noise budget at 1 MHz offset, in dBc/Hz, is given in the following table.

| source | L(1 MHz) |
|---|---|
| thermal noise of the core and spiral, through the ISF across the tank | -109.4 |
| device flicker noise, through C0 of the ISF from OUTP to TAIL | -110.5 |
| tail source, thermal | -120.7 |
| tail source, flicker | -119.0 |
| spiral, part of the thermal line | -118.6 |
| gm cell, part of the thermal line | -110.0 |
| tank cell, part of the thermal line | -130.4 |
| bias cell, part of the thermal line | -172.1 |
| total | -106.5 |

The ISF of each injection is given in the following table.

| phase (cycles) | across the tank | OUTP to TAIL | TAIL to VSS |
|---|---|---|---|
| 0.0000 | +1.0128 | -0.6715 | +0.0286 |
| 0.0625 | +0.8225 | -0.5893 | +0.0235 |
| 0.1250 | +0.4627 | -0.2910 | -0.0424 |
| 0.1875 | +0.0502 | +0.1054 | -0.1037 |
| 0.2500 | -0.3698 | +0.4425 | -0.1488 |
| 0.3125 | -0.7338 | +0.6769 | -0.1659 |
| 0.3750 | -0.9681 | +0.7087 | -0.1308 |
| 0.4375 | -1.0686 | +0.5359 | -0.0444 |
| 0.4999 | -1.0123 | +0.3321 | +0.0237 |
| 0.5625 | -0.8120 | +0.2323 | +0.0249 |
| 0.6249 | -0.4802 | +0.2042 | -0.0404 |
| 0.6875 | -0.0623 | +0.1663 | -0.1056 |
| 0.7499 | +0.3455 | +0.0894 | -0.1560 |
| 0.8125 | +0.7068 | -0.0474 | -0.1639 |
| 0.8748 | +0.9728 | -0.2737 | -0.1209 |
| 0.9373 | +1.0675 | -0.5164 | -0.0376 |
