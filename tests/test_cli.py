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
