"""Unit placement of the stacked multiplier's common-centroid arrays, computed without drawing."""

from dataclasses import dataclass

from dramul.devices import unit_cell

# layout choices, in um
HOLE_MARGIN = 0.5          # unit's p+ ring to the n-well edge of its hole
INNER_WALL = 1.0           # n-well between neighbouring holes
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
PAD = 0.32
TRACK_CLEARANCE = 0.28     # gate strip to the outer track, twice the met1 spacing of m1.2

# channel tracks, top to bottom, with vdd in the middle over the n-well tap
TRACKS = ("xp_hi", "xn_hi", "xp_lo", "xn_lo", "n1", "n3", "z", "vdd",
          "vss", "n2", "n4", "yp_hi", "yn_hi", "yp_lo", "yn_lo")

ARRAYS = (("triode", ("M1", "M2", "M3", "M4")), ("follower", ("M5", "M6", "M7", "M8")))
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


@dataclass
class Placement:
    tiles: list
    columns: list           # (x, half width of its holes), left to right
    rows: tuple
    half_height: dict       # row name to the half height of its holes
    channels: list          # one dict a channel, net to track y


def rows_for(pairs):
    """Rows top to bottom, a dummy row at each end. Each pair of rows faces its own channel, the first
    ABCD over DCBA and the second mirrored, so that four rows are symmetric about the array's centre."""
    rows = [Row("top_dummy", 0, -1, True)]
    for channel, (upper, lower) in enumerate(PAIRS[:pairs]):
        order = -1 if channel % 2 else 1
        rows += [Row(upper, order, channel, True), Row(lower, -order, channel, False)]
    rows.append(Row("bottom_dummy", 0, -1, False))
    return tuple(rows)


def unit_counts(sizes):
    """Units a device in each array, from the finger counts in the sizes."""
    counts = {}
    for role, devices in ARRAYS:
        first = sizes.devices[devices[0]]
        for name in devices:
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


def _columns(sizes, outlines, counts, rows):
    tiles = []
    columns = []
    x = 0.0
    for role, devices in ARRAYS:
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


def place(sizes, outlines):
    """Places every unit. outlines maps each device cell that the sizes name to its Outline."""
    counts = unit_counts(sizes)
    rows = rows_for(max(counts.values()) // 2)
    tiles, columns = _columns(sizes, outlines, counts, rows)

    half = {}
    for tile in tiles:
        half[tile.row] = max(half.get(tile.row, 0.0), outlines[tile.cell].half_height + HOLE_MARGIN)

    # rows top to bottom, across a channel within a pair and across an n-well wall between pairs
    row_y = {"upper": 0.0, "top_dummy": half["upper"] + INNER_WALL + half["top_dummy"]}
    channels = []
    for above, row in zip(rows[1:], rows[2:]):
        if row.channel == above.channel:
            upper_gate = max(outlines[t.cell].gate_below for t in tiles if t.row == above.name) + PAD / 2
            lower_gate = max(outlines[t.cell].gate_above for t in tiles if t.row == row.name) + PAD / 2
            first_track = upper_gate + TRACK_CLEARANCE + TRACK_WIDTH / 2
            last_track = lower_gate + TRACK_CLEARANCE + TRACK_WIDTH / 2
            channel = first_track + (len(TRACKS) - 1) * TRACK_PITCH + last_track
            row_y[row.name] = row_y[above.name] - channel
            channels.append({net: row_y[above.name] - first_track - index * TRACK_PITCH
                             for index, net in enumerate(TRACKS)})
        else:
            row_y[row.name] = row_y[above.name] - half[above.name] - INNER_WALL - half[row.name]

    for tile in tiles:
        tile.y = row_y[tile.row]
    return Placement(tiles, columns, rows, half, channels)
