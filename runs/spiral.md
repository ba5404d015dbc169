# Run spiral

Made by `gradetank spiral` from designs/vco2g44/design.toml and the corners of signoff/vco2g44.limits.toml,
with the closed-form model of gradetank/spiral.py at 2.44 GHz. No field solver was run.

The design's spiral is an octagon of 367.685 um, 4 turns of 9.23 um at 4 um spacing (inner diameter 269.845 um, area 135192 um2). Its figures at each corner are these.

| corner | L nH | R ohm | Cox fF | Cunder fF | Rsub ohm | Csub fF | Q | Q lossless sub | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.283 | 15.33 | 252.1 | 17.48 | 817.4 | 12.89 | 5.655 | 7.636 | 10.59 |
| tt_cold | 9.283 | 11.66 | 252.1 | 17.48 | 817.4 | 12.89 | 6.74 | 10.05 | 10.59 |
| tt_hot | 9.283 | 18.42 | 252.1 | 17.48 | 817.4 | 12.89 | 4.977 | 6.346 | 10.59 |
| ss_cold | 9.283 | 13.06 | 252.1 | 17.48 | 817.4 | 12.89 | 6.28 | 8.968 | 10.59 |
| ss_hot | 9.283 | 20.6 | 252.1 | 17.48 | 817.4 | 12.89 | 4.588 | 5.669 | 10.59 |
| ff_cold | 9.283 | 10.17 | 252.1 | 17.48 | 817.4 | 12.89 | 7.308 | 11.53 | 10.59 |
| ff_hot | 9.283 | 16.09 | 252.1 | 17.48 | 817.4 | 12.89 | 5.472 | 7.273 | 10.59 |

Q lossless sub takes the oxide capacitance straight to a lossless ground, so it leaves out the substrate loss but keeps the capacitance.

Sizes around the plan's 4 to 6 nH and 300 to 450 um, with underpasses as wide as the trace, at tt (27 C) and ss_hot (85 C), are these.

| outer / W / S um / turns | L nH | L Wheeler nH | R tt | R ss_hot | Cox fF | Q tt | Q tt lossless sub | Q ss_hot | Q ss_hot lossless sub |
|---|---|---|---|---|---|---|---|---|---|
| 300 / 8 / 2 / 3 | 5.11 | 5.07 | 11.3 | 15.1 | 140 | 6.02 | 6.58 | 4.60 | 4.89 |
| 330 / 8 / 3 / 3 | 5.69 | 5.63 | 12.1 | 16.3 | 154 | 6.09 | 6.77 | 4.65 | 5.00 |
| 360 / 10 / 3 / 3 | 5.94 | 5.91 | 11.6 | 15.3 | 208 | 6.15 | 7.14 | 4.86 | 5.39 |
| 400 / 12 / 3 / 2 | 3.47 | 3.36 | 8.3 | 10.7 | 191 | 5.74 | 6.09 | 4.54 | 4.72 |
| 420 / 10 / 3 / 3 | 7.43 | 7.33 | 13.7 | 18.1 | 246 | 5.94 | 7.22 | 4.77 | 5.46 |
| 450 / 14 / 3 / 2 | 3.87 | 3.75 | 9.11 | 11.5 | 251 | 5.61 | 6.05 | 4.56 | 4.81 |

The substrate resistivity is an assumption, because the kit does not state it. The design's Q at tt and ss_hot with other resistivities and substrate depths is this.

| ohm cm | depth / mean radius | Q tt | Q ss_hot |
|---|---|---|---|
| 1 | 0.5 | 6.94 | 5.28 |
| 1 | 1 | 6.40 | 4.96 |
| 1 | 2 | 5.67 | 4.52 |
| 10 | 0.5 | 5.30 | 4.32 |
| 10 | 1 | 5.65 | 4.59 |
| 10 | 2 | 6.54 | 5.19 |
| 50 | 0.5 | 7.12 | 5.54 |
| 50 | 1 | 7.76 | 5.94 |
| 50 | 2 | 8.25 | 6.24 |

The model against the published spiral of tests/fixtures/spiral_l6n2.toml (IHP SG13G2 L6n2, measured), with that chip's stack, is this. L is in nH.

| quantity | GHz | measured | model | error |
|---|---|---|---|---|
| L | 0.1 | 4.94 | 5.15 | +4.3 % |
| L | 4 | 5.59 | 5.27 | -5.8 % |
| Q | 1 | 6.46 | 6.77 | +4.8 % |
| Q | 5 | 15.9 | 9.17 | -42.3 % |

The model puts the reference spiral's self-resonance at 26.9 GHz, against the measured 11.07 GHz, because it has no capacitance between neighbouring turns.
