"""Command line: islora tables | size | schematic | nodeset | layout."""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="islora")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="gm/ID and mismatch tables of nfet_01v8 and pfet_01v8")
    tables.add_argument("--kit", default="sky130")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--corners", nargs="*")
    tables.add_argument("--jobs", type=int, default=2)
    tables.add_argument("--mismatch-samples", type=int, help="Monte Carlo seeds per mismatch corner (tt and ss)")

    size = commands.add_parser("size", help="size a cell from the tables or the kit's passive equations")
    size.add_argument("cell", choices=["opamp", "passives", "ladder", "decoder", "comparator", "csdn"])
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--limits", default="signoff/integrator.limits.toml")
    size.add_argument("--out", help="default design/CELL.toml")

    schematic = commands.add_parser("schematic", help="xschem schematics, symbols and testbenches")
    schematic.add_argument("--out", default=".")

    layout = commands.add_parser("layout", help="Magic Tcl for each cell, and the GDS")
    layout.add_argument("--out", default="build/layout")

    from .measure import nodeset
    nodeset.parser(commands)

    args = parser.parse_args(argv)
    if args.command == "tables":
        from .devices import mismatch, tables
        return tables.main(args) or mismatch.main(args)
    if args.command == "size":
        args.out = args.out or f"design/{args.cell}.toml"
        if args.cell == "passives":
            from .sizing import passives as step
        elif args.cell == "ladder":
            from .sizing import ladder as step
        elif args.cell == "decoder":
            from .sizing import decoder as step
        elif args.cell == "comparator":
            from .sizing import comparator as step
        elif args.cell == "csdn":
            from .sizing import csdn as step
        else:
            from .sizing import opamp as step
    elif args.command == "nodeset":
        step = nodeset
    elif args.command == "schematic":
        from .schematic import write as step
    else:
        from .layout import opamp as step
    return step.main(args)


if __name__ == "__main__":
    sys.exit(main())
