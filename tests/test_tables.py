import json

import numpy as np
import pytest

from dramul import spice, tables
from dramul.tables import TablesError

LENGTHS = (17.5,)
WIDTHS = (8.75,)
STEP = 0.5

# operating point of the check, at a corner other than tt
PROCESS = "ss"
TEMPERATURE = 125
VGS = 1.5
VDS = 1.0
GATE_STEP = 0.01


def synthetic(process="tt", temperature=27, lengths=LENGTHS):
    voltages = tables.grid(STEP)
    shape = (len(lengths), len(WIDTHS), voltages.size, voltages.size)
    data = {name: np.full(shape, 0.5) for name in tables.FIELDS}
    data["gm_per_id"][..., 0] = np.nan
    return tables.header(process, temperature, voltages, lengths, WIDTHS), data


def write_table(tmp_path, process="tt", temperature=27, head=None, data=None):
    own_head, own_data = synthetic(process, temperature)
    path = tmp_path / tables.table_name(process, temperature)
    tables.write(path, head or own_head, data or own_data)
    return path


def load_error(path, process="tt", temperature=27):
    with pytest.raises(TablesError) as caught:
        tables.load(path, process, temperature)
    return str(caught.value)


# loader

def test_written_table_reads_back(tmp_path):
    path = write_table(tmp_path)

    table = tables.load(path, "tt", 27)

    assert table.vgs == pytest.approx(np.arange(0, 3.01, 0.5))
    assert (table.lengths, table.finger_widths) == (LENGTHS, WIDTHS)
    assert table.point("vth", 17.5, 8.75, 1.5, 1.0) == 0.5
    assert np.isnan(table.point("gm_per_id", 17.5, 8.75, 1.5, 0.0))


def test_corner_file_names():
    assert tables.table_name("ss", -40) == "nfet_g5v0d10v5_ss_-40.npz"
    assert tables.table_name("fs", 125) == "nfet_g5v0d10v5_fs_125.npz"


def test_missing_table_names_the_file(tmp_path):
    path = tmp_path / tables.table_name("tt", 27)
    assert str(path) in load_error(path)


def test_garbled_table_names_the_file(tmp_path):
    path = tmp_path / tables.table_name("tt", 27)
    path.write_text("vgs vds id\n1.5 1.0 9.6e-6\n")
    assert str(path) in load_error(path)


def test_truncated_table_names_the_file(tmp_path):
    path = write_table(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert str(path) in load_error(path)


def test_damaged_field_names_the_file(tmp_path):
    path = write_table(tmp_path)
    content = bytearray(path.read_bytes())
    middle = len(content) // 2
    content[middle:middle + 8] = b"\xff" * 8
    path.write_bytes(bytes(content))
    assert str(path) in load_error(path)


def test_bare_array_is_no_table(tmp_path):
    path = tmp_path / tables.table_name("tt", 27)
    with open(path, "wb") as stream:
        np.save(stream, np.zeros(3))
    assert str(path) in load_error(path)


@pytest.mark.parametrize("written, asked", [("ss", "tt"), ("tt", "ss")])
def test_table_of_another_corner_names_the_file(tmp_path, written, asked):
    path = write_table(tmp_path, process=written)
    message = load_error(path, process=asked)
    assert str(path) in message and f"process {written!r}" in message


@pytest.mark.parametrize("written, asked", [(125, -40), (-40, 125)])
def test_table_at_another_temperature_names_the_file(tmp_path, written, asked):
    path = write_table(tmp_path, temperature=written)
    message = load_error(path, temperature=asked)
    assert str(path) in message and "temperature" in message


def test_table_of_another_device_names_the_file(tmp_path):
    head, data = synthetic()
    head["device"] = "sky130_fd_pr__nfet_01v8"
    path = write_table(tmp_path, head=head, data=data)
    message = load_error(path)
    assert str(path) in message and "nfet_01v8" in message


def test_table_of_another_format_names_the_file(tmp_path):
    head, data = synthetic()
    head["format"] = tables.FORMAT + 1
    path = write_table(tmp_path, head=head, data=data)
    message = load_error(path)
    assert str(path) in message and "format" in message


def test_missing_field_names_the_file_and_field(tmp_path):
    head, data = synthetic()
    path = tmp_path / tables.table_name("tt", 27)
    with open(path, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(head)),
                 **{name: data[name] for name in tables.FIELDS if name != "cgg"})
    message = load_error(path)
    assert str(path) in message and "cgg" in message


def test_field_shape_must_match_header(tmp_path):
    head, _ = synthetic(lengths=(10.0, 17.5))
    _, data = synthetic()
    path = write_table(tmp_path, head=head, data=data)
    message = load_error(path)
    assert str(path) in message and "shape" in message


def test_field_that_is_not_finite_names_the_file(tmp_path):
    head, data = synthetic()
    data["vdsat"][0, 0, 3, 3] = np.nan
    path = write_table(tmp_path, head=head, data=data)
    message = load_error(path)
    assert str(path) in message and "vdsat" in message


def test_point_off_the_grid_is_refused(tmp_path):
    table = tables.load(write_table(tmp_path), "tt", 27)
    with pytest.raises(TablesError, match="vgs 1.25"):
        table.point("vth", 17.5, 8.75, 1.25, 1.0)
    with pytest.raises(TablesError, match="length 15"):
        table.point("vth", 15.0, 8.75, 1.5, 1.0)


def test_failed_write_keeps_the_older_table(tmp_path):
    path = write_table(tmp_path)
    before = path.read_bytes()
    head, data = synthetic()
    del data["cgg"]

    with pytest.raises(KeyError):
        tables.write(path, head, data)

    assert path.read_bytes() == before
    assert sorted(tmp_path.iterdir()) == [path]


# sweep and fields

def test_step_must_divide_the_range():
    with pytest.raises(TablesError, match="0.07"):
        tables.grid(0.07)
    assert tables.grid().size == 121


def test_deck_ties_body_to_source_and_sweeps_gate_outside():
    deck = tables.deck("fs", -40, (10.0, 20.0), (5.0,), STEP)

    assert deck.splitlines()[0] == f"{spice.DEVICE} table at fs -40 C"
    assert f"X1 d g 0 0 {spice.DEVICE} L=20 W=5 nf=1" in deck
    assert ".dc Vd 0 3 0.5 Vg 0 3 0.5" in deck
    assert "parameters_fet_fs.spice" in deck and ".temp -40" in deck


def fake_vectors(lengths, widths, swap=False):
    """Vectors as ngspice returns them, each quantity a known function of bias and device."""
    voltages = tables.grid(STEP)
    gate, drain = np.meshgrid(voltages, voltages, indexing="ij")
    vectors = {"v(d)": (gate if swap else drain).ravel(), "v(g)": (drain if swap else gate).ravel()}
    for index in range(len(lengths) * len(widths)):
        names = tables.vector_names(index)
        vectors[names["id"]] = ((index + 1) * 1e-6 * (gate + 0.1) * drain).ravel()
        vectors[names["gm"]] = ((index + 1) * 2e-6 * drain).ravel()
        vectors[names["gds"]] = np.full(gate.size, index * 1e-9)
        vectors[names["vth"]] = np.full(gate.size, 0.8 + index / 100)
        vectors[names["vdsat"]] = (0.7 * gate).ravel()
        vectors[names["cgg"]] = np.full(gate.size, (index + 1) * 1e-13)
    return vectors


def test_fields_place_each_device_and_bias():
    lengths, widths = (10.0, 20.0), (5.0, 12.5)
    run = tables.sweep("tt", 27, lengths, widths, STEP)

    data = tables.fields(run, fake_vectors(lengths, widths), tables.grid(STEP), lengths, widths)

    # device 2 is L = 20 um, W = 5 um, and the point is Vgs = 1.5 V, Vds = 0.5 V
    point = (1, 0, 3, 1)
    assert data["id_per_w"][point] == pytest.approx(3e-6 * 1.6 * 0.5 / 5.0)
    assert data["gm_per_id"][point] == pytest.approx(2 / 1.6)
    assert data["gds"][point] == pytest.approx(2e-9)
    assert data["cgg"][point] == pytest.approx(3e-13)
    assert data["triode_margin"][point] == pytest.approx((1.5 - 0.82) - 0.5)
    assert data["follower_margin"][point] == pytest.approx(0.5 - 0.7 * 1.5)
    assert np.all(np.isnan(data["gm_per_id"][..., 0]))


def test_fields_refuse_a_sweep_in_the_other_order():
    run = tables.sweep("tt", 27, LENGTHS, WIDTHS, STEP)
    with pytest.raises(TablesError, match="Vgs-major"):
        tables.fields(run, fake_vectors(LENGTHS, WIDTHS, swap=True), tables.grid(STEP), LENGTHS, WIDTHS)


def test_fields_refuse_a_short_sweep():
    run = tables.sweep("tt", 27, LENGTHS, WIDTHS, STEP)
    vectors = {name: values[:-1] for name, values in fake_vectors(LENGTHS, WIDTHS).items()}
    with pytest.raises(TablesError, match="48 points"):
        tables.fields(run, vectors, tables.grid(STEP), LENGTHS, WIDTHS)


def test_zero_current_in_saturation_fails():
    run = tables.sweep("tt", 27, LENGTHS, WIDTHS, STEP)
    vectors = fake_vectors(LENGTHS, WIDTHS)
    vectors[tables.vector_names(0)["id"]][0 * 7 + 2] = 0.0
    vectors[tables.vector_names(0)["gm"]][0 * 7 + 2] = 0.0
    with pytest.raises(TablesError, match="ID is not positive"):
        tables.fields(run, vectors, tables.grid(STEP), LENGTHS, WIDTHS)


# a small table of the kit's device, built the way make tables builds them

@pytest.fixture(scope="module")
def small_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    paths = tables.build(folder, processes=(PROCESS,), temperatures=(TEMPERATURE,),
                         lengths=LENGTHS, finger_widths=WIDTHS, step=STEP, workers=1)
    assert paths == [folder / tables.table_name(PROCESS, TEMPERATURE)]
    assert not list(folder.rglob("*.raw"))
    return tables.load(paths[0], PROCESS, TEMPERATURE)


def operating_point(tmp_path):
    """ID, gm and the model's own figures of the same device, each gate on a source of its own."""
    lines = ["operating point of the table check", spice.model_header(PROCESS, TEMPERATURE).rstrip()]
    for index, gate in enumerate((VGS, VGS - GATE_STEP, VGS + GATE_STEP)):
        lines += [f"Vd{index} d{index} 0 {VDS}", f"Vg{index} g{index} 0 {gate}",
                  f"X{index} d{index} g{index} 0 0 {spice.DEVICE} L={LENGTHS[0]} W={WIDTHS[0]} nf=1"]
    device = f"@m.x0.m{spice.DEVICE}"
    lines += [f".save all {' '.join(f'{device}[{name}]' for name in ('gm', 'gds', 'vth', 'vdsat', 'cgg'))}",
              ".op", ".end"]
    vectors = ("i(vd0)", "i(vd1)", "i(vd2)", f"{device}[gm]", f"{device}[gds]", f"v({device}[vth])",
               f"v({device}[vdsat])", f"{device}[cgg]")
    result = {name: float(values[0]) for name, values in
              spice.run("\n".join(lines) + "\n", vectors, tmp_path / "op").items()}
    return {
        "id": -result["i(vd0)"],
        "gm_difference": (result["i(vd1)"] - result["i(vd2)"]) / (2 * GATE_STEP),
        "gm": result[f"{device}[gm]"],
        "gds": result[f"{device}[gds]"],
        "vth": result[f"v({device}[vth])"],
        "vdsat": result[f"v({device}[vdsat])"],
        "cgg": result[f"{device}[cgg]"],
    }


def test_table_point_matches_an_operating_point(small_table, tmp_path):
    op = operating_point(tmp_path)

    def figure(field):
        return small_table.point(field, LENGTHS[0], WIDTHS[0], VGS, VDS)

    id_table = figure("id_per_w") * WIDTHS[0]
    gm_table = figure("gm_per_id") * id_table
    assert id_table == pytest.approx(op["id"], rel=0.01)
    assert gm_table == pytest.approx(op["gm"], rel=0.01)
    assert gm_table == pytest.approx(op["gm_difference"], rel=0.01)
    assert figure("vth") == pytest.approx(op["vth"], rel=0.01)
    assert figure("vdsat") == pytest.approx(op["vdsat"], rel=0.01)
    assert figure("gds") == pytest.approx(op["gds"], rel=0.01)
    assert figure("cgg") == pytest.approx(op["cgg"], rel=0.01)
    assert figure("triode_margin") == pytest.approx((VGS - op["vth"]) - VDS, abs=1e-3)
    assert figure("follower_margin") == pytest.approx(VDS - op["vdsat"], abs=1e-3)


def along_vds(table, field, vgs):
    return table.data[field][0, 0, table.index(LENGTHS[0], WIDTHS[0], vgs, 0.0)[2], :]


def along_vgs(table, field, vds):
    return table.data[field][0, 0, :, table.index(LENGTHS[0], WIDTHS[0], 0.0, vds)[3]]


def test_quantities_follow_the_sweep(small_table):
    # current rises with gate and drain, and flattens past Vdsat
    assert np.all(np.diff(along_vgs(small_table, "id_per_w", 1.0)) > 0)
    assert np.all(np.diff(along_vds(small_table, "id_per_w", 1.5)) > 0)
    gds = along_vds(small_table, "gds", 1.5)
    assert gds[0] > 100 * gds[-1]

    # gm/ID falls from weak into strong inversion
    assert np.all(np.diff(along_vgs(small_table, "gm_per_id", 1.0)) < 0)

    # the model's Vdsat rises with the gate and stays below Vgs - Vth once the device is on
    vdsat = along_vgs(small_table, "vdsat", 1.0)
    overdrive = small_table.vgs - along_vgs(small_table, "vth", 1.0)
    assert np.all(np.diff(vdsat) > 0)
    assert np.all(vdsat[overdrive > 0.1] < overdrive[overdrive > 0.1])

    # Vth of a long device with its body on its source hardly moves
    vth = small_table.data["vth"]
    assert vth.max() - vth.min() < 0.01

    # the channel adds to Cgg once the device is on
    cgg = along_vgs(small_table, "cgg", 0.0)
    assert cgg[-1] > 1.5 * cgg[0]

    # at Vgs = 1.5 V, Vds = 0.5 V is triode and 1.0 V is saturation by either margin
    triode = along_vds(small_table, "triode_margin", 1.5)
    follower = along_vds(small_table, "follower_margin", 1.5)
    assert triode[1] > 0 > triode[2]
    assert follower[1] < 0 < follower[2]


# command line

@pytest.fixture
def recorded_build(monkeypatch):
    calls = []

    def build(out, workers=None):
        calls.append(workers)
        return []

    monkeypatch.setattr(tables, "build", build)
    return calls


def test_workers_come_from_the_option(recorded_build, monkeypatch, tmp_path):
    monkeypatch.setenv("DRAMUL_WORKERS", "3")
    assert tables.main(["--out", str(tmp_path), "--workers", "2"]) == 0
    assert recorded_build == [2]


def test_workers_come_from_the_environment(recorded_build, monkeypatch, tmp_path):
    monkeypatch.setenv("DRAMUL_WORKERS", "3")
    assert tables.main(["--out", str(tmp_path)]) == 0
    assert recorded_build == [3]


def test_failed_build_exits_non_zero_with_its_message(monkeypatch, capsys, tmp_path):
    def build(out, workers=None):
        raise TablesError("run ss_125: the swept voltages are not the table's grid in Vgs-major order")

    monkeypatch.setattr(tables, "build", build)

    assert tables.main(["--out", str(tmp_path)]) == 1
    assert "run ss_125" in capsys.readouterr().err
