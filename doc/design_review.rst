..
   ============================================================================
   design_review.rst  review findings of the plan and their cover
   ============================================================================

=============
Design review
=============

The plan for ``vco2g44``, the NMOS cross-coupled LC VCO at 2.44 GHz in SKY130,
was reviewed once before design work began. Three reviewers who had no part in
the plan were given only the requirements and the architecture plan. Each
searched the whole design for one kind of failure. One looked at ordinary
operation, one at limits, errors and mode changes, and one at budgets. Their
figures come from short ngspice runs with the kit's models and from hand
calculation. The plan was corrected wherever a fix is given below, and no row
of the specification was relaxed. The reference design is the thesis 'A Fully
Integrated Low-Voltage Low-Power CMOS Voltage-Controlled Oscillator', cited
below by section and equation. Where a finding is covered by a part that is not
built yet, its row names the part by its key on the pending list.


1 Findings
==========

The findings of the design review of the plan are listed in the following
table, serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A PMOS source at the centre tap had no headroom at 1.0 V. The tank
       common mode sat at 0.62 to 0.79 V, which left MP1 0.21 to 0.38 V, while
       pfet_01v8 needs about 1 V of gate drive. The core drew 0.32 to 0.91 mA
       over the corners and did not start at ff, -40 C. The ideal bias sink of
       the benches hid the fault.
     - serious
     - NMOS tail source with the centre tap at VDD, as in Figure 3.1 (a) of
       the thesis (section 3.1). The sizing tool constrains the tail
       saturation margin and V(IBIAS).
     - Op bench prints both at each corner. Pending
       ``gradetank:cell:vco2g44_bias`` and ``vco2g44:spec:startup``.
   * - R2
     - The amplitude model (4/pi) I R_p holds for a complementary pair. An
       NMOS-only pair gives (2/pi) I R_p (0.322 V peak simulated at 1.0 mA and
       500 ohm, against 0.318 V predicted and 0.637 V planned). A design at the
       0.8 Vpp margin swings 0.4 Vpp and fails the 0.6 V row. The halved
       q_max turns -109 dBc/Hz into -103 dBc/Hz.
     - serious
     - The model uses (2/pi) I R_p.
     - Ideal-tank transient within 10%. Pending
       ``gradetank:amplitude_model_check``.
   * - R3
     - Varactor and switch loss were missing. cap_var_lvt 5/0.5 has a Q of 3
       to 6 at 2.44 GHz. Fifteen units per side add 0.62 mS to the 1.59 mS of
       the spiral, and a model start-up ratio of 2.5 reads about 1.8. Swing at
       Vtune = 0 falls to 0.53 to 0.81 Vpp (0.98 Vpp with a lossless
       capacitor), and swing was measured only at band centre.
     - serious
     - Admittance tables of the varactor and the switch at f0 over bias and
       size feed G_tank, amplitude and noise. Varactor fingers are short.
       Start-up, swing and current are measured at both band edges and the
       worse value is kept.
     - Tables built (doc/design.rst, section "Device tables"). Band edges in
       ``vco2g44:spec:startup``, ``vco2g44:spec:swing`` and
       ``vco2g44:spec:core_current``.
   * - R4
     - Injection across the symmetric core gives Gamma(phi + pi) =
       -Gamma(phi). Samples k and k + 8 cancel and C0 is zero by
       construction. The flicker term of eq 2-19 (thesis, section 2.3.2)
       vanishes and the Monte Carlo C0 row would read numerical noise.
     - serious
     - A single-ended injection from OUTP to TAIL, along the drain noise path
       of M1, gives C0. The differential injection carries the tank noise.
     - Synthetic phase shifts with known coefficients, recovered within
       0.1% (tests/test_isf.py, design notes, section 6.5).
   * - R5
     - Bench and Monte Carlo time exceeded the budgets two to five times. The
       ISF needs a step of T/100 (Gamma_rms error 0.3%, 6% at T/25). A
       145-instance stand-in core cost 1.37 ms per time point and each ngspice
       run about 3 s of model loading. The plan came to about 4.1
       CPU-minutes a corner, 93 for sign-off and 28 to 47 for 20 Monte Carlo
       samples, against 2, 45 and 10.
     - serious
     - Injections 8 cycles apart share one reference run. Tune transients
       start from an .ic near the amplitude and run only for codes near a
       first estimate. Each bench is one ngspice session. Budgets are re-set
       to 4 CPU-minutes a corner, 12 for Monte Carlo, 80 for sign-off and 100
       for CI, and checked against the first extracted core.
     - CPU time in the closing note of each issue, against the budgets of the
       architecture plan, section 9. The first issue (cell vco2g44_gm through
       drc, lvs and pex in CI) gives only the CI run and sign-off time,
       because no bench exists yet.
   * - R6
     - With a tail source, halving the cross-pair width lowers gm only
       through gm/ID, by a factor of 0.85 to 0.89 at ss. A design at a model
       ratio of 2.5 ends at 2.1 to 2.2, above the row's 2. ss at -40 C is also
       the easiest start-up corner.
     - serious
     - The start-up model margin is 10% (2.2) now that the losses of R3 are
       modelled. The sizing tool prints the halved-width ratio at each
       corner. A fault that the design survives stands as a listed miss with
       its numbers, and the design is not weakened to catch it.
     - The planted fault cross_pair_halved in signoff/vco2g44.toml, which
       the startup row catches at ss_hot at the covering code's band edges
       (repair S1). The sizing tool writes the halved pair's ratio at each
       corner (startup_ratio_halved in design.toml).
   * - R7
     - Top-cell lvs cannot match, because Magic extracts the drawn spiral as
       one net and the inductors of the kit are not extracted. A release
       tolerates only open spec rows that are out of reach.
     - serious
     - No fix, because no layout or schematic that keeps the design avoids
       it. The rows stand as 'tool:' rows on the locked list. The core's
       LVS, the spiral geometry check and the connectivity check stand in.
       The README states that a release of vco2g44 waits on signoff. The area
       figure is reported under lvs in either case.
     - 'tool:' row ``vco2g44:lvs:vco2g44``, with
       ``vco2g44:pex:vco2g44``. Stand-ins pending as
       ``gradetank:geometry_check`` and ``gradetank:connectivity_check``.
   * - R8
     - A bench that cannot measure could pass a row. A code that fails to
       oscillate voids the tune run through its failed measure. Had the bench
       printed 0 GHz instead, coverage_low (max 2.400) would pass.
     - serious
     - Per-code measures are listed in may_fail. With no covering code the
       bench prints a low edge above the band and a high edge below it, or
       voids the run.
     - A test drives the bench with a core that cannot start and expects both
       coverage rows to fail. Pending ``vco2g44:spec:coverage_low``.
   * - M1
     - VB moves the frequency by 2 to 9 MHz between 0 and 0.4 V.
     - minor
     - VB is held at its design.toml value in each bench.
     - Crossing study moves VB by 10%. Pending ``gradetank:crossings``.
   * - M2
     - With a PMOS top source the tank common mode fell 0.03 to 0.16 V in
       oscillation and moved f0 by about 40 MHz.
     - minor
     - The centre tap at VDD fixes the common mode. The model's f0 target is
       1% and the band-edge model margin is 40 MHz.
     - Tune bench at each corner. Pending ``vco2g44:spec:coverage_low`` and
       ``vco2g44:spec:coverage_high``.
   * - M3
     - G_N of eq 4-3 (thesis, section 4.3.1) does not appear in BSIM4
       simulation of a directly driven pair.
     - minor
     - G_N is reported beside the op bench measurement and is not counted in
       the start-up constraint.
     - Eq 4-3 against simulation with and without the auxiliary pair.
       Pending ``gradetank:aux_pair_study``.


2 Checked and sound
===================

The review also confirmed the points in the following table, which needed no
change to the plan.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Point
     - Covered by
   * - aux_gate_open is caught. With the gate of M3 open, netgen keeps the
       device, whose drain and source are on OUTN and whose gate is on a
       floating net.
     - Planted fault aux_gate_open in signoff/vco2g44.toml, caught by lvs of
       vco2g44_gm in every CI run (tests/faults/aux_gate_open.patch).
   * - The steep region of the varactor (0 to +0.5 V gate to well) lies
       inside the tuning window.
     - Varactor tables and their C and Q figure (doc/design.rst, section
       "Device tables")
   * - The area budget closes, with a spiral of about 0.16 mm2.
     - ``vco2g44:spec:area``
   * - The trnoise PSD check reaches about 0.14 dB with 900 bins.
     - tests/test_trnoise.py (design notes, section 6.5)
   * - The L(1 MHz) cross-check needs a run of about 1 us and is kept
       outside CI.
     - ``make pn-second-simulation``, runs/pn_second_simulation.md


3 Second review
===============

A later reading of the plan and the specification found four more cases. No
simulation was run for them. Each case stands as a pending row until the parts
that show it are built. The cases are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 38 32 10 16

   * - Case
     - Statement
     - Rule
     - Status
     - Pending row
   * - 1
     - The phase-noise benches leave out the noise of the tail source and the
       bias mirror. In the balanced static core the noise of MN0 and MN1
       divides equally between the two sides, and the differential probe
       reads none of it. No charge is injected at TAIL, and the trnoise
       cross-check sits across the tank. In oscillation this noise modulates
       the amplitude, which the varactors convert to FM (the thesis, section
       3.1, notes this AM to FM conversion of a current source). For example,
       25 uA mirrored to 1.2 mA (ratio 48) puts about 100 pA/rtHz of MN0
       thermal noise in the tail. A 10 pF decap filters it only above about
       6 MHz, and at 70 MHz/mA the result is about -106 dBc/Hz at 1 MHz
       without flicker noise.
     - The pn and isf benches add an injection from TAIL to VSS, weighted by
       the MN0 and MN1 noise that .noise refers to the tail current. It is
       added to each pn figure. The trnoise cross-check carries the same
       source.
     - built: the tail run of the isf and pn benches, weighted by the bias
       cell's noise (design notes, section 6.5)
     - none
   * - 2
     - Between process corners no single code may cover the band. Coverage is
       checked only at tt, ss and ff, and nothing bounds the bank step. For
       example, with 163.5 MHz per code and a 120 MHz step, ss and ff shifts
       of -120 and +120 MHz pass with 40 MHz margin. A chip halfway to ss
       (shifted by -60 MHz) has codes spanning 2.300 to 2.4635 GHz and 2.420
       to 2.5835 GHz, and neither covers 2.400 to 2.4835 GHz.
     - Sizing and the tune bench require neighbouring codes used across the
       process range to overlap by at least 83.5 MHz plus the model margin.
       Otherwise the tune bench prints failing coverage figures.
     - not built yet
     - ``gradetank:case:code_overlap``
   * - 3
     - The spiral model has no substrate loss. It holds metal, via and
       underpass resistance and a lossless capacitance to substrate, with no
       ground shield. The benches and the geometry check use the same model,
       and none of them shows the missing loss. For example, a spiral of 4 to
       5 nH with a Q of 8 has about 1.6 mS of metal loss. A 0.1 pF path per
       side through about 300 ohm of substrate adds about 0.35 mS
       differentially, and a reported start-up ratio of 2.2 is then about 1.8.
       With the frequency dependence of the series path counted, the same
       example gives about 0.29 mS, and about 1.9 with the varactor loss of
       R3 in the tank, so the case holds.
     - The spiral subcircuit and the sizing model carry substrate resistance
       branches and eddy loss. Q is checked at one point against an
       independent field solution or a published measured spiral on a
       similar substrate. Until then the hand sizing of the cross pair
       (doc/design.rst, section "Cross pair") takes a spiral Q of 7 at 85 C,
       which includes an allowance for the substrate.
     - built, reference point partly met
     - ``gradetank:case:substrate_loss``
   * - 4
     - The top-cell wiring on the tank is in no simulated netlist. The benches
       join the extracted core to a spiral model. The leads between spiral
       and core and the OUTP and OUTN routes to the top-cell pins are drawn
       only in the top cell, which has no bench, and the connectivity check
       shows only that they connect. For example, 100 um leads add about
       0.07 nH to a 3 nH spiral and lower f0 by about 28 MHz. Pin routes of
       25 fF per side lower it by about 11 MHz more. An ss upper edge that
       passes by 20 MHz then misses by about 19 MHz.
     - The drawn leads and pin routes, with their L, R and C, go into the
       netlist that the benches use. The geometry check reads them back from
       the top-cell GDS.
     - lead model built, top cell not built
     - ``gradetank:case:top_wiring``

The spiral model of doc/design.rst, section "Spiral", now carries the
substrate branch and the current-crowding factor of case 3 in both the sizing
model and the subcircuit. Against the measured IHP SG13G2 spiral L6n2, L at 0.1
and 4 GHz and L and Q at 1 GHz fall within the limits of 10% and 25%. Q at 5
GHz is 42% low, because the crowding factor grows without bound above its
critical frequency, so the row stays with both figures. The loss that case 3
predicted is confirmed in size. With the spiral that the sizing engine chose,
the model gives a Q of 5.83 at tt and 4.68 at ss_hot, 85 C, against the 7
that the hand sizing of the cross pair assumed, and the substrate branch
alone takes Q from 5.57 to 4.68 at ss_hot (run spiral). The sizing engine
sizes the whole core against this model (doc/design.rst, section "Sizing").

For case 4 the lead model is built. A straight met5 lead of 100 um by 10 um
has 68.3 pH by Grover's expression, in line with the 0.07 nH of the
statement. The row stays until the top cell exists and feeds the drawn
lengths to the lead subcircuits.

Case 2 is built into the sizing engine, which requires one code to cover the
band with margin at every corner and at process points between tt and each
extreme corner. The tune bench's part of it is not built yet. Case 1 enters
the sizing model as the tail-current term of the phase noise, which sets the
worst figure at ff_hot. The benches' part of it is not built yet.

For finding R2, the transient of tests/test_amplitude_model.py shows that
(4/pi) I R_p is the peak-to-peak differential swing of the NMOS-only pair
and (2/pi) I R_p its peak (0.685 Vpp at 1.0 mA and 500 ohm against 0.637 Vpp
by the model). The factor of two stands only where (4/pi) I R_p was read as a
peak. The sizing model uses (4/pi) I R_p peak to peak.

For finding R6, the sized design of 16 cross-pair fingers gives a start-up
ratio of 3.48 at ss_cold and 2.27 at ss_hot with the cross pair halved on
the same mirror by the model's bench view, and the op bench on the extracted
halved cell 3.33 and 2.10 in sign-off at 4cfe714, all above the row of 2,
read at the Vtune ends of one code (doc/design.rst, section "Model against
the extracted gm cell"). At the covering code's band edges the row fails at
ss_hot (repair S1; doc/design.rst, section "Results on the drawn core").


4 Review of the layout-parasitics change
=========================================

A reviewer read the plan's layout-parasitics loop, the capacitance tolerance
on coverage and the self-setting-up main command against the requirements
and the design of revision fb1cd47, after the op bench at tt showed f0
falling from 2.330 to 2.105 GHz (Vtune 0, code 0) once the gm cell was
extracted. Its figures are short calculations, not simulations. The findings
and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P1
     - The core's extracted-minus-schematic difference already holds what
       the gm and tank cells add, so adding every cell's fit counts them
       twice. The model would put f0 at 1.935 GHz against about 2.105 GHz
       and the start-up ratio 16% low.
     - The core's fit is taken against a netlist of its subcells' extracted
       netlists, never against its schematic. The rule stands in the comment
       on the parasitics file in plans/vco2g44.toml.
     - The core's routing is the capacitance that its extraction holds on
       each pair of nets beyond its cells' own extractions, at one drawing
       point (design notes, section 7.4); tests/test_core_netlist.py holds
       the subtraction and its differential capacitance against ngspice.
   * - P2
     - The op bench puts the gm cell's whole real part into G_neg, so the
       cell's added conductance and its lost G_neg are one quantity. Counted
       both ways, the model's ratio at tt is 1.95 to 2.44 against the bench's
       3.09.
     - For a cell with gain the fit holds the added capacitance and the
       ratio of G_neg only. Passive cells give capacitance and conductance.
     - designs/vco2g44/parasitics.toml holds no conductance of the gm cell.
       The test of the model against the op bench on the drawn core holds
       the start-up ratio at tt within 10% (tests/test_benches.py).
   * - P3
     - CI calling both ``make vco`` and ``make test`` runs sign-off twice,
       past the 60-minute bound of CI on 2 cores at the plan's 80
       CPU-minute sign-off budget.
     - One Makefile rule makes the virtual environment, and both targets
       depend on it. .ci/run calls ``make test`` only.
     - .ci/run and the Makefile's venv rule. Fresh clones with an empty HOME
       ran ``make vco`` and .ci/run to signoff's last line.
   * - P4
     - The gm cell's cross and auxiliary rows are sized apart and share
       their buses, and the tank's variables are not finger counts. A fit
       against one finger count drawn around the design misses up to about
       28 fF (about 58 MHz) and changes with every re-sizing.
     - Fixed drawing points span each cell's own size variables, with one
       term per variable, and a candidate outside the points is refused, so
       parasitics.toml does not follow design.toml.
     - Ten points on two lines and a check point off both
       (doc/design.rst, section "Layout parasitics"). tests/test_parasitics.py
       refuses a size just past the points and recovers a known capacitor
       across the tank within 2%. The tank and bias cells are not drawn yet
       and carry the plan's allowances.
   * - P5
     - 24 cross-pair fingers halve to 12, which the gm cell's rule of
       multiples of 8 refuses, so the fault's build would crash instead of
       breaching start-up. Even drawn, the extracted ratio at ss_hot scales
       to about 2.10, above 2.
     - The row rule accepts half of every count the sizing can choose, and
       the fault's build redraws and extracts the gm cell.
     - The cross pair takes any multiple of 4 fingers; tests/test_gm_layout.py
       draws and matches the cell at 8, 12 and 48. The planted fault
       cross_pair_halved in signoff/vco2g44.toml draws and extracts the
       halved cell in every CI run, and the startup row catches it at
       ss_hot (repair S1).

The review also found sound that the extracted-over-model start-up ratio of
0.777 at tt and 0.770 at ss_hot lets a ratio taken at tt carry to the
corners, and that the 5% capacitance tolerance fits a bank of 8 codes, with
4.4% of capacitance a code step and three steps for the spread of the
corners and the tolerance. With the design of section 5 of the design notes
the codes that cover the band at the three capacitances lie within the
8 codes at every corner (design.toml, key codes).


5 Review of the phase-noise change
==================================

A reviewer read the plan's account of what sets the phase noise, the model's
large-signal and noise terms, the phase-noise study and the budgets, against
the requirements and the pn figures of the CI run of dfe9be1. Its figures are
short calculations, not simulations. The findings and their cover are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - The pn bench ran at Vtune 0 and 1.0 V, outside the band by the
       coverage margin (2.596 GHz at tt for the upper one). The varactors'
       slope against the swing is not monotonic in Vtune, so both ends of
       the tuning range could be quiet while 2.4835 GHz sits on the knee.
     - The phase-noise points are the Vtune values at which the covering
       code gives 2.400 and 2.4835 GHz, which the bench finds.
     - The pn bench's search (design notes, section 6.5).
       tests/test_isf_benches.py holds the search's Vtune within 1 mV of a
       hand interpolation on an ideal tank and fails the pn run of a code
       that does not reach the band; tests/test_isf.py refuses an edge whose
       last pilot lies more than 1 MHz from its band edge.
   * - Q2
     - Gamma_rms and C0 fitted at band centre and checked at tt only miss
       where the failing parts live: C0 runs from 0.02 to 0.90 over the
       corners, and a candidate could meet the model's -109 dBc/Hz at
       ff_cold and read about -96 on the bench.
     - The amplitude-to-frequency slope from the describing function at
       every corner and both phase-noise points, fits at tt and at the
       worst corner, and the 3 dB model check at every corner.
     - Not built yet: ``gradetank:model:phase_noise`` on the pending list.
   * - Q3
     - At 90 CPU-seconds an edge the 20 Monte Carlo isf edges alone need 30
       CPU-minutes against the 12 given to all Monte Carlo rows, and the
       120-minute interim on 2 cores breaks the 60-minute requirement.
     - A budget table whose rows add up to 100 CPU-minutes, 51 for the 34
       isf edges, and the isf and pn cut made first.
     - runs/isf_cost.md measures one edge against the long form lever by
       lever (design notes, section 6.7). Where an edge stays above its
       share, ``gradetank:budget:isf`` gives the best figure and the
       attempts.
   * - Q4
     - An AC-coupled varactor's bias resistor puts 4kTR onto the varactors,
       and its time constant (22 cycles at 10 kohm) is longer than the
       injection spacing, so each injection would leak into the next
       reading.
     - A noise-carrying node that a change adds gets its own injection site
       and model term; the spacing follows the measured phase settling, and
       the bench fails when the phase has not settled.
     - The design has no such node yet. gradetank.isf reads how far each
       run's phase still moves in and after its windows and refuses an edge
       where that could raise L(1 MHz) by more than 0.5 dB; tests/test_isf.py
       holds the bound by hand and the refusal just past it.
   * - Q5
     - A decap on TAIL needs 1.9 to 2.8 nF to divert half the tail noise at
       1 MHz, and kv1 = kv2 matches slopes against a common mode that the
       centre tap holds at VDD.
     - Both dropped as phase-noise levers; the cancellation kept for
       pushing; longer MN0 and MN1 added as a lever.
     - The phase-noise study, not run yet (``gradetank:aux_pair_study`` and
       the open issues on the phase noise).

6 Repairs
=========

A repair that a session filed against a signed-off figure is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Repair
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Start-up was read at code 1, above the band on the drawn core, and at
       the Vtune ends.
     - Read at the covering code's band edges.
     - The op bench's search; tests/test_benches.py.
   * - S2
     - Start-up fails at ff and 85 C with resistors and capacitors high, a
       crossing outside the corner table.
     - Not mended yet.
     - ``gradetank:crossings`` on the pending list.
