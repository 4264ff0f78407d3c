import csv
import os
import subprocess
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from dramul import cli, placement
from dramul.devices import device_list
from dramul.placement import ARRAYS, Outline, PlacementError, Tile, place
from dramul.sizes import load

# the placement file gives positions to 1 nm
TOLERANCE = 1e-3

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def outlines(sizes):
    """Outlines in the shape of the generator's guarded nfet, which measures 9.71 by 5.485 um about its
    origin at w = 8.75 um and l = 17.5 um, so that no device view is needed."""
    return {name: Outline(cell["l"] / 2 + 0.96, cell["w"] / 2 + 1.11, cell["w"] / 2 + 0.39, cell["w"] / 2 + 0.39)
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

    assert centroid_misses(place(sizes, outlines(sizes)).tiles) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]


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
