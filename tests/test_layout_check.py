import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import KIT_PYTHON, ROOT

CASES = ROOT / "tests" / "cases"
FOUR_UNITS = CASES / "sizes_four_units.toml"
SIZES = CASES / "sizes_first_cut.toml"
UNITS = [f"M{number}{letter}" for number in range(1, 9) for letter in "ab"]
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}


@dataclass
class Cell:
    gds: Path
    placement: Path
    devices: Path
    sizes: Path


def make_cell(folder, sizes):
    """The real cell, through the Makefile's gds target, into a folder of its own."""
    gds = folder / "gds" / "stacked_multiplier.gds"
    devices = folder / "gds" / "devices"
    result = subprocess.run(["make", "--no-print-directory", "gds", f"SIZES={sizes}", f"GDS={gds}",
                             f"DEVICE_PARAMS={devices}/devices_params.tcl", f"DEVICES_STAMP={devices}/.done",
                             f"PYTHON_EXE={KIT_PYTHON}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return Cell(gds, gds.with_suffix(".placement.csv"), devices, sizes)


@pytest.fixture(scope="session")
def cell(tmp_path_factory):
    return make_cell(tmp_path_factory.mktemp("two_units"), SIZES)


@pytest.fixture(scope="session")
def four_unit_cell(tmp_path_factory):
    return make_cell(tmp_path_factory.mktemp("four_units"), FOUR_UNITS)


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    lines: list             # (status, subject, text) of each report line

    def failed(self):
        return [(subject, text) for status, subject, text in self.lines if status == "FAIL"]

    def about(self, subject):
        return [(status, text) for status, name, text in self.lines if name == subject]


def layout_check(out_dir, gds, placement=None, sizes=SIZES):
    report = out_dir / "report.txt"
    command = [KIT_PYTHON, "-m", "dramul.layout_check", "--gds", str(gds), "--sizes", str(sizes), "--out", str(report)]
    if placement:
        command += ["--placement", str(placement)]
    result = subprocess.run(command, cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=120)
    lines = []
    if report.exists():
        lines = [tuple(line.split("  ", 2)) for line in report.read_text().splitlines() if not line.startswith("#")]
    return Run(result.returncode, result.stdout, result.stderr, lines)


def broken(tmp_path, cell, case, *options):
    """A copy of the cell with one fault, written by tests/cases/layout_cases.py."""
    out = tmp_path / "broken" / "stacked_multiplier.gds"
    out.parent.mkdir(exist_ok=True)
    command = [KIT_PYTHON, str(CASES / "layout_cases.py"), case, "--out", str(out), *options]
    if case == "moved_unit":
        command += ["--sizes", str(cell.sizes), "--devices", str(cell.devices)]
    else:
        command += ["--gds", str(cell.gds), "--placement", str(cell.placement)]
    result = subprocess.run(command, cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return out


def check_broken(tmp_path, cell, case, *options):
    out = broken(tmp_path, cell, case, *options)
    placement = out.with_suffix(".placement.csv") if case == "moved_unit" else cell.placement
    return layout_check(tmp_path, out, placement, cell.sizes)


# the cell as built

def test_the_cell_passes_with_a_line_for_every_unit_and_ring(tmp_path, cell):
    run = layout_check(tmp_path, cell.gds)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.failed() == []
    for unit in UNITS:
        texts = [text for _, text in run.about(unit)]
        assert len(texts) == 3 and "alone in its isolated p-well" in texts[0]
        assert texts[2] == "n-well enclosure closed, on vdd"
    assert run.about("M1a")[1] == ("pass", "p+ tie ring closed, on z")
    assert run.about("M5b")[1] == ("pass", "p+ tie ring closed, on n1")
    assert run.about("M2a")[1] == ("pass", "p+ tie ring closed, on vss")
    assert run.about("substrate ring") == [("pass", "p+ ring closed around the cell, on vss")]
    assert len([subject for _, subject, _ in run.lines if subject.startswith("dummy at")]) == 32 * 3
    assert len([subject for _, subject, _ in run.lines if subject.endswith("centroid")]) == 8
    assert run.about("diff/tap.11")[0][1].startswith("least p+ tap to n-well spacing 0.500 um")


def test_the_four_unit_cell_passes(tmp_path, four_unit_cell):
    run = layout_check(tmp_path, four_unit_cell.gds, sizes=FOUR_UNITS)

    assert run.returncode == 0, run.stdout + run.stderr
    assert [status for status, _ in run.about("M1d")] == ["pass"] * 3
    assert run.about("M1 centroid")[0][1].endswith("from 4 units, triode array centre (53.550, -19.060), "
                                                   "tolerance 0.005 um")


# each failure, on a copy of the cell

def test_two_touching_p_wells_fail(tmp_path, cell):
    run = check_broken(tmp_path, cell, "touching_wells")

    assert run.returncode == 1
    assert run.about("M1a")[0][0] == "FAIL" and "shares its isolated p-well with M2a" in run.about("M1a")[0][1]
    assert run.about("M2a")[0][0] == "FAIL" and "shares its isolated p-well with M1a" in run.about("M2a")[0][1]
    assert run.about("M1a")[2] == ("FAIL", "n-well enclosure missing between this unit and M2a")


def test_a_gap_in_a_tie_ring_fails(tmp_path, cell):
    run = check_broken(tmp_path, cell, "ring_gap")

    assert run.returncode == 1
    assert run.failed() == [("M1a", "p+ tie ring open")]


def test_a_missing_n_well_enclosure_fails(tmp_path, cell):
    run = check_broken(tmp_path, cell, "missing_enclosure")

    assert run.returncode == 1
    status, text = run.about("M1a")[2]
    assert status == "FAIL" and text.startswith("n-well enclosure open")
    # the open p-well joins the substrate, so z is shorted to vss through it
    assert run.about("M1a")[1] == ("FAIL", "p+ tie ring closed, on vss,z (shorted), expected z")


def test_an_untapped_n_well_fails(tmp_path, cell):
    run = check_broken(tmp_path, cell, "untapped_nwell")

    assert run.returncode == 1
    assert run.about("M1a")[2] == ("FAIL", "n-well enclosure closed, on an unlabelled net, expected vdd")
    assert len(run.failed()) == 48


def test_a_tie_ring_on_the_wrong_net_fails(tmp_path, cell):
    run = check_broken(tmp_path, cell, "tie_to_drain")

    assert run.returncode == 1
    assert run.failed() == [("M1a", "p+ tie ring closed, on n1, expected z")]


def test_a_missing_substrate_ring_fails(tmp_path, cell):
    run = check_broken(tmp_path, cell, "no_substrate_ring")

    assert run.returncode == 1
    assert run.failed() == [("substrate ring", "p+ ring around the cell missing")]


def test_a_unit_one_column_off_its_centroid_fails(tmp_path, cell):
    run = check_broken(tmp_path, cell, "moved_unit")

    assert run.returncode == 1
    assert run.failed() == [("M1 centroid", "(42.840, -9.565) from 2 units, triode array centre (53.550, -9.565), "
                                            "tolerance 0.005 um")]


# M1 has two units, so its centroid moves by half of the shift of M1a
@pytest.mark.parametrize("shift, passed", [(0.010, True), (0.015, False)], ids=["one_grid_step", "past_one_step"])
def test_the_centroid_tolerance_is_one_grid_step(tmp_path, cell, shift, passed):
    run = check_broken(tmp_path, cell, "moved_unit", "--shift", str(shift))

    assert run.about("M1 centroid")[0][0] == ("pass" if passed else "FAIL")
    assert run.returncode == (0 if passed else 1)


@pytest.mark.parametrize("spacings, least, passed", [
    (("0.12", "0.14"), "0.120", False),
    (("0.14", "0.12"), "0.120", False),
    (("0.14", "0.14"), "0.140", True),
    (("0.13", "0.2"), "0.130", True),
], ids=["0.12_then_0.14", "0.14_then_0.12", "0.14_both", "0.13_at_the_rule"])
def test_p_tap_to_n_well_spacing(tmp_path, cell, spacings, least, passed):
    run = check_broken(tmp_path, cell, "tap_spacing", "--spacing", *spacings)

    ((status, text),) = run.about("diff/tap.11")
    assert text.startswith(f"least p+ tap to n-well spacing {least} um, rule 0.13 um")
    assert status == ("pass" if passed else "FAIL")
    assert run.returncode == (0 if passed else 1)
    assert len(run.failed()) == (0 if passed else 1)


def test_p_taps_under_uhvi_leave_no_spacing_to_measure(tmp_path, cell):
    run = check_broken(tmp_path, cell, "uhvi_over_cell")

    assert run.about("diff/tap.11") == [("pass", "no p+ tap within 1.000 um of n-well, rule 0.13 um")]
    assert run.returncode == 0 and run.failed() == []


def test_a_transistor_at_no_planned_position_fails(tmp_path, cell):
    rows = cell.placement.read_text().splitlines()
    placement = tmp_path / "placement.csv"
    placement.write_text("\n".join(row for row in rows if row != "dummy,,dummy_triode,top_dummy,0.000,12.970") + "\n")

    run = layout_check(tmp_path, cell.gds, placement)

    assert run.returncode == 1
    assert run.failed() == [("transistor at (0.000, 12.970)", "gate vss, diffusions vss and vss, at no planned position")]


# inputs that can't be read

def assert_unreadable(run, *words):
    assert run.returncode == 2
    assert run.lines == [] and run.stdout == ""
    for word in words:
        assert word in run.stderr


def test_missing_gds_fails(tmp_path, cell):
    gds = tmp_path / "absent.gds"
    assert_unreadable(layout_check(tmp_path, gds, cell.placement), str(gds), "file not found")


def test_garbled_gds_fails(tmp_path, cell):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    assert_unreadable(layout_check(tmp_path, gds, cell.placement), str(gds), "not a readable layout")


def test_gds_without_the_cell_fails(tmp_path, cell):
    gds = broken(tmp_path, cell, "other_cell_name")
    assert_unreadable(layout_check(tmp_path, gds, cell.placement), str(gds), "holds no cell stacked_multiplier")


def test_sizes_naming_units_the_layout_lacks_fail(tmp_path, cell):
    run = layout_check(tmp_path, cell.gds, cell.placement, FOUR_UNITS)
    assert_unreadable(run, str(FOUR_UNITS), "device.M1.fingers is 4", str(cell.placement), "no unit M1c")


def test_garbled_sizes_fail(tmp_path, cell, garbled):
    assert_unreadable(layout_check(tmp_path, cell.gds, cell.placement, garbled), str(garbled), "device.M1.w")


def test_missing_placement_fails(tmp_path, cell):
    placement = tmp_path / "absent.csv"
    assert_unreadable(layout_check(tmp_path, cell.gds, placement), str(placement), "file not found")


def test_garbled_placement_names_the_row_and_column(tmp_path, cell):
    placement = tmp_path / "placement.csv"
    placement.write_text(cell.placement.read_text().replace("M1a,M1,triode_unit,upper,21.420", "M1a,M1,triode_unit,upper,x"))
    assert_unreadable(layout_check(tmp_path, cell.gds, placement), str(placement), "row 7: x_um is 'x'")


def test_a_failed_run_leaves_no_stale_report(tmp_path, cell):
    assert layout_check(tmp_path, cell.gds, cell.placement).returncode == 0
    run = layout_check(tmp_path, tmp_path / "absent.gds", cell.placement)
    assert run.returncode == 2 and not (tmp_path / "report.txt").exists()
