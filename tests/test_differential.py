import re
from collections import Counter
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench_decks import ROOT, header, netlist_bench, netlist_sheet
from dramul import benches, measure, placement, search, sizing
from dramul import offset as offset_sample
from dramul.cell import DIFFERENTIAL, REFERENCE, STACKED, floor_of, input_copies
from dramul.devices import device_list
from dramul.sizes import SizesError, load
from dramul.sizing import Candidate, SizingError

CASES = Path(__file__).parent / "cases"
BLOCK = DIFFERENTIAL.name
LOCKED = ROOT / "signoff" / "differential_multiplier.limits.toml"


# transfer grids of the block
# ngspice counts a source's current from its plus node through the source, so i(vzp) is the current that
# leaves the block at zp and i(vdd) is minus the current drawn from the supply

COLUMNS = ("v-sweep", "v(x)", "v(y)", "i(vzp)", "i(vzn)", "i(vdd)")
STACK_GAIN = 150e-6         # A/V2 of each stack, so a sound block gives Kd = 300 uA/V2
COMMON = 2e-6               # leaves at both outputs at every point
SUPPLY_UA = 180.0
SOUND = {"supply_ua", "km_ua_per_v2", "full_scale_ua", "linearity_pct", "x_feedthrough_pct", "y_feedthrough_pct",
         "kd_balance", "k1_ua_per_v2", "k2_ua_per_v2"}
UNDER = {"supply_ua", "kd_balance", "k1_ua_per_v2", "k2_ua_per_v2"}


def block_rows(zp_gain, zn_gain, planted=None, common=COMMON):
    """Each output carries its own gain times x y over the grid, x inner. planted holds
    {(x, y): (uA from vdd, uA leaving at each output on top of the rest)}."""
    planted = planted or {}
    rows = []
    for y in measure.GRID:
        for x in measure.GRID:
            drawn, extra = planted.get((round(x, 4), round(y, 4)), (SUPPLY_UA, 0.0))
            zp = zp_gain * x * y + common + extra * 1e-6
            zn = zn_gain * x * y + common + extra * 1e-6
            rows.append((x, x, y, zp, zn, -drawn * 1e-6))
    return rows


def write_block(tmp_path, rows, columns=COLUMNS):
    path = tmp_path / "transfer.txt"
    head = "".join(f" {name:<15}" for name in columns)
    path.write_text(head + "\n" + "".join("".join(f"{value: .16e} " for value in row) + "\n" for row in rows))
    return path


def same_sign_rows(balance):
    """Both outputs rising with x y, the second by the share that leaves Kd / (abs(K1) + abs(K2)) at balance."""
    share = (1 - balance) / (1 + balance)
    return block_rows(STACK_GAIN, share * STACK_GAIN)


def post(path, capsys):
    code = measure.main(["transfer", "--cell", BLOCK, str(path)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}, captured.err


# kd_balance

@pytest.mark.parametrize("residue", [0.0, 1e-3, -1e-3], ids=["exact", "above", "below"])
def test_uncrossed_block_prints_a_balance_near_zero_and_passes(tmp_path, capsys, residue):
    # the residue stands in for solver noise, which gives Id a fit of either sign
    path = write_block(tmp_path, block_rows(STACK_GAIN, STACK_GAIN * (1 + residue)))

    code, printed, _ = post(path, capsys)

    assert code == 0
    assert set(printed) == UNDER
    assert abs(printed["kd_balance"]) < 1e-3
    assert printed["supply_ua"] == pytest.approx(SUPPLY_UA)


def test_sound_block_gives_a_balance_of_one_and_every_figure(tmp_path, capsys):
    code, printed, _ = post(write_block(tmp_path, block_rows(STACK_GAIN, -STACK_GAIN)), capsys)

    assert code == 0
    assert set(printed) == SOUND
    assert printed["kd_balance"] == pytest.approx(1.0, abs=1e-9)
    assert (printed["k1_ua_per_v2"], printed["k2_ua_per_v2"]) == (pytest.approx(150.0), pytest.approx(-150.0))
    assert printed["km_ua_per_v2"] == pytest.approx(300.0)
    assert printed["full_scale_ua"] == pytest.approx(300.0 * 0.15 ** 2)
    assert printed["linearity_pct"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_outputs_give_a_balance_of_minus_one(tmp_path, capsys):
    code, printed, _ = post(write_block(tmp_path, block_rows(-STACK_GAIN, STACK_GAIN)), capsys)

    assert code == 0
    assert set(printed) == UNDER
    assert printed["kd_balance"] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("balance, figures", [(0.9899, UNDER), (0.9901, SOUND)], ids=["under", "above"])
def test_percentages_follow_the_balance_bound(tmp_path, capsys, balance, figures):
    code, printed, _ = post(write_block(tmp_path, same_sign_rows(balance)), capsys)

    assert code == 0
    assert set(printed) == figures
    assert printed["kd_balance"] == pytest.approx(balance, abs=1e-9)


def test_balance_on_its_bound_keeps_the_percentages(tmp_path, capsys, monkeypatch):
    path = write_block(tmp_path, same_sign_rows(0.99))
    balance = measure.transfer(path, DIFFERENTIAL)["kd_balance"]

    # the locked bound, moved onto the balance that the fit gives to the last bit
    text = LOCKED.read_text()
    assert text.count("min = 0.99\n") == 1
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace("min = 0.99\n", f"min = {balance!r}\n"))
    monkeypatch.setitem(measure.BALANCED, BLOCK, limits)

    code, printed, _ = post(path, capsys)

    assert code == 0
    assert set(printed) == SOUND


def test_both_outputs_at_zero_fail(tmp_path, capsys):
    path = write_block(tmp_path, block_rows(0.0, 0.0, common=0.0))

    code, printed, err = post(path, capsys)

    assert code == 1
    assert printed == {}
    assert str(path) in err and "nan" not in err.lower()


def test_missing_zn_column_fails(tmp_path, capsys):
    path = write_block(tmp_path, block_rows(STACK_GAIN, -STACK_GAIN),
                       columns=("v-sweep", "v(x)", "v(y)", "i(vzp)", "i(vzx)", "i(vdd)"))

    code, printed, err = post(path, capsys)

    assert code == 1
    assert printed == {}
    assert str(path) in err and "i(vzn)" in err


def test_garbled_line_fails(tmp_path, capsys):
    path = write_block(tmp_path, block_rows(STACK_GAIN, -STACK_GAIN))
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[40].split()
    fields[4] = fields[4].replace("e", "q", 1)
    lines[40] = " ".join(fields) + "\n"
    path.write_text("".join(lines))

    code, printed, err = post(path, capsys)

    assert code == 1
    assert printed == {}
    assert "line 41" in err


# supply

FIRST = (0.1, 0.05)
SECOND = (-0.075, 0.125)


# 200 uA from vdd with 30 uA leaving at each output, against 180 uA with 40 uA entering at each. A sum with
# the outputs in either sense peaks at 260 uA, so only vdd's current alone gives 200 uA.
@pytest.mark.parametrize("first, second", [((200.0, 30.0), (180.0, -40.0)), ((180.0, -40.0), (200.0, 30.0))],
                         ids=["leaving_first", "entering_first"])
@pytest.mark.parametrize("zn_gain", [-STACK_GAIN, STACK_GAIN], ids=["sound", "uncrossed"])
def test_block_supply_is_the_vdd_current_alone(tmp_path, first, second, zn_gain):
    rows = block_rows(STACK_GAIN, zn_gain, {FIRST: first, SECOND: second})

    figures = measure.transfer(write_block(tmp_path, rows), DIFFERENTIAL)

    assert figures["supply_ua"] == pytest.approx(200.0, rel=1e-9)


def test_supply_takes_each_cell_in_its_own_sense():
    vdd = np.array([-100e-6, -90e-6])
    first, second = np.array([30e-6, -40e-6]), np.array([-40e-6, 30e-6])

    assert measure.supply_current(DIFFERENTIAL, vdd, [first, second]) == pytest.approx([100e-6, 90e-6])
    assert measure.supply_current(REFERENCE, vdd, [first, second]) == pytest.approx([110e-6, 100e-6])


# offset post

# Id = 200 uA/V2 x y + 45 nA + 0.6 uA/V y, with 90 nA leaving at zp and 45 nA at zn at the centre
BLOCK_SAMPLE = CASES / "differential" / "offset_known.txt"


def test_block_sample_gives_its_figures_by_hand():
    figures = measure.offset(BLOCK_SAMPLE, DIFFERENTIAL)

    assert figures["km_ua_per_v2"] == pytest.approx(200.0, rel=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(4.5, rel=1e-9)
    assert figures["offset_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["x_feedthrough_signed_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["y_feedthrough_signed_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["common_mode_pct"] == pytest.approx(1.5, rel=1e-9)


def test_block_sample_prints_the_common_mode(capsys):
    assert offset_sample.main(["--cell", BLOCK, str(BLOCK_SAMPLE)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["common_mode_pct"]) == pytest.approx(1.5)


def test_block_sample_without_its_centre_fails(tmp_path, capsys):
    lines = BLOCK_SAMPLE.read_text().splitlines()
    path = tmp_path / "offset.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith(" 0.0000000000e+00  0.0000000000e+00  0"))
                    + "\n")
    assert len(path.read_text().splitlines()) == len(lines) - 1

    assert offset_sample.main(["--cell", BLOCK, str(path)]) == 1
    assert re.search(r"no operating point at \(\+0, \+0\) mV", capsys.readouterr().err)


@pytest.mark.parametrize("cell, sample", [(STACKED, "offset_known.txt"), (REFERENCE, "reference_offset_known.txt")],
                         ids=lambda value: getattr(value, "name", value))
def test_other_cells_print_no_common_mode(cell, sample):
    assert "common_mode_pct" not in measure.offset(CASES / sample, cell)


# balance bound

def test_balance_bound_is_the_locked_row():
    assert measure.BALANCED[BLOCK] == LOCKED
    assert measure.balance_bound(DIFFERENTIAL) == 0.99


def test_limits_without_the_balance_row_name_the_file(tmp_path, capsys, monkeypatch):
    text = LOCKED.read_text()
    start = text.index('[[spec]]\nname = "output_balance"')
    end = text.index("[[spec]]", start + 1)
    limits = tmp_path / "limits.toml"
    limits.write_text(text[:start] + text[end:])
    monkeypatch.setitem(measure.BALANCED, BLOCK, limits)

    code, printed, err = post(write_block(tmp_path, block_rows(STACK_GAIN, -STACK_GAIN)), capsys)

    assert code == 1
    assert printed == {}
    assert str(limits) in err and "output_balance" in err


# sizer

# triode: (follower, output, through, x sign, y sign, output sign, supplied)
BLOCK_ROUTES = {
    "M1F": ("M5F", "zp", "triode", 1, 1, 1, True),
    "M3F": ("M7F", "zp", "triode", -1, -1, 1, True),
    "M2F": ("M6F", "zp", "follower", -1, 1, -1, False),
    "M4F": ("M8F", "zp", "follower", 1, -1, -1, False),
    "M1R": ("M5R", "zn", "triode", -1, 1, -1, True),
    "M3R": ("M7R", "zn", "triode", 1, -1, -1, True),
    "M2R": ("M6R", "zn", "follower", 1, 1, 1, False),
    "M4R": ("M8R", "zn", "follower", -1, -1, 1, False),
}
CANDIDATE = Candidate(10.0, 5.98, 2, 12.5, 6.5, 2, 4)


def test_block_routes_add_every_branch_with_its_product_sign():
    routes = sizing.routes(DIFFERENTIAL)

    assert {r.triode: (r.follower, r.output, r.through, r.x_sign, r.y_sign, r.output_sign, r.supplied)
            for r in routes} == BLOCK_ROUTES
    assert all(r.output_sign == r.x_sign * r.y_sign for r in routes)


def stand_in_branch():
    """One condition on the 25 mV grid, with a branch current that is not bilinear in x and y."""
    inputs = 0.025 * np.arange(-6, 7)
    x, y = np.meshgrid(inputs, inputs, indexing="ij")
    current = 40e-6 * (1 + 1.5 * x) ** 2 * (1 + 2.0 * y + 0.8 * y ** 2)
    margins = np.full((1, 13, 13), 0.2)
    model = SimpleNamespace(step=0.025, conditions=[None])
    return model, SimpleNamespace(current=current[np.newaxis], triode_margin=margins, follower_margin=margins)


def test_block_predicts_twice_the_stacked_gain():
    model, branch = stand_in_branch()

    stacked = sizing.transfer(model, branch, np.zeros(1), STACKED)["km_ua_per_v2"][0]
    block = sizing.transfer(model, branch, np.zeros(1), DIFFERENTIAL)["km_ua_per_v2"][0]

    assert stacked > 0
    assert block == pytest.approx(2 * stacked, rel=1e-12)


def test_block_sizes_name_sixteen_devices_with_their_roles():
    found = CANDIDATE.sizes(cell=DIFFERENTIAL).devices

    assert len(found) == 16
    assert {(d.name, d.role) for d in found.values()} == {(d.name, d.role) for d in DIFFERENTIAL.transistors}
    assert {(d.role, d.w, d.l, d.fingers) for d in found.values()} == {("triode", 11.96, 10.0, 2),
                                                                       ("follower", 13.0, 12.5, 2)}


def test_written_block_sizes_load_back_as_the_block(tmp_path):
    path = tmp_path / "differential_sizes.toml"
    path.write_text(search.sizes_text(CANDIDATE, search.DIFFERENTIAL_TARGET))

    loaded = load(path, DIFFERENTIAL)

    assert path.read_text().startswith("# Generated by `make differential-sizes`")
    assert loaded.devices == CANDIDATE.sizes(cell=DIFFERENTIAL).devices
    with pytest.raises(SizesError, match="device.M1 is missing"):
        load(path, STACKED)


# The second array stands left of the first in the same mesh, so the block is one mesh width wider than the
# stacked cell at the same height, and a mesh is narrower than the whole cell around it.
def test_block_area_lies_between_one_and_two_stacked_cells():
    stacked = sizing.area_um2(CANDIDATE, STACKED)
    block = sizing.area_um2(CANDIDATE, DIFFERENTIAL)

    assert stacked < block < 2 * stacked


def test_second_array_adds_one_mesh_width():
    drawn = CANDIDATE.sizes()
    outlines = {name: placement.unit_outline(cell["w"], cell["l"])
                for name, cell in device_list(drawn).items() if cell["kind"] == "nfet"}
    segment = placement.segment_box(CANDIDATE.segment_width, CANDIDATE.segment_length)
    mesh = placement.mesh_box(placement.place(drawn, outlines))

    one = placement.cell_boundary(drawn, outlines, segment, 1)
    two = placement.cell_boundary(drawn, outlines, segment, 2)

    assert two.height == pytest.approx(one.height, abs=1e-9)
    assert two.width == pytest.approx(one.width + mesh.width, abs=1e-9)


# each solve reads its own limits and guard bands

@pytest.mark.parametrize("cell, limits, bands", [
    ("stacked_multiplier", "signoff/stacked_multiplier.limits.toml", "design/guard_bands.toml"),
    ("parallel_reference", "signoff/stacked_multiplier.limits.toml", "design/guard_bands.toml"),
    ("differential_multiplier", "signoff/differential_multiplier.limits.toml", "design/differential_guard_bands.toml"),
])
def test_each_solve_reads_its_own_limits_and_bands(tmp_path, monkeypatch, capsys, cell, limits, bands):
    read = {}

    def load_limits(path):
        read["limits"] = Path(path)
        return SimpleNamespace(path=Path(path))

    # the solve stops at the bands, before any table is loaded
    def load_bands(path):
        read["bands"] = Path(path)
        raise SizingError(f"{path}: stopped here")

    monkeypatch.setattr(sizing, "load_limits", load_limits)
    monkeypatch.setattr(sizing, "load_bands", load_bands)

    assert search.main(["--cell", cell, "--out", str(tmp_path), "--workers", "1"]) == 1
    assert read == {"limits": Path(limits), "bands": Path(bands)}
    assert "stopped here" in capsys.readouterr().err


def make_rules():
    """Each rule's prerequisites in the Makefile, keyed by its target, with continued lines joined."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    rules = {}
    for line in text.splitlines():
        if line.startswith(("\t", "#")) or ":" not in line or "=" in line.split(":", 1)[0]:
            continue
        target, _, prerequisites = line.partition(":")
        rules[target.strip()] = prerequisites
    return rules


@pytest.mark.parametrize("target", ["$(BUILT_SIZES)", "$(BUILT_REFERENCE_SIZES)"])
def test_other_solves_do_not_depend_on_the_block_files(target):
    prerequisites = make_rules()[target]

    assert "design/guard_bands.toml" in prerequisites
    assert "design/differential_guard_bands.toml" not in prerequisites
    assert "$(DIFFERENTIAL)" not in prerequisites


def test_block_solve_depends_on_its_own_files():
    prerequisites = make_rules()["$(BUILT_DIFFERENTIAL_SIZES)"]

    assert "design/differential_guard_bands.toml" in prerequisites
    assert "signoff/$(DIFFERENTIAL).limits.toml" in prerequisites


# cell table

def renamed(net):
    """A forward net as the reversed stack names it, with the x copies exchanged."""
    net = {"zp": "zn", "n1": "n1r", "n2": "n2r", "n3": "n3r", "n4": "n4r"}.get(net, net.replace("_hi_f", "_hi_r"))
    if net.startswith("xp"):
        return "xn" + net[2:]
    if net.startswith("xn"):
        return "xp" + net[2:]
    return net


def stack_of(tag):
    return [device for device in DIFFERENTIAL.transistors if device.name.endswith(tag)]


def test_reversed_stack_is_the_forward_one_with_x_exchanged():
    forward, reversed_ = stack_of("F"), stack_of("R")

    assert len(forward) == len(reversed_) == 8
    for twin, device in zip(forward, reversed_):
        assert device == replace(twin, name=twin.name[:-1] + "R", gate=renamed(twin.gate), drain=renamed(twin.drain),
                                 source=renamed(twin.source), body=renamed(twin.body))


def test_reversed_stack_crosses_its_x_copies():
    gates = {device.name: device.gate for device in stack_of("R") if device.role == "triode"}
    drains = {device.name: device.drain for device in stack_of("R") if device.role == "triode"}

    assert gates == {"M1R": "xn_hi_r", "M3R": "xp_hi_r", "M2R": "xp_lo", "M4R": "xn_lo"}
    assert drains == {"M1R": "n1r", "M3R": "n3r", "M2R": "n2r", "M4R": "n4r"}


def test_forward_stack_is_the_stacked_cell_on_zp():
    def forward(net):
        return {"z": "zp"}.get(net, net + "_f" if net.endswith("_hi") else net)

    for device, twin in zip(stack_of("F"), STACKED.transistors):
        assert device == replace(twin, name=twin.name + "F", gate=forward(twin.gate), drain=forward(twin.drain),
                                 source=forward(twin.source), body=forward(twin.body))


def test_block_input_copies_sit_on_their_own_stack():
    assert dict(input_copies(DIFFERENTIAL)) == {
        "xp_hi_f": "v(zp)+v(vcm)+v(x)", "xn_hi_f": "v(zp)+v(vcm)-v(x)",
        "yp_hi_f": "v(zp)+v(vcm)+v(y)", "yn_hi_f": "v(zp)+v(vcm)-v(y)",
        "xp_hi_r": "v(zn)+v(vcm)+v(x)", "xn_hi_r": "v(zn)+v(vcm)-v(x)",
        "yp_hi_r": "v(zn)+v(vcm)+v(y)", "yn_hi_r": "v(zn)+v(vcm)-v(y)",
        "xp_lo": "v(vcm)+v(x)", "xn_lo": "v(vcm)-v(x)", "yp_lo": "v(vcm)+v(y)", "yn_lo": "v(vcm)-v(y)",
    }


@pytest.mark.parametrize("device, floors", [("M1R", "zn, zp"), ("M2F", "vss, zp")],
                         ids=["other_stack", "lower_half"])
def test_pin_on_two_floors_is_refused(device, floors):
    cell = replace(DIFFERENTIAL, transistors=tuple(replace(d, gate="xp_hi_f") if d.name == device else d
                                                   for d in DIFFERENTIAL.transistors))

    with pytest.raises(ValueError, match=f"xp_hi_f drives 2 halves' gates, not one \\({floors}\\)"):
        floor_of(cell, "xp_hi_f")


# region

@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory):
    """The committed sheet of the block netlisted as the Makefile netlists it."""
    return netlist_sheet(ROOT / "xschem" / f"{BLOCK}.sch", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def block_region_bench(tmp_path_factory):
    return netlist_bench("differential_region", tmp_path_factory.mktemp("bench"))


def test_netlisted_block_maps_every_role(block_netlist):
    instances, dummies = measure.cell_instances(block_netlist, DIFFERENTIAL)

    assert Counter(i.role for i in instances) == {device.name: 1 for device in DIFFERENTIAL.transistors}
    assert dummies == []
    assert all(i.name == f"X{i.role}" and not i.swapped for i in instances)


@pytest.mark.parametrize("old, new, instance", [
    ("XM1F n1 xp_hi_f zp zp ", "XM1F n1x xp_hi_f zp zp ", "XM1F"),
    ("XM6R zn yp_lo n2r n2r ", "XM6R zp yp_lo n2r n2r ", "XM6R"),
], ids=["internal", "other_output"])
def test_block_instance_with_a_renamed_drain_is_named(tmp_path, block_netlist, old, new, instance):
    text = block_netlist.read_text()
    assert text.count(old) == 1
    path = tmp_path / "block.spice"
    path.write_text(text.replace(old, new))

    with pytest.raises(measure.MeasureError, match=f"{instance} .*matches no role of the 16 transistors"):
        measure.cell_instances(path, DIFFERENTIAL)


# xschem breaks the block's call of 17 pins, so its cell name stands alone on a continuation line
def test_block_region_bench_names_its_instance(block_region_bench):
    _, dut = measure.bench_body(block_region_bench, DIFFERENTIAL)

    assert dut == "xdut"


def test_block_region_run_measures_every_device(tmp_path, block_region_bench, block_netlist):
    figures = measure.region(block_region_bench, header(tmp_path / "header.spice"), block_netlist, tmp_path / "run",
                             DIFFERENTIAL)

    assert set(figures) == {"triode_margin_mv", "follower_margin_mv", "triode_vdsat_margin_mv"}
    assert np.isfinite(list(figures.values())).all()
    rows = (tmp_path / "run" / measure.REGION_TABLE).read_text().splitlines()[1:]
    assert Counter(row.split(",")[1] for row in rows) == {device.name: 4 for device in DIFFERENTIAL.transistors}


# benches

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<x>\S+) (?P<y>\S+) \S+ \S+ \{(?P<attributes>.*?)\}$", re.M | re.S)
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)')
BLOCK_BENCHES = benches.benches_of(DIFFERENTIAL)


def placed(text):
    found = []
    for match in INSTANCE.finditer(text):
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(match["attributes"])}
        found.append((match["symbol"], float(match["x"]), float(match["y"]), attributes))
    return found


def test_block_has_five_sheets():
    assert [benches.sheet_name(bench, DIFFERENTIAL) for bench in BLOCK_BENCHES] == [
        "differential_transfer", "differential_region", "differential_offset", "differential_bandwidth",
        "differential_tempco"]


@pytest.mark.parametrize("bench", BLOCK_BENCHES, ids=lambda bench: bench.name)
def test_block_sheet_holds_both_outputs_at_half_the_supply(bench):
    items = placed(benches.render_bench(bench, DIFFERENTIAL))
    labels = {(x, y): a["lab"] for symbol, x, y, a in items if symbol == "lab_pin.sym"}

    assert [a["name"] for symbol, _, _, a in items if symbol == f"{BLOCK}.sym"] == ["xdut"]
    sources = {a["name"]: (a["value"], labels[(x, y - 30)]) for symbol, x, y, a in items if symbol == "vsource.sym"}
    assert sources == {"Vdd": (r"\{vdd\}", "vdd"), "Vzp": (r"\{vdd/2\}", "zp"), "Vzn": (r"\{vdd/2\}", "zn"),
                       "Vx": ("0", "x"), "Vy": ("0", "y")}
    copies = {a["name"]: a["FUNC"] for symbol, _, _, a in items if symbol == "bsource.sym"}
    assert copies == {f"B{net}": function for net, function in input_copies(DIFFERENTIAL)}
    assert copies["Bxn_hi_r"] == "v(zn)+v(vcm)-v(x)" and copies["Byp_lo"] == "v(vcm)+v(y)"


def test_block_sheets_take_id_from_both_outputs():
    sheets = {bench.name: benches.render_bench(bench, DIFFERENTIAL) for bench in BLOCK_BENCHES}

    assert "wrdata transfer.txt v(x) v(y) i(vzp) i(vzn) i(vdd)" in sheets["transfer"]
    assert "wrdata offset.txt v(x) v(y) i(vzp) i(vzn)" in sheets["offset"]
    assert "let iout_re = real(i(vzp)-i(vzn))" in sheets["bandwidth"]
    assert "let iout_im = imag(i(vzp)-i(vzn))" in sheets["bandwidth"]
    assert not any("i(vz)" in text for text in sheets.values())
