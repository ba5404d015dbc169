# Run op_corners

Made by `make op-corners` (doc/calc/op_corners.py) at revision 760b2bc. The op bench runs
at every corner on the drawn core as sign-off simulates it (`make core-netlist`), its separate
gm instance as `signoff extract` gives the gm cell (parasitics "rc"), at the corner's covering
code from designs/vco2g44/design.toml. The model's figures are that file's f0_small_ghz and
startup_ratio_bench. At ss the cross pair is also drawn, extracted and run with 8 fingers,
half of the design's, its rc extraction standing unreduced in the core.

| corner | code | cell | f0 Vtune 0 GHz, bench / model | f0 Vtune 1.0 V GHz, bench / model | ratio, bench / model |
|---|---|---|---|---|---|
| tt | 1 | whole | 2.3806 / 2.3926 | 2.6759 / 2.6918 | 3.168 / 3.244 |
| tt_cold | 2 | whole | 2.3410 / 2.3601 | 2.6177 / 2.6435 | 4.232 / 4.348 |
| tt_hot | 1 | whole | 2.3770 / 2.3844 | 2.6735 / 2.6828 | 2.481 / 2.537 |
| ss_cold | 2 | whole | 2.3525 / 2.3733 | 2.6033 / 2.6310 | 3.882 / 3.974 |
| ss_cold | 2 | halved | 2.5362 / - | 2.8588 / - | 3.152 / 3.295 |
| ss_hot | 1 | whole | 2.3932 / 2.4041 | 2.6637 / 2.6780 | 2.372 / 2.420 |
| ss_hot | 1 | halved | 2.5851 / - | 2.9336 / - | 2.043 / 2.126 |
| ff_cold | 1 | whole | 2.3605 / 2.3816 | 2.6523 / 2.6804 | 5.086 / 5.265 |
| ff_hot | 1 | whole | 2.3624 / 2.3661 | 2.6606 / 2.6630 | 2.598 / 2.671 |
