import re
from dataclasses import dataclass
from pathlib import Path

from aketrack import ngspice
from aketrack.benches.cells_bench import FIGURES_FILE

RUNS = "build/signoff/sram16/spec/cells"

# signoff names a nominal run after its corner and a mismatch sample
# <corner>_sample_<n>, numbered from 1
RUN_NAME = re.compile(r"(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)(?:_sample_(?P<sample>[1-9][0-9]*))?")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class FiguresError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    corner: str
    sample: int | None


def run_of(name):
    match = RUN_NAME.fullmatch(name)
    # a name such as tt_sample_x would otherwise pass as a corner of that name
    if not match or "sample" in match.group("corner").split("_"):
        raise FiguresError(f"run folder '{name}' is named neither <corner> nor <corner>_sample_<n>")
    sample = match.group("sample")
    return match.group("corner"), int(sample) if sample else None


def read_run(path, corner, sample):
    if not path.is_file():
        raise FiguresError(f"run {path.parent} has no {path.name}")
    try:
        text = path.read_text()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error}") from None
    figures = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise FiguresError(f"{path} line {number}: unparsed line '{line.strip()}'")
        name, written = match.groups()
        try:
            value = ngspice.number(written, f"{path} line {number}")
        except ngspice.NgspiceError as error:
            raise FiguresError(str(error)) from None
        figures.append(Figure(name, value, corner, sample))
    if not figures:
        raise FiguresError(f"{path} holds no figures")
    return figures


def read(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise FiguresError(f"no bench folder {folder}")
    runs = []
    for path in folder.iterdir():
        if path.is_dir():
            runs.append((*run_of(path.name), path))
    if not runs:
        raise FiguresError(f"{folder} holds no runs")

    figures = []
    for corner, sample, path in sorted(runs, key=lambda run: (run[0], run[1] or 0)):
        figures += read_run(path / FIGURES_FILE, corner, sample)
    return figures
