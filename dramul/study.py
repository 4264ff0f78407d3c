"""The cell as ngspice deck lines, its behavioural input copies, the 13x13 grid and the figures taken from it."""

import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dramul import limits, spice
from dramul.cell import STACKED, Cell, input_copies
from dramul.output import write_atomic
from dramul.sizes import Sizes, format_um
from dramul.sizes import DEFAULT_PATH as SIZES_PATH
from dramul.sizes import load as load_sizes

TOP = Path(__file__).resolve().parent.parent
LIMITS = limits.load(TOP / limits.DEFAULT_PATH)

# supply points and temperatures of the specification
SUPPLIES = LIMITS.supplies
LOW_VDD, HIGH_VDD = SUPPLIES[0], SUPPLIES[-1]
COLD, HOT = LIMITS.temperatures[0], LIMITS.temperatures[-1]
ROOM = LIMITS.corner("typical").temp

# rows that bound a size
TRIODE_MARGIN_MV = LIMITS.minimum("triode_margin")
FOLLOWER_MARGIN_MV = LIMITS.minimum("follower_margin")
SUPPLY_LIMIT_UA = LIMITS.maximum("supply_current")
LINEARITY_LIMIT_PCT = LIMITS.maximum("linearity")

# guard above the triode margin row in the studies that chose the first cut
TRIODE_GUARD_MV = 30.0

# input grid, x and y alike
STEP = 0.025
GRID = np.round(np.arange(-6, 7) * STEP, 4)
EDGE = float(GRID[-1])

# res_xhigh_po, nominal
SHEET_OHMS = 2000.0

PROBES = ("vgs", "vds", "vth", "vdsat")

INPUTS = """Bxphi xp_hi 0 v=v(z)+v(vcm)+v(x)
Bxnhi xn_hi 0 v=v(z)+v(vcm)-v(x)
Byphi yp_hi 0 v=v(z)+v(vcm)+v(y)
Bynhi yn_hi 0 v=v(z)+v(vcm)-v(y)
Bxplo xp_lo 0 v=v(vcm)+v(x)
Bxnlo xn_lo 0 v=v(vcm)-v(x)
Byplo yp_lo 0 v=v(vcm)+v(y)
Bynlo yn_lo 0 v=v(vcm)-v(y)"""


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None

    @classmethod
    def at(cls, corner, vdd, temp):
        return cls(corner.process, vdd, temp, corner.res, corner.cap)

    def header(self, seed=None):
        return spice.model_header(self.process, self.temp, self.res, self.cap, seed)

    @property
    def label(self):
        return f"{self.vdd:.1f} V {self.process} {self.temp:g} C"

    @property
    def tag(self):
        return f"{self.process}_{self.vdd:g}v_{self.temp:g}c"


def design_sizes():
    return load_sizes(TOP / SIZES_PATH)


def resized(base, triode=None, follower=None):
    """base with every device of a role at a new (W, L) or (W, L, fingers), W and L in um."""
    new = {"triode": triode, "follower": follower}
    devices = {}
    for name, device in base.devices.items():
        size = new[device.role]
        if size is not None:
            width, length, *fingers = size
            device = replace(device, w=float(width), l=float(length), fingers=(fingers or [device.fingers])[0])
        devices[name] = device
    return replace(base, devices=devices)


def scaled(base, scale):
    devices = {name: replace(device, w=round(device.w * scale, 6), l=round(device.l * scale, 6))
               for name, device in base.devices.items()}
    return replace(base, devices=devices)


def role_size(cell_sizes, role):
    """The one (W, L, fingers) that every device of a role shares."""
    found = {(d.w, d.l, d.fingers) for d in cell_sizes.devices.values() if d.role == role}
    if len(found) != 1:
        raise StudyError(f"{cell_sizes.path}: the {role} devices differ in size")
    return found.pop()


def divider_ohms(cell_sizes):
    return SHEET_OHMS * sum(r.l / r.w for r in cell_sizes.resistors.values())


def probe(unit, quantity):
    return f"@m.x{unit.lower()}.m{spice.DEVICE}[{quantity}]"


def instances(cell_sizes, units=None, cell=STACKED):
    """Every simulated instance as (name, transistor, W, nf). units splits a device into named units."""
    found = []
    for transistor in cell.transistors:
        device = cell_sizes.devices[transistor.name]
        names = (units or {}).get(transistor.name, (transistor.name,))
        if device.fingers % len(names):
            raise StudyError(f"{transistor.name}: {device.fingers} fingers do not split into {len(names)} units")
        for name in names:
            found.append((name, transistor, device.w / len(names), device.fingers // len(names)))
    return found


def netlist(cell_sizes, units=None, gate_shifts=None, cell=STACKED):
    lines = []
    for name, transistor, width, fingers in instances(cell_sizes, units, cell):
        gate = transistor.gate
        shift = (gate_shifts or {}).get(name, 0.0)
        if shift:
            # The kit's subcircuit takes no delvto, so a series source stands in. BSIM4 also uses
            # vth in its mobility term, so this moves Iout a little less than a delvto shift.
            lines.append(f"Vshift_{name} {gate} g_{name} dc {shift:.6g}")
            gate = f"g_{name}"
        device = cell_sizes.devices[transistor.name]
        lines.append(f"X{name} {transistor.drain} {gate} {transistor.source} {transistor.body} {spice.DEVICE} "
                     f"L={format_um(device.l)} W={format_um(width)} nf={fingers}")
    return "\n".join(lines)


def output_vectors(cell):
    """The current of each output's virtual ground. Iout is the first less the second."""
    if cell.sense != "leaving":
        raise StudyError(f"{cell.name}: its outputs are fed from VDD, and the grid takes currents leaving the cell")
    return tuple(f"i(v{output})" for output in cell.outputs)


def grid_vectors(cell):
    return ("v(x)", "v(y)", *output_vectors(cell), "i(vdd)")


def inputs(cell):
    if cell is STACKED:
        return INPUTS
    return "\n".join(f"B{name} {name} 0 v={expression}" for name, expression in input_copies(cell))


def circuit(cell_sizes, vdd, *, vcm=None, x=0.0, y_ac=False, units=None, gate_shifts=None, cell=STACKED):
    half = vdd / 2
    grounds = "\n".join(f"V{output} {output} 0 dc {half:g}" for output in cell.outputs)
    return f"""* supplies, divider load and virtual ground
Vdd vdd 0 dc {vdd:g}
Vss vss 0 dc 0
Rdivider vdd vss {divider_ohms(cell_sizes):.6g}
Vcm vcm 0 dc {half if vcm is None else vcm:.6g}
{grounds}

* inputs
Vx x 0 dc {x:g}
Vy y 0 dc 0{" ac 1" if y_ac else ""}
{inputs(cell)}

* cell
{netlist(cell_sizes, units, gate_shifts, cell)}
"""


@dataclass(frozen=True)
class Grid:
    """One 13x13 DC grid of a cell, by default the stacked cell. units splits devices into named instances, and
    gate_shifts (series gate sources) or delvto (altered in the control block) shift their thresholds, in V."""
    condition: Condition
    sizes: Sizes
    seed: int | None = None
    vcm: float | None = None
    units: dict | None = None
    gate_shifts: dict | None = None
    delvto: dict | None = None
    cell: Cell = STACKED


def deck(name, header, body, saves, commands, title="stacked multiplier"):
    """A batch deck whose control block runs commands and writes the saved vectors to the run's raw file."""
    control = "\n".join(commands)
    return f"""{title} {name}
{header}
{body}
.save {" ".join(saves)}
.control
{control}
write
quit
.endc
.end
"""


def grid_run(name, grid):
    """The deck of a grid, with every instance's region quantities saved at each point."""
    probes = [probe(unit, q) for unit, *_ in instances(grid.sizes, grid.units, grid.cell) for q in PROBES]
    alters = [f"alter {probe(unit, 'delvto')}={shift:.6g}" for unit, shift in (grid.delvto or {}).items() if shift]
    body = circuit(grid.sizes, grid.condition.vdd, vcm=grid.vcm, units=grid.units, gate_shifts=grid.gate_shifts,
                   cell=grid.cell)
    sweep = f"dc vx {-EDGE:g} {EDGE:g} {STEP:g} vy {-EDGE:g} {EDGE:g} {STEP:g}"
    saved = grid_vectors(grid.cell)
    title = "stacked multiplier" if grid.cell is STACKED else grid.cell.name.replace("_", " ")
    text = deck(name, grid.condition.header(grid.seed), body, saved + tuple(probes), [*alters, sweep], title)
    return spice.Run(name, text, saved + tuple(f"v({p})" for p in probes))


def workers():
    # two ngspice runs at a time unless told otherwise, because the cores are shared
    return spice.default_workers() if "DRAMUL_WORKERS" in os.environ else 2


def run(folder, runs):
    """Runs every deck under folder/runs and returns their vectors by run name."""
    results = spice.run_all(runs, Path(folder) / "runs", workers())
    return {r.name: vectors for r, vectors in zip(runs, results)}


def vector(vectors, name, where):
    if name not in vectors:
        raise StudyError(f"{where}: vector {name} is missing")
    return np.asarray(vectors[name], dtype=float)


def transfer(vectors, where, cell=STACKED):
    x, y, ivdd = (vector(vectors, name, where) for name in ("v(x)", "v(y)", "i(vdd)"))
    outputs = [vector(vectors, name, where) for name in output_vectors(cell)]
    iout = outputs[0] - sum(outputs[1:])
    if x.size != GRID.size ** 2 or not (np.allclose(np.unique(np.round(x, 6)), GRID)
                                        and np.allclose(np.unique(np.round(y, 6)), GRID)):
        raise StudyError(f"{where}: the sweep does not cover the {GRID.size}x{GRID.size} grid")
    product = x * y
    km = np.dot(iout, product) / np.dot(product, product)
    if not np.isfinite(km) or km <= 0:
        raise StudyError(f"{where}: Km is {km}, not a positive number")
    full_scale = km * EDGE ** 2
    centre = int(np.argmin(np.hypot(x, y)))
    result = {
        "km_ua_per_v2": km * 1e6,
        "full_scale_ua": full_scale * 1e6,
        "supply_ua": -ivdd.min() * 1e6,
        "linearity_pct": 100 * np.abs(iout - km * product).max() / full_scale,
        "iout_zero_na": iout[centre] * 1e9,
        "offset_pct": 100 * iout[centre] / full_scale,
    }

    # each output of a cell with two, its own gain and its current at the centre
    if len(outputs) > 1:
        for name, current in zip(cell.outputs, outputs):
            result[f"{name}_k_ua_per_v2"] = np.dot(current, product) / np.dot(product, product) * 1e6
            result[f"{name}_zero_na"] = current[centre] * 1e9
    return result


def region(vectors, cell_sizes, units, where, cell=STACKED):
    """Least triode and follower margins at the four corners of the input square, with where each falls."""
    x, y = vector(vectors, "v(x)", where), vector(vectors, "v(y)", where)
    corners = np.flatnonzero(np.isclose(np.abs(x), EDGE) & np.isclose(np.abs(y), EDGE))
    if corners.size != 4:
        raise StudyError(f"{where}: {corners.size} points at the corners of the input square, not 4")
    margins = {"triode": [], "follower": []}
    for unit, transistor, *_ in instances(cell_sizes, units, cell):
        value = {q: vector(vectors, f"v({probe(unit, q)})", where)[corners] for q in PROBES}
        if transistor.role == "triode":
            margin = value["vgs"] - value["vth"] - value["vds"]
        else:
            margin = value["vds"] - value["vdsat"]
        # Symmetric devices tie to within numerical noise, so margins are compared to 1 uV and a
        # tie goes to the first device by name, which keeps the reported place stable.
        margins[transistor.role] += [(round(float(m), 6), unit, x[i], y[i]) for m, i in zip(margin, corners)]
    result = {}
    for role, found in margins.items():
        least = min(found)
        result[f"{role}_margin_mv"] = least[0] * 1e3
        result[f"{role}_worst"] = least[1:]
    return result


def figures(vectors, grid, where=""):
    return {**transfer(vectors, where, grid.cell), **region(vectors, grid.sizes, grid.units, where, grid.cell)}


def measure(folder, plan):
    """Runs a plan of grids by name and returns each one's figures, with the grid under "grid"."""
    vectors = run(folder, [grid_run(name, grid) for name, grid in plan.items()])
    return {name: {"grid": grid, **figures(vectors[name], grid, name)} for name, grid in plan.items()}


# Conditions that bound a size in the studies: the region margins at the lowest supply, the supply
# current at the fast cold corner, and the transfer at the typical and the slow cold corner.
LOW_SUPPLY = (Condition("ss", LOW_VDD, COLD), Condition("ss", LOW_VDD, HOT), Condition("sf", LOW_VDD, COLD),
              Condition("fs", LOW_VDD, COLD))
HIGH_CURRENT = Condition("ff", HIGH_VDD, COLD)
TRANSFER = (Condition("tt", HIGH_VDD, ROOM), Condition("ss", LOW_VDD, COLD))
BOUNDING = tuple(dict.fromkeys(LOW_SUPPLY + (HIGH_CURRENT,) + TRANSFER))


def bounds_rule(*more):
    """The sizing rule of bounds() in words, with more clauses after the margins."""
    clauses = [f"its least triode margin over the four {LOW_VDD:.1f} V conditions is at least "
               f"{TRIODE_MARGIN_MV + TRIODE_GUARD_MV:.0f} mV ({TRIODE_MARGIN_MV:.0f} mV plus {TRIODE_GUARD_MV:.0f} mV "
               "guard)", f"its least follower margin is at least {FOLLOWER_MARGIN_MV:.0f} mV", *more]
    return ", ".join(clauses[:-1]) + " and " + clauses[-1]


def bounding_plan(prefix, cell_sizes):
    return {f"{prefix}_{condition.tag}": Grid(condition, cell_sizes) for condition in BOUNDING}


def bounds(results, prefix):
    """The bounding figures of one size from the results of its bounding_plan."""
    at = {condition: results[f"{prefix}_{condition.tag}"] for condition in BOUNDING}
    tightest = min(LOW_SUPPLY, key=lambda condition: at[condition]["triode_margin_mv"])
    result = {
        "at": at,
        "triode_least_mv": at[tightest]["triode_margin_mv"],
        "triode_least_at": f"{tightest.process} {tightest.temp:g} C",
        "follower_least_mv": min(at[condition]["follower_margin_mv"] for condition in LOW_SUPPLY),
        "supply_ua": at[HIGH_CURRENT]["supply_ua"],
        "linearity_pct": max(at[condition]["linearity_pct"] for condition in TRANSFER),
    }
    result["meets"] = {
        "triode": result["triode_least_mv"] >= TRIODE_MARGIN_MV + TRIODE_GUARD_MV,
        "follower": result["follower_least_mv"] >= FOLLOWER_MARGIN_MV,
        "supply": result["supply_ua"] < SUPPLY_LIMIT_UA,
        "linearity": result["linearity_pct"] < LINEARITY_LIMIT_PCT,
    }
    return result


def region_cells(result):
    return (f"{result['triode_margin_mv']:.0f} | {worst_at(result['triode_worst'])} "
            f"| {result['follower_margin_mv']:.0f} | {worst_at(result['follower_worst'])}")


def transfer_cells(result):
    return f"{result['km_ua_per_v2']:.1f} | {result['full_scale_ua']:.3f} | {result['linearity_pct']:.2f}"


TRANSFER_HEADER = "".join(f"| Km (uA/V2) {c.label} | FS (uA) {c.label} | linearity (%) {c.label} " for c in TRANSFER)


def transfer_section(columns, entries, cells):
    """The supply and transfer table of bounds() entries, each row led by cells(entry) under columns."""
    width = len(columns) + 1 + 3 * len(TRANSFER)
    return [
        "## Supply and transfer",
        "",
        f"The supply is at {HIGH_CURRENT.label} and includes the divider.",
        "",
        f"| {' | '.join(columns)} | supply (uA) {TRANSFER_HEADER}|",
        "|" + "---|" * width,
        *(f"| {cells(entry)} | {entry['supply_ua']:.1f} | "
          + " | ".join(transfer_cells(entry["at"][condition]) for condition in TRANSFER) + " |"
          for entry in entries),
    ]


def worst_at(worst):
    unit, x, y = worst
    return f"{unit} ({1e3 * x:+.0f}, {1e3 * y:+.0f})"


def spread(values):
    """Mean, sample sigma and mean +/- 3 sigma of a set of mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StudyError(f"{values.size} samples give no sigma")
    mean, sigma = values.mean(), values.std(ddof=1)
    return {"samples": values.size, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def spread_cells(values):
    s = spread(values)
    return f"{s['samples']} | {s['mean']:+.3f} | {s['sigma']:.3f} | {s['low']:+.2f} | {s['high']:+.2f}"


SPREAD_HEADER = "samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%)"


def publish(folder, summary, lines, notes=()):
    text = "\n".join([f"Written by run.py. {summary}", "", *lines, *(f"\n{note}" for note in notes)]) + "\n"
    write_atomic(Path(folder) / "results.md", text)
    print(text, end="")
