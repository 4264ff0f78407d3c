from pathlib import Path

import pytest

from dramul import sizing, verify
from dramul.verify import Compared, VerifyError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = sizing.load_limits(ROOT / "signoff" / "stacked_multiplier.limits.toml")
BANDS = sizing.load_bands(ROOT / "design" / "guard_bands.toml")
TYPICAL = ("typical", 3.0, -40.0)
SLOW = ("slow", 5.0, 125.0)


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read_by_row_and_condition(tmp_path):
    path = values_file(tmp_path, ["supply_current,typical temp=-40 vdd=3.0,43.3,uA,schematic",
                                  "offset,slow temp=125 vdd=5.0,1.5,%,schematic",
                                  "offset,slow temp=125 vdd=5.0,-2.5,%,schematic"])

    values = verify.read_values(path)

    assert values["supply_current"][TYPICAL] == [43.3]
    assert values["offset"][SLOW] == [1.5, -2.5]


@pytest.mark.parametrize("line, named", [("supply_current,typical temp=-40 vdd=3.0,lots,uA,schematic", "line 2"),
                                         ("supply_current,typical at 3 V,43.3,uA,schematic", "typical at 3 V"),
                                         ("supply_current,typical temp=-40 vdd=3.0,nan,uA,schematic", "not finite")])
def test_garbled_values_name_the_file(tmp_path, line, named):
    path = values_file(tmp_path, [line])
    with pytest.raises(VerifyError) as caught:
        verify.read_values(path)
    assert str(path) in str(caught.value) and named in str(caught.value)


def test_missing_values_name_the_file(tmp_path):
    with pytest.raises(VerifyError) as caught:
        verify.read_values(tmp_path / "values.csv")
    assert str(tmp_path / "values.csv") in str(caught.value)


def test_printed_figures_are_read_from_each_run(tmp_path):
    run = tmp_path / "spec" / "transfer" / "typical_temp_-40_vdd_3.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("supply_ua = 43.3\nkm_ua_per_v2 = 236.5\n")

    assert verify.read_printed(tmp_path, "transfer", "km_ua_per_v2") == {TYPICAL: [236.5]}
    with pytest.raises(VerifyError, match="no run printed gain"):
        verify.read_printed(tmp_path, "transfer", "gain")


def prediction(**figures):
    row = {"supply_ua": 270.0, "triode_margin_mv": 62.0, "offset_low_pct": -7.5, "offset_high_pct": 7.5,
           "offset_sigma_pct": 2.5, "km_ua_per_v2": 236.0, "linearity_pct": 1.7}
    row.update(figures)
    return {TYPICAL: dict(row), SLOW: dict(row)}


# 2 % of 270 uA is 5.4 uA: 275.3 uA stays inside the band, 275.5 uA grows it
@pytest.mark.parametrize("simulated, grows", [(275.3, False), (275.5, True)])
def test_supply_band_grows_only_past_its_band(simulated, grows):
    compared = verify.compare(LIMITS, prediction(), {"supply_current": {TYPICAL: [250.0], SLOW: [simulated]}})

    grown = verify.grown_bands(BANDS, compared, 1, "round1")

    assert ("supply_current" in grown) is grows
    if grows:
        band = grown["supply_current"]
        assert band.value == pytest.approx(0.03)
        assert "round 1 (round1)" in band.history[-1] and "slow 5 V 125 C" in band.history[-1]


def test_margin_band_grows_where_the_schematic_reads_lower():
    compared = verify.compare(LIMITS, prediction(), {"triode_margin": {TYPICAL: [50.0], SLOW: [70.0]}})

    grown = verify.grown_bands(BANDS, compared, 2, "round2")

    # 12 mV worse than predicted, grown to 1.25 times that
    assert grown["triode_margin"].value == pytest.approx(15.0)


@pytest.mark.parametrize("order", [(50.0, 70.0), (70.0, 50.0)])
def test_worst_schematic_figure_is_found_in_either_order(order):
    entry = Compared("triode_margin", "triode_margin_mv", "low", [(TYPICAL, 62.0, order[0]), (SLOW, 62.0, order[1])])
    assert entry.worst(2)[2] == 50.0
    assert entry.optimism()[0] == pytest.approx(12.0)


# signoff writes the two ends of mean +/- 3 sigma a condition, in either order
@pytest.mark.parametrize("ends", ([-5.0, 7.0], [7.0, -5.0]))
def test_offset_ends_give_mean_and_sigma(ends):
    stats = verify.offset_samples({SLOW: ends})
    assert stats[SLOW] == pytest.approx((1.0, 2.0, -5.0, 7.0))


@pytest.mark.parametrize("ends", ([1.0], [-2.0, 0.0, 2.0]))
def test_offset_needs_exactly_two_ends(ends):
    with pytest.raises(VerifyError, match=f"{len(ends)} values"):
        verify.offset_samples({SLOW: ends})


def test_written_bands_load_with_their_history(tmp_path):
    grown = {**BANDS, "offset": sizing.Band("offset", "relative", 0.45, BANDS["offset"].reason,
                                            ("round 1 (round1): offset_high_pct 9.1 ...",))}
    path = tmp_path / "guard_bands.toml"
    path.write_text(verify.bands_text(grown))

    loaded = sizing.load_bands(path)

    assert loaded["offset"].value == 0.45 and loaded["offset"].history == ("round 1 (round1): offset_high_pct 9.1 ...",)
    assert loaded["supply_current"] == BANDS["supply_current"]


def test_committed_bands_are_written_as_verify_writes_them():
    assert verify.bands_text(BANDS) == (ROOT / "design" / "guard_bands.toml").read_text()


# two lines of the spec/values.csv that `signoff sim offset --schematic --samples 40` left, with its table's
# worst figure of -7.8381 % at this condition
def test_offset_ends_of_a_signoff_run():
    values = verify.read_values(Path(__file__).parent / "fixtures" / "offset_values.csv")
    mean, sigma, low, high = verify.offset_samples(values["offset"])[("slow_nmos_fast_pmos", 5.0, 125.0)]
    assert low == pytest.approx(-7.8381, abs=1e-4) and high == pytest.approx(7.2499, abs=1e-4)
    assert sigma == pytest.approx(2.5147, abs=1e-4)
