"""Predicted figures of one set of sizes of a cell, solved on the device tables at every corner, supply and temperature.

Each branch is a triode device under a follower. Every branch spans VDD/2 with its bodies on their
sources, so the branch seen from its own floor is the same wherever it sits: the triode's gate at
vcm + x, the follower's gate at vcm + y and its drain at VDD/2. The internal node is found where the
two currents meet, by bisection over the tables' 25 mV intervals and a linear root inside the last.
The cell (dramul.cell.Cell) says how the branches combine: which input signs each takes, through which
device its current reaches which output, and which branches the supply carries.
"""

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dramul import characterise, limits, placement, tables
from dramul.devices import device_list
from dramul.output import read_toml
from dramul.cell import STACKED
from dramul.sizes import Device, Resistor, Sizes

LIMITS_PATH = Path("signoff/stacked_multiplier.limits.toml")
BANDS_PATH = Path("design/guard_bands.toml")
TABLES_PATH = Path("build/tables")
CHARACTERISATION_PATH = Path("build/sizing/characterisation.npz")

INPUT_EDGE = 0.15
INPUT_STEPS = 6             # grid points either side of zero, 25 mV apart
BANDWIDTH_X = 0.1
SWEEP = (1e3, 1e9, 50)      # bandwidth sweep: first and last frequency, points a decade

# binding rows of the specification
ROWS = ("supply_current", "triode_margin", "follower_margin", "linearity", "x_feedthrough", "y_feedthrough",
        "offset", "bandwidth")
AREA_ROW = "area"


class SizingError(Exception):
    pass


# limits and guard bands

@dataclass(frozen=True)
class Limit:
    name: str
    low: float | None
    high: float | None
    corners: tuple


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str | None


@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    res: str | None
    vdd: float
    temp: float


@dataclass(frozen=True)
class Limits:
    path: Path
    corners: tuple
    supplies: tuple
    temperatures: tuple
    rows: dict
    area: Limit

    def conditions(self):
        """Every corner, supply and temperature of the binding rows, corner by corner."""
        return [Condition(corner.name, corner.process, corner.res, vdd, temp)
                for corner in self.corners for vdd in self.supplies for temp in self.temperatures]


def load_limits(path=LIMITS_PATH):
    """The binding rows and the area row of the locked limits, all held at one set of conditions."""
    path = Path(path)
    try:
        loaded = limits.load(path)
    except limits.LimitsError as error:
        raise SizingError(str(error)) from None
    for name in (*ROWS, AREA_ROW):
        if name not in loaded.rows:
            raise SizingError(f"{path}: no [[spec]] row named {name!r}")
    corners = tuple(Corner(c.name, c.process, c.res) for c in loaded.corners.values())
    first = loaded.rows["supply_current"]
    rows = {}
    for name in ROWS:
        row = loaded.rows[name]
        if (row.supplies, row.temperatures) != (first.supplies, first.temperatures):
            raise SizingError(f"{path}: spec {name} is held at other supplies or temperatures than supply_current, "
                              "and the sizer solves one set of conditions")
        rows[name] = Limit(name, row.min, row.max, row.corners or tuple(c.name for c in corners))
    area = loaded.rows[AREA_ROW]
    return Limits(path, corners, first.supplies, first.temperatures, rows, Limit(AREA_ROW, area.min, area.max, ()))


@dataclass(frozen=True)
class Band:
    row: str
    kind: str               # "relative" or "absolute", in the row's own unit
    value: float
    reason: str
    history: tuple = ()

    def amount(self, figure):
        return self.value * abs(figure) if self.kind == "relative" else self.value


BAND_KEYS = {"relative", "absolute", "reason", "history"}


def load_bands(path=BANDS_PATH, rows=ROWS):
    """One guard band a binding row, each with the reason for its size."""
    path = Path(path)
    data = read_toml(path, SizingError)
    bands = {}
    for name, entry in data.items():
        if name not in rows:
            raise SizingError(f"{path}: [{name}] is no binding row of the specification")
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: {name} must be a table")
        extra = sorted(set(entry) - BAND_KEYS)
        if extra:
            raise SizingError(f"{path}: {name} has unknown keys {', '.join(extra)}")
        kinds = [kind for kind in ("relative", "absolute") if kind in entry]
        if len(kinds) != 1:
            raise SizingError(f"{path}: {name} needs exactly one of relative or absolute")
        value = entry[kinds[0]]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"{path}: {name}.{kinds[0]} must be a number of at least 0, not {value!r}")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise SizingError(f"{path}: {name}.reason is missing")
        history = entry.get("history", [])
        if not isinstance(history, list) or not all(isinstance(line, str) for line in history):
            raise SizingError(f"{path}: {name}.history must be a list of strings")
        bands[name] = Band(name, kinds[0], float(value), reason.strip(), tuple(history))
    missing = [name for name in rows if name not in bands]
    if missing:
        raise SizingError(f"{path}: no band for {', '.join(missing)}")
    return bands


# topology

@dataclass(frozen=True)
class Route:
    """How one branch of a cell enters the figures. The branch's current at (x, y) is the solved branch
    B(x_sign x, y_sign y); it adds to Iout with output_sign, reaching the output through its triode (the
    triode's source is an output net) or through its follower (the follower's drain is)."""
    triode: str
    follower: str
    half: str
    x_sign: int
    y_sign: int
    output: str             # the output net it reaches
    through: str            # "triode" or "follower"
    output_sign: int
    supplied: bool          # the supply carries its current


INPUT_NET = re.compile(r"^([xy])([pn])(_|$)")


def _input_sign(cell, device, axis):
    match = INPUT_NET.match(device.gate)
    if not match or match.group(1) != axis:
        raise SizingError(f"{cell.name}: {device.name}'s gate {device.gate} is not a copy of {axis} "
                          f"({axis}p_... or {axis}n_...)")
    return 1 if match.group(2) == "p" else -1


@functools.cache
def routes(cell):
    """Every branch of the cell from its transistor table, in the table's order of the triodes. Each branch
    must span VDD/2 (an output sits on a VDD/2 virtual ground in the benches) with each body on its source,
    which is the branch that the solve finds."""
    if not 1 <= len(cell.outputs) <= 2:
        raise SizingError(f"{cell.name}: Iout leaves one output or is the difference of two, not "
                          f"{len(cell.outputs)}")
    # each net's potential in units of VDD
    level = {"vss": 0.0, "vdd": 1.0, **{net: 0.5 for net in cell.outputs}}
    found = []
    for triode in (d for d in cell.transistors if d.role == "triode"):
        followers = [d for d in cell.transistors if d.role == "follower" and d.source == triode.drain]
        if len(followers) != 1:
            raise SizingError(f"{cell.name}: {triode.name}'s drain {triode.drain} is the source of "
                              f"{len(followers)} followers, not one")
        follower = followers[0]
        for device in (triode, follower):
            if device.body != device.source:
                raise SizingError(f"{cell.name}: {device.name}'s body is on {device.body}, not on its source "
                                  f"{device.source} as in the device tables")
        if triode.source not in level or follower.drain not in level or \
                level[follower.drain] - level[triode.source] != 0.5:
            raise SizingError(f"{cell.name}: the branch of {triode.name} and {follower.name} runs from "
                              f"{triode.source} to {follower.drain}, not across VDD/2")
        # Spanning VDD/2, the branch has one end on an output. Its current enters the cell at the follower's
        # drain and leaves at the triode's source.
        if triode.source in cell.outputs:
            output, through, entering = triode.source, "triode", -1
        else:
            output, through, entering = follower.drain, "follower", 1
        # Iout is the current that leaves a single output; of two, the first's less the second's in the cell's sense
        sense = -entering if cell.sense == "leaving" else entering
        sign = sense if len(cell.outputs) == 1 or output == cell.outputs[0] else -sense
        found.append(Route(triode.name, follower.name, triode.half, _input_sign(cell, triode, "x"),
                           _input_sign(cell, follower, "y"), output, through, sign,
                           triode.half in cell.supply_halves))
    if not found or not any(route.supplied for route in found):
        raise SizingError(f"{cell.name}: no branch that the supply carries")
    return tuple(found)


def signed_sum(terms):
    """Sum of (sign, value) pairs, left to right."""
    total = None
    for sign, value in terms:
        if total is None:
            total = value if sign > 0 else -value
        else:
            total = total + value if sign > 0 else total - value
    return total


def branch_grid(currents, route):
    """The branch currents of one route over the input grid (x on axis 1, y on axis 2)."""
    return currents[:, ::route.x_sign, ::route.y_sign]


# candidate sizes

@dataclass(frozen=True)
class Candidate:
    triode_length: float
    triode_finger: float
    triode_fingers: int
    follower_length: float
    follower_finger: float
    follower_fingers: int
    segments: int
    segment_width: float = characterise.SEGMENT_WIDTH
    segment_length: float = characterise.SEGMENT_LENGTH

    @property
    def triode_width(self):
        return round(self.triode_finger * self.triode_fingers, 6)

    @property
    def follower_width(self):
        return round(self.follower_finger * self.follower_fingers, 6)

    @property
    def ratio(self):
        """Follower W/L over triode W/L."""
        return (self.follower_width / self.follower_length) / (self.triode_width / self.triode_length)

    @property
    def gate_area(self):
        return 4 * (self.triode_width * self.triode_length + self.follower_width * self.follower_length)

    def key(self):
        return (self.triode_length, self.follower_length, self.triode_fingers, self.follower_fingers,
                self.triode_finger, self.follower_finger, self.segments)

    def sizes(self, path=Path("candidate"), cell=STACKED):
        """The candidate as the sizes loader gives it for the cell, every device of a role alike."""
        shapes = {"triode": (self.triode_width, self.triode_length, self.triode_fingers),
                  "follower": (self.follower_width, self.follower_length, self.follower_fingers)}
        # triodes before followers, stack by stack, each in the order of its number (M1 to M4, M1F to M4F)
        ordered = sorted(cell.transistors, key=lambda d: (d.role != "triode", d.name[2:], d.name))
        devices = {device.name: Device(device.name, device.role, *shapes[device.role]) for device in ordered}
        resistors = {}
        for prefix, role in (("RU", "divider_upper"), ("RL", "divider_lower")):
            for index in range(1, self.segments + 1):
                name = f"{prefix}{index}"
                resistors[name] = Resistor(name, role, self.segment_width, self.segment_length)
        return Sizes(Path(path), devices, resistors)


def area_um2(candidate, cell=STACKED):
    """Cell area from the assembly's placement arithmetic, with the generator's unit outlines. The placement
    draws the stacked cell's arrays, so a cell of several arrays is placed as that many copies of them."""
    sizes = candidate.sizes()
    outlines = {name: placement.unit_outline(cell["w"], cell["l"])
                for name, cell in device_list(sizes).items() if cell["kind"] == "nfet"}
    segment = placement.segment_box(candidate.segment_width, candidate.segment_length)
    return placement.cell_boundary(sizes, outlines, segment, cell.arrays).area


# device tables

FIELDS = ("id_per_w", "gm_per_id", "gds", "cgg", "triode_margin", "follower_margin")


@dataclass
class Model:
    """Every table the conditions need, stacked, with the kit figures beside them."""
    conditions: list
    points: list            # (process, temperature) of each stacked table
    point_of: np.ndarray    # stacked table of each condition
    lengths: tuple
    finger_widths: tuple
    grid: np.ndarray
    data: dict              # field: (point, length, finger width, vgs, vds)
    kit: characterise.Characterisation

    @property
    def step(self):
        return float(self.grid[1] - self.grid[0])


def load_model(limits, tables_path=TABLES_PATH, characterisation_path=CHARACTERISATION_PATH):
    conditions = limits.conditions()
    points = sorted({(c.process, c.temp) for c in conditions}, key=lambda p: (p[0], p[1]))
    loaded = []
    for process, temperature in points:
        try:
            loaded.append(tables.load_corner(tables_path, process, temperature))
        except tables.TablesError as error:
            raise SizingError(str(error)) from None
    first = loaded[0]
    for table in loaded[1:]:
        if (table.lengths, table.finger_widths) != (first.lengths, first.finger_widths) or \
                not np.array_equal(table.vgs, first.vgs):
            raise SizingError(f"{table.path}: its grid or geometry differs from {first.path}")
    data = {field: np.stack([table.data[field] for table in loaded]) for field in FIELDS}
    point_of = np.array([points.index((c.process, c.temp)) for c in conditions])

    try:
        kit = characterise.load(characterisation_path)
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from None
    for process, temperature in points:
        if process not in kit.processes or temperature not in kit.temperatures:
            raise SizingError(f"{kit.path}: holds no threshold steps at {process} {temperature:g} C")
    if tuple(kit.lengths) != tuple(first.lengths):
        raise SizingError(f"{kit.path}: its lengths {kit.lengths} are not the tables' {first.lengths}")
    model = Model(conditions, points, point_of, first.lengths, first.finger_widths, first.vgs, data, kit)
    if abs(INPUT_STEPS * model.step - INPUT_EDGE) > 1e-9:
        raise SizingError(f"{first.path}: its {1e3 * model.step:g} mV grid does not step the inputs to "
                          f"+/-{1e3 * INPUT_EDGE:g} mV in {INPUT_STEPS}")
    for condition in conditions:
        half = condition.vdd / 2 / model.step
        if abs(half - round(half)) > 1e-6:
            raise SizingError(f"{limits.path}: VDD/2 at {condition.vdd:g} V is not on the tables' "
                              f"{1e3 * model.step:g} mV grid")
    return model


@dataclass(frozen=True)
class Unit:
    """Where a device of one length and finger width sits in the stacked tables. A table's gds and Cgg
    belong to one unit of the table's own finger width, and the blend of two widths stands for the
    finger width between them."""
    length: int
    below: int
    above: int
    share: float            # weight of the wider table width
    finger: float           # um
    fingers: int

    @property
    def width(self):
        return self.finger * self.fingers

    def gather(self, model, field, point, vgs, vds):
        values = model.data[field]
        low = values[point, self.length, self.below, vgs, vds]
        if self.share == 0:
            return low
        return low + self.share * (values[point, self.length, self.above, vgs, vds] - low)


def unit(model, length, finger, fingers):
    matches = [index for index, value in enumerate(model.lengths) if abs(value - length) < 1e-9]
    if not matches:
        raise SizingError(f"length {length:g} um is not one of the tables' lengths {model.lengths}")
    widths = model.finger_widths
    if not widths[0] - 1e-9 <= finger <= widths[-1] + 1e-9:
        raise SizingError(f"finger width {finger:g} um is outside the tables' {widths[0]:g} to {widths[-1]:g} um")
    above = next(index for index, value in enumerate(widths) if value >= finger - 1e-9)
    below = max(above - 1, 0)
    share = 0.0 if above == below else (finger - widths[below]) / (widths[above] - widths[below])
    if share >= 1 - 1e-12:
        below, share = above, 0.0
    return Unit(matches[0], below, above, share, finger, fingers)


# branch solve

@dataclass
class Bias:
    """Grid indices of one branch at every condition (axis 0) and input point (x on axis 1, y on axis 2)."""
    point: np.ndarray       # stacked table
    vcm: np.ndarray         # VDD/2, the follower's drain
    gate: np.ndarray        # triode gate, vcm + x
    y: np.ndarray           # follower gate above vcm

    def triode(self, k):
        return self.gate, k

    # the follower's gate sits y above vcm and its drain at vcm, so it moves along a diagonal of the grid
    def follower(self, k):
        return self.vcm + self.y - k, self.vcm - k

    def at(self, x_index, y_index):
        return Bias(*(a[:, x_index, y_index] for a in (self.point, self.vcm, self.gate, self.y)))


def bias(model, steps=INPUT_STEPS, shift=0):
    """Grid indices of the branch at every condition. shift raises the follower's gate above the triode's
    common mode by whole grid steps, one value for every condition or one a condition."""
    offsets = np.arange(-steps, steps + 1)
    centre = np.array([round(c.vdd / 2 / model.step) for c in model.conditions])
    shape = (len(model.conditions), offsets.size, offsets.size)
    shift = np.asarray(shift)
    if shift.ndim > 1 or shift.size not in (1, len(model.conditions)) or shift.dtype.kind not in "iu":
        raise SizingError(f"a shift is one whole number of grid steps or one a condition, not {shift!r}")
    y = np.broadcast_to(offsets[None, None, :] + np.reshape(shift, (-1, 1, 1)), shape)
    vcm = np.broadcast_to(centre[:, None, None], shape)
    gates = vcm + y
    if gates.min() < 0 or gates.max() >= model.grid.size:
        raise SizingError(f"the follower's gate reaches {model.step * gates.min():.3f} to "
                          f"{model.step * gates.max():.3f} V, off the tables' {model.grid[0]:g} to "
                          f"{model.grid[-1]:g} V")
    return Bias(np.broadcast_to(model.point_of[:, None, None], shape), vcm, vcm + offsets[None, :, None], y)


@dataclass
class Branch:
    """One branch solved at every condition and input point."""
    bias: Bias
    lower: np.ndarray       # grid index below the node
    fraction: np.ndarray    # position of the node inside its interval
    current: np.ndarray     # A
    node: np.ndarray        # V, triode drain above the half's floor
    triode_margin: np.ndarray
    follower_margin: np.ndarray

    def at(self, x_index, y_index):
        return Branch(self.bias.at(x_index, y_index),
                      *(a[:, x_index, y_index] for a in (self.lower, self.fraction, self.current, self.node,
                                                         self.triode_margin, self.follower_margin)))


def interpolate(model, device, field, point, indices, lower, fraction):
    """A table field at the solved node, linear between the two grid points about it."""
    start = device.gather(model, field, point, *indices(lower))
    end = device.gather(model, field, point, *indices(lower + 1))
    return start + (end - start) * fraction


def solve_branch(model, triode, follower, steps=INPUT_STEPS, shift=0):
    where = bias(model, steps, shift)

    def triode_current(k):
        return triode.width * triode.gather(model, "id_per_w", where.point, *where.triode(k))

    def follower_current(k):
        return follower.width * follower.gather(model, "id_per_w", where.point, *where.follower(k))

    # the node lies between the floor (no triode current) and vcm (no follower current)
    low = np.zeros_like(where.vcm)
    high = where.vcm.copy()
    for _ in range(int(math.ceil(math.log2(max(int(where.vcm.max()), 2))))):
        middle = (low + high) // 2
        below = triode_current(middle) < follower_current(middle)
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    if np.any(high - low != 1):
        raise SizingError("the branch solve did not close on one grid interval")
    # A node above the follower's gate means the bisection read a negative gate index, which numpy wraps.
    if np.any(high > where.vcm + where.y):
        raise SizingError("the branch solve rose past the follower's gate")

    t0, t1 = triode_current(low), triode_current(low + 1)
    f0, f1 = follower_current(low), follower_current(low + 1)
    fraction = (f0 - t0) / ((t1 - t0) - (f1 - f0))
    if np.any((fraction < -1e-9) | (fraction > 1 + 1e-9)):
        raise SizingError("the branch currents do not cross inside the interval found")
    return Branch(where, low, fraction, t0 + (t1 - t0) * fraction, (low + fraction) * model.step,
                  interpolate(model, triode, "triode_margin", where.point, where.triode, low, fraction),
                  interpolate(model, follower, "follower_margin", where.point, where.follower, low, fraction))


def small_signal(model, device, branch, indices):
    """Current, gm, gds and Cgg of a whole device at the solved node of a branch (one input point)."""
    point, low, fraction = branch.bias.point, branch.lower, branch.fraction
    current = device.width * interpolate(model, device, "id_per_w", point, indices, low, fraction)
    return {
        "current": current,
        "gm": current * interpolate(model, device, "gm_per_id", point, indices, low, fraction),
        "gds": device.fingers * interpolate(model, device, "gds", point, indices, low, fraction),
        "cgg": device.fingers * interpolate(model, device, "cgg", point, indices, low, fraction),
        "vgs": model.step * (indices(low)[0] + fraction * (indices(low + 1)[0] - indices(low)[0])),
        "vds": model.step * (indices(low)[1] + fraction * (indices(low + 1)[1] - indices(low)[1])),
    }


# figures

def divider_current(model, segments):
    kit = model.kit
    if not 1 <= segments <= kit.divider_current.shape[2]:
        raise SizingError(f"{kit.path}: holds divider strings of 1 to {kit.divider_current.shape[2]} "
                          f"segments, not {segments}")
    values = []
    for condition in model.conditions:
        corner = kit.divider_corners.index("nominal" if condition.res is None else condition.res)
        values.append(kit.divider_current[corner, kit.temperatures.index(condition.temp), segments - 1,
                                          kit.supplies.index(condition.vdd)])
    return np.array(values)


def transfer(model, branch, divider, cell):
    """Supply, gain, linearity and feedthrough from the branch over the grid, as the transfer bench takes them.
    Iout sums the cell's branches with their signs, and the supply carries the branches of its supply halves."""
    currents = branch.current
    output = signed_sum((route.output_sign, branch_grid(currents, route)) for route in routes(cell))
    supplied = signed_sum((1, branch_grid(currents, route)) for route in routes(cell) if route.supplied)
    inputs = model.step * np.arange(-INPUT_STEPS, INPUT_STEPS + 1)
    product = inputs[:, None] * inputs[None, :]
    km = np.sum(output * product, axis=(1, 2)) / np.sum(product * product)
    if not np.all(np.isfinite(km)) or np.any(km <= 0):
        raise SizingError("the predicted Km is not finite and positive at every condition")
    full_scale = km * INPUT_EDGE ** 2
    centre = INPUT_STEPS
    on_x = np.abs(output[:, :, centre] - output[:, centre, centre, None]).max(axis=1)
    on_y = np.abs(output[:, centre, :] - output[:, centre, centre, None]).max(axis=1)
    corners = np.ix_(range(len(model.conditions)), (0, -1), (0, -1))
    # the offset bench takes its full scale from the four corners of the input square alone
    square = output[:, -1, -1] + output[:, 0, 0] - output[:, -1, 0] - output[:, 0, -1]
    return {
        "supply_ua": 1e6 * (supplied.max(axis=(1, 2)) + divider),
        "divider_ua": 1e6 * divider,
        "km_ua_per_v2": 1e6 * km,
        "full_scale_ua": 1e6 * full_scale,
        "linearity_pct": 100 * np.abs(output - km[:, None, None] * product).max(axis=(1, 2)) / full_scale,
        "x_feedthrough_pct": 100 * on_x / full_scale,
        "y_feedthrough_pct": 100 * on_y / full_scale,
        "triode_margin_mv": 1e3 * branch.triode_margin[corners].min(axis=(1, 2)),
        "follower_margin_mv": 1e3 * branch.follower_margin[corners].min(axis=(1, 2)),
        "offset_full_scale_ua": 1e6 * square / 4,
        "offset_mean_pct": 100 * output[:, centre, centre] / (square / 4),
    }


def threshold_ratio(model, length_index, vgs, vds):
    """The kit's threshold-step ratio at each condition's bias, bilinear on its coarser grid."""
    kit = model.kit
    process = np.array([kit.processes.index(c.process) for c in model.conditions])
    temperature = np.array([kit.temperatures.index(c.temp) for c in model.conditions])
    step = kit.grid[1] - kit.grid[0]
    top = kit.grid.size - 2
    gate = np.clip(vgs / step, 0, top + 1)
    drain = np.clip(vds / step, 0, top + 1)
    g0 = np.minimum(np.floor(gate).astype(int), top)
    d0 = np.minimum(np.floor(drain).astype(int), top)
    a, b = gate - g0, drain - d0
    table = kit.threshold_ratio[process, temperature, length_index]
    rows = np.arange(len(model.conditions))
    return ((1 - a) * (1 - b) * table[rows, g0, d0] + a * (1 - b) * table[rows, g0 + 1, d0]
            + (1 - a) * b * table[rows, g0, d0 + 1] + a * b * table[rows, g0 + 1, d0 + 1])


def offset(model, candidate, triode, follower, branch, figures, cell):
    """Sigma of Iout(0, 0) from each device's threshold step and the kit's mismatch (Pelgrom). Every branch of
    the cell reaches the output with its own two devices, so the branch sigmas add in quadrature."""
    centre = branch.at(INPUT_STEPS, INPUT_STEPS)
    upper = small_signal(model, triode, centre, centre.bias.triode)
    lower = small_signal(model, follower, centre, centre.bias.follower)
    triode_step = -threshold_ratio(model, triode.length, upper["vgs"], upper["vds"]) * upper["gm"]
    follower_step = -threshold_ratio(model, follower.length, lower["vgs"], lower["vds"]) * lower["gm"]

    # the node moves until both currents agree again
    conductance = upper["gds"] + lower["gm"] + lower["gds"]
    triode_gain = triode_step * (lower["gm"] + lower["gds"]) / conductance
    follower_gain = follower_step * upper["gds"] / conductance

    pelgrom = model.kit.pelgrom
    triode_sigma = pelgrom / math.sqrt(candidate.triode_width * candidate.triode_length)
    follower_sigma = pelgrom / math.sqrt(candidate.follower_width * candidate.follower_length)
    branch_sigma = np.hypot(triode_gain * triode_sigma, follower_gain * follower_sigma)
    # each branch with its own two devices, four in either cell
    sigma = 100 * math.sqrt(len(routes(cell))) * branch_sigma / (1e-6 * figures["offset_full_scale_ua"])
    mean = figures["offset_mean_pct"]
    return {"offset_sigma_pct": sigma, "offset_low_pct": mean - 3 * sigma, "offset_high_pct": mean + 3 * sigma,
            "triode_threshold_ratio": -triode_step / upper["gm"],
            "follower_threshold_ratio": -follower_step / lower["gm"]}


def frequencies():
    first, last, per_decade = SWEEP
    decades = math.log10(last / first)
    return np.logspace(math.log10(first), math.log10(last), int(round(decades * per_decade)) + 1)


def branch_response(upper, lower, omega):
    """Small-signal current of one branch per volt on its follower's gate, seen through each of its devices.

    The follower's gate couples to the node through its whole Cgg (its body is on its source), and the
    triode's drain takes half of the triode's Cgg. The first is the triode's current, which a branch whose
    triode's source is an output hands it (the stacked cell's upper half), the second the follower's channel
    current, which reaches the output at the follower's drain (the stacked cell's lower half, every branch of
    the reference)."""
    s = 1j * omega[None, :]
    gds, gm, gds_f = upper["gds"][:, None], lower["gm"][:, None], lower["gds"][:, None]
    coupling = lower["cgg"][:, None]
    node = coupling + upper["cgg"][:, None] / 2
    swing = (gm + s * coupling) / (gds + gm + gds_f + s * node)
    return gds * swing, gm - (gm + gds_f) * swing


def response(model, triode, follower, branch, cell):
    """Iout / y of the bandwidth bench: x = +/-BANDWIDTH_X and every y copy driven with its own sign. Each
    branch sits at its own x and adds through the device that reaches its output; the branches of each half
    are summed first, then the halves."""
    steps = round(BANDWIDTH_X / model.step)
    omega = 2 * math.pi * frequencies()
    at = {}
    for x_sign in (1, -1):
        point = branch.at(INPUT_STEPS + x_sign * steps, INPUT_STEPS)
        upper, lower = branch_response(small_signal(model, triode, point, point.bias.triode),
                                       small_signal(model, follower, point, point.bias.follower), omega)
        at[x_sign] = {"triode": upper, "follower": lower}
    halves = {}
    for route in routes(cell):
        halves.setdefault(route.half, []).append((route.output_sign * route.y_sign, at[route.x_sign][route.through]))
    return signed_sum((1, signed_sum(terms)) for terms in halves.values())


def bandwidth(model, triode, follower, branch, cell):
    """Lowest frequency at which Iout / y leaves +/-3 dB of its first value, at x = +/-BANDWIDTH_X."""
    found = response(model, triode, follower, branch, cell)
    gain = 20 * np.log10(np.abs(found) / np.abs(found[:, :1]))
    outside = np.abs(gain) > 3
    result = np.full(len(model.conditions), frequencies()[-1] / 1e6)
    for row in np.flatnonzero(outside.any(axis=1)):
        index = int(np.argmax(outside[row]))
        result[row] = frequencies()[index] / 1e6
    return {"bandwidth_mhz": result}


@dataclass
class Prediction:
    candidate: Candidate
    conditions: list
    figures: dict           # name: one value a condition
    area: float


def predict(model, candidate, cell, shift=0):
    """Every figure of the cell at the candidate's sizes. One branch solve serves every branch of either cell.
    shift is the follower's gate common mode above the triode's, in grid steps (see bias)."""
    triode = unit(model, candidate.triode_length, candidate.triode_finger, candidate.triode_fingers)
    follower = unit(model, candidate.follower_length, candidate.follower_finger, candidate.follower_fingers)
    branch = solve_branch(model, triode, follower, shift=shift)
    figures = transfer(model, branch, divider_current(model, candidate.segments), cell)
    figures.update(offset(model, candidate, triode, follower, branch, figures, cell))
    figures.update(bandwidth(model, triode, follower, branch, cell))
    return Prediction(candidate, model.conditions, figures, area_um2(candidate, cell))
