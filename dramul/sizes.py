"""Loader for design/sizes.toml. Every build step reads sizes through here."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from dramul.cell import STACKED
from dramul.output import read_toml

DEFAULT_PATH = Path("design/sizes.toml")

# nfet_g5v0d10v5 and res_xhigh_po limits of the kit, in um
FET_W_MIN = 0.42
FET_L_MIN = 0.5
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_L_MIN = 0.5
GRID = 0.005

# the arrays place 2 or 4 units a device, and the generator draws an odd multiple of the grid one step wider,
# so a finger width must be an even multiple of it
FINGER_COUNTS = (2, 4)
FINGER_STEP = 2 * GRID

DEVICE_KEYS = {"role", "w", "l", "fingers"}
RESISTOR_KEYS = {"role", "w", "l"}
RESISTOR_NAME = re.compile(r"^R([UL])(\d+)$")


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    w: float
    l: float
    fingers: int

    @property
    def unit_w(self):
        return round(self.w / self.fingers, 6)


@dataclass(frozen=True)
class Resistor:
    name: str
    role: str
    w: float
    l: float


@dataclass(frozen=True)
class Sizes:
    path: Path
    devices: dict
    resistors: dict

    def string(self, role):
        return [r for r in self.resistors.values() if r.role == role]


def format_um(value):
    """A size in um as SPICE and Tcl take it, exact to the 5 nm grid."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _on_grid(value, step=GRID):
    return abs(value / step - round(value / step)) < 1e-6


def _number(path, key, table, field, low, integer=False):
    if field not in table:
        raise SizesError(f"{path}: {key}.{field} is missing")
    value = table[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{path}: {key}.{field} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SizesError(f"{path}: {key}.{field} must be finite, not {value!r}")
    if integer and value != int(value):
        raise SizesError(f"{path}: {key}.{field} must be a whole number, not {value!r}")
    if value < low:
        raise SizesError(f"{path}: {key}.{field} is {value}, below the least allowed {low}")
    return int(value) if integer else float(value)


def _role(path, key, table, expected):
    role = table.get("role")
    if role is None:
        raise SizesError(f"{path}: {key}.role is missing")
    if role != expected:
        raise SizesError(f"{path}: {key}.role is {role!r}, expected {expected!r}")
    return role


def _unknown(path, key, table, allowed):
    extra = sorted(set(table) - allowed)
    if extra:
        raise SizesError(f"{path}: {key} has unknown keys {', '.join(extra)}")


def _device(path, name, table, expected_role):
    key = f"device.{name}"
    if not isinstance(table, dict):
        raise SizesError(f"{path}: {key} must be a table")
    _unknown(path, key, table, DEVICE_KEYS)
    role = _role(path, key, table, expected_role)
    w = _number(path, key, table, "w", FET_W_MIN)
    l = _number(path, key, table, "l", FET_L_MIN)
    fingers = _number(path, key, table, "fingers", 1, integer=True)
    if fingers not in FINGER_COUNTS:
        raise SizesError(f"{path}: {key}.fingers is {fingers}, but a device is drawn as "
                         f"{' or '.join(map(str, FINGER_COUNTS))} units")
    device = Device(name, role, w, l, fingers)
    if device.unit_w < FET_W_MIN:
        raise SizesError(f"{path}: {key}.w over {fingers} fingers gives {device.unit_w} um, below {FET_W_MIN}")
    if not _on_grid(l):
        raise SizesError(f"{path}: {key}.l is off the {GRID} um grid")
    if not _on_grid(device.unit_w, FINGER_STEP):
        raise SizesError(f"{path}: {key}.w over {fingers} fingers gives {device.unit_w} um, off the "
                         f"{format_um(FINGER_STEP)} um finger step")
    return device


def _resistor(path, name, table):
    key = f"resistor.{name}"
    if not isinstance(table, dict):
        raise SizesError(f"{path}: {key} must be a table")
    match = RESISTOR_NAME.match(name)
    if not match:
        raise SizesError(f"{path}: {key} is not a divider segment name (RU1, RL1, ...)")
    _unknown(path, key, table, RESISTOR_KEYS)
    expected = "divider_upper" if match.group(1) == "U" else "divider_lower"
    role = _role(path, key, table, expected)
    w = _number(path, key, table, "w", min(RES_WIDTHS))
    if not any(abs(w - allowed) < 1e-6 for allowed in RES_WIDTHS):
        raise SizesError(f"{path}: {key}.w is {w}, not one of the kit's widths {RES_WIDTHS}")
    l = _number(path, key, table, "l", RES_L_MIN)
    if not _on_grid(l):
        raise SizesError(f"{path}: {key}.l is off the {GRID} um grid")
    return Resistor(name, role, w, l)


def load(path=DEFAULT_PATH, cell=STACKED):
    path = Path(path)
    data = read_toml(path, SizesError)

    _unknown(path, "the file", data, {"device", "resistor"})
    device_tables = data.get("device")
    if not isinstance(device_tables, dict):
        raise SizesError(f"{path}: device table is missing")
    devices = {}
    for transistor in cell.transistors:
        if transistor.name not in device_tables:
            raise SizesError(f"{path}: device.{transistor.name} is missing")
        devices[transistor.name] = _device(path, transistor.name, device_tables[transistor.name], transistor.role)
    extra = sorted(set(device_tables) - set(devices))
    if extra:
        raise SizesError(f"{path}: device.{extra[0]} is not a device of the cell")

    resistor_tables = data.get("resistor")
    if not isinstance(resistor_tables, dict):
        raise SizesError(f"{path}: resistor table is missing")
    resistors = {name: _resistor(path, name, table) for name, table in resistor_tables.items()}
    lengths = []
    for role, prefix in (("divider_upper", "RU"), ("divider_lower", "RL")):
        numbers = sorted(int(name[2:]) for name, r in resistors.items() if r.role == role)
        if not numbers:
            raise SizesError(f"{path}: resistor.{prefix}1 is missing")
        expected = list(range(1, len(numbers) + 1))
        if numbers != expected:
            gap = next(n for n in expected if n not in numbers)
            raise SizesError(f"{path}: resistor.{prefix}{gap} is missing")
        lengths.append(len(numbers))
    upper, lower = lengths
    if upper != lower:
        raise SizesError(f"{path}: resistor strings differ in length ({upper} upper, {lower} lower segments)")
    return Sizes(path, devices, resistors)


def divider_chain(sizes, role, top, bottom, tag):
    """The segments of one string in series order, each with the nets at its two ends."""
    chain = sorted(sizes.string(role), key=lambda r: int(r.name[2:]))
    nets = [top] + [f"{tag}{index}" for index in range(1, len(chain))] + [bottom]
    return [(resistor, nets[index], nets[index + 1]) for index, resistor in enumerate(chain)]
