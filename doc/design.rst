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
its body on VB. The sizes below are a hand calculation. They are written into
designs/vco2g44/design.toml by hand until the sizing engine replaces them.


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
runs/cross_pair_op.md). Cgs and Cgd are read from the AC terminal currents at
2.44 GHz, so they include the overlap capacitance. At tt the tests hold the
run to a second simulation, gm against the slope of the drain current over
10 mV of gate voltage and Cgs, Cgd and Cgs3 + Cgd3 against the gate current
of a 10 mV ramp, each within 2%. In moderate inversion gm
grows slowly with width while the gate capacitance grows in proportion, so
the width is kept near the least that meets the requirement at the worst
corner. At 0.8 times the chosen width (160 um) the ratio at ff_hot is 2.14,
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
     - 0.674
     - 10.47
     - 0.595
     - 16.8
     - 2.53
     - 2.44
     - 2.24
   * - tt_cold
     - 0.723
     - 12.04
     - 0.637
     - 19.3
     - 2.92
     - 2.84
     - 2.65
   * - tt_hot
     - 0.635
     - 9.71
     - 0.562
     - 15.5
     - 2.34
     - 2.25
     - 2.05
   * - ss_cold
     - 0.753
     - 12.09
     - 0.528
     - 19.3
     - 2.96
     - 2.86
     - 2.62
   * - ss_hot
     - 0.672
     - 9.97
     - 0.431
     - 15.9
     - 2.44
     - 2.35
     - 2.15
   * - ff_cold
     - 0.686
     - 13.19
     - 0.803
     - 21.1
     - 3.17
     - 3.11
     - 2.95
   * - ff_hot
     - 0.606
     - 9.42
     - 0.778
     - 15.1
     - 2.21
     - 2.14
     - 1.97

The worst corner is ff_hot, where the high output conductance of the fast
device takes the most from gm. There gm - gds is 8.64 mS, which meets the
8.59 mS needed, a ratio of 2.21.

1.3 Finger count
----------------

W = 200 um at L = 0.15 um is drawn as 40 fingers of 5 um for each device.
The poly of a 5 um finger is about 33 squares, so with the gate contacted at
one end each finger has about 530 ohm of distributed gate resistance, and the
40 fingers in parallel about 13 ohm. With Cgs1 = 144 fF this adds about
0.06 mS of loss, small against the tank. The tail node then sits at VDD -
VGS, between 0.25 and 0.39 V over the corners.

The planted fault cross_pair_halved halves this width. In the table above the
halved pair still gives a ratio of 2.15 at ss_hot and 2.62 at ss_cold, so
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
a poly bar and contacted once. M1 and M2 share one diffusion row in groups of
four units ordered ABBA and BAAB in turn, so both lie on a common centroid
along the row and each has one end of the row. The sources between units are
shared on TAIL. M3 and M4 use the same order, with a new diffusion island
wherever the drain-source net changes. A dummy finger at each end of a row
keeps the poly pitch of the outer fingers. Every terminal of a dummy sits on
the net of the opening beside it, so the cross pair's dummies are on TAIL, and
the auxiliary pair's are on OUTP at one end and OUTN at the other, which keeps
the added capacitance balanced. LVS drops them as shorted devices.

Every tank net runs on one side of the cell. The OUTP drain bus and the M2 and
M3 gate bus, which are also OUTP, lie below the row centre, and the OUTN buses
mirror them above. The TAIL bus runs along the middle of the cross pair. Metal
3 straps join each gate bus to the drain bus of its own side. The two pairs sit
in separate deep n-well pockets. Each pocket holds its own p-well, tied by a
closed p+ ring to TAIL or VB, and has an n-well ring with an n+ tap at the deep
n-well edge. Both n-well rings are on VDD, and a p+ substrate ring on VSS
surrounds the cell. The ports are labelled on metal 2 (OUTP, OUTN, TAIL) and
metal 1 (VB, VDD, VSS).

The guard-ring rule of the project (``gradetank guard-ring``) checks the deep
n-well enclosure and the closed p+ and n-well rings on the built GDS. DRC, LVS
and extraction are run by signoff.
