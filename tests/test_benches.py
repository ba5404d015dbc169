# ==============================================================================
# test_benches.py  op and leak benches on the schematic netlists
# ==============================================================================

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from gradetank import bench_run, core_model, plan as plan_module, size, tables
from gradetank.bench_run import BenchError

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build"
CASES   = ROOT / "tests" / "cases"
OP      = BUILD / "xschem" / "tb_op.spice"
LEAK    = BUILD / "xschem" / "tb_leak.spice"
SPIRAL  = BUILD / "vco2g44" / "spiral.spice"
CORE    = BUILD / "vco2g44" / "vco2g44_core.composed.spice"
GM      = BUILD / "vco2g44" / "vco2g44_gm.extracted.spice"
DESIGN  = tomllib.loads((ROOT / "designs" / "vco2g44" / "design.toml").read_text())
LIMITS  = tomllib.loads((ROOT / "signoff" / "vco2g44.limits.toml").read_text())


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


def limit(row, bound):
    return next(item[bound] for item in LIMITS["spec"] if item["name"] == row)


@pytest.fixture(scope="module")
def op_tt(tmp_path_factory):
    for path in (OP, LEAK, SPIRAL):
        assert path.is_file(), f"{path} is missing; 'make netlist' builds it before the tests"
    return bench_run.run(OP, corner("tt"), [SPIRAL], tmp_path_factory.mktemp("op_tt"))


class SchematicTank:
    def added(self, count, mim, held):
        return {"c_open_f": 0.0, "c_closed_f": 0.0}


class Schematic:
    """The cells as their schematics, with nothing added by the drawing."""
    tank = SchematicTank()
    core_c_diff_ff = 0.0

    def gm(self, cross_fingers, aux_fingers):
        return {"c_diff_f": 0.0, "c_cm_f": 0.0, "gneg_ratio": 1.0}


def model_at(name, fits=None):
    """The model as the op bench sees the design, at the bench's code, which
    is the covering code of tt."""
    plan = plan_module.load(ROOT / "plans" / "vco2g44.toml")
    context = next(item for item in size.contexts_of(plan, BUILD / "tables") if item.corner.name == name)
    if fits is not None:
        context = replace(context, parasitics=fits, cache={})
    sizes = core_model.sizes_from_design(DESIGN)
    point = core_model.operating_point(sizes, context, core_model.tail_current(sizes, context))
    found = core_model.bench_view(sizes, context, point, int(DESIGN["model"]["tt"]["code"]))
    return {**found, "v_ibias_v": point["v_ibias"]}


@pytest.fixture(scope="module")
def model_tt():
    return model_at("tt", Schematic())


@pytest.fixture(scope="module")
def drawn_tt():
    return model_at("tt")


@pytest.fixture(scope="module")
def op_drawn_tt(tmp_path_factory):
    """The op bench on the core and the gm cell as sign-off simulates them.
    The composed netlist comes first, so the bench's own core is ignored."""
    assert CORE.is_file(), f"{CORE} is missing; 'make core-netlist' writes it before the tests"
    assert GM.is_file(), f"{GM} is missing; 'make extracted' writes it before the tests"
    return bench_run.run(OP, corner("tt"), [CORE, SPIRAL], tmp_path_factory.mktemp("op_drawn_tt"),
                         cells={"vco2g44_gm": GM})


# ------------------------------------------------------------------------------
# op bench against the sizing model
# ------------------------------------------------------------------------------

def test_op_prints_every_figure(op_tt):
    for name in ("gneg_ratio", "gneg_ms", "gtank_ms", "f0_ghz", "tail_margin_mv", "vibias_v", "gn_model_ms"):
        assert name in op_tt


def test_op_ratio_against_the_model(op_tt, model_tt):
    assert op_tt["gneg_ratio"] == pytest.approx(model_tt["startup_ratio_bench"], rel=0.10)


@pytest.mark.parametrize("edge", [0, 1])
def test_op_f0_against_the_model(op_tt, model_tt, edge):
    # small signal, Vtune 0 and 1.0 V, the gm cell's schematic
    assert op_tt[f"f0_edge{edge}_ghz"] == pytest.approx(model_tt["f0_small_ghz"][edge], rel=0.01)


@pytest.mark.parametrize("edge", [0, 1])
def test_drawn_core_f0_against_the_model(op_drawn_tt, drawn_tt, edge):
    # the drawn core, which the model holds through its cells' fits
    assert op_drawn_tt[f"f0_edge{edge}_ghz"] == pytest.approx(drawn_tt["f0_small_ghz"][edge], rel=0.01)


@pytest.mark.parametrize("edge", [0, 1])
def test_drawn_core_capacitance_against_the_model(op_drawn_tt, drawn_tt, edge):
    # the core's differential capacitance at its resonance, the load with it
    assert op_drawn_tt[f"c_core_edge{edge}_ff"] == pytest.approx(drawn_tt["c_core_ff"][edge], rel=0.02)


def test_drawn_core_ratio_against_the_model(op_drawn_tt, drawn_tt):
    assert op_drawn_tt["gneg_ratio"] == pytest.approx(drawn_tt["startup_ratio_bench"], rel=0.10)


def test_swapped_cell_must_be_in_the_netlist(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell here\n")
    with pytest.raises(BenchError, match="no subcircuit vco2g44_gm"):
        bench_run.run(OP, corner("tt"), [SPIRAL], tmp_path / "run", cells={"vco2g44_gm": empty})
    with pytest.raises(BenchError, match="No such file"):
        bench_run.run(OP, corner("tt"), [SPIRAL], tmp_path / "run", cells={"vco2g44_gm": tmp_path / "none"})


def test_op_vibias_against_the_model(op_tt, model_tt):
    assert op_tt["vibias_v"] == pytest.approx(model_tt["v_ibias_v"], abs=2e-3)


def test_op_with_a_further_500_ohm(tmp_path, op_tt):
    # the differential 500 ohm adds 2 mS to the tank at the same frequency
    extra = (CASES / "op_load_500ohm.spice").read_text().splitlines()
    loaded = bench_run.run(OP, corner("tt"), [SPIRAL], tmp_path, extra=extra)
    expected = op_tt["gneg_ms"] / (op_tt["gtank_ms"] + 2.0)
    assert loaded["gneg_ratio"] == pytest.approx(expected, rel=0.05)
    assert loaded["gneg_ratio"] < op_tt["gneg_ratio"]


def test_core_without_cross_pair_fails_startup(tmp_path):
    # the case's gm cell comes first, so the bench's own definition is ignored
    found = bench_run.run(OP, corner("tt"), [CASES / "gm_without_cross_pair.spice", SPIRAL], tmp_path)
    assert found["gneg_ratio"] < 1
    assert found["gneg_ratio"] < limit("startup", "min")


# ------------------------------------------------------------------------------
# leak bench against the junction currents
# ------------------------------------------------------------------------------

def junction_deck(path, folder):
    """The leak bench at VB = 0.4 V, reading the auxiliary devices' body currents."""
    text = LEAK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    probes = [f"@m.xcore.xgm.{device}.msky130_fd_pr__nfet_01v8[{current}]"
              for device in ("xm3", "xm4") for current in ("ibd", "ibs")]
    replacement = "\n".join([".control", "alter vvb dc = 0.4", "op",
                             "let body = (" + " + ".join(f"abs({probe})" for probe in probes) + ") * 1e6",
                             "echo junction_ua = $&body", ".endc"])
    path.write_text(text.replace(control, replacement))
    return path


def test_leak_against_junction_currents(tmp_path):
    leak = bench_run.run(LEAK, corner("tt"), [SPIRAL], tmp_path / "leak")
    deck = junction_deck(tmp_path / "junction.spice", tmp_path)
    junction = bench_run.run(deck, corner("tt"), [SPIRAL], tmp_path / "junction")
    # the sweep ends at VB = 0.4 V; the largest current is at VB = 0, where
    # the body sits furthest below the tank
    assert leak["vb_stop_ua"] == pytest.approx(junction["junction_ua"], rel=0.05)
    assert leak["vb_stop_ua"] <= leak["vb_ua"] < limit("body_leakage", "max")


# ------------------------------------------------------------------------------
# Runs that cannot measure
# ------------------------------------------------------------------------------

def test_broken_bench_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text("* broken\nxq a b nodevice\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        bench_run.run(path, corner("tt"), [], tmp_path / "run")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_run.run(tmp_path / "none.spice", corner("tt"), [], tmp_path / "run")


@pytest.mark.parametrize("echo, word", [("gneg_ratio = abc", "not a number"), ("", "printed no figure")])
def test_garbled_output_fails(tmp_path, echo, word):
    path = tmp_path / "bench.spice"
    path.write_text(f"* prints {echo or 'nothing'}\nr1 a 0 1\nv1 a 0 1\n.control\nop\necho {echo}\n.endc\n.end\n")
    with pytest.raises(BenchError, match=word):
        bench_run.run(path, corner("tt"), [], tmp_path / "run")
