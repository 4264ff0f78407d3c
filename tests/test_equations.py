import dataclasses
import math

import pytest

from dramul import equations as eq
from dramul import spice
from dramul.cell import DIFFERENTIAL, DIFFERENTIAL_TRANSISTORS

# level-1 devices: square law with no channel-length modulation, body on source
KP = 100e-6
VTO = 0.8
TRIODE_W, TRIODE_L = 10e-6, 10e-6
FOLLOWER_W, FOLLOWER_L = 10e-6, 9e-6
MODEL = f".model square nmos level=1 kp={KP:g} vto={VTO:g} lambda=0"

TOLERANCE = 0.01

# drains forced: X above Y keeps every device in triode
FORCED = {"X": 2.0, "Y": 1.5, "x": 0.1, "y": 0.15}

# stacked cell: both gate pairs on VDD/2 above each half's floor
SUPPLY = 3.3
CELL = {"X": SUPPLY / 2, "Y": SUPPLY / 2, "x": 0.1, "y": 0.15}


def values(point):
    return {eq.K_n: KP * TRIODE_W / TRIODE_L, eq.K_f: KP * FOLLOWER_W / FOLLOWER_L, eq.V_T: VTO,
            eq.X: point["X"], eq.Y: point["Y"], eq.x: point["x"], eq.y: point["y"], eq.V_z: SUPPLY / 2}


def agrees(expression, point, simulated):
    return abs(eq.evaluate(expression, values(point)) - simulated) <= TOLERANCE * abs(simulated)


def forced_deck():
    X, Y, x, y = FORCED["X"], FORCED["Y"], FORCED["x"], FORCED["y"]
    triode = f"square W={TRIODE_W:g} L={TRIODE_L:g}"
    return f"""paper form with the triode drains forced to Vsy+ and Vsy-
{MODEL}
Vgp gp 0 {X + x:.6f}
Vgn gn 0 {X - x:.6f}
Vd1 d1 0 {Y + y - VTO:.6f}
Vd2 d2 0 {Y + y - VTO:.6f}
Vd3 d3 0 {Y - y - VTO:.6f}
Vd4 d4 0 {Y - y - VTO:.6f}
M1 d1 gp 0 0 {triode}
M2 d2 gn 0 0 {triode}
M3 d3 gn 0 0 {triode}
M4 d4 gp 0 0 {triode}
.op
.end
"""


def cell_deck():
    X, Y, x, y = CELL["X"], CELL["Y"], CELL["x"], CELL["y"]
    floor = {"hi": SUPPLY / 2, "lo": 0.0}
    level = {"xp": X + x, "xn": X - x, "yp": Y + y, "yn": Y - y}
    sources = "\n".join(f"V{net}_{half} {net}_{half} 0 {floor[half] + volts:.6f}"
                        for net, volts in level.items() for half in floor)
    triode = f"square W={TRIODE_W:g} L={TRIODE_L:g}"
    follower = f"square W={FOLLOWER_W:g} L={FOLLOWER_L:g}"
    return f"""stacked cell of level-1 devices, z held at VDD/2
{MODEL}
Vdd vdd 0 {SUPPLY}
Vz z 0 {SUPPLY / 2}
{sources}
M1 n1 xp_hi z z {triode}
M3 n3 xn_hi z z {triode}
M5 vdd yp_hi n1 n1 {follower}
M7 vdd yn_hi n3 n3 {follower}
M2 n2 xn_lo 0 0 {triode}
M4 n4 xp_lo 0 0 {triode}
M6 z yp_lo n2 n2 {follower}
M8 z yn_lo n4 n4 {follower}
.op
.end
"""


@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    names = ("i(vd1)", "i(vd2)", "i(vd3)", "i(vd4)")
    result = spice.run(forced_deck(), names, tmp_path_factory.mktemp("forced"))
    # a source that feeds a drain carries negative current
    return {f"I{index}": -float(result[name][0]) for index, name in enumerate(names, start=1)}


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    result = spice.run(cell_deck(), ("i(vz)", "v(n1)", "v(n2)"), tmp_path_factory.mktemp("cell"))
    return {name: float(vector[0]) for name, vector in result.items()}


# copies of (1) to (4) for the wrong forms, written out as in the paper
def paper_copy(k=eq.K_n, plus=eq.V_sy_plus, minus=eq.V_sy_minus):
    X, x, V_T = eq.X, eq.x, eq.V_T
    currents = {"I1": k * (X + x - V_T - plus / 2) * plus, "I2": k * (X - x - V_T - plus / 2) * plus,
                "I3": k * (X - x - V_T - minus / 2) * minus, "I4": k * (X + x - V_T - minus / 2) * minus}
    return eq.output_current(currents).subs(eq.paper_drains())


# copies of the follower drain for the wrong forms
def doubled_follower(triode_drive, follower_drive):
    drain = follower_drive - eq.V_T - eq.V_ov
    balance = eq.K_f * eq.V_ov**2 - eq.triode_current(triode_drive, drain)
    return drain.subs(eq.V_ov, eq.larger_root(balance, eq.V_ov))


def raised_follower(triode_drive, follower_drive):
    drain = follower_drive - eq.V_T + eq.V_ov
    balance = eq.follower_current(eq.V_ov) - eq.triode_current(triode_drive, drain)
    return drain.subs(eq.V_ov, eq.larger_root(balance, eq.V_ov))


def test_paper_form_matches_forced_drains(forced):
    simulated = (forced["I1"] + forced["I3"]) - (forced["I2"] + forced["I4"])
    output = eq.output_current(eq.paper_currents()).subs(eq.paper_drains()).simplify()

    assert output == 4 * eq.K_n * eq.x * eq.y
    assert agrees(output, FORCED, simulated)
    for name, current in eq.paper_currents().items():
        assert agrees(current.subs(eq.paper_drains()), FORCED, forced[name]), name


def test_paper_copy_with_a_factor_or_sign_wrong_misses(forced):
    simulated = (forced["I1"] + forced["I3"]) - (forced["I2"] + forced["I4"])

    assert agrees(paper_copy(), FORCED, simulated)
    assert not agrees(paper_copy(k=eq.K_n / 2), FORCED, simulated)
    assert not agrees(paper_copy(plus=eq.V_sy_minus, minus=eq.V_sy_plus), FORCED, simulated)


def test_follower_form_matches_level1_cell(cell):
    output = eq.stacked_output(eq.follower_drain)

    assert agrees(output, CELL, cell["i(vz)"])
    assert agrees(eq.follower_drain(eq.X + eq.x, eq.Y + eq.y) + eq.V_z, CELL, cell["v(n1)"])
    assert agrees(eq.follower_drain(eq.X - eq.x, eq.Y + eq.y), CELL, cell["v(n2)"])


def test_paper_form_misses_the_cell_by_far(cell):
    ideal = eq.evaluate(4 * eq.K_n * eq.x * eq.y, values(CELL))
    assert 0.2 < cell["i(vz)"] / ideal < 0.6


def test_follower_copy_with_a_factor_or_sign_wrong_misses(cell):
    assert not agrees(eq.stacked_output(doubled_follower), CELL, cell["i(vz)"])
    assert not agrees(eq.stacked_output(raised_follower), CELL, cell["i(vz)"])


def test_reductions_hold():
    assert eq.stacked_output(eq.paper_drain).simplify() == 4 * eq.K_n * eq.x * eq.y
    assert eq.stacked_output(eq.follower_drain).diff(eq.V_z).simplify() == 0
    assert (eq.paper_supply() - 2 * (eq.V_ds_lin + eq.V_T + eq.y)).expand() == 0
    assert (eq.follower_supply() - eq.paper_supply()).expand() == 2 * eq.V_ov


def test_centre_gain_matches_a_small_signal_difference():
    relative, s = eq.centre_gain_ratio(eq.centre_gain(eq.branch_current(eq.follower_drain)))
    point = {"X": 1.65, "Y": 1.65, "x": 1e-4, "y": 1e-4}
    output = eq.evaluate(eq.stacked_output(eq.follower_drain), values(point))
    ratio = (FOLLOWER_W / FOLLOWER_L) / (TRIODE_W / TRIODE_L)
    expected = eq.evaluate(relative, {s: math.sqrt(1 + ratio)})

    assert output / (4 * KP * 1e-8) == pytest.approx(expected, rel=1e-4)


def uncrossed(device):
    if device.name.endswith("R") and device.gate.startswith("x"):
        return dataclasses.replace(device, gate={"xp": "xn", "xn": "xp"}[device.gate[:2]] + device.gate[2:])
    return device


def test_reversed_stack_is_the_forward_one_with_x_negated():
    forward, reverse = eq.differential_outputs(eq.paper_drain)
    follower_forward, follower_reverse = eq.differential_outputs(eq.follower_drain)

    assert (reverse - forward.subs(eq.x, -eq.x)).simplify() == 0
    assert (follower_reverse - follower_forward.subs(eq.x, -eq.x)).simplify() == 0
    assert eq.differential_current(eq.paper_drain).simplify() == 8 * eq.K_n * eq.x * eq.y
    assert (eq.differential_current(eq.follower_drain) - 2 * eq.stacked_output(eq.follower_drain)).simplify() == 0


def test_uncrossed_or_swapped_differential_table_is_caught():
    straight = dataclasses.replace(DIFFERENTIAL, transistors=tuple(map(uncrossed, DIFFERENTIAL_TRANSISTORS)))
    swapped = dataclasses.replace(DIFFERENTIAL, outputs=DIFFERENTIAL.outputs[::-1])
    forward, reverse = eq.differential_outputs(eq.paper_drain, straight)

    assert straight.transistor("M1R").gate == "xp_hi_r" and straight.transistor("M2R").gate == "xn_lo"
    assert (forward - reverse).simplify() == 0
    assert eq.differential_current(eq.paper_drain, swapped).simplify() == -8 * eq.K_n * eq.x * eq.y
    with pytest.raises(eq.EquationsError, match=r"I\(zn\) came to"):
        eq.differential_section(straight)
    with pytest.raises(eq.EquationsError, match="Id came to -8"):
        eq.differential_section(swapped)


def test_missing_value_is_named():
    with pytest.raises(eq.EquationsError, match="no value for V_T"):
        eq.evaluate(eq.triode_current(eq.X, eq.V_sy_plus), {eq.K_n: 1.0, eq.X: 2.0, eq.V_sy_plus: 0.5})


def test_point_outside_the_form_fails():
    # a follower drive far above the triode's leaves no real overdrive
    drain = eq.follower_drain(eq.drive_x, eq.drive_y)
    with pytest.raises(eq.EquationsError, match="outside the region"):
        eq.evaluate(drain, {eq.K_n: 1.0, eq.K_f: 1.0, eq.V_T: 0.8, eq.drive_x: 0.9, eq.drive_y: 1.8})


def test_pole_fails():
    with pytest.raises(eq.EquationsError, match="outside the region"):
        eq.evaluate(eq.K_n / (eq.K_f - eq.K_n), {eq.K_n: 1.0, eq.K_f: 1.0})


@pytest.mark.parametrize("roots", [(2, -3), (-3, 2), (3, -2)])
@pytest.mark.parametrize("lead", [1, -2])
def test_larger_root_in_either_order(roots, lead):
    u = eq.drive_x
    polynomial = lead * (u - roots[0]) * (u - roots[1])
    assert (eq.larger_root(polynomial, u) - max(roots)).simplify() == 0


def test_larger_root_refuses_a_cubic():
    u = eq.drive_x
    with pytest.raises(eq.EquationsError, match="not quadratic"):
        eq.larger_root(u**3 - u, u)


def test_require_refuses_a_result_just_off():
    expected = 4 * eq.K_n * eq.x * eq.y
    with pytest.raises(eq.EquationsError, match=r"\(5\) came to"):
        eq.require("(5)", expected * 1001 / 1000, expected)


def test_report_keeps_kn_and_km_apart(tmp_path):
    out = tmp_path / "equations" / "report.txt"

    assert eq.main(["--out", str(out)]) == 0

    text = out.read_text()
    assert text.startswith("Generated by dramul/equations.py")
    for label in ("(1) I1", "(2) I2", "(3) I3", "(4) I4", "(5) Io", "(6) VDD", "K_m(0) / (4 K_n)",
                  "Id = I(zp) - I(zn)"):
        assert label in text
    assert text.count("4*K_n*x*y") >= 3 and "8*K_n*x*y" in text
    assert "  K_n      uCox W/L" in text and "  K_m      gain of the cell" in text


def test_unwritable_report_fails_and_names_the_path(tmp_path, capsys):
    folder = tmp_path / "report.txt"
    folder.mkdir()

    assert eq.main(["--out", str(folder)]) == 1
    assert str(folder) in capsys.readouterr().err
