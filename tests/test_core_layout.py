# ==============================================================================
# test_core_layout.py  placing and wiring of the core's cells
# ==============================================================================

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from test_tank_layout import magic_drc, varactor_marker_problems

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "vco2g44" / "design.toml"
BUILD   = ROOT / "build"
SCRIPT  = ROOT / "layout" / "vco2g44_core.tcl"
MAGICRC = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def draw(build, design=DESIGN):
    environment = dict(os.environ, DESIGN=str(design), BUILD=str(build))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def with_cells(folder, leave_out=None):
    """A build folder holding the drawn cells, one of them left out."""
    shutil.copytree(BUILD / "mag", folder / "mag")
    (folder / "mag" / "vco2g44_core.mag").unlink(missing_ok=True)
    if leave_out:
        (folder / "mag" / f"{leave_out}.mag").unlink()
    return folder


@pytest.fixture(scope="module")
def drawn_cells():
    for cell in ("vco2g44_gm", "vco2g44_tank", "vco2g44_bias", "vco2g44_core"):
        assert (BUILD / "mag" / f"{cell}.mag").is_file(), f"'make layout' draws {cell} before the tests"


@pytest.mark.parametrize("cell", ["vco2g44_gm", "vco2g44_tank", "vco2g44_bias"])
def test_missing_cell_is_refused(drawn_cells, tmp_path, cell):
    drawn = draw(with_cells(tmp_path, cell))
    assert drawn.returncode == 1
    assert f"{cell}.mag; draw {cell} first" in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_core.gds").exists()


def test_missing_section_is_refused(drawn_cells, tmp_path):
    design = tmp_path / "design.toml"
    text, found = re.subn(r"\[cross_pair\][^\[]*", "", DESIGN.read_text())
    assert found == 1
    design.write_text(text)
    drawn = draw(with_cells(tmp_path), design)
    assert drawn.returncode == 1
    assert "design.toml: no value for cross_pair.finger_um" in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_core.gds").exists()


def test_cell_without_its_port_is_refused(drawn_cells, tmp_path):
    folder = with_cells(tmp_path)
    tank = folder / "mag" / "vco2g44_tank.mag"
    text, found = re.subn(r"(?m)^rlabel (\S+ .*) VTUNE$", r"rlabel \1 VTUNX", tank.read_text())
    assert found == 1
    tank.write_text(text)
    drawn = draw(folder)
    assert drawn.returncode == 1
    assert "vco2g44_tank has no port VTUNE" in drawn.stderr


def test_magic_marks_only_the_tank_varactor_gates(drawn_cells, tmp_path):
    # the core's stand-in for licon.16, whose marker the kit gives every varactor
    varactor = tomllib.loads(DESIGN.read_text())["varactor"]
    markers = magic_drc(tmp_path, BUILD / "gds" / "vco2g44_core.gds", "vco2g44_core")
    assert varactor_marker_problems(markers, varactor["count"], varactor["w_um"], varactor["l_um"]) == []
