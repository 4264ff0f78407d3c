"""Unit placement of the stacked multiplier's common-centroid arrays, computed without drawing."""

import math
from dataclasses import dataclass

from dramul.cell import STACKED
from dramul.devices import unit_cell
from dramul.sizes import GRID, divider_chain

# layout choices, in um
HOLE_MARGIN = 0.5          # unit's p+ ring to the n-well edge of its hole
INNER_WALL = 1.0           # n-well between neighbouring holes
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
PAD = 0.32
TRACK_CLEARANCE = 0.28     # gate strip to the outer track, twice the met1 spacing of m1.2

# The cell is symmetric under x -> -x, y -> -y, which swaps these nets and leaves the others in place
MIRROR = {"n1": "n3", "n2": "n4", "xp_hi": "xn_hi", "yp_hi": "yn_hi", "xp_lo": "xn_lo", "yp_lo": "yn_lo"}
MIRROR.update({second: first for first, second in list(MIRROR.items())})

# Channel tracks, top to bottom. Read backwards, the order is its own mirror, so every pair of neighbouring
# tracks and every strap crossing has its twin on the mirror nets. z sits in the middle with vdd on both sides
# over the n-well taps. Each neighbour of a signal track is a supply, another gate copy, or a terminal of the
# same device. vss runs beyond the channel, on the n-well wall behind each row.
TRACKS = ("xp_hi", "n1", "yp_hi", "yp_lo", "n2", "xn_lo", "vdd",
          "z",
          "vdd", "xp_lo", "n4", "yn_lo", "yn_hi", "n3", "xn_hi")

# cell outline around the arrays, in um
OUTER_WALL = 1.5           # n-well from the outermost holes to the mesh edge
HVI_MARGIN = 0.6
RING_GAP = 1.0             # thick-oxide marker edge to the substrate ring
RING_TAP = 0.6
DIVIDER_PITCH = 2.3
DIVIDER_GAP = 2.0          # n-well mesh to the first divider segment
DIVIDER_TRACK_GAP = 0.6    # segment ends to their first track, and last track to the ring
DIVIDER_RING_GAP = 1.5     # last divider segment to the substrate ring
IMPLANT_ENCLOSURE = 0.125  # psd.5b, the ring's implant past its tap, which bounds the cell

# The kit generator's guarded one-finger nfet_g5v0d10v5, from the rules that its mos_draw uses, in um.
# The gate length runs along x and the width along y.
DIFF_EXTENSION = 0.29      # diffusion past the gate, under the source and drain contacts
DIFF_TAP_SPACE = 0.38      # diffusion to the guard ring's diffusion
DIFF_GATE_SPACE = 0.38     # gate poly to the guard ring's diffusion
GATE_TO_POLY_CONTACT = 0.275
POLY_SURROUND = 0.08
CONTACT = 0.17
DIFF_SURROUND = 0.06
GATE_STRIP_HALF = 0.115    # half the met1 strip over the poly contacts, mcon plus 0.03 on each side
RING_HALF = DIFF_SURROUND + CONTACT / 2

# The divider segment (res_xhigh_po) as the kit's generator and Magic's GDS output draw it, measured on the
# drawn cell: the xhigh_po marker reaches 0.29 um past the poly on the sides and 2.28 um past the body at the ends.
SEGMENT_SIDE = 0.29
SEGMENT_END = 2.28

# Devices in the order of the upper row. The lower row is the same order reversed, which keeps every centroid,
# and it holds each column's mirror device, so the two ends of an array face the dummies with mirror nets.
ARRAYS = (("triode", ("M1", "M2", "M4", "M3")), ("follower", ("M5", "M6", "M8", "M7")))
UNIT_COUNTS = (2, 4)
UNIT_LETTERS = "abcd"
PAIRS = (("upper", "lower"), ("second_upper", "second_lower"))


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Outline:
    """Extent of a device cell about its origin."""

    half_width: float       # outer edge of the tap ring, either side
    half_height: float
    gate_below: float       # far edge of the lower gate strip, below the origin
    gate_above: float       # far edge of the upper gate strip, above it


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def enlarged(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def area(self):
        return self.width * self.height


@dataclass(frozen=True)
class Row:
    name: str
    order: int              # 1 for ABCD, -1 for DCBA, 0 for a dummy row
    channel: int            # channel that the row's straps reach, -1 for a dummy row
    downward: bool          # the row's straps leave it downwards


@dataclass
class Tile:
    name: str               # M1a, ..., or dummy
    device: str             # M1 ... M8, or "" for a dummy
    cell: str
    x: float
    y: float
    row: str


@dataclass(frozen=True)
class Stack:
    """One copy of the stacked cell's arrays in a cell, under the cell's own device and net names."""

    devices: dict           # stacked cell's device name to the cell's
    nets: dict              # stacked cell's net to the cell's
    transistors: dict       # the cell's device name to its Transistor
    side: int = 1           # -1 for a copy reflected in x about the cell's centre
    tag: str = ""           # what the cell's device names add to the stacked cell's (M1F: F)


@dataclass
class Placement:
    tiles: list
    columns: list           # (x, half width of its holes), left to right
    rows: tuple
    half_height: dict       # row name to the half height of its holes
    channels: list          # one dict a channel, net to the y of each of its tracks, top first
    vss_tracks: dict        # active row name to its vss track, on the n-well wall on the far side from its channel
    stack: Stack = None

    @property
    def side(self):
        return self.stack.side

    @property
    def tracks(self):
        return tuple(self.stack.nets[net] for net in TRACKS)

    def transistor(self, name):
        return self.stack.transistors[name]


def stacks_of(cell):
    """The stacks of a cell, from its transistor table against the stacked cell's. M1F and M1R are the
    stacked cell's M1 in the stacks tagged F and R. The first stack faces right and a second one is its
    reflection, so a cell holds one or two."""
    template = {device.name: device for device in STACKED.transistors}
    found = {}
    for device in cell.transistors:
        base = next((name for name in template if device.name.startswith(name)), None)
        if base is None:
            raise PlacementError(f"{cell.name}: {device.name} is no device of the stacked cell's arrays")
        devices, nets, transistors = found.setdefault(device.name[len(base):], ({}, {}, {}))
        devices[base] = device.name
        transistors[device.name] = device
        for terminal in ("gate", "drain", "source", "body"):
            ours, theirs = getattr(template[base], terminal), getattr(device, terminal)
            if nets.setdefault(ours, theirs) != theirs:
                raise PlacementError(f"{cell.name}: {device.name}.{terminal} is {theirs}, but its stack "
                                     f"already takes {ours} to {nets[ours]}")

    if len(found) not in (1, 2):
        raise PlacementError(f"{cell.name}: {len(found)} stacks, but a cell is drawn with one or two")
    for tag, (devices, _, _) in found.items():
        missing = sorted(set(template) - set(devices))
        if missing:
            raise PlacementError(f"{cell.name}: the stack tagged {tag!r} has no {missing[0]}{tag}")
    return tuple(Stack(devices, nets, transistors, 1 if index == 0 else -1, tag)
                 for index, (tag, (devices, nets, transistors)) in enumerate(found.items()))



# the stacked cell's own stack, and its reflection for the area of a cell of two
STACK = stacks_of(STACKED)[0]
REFLECTED = Stack(STACK.devices, STACK.nets, STACK.transistors, -1, "R")

def rows_for(pairs):
    """Rows top to bottom, a dummy row at each end. Each pair of rows faces its own channel, the first
    ABCD over DCBA and the second mirrored, so that four rows are symmetric about the array's centre."""
    rows = [Row("top_dummy", 0, -1, True)]
    for channel, (upper, lower) in enumerate(PAIRS[:pairs]):
        order = -1 if channel % 2 else 1
        rows += [Row(upper, order, channel, True), Row(lower, -order, channel, False)]
    rows.append(Row("bottom_dummy", 0, -1, False))
    return tuple(rows)


def unit_counts(sizes, stack=None):
    """Units a device in each array, from the finger counts in the sizes."""
    stack = stack or STACK
    counts = {}
    for role, devices in ARRAYS:
        first = sizes.devices[stack.devices[devices[0]]]
        for name in devices:
            name = stack.devices[name]
            fingers = sizes.devices[name].fingers
            if fingers not in UNIT_COUNTS:
                raise PlacementError(f"{sizes.path}: device.{name}.fingers is {fingers}, but the "
                                     f"common-centroid arrays take 2 or 4 units a device")
            if fingers != first.fingers:
                raise PlacementError(f"{sizes.path}: device.{name}.fingers is {fingers}, but "
                                     f"device.{first.name}.fingers is {first.fingers}, and the devices "
                                     f"of one array must have the same count")
        counts[role] = first.fingers
    return counts


def _columns(sizes, outlines, counts, rows, stack):
    tiles = []
    columns = []
    x = 0.0
    for role, devices in ARRAYS:
        devices = [stack.devices[name] for name in devices]
        cells = [unit_cell(sizes, name) for name in devices] + [f"dummy_{role}"]
        half_width = max(outlines[cell].half_width for cell in cells) + HOLE_MARGIN
        for column in range(len(devices) + 2):
            if columns:
                x += columns[-1][1] + INNER_WALL + half_width
            columns.append((x, half_width))
            for row in rows:
                active = row.order != 0 and row.channel < counts[role] // 2 and 0 < column <= len(devices)
                device = devices[::row.order][column - 1] if active else ""
                cell = unit_cell(sizes, device) if device else f"dummy_{role}"
                tiles.append(Tile("dummy", device, cell, x, 0.0, row.name))
    seen = {}
    for tile in tiles:
        if tile.device:
            seen[tile.device] = seen.get(tile.device, 0) + 1
            tile.name = f"{tile.device}{UNIT_LETTERS[seen[tile.device] - 1]}"
    return tiles, columns


def place(sizes, outlines, stack=None, shift=0.0):
    """Places every unit of a stack, by default the stacked cell's own. outlines maps each device cell that the
    sizes name to its Outline. The stack stands shift um right of the stacked cell's place, and a stack that
    faces left is then reflected about x = 0."""
    stack = stack or STACK
    counts = unit_counts(sizes, stack)
    rows = rows_for(max(counts.values()) // 2)
    tiles, columns = _columns(sizes, outlines, counts, rows, stack)

    half = {}
    for tile in tiles:
        half[tile.row] = max(half.get(tile.row, 0.0), outlines[tile.cell].half_height + HOLE_MARGIN)

    # rows top to bottom, across a channel within a pair and across an n-well wall between pairs
    row_y = {"upper": 0.0, "top_dummy": half["upper"] + INNER_WALL + half["top_dummy"]}
    channels = []
    vss_tracks = {"upper": half["upper"] + INNER_WALL / 2}
    for above, row in zip(rows[1:], rows[2:]):
        if row.channel == above.channel:
            upper_gate = max(outlines[t.cell].gate_below for t in tiles if t.row == above.name) + PAD / 2
            lower_gate = max(outlines[t.cell].gate_above for t in tiles if t.row == row.name) + PAD / 2
            first_track = upper_gate + TRACK_CLEARANCE + TRACK_WIDTH / 2
            last_track = lower_gate + TRACK_CLEARANCE + TRACK_WIDTH / 2
            channel = first_track + (len(TRACKS) - 1) * TRACK_PITCH + last_track
            row_y[row.name] = row_y[above.name] - channel
            tracks = {}
            for index, net in enumerate(stack.nets[net] for net in TRACKS):
                tracks[net] = tracks.get(net, ()) + (row_y[above.name] - first_track - index * TRACK_PITCH,)
            channels.append(tracks)
        else:
            row_y[row.name] = row_y[above.name] - half[above.name] - INNER_WALL - half[row.name]
            wall = row_y[above.name] - half[above.name] - INNER_WALL / 2
            for beside in (above, row):
                if beside.order:
                    vss_tracks[beside.name] = wall

    for tile in tiles:
        tile.x = stack.side * (tile.x + shift)
        tile.y = row_y[tile.row]
    columns = [(stack.side * (x + shift), half_width) for x, half_width in columns][::stack.side]
    return Placement(tiles, columns, rows, half, channels, vss_tracks, stack)


def place_stacks(sizes, outlines, stacks):
    """Places every stack of a cell. Two stacks meet at x = 0, the first to the right with its n-well mesh
    starting there and the second its reflection, so the two share one mesh."""
    if len(stacks) == 1:
        return [place(sizes, outlines, stacks[0])]
    counts = [unit_counts(sizes, stack) for stack in stacks]
    if any(count != counts[0] for count in counts):
        raise PlacementError(f"{sizes.path}: the stacks hold different unit counts ({counts[0]} and "
                             f"{next(c for c in counts if c != counts[0])}), so they can't mirror each other")
    shift = -mesh_box(place(sizes, outlines, stacks[0])).left
    return [place(sizes, outlines, stack, shift) for stack in stacks]


def mirror(net):
    return MIRROR.get(net, net)


def landing(placement, row, net):
    """y of the track that a strap of net from a unit of row reaches. vss lies behind the row. In the channel,
    a strap from the row above takes the topmost copy of its net and one from below the bottommost, so a strap
    and its mirror from the other row cross mirror tracks."""
    if net == "vss":
        return placement.vss_tracks[row.name]
    tracks = placement.channels[row.channel][net]
    return tracks[0] if row.downward else tracks[-1]


# device cells without their views

def drawn_half(size):
    """Half a width or length as the generator draws it about the origin. Magic rounds each half up to
    the 5 nm grid, so a size that is an odd multiple of 5 nm comes out 5 nm larger."""
    return math.ceil(round(size / 2 / GRID, 6)) * GRID


def unit_outline(w, l):
    """Outline of the generator's guarded unit of finger width w and length l. The ring's tap lies one
    spacing past the diffusion along x and past the poly contacts along y."""
    poly_end = drawn_half(w) + GATE_TO_POLY_CONTACT + CONTACT / 2 + POLY_SURROUND
    gate_strip = drawn_half(w) + GATE_TO_POLY_CONTACT + GATE_STRIP_HALF
    return Outline(half_width=drawn_half(l) + DIFF_EXTENSION + DIFF_TAP_SPACE + 2 * RING_HALF,
                   half_height=poly_end + DIFF_GATE_SPACE + 2 * RING_HALF,
                   gate_below=gate_strip, gate_above=gate_strip)


def segment_box(w, l):
    """Extent of a divider segment's cell about its origin."""
    return Box(-w / 2 - SEGMENT_SIDE, -l / 2 - SEGMENT_END, w / 2 + SEGMENT_SIDE, l / 2 + SEGMENT_END)


# wells, divider and substrate ring

def hole_boxes(placement):
    """The isolated p-well of every unit, a hole in the n-well mesh."""
    holes = []
    for tile in placement.tiles:
        column_half = next(h for x, h in placement.columns if abs(x - tile.x) < 1e-6)
        row_half = placement.half_height[tile.row]
        holes.append(Box(tile.x - column_half, tile.y - row_half, tile.x + column_half, tile.y + row_half))
    return holes


def mesh_box(placement):
    holes = hole_boxes(placement)
    return Box(min(h.left for h in holes), min(h.bottom for h in holes),
               max(h.right for h in holes), max(h.top for h in holes)).enlarged(OUTER_WALL)


def thick_oxide_box(mesh):
    return mesh.enlarged(HVI_MARGIN)


def block_mesh(placements):
    """One n-well mesh under every stack."""
    meshes = [mesh_box(placement) for placement in placements]
    return Box(min(m.left for m in meshes), min(m.bottom for m in meshes),
               max(m.right for m in meshes), max(m.top for m in meshes))


def units_top(placements, outlines):
    """Top edge of the highest gate strip."""
    return max(tile.y + outlines[tile.cell].gate_above for placement in placements for tile in placement.tiles)


@dataclass
class Divider:
    order: list             # resistor entries left to right, None for an end dummy
    x: list                 # segment origins
    y: float
    ends: list              # (side, x, net) at both ends of every segment
    tracks: dict            # (side, net) to track y
    right: float            # right edge of the last segment


def divider_strings(sizes):
    return [divider_chain(sizes, "divider_upper", "vdd", "vcm", "du"),
            divider_chain(sizes, "divider_lower", "vcm", "vss", "dl")]


def segment_ends(order, xs, strings):
    """Nets at the top and bottom end of each divider segment, with the end dummies on vss."""
    ends = []
    for entry, x in zip(order, xs):
        if entry is None:
            ends += [("top", x, "vss"), ("bottom", x, "vss")]
            continue
        resistor, upper_net, lower_net = entry
        chain = strings[0] if resistor.role == "divider_upper" else strings[1]
        position = [item[0].name for item in chain].index(resistor.name)
        # joints alternate bottom, top, bottom, ... so the first segment's top is the string's start
        top_net, bottom_net = (upper_net, lower_net) if position % 2 == 0 else (lower_net, upper_net)
        ends += [("top", x, top_net), ("bottom", x, bottom_net)]
    return ends


def divider_track_order(nets):
    """Joints nearest the segments, then vcm, vdd and vss outside, so that vdd and vss reach the trunk and the ring."""
    inner = [net for net in nets if net not in ("vss", "vdd", "vcm")]
    return inner + [net for net in ("vcm", "vdd", "vss") if net in nets]


def place_divider(sizes, segment, mesh, top_of_units):
    """Both strings interleaved beside the mesh, an end dummy on each side, and the met1 tracks of their joints.
    segment is the segment cell's Box about its origin."""
    strings = divider_strings(sizes)
    order = [None]
    for pair in zip(*strings):
        order.extend(pair)
    order.append(None)
    x0 = mesh.right + DIVIDER_GAP - segment.left
    # The vdd trunk reaches the divider along its top tracks, over the last column of units, so the divider
    # is raised where those tracks would otherwise cross the units' metal (four units a device do that).
    y = max((mesh.top + mesh.bottom) / 2,
            top_of_units + TRACK_CLEARANCE + TRACK_WIDTH / 2 - DIVIDER_TRACK_GAP - segment.top)
    xs = [x0 + index * DIVIDER_PITCH for index in range(len(order))]
    ends = segment_ends(order, xs, strings)

    tracks = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        edge = y + (segment.top if sign > 0 else segment.bottom)
        nets = []
        for end_side, _, net in ends:
            if end_side == side and net not in nets:
                nets.append(net)
        for index, net in enumerate(divider_track_order(nets)):
            tracks[(side, net)] = edge + sign * (DIVIDER_TRACK_GAP + index * TRACK_PITCH)
    return Divider(order, xs, y, ends, tracks, xs[-1] + segment.right)


def ring_boxes(thick_oxide, divider):
    """Inner and outer edge of the substrate ring around the thick-oxide marker and the divider."""
    divider_top = max(divider.tracks.values()) + DIVIDER_TRACK_GAP
    divider_bottom = min(divider.tracks.values()) - DIVIDER_TRACK_GAP
    inner = Box(thick_oxide.left - RING_GAP, min(thick_oxide.bottom - RING_GAP, divider_bottom),
                divider.right + DIVIDER_RING_GAP, max(thick_oxide.top + RING_GAP, divider_top))
    return inner, inner.enlarged(RING_TAP)


def boundary(ring_outer):
    return ring_outer.enlarged(IMPLANT_ENCLOSURE)


def cell_boundary(sizes, outlines, segment, arrays=1):
    """The cell's boundary from the placement alone, as the assembly draws it. The sizes name the stacked cell's
    devices, and with two arrays (the differential block's stacks) the second is the first reflected about
    their shared mesh edge, with the divider beside the first."""
    if arrays not in (1, 2):
        raise PlacementError(f"a cell is drawn with one or two stacks, not {arrays}")
    placements = place_stacks(sizes, outlines, (STACK, REFLECTED)[:arrays])
    mesh = block_mesh(placements)
    divider = place_divider(sizes, segment, mesh, units_top(placements, outlines))
    _, outer = ring_boxes(thick_oxide_box(mesh), divider)
    return boundary(outer)

