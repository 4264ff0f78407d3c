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
