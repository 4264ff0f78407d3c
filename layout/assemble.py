"""Assembles the stacked multiplier from the device GDS that layout/devices.tcl drew.

Triode and follower units sit in two common-centroid arrays (ABCD over DCBA) ringed by dummy
units. Every unit has its own isolated p-well, a hole in one n-well mesh over a shared deep
n-well, and the generator's p+ ring in that hole is tied to the unit's source. One routing
channel between the two active rows carries every net on met1, and each unit reaches it
with met2 straps.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dramul import sizes as sizes_module
from dramul.sizes import divider_chain
from dramul.cell import transistor
from dramul.devices import device_list, unit_cell

CELL = "stacked_multiplier"
GRID = 0.005

# GDS layers of sky130
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "hvi": (75, 20),
    "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "boundary": (235, 4),
}

# layout rules and choices, in um
HOLE_MARGIN = 0.5          # unit's p+ ring to the n-well edge of its hole
INNER_WALL = 1.0           # n-well between neighbouring holes
OUTER_WALL = 1.5           # n-well from the outermost holes to the mesh edge
DNWELL_INSET = 0.4         # n-well overlaps the deep n-well edge outside
HVI_MARGIN = 0.6
RING_GAP = 1.0             # thick-oxide marker edge to the substrate ring
RING_TAP = 0.6
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
STRAP_WIDTH = 0.32
PAD = 0.32
VIA1 = 0.15
LICON = 0.17
MCON = 0.17
RETURN_OFFSET = 0.7        # lower-row straps sit beside the upper-row ones
DIVIDER_PITCH = 2.3
DIVIDER_GAP = 2.0          # n-well mesh to the first divider segment

# common centroid, ABCD over DCBA
TRIODE_ROWS = (("M1", "M2", "M3", "M4"), ("M4", "M3", "M2", "M1"))
FOLLOWER_ROWS = (("M5", "M6", "M7", "M8"), ("M8", "M7", "M6", "M5"))

# channel tracks, top to bottom, with vdd in the middle over the n-well tap
TRACKS = ("xp_hi", "xn_hi", "xp_lo", "xn_lo", "n1", "n3", "z", "vdd",
          "vss", "n2", "n4", "yp_hi", "yn_hi", "yp_lo", "yn_lo")
PORT_LABELS = ("vdd", "vss", "z", "xp_hi", "xn_hi", "yp_hi", "yn_hi", "xp_lo", "xn_lo",
               "yp_lo", "yn_lo", "n1", "n2", "n3", "n4")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


@dataclass
class Geometry:
    """Terminal positions of one device cell, relative to its origin."""

    source: db.DBox
    drain: db.DBox
    gate_top: db.DBox
    gate_bottom: db.DBox
    source_li: db.DBox
    drain_li: db.DBox
    ring_outer: db.DBox
    ring_inner: db.DBox
    tap_outer: db.DBox


def _shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def read_geometry(layout, cell):
    metal = _shapes(layout, cell, LAYERS["met1"])
    li = _shapes(layout, cell, LAYERS["li"])
    tap = _shapes(layout, cell, LAYERS["tap"])
    if len(metal) != 4 or not li or not tap:
        raise SystemExit(f"assemble.py: device cell {cell.name} is not a one-finger transistor with a guard ring")
    tall = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.center().x)
    wide = sorted((b for b in metal if b.width() >= b.height()), key=lambda b: b.center().y)
    if len(tall) != 2 or len(wide) != 2:
        raise SystemExit(f"assemble.py: device cell {cell.name} has unexpected metal1")
    ring_outer = db.DBox()
    for shape in li:
        ring_outer += shape
    tap_outer = db.DBox()
    for shape in tap:
        tap_outer += shape
    ring_inner = ring_outer.enlarged(-0.17, -0.17)

    def strip_li(strip):
        return min(li, key=lambda b: abs(b.center().x - strip.center().x) + abs(b.center().y))

    return Geometry(tall[0], tall[1], wide[1], wide[0], strip_li(tall[0]), strip_li(tall[1]),
                    ring_outer, ring_inner, tap_outer)


@dataclass
class Tile:
    name: str               # M1a, dummy, ...
    device: str             # M1 ... M8, or "" for a dummy
    cell: str
    x: float
    y: float
    row: str                # top_dummy, upper, lower, bottom_dummy
    geometry: Geometry = None


@dataclass
class Builder:
    layout: db.Layout
    top: db.Cell
    layers: dict = field(default_factory=dict)

    def layer(self, name):
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*LAYERS[name])
        return self.layers[name]

    def rect(self, name, dbox):
        self.top.shapes(self.layer(name)).insert(dbox.to_itype(self.layout.dbu))

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        trans = db.Trans(db.Point(round(x / self.layout.dbu), round(y / self.layout.dbu)))
        self.top.shapes(self.layer(name)).insert(db.Text(text, trans))

    def to_region(self, dbox):
        return db.Region(dbox.to_itype(self.layout.dbu))

    def contacts(self, name, area, size, space, enclosure):
        """Fills area with a centred array of square cuts."""
        def positions(low, high):
            span = high - low - 2 * enclosure
            count = max(int(math.floor((span + space) / (size + space) + 1e-9)), 0)
            used = count * size + (count - 1) * space
            start = low + (high - low - used) / 2
            return [round(start + i * (size + space), 3) for i in range(count)]
        xs = positions(area.left, area.right)
        ys = positions(area.bottom, area.top)
        if not xs or not ys:
            raise SystemExit(f"assemble.py: no room for {name} in {area}")
        for x in xs:
            for y in ys:
                self.rect(name, db.DBox(x, y, x + size, y + size))

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        half = PAD / 2
        self.rect("met1", box(x - half, y - half, x + half, y + half))
        self.rect("via1", box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
        self.rect("met2", box(x - half, y - half, x + half, y + half))

    def strap(self, x, y_from, y_to):
        """A met2 strap from a via at y_from to a via at y_to."""
        half = STRAP_WIDTH / 2
        x, y_from, y_to = snap(x), snap(y_from), snap(y_to)
        self.via1(x, y_from)
        self.via1(x, y_to)
        self.rect("met2", box(x - half, min(y_from, y_to) - PAD / 2, x + half, max(y_from, y_to) + PAD / 2))


def place_arrays(sizes, geometries):
    """Returns the tiles and the hole size of each array column."""
    tiles = []
    columns = []
    x = 0.0
    for rows, role in ((TRIODE_ROWS, "triode"), (FOLLOWER_ROWS, "follower")):
        cells = [unit_cell(sizes, name) for name in rows[0]] + [f"dummy_{role}"]
        half_width = max(geometries[c].tap_outer.right for c in cells) + HOLE_MARGIN
        names = [None] + list(rows[0]) + [None]
        for column in range(len(names)):
            if columns:
                x += columns[-1][1] + INNER_WALL + half_width
            columns.append((x, half_width))
            for row, order in (("top_dummy", None), ("upper", rows[0]), ("lower", rows[1]),
                               ("bottom_dummy", None)):
                device = order[column - 1] if order and 0 < column < len(names) - 1 else ""
                cell = unit_cell(sizes, device) if device else f"dummy_{role}"
                tiles.append(Tile("", device, cell, x, 0.0, row))
    counts = {}
    for tile in tiles:
        tile.geometry = geometries[tile.cell]
        if tile.device:
            counts[tile.device] = counts.get(tile.device, 0) + 1
            tile.name = f"{tile.device}{'abcdefgh'[counts[tile.device] - 1]}"
        else:
            tile.name = "dummy"
    return tiles, columns


def check_fingers(sizes, tiles):
    for name, device in sizes.devices.items():
        placed = sum(1 for tile in tiles if tile.device == name)
        if placed != device.fingers:
            raise SystemExit(f"assemble.py: {sizes.path}: device.{name}.fingers is {device.fingers}, "
                             f"but the common-centroid arrays place {placed} units of it")


def row_heights(tiles):
    half = {}
    for tile in tiles:
        half[tile.row] = max(half.get(tile.row, 0.0), tile.geometry.tap_outer.top + HOLE_MARGIN)
    return half


def strap_points(tile, downward):
    """Via positions on the gate, source and drain of a unit, each with the strip it sits on.

    Lower-row vias sit RETURN_OFFSET inside the strips so that no strap of the lower row lines
    up with one of the upper row in the same column."""
    geometry = tile.geometry
    shift = 0.0 if downward else RETURN_OFFSET
    gate = geometry.gate_bottom if downward else geometry.gate_top
    gate_x = -0.4 if downward else 0.4
    source_x = geometry.source.center().x
    drain_x = geometry.drain.center().x
    return {
        "gate": (tile.x + gate_x, tile.y + gate.center().y, None),
        "source": (tile.x + source_x + shift, tile.y, tile.x + source_x),
        "drain": (tile.x + drain_x - shift, tile.y, tile.x + drain_x),
    }


def tie_source_to_ring(builder, tile):
    geometry = tile.geometry
    half = min(1.0, geometry.source.height() / 4)
    builder.rect("li", box(tile.x + geometry.ring_inner.left - 0.05, tile.y - half,
                           tile.x + geometry.source_li.center().x, tile.y + half))


def tie_dummy(builder, tile):
    geometry = tile.geometry
    tie_source_to_ring(builder, tile)
    half = min(1.0, geometry.drain.height() / 4)
    builder.rect("li", box(tile.x + geometry.drain_li.center().x, tile.y - half,
                           tile.x + geometry.ring_inner.right + 0.05, tile.y + half))
    gate = geometry.gate_top
    builder.rect("li", box(tile.x - 0.3, tile.y + gate.center().y,
                           tile.x + 0.3, tile.y + geometry.ring_inner.top + 0.05))


def extend_pad(builder, point):
    """Joins a via pad placed beside a source or drain strip back to the strip."""
    x, y, strip_x = point
    if strip_x is not None and abs(strip_x - x) > 1e-6:
        builder.rect("met1", box(strip_x, y - PAD / 2, x, y + PAD / 2))


def build(sizes, device_dir, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    device_cells = {}
    for name in device_list(sizes):
        path = Path(device_dir) / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"assemble.py: device view {path} is missing; run make devices")
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"assemble.py: {path} holds no cell {name}")
        device_cells[name] = cell
    geometries = {name: read_geometry(layout, cell)
                  for name, cell in device_cells.items() if name != "divider_segment"}

    top = layout.create_cell(CELL)
    builder = Builder(layout, top)

    tiles, columns = place_arrays(sizes, geometries)
    check_fingers(sizes, tiles)
    half = row_heights(tiles)

    # rows and channel
    upper_gate = max(abs(t.geometry.gate_bottom.bottom) for t in tiles if t.row == "upper") + PAD / 2
    lower_gate = max(t.geometry.gate_top.top for t in tiles if t.row == "lower") + PAD / 2
    first_track = upper_gate + 0.28 + TRACK_WIDTH / 2
    last_track = lower_gate + 0.28 + TRACK_WIDTH / 2
    channel = first_track + (len(TRACKS) - 1) * TRACK_PITCH + last_track
    row_y = {"upper": 0.0}
    row_y["lower"] = -channel
    row_y["top_dummy"] = half["upper"] + INNER_WALL + half["top_dummy"]
    row_y["bottom_dummy"] = row_y["lower"] - half["lower"] - INNER_WALL - half["bottom_dummy"]
    track_y = {net: -first_track - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    for tile in tiles:
        tile.y = row_y[tile.row]

    # devices
    for tile in tiles:
        cell = device_cells[tile.cell]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(tile.x, tile.y)))

    # isolated p-wells in one n-well mesh over a deep n-well
    holes = db.Region()
    for tile in tiles:
        column_half = next(h for x, h in columns if abs(x - tile.x) < 1e-6)
        hole = box(tile.x - column_half, tile.y - half[tile.row], tile.x + column_half, tile.y + half[tile.row])
        holes += builder.to_region(hole)
    mesh = holes.bbox().to_dtype(layout.dbu).enlarged(OUTER_WALL, OUTER_WALL)
    builder.region("nwell", builder.to_region(mesh) - holes)
    builder.rect("dnwell", mesh.enlarged(-DNWELL_INSET, -DNWELL_INSET))
    thick_oxide = mesh.enlarged(HVI_MARGIN, HVI_MARGIN)
    builder.rect("hvi", thick_oxide)

    # divider segments beside the mesh
    segment = device_cells["divider_segment"]
    segment_box = segment.dbbox()
    strings = [divider_chain(sizes, "divider_upper", "vdd", "vcm", "du"),
               divider_chain(sizes, "divider_lower", "vcm", "vss", "dl")]
    order = [None]
    for pair in zip(*strings):
        order.extend(pair)
    order.append(None)
    divider_x0 = mesh.right + DIVIDER_GAP - segment_box.left
    divider_y = (mesh.top + mesh.bottom) / 2
    terminals = _shapes(layout, segment, LAYERS["met1"])
    terminal_top = max(terminals, key=lambda b: b.center().y)
    terminal_bottom = min(terminals, key=lambda b: b.center().y)
    segment_x = []
    for index, entry in enumerate(order):
        x = divider_x0 + index * DIVIDER_PITCH
        segment_x.append(x)
        top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(x, divider_y)))

    # divider nets at each end of each segment
    ends = []   # (side, x, net)
    for index, entry in enumerate(order):
        x = segment_x[index]
        if entry is None:
            ends += [("top", x, "vss"), ("bottom", x, "vss")]
            continue
        resistor, upper_net, lower_net = entry
        chain = strings[0] if resistor.role == "divider_upper" else strings[1]
        position = [item[0].name for item in chain].index(resistor.name)
        # joints alternate bottom, top, bottom, ... so the first segment's top is the string's start
        top_net, bottom_net = (upper_net, lower_net) if position % 2 == 0 else (lower_net, upper_net)
        ends += [("top", x, top_net), ("bottom", x, bottom_net)]

    side_nets = {"top": [], "bottom": []}
    for side, x, net in ends:
        if net not in side_nets[side]:
            side_nets[side].append(net)
    # shared nets on the far tracks so that vss and vdd can reach the ring and the trunk
    def track_order(nets):
        inner = [n for n in nets if n not in ("vss", "vdd", "vcm")]
        return inner + [n for n in ("vcm", "vdd", "vss") if n in nets]

    divider_tracks = {}
    for side, sign, terminal in (("top", 1, terminal_top), ("bottom", -1, terminal_bottom)):
        edge = divider_y + (segment_box.top if sign > 0 else segment_box.bottom)
        for index, net in enumerate(track_order(side_nets[side])):
            divider_tracks[(side, net)] = edge + sign * (0.6 + index * TRACK_PITCH)
    for side, x, net in ends:
        terminal = terminal_top if side == "top" else terminal_bottom
        builder.strap(x, divider_y + terminal.center().y, divider_tracks[(side, net)])
    for (side, net), y in divider_tracks.items():
        xs = [x for s, x, n in ends if s == side and n == net]
        builder.rect("met1", box(min(xs) - PAD / 2, y - TRACK_WIDTH / 2, max(xs) + PAD / 2, y + TRACK_WIDTH / 2))

    # substrate ring on vss
    divider_right = segment_x[-1] + segment_box.right
    divider_top = max(y for y in divider_tracks.values()) + 0.6
    divider_bottom = min(y for y in divider_tracks.values()) - 0.6
    inner = box(thick_oxide.left - RING_GAP, min(thick_oxide.bottom - RING_GAP, divider_bottom),
                divider_right + 1.5, max(thick_oxide.top + RING_GAP, divider_top))
    outer = inner.enlarged(RING_TAP, RING_TAP)
    ring = builder.to_region(outer) - builder.to_region(inner)
    builder.region("tap", ring)
    builder.region("psdm", builder.to_region(outer.enlarged(0.125, 0.125)) - builder.to_region(inner.enlarged(-0.125, -0.125)))
    builder.region("li", ring)
    builder.region("met1", ring)
    for side in (box(inner.left, outer.top, inner.right, inner.top), box(inner.left, inner.bottom, inner.right, outer.bottom),
                 box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)):
        builder.contacts("licon", side, LICON, LICON, 0.06)
        builder.contacts("mcon", side, MCON, 0.19, 0.06)
    builder.rect("boundary", outer.enlarged(0.125, 0.125))
    ring_y = {"top": (inner.top + outer.top) / 2, "bottom": (inner.bottom + outer.bottom) / 2}

    # divider vss tracks reach the ring's right side
    for side in ("top", "bottom"):
        if "vss" in side_nets[side]:
            y = divider_tracks[(side, "vss")]
            builder.rect("met1", box(segment_x[0], y - TRACK_WIDTH / 2, outer.right, y + TRACK_WIDTH / 2))

    # unit wiring
    used = {net: [] for net in TRACKS}
    for tile in tiles:
        if tile.device:
            device = transistor(tile.device)
            tie_source_to_ring(builder, tile)
            downward = tile.row == "upper"
            for terminal, point in strap_points(tile, downward).items():
                net = getattr(device, terminal)
                extend_pad(builder, point)
                builder.strap(point[0], point[1], track_y[net])
                used[net].append(point[0])
        else:
            tie_dummy(builder, tile)
            point = strap_points(tile, tile.row in ("upper", "top_dummy"))["source"]
            extend_pad(builder, point)
            if tile.row in ("upper", "lower"):
                builder.strap(point[0], point[1], track_y["vss"])
                used["vss"].append(point[0])
            else:
                builder.strap(point[0], point[1], ring_y["bottom" if tile.row == "bottom_dummy" else "top"])

    # channel tracks
    left = min(min(xs) for xs in used.values() if xs) - 1.0
    right = max(max(xs) for xs in used.values() if xs) + 1.0
    trunk_x = right + 1.5
    for net, y in track_y.items():
        start = inner.left if net == "vss" else left
        end = trunk_x + PAD / 2 if net == "vdd" else right
        builder.rect("met1", box(start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2))

    # n-well tap under the vdd track
    tap_y = track_y["vdd"]
    tap = box(left + 0.5, tap_y - 0.3, right - 0.5, tap_y + 0.3)
    builder.rect("tap", tap)
    builder.rect("nsdm", tap.enlarged(0.125, 0.125))
    builder.contacts("licon", tap, LICON, LICON, 0.12)
    builder.rect("li", tap.enlarged(0, -0.1))
    builder.contacts("mcon", box(tap.left, tap_y - 0.15, tap.right, tap_y + 0.15), MCON, 0.19, 0.06)

    # vdd trunk to the divider
    vdd_track = divider_tracks[("top", "vdd")]
    builder.strap(trunk_x, track_y["vdd"], vdd_track)
    vdd_xs = [x for side, x, net in ends if side == "top" and net == "vdd"]
    builder.rect("met1", box(trunk_x, vdd_track - TRACK_WIDTH / 2, max(vdd_xs), vdd_track + TRACK_WIDTH / 2))

    # labels on metal
    for net in PORT_LABELS:
        builder.label("met1_label", net, right - 0.5, track_y[net])
    vcm_side = "top" if ("top", "vcm") in divider_tracks else "bottom"
    vcm_xs = [x for s, x, n in ends if s == vcm_side and n == "vcm"]
    builder.label("met1_label", "vcm", sum(vcm_xs) / len(vcm_xs), divider_tracks[(vcm_side, "vcm")])

    # write whole or not at all
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    placement = out_path.with_suffix(".placement.csv")
    rows = ["unit,device,cell,row,x_um,y_um"]
    rows += [f"{t.name},{t.device},{t.cell},{t.row},{t.x:.3f},{t.y:.3f}" for t in tiles]
    rows += [f"{entry[0].name if entry else 'dummy'},{entry[0].name if entry else ''},divider_segment,divider,"
             f"{x:.3f},{divider_y:.3f}" for entry, x in zip(order, segment_x)]
    placement.with_name(placement.name + ".partial").write_text("\n".join(rows) + "\n")
    os.replace(placement.with_name(placement.name + ".partial"), placement)
    partial = out_path.with_name(out_path.name + ".partial")
    options = db.SaveLayoutOptions()
    options.select_all_cells()
    layout.write(str(partial), options)
    os.replace(partial, out_path)
    width, height = outer.width(), outer.height()
    print(f"wrote {out_path}: {width:.2f} x {height:.2f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--devices", default="build/gds/devices")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    args = parser.parse_args()
    try:
        loaded = sizes_module.load(args.sizes)
    except sizes_module.SizesError as error:
        print(f"assemble.py: {error}", file=sys.stderr)
        return 1
    build(loaded, args.devices, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
