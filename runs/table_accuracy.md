# Table accuracy

The reader of gradetank/tables.py was compared with direct ngspice runs at corners tt and ss_hot.
This is run table_accuracy, made by `make table-accuracy` (doc/calc/table_accuracy.py) from the tables of build/tables.
The direct runs are in build/calc/table_accuracy and use the model cards, device geometry and conversions of the tables,
so the errors below are those of the interpolation alone. Every error is an absolute difference
divided by a positive reference value, and each table collects both corners.

The reader interpolates biases and accepts only the device sizes that the tables hold. The rows
marked off-grid were interpolated by this script between the neighbouring table sizes (the transistor
in 1/L, the varactor in W and L, the switch in W), which the reader refuses; they show why it refuses.

## NFET

Each nfet point is a separate instance with its own sources in one operating point run per corner and group.
There are 40 random biases at each table length and 20 at each of the
off-grid lengths 0.2, 0.3, 0.42, 0.6, 0.9 um, drawn with numpy default_rng(1)
over VGS 0.2 to 1 V, VDS 0.05 to 1.2 V and VSB 0 to 0.6 V. Both corners use the same biases.
The errors of id_w, gm_id and gds_w are relative to the direct value. The errors of the capacitances are
relative to the direct Cgg at the same bias, because Cgd in saturation is too small to be its own reference.

The nfet errors are these.

| quantity | points | largest error | where | 95th percentile |
|---|---|---|---|---|
| id_w, table L | 560 | 0.172 % | ss_hot, L 0.75 um, VGS 0.546 V, VDS 0.054 V, VSB 0.127 V | 0.1 % |
| gm_id, table L | 560 | 0.092 % | tt, L 0.18 um, VGS 0.924 V, VDS 0.069 V, VSB 0.182 V | 0.043 % |
| gds_w, table L | 560 | 0.324 % | tt, L 0.15 um, VGS 0.419 V, VDS 0.058 V, VSB 0.387 V | 0.142 % |
| cgg_w, table L | 560 | 0.045 % | tt, L 0.75 um, VGS 0.960 V, VDS 0.310 V, VSB 0.098 V | 0.029 % |
| cgs_w, table L | 560 | 0.159 % | ss_hot, L 1 um, VGS 0.740 V, VDS 0.122 V, VSB 0.502 V | 0.032 % |
| cgd_w, table L | 560 | 0.094 % | ss_hot, L 0.75 um, VGS 0.960 V, VDS 0.310 V, VSB 0.098 V | 0.012 % |
| cgb_w, table L | 560 | 0.17 % | ss_hot, L 1 um, VGS 0.740 V, VDS 0.122 V, VSB 0.502 V | 0.0034 % |
| cdd_w, table L | 560 | 0.108 % | ss_hot, L 0.75 um, VGS 0.960 V, VDS 0.310 V, VSB 0.098 V | 0.015 % |
| cdg_w, table L | 560 | 0.052 % | tt, L 0.75 um, VGS 0.960 V, VDS 0.310 V, VSB 0.098 V | 0.012 % |
| cjd_w, table L | 560 | 0.032 % | ss_hot, L 0.75 um, VGS 0.546 V, VDS 0.054 V, VSB 0.127 V | 0.017 % |
| cjs_w, table L | 560 | 0.044 % | ss_hot, L 0.35 um, VGS 0.336 V, VDS 0.756 V, VSB 0.023 V | 0.035 % |
| id_w, off-grid L | 200 | 28.2 % | tt, L 0.2 um, VGS 0.301 V, VDS 1.172 V, VSB 0.493 V | 16.6 % |
| gm_id, off-grid L | 200 | 6.25 % | tt, L 0.2 um, VGS 0.884 V, VDS 1.041 V, VSB 0.222 V | 1.54 % |
| gds_w, off-grid L | 200 | 46.2 % | tt, L 0.2 um, VGS 0.301 V, VDS 1.172 V, VSB 0.493 V | 37.3 % |
| cgg_w, off-grid L | 200 | 4.44 % | tt, L 0.6 um, VGS 0.455 V, VDS 1.180 V, VSB 0.232 V | 4.26 % |
| cgs_w, off-grid L | 200 | 3.53 % | tt, L 0.6 um, VGS 0.517 V, VDS 1.086 V, VSB 0.009 V | 3.39 % |
| cgd_w, off-grid L | 200 | 1.33 % | ss_hot, L 0.42 um, VGS 0.950 V, VDS 0.072 V, VSB 0.519 V | 0.432 % |
| cgb_w, off-grid L | 200 | 2.86 % | tt, L 0.6 um, VGS 0.237 V, VDS 0.317 V, VSB 0.335 V | 1.27 % |
| cdd_w, off-grid L | 200 | 1.22 % | ss_hot, L 0.42 um, VGS 0.950 V, VDS 0.072 V, VSB 0.519 V | 0.391 % |
| cdg_w, off-grid L | 200 | 1.45 % | ss_hot, L 0.6 um, VGS 0.763 V, VDS 0.279 V, VSB 0.336 V | 1.34 % |
| cjd_w, off-grid L | 200 | 0.029 % | ss_hot, L 0.6 um, VGS 0.406 V, VDS 0.188 V, VSB 0.020 V | 0.019 % |
| cjs_w, off-grid L | 200 | 0.052 % | tt, L 0.2 um, VGS 0.942 V, VDS 1.039 V, VSB 0.184 V | 0.035 % |

At the 28 on-grid control points the largest error of any quantity was 1.9e-13 %.

## Varactor

The varactor was run as an AC analysis at 2.44 GHz with the gate through an ammeter and
the well and substrate grounded, at 30 random gate voltages from -1 to 1.2 V.
The voltages were applied at every grid W and L and at the off-grid sizes 1.5/0.3, 4/0.6, 8/0.4 um (W/L).

The varactor errors are these.

| quantity | points | largest error | where | 95th percentile |
|---|---|---|---|---|
| C, grid W, L | 2160 | 0.092 % | tt, W 10 um, L 1 um, V 0.143 V | 0.02 % |
| G, grid W, L | 2160 | 0.629 % | tt, W 5 um, L 1 um, V 0.065 V | 0.275 % |
| Q, grid W, L | 2160 | 0.589 % | tt, W 5 um, L 1 um, V 0.065 V | 0.256 % |
| C, off-grid W, L | 180 | 4.08 % | ss_hot, W 4 um, L 0.6 um, V 0.484 V | 2.76 % |
| G, off-grid W, L | 180 | 8.41 % | tt, W 4 um, L 0.6 um, V 1.088 V | 6.71 % |
| Q, off-grid W, L | 180 | 8.12 % | tt, W 4 um, L 0.6 um, V 1.088 V | 6.65 % |

At the 216 on-grid control points the largest error of any quantity was 0 %.

## Switch

The switch cell of tables.switch_cell was run as an AC analysis in both states at the off-grid widths 6, 12, 20, 24, 48 um.

The switch errors are these.

| quantity | points | largest error | where | 95th percentile |
|---|---|---|---|---|
| g_on, off-grid W | 10 | 3.52 % | ss_hot, W 6 um | 2.84 % |
| c_on, off-grid W | 10 | 6.8 % | ss_hot, W 6 um | 6.58 % |
| g_off, off-grid W | 10 | 6.21 % | tt, W 48 um | 5.93 % |
| c_off, off-grid W | 10 | 7.38 % | tt, W 6 um | 7.29 % |

At the 4 on-grid control points the largest error of any quantity was 0 %.

## MIM

The MIM capacitor was run as an AC analysis at the sizes 5 x 5, 7.3 x 13.1, 25 x 3 um.

The MIM error is this.

| quantity | points | largest error | where | 95th percentile |
|---|---|---|---|---|
| MIM C, off-grid size | 6 | 3e-07 % | ss_hot, 25 x 3 um | 2.5e-07 % |

At the 2 on-grid control plates the largest error of any quantity was 0 %.

## Not compared

The run compared 3366 points at corners tt and ss_hot only. The other corners,
nfet biases with VGS below 0.2 V and varactor voltages outside the random set were not compared.
The reader's inversion Table.vgs is compared with the forward lookup in tests/test_tables.py, not here.
Every drawn point had a positive reference value, and none was left out.
