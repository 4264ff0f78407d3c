"""Assembles the stacked multiplier or the differential block from the device views that layout/devices.tcl drew."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from dramul import sizes as sizes_module
from dramul.cell import CELLS, STACKED
from dramul.devices import device_list
from dramul.output import write_atomic
from dramul.placement import (IMPLANT_ENCLOSURE, PAD, TRACK_PITCH, TRACK_WIDTH, Box, Outline, PlacementError,
                              block_mesh, boundary, hole_boxes, landing, place_divider, place_stacks, ring_boxes,
                              stacks_of, thick_oxide_box, unit_counts, units_top)
from dramul.sizes import GRID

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
    """Draws into the top cell. A builder facing left (side -1) reflects everything it draws about x = 0, so a
    reflected stack is drawn with the same steps as the first."""

    layout: db.Layout
    top: db.Cell
    layers: dict = field(default_factory=dict)
    side: int = 1

    def facing(self, side):
        return replace(self, side=side)

    def layer(self, name):
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*LAYERS[name])
        return self.layers[name]

    def rect(self, name, dbox):
        if self.side < 0:
            dbox = db.DBox(-dbox.right, dbox.bottom, -dbox.left, dbox.top)
        self.top.shapes(self.layer(name)).insert(dbox.to_itype(self.layout.dbu))

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        trans = db.Trans(db.Point(round(self.side * x / self.layout.dbu), round(y / self.layout.dbu)))
        self.top.shapes(self.layer(name)).insert(db.Text(text, trans))

    def instance(self, cell, x, y):
        mirror = db.DTrans.M90 if self.side < 0 else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, self.side * x, y)))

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
    half = snap(min(1.0, geometry.source.height() / 4))
    builder.rect("li", box(tile.x + geometry.ring_inner.left - 0.05, tile.y - half,
                           tile.x + geometry.source_li.center().x, tile.y + half))


def tie_dummy(builder, tile, geometry):
    tie_source_to_ring(builder, tile, geometry)
    half = snap(min(1.0, geometry.drain.height() / 4))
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


def local_tiles(placement):
    """The tiles of a stack as its builder sees them, before any reflection."""
    return [replace(tile, x=placement.side * tile.x) for tile in placement.tiles]


def place_rows(builder, placement, device_cells):
    for tile in local_tiles(placement):
        builder.instance(device_cells[tile.cell], tile.x, tile.y)


def draw_wells(builder, placements):
    """Isolated p-wells as holes in one n-well mesh over a deep n-well. Returns the mesh and the thick-oxide marker."""
    holes = db.Region()
    for placement in placements:
        for tile, plain in zip(placement.tiles, hole_boxes(placement)):
            hole = dbox(plain)
            holes += builder.to_region(hole)
    mesh = block_mesh(placements)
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
    used = {net: [] for net in (*placement.tracks, "vss")}
    for tile in local_tiles(placement):
        geometry = geometries[tile.cell]
        row = rows[tile.row]
        points = strap_points(tile, geometry, row.downward)
        if tile.device:
            device = placement.transistor(tile.device)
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


def draw_channel(builder, placement, used, divider, trunk=True):
    """met1 tracks across the straps, with both vdd copies over to a trunk up to the divider. A second channel
    joins the first on met2 straps beyond the track ends, one a signal net. A stack without the trunk gets its
    vdd from the other one's (see bridge_stacks)."""
    left = min(min(xs) for xs in used.values() if xs) - 1.0
    right = max(max(xs) for xs in used.values() if xs) + 1.0
    joins = {}
    if len(placement.channels) > 1:
        signals = [net for net in dict.fromkeys(placement.tracks) if net != "vdd"]
        joins = {net: right + TRUNK_OFFSET + index * TRACK_PITCH for index, net in enumerate(signals)}
    trunk_x = max(joins.values(), default=right) + TRUNK_OFFSET
    for tracks in placement.channels:
        for net, ys in tracks.items():
            if net == "vdd" and trunk:
                end = trunk_x + PAD / 2
            elif net in joins:
                end = joins[net] + PAD / 2
            else:
                end = right
            for y in ys:
                builder.rect("met1", box(left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2))
    for net, x in joins.items():
        for upper, lower in zip(placement.channels, placement.channels[1:]):
            builder.strap(x, upper[net][0], lower[net][0])
    if not trunk:
        return Span(left, right, None)

    # trunk through every vdd copy
    vdd_track = divider.tracks[("top", "vdd")]
    vdd_ys = sorted(y for tracks in placement.channels for y in tracks["vdd"])
    builder.strap(trunk_x, vdd_ys[0], vdd_track)
    for y in vdd_ys[1:]:
        builder.via1(trunk_x, y)
    vdd_xs = [x for side, x, net in divider.ends if side == "top" and net == "vdd"]
    builder.rect("met1", box(trunk_x, vdd_track - TRACK_WIDTH / 2, max(vdd_xs), vdd_track + TRACK_WIDTH / 2))
    return Span(left, right, trunk_x)


def draw_vss_tracks(builder, placements, spans, ring):
    """The vss tracks behind the rows, from the ring's left side through every stack. Reflected stacks share
    the first one's walls, so one track serves both."""
    right = max(placement.side * span.right for placement, span in zip(placements, spans))
    for y in sorted({y for placement in placements for y in placement.vss_tracks.values()}):
        builder.rect("met1", box(ring.inner.left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))


def bridge_stacks(builder, placements, spans):
    """Joins the nets that both stacks carry across the gap between their channels at x = 0. A net on the same
    track in both stacks goes straight over. The two x copies that the reversed stack exchanges change tracks
    on met2: the first steps down at the middle, and the second climbs to a free track between them, passes
    that step and climbs on to its track on the other side."""
    if len(placements) < 2:
        return
    first, second = placements
    reach = min(span.left for span in spans)
    for near, far in zip(first.channels, second.channels):
        shared = [net for net in near if net in far]
        straight = [net for net in shared if near[net] == far[net]]
        crossed = [net for net in shared if net not in straight]
        for net in straight:
            for y in near[net]:
                builder.rect("met1", box(-reach, y - TRACK_WIDTH / 2, reach, y + TRACK_WIDTH / 2))
        if not crossed:
            continue

        stepping, climbing = sorted(crossed, key=lambda net: -near[net][0])
        if len(crossed) != 2 or len(near[stepping]) != 1 or far[stepping] != near[climbing] \
                or far[climbing] != near[stepping]:
            raise PlacementError(f"the stacks carry {', '.join(crossed)} on tracks that no bridge can join")
        upper, lower = near[stepping][0], near[climbing][0]
        taken = {y for net in straight for y in near[net]} | {upper, lower}
        free = [y for ys in near.values() for y in ys if lower < y < upper and y not in taken]
        if not free:
            raise PlacementError(f"no free track between {stepping} and {climbing} to cross them on")
        middle = free[0]
        pitch = TRACK_PITCH
        half = TRACK_WIDTH / 2

        builder.rect("met1", box(0.0, upper - half, reach, upper + half))
        builder.strap(0.0, upper, lower)
        builder.rect("met1", box(-reach, lower - half, 0.0, lower + half))

        builder.rect("met1", box(pitch, lower - half, reach, lower + half))
        builder.strap(pitch, lower, middle)
        builder.rect("met1", box(-pitch, middle - half, pitch, middle + half))
        builder.strap(-pitch, middle, upper)
        builder.rect("met1", box(-reach, upper - half, -pitch, upper + half))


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


def label_nets(builder, placements, spans, divider):
    """A label on the first channel's copy of every net, a net that both stacks carry labelled once, so that
    LVS finds a broken bridge."""
    labelled = set()
    for placement, span in zip(placements, spans):
        facing = builder.facing(placement.side)
        for net, ys in placement.channels[0].items():
            if net not in labelled:
                facing.label("met1_label", net, span.right - 0.5, ys[0])
                labelled.add(net)
    builder.label("met1_label", "vss", spans[0].right - 0.5, placements[0].vss_tracks["upper"])
    side = "top" if ("top", "vcm") in divider.tracks else "bottom"
    xs = [x for s, x, n in divider.ends if s == side and n == "vcm"]
    builder.label("met1_label", "vcm", sum(xs) / len(xs), divider.tracks[(side, "vcm")])


def write_outputs(layout, placements, divider, out_path):
    """The placement beside the GDS, each written whole or not at all. A cell of two stacks adds the stack of
    every unit, so that the layout check knows which array a dummy stands in."""
    out_path = Path(out_path)
    several = len(placements) > 1
    rows = ["unit,device,cell,row,x_um,y_um" + (",stack" if several else "")]
    for placement in placements:
        stack = f",{placement.stack.tag}" if several else ""
        rows += [f"{t.name},{t.device},{t.cell},{t.row},{t.x:.3f},{t.y:.3f}{stack}" for t in placement.tiles]
    rows += [f"{entry[0].name if entry else 'dummy'},{entry[0].name if entry else ''},divider_segment,divider,"
             f"{x:.3f},{divider.y:.3f}{',' if several else ''}" for entry, x in zip(divider.order, divider.x)]
    write_atomic(out_path.with_suffix(".placement.csv"), "\n".join(rows) + "\n")

    partial = out_path.with_name(out_path.name + ".partial")
    options = db.SaveLayoutOptions()
    options.select_all_cells()
    layout.write(str(partial), options)
    os.replace(partial, out_path)


def build(sizes, device_dir, out_path, cell=STACKED):
    layout, device_cells = read_devices(sizes, device_dir)
    geometries = {name: read_geometry(layout, view)
                  for name, view in device_cells.items() if name != "divider_segment"}
    outlines = {name: outline(geometry) for name, geometry in geometries.items()}
    placements = place_stacks(sizes, outlines, stacks_of(cell))
    builder = Builder(layout, layout.create_cell(cell.name))

    for placement in placements:
        place_rows(builder.facing(placement.side), placement, device_cells)
    mesh, thick_oxide = draw_wells(builder, placements)
    divider = draw_divider(builder, sizes, device_cells["divider_segment"], mesh, units_top(placements, outlines))
    ring = draw_substrate_ring(builder, thick_oxide, divider)

    # the first stack faces the divider and carries the vdd trunk
    spans = []
    for placement in placements:
        facing = builder.facing(placement.side)
        used = route_units(facing, placement, geometries, ring)
        spans.append(draw_channel(facing, placement, used, divider, trunk=placement is placements[0]))
        draw_well_taps(facing, placement, spans[-1])
    draw_vss_tracks(builder, placements, spans, ring)
    bridge_stacks(builder, placements, spans)
    label_nets(builder, placements, spans, divider)

    write_outputs(layout, placements, divider, out_path)
    print(f"wrote {out_path}: {ring.outer.width():.2f} x {ring.outer.height():.2f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", choices=CELLS, default=STACKED.name)
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--devices", default="build/gds/devices")
    parser.add_argument("--out", help="default build/gds/CELL.gds")
    args = parser.parse_args()
    cell = CELLS[args.cell]
    try:
        loaded = sizes_module.load(args.sizes, cell)
        for stack in stacks_of(cell):
            unit_counts(loaded, stack)  # refused before any device view is read
        build(loaded, args.devices, args.out or f"build/gds/{cell.name}.gds", cell)
    except (sizes_module.SizesError, PlacementError) as error:
        print(f"assemble.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
