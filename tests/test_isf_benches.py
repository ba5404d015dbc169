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


def test_injections_are_sixteen_and_spacing_cycles_apart(ideal):
    values = isf.edge_values(isf.read_log(ideal / "run.log"), 0, ideal / "run.log")
    times = isf.injection_times(values)
    assert len(times) == benches.INJECTIONS == isf.INJECTIONS == 16
    assert benches.SPACING == isf.SPACING
    gaps = [(later - earlier) / values["period_s"] for earlier, later in zip(times, times[1:])]
    assert all(benches.SPACING < gap < benches.SPACING + 1 for gap in gaps)


def test_ideal_tank_settles(ideal):
    # the ideal tank's phase settles within a cycle; what the bound still
    # reads, about 0.07 dB, is the floor of the crossings' numerical error
    figures = figures_of(isf.isf_command(ideal))
    assert figures["settling"] < isf.SETTLING_LIMIT
    assert figures["settle_db"] < 0.1


# ------------------------------------------------------------------------------
# Band-edge search of the pn bench
# ------------------------------------------------------------------------------

# The bench code spans 2.380 to 2.500 GHz over Vtune, its capacitance linear
# in Vtune, so 1 / f^2 is linear in Vtune; the code above starts at 2.501 GHz
# (tests/test_transient_benches.py, gap). NARROW spans 2.42 to 2.46 GHz at
# every code.
COVER_F = 0.48685e-12
STEP_F  = 0.04689e-12
NARROW  = dict(FIXED, c_base=0.47089e-12, c_tune=0.01518e-12)


def covering():
    code = int(benches.design_file.load(ROOT / "designs" / "vco2g44" / "design.toml")["model"]["tt"]["bench_code"])
    return dict(FIXED, c_base=COVER_F - code * STEP_F, c_code=STEP_F, c_tune=0.04653e-12)


def run_pn(folder, values):
    deck = DECKS / "tb_pn.spice"
    assert deck.is_file(), f"{deck} is missing; 'make netlist' builds it before the tests"
    cells = {cell: IDEAL for cell in ("vco2g44_gm", "vco2g44_tank", "vco2g44_bias")}
    bench_run.run(deck, corner("tt"), [COIL], folder, cells=cells, printed=False,
                  extra=[f".param {key} = {value:.6g}" for key, value in values.items()])
    log = (folder / "bench.log").read_text()
    log = re.sub(r"(?m)^isf: (\d) inductance_h \S+$", rf"isf: \1 inductance_h {INDUCTANCE_H:g}", log)
    (folder / "run.log").write_text(log)
    return log


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pn")
    return folder, run_pn(folder, covering())


def test_search_lands_on_the_band_edges(searched):
    folder, _ = searched
    log = isf.read_log(folder / "run.log")
    for edge, target in ((0, 2.400e9), (1, 2.4835e9)):
        assert log[edge]["target_hz"] == target
        assert abs(log[edge]["search_hz"] - target) <= isf.SEARCH_LIMIT_HZ
    figures = figures_of(isf.pn_command(folder))
    assert figures["f_ghz_edge0"] == pytest.approx(2.400, abs=2e-3)
    assert figures["f_ghz_edge1"] == pytest.approx(2.4835, abs=2e-3)


def test_search_vtune_against_a_hand_interpolation(searched):
    # 1 / f^2 is linear in Vtune between the ends that the search printed
    folder, text = searched
    ends = re.search(r"pn search: code (\d+) with (\S+) Hz at Vtune 0 and (\S+) Hz at 1 V", text)
    assert ends, "the search printed no ends"
    low, high = float(ends[2]), float(ends[3])
    log = isf.read_log(folder / "run.log")
    for edge, target in ((0, 2.400e9), (1, 2.4835e9)):
        hand = (low ** -2 - target ** -2) / (low ** -2 - high ** -2)
        assert log[edge]["tune_v"] == pytest.approx(hand, abs=1e-3)


def test_code_that_does_not_reach_the_band_fails_pn(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "narrow"
    text = run_pn(folder, NARROW)
    assert "pn: no code within reach covers the band" in text
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert isf.main(["pn"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out and "no isf line of edge 0" in captured.err
