import argparse
import re
import sys
import tempfile
from pathlib import Path

from aketrack import models, ngspice

FREQUENCY = 1e6
SINK = 50e-6
RAMP = (1.7, 1.5)
TEMP = 27
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CapError(RuntimeError):
    pass


def read_subckt(path, name):
    text = Path(path).read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not start:
        raise CapError(f"{path} holds no subcircuit {name}")
    end = re.search(rf"^\.ends\b", text[start.end():], re.M | re.I)
    if not end:
        raise CapError(f"{path}: subcircuit {name} has no .ends")
    return start.group(1).split(), text[start.end():start.end() + end.start()]


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def on_net(node, net):
    return node == net or node.startswith(net + "__")


# Every extracted capacitor with a terminal on the net counts in full, as if
# its other end were held still, which is how the bench sees a quiet neighbour.
def wiring_ff(body, net):
    total = 0.0
    found = False
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CapError(f"unparsed capacitor line: {line.strip()}")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise CapError(f"unparsed capacitor value: {line.strip()}") from None
        a, b = on_net(fields[1], net), on_net(fields[2], net)
        if a and b:
            continue
        if a or b:
            total += value
            found = True
    if not found:
        raise CapError(f"no extracted capacitor touches {net}")
    return total * 1e15


def bias(port, net, vdd):
    if port == net:
        return None
    if port.startswith(("WL[", "EN")) or port.startswith("VSS"):
        return 0.0
    return vdd


def storage_nodes(body):
    return sorted(set(re.findall(r"\b(xr\d+c\d+_qb?)\b", body)))


def deck(netlist, name, ports, body, net, vdd, corner, analysis):
    try:
        header = models.header(corner, corner, vdd, TEMP)
    except models.ModelError as error:
        raise CapError(str(error)) from None
    nodes = ["m" if port == net else f"n{i}" for i, port in enumerate(ports)]
    lines = [f"* {net} capacitance of {name}", header.rstrip("\n"), f".include {netlist}",
             ".option klu", f"xdut {' '.join(nodes)} {name}"]
    for node, port in zip(nodes, ports):
        level = bias(port, net, vdd)
        if level is not None:
            lines.append(f"v{node} {node} 0 {level}")

    # every cell starts with Q low, so that none settles at its metastable point
    for node in storage_nodes(body):
        lines.append(f".nodeset v(xdut.{node})={vdd if node.endswith('qb') else 0}")

    if analysis == "ac":
        lines.append(f"vnet m 0 dc {vdd} ac 1")
        control = [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                   f"let c = -imag(vnet#branch) / (2 * pi * {FREQUENCY})",
                   "print c"]
    else:
        high, low = RAMP
        lines.append(f"isink m 0 {SINK}")
        lines.append(f".ic v(m)={vdd}")
        control = [f"stop when v(m) < {low - 0.05:.2f}", "tran 1p 2n 0 1p",
                   f"meas tran t_high when v(m)={high} fall=1",
                   f"meas tran t_low when v(m)={low} fall=1",
                   f"let c = {SINK} * (t_low - t_high) / {high - low:.3f}",
                   "print c"]
    lines += [".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, workdir):
    try:
        log = ngspice.run(workdir, "cap", text)
    except ngspice.NgspiceError as error:
        raise CapError(str(error)) from None
    match = re.search(rf"^c\s*=\s*({NUMBER})", log, re.M)
    if not match or re.search(r"^\s*error\b", log, re.M | re.I):
        raise CapError(f"ngspice printed no capacitance: {log.strip()[-400:]}")
    return float(match.group(1)) * 1e15


def measure(netlist, name, nets, vdd=1.8, corner="tt", workdir=None):
    ports, body = read_subckt(netlist, name)
    rows = []
    for net in nets:
        if net not in ports:
            raise CapError(f"{net} is not a port of {name}")
        wiring = wiring_ff(body, net)
        with tempfile.TemporaryDirectory(dir=workdir) as folder:
            source = Path(netlist).resolve()
            small_signal = simulate(deck(source, name, ports, body, net, vdd, corner, "ac"), folder)
            ramp = simulate(deck(source, name, ports, body, net, vdd, corner, "tran"), folder)
        rows.append((net, wiring, small_signal, ramp))
    return rows


def agree(rows, tolerance=0.2):
    for net, wiring, small_signal, ramp in rows:
        if not (small_signal > 0 and ramp > 0):
            raise CapError(f"{net}: a capacitance came out non-positive ({small_signal:.2f} fF, {ramp:.2f} fF)")
        if abs(small_signal - ramp) > tolerance * min(small_signal, ramp):
            raise CapError(f"{net}: small-signal {small_signal:.2f} fF and ramp {ramp:.2f} fF differ by more than {tolerance:.0%}")
        if small_signal < wiring:
            raise CapError(f"{net}: total {small_signal:.2f} fF is below the wiring alone, {wiring:.2f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bitline capacitance of an extracted array core")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="core16")
    parser.add_argument("--nets", default="BL[5] BLB[5] DBL")
    args = parser.parse_args(argv)
    try:
        rows = measure(args.netlist, args.cell, args.nets.split())
        agree(rows)
    except (CapError, OSError) as error:
        print(f"bitline_cap: {error}", file=sys.stderr)
        return 1
    print(f"| Net | Wiring (fF) | Total, small signal (fF) | Total, {SINK * 1e6:g} uA ramp {RAMP[0]} V to {RAMP[1]} V (fF) | Devices (fF) |")
    print("|---|---|---|---|---|")
    for net, wiring, small_signal, ramp in rows:
        print(f"| {net} | {wiring:.2f} | {small_signal:.2f} | {ramp:.2f} | {small_signal - wiring:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
