"""Coupling balance of the extracted stacked multiplier: every wiring capacitance against its mirror image."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dramul.cell import STACKED
from dramul.output import read_text, write_atomic

CELL = STACKED.name
NETLIST = Path(f"build/signoff/{CELL}/netlists/{CELL}.spice")
OUT = Path("build/coupling/report.txt")

# x -> -x, y -> -y swaps these devices terminal for terminal
MIRRORED_DEVICES = (("M1", "M3"), ("M2", "M4"), ("M5", "M7"), ("M6", "M8"))
TERMINALS = ("gate", "drain", "source", "body")

# our own layout rule, not a row of the specification
RELATIVE_LIMIT = 0.10       # of the larger coupling of the two
ABSOLUTE_LIMIT = 1.0        # fF

PIECE = "__"                # rc extraction splits NET into NET__1, NET__2, ...
SEGMENT_MODEL = "sky130_fd_pr__res_xhigh_po"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
FEMTOFARADS = 1e15        # fF a farad


class NetlistError(Exception):
    pass


class MirrorError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    line: int
    name: str
    nodes: tuple
    model: str = ""         # subcircuit of an X line
    value: float = 0.0      # fF for a capacitor, ohm for a resistor

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass(frozen=True)
class Pair:
    nets: tuple             # the larger coupling of the two, its nets in order
    value: float            # fF
    mirror: tuple           # equal to nets where the pair maps onto itself
    mirror_value: float

    @property
    def self_mirrored(self):
        return self.nets == self.mirror

    @property
    def difference(self):
        return abs(self.value - self.mirror_value)

    @property
    def fraction(self):
        larger = max(self.value, self.mirror_value)
        return self.difference / larger if larger > 0 else 0.0

    @property
    def passed(self):
        return not (self.difference > ABSOLUTE_LIMIT and self.fraction > RELATIVE_LIMIT)


# mirror map

def mirror_map(transistors=STACKED.transistors, pairs=MIRRORED_DEVICES):
    """Net to its mirror image, from the terminals of each pair of mirrored devices. A net that no pair
    moves (z, vdd, vss) maps onto itself."""
    devices = {device.name: device for device in transistors}
    image = {}
    for first, second in pairs:
        for name in (first, second):
            if name not in devices:
                raise MirrorError(f"no device {name} in the cell's transistor table")
        for terminal in TERMINALS:
            one, other = getattr(devices[first], terminal), getattr(devices[second], terminal)
            for net, target in ((one, other), (other, one)):
                if image.setdefault(net, target) != target:
                    raise MirrorError(f"{first} and {second} map {net} onto {target} at the {terminal}, "
                                      f"but another pair maps it onto {image[net]}")
    for net, target in image.items():
        if image.get(target) != net:
            raise MirrorError(f"{net} maps onto {target}, but {target} maps onto {image.get(target)}")
    return image


def swaps(image):
    """The nets that the mirror moves, each exchange once, in the order of the transistor table."""
    found = []
    for net, target in image.items():
        if net != target and (target, net) not in found:
            found.append((net, target))
    return found


def cell_nets(cell=STACKED):
    return {pin for pin, _, _ in cell.pins} | {getattr(device, terminal) for device in cell.transistors
                                               for terminal in TERMINALS}


# netlist

def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return math.nan
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def statements(path, text):
    """(line number, text) of each line, continuation lines joined to the line they continue."""
    joined = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined or not joined[-1][1] or joined[-1][1].startswith("*"):
                raise NetlistError(f"{path}: line {index}: a continuation line with no line to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((index, line))
    return joined


def element(path, index, line):
    words = line.split()
    kind = words[0][0].lower()

    def garbled(reason):
        return NetlistError(f"{path}: line {index}: {reason}: {line}")

    if kind in "cr":
        if len(words) != 4:
            raise garbled(f"a {'capacitor' if kind == 'c' else 'resistor'} line must be NAME NODE NODE VALUE")
        value = number(words[3])
        if not math.isfinite(value) or value < 0:
            raise garbled(f"{words[3]!r} is not a value")
        return Element(index, words[0], tuple(words[1:3]), value=value * FEMTOFARADS if kind == "c" else value)

    models = [position for position, word in enumerate(words) if "=" not in word]
    model = models[-1]
    if model < 2 or any("=" in word for word in words[1:model]):
        raise garbled("a subcircuit line must be NAME NODE ... MODEL PARAMETER=VALUE ...")
    return Element(index, words[0], tuple(words[1:model]), model=words[model])


def read_netlist(path):
    """Devices, capacitors and resistors of the cell's subcircuit, which must be the only one."""
    path = Path(path)
    text = read_text(path, NetlistError, "; signoff run writes it")
    elements, inside, found = [], False, False
    for index, line in statements(path, text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or found or len(words) < 2 or words[1] != CELL:
                raise NetlistError(f"{path}: line {index}: the check reads one flat subcircuit {CELL}, "
                                   f"not {line}")
            inside = found = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{path}: line {index}: .ends with no .subckt open")
            inside = False
        elif keyword == ".end" and not inside:
            continue
        elif not inside:
            raise NetlistError(f"{path}: line {index}: outside .subckt {CELL}: {line}")
        elif keyword[0] in "crx":
            elements.append(element(path, index, line))
        else:
            raise NetlistError(f"{path}: line {index}: not a capacitor, resistor or subcircuit line: {line}")
    if not found:
        raise NetlistError(f"{path}: holds no .subckt {CELL}")
    if inside:
        raise NetlistError(f"{path}: .subckt {CELL} has no .ends")
    return elements


def fold(node):
    base, separator, piece = node.partition(PIECE)
    return base if separator and base and piece else node


def divider_joints(devices):
    """Nodes at the ends of exactly two res_xhigh_po segments and on no other device terminal, which are
    the inner joints of a series string. A segment's third terminal is its body."""
    ends, others = {}, set()
    for device in devices:
        nodes = [fold(node) for node in device.nodes]
        if device.model.startswith(SEGMENT_MODEL) and len(nodes) == 3:
            for node in nodes[:2]:
                ends.setdefault(node, []).append(device.name)
            others.add(nodes[2])
        else:
            others.update(nodes)
    return {node for node, segments in ends.items()
            if len(segments) == 2 and len(set(segments)) == 2 and node not in others}


def check_nodes(path, elements):
    """Every node must be a net of the cell, a piece of one, or a joint of the divider string."""
    known = cell_nets() | divider_joints([item for item in elements if item.model])
    for item in elements:
        for node in item.nodes:
            if fold(node) not in known:
                raise NetlistError(f"{path}: line {item.line}: node {node} of {item.name} is not a net of {CELL}, "
                                   f"a piece NET{PIECE}N of one, or a joint of the divider string")
        if item.kind == "r" and len({fold(node) for node in item.nodes}) != 1:
            raise NetlistError(f"{path}: line {item.line}: {item.name} joins {' and '.join(item.nodes)}, "
                               f"where a wiring resistor joins pieces of one net")


def couplings(path, elements):
    """Capacitance in fF between every two nets, with the pieces of each net folded into it."""
    capacitors = [item for item in elements if item.kind == "c"]
    if not capacitors:
        raise NetlistError(f"{path}: holds no capacitors")
    total = {}
    for capacitor in capacitors:
        nets = tuple(sorted({fold(node) for node in capacitor.nodes}))
        if len(nets) == 2:
            total[nets] = total.get(nets, 0.0) + capacitor.value
    if not total:
        raise NetlistError(f"{path}: every capacitor lies between pieces of one net")
    return total


# comparison

def compare(total, image):
    """One Pair for every coupling and its mirror, the larger first. A mirror absent from the netlist is 0 fF."""
    pairs, seen = [], set()
    for nets, value in sorted(total.items()):
        if nets in seen:
            continue
        mirror = tuple(sorted(image.get(net, net) for net in nets))
        mirror_value = total.get(mirror, 0.0)
        seen.update((nets, mirror))
        if mirror_value > value:
            nets, value, mirror, mirror_value = mirror, mirror_value, nets, value
        pairs.append(Pair(nets, value, mirror, mirror_value))
    return sorted(pairs, key=lambda pair: (-pair.difference, pair.nets))


def pair_name(nets):
    return "-".join(nets)


def table(pairs):
    """One line a pair, the figures aligned within the group."""
    width = max(len(pair_name(nets)) for pair in pairs for nets in {pair.nets, pair.mirror})
    lines = []
    for pair in pairs:
        text = f"{'pass' if pair.passed else 'FAIL':<8}  {pair_name(pair.nets):<{width}}  {pair.value:>7.2f}"
        if pair.self_mirrored:
            text += "  itself"
        else:
            text += (f"  {pair_name(pair.mirror):<{width}}  {pair.mirror_value:>7.2f}  {pair.difference:>7.2f}  "
                     f"{100 * pair.fraction:>6.1f}")
        lines.append(text)
    return lines, width


def report(pairs, image, source):
    failed = [pair for pair in pairs if not pair.passed]
    mirrored = [pair for pair in pairs if not pair.self_mirrored]
    unmoved = [pair for pair in pairs if pair.self_mirrored]
    lines = [
        f"# coupling balance of {CELL} from {source}",
        f"# mirror under x -> -x, y -> -y: {', '.join(f'{a} <-> {b}' for a, b in swaps(image))}, "
        f"every other net in place",
        f"# a pair fails where its two couplings differ by more than {100 * RELATIVE_LIMIT:g} % of the larger "
        f"and by more than {ABSOLUTE_LIMIT:g} fF",
        "# both limits are our own layout rule, not rows of the specification",
    ]
    if mirrored:
        rows, width = table(mirrored)
        lines.append(f"# {'status':<6}  {'coupling':<{width}}  {'fF':>7}  {'mirror':<{width}}  {'fF':>7}  "
                     f"{'diff fF':>7}  {'diff %':>6}")
        lines += rows
    if unmoved:
        rows, width = table(unmoved)
        lines.append("# pairs that map onto themselves, listed once")
        lines.append(f"# {'status':<6}  {'coupling':<{width}}  {'fF':>7}")
        lines += rows
    lines.append(f"# {len(failed)} of {len(pairs)} pairs failed")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.coupling")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the extracted netlist that signoff run leaves")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    # a stale report must not outlive a run that could not read its netlist
    args.out.unlink(missing_ok=True)
    try:
        elements = read_netlist(args.netlist)
        check_nodes(args.netlist, elements)
        total = couplings(args.netlist, elements)
        image = mirror_map()
    except (NetlistError, MirrorError) as error:
        print(f"dramul.coupling: {error}", file=sys.stderr)
        return 2

    pairs = compare(total, image)
    text, failed = report(pairs, image, args.netlist)
    write_atomic(args.out, text)
    print(text, end="")
    print(f"coupling check: {len(failed)} of {len(pairs)} pairs failed, report in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
