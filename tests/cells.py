# ==============================================================================
# cells.py  drawing, netlisting and extraction of one cell for the tests
# ==============================================================================

import os
import subprocess
from pathlib import Path

from gradetank import schematic

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "vco2g44.limits.toml"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def draw(folder, design, cell):
    """The cell drawn as the Makefile draws it."""
    environment = dict(os.environ, DESIGN=str(design), BUILD=str(folder))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(ROOT / "layout" / f"{cell}.tcl")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def netlist(folder, design, cell):
    """The cell's schematic for the design, netlisted by xschem."""
    schematic.write(design, folder / "sch", cells=(cell,))
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    rc = [line for line in kit.read_text().splitlines() if not line.startswith("set XSCHEM_START_WINDOW")]
    rc.append(f"append XSCHEM_LIBRARY_PATH :{folder / 'sch'}")
    (folder / "xschemrc").write_text("\n".join(rc) + "\n")
    (Path(os.environ["HOME"]) / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"),
                    "-o", str(folder), "--tcl", "set top_is_subckt 1", str(folder / "sch" / f"{cell}.sch")],
                   check=True, capture_output=True)
    path = folder / f"{cell}.spice"
    assert path.stat().st_size > 0
    return path


def extract(folder, layout, netlist_path, cell, ports, parasitics):
    """signoff extract, which runs the LVS match, from the point's own folder."""
    config = folder / f"{cell}.toml"
    config.write_text(f'include = "{LIMITS}"\n\n[[cell]]\nname = "{cell}"\nlayout = "{layout}"\n'
                      f'schematic = "{netlist_path}"\nports = "{ports}"\nparasitics = "{parasitics}"\n')
    return subprocess.run(["signoff", "extract", str(config), cell], cwd=folder, capture_output=True, text=True)
