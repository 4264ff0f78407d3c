"""Assembles the stacked multiplier from the device views that layout/devices.tcl drew."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dramul import sizes as sizes_module
from dramul.cell import transistor
from dramul.devices import device_list
from dramul.output import write_atomic
from dramul.placement import (IMPLANT_ENCLOSURE, PAD, TRACK_PITCH, TRACK_WIDTH, TRACKS, Box, Outline, PlacementError,
                              boundary, hole_boxes, landing, mesh_box, place, place_divider, ring_boxes,
                              thick_oxide_box, unit_counts, units_top)
from dramul.sizes import GRID

CELL = "stacked_multiplier"

# GDS layers of sky130
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "hvi": (75, 20),
    "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "boundary": (235, 4),
}

# layout choices, in um
DNWELL_INSET = 0.4         # n-well overlaps the deep n-well edge outside
STRAP_WIDTH = 0.32
RETURN_OFFSET = 0.7        # lower-row straps sit beside the upper-row ones
TRUNK_OFFSET = 1.5         # vdd trunk beyond the ends of the channel tracks

# kit rules, in um
VIA1 = 0.15
LICON = 0.17
LICON_SPACE = 0.17         # licon.2
MCON = 0.17
MCON_SPACE = 0.19          # ct.2
TAP_CUT_ENCLOSURE = 0.12   # licon.7, tap past licon on one of two adjacent sides
CUT_ENCLOSURE = 0.06       # m1.5, met1 past mcon on one of two adjacent sides


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def dbox(plain):
    return db.DBox(plain.left, plain.bottom, plain.right, plain.top)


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


def strap_points(tile, geometry, downward):
    """Via positions on the gate, source and drain of a unit, each with the strip it sits on.

    Lower-row vias sit RETURN_OFFSET inside the strips so that no strap of the lower row lines
    up with one of the upper row in the same column."""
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


def tie_source_to_ring(builder, tile, geometry):
    half = min(1.0, geometry.source.height() / 4)
    builder.rect("li", box(tile.x + geometry.ring_inner.left - 0.05, tile.y - half,
                           tile.x + geometry.source_li.center().x, tile.y + half))


def tie_dummy(builder, tile, geometry):
    tie_source_to_ring(builder, tile, geometry)
    half = min(1.0, geometry.drain.height() / 4)
    builder.rect("li", box(tile.x + geometry.drain_li.center().x, tile.y - half,
                           tile.x + geometry.ring_inner.right + 0.05, tile.y + half))
    gate = geometry.gate_top
    builder.rect("li", box(tile.x - 0.3, tile.y + gate.center().y,
                           tile.x + 0.3, tile.y + geometry.ring_inner.top + 0.05))


def outline(geometry):
    return Outline(geometry.tap_outer.right, geometry.tap_outer.top,
                   abs(geometry.gate_bottom.bottom), geometry.gate_top.top)


def extend_pad(builder, point):
    """Joins a via pad placed beside a source or drain strip back to the strip."""
    x, y, strip_x = point
    if strip_x is not None and abs(strip_x - x) > 1e-6:
        builder.rect("met1", box(strip_x, y - PAD / 2, x, y + PAD / 2))


@dataclass
class Ring:
    inner: db.DBox
    outer: db.DBox
    y: dict                 # centre line of the top and bottom sides


@dataclass
class Span:
    left: float
    right: float
    trunk_x: float


def read_devices(sizes, device_dir):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name in device_list(sizes):
        path = Path(device_dir) / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"assemble.py: device view {path} is missing; run make devices")
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"assemble.py: {path} holds no cell {name}")
        cells[name] = cell
    return layout, cells


def place_rows(builder, placement, device_cells):
    for tile in placement.tiles:
        cell = device_cells[tile.cell]
        builder.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(tile.x, tile.y)))


def draw_wells(builder, placement):
    """Isolated p-wells as holes in one n-well mesh over a deep n-well. Returns the mesh and the thick-oxide marker."""
    holes = db.Region()
    for tile, plain in zip(placement.tiles, hole_boxes(placement)):
        hole = dbox(plain)
        holes += builder.to_region(hole)
    mesh = mesh_box(placement)
    builder.region("nwell", builder.to_region(dbox(mesh)) - holes)
    builder.rect("dnwell", dbox(mesh.enlarged(-DNWELL_INSET)))
    thick_oxide = thick_oxide_box(mesh)
    builder.rect("hvi", dbox(thick_oxide))
    return mesh, thick_oxide


def draw_divider(builder, sizes, segment, mesh, top_of_units):
    """Both strings interleaved beside the mesh, with an end dummy on each side, and their joints on met1 tracks."""
    drawn = segment.dbbox()
    divider = place_divider(sizes, Box(drawn.left, drawn.bottom, drawn.right, drawn.top), mesh, top_of_units)
    for x in divider.x:
        builder.top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(x, divider.y)))

    terminals = _shapes(builder.layout, segment, LAYERS["met1"])
    terminal = {"top": max(terminals, key=lambda b: b.center().y),
                "bottom": min(terminals, key=lambda b: b.center().y)}
    for side, x, net in divider.ends:
        builder.strap(x, divider.y + terminal[side].center().y, divider.tracks[(side, net)])
    for (side, net), track_y in divider.tracks.items():
        xs_on = [x for s, x, n in divider.ends if s == side and n == net]
        builder.rect("met1", box(min(xs_on) - PAD / 2, track_y - TRACK_WIDTH / 2,
                                 max(xs_on) + PAD / 2, track_y + TRACK_WIDTH / 2))
    return divider


def draw_substrate_ring(builder, thick_oxide, divider):
    """A p+ ring on vss around the thick-oxide marker and the divider."""
    plain_inner, plain_outer = ring_boxes(thick_oxide, divider)
    inner, outer = dbox(plain_inner), dbox(plain_outer)
    ring = builder.to_region(outer) - builder.to_region(inner)
    builder.region("tap", ring)
    builder.region("psdm", builder.to_region(outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
                   - builder.to_region(inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)))
    builder.region("li", ring)
    builder.region("met1", ring)
    for side in (box(inner.left, outer.top, inner.right, inner.top), box(inner.left, inner.bottom, inner.right, outer.bottom),
                 box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)):
        builder.contacts("licon", side, LICON, LICON_SPACE, CUT_ENCLOSURE)
        builder.contacts("mcon", side, MCON, MCON_SPACE, CUT_ENCLOSURE)
    builder.rect("boundary", dbox(boundary(plain_outer)))

    # divider vss tracks out to the ring's right side
    for side in ("top", "bottom"):
        if (side, "vss") in divider.tracks:
            y = divider.tracks[(side, "vss")]
            builder.rect("met1", box(divider.x[0], y - TRACK_WIDTH / 2, outer.right, y + TRACK_WIDTH / 2))
    return Ring(inner, outer, {"top": (inner.top + outer.top) / 2, "bottom": (inner.bottom + outer.bottom) / 2})


def route_units(builder, placement, geometries, ring):
    """Straps each unit's terminals to its channel, or to the vss track behind its row, and dummies to vss.
    Returns the strap positions of each net."""
    rows = {row.name: row for row in placement.rows}
    used = {net: [] for net in (*TRACKS, "vss")}
    for tile in placement.tiles:
        geometry = geometries[tile.cell]
        row = rows[tile.row]
        points = strap_points(tile, geometry, row.downward)
        if tile.device:
            device = transistor(tile.device)
            tie_source_to_ring(builder, tile, geometry)
            for terminal, point in points.items():
                net = getattr(device, terminal)
                extend_pad(builder, point)
                builder.strap(point[0], point[1], landing(placement, row, net))
                used[net].append(point[0])
        else:
            tie_dummy(builder, tile, geometry)
            point = points["source"]
            extend_pad(builder, point)
            if row.channel >= 0:
                builder.strap(point[0], point[1], landing(placement, row, "vss"))
                used["vss"].append(point[0])
            else:
                builder.strap(point[0], point[1], ring.y["top" if row.downward else "bottom"])
    return used


def draw_channel(builder, placement, used, ring, divider):
    """met1 tracks across the straps, with both vdd copies over to a trunk up to the divider, and the vss tracks
    behind the rows out to the ring. A second channel joins the first on met2 straps beyond the track ends,
    one a signal net."""
    left = min(min(xs) for xs in used.values() if xs) - 1.0
    right = max(max(xs) for xs in used.values() if xs) + 1.0
    joins = {}
    if len(placement.channels) > 1:
        signals = [net for net in dict.fromkeys(TRACKS) if net != "vdd"]
        joins = {net: right + TRUNK_OFFSET + index * TRACK_PITCH for index, net in enumerate(signals)}
    trunk_x = max(joins.values(), default=right) + TRUNK_OFFSET
    for tracks in placement.channels:
        for net, ys in tracks.items():
            if net == "vdd":
                end = trunk_x + PAD / 2
            elif net in joins:
                end = joins[net] + PAD / 2
            else:
                end = right
            for y in ys:
                builder.rect("met1", box(left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2))
    for y in sorted(set(placement.vss_tracks.values())):
        builder.rect("met1", box(ring.inner.left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
    for net, x in joins.items():
        for upper, lower in zip(placement.channels, placement.channels[1:]):
            builder.strap(x, upper[net][0], lower[net][0])

    # trunk through every vdd copy
    vdd_track = divider.tracks[("top", "vdd")]
    vdd_ys = sorted(y for tracks in placement.channels for y in tracks["vdd"])
    builder.strap(trunk_x, vdd_ys[0], vdd_track)
    for y in vdd_ys[1:]:
        builder.via1(trunk_x, y)
    vdd_xs = [x for side, x, net in divider.ends if side == "top" and net == "vdd"]
    builder.rect("met1", box(trunk_x, vdd_track - TRACK_WIDTH / 2, max(vdd_xs), vdd_track + TRACK_WIDTH / 2))
    return Span(left, right, trunk_x)


def draw_well_taps(builder, placement, span):
    """n+ taps of the n-well mesh under each vdd track."""
    for tracks in placement.channels:
        taps = [box(span.left + 0.5, y - 0.3, span.right - 0.5, y + 0.3) for y in tracks["vdd"]]
        for tap in taps:
            y = tap.center().y
            builder.rect("tap", tap)
            builder.contacts("licon", tap, LICON, LICON_SPACE, TAP_CUT_ENCLOSURE)
            builder.rect("li", tap.enlarged(0, -0.1))
            builder.contacts("mcon", box(tap.left, y - 0.15, tap.right, y + 0.15), MCON, MCON_SPACE, CUT_ENCLOSURE)

        # One implant covers both taps of a channel. Two of their own would be 0.35 um apart across the z track,
        # under the implant spacing.
        implant = db.DBox()
        for tap in taps:
            implant += tap
        builder.rect("nsdm", implant.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))


def label_nets(builder, placement, span, divider):
    tracks = placement.channels[0]
    for net, ys in tracks.items():
        builder.label("met1_label", net, span.right - 0.5, ys[0])
    builder.label("met1_label", "vss", span.right - 0.5, placement.vss_tracks["upper"])
    side = "top" if ("top", "vcm") in divider.tracks else "bottom"
    xs = [x for s, x, n in divider.ends if s == side and n == "vcm"]
    builder.label("met1_label", "vcm", sum(xs) / len(xs), divider.tracks[(side, "vcm")])


def write_outputs(layout, placement, divider, out_path):
    """The placement beside the GDS, each written whole or not at all."""
    out_path = Path(out_path)
    rows = ["unit,device,cell,row,x_um,y_um"]
    rows += [f"{t.name},{t.device},{t.cell},{t.row},{t.x:.3f},{t.y:.3f}" for t in placement.tiles]
    rows += [f"{entry[0].name if entry else 'dummy'},{entry[0].name if entry else ''},divider_segment,divider,"
             f"{x:.3f},{divider.y:.3f}" for entry, x in zip(divider.order, divider.x)]
    write_atomic(out_path.with_suffix(".placement.csv"), "\n".join(rows) + "\n")

    partial = out_path.with_name(out_path.name + ".partial")
    options = db.SaveLayoutOptions()
    options.select_all_cells()
    layout.write(str(partial), options)
    os.replace(partial, out_path)


def build(sizes, device_dir, out_path):
    layout, device_cells = read_devices(sizes, device_dir)
    geometries = {name: read_geometry(layout, cell)
                  for name, cell in device_cells.items() if name != "divider_segment"}
    outlines = {name: outline(geometry) for name, geometry in geometries.items()}
    placement = place(sizes, outlines)
    builder = Builder(layout, layout.create_cell(CELL))

    place_rows(builder, placement, device_cells)
    mesh, thick_oxide = draw_wells(builder, placement)
    divider = draw_divider(builder, sizes, device_cells["divider_segment"], mesh, units_top(placement, outlines))
    ring = draw_substrate_ring(builder, thick_oxide, divider)
    used = route_units(builder, placement, geometries, ring)
    span = draw_channel(builder, placement, used, ring, divider)
    draw_well_taps(builder, placement, span)
    label_nets(builder, placement, span, divider)

    write_outputs(layout, placement, divider, out_path)
    print(f"wrote {out_path}: {ring.outer.width():.2f} x {ring.outer.height():.2f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--devices", default="build/gds/devices")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    args = parser.parse_args()
    try:
        loaded = sizes_module.load(args.sizes)
        unit_counts(loaded)  # refused before any device view is read
        build(loaded, args.devices, args.out)
    except (sizes_module.SizesError, PlacementError) as error:
        print(f"assemble.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
