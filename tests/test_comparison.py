import subprocess
from pathlib import Path

import pytest

from dramul import comparison
from dramul.comparison import ComparisonError

CASES = Path(__file__).parent / "cases" / "comparison"
FILES = ("signoff_run.csv", "stacked_schematic.csv", "reference_schematic.csv", "reference_offset.csv")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "stacked_multiplier.limits.toml"
COLD = ("typical", 3.0, -40.0)
HOT = ("typical", 5.0, 125.0)
SKEWED = ("slow_nmos_fast_pmos", 5.0, 125.0)

# ratio of the stacked cell's supply per uA of full scale to the reference's, at each point of each case
RATIOS = {
    "stacked_lower": {COLD: 250 / 5.0 / (500 / 5.0), HOT: 280 / 4.0 / (400 / 4.0), SKEWED: 240 / 6.0 / (500 / 5.0)},
    "stacked_higher": {COLD: 300 / 2.0 / (450 / 4.5), HOT: 270 / 4.5 / (250 / 5.0), SKEWED: 260 / 2.6 / (200 / 5.0)},
}


def copied(tmp_path, case, reverse=False):
    """The three values.csv files of a case under tmp_path, their lines after the header reversed on request."""
    paths = []
    for name in FILES:
        header, *lines = (CASES / case / name).read_text().splitlines()
        path = tmp_path / name
        path.write_text("\n".join([header, *(lines[::-1] if reverse else lines)]) + "\n")
        paths.append(path)
    return paths


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path} exactly once"
    path.write_text(text.replace(old, new))


def failure(paths):
    with pytest.raises(ComparisonError) as caught:
        comparison.compare(*paths[:3])
    return str(caught.value)


# arithmetic

@pytest.mark.parametrize("case", RATIOS)
def test_ratio_is_stacked_over_reference_supply_per_ua(case):
    points = comparison.compare(*(CASES / case / name for name in FILES[:3]))

    assert [point.where for point in points] == [COLD, HOT, SKEWED]
    assert {point.where: point.ratio for point in points} == pytest.approx(RATIOS[case])
    assert all((point.ratio < 1) is (case == "stacked_lower") for point in points)


def test_table_line_holds_every_figure_of_a_point():
    points = comparison.compare(*(CASES / "stacked_lower" / name for name in FILES[:3]))

    lines = comparison.table(points)

    assert lines[0].endswith("| reference supply / full scale | ratio, extracted stacked / reference | "
                             "ratio, schematic stacked / reference |")
    assert lines[2:] == ["| typical | 3.0 | -40 | 250.0 | 248.0 | 500.0 | 5.000 | 5.018 | 5.000 | 50.00 | 49.43 | "
                         "100.00 | 0.500 | 0.494 |",
                         "| typical | 5.0 | 125 | 280.0 | 277.0 | 400.0 | 4.000 | 4.016 | 4.000 | 70.00 | 68.97 | "
                         "100.00 | 0.700 | 0.690 |",
                         "| slow_nmos_fast_pmos | 5.0 | 125 | 240.0 | 238.5 | 500.0 | 6.000 | 6.019 | 5.000 | 40.00 | "
                         "39.63 | 100.00 | 0.400 | 0.396 |"]


# summary

@pytest.mark.parametrize("case, least, median, largest", [("stacked_lower", SKEWED, COLD, HOT),
                                                           ("stacked_higher", HOT, COLD, SKEWED)])
@pytest.mark.parametrize("reverse", [False, True])
def test_summary_picks_least_median_and_largest_in_either_order(tmp_path, case, least, median, largest, reverse):
    points = comparison.compare(*copied(tmp_path, case, reverse)[:3])

    found = comparison.summary(points)

    assert [point.where for point in found] == [least, median, largest]


# 100 uA per uA of full scale against 100 uA over the reference's full scale gives that full scale as the ratio
def test_median_of_an_even_count_is_the_lower_middle_point():
    points = [comparison.Point(("typical", 3.0, temp), 100.0, 100.0, 100.0, 1.0, ratio, 1.0)
              for temp, ratio in ((-40.0, 1.0), (27.0, 4.0), (125.0, 2.0), (85.0, 8.0))]

    least, median, largest = comparison.summary(points)

    assert (least.ratio, median.ratio, largest.ratio) == (1.0, 2.0, 8.0)
    assert median.where == ("typical", 3.0, 125.0)


def test_report_names_its_files_and_summary():
    paths = [CASES / "stacked_higher" / name for name in FILES]
    points = comparison.compare(*paths[:3])
    offset = comparison.worst_offset(paths[0])
    figures = comparison.reference_figures(LIMITS, paths[2], paths[3], [point.where for point in points],
                                           offset[0][0])

    text = comparison.report(points, offset, figures, paths)

    assert all(f"| {path} |" in text for path in paths)
    assert ("Ratio, extracted stacked / reference over 3 points: least 1.200 at typical 5 V 125 C, median 1.500 at "
            "typical 3 V -40 C, largest 2.500 at slow_nmos_fast_pmos 5 V 125 C.") in text
    assert "worst offset is +9.10 % at typical 3 V -40 C" in text
    assert ("Binding rows the reference misses: reference_supply_current, reference_triode_margin, reference_linearity, "
            "reference_offset.") in text


# the reference's rows: the worst value of each, at every point its run covers

def figures_of(paths, corner):
    points = [point.where for point in comparison.compare(*paths[:3])]
    return {figure.row: figure for figure in comparison.reference_figures(LIMITS, paths[2], paths[3], points, corner)}


@pytest.mark.parametrize("reverse", [False, True])
def test_reference_rows_take_their_worst_value_in_either_order(tmp_path, reverse):
    figures = figures_of(copied(tmp_path, "stacked_higher", reverse), "typical")

    assert (figures["reference_triode_margin"].value, figures["reference_triode_margin"].where) == (45.0, COLD)
    assert (figures["reference_linearity"].value, figures["reference_linearity"].where) == (3.4, SKEWED)
    assert (figures["reference_bandwidth"].value, figures["reference_bandwidth"].where) == (11.0, HOT)
    assert (figures["reference_offset"].value, figures["reference_offset"].where) == (10.4, HOT)
    assert [name for name, figure in figures.items() if not figure.met] == [
        "reference_supply_current", "reference_triode_margin", "reference_linearity", "reference_offset"]
    assert figures["reference_supply_current"].value == 450.0
    assert figures["reference_offset"].points == 2 and figures["reference_bandwidth"].points == 3


# a two-sided row picks the end nearer its bound: -7.0 against +8.2 keeps 1.8 % to +10 %
def test_two_sided_reference_row_picks_the_end_nearer_its_bound(tmp_path):
    figures = figures_of(copied(tmp_path, "stacked_lower"), "slow_nmos_fast_pmos")

    assert figures["reference_offset"].value == 8.2 and figures["reference_offset"].met
    assert figures["reference_y_feedthrough_mismatch"].value == -1.0
    assert figures["reference_x_feedthrough_mismatch"].stretch and not figures["reference_offset"].stretch
    assert [name for name, figure in figures.items() if not figure.met] == ["reference_supply_current"]


# just inside and just past a bound
@pytest.mark.parametrize("value, met", [("50.0", True), ("49.99", False)])
def test_reference_row_on_its_bound_is_met(tmp_path, value, met):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[2], "reference_triode_margin,typical temp=125 vdd=5.0,60,", f"reference_triode_margin,typical temp=125 vdd=5.0,{value},")

    assert figures_of(paths, "slow_nmos_fast_pmos")["reference_triode_margin"].met is met


@pytest.mark.parametrize("index, line, named", [
    (2, "reference_bandwidth,typical temp=125 vdd=5.0,90,MHz,schematic\n", "no reference_bandwidth at typical 5 V 125 C"),
    (3, 'reference_offset,"slow_nmos_fast_pmos temp=125 vdd=5.0, 3sigma of 40 samples",-7.0,%,schematic\n'
        'reference_offset,"slow_nmos_fast_pmos temp=125 vdd=5.0, 3sigma of 40 samples",8.2,%,schematic\n',
     "no reference_offset at slow_nmos_fast_pmos 5 V 125 C")])
def test_reference_row_missing_at_a_point_names_file_and_point(tmp_path, index, line, named):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[index], line, "")

    with pytest.raises(ComparisonError) as caught:
        figures_of(paths, "slow_nmos_fast_pmos")
    assert str(caught.value) == f"{paths[index]}: {named}"


def test_missing_offset_run_is_named(tmp_path):
    paths = copied(tmp_path, "stacked_lower")
    paths[3].unlink()

    with pytest.raises(ComparisonError, match=f"{paths[3]}: file not found"):
        figures_of(paths, "slow_nmos_fast_pmos")


# worst offset: -8.3 % at slow_nmos_fast_pmos beats +8.0 % at typical, and +9.1 % at typical beats -9.0 %

@pytest.mark.parametrize("case, where, end", [("stacked_lower", SKEWED, -8.3), ("stacked_higher", COLD, 9.1)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_offset_is_the_largest_end_in_size(tmp_path, case, where, end, reverse):
    extracted = copied(tmp_path, case, reverse)[0]

    assert comparison.worst_offset(extracted) == (where, end)


def test_worst_offset_needs_both_ends(tmp_path):
    extracted = copied(tmp_path, "stacked_lower")[0]
    edit(extracted, 'offset,"typical temp=125 vdd=5.0, 3sigma of 40 samples",8.0,%,rc\n', "")

    with pytest.raises(ComparisonError) as caught:
        comparison.worst_offset(extracted)
    assert str(extracted) in str(caught.value) and "typical 5 V 125 C: 1 values" in str(caught.value)


def test_worst_offset_needs_the_offset_row(tmp_path):
    extracted = copied(tmp_path, "stacked_lower")[0]
    extracted.write_text("".join(line + "\n" for line in extracted.read_text().splitlines()
                                 if not line.startswith("offset,")))

    with pytest.raises(ComparisonError, match=f"{extracted}: no row offset"):
        comparison.worst_offset(extracted)


# missing and garbled inputs

@pytest.mark.parametrize("index", range(3))
def test_missing_values_file_is_named(tmp_path, index):
    paths = copied(tmp_path, "stacked_lower")
    paths[index].unlink()

    message = failure(paths)

    assert message.startswith(f"{paths[index]}: file not found")


@pytest.mark.parametrize("index, line", [
    (0, "full_scale,typical temp=125 vdd=5.0,4.0,uA,rc\n"),
    (1, "supply_current,typical temp=125 vdd=5.0,277.0,uA,schematic\n"),
    (2, "reference_full_scale,typical temp=125 vdd=5.0,4.0,uA,schematic\n"),
    (2, "reference_supply_current,typical temp=125 vdd=5.0,400.0,uA,schematic\n")])
def test_figure_missing_at_one_point_names_file_and_point(tmp_path, index, line):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[index], line, "")

    message = failure(paths)

    assert message.startswith(f"{paths[index]}: no {line.split(',')[0]} at typical 5 V 125 C, which {paths[0]} has")


def test_point_that_only_the_reference_has_is_named(tmp_path):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[2], "reference_supply_current,typical temp=125 vdd=5.0,400.0,uA,schematic\n",
         "reference_supply_current,typical temp=125 vdd=5.0,400.0,uA,schematic\n"
         "reference_supply_current,fast temp=27 vdd=3.3,420.0,uA,schematic\n")

    message = failure(paths)

    assert message.startswith(f"{paths[2]}: reference_supply_current at fast 3.3 V 27 C, which {paths[0]} lacks")


def test_missing_row_is_named(tmp_path):
    paths = copied(tmp_path, "stacked_lower")
    paths[0].write_text("".join(line + "\n" for line in paths[0].read_text().splitlines()
                                if not line.startswith("full_scale,")))

    assert failure(paths) == f"{paths[0]}: no row full_scale"


@pytest.mark.parametrize("index, old, new, named", [
    (0, "supply_current,typical temp=125 vdd=5.0,280.0", "supply_current,typical temp=125 vdd=5.0,28O.0",
     "line 3 (supply_current at typical 5 V 125 C): value '28O.0' is not a number"),
    (2, "reference_full_scale,typical temp=-40 vdd=3.0,5.0", "reference_full_scale,typical temp=-40 vdd=3.0,inf",
     "line 8 (reference_full_scale at typical 3 V -40 C): value 'inf' is not finite"),
    (1, "supply_current,typical temp=125 vdd=5.0,", "supply_current,typical at 5 V,",
     "the place 'typical at 5 V' is not")])
def test_garbled_value_names_file_and_point(tmp_path, index, old, new, named):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[index], old, new)

    message = failure(paths)

    assert message.startswith(f"{paths[index]}: ") and named in message


def test_file_with_a_header_and_no_values_is_named(tmp_path):
    paths = copied(tmp_path, "stacked_lower")
    paths[1].write_text("row,where,value,unit,netlist\n")

    assert failure(paths) == f"{paths[1]}: no values"


# limits on each figure

@pytest.mark.parametrize("index, old, new, good", [
    (0, "full_scale,typical temp=125 vdd=5.0,4.0,", "full_scale,typical temp=125 vdd=5.0,0.0,", False),
    (0, "full_scale,typical temp=125 vdd=5.0,4.0,", "full_scale,typical temp=125 vdd=5.0,-4.0,", False),
    (0, "full_scale,typical temp=125 vdd=5.0,4.0,", "full_scale,typical temp=125 vdd=5.0,1e-6,", True),
    (2, "reference_full_scale,typical temp=125 vdd=5.0,4.0,", "reference_full_scale,typical temp=125 vdd=5.0,0,",
     False),
    (2, "reference_full_scale,typical temp=125 vdd=5.0,4.0,", "reference_full_scale,typical temp=125 vdd=5.0,1e-6,",
     True),
    (1, "supply_current,typical temp=125 vdd=5.0,277.0,", "supply_current,typical temp=125 vdd=5.0,0.0,", False),
    (2, "reference_supply_current,typical temp=125 vdd=5.0,400.0,",
     "reference_supply_current,typical temp=125 vdd=5.0,-400.0,", False)])
def test_figures_must_be_positive(tmp_path, index, old, new, good):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[index], old, new)

    if good:
        assert len(comparison.compare(*paths[:3])) == 3
    else:
        message = failure(paths)
        assert message.startswith(f"{paths[index]}: line ") and "at typical 5 V 125 C" in message
        assert message.endswith("uA is not positive")


@pytest.mark.parametrize("index, old, new, named", [
    (0, "supply_current,typical temp=125 vdd=5.0,280.0,uA", "supply_current,typical temp=125 vdd=5.0,0.28,mA",
     "unit 'mA', where uA is expected"),
    (0, "full_scale,typical temp=125 vdd=5.0,4.0,uA,rc", "full_scale,typical temp=125 vdd=5.0,4.0,uA,schematic",
     "netlist 'schematic', where the extracted cell is expected"),
    (2, "reference_full_scale,typical temp=125 vdd=5.0,4.0,uA,schematic",
     "reference_full_scale,typical temp=125 vdd=5.0,4.0,uA,rc", "netlist 'rc', where the schematic is expected"),
    (1, "supply_current,typical temp=125 vdd=5.0,277.0,uA,schematic\n",
     "supply_current,typical temp=125 vdd=5.0,277.0,uA,schematic\n"
     "supply_current,typical temp=125 vdd=5.0,278.0,uA,schematic\n", "a second value at the same point")])
def test_wrong_unit_netlist_or_a_second_value_is_named(tmp_path, index, old, new, named):
    paths = copied(tmp_path, "stacked_lower")
    edit(paths[index], old, new)

    message = failure(paths)

    assert message.startswith(f"{paths[index]}: line ") and "at typical 5 V 125 C" in message and named in message


# command line

def arguments(paths, out):
    return ["--extracted", str(paths[0]), "--stacked-schematic", str(paths[1]), "--reference", str(paths[2]),
            "--reference-offset", str(paths[3]), "--limits", str(LIMITS), "--out", str(out)]


def test_main_prints_and_writes_the_table(tmp_path, capsys):
    paths = copied(tmp_path, "stacked_lower")
    out = tmp_path / "reference" / "comparison.md"

    assert comparison.main(arguments(paths, out)) == 0

    printed = capsys.readouterr()
    assert printed.out == out.read_text()
    assert ("| typical | 5.0 | 125 | 280.0 | 277.0 | 400.0 | 4.000 | 4.016 | 4.000 | 70.00 | 68.97 | 100.00 | 0.700 | "
            "0.690 |") in printed.out
    assert f"wrote {out}" in printed.err


@pytest.mark.parametrize("case, corner", [("stacked_lower", "slow_nmos_fast_pmos"), ("stacked_higher", "typical")])
def test_main_prints_only_the_worst_offset_corner(tmp_path, capsys, case, corner):
    paths = copied(tmp_path, case)
    paths[2].unlink()

    assert comparison.main(arguments(paths, tmp_path / "comparison.md") + ["--worst-offset-corner"]) == 0

    assert capsys.readouterr().out == f"{corner}\n"
    assert not (tmp_path / "comparison.md").exists()


@pytest.mark.parametrize("index, worst", [(0, False), (0, True), (2, False)])
def test_main_fails_naming_a_missing_file(tmp_path, capsys, index, worst):
    paths = copied(tmp_path, "stacked_lower")
    paths[index].unlink()
    out = tmp_path / "comparison.md"

    assert comparison.main(arguments(paths, out) + (["--worst-offset-corner"] if worst else [])) == 1

    printed = capsys.readouterr()
    assert f"dramul.comparison: {paths[index]}: file not found" in printed.err and printed.out == ""
    assert not out.exists()


# make reference, as make would run it, with the stacked cell's configuration standing in for the reference's

def test_every_run_of_make_reference_has_its_own_folder():
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run(["make", "-n", "--no-print-directory", "reference", "WORKERS=3",
                             "REFERENCE_CONFIG=signoff/stacked_multiplier.toml"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    commands = [" ".join(line.split()) for line in result.stdout.replace("\\\n", " ").splitlines()]
    start = commands.index("mkdir -p build/reference")
    steps = [command.split()[:6] for command in commands[start + 1:]]

    assert [step[:2] for step in steps] == [[".venv/bin/python", "-m"]] + [["signoff", "sim"]] * 3 + \
        [[".venv/bin/python", "-m"]]
    assert [step[2:] for step in steps[1:4]] == [
        ["-j", "3", "--out", "build/reference/reference_schematic"],
        ["-j", "3", "--out", "build/reference/reference_offset"],
        ["-j", "3", "--out", "build/reference/stacked_schematic"]]
    assert commands[start + 1].endswith("--worst-offset-corner > build/reference/worst_offset_corner.txt")
    assert commands[start + 3].endswith("offset --schematic --samples 40 "
                                        "--corner $(cat build/reference/worst_offset_corner.txt) || true")
    assert commands[start + 5].endswith("--out build/reference/comparison.md")


# signoff run also writes rows with no single point (area, the temperature ratio), which the comparison reads past
def test_rows_without_a_point_are_read_past(tmp_path):
    paths = copied(tmp_path, "stacked_lower")
    with open(paths[0], "a") as stream:
        stream.write("area,the bounding box of stacked_multiplier,14218.1,um2,rc\n"
                     "k_temperature_ratio,typical vdd=3.0,2.63,,rc\n")

    assert len(comparison.compare(*paths[:3])) == 3
    assert comparison.worst_offset(paths[0]) == (SKEWED, -8.3)
