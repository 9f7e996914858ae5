import argparse
import os
import re
import sys
from pathlib import Path

from aketrack.extract.rc_reduce import ReduceError, net_of, parse

CELL = "core16"
DUMMY = "DBL"
FIGURE = "dbl_coupling_ff"
ENABLE_FIGURE = "en_coupling_ff"
BITLINE = re.compile(r"BLB?\[\d+\]")

# The enable lines are ports of core16 and labels of core16_rows, where the
# extraction writes inner net names in lower case.
ENABLE = re.compile(r"EN(\d+)\[(\d+)\]", re.IGNORECASE)
GROUPS = 4


class CouplingError(RuntimeError):
    pass


def read_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read the netlist {path}: {error}") from None
    try:
        return parse(text, cell)
    except ReduceError as error:
        raise CouplingError(f"{path}: {error}") from None


def bitlines(netlist):
    found = [port for port in netlist.ports if BITLINE.fullmatch(port)]
    if not found:
        raise CouplingError(f"subcircuit {netlist.name} has no data bitline BL[c] or BLB[c] among its ports")
    return found


# A capacitor counts when one end lies on the dummy bitline and the other on
# the bitline, whichever node of either net Magic put it on.
def couplings(netlist, dummy=DUMMY):
    if dummy not in netlist.ports:
        raise CouplingError(f"subcircuit {netlist.name} has no port {dummy}")
    farads = dict.fromkeys(bitlines(netlist), 0.0)
    touched = False
    for c in netlist.capacitors:
        ends = {net_of(c.a), net_of(c.b)}
        if dummy not in ends:
            continue
        touched = True
        other = (ends - {dummy}).pop() if len(ends) == 2 else None
        if other in farads:
            farads[other] += c.value

    # a netlist without parasitics would pass with every coupling at zero
    if not touched:
        raise CouplingError(f"no capacitor of subcircuit {netlist.name} touches {dummy}, "
                            f"so it is not an extracted netlist")
    return {net: value * 1e15 for net, value in farads.items()}


def nets(netlist):
    found = set(netlist.ports)
    for element in netlist.resistors + netlist.capacitors:
        found.update((net_of(element.a), net_of(element.b)))
    for device in netlist.devices:
        found.update(net_of(node) for node in device.nodes)
    return found


# Enable lines as {EN<k>[g]: the net's name in the netlist}, cluster by
# cluster. Every cluster from 0 up must have its four lines, so that a line
# that the extraction lost or renamed stops the bench.
def enable_lines(netlist):
    spellings = {}
    for net in nets(netlist):
        match = ENABLE.fullmatch(net)
        if match:
            name = f"EN{int(match[1])}[{int(match[2])}]"
            spellings.setdefault(name, set()).add(net)
    if not spellings:
        raise CouplingError(f"subcircuit {netlist.name} has no enable line EN<k>[g]")
    for name, found in sorted(spellings.items()):
        if len(found) > 1:
            raise CouplingError(f"enable line {name} of subcircuit {netlist.name} is {len(found)} nets, "
                                f"{' and '.join(sorted(found))}")
    clusters = 1 + max(int(ENABLE.fullmatch(name)[1]) for name in spellings)
    expected = [f"EN{k}[{g}]" for k in range(clusters) for g in range(GROUPS)]
    for name in spellings:
        if name not in expected:
            raise CouplingError(f"subcircuit {netlist.name} has an enable line {name} beyond the {GROUPS} of a cluster")
    for name in expected:
        if name not in spellings:
            raise CouplingError(f"subcircuit {netlist.name} has no enable line {name}")
    return {name: next(iter(spellings[name])) for name in expected}


# {enable line: {bitline: fF}}, summed over the nodes of both nets as for
# the dummy bitline.
def enable_couplings(netlist):
    lines = enable_lines(netlist)
    named = {net: name for name, net in lines.items()}
    farads = {name: dict.fromkeys(bitlines(netlist), 0.0) for name in lines}
    touched = set()
    for c in netlist.capacitors:
        a, b = net_of(c.a), net_of(c.b)
        for line, other in ((a, b), (b, a)):
            if line in named:
                touched.add(named[line])
                if other in farads[named[line]]:
                    farads[named[line]][other] += c.value
    for name in lines:
        if name not in touched:
            raise CouplingError(f"no capacitor of subcircuit {netlist.name} touches the enable line "
                                f"{lines[name]}, so it is not an extracted netlist")
    return {name: {net: value * 1e15 for net, value in values.items()} for name, values in farads.items()}


def largest(femtofarads):
    if not femtofarads:
        raise CouplingError("no coupling to choose from")
    return max(femtofarads.items(), key=lambda item: item[1])


# the enable line, bitline and value of the largest enable coupling
def largest_enable(enables):
    if not enables:
        raise CouplingError("no enable coupling to choose from")
    worst = {line: largest(values) for line, values in enables.items()}
    line = max(worst, key=lambda name: worst[name][1])
    return (line, *worst[line])


# Six decimals in fF resolve a zeptofarad, and a fixed point never gives an
# exponent, which signoff would read as a missing unit prefix. Each enable
# line prints its largest coupling to any data bitline.
def report(femtofarads, enables, dummy=DUMMY):
    lines = [f"{FIGURE} = {value:.6f} {net}" for net, value in femtofarads.items()]
    net, value = largest(femtofarads)
    lines.append(f"largest coupling: {value:.6f} fF from {dummy} to {net}")
    for line, values in enables.items():
        net, value = largest(values)
        lines.append(f"{ENABLE_FIGURE} = {value:.6f} {line} {net}")
    line, net, value = largest_enable(enables)
    lines.append(f"largest enable coupling: {value:.6f} fF from {line} to {net}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted coupling of the dummy bitline and of each enable line "
                                                 "to each data bitline")
    parser.add_argument("--netlist", help="extracted netlist, by default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise CouplingError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        netlist = read_netlist(path, args.cell)
        text = report(couplings(netlist), enable_couplings(netlist))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
