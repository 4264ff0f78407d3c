import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dramul import placement, sizing, spice, tables
from dramul.cell import REFERENCE, STACKED, TRANSISTORS
from dramul.sizes import load
from dramul.sizing import Candidate, Condition, Model, SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "stacked_multiplier.limits.toml"
BANDS = ROOT / "design" / "guard_bands.toml"

# a triode of two 5.98 um fingers at L = 10 um under a follower of two 6.5 um fingers at L = 12.5 um
TRIODE = (10.0, 5.98, 2)
FOLLOWER = (12.5, 6.5, 2)
LENGTHS = (10.0, 12.5)
WIDTHS = (5.0, 7.0)


def small_model(folder, process, temperature, vdd):
    """A model of one condition on tables swept here, without the kit figures."""
    paths = tables.build(folder, processes=(process,), temperatures=(temperature,), lengths=LENGTHS,
                         finger_widths=WIDTHS, workers=1)
    table = tables.load(paths[0], process, temperature)
    data = {field: table.data[field][np.newaxis] for field in sizing.FIELDS}
    condition = Condition("check", process, None, vdd, float(temperature))
    return Model([condition], [(process, float(temperature))], np.array([0]), table.lengths, table.finger_widths,
                 table.vgs, data, None)


@pytest.fixture(scope="module")
def fs_cold(tmp_path_factory):
    return small_model(tmp_path_factory.mktemp("fs"), "fs", -40, 3.0)


@pytest.fixture(scope="module")
def tt_room(tmp_path_factory):
    return small_model(tmp_path_factory.mktemp("tt"), "tt", 27, 3.3)


def devices(model):
    return sizing.unit(model, *TRIODE), sizing.unit(model, *FOLLOWER)


# the branch solve against a direct operating point (second simulation)

def branch_deck(process, temperature, vdd, x, y):
    """One triode-under-follower branch on its floor, each device as its units of nf = 1."""
    vcm = vdd / 2
    lines = [f"branch at {process} {temperature} C, x = {x} V, y = {y} V", spice.model_header(process, temperature).rstrip(),
             f"Vx g 0 {vcm + x}", f"Vy gy 0 {vcm + y}", f"Vd d 0 {vcm}"]
    for index in range(TRIODE[2]):
        lines.append(f"Xt{index} n g 0 0 {spice.DEVICE} L={TRIODE[0]:g} W={TRIODE[1]:g} nf=1")
    for index in range(FOLLOWER[2]):
        lines.append(f"Xf{index} d gy n n {spice.DEVICE} L={FOLLOWER[0]:g} W={FOLLOWER[1]:g} nf=1")
    lines += [".save v(n) i(vd)", ".op", ".end"]
    return "\n".join(lines) + "\n"


# the corner of the input square where the triode margin is least, and the centre
@pytest.mark.parametrize("x_index, y_index", [(0, 12), (6, 6)], ids=["corner", "centre"])
def test_branch_solve_matches_an_operating_point(fs_cold, tmp_path, x_index, y_index):
    triode, follower = devices(fs_cold)
    branch = sizing.solve_branch(fs_cold, triode, follower)
    x, y = (0.025 * (index - 6) for index in (x_index, y_index))

    result = spice.run(branch_deck("fs", -40, 3.0, x, y), ("v(n)", "i(vd)"), tmp_path / "op")

    assert branch.current[0, x_index, y_index] == pytest.approx(-result["i(vd)"][0], rel=0.01)
    assert branch.node[0, x_index, y_index] == pytest.approx(result["v(n)"][0], abs=0.002)


def test_branch_solve_meets_in_the_interval_it_names(fs_cold):
    triode, follower = devices(fs_cold)
    branch = sizing.solve_branch(fs_cold, triode, follower)

    assert np.all((branch.fraction >= 0) & (branch.fraction <= 1))
    assert np.allclose(branch.node, (branch.lower + branch.fraction) * fs_cold.step)
    # a higher follower gate lifts the node, a higher triode gate pulls it down
    assert np.all(np.diff(branch.node[0], axis=1) > 0)
    assert np.all(np.diff(branch.node[0], axis=0) < 0)


# the follower's gate raised above the triode's common mode

def test_shifted_branch_matches_an_operating_point(fs_cold, tmp_path):
    triode, follower = devices(fs_cold)
    branch = sizing.solve_branch(fs_cold, triode, follower, shift=4)

    # four 25 mV steps are the same branch with y 100 mV higher
    result = spice.run(branch_deck("fs", -40, 3.0, 0.0, 0.1), ("v(n)", "i(vd)"), tmp_path / "op")

    assert branch.current[0, 6, 6] == pytest.approx(-result["i(vd)"][0], rel=0.01)
    assert branch.node[0, 6, 6] == pytest.approx(result["v(n)"][0], abs=0.002)


def test_shift_moves_the_follower_gate_alone(fs_cold):
    triode, follower = devices(fs_cold)
    flat = sizing.bias(fs_cold)
    raised = sizing.bias(fs_cold, shift=3)

    assert np.array_equal(raised.vcm, flat.vcm) and np.array_equal(raised.gate, flat.gate)
    assert np.array_equal(raised.y, flat.y + 3)
    # a higher follower gate lifts the triode's drain, so the branch carries more
    assert np.all(sizing.solve_branch(fs_cold, triode, follower, shift=3).node
                  > sizing.solve_branch(fs_cold, triode, follower).node)
    assert np.array_equal(sizing.bias(fs_cold, shift=np.array([3])).y, raised.y)


def test_zero_shift_leaves_the_prediction_as_it_was(fs_cold):
    triode, follower = devices(fs_cold)
    plain = sizing.solve_branch(fs_cold, triode, follower)
    zero = sizing.solve_branch(fs_cold, triode, follower, shift=0)
    assert np.array_equal(plain.node, zero.node) and np.array_equal(plain.current, zero.current)


@pytest.mark.parametrize("shift", [0.5, np.array([1, 2]), np.array([[1]])], ids=["fraction", "length", "shape"])
def test_shift_that_is_not_whole_steps_a_condition_is_refused(fs_cold, shift):
    with pytest.raises(SizingError, match="whole number of grid steps"):
        sizing.bias(fs_cold, shift=shift)


def test_shift_past_the_tables_is_refused(fs_cold):
    # at 3.0 V the follower's gate spans 54 to 66 steps of the 0 to 3 V grid before the shift
    for shift in (54, -54):
        sizing.bias(fs_cold, shift=shift)
    for shift in (55, -55):
        with pytest.raises(SizingError, match="off the tables"):
            sizing.bias(fs_cold, shift=shift)


def test_follower_gate_below_the_node_range_is_refused(fs_cold):
    # 750 mV under vcm the follower's gate sits below much of the range that the bisection reads
    triode, follower = devices(fs_cold)
    with pytest.raises(SizingError, match="rose past the follower's gate"):
        sizing.solve_branch(fs_cold, triode, follower, shift=-30)


# Km against the square law of the design notes

def test_km_is_near_the_square_law(tt_room):
    triode, follower = devices(tt_room)
    branch = sizing.solve_branch(tt_room, triode, follower)
    km = sizing.transfer(tt_room, branch, np.zeros(1), STACKED)["km_ua_per_v2"][0] * 1e-6

    # uCox from the follower's current and overdrive at its own bias at the centre (the triode margin
    # field of the table is Vgs - Vth - Vds)
    centre = branch.at(6, 6)
    gate, drain = (np.rint(np.array(value) / tt_room.step).astype(int)
                   for value in (sizing.small_signal(tt_room, follower, centre, centre.bias.follower)[key]
                                 for key in ("vgs", "vds")))
    current = follower.gather(tt_room, "id_per_w", centre.bias.point, gate, drain)[0]
    overdrive = follower.gather(tt_room, "triode_margin", centre.bias.point, gate, drain)[0] + drain[0] * tt_room.step
    ucox = 2 * current * FOLLOWER[0] / overdrive ** 2

    # Km(0) / (4 Kn) = (s - 1)^2 (s + 1) (s + 2) / s^4 with s = sqrt(1 + r), from the design notes
    triode_ratio = TRIODE[1] * TRIODE[2] / TRIODE[0]
    ratio = (FOLLOWER[1] * FOLLOWER[2] / FOLLOWER[0]) / triode_ratio
    s = math.sqrt(1 + ratio)
    hand = 4 * ucox * triode_ratio * (s - 1) ** 2 * (s + 1) * (s + 2) / s ** 4

    assert km == pytest.approx(hand, rel=0.25)


# the topology: the stacked cell against the parallel reference at the same sizes

def test_routes_follow_the_transistor_tables():
    stacked = {route.triode: route for route in sizing.routes(STACKED)}
    parallel = {route.triode: route for route in sizing.routes(REFERENCE)}

    # the stacked cell's upper triodes have their sources on z, the lower followers their drains
    assert {name: (r.follower, r.through, r.output_sign, r.supplied) for name, r in stacked.items()} == {
        "M1": ("M5", "triode", 1, True), "M3": ("M7", "triode", 1, True),
        "M2": ("M6", "follower", -1, False), "M4": ("M8", "follower", -1, False)}
    # every branch of the reference reaches io1 or io2 through its follower, and the supply carries all four
    assert {name: (r.follower, r.output, r.through, r.output_sign, r.supplied) for name, r in parallel.items()} == {
        "M1": ("M5", "io1", "follower", 1, True), "M3": ("M7", "io1", "follower", 1, True),
        "M2": ("M6", "io2", "follower", -1, True), "M4": ("M8", "io2", "follower", -1, True)}
    # both cells take the same input copies, and every branch adds with the sign of its x y product
    for routes in (stacked, parallel):
        assert {name: (r.x_sign, r.y_sign) for name, r in routes.items()} == {
            "M1": (1, 1), "M3": (-1, -1), "M2": (-1, 1), "M4": (1, -1)}
        assert all(r.output_sign == r.x_sign * r.y_sign for r in routes.values())


def rewired(cell, name, **nets):
    return replace(cell, transistors=tuple(replace(d, **nets) if d.name == name else d for d in cell.transistors))


@pytest.mark.parametrize("cell, named", [
    (rewired(REFERENCE, "M5", drain="vdd"), "runs from vss to vdd, not across VDD/2"),
    (rewired(REFERENCE, "M5", source="n9", body="n9"), "M1's drain n1 is the source of 0 followers"),
    (rewired(STACKED, "M1", body="vss"), "M1's body is on vss"),
    (rewired(REFERENCE, "M2", source="io1", body="io1"), "not across VDD/2"),
    (rewired(REFERENCE, "M4", gate="yp_lo"), "M4's gate yp_lo is not a copy of x"),
    (replace(REFERENCE, outputs=("io1", "io2", "z")), "not 3"),
], ids=["no output", "no follower", "body", "span", "gate", "outputs"])
def test_a_cell_the_branch_solve_does_not_describe_is_refused(cell, named):
    with pytest.raises(SizingError, match=named):
        sizing.routes(cell)


def hand_supplies(currents):
    """The upper half's and all four branches' largest sum over the grid, from the branch currents point by point."""
    last = currents.shape[0] - 1
    upper, every = [], []
    for i in range(currents.shape[0]):
        for j in range(currents.shape[1]):
            pair = currents[i, j] + currents[last - i, last - j]          # M1 at (x, y) and M3 at (-x, -y)
            other = currents[last - i, j] + currents[i, last - j]         # M2 at (-x, y) and M4 at (x, -y)
            upper.append(pair)
            every.append(pair + other)
    return max(upper), max(every)


def test_reference_supply_carries_all_four_branches(tt_room):
    triode, follower = devices(tt_room)
    branch = sizing.solve_branch(tt_room, triode, follower)
    divider = np.array([2.5e-6])
    stacked = sizing.transfer(tt_room, branch, divider, STACKED)["supply_ua"][0]
    parallel = sizing.transfer(tt_room, branch, divider, REFERENCE)["supply_ua"][0]
    upper, every = hand_supplies(branch.current[0])

    assert stacked == pytest.approx(1e6 * (upper + 2.5e-6), rel=1e-9)
    assert parallel == pytest.approx(1e6 * (every + 2.5e-6), rel=1e-9)
    # the lower half's two branches carry about what the upper half's do, so the reference draws about twice
    assert 1.8 < (parallel - 2.5) / (stacked - 2.5) < 2.2


def test_both_cells_give_the_same_iout_and_km_of_one_sign(tt_room):
    triode, follower = devices(tt_room)
    branch = sizing.solve_branch(tt_room, triode, follower)
    stacked = sizing.transfer(tt_room, branch, np.zeros(1), STACKED)
    parallel = sizing.transfer(tt_room, branch, np.zeros(1), REFERENCE)
    c = branch.current[0]
    # Iout at x = y = +150 mV: (I1 + I3) - (I2 + I4), into io1 less into io2 for the reference
    corner = c[12, 12] + c[0, 0] - c[0, 12] - c[12, 0]

    assert corner > 0
    assert stacked["km_ua_per_v2"][0] > 0 and parallel["km_ua_per_v2"][0] > 0
    assert parallel["km_ua_per_v2"][0] == stacked["km_ua_per_v2"][0]
    assert parallel["full_scale_ua"][0] == pytest.approx(stacked["full_scale_ua"][0])


def test_reference_response_comes_through_every_follower(tt_room):
    triode, follower = devices(tt_room)
    branch = sizing.solve_branch(tt_room, triode, follower)
    omega = 2 * math.pi * sizing.frequencies()
    halves = {}
    for x_index in (10, 2):     # x = +100 and -100 mV
        point = branch.at(x_index, 6)
        halves[x_index] = sizing.branch_response(sizing.small_signal(tt_room, triode, point, point.bias.triode),
                                                 sizing.small_signal(tt_room, follower, point, point.bias.follower),
                                                 omega)
    (up_plus, low_plus), (up_minus, low_minus) = halves[10], halves[2]

    stacked = sizing.response(tt_room, triode, follower, branch, STACKED)
    parallel = sizing.response(tt_room, triode, follower, branch, REFERENCE)

    # the stacked cell's upper half hands z its triodes' current, its lower half the followers'
    assert np.allclose(stacked, (up_plus - up_minus) + (low_plus - low_minus), rtol=1e-12, atol=0)
    # M5 and M7 into io1, less M6 and M8 into io2: each x sign twice, each through its follower
    assert np.allclose(parallel, 2 * (low_plus - low_minus), rtol=1e-12, atol=0)
    # the two forms agree at DC (the node's current balance) and part at high frequency
    assert parallel[0, 0] == pytest.approx(stacked[0, 0], rel=1e-4)
    assert abs(parallel[0, -1]) < 0.9 * abs(stacked[0, -1])
    low = sizing.bandwidth(tt_room, triode, follower, branch, REFERENCE)["bandwidth_mhz"][0]
    gain = 20 * np.log10(np.abs(parallel[0]) / abs(parallel[0, 0]))
    index = int(np.argmax(np.abs(gain) > 3))
    assert low == pytest.approx(sizing.frequencies()[index] / 1e6)


# area from the placement arithmetic

def test_area_is_the_placement_boundary_of_the_candidate():
    sizes = load(CASES / "sizes_valid.toml")
    m1, m5 = sizes.devices["M1"], sizes.devices["M5"]
    segment = sizes.resistors["RU1"]
    candidate = Candidate(m1.l, m1.unit_w, m1.fingers, m5.l, m5.unit_w, m5.fingers, len(sizes.string("divider_upper")),
                          segment.w, segment.l)
    outlines = {name: placement.unit_outline(cell["w"], cell["l"])
                for name, cell in sizing.device_list(sizes).items() if cell["kind"] == "nfet"}

    expected = placement.cell_boundary(sizes, outlines, placement.segment_box(segment.w, segment.l)).area

    assert sizing.area_um2(candidate) == pytest.approx(expected, abs=1e-6)


def test_more_segments_widen_the_cell():
    narrow = Candidate(*TRIODE, *FOLLOWER, 4)
    wide = Candidate(*TRIODE, *FOLLOWER, 5)
    assert sizing.area_um2(wide) > sizing.area_um2(narrow)


# inputs that must stop the sizer, each naming its file

def test_limits_file_without_a_row_names_the_file_and_row(tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[spec]]\nname = "linearity"')
    end = text.index("[[spec]]", start + 1)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[end:])

    with pytest.raises(SizingError) as caught:
        sizing.load_limits(path)

    assert str(path) in str(caught.value) and "linearity" in str(caught.value)


def test_locked_limits_give_63_conditions():
    limits = sizing.load_limits(LIMITS)

    conditions = limits.conditions()

    assert len(conditions) == 63
    assert limits.rows["offset"].corners == tuple(corner.name for corner in limits.corners)
    assert (limits.rows["supply_current"].high, limits.rows["triode_margin"].low) == (300, 50)


@pytest.mark.parametrize("text, named", [
    ("[supply_current\nrelative = 0.02\n", "not valid TOML"),
    ('[supply_current]\nrelative = "two percent"\nreason = "r"\n', "supply_current.relative"),
    ('[supply_current]\nrelative = 0.02\nabsolute = 5.0\nreason = "r"\n', "exactly one"),
    ("[supply_current]\nrelative = 0.02\n", "supply_current.reason"),
    ('[supply]\nrelative = 0.02\nreason = "r"\n', "[supply]"),
])
def test_garbled_guard_bands_name_the_file(tmp_path, text, named):
    path = tmp_path / "guard_bands.toml"
    path.write_text(text)

    with pytest.raises(SizingError) as caught:
        sizing.load_bands(path)

    assert str(path) in str(caught.value) and named in str(caught.value)


def test_guard_bands_without_a_row_name_it(tmp_path):
    text = BANDS.read_text()
    start = text.index("[bandwidth]")
    path = tmp_path / "guard_bands.toml"
    path.write_text(text[:start])

    with pytest.raises(SizingError) as caught:
        sizing.load_bands(path)

    assert str(path) in str(caught.value) and "bandwidth" in str(caught.value)


def test_committed_guard_bands_hold_one_band_a_binding_row():
    bands = sizing.load_bands(BANDS)
    assert set(bands) == set(sizing.ROWS)
    assert all(band.reason for band in bands.values())


def synthetic_table(folder, process, temperature, written_process=None):
    voltages = tables.grid(0.5)
    shape = (1, 1, voltages.size, voltages.size)
    data = {name: np.full(shape, 0.5) for name in tables.FIELDS}
    data["gm_per_id"][..., 0] = np.nan
    head = tables.header(written_process or process, temperature, voltages, (10.0,), (5.0,))
    path = Path(folder) / tables.table_name(process, temperature)
    tables.write(path, head, data)
    return path


def one_corner_limits(tmp_path):
    """The locked limits at the typical corner, 3.3 V and 27 C alone."""
    text = LIMITS.read_text()
    first = text.index("[[corner]]")
    second = text.index("[[corner]]", first + 1)
    specs = text.index("# binding rows")
    text = text[:second] + text[specs:]
    text = text.replace("at = {vdd = [3.0, 3.3, 5.0], temp = [-40, 27, 125]}", "at = {vdd = [3.3], temp = [27]}")
    text = text.replace('corners = ["typical", "slow", "fast", "slow_nmos_fast_pmos", "fast_nmos_slow_pmos", '
                        '"fast_passives_low", "slow_passives_high"]', 'corners = ["typical"]')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return sizing.load_limits(path)


def test_missing_table_names_the_file(tmp_path):
    limits = one_corner_limits(tmp_path)

    with pytest.raises(SizingError) as caught:
        sizing.load_model(limits, tmp_path / "tables", tmp_path / "characterisation.npz")

    assert str(tmp_path / "tables" / "nfet_g5v0d10v5_tt_27.npz") in str(caught.value)


def test_table_of_another_corner_names_the_file(tmp_path):
    limits = one_corner_limits(tmp_path)
    path = synthetic_table(tmp_path, "tt", 27, written_process="ss")

    with pytest.raises(SizingError) as caught:
        sizing.load_model(limits, tmp_path, tmp_path / "characterisation.npz")

    assert str(path) in str(caught.value) and "ss" in str(caught.value)


def test_missing_kit_figures_name_the_file(tmp_path):
    limits = one_corner_limits(tmp_path)
    synthetic_table(tmp_path, "tt", 27)

    with pytest.raises(SizingError) as caught:
        sizing.load_model(limits, tmp_path, tmp_path / "characterisation.npz")

    assert str(tmp_path / "characterisation.npz") in str(caught.value)


def test_finger_width_outside_the_tables_is_refused(fs_cold):
    with pytest.raises(SizingError, match="4.99"):
        sizing.unit(fs_cold, 10.0, 4.99, 2)
    with pytest.raises(SizingError, match="length 11"):
        sizing.unit(fs_cold, 11.0, 6.0, 2)


# offset sigma against a fixed-seed mismatch run of whole cells (second simulation)

CELLS = 100
SEED = 11


@pytest.fixture(scope="module")
def tt_five_volts(tmp_path_factory):
    """The tt 27 C model at 5.0 V with its threshold steps and a Pelgrom figure from a small mismatch run."""
    from dramul import characterise
    folder = tmp_path_factory.mktemp("kit")
    model = small_model(folder / "tables", "tt", 27, 5.0)
    steps = characterise.step_runs(("tt",), (27,), LENGTHS)
    mismatch = spice.Run("mismatch", characterise.mismatch_deck(SEED, CELLS), characterise.mismatch_vectors(CELLS))
    results = spice.run_all(steps + [mismatch], folder / "runs", workers=2)
    grid = tables.grid(characterise.STEP_GRID)
    ratio = characterise.threshold_ratio(steps[0], results[0], steps[1], results[1], LENGTHS, grid)
    sigma, segment = characterise.mismatch_figures(mismatch, results[2], CELLS)
    lengths = np.array([g[0] for g in characterise.MISMATCH_GEOMETRIES])
    widths = np.array([g[1] for g in characterise.MISMATCH_GEOMETRIES])
    model.kit = characterise.Characterisation(folder, ("tt",), (27.0,), LENGTHS, grid, ratio[np.newaxis, np.newaxis],
                                              lengths, widths, sigma, segment, (), (), np.zeros((1, 1, 1, 1)),
                                              np.zeros((1, 1, 1, 1)))
    return model


def cells_deck(vdd, cells, seed):
    """Copies of the whole cell at x = y = 0 under mismatch, each z on its own sense source at VDD/2."""
    lines = [f"{cells} cells at x = y = 0, seed {seed}", spice.model_header("tt", 27, seed=seed).rstrip(),
             f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", f"Vlo lo 0 {vdd / 2}", f"Vz zc 0 {vdd / 2}"]
    for cell in range(cells):
        lines.append(f"Vs{cell} zc z{cell} 0")
        nets = {"z": f"z{cell}", "vdd": "vdd", "vss": "0", "xp_hi": "hi", "xn_hi": "hi", "yp_hi": "hi", "yn_hi": "hi",
                "xp_lo": "lo", "xn_lo": "lo", "yp_lo": "lo", "yn_lo": "lo"}
        for device in TRANSISTORS:
            length, finger, fingers = TRIODE if device.role == "triode" else FOLLOWER
            net = {name: nets.get(name, f"{name}_{cell}") for name in (device.drain, device.gate, device.source,
                                                                        device.body)}
            for unit in range(fingers):
                lines.append(f"X{device.name}_{cell}_{unit} {net[device.drain]} {net[device.gate]} {net[device.source]} "
                             f"{net[device.body]} {spice.DEVICE} L={length:g} W={finger:g} nf=1")
    lines += [".save " + " ".join(f"i(vs{cell})" for cell in range(cells)), ".op", ".end"]
    return "\n".join(lines) + "\n"


def test_offset_sigma_matches_a_mismatch_run(tt_five_volts, tmp_path):
    model = tt_five_volts
    triode, follower = devices(model)
    candidate = Candidate(*TRIODE, *FOLLOWER, 4)
    branch = sizing.solve_branch(model, triode, follower)
    figures = sizing.transfer(model, branch, np.zeros(1), STACKED)
    predicted = sizing.offset(model, candidate, triode, follower, branch, figures, STACKED)
    sigma_ua = predicted["offset_sigma_pct"][0] / 100 * figures["offset_full_scale_ua"][0]

    result = spice.run(cells_deck(5.0, CELLS, SEED + 1), [f"i(vs{cell})" for cell in range(CELLS)], tmp_path / "cells")
    # the sense source carries the current that leaves each cell at z
    outputs = np.array([-result[f"i(vs{cell})"][0] for cell in range(CELLS)]) * 1e6

    assert np.std(outputs, ddof=1) == pytest.approx(sigma_ua, rel=0.3)
    assert abs(np.mean(outputs)) < 4 * sigma_ua / math.sqrt(CELLS)
    assert 1.0 < predicted["triode_threshold_ratio"][0] < 1.4
