import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# Resistors under this value are merged into one node on these nets only.
# VDD carries no read current. On the bitlines and wordlines even the 6 Ohm
# metal spines set the far columns' splits, merging them moved splits by up
# to 4 mV against signoff's netlist, and a merged VSS network, which holds
# the bodies, moved them by 16 mV. The row and cluster grounds keep every
# resistor, because the ground bounce forms there.
MERGED_NETS = ("VDD",)
SHORT_OHMS = 20.0

# A net that is not kept, such as a storage node inside a cell, has its
# couplings gathered onto one capacitor for each other net and each of its
# segments, a segment being the nodes that resistors under this value join.
# Every contact stack and gate of a core cell is under it, so each storage
# node becomes one segment. The capacitor's other end sits on the node of
# the other net that held the largest share. The many small pieces that
# Magic spreads over the nodes of both tie the wordline, bitline and ground
# networks together through the cells and fill the factors.
SEGMENT_OHMS = 2000.0

# Every net keeps its total capacitance within this share.
NET_TOLERANCE = 0.01

# The reduced netlist keeps at least this share of all the extracted capacitance.
WHOLE_SHARE = 0.97

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ReduceError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Device:
    name: str
    nodes: list
    rest: list


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def net_of(node):
    return node.split("__", 1)[0]


def spice_value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"{where}: '{text}' is not a value")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise ReduceError(f"{where}: '{text}' is not a positive value")
    return value


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse(text, cell):
    netlist = None
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"line {number}"
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ReduceError(f"{where}: a second subcircuit")
            if len(words) < 2 or words[1] != cell:
                raise ReduceError(f"{where}: subcircuit {words[1:2]} is not {cell}")
            netlist = Netlist(cell, words[2:])
        elif netlist is None or ended:
            raise ReduceError(f"{where}: '{line.strip()}' stands outside the subcircuit {cell}")
        elif head == ".ends":
            ended = True
        elif head[0] in "rc":
            if len(words) != 4:
                raise ReduceError(f"{where}: unparsed {'resistor' if head[0] == 'r' else 'capacitor'} "
                                  f"'{line.strip()}'")
            element = Element(words[0], words[1], words[2], spice_value(words[3], where))
            if head[0] == "r":
                if net_of(element.a) != net_of(element.b):
                    raise ReduceError(f"{where}: resistor {element.name} joins two nets, "
                                      f"{net_of(element.a)} and {net_of(element.b)}")
                netlist.resistors.append(element)
            else:
                netlist.capacitors.append(element)
        elif head[0] == "x":
            params = [i for i, w in enumerate(words) if "=" in w]
            model = (params[0] if params else len(words)) - 1
            if model < 2:
                raise ReduceError(f"{where}: unparsed device '{line.strip()}'")
            netlist.devices.append(Device(words[0], words[1:model], words[model:]))
        else:
            raise ReduceError(f"{where}: unexpected line '{line.strip()}'")
    if netlist is None:
        raise ReduceError(f"no subcircuit {cell}")
    if not ended:
        raise ReduceError(f"subcircuit {cell} has no .ends")
    if not netlist.devices:
        raise ReduceError(f"subcircuit {cell} holds no device")
    return netlist


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            # the bare net name, which is the port, names the merged node
            keep, drop = sorted((a, b), key=lambda n: (n != net_of(n), n))
            self.parent[drop] = keep

    def copy(self):
        other = Groups()
        other.parent = dict(self.parent)
        return other


def merge(netlist, below, chosen, groups=None):
    groups = groups or Groups()
    for r in netlist.resistors:
        if r.value < below and chosen(net_of(r.a)):
            groups.join(r.a, r.b)
        else:
            groups.find(r.a), groups.find(r.b)
    return groups


# Each segment's couplings sit on its node with the most capacitance.
def seats(netlist, nodes, segments):
    load = defaultdict(float)
    for c in netlist.capacitors:
        load[nodes.find(c.a)] += c.value
        load[nodes.find(c.b)] += c.value
    best = {}
    for node in sorted(load):
        segment = segments.find(node)
        if segment not in best or load[node] > load[best[segment]]:
            best[segment] = node
    return {node: best[segments.find(node)] for node in load}


# Ports and the nets named with them are kept: their couplings to one another stay on the nodes that
# Magic gave them. Couplings to VDD are not grounded, because Magic puts the
# supply end of each on a few nodes of the VDD network up to 2.9 kOhm from
# the port, and grounding them lowered bitline splits by 3 mV to 6 mV.
# A joined net becomes one node whatever its resistors. If it is also kept,
# its couplings all land on that node.
def reduce(netlist, kept=None, merged=MERGED_NETS, short_ohms=SHORT_OHMS, segment_ohms=SEGMENT_OHMS,
           joined=()):
    kept = set(netlist.ports if kept is None else kept)
    joined = set(joined)
    nodes = merge(netlist, short_ohms, lambda net: net in merged)
    nodes = merge(netlist, math.inf, lambda net: net in joined, nodes)
    segments = merge(netlist, segment_ohms, lambda net: net not in kept, nodes.copy())
    seat = seats(netlist, nodes, segments)

    reduced = Netlist(netlist.name, list(netlist.ports))
    for device in netlist.devices:
        reduced.devices.append(Device(device.name, [nodes.find(n) for n in device.nodes], device.rest))

    # parallel resistors between two merged nodes become one
    conductance = defaultdict(float)
    for r in netlist.resistors:
        a, b = nodes.find(r.a), nodes.find(r.b)
        if a != b:
            conductance[tuple(sorted((a, b)))] += 1 / r.value
    for i, ((a, b), g) in enumerate(sorted(conductance.items())):
        reduced.resistors.append(Element(f"R{i}", a, b, 1 / g))

    farads = defaultdict(float)
    gathered = defaultdict(lambda: defaultdict(float))
    for c in netlist.capacitors:
        a, b = seat[nodes.find(c.a)], seat[nodes.find(c.b)]
        if a == b:
            continue
        if net_of(a) not in kept and net_of(b) in kept:
            gathered[a, net_of(b)][b] += c.value
        elif net_of(b) not in kept and net_of(a) in kept:
            gathered[b, net_of(a)][a] += c.value
        else:
            farads[tuple(sorted((a, b)))] += c.value
    for (node, _), ends in gathered.items():
        end = max(sorted(ends), key=lambda other: ends[other])
        farads[tuple(sorted((node, end)))] += sum(ends.values())
    for i, ((a, b), value) in enumerate(sorted(farads.items())):
        reduced.capacitors.append(Element(f"C{i}", a, b, value))
    return reduced


def totals(netlist):
    per_net = defaultdict(float)
    for c in netlist.capacitors:
        a, b = net_of(c.a), net_of(c.b)
        per_net[a] += c.value
        if b != a:
            per_net[b] += c.value
    return per_net


def deviations(before, after):
    rows = []
    for net, total in before.items():
        rows.append((abs(after.get(net, 0.0) / total - 1), net, total, after.get(net, 0.0)))
    for net in sorted(set(after) - set(before)):
        rows.append((math.inf, net, 0.0, after[net]))
    return rows


def largest(rows):
    if not rows:
        raise ReduceError("no net carries capacitance")
    return max(rows, key=lambda row: (row[0], row[1]))


def check(original, reduced, tolerance=NET_TOLERANCE, share=WHOLE_SHARE):
    worst = largest(deviations(totals(original), totals(reduced)))
    deviation, net, before, after = worst
    if deviation > tolerance:
        raise ReduceError(f"net {net} holds {after * 1e15:.3f} fF against {before * 1e15:.3f} fF extracted, "
                          f"{100 * deviation:.2f}% off, over the {100 * tolerance:g}% allowed")
    whole_before = sum(c.value for c in original.capacitors)
    whole_after = sum(c.value for c in reduced.capacitors)
    if whole_after < share * whole_before:
        raise ReduceError(f"the reduced netlist holds {whole_after * 1e15:.1f} fF of the {whole_before * 1e15:.1f} fF "
                          f"extracted, under the {100 * share:g}% required")
    return worst, whole_before, whole_after


def write(netlist, source, title="reduced RC netlist written by aketrack/extract/rc_reduce.py"):
    lines = [f"* {netlist.name}, {title} from {source}",
             f".subckt {netlist.name} " + " ".join(netlist.ports)]
    for device in netlist.devices:
        lines.append(" ".join([device.name, *device.nodes, *device.rest]))
    for r in netlist.resistors:
        lines.append(f"{r.name} {r.a} {r.b} {r.value:.6g}")
    for c in netlist.capacitors:
        lines.append(f"{c.name} {c.a} {c.b} {c.value:.6g}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def node_count(netlist):
    nodes = set()
    for device in netlist.devices:
        nodes.update(device.nodes)
    for element in netlist.resistors + netlist.capacitors:
        nodes.update((element.a, element.b))
    return len(nodes)


def nets(netlist):
    found = {net_of(n) for device in netlist.devices for n in device.nodes}
    for element in netlist.resistors + netlist.capacitors:
        found.update((net_of(element.a), net_of(element.b)))
    return found


# Nets named whole or by a regular expression over their whole name. A name
# or an expression that finds no net fails, so that a misspelt kept net
# cannot fall back to a storage node's treatment.
def chosen_nets(netlist, names=(), patterns=(), present=None):
    present = nets(netlist) if present is None else present
    chosen = set()
    for name in names:
        if name not in present:
            raise ReduceError(f"no net {name} in {netlist.name}")
        chosen.add(name)
    for pattern in patterns:
        try:
            expression = re.compile(pattern)
        except re.error as error:
            raise ReduceError(f"'{pattern}' is not a regular expression: {error}") from None
        found = {net for net in present if expression.fullmatch(net)}
        if not found:
            raise ReduceError(f"no net of {netlist.name} matches '{pattern}'")
        chosen |= found
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="reduce an extracted RC netlist for the array benches")
    parser.add_argument("input", help="netlist written by signoff extract")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--keep", action="append", default=[], metavar="NET",
                        help="a net kept whole besides the ports, such as a label of the tiler")
    parser.add_argument("--keep-matching", action="append", default=[], metavar="REGEX",
                        help="nets kept whole whose full name matches")
    parser.add_argument("--join-matching", action="append", default=[], metavar="REGEX",
                        help="nets made one node each whose full name matches")
    parser.add_argument("--keep-short", action="store_true",
                        help=f"keep the resistors under {SHORT_OHMS:g} Ohm of {', '.join(MERGED_NETS)} too")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.input).read_text()
        except OSError as error:
            raise ReduceError(f"cannot read {args.input}: {error}") from None
        original = parse(text, args.cell)
        kept = set(original.ports) | chosen_nets(original, args.keep, args.keep_matching)
        joined = chosen_nets(original, patterns=args.join_matching)
        reduced = reduce(original, kept=kept, joined=joined, merged=() if args.keep_short else MERGED_NETS)
        (deviation, net, _, _), whole_before, whole_after = check(original, reduced)
    except ReduceError as error:
        print(f"rc_reduce: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(write(reduced, args.input))
    print(f"rc_reduce: {args.cell}: {node_count(original)} nodes, {len(original.resistors)} resistors and "
          f"{len(original.capacitors)} capacitors reduced to {node_count(reduced)}, {len(reduced.resistors)} "
          f"and {len(reduced.capacitors)}. {whole_after * 1e15:.1f} fF of {whole_before * 1e15:.1f} fF kept, "
          f"largest net deviation {100 * deviation:.3f}% on {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
