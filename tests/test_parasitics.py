# ==============================================================================
# test_parasitics.py  layout parasitics of the gm cell
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from gradetank import parasitics, plan as plan_module
from gradetank.design import DesignError
from gradetank.parasitics import ParasiticsError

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


def synthetic(offsets=None):
    """Values of the known coefficients at the drawing points, one point moved by offsets."""
    measured = []
    for index, (cross, aux) in enumerate(parasitics.POINTS):
        figures = {name: constant + per_cross * cross + per_aux * aux
                   for name, (constant, per_cross, per_aux) in KNOWN.items()}
        if offsets and index == 0:
            figures = {name: value + offsets.get(name, 0.0) for name, value in figures.items()}
        measured.append(figures)
    return measured


@pytest.fixture(scope="module")
def written(conditions, tmp_path_factory):
    path = tmp_path_factory.mktemp("file") / "parasitics.toml"
    path.write_text(parasitics.file_text("vco2g44", conditions, parasitics.POINTS, synthetic(),
                                         "gradetank parasitics plans/vco2g44.toml"))
    return path


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_conditions_of_the_plan(conditions):
    # the largest tail of the search, 53 times 25 uA, and the middle of the VB range
    assert conditions["corner"].name == "tt"
    assert conditions["tail_ma"] == pytest.approx(1.325)
    assert conditions["vb_v"] == pytest.approx(0.2)
    assert conditions["frequency_ghz"] == pytest.approx(2.44)


def test_points_span_the_sizing_ranges():
    from gradetank import size
    ranges = {name: (low, high) for name, low, high, _ in size.VARIABLES}
    assert parasitics.CROSS_RANGE == (8, 8 * ranges["cross_groups"][1])
    assert parasitics.AUX_RANGE == (8 * ranges["aux_groups"][0], 8 * ranges["aux_groups"][1])
    assert 8 * ranges["cross_groups"][0] // 2 in {cross for cross, _ in parasitics.POINTS}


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

def test_fit_recovers_known_coefficients():
    for name, known in KNOWN.items():
        coefficients, residuals = parasitics.fit(parasitics.POINTS, [item[name] for item in synthetic()])
        assert coefficients == pytest.approx(known, abs=1e-9)
        assert parasitics.largest(residuals) < 1e-9


def test_fit_reports_the_residual():
    values = [item["c_diff_ff"] for item in synthetic({"c_diff_ff": 3.0})]
    coefficients, residuals = parasitics.fit(parasitics.POINTS, values)
    matrix = np.array([[1.0, cross, aux] for cross, aux in parasitics.POINTS])
    assert residuals == pytest.approx(np.array(values) - matrix @ coefficients)
    assert sum(residuals) == pytest.approx(0.0, abs=1e-9)
    assert parasitics.largest(residuals) == pytest.approx(abs(residuals[0]))
    assert 0 < parasitics.largest(residuals) < 3.0


def test_largest_residual_in_both_orders():
    assert parasitics.largest([0.5, -2.0]) == 2.0
    assert parasitics.largest([-2.0, 0.5]) == 2.0
    assert parasitics.largest([-0.5, 2.0]) == 2.0


def test_fit_needs_both_variables():
    with pytest.raises(ParasiticsError):
        parasitics.fit([(8, 16), (24, 16), (48, 16), (96, 16)], [1.0, 2.0, 3.0, 4.0])


# ------------------------------------------------------------------------------
# File and reader
# ------------------------------------------------------------------------------

def test_reader_gives_the_fit_in_farads(written):
    terms = parasitics.load(written).gm(24, 16)
    assert terms["c_diff_f"] == pytest.approx((40.0 + 1.5 * 24 + 2.0 * 16) * 1e-15)
    assert terms["c_cm_f"] == pytest.approx((-5.0 - 0.25 * 24 + 0.125 * 16) * 1e-15)
    assert terms["gneg_ratio"] == pytest.approx(1.0 - 0.002 * 24 - 0.004 * 16)


def test_reader_takes_the_drawn_edges(written):
    terms = parasitics.load(written)
    for cross, aux in ((8, 8), (96, 32), (8, 32), (96, 8)):
        assert terms.gm(cross, aux)["c_diff_f"] > 0


@pytest.mark.parametrize("cross, aux", [(7, 16), (97, 16), (48, 7), (48, 33)])
def test_size_past_the_drawn_points_is_refused(written, cross, aux):
    with pytest.raises(ParasiticsError, match="drawn at"):
        parasitics.load(written).gm(cross, aux)


def test_written_file_holds_the_residual(conditions, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(parasitics.file_text("vco2g44", conditions, parasitics.POINTS, synthetic({"gneg_ratio": 0.02}),
                                         "gradetank parasitics plans/vco2g44.toml"))
    text = path.read_text()
    assert "residual_c_diff_ff  = 0.00" in text
    residual = float(text.split("residual_gneg_ratio = ")[1].split()[0])
    assert 0.005 < residual < 0.02
    parasitics.load(path)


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


@pytest.mark.parametrize("key", ["frequency_ghz", "cross_fingers  ", "c_cm_ff        ", "residual_gneg_ratio"])
def test_missing_key_fails(written, tmp_path, key):
    path = tmp_path / "parasitics.toml"
    path.write_text("\n".join(line for line in written.read_text().splitlines() if not line.startswith(key)))
    with pytest.raises(ParasiticsError):
        parasitics.load(path)


def test_point_that_the_fit_does_not_give_fails(written, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(written.read_text().replace("c_diff_ff     = 84.00", "c_diff_ff     = 94.00", 1))
    with pytest.raises(ParasiticsError, match="residual"):
        parasitics.load(path)


def test_reader_error_is_a_design_error(tmp_path):
    with pytest.raises(DesignError):
        parasitics.load(tmp_path / "parasitics.toml")


def test_committed_file_is_readable():
    terms = parasitics.load(COMMITTED)
    assert terms.points == parasitics.POINTS
    assert (terms.cross_range, terms.aux_range) == (parasitics.CROSS_RANGE, parasitics.AUX_RANGE)
    assert terms.gm(24, 16)["gneg_ratio"] > 0
