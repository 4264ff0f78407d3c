import json
import os
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from bench_decks import netlist_sheet
from conftest import KIT_PYTHON, ROOT
from dramul import coupling
from dramul.cell import DIFFERENTIAL, STACKED
from dramul.coupling import (BLOCK_CROSSED, BLOCK_MIRROR, BLOCK_STACKS, MIRROR, MIRRORED_DEVICES, SYMMETRIES,
                             MirrorError, Symmetry, compose, mirror_map, net_map, symmetry_map, twins)

CASES = ROOT / "tests" / "cases" / "coupling"
BALANCED = CASES / "balanced.spice"
BLOCK_BALANCED = CASES / "differential_balanced.spice"
BLOCK_STACKS_OFF = CASES / "differential_stacks_off.spice"

# The netlist that signoff run left in build/signoff/stacked_multiplier/netlists of the main checkout. Its layout
# matches the one that commit 7c0243c builds on every layer.
EXTRACTED = ROOT / "tests" / "fixtures" / "stacked_multiplier_extracted.spice"
UNBALANCED = ROOT / "tests" / "fixtures" / "stacked_multiplier_extracted_7c0243c.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
TECH = KIT / "libs.tech" / "magic" / "sky130A.tech"


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    report: str | None

    def rows(self):
        return [line.split() for line in self.report.splitlines() if not line.startswith("#")]

    def row(self, name):
        """The report line of a pair, found by either of its couplings."""
        found = [row for row in self.rows() if name in (row[1], row[3])]
        assert len(found) == 1, f"{name} is on {len(found)} lines of the report"
        return found[0]

    def failed(self):
        return [row for row in self.rows() if row[0] == "FAIL"]

    def mapped(self, name, nets):
        """The block's report line of a pair under one map, found by either of its couplings."""
        found = [row for row in self.rows() if row[1] == name and nets in (row[2], row[4])]
        assert len(found) == 1, f"{nets} is on {len(found)} lines of the report under {name}"
        return found[0]


def check(tmp_path, netlist, capsys, cell=STACKED):
    out = tmp_path / "coupling" / "report.txt"
    returncode = coupling.main(["--cell", cell.name, "--netlist", str(netlist), "--out", str(out)])
    captured = capsys.readouterr()
    return Run(returncode, captured.out, captured.err, out.read_text() if out.exists() else None)


def edited(tmp_path, *changes, source=BALANCED):
    """A copy of a case with each (old, new) line replaced once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in {source} exactly once"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# mirror map

def test_mirror_map_comes_from_the_transistor_table():
    assert mirror_map() == {
        "xp_hi": "xn_hi", "xn_hi": "xp_hi", "n1": "n3", "n3": "n1", "z": "z",
        "xn_lo": "xp_lo", "xp_lo": "xn_lo", "n2": "n4", "n4": "n2", "vss": "vss",
        "yp_hi": "yn_hi", "yn_hi": "yp_hi", "vdd": "vdd", "yp_lo": "yn_lo", "yn_lo": "yp_lo",
    }


def test_mirrored_devices_share_their_role_and_half():
    for first, second in MIRRORED_DEVICES:
        one, other = STACKED.transistor(first), STACKED.transistor(second)
        assert (one.role, one.half) == (other.role, other.half)


def test_a_table_that_maps_one_net_two_ways_is_refused():
    table = tuple(replace(device, drain="n4") if device.name == "M3" else device for device in STACKED.transistors)

    with pytest.raises(MirrorError) as caught:
        mirror_map(table)

    assert "n1" in str(caught.value) and "n4" in str(caught.value)


def test_a_pair_naming_no_device_is_refused():
    with pytest.raises(MirrorError, match="no device M9"):
        mirror_map(pairs=(("M1", "M9"),))


def test_a_pair_of_two_roles_is_refused():
    with pytest.raises(MirrorError, match="M1 is the upper triode and M5 the upper follower"):
        mirror_map(pairs=(("M1", "M5"),))


def test_stacked_cell_keeps_its_one_map():
    assert SYMMETRIES[STACKED.name] == (MIRROR,)
    assert symmetry_map(STACKED, MIRROR) == mirror_map()


# maps of the differential block

BLOCK_MAPS = {
    "mirror": {
        "xp_hi_f": "xn_hi_f", "xn_hi_f": "xp_hi_f", "yp_hi_f": "yn_hi_f", "yn_hi_f": "yp_hi_f",
        "xp_hi_r": "xn_hi_r", "xn_hi_r": "xp_hi_r", "yp_hi_r": "yn_hi_r", "yn_hi_r": "yp_hi_r",
        "xp_lo": "xn_lo", "xn_lo": "xp_lo", "yp_lo": "yn_lo", "yn_lo": "yp_lo",
        "n1": "n3", "n3": "n1", "n2": "n4", "n4": "n2", "n1r": "n3r", "n3r": "n1r", "n2r": "n4r", "n4r": "n2r",
        "zp": "zp", "zn": "zn", "vdd": "vdd", "vss": "vss",
    },
    "stacks": {
        "xp_hi_f": "xn_hi_r", "xn_hi_r": "xp_hi_f", "xn_hi_f": "xp_hi_r", "xp_hi_r": "xn_hi_f",
        "yp_hi_f": "yp_hi_r", "yp_hi_r": "yp_hi_f", "yn_hi_f": "yn_hi_r", "yn_hi_r": "yn_hi_f",
        "xp_lo": "xn_lo", "xn_lo": "xp_lo", "yp_lo": "yp_lo", "yn_lo": "yn_lo",
        "n1": "n1r", "n1r": "n1", "n3": "n3r", "n3r": "n3", "n2": "n2r", "n2r": "n2", "n4": "n4r", "n4r": "n4",
        "zp": "zn", "zn": "zp", "vdd": "vdd", "vss": "vss",
    },
    "stacks-mirror": {
        "xp_hi_f": "xp_hi_r", "xp_hi_r": "xp_hi_f", "xn_hi_f": "xn_hi_r", "xn_hi_r": "xn_hi_f",
        "yp_hi_f": "yn_hi_r", "yn_hi_r": "yp_hi_f", "yn_hi_f": "yp_hi_r", "yp_hi_r": "yn_hi_f",
        "xp_lo": "xp_lo", "xn_lo": "xn_lo", "yp_lo": "yn_lo", "yn_lo": "yp_lo",
        "n1": "n3r", "n3r": "n1", "n3": "n1r", "n1r": "n3", "n2": "n4r", "n4r": "n2", "n4": "n2r", "n2r": "n4",
        "zp": "zn", "zn": "zp", "vdd": "vdd", "vss": "vss",
    },
}


@pytest.mark.parametrize("symmetry", SYMMETRIES[DIFFERENTIAL.name], ids=lambda symmetry: symmetry.name)
def test_block_maps_come_from_the_transistor_table(symmetry):
    assert symmetry_map(DIFFERENTIAL, symmetry) == BLOCK_MAPS[symmetry.name]


def test_stacks_mirror_is_the_other_two_in_turn():
    mirror, stacks = (symmetry_map(DIFFERENTIAL, symmetry) for symmetry in (BLOCK_MIRROR, BLOCK_STACKS))

    assert symmetry_map(DIFFERENTIAL, BLOCK_CROSSED) == {net: mirror[stacks[net]] for net in stacks}
    assert dict(BLOCK_CROSSED.signs) == {"x": 1, "y": -1}


def netlist_devices(path):
    """(name, (gate, drain, source, body)) of each transistor and the nodes of each divider segment."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    transistors, segments = [], []
    for words in (line.split() for line in lines if line.startswith("X")):
        if "nfet" in words[5]:
            drain, gate, source, body = words[1:5]
            transistors.append((words[0], (gate, drain, source, body)))
        else:
            segments.append(words[1:4])
    return transistors, segments


@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory):
    """The committed sheet of the block netlisted as the Makefile netlists it."""
    folder = tmp_path_factory.mktemp("netlist")
    return netlist_devices(netlist_sheet(ROOT / "xschem" / f"{DIFFERENTIAL.name}.sch", folder))


@pytest.mark.parametrize("symmetry", SYMMETRIES[DIFFERENTIAL.name], ids=lambda symmetry: symmetry.name)
def test_each_map_takes_the_block_netlist_onto_itself(block_netlist, symmetry):
    transistors, segments = block_netlist
    image = symmetry_map(DIFFERENTIAL, symmetry)

    found = twins(transistors, image)

    assert len(transistors) == len(DIFFERENTIAL.transistors) and len(segments) == 8
    for name, twin in found.items():
        assert twin == "X" + symmetry.partner(name[1:]) and twin != name, f"{symmetry.name} sends {name} onto {twin}"
    for nodes in segments:
        assert [image.get(net, net) for net in nodes] == nodes


def test_swapping_the_outputs_alone_fails_the_self_map(block_netlist):
    transistors, _ = block_netlist

    found = twins(transistors, {"zp": "zn", "zn": "zp"})

    assert found["XM1F"] is None
    assert {name for name, twin in found.items() if twin is None} == {
        f"XM{number}{tag}" for number in (1, 3, 6, 8) for tag in "FR"}


def uncross(net):
    return {"p": "xn", "n": "xp"}[net[1]] + net[2:] if net[0] == "x" else net


# the reversed stack drawn as a copy of the forward one, gates xp_hi_r on M1R and xn_lo on M2R
UNCROSSED = replace(DIFFERENTIAL, transistors=tuple(
    replace(device, gate=uncross(device.gate)) if device.name.endswith("R") else device
    for device in DIFFERENTIAL.transistors))


def test_stacks_of_an_uncrossed_table_are_refused():
    assert UNCROSSED.transistor("M1R").gate == "xp_hi_r" and UNCROSSED.transistor("M2R").gate == "xn_lo"

    with pytest.raises(MirrorError, match="stacks sends input xn_hi_f onto xn_hi_r, which does not give x -> -x"):
        symmetry_map(UNCROSSED, BLOCK_STACKS)


def test_stacks_map_fails_the_self_map_of_an_uncrossed_table():
    devices = [(device.name, coupling.terminals(device)) for device in UNCROSSED.transistors]

    found = twins(devices, symmetry_map(DIFFERENTIAL, BLOCK_STACKS))

    assert found["M1F"] is None and found["M2F"] is None


def test_x_alone_within_the_stacks_is_refused():
    triodes = Symmetry("triodes", "x -> -x in each stack",
                       coupling.in_each_stack((("M1", "M3"), ("M2", "M4"))), (("x", -1), ("y", 1)))

    assert net_map(DIFFERENTIAL.transistors, triodes.pairs)["n1"] == "n3"
    with pytest.raises(MirrorError, match="triodes sends M5F onto gate, drain, source and body yp_hi_f, vdd, n3, n3"):
        symmetry_map(DIFFERENTIAL, triodes)


def test_a_composition_that_is_no_exchange_is_refused():
    first, second = Symmetry("first", "", (("M1", "M3"),)), Symmetry("second", "", (("M3", "M5"),))

    with pytest.raises(MirrorError, match="first after second is no exchange"):
        compose("both", "", first, second)


# balance

def test_a_balanced_cell_passes_with_each_self_mirrored_pair_once(tmp_path, capsys):
    run = check(tmp_path, BALANCED, capsys)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.failed() == []
    assert run.row("n1-z")[:6] == ["pass", "n1-z", "2.18", "n3-z", "2.18", "0.00"]
    assert run.row("n1-n3") == ["pass", "n1-n3", "14.26", "itself"]
    assert run.row("net_12_3-vss") == ["pass", "net_12_3-vss", "1.40", "itself"]
    assert run.row("n1-net_12_3")[3] == "n3-net_12_3"
    assert len(run.rows()) == 12
    assert "not rows of the specification" in run.report
    assert run.stdout.startswith(run.report)


# Both limits must be passed to fail: 10 % of the larger coupling and 1 fF.
LIMIT_CASES = {
    "1.2fF_at_9%": (13.33, 12.13, True),
    "0.9fF_at_50%": (1.8, 0.9, True),
    "1.1fF_at_11%": (10.0, 8.9, False),
    "2fF_at_9.9%": (20.2, 18.2, True),
    "2fF_at_10.1%": (19.8, 17.8, False),
    "0.99fF_at_50%": (1.98, 0.99, True),
    "1.01fF_at_50%": (2.02, 1.01, False),
}


@pytest.mark.parametrize("larger_on", ["n1-z", "n3-z"])
@pytest.mark.parametrize("larger, smaller, passed", LIMIT_CASES.values(), ids=LIMIT_CASES.keys())
def test_limits_in_both_orders(tmp_path, capsys, larger, smaller, passed, larger_on):
    n1_z, n3_z = (larger, smaller) if larger_on == "n1-z" else (smaller, larger)
    netlist = edited(tmp_path, ("Cw1 n1 z 2.18e-15", f"Cw1 n1 z {n1_z}f"), ("Cw2 n3 z 2.18e-15", f"Cw2 n3 z {n3_z}f"))

    run = check(tmp_path, netlist, capsys)

    smaller_on = "n3-z" if larger_on == "n1-z" else "n1-z"
    assert run.row("n1-z")[:5] == ["pass" if passed else "FAIL", larger_on, f"{larger:.2f}", smaller_on,
                                   f"{smaller:.2f}"]
    assert run.returncode == (0 if passed else 1)
    assert len(run.failed()) == (0 if passed else 1)


def test_an_opposite_phase_coupling_without_its_mirror_fails(tmp_path, capsys):
    netlist = edited(tmp_path, ("Cw3 n4 yp_hi 2.8e-16", "Cw3 n4 yp_hi 1.4222e-14"), ("Cw4 n2 yn_hi 2.8e-16\n", ""))

    run = check(tmp_path, netlist, capsys)

    assert run.returncode == 1
    assert run.failed() == [["FAIL", "n4-yp_hi", "14.22", "n2-yn_hi", "0.00", "14.22", "100.0"]]


def test_a_small_coupling_without_its_mirror_passes(tmp_path, capsys):
    netlist = edited(tmp_path, ("Cw3 n4 yp_hi 2.8e-16", "Cw3 n4 yp_hi 0.9f"), ("Cw4 n2 yn_hi 2.8e-16\n", ""))

    run = check(tmp_path, netlist, capsys)

    assert run.returncode == 0
    assert run.row("n4-yp_hi") == ["pass", "n4-yp_hi", "0.90", "n2-yn_hi", "0.00", "0.90", "100.0"]


# balance of the differential block

def test_a_balanced_block_passes_under_each_map(tmp_path, capsys):
    run = check(tmp_path, BLOCK_BALANCED, capsys, DIFFERENTIAL)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.failed() == []
    assert run.mapped("mirror", "n1-zp") == ["pass", "mirror", "n1-zp", "2.18", "n3-zp", "2.18", "0.00", "0.0"]
    assert run.mapped("stacks", "n1-zp")[4] == "n1r-zn"
    assert run.mapped("stacks-mirror", "n1-zp")[4] == "n3r-zn"
    assert run.mapped("mirror", "n1-n3") == ["pass", "mirror", "n1-n3", "14.26", "itself"]
    assert run.mapped("stacks", "xn_lo-xp_lo") == ["pass", "stacks", "xn_lo-xp_lo", "1.20", "itself"]
    assert run.mapped("stacks-mirror", "net_24_2-vss")[4] == "itself"
    for symmetry in SYMMETRIES[DIFFERENTIAL.name]:
        assert f"\n# {symmetry.name} under {symmetry.description}: " in run.report
    assert "coupling check: 0 of 49 pairs failed" in run.stdout


def test_a_coupling_off_its_stacks_image_fails_naming_the_map(tmp_path, capsys):
    run = check(tmp_path, BLOCK_STACKS_OFF, capsys, DIFFERENTIAL)

    assert run.returncode == 1
    assert run.failed() == [["FAIL", "stacks", "n1-n3", "14.26", "n1r-n3r", "12.00", "2.26", "15.8"],
                            ["FAIL", "stacks-mirror", "n1-n3", "14.26", "n1r-n3r", "12.00", "2.26", "15.8"]]
    assert run.mapped("mirror", "n1r-n3r") == ["pass", "mirror", "n1r-n3r", "12.00", "itself"]


@pytest.mark.parametrize("larger_on", ["n1-n3", "n1r-n3r"])
@pytest.mark.parametrize("larger, smaller, passed", LIMIT_CASES.values(), ids=LIMIT_CASES.keys())
def test_block_limits_in_both_orders(tmp_path, capsys, larger, smaller, passed, larger_on):
    forward, reversed_ = (larger, smaller) if larger_on == "n1-n3" else (smaller, larger)
    netlist = edited(tmp_path, ("Cf0 n1 n3 14.26f", f"Cf0 n1 n3 {forward}f"),
                     ("Cr0 n1r n3r 14.26f", f"Cr0 n1r n3r {reversed_}f"), source=BLOCK_BALANCED)

    run = check(tmp_path, netlist, capsys, DIFFERENTIAL)

    smaller_on = "n1r-n3r" if larger_on == "n1-n3" else "n1-n3"
    for name in ("stacks", "stacks-mirror"):
        assert run.mapped(name, "n1-n3")[:6] == ["pass" if passed else "FAIL", name, larger_on, f"{larger:.2f}",
                                                 smaller_on, f"{smaller:.2f}"]
    assert run.returncode == (0 if passed else 1)
    assert len(run.failed()) == (0 if passed else 2)


def test_block_failures_come_worst_first(tmp_path, capsys):
    netlist = edited(tmp_path, ("Cf5 yp_hi_f yp_lo 14.15f", "Cf5 yp_hi_f yp_lo 20f"), source=BLOCK_STACKS_OFF)

    run = check(tmp_path, netlist, capsys, DIFFERENTIAL)

    assert [row[1:3] + row[6:] for row in run.failed()] == [
        ["mirror", "yp_hi_f-yp_lo", "5.85", "29.3"],
        ["stacks", "yp_hi_f-yp_lo", "5.85", "29.3"],
        ["stacks-mirror", "yp_hi_f-yp_lo", "5.85", "29.3"],
        ["stacks", "n1-n3", "2.26", "15.8"],
        ["stacks-mirror", "n1-n3", "2.26", "15.8"],
    ]


def test_the_block_report_goes_to_its_own_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)

    returncode = coupling.main(["--cell", DIFFERENTIAL.name, "--netlist", str(BLOCK_BALANCED)])

    assert returncode == 0
    assert (tmp_path / "build" / "coupling" / f"{DIFFERENTIAL.name}.txt").exists()
    assert not (tmp_path / "build" / "coupling" / "report.txt").exists()
    assert "report in build/coupling/differential_multiplier.txt" in capsys.readouterr().out


def test_the_stacked_cell_netlist_is_no_block(tmp_path, capsys):
    run = check(tmp_path, BALANCED, capsys, DIFFERENTIAL)
    assert_unreadable(run, str(BALANCED), "line 2", "one flat subcircuit differential_multiplier")


# pieces of one net

def test_pieces_fold_into_their_net(tmp_path, capsys):
    run = check(tmp_path, CASES / "pieces.spice", capsys)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.row("n1-z")[1:5] == ["n3-z", "2.18", "n1-z", "2.18"]
    assert run.row("n1-n3") == ["pass", "n1-n3", "14.26", "itself"]
    assert run.row("net_12_3-vss") == ["pass", "net_12_3-vss", "1.40", "itself"]
    assert "__" not in run.report


def test_a_piece_counts_towards_its_net(tmp_path, capsys):
    netlist = edited(tmp_path, ("Cw1 n1 z__2 1.18e-15", "Cw1 n1 z__2 3.18e-15"), source=CASES / "pieces.spice")

    run = check(tmp_path, netlist, capsys)

    assert run.returncode == 1
    assert run.failed() == [["FAIL", "n1-z", "4.18", "n3-z", "2.18", "2.00", "47.8"]]


# nodes

def assert_unreadable(run, *words):
    assert run.returncode == 2
    assert run.report is None and run.stdout == ""
    for word in words:
        assert word in run.stderr


def test_an_unknown_node_fails_naming_it(tmp_path, capsys):
    netlist = CASES / "unknown_node.spice"
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "line 6", "node n5 of Cw1")


# A divider net is a node at the ends of exactly two res_xhigh_po segments and on no other terminal.
DIVIDER_CASES = {
    "joint_on_a_gate": (("X1 n3 xn_hi z z", "X1 n3 net_12_3 z z"), "net_12_3"),
    "joint_at_one_segment_end": (("X10 vcm net_12_3 vss", "X10 vcm vdd vss"), "net_12_3"),
    "joint_at_three_segment_ends": (("X13 vss vss vss", "X13 net_12_3 vss vss"), "net_12_3"),
    "joint_on_a_segment_body": (("X9 vdd net_12_3 vss", "X9 vdd net_12_3 net_12_3"), "net_12_3"),
    "node_on_capacitors_alone": (("Cw15 n1 net_12_3", "Cw15 n1 net_99_9"), "net_99_9"),
}


@pytest.mark.parametrize("change, node", DIVIDER_CASES.values(), ids=DIVIDER_CASES.keys())
def test_a_node_that_is_no_divider_joint_fails(tmp_path, capsys, change, node):
    netlist = edited(tmp_path, change)
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), f"node {node} ")


def test_a_wiring_resistor_between_two_nets_fails(tmp_path, capsys):
    netlist = edited(tmp_path, (".ends", "R0 n1 z 12.5\n.ends"))
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "R0 joins n1 and z")


# inputs that can't be read

def test_a_missing_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "absent.spice"
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "file not found")


def test_a_netlist_without_capacitors_fails(tmp_path, capsys):
    netlist = CASES / "no_capacitors.spice"
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "holds no capacitors")


def test_a_garbled_capacitor_line_fails_naming_the_line(tmp_path, capsys):
    netlist = CASES / "garbled_capacitor.spice"
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "line 6", "Cw1 n1 z")


@pytest.mark.parametrize("value", ["2.18ee-15", "two", "-2.18e-15", "nan"])
def test_a_capacitor_value_that_is_no_number_fails(tmp_path, capsys, value):
    netlist = edited(tmp_path, ("Cw2 n3 z 2.18e-15", f"Cw2 n3 z {value}"))
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "line 19", repr(value))


def test_a_line_of_another_kind_fails(tmp_path, capsys):
    netlist = edited(tmp_path, ("Cw0 n1 n3 1.426e-14", "M0 n1 n3 z z nfet"))
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "line 17", "M0 n1 n3 z z nfet")


def test_a_netlist_closed_by_end_is_read():
    elements = coupling.read_netlist(CASES / "ends_with_end.spice")

    assert [(element.name, element.nodes) for element in elements] == [("Cw0", ("z", "vss"))]
    assert elements[0].value == pytest.approx(1.5)


def test_a_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = edited(tmp_path, (".subckt stacked_multiplier", ".subckt other_cell"))
    assert_unreadable(check(tmp_path, netlist, capsys), str(netlist), "line 2", "other_cell")


def test_a_failed_run_leaves_no_stale_report(tmp_path, capsys):
    assert check(tmp_path, BALANCED, capsys).returncode == 0
    run = check(tmp_path, tmp_path / "absent.spice", capsys)
    assert run.returncode == 2 and run.report is None


# the extracted cell of commit 7c0243c, before the channel was ordered for balance

OFF_UNBALANCED = [
    ["n3-z", "16.49", "n1-z", "2.18"],
    ["n1-xn_lo", "14.21", "n3-xp_lo", "0.24"],
    ["n4-yp_hi", "14.22", "n2-yn_hi", "0.28"],
    ["xn_hi-xp_lo", "14.13", "xn_lo-xp_hi", "0.36"],
    ["yn_hi-yp_lo", "14.22", "yn_lo-yp_hi", "1.12"],
    ["n2-vss", "15.46", "n4-vss", "2.59"],
    ["vss-yn_lo", "6.07", "vss-yp_lo", "2.26"],
    ["vss-xp_hi", "5.25", "vss-xn_hi", "1.44"],
    ["xp_hi-yn_lo", "1.18", "xn_hi-yp_lo", "0.16"],
]


def test_unbalanced_cell_has_nine_pairs_off(tmp_path, capsys):
    run = check(tmp_path, UNBALANCED, capsys)

    assert run.returncode == 1
    assert sorted(row[1:5] for row in run.failed()) == sorted(OFF_UNBALANCED)
    assert run.row("n1-n3") == ["pass", "n1-n3", "14.26", "itself"]
    assert run.row("xp_hi-z")[:5] == ["pass", "xp_hi-z", "11.64", "xn_hi-z", "10.89"]


def test_make_coupling_fails_on_the_unbalanced_cell(tmp_path):
    report = tmp_path / "report.txt"
    result = subprocess.run(["make", "--no-print-directory", "coupling", f"COUPLING_NETLIST={UNBALANCED}",
                             f"COUPLING_REPORT={report}"], cwd=ROOT, capture_output=True, text=True, timeout=120)

    assert result.returncode != 0
    assert report.read_text().count("\nFAIL ") == 9
    assert "coupling check: 9 of 71 pairs failed" in result.stdout


# the extracted cell of the balanced channel (signoff run of commit ab869d7)
def test_balanced_cell_passes(tmp_path, capsys):
    run = check(tmp_path, EXTRACTED, capsys)

    assert run.returncode == 0 and run.failed() == []
    assert run.row("n1-z")[1:5] == ["n3-z", "2.50", "n1-z", "2.38"]


# second calculation of one coupling, from the drawn tracks and the kit's sidewall rule

MEASURE = """
import json, sys
import klayout.db as db
gds, nets = sys.argv[1], sys.argv[2:]
layout = db.Layout()
layout.read(gds)
top = layout.cell("stacked_multiplier")
metal = db.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged()
tracks = {}
for shape in top.shapes(layout.layer(68, 5)).each():
    if shape.is_text() and shape.text.string in nets:
        spot = db.Point(shape.text.x, shape.text.y)
        tracks[shape.text.string] = [[*[value * layout.dbu for value in (p.bbox().left, p.bbox().bottom,
                                      p.bbox().right, p.bbox().top)], p.is_box()]
                                     for p in metal.each() if p.inside(spot)]
boxes = sorted((found[0][:4] for found in tracks.values() if len(found) == 1), key=lambda box: -box[1])
between = None
if len(boxes) == 2:
    upper, lower = boxes
    gap = db.DBox(max(upper[0], lower[0]), lower[3], min(upper[2], lower[2]), upper[1])
    between = (metal & db.Region(gap.to_itype(layout.dbu))).area() * layout.dbu ** 2
print(json.dumps({"tracks": tracks, "between_um2": between}))
"""


@pytest.fixture(scope="module")
def committed_gds(tmp_path_factory):
    """The layout of design/sizes.toml, through the Makefile's gds target."""
    folder = tmp_path_factory.mktemp("committed")
    gds = folder / "stacked_multiplier.gds"
    devices = folder / "devices"
    result = subprocess.run(["make", "--no-print-directory", "gds", "SIZES=design/sizes.toml", f"GDS={gds}",
                             f"DEVICE_PARAMS={devices}/devices_params.tcl", f"DEVICES_STAMP={devices}/.done",
                             f"PYTHON_EXE={KIT_PYTHON}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


def track_geometry(gds, first, second):
    """Length over which two labelled met1 tracks face each other and the spacing between them, in um."""
    run = subprocess.run([KIT_PYTHON, "-c", MEASURE, str(gds), first, second], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    measured = json.loads(run.stdout)
    for net in (first, second):
        found = measured["tracks"].get(net, [])
        assert len(found) == 1 and found[0][4], f"{net} is not one rectangular met1 track: {found}"
    upper, lower = sorted((measured["tracks"][net][0] for net in (first, second)), key=lambda box: -box[1])
    assert measured["between_um2"] == 0, f"{first} and {second} are no longer neighbouring tracks"
    return min(upper[2], lower[2]) - max(upper[0], lower[0]), upper[1] - lower[3]


def sidewall_rule(layers="allm1", plane="metal1"):
    """Capacitance and offset of the kit's nominal defaultsidewall rule of a layer, with its line number."""
    units, variants, found, section = None, {"*"}, [], False
    for number, line in enumerate(TECH.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not section:
            section = words == ["extract"]
        elif words == ["end"]:
            break
        elif words[0] == "units":
            units = words[1]
        elif words[0] == "variants":
            variants = set(words[1].split(","))
        elif words[:3] == ["defaultsidewall", layers, plane] and variants & {"*", "()"}:
            found.append((float(words[3]), float(words[4]), number))
    assert units == "microns", f"{TECH}: the extract section's units are {units}"
    assert len(found) == 1, f"{TECH}: {len(found)} nominal defaultsidewall rules for {layers}"
    return found[0]


# The rule is "defaultsidewall allm1 metal1 44 0.25" in the nominal block (variants (),(orig),(si)) of the extract
# section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, in aF and um. Magic adds cap * run / (spacing +
# offset) for two facing edges. A rule in microns is halved and then counted from each of the two edges
# (extract/ExtTech.c and ExtCouple.c of Magic 8.3), so the pair gets the rule's value once.
# The estimate leaves out the met2 straps that cross the other net's track, and the fringe of either track to
# other layers. The two y copies of the upper and lower half share no device, so their coupling is the tracks' and
# the straps', where a pair such as n1 and yp_hi also holds M5's own gate to source overlap.
def test_y_copies_agree_with_the_sidewall_rule_on_the_drawn_tracks(tmp_path, capsys, committed_gds):
    length, spacing = track_geometry(committed_gds, "yp_hi", "yp_lo")
    capacitance, offset, _ = sidewall_rule()
    estimate = capacitance * length / (spacing + offset) / 1000

    elements = coupling.read_netlist(EXTRACTED)
    extracted = coupling.couplings(EXTRACTED, elements)[("yp_hi", "yp_lo")]

    assert 0.5 <= extracted / estimate <= 2, f"{extracted:.2f} fF extracted against {estimate:.2f} fF estimated"
