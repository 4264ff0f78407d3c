"""`make sizes`: finds which rows bind, scores a fixed candidate list around them and writes the smallest cell."""

import argparse
import csv
import io
import math
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from dramul import sizing, spice
from dramul.output import write_atomic
from dramul.sizes import FINGER_COUNTS, FINGER_STEP, format_um
from dramul.sizing import ROWS, Candidate, SizingError

OUT = Path("build/sizing")

# search steps
REFERENCE_FINGER = 8.75
REFERENCE_FINGERS = 2
RATIOS = np.geomspace(0.6, 2.8, 40)
WIDTH_STEPS = (0.0, 0.025, 0.05, 0.075, 0.1)
BRACKET = 0.02
RATIO_STEPS = (0.0, 0.015)
SCALE_TEST = 2.0

# divider rules: its current within this share of the supply limit, and 3 sigma of vcm within this
# fraction of VDD from the segments' mismatch
DIVIDER_SHARE = 0.02
VCM_BUDGET = 0.005

# figures that each row holds, with the side of the limit they face
CHECKS = {
    "supply_current": (("supply_ua", "high"),),
    "triode_margin": (("triode_margin_mv", "low"),),
    "follower_margin": (("follower_margin_mv", "low"),),
    "linearity": (("linearity_pct", "high"),),
    "x_feedthrough": (("x_feedthrough_pct", "high"),),
    "y_feedthrough": (("y_feedthrough_pct", "high"),),
    "offset": (("offset_low_pct", "low"), ("offset_high_pct", "high")),
    "bandwidth": (("bandwidth_mhz", "low"),),
}


# rows with their guard bands

@dataclass(frozen=True)
class Check:
    row: str
    slack: float            # by how much the worst figure keeps inside its limit with its band
    figure: str
    value: float
    condition: object
    limit: float
    side: str               # "high" for a maximum, "low" for a minimum
    banded: float           # the figure moved towards its limit by the band

    @property
    def met(self):
        return self.slack >= 0


def check_row(prediction, limit, band):
    """The worst condition of one row, its figure taken with the band towards the limit."""
    allowed = [index for index, condition in enumerate(prediction.conditions) if condition.corner in limit.corners]
    worst = None
    for figure, side in CHECKS[limit.name]:
        values = prediction.figures[figure][allowed]
        amounts = np.array([band.amount(value) for value in values])
        banded = values + amounts if side == "high" else values - amounts
        bound = limit.high if side == "high" else limit.low
        slack = bound - banded if side == "high" else banded - bound
        index = int(np.argmin(slack))
        found = Check(limit.name, float(slack[index]), figure, float(values[index]),
                      prediction.conditions[allowed[index]], bound, side, float(banded[index]))
        if worst is None or found.slack < worst.slack:
            worst = found
    return worst


def check(prediction, limits, bands):
    return {name: check_row(prediction, limits.rows[name], bands[name]) for name in ROWS}


@dataclass
class Score:
    candidate: Candidate
    area: float
    checks: dict

    @property
    def feasible(self):
        return all(c.met for c in self.checks.values())

    @property
    def failed(self):
        return [name for name, c in self.checks.items() if not c.met]


# worker processes share the model by fork
_MODEL = None
_LIMITS = None
_BANDS = None


def _score(candidate):
    prediction = sizing.predict(_MODEL, candidate)
    return Score(candidate, prediction.area, check(prediction, _LIMITS, _BANDS))


def score_all(model, limits, bands, candidates, workers):
    global _MODEL, _LIMITS, _BANDS
    _MODEL, _LIMITS, _BANDS = model, limits, bands
    if workers <= 1 or len(candidates) < 2:
        return [_score(candidate) for candidate in candidates]
    chunk = max(1, math.ceil(len(candidates) / (4 * workers)))
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("fork")) as pool:
        return list(pool.map(_score, candidates, chunksize=chunk))


# choice

def order(score):
    """The fixed order of preference: least cell area (to 0.1 um2), then the most gate area, which lowers the
    offset at no cost in cell area, then the candidate's own key (lengths, finger counts, finger widths)."""
    return (round(score.area, 1), -round(score.candidate.gate_area, 2), score.candidate.key())


def choose(scores, limits):
    feasible = [score for score in scores if score.feasible]
    if feasible:
        return min(feasible, key=order)
    raise SizingError(blocked_message(scores, limits))


def blocked_message(scores, limits):
    counts = {name: sum(1 for score in scores if not score.checks[name].met) for name in ROWS}
    everyone = [name for name in ROWS if counts[name] == len(scores)]
    named = everyone or [max(ROWS, key=lambda name: counts[name])]
    parts = []
    for name in named:
        closest = max((score.checks[name] for score in scores if not score.checks[name].met), key=lambda c: c.slack)
        condition = closest.condition
        parts.append(f"{name} blocks {'every candidate' if name in everyone else f'{counts[name]} of them'} "
                     f"(closest: {closest.figure} {closest.value:.4g} at {condition.corner} {condition.vdd:g} V "
                     f"{condition.temp:g} C against {closest.limit:g} with its band)")
    return (f"{limits.path}: none of {len(scores)} candidates keeps every binding row inside its limit by its "
            f"guard band; " + "; ".join(parts))


# divider

def divider_segments(model, limits):
    """Least segments a string whose current and vcm error stay inside their budgets."""
    kit = model.kit
    supply_limit = limits.rows["supply_current"].high
    for segments in range(1, kit.divider_current.shape[2] + 1):
        current = sizing.divider_current(model, segments)
        vcm_error = 3 * math.sqrt(2) * kit.segment_sigma / (4 * math.sqrt(segments))
        if current.max() <= DIVIDER_SHARE * supply_limit * 1e-6 and vcm_error <= VCM_BUDGET:
            return segments
    raise SizingError(f"{kit.path}: no divider of up to {kit.divider_current.shape[2]} segments a string keeps "
                      f"its current within {100 * DIVIDER_SHARE:g} % of the supply limit and vcm within "
                      f"{100 * VCM_BUDGET:g} % of VDD")


# locating the binding rows

def on_grid(value, step=FINGER_STEP, up=False):
    count = value / step
    count = math.ceil(count - 1e-9) if up else math.floor(count + 1e-9)
    return round(count * step, 3)


def fitting_fingers(width, finger_range):
    """The least finger count that brings a width's fingers inside the tables' range."""
    for fingers in FINGER_COUNTS:
        if finger_range[0] <= width / fingers <= finger_range[1]:
            return fingers
    return None


def reference(model, triode_length, follower_length, ratio, scale, segments):
    """A continuous stand-in for the locating step. The finger widths are left off the grid there."""
    triode_width = REFERENCE_FINGER * REFERENCE_FINGERS * scale
    follower_width = ratio * triode_width * follower_length / triode_length
    finger_range = (model.finger_widths[0], model.finger_widths[-1])
    triode_fingers = fitting_fingers(triode_width, finger_range)
    follower_fingers = fitting_fingers(follower_width, finger_range)
    if triode_fingers is None or follower_fingers is None:
        return None
    return Candidate(triode_length, triode_width / triode_fingers, triode_fingers, follower_length,
                     follower_width / follower_fingers, follower_fingers, segments)


def slacks(model, limits, bands, candidate):
    prediction = sizing.predict(model, candidate)
    return {name: c.slack for name, c in check(prediction, limits, bands).items()}, prediction


@dataclass
class Located:
    scale_rows: dict        # row: exponent of its worst figure against the width scale
    ratio_rows: list
    ratio_bound: str        # row that ends the ratio's feasible range from above
    ratio_top: float        # largest feasible ratio at the middle lengths
    scale_bound: dict       # (triode L, follower L): row that sets the least width
    points: dict            # (triode L, follower L, fingers): (triode finger, largest follower finger)


def scale_exponents(model, limits, bands, triode_length, follower_length, ratio, segments):
    """How each row's worst figure moves when every width doubles, so the rows that set the scale are found."""
    base = reference(model, triode_length, follower_length, ratio, 1.0, segments)
    wide = reference(model, triode_length, follower_length, ratio, SCALE_TEST, segments)
    if base is None or wide is None:
        raise SizingError(f"the locating step has no finger count for ratio {ratio:.3g} at "
                          f"L = {triode_length:g} and {follower_length:g} um")
    first = check(sizing.predict(model, base), limits, bands)
    second = check(sizing.predict(model, wide), limits, bands)
    exponents = {}
    for name in ROWS:
        if first[name].figure == second[name].figure and first[name].value * second[name].value > 0:
            change = math.log(second[name].value / first[name].value) / math.log(SCALE_TEST)
            if abs(change) > 0.05:
                exponents[name] = change
    return exponents


def meets(model, limits, bands, rows, candidate):
    found, _ = slacks(model, limits, bands, candidate)
    return all(found[name] >= 0 for name in rows), found


def ratio_scan(model, limits, bands, rows, length, segments):
    """The ratio rows over the ratio at one length: the feasible range and the row that closes it above."""
    scan = []
    for ratio in RATIOS:
        candidate = reference(model, length, length, ratio, 1.0, segments)
        if candidate is not None:
            scan.append((float(ratio), *meets(model, limits, bands, rows, candidate)))
    good = [ratio for ratio, feasible, _ in scan if feasible]
    if not good:
        worst = min(rows, key=lambda name: max(found[name] for _, _, found in scan))
        raise SizingError(f"{limits.path}: no follower-to-triode ratio from {RATIOS[0]:.2f} to {RATIOS[-1]:.2f} "
                          f"keeps {worst} inside its limit by its guard band")
    top = max(good)
    above = [found for ratio, _, found in scan if ratio > top]
    bound = min(rows, key=lambda name: above[0][name]) if above else ""
    return min(good), top, bound


def largest_follower_finger(model, limits, bands, rows, triode_length, follower_length, fingers, triode_finger,
                            ratios, segments):
    """Largest follower finger on the grid that keeps the ratio rows. The search starts from the top of the
    ratio range found at the middle lengths, steps outwards until the rows change, then bisects the grid."""
    first = math.ceil(model.finger_widths[0] / FINGER_STEP - 1e-9)
    last = math.floor(model.finger_widths[-1] / FINGER_STEP + 1e-9)
    per_ratio = triode_finger * follower_length / triode_length / FINGER_STEP
    start = min(max(round(ratios[1] * per_ratio), first), last)
    floor = max(first, math.floor(ratios[0] * per_ratio * (1 - BRACKET)))

    def feasible(step):
        candidate = Candidate(triode_length, triode_finger, fingers, follower_length, round(step * FINGER_STEP, 3),
                              fingers, segments)
        return meets(model, limits, bands, rows, candidate)[0]

    stride = max(1, round(start * BRACKET))
    if feasible(start):
        low, high = start, start + stride
        while high <= last and feasible(high):
            low, high = high, high + stride
        if high > last:
            return round(low * FINGER_STEP, 3) if low == last or not feasible(last) else round(last * FINGER_STEP, 3)
    else:
        high, low = start, start - stride
        while low >= floor and not feasible(low):
            high, low = low, low - stride
        if low < floor:
            return None
    while high - low > 1:
        middle = (low + high) // 2
        if feasible(middle):
            low = middle
        else:
            high = middle
    return round(low * FINGER_STEP, 3)


def locate(model, limits, bands, segments):
    lengths = model.lengths
    middle = lengths[len(lengths) // 2]
    scale_rows = scale_exponents(model, limits, bands, middle, middle, 1.0, segments)
    ratio_rows = [name for name in ROWS if name not in scale_rows]
    bottom, top, bound = ratio_scan(model, limits, bands, ratio_rows, middle, segments)

    finger_range = (model.finger_widths[0], model.finger_widths[-1])
    points, scale_bound = {}, {}
    for triode_length in lengths:
        for follower_length in lengths:
            scale, row = least_scale(model, limits, bands, scale_rows, triode_length, follower_length, top, segments)
            scale_bound[(triode_length, follower_length)] = row or "no width"
            if scale is None:
                continue
            for fingers in FINGER_COUNTS:
                triode_finger = max(on_grid(REFERENCE_FINGER * REFERENCE_FINGERS * scale / fingers, up=True),
                                    on_grid(finger_range[0], up=True))
                if triode_finger > finger_range[1]:
                    continue
                follower_finger = largest_follower_finger(model, limits, bands, ratio_rows, triode_length,
                                                          follower_length, fingers, triode_finger, (bottom, top),
                                                          segments)
                if follower_finger is not None:
                    points[(triode_length, follower_length, fingers)] = (triode_finger, follower_finger)
    return Located(scale_rows, ratio_rows, bound, top, scale_bound, points)


def least_scale(model, limits, bands, rows, triode_length, follower_length, ratio, segments):
    """Least width scale k that the scale rows allow, each row's worst figure taken as value k^exponent,
    and the row that sets it."""
    base = reference(model, triode_length, follower_length, ratio, 1.0, segments)
    if base is None:
        return None, ""
    _, prediction = slacks(model, limits, bands, base)
    lower, upper, setting = 0.0, math.inf, ""
    for name, exponent in rows.items():
        worst = check_row(prediction, limits.rows[name], bands[name])
        if worst.banded == 0 or worst.limit / worst.banded <= 0:
            continue
        bound = (worst.limit / worst.banded) ** (1 / exponent)
        # a maximum of a positive figure, or a minimum of a negative one, caps value k^exponent
        capped = (worst.side == "high") == (worst.banded > 0)
        if capped == (exponent > 0):
            upper = min(upper, bound)
        elif bound > lower:
            lower, setting = bound, name
    if lower > upper:
        return None, ""
    return max(lower, 1e-3), setting


def candidates(model, located, segments):
    """The fixed list: at each located point a few triode fingers from the least width up, each with the
    follower finger at the largest ratio and a little below it, on the grid and inside the tables' range."""
    low, high = model.finger_widths[0], model.finger_widths[-1]
    found = []
    for (triode_length, follower_length, fingers), (triode_finger, follower_finger) in sorted(located.points.items()):
        for width_step in WIDTH_STEPS:
            finger = on_grid(triode_finger * (1 + width_step), up=True)
            for ratio_step in RATIO_STEPS:
                follower = on_grid(follower_finger * finger / triode_finger * (1 - ratio_step))
                if low <= finger <= high and low <= follower <= high:
                    found.append(Candidate(triode_length, finger, fingers, follower_length, follower, fingers,
                                           segments))
    return list(dict.fromkeys(found))


# output

def sizes_text(candidate, command="make sizes"):
    sizes = candidate.sizes()
    lines = [f"# Generated by `{command}` (dramul.search) from the device tables, signoff/stacked_multiplier.limits.toml "
             "and design/guard_bands.toml. Edit those, not this file.",
             "# Widths and lengths in um. A device of N fingers is drawn as N units of w/N, each in its own "
             "isolated p-well."]
    for device in sizes.devices.values():
        lines += ["", f"[device.{device.name}]", f'role = "{device.role}"', f"w = {format_um(device.w)}",
                  f"l = {format_um(device.l)}", f"fingers = {device.fingers}"]
    for resistor in sizes.resistors.values():
        lines += ["", f"[resistor.{resistor.name}]", f'role = "{resistor.role}"', f"w = {format_um(resistor.w)}",
                  f"l = {format_um(resistor.l)}"]
    return "\n".join(lines) + "\n"


PREDICTED = ("supply_ua", "divider_ua", "km_ua_per_v2", "full_scale_ua", "offset_full_scale_ua", "linearity_pct",
             "x_feedthrough_pct", "y_feedthrough_pct", "triode_margin_mv", "follower_margin_mv", "offset_mean_pct",
             "offset_sigma_pct", "offset_low_pct", "offset_high_pct", "bandwidth_mhz")


def prediction_csv(prediction):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "process", "res", "vdd_v", "temp_c", *PREDICTED, "area_um2"])
    for index, condition in enumerate(prediction.conditions):
        writer.writerow([condition.corner, condition.process, condition.res or "nominal", f"{condition.vdd:g}",
                         f"{condition.temp:g}", *(f"{prediction.figures[name][index]:.6g}" for name in PREDICTED),
                         f"{prediction.area:.1f}"])
    return stream.getvalue()


def candidates_csv(scores, chosen):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["triode_l", "triode_finger", "triode_fingers", "follower_l", "follower_finger",
                     "follower_fingers", "ratio", "area_um2", "feasible", "chosen", *(f"{name}_slack" for name in ROWS)])
    for score in sorted(scores, key=order):
        c = score.candidate
        writer.writerow([f"{c.triode_length:g}", format_um(c.triode_finger), c.triode_fingers, f"{c.follower_length:g}",
                         format_um(c.follower_finger), c.follower_fingers, f"{c.ratio:.4f}", f"{score.area:.1f}",
                         int(score.feasible), int(score is chosen),
                         *(f"{score.checks[name].slack:.4g}" for name in ROWS)])
    return stream.getvalue()


def summary(located, scores, chosen, segments):
    c = chosen.candidate
    bounds = sorted(set(located.scale_bound.values()) - {"no width"})
    lines = ["scale rows (exponent of the worst figure against width): "
             + ", ".join(f"{name} {exponent:+.2f}" for name, exponent in located.scale_rows.items())
             + f"; the least width is set by {', '.join(bounds) or 'none'}",
             f"ratio rows: {', '.join(located.ratio_rows)}; the ratio is bounded by {located.ratio_bound or 'none'} "
             f"at {located.ratio_top:.3f} at the middle lengths",
             f"{len(located.points)} located points (lengths and finger count)",
             f"divider: {segments} segments a string",
             f"{len(scores)} candidates, {sum(s.feasible for s in scores)} feasible",
             f"chosen: triode {format_um(c.triode_width)}/{format_um(c.triode_length)} um in {c.triode_fingers} "
             f"fingers, follower {format_um(c.follower_width)}/{format_um(c.follower_length)} um in "
             f"{c.follower_fingers} fingers, ratio {c.ratio:.3f}, area {chosen.area:.0f} um2"]
    for name, found in chosen.checks.items():
        condition = found.condition
        lines.append(f"  {name:16s} {found.figure} {found.value:.4g} at {condition.corner} {condition.vdd:g} V "
                     f"{condition.temp:g} C, limit {found.limit:g}, slack {found.slack:.4g} with its band")
    return lines


def run(out, limits_path, bands_path, tables_path, characterisation_path, workers):
    limits = sizing.load_limits(limits_path)
    bands = sizing.load_bands(bands_path)
    model = sizing.load_model(limits, tables_path, characterisation_path)
    segments = divider_segments(model, limits)
    located = locate(model, limits, bands, segments)
    if not located.points:
        raise SizingError(f"{limits.path}: no pair of table lengths has a ratio and a width scale that the rows allow")
    listed = candidates(model, located, segments)
    if not listed:
        raise SizingError(f"{limits.path}: the located point leaves no candidate with finger widths inside the tables")
    scores = score_all(model, limits, bands, listed, workers)
    chosen = choose(scores, limits)
    prediction = sizing.predict(model, chosen.candidate)

    out = Path(out)
    write_atomic(out / "sizes.toml", sizes_text(chosen.candidate))
    write_atomic(out / "prediction.csv", prediction_csv(prediction))
    write_atomic(out / "candidates.csv", candidates_csv(scores, chosen))
    return summary(located, scores, chosen, segments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.search")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--limits", default=str(sizing.LIMITS_PATH))
    parser.add_argument("--bands", default=str(sizing.BANDS_PATH))
    parser.add_argument("--tables", default=str(sizing.TABLES_PATH))
    parser.add_argument("--characterisation", default=str(sizing.CHARACTERISATION_PATH))
    parser.add_argument("--workers", type=int, default=None,
                        help="processes that score candidates (default DRAMUL_WORKERS or half the cores)")
    args = parser.parse_args(argv)
    workers = args.workers or spice.default_workers()

    start, cpu = time.monotonic(), time.process_time()
    try:
        lines = run(args.out, args.limits, args.bands, args.tables, args.characterisation, workers)
    except SizingError as error:
        print(f"dramul.search: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in lines:
        print(f"dramul.search: {line}")
    print(f"dramul.search: wrote {Path(args.out) / 'sizes.toml'}, {workers} workers, "
          f"{time.monotonic() - start:.1f} s wall, {time.process_time() - cpu + children.ru_utime + children.ru_stime:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
