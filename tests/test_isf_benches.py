# ==============================================================================
# test_isf_benches.py  ISF decks on an ideal tank
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from gradetank import bench_run, benches, isf, tables

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
DECKS  = ROOT / "build" / "xschem"
IDEAL  = CASES / "ideal_core.spice"
COIL   = CASES / "ideal_spiral.spice"

# the ideal spiral's two halves
INDUCTANCE_H = 9e-9

# a tank at 2.4 GHz whose swing is 1.2 Vpp, Vtune and code without effect
# (tests/test_transient_benches.py, FIXED)
FIXED = {"c_base": 0.4787e-12, "c_code": 0.0, "c_tune": 0.0, "g_one": 0.4e-3, "g_tune": 0.0,
         "g_three": 1.4815e-3, "i_core": 1.2e-3, "i_tune": 0.0}


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


def figures_of(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """The isf deck on the ideal tank. The deck gives the design's spiral
    inductance, which the ideal spiral's 9 nH replaces in the log."""
    deck = DECKS / "tb_isf.spice"
    assert deck.is_file(), f"{deck} is missing; 'make netlist' builds it before the tests"
    folder = tmp_path_factory.mktemp("ideal")
    cells = {cell: IDEAL for cell in ("vco2g44_gm", "vco2g44_tank", "vco2g44_bias")}
    bench_run.run(deck, corner("tt"), [COIL], folder, cells=cells, printed=False,
                  extra=[f".param {key} = {value:.6g}" for key, value in FIXED.items()])
    log = (folder / "bench.log").read_text()
    log, count = re.subn(r"(?m)^isf: 0 inductance_h \S+$", f"isf: 0 inductance_h {INDUCTANCE_H:g}", log)
    assert count == 1
    (folder / "run.log").write_text(log)
    return folder


def test_ideal_tank_gamma_rms(ideal):
    figures = figures_of(isf.isf_command(ideal))
    assert figures["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_ideal_tank_c0(ideal):
    figures = figures_of(isf.isf_command(ideal))
    assert abs(figures["c0"]) <= 0.02


def test_ideal_tank_tail_is_not_seen(ideal):
    # the ideal core's TAIL reaches the tank through nothing
    figures = figures_of(isf.isf_command(ideal))
    assert figures["gamma_rms_tail"] < 1e-3


def test_ideal_runs_share_the_time_grid(ideal):
    # a source with breakpoints would add steps that the reference lacks
    grids = [isf.read_waveform(ideal / f"isf_e0_{run}.data")[0] for run in ("ref", *isf.RUNS)]
    assert all(len(grid) == len(grids[0]) and (grid == grids[0]).all() for grid in grids[1:])


def test_injections_are_sixteen_and_eight_cycles_apart(ideal):
    values = isf.edge_values(isf.read_log(ideal / "run.log"), 0, ideal / "run.log")
    times = isf.injection_times(values)
    assert len(times) == benches.INJECTIONS == 16
    gaps = [(later - earlier) / values["period_s"] for earlier, later in zip(times, times[1:])]
    assert all(benches.SPACING < gap < benches.SPACING + 1 for gap in gaps)
