# ==============================================================================
# bench_run.py  plain ngspice runs of the benches
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from gradetank.tables import SPICEINIT, TableError, model_lines

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


def swap_cells(text, cells):
    """The deck with each named subcircuit taken from another netlist, such
    as a cell's extracted one, in place of the schematic's."""
    for name, path in cells.items():
        pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n", re.I | re.M | re.S)
        try:
            netlist = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"{path}: {error}") from None
        found = pattern.search(netlist)
        if not found:
            raise BenchError(f"{path} holds no subcircuit {name}")
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"the bench does not hold subcircuit {name} exactly once")
        text = pattern.sub(lambda _: found[0], text)
    return text


def deck(bench, corner, includes, extra=(), cells=None):
    """The bench as ngspice runs it outside signoff: models, temperature,
    supply and the cell and spiral netlists added, {vdd} filled in."""
    text = swap_cells(Path(bench).read_text(), cells or {}).replace("{vdd}", f"{corner.vdd:g}")
    lines = text.splitlines()
    if not lines:
        raise BenchError(f"{bench} is empty")
    try:
        models = model_lines(corner)
    except TableError as error:
        raise BenchError(str(error)) from None
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], *models, f".temp {corner.temp:g}",
                      *(f".include {Path(path).resolve()}" for path in includes), *extra, *body, ".end"]) + "\n"


def failed_measure(line, may_fail):
    """A measure that the bench expects to fail, as sign-off's may_fail lists it."""
    match = re.match(r"\s*Error: measure\s+(\w+)\s", line)
    return bool(match) and match[1] in may_fail


def run(bench, corner, includes, folder, extra=(), cells=None, may_fail=(), required=(), printed=True):
    """Figures printed as 'name = value'; any ngspice error fails, but for
    the failed measures that may_fail names, and so does a required figure
    that is not printed. A deck whose figures come from its post-processing
    runs with printed False."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.spice").write_text(deck(bench, corner, includes, extra, cells))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|.*\berror\b)", line, re.I) and not failed_measure(line, may_fail)]
    if result.returncode != 0 or errors:
        tail = "\n".join(log.splitlines()[-12:])
        raise BenchError(f"ngspice failed on {bench} at {corner.name} (exit {result.returncode}):\n{tail}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{bench}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{bench}: {match[1]} is not finite")
            figures[match[1]] = value
    if printed and not figures:
        raise BenchError(f"{bench} printed no figure at {corner.name}")
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)} at {corner.name}")
    return figures
