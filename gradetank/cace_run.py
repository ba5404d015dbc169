# ==============================================================================
# cace_run.py  one CACE pass of a datasheet parameter
# ==============================================================================

import argparse
import datetime
import json
import math
import os
import sys
import time
from pathlib import Path

import yaml

RUNS     = "build/cace/runs"
MAX_RUNS = 3

# CACE's result types, as the record and the log name them
RESULTS = {
    "SUCCESS":  "pass",
    "FAILURE":  "fail",
    "ERROR":    "error",
    "CANCELED": "canceled",
    "UNKNOWN":  "unknown",
}


class CaceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Pass
# ------------------------------------------------------------------------------

def number(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def conditions_of(folder, sheet):
    """The condition set that CACE wrote beside the run, without its reserved names."""
    path = Path(folder) / "conditions.yaml"
    if not path.is_file():
        return {}
    found = yaml.safe_load(path.read_text()) or {}
    return {key: number(str(value)) for key, value in found.items() if key in sheet["default_conditions"]}


def data_path(folder, settings):
    """The data file that CACE reads from the one run in folder."""
    return Path(folder) / f"{Path(settings['template']).stem}_0{settings.get('suffix', '.data')}"


def error_cause(folder, settings):
    """What the run in folder left that explains CACE's error."""
    if folder is None:
        return "CACE ran no simulation; see the log above"
    path = data_path(folder, settings)
    if path.is_file():
        return f"CACE cannot read the rows of {path}"
    log = Path(folder) / "ngspice_stdout.out"
    said = [line.strip() for line in log.read_text().splitlines() if "no row" in line] if log.is_file() else []
    return f"the deck wrote no {path}" + (f" ({said[-1]})" if said else f"; see {log}")


def check_rows(name, parameter, results, runs):
    """Each column holds one finite number a row, and a parameter without a
    plot one row a run. CACE reads a short row without a word and compares
    only the columns that have limits, and NaN passes any limit."""
    columns = [column for column in parameter["tool"]["ngspice"]["variables"] if column is not None]
    counts = {column: len(results[column].values) if column in results else 0 for column in columns}
    if len(set(counts.values())) != 1:
        found = ", ".join(f"{column} {count}" for column, count in counts.items())
        raise CaceError(f"{name}: the columns of the data file differ in their rows ({found})")
    rows = counts[columns[0]]
    if rows == 0 or ("plot" not in parameter and rows != runs):
        raise CaceError(f"{name}: {rows} data rows from {runs} runs")
    for column in columns:
        if not all(math.isfinite(value) for value in results[column].values):
            raise CaceError(f"{name}: column {column} holds a number that is not finite")


def run(datasheet_path, name, runs=RUNS):
    """Runs one parameter at the typical conditions; returns the record."""
    # importing cace.parameter registers the tools that the loader looks up
    import cace.parameter  # noqa: F401
    from cace.common.spiceunits import spice_unit_convert
    from cace.logging import set_log_level
    from cace.parameter import ParameterManager

    datasheet_path = Path(datasheet_path).resolve()
    runs = Path(runs).resolve()
    if not datasheet_path.is_file():
        raise CaceError(f"{datasheet_path} is missing")
    set_log_level("WARNING")

    # CACE names a run by the second it starts in, and stops on a second run
    # of the same name
    while (runs / datetime.datetime.now().astimezone().strftime("RUN_%Y-%m-%d_%H-%M-%S")).exists():
        time.sleep(0.1)
    manager = ParameterManager(max_runs=MAX_RUNS, run_path=str(runs), max_jobs=1)

    # CACE works from the datasheet's root and leaves the process there
    folder = os.getcwd()
    try:
        if manager.load_datasheet(str(datasheet_path)):
            raise CaceError(f"CACE cannot load {datasheet_path}")
        sheet = manager.get_datasheet()
        parameter = sheet["parameters"].get(name)
        if parameter is None:
            raise CaceError(f"{datasheet_path} has no parameter {name}")
        if parameter.get("status") == "skip":
            raise CaceError(f"{name} has no bench yet")
        tool = parameter["tool"]
        spiceinit = tool.get("ngspice", {}).get("spiceinit_path") if isinstance(tool, dict) else None
        if spiceinit and not Path(spiceinit).is_file():
            # CACE would only warn and run ngspice without it
            raise CaceError(f"{spiceinit} is missing; gradetank schematic writes it")

        # one condition set: the parameter's corner and temperature lists give
        # way to the datasheet's typical values
        parameter["conditions"] = {}

        # options
        for key, value in (("netlist_source", "schematic"), ("force", False), ("noplot", True),
                           ("nosim", False), ("sequential", True), ("parallel_parameters", 1)):
            manager.set_runtime_options(key, value)

        # netlists and the simulation
        manager.queue_parameter(name)
        if manager.run_parameters_async():
            raise CaceError("CACE cannot netlist the block; see the log above")
        manager.join_parameters()
        result_type = manager.get_result_types().get(name)
        results = manager.get_results().get(name, {})
        run_folder = manager.run_dir
    finally:
        os.chdir(folder)

    # the condition set of the one simulation
    simulations = sorted((Path(run_folder) / "parameters" / name).glob("run_*"))
    if len(simulations) > 1:
        raise CaceError(f"{name}: CACE ran {len(simulations)} condition sets, the pass runs one")
    conditions = conditions_of(simulations[0], sheet) if simulations else {}

    # rows of the data file
    result = RESULTS.get(getattr(result_type, "name", ""), "unknown")
    settings = tool.get("ngspice") if isinstance(tool, dict) else None
    if settings and result == "error":
        raise CaceError(f"{name}: {error_cause(simulations[0] if simulations else None, settings)}")
    if settings and result in ("pass", "fail"):
        check_rows(name, parameter, results, len(simulations))

    # record
    values, limits = {}, {}
    for variable, entry in results.items():
        if len(entry.values) == 1:
            values[variable] = entry.values[0]
        elif entry.values:
            values[variable] = list(entry.values)
    # a limit as CACE compares it, without the prefix of its unit
    for variable, spec in parameter["spec"].items():
        unit = str(spec.get("unit", parameter.get("unit", "")))
        for bound in ("minimum", "maximum"):
            if bound in spec:
                limits[f"{variable}_{bound}"] = number(spice_unit_convert((unit, str(spec[bound]["value"]))))
    return {"parameter": name, "result": result, "conditions": conditions, "values": values,
            "limits": limits, "run": run_folder}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return json.dumps(str(value))
    return repr(value) if math.isfinite(value) else json.dumps(str(value))


def record_text(record, command_line):
    lines = [f"# Generated by '{command_line}'; do not edit.",
             "# Values and limits are in base units, as CACE compares them.", ""]
    for key in ("parameter", "result", "run"):
        lines.append(f"{key:<9} = {toml_value(record[key])}")
    for table in ("conditions", "values", "limits"):
        lines += ["", f"[{table}]"]
        width = max((len(key) for key in record[table]), default=0)
        lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in record[table].items()]
    return "\n".join(lines) + "\n"


def summary(record):
    conditions = ", ".join(f"{key} {value}" for key, value in record["conditions"].items())
    values = ", ".join(f"{key} {len(value)} points" if isinstance(value, list) else f"{key} {value:g}"
                       for key, value in record["values"].items())
    return f"cace: {record['parameter']} at {conditions}: {record['result']}; {values}"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("datasheet", help="CACE datasheet, for example cace/vco2g44.yaml")
    parser.add_argument("parameter", help="parameter to run, for example startup")
    parser.add_argument("--out", help="record of the pass, TOML")
    parser.add_argument("--runs", default=RUNS, help=f"folder of CACE's runs (default: {RUNS})")
    parser.add_argument("--record-fail", action="store_true",
                        help="exit 0 on a failed limit once the record is written; errors still exit 1")
    parser.set_defaults(run=command)


def command(args):
    command_line = f"python3 -m gradetank.cace_run {args.datasheet} {args.parameter}"
    # a record left by an earlier pass must not outlive this one
    if args.out:
        Path(args.out).unlink(missing_ok=True)
    try:
        record = run(args.datasheet, args.parameter, args.runs)
    except CaceError as error:
        print(f"cace: ERROR {error}")
        return 1
    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(record_text(record, command_line))
    print(summary(record))
    return 0 if record["result"] == "pass" or (args.record_fail and record["result"] == "fail") else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gradetank.cace_run",
                                     description="one CACE pass of a datasheet parameter")
    add_arguments(parser)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
