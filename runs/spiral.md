# Run spiral

Made by `gradetank spiral` from designs/vco2g44/design.toml and the corners of signoff/vco2g44.limits.toml,
with the closed-form model of gradetank/spiral.py at 2.44 GHz. No field solver was run.

The design's spiral is an octagon of 393.01 um, 4 turns of 8.585 um at 3.875 um spacing (inner diameter 301.08 um, area 154457 um2). Its figures at each corner are these.

| corner | L nH | R ohm | Cox fF | Cunder fF | Rsub ohm | Csub fF | Q | Q lossless sub | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.65 | 17.43 | 255.1 | 15.12 | 878.8 | 11.99 | 5.451 | 7.499 | 10.52 |
| tt_cold | 10.65 | 13.25 | 255.1 | 15.12 | 878.8 | 11.99 | 6.446 | 9.874 | 10.52 |
| tt_hot | 10.65 | 20.95 | 255.1 | 15.12 | 878.8 | 11.99 | 4.821 | 6.232 | 10.52 |
| ss_cold | 10.65 | 14.92 | 255.1 | 15.12 | 878.8 | 11.99 | 6.009 | 8.766 | 10.52 |
| ss_hot | 10.65 | 23.55 | 255.1 | 15.12 | 878.8 | 11.99 | 4.44 | 5.537 | 10.52 |
| ff_cold | 10.65 | 11.43 | 255.1 | 15.12 | 878.8 | 11.99 | 7.002 | 11.45 | 10.52 |
| ff_hot | 10.65 | 18.09 | 255.1 | 15.12 | 878.8 | 11.99 | 5.32 | 7.222 | 10.52 |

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
| 1 | 0.5 | 6.66 | 5.06 |
| 1 | 1 | 6.03 | 4.69 |
| 1 | 2 | 5.25 | 4.21 |
| 10 | 0.5 | 4.98 | 4.08 |
| 10 | 1 | 5.45 | 4.44 |
| 10 | 2 | 6.44 | 5.11 |
| 50 | 0.5 | 7.04 | 5.47 |
| 50 | 1 | 7.74 | 5.92 |
| 50 | 2 | 8.28 | 6.24 |

The model against the published spiral of tests/fixtures/spiral_l6n2.toml (IHP SG13G2 L6n2, measured), with that chip's stack, is this. L is in nH.

| quantity | GHz | measured | model | error |
|---|---|---|---|---|
| L | 0.1 | 4.94 | 5.15 | +4.3 % |
| L | 4 | 5.59 | 5.27 | -5.8 % |
| Q | 1 | 6.46 | 6.77 | +4.8 % |
| Q | 5 | 15.9 | 9.17 | -42.3 % |

The model puts the reference spiral's self-resonance at 26.9 GHz, against the measured 11.07 GHz, because it has no capacitance between neighbouring turns.
