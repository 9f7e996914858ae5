import argparse
import csv
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aketrack.benches import run_figures

# Tables 2 and 3 keep the tolerable spread and tracking current of Table 1's
# first row. Taking the spread from each row's own tail current instead flips
# all six verdicts of Table 2.
PAPER_SPREAD_UA = 19.6
PAPER_TRACK_UA = 79.5

LIMITS = "signoff/sram16.limits.toml"
COLUMNS = 16
STEPS = (4, 5, 6, 8)
SAMPLE_CORNER = "tt"
SAMPLES = 40

VERDICTS = {"Pass": True, "Fail": False}
TABLE_COLUMNS = {
    1: ("case", "i_typ_ua", "i_tail_ua", "i_track_ua", "i_sense_ua", "sensing"),
    2: ("case", "i_track_ua", "i_tail_ua", "i_track_noise_ua", "i_sense_noise_ua", "sensing"),
    3: ("case", "i_track_ua", "i_tail_ua", "i_track_noise_ua", "i_sense_noise_ua", "sensing"),
}


class TrackingError(RuntimeError):
    pass


def track_current(currents):
    """Equation 1: the mean current of the k enabled tracking cells."""
    currents = list(currents)
    if not currents:
        raise TrackingError("no tracking cell currents to average")
    return sum(currents) / len(currents)


def tolerable_spread(i_typ, i_tail):
    """Equation 2."""
    return i_typ - i_tail


def sense_current(i_track, spread):
    """Equation 4: the least cell current that the timing still senses."""
    return i_track - spread


def sense_current_of_tail(i_tail, i_track, i_typ):
    """Equation 5, equation 4 with the spread of equation 2."""
    return i_tail + (i_track - i_typ)


def noisy_spread(spread, i_track_noise, i_track):
    """Equation 6: the spread scales with the tracking current."""
    return spread * (i_track_noise / i_track)


def noisy_sense_current(i_track_noise, spread, i_track):
    """Equation 7."""
    return i_track_noise * (1 - spread / i_track)


def tenths(value):
    return round(value * 10)


def senses_tail(i_sense, i_tail):
    """A tail bit passes when the least sensed current is at most its own.

    Both are rounded to 0.1 uA first, because Table 1's tie of 59.9 uA
    evaluates to 59.900000000000006 uA in floating point.
    """
    return tenths(i_sense) <= tenths(i_tail)


def table_one_sense(i_typ, i_tail, i_track):
    spread = tolerable_spread(i_typ, i_tail)
    if i_track == i_typ:
        return sense_current(i_track, spread)

    # Table 1's rows with I_TRACK away from I_TYP match equation 4 only with
    # the spread rescaled by equation 6 to that tracking current, taking I_TYP
    # as the design's tracking current. The plain form gives 66.0 uA and
    # 54.0 uA against the printed 64.4 uA and 55.4 uA.
    return sense_current(i_track, noisy_spread(spread, i_track, i_typ))


def table_noise_sense(i_track_noise):
    return noisy_sense_current(i_track_noise, PAPER_SPREAD_UA, PAPER_TRACK_UA)


@dataclass(frozen=True)
class PaperRow:
    case: str
    currents: dict
    printed_sense_ua: float
    printed_pass: bool


def read_paper_table(path, table):
    if table not in TABLE_COLUMNS:
        raise TrackingError(f"the paper has no Table {table}")
    columns = TABLE_COLUMNS[table]
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrackingError(f"cannot read Table {table}: {error}") from None

    lines = [(n, line) for n, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise TrackingError(f"{path} holds no table")
    number, heading = lines[0]
    found = tuple(next(csv.reader([heading])))
    if found != columns:
        raise TrackingError(f"{path} line {number}: columns {', '.join(found)}, not {', '.join(columns)}")

    rows = []
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(columns):
            raise TrackingError(f"{path} line {number}: {len(fields)} fields, not {len(columns)}")
        values = {}
        for name, field in zip(columns[1:-1], fields[1:-1]):
            try:
                value = float(field)
            except ValueError:
                raise TrackingError(f"{path} line {number}: {name} '{field}' is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise TrackingError(f"{path} line {number}: {name} of {field} is not a cell current")
            values[name] = value
        if fields[-1] not in VERDICTS:
            raise TrackingError(f"{path} line {number}: sensing '{fields[-1]}' is neither Pass nor Fail")
        sense = values.pop(columns[-2])
        rows.append(PaperRow(fields[0], values, sense, VERDICTS[fields[-1]]))
    if not rows:
        raise TrackingError(f"{path} holds a heading and no rows")
    return rows


def reproduce(row, table):
    currents = row.currents
    if table == 1:
        sense = table_one_sense(currents["i_typ_ua"], currents["i_tail_ua"], currents["i_track_ua"])
    else:
        if currents["i_track_ua"] != PAPER_TRACK_UA:
            raise TrackingError(f"Table {table} row {row.case}: I_TRACK of {currents['i_track_ua']:g} uA "
                                f"is not Table 1's {PAPER_TRACK_UA:g} uA")
        sense = table_noise_sense(currents["i_track_noise_ua"])
    return sense, senses_tail(sense, currents["i_tail_ua"])


@dataclass(frozen=True)
class Corner:
    name: str
    typical_ua: float
    typical_noise_ua: float
    tracks_ua: dict
    tracks_noise_ua: dict


@dataclass(frozen=True)
class Tail:
    corner: str
    ratio: float
    noise_ratio: float
    cells: int
    samples: int


@dataclass(frozen=True)
class Row:
    corner: str
    k: int
    typical_ua: float
    tail_ua: float
    track_ua: float
    sense_ua: float
    track_noise_ua: float
    tail_noise_ua: float
    sense_noise_ua: float
    static_sense_noise_ua: float
    tail_corner: str

    @property
    def passes(self):
        return senses_tail(self.sense_ua, self.tail_ua)

    @property
    def passes_noise(self):
        return senses_tail(self.sense_noise_ua, self.tail_noise_ua)

    @property
    def margin_noise_ua(self):
        return self.tail_noise_ua - self.sense_noise_ua

    # the share of the split that the timing is set for which the tail bit gets under the rise
    @property
    def share(self):
        return self.tail_noise_ua / self.sense_noise_ua

    @property
    def static_share(self):
        return self.tail_noise_ua / self.static_sense_noise_ua


def corner_names(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrackingError(f"cannot read the corners from {limits}: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise TrackingError(f"{limits} names no corners")
    return names


def run_values(figures, where):
    values = {}
    for figure in figures:
        values.setdefault(figure.name, []).append(figure.value)

    def many(name):
        got = values.get(name, [])
        if len(got) != COLUMNS:
            raise TrackingError(f"{where}: {len(got)} values of {name}, not {COLUMNS}")
        return got

    def one(name):
        got = values.get(name, [])
        if len(got) != 1:
            raise TrackingError(f"{where}: {len(got)} values of {name}, not 1")
        return got[0]

    cells = many("cell_ua")
    cells_noise = many("cell_noise_ua")
    tracks = {k: one(f"track_k{k}_ua") for k in STEPS}
    tracks_noise = {k: one(f"track_k{k}_noise_ua") for k in STEPS}
    for value in cells + cells_noise + list(tracks.values()) + list(tracks_noise.values()):
        if not math.isfinite(value) or value <= 0:
            raise TrackingError(f"{where}: a current of {value:g} uA is not a read")
    return cells, cells_noise, tracks, tracks_noise


def group_runs(figures):
    runs = {}
    for figure in figures:
        runs.setdefault((figure.corner, figure.sample), []).append(figure)
    return runs


def corners_of(runs, names):
    corners = {}
    for name in names:
        if (name, None) not in runs:
            raise TrackingError(f"no nominal cells run at corner {name}")
        cells, cells_noise, tracks, tracks_noise = run_values(runs[(name, None)], name)
        # the dummy bitline carries the sum of equation 1, so its mean is that over k
        corners[name] = Corner(
            name,
            statistics.median(cells),
            statistics.median(cells_noise),
            {k: tracks[k] / k for k in STEPS},
            {k: tracks_noise[k] / k for k in STEPS},
        )
    return corners


def tail_of(runs, corner=SAMPLE_CORNER, samples=SAMPLES):
    quiet = []
    noisy = []
    numbers = sorted(sample for name, sample in runs if name == corner and sample is not None)
    if len(numbers) != samples:
        raise TrackingError(f"{len(numbers)} mismatch samples at {corner}, not {samples}")
    for number in numbers:
        cells, cells_noise, _, _ = run_values(runs[(corner, number)], f"{corner} sample {number}")
        quiet += cells
        noisy += cells_noise
    return Tail(corner, min(quiet) / statistics.median(quiet), min(noisy) / statistics.median(noisy),
                len(quiet), len(numbers))


def rows_of(corner, tail):
    rows = []
    tail_ua = tail.ratio * corner.typical_ua
    tail_noise_ua = tail.noise_ratio * corner.typical_noise_ua
    spread = tolerable_spread(corner.typical_ua, tail_ua)
    for k in STEPS:
        track = corner.tracks_ua[k]
        track_noise = corner.tracks_noise_ua[k]
        rows.append(Row(
            corner.name, k, corner.typical_ua, tail_ua, track,
            table_one_sense(corner.typical_ua, tail_ua, track),
            track_noise, tail_noise_ua,
            noisy_sense_current(track_noise, spread, track),
            # tracking cells that do not see the rise keep their quiet current
            noisy_sense_current(track, spread, track),
            tail.corner,
        ))
    return rows


def worst(rows):
    if not rows:
        raise TrackingError("no rows to choose the worst from")
    return min(rows, key=lambda row: (row.margin_noise_ua, row.k))


# Each corner takes the tail ratios of its own mismatch samples where the
# study ran them, and those of the typical corner elsewhere.
def own_table(figures, names, samples=SAMPLES, study=()):
    runs = group_runs(figures)
    corners = corners_of(runs, names)
    tails = {SAMPLE_CORNER: tail_of(runs, samples=samples)}
    study_runs = group_runs(study)
    for corner in sorted({name for name, sample in study_runs if sample is not None}):
        if corner not in names:
            raise TrackingError(f"the tail study ran corner {corner}, which the limits do not name")
        tails[corner] = tail_of(study_runs, corner, samples)
    rows = [worst(rows_of(corners[name], tails.get(name, tails[SAMPLE_CORNER]))) for name in names]
    return rows, tails


def verdict(passes):
    return "Pass" if passes else "Fail"


def format_table(rows, tails, sources):
    heading = ("Corner", "k", "I_TYP", "I_TAIL", "I_TRACK", "I_SENSE", "Quiet", "I_TRACK-NOISE",
               "I_TAIL-NOISE", "I_SENSE-NOISE", "VSS+", "Share", "Static share")
    lines = [f".. generated by python3 -m aketrack.study.tracking {sources}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    for i, cell in enumerate(heading):
        lines.append(f"   {'* -' if i == 0 else '  -'} {cell}")
    for row in rows:
        corner = row.corner if row.tail_corner == row.corner else f"{row.corner} :sup:`*`"
        cells = (corner, str(row.k), f"{row.typical_ua:.1f}", f"{row.tail_ua:.1f}", f"{row.track_ua:.1f}",
                 f"{row.sense_ua:.1f}", verdict(row.passes), f"{row.track_noise_ua:.1f}",
                 f"{row.tail_noise_ua:.1f}", f"{row.sense_noise_ua:.1f}", verdict(row.passes_noise),
                 f"{row.share:.3f}", f"{row.static_share:.3f}")
        for i, cell in enumerate(cells):
            lines.append(f"   {'* -' if i == 0 else '  -'} {cell}")
    lines.append("")
    for tail in tails.values():
        lines.append(f"At {tail.corner} the least of {tail.cells} cell currents in {tail.samples} mismatch "
                     f"samples is {tail.ratio:.3f} of their median, and {tail.noise_ratio:.3f} with the "
                     f"100 mV rise.")
    lines.append(f"Corners marked :sup:`*` take the tail ratios of {SAMPLE_CORNER}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the tracking arithmetic applied to the cells bench runs")
    parser.add_argument("--runs", default=run_figures.RUNS, help="signoff's folder of cells bench runs")
    parser.add_argument("--limits", default=LIMITS, help="limits file that names the corners")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples expected at tt")
    parser.add_argument("--study", help="folder of the tail study's mismatch runs at further corners")
    parser.add_argument("--output", help="write the table here as reStructuredText")
    args = parser.parse_args(argv)
    try:
        figures = run_figures.read(args.runs)
        study = run_figures.read(args.study) if args.study else []
        rows, tails = own_table(figures, corner_names(args.limits), args.samples, study)
    except (TrackingError, run_figures.FiguresError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print(f"{row.corner:<14} k={row.k} I_TYP {row.typical_ua:.1f} I_TAIL {row.tail_ua:.1f} "
              f"I_TRACK {row.track_ua:.1f} I_SENSE {row.sense_ua:.1f} {verdict(row.passes)} "
              f"I_TRACK-NOISE {row.track_noise_ua:.1f} I_TAIL-NOISE {row.tail_noise_ua:.1f} "
              f"I_SENSE-NOISE {row.sense_noise_ua:.1f} {verdict(row.passes_noise)} "
              f"share {row.share:.3f} static {row.static_share:.3f} tail of {row.tail_corner}")
    for tail in tails.values():
        print(f"tail ratio at {tail.corner} {tail.ratio:.4f}, with the rise {tail.noise_ratio:.4f}, "
              f"from {tail.cells} cells in {tail.samples} samples")
    if args.output:
        sources = f"--runs {args.runs}" + (f" --study {args.study}" if args.study else "")
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(format_table(rows, tails, sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
