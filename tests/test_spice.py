import numpy as np
import pytest

from dramul import spice

DIVIDER = """divider
V1 top 0 2.0
R1 top mid 1k
R2 mid 0 3k
.op
.end
"""


def test_vectors_come_back_by_name(tmp_path):
    result = spice.run(DIVIDER, ("v(mid)", "i(v1)"), tmp_path / "divider")

    assert result["v(mid)"] == pytest.approx([1.5])
    assert result["i(v1)"] == pytest.approx([-0.5e-3])


def test_sweep_vectors_come_back_whole(tmp_path):
    result = spice.run(DIVIDER.replace(".op", ".dc V1 0 4 1"), ("v(top)", "v(mid)", "i(v1)"), tmp_path / "sweep")

    assert result["v(top)"] == pytest.approx([0, 1, 2, 3, 4])
    assert result["v(mid)"] == pytest.approx([0, 0.75, 1.5, 2.25, 3.0])
    assert result["i(v1)"] == pytest.approx([0, -0.25e-3, -0.5e-3, -0.75e-3, -1e-3])


def test_rejected_deck_names_the_deck_and_quotes_the_log(tmp_path):
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(DIVIDER.replace(".op", ".opx"), ("v(mid)",), tmp_path / "bad")

    message = str(caught.value)
    assert str(tmp_path / "bad" / "deck.spice") in message and ".opx" in message


def test_deck_without_analysis_fails_for_want_of_a_raw_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.run(DIVIDER.replace(".op\n", ""), ("v(mid)",), tmp_path / "none")


def test_missing_vector_names_it(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"vector v\(absent\) is missing"):
        spice.run(DIVIDER, ("v(absent)",), tmp_path / "absent")


def test_runs_keep_their_order_and_folders(tmp_path):
    runs = [spice.Run(f"r{volts}", DIVIDER.replace("2.0", str(volts)), ("v(mid)",)) for volts in (4.0, 1.0, 2.0)]

    results = spice.run_all(runs, tmp_path, workers=2)

    assert [r["v(mid)"][0] for r in results] == pytest.approx([3.0, 0.75, 1.5])
    assert all((tmp_path / r.name / "deck.raw").exists() for r in runs)


def test_shared_folder_names_are_refused(tmp_path):
    runs = [spice.Run("same", DIVIDER, ("v(mid)",))] * 2
    with pytest.raises(spice.SpiceError, match="share a folder"):
        spice.run_all(runs, tmp_path)


def test_header_loads_the_corner_files():
    header = spice.model_header("ss", 125, res="high", cap="high")

    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and "MC_MM_SWITCH=0" in header and "seed" not in header


def test_seed_switches_mismatch_on():
    header = spice.model_header("tt", 27, seed=7)
    assert "MC_MM_SWITCH=1" in header and ".option seed=7" in header


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.model_header("nokit", 27)


def test_kit_device_runs_at_a_corner(tmp_path):
    deck = f"""one device
{spice.model_header("ff", -40)}
Vd d 0 1.0
Vg g 0 2.0
X1 d g 0 0 {spice.DEVICE} L=1 W=1 nf=1
.op
.end
"""
    current = spice.run(deck, ("i(vd)",), tmp_path / "device")["i(vd)"]
    assert np.all(current < 0)


def test_batch_workers_come_from_the_option_before_the_environment(monkeypatch):
    monkeypatch.setenv("DRAMUL_WORKERS", "5")

    assert spice.batch_arguments("probe", "build/out", ["--workers", "3"]).workers == 3
    assert spice.batch_arguments("probe", "build/out", []).workers == 5
    assert spice.batch_arguments("probe", "build/out", []).out == "build/out"
