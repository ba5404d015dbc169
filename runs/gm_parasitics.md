# Run gm_parasitics

Made by `make gm-parasitics` (doc/calc/gm_parasitics.py) at revision 760b2bc-dirty, from the op
bench at tt, code 0. The gm cell was drawn from the layout scripts of each revision and of
the work tree, extracted by `signoff extract` with parasitics "rc" and included ahead of
the deck's own cells, since ngspice keeps the first definition of a subcircuit. The gm
cell's admittance is read from xgm2 at 2.44 GHz with its TAIL held. The
differential C is the imaginary part of the differential admittance over omega, and the
common-mode C per node that of one node with both nodes driven in phase.

## Op bench

The figures of the schematic cell and of the extracted cells are listed in the following table.

| cell | f0 Vtune 0 GHz | f0 Vtune 1 GHz | ratio Vtune 0 | ratio Vtune 1 | differential C fF | CM C per node fF | G_neg mS |
|---|---|---|---|---|---|---|---|
| schematic | 2.6594 | 3.0893 | 3.522 | 4.588 | 161.7 | 130.1 | 4.362 |
| extracted, fb1cd47 | 2.4235 | 2.7389 | 3.100 | 3.815 | 237.2 | 106.8 | 4.074 |
| extracted, 760b2bc-dirty | 2.4878 | 2.8303 | 3.265 | 4.102 | 214.5 | 122.9 | 4.220 |

## Breakdown

Each row adds one source to the netlist of the row above, from the schematic cell to the
extracted one, so the rows add up to the total. Resistance is taken out by tying the device
terminals straight to their ports. A negative share of G_neg is a gain. The breakdown of both
layouts is listed in the following table.

| source | fb1cd47: differential C fF | CM C per node fF | G_neg lost % | 760b2bc-dirty: differential C fF | CM C per node fF | G_neg lost % |
|---|---|---|---|---|---|---|
| devices as extracted, against the schematic | -2.6 | -5.1 | -1.12 | -2.4 | -4.6 | -1.12 |
| auxiliary end dummies on the tank | +2.7 | +5.5 | +0.00 | +0.0 | +0.0 | +0.00 |
| cross-pair gate resistance | +39.6 | -54.1 | +4.73 | +17.7 | -23.7 | +1.69 |
| auxiliary gate resistance | +0.2 | -0.4 | +0.99 | +0.2 | -0.2 | +0.72 |
| drain, source and body resistance | +1.6 | +0.6 | +0.98 | +2.1 | -2.3 | +1.69 |
| wiring OUTP to OUTN | +18.4 | -0.0 | +0.46 | +23.0 | -0.0 | +0.16 |
| wiring tank to TAIL | +11.2 | +21.8 | +0.39 | +7.8 | +15.3 | +0.07 |
| wiring tank to VB | +3.0 | +5.8 | +0.12 | +2.9 | +5.6 | +0.03 |
| wiring tank to VDD and VSS | +1.3 | +2.6 | +0.05 | +1.5 | +2.9 | +0.02 |
| wells and other nets, off the tank | -0.0 | -0.0 | +0.00 | +0.0 | -0.0 | +0.00 |
| total | +75.4 | -23.3 | +6.60 | +52.8 | -7.2 | +3.26 |

The wiring capacitance of the extracted netlists by net pair is listed in the following table.

| nets | fb1cd47: C fF | 760b2bc-dirty: C fF |
|---|---|---|
| OUTN to OUTP | 18.28 | 22.68 |
| OUTN to TAIL | 22.48 | 15.38 |
| OUTN to VB | 5.99 | 5.69 |
| OUTN to VDD | 2.22 | 2.30 |
| OUTN to VSS | 0.41 | 0.69 |
| OUTP to TAIL | 22.48 | 15.36 |
| OUTP to VB | 5.99 | 5.69 |
| OUTP to VDD | 2.22 | 2.30 |
| OUTP to VSS | 0.41 | 0.65 |
| TAIL to VDD | 28.20 | 28.20 |
| VB to VDD | 31.92 | 31.99 |
| VB to VSS | 0.73 | 0.58 |
| VDD to VSS | 102.88 | 102.88 |

## Wire classes

Magic's extraction of each GDS was repeated with the kit's nominal capacitance rules of one
class of wire left out each time. Magic shares the fringe of each edge among its neighbours,
so the classes overlap and their rows do not add up to the total. A negative figure is
capacitance that the class took from another pair of nets. The following table lists the
runs with all rules first and then what each class adds.

| class left out | fb1cd47: C across fF | C per node fF | differential C fF | 760b2bc-dirty: C across fF | C per node fF | differential C fF |
|---|---|---|---|---|---|---|
| none (all rules) | 18.28 | 31.10 | 33.83 | 22.68 | 24.02 | 34.69 |
| metal 3 straps | 0.37 | 0.57 | 0.66 | 8.09 | 1.98 | 9.08 |
| poly beside and under local interconnect and metal | 8.62 | 1.78 | 9.51 | 7.44 | 2.44 | 8.66 |
| local interconnect side by side | 1.60 | -3.23 | -0.02 | 6.19 | -0.84 | 5.77 |
| wires over the p-well and substrate | 0.00 | 5.27 | 2.64 | 0.00 | 5.50 | 2.75 |
| local interconnect under metal 1 and 2 | 0.59 | 1.23 | 1.20 | 1.64 | 1.29 | 2.28 |
| metal 2 buses side by side | 1.71 | -2.52 | 0.45 | 3.13 | -3.16 | 1.55 |
| metal 1 under metal 2 | 4.57 | 4.73 | 6.93 | 0.23 | 2.55 | 1.50 |
| wires over diffusion and taps | 0.26 | 0.82 | 0.67 | 0.73 | 0.59 | 1.02 |
| metal 1 side by side | 5.59 | 1.87 | 6.53 | 1.10 | -1.16 | 0.51 |
| well and deep n-well junctions | 0.00 | -0.00 | -0.00 | 0.00 | 0.00 | 0.00 |

## Layout revisions

The layout scripts of each revision were drawn from the same design.toml, extracted and run
on the op bench. The results are listed in the following table.

| revision | change | f0 Vtune 0 GHz | f0 Vtune 1 GHz | ratio Vtune 0 | ratio Vtune 1 | differential C fF | G_neg mS |
|---|---|---|---|---|---|---|---|
| fb1cd47 | Design notes: table and sizing CPU times from the run of revision 5778dec | 2.4235 | 2.7389 | 3.100 | 3.815 | 237.2 | 4.074 |
| e427eaa | vco2g44_gm: auxiliary row ends carry poly dummies over field on VB, off the tank | 2.4317 | 2.7508 | 3.103 | 3.821 | 234.2 | 4.070 |
| b751db8 | vco2g44_gm: metal 1 of each opening only under its own bus | 2.4632 | 2.7964 | 3.119 | 3.861 | 223.0 | 4.061 |
| 8a9ec43 | vco2g44_gm: two gate contacts on each bar wide enough for them | 2.4756 | 2.8139 | 3.164 | 3.936 | 218.7 | 4.106 |
| 52759b7 | vco2g44_gm: second gate bar on every cross-pair unit, strapped in metal 3; fault patch follows | 2.4878 | 2.8303 | 3.265 | 4.102 | 214.5 | 4.220 |
