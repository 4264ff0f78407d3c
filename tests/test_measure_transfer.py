import tomllib
from pathlib import Path

import numpy as np
import pytest

from dramul import measure
from dramul.cell import REFERENCE

CASES = Path(__file__).parent / "cases"
GRIDS = tomllib.loads((CASES / "transfer_grids.toml").read_text())
COLUMNS = ("v-sweep", "v(x)", "v(y)", "i(vz)", "i(vdd)")


def grid_rows(case):
    """The case's grid as wrdata rows: sweep, x, y, Iout, vdd current."""
    km = case["km_ua_per_v2"] * 1e-6
    full_scale = abs(km) * 0.15 ** 2
    planted = {(round(p["x"], 4), round(p["y"], 4)): p["pct"] / 100 * full_scale for p in case.get("planted", [])}
    supply = {(round(p["x"], 4), round(p["y"], 4)): p["ua"] * 1e-6 for p in case.get("supply", [])}

    rows = []
    for outer in measure.GRID:
        for inner in measure.GRID:
            x, y = (inner, outer) if case.get("order", "x_inner") == "x_inner" else (outer, inner)
            key = (round(x, 4), round(y, 4))
            output = km * x * y + planted.get(key, 0.0)
            rows.append((inner, x, y, output, -supply.get(key, case["supply_ua"] * 1e-6)))
    return rows


def wrdata_text(rows):
    header = "".join(f" {name:<15}" for name in COLUMNS)
    return header + "\n" + "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows)


def write_grid(tmp_path, case):
    path = tmp_path / "transfer.txt"
    path.write_text(wrdata_text(grid_rows(case)))
    return path


def error_of(path):
    with pytest.raises(measure.MeasureError) as caught:
        measure.transfer(path)
    return str(caught.value)


@pytest.mark.parametrize("name", [name for name in GRIDS if "expect" in GRIDS[name]])
def test_synthetic_grid_gives_its_figures(tmp_path, name):
    figures = measure.transfer(write_grid(tmp_path, GRIDS[name]))

    for key, value in GRIDS[name]["expect"].items():
        assert figures[key] == pytest.approx(value, rel=1e-6, abs=1e-5), key


def test_linearity_cases_straddle_the_limit(tmp_path):
    under = measure.transfer(write_grid(tmp_path, GRIDS["linearity_under"]))["linearity_pct"]
    over = measure.transfer(write_grid(tmp_path, GRIDS["linearity_over"]))["linearity_pct"]

    assert under < 3.0 < over


def test_every_figure_is_printed():
    assert set(GRIDS["clean"]["expect"]) == {"supply_ua", "km_ua_per_v2", "full_scale_ua", "linearity_pct",
                                            "x_feedthrough_pct", "y_feedthrough_pct"}


def test_wrong_sign_fails(tmp_path):
    assert "wrong sign" in error_of(write_grid(tmp_path, GRIDS["wrong_sign"]))


def test_missing_file_names_it(tmp_path):
    path = tmp_path / "transfer.txt"
    assert str(path) in error_of(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("")
    assert "empty" in error_of(path)


def test_truncated_file_fails(tmp_path):
    path = write_grid(tmp_path, GRIDS["clean"])
    text = path.read_text()
    path.write_text(text[: len(text) // 2])

    message = error_of(path)
    assert str(path) in message and ("fields" in message or "rows" in message)


def test_file_cut_at_a_row_end_fails(tmp_path):
    path = write_grid(tmp_path, GRIDS["clean"])
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:100]))

    assert "99 rows" in error_of(path)


def test_garbled_number_names_its_line(tmp_path):
    path = write_grid(tmp_path, GRIDS["clean"])
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[40].split()
    fields[3] = fields[3].replace("e", "x", 1)
    lines[40] = " ".join(fields) + "\n"
    path.write_text("".join(lines))

    message = error_of(path)
    assert str(path) in message and "line 41" in message


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    path = write_grid(tmp_path, GRIDS["clean"])
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[7].split()
    fields[3] = value
    lines[7] = " ".join(fields) + "\n"
    path.write_text("".join(lines))

    assert "not finite" in error_of(path)


def test_missing_column_names_it(tmp_path):
    path = write_grid(tmp_path, GRIDS["clean"])
    path.write_text(path.read_text().replace("i(vdd)", "i(vsup)", 1))

    assert "i(vdd)" in error_of(path)


def test_point_off_the_grid_fails(tmp_path):
    rows = grid_rows(GRIDS["clean"])
    rows[5] = (rows[5][0], rows[5][1] + 0.01, *rows[5][2:])
    path = tmp_path / "transfer.txt"
    path.write_text(wrdata_text(rows))

    assert "off the 25 mV grid" in error_of(path)


def test_repeated_point_fails(tmp_path):
    rows = grid_rows(GRIDS["clean"])
    rows[5] = rows[4]
    path = tmp_path / "transfer.txt"
    path.write_text(wrdata_text(rows))

    assert "appears 2 times" in error_of(path)


def test_command_prints_name_value_lines(tmp_path, capsys):
    path = write_grid(tmp_path, GRIDS["clean"])

    assert measure.main(["transfer", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["km_ua_per_v2"]) == pytest.approx(150.0)
    assert set(printed) == set(GRIDS["clean"]["expect"])


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_grid(tmp_path, GRIDS["clean"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert measure.main(["transfer"]) == 0
    assert "supply_ua = 200" in capsys.readouterr().out


def test_command_fails_with_the_file_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert measure.main(["transfer"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and str(tmp_path / "transfer.txt") in captured.err


def test_command_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert measure.main(["transfer"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_grid_matches_the_specification():
    assert measure.GRID.size == 13
    assert measure.GRID[0] == pytest.approx(-0.15) and measure.GRID[-1] == pytest.approx(0.15)
    assert np.diff(measure.GRID) == pytest.approx(np.full(12, 0.025))


# parallel reference: Iout is the current into io1 less that into io2, and the supply adds both to vdd's

REFERENCE_COLUMNS = ("v-sweep", "v(x)", "v(y)", "i(vio1)", "i(vio2)", "i(vdd)")
BRANCH_UA = 48.0
DIVIDER_UA = 2.8


def reference_rows(km, planted=None):
    """Each output takes BRANCH_UA +/- km x y / 2 into the cell and vdd feeds the divider alone, apart from
    the points planted as {(x, y): (divider, into each output)} in uA."""
    planted = planted or {}
    rows = []
    for outer in measure.GRID:
        for inner in measure.GRID:
            x, y = inner, outer
            divider, branch = planted.get((round(x, 4), round(y, 4)), (DIVIDER_UA, BRANCH_UA))
            into_io1 = branch * 1e-6 + km * x * y / 2
            into_io2 = branch * 1e-6 - km * x * y / 2
            # ngspice's current of a source is the current into its plus node, so a current into the cell is negative
            rows.append((inner, x, y, -into_io1, -into_io2, -divider * 1e-6))
    return rows


def write_reference_grid(tmp_path, km=240e-6, planted=None, columns=REFERENCE_COLUMNS):
    path = tmp_path / "transfer.txt"
    header = "".join(f" {name:<15}" for name in columns)
    body = "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in reference_rows(km, planted))
    path.write_text(header + "\n" + body)
    return path


def error_of_reference(path):
    with pytest.raises(measure.MeasureError) as caught:
        measure.transfer(path, REFERENCE)
    return str(caught.value)


def test_reference_grid_gives_a_positive_gain_and_the_whole_supply(tmp_path):
    figures = measure.transfer(write_reference_grid(tmp_path), REFERENCE)

    assert figures["km_ua_per_v2"] == pytest.approx(240.0, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(2 * 48.0 + 2.8, rel=1e-6)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-5)


def test_reference_outputs_exchanged_give_the_wrong_sign(tmp_path):
    exchanged = ("v-sweep", "v(x)", "v(y)", "i(vio2)", "i(vio1)", "i(vdd)")
    path = write_reference_grid(tmp_path, columns=exchanged)

    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.transfer(path, REFERENCE)


@pytest.mark.parametrize("first, second", [((5.0, 100.0), (50.0, 60.0)), ((50.0, 60.0), (5.0, 100.0))])
def test_reference_supply_is_the_largest_sum_in_both_orders(tmp_path, first, second):
    # one point draws the most through vdd and the other the most through the outputs
    planted = {(0.1, 0.05): first, (-0.075, 0.125): second}

    figures = measure.transfer(write_reference_grid(tmp_path, planted=planted), REFERENCE)

    assert figures["supply_ua"] == pytest.approx(5.0 + 2 * 100.0, rel=1e-6)
    assert figures["km_ua_per_v2"] == pytest.approx(240.0, rel=1e-6)


def test_reference_supply_just_past_the_limit(tmp_path):
    planted = {(0.0, 0.0): (2.8, (300.01 - 2.8) / 2)}

    figures = measure.transfer(write_reference_grid(tmp_path, planted=planted), REFERENCE)

    assert figures["supply_ua"] == pytest.approx(300.01, rel=1e-6) and figures["supply_ua"] > 300


def test_reference_grid_without_an_output_column_fails(tmp_path):
    path = write_reference_grid(tmp_path)
    path.write_text(path.read_text().replace("i(vio2)", "i(vio3)", 1))

    message = error_of_reference(path)
    assert str(path) in message and "i(vio2)" in message


def test_stacked_grid_read_as_the_reference_fails(tmp_path):
    path = write_grid(tmp_path, GRIDS["clean"])

    assert "i(vio1)" in error_of_reference(path)


def test_reference_command_prints_its_figures(tmp_path, capsys):
    path = write_reference_grid(tmp_path)

    assert measure.main(["transfer", "--cell", "parallel_reference", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["supply_ua"]) == pytest.approx(98.8)
    assert set(printed) == set(GRIDS["clean"]["expect"])
