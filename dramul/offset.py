"""Offset and signed feedthrough of one mismatch sample, from the offset bench's nine operating points.

signoff runs this once a sample, 2,520 times for the offset row alone, so it imports neither numpy nor
the rest of dramul.measure: their import took 0.3 s a run here, against 0.07 s for this module."""

import math
import os
import sys
from pathlib import Path

from dramul.cell import CELLS, INPUT_EDGE, STACKED

DATA = "offset.txt"
AXIS = (-INPUT_EDGE, 0.0, INPUT_EDGE)
POINTS = tuple((x, y) for x in AXIS for y in AXIS)
POINT_TOLERANCE = 1e-6
COMMON_MODE_CELLS = ("differential_multiplier",)     # cells whose specification bounds the output common mode


class OffsetError(Exception):
    pass


def read_columns(path, names, failure=OffsetError):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise failure(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise failure(f"{path}: the file is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise failure(f"{path}: line 1 lacks column {', '.join(missing)} (it has {' '.join(header)})")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise failure(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise failure(f"{path}: line {number} is not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise failure(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        for name in names:
            columns[name].append(values[header.index(name)])
    return columns


def output_columns(cell):
    """The wrdata columns of the sources that hold the cell's outputs at VDD/2."""
    return tuple(f"i(v{net})" for net in cell.outputs)


def output_current(cell, currents):
    """Iout from the output sources' currents, taken in the order of output_columns.

    ngspice counts a source's current positive from its plus node into the source, so i(vz) is the
    current that leaves the cell at z, and -i(vio1) the current that enters it at io1. A cell of two outputs
    gives the first output's current less the second's, each in the cell's sense."""
    if len(currents) != len(cell.outputs):
        raise ValueError(f"{cell.name} has {len(cell.outputs)} outputs, not {len(currents)}")
    if len(currents) == 1:
        return currents[0]
    first, second = currents
    return first - second if cell.sense == "leaving" else second - first


def output_expression(cell):
    """Iout as an ngspice expression of the output sources' currents, for the AC run."""
    columns = output_columns(cell)
    if len(columns) == 1:
        return columns[0]
    first, second = columns
    return f"{first}-{second}" if cell.sense == "leaving" else f"{second}-{first}"


def checked_km(path, km, source, failure):
    """Km as fitted, or failure when it is not finite or of the wrong sign."""
    if not math.isfinite(km):
        raise failure(f"{path}: {source} Km = {km}")
    if km <= 0:
        raise failure(f"{path}: {source} Km = {km * 1e6:.4g} uA/V2, of the wrong sign "
                      "(Iout must be positive where x and y have the same sign)")
    return km


def currents(path, columns, cell=STACKED):
    """Iout at each of the nine operating points, keyed by (x, y) in volts."""
    found = {}
    sources = zip(*(columns[name] for name in output_columns(cell)))
    for x, y, values in zip(columns["v(x)"], columns["v(y)"], sources):
        current = output_current(cell, values)
        point = next((p for p in POINTS if abs(p[0] - x) < POINT_TOLERANCE and abs(p[1] - y) < POINT_TOLERANCE),
                     None)
        if point is None:
            raise OffsetError(f"{path}: the point x = {x:g}, y = {y:g} is not one of the offset bench's nine")
        if point in found:
            raise OffsetError(f"{path}: the point x = {x:g}, y = {y:g} appears twice")
        found[point] = current
    missing = [p for p in POINTS if p not in found]
    if missing:
        listed = ", ".join(f"({x * 1e3:+g}, {y * 1e3:+g}) mV" for x, y in missing)
        raise OffsetError(f"{path}: no operating point at {listed}")
    return found


def figures(path, found):
    """Km from the four corners of the input square, and every figure in % of the sample's own full scale."""
    edge = INPUT_EDGE
    corners = found[(edge, edge)] + found[(-edge, -edge)] - found[(edge, -edge)] - found[(-edge, edge)]
    km = checked_km(path, corners / (4 * edge ** 2), "the four corners of the input square give", OffsetError)
    full_scale = km * edge ** 2
    return {
        "offset_pct": 100 * found[(0.0, 0.0)] / full_scale,
        "x_feedthrough_signed_pct": 100 * (found[(edge, 0.0)] - found[(-edge, 0.0)]) / 2 / full_scale,
        "y_feedthrough_signed_pct": 100 * (found[(0.0, edge)] - found[(0.0, -edge)]) / 2 / full_scale,
        "full_scale_ua": full_scale * 1e6,
        "km_ua_per_v2": km * 1e6,
    }


def common_mode(path, columns, cell, full_scale_ua):
    """(I1 + I2) / 2 of a cell of two outputs at x = y = 0, each output's current in the cell's sense, in % of
    the sample's full scale."""
    for x, y, *values in zip(columns["v(x)"], columns["v(y)"], *(columns[name] for name in output_columns(cell))):
        if abs(x) < POINT_TOLERANCE and abs(y) < POINT_TOLERANCE:
            sense = 1 if cell.sense == "leaving" else -1
            return 100 * sense * (values[0] + values[1]) / 2 / (full_scale_ua * 1e-6)
    raise OffsetError(f"{path}: no operating point at x = y = 0")


def offset(path, cell=STACKED):
    path = Path(path)
    columns = read_columns(path, ("v(x)", "v(y)", *output_columns(cell)))
    found = figures(path, currents(path, columns, cell))
    if len(cell.outputs) == 2 and cell.name in COMMON_MODE_CELLS:
        found["common_mode_pct"] = common_mode(path, columns, cell, found["full_scale_ua"])
    return found


def usage():
    print("usage: python -m dramul.offset [--cell NAME] [wrdata file]\n"
          f"cells: {', '.join(CELLS)}", file=sys.stderr)
    return 2


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    cell = STACKED
    if argv[:1] == ["--cell"]:
        if len(argv) < 2 or argv[1] not in CELLS:
            return usage()
        cell = CELLS[argv[1]]
        argv = argv[2:]
    if len(argv) > 1:
        return usage()
    try:
        if argv:
            path = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / DATA
        else:
            raise OffsetError("SIGNOFF_DIR is not set; the figures are measured in signoff's run folder")
        result = offset(path, cell)
    except OffsetError as error:
        print(f"measure offset: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
