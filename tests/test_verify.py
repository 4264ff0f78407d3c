import copy
import csv
import dataclasses
import io
import re
import shutil
import sys
from pathlib import Path

import pytest

from dramul import search, sizing, verify
from dramul.verify import Compared, VerifyError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = sizing.load_limits(ROOT / "signoff" / "stacked_multiplier.limits.toml")
BANDS = sizing.load_bands(ROOT / "design" / "guard_bands.toml")
BLOCK_BANDS = sizing.load_bands(ROOT / "design" / "differential_guard_bands.toml")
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


# 10 mV under a 62 mV prediction and 5 uA over 250 uA sit exactly on their bands
@pytest.mark.parametrize("row, figures, values", [
    ("triode_margin", {}, {TYPICAL: [52.0], SLOW: [62.0]}),
    ("supply_current", {"supply_ua": 250.0}, {TYPICAL: [255.0], SLOW: [250.0]}),
])
def test_figure_exactly_on_its_band_leaves_the_band(row, figures, values):
    compared = verify.compare(LIMITS, prediction(**figures), {row: values})

    assert verify.grown_bands(BANDS, compared, 1, "round1") == {}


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
    assert verify.bands_text(BLOCK_BANDS, verify.DIFFERENTIAL) == \
        (ROOT / "design" / "differential_guard_bands.toml").read_text()


def test_block_bands_header_names_the_block_limits():
    header = verify.bands_text(BLOCK_BANDS, verify.DIFFERENTIAL).split("\n\n")[0]

    assert "signoff/differential_multiplier.limits.toml" in header
    assert "signoff/stacked_multiplier.limits.toml" not in header


# two lines of the spec/values.csv that `signoff sim offset --schematic --samples 40` left, with its table's
# worst figure of -7.8381 % at this condition
def test_offset_ends_of_a_signoff_run():
    values = verify.read_values(Path(__file__).parent / "fixtures" / "offset_values.csv")
    mean, sigma, low, high = verify.offset_samples(values["offset"])[("slow_nmos_fast_pmos", 5.0, 125.0)]
    assert low == pytest.approx(-7.8381, abs=1e-4) and high == pytest.approx(7.2499, abs=1e-4)
    assert sigma == pytest.approx(2.5147, abs=1e-4)


# conditions and the prediction

def test_place_of_a_sample_row_is_read_as_its_condition():
    key = verify.condition_key("slow_nmos_fast_pmos temp=125 vdd=5.0, 3sigma of 40 samples", "values.csv")
    assert key == ("slow_nmos_fast_pmos", 5.0, 125.0)

    with pytest.raises(VerifyError, match="values.csv: the place 'slow at 5 V' is not"):
        verify.condition_key("slow at 5 V", "values.csv")


def test_described_condition_reads_as_corner_supply_and_temperature():
    assert verify.describe(SLOW) == "slow 5 V 125 C"
    assert verify.describe(("typical", 3.3, -40.0)) == "typical 3.3 V -40 C"


PREDICTED = {"supply_ua": 270.0, "divider_ua": 20.0, "km_ua_per_v2": 236.0, "full_scale_ua": 5.31,
             "offset_full_scale_ua": 5.31, "linearity_pct": 1.7, "x_feedthrough_pct": 0.1, "y_feedthrough_pct": 0.1,
             "triode_margin_mv": 62.0, "follower_margin_mv": 80.0, "offset_mean_pct": 0.0, "offset_sigma_pct": 2.5,
             "offset_low_pct": -7.5, "offset_high_pct": 7.5, "bandwidth_mhz": 150.0}


def prediction_csv():
    """prediction.csv as make sizes writes it, for TYPICAL and SLOW."""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "process", "res", "vdd_v", "temp_c", *search.PREDICTED, "area_um2"])
    for (corner, vdd, temp), process in ((TYPICAL, "tt"), (SLOW, "ss")):
        writer.writerow([corner, process, "nominal", f"{vdd:g}", f"{temp:g}",
                         *(f"{PREDICTED[name]:.6g}" for name in search.PREDICTED), "12000.0"])
    return stream.getvalue()


def test_prediction_is_read_by_condition(tmp_path):
    path = tmp_path / "prediction.csv"
    path.write_text(prediction_csv())

    table = verify.read_prediction(path)

    assert set(table) == {TYPICAL, SLOW}
    assert table[SLOW] == {**PREDICTED, "area_um2": 12000.0}


@pytest.mark.parametrize("text, named", [(None, "file not found"), ("corner,process,res,vdd_v,temp_c,supply_ua\n",
                                                                    "no predicted figures")])
def test_missing_or_empty_prediction_names_the_file(tmp_path, text, named):
    path = tmp_path / "prediction.csv"
    if text is not None:
        path.write_text(text)

    with pytest.raises(VerifyError) as caught:
        verify.read_prediction(path)
    assert str(path) in str(caught.value) and named in str(caught.value)


# comparison and errors

def block_limits():
    request = dataclasses.replace(verify.DIFFERENTIAL, target=dataclasses.replace(
        verify.DIFFERENTIAL.target, limits=ROOT / verify.DIFFERENTIAL.limits))
    return verify.load_limits(request)


def test_block_limits_add_the_balance_row_in_the_file_order():
    limits, figures = block_limits()

    assert list(limits.rows) == ["supply_current", "triode_margin", "follower_margin", "linearity", "output_balance",
                                 "x_feedthrough", "y_feedthrough", "offset", "bandwidth"]
    assert limits.rows["output_balance"].low == 0.99 and limits.rows["output_balance"].high is None
    assert figures == {"output_balance": "kd_balance"}


def test_binding_row_that_no_bench_measures_fails():
    request = dataclasses.replace(verify.STACKED, target=dataclasses.replace(
        verify.STACKED.target, limits=ROOT / verify.DIFFERENTIAL.limits))

    with pytest.raises(VerifyError, match="differential_multiplier.limits.toml: no bench of the check measures "
                                          "output_balance"):
        verify.load_limits(request)


# The model's balance is 1 by construction, so the row is read on the schematic alone, even where it misses.
def test_unmodelled_balance_is_compared_without_a_prediction_and_grows_no_band():
    limits, figures = block_limits()
    values = {"output_balance": {TYPICAL: [0.9998], SLOW: [0.95]}, "linearity": {TYPICAL: [1.6], SLOW: [1.9]}}

    compared = verify.compare(limits, prediction(), values, figures)

    entry = compared[("output_balance", "kd_balance")]
    assert (entry.side, entry.predicted, entry.worst(2)) == ("low", False, (SLOW, None, 0.95))
    assert verify.grown_bands(BLOCK_BANDS, compared, 1, "round1") == {}


# linearity's band is 0.3 absolute: 1.99 % against 1.7 % predicted stays inside, 2.01 % grows it to
# 1.25 x 0.31, 0.4
@pytest.mark.parametrize("simulated, grows", [(1.99, False), (2.01, True)])
def test_block_linearity_band_grows_only_past_its_band(simulated, grows):
    limits, figures = block_limits()
    values = {"linearity": {TYPICAL: [1.6], SLOW: [simulated]}, "output_balance": {SLOW: [0.999]}}

    grown = verify.grown_bands(BLOCK_BANDS, verify.compare(limits, prediction(), values, figures), 1, "round1")

    assert list(grown) == (["linearity"] if grows else [])
    if grows:
        assert grown["linearity"].value == pytest.approx(0.4)
        assert "linearity_pct 2.01 on the schematic against 1.7" in grown["linearity"].history[-1]

@pytest.mark.parametrize("ends", ([-7.0, 5.0], [5.0, -7.0]))
def test_offset_row_compares_each_end_with_its_own_prediction(ends):
    compared = verify.compare(LIMITS, prediction(), {"offset": {SLOW: ends}})

    low, high = compared[("offset", "offset_low_pct")], compared[("offset", "offset_high_pct")]
    assert (low.side, low.points) == ("low", [(SLOW, -7.5, -7.0)])
    assert (high.side, high.points) == ("high", [(SLOW, 7.5, 5.0)])


def test_offset_at_a_condition_the_prediction_lacks_fails():
    with pytest.raises(VerifyError, match="offset at .*the prediction has no such condition"):
        verify.compare(LIMITS, {TYPICAL: prediction()[TYPICAL]}, {"offset": {SLOW: [-7.0, 5.0]}})


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_error_of_a_row_is_found_in_either_order(reverse):
    points = [(TYPICAL, 270.0, 265.0), (SLOW, 270.0, 280.0)]
    entry = Compared("supply_current", "supply_ua", "high", points[::-1] if reverse else points)

    assert entry.error() == (10.0, SLOW, 270.0, 280.0)


# 52 against 50 is 4 %, 2 and x 1.04; 40 against 50 is 20 %, 10 and x 1.25
@pytest.mark.parametrize("kind, size", [("relative", 0.2), ("absolute", 10.0), ("factor", 1.25)])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_model_error_is_found_in_either_order(kind, size, reverse):
    points = [(TYPICAL, 50.0, 52.0), (SLOW, 50.0, 40.0)]

    found = verify.largest("triode margin", points[::-1] if reverse else points, kind)

    assert found == ("triode margin", kind, pytest.approx(size), SLOW, 50.0, 40.0)


# make and signoff sim, stubbed

SIMULATED = {
    "transfer": {"supply_current": {TYPICAL: [268.0], SLOW: [275.0]},
                 "linearity": {TYPICAL: [1.6], SLOW: [1.9]},
                 "x_feedthrough": {TYPICAL: [0.2], SLOW: [0.3]},
                 "y_feedthrough": {TYPICAL: [0.2], SLOW: [0.1]}},
    "region": {"triode_margin": {TYPICAL: [65.0], SLOW: [60.0]},
               "follower_margin": {TYPICAL: [82.0], SLOW: [77.0]}},
    "offset": {"offset": {TYPICAL: [-7.0, 7.0], SLOW: [-7.838129354759834, 7.249933664759833]}},
    "bandwidth": {"bandwidth": {TYPICAL: [160.0], SLOW: [140.0]}},
}
PRINTED_KM = {TYPICAL: 240.0, SLOW: 230.0}
UNITS = {"supply_current": "uA", "triode_margin": "mV", "follower_margin": "mV", "bandwidth": "MHz"}


def where(condition):
    corner, vdd, temp = condition
    return f"{corner} temp={temp:g} vdd={vdd}"


def run_folder(target, bench, condition):
    """A run folder named as signoff names it, from the run's place."""
    return target / "spec" / bench / re.sub(r"[^\w.+-]", "_", where(condition))


def leave_run(target, bench, rows):
    """spec/values.csv, and a post.log a transfer run, as `signoff sim --out target` leaves them."""
    spec = target / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    with open(spec / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for name, points in rows.items():
            for condition, samples in points.items():
                place = where(condition) + (", 3sigma of 40 samples" if name == "offset" else "")
                table.writerows([name, place, value, UNITS.get(name, "%"), "schematic"] for value in samples)
    if bench == "transfer":
        for condition, km in PRINTED_KM.items():
            run = run_folder(target, bench, condition)
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"supply_ua = {rows['supply_current'][condition][0]:g}\n"
                                          f"km_ua_per_v2 = {km:g}\n")


# the block's transfer post prints kd_balance, which signoff writes as output_balance
BLOCK_SIMULATED = {**SIMULATED, "transfer": {**SIMULATED["transfer"],
                                             "output_balance": {TYPICAL: [0.9998], SLOW: [0.9991]}}}


class Signoff:
    """verify.run_command in place of make and signoff sim, leaving the files each would leave."""

    def __init__(self, out, request=verify.STACKED):
        self.out = out
        self.request = request
        self.simulated = copy.deepcopy(BLOCK_SIMULATED if request.cell == verify.DIFFERENTIAL.cell else SIMULATED)
        self.commands = []

    def __call__(self, command, log):
        self.commands.append(command)
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("")
        if command[:3] == ["make", "--no-print-directory", self.request.sizes_goal]:
            self.out.mkdir(parents=True, exist_ok=True)
            self.request.built_sizes(self.out).write_text("# sized\n")
            self.request.prediction(self.out).write_text(prediction_csv())
        elif command[:2] == ["signoff", "sim"]:
            bench = command[command.index("--schematic") - 1]
            leave_run(Path(command[command.index("--out") + 1]), bench, self.simulated[bench])

    def simulations(self):
        return [command for command in self.commands if command[0] == "signoff"]


def local(request, tmp_path):
    """The request with its sizes and guard bands swapped for copies under tmp_path, because verify writes them.
    Both cells' bands are copied, so that a test can see which one the check wrote."""
    for name in ("guard_bands.toml", "differential_guard_bands.toml"):
        (tmp_path / "design").mkdir(exist_ok=True)
        shutil.copyfile(ROOT / "design" / name, tmp_path / "design" / name)
    target = dataclasses.replace(request.target, limits=ROOT / request.limits, bands=tmp_path / request.bands)
    return dataclasses.replace(request, target=target, config=ROOT / request.config, sizes=tmp_path / request.sizes)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stub = Signoff(tmp_path / "sizing", local(verify.STACKED, tmp_path))
    monkeypatch.setattr(verify, "run_command", stub)
    return stub


@pytest.fixture
def block(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stub = Signoff(tmp_path / "sizing", local(verify.DIFFERENTIAL, tmp_path))
    monkeypatch.setattr(verify, "run_command", stub)
    return stub


# running

def test_command_output_goes_to_its_log(tmp_path):
    log = tmp_path / "round1" / "sizes.log"

    verify.run_command([sys.executable, "-c", "print('sized')"], log)

    assert log.read_text() == "sized\n"


def test_failed_command_names_its_log_and_shows_its_end(tmp_path):
    log = tmp_path / "round1" / "sizes.log"

    with pytest.raises(VerifyError) as caught:
        verify.run_command([sys.executable, "-c", "import sys; print('no tables'); sys.exit(3)"], log)
    assert "exited 3" in str(caught.value) and str(log) in str(caught.value)
    assert str(caught.value).endswith("no tables")


def test_benches_are_those_the_config_names(tmp_path):
    assert verify.configured_benches(ROOT / "signoff" / "stacked_multiplier.toml") == list(verify.BENCHES)
    assert verify.configured_benches(ROOT / "signoff" / "differential_multiplier.toml",
                                     verify.DIFFERENTIAL_BENCHES) == list(verify.DIFFERENTIAL_BENCHES)

    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "offset"\n\n[[bench]]\nname = "transfer"\n\n[[bench]]\nname = "tempco"\n')
    assert verify.configured_benches(config) == ["transfer", "offset"]

    with pytest.raises(VerifyError, match=str(tmp_path / "missing.toml")):
        verify.configured_benches(tmp_path / "missing.toml")


def test_sizes_are_built_copied_and_netlisted(signoff, tmp_path):
    verify.size_and_build(signoff.out, 3, tmp_path / "round1", signoff.request)

    assert signoff.commands == [["make", "--no-print-directory", "sizes", "WORKERS=3"],
                                ["make", "--no-print-directory", "schematics", "benches"]]
    assert (tmp_path / "design" / "sizes.toml").read_text() == "# sized\n"


def test_block_sizes_are_built_copied_and_netlisted(block, tmp_path):
    verify.size_and_build(block.out, 3, tmp_path / "round1", block.request)

    assert block.commands == [["make", "--no-print-directory", "differential-sizes", "WORKERS=3"],
                              ["make", "--no-print-directory", "differential-schematics", "differential-benches"]]
    assert (tmp_path / "design" / "differential_sizes.toml").read_text() == "# sized\n"
    assert not (tmp_path / "design" / "sizes.toml").exists()


def test_stacked_request_is_the_one_make_verify_sizes_always_ran():
    request = verify.STACKED

    assert request.target is search.TARGETS["stacked_multiplier"]
    assert (request.config, request.sizes) == (Path("signoff/stacked_multiplier.toml"), Path("design/sizes.toml"))
    assert (request.limits, request.bands) == (sizing.LIMITS_PATH, sizing.BANDS_PATH)
    assert (request.sizes_goal, request.build_goals) == ("sizes", ("schematics", "benches"))
    assert request.benches is verify.BENCHES
    out = Path("build/sizing")
    assert request.prediction(out) == out / "prediction.csv"
    assert request.report(out) == out / "report.md"
    assert request.rounds(out) == out / "verify"


def test_block_request_has_its_own_files_and_targets():
    request = verify.DIFFERENTIAL

    assert request.target is search.TARGETS["differential_multiplier"]
    assert request.config == Path("signoff/differential_multiplier.toml")
    assert request.sizes == Path("design/differential_sizes.toml")
    assert request.limits == Path("signoff/differential_multiplier.limits.toml")
    assert request.bands == Path("design/differential_guard_bands.toml")
    assert (request.sizes_goal, request.build_goals) == \
        ("differential-sizes", ("differential-schematics", "differential-benches"))
    assert "output_balance" in request.benches["transfer"][0]
    out = Path("build/sizing")
    assert request.prediction(out) == out / "differential_prediction.csv"
    assert request.report(out) == out / "differential_report.md"
    assert request.rounds(out) == out / "differential_verify"


def test_each_bench_is_simulated_once_on_the_schematic(signoff, tmp_path):
    folder = tmp_path / "round1"

    values = verify.simulate(list(verify.BENCHES), 3, folder, signoff.request)

    assert values == {name: points for rows in SIMULATED.values() for name, points in rows.items()}
    config = str(signoff.request.config)
    assert signoff.simulations() == [
        ["signoff", "sim", "-j", "3", "--out", str(folder / "transfer"), config, "transfer", "--schematic"],
        ["signoff", "sim", "-j", "3", "--out", str(folder / "region"), config, "region", "--schematic"],
        ["signoff", "sim", "-j", "3", "--out", str(folder / "offset"), config, "offset", "--schematic",
         "--samples", "40"],
        ["signoff", "sim", "-j", "3", "--out", str(folder / "bandwidth"), config, "bandwidth", "--schematic"]]


@pytest.mark.parametrize("text, named", [
    (None, "file not found"),
    ("row;where;value\nregion;typical temp=-40 vdd=3.0;65\n", "no row, where and value columns"),
    ("row,where,value,unit,netlist\ntriode_margin,typical temp=-40 vdd=3.0,65.O,mV,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\ntriode_margin,typical temp=-40 vdd=3.0,65,mV,schematic\n",
     "no values of row follower_margin")])
def test_bad_values_file_of_a_bench_is_named(tmp_path, monkeypatch, text, named):
    def leave(command, log):
        if text is not None:
            spec = Path(command[command.index("--out") + 1]) / "spec"
            spec.mkdir(parents=True)
            (spec / "values.csv").write_text(text)

    monkeypatch.setattr(verify, "run_command", leave)

    with pytest.raises(VerifyError) as caught:
        verify.simulate(["region"], 2, tmp_path / "round1")
    assert str(tmp_path / "round1" / "region" / "spec" / "values.csv") in str(caught.value)
    assert named in str(caught.value)


# the stacked cell's transfer rows alone, as a block bench that printed no kd_balance would leave them
def test_block_transfer_without_output_balance_fails(block, tmp_path):
    block.simulated["transfer"].pop("output_balance")

    with pytest.raises(VerifyError) as caught:
        verify.simulate(["transfer"], 2, tmp_path / "round1", block.request)
    assert str(tmp_path / "round1" / "transfer" / "spec" / "values.csv") in str(caught.value)
    assert "no values of row output_balance" in str(caught.value)


# model accuracy

def simulated_values():
    return {name: points for rows in SIMULATED.values() for name, points in rows.items()}


def test_accuracy_gives_the_largest_error_of_each_model(tmp_path):
    leave_run(tmp_path / "transfer", "transfer", SIMULATED["transfer"])

    errors = verify.accuracy(prediction(**PREDICTED), simulated_values(), tmp_path, list(verify.BENCHES))

    assert [entry[0] for entry in errors] == ["supply current", "linearity", "Km", "triode margin",
                                              "follower margin", "offset sigma"]
    assert errors[0] == ("supply current", "relative", pytest.approx(5 / 270), SLOW, 270.0, 275.0)
    assert errors[2] == ("Km", "relative", pytest.approx(6 / 236), SLOW, 236.0, 230.0)
    assert errors[5] == ("offset sigma", "factor", pytest.approx(2.5 / (7 / 3)), TYPICAL, 2.5, pytest.approx(7 / 3))


def test_accuracy_leaves_out_the_benches_not_run(tmp_path):
    errors = verify.accuracy(prediction(**PREDICTED), simulated_values(), tmp_path, ["region"])

    assert errors == [("triode margin", "absolute", 3.0, TYPICAL, 62.0, 65.0),
                      ("follower margin", "absolute", 3.0, SLOW, 80.0, 77.0)]


# A run folder without its post.log must not drop out of the Km comparison unnoticed.
def test_missing_post_log_is_named(tmp_path):
    leave_run(tmp_path / "transfer", "transfer", SIMULATED["transfer"])
    log = run_folder(tmp_path / "transfer", "transfer", SLOW) / "post.log"
    log.unlink()

    with pytest.raises(VerifyError) as caught:
        verify.accuracy(prediction(**PREDICTED), simulated_values(), tmp_path, ["transfer"])
    assert str(log) in str(caught.value)


def test_garbled_post_log_is_named(tmp_path):
    leave_run(tmp_path / "transfer", "transfer", SIMULATED["transfer"])
    log = run_folder(tmp_path / "transfer", "transfer", SLOW) / "post.log"
    log.write_text("supply_ua = 275\nkm_ua_per_v2 = 2.30e\n")

    with pytest.raises(VerifyError) as caught:
        verify.accuracy(prediction(**PREDICTED), simulated_values(), tmp_path, ["transfer"])
    assert str(log) in str(caught.value) and "km_ua_per_v2" in str(caught.value)


# report

@pytest.mark.parametrize("supplies", [(290.0, 310.0), (310.0, 290.0)])
def test_report_shows_worst_figures_errors_and_aims(supplies):
    values = {"supply_current": {TYPICAL: [supplies[0]], SLOW: [supplies[1]]}, "offset": {SLOW: [-7.0, 5.0]}}
    compared = verify.compare(LIMITS, prediction(), values)
    errors = [verify.largest("supply current", [(TYPICAL, 270.0, 275.4)], "relative"),
              verify.largest("linearity", [(SLOW, 1.7, 1.9)], "absolute"),
              verify.largest("triode margin", [(SLOW, 62.0, 60.0)], "absolute"),
              verify.largest("offset sigma", [(SLOW, 2.5, 2.0)], "factor")]

    text = verify.report(LIMITS, BANDS, compared, errors, [(1, "round1", [])], ["transfer", "offset"],
                         ["bandwidth"])

    hot = verify.describe(TYPICAL if supplies[0] == 310.0 else SLOW)
    lines = text.splitlines()
    assert "| 1 | round1 | none |" in lines
    assert (f"| supply_current | supply_ua | at most 300 | relative 0.02 | 270 at typical 3 V -40 C | 310 at {hot} | "
            f"40 at {hot} (270 against 310) | missed |") in lines
    assert ("| offset | offset_low_pct | at least -10 | relative 0.3 | -7.5 at slow 5 V 125 C | -7 at slow 5 V 125 C | "
            "0.5 at slow 5 V 125 C (-7.5 against -7) | met |") in lines
    assert f"| bandwidth | | | | | | | not run: its bench is not in {verify.STACKED.config} |" in lines
    assert "| supply current | 2.00 % | typical 3 V -40 C | 270 | 275.4 | 2 % |" in lines
    assert "| linearity | 0.2 | slow 5 V 125 C | 1.7 | 1.9 |  |" in lines
    assert "| triode margin | 2 | slow 5 V 125 C | 62 | 60 | 10 mV |" in lines
    assert "| offset sigma | x 1.250 | slow 5 V 125 C | 2.5 | 2 | x 1.3 |" in lines


# whole check

def test_clean_round_writes_the_report(signoff):
    path, missing = verify.verify(signoff.out, 2, signoff.request)

    assert path == signoff.out / "report.md" and missing == []
    lines = path.read_text().splitlines()
    assert f"| 1 | {(signoff.out / 'verify' / 'round1').as_posix()} | none |" in lines
    assert "| offset sigma | x 1.071 | typical 3 V -40 C | 2.5 | 2.333 | x 1.3 |" in lines
    assert len(signoff.simulations()) == 4
    assert sizing.load_bands(signoff.request.bands) == BANDS


# 300 uA against 270 uA predicted is 30 uA past a 5.4 uA band, so the band grows to 1.25 x 30 / 270, 0.14
def test_grown_band_sends_the_check_round_again(signoff):
    signoff.simulated["transfer"]["supply_current"][SLOW] = [300.0]

    path, _ = verify.verify(signoff.out, 2, signoff.request)

    band = sizing.load_bands(signoff.request.bands)["supply_current"]
    assert band.value == 0.14 and band.history[-1].startswith("round 1 (")
    lines = path.read_text().splitlines()
    assert f"| 1 | {(signoff.out / 'verify' / 'round1').as_posix()} | supply_current |" in lines
    assert f"| 2 | {(signoff.out / 'verify' / 'round2').as_posix()} | none |" in lines


def test_band_still_growing_in_the_last_round_fails(signoff):
    signoff.simulated["transfer"]["supply_current"][SLOW] = [300.0]

    with pytest.raises(VerifyError, match="bands still grew in round 1: supply_current"):
        verify.verify(signoff.out, 2, signoff.request, rounds=1)
    assert (signoff.out / "report.md").is_file()


def test_block_round_writes_its_own_report_with_the_balance_simulated_only(block, tmp_path):
    path, missing = verify.verify(block.out, 2, block.request)

    assert path == block.out / "differential_report.md" and missing == []
    assert not (block.out / "report.md").exists()
    lines = path.read_text().splitlines()
    assert lines[0] == "# Sizing check of the differential block"
    assert f"| 1 | {(block.out / 'differential_verify' / 'round1').as_posix()} | none |" in lines
    assert ("| output_balance | kd_balance | at least 0.99 | none | not modelled | 0.9991 at slow 5 V 125 C | "
            "| met |") in lines
    assert any("output_balance" in line and "1 by construction" in line for line in lines)
    config = str(ROOT / "signoff" / "differential_multiplier.toml")
    assert all(command[6] == config for command in block.simulations())


@pytest.mark.parametrize("simulated, rounds", [(1.99, 1), (2.01, 2)])
def test_block_check_grows_only_its_own_bands(block, tmp_path, simulated, rounds):
    block.simulated["transfer"]["linearity"][SLOW] = [simulated]
    block.simulated["transfer"]["output_balance"][SLOW] = [0.98]

    path, _ = verify.verify(block.out, 2, block.request)

    assert len(block.simulations()) == 4 * rounds
    bands = sizing.load_bands(tmp_path / "design" / "differential_guard_bands.toml")
    assert bands["linearity"].value == (0.4 if rounds == 2 else 0.3)
    assert {name: band for name, band in bands.items() if name != "linearity"} == \
        {name: band for name, band in BLOCK_BANDS.items() if name != "linearity"}
    assert sizing.load_bands(tmp_path / "design" / "guard_bands.toml") == BANDS
    text = path.read_text()
    assert text.count("| output_balance | kd_balance | at least 0.99 | none | not modelled | 0.98 at slow 5 V 125 C | "
                      "| missed |") == 1
    header = (tmp_path / "design" / "differential_guard_bands.toml").read_text().splitlines()[0]
    assert "signoff/differential_multiplier.limits.toml" in header


def test_rows_of_an_unconfigured_bench_are_reported_missing(signoff, tmp_path, monkeypatch):
    config = tmp_path / "three_benches.toml"
    config.write_text("".join(f'[[bench]]\nname = "{bench}"\n\n' for bench in ("transfer", "region", "offset")))
    request = dataclasses.replace(signoff.request, config=config)

    path, missing = verify.verify(signoff.out, 2, request)

    assert missing == ["bandwidth"]
    assert "bandwidth" not in [command[7] for command in signoff.simulations()]
    assert f"| bandwidth | | | | | | | not run: its bench is not in {config} |" in path.read_text().splitlines()


# command line

def test_main_returns_0_and_names_the_report(tmp_path, monkeypatch, capsys):
    calls = []
    def finish(out, workers, request):
        calls.append((out, workers, request))
        return request.report(out), []

    monkeypatch.setattr(verify, "verify", finish)

    assert verify.main(["--out", str(tmp_path), "--workers", "3"]) == 0
    assert f"wrote {tmp_path / 'report.md'}" in capsys.readouterr().out
    assert verify.main(["--cell", "differential_multiplier", "--workers", "5"]) == 0
    assert "wrote build/sizing/differential_report.md" in capsys.readouterr().out

    assert calls == [(str(tmp_path), 3, verify.STACKED), ("build/sizing", 5, verify.DIFFERENTIAL)]


@pytest.mark.parametrize("outcome, said", [
    ((Path("report.md"), ["bandwidth"]), "rows not run, their benches are not configured: bandwidth"),
    (VerifyError("build/sizing/prediction.csv: no predicted figures"), "build/sizing/prediction.csv")])
def test_main_returns_1_on_missing_rows_or_a_failure(monkeypatch, capsys, outcome, said):
    def finish(out, workers, request):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(verify, "verify", finish)

    assert verify.main([]) == 1
    assert said in capsys.readouterr().err
