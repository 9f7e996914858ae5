import argparse
import os
import re
import sys
from pathlib import Path

from aketrack.extract.rc_reduce import ReduceError, net_of, parse

CELL = "core16"
DUMMY = "DBL"
FIGURE = "dbl_coupling_ff"
BITLINE = re.compile(r"BLB?\[\d+\]")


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


def largest(femtofarads):
    if not femtofarads:
        raise CouplingError("no coupling to choose from")
    return max(femtofarads.items(), key=lambda item: item[1])


# Six decimals in fF resolve a zeptofarad, and a fixed point never gives an
# exponent, which signoff would read as a missing unit prefix.
def report(femtofarads, dummy=DUMMY):
    lines = [f"{FIGURE} = {value:.6f} {net}" for net, value in femtofarads.items()]
    net, value = largest(femtofarads)
    lines.append(f"largest coupling: {value:.6f} fF from {dummy} to {net}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted coupling of the dummy bitline to each data bitline")
    parser.add_argument("--netlist", help="extracted netlist, by default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise CouplingError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        text = report(couplings(read_netlist(path, args.cell)))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
