import argparse
import sys
from collections import defaultdict
from pathlib import Path

from aketrack.extract.rc_reduce import (Element, Netlist, ReduceError, chosen_nets, deviations, largest, net_of, nets,
                                       parse, totals, write)

GROUND = "0"

# VDD is never quiet. Magic puts the supply end of each coupling on nodes of
# the VDD network up to 2.9 kOhm from the port, which move with the read, and
# grounding VDD's couplings moved a split of core16's read probe by 3.6 mV.
SUPPLY = "VDD"

# Moving a coupling to ground changes no net's total, so only the rounding of
# the written values may show.
NET_TOLERANCE = 1e-4


def quiet_nets(netlist, names=(), patterns=()):
    for name in names:
        if name.upper() == SUPPLY:
            raise ReduceError(f"{name} is never quiet")
    quiet = chosen_nets(netlist, names, patterns, present=nets(netlist) - {GROUND})
    supplies = sorted(net for net in quiet if net.upper() == SUPPLY)
    if supplies:
        raise ReduceError(f"an expression matches {supplies[0]}, which is never quiet")
    return quiet


# A coupling with a quiet net at either end becomes a capacitor of the same
# value from each of its nodes to ground. A capacitor between two nodes of
# one net, or from a node to ground, is no coupling and stays.
def ground_quiet(netlist, quiet):
    kept = []
    grounded = defaultdict(float)
    moved = 0
    for c in netlist.capacitors:
        a, b = net_of(c.a), net_of(c.b)
        if a != b and GROUND not in (a, b) and (a in quiet or b in quiet):
            moved += 1
            grounded[c.a] += c.value
            grounded[c.b] += c.value
        else:
            kept.append((c.a, c.b, c.value))
    aware = Netlist(netlist.name, list(netlist.ports), list(netlist.devices), list(netlist.resistors))
    ends = kept + [(node, GROUND, value) for node, value in sorted(grounded.items())]
    aware.capacitors = [Element(f"C{i}", a, b, value) for i, (a, b, value) in enumerate(ends)]
    return aware, moved


def check(original, aware, tolerance=NET_TOLERANCE):
    before, after = ({net: total for net, total in totals(n).items() if net != GROUND} for n in (original, aware))
    deviation, net, total, now = largest(deviations(before, after))
    if deviation > tolerance:
        raise ReduceError(f"net {net} holds {now * 1e15:.4f} fF against {total * 1e15:.4f} fF before its "
                          f"quiet couplings were grounded, {100 * deviation:.3f}% off")
    return deviation, net


# Reads a netlist, grounds the couplings of its quiet nets, and writes it.
# The written netlist is read back and checked net by net against the input.
def build(source, target, cell, names=(), patterns=()):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ReduceError(f"cannot read {source}: {error}") from None
    original = parse(text, cell)
    quiet = quiet_nets(original, names, patterns)
    aware, moved = ground_quiet(original, quiet)
    written = write(aware, source, "read-aware netlist written by aketrack/extract/read_aware.py")
    deviation, net = check(original, parse(written, cell))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(written)
    return {"quiet": len(quiet), "moved": moved, "before": len(original.capacitors),
            "after": len(aware.capacitors), "deviation": deviation, "net": net}


def summary(cell, found):
    return (f"{cell}: {found['quiet']} quiet nets, {found['moved']} of {found['before']} capacitors moved to "
            f"ground, {found['after']} written, largest net deviation {100 * found['deviation']:.5f}% "
            f"on {found['net']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ground the couplings of the nets that a read holds quiet")
    parser.add_argument("input", help="the netlist that signoff hands a bench")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--quiet", action="append", default=[], metavar="NET", help="a net quiet in the read")
    parser.add_argument("--quiet-matching", action="append", default=[], metavar="REGEX",
                        help="nets quiet in the read whose full name matches")
    args = parser.parse_args(argv)
    try:
        found = build(args.input, args.output, args.cell, args.quiet, args.quiet_matching)
    except ReduceError as error:
        print(f"read_aware: {error}", file=sys.stderr)
        return 1
    print(f"read_aware: {summary(args.cell, found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
