import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.extract import rc_compare as rc  # noqa: E402

CASES = ROOT / "tests" / "cases"
PROBE_LOG = CASES / "rc_probe_tt_k4_ngspice.txt"
CYCLE_LOG = CASES / "rc_cycle_tt_k8_ngspice.txt"
SHIELDED_CYCLE_LOG = CASES / "rc_cycle_shielded_tt_k8_ngspice.txt"
LIMITS = ROOT / "signoff" / "sram16.limits.toml"

# measured on core16 by the bitline capacitance script and the cells bench at tt
DBL_FF = 14.51
BL_FF = 14.75
TRACK_K4_UA = 545.5
CELL_UA = 135.2
VDD = 1.8


# the ramp from 0 to VDD of the recorded runs
RAMP = 60


# rusage all, whose fixed part is 3 s of reading, 4.5 s of expansion and the
# 3 s of the operating point outside the 2 s transient
RUSAGE = ["Netlist loading time = 3", "Subckt and Param expansion time = 4.5", "Netlist parsing time = 0.5",
          "Total analysis time (seconds) = 5.0", "Transient analysis time = 2.0"]
FIXED = (3.0, 4.5, 3.0)


def synthetic_log(fall_ps=30.0, split_mv=60.0, change=None, extra="", rows=rc.CYCLE_ROWS[:1], simulated="1.5e-10",
                  rusage=RUSAGE):
    values = {}
    for order, row in enumerate(rows, start=1):
        start = rc.half_time(RAMP) + (rc.CYCLE_READ_PS[order - 1] - rc.RISE_PS) * 1e-12
        values.update({f"t_wl{order}": start, f"t_en{order}": start, f"t_dbl{order}": start + fall_ps * 1e-12})
        for c in range(rc.COLUMNS):
            low, high = 1.8 - split_mv * 1e-3, 1.8
            # the bitline on the side that stores 0 falls
            values[f"bl{c}_{order}"], values[f"blb{c}_{order}"] = (high, low) if rc.stored(row, c) else (low, high)
    values.update(change or {})
    lines = ["Note: Compatibility modes selected: hs a", extra, "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:e}" if isinstance(value, float) else f"{name:<20}=  {value}"
              for name, value in values.items()]
    lines += ["", "", *rusage, f"simulated_to = {simulated}", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def read(text, rows=rc.CYCLE_ROWS[:1]):
    return rc.read_probe(text, "probe", RAMP, rows)


# reading the probe

def test_probe_figures_from_a_synthetic_run():
    figures = read(synthetic_log())
    assert figures["dbl_fall_ps"] == pytest.approx(30.0)
    assert figures["split_0_mv"] == pytest.approx(60.0)
    assert figures["split_15_mv"] == pytest.approx(60.0)
    assert len(figures) == 1 + rc.COLUMNS


def test_cycle_figures_name_each_read():
    figures = read(synthetic_log(rows=rc.CYCLE_ROWS), rc.CYCLE_ROWS)
    assert figures["read2_dbl_fall_ps"] == pytest.approx(30.0)
    assert figures["read1_split_7_mv"] == pytest.approx(60.0)
    assert figures["read2_split_7_mv"] == pytest.approx(60.0)
    assert len(figures) == 2 * (1 + rc.COLUMNS)


def test_split_is_negative_when_the_wrong_bitline_falls():
    column = 4
    bl, blb = ("blb", "bl") if rc.stored(rc.CYCLE_ROWS[0], column) else ("bl", "blb")
    change = {f"{bl}{column}_1": 1.8, f"{blb}{column}_1": 1.75}
    assert read(synthetic_log(change=change))["split_4_mv"] == pytest.approx(-50.0)


def test_the_two_reads_of_the_cycle_hold_complementary_words():
    for c in range(rc.COLUMNS):
        assert rc.stored(rc.CYCLE_ROWS[0], c) != rc.stored(rc.CYCLE_ROWS[1], c)


def test_split_sign_follows_the_row_read_second():
    column = 7
    # in the second read the line that fell in the first is the reference
    bl, blb = ("blb", "bl") if rc.stored(rc.CYCLE_ROWS[0], column) else ("bl", "blb")
    change = {f"{bl}{column}_2": 1.75, f"{blb}{column}_2": 1.8}
    assert read(synthetic_log(rows=rc.CYCLE_ROWS, change=change), rc.CYCLE_ROWS)["read2_split_7_mv"] == pytest.approx(-50.0)


def test_missing_figure_fails():
    text = "\n".join(l for l in synthetic_log().splitlines() if not l.startswith("t_dbl"))
    with pytest.raises(rc.CompareError, match="1 measurements missing from the ngspice output, first t_dbl1"):
        read(text)


def test_failed_measurement_fails():
    text = synthetic_log(extra="meas tran t_dbl1 when v(dbl)=0.9 fall=1 failed!")
    with pytest.raises(rc.CompareError, match="failed"):
        read(text)


def test_ignored_initial_condition_fails():
    text = synthetic_log(extra="Warning: IC on non-existent node xcore.xr3c5_q is ignored")
    with pytest.raises(rc.CompareError, match="non-existent node"):
        read(text)


def test_garbled_value_fails():
    with pytest.raises(rc.CompareError, match="not a number"):
        read(synthetic_log(change={"bl3_1": "1.7.9"}))


def test_late_wordline_fails():
    with pytest.raises(rc.CompareError, match="t_wl1 crosses half the supply"):
        read(synthetic_log(change={"t_wl1": rc.half_time(RAMP) + 1e-12}))


def test_late_enables_fail():
    with pytest.raises(rc.CompareError, match="t_en1 crosses half the supply"):
        read(synthetic_log(change={"t_en1": rc.half_time(RAMP) + 1e-12}))


def test_run_at_another_ramp_fails():
    with pytest.raises(rc.CompareError, match="crosses half the supply"):
        rc.read_probe(synthetic_log(), "probe", 40, rc.CYCLE_ROWS[:1])


def test_no_measurement_section_fails():
    with pytest.raises(rc.CompareError, match="found 0"):
        read("ngspice-45 done\n")


def test_cost_per_nanosecond():
    assert rc.cost(synthetic_log(), "probe") == (2.0, pytest.approx(0.15), FIXED)


def test_cost_of_a_run_to_its_end():
    assert rc.cost(synthetic_log(), "cells", 1.23) == (2.0, 1.23, FIXED)


@pytest.mark.parametrize("line", [line for line in RUSAGE if "parsing" not in line])
def test_cost_without_a_line_of_rusage_fails(line):
    rusage = [other for other in RUSAGE if other != line]
    with pytest.raises(rc.CompareError, match="found 0"):
        rc.cost(synthetic_log(rusage=rusage), "probe")


def test_total_time_shorter_than_the_transient_fails():
    rusage = [line.replace("5.0", "1.99") for line in RUSAGE]
    with pytest.raises(rc.CompareError, match="shorter than the transient"):
        rc.cost(synthetic_log(rusage=rusage), "probe")


def test_cost_without_the_simulated_time_fails():
    text = "\n".join(l for l in synthetic_log().splitlines() if not l.startswith("simulated_to"))
    with pytest.raises(rc.CompareError, match="found 0"):
        rc.cost(text, "probe")


def test_cost_with_a_garbled_simulated_time_fails():
    with pytest.raises(rc.CompareError, match="not a number"):
        rc.cost(synthetic_log(simulated="1.2.3"), "probe")


# real output of the reduced netlist, against a hand calculation

def test_real_probe_reads_every_figure():
    figures = read(PROBE_LOG.read_text())
    assert len(figures) == 1 + rc.COLUMNS


# The tracking current rises as a line from the threshold, taken as 0.45 V,
# to the end of the ramp, and then stays at its cells bench value.
def test_dummy_bitline_falls_as_its_charge_and_current_say():
    figures = read(PROBE_LOG.read_text())
    threshold_ps = RAMP * 0.45 / VDD
    charge_ps = DBL_FF * (VDD / 2) / TRACK_K4_UA * 1e3
    ramp_charge_ps = (RAMP - threshold_ps) / 2
    hand_ps = RAMP + (charge_ps - ramp_charge_ps) - RAMP / 2
    # the rising enables kick the dummy bitline up through their coupling, so the fall comes late
    assert 1.0 < figures["dbl_fall_ps"] / hand_ps < 1.5


# The wordline ramp acts on both lines alike, so at the dummy bitline's half
# fall a data bitline has lost the charge share of its cell current.
def test_split_at_the_half_fall_is_the_current_and_load_ratio():
    figures = read(PROBE_LOG.read_text())
    hand_mv = (CELL_UA / TRACK_K4_UA) * (DBL_FF / BL_FF) * (VDD / 2) * 1e3
    others = sorted(figures[f"split_{c}_mv"] for c in range(rc.COLUMNS) if c != 7)
    # Neighbours that fall together spare part of each other's load, and the
    # enables' kick delays the dummy bitline, so the split runs high.
    assert 1.0 < others[len(others) // 2] / hand_mv < 1.6


# The same read cycle on the core whose clamp strip holds a VDD shield
# between the enable lines and BL[8], at the read step of 3 ps (run AJ).
def test_every_column_reads_right_in_both_reads_of_the_cycle():
    figures = read(SHIELDED_CYCLE_LOG.read_text(), rc.CYCLE_ROWS)
    assert min(figures[f"read{order}_split_{c}_mv"] for order in (1, 2) for c in range(rc.COLUMNS)) > 0


# The enable line EN1[3] ran beside BL[8] with 3.9 fF of coupling before
# the shield. When it rises with k = 8 in a read of cluster 1, it kicks
# BL[8] up while BL[8] is the falling line, and column 8 reads the wrong bit.
def test_cycle_log_reads_column_8_wrong_only_in_the_second_read():
    figures = read(CYCLE_LOG.read_text(), rc.CYCLE_ROWS)
    wrong = [(order, c) for order in (1, 2) for c in range(rc.COLUMNS) if figures[f"read{order}_split_{c}_mv"] <= 0]
    assert wrong == [(2, 8)]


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
        rc.simulate(tmp_path / "reference.spice", tmp_path / "reduced.spice", tmp_path / "rows.spice",
                    tmp_path / "rows_reduced.spice", LIMITS, tmp_path, 1, RAMP)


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
    text = rc.probe_deck(".lib models tt\n", "core.spice", ["BL[0]", "VDD"], 1.8, 5, rc.Step(10, 1), 60)
    levels = [word for line in text.splitlines() if line.startswith(".ic ") for word in line.split()[1:]]
    assert len(levels) == rc.COLUMNS * 2 + 1 + rc.ROWS * rc.COLUMNS * 2
    assert "v(xcore.xr3c0_q)=1.8" in levels and "v(xcore.xr3c1_q)=0" in levels
    assert f"tran 10p {rc.GUARD_PS}p 0 10p" in text and ".options trtol=1" in text
    assert "stop when v(dbl) < 0.81" in text
    assert "vwl3 wl3 0 pwl(0 0 50p 0 110p 1.8)" in text
    assert "ven00 en00 0 pwl" in text and "ven01 en01 0 pwl" in text and "ven02 en02 0 0" in text


def test_cycle_deck_reads_both_clusters_and_precharges_between():
    text = rc.cycle_deck(".lib models tt\n", "core.spice", ["BL[0]", "VDD"], 1.8, 4, rc.Step(5), 60)
    assert "vwl3 wl3 0 pwl(0 0 50p 0 110p 1.8 450p 1.8 510p 0)" in text
    assert "vwl12 wl12 0 pwl(0 0 800p 0 860p 1.8 1200p 1.8 1260p 0)" in text
    assert "ven10 en10 0 pwl(0 0 800p 0" in text and "ven11 en11 0 0" in text
    assert "vpch pch 0 pwl(0 0 520p 0 580p 1.8 720p 1.8 780p 0)" in text
    assert "sdbl dbl vdd pch 0 precharge" in text
    assert "trtol" not in text and f"tran 5p {rc.CYCLE_STOP_PS}p 0 5p" in text


# step study

def study(shift_mv, shift_ps, finest=True):
    base = read(synthetic_log())
    moved = read(synthetic_log(fall_ps=30.0 + shift_ps, split_mv=60.0 + shift_mv))
    far = read(synthetic_log(fall_ps=31.0, split_mv=65.0))
    found, costs = {}, {}
    for corner in rc.CORNERS:
        for probe in ("read", "cycle"):
            for step, figures in ((rc.Step(1), base), (rc.Step(5), moved), (rc.Step(10, 1), moved), (rc.Step(10), far)):
                if step == rc.Step(1) and not finest:
                    continue
                found[(corner, "read-aware", probe, step)] = figures
                costs[(corner, "read-aware", probe, step)] = [(30.0 / step.max_ps, 1.0, FIXED)]
    return found, costs


STUDY = (rc.Step(10), rc.Step(5), rc.Step(1), rc.Step(10, 1))


def test_largest_step_within_the_tolerance_is_chosen():
    table, chosen = rc.study_report(*study(0.99, 0.09), steps=STUDY)
    assert chosen == rc.Step(10, 1)
    assert "| tt | read | 5ps | 0.990 mV" in table


def test_step_just_past_the_split_tolerance_is_not_chosen():
    _, chosen = rc.study_report(*study(1.01, 0.0), steps=STUDY)
    assert chosen is None


def test_step_just_past_the_fall_tolerance_is_not_chosen():
    _, chosen = rc.study_report(*study(0.0, 0.11), steps=STUDY)
    assert chosen is None


def test_the_cheaper_of_two_settings_of_one_step_is_chosen():
    found, costs = study(0.5, 0.05)
    steps = (rc.Step(5), rc.Step(5, 1), rc.Step(1))
    for key in list(found):
        if key[3] == rc.Step(5):
            found[key[:3] + (rc.Step(5, 1),)] = found[key]
            costs[key[:3] + (rc.Step(5, 1),)] = [(9.0, 1.0, FIXED)]
            costs[key] = [(12.0, 1.0, FIXED)]
    assert rc.study_report(found, costs, steps)[1] == rc.Step(5, 1)
    for key in list(costs):
        if key[3] == rc.Step(5, 1):
            costs[key] = [(15.0, 1.0, FIXED)]
    assert rc.study_report(found, costs, steps)[1] == rc.Step(5)


def test_study_without_the_finest_step_fails():
    with pytest.raises(rc.CompareError, match="no read run at 1ps at tt"):
        rc.study_report(*study(0.0, 0.0, finest=False), steps=STUDY)


# column 7 against the others

def neighbours(column_split, median_split):
    found = {}
    for corner in rc.CORNERS:
        figures = {}
        for k, _ in rc.STEPS:
            for c in range(rc.COLUMNS):
                figures[f"k{k}_split_{c}_mv"] = median_split + (c % 3 - 1) * 5.0
            figures[f"k{k}_split_7_mv"] = column_split
        found[(corner, "reference", "read", rc.READ_STEP)] = figures
    return found


def test_column_7_share_of_the_median():
    rows = rc.neighbour_rows(neighbours(95.0, 100.0))
    assert len(rows) == 3 * len(rc.STEPS)
    assert rows[0][3] == pytest.approx(100.0) and rows[0][4] == pytest.approx(-5.0)


def test_negative_column_7_is_kept_negative():
    rows = rc.neighbour_rows(neighbours(-89.0, 160.0))
    assert rows[0][2] == pytest.approx(-89.0) and rows[0][4] < -100


def test_neighbours_without_a_run_fail():
    found = neighbours(95.0, 100.0)
    del found[("ss_1v62_125", "reference", "read", rc.READ_STEP)]
    with pytest.raises(rc.CompareError, match="ss_1v62_125"):
        rc.neighbour_rows(found)


def rise_runs(folder, rises):
    for corner, value in rises.items():
        run = folder / corner
        run.mkdir(parents=True)
        (run / "figures.txt").write_text(f"wl_delay_ps = 300.000\n{rc.RISE_FIGURE} = {value}\n")
    return folder


@pytest.mark.parametrize("rises, corner", [({"tt": "60.000", "ff_1v98_m40": "48.000"}, "ff_1v98_m40"),
                                           ({"tt": "48.000", "ff_1v98_m40": "60.000"}, "tt")])
def test_ramp_is_the_fastest_rise(tmp_path, rises, corner):
    assert rc.driver_ramp(rise_runs(tmp_path, rises)) == (60.0, corner)


def test_missing_rise_runs_fail(tmp_path):
    with pytest.raises(rc.CompareError, match="no bench folder"):
        rc.driver_ramp(tmp_path / "none")


def test_garbled_rise_fails(tmp_path):
    with pytest.raises(rc.CompareError, match="not a number"):
        rc.driver_ramp(rise_runs(tmp_path, {"tt": "fast"}))


def test_runs_without_a_rise_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "figures.txt").write_text("wl_delay_ps = 300.000\n")
    with pytest.raises(rc.CompareError, match="print no wl_rise_ps"):
        rc.driver_ramp(tmp_path)


def test_zero_rise_fails(tmp_path):
    with pytest.raises(rc.CompareError, match="is not a rise"):
        rc.driver_ramp(rise_runs(tmp_path, {"tt": "0.000"}))


# read-aware netlists

def test_read_probe_grounds_the_rows_and_cluster_it_does_not_read():
    names, patterns = rc.quiet_nets("read")
    assert "WL[3]" not in names and "WL[12]" in names
    assert {f"EN1[{g}]" for g in range(4)} <= set(names) and "EN0[0]" not in names
    assert not any(name.startswith("BL") or name == "DBL" for name in names)
    assert len(patterns) == rc.ROWS - 1


def test_read_cycle_keeps_both_rows_and_both_clusters():
    names, patterns = rc.quiet_nets("cycle")
    assert "WL[3]" not in names and "WL[12]" not in names and len(names) == rc.ROWS - 2
    assert len(patterns) == rc.ROWS - 2


# the wordline bench's figures

WORDLINE = {"wl_delay_ps": 517.6, "wl_rise_ps": 73.7, "en_rise_match_pct": 5.0, "en_lead_ps": 12.0,
            "unselected_mv": 72.1}


def moved(**change):
    figures = dict(WORDLINE)
    for name, shift in change.items():
        figures[name] += shift
    return figures


def test_wordline_figures_just_past_each_tolerance_fail_and_just_inside_pass():
    inside = rc.wordline_compare(WORDLINE, moved(wl_delay_ps=0.199, en_lead_ps=-0.199, unselected_mv=1.99))
    assert over(inside) == []
    past = rc.wordline_compare(WORDLINE, moved(wl_delay_ps=0.201, en_lead_ps=-0.201, unselected_mv=2.01))
    assert over(past) == ["en_lead_ps", "unselected_mv", "wl_delay_ps"]


def test_enable_match_is_held_to_the_tolerance_as_a_share_of_the_rise():
    tolerance = 100 * 0.2 / WORDLINE["wl_rise_ps"]
    assert row(rc.wordline_compare(WORDLINE, WORDLINE), "en_rise_match_pct")[4] == pytest.approx(tolerance)
    assert over(rc.wordline_compare(WORDLINE, moved(en_rise_match_pct=0.99 * tolerance))) == []
    assert over(rc.wordline_compare(WORDLINE, moved(en_rise_match_pct=-1.01 * tolerance))) == ["en_rise_match_pct"]


def test_percentage_without_a_tolerance_fails():
    with pytest.raises(rc.CompareError, match="no known unit"):
        rc.compare({"en_rise_match_pct": 5.0}, {"en_rise_match_pct": 5.0})


def test_wordline_run_without_a_rise_fails():
    figures = {name: value for name, value in WORDLINE.items() if name != "wl_rise_ps"}
    with pytest.raises(rc.CompareError, match="no wordline rise"):
        rc.wordline_compare(figures, figures)


def test_wordline_figure_missing_from_one_run_fails():
    other = {name: value for name, value in WORDLINE.items() if name != "unselected_mv"}
    with pytest.raises(rc.CompareError, match="unselected_mv"):
        rc.wordline_compare(WORDLINE, other)


@pytest.mark.parametrize("first, second", [({"unselected_mv": 1.5}, {"wl_delay_ps": 0.19}),
                                           ({"wl_delay_ps": 0.19}, {"unselected_mv": 1.5})])
def test_worst_wordline_figure_in_either_order(first, second):
    rows = rc.wordline_compare(WORDLINE, moved(**first, **second))
    assert rc.worst(rows)[0] == "wl_delay_ps"
    assert rc.worst(rows[::-1])[0] == "wl_delay_ps"


# the whole report

def all_runs(change=None):
    one = rc.read_probe(synthetic_log(), "probe", RAMP)
    read = {f"k{k}_{name}": value for k, _ in rc.STEPS for name, value in one.items()}
    found = {}
    for corner in rc.CORNERS:
        for kind in ("reference", "read-aware"):
            found[(corner, kind, "read", rc.READ_STEP)] = dict(read)
            found[(corner, kind, "cells", rc.CELLS_STEP)] = {"cell_ua_0": 140.0, "track_k4_ua_0": 545.0}
            found[(corner, kind, "wordline", rc.WORDLINE_STEP)] = dict(WORDLINE)
        found[(corner, "read-aware", "read", rc.FINE_STEP)] = dict(read)
    for key, figures in (change or {}).items():
        found[key].update(figures)
    return found


def test_report_of_equal_runs_passes():
    table, failed = rc.report(all_runs())
    assert failed == []
    assert "| ss_1v62_125 | core16_rows netlists at 3ps | unselected line | 1 | unselected_mv |" in table


def test_report_fails_on_the_wordline_bench_just_past_its_tolerance():
    key = ("ff_1v98_m40", "read-aware", "wordline", rc.WORDLINE_STEP)
    _, failed = rc.report(all_runs({key: {"wl_rise_ps": WORDLINE["wl_rise_ps"] - 0.201}}))
    assert failed == ["ff_1v98_m40 wl_rise_ps: 73.7 on signoff's netlist of core16_rows against 73.5 on the "
                      "read-aware one"]


def test_report_fails_on_the_step_just_past_its_tolerance():
    key = ("tt", "read-aware", "read", rc.READ_STEP)
    _, failed = rc.report(all_runs({key: {"k6_split_9_mv": 60.0 + 1.01}}))
    assert failed == ["tt k6_split_9_mv: 60 at 1 ps against 61.01 at 5ps"]


@pytest.mark.parametrize("probe, step", [("wordline", rc.WORDLINE_STEP), ("cells", rc.CELLS_STEP),
                                         ("read", rc.FINE_STEP)])
def test_report_without_a_run_fails(probe, step):
    found = all_runs()
    del found[("ss_1v62_125", "read-aware", probe, step)]
    with pytest.raises(rc.CompareError, match=f"no {probe} run of the read-aware netlist at {step.name} at ss_1v62_125"):
        rc.report(found)


def test_cost_table_gives_the_fixed_part_apart():
    costs = {("tt", "read-aware", "read", rc.READ_STEP): [(2.0, 0.1, FIXED), (4.0, 0.1, (5.0, 4.5, 1.0))]}
    table = rc.cost_table(costs)
    assert "| tt | read-aware | read | 5ps | 2 | 30.0 s | 0.100 ns | 10.5 s: 4.0 s, 4.5 s, 2.0 s |" in table


def test_each_read_run_alone_holds_its_match_to_its_own_rise():
    first = {f"row0_code0_{name}": value for name, value in WORDLINE.items()}
    second = {f"row15_code3_{name}": value for name, value in moved(wl_rise_ps=26.3).items()}
    reference = {**first, **second}
    rows = rc.wordline_compare(reference, reference)
    assert row(rows, "row0_code0_en_rise_match_pct")[4] == pytest.approx(100 * 0.2 / 73.7)
    assert row(rows, "row15_code3_en_rise_match_pct")[4] == pytest.approx(100 * 0.2 / 100.0)
    other = dict(reference, row15_code3_en_rise_match_pct=5.0 + 0.201)
    assert over(rc.wordline_compare(reference, other)) == ["row15_code3_en_rise_match_pct"]


def test_match_without_its_read_in_the_other_run_fails():
    reference = {f"row0_code0_{name}": value for name, value in WORDLINE.items()}
    other = {name: value for name, value in reference.items() if name != "row0_code0_en_rise_match_pct"}
    with pytest.raises(rc.CompareError, match="row0_code0_en_rise_match_pct"):
        rc.wordline_compare(reference, other)
    with pytest.raises(rc.CompareError, match="row0_code0_en_rise_match_pct"):
        rc.wordline_compare(other, reference)


def test_wordline_jobs_run_each_read_alone_or_both_together():
    apart = rc.wordline_jobs("tt", "reference", Path("rows.spice"), RAMP)
    assert [job.read for job in apart] == list(rc.wordline_bench.READS)
    assert [str(job.folder) for job in apart] == ["tt/reference/3ps/wordline_row0_code0",
                                                 "tt/reference/3ps/wordline_row15_code3"]
    whole = rc.wordline_jobs("tt", "reference", Path("rows.spice"), RAMP, whole=True)
    assert len(whole) == 1 and whole[0].read is None and str(whole[0].folder) == "tt/reference/3ps/wordline"


# the wordline bench at the read step against 1 ps

def wordline_step_runs(change=None):
    found = {}
    for corner in rc.CORNERS:
        for step in (rc.READ_STEP, rc.FINE_STEP):
            found[(corner, "read-aware", "wordline", step)] = dict(WORDLINE)
    for key, figures in (change or {}).items():
        found[key].update(figures)
    return found


def test_wordline_step_of_equal_runs_passes():
    table, failed = rc.wordline_step_report(wordline_step_runs())
    assert failed == []
    assert f"| tt | core16_rows read-aware, {rc.READ_STEP.name} against 1 ps | wordline and enable timing | 3 |" in table


def test_wordline_step_just_past_each_step_tolerance_fails_and_just_inside_passes():
    key = ("ss_1v62_125", "read-aware", "wordline", rc.READ_STEP)
    inside = {"wl_delay_ps": WORDLINE["wl_delay_ps"] + 0.099, "unselected_mv": WORDLINE["unselected_mv"] - 0.99}
    assert rc.wordline_step_report(wordline_step_runs({key: inside}))[1] == []
    past = {"wl_delay_ps": WORDLINE["wl_delay_ps"] + 0.101, "unselected_mv": WORDLINE["unselected_mv"] - 1.01}
    _, failed = rc.wordline_step_report(wordline_step_runs({key: past}))
    assert [line.split(":")[0] for line in failed] == ["ss_1v62_125 unselected_mv", "ss_1v62_125 wl_delay_ps"]


def test_wordline_step_holds_the_match_to_the_step_share_of_the_rise():
    tolerance = 100 * rc.STEP_PS / WORDLINE["wl_rise_ps"]
    key = ("tt", "read-aware", "wordline", rc.READ_STEP)
    inside = {"en_rise_match_pct": WORDLINE["en_rise_match_pct"] + 0.99 * tolerance}
    assert rc.wordline_step_report(wordline_step_runs({key: inside}))[1] == []
    past = {"en_rise_match_pct": WORDLINE["en_rise_match_pct"] - 1.01 * tolerance}
    assert len(rc.wordline_step_report(wordline_step_runs({key: past}))[1]) == 1


@pytest.mark.parametrize("step", [rc.READ_STEP, rc.FINE_STEP])
def test_wordline_step_without_a_run_fails(step):
    found = wordline_step_runs()
    del found[("ff_1v98_m40", "read-aware", "wordline", step)]
    with pytest.raises(rc.CompareError, match=f"no wordline run of the read-aware netlist at {step.name} at ff_1v98_m40"):
        rc.wordline_step_report(found)


def test_wordline_step_jobs_run_each_read_at_the_step_and_at_1_ps(tmp_path, monkeypatch):
    monkeypatch.setattr(rc, "read_aware_netlists", lambda *args, **kwargs: {"wordline": Path("aware.spice")})
    monkeypatch.setattr(rc, "execute", lambda jobs, *args: jobs)
    rows = tmp_path / "rows.spice"
    rows.write_text("")
    jobs = rc.wordline_step_study(rows, LIMITS, tmp_path, 1, RAMP, rc.Step(5))
    assert sorted({(job.corner, job.step.max_ps) for job in jobs}) == sorted(
        (corner, ps) for corner in rc.CORNERS for ps in (1, 5))
    assert len(jobs) == 2 * len(rc.CORNERS) * len(rc.wordline_bench.READS)


def test_wordline_step_without_the_netlist_fails(tmp_path):
    with pytest.raises(rc.CompareError, match="missing netlist"):
        rc.wordline_step_study(tmp_path / "rows.spice", LIMITS, tmp_path, 1, RAMP)


def test_wordline_step_given_on_the_command_line_is_judged(monkeypatch, capsys):
    judged = []
    monkeypatch.setattr(rc, "driver_ramp", lambda folder: (RAMP, "ff_1v98_m40"))
    monkeypatch.setattr(rc, "wordline_step_study", lambda *args: judged.append(args[5]) or (wordline_step_runs(), {}))
    monkeypatch.setattr(rc, "wordline_step_report", lambda found, step: ("table", []))
    assert rc.main(["--wordline-step", "3"]) == 0
    assert rc.main(["--wordline-step"]) == 0
    assert judged == [rc.Step(3), rc.READ_STEP]


@pytest.mark.parametrize("ps", ["1", "0", "-5"])
def test_wordline_step_not_above_1_ps_fails(ps):
    with pytest.raises(SystemExit) as raised:
        rc.main(["--wordline-step", ps])
    assert raised.value.code == 2
