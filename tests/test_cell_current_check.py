import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack import cell_current_check as check  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, rows, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + "".join(f"{r}\n" for r in rows))
    return path


# median from values.csv

def test_median_of_unequal_currents_in_rising_order(tmp_path):
    path = values_file(tmp_path, [f"cell_current,tt,{v},uA,extracted" for v in (140.0, 144.0, 150.0)])
    assert check.median_current(path) == (144.0, 3, "extracted")


def test_median_of_unequal_currents_in_falling_order(tmp_path):
    path = values_file(tmp_path, [f"cell_current,tt,{v},uA,extracted" for v in (150.0, 144.0, 140.0)])
    assert check.median_current(path)[0] == 144.0


def test_median_of_an_even_count_is_the_mean_of_the_middle_two(tmp_path):
    path = values_file(tmp_path, [f"cell_current,tt,{v},uA,schematic" for v in (146.0, 140.0, 150.0, 142.0)])
    assert check.median_current(path)[0] == 144.0


def test_other_rows_and_corners_are_left_out(tmp_path):
    rows = ["cell_current,tt,144.0,uA,schematic",
            "cell_current,ss_1v62_125,75.0,uA,schematic",
            "cell_current,ttx,10.0,uA,schematic",
            "cell_current_noise,tt,123.0,uA,schematic",
            "cell_flips,tt,0.0,cells,schematic"]
    assert check.median_current(values_file(tmp_path, rows)) == (144.0, 1, "schematic")


def test_samples_of_the_corner_are_read(tmp_path):
    rows = [f"cell_current_mc,tt sample {s},{v},uA,schematic" for s, v in ((1, 130.0), (1, 150.0), (2, 145.0))]
    rows.append("cell_current_mc,ss_1v62_125 sample 1,60.0,uA,schematic")
    assert check.median_current(values_file(tmp_path, rows), row="cell_current_mc")[:2] == (145.0, 3)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read"):
        check.median_current(tmp_path / "values.csv")


def test_values_file_without_the_row_fails(tmp_path):
    path = values_file(tmp_path, ["cell_flips,tt,0.0,cells,schematic"])
    with pytest.raises(check.CheckError, match="no cell_current values at tt"):
        check.median_current(path)


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path, ["cell_current,tt,144.0,uA,schematic", "cell_current,tt,1.4e2uA,uA,schematic"])
    with pytest.raises(check.CheckError, match="line 3"):
        check.median_current(path)


def test_short_line_fails(tmp_path):
    path = values_file(tmp_path, ["cell_current,tt,144.0"])
    with pytest.raises(check.CheckError, match="fields"):
        check.median_current(path)


def test_other_columns_fail(tmp_path):
    path = values_file(tmp_path, ["cell_current,tt,144.0"], header="row,where,value\n")
    with pytest.raises(check.CheckError, match="columns"):
        check.median_current(path)


def test_other_unit_fails(tmp_path):
    path = values_file(tmp_path, ["cell_current,tt,0.000144,A,schematic"])
    with pytest.raises(check.CheckError, match="not uA"):
        check.median_current(path)


def test_mixed_netlists_fail(tmp_path):
    path = values_file(tmp_path, ["cell_current,tt,144.0,uA,schematic", "cell_current,tt,140.0,uA,extracted"])
    with pytest.raises(check.CheckError, match="mixes netlists"):
        check.median_current(path)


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


def test_dc_operating_point_gives_the_plan_figure(tmp_path):
    assert check.dc_current(tmp_path) == pytest.approx(144.0, abs=1.0)


# command line

def test_exit_is_zero_within_tolerance(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "dc_current", lambda folder: 150.0)
    path = values_file(tmp_path, ["cell_current,tt,144.0,uA,schematic"])
    assert check.main(["--values", str(path)]) == 0
    assert "dc_ua = 150.000" in capsys.readouterr().out


def test_exit_is_one_past_tolerance(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "dc_current", lambda folder: 144.0 * 1.21)
    path = values_file(tmp_path, ["cell_current,tt,144.0,uA,schematic"])
    assert check.main(["--values", str(path)]) == 1
    assert "outside 20%" in capsys.readouterr().err


def test_exit_is_one_for_a_missing_values_file(tmp_path, capsys):
    assert check.main(["--values", str(tmp_path / "values.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err
