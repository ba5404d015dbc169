# ==============================================================================
# Makefile  build, sign-off and tests of gradetank
# ==============================================================================

PLAN     ?= plans/vco2g44.toml
DESIGN   ?= designs/vco2g44/design.toml
BUILD    ?= build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
export PDK_ROOT

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# The environment is kept outside the tree, because signoff copies the tree for
# each planted fault. Its folder is named by a hash of the dependencies and test
# tools in pyproject.toml, so a change of them builds a new one beside the old,
# which can then be deleted. The package itself is not installed there. Every
# command runs it from this tree with python -m, so that an install made from
# another clone is never picked up. A PYTHON given to make is used as it is.
BASE_PYTHON  ?= python3.11
VENV_CACHE   := $(if $(HOME),$(HOME)/.cache/gradetank,/tmp/gradetank-$(shell id -u))
DEPENDENCIES := $(shell $(BASE_PYTHON) -c 'import hashlib, shlex, tomllib; \
                    project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
                    names = project["dependencies"] + project["optional-dependencies"]["test"]; \
                    print(hashlib.sha256("\n".join(names).encode()).hexdigest()[:12], shlex.join(names))')
VENV         := $(VENV_CACHE)/venv-$(firstword $(DEPENDENCIES))
PYTHON       ?= $(VENV)/bin/python
VENV_READY   := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/ready)

.PHONY: venv

venv: $(VENV_READY)

# Builds that share HOME can reach this rule at once, so it holds a lock and
# looks for the stamp again inside it.
$(VENV)/ready:
	$(if $(DEPENDENCIES),,$(error $(BASE_PYTHON) read no dependencies from pyproject.toml))
	mkdir -p $(VENV_CACHE)
	exec 9> $(VENV).lock; flock 9; \
	if [ ! -f $@ ]; then \
	    rm -rf $(VENV) && \
	    $(BASE_PYTHON) -m venv $(VENV) && \
	    $(VENV)/bin/python -m pip install -q --disable-pip-version-check \
	        $(wordlist 2,$(words $(DEPENDENCIES)),$(DEPENDENCIES)) && \
	    touch $@; \
	fi

.PHONY: vco lock schematic netlist layout tables figures spiral spiral-report size design thesis-fom datasheet datasheet-check \
        parasitics parasitics-check extracted core-netlist redraw signoff test cross-pair-calc table-accuracy gm-parasitics op-corners tuning-curve \
        isf-figure isf-cost pn-second-simulation clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

vco: $(VENV_READY) size netlist spiral layout signoff

# the locked limits and pending list start as copies of the shared lock
lock:
	cp ../shared/lock/signoff/vco2g44.limits.toml signoff/vco2g44.limits.toml
	cp ../shared/lock/signoff/pending signoff/pending
	chmod u+w signoff/vco2g44.limits.toml signoff/pending

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------

# the committed schematic is netlisted; signoff compares it with this rebuild
schematic: $(VENV_READY)
	$(PYTHON) -m gradetank.cli schematic $(DESIGN) --out $(BUILD)/xschem/sch

# xschem wants its user folder even in batch mode; cells are netlisted as
# subcircuits, benches as decks
CELLS   := vco2g44_gm vco2g44_tank vco2g44_bias vco2g44_core
BENCHES := tb_op tb_leak tb_tune tb_amp tb_push tb_isf tb_pn

netlist: schematic spiral
	mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	sed 's|^set XSCHEM_START_WINDOW.*||' $(XSCHEMRC) > $(BUILD)/xschem/xschemrc
	echo 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' >> $(BUILD)/xschem/xschemrc
	for cell in $(CELLS); do \
	    xschem -n -s -q -x --rcfile $(BUILD)/xschem/xschemrc -o $(BUILD)/xschem \
	        --tcl 'set top_is_subckt 1' xschem/$$cell.sch || exit 1; \
	    test -s $(BUILD)/xschem/$$cell.spice || exit 1; \
	done
	for bench in $(BENCHES); do \
	    xschem -n -s -q -x --rcfile $(BUILD)/xschem/xschemrc -o $(BUILD)/xschem \
	        xschem/$$bench.sch || exit 1; \
	    test -s $(BUILD)/xschem/$$bench.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(BUILD)/gds/vco2g44_core.gds

# each cell's script also saves it and its generated devices in $(BUILD)/mag,
# where the core's script places them
$(BUILD)/gds/%.gds: layout/%.tcl layout/devices.tcl layout/design.tcl $(DESIGN)
	mkdir -p $(BUILD)/gds
	DESIGN=$(DESIGN) BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/$*.tcl > $(BUILD)/gds/$*.log 2>&1 \
	    || { tail -20 $(BUILD)/gds/$*.log; exit 1; }
	test -s $@

$(BUILD)/gds/vco2g44_core.gds: $(BUILD)/gds/vco2g44_gm.gds $(BUILD)/gds/vco2g44_tank.gds \
                               $(BUILD)/gds/vco2g44_bias.gds

# ------------------------------------------------------------------------------
# Device tables, doc/design.rst section "Device tables"
# ------------------------------------------------------------------------------

tables: $(BUILD)/tables/build.txt

# build.txt is written last, after every corner's table
$(BUILD)/tables/build.txt: gradetank/tables.py signoff/vco2g44.limits.toml | $(VENV_READY)
	/usr/bin/time -f "tables time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.cli tables --out $(BUILD)/tables

# the committed figures and runs/device_tables.md are made by this target
figures: $(VENV_READY) tables
	$(PYTHON) -m gradetank.cli tables --out $(BUILD)/tables --plot

# the accuracy study of the tables, runs/table_accuracy.md
table-accuracy: $(VENV_READY) tables
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/table_accuracy.py --tables $(BUILD)/tables

# ------------------------------------------------------------------------------
# Sizing, doc/design.rst section "Sizing"
# ------------------------------------------------------------------------------

# signoff's rebuilt check compares this with the committed design.toml
size: $(VENV_READY) tables
	/usr/bin/time -f "size time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.cli size $(PLAN) --out $(BUILD)/size/design.toml

# writes the committed design.toml
design: $(VENV_READY) tables
	$(PYTHON) -m gradetank.cli size $(PLAN)

thesis-fom: $(VENV_READY)
	$(PYTHON) -m gradetank.cli thesis-fom

# writes the committed cace/vco2g44.yaml; signoff compares it with the rebuild
datasheet: $(VENV_READY)
	$(PYTHON) -m gradetank.cli datasheet $(PLAN)

datasheet-check: $(VENV_READY)
	$(PYTHON) -m gradetank.cli datasheet $(PLAN) --out $(BUILD)/cace/vco2g44.yaml

# ------------------------------------------------------------------------------
# Layout parasitics, doc/design.rst section "Layout parasitics"
# ------------------------------------------------------------------------------

# writes the committed parasitics.toml from the drawing points
parasitics: $(VENV_READY)
	/usr/bin/time -f "parasitics time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.cli parasitics $(PLAN) --build $(BUILD)/parasitics

# a rebuild held to the committed parasitics.toml within the extraction's
# scatter; signoff's byte compare of the two stays open (signoff/pending)
parasitics-check: $(VENV_READY)
	/usr/bin/time -f "parasitics time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.cli parasitics $(PLAN) --build $(BUILD)/parasitics \
	    --out $(BUILD)/parasitics/parasitics.toml --against designs/vco2g44/parasitics.toml

# ------------------------------------------------------------------------------
# Spiral model, doc/design.rst section "Spiral"
# ------------------------------------------------------------------------------

# the subcircuit that every bench includes, and the summary that signoff's
# rebuilt check holds runs/spiral.md to
spiral: $(VENV_READY)
	$(PYTHON) -m gradetank.cli spiral $(DESIGN) --out $(BUILD)/vco2g44/spiral.spice \
	    --report $(BUILD)/vco2g44/spiral.md

# the committed summary and plot are made by this target
spiral-report: $(VENV_READY)
	$(PYTHON) -m gradetank.cli spiral $(DESIGN) --out $(BUILD)/vco2g44/spiral.spice \
	    --report runs/spiral.md --plot doc/figures/spiral_q.png

# ------------------------------------------------------------------------------
# CACE
# ------------------------------------------------------------------------------

.PHONY: cace

# One CACE pass each of the op and tune benches at the typical conditions.
# CACE netlists the block and the template from xschem/cace itself; the
# templates include the drawn core and gm cell ahead of it, and the spiral.
# The op pass fails on a failed limit and on any error. The tune pass stops
# only on an error, and tests/test_cace.py judges its record.
cace: $(VENV_READY) spiral core-netlist extracted
	mkdir -p $(BUILD)/cace $(HOME)/.xschem
	/usr/bin/time -f "cace time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.cace_run cace/vco2g44.yaml startup \
	    --runs $(BUILD)/cace/runs --out $(BUILD)/cace/startup.toml
	/usr/bin/time -f "cace tune time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.cace_run cace/vco2g44.yaml coverage_low --record-fail \
	    --runs $(BUILD)/cace/runs --out $(BUILD)/cace/tune.toml

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: size netlist spiral layout core-netlist datasheet-check parasitics-check
	signoff run signoff/vco2g44.toml

# the cells as signoff extracts them, for the tests that hold the model to them
extracted: netlist layout
	mkdir -p $(BUILD)/vco2g44
	for cell in vco2g44_gm vco2g44_tank vco2g44_bias; do \
	    rm -f build/extracted/$$cell.spice; \
	    signoff extract signoff/vco2g44.toml $$cell > $(BUILD)/gds/extract_$$cell.log 2>&1 \
	        || { tail -20 $(BUILD)/gds/extract_$$cell.log; exit 1; }; \
	    cp build/extracted/$$cell.spice $(BUILD)/vco2g44/$$cell.extracted.spice; \
	done

# the core's netlist that sign-off simulates, of its cells' extracted netlists
# and its own routing (signoff/vco2g44.toml)
core-netlist: $(VENV_READY) netlist layout
	/usr/bin/time -f "core-netlist time: %U s user, %S s system, %e s elapsed" \
	    $(PYTHON) -m gradetank.core_netlist --design $(DESIGN) --build $(BUILD) \
	    --out $(BUILD)/vco2g44/vco2g44_core.composed.spice

# the tuning curve of every code at tt, doc/figures/tuning_curve.png and
# runs/tuning_curve.md; outside CI
tuning-curve: $(VENV_READY) netlist spiral core-netlist
	env PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/tuning_curve.py

# the ISF over phase and the noise budget at tt, doc/figures/isf.png and
# runs/isf.md; outside CI
isf-figure: $(VENV_READY) netlist spiral core-netlist
	env PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/isf_figure.py

# CPU profile of one isf edge at tt and the cost levers against the long
# form of a revision, runs/isf_cost.md; outside CI
ISF_COST_BASE ?= 9b3090e

isf-cost: $(VENV_READY) netlist spiral core-netlist
	env PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/isf_cost.py --base $(ISF_COST_BASE)

# L(1 MHz) from the phase diffusion of trnoise runs on the isf bench's run
# at tt, against that run's ISF figure, runs/pn_second_simulation.md; outside
# CI, after 'signoff sim signoff/vco2g44.toml isf --corner tt'
ISF_RUN ?= $(BUILD)/signoff/vco2g44.sim.isf/spec/isf/tt

pn-second-simulation: $(VENV_READY)
	/usr/bin/time -f "pn-second-simulation time: %U s user, %S s system, %e s elapsed" \
	    env PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/pn_second_simulation.py --run $(ISF_RUN)

# the committed schematics, netlists and layout again from design.toml; the
# planted fault cross_pair_halved changes design.toml and builds this
redraw: $(VENV_READY)
	$(PYTHON) -m gradetank.cli schematic $(DESIGN) --out xschem
	$(MAKE) netlist layout core-netlist

test: $(VENV_READY) netlist spiral layout core-netlist tables size datasheet-check parasitics-check cace extracted
	$(PYTHON) -m pytest -q tests
	/usr/bin/time -f "signoff time: %U s user, %S s system, %e s elapsed" \
	    signoff run signoff/vco2g44.toml

# where the drawn gm cell adds capacitance and loss, runs/gm_parasitics.md,
# with the layout revisions of its mends from the one before them
GM_REVISIONS := fb1cd47 e427eaa b751db8 8a9ec43 52759b7

gm-parasitics: $(VENV_READY) netlist spiral
	/usr/bin/time -f "gm-parasitics time: %U s user, %S s system, %e s elapsed" \
	    env PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/gm_parasitics.py --revisions $(GM_REVISIONS)

# op bench on the drawn core at every corner's covering code, with the
# cross pair halved at ss, runs/op_corners.md
op-corners: $(VENV_READY) netlist spiral extracted core-netlist
	/usr/bin/time -f "op-corners time: %U s user, %S s system, %e s elapsed" \
	    env PYTHONPATH=$(CURDIR) $(PYTHON) doc/calc/op_corners.py --revision $$(git rev-parse --short HEAD)

# operating point of the hand sizing, doc/design.rst section "Cross pair"
cross-pair-calc: $(VENV_READY)
	$(PYTHON) doc/calc/cross_pair.py --design doc/calc/hand_design.toml --build $(BUILD)/calc/cross_pair

clean:
	rm -rf $(BUILD)
