import re
from dataclasses import replace
from pathlib import Path

import pytest

from bench_decks import netlist_sheet
from dramul import schematic
from dramul.cell import REFERENCE, STACKED, TRANSISTORS
from dramul.sizes import load

CELLS = pytest.mark.parametrize("cell", [STACKED, REFERENCE], ids=lambda cell: cell.name)

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{(?P<attributes>[^}]*)\}", re.M)
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')


def instances(text):
    found = []
    for match in INSTANCE.finditer(text):
        attributes = dict(ATTRIBUTE.findall(match["attributes"]))
        found.append((match["symbol"], attributes))
    return found


def by_name(text):
    return {attributes["name"]: attributes for _, attributes in instances(text)}


@CELLS
def test_first_line_marks_generated_file(sizes, cell):
    first = schematic.render(sizes, cell).splitlines()[0]
    assert "Generated" in first and "`dramul schematic`" in first
    assert f"templates/{cell.name}.sch.j2" in first and str(sizes.path) in first


@CELLS
def test_transistors_carry_nets_and_sizes(sizes, cell):
    placed = by_name(schematic.render(sizes, cell))

    for device in cell.transistors:
        size = sizes.devices[device.name]
        attributes = placed[device.name]
        assert (float(attributes["W"]), float(attributes["L"]), int(attributes["nf"])) == (size.w, size.l, size.fingers)
        for terminal, net in (("g", device.gate), ("d", device.drain), ("s", device.source), ("b", device.body)):
            assert placed[f"l_{device.name}_{terminal}"]["lab"] == net


@CELLS
def test_divider_segments_carry_sizes(sizes, cell):
    placed = by_name(schematic.render(sizes, cell))

    for resistor in sizes.resistors.values():
        attributes = placed[resistor.name]
        assert (float(attributes["W"]), float(attributes["L"])) == (resistor.w, resistor.l)


@CELLS
def test_every_port_has_one_pin_of_its_kind(sizes, cell):
    pins = [(symbol.removesuffix(".sym"), attributes["lab"])
            for symbol, attributes in instances(schematic.render(sizes, cell))
            if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert sorted(pins) == sorted((kind, name) for name, kind, _ in cell.pins)


def test_reference_branches_sit_on_vss_and_feed_both_outputs(sizes):
    placed = by_name(schematic.render(sizes, REFERENCE))
    nets = {name: {terminal: placed[f"l_{name}_{terminal}"]["lab"] for terminal in "gdsb"}
            for name in (device.name for device in REFERENCE.transistors)}

    assert all(nets[name]["s"] == nets[name]["b"] == "vss" for name in ("M1", "M2", "M3", "M4"))
    assert {nets[name]["d"] for name in ("M5", "M7")} == {"io1"}
    assert {nets[name]["d"] for name in ("M6", "M8")} == {"io2"}
    assert not any(net.endswith("_hi") or net == "z" for terminals in nets.values() for net in terminals.values())


def test_halved_m1_changes_m1_only(sizes):
    m1 = sizes.devices["M1"]
    sizes = replace(sizes, devices={**sizes.devices, "M1": replace(m1, w=5.0)})

    placed = by_name(schematic.render(sizes))

    assert placed["M1"]["W"] == "5"
    assert all(placed[device.name]["W"] == "10" for device in TRANSISTORS if device.name != "M1")


# six significant digits of {:g} drop the last grid step of a length past 1000 um
def test_long_segment_keeps_its_length(write_sizes, valid_text):
    path = write_sizes(valid_text.replace("l = 50.0", "l = 1000.005", 1))

    placed = by_name(schematic.render(load(path)))

    assert placed["RU1"]["L"] == "1000.005"


def spice_lines(path):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


@CELLS
def test_xschem_netlist_matches_cell(sizes, tmp_path, cell):
    source = tmp_path / f"{cell.name}.sch"
    schematic.write(sizes, source, cell)

    lines = spice_lines(netlist_sheet(source, tmp_path))

    subckt = next(line.split() for line in lines if line.startswith(".subckt "))
    assert subckt[1] == cell.name
    assert sorted(subckt[2:]) == sorted(name for name, _, _ in cell.pins) and len(subckt[2:]) == len(cell.pins)

    calls = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert len(calls) == len(cell.transistors) + len(sizes.resistors)
    for device in cell.transistors:
        size = sizes.devices[device.name]
        call = calls[f"X{device.name}"]
        assert call[1:5] == [device.drain, device.gate, device.source, device.body]
        parameters = dict(token.split("=", 1) for token in call[6:] if "=" in token)
        assert (float(parameters["L"]), float(parameters["W"]), int(parameters["nf"])) == (size.l, size.w, size.fingers)


def test_committed_schematic_matches_the_sizes(monkeypatch, root):
    monkeypatch.chdir(root)
    committed = Path("xschem/stacked_multiplier.sch").read_text()
    assert committed == schematic.render(load("design/sizes.toml"))


# the reference's sizes file is whichever the Makefile's REFERENCE_SIZES named, and the sheet says which
def test_committed_reference_schematic_matches_its_sizes(monkeypatch, root):
    monkeypatch.chdir(root)
    committed = Path("xschem/parallel_reference.sch").read_text()
    named = re.search(r" and (\S+)\. Edit those", committed.splitlines()[0])

    assert named, committed.splitlines()[0]
    assert committed == schematic.render(load(named[1]), REFERENCE)


# the xschem flags file that the Makefile includes and the tests and studies read

FLAGS_TEXT = ("# xschem batch flags\n"
              "XSCHEM_FLAGS := -n -s -q\n"
              "XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}\n")


def test_committed_flags_file_gives_words_and_settings():
    flags, settings = schematic.xschem_flags()

    assert flags == ["-n", "-s", "-q", "-x", "-r"]
    assert settings == "set undo_type memory; set bespice_listen_port {}"


def test_flags_file_of_two_lines_and_a_comment_is_read(tmp_path):
    path = tmp_path / "flags.mk"
    path.write_text(FLAGS_TEXT)

    assert schematic.xschem_flags(path) == (["-n", "-s", "-q"], "set undo_type memory; set bespice_listen_port {}")


@pytest.mark.parametrize("key", schematic.FLAG_KEYS)
def test_flags_file_without_a_key_fails_naming_file_and_key(tmp_path, key):
    path = tmp_path / "flags.mk"
    path.write_text("".join(line + "\n" for line in FLAGS_TEXT.splitlines() if not line.startswith(key)))

    with pytest.raises(schematic.FlagsError, match=rf"{re.escape(str(path))}: {key} is missing or empty"):
        schematic.xschem_flags(path)


def test_flags_file_with_an_empty_value_fails(tmp_path):
    path = tmp_path / "flags.mk"
    path.write_text(FLAGS_TEXT.replace("XSCHEM_FLAGS := -n -s -q", "XSCHEM_FLAGS :="))

    with pytest.raises(schematic.FlagsError, match="XSCHEM_FLAGS is missing or empty"):
        schematic.xschem_flags(path)


@pytest.mark.parametrize("line", ["XSCHEM_FLAGS = -n -s -q", "-n -s -q", ":= -n"])
def test_flags_file_with_a_garbled_line_fails_naming_the_line(tmp_path, line):
    path = tmp_path / "flags.mk"
    path.write_text(FLAGS_TEXT + line + "\n")

    with pytest.raises(schematic.FlagsError, match=rf"{re.escape(str(path))}: line 4 is not NAME := VALUE"):
        schematic.xschem_flags(path)


def test_missing_flags_file_fails_naming_it(tmp_path):
    path = tmp_path / "flags.mk"

    with pytest.raises(schematic.FlagsError, match=rf"{re.escape(str(path))}: cannot be read"):
        schematic.xschem_flags(path)
