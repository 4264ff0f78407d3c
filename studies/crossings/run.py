#!/usr/bin/env python3
"""Both cells' shortest benches at the passive crossing corners, beside the seven locked corners."""

import os
import shlex
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from dramul import limits, spec_values
from dramul.output import read_toml, write_atomic

HERE = Path(__file__).resolve().parent
TOP = HERE.parents[1]
RUNS = HERE / "runs"
JOBS = int(os.environ.get("DRAMUL_WORKERS", "3"))
LIMITS = limits.load(TOP / limits.DEFAULT_PATH)
STUDY = HERE.relative_to(TOP)
CROSSINGS = {table["name"]: table for table in read_toml(HERE / "corners.toml", limits.LimitsError)["corner"]}
PREFIX = "reference_"

STACKED_ROWS = ("supply_current", "triode_margin", "follower_margin", "linearity", "x_feedthrough",
                "y_feedthrough", "full_scale", "km")
REFERENCE_ROWS = tuple(PREFIX + name for name in ("supply_current", "linearity", "x_feedthrough",
                                                   "y_feedthrough", "full_scale", "km"))

# slow and cold, fast and hot
EXTREMES = (("ss", -40.0, 3.0), ("ss", -40.0, 5.0), ("ff", 125.0, 3.0))


class StudyError(Exception):
    pass


@dataclass
class Run:
    name: str
    title: str
    config: str
    benches: tuple
    rows: tuple
    schematic: bool = False
    seconds: float = 0.0
    code: int | None = None
    values: dict = field(default_factory=dict)     # row: {point: value}
    netlists: set = field(default_factory=set)

    @property
    def out(self):
        return f"build/crossings/{self.name}"

    @property
    def command(self):
        return (f"signoff sim {self.config} {' '.join(self.benches)} --out {self.out} -j {JOBS}"
                + (" --schematic" if self.schematic else ""))


STACKED = Run("stacked", "stacked cell, extracted", f"{STUDY}/crossings.toml", ("transfer", "region"), STACKED_ROWS)
REFERENCE = Run("reference", "parallel reference, schematic", f"{STUDY}/crossings_reference.toml", ("transfer",),
                REFERENCE_ROWS, schematic=True)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=TOP, text=True,
                          capture_output=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=TOP, text=True,
                             capture_output=True, check=True).stdout.splitlines()
    return head, tuple(sorted(line[3:] for line in changed if line.strip()))


# corners and bounds

def corners():
    """Every corner of the study's configurations as (name, process, passives, crossing)."""
    found = [(corner.name, corner.process, corner.res, False) for corner in LIMITS.corners.values()]
    found += [(name, table["process"], table.get("res"), True) for name, table in CROSSINGS.items()]
    return found


def passives(res):
    return f"res and cap {res}" if res else "nominal"


def bounds(row):
    locked = LIMITS.rows.get(row.removeprefix(PREFIX))
    return (locked.min, locked.max) if locked else (None, None)


def limit_text(row, unit):
    low, high = bounds(row)
    if low is not None:
        return f"at least {low:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    return "none (least shown)"


def worst(row, figures):
    """The worst point, and the first in corner order where points tie."""
    low, high = bounds(row)
    pick = max if high is not None and low is None else min
    rank = {name: index for index, (name, *_) in enumerate(corners())}
    ordered = sorted(figures.items(), key=lambda item: (rank[item[0][0]], item[0][1], item[0][2]))
    return pick(ordered, key=lambda item: item[1])


def met(row, value):
    low, high = bounds(row)
    if low is None and high is None:
        return None
    return (low is None or value >= low) and (high is None or value <= high)


# runs

def simulate(run):
    RUNS.mkdir(exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(shlex.split(run.command), cwd=TOP, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    run.seconds = time.monotonic() - start
    run.code = result.returncode
    (RUNS / f"{run.name}.log").write_text(f"$ {run.command}\n{result.stdout}exit {result.returncode}, "
                                          f"{run.seconds:.1f} s\n")

    # signoff sim exits 1 for any missed row, and always on the reference's configuration, whose locked rows
    # name the stacked cell, so completeness is judged from values.csv instead
    path = TOP / run.out / "spec/values.csv"
    entries = spec_values.read_entries(path, StudyError, " (signoff sim left none)", set(run.rows))
    for entry in entries:
        run.values.setdefault(entry.row, {})[entry.point] = entry.value
        run.netlists.add(entry.netlist)
    units = {entry.row: entry.unit for entry in entries}
    expected = {(name, vdd, temp) for name, *_ in corners() for vdd in LIMITS.supplies
                for temp in LIMITS.temperatures}
    for row in run.rows:
        missing = expected - set(run.values.get(row, {}))
        if missing:
            raise StudyError(f"{path}: {row} has no value at {len(missing)} points, "
                             f"{spec_values.describe(sorted(missing)[0])} first")
    return units


# report

def place(point):
    corner, vdd, temp = point
    return f"{corner}, {vdd:.1f} V, {temp:g} C"


def number(value):
    size = abs(value)
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 0.01:
        return f"{value:.3f}"
    return f"{value:.3g}"


def split(figures):
    crossing = {point: value for point, value in figures.items() if point[0] in CROSSINGS}
    locked = {point: value for point, value in figures.items() if point[0] not in CROSSINGS}
    return crossing, locked


def worst_table(run, units):
    lines = ["| row | limit | worst at the crossings | where | worst at the locked corners | where | met |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for row in run.rows:
        unit = units.get(row, "")
        crossing, locked = split(run.values[row])
        (cross_point, cross_value), (lock_point, lock_value) = worst(row, crossing), worst(row, locked)
        verdicts = (met(row, cross_value), met(row, lock_value))
        if verdicts[0] is None:
            verdict = "no limit"
        elif all(verdicts):
            verdict = "yes"
        else:
            verdict = "no, " + " and ".join(name for name, good in zip(("crossings", "locked"), verdicts)
                                            if not good)
            misses += [(row, value, point, unit) for (point, value), good
                       in zip(((cross_point, cross_value), (lock_point, lock_value)), verdicts) if not good]
        lines.append(f"| {row} | {limit_text(row, unit)} | {number(cross_value)} {unit} | {place(cross_point)} "
                     f"| {number(lock_value)} {unit} | {place(lock_point)} | {verdict} |")
    return lines, misses


def extremes_table(run, units):
    rows = [row for row in run.rows if not row.endswith("km")]
    lines = ["| point | " + " | ".join(f"{row.removeprefix(PREFIX)} ({units.get(row, '')})" for row in rows) + " |",
             "|---" * (len(rows) + 1) + "|"]
    for name, process, res, crossing in corners():
        for wanted, temp, vdd in EXTREMES:
            if process == wanted and not crossing:
                point = (name, vdd, temp)
                lines.append(f"| {place(point)} | " + " | ".join(number(run.values[row][point]) for row in rows)
                             + " |")
    return lines


def twin(name):
    """The locked corner with a crossing's devices and nominal passives."""
    process = CROSSINGS[name]["process"]
    return next(corner.name for corner in LIMITS.corners.values() if corner.process == process and not corner.res)


def twin_table(run, units):
    lines = ["| row | largest change | where |", "|---|---|---|"]
    for row in run.rows:
        changes = {point: value - run.values[row][(twin(point[0]),) + point[1:]]
                   for point, value in run.values[row].items() if point[0] in CROSSINGS}
        point, change = max(changes.items(), key=lambda item: abs(item[1]))
        if change == 0:
            lines.append(f"| {row} | none | equal at every point |")
            continue
        lines.append(f"| {row} | {'+' if change > 0 else ''}{number(change)} {units.get(row, '')} "
                     f"| {place(point)} against {twin(point[0])} |")
    return lines


def miss_lines(run, misses):
    if not misses:
        return [f"The {run.title.split(',')[0]} meets every bounded row at every crossing and locked point."]
    return [f"The {run.title.split(',')[0]} misses {row}: {number(value)} {unit} at {place(point)}."
            for row, value, point, unit in misses]


def report(runs, units, source):
    head, changed = source
    local = (f" Tracked files that differed from it: {', '.join(changed)}." if changed
             else " No tracked file differed from it.")
    points = len(LIMITS.supplies) * len(LIMITS.temperatures)
    lines = [
        "# Crossing corners",
        "",
        "Written by run.py. The locked specification holds every row at 3.0, 3.3 and 5.0 V and at -40, 27 and "
        "125 C at each of its seven corners, so the slow and cold points (ss at -40 C, 3.0 and 5.0 V) and the fast "
        "and hot point (ff at 125 C, 3.0 V) are locked points already. Their figures are under Slow and cold, fast "
        "and hot below. What the locked corners leave out is the passives against the transistors, and "
        f"{STUDY}/corners.toml adds those six crossings as corners of their own. {STUDY}/crossings.toml includes "
        "signoff/stacked_multiplier.toml with them, and crossings_reference.toml includes "
        "signoff/parallel_reference.toml with them, so each run below reaches the seven locked and the six crossing "
        f"corners at the same {points} supply and temperature points in one command.",
        "",
        "| corner | devices | passives | locked |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {process} | {passives(res)} | {'no, crossing' if crossing else 'yes'} |"
              for name, process, res, crossing in corners()]
    lines += [
        "",
        "## Runs",
        "",
        f"Both runs were made from the top of the repository at commit {head}.{local} The stacked cell runs without "
        "--schematic, so signoff sim extracts its layout first. Each values.csv is read with dramul.spec_values, "
        "every row has a value at every point of every corner, and its netlist column is given below. signoff sim "
        "exits 1 on the reference's configuration whatever the figures, because the locked rows name the stacked "
        "cell and are not measured there. The log of each run is runs/NAME.log.",
        "",
        "| run | cell | netlist (values.csv) | command | output | exit | time (s) |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        lines.append(f"| {run.name} | {run.title.split(',')[0]} | {', '.join(sorted(run.netlists))} "
                     f"| `{run.command}` | {run.out} | {run.code} | {run.seconds:.1f} |")
    lines += ["", "Where points tie, the first in the corner table above is named. Both benches are DC sweeps, where the "
              "passives change only the divider's resistance, so a crossing often ties with the locked corner of the "
              "same devices."]
    for run in runs:
        table, misses = worst_table(run, units[run.name])
        lines += ["", f"## Worst figures, {run.title} (run {run.name})", "", *table, "", *miss_lines(run, misses)]
    lines += [
        "",
        "## Crossings against the locked corners",
        "",
        "Each crossing beside the locked corner with the same devices and nominal passives, at the same supply and "
        "temperature. The table gives the largest change of each row over the six crossings and nine points.",
    ]
    for run in runs:
        lines += ["", f"Run {run.name}, {run.title}:", "", *twin_table(run, units[run.name])]
    lines += [
        "",
        "## Slow and cold, fast and hot",
        "",
        "These points belong to the locked corners with ss and ff devices.",
    ]
    for run in runs:
        lines += ["", f"Run {run.name}, {run.title}:", "", *extremes_table(run, units[run.name])]
    write_atomic(HERE / "results.md", "\n".join(lines) + "\n")


def main():
    source = commit()
    units = {}
    for run in (STACKED, REFERENCE):
        units[run.name] = simulate(run)
        print(f"{run.name}: exit {run.code}, {run.seconds:.1f} s", flush=True)
    report((STACKED, REFERENCE), units, source)


if __name__ == "__main__":
    main()
