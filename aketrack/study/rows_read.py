import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aketrack import models, ngspice
from aketrack.benches import wordline_bench
from aketrack.extract import rc_compare, read_aware
from aketrack.extract.rc_reduce import ReduceError

CELL = wordline_bench.CELL
NETLIST = "build/reduced/core16_rows.spice"
FOLDER = "build/rows_read"
LIMITS = "signoff/sram16.limits.toml"
CORNERS = rc_compare.CORNERS
CODE_GROUPS = wordline_bench.CODE_GROUPS
CODES = tuple(CODE_GROUPS)
COLUMNS = wordline_bench.COLUMNS
ROWS = wordline_bench.ROWS
CLUSTER = wordline_bench.CLUSTER
MAX_STEP_PS = wordline_bench.MAX_STEP_PS

# the nearest and the farthest row of each cluster, read in this order
READ_ROWS = (0, 7, 8, 15)

# BL[8] runs beside the enable lines of cluster 1 in the clamp strip, so
# its split is printed against the median of the other columns.
CLAMP_COLUMN = 8

# Each read gets the wordline bench's whole pulse and spacing, so that its
# wordline and enables are down before the next read's precharge ends.
START_PS = wordline_bench.START_PS
PULSE_PS = wordline_bench.PULSE_PS
READ_PS = wordline_bench.READ_PS
RAMP_PS = wordline_bench.RAMP_PS
ADDRESS_PS = (READ_PS - PULSE_PS) // 2

# A read counts as started from its own precharged state only when the
# previous read's wordline and first enable line are below this share of
# the supply.
REST_SHARE = 0.1

LOG = "read.log"


class StudyError(RuntimeError):
    pass


def checked(call, *args):
    try:
        return call(*args)
    except (wordline_bench.BenchError, rc_compare.CompareError, models.ModelError, ReduceError,
            ngspice.NgspiceError) as error:
        raise StudyError(str(error)) from None


def read_starts():
    return [START_PS + n * READ_PS for n in range(len(READ_ROWS))]


def guard_ps():
    return read_starts()[-1] + rc_compare.GUARD_PS


def cluster(row):
    return row // CLUSTER


# Every row holds the checkerboard of the core16 probes, so that the
# nearest and farthest row of a cluster hold complementary words.
def stored(row, column):
    return rc_compare.stored(row, column)


def level(bits, vdd):
    points = [(0, vdd if bits[0] else 0.0)]
    for start, before, after in zip(read_starts()[1:], bits, bits[1:]):
        change = start - ADDRESS_PS
        points += [(change, vdd if before else 0.0), (change + RAMP_PS, vdd if after else 0.0)]
    return wordline_bench.pwl(points)


def wordline_enable(vdd):
    points = [(0, 0.0)]
    for start in read_starts():
        points += [(start, 0.0), (start + RAMP_PS, vdd), (start + PULSE_PS, vdd), (start + PULSE_PS + RAMP_PS, 0.0)]
    return wordline_bench.pwl(points)


# The precharge switch holds every bitline and the dummy bitline at VDD in
# the operating point and opens in the first picosecond, as the cells'
# write switches do. It closes once each read's wordline enable has fallen
# and opens a ramp before the next read's wordline enable rises.
def precharge(vdd):
    points = [(0, vdd), (wordline_bench.WRITE_PS, 0.0)]
    for start, after in zip(read_starts(), read_starts()[1:]):
        close = start + PULSE_PS + RAMP_PS
        points += [(close, 0.0), (close + RAMP_PS, vdd), (after - 2 * RAMP_PS, vdd), (after - RAMP_PS, 0.0)]
    return wordline_bench.pwl(points)


def node(name):
    return f"xblock.{name}"


# the names of the measurements of read n, without their probes
def read_names(order):
    found = [f"t_wlen{order}", f"t_en{order}", f"t_dbl{order}", f"wl{order}"]
    if order > 1:
        found += [f"rest_wl{order}", f"rest_en{order}"]
    return found + [f"{line}{c}_{order}" for c in range(COLUMNS) for line in ("bl", "blb")]


def names():
    found = [name for order in range(1, len(READ_ROWS) + 1) for name in read_names(order)]
    return found + wordline_bench.cell_names()


# The dummy bitline's fall runs from the 50% rise of the read's first
# enable line at its farthest tracking cell, as in the core16 probe.
def measures(probes, vdd):
    half = f"{vdd / 2:g}"
    lines = []
    starts = read_starts()
    for order, (row, start) in enumerate(zip(READ_ROWS, starts), start=1):
        wordline = node(probes.far[f"WL[{row}]"])
        enable = node(probes.far[wordline_bench.enable_name(cluster(row), 0)])
        sense = f"when v(dbl)={half} fall=1 td={start}p"
        lines += [f".meas tran t_wlen{order} when v(wlen)={half} rise=1 td={start}p",
                  f".meas tran t_en{order} when v({enable})={half} rise=1 td={start}p",
                  f".meas tran t_dbl{order} {sense}",
                  f".meas tran wl{order} find v({wordline}) {sense}"]
        if order > 1:
            previous = READ_ROWS[order - 2]
            before = node(probes.far[f"WL[{previous}]"])
            before_enable = node(probes.far[wordline_bench.enable_name(cluster(previous), 0)])
            lines += [f".meas tran rest_wl{order} find v({before}) at={start}p",
                      f".meas tran rest_en{order} find v({before_enable}) at={start}p"]
        for c in range(COLUMNS):
            for line in ("bl", "blb"):
                lines.append(f".meas tran {line}{c}_{order} find v({line}{c}) {sense}")
    return lines


def saved_nodes(probes):
    lines = {f"WL[{row}]" for row in READ_ROWS} | {wordline_bench.enable_name(cluster(row), 0) for row in READ_ROWS}
    return sorted(node(probes.far[line]) for line in lines)


# the block between ideal supplies and grounds, its ports on plain node names
def deck_start(title, models, netlist, ports, vdd):
    return [f"* {title}", models.rstrip("\n"), f".include {netlist}", ".option noinit klu",
            f"xblock {' '.join(rc_compare.node(p) for p in ports)} {CELL}",
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvssc0 vssc0 0 0", "vvssc1 vssc1 0 0"]


def storage_node(row, column, side="q"):
    return node(f"xcore_xr{row}c{column}_{side}")


def deck(header, netlist, ports, probes, vdd, code, step):
    lines = deck_start(f"read study of {CELL} at code {code}, generated by aketrack/study/rows_read.py",
                       f".include {header}", netlist, ports, vdd)
    lines += step.options

    # row address half a gap before each read, code held
    for i in range(4):
        lines.append(f"vra{i} ra{i} 0 {level([(row >> i) & 1 for row in READ_ROWS], vdd)}")
    for i in range(2):
        lines.append(f"vtrim{i} trim{i} 0 {vdd * ((code >> i) & 1):g}")
    lines.append(f"vwlen wlen 0 {wordline_enable(vdd)}")

    # An ideal switch restores every bitline between the reads, because the
    # precharge cell is not placed against the core yet.
    lines.append(f"vpch pch 0 {precharge(vdd)}")
    lines.append(f".model precharge sw vt={vdd / 2:g} vh=0 ron={rc_compare.PRECHARGE_OHMS} roff=1e12")
    for name in [f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)] + ["dbl"]:
        lines.append(f"s{name} {name} vdd pch 0 precharge")

    # cells written as in the wordline bench, each checked when the first read starts
    lines += wordline_bench.initial_levels(vdd)
    bitlines = " ".join(f"v(bl{c}) v(blb{c})" for c in range(COLUMNS))
    cells = [wordline_bench.node(n) for cell in wordline_bench.cells() for n in wordline_bench.storage_nodes(*cell)]
    lines.append(f".save v(wlen) v(dbl) {bitlines} " + " ".join(f"v({n})" for n in saved_nodes(probes))
                 + " v(VDD) " + " ".join(cells))
    lines += measures(probes, vdd)
    lines += wordline_bench.cell_measures()

    # the run ends at the last read's half fall
    last = read_starts()[-1]
    lines += rc_compare.control(step, guard_ps(), f"time > {last}p when v(dbl) < {rc_compare.STOP_SHARE * vdd:g}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Read:
    row: int
    splits: tuple
    dbl_fall_ps: float
    wlen_to_dbl_ps: float
    wordline_share: float

    @property
    def smallest(self):
        return smallest(self.splits)


# the least split and its column; the lower column wins a tie
def smallest(splits):
    if not splits:
        raise StudyError("a read with no columns has no smallest split")
    column = min(range(len(splits)), key=lambda c: (splits[c], c))
    return splits[column], column


# A split is V(reference line) - V(falling line), signed by the data that
# the row holds, so a column that would read the wrong bit counts negative.
def split_mv(row, column, bl, blb):
    split = blb - bl
    if stored(row, column):
        split = -split
    return 1e3 * split


def reads(log, vdd, what):
    try:
        found = ngspice.measurements(log, names())
    except ngspice.NgspiceError as error:
        raise StudyError(f"{what}: {error}") from None
    values = {name: value for name, (value, _) in found.items()}
    try:
        wordline_bench.check_cells({name: values[name] for name in wordline_bench.cell_names()})
    except wordline_bench.BenchError as error:
        raise StudyError(f"{what}: {error}") from None
    result = []
    for order, row in enumerate(READ_ROWS, start=1):
        for name in (f"rest_wl{order}", f"rest_en{order}"):
            if name in values and values[name] > REST_SHARE * vdd:
                raise StudyError(f"{what}: read {order} of row {row} does not start precharged, the previous read's "
                                 f"{'wordline' if 'wl' in name else 'enable line'} is at {values[name]:.3f} V")
        fall = (values[f"t_dbl{order}"] - values[f"t_en{order}"]) * 1e12
        access = (values[f"t_dbl{order}"] - values[f"t_wlen{order}"]) * 1e12
        if fall <= 0 or access <= 0:
            raise StudyError(f"{what}: in read {order} of row {row} the dummy bitline crosses half the supply "
                             f"{fall:.1f} ps after the enable line and {access:.1f} ps after WLEN")
        splits = tuple(split_mv(row, c, values[f"bl{c}_{order}"], values[f"blb{c}_{order}"]) for c in range(COLUMNS))
        result.append(Read(row, splits, fall, access, values[f"wl{order}"] / vdd))
    return result


@dataclass(frozen=True)
class Run:
    corner: str
    code: int

    @property
    def folder(self):
        return Path(self.corner) / f"code{self.code}"


# The fixed part is the seconds of reading, expansion and operating point.
@dataclass(frozen=True)
class Result:
    run: Run
    reads: list
    seconds: float
    simulated_ns: float
    fixed: tuple

    @property
    def cost(self):
        return self.seconds / self.simulated_ns


def judge(log, run, vdd):
    what = f"{run.corner} code {run.code}"
    found = reads(log, vdd, what)
    seconds, simulated, fixed = checked(rc_compare.cost, log, what)
    return Result(run, found, seconds, simulated, fixed)


def header(corner, settings):
    process, vdd, temp = settings[corner]
    return checked(models.header, corner, process, vdd, temp), vdd


# A net is quiet in the study's transient when nothing drives it to change
# and nothing is measured on it: the wordlines and the storage nodes of the
# rows not read, the enable lines that the code leaves off in both
# clusters, and TRIM, which sources hold at the code. The bitlines and the
# dummy bitline float and are measured, the address and WLEN change between
# the reads, and the grounds carry the read current, so all of these keep
# their couplings, and so does VDD. The extraction writes the names of
# inner nets in lower case.
def quiet_nets(code):
    names = [f"wl[{r}]" for r in range(ROWS) if r not in READ_ROWS]
    names += [f"en{k}[{g}]" for k in range(ROWS // CLUSTER) for g in range(4) if g not in CODE_GROUPS[code]]
    names += [f"TRIM[{i}]" for i in range(2)]
    patterns = [rf"xcore_xr{r}c\d+_qb?" for r in range(ROWS) if r not in READ_ROWS]
    return names, patterns


# The netlist as given, or a read-aware netlist for each code, because the
# code decides which enable lines are quiet.
def prepare_netlists(netlist, codes, folder, aware):
    path = Path(netlist)
    if not path.is_file():
        raise StudyError(f"missing netlist {netlist}")
    ports, probes = checked(wordline_bench.probes, path.read_text())
    if not aware:
        return {code: path.resolve() for code in codes}, ports, probes, []
    netlists, notes = {}, []
    for code in codes:
        target = (Path(folder) / "read_aware" / f"code{code}.spice").resolve()
        found = checked(read_aware.build, path, target, CELL, *quiet_nets(code))
        netlists[code] = target
        notes.append(read_aware.summary(f"{CELL} at code {code}", found))
    return netlists, ports, probes, notes


def run_one(run, netlist, ports, probes, settings, step, folder):
    text, vdd = header(run.corner, settings)
    where = Path(folder) / run.folder
    where.mkdir(parents=True, exist_ok=True)
    (where / "header.spice").write_text(text)
    text = deck((where / "header.spice").resolve(), netlist, ports, probes, vdd, run.code, step)
    log = checked(ngspice.run, where, Path(LOG).stem, text)
    return judge(log, run, vdd)


def simulate(runs, netlists, ports, probes, settings, step, folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: run_one(run, netlists[run.code], ports, probes, settings, step, folder),
                             runs))


# judges the logs that an earlier study left in its folder
def rejudge(runs, settings, folder):
    results = []
    for run in runs:
        path = Path(folder) / run.folder / LOG
        try:
            log = path.read_text()
        except OSError as error:
            raise StudyError(f"cannot read {path}: {error}") from None
        results.append(judge(log, run, settings[run.corner][1]))
    return results


def split_table(results):
    lines = ["| Row | Code | Corner | Smallest split | Column | Dummy bitline fall | WLEN to half fall | "
             "Wordline at the half fall |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for read in result.reads:
            value, column = read.smallest
            lines.append(f"| {read.row} | {result.run.code} | {result.run.corner} | {value:.1f} mV | {column} | "
                         f"{read.dbl_fall_ps:.1f} ps | {read.wlen_to_dbl_ps:.1f} ps | "
                         f"{100 * read.wordline_share:.1f}% |")
    return "\n".join(lines)


def spread(values):
    return f"{min(values):.1f} s to {max(values):.1f} s, median {statistics.median(values):.1f} s"


def cost_table(results):
    lines = ["| Corner | Code | Simulated | Transient | Seconds per simulated ns | "
             "Fixed part: reading, expansion, operating point |", "|---|---|---|---|---|---|"]
    for r in results:
        reading, expansion, point = r.fixed
        lines.append(f"| {r.run.corner} | {r.run.code} | {r.simulated_ns:.3f} ns | {r.seconds:.1f} s | "
                     f"{r.cost:.1f} s | {sum(r.fixed):.1f} s: {reading:.1f} s, {expansion:.1f} s, {point:.1f} s |")
    lines.append(f"\ncost per simulated ns over {len(results)} runs: {spread([r.cost for r in results])}")
    lines.append(f"fixed part: {spread([sum(r.fixed) for r in results])}")
    return "\n".join(lines)


# the clamp column's split in every read against the median of the others
def clamp_rows(results, column=CLAMP_COLUMN):
    rows = []
    for result in results:
        for read in result.reads:
            if not 0 <= column < len(read.splits) or len(read.splits) < 2:
                raise StudyError(f"a read of {len(read.splits)} columns has no column {column} and others")
            others = [split for c, split in enumerate(read.splits) if c != column]
            rows.append((result.run, read.row, read.splits[column], statistics.median(others)))
    return rows


def clamp_table(rows, column=CLAMP_COLUMN):
    lines = [f"| Corner | Code | Row | Column {column} | Median of the others | Difference |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {run.corner} | {run.code} | {row} | {split:.1f} mV | {median:.1f} mV | {split - median:+.1f} mV |"
              for run, row, split, median in rows]
    return "\n".join(lines)


# The largest change of any split and of any fall between two studies of
# the same runs, for judging a lever.
def differences(first, second):
    pairs = {r.run: r for r in second}
    missing = [r.run for r in first if r.run not in pairs]
    if missing or len(first) != len(second):
        raise StudyError(f"the two studies do not hold the same runs, first missing {missing[:1] or 'none'}")
    rows = []
    for result in first:
        other = pairs[result.run]
        split = max(((abs(b - a), read.row, c) for read, against in zip(result.reads, other.reads)
                     for c, (a, b) in enumerate(zip(read.splits, against.splits))), key=lambda item: (item[0], -item[1], -item[2]))
        fall = max(((abs(against.dbl_fall_ps - read.dbl_fall_ps), read.row)
                    for read, against in zip(result.reads, other.reads)), key=lambda item: (item[0], -item[1]))
        rows.append((result.run, split, fall, result.cost, other.cost))
    return rows


def difference_table(rows):
    lines = ["| Corner | Code | Largest split change | Row, column | Largest fall change | Row | "
             "Cost, first | Cost, second |",
             "|---|---|---|---|---|---|---|---|"]
    for run, (split, split_row, column), (fall, fall_row), first, second in rows:
        lines.append(f"| {run.corner} | {run.code} | {split:.3f} mV | {split_row}, {column} | {fall:.3f} ps | "
                     f"{fall_row} | {first:.1f} s | {second:.1f} s |")
    return "\n".join(lines)


# every corner at every code, or the runs named as CORNER:CODE
def chosen_runs(corners, codes, named=None):
    if named:
        runs = []
        for text in named:
            corner, _, code = text.rpartition(":")
            if not corner or not code.isdigit():
                raise StudyError(f"'{text}' names no run, a run is CORNER:CODE")
            runs.append(Run(corner, int(code)))
    else:
        runs = [Run(corner, code) for corner in corners for code in codes]
    unknown = [run.code for run in runs if run.code not in CODES]
    if unknown:
        raise StudyError(f"no code {unknown[0]}, the codes are {', '.join(map(str, CODES))}")
    twice = [run for run in runs if runs.count(run) > 1]
    if twice:
        raise StudyError(f"{twice[0].corner} code {twice[0].code} is named twice")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"reads of rows {', '.join(map(str, READ_ROWS))} of {CELL} "
                                                 "through its row periphery and enable drivers, with their cost")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--read-aware", action="store_true",
                        help="simulate each code's read-aware netlist, built from the netlist with the study's "
                             "quiet nets")
    parser.add_argument("--max-step-ps", type=int, default=MAX_STEP_PS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES))
    parser.add_argument("--runs", nargs="+", metavar="CORNER:CODE", help="these runs in this order, "
                                                                       "instead of every corner at every code")
    parser.add_argument("--limits", default=LIMITS, help="file that names the corners")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--judge", action="store_true", help="judge the logs in the folder instead of running")
    parser.add_argument("--against", help="folder of a second study of the same runs to compare with")
    args = parser.parse_args(argv)
    try:
        if args.max_step_ps <= 0 or args.jobs < 1:
            raise StudyError("the maximum step and the number of jobs must be positive")
        runs = chosen_runs(args.corners, args.codes, args.runs)
        corners = tuple(dict.fromkeys(run.corner for run in runs))
        settings = checked(rc_compare.corner_settings, args.limits, corners)
        if args.judge:
            results = rejudge(runs, settings, args.folder)
        else:
            codes = sorted({run.code for run in runs})
            netlists, ports, probes, notes = prepare_netlists(args.netlist, codes, args.folder, args.read_aware)
            for note in notes:
                print(f"rows_read: {note}")
            step = rc_compare.Step(args.max_step_ps)
            results = simulate(runs, netlists, ports, probes, settings, step, args.folder, args.jobs)
        compared = differences(results, rejudge(runs, settings, args.against)) if args.against else None
        clamp = clamp_table(clamp_rows(results))
    except StudyError as error:
        print(f"rows_read: {error}", file=sys.stderr)
        return 1
    print(split_table(results))
    print()
    print(clamp)
    print()
    print(cost_table(results))
    if compared:
        print()
        print(difference_table(compared))
    return 0


if __name__ == "__main__":
    sys.exit(main())
