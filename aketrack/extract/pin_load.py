import argparse
import sys
from pathlib import Path

from aketrack import models, ngspice

FOLDER = "build/pin_load"
STEP_V = 0.1
RAMP_PS = 20
SETTLE_PS = 200


class LoadError(RuntimeError):
    pass


# Each tie is PORT=vdd, PORT=0 or PORT=pin; the pin's ports move together.
def parse_ties(ports, ties):
    levels = {}
    for tie in ties:
        name, sep, level = tie.partition("=")
        if not sep or level not in ("vdd", "0", "pin"):
            raise LoadError(f"'{tie}' is not PORT=vdd, PORT=0 or PORT=pin")
        if name not in ports:
            raise LoadError(f"{name} is not a port of the cell")
        levels[name] = level
    missing = [port for port in ports if port not in levels]
    if missing:
        raise LoadError(f"no level for {', '.join(missing)}")
    if "pin" not in levels.values():
        raise LoadError("no port is the pin")
    return levels


# The pin's source steps it down from the supply and the charge it passes
# over the step is the load, capacitors and junctions alike.
def deck(header, netlist, cell, ports, levels):
    nodes = [f"n_{port}" if levels[port] == "pin" else ("vdd_node" if levels[port] == "vdd" else "0")
             for port in ports]
    ramp_end = 100 + RAMP_PS
    stop = ramp_end + SETTLE_PS
    lines = [
        "pin load",
        f".include {header}",
        f".include {netlist}",
        f"xcell {' '.join(nodes)} {cell}",
        "vsupply vdd_node 0 {vdd}",
        f"vpin pin_node 0 pwl(0 {{vdd}} 100p {{vdd}} {ramp_end}p {{vdd-{STEP_V}}})",
    ]
    lines += [f"vsense_{port} pin_node n_{port} 0" for port in ports if levels[port] == "pin"]
    lines += [
        f".tran 0.1p {stop}p 0 1p",
        ".meas tran charge integ par('" + "+".join(f"i(vsense_{port})" for port in ports if levels[port] == "pin")
        + f"') from=50p to={stop}p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_ff(log):
    found = ngspice.measurements(log, ["charge"])
    return abs(found["charge"][0]) / STEP_V * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge a cell's pin takes for a 0.1 V step down from the supply at tt")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="the cell's ports in order")
    parser.add_argument("--tie", nargs="+", required=True, help="PORT=vdd, PORT=0 or PORT=pin for every port")
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args(argv)
    ports = args.ports.split()
    try:
        levels = parse_ties(ports, args.tie)
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(models.header("tt", "tt", 1.8, 27))
        log = ngspice.run(folder, args.cell, deck(header.resolve(), Path(args.netlist).resolve(), args.cell, ports, levels))
        print(f"{args.cell} load = {load_ff(log):.3f} fF")
    except (LoadError, ngspice.NgspiceError, models.ModelError) as error:
        print(f"pin load: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
