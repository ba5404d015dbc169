# ==============================================================================
# test_isf_cost.py  readers and netlist variants of the ISF cost study
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "calc"))

import isf_cost  # noqa: E402
from isf_cost import CostError  # noqa: E402

from gradetank import tables  # noqa: E402

VARACTOR = "sky130_fd_pr__cap_var_lvt"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_cpu_of_time_output(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("12.34 0.56\n")
    assert isf_cost.read_cpu(path) == pytest.approx(12.90)


@pytest.mark.parametrize("text", ["", "12.34\n", "12.34 zero\n", "Command exited with non-zero status 1\n1.2 0.3\n"])
def test_unreadable_cpu_fails(tmp_path, text):
    path = tmp_path / "cpu.txt"
    path.write_text(text)
    with pytest.raises(CostError):
        isf_cost.read_cpu(path)


def test_missing_cpu_file_fails(tmp_path):
    with pytest.raises(CostError):
        isf_cost.read_cpu(tmp_path / "none.txt")


PROFILE = """cost: op
Total analysis time (seconds) = 0.5
cost: tran
Total analysis time (seconds) = 4.5
cost: noise
Total analysis time (seconds) = 4.75
"""


def test_profile_by_analysis():
    assert isf_cost.read_profile(PROFILE) == [("op", 0.5), ("tran", 4.0), ("noise", 0.25)]


@pytest.mark.parametrize("text, match", [
    ("", "no 'cost:' marker"),
    (PROFILE.replace("Total analysis time (seconds) = 4.5\n", ""), "not followed"),
    (PROFILE.replace("= 4.5", "= four"), "not followed"),
    (PROFILE.replace("= 4.75", "= 4.25"), "falls"),
])
def test_unreadable_profile_fails(text, match):
    with pytest.raises(CostError, match=match):
        isf_cost.read_profile(text)


def test_instrumented_marks_each_analysis():
    code = "op\n* tran in a comment\n  tran 1p 1n\nnoise v(a) v1 lin 1 1 1\nlet x = 1"
    lines = isf_cost.instrumented(code).splitlines()
    assert lines.count("echo cost: op") == 1 and lines.count("  echo cost: tran") == 1
    assert lines.count("echo cost: noise") == 1 and len([line for line in lines if "rusage" in line]) == 3


# ------------------------------------------------------------------------------
# Netlist variants
# ------------------------------------------------------------------------------

SEPARATE = "\n".join([".subckt tank OUTP OUTN VTUNE VSS",
                      *(f"X{k} OUTP VTUNE VSS {VARACTOR} w=3 l=0.35" for k in range(27)),
                      *(f"X{27 + k} OUTN VTUNE VSS {VARACTOR} w=3 l=0.35" for k in range(27)),
                      "C1 OUTP OUTN 1f", ".ends tank"])


def test_varactors_joined_by_count():
    text = isf_cost.joined_varactors(SEPARATE)
    lines = text.splitlines()
    assert f"X0 OUTP VTUNE VSS {VARACTOR} w=3 l=0.35 vm=27" in lines
    assert f"X27 OUTN VTUNE VSS {VARACTOR} w=3 l=0.35 vm=27" in lines
    assert sum(1 for line in lines if VARACTOR in line) == 2
    # 26 times the kit's fixed 0.15 fF at each terminal
    assert "CX0g OUTP VSS 3.9e-15" in lines and "CX0w VTUNE VSS 3.9e-15" in lines


@pytest.mark.parametrize("line, match", [
    (f"X9 OUTP VTUNE {VARACTOR} w=3 l=0.35", "is not"),
    (f"X9 OUTP VTUNE VSS {VARACTOR} w=3 l=0.35 vm=2", "already a multiple"),
    (f"X9 OUTP VTUNE VSS {VARACTOR} w=3 l", "is not"),
])
def test_garbled_varactor_is_refused(line, match):
    with pytest.raises(CostError, match=match):
        isf_cost.joined_varactors(SEPARATE.replace(".ends tank", line + "\n.ends tank"))


def test_nothing_to_join_is_refused():
    with pytest.raises(CostError, match="no"):
        isf_cost.joined_varactors(".subckt tank A B\nC1 A B 1f\n.ends tank")


def test_joined_varactors_against_separate_ones_at_f0(tmp_path):
    # capacitance and conductance across OUTP and OUTN at 2.44 GHz, each side
    # at 0.5 V of gate to well, both netlists in one ngspice run at tt
    corner = {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}["tt"]
    joined = isf_cost.joined_varactors(SEPARATE).replace(".subckt tank ", ".subckt joined ").replace(
        ".ends tank", ".ends joined")
    deck = "\n".join(["* joined against separate varactors", *tables.model_lines(corner), ".temp 27",
                      SEPARATE, joined,
                      "xs SP SN VT 0 tank", "xj JP JN VT 0 joined",
                      "vsp SP 0 dc 1 ac 0.5", "vsn SN 0 dc 1 ac 0.5 180",
                      "vjp JP 0 dc 1 ac 0.5", "vjn JN 0 dc 1 ac 0.5 180", "vt VT 0 dc 0.5",
                      ".control", "ac lin 1 2.44e9 2.44e9",
                      "let ys = (i(vsn) - i(vsp)) / 2", "let yj = (i(vjn) - i(vjp)) / 2",
                      "let gs = real(ys)", "let bs = imag(ys)", "let gj = real(yj)", "let bj = imag(yj)",
                      "echo result $&gs $&bs $&gj $&bj", ".endc", ".end"])
    (tmp_path / "deck.spice").write_text(deck)
    (tmp_path / ".spiceinit").write_text(tables.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^result (\S+) (\S+) (\S+) (\S+)", result.stdout, re.M)
    assert match, result.stdout[-800:]
    gs, bs, gj, bj = (float(value) for value in match.groups())
    assert bs > 0 and gs > 0
    assert bj == pytest.approx(bs, rel=0.005) and gj == pytest.approx(gs, rel=0.005)
    # about 27 x 7 fF a side, half that across the tank
    assert 50e-15 < bs / (2 * math.pi * 2.44e9) < 200e-15


NETWORK = """.subckt vco2g44_gm_in_core OUTP OUTN TAIL
R1 OUTP a 10
R2 a b 20
X1 b OUTN TAIL TAIL sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 a TAIL 1f
C2 a b 1f
.ends vco2g44_gm_in_core
"""


def test_merged_network_joins_the_resistors_nodes():
    text = isf_cost.merged_network(NETWORK)
    assert "R1" not in text and "R2" not in text
    assert "X1 OUTP OUTN TAIL TAIL sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert "C1 OUTP TAIL 1f" in text and "C2" not in text


def test_merged_network_of_a_missing_cell_fails():
    with pytest.raises(CostError, match="no subcircuit"):
        isf_cost.merged_network(NETWORK.replace("vco2g44_gm_in_core", "other"))
