"""The bench figures against a second simulation and a hand calculation, at tt 3.3 V 27 C."""

import csv
import math

import numpy as np
import pytest

from bench_decks import ROOT, cell_netlist, header, netlist_bench, run_control_deck
from dramul import measure, spice
from dramul.cell import REFERENCE, transistor
from dramul.sizes import load

DEVICE = spice.DEVICE


INNER = ("n1", "n2", "n3", "n4")


def operating_point(model, cell, x, y, devices, folder):
    """A plain .op of the cell with the input copies written out for one point, apart from the benches."""
    saves = ["v(z)", "v(vcm)", "v(vdd)", *(f"v(xdut.{net})" for net in INNER)]
    for name in devices:
        saves += [f"@m.xdut.x{name.lower()}.m{DEVICE}[{q}]" for q in ("vth", "vdsat", "id")]
    deck = f"""second operating point at x = {x:g} V, y = {y:g} V
.include {model}
.include {cell}
Vdd vdd 0 3.3
Vz z 0 1.65
Bxphi xp_hi 0 V = v(z) + v(vcm) + ({x:g})
Bxnhi xn_hi 0 V = v(z) + v(vcm) - ({x:g})
Byphi yp_hi 0 V = v(z) + v(vcm) + ({y:g})
Bynhi yn_hi 0 V = v(z) + v(vcm) - ({y:g})
Bxplo xp_lo 0 V = v(vcm) + ({x:g})
Bxnlo xn_lo 0 V = v(vcm) - ({x:g})
Byplo yp_lo 0 V = v(vcm) + ({y:g})
Bynlo yn_lo 0 V = v(vcm) - ({y:g})
xdut vdd 0 z vcm xp_hi xn_hi yp_hi yn_hi xp_lo xn_lo yp_lo yn_lo stacked_multiplier
.save {" ".join(saves)} {" ".join(f"v({n})" for n in ("xp_hi", "xn_hi", "yp_hi", "yn_hi", "xp_lo", "xn_lo", "yp_lo", "yn_lo"))}
.op
.end
"""
    names = [f"v({net})" for net in ("z", "vcm", "vdd", "xp_hi", "xn_hi", "yp_hi", "yn_hi", "xp_lo", "xn_lo",
                                     "yp_lo", "yn_lo")] + [f"v(xdut.{net})" for net in INNER]
    for name in devices:
        probe = f"@m.xdut.x{name.lower()}.m{DEVICE}"
        names += [f"v({probe}[vth])", f"v({probe}[vdsat])", f"i({probe}[id])"]
    values = spice.run(deck, names, folder)
    return {name: float(value[0]) for name, value in values.items()}


def volts(point, net):
    if net == "vss":
        return 0.0
    return point[f"v(xdut.{net})" if net in INNER else f"v({net})"]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    region = netlist_bench("region", folder)
    return {"region": region, "cell": cell_netlist(region, folder / "cell.spice"),
            "header": header(folder / "header.spice"), "folder": folder}


def worst_rows(folder):
    with open(folder / measure.REGION_TABLE) as stream:
        rows = list(csv.DictReader(stream))
    triode = min((r for r in rows if r["triode_margin"]), key=lambda r: float(r["triode_margin"]))
    follower = min((r for r in rows if r["follower_margin"]), key=lambda r: float(r["follower_margin"]))
    return triode, follower


def test_region_margins_match_a_separate_operating_point(schematic):
    folder = schematic["folder"] / "region"
    figures = measure.region(schematic["region"], schematic["header"], schematic["cell"], folder)
    triode, follower = worst_rows(folder)

    for row, figure in ((triode, "triode_margin_mv"), (follower, "follower_margin_mv")):
        device = transistor(row["role"])
        point = operating_point(schematic["header"], schematic["cell"], float(row["x"]), float(row["y"]),
                                [device.name], schematic["folder"] / f"op_{device.name}")
        probe = f"@m.xdut.x{device.name.lower()}.m{DEVICE}"
        gate, drain, source = (volts(point, net) for net in (device.gate, device.drain, device.source))
        if device.role == "triode":
            hand = (gate - source - point[f"v({probe}[vth])"]) - (drain - source)
        else:
            hand = (drain - source) - point[f"v({probe}[vdsat])"]
        assert figures[figure] == pytest.approx(1e3 * hand, abs=2.0), (row["instance"], row["x"], row["y"])


def test_transfer_gain_matches_the_square_law_branch(schematic):
    """Km against the square-law branch of the design notes.

    With r the follower-to-triode ratio of W/L and s = sqrt(1 + r), the branch current's mixed
    derivative at x = y = 0 is Kt r (s - 1)(s + 2) / s^4, independent of the gate drive, and the
    four branches give Km = 4 Kt r (s - 1)(s + 2) / s^4. Kt comes from M1's own operating point."""
    bench = netlist_bench("transfer", schematic["folder"])
    deck = "transfer bench at tt 3.3 V 27 C\n" + schematic["header"].read_text() + \
        "".join(bench.read_text().splitlines(keepends=True)[1:])
    run_control_deck(deck, schematic["folder"] / "transfer")
    km = measure.transfer(schematic["folder"] / "transfer" / measure.TRANSFER_DATA)["km_ua_per_v2"] * 1e-6

    point = operating_point(schematic["header"], schematic["cell"], 0.0, 0.0, ["M1"], schematic["folder"] / "op_centre")
    probe = f"@m.xdut.xm1.m{DEVICE}"
    current = point[f"i({probe}[id])"]
    drive = point["v(xp_hi)"] - point["v(z)"] - point[f"v({probe}[vth])"]
    drain = point["v(xdut.n1)"] - point["v(z)"]
    triode = current / (drive * drain - drain ** 2 / 2)

    sizes = load(ROOT / "design" / "sizes.toml")
    m1, m5 = sizes.devices["M1"], sizes.devices["M5"]
    ratio = (m5.w / m5.l) / (m1.w / m1.l)
    s = math.sqrt(1 + ratio)
    hand = 4 * triode * ratio * (s - 1) * (s + 2) / s ** 4

    assert km > 0
    assert km == pytest.approx(hand, rel=0.25)


def test_exchanged_terminals_report_the_role_values(tmp_path):
    """The swap rule of the region bench, on one follower written both ways."""
    deck = f"""one follower written both ways
{spice.model_header("tt", 27)}
Vd d 0 3.0
Vg g 0 2.2
Vs s 0 1.0
X1 d g s s {DEVICE} L=15.75 W=8.75 nf=1
X2 s g d s {DEVICE} L=15.75 W=8.75 nf=1
.save {" ".join(f"@m.x{n}.m{DEVICE}[{q}]" for n in (1, 2) for q in measure.QUANTITIES)}
.op
.end
"""
    names = {(n, q): f"v(@m.x{n}.m{DEVICE}[{q}])" for n in (1, 2) for q in measure.QUANTITIES}
    values = spice.run(deck, list(names.values()), tmp_path)
    plain = {q: float(values[names[(1, q)]][0]) for q in measure.QUANTITIES}
    exchanged = {q: float(values[names[(2, q)]][0]) for q in measure.QUANTITIES}

    assert exchanged["vgs"] - exchanged["vds"] == pytest.approx(plain["vgs"], abs=1e-6)
    assert -exchanged["vds"] == pytest.approx(plain["vds"], abs=1e-6)
    assert (exchanged["vth"], exchanged["vdsat"]) == pytest.approx((plain["vth"], plain["vdsat"]), abs=1e-6)


# parallel reference

REFERENCE_POINT = (0.1, 0.05)
FOLLOWERS = {"io1": ("M5", "M7"), "io2": ("M6", "M8")}


def reference_operating_point(model, cell, x, y, folder):
    """A plain .op of the reference with its gate copies written out, and each device's own drain current."""
    devices = [device.name for device in REFERENCE.transistors]
    probes = {name: f"@m.xdut.x{name.lower()}.m{DEVICE}[id]" for name in devices}
    deck = f"""reference operating point at x = {x:g} V, y = {y:g} V
.include {model}
.include {cell}
Vdd vdd 0 3.3
Vio1 io1 0 1.65
Vio2 io2 0 1.65
Bxplo xp_lo 0 V = v(vcm) + ({x:g})
Bxnlo xn_lo 0 V = v(vcm) - ({x:g})
Byplo yp_lo 0 V = v(vcm) + ({y:g})
Bynlo yn_lo 0 V = v(vcm) - ({y:g})
xdut vdd 0 io1 io2 vcm xp_lo xn_lo yp_lo yn_lo parallel_reference
.save i(vdd) {" ".join(probes.values())}
.op
.end
"""
    values = spice.run(deck, ["i(vdd)", *(f"i({probe})" for probe in probes.values())], folder)
    currents = {name: float(values[f"i({probe})"][0]) for name, probe in probes.items()}
    return currents, -float(values["i(vdd)"][0])


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    bench = netlist_bench("reference_transfer", folder)
    model = header(folder / "header.spice")
    deck = "reference transfer bench at tt 3.3 V 27 C\n" + model.read_text() + \
        "".join(bench.read_text().splitlines(keepends=True)[1:])
    run_control_deck(deck, folder / "transfer")
    return {"folder": folder, "header": model, "cell": cell_netlist(bench, folder / "cell.spice", REFERENCE.name),
            "data": folder / "transfer" / measure.TRANSFER_DATA}


def test_reference_output_and_supply_match_the_branch_currents(reference):
    """Iout and the supply of the transfer bench at one grid point against a separate .op.

    The op reads each follower's drain current from the device itself, so the sums below do not
    depend on how the bench's sources are signed."""
    columns = measure.read_columns(reference["data"], measure.transfer_columns(REFERENCE))
    output, supply = measure.transfer_grid(reference["data"], columns, REFERENCE)
    x_index, y_index = (int(measure.grid_index(reference["data"], name, np.array([value]))[0])
                        for name, value in zip(("x", "y"), REFERENCE_POINT))

    currents, divider = reference_operating_point(reference["header"], reference["cell"], *REFERENCE_POINT,
                                                  reference["folder"] / "op")
    into = {net: sum(currents[name] for name in names) for net, names in FOLLOWERS.items()}
    for triode, follower in (("M1", "M5"), ("M3", "M7"), ("M2", "M6"), ("M4", "M8")):
        assert currents[triode] == pytest.approx(currents[follower], rel=1e-6)

    hand_output = into["io1"] - into["io2"]
    hand_supply = divider + into["io1"] + into["io2"]
    assert hand_output > 0.5e-6 and output[x_index, y_index] > 0
    assert output[x_index, y_index] == pytest.approx(hand_output, rel=1e-3)
    assert supply[x_index, y_index] == pytest.approx(hand_supply, rel=1e-3)
    assert 0 < divider < 0.1 * hand_supply
