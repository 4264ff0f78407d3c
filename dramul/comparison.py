"""Supply current per uA of full scale of the stacked cell against the parallel reference of Fig. 1(a)."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from dramul import limits
from dramul.output import write_atomic
from dramul.spec_values import describe, offset_samples, read_entries, read_values

# values.csv of each run, where signoff run and make reference leave them
EXTRACTED = Path("build/signoff/stacked_multiplier/spec/values.csv")
STACKED_SCHEMATIC = Path("build/reference/stacked_schematic/spec/values.csv")
REFERENCE_SCHEMATIC = Path("build/reference/reference_schematic/spec/values.csv")
REFERENCE_OFFSET = Path("build/reference/reference_offset/spec/values.csv")
OUT = Path("build/reference/comparison.md")

# row names in signoff/stacked_multiplier.toml and signoff/parallel_reference.toml
STACKED_ROWS = {"supply": "supply_current", "full_scale": "full_scale"}
STACKED_OFFSET = "offset"
REFERENCE_ROWS = {"supply": "reference_supply_current", "full_scale": "reference_full_scale"}
REFERENCE_PREFIX = "reference_"
UNIT = "uA"

# benches of the reference's two runs; tempco and area have no reference row
SCHEMATIC_BENCHES = ("transfer", "region", "bandwidth")
OFFSET_BENCHES = ("offset",)


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    where: tuple                # (corner, vdd, temp)
    extracted_supply: float
    schematic_supply: float
    reference_supply: float
    stacked_full_scale: float
    reference_full_scale: float
    schematic_full_scale: float

    @property
    def stacked_per_ua(self):
        return self.extracted_supply / self.stacked_full_scale

    @property
    def schematic_per_ua(self):
        return self.schematic_supply / self.schematic_full_scale

    @property
    def reference_per_ua(self):
        return self.reference_supply / self.reference_full_scale

    @property
    def ratio(self):
        return self.stacked_per_ua / self.reference_per_ua

    @property
    def schematic_ratio(self):
        return self.schematic_per_ua / self.reference_per_ua


# reading

def read_run(path, rows, schematic, hint):
    """One positive value in uA of each named row at each point of a values.csv, as {name: {point: value}}."""
    entries = read_entries(path, ComparisonError, hint, set(rows.values()))
    found = {}
    for name, row in rows.items():
        points = {}
        for entry in entries:
            if entry.row != row:
                continue
            place = f"{path}: line {entry.line} ({row} at {describe(entry.point)})"
            if entry.point in points:
                raise ComparisonError(f"{place}: a second value at the same point")
            if entry.unit != UNIT:
                raise ComparisonError(f"{place}: unit {entry.unit!r}, where {UNIT} is expected")
            if (entry.netlist == "schematic") != schematic:
                raise ComparisonError(f"{place}: simulated on netlist {entry.netlist!r}, where "
                                      f"{'the schematic' if schematic else 'the extracted cell'} is expected")
            if entry.value <= 0:
                raise ComparisonError(f"{place}: {entry.value:g} {UNIT} is not positive")
            points[entry.point] = entry.value
        if not points:
            raise ComparisonError(f"{path}: no row {row}")
        found[name] = points
    return found


def matched(columns):
    """Points of the first column, once every other column is shown to hold exactly the same points."""
    (first_path, first_row, first), *others = columns
    for path, row, points in others:
        for point in first:
            if point not in points:
                raise ComparisonError(f"{path}: no {row} at {describe(point)}, which {first_path} has")
        for point in points:
            if point not in first:
                raise ComparisonError(f"{path}: {row} at {describe(point)}, which {first_path} lacks")
    return list(first)


def compare(extracted, stacked_schematic, reference):
    stacked = read_run(extracted, STACKED_ROWS, False, " (signoff run leaves it)")
    schematic = read_run(stacked_schematic, STACKED_ROWS, True, " (make reference leaves it)")
    parallel = read_run(reference, REFERENCE_ROWS, True, " (make reference leaves it)")
    columns = [(extracted, STACKED_ROWS["supply"], stacked["supply"]),
               (extracted, STACKED_ROWS["full_scale"], stacked["full_scale"]),
               (stacked_schematic, STACKED_ROWS["supply"], schematic["supply"]),
               (stacked_schematic, STACKED_ROWS["full_scale"], schematic["full_scale"]),
               (reference, REFERENCE_ROWS["supply"], parallel["supply"]),
               (reference, REFERENCE_ROWS["full_scale"], parallel["full_scale"])]
    return [Point(where, stacked["supply"][where], schematic["supply"][where], parallel["supply"][where],
                  stacked["full_scale"][where], parallel["full_scale"][where], schematic["full_scale"][where])
            for where in matched(columns)]


# the reference's own rows

@dataclass(frozen=True)
class Figure:
    row: str
    low: float | None
    high: float | None
    stretch: bool
    slack: float            # how far the worst value keeps inside its bounds, negative where it misses
    value: float
    where: tuple
    points: int

    @property
    def met(self):
        return self.slack >= 0


def slack(value, low, high):
    return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))


def reference_figures(limits_path, reference, reference_offset, points, offset_corner):
    """The worst value of every reference row, each row checked at every point its run covers: the 63 points of
    the stacked cell's run for the schematic benches, and the offset corner's points for the mismatch run."""
    locked = limits.load(limits_path)
    runs = ((reference, SCHEMATIC_BENCHES, points),
            (reference_offset, OFFSET_BENCHES, [point for point in points if point[0] == offset_corner]))
    figures = []
    for path, benches, expected in runs:
        measured = [row for row in locked.rows.values() if row.figure.split(".")[0] in benches]
        values = read_values(path, ComparisonError, " (make reference leaves it)",
                             {REFERENCE_PREFIX + row.name for row in measured})
        for row in measured:
            name = REFERENCE_PREFIX + row.name
            found = values.get(name, {})
            missing = [point for point in expected if point not in found]
            if missing:
                raise ComparisonError(f"{path}: no {name} at {describe(missing[0])}"
                                      + (f" and {len(missing) - 1} more points" if len(missing) > 1 else ""))
            worst = min(((slack(value, row.min, row.max), value, point)
                         for point in expected for value in found[point]), key=lambda item: item[0])
            figures.append(Figure(name, row.min, row.max, row.stretch, *worst, len(expected)))
    return figures


def worst_offset(path):
    """The point where either end of the stacked cell's mean +/- 3 sigma offset is largest in size, and that end."""
    values = read_values(path, ComparisonError, " (signoff run leaves it)", {STACKED_OFFSET})
    if STACKED_OFFSET not in values:
        raise ComparisonError(f"{path}: no row {STACKED_OFFSET}")
    stats = offset_samples(values[STACKED_OFFSET], ComparisonError, f"{path}: {STACKED_OFFSET}")
    where, (_, _, low, high) = max(stats.items(), key=lambda item: max(abs(item[1][2]), abs(item[1][3])))
    return where, (low if abs(low) > abs(high) else high)


# table

def summary(points, key=lambda point: point.ratio):
    """Least, median and largest ratio, each with its point. For an even count the median is the lower of the
    middle two, so that it is one point's own ratio."""
    ordered = sorted(points, key=key)
    return ordered[0], ordered[(len(ordered) - 1) // 2], ordered[-1]


HEADER = ("corner", "vdd (V)", "temp (C)", "stacked supply, extracted (uA)", "stacked supply, schematic (uA)",
          "reference supply, schematic (uA)", "stacked full scale, extracted (uA)",
          "stacked full scale, schematic (uA)", "reference full scale, schematic (uA)",
          "stacked supply / full scale, extracted", "stacked supply / full scale, schematic",
          "reference supply / full scale", "ratio, extracted stacked / reference",
          "ratio, schematic stacked / reference")


def table(points):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for point in points:
        corner, vdd, temp = point.where
        lines.append(f"| {corner} | {vdd:.1f} | {temp:g} | {point.extracted_supply:.1f} | "
                     f"{point.schematic_supply:.1f} | {point.reference_supply:.1f} | {point.stacked_full_scale:.3f} | "
                     f"{point.schematic_full_scale:.3f} | {point.reference_full_scale:.3f} | "
                     f"{point.stacked_per_ua:.2f} | {point.schematic_per_ua:.2f} | {point.reference_per_ua:.2f} | "
                     f"{point.ratio:.3f} | {point.schematic_ratio:.3f} |")
    return lines


def bounds(figure):
    if figure.low is not None and figure.high is not None:
        return f"{figure.low:g} to {figure.high:g}"
    return f"at least {figure.low:g}" if figure.low is not None else f"at most {figure.high:g}"


def figure_table(figures):
    lines = ["| row | limit | worst, schematic | where | points | status |", "|---|---|---|---|---|---|"]
    for figure in figures:
        status = "met" if figure.met else "missed"
        lines.append(f"| {figure.row}{' (stretch)' if figure.stretch else ''} | {bounds(figure)} | "
                     f"{figure.value:.4g} | {describe(figure.where)} | {figure.points} | {status} |")
    return lines


def ratio_line(points, name, key):
    least, median, largest = summary(points, key)
    return (f"{name} over {len(points)} points: least {key(least):.3f} at {describe(least.where)}, "
            f"median {key(median):.3f} at {describe(median.where)}, largest {key(largest):.3f} at "
            f"{describe(largest.where)}.")


def report(points, offset, figures, paths):
    where, end = offset
    extracted, stacked_schematic, reference, reference_offset = paths
    lines = ["# Stacked cell against the parallel reference", "",
             "Supply current per uA of full scale, point by point. Each ratio is the stacked cell's supply per uA of "
             "full scale divided by the reference's, so a ratio under 1 means the stacked cell draws less. The "
             "first ratio takes the stacked cell's extracted run and the second its schematic, each with the full "
             "scale of the same run. The reference has no layout and runs on its schematic.", "",
             "| figures | values.csv |", "|---|---|",
             f"| stacked cell, extracted (`signoff run`) | {extracted} |",
             f"| stacked cell, schematic (`signoff sim ... transfer --schematic`) | {stacked_schematic} |",
             f"| parallel reference, schematic (`signoff sim ... --schematic`) | {reference} |",
             f"| parallel reference, mismatch samples (`signoff sim ... offset --schematic`) | {reference_offset} |",
             ""]
    lines += table(points)
    lines += ["", ratio_line(points, "Ratio, extracted stacked / reference", lambda point: point.ratio),
              ratio_line(points, "Ratio, schematic stacked / reference", lambda point: point.schematic_ratio),
              "", f"The stacked cell's worst offset is {end:+.2f} % at {describe(where)}, so the reference's "
                  f"mismatch samples run at the {where[0]} corner.", "",
              "## The reference's rows", "",
              "Every row of the specification held to the reference on its schematic, with its worst value over the "
              "points of its run. A missed row gates nothing, because the reference is a comparison.", ""]
    lines += figure_table(figures)
    missed = [figure.row for figure in figures if not figure.met and not figure.stretch]
    lines += ["", f"Binding rows the reference misses: {', '.join(missed) or 'none'}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.comparison")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="values.csv of signoff run")
    parser.add_argument("--stacked-schematic", type=Path, default=STACKED_SCHEMATIC)
    parser.add_argument("--reference", type=Path, default=REFERENCE_SCHEMATIC)
    parser.add_argument("--reference-offset", type=Path, default=REFERENCE_OFFSET)
    parser.add_argument("--limits", type=Path, default=limits.DEFAULT_PATH)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--worst-offset-corner", action="store_true",
                        help="print only the corner of the stacked cell's worst offset in --extracted")
    args = parser.parse_args(argv)
    try:
        offset = worst_offset(args.extracted)
        if args.worst_offset_corner:
            print(offset[0][0])
            return 0
        points = compare(args.extracted, args.stacked_schematic, args.reference)
        figures = reference_figures(args.limits, args.reference, args.reference_offset,
                                    [point.where for point in points], offset[0][0])
        text = report(points, offset, figures,
                      (args.extracted, args.stacked_schematic, args.reference, args.reference_offset))
    except (ComparisonError, limits.LimitsError) as error:
        print(f"dramul.comparison: {error}", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(text, end="")
    print(f"dramul.comparison: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
