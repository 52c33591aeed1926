"""The domlet command."""

import argparse
import sys

from domlet import schematic

NOT_BUILT = {
    "char": "device characterisation",
    "noise": "the single-device noise bench",
    "match": "the pair Monte Carlo",
    "size": "sizing from the characterisation tables",
    "build": "the full cell build with Verilog-A and datasheet",
}


def run_schematic(arguments):
    cells = arguments.cells or list(schematic.CELLS)
    for cell in cells:
        target = schematic.write(cell, arguments.sizes, arguments.out)
        print(f"wrote {target}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="domlet", description="Sizes SKY130 neuromorphic cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("schematic", help="write the xschem schematics of the drawn cells")
    drawn.add_argument("cells", nargs="*", help=f"cells to write (default: {' '.join(schematic.CELLS)})")
    drawn.add_argument("--sizes", default=str(schematic.SIZES), help="sizes file")
    drawn.add_argument("--out", default=str(schematic.ROOT / "cells"), help="folder for the .sch files")
    drawn.set_defaults(handler=run_schematic)

    for name, what in NOT_BUILT.items():
        stub = commands.add_parser(name, help=f"{what} (not built yet)")
        stub.set_defaults(handler=None, what=what)

    arguments, unknown = parser.parse_known_args(argv)
    if arguments.handler is None:
        print(f"domlet {arguments.command}: {arguments.what} is not built yet", file=sys.stderr)
        return 2
    if unknown:
        parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    try:
        return arguments.handler(arguments)
    except schematic.SchematicError as error:
        print(f"domlet {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
