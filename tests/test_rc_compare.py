import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.extract import rc_compare as rc  # noqa: E402

CASES = ROOT / "tests" / "cases"
PROBE_LOG = CASES / "rc_probe_tt_k4_ngspice.txt"
LIMITS = ROOT / "signoff" / "sram16.limits.toml"

# measured on core16 by the bitline capacitance script and the cells bench at tt
DBL_FF = 14.59
BL_FF = 14.74
TRACK_K4_UA = 545.5
CELL_UA = 135.2
VDD = 1.8


def synthetic_log(fall_ps=30.0, split_mv=60.0, change=None, extra=""):
    mid = (rc.RISE_PS + rc.RAMP_PS / 2) * 1e-12
    values = {"t_wl": mid, "t_en": mid, "t_dbl": mid + fall_ps * 1e-12}
    for after in rc.SPLIT_PS:
        for c in range(rc.COLUMNS):
            low, high = 1.8 - split_mv * 1e-3, 1.8
            # the bitline on the side that stores 0 falls
            values[f"bl{c}_{after}"], values[f"blb{c}_{after}"] = (high, low) if rc.stored(rc.READ_ROW, c) else (low, high)
    values.update(change or {})
    lines = ["Note: Compatibility modes selected: hs a", extra, "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:e}" if isinstance(value, float) else f"{name:<20}=  {value}"
              for name, value in values.items()]
    lines += ["", "", "Transient analysis time = 2.0", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


# reading the probe

def test_probe_figures_from_a_synthetic_run():
    figures = rc.read_probe(synthetic_log(), "probe")
    assert figures["dbl_fall_ps"] == pytest.approx(30.0)
    assert figures["split_10ps_0_mv"] == pytest.approx(60.0)
    assert figures["split_40ps_15_mv"] == pytest.approx(60.0)
    assert len(figures) == 1 + len(rc.SPLIT_PS) * rc.COLUMNS


def test_split_is_negative_when_the_wrong_bitline_falls():
    column = 4
    bl, blb = ("blb", "bl") if rc.stored(rc.READ_ROW, column) else ("bl", "blb")
    change = {f"{bl}{column}_20": 1.8, f"{blb}{column}_20": 1.75}
    assert rc.read_probe(synthetic_log(change=change), "probe")["split_20ps_4_mv"] == pytest.approx(-50.0)


def test_missing_figure_fails():
    text = "\n".join(l for l in synthetic_log().splitlines() if not l.startswith("t_dbl"))
    with pytest.raises(rc.CompareError, match="1 measurements missing from the ngspice output, first t_dbl"):
        rc.read_probe(text, "probe")


def test_failed_measurement_fails():
    text = synthetic_log(extra="meas tran t_dbl when v(dbl)=0.9 fall=1 failed!")
    with pytest.raises(rc.CompareError, match="failed"):
        rc.read_probe(text, "probe")


def test_ignored_initial_condition_fails():
    text = synthetic_log(extra="Warning: IC on non-existent node xcore.xr3c5_q is ignored")
    with pytest.raises(rc.CompareError, match="non-existent node"):
        rc.read_probe(text, "probe")


def test_garbled_value_fails():
    with pytest.raises(rc.CompareError, match="not a number"):
        rc.read_probe(synthetic_log(change={"bl3_10": "1.7.9"}), "probe")


def test_late_wordline_fails():
    mid = (rc.RISE_PS + rc.RAMP_PS / 2) * 1e-12
    with pytest.raises(rc.CompareError, match="cross half the supply"):
        rc.read_probe(synthetic_log(change={"t_wl": mid + 1e-12}), "probe")


def test_no_measurement_section_fails():
    with pytest.raises(rc.CompareError, match="found 0"):
        rc.read_probe("ngspice-45 done\n", "probe")


# real output of the reduced netlist, against a hand calculation

def test_real_probe_reads_every_figure():
    figures = rc.read_probe(PROBE_LOG.read_text(), "probe")
    assert len(figures) == 1 + len(rc.SPLIT_PS) * rc.COLUMNS


def test_dummy_bitline_falls_as_its_charge_and_current_say():
    figures = rc.read_probe(PROBE_LOG.read_text(), "probe")
    hand_ps = DBL_FF * (VDD / 2) / TRACK_K4_UA * 1e3
    # the enables take half their ramp to reach the threshold, so the fall starts late
    assert 1.0 < figures["dbl_fall_ps"] / hand_ps < 1.5


def test_split_grows_as_the_cell_current_says():
    figures = rc.read_probe(PROBE_LOG.read_text(), "probe")
    hand_mv_per_ps = CELL_UA / BL_FF
    for c in range(rc.COLUMNS):
        if c == 7:
            continue
        rate = (figures[f"split_40ps_{c}_mv"] - figures[f"split_20ps_{c}_mv"]) / 20
        assert 0.8 < rate / hand_mv_per_ps < 1.5


# comparing

def row(rows, name):
    return next(r for r in rows if r[0] == name)


def over(rows):
    return [r[0] for r in rows if r[3] > r[4]]


def test_split_just_past_the_tolerance_fails_and_just_inside_passes():
    rows = rc.compare({"k4_split_10ps_0_mv": 50.0, "k4_split_10ps_1_mv": 50.0},
                      {"k4_split_10ps_0_mv": 52.01, "k4_split_10ps_1_mv": 48.01})
    assert over(rows) == ["k4_split_10ps_0_mv"]


def test_fall_time_just_past_the_tolerance_fails_and_just_inside_passes():
    rows = rc.compare({"k4_dbl_fall_ps": 30.0, "k5_dbl_fall_ps": 25.0},
                      {"k4_dbl_fall_ps": 29.79, "k5_dbl_fall_ps": 25.19})
    assert over(rows) == ["k4_dbl_fall_ps"]


def test_current_just_past_the_tolerance_fails_and_just_inside_passes():
    rows = rc.compare({"cell_ua_0": 100.0, "track_k4_ua_0": 500.0},
                      {"cell_ua_0": 101.01, "track_k4_ua_0": 495.1})
    assert over(rows) == ["cell_ua_0"]
    assert row(rows, "track_k4_ua_0")[3] == pytest.approx(0.0098)


def test_worst_figure_in_either_order():
    small = ("k4_dbl_fall_ps", 30.0, 30.1, 0.1, 0.2, "ps")
    large = ("k4_split_10ps_0_mv", 50.0, 51.5, 1.5, 2.0, "mV")
    assert rc.worst([small, large]) == large
    assert rc.worst([large, small]) == large


def test_figure_in_one_netlist_only_fails():
    with pytest.raises(rc.CompareError, match="k8_dbl_fall_ps"):
        rc.compare({"k4_dbl_fall_ps": 30.0}, {"k4_dbl_fall_ps": 30.0, "k8_dbl_fall_ps": 15.0})


def test_figure_without_a_unit_fails():
    with pytest.raises(rc.CompareError, match="no known unit"):
        rc.compare({"flips": 0.0}, {"flips": 0.0})


def test_no_figures_fail():
    with pytest.raises(rc.CompareError, match="no figures"):
        rc.worst([])


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rc.CompareError, match="missing netlist"):
        rc.simulate(tmp_path / "reference.spice", tmp_path / "reduced.spice", LIMITS, tmp_path, 1)


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(rc.CompareError, match="no corner ff_1v98_m40"):
        rc.corner_settings(limits)


def test_corners_come_from_the_limits():
    settings = rc.corner_settings(LIMITS)
    assert settings["ff_1v98_m40"] == ("ff", 1.98, -40.0)
    assert settings["ss_1v62_125"] == ("ss", 1.62, 125.0)


def test_probe_deck_starts_every_cell_and_sets_the_step():
    text = rc.probe_deck(".lib models tt\n", "core.spice", ["BL[0]", "VDD"], 1.8, 5, 2)
    levels = [word for line in text.splitlines() if line.startswith(".ic ") for word in line.split()[1:]]
    assert len(levels) == rc.COLUMNS * 2 + 1 + rc.ROWS * rc.COLUMNS * 2
    assert "v(xcore.xr3c0_q)=1.8" in levels and "v(xcore.xr3c1_q)=0" in levels
    assert f"tran 2p {rc.STOP_PS}p 0 2p" in text
    assert "ven00 en00 0 pwl" in text and "ven01 en01 0 pwl" in text and "ven02 en02 0 0" in text


# step study

def study(shift_mv, shift_ps):
    base = rc.read_probe(synthetic_log(), "probe")
    moved = rc.read_probe(synthetic_log(fall_ps=30.0 + shift_ps, split_mv=60.0 + shift_mv), "probe")
    return {corner: {1: base, 2: moved, 10: moved} for corner in rc.CORNERS}


def test_read_step_just_inside_the_tolerance_passes():
    table, failed = rc.study_report(study(1.99, 0.19), steps=(10, 2, 1), chosen=2)
    assert failed == []
    assert "| tt | 10 ps | 1.990 mV" in table


def test_read_step_just_past_the_tolerance_fails():
    _, failed = rc.study_report(study(2.01, 0.0), steps=(10, 2, 1), chosen=2)
    assert len(failed) == 3 * len(rc.SPLIT_PS) * rc.COLUMNS
    _, failed = rc.study_report(study(0.0, 0.21), steps=(10, 2, 1), chosen=2)
    assert len(failed) == 3 and "dbl_fall_ps at 2 ps" in failed[0]


def test_coarser_steps_than_the_read_step_are_only_reported():
    _, failed = rc.study_report(study(5.0, 0.5), steps=(10, 2, 1), chosen=1)
    assert failed == []


def test_study_without_the_finest_step_fails():
    found = study(0.0, 0.0)
    del found["ss_1v62_125"][1]
    with pytest.raises(rc.CompareError, match="no run at 1 ps at ss_1v62_125"):
        rc.study_report(found, steps=(10, 2, 1), chosen=2)
