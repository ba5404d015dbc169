# ==============================================================================
# test_transient_benches.py  tune, amp and push benches
# ==============================================================================

import math
import tomllib
from pathlib import Path

import pytest

import op_runs
from gradetank import bench_run, benches, core_model, design as design_file, plan as plan_module, size, tables
from gradetank.bench_run import BenchError

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build"
CASES   = ROOT / "tests" / "cases"
DECKS   = BUILD / "xschem"
SPIRAL  = BUILD / "vco2g44" / "spiral.spice"
CORE    = BUILD / "vco2g44" / "vco2g44_core.composed.spice"
GM      = BUILD / "vco2g44" / "vco2g44_gm.extracted.spice"
IDEAL   = CASES / "ideal_core.spice"
HARD    = CASES / "hard_start_core.spice"
COIL    = CASES / "ideal_spiral.spice"
DESIGN  = tomllib.loads((ROOT / "designs" / "vco2g44" / "design.toml").read_text())
CONFIG  = tomllib.loads((ROOT / "signoff" / "vco2g44.toml").read_text())
LIMITS  = tomllib.loads((ROOT / "signoff" / "vco2g44.limits.toml").read_text())

# figures that each bench must print when its tank oscillates
FIGURES = {
    "tune": ("f_low_ghz", "f_high_ghz", "code", "kvco_mhz_per_v", "overlap_mhz"),
    "amp":  ("swing_vpp", "core_ma", "f_ghz", "start_ns"),
    "push": ("mhz_per_v",),
}

# the ideal tank: 9 nH, and 10 fF of the bench's load across the tank
INDUCTANCE_H = 9e-9
LOAD_F       = 10e-15
IBIAS_MA     = 0.025

# a tank at 2.4 GHz whose swing is 1.2 Vpp, Vtune and code without effect;
# its small g1 keeps the cubic's own frequency shift near 0.02%
FIXED = {"c_base": 0.4787e-12, "c_code": 0.0, "c_tune": 0.0, "g_one": 0.4e-3, "g_tune": 0.0,
         "g_three": 1.4815e-3, "i_core": 1.2e-3, "i_tune": 0.0}

# the same swing with a g1 that starts the tank within the start-up run
STRONG = dict(FIXED, g_one=1.5e-3, g_three=5.5556e-3)

# The covering code spans 2.380 to 2.500 GHz, and the code above it in
# frequency starts at 2.501 GHz, 1 MHz above. The tune bench starts at the
# code that design.toml gives the benches at tt.
START   = int(DESIGN["model"]["tt"]["bench_code"])
COVER_F = 0.48685e-12
STEP_F  = 0.04689e-12


def gap(cover):
    return {"c_base": COVER_F - cover * STEP_F, "c_code": STEP_F, "c_tune": 0.04653e-12, "g_one": 0.4e-3,
            "g_tune": 0.0, "g_three": 1.4815e-3, "i_core": 1.2e-3, "i_tune": 0.0}


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


def limit(row, bound):
    return next(item[bound] for item in LIMITS["spec"] if item["name"] == row)


def bench_entry(name):
    return next(item for item in CONFIG["bench"] if item["name"] == name)


def deck(name):
    path = DECKS / f"tb_{name}.spice"
    assert path.is_file(), f"{path} is missing; 'make netlist' builds it before the tests"
    return path


def run(name, folder, cells=None, includes=(SPIRAL,), extra=(), required=True):
    return bench_run.run(deck(name), corner("tt"), list(includes), folder, extra=extra, cells=cells,
                         may_fail=bench_entry(name).get("may_fail", ()),
                         required=FIGURES[name] if required else ())


def ideal(name, folder, values, required=True, core=IDEAL):
    extra = [f".param {key} = {value:.6g}" for key, value in values.items()]
    cells = {cell: core for cell in ("vco2g44_gm", "vco2g44_tank", "vco2g44_bias")}
    return run(name, folder, cells=cells, includes=(COIL,), extra=extra, required=required)


def resonance_ghz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE_H * (capacitance + LOAD_F))) / 1e9


def capacitance_f(ghz):
    """The tank capacitance, the bench's load left out, that resonates at ghz."""
    return 1 / ((2 * math.pi * ghz * 1e9) ** 2 * INDUCTANCE_H) - LOAD_F


# codes 1.2% apart in frequency that each tune over 7%, so that three codes
# cover the band and the one whose low end is at 2.360 GHz has the widest
# margin, 40 MHz below and 42 MHz above the band
LADDER_STEP = 1.012
LADDER_LOW  = 2.360
LADDER_TUNE = 1.07


def ladder(best):
    low = capacitance_f(LADDER_LOW) + LOAD_F
    step = low * (LADDER_STEP ** 2 - 1)
    return dict(FIXED, c_base=low - LOAD_F - best * step, c_code=step, c_tune=low * (1 - 1 / LADDER_TUNE ** 2))


def ladder_edges(values, code):
    capacitance = values["c_base"] + code * values["c_code"]
    return resonance_ghz(capacitance), resonance_ghz(capacitance - values["c_tune"])


# the peak of FIXED falling by ratio over two cycles, under a linear loss
def decaying(ratio):
    period = 1 / (resonance_ghz(FIXED["c_base"]) * 1e9)
    return dict(FIXED, g_one=(FIXED["c_base"] + LOAD_F) * math.log(ratio) / period, g_three=0.0)


# The kicked runs refuse a tank whose peak falls over the two cycles between
# their window's first and last by more than the long form's 0.7 over four.
DECAY = benches.SUSTAINED ** ((benches.KICKED_CYCLES - 1) / 4)


# a quintic loss whose describing function crosses zero at peaks of low and
# high volts, for hard_start_core.spice
def hard_start(low, high, g_one=0.2e-3):
    g_five = g_one / (5 / 8 * low ** 2 * high ** 2)
    return {"c_base": FIXED["c_base"], "g_one": g_one, "g_three": 5 / 6 * g_five * (low ** 2 + high ** 2),
            "g_five": g_five, "i_core": 1.2e-3}


# the cubic of STRONG's 1.2 Vpp with a g1 that reaches 0.9 of the peak from
# the bench's small kick in about ns: ln(4.26 / a) C / g1, a the square of the
# kick's share of the peak, near 0.01
def slow_start(ns):
    g_one = math.log(4.26 / 0.0093 ** 2) * (STRONG["c_base"] + LOAD_F) / (ns * 1e-9)
    return dict(STRONG, g_one=g_one, g_three=4 * g_one / (3 * 0.6 ** 2))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The three benches at tt on the drawn core. The composed netlist comes
    first, so the bench's own core is ignored."""
    assert CORE.is_file(), f"{CORE} is missing; 'make core-netlist' writes it before the tests"
    folder = tmp_path_factory.mktemp("drawn")
    return {name: run(name, folder / name, includes=(CORE, SPIRAL)) for name in FIGURES}


@pytest.fixture(scope="module")
def op_drawn(tmp_path_factory):
    """The op bench at the transient benches' code, its bank sources set to it,
    up to its band-edge search, which these tests do not read."""
    folder = tmp_path_factory.mktemp("op")
    code = int(DESIGN["model"]["tt"]["bench_code"])
    lines = []
    for line in op_runs.ends_only(deck("op"), folder).read_text().splitlines():
        for bit in range(DESIGN["bank"]["bits"]):
            if line.startswith(f"VB{bit} "):
                line = f"VB{bit} B{bit} 0 " + ("{vdd}" if code >> bit & 1 else "0")
        lines.append(line)
    path = folder / "tb_op_code.spice"
    path.write_text("\n".join(lines) + "\n")
    return bench_run.run(path, corner("tt"), [CORE, SPIRAL], folder / "run", cells={"vco2g44_gm": GM})


@pytest.fixture(scope="module")
def model():
    """The model as the benches see the design, without the allowances."""
    plan = plan_module.load(ROOT / "plans" / "vco2g44.toml")
    context = next(item for item in size.contexts_of(plan, BUILD / "tables") if item.corner.name == "tt")
    sizes = core_model.sizes_from_design(DESIGN)
    point = core_model.operating_point(sizes, context, core_model.tail_current(sizes, context))
    return core_model.large_bench_view(sizes, context, point)


# ------------------------------------------------------------------------------
# Ideal tank
# ------------------------------------------------------------------------------

def test_tune_on_an_ideal_tank(tmp_path):
    found = ideal("tune", tmp_path, FIXED, required=False)
    expected = resonance_ghz(FIXED["c_base"])
    assert found["f_low_ghz"] == pytest.approx(expected, rel=0.002)
    assert found["f_high_ghz"] == pytest.approx(expected, rel=0.002)


def test_ideal_tank_covers_no_band(tmp_path):
    # one frequency at every code and Vtune: the band is covered by no code
    found = ideal("tune", tmp_path, FIXED, required=False)
    assert found["code"] == -1
    assert found["f_low_ghz"] > limit("coverage_low", "max") or found["f_high_ghz"] < limit("coverage_high", "min")


@pytest.mark.parametrize("gap_mhz", [1.0, -1.0])
def test_codes_that_miss_overlapping(tmp_path, gap_mhz):
    # the code above the covering one starts 1 MHz above its top, or 1 MHz below it
    values = gap(START)
    cover = values["c_base"] + START * values["c_code"]
    top = resonance_ghz(cover - values["c_tune"])
    start = top + gap_mhz / 1000
    values["c_code"] = cover - (1 / ((2 * math.pi * start * 1e9) ** 2 * INDUCTANCE_H) - LOAD_F)
    values["c_base"] = cover - START * values["c_code"]
    found = ideal("tune", tmp_path, values)
    assert found["code"] == START
    assert found["overlap_mhz"] == pytest.approx(-gap_mhz, abs=0.3)


def test_search_from_a_code_below_the_band(tmp_path):
    # two codes below the covering one, which lie four times as far apart
    # as the design's
    found = ideal("tune", tmp_path, gap(START - 2))
    assert found["code"] == START - 2
    assert found["f_low_ghz"] == pytest.approx(2.380, rel=0.002)
    assert found["f_high_ghz"] == pytest.approx(2.500, rel=0.002)


@pytest.mark.parametrize("sense", [1, -1])
def test_amp_picks_the_worse_edge(tmp_path, sense):
    # the swing falls and the current rises toward one Vtune end, then the other
    values = dict(STRONG, g_one=1.5e-3 if sense > 0 else 1.0e-3, g_tune=-0.5e-3 * sense,
                  i_tune=0.2e-3 * sense, i_core=1.2e-3 if sense > 0 else 1.4e-3)
    found = ideal("amp", tmp_path, values)
    edges = [found["swing_edge0_vpp"], found["swing_edge1_vpp"]]
    currents = [found["core_edge0_ma"], found["core_edge1_ma"]]
    assert abs(edges[0] - edges[1]) > 0.1
    assert found["swing_vpp"] == min(edges)
    assert found["core_ma"] == max(currents)
    worse = 1 if sense > 0 else 0
    assert edges[worse] == min(edges)
    assert found["f_ghz"] == found[f"f_edge{worse}_ghz"]


def test_amp_swing_and_current_by_hand(tmp_path):
    # cubic: peak sqrt(4 g1 / (3 g3)) of the differential voltage
    found = ideal("amp", tmp_path, STRONG)
    peak = math.sqrt(4 * STRONG["g_one"] / (3 * STRONG["g_three"]))
    assert found["swing_vpp"] == pytest.approx(2 * peak, rel=0.03)
    assert found["core_ma"] == pytest.approx(STRONG["i_core"] * 1e3 + IBIAS_MA, rel=0.01)
    # from 1% of the swing, at 2 C / g1 a neper
    growth_ns = 2 * (STRONG["c_base"] + LOAD_F) / STRONG["g_one"] * 1e9
    assert 2 * growth_ns < found["start_ns"] < 8 * growth_ns


@pytest.mark.parametrize("offset", [-1, 0, 1, 2])
def test_search_finds_the_widest_margin(tmp_path, offset):
    # best code above, at, below and two below the first code in frequency
    best = START + offset
    values = ladder(best)
    low, high = limit("coverage_low", "max"), limit("coverage_high", "min")
    margins = {}
    for code in range(2 ** DESIGN["bank"]["bits"]):
        f_low, f_high = ladder_edges(values, code)
        margins[code] = min(low - f_low, f_high - high)
    assert max(margins, key=margins.get) == best
    found = ideal("tune", tmp_path, values)
    assert found["code"] == best
    f_low, f_high = ladder_edges(values, best)
    assert found["f_low_ghz"] == pytest.approx(f_low, rel=0.002)
    assert found["f_high_ghz"] == pytest.approx(f_high, rel=0.002)


def test_tank_slower_than_the_model(tmp_path):
    # 2.0 GHz, a period 15% longer than the model's at the first code, so
    # the short window misses its last crossing and the run is made again
    values = dict(FIXED, c_base=capacitance_f(2.0))
    found = ideal("tune", tmp_path, values, required=False)
    assert found["f_low_ghz"] == pytest.approx(2.0, rel=0.002)
    assert found["f_high_ghz"] == pytest.approx(2.0, rel=0.002)


@pytest.mark.parametrize("scale", [1 / 3, 2])
def test_amp_swing_far_from_the_kick(tmp_path, scale):
    # a third of the kick's swing, then twice it
    values = dict(STRONG, g_three=STRONG["g_three"] / scale ** 2)
    found = ideal("amp", tmp_path, values)
    peak = math.sqrt(4 * values["g_one"] / (3 * values["g_three"]))
    assert found["swing_edge0_vpp"] == pytest.approx(2 * peak, rel=0.03)
    assert found["swing_edge1_vpp"] == pytest.approx(2 * peak, rel=0.03)


def test_kick_that_misses_is_run_again(tmp_path):
    # twice STRONG's swing: every run whose first cycle misses its steady
    # peak by more than the limit after the long settle is followed by
    # another, and the last run meets it
    values = dict(STRONG, g_three=STRONG["g_three"] / 4)
    ideal("amp", tmp_path, values)
    peaks = {}
    misses = []
    for line in (tmp_path / "bench.log").read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("late", "first") and words[1] == "=":
            peaks[words[0]] = float(words[2])
            if words[0] == "first":
                misses.append(peaks["late"] / peaks["first"] - 1)
    assert abs(misses[0]) > benches.FIRST_MISS
    assert all(index < len(misses) - 1 for index, miss in enumerate(misses) if abs(miss) > benches.FIRST_MISS)
    assert abs(misses[-1]) <= benches.FIRST_MISS


def test_start_up_inside_the_run(tmp_path):
    found = ideal("amp", tmp_path, slow_start(0.8 * benches.STARTUP_NS))
    assert found["start_ns"] == pytest.approx(0.8 * benches.STARTUP_NS, rel=0.15)


def test_start_up_past_the_run_fails(tmp_path):
    # the start-up run stops at 9 ns below 0.9 of the peak, so edge 0 takes
    # the swing of its tail and reads as not oscillating
    found = ideal("amp", tmp_path, slow_start(1.2 * benches.STARTUP_NS), required=False)
    assert "start_ns" not in found and "f_ghz" not in found
    assert found["swing_edge0_vpp"] < 0.9 * found["swing_edge1_vpp"]
    assert found["swing_vpp"] == found["swing_edge0_vpp"]


def test_model_frequencies_garbled_fail():
    for key, value in (("f_high_ghz", DESIGN["model"]["tt"]["f_high_ghz"][:-1]),
                       ("f_low_ghz", [0.0] + DESIGN["model"]["tt"]["f_low_ghz"][1:])):
        design = dict(DESIGN, model=dict(DESIGN["model"], tt=dict(DESIGN["model"]["tt"], **{key: value})))
        for text in (benches.tune_text, benches.amp_text):
            with pytest.raises(design_file.DesignError, match="f_low_ghz and f_high_ghz"):
                text(design)


# ------------------------------------------------------------------------------
# Cores that cannot oscillate
# ------------------------------------------------------------------------------

def test_tank_decaying_just_past_the_limit_fails(tmp_path):
    with pytest.raises(BenchError, match="printed no figure"):
        ideal("tune", tmp_path, decaying(DECAY - 0.02), required=False)
    assert "no code oscillates" in (tmp_path / "bench.log").read_text()


def test_tank_decaying_just_inside_the_limit_reads(tmp_path):
    found = ideal("tune", tmp_path, decaying(DECAY + 0.02), required=False)
    assert found["f_low_ghz"] == pytest.approx(resonance_ghz(FIXED["c_base"]), rel=0.002)


def test_tank_that_starts_only_when_kicked_fails_swing(tmp_path):
    # the kicked runs hold 1.2 Vpp, and the small kick dies away
    found = ideal("amp", tmp_path, hard_start(0.3, 0.6), required=False, core=HARD)
    assert found["swing_edge1_vpp"] == pytest.approx(1.2, rel=0.05)
    assert found["swing_vpp"] < limit("swing", "min")
    assert "start_ns" not in found and "f_ghz" not in found


def test_core_without_cross_pair_prints_no_coverage(tmp_path):
    with pytest.raises(BenchError, match="printed no figure"):
        run("tune", tmp_path, includes=(CASES / "gm_without_cross_pair.spice", SPIRAL), required=False)
    assert "no code oscillates" in (tmp_path / "bench.log").read_text()


def test_core_without_cross_pair_fails_swing(tmp_path):
    found = run("amp", tmp_path, includes=(CASES / "gm_without_cross_pair.spice", SPIRAL), required=False)
    assert found["swing_vpp"] < 0.01
    assert found["swing_vpp"] < limit("swing", "min")
    assert "f_ghz" not in found and "start_ns" not in found


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="printed no f_ghz, start_ns"):
        run("amp", tmp_path, includes=(CASES / "gm_without_cross_pair.spice", SPIRAL))


def test_failed_measure_outside_may_fail_fails(tmp_path):
    path = tmp_path / "bench.spice"
    path.write_text("* a crossing that never comes\nv1 a 0 1\nr1 a 0 1\n.control\ntran 1n 10n\n"
                    "let ta = -1\nmeas tran ta when v(a)=5 rise=1\necho reached = 1\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        bench_run.run(path, corner("tt"), [], tmp_path / "strict")
    assert bench_run.run(path, corner("tt"), [], tmp_path / "listed", may_fail=("ta",)) == {"reached": 1.0}


@pytest.mark.parametrize("line", ["Error: measure  ta  when(WHEN) : out of interval",
                                  "Error: measure  tb  when(WHEN) : out of interval"])
def test_failed_measure_is_read_by_name(line):
    assert bench_run.failed_measure(line, ("ta", "tb"))
    assert not bench_run.failed_measure(line, ("ts",))
    assert not bench_run.failed_measure("Error: RHS invalid", ("ta", "tb"))


# ------------------------------------------------------------------------------
# The design at tt, extracted gm cell
# ------------------------------------------------------------------------------

def test_benches_print_every_figure(drawn):
    for name, figures in FIGURES.items():
        for figure in figures:
            assert figure in drawn[name]


def test_tune_code_covers(drawn):
    tune = drawn["tune"]
    assert 0 <= tune["code"] < 2 ** DESIGN["bank"]["bits"]
    assert tune["f_low_ghz"] < tune["f_high_ghz"]
    assert tune["kvco_mhz_per_v"] == pytest.approx((tune["f_high_ghz"] - tune["f_low_ghz"]) * 1000, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:model:core_current")
def test_amp_current_against_the_op_bench(drawn, op_drawn):
    assert drawn["amp"]["core_ma"] == pytest.approx(op_drawn["core_dc_ma"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:model:swing")
def test_amp_swing_against_the_tank(drawn, op_drawn):
    # (4/pi) I R_p at Vtune 0 with the tail current that flows in oscillation
    tail_a = (drawn["amp"]["core_edge0_ma"] - IBIAS_MA) * 1e-3
    expected = 4 / math.pi * tail_a / (op_drawn["gtank_end0_ms"] * 1e-3)
    assert drawn["amp"]["swing_edge0_vpp"] == pytest.approx(expected, rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:model:tune_edges")
@pytest.mark.parametrize("edge, figure", [(0, "f_low_ghz"), (1, "f_high_ghz")])
def test_tune_edges_against_the_model(drawn, model, edge, figure):
    code = int(drawn["tune"]["code"])
    assert drawn["tune"][figure] == pytest.approx(model["f_ghz"][code][edge], rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:model:swing")
def test_amp_swing_against_the_model(drawn, model):
    code = int(DESIGN["model"]["tt"]["bench_code"])
    assert drawn["amp"]["swing_vpp"] == pytest.approx(min(model["swing_vpp"][code]), rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:model:core_current")
def test_amp_current_against_the_model(drawn):
    assert drawn["amp"]["core_ma"] == pytest.approx(DESIGN["model"]["tt"]["core_ma"], rel=0.05)
