import argparse
import os
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aketrack import ngspice
from aketrack.benches import cells_bench, run_figures, wordline_bench
from aketrack.models import ModelError, header as model_header

CELL = "core16"
ROWS_CELL = wordline_bench.CELL
CORNERS = ("tt", "ff_1v98_m40", "ss_1v62_125")
COLUMNS = cells_bench.COLUMNS
ROWS = cells_bench.ROWS
STEPS = cells_bench.STEPS
CLUSTER_ROWS = ROWS // cells_bench.CLUSTERS

# The wordline and the enables rise as the row driver does at its fastest
# corner, measured at the far end of the wordline by the wordline bench. A
# ramp from 0 to VDD spends 80% of its time between 10% and 90%.
RISES = "build/signoff/sram16/spec/wordline"
RISE_FIGURE = "wl_rise_ps"
RISE_SHARE = 0.8
RISE_PS = 50


@dataclass(frozen=True)
class Step:
    max_ps: int
    trtol: int = 0

    @property
    def name(self):
        return f"{self.max_ps}ps" + (f"_trtol{self.trtol}" if self.trtol else "")

    @property
    def options(self):
        return [f".options trtol={self.trtol}"] if self.trtol else []


# The read step of every read-type bench, chosen by the step study as the
# largest that keeps the probes within the step tolerance of a 1 ps run.
READ_STEP = Step(5)
FINE_STEP = Step(1)
STUDY_STEPS = (Step(10), Step(5), Step(3), Step(2), Step(1), Step(10, 1), Step(5, 1))

# The single read stops once the dummy bitline is below this share of the
# supply, just past the half fall where it takes the splits. A run whose
# dummy bitline has not fallen by the guard time fails on its measurements.
STOP_SHARE = 0.45
GUARD_PS = 1000

# The read cycle reads row 3 of cluster 0, precharges, and reads row 12 of
# cluster 1, which holds the complementary word.
CYCLE_ROWS = (3, 12)
CYCLE_READ_PS = (RISE_PS, 800)
CYCLE_OFF_PS = 400
CYCLE_PRECHARGE_PS = (520, 720)
CYCLE_STOP_PS = 1500
PRECHARGE_OHMS = 50

NETLIST_MV, NETLIST_PS = 2.0, 0.2
STEP_MV, STEP_PS = 1.0, 0.1
CURRENT_SHARE = 0.01

SIMULATED_LINE = re.compile(r"^simulated_to\s*=\s*(\S+)\s*$", re.MULTILINE)

# The fixed part of a run, which rusage all gives apart from the transient:
# reading the netlist, expanding the subcircuits, and the operating point,
# which is the rest of the total analysis time. ngspice's elapsed time is the
# sum of these three lines, so its parsing time lies within them.
READING_LINE = "Netlist loading time"
EXPANSION_LINE = "Subckt and Param expansion time"
TOTAL_LINE = "Total analysis time (seconds)"


class CompareError(RuntimeError):
    pass


def corner_settings(limits, names=CORNERS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read the corners from {limits}: {error}") from None
    found = {corner.get("name"): corner for corner in data.get("corner", [])}
    settings = {}
    for name in names:
        corner = found.get(name)
        if corner is None:
            raise CompareError(f"{limits} has no corner {name}")
        try:
            settings[name] = (str(corner["process"]), float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"corner {name} in {limits} lacks a process, supply or temperature") from None
    return settings


def header(corner, settings):
    process, vdd, temp = settings[corner]
    try:
        return model_header(corner, process, vdd, temp), vdd
    except ModelError as error:
        raise CompareError(str(error)) from None


def node(port):
    return re.sub(r"[\[\]]", "", port).lower()


# Every row holds a checkerboard, so a falling bitline stands beside every
# bitline that stays high, and rows of unequal parity hold complementary
# words. Every cell is set, so that none starts at its metastable point.
def stored(row, column):
    return (row + column) % 2


# the core between ideal supplies and grounds, its ports on plain node names
def deck_start(title, models, netlist, ports, vdd):
    return [f"* {title}", models.rstrip("\n"), f".include {netlist}", ".option noinit klu",
            f"xcore {' '.join(node(p) for p in ports)} {CELL}",
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvssc0 vssc0 0 0", "vvssc1 vssc1 0 0"]


def initial_levels(vdd):
    levels = [f"v(bl{c})={vdd:g} v(blb{c})={vdd:g}" for c in range(COLUMNS)] + [f"v(dbl)={vdd:g}"]
    for r in range(ROWS):
        for c in range(COLUMNS):
            q = vdd * stored(r, c)
            levels.append(f"v(xcore.xr{r}c{c}_q)={q:g} v(xcore.xr{r}c{c}_qb)={vdd - q:g}")
    return [f".ic {level}" for level in levels]


def pulse(edges, ramp, vdd):
    points = ["0 0"]
    level = 0.0
    for edge in edges:
        points.append(f"{edge}p {level:g}")
        level = 0.0 if level else vdd
        points.append(f"{edge + ramp}p {level:g}")
    return "pwl(" + " ".join(points) + ")"


def half_time(ramp):
    return (RISE_PS + ramp / 2) * 1e-12


def groups(k):
    return [group for steps_k, group in STEPS if steps_k <= k]


def probe_rows(probe):
    return CYCLE_ROWS if probe == "cycle" else CYCLE_ROWS[:1]


# The read probe reads row 3 of cluster 0, and the read cycle also row 12 of
# cluster 1. Their bitlines and the dummy bitline float and are measured.
def quiet_nets(probe):
    rows = probe_rows(probe)
    return cells_bench.quiet_nets(set(rows), {row // CLUSTER_ROWS for row in rows})


# Each probe and bench simulates a read-aware netlist built from the reduced
# one as the bench builds it, and that netlist is held to signoff's.
def read_aware_netlists(reduced, folder, reduced_rows=None, probes=("read", "cycle", "cells")):
    where = Path(folder) / "read_aware"
    built = {}
    try:
        for probe in probes:
            quiet = cells_bench.bench_quiet_nets() if probe == "cells" else quiet_nets(probe)
            built[probe] = cells_bench.build_read_aware(reduced, where, quiet, CELL, f"{probe}.spice")
        if reduced_rows is not None:
            built["wordline"] = cells_bench.build_read_aware(reduced_rows, where, wordline_bench.quiet_nets(),
                                                             ROWS_CELL, "wordline.spice")
    except cells_bench.BenchError as error:
        raise CompareError(str(error)) from None
    return built


def control(step, stop_ps, stop_when=None):
    lines = [".control", "set num_threads=1"]
    if stop_when:
        lines.append(f"stop when {stop_when}")
    lines += [f"tran {step.max_ps}p {stop_ps}p 0 {step.max_ps}p", "rusage all",
              "let simulated = time[length(time) - 1]", "echo simulated_to = $&simulated",
              "quit", ".endc", ".end"]
    return lines


# figures of one read: the split of every column and the dummy bitline's fall
def read_measures(row, order, vdd):
    half = f"{vdd / 2:g}"
    lines = [f".meas tran t_wl{order} when v(wl{row})={half} rise=1",
             f".meas tran t_en{order} when v(en{row // CLUSTER_ROWS}0)={half} rise=1",
             f".meas tran t_dbl{order} when v(dbl)={half} fall={order}"]
    for c in range(COLUMNS):
        for line in ("bl", "blb"):
            lines.append(f".meas tran {line}{c}_{order} find v({line}{c}) when v(dbl)={half} fall={order}")
    return lines


def read_names(order):
    names = [f"t_wl{order}", f"t_en{order}", f"t_dbl{order}"]
    return names + [f"{line}{c}_{order}" for c in range(COLUMNS) for line in ("bl", "blb")]


def probe_deck(models, netlist, ports, vdd, k, step, ramp):
    row = CYCLE_ROWS[0]
    lines = deck_start(f"read probe of {CELL} at k = {k}, generated by aketrack/extract/rc_compare.py",
                       models, netlist, ports, vdd)
    lines += step.options

    # ideal wordline and enable drivers, rising together
    rise = pulse([RISE_PS], ramp, vdd)
    for r in range(ROWS):
        lines.append(f"vwl{r} wl{r} 0 {rise if r == row else 0}")
    for cluster in (0, 1):
        for g in range(4):
            lines.append(f"ven{cluster}{g} en{cluster}{g} 0 {rise if cluster == 0 and g in groups(k) else 0}")

    # bitlines precharged and left floating, cells written
    lines += initial_levels(vdd)
    saved = " ".join(f"v(bl{c}) v(blb{c})" for c in range(COLUMNS))
    lines.append(f".save v(dbl) v(wl{row}) v(en00) {saved}")
    lines += read_measures(row, 1, vdd)
    lines += control(step, GUARD_PS, f"v(dbl) < {STOP_SHARE * vdd:g}")
    return "\n".join(lines) + "\n"


def cycle_deck(models, netlist, ports, vdd, k, step, ramp):
    lines = deck_start(f"read cycle probe of {CELL} at k = {k}, generated by aketrack/extract/rc_compare.py",
                       models, netlist, ports, vdd)
    lines += step.options

    # each read raises its row and its cluster's enables, which fall before the precharge
    rows = {row: pulse([start, start + CYCLE_OFF_PS], ramp, vdd) for row, start in zip(CYCLE_ROWS, CYCLE_READ_PS)}
    clusters = {row // CLUSTER_ROWS: drive for row, drive in rows.items()}
    for r in range(ROWS):
        lines.append(f"vwl{r} wl{r} 0 {rows.get(r, 0)}")
    for cluster in range(cells_bench.CLUSTERS):
        for g in range(4):
            drive = clusters.get(cluster, "0") if g in groups(k) else "0"
            lines.append(f"ven{cluster}{g} en{cluster}{g} 0 {drive}")

    # An ideal switch restores every bitline between the reads, because the
    # precharge cell is not placed against the core yet.
    on, off = CYCLE_PRECHARGE_PS
    lines.append(f"vpch pch 0 {pulse([on, off], ramp, vdd)}")
    lines.append(f".model precharge sw vt={vdd / 2:g} vh=0 ron={PRECHARGE_OHMS} roff=1e12")
    for name in [f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)] + ["dbl"]:
        lines.append(f"s{name} {name} vdd pch 0 precharge")

    lines += initial_levels(vdd)
    saved = " ".join(f"v(bl{c}) v(blb{c})" for c in range(COLUMNS))
    rows = " ".join(f"v(wl{r})" for r in CYCLE_ROWS)
    lines.append(f".save v(dbl) {rows} v(en00) v(en10) {saved}")
    for order, row in enumerate(CYCLE_ROWS, start=1):
        lines += read_measures(row, order, vdd)
    lines += control(step, CYCLE_STOP_PS)
    return "\n".join(lines) + "\n"


def rusage(log, name, what):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise CompareError(f"{what}: expected one '{name}' line in the ngspice output, found {len(found)}")
    try:
        value = ngspice.number(found[0], name)
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    if value < 0:
        raise CompareError(f"{what}: {name} of {value:g} s")
    return value


# Seconds of transient, simulated ns, and the seconds of the fixed part as
# reading, expansion and operating point. A run that stops early prints how
# far it went.
def cost(log, what, simulated_ns=None):
    try:
        seconds = ngspice.transient_seconds(log)
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    if simulated_ns is None:
        found = SIMULATED_LINE.findall(log)
        if len(found) != 1:
            raise CompareError(f"{what}: expected one 'simulated_to' line in the ngspice output, found {len(found)}")
        try:
            simulated_ns = ngspice.number(found[0], "simulated time") * 1e9
        except ngspice.NgspiceError as error:
            raise CompareError(f"{what}: {error}") from None
    if simulated_ns <= 0:
        raise CompareError(f"{what}: simulated to {simulated_ns:g} ns")
    total = rusage(log, TOTAL_LINE, what)
    if total < seconds:
        raise CompareError(f"{what}: the total analysis time of {total:g} s is shorter than the transient's "
                           f"{seconds:g} s")
    return seconds, simulated_ns, (rusage(log, READING_LINE, what), rusage(log, EXPANSION_LINE, what), total - seconds)


# A split is V(reference line) - V(falling line), signed by the data that
# the row holds, so a column that would read the wrong bit counts negative.
def read_probe(log, what, ramp, rows=CYCLE_ROWS[:1]):
    names = [name for order in range(1, len(rows) + 1) for name in read_names(order)]
    try:
        found = ngspice.measurements(log, names)
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    values = {name: value for name, (value, _) in found.items()}
    figures = {}
    for order, row in enumerate(rows, start=1):
        start = half_time(ramp) + (CYCLE_READ_PS[order - 1] - RISE_PS) * 1e-12
        for name in (f"t_wl{order}", f"t_en{order}"):
            if abs(values[name] - start) > 0.01e-12:
                raise CompareError(f"{what}: {name} crosses half the supply at {values[name]:g} s, "
                                   f"not at {start:g} s")
        prefix = f"read{order}_" if len(rows) > 1 else ""
        figures[f"{prefix}dbl_fall_ps"] = (values[f"t_dbl{order}"] - values[f"t_en{order}"]) * 1e12
        for c in range(COLUMNS):
            split = values[f"blb{c}_{order}"] - values[f"bl{c}_{order}"]
            if stored(row, c):
                split = -split
            figures[f"{prefix}split_{c}_mv"] = split * 1e3
    return figures


def wordline_figures(log, what, reads=wordline_bench.READS):
    try:
        lines, _ = wordline_bench.figures(log, reads)
    except wordline_bench.BenchError as error:
        raise CompareError(f"{what}: {error}") from None
    return {name: value for name, value in lines if name != "cost_s_per_ns"}


def rows_probes(netlist):
    try:
        return wordline_bench.probes(Path(netlist).read_text())
    except (OSError, wordline_bench.BenchError, ngspice.NgspiceError) as error:
        raise CompareError(f"{netlist}: {error}") from None


def cells_figures(log, what):
    try:
        lines, _ = cells_bench.figures(log)
    except cells_bench.BenchError as error:
        raise CompareError(f"{what}: {error}") from None
    figures = {}
    counts = {}
    for name, value in lines:
        if name in ("flips", "cost_s_per_ns"):
            continue
        counts[name] = counts.get(name, 0) + 1
        figures[f"{name}_{counts[name] - 1}"] = value
    return figures


# Each row is (figure, reference, other, difference, tolerance, unit). The
# currents are compared as a share of the reference, and a percentage only
# where a tolerance is given for it.
def compare(reference, other, split_mv=NETLIST_MV, fall_ps=NETLIST_PS, match_pct=None):
    missing = sorted(set(reference) ^ set(other))
    if missing:
        raise CompareError(f"figure {missing[0]} is in one run's results and not the other's")
    rows = []
    for name in sorted(reference):
        ref, red = reference[name], other[name]
        if name.endswith("_mv"):
            rows.append((name, ref, red, abs(red - ref), split_mv, "mV"))
        elif name.endswith("_ps"):
            rows.append((name, ref, red, abs(red - ref), fall_ps, "ps"))
        elif name.endswith("_ua") or "_ua_" in name:
            if ref <= 0:
                raise CompareError(f"{name}: reference current {ref:g} uA is not a read")
            rows.append((name, ref, red, abs(red / ref - 1), CURRENT_SHARE, "share"))
        elif name.endswith("_pct") and match_pct is not None:
            rows.append((name, ref, red, abs(red - ref), match_pct, "%"))
        else:
            raise CompareError(f"figure {name} has no known unit")
    return rows


# The enable rise match is a share of the wordline's rise in the same run,
# so it is held to the share of that rise that the delay tolerance is.
def wordline_compare(reference, other, lines_mv=NETLIST_MV, delay_ps=NETLIST_PS):
    rows = compare({n: v for n, v in reference.items() if not n.endswith("_pct")},
                   {n: v for n, v in other.items() if not n.endswith("_pct")}, lines_mv, delay_ps)
    for name in sorted(n for n in reference if n.endswith("_pct")):
        rise = reference.get(name.removesuffix("en_rise_match_pct") + "wl_rise_ps")
        if rise is None or rise <= 0:
            raise CompareError(f"the wordline bench's reference run gives no wordline rise to hold {name} to")
        if name not in other:
            raise CompareError(f"figure {name} is in one run's results and not the other's")
        rows += compare({name: reference[name]}, {name: other[name]}, match_pct=100 * delay_ps / rise)
    missing = sorted(n for n in other if n.endswith("_pct") and n not in reference)
    if missing:
        raise CompareError(f"figure {missing[0]} is in one run's results and not the other's")
    return rows


def worst(rows):
    if not rows:
        raise CompareError("no figures to compare")
    return max(rows, key=lambda row: (row[3] / row[4], row[0]))


@dataclass(frozen=True)
class Job:
    corner: str
    kind: str
    probe: str
    netlist: Path
    step: Step
    ramp: float
    k: int = 0
    read: wordline_bench.Read = None

    @property
    def folder(self):
        if self.read:
            return Path(self.corner) / self.kind / self.step.name / f"{self.probe}_{self.read.name}"
        return Path(self.corner) / self.kind / self.step.name / (f"{self.probe}_k{self.k}" if self.k else self.probe)


def run_one(job, settings, ports, folder):
    models, vdd = header(job.corner, settings)
    where = Path(folder) / job.folder
    what = (f"{job.corner} {job.kind} {job.probe}" + (f" k = {job.k}" if job.k else "")
            + (f" {job.read.name}" if job.read else "") + f" at {job.step.name}")
    reads = (job.read,) if job.read else wordline_bench.READS
    ramp = job.ramp
    if job.probe == "read":
        text = probe_deck(models, job.netlist, ports, vdd, job.k, job.step, ramp)
    elif job.probe == "cycle":
        text = cycle_deck(models, job.netlist, ports, vdd, job.k, job.step, ramp)
    elif job.probe == "cells":
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text(models)
        text = cells_bench.deck("header.spice", job.netlist, ports, vdd, max_step_ps=job.step.max_ps)
    elif job.probe == "wordline":
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text(models)
        rows_ports, found = rows_probes(job.netlist)
        text = wordline_bench.deck("header.spice", job.netlist, rows_ports, found, vdd, job.step.max_ps, reads)
    else:
        raise CompareError(f"no probe named {job.probe}")
    try:
        log = ngspice.run(where, "deck", text)
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    if job.probe == "cells":
        return cells_figures(log, what), cost(log, what, cells_bench.stop_ps(cells_bench.schedule()) / 1000)
    if job.probe == "wordline":
        prefix = f"{job.read.name}_" if job.read else ""
        figures = {prefix + name: value for name, value in wordline_figures(log, what, reads).items()}
        return figures, cost(log, what, wordline_bench.stop_ps(reads) / 1000)
    figures = read_probe(log, what, ramp, probe_rows(job.probe))
    return {f"k{job.k}_{name}": value for name, value in figures.items()}, cost(log, what)


# The wordline bench's runs are the longest and start first, then signoff's
# netlist, then the longer probes.
def priority(job):
    return job.probe != "wordline", job.kind != "reference", job.probe == "read", job.step.max_ps


def execute(jobs, settings, ports, folder, workers):
    order = sorted(jobs, key=priority)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run_one(job, settings, ports, folder), order))
    found, costs = {}, {}
    for job, (figures, spent) in zip(order, results):
        key = (job.corner, job.kind, job.probe, job.step)
        found.setdefault(key, {}).update(figures)
        costs.setdefault(key, []).append(spent)
    return found, costs


def netlist_ports(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise CompareError(f"missing netlist {path}")
    try:
        ports = [cells_bench.read_ports(Path(path).read_text()) for path in paths]
    except cells_bench.BenchError as error:
        raise CompareError(str(error)) from None
    if any(other != ports[0] for other in ports[1:]):
        raise CompareError(f"the netlists give the ports of {CELL} in different orders")
    return ports[0]


def read_jobs(corner, kind, netlist, step, ramp, probe="read"):
    return [Job(corner, kind, probe, netlist, step, ramp, k) for k, _ in STEPS]


# the fastest wordline rise of the bench's runs, as a ramp from 0 to VDD
def driver_ramp(folder=RISES):
    try:
        figures = run_figures.read(folder)
    except run_figures.FiguresError as error:
        raise CompareError(str(error)) from None
    rises = [f for f in figures if f.name == RISE_FIGURE]
    if not rises:
        raise CompareError(f"the runs in {folder} print no {RISE_FIGURE}")
    fastest = min(rises, key=lambda f: (f.value, f.corner, f.sample or 0))
    if fastest.value <= 0:
        raise CompareError(f"{RISE_FIGURE} of {fastest.value:g} ps at {fastest.corner} is not a rise")
    return round(fastest.value / RISE_SHARE, 1), fastest.corner


CELLS_STEP = Step(cells_bench.MAX_STEP_PS)
WORDLINE_STEP = Step(wordline_bench.MAX_STEP_PS)


def rows_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise CompareError(f"missing netlist {path}")


# The wordline bench's reads, each alone from the bench's start, or both in
# one transient as signoff runs them.
def wordline_jobs(corner, kind, netlist, ramp, whole=False, step=WORDLINE_STEP):
    if whole:
        return [Job(corner, kind, "wordline", netlist, step, ramp)]
    return [Job(corner, kind, "wordline", netlist, step, ramp, read=read) for read in wordline_bench.READS]


# signoff's netlists and the read-aware ones at the read step, the read
# probe's also at 1 ps, and the cells bench and the wordline bench on both
def simulate(reference, reduced, reference_rows, reduced_rows, limits, folder, workers, ramp, step=READ_STEP,
             whole_rows=False):
    ports = netlist_ports(reference, reduced)
    rows_files(reference_rows, reduced_rows)
    settings = corner_settings(limits)
    reference, reference_rows = Path(reference).resolve(), Path(reference_rows).resolve()
    aware = read_aware_netlists(reduced, folder, reduced_rows)
    jobs = []
    for corner in CORNERS:
        jobs += read_jobs(corner, "reference", reference, step, ramp)
        jobs += read_jobs(corner, "read-aware", aware["read"], step, ramp)
        jobs += read_jobs(corner, "read-aware", aware["read"], FINE_STEP, ramp)
        jobs += [Job(corner, "reference", "cells", reference, CELLS_STEP, ramp),
                 Job(corner, "read-aware", "cells", aware["cells"], CELLS_STEP, ramp)]
        jobs += wordline_jobs(corner, "reference", reference_rows, ramp, whole_rows)
        jobs += wordline_jobs(corner, "read-aware", aware["wordline"], ramp, whole_rows)
    return execute(jobs, settings, ports, folder, workers)


KINDS = (("mV", "bitline split"), ("ps", "dummy bitline fall"), ("share", "cells bench current"))
WORDLINE_KINDS = (("ps", "wordline and enable timing"), ("%", "enable rise match"), ("mV", "unselected line"))


def table_rows(corner, what, rows, kinds=KINDS):
    lines = []
    for unit, kind in kinds:
        chosen = [row for row in rows if row[5] == unit]
        if not chosen:
            continue
        name, ref, other, difference, tolerance, _ = worst(chosen)
        if unit == "share":
            shown = f"{100 * difference:.3f}% | {100 * tolerance:g}%"
        elif unit == "%":
            shown = f"{difference:.3f} points | {tolerance:.3f} points"
        else:
            shown = f"{difference:.3f} {unit} | {tolerance:g} {unit}"
        lines.append(f"| {corner} | {what} | {kind} | {len(chosen)} | {name} | {ref:.3f} | {other:.3f} | {shown} |")
    return lines


def figures_of(found, corner, kind, probe, step):
    key = (corner, kind, probe, step)
    if key not in found:
        raise CompareError(f"no {probe} run of the {kind} netlist at {step.name} at {corner}")
    return found[key]


def outside(corner, rows, first, second):
    return [f"{corner} {row[0]}: {row[1]:.4g} {first} against {row[2]:.4g} {second}"
            for row in rows if row[3] > row[4]]


REPORT_HEAD = ("| Corner | Runs compared | Figure | Count | Worst | First | Second | Difference | Tolerance |",
               "|---|---|---|---|---|---|---|---|---|")


def report(found, step=READ_STEP):
    lines = list(REPORT_HEAD)
    failed = []
    for corner in CORNERS:
        cells = compare(figures_of(found, corner, "reference", "cells", CELLS_STEP),
                        figures_of(found, corner, "read-aware", "cells", CELLS_STEP))
        netlist = compare(figures_of(found, corner, "reference", "read", step),
                          figures_of(found, corner, "read-aware", "read", step)) + cells
        stepped = compare(figures_of(found, corner, "read-aware", "read", FINE_STEP),
                          figures_of(found, corner, "read-aware", "read", step), STEP_MV, STEP_PS)
        rows = wordline_compare(figures_of(found, corner, "reference", "wordline", WORDLINE_STEP),
                                figures_of(found, corner, "read-aware", "wordline", WORDLINE_STEP))
        lines += table_rows(corner, f"netlists at {step.name}", netlist)
        lines += table_rows(corner, f"read-aware, {step.name} against 1 ps", stepped)
        lines += table_rows(corner, f"{ROWS_CELL} netlists at {WORDLINE_STEP.name}", rows, WORDLINE_KINDS)
        failed += outside(corner, netlist, "on signoff's netlist", "on the read-aware one")
        failed += outside(corner, stepped, "at 1 ps", f"at {step.name}")
        failed += outside(corner, rows, f"on signoff's netlist of {ROWS_CELL}", "on the read-aware one")
    return "\n".join(lines), failed


# column 7 stands beside the dummy bitline; its split against the median of the others
def neighbour_rows(found, kind="reference", step=READ_STEP, column=7):
    rows = []
    for corner in CORNERS:
        figures = figures_of(found, corner, kind, "read", step)
        for k, _ in STEPS:
            others = [figures[f"k{k}_split_{c}_mv"] for c in range(COLUMNS) if c != column]
            median = statistics.median(others)
            if median <= 0:
                raise CompareError(f"{corner} k = {k}: the median split of {median:.1f} mV is no read")
            split = figures[f"k{k}_split_{column}_mv"]
            rows.append((corner, k, split, median, 100 * (split / median - 1)))
    return rows


def neighbour_table(rows, column=7):
    lines = [f"| Corner | k | Column {column} | Median of the others | Difference |", "|---|---|---|---|---|"]
    lines += [f"| {corner} | {k} | {split:.1f} mV | {median:.1f} mV | {share:+.1f}% |"
              for corner, k, split, median, share in rows]
    return "\n".join(lines)


def per_ns(spent):
    return sum(s for s, _, _ in spent) / sum(ns for _, ns, _ in spent)


def cost_rows(costs):
    rows = []
    order = sorted(costs.items(), key=lambda item: (item[0][2], item[0][3].max_ps, item[0][3].trtol, item[0][0],
                                                    item[0][1]))
    for (corner, kind, probe, step), spent in order:
        fixed = [sum(part[i] for _, _, part in spent) / len(spent) for i in range(3)]
        rows.append((corner, kind, probe, step, per_ns(spent), sum(ns for _, ns, _ in spent) / len(spent), fixed,
                     len(spent)))
    return rows


def cost_table(costs):
    lines = ["| Corner | Netlist | Probe | Step | Runs | Seconds per simulated ns | Mean simulated time | "
             "Mean fixed part: reading, expansion, operating point |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {kind} | {probe} | {step.name} | {runs} | {per_ns:.1f} s | {ns:.3f} ns | "
              f"{sum(fixed):.1f} s: {fixed[0]:.1f} s, {fixed[1]:.1f} s, {fixed[2]:.1f} s |"
              for corner, kind, probe, step, per_ns, ns, fixed, runs in cost_rows(costs)]
    return "\n".join(lines)


def step_study(netlist, limits, folder, workers, ramp, steps=STUDY_STEPS):
    ports = netlist_ports(netlist)
    settings = corner_settings(limits)
    aware = read_aware_netlists(netlist, folder, probes=("read", "cycle"))
    jobs = [job for corner in CORNERS for step in steps for probe in ("read", "cycle")
            for job in read_jobs(corner, "read-aware", aware[probe], step, ramp, probe)]
    return execute(jobs, settings, ports, folder, workers)


# The chosen step is the largest, with or without truncation control, whose
# probes stay within the step tolerance of the 1 ps run at every corner and
# code; between two settings of one step the cheaper is taken.
def study_report(found, costs, steps=STUDY_STEPS):
    lines = ["| Corner | Probe | Step | Worst split difference | Worst fall difference | Seconds per ns |",
             "|---|---|---|---|---|---|"]
    passing = {step: True for step in steps if step != FINE_STEP}
    spent = {}
    for corner in CORNERS:
        for probe in ("read", "cycle"):
            missing = [step.name for step in steps if (corner, "read-aware", probe, step) not in found]
            if missing or FINE_STEP not in steps:
                raise CompareError(f"the study has no {probe} run at {(missing or [FINE_STEP.name])[0]} at {corner}")
            finest = found[(corner, "read-aware", probe, FINE_STEP)]
            for step in sorted(passing, key=lambda s: (-s.max_ps, s.trtol)):
                rows = compare(finest, found[(corner, "read-aware", probe, step)], STEP_MV, STEP_PS)
                split = worst([row for row in rows if row[5] == "mV"])
                fall = worst([row for row in rows if row[5] == "ps"])
                spent_here = costs.get((corner, "read-aware", probe, step))
                seconds = per_ns(spent_here) if spent_here else None
                shown = f"{seconds:.1f}" if seconds is not None else "not measured"
                lines.append(f"| {corner} | {probe} | {step.name} | {split[3]:.3f} mV ({split[0]}) | "
                             f"{fall[3]:.3f} ps ({fall[0]}) | {shown} |")
                if any(row[3] > row[4] for row in rows):
                    passing[step] = False
                if seconds is not None:
                    spent.setdefault(step, []).append(seconds)
    good = [step for step, ok in passing.items() if ok]
    if not good:
        return "\n".join(lines), None
    largest = max(step.max_ps for step in good)
    tied = [step for step in good if step.max_ps == largest]
    chosen = min(tied, key=lambda step: (sum(spent.get(step, [])) or float("inf"), step.trtol))
    return "\n".join(lines), chosen


# The wordline bench's read-aware netlist of core16_rows is held at a step,
# the read step unless one is given, to a run at 1 ps, read by read. The
# bench itself keeps WORDLINE_STEP, because the read step moved its rise.
def wordline_step_study(reduced_rows, limits, folder, workers, ramp, step=READ_STEP, whole_rows=False):
    rows_files(reduced_rows)
    settings = corner_settings(limits)
    aware = read_aware_netlists(None, folder, reduced_rows, probes=())
    jobs = [job for corner in CORNERS for setting in (step, FINE_STEP)
            for job in wordline_jobs(corner, "read-aware", aware["wordline"], ramp, whole_rows, setting)]
    return execute(jobs, settings, None, folder, workers)


def wordline_step_report(found, step=READ_STEP):
    lines = list(REPORT_HEAD)
    failed = []
    for corner in CORNERS:
        rows = wordline_compare(figures_of(found, corner, "read-aware", "wordline", FINE_STEP),
                                figures_of(found, corner, "read-aware", "wordline", step), STEP_MV, STEP_PS)
        lines += table_rows(corner, f"{ROWS_CELL} read-aware, {step.name} against 1 ps", rows, WORDLINE_KINDS)
        failed += outside(corner, rows, "at 1 ps", f"at {step.name}")
    return "\n".join(lines), failed


COST_CORNERS = ("tt", "ff_1v98_m40")


# The probes and benches on the reduced netlists and on their read-aware
# netlists, for their cost: the cells bench and the wordline bench at tt,
# the read probe and the read cycle at tt and ff_1v98_m40 at every code.
def cost_study(reduced, reduced_rows, limits, folder, workers, ramp):
    ports = netlist_ports(reduced)
    rows_files(reduced_rows)
    settings = corner_settings(limits, COST_CORNERS)
    aware = read_aware_netlists(reduced, folder, reduced_rows)
    full = {"read": Path(reduced).resolve(), "cycle": Path(reduced).resolve(), "cells": Path(reduced).resolve(),
            "wordline": Path(reduced_rows).resolve()}
    jobs = []
    for kind, netlists in (("reduced", full), ("read-aware", aware)):
        jobs += [Job("tt", kind, "cells", netlists["cells"], CELLS_STEP, ramp),
                 Job("tt", kind, "wordline", netlists["wordline"], WORDLINE_STEP, ramp)]
        for corner in COST_CORNERS:
            for probe in ("read", "cycle"):
                jobs += read_jobs(corner, kind, netlists[probe], READ_STEP, ramp, probe)
    return execute(jobs, settings, ports, folder, workers)


# what the read-aware netlists move against the reduced ones in the cost study
def cost_report(found):
    lines = ["| Corner | Probe | Figure | Count | Worst | Reduced | Read-aware | Difference |", "|---|---|---|---|---|---|---|---|"]
    for corner, kind, probe, step in sorted(key for key in found if key[1] == "reduced"):
        other = figures_of(found, corner, "read-aware", probe, step)
        reference = found[(corner, kind, probe, step)]
        if probe == "wordline":
            rows = wordline_compare(reference, other)
        else:
            rows = compare(reference, other)
        for unit in ("mV", "ps", "share", "%"):
            chosen = [row for row in rows if row[5] == unit]
            if chosen:
                name, first, second, difference, _, _ = worst(chosen)
                shown = f"{100 * difference:.3f}%" if unit == "share" else f"{difference:.3f} {unit}"
                lines.append(f"| {corner} | {probe} | {unit} | {len(chosen)} | {name} | {first:.3f} | {second:.3f} "
                             f"| {shown} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the read-aware netlists of core16 and core16_rows to "
                                                 "signoff's own on a read probe, the cells bench and the "
                                                 "wordline bench")
    parser.add_argument("--reference", default="build/extracted/core16.spice", help="signoff extract's netlist")
    parser.add_argument("--reduced", default="build/reduced/core16.spice")
    parser.add_argument("--reference-rows", default="build/extracted/core16_rows.spice",
                        help=f"signoff extract's netlist of {ROWS_CELL}")
    parser.add_argument("--reduced-rows", default="build/reduced/core16_rows.spice")
    parser.add_argument("--limits", default="signoff/sram16.limits.toml", help="file that names the corners")
    parser.add_argument("--folder", default="build/rc_compare")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--rises", default=RISES, help="the wordline bench's runs, which give the ramp")
    parser.add_argument("--whole-rows", action="store_true",
                        help="run the wordline bench's two reads in one transient, as signoff does, and not apart")
    study = parser.add_mutually_exclusive_group()
    study.add_argument("--step-study", action="store_true",
                       help="run the read probe and the read cycle on their read-aware netlists alone at "
                            f"{', '.join(s.name for s in STUDY_STEPS)} and choose the read step")
    study.add_argument("--wordline-step", type=int, nargs="?", const=READ_STEP.max_ps, metavar="PS",
                       help=f"run the wordline bench's read-aware netlist of {ROWS_CELL} at the read step, or at "
                            "PS, and at 1 ps, and hold it to the step tolerance")
    study.add_argument("--cost-study", action="store_true",
                       help="run the probes and benches on the reduced netlists and on their read-aware "
                            "netlists, and print the cost of each")
    args = parser.parse_args(argv)
    if args.wordline_step is not None and args.wordline_step <= FINE_STEP.max_ps:
        parser.error(f"--wordline-step {args.wordline_step} is no step to hold to {FINE_STEP.name}")
    try:
        ramp, corner = driver_ramp(args.rises)
        print(f"wordline and enable ramp: {ramp:g} ps from 0 to VDD, from the fastest rise, at {corner}")
        if args.step_study:
            found, costs = step_study(args.reduced, args.limits, args.folder, args.jobs, ramp)
            table, chosen = study_report(found, costs)
            print(table)
            print()
            print(cost_table(costs))
            if chosen is None:
                print("rc_compare: no step but 1 ps keeps the probes within 1 mV and 0.1 ps", file=sys.stderr)
                return 1
            print(f"\nchosen read step: {chosen.name}, in the module: {READ_STEP.name}")
            return 0 if chosen == READ_STEP else 1
        if args.wordline_step is not None:
            step = Step(args.wordline_step)
            found, costs = wordline_step_study(args.reduced_rows, args.limits, args.folder, args.jobs, ramp, step,
                                               args.whole_rows)
            table, failed = wordline_step_report(found, step)
            print(table)
            print()
            print(cost_table(costs))
            for line in failed:
                print(f"rc_compare: outside the step tolerance: {line}", file=sys.stderr)
            return 1 if failed else 0
        if args.cost_study:
            found, costs = cost_study(args.reduced, args.reduced_rows, args.limits, args.folder, args.jobs, ramp)
            print(cost_table(costs))
            print()
            print(cost_report(found))
            return 0
        found, costs = simulate(args.reference, args.reduced, args.reference_rows, args.reduced_rows, args.limits,
                                args.folder, args.jobs, ramp, whole_rows=args.whole_rows)
        table, failed = report(found)
        neighbours = neighbour_table(neighbour_rows(found))
    except CompareError as error:
        print(f"rc_compare: {error}", file=sys.stderr)
        return 1
    print(table)
    print()
    print(neighbours)
    print()
    print(cost_table(costs))
    for line in failed:
        print(f"rc_compare: outside the tolerance: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
