from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dramul import spice, study
from dramul.cell import DIFFERENTIAL, REFERENCE, STACKED
from dramul.study import EDGE, GRID, Condition, StudyError

SIZES = study.load_sizes(Path(__file__).parent / "cases" / "sizes_first_cut.toml")


def sweep():
    # vx is the inner sweep, so x runs fastest
    y, x = np.meshgrid(GRID, GRID, indexing="ij")
    return x.ravel(), y.ravel()


def transfer_vectors(iout):
    x, y = sweep()
    return {"v(x)": x, "v(y)": y, "i(vz)": iout(x, y), "i(vdd)": -(100e-6 + 1e-6 * (x + y))}


def region_vectors(low=()):
    """Triode margins of 200 mV and follower margins of 700 mV, except (unit, x, y, margin) in low."""
    x, y = sweep()
    vectors = {"v(x)": x, "v(y)": y}
    for unit, transistor, *_ in study.instances(SIZES):
        margin = np.full(x.size, 0.2 if transistor.role == "triode" else 0.7)
        for name, at_x, at_y, value in low:
            if name == unit:
                margin[np.isclose(x, at_x) & np.isclose(y, at_y)] = value
        quantities = ({"vgs": 1.0, "vth": 0.5, "vds": 0.5 - margin, "vdsat": 0.3} if transistor.role == "triode"
                      else {"vgs": 1.0, "vth": 0.5, "vds": 0.3 + margin, "vdsat": 0.3})
        for quantity, value in quantities.items():
            vectors[f"v({study.probe(unit, quantity)})"] = np.broadcast_to(value, x.shape).astype(float)
    return vectors


def test_transfer_figures_match_a_hand_calculation():
    # Iout = K x y + c with K = 200 uA/V2 and c = 45 nA, so FS = 4.5 uA and c is 1 % of it
    figures = study.transfer(transfer_vectors(lambda x, y: 200e-6 * x * y + 45e-9), "hand")

    assert figures["km_ua_per_v2"] == pytest.approx(200.0)
    assert figures["full_scale_ua"] == pytest.approx(4.5)
    assert figures["offset_pct"] == pytest.approx(1.0)
    assert figures["linearity_pct"] == pytest.approx(1.0)
    assert figures["iout_zero_na"] == pytest.approx(45.0)
    assert figures["supply_ua"] == pytest.approx(100.3)


def test_negative_km_fails():
    with pytest.raises(StudyError, match="Km"):
        study.transfer(transfer_vectors(lambda x, y: -200e-6 * x * y), "negative")


def test_short_sweep_fails():
    vectors = {name: values[:-13] for name, values in transfer_vectors(lambda x, y: x * y).items()}
    with pytest.raises(StudyError, match="13x13 grid"):
        study.transfer(vectors, "short")


def test_missing_vector_names_it():
    vectors = transfer_vectors(lambda x, y: x * y)
    del vectors["i(vdd)"]
    with pytest.raises(StudyError, match=r"vector i\(vdd\) is missing"):
        study.transfer(vectors, "missing")


@pytest.mark.parametrize("first, second", [(0.10, 0.12), (0.12, 0.10)])
def test_least_triode_margin_is_found_in_either_order(first, second):
    vectors = region_vectors([("M3", EDGE, -EDGE, first), ("M2", -EDGE, EDGE, second)])

    margins = study.region(vectors, SIZES, None, "order")

    assert margins["triode_margin_mv"] == pytest.approx(100.0)
    assert margins["triode_worst"] == (("M3", EDGE, -EDGE) if first < second else ("M2", -EDGE, EDGE))
    assert margins["follower_margin_mv"] == pytest.approx(700.0)


@pytest.mark.parametrize("first, second", [(0.05, 0.06), (0.06, 0.05)])
def test_least_follower_margin_is_found_in_either_order(first, second):
    vectors = region_vectors([("M8", EDGE, EDGE, first), ("M5", -EDGE, -EDGE, second)])

    margins = study.region(vectors, SIZES, None, "order")

    assert margins["follower_margin_mv"] == pytest.approx(50.0)
    assert margins["follower_worst"][0] == ("M8" if first < second else "M5")


@pytest.mark.parametrize("noise", [1e-9, -1e-9])
def test_tie_goes_to_the_first_device_by_name(noise):
    vectors = region_vectors([("M4", -EDGE, -EDGE, 0.1 + noise), ("M1", -EDGE, EDGE, 0.1)])
    assert study.region(vectors, SIZES, None, "tie")["triode_worst"] == ("M1", -EDGE, EDGE)


def test_missing_probe_fails():
    vectors = region_vectors()
    del vectors[f"v({study.probe('M6', 'vdsat')})"]
    with pytest.raises(StudyError, match="vdsat"):
        study.region(vectors, SIZES, None, "probe")


def test_netlist_writes_every_device_at_its_size():
    lines = study.netlist(SIZES).splitlines()

    assert len(lines) == 8
    assert "XM1 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 L=17.5 W=17.5 nf=2" in lines
    assert "XM6 z yp_lo n2 n2 sky130_fd_pr__nfet_g5v0d10v5 L=15.75 W=17.5 nf=2" in lines


def test_units_split_a_device():
    lines = study.netlist(SIZES, units={"M1": ("M1a", "M1b")}).splitlines()

    assert "XM1a n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 L=17.5 W=8.75 nf=1" in lines
    assert len(lines) == 9


def test_units_that_do_not_divide_the_fingers_fail():
    with pytest.raises(StudyError, match="M1"):
        study.netlist(SIZES, units={"M1": ("M1a", "M1b", "M1c")})


def test_resized_and_scaled_keep_the_rest():
    early = study.resized(SIZES, triode=(10, 10), follower=(10, 5, 1))
    assert (early.devices["M2"].w, early.devices["M2"].l, early.devices["M2"].fingers) == (10, 10, 2)
    assert (early.devices["M7"].w, early.devices["M7"].l, early.devices["M7"].fingers) == (10, 5, 1)
    assert study.role_size(study.scaled(early, 1.75), "triode") == (17.5, 17.5, 2)
    assert early.resistors == SIZES.resistors


def test_devices_of_unequal_size_have_no_role_size():
    devices = {**SIZES.devices, "M1": replace(SIZES.devices["M1"], w=20.0)}
    uneven = replace(SIZES, devices=devices)
    with pytest.raises(StudyError, match="triode"):
        study.role_size(uneven, "triode")


def test_divider_is_its_squares_at_the_sheet_resistance():
    # eight segments of 50 um by 0.69 um at 2 kohm a square
    assert study.divider_ohms(SIZES) == pytest.approx(8 * 50 / 0.69 * 2000)


def test_spread_of_four_samples():
    spread = study.spread([1.0, 2.0, 3.0, 4.0])
    assert spread["mean"] == pytest.approx(2.5)
    assert spread["sigma"] == pytest.approx((5 / 3) ** 0.5)
    assert spread["high"] == pytest.approx(2.5 + 3 * (5 / 3) ** 0.5)


def test_one_sample_gives_no_spread():
    with pytest.raises(StudyError, match="no sigma"):
        study.spread([1.0])


def test_grid_margins_match_an_operating_point(tmp_path):
    grid = study.Grid(Condition("tt", study.HIGH_VDD, study.ROOM), SIZES)
    run = study.grid_run("grid", grid)
    sweep_line = next(line for line in run.deck.splitlines() if line.startswith("dc vx"))
    point = run.deck.replace("Vx x 0 dc 0", f"Vx x 0 dc {-EDGE:g}").replace("Vy y 0 dc 0", f"Vy y 0 dc {EDGE:g}")
    lone = spice.Run("op", point.replace(sweep_line, "op"), run.vectors)

    vectors = study.run(tmp_path, [run, lone])
    margins = study.region(vectors["grid"], SIZES, None, "grid")
    m1 = {q: vectors["op"][f"v({study.probe('M1', q)})"][0] for q in study.PROBES}

    assert margins["triode_worst"] == ("M1", -EDGE, EDGE)
    assert margins["triode_margin_mv"] == pytest.approx(1e3 * (m1["vgs"] - m1["vth"] - m1["vds"]), abs=0.01)


# the differential block's grid

BLOCK_SIZES = study.load_sizes(Path(__file__).parent.parent / "design" / "differential_sizes.toml", DIFFERENTIAL)


def block_vectors(zp, zn):
    x, y = sweep()
    return {"v(x)": x, "v(y)": y, "i(vzp)": zp(x, y), "i(vzn)": zn(x, y), "i(vdd)": -(200e-6 + 0 * x)}


def test_block_transfer_takes_id_as_zp_less_zn():
    # I(zp) = 100 uA/V2 x y + 30 nA and I(zn) = -100 uA/V2 x y - 15 nA, so Kd = 200 uA/V2 and Id(0, 0) = 45 nA
    figures = study.transfer(block_vectors(lambda x, y: 100e-6 * x * y + 30e-9, lambda x, y: -100e-6 * x * y - 15e-9),
                             "hand", DIFFERENTIAL)

    assert figures["km_ua_per_v2"] == pytest.approx(200.0)
    assert figures["full_scale_ua"] == pytest.approx(4.5)
    assert figures["iout_zero_na"] == pytest.approx(45.0)
    assert figures["offset_pct"] == pytest.approx(1.0)
    assert (figures["zp_k_ua_per_v2"], figures["zn_k_ua_per_v2"]) == pytest.approx((100.0, -100.0))
    assert (figures["zp_zero_na"], figures["zn_zero_na"]) == pytest.approx((30.0, -15.0))


def test_block_with_its_outputs_swapped_fails():
    with pytest.raises(StudyError, match="Km"):
        study.transfer(block_vectors(lambda x, y: -100e-6 * x * y, lambda x, y: 100e-6 * x * y), "swapped",
                       DIFFERENTIAL)


def test_block_without_its_second_output_fails():
    vectors = block_vectors(lambda x, y: x * y, lambda x, y: -x * y)
    del vectors["i(vzn)"]
    with pytest.raises(StudyError, match=r"vector i\(vzn\) is missing"):
        study.transfer(vectors, "missing", DIFFERENTIAL)


def test_a_cell_fed_from_vdd_has_no_grid():
    with pytest.raises(StudyError, match="parallel_reference"):
        study.grid_vectors(REFERENCE)


def test_block_circuit_holds_both_outputs_and_every_input_copy():
    text = study.circuit(BLOCK_SIZES, 5.0, cell=DIFFERENTIAL)
    lines = text.splitlines()

    assert "Vzp zp 0 dc 2.5" in lines and "Vzn zn 0 dc 2.5" in lines and "Vz z 0 dc 2.5" not in lines
    assert "Bxn_hi_r xn_hi_r 0 v=v(zn)+v(vcm)-v(x)" in lines
    assert "Bxp_lo xp_lo 0 v=v(vcm)+v(x)" in lines
    assert sum(line.startswith("B") for line in lines) == 12
    assert sum(line.startswith("XM") for line in lines) == 16
    assert any(line.startswith("XM1R n1r xn_hi_r zn zn ") for line in lines)


def test_stacked_circuit_is_unchanged_by_the_cell_argument():
    assert study.circuit(SIZES, 5.0) == study.circuit(SIZES, 5.0, cell=STACKED)
    assert study.grid_vectors(STACKED) == ("v(x)", "v(y)", "i(vz)", "i(vdd)")


def stack_sizes(tag):
    """The stacked cell at the sizes of one of the block's stacks."""
    devices = {name[:-1]: replace(device, name=name[:-1]) for name, device in BLOCK_SIZES.devices.items()
               if name.endswith(tag)}
    return replace(BLOCK_SIZES, devices=devices)


# Second simulation of the block's grid: the reversed stack is the forward one with x negated, so
# Id(x, y) = Iout(x, y) - Iout(-x, y) of one stack simulated alone.
def test_block_grid_is_one_stack_less_its_x_negated_copy(tmp_path):
    condition = Condition("tt", 3.3, study.ROOM)
    plan = {"block": study.Grid(condition, BLOCK_SIZES, cell=DIFFERENTIAL),
            "stack": study.Grid(condition, stack_sizes("F"))}

    vectors = study.run(tmp_path, [study.grid_run(name, grid) for name, grid in plan.items()])

    x, y = vectors["block"]["v(x)"], vectors["block"]["v(y)"]
    point = int(np.flatnonzero(np.isclose(x, 0.1) & np.isclose(y, 0.05))[0])
    mirror = int(np.flatnonzero(np.isclose(x, -0.1) & np.isclose(y, 0.05))[0])
    block_id = vectors["block"]["i(vzp)"][point] - vectors["block"]["i(vzn)"][point]
    alone = vectors["stack"]["i(vz)"][point] - vectors["stack"]["i(vz)"][mirror]
    assert alone > 0
    assert block_id == pytest.approx(alone, rel=1e-3)
