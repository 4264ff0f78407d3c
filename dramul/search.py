"""`make sizes` and `make reference-sizes`: for one cell of dramul.cell, finds which rows bind, scores a fixed
candidate list around them and writes the smallest cell that keeps every row. The stacked cell's search fails
where none does. The parallel reference is a comparison that gates nothing, so its search writes the candidate
that misses the fewest rows by the least, and lists what it misses."""

import argparse
import csv
import io
import math
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from dramul import sizing, spice
from dramul.cell import DIFFERENTIAL, REFERENCE, STACKED, Cell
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


# what the search sizes, and where it writes

@dataclass(frozen=True)
class Target:
    cell: Cell
    command: str            # the make target that writes it
    prefix: str             # of every file it writes in the output folder
    source: str             # what its sizes come from, for the header
    gating: bool            # an infeasible solve fails; otherwise the closest candidate is written with its misses
    limits: Path = sizing.LIMITS_PATH
    bands: Path = sizing.BANDS_PATH

    def file(self, name):
        return f"{self.prefix}{name}"


INPUTS = "the device tables, signoff/stacked_multiplier.limits.toml and design/guard_bands.toml"
DIFFERENTIAL_LIMITS = Path("signoff/differential_multiplier.limits.toml")
DIFFERENTIAL_BANDS = Path("design/differential_guard_bands.toml")
TARGETS = {target.cell.name: target for target in (
    Target(STACKED, "make sizes", "", INPUTS, True),
    Target(REFERENCE, "make reference-sizes", "reference_",
           "the device tables, signoff/stacked_multiplier.limits.toml, design/guard_bands.toml and the parallel "
           "reference of Fig. 1(a) in dramul/cell.py (REFERENCE)", False),
    # the block's own request: its limits and guard bands, which no other solve reads
    Target(DIFFERENTIAL, "make differential-sizes", "differential_",
           f"the device tables, {DIFFERENTIAL_LIMITS}, {DIFFERENTIAL_BANDS} and the block in dramul/cell.py "
           "(DIFFERENTIAL)", True, DIFFERENTIAL_LIMITS, DIFFERENTIAL_BANDS),
)}
SIZES_TARGET = TARGETS[STACKED.name]
REFERENCE_TARGET = TARGETS[REFERENCE.name]
DIFFERENTIAL_TARGET = TARGETS[DIFFERENTIAL.name]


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


def relative_miss(found):
    """How far a row's figure, with its band, lies past its limit, as a fraction of the limit (0 where it is met)."""
    shortfall = max(0.0, -found.slack)
    return shortfall / abs(found.limit) if found.limit else shortfall


def closeness(score):
    """Rows missed, then the largest relative miss among them: the less, the closer to keeping every row."""
    misses = [relative_miss(c) for c in score.checks.values() if not c.met]
    return len(misses), max(misses, default=0.0)


# worker processes share the model by fork
_MODEL = None
_LIMITS = None
_BANDS = None
_CELL = None


def _score(candidate):
    prediction = sizing.predict(_MODEL, candidate, _CELL)
    return Score(candidate, prediction.area, check(prediction, _LIMITS, _BANDS))


def score_all(model, limits, bands, candidates, workers, cell):
    global _MODEL, _LIMITS, _BANDS, _CELL
    _MODEL, _LIMITS, _BANDS, _CELL = model, limits, bands, cell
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


def choose(scores, limits, gating=True):
    """The first feasible candidate in the order of preference. Where none is feasible, a gating cell stops with
    the rows that block it, and any other takes the candidate that misses the fewest rows by the least."""
    feasible = [score for score in scores if score.feasible]
    if feasible:
        return min(feasible, key=order)
    if gating:
        raise SizingError(blocked_message(scores, limits))
    return min(scores, key=lambda score: (closeness(score), order(score)))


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


def slacks(model, limits, bands, candidate, cell):
    prediction = sizing.predict(model, candidate, cell)
    return {name: c.slack for name, c in check(prediction, limits, bands).items()}, prediction


@dataclass
class Located:
    scale_rows: dict        # row: exponent of its worst figure against the width scale
    ratio_rows: list
    ratio_bound: str        # row that ends the ratio's feasible range from above
    ratio_top: float        # largest feasible ratio at the middle lengths
    scale_bound: dict       # (triode L, follower L): row that sets the least width
    points: dict            # (triode L, follower L, fingers): (triode finger, largest follower finger)
    capped: dict = field(default_factory=dict)  # (triode L, follower L): capping row, where the width sits at its cap
    unkept: list = field(default_factory=list)  # ratio rows that no ratio keeps, left out of locating


def scale_exponents(model, limits, bands, triode_length, follower_length, ratio, segments, cell):
    """How each row's worst figure moves when every width doubles, so the rows that set the scale are found."""
    base = reference(model, triode_length, follower_length, ratio, 1.0, segments)
    wide = reference(model, triode_length, follower_length, ratio, SCALE_TEST, segments)
    if base is None or wide is None:
        raise SizingError(f"the locating step has no finger count for ratio {ratio:.3g} at "
                          f"L = {triode_length:g} and {follower_length:g} um")
    first = check(sizing.predict(model, base, cell), limits, bands)
    second = check(sizing.predict(model, wide, cell), limits, bands)
    exponents = {}
    for name in ROWS:
        if first[name].figure == second[name].figure and first[name].value * second[name].value > 0:
            change = math.log(second[name].value / first[name].value) / math.log(SCALE_TEST)
            if abs(change) > 0.05:
                exponents[name] = change
    return exponents


def meets(model, limits, bands, rows, candidate, cell):
    found, _ = slacks(model, limits, bands, candidate, cell)
    return all(found[name] >= 0 for name in rows), found


def limit_size(limits, name):
    row = limits.rows[name]
    return abs(row.high if row.high is not None else row.low)


def ratio_scan(model, limits, bands, rows, length, segments, cell, closest=False):
    """The ratio rows over the ratio at one length: the feasible range, the row that closes it above and the
    rows that the range keeps. Where no ratio keeps every ratio row, closest keeps the rows that the ratio
    missing the fewest by the least keeps, and leaves the others to be missed."""
    scan = []
    for ratio in RATIOS:
        candidate = reference(model, length, length, ratio, 1.0, segments)
        if candidate is not None:
            scan.append((float(ratio), *meets(model, limits, bands, rows, candidate, cell)))
    good = [ratio for ratio, feasible, _ in scan if feasible]
    kept = list(rows)
    if not good and closest and scan:
        def misses(found):
            shortfalls = [-found[name] / limit_size(limits, name) for name in rows if found[name] < 0]
            return len(shortfalls), max(shortfalls)
        _, _, best = min(scan, key=lambda entry: misses(entry[2]))
        kept = [name for name in rows if best[name] >= 0]
        good = [ratio for ratio, _, found in scan if all(found[name] >= 0 for name in kept)]
    if not good:
        worst = min(rows, key=lambda name: max(found[name] for _, _, found in scan))
        raise SizingError(f"{limits.path}: no follower-to-triode ratio from {RATIOS[0]:.2f} to {RATIOS[-1]:.2f} "
                          f"keeps {worst} inside its limit by its guard band")
    top = max(good)
    above = [found for ratio, _, found in scan if ratio > top]
    bound = min(kept, key=lambda name: above[0][name]) if above else ""
    return min(good), top, bound, kept


def largest_follower_finger(model, limits, bands, rows, triode_length, follower_length, fingers, triode_finger,
                            ratios, segments, cell):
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
        return meets(model, limits, bands, rows, candidate, cell)[0]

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


def locate(model, limits, bands, segments, cell, closest=False):
    """The scale rows, the ratio rows and a point (finger widths) for each pair of lengths and finger count.
    With closest, a pair whose scale rows conflict keeps a point at the end of the conflict that misses less."""
    lengths = model.lengths
    middle = lengths[len(lengths) // 2]
    scale_rows = scale_exponents(model, limits, bands, middle, middle, 1.0, segments, cell)
    ratio_rows = [name for name in ROWS if name not in scale_rows]
    bottom, top, bound, kept = ratio_scan(model, limits, bands, ratio_rows, middle, segments, cell, closest)

    finger_range = (model.finger_widths[0], model.finger_widths[-1])
    points, scale_bound, capped = {}, {}, {}
    for triode_length in lengths:
        for follower_length in lengths:
            scale, row, cap = least_scale(model, limits, bands, scale_rows, triode_length, follower_length, top,
                                          segments, cell, closest)
            scale_bound[(triode_length, follower_length)] = row or "no width"
            if scale is None:
                continue
            if cap:
                capped[(triode_length, follower_length)] = row
            for fingers in FINGER_COUNTS:
                # at a cap the finger rounds down, so that it stays inside the capping rows
                triode_finger = max(on_grid(REFERENCE_FINGER * REFERENCE_FINGERS * scale / fingers, up=not cap),
                                    on_grid(finger_range[0], up=True))
                if triode_finger > finger_range[1]:
                    continue
                follower_finger = largest_follower_finger(model, limits, bands, kept, triode_length,
                                                          follower_length, fingers, triode_finger, (bottom, top),
                                                          segments, cell)
                if follower_finger is not None:
                    points[(triode_length, follower_length, fingers)] = (triode_finger, follower_finger)
    return Located(scale_rows, ratio_rows, bound, top, scale_bound, points, capped,
                   [name for name in ratio_rows if name not in kept])


def least_scale(model, limits, bands, rows, triode_length, follower_length, ratio, segments, cell, closest=False):
    """Least width scale k that the scale rows allow, each row's worst figure taken as value k^exponent,
    and the row that sets it. Where the rows conflict (the least scale that some need is above the largest that
    others allow) there is none, unless closest is asked: then the scale is the end of the conflict that misses
    fewer rows by less, and the third value says whether it is the cap (the largest scale that the capping rows
    allow) rather than the least scale."""
    base = reference(model, triode_length, follower_length, ratio, 1.0, segments)
    if base is None:
        return None, "", False
    _, prediction = slacks(model, limits, bands, base, cell)
    lower, upper, setting = 0.0, math.inf, ""
    floors, caps = {}, {}   # row: (scale at its limit, exponent)
    for name, exponent in rows.items():
        worst = check_row(prediction, limits.rows[name], bands[name])
        if worst.banded == 0 or worst.limit / worst.banded <= 0:
            continue
        bound = (worst.limit / worst.banded) ** (1 / exponent)
        # a maximum of a positive figure, or a minimum of a negative one, caps value k^exponent
        capped = (worst.side == "high") == (worst.banded > 0)
        if capped == (exponent > 0):
            upper = min(upper, bound)
            caps[name] = (bound, exponent)
        else:
            floors[name] = (bound, exponent)
            if bound > lower:
                lower, setting = bound, name
    if lower > upper:
        if not closest:
            return None, "", False
        # at the cap the floor rows above it miss, at the least scale the caps below it
        at_cap = power_law_misses(floors, upper, lambda bound: bound > upper)
        at_floor = power_law_misses(caps, lower, lambda bound: bound < lower)
        if at_cap <= at_floor:
            return max(upper, 1e-3), min(caps, key=lambda name: caps[name][0]), True
    return max(lower, 1e-3), setting, False


def power_law_misses(bounds, scale, misses):
    """How many of the rows miss at a width scale and the largest relative miss, each row's figure over its
    limit being (scale / the scale at its limit)^exponent."""
    found = [abs((scale / bound) ** exponent - 1) for bound, exponent in bounds.values() if misses(bound)]
    return len(found), max(found, default=0.0)


def candidates(model, located, segments):
    """The fixed list: at each located point a few triode fingers from the least width up (down from a cap), each
    with the follower finger at the largest ratio and a little below it, on the grid and inside the tables' range."""
    low, high = model.finger_widths[0], model.finger_widths[-1]
    found = []
    for (triode_length, follower_length, fingers), (triode_finger, follower_finger) in sorted(located.points.items()):
        direction = -1 if (triode_length, follower_length) in located.capped else 1
        for width_step in WIDTH_STEPS:
            finger = on_grid(triode_finger * (1 + direction * width_step), up=direction > 0)
            for ratio_step in RATIO_STEPS:
                follower = on_grid(follower_finger * finger / triode_finger * (1 - ratio_step))
                if low <= finger <= high and low <= follower <= high:
                    found.append(Candidate(triode_length, finger, fingers, follower_length, follower, fingers,
                                           segments))
    return list(dict.fromkeys(found))


# output

def sizes_text(candidate, target=SIZES_TARGET, missed=()):
    """The sizes file. A target that gates nothing names in its header the rows its sizes miss."""
    sizes = candidate.sizes(cell=target.cell)
    lines = [f"# Generated by `{target.command}` (dramul.search) from {target.source}. Edit those, not this file."]
    if not target.gating:
        lines.append(f"# {target.cell.name} is sized for comparison and gates nothing. "
                     + (f"No candidate keeps every binding row with its guard band, and these sizes miss the fewest "
                        f"by the least: {', '.join(missed)}. The figures are in build/sizing/{target.file('misses.csv')}."
                        if missed else "They keep every binding row with its guard band."))
    lines.append("# Widths and lengths in um. A device of N fingers is drawn as N units of w/N, each in its own "
                 "isolated p-well.")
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


def closest_on_row(scores, name):
    """The candidate that comes closest to the row's limit, or keeps it by the most: the greatest slack, and of
    equal slacks the first in the order of preference."""
    return min(scores, key=lambda score: (-score.checks[name].slack, order(score)))


def described(condition):
    return f"{condition.corner} {condition.vdd:g} V {condition.temp:g} C"


MISSES_COLUMNS = ("row", "figure", "value", "banded", "limit", "slack", "miss_pct_of_limit", "corner", "vdd_v",
                  "temp_c", "closest_value", "closest_slack", "closest_corner", "closest_vdd_v", "closest_temp_c",
                  "closest_triode", "closest_follower", "closest_misses")


def misses_csv(scores, chosen):
    """Each row that the chosen sizes miss: the worst figure there, with its band, and the closest any candidate
    of the list came to that row's limit, with the sizes of that candidate and the rows it misses instead."""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(MISSES_COLUMNS)
    for name in chosen.failed:
        found = chosen.checks[name]
        best = closest_on_row(scores, name)
        other = best.checks[name]
        c = best.candidate
        writer.writerow([name, found.figure, f"{found.value:.4g}", f"{found.banded:.4g}", f"{found.limit:g}",
                         f"{found.slack:.4g}", f"{100 * relative_miss(found):.3g}", found.condition.corner,
                         f"{found.condition.vdd:g}", f"{found.condition.temp:g}", f"{other.value:.4g}",
                         f"{other.slack:.4g}", other.condition.corner, f"{other.condition.vdd:g}",
                         f"{other.condition.temp:g}",
                         f"{format_um(c.triode_width)}/{format_um(c.triode_length)} x{c.triode_fingers}",
                         f"{format_um(c.follower_width)}/{format_um(c.follower_length)} x{c.follower_fingers}",
                         " ".join(best.failed) or "none"])
    return stream.getvalue()


def misses_lines(scores, chosen):
    lines = []
    for name in chosen.failed:
        found = chosen.checks[name]
        best = closest_on_row(scores, name)
        other = best.checks[name]
        lines.append(f"MISSES {name}: {found.figure} {found.value:.4g} at {described(found.condition)}, "
                     f"{found.banded:.4g} with its band against {found.limit:g} ({100 * relative_miss(found):.3g} % "
                     f"of the limit past it); the closest any candidate came is {other.value:.4g} at "
                     f"{described(other.condition)}, which misses {', '.join(best.failed) or 'nothing'}")
    return lines


def summary(located, scores, chosen, segments, target=SIZES_TARGET):
    c = chosen.candidate
    bounds = sorted({row for pair, row in located.scale_bound.items() if pair not in located.capped} - {"no width"})
    routes = sizing.routes(target.cell)
    lines = [f"cell {target.cell.name}: {len(routes)} branches, "
             + ", ".join(f"{r.triode}-{r.follower} into {r.output} through its {r.through}" for r in routes)
             + f"; the supply carries {', '.join(r.triode for r in routes if r.supplied)}",
             "scale rows (exponent of the worst figure against width): "
             + ", ".join(f"{name} {exponent:+.2f}" for name, exponent in located.scale_rows.items())
             + f"; the least width is set by {', '.join(bounds) or 'none'}"
             + (f"; at {len(located.capped)} pairs of lengths the scale rows conflict and the width sits at the cap "
                f"of {', '.join(sorted(set(located.capped.values())))}" if located.capped else ""),
             f"ratio rows: {', '.join(located.ratio_rows)}; the ratio is bounded by {located.ratio_bound or 'none'} "
             f"at {located.ratio_top:.3f} at the middle lengths"
             + (f"; no ratio keeps {', '.join(located.unkept)}, which the locating step leaves out" if located.unkept
                else ""),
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
    if not target.gating:
        lines += misses_lines(scores, chosen) or ["misses no row"]
    return lines


def same_devices(cell, candidate):
    """The sizes file names each device of the cell with its role."""
    written = {(d.name, d.role) for d in candidate.sizes(cell=cell).devices.values()}
    expected = {(d.name, d.role) for d in cell.transistors}
    if written != expected:
        raise SizingError(f"{cell.name}: its devices {sorted(expected)} are not the sizes file's {sorted(written)}")


def run(out, limits_path, bands_path, tables_path, characterisation_path, workers, target=SIZES_TARGET):
    limits = sizing.load_limits(limits_path)
    bands = sizing.load_bands(bands_path)
    cell = target.cell
    sizing.routes(cell)
    model = sizing.load_model(limits, tables_path, characterisation_path)
    segments = divider_segments(model, limits)
    located = locate(model, limits, bands, segments, cell, closest=not target.gating)
    if not located.points:
        raise SizingError(f"{limits.path}: no pair of table lengths has a ratio and a width scale that the rows allow")
    listed = candidates(model, located, segments)
    if not listed:
        raise SizingError(f"{limits.path}: the located point leaves no candidate with finger widths inside the tables")
    scores = score_all(model, limits, bands, listed, workers, cell)
    chosen = choose(scores, limits, target.gating)
    same_devices(cell, chosen.candidate)
    prediction = sizing.predict(model, chosen.candidate, cell)

    out = Path(out)
    write_atomic(out / target.file("sizes.toml"), sizes_text(chosen.candidate, target, chosen.failed))
    write_atomic(out / target.file("prediction.csv"), prediction_csv(prediction))
    write_atomic(out / target.file("candidates.csv"), candidates_csv(scores, chosen))
    if not target.gating:
        write_atomic(out / target.file("misses.csv"), misses_csv(scores, chosen))
    return summary(located, scores, chosen, segments, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.search")
    parser.add_argument("--cell", choices=sorted(TARGETS), default=STACKED.name,
                        help="the cell of dramul.cell to size (default %(default)s)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--limits", help="locked limits file (default the cell's own)")
    parser.add_argument("--bands", help="guard bands (default the cell's own)")
    parser.add_argument("--tables", default=str(sizing.TABLES_PATH))
    parser.add_argument("--characterisation", default=str(sizing.CHARACTERISATION_PATH))
    parser.add_argument("--workers", type=int, default=None,
                        help="processes that score candidates (default DRAMUL_WORKERS or half the cores)")
    args = parser.parse_args(argv)
    workers = args.workers or spice.default_workers()
    target = TARGETS[args.cell]

    start, cpu = time.monotonic(), time.process_time()
    try:
        lines = run(args.out, args.limits or target.limits, args.bands or target.bands, args.tables,
                    args.characterisation, workers, target)
    except SizingError as error:
        print(f"dramul.search: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in lines:
        print(f"dramul.search: {line}")
    print(f"dramul.search: wrote {Path(args.out) / target.file('sizes.toml')}, {workers} workers, "
          f"{time.monotonic() - start:.1f} s wall, {time.process_time() - cpu + children.ru_utime + children.ru_stime:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
