"""Layout check of the stacked multiplier or the differential block: p-well ties, guard rings, centroids and the
p+ tap to n-well spacing."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dramul import sizes as sizes_module
from dramul.cell import CELLS, STACKED
from dramul.output import read_text, write_atomic
from dramul.sizes import GRID

CELL = STACKED.name
PLACEMENT_COLUMNS = ["unit", "device", "cell", "row", "x_um", "y_um"]
STACK_COLUMN = "stack"     # only in the placement of a cell of two stacks
UNIT_LETTERS = "abcd"
DIVIDER_CELL = "divider_segment"

# GDS layers of sky130
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "uhvi": (74, 21),
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "poly_resistor": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "met1_label": (68, 5),
}

TAP_TO_NWELL = 0.13        # diff/tap.11, p+ tap to n-well
SPACING_SEARCH = 1.0       # spacings up to this are measured, to report the least
ENCLOSURE_WIDTH = 0.84     # nwell.1, the n-well that must surround every isolated p-well
POSITION_TOLERANCE = GRID
CENTROID_TOLERANCE = GRID
SUPPLY, GROUND = "vdd", "vss"


class InputError(Exception):
    pass


@dataclass
class Tile:
    name: str               # M1a ..., or dummy at (x, y)
    device: str             # "" for a dummy
    role: str               # triode or follower
    x: float
    y: float
    stack: str = ""         # F or R in the differential block


@dataclass
class Plan:
    tiles: list             # units and dummies of the two arrays
    segments: list          # divider positions, (name, x, y)


@dataclass
class Found:
    x: float
    y: float
    gate: str
    diffusions: tuple       # net names of the two diffusions beside the gate
    gate_polygon: db.Polygon


@dataclass
class Extraction:
    layout: db.Layout
    l2n: db.LayoutToNetlist
    layers: dict            # name to the deep region that the netlist extraction knows
    flat: dict              # name to a flat region for geometry

    def um(self, value):
        return value * self.layout.dbu

    def dbu(self, value):
        return round(value / self.layout.dbu)


@dataclass
class Line:
    passed: bool
    subject: str
    text: str

    def __str__(self):
        return f"{'pass' if self.passed else 'FAIL'}  {self.subject}  {self.text}"


def position(x, y):
    return f"({x:.3f}, {y:.3f})"


def net_text(name):
    if not name:
        return "an unlabelled net"
    return f"{name} (shorted)" if "," in name else name


# inputs

def _number(path, index, row, column):
    try:
        value = float(row[column])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InputError(f"{path}: row {index}: {column} is {row[column]!r}, not a number")
    return value


def _tile(path, index, row, sizes):
    x, y = _number(path, index, row, "x_um"), _number(path, index, row, "y_um")
    device = row["device"]
    if row["unit"] == "dummy":
        role = row["cell"].removeprefix("dummy_")
        if device or not row["cell"].startswith("dummy_") or role not in ("triode", "follower"):
            raise InputError(f"{path}: row {index}: a dummy must name no device and a dummy_triode or "
                             f"dummy_follower cell, not {row['device']!r} and {row['cell']!r}")
        return Tile(f"dummy at {position(x, y)}", "", role, x, y, row.get(STACK_COLUMN, ""))
    if device not in sizes.devices:
        raise InputError(f"{path}: row {index}: device {device!r} is not a device of {sizes.path}")
    if len(row["unit"]) != len(device) + 1 or not row["unit"].startswith(device) \
            or row["unit"][-1] not in UNIT_LETTERS:
        raise InputError(f"{path}: row {index}: unit {row['unit']!r} is not a unit name of {device}")
    return Tile(row["unit"], device, sizes.devices[device].role, x, y, row.get(STACK_COLUMN, ""))


def _compare_units(path, tiles, segments, sizes):
    placed = {tile.name for tile in tiles if tile.device}
    for name, device in sizes.devices.items():
        if device.fingers > len(UNIT_LETTERS):
            raise InputError(f"{sizes.path}: device.{name}.fingers is {device.fingers}, but the arrays hold "
                             f"at most {len(UNIT_LETTERS)} units a device")
        for letter in UNIT_LETTERS[:device.fingers]:
            if f"{name}{letter}" not in placed:
                raise InputError(f"{sizes.path}: device.{name}.fingers is {device.fingers}, but {path} "
                                 f"places no unit {name}{letter}")
        extra = sorted(unit for unit in placed
                       if unit[:-1] == name and UNIT_LETTERS.index(unit[-1]) >= device.fingers)
        if extra:
            raise InputError(f"{path}: unit {extra[0]} is placed, but {sizes.path}: device.{name}.fingers "
                             f"is {device.fingers}")
    drawn = {name for name, _, _ in segments if name != "dummy"}
    for name in sizes.resistors:
        if name not in drawn:
            raise InputError(f"{sizes.path}: resistor.{name} is named, but {path} places no such segment")
    extra = sorted(drawn - set(sizes.resistors))
    if extra:
        raise InputError(f"{path}: divider segment {extra[0]} is placed, but {sizes.path} has no resistor.{extra[0]}")


def read_placement(path, sizes):
    path = Path(path)
    text = read_text(path, InputError, "; make gds writes it beside the GDS")

    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames not in (PLACEMENT_COLUMNS, PLACEMENT_COLUMNS + [STACK_COLUMN]):
        raise InputError(f"{path}: the header must be {','.join(PLACEMENT_COLUMNS)}, with {STACK_COLUMN} after it "
                         f"for two stacks, not {reader.fieldnames}")
    tiles, segments, seen = [], [], set()
    for index, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise InputError(f"{path}: row {index} does not have {len(reader.fieldnames)} fields")
        if row["cell"] == DIVIDER_CELL:
            segments.append((row["unit"], _number(path, index, row, "x_um"), _number(path, index, row, "y_um")))
            continue
        tile = _tile(path, index, row, sizes)
        if tile.name in seen:
            raise InputError(f"{path}: row {index}: {tile.name} is placed twice")
        seen.add(tile.name)
        tiles.append(tile)
    if not tiles:
        raise InputError(f"{path}: no units are placed")
    _compare_units(path, tiles, segments, sizes)
    return Plan(tiles, segments)


def read_layout(path, name=CELL):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found; run make gds")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    top = layout.cell(name)
    if top is None:
        raise InputError(f"{path}: holds no cell {name}")
    top.flatten(-1, True)
    return layout, top


# connectivity

def extract(layout, top):
    """Nets from the kit's layers, with the met1 labels as names. The p-substrate is one region around
    everything that is neither well, so a p-well that opens onto it joins the substrate's net."""
    extent = layout.layer()
    top.shapes(extent).insert(top.bbox().enlarged(round(10 / layout.dbu)))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*number), name)
              for name, number in LAYERS.items() if name != "met1_label"}
    labels = l2n.make_text_layer(layout.layer(*LAYERS["met1_label"]), "met1_label")
    everything = l2n.make_polygon_layer(extent, "extent")

    derived = {
        "ptap": layers["tap"] & layers["psdm"],
        "ntap": layers["tap"] & layers["nsdm"],
        "isolated": layers["dnwell"] - layers["nwell"],
        "substrate": everything - layers["dnwell"] - layers["nwell"],
        "diffusion": layers["diff"] - layers["poly"],
        "gate_poly": layers["poly"] - layers["poly_resistor"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    layers.update(derived)

    conductors = ("nwell", "ntap", "ptap", "isolated", "substrate", "diffusion", "gate_poly",
                  "licon", "li", "mcon", "met1", "via1", "met2")
    for name in conductors:
        l2n.connect(layers[name])
    for lower, upper in (("nwell", "ntap"), ("isolated", "ptap"), ("substrate", "ptap"), ("isolated", "substrate"),
                         ("ntap", "licon"), ("ptap", "licon"), ("diffusion", "licon"), ("gate_poly", "licon"),
                         ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2")):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met1"], labels)
    l2n.extract_netlist()

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    shapes = {name: flat(name) for name in ("dnwell", "nwell", "diff", "tap", "psdm", "uhvi")}
    shapes["poly"] = flat("poly") - flat("poly_resistor")
    shapes["ptap"] = (shapes["tap"] & shapes["psdm"]).merged()
    shapes["isolated"] = (shapes["dnwell"] - shapes["nwell"]).merged()
    shapes["diffusion"] = shapes["diff"] - shapes["poly"]
    shapes["gate"] = (shapes["diff"] & shapes["poly"]).merged()
    return Extraction(layout, l2n, layers, shapes)


def inside_point(polygon, layout):
    """A point inside a polygon of any shape, in um."""
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center().to_dtype(layout.dbu)


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def net_at(extraction, layer, polygon):
    net = extraction.l2n.probe_net(extraction.layers[layer], inside_point(polygon, extraction.layout))
    return (net.name or "") if net else ""


def find_transistors(extraction):
    transistors = []
    for gate in extraction.flat["gate"].each():
        beside = extraction.flat["diffusion"].interacting(db.Region(gate))
        nets = sorted(net_at(extraction, "diffusion", polygon) for polygon in beside.each())
        centre = gate.bbox().center().to_dtype(extraction.layout.dbu)
        transistors.append(Found(centre.x, centre.y, net_at(extraction, "gate_poly", gate), tuple(nets), gate))
    return transistors


# checks

def expected_wiring(name, cell=STACKED):
    """Gate and diffusion nets of a device of the cell's table, or of a dummy for no name."""
    if not name:
        return GROUND, (GROUND, GROUND)
    device = cell.transistor(name)
    return device.gate, tuple(sorted((device.drain, device.source)))


def expected_tie(tile, cell=STACKED):
    return cell.transistor(tile.device).source if tile.device else GROUND


def wiring_text(found):
    return f"gate {net_text(found.gate)}, diffusions {' and '.join(net_text(n) for n in found.diffusions)}"


def match_tiles(plan, transistors):
    """The transistor at each tile's planned position, and those at no planned position."""
    matched, used = {}, set()
    for tile in plan.tiles:
        near = [index for index, found in enumerate(transistors)
                if abs(found.x - tile.x) <= POSITION_TOLERANCE + 1e-9 and abs(found.y - tile.y) <= POSITION_TOLERANCE + 1e-9]
        matched[tile.name] = [transistors[index] for index in near]
        used.update(near)
    extra = [found for index, found in enumerate(transistors) if index not in used]
    return matched, extra


def well_of(extraction, point):
    """The isolated p-wells that hold a point in um."""
    spot = db.Point(extraction.dbu(point[0]), extraction.dbu(point[1]))
    return [polygon for polygon in extraction.flat["isolated"].each() if polygon.inside(spot)]


def tiles_in(extraction, polygon, plan):
    return [tile for tile in plan.tiles
            if polygon.inside(db.Point(extraction.dbu(tile.x), extraction.dbu(tile.y)))]


def check_unit(extraction, plan, tile, matched, cell=STACKED):
    found = matched[tile.name]
    gate, diffusions = expected_wiring(tile.device, cell)
    wanted = f"wired as {tile.device}" if tile.device else "wired as a dummy"
    at = f"at {position(tile.x, tile.y)} " if tile.device else ""
    if len(found) != 1:
        return Line(False, tile.name, f"{at}{len(found)} transistors found, expected one {wanted}")
    unit = found[0]

    problems = []
    if (unit.gate, unit.diffusions) != (gate, diffusions):
        problems.append(f"expected gate {gate}, diffusions {' and '.join(diffusions)}")
    wells = well_of(extraction, (unit.x, unit.y))
    if len(wells) != 1:
        problems.append(f"in {len(wells)} isolated p-wells, expected one")
    elif not db.Region(unit.gate_polygon).inside(db.Region(wells[0])).count():
        problems.append("gate not wholly inside its isolated p-well")
    else:
        others = [other.name for other in tiles_in(extraction, wells[0], plan) if other.name != tile.name]
        if others:
            problems.append(f"shares its isolated p-well with {', '.join(others)}")
    if problems:
        return Line(False, tile.name, f"{at}{wiring_text(unit)}, {', '.join(problems)}")
    return Line(True, tile.name, f"{at}{wanted} ({wiring_text(unit)}), alone in its isolated p-well")


def check_tie_ring(extraction, plan, tile, cell=STACKED):
    """The p+ ring around the unit: one polygon with a hole round the unit, and on the source's net."""
    subject = tile.name
    spot = db.Point(extraction.dbu(tile.x), extraction.dbu(tile.y))
    others = [db.Point(extraction.dbu(t.x), extraction.dbu(t.y)) for t in plan.tiles if t.name != tile.name]
    candidates = [polygon for polygon in extraction.flat["ptap"].each()
                  if polygon.bbox().contains(spot) and not any(polygon.bbox().contains(p) for p in others)]
    closed = [polygon for polygon in candidates
              if any(hole.inside(spot) for hole in holes(polygon))]
    if not closed:
        state = "open" if candidates else "missing"
        return Line(False, subject, f"p+ tie ring {state}")
    net = net_at(extraction, "ptap", closed[0])
    expected = expected_tie(tile, cell)
    if net != expected:
        return Line(False, subject, f"p+ tie ring closed, on {net_text(net)}, expected {expected}")
    return Line(True, subject, f"p+ tie ring closed, on {net}")


def enclosure_nets(extraction, band):
    wall = extraction.flat["nwell"] & band
    return sorted({net_at(extraction, "nwell", polygon) for polygon in wall.each()})


def check_enclosure(extraction, plan, tile):
    subject = tile.name
    wells = well_of(extraction, (tile.x, tile.y))
    if len(wells) != 1:
        return Line(False, subject, f"n-well enclosure: the unit is in {len(wells)} isolated p-wells, expected one")
    well = db.Region(wells[0])
    others = [other.name for other in tiles_in(extraction, wells[0], plan) if other.name != tile.name]
    if others:
        return Line(False, subject, f"n-well enclosure missing between this unit and {', '.join(others)}")

    band = well.sized(extraction.dbu(ENCLOSURE_WIDTH)) - well
    gaps = band - extraction.flat["nwell"]
    if gaps.count():
        at = gaps.bbox().center().to_dtype(extraction.layout.dbu)
        return Line(False, subject, f"n-well enclosure open or under {ENCLOSURE_WIDTH} um wide, "
                                    f"near {position(at.x, at.y)}")
    nets = enclosure_nets(extraction, band)
    if nets != [SUPPLY]:
        return Line(False, subject, f"n-well enclosure closed, on {', '.join(net_text(n) for n in nets)}, "
                                    f"expected {SUPPLY}")
    return Line(True, subject, f"n-well enclosure closed, on {SUPPLY}")


def check_substrate_ring(extraction, plan):
    """The outer p+ ring: outside the deep n-well, with every unit, segment and the whole deep n-well in its hole."""
    subject = "substrate ring"
    points = [(tile.x, tile.y) for tile in plan.tiles] + [(x, y) for _, x, y in plan.segments]
    spots = [db.Point(extraction.dbu(x), extraction.dbu(y)) for x, y in points]
    wells = extraction.flat["dnwell"] + extraction.flat["nwell"]
    outer = extraction.flat["ptap"].not_interacting(wells)

    def holds_all(polygon):
        for hole in holes(polygon):
            if all(hole.inside(spot) for spot in spots) and not (wells - db.Region(hole)).count():
                return True
        return False

    rings = [polygon for polygon in outer.each() if holds_all(polygon)]
    if not rings:
        state = "open" if outer.count() else "missing"
        return Line(False, subject, f"p+ ring around the cell {state}")
    net = net_at(extraction, "ptap", rings[0])
    if net != GROUND:
        return Line(False, subject, f"p+ ring closed around the cell, on {net_text(net)}, expected {GROUND}")
    return Line(True, subject, f"p+ ring closed around the cell, on {GROUND}")


def array_centre(plan, role, stack=""):
    tiles = [tile for tile in plan.tiles if tile.role == role and tile.stack == stack]
    xs, ys = [tile.x for tile in tiles], [tile.y for tile in tiles]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def check_centroids(plan, sizes, transistors, cell=STACKED):
    """Each device's units, found by their wiring wherever they are, centred on the middle of the array that
    the plan puts them in."""
    lines = []
    for name, device in sizes.devices.items():
        subject = f"{name} centroid"
        wiring = expected_wiring(name, cell)
        units = [found for found in transistors if (found.gate, found.diffusions) == wiring]
        if len(units) != device.fingers:
            lines.append(Line(False, subject, f"{len(units)} units wired as {name} found, "
                                              f"device.{name}.fingers is {device.fingers}"))
            continue
        x = sum(unit.x for unit in units) / len(units)
        y = sum(unit.y for unit in units) / len(units)
        stack = next((tile.stack for tile in plan.tiles if tile.device == name), "")
        centre_x, centre_y = array_centre(plan, device.role, stack)
        passed = abs(x - centre_x) <= CENTROID_TOLERANCE + 1e-9 and abs(y - centre_y) <= CENTROID_TOLERANCE + 1e-9
        lines.append(Line(passed, subject, f"{position(x, y)} from {len(units)} units, {device.role} array centre "
                                           f"{position(centre_x, centre_y)}, tolerance {CENTROID_TOLERANCE} um"))
    return lines


def check_tap_spacing(extraction):
    """diff/tap.11 as the kit's KLayout deck writes it: p+ tap outside uhvi to n-well, euclidian."""
    subject = "diff/tap.11"
    flat = extraction.flat
    ptap = (flat["tap"] - flat["uhvi"]) & flat["psdm"]
    overlap = ptap & flat["nwell"]
    if overlap.count():
        at = overlap.bbox().center().to_dtype(extraction.layout.dbu)
        return Line(False, subject, f"p+ tap overlaps n-well near {position(at.x, at.y)}")
    metrics = db.Metrics.Euclidian
    near = ptap.separation_check(flat["nwell"], extraction.dbu(SPACING_SEARCH), False, metrics)
    under = ptap.separation_check(flat["nwell"], extraction.dbu(TAP_TO_NWELL), False, metrics).count()
    if not near.count():
        return Line(True, subject, f"no p+ tap within {SPACING_SEARCH:.3f} um of n-well, rule {TAP_TO_NWELL} um")
    least = extraction.um(min(pair.distance() for pair in near.each()))
    text = f"least p+ tap to n-well spacing {least:.3f} um, rule {TAP_TO_NWELL} um, edge pairs under it: {under}"
    return Line(under == 0 and least >= TAP_TO_NWELL - 1e-9, subject, text)


def check(extraction, plan, sizes, cell=STACKED):
    transistors = find_transistors(extraction)
    matched, extra = match_tiles(plan, transistors)
    lines = []
    for tile in plan.tiles:
        lines.append(check_unit(extraction, plan, tile, matched, cell))
        lines.append(check_tie_ring(extraction, plan, tile, cell))
        lines.append(check_enclosure(extraction, plan, tile))
    for found in extra:
        lines.append(Line(False, f"transistor at {position(found.x, found.y)}",
                          f"{wiring_text(found)}, at no planned position"))
    lines.append(check_substrate_ring(extraction, plan))
    lines += check_centroids(plan, sizes, transistors, cell)
    lines.append(check_tap_spacing(extraction))
    return lines


def write_report(lines, out, sources, name=CELL):
    failed = [line for line in lines if not line.passed]
    text = [f"# layout check of {name} from {', '.join(str(s) for s in sources)}"]
    text += [str(line) for line in lines]
    text.append(f"# {len(failed)} of {len(lines)} lines failed")
    write_atomic(out, "\n".join(text) + "\n")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dramul.layout_check")
    parser.add_argument("--cell", choices=CELLS, default=CELL)
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--sizes", default=str(sizes_module.DEFAULT_PATH))
    parser.add_argument("--placement", help="default: the placement file beside the GDS")
    parser.add_argument("--out", default="build/layout_check/report.txt")
    args = parser.parse_args(argv)
    cell = CELLS[args.cell]
    gds = args.gds or f"build/gds/{cell.name}.gds"
    placement = Path(args.placement or Path(gds).with_suffix(".placement.csv"))

    # a stale report must not outlive a run that could not read its inputs
    Path(args.out).unlink(missing_ok=True)
    try:
        sizes = sizes_module.load(args.sizes, cell)
        plan = read_placement(placement, sizes)
        layout, top = read_layout(gds, cell.name)
    except (sizes_module.SizesError, InputError) as error:
        print(f"layout_check: {error}", file=sys.stderr)
        return 2

    lines = check(extract(layout, top), plan, sizes, cell)
    failed = write_report(lines, args.out, (gds, args.sizes, placement), cell.name)
    for line in failed:
        print(line)
    print(f"layout check: {len(failed)} of {len(lines)} lines failed, report in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
