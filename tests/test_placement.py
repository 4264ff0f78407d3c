import csv
import json
import os
import subprocess
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from dramul import cli, placement
from dramul.cell import TRANSISTORS, transistor
from dramul.devices import device_list
from dramul.placement import ARRAYS, TRACKS, Outline, PlacementError, Tile, landing, mirror, place
from dramul.sizes import load

# the placement file gives positions to 1 nm
TOLERANCE = 1e-3

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def outlines(sizes):
    """Outlines from the generator's rules, so that no device view is needed."""
    return {name: placement.unit_outline(cell["w"], cell["l"])
            for name, cell in device_list(sizes).items() if cell["kind"] == "nfet"}


def with_fingers(sizes, count, names=None):
    names = names or sizes.devices
    return replace(sizes, devices={name: replace(device, fingers=count) if name in names else device
                                   for name, device in sizes.devices.items()})


def with_device(sizes, name, **changes):
    return replace(sizes, devices={**sizes.devices, name: replace(sizes.devices[name], **changes)})


def array_tiles(tiles, role):
    return [tile for tile in tiles if role in tile.cell]


def centroid_misses(tiles):
    """Devices whose units are not centred on the middle of their array's active units."""
    misses = []
    for role, devices in ARRAYS:
        active = [tile for tile in array_tiles(tiles, role) if tile.device]
        centre_x = (min(t.x for t in active) + max(t.x for t in active)) / 2
        centre_y = (min(t.y for t in active) + max(t.y for t in active)) / 2
        for device in devices:
            units = [tile for tile in active if tile.device == device]
            x = sum(t.x for t in units) / len(units)
            y = sum(t.y for t in units) / len(units)
            if abs(x - centre_x) > TOLERANCE or abs(y - centre_y) > TOLERANCE:
                misses.append(device)
    return misses


COUNTS = {
    "two_units": (2, ()),
    "four_units": (4, ()),
    "four_unit_triodes": (2, ("M1", "M2", "M3", "M4")),
    "four_unit_followers": (2, ("M5", "M6", "M7", "M8")),
}


def counted(sizes, count, fours):
    sizes = with_fingers(sizes, count)
    return with_fingers(sizes, 4, fours) if fours else sizes


@pytest.mark.parametrize("count, fours", COUNTS.values(), ids=COUNTS.keys())
def test_each_device_keeps_its_centroid(sizes, count, fours):
    sizes = counted(sizes, count, fours)
    tiles = place(sizes, outlines(sizes)).tiles

    assert Counter(t.device for t in tiles if t.device) == {n: d.fingers for n, d in sizes.devices.items()}
    assert centroid_misses(tiles) == []


@pytest.mark.parametrize("changes", [{"w": 5.0}, {"l": 12.0}], ids=["narrow_m1", "long_m1"])
@pytest.mark.parametrize("count", [2, 4])
def test_a_device_of_its_own_size_keeps_the_centroids(sizes, count, changes):
    sizes = with_device(with_fingers(sizes, count), "M1", **changes)
    tiles = place(sizes, outlines(sizes)).tiles

    assert {tile.cell for tile in tiles if tile.device == "M1"} == {"triode_unit_m1"}
    assert centroid_misses(tiles) == []


@pytest.mark.parametrize("count", [2, 4])
def test_a_repeated_row_order_moves_every_centroid(sizes, monkeypatch, count):
    rows_for = placement.rows_for
    monkeypatch.setattr(placement, "rows_for",
                        lambda pairs: tuple(replace(row, order=abs(row.order)) for row in rows_for(pairs)))
    sizes = with_fingers(sizes, count)

    misses = centroid_misses(place(sizes, outlines(sizes)).tiles)

    assert sorted(misses) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]


@pytest.mark.parametrize("count, fours", COUNTS.values(), ids=COUNTS.keys())
def test_arrays_are_ringed_by_dummies(sizes, count, fours):
    sizes = counted(sizes, count, fours)
    tiles = place(sizes, outlines(sizes)).tiles
    pairs = 2 if fours or count == 4 else 1

    for role, devices in ARRAYS:
        units = sizes.devices[devices[0]].fingers
        found = array_tiles(tiles, role)
        columns = sorted({tile.x for tile in found})
        rows = sorted({tile.y for tile in found})
        edge = [t for t in found if t.x in (columns[0], columns[-1]) or t.y in (rows[0], rows[-1])]
        inner = [t for t in found if t not in edge]
        assert len(columns) == len(devices) + 2 and len(rows) == 2 * pairs + 2
        assert all(not tile.device for tile in edge)
        assert sorted(tile.device for tile in inner if tile.device) == sorted(devices * units)


# mirror symmetry of the wiring

def mirror_device(name):
    device = transistor(name)
    wanted = (mirror(device.gate), mirror(device.drain), mirror(device.source))
    return next(other.name for other in TRANSISTORS if (other.gate, other.drain, other.source) == wanted)


def straps(placed):
    """(x, row, device, terminal, net, landing y) of every strap from a row beside a channel."""
    found = []
    for tile in placed.tiles:
        row = next(row for row in placed.rows if row.name == tile.row)
        if row.channel < 0:
            continue
        for terminal in ("gate", "source", "drain") if tile.device else ("source",):
            net = getattr(transistor(tile.device), terminal) if tile.device else "vss"
            found.append((tile.x, row, tile.device, terminal, net, landing(placed, row, net)))
    return found


def unmirrored_straps(placed):
    """Straps without a twin on the same terminal of the mirror device, in the same column of the channel's
    other row, landing on the mirror net at the mirror height about the channel's middle."""
    row_y = {tile.row: tile.y for tile in placed.tiles}
    found = straps(placed)
    landed = {(x, row.name, terminal): (device, net, y) for x, row, device, terminal, net, y in found}
    misses = []
    for x, row, device, terminal, net, y in found:
        other = next(r for r in placed.rows if r.channel == row.channel and r.name != row.name)
        middle = (row_y[row.name] + row_y[other.name]) / 2
        twin = landed.get((x, other.name, terminal))
        expected = (mirror_device(device) if device else "", mirror(net))
        if twin is None or twin[:2] != expected or abs(twin[2] - (2 * middle - y)) > TOLERANCE:
            misses.append(f"{device or 'dummy'}.{terminal} at x = {x:.3f} in {row.name}")
    return misses


def test_the_track_order_is_its_own_mirror():
    middle = len(TRACKS) // 2

    assert [mirror(net) for net in reversed(TRACKS)] == list(TRACKS)
    assert TRACKS[middle - 1:middle + 2] == ("vdd", "z", "vdd")
    assert "vss" not in TRACKS


@pytest.mark.parametrize("count, fours", COUNTS.values(), ids=COUNTS.keys())
def test_every_strap_has_a_mirror_twin(sizes, count, fours):
    sizes = counted(sizes, count, fours)
    placed = place(sizes, outlines(sizes))

    assert len([strap for strap in straps(placed) if strap[2]]) == 3 * sum(d.fingers for d in sizes.devices.values())
    assert unmirrored_straps(placed) == []


def test_each_row_reaches_its_own_vss_track_behind_it(sizes):
    placed = place(sizes, outlines(sizes))
    row_y = {tile.row: tile.y for tile in placed.tiles}

    upper, lower = placed.vss_tracks["upper"], placed.vss_tracks["lower"]
    assert upper > row_y["upper"] + placed.half_height["upper"] and upper < row_y["top_dummy"]
    assert lower < row_y["lower"] - placed.half_height["lower"] and lower > row_y["bottom_dummy"]


def test_a_track_order_that_is_not_its_own_mirror_is_caught(sizes, monkeypatch):
    swapped = list(TRACKS)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    monkeypatch.setattr(placement, "TRACKS", tuple(swapped))

    misses = unmirrored_straps(place(sizes, outlines(sizes)))

    assert misses and all(".gate" in miss or ".source" in miss or ".drain" in miss for miss in misses)


# M1 M2 M3 M4 over M4 M3 M2 M1 keeps the centroids, but its columns do not hold mirror devices
def test_a_row_order_without_mirror_columns_is_caught(sizes, monkeypatch):
    monkeypatch.setattr(placement, "ARRAYS", (("triode", ("M1", "M2", "M3", "M4")),
                                              ("follower", ("M5", "M6", "M7", "M8"))))
    tiles = place(sizes, outlines(sizes)).tiles

    assert centroid_misses(tiles) == []
    assert len(unmirrored_straps(place(sizes, outlines(sizes)))) == 3 * 16


@pytest.mark.parametrize("device", ["M1", "M8"])
@pytest.mark.parametrize("fingers", [1, 3, 6])
def test_other_unit_counts_are_refused(sizes, device, fingers):
    sizes = with_device(sizes, device, fingers=fingers)

    with pytest.raises(PlacementError) as caught:
        place(sizes, outlines(sizes))

    assert str(sizes.path) in str(caught.value) and f"device.{device}.fingers is {fingers}" in str(caught.value)


# either device of a pair may be the odd one
@pytest.mark.parametrize("odd, named", [("M1", "device.M2.fingers is 2"), ("M4", "device.M4.fingers is 4"),
                                        ("M5", "device.M6.fingers is 2"), ("M8", "device.M8.fingers is 4")])
def test_unequal_counts_in_one_array_are_refused(sizes, odd, named):
    sizes = with_device(sizes, odd, fingers=4)

    with pytest.raises(PlacementError) as caught:
        place(sizes, outlines(sizes))

    assert str(sizes.path) in str(caught.value) and named in str(caught.value)


@pytest.fixture(scope="module", params=["sizes_valid.toml", "sizes_four_units.toml"])
def built(request, tmp_path_factory, root, assemble):
    """A sizes case assembled from device views that Magic draws for it."""
    case = root / "tests" / "cases" / request.param
    folder = tmp_path_factory.mktemp(case.stem)
    params = folder / "devices_params.tcl"
    assert cli.main(["--sizes", str(case), "device-params", "--out", str(params)]) == 0
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/sky130A.magicrc"),
                    str(root / "layout" / "devices.tcl")],
                   cwd=folder, env={**os.environ, "DRAMUL_DEVICES": params.name},
                   check=True, capture_output=True, timeout=120)
    return case, folder, assemble(case, folder, folder / "cell.gds")


def test_the_drawn_placement_keeps_every_centroid(built):
    case, folder, result = built
    assert result.returncode == 0, result.stderr
    assert (folder / "cell.gds").stat().st_size > 0

    with open(folder / "cell.placement.csv", newline="") as file:
        tiles = [Tile(row["unit"], row["device"], row["cell"], float(row["x_um"]), float(row["y_um"]), row["row"])
                 for row in csv.DictReader(file) if row["cell"] != "divider_segment"]

    assert Counter(t.device for t in tiles if t.device) == {n: d.fingers for n, d in load(case).devices.items()}
    assert centroid_misses(tiles) == []


# the outline of the cell without its views

MEASURE = """
import json, sys
import klayout.db as db
sys.path.insert(0, "layout")
import assemble
folder, gds = sys.argv[1], sys.argv[2]
outlines = {}
for name in sys.argv[3:]:
    layout = db.Layout()
    layout.read(f"{folder}/{name}.gds")
    cell = layout.cell(name)
    if name == "divider_segment":
        box = cell.dbbox()
        outlines[name] = [box.left, box.bottom, box.right, box.top]
    else:
        outline = assemble.outline(assemble.read_geometry(layout, cell))
        outlines[name] = [outline.half_width, outline.half_height, outline.gate_below, outline.gate_above]
layout = db.Layout()
layout.read(gds)
boundary = db.Region(layout.top_cell().shapes(layout.find_layer(235, 4))).bbox().to_dtype(layout.dbu)
print(json.dumps({"outlines": outlines, "boundary": [boundary.width(), boundary.height()]}))
"""


@pytest.fixture(scope="module")
def measured(built, root):
    """Outlines of the drawn device views and the drawn cell's boundary, read with the kit's Python."""
    case, folder, result = built
    assert result.returncode == 0, result.stderr
    names = list(device_list(load(case)))
    run = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c", MEASURE, str(folder),
                          str(folder / "cell.gds"), *names],
                         cwd=root, env={**os.environ, "PYTHONPATH": str(root)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return case, json.loads(run.stdout)


def test_generator_outlines_match_the_drawn_views(measured):
    case, drawn = measured
    for name, cell in device_list(load(case)).items():
        if cell["kind"] == "nfet":
            expected = placement.unit_outline(cell["w"], cell["l"])
            assert drawn["outlines"][name] == pytest.approx(
                [expected.half_width, expected.half_height, expected.gate_below, expected.gate_above], abs=1e-6)
        else:
            box = placement.segment_box(cell["w"], cell["l"])
            assert drawn["outlines"][name] == pytest.approx([box.left, box.bottom, box.right, box.top], abs=1e-6)


def test_placement_arithmetic_gives_the_drawn_area(measured):
    case, drawn = measured
    sizes = load(case)
    cells = device_list(sizes)
    outlines = {name: placement.unit_outline(cell["w"], cell["l"]) for name, cell in cells.items()
                if cell["kind"] == "nfet"}
    segment = cells["divider_segment"]

    estimate = placement.cell_boundary(sizes, outlines, placement.segment_box(segment["w"], segment["l"]))

    width, height = drawn["boundary"]
    assert estimate.area == pytest.approx(width * height, rel=0.02)
    assert (estimate.width, estimate.height) == pytest.approx((width, height), abs=1e-3)
