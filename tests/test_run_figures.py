import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.benches import cells_bench as bench  # noqa: E402
from aketrack.benches import run_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(folder, name, text):
    path = folder / name
    path.mkdir(parents=True)
    (path / bench.FIGURES_FILE).write_text(text)
    return path


def found(figures, name, corner, sample=None):
    return [figure.value for figure in figures
            if figure.name == name and figure.corner == corner and figure.sample == sample]


# runs and their names

def test_every_value_is_kept_with_its_run(tmp_path):
    run(tmp_path, "tt", "cell_ua = 100.000\ncell_ua = 100.000\ncell_ua = 130.000\nflips = 0\n")
    run(tmp_path, "tt_sample_2", "cell_ua = 90.000\n")
    run(tmp_path, "ss_1v62_125", "cell_ua = 70.000\n")
    figures = run_figures.read(tmp_path)
    assert found(figures, "cell_ua", "tt") == [100.0, 100.0, 130.0]
    assert found(figures, "flips", "tt") == [0.0]
    assert found(figures, "cell_ua", "tt", 2) == [90.0]
    assert found(figures, "cell_ua", "ss_1v62_125") == [70.0]
    assert len(figures) == 6


@pytest.mark.parametrize("name, corner, sample", [
    ("tt", "tt", None),
    ("tt_1v62_m40", "tt_1v62_m40", None),
    ("tt_sample_1", "tt", 1),
    ("ss_1v98_125_sample_40", "ss_1v98_125", 40),
])
def test_run_names(name, corner, sample):
    assert run_figures.run_of(name) == (corner, sample)


@pytest.mark.parametrize("name", ["tt sample 1", "tt_sample_", "tt_sample_x", "tt_sample_0", "sample_3", "TT", ".tt"])
def test_folder_named_neither_way_fails(tmp_path, name):
    run(tmp_path, "tt", "cell_ua = 100.000\n")
    run(tmp_path, name, "cell_ua = 100.000\n")
    with pytest.raises(run_figures.FiguresError, match="named neither"):
        run_figures.read(tmp_path)


def test_samples_come_in_number_order(tmp_path):
    for sample in (10, 2, 1):
        run(tmp_path, f"tt_sample_{sample}", f"cell_ua = {sample}\n")
    assert [figure.sample for figure in run_figures.read(tmp_path)] == [1, 2, 10]


def test_bench_printout_reads_back_whole(tmp_path):
    lines, _ = bench.figures((CASES / "cells_tt_ngspice.txt").read_text())
    run(tmp_path, "tt", bench.format_figures(lines) + "\n")
    figures = run_figures.read(tmp_path)
    assert [(figure.name, figure.value) for figure in figures] == [(name, round(value, 3)) for name, value in lines]
    assert len(found(figures, "cell_ua", "tt")) == bench.COLUMNS


# missing inputs

def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_figures.FiguresError, match="no bench folder"):
        run_figures.read(tmp_path / "cells")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("not a run\n")
    with pytest.raises(run_figures.FiguresError, match="holds no runs"):
        run_figures.read(tmp_path)


def test_run_without_figures_file_fails(tmp_path):
    run(tmp_path, "tt", "cell_ua = 100.000\n")
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text("cell_ua = 100.000\n")
    with pytest.raises(run_figures.FiguresError, match="tt_sample_1 has no figures.txt"):
        run_figures.read(tmp_path)


def test_empty_figures_file_fails(tmp_path):
    run(tmp_path, "tt", "")
    with pytest.raises(run_figures.FiguresError, match="holds no figures"):
        run_figures.read(tmp_path)


# lines and values

@pytest.mark.parametrize("line", ["cell_ua: 100.000", "cell_ua = 100.000 uA", "= 100.000", "cell ua = 100.000",
                                  "cells: row 3 column 2 conducts from BLB at the end of the read"])
def test_unparsed_line_fails(tmp_path, line):
    run(tmp_path, "tt", f"cell_ua = 100.000\n{line}\n")
    with pytest.raises(run_figures.FiguresError, match="line 2: unparsed line"):
        run_figures.read(tmp_path)


def test_garbled_value_fails(tmp_path):
    run(tmp_path, "tt", "cell_ua = 1O0.500\n")
    with pytest.raises(run_figures.FiguresError, match="'1O0.500' is not a number"):
        run_figures.read(tmp_path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    run(tmp_path, "tt", f"cell_ua = {value}\n")
    with pytest.raises(run_figures.FiguresError, match="not a finite number"):
        run_figures.read(tmp_path)
