# Run cross_pair_op

Made by `make cross-pair-calc` (doc/calc/cross_pair.py) from
designs/vco2g44/design.toml, one ngspice run a corner. The tank is the
assumed one of doc/design.rst, G_tank = 1.953 mS differential.

| corner | VGS V | gm mS | gds mS | gm/ID 1/V | G_neg mS | ratio | ratio, 0.8 W | ratio, half W | Cgs1 fF | Cgd1 fF | C3 fF | Cgb3 fF | G_N mS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.674 | 10.47 | 0.595 | 16.8 | 4.94 | 2.53 | 2.44 | 2.24 | 144.4 | 84.6 | 40.5 | 51.0 | 0.406 |
| tt_cold | 0.723 | 12.04 | 0.637 | 19.3 | 5.70 | 2.92 | 2.84 | 2.65 | 148.2 | 87.9 | 39.6 | 52.2 | 0.369 |
| tt_hot | 0.635 | 9.71 | 0.562 | 15.5 | 4.58 | 2.34 | 2.25 | 2.05 | 142.5 | 82.8 | 42.3 | 49.6 | 0.431 |
| ss_cold | 0.753 | 12.09 | 0.528 | 19.3 | 5.78 | 2.96 | 2.86 | 2.62 | 148.2 | 86.8 | 38.2 | 52.0 | 0.360 |
| ss_hot | 0.672 | 9.97 | 0.431 | 15.9 | 4.77 | 2.44 | 2.35 | 2.15 | 143.3 | 82.7 | 40.7 | 49.4 | 0.417 |
| ff_cold | 0.686 | 13.19 | 0.803 | 21.1 | 6.19 | 3.17 | 3.11 | 2.95 | 147.8 | 88.2 | 41.1 | 52.4 | 0.340 |
| ff_hot | 0.606 | 9.42 | 0.778 | 15.1 | 4.32 | 2.21 | 2.14 | 1.97 | 142.3 | 83.4 | 44.1 | 49.7 | 0.453 |

Worst start-up corner: ff_hot.
