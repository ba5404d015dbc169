# ==============================================================================
# extraction.py  tool runs and cell extraction from a scratch root
# ==============================================================================

import os
import random
import shutil
import string
import subprocess
import tempfile
from pathlib import Path

from gradetank.design import DesignError

ROOT     = Path(__file__).resolve().parents[1]
MAGICRC  = "sky130A/libs.tech/magic/sky130A.magicrc"
SCRATCH  = "/tmp"


class ExtractionError(DesignError):
    pass


def call(command, folder, log, environment=None, where=ROOT):
    """A tool run from the project root, its output kept in folder/log."""
    try:
        result = subprocess.run(command, cwd=where, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise ExtractionError(f"{command[0]} cannot run: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-12:])
        raise ExtractionError(f"{command[0]} failed for {folder.name} (exit {result.returncode}):\n{tail}")


def kit_file(name):
    path = Path(os.environ.get("PDK_ROOT", "")) / name
    if not path.is_file():
        raise ExtractionError(f"{path} is missing; PDK_ROOT names the folder that holds sky130A")
    return path


def kit_link():
    """A symbolic link to PDK_ROOT whose path is 8 characters long."""
    kit_file(MAGICRC)
    target = Path(os.environ["PDK_ROOT"])
    for _ in range(1000):
        link = Path(SCRATCH) / "".join(random.choices(string.ascii_lowercase, k=3))
        try:
            link.symlink_to(target, target_is_directory=True)
        except FileExistsError:
            continue
        return link
    raise ExtractionError(f"no free name for a link to {target} in {SCRATCH}")


def extract_cell(limits_path, cell, ports, setting, gds, schematic_netlist, folder, name="extracted.spice"):
    """A cell extracted by signoff extract with the given setting, from a
    scratch root of its own, into folder/name. Magic attaches device
    terminals to other points of the resistance network when the strings it
    reads change length: the project folder at 15 characters or more gave
    c_diff 140.64 against 138.29 fF at 48 and 32 fingers, and PDK_ROOT at
    another length did the same. The extraction therefore runs from a fresh
    folder of 13 characters, with PDK_ROOT given as a link of 8 characters,
    so the file does not depend on where the project or the kit sits."""
    folder = Path(folder)
    scratch = Path(tempfile.mkdtemp(prefix="", dir=SCRATCH))
    link = None
    try:
        link = kit_link()
        (scratch / "signoff").mkdir()
        shutil.copyfile(limits_path, scratch / "signoff" / Path(limits_path).name)
        shutil.copyfile(gds, scratch / f"{cell}.gds")
        shutil.copyfile(schematic_netlist, scratch / f"{cell}.spice")
        config = "\n".join([
            f"# extraction of {cell} for {folder.name}",
            f'include = "signoff/{Path(limits_path).name}"',
            "",
            "[[cell]]",
            f'name       = "{cell}"',
            f'layout     = "{cell}.gds"',
            f'schematic  = "{cell}.spice"',
            f'ports      = "{ports}"',
            f'parasitics = "{setting}"',
            ""])
        (scratch / "extract.toml").write_text(config)
        (folder / f"extract_{cell}.toml").write_text(config)
        call(["signoff", "extract", "extract.toml", cell], folder, f"extract_{cell}.log",
             dict(os.environ, PDK_ROOT=str(link)), where=scratch)
        written = scratch / "build" / "extracted" / f"{cell}.spice"
        if not written.is_file():
            raise ExtractionError(f"signoff extract wrote no {written}")
        path = folder / name
        shutil.copyfile(written, path)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        if link is not None:
            link.unlink(missing_ok=True)
    return path
