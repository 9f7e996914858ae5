import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack import cell_stats as stats  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def corner(name, cells=(100.0, 110.0, 120.0), tracking=(400.0, 500.0, 600.0, 800.0)):
    lines = [f"cell_current,{name},{c},uA,extracted" for c in cells]
    lines += [f"cell_current_noise,{name},{0.8 * c},uA,extracted" for c in cells]
    lines += [f"tracking_k{k},{name},{t},uA,extracted" for k, t in zip(stats.STEPS, tracking)]
    return lines


def samples(currents):
    return [f"cell_current_mc,tt sample {i + 1},{c},uA,extracted" for i, c in enumerate(currents)]


def test_corner_figures(tmp_path):
    table = stats.read_values(write(tmp_path, corner("tt")))
    row = stats.per_corner(table, ["tt"])[0]
    assert row["cell_median"] == 110.0
    assert row["cell_least"] == 100.0
    assert row["tracking_per_cell"] == [100.0, 100.0, 100.0, 100.0]
    assert row["ratio_least"] == pytest.approx(100 / 110)


@pytest.mark.parametrize("tracking, least, greatest", [
    ((440.0, 500.0, 600.0, 800.0), 100.0, 110.0),
    ((400.0, 550.0, 600.0, 800.0), 100.0, 110.0),
])
def test_tracking_ratio_picks_least_and_greatest_in_either_order(tmp_path, tracking, least, greatest):
    table = stats.read_values(write(tmp_path, corner("tt", tracking=tracking)))
    row = stats.per_corner(table, ["tt"])[0]
    assert row["ratio_least"] == pytest.approx(least / 110)
    assert row["ratio_greatest"] == pytest.approx(greatest / 110)


def test_mismatch_median_and_sigma(tmp_path):
    table = stats.read_values(write(tmp_path, samples([90.0, 100.0, 110.0])))
    spread = stats.mismatch(table)
    assert spread["median"] == 100.0
    assert spread["sigma"] == pytest.approx(10.0)
    assert spread["least_ratio"] == pytest.approx(0.9)


def test_missing_corner_fails(tmp_path):
    table = stats.read_values(write(tmp_path, corner("tt")))
    with pytest.raises(stats.StatsError, match="no cell_current value at ss_1v62_125"):
        stats.per_corner(table, ["tt", "ss_1v62_125"])


def test_missing_tracking_step_fails(tmp_path):
    lines = [l for l in corner("tt") if not l.startswith("tracking_k6")]
    table = stats.read_values(write(tmp_path, lines))
    with pytest.raises(stats.StatsError, match="no tracking_k6 value at tt"):
        stats.per_corner(table, ["tt"])


def test_missing_samples_fail(tmp_path):
    table = stats.read_values(write(tmp_path, corner("tt")))
    with pytest.raises(stats.StatsError, match="no cell_current_mc samples"):
        stats.mismatch(table)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(stats.StatsError, match="is not a number"):
        stats.read_values(write(tmp_path, ["cell_current,tt,1O0.5,uA,extracted"]))


def test_short_line_fails(tmp_path):
    with pytest.raises(stats.StatsError, match="does not have 5 fields"):
        stats.read_values(write(tmp_path, ["cell_current,tt,100.5"]))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ncell_current,1\n")
    with pytest.raises(stats.StatsError, match="has columns"):
        stats.read_values(path)


def test_missing_files_fail(tmp_path):
    assert stats.main(["--values", str(tmp_path / "none.csv"), "--limits", str(ROOT / "signoff/sram16.limits.toml")]) == 1
    with pytest.raises(stats.StatsError, match="cannot read the corners"):
        stats.corners_of(tmp_path / "none.toml")


def test_corners_come_from_the_limits_file():
    corners = stats.corners_of(ROOT / "signoff" / "sram16.limits.toml")
    assert len(corners) == 21 and corners[0] == "tt"
