import re
from pathlib import Path

import pytest

from aketrack.benches import wordline_bench
from aketrack.extract import rc_compare
from aketrack.study import rows_read as study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
RUN = study.Run("tt", 0)


# Every read's enable line crosses half the supply 300 ps after its start,
# the dummy bitline 40 ps later, and every column holds split_mv.
def values(split_mv=50.0):
    found = {}
    for order, (row, start) in enumerate(zip(study.READ_ROWS, study.read_starts()), start=1):
        start *= 1e-12
        found.update({f"t_wlen{order}": start + 20e-12, f"t_en{order}": start + 300e-12,
                      f"t_dbl{order}": start + 340e-12, f"wl{order}": 0.01})
        if order > 1:
            found.update({f"rest_wl{order}": 0.001, f"rest_en{order}": 0.001})
        for c in range(study.COLUMNS):
            low, high = VDD - split_mv * 1e-3, VDD
            # the line on the side that stores 0 falls
            found[f"bl{c}_{order}"], found[f"blb{c}_{order}"] = (high, low) if study.stored(row, c) else (low, high)
    return found


def synthetic_log(change=None, drop=None, extra="", seconds="400.0", simulated="5.79e-09"):
    found = values()
    found.update(change or {})
    lines = ["Note: Compatibility modes selected: hs a", extra, "  Measurements for Transient Analysis", ""]
    for name, value in found.items():
        if name != drop:
            lines.append(f"{name:<20}=  {value:e}" if isinstance(value, float) else f"{name:<20}=  {value}")
    lines += ["", "", f"Transient analysis time = {seconds}", f"simulated_to = {simulated}", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def judge(text):
    return study.judge(text, RUN, VDD)


# the bitline levels that give one column of one read the split mv
def split_change(order, column, mv):
    row = study.READ_ROWS[order - 1]
    falling, reference = ("blb", "bl") if study.stored(row, column) else ("bl", "blb")
    return {f"{falling}{column}_{order}": VDD - max(mv, 0) * 1e-3, f"{reference}{column}_{order}": VDD + min(mv, 0) * 1e-3}


# reading a run

def test_figures_of_an_even_run():
    result = judge(synthetic_log())
    assert [read.row for read in result.reads] == list(study.READ_ROWS)
    first = result.reads[0]
    assert first.dbl_fall_ps == pytest.approx(40.0)
    assert first.wlen_to_dbl_ps == pytest.approx(320.0)
    assert first.wordline_share == pytest.approx(0.01 / VDD)
    assert first.splits == pytest.approx((50.0,) * study.COLUMNS)
    assert result.cost == pytest.approx(400.0 / 5.79)


# rows 0 and 7 hold 0 and 1 in column 4, rows 8 and 15 in column 10
@pytest.mark.parametrize("row, column", [(0, 4), (7, 4), (8, 10), (15, 10)])
def test_split_is_positive_when_the_line_on_the_zero_side_falls(row, column):
    order = study.READ_ROWS.index(row) + 1
    falling, reference = ("blb", "bl") if study.stored(row, column) else ("bl", "blb")
    change = {f"{falling}{column}_{order}": 1.70, f"{reference}{column}_{order}": 1.79}
    assert judge(synthetic_log(change)).reads[order - 1].splits[column] == pytest.approx(90.0)


@pytest.mark.parametrize("row, column", [(0, 4), (7, 4), (8, 10), (15, 10)])
def test_split_is_negative_when_the_line_on_the_one_side_falls(row, column):
    order = study.READ_ROWS.index(row) + 1
    falling, reference = ("blb", "bl") if study.stored(row, column) else ("bl", "blb")
    change = {f"{falling}{column}_{order}": 1.79, f"{reference}{column}_{order}": 1.70}
    assert judge(synthetic_log(change)).reads[order - 1].splits[column] == pytest.approx(-90.0)


def test_the_rows_read_in_a_cluster_hold_complementary_words():
    for first, second in ((0, 7), (8, 15)):
        assert all(study.stored(first, c) != study.stored(second, c) for c in range(study.COLUMNS))
    assert study.stored(0, 0) == 0 and study.stored(0, 1) == 1


def test_split_signs_follow_the_stored_bit():
    assert study.split_mv(0, 0, 1.75, 1.80) == pytest.approx(50.0)
    assert study.split_mv(0, 1, 1.75, 1.80) == pytest.approx(-50.0)
    assert study.split_mv(0, 1, 1.80, 1.75) == pytest.approx(50.0)


# the smallest split

@pytest.mark.parametrize("splits, expected", [((30.0, 20.0, 40.0), (20.0, 1)), ((20.0, 30.0, 40.0), (20.0, 0)),
                                              ((40.0, 30.0, -0.1), (-0.1, 2))])
def test_smallest_split_in_either_order(splits, expected):
    assert study.smallest(splits) == expected


@pytest.mark.parametrize("first, second", [(-2.0, 1.0), (1.0, -2.0)])
def test_smallest_split_of_each_read_in_either_order(first, second):
    change = split_change(3, 5, first) | split_change(3, 12, second) | split_change(2, 0, 0.5)
    reads = judge(synthetic_log(change)).reads
    assert reads[2].smallest == (pytest.approx(-2.0), 5 if first < second else 12)
    assert reads[1].smallest == (pytest.approx(0.5), 0)
    assert reads[0].smallest == (pytest.approx(50.0), 0)


def test_equal_splits_take_the_lower_column():
    assert study.smallest((10.0, 10.0)) == (10.0, 0)


def test_no_columns_fail():
    with pytest.raises(study.StudyError, match="no columns"):
        study.smallest(())


# a read that is not a read

def test_dummy_bitline_that_never_falls_fails():
    text = synthetic_log(drop="t_dbl4", extra="meas tran t_dbl4 when v(dbl)=0.9 fall=1 td=5420p failed!")
    with pytest.raises(study.StudyError, match="failed"):
        judge(text)


def test_dummy_bitline_that_falls_before_its_enables_fails():
    with pytest.raises(study.StudyError, match="read 2 of row 7 the dummy bitline crosses half the supply -1.0 ps"):
        judge(synthetic_log({"t_dbl2": values()["t_en2"] - 1e-12}))


@pytest.mark.parametrize("name, what", [("rest_wl3", "wordline"), ("rest_en4", "enable line")])
def test_read_after_a_line_left_high_fails(name, what):
    with pytest.raises(study.StudyError, match=f"does not start precharged, the previous read's {what}"):
        judge(synthetic_log({name: study.REST_SHARE * VDD + 0.001}))


def test_line_just_under_the_rest_limit_passes():
    judge(synthetic_log({"rest_wl2": study.REST_SHARE * VDD - 0.001}))


# ngspice output

def test_missing_measurement_fails():
    with pytest.raises(study.StudyError, match="1 measurements missing.*blb15_4"):
        judge(synthetic_log(drop="blb15_4"))


def test_garbled_measurement_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        judge(synthetic_log({"bl3_2": "1.7.9"}))


def test_nan_measurement_fails():
    with pytest.raises(study.StudyError, match="finite"):
        judge(synthetic_log({"t_en1": "nan"}))


def test_no_measurement_section_fails():
    with pytest.raises(study.StudyError, match="found 0"):
        judge("ngspice-45 done\n")


def test_ignored_initial_condition_fails():
    with pytest.raises(study.StudyError, match="non-existent node"):
        judge(synthetic_log(extra="Warning: IC on non-existent node xblock.xcore_xr3c5_q, ignored"))


def test_timestep_too_small_fails():
    with pytest.raises(study.StudyError, match="Timestep too small"):
        judge(synthetic_log(extra="doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"))


def test_missing_run_time_fails():
    with pytest.raises(study.StudyError, match="Transient analysis time"):
        judge(synthetic_log().replace("Transient analysis time = 400.0\n", ""))


def test_garbled_simulated_time_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        judge(synthetic_log(simulated="5.7.9"))


def test_recorded_tt_run_gives_every_read():
    result = judge((CASES / "rows_read_tt_code0_ngspice.txt").read_text())
    assert [read.row for read in result.reads] == list(study.READ_ROWS)
    assert result.simulated_ns == pytest.approx(5.79, abs=0.01)
    # the enables lead the wordline so far that it has not begun to rise when the dummy bitline is half down
    assert all(read.wordline_share < 0.05 for read in result.reads)
    assert all(30 < read.dbl_fall_ps < 70 for read in result.reads)


@pytest.mark.xfail(reason="finding S1: the enables lead the wordline by about 220 ps at tt, so the dummy bitline "
                          "is half down before the accessed wordline begins to rise", strict=True,
                   raises=AssertionError)
def test_every_column_of_the_recorded_tt_run_reads_right():
    result = judge((CASES / "rows_read_tt_code0_ngspice.txt").read_text())
    assert min(read.smallest[0] for read in result.reads) > 0


# the deck

class Probes:
    def __init__(self):
        lines = [f"WL[{r}]" for r in range(study.ROWS)]
        lines += [wordline_bench.enable_name(k, g) for k in range(2) for g in range(4)]
        self.far = {line: f"{line.lower()}__far" for line in lines}


def make_deck(code=0, step=3):
    ports = wordline_bench.core_netlist.rows_ports(study.COLUMNS) + ["VSSC0", "VSSC1"]
    return study.deck("h.spice", "n.spice", ports, Probes(), VDD, code, rc_compare.Step(step))


def test_deck_saves_only_the_measured_nets():
    text = make_deck()
    saved = set(next(l for l in text.splitlines() if l.startswith(".save")).split()[1:])
    probed = set()
    for line in text.splitlines():
        if line.startswith(".meas"):
            probed |= {f"v({n})" for n in re.findall(r"v\(([^)]+)\)", line)}
    assert saved == probed


def test_deck_measures_every_name_the_reader_expects():
    text = make_deck()
    measured = [l.split()[2] for l in text.splitlines() if l.startswith(".meas")]
    assert measured == study.names()


@pytest.mark.parametrize("step", [3, 5])
def test_deck_ends_at_the_last_half_fall(step):
    lines = make_deck(step=step).splitlines()
    assert f"stop when time > {study.read_starts()[-1]}p when v(dbl) < {rc_compare.STOP_SHARE * VDD:g}" in lines
    assert f"tran {step}p {study.guard_ps()}p 0 {step}p" in lines


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_deck_holds_the_code(code):
    lines = make_deck(code).splitlines()
    assert f"vtrim0 trim0 0 {VDD * (code & 1):g}" in lines
    assert f"vtrim1 trim1 0 {VDD * (code >> 1 & 1):g}" in lines


def test_address_changes_while_the_wordline_enable_is_low():
    starts = study.read_starts()
    for start, after in zip(starts, starts[1:]):
        change = after - study.ADDRESS_PS
        assert start + study.PULSE_PS + study.RAMP_PS < change < change + study.RAMP_PS < after


def level_at(wave, ps):
    numbers = [float(w.rstrip("p")) for w in wave[len("pwl("):-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= ps <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (ps - t0) / (t1 - t0)
    return points[-1][1]


def test_precharge_is_open_from_each_read_until_its_wordline_enable_falls():
    control = study.precharge(VDD)
    for start in study.read_starts():
        for ps in range(start - study.RAMP_PS, start + study.PULSE_PS + study.RAMP_PS + 1, 10):
            assert level_at(control, ps) == 0.0, ps


def test_precharge_closes_between_reads():
    starts = study.read_starts()
    for start, after in zip(starts, starts[1:]):
        assert level_at(study.precharge(VDD), (start + study.PULSE_PS + after) / 2) == VDD


def test_deck_sets_every_storage_node_and_bitline():
    text = make_deck()
    conditions = " ".join(l for l in text.splitlines() if l.startswith(".ic"))
    for r in range(study.ROWS):
        for c in range(study.COLUMNS):
            assert f"v(xblock.xcore_xr{r}c{c}_q)=" in conditions
    assert "v(dbl)=1.8" in conditions and "uic" not in text


# quiet nets

NETLIST = """.subckt core16_rows a b
R0 wl[3] wl[3]__n1 10
C0 wl[3]__n1 BL[0]__n2 2e-15
C1 BL[0] BLB[0] 1e-15
C2 wl[3] wl[3]__n1 3e-15
C3 VDD BL[0] 4e-15
C4 wl[4]__x 0 5e-15
.ends core16_rows
"""


def totals(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            for node in words[1:3]:
                net = study.net_of(node)
                found[net] = found.get(net, 0.0) + float(words[3])
    return {net: round(value, 20) for net, value in found.items() if net != "0"}


def test_quiet_net_couplings_move_to_ground_on_both_nets():
    text, quiet, moved = study.ground_quiet(NETLIST, [r"wl\[3\]"])
    assert quiet == ["wl[3]"] and moved == 1
    assert "C0a wl[3]__n1 0 2e-15" in text and "C0b BL[0]__n2 0 2e-15" in text
    assert "C1 BL[0] BLB[0] 1e-15" in text and "C2 wl[3] wl[3]__n1 3e-15" in text
    assert totals(text) == totals(NETLIST)


def test_couplings_between_moving_nets_stay():
    text, _, moved = study.ground_quiet(NETLIST, [r"wl\[4\]"])
    assert moved == 0 and text.splitlines() == NETLIST.splitlines()


def test_quiet_expression_that_finds_no_net_fails():
    with pytest.raises(study.StudyError, match="matches no net"):
        study.ground_quiet(NETLIST, [r"wl\[9\]"])


def test_vdd_cannot_be_quiet():
    with pytest.raises(study.StudyError, match="VDD keeps its couplings"):
        study.ground_quiet(NETLIST, ["vdd"])


# comparing two studies

def result(change=None):
    return study.judge(synthetic_log(change), RUN, VDD)


@pytest.mark.parametrize("first, second", [(0.0, 1.2), (1.2, 0.0)])
def test_largest_change_in_either_order(first, second):
    base = result()
    moved = result({"bl4_2": values()["bl4_2"] + first * 1e-3, "bl9_3": values()["bl9_3"] + second * 1e-3})
    (_, (split, row, column), (fall, _), _, _), = study.differences([base], [moved])
    assert split == pytest.approx(max(first, second))
    assert (row, column) == ((7, 4) if first > second else (8, 9))
    assert fall == pytest.approx(0.0)


def test_studies_of_other_runs_fail():
    other = study.Result(study.Run("tt", 1), result().reads, 1.0, 1.0)
    with pytest.raises(study.StudyError, match="same runs"):
        study.differences([result()], [other])


# command line

def test_missing_netlist_fails(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "missing netlist" in capsys.readouterr().err


def test_unknown_code_fails(tmp_path, capsys):
    assert study.main(["--codes", "4", "--folder", str(tmp_path)]) == 1
    assert "no code 4" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert study.main(["--corners", "nokit_corner", "--folder", str(tmp_path)]) == 1
    assert "has no corner nokit_corner" in capsys.readouterr().err


def test_judging_a_folder_without_logs_fails(tmp_path, capsys):
    assert study.main(["--judge", "--corners", "tt", "--codes", "0", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_judging_a_folder_of_logs(tmp_path, capsys):
    where = tmp_path / "tt" / "code0"
    where.mkdir(parents=True)
    (where / study.LOG).write_text(synthetic_log())
    assert study.main(["--judge", "--corners", "tt", "--codes", "0", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| 7 | 0 | tt | 50.0 mV | 0 | 40.0 ps | 320.0 ps | 0.6% |" in out
    assert "69.1 s" in out
