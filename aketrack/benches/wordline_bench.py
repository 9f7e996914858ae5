import argparse
import heapq
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from aketrack import core_netlist, ngspice
from aketrack.benches import cells_bench
from aketrack.benches.cells_bench import FIGURES_FILE

CELL = "core16_rows"
ROWS = 16
COLUMNS = 16
CLUSTER = 8
GROUPS = core_netlist.DEFAULT_GROUPS

# The step of the read and trim benches, which the reduced netlist was held to.
MAX_STEP_PS = 3
RAMP_PS = 40

# Each read gets a whole wordline pulse and its fall before the next begins,
# so that the next read's unselected lines start from rest.
START_PS = 20
PULSE_PS = 900
READ_PS = 1800
LAST_PS = 1000


@dataclass(frozen=True)
class Read:
    row: int
    code: int

    @property
    def cluster(self):
        return self.row // CLUSTER

    @property
    def name(self):
        return f"row{self.row}_code{self.code}"


# the fewest enables in cluster 0, the most in cluster 1
READS = (Read(0, 0), Read(15, 3))

# the access gate beside the cluster column, on the side away from the drivers
CLUSTER_SIDE_COLUMN = COLUMNS // 2

# tracking cells on for each code: groups 0 to c
CODE_GROUPS = {c: tuple(range(c + 1)) for c in range(4)}


class BenchError(RuntimeError):
    pass


def enable_name(cluster, group):
    return f"EN{cluster}[{group}]"


def enabled(read):
    return [enable_name(read.cluster, g) for g in CODE_GROUPS[read.code]]


def read_starts(reads=READS):
    return [START_PS + i * READ_PS for i in range(len(reads))]


def stop_ps(reads=READS):
    return read_starts(reads)[-1] + LAST_PS


def subcircuit(text, cell=CELL):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = []
            ports = [w for w in words[2:] if "=" not in w]
            continue
        if body is not None:
            if head == ".ends":
                return ports, body
            body.append(words)
    raise BenchError(f"the netlist holds no complete subcircuit {cell}")


@dataclass
class Network:
    wires: dict
    gates: dict
    drains: dict


def network(body):
    wires = {}
    gates = {}
    drains = {}
    for words in body:
        kind = words[0][0].lower()
        if kind == "r":
            if len(words) < 4:
                raise BenchError(f"resistor line too short: {' '.join(words)}")
            a, b = words[1], words[2]
            ohms = ngspice.number(words[3], f"resistor {words[0]}")
            if ohms < 0:
                raise BenchError(f"resistor {words[0]} is negative")
            wires.setdefault(a, []).append((b, ohms))
            wires.setdefault(b, []).append((a, ohms))
        elif kind == "x" and len(words) >= 6:
            model = words[5].lower()
            drain, gate, source = words[1], words[2], words[3]
            if "nfet" in model:
                gates.setdefault(gate, []).append((drain, source))
            elif "pfet" in model:
                drains.setdefault(drain, []).append(gate)
                drains.setdefault(source, []).append(gate)
    return Network(wires, gates, drains)


# The extraction writes the names of inner nets in lower case.
def net_nodes(net, name):
    named = sorted({n for n in list(net.wires) + list(net.gates) if n.lower() == name.lower()})
    if len(named) != 1:
        raise BenchError(f"the netlist has {len(named)} nodes named {name}, not one")
    seen = set(named)
    todo = list(named)
    while todo:
        node = todo.pop()
        for other, _ in net.wires.get(node, ()):
            if other not in seen:
                seen.add(other)
                todo.append(other)
    return seen


# Resistance from the driver along the net's wires to every node of it. The
# driver end is every node of the net that a pfet's drain or source touches.
def distances(net, name):
    nodes = net_nodes(net, name)
    sources = [n for n in nodes if n in net.drains]
    if not sources:
        raise BenchError(f"no pfet drives {name}, so its far end cannot be found")
    best = {n: 0.0 for n in sources}
    heap = [(0.0, n) for n in sorted(sources)]
    while heap:
        ohms, node = heapq.heappop(heap)
        if ohms > best[node]:
            continue
        for other, step in net.wires.get(node, ()):
            if ohms + step < best.get(other, float("inf")):
                best[other] = ohms + step
                heapq.heappush(heap, (ohms + step, other))
    return best


def far_gate(net, name):
    away = distances(net, name)
    gates = [n for n in away if n in net.gates]
    if not gates:
        raise BenchError(f"{name} reaches no nfet gate")
    return max(gates, key=lambda n: (away[n], n))


def column_gate(net, name, row, column):
    pattern = re.compile(rf"(?:^|[_/.])xr{row}c{column}_q(?:$|[_/.])", re.IGNORECASE)
    nodes = net_nodes(net, name)
    found = sorted(n for n in nodes if any(pattern.search(t) for pair in net.gates.get(n, ()) for t in pair))
    if len(found) != 1:
        raise BenchError(f"expected one gate of row {row} column {column} on {name}, found {len(found)}")
    return found[0]


@dataclass(frozen=True)
class Probes:
    far: dict
    middle: dict


def probes(text):
    ports, body = subcircuit(text)
    expected = core_netlist.rows_ports(COLUMNS) + [f"VSSC{k}" for k in range(ROWS // CLUSTER)]
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in expected):
        raise BenchError(f"ports of {CELL} do not match the bench: {sorted(set(expected) ^ set(ports))}")
    net = network(body)
    lines = [f"WL[{r}]" for r in range(ROWS)]
    lines += [enable_name(k, g) for k in range(ROWS // CLUSTER) for g in range(4)]
    far = {line: far_gate(net, line) for line in lines}
    middle = {read.row: column_gate(net, f"WL[{read.row}]", read.row, CLUSTER_SIDE_COLUMN) for read in READS}
    check_storage_nodes(body)
    return ports, Probes(far, middle)


# A switch to a node that the netlist lacks makes a new node and writes no
# cell, so every storage node is looked for first.
def check_storage_nodes(body):
    known = {w.lower() for words in body for w in words[1:] if "=" not in w}
    missing = [n for r, c in cells() for n in storage_nodes(r, c) if n.lower() not in known]
    if missing:
        raise BenchError(f"{len(missing)} storage nodes are not in the netlist, first {missing[0]}")


def pwl(points):
    return "pwl(" + " ".join(f"{t}p {v:g}" for t, v in points) + ")"


def level(bits, vdd):
    points = [(0, vdd if bits[0] else 0.0)]
    for start, (before, after) in zip(read_starts(bits)[1:], zip(bits, bits[1:])):
        change = start - (READ_PS - PULSE_PS) // 2
        points += [(change, vdd if before else 0.0), (change + RAMP_PS, vdd if after else 0.0)]
    return pwl(points)


def node(name):
    return f"v(xblock.{name})"


def key(line):
    return line.lower().replace("[", "_").replace("]", "")


# Crossing times, named by read, node and level; the figures are their
# differences. Each crossing is the first after its read's pulse starts.
# Without probes the names alone are given, for reading a run.
def crossings(probes=None, reads=READS):
    def far(line):
        return node(probes.far[line]) if probes else None

    points = {}
    for n, read in enumerate(reads, start=1):
        tag = read.name
        points[f"wlen50_{tag}"] = ("v(WLEN)", 0.5, n, None)
        for percent in (10, 50, 90):
            points[f"wl{percent}_{tag}"] = (far(f"WL[{read.row}]"), percent / 100, 1, read)
        points[f"middle50_{tag}"] = (node(probes.middle[read.row]) if probes else None, 0.5, 1, read)
        for line in enabled(read):
            for percent in (10, 50, 90):
                points[f"{key(line)}_{percent}_{tag}"] = (far(line), percent / 100, 1, read)
    return points


def peaks(probes=None, reads=READS):
    found = {}
    for n, (read, start) in enumerate(zip(reads, read_starts(reads)), start=1):
        end = start + READ_PS if n < len(reads) else stop_ps(reads)
        for line in quiet_lines(read):
            probe = node(probes.far[line]) if probes else None
            found[f"peak_{key(line)}_{read.name}"] = (probe, start, end, line, read)
    return found


def measures(probes, vdd, reads=READS):
    lines = []
    starts = dict(zip(reads, read_starts(reads)))
    for name, (probe, share, rise, read) in crossings(probes, reads).items():
        td = f" td={starts[read]}p" if read else ""
        lines.append(f".meas tran {name} when {probe}={share * vdd:g} rise={rise}{td}")
    for name, (probe, start, end, _, _) in peaks(probes, reads).items():
        lines.append(f".meas tran {name} max {probe} from={start}p to={end}p")
    return lines


def quiet_lines(read):
    lines = [f"WL[{r}]" for r in range(ROWS) if r != read.row]
    on = set(enabled(read))
    lines += [enable_name(k, g) for k in range(ROWS // CLUSTER) for g in range(4) if enable_name(k, g) not in on]
    return lines


# Every bitline and the dummy bitline are held at VDD by sources, and the
# cells of the rows not read hold their data. The bench measures every
# wordline and enable line not read, and the wordline drivers' nets move
# when the address changes between the reads, so all of these keep their
# couplings.
def quiet_nets():
    read = {r.row for r in READS}
    patterns = [rf"xcore_xr{r}c\d+_qb?" for r in range(ROWS) if r not in read]
    return cells_bench.bitlines(), patterns


def read_aware_netlist(source, folder):
    try:
        return cells_bench.build_read_aware(source, folder, quiet_nets(), CELL)
    except cells_bench.BenchError as error:
        raise BenchError(str(error)) from None


# Every cell starts from a checkerboard. Without it the operating point
# leaves the cells at their metastable point, and they resolve during the
# first read, which then sees their load as no read does. Switches from
# both storage nodes to their rails write each cell in the operating point
# and open in the first picosecond; with one node written the operating
# point took twice the iterations. An .ic on the storage nodes sets them as
# well, but in each iteration of the operating point ngspice then clears
# the matrix row of every node that an .ic holds, looking for each of the
# circuit's nodes in it, and that took most of a run's fixed part.
WRITE_PS = 1
WRITE_OHMS = 100


def stored(row, column):
    return (row + column) % 2


def storage_nodes(row, column):
    high, low = ("q", "qb") if stored(row, column) else ("qb", "q")
    return f"xcore_xr{row}c{column}_{high}", f"xcore_xr{row}c{column}_{low}"


def cells():
    return [(r, c) for r in range(ROWS) for c in range(COLUMNS)]


def initial_levels(vdd):
    lines = [f"vwrite WRITE 0 pwl(0p {vdd:g} {WRITE_PS}p 0)",
             f".model cellwrite sw vt={vdd / 2:g} vh=0 ron={WRITE_OHMS} roff=1e12"]
    for r, c in cells():
        high, low = storage_nodes(r, c)
        lines += [f"swrite{r}c{c}h xblock.{high} VDD WRITE 0 cellwrite",
                  f"swrite{r}c{c}l xblock.{low} VSS WRITE 0 cellwrite"]
    return lines


# Each storage node must lie within this share of the supply of its rail
# when the first read starts.
CELL_MARGIN = 0.1


def cell_measures(reads=READS):
    at = read_starts(reads)[0]
    lines = [f".meas tran supply find v(VDD) at={at}p"]
    for r, c in cells():
        high, low = storage_nodes(r, c)
        lines += [f".meas tran high_r{r}c{c} find {node(high)} at={at}p",
                  f".meas tran low_r{r}c{c} find {node(low)} at={at}p"]
    return lines


def cell_names():
    return ["supply"] + [f"{side}_r{r}c{c}" for r, c in cells() for side in ("high", "low")]


def check_cells(found):
    supply = found["supply"]
    if supply <= 0:
        raise BenchError(f"the supply is at {supply:g} V when the first read starts")
    wrong = [(r, c) for r, c in cells()
             if found[f"high_r{r}c{c}"] < (1 - CELL_MARGIN) * supply or found[f"low_r{r}c{c}"] > CELL_MARGIN * supply]
    if wrong:
        r, c = wrong[0]
        raise BenchError(f"{len(wrong)} cells do not hold their data when the first read starts, first row {r} "
                         f"column {c} with {found[f'high_r{r}c{c}']:.3f} V and {found[f'low_r{r}c{c}']:.3f} V "
                         f"on a {supply:.3f} V supply")


# The bench reads both rows in one transient. A read may also be run alone,
# from the same start, as the comparison with signoff's netlist does.
def deck(header, netlist, ports, probes, vdd, max_step_ps=MAX_STEP_PS, reads=READS):
    lines = [f"* wordline bench of {CELL}, generated by aketrack/benches/wordline_bench.py",
             f".include {header}",
             f".include {netlist}",
             ".option noinit klu",
             f"xblock {' '.join(ports)} {CELL}",
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0"]
    lines += [f"vvssc{k} VSSC{k} 0 0" for k in range(ROWS // CLUSTER)]

    # bitlines and the dummy bitline held precharged
    for c in range(COLUMNS):
        lines += [f"vbl{c} BL[{c}] 0 {vdd:g}", f"vblb{c} BLB[{c}] 0 {vdd:g}"]
    lines.append(f"vdbl DBL 0 {vdd:g}")

    # row address and code, set half a gap before each pulse
    for i in range(4):
        lines.append(f"vra{i} RA[{i}] 0 {level([(r.row >> i) & 1 for r in reads], vdd)}")
    for i in range(2):
        lines.append(f"vtrim{i} TRIM[{i}] 0 {level([(r.code >> i) & 1 for r in reads], vdd)}")

    # one wordline enable pulse per read
    points = [(0, 0.0)]
    for start in read_starts(reads):
        points += [(start, 0.0), (start + RAMP_PS, vdd), (start + PULSE_PS, vdd), (start + PULSE_PS + RAMP_PS, 0.0)]
    points = [p for p in points if p[0] <= stop_ps(reads)]
    lines.append(f"vwlen WLEN 0 {pwl(points)}")
    lines += initial_levels(vdd)

    names = measures(probes, vdd, reads)
    saved = sorted({probes.far[l] for l in probes.far} | set(probes.middle.values()))
    saved += [n for r, c in cells() for n in storage_nodes(r, c)]
    lines.append(".save v(WLEN) v(VDD) " + " ".join(node(n) for n in saved))
    lines += names
    lines += cell_measures(reads)
    lines += [".control", "set num_threads=1", f"tran {max_step_ps}p {stop_ps(reads)}p 0 {max_step_ps}p",
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(log, reads=READS):
    expected = dict.fromkeys(list(crossings(reads=reads)) + list(peaks(reads=reads)) + cell_names())
    try:
        found = ngspice.measurements(log, expected)
        seconds = ngspice.transient_seconds(log)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    check_cells({name: found[name][0] for name in cell_names()})
    at = {name: 1e12 * value for name, (value, _) in found.items()}

    delays, rises, matches, leads = [], [], [], []
    notes = []
    for read in reads:
        tag = read.name
        delay = at[f"wl50_{tag}"] - at[f"wlen50_{tag}"]
        rise = at[f"wl90_{tag}"] - at[f"wl10_{tag}"]
        if delay <= 0 or rise <= 0:
            raise BenchError(f"{tag}: the wordline's delay of {delay:.3g} ps or rise of {rise:.3g} ps is not positive")
        delays.append(delay)
        rises.append(rise)
        notes.append(f"{tag}: WL[{read.row}] at column {COLUMNS - 1} is {delay:.1f} ps after WLEN and rises in {rise:.1f} ps")
        for line in enabled(read):
            en_rise = at[f"{key(line)}_90_{tag}"] - at[f"{key(line)}_10_{tag}"]
            if en_rise <= 0:
                raise BenchError(f"{tag}: {line}'s rise of {en_rise:.3g} ps is not positive")
            lead = at[f"middle50_{tag}"] - at[f"{key(line)}_50_{tag}"]
            matches.append(100 * abs(en_rise / rise - 1))
            leads.append(lead)
            notes.append(f"{tag}: {line} rises in {en_rise:.1f} ps and leads the wordline by {lead:.1f} ps")

    quiet = [(1e3 * found[name][0], f"{line} in {read.name}")
             for name, (_, _, _, line, read) in peaks(reads=reads).items()]
    highest = max(quiet)
    notes.append(f"highest unselected line: {highest[1]} at {highest[0]:.1f} mV")
    lines = [("wl_delay_ps", max(delays)),
             ("wl_rise_ps", max(rises)),
             ("en_rise_match_pct", max(matches)),
             ("en_lead_ps", min(leads)),
             ("unselected_mv", highest[0]),
             ("cost_s_per_ns", seconds / (stop_ps(reads) / 1000))]
    return lines, notes


def format_figures(lines):
    return "\n".join(f"{name} = {value:.3f}" for name, value in lines)


def environment():
    try:
        return cells_bench.environment()
    except cells_bench.BenchError as error:
        raise BenchError(str(error)) from None


def simulate(env, vdd, netlist, ports, found):
    text = deck(env["SIGNOFF_HEADER"], netlist, ports, found, vdd)
    try:
        return ngspice.run(env["SIGNOFF_DIR"], "bench", text)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"wordline and enable line timing of {CELL}")
    parser.add_argument("--log", help="judge this ngspice output instead of running the bench")
    args = parser.parse_args(argv)
    try:
        if args.log:
            try:
                log = Path(args.log).read_text()
            except OSError as error:
                raise BenchError(f"cannot read the ngspice output: {error}") from None
        else:
            env, vdd = environment()
            netlist = read_aware_netlist(env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])
            ports, found = probes(netlist.read_text())
            log = simulate(env, vdd, netlist, ports, found)
        lines, notes = figures(log)
    except BenchError as error:
        print(f"wordline: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"wordline: {note}", file=sys.stderr)
    text = format_figures(lines)
    if not args.log:
        (Path(os.environ["SIGNOFF_DIR"]) / FIGURES_FILE).write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
