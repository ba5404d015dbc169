# ==============================================================================
# test_benches.py  op and leak benches
# ==============================================================================

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

import op_runs
from gradetank import bench_run, benches, core_model, plan as plan_module, size
from gradetank.bench_run import BenchError

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build"
CASES   = ROOT / "tests" / "cases"
OP      = op_runs.OP
LEAK    = BUILD / "xschem" / "tb_leak.spice"
SPIRAL  = op_runs.SPIRAL
DESIGN  = tomllib.loads((ROOT / "designs" / "vco2g44" / "design.toml").read_text())
LIMITS  = tomllib.loads((ROOT / "signoff" / "vco2g44.limits.toml").read_text())
CONFIG  = tomllib.loads((ROOT / "signoff" / "vco2g44.toml").read_text())


corner = op_runs.corner


def limit(row, bound):
    return next(item[bound] for item in LIMITS["spec"] if item["name"] == row)


def bench_entry(name):
    return next(item for item in CONFIG["bench"] if item["name"] == name)


@pytest.fixture(scope="module")
def op_tt(tmp_path_factory):
    """The op bench on the schematic netlists at tt, up to its search: no code
    covers the band there, and these tests read the Vtune ends alone."""
    for path in (OP, LEAK, SPIRAL):
        assert path.is_file(), f"{path} is missing; 'make netlist' builds it before the tests"
    folder = tmp_path_factory.mktemp("op_tt")
    return bench_run.run(op_runs.ends_only(OP, folder), corner("tt"), [SPIRAL], folder / "run")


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
    """The model as the op bench sees the design at the Vtune ends of the
    code that the bench's bank sources hold, the sizing model's code at tt."""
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


def worse_end(figures):
    return min(figures["gneg_ratio_end0"], figures["gneg_ratio_end1"])


# ------------------------------------------------------------------------------
# op bench at the Vtune ends against the sizing model
# ------------------------------------------------------------------------------

def test_op_prints_every_figure(op_tt):
    for name in ("tail_margin_mv", "vibias_v", "core_dc_ma", "gn_model_ms", "end_code",
                 *(f"{figure}_end{end}{unit}" for end in (0, 1) for figure, unit in
                   (("f0", "_ghz"), ("gneg_ratio", ""), ("gneg", "_ms"), ("gtank", "_ms"), ("c_core", "_ff")))):
        assert name in op_tt


def test_ends_are_read_at_the_model_code(op_tt):
    assert op_tt["end_code"] == DESIGN["model"]["tt"]["code"]


def test_op_ratio_against_the_model(op_tt, model_tt):
    assert worse_end(op_tt) == pytest.approx(model_tt["startup_ratio_bench"], rel=0.10)


@pytest.mark.parametrize("end", [0, 1])
def test_op_f0_against_the_model(op_tt, model_tt, end):
    # small signal, Vtune 0 and 1.0 V, the gm cell's schematic
    assert op_tt[f"f0_end{end}_ghz"] == pytest.approx(model_tt["f0_small_ghz"][end], rel=0.01)


@pytest.mark.parametrize("end", [0, 1])
def test_drawn_core_f0_against_the_model(op_drawn_tt, drawn_tt, end):
    # the drawn core, which the model holds through its cells' fits
    assert op_drawn_tt[f"f0_end{end}_ghz"] == pytest.approx(drawn_tt["f0_small_ghz"][end], rel=0.01)


@pytest.mark.parametrize("end", [0, 1])
def test_drawn_core_capacitance_against_the_model(op_drawn_tt, drawn_tt, end):
    # the core's differential capacitance at its resonance, the load with it
    assert op_drawn_tt[f"c_core_end{end}_ff"] == pytest.approx(drawn_tt["c_core_ff"][end], rel=0.02)


def test_drawn_core_ratio_against_the_model(op_drawn_tt, drawn_tt):
    assert worse_end(op_drawn_tt) == pytest.approx(drawn_tt["startup_ratio_bench"], rel=0.10)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:model:startup_edges")
def test_drawn_core_band_edges_against_the_model(op_drawn_tt, drawn_tt):
    # the model reads start-up at the Vtune ends of its code only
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
    loaded = bench_run.run(op_runs.ends_only(OP, tmp_path), corner("tt"), [SPIRAL], tmp_path / "run", extra=extra)
    for end in (0, 1):
        expected = op_tt[f"gneg_end{end}_ms"] / (op_tt[f"gtank_end{end}_ms"] + 2.0)
        assert loaded[f"gneg_ratio_end{end}"] == pytest.approx(expected, rel=0.05)
        assert loaded[f"gneg_ratio_end{end}"] < op_tt[f"gneg_ratio_end{end}"]


def test_core_without_cross_pair_fails_startup(tmp_path):
    # the case's gm cell comes first, so the bench's own definition is ignored;
    # a core that does not oscillate has no band edge, so the row has no figure
    found = bench_run.run(OP, corner("tt"), [CASES / "gm_without_cross_pair.spice", SPIRAL], tmp_path,
                          may_fail=bench_entry("op")["may_fail"])
    assert worse_end(found) < 1
    assert "gneg_ratio" not in found
    assert "op: no code covers the band" in (tmp_path / "bench.log").read_text()


# ------------------------------------------------------------------------------
# op bench at the covering code's band edges
# ------------------------------------------------------------------------------

# The bench code spans 2.380 to 2.500 GHz over Vtune on the ideal tank of
# tests/cases/ideal_gm_core.spice, its capacitance linear in Vtune, and the
# codes step as in tests/test_isf_benches.py. Its gm cell reads G_neg =
# g_neg, and the loss g_loss + g_slope Vtune makes the upper edge the worse
# with a rising slope and the lower edge with a falling one.
IDEAL_GM  = CASES / "ideal_gm_core.spice"
IDEAL_L   = CASES / "ideal_spiral_op.spice"
IDEAL_H   = 9e-9
LOAD_F    = 10e-15
COVER_F   = 0.48685e-12
STEP_F    = 0.04689e-12
BAND_HZ   = (2.400e9, 2.4835e9)
RISING    = {"c_tune": 0.04653e-12, "g_neg": 0.8e-3, "g_three": 1.42e-3, "g_loss": 0.40e-3, "g_slope": 0.16e-3,
             "i_core": 1.2e-3}
FALLING   = dict(RISING, g_loss=0.56e-3, g_slope=-0.16e-3)
# every code spans 2.42 to 2.46 GHz
NARROW    = dict(RISING, c_tune=0.01518e-12)


def covering(values, width=None):
    code = int(DESIGN["model"]["tt"]["bench_code"])
    base = 0.47089e-12 if width == "narrow" else COVER_F - code * STEP_F
    return dict(values, c_base=base, c_code=0.0 if width == "narrow" else STEP_F)


def run_ideal(folder, values, deck=OP, required=()):
    cells = {cell: IDEAL_GM for cell in ("vco2g44_gm", "vco2g44_tank", "vco2g44_bias")}
    return bench_run.run(deck, corner("tt"), [IDEAL_L], folder, cells=cells, required=required,
                         extra=[f".param {key} = {value:.6g}" for key, value in values.items()])


def hand_edges(values):
    """Vtune of each band edge, 1 / f^2 being linear in Vtune, and the ratio there."""
    code = int(DESIGN["model"]["tt"]["bench_code"])
    capacitance = values["c_base"] + code * values["c_code"] + LOAD_F
    ends = [capacitance, capacitance - values["c_tune"]]
    found = []
    for target in BAND_HZ:
        tune = (ends[0] - 1 / ((2 * math.pi * target) ** 2 * IDEAL_H)) / (ends[0] - ends[1])
        found.append((tune, values["g_neg"] / (values["g_loss"] + values["g_slope"] * tune)))
    return found


@pytest.fixture(scope="module", params=["rising", "falling"])
def ideal_edges(request, tmp_path_factory):
    values = covering(RISING if request.param == "rising" else FALLING)
    return values, run_ideal(tmp_path_factory.mktemp(f"op_{request.param}"), values, required=("gneg_ratio",))


def test_ideal_band_edges_against_a_hand_calculation(ideal_edges):
    values, found = ideal_edges
    assert found["code"] == DESIGN["model"]["tt"]["bench_code"]
    for edge, (tune, ratio) in enumerate(hand_edges(values)):
        assert found[f"f_edge{edge}_ghz"] * 1e9 == pytest.approx(BAND_HZ[edge], abs=benches.SEARCH_LIMIT_HZ)
        # the oscillating tank runs a little off its linear resonance
        assert found[f"tune_edge{edge}_v"] == pytest.approx(tune, abs=0.01)
        assert found[f"gneg_edge{edge}_ms"] == pytest.approx(values["g_neg"] * 1e3, rel=1e-3)
        loss = values["g_loss"] + values["g_slope"] * found[f"tune_edge{edge}_v"]
        assert found[f"gtank_edge{edge}_ms"] == pytest.approx(loss * 1e3, rel=2e-3)
        assert found[f"gneg_ratio_edge{edge}"] == pytest.approx(ratio, rel=0.01)


def test_ideal_worse_edge(ideal_edges):
    values, found = ideal_edges
    worse = 1 if values["g_slope"] > 0 else 0
    hand = hand_edges(values)
    assert hand[worse][1] < hand[1 - worse][1]
    assert found["gneg_ratio"] == found[f"gneg_ratio_edge{worse}"]
    assert found["f0_ghz"] == found[f"f_edge{worse}_ghz"]
    assert (found["gneg_ms"], found["gtank_ms"]) == (found[f"gneg_edge{worse}_ms"], found[f"gtank_edge{worse}_ms"])


@pytest.mark.parametrize("share, passes", [(1.01, True), (0.99, False)])
def test_search_limit(tmp_path, ideal_edges, share, passes):
    # the deck's own limit set just above and just below the edge that the search left furthest off
    values, found = ideal_edges
    off = max(found["off_edge0_hz"], found["off_edge1_hz"])
    text = OP.read_text()
    check = f"if ($off0 <= {benches.SEARCH_LIMIT_HZ:g}) & ($off1 <= {benches.SEARCH_LIMIT_HZ:g})"
    assert text.count(check) == 1
    deck = tmp_path / "tb_op.spice"
    deck.write_text(text.replace(check, f"if ($off0 <= {off * share:.9g}) & ($off1 <= {off * share:.9g})"))
    again = run_ideal(tmp_path / "run", values, deck=deck)
    assert ("gneg_ratio" in again) == passes
    if not passes:
        assert "op: the search left a band edge past its limit" in (tmp_path / "run" / "bench.log").read_text()


def test_code_that_does_not_cover_has_no_figure(tmp_path):
    with pytest.raises(BenchError, match="gneg_ratio"):
        run_ideal(tmp_path, covering(NARROW, "narrow"), required=("gneg_ratio",))
    assert "op: no code covers the band" in (tmp_path / "bench.log").read_text()


def test_drawn_core_covers_at_the_datasheet_code(op_drawn_tt):
    # the datasheet's code at tt is where the search starts, and it covers
    sheet = yaml.safe_load((ROOT / "cace" / "vco2g44.yaml").read_text())
    assert op_drawn_tt["code"] == sheet["default_conditions"]["code"]["typical"]
    for edge, target in enumerate(BAND_HZ):
        assert op_drawn_tt[f"off_edge{edge}_hz"] <= benches.SEARCH_LIMIT_HZ
        assert op_drawn_tt[f"f_edge{edge}_ghz"] * 1e9 == pytest.approx(target, abs=benches.SEARCH_LIMIT_HZ)
        assert 0 < op_drawn_tt[f"tune_edge{edge}_v"] < 1


# The start-up row at ss_hot, where it is least, on the drawn core as
# sign-off simulates it, beside the figure that the op bench read before it
# searched the covering code: at code 1, above the band, at the Vtune ends.
# Figures of sign-off in the CI run of 3b2b81c; the least band-edge ratio
# lies 9% below the code-1 reading.
SS_HOT = {"code": 3, "gneg_ratio_edge0": 2.1520, "gneg_ratio_edge1": 2.1699,
          "end_code": 1, "gneg_ratio_end0": 2.3725, "gneg_ratio_end1": 2.9732}


@pytest.fixture(scope="module")
def op_drawn_ss_hot(tmp_path_factory):
    return op_runs.run_drawn("ss_hot", tmp_path_factory.mktemp("op_drawn_ss_hot"), required=("gneg_ratio",))


@pytest.mark.parametrize("figure", list(SS_HOT))
def test_ss_hot_band_edges_beside_code_1(op_drawn_ss_hot, figure):
    assert op_drawn_ss_hot[figure] == pytest.approx(SS_HOT[figure], rel=0.01)


def test_ss_hot_band_edges_below_code_1(op_drawn_ss_hot):
    assert op_drawn_ss_hot["gneg_ratio"] < 0.93 * worse_end(op_drawn_ss_hot)
    assert op_drawn_ss_hot["gneg_ratio"] >= limit("startup", "min")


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
