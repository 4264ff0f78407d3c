"""Renders the cell's xschem symbol and the testbench sheets that place it."""

from dataclasses import dataclass
from pathlib import Path

from dramul.cell import INPUT_EDGE, INPUT_STEP, PINS
from dramul.output import write_atomic
from dramul.schematic import environment

SYMBOL = "stacked_multiplier.sym"

DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
PIN_PITCH = 40
PIN_LENGTH = 20
SYMBOL_HALF_WIDTH = 120

# pins that the bench ties to a fixed net instead of a net of the same name
BENCH_NETS = {"vss": "0"}

SOURCES = (
    ("Vdd", "vdd", r"\{vdd\}"),
    ("Vz", "z", r"\{vdd/2\}"),
    ("Vx", "x", "0"),
    ("Vy", "y", "0"),
)

# input copies: each half's gate common mode is vcm above its own floor
COPIES = (
    ("xp_hi", "v(z)+v(vcm)+v(x)"),
    ("xn_hi", "v(z)+v(vcm)-v(x)"),
    ("yp_hi", "v(z)+v(vcm)+v(y)"),
    ("yn_hi", "v(z)+v(vcm)-v(y)"),
    ("xp_lo", "v(vcm)+v(x)"),
    ("xn_lo", "v(vcm)-v(x)"),
    ("yp_lo", "v(vcm)+v(y)"),
    ("yn_lo", "v(vcm)-v(y)"),
)


@dataclass(frozen=True)
class Bench:
    name: str
    title: str
    settings: dict


BENCHES = (
    Bench("transfer", "transfer: Iout and supply current over the 13x13 grid of x and y",
          {"low": -INPUT_EDGE, "high": INPUT_EDGE, "step": INPUT_STEP, "data": "transfer.txt"}),
    Bench("region", "region: operating points at the four corners of the input square",
          {"low": -INPUT_EDGE, "high": INPUT_EDGE, "span": 2 * INPUT_EDGE}),
)


def pin_places():
    """Each pin's end point on the symbol: inputs on the left, supplies and outputs on the right."""
    left = [name for name, kind, _ in PINS if kind == "ipin"]
    right = [name for name, kind, _ in PINS if kind != "ipin"]
    places = {}
    for names, side in ((left, -1), (right, 1)):
        top = -PIN_PITCH * (len(names) - 1) / 2
        for index, name in enumerate(names):
            places[name] = (side * (SYMBOL_HALF_WIDTH + PIN_LENGTH), int(top + PIN_PITCH * index))
    return places


def render_symbol():
    places = pin_places()
    half_height = max(abs(y) for _, y in places.values()) + PIN_PITCH // 2
    pins = []
    for name, kind, _ in PINS:
        x, y = places[name]
        side = 1 if x > 0 else -1
        pins.append({
            "name": name, "direction": DIRECTIONS[kind], "x": x, "y": y,
            "inner": side * SYMBOL_HALF_WIDTH,
            "label_x": side * (SYMBOL_HALF_WIDTH - 5), "flip": 1 if side > 0 else 0,
        })
    template = environment().get_template(f"{SYMBOL}.j2")
    return template.render(pins=pins, half_width=SYMBOL_HALF_WIDTH, half_height=half_height)


def _bench_parts():
    pins = []
    for name, (x, y) in pin_places().items():
        pins.append({"name": name, "net": BENCH_NETS.get(name, name), "x": x, "y": y,
                     "flip": 0 if x < 0 else 1})
    sources = [{"name": name, "plus": net, "value": value, "x": -600 + 120 * index, "y": -300}
               for index, (name, net, value) in enumerate(SOURCES)]
    copies = [{"name": f"B{net}", "net": net, "function": function, "x": -600 + 120 * (index % 4),
               "y": -150 + 150 * (index // 4)}
              for index, (net, function) in enumerate(COPIES)]
    return {"pins": pins, "sources": sources, "copies": copies}


def render_bench(bench):
    template = environment().get_template(f"{bench.name}.sch.j2")
    return template.render(template=f"{bench.name}.sch.j2", title=bench.title,
                           **_bench_parts(), **bench.settings)


def write(folder):
    folder = Path(folder)
    write_atomic(folder / SYMBOL, render_symbol())
    for bench in BENCHES:
        write_atomic(folder / f"{bench.name}.sch", render_bench(bench))
