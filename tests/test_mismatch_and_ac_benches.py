from pathlib import Path

import pytest
from bench_decks import header, netlist_bench, run_control_deck

from dramul import measure


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    for name in ("offset", "bandwidth", "tempco", "transfer"):
        netlist_bench(name, folder)
    return folder


def run_bench(netlists, name, folder, temp=27, vdd=3.3):
    """One bench deck on the schematic cell at tt, behind the header that signoff would put in front."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = header(folder / "header.spice", temp=temp, vdd=vdd).read_text()
    body = (netlists / f"{name}.spice").read_text().split("\n", 1)[1]
    run_control_deck(f"{name} at tt {vdd:g} V {temp:g} C\n{model}{body}", folder)
    return folder


@pytest.fixture(scope="module")
def tempco_run(netlists, tmp_path_factory):
    return measure.tempco(run_bench(netlists, "tempco", tmp_path_factory.mktemp("tempco")))


def test_offset_deck_gives_no_offset_without_mismatch(netlists, tmp_path, tempco_run):
    figures = measure.offset(run_bench(netlists, "offset", tmp_path) / measure.OFFSET_DATA)

    assert abs(figures["offset_pct"]) < 1e-3
    assert abs(figures["x_feedthrough_signed_pct"]) < 1e-3 and abs(figures["y_feedthrough_signed_pct"]) < 1e-3
    # the corners' Km against the 13x13 fit of the same cell, which the grid's curvature keeps a little apart
    assert figures["km_ua_per_v2"] == pytest.approx(tempco_run["km_27c_ua_per_v2"], rel=0.05)


def test_temperature_loop_matches_a_deck_at_that_temperature(netlists, tmp_path, tempco_run):
    alone = measure.transfer(run_bench(netlists, "transfer", tmp_path, temp=125) / measure.TRANSFER_DATA)

    assert tempco_run["km_125c_ua_per_v2"] == pytest.approx(alone["km_ua_per_v2"], rel=1e-6)
    assert tempco_run["km_m40c_ua_per_v2"] > 1.5 * tempco_run["km_125c_ua_per_v2"]


def test_bandwidth_deck_runs_at_x_of_100_mv(netlists, tmp_path):
    band = measure.bandwidth(run_bench(netlists, "bandwidth", tmp_path))

    assert band.hz > 10e6
