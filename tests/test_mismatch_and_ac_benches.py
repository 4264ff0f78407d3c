import os
import subprocess
from pathlib import Path

import pytest

from dramul import benches, measure, spice

ROOT = Path(__file__).resolve().parent.parent
SHEETS = ("offset", "bandwidth", "tempco", "transfer")


@pytest.mark.parametrize("name", measure.SHEETS)
def test_committed_sheet_matches_its_template(name):
    bench = next(bench for bench in benches.BENCHES if bench.name == name)
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == benches.render_bench(bench)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The committed bench sheets, netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("benches")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    for name in SHEETS:
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl",
                        f"set top_is_subckt 0; set undo_type memory; set bespice_listen_port {{}}; "
                        f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
                        "-o", str(folder), "-N", f"{name}.spice", str(ROOT / "xschem" / f"{name}.sch")],
                       cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


def run_bench(netlists, name, folder, temp=27, vdd=3.3):
    """One bench deck on the schematic cell at tt, with the header that signoff would put in front.

    A trailing .op gives spice.run the raw file that it checks for. The figures come from the files
    that the control block writes."""
    body = (netlists / f"{name}.spice").read_text().split("\n", 1)[1]
    assert body.rstrip().endswith(".end")
    deck = (f"{name} at tt {vdd:g} V {temp:g} C\n{spice.model_header('tt', temp)}.param vdd={vdd:g}\n"
            + body.rstrip().removesuffix(".end") + ".op\n.end\n")
    spice.run(deck, ("v(x)",), folder)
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
