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


# Every cell is at its rails when the first read starts, every read's enable
# line crosses half the supply 300 ps after its start, the dummy bitline
# 40 ps later, and every column holds split_mv.
def values(split_mv=50.0):
    found = {"supply": VDD}
    for r, c in wordline_bench.cells():
        found.update({f"high_r{r}c{c}": VDD, f"low_r{r}c{c}": 0.0})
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


# rusage all, whose fixed part is 3 s of reading, 4.5 s of expansion and the
# 92.5 s of the operating point outside the transient
def rusage(seconds):
    return ["Netlist loading time = 3", "Subckt and Param expansion time = 4.5", "Netlist parsing time = 0.5",
            f"Total analysis time (seconds) = {seconds + 92.5}", f"Transient analysis time = {seconds}"]


FIXED = (3.0, 4.5, 92.5)


def synthetic_log(change=None, drop=None, extra="", seconds=400.0, simulated="5.79e-09", usage=None):
    found = values()
    found.update(change or {})
    lines = ["Note: Compatibility modes selected: hs a", extra, "  Measurements for Transient Analysis", ""]
    for name, value in found.items():
        if name != drop:
            lines.append(f"{name:<20}=  {value:e}" if isinstance(value, float) else f"{name:<20}=  {value}")
    lines += ["", ""] + (rusage(seconds) if usage is None else usage)
    lines += [f"simulated_to = {simulated}", "ngspice-45 done"]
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
    assert result.fixed == pytest.approx(FIXED)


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


@pytest.mark.parametrize("name, margin, fails", [("high_r3c5", -0.001, True), ("high_r3c5", 0.001, False),
                                                 ("low_r12c0", 0.001, True), ("low_r12c0", -0.001, False)])
def test_cell_just_off_its_rails_fails(name, margin, fails):
    limit = (1 - wordline_bench.CELL_MARGIN) * VDD if name.startswith("high") else wordline_bench.CELL_MARGIN * VDD
    text = synthetic_log({name: limit + margin})
    if fails:
        with pytest.raises(study.StudyError, match="tt code 0: 1 cells do not hold their data"):
            judge(text)
    else:
        judge(text)


def test_missing_cell_measurement_fails():
    with pytest.raises(study.StudyError, match="missing.*low_r15c15"):
        judge(synthetic_log(drop="low_r15c15"))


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


@pytest.mark.parametrize("line", ["Netlist loading time", "Subckt and Param expansion time",
                                  "Total analysis time (seconds)"])
def test_missing_fixed_part_fails(line):
    usage = [entry for entry in rusage(400.0) if not entry.startswith(line)]
    with pytest.raises(study.StudyError, match=re.escape(line)):
        judge(synthetic_log(usage=usage))


def test_total_shorter_than_the_transient_fails():
    usage = [entry if not entry.startswith("Total") else "Total analysis time (seconds) = 399.9"
             for entry in rusage(400.0)]
    with pytest.raises(study.StudyError, match="shorter than the transient"):
        judge(synthetic_log(usage=usage))


def test_garbled_simulated_time_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        judge(synthetic_log(simulated="5.7.9"))


# the tt run at code 0 of run CD, read-aware at 5 ps
RECORDED = CASES / "rows_read_tt_code0_ngspice.txt"


def test_recorded_tt_run_gives_every_read():
    result = judge(RECORDED.read_text())
    assert [read.row for read in result.reads] == list(study.READ_ROWS)
    assert result.simulated_ns == pytest.approx(5.79, abs=0.01)
    # the enables lead the wordline so far that it has not begun to rise when the dummy bitline is half down
    assert all(read.wordline_share < 0.05 for read in result.reads)
    assert all(30 < read.dbl_fall_ps < 70 for read in result.reads)


@pytest.mark.xfail(reason="finding S1: the enables lead the wordline by about 220 ps at tt, so the dummy bitline "
                          "is half down before the accessed wordline begins to rise", strict=True,
                   raises=AssertionError)
def test_every_column_of_the_recorded_tt_run_reads_right():
    result = judge(RECORDED.read_text())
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
        opened = max(start - study.RAMP_PS, wordline_bench.WRITE_PS)
        for ps in range(opened, start + study.PULSE_PS + study.RAMP_PS + 1, 10):
            assert level_at(control, ps) == 0.0, ps


def test_precharge_holds_the_bitlines_in_the_operating_point():
    control = study.precharge(VDD)
    assert level_at(control, 0) == VDD
    assert level_at(control, wordline_bench.WRITE_PS) == 0.0


def test_precharge_closes_between_reads():
    starts = study.read_starts()
    for start, after in zip(starts, starts[1:]):
        assert level_at(study.precharge(VDD), (start + study.PULSE_PS + after) / 2) == VDD


def test_cells_are_written_with_the_data_that_the_splits_are_signed_by():
    for r, c in wordline_bench.cells():
        high, _ = wordline_bench.storage_nodes(r, c)
        assert high.endswith("_q") == bool(study.stored(r, c))


def test_deck_writes_every_cell_through_switches():
    lines = make_deck().splitlines()
    written = [l for l in lines if l.startswith("swrite")]
    assert len(written) == 2 * study.ROWS * study.COLUMNS
    assert "swrite0c1h xblock.xcore_xr0c1_q VDD WRITE 0 cellwrite" in written
    assert "swrite0c1l xblock.xcore_xr0c1_qb VSS WRITE 0 cellwrite" in written
    assert not any(l.startswith(".ic") for l in lines) and "uic" not in "\n".join(lines)


# quiet nets

def test_quiet_nets_leave_the_rows_read_and_the_lines_that_move():
    names, patterns = study.quiet_nets(0)
    assert names[:12] == [f"wl[{r}]" for r in range(16) if r not in study.READ_ROWS]
    assert not any(f"wl[{r}]" in names for r in study.READ_ROWS)
    assert {"en0[1]", "en0[3]", "en1[2]", "TRIM[0]", "TRIM[1]"} <= set(names)
    assert not {"en0[0]", "en1[0]", "VDD", "VSS", "VSSC0", "VSSC1", "DBL", "WLEN", "RA[0]"} & set(names)
    assert not any(n.upper().startswith(("BL", "BLB")) for n in names)
    storage = [f"xcore_xr{r}c{c}_{side}" for r in range(16) for c in range(16) for side in ("q", "qb")]
    quiet = {n for n in storage if any(re.fullmatch(p, n) for p in patterns)}
    assert quiet == {n for n in storage if int(re.match(r"xcore_xr(\d+)", n).group(1)) not in study.READ_ROWS}
    assert not any(re.fullmatch(p, "xcore_xt1_qb") for p in patterns)


@pytest.mark.parametrize("code, quiet", [(0, (1, 2, 3)), (1, (2, 3)), (2, (3,)), (3, ())])
def test_the_code_decides_the_quiet_enable_lines(code, quiet):
    names = study.quiet_nets(code)[0]
    assert [n for n in names if n.startswith("en")] == [f"en{k}[{g}]" for k in range(2) for g in quiet]


# the ports and one row of a core16_rows netlist, enough to name every quiet net
def quiet_netlist(skip=""):
    ports = " ".join(wordline_bench.core_netlist.rows_ports(study.COLUMNS) + ["VSSC0", "VSSC1"])
    nets = [f"wl[{r}]" for r in range(16)] + [f"en{k}[{g}]" for k in range(2) for g in range(4)]
    nets += ["TRIM[0]", "TRIM[1]"] + [f"xcore_xr{r}c0_{side}" for r in range(16) for side in ("q", "qb")]
    nets = [n for n in nets if n != skip]
    lines = [f".subckt {study.CELL} {ports}", "X0 xcore_xr0c0_q wl[0] BL[0] VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    lines += [f"C{i} {net} BL[0] 1e-15" for i, net in enumerate(nets)]
    lines += [f"C{len(nets)} BL[0] VDD 2e-15", f".ends {study.CELL}"]
    return "\n".join(lines) + "\n"


def test_read_aware_netlist_grounds_the_quiet_couplings(tmp_path):
    source = tmp_path / "rows.spice"
    source.write_text(quiet_netlist())
    found = study.read_aware.build(source, tmp_path / "aware.spice", study.CELL, *study.quiet_nets(3))
    text = (tmp_path / "aware.spice").read_text()
    assert found["quiet"] == 12 + 2 + 24 and found["moved"] == 38
    assert re.search(r"^C\d+ wl\[0\] BL\[0\] 1e-15$", text, re.MULTILINE)
    assert re.search(r"^C\d+ wl\[1\] 0 1e-15$", text, re.MULTILINE)
    assert re.search(r"^C\d+ BL\[0\] VDD 2e-15$", text, re.MULTILINE)


@pytest.mark.parametrize("missing", ["wl[3]", "en1[2]", "TRIM[1]"])
def test_quiet_net_missing_from_the_netlist_fails(tmp_path, missing):
    source = tmp_path / "rows.spice"
    source.write_text(quiet_netlist(missing))
    with pytest.raises(study.StudyError, match=re.escape(f"no net {missing}")):
        study.checked(study.read_aware.build, source, tmp_path / "aware.spice", study.CELL, *study.quiet_nets(0))


def test_every_quiet_net_is_in_the_built_netlist():
    netlist = ROOT / study.NETLIST
    parsed = study.read_aware.parse(netlist.read_text(), study.CELL)
    for code in study.CODES:
        names, patterns = study.quiet_nets(code)
        quiet = study.read_aware.quiet_nets(parsed, names, patterns)
        assert len(quiet) == len(names) + 12 * study.COLUMNS * 2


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
    other = study.Result(study.Run("tt", 1), result().reads, 1.0, 1.0, FIXED)
    with pytest.raises(study.StudyError, match="same runs"):
        study.differences([result()], [other])


# the clamp column

def test_clamp_column_against_the_median_of_the_others():
    change = split_change(3, study.CLAMP_COLUMN, -20.0) | split_change(3, 0, 10.0) | split_change(3, 15, 90.0)
    rows = study.clamp_rows([result(change)])
    assert [(row, run.code) for run, row, _, _ in rows] == [(r, 0) for r in study.READ_ROWS]
    _, row, split, median = rows[2]
    assert row == 8 and split == pytest.approx(-20.0) and median == pytest.approx(50.0)
    assert "| tt | 0 | 8 | -20.0 mV | 50.0 mV | -70.0 mV |" in study.clamp_table(rows)


def test_read_without_the_clamp_column_fails():
    short = study.Result(RUN, [study.Read(0, (1.0,) * 8, 40.0, 320.0, 0.0)], 1.0, 1.0, FIXED)
    with pytest.raises(study.StudyError, match="no column 8"):
        study.clamp_rows([short])


# the cost

@pytest.mark.parametrize("costs", [(2.0, 9.0, 4.0), (9.0, 4.0, 2.0)])
def test_cost_spread_in_either_order(costs):
    assert study.spread(costs) == "2.0 s to 9.0 s, median 4.0 s"


def test_cost_table_gives_the_fixed_part():
    table = study.cost_table([result()])
    assert "| tt | 0 | 5.790 ns | 400.0 s | 69.1 s | 100.0 s: 3.0 s, 4.5 s, 92.5 s |" in table
    assert "fixed part: 100.0 s to 100.0 s, median 100.0 s" in table


# the runs

def test_every_corner_at_every_code_by_default():
    runs = study.chosen_runs(["tt", "ss_1v62_125"], [0, 3])
    assert runs == [study.Run("tt", 0), study.Run("tt", 3), study.Run("ss_1v62_125", 0), study.Run("ss_1v62_125", 3)]


def test_named_runs_in_their_order():
    runs = study.chosen_runs(["tt"], [0], ["ff_1v98_m40:3", "tt:1"])
    assert runs == [study.Run("ff_1v98_m40", 3), study.Run("tt", 1)]


@pytest.mark.parametrize("named, message", [(["tt"], "names no run"), (["tt:x"], "names no run"),
                                            ([":2"], "names no run"), (["tt:4"], "no code 4"),
                                            (["tt:1", "tt:1"], "named twice")])
def test_garbled_run_fails(named, message):
    with pytest.raises(study.StudyError, match=message):
        study.chosen_runs(["tt"], [0], named)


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
    assert "| tt | 0 | 15 | 50.0 mV | 50.0 mV | +0.0 mV |" in out
    assert "69.1 s" in out


def test_missing_netlist_of_a_read_aware_study_fails(tmp_path, capsys):
    assert study.main(["--read-aware", "--netlist", str(tmp_path / "absent.spice"), "--folder",
                       str(tmp_path / "run")]) == 1
    assert "missing netlist" in capsys.readouterr().err


def test_judging_named_runs(tmp_path, capsys):
    for corner, code in (("ff_1v98_m40", 3), ("tt", 1)):
        where = tmp_path / corner / f"code{code}"
        where.mkdir(parents=True)
        (where / study.LOG).write_text(synthetic_log())
    assert study.main(["--judge", "--runs", "ff_1v98_m40:3", "tt:1", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| 15 | 3 | ff_1v98_m40 |" in out and "| 0 | 1 | tt |" in out and "over 2 runs" in out
