# ==============================================================================
# test_gm_parasitics.py  netlist variants and wire classes of the study
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "calc"))

import gm_parasitics as study  # noqa: E402
from gm_parasitics import StudyError  # noqa: E402

SMALL = ROOT / "tests" / "cases" / "gm_extracted_small.spice"


@pytest.fixture
def lines():
    return study.parse(SMALL)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def capacitors(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("C")]


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def test_last_step_is_the_netlist(lines):
    name, direct, kept, dummies = study.CHAIN[-1]
    assert study.variant(lines, direct, kept, dummies) == "\n".join(lines) + "\n"


def test_first_step_ties_every_terminal_and_drops_the_tank_dummy(lines):
    name, direct, kept, dummies = study.CHAIN[0]
    text = study.variant(lines, direct, kept, dummies)
    assert devices(text) == [
        ["X0", "OUTP", "OUTN", "TAIL", "TAIL", "sky130_fd_pr__nfet_01v8", "ad=0.725", "pd=5.29",
         "as=0.725", "ps=5.29", "w=5", "l=0.15"],
        ["X1", "OUTN", "OUTP", "OUTN", "VB", "sky130_fd_pr__nfet_01v8", "ad=0.725", "pd=5.29",
         "as=0", "ps=0", "w=5", "l=0.5"]]
    assert capacitors(text) == []


def test_gate_step_keeps_only_the_cross_gate_behind_its_resistor(lines):
    name, direct, kept, dummies = study.CHAIN[2]
    assert name == "cross-pair gate resistance"
    cross, aux, dummy = devices(study.variant(lines, direct, kept, dummies))
    assert cross[1:5] == ["OUTP", "OUTN__label2xt2", "TAIL", "TAIL"]
    assert aux[1:5] == ["OUTN", "OUTP", "OUTN", "VB"]
    assert dummy[1:5] == ["OUTP", "OUTP", "OUTP", "VB"]


def test_wiring_steps_add_one_class_each(lines):
    found = [capacitors(study.variant(lines, *step[1:])) for step in study.CHAIN[5:]]
    assert found == [["Cw0"], ["Cw0", "Cw1"], ["Cw0", "Cw1", "Cw2"],
                     ["Cw0", "Cw1", "Cw2", "Cw3"], ["Cw0", "Cw1", "Cw2", "Cw3", "Cw4"]]


@pytest.mark.parametrize("pair, kind", [
    (("OUTP", "OUTN"), "across"), (("OUTN", "OUTP"), "across"),
    (("TAIL", "OUTP"), "tail"), (("OUTN", "TAIL"), "tail"),
    (("VB", "OUTN"), "vb"), (("OUTP", "VSS"), "supply"), (("TAIL", "VDD"), "rest")])
def test_pair_classes_in_both_orders(pair, kind):
    assert study.pair_class(*pair) == kind


def test_wiring_by_pair(lines):
    pairs = study.wiring_by_pair(lines)
    assert pairs[("OUTN", "OUTP")] == pytest.approx(8.0)
    assert pairs[("TAIL", "VDD")] == pytest.approx(9.0)


def test_tank_figures():
    pairs = {("OUTN", "OUTP"): 10.0, ("OUTP", "TAIL"): 6.0, ("OUTN", "TAIL"): 4.0, ("TAIL", "VDD"): 50.0}
    across, node, differential = study.tank_figures(pairs)
    assert (across, node, differential) == (10.0, 5.0, 12.5)


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

def test_node_on_no_port_fails(lines):
    garbled = [line.replace("TAIL__label1xt3", "XYZ__label9xt3") for line in lines]
    with pytest.raises(StudyError, match="XYZ__label9xt3 is on no port"):
        study.variant(garbled, set(), {"across"}, True)


def test_body_off_the_pockets_fails(lines):
    garbled = [line.replace("TAIL__label1xt4 sky130", "VSS sky130") for line in lines]
    with pytest.raises(StudyError, match="body on VSS"):
        study.variant(garbled, set(), set(), True)


def test_netlist_without_resistors_fails(tmp_path):
    path = tmp_path / "no_r.spice"
    path.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("R")))
    with pytest.raises(StudyError, match="an rc extraction"):
        study.parse(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        study.parse(tmp_path / "none.spice")


def test_unknown_capacitance_rule_fails():
    with pytest.raises(StudyError, match="no wire class"):
        study.rule_class(["defaultoverlap", "allm1", "metal1", "mystery", "plane", "1.0"])


def test_rule_classes():
    assert study.rule_class(["defaultsidewall", "allm2", "metal2", "50", "0.3"]) == "metal 2 buses side by side"
    assert study.rule_class(["defaultoverlap", "allm2", "metal2", "allm1", "metal1", "133.86"]) \
        == "metal 1 under metal 2"
    assert study.rule_class(["defaultsidewall", "allm4", "metal4", "94.0", "0.57"]) is None


def test_study_deck_needs_a_control_block(tmp_path):
    bench = tmp_path / "tb.spice"
    bench.write_text("* title\nr1 a 0 1\n.end\n")
    with pytest.raises(StudyError, match="no .endc"):
        study.study_deck(bench, tmp_path)


def test_every_nominal_rule_of_the_kit_has_a_class():
    tech = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech").read_text()
    classes = study.rule_lines(tech.splitlines())
    assert "metal 2 buses side by side" in classes
    assert "well and deep n-well junctions" in classes


def test_study_deck_leaves_out_the_search(tmp_path):
    bench = tmp_path / "tb.spice"
    bench.write_text("* title\nr1 a 0 1\n.control\nop\necho end_code = 1\noption klu\ntran 1p 1n\n.endc\n.end\n")
    text = study.study_deck(bench, tmp_path).read_text()
    assert "tran" not in text and "option klu" not in text
    assert text.index("echo end_code = 1") < text.index("echo gm_cdiff_ff") < text.index(".endc")


def test_study_deck_needs_the_search(tmp_path):
    bench = tmp_path / "tb.spice"
    bench.write_text("* title\nr1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(StudyError, match="no band-edge search"):
        study.study_deck(bench, tmp_path)
