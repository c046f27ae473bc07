import argparse
import sys

from cartis.views import schematic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cartis")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write the xschem schematics of the cells from the design file")
    views.add_argument("design", nargs="?", default="design/matrix_da.json")
    views.add_argument("--folder", default="xschem")
    args = parser.parse_args(argv)
    if args.command == "views":
        return schematic.main([args.design, "--folder", args.folder])
    return 2


if __name__ == "__main__":
    sys.exit(main())
