# ==============================================================================
# cli.py  command-line entry of gradetank
# ==============================================================================

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gradetank")
    commands = parser.add_subparsers(dest="command", required=True)

    # schematics
    from gradetank import schematic
    schematic.add_arguments(commands.add_parser(
        "schematic", help="xschem cell schematics from design.toml"))

    # guard-ring rule
    from gradetank import guard_ring
    guard_ring.add_arguments(commands.add_parser(
        "guard-ring", help="deep n-well and guard-ring rule on a GDS"))

    # device tables
    from gradetank import tables
    tables.add_arguments(commands.add_parser(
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
    from gradetank import spiral
    spiral.add_arguments(commands.add_parser(
        "spiral", help="spiral subcircuit and summary from design.toml"))

    # layout parasitics
    from gradetank import parasitics
    parasitics.add_arguments(commands.add_parser(
        "parasitics", help="extracted-cell terms of the sizing model at fixed drawing points"))

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
