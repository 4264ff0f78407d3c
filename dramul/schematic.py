"""Renders a cell's xschem schematic from its template and the sizes."""

import shlex
from dataclasses import dataclass
from pathlib import Path

import jinja2

from dramul.cell import DIFFERENTIAL, REFERENCE, STACKED
from dramul.output import write_atomic
from dramul.sizes import divider_chain, format_um

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
FLAGS = Path(__file__).resolve().parent.parent / "xschem" / "flags.mk"
FLAG_KEYS = ("XSCHEM_FLAGS", "XSCHEM_TCL")


class FlagsError(Exception):
    pass


@dataclass(frozen=True)
class Sheet:
    columns: dict       # device name to its place on the sheet
    pin_x: int
    divider_x: int


# schematic grids: the stacked cell's upper half over its lower half, the reference's io1 branches beside its io2 branches
SHEETS = {
    STACKED.name: Sheet({"M5": (0, -250), "M1": (0, -130), "M7": (250, -250), "M3": (250, -130),
                         "M6": (0, 130), "M2": (0, 250), "M8": (250, 130), "M4": (250, 250)}, 600, 1000),
    REFERENCE.name: Sheet({"M5": (0, -250), "M1": (0, -130), "M7": (250, -250), "M3": (250, -130),
                           "M6": (550, -250), "M2": (550, -130), "M8": (800, -250), "M4": (800, -130)}, 1100, 1500),
    # the block's forward stack as the stacked cell, its reversed stack beside it
    DIFFERENTIAL.name: Sheet({f"{name}{tag}": (x + shift, y)
                              for tag, shift in (("F", 0), ("R", 550))
                              for name, (x, y) in (("M5", (0, -250)), ("M1", (0, -130)), ("M7", (250, -250)),
                                                   ("M3", (250, -130)), ("M6", (0, 130)), ("M2", (0, 250)),
                                                   ("M8", (250, 130)), ("M4", (250, 250)))}, 1100, 1500),
}


def xschem_flags(path=FLAGS):
    """XSCHEM_FLAGS, split into words, and XSCHEM_TCL of the xschem flags file that the Makefile includes. Each line
    that is neither blank nor a comment must be NAME := VALUE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlagsError(f"{path}: cannot be read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, separator, value = line.partition(":=")
        if not separator or not name.strip():
            raise FlagsError(f"{path}: line {number} is not NAME := VALUE: {line!r}")
        values[name.strip()] = value.strip()
    for key in FLAG_KEYS:
        if not values.get(key):
            raise FlagsError(f"{path}: {key} is missing or empty")
    return shlex.split(values["XSCHEM_FLAGS"]), values["XSCHEM_TCL"]


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(sizes, cell=STACKED):
    sheet = SHEETS[cell.name]
    transistors = []
    for device in cell.transistors:
        size = sizes.devices[device.name]
        x, y = sheet.columns[device.name]
        transistors.append({
            "name": device.name, "x": x, "y": y,
            "gate": device.gate, "drain": device.drain, "source": device.source, "body": device.body,
            "w": format_um(size.w), "l": format_um(size.l), "fingers": size.fingers,
        })

    resistors = []
    for column, (role, top, bottom, tag) in enumerate((("divider_upper", "vdd", "vcm", "du"),
                                                        ("divider_lower", "vcm", "vss", "dl"))):
        for row, (resistor, upper_net, lower_net) in enumerate(divider_chain(sizes, role, top, bottom, tag)):
            resistors.append({
                "name": resistor.name, "x": sheet.divider_x + 200 * column, "y": -250 + 100 * row,
                "w": format_um(resistor.w), "l": format_um(resistor.l), "top": upper_net, "bottom": lower_net,
            })

    pins = [{"name": name, "symbol": symbol, "x": sheet.pin_x, "y": -300 + 40 * index}
            for index, (name, symbol, _) in enumerate(cell.pins)]

    template = environment().get_template(f"{cell.name}.sch.j2")
    return template.render(sizes_path=sizes.path.as_posix(), transistors=transistors,
                           resistors=resistors, pins=pins, divider_x=sheet.divider_x)


def write(sizes, path, cell=STACKED):
    write_atomic(Path(path), render(sizes, cell))
