"""Renders a cell's xschem symbol and the testbench sheets that place it."""

from dataclasses import dataclass
from pathlib import Path

from dramul import measure
from dramul import offset as offset_sample
from dramul.cell import DIFFERENTIAL, INPUT_EDGE, INPUT_STEP, REFERENCE, STACKED, input_copies
from dramul.output import write_atomic
from dramul.schematic import environment

SYMBOL = f"{STACKED.name}.sym"

DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
PIN_PITCH = 40
PIN_LENGTH = 20
SYMBOL_HALF_WIDTH = 120

# pins that the bench ties to a fixed net instead of a net of the same name
BENCH_NETS = {"vss": "0"}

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
    *(Bench(name, title, settings) for name, (title, settings) in measure.SHEETS.items()),
)


@dataclass(frozen=True)
class Holder:
    prefix: str         # of the sheets' names
    notes: tuple        # lines under the title
    benches: tuple
    titles: dict        # titles that differ from the bench's own


# how the benches hold each cell
HOLDERS = {
    STACKED.name: Holder("", ("supply from the corner's vdd, z held at VDD/2 as a virtual ground",
                              "input copies: lower vcm +/- x, upper V(z) + vcm +/- x, the same for y"),
                         tuple(bench.name for bench in BENCHES), {}),
    REFERENCE.name: Holder("reference_", ("supply from the corner's vdd, io1 and io2 each held at VDD/2 as a "
                                          "virtual ground",
                                          "input copies: vcm +/- x and vcm +/- y"),
                           ("transfer", "region", "offset", "bandwidth"),
                           {"bandwidth": "bandwidth: Iout / y from the two y copies in antiphase at x = 100 mV"}),
    DIFFERENTIAL.name: Holder("differential_", ("supply from the corner's vdd, zp and zn each held at VDD/2 as a "
                                                "virtual ground",
                                                "input copies: lower vcm +/- x, upper V(zp) or V(zn) + vcm +/- x, "
                                                "the same for y"),
                              tuple(bench.name for bench in BENCHES),
                              {"transfer": "transfer: Id = I(zp) - I(zn), each output alone and the supply current "
                                           "over the 13x13 grid of x and y",
                               "offset": "offset: Id and both outputs at the centre, the corners of the input "
                                         "square and the ends of both axes",
                               "bandwidth": "bandwidth: Id / y from the six y copies in antiphase at x = 100 mV",
                               "tempco": "tempco: Kd over the 13x13 grid at -40, 27 and 125 C"}),
}


def benches_of(cell):
    holder = HOLDERS[cell.name]
    return tuple(bench for bench in BENCHES if bench.name in holder.benches)


def sheet_name(bench, cell=STACKED):
    return f"{HOLDERS[cell.name].prefix}{bench.name}"


def pin_places(cell=STACKED):
    """Each pin's end point on the symbol: inputs on the left, supplies and outputs on the right."""
    left = [name for name, kind, _ in cell.pins if kind == "ipin"]
    right = [name for name, kind, _ in cell.pins if kind != "ipin"]
    places = {}
    for names, side in ((left, -1), (right, 1)):
        top = -PIN_PITCH * (len(names) - 1) / 2
        for index, name in enumerate(names):
            places[name] = (side * (SYMBOL_HALF_WIDTH + PIN_LENGTH), int(top + PIN_PITCH * index))
    return places


def render_symbol(cell=STACKED):
    places = pin_places(cell)
    half_height = max(abs(y) for _, y in places.values()) + PIN_PITCH // 2
    pins = []
    for name, kind, _ in cell.pins:
        x, y = places[name]
        side = 1 if x > 0 else -1
        pins.append({
            "name": name, "direction": DIRECTIONS[kind], "x": x, "y": y,
            "inner": side * SYMBOL_HALF_WIDTH,
            "label_x": side * (SYMBOL_HALF_WIDTH - 5), "flip": 1 if side > 0 else 0,
        })
    template = environment().get_template(f"{cell.name}.sym.j2")
    return template.render(pins=pins, half_width=SYMBOL_HALF_WIDTH, half_height=half_height)


def sources(cell=STACKED):
    """The supply, a VDD/2 source on every output and the two inputs, as (name, plus net, value)."""
    return (("Vdd", "vdd", r"\{vdd\}"),
            *((f"V{net}", net, r"\{vdd/2\}") for net in cell.outputs),
            ("Vx", "x", "0"),
            ("Vy", "y", "0"))


def copies(cell=STACKED):
    """Every input copy, vcm above the floor of the half that it drives."""
    return input_copies(cell)


def _bench_parts(cell):
    pins = []
    for name, (x, y) in pin_places(cell).items():
        pins.append({"name": name, "net": BENCH_NETS.get(name, name), "x": x, "y": y,
                     "flip": 0 if x < 0 else 1})
    placed_sources = [{"name": name, "plus": net, "value": value, "x": -600 + 120 * index, "y": -300}
                      for index, (name, net, value) in enumerate(sources(cell))]
    placed_copies = [{"name": f"B{net}", "net": net, "function": function, "x": -600 + 120 * (index % 4),
                      "y": -150 + 150 * (index // 4)}
                     for index, (net, function) in enumerate(copies(cell))]
    return {"pins": pins, "sources": placed_sources, "copies": placed_copies, "symbol": f"{cell.name}.sym",
            "notes": HOLDERS[cell.name].notes, "currents": " ".join(offset_sample.output_columns(cell)),
            "iout": offset_sample.output_expression(cell)}


def render_bench(bench, cell=STACKED):
    template = environment().get_template(f"{bench.name}.sch.j2")
    title = HOLDERS[cell.name].titles.get(bench.name, bench.title)
    return template.render(template=f"{bench.name}.sch.j2", title=title, **_bench_parts(cell), **bench.settings)


def write(folder, cell=STACKED):
    folder = Path(folder)
    write_atomic(folder / f"{cell.name}.sym", render_symbol(cell))
    for bench in benches_of(cell):
        write_atomic(folder / f"{sheet_name(bench, cell)}.sch", render_bench(bench, cell))
