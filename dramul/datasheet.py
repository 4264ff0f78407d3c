"""Datasheets of the stacked multiplier and the differential block, each written from the cell's own `signoff run`."""

import argparse
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from scipy import stats

from dramul import measure
from dramul.cell import DIFFERENTIAL, INPUT_EDGE, STACKED
from dramul.offset import output_columns
from dramul.output import read_text, write_atomic
from dramul.spec_values import describe, read_entries, read_lines

SIGNOFF = Path("build/signoff")
OUT = Path("doc")
COMPARISON = Path("reference/comparison.md")     # beside the run's own folder under build/
GENERATOR = "python -m dramul.datasheet"
IDEAL_SOURCES = f"{STACKED.name} interface, Input copies"     # where the drive of the copies is set out

# rows and corners as both cells' configurations and limits files name them
TYPICAL = ("typical", 3.3, 27.0)
MARGIN_ROWS = ("triode_margin", "follower_margin")
LINEARITY_ROW = "linearity"
OFFSET_ROW = "offset"
BANDWIDTH_ROW = "bandwidth"
BALANCE_ROW = "output_balance"
COMMON_MODE_ROW = "output_common_mode"
OFFSET_BENCH = "offset"
TEMPERATURES = (-40.0, 27.0, 125.0)
TRANSFER_Y = (-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15)
OFFSET_FIGURE = "offset_pct"
COMMON_MODE_FIGURE = "common_mode_pct"
CONFIDENCE = 0.95

FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?[\d.]+))?_vdd_(?P<vdd>[\d.]+)(?:_sample_(?P<sample>\d+))?$")
WHERE = re.compile(r"^(?P<corner>\S+)(?: temp=(?P<temp>-?[\d.]+))?(?: vdd=(?P<vdd>[\d.]+))?(?:, (?P<rest>.*))?$")
SAMPLES = re.compile(r"^\S+ of (?P<count>\d+) samples$")
ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]*)(?:; .*)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[\w ]+): (?P<text>.*)$")
BOUND = re.compile(r"^at (?P<side>least|most) (?P<value>\S+)$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
AGREEMENT = 1e-4

STATUS = {"pass": "met", "fail": "missed"}
OLDER = "older"         # a comparison.md from before the run, in place of its text


class DatasheetError(Exception):
    pass


# the cells with a datasheet

@dataclass(frozen=True)
class Block:
    cell: object
    document: str           # file name under --out
    plots: str              # folder of the plots under --out
    noun: str
    gain_row: str
    gain: str
    output: str
    full_scale: str
    picture: Path
    picture_target: str
    compared: bool          # make reference compares the cell with the parallel reference
    summary: str
    pins: str
    placement: str
    band_edge: str          # ends the sentence on how the band is left
    feedthrough: str        # what the Transfer section says of the feedthrough rows, or nothing


STACKED_SHEET = Block(
    STACKED, "datasheet.md", "datasheet", "cell", "km", "Km", "Iout", "full scale",
    Path("doc/stacked_multiplier_layout.png"), "picture", True,
    f"{STACKED.name} is a four-quadrant multiplier with a single-ended current output, built from SKY130 "
    "thick-oxide nfet_g5v0d10v5 devices and a res_xhigh_po divider. Two halves of triode devices under source "
    "followers are stacked between vdd and vss, so the same supply current serves both, and the current "
    "leaving the mid node z is Iout = Km x y. x and y are single-sided input deviations from -150 to +150 mV. "
    "The load must hold z at VDD/2, as the summing node of a transimpedance stage does. The cell works from "
    f"3.0 to 5.0 V and from -40 to 125 C. The design is explained in the {STACKED.name} design notes and the "
    f"input interface in the {STACKED.name} interface.",
    "Each input arrives as two differential copies, one for each half, with its common mode at vcm above the "
    "floor of its own half. The upper copies reach about 150 mV above vdd, so their driver needs a rail above "
    f"vdd ({STACKED.name} interface, Driver rail).",
    f"the {STACKED.name} design notes (Layout) describe the placement",
    ", since the response of this cell rises at high frequency",
    "The feedthrough rows are static, from the 13x13 DC grid. With one input a full-scale sine and the other at "
    "zero, the output also carries a tone at twice the input frequency from the gate charge of the pairs, which "
    "grows in proportion to frequency and fails the 3 % limit at 10 MHz.")

DIFFERENTIAL_SHEET = Block(
    DIFFERENTIAL, "differential_datasheet.md", "differential_datasheet", "block", "kd", "Kd", "Id",
    "differential full scale", Path("doc/differential_multiplier_layout.png"), "differential-picture", False,
    f"{DIFFERENTIAL.name} is a four-quadrant multiplier with a differential current output, built from the "
    f"same SKY130 thick-oxide nfet_g5v0d10v5 devices and res_xhigh_po divider as {STACKED.name}. It holds "
    "that cell's stack with its mid node on zp (M1F to M8F) beside a reversed copy on zn (M1R to M8R), whose x "
    "copies are exchanged in both halves. The two outputs carry the product with opposite signs, and "
    "Id = I(zp) - I(zn) = Kd x y. One divider gives vcm for both stacks. x and y are single-sided input "
    "deviations from -150 to +150 mV. The loads must hold zp and zn at VDD/2, as the summing nodes of a "
    "transimpedance stage do. The block works from 3.0 to 5.0 V and from -40 to 125 C. The design is "
    f"explained in the {STACKED.name} design notes (Layout, Differential block) and the interface in the "
    f"{STACKED.name} interface (Differential block).",
    "Each input arrives as copies whose common mode is vcm above the floor of the half they drive. The four "
    "lower copies are shared by both stacks. Each stack takes its own four upper copies, built on its own "
    "output's voltage, so that a difference between the two virtual grounds does not reach the upper gates. "
    "The upper copies reach about 150 mV above vdd, so their driver needs a rail above vdd "
    f"({STACKED.name} interface, Driver rail).",
    f"the {STACKED.name} design notes (Layout, Differential block) describe how the two stacks and the divider "
    "are placed",
    "",
    "")

BLOCKS = {block.cell.name: block for block in (STACKED_SHEET, DIFFERENTIAL_SHEET)}
COUNTS = {2: "two", 4: "four", 6: "six", 8: "eight"}


def block_of(name, path):
    if name not in BLOCKS:
        raise DatasheetError(f"{path}: the run is of {name!r}, and a datasheet is written for "
                             f"{' and '.join(BLOCKS)} alone")
    return BLOCKS[name]


def devices(cell, role):
    """The devices of a role in words, a span a stack: 'M1 to M4' or 'M1F to M4F and M1R to M4R'."""
    stacks = {}
    for device in cell.transistors:
        if device.role == role:
            match = re.fullmatch(r"M(\d+)(\w*)", device.name)
            stacks.setdefault(match[2], []).append(int(match[1]))
    return " and ".join(f"M{min(numbers)}{tag} to M{max(numbers)}{tag}" for tag, numbers in stacks.items())


def y_copies(cell):
    count = sum(1 for name, kind, _ in cell.pins if kind == "ipin" and name.startswith("y"))
    return COUNTS.get(count, str(count))


# the run and the tree it came from

@dataclass(frozen=True)
class Source:
    run: Path
    tree: Path
    commit: str
    command: str
    verdict: str

    @property
    def words(self):
        return f"`{self.command}` on the inputs of commit {self.commit[:7]}"

    @property
    def caption(self):
        return f"{self.command} on the inputs of commit {self.commit[:7]} ({self.run})"


def git(tree, *words):
    try:
        done = subprocess.run(["git", "-C", str(tree), *words], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"{tree}: git can't be started ({error.strerror})") from None
    if done.returncode != 0:
        raise DatasheetError(f"{tree}: git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def tree_commit(tree, own=()):
    """The tree's commit, once the tree is shown to hold no uncommitted change to a tracked file.

    own names the datasheet's files, relative to the tree. They are left out, because every run rewrites them
    and a committed datasheet would otherwise block the next one."""
    commit = git(tree, "rev-parse", "HEAD").strip()
    changed = [line[3:] for line in git(tree, "status", "--porcelain", "--untracked-files=no").splitlines()]
    changed = [name for name in changed if not any(name == path or name.startswith(path + "/") for path in own)]
    if changed:
        raise DatasheetError(f"{tree}: uncommitted changes to {', '.join(changed)} on commit {commit[:7]}, "
                             "so the run can't be tied to a commit")
    return commit


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def check_inputs(report, report_path, tree):
    """Every input that the run recorded must hash the same in the tree."""
    inputs = section(report, report_path, "inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{report_path}: inputs records no file")
    for name, recorded in inputs.items():
        path = tree / name
        try:
            found = file_hash(path)
        except FileNotFoundError:
            raise DatasheetError(f"{report_path}: input {name} is not in the tree {tree} ({path})") from None
        except OSError as error:
            raise DatasheetError(f"{path}: can't be read ({error.strerror})") from None
        if found != recorded:
            raise DatasheetError(f"{report_path}: input {name} hashed {str(recorded)[:12]} in the run, but {path} "
                                 f"hashes {found[:12]}, so the run is not of this tree")


def load_report(run):
    path = run / "report.json"
    text = read_text(path, DatasheetError, " (signoff run writes it at its end)")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    return report


def section(report, path, *keys):
    """report[keys[0]][keys[1]]..., failing with the file and the first missing key."""
    found = report
    for depth, key in enumerate(keys):
        if not isinstance(found, dict) or key not in found:
            raise DatasheetError(f"{path}: no {'.'.join(keys[:depth + 1])}")
        found = found[key]
    return found


def run_command(report, path):
    """The command line of the run, as far as report.json tells it."""
    name = section(report, path, "name")
    command = f"signoff run signoff/{name}.toml"
    if section(report, path, "release"):
        command += " --release"
    return command


def own_files(tree, out):
    """Every cell's datasheet files as paths relative to the tree, where they lie inside it. make datasheet writes
    one cell's after the other's, so neither's counts as a change for the next."""
    found = []
    for path in (out / name for block in BLOCKS.values() for name in (block.document, block.plots)):
        try:
            found.append(Path(path).resolve().relative_to(Path(tree).resolve()).as_posix())
        except ValueError:
            pass
    return found


def run_block(report, path, cell):
    """The cell that the run's report names, which must be the one asked for."""
    name = section(report, path, "name")
    block = block_of(name, path)
    if cell is not None and cell != name:
        raise DatasheetError(f"{path}: the run is of {name}, not of {cell}")
    return block


def source(run, tree, out, cell=None):
    report = load_report(run)
    report_path = run / "report.json"
    block = run_block(report, report_path, cell)
    commit = tree_commit(tree, own_files(tree, out))
    check_inputs(report, report_path, tree)
    return report, block, Source(run, tree, commit, run_command(report, report_path),
                                 str(section(report, report_path, "verdict")))


# specification rows

@dataclass(frozen=True)
class Row:
    name: str
    low: float | None
    high: float | None
    limit: str              # as signoff words it
    unit: str
    stretch: bool
    status: str
    figure: float           # signoff's worst


def bounds(text, path, name):
    low = high = None
    if text == "no limit":
        return low, high
    for part in text.split(", "):
        match = BOUND.match(part)
        if not match:
            raise DatasheetError(f"{path}: row {name}: limit {text!r} is neither 'at least X', 'at most X' "
                                 "nor 'no limit'")
        try:
            value = float(match["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {name}: limit {text!r} holds no number") from None
        if match["side"] == "least":
            low = value
        else:
            high = value
    return low, high


def spec_row(path, figures, name, text, stretch, status):
    match = ITEM.match(text)
    if not match:
        raise DatasheetError(f"{path}: row {name}: {text!r} is not 'VALUE UNIT (LIMIT) at PLACE'")
    key = f"spec.{name}"
    if key not in figures:
        raise DatasheetError(f"{path}: no figures.{key}")
    figure = figures[key]
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise DatasheetError(f"{path}: figures.{key} is {figure!r}, not a number")
    low, high = bounds(match["limit"], path, name)
    return Row(name, low, high, match["limit"], match["unit"] or "", stretch, status, float(figure))


def spec_rows(report, path, measured):
    """Every row of the specification, binding rows first, as report.json gives them. measured names the rows
    of values.csv, which tell a row's item from signoff's other items (corners)."""
    figures = section(report, path, "figures")
    rows = []
    for item in section(report, path, "checks", "spec", "items"):
        if not isinstance(item, dict) or not {"name", "status", "text"} <= set(item):
            raise DatasheetError(f"{path}: checks.spec.items holds {item!r}, without name, status and text")
        if f"spec.{item['name']}" not in figures and item["name"] not in measured:
            continue
        rows.append(spec_row(path, figures, item["name"], item["text"], False,
                             STATUS.get(item["status"], item["status"])))
    for note in section(report, path, "checks", "spec", "notes"):
        match = STRETCH_NOTE.match(str(note))
        if match:
            rows.append(spec_row(path, figures, match["name"], match["text"], True, match["status"]))
    if not rows:
        raise DatasheetError(f"{path}: checks.spec names no row")
    unnamed = sorted(set(measured) - {row.name for row in rows})
    if unnamed:
        raise DatasheetError(f"{path}: checks.spec names no row {', '.join(unnamed)}, which values.csv holds")
    return rows


def slack(value, low, high):
    """How far a value keeps inside its bounds, negative where it is outside."""
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def worst(lines, row):
    """The line of a row that keeps least inside its bounds, the first of equals."""
    return min(lines, key=lambda line: slack(line.value, row.low, row.high))


@dataclass(frozen=True)
class Figure:
    row: Row
    worst: object           # spec_values.Line, or None for a row with no limit
    least: float
    greatest: float
    count: int

    @property
    def margin(self):
        return slack(self.worst.value, self.row.low, self.row.high) if self.worst else None


def read_values(values_path):
    """Every line of values.csv, each shown to be of the extracted cell."""
    lines = read_lines(values_path, DatasheetError, " (signoff run leaves it)")
    for line in lines:
        if line.netlist != "layout":
            raise DatasheetError(f"{values_path}: line {line.line} ({line.row} at {line.where}) is of netlist "
                                 f"{line.netlist!r}, where signoff run measures the layout's")
    return lines


def spec_figures(rows, lines, values_path):
    figures = []
    for row in rows:
        own = [line for line in lines if line.row == row.name]
        if not own:
            raise DatasheetError(f"{values_path}: no row {row.name}")
        chosen = worst(own, row) if row.low is not None or row.high is not None else None
        if chosen and abs(chosen.value - row.figure) > AGREEMENT * max(abs(row.figure), 1e-30):
            raise DatasheetError(f"{values_path}: the worst {row.name} is {chosen.value:g} at {chosen.where}, "
                                 f"where report.json gives {row.figure:g}, so the two are not of one run")
        values = [line.value for line in own]
        figures.append(Figure(row, chosen, min(values), max(values), len(own)))
    return figures


def worst_point(figures, name, run):
    """The point of a row's worst value, as (corner, vdd, temp)."""
    figure = figure_of(figures, name, run / "report.json")
    if figure.worst is None:
        raise DatasheetError(f"{run / 'report.json'}: row {name} has no limit and so no worst point")
    return place(figure.worst.where, run / "spec" / "values.csv")


def place(where, path):
    match = WHERE.match(where)
    if not match or match["temp"] is None or match["vdd"] is None:
        raise DatasheetError(f"{path}: the place {where!r} is not 'CORNER temp=T vdd=V'")
    return match["corner"], float(match["vdd"]), float(match["temp"])


def where_words(where):
    """signoff's place in words: 'fast, 3.0 V, 27 C', with the sample count where there is one."""
    match = WHERE.match(where)
    if not match or (match["temp"] is None and match["vdd"] is None):
        return where
    words = [match["corner"]]
    if match["vdd"] is not None:
        words.append(f"{float(match['vdd']):.1f} V")
    if match["temp"] is not None:
        words.append(f"{float(match['temp']):g} C")
    text = ", ".join(words)
    return f"{text} ({match['rest']})" if match["rest"] else text


def point_words(point):
    corner, vdd, temp = point
    return f"{corner}, {vdd:.1f} V, {temp:g} C"


# bench run folders

def bench_folders(run, bench):
    """Every run folder of a bench, keyed by (corner, vdd, temp, sample), temp or sample None where not named."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder (signoff run leaves one a bench)")
    found = {}
    for entry in folder.iterdir():
        match = FOLDER.match(entry.name)
        if not match or not entry.is_dir():
            continue
        temp = float(match["temp"]) if match["temp"] is not None else None
        sample = int(match["sample"]) if match["sample"] is not None else None
        found[(match["corner"], float(match["vdd"]), temp, sample)] = entry
    return found


def folder_name(corner, vdd, temp=None, sample=None):
    name = corner + (f"_temp_{temp:g}" if temp is not None else "") + f"_vdd_{vdd:.1f}"
    return name + (f"_sample_{sample}" if sample is not None else "")


def point_folder(run, bench, point, sample=None):
    corner, vdd, temp = point
    folder = bench_folders(run, bench).get((corner, vdd, temp, sample))
    if folder is None:
        raise DatasheetError(f"{run / 'spec' / bench / folder_name(corner, vdd, temp, sample)}: no such run folder")
    return folder


def data_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    return path


# figures computed here

def figure_lines(path):
    """The 'name = number' lines of a post.log, as a dict. A note line is kept out, and any other line fails."""
    figures = {}
    for number, line in enumerate(read_text(path, DatasheetError).splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("note:"):
            continue
        match = FIGURE_LINE.match(stripped)
        if not match:
            raise DatasheetError(f"{path}: line {number} is not 'name = number': {stripped!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: {match['value']!r} is not finite")
        if match["name"] in figures:
            raise DatasheetError(f"{path}: line {number} prints {match['name']} a second time")
        figures[match["name"]] = value
    return figures


def sample_count(where, path):
    match = WHERE.match(where)
    counted = SAMPLES.match(match["rest"] or "") if match else None
    if not counted:
        raise DatasheetError(f"{path}: the place {where!r} names no sample count")
    return int(counted["count"])


def offset_samples(run, point, count, name=OFFSET_FIGURE):
    """One figure of the offset bench's post, offset_pct unless named, of samples 1 to count at one point."""
    folders = bench_folders(run, OFFSET_BENCH)
    corner, vdd, temp = point
    samples = []
    for sample in range(1, count + 1):
        folder = folders.get((corner, vdd, temp, sample))
        if folder is None:
            raise DatasheetError(f"{run / 'spec' / OFFSET_BENCH / folder_name(corner, vdd, temp, sample)}: "
                                 "no such run folder")
        log = data_file(folder, "post.log")
        figures = figure_lines(log)
        if name not in figures:
            raise DatasheetError(f"{log}: no {name} line")
        samples.append(figures[name])
    return samples


def sigma_bound(samples, confidence=CONFIDENCE):
    """The sample standard deviation and its one-sided upper confidence bound from the chi-square distribution,
    s sqrt((n - 1) / chi2.ppf(1 - confidence, n - 1))."""
    count = len(samples)
    if count < 2:
        raise DatasheetError(f"{count} samples give no standard deviation")
    spread = statistics.stdev(samples)
    return spread, spread * math.sqrt((count - 1) / stats.chi2.ppf(1 - confidence, count - 1))


def transfer_grid(path, cell=STACKED):
    columns = measure.read_columns(path, measure.transfer_columns(cell))
    output, _ = measure.transfer_grid(path, columns, cell)
    return output


def output_grids(path, cell):
    """Each output's own current on the grid, counted positive where it leaves the cell, indexed [x, y]."""
    columns = measure.read_columns(path, measure.transfer_columns(cell))
    measure.transfer_grid(path, columns, cell)
    x_index = measure.grid_index(path, "v(x)", columns["v(x)"])
    y_index = measure.grid_index(path, "v(y)", columns["v(y)"])
    sense = 1 if cell.sense == "leaving" else -1
    grids = []
    for name in output_columns(cell):
        grid = np.empty((measure.GRID.size, measure.GRID.size))
        grid[x_index, y_index] = sense * columns[name]
        grids.append(grid)
    return grids


# plots

CORNER_MARKERS = ("o", "s", "^", "v", "D", "<", ">", "P", "X")
LIMIT = {"color": "tab:red", "linewidth": 1.3, "linestyle": "--"}
BAND = {"color": "0.35", "linewidth": 1.0, "linestyle": "-."}


def corner_styles(corners):
    """A colour and marker a corner. Red is kept for the limits."""
    colours = [colour for index, colour in enumerate(plt.get_cmap("tab10").colors) if index != 3]
    return {corner: (colours[index % len(colours)], CORNER_MARKERS[index % len(CORNER_MARKERS)])
            for index, corner in enumerate(corners)}


def finish(figure, path, origin):
    figure.text(0.01, 0.005, origin, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.savefig(path, dpi=110)
    plt.close(figure)


def transfer_plot(path, source, curves, limit, block=STACKED_SHEET):
    """curves: (title, output current in A indexed [x, y], gain in A/V2) a column, limit the linearity row's in
    %."""
    figure, axes = plt.subplots(2, len(curves), figsize=(11, 7.4), sharex=True, sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": (2.2, 1)})
    x = measure.GRID * 1e3
    colours = plt.get_cmap("coolwarm")(np.linspace(0, 1, len(TRANSFER_Y)))
    for column, (title, output, km) in enumerate(curves):
        upper, lower = axes[0][column], axes[1][column]
        full_scale = km * INPUT_EDGE ** 2
        for colour, y in zip(colours, TRANSFER_Y):
            index = int(np.argmin(np.abs(measure.GRID - y)))
            # the pale middle of coolwarm vanishes on white, so y = 0 is drawn in black
            colour = "black" if y == 0 else colour
            label = f"y = {y * 1e3:+.0f} mV"
            upper.plot(x, output[:, index] * 1e6, marker="o", markersize=3, color=colour, label=label)
            deviation = 100 * (output[:, index] - km * measure.GRID * measure.GRID[index]) / full_scale
            lower.plot(x, deviation, marker="o", markersize=3, color=colour, label=label)
        upper.set_title(title, fontsize=10)
        upper.set_ylabel(f"{block.output} (uA)")
        lower.set_ylabel(f"{block.output} - {block.gain} x y (% of {block.full_scale})")
        lower.set_xlabel("x (mV)")
        lower.axhline(limit, label=f"linearity limit +/-{limit:g} %", **LIMIT)
        lower.axhline(-limit, **LIMIT)
        for axis in (upper, lower):
            axis.axhline(0, color="0.6", linewidth=0.6)
            axis.grid(alpha=0.3)
    axes[0][-1].legend(fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    handles, labels = axes[1][-1].get_legend_handles_labels()
    axes[1][-1].legend(handles[-1:], labels[-1:], fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, source.caption)


def outputs_plot(path, source, title, panels):
    """panels: (name, current in A indexed [x, y]) a panel, each against x for the seven values of y."""
    figure, axes = plt.subplots(1, len(panels), figsize=(12, 4.6), sharex=True, sharey=True, squeeze=False)
    x = measure.GRID * 1e3
    colours = plt.get_cmap("coolwarm")(np.linspace(0, 1, len(TRANSFER_Y)))
    for axis, (name, current) in zip(axes[0], panels):
        for colour, y in zip(colours, TRANSFER_Y):
            index = int(np.argmin(np.abs(measure.GRID - y)))
            colour = "black" if y == 0 else colour
            axis.plot(x, current[:, index] * 1e6, marker="o", markersize=3, color=colour,
                      label=f"y = {y * 1e3:+.0f} mV")
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("x (mV)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("current leaving the block (uA)")
    axes[0][-1].legend(fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, source.caption)


def margin_plot(path, source, margins, limits, corners, supplies):
    """margins: {row: {(corner, vdd, temp): value in mV}}."""
    styles = corner_styles(corners)
    figure, axes = plt.subplots(len(MARGIN_ROWS), len(TEMPERATURES), figsize=(12, 7.4), sharex=True,
                                sharey="row", squeeze=False)
    for line, row in zip(axes, MARGIN_ROWS):
        words = row.replace("_", " ")
        top = max(margins[row].values())
        for axis, temp in zip(line, TEMPERATURES):
            here = {key: value for key, value in margins[row].items() if key[2] == temp}
            for corner in corners:
                points = sorted((vdd, value) for (name, vdd, _), value in here.items() if name == corner)
                if points:
                    colour, marker = styles[corner]
                    axis.plot(*zip(*points), marker=marker, markersize=4, color=colour, label=corner)
            axis.axhline(limits[row], label=f"limit {limits[row]:g} mV", **LIMIT)
            if here:
                (corner, vdd, _), least = min(here.items(), key=lambda item: item[1])
                axis.annotate(f"least {least:.1f} mV\n{corner}, {vdd:.1f} V", (vdd, least),
                              xytext=(0.4, max(0.2, least / (top * 1.08) - 0.2)),
                              textcoords="axes fraction", fontsize=7, va="center",
                              bbox={"facecolor": "white", "edgecolor": "0.7", "pad": 2},
                              arrowprops={"arrowstyle": "->", "color": "0.3", "linewidth": 0.8})
            axis.set_ylim(0, top * 1.08)
            axis.set_title(f"{words}, {temp:g} C", fontsize=10)
            axis.grid(alpha=0.3)
        line[0].set_ylabel(f"{words} (mV)")
    for axis in axes[-1]:
        axis.set_xlabel("vdd (V)")
        axis.set_xticks(supplies)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 0.83, 1))
    finish(figure, path, source.caption)


def offset_plot(path, source, samples, title, low, high, summary, label="offset (% of the sample's own full scale)"):
    """The samples against normal quantiles, with the normal of their own mean and s and of the sigma bound
    drawn out to 3 sigma, where the row's figures lie."""
    (quantiles, ordered), _ = stats.probplot(samples, dist="norm")
    mean, spread, bound = summary["mean"], summary["sigma"], summary["bound"]
    figure, axis = plt.subplots(figsize=(8.5, 5.6))
    z = np.linspace(-3, 3, 61)
    axis.plot(z, mean + spread * z, color="tab:blue", linewidth=0.9, label="mean + s z (the row's normal)")
    axis.plot(z, mean + bound * z, color="0.35", linewidth=0.9, linestyle=":",
              label=f"mean + sigma_upper z ({100 * CONFIDENCE:g} % bound)")
    axis.plot(quantiles, ordered, "o", markersize=4, color="tab:blue", label=f"{len(samples)} samples")
    axis.plot([-3, 3], [summary["low"], summary["high"]], "D", markersize=6, markerfacecolor="none",
              color="tab:blue", label="mean -/+ 3 s, the row's figures")
    axis.axhline(high, label=f"limits {low:+g} and {high:+g} %", **LIMIT)
    axis.axhline(low, **LIMIT)
    axis.set_xlim(-3.3, 3.3)
    axis.set_ylim(low * 1.2, high * 1.2)
    axis.set_xlabel("normal quantile z (standard deviations)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.text(0.98, 0.12, offset_box(summary), transform=axis.transAxes, fontsize=8, ha="right", va="bottom",
              multialignment="left", family="monospace", bbox={"facecolor": "white", "edgecolor": "0.7"})
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, source.caption)


def bandwidth_plot(path, source, responses, limit, output="Iout"):
    """responses: (title, frequency in Hz, abs(output / y) in A/V, bandwidth in MHz) a panel."""
    figure, axes = plt.subplots(1, len(responses), figsize=(11, 4.8), squeeze=False)
    for axis, (title, frequency, gain, bandwidth) in zip(axes[0], responses):
        gain = gain * 1e6
        axis.semilogx(frequency, gain, color="tab:blue", label=f"abs({output} / y)")
        band = gain[0] * 10 ** (np.array([-1, 1]) * measure.BAND_DB / 20)
        axis.axhline(band[1], label=f"+/-{measure.BAND_DB:g} dB of the value at 1 kHz", **BAND)
        axis.axhline(band[0], **BAND)
        axis.axvline(limit * 1e6, label=f"limit {limit:g} MHz", **LIMIT)
        if bandwidth * 1e6 < frequency[-1] * (1 - 1e-6):
            edge = np.interp(math.log10(bandwidth * 1e6), np.log10(frequency), gain)
            axis.plot(bandwidth * 1e6, edge, "o", markersize=7, markerfacecolor="none", color="black",
                      label=f"bandwidth {bandwidth:.4g} MHz")
        else:
            axis.text(0.98, 0.05, f"in band up to {frequency[-1] / 1e6:g} MHz,\nthe top of the sweep",
                      transform=axis.transAxes, fontsize=8, ha="right", va="bottom")
        axis.set_ylim(band[0] * 0.8, max(band[1], gain.max()) * 1.1)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel(f"abs({output} / y) (uA/V)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, source.caption)


def gain_plot(path, source, gains, corners, supplies, typical, symbol="Km"):
    """gains: {(corner, vdd, temp): gain in uA/V2}. The corners lie close together, so the lower row gives each
    corner's gain against the typical corner's at the same supply and temperature."""
    styles = corner_styles(corners)
    figure, axes = plt.subplots(2, len(supplies), figsize=(12, 7), sharex=True, sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": (1.6, 1)})
    for column, vdd in enumerate(supplies):
        upper, lower = axes[0][column], axes[1][column]
        for corner in corners:
            points = sorted((temp, value) for (name, at, temp), value in gains.items() if name == corner and at == vdd)
            colour, marker = styles[corner]
            upper.plot(*zip(*points), marker=marker, markersize=4, color=colour, label=corner)
            against = [(temp, 100 * (value / gains[(typical, vdd, temp)] - 1)) for temp, value in points]
            lower.plot(*zip(*against), marker=marker, markersize=4, color=colour, label=corner)
        upper.set_title(f"vdd {vdd:.1f} V", fontsize=10)
        lower.set_xlabel("temperature (C)")
        lower.set_xticks(TEMPERATURES)
        for axis in (upper, lower):
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel(f"{symbol} (uA/V2)")
    axes[0][0].set_ylim(bottom=0)
    axes[1][0].set_ylabel(f"{symbol} against {typical} (%)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 0.84, 1))
    finish(figure, path, source.caption)


# gathering

@dataclass(frozen=True)
class Sheet:
    block: Block
    source: Source
    report: dict
    figures: list
    corners: list
    supplies: list
    transfer: list          # (point, path, output grid, gain in uA/V2)
    outputs: dict | None    # each output on its own at the typical point, for a cell of two outputs
    margins: dict
    limits: dict
    offset: dict
    common_mode: dict | None
    bandwidth: list         # (point, path, frequency, gain, bandwidth in MHz)
    gains: dict
    area: float             # um2
    picture: Path
    comparison: Path
    comparison_text: str | None


def row_values(values_path, name):
    entries = read_entries(values_path, DatasheetError, " (signoff run leaves it)", {name})
    if not entries:
        raise DatasheetError(f"{values_path}: no row {name}")
    found = {}
    for entry in entries:
        if entry.point in found:
            raise DatasheetError(f"{values_path}: line {entry.line}: a second {name} at {describe(entry.point)}")
        found[entry.point] = entry.value
    return found


def figure_of(figures, name, path):
    for figure in figures:
        if figure.row.name == name:
            return figure
    raise DatasheetError(f"{path}: checks.spec names no row {name}")


def at_point(values, point, values_path, name):
    if point not in values:
        raise DatasheetError(f"{values_path}: no {name} at {describe(point)}")
    return values[point]


def transfer_curves(run, block, figures, gains, values_path):
    curves = []
    for point in (TYPICAL, worst_point(figures, LINEARITY_ROW, run)):
        path = data_file(point_folder(run, "transfer", point), measure.TRANSFER_DATA)
        curves.append((point, path, transfer_grid(path, block.cell),
                       at_point(gains, point, values_path, block.gain_row)))
    return curves


def agree(found, recorded, what, path):
    if abs(found - recorded) > AGREEMENT * max(abs(recorded), 1e-30):
        raise DatasheetError(f"{path}: {what} is {found:.6g} from the grid, where the run gives {recorded:.6g}, so "
                             "the two are not of one run")


def output_currents(block, curve, values_path):
    """Both outputs on their own at the typical point, their gains, balance and common mode. Kd and the balance
    are fitted again here and must match the run's, which catches an output read with the wrong sense."""
    point, path, output, gain = curve
    grids = output_grids(path, block.cell)
    gains = [measure.least_squares_gain(grid) * 1e6 for grid in grids]
    fitted = measure.least_squares_gain(output) * 1e6
    agree(fitted, gain, f"{block.gain} at {point_words(point)}", values_path)
    balance = fitted / (abs(gains[0]) + abs(gains[1]))
    recorded = at_point(row_values(values_path, BALANCE_ROW), point, values_path, BALANCE_ROW)
    agree(balance, recorded, f"{BALANCE_ROW} at {point_words(point)}", values_path)
    centre = measure.GRID.size // 2
    common = (grids[0][centre, centre] + grids[1][centre, centre]) / 2
    return {"point": point, "path": path, "grids": grids, "gains": gains, "balance": balance,
            "common_mode": 100 * common / (fitted * 1e-6 * INPUT_EDGE ** 2)}


def margin_limits(figures, run):
    limits = {}
    for row in MARGIN_ROWS:
        low = figure_of(figures, row, run / "report.json").row.low
        if low is None:
            raise DatasheetError(f"{run / 'report.json'}: row {row} has no lower limit")
        limits[row] = low
    return limits


def mismatch(run, figures, lines, row_name, name):
    """The samples of one figure of the offset bench at its row's worst point, and the row's two values
    there."""
    values_path = run / "spec" / "values.csv"
    row = figure_of(figures, row_name, run / "report.json")
    point = worst_point(figures, row_name, run)
    samples = offset_samples(run, point, sample_count(row.worst.where, values_path), name)
    ends = [line.value for line in lines if line.row == row_name and line.where == row.worst.where]
    if len(ends) != 2:
        raise DatasheetError(f"{values_path}: {len(ends)} {row_name} values at {row.worst.where}, where "
                             "signoff writes mean - 3 sigma and mean + 3 sigma")
    return {"point": point, "samples": samples, "ends": sorted(ends), "row": row.row, "figure": name}


def bandwidth_responses(run, figures, values_path):
    bandwidths = row_values(values_path, BANDWIDTH_ROW)
    responses = []
    for point in (TYPICAL, worst_point(figures, BANDWIDTH_ROW, run)):
        path = data_file(point_folder(run, "bandwidth", point), measure.BANDWIDTH_DATA)
        frequency, gain = measure.ac_response(path)
        responses.append((point, path, frequency, gain, at_point(bandwidths, point, values_path, BANDWIDTH_ROW)))
    return responses


def cell_area(report, run, cell):
    key = f"{cell.name}.area_um2"
    area = section(report, run / "report.json", "figures", key)
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area):
        raise DatasheetError(f"{run / 'report.json'}: figures.{key} is {area!r}, not a number")
    return float(area)


def comparison_of(comparison, run):
    """The comparison's text, OLDER where it comes from before the run, or None where there is none."""
    if not comparison.exists():
        return None
    if comparison.stat().st_mtime < (run / "report.json").stat().st_mtime:
        return OLDER
    return read_comparison(comparison)


def gather(run, tree, comparison, out, cell=None):
    report, block, origin = source(run, tree, out, cell)
    values_path = run / "spec" / "values.csv"
    lines = read_values(values_path)
    rows = spec_rows(report, run / "report.json", {line.row for line in lines})
    figures = spec_figures(rows, lines, values_path)

    gains = row_values(values_path, block.gain_row)
    corners = list(dict.fromkeys(point[0] for point in gains))
    supplies = sorted({point[1] for point in gains})
    transfer = transfer_curves(run, block, figures, gains, values_path)
    outputs = output_currents(block, transfer[0], values_path) if len(block.cell.outputs) == 2 else None

    margins = {row: row_values(values_path, row) for row in MARGIN_ROWS}
    limits = margin_limits(figures, run)
    offset = mismatch(run, figures, lines, OFFSET_ROW, OFFSET_FIGURE)
    common_mode = None
    if outputs is not None:
        common_mode = mismatch(run, figures, lines, COMMON_MODE_ROW, COMMON_MODE_FIGURE)
    bandwidth = bandwidth_responses(run, figures, values_path)
    area = cell_area(report, run, block.cell)

    picture = tree / block.picture
    if not picture.is_file():
        raise DatasheetError(f"{picture}: file not found (make {block.picture_target} draws it)")
    comparison_text = comparison_of(comparison, run) if block.compared else None
    return Sheet(block, origin, report, figures, corners, supplies, transfer, outputs, margins, limits, offset,
                 common_mode, bandwidth, gains, area, picture, comparison, comparison_text)


def read_comparison(path):
    """The ratio summary and the reference's rows from the comparison that make reference writes."""
    lines = read_text(path, DatasheetError).splitlines()
    ratios = [line for line in lines if line.startswith("Ratio, ")]
    heading = "## The reference's rows"
    if len(ratios) != 2 or heading not in lines:
        raise DatasheetError(f"{path}: no two 'Ratio, ...' lines and '{heading}' section, as dramul.comparison "
                             "writes them")
    rows = lines[lines.index(heading) + 1:]
    table = [line for line in rows if line.startswith("|")]
    closing = [line for line in rows if line.startswith("Binding rows")]
    if not table or not closing:
        raise DatasheetError(f"{path}: the section '{heading}' holds no table and closing line")
    return "\n".join([*(f"- {line}" for line in ratios), "", *table, "", *closing])


# the document

def number(value, unit=""):
    text = f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return f"{text} {unit}".strip()


def relative(path, start):
    return Path(os.path.relpath(Path(path).resolve(), Path(start).resolve())).as_posix()


def spec_table(figures):
    lines = ["| row | limit | worst | where | margin | range of the values | status |",
             "|---|---|---|---|---|---|---|"]
    for figure in figures:
        row = figure.row
        name = f"{row.name} (stretch)" if row.stretch else row.name
        spread = f"{number(figure.least)} to {number(figure.greatest, row.unit)}, {figure.count} values"
        if figure.count == 1:
            spread = f"{number(figure.least, row.unit)}, 1 value"
        if figure.worst is None:
            lines.append(f"| {name} | {row.limit} | | | | {spread} | {row.status} |")
            continue
        lines.append(f"| {name} | {f'{row.limit} {row.unit}'.strip()} | {number(figure.worst.value, row.unit)} | "
                     f"{where_words(figure.worst.where)} | {number(figure.margin, row.unit)} | {spread} | "
                     f"{row.status} |")
    return lines


def pin_table(cell):
    kinds = {"ipin": "input", "opin": "output", "iopin": "inout"}
    lines = ["| pin | direction | description |", "|---|---|---|"]
    lines += [f"| {name} | {kinds.get(kind, kind)} | {text} |" for name, kind, text in cell.pins]
    return lines


def run_words(sheet, *paths):
    names = [f"`{relative(path, sheet.source.run)}`" for path in paths]
    files = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"From {sheet.source.words}, {files} of `{sheet.source.run}`."


def mismatch_summary(found):
    samples = found["samples"]
    low, high = found["ends"]
    spread, bound = sigma_bound(samples)
    mean = statistics.fmean(samples)
    return {"count": len(samples), "mean": mean, "sigma": spread, "row_3sigma": (high - low) / 2,
            "bound": bound, "low": low, "high": high}


def offset_box(summary):
    mean, bound = summary["mean"], summary["bound"]
    lines = (("n", f"{summary['count']}"),
             ("mean", f"{mean:+.3f} %"),
             ("s", f"{summary['sigma']:.3f} %"),
             ("3 s, the row's", f"{summary['row_3sigma']:.3f} %"),
             (f"sigma_upper, {100 * CONFIDENCE:g} %", f"{bound:.3f} %"),
             ("3 sigma_upper", f"{3 * bound:.3f} %"),
             ("mean -/+ 3 sigma_upper", f"{mean - 3 * bound:+.2f} / {mean + 3 * bound:+.2f} %"))
    return "\n".join(f"{name:<24}{value}" for name, value in lines)


def output_names(cell):
    return [f"I({net})" for net in cell.outputs]


def draw_transfer(sheet, folder):
    source, block = sheet.source, sheet.block
    linearity = figure_of(sheet.figures, LINEARITY_ROW, source.run / "report.json")
    curves = []
    for index, (point, _, output, gain) in enumerate(sheet.transfer):
        title = point_words(point)
        if index:
            title += (f", the worst linearity, {number(linearity.worst.value, linearity.row.unit)} of "
                      f"{block.full_scale}")
        curves.append((title, output, gain * 1e-6))
    if linearity.row.high is None:
        raise DatasheetError(f"{source.run / 'report.json'}: row {LINEARITY_ROW} has no upper limit")
    transfer_plot(folder / "transfer.png", source, curves, linearity.row.high, block)


def draw_outputs(sheet, folder):
    outputs = sheet.outputs
    first, second = outputs["grids"]
    names = output_names(sheet.block.cell)
    panels = [(names[0], first), (names[1], second), (f"({names[0]} + {names[1]}) / 2", (first + second) / 2)]
    outputs_plot(folder / "outputs.png", sheet.source, f"each output on its own at {point_words(outputs['point'])}",
                 panels)


def draw_mismatch(sheet, folder, name, found, quantity, label):
    summary = mismatch_summary(found)
    row = found["row"]
    offset_plot(folder / name, sheet.source, found["samples"],
                f"{quantity} at {point_words(found['point'])}, {summary['count']} samples",
                row.low, row.high, summary, label)
    return summary


def draw_bandwidth(sheet, folder):
    source = sheet.source
    bandwidth_row = figure_of(sheet.figures, BANDWIDTH_ROW, source.run / "report.json").row
    if bandwidth_row.low is None:
        raise DatasheetError(f"{source.run / 'report.json'}: row {BANDWIDTH_ROW} has no lower limit")
    responses = []
    for index, (point, _, frequency, gain, bandwidth) in enumerate(sheet.bandwidth):
        title = point_words(point) + (", the least bandwidth" if index else "")
        responses.append((title, frequency, gain, bandwidth))
    bandwidth_plot(folder / "bandwidth.png", source, responses, bandwidth_row.low, sheet.block.output)


def draw(sheet, folder):
    """Every plot of the sheet, and the summaries of the mismatch samples by row."""
    folder.mkdir(parents=True, exist_ok=True)
    block = sheet.block
    draw_transfer(sheet, folder)
    if sheet.outputs is not None:
        draw_outputs(sheet, folder)
    margin_plot(folder / "margins.png", sheet.source, sheet.margins, sheet.limits, sheet.corners, sheet.supplies)

    summaries = {OFFSET_ROW: draw_mismatch(sheet, folder, "offset.png", sheet.offset, "offset",
                                           f"offset (% of the sample's own {block.full_scale})")}
    if sheet.common_mode is not None:
        summaries[COMMON_MODE_ROW] = draw_mismatch(
            sheet, folder, "common_mode.png", sheet.common_mode, "output common mode",
            f"output common mode (% of the sample's own {block.full_scale})")

    draw_bandwidth(sheet, folder)
    gain_plot(folder / f"{block.gain_row}.png", sheet.source, sheet.gains, sheet.corners, sheet.supplies,
              TYPICAL[0], block.gain)
    return summaries


def falls_with_temperature(gains):
    """Whether the gain falls from each temperature to the next at every corner and supply."""
    places = {(corner, vdd) for corner, vdd, _ in gains}
    for corner, vdd in places:
        series = [gains.get((corner, vdd, temp)) for temp in TEMPERATURES]
        if None in series or any(later >= earlier for earlier, later in zip(series, series[1:])):
            return False
    return True


def bandwidth_words(value):
    top = measure.SWEEP_STOP / 1e6
    if value >= top * (1 - 1e-6):
        return f"at least {number(value)} MHz (in band to the top of the sweep)"
    return f"{number(value)} MHz"


def rows_by_name(sheet):
    return {figure.row.name: figure for figure in sheet.figures}


# sections

def intro_section(sheet):
    source, block = sheet.source, sheet.block
    run = source.run
    typical_gain = sheet.transfer[0][3]
    inputs = len(section(sheet.report, run / "report.json", "inputs"))
    return [
        f"<!-- Generated by `{GENERATOR} --run {run}` (make datasheet) from a signoff run on the inputs of commit "
        f"{source.commit[:7]}. Edits here are lost when it runs again. -->",
        "",
        f"# {block.cell.name} datasheet",
        "",
        block.summary,
        "",
        f"Every figure here is from one {source.words}, on the extracted {block.noun}, read from `{run}`. The run "
        f"ended in SIGNOFF {source.verdict}. report.json holds no commit, so the run is named by the commit "
        f"{source.commit[:7]} of the tree in which each of the {inputs} inputs it recorded hashes the same. Files "
        "that report.json does not record, such as the sign-off configuration and the bench scripts, are not "
        "compared. At typical, 3.3 V, "
        f"27 C the {block.noun} has {block.gain} = {number(typical_gain)} uA/V2, a {block.full_scale} of "
        f"{number(typical_gain * INPUT_EDGE ** 2)} uA and a bandwidth of {bandwidth_words(sheet.bandwidth[0][4])}, "
        f"with every input copy driven from an ideal source ({IDEAL_SOURCES}).",
    ]


def pins_section(block):
    return [
        "## Pins",
        "",
        block.pins,
        "",
        *pin_table(block.cell),
    ]


def spec_section(sheet):
    run = sheet.source.run
    supplies = ", ".join(f"{vdd:.1f}" for vdd in sheet.supplies[:-1]) + f" and {sheet.supplies[-1]:.1f} V"
    temperatures = ", ".join(f"{temp:g}" for temp in TEMPERATURES[:-1]) + f" and {TEMPERATURES[-1]:g} C"
    return [
        "## Specification",
        "",
        f"The rows are checked on the extracted {sheet.block.noun} at each of the {len(sheet.corners)} corners, at "
        f"{supplies} and at {temperatures}, unless the place names fewer. The worst value is the one that keeps "
        "least inside the limit, and the margin is its distance to the limit, negative where the row is missed. "
        "The status is signoff's own. Stretch rows gate nothing.",
        "",
        *spec_table(sheet.figures),
        "",
        run_words(sheet, run / "report.json", run / "spec" / "values.csv"),
    ]


def transfer_section(sheet):
    block = sheet.block
    linearity = rows_by_name(sheet)[LINEARITY_ROW]
    return [
        "## Transfer",
        "",
        f"![transfer curves]({block.plots}/transfer.png)",
        "",
        f"{block.output} against x for seven values of y, on the 13x13 grid of the transfer bench, at typical, "
        f"3.3 V, 27 C and at the linearity row's worst point, {where_words(linearity.worst.where)}. The lower plots "
        f"give the deviation from {block.gain} x y, whose largest size is the linearity figure "
        f"({number(linearity.worst.value)} % of {block.full_scale} at the worst point). {block.gain} is "
        f"{number(sheet.transfer[0][3])} and {number(sheet.transfer[1][3])} uA/V2 at the two points.",
        *(["", block.feedthrough] if block.feedthrough else []),
        "",
        run_words(sheet, *(path for _, path, _, _ in sheet.transfer), sheet.source.run / "spec" / "values.csv"),
    ]


def balance_words(balance):
    if balance.least == balance.greatest:
        return f"It is {balance.least:.6f} at each of the {balance.count} points of the run"
    return f"Its least over the run is {balance.worst.value:.6f} at {where_words(balance.worst.where)}"


def outputs_section(sheet):
    outputs = sheet.outputs
    first, second = output_names(sheet.block.cell)
    gain_first, gain_second = outputs["gains"]
    balance = rows_by_name(sheet)[BALANCE_ROW]
    return [
        "### Each output on its own",
        "",
        f"![{first} and {second} on their own]({sheet.block.plots}/outputs.png)",
        "",
        f"{first} and {second} against x at {point_words(outputs['point'])}, each counted positive where it leaves "
        f"the block, and their mean. The least-squares gains of the two on their own are {number(gain_first)} and "
        f"{number(gain_second)} uA/V2, so Kd = K({sheet.block.cell.outputs[0]}) - K({sheet.block.cell.outputs[1]}) "
        f"and {BALANCE_ROW} = Kd / (abs(K({sheet.block.cell.outputs[0]})) + abs(K({sheet.block.cell.outputs[1]}))) "
        f"is {outputs['balance']:.6f} there. A reversed stack left uncrossed would bring the balance near 0, and "
        f"swapped outputs to -1. {balance_words(balance)}, against a limit of {balance.row.limit}. The mean of the "
        f"two outputs is what the loads take in common. At x = y = 0 it is {outputs['common_mode']:+.2g} % of the differential "
        "full scale without mismatch, and the output common mode section gives it under mismatch. Kd and "
        f"{BALANCE_ROW} are fitted here again from the grid and agree with the run's figures.",
        "",
        run_words(sheet, outputs["path"], sheet.source.run / "spec" / "values.csv"),
    ]


def margins_section(sheet):
    cell = sheet.block.cell
    triode = rows_by_name(sheet)[MARGIN_ROWS[0]]
    return [
        "## Region margins",
        "",
        f"![triode and follower margins]({sheet.block.plots}/margins.png)",
        "",
        f"The triode margin is the least (Vgs - Vth) - Vds of {devices(cell, 'triode')}, and the follower margin "
        f"the least Vds - Vdsat of {devices(cell, 'follower')}, both over the four corners of the input square. "
        f"The closest to the limit is the triode margin of {number(triode.worst.value)} mV at "
        f"{where_words(triode.worst.where)}.",
        "",
        run_words(sheet, sheet.source.run / "spec" / "values.csv"),
    ]


def sigma_words(summary, row):
    mean, bound = summary["mean"], summary["bound"]
    return (f"{summary['count']} samples give sigma only roughly. Its one-sided {100 * CONFIDENCE:g} % upper bound "
            "from the chi-square distribution, sigma_upper = s sqrt((n - 1) / chi2.ppf(0.05, n - 1)), is "
            f"{bound:.3f} % against s = {summary['sigma']:.3f} %. Beside the row's 3 sigma of "
            f"{summary['row_3sigma']:.3f} %, 3 sigma_upper is {3 * bound:.3f} %, and mean +/- 3 sigma_upper reaches "
            f"{mean - 3 * bound:+.2f} / {mean + 3 * bound:+.2f} % against the limits of {row.low:+g} and "
            f"{row.high:+g} %. The bound is computed here from the samples, and signoff does not check it.")


def samples_words(sheet, found, summary):
    point = found["point"]
    logs = f"spec/{OFFSET_BENCH}/{folder_name(*point[:2], point[2])}_sample_N/post.log"
    return (f"From {sheet.source.words}, the {found['figure']} line of `{logs}` for N = 1 to {summary['count']} "
            f"and `spec/values.csv`, of `{sheet.source.run}`.")


def offset_section(sheet, summary):
    block = sheet.block
    offset = rows_by_name(sheet)[OFFSET_ROW]
    point = sheet.offset["point"]
    return [
        "## Offset",
        "",
        f"![offset samples on a normal probability plot]({block.plots}/offset.png)",
        "",
        f"The offset is {block.output} at x = y = 0 in % of the same sample's {block.full_scale}. The plot sets the "
        f"{summary['count']} mismatch samples at the offset row's worst point, {point_words(point)}, "
        "against normal quantiles, so normal samples lie on a straight line whose slope is sigma. The row takes "
        f"mean +/- 3 sigma, {summary['low']:+.2f} / {summary['high']:+.2f} %, which is 3 sigma = "
        f"{summary['row_3sigma']:.3f} % about a mean of {summary['mean']:+.3f} %.",
        "",
        sigma_words(summary, offset.row),
        "",
        samples_words(sheet, sheet.offset, summary),
    ]


def common_mode_section(sheet, summary):
    row = rows_by_name(sheet)[COMMON_MODE_ROW]
    first, second = output_names(sheet.block.cell)
    point = sheet.common_mode["point"]
    return [
        "## Output common mode",
        "",
        f"![output common mode samples on a normal probability plot]({sheet.block.plots}/common_mode.png)",
        "",
        f"The output common mode is ({first} + {second}) / 2 at x = y = 0, in % of the same sample's differential "
        "full scale. It is the current that both loads take in common, which Id leaves out. The offset bench "
        f"prints it for every mismatch sample as {COMMON_MODE_FIGURE}, and the stretch row {COMMON_MODE_ROW} "
        f"takes mean +/- 3 sigma at every point. The plot sets the {summary['count']} samples at the row's worst "
        f"point, {point_words(point)}, against normal quantiles. There the row gives {summary['low']:+.2f} / "
        f"{summary['high']:+.2f} %, which is 3 sigma = {summary['row_3sigma']:.3f} % about a mean of "
        f"{summary['mean']:+.3f} %, and signoff reports the row {row.row.status}.",
        "",
        sigma_words(summary, row.row),
        "",
        samples_words(sheet, sheet.common_mode, summary),
    ]


def bandwidth_section(sheet):
    block = sheet.block
    bandwidth = rows_by_name(sheet)[BANDWIDTH_ROW]
    return [
        "## Bandwidth",
        "",
        f"![abs({block.output} / y) against frequency]({block.plots}/bandwidth.png)",
        "",
        f"abs({block.output} / y) with all {y_copies(block.cell)} y copies driven in antiphase at "
        f"x = {measure.BANDWIDTH_X * 1e3:g} mV, and the band of +/-{measure.BAND_DB:g} dB about its 1 kHz value. "
        f"The bandwidth is where the response first leaves the band, through either edge{block.band_edge}. It is "
        f"{bandwidth_words(sheet.bandwidth[0][4])} at typical, 3.3 V, 27 C and "
        f"{bandwidth_words(bandwidth.worst.value)} at {where_words(bandwidth.worst.where)}, the least of the run. "
        "The bench drives every input copy from an ideal source, and a driver's output resistance lowers the "
        f"bandwidth ({IDEAL_SOURCES}).",
        "",
        run_words(sheet, *(path for _, path, _, _, _ in sheet.bandwidth), sheet.source.run / "spec" / "values.csv"),
    ]


def gain_section(sheet):
    block = sheet.block
    text = (f"{block.gain} is the least-squares gain of {block.output} = {block.gain} x y over the 13x13 grid. The "
            f"lower plots give each corner against {TYPICAL[0]} at the same supply and temperature. fast and "
            "fast_passives_low share their transistor corner, as do slow and slow_passives_high, so their lines "
            "can hide each other.")
    if falls_with_temperature(sheet.gains):
        text += f" {block.gain} falls from -40 to 27 C and from 27 to 125 C at every corner and supply."
    ratio = rows_by_name(sheet).get("k_temperature_ratio")
    if ratio is not None and ratio.worst is not None:
        text += (f" The largest over the least across the three temperatures (k_temperature_ratio) is "
                 f"{number(ratio.worst.value)} at {where_words(ratio.worst.where)}, against its stretch "
                 f"limit ({ratio.row.limit}).")
    return [
        "## Gain over temperature",
        "",
        f"![{block.gain} over temperature]({block.plots}/{block.gain_row}.png)",
        "",
        text,
        "",
        run_words(sheet, sheet.source.run / "spec" / "values.csv"),
    ]


def layout_section(sheet, out):
    block = sheet.block
    return [
        "## Layout",
        "",
        f"![layout of {block.cell.name}]({relative(sheet.picture, out)})",
        "",
        f"The {block.noun}'s bounding box measures {number(sheet.area)} um2. The picture is drawn by "
        f"`make {block.picture_target}` from the committed layout, and {block.placement}.",
        "",
        run_words(sheet, sheet.source.run / "report.json"),
    ]


def comparison_section(sheet):
    lines = ["## Against the parallel reference", ""]
    if not sheet.block.compared:
        return lines + [f"`make reference` compares the parallel reference of Fig. 1(a) with {STACKED.name} "
                        f"alone, and the {STACKED.name} datasheet gives that comparison. The {sheet.block.noun} has "
                        "none of its own."]
    if sheet.comparison_text is None:
        return lines + [f"`{sheet.comparison}` is missing, so this datasheet holds no comparison with the parallel "
                        "reference. `make reference` writes it after `signoff run`."]
    if sheet.comparison_text is OLDER:
        return lines + [f"`{sheet.comparison}` is older than the run's report.json, so it comes from another job "
                        "and is left out. `make reference` writes it again after `signoff run`."]
    return lines + ["The stacked cell's supply current per uA of full scale over that of the parallel reference "
                    "of Fig. 1(a) on the same benches (Stacked cell against the parallel reference explains both), "
                    "and the reference's own rows on its schematic:",
                    "",
                    sheet.comparison_text,
                    "",
                    f"From `make reference` after the same run, `{sheet.comparison}`."]


def document(sheet, out, summaries):
    block = sheet.block
    transfer = transfer_section(sheet)
    if sheet.outputs is not None:
        transfer += ["", *outputs_section(sheet)]
    sections = [intro_section(sheet), pins_section(block), spec_section(sheet), transfer, margins_section(sheet),
                offset_section(sheet, summaries[OFFSET_ROW])]
    if sheet.common_mode is not None:
        sections.append(common_mode_section(sheet, summaries[COMMON_MODE_ROW]))
    sections += [bandwidth_section(sheet), gain_section(sheet), layout_section(sheet, out), comparison_section(sheet)]
    return "\n\n".join("\n".join(lines) for lines in sections) + "\n"


def generate(run, out, tree, comparison, cell=None):
    """The datasheet of the cell that the run is of, into out; cell, where given, must be that cell."""
    sheet = gather(run, tree, comparison, out, cell)
    summaries = draw(sheet, out / sheet.block.plots)
    write_atomic(out / sheet.block.document, document(sheet, out, summaries))
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write a cell's datasheet from one signoff run")
    parser.add_argument("--cell", choices=BLOCKS,
                        help="the cell of the run, which its report.json must name (default: the one it names)")
    parser.add_argument("--run", type=Path,
                        help=f"signoff run folder (default {SIGNOFF}/CELL, or {SIGNOFF / STACKED.name} without "
                             "--cell)")
    parser.add_argument("--out", type=Path, default=OUT,
                        help="folder of the datasheet, written as datasheet.md for the stacked cell and as "
                             "differential_datasheet.md for the differential block (default %(default)s)")
    parser.add_argument("--tree", type=Path, default=Path("."),
                        help="checkout whose commit made the run, hashed against its inputs (default %(default)s)")
    parser.add_argument("--comparison", type=Path,
                        help="comparison.md of the same job (default build/reference/comparison.md beside the run)")
    args = parser.parse_args(argv)
    run = args.run or SIGNOFF / (args.cell or STACKED.name)
    comparison = args.comparison or run.parent.parent / COMPARISON
    try:
        sheet = generate(run, args.out, args.tree, comparison, args.cell)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"dramul.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"dramul.datasheet: wrote {args.out / sheet.block.document} and {args.out / sheet.block.plots}/*.png",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
