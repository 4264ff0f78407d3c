"""Devices and pins of the stacked multiplier."""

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

# pin name, xschem pin symbol, description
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

# input square of the specification: x and y from -150 to +150 mV in 25 mV steps, in volts
INPUT_EDGE = 0.15
INPUT_STEP = 0.025


def transistor(name):
    for device in TRANSISTORS:
        if device.name == name:
            return device
    raise KeyError(name)
