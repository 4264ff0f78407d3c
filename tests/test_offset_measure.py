import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dramul import measure
from dramul import offset as offset_sample
from dramul.cell import REFERENCE, STACKED

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "offset_known.txt"


def variant(tmp_path, old, new):
    path = tmp_path / "offset.txt"
    text = KNOWN.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# Iout = 200 uA/V2 x y + 225 nA + 0.3 uA/V x - 0.6 uA/V y, so full scale is 4.5 uA
def test_known_sample():
    figures = measure.offset(KNOWN)

    assert figures["km_ua_per_v2"] == pytest.approx(200, rel=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(4.5, rel=1e-9)
    assert figures["offset_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["x_feedthrough_signed_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["y_feedthrough_signed_pct"] == pytest.approx(-2.0, rel=1e-9)


def test_rows_in_any_order_give_the_same_figures(tmp_path):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "offset.txt"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")

    assert measure.offset(path) == measure.offset(KNOWN)


def test_full_scale_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError, match="wrong sign") as caught:
        measure.offset(CASES / "offset_wrong_sign.txt")
    assert "offset_wrong_sign.txt" in str(caught.value)


def sample(km):
    """The known sample's wrdata text with its gain replaced by km, in A/V2."""
    lines = KNOWN.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        _, x, y, _ = (float(field) for field in line.split())
        current = km * x * y + 225e-9 + 0.3e-6 * x - 0.6e-6 * y
        rows.append(f"{x: .10e} {x: .10e} {y: .10e} {current: .16e}")
    return "\n".join(rows) + "\n"


def test_sample_model_reproduces_the_known_case(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text(sample(200e-6))
    assert measure.offset(path) == pytest.approx(measure.offset(KNOWN), rel=1e-9)


def test_gain_just_above_zero_passes_and_just_below_fails(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text(sample(1e-9))
    assert measure.offset(path)["km_ua_per_v2"] == pytest.approx(1e-3, rel=1e-6)

    path.write_text(sample(-1e-9))
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.offset(path)


def test_missing_operating_point_fails():
    with pytest.raises(measure.MeasureError, match=r"no operating point at \(\+0, \+0\) mV") as caught:
        measure.offset(CASES / "offset_missing_point.txt")
    assert "offset_missing_point.txt" in str(caught.value)


def test_repeated_operating_point_fails(tmp_path):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "offset.txt"
    path.write_text("\n".join(lines + [lines[5]]) + "\n")

    with pytest.raises(measure.MeasureError, match="appears twice"):
        measure.offset(path)


def test_point_off_the_nine_fails_and_within_tolerance_passes(tmp_path):
    centre = " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00"
    inside = variant(tmp_path, centre, " 0.0000000000e+00  5.0000000000e-07  0.0000000000e+00")
    assert measure.offset(inside)["offset_pct"] == pytest.approx(5.0)

    outside = variant(tmp_path, centre, " 0.0000000000e+00  2.0000000000e-06  0.0000000000e+00")
    with pytest.raises(measure.MeasureError, match="not one of the offset bench's nine"):
        measure.offset(outside)


def test_garbled_row_fails(tmp_path):
    path = variant(tmp_path, "2.2500000000e-07", "2.25OOe-07")
    with pytest.raises(measure.MeasureError, match="line 6 is not a row of numbers"):
        measure.offset(path)


def test_missing_column_fails(tmp_path):
    path = variant(tmp_path, "i(vz)", "i(vdd)")
    with pytest.raises(measure.MeasureError, match=r"lacks column i\(vz\)"):
        measure.offset(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        measure.offset(tmp_path / "offset.txt")


def test_command_prints_every_figure(capsys):
    assert measure.main(["offset", str(KNOWN)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"offset_pct", "x_feedthrough_signed_pct", "y_feedthrough_signed_pct",
                            "full_scale_ua", "km_ua_per_v2"}
    assert float(printed["offset_pct"]) == pytest.approx(5.0)


def test_command_exits_non_zero_and_names_the_file(tmp_path, capsys):
    assert measure.main(["offset", str(CASES / "offset_missing_point.txt")]) != 0
    assert "offset_missing_point.txt" in capsys.readouterr().err


def test_signoff_entry_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(KNOWN, tmp_path / offset_sample.DATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert offset_sample.main([]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["y_feedthrough_signed_pct"]) == pytest.approx(-2.0)


def test_signoff_entry_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert offset_sample.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_signoff_entry_fails_on_a_missing_point(capsys):
    assert offset_sample.main([str(CASES / "offset_missing_point.txt")]) == 1
    assert "offset_missing_point.txt: no operating point" in capsys.readouterr().err


def test_signoff_entry_imports_no_numpy():
    found = subprocess.run([sys.executable, "-c", "import sys, dramul.offset; print('numpy' in sys.modules)"],
                           capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "False"


def test_signoff_entry_with_two_files_prints_its_usage(capsys):
    assert offset_sample.main([str(KNOWN), str(KNOWN)]) == 2

    captured = capsys.readouterr()
    assert captured.err.startswith("usage: python -m dramul.offset") and captured.out == ""


# parallel reference: the known sample's Iout split over io1 and io2 about 25 uA into each

REFERENCE_KNOWN = CASES / "reference_offset_known.txt"


def test_reference_sample_gives_the_known_figures():
    assert measure.offset(REFERENCE_KNOWN, REFERENCE) == pytest.approx(measure.offset(KNOWN), rel=1e-9)


def test_reference_outputs_exchanged_give_the_wrong_sign(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text(REFERENCE_KNOWN.read_text().replace("i(vio1)", "i(vioX)").replace("i(vio2)", "i(vio1)")
                    .replace("i(vioX)", "i(vio2)"))

    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.offset(path, REFERENCE)


def test_stacked_sample_read_as_the_reference_fails():
    with pytest.raises(measure.MeasureError, match=r"lacks column i\(vio1\), i\(vio2\)"):
        measure.offset(KNOWN, REFERENCE)


def test_signoff_entry_takes_the_cell(capsys):
    assert offset_sample.main(["--cell", "parallel_reference", str(REFERENCE_KNOWN)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_pct"]) == pytest.approx(5.0)
    assert float(printed["km_ua_per_v2"]) == pytest.approx(200.0)


@pytest.mark.parametrize("argv", [["--cell"], ["--cell", "no_such_cell", str(REFERENCE_KNOWN)],
                                  ["--cell", "parallel_reference", str(REFERENCE_KNOWN), str(REFERENCE_KNOWN)]])
def test_signoff_entry_with_a_bad_cell_prints_its_usage(capsys, argv):
    assert offset_sample.main(argv) == 2

    captured = capsys.readouterr()
    assert captured.err.startswith("usage: python -m dramul.offset") and captured.out == ""


def test_output_current_is_into_io1_less_into_io2():
    # 30 uA into io1 and 20 uA into io2, which ngspice reports as i(vio1) = -30 uA and i(vio2) = -20 uA
    assert offset_sample.output_current(REFERENCE, [-30e-6, -20e-6]) == pytest.approx(10e-6)
    assert offset_sample.output_current(REFERENCE, [-20e-6, -30e-6]) == pytest.approx(-10e-6)
    assert offset_sample.output_expression(REFERENCE) == "i(vio2)-i(vio1)"
    assert offset_sample.output_current(STACKED, [4e-6]) == 4e-6 and offset_sample.output_expression(STACKED) == "i(vz)"


def test_output_current_of_the_wrong_count_fails():
    with pytest.raises(ValueError, match="2 outputs"):
        offset_sample.output_current(REFERENCE, [1e-6])
