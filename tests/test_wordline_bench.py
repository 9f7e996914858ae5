from pathlib import Path

import pytest

from aketrack.benches import wordline_bench as bench
from aketrack.extract.rc_reduce import parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# Crossing times in ps that give a 300 ps delay, a 60 ps wordline rise, 60 ps
# enable rises and a 100 ps lead in every read, and 5 mV on every quiet line.
def times():
    values = {}
    for read, start in zip(bench.READS, bench.read_starts()):
        tag = read.name
        wlen = start + bench.RAMP_PS / 2
        values[f"wlen50_{tag}"] = wlen
        values[f"wl10_{tag}"] = wlen + 270
        values[f"wl50_{tag}"] = wlen + 300
        values[f"wl90_{tag}"] = wlen + 330
        values[f"middle50_{tag}"] = wlen + 280
        for line in bench.enabled(read):
            values[f"{bench.key(line)}_10_{tag}"] = wlen + 150
            values[f"{bench.key(line)}_50_{tag}"] = wlen + 180
            values[f"{bench.key(line)}_90_{tag}"] = wlen + 210
    return values


def peaks(mv=5.0):
    return {name: mv for name in bench.peaks()}


# every cell at its rails on a 1.8 V supply when the first read starts
def levels(**changed):
    values = {"supply": 1.8}
    for r, c in bench.cells():
        values[f"high_r{r}c{c}"] = 1.8
        values[f"low_r{r}c{c}"] = 0.0
    values.update(changed)
    return values


def log(crossings, quiet, seconds=60.0, drop=None, extra="", cells=None):
    lines = ["Circuit: * wordline bench", "", "  Measurements for Transient Analysis", ""]
    for name, ps in crossings.items():
        if name != drop:
            lines.append(f"{name} = {ps * 1e-12:.6e}")
    for name, mv in quiet.items():
        if name != drop:
            lines.append(f"{name} = {mv * 1e-3:.6e} at= 1.0e-10")
    for name, volts in (cells or levels()).items():
        if name != drop:
            lines.append(f"{name} = {volts:.6e}")
    lines += [extra, "", f"Transient analysis time = {seconds}", ""]
    return "\n".join(lines)


def figures(crossings=None, quiet=None, **kwargs):
    lines, _ = bench.figures(log(crossings or times(), quiet or peaks(), **kwargs))
    return dict(lines)


def test_figures_of_an_even_run():
    found = figures()
    assert found["wl_delay_ps"] == pytest.approx(300)
    assert found["wl_rise_ps"] == pytest.approx(60)
    assert found["en_rise_match_pct"] == pytest.approx(0)
    assert found["en_lead_ps"] == pytest.approx(100)
    assert found["unselected_mv"] == pytest.approx(5)
    assert found["cost_s_per_ns"] == pytest.approx(60 / (bench.stop_ps() / 1000))


@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_read_sets_the_delay_and_rise(slow):
    values = times()
    tag = bench.READS[slow].name
    values[f"wl50_{tag}"] += 25
    values[f"wl90_{tag}"] += 10
    found = figures(values)
    assert found["wl_delay_ps"] == pytest.approx(325)
    assert found["wl_rise_ps"] == pytest.approx(70)


@pytest.mark.parametrize("line", ["EN1[0]", "EN1[3]"])
def test_worst_enable_sets_the_match(line):
    values = times()
    tag = bench.READS[1].name
    values[f"{bench.key(line)}_90_{tag}"] += 9.006
    assert figures(values)["en_rise_match_pct"] == pytest.approx(15.01)


def test_fast_enable_counts_as_a_mismatch():
    values = times()
    tag = bench.READS[0].name
    values[f"en0_0_90_{tag}"] -= 9.006
    assert figures(values)["en_rise_match_pct"] == pytest.approx(15.01)


def test_enable_match_is_against_its_own_read():
    values = times()
    tag = bench.READS[0].name
    values[f"wl90_{tag}"] += 30
    values[f"en0_0_90_{tag}"] += 30
    assert figures(values)["en_rise_match_pct"] == pytest.approx(0)


@pytest.mark.parametrize("line", ["EN0[0]", "EN1[2]"])
def test_least_lead_is_taken(line):
    values = times()
    read = next(r for r in bench.READS if line in bench.enabled(r))
    values[f"{bench.key(line)}_50_{read.name}"] += 100.5
    assert figures(values)["en_lead_ps"] == pytest.approx(-0.5)


@pytest.mark.parametrize("name", ["peak_wl_1_row0_code0", "peak_en0_3_row15_code3"])
def test_highest_quiet_line_is_taken(name):
    quiet = peaks()
    quiet[name] = 150.1
    assert figures(quiet=quiet)["unselected_mv"] == pytest.approx(150.1)


def test_wordline_that_never_rises_fails():
    values = times()
    tag = bench.READS[0].name
    values[f"wl90_{tag}"] = values[f"wl10_{tag}"] - 1
    with pytest.raises(bench.BenchError, match="not positive"):
        figures(values)


def test_missing_measurement_fails():
    with pytest.raises(bench.BenchError, match="missing"):
        figures(drop="middle50_row15_code3")


def test_failed_measurement_fails():
    with pytest.raises(bench.BenchError, match="failed"):
        figures(extra="measure wl50_row0_code0 failed!")


def test_garbled_value_fails():
    text = log(times(), peaks()).replace("wl50_row0_code0 = ", "wl50_row0_code0 = x")
    with pytest.raises(bench.BenchError):
        bench.figures(text)


def test_missing_run_time_fails():
    text = log(times(), peaks()).replace("Transient analysis time", "Transient time")
    with pytest.raises(bench.BenchError, match="Transient analysis time"):
        bench.figures(text)


def test_log_with_no_measurements_fails(tmp_path, capsys):
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert bench.main(["--log", str(empty)]) == 1
    assert "measurement section" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    assert bench.main(["--log", str(tmp_path / "none.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


# probe finding on a small netlist: a driver pfet at WL[0]'s node a, gates at b and c
def line_netlist(first, second):
    ports = " ".join(bench.core_netlist.rows_ports(bench.COLUMNS) + ["VSSC0", "VSSC1"])
    return "\n".join([
        f".subckt {bench.CELL} {ports}",
        "Xp WL[0] x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        f"R1 WL[0] b {first}",
        f"R2 WL[0] c {second}",
        "Xb q1 b xr0c15_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "Xc q2 c xr0c8_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends",
    ])


@pytest.mark.parametrize("first, second, far", [(100, 40, "b"), (40, 100, "c")])
def test_far_gate_is_the_most_resistance_from_the_driver(first, second, far):
    _, body = bench.subcircuit(line_netlist(first, second))
    assert bench.far_gate(bench.network(body), "WL[0]") == far


def test_inner_net_in_lower_case_is_found():
    _, body = bench.subcircuit(line_netlist(100, 40).replace("WL[0]", "wl[0]"))
    assert bench.far_gate(bench.network(body), "WL[0]") == "b"


def test_two_nodes_of_one_name_in_different_cases_fail():
    text = line_netlist(100, 40).replace("R2 WL[0] c", "R2 wl[0] c")
    _, body = bench.subcircuit(text)
    with pytest.raises(bench.BenchError, match="2 nodes named WL\\[0\\]"):
        bench.far_gate(bench.network(body), "WL[0]")


def test_gate_beside_the_cluster_column_is_found_by_name():
    _, body = bench.subcircuit(line_netlist(100, 40))
    assert bench.column_gate(bench.network(body), "WL[0]", 0, 8) == "c"


def test_line_without_a_driver_fails():
    text = line_netlist(100, 40).replace("Xp WL[0]", "Xp other")
    _, body = bench.subcircuit(text)
    with pytest.raises(bench.BenchError, match="no pfet drives"):
        bench.far_gate(bench.network(body), "WL[0]")


def test_missing_line_fails():
    _, body = bench.subcircuit(line_netlist(100, 40))
    with pytest.raises(bench.BenchError, match="0 nodes named WL\\[1\\]"):
        bench.far_gate(bench.network(body), "WL[1]")


def test_netlist_without_the_block_fails():
    with pytest.raises(bench.BenchError, match="no complete subcircuit"):
        bench.subcircuit(".subckt core16 a b\n.ends\n")


def test_wrong_ports_fail():
    text = line_netlist(100, 40).replace(" TRIM[1]", "")
    with pytest.raises(bench.BenchError, match="ports"):
        bench.probes(text)


def test_deck_measures_only_saved_nodes():
    names = [f"WL[{r}]" for r in range(bench.ROWS)] + [bench.enable_name(k, g) for k in range(2) for g in range(4)]
    probes = bench.Probes({n: f"{n}_far" for n in names}, {0: "m0", 15: "m15"})
    text = bench.deck("h.spice", "n.spice", bench.core_netlist.rows_ports(16) + ["VSSC0", "VSSC1"], probes, 1.8)
    saved = set(next(l for l in text.splitlines() if l.startswith(".save")).split()[1:])
    for line in text.splitlines():
        if line.startswith(".meas"):
            probe = line.split()[4].split("=")[0] if " when " in line else line.split()[4]
            assert probe in saved, line
    assert f"tran {bench.MAX_STEP_PS}p {bench.stop_ps()}p 0 {bench.MAX_STEP_PS}p" in text


def test_recorded_tt_run_gives_every_figure():
    found = dict(bench.figures((CASES / "wordline_tt_ngspice.txt").read_text())[0])
    assert found["wl_delay_ps"] == pytest.approx(520.11, abs=0.01)
    assert found["wl_rise_ps"] == pytest.approx(75.42, abs=0.01)
    assert found["unselected_mv"] == pytest.approx(64.85, abs=0.01)


# The step response of the twelve driver pfets into WL[0]'s extracted wiring
# and its bitcells' gate charge is the fastest the wordline can rise; the
# lumped driver of benches/driver_rise.sp, fed with the NAND2 output's fall
# of the same run, leaves out only the driver's junctions and the tile's
# wiring, which slow the extracted wordline by a little more.
PFET_FINGER_A = 183.3e-6
FINGERS = 12
WIRE_F = 18.29e-15
PAIR_F = 1.44685e-15 / 1.8
LUMPED_PS = 63.4


def test_rise_lies_between_the_step_response_and_a_quarter_above_the_lumped_driver():
    ohms = 0.75 * 1.8 / (FINGERS * PFET_FINGER_A)
    step_ps = 2.197 * ohms * (WIRE_F + 16 * PAIR_F) * 1e12
    rise = dict(bench.figures((CASES / "wordline_tt_ngspice.txt").read_text())[0])["wl_rise_ps"]
    assert step_ps == pytest.approx(42.0, abs=0.1)
    assert step_ps < LUMPED_PS <= rise <= 1.25 * LUMPED_PS


def test_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert bench.main([]) == 1
    assert "is not a number" in capsys.readouterr().err


# read-aware netlist

def test_quiet_nets_are_the_held_lines_and_the_cells_not_read():
    names, patterns = bench.quiet_nets()
    assert set(names) == {f"BL[{c}]" for c in range(16)} | {f"BLB[{c}]" for c in range(16)} | {"DBL"}
    assert patterns == [rf"xcore_xr{r}c\d+_qb?" for r in range(1, 15)]


# every cell's access devices, a coupling from each storage node to its
# wordline, and couplings between neighbouring wordlines and to a bitline
def small_rows():
    ports = " ".join(bench.core_netlist.rows_ports(bench.COLUMNS) + ["VSSC0", "VSSC1"])
    lines = [f".subckt {bench.CELL} {ports}"]
    for r in range(bench.ROWS):
        for c in range(bench.COLUMNS):
            lines += [f"Xa{r}_{c} BL[{c}] wl[{r}] xcore_xr{r}c{c}_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                      f"Xb{r}_{c} BLB[{c}] wl[{r}] xcore_xr{r}c{c}_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                      f"Cq{r}_{c} xcore_xr{r}c{c}_q wl[{r}] 0.02f"]
        lines.append(f"Cb{r} wl[{r}] BL[{r}] 0.1f")
        if r:
            lines.append(f"Cw{r} wl[{r}] wl[{r - 1}] 0.05f")
    lines += ["Xd DBL en1[3] xcore_xt15_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "Ce en1[3] DBL 0.3f",
              "Cv VDD wl[5] 0.2f", f".ends {bench.CELL}"]
    return "\n".join(lines) + "\n"


def test_read_aware_netlist_keeps_the_measured_lines_couplings(tmp_path):
    source = tmp_path / "rows.spice"
    source.write_text(small_rows())
    built = bench.read_aware_netlist(source, tmp_path / "run")
    assert built == (tmp_path / "run" / bench.cells_bench.READ_AWARE).resolve()
    found = {tuple(sorted((c.a, c.b))): c.value * 1e15 for c in parse(built.read_text(), bench.CELL).capacitors}
    assert found[("wl[5]", "wl[6]")] == pytest.approx(0.05)
    assert found[("VDD", "wl[5]")] == pytest.approx(0.2)
    assert found[("wl[0]", "xcore_xr0c3_q")] == pytest.approx(0.02)
    assert found[("wl[15]", "xcore_xr15c3_q")] == pytest.approx(0.02)
    assert ("wl[5]", "xcore_xr5c3_q") not in found and found[("0", "xcore_xr5c3_q")] == pytest.approx(0.02)
    assert found[("0", "wl[5]")] == pytest.approx(16 * 0.02 + 0.1)
    assert found[("0", "en1[3]")] == pytest.approx(0.3) and found[("0", "DBL")] == pytest.approx(0.3)


def test_read_aware_netlist_without_a_row_fails(tmp_path):
    source = tmp_path / "rows.spice"
    source.write_text(small_rows().replace("xcore_xr7c", "xcore_xs7c"))
    with pytest.raises(bench.BenchError, match=r"no net of core16_rows matches 'xcore_xr7c\\d\+_qb\?'"):
        bench.read_aware_netlist(source, tmp_path / "run")


def test_a_read_alone_starts_where_the_bench_starts_and_stops_after_it():
    names = [f"WL[{r}]" for r in range(bench.ROWS)] + [bench.enable_name(k, g) for k in range(2) for g in range(4)]
    probes = bench.Probes({n: f"{n}_far" for n in names}, {0: "m0", 15: "m15"})
    second = (bench.READS[1],)
    text = bench.deck("h.spice", "n.spice", bench.core_netlist.rows_ports(16) + ["VSSC0", "VSSC1"], probes, 1.8,
                      reads=second)
    assert bench.stop_ps(second) == bench.START_PS + bench.LAST_PS
    assert f"tran {bench.MAX_STEP_PS}p {bench.stop_ps(second)}p" in text
    # row 15 and code 3 are set from the start
    assert "vra3 RA[3] 0 pwl(0p 1.8)" in text and "vtrim1 TRIM[1] 0 pwl(0p 1.8)" in text
    assert "wl50_row15_code3 when v(xblock.WL[15]_far)=0.9 rise=1 td=20p" in text
    assert "row0_code0" not in text


def test_a_read_alone_is_read_on_its_own_figures():
    second = (bench.READS[1],)
    values = {name: value - bench.READ_PS for name, value in times().items() if name.endswith("row15_code3")}
    quiet = {name: 5.0 for name in bench.peaks(reads=second)}
    lines, _ = bench.figures(log(values, quiet), second)
    found = dict(lines)
    assert found["wl_delay_ps"] == pytest.approx(300) and found["unselected_mv"] == pytest.approx(5)
    assert found["cost_s_per_ns"] == pytest.approx(60 / (bench.stop_ps(second) / 1000))


def deck_lines(reads=bench.READS):
    names = [f"WL[{r}]" for r in range(bench.ROWS)] + [bench.enable_name(k, g) for k in range(2) for g in range(4)]
    probes = bench.Probes({n: f"{n}_far" for n in names}, {0: "m0", 15: "m15"})
    ports = bench.core_netlist.rows_ports(16) + ["VSSC0", "VSSC1"]
    return bench.deck("h.spice", "n.spice", ports, probes, 1.8, reads=reads).splitlines()


def test_every_cell_is_written_to_a_checkerboard():
    lines = deck_lines()
    switches = {tuple(line.split()[1:3]) for line in lines if line.startswith("swrite")}
    assert len(switches) == 2 * bench.ROWS * bench.COLUMNS
    assert ("xblock.xcore_xr0c0_qb", "VDD") in switches and ("xblock.xcore_xr0c0_q", "VSS") in switches
    assert ("xblock.xcore_xr0c1_q", "VDD") in switches and ("xblock.xcore_xr0c1_qb", "VSS") in switches
    assert ("xblock.xcore_xr15c15_qb", "VDD") in switches and ("xblock.xcore_xr15c14_q", "VDD") in switches
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)


# the switches close for the operating point and open long before the first read
def test_write_ends_before_the_first_read():
    lines = deck_lines()
    assert "vwrite WRITE 0 pwl(0p 1.8 1p 0)" in lines
    assert ".model cellwrite sw vt=0.9 vh=0 ron=100 roff=1e12" in lines
    assert bench.WRITE_PS < bench.START_PS
    assert all(line.endswith("WRITE 0 cellwrite") for line in lines if line.startswith("swrite"))


@pytest.mark.parametrize("reads", [bench.READS, bench.READS[1:]])
def test_every_storage_node_is_measured_when_the_first_read_starts(reads):
    lines = deck_lines(reads)
    saved = set(next(line for line in lines if line.startswith(".save")).split()[1:])
    measured = {line.split()[2]: line.split()[4] for line in lines if line.startswith(".meas") and " find " in line}
    assert measured["supply"] == "v(VDD)" and measured["high_r0c1"] == "v(xblock.xcore_xr0c1_q)"
    assert measured["low_r0c1"] == "v(xblock.xcore_xr0c1_qb)" and measured["high_r3c1"] == "v(xblock.xcore_xr3c1_qb)"
    assert set(measured) == set(bench.cell_names()) and set(measured.values()) <= saved
    assert all(line.endswith(f"at={bench.START_PS}p") for line in lines if " find " in line)


@pytest.mark.parametrize("name, volts, fails", [
    ("high_r0c1", 0.901 * 1.8, False), ("high_r0c1", 0.899 * 1.8, True),
    ("high_r7c8", 0.899 * 1.8, True), ("low_r0c1", 0.099 * 1.8, False),
    ("low_r0c1", 0.101 * 1.8, True), ("low_r12c0", 0.101 * 1.8, True),
])
def test_a_cell_just_off_its_rails_fails(name, volts, fails):
    text = log(times(), peaks(), cells=levels(**{name: volts}))
    if fails:
        with pytest.raises(bench.BenchError, match="1 cells do not hold their data"):
            bench.figures(text)
    else:
        bench.figures(text)


def test_the_first_cell_off_its_rails_is_named():
    text = log(times(), peaks(), cells=levels(high_r9c4=0.8, low_r2c5=0.9))
    with pytest.raises(bench.BenchError, match="2 cells .* first row 2 column 5 with 1.800 V and 0.900 V"):
        bench.figures(text)


def test_cells_are_judged_by_the_supply_of_the_run():
    bench.figures(log(times(), peaks(), cells=levels(supply=1.62, high_r0c0=1.47)))
    with pytest.raises(bench.BenchError, match="1 cells"):
        bench.figures(log(times(), peaks(), cells=levels(supply=1.98, high_r0c0=1.78)))


def test_missing_cell_measurement_fails():
    with pytest.raises(bench.BenchError, match="missing"):
        figures(drop="low_r15c15")


def test_run_without_a_supply_fails():
    with pytest.raises(bench.BenchError, match="supply is at 0 V"):
        bench.figures(log(times(), peaks(), cells=levels(supply=0.0)))


# ngspice's own lines when no operating point is found, which stop the transient
NO_OPERATING_POINT = """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xblock.xcore_xr0c0_q"
tran simulation(s) aborted"""


def test_operating_point_that_does_not_converge_fails():
    text = "\n".join(["Circuit: * wordline bench", NO_OPERATING_POINT, "No. of Data Rows : 0",
                      "Transient analysis time = 0", ""])
    with pytest.raises(bench.BenchError, match="Transient op failed"):
        bench.figures(text)


def test_failed_operating_point_fails_even_beside_measurements():
    with pytest.raises(bench.BenchError, match="operating point could not be simulated"):
        figures(extra=NO_OPERATING_POINT)


def test_netlist_without_a_storage_node_fails():
    _, body = bench.subcircuit(small_rows())
    bench.check_storage_nodes(body)
    _, body = bench.subcircuit(small_rows().replace("xcore_xr4c9_qb ", "xcore_xr4c9_qx "))
    with pytest.raises(bench.BenchError, match="1 storage nodes are not in the netlist, first xcore_xr4c9_qb"):
        bench.check_storage_nodes(body)
