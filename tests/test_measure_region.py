from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from bench_decks import header, netlist_bench
from dramul import measure
from dramul.cell import REFERENCE

CASES = Path(__file__).parent / "cases"
UNITS = CASES / "region_units.spice"
DUT = "xdut"

# the four operating points in the order of the nested sweep, x inner
POINTS = ((-0.15, -0.15), (0.15, -0.15), (-0.15, 0.15), (0.15, 0.15))


def variant(tmp_path, old, new):
    text = UNITS.read_text()
    assert old in text
    path = tmp_path / "cell.spice"
    path.write_text(text.replace(old, new))
    return path


def map_error(path):
    with pytest.raises(measure.MeasureError) as caught:
        measure.cell_instances(path)
    return str(caught.value)


def vectors(instances, settings=None):
    """Operating points in which every triode unit has 400 mV of margin and every follower 1200 mV,
    apart from the values given as {(instance, point index): {quantity: volts}}."""
    settings = settings or {}
    result = {"v(x)": np.array([x for x, _ in POINTS]), "v(y)": np.array([y for _, y in POINTS])}
    for instance in instances:
        base = ({"vgs": 1.5, "vds": 0.3, "vth": 0.8, "vdsat": 0.5} if instance.kind == "triode"
                else {"vgs": 1.4, "vds": 1.5, "vth": 0.8, "vdsat": 0.3})
        if instance.swapped:
            # the model reports an exchanged unit from its netlist source, the role's drain
            base["vgs"], base["vds"] = base["vgs"] - base["vds"], -base["vds"]
        for quantity in measure.QUANTITIES:
            values = [settings.get((instance.name, index), {}).get(quantity, base[quantity]) for index in range(4)]
            result[f"v({measure.probe(DUT, instance.name, quantity)})"] = np.array(values)
    return result


@pytest.fixture
def instances():
    return measure.cell_instances(UNITS)[0]


def figures(instances, settings):
    rows = measure.region_margins(Path("run"), DUT, instances, vectors(instances, settings))
    return measure.region_figures(rows), rows


# instance map

def test_two_units_a_role_and_the_dummies_left_out():
    instances, dummies = measure.cell_instances(UNITS)

    assert Counter(i.role for i in instances) == {f"M{n}": 2 for n in range(1, 9)}
    assert sorted(dummies) == ["X1", "X18", "X8"]
    assert {i.name for i in instances if i.role == "M1"} == {"X11", "X15"}


def test_unit_with_drain_and_source_exchanged_keeps_its_role():
    instances, _ = measure.cell_instances(UNITS)
    unit = next(i for i in instances if i.name == "X17")

    assert (unit.role, unit.swapped) == ("M8", True)


def test_body_on_a_wrong_net_keeps_the_role(tmp_path):
    path = variant(tmp_path, "X11 n1 xp_hi z z ", "X11 n1 xp_hi z vss ")

    instances, _ = measure.cell_instances(path)
    unit = next(i for i in instances if i.name == "X11")
    assert (unit.role, unit.body) == ("M1", "vss")


def test_missing_role_fails(tmp_path):
    text = UNITS.read_text().splitlines(keepends=True)
    path = tmp_path / "cell.spice"
    path.write_text("".join(line for line in text if not line.startswith(("X6 ", "X16 "))))

    message = map_error(path)
    assert str(path) in message and "no instance of M7" in message


def test_unknown_instance_fails(tmp_path):
    path = variant(tmp_path, "X2 n3 xn_hi z z ", "X2 n3 xp_hi z z ")

    message = map_error(path)
    assert str(path) in message and "X2" in message and "matches no role" in message


def test_gate_on_vdd_is_no_dummy(tmp_path):
    path = variant(tmp_path, "X1 vss vss vss vss ", "X1 vss vdd vss vss ")
    assert "X1" in map_error(path)


def test_other_device_model_fails(tmp_path):
    path = variant(tmp_path, "X8 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5",
                   "X8 vss vss vss vss sky130_fd_pr__pfet_g5v0d10v5")
    assert "X8" in map_error(path) and "pfet" in map_error(path)


def test_missing_cell_fails(tmp_path):
    path = variant(tmp_path, ".subckt stacked_multiplier ", ".subckt other_cell ")
    assert "no .subckt stacked_multiplier" in map_error(path)


def test_missing_netlist_names_it(tmp_path):
    path = tmp_path / "absent.spice"
    assert str(path) in map_error(path)


def test_continued_lines_and_quoted_parameters_are_read(tmp_path):
    text = UNITS.read_text().replace(
        "X11 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 ad=2.5375",
        "X11 n1 xp_hi z z sky130_fd_pr__nfet_g5v0d10v5 ad='int((nf+1)/2) * W/nf * 0.29'\n+ nf=1")
    path = tmp_path / "cell.spice"
    path.write_text(text)

    instances, _ = measure.cell_instances(path)
    assert next(i for i in instances if i.name == "X11").role == "M1"


# margins

def test_defaults_give_the_planted_margins(instances):
    result, _ = figures(instances, {})
    assert result == pytest.approx({"triode_margin_mv": 400.0, "follower_margin_mv": 1200.0,
                                    "triode_vdsat_margin_mv": 200.0})


@pytest.mark.parametrize("first, second", [(0.10, 0.12), (0.12, 0.10)])
def test_least_triode_margin_in_both_orders(instances, first, second):
    settings = {("X11", 2): {"vds": 1.5 - 0.8 - first}, ("X15", 1): {"vds": 1.5 - 0.8 - second}}

    result, rows = figures(instances, settings)

    assert result["triode_margin_mv"] == pytest.approx(100.0)
    worst = measure.least(rows, "triode_margin")
    assert (worst["instance"], worst["x"], worst["y"]) == (("X11", -0.15, 0.15) if first < second
                                                           else ("X15", 0.15, -0.15))


@pytest.mark.parametrize("first, second", [(0.06, 0.09), (0.09, 0.06)])
def test_least_follower_margin_in_both_orders(instances, first, second):
    settings = {("X10", 0): {"vds": 0.3 + first}, ("X14", 3): {"vds": 0.3 + second}}

    result, rows = figures(instances, settings)

    assert result["follower_margin_mv"] == pytest.approx(60.0)
    assert measure.least(rows, "follower_margin")["instance"] == ("X10" if first < second else "X14")


@pytest.mark.parametrize("first, second", [(0.02, 0.03), (0.03, 0.02)])
def test_least_vdsat_margin_in_both_orders(instances, first, second):
    settings = {("X3", 1): {"vdsat": 0.3 + first}, ("X9", 1): {"vdsat": 0.3 + second}}

    result, rows = figures(instances, settings)

    assert result["triode_vdsat_margin_mv"] == pytest.approx(20.0)
    assert result["triode_margin_mv"] == pytest.approx(400.0)
    assert measure.least(rows, "triode_vdsat_margin")["instance"] == ("X3" if first < second else "X9")


def test_exchanged_unit_is_measured_from_its_role_source(instances):
    # X17 is M8 written drain-to-source, so the model sees Vds = -1.1 V and Vgs = Vgd
    settings = {("X17", 0): {"vgs": 1.4 - 1.1, "vds": -1.1, "vdsat": 0.3}}

    result, rows = figures(instances, settings)

    row = next(r for r in rows if r["instance"] == "X17" and r["x"] == -0.15 and r["y"] == -0.15)
    assert (row["vgs"], row["vds"]) == pytest.approx((1.4, 1.1))
    assert result["follower_margin_mv"] == pytest.approx(800.0)


def test_value_that_is_not_finite_fails(instances):
    with pytest.raises(measure.MeasureError, match="not finite"):
        figures(instances, {("X4", 2): {"vth": float("nan")}})


def test_points_off_the_square_fail(instances):
    data = vectors(instances)
    data["v(x)"] = np.array([-0.15, 0.15, -0.15, 0.1])

    with pytest.raises(measure.MeasureError, match="four corners"):
        measure.region_margins(Path("run"), DUT, instances, data)


# deck

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return netlist_bench("region", tmp_path_factory.mktemp("bench"))


def test_deck_drops_the_bench_copy_of_the_cell(bench, instances):
    body, dut = measure.bench_body(bench)
    deck = measure.region_deck(body, Path("/h/header.spice"), Path("/n/cells.spice"), dut, instances)

    assert dut == DUT
    assert not any(line.lower().startswith((".subckt", ".ends")) for line in deck.splitlines())
    assert ".include /h/header.spice" in deck and ".include /n/cells.spice" in deck
    assert deck.lower().count(".dc ") == 1 and deck.rstrip().endswith(".end")
    for instance in instances:
        assert all(measure.probe(dut, instance.name, q) in deck for q in measure.QUANTITIES)


def test_bench_without_the_cell_fails(tmp_path, bench):
    path = tmp_path / "region.spice"
    path.write_text("\n".join(line for line in bench.read_text().splitlines() if not line.startswith("xdut ")))

    with pytest.raises(measure.MeasureError, match="no instance of stacked_multiplier"):
        measure.bench_body(path)


def test_bench_without_analysis_fails(tmp_path, bench):
    path = tmp_path / "region.spice"
    path.write_text("\n".join(line for line in bench.read_text().splitlines() if not line.startswith(".dc ")))

    with pytest.raises(measure.MeasureError, match="no .dc analysis"):
        measure.bench_body(path)


# runs of the kit's devices

def test_body_on_vss_still_gives_a_figure_at_its_real_threshold(tmp_path, bench):
    model = header(tmp_path / "header.spice")
    wrong = variant(tmp_path, "X11 n1 xp_hi z z ", "X11 n1 xp_hi z vss ")
    right = tmp_path / "right.spice"
    right.write_text(UNITS.read_text())

    clean = measure.region(bench, model, right, tmp_path / "clean")
    faulty = measure.region(bench, model, wrong, tmp_path / "faulty")

    assert np.isfinite(list(faulty.values())).all()
    assert faulty["triode_margin_mv"] < clean["triode_margin_mv"] - 100
    table = (tmp_path / "faulty" / measure.REGION_TABLE).read_text().splitlines()
    thresholds = {line.split(",")[0]: float(line.split(",")[7]) for line in table[1:] if ",-0.15,0.15," in line}
    assert thresholds["X11"] > thresholds["X15"] + 0.1


def test_failed_simulation_exits_non_zero(tmp_path, bench, monkeypatch, capsys):
    model = tmp_path / "header.spice"
    model.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(UNITS.read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(model))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert measure.main(["region", "--bench", str(bench)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ngspice" in captured.err


def test_command_outside_signoff_fails(monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)

    assert measure.main(["region", "--bench", str(bench)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# parallel reference

REFERENCE_UNITS = CASES / "reference_units.spice"


def reference_variant(tmp_path, old, new):
    text = REFERENCE_UNITS.read_text()
    assert old in text
    path = tmp_path / "reference.spice"
    path.write_text(text.replace(old, new))
    return path


def reference_map_error(path):
    with pytest.raises(measure.MeasureError) as caught:
        measure.cell_instances(path, REFERENCE)
    return str(caught.value)


def test_reference_units_map_to_its_roles():
    instances, dummies = measure.cell_instances(REFERENCE_UNITS, REFERENCE)

    assert Counter(i.role for i in instances) == {f"M{n}": 2 for n in range(1, 9)}
    assert sorted(dummies) == ["X1", "X18", "X8"]
    assert {i.name for i in instances if i.role == "M5"} == {"X4", "X12"}
    assert {(i.role, i.kind) for i in instances if i.name in ("X11", "X0")} == {("M1", "triode"), ("M8", "follower")}
    assert [(i.name, i.role) for i in instances if i.swapped] == [("X14", "M6")]


def test_reference_body_on_a_wrong_net_keeps_the_role(tmp_path):
    path = reference_variant(tmp_path, "X4 io1 yp_lo n1 n1 ", "X4 io1 yp_lo n1 vss ")

    unit = next(i for i in measure.cell_instances(path, REFERENCE)[0] if i.name == "X4")
    assert (unit.role, unit.body) == ("M5", "vss")


def test_reference_instance_of_no_role_fails(tmp_path):
    path = reference_variant(tmp_path, "X2 n3 xn_lo vss vss ", "X2 n3 yp_lo vss vss ")

    message = reference_map_error(path)
    assert str(path) in message and "X2" in message and "matches no role" in message


def test_reference_instance_of_a_stacked_role_fails(tmp_path):
    path = reference_variant(tmp_path, "X2 n3 xn_lo vss vss ", "X2 n3 xn_hi z z ")
    assert "X2" in reference_map_error(path)


def test_reference_missing_role_fails(tmp_path):
    text = REFERENCE_UNITS.read_text().splitlines(keepends=True)
    path = tmp_path / "reference.spice"
    path.write_text("".join(line for line in text if not line.startswith(("X4 ", "X12 "))))

    assert "no instance of M5" in reference_map_error(path)


def test_stacked_netlist_read_as_the_reference_fails():
    assert "no .subckt parallel_reference" in reference_map_error(UNITS)


def test_reference_netlist_read_as_the_stacked_cell_fails():
    assert "no .subckt stacked_multiplier" in map_error(REFERENCE_UNITS)


@pytest.fixture(scope="module")
def reference_bench(tmp_path_factory):
    return netlist_bench("reference_region", tmp_path_factory.mktemp("reference_bench"))


def test_reference_bench_body_finds_its_cell(reference_bench):
    body, dut = measure.bench_body(reference_bench, REFERENCE)

    assert dut == DUT and "Vio1 io1 0 {vdd/2}" in body
    with pytest.raises(measure.MeasureError, match="no instance of stacked_multiplier"):
        measure.bench_body(reference_bench)


def test_reference_body_on_vss_still_gives_a_figure_at_its_real_threshold(tmp_path, reference_bench):
    model = header(tmp_path / "header.spice")
    right = tmp_path / "right.spice"
    right.write_text(REFERENCE_UNITS.read_text())
    wrong = reference_variant(tmp_path, "X4 io1 yp_lo n1 n1 ", "X4 io1 yp_lo n1 vss ")

    clean = measure.region(reference_bench, model, right, tmp_path / "clean", REFERENCE)
    faulty = measure.region(reference_bench, model, wrong, tmp_path / "faulty", REFERENCE)

    assert np.isfinite(list(faulty.values())).all()
    # X12, M5's other unit, still sets n1, so M1's margin barely moves
    assert faulty["triode_margin_mv"] == pytest.approx(clean["triode_margin_mv"], abs=1.0)
    table = (tmp_path / "faulty" / measure.REGION_TABLE).read_text().splitlines()
    thresholds = {line.split(",")[0]: float(line.split(",")[7]) for line in table[1:] if ",-0.15,0.15," in line}
    assert thresholds["X4"] > thresholds["X12"] + 0.1


def test_reference_command_runs_on_the_netlist_it_is_given(tmp_path, reference_bench, monkeypatch, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(REFERENCE_UNITS.read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path / "header.spice")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert measure.main(["region", "--cell", "parallel_reference", "--bench", str(reference_bench)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"triode_margin_mv", "follower_margin_mv", "triode_vdsat_margin_mv"}
    assert float(printed["triode_margin_mv"]) > 0


def test_reference_command_on_a_stacked_netlist_fails(tmp_path, reference_bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path / "header.spice")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(UNITS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert measure.main(["region", "--cell", "parallel_reference", "--bench", str(reference_bench)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no .subckt parallel_reference" in captured.err
