"""Devices and pins of the stacked multiplier and of the parallel reference of Fig. 1(a)."""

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
    outputs: tuple          # Iout leaves a single output, or is the current into the first less that into the second
    supply_halves: tuple    # halves whose branch currents the supply carries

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
)

CELLS = {cell.name: cell for cell in (STACKED, REFERENCE)}

# input square of the specification: x and y from -150 to +150 mV in 25 mV steps, in volts
INPUT_EDGE = 0.15
INPUT_STEP = 0.025


def transistor(name):
    return STACKED.transistor(name)
