import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack import models  # noqa: E402
from aketrack.benches import cell_current_check as check  # noqa: E402
from aketrack.benches import cells_bench as bench  # noqa: E402


def run(folder, name, lines):
    path = folder / name
    path.mkdir(parents=True)
    (path / bench.FIGURES_FILE).write_text("".join(f"{line}\n" for line in lines))
    return folder


def currents(*values):
    return [f"cell_ua = {v:.3f}" for v in values]


# median of the tt run

def test_median_of_unequal_currents_in_rising_order(tmp_path):
    assert check.median_current(run(tmp_path, "tt", currents(140.0, 144.0, 150.0))) == (144.0, 3)


def test_median_of_unequal_currents_in_falling_order(tmp_path):
    assert check.median_current(run(tmp_path, "tt", currents(150.0, 144.0, 140.0)))[0] == 144.0


def test_median_of_an_even_count_is_the_mean_of_the_middle_two(tmp_path):
    assert check.median_current(run(tmp_path, "tt", currents(146.0, 140.0, 150.0, 142.0)))[0] == 144.0


def test_repeated_current_counts_twice(tmp_path):
    assert check.median_current(run(tmp_path, "tt", currents(100.0, 130.0, 100.0))) == (100.0, 3)


def test_other_figures_corners_and_samples_are_left_out(tmp_path):
    run(tmp_path, "tt", currents(144.0) + ["cell_noise_ua = 123.000", "track_k4_ua = 577.000", "flips = 0"])
    run(tmp_path, "ss_1v62_125", currents(75.0))
    run(tmp_path, "ttx", currents(10.0))
    run(tmp_path, "tt_sample_1", currents(130.0, 150.0))
    assert check.median_current(tmp_path) == (144.0, 1)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no bench folder"):
        check.median_current(tmp_path / "cells")


def test_folder_without_the_tt_run_fails(tmp_path):
    run(tmp_path, "ss_1v62_125", currents(75.0))
    run(tmp_path, "tt_sample_1", currents(144.0))
    with pytest.raises(check.CheckError, match="no cell_ua values of a nominal tt run"):
        check.median_current(tmp_path)


def test_tt_run_without_the_figure_fails(tmp_path):
    run(tmp_path, "tt", ["cell_noise_ua = 123.000", "flips = 0"])
    with pytest.raises(check.CheckError, match="no cell_ua values"):
        check.median_current(tmp_path)


def test_garbled_value_fails(tmp_path):
    run(tmp_path, "tt", currents(144.0) + ["cell_ua = 1.4e2uA"])
    with pytest.raises(check.CheckError, match="line 2: '1.4e2uA' is not a number"):
        check.median_current(tmp_path)


def test_run_without_figures_file_fails(tmp_path):
    run(tmp_path, "tt", currents(144.0))
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(check.CheckError, match="has no figures.txt"):
        check.median_current(tmp_path)


# tolerance

@pytest.mark.parametrize("dc_ua, met", [(119.9, True), (120.1, False), (80.1, True), (79.9, False)])
def test_tolerance_in_both_directions(dc_ua, met):
    assert check.compare(dc_ua, 100.0, 0.2)[1] is met


def test_factor_of_two_fails():
    assert check.compare(288.0, 144.0)[1] is False
    assert check.compare(72.0, 144.0)[1] is False


def test_swapped_sense_fails():
    assert check.compare(-144.0, 144.0)[1] is False


def test_bench_median_that_is_no_read_fails():
    with pytest.raises(check.CheckError, match="not a read"):
        check.compare(144.0, -144.0)


# DC run output

LOG = "Note: Compatibility modes selected: hs a\ncell_ua = 1.443602e+02\nq_v = 1.646808e-01\nqb_v = 1.800000e+00\n"


def test_operating_point_is_read():
    assert check.read_operating_point(LOG) == pytest.approx(144.3602)


def test_cell_in_the_other_state_fails():
    log = LOG.replace("q_v = 1.646808e-01", "q_v = 1.799000e+00").replace("qb_v = 1.800000e+00", "qb_v = 1.0e-03")
    with pytest.raises(check.CheckError, match="does not store 0"):
        check.read_operating_point(log)


def test_missing_current_fails():
    with pytest.raises(check.CheckError, match="lacks cell_ua"):
        check.read_operating_point(LOG.replace("cell_ua = 1.443602e+02\n", ""))


def test_garbled_current_fails():
    with pytest.raises(check.CheckError, match="not a number"):
        check.read_operating_point(LOG.replace("1.443602e+02", "1.44.3e+02"))


def test_repeated_current_fails():
    with pytest.raises(check.CheckError, match="twice"):
        check.read_operating_point(LOG + "cell_ua = 1.0e+02\n")


def test_kit_folder_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(check.CheckError, match="missing"):
        check.dc_current(tmp_path / "run")


def test_deck_loads_the_nominal_tt_model_files():
    header = models.header("tt", "tt", 1.8, 27)
    deck = check.deck(header, check.BITCELL)
    assert header.rstrip("\n") in deck
    assert ".lib" not in deck
    assert [line for line in deck.splitlines() if line.startswith(".temp")] == [".temp 27"]


def test_dc_operating_point_gives_the_plan_figure(tmp_path):
    assert check.dc_current(tmp_path) == pytest.approx(144.0, abs=1.0)


# command line

def test_exit_is_zero_within_tolerance(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "dc_current", lambda folder: 150.0)
    run(tmp_path, "tt", currents(144.0))
    assert check.main(["--runs", str(tmp_path)]) == 0
    assert "dc_ua = 150.000" in capsys.readouterr().out


def test_exit_is_one_past_tolerance(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "dc_current", lambda folder: 144.0 * 1.21)
    run(tmp_path, "tt", currents(144.0))
    assert check.main(["--runs", str(tmp_path)]) == 1
    assert "outside 20%" in capsys.readouterr().err


def test_exit_is_one_for_a_missing_folder(tmp_path, capsys):
    assert check.main(["--runs", str(tmp_path / "cells")]) == 1
    assert "no bench folder" in capsys.readouterr().err
