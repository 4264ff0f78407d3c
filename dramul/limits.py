"""Loader for the locked limits file: its corners, supply points, temperatures and row bounds."""

import math
from dataclasses import dataclass
from pathlib import Path

from dramul.output import read_toml
from dramul.spice import PROCESSES

DEFAULT_PATH = Path("signoff/stacked_multiplier.limits.toml")
PASSIVES = ("low", "high")


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


@dataclass(frozen=True)
class Row:
    name: str
    min: float | None
    max: float | None
    supplies: tuple
    temperatures: tuple
    corners: tuple = ()     # the corners that the row names, or none for every corner
    figure: str = ""        # BENCH.NAME
    stretch: bool = False


@dataclass(frozen=True)
class Limits:
    path: Path
    corners: dict
    rows: dict

    @property
    def supplies(self):
        return tuple(sorted({vdd for row in self.rows.values() for vdd in row.supplies}))

    @property
    def temperatures(self):
        return tuple(sorted({temp for row in self.rows.values() for temp in row.temperatures}))

    def corner(self, name):
        if name not in self.corners:
            raise LimitsError(f"{self.path}: corner {name!r} is not defined")
        return self.corners[name]

    def minimum(self, name):
        return self._bound(name, "min")

    def maximum(self, name):
        return self._bound(name, "max")

    def _bound(self, name, side):
        if name not in self.rows:
            raise LimitsError(f"{self.path}: spec.{name} is not defined")
        value = getattr(self.rows[name], side)
        if value is None:
            raise LimitsError(f"{self.path}: spec.{name}.{side} is missing")
        return value


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: {key} must be a finite number, not {value!r}")
    return float(value)


def _numbers(path, key, value):
    if not isinstance(value, list) or not value:
        raise LimitsError(f"{path}: {key} must be a list of numbers")
    return tuple(_number(path, f"{key}[{index}]", item) for index, item in enumerate(value))


def _text(path, key, table, field):
    value = table.get(field)
    if not isinstance(value, str) or not value:
        raise LimitsError(f"{path}: {key}.{field} must be a name, not {value!r}")
    return value


def _named(path, kind, index, table):
    if not isinstance(table, dict):
        raise LimitsError(f"{path}: {kind}[{index}] must be a table")
    return _text(path, f"{kind}[{index}]", table, "name")


def _corner(path, index, table):
    name = _named(path, "corner", index, table)
    key = f"corner.{name}"
    process = _text(path, key, table, "process")
    if process not in PROCESSES:
        raise LimitsError(f"{path}: {key}.process is {process!r}, not one of {', '.join(PROCESSES)}")
    passives = {}
    for field in ("res", "cap"):
        value = table.get(field)
        if value is not None and value not in PASSIVES:
            raise LimitsError(f"{path}: {key}.{field} is {value!r}, not one of {', '.join(PASSIVES)}")
        passives[field] = value
    for field in ("vdd", "temp"):
        if field not in table:
            raise LimitsError(f"{path}: {key}.{field} is missing")
    return Corner(name, process, _number(path, f"{key}.vdd", table["vdd"]),
                  _number(path, f"{key}.temp", table["temp"]), **passives)


def _row(path, index, table):
    name = _named(path, "spec", index, table)
    key = f"spec.{name}"
    bounds = {side: _number(path, f"{key}.{side}", table[side]) if side in table else None
              for side in ("min", "max")}
    if bounds["min"] is None and bounds["max"] is None:
        raise LimitsError(f"{path}: {key} has neither min nor max")
    at = table.get("at", {})
    if not isinstance(at, dict):
        raise LimitsError(f"{path}: {key}.at must be a table")
    supplies = _numbers(path, f"{key}.at.vdd", at["vdd"]) if "vdd" in at else ()
    temperatures = _numbers(path, f"{key}.at.temp", at["temp"]) if "temp" in at else ()
    corners = table.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(corner, str) and corner for corner in corners):
        raise LimitsError(f"{path}: {key}.corners must be a list of corner names")
    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise LimitsError(f"{path}: {key}.stretch must be true or false, not {stretch!r}")
    return Row(name, bounds["min"], bounds["max"], supplies, temperatures, tuple(corners),
               _text(path, key, table, "figure"), stretch)


def _by_name(path, kind, tables, parse):
    found = {}
    for index, table in enumerate(tables):
        item = parse(path, index, table)
        if item.name in found:
            raise LimitsError(f"{path}: {kind}.{item.name} is defined twice")
        found[item.name] = item
    return found


def load(path=DEFAULT_PATH):
    path = Path(path)
    data = read_toml(path, LimitsError)

    for table in ("corner", "spec"):
        if not isinstance(data.get(table), list) or not data[table]:
            raise LimitsError(f"{path}: {table} list is missing")
    corners = _by_name(path, "corner", data["corner"], _corner)
    rows = _by_name(path, "spec", data["spec"], _row)
    for row in rows.values():
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise LimitsError(f"{path}: spec.{row.name}.corners names {unknown[0]!r}, which is no corner")
    limits = Limits(path, corners, rows)
    if not limits.supplies or not limits.temperatures:
        raise LimitsError(f"{path}: no spec row names its supply points and temperatures (at.vdd, at.temp)")
    return limits
