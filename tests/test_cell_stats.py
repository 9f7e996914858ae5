import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.study import cell_stats as stats  # noqa: E402
from aketrack.benches import cells_bench as bench  # noqa: E402


def run(folder, name, lines):
    path = folder / name
    path.mkdir(parents=True)
    (path / bench.FIGURES_FILE).write_text("".join(f"{name} = {value:.3f}\n" for name, value in lines))


def corner(folder, name, cells=(100.0, 110.0, 120.0), tracking=(400.0, 500.0, 600.0, 800.0)):
    lines = [("cell_ua", c) for c in cells]
    lines += [(f"track_k{k}_ua", t) for k, t in zip(stats.STEPS, tracking)]
    lines += [("cell_noise_ua", 0.8 * c) for c in cells]
    run(folder, name, lines)


def samples(folder, currents, corner="tt"):
    for number, cells in enumerate(currents, start=1):
        run(folder, f"{corner}_sample_{number}", [("cell_ua", c) for c in cells])


# corners

def test_corner_figures(tmp_path):
    corner(tmp_path, "tt")
    row = stats.per_corner(stats.read_runs(tmp_path), ["tt"])[0]
    assert row["cell_median"] == 110.0
    assert row["cell_least"] == 100.0
    assert row["cell_noise_median"] == pytest.approx(88.0)
    assert row["tracking_per_cell"] == [100.0, 100.0, 100.0, 100.0]
    assert row["ratio_least"] == pytest.approx(100 / 110)


@pytest.mark.parametrize("cells", [(100.0, 110.0, 125.0), (125.0, 110.0, 100.0), (110.0, 125.0, 100.0)])
def test_cell_median_and_least_in_any_order(tmp_path, cells):
    corner(tmp_path, "tt", cells=cells)
    row = stats.per_corner(stats.read_runs(tmp_path), ["tt"])[0]
    assert row["cell_median"] == 110.0
    assert row["cell_least"] == 100.0
    assert row["cell_noise_median"] == pytest.approx(88.0)


def test_repeated_cell_current_counts_twice(tmp_path):
    corner(tmp_path, "tt", cells=(100.0, 130.0, 100.0))
    row = stats.per_corner(stats.read_runs(tmp_path), ["tt"])[0]
    assert row["cell_median"] == 100.0
    assert row["ratio_least"] == pytest.approx(1.0)


@pytest.mark.parametrize("tracking, least, greatest", [
    ((440.0, 500.0, 600.0, 800.0), 100.0, 110.0),
    ((400.0, 550.0, 600.0, 800.0), 100.0, 110.0),
])
def test_tracking_ratio_picks_least_and_greatest_in_either_order(tmp_path, tracking, least, greatest):
    corner(tmp_path, "tt", tracking=tracking)
    row = stats.per_corner(stats.read_runs(tmp_path), ["tt"])[0]
    assert row["ratio_least"] == pytest.approx(least / 110)
    assert row["ratio_greatest"] == pytest.approx(greatest / 110)


def test_samples_are_left_out_of_the_corner(tmp_path):
    corner(tmp_path, "tt")
    samples(tmp_path, [[10.0, 10.0, 10.0]])
    row = stats.per_corner(stats.read_runs(tmp_path), ["tt"])[0]
    assert row["cell_median"] == 110.0
    assert row["cell_least"] == 100.0


def test_missing_corner_fails(tmp_path):
    corner(tmp_path, "tt")
    with pytest.raises(stats.StatsError, match="no cell_ua value in the ss_1v62_125 run"):
        stats.per_corner(stats.read_runs(tmp_path), ["tt", "ss_1v62_125"])


def test_missing_tracking_step_fails(tmp_path):
    run(tmp_path, "tt", [("cell_ua", 100.0), ("cell_noise_ua", 80.0)]
        + [(f"track_k{k}_ua", 100.0 * k) for k in stats.STEPS if k != 6])
    with pytest.raises(stats.StatsError, match="no track_k6_ua value in the tt run"):
        stats.per_corner(stats.read_runs(tmp_path), ["tt"])


def test_tracking_step_printed_twice_fails(tmp_path):
    run(tmp_path, "tt", [("cell_ua", 100.0), ("cell_noise_ua", 80.0), ("track_k4_ua", 400.0)]
        + [(f"track_k{k}_ua", 100.0 * k) for k in stats.STEPS])
    with pytest.raises(stats.StatsError, match="printed track_k4_ua 2 times"):
        stats.per_corner(stats.read_runs(tmp_path), ["tt"])


# mismatch

@pytest.mark.parametrize("currents", [[[90.0], [100.0], [110.0]], [[110.0], [100.0], [90.0]], [[100.0, 110.0, 90.0]]])
def test_mismatch_median_and_sigma_in_any_order(tmp_path, currents):
    samples(tmp_path, currents)
    spread = stats.mismatch(stats.read_runs(tmp_path))
    assert spread["median"] == 100.0
    assert spread["sigma"] == pytest.approx(10.0)
    assert spread["least"] == 90.0
    assert spread["least_ratio"] == pytest.approx(0.9)
    assert (spread["samples"], spread["cells"]) == (len(currents), 3)


def test_repeated_sample_current_counts_twice(tmp_path):
    samples(tmp_path, [[100.0, 100.0], [130.0]])
    spread = stats.mismatch(stats.read_runs(tmp_path))
    assert spread["median"] == 100.0
    assert spread["cells"] == 3


def test_equal_currents_of_two_samples_both_count(tmp_path):
    samples(tmp_path, [[100.0], [100.0], [130.0]])
    assert stats.mismatch(stats.read_runs(tmp_path))["median"] == 100.0


def test_nominal_run_and_other_corners_are_left_out_of_mismatch(tmp_path):
    corner(tmp_path, "tt", cells=(10.0, 10.0, 10.0))
    samples(tmp_path, [[10.0], [10.0]], corner="ss_1v62_125")
    samples(tmp_path, [[90.0], [100.0], [110.0]])
    spread = stats.mismatch(stats.read_runs(tmp_path))
    assert (spread["samples"], spread["cells"], spread["median"]) == (3, 3, 100.0)


def test_missing_samples_fail(tmp_path):
    corner(tmp_path, "tt")
    with pytest.raises(stats.StatsError, match="no mismatch samples at tt"):
        stats.mismatch(stats.read_runs(tmp_path))


def test_sample_without_cell_currents_fails(tmp_path):
    samples(tmp_path, [[90.0], [100.0]])
    run(tmp_path, "tt_sample_3", [("flips", 0)])
    with pytest.raises(stats.StatsError, match="no cell_ua value in the tt sample 3 run"):
        stats.mismatch(stats.read_runs(tmp_path))


def test_one_current_gives_no_sigma(tmp_path):
    samples(tmp_path, [[100.0]])
    with pytest.raises(stats.StatsError, match="no sigma"):
        stats.mismatch(stats.read_runs(tmp_path))


# inputs

def test_garbled_value_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / bench.FIGURES_FILE).write_text("cell_ua = 1O0.500\n")
    with pytest.raises(stats.StatsError, match="is not a number"):
        stats.read_runs(tmp_path)


def test_missing_inputs_fail(tmp_path, capsys):
    limits = str(ROOT / "signoff" / "sram16.limits.toml")
    assert stats.main(["--runs", str(tmp_path / "cells"), "--limits", limits]) == 1
    assert "no bench folder" in capsys.readouterr().err
    with pytest.raises(stats.StatsError, match="cannot read the corners"):
        stats.corners_of(tmp_path / "none.toml")


def test_corners_come_from_the_limits_file():
    corners = stats.corners_of(ROOT / "signoff" / "sram16.limits.toml")
    assert len(corners) == 21 and corners[0] == "tt"


def test_report_of_a_whole_folder(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_1v62_125"\n')
    runs = tmp_path / "cells"
    corner(runs, "tt")
    corner(runs, "ss_1v62_125", cells=(70.0, 75.0, 80.0))
    samples(runs, [[90.0, 100.0], [110.0, 100.0]])
    assert stats.main(["--runs", str(runs), "--limits", str(limits)]) == 0
    out = capsys.readouterr().out
    assert "| tt | 110.0 | 100.0 | 88.0 | 100.0, 100.0, 100.0, 100.0 | 0.909 to 0.909 |" in out
    assert "| ss_1v62_125 | 75.0 | 70.0 | 60.0 |" in out
    assert "tt mismatch: 2 samples, 4 cell currents, median 100.0 uA" in out
