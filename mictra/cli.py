"""The mictra command."""

import argparse
import sys

from mictra import netlist, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mictra")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("netlist", help="render the cell schematics of a chip")
    cells.add_argument("spec", help="spec file, such as specs/rf100k.toml")
    cells.add_argument("--out", help="folder for the netlists (default build/CHIP)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            out = arguments.out or f"build/{record.load(arguments.spec)['chip']}"
            for path in netlist.render(arguments.spec, out):
                print(f"wrote {path}")
    except record.RecordError as error:
        print(f"mictra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
