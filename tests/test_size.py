# ==============================================================================
# test_size.py  tests of the plan, the core model and the sizing
# ==============================================================================

import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gradetank import core_model, plan as plan_module, size, spiral, tables
from gradetank.core_model import ModelError
from gradetank.plan import PlanError

ROOT      = Path(__file__).resolve().parents[1]
PLAN      = ROOT / "plans" / "vco2g44.toml"
CASES     = ROOT / "tests" / "cases"
BUILT     = ROOT / "build" / "tables"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DESIGN    = tomllib.loads((ROOT / "designs" / "vco2g44" / "design.toml").read_text())


@pytest.fixture(scope="module")
def plan():
    return plan_module.load(PLAN)


@pytest.fixture(scope="module")
def contexts(plan):
    for corner in plan.corners:
        assert (BUILT / f"{corner.name}.npz").is_file(), "'make tables' builds the tables before the tests"
    return {context.corner.name: context for context in size.contexts_of(plan, BUILT)}


@pytest.fixture(scope="module")
def sizes():
    return core_model.sizes_from_design(DESIGN)


# ------------------------------------------------------------------------------
# Tank against an ngspice AC run of kit devices and the spiral subcircuit
# ------------------------------------------------------------------------------

def tank_deck(plan, sizes, corner, code, vtune, centre, device_f):
    vdd = plan.conditions["vdd_v"]
    lines = ["* passive tank of the sized design, differential drive", *tables.model_lines(corner),
             f".temp {corner.temp:g}", spiral.spiral_subcircuit(sizes.spiral),
             f"vdd vdd 0 {vdd:g}", f"vtune vt 0 {vtune:g}", "xl outp outn vdd 0 vco2g44_spiral"]
    for side in ("outp", "outn"):
        for index in range(sizes.varactor_count):
            lines.append(f"xv{side}{index} {side} vt 0 {tables.VARACTOR} w={sizes.varactor_w_um:g} "
                         f"l={sizes.varactor_l_um:g}")
        lines.append(f"cload{side} {side} 0 {plan.conditions['load_ff']:g}f")
        lines.append(f"cdevice{side} {side} 0 {2 * device_f:.6g}")
    for bit in range(core_model.BITS):
        width, on = sizes.switch_um * 2 ** bit, bool(code >> bit & 1)
        for unit in range(2 ** bit):
            lines += [f"xma{bit}u{unit} outp a{bit} {tables.MIM} w={sizes.mim_w_um:g} l={sizes.mim_l_um:g}",
                      f"xmb{bit}u{unit} outn b{bit} {tables.MIM} w={sizes.mim_w_um:g} l={sizes.mim_l_um:g}"]
        lines += [
            tables.device(f"xs{bit}", f"a{bit} g{bit} b{bit} 0", tables.NFET, tables.SWITCH_L_UM, width),
            tables.device(f"xda{bit}", f"a{bit} g{bit} 0 0", tables.NFET, tables.SWITCH_L_UM,
                          width * tables.PULLDOWN_RATIO),
            tables.device(f"xdb{bit}", f"b{bit} g{bit} 0 0", tables.NFET, tables.SWITCH_L_UM,
                          width * tables.PULLDOWN_RATIO),
            tables.device(f"xua{bit}", f"a{bit} g{bit} vdd vdd", tables.PFET, tables.PULLUP_L_UM,
                          width * tables.PULLUP_RATIO),
            tables.device(f"xub{bit}", f"b{bit} g{bit} vdd vdd", tables.PFET, tables.PULLUP_L_UM,
                          width * tables.PULLUP_RATIO),
            f"vg{bit} g{bit} 0 {vdd if on else 0:g}",
        ]
    lines += ["iin 0 outp dc 0 ac 1", "iout outn 0 dc 0 ac 1",
              ".control", f"ac lin 801 {0.8 * centre:.6g} {1.2 * centre:.6g}", "let y = 1 / (v(outp) - v(outn))",
              "wrdata y.txt real(y) imag(y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice_resonance(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "tank.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "tank.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rows = np.loadtxt(folder / "y.txt", ndmin=2)
    frequency, conductance, susceptance = rows[:, 0], rows[:, 1], rows[:, 3]
    crossing = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    assert len(crossing) == 1, "the tank should cross resonance once in the sweep"
    k = crossing[0]
    fraction = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    return (frequency[k] + fraction * (frequency[k + 1] - frequency[k]),
            conductance[k] + fraction * (conductance[k + 1] - conductance[k]))


class NoTankTerms:
    def added(self, count, mim, held):
        return {"c_open_f": 0.0, "c_closed_f": 0.0}


class SchematicTank:
    """The fits with the tank and the core as their schematics."""
    tank = NoTankTerms()
    core_c_diff_ff = 0.0

    def __init__(self, fits):
        self.fits = fits

    def gm(self, cross_fingers, aux_fingers):
        return self.fits.gm(cross_fingers, aux_fingers)


# An earlier sized design with a bank of 21.955 um MIM units, whose far codes
# the model misses (listed miss gradetank:case:bank_far_codes)
LARGE_BANK = core_model.Sizes(spiral=spiral.Spiral(393.01, 8.585, 3.875, 4, 8.585, 21.045, 16), cross_fingers=24,
                              aux_fingers=8, varactor_w_um=2.0, varactor_l_um=0.35, varactor_count=44,
                              mim_w_um=21.955, mim_l_um=21.955, switch_um=8.0, mirror_ratio=53, vb_v=0.29)


# The active devices enter both sides as the model's differential
# capacitance, an ideal capacitor here; code 0 resonates in the band, and the
# codes with bits on below it.
@pytest.mark.parametrize("bank, name, code, tune_index", [
    ("design", "tt", 0, 0), ("design", "tt", 3, 0), ("design", "ss_hot", 5, 1), ("large", "tt", 3, 0),
    ("large", "tt", 7, 0), ("large", "ss_hot", 5, 1),
])
def test_tank_against_ngspice(tmp_path, plan, contexts, sizes, bank, name, code, tune_index):
    if bank == "large":
        sizes = LARGE_BANK
    # the tank's schematic in both, so the drawn tank's terms are left out
    context = replace(contexts[name], parasitics=SchematicTank(contexts[name].parasitics), cache={})
    vtune = (plan.conditions["vtune_min_v"], plan.conditions["vtune_max_v"])[tune_index]
    point = core_model.operating_point(sizes, context, sizes.mirror_ratio * plan.conditions["ibias_ua"] * 1e-6)
    device_f = (core_model.fixed_capacitance(sizes, context, point, allowances=False)
                - core_model.fixed_capacitance(sizes, context, None))
    model = core_model.tanks(sizes, context, [core_model.tank_elements(sizes, context, point, 0.0, allowances=False)],
                             allowances=False)[0]
    centre = model["frequency"][code, tune_index]
    deck = tank_deck(plan, sizes, context.corner, code, vtune, centre, device_f)
    frequency, conductance = ngspice_resonance(tmp_path, deck)
    assert centre == pytest.approx(frequency, rel=0.01)
    assert model["g_tank"][code, tune_index] == pytest.approx(conductance, rel=0.05)


# ------------------------------------------------------------------------------
# Constraints, just inside and just past each margin
# ------------------------------------------------------------------------------

def figures(**changes):
    item = {"coverage_margin_mhz": 10.0, "tolerance_margin_mhz": 5.0, "startup_ratio": 3.0, "swing_vpp": 1.0, "pn_dbc": -112.0,
            "core_ma": 1.3, "tail_margin_mv": 150.0, "v_ibias_v": 0.65, "f_low_ghz": [2.3] * 8,
            "f_high_ghz": [2.6] * 8}
    item.update(changes)
    return item


def corners_with(plan, **changes):
    """Every corner met, and tt changed."""
    found = {corner.name: figures() for corner in plan.corners}
    found["tt"] = figures(**changes)
    return found


@pytest.mark.parametrize("key, inside, past, constraint", [
    ("coverage_margin_mhz", 0.001, -0.001, "coverage at tt"),
    ("tolerance_margin_mhz", 0.001, -0.001, "coverage under the tolerance at tt"),
    ("startup_ratio", 2.2001, 2.1999, "start-up at tt"),
    ("swing_vpp", 0.7001, 0.6999, "swing at tt"),
    ("pn_dbc", -109.001, -108.999, "phase noise at tt"),
    ("core_ma", 1.3099, 1.3101, "current at tt"),
    ("tail_margin_mv", 50.01, 49.99, "tail saturation at tt"),
    ("v_ibias_v", 0.7499, 0.7501, "V(IBIAS) at tt"),
])
def test_constraint_just_inside_and_past(plan, sizes, key, inside, past, constraint):
    met = size.violations(plan, corners_with(plan, **{key: inside}), sizes)
    missed = size.violations(plan, corners_with(plan, **{key: past}), sizes)
    assert met[constraint] == 0
    assert missed[constraint] > 0


def test_area_just_inside_and_past(plan, sizes):
    # outer (outer + 80) = 220000 um2 at outer = 430.5 um
    edge = (-80 + math.sqrt(80 ** 2 + 4 * 220000)) / 2
    inside = replace(sizes, spiral=replace(sizes.spiral, outer_um=round(edge - 0.01, 3)))
    past = replace(sizes, spiral=replace(sizes.spiral, outer_um=round(edge + 0.01, 3)))
    assert size.violations(plan, corners_with(plan), inside)["area"] == 0
    assert size.violations(plan, corners_with(plan), past)["area"] > 0


def test_spiral_outside_the_sizing_range_is_a_shortfall(plan, sizes):
    hollow = replace(sizes, spiral=spiral.Spiral(450.0, 4.0, 1.6, 2, 4.0, 10.0, 16))
    assert size.violations(plan, corners_with(plan), hollow)["spiral sizing range"] > 0
    assert "spiral sizing range" not in size.violations(plan, corners_with(plan), sizes)


def test_process_point_by_hand(plan):
    # halfway between 2.0 and 2.2 GHz at fixed L: 1 / sqrt(0.5 / 2.0^2 + 0.5 / 2.2^2) = 2.09286 GHz
    start = figures(f_low_ghz=[2.0] * 8, f_high_ghz=[2.0] * 8)
    end = figures(f_low_ghz=[2.2] * 8, f_high_ghz=[2.2] * 8)
    found = {}
    for name in ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        found[name] = start if name.startswith("tt") else end
    margins = size.process_points(plan, found)
    edge = plan.margins["band_edge_mhz"]
    expected = min(2400 - edge - 2092.86, 2092.86 - 2483.5 - edge)
    assert margins["tt_cold-ss_cold at 0.5"][0] == pytest.approx(expected, abs=0.1)
    # 5% more capacitance: 2092.86 / sqrt(1.05) = 2042.43 MHz, 5% less: 2147.25 MHz
    under = min(min(2400 - edge - 2042.43, 2042.43 - 2483.5 - edge), min(2400 - edge - 2147.25, 2147.25 - 2483.5 - edge))
    assert margins["tt_cold-ss_cold at 0.5"][1] == pytest.approx(under, abs=0.1)
    assert len(margins) == 12


# ------------------------------------------------------------------------------
# Picks, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_covering_code_in_both_orders(plan, order):
    low = np.array([2.30e9, 2.34e9])[list(order)]
    high = np.array([2.60e9, 2.55e9])[list(order)]
    code, margin = core_model.covering_code(plan, low, high)
    # the first pair leaves min(2.36 - 2.30, 2.60 - 2.5235) = 60 MHz, the second 20 MHz
    assert code == order.index(0)
    assert margin == pytest.approx(60e6, rel=1e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_binding_in_both_orders(order):
    missed = {"a": 0.2, "b": 0.5}
    assert size.binding({key: missed[key] for key in order}) == "b"


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_fom_in_both_orders(order):
    values = {"tt": {"fom_dbc": -178.0}, "ss_hot": {"fom_dbc": -175.5}}
    assert size.worst_fom({key: values[key] for key in order}) == -175.5


# ------------------------------------------------------------------------------
# Plans, limits and tables that cannot be read
# ------------------------------------------------------------------------------

def write_plan(folder, change=None, drop=None):
    text = PLAN.read_text().replace('limits = "../signoff/vco2g44.limits.toml"',
                                     f'limits = "{ROOT / "signoff" / "vco2g44.limits.toml"}"')
    if change:
        text = text.replace(*change)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    path = folder / "plan.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, drop, word", [
    (None, "startup_ratio", "margins.startup_ratio"),
    (("startup_ratio      = 2.2", "startup_ratio      = 1.9"), None, "looser than the limits"),
    (("phase_noise_dbc    = -109.0", "phase_noise_dbc    = -105.0"), None, "looser than the limits"),
    (("vdd_v          = 1.0", "vdd_v          = 1.1"), None, "runs at 1 V"),
    (("[margins]", "[margins"), None, "plan.toml"),
    (None, "name", "'name'"),
])
def test_bad_plan_fails(tmp_path, change, drop, word):
    with pytest.raises(PlanError, match=word):
        plan_module.load(write_plan(tmp_path, change, drop))


def test_missing_plan_fails(tmp_path):
    with pytest.raises(PlanError, match="No such file"):
        plan_module.load(tmp_path / "none.toml")


def test_truncated_plan_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(PLAN.read_text()[:300])
    with pytest.raises(PlanError):
        plan_module.load(path)


@pytest.mark.parametrize("text, word", [
    (None, "No such file"), ("[[spec]\n", "limits"), ("[[spec]]\nname = 'startup'\nmin = 2\n", "no row"),
    ("[[spec]]\nname = 'startup'\nmax = 2\n", "has no min bound"),
])
def test_bad_limits_fail(tmp_path, text, word):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlanError, match=word):
        plan_module.read_limits(path)


def test_missing_table_fails(tmp_path, plan):
    with pytest.raises(tables.TableError, match="is missing"):
        size.contexts_of(plan, tmp_path)


def test_garbled_table_fails(tmp_path, plan):
    for corner in plan.corners:
        shutil.copy(BUILT / f"{corner.name}.npz", tmp_path / f"{corner.name}.npz")
    (tmp_path / "ss_hot.npz").write_bytes(b"PK\x03\x04 garbled" * 50)
    with pytest.raises(tables.TableError, match="unreadable"):
        size.contexts_of(plan, tmp_path)


def test_design_without_model_sizes_fails():
    with pytest.raises(ModelError, match="lacks a size"):
        core_model.sizes_from_design({"bias": {}, "spiral": DESIGN["spiral"]})


# ------------------------------------------------------------------------------
# Whole sizing runs
# ------------------------------------------------------------------------------

def test_snap_holds_the_grid_and_integers():
    vector = [333.3333, 8.0012, 2.0026, 3.4, 4.6, 1.2, 2.7, 0.2, 17.4, 4.3021, 1.6, 0.2026]
    snapped = size.snap(vector)
    assert snapped[0] == 333.335 and snapped[1] == 8.0 and snapped[2] == 2.005
    assert snapped[3] == 3 and snapped[4] == 5 and snapped[8] == 17 and snapped[11] == 0.205
    assert size.sizes_of(vector).cross_fingers == 40


def test_design_text_reads_back(plan, contexts, sizes):
    found = {name: core_model.corner_figures(sizes, context, report=True) for name, context in contexts.items()}
    text = size.design_text(plan, sizes, found, "gradetank size plans/vco2g44.toml")
    assert core_model.sizes_from_design(tomllib.loads(text)) == sizes


def test_committed_design_meets_the_margins(plan, contexts, sizes):
    found = {name: core_model.corner_figures(sizes, context) for name, context in contexts.items()}
    assert {name: value for name, value in size.violations(plan, found, sizes).items() if value > 0} == {}


def test_unreachable_plan_names_the_current():
    with pytest.raises(size.SizingError, match="binding constraint is current"):
        size.size(plan_module.load(CASES / "plan_0p3ma.toml"), BUILT)


def test_vector_of_a_design_reads_back(sizes):
    found = size.sizes_of(size.vector_of(sizes), sizes.mirror_ratio)
    assert found == sizes


@pytest.mark.parametrize("change, word", [({"cross_fingers": 12}, "cross_groups"), ({"varactor_w_um": 4.0}, "does not"),
                                          ({"vb_v": 0.5}, "vb_v")])
def test_start_design_outside_the_search_fails(sizes, change, word):
    with pytest.raises(size.SizingError, match=word):
        size.vector_of(replace(sizes, **change))


def tolerance_plan(folder, tolerance):
    text = (CASES / "plan_tolerance.toml").read_text()
    text = text.replace("capacitance_tolerance = 0.05", f"capacitance_tolerance = {tolerance:g}")
    path = folder / "plan_tolerance.toml"
    path.write_text(text.replace('limits = "../../signoff/vco2g44.limits.toml"',
                                 f'limits = "{ROOT / "signoff" / "vco2g44.limits.toml"}"').replace(
        'parasitics = "../../designs/vco2g44/parasitics.toml"',
        f'parasitics = "{ROOT / "designs" / "vco2g44" / "parasitics.toml"}"'))
    return plan_module.load(path)


def test_bank_that_reaches_the_band_only_at_nominal_capacitance(tmp_path):
    with pytest.raises(size.SizingError, match="binding constraint is coverage under the tolerance at ff_hot"):
        size.size(tolerance_plan(tmp_path, 0.05), BUILT)


def test_same_plan_without_the_tolerance_sizes(tmp_path):
    found_sizes, found, fom, count = size.size(tolerance_plan(tmp_path, 0.0), BUILT)
    assert (found_sizes.varactor_count, found_sizes.mim_w_um) == (29, 4.25)
    for item in found.values():
        assert item["coverage_margin_mhz"] >= 0 and item["tolerance_margin_mhz"] == item["coverage_margin_mhz"]


@pytest.mark.parametrize("ranges, word", [("spacing_um = [1.0, 2.0]", "outside the search"),
                                          ("varactor_w_um = [4.0, 4.5]", "no table size"),
                                          ("width = [5.0, 5.0]", "names no variable")])
def test_bad_ranges_fail(tmp_path, ranges, word):
    text = PLAN.read_text().replace('limits = "../signoff/vco2g44.limits.toml"',
                                    f'limits = "{ROOT / "signoff" / "vco2g44.limits.toml"}"').replace(
        'parasitics = "../designs/vco2g44/parasitics.toml"',
        f'parasitics = "{ROOT / "designs" / "vco2g44" / "parasitics.toml"}"')
    # the plan's own ranges give way to the case's
    text, found = re.subn(r"(?ms)^\[ranges\]\n.*?(?=^#|^\[)", "", text)
    assert found == 1
    path = tmp_path / "plan.toml"
    path.write_text(text + "\n[ranges]\n" + ranges + "\n")
    with pytest.raises(size.SizingError, match=word):
        size.bounds_of(plan_module.load(path))


@pytest.mark.parametrize("ranges", ["vb_v = [0.3, 0.2]", "vb_v = 0.2", "vb_v = [0.2, \"x\"]"])
def test_garbled_ranges_fail(tmp_path, ranges):
    with pytest.raises(PlanError, match="ranges"):
        plan_module.load(write_plan(tmp_path, change=("[fixed]", f"[ranges]\n{ranges}\n\n[fixed]")))


def test_plan_sizes_from_a_cold_start(plan):
    size.size(plan, BUILT)


def test_plan_for_another_band_sizes(plan, sizes):
    # started from the design of plans/vco2g44.toml, as a team moves a sized
    # block to another band
    other = plan_module.load(CASES / "plan_2g3.toml")
    found_sizes, found, fom, count = size.size(other, BUILT, start=sizes)
    assert count > 1000 and fom < -170
    for item in found.values():
        assert item["coverage_margin_mhz"] >= 0
        low, high = item["f_low_ghz"][item["code"]], item["f_high_ghz"][item["code"]]
        assert low <= 2.300 - 0.040 and high >= 2.3835 + 0.040


# ------------------------------------------------------------------------------
# Model figures against hand calculations and second runs
# ------------------------------------------------------------------------------

def test_large_signal_average_by_hand():
    # for C(V) = V^2 the weight (2/pi) sin^2 t gives V0^2 + a^2 / 4
    grid = np.linspace(-2.0, 2.0, 4001)
    curve = (grid, grid ** 2, np.zeros_like(grid))
    c_eff, _ = core_model.varactor_admittance(curve, 0.5, 0.4, 2)
    assert float(c_eff) == pytest.approx(0.25 + 0.04, rel=1e-3)


def test_phase_noise_by_hand(plan):
    point = {"gm": 10e-3, "tail_a": 1.3e-3, "tail_gm": 20e-3}
    leeson, isf, tail = core_model.phase_noise(plan, point, 2.44e9, 2e-3, 500e-15, 1.0, 1e9)
    # Leeson: kT = 4.14195e-21 J, F = 1 + gamma = 2, R_p = 500 ohm,
    # P = 0.5^2 / 1000 = 0.25 mW, Q = 500 x 2 pi 2.44e9 x 500e-15 = 3.8327,
    # w0 / (2 Q dw) = 318.31, L = 4 x 4.14195e-21 / 0.25e-3 x (1 + 318.31^2)
    # = 6.715e-12, -111.73 dBc/Hz
    assert float(leeson) == pytest.approx(-111.73, abs=0.01)
    assert float(isf) == pytest.approx(float(leeson), abs=0.01)
    # tail: ratio 52, MN0 gm 0.38462 mS, filter pole 1 / (2 pi (2 Mohm + 2.6 kohm)
    # 10 pF) = 7947 Hz, gate noise (4kT / 0.38462 mS + 4kT 2 Mohm) / 15834
    # = 2.0955e-18 V^2/Hz, current noise 4kT 20 mS + (20 mS)^2 x 2.0955e-18
    # = 1.1696e-21 A^2/Hz, at 1 GHz/A: 1e18 x 1.1696e-21 / 2e12, -152.33 dBc/Hz
    assert float(tail) == pytest.approx(-152.33, abs=0.02)


def test_gn_by_hand(plan, contexts, sizes):
    context = contexts["tt"]
    point = core_model.operating_point(sizes, context, core_model.tail_current(sizes, context))
    aux = core_model.aux_pair(sizes, context)
    found = core_model.corner_figures(sizes, context)
    omega = 2 * math.pi * core_model.tank(sizes, context, point, 0.0)["frequency"][found["code"]][0]
    # eq 4-3, two equal terms
    expected = 2 * omega ** 2 * point["cgs"] * (aux["c3"] + point["cgd"]) / point["gm"]
    assert found["gn_ms"] == pytest.approx(expected * 1e3, rel=1e-9)
    assert 0.1 < found["gn_ms"] < 2.0


def test_kv2_against_the_table_reader(contexts, sizes):
    table = contexts["tt"].table
    found = core_model.corner_figures(sizes, contexts["tt"])
    slope = (table.varactor("c", sizes.varactor_w_um, sizes.varactor_l_um, 0.52)
             - table.varactor("c", sizes.varactor_w_um, sizes.varactor_l_um, 0.48)) / 0.04
    assert found["kv2_ff_per_v"] == pytest.approx(-sizes.varactor_count * slope * 1e15, rel=0.01)


def test_vibias_against_ngspice(tmp_path, plan, contexts, sizes):
    corner = contexts["tt"].corner
    lines = ["* MN0 diode at IBIAS", *tables.model_lines(corner), f".temp {corner.temp:g}",
             f"xmn0 nbias nbias 0 0 {tables.NFET} L=0.5 W=20 nf=4 {tables.diffusion(20.0, 4)} sa=0 sb=0 sd=0",
             "iref 0 nbias 25u", ".control", "op", "let v = v(nbias)", "echo vibias = $&v", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "mn0.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "mn0.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    direct = float(next(line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("vibias")))
    found = core_model.corner_figures(sizes, contexts["tt"])
    assert found["v_ibias_v"] == pytest.approx(direct, abs=2e-3)


# ------------------------------------------------------------------------------
# Tolerance, allowances and the ranking of the search
# ------------------------------------------------------------------------------

def test_tolerance_scales_by_hand(plan):
    low, nominal, high = core_model.tolerance_scales(plan)
    assert (low, nominal, high) == pytest.approx((1 / math.sqrt(0.95), 1.0, 1 / math.sqrt(1.05)), rel=1e-12)


def test_each_capacitance_takes_its_own_code(plan):
    # code 0 spans 2.30 to 2.60 GHz and code 1 2.20 to 2.50 GHz; 5% less
    # capacitance lifts both by 2.6%, 5% more lowers them by 2.4%
    low, high = np.array([2.30e9, 2.20e9]), np.array([2.60e9, 2.50e9])
    codes = core_model.covering_codes(plan, low, high)
    assert [code for code, _ in codes] == [1, 0, 0]
    # at nominal, code 0 leaves min(2.36 - 2.30, 2.60 - 2.5235) GHz = 60 MHz
    assert codes[1][1] == pytest.approx(60e6, rel=1e-6)


def test_allowance_by_hand(plan, contexts, sizes):
    context = contexts["tt"]
    capacitance, conductance = core_model.allowance(sizes, context)
    # 25 fF per side of pin routes gives 12.5 fF across; one lead of 100 um by
    # the spiral's width over 5.37 um of oxide, half of it
    lead = 8.854187817e-12 * 3.9 * 100e-6 * sizes.spiral.width_um * 1e-6 / 5.37e-6
    allowances = plan.allowances
    expected = allowances["pin_ff_per_side"] / 2 * 1e-15 + lead / 2
    assert capacitance == pytest.approx(expected, rel=1e-6)
    assert conductance == pytest.approx(allowances["tank_us"] * 1e-6, rel=1e-12)


def test_leads_in_series_with_the_spiral_by_hand(contexts, sizes):
    context = contexts["tt"]
    omega = 2 * math.pi * 2.4e9
    with_leads, _ = core_model.coil(sizes, context, allowances=True)
    without, inductance = core_model.coil(sizes, context, allowances=False)
    lead = core_model.lead_values(sizes, context)
    expected = 1 / (1 / without(omega) + 2 * (lead["resistance_ohm"] + 1j * omega * lead["inductance_h"]))
    assert with_leads(omega) == pytest.approx(expected, rel=1e-12)
    # the leads lower the frequency and the bench view leaves them out
    assert abs(with_leads(omega).imag) < abs(without(omega).imag)


def test_bench_view_leaves_out_the_allowances(contexts, sizes):
    context = contexts["tt"]
    found = core_model.corner_figures(sizes, context, report=True)
    point = core_model.operating_point(sizes, context, core_model.tail_current(sizes, context))
    design = core_model.tank(sizes, context, point, 0.0)["frequency"][found["code"]]
    assert all(bench * 1e9 > model for bench, model in zip(found["f0_small_ghz"], design))
    assert found["startup_ratio_bench"] > found["startup_ratio"]


def wide_miss(plan):
    """Figures that miss every constraint by far."""
    return {corner.name: figures(coverage_margin_mhz=-5e5, tolerance_margin_mhz=-5e5, startup_ratio=0.01,
                                 swing_vpp=0.001, pn_dbc=50.0, core_ma=900.0, tail_margin_mv=-900.0,
                                 v_ibias_v=90.0, f_low_ghz=[90.0] * 8, f_high_ghz=[0.1] * 8)
            for corner in plan.corners}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unevaluable_candidate_ranks_below_a_wide_miss(monkeypatch, plan, contexts, sizes, order):
    missed = wide_miss(plan)
    assert all(value > 0 for name, value in size.violations(plan, missed, sizes).items()
               if not name.startswith("spiral") and name != "area")

    def evaluate(plan, contexts, vector, report=False):
        if vector[0] == size.snap(VECTORS[0])[0]:
            return -100.0, size.violations(plan, missed, sizes), missed
        return math.inf, {"operating point": 1.0}, None
    monkeypatch.setattr(size, "evaluate", evaluate)
    vectors = [VECTORS[index] for index in order]
    memo = {}
    picked = min(vectors, key=lambda vector: size.cost(plan, list(contexts.values()), vector, memo))
    assert picked is VECTORS[0]
    assert size.cost(plan, [], VECTORS[1], memo) == size.UNEVALUABLE


VECTORS = ([320.0, 8.0, 2.0, 4, 4, 2, 1, 2, 30, 4.0, 1, 0.1],
           [400.0, 8.0, 2.0, 4, 4, 2, 1, 2, 30, 4.0, 1, 0.1])


def test_halved_pair_outside_the_tables_leaves_the_cost(monkeypatch, plan, contexts, sizes):
    vector = [sizes.spiral.outer_um, sizes.spiral.width_um, sizes.spiral.spacing_um, sizes.spiral.turns,
              sizes.cross_fingers // 8, sizes.aux_fingers // 8, list(size.VARACTOR_W).index(sizes.varactor_w_um),
              list(size.VARACTOR_L).index(sizes.varactor_l_um), sizes.varactor_count, sizes.mim_w_um,
              list(size.SWITCH_UNITS).index(sizes.switch_um), sizes.vb_v]
    whole = size.cost(plan, list(contexts.values()), vector, {})
    original = core_model.operating_point

    def refused(sizes, context, tail_a, cross_fingers=None):
        if cross_fingers is not None:
            raise ModelError("operating point", "cross pair: VGS (V) = 1.2 is outside the table (0 to 1)")
        return original(sizes, context, tail_a)
    monkeypatch.setattr(core_model, "operating_point", refused)
    for context in contexts.values():
        context.cache.clear()
    try:
        assert size.cost(plan, list(contexts.values()), vector, {}) == whole
        found = core_model.corner_figures(sizes, contexts["ss_hot"], report=True)
        assert math.isnan(found["startup_ratio_halved"]) and "outside the table" in found["halved_error"]
    finally:
        for context in contexts.values():
            context.cache.clear()


def test_tail_current_against_ngspice(tmp_path, plan, contexts, sizes):
    # MN0 as a diode on 25 uA, MN1 of the mirror ratio's fingers with its
    # drain held at the model's V(TAIL)
    context = contexts["tt"]
    current = core_model.tail_current(sizes, context)
    v_tail = core_model.operating_point(sizes, context, current)["v_tail"]
    fingers = 4 * sizes.mirror_ratio
    corner = context.corner
    lines = ["* tail mirror with MN1 at V(TAIL)", *tables.model_lines(corner), f".temp {corner.temp:g}",
             f"xmn0 nbias nbias 0 0 {tables.NFET} L=0.5 W=20 nf=4 {tables.diffusion(20.0, 4)} sa=0 sb=0 sd=0",
             f"xmn1 tail nbias 0 0 {tables.NFET} L=0.5 W={5 * fingers} nf={fingers} "
             f"{tables.diffusion(5.0 * fingers, fingers)} sa=0 sb=0 sd=0",
             "iref 0 nbias 25u", f"vtail tail 0 {v_tail:.6f}", ".control", "op", "let i = -i(vtail) * 1000",
             "echo tail_ma = $&i", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "mirror.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "mirror.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    direct = float(next(line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("tail_ma")))
    assert current * 1e3 == pytest.approx(direct, rel=0.01)
    # well below the ratio times IBIAS, which the model took before
    assert current < 0.95 * sizes.mirror_ratio * 25e-6
