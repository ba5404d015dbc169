# ==============================================================================
# test_gm_reduction.py  gm cell's reduced resistance network and its check
# ==============================================================================

import math
from pathlib import Path

import pytest

from gradetank import core_netlist, gm_admittance, reduction, tables
from gradetank.core_netlist import NetlistError
from gradetank.gm_admittance import AdmittanceError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "core_netlist"
GM_RC  = ROOT / "build" / "core_netlist" / "vco2g44_gm.rc.spice"
DESIGN = {"model": {"tt": {"f0_small_ghz": [2.3926]}}, "bias": {"vb_v": 0.02}}


def tt():
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}["tt"]


def cell(path):
    return core_netlist.subcircuit(Path(path).read_text(), "vco2g44_gm", Path(path).name)


def resistance(conductances, a, b):
    return 1 / conductances[tuple(sorted((a, b)))]


# ------------------------------------------------------------------------------
# Exact elimination
# ------------------------------------------------------------------------------

def test_series_piece_and_loop_against_hand_calculation():
    # P-n1 1 ohm, n1-A 2 ohm, and n1-n2-A 4 + 4 ohm beside it:
    # 1 + 2 * 8 / (2 + 8) = 2.6 ohm
    network = {("P", "n1"): 1.0, ("A", "n1"): 1 / 2, ("n1", "n2"): 1 / 4, ("A", "n2"): 1 / 4}
    found = reduction.eliminate(network, {"P", "A"})
    assert list(found) == [("A", "P")]
    assert resistance(found, "P", "A") == pytest.approx(2.6, rel=1e-12)


def test_star_to_delta_against_hand_calculation():
    # a star of 1, 2 and 3 ohm becomes a delta of 11 / R of the far arm
    network = {("P", "hub"): 1.0, ("A", "hub"): 1 / 2, ("B", "hub"): 1 / 3}
    found = reduction.eliminate(network, {"P", "A", "B"})
    assert resistance(found, "P", "A") == pytest.approx(11 / 3, rel=1e-12)
    assert resistance(found, "P", "B") == pytest.approx(11 / 2, rel=1e-12)
    assert resistance(found, "A", "B") == pytest.approx(11, rel=1e-12)


def test_dead_end_is_dropped():
    network = {("P", "A"): 0.1, ("A", "stub"): 1.0}
    assert reduction.eliminate(network, {"P", "A"}) == {("A", "P"): pytest.approx(0.1)}


# ------------------------------------------------------------------------------
# Groups and negligible resistors
# ------------------------------------------------------------------------------

def test_group_is_the_mean_voltage_of_its_terminals():
    # a 1 ohm trunk to 10 and 30 ohm arms: with the current split evenly the
    # mean voltage is 1 + (10 + 30) / 4 = 11 ohm times the current
    network = {("P", "hub"): 1.0, ("hub", "t1"): 1 / 10, ("hub", "t2"): 1 / 30}
    exact = reduction.eliminate(network, {"P", "t1", "t2"})
    found, renamed, share = reduction.grouped(exact, {"P"}, {"t1": "drain", "t2": "drain"})
    assert renamed == {"t1": "P__drain", "t2": "P__drain"}
    assert list(found) == [("P", "P__drain")]
    assert resistance(found, "P", "P__drain") == pytest.approx(11.0, rel=1e-9)
    assert share < 1e-12


def test_strong_negative_coupling_joins_its_groups():
    # the mean of a near and a far terminal leaves s1 and s2, which hang off
    # them, coupled by a third of their own conductance with the wrong sign
    network = {("P", "t1"): 1.0, ("s1", "t1"): 1.0, ("P", "t2"): 0.01, ("s2", "t2"): 1.0}
    found, renamed, share = reduction.grouped(network, {"P"}, {"t1": "drain", "t2": "drain"})
    assert renamed == {"s2": "s1", "t1": "P__drain", "t2": "P__drain"}
    assert found and all(value > 0 for value in found.values())
    assert share == 0.0


def test_piece_without_port_is_kept():
    network = {("a", "b"): 0.5, ("b", "c"): 0.25}
    found, renamed, _ = reduction.grouped(network, {"P"}, {"a": "drain", "c": "drain"})
    assert found == network and renamed == {}


def test_group_name_taken_by_a_node_is_refused():
    network = {("P", "t1"): 0.1, ("P", "P__drain"): 0.1}
    with pytest.raises(reduction.ReductionError, match="P__drain is already a node"):
        reduction.grouped(network, {"P"}, {"t1": "drain"})


@pytest.mark.parametrize("order", [0, 1])
def test_largest_negative_share_first_in_both_orders(order):
    items = [(("a", "b"), -0.02), (("c", "d"), -0.05), (("a", "c"), 1.0), (("b", "d"), 1.0)]
    shares = reduction.negative_shares(dict(items[::-1] if order else items))
    assert [(round(share, 9), a, b) for share, a, b in shares] == [(0.05, "c", "d"), (0.02, "a", "b")]


def test_negligible_resistor_is_dropped_and_the_strongest_kept():
    # x and y each hold 0.1 S besides x-y, so x-y is negligible below
    # 1.001001e-4 S; the lone resistor of z is weaker still and stays
    network = {("x", "y"): 1.000e-4, ("w", "x"): 0.1, ("w", "y"): 0.1, ("v", "z"): 1e-6, ("v", "w"): 1.0}
    kept = reduction.negligible(network)
    assert ("x", "y") not in kept
    assert ("v", "z") in kept
    assert len(kept) == len(network) - 1
    assert ("x", "y") in reduction.negligible({**network, ("x", "y"): 1.002e-4})


# ------------------------------------------------------------------------------
# The gm cell's network
# ------------------------------------------------------------------------------

def test_fingers_keep_a_line_each():
    ports, body = cell(CASES / "gm_rc.spice")
    lines, summary = core_netlist.reduced_network(ports, body, "gm_rc")
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 6
    # X0 and X1 are one kind of finger with drain and source swapped; X0's
    # drain also holds a capacitor, so it keeps its node
    assert devices[0][1:5] == ["OUTP__t1", "OUTN__gate0", "TAIL__diffusion0", "TAIL__body"]
    assert devices[1][1:5] == ["TAIL__diffusion0", "OUTN__gate0", "OUTP__diffusion0", "TAIL__body"]
    assert devices[4][4] == devices[5][4] == "VB__body"
    assert "Cw2 OUTP__t1 VSS 1e-15" in lines
    assert summary["resistors_before"] == 34
    assert summary["nodes"] < summary["nodes_before"]


@pytest.mark.parametrize("line", ["Rw0 OUTP OUTP__n1 half", "Rw0 OUTP OUTP__n1 -0.5", "Rw0 OUTP OUTP__n1",
                                  "V1 OUTP OUTP__n1 1"])
def test_garbled_netlist_is_refused(line):
    ports, body = cell(CASES / "gm_rc.spice")
    body = [line if item.startswith("Rw0 ") else item for item in body]
    with pytest.raises(NetlistError, match="is not"):
        core_netlist.reduced_network(ports, body, "gm_rc")


def admittance_rows(full, reduced, folder):
    return gm_admittance.check({"full": full, "reduced": reduced}, tt(), DESIGN, folder)


def test_reduced_gm_cell_against_the_full_one_at_f0(tmp_path):
    assert GM_RC.is_file(), f"{GM_RC} is missing; 'make core-netlist' writes it before the tests"
    ports, body = cell(GM_RC)
    lines, summary = core_netlist.reduced_network(ports, body, "gm cell")
    assert summary["resistors"] < summary["resistors_before"] / 5
    f0, vb = gm_admittance.conditions(DESIGN)
    log = tables.run_ngspice(tmp_path, gm_admittance.deck({"full": (ports, body), "reduced": (ports, lines)},
                                                          tt(), f0, vb), name="admittance")
    found = gm_admittance.admittances(log)
    for drive in gm_admittance.DRIVES:
        full, reduced = found[("full", drive, "f0")], found[("reduced", drive, "f0")]
        capacitance = [value.imag / (2 * math.pi * f0) for value in (full, reduced)]
        assert capacitance[0] > 0
        assert capacitance[1] == pytest.approx(capacitance[0], rel=0.005), drive
        assert reduced.real == pytest.approx(full.real, rel=0.005), drive


def test_reduction_just_past_the_limit_is_refused(tmp_path):
    full = cell(CASES / "gm_rc.spice")
    with pytest.raises(AdmittanceError, match=r"cm admittance at f0 is 0\.510% off the full one's, more than 0\.5%"):
        admittance_rows(full, cell(CASES / "gm_rc_past.spice"), tmp_path / "past")
    rows = admittance_rows(full, cell(CASES / "gm_rc_within.spice"), tmp_path / "within")
    assert gm_admittance.worst(rows)["real_error"] == pytest.approx(0.0049, abs=2e-5)


# ------------------------------------------------------------------------------
# The check's rows
# ------------------------------------------------------------------------------

def row(drive, real_error, imag_error):
    return {"drive": drive, "point": "f0", "full": 1e-3 + 1e-3j, "reduced": 1e-3 + 1e-3j,
            "real_error": real_error, "imag_error": imag_error}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_both_orders(order):
    rows = [row("diff", 0.001, 0.002), row("tail", 0.003, 0.0005)]
    assert gm_admittance.worst(rows[::-1] if order else rows)["drive"] == "tail"


@pytest.mark.parametrize("part", ["real_error", "imag_error"])
def test_either_part_just_past_the_limit_is_refused(part):
    with pytest.raises(AdmittanceError, match="more than 0.5%"):
        gm_admittance.judged([row("diff", 0.001, 0.001), {**row("cm", 0.001, 0.001), part: 0.00501}])
    assert gm_admittance.judged([{**row("cm", 0.001, 0.001), part: 0.00499}])


@pytest.mark.parametrize("rows", [[row("diff", float("nan"), 0.001)], [row("diff", 0.001, float("nan"))], []])
def test_rows_without_a_usable_error_are_refused(rows):
    with pytest.raises(AdmittanceError):
        gm_admittance.judged(rows)


def full_log():
    lines = []
    for netlist in gm_admittance.NETLISTS:
        for drive in gm_admittance.DRIVES:
            for point in gm_admittance.POINTS:
                lines += [f"{netlist}_{drive}_{point}_re = 1.0e-03", f"{netlist}_{drive}_{point}_im = 2.0e-03"]
    return "\n".join(lines)


def test_log_with_every_value_is_read():
    found = gm_admittance.admittances(full_log())
    assert len(found) == 12 and found[("reduced", "tail", "2f0")] == 1e-3 + 2e-3j


@pytest.mark.parametrize("old, new", [("reduced_cm_2f0_im = 2.0e-03", ""),
                                      ("reduced_cm_2f0_im = 2.0e-03", "reduced_cm_2f0_im = 2.0e-0x3"),
                                      ("reduced_cm_2f0_im = 2.0e-03", "reduced_cm_2f0_im = nan"),
                                      ("full_diff_f0_re = 1.0e-03",
                                       "full_diff_f0_re = 1.0e-03\nfull_diff_f0_re = 1.0e-03")])
def test_missing_or_garbled_log_is_refused(old, new):
    with pytest.raises(AdmittanceError):
        gm_admittance.admittances(full_log().replace(old, new))


def test_zero_full_admittance_is_refused():
    found = gm_admittance.admittances(full_log().replace("full_cm_f0_re = 1.0e-03", "full_cm_f0_re = 0")
                                      .replace("full_cm_f0_im = 2.0e-03", "full_cm_f0_im = 0"))
    with pytest.raises(AdmittanceError, match="is zero"):
        gm_admittance.compared(found)


@pytest.mark.parametrize("design", [{}, {"model": {"tt": {"f0_small_ghz": []}}, "bias": {"vb_v": 0.02}},
                                    {"model": {"tt": {"f0_small_ghz": [-1.0]}}, "bias": {"vb_v": 0.02}}])
def test_design_without_usable_conditions_is_refused(design):
    with pytest.raises(AdmittanceError):
        gm_admittance.conditions(design)


def test_cell_with_other_ports_is_refused(tmp_path):
    ports, body = cell(CASES / "gm_rc.spice")
    with pytest.raises(AdmittanceError, match="ports"):
        admittance_rows((ports[:-1], body), (ports, body), tmp_path)
