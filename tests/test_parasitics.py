# ==============================================================================
# test_parasitics.py  layout parasitics of the gm cell
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from gradetank import parasitics, plan as plan_module
from gradetank.design import DesignError
from gradetank.parasitics import ParasiticsError
from gradetank import extraction

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
PLAN      = ROOT / "plans" / "vco2g44.toml"
COMMITTED = ROOT / "designs" / "vco2g44" / "parasitics.toml"

# the smallest gm cell, whose AC run is the quickest
SMALL = (8, 8)

# coefficients of the synthetic points: constant, per cross finger, per aux finger
KNOWN = {"c_diff_ff": (40.0, 1.5, 2.0), "c_cm_ff": (-5.0, -0.25, 0.125), "gneg_ratio": (1.0, -0.002, -0.004)}


@pytest.fixture(scope="module")
def plan():
    return plan_module.load(PLAN)


@pytest.fixture(scope="module")
def conditions(plan):
    return parasitics.conditions_of(plan)


@pytest.fixture(scope="module")
def small_netlist(plan, conditions, tmp_path_factory):
    folder = parasitics.write_point(plan, *SMALL, conditions, tmp_path_factory.mktemp("point"))
    return parasitics.netlist(folder)


def with_case(netlist, case, folder):
    """The schematic netlist with the case's elements added inside the cell."""
    lines = netlist.read_text().splitlines()
    end = max(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    path = folder / "extracted.spice"
    path.write_text("\n".join(lines[:end] + (CASES / case).read_text().splitlines() + lines[end:]) + "\n")
    return path


def measure(netlist, extracted, conditions, folder):
    return parasitics.measure(netlist, extracted, conditions["corner"], conditions, folder / "ac")


def known(name, cross, aux):
    constant, per_cross, per_aux = KNOWN[name]
    return constant + per_cross * cross + per_aux * aux


def synthetic(offsets=None, moved=parasitics.CHECK):
    """Values of the known coefficients at the drawing points, one point moved by offsets."""
    measured = []
    for cross, aux in parasitics.POINTS:
        figures = {name: known(name, cross, aux) for name in KNOWN}
        if offsets and (cross, aux) == moved:
            figures = {name: value + offsets.get(name, 0.0) for name, value in figures.items()}
        measured.append(figures)
    return measured


# the tank's coefficients: constant, per varactor a side, per um of MIM unit
TANK_KNOWN = {"c_open_ff": (20.0, 0.5, 3.0), "c_closed_ff": (15.0, 0.4, 4.0)}
CORE_REPORT = {"routing_ff": 96.0, "c_diff_ff": 3.14}


def tank_known(name, count, mim):
    constant, per_count, per_mim = TANK_KNOWN[name]
    return constant + per_count * count + per_mim * mim


def synthetic_tank(offsets=None, moved=parasitics.TANK_CHECK):
    measured = []
    for count, mim in parasitics.TANK_POINTS:
        figures = {name: tank_known(name, count, mim) for name in TANK_KNOWN}
        if offsets and (count, mim) == moved:
            figures = {name: value + offsets.get(name, 0.0) for name, value in figures.items()}
        measured.append(figures)
    return measured


BIAS_KNOWN = {24: 125.0, 60: 275.0}


def synthetic_bias(offset=0.0, moved=60):
    return [{"c_tail_ff": value + (offset if ratio == moved else 0.0)} for ratio, value in BIAS_KNOWN.items()]


def text_of(conditions, measured=None, tank=None, core=CORE_REPORT, bias=None):
    return parasitics.file_text("vco2g44", conditions, parasitics.POINTS, measured or synthetic(),
                                "gradetank parasitics plans/vco2g44.toml", tank or synthetic_tank(),
                                bias or synthetic_bias(), core)


@pytest.fixture(scope="module")
def written(conditions, tmp_path_factory):
    path = tmp_path_factory.mktemp("file") / "parasitics.toml"
    path.write_text(text_of(conditions))
    return path


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_conditions_of_the_plan(conditions):
    # the largest tail that the plan's current margin of 1.31 mA leaves beside
    # IBIAS, and the middle of the VB range
    assert conditions["corner"].name == "tt"
    assert conditions["tail_ma"] == pytest.approx(1.285)
    assert conditions["vb_v"] == pytest.approx(0.2)
    assert conditions["frequency_ghz"] == pytest.approx(2.44)


def test_points_span_the_sizing_ranges():
    from gradetank import size
    ranges = {name: (low, high) for name, low, high, _ in size.VARIABLES}
    assert parasitics.CROSS_RANGE == (8, 8 * ranges["cross_groups"][1])
    assert parasitics.AUX_RANGE == (8 * ranges["aux_groups"][0], 8 * ranges["aux_groups"][1])
    assert 8 * ranges["cross_groups"][0] // 2 in {cross for cross, _ in parasitics.POINTS}
    assert parasitics.CHECK[0] != parasitics.REFERENCE[0] and parasitics.CHECK[1] != parasitics.REFERENCE[1]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_capacitor_across_the_tank(small_netlist, conditions, tmp_path):
    extracted = with_case(small_netlist, "gm_cap_across.spice", tmp_path)
    found = measure(small_netlist, extracted, conditions, tmp_path)
    assert found["c_diff_ff"] == pytest.approx(50.0, rel=0.02)
    assert abs(found["c_cm_ff"]) < 0.5
    assert found["gneg_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert found["gneg_ms_schematic"] > 0


def test_capacitor_to_ground(small_netlist, conditions, tmp_path):
    # 40 fF on each node is 40 fF a node in common mode and 20 fF differential
    extracted = with_case(small_netlist, "gm_cap_to_ground.spice", tmp_path)
    found = measure(small_netlist, extracted, conditions, tmp_path)
    assert found["c_cm_ff"] == pytest.approx(40.0, rel=0.02)
    assert found["c_diff_ff"] == pytest.approx(20.0, rel=0.02)
    assert found["gneg_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_missing_extracted_netlist_fails(small_netlist, conditions, tmp_path):
    with pytest.raises(ParasiticsError, match="No such file"):
        measure(small_netlist, tmp_path / "extracted.spice", conditions, tmp_path)


def test_truncated_extracted_netlist_fails(small_netlist, conditions, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(line for line in small_netlist.read_text().splitlines()
                              if not line.lower().startswith(".ends")) + "\n")
    with pytest.raises(ParasiticsError, match="no .ends"):
        measure(small_netlist, path, conditions, tmp_path)


def test_extracted_netlist_with_other_ports_fails(small_netlist, conditions, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(small_netlist.read_text().replace("OUTP OUTN TAIL VB", "OUTN OUTP TAIL VB", 1))
    with pytest.raises(ParasiticsError, match="ports"):
        measure(small_netlist, path, conditions, tmp_path)


def test_garbled_extracted_netlist_fails(small_netlist, conditions, tmp_path):
    with pytest.raises(ParasiticsError, match="ngspice failed"):
        measure(small_netlist, CASES / "gm_unknown_model.spice", conditions, tmp_path)


def test_cell_without_cross_pair_fails(small_netlist, conditions, tmp_path):
    # nothing carries the tail current, so no ratio can come out, not even zero
    with pytest.raises(ParasiticsError):
        measure(small_netlist, CASES / "gm_without_cross_pair.spice", conditions, tmp_path)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_lines_recover_a_plane():
    for name in KNOWN:
        fitted, checks = parasitics.lines(parasitics.POINTS, [item[name] for item in synthetic()])
        assert list(checks) == [parasitics.CHECK]
        for cross, aux in ((8, 8), (20, 12), (60, 30), (96, 32)):
            assert fitted.at(cross, aux) == pytest.approx(known(name, cross, aux), abs=1e-9)


def test_interpolation_between_points_by_hand():
    # c_diff 10 fF at 32 and 30 fF at 48 cross fingers, 16 aux; 5 fF more at
    # 24 aux than at 16: (40, 20) gives 20 + 2.5 = 22.5 fF
    points = [(8, 16), (32, 16), (48, 16), (96, 16), (48, 8), (48, 24), (48, 32), (96, 32)]
    values = [0.0, 10.0, 30.0, 70.0, 25.0, 35.0, 40.0, 75.0]
    fitted, checks = parasitics.lines(points, values)
    assert fitted.at(40, 20) == pytest.approx(22.5)
    # at (96, 32) the terms add to 70 + 40 - 30 = 80, 5 above the drawn 75
    assert checks[(96, 32)] - fitted.at(96, 32) == pytest.approx(-5.0)


def test_check_error_in_the_file():
    measured = synthetic({"c_diff_ff": 3.0, "gneg_ratio": -0.02})
    found = parasitics.terms(parasitics.POINTS, measured)
    assert parasitics.largest(found["c_diff_ff"][2]) == pytest.approx(3.0, abs=1e-9)
    assert parasitics.largest(found["gneg_ratio"][2]) == pytest.approx(0.02, abs=1e-9)
    assert parasitics.largest(found["c_cm_ff"][2]) < 1e-9


def test_largest_residual_in_both_orders():
    assert parasitics.largest([0.5, -2.0]) == 2.0
    assert parasitics.largest([-2.0, 0.5]) == 2.0
    assert parasitics.largest([-0.5, 2.0]) == 2.0


@pytest.mark.parametrize("points", [[(8, 16), (24, 16), (48, 16), (96, 16)], [(48, 8), (48, 16), (48, 32)],
                                    [(8, 16), (96, 16), (48, 8), (48, 32)]])
def test_lines_need_both_variables_and_the_reference(points):
    with pytest.raises(ParasiticsError):
        parasitics.lines(points, [1.0] * len(points))


def test_point_given_twice_fails():
    with pytest.raises(ParasiticsError, match="twice"):
        parasitics.lines([(8, 16), (48, 16), (48, 16), (48, 8)], [1.0, 2.0, 3.0, 4.0])


# ------------------------------------------------------------------------------
# File and reader
# ------------------------------------------------------------------------------

def test_reader_gives_the_terms_in_farads(written):
    terms = parasitics.load(written).gm(24, 16)
    assert terms["c_diff_f"] == pytest.approx(known("c_diff_ff", 24, 16) * 1e-15)
    assert terms["c_cm_f"] == pytest.approx(known("c_cm_ff", 24, 16) * 1e-15)
    assert terms["gneg_ratio"] == pytest.approx(known("gneg_ratio", 24, 16))


def test_reader_takes_the_drawn_edges(written):
    terms = parasitics.load(written)
    for cross, aux in ((8, 8), (96, 32), (8, 32), (96, 8)):
        assert terms.gm(cross, aux)["c_diff_f"] > 0


@pytest.mark.parametrize("cross, aux", [(7, 16), (97, 16), (48, 7), (48, 33)])
def test_size_past_the_drawn_points_is_refused(written, cross, aux):
    with pytest.raises(ParasiticsError, match="drawn at"):
        parasitics.load(written).gm(cross, aux)


def test_written_file_holds_the_check(conditions, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(text_of(conditions, synthetic({"gneg_ratio": 0.02})))
    text = path.read_text()
    assert "check_c_diff_ff  = 0.00" in text
    assert "check_gneg_ratio = 0.0200" in text
    assert parasitics.load(path).checks["gneg_ratio"] == pytest.approx(0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParasiticsError):
        parasitics.load(tmp_path / "parasitics.toml")


def test_garbled_file_fails(written, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_bytes(written.read_bytes().replace(b"= [", b"= [[", 1))
    with pytest.raises(ParasiticsError):
        parasitics.load(path)


def test_truncated_file_fails(written, tmp_path):
    text = written.read_text()
    path = tmp_path / "parasitics.toml"
    for cut in (len(text) // 3, text.rindex("gneg_ratio")):
        path.write_text(text[:cut])
        with pytest.raises(ParasiticsError):
            parasitics.load(path)


@pytest.mark.parametrize("key", ["frequency_ghz", "cross_fingers  ", "reference", "check_gneg_ratio"])
def test_missing_key_fails(written, tmp_path, key):
    path = tmp_path / "parasitics.toml"
    path.write_text("\n".join(line for line in written.read_text().splitlines() if not line.startswith(key)))
    with pytest.raises(ParasiticsError):
        parasitics.load(path)


def test_check_point_that_the_file_does_not_give_fails(written, tmp_path):
    # the check point, 96 and 32 fingers, is the file's last
    value = known("c_diff_ff", *parasitics.CHECK)
    text = written.read_text()
    last = text.rindex(f"c_diff_ff     = {value:.2f}")
    path = tmp_path / "parasitics.toml"
    path.write_text(text[:last] + f"c_diff_ff     = {value + 10:.2f}" + text[last + len(f"c_diff_ff     = {value:.2f}"):])
    with pytest.raises(ParasiticsError, match="check error"):
        parasitics.load(path)


def test_reader_error_is_a_design_error(tmp_path):
    with pytest.raises(DesignError):
        parasitics.load(tmp_path / "parasitics.toml")


def test_committed_file_is_readable():
    terms = parasitics.load(COMMITTED)
    assert terms.points == parasitics.POINTS
    assert (terms.cross_range, terms.aux_range) == (parasitics.CROSS_RANGE, parasitics.AUX_RANGE)
    assert terms.gm(24, 16)["gneg_ratio"] > 0


def test_kit_link_has_a_fixed_length():
    link = extraction.kit_link()
    try:
        assert len(str(link)) == 8
        assert (link / extraction.MAGICRC).is_file()
    finally:
        link.unlink()


def test_kit_link_without_the_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(extraction.ExtractionError, match="PDK_ROOT"):
        extraction.kit_link()


# ------------------------------------------------------------------------------
# Rebuild against the committed file
# ------------------------------------------------------------------------------

# a point on the cross line with a large added capacitance, and another
FAR, NEAR = (96, 16), (8, 16)


def rebuilt(conditions, folder, offsets, moved=FAR, name="rebuilt.toml"):
    path = folder / name
    path.write_text(text_of(conditions, synthetic(offsets, moved)))
    return path


def limit_at(name, point):
    return parasitics.allowed(name, known(name, *point))


def test_same_file_is_within(written):
    report, within = parasitics.compare(written, written)
    assert within and len(report) == len(parasitics.QUANTITIES) + len(parasitics.TANK_QUANTITIES) + 2


@pytest.mark.parametrize("name", sorted(parasitics.QUANTITIES))
@pytest.mark.parametrize("sign", (1, -1))
def test_rebuild_just_inside_and_past_each_limit(written, conditions, tmp_path, name, sign):
    step = 10.0 ** -parasitics.QUANTITIES[name]
    inside = rebuilt(conditions, tmp_path, {name: sign * (limit_at(name, FAR) - 2 * step)}, name="inside.toml")
    past = rebuilt(conditions, tmp_path, {name: sign * (limit_at(name, FAR) + 2 * step)}, name="past.toml")
    assert parasitics.compare(written, inside)[1]
    report, within = parasitics.compare(written, past)
    assert not within
    assert any(line.startswith(f"parasitics: {name} ") and "past" in line for line in report)


def test_c_diff_limit_follows_the_committed_value(written, conditions, tmp_path):
    # 3% of the far point's capacitance is past the near point's limit
    offset = 0.9 * limit_at("c_diff_ff", FAR)
    assert offset > limit_at("c_diff_ff", NEAR)
    assert parasitics.compare(written, rebuilt(conditions, tmp_path, {"c_diff_ff": offset}, FAR, "far.toml"))[1]
    assert not parasitics.compare(written, rebuilt(conditions, tmp_path, {"c_diff_ff": offset}, NEAR,
                                                   "near.toml"))[1]


@pytest.mark.parametrize("order", ((FAR, NEAR), (NEAR, FAR)))
def test_worst_point_in_both_orders(conditions, tmp_path, order):
    # the larger part of a limit wins, whichever file holds it
    small, large = order
    base = rebuilt(conditions, tmp_path, {"c_cm_ff": 0.5}, small, "base.toml")
    other = rebuilt(conditions, tmp_path, {"c_cm_ff": 2.5}, large, "other.toml")
    for first, second in ((base, other), (other, base)):
        found = parasitics.differences(parasitics.load(first), parasitics.load(second))
        difference, _, point = found["c_cm_ff"]
        assert point == large
        assert abs(difference) == pytest.approx(2.5, abs=0.01)


def test_rebuild_at_other_conditions_fails(written, conditions, tmp_path):
    path = rebuilt(conditions, tmp_path, {})
    path.write_text(path.read_text().replace("tail_ma        = ", "tail_ma        = 1", 1))
    with pytest.raises(ParasiticsError, match="tail_ma"):
        parasitics.compare(written, path)


def test_missing_or_garbled_rebuild_fails(written, tmp_path):
    with pytest.raises(ParasiticsError):
        parasitics.compare(written, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(written.read_text()[:300] + "\n[[[")
    with pytest.raises(ParasiticsError):
        parasitics.compare(written, garbled)


# ------------------------------------------------------------------------------
# Tank cell and the core's routing
# ------------------------------------------------------------------------------

HELD = {key: value for key, value in parasitics.TANK_HELD.items()}


@pytest.fixture(scope="module")
def tank_netlist(plan, conditions, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    gm_sections = parasitics.point_design(plan, *parasitics.REFERENCE, conditions).splitlines()[2:]
    (folder / "design.toml").write_text("\n".join([*gm_sections, *parasitics.tank_sections(1, 4.0)]))
    return parasitics.netlist(folder, parasitics.TANK)


def measure_tank(netlist, extracted, conditions, folder):
    return parasitics.measure_tank(netlist, extracted, conditions["corner"], conditions["vdd_v"],
                                   conditions["frequency_ghz"], folder / "ac")


def test_tank_capacitor_across(tank_netlist, conditions, tmp_path):
    extracted = with_case(tank_netlist, "tank_cap_across.spice", tmp_path)
    figures = measure_tank(tank_netlist, extracted, conditions, tmp_path)
    assert figures["c_open_ff"] == pytest.approx(10.0, rel=0.02)
    assert figures["c_closed_ff"] == pytest.approx(10.0, rel=0.02)


def test_tank_capacitor_to_ground(tank_netlist, conditions, tmp_path):
    # 20 fF from OUTP alone is a quarter of it across the tank
    extracted = with_case(tank_netlist, "tank_cap_to_ground.spice", tmp_path)
    figures = measure_tank(tank_netlist, extracted, conditions, tmp_path)
    assert figures["c_open_ff"] == pytest.approx(5.0, rel=0.02)
    assert figures["c_closed_ff"] == pytest.approx(5.0, rel=0.02)


def test_missing_or_garbled_tank_netlist_fails(tank_netlist, conditions, tmp_path):
    with pytest.raises(ParasiticsError, match="No such file"):
        measure_tank(tank_netlist, tmp_path / "none.spice", conditions, tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(tank_netlist.read_text().replace("sky130_fd_pr__cap_var_lvt", "nodevice", 1))
    with pytest.raises(ParasiticsError):
        measure_tank(tank_netlist, garbled, conditions, tmp_path)


def test_tank_reader_gives_the_terms_in_farads(written):
    terms = parasitics.load(written).tank.added(30, 8.0, HELD)
    assert terms["c_open_f"] == pytest.approx(tank_known("c_open_ff", 30, 8.0) * 1e-15)
    assert terms["c_closed_f"] == pytest.approx(tank_known("c_closed_ff", 30, 8.0) * 1e-15)
    assert parasitics.load(written).core_c_diff_ff == pytest.approx(3.14)


@pytest.mark.parametrize("count, mim", [(0, 4.0), (61, 4.0), (24, 3.99), (24, 30.01)])
def test_tank_past_the_drawn_points_is_refused(written, count, mim):
    with pytest.raises(ParasiticsError, match="drawn at"):
        parasitics.load(written).tank.added(count, mim, HELD)


@pytest.mark.parametrize("key, value", [("varactor_w_um", 5.0), ("varactor_l_um", 0.25), ("switch_um", 16.0)])
def test_tank_of_another_held_size_is_refused(written, key, value):
    with pytest.raises(ParasiticsError, match="drawn with"):
        parasitics.load(written).tank.added(24, 4.0, {**HELD, key: value})


@pytest.mark.parametrize("section", [parasitics.TANK, parasitics.BIAS, parasitics.CORE])
def test_missing_section_fails(written, tmp_path, section):
    text = written.read_text()
    start = text.index(f"[{section}]")
    path = tmp_path / "parasitics.toml"
    path.write_text(text[:start].replace(f"[[{section}.point]]", "[[other.point]]"))
    with pytest.raises(ParasiticsError, match=f"no \\[{section}\\] section"):
        parasitics.load(path)


def test_core_routing_that_does_not_add_up_fails(conditions, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(text_of(conditions, core={"routing_ff": 1.0, "c_diff_ff": 3.14}))
    with pytest.raises(ParasiticsError, match="does not fit its routing"):
        parasitics.load(path)


@pytest.mark.parametrize("name", sorted(parasitics.TANK_QUANTITIES))
def test_tank_rebuild_just_inside_and_past_its_limit(written, conditions, tmp_path, name):
    point = (60, 4.0)
    limit = parasitics.allowed(name, tank_known(name, *point))
    inside = tmp_path / "inside.toml"
    inside.write_text(text_of(conditions, tank=synthetic_tank({name: limit - 0.02}, point)))
    past = tmp_path / "past.toml"
    past.write_text(text_of(conditions, tank=synthetic_tank({name: limit + 0.02}, point)))
    assert parasitics.compare(written, inside)[1]
    report, within = parasitics.compare(written, past)
    assert not within
    assert any(line.startswith(f"parasitics: {name} ") and "past" in line for line in report)


@pytest.fixture(scope="module")
def bias_netlist(plan, conditions, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    gm_sections = parasitics.point_design(plan, *parasitics.REFERENCE, conditions).splitlines()[2:]
    gm_sections = gm_sections[gm_sections.index("[cross_pair]"):]
    (folder / "design.toml").write_text("\n".join([*parasitics.bias_section(plan, conditions, 24), *gm_sections]))
    return parasitics.netlist(folder, parasitics.BIAS)


def test_bias_capacitor_at_tail(bias_netlist, plan, conditions, tmp_path):
    extracted = with_case(bias_netlist, "bias_cap_at_tail.spice", tmp_path)
    figures = parasitics.measure_bias(bias_netlist, extracted, conditions["corner"],
                                      {**conditions, "ibias_ua": plan.conditions["ibias_ua"]}, tmp_path / "ac")
    assert figures["c_tail_ff"] == pytest.approx(10.0, rel=0.02)


def test_bias_reader_gives_the_points(written):
    assert parasitics.load(written).bias_tail_ff == pytest.approx(BIAS_KNOWN)


def test_bias_rebuild_just_inside_and_past_its_limit(written, conditions, tmp_path):
    limit = parasitics.allowed("c_tail_ff", BIAS_KNOWN[60])
    inside = tmp_path / "inside.toml"
    inside.write_text(text_of(conditions, bias=synthetic_bias(limit - 0.02)))
    past = tmp_path / "past.toml"
    past.write_text(text_of(conditions, bias=synthetic_bias(-limit - 0.02)))
    assert parasitics.compare(written, inside)[1]
    report, within = parasitics.compare(written, past)
    assert not within
    assert any(line.startswith("parasitics: c_tail_ff ") and "past" in line for line in report)
