"""Devices and pins of the stacked multiplier, the parallel reference of Fig. 1(a) and the differential block."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Transistor:
    name: str
    role: str
    half: str
    gate: str
    drain: str
    source: str
    body: str


@dataclass(frozen=True)
class Cell:
    name: str
    transistors: tuple
    pins: tuple             # (name, xschem pin symbol, description)
    outputs: tuple          # Iout leaves a single output, or is the current of the first less that of the second
    supply_halves: tuple    # halves whose branch currents the supply carries
    sense: str = "leaving"  # "leaving": output currents counted out of the cell; "entering": into it, fed from VDD
    arrays: int = 1         # copies of the stacked cell's device arrays in the layout

    def transistor(self, name):
        for device in self.transistors:
            if device.name == name:
                return device
        raise KeyError(name)


# stacked cell: the upper half from vdd to z, the lower half from z to vss
TRANSISTORS = (
    Transistor("M1", "triode", "upper", "xp_hi", "n1", "z", "z"),
    Transistor("M3", "triode", "upper", "xn_hi", "n3", "z", "z"),
    Transistor("M5", "follower", "upper", "yp_hi", "vdd", "n1", "n1"),
    Transistor("M7", "follower", "upper", "yn_hi", "vdd", "n3", "n3"),
    Transistor("M2", "triode", "lower", "xn_lo", "n2", "vss", "vss"),
    Transistor("M4", "triode", "lower", "xp_lo", "n4", "vss", "vss"),
    Transistor("M6", "follower", "lower", "yp_lo", "z", "n2", "n2"),
    Transistor("M8", "follower", "lower", "yn_lo", "z", "n4", "n4"),
)

PINS = (
    ("vdd", "iopin", "supply, 3.0 to 5.0 V"),
    ("vss", "iopin", "ground"),
    ("z", "iopin", "current output into a VDD/2 virtual ground"),
    ("vcm", "opin", "VDD/2 from the divider, gate common mode of both halves"),
    ("xp_hi", "ipin", "V(z) + vcm + x"),
    ("xn_hi", "ipin", "V(z) + vcm - x"),
    ("yp_hi", "ipin", "V(z) + vcm + y"),
    ("yn_hi", "ipin", "V(z) + vcm - y"),
    ("xp_lo", "ipin", "vcm + x"),
    ("xn_lo", "ipin", "vcm - x"),
    ("yp_lo", "ipin", "vcm + y"),
    ("yn_lo", "ipin", "vcm - y"),
)

STACKED = Cell("stacked_multiplier", TRANSISTORS, PINS, ("z",), ("upper",))

# Parallel reference: every branch on the ground floor, M1 and M3 into io1, M2 and M4 into io2. The
# outputs are fed from VDD by the load, so the supply carries both halves.
REFERENCE = Cell(
    "parallel_reference",
    (
        Transistor("M1", "triode", "upper", "xp_lo", "n1", "vss", "vss"),
        Transistor("M3", "triode", "upper", "xn_lo", "n3", "vss", "vss"),
        Transistor("M5", "follower", "upper", "yp_lo", "io1", "n1", "n1"),
        Transistor("M7", "follower", "upper", "yn_lo", "io1", "n3", "n3"),
        Transistor("M2", "triode", "lower", "xn_lo", "n2", "vss", "vss"),
        Transistor("M4", "triode", "lower", "xp_lo", "n4", "vss", "vss"),
        Transistor("M6", "follower", "lower", "yp_lo", "io2", "n2", "n2"),
        Transistor("M8", "follower", "lower", "yn_lo", "io2", "n4", "n4"),
    ),
    (
        ("vdd", "iopin", "divider supply, 3.0 to 5.0 V"),
        ("vss", "iopin", "ground"),
        ("io1", "iopin", "current of M1 and M3 through M5 and M7, into a VDD/2 virtual ground"),
        ("io2", "iopin", "current of M2 and M4 through M6 and M8, into a VDD/2 virtual ground"),
        ("vcm", "opin", "VDD/2 from the divider, gate common mode"),
        ("xp_lo", "ipin", "vcm + x"),
        ("xn_lo", "ipin", "vcm - x"),
        ("yp_lo", "ipin", "vcm + y"),
        ("yn_lo", "ipin", "vcm - y"),
    ),
    ("io1", "io2"),
    ("upper", "lower"),
    "entering",
)


def stack(devices, tag, output, exchange):
    """A copy of the stacked cell's table for one stack of the differential block. The devices and the upper
    copies take the tag (M1F, xp_hi_f), the internal nodes of the reversed stack an r (n1r), z becomes the
    stack's own output, and with exchange the x copies swap in both halves."""
    def net(name):
        if name in ("vdd", "vss"):
            return name
        if name == "z":
            return output
        if exchange and name[0] == "x":
            name = {"p": "xn", "n": "xp"}[name[1]] + name[2:]
        if name.endswith("_lo"):
            return name
        if name.endswith("_hi"):
            return f"{name}_{tag}"
        return name + ("r" if exchange else "")

    return tuple(Transistor(d.name + tag.upper(), d.role, d.half, net(d.gate), net(d.drain), net(d.source),
                            net(d.body)) for d in devices)


# Differential block: the forward stack of Fig. 2 on zp beside the reversed stack on zn, whose x copies are
# exchanged in both halves. The lower copies are shared, and each stack has its own four upper copies on
# its own output.
DIFFERENTIAL_TRANSISTORS = stack(TRANSISTORS, "f", "zp", False) + stack(TRANSISTORS, "r", "zn", True)

DIFFERENTIAL = Cell(
    "differential_multiplier",
    DIFFERENTIAL_TRANSISTORS,
    (
        ("vdd", "iopin", "supply, 3.0 to 5.0 V"),
        ("vss", "iopin", "ground"),
        ("zp", "iopin", "forward stack's current output into a VDD/2 virtual ground"),
        ("zn", "iopin", "reversed stack's current output into a VDD/2 virtual ground"),
        ("vcm", "opin", "VDD/2 from the divider, gate common mode of every half"),
        ("xp_hi_f", "ipin", "V(zp) + vcm + x"),
        ("xn_hi_f", "ipin", "V(zp) + vcm - x"),
        ("yp_hi_f", "ipin", "V(zp) + vcm + y"),
        ("yn_hi_f", "ipin", "V(zp) + vcm - y"),
        ("xp_hi_r", "ipin", "V(zn) + vcm + x"),
        ("xn_hi_r", "ipin", "V(zn) + vcm - x"),
        ("yp_hi_r", "ipin", "V(zn) + vcm + y"),
        ("yn_hi_r", "ipin", "V(zn) + vcm - y"),
        ("xp_lo", "ipin", "vcm + x"),
        ("xn_lo", "ipin", "vcm - x"),
        ("yp_lo", "ipin", "vcm + y"),
        ("yn_lo", "ipin", "vcm - y"),
    ),
    ("zp", "zn"),
    ("upper",),
    arrays=2,
)

CELLS = {cell.name: cell for cell in (STACKED, REFERENCE, DIFFERENTIAL)}

# input square of the specification: x and y from -150 to +150 mV in 25 mV steps, in volts
INPUT_EDGE = 0.15
INPUT_STEP = 0.025


def transistor(name):
    return STACKED.transistor(name)


def floor_of(cell, net):
    """The net under the half whose devices an input copy drives: the source of the branch's triode."""
    floors = set()
    for device in cell.transistors:
        if device.gate != net:
            continue
        triode = device
        if device.role == "follower":
            triode = next(d for d in cell.transistors if d.role == "triode" and d.drain == device.source)
        floors.add(triode.source)
    if len(floors) != 1:
        raise ValueError(f"{cell.name}: input {net} drives {len(floors)} halves' gates, not one "
                         f"({', '.join(sorted(floors)) or 'none'})")
    return floors.pop()


def input_copies(cell):
    """Each input pin with its voltage as the benches build it: vcm above the floor of the half it drives,
    plus or minus x or y (for example V(z) + vcm + x for xp_hi)."""
    copies = []
    for name, kind, _ in cell.pins:
        if kind != "ipin":
            continue
        floor = floor_of(cell, name)
        base = "v(vcm)" if floor == "vss" else f"v({floor})+v(vcm)"
        copies.append((name, f"{base}{'+' if name[1] == 'p' else '-'}v({name[0]})"))
    return tuple(copies)
