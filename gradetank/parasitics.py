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

from gradetank import core_netlist, plan as plan_module, schematic, tables
from gradetank.extraction import call, extract_cell, kit_file
from gradetank.design import DesignError

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "vco2g44_gm"
PORTS    = ("OUTP", "OUTN", "TAIL", "VB", "VDD", "VSS")
TANK_PORTS = ("OUTP", "OUTN", "VTUNE", "B0", "B1", "B2", "VDD", "VSS")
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
REBUILD_LIMITS = {"c_diff_ff": (0.03, 0.0), "c_cm_ff": (0.0, 3.0), "gneg_ratio": (0.0, 0.01),
                  "c_open_ff": (0.01, 0.1), "c_closed_ff": (0.01, 0.1), "c_tail_ff": (0.01, 0.1),
                  "core_c_diff_ff": (0.03, 0.1)}


class ParasiticsError(DesignError):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subcircuit(path, name, cell=CELL, ports=PORTS):
    """A cell's subcircuit in a netlist, renamed to name; the ports must be
    the cell's, in its order, and it must hold devices."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: {error}") from None
    start = next((k for k, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell]), None)
    if start is None:
        raise ParasiticsError(f"{path}: no subcircuit {cell}")
    found = tuple(lines[start].split()[2:])
    if found != tuple(ports):
        raise ParasiticsError(f"{path}: {cell} has the ports {' '.join(found)}, not {' '.join(ports)}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ParasiticsError(f"{path}: {cell} has no .ends")
    body = lines[start + 1:end]
    if not any(line[:1].lower() in ("x", "m") and "nfet" in line for line in body):
        raise ParasiticsError(f"{path}: {cell} holds no transistor")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])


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
        cells = core_netlist.signoff_cells(path)
    except core_netlist.NetlistError as error:
        raise ParasiticsError(str(error)) from None
    if cell not in cells:
        raise ParasiticsError(f"{path}: no [[cell]] {cell} with its ports")
    return cells[cell]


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
    (folder / "xschemrc").write_text(rc + f"append XSCHEM_LIBRARY_PATH :{folder / 'sch'}:{ROOT / 'xschem'}\n")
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
# Tank cell and the core's routing
# ------------------------------------------------------------------------------

TANK = "vco2g44_tank"
BIAS = "vco2g44_bias"
CORE = "vco2g44_core"

# Drawing points of the tank as (varactors a side, MIM unit in um), on a line
# over each that crosses at the reference, and a check point off both. The
# varactor finger and the switch stay at TANK_HELD, which the plan's ranges
# hold. The tank's added differential capacitance is taken at mid-tune with
# every switch open and with every switch closed; its extraction holds no
# resistance, so it adds no loss.
TANK_REFERENCE = (24, 4.0)
COUNT_LINE     = (1, 24, 60)
MIM_LINE       = (4.0, 30.0)
TANK_CHECK     = (60, 30.0)
TANK_POINTS    = (tuple((count, TANK_REFERENCE[1]) for count in COUNT_LINE)
                  + tuple((TANK_REFERENCE[0], mim) for mim in MIM_LINE if mim != TANK_REFERENCE[1])
                  + (TANK_CHECK,))
TANK_HELD      = {"varactor_w_um": 3.0, "varactor_l_um": 0.35, "switch_um": 8.0}
TANK_BITS      = 3
TANK_TUNE_V    = 0.5
TANK_QUANTITIES = {"c_open_ff": 2, "c_closed_ff": 2}
TANK_CODES     = {"c_open_ff": 0, "c_closed_ff": 2 ** TANK_BITS - 1}
TANK_CHECK_LIMITS = {"c_open_ff": 3.0, "c_closed_ff": 3.0}

# The core's routing is drawn once, with the gm cell and the tank at their
# references, whose drawings and extractions it takes over.
CORE_POINT = {"cross_fingers": REFERENCE[0], "aux_fingers": REFERENCE[1], "varactor_count": TANK_REFERENCE[0],
              "mim_um": TANK_REFERENCE[1], "mirror_ratio": 56}

# Drawing points of the bias cell over its mirror ratio. Its wiring adds
# capacitance only at TAIL, a common-mode node, which the sizing model does
# not hold, so the fit is reported and not used.
BIAS_PORTS = ("IBIAS", "TAIL", "VSS")
BIAS_LINE  = (24, 60)
BIAS_TAIL_V = 0.3


def tank_point_name(count, mim):
    return f"tank{count}_mim{mim:g}"


def tank_sections(count, mim):
    return [
        "[varactor]",
        f"w_um  = {TANK_HELD['varactor_w_um']:g}",
        f"l_um  = {TANK_HELD['varactor_l_um']:g}",
        f"count = {count}",
        "",
        "[bank]",
        f"bits      = {TANK_BITS}",
        f"mim_w_um  = {mim:g}",
        f"mim_l_um  = {mim:g}",
        f"switch_um = {TANK_HELD['switch_um']:g}",
        ""]


def tank_deck(corner, vdd, schematic_text, extracted_text, frequency_ghz):
    """Both tanks at mid-tune, their nodes at VDD and driven differentially,
    at each code of TANK_CODES."""
    lines = [f"* {TANK}, schematic and extracted side by side",
             *tables.model_lines(corner),
             f".temp {corner.temp:g}",
             schematic_text, extracted_text,
             "",
             f"vdd VDD 0 dc {vdd:g}", "vss VSS 0 dc 0", f"vtune VTUNE 0 dc {TANK_TUNE_V:g}",
             *(f"vb{bit} B{bit} 0 dc 0" for bit in range(TANK_BITS))]
    for netlist, tag in NETLISTS:
        lines += [f"x{tag} {tag}p {tag}n VTUNE {' '.join(f'B{bit}' for bit in range(TANK_BITS))} VDD VSS "
                  f"{TANK}_{netlist}",
                  f"v{tag}p {tag}p 0 dc {vdd:g} ac 0.5", f"v{tag}n {tag}n 0 dc {vdd:g} ac 0.5 180"]
    frequency = frequency_ghz * 1e9
    lines += ["", ".control", "set numdgt = 10", f"let omega = 2 * pi * {frequency:g}"]
    for name, code in TANK_CODES.items():
        lines += [f"alter vb{bit} dc = {vdd:g}" if code >> bit & 1 else f"alter vb{bit} dc = 0"
                  for bit in range(TANK_BITS)]
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for _, tag in NETLISTS:
            lines += [f"let {name}_{tag} = imag((i(v{tag}n) - i(v{tag}p)) / 2) / omega * 1e15",
                      f"print {name}_{tag}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measure_tank(schematic_netlist, extracted_netlist, corner, vdd, frequency_ghz, folder):
    """Differential capacitance that the extracted tank adds to its schematic
    with the switches open and closed."""
    schematic_text = subcircuit(schematic_netlist, f"{TANK}_schematic", TANK, TANK_PORTS)
    extracted_text = subcircuit(extracted_netlist, f"{TANK}_extracted", TANK, TANK_PORTS)
    try:
        log = tables.run_ngspice(folder, tank_deck(corner, vdd, schematic_text, extracted_text, frequency_ghz),
                                 "measure")
    except tables.TableError as error:
        raise ParasiticsError(str(error)) from None
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)_([se])\s*=\s*(\S+)\s*", line)
        if match and match[1] in TANK_QUANTITIES:
            try:
                found[match[1], match[2]] = float(match[3])
            except ValueError:
                raise ParasiticsError(f"{folder}: '{line.strip()}' is not a number") from None
    figures = {}
    for name in TANK_QUANTITIES:
        for netlist, tag in NETLISTS:
            value = found.get((name, tag))
            if value is None or not math.isfinite(value) or value <= 0:
                raise ParasiticsError(f"{folder}: no {name} of the {netlist} tank")
            figures[f"{name}_{netlist}"] = value
        figures[name] = figures[f"{name}_extracted"] - figures[f"{name}_schematic"]
    return figures


def tank_point(plan, count, mim, conditions, build):
    """Draws, netlists and extracts the tank at one point; returns its figures."""
    folder = Path(build).resolve() / tank_point_name(count, mim)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    gm_sections = point_design(plan, *REFERENCE, conditions).splitlines()[2:]
    (folder / "design.toml").write_text("\n".join([
        f"# design.toml  drawing point {tank_point_name(count, mim)} of gradetank parasitics", "",
        *gm_sections, *tank_sections(count, mim)]))
    gds = draw(folder, TANK)
    schematic_netlist = netlist(folder, TANK)
    ports, setting = signoff_cell(plan, TANK)
    extracted = extract_cell(plan.limits_path, TANK, ports, setting, gds, schematic_netlist, folder)
    return measure_tank(schematic_netlist, extracted, conditions["corner"], conditions["vdd_v"],
                        conditions["frequency_ghz"], folder / "ac")


def bias_section(plan, conditions, ratio):
    fixed = plan.fixed
    return [
        "[bias]",
        f"ibias_ua     = {plan.conditions['ibias_ua']:g}",
        f"tail_ma      = {conditions['tail_ma']:g}",
        f"mirror_ratio = {ratio}",
        f"vb_v         = {conditions['vb_v']:g}",
        f"tail_l_um    = {fixed['tail_l_um']:g}",
        f"mn0_fingers  = {int(fixed['tail_unit_fingers'])}",
        f"filter_mohm  = {fixed['bias_filter_mohm']:g}",
        f"decap_pf     = {fixed['bias_decap_pf']:g}",
        ""]


def bias_deck(corner, conditions, schematic_text, extracted_text):
    """Both bias cells fed from IBIAS, their TAIL held and driven."""
    lines = [f"* {BIAS}, schematic and extracted side by side",
             *tables.model_lines(corner),
             f".temp {corner.temp:g}",
             schematic_text, extracted_text,
             "", "vss VSS 0 dc 0"]
    for netlist, tag in NETLISTS:
        lines += [f"x{tag} {tag}i {tag}t VSS {BIAS}_{netlist}",
                  f"i{tag} 0 {tag}i dc {conditions['ibias_ua']:g}u",
                  f"v{tag}t {tag}t 0 dc {BIAS_TAIL_V:g} ac 1"]
    frequency = conditions["frequency_ghz"] * 1e9
    lines += ["", ".control", "set numdgt = 10", f"ac lin 1 {frequency:g} {frequency:g}"]
    for _, tag in NETLISTS:
        lines += [f"let c_tail_ff_{tag} = imag(-i(v{tag}t)) / (2 * pi * {frequency:g}) * 1e15",
                  f"print c_tail_ff_{tag}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measure_bias(schematic_netlist, extracted_netlist, corner, conditions, folder):
    """Capacitance that the extracted bias cell adds at TAIL."""
    schematic_text = subcircuit(schematic_netlist, f"{BIAS}_schematic", BIAS, BIAS_PORTS)
    extracted_text = subcircuit(extracted_netlist, f"{BIAS}_extracted", BIAS, BIAS_PORTS)
    try:
        log = tables.run_ngspice(folder, bias_deck(corner, conditions, schematic_text, extracted_text), "measure")
    except tables.TableError as error:
        raise ParasiticsError(str(error)) from None
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*c_tail_ff_([se])\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ParasiticsError(f"{folder}: '{line.strip()}' is not a number") from None
    figures = {}
    for netlist, tag in NETLISTS:
        value = found.get(tag)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ParasiticsError(f"{folder}: no c_tail_ff of the {netlist} bias cell")
        figures[f"c_tail_ff_{netlist}"] = value
    figures["c_tail_ff"] = figures["c_tail_ff_extracted"] - figures["c_tail_ff_schematic"]
    return figures


def bias_point(plan, ratio, conditions, build):
    """Draws, netlists and extracts the bias cell at one mirror ratio."""
    folder = Path(build).resolve() / f"bias{ratio}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    gm_sections = point_design(plan, *REFERENCE, conditions).splitlines()[2:]
    gm_sections = gm_sections[gm_sections.index("[cross_pair]"):]
    (folder / "design.toml").write_text("\n".join([
        f"# design.toml  drawing point bias{ratio} of gradetank parasitics", "",
        f'name = "{plan.name}"', "", *bias_section(plan, conditions, ratio), *gm_sections]))
    gds = draw(folder, BIAS)
    schematic_netlist = netlist(folder, BIAS)
    ports, setting = signoff_cell(plan, BIAS)
    extracted = extract_cell(plan.limits_path, BIAS, ports, setting, gds, schematic_netlist, folder)
    return measure_bias(schematic_netlist, extracted, conditions["corner"],
                        {**conditions, "ibias_ua": plan.conditions["ibias_ua"]}, folder / "ac")


def core_point(plan, conditions, build):
    """The core's own routing at CORE_POINT: the differential capacitance of
    the capacitors that its extraction holds beyond its cells'."""
    folder = Path(build).resolve() / "core_routing"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    fixed = plan.fixed
    sizes = CORE_POINT
    design = "\n".join([
        "# design.toml  drawing point of the core's routing, gradetank parasitics", "",
        f'name = "{plan.name}"', "",
        *bias_section(plan, conditions, sizes["mirror_ratio"]),
        "[cross_pair]",
        f"l_um      = {fixed['cross_l_um']:g}",
        f"finger_um = {fixed['finger_um']:g}",
        f"fingers   = {sizes['cross_fingers']}",
        "",
        "[aux_pair]",
        f"l_um      = {fixed['aux_l_um']:g}",
        f"finger_um = {fixed['finger_um']:g}",
        f"fingers   = {sizes['aux_fingers']}",
        "",
        *tank_sections(sizes["varactor_count"], sizes["mim_um"])])
    (folder / "design.toml").write_text(design)
    cells = (CELL, TANK, BIAS, CORE)
    reference = {CELL: Path(build).resolve() / point_name(*REFERENCE),
                 TANK: Path(build).resolve() / tank_point_name(*TANK_REFERENCE)}
    for kind in ("gds", "mag"):
        (folder / kind).mkdir()
        for source in reference.values():
            for path in (source / kind).glob(f"*.{kind}"):
                shutil.copyfile(path, folder / kind / path.name)
    gds = {cell: folder / "gds" / f"{cell}.gds" for cell in reference}
    gds.update({cell: draw(folder, cell) for cell in (BIAS, CORE)})
    schematic.write(folder / "design.toml", folder / "sch", cells=cells)
    netlists = {cell: source / "xschem" / f"{cell}.spice" for cell, source in reference.items()}
    netlists.update({cell: netlist(folder, cell) for cell in (BIAS, CORE)})
    texts = {}
    for cell in cells:
        ports, setting = signoff_cell(plan, cell)
        if cell == TANK and setting == "c":
            texts[cell] = (reference[TANK] / "extracted.spice").read_text()
            continue
        path = extract_cell(plan.limits_path, cell, ports, "c", gds[cell], netlists[cell], folder, f"{cell}.c.spice")
        texts[cell] = path.read_text()
    try:
        _, report = core_netlist.compose(netlists[CORE].read_text(), texts[CORE],
                                         {cell: texts[cell] for cell in cells[:3]},
                                         {cell: texts[cell] for cell in cells[:3]})
    except core_netlist.NetlistError as error:
        raise ParasiticsError(str(error)) from None
    return report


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


def terms(points, measured, quantities=QUANTITIES, reference=REFERENCE):
    """Rounded point values, the lines and the error at the check points of
    each quantity, all from the rounded values so that the file's own numbers
    reproduce them."""
    result = {}
    for name, decimals in quantities.items():
        values = [rounded(figures[name], decimals) for figures in measured]
        fitted, checks = lines(points, values, reference)
        if not checks:
            raise ParasiticsError("no check point off both lines")
        errors = [value - fitted.at(*point) for point, value in checks.items()]
        result[name] = (values, fitted, errors)
    return result


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def file_text(plan_name, conditions, points, measured, command, tank_measured, bias_measured, core_report):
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
    return "\n".join(lines_out + tank_text(conditions, tank_measured) + bias_text(bias_measured)
                     + core_text(core_report)) + "\n"


def bias_text(measured):
    lines_out = ["", f"[{BIAS}]", f"mirror_ratio   = [{min(BIAS_LINE)}, {max(BIAS_LINE)}]        # drawn range",
                 f"tail_v         = {BIAS_TAIL_V:g}"]
    for ratio, figures in zip(BIAS_LINE, measured):
        lines_out += ["", f"[[{BIAS}.point]]", f"mirror_ratio   = {ratio}",
                      f"c_tail_ff      = {number(figures['c_tail_ff'], 2)}"]
    return lines_out


def tank_text(conditions, measured):
    fitted = terms(TANK_POINTS, measured, TANK_QUANTITIES, TANK_REFERENCE)
    lines_out = [
        "",
        f"[{TANK}]",
        f"frequency_ghz  = {conditions['frequency_ghz']:g}",
        f'corner         = "{conditions["corner"].name}"',
        f"tune_v         = {TANK_TUNE_V:g}",
        f"reference      = [{TANK_REFERENCE[0]}, {TANK_REFERENCE[1]:g}]        # the two lines of points cross here",
        f"varactor_count = [{min(COUNT_LINE)}, {max(COUNT_LINE)}]        # drawn range; outside it the sizing "
        "refuses a candidate",
        f"mim_um         = [{min(MIM_LINE):g}, {max(MIM_LINE):g}]",
        *(f"{key:<15}= {value:<14g}# held by the plan's ranges" for key, value in TANK_HELD.items()),
    ]
    for name, decimals in TANK_QUANTITIES.items():
        lines_out.append(f"{'check_' + name:<18}= {number(largest(fitted[name][2]), decimals)}")
    for index, (count, mim) in enumerate(TANK_POINTS):
        lines_out += ["", f"[[{TANK}.point]]", f"varactor_count = {count}", f"mim_um         = {mim:g}"]
        for name, decimals in TANK_QUANTITIES.items():
            lines_out.append(f"{name:<14} = {number(fitted[name][0][index], decimals)}")
    return lines_out


def core_text(report):
    return [
        "",
        f"[{CORE}]",
        *(f"{key:<15}= {value:g}" for key, value in CORE_POINT.items()),
        f"routing_ff     = {number(report['routing_ff'], 2):<14}# the core's own capacitors",
        f"c_diff_ff      = {number(report['c_diff_ff'], 2):<14}# their differential capacitance",
    ]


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
    tank: "TankTerms"
    bias_tail_ff: dict
    core_c_diff_ff: float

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


@dataclass(frozen=True)
class TankTerms:
    path: Path
    frequency_ghz: float
    corner: str
    tune_v: float
    count_range: tuple
    mim_range: tuple
    held: dict
    lines: dict
    checks: dict
    points: tuple
    values: dict

    def added(self, count, mim, held):
        """Differential capacitance in farads that the drawn tank adds with
        its switches open and closed."""
        for key, value in held.items():
            if abs(value - self.held[key]) > 1e-9:
                raise ParasiticsError(f"{self.path}: {TANK} is drawn with {key} {self.held[key]:g}, not {value:g}")
        for label, value, (low, high) in (("varactors a side", count, self.count_range),
                                          ("um MIM units", mim, self.mim_range)):
            if not low <= value <= high:
                raise ParasiticsError(f"{self.path}: {TANK} is drawn at {low:g} to {high:g} {label}, not {value:g}")
        return {name.replace("_ff", "_f"): fitted.at(count, mim) * 1e-15 for name, fitted in self.lines.items()}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_tank(data, path):
    table = data.get(TANK)
    if not isinstance(table, dict):
        raise ParasiticsError(f"{path}: no [{TANK}] section")
    for key in ("frequency_ghz", "tune_v", *TANK_HELD, *(f"check_{name}" for name in TANK_QUANTITIES)):
        if not is_number(table.get(key)):
            raise ParasiticsError(f"{path}: {TANK}.{key} must be a number")
    if not isinstance(table.get("corner"), str):
        raise ParasiticsError(f"{path}: {TANK}.corner must be a string")
    reference = numbers(table, "reference", 2, path, TANK)
    ranges = {key: numbers(table, key, 2, path, TANK) for key in ("varactor_count", "mim_um")}
    points = table.get("point")
    if not isinstance(points, list) or len(points) < 5:
        raise ParasiticsError(f"{path}: {TANK} needs at least five [[{TANK}.point]] entries")
    rows = []
    for index, point in enumerate(points):
        where = f"{TANK}.point[{index}]"
        if not isinstance(point, dict):
            raise ParasiticsError(f"{path}: {where} is not a table")
        for key in ("varactor_count", "mim_um", *TANK_QUANTITIES):
            if not is_number(point.get(key)):
                raise ParasiticsError(f"{path}: {where}.{key} must be a number")
        rows.append(point)
    places = [(row["varactor_count"], row["mim_um"]) for row in rows]
    fits, checks = {}, {}
    for name, decimals in TANK_QUANTITIES.items():
        try:
            fits[name], off = lines(places, [row[name] for row in rows], reference)
        except ParasiticsError as error:
            raise ParasiticsError(f"{path}: {error}") from None
        if not off:
            raise ParasiticsError(f"{path}: no {TANK} point lies off both lines")
        found = largest(value - fits[name].at(*point) for point, value in off.items())
        if abs(found - table[f"check_{name}"]) > 10.0 ** -decimals:
            raise ParasiticsError(f"{path}: the {TANK} points give a check error of {found:.{decimals}f} in {name}, "
                                  f"the file {table[f'check_{name}']:g}")
        checks[name] = float(table[f"check_{name}"])
    for key, drawn in (("varactor_count", fits["c_open_ff"].cross), ("mim_um", fits["c_open_ff"].aux)):
        low, high = ranges[key]
        if not 0 < low < high or (min(drawn), max(drawn)) != (low, high):
            raise ParasiticsError(f"{path}: {TANK}.{key} [{low:g}, {high:g}] is not the range of its line")
    return TankTerms(path=path, frequency_ghz=float(table["frequency_ghz"]), corner=table["corner"],
                     tune_v=float(table["tune_v"]), count_range=ranges["varactor_count"], mim_range=ranges["mim_um"],
                     held={key: float(table[key]) for key in TANK_HELD}, lines=fits, checks=checks,
                     points=tuple((int(count), float(mim)) for count, mim in places),
                     values={(int(row["varactor_count"]), float(row["mim_um"])):
                             {name: float(row[name]) for name in TANK_QUANTITIES} for row in rows})


def load_bias(data, path):
    """The bias cell's added capacitance at TAIL by mirror ratio."""
    table = data.get(BIAS)
    if not isinstance(table, dict):
        raise ParasiticsError(f"{path}: no [{BIAS}] section")
    if not is_number(table.get("tail_v")):
        raise ParasiticsError(f"{path}: {BIAS}.tail_v must be a number")
    low, high = numbers(table, "mirror_ratio", 2, path, BIAS)
    points = table.get("point")
    if not isinstance(points, list) or len(points) < 2:
        raise ParasiticsError(f"{path}: {BIAS} needs at least two [[{BIAS}.point]] entries")
    values = {}
    for index, point in enumerate(points):
        if not isinstance(point, dict) or not all(is_number(point.get(key)) for key in ("mirror_ratio", "c_tail_ff")):
            raise ParasiticsError(f"{path}: {BIAS}.point[{index}] needs numbers mirror_ratio and c_tail_ff")
        if point["mirror_ratio"] in values:
            raise ParasiticsError(f"{path}: {BIAS} point {point['mirror_ratio']:g} is given twice")
        values[int(point["mirror_ratio"])] = float(point["c_tail_ff"])
    if (min(values), max(values)) != (low, high):
        raise ParasiticsError(f"{path}: {BIAS}.mirror_ratio [{low:g}, {high:g}] is not the range of its points")
    return values


def load_core(data, path):
    table = data.get(CORE)
    if not isinstance(table, dict):
        raise ParasiticsError(f"{path}: no [{CORE}] section")
    for key in (*CORE_POINT, "routing_ff", "c_diff_ff"):
        if not is_number(table.get(key)):
            raise ParasiticsError(f"{path}: {CORE}.{key} must be a number")
    if table["c_diff_ff"] < 0 or table["routing_ff"] < table["c_diff_ff"] / 2:
        raise ParasiticsError(f"{path}: {CORE}.c_diff_ff {table['c_diff_ff']:g} does not fit its routing of "
                              f"{table['routing_ff']:g} fF")
    return float(table["c_diff_ff"])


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
                              {name: float(row[name]) for name in QUANTITIES} for row in rows},
                      tank=load_tank(data, path), bias_tail_ff=load_bias(data, path),
                      core_c_diff_ff=load_core(data, path))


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
    for field in ("frequency_ghz", "corner", "tune_v", "count_range", "mim_range", "held", "points"):
        if getattr(committed.tank, field) != getattr(rebuilt.tank, field):
            raise ParasiticsError(f"{rebuilt.path}: {TANK} {field} is {getattr(rebuilt.tank, field)}, "
                                  f"{committed.path} has {getattr(committed.tank, field)}")
    found = {}
    for terms_of, quantities in ((lambda item: item, QUANTITIES), (lambda item: item.tank, TANK_QUANTITIES)):
        old, new = terms_of(committed), terms_of(rebuilt)
        for name in quantities:
            rows = [(new.values[point][name] - old.values[point][name],
                     allowed(name, old.values[point][name]), point) for point in old.points]
            found[name] = max(rows, key=lambda row: abs(row[0]) / row[1])
    if sorted(rebuilt.bias_tail_ff) != sorted(committed.bias_tail_ff):
        raise ParasiticsError(f"{rebuilt.path}: {BIAS} points {sorted(rebuilt.bias_tail_ff)}, "
                              f"{committed.path} has {sorted(committed.bias_tail_ff)}")
    found["c_tail_ff"] = max(((rebuilt.bias_tail_ff[ratio] - value, allowed("c_tail_ff", value), ratio)
                              for ratio, value in committed.bias_tail_ff.items()),
                             key=lambda row: abs(row[0]) / row[1])
    found["core_c_diff_ff"] = (rebuilt.core_c_diff_ff - committed.core_c_diff_ff,
                               allowed("core_c_diff_ff", committed.core_c_diff_ff), "the core's point")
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
        tank_measured = []
        for count, mim in TANK_POINTS:
            figures = tank_point(plan, count, mim, conditions, args.build)
            print(f"parasitics: {tank_point_name(count, mim):<14} "
                  f"C_diff open {figures['c_open_ff_schematic']:8.2f} -> {figures['c_open_ff_extracted']:8.2f} fF, "
                  f"closed {figures['c_closed_ff_schematic']:8.2f} -> {figures['c_closed_ff_extracted']:8.2f} fF")
            tank_measured.append(figures)
        bias_measured = []
        for ratio in BIAS_LINE:
            figures = bias_point(plan, ratio, conditions, args.build)
            print(f"parasitics: bias{ratio:<10} C_tail {figures['c_tail_ff_schematic']:8.2f} -> "
                  f"{figures['c_tail_ff_extracted']:8.2f} fF")
            bias_measured.append(figures)
        core_report = core_point(plan, conditions, args.build)
        print(f"parasitics: core_routing   {core_report['routing_ff']:.2f} fF in {core_report['capacitors']} "
              f"capacitors, differential {core_report['c_diff_ff']:.2f} fF, "
              f"{core_report['left_out_ff']:.2f} fF left out")
        text = file_text(plan.name, conditions, POINTS, measured, f"gradetank parasitics {args.plan}",
                         tank_measured, bias_measured, core_report)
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
    for name, limit in TANK_CHECK_LIMITS.items():
        error = written.tank.checks[name]
        note = "" if error <= limit else f", more than the {limit:g} that the two terms may miss"
        print(f"parasitics: {TANK} {name} at the check point {TANK_CHECK} is {error:g} from the sum of the two "
              f"terms{note}")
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
