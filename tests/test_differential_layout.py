import os
import subprocess
from collections import Counter

import pytest

from conftest import KIT_PYTHON, ROOT
from dramul import placement
from dramul.cell import DIFFERENTIAL, REFERENCE, STACKED
from dramul.devices import device_list
from dramul.placement import ARRAYS, PlacementError, place_stacks, stacks_of
from dramul.sizes import load
from dramul.sizing import Candidate, area_um2

SIZES = ROOT / "design" / "differential_sizes.toml"
TOLERANCE = 1e-3


@pytest.fixture(scope="module")
def block_sizes():
    return load(SIZES, DIFFERENTIAL)


def outlines(sizes):
    return {name: placement.unit_outline(cell["w"], cell["l"])
            for name, cell in device_list(sizes).items() if cell["kind"] == "nfet"}


@pytest.fixture(scope="module")
def placed(block_sizes):
    return place_stacks(block_sizes, outlines(block_sizes), stacks_of(DIFFERENTIAL))


def test_the_block_has_a_forward_stack_and_its_reflection():
    forward, reversed_stack = stacks_of(DIFFERENTIAL)

    assert (forward.side, forward.tag, reversed_stack.side, reversed_stack.tag) == (1, "F", -1, "R")
    assert forward.devices["M1"] == "M1F" and reversed_stack.devices["M1"] == "M1R"
    assert forward.nets["z"] == "zp" and reversed_stack.nets["z"] == "zn"
    assert reversed_stack.nets["xp_hi"] == "xn_hi_r" and reversed_stack.nets["xp_lo"] == "xn_lo"
    assert reversed_stack.nets["n1"] == "n1r" and reversed_stack.nets["vss"] == "vss"


def test_the_stacked_cell_is_one_stack_under_its_own_names():
    (stack,) = stacks_of(STACKED)

    assert stack.side == 1 and stack.tag == ""
    assert all(key == value for key, value in stack.devices.items())
    assert all(key == value for key, value in stack.nets.items())


# the reference's outputs are not one node z, so its table is no stacked cell's
def test_a_table_that_is_no_stack_is_refused():
    with pytest.raises(PlacementError, match="parallel_reference: M6.drain is io2"):
        stacks_of(REFERENCE)


def test_each_stack_keeps_its_devices_on_their_array_centroid(placed, block_sizes):
    for stack in placed:
        for role, devices in ARRAYS:
            names = [stack.stack.devices[device] for device in devices]
            active = [tile for tile in stack.tiles if tile.device in names]
            centre_x = (min(t.x for t in active) + max(t.x for t in active)) / 2
            centre_y = (min(t.y for t in active) + max(t.y for t in active)) / 2
            for name in names:
                units = [tile for tile in active if tile.device == name]
                assert len(units) == block_sizes.devices[name].fingers
                assert sum(t.x for t in units) / len(units) == pytest.approx(centre_x, abs=TOLERANCE), name
                assert sum(t.y for t in units) / len(units) == pytest.approx(centre_y, abs=TOLERANCE), name


def test_every_reversed_unit_mirrors_its_forward_twin(placed):
    forward, reversed_stack = placed
    twins = {tile.name.replace("F", "R", 1): tile for tile in forward.tiles if tile.device}
    reflected = [tile for tile in reversed_stack.tiles if tile.device]

    assert sorted(twins) == sorted(tile.name for tile in reflected)
    for tile in reflected:
        twin = twins[tile.name]
        assert (tile.x, tile.y, tile.row, tile.cell) == (pytest.approx(-twin.x, abs=TOLERANCE), twin.y, twin.row,
                                                         twin.cell)

    dummies = Counter((round(t.x, 3), round(t.y, 3)) for t in forward.tiles if not t.device)
    assert dummies == Counter((round(-t.x, 3), round(t.y, 3)) for t in reversed_stack.tiles if not t.device)
    assert min(x - half for x, half in forward.columns) > 0


def test_both_stacks_share_their_channel_heights_and_walls(placed):
    forward, reversed_stack = placed

    assert [sorted(c.values()) for c in forward.channels] == [sorted(c.values()) for c in reversed_stack.channels]
    assert forward.vss_tracks == reversed_stack.vss_tracks
    assert forward.channels[0]["zp"] == reversed_stack.channels[0]["zn"]


# the built block, through its make target into a folder of its own

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("differential")
    gds = folder / "differential_multiplier.gds"
    devices = folder / "devices"
    result = subprocess.run(["make", "--no-print-directory", "differential-gds", f"DIFFERENTIAL_GDS={gds}",
                             f"DIFFERENTIAL_DEVICE_PARAMS={devices}/devices_params.tcl",
                             f"DIFFERENTIAL_DEVICES_STAMP={devices}/.done", f"PYTHON_EXE={KIT_PYTHON}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, gds, result.stdout


@pytest.fixture(scope="module")
def checked(built):
    folder, gds, _ = built
    report = folder / "report.txt"
    result = subprocess.run([KIT_PYTHON, "-m", "dramul.layout_check", "--cell", DIFFERENTIAL.name, "--gds", str(gds),
                             "--sizes", str(SIZES), "--out", str(report)],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True, timeout=300)
    lines = [tuple(line.split("  ", 2)) for line in report.read_text().splitlines() if not line.startswith("#")] \
        if report.exists() else []
    return result, lines


def test_the_block_passes_its_layout_check(checked, block_sizes):
    result, lines = checked

    assert result.returncode == 0, result.stdout + result.stderr
    assert [line for line in lines if line[0] != "pass"] == []
    units = sum(device.fingers for device in block_sizes.devices.values())
    assert len([subject for _, subject, _ in lines if subject[:2] in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
                and not subject.endswith("centroid")]) == 3 * units
    assert len([subject for _, subject, _ in lines if subject.endswith("centroid")]) == 16
    assert ("pass", "substrate ring", "p+ ring closed around the cell, on vss") in lines


def test_every_tie_ring_is_on_its_source_from_the_block_table(checked, block_sizes):
    _, lines = checked
    ties = {subject: text for _, subject, text in lines if text.startswith("p+ tie ring")}

    for name, device in block_sizes.devices.items():
        source = DIFFERENTIAL.transistor(name).source
        for letter in "abcd"[:device.fingers]:
            assert ties[f"{name}{letter}"] == f"p+ tie ring closed, on {source}"
    assert ties["M1Ra"] == "p+ tie ring closed, on zn" and ties["M5Rb"] == "p+ tie ring closed, on n1r"


def test_the_drawn_block_has_the_area_the_sizer_counts(built, block_sizes):
    _, gds, _ = built
    drawn = subprocess.run([KIT_PYTHON, "-c", "import sys, klayout.db as db\n"
                            "layout = db.Layout(); layout.read(sys.argv[1])\n"
                            "box = db.Region(layout.top_cell().shapes(layout.find_layer(235, 4))).bbox()\n"
                            "print(box.width() * layout.dbu, box.height() * layout.dbu)", str(gds)],
                           capture_output=True, text=True, check=True)
    width, height = map(float, drawn.stdout.split())
    triode, follower = block_sizes.devices["M1F"], block_sizes.devices["M5F"]
    segment = block_sizes.resistors["RU1"]
    candidate = Candidate(triode.l, triode.unit_w, triode.fingers, follower.l, follower.unit_w, follower.fingers,
                          len(block_sizes.string("divider_upper")), segment.w, segment.l)

    assert area_um2(candidate, DIFFERENTIAL) == pytest.approx(width * height, abs=1e-3)


# without its stack column the plan holds one array a role, whose middle is the block's centre
def test_a_plan_without_stacks_fails_every_centroid(built, tmp_path):
    _, gds, _ = built
    rows = gds.with_suffix(".placement.csv").read_text().splitlines()
    plain = tmp_path / "placement.csv"
    plain.write_text("\n".join(row.rsplit(",", 1)[0] for row in rows) + "\n")
    report = tmp_path / "report.txt"

    result = subprocess.run([KIT_PYTHON, "-m", "dramul.layout_check", "--cell", DIFFERENTIAL.name, "--gds", str(gds),
                             "--sizes", str(SIZES), "--placement", str(plain), "--out", str(report)],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True, timeout=300)

    failed = [line for line in report.read_text().splitlines() if line.startswith("FAIL")]
    assert result.returncode == 1
    assert len(failed) == 16 and all(line.split("  ")[1].endswith("centroid") for line in failed)
