# Run cross_pair_op

Made by `make cross-pair-calc` (doc/calc/cross_pair.py) from
doc/calc/hand_design.toml, one ngspice run a corner. The tank is the
assumed one of doc/design.rst, G_tank = 1.953 mS differential.

| corner | VGS V | gm mS | gds mS | gm/ID 1/V | G_neg mS | ratio | ratio, 0.8 W | ratio, half W | Cgs1 fF | Cgd1 fF | C3 fF | Cgb3 fF | G_N mS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.692 | 11.07 | 0.572 | 17.7 | 5.25 | 2.69 | 2.60 | 2.40 | 146.4 | 85.7 | 40.5 | 50.4 | 0.392 |
| tt_cold | 0.726 | 13.26 | 0.619 | 21.2 | 6.32 | 3.24 | 3.11 | 2.82 | 148.3 | 87.1 | 39.6 | 51.6 | 0.333 |
| tt_hot | 0.663 | 9.62 | 0.542 | 15.4 | 4.54 | 2.32 | 2.26 | 2.11 | 145.2 | 84.9 | 42.2 | 49.0 | 0.451 |
| ss_cold | 0.764 | 13.20 | 0.480 | 21.1 | 6.36 | 3.26 | 3.13 | 2.85 | 149.2 | 87.1 | 38.2 | 52.2 | 0.333 |
| ss_hot | 0.697 | 9.81 | 0.386 | 15.7 | 4.71 | 2.41 | 2.35 | 2.20 | 145.5 | 84.5 | 40.6 | 49.6 | 0.436 |
| ff_cold | 0.670 | 14.13 | 0.848 | 22.6 | 6.64 | 3.40 | 3.27 | 2.97 | 146.1 | 85.0 | 41.1 | 51.0 | 0.307 |
| ff_hot | 0.620 | 9.59 | 0.826 | 15.3 | 4.38 | 2.24 | 2.17 | 1.99 | 144.6 | 84.7 | 43.9 | 48.4 | 0.456 |

Worst start-up corner: ff_hot.
