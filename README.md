<!--
==============================================================================
README.md  first page of the gradetank datasheet
==============================================================================
-->

# gradetank

gradetank sizes an NMOS cross-coupled LC VCO for SKY130 from a frequency plan.
The VCO is one synthesizer block reused across chips with different frequency
plans and current budgets. A plan goes in, and a sized, simulated and laid-out
block comes out with its xschem schematic, CACE datasheet, layout, extracted
re-simulation, symbol, LEF, Verilog-A model and datasheet. The first product is
`vco2g44`, the 2.44 GHz variant for the 2.400 to 2.4835 GHz band.

The core is an NMOS cross pair over an NMOS tail source, with the centre tap of
a met5 spiral at VDD, an auxiliary NMOS pair across the tank, varactors for fine
tuning and a 3-bit MIM bank for coarse tuning. Its specification is in
signoff/vco2g44.limits.toml, and every row must hold at every corner on
extracted netlists.

## 1 Status

The active core is drawn: the cross pair and auxiliary pair cell
`vco2g44_gm`, the tank cell `vco2g44_tank`, the bias cell `vco2g44_bias` and
the core `vco2g44_core` that places and wires them (doc/design.rst, sections
"Layout of vco2g44_gm" and "Layout of the tank, bias and core"). All four
pass lvs and pex in sign-off; the gm and bias cells pass drc, and the tank
and the core fail only Magic's licon.16 marker on every varactor gate, a
fault of the kit's tech file that stays open as a tool row. The sizing
engine sizes the whole core from the plan plans/vco2g44.toml into
designs/vco2g44/design.toml (section "Sizing"), and the cells are drawn from
that file. The sizing model holds what the drawn cells add to their
schematics, from extractions at fixed drawing points in
designs/vco2g44/parasitics.toml, allowances for what is not drawn or not
extracted yet (the pin routes, the leads and the tank's wiring loss), and a
5% tolerance on the tank's capacitance in the coverage. Every bench runs on
the core's netlist of its cells' extracted netlists and its own routing
(section "Core netlist"), and the CACE datasheet cace/vco2g44.yaml is
written from the plan (section "Core schematics and benches"); its passes
run the same drawn core. The startup row is judged where the covering code,
which the op bench's search finds at each corner, oscillates at 2.400 and
at 2.4835 GHz; its least figure over the seven corners is 2.152, at ss_hot
(CI run of 3b2b81c). The datasheet's typical code is the covering code of
tt on the drawn core, code 3. The sizing
reads the device tables built at every corner (section "Device tables") and
the closed-form spiral model with its substrate branch and leads (section
"Spiral"), checked against one published measured spiral. The spiral and
the top cell are not built yet. Everything that is not built or
not met is listed in signoff/pending, which CI prints, and no release is cut
while it holds a row.

The ports of the finished block `vco2g44` are listed in the following table.

| port       | direction | description                                 |
|------------|-----------|---------------------------------------------|
| OUTP, OUTN | output    | tank nodes, to the divider (20 fF load each) |
| VTUNE      | input     | 0 to 1.0 V fine tuning                       |
| B0, B1, B2 | input     | bank code, 0 or VDD                          |
| VB         | input     | auxiliary-pair body bias, 0 to 0.4 V         |
| IBIAS      | input     | 25 uA bias current sourced into the block    |
| VDD, VSS   | supply    | 1.0 V core supply and ground                 |

The covering code depends on the corner and must be chosen on the chip with
both Vtune ends checked against the band (at most 2.400 GHz at 0 V, at least
2.4835 GHz at 1.0 V); a code chosen at Vtune 0.5 V as the nearest to the band
centre can miss 2.400 GHz at ff, 85 C.

## 2 Commands

| command      | what it does                                                          |
|--------------|-----------------------------------------------------------------------|
| `make vco`   | the main job: sizes the default plan, builds its netlists and layout and runs sign-off |
| `make test`  | the tests: builds the same views, the device tables and the sizing, runs the project's tests and the whole sign-off |

Both set themselves up on a fresh clone and work with an empty HOME. On first
use they make a Python 3.11 virtual environment with the dependencies and test
tools of pyproject.toml (`make venv` makes it alone). It is kept outside the
tree, in $HOME/.cache/gradetank, or in /tmp/gradetank-UID (the user's number)
when HOME is unset or empty, because signoff copies the tree for each planted
fault. Its folder is named by a hash of those dependencies, so a change of
them makes a new one. The environment holds no copy of gradetank, which always
runs from the clone that make is called in. A PYTHON given to make is used
instead, and then no environment is made. `.ci/run` installs the Debian
packages that the build calls, checks the tools that come with the machine and
calls `make test` alone, so that sign-off runs once. It first stops when the
python3.11 on PATH cannot make a virtual environment or import tkinter,
which CACE's matplotlib import needs. It prints the CPU and elapsed times of
the run and then signoff/pending. At revision 7db7750 it took 82.6
CPU-minutes (4,866 s user, 89 s system) and 51:40 on 2 cores, inside 60,
beside a run of 4088b78 on two other cores of the same host at the same time
that took 66.2 CPU-minutes and 38:32. Sign-off took 3,875 s of CPU, most of
it the isf and pn benches (doc/design.rst, section "Cost of the isf and pn
benches"); the op bench's band-edge search adds about 40 s to each of its
runs. The slowest host seen runs the isf bench about 3.1 times slower and
would not finish on 2 cores within 60 minutes (signoff/pending,
gradetank:budget:ci).

`make cross-pair-calc` repeats the operating-point run of the hand calculation
(runs/cross_pair_op.md). `make tables` builds the device tables in
build/tables, `make figures` redraws doc/figures/ and runs/device_tables.md
from them, and `make table-accuracy` repeats the interpolation study
(runs/table_accuracy.md). `make gm-parasitics` measures what the drawn gm cell
adds to its schematic on the op bench (runs/gm_parasitics.md), and `make
op-corners` runs the op bench on the extracted gm cell at every corner beside
the model (runs/op_corners.md). `make spiral` writes the spiral subcircuit, and
`make spiral-report` also writes runs/spiral.md and doc/figures/spiral_q.png.
`make size` sizes the plan into build/size/design.toml, which sign-off
compares with the committed file, and `make design` writes the committed file.
`make parasitics` draws, extracts and measures the gm and tank cells at
fixed points, and the core's routing at one, into
designs/vco2g44/parasitics.toml (doc/design.rst, sections "Layout
parasitics" and "Fits of the tank and of the core's routing"), and `make
parasitics-check` writes the rebuild and holds it to the committed file
within the extraction's scatter. `make core-netlist` writes the core's
netlist that sign-off simulates, with the gm cell's resistance network
reduced, and fails when the reduced cell's admittance leaves the full
one's (doc/design.rst, section "Core netlist"). `make extracted` copies
signoff's extractions of the cells to build/vco2g44 for the tests, and
`make redraw`
writes the committed schematics, netlists, layouts and core netlist again
from design.toml, as the planted
faults cross_pair_halved and varactor_undersized do. `make tuning-curve` runs
the tune bench's deck at every code over Vtune at tt into
doc/figures/tuning_curve.png and runs/tuning_curve.md, and `make isf-figure`
runs the isf bench at tt into doc/figures/isf.png and runs/isf.md. `make
isf-cost` profiles one edge of the isf bench at tt and measures each cost
lever against the bench of revision 9b3090e (ISF_COST_BASE) on the same host,
into runs/isf_cost.md.
`make thesis-fom` prints the figure of merit of the reference thesis beside
its claim, `make datasheet` writes the CACE datasheet cace/vco2g44.yaml, and
`make cace` makes one CACE pass each of the startup row and of coverage_low
on the tune bench at tt. `make lock` copies the locked limits and pending
list from the shared lock, which only starts a project's copy.

## 3 Tools

The project needs the tools in the following table. All but the Python
packages come with the machine, and the kit is SKY130A under PDK_ROOT.

| tool                      | use                                                   |
|---------------------------|-------------------------------------------------------|
| signoff                   | the project's sign-off: drc, lvs, pex, spec rows, planted faults |
| ngspice                   | operating points, benches                             |
| xschem                    | schematics and netlists (`xschem -n -s -q -x`)        |
| Magic and netgen          | layout of the active cells, extraction and LVS (through signoff) |
| KLayout (Python module)   | guard-ring rule, and later the spiral and top cell    |
| Python 3.11, numpy, pytest| the package `gradetank` and its tests                 |
| scipy                     | differential evolution of the sizing                  |
| CACE (Python package), PyYAML | the CACE datasheet and its passes of the op and tune benches |
| matplotlib                | the figures of the device tables                      |

`signoff run signoff/vco2g44.toml` judges what the build made. Only SIGNOFF
PASS on its last line is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list. The top cell `vco2g44` cannot pass lvs,
because Magic extracts a drawn spiral as one metal net and the kit has no
extracted inductor, so its lvs and pex stand as 'tool:' rows on the locked
pending list. They leave signoff/pending while no top cell exists and return
with it, and a release of vco2g44 waits while they stand.

## 4 Views

The views and where they are built are listed in the following table. Built
files go to build/ and are never committed.

| view                         | source                                  | built                            |
|------------------------------|-----------------------------------------|----------------------------------|
| device sizes                 | designs/vco2g44/design.toml, written by `gradetank size plans/vco2g44.toml` and committed | build/size/design.toml; signoff's rebuilt check compares the two |
| layout parasitics of the gm and tank cells and the core's routing | designs/vco2g44/parasitics.toml, written by `gradetank parasitics plans/vco2g44.toml` and committed | build/parasitics/; `make parasitics-check` holds the rebuild to the file |
| schematics of the cells and benches | xschem/*.sch and *.sym, written by `gradetank schematic` and committed | build/xschem/*.spice; signoff's rebuilt check compares the committed files with build/xschem/sch/ |
| CACE datasheet               | cace/vco2g44.yaml, written by `gradetank datasheet` and committed | build/cace/vco2g44.yaml for the rebuilt check |
| CACE views                   | xschem/cace/, written by `gradetank schematic` and committed; the templates include the drawn core ahead of CACE's netlist of the block | runs in build/cace/runs |
| layouts of the cells and core | layout/CELL.tcl (Magic)                | build/gds/CELL.gds, build/mag/ |
| core netlist that sign-off simulates | `make core-netlist` (gradetank/core_netlist.py) | build/vco2g44/vco2g44_core.composed.spice |
| extracted netlist            | signoff                                 | build/signoff/vco2g44/netlists/  |
| device tables                | `gradetank tables` (gradetank/tables.py) | build/tables/CORNER.npz; figures in doc/figures/ and runs/device_tables.md, committed |
| spiral subcircuit            | `gradetank spiral` (gradetank/spiral.py) from the [spiral] section of design.toml | build/vco2g44/spiral.spice; summary in runs/spiral.md, committed |
| guard-ring rule              | `gradetank guard-ring GDS --cell CELL`  | runs on build/gds/vco2g44_gm.gds in `make test` |
| design notes and review      | doc/design.rst, doc/design_review.rst   |                                  |
