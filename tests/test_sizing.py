import math
from pathlib import Path

import numpy as np
import pytest

from dramul import placement, sizing, spice, tables
from dramul.cell import TRANSISTORS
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


# Km against the square law of the design notes

def test_km_is_near_the_square_law(tt_room):
    triode, follower = devices(tt_room)
    branch = sizing.solve_branch(tt_room, triode, follower)
    km = sizing.transfer(tt_room, branch, np.zeros(1))["km_ua_per_v2"][0] * 1e-6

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
    figures = sizing.transfer(model, branch, np.zeros(1))
    predicted = sizing.offset(model, candidate, triode, follower, branch, figures)
    sigma_ua = predicted["offset_sigma_pct"][0] / 100 * figures["offset_full_scale_ua"][0]

    result = spice.run(cells_deck(5.0, CELLS, SEED + 1), [f"i(vs{cell})" for cell in range(CELLS)], tmp_path / "cells")
    # the sense source carries the current that leaves each cell at z
    outputs = np.array([-result[f"i(vs{cell})"][0] for cell in range(CELLS)]) * 1e6

    assert np.std(outputs, ddof=1) == pytest.approx(sigma_ua, rel=0.3)
    assert abs(np.mean(outputs)) < 4 * sigma_ua / math.sqrt(CELLS)
    assert 1.0 < predicted["triode_threshold_ratio"][0] < 1.4
