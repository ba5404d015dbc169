# Run op_corners

Made by `make op-corners` (doc/calc/op_corners.py) at revision 3b2b81c. The op bench runs
at every corner on the drawn core as sign-off simulates it (`make core-netlist`), its separate
gm instance as `signoff extract` gives the gm cell (parasitics "rc"). Its bank sources hold the
corner's code from designs/vco2g44/design.toml, where it reads the small-signal resonance and
the start-up ratio at the Vtune ends, beside that file's f0_small_ghz and startup_ratio_bench.
Its search then finds the covering code and the Vtune where that code oscillates at each band
edge, where it reads the start-up ratio that sign-off judges (the worse edge, in bold). At ss
the cross pair is also drawn, extracted and run with 8 fingers, half of the design's,
its rc extraction standing unreduced in the core.

| corner | code | cell | f0 Vtune 0 GHz, bench / model | f0 Vtune 1.0 V GHz, bench / model | ratio at the Vtune ends, bench / model | covering code | ratio at 2.400 GHz (Vtune) | ratio at 2.4835 GHz (Vtune) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | whole | 2.3806 / 2.3926 | 2.6759 / 2.6918 | 3.168 / 3.244 | 3 | 2.921 (0.309 V) | **2.809 (0.613 V)** |
| tt_cold | 2 | whole | 2.3410 / 2.3601 | 2.6176 / 2.6435 | 4.232 / 4.348 | 3 | 4.033 (0.282 V) | **3.841 (0.608 V)** |
| tt_hot | 1 | whole | 2.3770 / 2.3844 | 2.6735 / 2.6828 | 2.481 / 2.537 | 3 | **2.226 (0.434 V)** | 2.242 (0.656 V) |
| ss_cold | 2 | whole | 2.3525 / 2.3733 | 2.6033 / 2.6310 | 3.882 / 3.974 | 4 | **3.523 (0.311 V)** | 3.600 (0.591 V) |
| ss_cold | 2 | halved | 2.5362 / - | 2.8588 / - | 3.152 / 3.295 | 7 | **2.516 (0.387 V)** | 2.635 (0.622 V) |
| ss_hot | 1 | whole | 2.3932 / 2.4041 | 2.6637 / 2.6780 | 2.372 / 2.420 | 3 | **2.152 (0.294 V)** | 2.170 (0.548 V) |
| ss_hot | 1 | halved | 2.5851 / - | 2.9336 / - | 2.043 / 2.126 | 6 | **1.614 (0.401 V)** | 1.684 (0.590 V) |
| ff_cold | 1 | whole | 2.3605 / 2.3816 | 2.6523 / 2.6804 | 5.087 / 5.265 | 3 | 4.537 (0.540 V) | **4.528 (0.788 V)** |
| ff_hot | 1 | whole | 2.3623 / 2.3661 | 2.6606 / 2.6630 | 2.598 / 2.671 | 3 | **2.270 (0.608 V)** | 2.333 (0.794 V) |
