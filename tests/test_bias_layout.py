# ==============================================================================
# test_bias_layout.py  row rule, refusals and extraction of the bias cell
# ==============================================================================

import re
from pathlib import Path

import pytest

import cells

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "vco2g44" / "design.toml"
CELL    = "vco2g44_bias"
PORTS   = "IBIAS TAIL VSS"
DUMMIES = 4 * 2


def point_design(folder, text=None, **values):
    """The committed design with other [bias] values."""
    text = DESIGN.read_text() if text is None else text
    for key, value in values.items():
        text, found = re.subn(rf"(\[bias\][^\[]*?\n{key}\s*=\s*)[^\s#]+", rf"\g<1>{value}", text)
        assert found == 1, f"no bias.{key} in {DESIGN}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.toml"
    path.write_text(text)
    return path


def draw(folder, design):
    return cells.draw(folder, design, CELL)


def netlist(folder, design):
    return cells.netlist(folder, design, CELL)


def extract(folder, layout, netlist_path):
    return cells.extract(folder, layout, netlist_path, CELL, PORTS, "rc")


def fingers(path):
    """Transistor fingers of the extracted cell, one device a finger."""
    return sum(1 for line in path.read_text().splitlines()
               if line.startswith("X") and "sky130_fd_pr__nfet_01v8" in line.split()
               and line.split()[-2:] == ["w=5", "l=0.5"])


def refused(folder, design):
    drawn = draw(folder, design)
    assert drawn.returncode == 1, drawn.stdout[-2000:]
    assert not (folder / "gds" / f"{CELL}.gds").exists()
    return drawn.stderr


@pytest.fixture(scope="module")
def smallest(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_ratio_24")
    design = point_design(folder, mirror_ratio=24)
    drawn = draw(folder, design)
    assert drawn.returncode == 0, drawn.stderr
    return folder, folder / "gds" / f"{CELL}.gds", netlist(folder, design)


# ------------------------------------------------------------------------------
# Range ends of the mirror ratio
# ------------------------------------------------------------------------------

def test_smallest_ratio_extracts(smallest):
    folder, layout, netlist_path = smallest
    result = extract(folder, layout, netlist_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert fingers(folder / "build" / "extracted" / f"{CELL}.spice") == 4 * 24 + 4 + DUMMIES


def test_largest_ratio_extracts(tmp_path):
    design = point_design(tmp_path, mirror_ratio=60)
    drawn = draw(tmp_path, design)
    assert drawn.returncode == 0, drawn.stderr
    result = extract(tmp_path, tmp_path / "gds" / f"{CELL}.gds", netlist(tmp_path, design))
    assert result.returncode == 0, result.stdout + result.stderr
    assert fingers(tmp_path / "build" / "extracted" / f"{CELL}.spice") == 4 * 60 + 4 + DUMMIES


def test_extract_fails_on_a_mismatch(smallest, tmp_path):
    folder, layout, netlist_path = smallest
    wrong = tmp_path / f"{CELL}.spice"
    wrong.write_text(netlist_path.read_text().replace("W=480 nf=96", "W=500 nf=100", 1))
    assert wrong.read_text() != netlist_path.read_text()
    result = extract(tmp_path, layout, wrong)
    assert result.returncode != 0
    assert "does not match" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Counts the rows hold and refuse
# ------------------------------------------------------------------------------

# 74 is the largest ratio whose rows fit within 130 um
def test_widest_rows_are_drawn(tmp_path):
    drawn = draw(tmp_path, point_design(tmp_path, mirror_ratio=74))
    assert drawn.returncode == 0, drawn.stderr
    width = float(re.search(r"vco2g44_bias: ([\d.]+) x", drawn.stdout).group(1))
    assert 125 < width <= 130


def test_ratio_past_the_row_width_is_refused(tmp_path):
    stderr = refused(tmp_path, point_design(tmp_path, mirror_ratio=75))
    assert "MN1's 300 fingers make the cell" in stderr
    assert "more than the rows can hold within 130.0 um" in stderr


def test_count_off_the_rows_is_refused(tmp_path):
    stderr = refused(tmp_path, point_design(tmp_path, mn0_fingers=2, mirror_ratio=25))
    assert "MN1's 50 fingers must split evenly over both sides of 2 rows" in stderr


def test_odd_diode_count_is_refused(tmp_path):
    stderr = refused(tmp_path, point_design(tmp_path, mn0_fingers=3))
    assert "mn0_fingers must split evenly over the 2 rows, not 3" in stderr


def test_decap_past_three_rows_is_refused(tmp_path):
    stderr = refused(tmp_path, point_design(tmp_path, decap_pf=20))
    assert "16 MIM units do not fill two blocks" in stderr


def test_finger_below_the_buses_is_refused(tmp_path):
    text, found = re.subn(r"(\[cross_pair\][^\[]*?finger_um\s*=\s*)[\d.]+", r"\g<1>2.9", DESIGN.read_text())
    assert found == 1
    stderr = refused(tmp_path, point_design(tmp_path, text=text))
    assert "fingers of 2.9 um leave no room for the source and drain buses" in stderr


# ------------------------------------------------------------------------------
# Missing and garbled design.toml
# ------------------------------------------------------------------------------

def test_missing_section_is_refused(tmp_path):
    text = re.sub(r"\[bias\][^\[]*", "", DESIGN.read_text())
    assert "mirror_ratio" not in text
    stderr = refused(tmp_path, point_design(tmp_path, text=text))
    assert "design.toml: no value for bias.tail_l_um" in stderr


def test_missing_key_is_refused(tmp_path):
    text = re.sub(r"\ndecap_pf\s*=.*", "", DESIGN.read_text())
    assert "decap_pf" not in text
    stderr = refused(tmp_path, point_design(tmp_path, text=text))
    assert "design.toml: no value for bias.decap_pf" in stderr


@pytest.mark.parametrize("ratio", ["abc", "-24", "24.5"])
def test_garbled_ratio_is_refused(tmp_path, ratio):
    stderr = refused(tmp_path, point_design(tmp_path, mirror_ratio=ratio))
    assert "bias.mirror_ratio" in stderr
