"""`make verify-sizes` and `make differential-verify-sizes`: a cell's benches on its sized schematic through signoff,
against the sizer's figures.

Each round builds the cell's sizes, renders and netlists its schematic and benches, runs `signoff sim ... --schematic`
once a bench, and reads the figures from the spec/values.csv that signoff leaves. A band grows where the
schematic's figure falls outside the prediction by more than the band, and the next round sizes again. A binding
row that the sizer does not model is read on the schematic alone and has no band."""

import argparse
import csv
import dataclasses
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from dramul import limits as locked, search, sizing, spec_values
from dramul.output import read_text, write_atomic
from dramul.sizing import ROWS, SizingError
from dramul.spec_values import describe

OUT = Path("build/sizing")
ROUNDS = 3
GROWTH = 1.25               # a grown band covers the largest optimism seen, with a quarter to spare

# bench: the rows it measures, and its mismatch samples
BENCHES = {
    "transfer": (("supply_current", "linearity", "x_feedthrough", "y_feedthrough"), None),
    "region": (("triode_margin", "follower_margin"), None),
    "offset": (("offset",), 40),
    "bandwidth": (("bandwidth",), None),
}
DIFFERENTIAL_BENCHES = {
    **BENCHES,
    "transfer": (("supply_current", "linearity", "output_balance", "x_feedthrough", "y_feedthrough"), None),
}

# predicted column of each row, and the side of its limit
COLUMNS = {name: checks for name, checks in search.CHECKS.items()}
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


class VerifyError(Exception):
    pass


# what one check sizes, builds and simulates

@dataclass(frozen=True)
class Request:
    target: search.Target   # the cell, its sizer's prefix, limits and guard bands
    config: Path            # its signoff configuration
    sizes: Path             # the committed sizes that the sizer's output replaces
    sizes_goal: str
    build_goals: tuple      # make targets that render and netlist the schematic and benches
    command: str            # the make target of this check, for the report
    report_name: str
    benches: dict
    title: str
    header: str             # of the guard bands file, naming its limits file as {limits}

    @property
    def cell(self):
        return self.target.cell.name

    @property
    def limits(self):
        return self.target.limits

    @property
    def bands(self):
        return self.target.bands

    def prediction(self, out):
        return Path(out) / self.target.file("prediction.csv")

    def built_sizes(self, out):
        return Path(out) / self.target.file("sizes.toml")

    def report(self, out):
        return Path(out) / self.report_name

    def rounds(self, out):
        return Path(out) / self.target.file("verify")


STACKED_HEADER = """\
# Guard bands of the sizer, one a binding row of {limits}. A band is in the
# row's own unit (absolute) or a fraction of the predicted figure (relative), and moves the prediction towards
# the limit. `make verify-sizes` grows a band where the schematic's figure misses it, and records the round."""

DIFFERENTIAL_HEADER = """\
# Guard bands of the differential block's sizer, one a binding row of {limits},
# first copied from design/guard_bands.toml. A band is in the row's own unit (absolute) or a fraction of the
# predicted figure (relative), and moves the prediction towards the limit. Only the block's own sizing check
# grows these bands, because the stacked cell's and the reference's solves read design/guard_bands.toml."""

REQUESTS = {request.cell: request for request in (
    Request(search.SIZES_TARGET, Path("signoff/stacked_multiplier.toml"), Path("design/sizes.toml"), "sizes",
            ("schematics", "benches"), "make verify-sizes", "report.md", BENCHES, "Sizing check", STACKED_HEADER),
    Request(search.DIFFERENTIAL_TARGET, Path("signoff/differential_multiplier.toml"),
            Path("design/differential_sizes.toml"), "differential-sizes",
            ("differential-schematics", "differential-benches"), "make differential-verify-sizes",
            "differential_report.md", DIFFERENTIAL_BENCHES, "Sizing check of the differential block",
            DIFFERENTIAL_HEADER),
)}
STACKED = REQUESTS[search.SIZES_TARGET.cell.name]
DIFFERENTIAL = REQUESTS[search.DIFFERENTIAL_TARGET.cell.name]


# reading what signoff left

def condition_key(text, path):
    return spec_values.condition_key(text, path, VerifyError)


def read_values(path, rows=None):
    """Values of each row at each condition, as lists (the two ends of mean +/- 3 sigma for the offset)."""
    return spec_values.read_values(path, VerifyError, " (signoff sim leaves it)", rows)


def read_printed(folder, bench, name):
    """One printed figure of every run of a bench, from the post or command log of each run folder."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise VerifyError(f"{root}: no run folders of the {bench} bench")
    found = {}
    for run in sorted(root.iterdir()):
        match = re.match(r"^(?P<corner>.+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)(?P<rest>.*)$", run.name)
        if not match:
            continue
        logs = [run / log for log in ("post.log", "command.log") if (run / log).is_file()]
        if not logs:
            raise VerifyError(f"{run / 'post.log'}: file not found, nor a command.log beside it")
        for path in logs:
            for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
                figure = FIGURE_LINE.match(line)
                if figure and figure["name"] == name:
                    try:
                        value = float(figure["value"])
                    except ValueError:
                        raise VerifyError(f"{path}: line {number}: {name} = {figure['value']!r} is not a number"
                                          ) from None
                    key = (match["corner"], float(match["vdd"]), float(match["temp"]))
                    found.setdefault(key, []).append(value)
    if not found:
        raise VerifyError(f"{root}: no run printed {name}")
    return found


def read_prediction(path):
    text = read_text(path, VerifyError, " (make sizes writes it)")
    table = {}
    for entry in csv.DictReader(text.splitlines()):
        key = (entry["corner"], float(entry["vdd_v"]), float(entry["temp_c"]))
        table[key] = {name: float(value) for name, value in entry.items()
                      if name not in ("corner", "process", "res", "vdd_v", "temp_c")}
    if not table:
        raise VerifyError(f"{path}: no predicted figures")
    return table


def load_limits(request):
    """The sizer's binding rows, and after them in the file's order those it does not model. Every binding row
    of the limits file must be one that a bench of the request measures."""
    found = sizing.load_limits(request.limits)
    try:
        loaded = locked.load(request.limits)
    except locked.LimitsError as error:
        raise VerifyError(str(error)) from None
    binding = [name for name, row in loaded.rows.items() if not row.stretch]
    measured = {name for rows, _ in request.benches.values() for name in rows}
    unmeasured = [name for name in binding if name not in measured]
    if unmeasured:
        raise VerifyError(f"{request.limits}: no bench of the check measures {', '.join(unmeasured)}")
    every = tuple(corner.name for corner in found.corners)
    rows = {}
    figures = {}
    for name in binding:
        if name in found.rows:
            rows[name] = found.rows[name]
            continue
        row = loaded.rows[name]
        rows[name] = sizing.Limit(name, row.min, row.max, row.corners or every)
        figures[name] = row.figure.rpartition(".")[2]
    return dataclasses.replace(found, rows=rows), figures


# comparison

@dataclass
class Compared:
    row: str
    figure: str
    side: str
    points: list = field(default_factory=list)   # (condition, predicted, simulated), predicted None if unmodelled

    @property
    def predicted(self):
        return all(point[1] is not None for point in self.points)

    def worst(self, index):
        key = (lambda p: p[index]) if self.side == "low" else (lambda p: -p[index])
        return min(self.points, key=key)

    def optimism(self):
        """Largest amount by which the schematic is worse than the prediction, and where."""
        sign = 1 if self.side == "high" else -1
        return max(((sign * (simulated - predicted), condition, predicted, simulated)
                    for condition, predicted, simulated in self.points), key=lambda item: item[0])

    def error(self):
        return max(((abs(simulated - predicted), condition, predicted, simulated)
                    for condition, predicted, simulated in self.points), key=lambda item: item[0])


def offset_samples(values):
    return spec_values.offset_samples(values, VerifyError)


def compare(limits, prediction, values, figures=None):
    """Predicted against simulated figures of each row of the limits, in their order. figures gives the printed
    figure of each row that the sizer does not predict, and those rows carry None as their prediction."""
    figures = figures or {}
    compared = {}
    for name in limits.rows:
        if name not in values:
            continue
        if name in figures or name not in COLUMNS:
            limit = limits.rows[name]
            sides = [side for side, bound in (("low", limit.low), ("high", limit.high)) if bound is not None]
            for side in sides:
                entry = Compared(name, figures.get(name, name), side,
                                 [(key, None, samples[0]) for key, samples in values[name].items()])
                compared[(name, entry.figure if len(sides) == 1 else f"{entry.figure} {side}")] = entry
            continue
        if name == "offset":
            stats = offset_samples(values[name])
            for figure, side, index in (("offset_low_pct", "low", 2), ("offset_high_pct", "high", 3)):
                entry = Compared(name, figure, side)
                for key, row in stats.items():
                    if key not in prediction:
                        raise VerifyError(f"{name} at {key}: the prediction has no such condition")
                    entry.points.append((key, prediction[key][figure], row[index]))
                compared[(name, figure)] = entry
            continue
        for figure, side in COLUMNS[name]:
            entry = Compared(name, figure, side)
            for key, samples in values[name].items():
                if key not in prediction:
                    raise VerifyError(f"{name} at {key}: the prediction has no such condition")
                entry.points.append((key, prediction[key][figure], samples[0]))
            compared[(name, figure)] = entry
    return compared


def grown_bands(bands, compared, round_number, run):
    """Bands that the schematic's figures outran, each grown to cover them, with the round recorded."""
    grown = {}
    for (name, figure), entry in compared.items():
        if not entry.predicted:
            continue
        band = grown.get(name, bands[name])
        amount, condition, predicted, simulated = entry.optimism()
        if amount <= band.amount(predicted) + 1e-12:
            continue
        if band.kind == "relative":
            value = round(math.ceil(GROWTH * amount / abs(predicted) * 100) / 100, 2)
        else:
            value = round(math.ceil(GROWTH * amount * 10) / 10, 1)
        value = max(value, band.value)
        corner, vdd, temp = condition
        note = (f"round {round_number} ({run}): {figure} {simulated:.4g} on the schematic against {predicted:.4g} "
                f"predicted at {corner} {vdd:g} V {temp:g} C; {band.kind} {band.value:g} -> {value:g}")
        grown[name] = sizing.Band(name, band.kind, value, band.reason, band.history + (note,))
    return grown


def bands_text(bands, request=STACKED):
    lines = request.header.format(limits=Path(request.limits).as_posix()).splitlines()
    for name in ROWS:
        band = bands[name]
        lines += ["", f"[{name}]", f"{band.kind} = {band.value:g}", f'reason = "{band.reason}"']
        if band.history:
            lines.append("history = [")
            lines += [f'    "{note}",' for note in band.history]
            lines.append("]")
    return "\n".join(lines) + "\n"


# running

def run_command(command, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise VerifyError(f"{' '.join(command)} exited {result.returncode}; {log} ends:\n{tail}")


def configured_benches(config, benches=BENCHES):
    text = read_text(config, VerifyError)
    names = re.findall(r'^\s*name\s*=\s*"([^"]+)"', text, flags=re.MULTILINE)
    return [bench for bench in benches if bench in names]


def size_and_build(out, workers, log_folder, request=STACKED):
    """The sizer's make target, its output as the design's sizes, and the schematic and benches netlisted from
    it."""
    run_command(["make", "--no-print-directory", request.sizes_goal, f"WORKERS={workers}"], log_folder / "sizes.log")
    built = request.built_sizes(out)
    sizes = Path(request.sizes)
    if built.read_text() != (sizes.read_text() if sizes.exists() else ""):
        shutil.copyfile(built, sizes)
    run_command(["make", "--no-print-directory", *request.build_goals], log_folder / "build.log")


def simulate(benches, workers, folder, request=STACKED):
    values = {}
    for bench in benches:
        rows, samples = request.benches[bench]
        target = folder / bench
        command = ["signoff", "sim", "-j", str(workers), "--out", str(target), str(request.config), bench,
                   "--schematic"]
        if samples:
            command += ["--samples", str(samples)]
        run_command(command, folder / f"{bench}.log")
        found = read_values(target / "spec" / "values.csv", rows)
        for name in rows:
            if name not in found:
                raise VerifyError(f"{target / 'spec' / 'values.csv'}: no values of row {name}")
            values[name] = found[name]
    return values


def accuracy(prediction, values, folder, benches):
    """Largest model errors against the aims of the sizer: currents and Km, margins and offset sigma."""
    lines = []
    if "transfer" in benches:
        for name, figure, kind in (("supply current", "supply_current", "relative"),
                                   ("linearity", "linearity", "absolute")):
            points = [(key, prediction[key][search.CHECKS[figure][0][0]], samples[0])
                      for key, samples in values[figure].items()]
            lines.append(largest(name, points, kind))
        km = read_printed(folder / "transfer", "transfer", "km_ua_per_v2")
        lines.append(largest("Km", [(key, prediction[key]["km_ua_per_v2"], samples[0]) for key, samples in km.items()],
                             "relative"))
    if "region" in benches:
        for name, figure in (("triode margin", "triode_margin"), ("follower margin", "follower_margin")):
            points = [(key, prediction[key][f"{figure}_mv"], samples[0]) for key, samples in values[figure].items()]
            lines.append(largest(name, points, "absolute"))
    if "offset" in benches:
        stats = offset_samples(values["offset"])
        points = [(key, prediction[key]["offset_sigma_pct"], row[1]) for key, row in stats.items()]
        lines.append(largest("offset sigma", points, "factor"))
    return lines


def largest(name, points, kind):
    def size(point):
        _, predicted, simulated = point
        if kind == "relative":
            return abs(simulated / predicted - 1)
        if kind == "factor":
            return max(simulated / predicted, predicted / simulated)
        return abs(simulated - predicted)
    key, predicted, simulated = max(points, key=size)
    return name, kind, size((key, predicted, simulated)), key, predicted, simulated


# report

AIMS = {"supply current": 0.02, "Km": 0.02, "linearity": None, "triode margin": 10.0, "follower margin": 10.0,
        "offset sigma": 1.3}


def report(limits, bands, compared, model_errors, rounds, benches, missing, request=STACKED):
    lines = [f"# {request.title}", "",
             f"Written by `{request.command}`. Every figure below is the sizer's prediction against `signoff sim "
             "--schematic` on the sized cell, at every corner, supply and temperature of the row.", ""]
    lines += ["| round | run | bands grown |", "|---|---|---|"]
    for number, run, grown in rounds:
        lines.append(f"| {number} | {run} | {', '.join(grown) or 'none'} |")
    lines += ["", "| row | figure | limit | band | worst predicted | worst on the schematic | largest error | status |",
              "|---|---|---|---|---|---|---|---|"]
    unmodelled = []
    for (name, figure), entry in compared.items():
        limit = limits.rows[name]
        bound = limit.high if entry.side == "high" else limit.low
        simulated = entry.worst(2)
        met = all((p[2] <= bound) if entry.side == "high" else (p[2] >= bound) for p in entry.points)
        side = f"{'at most' if entry.side == 'high' else 'at least'} {bound:g}"
        status = "met" if met else "missed"
        if not entry.predicted:
            unmodelled.append(name)
            lines.append(f"| {name} | {entry.figure} | {side} | none | not modelled | "
                         f"{simulated[2]:.4g} at {describe(simulated[0])} | | {status} |")
            continue
        band = bands[name]
        predicted = entry.worst(1)
        error, condition, at_predicted, at_simulated = entry.error()
        lines.append(f"| {name} | {figure} | {side} | "
                     f"{band.kind} {band.value:g} | {predicted[1]:.4g} at {describe(predicted[0])} | "
                     f"{simulated[2]:.4g} at {describe(simulated[0])} | {error:.3g} at {describe(condition)} "
                     f"({at_predicted:.4g} against {at_simulated:.4g}) | {status} |")
    for name in missing:
        lines.append(f"| {name} | | | | | | | not run: its bench is not in {request.config} |")
    if unmodelled:
        lines += ["", f"The sizer has no predicted figure for {', '.join(sorted(set(unmodelled)))}. Its model gives "
                  "both outputs equal and opposite halves of the product, so the balance is 1 by construction. "
                  "The row is read on the schematic alone and never grows a band."]
    lines += ["", "## Model accuracy", "",
              "| figure | largest error | where | predicted | on the schematic | aim |", "|---|---|---|---|---|---|"]
    for name, kind, size, condition, predicted, simulated in model_errors:
        shown = {"relative": f"{100 * size:.2f} %", "absolute": f"{size:.3g}", "factor": f"x {size:.3f}"}[kind]
        aim = AIMS.get(name)
        aim_text = "" if aim is None else (f"{100 * aim:g} %" if kind == "relative" else
                                           (f"x {aim:g}" if kind == "factor" else f"{aim:g} mV"))
        lines.append(f"| {name} | {shown} | {describe(condition)} | {predicted:.4g} | {simulated:.4g} | {aim_text} |")
    return "\n".join(lines) + "\n"


def verify(out, workers, request=STACKED, rounds=ROUNDS):
    out = Path(out)
    benches = configured_benches(request.config, request.benches)
    missing = [row for bench, (rows, _) in request.benches.items() if bench not in benches for row in rows]
    written = request.report(out)
    history = []
    for number in range(1, rounds + 1):
        folder = request.rounds(out) / f"round{number}"
        if folder.exists():
            shutil.rmtree(folder)
        size_and_build(out, workers, folder, request)
        limits, figures = load_limits(request)
        bands = sizing.load_bands(request.bands)
        prediction = read_prediction(request.prediction(out))
        values = simulate(benches, workers, folder, request)
        compared = compare(limits, prediction, values, figures)
        grown = grown_bands(bands, compared, number, folder.as_posix())
        history.append((number, folder.as_posix(), sorted(grown)))
        if grown:
            bands = {**bands, **grown}
            write_atomic(request.bands, bands_text(bands, request))
            if number < rounds:
                continue
        errors = accuracy(prediction, values, folder, benches)
        write_atomic(written, report(limits, bands, compared, errors, history, benches, missing, request))
        if grown:
            raise VerifyError(f"bands still grew in round {rounds}: {', '.join(sorted(grown))}; see {written}")
        return written, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.verify")
    parser.add_argument("--cell", choices=sorted(REQUESTS), default=STACKED.cell,
                        help="the cell to size and simulate (default %(default)s)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=2, help="cores that signoff sim and the sizer use")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        path, missing = verify(args.out, args.workers, REQUESTS[args.cell])
    except (VerifyError, SizingError) as error:
        print(f"dramul.verify: {error}", file=sys.stderr)
        return 1
    print(f"dramul.verify: wrote {path} in {time.monotonic() - start:.0f} s")
    if missing:
        print(f"dramul.verify: rows not run, their benches are not configured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
