"""Reading the spec/values.csv that `signoff run` and `signoff sim` leave, one line a row and point."""

import csv
import math
import re
from dataclasses import dataclass

from dramul.output import read_text

WHERE = re.compile(r"^(?P<corner>\S+) temp=(?P<temp>-?[\d.]+) vdd=(?P<vdd>[\d.]+)(?P<rest>.*)$")


class ValuesError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    row: str
    point: tuple        # (corner, vdd, temp)
    value: float
    unit: str
    netlist: str
    line: int


def condition_key(text, path, error=ValuesError):
    match = WHERE.match(text.strip())
    if not match:
        raise error(f"{path}: the place {text!r} is not 'CORNER temp=T vdd=V'")
    return match["corner"], float(match["vdd"]), float(match["temp"])


def describe(condition):
    corner, vdd, temp = condition
    return f"{corner} {vdd:g} V {temp:g} C"


@dataclass(frozen=True)
class Line:
    row: str
    where: str              # the place as signoff writes it
    value: float
    unit: str
    netlist: str
    line: int


def _parsed(path, error, hint, rows, place):
    """(number, line, place, value) for every line of the named rows, where place(text) gives the line's place
    and its words for an error."""
    text = read_text(path, error, hint)
    reader = csv.DictReader(text.splitlines())
    if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
        raise error(f"{path}: no row, where and value columns")
    lines = list(reader)
    if not lines:
        raise error(f"{path}: no values")
    found = []
    for number, line in enumerate(lines, start=2):
        if rows is not None and line["row"] not in rows:
            continue
        where, words = place(line["where"] or "")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise error(f"{path}: line {number} ({line['row']} at {words}): value {line['value']!r} "
                        f"is not a number") from None
        if not math.isfinite(value):
            raise error(f"{path}: line {number} ({line['row']} at {words}): value {line['value']!r} "
                        f"is not finite")
        found.append((number, line, where, value))
    return found


def read_lines(path, error=ValuesError, hint="", rows=None):
    """Every line of a values.csv with its place as text, in the file's order, or only those of the named rows.
    error is the exception class to raise, naming the file."""
    return [Line(line["row"], where, value, line.get("unit") or "", line.get("netlist") or "", number)
            for number, line, where, value in _parsed(path, error, hint, rows, lambda text: (text, text))]


def read_entries(path, error=ValuesError, hint="", rows=None):
    """Every line of a values.csv with its point, in the file's order, or only those of the named rows. Rows such
    as area or a ratio over temperatures have no single point, so a reader that needs only some rows names them."""
    def place(text):
        point = condition_key(text, path, error)
        return point, describe(point)

    return [Entry(line["row"], point, value, line.get("unit") or "", line.get("netlist") or "", number)
            for number, line, point, value in _parsed(path, error, hint, rows, place)]


def read_values(path, error=ValuesError, hint="", rows=None):
    """Values of each row at each point, as lists (the two ends of mean +/- 3 sigma for a 3sigma row)."""
    values = {}
    for entry in read_entries(path, error, hint, rows):
        values.setdefault(entry.row, {}).setdefault(entry.point, []).append(entry.value)
    return values


def offset_samples(values, error=ValuesError, source="offset"):
    """Mean, sigma and the low and high ends of mean +/- 3 sigma at each point.

    For a 3sigma row, spec/values.csv holds the two ends that signoff took over the samples, not the
    samples themselves, so the mean and sigma are worked back from them."""
    found = {}
    for key, ends in values.items():
        if len(ends) != 2:
            raise error(f"{source} at {describe(key)}: {len(ends)} values, where signoff writes mean - 3 sigma "
                        f"and mean + 3 sigma")
        low, high = sorted(ends)
        found[key] = ((low + high) / 2, (high - low) / 6, low, high)
    return found
