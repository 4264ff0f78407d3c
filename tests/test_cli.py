import pytest

from dramul.cli import main

COMMANDS = {"schematic": "stacked_multiplier.sch", "device-params": "devices_params.tcl"}


def run(sizes_path, command, out):
    return main(["--sizes", str(sizes_path), command, "--out", str(out)])


@pytest.mark.parametrize("command", COMMANDS)
def test_garbled_sizes_write_nothing(tmp_path, garbled, capsys, command):
    folder = tmp_path / "out"
    folder.mkdir()

    assert run(garbled, command, folder / COMMANDS[command]) != 0

    error = capsys.readouterr().err
    assert str(garbled) in error and "device.M1.w" in error
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("command", COMMANDS)
def test_garbled_sizes_keep_older_output(tmp_path, garbled, command):
    folder = tmp_path / "out"
    folder.mkdir()
    out = folder / COMMANDS[command]
    out.write_text("older output\n")

    assert run(garbled, command, out) != 0

    assert out.read_text() == "older output\n"
    assert list(folder.iterdir()) == [out]


def test_unequal_segments_write_no_device_params(tmp_path, write_sizes, valid_text, capsys):
    sizes_path = write_sizes(valid_text.replace("l = 50.0", "l = 60.0", 1))
    folder = tmp_path / "out"
    folder.mkdir()

    assert run(sizes_path, "device-params", folder / "devices_params.tcl") != 0

    assert "divider segments differ" in capsys.readouterr().err
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("cell, net", [("stacked_multiplier", "lab=z"), ("parallel_reference", "lab=io1")])
def test_schematic_goes_to_the_cell_own_sheet_by_default(tmp_path, monkeypatch, valid_path, cell, net):
    monkeypatch.chdir(tmp_path)

    assert main(["--sizes", str(valid_path), "schematic", "--cell", cell]) == 0

    text = (tmp_path / "xschem" / f"{cell}.sch").read_text()
    assert f"templates/{cell}.sch.j2" in text.splitlines()[0] and net in text
    assert [path.name for path in (tmp_path / "xschem").iterdir()] == [f"{cell}.sch"]


def test_reference_schematic_from_garbled_sizes_writes_nothing(tmp_path, garbled, capsys):
    out = tmp_path / "parallel_reference.sch"

    assert main(["--sizes", str(garbled), "schematic", "--cell", "parallel_reference", "--out", str(out)]) != 0
    assert "device.M1.w" in capsys.readouterr().err and not out.exists()


@pytest.mark.parametrize("command", ["schematic", "benches"])
def test_unknown_cell_is_refused(tmp_path, capsys, command):
    with pytest.raises(SystemExit) as caught:
        main([command, "--cell", "no_such_cell", "--out", str(tmp_path / "out")])

    assert caught.value.code == 2 and "no_such_cell" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
