"""Coupling balance of an extracted cell: every wiring capacitance against its image under each of the cell's
symmetries."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dramul.cell import DIFFERENTIAL, STACKED
from dramul.output import read_text, write_atomic

CELL = STACKED.name
NETLIST = Path(f"build/signoff/{CELL}/netlists/{CELL}.spice")
OUT = Path("build/coupling/report.txt")

# x -> -x, y -> -y swaps these devices terminal for terminal
MIRRORED_DEVICES = (("M1", "M3"), ("M2", "M4"), ("M5", "M7"), ("M6", "M8"))
TERMINALS = ("gate", "drain", "source", "body")

# the differential block's devices are the stacked cell's names with the stack's tag (M1F, M1R)
STACKS = ("F", "R")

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
class Symmetry:
    name: str
    description: str
    pairs: tuple            # devices the map exchanges terminal for terminal
    signs: tuple = (("x", -1), ("y", -1))   # sign each input signal takes under the map

    def partner(self, device):
        for first, second in self.pairs:
            if device in (first, second):
                return second if device == first else first
        return device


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


# net maps

def net_map(transistors, pairs):
    """Net to its image, from the terminals of each pair of exchanged devices. A net that no pair moves
    (z, vdd, vss) maps onto itself."""
    devices = {device.name: device for device in transistors}
    image = {}
    for first, second in pairs:
        for name in (first, second):
            if name not in devices:
                raise MirrorError(f"no device {name} in the cell's transistor table")
        one, other = devices[first], devices[second]
        if (one.role, one.half) != (other.role, other.half):
            raise MirrorError(f"{first} is the {one.half} {one.role} and {second} the {other.half} {other.role}, "
                              f"so they are no pair")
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


def mirror_map(transistors=STACKED.transistors, pairs=MIRRORED_DEVICES):
    return net_map(transistors, pairs)


def twins(devices, image):
    """For each (name, (gate, drain, source, body)), the device that has the images of its terminals, or None."""
    named = {}
    for name, terminals in devices:
        named.setdefault(tuple(terminals), name)
    return {name: named.get(tuple(image.get(net, net) for net in terminals)) for name, terminals in devices}


def terminals(device):
    return tuple(getattr(device, terminal) for terminal in TERMINALS)


def symmetry_map(cell, symmetry):
    """The net map of one symmetry of a cell, held to the cell's devices and inputs."""
    image = net_map(cell.transistors, symmetry.pairs)

    # devices onto their partners
    found = twins([(device.name, terminals(device)) for device in cell.transistors], image)
    for device in cell.transistors:
        if found[device.name] != symmetry.partner(device.name):
            target = ", ".join(image.get(net, net) for net in terminals(device))
            raise MirrorError(f"{symmetry.name} sends {device.name} onto gate, drain, source and body {target}, "
                              f"which is not {symmetry.partner(device.name)}")

    # inputs onto the copy of the right sign
    inputs = {name for name, kind, _ in cell.pins if kind == "ipin"}
    signs = dict(symmetry.signs)
    for net in sorted(inputs):
        target = image.get(net, net)
        flipped = target[1] != net[1]
        if target not in inputs or target[0] != net[0] or flipped != (signs[net[0]] < 0):
            wanted = f"{net[0]} -> {'-' if signs[net[0]] < 0 else ''}{net[0]}"
            raise MirrorError(f"{symmetry.name} sends input {net} onto {target}, which does not give {wanted}")
    return image


def permutation(pairs):
    moves = {}
    for first, second in pairs:
        moves[first], moves[second] = second, first
    return moves


def compose(name, description, first, second):
    """The symmetry that applies second and then first."""
    one, other = permutation(first.pairs), permutation(second.pairs)
    moves = {}
    for device in [*one, *(device for device in other if device not in one)]:
        middle = other.get(device, device)
        moves[device] = one.get(middle, middle)
    pairs = []
    for device, target in moves.items():
        if moves.get(target, target) != device:
            raise MirrorError(f"{name}: {first.name} after {second.name} is no exchange, because it sends "
                              f"{device} onto {target} and {target} onto {moves.get(target, target)}")
        if device != target and (target, device) not in pairs:
            pairs.append((device, target))
    second_signs = dict(second.signs)
    signs = tuple((signal, sign * second_signs[signal]) for signal, sign in first.signs)
    return Symmetry(name, description, tuple(pairs), signs)


# symmetries of each cell

def in_each_stack(pairs, stacks=STACKS):
    return tuple((first + tag, second + tag) for tag in stacks for first, second in pairs)


def across_stacks(devices, stacks=STACKS):
    forward, reversed_ = stacks
    return tuple((device.name + forward, device.name + reversed_) for device in devices)


MIRROR = Symmetry("mirror", "x -> -x, y -> -y", MIRRORED_DEVICES)

# The reversed stack's x copies are exchanged (M1R's gate is xn_hi_r), so the stacks trade places only together
# with x -> -x. Exchanging zp and zn alone is no symmetry of the block.
BLOCK_MIRROR = Symmetry("mirror", "x -> -x, y -> -y in each stack", in_each_stack(MIRRORED_DEVICES))
BLOCK_STACKS = Symmetry("stacks", "forward <-> reversed, x -> -x", across_stacks(STACKED.transistors),
                        (("x", -1), ("y", 1)))
BLOCK_CROSSED = compose("stacks-mirror", "forward <-> reversed, y -> -y", BLOCK_MIRROR, BLOCK_STACKS)

SYMMETRIES = {
    STACKED.name: (MIRROR,),
    DIFFERENTIAL.name: (BLOCK_MIRROR, BLOCK_STACKS, BLOCK_CROSSED),
}
CELLS = {cell.name: cell for cell in (STACKED, DIFFERENTIAL)}


def swaps(image):
    """The nets that a map moves, each exchange once, in the order of the transistor table."""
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


def read_netlist(path, cell=STACKED):
    """Devices, capacitors and resistors of the cell's subcircuit, which must be the only one."""
    path = Path(path)
    name = cell.name
    text = read_text(path, NetlistError, "; signoff run writes it")
    elements, inside, found = [], False, False
    for index, line in statements(path, text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or found or len(words) < 2 or words[1] != name:
                raise NetlistError(f"{path}: line {index}: the check reads one flat subcircuit {name}, "
                                   f"not {line}")
            inside = found = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{path}: line {index}: .ends with no .subckt open")
            inside = False
        elif keyword == ".end" and not inside:
            continue
        elif not inside:
            raise NetlistError(f"{path}: line {index}: outside .subckt {name}: {line}")
        elif keyword[0] in "crx":
            elements.append(element(path, index, line))
        else:
            raise NetlistError(f"{path}: line {index}: not a capacitor, resistor or subcircuit line: {line}")
    if not found:
        raise NetlistError(f"{path}: holds no .subckt {name}")
    if inside:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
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


def check_nodes(path, elements, cell=STACKED):
    """Every node must be a net of the cell, a piece of one, or a joint of the divider string."""
    known = cell_nets(cell) | divider_joints([item for item in elements if item.model])
    for item in elements:
        for node in item.nodes:
            if fold(node) not in known:
                raise NetlistError(f"{path}: line {item.line}: node {node} of {item.name} is not a net of "
                                   f"{cell.name}, a piece NET{PIECE}N of one, or a joint of the divider string")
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


def table(entries, named):
    """One line a pair, the figures aligned within the group. Each entry is (map name, pair), and the map's
    name opens the line where the cell has several maps."""
    width = max(len(pair_name(nets)) for _, pair in entries for nets in {pair.nets, pair.mirror})
    label = max(len(name) for name, _ in entries)
    lines = []
    for name, pair in entries:
        text = f"{'pass' if pair.passed else 'FAIL':<8}  "
        if named:
            text += f"{name:<{label}}  "
        text += f"{pair_name(pair.nets):<{width}}  {pair.value:>7.2f}"
        if pair.self_mirrored:
            text += "  itself"
        else:
            text += (f"  {pair_name(pair.mirror):<{width}}  {pair.mirror_value:>7.2f}  {pair.difference:>7.2f}  "
                     f"{100 * pair.fraction:>6.1f}")
        lines.append(text)
    return lines, width, label


def report(checks, source, cell=STACKED):
    """The report of (symmetry, image, pairs) for every map of the cell, and its failed pairs."""
    named = len(checks) > 1
    entries = [(symmetry.name, pair) for symmetry, _, pairs in checks for pair in pairs]
    failed = [pair for _, pair in entries if not pair.passed]
    mirrored = sorted((entry for entry in entries if not entry[1].self_mirrored),
                      key=lambda entry: (-entry[1].difference, entry[1].nets, entry[0]))
    unmoved = [entry for entry in entries if entry[1].self_mirrored]

    lines = [f"# coupling balance of {cell.name} from {source}"]
    for symmetry, image, _ in checks:
        lines.append(f"# {symmetry.name} under {symmetry.description}: "
                     f"{', '.join(f'{a} <-> {b}' for a, b in swaps(image))}, every other net in place")
    lines += [
        f"# a pair fails where its two couplings differ by more than {100 * RELATIVE_LIMIT:g} % of the larger "
        f"and by more than {ABSOLUTE_LIMIT:g} fF",
        "# both limits are our own layout rule, not rows of the specification",
    ]

    # one map needs no map column, and its images are called mirrors
    if mirrored:
        rows, width, label = table(mirrored, named)
        column = f"{'map':<{label}}  " if named else ""
        image_column = "image" if named else "mirror"
        lines.append(f"# {'status':<6}  {column}{'coupling':<{width}}  {'fF':>7}  {image_column:<{width}}  "
                     f"{'fF':>7}  {'diff fF':>7}  {'diff %':>6}")
        lines += rows
    if unmoved:
        rows, width, label = table(unmoved, named)
        column = f"{'map':<{label}}  " if named else ""
        lines.append("# pairs that a map takes onto themselves, listed once under each such map" if named
                     else "# pairs that map onto themselves, listed once")
        lines.append(f"# {'status':<6}  {column}{'coupling':<{width}}  {'fF':>7}")
        lines += rows
    lines.append(f"# {len(failed)} of {len(entries)} pairs failed")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.coupling")
    parser.add_argument("--cell", choices=sorted(SYMMETRIES), default=CELL)
    parser.add_argument("--netlist", type=Path, help="the extracted netlist that signoff run leaves "
                                                     "(default build/signoff/CELL/netlists/CELL.spice)")
    parser.add_argument("--out", type=Path, help=f"default {OUT} for {CELL}, build/coupling/CELL.txt for another cell")
    args = parser.parse_args(argv)
    cell = CELLS[args.cell]
    netlist = args.netlist or Path(f"build/signoff/{cell.name}/netlists/{cell.name}.spice")
    out = args.out or (OUT if cell.name == CELL else OUT.with_name(f"{cell.name}.txt"))

    # a stale report must not outlive a run that could not read its netlist
    out.unlink(missing_ok=True)
    try:
        elements = read_netlist(netlist, cell)
        check_nodes(netlist, elements, cell)
        total = couplings(netlist, elements)
        maps = [(symmetry, symmetry_map(cell, symmetry)) for symmetry in SYMMETRIES[cell.name]]
    except (NetlistError, MirrorError) as error:
        print(f"dramul.coupling: {error}", file=sys.stderr)
        return 2

    checks = [(symmetry, image, compare(total, image)) for symmetry, image in maps]
    text, failed = report(checks, netlist, cell)
    count = sum(len(pairs) for _, _, pairs in checks)
    write_atomic(out, text)
    print(text, end="")
    print(f"coupling check: {len(failed)} of {count} pairs failed, report in {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
