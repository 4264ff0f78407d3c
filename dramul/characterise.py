"""Kit figures that the sizer needs beside the device tables: threshold sensitivity, mismatch and the divider."""

import json
import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dramul import spice, tables

FORMAT = 1
DEVICE = spice.DEVICE
RESISTOR = "sky130_fd_pr__res_xhigh_po"

# threshold steps: the kit's process term of this device's delvto, stepped either way
THRESHOLD_PARAMETER = "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc"
THRESHOLD_STEP = 0.005
STEP_GRID = 0.05
STEP_WIDTH = 8.75

# mismatch: one fixed-seed operating point of many copies at a few geometries
SEED = 1
MISMATCH_PROCESS = "tt"
MISMATCH_TEMPERATURE = 27
MISMATCH_GEOMETRIES = ((10.0, 5.0), (17.5, 8.75), (20.0, 12.5))   # (L, W) in um
MISMATCH_COPIES = 500
SEGMENT_COPIES = 200
MISMATCH_BIAS = 1.5

# divider: res_xhigh_po strings of 1 to MAX_SEGMENTS segments a half
SEGMENT_WIDTH = 0.69
SEGMENT_LENGTH = 50.0
MAX_SEGMENTS = 8
SUPPLIES = (3.0, 3.3, 5.0)
RESISTOR_CORNERS = (None, "low", "high")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Characterisation:
    path: Path
    processes: tuple
    temperatures: tuple
    lengths: tuple
    grid: np.ndarray
    threshold_ratio: np.ndarray     # (process, temperature, length, vgs, vds)
    mismatch_lengths: np.ndarray
    mismatch_widths: np.ndarray
    mismatch_sigma: np.ndarray      # V, one a geometry
    segment_sigma: float            # relative, of one divider segment
    divider_corners: tuple
    supplies: tuple
    divider_current: np.ndarray     # (resistor corner, temperature, segments, supply), A
    divider_vcm: np.ndarray         # the same, V

    @property
    def pelgrom(self):
        """A_VT in V um, the least-squares fit of sigma = A_VT / sqrt(W L) through the geometries."""
        scale = 1 / np.sqrt(self.mismatch_lengths * self.mismatch_widths)
        return float(np.sum(self.mismatch_sigma * scale) / np.sum(scale * scale))


# threshold step decks

def _instance(index):
    return f"@m.x{index}.m{DEVICE}"


def step_deck(process, temperature, sign, lengths):
    lines = [f"{DEVICE} threshold step {sign:+d} at {process} {temperature:g} C",
             spice.model_header(process, temperature).rstrip(),
             f".param {THRESHOLD_PARAMETER} = {sign * THRESHOLD_STEP:g}",
             "Vd d 0 0",
             "Vg g 0 0"]
    saves = ["v(d)", "v(g)"]
    for index, length in enumerate(lengths):
        lines.append(f"X{index} d g 0 0 {DEVICE} L={length:g} W={STEP_WIDTH:g} nf=1")
        saves += [f"{_instance(index)}[{quantity}]" for quantity in ("id", "gm", "vth")]
    lines.append(".save " + " ".join(saves))
    lines.append(f".dc Vd 0 {tables.TOP:g} {STEP_GRID:g} Vg 0 {tables.TOP:g} {STEP_GRID:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def step_vectors(lengths):
    names = ["v(d)", "v(g)"]
    for index in range(len(lengths)):
        names += [f"i({_instance(index)}[id])", f"{_instance(index)}[gm]", f"v({_instance(index)}[vth])"]
    return tuple(names)


def step_runs(processes, temperatures, lengths):
    return [spice.Run(f"step_{process}_{temperature:g}_{'up' if sign > 0 else 'down'}",
                      step_deck(process, temperature, sign, lengths), step_vectors(lengths))
            for process in processes for temperature in temperatures for sign in (1, -1)]


def _surface(run, vectors, name, count):
    values = np.asarray(vectors[name], dtype=float)
    if values.size != count * count:
        raise CharacteriseError(f"run {run.name}: {name} holds {values.size} points, expected {count} x {count}")
    return values.reshape(count, count)


def threshold_ratio(up_run, up, down_run, down, lengths, grid):
    """The current's change for a threshold step over its change for the same gate step, (length, vgs, vds).

    The step is read back from the model's own vth, so the ratio holds whatever factor the kit
    puts between its process term and delvto. Where the device carries no current the ratio is 1."""
    count = grid.size
    ratio = np.ones((len(lengths), count, count))
    for index in range(len(lengths)):
        instance = _instance(index)
        current = {}
        for run, vectors, key in ((up_run, up, "up"), (down_run, down, "down")):
            current[key] = _surface(run, vectors, f"i({instance}[id])", count)
            current[key + "_vth"] = _surface(run, vectors, f"v({instance}[vth])", count)
            current[key + "_gm"] = _surface(run, vectors, f"{instance}[gm]", count)
        shift = current["up_vth"] - current["down_vth"]
        if np.any(shift < 0.5 * THRESHOLD_STEP):
            raise CharacteriseError(f"runs {up_run.name} and {down_run.name}: the threshold step moved vth "
                                    f"by {1e3 * shift.min():.3f} mV, expected about {2e3 * THRESHOLD_STEP:g} mV")
        sensitivity = (current["up"] - current["down"]) / shift
        gm = (current["up_gm"] + current["down_gm"]) / 2
        on = gm > 1e-3 * gm.max()
        ratio[index][on] = -sensitivity[on] / gm[on]
    return ratio


# mismatch deck

def mismatch_deck(seed=SEED, copies=MISMATCH_COPIES):
    lines = [f"{DEVICE} and {RESISTOR} mismatch, seed {seed}",
             spice.model_header(MISMATCH_PROCESS, MISMATCH_TEMPERATURE, seed=seed).rstrip(),
             f"Vb b 0 {MISMATCH_BIAS:g}"]
    saves = []
    for group, (length, width) in enumerate(MISMATCH_GEOMETRIES):
        for copy in range(copies):
            name = f"{group}_{copy}"
            lines.append(f"X{name} b b 0 0 {DEVICE} L={length:g} W={width:g} nf=1")
            saves.append(f"{_instance(name)}[vth]")
    for copy in range(SEGMENT_COPIES):
        lines.append(f"Vs{copy} s{copy} 0 0")
        lines.append(f"Xr{copy} b s{copy} 0 {RESISTOR} W={SEGMENT_WIDTH:g} L={SEGMENT_LENGTH:g} mult=1 m=1")
        saves.append(f"vs{copy}#branch")
    lines.append(".save " + " ".join(saves))
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_vectors(copies=MISMATCH_COPIES):
    names = [f"v({_instance(f'{group}_{copy}')}[vth])"
             for group in range(len(MISMATCH_GEOMETRIES)) for copy in range(copies)]
    names += [f"i(vs{copy})" for copy in range(SEGMENT_COPIES)]
    return tuple(names)


def mismatch_figures(run, vectors, copies=MISMATCH_COPIES):
    sigma = []
    for group, (length, width) in enumerate(MISMATCH_GEOMETRIES):
        vth = np.array([float(np.ravel(vectors[f"v({_instance(f'{group}_{copy}')}[vth])"])[0])
                        for copy in range(copies)])
        if not np.all(np.isfinite(vth)) or np.std(vth) == 0:
            raise CharacteriseError(f"run {run.name}: the {length:g}/{width:g} um copies show no threshold "
                                    "spread, so the kit's mismatch was not switched on")
        sigma.append(float(np.std(vth, ddof=1)))
    current = np.array([float(np.ravel(vectors[f"i(vs{copy})"])[0]) for copy in range(SEGMENT_COPIES)])
    if not np.all(current > 0) or np.std(current) == 0:
        raise CharacteriseError(f"run {run.name}: the divider segments show no current or no spread")
    return np.array(sigma), float(np.std(current, ddof=1) / np.mean(current))


# divider decks

def divider_deck(res, temperature):
    corner = "nominal" if res is None else res
    lines = [f"{RESISTOR} divider strings, resistors {corner}, {temperature:g} C",
             spice.model_header("tt", temperature, res=res, cap=res).rstrip(),
             "Vdd vdd 0 5"]
    for count in range(1, MAX_SEGMENTS + 1):
        nets = [f"t{count}"] + [f"u{count}_{k}" for k in range(1, count)] + [f"m{count}"] \
            + [f"l{count}_{k}" for k in range(1, count)] + ["0"]
        lines.append(f"Vt{count} vdd t{count} 0")
        for index in range(2 * count):
            lines.append(f"Xd{count}_{index} {nets[index + 1]} {nets[index]} 0 {RESISTOR} "
                         f"W={SEGMENT_WIDTH:g} L={SEGMENT_LENGTH:g} mult=1 m=1")
    lines.append(".save v(vdd) " + " ".join(f"vt{count}#branch v(m{count})" for count in range(1, MAX_SEGMENTS + 1)))
    lines.append(f".dc Vdd {SUPPLIES[0]:g} {SUPPLIES[-1]:g} 0.1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def divider_vectors():
    return ("v(vdd)",) + tuple(name for count in range(1, MAX_SEGMENTS + 1)
                               for name in (f"i(vt{count})", f"v(m{count})"))


def divider_runs(temperatures):
    return [spice.Run(f"divider_{'nominal' if res is None else res}_{temperature:g}",
                      divider_deck(res, temperature), divider_vectors())
            for res in RESISTOR_CORNERS for temperature in temperatures]


def divider_figures(run, vectors):
    supply = np.asarray(vectors["v(vdd)"], dtype=float)
    picks = []
    for volts in SUPPLIES:
        matches = np.flatnonzero(np.isclose(supply, volts, atol=1e-6))
        if matches.size != 1:
            raise CharacteriseError(f"run {run.name}: the sweep has no single point at {volts:g} V")
        picks.append(int(matches[0]))
    current = np.array([[float(vectors[f"i(vt{count})"][pick]) for pick in picks]
                        for count in range(1, MAX_SEGMENTS + 1)])
    vcm = np.array([[float(vectors[f"v(m{count})"][pick]) for pick in picks]
                    for count in range(1, MAX_SEGMENTS + 1)])
    if not np.all(current > 0):
        raise CharacteriseError(f"run {run.name}: a divider string carries no current")
    return current, vcm


# file

ARRAYS = {"threshold_ratio": 5, "mismatch_sigma": 1, "divider_current": 4, "divider_vcm": 4}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file (make sizes writes it)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            missing = [name for name in ("header", *ARRAYS) if name not in archive.files]
            if missing:
                raise CharacteriseError(f"{path}: {', '.join(missing)} missing")
            head = json.loads(str(archive["header"][()]))
            arrays = {name: np.asarray(archive[name], dtype=float) for name in ARRAYS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise CharacteriseError(f"{path}: not readable ({type(error).__name__}: {error})") from None
    if not isinstance(head, dict) or head.get("format") != FORMAT:
        raise CharacteriseError(f"{path}: the header is not format {FORMAT}")
    for name, dimensions in ARRAYS.items():
        if arrays[name].ndim != dimensions or not np.all(np.isfinite(arrays[name])):
            raise CharacteriseError(f"{path}: {name} is not a finite {dimensions}-dimensional array")
    try:
        return Characterisation(
            path, tuple(head["processes"]), tuple(float(t) for t in head["temperatures"]),
            tuple(float(length) for length in head["lengths"]), tables.grid(float(head["grid_step"])),
            arrays["threshold_ratio"], np.array(head["mismatch_lengths"], dtype=float),
            np.array(head["mismatch_widths"], dtype=float), arrays["mismatch_sigma"],
            float(head["segment_sigma"]), tuple(head["divider_corners"]),
            tuple(float(v) for v in head["supplies"]), arrays["divider_current"],
            arrays["divider_vcm"])
    except (KeyError, TypeError, ValueError, tables.TablesError) as error:
        raise CharacteriseError(f"{path}: the header is unreadable ({error})") from None


# build

def build(out, processes=spice.PROCESSES, temperatures=tables.TEMPERATURES, lengths=tables.LENGTHS, workers=None):
    out = Path(out)
    steps = step_runs(processes, temperatures, lengths)
    mismatch = spice.Run("mismatch", mismatch_deck(), mismatch_vectors())
    dividers = divider_runs(temperatures)
    runs = steps + [mismatch] + dividers
    results = dict(zip((run.name for run in runs), spice.run_all(runs, out / "runs", workers)))
    for run in runs:
        spice.remove_raw(out / "runs" / run.name)

    grid = tables.grid(STEP_GRID)
    ratio = np.empty((len(processes), len(temperatures), len(lengths), grid.size, grid.size))
    for a, process in enumerate(processes):
        for b, temperature in enumerate(temperatures):
            up, down = steps[2 * (a * len(temperatures) + b)], steps[2 * (a * len(temperatures) + b) + 1]
            ratio[a, b] = threshold_ratio(up, results[up.name], down, results[down.name], lengths, grid)

    sigma, segment_sigma = mismatch_figures(mismatch, results[mismatch.name])

    current = np.empty((len(RESISTOR_CORNERS), len(temperatures), MAX_SEGMENTS, len(SUPPLIES)))
    vcm = np.empty_like(current)
    for index, run in enumerate(dividers):
        a, b = divmod(index, len(temperatures))
        current[a, b], vcm[a, b] = divider_figures(run, results[run.name])

    head = {
        "format": FORMAT, "device": DEVICE, "resistor": RESISTOR,
        "processes": list(processes), "temperatures": [float(t) for t in temperatures],
        "lengths": [float(length) for length in lengths], "grid_step": STEP_GRID, "step_width": STEP_WIDTH,
        "threshold_parameter": THRESHOLD_PARAMETER, "threshold_step": THRESHOLD_STEP,
        "seed": SEED, "mismatch_copies": MISMATCH_COPIES,
        "mismatch_lengths": [g[0] for g in MISMATCH_GEOMETRIES],
        "mismatch_widths": [g[1] for g in MISMATCH_GEOMETRIES],
        "segment_copies": SEGMENT_COPIES, "segment_sigma": segment_sigma,
        "segment_width": SEGMENT_WIDTH, "segment_length": SEGMENT_LENGTH,
        "divider_corners": ["nominal" if res is None else res for res in RESISTOR_CORNERS],
        "supplies": list(SUPPLIES),
    }
    path = out / "characterisation.npz"
    tables.write_archive(path, head, {"threshold_ratio": ratio, "mismatch_sigma": sigma,
                                      "divider_current": current, "divider_vcm": vcm})
    return path, len(runs)


def main(argv=None):
    args = spice.batch_arguments("python -m dramul.characterise", "build/sizing", argv)
    start = time.monotonic()
    try:
        path, count = build(args.out, workers=args.workers)
    except (CharacteriseError, spice.SpiceError) as error:
        print(f"dramul.characterise: {error}", file=sys.stderr)
        return 1
    wall, cpu = spice.batch_cost(start)
    print(f"dramul.characterise: {path}, {count} ngspice runs, {args.workers} workers, "
          f"{wall:.1f} s wall, {cpu:.1f} s ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
