"""Netlists, bench decks and rows of the compensation schemes, made from the stacked cell's own."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from dramul import reference_rows, schematic, search
from dramul.cell import STACKED, Cell
from dramul.output import write_atomic
from dramul.sizes import format_um
from dramul.sizes import load as load_sizes

HERE = Path(__file__).resolve().parent
TOP = HERE.parents[1]
BUILD = Path("build/temperature_compensation")
BENCHES = ("transfer", "region", "offset", "bandwidth", "tempco")

RATIOMETRIC = Cell("ratiometric_multiplier", STACKED.transistors, STACKED.pins, ("z",), ("upper",))
RATIOMETRIC_PREFIX = "ratiometric_"
RATIOMETRIC_CONFIG = HERE / "ratiometric.toml"
RATIOMETRIC_ROWS = HERE / "ratiometric.rows.toml"
LOAD_REFERENCE = "zref"
# the output voltage is read as a current through a 1 S sense, so the posts' current figures are in uV
VOLTAGE_UNITS = {"transfer.full_scale_ua": "uV", "transfer.km_ua_per_v2": "uV/V2"}

RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"

Y_COPY = re.compile(r"^(By[pn]_(?:hi|lo) y[pn]_(?:hi|lo) 0 V = [^ ]*[+-]v\(y\))( m=1)?$")
DUT = re.compile(r"^xdut (.*) stacked_multiplier$")
OWN_COPY = f".subckt {STACKED.name} "


class SchemeError(Exception):
    pass


@dataclass(frozen=True)
class Shift:
    """Follower gate common mode above the triode's, in V, at each temperature for each supply."""
    temperatures: tuple
    volts: dict             # vdd: (one value a temperature)


# scheme netlists

def sizes_file(candidate, path):
    """The sizes file of a candidate, written as the sizer writes one."""
    target = search.Target(STACKED, "make -C studies/temperature_compensation", "",
                           "the study's table sweep of the follower's W/L", True)
    write_atomic(Path(path), search.sizes_text(candidate, target))
    return load_sizes(path)


def netlist_cell(sizes, folder):
    """The stacked cell at other sizes, rendered and netlisted as `make schematics` does it."""
    folder = TOP / folder
    sheet = folder / f"{STACKED.name}.sch"
    schematic.write(sizes, sheet)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    netlist = folder / f"{STACKED.name}.spice"
    netlist.unlink(missing_ok=True)
    flags, settings = schematic.xschem_flags()
    result = subprocess.run(["xschem", *flags, "--rcfile", str(RCFILE), "--tcl", f"set top_is_subckt 1; {settings}",
                             "-o", str(folder), "-N", netlist.name, str(sheet)],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not netlist.exists():
        raise SchemeError(f"xschem did not netlist {sheet}: {result.stdout[-500:]}{result.stderr[-500:]}")
    text = netlist.read_text()
    triode = sizes.devices["M1"]
    follower = sizes.devices["M5"]
    for device in (triode, follower):
        if f"L={format_um(device.l)} W={format_um(device.w)} nf={device.fingers}" not in text:
            raise SchemeError(f"{netlist}: no device at {sizes.path}'s {device.name} size")
    if f".subckt {STACKED.name} " not in text:
        raise SchemeError(f"{netlist}: no .subckt {STACKED.name}")
    return netlist


def subcircuit(netlist, name):
    """One .subckt of a netlist file, as lines."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            return lines
    raise SchemeError(f"{netlist}: no .subckt {name}")


def ratiometric_netlist(netlist, devices, path):
    """The stacked cell and a triode-device load from z to the reference pin, as one cell."""
    core = subcircuit(netlist, STACKED.name)
    pins = core[0].split()[2:]
    outer = pins[:4] + [LOAD_REFERENCE] + pins[4:]
    first = next(line for line in core if line.startswith("XM1 "))
    rest = first.split(" ", 5)[5]
    load = re.sub(r" W=([0-9.]+) nf=([0-9]+) ",
                  lambda m: f" W={format_um(float(m[1]) * devices)} nf={int(m[2]) * devices} ", rest, count=1)
    continued = []
    for line in core[core.index(first) + 1:]:
        if not line.startswith("+"):
            break
        continued.append(line)
    lines = [f"* {RATIOMETRIC.name}: {STACKED.name} with its output read through {devices} triode devices in "
             f"parallel to {LOAD_REFERENCE}",
             f".subckt {RATIOMETRIC.name} {' '.join(outer)}",
             f"xcore {' '.join(pins)} {STACKED.name}",
             f"XML z vdd {LOAD_REFERENCE} {LOAD_REFERENCE} {load}", *continued,
             ".ends", "", *core, ""]
    write_atomic(TOP / path, "\n".join(lines) + "\n")
    return TOP / path


# bench decks

def bench_lines(name):
    path = TOP / "build/benches" / f"{name}.spice"
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise SchemeError(f"{path}: cannot be read ({error.strerror}); make benches writes it") from None


def ternary(values):
    """A parameter expression that picks a value by the supply."""
    supplies = sorted(values)
    expression = f"{values[supplies[-1]]:.4g}"
    for low, high in reversed(list(zip(supplies, supplies[1:]))):
        expression = f"vdd < {(low + high) / 2:g} ? {values[low]:.4g} : ({expression})"
    return "{" + expression + "}"


def shift_params(shift):
    names = [f"ycm_shift_{index}" for index in range(len(shift.temperatures))]
    lines = [f".param {name} = {ternary({vdd: volts[index] for vdd, volts in shift.volts.items()})}"
             for index, name in enumerate(names)]
    points = ", ".join(f"{temp:g}, {name}" for temp, name in zip(shift.temperatures, names))
    return lines, f"pwl(temper, {points})"


def shifted(lines, shift):
    """The deck with every y copy raised by the shift, read from the temperature of the run."""
    params, term = shift_params(shift)
    found, out = 0, []
    for line in lines:
        match = Y_COPY.match(line)
        if match:
            line = f"{match[1]}+{term}"
            found += 1
        out.append(line)
    if found != 4:
        raise SchemeError(f"{found} y copies found where the bench has 4")
    return out[:1] + ["* y copies raised by ycm_shift at each temperature, from the supply's own table",
                      *params] + out[1:]


def without_own_copy(lines):
    """The deck without xschem's copy of the stacked cell. signoff drops the copy of a configured cell, and here
    the core comes with the ratio-metric cell's netlist instead."""
    out, inside, found = [], False, 0
    for line in lines:
        if line.lower().startswith(OWN_COPY):
            inside, found = True, found + 1
        if not inside:
            out.append(line)
        elif line.lower().startswith(".ends"):
            inside = False
    if found != 1 or inside:
        raise SchemeError(f"{found} copies of .subckt {STACKED.name} found, where the bench has one")
    return out


def ratiometric(lines):
    """The deck holding the ratio-metric cell: zref at VDD/2, z free, and V(z) - V(zref) read as i(vz)."""
    out, placed, held = [], 0, 0
    for line in without_own_copy(lines):
        match = DUT.match(line)
        if match:
            nets = match[1].split()
            line = f"xdut {' '.join(nets[:4] + [LOAD_REFERENCE] + nets[4:])} {RATIOMETRIC.name}"
            placed += 1
        elif line.startswith("Vz z 0 "):
            out += [f"V{LOAD_REFERENCE} {LOAD_REFERENCE} 0 {{vdd/2}}",
                    "* the output voltage as a current: 1 A a volt through Vz, into the posts' i(vz)",
                    f"Gsense 0 zsense z {LOAD_REFERENCE} 1"]
            line = "Vz zsense 0 0"
            held += 1
        out.append(line)
    if placed != 1 or held != 1:
        raise SchemeError(f"{placed} cell instances and {held} output sources found, where the bench has one each")
    return out


def write_benches(folder, transform):
    written = {}
    for name in BENCHES:
        lines = transform(bench_lines(name))
        path = TOP / folder / f"{name}.spice"
        write_atomic(path, "\n".join(lines) + "\n")
        written[name] = path
    return written


# rows of the ratio-metric cell

def ratiometric_rows(locked=TOP / reference_rows.LOCKED, stacked_config=TOP / reference_rows.STACKED_CONFIG,
                     config=RATIOMETRIC_CONFIG):
    """The locked rows and the stacked configuration's own rows held to the ratio-metric cell, written as the
    reference's are, with the output figures in volts."""
    text = reference_rows.render(locked, stacked_config, config, RATIOMETRIC.name, RATIOMETRIC_PREFIX,
                                 VOLTAGE_UNITS, "studies/temperature_compensation/run.py")
    return text.replace(str(TOP) + "/", "")
