# ==============================================================================
# datasheet.py  CACE datasheet of a plan
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from gradetank import design as design_file, plan as plan_module
from gradetank.design import DesignError

CACE_FORMAT = 5.2
PDK         = "sky130A"
FOLDER      = "cace"
SPICEINIT   = "xschem/cace/templates/spiceinit"
KEYS        = {"name", "figure", "min", "max", "unit", "about", "samples", "stretch"}

# The root is taken from the datasheet's folder, cace/, and the rest from the
# root. gradetank schematic writes the CACE views into xschem/cace.
PATHS = {
    "root":          "..",
    "schematic":     "xschem/cace",
    "templates":     "xschem/cace/templates",
    "layout":        "build/gds",
    "netlist":       "build/cace/netlist",
    "documentation": "build/cace/doc",
    "runs":          "build/cace/runs",
}


class DatasheetError(DesignError):
    pass


class Dumper(yaml.SafeDumper):
    pass


# lists on one line, as CACE's own examples write them
Dumper.add_representer(list, lambda dumper, data: dumper.represent_sequence(
    "tag:yaml.org,2002:seq", data, flow_style=True))


# ------------------------------------------------------------------------------
# Pins and benches
# ------------------------------------------------------------------------------

# ports of vco2g44, README section 1
PINS = (
    # name     direction  type       description
    ("OUTP",   "output",  "signal",  "tank node, to the divider"),
    ("OUTN",   "output",  "signal",  "tank node, to the divider"),
    ("VTUNE",  "input",   "signal",  "fine tuning"),
    ("B0",     "input",   "digital", "bank code bit 0, 0 or VDD"),
    ("B1",     "input",   "digital", "bank code bit 1, 0 or VDD"),
    ("B2",     "input",   "digital", "bank code bit 2, 0 or VDD"),
    ("VB",     "input",   "signal",  "auxiliary-pair body bias"),
    ("IBIAS",  "input",   "signal",  "bias current sourced into the block"),
    ("VDD",    "inout",   "power",   "core supply"),
    ("VSS",    "inout",   "ground",  "ground"),
)


@dataclass(frozen=True)
class Bench:
    tool: str
    template: str | None
    built: bool
    results: tuple = ()


# The results of a built bench are the columns of its data file, in order.
# No bench draws mismatch yet, so the Monte Carlo rows wait.
BENCHES = {
    # prefix         tool          template       built  results
    "op":      Bench("ngspice",    "tb_op.sch",   True,  ("gneg_ratio", "gneg_ms", "gtank_ms", "f0_ghz",
                                                          "tail_margin_mv", "vibias_v")),
    "leak":    Bench("ngspice",    "tb_leak.sch", True,  ("vb_ua",)),
    "tune":    Bench("ngspice",    "tb_tune.sch", True,  ("f_low_ghz", "f_high_ghz", "code", "kvco_mhz_per_v",
                                                          "overlap_mhz")),
    "amp":     Bench("ngspice",    "tb_amp.sch",  True,  ("swing_vpp", "core_ma", "f_ghz", "start_ns")),
    "pn":      Bench("ngspice",    "tb_pn.sch",   False),
    "isf":     Bench("ngspice",    "tb_isf.sch",  False),
    "push":    Bench("ngspice",    "tb_push.sch", True,  ("mhz_per_v",)),
    "vco2g44": Bench("magic_area", None,          False, ("area",)),
}


@dataclass(frozen=True)
class Plot:
    template: str
    xaxis: tuple
    yaxis: tuple
    about: str

    @property
    def results(self):
        return (self.xaxis[0], self.yaxis[0])


# A plot holds no limit, so it is no row of the limits file. CACE draws it
# from the rows of its parameter's one run at tt; each axis is a column of
# the data file with its display name and unit.
PLOTS = {
    # name               template                 x axis                       y axis
    "tuning_curve": Plot("tb_tune_curve.sch",     ("vtune_v", "Vtune", "V"),   ("f_ghz", "Frequency", "GHz"),
                         "frequency against Vtune at the covering code of tt"),
}


# ------------------------------------------------------------------------------
# Limits rows
# ------------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_row(path, index, row):
    if not isinstance(row, dict):
        raise DatasheetError(f"{path}: spec row {index + 1} is not a table")
    name = row.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise DatasheetError(f"{path}: spec row {index + 1} has no usable name")
    unknown = sorted(set(row) - KEYS)
    if unknown:
        raise DatasheetError(f"{path}: row {name} has unknown keys {', '.join(unknown)}")
    for key in ("figure", "unit", "about"):
        if not isinstance(row.get(key), str) or not row[key]:
            raise DatasheetError(f"{path}: row {name} has no {key}")
    prefix, _, result = row["figure"].partition(".")
    if prefix not in BENCHES or not re.fullmatch(r"\w+", result):
        raise DatasheetError(f"{path}: row {name}: figure {row['figure']} names no known bench")
    bench = BENCHES[prefix]
    if bench.built and result not in bench.results:
        raise DatasheetError(f"{path}: row {name}: bench {bench.template} prints no {result}")
    bounds = [key for key in ("min", "max") if key in row]
    if not bounds:
        raise DatasheetError(f"{path}: row {name} has neither min nor max")
    for key in bounds:
        if not is_number(row[key]):
            raise DatasheetError(f"{path}: row {name}: {key} must be a number")
    if "samples" in row and (not isinstance(row["samples"], int) or isinstance(row["samples"], bool)
                             or row["samples"] < 1):
        raise DatasheetError(f"{path}: row {name}: samples must be a positive whole number")
    if not isinstance(row.get("stretch", False), bool):
        raise DatasheetError(f"{path}: row {name}: stretch must be true or false")


def read_rows(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = data.get("spec")
    if not isinstance(rows, list) or not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    for index, row in enumerate(rows):
        check_row(path, index, row)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: two spec rows share a name")

    # binding rows, the rows the sizing reads
    binding = {row["name"]: row for row in rows if "samples" not in row}
    missing = [name for name in plan_module.ROWS if name not in binding]
    if missing:
        raise DatasheetError(f"{path}: no binding row {', '.join(missing)}")
    for name, bound in plan_module.ROWS.items():
        if bound not in binding[name]:
            raise DatasheetError(f"{path}: binding row {name} has no {bound} bound")
    return rows


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def whole(value):
    return int(value) if float(value).is_integer() else value


def sentence(text):
    text = text.strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def pins(plan):
    conditions = plan.conditions
    ranges = {"VTUNE": (conditions["vtune_min_v"], conditions["vtune_max_v"]),
              "VB":    (conditions["vb_min_v"], conditions["vb_max_v"])}
    details = {"OUTP":  f", {conditions['load_ff']:g} fF load",
               "OUTN":  f", {conditions['load_ff']:g} fF load",
               "IBIAS": f", {conditions['ibias_ua']:g} uA",
               "VDD":   f", {conditions['vdd_v']:g} V"}
    table = {}
    for name, direction, kind, description in PINS:
        pin = {"description": description + details.get(name, ""), "direction": direction, "type": kind}
        if name in ranges:
            pin["Vmin"], pin["Vmax"] = ranges[name]
        table[name] = pin
    return table


def typical_code(plan, design):
    """The bank code of the datasheet's typical conditions: the code at which
    the benches start at tt, which covers the band on the drawn core there.
    The sizing model's own code at tt holds allowances for what is not drawn
    yet and runs above the band on the drawn core."""
    code = design.get("model", {}).get("tt", {}).get("bench_code")
    if not isinstance(code, int) or isinstance(code, bool):
        raise DatasheetError(f"{plan.design_path}: model.tt.bench_code must be a whole number")
    return code


def default_conditions(plan, design):
    typical = [corner for corner in plan.corners if corner.name == "tt"]
    if not typical:
        raise DatasheetError(f"{plan.limits_path}: no corner tt")
    code = typical_code(plan, design)
    conditions = plan.conditions
    return {
        "vdd":         {"display": "VDD", "description": "core supply", "unit": "V",
                        "typical": conditions["vdd_v"]},
        "temperature": {"display": "Temperature", "description": "simulation temperature", "unit": "°C",
                        "typical": whole(typical[0].temp)},
        "corner":      {"display": "Corner", "description": "process corner", "typical": typical[0].process},
        "vtune":       {"display": "VTUNE", "description": "fine tuning, the band edges", "unit": "V",
                        "minimum": conditions["vtune_min_v"], "maximum": conditions["vtune_max_v"]},
        "vb":          {"display": "VB", "description": "auxiliary-pair body bias", "unit": "V",
                        "typical": design["bias"]["vb_v"]},
        "ibias":       {"display": "IBIAS", "description": "bias current into the block", "unit": "uA",
                        "typical": conditions["ibias_ua"]},
        "code":        {"display": "Code", "description": "bank code B2 B1 B0, the drawn core's covering code at tt",
                        "typical": code},
    }


def parameter(plan, row):
    prefix, _, result = row["figure"].partition(".")
    bench = BENCHES[prefix]
    stretch = row.get("stretch", False)

    # CACE fails a parameter on a limit unless the limit says fail false
    limits = {}
    for key, entry in (("min", "minimum"), ("max", "maximum")):
        if key in row:
            limits[entry] = {"value": row[key]}
            if stretch:
                limits[entry]["fail"] = False

    # description
    words = ["Stretch goal."] if stretch else []
    words.append(sentence(row["about"]))
    if "samples" in row:
        words.append(f"Monte Carlo, {row['samples']} samples.")
    waiting = not bench.built or "samples" in row
    if not bench.built:
        words.append(f"The {prefix} bench is not built yet." if bench.tool == "ngspice"
                     else f"The layout of {plan.name} is not built yet.")
    elif waiting:
        words.append(f"The mismatch of the {prefix} bench is not built yet.")

    # tool and conditions
    if bench.tool == "magic_area":
        result = bench.results[0]
        tool, conditions = bench.tool, {}
    else:
        variables = list(bench.results) if bench.built else [result]
        tool = {"ngspice": {"template": bench.template, "format": "ascii", "suffix": ".data",
                            "variables": variables, "spiceinit_path": SPICEINIT}}
        processes = dict.fromkeys(corner.process for corner in plan.corners)
        temperatures = dict.fromkeys(whole(corner.temp) for corner in plan.corners)
        conditions = {"corner":      {"enumerate": list(processes)},
                      "temperature": {"enumerate": list(temperatures)}}
        if "samples" in row:
            tool["ngspice"]["collate"] = "iterations"
            conditions["iterations"] = {"minimum": 1, "maximum": row["samples"], "step": "linear"}

    entry = {"display": row["name"] + (" (stretch)" if stretch else ""), "description": " ".join(words)}
    # CACE 2.13 runs every parameter that the command line does not skip, and
    # only its GUI knows the status skip. The mark is for the reader and the run.
    if waiting:
        entry["status"] = "skip"
    entry["spec"] = {result: {"description": f"figure {row['figure']} of the limits", "unit": row["unit"],
                              **limits}}
    entry["tool"] = tool
    if conditions:
        entry["conditions"] = conditions
    return entry


def plot_parameter(plan, design, name, plot):
    typical = next(corner for corner in plan.corners if corner.name == "tt")
    code = typical_code(plan, design)
    axes = (plot.xaxis, plot.yaxis)
    return {
        "display":     name,
        "description": sentence(plot.about) + " A plot without limits.",
        "tool":        {"ngspice": {"template": plot.template, "format": "ascii", "suffix": ".data",
                                    "variables": list(plot.results), "spiceinit_path": SPICEINIT}},
        "variables":   {column: {"display": display, "unit": unit} for column, display, unit in axes},
        "plot":        {name: {"type": "xyplot", "xaxis": plot.xaxis[0], "yaxis": plot.yaxis[0],
                               "title": f"{plot.yaxis[1]} against {plot.xaxis[1]}, code {code}, {typical.name}"}},
        "conditions":  {"corner":      {"enumerate": [typical.process]},
                        "temperature": {"enumerate": [whole(typical.temp)]}},
    }


def datasheet(plan, design):
    rows = read_rows(plan.limits_path)
    clashes = sorted({row["name"] for row in rows} & set(PLOTS))
    if clashes:
        raise DatasheetError(f"{plan.limits_path}: rows {', '.join(clashes)} share a plot's name")
    limits = plan.limits
    conditions = default_conditions(plan, design)
    parameters = {row["name"]: parameter(plan, row) for row in rows}
    parameters.update((name, plot_parameter(plan, design, name, plot)) for name, plot in PLOTS.items())
    return {
        "name":               plan.name,
        "description":        (f"NMOS cross-coupled LC VCO for the {limits['coverage_low']:g} to "
                               f"{limits['coverage_high']:g} GHz band"),
        "PDK":                PDK,
        "cace_format":        CACE_FORMAT,
        "authorship":         {"designer": "gradetank (generated)"},
        "paths":              dict(PATHS),
        "pins":               pins(plan),
        "default_conditions": conditions,
        "parameters":         parameters,
    }


def datasheet_text(plan, command_line):
    sheet = datasheet(plan, design_file.load(plan.design_path))
    header = ("# " + "=" * 78 + "\n"
              f"# {plan.name}.yaml  CACE datasheet of {plan.name}\n"
              "# " + "=" * 78 + "\n"
              f"# Generated by '{command_line}' from {plan.limits_path.name}\n"
              f"# and {plan.design_path.name}; do not edit.\n\n")
    body = yaml.dump(sheet, Dumper=Dumper, sort_keys=False, allow_unicode=True, width=120)
    return header + body, sheet


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("plan", help="plan file, for example plans/vco2g44.toml")
    parser.add_argument("--out", help=f"datasheet to write (default: {FOLDER}/NAME.yaml)")
    parser.set_defaults(run=command)


def command(args):
    try:
        plan = plan_module.load(args.plan)
        text, sheet = datasheet_text(plan, f"gradetank datasheet {args.plan}")
    except DesignError as error:
        print(f"datasheet: {error}")
        return 1
    out = Path(args.out) if args.out else Path(FOLDER) / f"{plan.name}.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    waiting = [name for name, entry in sheet["parameters"].items() if entry.get("status") == "skip"]
    print(f"datasheet: {out}, {len(sheet['parameters'])} parameters, {len(waiting)} marked skip")
    return 0
