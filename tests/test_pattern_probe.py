import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.benches import cells_bench, wordline_bench  # noqa: E402
from aketrack.study import pattern_probe as probe  # noqa: E402

CASES = ROOT / "tests" / "cases"


# the bitline voltages of one read, with the written bit read back when split is positive
def bitlines(row, column, split):
    sign = 1 if probe.written(row, column) else -1
    high, low = 1.8, 1.8 - abs(split)
    bl, blb = (high, low) if sign * split > 0 else (low, high)
    return {f"bl_row{row}_{column}": bl, f"blb_row{row}_{column}": blb}


def synthetic_log(seconds=40.0, points=412, change=None):
    values = {}
    for row in probe.PATTERN_ROWS:
        for c in range(probe.COLUMNS):
            values.update(bitlines(row, c, 0.3))
    values.update(change or {})
    lines = ["Note: Compatibility modes selected: hs a", "", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:e}" for name, value in values.items()]
    lines += ["", f"Transient analysis time = {seconds}", "", f"Transient timepoints = {points}", "",
              "Transient iterations = 1650", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def replace_value(log, name, text):
    line = next(l for l in log.splitlines() if l.startswith(name + " "))
    return log.replace(line, f"{name:<20}=  {text}")


def figure(lines, name):
    return [value for key, value in lines if key == name]


# real ngspice output

def test_tt_output_reads_every_bit_back():
    lines, errors = probe.figures((CASES / "pattern_probe_tt_ngspice.txt").read_text())
    assert errors == []
    assert figure(lines, "bits_read") == [80]
    assert figure(lines, "errors") == [0]
    assert figure(lines, "simulated_ns") == [20.0]
    assert figure(lines, "cost_s_per_ns") == pytest.approx([56.025 / 20])
    assert figure(lines, "bl_row1_0_v") == pytest.approx([1.539657])
    assert figure(lines, "smallest_split_mv")[0] > 100


# bits

def test_read_of_the_written_bit_is_no_error():
    lines, errors = probe.figures(synthetic_log())
    assert errors == []
    assert figure(lines, "errors") == [0]
    assert figure(lines, "bits_read") == [len(probe.PATTERN_ROWS) * probe.COLUMNS]


def test_read_of_the_other_bit_is_one_error():
    row = probe.PATTERN_ROWS[2]
    bit = probe.written(row, 6)
    lines, errors = probe.figures(synthetic_log(change=bitlines(row, 6, -0.3)))
    assert figure(lines, "errors") == [1]
    assert errors == [f"row {row} column 6 reads {1 - bit} where {bit} was written"]


def test_split_just_above_zero_reads_one():
    assert probe.read_bit(1.500001, 1.5, "row 1 column 0") == 1


def test_split_just_below_zero_reads_zero():
    assert probe.read_bit(1.499999, 1.5, "row 1 column 0") == 0


def test_split_just_on_the_written_side_is_no_error():
    row = probe.PATTERN_ROWS[1]
    lines, errors = probe.figures(synthetic_log(change=bitlines(row, 3, 1e-6)))
    assert errors == [] and figure(lines, "smallest_split_mv") == pytest.approx([1e-3])


def test_split_just_on_the_other_side_is_an_error():
    row = probe.PATTERN_ROWS[1]
    lines, errors = probe.figures(synthetic_log(change=bitlines(row, 3, -1e-6)))
    assert figure(lines, "errors") == [1] and f"row {row} column 3" in errors[0]


def test_no_split_is_undecided():
    with pytest.raises(probe.ProbeError, match="cannot be told"):
        probe.read_bit(1.5, 1.5, "row 1 column 0")


# cost

def test_cost_is_run_time_per_simulated_ns():
    lines, _ = probe.figures(synthetic_log(seconds=40.0))
    assert figure(lines, "simulated_ns") == [probe.stop_ps() / 1000]
    assert figure(lines, "cost_s_per_ns") == pytest.approx([40.0 / (probe.stop_ps() / 1000)])
    assert figure(lines, "timepoints") == [412]


def test_missing_run_time_fails():
    log = synthetic_log().replace("Transient analysis time = 40.0", "")
    with pytest.raises(probe.ProbeError, match="found 0"):
        probe.figures(log)


def test_missing_time_points_fail():
    log = synthetic_log().replace("Transient timepoints = 412", "")
    with pytest.raises(probe.ProbeError, match="timepoints"):
        probe.figures(log)


# ngspice output

def test_missing_measurement_fails():
    log = "\n".join(l for l in synthetic_log().splitlines() if not l.startswith("blb_row13_15 "))
    with pytest.raises(probe.ProbeError, match="1 measurements missing.*blb_row13_15"):
        probe.figures(log)


def test_garbled_measurement_fails():
    log = replace_value(synthetic_log(), "bl_row7_3", "failed")
    with pytest.raises(probe.ProbeError, match="not a number"):
        probe.figures(log)


def test_nan_measurement_fails():
    log = replace_value(synthetic_log(), "blb_row4_0", "nan")
    with pytest.raises(probe.ProbeError, match="finite"):
        probe.figures(log)


def test_unparsed_line_in_measurements_fails():
    log = synthetic_log().replace("bl_row4_2 ", "measure bl_row4_2 ", 1)
    with pytest.raises(probe.ProbeError, match="unparsed measurement line"):
        probe.figures(log)


def test_repeated_measurement_fails():
    log = synthetic_log()
    line = next(l for l in log.splitlines() if l.startswith("bl_row10_9 "))
    with pytest.raises(probe.ProbeError, match="printed twice"):
        probe.figures(log.replace(line, line + "\n" + line))


def test_two_measurement_sections_fail():
    log = synthetic_log()
    with pytest.raises(probe.ProbeError, match="found 2"):
        probe.figures(log + log)


def test_failed_find_fails():
    log = synthetic_log() + "Error: measure  bl_row1_0  find(AT) : out of interval\n" \
                            " .meas tran bl_row1_0 find v(bl0) at=11450p failed!\n"
    with pytest.raises(probe.ProbeError, match="out of interval"):
        probe.figures(log)


def test_ignored_initial_condition_fails():
    log = "Warning : IC on non-existent node - xcore.xr3c5_q, ignored\n" + synthetic_log()
    with pytest.raises(probe.ProbeError, match="non-existent node"):
        probe.figures(log)


def test_timestep_too_small_fails():
    log = synthetic_log().replace("Note:", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\nNote:")
    with pytest.raises(probe.ProbeError, match="Timestep too small"):
        probe.figures(log)


# deck

def make_deck(step):
    return probe.deck(".lib models.lib tt\n.temp 27\n", "core16.spice", cells_bench.port_names(), 1.8, step)


@pytest.mark.parametrize("step", [200, 10])
def test_deck_sets_the_maximum_step(step):
    assert f"tran {step}p {probe.stop_ps()}p 0 {step}p" in make_deck(step).splitlines()


def test_deck_runs_ten_cycles_of_two_ns():
    assert len(probe.cycles()) == 10 and probe.CYCLE_PS == 2000 and probe.stop_ps() >= 20000


def test_deck_saves_only_the_measured_nets():
    text = make_deck(200)
    saves = [l for l in text.splitlines() if l.startswith(".save")]
    assert len(saves) == 1
    measured = {l.split()[4] for l in text.splitlines() if l.startswith(".meas")}
    assert set(saves[0].split()[1:]) == measured
    assert len(measured) == 2 * probe.COLUMNS


def test_deck_sets_every_storage_node():
    text = make_deck(200)
    conditions = " ".join(l for l in text.splitlines() if l.startswith(".ic"))
    for r in range(cells_bench.ROWS):
        for c in range(probe.COLUMNS):
            assert f"v(xcore.xr{r}c{c}_q)=" in conditions and f"v(xcore.xr{r}c{c}_qb)=" in conditions
    assert "uic" not in text


def test_every_write_flips_its_cells():
    assert all(probe.written(r, c) != probe.initial(r, c) for r in probe.PATTERN_ROWS for c in range(16))


# command line

def test_missing_netlist_fails(tmp_path, capsys):
    assert probe.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "missing netlist" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_netlist_without_the_core_fails(tmp_path, capsys):
    (tmp_path / "cell.spice").write_text(".subckt bitcell BL BLB WL VDD VSS\n.ends\n")
    assert probe.main(["--netlist", str(tmp_path / "cell.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "no subcircuit core16" in capsys.readouterr().err


# core16_rows through its row periphery

def rows_deck(step=200):
    ports = wordline_bench.core_netlist.rows_ports(probe.COLUMNS) + ["VSSC0", "VSSC1"]
    return probe.deck(".lib models.lib tt\n.temp 27\n", "core16_rows.spice", ports, 1.8, step, probe.ROWS_CELL)


def source(text, name):
    return next(l for l in text.splitlines() if l.startswith(name + " ")).split(" ", 3)[3]


def test_rows_deck_drives_the_block_and_no_wordline():
    text = rows_deck()
    instance = next(l for l in text.splitlines() if l.startswith("xblock "))
    assert instance.endswith(" core16_rows") and " wlen " in instance
    assert not [l for l in text.splitlines() if re.match(r"v(wl|en)\d", l)]
    assert f"tran 200p {probe.stop_ps()}p 0 200p" in text


def test_rows_deck_pulses_wlen_once_a_cycle():
    edges = [index * probe.CYCLE_PS + edge for index in range(len(probe.cycles()))
             for edge in (probe.WLEN_RISE_PS, probe.WLEN_FALL_PS)]
    assert source(rows_deck(), "vwlen") == cells_bench.pulses(edges, 1.8, probe.stop_ps())


def level_at(wave, ps):
    numbers = [float(w.rstrip("p")) for w in wave[len("pwl("):-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    level = points[0][1]
    for t, v in points:
        if t <= ps:
            level = v
    return level


@pytest.mark.parametrize("bit", [0, 1, 2, 3])
def test_rows_deck_sets_each_cycles_address_before_its_wlen_rises(bit):
    text = rows_deck()
    wave = source(text, f"vra{bit}")
    for index, (_, row) in enumerate(probe.cycles()):
        rise = index * probe.CYCLE_PS + probe.WLEN_RISE_PS
        fall = index * probe.CYCLE_PS + probe.WLEN_FALL_PS
        expected = 1.8 * ((row >> bit) & 1)
        # the address holds from its WLEN's rise until the WLEN has fallen
        assert level_at(wave, rise) == expected and level_at(wave, fall + probe.RAMP_PS) == expected


def test_rows_deck_address_changes_only_while_wlen_is_low():
    for index in range(1, len(probe.cycles())):
        change = (index - 1) * probe.CYCLE_PS + probe.ADDRESS_PS
        assert (index - 1) * probe.CYCLE_PS + probe.WLEN_FALL_PS + probe.RAMP_PS < change
        assert change + probe.RAMP_PS < index * probe.CYCLE_PS + probe.WLEN_RISE_PS


def test_rows_deck_holds_the_code():
    text = rows_deck()
    assert source(text, "vtrim0") == f"{1.8 * (probe.PATTERN_CODE & 1):g}"
    assert source(text, "vtrim1") == f"{1.8 * (probe.PATTERN_CODE >> 1 & 1):g}"


def test_rows_deck_sets_every_storage_node_of_the_block():
    conditions = " ".join(l for l in rows_deck().splitlines() if l.startswith(".ic"))
    for r in range(cells_bench.ROWS):
        for c in range(probe.COLUMNS):
            q = 1.8 * probe.initial(r, c)
            assert f"v(xblock.xcore_xr{r}c{c}_q)={q:g} v(xblock.xcore_xr{r}c{c}_qb)={1.8 - q:g}" in conditions


def test_rows_deck_saves_only_the_measured_nets():
    text = rows_deck()
    saves = [l for l in text.splitlines() if l.startswith(".save")]
    measured = {l.split()[4] for l in text.splitlines() if l.startswith(".meas")}
    assert len(saves) == 1 and set(saves[0].split()[1:]) == measured


def test_sample_lies_inside_the_rows_wordline_pulse():
    # the far end of the wordline is high from about 580 ps to 1630 ps at tt
    assert probe.WLEN_RISE_PS + 560 < probe.SAMPLE_PS < probe.WLEN_FALL_PS + 470


def test_rows_netlist_without_the_block_fails(tmp_path, capsys):
    (tmp_path / "core.spice").write_text(".subckt core16 a b\n.ends\n")
    assert probe.main(["--cell", "core16_rows", "--netlist", str(tmp_path / "core.spice"),
                       "--folder", str(tmp_path / "run")]) == 1
    assert "no complete subcircuit core16_rows" in capsys.readouterr().err


def test_unknown_cell_fails(capsys):
    with pytest.raises(SystemExit):
        probe.main(["--cell", "nokit_core"])
    assert "invalid choice" in capsys.readouterr().err


def test_each_cell_has_its_own_default_netlist():
    assert probe.NETLISTS == {"core16": "build/reduced/core16.spice", "core16_rows": "build/reduced/core16_rows.spice"}


def test_rows_tt_output_reads_every_bit_back():
    lines, errors = probe.figures((CASES / "pattern_probe_rows_tt_ngspice.txt").read_text())
    assert errors == []
    assert figure(lines, "bits_read") == [80] and figure(lines, "errors") == [0]
    assert figure(lines, "cost_s_per_ns") == pytest.approx([173.640 / 20])
    assert figure(lines, "smallest_split_mv")[0] > 100
