import re
import subprocess
from dataclasses import replace
from pathlib import Path

from bench_decks import RCFILE, xschem_settings
from dramul import schematic
from dramul.cell import PINS, TRANSISTORS
from dramul.sizes import load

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


def test_first_line_marks_generated_file(sizes):
    first = schematic.render(sizes).splitlines()[0]
    assert "Generated" in first and "`dramul schematic`" in first


def test_transistors_carry_nets_and_sizes(sizes):
    placed = by_name(schematic.render(sizes))

    for device in TRANSISTORS:
        size = sizes.devices[device.name]
        attributes = placed[device.name]
        assert (float(attributes["W"]), float(attributes["L"]), int(attributes["nf"])) == (size.w, size.l, size.fingers)
        for terminal, net in (("g", device.gate), ("d", device.drain), ("s", device.source), ("b", device.body)):
            assert placed[f"l_{device.name}_{terminal}"]["lab"] == net


def test_divider_segments_carry_sizes(sizes):
    placed = by_name(schematic.render(sizes))

    for resistor in sizes.resistors.values():
        attributes = placed[resistor.name]
        assert (float(attributes["W"]), float(attributes["L"])) == (resistor.w, resistor.l)


def test_every_port_has_one_pin_of_its_kind(sizes):
    pins = [(symbol.removesuffix(".sym"), attributes["lab"]) for symbol, attributes in instances(schematic.render(sizes))
            if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert sorted(pins) == sorted((kind, name) for name, kind, _ in PINS)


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


def test_xschem_netlist_matches_cell(sizes, tmp_path):
    source = tmp_path / "stacked_multiplier.sch"
    schematic.write(sizes, source)
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    flags, settings = xschem_settings()
    subprocess.run(["xschem", *flags, "--rcfile", str(RCFILE), "--tcl", f"set top_is_subckt 1; {settings}",
                    "-o", str(tmp_path), "-N", "stacked_multiplier.spice", str(source)],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    lines = spice_lines(tmp_path / "stacked_multiplier.spice")

    subckt = next(line.split() for line in lines if line.startswith(".subckt "))
    assert subckt[1] == "stacked_multiplier"
    assert sorted(subckt[2:]) == sorted(name for name, _, _ in PINS) and len(subckt[2:]) == 12

    calls = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    for device in TRANSISTORS:
        size = sizes.devices[device.name]
        call = calls[f"X{device.name}"]
        assert call[1:5] == [device.drain, device.gate, device.source, device.body]
        parameters = dict(token.split("=", 1) for token in call[6:] if "=" in token)
        assert (float(parameters["L"]), float(parameters["W"]), int(parameters["nf"])) == (size.l, size.w, size.fingers)


def test_committed_schematic_matches_the_sizes(monkeypatch, root):
    monkeypatch.chdir(root)
    committed = Path("xschem/stacked_multiplier.sch").read_text()
    assert committed == schematic.render(load("design/sizes.toml"))
