# ==============================================================================
# parasitics.py  extracted-cell terms of the sizing model
# ==============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gradetank import plan as plan_module, schematic, tables
from gradetank.design import DesignError

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "vco2g44_gm"
PORTS    = ("OUTP", "OUTN", "TAIL", "VB", "VDD", "VSS")
CORNER   = "tt"
FOLDER   = "build/parasitics"
LAYOUT   = "layout/vco2g44_gm.tcl"
MAGICRC  = "sky130A/libs.tech/magic/sky130A.magicrc"
XSCHEMRC = "sky130A/libs.tech/xschem/xschemrc"

# Drawing points as (cross-pair fingers, auxiliary-pair fingers). They span
# the sizing's ranges of both pairs and reach down to the 8 fingers of a
# halved 16-finger pair; the last point shows whether the two terms add.
POINTS = ((8, 16), (24, 16), (48, 16), (96, 16), (48, 8), (48, 32), (96, 32))
CROSS_RANGE = (min(cross for cross, _ in POINTS), max(cross for cross, _ in POINTS))
AUX_RANGE   = (min(aux for _, aux in POINTS), max(aux for _, aux in POINTS))

# quantity: (decimals of a point and its residual, decimals of a coefficient)
QUANTITIES = {
    "c_diff_ff":  (2, 4),
    "c_cm_ff":    (2, 4),
    "gneg_ratio": (4, 6),
}

# what a straight fit may leave before it is reported as too coarse
FIT_LIMITS = {"c_diff_ff": 2.0, "c_cm_ff": 2.0, "gneg_ratio": 0.01}


class ParasiticsError(DesignError):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subcircuit(path, name):
    """The cell's subcircuit in a netlist, renamed to name; the ports must be
    the cell's, in its order, and it must hold devices."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: {error}") from None
    start = next((k for k, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", CELL]), None)
    if start is None:
        raise ParasiticsError(f"{path}: no subcircuit {CELL}")
    ports = tuple(lines[start].split()[2:])
    if ports != PORTS:
        raise ParasiticsError(f"{path}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ParasiticsError(f"{path}: {CELL} has no .ends")
    body = lines[start + 1:end]
    if not any(line[:1].lower() in ("x", "m") and "nfet" in line for line in body):
        raise ParasiticsError(f"{path}: {CELL} holds no transistor")
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *body, f".ends {name}"])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

NETLISTS = (("schematic", "s"), ("extracted", "e"))
FIGURES  = ("c_diff_ff", "c_cm_ff", "gneg_ms", "tail_v")


def deck(corner, conditions, schematic_text, extracted_text):
    vdd = f"{conditions['vdd_v']:g}"
    lines = [f"* {CELL}, schematic and extracted side by side",
             *tables.model_lines(corner),
             f".temp {corner.temp:g}",
             schematic_text, extracted_text,
             "",
             f"vdd VDD 0 dc {vdd}", "vss VSS 0 dc 0", f"vvb VB 0 dc {conditions['vb_v']:g}"]
    for netlist, tag in NETLISTS:
        cell = f"{CELL}_{netlist}"
        lines += [
            "",
            f"* {netlist}: the tail current, then differential and common-mode drive",
            f"x{tag}o {tag}op {tag}on {tag}ot VB VDD VSS {cell}",
            f"v{tag}op {tag}op 0 dc {vdd}", f"v{tag}on {tag}on 0 dc {vdd}",
            f"i{tag}ot {tag}ot 0 dc {conditions['tail_ma']:g}m",
            f"x{tag}d {tag}dp {tag}dn {tag}dt VB VDD VSS {cell}",
            f"v{tag}dp {tag}dp 0 dc {vdd} ac 0.5", f"v{tag}dn {tag}dn 0 dc {vdd} ac 0.5 180",
            f"v{tag}dt {tag}dt 0 dc 0",
            f"x{tag}c {tag}cp {tag}cn {tag}ct VB VDD VSS {cell}",
            f"v{tag}cp {tag}cp 0 dc {vdd} ac 1", f"v{tag}cn {tag}cn 0 dc {vdd} ac 1",
            f"v{tag}ct {tag}ct 0 dc 0",
        ]
    lines += ["", ".control", "set numdgt = 10", "op"]
    for _, tag in NETLISTS:
        lines += [f"let tail_v_{tag} = v({tag}ot)", f"print tail_v_{tag}",
                  f"alter v{tag}dt dc = $&tail_v_{tag}", f"alter v{tag}ct dc = $&tail_v_{tag}"]
    frequency = conditions["frequency_ghz"] * 1e9
    lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let omega = 2 * pi * {frequency:g}"]
    for _, tag in NETLISTS:
        lines += [
            f"let y_diff_{tag} = (i(v{tag}dn) - i(v{tag}dp)) / 2",
            f"let y_cm_{tag} = -(i(v{tag}cp) + i(v{tag}cn)) / 2",
            f"let c_diff_ff_{tag} = imag(y_diff_{tag}) / omega * 1e15",
            f"let c_cm_ff_{tag} = imag(y_cm_{tag}) / omega * 1e15",
            f"let gneg_ms_{tag} = -real(y_diff_{tag}) * 1e3",
            f"print c_diff_ff_{tag}", f"print c_cm_ff_{tag}", f"print gneg_ms_{tag}",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measure(schematic_netlist, extracted_netlist, corner, conditions, folder):
    """Added capacitance and the ratio of G_neg of the extracted cell against
    its schematic, in one AC run. conditions holds vdd_v, vb_v, tail_ma and
    frequency_ghz."""
    schematic_text = subcircuit(schematic_netlist, f"{CELL}_schematic")
    extracted_text = subcircuit(extracted_netlist, f"{CELL}_extracted")
    try:
        log = tables.run_ngspice(folder, deck(corner, conditions, schematic_text, extracted_text), "measure")
    except tables.TableError as error:
        raise ParasiticsError(str(error)) from None

    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)_([se])\s*=\s*(\S+)\s*", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1], match[2]] = float(match[3])
            except ValueError:
                raise ParasiticsError(f"{folder}: '{line.strip()}' is not a number") from None
    figures = {}
    for netlist, tag in NETLISTS:
        for name in FIGURES:
            value = found.get((name, tag))
            if value is None or not math.isfinite(value):
                raise ParasiticsError(f"{folder}: no {name} of the {netlist} netlist")
            figures[f"{name}_{netlist}"] = value

    # a cell without gain or capacitance has nothing to compare
    for netlist, _ in NETLISTS:
        if figures[f"gneg_ms_{netlist}"] <= 0:
            raise ParasiticsError(f"{folder}: the {netlist} netlist gives no negative conductance")
        if figures[f"c_diff_ff_{netlist}"] <= 0 or figures[f"c_cm_ff_{netlist}"] <= 0:
            raise ParasiticsError(f"{folder}: the {netlist} netlist gives no capacitance")
        if not 0 < figures[f"tail_v_{netlist}"] < conditions["vdd_v"]:
            raise ParasiticsError(f"{folder}: the {netlist} netlist cannot carry the tail current")

    figures["c_diff_ff"] = figures["c_diff_ff_extracted"] - figures["c_diff_ff_schematic"]
    figures["c_cm_ff"] = figures["c_cm_ff_extracted"] - figures["c_cm_ff_schematic"]
    figures["gneg_ratio"] = figures["gneg_ms_extracted"] / figures["gneg_ms_schematic"]
    return figures


# ------------------------------------------------------------------------------
# Drawing points
# ------------------------------------------------------------------------------

def point_name(cross, aux):
    return f"cross{cross}_aux{aux}"


def point_design(plan, cross, aux, conditions):
    fixed = plan.fixed
    return "\n".join([
        f"# design.toml  drawing point {point_name(cross, aux)} of gradetank parasitics",
        "",
        f'name = "{plan.name}"',
        "",
        "[bias]",
        f"ibias_ua = {plan.conditions['ibias_ua']:g}",
        f"tail_ma  = {conditions['tail_ma']:g}",
        f"vb_v     = {conditions['vb_v']:g}",
        "",
        "[cross_pair]",
        f"l_um      = {fixed['cross_l_um']:g}",
        f"finger_um = {fixed['finger_um']:g}",
        f"fingers   = {cross}",
        "",
        "[aux_pair]",
        f"l_um      = {fixed['aux_l_um']:g}",
        f"finger_um = {fixed['finger_um']:g}",
        f"fingers   = {aux}",
        ""])


def call(command, folder, log, environment=None):
    """A tool run from the project root, its output kept in folder/log."""
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise ParasiticsError(f"{command[0]} cannot run: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-12:])
        raise ParasiticsError(f"{command[0]} failed for {folder.name} (exit {result.returncode}):\n{tail}")


def signoff_cell(plan):
    """The gm cell's entry of the plan's sign-off configuration."""
    path = ROOT / "signoff" / f"{plan.name}.toml"
    try:
        cells = tomllib.loads(path.read_text()).get("cell", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParasiticsError(f"{path}: {error}") from None
    entry = next((cell for cell in cells if isinstance(cell, dict) and cell.get("name") == CELL), None)
    if entry is None or not isinstance(entry.get("ports"), str):
        raise ParasiticsError(f"{path}: no [[cell]] {CELL} with its ports")
    # signoff's own default is "c"
    return entry["ports"], entry.get("parasitics", "c")


def relative(path):
    return os.path.relpath(Path(path).resolve(), ROOT)


def kit_file(name):
    path = Path(os.environ.get("PDK_ROOT", "")) / name
    if not path.is_file():
        raise ParasiticsError(f"{path} is missing; PDK_ROOT names the folder that holds sky130A")
    return path


def write_point(plan, cross, aux, conditions, build):
    """A fresh folder of the point with its design.toml."""
    folder = Path(build).resolve() / point_name(cross, aux)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "design.toml").write_text(point_design(plan, cross, aux, conditions))
    return folder


def draw(folder):
    """The layout, as the Makefile's layout rule draws it."""
    environment = dict(os.environ, DESIGN=str(folder / "design.toml"), BUILD=str(folder))
    call(["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(MAGICRC)), LAYOUT], folder, "magic.log",
         environment)
    gds = folder / "gds" / f"{CELL}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ParasiticsError(f"Magic wrote no {gds}; see {folder / 'magic.log'}")
    return gds


def netlist(folder):
    """The schematic netlist, as the Makefile's netlist rule writes it."""
    schematic.write(folder / "design.toml", folder / "sch", cells=(CELL,))
    rc = re.sub(r"(?m)^set XSCHEM_START_WINDOW.*$", "", kit_file(XSCHEMRC).read_text())
    (folder / "xschemrc").write_text(rc + f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    call(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "-o", str(folder / "xschem"),
          "--tcl", "set top_is_subckt 1", str(folder / "sch" / f"{CELL}.sch")], folder, "xschem.log")
    path = folder / "xschem" / f"{CELL}.spice"
    if not path.is_file() or path.stat().st_size == 0:
        raise ParasiticsError(f"xschem wrote no {path}")
    return path


def extract(plan, folder, gds, schematic_netlist):
    """Extraction with sign-off's setting. signoff writes every extraction to
    the same file, so it is removed first and copied at once."""
    ports, setting = signoff_cell(plan)
    config = folder / "extract.toml"
    config.write_text("\n".join([
        f"# extraction of drawing point {folder.name} of gradetank parasitics",
        f'include = "{relative(plan.limits_path)}"',
        "",
        "[[cell]]",
        f'name       = "{CELL}"',
        f'layout     = "{relative(gds)}"',
        f'schematic  = "{relative(schematic_netlist)}"',
        f'ports      = "{ports}"',
        f'parasitics = "{setting}"',
        ""]))
    written = ROOT / "build" / "extracted" / f"{CELL}.spice"
    written.unlink(missing_ok=True)
    call(["signoff", "extract", relative(config), CELL], folder, "extract.log")
    if not written.is_file():
        raise ParasiticsError(f"signoff extract wrote no {written}")
    path = folder / "extracted.spice"
    shutil.copyfile(written, path)
    written.unlink()
    return path


def draw_point(plan, cross, aux, conditions, build):
    """Draws, netlists and extracts one point; returns its measured figures."""
    folder = write_point(plan, cross, aux, conditions, build)
    gds = draw(folder)
    schematic_netlist = netlist(folder)
    extracted = extract(plan, folder, gds, schematic_netlist)
    return measure(schematic_netlist, extracted, conditions["corner"], conditions, folder / "ac")


def conditions_of(plan):
    """Corner, supply, VB, tail current and frequency of the measurement."""
    # size imports the core model, so importing it at the top would be
    # circular once the core model reads this module
    from gradetank import size

    corner = next((item for item in plan.corners if item.name == CORNER), None)
    if corner is None:
        raise ParasiticsError(f"{plan.limits_path}: no corner {CORNER}")
    # the largest tail the search allows, where series resistance costs the most G_neg
    ratio = next(high for name, _, high, _ in size.VARIABLES if name == "mirror_ratio")
    conditions = plan.conditions
    return {"corner": corner, "vdd_v": corner.vdd,
            "vb_v": round((conditions["vb_min_v"] + conditions["vb_max_v"]) / 2, 6),
            "tail_ma": round(ratio * conditions["ibias_ua"] * 1e-3, 6),
            "frequency_ghz": conditions["frequency_ghz"]}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(points, values):
    """Least squares of values on a constant and the two finger counts;
    returns the coefficients and the residual of each point."""
    matrix = np.array([[1.0, float(cross), float(aux)] for cross, aux in points])
    values = np.asarray(values, dtype=float)
    if len(values) != len(matrix) or len(values) < 4:
        raise ParasiticsError("the fit needs a value at each of at least four points")
    if np.linalg.matrix_rank(matrix) < 3:
        raise ParasiticsError("the points do not span both finger counts")
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return coefficients, values - matrix @ coefficients


def largest(residuals):
    """The residual of the largest magnitude, as a magnitude."""
    return max(abs(float(value)) for value in residuals)


def rounded(value, decimals):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return round(float(value), decimals) + 0.0


def number(value, decimals):
    return f"{rounded(value, decimals):.{decimals}f}"


def terms(points, measured):
    """Rounded point values, coefficients and residuals of each quantity.
    The fit is taken on the rounded values and the residuals on the rounded
    coefficients, so that the file's own numbers reproduce them."""
    result = {}
    for name, (decimals, coefficient_decimals) in QUANTITIES.items():
        values = [rounded(figures[name], decimals) for figures in measured]
        coefficients, _ = fit(points, values)
        coefficients = [rounded(value, coefficient_decimals) for value in coefficients]
        residuals = [value - (coefficients[0] + coefficients[1] * cross + coefficients[2] * aux)
                     for value, (cross, aux) in zip(values, points)]
        result[name] = (values, coefficients, residuals)
    return result


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def file_text(plan_name, conditions, points, measured, command):
    fitted = terms(points, measured)
    rule = "# " + "=" * 78

    def vector(name):
        _, coefficient_decimals = QUANTITIES[name]
        return "[" + ", ".join(number(value, coefficient_decimals) for value in fitted[name][1]) + "]"

    lines = [
        rule,
        f"# parasitics.toml  extracted-cell terms of the {plan_name} sizing model",
        rule,
        f"# Generated by '{command}'; do not edit.",
        "",
        f"[{CELL}]",
        f"frequency_ghz  = {conditions['frequency_ghz']:g}",
        f'corner         = "{conditions["corner"].name}"',
        f"tail_ma        = {conditions['tail_ma']:g}",
        f"vb_v           = {conditions['vb_v']:g}",
        f"cross_fingers  = [{CROSS_RANGE[0]}, {CROSS_RANGE[1]}]        # drawn range; outside it the sizing "
        "refuses a candidate",
        f"aux_fingers    = [{AUX_RANGE[0]}, {AUX_RANGE[1]}]",
        f"c_diff_ff      = {vector('c_diff_ff')}",
        f"c_cm_ff        = {vector('c_cm_ff')}",
        f"gneg_ratio     = {vector('gneg_ratio')}",
        f"residual_c_diff_ff  = {number(largest(fitted['c_diff_ff'][2]), QUANTITIES['c_diff_ff'][0])}",
        f"residual_c_cm_ff    = {number(largest(fitted['c_cm_ff'][2]), QUANTITIES['c_cm_ff'][0])}",
        f"residual_gneg_ratio = {number(largest(fitted['gneg_ratio'][2]), QUANTITIES['gneg_ratio'][0])}",
    ]
    for index, (cross, aux) in enumerate(points):
        lines += ["", f"[[{CELL}.point]]", f"cross_fingers = {cross}", f"aux_fingers   = {aux}"]
        for name, (decimals, _) in QUANTITIES.items():
            values, _, residuals = fitted[name]
            lines.append(f"{name:<13} = {number(values[index], decimals):<10} # residual "
                         f"{number(residuals[index], decimals)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parasitics:
    path: Path
    frequency_ghz: float
    corner: str
    tail_ma: float
    vb_v: float
    cross_range: tuple
    aux_range: tuple
    coefficients: dict
    residuals: dict
    points: tuple

    def gm(self, cross_fingers, aux_fingers):
        """Added terms of the gm cell in farads and as a ratio of G_neg."""
        for label, value, (low, high) in (("cross-pair", cross_fingers, self.cross_range),
                                          ("auxiliary-pair", aux_fingers, self.aux_range)):
            if not low <= value <= high:
                raise ParasiticsError(f"{self.path}: {CELL} is drawn at {low} to {high} {label} fingers, "
                                      f"not {value:g}")
        value = {name: constant + per_cross * cross_fingers + per_aux * aux_fingers
                 for name, (constant, per_cross, per_aux) in self.coefficients.items()}
        return {"c_diff_f": value["c_diff_ff"] * 1e-15, "c_cm_f": value["c_cm_ff"] * 1e-15,
                "gneg_ratio": value["gneg_ratio"]}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def numbers(table, key, count, path, where=CELL):
    value = table.get(key)
    if not isinstance(value, list) or len(value) != count or not all(is_number(item) for item in value):
        raise ParasiticsError(f"{path}: {where}.{key} must be a list of {count} numbers")
    return tuple(float(item) for item in value)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParasiticsError(f"{path}: {error}") from None
    table = data.get(CELL)
    if not isinstance(table, dict):
        raise ParasiticsError(f"{path}: no [{CELL}] section")

    # conditions and fit
    for key in ("frequency_ghz", "tail_ma", "vb_v") + tuple(f"residual_{name}" for name in QUANTITIES):
        if not is_number(table.get(key)):
            raise ParasiticsError(f"{path}: {CELL}.{key} must be a number")
    if not isinstance(table.get("corner"), str):
        raise ParasiticsError(f"{path}: {CELL}.corner must be a string")
    ranges = {key: numbers(table, key, 2, path) for key in ("cross_fingers", "aux_fingers")}
    coefficients = {name: numbers(table, name, 3, path) for name in QUANTITIES}

    # points, which must reach the drawn range and reproduce the residuals
    points = table.get("point")
    if not isinstance(points, list) or len(points) < 4:
        raise ParasiticsError(f"{path}: {CELL} needs at least four [[{CELL}.point]] entries")
    rows = []
    for index, point in enumerate(points):
        where = f"{CELL}.point[{index}]"
        if not isinstance(point, dict):
            raise ParasiticsError(f"{path}: {where} is not a table")
        for key in ("cross_fingers", "aux_fingers", *QUANTITIES):
            if not is_number(point.get(key)):
                raise ParasiticsError(f"{path}: {where}.{key} must be a number")
        rows.append(point)
    for key, (low, high) in ranges.items():
        drawn = [row[key] for row in rows]
        if not 0 < low < high or (min(drawn), max(drawn)) != (low, high):
            raise ParasiticsError(f"{path}: {CELL}.{key} [{low:g}, {high:g}] is not the range of its points")
    for name, (decimals, _) in QUANTITIES.items():
        constant, per_cross, per_aux = coefficients[name]
        found = largest(row[name] - (constant + per_cross * row["cross_fingers"] + per_aux * row["aux_fingers"])
                        for row in rows)
        if abs(found - table[f"residual_{name}"]) > 10.0 ** -decimals:
            raise ParasiticsError(f"{path}: the points give a residual of {found:.{decimals}f} in {name}, "
                                  f"the file {table[f'residual_{name}']:g}")

    return Parasitics(path=path, frequency_ghz=float(table["frequency_ghz"]), corner=table["corner"],
                      tail_ma=float(table["tail_ma"]), vb_v=float(table["vb_v"]),
                      cross_range=ranges["cross_fingers"], aux_range=ranges["aux_fingers"],
                      coefficients=coefficients,
                      residuals={name: float(table[f"residual_{name}"]) for name in QUANTITIES},
                      points=tuple((int(row["cross_fingers"]), int(row["aux_fingers"])) for row in rows))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("plan", help="plan file, for example plans/vco2g44.toml")
    parser.add_argument("--out", help="parasitics.toml to write (default: beside the plan's design)")
    parser.add_argument("--build", default=FOLDER, help="folder of the drawing points")
    parser.set_defaults(run=command)


def command(args):
    try:
        plan = plan_module.load(args.plan)
        conditions = conditions_of(plan)
        measured = []
        for cross, aux in POINTS:
            figures = draw_point(plan, cross, aux, conditions, args.build)
            print(f"parasitics: {point_name(cross, aux):<14} "
                  f"C_diff {figures['c_diff_ff_schematic']:8.2f} -> {figures['c_diff_ff_extracted']:8.2f} fF, "
                  f"C_cm {figures['c_cm_ff_schematic']:8.2f} -> {figures['c_cm_ff_extracted']:8.2f} fF, "
                  f"G_neg {figures['gneg_ms_schematic']:6.3f} -> {figures['gneg_ms_extracted']:6.3f} mS, "
                  f"TAIL {figures['tail_v_schematic']:.4f} / {figures['tail_v_extracted']:.4f} V")
            measured.append(figures)
        text = file_text(plan.name, conditions, POINTS, measured, f"gradetank parasitics {args.plan}")
    except DesignError as error:
        print(f"parasitics: {error}")
        return 1

    out = Path(args.out) if args.out else plan.design_path.parent / "parasitics.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    try:
        written = load(out)
    except ParasiticsError as error:
        out.unlink()
        print(f"parasitics: {error}")
        return 1
    for name, limit in FIT_LIMITS.items():
        residual = written.residuals[name]
        note = "" if residual <= limit else f", more than the {limit:g} that a straight fit may leave"
        print(f"parasitics: {name} = {list(written.coefficients[name])}, residual {residual:g}{note}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"parasitics: {out}, {sum(item.ru_utime for item in usage):.1f} s user, "
          f"{sum(item.ru_stime for item in usage):.1f} s system")
    return 0
