# Run device_tables

Made by `gradetank tables` (the tables in build/tables) and `gradetank tables --plot`
(this summary and the figures doc/figures/gm_id.png and doc/figures/varactor.png),
from the corners of signoff/vco2g44.limits.toml.
The build printed: tables: 21 ngspice runs on 8 workers, 131.8 s user + 17.8 s system

The cross-pair device carries 5.521 uA/um at L 0.15 um with VDS = VGS and
VSB = 0 (design.toml). The varactor is one 5 x 0.5 um finger over
the tuning window of 0 to 1 V gate to well, and the switch is 16 um wide.

| corner | VGS V | gm/ID 1/V | Cgg fF/um | var C 0 V fF | var C 1 V fF | least var Q | at V | MIM fF/um2 | MIM fF/um | switch on mS | switch off fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.724 | 16.16 | 1.186 | 4.87 | 21.73 | 2.95 | 0.35 | 2.000 | 0.1500 | 7.84 | 9.33 |
| tt_cold | 0.753 | 19.04 | 1.204 | 4.87 | 21.88 | 3.70 | 0.35 | 2.000 | 0.1500 | 8.48 | 8.69 |
| tt_hot | 0.700 | 14.21 | 1.176 | 4.87 | 21.58 | 2.51 | 0.35 | 2.000 | 0.1500 | 7.38 | 9.59 |
| ss_cold | 0.792 | 18.98 | 1.206 | 4.05 | 19.64 | 3.41 | 0.46 | 2.230 | 0.2732 | 7.31 | 9.00 |
| ss_hot | 0.733 | 14.55 | 1.174 | 4.05 | 19.21 | 2.31 | 0.46 | 2.230 | 0.2732 | 6.39 | 9.97 |
| ff_cold | 0.696 | 20.35 | 1.184 | 6.93 | 24.09 | 4.30 | 0.23 | 1.780 | 0.0489 | 10.75 | 8.34 |
| ff_hot | 0.656 | 13.98 | 1.173 | 6.91 | 23.94 | 2.91 | 0.23 | 1.780 | 0.0489 | 8.21 | 9.15 |

Least varactor Q over the tuning window: 2.31 at corner ss_hot.
