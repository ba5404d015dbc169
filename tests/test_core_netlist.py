# ==============================================================================
# test_core_netlist.py  core netlist of its cells and its own routing
# ==============================================================================

import math
from pathlib import Path

import pytest

from gradetank import core_netlist, tables
from gradetank.core_netlist import NetlistError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_netlist"
CELLS = ("vco2g44_gm", "vco2g44_tank")


def texts():
    return ((CASES / "core_schematic.spice").read_text(), (CASES / "core_c.spice").read_text(),
            {"vco2g44_gm": (CASES / "gm_c.spice").read_text(), "vco2g44_tank": (CASES / "tank_c.spice").read_text()})


def composed(schematic=None, core=None, cells=None):
    base_schematic, base_core, base_cells = texts()
    cells = cells or base_cells
    return core_netlist.compose(schematic or base_schematic, core or base_core, cells, cells)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_routing_is_the_core_less_its_cells():
    text, report = composed()
    # OUTP-OUTN 12 - 10, OUTP-VSS 9 - 3 - 4, OUTP-VDD 1; OUTN-VSS is all the cells'
    assert report["routing_ff"] == pytest.approx(5.0)
    assert report["capacitors"] == 3
    # TAIL-VSS shielded by 0.01 fF, the tank's inner net PA0 reached by 0.1 fF
    assert report["left_out_ff"] == pytest.approx(0.11)
    assert report["c_diff_ff"] == pytest.approx(2.0 + 3.0 / 4)
    assert "XGM OUTP OUTN TAIL VDD VSS vco2g44_gm_in_core" in text
    assert "Cr0 OUTN OUTP 2e-15" in text


@pytest.mark.parametrize("order", [0, 1])
def test_routing_in_both_orders_of_the_cells(order):
    core = {("outp", "vss"): 9e-15, ("outn", "outp"): 3e-15}
    cells = [{("outp", "vss"): 4e-15}, {("outp", "vss"): 3e-15, ("outn", "outp"): 4e-15}]
    kept, shielded = core_netlist.routing(core, cells[::-1] if order else cells)
    assert kept == {("outp", "vss"): pytest.approx(2e-15)}
    assert shielded == pytest.approx(1e-15)


def test_left_out_just_past_its_limit_is_refused():
    schematic, core, _ = texts()
    # the core holds 35.6 fF, so 1% is 0.356 fF; 0.37 fF is left out
    past = core.replace("Cw4 xtank_pa0 VSS 2.1e-15", "Cw4 xtank_pa0 VSS 2.36e-15")
    with pytest.raises(NetlistError, match="more than 1%"):
        composed(core=past)
    within = core.replace("Cw4 xtank_pa0 VSS 2.1e-15", "Cw4 xtank_pa0 VSS 2.33e-15")
    assert composed(core=within)[1]["left_out_ff"] == pytest.approx(0.34)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_garbled_capacitor_is_refused():
    _, core, _ = texts()
    with pytest.raises(NetlistError, match="is not 'C a b farads'"):
        composed(core=core.replace("Cw5 OUTP VDD 1e-15", "Cw5 OUTP VDD one"))


def test_core_ports_must_be_the_schematic_ones():
    _, core, _ = texts()
    with pytest.raises(NetlistError, match="ports"):
        composed(core=core.replace(".subckt vco2g44_core OUTP OUTN VDD VSS", ".subckt vco2g44_core OUTP OUTN VSS"))


def test_missing_cell_netlist_is_refused():
    _, _, cells = texts()
    with pytest.raises(NetlistError, match="no subcircuit vco2g44_tank"):
        composed(cells={"vco2g44_gm": cells["vco2g44_gm"], "vco2g44_tank": cells["vco2g44_gm"]})


def test_core_placing_another_cell_is_refused():
    schematic, _, _ = texts()
    with pytest.raises(NetlistError, match="not one each"):
        composed(schematic=schematic.replace("XTANK OUTP OUTN VDD VSS vco2g44_tank", "XTANK OUTP OUTN VDD VSS other"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        core_netlist.read(tmp_path / "none.spice")


# ------------------------------------------------------------------------------
# Differential capacitance against a second simulation
# ------------------------------------------------------------------------------

def test_differential_capacitance_against_ngspice(tmp_path):
    caps = {("outn", "outp"): 2e-15, ("outp", "vss"): 6e-15, ("outn", "vdd"): 4e-15, ("tail", "vss"): 9e-15}
    corner = {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}["tt"]
    lines = ["* routing capacitors alone", *tables.model_lines(corner),
             *(f"c{index} {a} {b} {value:g}" for index, ((a, b), value) in enumerate(caps.items())),
             "vvss vss 0 0", "vvdd vdd 0 1", "rtail tail 0 1",
             "vp outp 0 dc 0 ac 0.5", "vn outn 0 dc 0 ac 0.5 180",
             ".control", "ac lin 1 1e9 1e9",
             "let c = imag((i(vn) - i(vp)) / 2) / (2 * pi * 1e9) * 1e15", "print c", ".endc", ".end"]
    log = tables.run_ngspice(tmp_path / "ac", "\n".join(lines) + "\n")
    simulated = next(float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("c ="))
    assert math.isfinite(simulated)
    assert core_netlist.differential_ff(caps) == pytest.approx(simulated, rel=0.01)
    assert core_netlist.differential_ff(caps) == pytest.approx(2.0 + (6.0 + 4.0) / 4)


# ------------------------------------------------------------------------------
# Parallel devices
# ------------------------------------------------------------------------------

def fingers():
    _, body = core_netlist.subcircuit((CASES / "fingers.spice").read_text(), "vco2g44_bias", "fingers")
    return body


def test_parallel_fingers_are_one_device():
    lines = core_netlist.merged(fingers(), "fingers")
    mirror = [line for line in lines if line.startswith("X0 ")]
    # X1 and X2 have source and drain the other way round, so their drain
    # areas count as X0's sources
    assert mirror == ["X0 TAIL ng VSS VSS sky130_fd_pr__nfet_01v8 w=15 ad=2.175 as=3.625 pd=15.87 ps=26.45 l=0.5 "
                      "nf=3"]
    assert any(line.startswith("X3 VSS VSS VSS VSS") for line in lines)
    assert any(line.startswith("X4 IBIAS IBIAS VSS VSS") and "nf=1" in line for line in lines)
    # varactors keep a line each, so that each draws its own mismatch
    assert "X5 TAIL IBIAS VSS sky130_fd_pr__cap_var_lvt w=3 l=0.35" in lines
    assert "X6 TAIL IBIAS VSS sky130_fd_pr__cap_var_lvt w=3 l=0.35" in lines
    assert "Cw0 TAIL VSS 1e-15" in lines
    assert sum(1 for line in lines if line.startswith("X")) == 5


def test_garbled_device_parameter_is_refused():
    body = [line.replace("w=5 l=0.5", "w=five l=0.5", 1) for line in fingers()]
    with pytest.raises(NetlistError, match="'w=five' is not a numeric parameter"):
        core_netlist.merged(body, "fingers")


def test_merged_mirror_against_its_fingers(tmp_path):
    # the same operating point and the same small-signal capacitance, by a
    # second simulation of the fingers as Magic lists them
    corner = {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}["tt"]
    _, body = core_netlist.subcircuit((CASES / "fingers.spice").read_text(), "vco2g44_bias", "fingers")
    results = []
    for name, lines in (("fingers", body), ("merged", core_netlist.merged(body, "fingers"))):
        deck = ["* mirror", *tables.model_lines(corner), ".subckt cell IBIAS TAIL VSS", *lines, ".ends",
                "x1 ibias tail 0 cell", "vng x1.ng 0 dc 0.7", "vi ibias 0 dc 0.7", "vt tail 0 dc 0.5 ac 1",
                ".control", "op", "let id = -i(vt) * 1e6", "print id", "ac lin 1 1e9 1e9",
                "let c = imag(-i(vt)) / (2 * pi * 1e9) * 1e15", "print c", ".endc", ".end"]
        log = tables.run_ngspice(tmp_path / name, "\n".join(deck) + "\n")
        found = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.splitlines()
                 if line.strip().startswith(("id =", "c ="))}
        results.append(found)
    assert results[0]["id"] > 10
    assert results[1]["id"] == pytest.approx(results[0]["id"], rel=1e-3)
    # BSIM4 takes a junction perimeter of nf fingers a little otherwise: 1.0%
    assert results[1]["c"] == pytest.approx(results[0]["c"], rel=0.02)


@pytest.mark.parametrize("text, value", [("1.39656k", 1396.56), ("5.6f", 5.6e-15), ("2meg", 2e6), ("1e-3", 1e-3),
                                         ("-0.5u", -0.5e-6)])
def test_spice_numbers_with_their_scale(text, value):
    assert core_netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2x", "k", "", "1..2"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        core_netlist.spice_number(text)
