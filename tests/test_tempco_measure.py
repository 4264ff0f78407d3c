import tomllib
from pathlib import Path

import numpy as np
import pytest

from dramul import measure

CASES = {case["name"]: case for case in
         tomllib.loads((Path(__file__).parent / "cases" / "tempco_gains.toml").read_text())["case"]}


def write_grid(path, km_ua_per_v2):
    """A 13x13 transfer grid of Iout = Km x y plus a small offset, in the layout the deck writes."""
    rows = [" v-sweep          v(x)            v(y)            i(vz)           i(vdd)         "]
    for y in measure.GRID:
        for x in measure.GRID:
            current = km_ua_per_v2 * 1e-6 * x * y + 2e-9
            rows.append(f" {x: .8e} {x: .8e} {y: .8e} {current: .10e} -1.00000000e-04 ")
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, gains):
    folder.mkdir(parents=True, exist_ok=True)
    for temp in measure.TEMPERATURES:
        write_grid(folder / measure.tempco_data(temp), gains[measure.temperature_name(temp)])
    return folder


@pytest.mark.parametrize("name", CASES)
def test_ratio_is_the_largest_over_the_least(tmp_path, name):
    case = CASES[name]
    figures = measure.tempco(write_run(tmp_path / name, case["km"]))

    assert figures["k_ratio"] == pytest.approx(case["k_ratio"], rel=1e-6)
    for temp in measure.TEMPERATURES:
        label = measure.temperature_name(temp)
        assert figures[f"km_{label}_ua_per_v2"] == pytest.approx(case["km"][label], rel=1e-6)


def test_files_are_named_for_each_temperature():
    assert [measure.tempco_data(temp) for temp in measure.TEMPERATURES] == \
        ["tempco_m40c.txt", "tempco_27c.txt", "tempco_125c.txt"]


def test_missing_temperature_fails_and_names_the_file(tmp_path):
    folder = write_run(tmp_path / "run", CASES["falling"]["km"])
    (folder / "tempco_125c.txt").unlink()

    with pytest.raises(measure.MeasureError, match="tempco_125c.txt: cannot be read"):
        measure.tempco(folder)


def test_gain_of_the_wrong_sign_at_one_temperature_fails(tmp_path):
    gains = dict(CASES["falling"]["km"], m40c=-240.0)
    folder = write_run(tmp_path / "run", gains)

    with pytest.raises(measure.MeasureError, match="tempco_m40c.txt: .*wrong sign"):
        measure.tempco(folder)


def test_truncated_grid_fails(tmp_path):
    folder = write_run(tmp_path / "run", CASES["falling"]["km"])
    data = folder / "tempco_27c.txt"
    data.write_text("\n".join(data.read_text().splitlines()[:100]) + "\n")

    with pytest.raises(measure.MeasureError, match="99 rows"):
        measure.tempco(folder)


def test_command_prints_every_gain_and_the_ratio(tmp_path, capsys):
    folder = write_run(tmp_path / "run", CASES["greatest_at_room"]["km"])

    assert measure.main(["tempco", str(folder)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"km_m40c_ua_per_v2", "km_27c_ua_per_v2", "km_125c_ua_per_v2", "k_ratio"}
    assert float(printed["k_ratio"]) == pytest.approx(2.0)
    assert np.isclose(float(printed["km_27c_ua_per_v2"]), 200.0)
