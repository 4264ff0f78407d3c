"""The differential block's netlist against each stack solved alone, and its offset with 1 mV between outputs."""

import re
import subprocess

import numpy as np
import pytest

from bench_decks import ROOT
from dramul import resistor, spice
from dramul.cell import DIFFERENTIAL, input_copies
from dramul.sizes import format_um, load

DEVICE = spice.DEVICE
NETLIST = ROOT / "build" / "netlist" / f"{DIFFERENTIAL.name}.spice"
SIZES = ROOT / "design" / "differential_sizes.toml"

# one point against the stacks alone
PROCESS, TEMPERATURE, SUPPLY = "tt", 27, 3.3
X, Y = 0.1, 0.05
TOLERANCE = 0.005

# 1 mV between the outputs
EDGE = 0.15
OUTPUT_STEP = 1e-3
OFFSET_LIMIT = 0.005
OFFSET_POINTS = (("tt", 27, 5.0), ("sf", 125, 5.0))

# The hand-written devices carry the schematic symbol's diffusion geometry, because nrd and nrs alone move
# Id by about 0.1 % at the point.
GEOMETRY = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")

# one stack as Fig. 2 draws it, on its own output z{tag}
STACK = """\
XM1{tag} n1{tag} xp_hi{tag} z{tag} z{tag} {M1}
XM3{tag} n3{tag} xn_hi{tag} z{tag} z{tag} {M3}
XM5{tag} vdd yp_hi{tag} n1{tag} n1{tag} {M5}
XM7{tag} vdd yn_hi{tag} n3{tag} n3{tag} {M7}
XM2{tag} n2{tag} xn_lo{tag} 0 0 {M2}
XM4{tag} n4{tag} xp_lo{tag} 0 0 {M4}
XM6{tag} z{tag} yp_lo{tag} n2{tag} n2{tag} {M6}
XM8{tag} z{tag} yn_lo{tag} n4{tag} n4{tag} {M8}
"""


# block netlist

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The rendered block netlist, copied aside so that a later rebuild cannot change it under the runs."""
    result = subprocess.run(["make", "--no-print-directory", "differential-schematics"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"make differential-schematics failed:\n{result.stdout}{result.stderr}"
    assert spice.KIT.is_dir(), f"the PDK's models are missing ({spice.KIT})"

    folder = tmp_path_factory.mktemp("differential")
    text = NETLIST.read_text()
    sound = folder / "block.spice"
    sound.write_text(text)
    crossed_back = folder / "uncrossed.spice"
    crossed_back.write_text(uncrossed(text))
    return {"folder": folder, "sound": sound, "uncrossed": crossed_back, "ports": subcircuit_ports(text)}


def subcircuit_ports(text):
    fields, inside = [], False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {DIFFERENTIAL.name} "):
            inside = True
        elif inside and not line.startswith("+"):
            break
        if inside:
            fields += line.lstrip("+").split()
    assert fields, f"the netlist holds no .subckt {DIFFERENTIAL.name}"
    return fields[2:]


def uncrossed(text):
    """The netlist with the reversed stack's x copies put back as in the forward stack, on the R devices only."""
    swap = {"xp_hi_r": "xn_hi_r", "xn_hi_r": "xp_hi_r", "xp_lo": "xn_lo", "xn_lo": "xp_lo"}
    lines, edited = [], 0
    for line in text.splitlines():
        fields = line.split(" ")
        if re.fullmatch(r"XM\dR", fields[0]) and fields[2] in swap:
            fields[2] = swap[fields[2]]
            edited += 1
        lines.append(" ".join(fields))
    assert edited == 4, f"expected the gates of M1R to M4R to swap, and {edited} did"
    return "\n".join(lines) + "\n"


def block_deck(netlist, ports, corner, analysis, x=0.0, y=0.0, zn_step=0.0, shared=False):
    """The block with its input copies as the benches build them and both outputs on fixed sources.

    shared puts every upper copy on V(zp), as one set of copies for both stacks would."""
    process, temperature, vdd = corner
    copies = []
    for name, expression in input_copies(DIFFERENTIAL):
        if shared:
            expression = expression.replace("v(zn)", "v(zp)")
        copies.append(f"B{name} {name} 0 V = {expression}")
    nodes = " ".join("0" if port == "vss" else port for port in ports)
    return f"""differential block, {process} {vdd:g} V {temperature:g} C
{spice.model_header(process, temperature)}.include {netlist}
Vdd vdd 0 {vdd:g}
Vzp zp 0 {vdd / 2:.9g}
Vzn zn 0 {vdd / 2 + zn_step:.9g}
Vx x 0 {x:g}
Vy y 0 {y:g}
{chr(10).join(copies)}
xdut {nodes} {DIFFERENTIAL.name}
.save i(vdd) i(vzp) i(vzn) v(vcm) v(x) v(y)
{analysis}
.end
"""


def run_block(folder, *args, **options):
    values = spice.run(block_deck(*args, **options), ("i(vdd)", "i(vzp)", "i(vzn)", "v(vcm)", "v(x)", "v(y)"),
                       folder)
    # a source's current runs from its plus node through it, so i(vzp) is the current the cell sends into zp
    return {"x": values["v(x)"], "y": values["v(y)"], "vcm": values["v(vcm)"], "zp": values["i(vzp)"],
            "id": values["i(vzp)"] - values["i(vzn)"], "supply": -values["i(vdd)"]}


# each stack alone

def stacks_deck(sizes, corner, vcm, x, y):
    """One stack written out twice, forward and with x negated, beside one divider segment at its share of VDD."""
    process, temperature, vdd = corner
    lines = [f"each stack alone, {process} {vdd:g} V {temperature:g} C",
             spice.model_header(process, temperature).rstrip(),
             f"Vdd vdd 0 {vdd:g}"]

    output = vdd / 2
    for tag, sign in (("f", 1), ("r", -1)):
        signals = {"xp": sign * x, "xn": -sign * x, "yp": y, "yn": -y}
        lines.append(f"Vz{tag} z{tag} 0 {output:.9g}")
        for net, signal in signals.items():
            lines.append(f"V{net}_hi{tag} {net}_hi{tag} 0 {output + vcm + signal:.9g}")
            lines.append(f"V{net}_lo{tag} {net}_lo{tag} 0 {vcm + signal:.9g}")
        devices = {}
        for number in range(1, 9):
            size = sizes.devices[f"M{number}{tag.upper()}"]
            devices[f"M{number}"] = (f"{DEVICE} L={format_um(size.l)} W={format_um(size.w)} nf={size.fingers} "
                                     f"{GEOMETRY}")
        lines.append(STACK.format(tag=tag, **devices).rstrip())

    w, l = resistor.segment_size(sizes)
    lines += [f"Vsegment segment 0 {vdd / len(sizes.resistors):.9g}",
              f"Xsegment 0 segment 0 {resistor.instance(w, l)}",
              ".save i(vsegment) " + " ".join(f"@m.xm{n}{tag}.m{DEVICE}[id]" for tag in "fr" for n in range(1, 9)),
              ".op",
              ".end"]
    return "\n".join(lines) + "\n"


def stacks_alone(sizes, corner, vcm, x, y, folder):
    """Each stack's output current, (I1 + I3) - (I2 + I4), and the supply summed from the branches."""
    probes = {(tag, n): f"i(@m.xm{n}{tag}.m{DEVICE}[id])" for tag in "fr" for n in range(1, 9)}
    values = spice.run(stacks_deck(sizes, corner, vcm, x, y), ("i(vsegment)", *probes.values()), folder)
    current = {key: float(values[name][0]) for key, name in probes.items()}

    # The segments are in series with VDD / N across each, so the segment's own current is the divider's.
    divider = -float(values["i(vsegment)"][0])
    outputs = {tag: (current[tag, 1] + current[tag, 3]) - (current[tag, 2] + current[tag, 4]) for tag in "fr"}
    upper = sum(current[tag, 5] + current[tag, 7] for tag in "fr")
    return {"zp": outputs["f"], "zn": outputs["r"], "id": outputs["f"] - outputs["r"], "upper": upper,
            "divider": divider, "supply": upper + divider}


@pytest.fixture(scope="module")
def nominal(block):
    corner = (PROCESS, TEMPERATURE, SUPPLY)
    point = run_block(block["folder"] / "point", block["sound"], block["ports"], corner, ".op", X, Y)
    figures = {name: float(value[0]) for name, value in point.items()}
    sizes = load(SIZES, DIFFERENTIAL)
    alone = stacks_alone(sizes, corner, figures["vcm"], X, Y, block["folder"] / "alone")
    return {"corner": corner, "block": figures, "alone": alone}


def test_block_at_one_point_matches_each_stack_alone(nominal):
    block, alone = nominal["block"], nominal["alone"]
    kd, kd_alone = block["id"] / (X * Y), alone["id"] / (X * Y)
    figures = (f"block Id {block['id'] * 1e6:.5f} uA, Kd {kd * 1e6:.3f} uA/V^2, supply {block['supply'] * 1e6:.4f} uA; "
               f"stacks alone I(zp) {alone['zp'] * 1e6:.5f} uA, I(zn) {alone['zn'] * 1e6:.5f} uA, "
               f"Id {alone['id'] * 1e6:.5f} uA, Kd {kd_alone * 1e6:.3f} uA/V^2, "
               f"supply {alone['upper'] * 1e6:.4f} + {alone['divider'] * 1e6:.4f} uA divider; "
               f"Id ratio {block['id'] / alone['id']:.6f}, supply ratio {block['supply'] / alone['supply']:.6f}; "
               f"vcm {block['vcm']:.5f} V")

    # The stacks alone take their gate common mode from the block, so the divider's output is checked here.
    assert block["vcm"] == pytest.approx(SUPPLY / 2, abs=5e-3), figures

    assert block["id"] > 0 and alone["zp"] > 0 > alone["zn"], figures
    assert block["id"] == pytest.approx(alone["id"], rel=TOLERANCE), figures
    assert block["supply"] == pytest.approx(alone["supply"], rel=TOLERANCE), figures


def test_uncrossed_reversed_stack_would_be_caught(block, nominal):
    point = run_block(block["folder"] / "uncrossed", block["uncrossed"], block["ports"], nominal["corner"], ".op",
                      X, Y)
    sound, crossed_back = nominal["block"]["id"], float(point["id"][0])
    message = f"uncrossed Id {crossed_back * 1e6:.6f} uA against {sound * 1e6:.5f} uA sound"
    assert abs(crossed_back) < 0.01 * abs(sound), message
    assert crossed_back != pytest.approx(nominal["alone"]["id"], rel=TOLERANCE), message


# 1 mV between the outputs

def corner_fit(run, current):
    """Kd from the four corners of the input square, and the current at its centre."""
    def at(x, y):
        index = np.flatnonzero(np.isclose(run["x"], x, atol=1e-9) & np.isclose(run["y"], y, atol=1e-9))
        assert index.size == 1, f"the sweep holds {index.size} points at x = {x:g} V, y = {y:g} V"
        return float(current[index[0]])

    gain = (at(EDGE, EDGE) + at(-EDGE, -EDGE) - at(EDGE, -EDGE) - at(-EDGE, EDGE)) / (4 * EDGE ** 2)
    return gain, at(0.0, 0.0)


@pytest.mark.parametrize("corner", OFFSET_POINTS, ids=lambda corner: f"{corner[0]}-{corner[2]:g}V-{corner[1]}C")
def test_one_millivolt_between_outputs_keeps_the_offset_small(block, corner):
    sweep = f".dc Vx {-EDGE:g} {EDGE:g} {EDGE:g} Vy {-EDGE:g} {EDGE:g} {EDGE:g}"
    figures = {}
    for copies in ("own", "shared"):
        run = run_block(block["folder"] / f"step_{corner[0]}_{copies}", block["sound"], block["ports"], corner,
                        sweep, zn_step=OUTPUT_STEP, shared=copies == "shared")
        kd, centre = corner_fit(run, run["id"])
        stack_kd, _ = corner_fit(run, run["zp"])
        figures[copies] = {"kd": kd, "centre": centre, "block": centre / (kd * EDGE ** 2),
                           "stack": centre / (stack_kd * EDGE ** 2)}

    process, temperature, vdd = corner
    message = f"{process} {vdd:g} V {temperature:g} C, zn {OUTPUT_STEP * 1e3:g} mV above zp: " + "; ".join(
        f"{copies} upper copies Kd {f['kd'] * 1e6:.3f} uA/V^2, Id(0, 0) {f['centre'] * 1e9:.4f} nA, "
        f"{100 * f['block']:.4f} % of full scale ({100 * f['stack']:.4f} % of a stack's)"
        for copies, f in figures.items())

    own, shared = figures["own"], figures["shared"]
    assert own["kd"] > 0, message
    assert abs(own["block"]) < OFFSET_LIMIT, message
    assert abs(shared["block"]) > abs(own["block"]), message
