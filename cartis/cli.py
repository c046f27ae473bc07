import argparse
import sys

from cartis import model, predict, size, sweep
from cartis.views import schematic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cartis")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write the xschem schematics and symbols of the cells and the top "
                                              "from the design file")
    views.add_argument("design", nargs="?", default="design/matrix_da.json")
    views.add_argument("--folder", default="xschem")
    views.add_argument("--cells", nargs="+",
                       help="these cells only (default: every cell of cartis.cells.CELLS and the top)")
    sweep.arguments(commands.add_parser("sweep", help="write the gm/ID tables of the kit's lv MOSFETs with ngspice"))
    commands.add_parser("model", help="the matrix model: run, compare with ngspice, benchmark", add_help=False)
    predict.arguments(commands.add_parser("predict", help="the matrix model of the design at every corner of the "
                                                          "specification, into a CSV file"))
    if argv is None:
        argv = sys.argv[1:]
    commands.add_parser("size", help="size the whole DA from the specification", add_help=False)
    if argv and argv[0] == "model":
        return model.main(argv[1:])
    if argv and argv[0] == "size":
        return size.main(argv[1:])
    args = parser.parse_args(argv)
    if args.command == "views":
        return schematic.main([args.design, "--folder", args.folder, *(["--cells", *args.cells] if args.cells else [])])
    if args.command == "sweep":
        return sweep.run(args)
    if args.command == "predict":
        return predict.run(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
