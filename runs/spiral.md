# Run spiral

Made by `gradetank spiral` from designs/vco2g44/design.toml and the corners of signoff/vco2g44.limits.toml,
with the closed-form model of gradetank/spiral.py at 2.44 GHz. No field solver was run.

The design's spiral is an octagon of 363.76 um, 4 turns of 9.095 um at 3.865 um spacing (inner diameter 267.81 um, area 132321 um2). Its figures at each corner are these.

| corner | L nH | R ohm | Cox fF | Cunder fF | Rsub ohm | Csub fF | Q | Q lossless sub | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.23 | 15.36 | 246 | 16.97 | 829.5 | 12.7 | 5.688 | 7.625 | 10.76 |
| tt_cold | 9.23 | 11.68 | 246 | 16.97 | 829.5 | 12.7 | 6.793 | 10.04 | 10.77 |
| tt_hot | 9.23 | 18.46 | 246 | 16.97 | 829.5 | 12.7 | 4.999 | 6.337 | 10.76 |
| ss_cold | 9.23 | 13.1 | 246 | 16.97 | 829.5 | 12.7 | 6.322 | 8.949 | 10.76 |
| ss_hot | 9.23 | 20.66 | 246 | 16.97 | 829.5 | 12.7 | 4.602 | 5.658 | 10.76 |
| ff_cold | 9.23 | 10.18 | 246 | 16.97 | 829.5 | 12.7 | 7.38 | 11.53 | 10.77 |
| ff_hot | 9.23 | 16.1 | 246 | 16.97 | 829.5 | 12.7 | 5.507 | 7.272 | 10.76 |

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
| 1 | 0.5 | 6.96 | 5.28 |
| 1 | 1 | 6.44 | 4.98 |
| 1 | 2 | 5.73 | 4.55 |
| 10 | 0.5 | 5.35 | 4.34 |
| 10 | 1 | 5.69 | 4.60 |
| 10 | 2 | 6.55 | 5.19 |
| 50 | 0.5 | 7.12 | 5.53 |
| 50 | 1 | 7.74 | 5.92 |
| 50 | 2 | 8.21 | 6.21 |

The model against the published spiral of tests/fixtures/spiral_l6n2.toml (IHP SG13G2 L6n2, measured), with that chip's stack, is this. L is in nH.

| quantity | GHz | measured | model | error |
|---|---|---|---|---|
| L | 0.1 | 4.94 | 5.15 | +4.3 % |
| L | 4 | 5.59 | 5.27 | -5.8 % |
| Q | 1 | 6.46 | 6.77 | +4.8 % |
| Q | 5 | 15.9 | 9.17 | -42.3 % |

The model puts the reference spiral's self-resonance at 26.9 GHz, against the measured 11.07 GHz, because it has no capacitance between neighbouring turns.
