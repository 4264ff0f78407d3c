import sys
from pathlib import Path

import numpy as np
import pytest

from dramul import sizing, spice, study, tables
from dramul.sizing import Candidate, Condition, Model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "temperature_compensation"))

import model  # noqa: E402
import schemes  # noqa: E402

CASES = Path(__file__).parent / "cases"

# the test tables hold two lengths and two finger widths at tt, cold and hot, at 3.3 V
LENGTHS = (10.0, 12.5)
WIDTHS = (5.0, 7.0)
TEMPERATURES = (-40.0, 125.0)
VDD = 3.3
CHOSEN = Candidate(10.0, 5.98, 2, 12.5, 6.5, 2, 4)


@pytest.fixture(scope="module")
def hot_and_cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    paths = tables.build(folder, processes=("tt",), temperatures=TEMPERATURES, lengths=LENGTHS,
                         finger_widths=WIDTHS, workers=2)
    loaded = [tables.load(path, "tt", temperature) for path, temperature in zip(paths, TEMPERATURES)]
    data = {field: np.stack([table.data[field] for table in loaded]) for field in sizing.FIELDS}
    conditions = [Condition("typical", "tt", None, VDD, temperature) for temperature in TEMPERATURES]
    first = loaded[0]
    return Model(conditions, [("tt", t) for t in TEMPERATURES], np.arange(2), first.lengths, first.finger_widths,
                 first.vgs, data, None)


def chosen_sizes(folder):
    return schemes.sizes_file(CHOSEN, Path(folder) / "sizes.toml")


# second simulations: one branch, one device, the whole cell

def branch_deck(temperature, y, follower_shift=0.0):
    """The lower branch (M2 under M6) at x = 0, its follower gate y plus a shift above vcm."""
    vcm = VDD / 2
    lines = [f"branch at tt {temperature:g} C, y = {y} V", spice.model_header("tt", temperature).rstrip(),
             f"Vx g 0 {vcm}", f"Vy gy 0 {vcm + y + follower_shift}", f"Vd d 0 {vcm}"]
    lines += [f"Xt{i} n g 0 0 {spice.DEVICE} L={CHOSEN.triode_length:g} W={CHOSEN.triode_finger:g} nf=1"
              for i in range(CHOSEN.triode_fingers)]
    lines += [f"Xf{i} d gy n n {spice.DEVICE} L={CHOSEN.follower_length:g} W={CHOSEN.follower_finger:g} nf=1"
              for i in range(CHOSEN.follower_fingers)]
    lines += [".save v(n)", ".op", ".end"]
    return "\n".join(lines) + "\n"


def node(folder, temperature, y, follower_shift=0.0):
    deck = branch_deck(temperature, y, follower_shift)
    return float(spice.run(deck, ("v(n)",), folder)["v(n)"][0])


def device_current(folder, temperature, vgs, vds, width, fingers, length):
    lines = [f"one device at tt {temperature:g} C", spice.model_header("tt", temperature).rstrip(),
             f"Vg g 0 {vgs}", f"Vd d 0 {vds}",
             *(f"Xd{i} d g 0 0 {spice.DEVICE} L={length:g} W={width:g} nf=1" for i in range(fingers)),
             ".save i(vd)", ".op", ".end"]
    return -float(spice.run("\n".join(lines) + "\n", ("i(vd)",), folder)["i(vd)"][0])


def cell_km(folder, sizes, temperature, follower_shift):
    """Km of the whole cell from a 13x13 grid, every y copy raised by the shift."""
    body = study.circuit(sizes, VDD)
    for copy in ("Byphi yp_hi 0 v=v(z)+v(vcm)+v(y)", "Bynhi yn_hi 0 v=v(z)+v(vcm)-v(y)",
                 "Byplo yp_lo 0 v=v(vcm)+v(y)", "Bynlo yn_lo 0 v=v(vcm)-v(y)"):
        assert copy in body
        body = body.replace(copy, f"{copy}+{follower_shift:g}")
    sweep = f"dc vx -0.15 0.15 0.025 vy -0.15 0.15 0.025"
    saved = study.grid_vectors(study.STACKED)
    deck = study.deck("km", spice.model_header("tt", temperature), body, saved, [sweep])
    vectors = spice.run(deck, saved, folder)
    return study.transfer(vectors, str(folder))["km_ua_per_v2"] * 1e-6


# A, Kn, Km and the predicted ratio against them

def test_follower_gain_matches_the_branch_simulated_either_side_of_zero(hot_and_cold, tmp_path):
    found = model.factors(hot_and_cold, CHOSEN)
    for index, temperature in enumerate(TEMPERATURES):
        high = node(tmp_path / f"up_{index}", temperature, 0.025)
        low = node(tmp_path / f"down_{index}", temperature, -0.025)
        assert found["a"][index] == pytest.approx((high - low) / 0.05, rel=0.01)


def test_triode_kn_matches_a_simulated_gm_over_vds(hot_and_cold, tmp_path):
    found = model.factors(hot_and_cold, CHOSEN)
    for index, temperature in enumerate(TEMPERATURES):
        drain = node(tmp_path / f"node_{index}", temperature, 0.0)
        currents = [device_current(tmp_path / f"gate_{index}_{step}", temperature, VDD / 2 + step, drain,
                                   CHOSEN.triode_finger, CHOSEN.triode_fingers, CHOSEN.triode_length)
                    for step in (-0.005, 0.005)]
        kn = (currents[1] - currents[0]) / 0.01 / drain
        assert found["vds"][index] == pytest.approx(drain, abs=0.002)
        assert found["kn"][index] == pytest.approx(kn, rel=0.02)


def test_kn_falls_with_heat_and_a_holds(hot_and_cold):
    found = model.factors(hot_and_cold, CHOSEN)
    assert 2.2 < found["kn"][0] / found["kn"][1] < 3.0
    assert found["a"][0] / found["a"][1] == pytest.approx(1.0, abs=0.05)
    # c = Km / (4 Kn A) holds its value over temperature
    assert found["c"][0] / found["c"][1] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("shifts", [(0, 0), (-2, 6)], ids=["unshifted", "shifted"])
def test_predicted_ratio_matches_the_cell_simulated_hot_and_cold(hot_and_cold, tmp_path, shifts):
    sizes = chosen_sizes(tmp_path)
    found = model.factors(hot_and_cold, CHOSEN, shift=np.array(shifts))
    predicted = model.temperature_ratios(hot_and_cold.conditions, found["km"], TEMPERATURES, falling=False)

    simulated = [cell_km(tmp_path / f"cell_{i}", sizes, t, hot_and_cold.step * s)
                 for i, (t, s) in enumerate(zip(TEMPERATURES, shifts))]

    assert found["km"] == pytest.approx(simulated, rel=0.02)
    assert predicted[("typical", VDD)] == pytest.approx(max(simulated) / min(simulated), rel=0.02)


def test_shift_raises_the_gain_at_heat(hot_and_cold):
    flat = model.factors(hot_and_cold, CHOSEN)
    raised = model.factors(hot_and_cold, CHOSEN, shift=np.array([0, 6]))
    assert raised["km"][0] == flat["km"][0]
    assert raised["a"][1] > 1.1 * flat["a"][1]
    assert raised["km"][0] / raised["km"][1] < 0.85 * flat["km"][0] / flat["km"][1]


def test_load_conductance_matches_a_simulated_load(hot_and_cold, tmp_path):
    conductance = model.load_conductance(hot_and_cold, CHOSEN)
    devices = model.LOAD_DEVICES * CHOSEN.triode_fingers
    for index, temperature in enumerate(TEMPERATURES):
        currents = [device_current(tmp_path / f"load_{index}_{step}", temperature, VDD / 2, step,
                                   CHOSEN.triode_finger, devices, CHOSEN.triode_length) for step in (-0.005, 0.005)]
        assert conductance[index] == pytest.approx((currents[1] - currents[0]) / 0.01, rel=0.02)


def test_load_gain_is_km_over_the_load(hot_and_cold):
    gain = model.load_gain(hot_and_cold, CHOSEN)
    by_hand = model.factors(hot_and_cold, CHOSEN)["km"] / model.load_conductance(hot_and_cold, CHOSEN)
    assert gain == pytest.approx(by_hand)
    # the mobility cancels, so the gain moves far less than Km
    found = model.factors(hot_and_cold, CHOSEN)
    assert gain[0] / gain[1] < 0.6 * found["km"][0] / found["km"][1]


# ratios and picks

def conditions(*temperatures, corner="typical", vdd=VDD):
    return [Condition(corner, "tt", None, vdd, t) for t in temperatures]


def test_ratio_is_coldest_over_hottest_or_largest_over_least():
    points = conditions(-40.0, 27.0, 125.0)
    values = np.array([2.0, 3.0, 1.0])
    assert model.temperature_ratios(points, values, (-40.0, 27.0, 125.0))[("typical", VDD)] == 2.0
    assert model.temperature_ratios(points, values, (-40.0, 27.0, 125.0), falling=False)[("typical", VDD)] == 3.0


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_ratio_of_a_value_that_is_not_positive_fails(bad):
    with pytest.raises(model.ModelError, match="finite and positive"):
        model.temperature_ratios(conditions(-40.0, 125.0), np.array([1.0, bad]), (-40.0, 125.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_ratio_in_either_order(order):
    ratios = dict(list({("slow", 3.0): 1.49, ("fast", 5.0): 1.51}.items())[::order])
    assert model.worst(ratios) == (1.51, ("fast", 5.0))


def test_room_shift_lies_on_the_line_from_cold_to_hot():
    assert model.room_shift(-4, 13, (-40.0, 27.0, 125.0)) == 3
    assert model.room_shift(13, -4, (-40.0, 27.0, 125.0)) == 6


def sized(worst, missed):
    return model.Sized(CHOSEN, 1.0, worst, ("typical", VDD), missed)


@pytest.mark.parametrize("order", [1, -1])
def test_least_ratio_takes_the_least_that_keeps_every_row(order):
    sweep = [sized(2.6, []), sized(2.5, ["offset"]), sized(2.55, [])][::order]
    assert model.least_ratio(sweep).worst == 2.55


def test_least_ratio_of_a_sweep_that_keeps_nothing_fails():
    with pytest.raises(model.ModelError, match="keeps every row"):
        model.least_ratio([sized(2.5, ["offset"])])


# bench decks of the schemes

def lines_of(name):
    return (CASES / name).read_text().splitlines()


def test_shifted_deck_raises_every_y_copy_from_the_temperature():
    shift = schemes.Shift((-40.0, 27.0, 125.0), {3.0: (-0.2, 0.0, 0.1), 5.0: (-0.3, 0.0, 0.35)})
    lines = schemes.shifted(lines_of("tempco_deck.spice"), shift)
    copies = [line for line in lines if line.startswith("By")]
    assert len(copies) == 4
    assert all(line.endswith("+pwl(temper, -40, ycm_shift_0, 27, ycm_shift_1, 125, ycm_shift_2)")
               for line in copies)
    assert ".param ycm_shift_0 = {vdd < 4 ? -0.2 : (-0.3)}" in lines
    assert ".param ycm_shift_2 = {vdd < 4 ? 0.1 : (0.35)}" in lines
    assert not any(line.startswith("Bx") and "temper" in line for line in lines)


def test_shifted_deck_without_its_y_copies_fails():
    lines = [line for line in lines_of("tempco_deck.spice") if not line.startswith("Byn_lo")]
    with pytest.raises(schemes.SchemeError, match="3 y copies"):
        schemes.shifted(lines, schemes.Shift((27.0,), {3.3: (0.0,)}))


def test_ternary_picks_the_supply_nearest_below_each_midpoint():
    expression = schemes.ternary({3.0: 1.0, 3.3: 2.0, 5.0: 3.0})
    assert expression == "{vdd < 3.15 ? 1 : (vdd < 4.15 ? 2 : (3))}"


def test_ratiometric_deck_holds_the_reference_and_senses_the_output():
    lines = schemes.ratiometric(lines_of("tempco_deck.spice"))
    assert "xdut vdd 0 z vcm zref xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo ratiometric_multiplier" in lines
    assert "Vzref zref 0 {vdd/2}" in lines
    assert "Gsense 0 zsense z zref 1" in lines and "Vz zsense 0 0" in lines
    assert not any(line.lower().startswith(".subckt stacked_multiplier") for line in lines)


def test_ratiometric_deck_without_its_output_source_fails():
    lines = [line for line in lines_of("tempco_deck.spice") if not line.startswith("Vz ")]
    with pytest.raises(schemes.SchemeError, match="0 output sources"):
        schemes.ratiometric(lines)


def test_ratiometric_rows_are_the_committed_file():
    assert schemes.ratiometric_rows() == schemes.RATIOMETRIC_ROWS.read_text()
