from dataclasses import replace

import pytest

from dramul import placement
from dramul.devices import device_list
from dramul.placement import ARRAYS, Outline, PlacementError, place


def outlines(sizes):
    """Outlines in the shape of the generator's guarded nfet, which measures 9.71 by 5.485 um about its
    origin at w = 8.75 um and l = 17.5 um, so that no device view is needed."""
    return {name: Outline(cell["l"] / 2 + 0.96, cell["w"] / 2 + 1.11, cell["w"] / 2 + 0.39, cell["w"] / 2 + 0.39)
            for name, cell in device_list(sizes).items() if cell["kind"] == "nfet"}


def with_device(sizes, name, **changes):
    return replace(sizes, devices={**sizes.devices, name: replace(sizes.devices[name], **changes)})


def array_tiles(result, role):
    return [tile for tile in result.tiles if role in tile.cell]


def centroid_misses(result):
    """Devices whose units are not centred on the middle of their array's active units."""
    misses = []
    for role, devices in ARRAYS:
        active = [tile for tile in array_tiles(result, role) if tile.device]
        centre_x = (min(t.x for t in active) + max(t.x for t in active)) / 2
        centre_y = (min(t.y for t in active) + max(t.y for t in active)) / 2
        for device in devices:
            units = [tile for tile in active if tile.device == device]
            x = sum(t.x for t in units) / len(units)
            y = sum(t.y for t in units) / len(units)
            if abs(x - centre_x) > 1e-9 or abs(y - centre_y) > 1e-9:
                misses.append(device)
    return misses


def test_each_device_keeps_its_centroid(sizes):
    assert centroid_misses(place(sizes, outlines(sizes))) == []


@pytest.mark.parametrize("changes", [{"w": 5.0}, {"l": 12.0}], ids=["narrow_m1", "long_m1"])
def test_a_device_of_its_own_size_keeps_the_centroids(sizes, changes):
    sizes = with_device(sizes, "M1", **changes)
    result = place(sizes, outlines(sizes))

    assert {tile.cell for tile in result.tiles if tile.device == "M1"} == {"triode_unit_m1"}
    assert centroid_misses(result) == []


def test_a_repeated_row_order_moves_every_centroid(sizes, monkeypatch):
    rows = placement.rows_for()
    monkeypatch.setattr(placement, "rows_for", lambda: tuple(replace(row, order=abs(row.order)) for row in rows))

    assert centroid_misses(place(sizes, outlines(sizes))) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]


def test_arrays_are_ringed_by_dummies(sizes):
    result = place(sizes, outlines(sizes))

    for role, devices in ARRAYS:
        tiles = array_tiles(result, role)
        columns = sorted({tile.x for tile in tiles})
        rows = sorted({tile.y for tile in tiles})
        edge = [t for t in tiles if t.x in (columns[0], columns[-1]) or t.y in (rows[0], rows[-1])]
        inner = [t for t in tiles if t not in edge]
        assert len(columns) == len(devices) + 2 and len(rows) == 4
        assert all(not tile.device for tile in edge)
        assert sorted(tile.device for tile in inner) == sorted(devices * 2)


@pytest.mark.parametrize("device", ["M1", "M8"])
@pytest.mark.parametrize("fingers", [1, 3])
def test_other_unit_counts_are_refused(sizes, device, fingers):
    sizes = with_device(sizes, device, fingers=fingers)

    with pytest.raises(PlacementError) as caught:
        place(sizes, outlines(sizes))

    assert str(sizes.path) in str(caught.value) and f"device.{device}.fingers" in str(caught.value)
