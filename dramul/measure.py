"""Bench figures, one function and one `python -m dramul.measure` subcommand a bench."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dramul import offset as offset_sample
from dramul import limits, spice
from dramul.cell import CELLS, INPUT_EDGE, INPUT_STEP, STACKED


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; the figures are measured in signoff's run folder")
    return Path(folder)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; this bench runs under signoff")
    return Path(value)


def figure_lines(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


# wrdata tables

def read_columns(path, names):
    """The named columns of a wrdata file, as numpy arrays."""
    columns = offset_sample.read_columns(path, names, MeasureError)
    return {name: np.array(values, dtype=float) for name, values in columns.items()}


# transfer bench

TRANSFER_DATA = "transfer.txt"
GRID = np.round(np.arange(-INPUT_EDGE, INPUT_EDGE + INPUT_STEP / 2, INPUT_STEP), 6)
GRID_TOLERANCE = 1e-6


def grid_index(path, name, values):
    """The grid step of every value, which must lie on the input grid."""
    index = np.rint((values - GRID[0]) / INPUT_STEP).astype(int)
    inside = (index >= 0) & (index < GRID.size)
    on_grid = inside & (np.abs(GRID[np.clip(index, 0, GRID.size - 1)] - values) < GRID_TOLERANCE)
    if not on_grid.all():
        first = int(np.argmin(on_grid))
        raise MeasureError(f"{path}: {name} = {values[first]:g} at row {first + 1} is off the "
                           f"{INPUT_STEP * 1e3:g} mV grid from {GRID[0]:g} to {GRID[-1]:g} V")
    return index


def transfer_columns(cell):
    return ("v(x)", "v(y)", *offset_sample.output_columns(cell), "i(vdd)")


def supply_current(cell, vdd_current, currents):
    """The current drawn from the supply: from vdd, and for a cell whose outputs take current in also the
    current into each, which a real load feeds from VDD."""
    drawn = -vdd_current
    if cell.sense == "entering":
        for current in currents:
            drawn = drawn - current
    return drawn


def transfer_grid(path, columns, cell=STACKED):
    """Iout and the supply current on the x, y grid, as arrays indexed [x, y]."""
    size = GRID.size
    rows = columns["v(x)"].size
    if rows != size * size:
        raise MeasureError(f"{path}: {rows} rows, where the {size}x{size} grid needs {size * size}")
    x_index = grid_index(path, "v(x)", columns["v(x)"])
    y_index = grid_index(path, "v(y)", columns["v(y)"])
    seen = np.zeros((size, size), dtype=int)
    np.add.at(seen, (x_index, y_index), 1)
    if (seen != 1).any():
        x, y = np.argwhere(seen != 1)[0]
        raise MeasureError(f"{path}: the point x = {GRID[x]:g}, y = {GRID[y]:g} appears {seen[x, y]} times")

    output = np.empty((size, size))
    supply = np.empty((size, size))
    currents = [columns[name] for name in offset_sample.output_columns(cell)]
    output[x_index, y_index] = offset_sample.output_current(cell, currents)
    supply[x_index, y_index] = supply_current(cell, columns["i(vdd)"], currents)
    return output, supply


def grid_product():
    x, y = np.meshgrid(GRID, GRID, indexing="ij")
    return x * y


def least_squares_gain(output):
    """K of the least-squares fit of output = K x y over the grid."""
    product = grid_product()
    return float(np.sum(output * product) / np.sum(product * product))


def transfer_figures(path, output, supply):
    product = grid_product()
    km = offset_sample.checked_km(path, least_squares_gain(output), "the fit of Iout = Km x y gives", MeasureError)
    full_scale = km * INPUT_EDGE ** 2

    centre = GRID.size // 2
    on_x = np.abs(output[:, centre] - output[centre, centre])
    on_y = np.abs(output[centre, :] - output[centre, centre])
    return {
        "supply_ua": float(supply.max()) * 1e6,
        "km_ua_per_v2": km * 1e6,
        "full_scale_ua": full_scale * 1e6,
        "linearity_pct": 100 * float(np.abs(output - km * product).max()) / full_scale,
        "x_feedthrough_pct": 100 * float(on_x.max()) / full_scale,
        "y_feedthrough_pct": 100 * float(on_y.max()) / full_scale,
    }


# cells whose specification holds the two outputs to equal and opposite halves of the product
BALANCED = {"differential_multiplier": Path(__file__).resolve().parent.parent
            / "signoff/differential_multiplier.limits.toml"}
BALANCE_ROW = "output_balance"


def output_gains(path, columns, cell):
    """Gains of each output's own current, in the cell's sense, so that Kd = K1 - K2."""
    sense = 1 if cell.sense == "leaving" else -1
    gains = []
    for name in offset_sample.output_columns(cell):
        own = np.empty((GRID.size, GRID.size))
        own[grid_index(path, "v(x)", columns["v(x)"]), grid_index(path, "v(y)", columns["v(y)"])] = \
            sense * columns[name]
        gains.append(least_squares_gain(own))
    return gains


def balance_bound(cell):
    try:
        return limits.load(BALANCED[cell.name]).minimum(BALANCE_ROW)
    except limits.LimitsError as error:
        raise MeasureError(str(error)) from None


def balance_figures(path, columns, cell, output, supply):
    """Kd / (abs(K1) + abs(K2)) beside the supply. Under its bound the percentages are left out, because a fit
    of an Id that is zero apart from solver noise has a random sign, and the run must still print a figure."""
    first, second = output_gains(path, columns, cell)
    if not all(math.isfinite(gain) for gain in (first, second)) or first == second == 0:
        raise MeasureError(f"{path}: the outputs' own fits give {first:g} and {second:g} A/V2")
    balance = least_squares_gain(output) / (abs(first) + abs(second))
    found = {"kd_balance": balance, "k1_ua_per_v2": first * 1e6, "k2_ua_per_v2": second * 1e6}
    if balance < balance_bound(cell):
        return {"supply_ua": float(supply.max()) * 1e6, **found}
    return {**transfer_figures(path, output, supply), **found}


def transfer(path, cell=STACKED):
    """Supply current, gain, linearity and feedthrough from the transfer bench's 13x13 grid."""
    path = Path(path)
    columns = read_columns(path, transfer_columns(cell))
    output, supply = transfer_grid(path, columns, cell)
    if cell.name in BALANCED:
        return balance_figures(path, columns, cell, output, supply)
    return transfer_figures(path, output, supply)


def _transfer_command(args):
    return transfer(Path(args.data) if args.data else run_folder() / TRANSFER_DATA, CELLS[args.cell])


# region bench

REGION_BENCH = Path("build/benches/region.spice")
REGION_TABLE = "region.csv"
QUANTITIES = ("vgs", "vds", "vth", "vdsat")
OFF_NETS = ("vss", "0")
CORNERS = {(sx * INPUT_EDGE, sy * INPUT_EDGE) for sx in (-1, 1) for sy in (-1, 1)}
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}")


@dataclass(frozen=True)
class Instance:
    name: str
    role: str
    kind: str
    gate: str
    drain: str
    source: str
    body: str
    swapped: bool = False


def spice_lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped, each with its line number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}: line {number} continues no line")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def cell_calls(path, cell=STACKED):
    """Every subcircuit call inside the cell's .subckt, as (line number, name, nets, model)."""
    calls, inside, found = [], False, False
    for number, line in spice_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.name
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith("m"):
            raise MeasureError(f"{path}: line {number}: {line.split()[0]} is a bare MOSFET, where the kit's "
                               "devices are subcircuit calls")
        if not words[0].startswith("x"):
            continue
        tokens = QUOTED.sub("q", line).split()
        ends = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if ends < 3:
            raise MeasureError(f"{path}: line {number}: {tokens[0]} names no nets and model")
        calls.append((number, tokens[0], [net.lower() for net in tokens[1:ends - 1]], tokens[ends - 1].lower()))
    if not found:
        raise MeasureError(f"{path}: there is no .subckt {cell.name}")
    return calls


def is_dummy(gate, source):
    """A dummy's gate is tied off, to ground or to its own source."""
    return gate in OFF_NETS or gate == source


def match_role(cell, gate, drain, source):
    for device in cell.transistors:
        if (device.gate, device.drain, device.source) == (gate, drain, source):
            return device, False
        if (device.gate, device.drain, device.source) == (gate, source, drain):
            return device, True
    return None, False


def cell_instances(path, cell=STACKED):
    """The cell's transistors, each mapped to its role by gate, drain and source, and the dummies left out.

    The body is not part of the match, so a device whose body is tied wrongly keeps its role
    and is measured with the threshold it really has."""
    path = Path(path)
    instances, dummies = [], []
    for number, name, nets, model in cell_calls(path, cell):
        if model != spice.DEVICE:
            if "fet" in model:
                raise MeasureError(f"{path}: line {number}: {name} is a {model}, and the cell is drawn "
                                   f"from {spice.DEVICE} alone")
            continue
        if len(nets) != 4:
            raise MeasureError(f"{path}: line {number}: {name} has {len(nets)} nets, where the device has "
                               "drain, gate, source and body")
        drain, gate, source, body = nets
        if is_dummy(gate, source):
            dummies.append(name)
            continue
        device, swapped = match_role(cell, gate, drain, source)
        if device is None:
            raise MeasureError(f"{path}: line {number}: {name} (gate {gate}, drain {drain}, source {source}) "
                               f"matches no role of the {len(cell.transistors)} transistors of {cell.name} "
                               "and is no dummy")
        instances.append(Instance(name, device.name, device.role, gate, drain, source, body, swapped))

    missing = [device.name for device in cell.transistors if not any(i.role == device.name for i in instances)]
    if missing:
        raise MeasureError(f"{path}: no instance of {', '.join(missing)} in .subckt {cell.name}")
    return instances, dummies


def bench_body(path, cell=STACKED):
    """The region bench's deck without its title, its own copy of the cell and its .end.

    Returns the body and the name of the cell's instance in it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    body, inside, dut, call = [], False, None, None
    for line in lines[1:]:
        words = line.lower().split()
        if words and words[0] == ".subckt":
            inside = True
            continue
        if words and words[0] == ".ends":
            inside = False
            continue
        if inside or (words and words[0] == ".end"):
            continue
        # xschem continues a long call on + lines, so the cell's name can stand alone on the last of them
        if words and words[0].startswith("x"):
            call = words[0]
        elif words and not words[0].startswith(("+", "*")):
            call = None
        tokens = QUOTED.sub("q", line).lstrip(" +").split()
        if call and tokens and tokens[-1].lower() == cell.name:
            dut = call
        body.append(line)
    if dut is None:
        raise MeasureError(f"{path}: no instance of {cell.name} outside its .subckt")
    if not any(line.lower().startswith(".dc ") for line in body):
        raise MeasureError(f"{path}: no .dc analysis")
    return "\n".join(body), dut


def probe(dut, instance, quantity):
    return f"@m.{dut}.{instance.lower()}.m{spice.DEVICE}[{quantity}]"


def region_deck(bench, header, netlist, dut, instances):
    saves = [".save v(x) v(y)"]
    for instance in instances:
        saves.append(".save " + " ".join(probe(dut, instance.name, q) for q in QUANTITIES))
    return "\n".join([f"region operating points of {len(instances)} instances",
                      f".include {header}", f".include {netlist}", bench, *saves, ".end", ""])


def region_points(folder, vectors):
    points = list(zip(np.round(vectors["v(x)"], 6), np.round(vectors["v(y)"], 6)))
    if len(points) != 4 or set(points) != {(round(x, 6), round(y, 6)) for x, y in CORNERS}:
        raise MeasureError(f"{folder}: the operating points lie at {points}, not at the four corners "
                           f"of the +/-{INPUT_EDGE * 1e3:g} mV square")
    return points


def region_margins(folder, dut, instances, vectors):
    """One row an instance and operating point, with the three margins in volts."""
    points = region_points(folder, vectors)
    rows = []
    for instance in instances:
        values = {q: vectors[f"v({probe(dut, instance.name, q)})"] for q in QUANTITIES}
        for index, (x, y) in enumerate(points):
            vgs, vds, vth, vdsat = (float(values[q][index]) for q in QUANTITIES)
            if instance.swapped:
                vgs, vds = vgs - vds, -vds
            if not all(math.isfinite(v) for v in (vgs, vds, vth, vdsat)):
                raise MeasureError(f"{folder}: {instance.name} at x = {x:g}, y = {y:g} has a value that is not finite")
            row = {"instance": instance.name, "role": instance.role, "body": instance.body, "x": x, "y": y,
                   "vgs": vgs, "vds": vds, "vth": vth, "vdsat": vdsat}
            if instance.kind == "triode":
                row["triode_margin"] = (vgs - vth) - vds
                row["triode_vdsat_margin"] = vdsat - vds
            else:
                row["follower_margin"] = vds - vdsat
            rows.append(row)
    return rows


def least(rows, key):
    return min((row for row in rows if key in row), key=lambda row: row[key])


def region_figures(rows):
    return {
        "triode_margin_mv": 1e3 * least(rows, "triode_margin")["triode_margin"],
        "follower_margin_mv": 1e3 * least(rows, "follower_margin")["follower_margin"],
        "triode_vdsat_margin_mv": 1e3 * least(rows, "triode_vdsat_margin")["triode_vdsat_margin"],
    }


def write_region_table(path, rows):
    fields = ("instance", "role", "body", "x", "y", "vgs", "vds", "vth", "vdsat",
              "triode_margin", "follower_margin", "triode_vdsat_margin")
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def region(bench, header, netlist, folder, cell=STACKED):
    """Triode and follower margins of every instance of the netlist at the four corners of the input square."""
    folder = Path(folder)
    instances, _ = cell_instances(netlist, cell)
    body, dut = bench_body(bench, cell)
    deck = region_deck(body, header, netlist, dut, instances)
    wanted = ["v(x)", "v(y)"] + [f"v({probe(dut, i.name, q)})" for i in instances for q in QUANTITIES]
    try:
        vectors = spice.run(deck, wanted, folder)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    rows = region_margins(folder, dut, instances, vectors)
    write_region_table(folder / REGION_TABLE, rows)
    return region_figures(rows)


def _region_command(args):
    folder = run_folder() / "region"
    return region(args.bench, environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"), folder,
                  CELLS[args.cell])


# command line

def add_cell_option(command):
    command.add_argument("--cell", choices=CELLS, default=STACKED.name,
                         help="the cell that the bench holds (default %(default)s)")


def _parser():
    parser = argparse.ArgumentParser(prog="python -m dramul.measure",
                                     description="print a bench's figures as name = number lines")
    benches = parser.add_subparsers(dest="bench", required=True)

    transfer_command = benches.add_parser("transfer", help="figures of the transfer bench")
    transfer_command.add_argument("data", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{TRANSFER_DATA})")
    add_cell_option(transfer_command)
    transfer_command.set_defaults(handler=_transfer_command)

    region_command = benches.add_parser("region", help="the region bench, run on $SIGNOFF_NETLIST")
    region_command.add_argument("--bench", default=str(REGION_BENCH),
                                help="netlisted region bench (default %(default)s)")
    add_cell_option(region_command)
    region_command.set_defaults(handler=_region_command)

    add_mismatch_and_ac_commands(benches)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.handler(args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(figure_lines(figures))
    return 0


# offset bench
# signoff calls dramul/offset.py directly, once a sample, because it runs without numpy


OFFSET_DATA = offset_sample.DATA


def offset(path, cell=STACKED):
    """Offset and signed feedthrough of one mismatch sample, in % of that sample's own full scale."""
    try:
        return offset_sample.offset(path, cell)
    except offset_sample.OffsetError as error:
        raise MeasureError(str(error)) from None


def _offset_command(args):
    return offset(Path(args.data) if args.data else run_folder() / OFFSET_DATA, CELLS[args.cell])


# bandwidth bench

BANDWIDTH_DATA = "bandwidth.txt"
BANDWIDTH_BIAS = "bandwidth_bias.txt"
BANDWIDTH_COLUMNS = ("frequency", "iout_re", "iout_im", "y_re", "y_im")
BANDWIDTH_X = 0.1
BIAS_TOLERANCE = 1e-6
SWEEP_START = 1e3
SWEEP_STOP = 1e9
POINTS_PER_DECADE = 100
BAND_DB = 3.0
FREQUENCY_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Band:
    """Where the response first leaves the band, or the top of the sweep when it never does."""
    hz: float
    edge_db: float | None

    @property
    def bound(self):
        return self.edge_db is None


def sweep_points():
    return round(math.log10(SWEEP_STOP / SWEEP_START) * POINTS_PER_DECADE) + 1


def ac_response(path):
    """Frequency and abs(Iout / y) over the whole sweep."""
    path = Path(path)
    columns = read_columns(path, BANDWIDTH_COLUMNS)
    frequency = columns["frequency"]
    if frequency.size != sweep_points():
        raise MeasureError(f"{path}: {frequency.size} frequency points, where the sweep from "
                           f"{SWEEP_START:g} to {SWEEP_STOP:g} Hz at {POINTS_PER_DECADE} a decade has {sweep_points()}")
    for name, value, wanted in (("first", frequency[0], SWEEP_START), ("last", frequency[-1], SWEEP_STOP)):
        if abs(value / wanted - 1) > FREQUENCY_TOLERANCE:
            raise MeasureError(f"{path}: the {name} frequency is {value:g} Hz, not {wanted:g} Hz")
    if not (np.diff(frequency) > 0).all():
        raise MeasureError(f"{path}: the frequencies do not rise from row to row")

    drive = np.hypot(columns["y_re"], columns["y_im"])
    if (drive <= 0).any():
        raise MeasureError(f"{path}: y is zero at {frequency[np.argmin(drive)]:g} Hz")
    gain = np.hypot(columns["iout_re"], columns["iout_im"]) / drive
    if gain[0] <= 0:
        raise MeasureError(f"{path}: Iout is zero at {frequency[0]:g} Hz, so there is no band to leave")
    return frequency, gain


def band_edge(frequency, gain):
    """The lowest frequency at which the gain leaves +/-3 dB of its first value, interpolated in log frequency."""
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(gain / gain[0])
    outside = np.flatnonzero(np.abs(level) > BAND_DB)
    if outside.size == 0:
        return Band(float(frequency[-1]), None)

    last = outside[0]
    edge = math.copysign(BAND_DB, level[last])
    fraction = (edge - level[last - 1]) / (level[last] - level[last - 1])
    low, high = math.log10(frequency[last - 1]), math.log10(frequency[last])
    return Band(10 ** (low + fraction * (high - low)), edge)


def bias_check(path):
    x = read_columns(path, ("v(x)",))["v(x)"]
    if x.size != 1 or abs(x[0] - BANDWIDTH_X) > BIAS_TOLERANCE:
        raise MeasureError(f"{path}: the AC run is biased at x = {', '.join(f'{v:g}' for v in x)} V, "
                           f"not at {BANDWIDTH_X:g} V")


def bandwidth(folder):
    """The band edge of Iout / y from the bandwidth bench's AC run."""
    folder = Path(folder)
    bias_check(folder / BANDWIDTH_BIAS)
    return band_edge(*ac_response(folder / BANDWIDTH_DATA))


def bound_note():
    return (f"note: bandwidth_mhz is a lower bound, because abs(Iout / y) stays within {BAND_DB:g} dB "
            f"of its {SWEEP_START:g} Hz value up to the top of the sweep\n")


def bandwidth_figures(band):
    figures = {"bandwidth_mhz": band.hz / 1e6}
    if not band.bound:
        figures["edge_db"] = band.edge_db
    return figures


def _bandwidth_command(args):
    band = bandwidth(Path(args.folder) if args.folder else run_folder())
    if band.bound:
        sys.stdout.write(bound_note())
    return bandwidth_figures(band)


# temperature bench

TEMPERATURES = (-40, 27, 125)


def temperature_name(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def tempco_data(temp):
    return f"tempco_{temperature_name(temp)}.txt"


def tempco(folder, cell=STACKED):
    """Km from the 13x13 grid at each temperature, and the largest over the least."""
    folder = Path(folder)
    gains = {}
    for temp in TEMPERATURES:
        path = folder / tempco_data(temp)
        output, supply = transfer_grid(path, read_columns(path, transfer_columns(cell)), cell)
        gains[temp] = transfer_figures(path, output, supply)["km_ua_per_v2"]
    figures = {f"km_{temperature_name(temp)}_ua_per_v2": km for temp, km in gains.items()}
    figures["k_ratio"] = max(gains.values()) / min(gains.values())
    return figures


def _tempco_command(args):
    return tempco(Path(args.folder) if args.folder else run_folder(), CELLS[args.cell])


# bench sheets: title and template settings of each
SHEETS = {
    "offset": ("offset: the centre, the corners of the input square and the ends of both axes",
               {"low": -INPUT_EDGE, "high": INPUT_EDGE, "edge": INPUT_EDGE, "data": OFFSET_DATA}),
    "bandwidth": ("bandwidth: Iout / y from the four y copies in antiphase at x = 100 mV",
                  {"x": BANDWIDTH_X, "start": f"{SWEEP_START:g}", "stop": f"{SWEEP_STOP:g}",
                   "per_decade": POINTS_PER_DECADE, "bias": BANDWIDTH_BIAS, "data": BANDWIDTH_DATA}),
    "tempco": ("tempco: Km over the 13x13 grid at -40, 27 and 125 C",
               {"low": -INPUT_EDGE, "high": INPUT_EDGE, "step": INPUT_STEP,
                "points": [{"temp": temp, "data": tempco_data(temp)} for temp in TEMPERATURES]}),
}


def add_mismatch_and_ac_commands(benches):
    offset_command = benches.add_parser("offset", help="figures of the offset bench")
    offset_command.add_argument("data", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{OFFSET_DATA})")
    add_cell_option(offset_command)
    offset_command.set_defaults(handler=_offset_command)

    bandwidth_command = benches.add_parser("bandwidth", help="figures of the bandwidth bench")
    bandwidth_command.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    bandwidth_command.set_defaults(handler=_bandwidth_command)

    tempco_command = benches.add_parser("tempco", help="figures of the temperature bench")
    tempco_command.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    add_cell_option(tempco_command)
    tempco_command.set_defaults(handler=_tempco_command)


if __name__ == "__main__":
    sys.exit(main())
