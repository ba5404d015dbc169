# ==============================================================================
# parasitics.py  extracted-cell terms of the sizing model
# ==============================================================================

import math
import os
import re
import resource
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gradetank import plan as plan_module, schematic, tables
from gradetank.extraction import call, extract_cell, kit_file
from gradetank.design import DesignError

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "vco2g44_gm"
PORTS    = ("OUTP", "OUTN", "TAIL", "VB", "VDD", "VSS")
CORNER   = "tt"
FOLDER   = "build/parasitics"
MAGICRC  = "sky130A/libs.tech/magic/sky130A.magicrc"
XSCHEMRC = "sky130A/libs.tech/xschem/xschemrc"

# Drawing points as (cross-pair fingers, auxiliary-pair fingers). One line
# of points runs over the cross pair and one over the auxiliary pair, and they
# cross at the reference; both span the sizing's ranges, and the cross line
# reaches down to the 8 fingers of a halved 16-finger pair. The check point
# lies off both lines and shows whether the two terms add.
REFERENCE  = (48, 16)
CROSS_LINE = (8, 16, 32, 48, 72, 96)
AUX_LINE   = (8, 16, 24, 32)
CHECK      = (96, 32)
POINTS = (tuple((cross, REFERENCE[1]) for cross in CROSS_LINE)
          + tuple((REFERENCE[0], aux) for aux in AUX_LINE if aux != REFERENCE[1]) + (CHECK,))
CROSS_RANGE = (min(CROSS_LINE), max(CROSS_LINE))
AUX_RANGE   = (min(AUX_LINE), max(AUX_LINE))

# quantity: decimals of a point and of the check point's error
QUANTITIES = {
    "c_diff_ff":  2,
    "c_cm_ff":    2,
    "gneg_ratio": 4,
}

# what the sum of the two terms may miss at the check point before it is
# reported as not adding
CHECK_LIMITS = {"c_diff_ff": 5.0, "c_cm_ff": 5.0, "gneg_ratio": 0.03}

# what a rebuilt file may differ from the committed one at a point, as a
# share of the committed value plus a constant. Magic's resistance extraction
# of one GDS attaches terminals elsewhere when its memory layout changes, and
# a preloaded library alone moved the added capacitance at (96, 32) by 1.8%
# and the ratio of G_neg by 0.0065. 3% of the added differential capacitance
# is 1.5 fF at the design's size, 0.2% of f0, and 0.01 of G_neg moves the
# start-up ratio by about 0.03.
REBUILD_LIMITS = {"c_diff_ff": (0.03, 0.0), "c_cm_ff": (0.0, 3.0), "gneg_ratio": (0.0, 0.01)}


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


def signoff_cell(plan, cell=CELL):
    """A cell's ports and parasitics setting in the plan's sign-off configuration."""
    path = ROOT / "signoff" / f"{plan.name}.toml"
    try:
        cells = tomllib.loads(path.read_text()).get("cell", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParasiticsError(f"{path}: {error}") from None
    entry = next((item for item in cells if isinstance(item, dict) and item.get("name") == cell), None)
    if entry is None or not isinstance(entry.get("ports"), str):
        raise ParasiticsError(f"{path}: no [[cell]] {cell} with its ports")
    # signoff's own default is "c"
    return entry["ports"], entry.get("parasitics", "c")


def write_point(plan, cross, aux, conditions, build):
    """A fresh folder of the point with its design.toml."""
    folder = Path(build).resolve() / point_name(cross, aux)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "design.toml").write_text(point_design(plan, cross, aux, conditions))
    return folder


def draw(folder, cell=CELL):
    """A cell's layout, as the Makefile's layout rule draws it."""
    environment = dict(os.environ, DESIGN=str(folder / "design.toml"), BUILD=str(folder))
    call(["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(MAGICRC)), f"layout/{cell}.tcl"], folder,
         f"magic_{cell}.log", environment)
    gds = folder / "gds" / f"{cell}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ParasiticsError(f"Magic wrote no {gds}; see {folder / f'magic_{cell}.log'}")
    return gds


def netlist(folder, cell=CELL):
    """A cell's schematic netlist, as the Makefile's netlist rule writes it."""
    schematic.write(folder / "design.toml", folder / "sch", cells=(cell,))
    rc = re.sub(r"(?m)^set XSCHEM_START_WINDOW.*$", "", kit_file(XSCHEMRC).read_text())
    (folder / "xschemrc").write_text(rc + f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    call(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "-o", str(folder / "xschem"),
          "--tcl", "set top_is_subckt 1", str(folder / "sch" / f"{cell}.sch")], folder, f"xschem_{cell}.log")
    path = folder / "xschem" / f"{cell}.spice"
    if not path.is_file() or path.stat().st_size == 0:
        raise ParasiticsError(f"xschem wrote no {path}")
    return path


def extract(plan, folder, gds, schematic_netlist):
    """The gm cell extracted with sign-off's setting."""
    ports, setting = signoff_cell(plan)
    return extract_cell(plan.limits_path, CELL, ports, setting, gds, schematic_netlist, folder)


def draw_point(plan, cross, aux, conditions, build):
    """Draws, netlists and extracts one point; returns its measured figures."""
    folder = write_point(plan, cross, aux, conditions, build)
    gds = draw(folder)
    schematic_netlist = netlist(folder)
    extracted = extract(plan, folder, gds, schematic_netlist)
    return measure(schematic_netlist, extracted, conditions["corner"], conditions, folder / "ac")


def conditions_of(plan):
    """Corner, supply, VB, tail current and frequency of the measurement."""
    corner = next((item for item in plan.corners if item.name == CORNER), None)
    if corner is None:
        raise ParasiticsError(f"{plan.limits_path}: no corner {CORNER}")
    # the largest tail that the current margin leaves beside IBIAS, where
    # series resistance costs the most G_neg
    conditions = plan.conditions
    tail_ma = plan.margins["current_ma"] - conditions["ibias_ua"] * 1e-3
    return {"corner": corner, "vdd_v": corner.vdd,
            "vb_v": round((conditions["vb_min_v"] + conditions["vb_max_v"]) / 2, 6),
            "tail_ma": round(tail_ma, 6),
            "frequency_ghz": conditions["frequency_ghz"]}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Lines:
    """One quantity along the cross line and the auxiliary line. Between
    points each term is linear, and the two terms add about the reference."""
    cross: tuple
    cross_values: tuple
    aux: tuple
    aux_values: tuple
    reference: float

    def at(self, cross_fingers, aux_fingers):
        return (float(np.interp(cross_fingers, self.cross, self.cross_values))
                + float(np.interp(aux_fingers, self.aux, self.aux_values)) - self.reference)


def lines(points, values, reference=REFERENCE):
    """The two lines of one quantity from its values at the points, and the
    check points, which lie on neither line."""
    if len(points) != len(values):
        raise ParasiticsError("the fit needs one value at each point")
    table = {}
    for point, value in zip(points, values):
        if point in table:
            raise ParasiticsError(f"point {point} is given twice")
        table[tuple(point)] = float(value)
    if tuple(reference) not in table:
        raise ParasiticsError(f"no value at the reference {reference}")
    cross = sorted(point for point in table if point[1] == reference[1])
    aux = sorted((point for point in table if point[0] == reference[0]), key=lambda point: point[1])
    if len(cross) < 2 or len(aux) < 2:
        raise ParasiticsError("the points do not span both finger counts")
    checks = [point for point in table if point[0] != reference[0] and point[1] != reference[1]]
    fitted = Lines(cross=tuple(point[0] for point in cross), cross_values=tuple(table[point] for point in cross),
                   aux=tuple(point[1] for point in aux), aux_values=tuple(table[point] for point in aux),
                   reference=table[tuple(reference)])
    return fitted, {point: table[point] for point in checks}


def largest(residuals):
    """The residual of the largest magnitude, as a magnitude."""
    return max(abs(float(value)) for value in residuals)


def rounded(value, decimals):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return round(float(value), decimals) + 0.0


def number(value, decimals):
    return f"{rounded(value, decimals):.{decimals}f}"


def terms(points, measured):
    """Rounded point values, the lines and the error at the check points of
    each quantity, all from the rounded values so that the file's own numbers
    reproduce them."""
    result = {}
    for name, decimals in QUANTITIES.items():
        values = [rounded(figures[name], decimals) for figures in measured]
        fitted, checks = lines(points, values)
        if not checks:
            raise ParasiticsError("no check point off both lines")
        errors = [value - fitted.at(*point) for point, value in checks.items()]
        result[name] = (values, fitted, errors)
    return result


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def file_text(plan_name, conditions, points, measured, command):
    fitted = terms(points, measured)
    rule = "# " + "=" * 78
    lines_out = [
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
        f"reference      = [{REFERENCE[0]}, {REFERENCE[1]}]       # the two lines of points cross here",
        f"cross_fingers  = [{CROSS_RANGE[0]}, {CROSS_RANGE[1]}]        # drawn range; outside it the sizing "
        "refuses a candidate",
        f"aux_fingers    = [{AUX_RANGE[0]}, {AUX_RANGE[1]}]",
    ]
    for name, decimals in QUANTITIES.items():
        lines_out.append(f"{'check_' + name:<17}= {number(largest(fitted[name][2]), decimals)}")
    for index, (cross, aux) in enumerate(points):
        lines_out += ["", f"[[{CELL}.point]]", f"cross_fingers = {cross}", f"aux_fingers   = {aux}"]
        for name, decimals in QUANTITIES.items():
            values, _, _ = fitted[name]
            lines_out.append(f"{name:<13} = {number(values[index], decimals)}")
    return "\n".join(lines_out) + "\n"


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
    lines: dict
    checks: dict
    points: tuple
    values: dict

    def gm(self, cross_fingers, aux_fingers):
        """Added terms of the gm cell in farads and as a ratio of G_neg."""
        for label, value, (low, high) in (("cross-pair", cross_fingers, self.cross_range),
                                          ("auxiliary-pair", aux_fingers, self.aux_range)):
            if not low <= value <= high:
                raise ParasiticsError(f"{self.path}: {CELL} is drawn at {low:g} to {high:g} {label} fingers, "
                                      f"not {value:g}")
        value = {name: fitted.at(cross_fingers, aux_fingers) for name, fitted in self.lines.items()}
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

    # conditions
    for key in ("frequency_ghz", "tail_ma", "vb_v") + tuple(f"check_{name}" for name in QUANTITIES):
        if not is_number(table.get(key)):
            raise ParasiticsError(f"{path}: {CELL}.{key} must be a number")
    if not isinstance(table.get("corner"), str):
        raise ParasiticsError(f"{path}: {CELL}.corner must be a string")
    reference = numbers(table, "reference", 2, path)
    ranges = {key: numbers(table, key, 2, path) for key in ("cross_fingers", "aux_fingers")}

    # points, which must reach the drawn range and reproduce the check
    points = table.get("point")
    if not isinstance(points, list) or len(points) < 5:
        raise ParasiticsError(f"{path}: {CELL} needs at least five [[{CELL}.point]] entries")
    rows = []
    for index, point in enumerate(points):
        where = f"{CELL}.point[{index}]"
        if not isinstance(point, dict):
            raise ParasiticsError(f"{path}: {where} is not a table")
        for key in ("cross_fingers", "aux_fingers", *QUANTITIES):
            if not is_number(point.get(key)):
                raise ParasiticsError(f"{path}: {where}.{key} must be a number")
        rows.append(point)
    places = [(row["cross_fingers"], row["aux_fingers"]) for row in rows]
    fits, checks = {}, {}
    for name, decimals in QUANTITIES.items():
        try:
            fits[name], off = lines(places, [row[name] for row in rows], reference)
        except ParasiticsError as error:
            raise ParasiticsError(f"{path}: {error}") from None
        if not off:
            raise ParasiticsError(f"{path}: no point lies off both lines")
        found = largest(value - fits[name].at(*point) for point, value in off.items())
        if abs(found - table[f"check_{name}"]) > 10.0 ** -decimals:
            raise ParasiticsError(f"{path}: the points give a check error of {found:.{decimals}f} in {name}, "
                                  f"the file {table[f'check_{name}']:g}")
        checks[name] = float(table[f"check_{name}"])
    lines_of = fits["c_diff_ff"]
    for key, drawn in (("cross_fingers", lines_of.cross), ("aux_fingers", lines_of.aux)):
        low, high = ranges[key]
        if not 0 < low < high or (min(drawn), max(drawn)) != (low, high):
            raise ParasiticsError(f"{path}: {CELL}.{key} [{low:g}, {high:g}] is not the range of its line")

    return Parasitics(path=path, frequency_ghz=float(table["frequency_ghz"]), corner=table["corner"],
                      tail_ma=float(table["tail_ma"]), vb_v=float(table["vb_v"]),
                      cross_range=ranges["cross_fingers"], aux_range=ranges["aux_fingers"], lines=fits,
                      checks=checks, points=tuple((int(cross), int(aux)) for cross, aux in places),
                      values={(int(row["cross_fingers"]), int(row["aux_fingers"])):
                              {name: float(row[name]) for name in QUANTITIES} for row in rows})


# ------------------------------------------------------------------------------
# Rebuild against the committed file
# ------------------------------------------------------------------------------

def allowed(name, committed_value):
    share, constant = REBUILD_LIMITS[name]
    return share * abs(committed_value) + constant


def differences(committed, rebuilt):
    """For each quantity, the point whose difference between two files takes
    the largest part of its limit, as (difference, limit, point). Conditions
    and points must be the same."""
    for field in ("frequency_ghz", "corner", "tail_ma", "vb_v", "cross_range", "aux_range", "points"):
        if getattr(committed, field) != getattr(rebuilt, field):
            raise ParasiticsError(f"{rebuilt.path}: {field} is {getattr(rebuilt, field)}, "
                                  f"{committed.path} has {getattr(committed, field)}")
    found = {}
    for name in QUANTITIES:
        rows = [(rebuilt.values[point][name] - committed.values[point][name],
                 allowed(name, committed.values[point][name]), point) for point in committed.points]
        found[name] = max(rows, key=lambda row: abs(row[0]) / row[1])
    return found


def compare(committed_path, rebuilt_path):
    """Lines of the comparison and whether every quantity is within its limit."""
    found = differences(load(committed_path), load(rebuilt_path))
    report, within = [], True
    for name, (difference, limit, point) in found.items():
        verdict = "within" if abs(difference) <= limit else "past"
        within = within and verdict == "within"
        report.append(f"parasitics: {name} of the rebuild differs by {difference:+.4g} at {point}, "
                      f"{verdict} the {limit:.4g} allowed there")
    return report, within


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("plan", help="plan file, for example plans/vco2g44.toml")
    parser.add_argument("--out", help="parasitics.toml to write (default: beside the plan's design)")
    parser.add_argument("--build", default=FOLDER, help="folder of the drawing points")
    parser.add_argument("--against", help="committed parasitics.toml that the written one must reproduce")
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
    for name, limit in CHECK_LIMITS.items():
        error = written.checks[name]
        note = "" if error <= limit else f", more than the {limit:g} that the two terms may miss"
        print(f"parasitics: {name} at the check point {CHECK} is {error:g} from the sum of the two terms{note}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"parasitics: {out}, {sum(item.ru_utime for item in usage):.1f} s user, "
          f"{sum(item.ru_stime for item in usage):.1f} s system")
    if not args.against:
        return 0
    try:
        report, within = compare(args.against, out)
    except ParasiticsError as error:
        print(f"parasitics: {error}")
        return 1
    print("\n".join(report))
    return 0 if within else 1
