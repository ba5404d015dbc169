# Run op_corners

Made by `make op-corners` (doc/calc/op_corners.py) at revision 4cfe714. The op bench runs
at every corner on the gm cell as `signoff extract` gives it (parasitics "rc"), the other cells
from their schematics, at the corner's covering code from designs/vco2g44/design.toml. The
model's figures are that file's f0_small_ghz and startup_ratio_bench. At ss the cross pair is
also drawn, extracted and run with 8 fingers, half of the design's.

| corner | code | cell | f0 Vtune 0 GHz, bench / model | f0 Vtune 1.0 V GHz, bench / model | ratio, bench / model |
|---|---|---|---|---|---|
| tt | 3 | whole | 2.4554 / 2.4649 | 2.7422 / 2.7544 | 3.316 / 3.399 |
| tt_cold | 3 | whole | 2.4535 / 2.4717 | 2.7373 / 2.7616 | 4.528 / 4.646 |
| tt_hot | 2 | whole | 2.4915 / 2.4970 | 2.7949 / 2.8014 | 2.672 / 2.742 |
| ss_cold | 3 | whole | 2.4608 / 2.4779 | 2.7162 / 2.7388 | 4.148 / 4.235 |
| ss_cold | 3 | halved | 2.6762 / - | 3.0143 / - | 3.331 / 3.481 |
| ss_hot | 2 | whole | 2.5034 / 2.5094 | 2.7780 / 2.7856 | 2.546 / 2.603 |
| ss_hot | 2 | halved | 2.7277 / - | 3.0918 / - | 2.171 / 2.267 |
| ff_cold | 2 | whole | 2.4815 / 2.4996 | 2.7843 / 2.8077 | 5.418 / 5.599 |
| ff_hot | 2 | whole | 2.4805 / 2.4851 | 2.7879 / 2.7913 | 2.795 / 2.891 |
