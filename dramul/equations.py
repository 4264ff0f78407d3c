"""The multiplier's equations in sympy, and the report that `make equations` writes."""

import argparse
import sys
from pathlib import Path

import sympy as sp

from dramul.cell import DIFFERENTIAL, STACKED
from dramul.output import write_atomic

DEFAULT_OUT = Path("build/equations/report.txt")

# symbols of the paper, Section II.A
K_n, K_f = sp.symbols("K_n K_f", positive=True)
V_T, X, Y = sp.symbols("V_T X Y", positive=True)
x, y = sp.symbols("x y", real=True)
V_sy_plus, V_sy_minus = sp.symbols("V_sy+ V_sy-", positive=True)
V_ov = sp.Symbol("V_ov,f", positive=True)
V_z, VDD, V_ds_lin = sp.symbols("V_z VDD V_ds-lin", positive=True)
margin = sp.Symbol("m_t", real=True)
ratio = sp.Symbol("r", positive=True)
drive_x, drive_y = sp.symbols("a b", positive=True)

# branch of equations (1) to (4): sign of x on the triode gate, drain voltage
BRANCHES = {"I1": (1, V_sy_plus), "I2": (-1, V_sy_plus), "I3": (-1, V_sy_minus), "I4": (1, V_sy_minus)}

# gate inputs above each half's floor, by net prefix and suffix
INPUTS = {"xp": X + x, "xn": X - x, "yp": Y + y, "yn": Y - y}
FLOORS = {"hi": V_z, "lo": sp.Integer(0)}

# follower-to-triode ratios K_f / K_n listed in the report
RATIOS = (sp.Rational(1, 2), sp.Integer(1), sp.Rational(10, 9), sp.Integer(2), sp.Integer(4))


class EquationsError(Exception):
    pass


def triode_current(drive, drain):
    """Square law in triode, drive and drain taken from the source."""
    return K_n * (drive - V_T - drain / 2) * drain


def follower_current(overdrive):
    return K_f / 2 * overdrive**2


def paper_drains():
    return {V_sy_plus: Y + y - V_T, V_sy_minus: Y - y - V_T}


def paper_currents():
    return {name: triode_current(X + sign * x, drain) for name, (sign, drain) in BRANCHES.items()}


def output_current(currents):
    return (currents["I1"] + currents["I3"]) - (currents["I2"] + currents["I4"])


def larger_root(polynomial, unknown):
    """The larger root of a quadratic.

    For a branch the other root is negative while the triode's drive above threshold is more than half the
    follower's. Past that point both roots are positive and the form should not be used."""
    coefficients = sp.Poly(sp.expand(polynomial), unknown).all_coeffs()
    if len(coefficients) != 3:
        raise EquationsError(f"{polynomial} is not quadratic in {unknown}")
    lead, linear, constant = coefficients
    linear, constant = linear / lead, constant / lead
    return (-linear + sp.sqrt(linear**2 - 4 * constant)) / 2


def paper_drain(triode_drive, follower_drive):
    return follower_drive - V_T


def follower_drain(triode_drive, follower_drive):
    """Vsy = Y +/- y - V_T - V_ov,f(I), where the follower's overdrive carries the branch current."""
    drain = follower_drive - V_T - V_ov
    balance = follower_current(V_ov) - triode_current(triode_drive, drain)
    return drain.subs(V_ov, larger_root(balance, V_ov))


def node_voltages():
    voltages = {"vss": sp.Integer(0), "z": V_z}
    for prefix, level in INPUTS.items():
        for suffix, floor in FLOORS.items():
            voltages[f"{prefix}_{suffix}"] = floor + level
    return voltages


def net_voltage(net, outputs):
    """Voltage of a floor or an input copy. An input copy is named by its level and half (xp_hi_f is X + x
    above the upper floor), and every output sits at V_z."""
    if net == "vss":
        return sp.Integer(0)
    if net in outputs:
        return V_z
    prefix, _, rest = net.partition("_")
    half = rest.split("_")[0]
    if prefix not in INPUTS or half not in FLOORS:
        raise EquationsError(f"no voltage for net {net}")
    return FLOORS[half] + INPUTS[prefix]


def branches(devices, output):
    """Each triode of the stack on an output with the follower above it."""
    followers = {device.source: device for device in devices if device.role == "follower"}
    for triode in (d for d in devices if d.role == "triode"):
        follower = followers[triode.drain]
        if output in (triode.source, follower.drain):
            yield triode, follower


def stacked_output(drain_of, cell=STACKED, output="z"):
    """Current leaving one stack of Fig. 2 at its output, from absolute node voltages and the cell's connectivity.

    drain_of(a, b) gives a triode's drain above its source for triode drive a and follower drive b."""
    into_output = out_of_output = sp.Integer(0)
    for triode, follower in branches(cell.transistors, output):
        floor = net_voltage(triode.source, cell.outputs)
        drive = net_voltage(triode.gate, cell.outputs) - floor
        current = triode_current(drive, drain_of(drive, net_voltage(follower.gate, cell.outputs) - floor))
        if triode.source == output:
            into_output += current
        if follower.drain == output:
            out_of_output += current
    return into_output - out_of_output


def differential_outputs(drain_of, cell=DIFFERENTIAL):
    """Current leaving each output of the differential block, forward stack first."""
    return tuple(stacked_output(drain_of, cell, output) for output in cell.outputs)


def triode_drives(cell, output):
    return {triode.name: net_voltage(triode.gate, cell.outputs) - net_voltage(triode.source, cell.outputs)
            for triode, _ in branches(cell.transistors, output)}


def differential_current(drain_of, cell=DIFFERENTIAL):
    """Id, the first output's current less the second's, once the second stack is found to be the first with
    x -> -x."""
    forward, reverse = differential_outputs(drain_of, cell)
    require(f"I({cell.outputs[1]})", reverse, forward.subs(x, -x))
    return forward - reverse


def branch_current(drain_of):
    return triode_current(drive_x, drain_of(drive_x, drive_y))


def centre_gain(branch):
    """d2 Iout / dx dy at x = y = 0, which is 4 d2 I / da db of one branch at (X, Y)."""
    return 4 * sp.diff(branch, drive_x, drive_y).subs({drive_x: X, drive_y: Y}, simultaneous=True)


def centre_gain_ratio(gain):
    """Centre gain over 4 K_n with X = Y and K_f = r K_n, written with s = sqrt(1 + r)."""
    drive = sp.Symbol("V_1", positive=True)
    s = sp.Symbol("s", positive=True)
    relative = (gain / (4 * K_n)).subs({X: V_T + drive, Y: V_T + drive}, simultaneous=True)
    relative = sp.simplify(relative.subs(K_f, ratio * K_n))
    return sp.factor(sp.simplify(relative.subs(ratio, s**2 - 1))), s


def paper_supply():
    """(6): the least triode drain is at the Y - y branch, and the gate common mode is VDD/2."""
    least_drain = sp.Eq(V_ds_lin, (Y - y - V_T).subs(Y, VDD / 2))
    return sp.solve(least_drain, VDD)[0]


def follower_supply():
    least_drain = sp.Eq(V_ds_lin, (Y - y - V_T - V_ov).subs(Y, VDD / 2))
    return sp.solve(least_drain, VDD)[0]


def triode_margin():
    """(Vgs - V_T) - Vds of the I2 triode (gate X - x, drain under the Y + y follower)."""
    return (X - x - V_T) - (Y + y - V_T - V_ov)


def margin_supply():
    """Least VDD once the follower's overdrive is what the triode margin m_t needs, with X = Y = VDD/2."""
    needed = sp.solve(sp.Eq(margin, triode_margin().subs(X, Y)), V_ov)[0]
    return sp.expand(follower_supply().subs(V_ov, needed)), needed


def evaluate(expression, values):
    """A float from an expression, with a value for each of its symbols."""
    missing = sorted(str(symbol) for symbol in expression.free_symbols - set(values))
    if missing:
        raise EquationsError(f"no value for {', '.join(missing)} in {expression}")
    number = complex(sp.N(expression.subs(values, simultaneous=True), 15))
    if number.imag != 0 or not abs(number.real) < float("inf"):
        raise EquationsError(f"{expression} is {number} at {values}, outside the region where it holds")
    return number.real


def require(name, result, expected):
    if sp.simplify(result - expected) != 0:
        raise EquationsError(f"{name} came to {result}, not {expected}")
    return result


def line(label, expression):
    text = expression if isinstance(expression, str) else sp.sstr(expression)
    return f"  {label:<24} {text}"


def equality(label, left, right):
    return line(label, f"{sp.sstr(left)} = {sp.sstr(right)}")


def symbols_section():
    return [
        "Symbols",
        "  K_n      uCox W/L of the triode devices M1 to M4 (the paper's K)",
        "  K_f      uCox W/L of the followers M5 to M8",
        "  K_m      gain of the cell, Iout / (x y) fitted over the input grid by least squares",
        "           with no offset term; it is measured on the benches, not derived from K_n",
        "  V_T      threshold, the same for every device because each body is on its own source",
        "  X, Y     gate common modes of the x and y pairs above the half's floor",
        "  x, y     single-sided inputs, so a gate pair sees X + x and X - x",
        "  V_sy+    triode drain above the floor under the Y + y follower, V_sy- under Y - y",
        "  V_ov,f   overdrive of a follower, Vgs - V_T",
        "  V_z      voltage of the mid node z",
        "  a, b     triode drive and follower drive of one branch above its floor",
    ]


def paper_section():
    currents = paper_currents()
    lines = ["", "Paper form, the parallel reference of Fig. 1(a) (Section II.A, equations (1) to (5))"]
    for symbol, value in paper_drains().items():
        lines.append(line(str(symbol), value))
    for number, (name, current) in enumerate(currents.items(), start=1):
        lines.append(line(f"({number}) {name}", current))
        lines.append(line("    expanded", sp.expand(current.subs(paper_drains()))))
    output = output_current(currents)
    lines.append(line("(5) Io = Io1 - Io2", output))
    lines.append(line("    simplified", require("(5)", sp.simplify(output.subs(paper_drains())), 4 * K_n * x * y)))
    return lines


def stacked_section():
    voltages = node_voltages()
    output = stacked_output(paper_drain)
    lines = ["", "Stacked cell at z (Section II.B, Fig. 2)",
             "  Fig. 2 did not survive in the text we have, so the node form below is derived from",
             "  the text of Section II.B and the cell's device table. Each half sees its inputs above",
             "  its own floor, the upper half on z and the lower half on vss.",
             *(line(f"V({net})", voltage) for net, voltage in voltages.items() if net not in ("vss", "z")),
             line("triode drains", "V(n) = V(follower gate) - V_T"),
             "  The current leaving z is (I1 + I3) - (I2 + I4), summed from each triode's node voltages:",
             line("Iz", output),
             line("    simplified", require("Iz", sp.simplify(output), 4 * K_n * x * y))]
    return lines


def follower_section():
    overdrive = drive_y - V_T - follower_drain(drive_x, drive_y)
    above = {drive_x: V_T + sp.Symbol("p", positive=True), drive_y: V_T + sp.Symbol("q", positive=True)}
    branch = branch_current(follower_drain)
    output = stacked_output(follower_drain)
    gain = centre_gain(branch)
    relative, s = centre_gain_ratio(gain)
    lines = ["", "Follower form",
             "  The paper takes V_sy = Y +/- y - V_T, a follower with no overdrive. A real follower",
             "  in saturation needs V_ov,f(I) = sqrt(2 I / K_f), so its source sits lower by that much.",
             line("V_sy", "Y +/- y - V_T - V_ov,f(I)"),
             equality("branch balance", follower_current(V_ov), triode_current(drive_x, drive_y - V_T - V_ov)),
             line("V_ov,f", sp.simplify(overdrive.subs(above, simultaneous=True))),
             line("    where", "p = a - V_T and q = b - V_T, the larger root"),
             line("", "(the other root is negative while p > q/2)"),
             line("dIz / dV_z", require("dIz / dV_z", sp.simplify(sp.diff(output, V_z)), 0)),
             line("Iz as K_f -> oo", require("Iz as K_f -> oo", sp.limit(output, K_f, sp.oo), 4 * K_n * x * y)),
             "  Iz is odd in x and in y, so K_m tends to the centre gain K_m(0) = d2Iz/dx dy at",
             "  x = y = 0 as the input square shrinks. With X = Y and K_f = r K_n it depends on r",
             "  alone, not on the drive:",
             line("K_m(0) / (4 K_n)", relative),
             equality("    where", s, sp.sqrt(1 + ratio))]
    for value in RATIOS:
        number = relative.subs(s, sp.sqrt(1 + value))
        lines.append(line(f"    r = {value}", f"{float(number):.4f}"))
    return lines


def supply_section():
    with_margin, needed = margin_supply()
    return ["", "Least supply (Section II.B, equation (6))",
            "  The paper gives (6) without its steps. We take V_ds-lin as the least triode drain,",
            "  which is under the Y - y follower, and the gate common mode Y as VDD/2.",
            line("(6) VDD", require("(6)", paper_supply(), 2 * (V_ds_lin + V_T + y))),
            line("with the follower", follower_supply()),
            "  At each corner of the input square one triode has both inputs against it, the I2",
            "  device (M2, gate X - x, drain under Y + y) when x and y are positive. With X = Y only",
            "  the follower's overdrive holds it in triode.",
            line("m_t", triode_margin()),
            line("m_t with X = Y", sp.simplify(triode_margin().subs(X, Y))),
            line("V_ov,f needed", needed),
            line("VDD with the margin", with_margin),
            "  Here x and y are the input amplitudes. The last line takes one overdrive for every",
            "  branch, as (6) takes one V_ds-lin, while the margin's overdrive belongs to the I2",
            "  branch and the least drain to the I4 branch. It is an estimate, as (6) is."]


def differential_section(cell=DIFFERENTIAL):
    forward, reverse = (sp.simplify(current) for current in differential_outputs(paper_drain, cell))
    drives = [", ".join(f"{name} {sp.sstr(drive)}" for name, drive in triode_drives(cell, output).items())
              for output in cell.outputs]
    ideal = require("Id", sp.simplify(differential_current(paper_drain, cell)), 8 * K_n * x * y)
    require("Id in the follower form", differential_current(follower_drain, cell), 2 * stacked_output(follower_drain))
    return ["", "Differential block (Section II.C)",
            "  The differential block places the forward stack of Fig. 2 on zp beside a reversed stack",
            "  on zn. Stacking the halves in the other order amounts to exchanging the x copies in both",
            "  halves, so the reversed stack is the forward one with x -> -x. Both outputs sit at VDD/2",
            "  (V_z) and are counted leaving the block. The triode drives are read from its device table:",
            line(f"{cell.outputs[0]} triodes", drives[0]),
            line(f"{cell.outputs[1]} triodes", drives[1]),
            line(f"I({cell.outputs[0]})", forward),
            line(f"I({cell.outputs[1]})", f"{sp.sstr(reverse)} = I({cell.outputs[0]}) with x -> -x"),
            line(f"Id = I({cell.outputs[0]}) - I({cell.outputs[1]})", ideal),
            "  The same exchange holds in the follower form, and Iz is odd in x there too:",
            equality("Id in the follower form", sp.Symbol("Id"), sp.sstr(2 * sp.Symbol("Iz"))),
            "  If the x copies of the reversed stack were left unexchanged, it would copy the forward",
            "  stack and Id would be 0."]


def basis_section():
    return ["", "Checks against level-1 runs",
            "  tests/test_equations.py compares (5) with level-1 devices whose drains are forced to",
            "  V_sy+ and V_sy-, and the follower form with a level-1 stacked cell whose z is held at",
            "  VDD/2, each within 1 %. Level-1 devices with LAMBDA = 0, no LD and the body on the",
            "  source follow the square law above exactly, so the 1 % only has to cover ngspice's",
            "  solution tolerance and junction leakage, which are far smaller. A copy with a factor",
            "  of 2 or a swapped sign misses by 50 % or more, and the same tests show that it fails.",
            "  They say nothing about the kit's BSIM4 devices, whose K_m comes from the benches."]


def report():
    sections = (symbols_section(), paper_section(), stacked_section(), follower_section(),
                supply_section(), differential_section(), basis_section())
    header = ["Generated by dramul/equations.py (make equations); do not edit.", "",
              'Equations of "A Current-Reused Low-Power Four-Quadrant Multiplier with Single-Ended',
              'Current Output" for the stacked multiplier', ""]
    return "\n".join(header + [text for section in sections for text in section]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.equations",
                                     description="write the multiplier's equations and their simplified forms")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)
    try:
        write_atomic(args.out, report())
    except (EquationsError, OSError) as error:
        print(f"dramul.equations: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
