#!/usr/bin/env python3
"""Second simulations of the bandwidth and offset figures on the extracted cell."""

import math
import re
from pathlib import Path

import jinja2
import numpy as np

from dramul import measure, spec_values, spice

HERE = Path(__file__).resolve().parent
TOP = HERE.parents[1]
SIM = TOP / "build/signoff/stacked_multiplier.sim.bandwidth"
EXTRACTED = SIM / "netlists/stacked_multiplier.spice"
SIGNOFF_VALUES = SIM / "spec/values.csv"
BENCHES = TOP / "build/benches"
RUNS = HERE / "runs"
WORKERS = 2
BEGIN, END = "**** begin user architecture code", "**** end user architecture code"

# the least bandwidth of signoff run, and the offset point of the Pelgrom comparison
BANDWIDTH_POINT = {"corner": "fast_nmos_slow_pmos", "process": "fs", "res": None, "cap": None,
                   "temp": 125, "vdd": 3.0}
OFFSET_POINT = {"corner": "typical", "process": "tt", "res": None, "cap": None, "temp": 27, "vdd": 5.0}
SEEDS = range(1, 41)

# transient: a small sine on y, gain fitted over the last whole periods
Y_AMPLITUDE = 0.01
REFERENCE_HZ = 1e6
SPAN = tuple(2 ** (k / 4) for k in range(-4, 5))
STEPS_PER_PERIOD = 400
PERIODS = 8
FITTED_PERIODS = 4
FIT_POINTS_PER_PERIOD = 64
BANDWIDTH_AGREEMENT = (0.8, 1.25)

THRESHOLD_STEP = 1e-3
PELGROM_AGREEMENT = (1 / 1.5, 1.5)
KIT_MISMATCH = re.compile(r"sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=\s*([0-9.eE+-]+)")


class StudyError(Exception):
    pass


def templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def bench_parts(name):
    """The bench's sources and its control block, without its title, its copy of the cell and its .end."""
    path = BENCHES / f"{name}.spice"
    if not path.exists():
        raise StudyError(f"{path} is missing, run make benches at the top first")
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise StudyError(f"{path}: no control block between the user architecture code markers")
    head, rest = text.split(BEGIN, 1)
    control = rest.split(END, 1)[0].strip()
    elements = [line for line in head.splitlines()[1:] if line.strip() and not line.startswith("*")]
    return "\n".join(elements), control


def header(point, seed=None):
    return spice.model_header(point["process"], point["temp"], point["res"], point["cap"], seed)


def control_deck(title, point, body, seed=None):
    """A deck around a bench's own control block. The trailing .op gives spice.run its raw file."""
    return (f"{title}\n{header(point, seed)}.param vdd={point['vdd']:g}\n.include {EXTRACTED}\n"
            f"{body}\n.op\n.end\n")


# AC figure of the bandwidth bench

def ac_band():
    elements, control = bench_parts("bandwidth")
    deck = control_deck("bandwidth bench on the extracted cell", BANDWIDTH_POINT, f"{elements}\n{control}")
    folder = RUNS / "ac"
    spice.run(deck, ("v(x)",), folder)
    return measure.bandwidth(folder)


def top_level(ac):
    """The AC gain at the top of the sweep, in dB from its first point."""
    _, gain = measure.ac_response(RUNS / "ac" / measure.BANDWIDTH_DATA)
    return 20 * math.log10(gain[-1] / gain[0])


def signoff_figure():
    """The bandwidth that signoff sim printed at the same point, where its table is present."""
    if not SIGNOFF_VALUES.exists():
        return None
    values = spec_values.read_values(SIGNOFF_VALUES, StudyError, rows={"bandwidth"})
    point = (BANDWIDTH_POINT["corner"], float(BANDWIDTH_POINT["vdd"]), float(BANDWIDTH_POINT["temp"]))
    found = values.get("bandwidth", {}).get(point)
    return found[0] if found else None


# transient gain at single frequencies

def transient_deck(elements, frequency):
    period = 1 / frequency
    sources = {"Vx x 0 0": f"Vx x 0 {measure.BANDWIDTH_X:g}",
               "Vy y 0 0": f"Vy y 0 sin(0 {Y_AMPLITUDE:g} {frequency:.6g})"}
    for old, new in sources.items():
        if old not in elements.splitlines():
            raise StudyError(f"{BENCHES / 'bandwidth.spice'}: no line '{old}' to drive")
        elements = elements.replace(old, new)
    return templates().get_template("transient.spice.j2").render(
        title=f"transient of Iout with a {Y_AMPLITUDE * 1e3:g} mV sine on y at {frequency / 1e6:.4g} MHz, "
              f"x = {measure.BANDWIDTH_X * 1e3:g} mV",
        header=header(BANDWIDTH_POINT).rstrip(), vdd=f"{BANDWIDTH_POINT['vdd']:g}", netlist=EXTRACTED,
        elements=elements, step=f"{period / STEPS_PER_PERIOD:.6g}", stop=f"{PERIODS * period:.6g}")


def fitted_amplitude(time, current, frequency):
    """Amplitude of the sine at frequency in the last whole periods, by least squares on a uniform grid."""
    period = 1 / frequency
    start = time[-1] - FITTED_PERIODS * period
    if start < time[0]:
        raise StudyError(f"the transient at {frequency:g} Hz is shorter than {FITTED_PERIODS} periods")
    grid = np.linspace(start, time[-1], FITTED_PERIODS * FIT_POINTS_PER_PERIOD, endpoint=False)
    values = np.interp(grid, time, current)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(sine, cosine)


def transient_gains(frequencies):
    elements, _ = bench_parts("bandwidth")
    runs = [spice.Run(f"tran_{frequency / 1e6:.4g}MHz", transient_deck(elements, frequency), ("time", "i(vz)"))
            for frequency in frequencies]
    results = spice.run_all(runs, RUNS, WORKERS)
    return np.array([fitted_amplitude(np.real(result["time"]), np.real(result["i(vz)"]), frequency)
                     / Y_AMPLITUDE for result, frequency in zip(results, frequencies)])


def transient_band(ac):
    frequencies = np.array([REFERENCE_HZ, *(ac.hz * scale for scale in SPAN)])
    gains = transient_gains(frequencies)
    level = 20 * np.log10(gains / gains[0])
    outside = np.flatnonzero(np.abs(level) > measure.BAND_DB)
    if outside.size == 0:
        raise StudyError(f"the transient gain stays within {measure.BAND_DB:g} dB up to "
                         f"{frequencies[-1] / 1e6:.4g} MHz, twice the AC figure")
    if outside[0] == 1:
        raise StudyError(f"the transient gain has left the band at {frequencies[1] / 1e6:.4g} MHz, "
                         "half the AC figure")
    return measure.band_edge(frequencies, gains), frequencies, gains


# offset samples and the Pelgrom estimate

def offset_samples():
    elements, control = bench_parts("offset")
    runs = [spice.Run(f"offset_seed{seed:02d}",
                      control_deck(f"offset bench, mismatch seed {seed}", OFFSET_POINT, f"{elements}\n{control}", seed),
                      ("v(x)",)) for seed in SEEDS]
    spice.run_all(runs, RUNS, WORKERS)
    return [measure.offset(RUNS / run.name / measure.OFFSET_DATA) for run in runs]


def instance_sizes(instances):
    """W and L in um of every instance, read from its line of the extracted netlist."""
    names = {instance.name.lower() for instance in instances}
    sizes = {}
    for number, line in measure.spice_lines(EXTRACTED):
        words = line.split()
        if words[0].lower() in names:
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                sizes[words[0].lower()] = (float(parameters["w"]), float(parameters["l"]))
            except (KeyError, ValueError):
                raise StudyError(f"{EXTRACTED}: line {number}: {words[0]} has no numeric w and l") from None
    return sizes


def threshold_steps(instances):
    elements, _ = bench_parts("offset")
    steps = [{"probe": measure.probe("xdut", instance.name, "delvto"), "delvto": f"{sign * THRESHOLD_STEP:g}",
              "data": f"step_{instance.name.lower()}_{'up' if sign > 0 else 'down'}.txt"}
             for instance in instances for sign in (1, -1)]
    deck = templates().get_template("threshold_steps.spice.j2").render(
        title=f"Iout(0, 0) with each instance's threshold stepped by +/-{THRESHOLD_STEP * 1e3:g} mV",
        header=header(OFFSET_POINT).rstrip(), vdd=f"{OFFSET_POINT['vdd']:g}", netlist=EXTRACTED,
        elements=elements, low=-measure.INPUT_EDGE, high=measure.INPUT_EDGE, edge=measure.INPUT_EDGE, steps=steps)
    folder = RUNS / "threshold_steps"
    spice.run(deck, ("v(x)",), folder)
    return folder


def sensitivities(instances):
    """Offset in % of full scale per mV of each instance's threshold, by central difference."""
    folder = threshold_steps(instances)
    nominal = measure.offset(folder / "nominal.txt")["offset_pct"]
    restored = measure.offset(folder / "restored.txt")["offset_pct"]
    if abs(restored - nominal) > 1e-9:
        raise StudyError(f"{folder}: the threshold steps did not restore the nominal offset "
                         f"({nominal:g} % before, {restored:g} % after), so the kit's delvto was not zero")
    slopes = {}
    for instance in instances:
        up, down = (measure.offset(folder / f"step_{instance.name.lower()}_{side}.txt")["offset_pct"]
                    for side in ("up", "down"))
        slopes[instance.name.lower()] = (up - down) / (2 * THRESHOLD_STEP * 1e3)
    return nominal, slopes


def kit_mismatch():
    path = spice.KIT / "continuous/models_global.spice"
    match = KIT_MISMATCH.search(path.read_text())
    if not match:
        raise StudyError(f"{path}: no sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5")
    return float(match.group(1))


def pelgrom(instances, slopes):
    """Each instance's threshold sigma from the kit's 8.2 mV um rule, and its share of the offset sigma."""
    area_coefficient = kit_mismatch()
    sizes = instance_sizes(instances)
    rows = []
    for instance in sorted(instances, key=lambda i: (i.role, i.name)):
        w, l = sizes[instance.name.lower()]
        sigma_mv = 1e3 * area_coefficient / math.sqrt(w * l)
        slope = slopes[instance.name.lower()]
        rows.append({"instance": instance.name, "role": instance.role, "w": w, "l": l,
                     "sigma_mv": sigma_mv, "slope": slope, "share": slope * sigma_mv})
    return area_coefficient, rows


# report

def condition(point):
    passives = "nominal passives" if point["res"] is None else f"res {point['res']}, cap {point['cap']}"
    return (f"{point['corner']} ({point['process']} devices, {passives}), {point['vdd']:.1f} V, "
            f"{point['temp']:g} C")


def bandwidth_lines(ac, signoff, transient, frequencies, gains):
    ratio = transient.hz / ac.hz
    point = BANDWIDTH_POINT
    side = "rises through +3 dB" if ac.edge_db > 0 else "falls through -3 dB"
    lines = [
        "## Bandwidth",
        "",
        f"At {condition(point)}, "
        f"the bandwidth bench on the extracted cell gives {ac.hz / 1e6:.2f} MHz, where Iout / y {side} "
        f"(run ac). signoff sim printed {signoff:.2f} MHz at the same point."
        if signoff is not None else
        f"At {condition(point)} the bandwidth bench gives {ac.hz / 1e6:.2f} MHz "
        f"(run ac). No signoff sim table was found to compare it with.",
        "",
        f"At {measure.SWEEP_STOP / 1e9:g} GHz the AC gain is {top_level(ac):+.1f} dB, so the response rises "
        "instead of rolling off, which is what capacitive feed-forward from the y copies does.",
        "",
        f"The transient runs drive y with a {Y_AMPLITUDE * 1e3:g} mV sine at x = {measure.BANDWIDTH_X * 1e3:g} mV, "
        f"{PERIODS} periods at {STEPS_PER_PERIOD} steps a period, and fit the amplitude of Iout over the last "
        f"{FITTED_PERIODS}. The gain is referred to the {REFERENCE_HZ / 1e6:g} MHz run.",
        "",
        "| frequency (MHz) | gain (uA/V) | change (dB) | run |",
        "|---|---|---|---|",
    ]
    for frequency, gain in zip(frequencies, gains):
        lines.append(f"| {frequency / 1e6:.4g} | {gain * 1e6:.4f} | {20 * math.log10(gain / gains[0]):+.3f} "
                     f"| tran_{frequency / 1e6:.4g}MHz |")
    lines += [
        "",
        f"The transient gain leaves the band at {transient.hz / 1e6:.2f} MHz ({transient.edge_db:+g} dB edge), "
        f"{ratio:.3f} times the AC figure. The comparison passes between {BANDWIDTH_AGREEMENT[0]:g} and "
        f"{BANDWIDTH_AGREEMENT[1]:g} times.",
        "",
    ]
    return lines


def offset_lines(samples, nominal, area_coefficient, rows):
    offsets = np.array([sample["offset_pct"] for sample in samples])
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    estimate = math.sqrt(sum(row["share"] ** 2 for row in rows))
    point = OFFSET_POINT
    lines = [
        "## Offset",
        "",
        f"At {condition(point)} the offset bench ran "
        f"{len(samples)} mismatch samples on the extracted cell (runs offset_seed01 to offset_seed{SEEDS[-1]:02d}, "
        f"seeds as signoff sets them). They give a mean of {mean:+.3f} % and a sigma of {sigma:.3f} % of full scale.",
        "",
        f"For the estimate, every instance's threshold was stepped by +/-{THRESHOLD_STEP * 1e3:g} mV through its "
        f"delvto on the nominal cell (run threshold_steps, nominal offset {nominal:+.2g} %). The kit draws delvto with "
        f"a sigma of {area_coefficient * 1e3:g} mV / sqrt(W L), W and L in um, independently for every instance.",
        "",
        "| instance | role | W x L (um) | sigma Vth (mV) | offset per mV (% FS) | share (% FS) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['instance']} | {row['role']} | {row['w']:g} x {row['l']:g} | {row['sigma_mv']:.3f} "
                     f"| {row['slope']:+.3f} | {row['share']:+.3f} |")
    ratio = estimate / sigma
    lines += [
        "",
        f"The root sum of squares of the shares is {estimate:.3f} %, {ratio:.3f} times the sampled sigma. "
        f"The comparison passes between {PELGROM_AGREEMENT[0]:.3g} and {PELGROM_AGREEMENT[1]:g} times.",
        "",
    ]
    return lines, ratio


def main():
    if not EXTRACTED.exists():
        raise SystemExit(f"{EXTRACTED} is missing, run make at the top and then make in this folder")
    try:
        ac = ac_band()
        if ac.bound:
            raise StudyError(f"the AC response never leaves the band up to {ac.hz / 1e6:g} MHz, so there is no edge to compare")
        transient, frequencies, gains = transient_band(ac)
        instances, _ = measure.cell_instances(EXTRACTED)
        samples = offset_samples()
        nominal, slopes = sensitivities(instances)
        area_coefficient, rows = pelgrom(instances, slopes)
    except (StudyError, spice.SpiceError, measure.MeasureError) as error:
        raise SystemExit(f"run.py: {error}") from None

    offset_text, pelgrom_ratio = offset_lines(samples, nominal, area_coefficient, rows)
    text = "\n".join([
        "# Bandwidth and offset cross-check",
        "",
        f"Written by run.py from the extracted netlist that signoff sim leaves in "
        f"{EXTRACTED.relative_to(TOP)}.",
        "",
        *bandwidth_lines(ac, signoff_figure(), transient, frequencies, gains),
        *offset_text,
    ])
    (HERE / "results.md").write_text(text)
    print(text, end="")

    bandwidth_ratio = transient.hz / ac.hz
    if not BANDWIDTH_AGREEMENT[0] <= bandwidth_ratio <= BANDWIDTH_AGREEMENT[1]:
        raise SystemExit(f"run.py: the transient edge is {bandwidth_ratio:.3f} times the AC figure")
    if not PELGROM_AGREEMENT[0] <= pelgrom_ratio <= PELGROM_AGREEMENT[1]:
        raise SystemExit(f"run.py: the Pelgrom estimate is {pelgrom_ratio:.3f} times the sampled sigma")


if __name__ == "__main__":
    main()
