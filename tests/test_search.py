import csv
import io
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dramul import search, sizing
from dramul.search import Score, check, check_row, choose
from dramul.sizes import GRID, load
from dramul.sizing import Band, Candidate, Prediction, SizingError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = sizing.load_limits(ROOT / "signoff" / "stacked_multiplier.limits.toml")
BANDS = sizing.load_bands(ROOT / "design" / "guard_bands.toml")

# figures well inside every row
INSIDE = {"supply_ua": 200.0, "triode_margin_mv": 80.0, "follower_margin_mv": 500.0, "linearity_pct": 1.5,
          "x_feedthrough_pct": 0.0, "y_feedthrough_pct": 0.0, "offset_low_pct": -5.0, "offset_high_pct": 5.0,
          "bandwidth_mhz": 1000.0}


def prediction(candidate=None, **changes):
    """A prediction with every figure inside its row at every condition, changes at the first condition."""
    conditions = LIMITS.conditions()
    figures = {name: np.full(len(conditions), INSIDE.get(name, 1.0)) for name in (*INSIDE, *search.PREDICTED)}
    for name, value in changes.items():
        figures[name][0] = value
    return Prediction(candidate or Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4), conditions, figures, 15000.0)


def scored(area, candidate=None, **changes):
    candidate = candidate or Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4)
    return Score(candidate, area, check(prediction(candidate, **changes), LIMITS, BANDS))


# rows with their bands

# 2 % of 294.15 uA is 5.88 uA, so 294.15 uA meets 300 uA with its band and 294.2 uA does not
@pytest.mark.parametrize("supply, met", [(294.1, True), (294.2, False)])
def test_supply_just_inside_and_just_over_with_its_band(supply, met):
    found = check_row(prediction(supply_ua=supply), LIMITS.rows["supply_current"], BANDS["supply_current"])

    assert found.met is met
    assert found.value == pytest.approx(supply)
    assert found.banded == pytest.approx(supply * 1.02)


@pytest.mark.parametrize("margin, met", [(60.01, True), (59.99, False)])
def test_triode_margin_keeps_its_absolute_band(margin, met):
    found = check_row(prediction(triode_margin_mv=margin), LIMITS.rows["triode_margin"], BANDS["triode_margin"])
    assert found.met is met


# the offset row is held on both sides, and 30 % of 7.7 % reaches 10.01 %
@pytest.mark.parametrize("changes, met", [({"offset_high_pct": 7.69}, True), ({"offset_high_pct": 7.70}, False),
                                          ({"offset_low_pct": -7.69}, True), ({"offset_low_pct": -7.70}, False)])
def test_offset_is_held_on_both_sides(changes, met):
    assert check_row(prediction(**changes), LIMITS.rows["offset"], BANDS["offset"]).met is met


def test_worst_condition_is_found_in_either_order():
    for first, second in ((250.0, 280.0), (280.0, 250.0)):
        found = prediction()
        found.figures["supply_ua"][3], found.figures["supply_ua"][40] = first, second
        worst = check_row(found, LIMITS.rows["supply_current"], BANDS["supply_current"])
        assert worst.value == 280.0
        assert worst.condition == found.conditions[3 if first > second else 40]


def test_relative_band_takes_the_size_of_the_figure():
    band = Band("offset", "relative", 0.3, "scatter")
    assert band.amount(-8.0) == pytest.approx(2.4)
    assert Band("triode_margin", "absolute", 10.0, "aim").amount(61.0) == 10.0


# choice

@pytest.mark.parametrize("areas", [(14000.0, 15000.0), (15000.0, 14000.0)])
def test_smaller_of_two_feasible_candidates_wins_in_either_order(areas):
    scores = [scored(area, Candidate(10.0, 6.0 + index, 2, 12.5, 9.0, 2, 4)) for index, area in enumerate(areas)]

    assert choose(scores, LIMITS).area == 14000.0


def test_smaller_candidate_that_misses_a_row_loses():
    small = scored(13000.0, triode_margin_mv=55.0)
    large = scored(15000.0, Candidate(10.0, 7.0, 2, 12.5, 9.0, 2, 4))

    assert choose([small, large], LIMITS) is large


@pytest.mark.parametrize("widths", [(6.0, 7.0), (7.0, 6.0)])
def test_equal_areas_go_to_the_larger_gate_area_in_either_order(widths):
    scores = [scored(14000.0, Candidate(10.0, width, 2, 12.5, 9.0, 2, 4)) for width in widths]

    assert choose(scores, LIMITS).candidate.triode_finger == 7.0


def test_no_feasible_candidate_names_the_row_that_blocks_every_one():
    scores = [scored(14000.0, supply_ua=310.0), scored(15000.0, Candidate(12.5, 6.0, 2, 12.5, 9.0, 2, 4),
                                                        supply_ua=305.0, triode_margin_mv=40.0)]

    with pytest.raises(SizingError) as caught:
        choose(scores, LIMITS)

    message = str(caught.value)
    assert str(LIMITS.path) in message
    assert "supply_current blocks every candidate" in message and "305" in message
    assert "triode_margin" not in message


def test_without_a_common_block_the_row_failing_most_is_named():
    scores = [scored(14000.0, supply_ua=310.0), scored(15000.0, linearity_pct=4.0),
              scored(16000.0, linearity_pct=3.5, offset_high_pct=9.0)]

    with pytest.raises(SizingError) as caught:
        choose(scores, LIMITS)

    message = str(caught.value)
    assert "linearity blocks 2 of them" in message and "closest: linearity_pct 3.5" in message
    assert "supply_current" not in message


# grid

@pytest.mark.parametrize("value, up, expected", [(6.3349, True, 6.34), (6.3349, False, 6.33), (6.34, True, 6.34),
                                                 (6.34, False, 6.34)])
def test_finger_widths_land_on_even_grid_steps(value, up, expected):
    found = search.on_grid(value, up=up)
    assert found == pytest.approx(expected)
    assert round(found / (2 * GRID)) == pytest.approx(found / (2 * GRID))


# output

def test_written_sizes_load_with_every_device_on_the_grid(tmp_path):
    candidate = Candidate(10.0, 5.98, 4, 12.5, 9.39, 4, 5)
    path = tmp_path / "sizes.toml"
    path.write_text(search.sizes_text(candidate))

    sizes = load(path)

    assert path.read_text().startswith("# Generated by `make sizes`")
    assert {(d.w, d.l, d.fingers, d.unit_w) for d in sizes.devices.values()} == {(23.92, 10.0, 4, 5.98),
                                                                                (37.56, 12.5, 4, 9.39)}
    assert len(sizes.string("divider_upper")) == len(sizes.string("divider_lower")) == 5


def test_committed_sizes_are_the_sizer_output_format():
    text = (ROOT / "design" / "sizes.toml").read_text()
    sizes = load(ROOT / "design" / "sizes.toml")
    m1, m5 = sizes.devices["M1"], sizes.devices["M5"]
    candidate = Candidate(m1.l, m1.unit_w, m1.fingers, m5.l, m5.unit_w, m5.fingers, len(sizes.string("divider_upper")))

    assert search.sizes_text(candidate) == text


def test_prediction_table_has_a_line_a_condition():
    text = search.prediction_csv(prediction())
    lines = text.splitlines()

    assert len(lines) == 64
    assert lines[0].startswith("corner,process,res,vdd_v,temp_c,supply_ua")
    assert lines[1].startswith("typical,tt,nominal,3,-40,")


# a copy of the project in which make builds the written sizes
COPIED = ("Makefile", "pyproject.toml", "dramul", "templates", "layout", "xschem", "design", "signoff")


@pytest.fixture
def project_copy(tmp_path, root):
    copy = tmp_path / "project"
    copy.mkdir()
    for name in COPIED:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, copy / name, copy_function=shutil.copy2,
                            ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    (copy / ".venv").symlink_to(root / ".venv")
    return copy


def test_written_sizes_build_through_make(project_copy):
    candidate = Candidate(10.0, 5.98, 4, 12.5, 9.39, 4, 4)
    (project_copy / "design" / "sizes.toml").write_text(search.sizes_text(candidate))
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    result = subprocess.run(["make", "--no-print-directory", "schematics", "gds"], cwd=project_copy,
                            env={**os.environ, "PYTHONPATH": str(project_copy)}, capture_output=True, text=True,
                            timeout=300)

    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (project_copy / "build" / "netlist" / "stacked_multiplier.spice").read_text()
    assert "L=10 W=23.92 nf=4" in netlist and "L=12.5 W=37.56 nf=4" in netlist
    assert (project_copy / "build" / "gds" / "stacked_multiplier.gds").stat().st_size > 0


# divider

def divider_model(current_ua, sigma):
    """A stand-in model whose strings carry current_ua / segments at every condition."""
    from types import SimpleNamespace
    counts = np.arange(1, 9)
    current = np.broadcast_to((current_ua * 1e-6 / counts)[None, None, :, None], (3, 3, 8, 3)).copy()
    kit = SimpleNamespace(path=Path("kit.npz"), divider_current=current, segment_sigma=sigma,
                          divider_corners=("nominal", "low", "high"), temperatures=(-40.0, 27.0, 125.0),
                          supplies=(3.0, 3.3, 5.0))
    return SimpleNamespace(kit=kit, conditions=LIMITS.conditions())


# 6 uA is 2 % of the 300 uA row: 24 uA a segment needs four segments, 24.1 uA five
@pytest.mark.parametrize("current, segments", [(24.0, 4), (24.1, 5)])
def test_divider_current_sets_the_segment_count(current, segments):
    assert search.divider_segments(divider_model(current, 0.001), LIMITS) == segments


# 3 sigma of vcm is 3 sqrt(2) sigma / (4 sqrt(n)) of VDD, within 0.5 % of VDD
@pytest.mark.parametrize("sigma, segments", [(0.004714, 1), (0.004715, 2)])
def test_vcm_budget_sets_the_segment_count(sigma, segments):
    assert search.divider_segments(divider_model(1.0, sigma), LIMITS) == segments


def test_divider_beyond_every_string_names_the_kit_file():
    with pytest.raises(SizingError, match="kit.npz"):
        search.divider_segments(divider_model(100.0, 0.001), LIMITS)


# the parallel reference: one search, a closest candidate where none keeps every row

REFERENCE = search.REFERENCE_TARGET
STACKED = search.SIZES_TARGET


def test_targets_name_their_cells_and_files():
    assert (STACKED.cell.name, STACKED.file("sizes.toml"), STACKED.gating) == ("stacked_multiplier", "sizes.toml", True)
    assert (REFERENCE.cell.name, REFERENCE.file("sizes.toml"), REFERENCE.gating) == ("parallel_reference",
                                                                                      "reference_sizes.toml", False)


def test_stacked_cell_without_a_feasible_candidate_still_fails():
    scores = [scored(14000.0, supply_ua=310.0), scored(15000.0, Candidate(12.5, 6.0, 2, 12.5, 9.0, 2, 4),
                                                        bandwidth_mhz=50.0)]

    with pytest.raises(SizingError, match="none of 2 candidates"):
        choose(scores, LIMITS, STACKED.gating)


def test_a_feasible_candidate_wins_for_the_reference_too():
    small = scored(13000.0, supply_ua=310.0)
    large = scored(15000.0, Candidate(10.0, 7.0, 2, 12.5, 9.0, 2, 4))

    assert choose([small, large], LIMITS, REFERENCE.gating) is large


# one row missed by 80 % of its limit against two rows missed by 1 %: the single miss wins
@pytest.mark.parametrize("flip", [False, True])
def test_reference_takes_the_candidate_missing_fewer_rows_in_either_order(flip):
    one = scored(16000.0, Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4), bandwidth_mhz=20.0)
    two = scored(14000.0, Candidate(10.0, 7.0, 2, 12.5, 9.0, 2, 4), supply_ua=297.0, linearity_pct=2.73)
    assert one.failed == ["bandwidth"] and two.failed == ["supply_current", "linearity"]
    scores = [two, one] if flip else [one, two]

    assert choose(scores, LIMITS, REFERENCE.gating) is one


# 303 uA with its band is 1 % past 300 uA, 306 uA 2 %: the smaller miss wins, whatever its area
@pytest.mark.parametrize("flip", [False, True])
def test_reference_takes_the_smaller_miss_of_one_row_in_either_order(flip):
    near = scored(16000.0, Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4), supply_ua=303.0 / 1.02)
    far = scored(14000.0, Candidate(10.0, 7.0, 2, 12.5, 9.0, 2, 4), supply_ua=306.0 / 1.02)
    scores = [far, near] if flip else [near, far]

    assert search.relative_miss(near.checks["supply_current"]) == pytest.approx(0.01)
    assert search.relative_miss(far.checks["supply_current"]) == pytest.approx(0.02)
    assert choose(scores, LIMITS, REFERENCE.gating) is near


def test_relative_miss_is_a_fraction_of_the_limit_on_either_side():
    low = check_row(prediction(offset_low_pct=-9.0), LIMITS.rows["offset"], BANDS["offset"])
    met = check_row(prediction(offset_low_pct=-7.0), LIMITS.rows["offset"], BANDS["offset"])
    # -9 % with its 30 % band is -11.7 %, 17 % of the 10 % limit past it
    assert search.relative_miss(low) == pytest.approx(0.17)
    assert search.relative_miss(met) == 0.0


@pytest.mark.parametrize("flip", [False, True])
def test_closest_on_a_row_is_the_greatest_slack_in_either_order(flip):
    near = scored(16000.0, Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4), offset_high_pct=8.0)
    far = scored(14000.0, Candidate(10.0, 7.0, 2, 12.5, 9.0, 2, 4), offset_high_pct=9.0)
    scores = [far, near] if flip else [near, far]

    assert search.closest_on_row(scores, "offset") is near


def test_reference_misses_are_printed_and_written():
    chosen = scored(16000.0, Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4), bandwidth_mhz=40.0)
    other = scored(14000.0, Candidate(10.0, 5.0, 2, 10.0, 6.0, 2, 4), bandwidth_mhz=80.0, supply_ua=320.0)

    lines = search.misses_lines([chosen, other], chosen)
    rows = list(csv.DictReader(io.StringIO(search.misses_csv([chosen, other], chosen))))

    assert len(lines) == 1 and lines[0].startswith("MISSES bandwidth: bandwidth_mhz 40 at typical 3 V -40 C, 4 with its "
                                                   "band against 10")
    assert "closest any candidate came is 80" in lines[0] and "misses supply_current, bandwidth" in lines[0]
    assert [(r["row"], r["value"], r["banded"], r["limit"], r["miss_pct_of_limit"]) for r in rows] == [
        ("bandwidth", "40", "4", "10", "60")]
    assert (rows[0]["closest_value"], rows[0]["closest_triode"], rows[0]["closest_misses"]) == (
        "80", "10/10 x2", "supply_current bandwidth")


def test_reference_sizes_name_their_target_and_misses(tmp_path):
    candidate = Candidate(17.5, 5.5, 2, 17.5, 6.94, 2, 4)
    path = tmp_path / "reference_sizes.toml"
    path.write_text(search.sizes_text(candidate, REFERENCE, ["bandwidth"]))

    sizes = load(path)
    head = path.read_text().splitlines()[:3]

    assert head[0].startswith("# Generated by `make reference-sizes` (dramul.search) from the device tables")
    assert "parallel reference of Fig. 1(a) in dramul/cell.py" in head[0]
    assert "miss the fewest by the least: bandwidth" in head[1] and "reference_misses.csv" in head[1]
    assert {(d.role, d.w, d.l) for d in sizes.devices.values()} == {("triode", 11.0, 17.5), ("follower", 13.88, 17.5)}
    assert "keep every binding row" in search.sizes_text(candidate, REFERENCE, [])


def committed_reference():
    path = ROOT / "design" / "reference_sizes.toml"
    sizes = load(path)
    m1, m5 = sizes.devices["M1"], sizes.devices["M5"]
    return path, sizes, Candidate(m1.l, m1.unit_w, m1.fingers, m5.l, m5.unit_w, m5.fingers,
                                  len(sizes.string("divider_upper")))


def test_committed_reference_sizes_load_in_the_sizer_output_format():
    path, sizes, candidate = committed_reference()
    text = path.read_text()
    missed = text.splitlines()[1].split("by the least: ")[1].split(".")[0].split(", ") \
        if "by the least" in text.splitlines()[1] else []

    assert {(d.name, d.role) for d in sizes.devices.values()} == {(d.name, d.role) for d in REFERENCE.cell.transistors}
    assert search.sizes_text(candidate, REFERENCE, missed) == text


def test_committed_reference_sizes_give_device_params(tmp_path):
    from dramul.cli import main
    path, sizes, _ = committed_reference()
    out = tmp_path / "devices_params.tcl"

    assert main(["--sizes", str(path), "device-params", "--out", str(out)]) == 0

    text = out.read_text()
    m1, m5 = sizes.devices["M1"], sizes.devices["M5"]
    assert f"triode_unit {{kind nfet w {search.format_um(m1.unit_w)} l {search.format_um(m1.l)}}}" in text
    assert f"follower_unit {{kind nfet w {search.format_um(m5.unit_w)} l {search.format_um(m5.l)}}}" in text


# the locating step where the scale rows conflict: supply caps the width at 0.5, offset needs more

def conflict(monkeypatch, offset_exponent):
    """least_scale on a stand-in prediction: supply 600 uA (612 with its band) against 300, offset 14 % with its
    band against 10, the supply growing as the width and the offset as width^offset_exponent."""
    from types import SimpleNamespace
    found = prediction(supply_ua=600.0, offset_high_pct=14.0 / 1.3)
    monkeypatch.setattr(search, "slacks", lambda *args: (None, found))
    model = SimpleNamespace(finger_widths=(5.0, 12.5))
    rows = {"supply_current": 1.0, "offset": offset_exponent}
    return lambda closest: search.least_scale(model, LIMITS, BANDS, rows, 15.0, 15.0, 1.2, 4, None, closest)


def test_conflicting_scale_rows_drop_the_pair_for_the_stacked_cell(monkeypatch):
    assert conflict(monkeypatch, -0.5)(False) == (None, "", False)


# at the cap (k = 300/612) the offset misses by (k / 1.96)^-0.5 - 1 = 100 %, at the least width (k = 1.96) the
# supply by 300 %: the cap; with an exponent of -3 the offset needs k = 1.119 and misses by 1,040 % at the cap,
# the supply by 128 % at the least width: the least width
@pytest.mark.parametrize("exponent, capped, row", [(-0.5, True, "supply_current"), (-3.0, False, "offset")])
def test_conflicting_scale_rows_keep_the_end_that_misses_less(monkeypatch, exponent, capped, row):
    scale, named, cap = conflict(monkeypatch, exponent)(True)
    cap_scale = 300 / 612
    least = (10 / 14) ** (1 / exponent)

    assert (cap, named) == (capped, row)
    assert scale == pytest.approx(cap_scale if capped else least)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_power_law_misses_take_the_largest_in_either_order(first, second):
    bounds = {"a": (first, 1.0), "b": (second, 1.0)}
    assert search.power_law_misses(bounds, 2.0, lambda bound: bound < 2.0) == (2, pytest.approx(3.0))


def test_capped_points_step_the_width_down():
    from types import SimpleNamespace
    model = SimpleNamespace(finger_widths=(5.0, 12.5))
    located = search.Located({}, [], "", 1.2, {}, {(10.0, 10.0, 2): (8.0, 9.0), (15.0, 15.0, 2): (8.0, 9.0)},
                             {(15.0, 15.0): "supply_current"})

    listed = search.candidates(model, located, 4)
    up = {c.triode_finger for c in listed if c.triode_length == 10.0}
    down = {c.triode_finger for c in listed if c.triode_length == 15.0}

    assert min(up) == 8.0 and max(up) == 8.8
    assert max(down) == 8.0 and min(down) == 7.2


# the ratio scan where no ratio keeps a row

def ratio_scan_with(monkeypatch, missing):
    """A stand-in scan: triode_margin closes the ratio above 1.5, and each named row misses by its amount at
    every ratio below 1.5 and by twice that above."""
    from types import SimpleNamespace

    def meets(model, limits, bands, rows, candidate, cell):
        found = {name: 1.0 for name in rows}
        high = candidate.ratio > 1.5
        found["triode_margin"] = -1.0 if high else 1.0
        for name, amount in missing.items():
            found[name] = -amount * (2 if high else 1)
        return all(value >= 0 for value in found.values()), found

    monkeypatch.setattr(search, "meets", meets)
    model = SimpleNamespace(finger_widths=(5.0, 12.5))
    rows = ["triode_margin", "follower_margin", "linearity", "bandwidth"]
    return lambda closest: search.ratio_scan(model, LIMITS, BANDS, rows, 15.0, 4, None, closest)


def test_a_row_that_no_ratio_keeps_stops_the_stacked_cell(monkeypatch):
    with pytest.raises(SizingError, match="keeps bandwidth"):
        ratio_scan_with(monkeypatch, {"bandwidth": 9.0})(False)


def test_a_row_that_no_ratio_keeps_is_left_out_for_the_reference(monkeypatch):
    bottom, top, bound, kept = ratio_scan_with(monkeypatch, {"bandwidth": 9.0})(True)

    assert kept == ["triode_margin", "follower_margin", "linearity"]
    assert bound == "triode_margin" and top < 1.5 < search.RATIOS[-1] and bottom == search.RATIOS[0]


# Below a ratio of 1 only linearity misses, above it only bandwidth. Bandwidth 9 MHz short of 10 MHz is the
# larger miss against linearity 0.1 % past 3 %, and 0.1 MHz the smaller against 2.9 %.
@pytest.mark.parametrize("linearity, bandwidth, kept_row", [(0.1, 9.0, "bandwidth"), (2.9, 0.1, "linearity")])
def test_the_ratio_missing_least_sets_the_rows_kept_in_either_order(monkeypatch, linearity, bandwidth, kept_row):
    from types import SimpleNamespace

    def meets(model, limits, bands, rows, candidate, cell):
        found = {name: 1.0 for name in rows}
        found["triode_margin"] = -1.0 if candidate.ratio > 1.5 else 1.0
        if candidate.ratio < 1.0:
            found["linearity"] = -linearity
        else:
            found["bandwidth"] = -bandwidth
        return all(value >= 0 for value in found.values()), found

    monkeypatch.setattr(search, "meets", meets)
    rows = ["triode_margin", "follower_margin", "linearity", "bandwidth"]
    bottom, top, _, kept = search.ratio_scan(SimpleNamespace(finger_widths=(5.0, 12.5)), LIMITS, BANDS, rows, 15.0, 4,
                                             None, True)

    assert kept_row in kept and ({"linearity", "bandwidth"} - {kept_row}).isdisjoint(kept)
    # the range is where the kept rows hold: below 1 where bandwidth is kept, from 1 to 1.5 where linearity is
    assert (top < 1.0) if kept_row == "bandwidth" else (bottom >= 1.0 and top < 1.5)


# the whole run with a stand-in model: the stacked cell fails and writes nothing, the reference writes its misses

@pytest.fixture
def stand_in_run(monkeypatch):
    from types import SimpleNamespace
    chosen = Candidate(17.5, 5.5, 2, 17.5, 6.94, 2, 4)
    other = Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4)
    misses = {chosen: {"bandwidth_mhz": 12.59}, other: {"bandwidth_mhz": 38.0, "supply_ua": 520.0}}
    monkeypatch.setattr(sizing, "load_model", lambda *args: SimpleNamespace(finger_widths=(5.0, 12.5)))
    monkeypatch.setattr(search, "divider_segments", lambda *args: 4)
    monkeypatch.setattr(search, "locate", lambda *args, **kwargs: search.Located(
        {"supply_current": 1.0, "offset": -0.5}, ["bandwidth"], "triode_margin", 1.27, {(17.5, 17.5): "offset"},
        {(17.5, 17.5, 2): (5.5, 6.94)}, {}, ["bandwidth"]))
    monkeypatch.setattr(search, "candidates", lambda *args: [chosen, other])
    monkeypatch.setattr(sizing, "predict", lambda model, candidate, cell: prediction(candidate, **misses[candidate]))

    def run(target, out):
        return search.run(out, ROOT / "signoff" / "stacked_multiplier.limits.toml", ROOT / "design" / "guard_bands.toml",
                          "tables", "kit.npz", 1, target)
    return run


def test_stand_in_run_fails_for_the_stacked_cell(stand_in_run, tmp_path):
    with pytest.raises(SizingError, match="bandwidth blocks every candidate"):
        stand_in_run(STACKED, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_stand_in_run_writes_the_reference_and_its_misses(stand_in_run, tmp_path):
    lines = stand_in_run(REFERENCE, tmp_path)

    assert sorted(path.name for path in tmp_path.iterdir()) == ["reference_candidates.csv", "reference_misses.csv",
                                                                "reference_prediction.csv", "reference_sizes.toml"]
    assert any(line.startswith("MISSES bandwidth: bandwidth_mhz 12.59") for line in lines)
    assert load(tmp_path / "reference_sizes.toml").devices["M1"].l == 17.5
    assert "bandwidth,bandwidth_mhz,12.59" in (tmp_path / "reference_misses.csv").read_text()


@pytest.mark.parametrize("flip", [False, True])
def test_closest_on_a_row_of_equal_slacks_is_the_first_in_order_in_either_order(flip):
    small = scored(14000.0, Candidate(10.0, 6.0, 2, 12.5, 9.0, 2, 4), bandwidth_mhz=20.0)
    large = scored(16000.0, Candidate(10.0, 7.0, 2, 12.5, 9.0, 2, 4), bandwidth_mhz=20.0)
    scores = [large, small] if flip else [small, large]

    assert search.closest_on_row(scores, "bandwidth") is small
