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
from aketrack.benches import cells_bench, run_figures
from aketrack.models import ModelError, header as model_header

CELL = "core16"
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
READ_STEP = Step(3)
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


def control(step, stop_ps, stop_when=None):
    lines = [".control", "set num_threads=1"]
    if stop_when:
        lines.append(f"stop when {stop_when}")
    lines += [f"tran {step.max_ps}p {stop_ps}p 0 {step.max_ps}p", "rusage trantime",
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


def cost(log, what):
    try:
        seconds = ngspice.transient_seconds(log)
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    found = SIMULATED_LINE.findall(log)
    if len(found) != 1:
        raise CompareError(f"{what}: expected one 'simulated_to' line in the ngspice output, found {len(found)}")
    try:
        simulated = ngspice.number(found[0], "simulated time")
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    if simulated <= 0:
        raise CompareError(f"{what}: simulated to {simulated:g} s")
    return seconds, simulated * 1e9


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
# currents are compared as a share of the reference.
def compare(reference, other, split_mv=NETLIST_MV, fall_ps=NETLIST_PS):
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
        else:
            raise CompareError(f"figure {name} has no known unit")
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

    @property
    def folder(self):
        return Path(self.corner) / self.kind / self.step.name / (f"{self.probe}_k{self.k}" if self.k else self.probe)


def run_one(job, settings, ports, folder):
    models, vdd = header(job.corner, settings)
    where = Path(folder) / job.folder
    what = f"{job.corner} {job.kind} {job.probe} k = {job.k} at {job.step.name}"
    ramp = job.ramp
    if job.probe == "read":
        text = probe_deck(models, job.netlist, ports, vdd, job.k, job.step, ramp)
    elif job.probe == "cycle":
        text = cycle_deck(models, job.netlist, ports, vdd, job.k, job.step, ramp)
    elif job.probe == "cells":
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text(models)
        text = cells_bench.deck("header.spice", job.netlist, ports, vdd, max_step_ps=job.step.max_ps)
    else:
        raise CompareError(f"no probe named {job.probe}")
    try:
        log = ngspice.run(where, "deck", text)
    except ngspice.NgspiceError as error:
        raise CompareError(f"{what}: {error}") from None
    if job.probe == "cells":
        return cells_figures(log, what), None
    rows = CYCLE_ROWS if job.probe == "cycle" else CYCLE_ROWS[:1]
    figures = read_probe(log, what, ramp, rows)
    return {f"k{job.k}_{name}": value for name, value in figures.items()}, cost(log, what)


def execute(jobs, settings, ports, folder, workers):
    # the long runs start first
    order = sorted(jobs, key=lambda job: (job.probe == "read", job.step.max_ps))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run_one(job, settings, ports, folder), order))
    found, costs = {}, {}
    for job, (figures, spent) in zip(order, results):
        key = (job.corner, job.kind, job.probe, job.step)
        found.setdefault(key, {}).update(figures)
        if spent:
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


# signoff's netlist and the reduced one at the read step, the reduced one
# also at 1 ps, and the cells bench on both
def simulate(reference, reduced, limits, folder, workers, ramp, step=READ_STEP):
    ports = netlist_ports(reference, reduced)
    settings = corner_settings(limits)
    reference, reduced = Path(reference).resolve(), Path(reduced).resolve()
    jobs = []
    for corner in CORNERS:
        jobs += read_jobs(corner, "reference", reference, step, ramp)
        jobs += read_jobs(corner, "reduced", reduced, step, ramp)
        jobs += read_jobs(corner, "reduced", reduced, FINE_STEP, ramp)
        jobs += [Job(corner, "reference", "cells", reference, Step(cells_bench.MAX_STEP_PS), ramp),
                 Job(corner, "reduced", "cells", reduced, Step(cells_bench.MAX_STEP_PS), ramp)]
    return execute(jobs, settings, ports, folder, workers)


KINDS = (("mV", "bitline split"), ("ps", "dummy bitline fall"), ("share", "cells bench current"))


def table_rows(corner, what, rows):
    lines = []
    for unit, kind in KINDS:
        chosen = [row for row in rows if row[5] == unit]
        if not chosen:
            continue
        name, ref, other, difference, tolerance, _ = worst(chosen)
        if unit == "share":
            shown = f"{100 * difference:.3f}% | {100 * tolerance:g}%"
        else:
            shown = f"{difference:.3f} {unit} | {tolerance:g} {unit}"
        lines.append(f"| {corner} | {what} | {kind} | {len(chosen)} | {name} | {ref:.3f} | {other:.3f} | {shown} |")
    return lines


def figures_of(found, corner, kind, probe, step):
    key = (corner, kind, probe, step)
    if key not in found:
        raise CompareError(f"no {probe} run of the {kind} netlist at {step.name} at {corner}")
    return found[key]


def report(found, step=READ_STEP):
    lines = ["| Corner | Runs compared | Figure | Count | Worst | First | Second | Difference | Tolerance |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = []
    cells_step = Step(cells_bench.MAX_STEP_PS)
    for corner in CORNERS:
        cells = compare(figures_of(found, corner, "reference", "cells", cells_step),
                        figures_of(found, corner, "reduced", "cells", cells_step))
        netlist = compare(figures_of(found, corner, "reference", "read", step),
                          figures_of(found, corner, "reduced", "read", step)) + cells
        stepped = compare(figures_of(found, corner, "reduced", "read", FINE_STEP),
                          figures_of(found, corner, "reduced", "read", step), STEP_MV, STEP_PS)
        lines += table_rows(corner, f"netlists at {step.name}", netlist)
        lines += table_rows(corner, f"reduced, {step.name} against 1 ps", stepped)
        failed += [f"{corner} {row[0]}: {row[1]:.4g} against {row[2]:.4g} (netlists)"
                   for row in netlist if row[3] > row[4]]
        failed += [f"{corner} {row[0]}: {row[1]:.4g} at 1 ps against {row[2]:.4g} at {step.name}"
                   for row in stepped if row[3] > row[4]]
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
    return sum(s for s, _ in spent) / sum(ns for _, ns in spent)


def cost_rows(costs):
    rows = []
    order = sorted(costs.items(), key=lambda item: (item[0][2], item[0][3].max_ps, item[0][3].trtol, item[0][0]))
    for (corner, kind, probe, step), spent in order:
        rows.append((corner, kind, probe, step, per_ns(spent), sum(ns for _, ns in spent) / len(spent)))
    return rows


def cost_table(costs):
    lines = ["| Corner | Netlist | Probe | Step | Seconds per simulated ns | Mean simulated time |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {kind} | {probe} | {step.name} | {per_ns:.1f} s | {ns:.3f} ns |"
              for corner, kind, probe, step, per_ns, ns in cost_rows(costs)]
    return "\n".join(lines)


def step_study(netlist, limits, folder, workers, ramp, steps=STUDY_STEPS):
    ports = netlist_ports(netlist)
    settings = corner_settings(limits)
    path = Path(netlist).resolve()
    jobs = [job for corner in CORNERS for step in steps for probe in ("read", "cycle")
            for job in read_jobs(corner, "reduced", path, step, ramp, probe)]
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
            missing = [step.name for step in steps if (corner, "reduced", probe, step) not in found]
            if missing or FINE_STEP not in steps:
                raise CompareError(f"the study has no {probe} run at {(missing or [FINE_STEP.name])[0]} at {corner}")
            finest = found[(corner, "reduced", probe, FINE_STEP)]
            for step in sorted(passing, key=lambda s: (-s.max_ps, s.trtol)):
                rows = compare(finest, found[(corner, "reduced", probe, step)], STEP_MV, STEP_PS)
                split = worst([row for row in rows if row[5] == "mV"])
                fall = worst([row for row in rows if row[5] == "ps"])
                spent_here = costs.get((corner, "reduced", probe, step))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the reduced netlist of core16 with signoff's own "
                                                 "on a read probe and the cells bench")
    parser.add_argument("--reference", default="build/extracted/core16.spice", help="signoff extract's netlist")
    parser.add_argument("--reduced", default="build/reduced/core16.spice")
    parser.add_argument("--limits", default="signoff/sram16.limits.toml", help="file that names the corners")
    parser.add_argument("--folder", default="build/rc_compare")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--rises", default=RISES, help="the wordline bench's runs, which give the ramp")
    parser.add_argument("--step-study", action="store_true",
                        help="run the read probe and the read cycle on the reduced netlist alone at "
                             f"{', '.join(s.name for s in STUDY_STEPS)} and choose the read step")
    args = parser.parse_args(argv)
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
        found, costs = simulate(args.reference, args.reduced, args.limits, args.folder, args.jobs, ramp)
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
