"""Command line of the dramul tool."""

import argparse
import sys
from pathlib import Path

from dramul import devices, sizes
from dramul.cell import CELLS, STACKED


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dramul")
    parser.add_argument("--sizes", default=str(sizes.DEFAULT_PATH), help="sizes file (default %(default)s)")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("schematic", help="render a cell's xschem schematic")
    render.add_argument("--cell", choices=CELLS, default=STACKED.name, help="cell (default %(default)s)")
    render.add_argument("--out", help="schematic file (default xschem/CELL.sch)")
    params = commands.add_parser("device-params", help="write the Tcl parameter file for layout/devices.tcl")
    params.add_argument("--cell", choices=CELLS, default=STACKED.name, help="cell (default %(default)s)")
    params.add_argument("--out", default="build/gds/devices/devices_params.tcl")
    commands.add_parser("check-sizes", help="read the sizes file and report the first fault")
    sheets = commands.add_parser("benches", help="render a cell's symbol and the testbench sheets that hold it")
    sheets.add_argument("--cell", choices=CELLS, default=STACKED.name, help="cell (default %(default)s)")
    sheets.add_argument("--out", default="xschem", help="folder of the sheets (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        if args.command == "benches":
            from dramul import benches
            benches.write(Path(args.out), CELLS[args.cell])
            return 0
        loaded = sizes.load(args.sizes, CELLS[getattr(args, "cell", STACKED.name)])
        if args.command == "schematic":
            # jinja2 lives in the project's venv only, and the layout steps run without it
            from dramul import schematic
            schematic.write(loaded, Path(args.out or f"xschem/{args.cell}.sch"), CELLS[args.cell])
        elif args.command == "device-params":
            devices.write_tcl(loaded, Path(args.out))
    except (sizes.SizesError, ValueError) as error:
        print(f"dramul: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
