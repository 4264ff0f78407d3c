import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dramul import measure

CASES = {case["name"]: case for case in
         tomllib.loads((Path(__file__).parent / "cases" / "bandwidth_responses.toml").read_text())["case"]}


def factor(root, s):
    if "q" not in root:
        return 1 + s / root["hz"]
    return 1 + s / (root["q"] * root["hz"]) + (s / root["hz"]) ** 2


def response(case, frequency):
    s = 1j * np.asarray(frequency, dtype=float)
    gain = np.full(s.shape, case["gain"], dtype=complex)
    for pole in case["poles"]:
        gain /= factor(pole, s)
    for zero in case["zeros"]:
        gain *= factor(zero, s)
    return gain


def sweep():
    return measure.SWEEP_START * 10 ** (np.arange(measure.sweep_points()) / measure.POINTS_PER_DECADE)


def write_run(folder, frequency, iout, x=measure.BANDWIDTH_X):
    """A run folder as the bandwidth bench leaves it, in ngspice's wrdata layout."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" frequency       iout_re         iout_im         y_re            y_im           "]
    rows += [f" {f:.8e} {i.real: .8e} {i.imag: .8e}  1.00000000e+00  0.00000000e+00 "
             for f, i in zip(frequency, iout)]
    (folder / measure.BANDWIDTH_DATA).write_text("\n".join(rows) + "\n")
    (folder / measure.BANDWIDTH_BIAS).write_text(f" x               v(x)           \n {x:.8e}  {x:.8e} \n")
    return folder


def exact_edge(case):
    """Where the analytic response first leaves the band, found on a fine grid and refined by root finding."""
    fine = np.logspace(3, 9, 600001)
    level = 20 * np.log10(np.abs(response(case, fine)) / abs(case["gain"]))
    outside = np.flatnonzero(np.abs(level) > measure.BAND_DB)
    if outside.size == 0:
        return None, None
    edge = math.copysign(measure.BAND_DB, level[outside[0]])

    def distance(log_frequency):
        return 20 * math.log10(abs(response(case, 10 ** log_frequency)) / abs(case["gain"])) - edge

    return 10 ** brentq(distance, math.log10(fine[outside[0] - 1]), math.log10(fine[outside[0]])), edge


def measured(tmp_path, name):
    frequency = sweep()
    return measure.bandwidth(write_run(tmp_path / name, frequency, response(CASES[name], frequency)))


def test_edge_on_a_coarse_sweep_meets_the_hand_interpolation():
    # two points a decade, so the edge falls between 3.16 MHz (0.9) and 10 MHz (0.5), well away from either
    frequency = 1e5 * 10 ** (np.arange(9) / 2)
    gain = np.array([1, 1, 1, 0.9, 0.5, 0.3, 0.2, 0.1, 0.05])

    inside, outside = 20 * math.log10(0.9), 20 * math.log10(0.5)
    fraction = (-3 - inside) / (outside - inside)
    hand = 10 ** (6.5 + fraction * (7.0 - 6.5))

    band = measure.band_edge(frequency, gain)

    assert hand / 1e6 == pytest.approx(5.06, abs=0.005)
    assert band.edge_db == -3
    assert band.hz == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if case["leaves"] != "never"])
def test_first_edge_is_placed_within_two_percent(tmp_path, name):
    band = measured(tmp_path, name)
    hz, edge = exact_edge(CASES[name])

    assert band.edge_db == float(CASES[name]["leaves"]) == edge
    assert band.hz == pytest.approx(hz, rel=0.02)
    assert not band.bound


def test_single_pole_meets_the_hand_value(tmp_path):
    band = measured(tmp_path, "single_pole")
    hand = 20e6 * math.sqrt(10 ** 0.3 - 1)

    assert hand / 1e6 == pytest.approx(CASES["single_pole"]["hand_mhz"], abs=1e-3)
    assert band.hz == pytest.approx(hand, rel=0.02)
    assert band.edge_db == -3


@pytest.mark.parametrize("name, lower", [("peak_then_fall", "+3"), ("fall_then_rise", "-3")])
def test_lower_of_two_edges_wins_in_either_order(tmp_path, name, lower):
    band = measured(tmp_path, name)
    frequency = sweep()
    level = 20 * np.log10(np.abs(response(CASES[name], frequency)) / CASES[name]["gain"])
    other = -float(lower)
    later = frequency[np.flatnonzero(np.sign(other) * level > measure.BAND_DB)[0]]

    assert band.edge_db == float(lower)
    assert band.hz < later


def test_dip_inside_the_band_is_passed_over(tmp_path):
    frequency = sweep()
    level = 20 * np.log10(np.abs(response(CASES["dip_then_rise"], frequency)) / CASES["dip_then_rise"]["gain"])
    assert -3 < level.min() < -1.5

    assert measured(tmp_path, "dip_then_rise").edge_db == 3


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if case["leaves"] == "never"])
def test_response_inside_the_band_gives_the_top_of_the_sweep_as_a_bound(tmp_path, name):
    band = measured(tmp_path, name)

    assert band.bound and band.edge_db is None
    assert band.hz == pytest.approx(measure.SWEEP_STOP)


def test_bound_is_printed_with_a_note_that_is_no_figure(tmp_path, capsys):
    folder = tmp_path / "flat"
    frequency = sweep()
    write_run(folder, frequency, response(CASES["flat"], frequency))

    assert measure.main(["bandwidth", str(folder)]) == 0

    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    notes = [line for line in lines if line not in figures]
    assert figures == ["bandwidth_mhz = 1000"]
    assert len(notes) == 1 and "lower bound" in notes[0] and "=" not in notes[0]


def test_edge_is_printed_with_its_side(tmp_path, capsys):
    folder = tmp_path / "dip"
    frequency = sweep()
    write_run(folder, frequency, response(CASES["dip_then_rise"], frequency))

    assert measure.main(["bandwidth", str(folder)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"bandwidth_mhz", "edge_db"}
    assert float(printed["edge_db"]) == 3


@pytest.fixture
def flat_run(tmp_path):
    frequency = sweep()
    return write_run(tmp_path / "run", frequency, response(CASES["flat"], frequency))


def test_truncated_file_fails(flat_run):
    data = flat_run / measure.BANDWIDTH_DATA
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:-150]) + "\n")

    with pytest.raises(measure.MeasureError, match="451 frequency points") as caught:
        measure.bandwidth(flat_run)
    assert str(data) in str(caught.value)


def test_sweep_that_stops_short_of_a_gigahertz_fails(flat_run):
    data = flat_run / measure.BANDWIDTH_DATA
    frequency = sweep() * 0.5
    write_run(flat_run, frequency, response(CASES["flat"], frequency))

    with pytest.raises(measure.MeasureError, match="first frequency is 500 Hz"):
        measure.bandwidth(flat_run)
    assert data.exists()


def test_garbled_line_fails(flat_run):
    data = flat_run / measure.BANDWIDTH_DATA
    lines = data.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    data.write_text("\n".join(lines) + "\n")

    with pytest.raises(measure.MeasureError, match="line 301 is not a row of numbers"):
        measure.bandwidth(flat_run)


def test_missing_column_fails(flat_run):
    data = flat_run / measure.BANDWIDTH_DATA
    data.write_text(data.read_text().replace("iout_im", "iout_xx", 1))

    with pytest.raises(measure.MeasureError, match="lacks column iout_im"):
        measure.bandwidth(flat_run)


def test_missing_file_fails(flat_run):
    (flat_run / measure.BANDWIDTH_DATA).unlink()

    with pytest.raises(measure.MeasureError, match="cannot be read"):
        measure.bandwidth(flat_run)


def test_zero_output_at_the_first_point_fails(tmp_path):
    frequency = sweep()
    iout = response(CASES["flat"], frequency)
    iout[0] = 0
    folder = write_run(tmp_path / "run", frequency, iout)

    with pytest.raises(measure.MeasureError, match="no band to leave"):
        measure.bandwidth(folder)


@pytest.mark.parametrize("x", [0.0, 0.099])
def test_wrong_x_bias_fails(tmp_path, x):
    frequency = sweep()
    folder = write_run(tmp_path / "run", frequency, response(CASES["flat"], frequency), x=x)

    with pytest.raises(measure.MeasureError, match=f"biased at x = {x:g} V"):
        measure.bandwidth(folder)


def test_missing_bias_file_fails(flat_run, capsys):
    (flat_run / measure.BANDWIDTH_BIAS).unlink()

    assert measure.main(["bandwidth", str(flat_run)]) != 0
    assert measure.BANDWIDTH_BIAS in capsys.readouterr().err


# band edge at exactly +/-3 dB

STEP = 400


def level(ratio):
    return 20 * np.log10(np.array([1.0, ratio]))[1]


def straddle(db):
    """The two neighbouring gain ratios whose levels lie either side of the edge, the first inside the band."""
    away = np.inf if db > 0 else 0.0
    inside = 10 ** (db / 20)
    while abs(level(inside)) > measure.BAND_DB:
        inside = np.nextafter(inside, 1.0)
    while abs(level(np.nextafter(inside, away))) <= measure.BAND_DB:
        inside = np.nextafter(inside, away)
    return inside, np.nextafter(inside, away)


def stepped(ratio):
    gain = np.ones(sweep().size)
    gain[STEP:] = ratio
    return gain


@pytest.mark.parametrize("db", [-3, 3])
def test_gain_just_inside_the_band_stays_and_just_past_it_leaves(db):
    frequency = sweep()
    inside, past = straddle(db)

    assert measure.band_edge(frequency, stepped(inside)).bound

    band = measure.band_edge(frequency, stepped(past))
    assert band.edge_db == db
    assert band.hz == pytest.approx(frequency[STEP], rel=1e-9)


# No float64 ratio lands exactly on +3 dB, so only the -3 dB side can sit on the edge itself.
def test_gain_exactly_on_minus_3_db_is_inside_the_band():
    inside, _ = straddle(-3)
    assert level(inside) == -measure.BAND_DB

    band = measure.band_edge(sweep(), stepped(inside))
    assert band.bound and band.hz == pytest.approx(measure.SWEEP_STOP)
