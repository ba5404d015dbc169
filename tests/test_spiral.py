# ==============================================================================
# test_spiral.py  tests of the spiral and lead model
# ==============================================================================

import math
import re
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gradetank import spiral, spiral_report, tables
from gradetank.spiral import Spiral, SpiralError, Stack

ROOT      = Path(__file__).resolve().parents[1]
FIXTURE   = ROOT / "tests" / "fixtures" / "spiral_l6n2.toml"
DESIGN    = tomllib.loads((ROOT / "doc" / "calc" / "hand_design.toml").read_text())
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# a stack typed here with the kit's typical met5, met4 and via4 figures
HAND = Stack(name="hand", top_bottom_um=5.3711, top_thickness_um=1.26, under_bottom_um=4.0211,
             under_thickness_um=0.845, top_sheet=0.0275, under_sheet=0.046, via=0.38,
             top_tc1=3.5e-3, top_tc2=-7.5e-7, under_tc1=3.424e-3, under_tc2=-7.739e-7,
             via_tc1=1.77e-3, via_tc2=-1.6e-7, tnom=30.0, eps_oxide=3.9, substrate_ohm_cm=10.0)

# the hand design's spiral: 360 um octagon, 3 turns of 10 um at 3 um, met4
# underpasses 10 x 23 um, 16 vias
DESIGN_SPIRAL = Spiral(360.0, 10.0, 3.0, 3, 10.0, 23.0, 16)


def corners():
    return {corner.name: corner for corner in tables.read_corners(ROOT / tables.LIMITS)}


# ------------------------------------------------------------------------------
# Inductance
# ------------------------------------------------------------------------------

# 300 um square, 3 turns of 10 um at 2 um: d_in = 300 - 60 - 8 = 232 um,
# d_avg = 266 um, fill = 68 / 532 = 0.12782;
# 2.34 mu0 9 266e-6 / (1 + 2.75 x 0.12782) = 5.2087 nH
SQUARE = Spiral(300.0, 10.0, 2.0, 3, 10.0, 22.0, 16, shape="square")


def test_square_wheeler_form_by_hand():
    assert spiral.wheeler_h(SQUARE) == pytest.approx(5.2087e-9, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss gradetank:case:square_spiral_l: the current-sheet "
                                       "expression gives 5.368 nH, 3.05% above the Wheeler form")
def test_square_against_wheeler_by_hand():
    assert spiral.current_sheet_h(SQUARE) == pytest.approx(5.2087e-9, rel=0.03)


def test_octagon_expressions_agree_over_the_sizing_range():
    checked, worst = 0, 0.0
    for outer in np.arange(300, 451, 10.0):
        for width in np.arange(4, 20.5, 1.0):
            for spacing in (1.6, 2.0, 3.0, 4.0):
                for turns in range(2, 6):
                    try:
                        candidate = Spiral(float(outer), float(width), spacing, turns, float(width), 30.0, 16)
                    except SpiralError:
                        continue
                    if not spiral.in_sizing_range(candidate):
                        continue
                    checked += 1
                    worst = max(worst, abs(spiral.wheeler_h(candidate) / spiral.current_sheet_h(candidate) - 1))
    assert checked > 500
    assert worst < 0.05


def test_hollow_spiral_is_outside_the_sizing_range():
    hollow = Spiral(450.0, 4.0, 1.6, 2, 4.0, 10.0, 16)
    assert hollow.fill < 0.1 and not spiral.in_sizing_range(hollow)


# ------------------------------------------------------------------------------
# Resistance and capacitance by hand
# ------------------------------------------------------------------------------

# centre-line length 8 tan(22.5 deg) (350 + 324 + 298) = 3220.9 um, of which
# 3174.9 um on met5 (317.49 squares) and 2 x 23 um on met4 (4.6 squares)
def test_dc_resistance_by_hand():
    values = spiral.elements(DESIGN_SPIRAL, HAND, 30.0, frequency=1.0)
    # 0.0275 x 317.49 + 0.046 x 4.6 + 0.38 x 4 / 16 = 8.731 + 0.212 + 0.095
    assert values.series_ohm == pytest.approx(9.038, rel=0.02)
    assert values.top_ohm == pytest.approx(8.731, rel=0.002)


def test_crowding_by_hand():
    # f_crit = 3.1 / (2 pi mu0) x 13e-6 / (10e-6)^2 x 0.0275 = 1.4035 GHz
    factor = 1 + 0.1 * (2.44 / 1.4035) ** 2
    assert spiral.crowding_factor(DESIGN_SPIRAL, 0.0275) == pytest.approx(factor, rel=0.002)


def test_capacitance_by_hand():
    values = spiral.elements(DESIGN_SPIRAL, HAND, 30.0)
    eps = 3.9 * 8.854e-12
    # 3174.9 x 10 um2 at 5.3711 um and 2 x 23 x 10 um2 at 4.0211 um
    assert values.oxide_f == pytest.approx(eps * (31749e-12 / 5.3711e-6 + 460e-12 / 4.0211e-6), rel=0.02)
    # two crossings of 10 x 10 um over 5.3711 - 4.0211 - 0.845 = 0.505 um
    assert values.underpass_f == pytest.approx(eps * 200e-12 / 0.505e-6, rel=0.02)


def test_oxide_capacitance_near_the_kit_extraction_rule():
    # the kit's Magic extraction rules give 6.32 aF/um2 from met5 to the substrate
    text = Path(spiral_kit_tech()).read_text()
    areacap = float(re.search(r"defaultareacap\s+allm5\s+metal5\s+([0-9.]+)", text)[1])
    plate = spiral.EPS0 * 3.9 / 5.3711e-6 * 1e6
    assert plate == pytest.approx(areacap, rel=0.03)


def spiral_kit_tech():
    import os
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def test_substrate_values_by_hand():
    values = spiral.elements(DESIGN_SPIRAL, HAND, 30.0)
    # half the footprint, 16097 um2, through the mean radius of 162 um at 10 ohm cm
    half = (31749e-12 + 460e-12) / 2
    assert values.substrate_ohm == pytest.approx(0.1 * 162e-6 / half, rel=0.02)
    assert values.substrate_f == pytest.approx(11.9 * 8.854e-12 * half / 162e-6, rel=0.02)


def test_substrate_branch_by_hand():
    values = spiral.Elements(6e-9, 10.0, 0.0, 0.0, 1.0, oxide_f=200e-15, underpass_f=0.0,
                             substrate_ohm=1000.0, substrate_f=10e-15)
    omega = 2 * math.pi * 2.44e9
    # 100 fF (652.2 ohm) in series with 1 kohm in parallel with 10 fF:
    # Z = 977.0 - j 802.0 ohm, G = 977.0 / (977.0^2 + 802.0^2) = 0.6115 mS
    a = omega * 1000.0 * 10e-15
    real = 1000.0 / (1 + a * a)
    imag = -1000.0 * a / (1 + a * a) - 1 / (omega * 100e-15)
    conductance = real / (real * real + imag * imag)
    assert spiral.branch_admittance(values, 2.44e9).real == pytest.approx(conductance, rel=0.02)
    assert conductance == pytest.approx(0.6115e-3, rel=0.01)


# ------------------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp, factor", [
    (85.0, 1 + 3.5e-3 * 55 - 7.5e-7 * 55 ** 2),
    (-40.0, 1 - 3.5e-3 * 70 - 7.5e-7 * 70 ** 2),
])
def test_met5_resistance_against_temperature_by_hand(temp, factor):
    at_tnom = spiral.elements(DESIGN_SPIRAL, HAND, 30.0).top_ohm
    assert spiral.elements(DESIGN_SPIRAL, HAND, temp).top_ohm == pytest.approx(at_tnom * factor, rel=1e-6)


def test_kit_stack_follows_the_resistor_corner():
    found = corners()
    typical, high = spiral.kit_stack(found["tt"]), spiral.kit_stack(found["ss_hot"])
    assert typical.top_sheet == pytest.approx(0.0275)
    assert typical.via == pytest.approx(0.38)
    assert typical.top_tc1 == pytest.approx(3.5e-3)
    assert high.top_sheet > typical.top_sheet and high.under_sheet > typical.under_sheet


def test_kit_stack_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tables.TableError, match="PDK_ROOT"):
        spiral.kit_stack(corners()["tt"])


# ------------------------------------------------------------------------------
# The subcircuit in ngspice, against the model
# ------------------------------------------------------------------------------

def ngspice_impedance(folder, text, corner, frequencies):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = ["* spiral subcircuit, differential drive", *tables.model_lines(corner), f".temp {corner.temp:g}",
            text, "xl a b ct 0 vco2g44_spiral", "vct ct 0 0", "iin 0 a dc 0 ac 1", "iout b 0 dc 0 ac 1",
            ".control", f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}",
            "let z = v(a) - v(b)", "wrdata z.txt real(z) imag(z)", ".endc", ".end"]
    (folder / "bench.spice").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rows = np.loadtxt(folder / "z.txt", ndmin=2)
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_subcircuit_reproduces_the_model(tmp_path, name):
    corner = corners()[name]
    stack = spiral.kit_stack(corner)
    values = spiral.elements(DESIGN_SPIRAL, stack, corner.temp)
    _, impedance = ngspice_impedance(tmp_path, spiral.spiral_subcircuit(DESIGN_SPIRAL), corner, [2.44e9])
    omega = 2 * math.pi * 2.44e9
    assert impedance[0].imag / omega == pytest.approx(spiral.effective_inductance_h(values), rel=0.02)
    assert impedance[0].imag / impedance[0].real == pytest.approx(spiral.quality(values), rel=0.02)


def test_subcircuit_without_substrate_resistance_gives_q_without_substrate(tmp_path):
    corner = corners()["tt"]
    values = spiral.elements(DESIGN_SPIRAL, spiral.kit_stack(corner), corner.temp)
    text = re.sub(r"^(r[ab]sub \S+ sub) \S+$", r"\1 1e-6", spiral.spiral_subcircuit(DESIGN_SPIRAL), flags=re.M)
    assert text.count("1e-6") == 2
    _, impedance = ngspice_impedance(tmp_path, text, corner, [2.44e9])
    assert impedance[0].imag / impedance[0].real == pytest.approx(
        spiral.quality(values, substrate=False), rel=0.02)


def test_self_resonance_against_ngspice(tmp_path):
    corner = corners()["tt"]
    values = spiral.elements(DESIGN_SPIRAL, spiral.kit_stack(corner), corner.temp)
    frequencies = np.linspace(10e9, 20e9, 1001)
    found, impedance = ngspice_impedance(tmp_path, spiral.spiral_subcircuit(DESIGN_SPIRAL), corner, frequencies)
    crossing = np.flatnonzero(np.diff(np.sign(impedance.imag)) < 0)[0]
    assert found[crossing] == pytest.approx(spiral.self_resonance_hz(values), rel=0.02)


# ------------------------------------------------------------------------------
# Leads
# ------------------------------------------------------------------------------

def test_lead_against_grover_by_hand():
    # 100 um of 10 um met5, 1.26 um thick: 2e-7 x 100e-6 x (ln(200 / 11.26)
    # + 0.50049 + 11.26 / 300) = 68.30 pH
    lead = spiral.Lead("outp", "met5", 100.0, 10.0)
    values = spiral.lead_values(lead, HAND, 30.0)
    assert values["inductance_h"] == pytest.approx(68.30e-12, rel=0.005)
    assert values["resistance_ohm"] == pytest.approx(0.0275 * 10, rel=1e-6)
    assert values["capacitance_f"] == pytest.approx(3.9 * 8.854e-12 * 1000e-12 / 5.3711e-6, rel=0.02)


def test_lead_subcircuit_names_its_layer():
    text = spiral.lead_subcircuit(spiral.Lead("tap", "met4", 50.0, 5.0))
    assert ".subckt gradetank_lead_tap p n sub" in text
    assert "sw_sky130_fd_pr__res_generic_m4_rs*10" in text


@pytest.mark.parametrize("arguments, word", [
    (("x", "met3", 10.0, 2.0), "layer"), (("x", "met5", 0.0, 2.0), "length_um"),
    (("x", "met5", 10.0, -1.0), "width_um"), (("x y", "met5", 10.0, 2.0), "name"),
])
def test_bad_lead_fails(arguments, word):
    with pytest.raises(SpiralError, match=word):
        spiral.Lead(*arguments)


# ------------------------------------------------------------------------------
# Bad spirals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, word", [
    ({"width_um": 0.0}, "width_um"), ({"width_um": -2.0}, "width_um"),
    ({"spacing_um": 0.0}, "spacing_um"), ({"turns": 0}, "turns"), ({"turns": -1}, "turns"),
    ({"turns": 2.5}, "turns"), ({"outer_um": 100.0, "width_um": 20.0}, "inner diameter"),
    ({"outer_um": 70.0, "width_um": 10.0, "spacing_um": 5.0}, "inner diameter"),
    ({"spacing_um": 1.59}, "met5.2"), ({"width_um": 1.59}, "met5.1"),
    ({"shape": "circle"}, "shape"), ({"via_count": 0}, "via_count"),
])
def test_bad_spiral_fails(changes, word):
    with pytest.raises(SpiralError, match=word):
        replace(DESIGN_SPIRAL, **changes)


def test_spiral_at_the_rules_passes():
    assert replace(DESIGN_SPIRAL, spacing_um=1.6, width_um=1.6).inner_um > 0


def test_inner_diameter_of_zero_fails():
    # 3 turns of 10 um at 5 um spacing fill 80 um exactly
    with pytest.raises(SpiralError, match="inner diameter is 0"):
        replace(DESIGN_SPIRAL, outer_um=80.0, width_um=10.0, spacing_um=5.0)


@pytest.mark.parametrize("design, word", [
    ({}, "no \\[spiral\\]"), ({"spiral": {"outer_um": 360.0}}, "has no width_um"),
])
def test_design_without_a_spiral_fails(design, word):
    with pytest.raises(SpiralError, match=word):
        spiral.from_design(design)


def test_design_spiral_reads():
    assert spiral.from_design(DESIGN) == DESIGN_SPIRAL


# ------------------------------------------------------------------------------
# Published reference point
# ------------------------------------------------------------------------------

LIMITS = {"L": 0.10, "Q": 0.25}
MISSES = {("Q", 5.0): "listed miss gradetank:case:substrate_loss: the crowding factor grows without bound "
                      "above f_crit and the model's Q at 5 GHz is 42% low"}


def reference_cases():
    return [pytest.param(quantity, ghz, measured, model, error, id=f"{quantity}-{ghz:g}GHz",
                         marks=[pytest.mark.xfail(strict=True, reason=MISSES[(quantity, ghz)])]
                         if (quantity, ghz) in MISSES else [])
            for quantity, ghz, measured, model, error in spiral_report.reference_rows(FIXTURE)]


@pytest.mark.parametrize("quantity, ghz, measured, model, error", reference_cases())
def test_reference_point(quantity, ghz, measured, model, error):
    assert abs(error) <= LIMITS[quantity], f"{quantity} at {ghz:g} GHz: model {model:.3g}, measured {measured:.3g}"


def test_reference_rows_cover_the_fixture():
    rows = spiral_report.reference_rows(FIXTURE)
    assert [(quantity, ghz) for quantity, ghz, *_ in rows] == [("L", 0.1), ("L", 4.0), ("Q", 1.0), ("Q", 5.0)]


@pytest.mark.parametrize("text, word", [
    (None, "unusable reference"), ("name = 'x'\n[geometry\n", "unusable reference"),
    ("name = 'x'\n", "unusable reference"),
])
def test_bad_reference_fails(tmp_path, text, word):
    path = tmp_path / "reference.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiralError, match=word):
        spiral_report.load_reference(path)


def test_reference_with_a_bad_row_fails(tmp_path):
    text = FIXTURE.read_text().replace('quantity = "Q"\nghz      = 1.0', 'quantity = "R"\nghz      = 1.0')
    path = tmp_path / "reference.toml"
    path.write_text(text)
    with pytest.raises(SpiralError, match="quantity L or Q"):
        spiral_report.load_reference(path)
