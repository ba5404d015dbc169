# Run gm_parasitics

Made by `make gm-parasitics` (doc/calc/gm_parasitics.py) at revision 35b0d53, from the op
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
| schematic | 2.3298 | 2.5991 | 3.671 | 4.487 | 273.9 | 220.3 | 4.701 |
| extracted, fb1cd47 | 2.1062 | 2.3013 | 3.068 | 3.564 | 376.1 | 200.0 | 4.197 |
| extracted, 35b0d53 | 2.1597 | 2.3704 | 3.246 | 3.825 | 349.2 | 215.4 | 4.401 |

## Breakdown

Each row adds one source to the netlist of the row above, from the schematic cell to the
extracted one, so the rows add up to the total. Resistance is taken out by tying the device
terminals straight to their ports. A negative share of G_neg is a gain. The breakdown of both
layouts is listed in the following table.

| source | fb1cd47: differential C fF | CM C per node fF | G_neg lost % | 35b0d53: differential C fF | CM C per node fF | G_neg lost % |
|---|---|---|---|---|---|---|
| devices as extracted, against the schematic | -4.1 | -8.7 | -0.97 | -3.9 | -8.2 | -0.97 |
| auxiliary end dummies on the tank | +2.8 | +5.6 | +0.00 | +0.0 | +0.0 | +0.00 |
| cross-pair gate resistance | +42.5 | -58.6 | +5.93 | +19.1 | -25.5 | +2.20 |
| auxiliary gate resistance | +0.6 | -1.0 | +2.08 | +0.5 | -0.6 | +1.53 |
| drain, source and body resistance | +3.8 | -1.9 | +1.24 | +3.9 | -5.2 | +1.67 |
| wiring OUTP to OUTN | +33.9 | +0.0 | +1.23 | +38.1 | +0.0 | +1.15 |
| wiring tank to TAIL | +16.1 | +31.6 | +0.82 | +11.0 | +21.8 | +0.48 |
| wiring tank to VB | +5.0 | +9.9 | +0.28 | +4.8 | +9.6 | +0.23 |
| wiring tank to VDD and VSS | +1.4 | +2.8 | +0.08 | +1.7 | +3.4 | +0.08 |
| wells and other nets, off the tank | +0.0 | -0.0 | +0.00 | +0.0 | -0.0 | +0.00 |
| total | +102.1 | -20.3 | +10.71 | +75.3 | -4.8 | +6.38 |

The wiring capacitance of the extracted netlists by net pair is listed in the following table.

| nets | fb1cd47: C fF | 35b0d53: C fF |
|---|---|---|
| OUTN to OUTP | 33.77 | 38.02 |
| OUTN to TAIL | 32.90 | 22.34 |
| OUTN to VB | 10.31 | 9.86 |
| OUTN to VDD | 2.47 | 2.59 |
| OUTN to VSS | 0.49 | 0.94 |
| OUTP to TAIL | 32.90 | 22.31 |
| OUTP to VB | 10.31 | 9.87 |
| OUTP to VDD | 2.47 | 2.60 |
| OUTP to VSS | 0.49 | 0.90 |
| TAIL to VDD | 38.03 | 38.03 |
| VB to VDD | 55.35 | 55.41 |
| VB to VSS | 0.99 | 0.82 |
| VDD to VSS | 147.05 | 147.05 |

## Wire classes

Magic's extraction of each GDS was repeated with the kit's nominal capacitance rules of one
class of wire left out each time. Magic shares the fringe of each edge among its neighbours,
so the classes overlap and their rows do not add up to the total. A negative figure is
capacitance that the class took from another pair of nets. The following table lists the
runs with all rules first and then what each class adds.

| class left out | fb1cd47: C across fF | C per node fF | differential C fF | 35b0d53: C across fF | C per node fF | differential C fF |
|---|---|---|---|---|---|---|
| none (all rules) | 33.77 | 46.18 | 56.86 | 38.02 | 35.71 | 55.88 |
| poly beside and under local interconnect and metal | 15.93 | 2.60 | 17.24 | 13.56 | 3.55 | 15.33 |
| metal 3 straps | 0.44 | 0.69 | 0.78 | 12.31 | 2.85 | 13.73 |
| local interconnect side by side | 3.36 | -6.66 | 0.04 | 11.69 | -3.38 | 9.99 |
| wires over the p-well and substrate | 0.00 | 8.19 | 4.10 | 0.00 | 8.56 | 4.28 |
| local interconnect under metal 1 and 2 | 1.07 | 1.71 | 1.93 | 2.88 | 1.68 | 3.72 |
| metal 2 buses side by side | 2.92 | -4.20 | 0.82 | 4.96 | -5.17 | 2.37 |
| metal 1 under metal 2 | 8.14 | 6.23 | 11.26 | 0.35 | 3.14 | 1.92 |
| wires over diffusion and taps | 0.48 | 1.12 | 1.04 | 1.31 | 0.74 | 1.68 |
| metal 1 side by side | 10.71 | 0.49 | 10.96 | 1.64 | -2.71 | 0.28 |
| well and deep n-well junctions | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

## Layout revisions

The layout scripts of each revision were drawn from the same design.toml, extracted and run
on the op bench. The results are listed in the following table.

| revision | change | f0 Vtune 0 GHz | f0 Vtune 1 GHz | ratio Vtune 0 | ratio Vtune 1 | differential C fF | G_neg mS |
|---|---|---|---|---|---|---|---|
| fb1cd47 | Design notes: table and sizing CPU times from the run of revision 5778dec | 2.1062 | 2.3013 | 3.068 | 3.564 | 376.1 | 4.197 |
| e427eaa | vco2g44_gm: auxiliary row ends carry poly dummies over field on VB, off the tank | 2.1122 | 2.3092 | 3.070 | 3.567 | 372.8 | 4.186 |
| b751db8 | vco2g44_gm: metal 1 of each opening only under its own bus | 2.1490 | 2.3568 | 3.142 | 3.675 | 354.2 | 4.240 |
| 8a9ec43 | vco2g44_gm: two gate contacts on each bar wide enough for them | 2.1586 | 2.3693 | 3.192 | 3.746 | 349.6 | 4.306 |
| 52759b7 | vco2g44_gm: second gate bar on every cross-pair unit, strapped in metal 3; fault patch follows | 2.1597 | 2.3704 | 3.246 | 3.825 | 349.2 | 4.401 |
