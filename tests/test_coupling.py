import json
import os
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from conftest import KIT_PYTHON, ROOT
from dramul import coupling
from dramul.cell import STACKED
from dramul.coupling import MIRRORED_DEVICES, MirrorError, mirror_map

CASES = ROOT / "tests" / "cases" / "coupling"
BALANCED = CASES / "balanced.spice"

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


def check(tmp_path, netlist, capsys):
    out = tmp_path / "coupling" / "report.txt"
    returncode = coupling.main(["--netlist", str(netlist), "--out", str(out)])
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
