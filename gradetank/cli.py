# ==============================================================================
# cli.py  command-line entry of gradetank
# ==============================================================================

import argparse
import sys
from pathlib import Path

from gradetank import benches, design as design_file, schematic, spiral, spiral_report, table_report, tables
from gradetank.design import DesignError
from gradetank.tables import TableError


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def schematic_arguments(parser):
    parser.add_argument("design", help="design.toml")
    parser.add_argument("--out", default="xschem", help="folder of the schematics")
    parser.set_defaults(run=schematic_command)


def schematic_command(args):
    try:
        paths = schematic.write(args.design, args.out) + benches.write(args.design, args.out)
    except DesignError as error:
        print(f"schematic: ERROR {error}")
        return 2
    for path in paths:
        print(f"schematic: wrote {path}")
    return 0


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

def tables_arguments(parser):
    parser.add_argument("--limits", default=tables.LIMITS, help="limits file whose corners are tabulated")
    parser.add_argument("--out", default=tables.FOLDER, help="folder of CORNER.npz")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    parser.add_argument("--plot", action="store_true",
                        help="plot and summarise the tables already in --out instead of building them")
    parser.add_argument("--figures", default="doc/figures", help="folder of the plots")
    parser.add_argument("--report", default="runs/device_tables.md", help="summary written with --plot")
    parser.set_defaults(run=tables_command)


def tables_command(args):
    try:
        corners = tables.read_corners(args.limits)
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise TableError(f"{args.limits} has no corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in args.corner]
        if args.plot:
            table_report.write(corners, args.out, args.figures, args.report)
            print(f"tables: plots in {args.figures}, summary in {args.report}")
        else:
            print(tables.build(corners, args.out, args.workers))
    except (TableError, DesignError) as error:
        print(f"tables: {error}")
        return 1
    return 0


# ------------------------------------------------------------------------------
# Spiral model
# ------------------------------------------------------------------------------

def spiral_arguments(parser):
    parser.add_argument("design", help="design.toml with a [spiral] section")
    parser.add_argument("--out", default="build/vco2g44/spiral.spice", help="spiral subcircuit")
    parser.add_argument("--limits", default="signoff/vco2g44.limits.toml", help="corners of the summary")
    parser.add_argument("--report", help="write the summary here (runs/spiral.md)")
    parser.add_argument("--plot", help="write the plot of Q against frequency here")
    parser.set_defaults(run=spiral_command)


def spiral_command(args):
    try:
        design = design_file.load(args.design)
        model = spiral.from_design(design)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(spiral.spiral_subcircuit(model))
        print(f"spiral: {args.out}, L {spiral.current_sheet_h(model) * 1e9:.3f} nH")
        if args.report:
            corners = tables.read_corners(args.limits)
            stacks = {corner.name: spiral.kit_stack(corner) for corner in corners}
            spiral_report.write(design, corners, stacks, args.report, args.plot)
            print(f"spiral: summary in {args.report}" + (f", plot in {args.plot}" if args.plot else ""))
    except (DesignError, TableError) as error:
        print(f"spiral: {error}")
        return 1
    return 0


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gradetank")
    commands = parser.add_subparsers(dest="command", required=True)

    # schematics
    schematic_arguments(commands.add_parser(
        "schematic", help="xschem cell schematics from design.toml"))

    # guard-ring rule
    from gradetank import guard_ring
    guard_ring.add_arguments(commands.add_parser(
        "guard-ring", help="deep n-well and guard-ring rule on a GDS"))

    # device tables
    tables_arguments(commands.add_parser(
        "tables", help="device and tank-element tables at every corner"))

    # thesis figure of merit
    from gradetank import thesis_fom
    thesis_fom.add_arguments(commands.add_parser(
        "thesis-fom", help="figure of merit of the reference thesis beside its claim"))

    # sizing
    from gradetank import size
    size.add_arguments(commands.add_parser(
        "size", help="size a frequency plan into design.toml"))

    # CACE datasheet
    from gradetank import datasheet
    datasheet.add_arguments(commands.add_parser(
        "datasheet", help="CACE datasheet of a plan"))

    # spiral model
    spiral_arguments(commands.add_parser(
        "spiral", help="spiral subcircuit and summary from design.toml"))

    # layout parasitics
    from gradetank import parasitics
    parasitics.add_arguments(commands.add_parser(
        "parasitics", help="extracted-cell terms of the sizing model at fixed drawing points"))

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
