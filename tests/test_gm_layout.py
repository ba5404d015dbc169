# ==============================================================================
# test_gm_layout.py  row rule and extraction of the gm cell
# ==============================================================================

import re
from pathlib import Path

import pytest

import cells

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "vco2g44" / "design.toml"
PORTS   = "OUTP OUTN TAIL VB VDD VSS"


def point_design(folder, cross=None, aux=None):
    """The committed design with other finger counts."""
    text = DESIGN.read_text()
    for section, count in (("cross_pair", cross), ("aux_pair", aux)):
        if count is not None:
            text, found = re.subn(rf"(\[{section}\][^\[]*?fingers\s*=\s*)\d+", rf"\g<1>{count}", text)
            assert found == 1, f"no {section}.fingers in {DESIGN}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.toml"
    path.write_text(text)
    return path


def draw(folder, design):
    return cells.draw(folder, design, "vco2g44_gm")


def netlist(folder, design):
    return cells.netlist(folder, design, "vco2g44_gm")


def extract(folder, layout, netlist_path):
    return cells.extract(folder, layout, netlist_path, "vco2g44_gm", PORTS, "rc")


def devices(path, length):
    return sum(1 for line in path.read_text().splitlines()
               if line.startswith("X") and line.split()[-1] == f"l={length}")


@pytest.fixture(scope="module")
def smallest(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gm_cross_8")
    design = point_design(folder, cross=8)
    drawn = draw(folder, design)
    assert drawn.returncode == 0, drawn.stderr
    return folder, folder / "gds" / "vco2g44_gm.gds", netlist(folder, design)


# ------------------------------------------------------------------------------
# Counts the sizing and the halved fault need
# ------------------------------------------------------------------------------

def test_smallest_halved_count_extracts(smallest):
    folder, layout, netlist_path = smallest
    result = extract(folder, layout, netlist_path)
    assert result.returncode == 0, result.stdout + result.stderr
    # one device a finger, and the two end dummies on TAIL
    assert devices(folder / "build" / "extracted" / "vco2g44_gm.spice", 0.15) == 2 * 8 + 2


# 12 is the halved design (three groups, both row ends on M1), 48 the largest
@pytest.mark.parametrize("cross", [12, 48])
def test_halved_count_extracts(tmp_path, cross):
    design = point_design(tmp_path, cross=cross)
    drawn = draw(tmp_path, design)
    assert drawn.returncode == 0, drawn.stderr
    result = extract(tmp_path, tmp_path / "gds" / "vco2g44_gm.gds", netlist(tmp_path, design))
    assert result.returncode == 0, result.stdout + result.stderr
    assert devices(tmp_path / "build" / "extracted" / "vco2g44_gm.spice", 0.15) == 2 * cross + 2


def test_extract_fails_on_a_mismatch(smallest, tmp_path):
    folder, layout, netlist_path = smallest
    wrong = tmp_path / "vco2g44_gm.spice"
    wrong.write_text(netlist_path.read_text().replace("W=40 nf=8", "W=60 nf=12", 1))
    assert wrong.read_text() != netlist_path.read_text()
    result = extract(tmp_path, layout, wrong)
    assert result.returncode != 0
    assert "does not match" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Refused counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cross", [10, 0, "12.5"])
def test_cross_count_off_the_groups_is_refused(tmp_path, cross):
    drawn = draw(tmp_path, point_design(tmp_path, cross=cross))
    assert drawn.returncode == 1
    assert f"cross-pair fingers must be a positive multiple of 4 for the ABBA and BAAB groups, not '{cross}'" \
        in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_gm.gds").exists()


def test_aux_count_of_an_odd_group_number_is_refused(tmp_path):
    drawn = draw(tmp_path, point_design(tmp_path, aux=12))
    assert drawn.returncode == 1
    assert "auxiliary-pair fingers must be a positive multiple of 8" in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_gm.gds").exists()


@pytest.mark.parametrize("section", ["cross_pair", "aux_pair"])
def test_missing_section_is_refused(tmp_path, section):
    text, found = re.subn(rf"\[{section}\][^\[]*", "", DESIGN.read_text())
    assert found == 1
    design = tmp_path / "design.toml"
    design.write_text(text)
    drawn = draw(tmp_path, design)
    assert drawn.returncode == 1
    assert f"design.toml: no value for {section}." in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_gm.gds").exists()


def test_garbled_design_is_refused(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace("[cross_pair]", "[cross_pair\nfingers 16", 1))
    drawn = draw(tmp_path, design)
    assert drawn.returncode == 1
    assert "design.toml: cannot read line" in drawn.stderr
