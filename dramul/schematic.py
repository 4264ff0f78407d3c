"""Renders the cell's xschem schematic from the template and the sizes."""

from pathlib import Path

import jinja2

from dramul.cell import PINS, TRANSISTORS
from dramul.output import write_atomic
from dramul.sizes import divider_chain, format_um

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# schematic grid: columns of the upper and lower branches
COLUMNS = {"M5": (0, -250), "M1": (0, -130), "M7": (250, -250), "M3": (250, -130),
           "M6": (0, 130), "M2": (0, 250), "M8": (250, 130), "M4": (250, 250)}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(sizes):
    transistors = []
    for device in TRANSISTORS:
        size = sizes.devices[device.name]
        x, y = COLUMNS[device.name]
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
                "name": resistor.name, "x": 1000 + 200 * column, "y": -250 + 100 * row,
                "w": format_um(resistor.w), "l": format_um(resistor.l), "top": upper_net, "bottom": lower_net,
            })

    pins = [{"name": name, "symbol": symbol, "x": 600, "y": -300 + 40 * index}
            for index, (name, symbol, _) in enumerate(PINS)]

    template = environment().get_template("stacked_multiplier.sch.j2")
    return template.render(sizes_path=sizes.path.as_posix(), transistors=transistors,
                           resistors=resistors, pins=pins)


def write(sizes, path):
    write_atomic(Path(path), render(sizes))
