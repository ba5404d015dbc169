..
   ============================================================================
   design.rst  design notes of vco2g44
   ============================================================================

====================
vco2g44 design notes
====================

``vco2g44`` is an NMOS cross-coupled LC VCO for 2.44 GHz in SKY130. The cross
pair M1 and M2 sits over an NMOS tail source with the centre tap of the spiral
at VDD, as in Figure 3.1 (a) of the thesis 'A Fully Integrated Low-Voltage
Low-Power CMOS Voltage-Controlled Oscillator'. The auxiliary pair M3 and M4 is
a pair of MOS capacitors across the tank (section 4.3.1 of the thesis), with
its body on VB. The sizes of section 1 are the hand calculation made before
the sizing engine existed, kept in doc/calc/hand_design.toml. The design's
sizes are those of the sizing engine in section 5.


1 Cross pair
============

1.1 Start-up requirement
------------------------

The tank is not built yet, so the cross pair is sized against an assumed tank
at 85 C, the hot corners being the ones with the least gm at a given current.
Its values are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Element
     - Assumed value
     - Differential conductance at 2.44 GHz
   * - Spiral
     - 6.0 nH, Q of 7 including an allowance for substrate loss
     - 1.553 mS
   * - Varactors
     - short fingers, Q well above the 3 to 6 of 5/0.5 um units
     - 0.25 mS
   * - Bank switches and MIM units
     - 3-bit bank, switches off or on
     - 0.15 mS
   * - Load
     - 20 fF per side, lossless
     - 0
   * - Tank
     - R_p = 512 ohm
     - 1.953 mS

The spiral's conductance is 1/(Q w0 L) from eq 2-11b. The start-up condition
2/gm >= R_p of eq 2-1 (section 2.1) is taken with the margin of the sizing
model, a ratio of 2.2, and with the output conductance of the pair counted
against it. Each device must therefore give

   G_neg = (gm - gds) / 2 >= 2.2 G_tank = 4.30 mS,

so gm - gds >= 8.59 mS at the worst corner. The swing of an NMOS-only pair is
at most (4/pi) I R_p peak to peak, differential. At a tail current of 1.25 mA
this is 0.81 Vpp against the 0.7 V of the model margin, and the core draws
1.275 mA with the 25 uA reference, against the 1.35 mA margin of the 1.5 mA
row. The tail current is therefore 1.25 mA, a mirror ratio of 50, and each
device carries 0.625 mA at the balanced point.

1.2 Operating point
-------------------

At the balanced point the gate and drain of each device sit at VDD and its
source and body at TAIL, so VDS = VGS. The gm/ID at 0.625 mA was taken from
direct ngspice operating points of nfet_01v8 at L = 0.15 um, one run a corner
of the specification (run cross_pair_op, ``make cross-pair-calc``, report in
runs/cross_pair_op.md). The runs use the kit's ngspice initialisation
(ngbehavior=hsa), without which ngspice picks the model bin of a multi-finger
device by its total width. Figures of an earlier version of this section
(VGS 0.674 V at tt) were made that way and were wrong. Cgs and Cgd are read
from the AC terminal currents at 2.44 GHz, so they include the overlap
capacitance. At tt the tests hold the
run to a second simulation, gm against the slope of the drain current over
10 mV of gate voltage and Cgs, Cgd and Cgs3 + Cgd3 against the gate current
of a 10 mV ramp, each within 2%. In moderate inversion gm
grows slowly with width while the gate capacitance grows in proportion, so
the width is kept near the least that meets the requirement at the worst
corner. At 0.8 times the chosen width (160 um) the ratio at ff_hot is 2.17,
below 2.2. The
results at W = 200 um are listed in the following table. The start-up ratio
uses the 85 C tank at every corner, so the cold figures are conservative.

.. list-table::
   :header-rows: 1

   * - Corner
     - VGS (V)
     - gm (mS)
     - gds (mS)
     - gm/ID (1/V)
     - Ratio
     - Ratio, 0.8 W
     - Ratio, W halved
   * - tt
     - 0.692
     - 11.07
     - 0.572
     - 17.7
     - 2.69
     - 2.60
     - 2.40
   * - tt_cold
     - 0.726
     - 13.26
     - 0.619
     - 21.2
     - 3.24
     - 3.11
     - 2.82
   * - tt_hot
     - 0.663
     - 9.62
     - 0.542
     - 15.4
     - 2.32
     - 2.26
     - 2.11
   * - ss_cold
     - 0.764
     - 13.20
     - 0.480
     - 21.1
     - 3.26
     - 3.13
     - 2.85
   * - ss_hot
     - 0.697
     - 9.81
     - 0.386
     - 15.7
     - 2.41
     - 2.35
     - 2.20
   * - ff_cold
     - 0.670
     - 14.13
     - 0.848
     - 22.6
     - 3.40
     - 3.27
     - 2.97
   * - ff_hot
     - 0.620
     - 9.59
     - 0.826
     - 15.3
     - 2.24
     - 2.17
     - 1.99

The worst corner is ff_hot, where the high output conductance of the fast
device takes the most from gm. There gm - gds is 8.76 mS, which meets the
8.59 mS needed, a ratio of 2.24.

1.3 Finger count
----------------

W = 200 um at L = 0.15 um is drawn as 40 fingers of 5 um for each device.
The poly of a 5 um finger is about 33 squares, so with the gate contacted at
one end each finger has about 530 ohm of distributed gate resistance, and the
40 fingers in parallel about 13 ohm. With Cgs1 = 145 fF this adds about
0.06 mS of loss, small against the tank. The tail node then sits at VDD -
VGS, between 0.24 and 0.38 V over the corners.

The planted fault cross_pair_halved halves this width. In the table above the
halved pair still gives a ratio of 2.20 at ss_hot and 2.85 at ss_cold, so
with this hand sizing the fault would not breach the start-up row at ss. The
outcome is decided by the op bench on the extracted core, and a fault that is
not caught stands as a listed miss with its numbers.

1.4 Auxiliary pair
------------------

Each auxiliary device has its gate on one tank node and its shorted drain and
source on the other, with the body on VB (0.2 V nominal). At the operating
point its channel is not inverted (VGS = 0 with a source-body voltage of
0.8 V), so its capacitance across the tank, Cgs3 + Cgd3, is mostly overlap and
fringe, about 0.5 fF per um of width. Its gate-to-body depletion capacitance
goes to VB, an AC ground.

Eq 4-3 (section 4.3.1) gives

   G_N = w0^2 Cgs1 (Cgs3 + Cgd3 + Cgd1) / gm1

for each side. M3 and M4 are sized so that Cgs3 + Cgd3 is about half of Cgd1,
which raises G_N by half while adding little fixed capacitance to the tank.
At L = 0.5 um and W = 80 um (16 fingers of 5 um), Cgs3 + Cgd3 is 38 to 44 fF
and the gate-to-body capacitance 49 to 52 fF over the corners. G_N is then
0.34 to 0.45 mS, at most 23% of G_tank, which keeps it below the tank
conductance as section 4.3.1 requires. As the plan states, G_N is reported and
not counted in the start-up constraint. The longer channel gives the
gate-to-body capacitance whose slope with the tank common mode sets kv1 of
eq 4-5a. Whether 80 um sets kv1 against the varactors' kv2 for low pushing
is left to the sizing engine and the push bench.

The sizes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Finger width (um)
     - Fingers
     - W (um)
     - Body
   * - M1, M2
     - 0.15
     - 5.0
     - 40
     - 200
     - TAIL
   * - M3, M4
     - 0.5
     - 5.0
     - 16
     - 80
     - VB


2 Layout of vco2g44_gm
======================

The cell is drawn by layout/vco2g44_gm.tcl in Magic from design.toml. Each
unit of the row is two fingers around one drain, with the two gates joined by
a poly bar. M1 and M2 share one diffusion row in groups of four units ordered
ABBA and BAAB in turn, so both lie on a common centroid along the row. The
sources between units are shared on TAIL. M3 and M4 use the same order, with a
new diffusion island wherever the drain-source net changes.

2.1 Row rule
------------

Any whole number of groups keeps both devices on a common centroid, so the
cross pair accepts any multiple of 4 fingers per device. This holds half of
every count that the sizing can choose (16 to 96 in steps of 8), which the
planted fault cross_pair_halved draws. With an odd number of groups, as in
ABBA BAAB ABBA for 12 fingers, both row ends fall on M1. The cross pair's end
dummies sit wholly on TAIL, so this puts no imbalance on the tank. The
auxiliary pair keeps a multiple of 8 fingers, an even number of groups, so
that each of its devices has one row end beside a field dummy. Any other
count is refused with an error that names it, Magic exits with status 1, and
no GDS is written. tests/test_gm_layout.py draws the cell at 8, 12 and 48
cross fingers and passes each through ``signoff extract``, which runs the LVS
match. It also shows that the match fails against a schematic of the wrong
width and that 10 cross fingers and 12 auxiliary fingers are refused.

2.2 Drawing
-----------

Every tank net runs on one side of the cell. The OUTP drain bus and the M2 and
M3 gate bus, which are also OUTP, lie below the row centre, and the OUTN buses
mirror them above. The TAIL bus runs along the middle of the cross pair. The
metal 1 of each source or drain opening covers only the part under its own
bus, and the local interconnect carries the current along the rest of the
opening. A gate bar wide enough for two poly contacts carries one beside each
finger. Every cross-pair unit has a second gate bar on the far side of the
diffusion, whose via stack and metal 3 strap cross the row to the unit's own
gate bus. Each strap also joins that gate bus to the drain bus of its side,
and four metal 3 straps do the same along the auxiliary row.

The cross pair's end dummies are devices wholly on TAIL, which LVS drops as
shorted devices. The auxiliary row ends in poly dummies over field, 0.075 um
beyond the diffusion (poly.4), tied by local interconnect to the VB ring, so
no dummy device sits on a tank node. The two pairs sit in
separate deep n-well pockets. Each pocket holds its own p-well, tied by a
closed p+ ring to TAIL or VB, and has an n-well ring with an n+ tap at the
deep n-well edge. Both n-well rings are on VDD, and a p+ substrate ring on VSS
surrounds the cell. The ports are labelled on metal 2 (OUTP, OUTN, TAIL) and
metal 1 (VB, VDD, VSS).

The guard-ring rule of the project (``gradetank guard-ring``) checks the deep
n-well enclosure and the closed p+ and n-well rings on the built GDS. DRC, LVS
and extraction are run by signoff. In the run of ``make test`` at revision
6fc94b4 the guard-ring test, drc, lvs, pex and the planted fault aux_gate_open
passed. The cell measures 81.38 by 17.55 um (1428.2 um2), as it did before the
changes of section 2.4. In the same sign-off run, the op bench on the
schematic core with this extracted gm cell gave a start-up ratio of at least
2.40 over the corners.

2.3 Added capacitance and loss
------------------------------

The run gm_parasitics (``make gm-parasitics``, report in
runs/gm_parasitics.md, revision 35b0d53) draws the cell from the layout
scripts of each revision, extracts it with ``signoff extract`` and parasitics
"rc", and runs the op bench at tt, code 0. The extracted netlist must be
included ahead of the deck's own cells, because ngspice keeps the first
definition of a subcircuit and ignores a later one with a warning. The study
script now extracts through ``gradetank parasitics``, from a scratch folder of
fixed path length (section 5.6), and puts the extracted cell in the deck in
place of the schematic's; the run of this section was made before that change
and has not been repeated. The cell's admittance is read from the bench's second gm cell at 2.44 GHz, with its TAIL
held by a source. The differential C is the imaginary part of the differential
admittance over omega, and the common-mode C per node that of one node with
both nodes driven in phase. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - f0 at Vtune 0 / 1.0 V (GHz)
     - Ratio at Vtune 0 / 1.0 V
     - Differential C (fF)
     - CM C per node (fF)
     - G_neg (mS)
   * - schematic
     - 2.3298 / 2.5991
     - 3.671 / 4.487
     - 273.9
     - 220.3
     - 4.701
   * - extracted, before the changes (fb1cd47)
     - 2.1062 / 2.3013
     - 3.068 / 3.564
     - 376.1
     - 200.0
     - 4.197
   * - extracted, after the changes (35b0d53)
     - 2.1597 / 2.3704
     - 3.246 / 3.825
     - 349.2
     - 215.4
     - 4.401

The breakdown adds one source at a time to the extracted devices, from the
schematic cell to the extracted one, so its rows add up to the total.
Resistance is taken out by tying the device terminals straight to their
ports. A negative share of G_neg is a gain. The breakdown of both layouts is
listed in the following table (differential C, CM C per node, share of G_neg
lost).

.. list-table::
   :header-rows: 1

   * - Source
     - Before (fF, fF, %)
     - After (fF, fF, %)
   * - devices as extracted, against the schematic
     - -4.1, -8.7, -0.97
     - -3.9, -8.2, -0.97
   * - auxiliary end dummies on the tank
     - +2.8, +5.6, 0.00
     - none
   * - cross-pair gate resistance
     - +42.5, -58.6, +5.93
     - +19.1, -25.5, +2.20
   * - auxiliary gate resistance
     - +0.6, -1.0, +2.08
     - +0.5, -0.6, +1.53
   * - drain, source and body resistance
     - +3.8, -1.9, +1.24
     - +3.9, -5.2, +1.67
   * - wiring from OUTP to OUTN
     - +33.9, 0.0, +1.23
     - +38.1, 0.0, +1.15
   * - wiring from the tank nodes to TAIL
     - +16.1, +31.6, +0.82
     - +11.0, +21.8, +0.48
   * - wiring from the tank nodes to VB
     - +5.0, +9.9, +0.28
     - +4.8, +9.6, +0.23
   * - wiring from the tank nodes to VDD and VSS
     - +1.4, +2.8, +0.08
     - +1.7, +3.4, +0.08
   * - total
     - +102.1, -20.3, +10.71
     - +75.3, -4.8, +6.38

The extracted devices are not where the capacitance comes from. With the
wiring capacitance removed and every terminal tied to its port, Magic's
per-finger devices come within 4.1 fF of the schematic's multi-finger ones
across the tank. For the cross pair their drain areas and perimeters add up
to the schematic's, and their source areas are about 8% smaller, because the
two devices share the openings between their units. The kit's nfet_01v8 model
has rdsmod = 0 and rgatemod = 0, so neither nrd and nrs nor a gate resistance
enters the schematic. The small
difference is consistent with the auxiliary pair's junctions, where openings
shared between units give each device 15.2 to 16.0 um2 of drain and source
area in the extracted netlist against the 24.65 um2 of the schematic's
formula. The two auxiliary end dummies, wholly on OUTP and OUTN with their
body on VB, added 2.8 fF.

The half of the shift that the first extraction put on the devices is the
gate resistance of the cross pair. Magic places each finger's gate at half
its width, so in its resistance extraction of revision fb1cd47 each 5 um
finger reaches its bar through 862 ohm of poly, and each unit's single poly
contact adds 166 ohm. That is about 50 ohm for each device by hand. The delay
of the gate voltage turns part of gm into a capacitance across the tank and a
negative one in common mode. It cost 42.5 fF and 5.9% of G_neg. Resistance
elsewhere cost a further 3.3%. The larger part of it, 2.1%, is the auxiliary
gate resistance, which sits in series with the auxiliary capacitors across
the tank.

The wiring added 56.4 fF of differential capacitance. The report's wire
classes repeat Magic's extraction with the kit's nominal capacitance rules of
one class left out at a time. The classes overlap, because Magic shares the
fringe of each edge among its neighbours, so they show where the capacitance
lies rather than adding up. Before the changes, the metal 1 stripes of the
drains and sources ran side by side 0.18 um apart over the whole finger width
(11.0 fF) and under the buses of other nets (11.3 fF), and the local
interconnect and metal beside the gate poly of the other net gave 17.2 fF.
The metal 2 buses side by side gave only 0.8 fF, and the well and deep n-well
junctions lie between TAIL, VB, VDD and VSS, off the tank.

2.4 Changes to the drawing
--------------------------

Each change was committed on its own and measured by the same run. The
results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Revision
     - Change
     - f0 at Vtune 0 / 1.0 V (GHz)
     - Ratio at Vtune 0 / 1.0 V
     - Differential C (fF)
     - G_neg (mS)
   * - fb1cd47
     - before the changes
     - 2.1062 / 2.3013
     - 3.068 / 3.564
     - 376.1
     - 4.197
   * - e427eaa
     - poly dummies over field on VB at the auxiliary row's ends
     - 2.1122 / 2.3092
     - 3.070 / 3.567
     - 372.8
     - 4.186
   * - b751db8
     - metal 1 of each opening only under its own bus
     - 2.1490 / 2.3568
     - 3.142 / 3.675
     - 354.2
     - 4.240
   * - 8a9ec43
     - two gate contacts on each bar wide enough for them
     - 2.1586 / 2.3693
     - 3.192 / 3.746
     - 349.6
     - 4.306
   * - 52759b7
     - second gate bar on every cross-pair unit, strapped in metal 3
     - 2.1597 / 2.3704
     - 3.246 / 3.825
     - 349.2
     - 4.401

Together the changes raise f0 by 53.5 MHz at Vtune 0 and 69.1 MHz at 1.0 V
and the start-up ratio from 3.068 to 3.246, against 2.3298 GHz and 3.671 for
the schematic. The two gate contacts and the second gate bar together cut
the cost of the cross-pair gate resistance from 42.5 to 19.1 fF and from 5.9%
to 2.2% of G_neg. The second bar's straps add 13.7 fF of differential wiring
capacitance in the wire classes, so that step gains G_neg (2.2%) rather than
f0. A wider spacing of the metal 2 buses was not kept, since those buses add
at most 2.4 fF. Moving the tank buses to metal 3 was not tried, because the
straps cross the row in metal 3, and the buses must reach both rows. The
largest terms left are the cross-pair gate resistance, the capacitance of the
straps and of the local interconnect beside the gate poly, and the auxiliary
gate resistance (1.5% of G_neg).

The run takes 914 s of CPU (492 s elapsed on two workers), most of it in the
op benches of the extracted netlists with their resistor networks.


3 Device tables
===============

The sizing engine reads every device from tables made by ``gradetank tables``
(``make tables``). The tables are swept in ngspice from the kit's combined
sky130.lib.spice at each corner of signoff/vco2g44.limits.toml, with the
corner's res and cap choosing the passive parameter files as in sign-off, and
are written to build/tables/CORNER.npz together with the grid and the
corner's model lines. Every run uses the kit's ngspice initialisation
(ngbehavior=hsa) and one thread, and the 21 runs (nfet, pfet and tank
elements at each corner) share the cores. In a run of .ci/run on a clean
clone of revision 5778dec the build took 125 s user and 19 s system on 8
workers, within the 3 CPU-minutes that the plan allows. In the run of
revision f5af0cb on another host, with the same sweeps, the build took
224 s user and 26 s system, past that budget, and it stands on the pending
list as ``gradetank:budget:tables``.

3.1 Grids
---------

The grids of the tables are listed below. The nfet is swept as a row of 16
fingers of 5 um, whose drains and sources two fingers share as in the drawn
rows, and the pfet as one finger of 5 um. Their figures are per um of width. The VDS steps are finer
below 0.3 V, where ID and gds bend hardest. The pfet only pulls the bank
plates up, so it is swept with its body on its source.

.. list-table::
   :header-rows: 1

   * - Element
     - Quantities
     - Grid
   * - nfet_01v8
     - ID/W, gm/ID, gds/W, Cgg, Cgs, Cgd, Cgb, the drain row Cdd and Cdg,
       and the drain and source junction capacitances per um
     - L 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1 um; VGS 0 to 1 V in 10 mV;
       VDS 0.05 to 0.15 V in 6.25 mV, to 0.3 V in 12.5 mV, to 1.2 V in
       25 mV; VSB 0 to 0.6 V in 50 mV and to 1 V in 100 mV
   * - pfet_01v8
     - the same as the nfet, as magnitudes
     - the nfet's L, with VSG and VSD on the nfet's VGS and VDS grids; VBS 0
   * - cap_var_lvt
     - C, G and Q at 2.44 GHz
     - W 1, 2, 3, 5, 7, 10 um; L 0.18, 0.25, 0.35, 0.5, 0.75, 1 um; gate to
       well -1 to 1.6 V in 10 mV
   * - cap_mim_m3_1
     - C per area, per perimeter and per corner
     - plates 2 x 2, 30 x 30 and 2 x 30 um
   * - bank switch
     - plate-to-plate G and C, on and off, at 2.44 GHz and over frequency
     - W 4, 8, 16, 32, 64 um at L 0.15 um; 0.5 to 6 GHz in 0.25 GHz

ngspice reports BSIM4's cgs, cgd and cgb as derivatives of the intrinsic gate
charge, so they are negative, and the overlap terms are reported apart. The
tables hold positive capacitances with the overlaps added, converted once when
the table is written. The drain row is kept too, because the charge
partition makes dQd/dVg differ from dQg/dVd in saturation, and a cross pair
drives a drain and a gate in antiphase on each tank node. VSB
reaches 1 V for the auxiliary pair, whose body sits at VB under a source at
VDD, and the varactor voltage reaches 1.6 V for the swing on top of the
tuning window.

The bank switch is an nfet between the bottom plates of two MIM capacitors,
with nfet pull-downs of a quarter of its width on both plates and pfet
pull-ups of an eighth of its width at L = 1 um. Its plates are driven in
antiphase at 2.44 GHz. In the on state they sit 1 and 2 mV above ground, and
in the off state 1 and 2 mV below VDD. BSIM4 takes the lower channel terminal
as the source, and with the kit's charge partition the capacitances are not
symmetric at VDS = 0. With both plates exactly at a rail, round-off decided
which terminal was the source, and the off capacitance of one cell moved by
16% with the other cells in the deck.

3.2 Reader
----------

The reader interpolates linearly in the bias voltages, ID/W and gds/W in their
logarithm, and gives the VGS that carries a given ID/W. A query outside the
grid fails with the range it missed, and so does a missing, truncated or
garbled table. Device sizes are not interpolated. The reader accepts only the
lengths, widths and switch widths that the tables hold, because the run
table_accuracy (``make table-accuracy``, report in runs/table_accuracy.md)
found errors of up to 28% in ID/W and 46% in gds/W when the nfet was
interpolated between lengths, against at most 0.33% on the table lengths.
The varactor between table sizes was off by up to 8.4% in G, and the switch
between table widths by up to 7.4%. On the grid sizes the varactor's C was
within 0.09% and its G within 0.63% of a direct AC run. The tests hold each
quantity of the reader within 1% of a direct operating point or AC run at one
bias between the grid points, at tt and at ss_hot. For the pfet the second
run takes gm and gds from differences of the drain current rather than from
the operating-point values that the table holds. The run table_accuracy
covers the nfet, varactor, switch and MIM tables, not the pfet.

3.3 Results
-----------

The figures below were written by ``gradetank tables --plot``
(``make figures``) from the run device_tables, whose summary is in
runs/device_tables.md. The first shows gm/ID against ID/W for the cross-pair
device at L = 0.15 um and VDS = VGS at the seven corners.

.. image:: figures/gm_id.png

At the 5.52 uA/um of the sized cross pair (1.325 mA in 120 um) the device
needs a VGS of 0.724 V and gives a gm/ID of 16.2 per volt at tt. The spread
over the corners is 0.656 V (ff_hot) to 0.792 V (ss_cold) in VGS and 14.0 to
20.4 per volt in gm/ID. At the 3.125 uA/um of the hand sizing the tables agree
with the direct operating points of section 1.2 within 1 mV in VGS.

The second figure shows the capacitance and Q of one 5 x 0.5 um varactor
finger against its gate-to-well voltage.

.. image:: figures/varactor.png

Over the tuning window of 0 to 1 V the finger goes from 4.9 to 21.7 fF at tt,
and from 4.1 to 24.1 fF over the corners. Its Q falls to 2.3 (ss_hot, 0.46 V)
in the middle of the transition and recovers only to 5.8 to 15.5 at 1.2 V
over the corners, against 44 to 117 at -1 V. The kit's model puts a resistance in series
with the gate capacitance whose largest term, twenty times an n-well
spreading resistance, peaks just above 0.16 V and falls off over some 0.3 V,
and the resistance rises with temperature. The sizing engine therefore counts
the varactor's conductance at its bias rather than a fixed Q.


4 Spiral
========

The tank inductor is a centre-tapped octagonal spiral on met5, with met4
underpasses where the turns cross and no ground shield. The kit has no model
for a drawn spiral, so gradetank/spiral.py gives one in closed form from the
geometry, and ``gradetank spiral`` (``make spiral``) writes it as the
subcircuit vco2g44_spiral (ports A, B, CT and SUB) that every bench includes.
No field solver is used, in the model or in its checks.

4.1 Model
---------

The differential inductance is the current-sheet expression of Mohan et al.
('Simple accurate expressions for planar spiral inductances', IEEE Journal of
Solid-State Circuits, 1999), with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19
for the octagon, and the modified Wheeler form (K1 = 2.25, K2 = 3.55) is
computed beside it.

   L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

Here d_avg is the mean of the outer and inner diameters and rho the fill
ratio (d_out - d_in) / (d_out + d_in). Over the sizes that the sizing engine
may choose (outer diameter 300 to 450 um, width 4 to 20 um, spacing 1.6 to
4 um, 2 to 5 turns and a fill ratio of 0.1 to 0.6) the two expressions agree
within 4.5%. Hollower spirals are left out, because below a fill ratio of
0.1 the two part by more than 5%.

The series resistance holds the met5 trace, the met4 underpasses and the via4
arrays at their ends. Their sheet and via resistances and temperature
coefficients are the kit's own ngspice parameters of
sky130_fd_pr__res_generic_m5, sky130_fd_pr__res_generic_m4 and the via4
model, read at the corner through ngspice, with the kit's reference
temperature of 30 C. The met5 part carries the current-crowding factor of
Kuhn and Ibrahim ('Analysis of current crowding effects in multiturn spiral
inductors', IEEE Transactions on Microwave Theory and Techniques, 2001),

   R = R_dc (1 + 0.1 (f / f_crit)^2),
   f_crit = 3.1 / (2 pi mu0) (W + S) / W^2 R_sheet.

The oxide capacitance is that of a plate of the trace over the substrate, with
met5 at 5.37 um and met4 at 4.02 um above it (the heights of the kit's Magic
technology file) in SiO2 of relative permittivity 3.9. For met5 this gives
6.43 aF/um2, within 2% of the 6.32 aF/um2 of the kit's Magic extraction
rules. The underpass capacitance is that of each crossing, the trace width by
the underpass width over the 0.505 um between met4 and met5.

The substrate branch follows the single-pi model of Yue and Wong ('Physical
modeling of spiral inductors on silicon', IEEE Transactions on Electron
Devices, 2000). Each end sees half the oxide capacitance in series with a
substrate resistance and capacitance in parallel. Under each half of the
spiral these are taken from the resistivity and permittivity (11.9, from
S. M. Sze, 'Physics of Semiconductor Devices') through a depth equal to the
spiral's mean radius,

   R_sub = rho_sub t / (A / 2),   C_sub = eps_si (A / 2) / t.

The kit does not state the resistivity of its substrate. The model assumes
10 ohm cm, a usual value for a lightly doped CMOS wafer, and the depth is an
assumption of the model too. Both are shown against other values in the run
spiral below.

The subcircuit splits the spiral into two halves from A and from B to CT, each
with half the inductance and half the series resistance, and the two halves
are not coupled. It therefore holds for differential drive, which is how the
tank runs, and not for a common-mode signal on the centre tap. Its resistors
take the kit's corner parameters and temperature coefficients by name, so a
bench's corner and temperature act on them, and the met5 resistor carries the
crowding factor at 2.44 GHz.

A straight lead of met5 or met4 gets the same sheet resistance, a plate
capacitance split between its ends, and the inductance of a rectangular bar
from F. W. Grover ('Inductance Calculations', chapter on straight conductors),

   L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)).

A geometry with a width, spacing or turn count at or below zero, no room for
the inner diameter, a width or spacing below the met5 rules (met5.1 and
met5.2, 1.6 um), or a shape other than square or octagon is refused.

4.2 Results
-----------

The design's spiral is the one the sizing engine chose (section 5), an
octagon of 367.685 um with 4 turns of 9.23 um at 4 um spacing. Its figures at
2.44 GHz at the corners of the specification are listed in the following
table (run spiral, ``make spiral-report``, report in runs/spiral.md). The Q
without substrate loss takes the oxide capacitance to a lossless ground.

.. list-table::
   :header-rows: 1

   * - Corner
     - L (nH)
     - R (ohm)
     - Cox (fF)
     - Q
     - Q without substrate loss
     - Self-resonance (GHz)
   * - tt
     - 9.28
     - 15.3
     - 252
     - 5.66
     - 7.64
     - 10.6
   * - ss_cold
     - 9.28
     - 13.1
     - 252
     - 6.28
     - 8.97
     - 10.6
   * - ss_hot
     - 9.28
     - 20.6
     - 252
     - 4.59
     - 5.67
     - 10.6
   * - ff_cold
     - 9.28
     - 10.2
     - 252
     - 7.31
     - 11.5
     - 10.6

Six sizes around the plan's expectation, 3.5 to 7.4 nH and 300 to 450 um
across, give a Q of 5.6 to 6.2 at tt and 4.5 to 4.9 at ss_hot, 85 C, as
listed in runs/spiral.md. This is below the Q of 7 at 85 C that the hand
sizing of the cross pair in section 1 assumed. The sizing engine went to
9.28 nH, above the expected 4 to 6 nH, because at a given tank frequency a
larger inductance lowers the spiral's conductance 1/(Q w0 L) more than its
lower Q raises it. Over substrate resistivities of 1 to 50 ohm cm and depths
of half to twice the mean radius, the design's Q at ss_hot lies between 4.3
and 6.2.

The figure shows Q against frequency for the design's spiral at tt and for the
model of the reference spiral, with its measured points.

.. image:: figures/spiral_q.png

4.3 Reference point
-------------------

The model was compared with one published spiral, the IHP SG13G2 inductor
L6n2, measured differentially and de-embedded (V. Muehlhaus, 'Stackup and
Conductor Model Study: L6n2 Inductor vs. Measurement (IHP SG13G2)', public
repository gds2palace_ihp_sg13g2, sections 0, 4 and 6). It is a 4-turn
octagon of 8 um traces at 5.5 um on a 3 um top metal of 11 mohm per square,
11.2 um over a 50 ohm cm substrate, whose 3.75 um EPI layer of 20 ohm cm the
model leaves out. Its outer diameter of 257 um is read from
the size of its outline, and the underpass length is estimated. The geometry,
stack and figures are kept with their citation in
tests/fixtures/spiral_l6n2.toml. The comparison is listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Model
     - Error
     - Limit
   * - L at 0.1 GHz (nH)
     - 4.94
     - 5.15
     - +4.3%
     - 10%
   * - L at 4 GHz (nH)
     - 5.59
     - 5.27
     - -5.8%
     - 10%
   * - Q at 1 GHz
     - 6.46
     - 6.77
     - +4.8%
     - 25%
   * - Q at 5 GHz
     - 15.9
     - 9.17
     - -42.3%
     - 25%, missed

L and Q at 1 GHz agree. At 5 GHz the model's Q is far too low, because the
crowding factor grows as the square of frequency without bound, while the
loss of the real spiral grows more slowly well above f_crit (0.9 GHz for this
spiral). The model also puts the self-resonance at 26.9 GHz against the
measured 11.07 GHz, because it has no capacitance between neighbouring turns.
For the design's spiral f / f_crit is 1.4 at 2.44 GHz, between the two
reference frequencies, so the model's Q there may be pessimistic. The miss
stays in the tests and on the pending list as
``gradetank:case:substrate_loss`` with both figures.


5 Sizing
========

``gradetank size plans/vco2g44.toml`` (``make design``) sizes the core from
the device tables and the spiral model at every corner and writes
designs/vco2g44/design.toml, headed as generated with its command. CI sizes
the plan again into build/size/design.toml (``make size``), and signoff's
rebuilt check compares the two.

5.1 Plan and constraints
------------------------

The plan names its limits file and takes the band edges, the current, phase
noise, swing, area and start-up rows and the corners from it. It adds the
supply of 1.0 V, a load of 20 fF per side, IBIAS of 25 uA, the VB range of 0
to 0.4 V, the tuning range of 0 to 1.0 V and the model margins, which only
tighten the rows. The constraints are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - Model margin
     - Where it is taken
   * - coverage
     - 2.400 and 2.4835 GHz
     - 40 MHz beyond both edges
     - one code at each corner and at process points 1/4, 1/2 and 3/4 of
       the way from tt to each extreme corner of the same temperature
   * - coverage under the tolerance
     - 2.400 and 2.4835 GHz
     - 40 MHz beyond both edges, the tank's whole capacitance 5% above and
       5% below the model
     - as coverage, each capacitance with its own code
   * - start-up ratio
     - 2
     - 2.2
     - both band edges of the covering code
   * - swing
     - 0.6 Vpp
     - 0.7 Vpp
     - both band edges
   * - phase noise at 1 MHz
     - -106 dBc/Hz
     - -109 dBc/Hz
     - both band edges, worst of three estimates
   * - core current with IBIAS
     - 1.5 mA
     - 1.31 mA
     - every corner; the drawn core draws 8 to 18% more in oscillation
   * - area
     - 250000 um2
     - 220000 um2
     - spiral with the core along one side, 80 um high
   * - tail saturation margin
     -
     - 50 mV
     - MN1 at every corner
   * - V(IBIAS)
     -
     - at most VDD - 0.25 V
     - MN0 at every corner

A plan may narrow the range of any variable of the search in a [ranges]
table, in its own units (for example ``cross_fingers = [16, 32]``), or hold
it with equal bounds, as for a spiral that is already drawn. A range outside
the search's own, or one that holds no table size, is refused. The case
tests/cases/plan_tolerance.toml holds every size at a bank that reaches the
upper band edge at ff_hot only with the model's capacitance, and the sizing
refuses it naming coverage under the tolerance at ff_hot, while the same
plan with no tolerance sizes (tests/test_size.py).

The tolerance is the plan's, so that capacitance that no model holds yet
moves the code and not the band edge. Scaling the whole capacitance scales
the frequency by 1 / sqrt(1 + t), so the model's frequencies are scaled by
1.026 and 0.976 and the covering code is found again at each. design.toml
gives the three codes of each corner under the key codes, at 5% less
capacitance, at the model's and at 5% more.

What is not drawn or not extracted yet carries an allowance, which the plan
states with its reason and which a fit replaces once it is drawn. The tank
cell's and the core's capacitance came from allowances until their layouts
of section 7 replaced them with the fits of section 7.4. The allowances
that remain are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Allowance
     - Reason
   * - vco2g44_tank wiring loss
     - 50 uS across the tank
     - the tank cell is extracted with capacitance alone (section 7.1), so
       its wiring has no resistance in any netlist; about 2 ohm in series
       with its capacitance
   * - top-cell pin routes
     - 25 fF per node
     - the second review's case 4
   * - leads from spiral to core
     - 100 um of met5 at the spiral's width on each side
     - the second review's case 4, through the lead model of section 4.1

5.2 Model
---------

Each cross-pair device carries half the tail current with its gate and drain
at VDD, so its VGS comes from the tables with VDS = VGS, and the tail node
sits at VDD - VGS. MN0 is four 5 um fingers at L = 0.5 um carrying IBIAS as
a diode, and MN1 repeats them once per 25 uA of nominal tail current. The
drain of MN0 sits at V(IBIAS), near 0.66 V, and that of MN1 at V(TAIL), near
0.25 V, so MN1 carries less than the ratio times IBIAS. The model takes its
current as the ratio times IBIAS, scaled by the tables' drain current per um
of MN1 at V(TAIL) over that of MN0 at V(IBIAS), and iterates it with V(TAIL)
of the pair that carries it. At tt the design's MN1 carries 8% less than the
ratio times IBIAS. A first version of the model took the ratio times IBIAS,
and its start-up ratio came out 9% above the op bench's on the extracted gm
cell, 3.49 against 3.20 at tt, with the G_neg of the bench 8% below the
model's and G_tank within 0.2%. The op bench's MN1 carried 1.220 mA against
the 1.325 mA taken. The gate of MN1 is fed from NBIAS through a 2 Mohm
resistor and decoupled by XD1. The saturation voltage of MN1 is taken as
2 / (gm/ID) at its bias, which holds in weak and in strong inversion.

The tank holds the spiral model of section 4, the varactors and the bank from
the tables, the load, and the capacitance of the devices at the operating
point. Each tank node holds a drain and a gate of the cross pair, driven in
antiphase, so the pair adds (C_dd - C_dg + C_gg - C_gd) / 2 of the devices'
capacitance matrix, junctions and overlaps included. Each node also holds
the gate of one auxiliary device and the drain and source of the other, whose
drain row stands for the source row as well, because at VDS = 0 the device is
symmetric. The junctions are those of the tables' 16-finger row. The
varactors are the kit's charge in series with its resistance, so their table
admittance at 2.44 GHz is turned into series R and C once. A bank bit is its
MIM units, the switch cell and the MIM units of the other side in series, and
the varactors and the bank are evaluated at the frequency of each step of
the resonance, which is found by iterating w = 1 / sqrt(L_e(w) C(w)) with the
spiral's effective inductance.

In oscillation each varactor sees its bias plus the swing, and its
capacitance is the fundamental-charge average

   C_eff = (2/pi) integral from 0 to pi of C(V0 + a cos t) sin^2 t dt,

where a is the single-ended peak. Coverage uses this large-signal tank, and
start-up uses the small-signal tank at the operating point.

The start-up ratio is (gm - gds) / 2 over G_tank (eq 2-1). The swing is
(4/pi) I R_p peak to peak. A transient of the kit's pair on an ideal tank
follows it to 2.6 Vpp with the drains swinging far below the tail node, so
no voltage limit is applied, and the compliance of MN1 is held by the
tail-saturation constraint. Phase noise at 1 MHz is the worst of Leeson's
expression (eq 2-14), the ISF estimate (eq 2-18) with Gamma_rms = 1/sqrt(2),
and the tail-current term of the second review's case 1. Both of the first
two take the noise of the switching pair as gamma times that of the tank,
whatever its gm (J. J. Rael and A. A. Abidi, 'Physical processes of phase
noise in differential LC oscillators', Custom Integrated Circuits
Conference, 2000), with gamma = 1, and they agree exactly for a sinusoidal
ISF. Their term for the tail's noise near 2 f0 is left out, and the pn bench
must show it. In the tail-current term the noise of MN1, and the gate noise
of MN1 from MN0 and from the 2 Mohm filter resistor through the 10 pF of XD1
(a pole near 8 kHz), modulate the frequency through its slope against tail
current. Without the resistor, MN0's noise mirrored by the ratio of 53 set
the phase noise of an earlier sized design to -102.6 dBc/Hz at tt_cold, past
the row, so the bias cell carries it. The figure of merit is
eq 4-9. The model also reports G_N of eq 4-3, kv1 and kv2 of eqs 4-5 (kv1
the slope of the auxiliary pair's capacitance on one side with the common
mode, kv2 minus that of the varactors), their mismatch of eq 4-8, and the
start-up ratio with the cross pair halved on the same mirror (review finding
R6).

The drawn gm cell enters through its terms of section 5.6. Its added
differential capacitance joins the devices' in the tank, and its G_neg is
that of the tables times the ratio of the extracted G_neg to the
schematic's, at the cross-pair and auxiliary fingers of the candidate. The
drawn tank cell and the core's routing add their capacitance of section
7.4 at each code. A candidate outside the drawn points is refused. The
allowances of section 5.1 join the tank as a capacitance across it and a
conductance, and the two leads as their series resistance and inductance in
line with the spiral and half their capacitance to substrate on each node.

The constraints use this whole model. The model also gives the design as
the op bench sees it, with the drawn cells' terms and without the
allowances and leads, because the bench holds the drawn core and the spiral
alone. design.toml gives its
small-signal f0 at the covering code at both Vtune ends under the key
f0_small_ghz, its start-up ratio under startup_ratio_bench, and the start-up
ratio with the cross pair halved under startup_ratio_halved. An error in the
halved pair, such as a size outside the tables or the drawn points, is
written as halved_error and constrains nothing.

5.3 Search
----------

The search is scipy's differential evolution over the variables of the
following table, with seed 1, one worker, a population of 6 per variable,
40 generations with no early stop, the best1bin strategy, recombination 0.9
and mutation 0.5 to 1. The mirror ratio is not searched. Each candidate
takes the largest ratio whose core current meets the current margin at every
corner, found by halving the range of 24 to 60. The evolution is followed by
a compass search that steps each variable either way, keeps a step that
lowers the cost, and halves the steps when none does, down to one grid step
or one count, for at most 600 new candidates.

The objective is the worst-corner figure of merit. A candidate that misses a
constraint pays 100, more than the spread of the figure of merit over all
candidates, plus 1000 times the sum of its scaled shortfalls, each capped at
1000. A candidate that meets every constraint therefore beats every one that
does not. A candidate that the model cannot evaluate costs 1e12, more than
the capped penalties can reach, so it ranks below every candidate that the
model can evaluate. Before this rule an error cost 11 penalties, less than a
candidate that misses widely, and on a hard plan the search could settle on
an error. The halved cross pair only predicts a planted fault and is
evaluated for the written design alone.

Dimensions are held on the 5 nm grid and counts as integers, so the final
check runs on the design as written. A plan that no candidate can meet
writes nothing and names the binding constraint with the next four, and a
current or area margin that no size within the ranges can meet is named
before the search. Every cost is rounded to 1e-6 before the search compares
it, so that two builds of numpy, whose last bits differ, size the plan alike.

The search places the plan's own design of an earlier sizing, where one
exists, in its first population (``gradetank size --cold`` leaves it out).
Under the model before the tank and the core were drawn, the evolution from
seed 1 alone settled in a basin of the plans/vco2g44.toml landscape with
three spiral turns and 16 auxiliary fingers, where start-up at ss_hot missed
by 6 to 7%, and the plan of tests/cases/plan_2g3.toml, a band 100 MHz lower,
missed area by 5% and start-up at ss_hot by 3%. With the drawn cells' fits
and the current margin of 1.31 mA both plans size from seed 1 alone
(tests/test_size.py, and a run of the 2.3 GHz plan on the tree of 28ff053),
and the 2.3 GHz plan also sizes when started from the design of
plans/vco2g44.toml, as a team would move a sized block to
another band. In the run of .ci/run at revision 49d3b19, started from the
committed design, the search took 103 s of CPU over 3041 candidates, within
the 2 CPU-minutes that the plan allows but close to them. A run at revision
550b267 beside another full build on the same host took 135 s.

.. list-table::
   :header-rows: 1

   * - Variable
     - Range
   * - spiral outer diameter, width, spacing
     - 300 to 450 um, 4 to 20 um, 1.6 to 4 um, fill ratio 0.1 to 0.6
   * - spiral turns
     - 2 to 5
   * - cross-pair fingers of 5 um
     - 16 to 96, in steps of 8, so that half of each is a count the gm
       cell draws
   * - auxiliary-pair fingers of 5 um
     - 8 to 32, in steps of 8
   * - varactor finger W and L, fingers per side
     - the tables' sizes, 1 to 60
   * - bank MIM unit (square) and switch width of bit 0
     - 4 to 30 um, 4, 8 or 16 um
   * - VB
     - 0 to 0.4 V

5.4 Results
-----------

The sized design (run size, ``make design``) is listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - spiral
     - octagon of 367.34 um, 4 turns of 9.23 um at 3.99 um, 9.28 nH
   * - cross pair
     - 16 fingers of 5 um at L = 0.15 um each
   * - auxiliary pair
     - 8 fingers of 5 um at L = 0.5 um each, VB = 0.02 V
   * - varactors
     - 24 fingers of 3 x 0.35 um per side
   * - bank
     - 3 bits of 1, 2 and 4 MIM units of 4 x 4 um per side, switches of
       8, 16 and 32 um
   * - tail
     - mirror ratio 54 (1.232 to 1.300 mA over the corners), MN1 of 216
       fingers, 2 Mohm and 10 pF on its gate
   * - area
     - 164326 um2 with the 80 um core allowance

The model's figures at each corner are listed in the following table, from
the [model] sections of design.toml. The codes are those that cover the band
at 5% less capacitance, at the model's and at 5% more. Coverage is the
margin of the model's covering code beyond the band plus 40 MHz, and under
the tolerance the least margin of the other two. The start-up ratio is the
model's with the allowances, beside the op bench's view without them, whole
and with the cross pair halved.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Coverage, under the tolerance (MHz)
     - Start-up
     - Bench view, halved
     - Swing (Vpp)
     - PN (dBc/Hz)
     - FOM (dBc/Hz)
     - Core (mA)
     - Tail margin (mV)
   * - tt
     - 5, 3, 1
     - 19.6, 9.5
     - 3.06
     - 3.22, 2.78
     - 1.13
     - -113.5
     - -179.7
     - 1.271
     - 146
   * - tt_cold
     - 5, 3, 1
     - 20.7, 10.2
     - 4.20
     - 4.43, 3.72
     - 1.31
     - -115.6
     - -182.0
     - 1.243
     - 136
   * - tt_hot
     - 4, 3, 1
     - 15.4, 16.3
     - 2.41
     - 2.53, 2.24
     - 1.00
     - -111.9
     - -178.1
     - 1.289
     - 153
   * - ss_cold
     - 4, 3, 2
     - 21.0, 3.0
     - 3.84
     - 4.04, 3.35
     - 1.19
     - -114.2
     - -180.7
     - 1.232
     - 97
   * - ss_hot
     - 4, 2, 1
     - 6.0, 21.1
     - 2.34
     - 2.45, 2.15
     - 0.93
     - -110.6
     - -177.0
     - 1.280
     - 119
   * - ff_cold
     - 5, 2, 0
     - 8.6, 5.5
     - 5.04
     - 5.33, 4.47
     - 1.51
     - -116.9
     - -183.6
     - 1.259
     - 195
   * - ff_hot
     - 4, 2, 0
     - 23.6, 12.7
     - 2.59
     - 2.72, 2.37
     - 1.15
     - -113.5
     - -179.8
     - 1.300
     - 197

The binding figures are coverage at ss_hot (6.0 MHz beyond the margin) and
under the tolerance at ss_cold (3.0 MHz), and the core current at ff_hot,
where MN1 sees the highest V(TAIL) and carries the most. The current margin
is 1.31 mA because in the CI run of 902cd6b, at a mirror ratio of 56 and a
margin of 1.35 mA, the amp bench on the drawn core drew 1.507 mA at tt_cold
and 1.503 mA at ss_cold, 17% and 18% above the model's DC figure and past
the row of 1.5 mA; at 54 it draws 1.450 mA at tt_cold (signoff sim at
c46d475). The bank covers the band with code 2 or 3 at the model's
capacitance, and codes 0 to 5 take the tolerance, so it absorbs the process
and the tolerance while the varactors span the band. The smallest cross
pair of the search was chosen, because a wider one adds more capacitance
and, once drawn, loses more of its G_neg (section 5.6). The start-up ratio
holds with 6% beyond the model margin at ss_hot. With the cross pair halved
the op bench's view still gives 2.15 at ss_hot and 3.35 at ss_cold, above
the row of 2, so by this model the planted fault cross_pair_halved is not
caught at ss. The worst-corner figure of merit is -177.0 dBc/Hz at ss_hot.

5.5 Checks of the model
-----------------------

The tank of the model was compared with an ngspice AC run of the same tank
built from the kit's varactors, MIM capacitors and switch cells, the spiral
subcircuit, the load, and the model's device capacitance, with the gm cell's
added capacitance, as an ideal capacitor (tests/test_size.py). The
allowances and leads are left out of both. The results are listed in the
following table. Evaluating the bank and the varactors at the resonance
itself, rather than converting their 2.44 GHz admittance into a fixed C and
G, was needed to hold a bank with its switches on: a first version of the
model was 7% and 17% high in frequency at codes 3 and 5.

.. list-table::
   :header-rows: 1

   * - Bank, corner, code, Vtune
     - Model
     - ngspice
   * - design, tt, 0, 0 V
     - 2.5894 GHz, 1.210 mS
     - 2.5872 GHz, 1.211 mS
   * - design, tt, 3, 0 V
     - 2.4644 GHz, 1.304 mS
     - 2.4636 GHz, 1.304 mS
   * - design, ss_hot, 5, 1.0 V
     - 2.6020 GHz, 1.448 mS
     - 2.6008 GHz, 1.448 mS
   * - 21.955 um units, ss_hot, 5, 1.0 V
     - 1.2908 GHz, 13.56 mS
     - 1.2844 GHz, 13.61 mS

The last case, a bank of 21.955 um MIM units that an earlier sizing chose,
was 2.1% high in frequency and stood as the listed miss
``gradetank:case:bank_far_codes``. Its cause was the resonance iteration
w = 1 / sqrt(L_e(w) C(w)), which crawls where the bank's capacitance moves
with frequency, and had not settled after its five steps when the tank sits
far below the tables' 2.44 GHz. The resonance now takes the secant of the
total susceptance after the first such step and stops once the frequency
moves by less than 1e-7, within 16 steps. The case is 0.50% high, within the
1% of the test, and the row is gone. For the design's codes the frequencies
did not move by more than 0.1 MHz.

The swing model was compared with a transient of the kit's cross pair at
W = 200 um on an ideal tank of 500 ohm at tt (tests/test_amplitude_model.py).
At a tail of 1.0 mA the transient swings 0.685 Vpp against 0.637 Vpp of
(4/pi) I R_p, 7.5% more, and at 2.0 mA twice that within 3%. A pair of
40 um on a 2 kohm tank swings 2.61 Vpp against 2.55 Vpp, with the tail node
near 0.35 V.

``gradetank thesis-fom`` recomputes eq 4-9 from the measured figures of the
thesis, section 4.5 and Table 4.2 (-112.24 dBc/Hz at 1 MHz, 3.3 GHz, 1 mW),
and gets -182.61 dBc/Hz against the -192 dBc/Hz claimed in section 4.4. The
comparison gates nothing.

5.6 Layout parasitics
---------------------

The drawn gm cell adds capacitance and loss that its schematic does not
hold. ``gradetank parasitics plans/vco2g44.toml`` (``make parasitics``)
draws vco2g44_gm at ten fixed points with its Magic script, netlists the
schematic of each point with xschem as the netlist rule does, and extracts
the layout with ``signoff extract`` and the rc parasitics of sign-off. It
then compares the extracted and the schematic netlist of each point in one
ngspice AC run at tt and 2.44 GHz, and writes the terms to
designs/vco2g44/parasitics.toml, which is committed.

Magic's resistance extraction is not repeatable to the last digit. For one
GDS, Magic lists the coupling capacitors of the .ext file in an order that
follows its memory layout, and extresist then attaches device terminals to
other points of the resistance network, with the same resistor values. The
path lengths that Magic reads move the memory layout, and so does a
preloaded library. A project folder of 15 characters or longer gave c_diff
140.64 against 138.29 fF at 48 and 32 fingers. A rebuild at efcb1fe with
libfaketime preloaded (at real time) gave 3.91 fF less c_diff and 0.0065
less G_neg ratio at 96 and 32 fingers, under 0.5 fF and 0.002 at six others,
and nothing at three. On the two to four points tried, the environment's
variables, the locale, the process numbers, the time and the stack limit
changed nothing. The extraction therefore runs from a scratch folder of 13
characters under /tmp, with PDK_ROOT given as a link of 8 characters, which
ties the file neither to the project's folder nor to the kit's. The CI runs
of fbbeaac and efcb1fe still rebuilt files that differed from the committed
one, while every rebuild on the development host gave it byte for byte, so
the host's CI run moves Magic's memory in a way not found here.

``make parasitics-check`` rebuilds the file and holds it to the committed one
point by point, within 3% of the added differential capacitance, 3 fF of the
common-mode capacitance and 0.01 of the G_neg ratio. The first is 1.5 fF at
the design's size, 0.2% of f0, and the last moves the start-up ratio by
about 0.03. Signoff's rebuilt check compares the two files byte for byte and
stays open in signoff/pending with a row that starts with 'tool:'. Sign-off's
own extraction of the design's gm cell moves in the same way, by 0.07% in the
start-up ratio at tt between a project folder of 10 characters and one of 15.
The points are constants of the command, so the file follows the layout
scripts and not design.toml.

In the AC run, OUTP and OUTN of both netlists are held at VDD by sources
that drive them with 0.5 V in antiphase, and a second copy of each is driven
in common mode. TAIL of each netlist is held at the voltage where its pair
carries 1.325 mA, found by an operating point of a third copy with a current
sink on TAIL. This is the largest tail that the current margin of the plan
leaves beside IBIAS, because the G_neg lost through series resistance grows
with gm. VB is 0.2 V, the middle of its range. The differential admittance
Y = (i_N - i_P) / 2 gives C_diff = Im(Y) / w and G_neg = -Re(Y), and the
common-mode drive gives the capacitance of each tank node to AC ground. The
file holds the added differential capacitance c_diff in the units of the
model's tank, where 20 fF on each side is 10 fF, the added common-mode
capacitance c_cm of each node, and the ratio of the extracted G_neg to the
schematic's. The cell has gain, so its conductance difference is this loss
of G_neg and is not given again as a conductance (design review P2).

The points form two lines, one over the cross-pair fingers at 16 auxiliary
fingers and one over the auxiliary fingers at 48 cross-pair fingers, which
cross at 48 and 16 (design review P4). Between points each term is linear
in its own variable, and the two terms add about the crossing. The reader
refuses a size outside the drawn 8 to 96 cross-pair and 8 to 32 auxiliary
fingers. The lines span the ranges of the search, and 8 cross-pair fingers
cover the fault cross_pair_halved of a 16-finger pair. A tenth point at 96
and 32 fingers lies on neither line and shows how far the sum of the terms
is from a drawn cell. A straight fit of all points by least squares left
8.8 fF and 0.057 of ratio on the first drawing of the cell and 3.4 fF and
0.047 after its changes, because the ratio falls steeply beyond 48
cross-pair fingers, so the terms are read along the lines instead. The
results of the run parasitics (``make parasitics`` at revision 14376c0, the
drawing of section 2) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cross, aux fingers
     - C_diff (fF), schematic, extracted
     - c_diff (fF)
     - c_cm (fF)
     - G_neg (mS), schematic, extracted
     - G_neg ratio
   * - 8, 16
     - 180.10, 226.16
     - 46.06
     - -7.94
     - 3.723, 3.513
     - 0.9436
   * - 16, 16
     - 228.27, 290.30
     - 62.03
     - -8.02
     - 4.572, 4.316
     - 0.9441
   * - 32, 16
     - 322.91, 415.95
     - 93.04
     - -6.45
     - 5.256, 4.951
     - 0.9418
   * - 48, 16
     - 416.27, 539.98
     - 123.71
     - -7.16
     - 5.584, 5.133
     - 0.9193
   * - 72, 16
     - 554.81, 718.89
     - 164.08
     - -16.30
     - 5.858, 4.832
     - 0.8249
   * - 96, 16
     - 692.07, 897.97
     - 205.90
     - -32.54
     - 6.015, 4.435
     - 0.7373
   * - 48, 8
     - 351.57, 464.65
     - 113.08
     - -6.39
     - 5.589, 5.265
     - 0.9421
   * - 48, 24
     - 480.97, 614.56
     - 133.59
     - -7.88
     - 5.576, 4.988
     - 0.8945
   * - 48, 32
     - 545.66, 683.95
     - 138.29
     - -10.87
     - 5.566, 4.604
     - 0.8270
   * - 96, 32
     - 821.46, 1038.54
     - 217.08
     - -39.03
     - 5.997, 3.710
     - 0.6186

At the check point the sum of the two terms misses the drawn cell by
3.4 fF in c_diff, 2.8 fF in c_cm and 0.026 in the ratio. The ratio falls
with the cross-pair fingers beyond 48, where the gate and strap resistance of
the longer row costs more of gm, and with the auxiliary fingers, whose
channel resistance makes their capacitance lossy. c_cm is below zero at
every point, because with TAIL held the pair's common-mode current flows
through the extracted series resistance and lowers the apparent capacitance.
The model does not use c_cm. In the run of .ci/run at revision 49d3b19 the
rebuild took 129 s user and 7 s system of CPU, within the 3 CPU-minutes that
the issue allows.


5.7 Model against the extracted gm cell
---------------------------------------

The model's view of the design as the op bench sees it was compared with the
op bench at every corner, run on the gm cell as ``signoff extract`` gives it
and on the other cells from their schematics, at each corner's covering
code (run op_corners, ``make op-corners``, at revision 4cfe714, whose
report runs/op_corners.md has since been made again on the drawn core,
section 7.6). At ss the cross pair was also drawn, extracted and run
with 8 fingers, half of the design's. The results are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f0 at Vtune 0 (GHz), bench, model
     - f0 at Vtune 1.0 V (GHz), bench, model
     - Start-up ratio, bench, model
   * - tt
     - 3
     - 2.4554, 2.4649
     - 2.7422, 2.7543
     - 3.316, 3.399
   * - tt_cold
     - 3
     - 2.4535, 2.4716
     - 2.7373, 2.7616
     - 4.528, 4.646
   * - tt_hot
     - 2
     - 2.4915, 2.4970
     - 2.7949, 2.8014
     - 2.672, 2.742
   * - ss_cold
     - 3
     - 2.4608, 2.4779
     - 2.7162, 2.7388
     - 4.148, 4.235
   * - ss_cold, halved
     - 3
     - 2.6762
     - 3.0143
     - 3.331, 3.481
   * - ss_hot
     - 2
     - 2.5034, 2.5094
     - 2.7780, 2.7855
     - 2.546, 2.603
   * - ss_hot, halved
     - 2
     - 2.7277
     - 3.0918
     - 2.171, 2.267
   * - ff_cold
     - 2
     - 2.4815, 2.4996
     - 2.7843, 2.8076
     - 5.418, 5.599
   * - ff_hot
     - 2
     - 2.4805, 2.4850
     - 2.7879, 2.7912
     - 2.795, 2.891

At tt the model is 0.39% high in f0 at Vtune 0 and 0.44% at 1.0 V, and 2.5%
high in the start-up ratio, within the 1% and 10% that the tests hold
(tests/test_benches.py). Over the corners the model is 0.2% to 0.9% high in
f0, most at the cold corners, and 2% to 4% high in the start-up ratio. The
gm cell's terms were measured at tt only, which may leave out how the
extracted cell's capacitance moves with temperature; no extraction was
compared at the cold corners.
With the cross pair halved the bench gave 2.171 at ss_hot and 3.331 at
ss_cold, above the row of 2, so read at one code's Vtune ends the planted
fault cross_pair_halved was not caught at ss (design review, findings R6 and
P5); section 7.6 gives it at the covering code's band edges.


6 Core schematics and benches
=============================

``gradetank schematic designs/vco2g44/design.toml`` writes the xschem
schematics and symbols of the cells and the five testbenches into xschem/,
where they are committed, and signoff's rebuilt check compares each with the
rebuild in build/xschem/sch/. No ideal element is in any cell. The cells are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - vco2g44_gm
     - OUTP OUTN TAIL VB VDD VSS
     - cross pair M1 and M2, auxiliary pair M3 and M4
   * - vco2g44_tank
     - OUTP OUTN VTUNE B0 B1 B2 VDD VSS
     - 24 cap_var_lvt fingers of 3 x 0.35 um per side, gate on the tank and
       well on VTUNE; per bit, 2^k MIM units of 4 um on each side, an nfet
       switch of 8 x 2^k um between the plates, nfet pull-downs of a quarter
       of that width and pfet pull-ups of an eighth at L = 1 um
   * - vco2g44_bias
     - IBIAS TAIL VSS
     - MN0 of four 5 um fingers as a diode on IBIAS, a 0.35 um xhigh_po
       resistor of 271 um (2.0 Mohm) to the gate of MN1, eight MIM units of
       25 um (10.1 pF) on that gate, and MN1 of 216 fingers
   * - vco2g44_core
     - OUTP OUTN VTUNE B0 B1 B2 VB IBIAS VDD VSS
     - the three cells; the spiral joins OUTP, OUTN and VDD outside

Every instance is repeated rather than multiplied. The resistor's length
comes from one ngspice run of the resistor at tt, 737.4 kohm for 100 um.

6.1 Benches
-----------

The benches are xschem testbenches whose sources are symbols and whose
analyses are a code block. xschem netlists them into plain ngspice decks with
a title line and {vdd}, which signoff runs at every corner with the spiral
subcircuit included, and which gradetank.bench_run runs under plain ngspice
with the kit's models added. Both set the covering code of tt, VB from
design.toml and the load of 20 fF per side.

The op bench finds the DC operating point of the core with the spiral and
reads the start-up ratio where the chip runs. Its search is the pn bench's
(section 6.5): from the code that design.toml gives the benches at tt it
moves code by code until one covers the band over Vtune 0 to 1.0 V, here
over every code, and pilot transients then find the Vtune at which that
code oscillates at 2.400 and at 2.4835 GHz. At each band edge an AC run at
the oscillation frequency of the search's last pilot reads the differential
admittance of everything on the tank nodes through the kick source, which
drives 1 A across them, and that of a second gm cell and a second spiral,
held at the operating point by sources on their nodes that also drive them
differentially. G_neg is minus the real part of the gm cell's admittance,
and G_tank is the real part of the whole plus G_neg. The bench prints the
worse edge's ratio, the row's figure, with its G_neg, G_tank and frequency,
each edge's figures with its Vtune, and the covering code. It prints no
ratio when no code covers the band or when a last pilot lies more than
1 MHz from its edge, and a tank that does not oscillate leaves the pilots
unmeasured, so the startup row then fails. Before the search, at the Vtune
ends of the code that its bank sources hold, the sizing model's code at tt
(code 1), it reads f0 where the imaginary part of the whole crosses zero in
an AC run from 1 to 6 GHz in 1001 points, the core's capacitance there with
the load, and the ratio there, which the sizing model predicts at the same
code (section 6.2). That code holds the model's allowances for the leads and
pin routes, which are not drawn, and on the drawn core it oscillates above
the band. The bench also prints the tail margin V(TAIL) - Vdsat of MN1,
V(IBIAS), and the model's G_N of eq 4-3 as a note. The leak bench sweeps VB from 0 to
0.4 V in 50 mV steps with the core at its operating point and prints the
largest body current of the auxiliary pair and the one at 0.4 V.

In the sign-off run of revision 4cfe714 (``make signoff``), with the gm cell
extracted and the other cells from their schematics, the startup row held on
the schematic (item startup/schematic) at every corner, least at ss_hot with
a ratio of 2.47, and the stretch row body_leakage was met with at most
3.1e-5 uA (31 pA), at ff_hot. The bench sets the covering code of tt, code
3, at every corner, so at ss_hot and ff_hot it runs one code above the
corner's own. The planted fault cross_pair_halved redraws the gm cell with 8
cross-pair fingers, and the same run gives 3.33 at ss_cold and 2.10 at
ss_hot, so at that revision the fault was not caught. The core's own row
stayed pending until the core was drawn. Section 7.6 gives the fault on the
drawn core, read at the covering code's band edges, where it is caught.

6.2 Results at tt
-----------------

The benches were compared with the model and with second readings at tt
(tests/test_benches.py), on the schematic netlists and on the gm cell as
``signoff extract`` gives it (``make extracted``). The model takes the op
bench's view, without the allowances, at the bench's code 3. For the
schematic rows a stand-in gives the gm cell no added terms. The results at
revision 4cfe714 are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second reading
     - Limit
   * - start-up ratio, schematic
     - 3.570
     - model 3.657
     - 10%
   * - f0 at Vtune 0 and 1.0 V, schematic
     - 2.6231, 2.9807 GHz
     - model 2.6278, 2.9869 GHz
     - 1%
   * - start-up ratio, extracted gm cell
     - 3.316
     - model 3.399
     - 10%
   * - f0 at Vtune 0 and 1.0 V, extracted gm cell
     - 2.4554, 2.7422 GHz
     - model 2.4649, 2.7544 GHz
     - 1%
   * - V(IBIAS)
     - 0.6603 V
     - model 0.6603 V
     - 2 mV
   * - ratio with a further 500 ohm across the tank
     - 1.377
     - 4.482 mS / (1.255 mS + 2 mS) = 1.377 by hand
     - 5%
   * - ratio with the cross pair left out
     - -0.005
     - below 1, so the startup row fails
     -
   * - body current at VB = 0.4 V
     - 2.44 pA
     - sum of the auxiliary devices' junction currents, 2.44 pA
     - 5%

The model's ratio is 2.4% above the bench's on the schematic and 2.5% on the
extracted gm cell. Before the model took MN1's current at its own drain
voltage (section 5.2), the gap was 8 to 9%. An earlier gap in f0 of 2.4% came
from a model that took each device's capacitance from the gate's row of the
capacitance matrix alone, with the junctions of a single finger. The model
holds the drain row and the junctions of a 16-finger row. The largest body
current over the sweep, 4.0 pA at VB = 0, is the figure of the stretch row
body_leakage. At revision 4cfe714 a run of the op bench took about 2 s of
CPU on the schematic netlists and about 10 s with the extracted gm cell (run
op_corners), and the leak bench 0.4 s. With the band-edge search a run
takes 47.1 s of CPU on the drawn core at ss_hot (``signoff sim`` at
3b2b81c). The same deck with the second gm cell and spiral taken out ran
the search's 14 pilots in 26 s, so the second gm cell, which sign-off
extracts with its full resistance network and which stays in every pilot,
costs about 19 s.

tests/test_benches.py also runs the op bench on an ideal tank whose
negative conductance sits in the gm cell (tests/cases/ideal_gm_core.spice),
with the codes of section 6.5's search test and a tank loss linear in
Vtune, rising in one case and falling in the other. In a run of its case at
3a12e4d the rising case put the band edges at 0.1806 and 0.8731 V against
0.1768 and 0.8711 V by hand interpolation of 1/f^2, which the oscillating
tank's small shift off its linear resonance explains, G_neg at 0.8000 mS
against g_neg, and the ratios at 1.8648 and 1.4820 against 1.8679 and
1.4832 by hand; the tests hold the Vtune within 0.01 V, G_neg within 0.1%,
G_tank within 0.2% of the loss at the printed Vtune and the ratio within 1%,
the worse edge in both orders, the 1 MHz limit set 1% above and below the
run's offset, and a code range that covers no band, which prints no ratio.

6.3 Transient benches
---------------------

The tune, amp and push benches run transients of the oscillating core. Each
transient starts from the DC operating point, because the 2 Mohm and 10 pF on
MN1's gate leave a run started from zero without tail current for tens of
microseconds. A current pulse of 15 ps across the tank at t = 0 puts in the
charge that gives the model's swing at tt across the differential tank
capacitance, so the tank starts near its final amplitude. An .ic on the tank
nodes would be held through the spiral's DC path in the operating point and
start the inductors with a large current, so the charge is kicked in instead.
The step is fixed at 5 ps, where the trapezoidal rule reads the frequency
0.05% low at 2.5 GHz, and every deck uses KLU and one thread and saves only
OUTP, OUTN, VDD and the supply current. The tune and amp benches measure
three rising zero crossings of V(OUTP) - V(OUTN) after 3.3 periods of the
model, or after 2.3 once a run at the same Vtune end has scaled the kick so
that the first cycle's peak meets the steady one, and stop just after the
window. A run is made again, up to three in all, while that peak misses by
more than 3% (long settle) or 1% (short). push keeps 6 crossings after
1.5 ns. A tank whose peak decays faster than 0.7 over four cycles between
the window's first and last cycle is taken as not oscillating, because a
ringing tank also crosses zero. Against the decks of 9b3090e, which took 6
crossings after 1.5 ns, the tune and amp Monte Carlo rows take 0.52 of the
CPU (294 against 563 s on one host, ``signoff sim`` of tune and amp at tt
with 20 samples, at a31a2d5), every sample's edges within 0.02% and swing
and current within 0.25%; at ff_cold the Vtune 0 end of code 3 now reads
2.3454 GHz as a 15 ns run does, where the old deck read 0.07% high. Until the core was
drawn these benches placed the gm, tank and bias cells by name, so that
signoff put in the extracted gm cell; they now place the core, as every
bench does, and run on its composed netlist (section 7.5).

The benches are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - tune
     - both Vtune ends at tt's bench code, then a jump by the codes' frequency
       step toward the band, then the neighbour on the side of the smaller
       margin while the margin grows, running first the end that bounds its
       margin; a first code whose low end is above the band is left after
       that end, and one whose low end lies in the band puts its high end off
       until the code below shows it cannot win; one end of a neighbour when
       no two neighbouring codes were run
     - f_low_ghz, f_high_ghz, code, kvco_mhz_per_v, overlap_mhz
   * - amp
     - at tt's bench code, each edge kicked near its swing; the start-up run
       from 1% of the kick stops when it reaches 0.9 of edge 0's peak, at
       most 9 ns
     - swing_vpp, core_ma, f_ghz, start_ns, and each edge's figures
   * - push
     - at tt's bench code and Vtune 0.5 V, VDD and the bank bits at 0.95 and
       1.05 V
     - mhz_per_v

The bench code of a corner (bench_code in design.toml) is the code that
covers the band in the model without the allowances, large signal, which is
how these netlists are built. It is 7 at tt, the bank's last, and 6 at
ss_cold and ss_hot. The decks cannot know their corner, so every corner
starts at tt's. tune prints the code with the largest worst margin. With no covering code,
the low edge comes from the code that reaches the band's top and the high
edge from the code that reaches its bottom, so both rows fail. When no code
oscillates it prints no figure and the run fails. The overlap is the least
of f_high of a code minus f_low of the code below it in frequency, over the
neighbouring pairs that were run. amp prints the smaller swing, the larger
mean current from VDD, which holds IBIAS, and the frequency of the edge with
the smaller swing. start_ns is the first time the differential voltage
reaches 0.9 of the final peak. The crossings that a tank which does not
oscillate leaves unmeasured are listed in each bench's may_fail.

In the sign-off run of revision e61ceea (``.ci/run``), with the gm cell
extracted and the tank and bias cells from their schematics, the results at
each corner are listed in the following table. The tune bench ended at
code 7 at every corner, after three transients.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low, f_high (GHz)
     - overlap (MHz)
     - swing (Vpp)
     - current (mA)
     - start (ns)
     - pushing (MHz/V)
   * - tt
     - 2.3924, 2.5966
     - 170.8
     - 1.452
     - 1.456
     - 2.60
     - 260
   * - tt_cold
     - 2.3928, 2.5891
     - 163.9
     - 1.722
     - 1.475
     - 2.56
     - 340
   * - tt_hot
     - 2.3775, 2.5885
     - 177.0
     - 1.238
     - 1.441
     - 3.04
     - 225
   * - ss_cold
     - 2.3986, 2.5934
     - 155.7
     - 1.569
     - 1.463
     - 2.58
     - 433
   * - ss_hot
     - 2.3643, 2.5682
     - 162.4
     - 1.079
     - 1.425
     - 3.06
     - 326
   * - ff_cold
     - 2.3778, 2.5659
     - 161.2
     - 1.789
     - 1.470
     - 2.55
     - 240
   * - ff_hot
     - 2.3743, 2.5785
     - 176.7
     - 1.364
     - 1.436
     - 3.43
     - 129

Every binding row holds at every corner on these netlists, and the planted
fault varactor_undersized, a quarter of the varactor fingers, is caught: no
code covers the band, and the printed low edge lies between 2.58 and
2.65 GHz. The bench's covering code is the bank's last, code 7, four codes
above the design's code 3, because the sizing model holds allowances for the
wiring of the tank, bias and core cells, the pins and the leads (section
5.6), which these netlists do not have yet. In the same run 2 of the 20
Monte Carlo samples at tt found no covering code, with a low edge of
2.405 GHz at code 7, since no code lies beyond it, so coverage_low_mc misses.
Pushing is 129 to 433 MHz/V against the stretch goal of 50 MHz/V. The
varactors see VDD - Vtune, so the supply moves them as Vtune does, and the
auxiliary pair's kv1 of -15 fF/V at tt cancels little of their kv2 of
-160 fF/V. The tuning curve of every code at tt is in
doc/figures/tuning_curve.png, with its figures in runs/tuning_curve.md
(``make tuning-curve``, outside CI).

At ss_cold a corner took 36 s of CPU for tune, 33 s for amp and 22 s for
push in ``signoff sim --samples 0`` at revision 1f79998. At e61ceea, 21 runs
at tt (the nominal and 20 samples) took 523 s for tune and 567 s for amp, so
the Monte Carlo rows take about 17 CPU-minutes. About 7 s of each run loads
the kit's mismatch models and finds the operating point.

The benches were compared with the model and with hand calculations at tt
(tests/test_transient_benches.py). The model is taken as the benches see the
design, large signal and without the allowances, from
core_model.large_bench_view. The results at revision e61ceea are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second reading
     - Limit
   * - f_low, f_high at code 7
     - 2.3924, 2.5966 GHz
     - model 2.3220, 2.5381 GHz
     - 1%, missed
   * - swing at code 7, Vtune 0
     - 1.452 Vpp
     - model 1.156 Vpp
     - 15%, missed
   * - swing at code 7, Vtune 0
     - 1.452 Vpp
     - (4/pi) I R_p with the op bench's G_tank at code 7 and the mean tail
       current, 1.272 Vpp
     - 15%
   * - mean current
     - 1.456 mA
     - op bench's DC 1.313 mA, model 1.316 mA
     - 5%, missed
   * - ideal tank, tune
     - within 0.2%
     - 1/(2 pi sqrt(LC))
     - 0.2%
   * - ideal tank, amp swing
     - within 3%
     - 2 sqrt(4 g1 / (3 g3)) of the cubic
     - 3%
   * - ideal tank, codes 1 MHz apart
     - overlap within 0.3 MHz of -1 and +1 MHz
     - the tank's L and C by hand
     - 0.3 MHz

The small-signal f0 of the op bench agrees with the model within 0.4%, but
at code 7 and Vtune 0 the oscillating tank runs at 2.392 GHz, 3.4% above
the op bench's 2.314 GHz. The model's large-signal edges move only the
varactors with the swing, and are 2.3 to 3.0% below the bench's. The mean
current in oscillation is 11% above the DC current, because MN1 carries
more while the tail node swings. The model's current-limited swing takes the
DC tail current, and is 20% below the bench. These three misses stand on
the pending list with their figures.

6.4 CACE datasheet
------------------

``gradetank datasheet plans/vco2g44.toml`` (``make datasheet``) writes
cace/vco2g44.yaml in CACE format 5.2, with every row of the limits file as a
parameter and its limits taken from that file, the stretch rows marked with
CACE's fail = false, and the pins of the port table. Rows whose bench is not
built carry status skip, which only CACE's interface reads, and so do the
Monte Carlo rows, because no bench draws mismatch yet. A further parameter,
tuning_curve, holds no limit and draws the frequency against Vtune from 0 to
1.0 V in steps of 0.1 V at tt as a CACE plot. CACE 2.13's own loader reads
the datasheet back in the tests.

CACE netlists a block named as the datasheet from its schematic folder, and
the top cell vco2g44 is not drawn yet. ``gradetank schematic`` therefore also
writes xschem/cace/: a stand-in vco2g44.sch that holds one vco2g44_core, an
xschemrc that adds the cells, and CACE templates of the op, leak, tune, amp
and push benches and of the tuning curve in xschem/cace/templates/, which
instantiate the stand-in, include the kit's library and the spiral
subcircuit, and write their figures to the data file that CACE reads. Each
template includes the drawn core, as ``make core-netlist`` composes it, and
the gm cell as ``signoff extract`` gives it, ahead of CACE's netlist of the
block, and ngspice keeps the first definition of a subcircuit, so CACE runs
the drawn core, as sign-off does. On the schematic core, which holds none of
the drawn cells' capacitance, no code reaches the band at tt: at code 7 the
op bench's pilots ran at 2.4005 GHz at Vtune 0 (3a12e4d), so its start-up
pass would have no band edge to read. CACE
scales a limit by the prefix of its unit before it compares, so a figure
with a limit is written in base units, the band edges in Hz and the core
current in A. A deck that leaves a column unmeasured writes no row, and
cace_run fails a pass whose data file is missing, unreadable, short of a
column, holds a number that is not finite, or holds other than one row a
run, since CACE itself passes a short row or a NaN.

The tuning curve sets the bank to the datasheet's condition code and runs
no code search. That code is bench_code of design.toml at tt, code 3, where
the benches start, which covers the band on the drawn core at tt: the op
bench's search stays at it (tests/test_benches.py). The sizing model's own
code at tt, code 1, holds the allowances for what is not drawn and runs
above the band on the drawn core. In a CACE pass at 3b2b81c the curve ran
from 2.3825 GHz at 0 V to 2.6161 GHz at 1.0 V, 2.4400 GHz at 0.5 V, in
34 s of CPU.

``make cace`` (gradetank/cace_run.py) makes two CACE passes at the
datasheet's typical conditions (tt, 27 C, 1.0 V) through CACE's own API, one
of the startup row and one of coverage_low on the tune bench. It is part of
``make test``. The startup pass fails on a failed limit or any error, and
the tune pass stops only on an error, tests/test_cace.py judging its record.
In the CI run of 3b2b81c the startup pass gave 2.80872 at code 3's upper
band edge, 2.4835 GHz, the figure of sign-off's op bench at tt, in 54 s of
CPU, and the tune pass gave the plain run's figures, code 4 with a low edge
of 2.3457 GHz and a high edge of 2.5707 GHz, in 13 s of CPU.
CACE's passes of swing and pushing at tt gave 1.716 Vpp, 1.476 mA and
395 MHz/V at revision 17026e2, on the schematic core, when the amp and push
benches still ran at code 3.

CACE's corner is a process section only, without the high and low resistors
and capacitors of the ss and ff corners, so a full CACE sweep is not the
sign-off corners, and sign-off stays with signoff. When the top cell is
drawn, the stand-in goes and the templates stop including the drawn core
and the spiral.

6.5 ISF and phase-noise benches
-------------------------------

The isf and pn benches take the impulse sensitivity function (ISF) of the
core from transients, after the Hajimiri model ('Fully integrated
low-voltage low-power LC VCO', thesis, section 2.3.2). isf runs at band
centre (Vtune 0.5 V) at the code that design.toml gives the benches at tt.
pn runs at the band edges themselves, 2.400 and 2.4835 GHz, at the Vtune
that a search finds for each. Each edge runs, in one ngspice session, a
pilot transient, the noise of three probes at the operating point, a
reference transient and three injected transients. After the
deck, signoff runs ``python3 -m gradetank.isf isf`` or ``pn`` from the
project's root, which reads the deck's files in $SIGNOFF_DIR. The module
imports only numpy from outside the standard library, so that the system
python3 can run it.

The pilot runs 1.5 ns to settle and 6 cycles more, and gives the period T.
It also scales the charge kick that starts every transient by the ratio of
the swing it settles at to the first peak after the kick, so that the
reference starts near its steady swing. The reference and the injected runs
then step at T/50.5 for 6 cycles, 2 cycles more, 16 injections 6 cycles apart
and 11.5 cycles after the last. The share is not a whole number, because on a
grid locked to the period every crossing and injection falls at the same
place between two steps, and on the ideal tank at T/50 that alone moved
single ISF values by 0.4. Injection K is placed from the reference's own
rising zero crossing of vd = V(OUTP) - V(OUTN) at slot 2 + 6K, plus K/16 of
that cycle, because the period drifts while the amplitude settles. The
transients run with a truncation-error tolerance (trtol) of 20 in place of
ngspice's 7, because a step cut in one run and not in the reference moved
its later crossings by about 1e-4 rad at a 50th of the period; on the ideal
tank that gave a c0 of 0.027 and, with the cut gone, -0.001. Three
injections are run, each from its own source: diff (OUTN to
OUTP, across the tank), outp (OUTP to TAIL, the path of M1's drain current)
and tail (TAIL to VSS, MN1's drain current). The charge dq of an injection
is 0.5% of the model's q_max at tt, 1.31 fC.

The pn bench first runs the pilot at Vtune 0 and 1.0 V at the bench code.
When 2.400 GHz lies below the first, the search moves one code down in
frequency, and when 2.4835 GHz lies above the second, one code up, at most
twice. Each band edge is then found in 6 steps of regula falsi that keep the
edge between two points and halve the weight of an end that stays (the
Illinois rule), because the tuning curve is flat near Vtune 0 and a secant
through the ends lands far from 2.400 GHz. On the tuning curves of
runs/tuning_curve.md the rule comes within 0.1 MHz of either edge in 6
steps, where 5 left 0.7 MHz (a calculation on the curves' shape, with the
band edge placed 2 to 200 MHz above the code's lowest frequency). Each
pilot's frequency is corrected for its
step as above. The last pilot of an edge gives the period and kick of that
edge's runs, and the module refuses an edge whose pilot lies more than
1 MHz from it. A code that does not reach the band leaves no ISF lines, and
the module then refuses the run, so the row fails. The search takes 14
pilots a corner.

An injection is a Gaussian current one step wide from a behavioural source
whose train of 16 pulses is one node. A pulse source was tried first, and
its breakpoints added 13 steps an injection that the reference lacks. On the
ideal tank of the tests those steps alone moved the crossings by about 1e-4
rad and gave the tail run, which cannot reach the tank there, a Gamma_rms of
0.020 and a c0 of 0.036. With the Gaussian the four runs have the same time
grid to the last point, and the tail run's Gamma_rms is 4e-10.

The noise currents come from ngspice's noise analysis of the core at its
operating point, across a 1 ohm probe with noisy=0 in series with 1 F, one
probe across each injection's two nets. A probe stands at 1e15 ohm and
1e-18 F in the transients, since a farad's companion conductance stalls the
step control. ngspice runs no noise analysis under KLU, so the noise runs
switch to Sparse 1.3 and back. Each probe is read at f0 and at 1 MHz, and
the flicker corner of a probe is 1 MHz (S(1 MHz) / S(f0) - 1). The corner
is read at the offset itself, because MN1's gate filter passes MN0's
flicker noise, mirrored 56 times, below about 8 kHz, and a corner read at
10 kHz carried it to the offset (tail flicker corner 27 MHz at 10 kHz
against 22 MHz at 1 MHz, at tt). The spiral's 4kT/R_p is in the diff probe's
figure as the noise of its passive subcircuit, which at f0 is 4kT Re(Y).

The deck prints each probe's per-device noise, which the module sums by
cell: the spiral and the gm, tank and bias cells. Each injection is weighted
by the noise of the cells whose current it follows: diff by all of them, outp
by the gm cell and tail by the bias cell. The outp probe shorts OUTP to TAIL,
and at 1 MHz the spiral grounds OUTP, so MN1's noise flows through that probe
as well. Weighted by the probe's whole figure, the outp and tail runs counted
the tail's flicker noise twice, and at tt, band centre, the total read 2.1 dB
higher (-103.0 against -105.1 dBc/Hz).

The module finds the zero crossings of vd, rising and falling, as the root
of the cubic through the two samples on either side, and pairs each crossing
of a run with the reference's crossing of the same index and type. At a 50th
of the period a straight line between two samples puts a distorted sine's
crossing up to 2e-4 rad off, the cubic 5e-6 rad. The time shift of injection
K is the mean shift of the crossings from 3.75 to 5.75 periods after it, and
the shift before the first injection is taken from 3 to 0.5 periods ahead of
it. The phase step is minus 2 pi times the change of shift over the period,
so an earlier crossing is an advance. Gamma_K is q_max times the step over
dq, where q_max = C_d V_d, C_d = 1 / (w0^2 L) with the spiral model's
inductance, and V_d is the peak of vd in the reference over the injections.
w0 is taken at the period that the trapezoidal rule hides, T h / (pi tan(pi
h / T)) for a step h, which at T/50.5 is 0.13% shorter than the simulated
period; f_ghz and the FOM use it too. The same q_max normalises the three
runs.

The phase must have settled before each window. For every injection the
module reads how far its shift moves from the window one period ahead to its
own (both two periods long, because at a step near T/50.5 the grid repeats
every second cycle and so does each crossing's error), and for the last one
how far it moves from its window to a window 4 periods later, before the run
ends. Each run's larger move, as a share of its rms phase step, is taken as
an error of that share in every ISF value of the run, and the parts of
L(1 MHz) that the run carries are raised by it. When that raises L(1 MHz) by
more than 0.5 dB the run is refused; the bound is printed as settle_db. Gamma_rms is the rms of the 16 values, c0
is twice their mean, and c1 to c7 are printed with their phases in a table
after the figures.

The phase noise at 1 MHz is the sum of four parts, listed in the following
table. S is the single-sided short-circuit noise current at f0 of the cells
that the run carries, and f_c its flicker corner.

.. list-table::
   :header-rows: 1

   * - Part
     - Run
     - Expression
   * - thermal
     - diff
     - eq 2-18, S Gamma_rms^2 / (2 q_max^2 dw^2)
   * - flicker
     - outp
     - eq 2-19, S c0^2 / (8 q_max^2 dw^2) times f_c / df
   * - tail thermal
     - tail
     - eq 2-18 with the tail's Gamma_rms and S
   * - tail flicker
     - tail
     - eq 2-19 with the tail's c0, S and f_c

The thermal part of the outp run is not added, because the diff probe holds
the same devices' thermal noise. The printed figures are listed in the
following table. In the pn mode every figure of an edge carries the suffix
_edge0 or _edge1, and pn_1m_dbc and fom_dbc follow for the edge with the
higher phase noise. fom_dbc is eq 4-9 (thesis, section 4.4) with P_DC =
VDD times the reference's mean supply current.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gamma_rms
     - Gamma_rms of the diff run
   * - c0
     - c0 of the outp run
   * - pn_1m_dbc
     - sum of the four parts, dBc/Hz
   * - pn_thermal_dbc, pn_flicker_dbc
     - the first two parts, dBc/Hz
   * - pn_tail_dbc, pn_tail_thermal_dbc, pn_tail_flicker_dbc
     - the two tail parts together and apart, dBc/Hz
   * - gamma_rms_tail, c0_tail
     - Gamma_rms and c0 of the tail run
   * - gamma_rms_outp, c0_diff
     - Gamma_rms of the outp run and c0 of the diff run
   * - f_ghz
     - the frequency of the reference, its step's warping taken out
   * - tune_v
     - the Vtune of the edge
   * - amplitude_change
     - largest relative move of the peak of abs(vd) in the cycle after an
       injection, over the three runs
   * - settling
     - the peak of vd before the first injection against that before the
       last, relative
   * - drift, late
     - largest move of a run's phase from the window a period ahead to its
       own, and of the last injection's phase from its window to 4 periods
       later, as shares of the run's rms phase step
   * - settle_db
     - how far those moves, taken as ISF errors, could raise L(1 MHz), dB
   * - pn_share_spiral_dbc, pn_share_gm_dbc, pn_share_tank_dbc,
       pn_share_bias_dbc
     - the thermal part through each source's share of the diff noise, dBc/Hz

A part whose power is zero, such as a flicker part below its corner, is
printed as -inf, which signoff reads as no number. The module exits with 1
and gives the reason on stderr when an input cannot be used. The limits of a
usable set of runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - amplitude after an injection, against the reference (dq too large)
     - 1%
   * - time step in the reference over the injections
     - a fiftieth of the period
   * - peak of vd before the first injection against that before the last
     - 1%
   * - L(1 MHz) with each run's unsettled phase taken as an ISF error (settle_db)
     - 0.5 dB above the figure
   * - the search's last pilot against its band edge (pn)
     - 1 MHz
   * - injection phase off its sixteenth of a cycle
     - 0.01 cycle
   * - phase before the first injection
     - 1% of the run's rms phase step
   * - period_s against the reference's rising crossings over the injections
     - 0.2%
   * - sum of a probe's per-device noise against the probe's figure
     - 5%
   * - shift of a paired crossing
     - 0.25 period
   * - next injection after the window of the last
     - more than 5.75 periods

A run is also refused when a file is missing, empty or garbled, when its
header is not a time column with vd, when time does not increase, when its
crossing count before the first injection differs from the reference's, or
when no injection moved its phase. The per-device noise falls 2% short of
the probe's figure at tt, because ngspice itemises no noise of the
varactors' behavioural resistors.

The cross-checks are listed in the following table, with their cases and
results.

.. list-table::
   :header-rows: 1

   * - Check
     - Case
     - Result
   * - ISF on an ideal tank (tests/test_isf_benches.py)
     - the isf deck on an RLC tank of 9 nH with a cubic negative resistor
       at 2.40 GHz and 1.2 Vpp
     - Gamma_rms 0.7046 against 1/sqrt(2), within 2%; c0 -0.008, within
       0.02 of zero; tail run 1e-11; settle_db 0.07 dB (run of 4f62504;
       at T/101 before it, 0.7076 and -0.0028)
   * - ISF post-processing (tests/test_isf.py)
     - synthetic runs with a known ISF of two harmonics and a c0
     - c0 and Gamma_rms within 0.1%
   * - trnoise sizing (tests/test_trnoise.py)
     - an nfet at tt biased through a 1 H choke, its drain noise from
       .noise across the 1 ohm probe, 2.09e-23 A^2/Hz at 2.44 GHz, and a
       trnoise source of that density sized by NA = sqrt(S / (2 NT))
     - within 0.5 dB of .noise; over 20 runs within 0.21 dB, and a source
       sized S / NT 2.8 to 3.2 dB high
   * - second simulation of L(1 MHz) (``make pn-second-simulation``,
       runs/pn_second_simulation.md)
     - trnoise sources across the tank and in the tail, and the 1/f parts
       from OUTP to TAIL and in the tail, at tt, band centre, phase
       diffusion from the zero crossings
     - -106.58 dBc/Hz against the ISF figure's -106.46 of the same run
       folder, 0.12 dB, within 1.5 dB (run of 558ef07, on the drawn core
       with the bench of section 6.5; at 444ba36, with the long form on the
       extracted gm cell alone, -105.83 against -105.11)

The trnoise source draws from a pool that ngspice fills from its process
number, and neither .option seed nor setseed reaches it, so the trnoise
test and the second simulation draw other samples at each run. The test's
0.5 dB holds a margin of more than twice its spread over 20 runs. In the
second simulation the two halves of one record differ by up to 2.6 dB, and
its gap to the ISF figure was -0.32, -1.29 and -0.72 dB in three runs, the
first two with the sources weighted by the probes' whole figures.

6.6 Phase-noise results
-----------------------

The pn bench misses the phase_noise row of -106 dBc/Hz at every corner, on
the extracted gm cell with the tank and bias cells from their schematics, in
the CI run of 3466b69 (``.ci/run`` on a clean clone). Edge 1 (Vtune 1.0 V)
is the worse edge at every corner. The figures are listed in the following
table, with L in dBc/Hz at 1 MHz and the FOM of eq 4-9 at the worse edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - f, GHz, edge 0 / 1
     - L, edge 0 / 1
     - FOM
     - Gamma_rms, edge 1
     - c0, edge 1
   * - tt
     - 2.392 / 2.596
     - -102.5 / -97.1
     - -163.8
     - 0.969
     - 0.544
   * - tt_cold
     - 2.391 / 2.588
     - -98.5 / -94.4
     - -161.0
     - 1.171
     - 0.759
   * - tt_hot
     - 2.377 / 2.588
     - -105.7 / -99.6
     - -166.3
     - 0.845
     - 0.374
   * - ss_cold
     - 2.398 / 2.593
     - -102.0 / -97.4
     - -164.1
     - 0.986
     - 0.526
   * - ss_hot
     - 2.364 / 2.568
     - -106.7 / -103.2
     - -169.8
     - 0.777
     - 0.188
   * - ff_cold
     - 2.375 / 2.564
     - -96.5 / -92.8
     - -159.4
     - 1.284
     - 0.904
   * - ff_hot
     - 2.374 / 2.578
     - -103.2 / -98.2
     - -164.9
     - 0.899
     - 0.484

The thermal part alone lies between -106.4 and -110.0 dBc/Hz over the
corners and edges, at the row's limit. What makes the misses is the flicker
noise of the gm cell, whose corner in the OUTP to TAIL short-circuit current
is 9 to 15 MHz, carried by the C0 of the ISF from OUTP to TAIL. C0 is larger at
Vtune 1.0 V than at 0 V at every corner, and largest at the cold corners,
whose swing is the largest (section 6.3). The parts at edge 1 are listed in
the following table, in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Corner
     - thermal
     - flicker
     - tail
   * - tt
     - -107.1
     - -98.3
     - -105.8
   * - tt_cold
     - -107.4
     - -95.3
     - -103.4
   * - tt_hot
     - -106.8
     - -101.4
     - -108.2
   * - ss_cold
     - -107.9
     - -98.5
     - -106.4
   * - ss_hot
     - -106.4
     - -107.0
     - -113.2
   * - ff_cold
     - -106.9
     - -93.6
     - -101.9
   * - ff_hot
     - -106.8
     - -99.7
     - -106.3

A Gamma_rms above 1/sqrt(2) is expected where the tank capacitance depends
on the amplitude. The charge moves the amplitude, the varactors can turn the
amplitude's decay into a shift of frequency, and the phase read 5 cycles
later holds that shift too. No run has separated this part yet. The static
operating point overstates the noise of a switching pair, so the figures are
conservative, as the plan states.

At tt, band centre (Vtune 0.5 V, 2.4423 GHz), the isf bench on the drawn
core gives -106.5 dBc/Hz, with the ISF over phase in doc/figures/isf.png and
the budget by source in runs/isf.md (``make isf-figure``, run of 760b2bc).
Of the thermal part of -109.4 dBc/Hz, the gm cell gives -110.0, the spiral
-118.6, the tank cell -130.4 and the bias cell -172.1. The flicker part is
-110.5 and the tail -116.7. The second simulation gives -106.58 dBc/Hz for
a run folder of the same bench (section 6.5). At 9ffc3e7, with the long form
on the extracted gm cell and the other cells from their schematics, the
bench gave -105.1 dBc/Hz.

.. figure:: figures/isf.png

   ISF of the three injections at tt, band centre, run of 760b2bc.

The sizing model gives -113.8 dBc/Hz at tt, with a Gamma_rms of 1/sqrt(2)
and no flicker term, against -105.1 from the isf bench at band centre and
-97.1 from the pn bench at the worse edge. The model misses by more than the
3 dB that it may, and stands on the pending list
(gradetank:model:phase_noise). The row phase_noise and its item on the
schematic stand there too, with the figures above.

In 20 mismatch samples at tt the isf bench gives -104.42 to -106.61 dBc/Hz
at band centre, and 16 samples miss the row phase_noise_mc, with C0 of the
ISF from OUTP to TAIL from 0.120 to 0.199 and Gamma_rms from 0.759 to 0.784
(CI run of 3466b69). The flicker part follows C0, from -111.3 dBc/Hz in the
sample of the least C0 to -107.1 in that of the largest.

The figures above were taken at Vtune 0 and 1.0 V with the long form of the
benches (steps of T/101, injections 8 cycles apart). The pn bench now takes
the band edges themselves, with the bench of section 6.5, and in the CI run
of 42c60f4 every corner and every Monte Carlo sample gave a figure. The
figures at the worse edge, the upper one at every corner, are listed in the
following table, with L in dBc/Hz at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vtune at 2.400 / 2.4835 GHz, V
     - L, edge 0 / 1
     - flicker / thermal / tail, edge 1
     - c0, edge 1
     - FOM
   * - tt
     - 0.309 / 0.613
     - -105.0 / -103.9
     - -106.4 / -108.9 / -113.2
     - 0.217
     - -170.3
   * - tt_cold
     - 0.282 / 0.608
     - -99.7 / -97.8
     - -98.8 / -109.2 / -107.0
     - 0.543
     - -164.2
   * - tt_hot
     - 0.434 / 0.656
     - -107.7 / -106.3
     - -114.2 / -107.4 / -118.6
     - 0.081
     - -172.8
   * - ss_cold
     - 0.311 / 0.591
     - -105.9 / -101.9
     - -103.5 / -109.4 / -110.9
     - 0.309
     - -168.3
   * - ss_hot
     - 0.294 / 0.548
     - -106.2 / -106.0
     - -130.3 / -106.1 / -122.4
     - -0.012
     - -172.5
   * - ff_cold
     - 0.540 / 0.788
     - -97.4 / -94.3
     - -94.9 / -108.3 / -104.6
     - 0.826
     - -160.7
   * - ff_hot
     - 0.608 / 0.794
     - -107.5 / -103.4
     - -106.3 / -108.0 / -112.3
     - 0.224
     - -169.9

Only tt_hot meets the row; ss_hot misses by 0.05 dB. The band edges lie
inside the tuning range, where the varactors are less steep than at Vtune
1.0 V, so the worse edge is 1.5 dB (ff_cold) to 7.1 dB (tt) better than
the long form read at 1.0 V in a run of 9b3090e in the same session, where
ss_cold gave no figure, but the flicker part through c0 still makes the
misses. The settling bound of section 6.5 (settle_db) was 0.41 dB at
ff_cold's upper edge, 0.38 dB at ss_cold's lower edge, at most 0.35 dB
elsewhere and at most 0.24 dB over the 20 samples. At band centre over the
20 samples at tt the isf bench gives -105.30 to -107.95 dBc/Hz, three
samples above -106, with c0 from 0.084 to 0.180.


6.7 Cost of the isf and pn benches
----------------------------------

One edge of the isf bench at tt, alone on one core, took 206.6 s of CPU in
the long form of revision 9b3090e and 56.7 s as now built, 0.274 of it, with
every figure within the limits below (runs/isf_cost.md, ``make isf-cost``,
run of 6a80277). The long form spends a quarter of its time in each of its
four transients, 3% in the pilot and 0.2% in the six noise analyses, so a
noise run shared by a corner's two edges would save nothing worth its
bookkeeping. Within a step the 54 varactor instances take about 53%, the gm
cell's resistance network 21 to 34% (matrix fill above all) and the
injection sources 8 to 23%, the spread being that of one transient on a
loaded host.

Each lever was measured alone on that edge against the long form, which it
must hold within 3% in Gamma_rms of each injection, within 3% of that
injection's Gamma_rms in its c0, and within 0.3 dB in L(1 MHz). The levers
and their ratios of CPU are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Lever
     - CPU against the long form
     - Holds
   * - kick scaled by the pilot, injections from 6 cycles
     - 0.957
     - yes
   * - the same from 3 cycles
     - 0.972
     - no: the tail run's c0 moves by 3.4% of its Gamma_rms
   * - a step of T/50.5, cubic crossings, trtol 20
     - 0.521
     - yes
   * - injections 6 cycles apart
     - 0.761
     - yes
   * - the three above
     - 0.398
     - yes
   * - the gm cell's network reduced (section 7.5)
     - 0.713
     - yes
   * - all of them, the bench as built
     - 0.274
     - yes; L(1 MHz) -0.08 dB, Gamma_rms within 0.8%
   * - 27 varactors a side joined as one of vm = 27
     - 0.47 of a step
     - exact, but sign-off's match refuses it
   * - varactors drawn as 10 a side of 7 um
     - 0.65 of a step
     - not kept: 45% more varactor loss, and the sizing no longer finds a
       design from a cold start

The tail run's c0 is the figure most sensitive to how the transient starts:
the long form with 30 cycles before its first injection in place of about 10
moves it by 3.2% of the tail's Gamma_rms, as far as the first 3 cycles of
settling do. Sign-off's match compares each varactor's W and L without
counting vm, although the kit's model scales charge and resistance by vm and
the mismatch by 1/sqrt(vm), so one instance of vm = 27 is electrically 27 in
parallel; tests/test_isf_cost.py holds such a join within 0.5% of the
separate instances at f0. The lever stays out, and the edge stays above the
sixth of the long form that the plan's budget asks for
(gradetank:budget:isf).


7 Layout of the tank, bias and core
===================================

The tank, bias and core cells are drawn by Magic Tcl scripts from
design.toml (layout/vco2g44_tank.tcl, vco2g44_bias.tcl and vco2g44_core.tcl),
with the kit's device generators for every device of the tank and the bias
cell and painted wiring, rings and ports. Each cell's outer boundary is a
closed p+ ring on VSS, so that the core stacks them 2 um apart. ``make
layout`` draws the four cells and sign-off checks each of them. The cells at
the design's size are listed in the following table; the outlines are the
GDS boxes, implants included, and the areas and checks those of the
sign-off run of section 7.6.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outline (um)
     - Area (um2)
     - Extraction
     - drc, lvs, pex
   * - vco2g44_gm
     - 57.6 x 17.6
     - 1010
     - rc
     - pass
   * - vco2g44_tank
     - 36.7 x 107.4
     - 3937
     - c
     - lvs and pex pass; drc open under a tool row (licon.16)
   * - vco2g44_bias
     - 118.1 x 77.0
     - 9087
     - c
     - pass
   * - vco2g44_core
     - 128.6 x 210.2
     - 27028
     - its composed netlist (section 7.5)
     - lvs and pex pass; drc open under a tool row (licon.16)

Magic's full rules mark the gate of every cap_var_lvt as an uncontacted tap
(licon.16), because the kit's tech file counts the varactor among the
n-taps but grows its contacted-tap layer over nsd alone. One varactor from
the kit's generator, alone in a cell, gives the same marker, and the kit's
KLayout deck passes the cell. The rule stays open in signoff/pending for
the tank and the core, and tests/test_tank_layout.py and
tests/test_core_layout.py hold Magic's markers to exactly the varactor
gates, two for each varactor.

7.1 Tank cell
-------------

The tank is symmetric about a vertical axis, with every OUTP device on the
left and its OUTN twin mirrored on the right. OUTP and OUTN are met4 bars
4 um wide, 6 um either side of the axis, that run the cell's whole height;
the MIM top plates and the varactor gates join them. The varactors sit in
rows across the top in one n-well on VTUNE, at most 8 rows. Below them each
bit is a band with its VSS rail, the switch fingers stacked on the axis,
the pull-downs and pull-ups in a column on each side and the MIM units in a
column under their side's bar. The bit lines and VTUNE leave at the left
edge in met3, and their metal is mirrored on the right, so that OUTP and
OUTN carry equal wiring. The kit's generators need their own wiring: the
nfet generator leaves every finger's contacts unconnected, so every
transistor is drawn as single fingers that the LVS joins, the varactor
generator with several fingers gives each its own well, so the varactors are
single fingers in a painted well, and the MIM generator adds a met4 strip
on each unit's bottom plate.

Magic's resistance extraction stops with a crash (signal 11) on the
varactors, so the tank, and the core that holds it, are extracted with
capacitance alone, and the plan keeps an allowance for the tank's wiring
loss (section 5.1). At 24 varactors a side and 4 um MIM units each tank
node carried 48.75 fF of wiring: 18.1 fF to VTUNE, 10.1 fF to VSS, 17.1 fF
to the plates of its own MIM units, 1.6 fF to VDD, 1.75 fF to the bit lines
and 0.11 fF to the other node. The generator draws a MIM unit on the
0.01 um grid, so the units' pitch is rounded up to it: at 4.425 um units a
plate gap of 1.195 um left the joint between two plates' 0.4 um wide-metal
halos under 0.4 um, which Magic marks under met3.3c, and
tests/test_tank_layout.py draws two units off the grid.

7.2 Bias cell
-------------

MN0 and MN1 are two rows of generated nfet pieces of 5 um fingers at
L = 0.5 um in one orientation. Each row holds a 2-finger dummy, half of MN1,
2 fingers of MN0, the other half of MN1 and a dummy, so MN0 and MN1 share a
centroid. The dummies are tied wholly to VSS. The decap is eight MIM units of
25 um in two generated blocks of 2 x 2 below the rows, and RF is a generated
snake of six 45.2 um segments under the left block. A p+ tap strip under
each row keeps every n-diffusion within 15 um of a tap (LU.2). TAIL is a
met3 bar along the top edge fed by six straps from MN1's drains, and IBIAS
leaves at the bottom edge. Magic extracts the snake as 273.05 um, 0.7% more
than the schematic's 271.2 um. The cell's rc extraction holds 32,230
resistors, 30,156 of them on VSS, and its wires carry no signal current but
the tail's, so it is extracted with capacitance alone.

7.3 Core
--------

The core stacks the bias cell, the gm cell and the tank from the bottom up,
on the axis of the gap between the gm cell's two deep n-well pockets, the
only place where the gm cell's buses are free of met3 and where both tank
nodes can drop onto them side by side. The tank's bars run down over the gm
cell, which holds no met4, and turn toward the axis, OUTP onto the bottom
bus and OUTN onto the top one, through via stacks 1.5 um either side of the
axis. The gm cell's tail bus reaches its p+ ring at both ends of the cross
pair's row, and a met3 line from each end runs down to the bias cell's TAIL
bar. VTUNE and the bits run down a channel on the left in met2, VB leaves
the auxiliary pocket's ring on the right and runs down a channel there, and
the gm cell's n-well rings join the tank's VDD stub in met3 along the left
edge and across the top. OUTP, OUTN and VDD reach the top edge, which faces
the spiral, and the other ports the bottom edge. The rings are joined by
met1 across the gaps.

7.4 Fits of the tank and of the core's routing
----------------------------------------------

``make parasitics`` also draws the tank at fixed points, extracts it as
sign-off does and compares it with its schematic in one AC run at tt,
2.44 GHz and mid-tune, with every switch open (code 0) and every switch
closed (code 7). One line of points runs over the varactors a side (1, 24
and 60) at 4 um MIM units and one over the MIM unit (4 and 30 um) at 24
varactors, crossing at the reference (24, 4 um), with a check point at
(60, 30 um). The varactor finger (3 x 0.35 um) and the switch (8 um) are
held there, and the plan's ranges hold the search to them. The added
differential capacitance, in fF, is listed in the following table
(designs/vco2g44/parasitics.toml).

.. list-table::
   :header-rows: 1

   * - Point
     - Switches open
     - Switches closed
   * - 1, 4 um
     - 25.08
     - 16.04
   * - 24, 4 um
     - 33.26
     - 24.23
   * - 60, 4 um
     - 48.18
     - 39.14
   * - 24, 30 um
     - 110.21
     - 133.40
   * - 60, 30 um (check)
     - 120.79
     - 143.98

The two terms miss the check point by 4.3 fF, 3.5% of its value, which the
command reports because it is more than the 3 fF it expects. A code closes as many
unit switches as its value, and the model takes the added capacitance at
each code between the open and the closed figure in that proportion. At the
design's size the code 3 gets 29.4 fF, against the 25 fF of the tank's
former allowance.

The bias cell is drawn at mirror ratios of 24 and 60, the range of the
search, and compared with its schematic at TAIL, held at 0.3 V with IBIAS
fed. Its wiring adds 125.3 and 275.1 fF there; a trial at 40 gave 188.6 fF,
1.7% below the line between the two
(designs/vco2g44/parasitics.toml). TAIL is a common-mode node, which the
sizing model does not hold, so the fit is written to the file and not used;
the benches carry it through the core's netlist.

The core's routing is drawn once, at the gm cell's reference (48 and 16
fingers), the tank's reference and a mirror ratio of 56. The core and its
cells are extracted with capacitance alone, and each pair of nets holds in
the core what it holds in its cells, in the core's names, plus the
routing's capacitor. The routing holds 95.8 fF in 37 capacitors, mostly
on the control lines and VSS, and 3.14 fF across the tank (the cross term
whole and each node's others a quarter), against the 7.5 fF of the core's
former allowance. Where the routing shields a cell's wiring or reaches a
cell's inner net, its part is left out, 5.2 fF of the core's 1,764 fF.

In the CI run of 902cd6b, with a third bias point at a ratio of 40, the
rebuild took 171.2 s user and 10.5 s system. Without it, and with the
core's point taking over the gm cell's and the tank's reference drawings,
the CI run of dfe9be1 took 153.9 s and 8.9 s, and a run on an otherwise idle
host at 3c84e4c 181.4 s and 10.2 s, so the command sits at the 3
CPU-minutes that issue 13 allows (gradetank:budget:parasitics). The gm
cell's points take about 130 s of it.

7.5 Core netlist
----------------

Every bench places the core, and sign-off simulates the netlist that
``make core-netlist`` writes (gradetank/core_netlist.py), as the core's
``extracted`` in signoff/vco2g44.toml. It places the gm cell's rc
extraction and the tank's and the bias cell's capacitance extraction as in
the core's schematic, each as its own subcircuit, and adds the routing
capacitors of section 7.4 found the same way on the core as drawn. The
gm cell thereby keeps its wire resistance, which a capacitance extraction of
the whole core would drop, and the cells keep their instance names, so the
isf bench's noise budget finds each device's cell as on the schematic.
Magic lists every transistor finger on its own line. Fingers on the same
nets are joined as one device of nf fingers with their widths, areas and
perimeters added, which brings the bias cell's 245 lines to a few and the
core to 145 devices; a joined mirror of three fingers gives the same drain
current as its fingers and 1.0% less capacitance (tests/test_core_netlist.py).
Varactors keep a line each, so that each draws its own mismatch sample.
Sign-off's lvs and pex match the netlist against the core's schematic.

The gm cell's rc extraction holds 1,644 resistors on 283 inner nodes for
50 fingers. Magic's mesh has no node of exactly two resistors, and many
nodes join 10 to 28, so it filled most of the matrix factor of every time
step. The composition reduces it before the cell is placed
(gradetank/reduction.py). The nodes that touch only resistors are first
eliminated exactly by Kron reduction, the node of fewest resistors first,
which leaves on each piece of wiring its port and the terminals of the
devices and capacitors. The terminals of one role are then joined as one
node a piece. A role is the gate or the diffusions of one kind of finger
(model, length, finger width and the pieces that its gate, body and
diffusions reach), or every body terminal of a piece, whose currents are
junction currents alone. A terminal that also holds a capacitor or serves
two roles keeps its own node. The joined node carries the mean voltage of
its terminals when their current splits evenly, so its conductances are
the inverse of the piece's transfer resistances averaged over each group.
The averaging leaves negative couplings beside the capacitor nodes of TAIL
and VB, of up to 6.4% of a node's own conductance, and these are dropped.
One above 10% would join its two groups instead. Resistors under 0.1% of
both their nodes' own conductance are dropped last. Every finger keeps its
line, so that each draws its own mismatch sample. Fingers joined as
devices of nf fingers on the shared nodes moved the common-mode admittance
by 0.72% at 2 f0, through BSIM4's geometry of nf fingers, so they are not
joined. The reduced cell holds 123 resistors on 34 inner nodes.

``make core-netlist`` holds the reduced cell to the full one in one AC run
of both at tt (gradetank/gm_admittance.py). OUTP and OUTN sit at VDD, TAIL
at 0.3 V and VB at its bias, as the op bench starts its copy of the cell.
The differential admittance across OUTP and OUTN, the common-mode
admittance of the two together and the driving-point admittance at TAIL
are compared at f0, the first small-signal f0 of design.toml, and at 2 f0.
Each real and imaginary part must lie within 0.5% of the full admittance's
magnitude, or the command fails and writes no netlist. The command prints
every comparison. At 2a7d659 the largest error was 0.040%, in the real
part of the common-mode admittance at 2 f0. The same comparison at the
other six corners gave at most 0.061% (ss_cold). Sign-off's lvs and pex
pass on the core with the reduced cell.

The saving was measured at 2a7d659 against the full network of 9b3090e on
one host, in three rounds of ``ngspice -b`` with both decks at once and
each alone on its core. The transient is the isf bench's deck at tt, as
``signoff sim`` writes it with its cells, cut to 12 ns at T/126, and the op
bench's deck is the one that ``signoff sim signoff/vco2g44.toml op --corner
tt`` writes. At that revision the op bench held two cores and the gm cell
xgm2, which sign-off extracts itself with its full network. The figures of the first
round, the median one, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - User CPU (s), full, reduced
     - Equations, full, reduced
     - Fill-in non-zeroes, full, reduced
   * - Transient, 12 ns
     - 11.85, 9.48
     - 870, 621
     - 9,855, 1,134
   * - op bench at tt
     - 5.71, 2.61
     - 2,187, 1,689
     - 23,043, 10,411

The transient took 0.75 to 0.80 of its CPU over the rounds, with the
matrix factor down from 2.42 to 0.38 s. The rest is device evaluation,
mostly of the varactors. The op bench took 0.44 to 0.46 of its CPU.
Through ``signoff sim`` at tt the op bench gives f0 of 2.3806 and
2.6759 GHz at the band edges against 2.3805 and 2.6757 GHz at 9b3090e, and
a start-up ratio of 3.173 against 3.177. The tune bench gives the edges
2.3459 and 2.5704 GHz at code 4 against 2.3459 and 2.5702 GHz, and over its
20 mismatch samples 2.3169 to 2.3501 GHz and 2.5308 to 2.5736 GHz against
2.3168 to 2.3501 GHz and 2.5307 to 2.5735 GHz.

7.6 Results on the drawn core
-----------------------------

Sign-off ran every bench on the composed core in the CI run of 3b2b81c
(``.ci/run`` on a clean clone with an empty HOME). The op bench reads the
start-up row where the covering code that its search finds oscillates at
each band edge, and before the search it reads f0 and the ratio at the
Vtune ends of the sizing model's code at tt, code 1, beside the model's
bench view at that code. The figures are listed in the following table;
runs/op_corners.md (``make op-corners`` at 3b2b81c) gives the same op bench
figures within 0.1% with the corners' own codes in the bank sources.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at Vtune 0 (GHz), code 1, bench, model
     - f0 at Vtune 1.0 V (GHz), code 1, bench, model
     - Start-up ratio at code 1, Vtune ends, bench, model
     - Covering code: start-up ratio at 2.400 and 2.4835 GHz (Vtune)
     - Tune code, low and high edge (GHz)
     - Swing (Vpp), current (mA)
   * - tt
     - 2.3806, 2.3926
     - 2.6759, 2.6918
     - 3.168, 3.244
     - 3: 2.921 (0.309 V), 2.809 (0.613 V)
     - 4, 2.3457, 2.5707
     - 1.461, 1.422
   * - tt_cold
     - 2.3805, 2.4009
     - 2.6731, 2.7011
     - 4.365, 4.485
     - 3: 4.033 (0.282 V), 3.841 (0.608 V)
     - 4, 2.3455, 2.5609
     - 1.740, 1.446
   * - tt_hot
     - 2.3770, 2.3844
     - 2.6735, 2.6828
     - 2.481, 2.537
     - 3: 2.226 (0.434 V), 2.242 (0.656 V)
     - 4, 2.3306, 2.5635
     - 1.235, 1.405
   * - ss_cold
     - 2.4003, 2.4232
     - 2.6681, 2.6992
     - 4.047, 4.145
     - 4: 3.523 (0.311 V), 3.600 (0.591 V)
     - 5, 2.3280, 2.5376
     - 1.623, 1.442
   * - ss_hot
     - 2.3932, 2.4041
     - 2.6637, 2.6780
     - 2.372, 2.420
     - 3: 2.152 (0.294 V), 2.170 (0.548 V)
     - 4, 2.3342, 2.5639
     - 1.101, 1.393
   * - ff_cold
     - 2.3605, 2.3816
     - 2.6523, 2.6804
     - 5.087, 5.265
     - 3: 4.537 (0.540 V), 4.528 (0.788 V)
     - 3, 2.3456, 2.5561
     - 1.789, 1.438
   * - ff_hot
     - 2.3623, 2.3661
     - 2.6606, 2.6630
     - 2.598, 2.671
     - 3: 2.270 (0.608 V), 2.333 (0.794 V)
     - 3, 2.3447, 2.5740
     - 1.343, 1.394

The model is 0.1% to 1.2% high in f0, most at the cold corners, and 2.0% to
3.5% high in the start-up ratio at code 1; at tt it is 0.50% and 0.59% high,
within the 1% that tests/test_benches.py holds, and the core's
differential capacitance at resonance is 441.0 fF on the bench against the
model's 436.4 fF, 1.1% apart. At the seven corners of the specification's
table start-up, coverage, current and swing are met: the least start-up
ratio is 2.152 at ss_hot, where code 3 runs at 2.400 GHz at Vtune 0.294 V,
the highest low edge 2.3457 GHz at tt, the lowest high edge 2.5376 GHz at
ss_cold, the largest current 1.446 mA at tt_cold and the least swing
1.101 Vpp at ss_hot. The least start-up ratio lies at a band edge inside
the Vtune range, 9% below code 1's reading at the Vtune ends at ss_hot and
10% at tt_hot; at code 1, above the band, the bench read 2.372 at ss_hot.
The sizing model reads the ratio at its code's Vtune ends only
(gradetank:model:startup_edges). The tune bench's covering code is 3 to 5
against the model's small-signal code 1, because the oscillating tank runs
about 3% above its small-signal f0 (gradetank:model:tune_edges). It takes
the code with the most margin, which at five corners lies one above the
code that the op and pn benches' search stays at, the first from the bench
code that covers; start-up at the tune bench's code is not judged.
At the tune bench's code 4 the CI run's sign-off decks of ss_hot and
tt_hot, run again by ngspice with their search started at code 4, gave
2.060 at 2.400 GHz (Vtune 0.484 V) and 2.145 (0.573 V), above the row and
about 4% below the ratios at code 3.

The specification's ranges also allow crossings of passives against
transistors that its table does not hold. At ff and 85 C with resistors and
capacitors high, the op bench (gradetank.bench_run of its deck at 3b2b81c
on the composed core, VDD 1.0 V) gave 1.773 where its covering code 3 runs
at 2.400 GHz, at Vtune 0.741 V, and 2.022 at 2.4835 GHz, against 2.270 and
2.333 at ff_hot, where they are low. The miss stays listed under
gradetank:crossings until a mend is built, and the rest of the crossing
study is not run.

The chip's band select is not built here; the README says how it must pick
the covering code.

With the cross pair halved on the same mirror, the planted fault
cross_pair_halved, the drawn core covers the band only at codes 6 and 7,
whose larger bank adds loss, and the start-up row fails at ss_hot with
1.612 at 2.400 GHz (code 6), at tt_hot with 1.748 and at ff_hot with 1.772,
while ss_cold gives 2.510 (code 7), tt 2.144, tt_cold 2.852 and ff_cold
3.346 (the fault's run in the CI run of 3b2b81c). Sign-off therefore
catches the fault. At code 1's Vtune ends the same bench read 2.043 at
ss_hot, above the row, where the fault had stood as not caught.

The phase-noise rows stay unmet on the drawn core. The pn bench's worse
edge, Vtune 1.0 V, gives -92.8 dBc/Hz at ff_cold to -102.3 at ss_hot and
-96.8 at tt, and the isf bench at band centre -105.45 to -107.92 dBc/Hz over
18 of the 20 mismatch samples at tt, four of them above -106. At tt the
thermal part at the worse edge is -107.0 dBc/Hz, and the gm cell's flicker
noise through C0 of the ISF from OUTP to TAIL, -98.0 dBc/Hz, makes the miss,
as on the schematic (section 6.6). gradetank.isf refused the pn run at
ss_cold and two of the isf samples, in which the injected run's phase
before the first injection differs from the reference's by 2.8e-5 and
3.0e-5 rad, past 1% of the rms step; those figures are not measured.

With every core busy a run took, a corner: op 11 to 12 s, tune 43 to 52 s,
amp 24 to 31 s, push 12 to 14 s, pn 16 to 18 minutes, and an isf sample 7.3
to 7.5 minutes. The core's netlist took 17.9 s user and 1.0 s system to
extract and compose, and sign-off's own pex of the four cells 4 s. Sign-off
took 18,096 s of CPU and 2,507 s on 8 cores, and the whole run 56 minutes.
