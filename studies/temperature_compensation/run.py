#!/usr/bin/env python3
"""Km over temperature: its factors on the device tables, and the compensation schemes through signoff sim."""

import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import model  # noqa: E402
import schemes  # noqa: E402
from dramul import limits, placement, sizing, spec_values, study  # noqa: E402
from dramul.output import write_atomic  # noqa: E402

TOP = HERE.parents[1]
STUDY = HERE.relative_to(TOP)
JOBS = int(os.environ.get("DRAMUL_WORKERS", "2"))
LIMITS = limits.load(TOP / limits.DEFAULT_PATH)
ROW = "k_temperature_ratio"
BOUND = LIMITS.maximum(ROW)
BINDING = tuple(name for name, row in LIMITS.rows.items()
                if not row.stretch and not row.figure.startswith(f"{model.STACKED.name}."))
STRETCH = ("x_feedthrough_mismatch", "y_feedthrough_mismatch")
TEMPERATURES = LIMITS.temperatures
RUNS = schemes.BUILD / "runs"
BENCHES = " ".join(schemes.BENCHES)

# follower sweep of the shifted schemes: every table length, fingers 0.5 um apart
SHIFT_FOLLOWER_FINGERS = np.round(np.arange(6.0, 12.5 + 1e-9, 0.5), 3)

# The tempco bench and the transfer bench run the same cell at each temperature, so their Km must agree. A shift
# that failed to follow the run's temperature would part them by tens of percent.
GAIN_AGREEMENT = 0.002

# blocks a scheme adds, with their supply current; neither block is designed or simulated here
SHIFT_BLOCK = ("y common-mode generator", 10.0)
LOAD_BLOCK = ("VDD/2 reference buffer", 20.0)


class StudyError(Exception):
    pass


@dataclass
class Scheme:
    name: str
    title: str
    config: str
    prefix: str = ""
    block: tuple = ("none", 0.0)
    area_um2: float = 0.0
    area_note: str = ""
    predicted: dict = field(default_factory=dict)   # (corner, vdd): k_ratio on the tables
    seconds: float = 0.0
    code: int | None = None
    values: dict = field(default_factory=dict)      # row: [(where, value)]
    gains: dict = field(default_factory=dict)       # (corner, vdd): Km at each temperature, tempco bench

    @property
    def out(self):
        return f"{RUNS}/{self.name}"

    @property
    def command(self):
        return f"signoff sim {self.config} {BENCHES} --schematic -j {JOBS} --out {self.out}"


@dataclass
class ShiftDesign:
    candidate: object
    found: list             # model.Shifted, one a supply or one for every supply
    volts: object           # schemes.Shift
    predicted: dict


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=TOP, text=True, capture_output=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=TOP, text=True,
                             capture_output=True, check=True).stdout.splitlines()
    return head, tuple(sorted(line[3:] for line in changed if line.strip()))


# table model

def analysis(setting, base):
    found = model.factors(setting.model, base)
    ratios = {name: model.temperature_ratios(setting.conditions, found[name], TEMPERATURES)
              for name in ("kn", "a", "c", "km")}
    return found, ratios


def predicted_ratios(setting, chosen, shift=0):
    prediction = sizing.predict(setting.model, chosen, model.STACKED, shift=shift)
    return model.k_ratio(setting.conditions, prediction.figures, TEMPERATURES)


def own_netlist(chosen, folder):
    sizes = schemes.sizes_file(chosen, TOP / folder / "sizes.toml")
    schemes.netlist_cell(sizes, folder)


def ratio_scheme(setting, base):
    sweep = model.ratio_sweep(setting, base)
    chosen = model.least_ratio(sweep)
    own_netlist(chosen.candidate, schemes.BUILD / "ratio")
    return sweep, chosen, predicted_ratios(setting, chosen.candidate)


def shift_design(setting, chosen, folder, together=False):
    found = model.shift_search(setting, model.shift_predictions(setting, chosen), together)
    step = setting.model.step
    volts = schemes.Shift(TEMPERATURES, {vdd: tuple(step * s for s in entry.shifts)
                                         for entry in found for vdd in entry.supplies})
    schemes.write_benches(folder, lambda lines: schemes.shifted(lines, volts))
    return ShiftDesign(chosen, found, volts, predicted_ratios(setting, chosen, model.shift_plan(setting, found)))


def shift_follower(setting, base, together=False):
    """The follower of a coarse sweep whose best shifts give the least worst k_ratio over every supply."""
    best = None
    for length in setting.model.lengths:
        for finger in SHIFT_FOLLOWER_FINGERS:
            trial = replace(base, follower_length=float(length), follower_finger=float(finger))
            try:
                found = model.shift_search(setting, model.shift_predictions(setting, trial), together)
            except (model.ModelError, sizing.SizingError):
                continue
            value = max(entry.worst for entry in found)
            if best is None or value < best[0]:
                best = (value, trial)
    if best is None:
        raise StudyError("no follower of the coarse sweep has shifts that keep every row")
    return best[1]


def load_area(base, devices=model.LOAD_DEVICES):
    """The load's units drawn as the cell's triode units, each in its own hole of the n-well mesh (1 um walls)."""
    outline = placement.unit_outline(base.triode_finger, base.triode_length)
    return devices * base.triode_fingers * (2 * outline.half_width + 1.0) * (2 * outline.half_height + 1.0)


# runs

def simulate(scheme):
    (TOP / RUNS).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(shlex.split(scheme.command), cwd=TOP, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    scheme.seconds = time.monotonic() - start
    scheme.code = result.returncode
    (HERE / "runs").mkdir(exist_ok=True)
    (HERE / "runs" / f"{scheme.name}.log").write_text(f"$ {scheme.command}\n{result.stdout}exit {result.returncode}, "
                                                      f"{scheme.seconds:.1f} s\n")
    read_run(scheme)


def read_run(scheme):
    # signoff sim reports the locked rows of another cell as not measured, so its exit status can't judge a run
    path = TOP / scheme.out / "spec/values.csv"
    wanted = {scheme.prefix + name for name in (*BINDING, *STRETCH, ROW, "km", "full_scale")}
    for line in spec_values.read_lines(path, StudyError, " (signoff sim left none)", wanted):
        scheme.values.setdefault(line.row.removeprefix(scheme.prefix), []).append((line.where, line.value))
    for name in (*BINDING, *STRETCH, ROW, "km", "full_scale"):
        if name not in scheme.values:
            raise StudyError(f"{path}: no value of {scheme.prefix}{name}")
    points = len(LIMITS.corners) * len(LIMITS.supplies)
    if len(scheme.values[ROW]) != points:
        raise StudyError(f"{path}: {len(scheme.values[ROW])} values of {ROW}, where {points} points run")
    scheme.gains = tempco_gains(scheme)
    gain_agreement(scheme)


GAIN = re.compile(r"^km_(m?\d+)c_ua_per_v2 = (\S+)$")


def tempco_gains(scheme):
    """Km at each temperature of every tempco run, from its post.log."""
    gains = {}
    for folder in sorted((TOP / scheme.out / "spec/tempco").glob("*_vdd_*")):
        corner, vdd = folder.name.rsplit("_vdd_", 1)
        found = {}
        for line in (folder / "post.log").read_text().splitlines():
            match = GAIN.match(line.strip())
            if match:
                found[match[1]] = float(match[2])
        labels = [f"m{-t:g}" if t < 0 else f"{t:g}" for t in TEMPERATURES]
        if sorted(found) != sorted(labels):
            raise StudyError(f"{folder / 'post.log'}: Km at {', '.join(found) or 'no temperature'}")
        gains[(corner, float(vdd))] = tuple(found[label] for label in labels)
    if len(gains) != len(LIMITS.corners) * len(LIMITS.supplies):
        raise StudyError(f"{TOP / scheme.out}: {len(gains)} tempco runs")
    return gains


def gain_agreement(scheme):
    """The largest part by which the tempco bench's Km differs from the transfer bench's at the same point."""
    transfer = {spec_values.condition_key(where, scheme.out, StudyError): value for where, value in scheme.values["km"]}
    worst = 0.0
    for (corner, vdd), gains in scheme.gains.items():
        for temp, gain in zip(TEMPERATURES, gains):
            worst = max(worst, abs(gain / transfer[(corner, vdd, temp)] - 1))
    if worst > GAIN_AGREEMENT:
        raise StudyError(f"{scheme.name}: the tempco and transfer benches differ in Km by {100 * worst:.2f} %")
    return worst


# report

def place(where):
    return where.replace(" temp=", ", ").replace(" vdd=", ", ").split(", 3sigma")[0]


def row_worst(scheme, name):
    """The worst value of a row as text, where it falls and whether it keeps the limit."""
    row = LIMITS.rows[name]
    values = scheme.values[name]
    if row.min is not None and row.max is not None:
        low = min(values, key=lambda item: item[1])
        high = max(values, key=lambda item: item[1])
        return (f"{low[1]:+.2f} / {high[1]:+.2f}", f"{place(low[0])} / {place(high[0])}",
                low[1] >= row.min and high[1] <= row.max)
    pick = max if row.max is not None else min
    where, value = pick(values, key=lambda item: item[1])
    kept = value <= row.max if row.max is not None else value >= row.min
    return number(value), place(where), kept


def keeps_every_row(scheme):
    return all(row_worst(scheme, name)[2] for name in BINDING)


def number(value):
    size = abs(value)
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 1:
        return f"{value:.3f}"
    return f"{value:.3g}"


LIMIT_UNITS = {"supply_current": "uA", "triode_margin": "mV", "follower_margin": "mV", "linearity": "%",
               "x_feedthrough": "%", "y_feedthrough": "%", "offset": "%", "bandwidth": "MHz",
               "x_feedthrough_mismatch": "%", "y_feedthrough_mismatch": "%"}


def limit_text(name):
    row = LIMITS.rows[name]
    unit = f" {LIMIT_UNITS.get(name, '')}".rstrip()
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}{unit}"
    return f"at most {row.max:g}{unit}" if row.max is not None else f"at least {row.min:g}{unit}"


def ratio_where(scheme):
    where, value = max(scheme.values[ROW], key=lambda item: item[1])
    return value, where


def predicted_worst(predicted):
    value, (corner, vdd) = model.worst(predicted)
    return f"{value:.3f} at {corner}, {vdd:g} V"


def temperature_heads(label):
    return " | ".join(f"{label} {t:g} C" for t in TEMPERATURES)


def factor_tables(setting, found, ratios, baseline):
    """Kn, A and Km at every corner, supply and temperature, and each one's ratio from cold to hot."""
    points = {name: model.by_point(setting.conditions, found[name]) for name in ("kn", "a", "km")}
    lines = [f"| corner | supply (V) | {temperature_heads('Kn (uA/V2),')} | {temperature_heads('A,')} | "
             f"{temperature_heads('Km tables (uA/V2),')} | {temperature_heads('Km schematic (uA/V2),')} |",
             "|---|---|" + "---|" * (4 * len(TEMPERATURES))]
    for corner, vdd in ratios["km"]:
        cells = [f"{1e6 * points['kn'][(corner, vdd, t)]:.1f}" for t in TEMPERATURES]
        cells += [f"{points['a'][(corner, vdd, t)]:.4f}" for t in TEMPERATURES]
        cells += [f"{1e6 * points['km'][(corner, vdd, t)]:.1f}" for t in TEMPERATURES]
        cells += [f"{gain:.1f}" for gain in baseline.gains[(corner, vdd)]]
        lines.append(f"| {corner} | {vdd:g} | " + " | ".join(cells) + " |")

    simulated = {}
    for where, value in baseline.values[ROW]:
        corner, vdd = where.split(" vdd=")
        simulated[(corner, float(vdd))] = value
    lines += ["", "| corner | supply (V) | Kn(-40) / Kn(125) | A(-40) / A(125) | c(-40) / c(125) | "
              "Km(-40) / Km(125), tables | k_ratio, schematic |", "|---|---|---|---|---|---|---|"]
    for key in ratios["km"]:
        lines.append(f"| {key[0]} | {key[1]:g} | {ratios['kn'][key]:.3f} | {ratios['a'][key]:.4f} | "
                     f"{ratios['c'][key]:.4f} | {ratios['km'][key]:.3f} | {simulated[key]:.4f} |")
    return lines


def row_table(runs):
    lines = ["| row | limit | " + " | ".join(f"{s.name} | where" for s in runs) + " |",
             "|---|---|" + "---|---|" * len(runs)]
    for name in (ROW, *BINDING, *STRETCH):
        cells = []
        for scheme in runs:
            if name == ROW:
                value, where = ratio_where(scheme)
                cells += [f"{value:.3f}{'' if value <= BOUND else ' (missed)'}", place(where)]
            else:
                value, where, kept = row_worst(scheme, name)
                cells += [f"{value}{'' if kept else ' (missed)'}", where]
        limit = f"at most {BOUND:g}" if name == ROW else limit_text(name)
        stretch = " (stretch)" if name in STRETCH else ""
        lines.append(f"| {name}{stretch} | {limit} | " + " | ".join(cells) + " |")
    return lines


def summary_table(runs):
    lines = ["| run | scheme | k_ratio, tables | k_ratio, schematic | added block | its supply current | area |",
             "|---|---|---|---|---|---|---|"]
    for scheme in runs:
        value, where = ratio_where(scheme)
        current = f"about {scheme.block[1]:g} uA" if scheme.block[1] else "none"
        lines.append(f"| {scheme.name} | {scheme.title} | {predicted_worst(scheme.predicted)} | {value:.3f} at "
                     f"{place(where)} | {scheme.block[0]} | {current} | {scheme.area_note} |")
    return lines


def gains_line(scheme):
    value, where = ratio_where(scheme)
    corner, vdd = where.split(" vdd=")
    gains = scheme.gains[(corner, float(vdd))]
    unit = "uV/V2" if scheme.prefix else "uA/V2"
    return (f"{scheme.name} at its worst point ({corner}, {vdd} V): Km " + ", ".join(
        f"{gain:.1f} {unit} at {temp:g} C" for gain, temp in zip(gains, TEMPERATURES)) + ".")


def shift_table(volts):
    lines = ["| supply (V) | " + " | ".join(f"shift at {t:g} C (mV)" for t in volts.temperatures)
             + " | slope (mV/C) |", "|---|" + "---|" * (len(volts.temperatures) + 1)]
    span = volts.temperatures[-1] - volts.temperatures[0]
    for vdd, shift in sorted(volts.volts.items()):
        lines.append(f"| {vdd:g} | " + " | ".join(f"{1e3 * v:+.0f}" for v in shift)
                     + f" | {1e3 * (shift[-1] - shift[0]) / span:.2f} |")
    return lines


def predicted_by_supply(design):
    return ", ".join(f"{'every supply' if len(e.supplies) > 1 else f'{e.supplies[0]:g} V'} {e.worst:.3f} "
                     f"({e.where[0]}, {e.where[1]:g} V)" for e in design.found)


def follower_text(candidate):
    return f"{candidate.follower_width:g}/{candidate.follower_length:g} um (W/L ratio to the triode {candidate.ratio:.3f})"


def header_lines(source, runs):
    head, changed = source
    state = (f" Tracked files that differed from it: {', '.join(changed)}." if changed
             else " No tracked file differed from it.")
    lines = [
        "# Temperature-compensated Km",
        "",
        f"Written by run.py. Every run below was made from the top of the repository at commit {head}.{state} "
        "Each `signoff sim` runs the five benches of its configuration on the schematic at the seven locked corners, "
        "at 3.0, 3.3 and 5.0 V and -40, 27 and 125 C, with 40 offset samples a point, and leaves spec/values.csv in "
        "its --out folder. Every configuration includes the stacked cell's locked limits file unchanged, and the "
        "logs are in runs/NAME.log.",
        "",
        "| run | configuration | command | exit | time (s) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {s.name} | {s.config} | `{s.command}` | {s.code} | {s.seconds:.0f} |" for s in runs]
    lines += [
        "",
        "Each run is judged from its values.csv. signoff sim exits 1 on the ratio-metric cell because it reports "
        "the locked rows, which name stacked_multiplier, as not measured there. In every run the tempco bench's Km "
        "at each temperature agrees with the transfer bench's km row at that temperature to "
        f"{100 * max(gain_agreement(s) for s in runs):.3f} % or better, so the shifted y copies follow the "
        "temperature of the run in both benches.",
    ]
    return lines


def analysis_lines(setting, base, found, ratios, baseline):
    worst_km, worst_at = model.worst(ratios["km"])
    exponent = np.log(np.mean(list(ratios["kn"].values()))) / np.log(
        (TEMPERATURES[-1] + 273.15) / (TEMPERATURES[0] + 273.15))
    simulated, where = ratio_where(baseline)
    return [
        "## Where the temperature dependence comes from",
        "",
        "The triode branch gives Iout = 4 Kn x dVds/dy, and the follower passes y to the triode's drain with the "
        "gain A = gm,f / (gm,f + gds,t). We read each factor from the sizer's tables at the design sizes "
        f"(triode {base.triode_width:g}/{base.triode_length:g} um, follower {base.follower_width:g}/"
        f"{base.follower_length:g} um). Kn is the triode's gm over its Vds at the centre of the input square, A is "
        "the slope of the triode's drain against y there (the branch solved 25 mV either side of y = 0), Km is the "
        f"sizer's least-squares fit over the grid, and c = Km / (4 Kn A) is what the two factors leave "
        f"({min(found['c']):.2f} to {max(found['c']):.2f}). "
        "The schematic's Km comes from the tempco bench of run baseline.",
        "",
        *factor_tables(setting, found, ratios, baseline),
        "",
        f"Kn falls by {min(ratios['kn'].values()):.2f} to {max(ratios['kn'].values()):.2f} from -40 to 125 C. "
        f"That is (T2/T1)^{exponent:.2f}, steeper than the (T2/T1)^1.5 of the plan (a factor of "
        f"{((TEMPERATURES[-1] + 273.15) / (TEMPERATURES[0] + 273.15)) ** 1.5:.2f}). A falls by at most "
        f"{100 * (max(ratios['a'].values()) - 1):.1f} % and c by at most {100 * (max(ratios['c'].values()) - 1):.1f} %. "
        "The follower's gm and the triode's gds both follow the mobility, and the two overdrives move together "
        "because both thresholds fall with heat, so A holds. Nearly all of Km's change is Kn's, and the fall of "
        "about 1.2 in A that the plan inferred from a Kn ratio of 2.2 is not there.",
        "",
        f"The tables give a worst Km ratio of {worst_km:.3f} ({worst_at[0]}, {worst_at[1]:g} V) and the schematic "
        f"{simulated:.4f} ({place(where)}). Kn can't be held, because it is the mobility of the devices that "
        f"multiply. To reach {BOUND:g}, the gain that carries y into the triode (A, or whatever scales the output) "
        f"must instead rise with heat by a factor of {worst_km / BOUND:.2f} from -40 to 125 C, where today it is "
        "flat. Every scheme below either makes A rise with heat or divides the output by a second mobility.",
    ]


def ratio_lines(setting, base, sweep, chosen):
    kept = [entry for entry in sweep if not entry.missed]
    lines = [
        "### (a) The follower-to-triode W/L alone (run ratio)",
        "",
        f"The follower's length (every table length) and finger width (5 to 12.5 um in 0.1 um steps) were swept "
        f"with the triode devices as designed, {len(sweep)} sizes on the tables. {len(kept)} of them keep every "
        f"row with its guard band, and their worst k_ratio runs from {min(e.worst for e in kept):.3f} to "
        f"{max(e.worst for e in kept):.3f}. The least among them is the follower {follower_text(chosen.candidate)}, "
        f"against {base.ratio:.3f} as designed, and run ratio simulates it. The ratio sets A alike at every "
        "temperature, so it can't make A rise with heat.",
        "",
        "| follower L (um) | W/L ratio to the triode | worst k_ratio, tables | sizes that keep every row |",
        "|---|---|---|---|",
    ]
    for length in setting.model.lengths:
        group = [e for e in sweep if e.candidate.follower_length == length]
        lines.append(f"| {length:g} | {min(e.ratio for e in group):.3f} to {max(e.ratio for e in group):.3f} | "
                     f"{min(e.worst for e in group):.3f} to {max(e.worst for e in group):.3f} | "
                     f"{sum(1 for e in group if not e.missed)} of {len(group)} |")
    return lines


def shift_lines(base, shift, shift_ratio, shift_common, worst_supply):
    return [
        "### (b) A y common mode that rises against x's with heat (runs shift, shift_ratio and shift_common)",
        "",
        "The followers' gates sit a shift above the triodes' common mode, so the triode's Vds grows, gds,t = Kn "
        "(Vov,t - Vds) shrinks and A rises. On the tables the shift moves in 25 mV steps. The cold and hot shifts "
        "were searched, with the room shift on the straight line between them, for the least worst k_ratio that "
        "keeps every row with its guard band. The triode margin bounds the shift at heat, and the linearity and "
        "the bandwidth bound it at some supplies. At 5.0 V the tables end at 3.0 V of gate drive, which caps the "
        "hot shift at 350 mV. In the benches each y copy is v(vcm) + y + pwl(temper, ...) with its supply's three "
        "values, so the shift follows the run's temperature in the transfer bench and in the tempco bench's "
        "`option temp` alike.",
        "",
        f"Run shift keeps the design sizes and searches the shifts for each supply on its own. Predicted worst "
        f"k_ratio: {predicted_by_supply(shift)}.",
        "",
        *shift_table(shift.volts),
        "",
        f"Run shift_ratio also re-chooses the follower, as {follower_text(shift_ratio.candidate)}, the size of a "
        "coarse sweep (every table length, fingers 6 to 12.5 um in 0.5 um steps) whose own shifts give the least "
        f"worst k_ratio over the three supplies. Predicted: {predicted_by_supply(shift_ratio)}.",
        "",
        *shift_table(shift_ratio.volts),
        "",
        "The best shifts grow with the supply, so the generator of runs shift and shift_ratio must set its slope "
        "from the supply as well as from temperature. Run shift_common asks what one shift for every supply gives. "
        f"Its follower, {follower_text(shift_common.candidate)}, comes from the same coarse sweep with one set of "
        f"shifts. Predicted: {predicted_by_supply(shift_common)}.",
        "",
        *shift_table(shift_common.volts),
        "",
        f"The shift needs a bias that the cell doesn't have: a {SHIFT_BLOCK[0]} that makes a voltage proportional "
        "to absolute temperature (two nfet_g5v0d10v5 in weak inversion and a res_xhigh_po segment), refers it to "
        "the divider's vcm and buffers it for the driver, whose y copies then sit on this common mode instead of "
        f"on vcm. Its current, about {SHIFT_BLOCK[1]:g} uA, is an estimate for a block that was neither designed "
        f"nor simulated here. Added to the worst supply current of the shifted runs ({worst_supply:.1f} uA), it "
        f"{'stays under' if worst_supply + SHIFT_BLOCK[1] <= LIMITS.maximum('supply_current') else 'exceeds'} "
        f"the {LIMITS.maximum('supply_current'):g} uA row. The benches make the shift with ideal sources.",
    ]


def load_lines(base, load_ratios, scheme):
    load_worst, load_where = model.worst(load_ratios)
    full_scale = min(value for _, value in scheme.values["full_scale"])
    offset = LIMITS.maximum("offset")
    return [
        "### (c) A ratio-metric output through a triode-device load (run ratiometric)",
        "",
        f"The output current flows through a load of {model.LOAD_DEVICES} triode devices in parallel "
        f"({model.LOAD_DEVICES * base.triode_width:g}/{base.triode_length:g} um, gate on vdd, source and body on "
        "a VDD/2 reference), so Vout = Iout / gds,load and the mobility of Kn cancels against the load's. What is "
        "left is A and the load's overdrive, VDD/2 - Vt, which grows with heat as Vt falls, so the gain still "
        f"falls with heat, most where the overdrive is least. On the tables the worst ratio is {load_worst:.3f} "
        f"({load_where[0]}, {load_where[1]:g} V). The load's size sets the output swing and not the ratio. We kept "
        "the swing to a few millivolts with eight devices, because the load's own square law adds an even error "
        "of about Vout / (2 Vov,load) to the linearity row.",
        "",
        "The cell ratiometric_multiplier is the stacked cell (its own .subckt, unchanged) and the load in one "
        "netlist, built by schemes.py from the stacked cell's netlist. Its benches are the project's decks with "
        "the cell's extra pin zref held at VDD/2, z left free and V(z) - V(zref) read by a 1 S sense into the "
        "posts' i(vz), so its km and full-scale figures read uV/V2 and uV where the rows say uA. Its rows are the "
        "locked rows and the stacked configuration's own rows held to it (ratiometric.rows.toml, written as the "
        "reference's rows are), and its region bench reads the stacked cell's margins through the core's "
        "instance (region.py).",
        "",
        f"The load's far end needs a {LOAD_BLOCK[0]}, a unity-gain amplifier that takes the full-scale output "
        f"current both ways, about {LOAD_BLOCK[1]:g} uA by estimate (not designed or simulated here). Any offset of "
        f"that reference appears at the output in full. The least full scale of run ratiometric is "
        f"{full_scale:.0f} uV, so the offset row's {offset:g} % leaves the buffer and the cell together a 3 sigma "
        f"of {offset / 100 * full_scale:.0f} uV. The output is also a voltage rather than the current that the "
        "neuron column sums.",
    ]


def choice_lines(runs):
    """The scheme to build next: the least simulated k_ratio among the runs that keep every binding row."""
    kept = [s for s in runs if s.name != "baseline" and keeps_every_row(s)]
    best = min(kept, key=lambda s: ratio_where(s)[0]) if kept else None
    lines = ["## Next block", ""]
    if best is None or ratio_where(best)[0] > BOUND:
        figure = min(ratio_where(s)[0] for s in runs)
        return lines + [f"No scheme reaches {BOUND:g} while keeping every binding row. The best figure is "
                        f"{figure:.3f}."]
    value, where = ratio_where(best)
    lines.append(
        f"The scheme to build next is {best.title} (run {best.name}). Its predicted k_ratio is "
        f"{model.worst(best.predicted)[0]:.3f} on the tables and {value:.3f} on the schematic ({place(where)}), "
        f"and every binding row holds in the same run. It needs a {best.block[0]} as a block of its own, about "
        f"{best.block[1]:g} uA by estimate.")
    if best.name.startswith("shift"):
        common = next(s for s in runs if s.name == "shift_common")
        lines += ["", "The generator's output against temperature is the shift table of the run above. Its slope "
                  "must follow the supply as well, because with one shift for every supply (run shift_common) the "
                  f"figure is {ratio_where(common)[0]:.3f}."]
    return lines


def report(source, setting, base, found, ratios, sweep, chosen_ratio, designs, load_ratios, runs):
    by_name = {s.name: s for s in runs}
    worst_supply = max(max(value for _, value in s.values["supply_current"]) for s in runs
                       if s.name.startswith("shift"))
    lines = [
        *header_lines(source, runs),
        "",
        *analysis_lines(setting, base, found, ratios, by_name["baseline"]),
        "",
        "## Schemes",
        "",
        "Every row was read in the same run as the ratio. The table gives each row's worst figure over the 63 "
        "points of the schematic (for offset and the mismatch feedthroughs, the two ends of mean +/- 3 sigma).",
        "",
        *row_table(runs),
        "",
        *summary_table(runs),
        "",
        *(gains_line(s) for s in runs),
        "",
        *ratio_lines(setting, base, sweep, chosen_ratio),
        "",
        *shift_lines(base, designs["shift"], designs["shift_ratio"], designs["shift_common"], worst_supply),
        "",
        *load_lines(base, load_ratios, by_name["ratiometric"]),
        "",
        *choice_lines(runs),
    ]
    write_atomic(HERE / "results.md", "\n".join(lines) + "\n")


def shift_designs(setting, base):
    designs = {"shift": shift_design(setting, base, schemes.BUILD / "shift")}
    for name, together in (("shift_ratio", False), ("shift_common", True)):
        chosen = shift_follower(setting, base, together)
        own_netlist(chosen, schemes.BUILD / name)
        designs[name] = shift_design(setting, chosen, schemes.BUILD / name, together)
    return designs


def ratiometric_design(setting, base):
    load_ratios = model.temperature_ratios(setting.conditions, model.load_gain(setting.model, base), TEMPERATURES,
                                           falling=False)
    schemes.ratiometric_netlist(TOP / "build/netlist/stacked_multiplier.spice", model.LOAD_DEVICES,
                                schemes.BUILD / "ratiometric/ratiometric_multiplier.spice")
    schemes.write_benches(schemes.BUILD / "ratiometric", schemes.ratiometric)
    if schemes.RATIOMETRIC_ROWS.read_text() != schemes.ratiometric_rows():
        raise StudyError(f"{schemes.RATIOMETRIC_ROWS} is not what schemes.ratiometric_rows writes; rewrite and "
                         "commit it before the run")
    return load_ratios


def scheme_runs(setting, base, chosen_ratio, ratio_predicted, designs, load_ratios):
    base_area = sizing.area_um2(base)
    shifted_title = "(b) y common mode against temperature"
    return (
        Scheme("baseline", "the stacked cell as designed", "signoff/stacked_multiplier.toml",
               area_um2=base_area, area_note=f"{base_area:.0f} um2", predicted=predicted_ratios(setting, base)),
        Scheme("ratio", "(a) follower-to-triode W/L alone", f"{STUDY}/ratio.toml",
               area_um2=sizing.area_um2(chosen_ratio.candidate),
               area_note=f"{sizing.area_um2(chosen_ratio.candidate):.0f} um2",
               predicted=ratio_predicted),
        *(Scheme(name, f"{shifted_title}, {detail}", f"{STUDY}/{name}.toml", block=SHIFT_BLOCK,
                 area_um2=sizing.area_um2(designs[name].candidate),
                 area_note=f"{sizing.area_um2(designs[name].candidate):.0f} um2 and the generator's",
                 predicted=designs[name].predicted)
          for name, detail in (("shift", "design sizes"), ("shift_ratio", "follower re-chosen"),
                               ("shift_common", "one shift for every supply"))),
        Scheme("ratiometric", "(c) ratio-metric output through a triode-device load", f"{STUDY}/ratiometric.toml",
               prefix=schemes.RATIOMETRIC_PREFIX, block=LOAD_BLOCK, area_um2=base_area + load_area(base),
               area_note=f"about {base_area + load_area(base):.0f} um2 ({base_area:.0f} and about "
                         f"{load_area(base):.0f} for the load's units, not drawn) and the buffer's",
               predicted=load_ratios),
    )


def simulate_all(runs):
    for scheme in runs:
        simulate(scheme)
        value, where = ratio_where(scheme)
        print(f"{scheme.name}: exit {scheme.code}, {scheme.seconds:.0f} s, k_ratio {value:.4f} at {where}", flush=True)


def main():
    source = commit()
    setting = model.setting()
    base = model.candidate(study.design_sizes())
    found, ratios = analysis(setting, base)

    sweep, chosen_ratio, ratio_predicted = ratio_scheme(setting, base)
    designs = shift_designs(setting, base)
    load_ratios = ratiometric_design(setting, base)

    runs = scheme_runs(setting, base, chosen_ratio, ratio_predicted, designs, load_ratios)
    simulate_all(runs)
    report(source, setting, base, found, ratios, sweep, chosen_ratio, designs, load_ratios, runs)

if __name__ == "__main__":
    main()
