"""Figures of the testbenches, from what each deck wrote in its run folder.

Each bench has one function here that returns its figures and one subcommand of
`python -m dramul.measure` that signoff runs after the deck (or in place of it) and
that prints them as `name = number` lines. Anything it cannot read or trust exits non-zero."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from dramul.cell import INPUT_EDGE, INPUT_STEP


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; the figures are measured in signoff's run folder")
    return Path(folder)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; this bench runs under signoff")
    return Path(value)


def figure_lines(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


# wrdata tables

def read_columns(path, names):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: line 1 lacks column {', '.join(missing)} (it has {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)

    table = np.array(rows, dtype=float).reshape(-1, len(header))
    return {name: table[:, header.index(name)] for name in names}


# transfer bench

TRANSFER_DATA = "transfer.txt"
TRANSFER_COLUMNS = ("v(x)", "v(y)", "i(vz)", "i(vdd)")
GRID = np.round(np.arange(-INPUT_EDGE, INPUT_EDGE + INPUT_STEP / 2, INPUT_STEP), 6)
GRID_TOLERANCE = 1e-6


def grid_index(path, name, values):
    """The grid step of every value, which must lie on the input grid."""
    index = np.rint((values - GRID[0]) / INPUT_STEP).astype(int)
    inside = (index >= 0) & (index < GRID.size)
    on_grid = inside & (np.abs(GRID[np.clip(index, 0, GRID.size - 1)] - values) < GRID_TOLERANCE)
    if not on_grid.all():
        first = int(np.argmin(on_grid))
        raise MeasureError(f"{path}: {name} = {values[first]:g} at row {first + 1} is off the "
                           f"{INPUT_STEP * 1e3:g} mV grid from {GRID[0]:g} to {GRID[-1]:g} V")
    return index


def transfer_grid(path, columns):
    """Iout and the supply current on the x, y grid, as arrays indexed [x, y]."""
    size = GRID.size
    rows = columns["v(x)"].size
    if rows != size * size:
        raise MeasureError(f"{path}: {rows} rows, where the {size}x{size} grid needs {size * size}")
    x_index = grid_index(path, "v(x)", columns["v(x)"])
    y_index = grid_index(path, "v(y)", columns["v(y)"])
    seen = np.zeros((size, size), dtype=int)
    np.add.at(seen, (x_index, y_index), 1)
    if (seen != 1).any():
        x, y = np.argwhere(seen != 1)[0]
        raise MeasureError(f"{path}: the point x = {GRID[x]:g}, y = {GRID[y]:g} appears {seen[x, y]} times")

    output = np.empty((size, size))
    supply = np.empty((size, size))
    output[x_index, y_index] = columns["i(vz)"]
    supply[x_index, y_index] = -columns["i(vdd)"]
    return output, supply


def transfer_figures(path, output, supply):
    x, y = np.meshgrid(GRID, GRID, indexing="ij")
    product = x * y
    km = float(np.sum(output * product) / np.sum(product * product))
    if not math.isfinite(km):
        raise MeasureError(f"{path}: the fit of Iout = Km x y gives Km = {km}")
    if km <= 0:
        raise MeasureError(f"{path}: the fit gives Km = {km * 1e6:.4g} uA/V2, of the wrong sign "
                           "(positive Iout leaves the cell at z when x and y have the same sign)")
    full_scale = km * INPUT_EDGE ** 2

    centre = GRID.size // 2
    on_x = np.abs(output[:, centre] - output[centre, centre])
    on_y = np.abs(output[centre, :] - output[centre, centre])
    return {
        "supply_ua": float(supply.max()) * 1e6,
        "km_ua_per_v2": km * 1e6,
        "full_scale_ua": full_scale * 1e6,
        "linearity_pct": 100 * float(np.abs(output - km * product).max()) / full_scale,
        "x_feedthrough_pct": 100 * float(on_x.max()) / full_scale,
        "y_feedthrough_pct": 100 * float(on_y.max()) / full_scale,
    }


def transfer(path):
    """Supply current, gain, linearity and feedthrough from the transfer bench's 13x13 grid."""
    path = Path(path)
    columns = read_columns(path, TRANSFER_COLUMNS)
    output, supply = transfer_grid(path, columns)
    return transfer_figures(path, output, supply)


def _transfer_command(args):
    return transfer(Path(args.data) if args.data else run_folder() / TRANSFER_DATA)


# command line

def _parser():
    parser = argparse.ArgumentParser(prog="python -m dramul.measure",
                                     description="print a bench's figures as name = number lines")
    benches = parser.add_subparsers(dest="bench", required=True)

    transfer_command = benches.add_parser("transfer", help="figures of the transfer bench")
    transfer_command.add_argument("data", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{TRANSFER_DATA})")
    transfer_command.set_defaults(handler=_transfer_command)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.handler(args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
