import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.benches import cells_bench as bench  # noqa: E402
from aketrack.extract.rc_reduce import parse  # noqa: E402

CASES = ROOT / "tests" / "cases"


def synthetic_log(cell_ua=144.0, blb_ua=2e-5, track_ua=(577.0, 721.0, 866.0, 1154.0), noise=0.85,
                  seconds=13.0, change=None):
    values = {}
    for name, (source, window) in bench.measures(bench.schedule()).items():
        scale = noise if "noise" in name else 1.0
        if name.startswith("blb_"):
            amps = blb_ua
        elif name.startswith("bl_"):
            amps = cell_ua * scale
        else:
            k = int(name.split("_")[1][1:])
            amps = track_ua[[s[0] for s in bench.STEPS].index(k)] * scale
        values[name] = [-amps * 1e-6, window[0], window[1]]
    for name, value in (change or {}).items():
        values[name][0] = -value * 1e-6
    lines = ["Note: Compatibility modes selected: hs a", "", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {v:e} from=  {a:e} to=  {b:e}" for name, (v, a, b) in values.items()]
    lines += ["", "", f"Transient analysis time = {seconds}", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def figure(lines, name):
    return [value for key, value in lines if key == name]


# real ngspice output

def test_tt_output_gives_every_figure():
    lines, notes = bench.figures((CASES / "cells_tt_ngspice.txt").read_text())
    cells = figure(lines, "cell_ua")
    assert len(cells) == 16 and all(abs(c - 144.41) < 0.01 for c in cells)
    assert len(figure(lines, "cell_noise_ua")) == 16
    assert figure(lines, "track_k8_ua") == pytest.approx([1154.88], abs=0.05)
    assert figure(lines, "track_k4_noise_ua") == pytest.approx([493.63], abs=0.01)
    assert figure(lines, "flips") == [0]
    assert figure(lines, "cost_s_per_ns") == pytest.approx([8.10049 / 1.23])
    assert notes == []


def test_ground_port_named_gnd_fails():
    with pytest.raises(bench.BenchError, match="did not reach the cell ground"):
        bench.figures((CASES / "cells_tt_gnd_port_ngspice.txt").read_text())


# flips

def test_cell_reading_from_blb_is_a_flip():
    bl = [144.0] * 16
    blb = [0.0] * 16
    bl[5], blb[5] = 0.0, 150.0
    assert bench.flipped_columns(bl, blb, "read") == [5]


def test_cell_reading_from_bl_is_no_flip():
    bl = [144.0] * 16
    blb = [0.0] * 16
    bl[5], blb[5] = 150.0, 140.0
    assert bench.flipped_columns(bl, blb, "read") == []


def test_flip_in_plain_read_counts_in_both_reads():
    change = {"bl_read_3": 0.0, "blb_read_3": 130.0, "bl_read_noise_3": 0.0, "blb_read_noise_3": 110.0}
    lines, notes = bench.figures(synthetic_log(change=change))
    assert figure(lines, "flips") == [2]
    assert len(notes) == 2 and "column 3" in notes[0]


def test_read_just_above_floor_is_decided():
    bl = [144.0] * 16
    blb = [0.0] * 16
    bl[0], blb[0] = 0.5, 1.01
    assert bench.flipped_columns(bl, blb, "read") == [0]


def test_read_just_below_floor_is_undecided():
    bl = [144.0] * 16
    blb = [0.0] * 16
    bl[0], blb[0] = 0.99, 0.5
    with pytest.raises(bench.BenchError, match="cannot be told"):
        bench.flipped_columns(bl, blb, "read")


def test_equal_bitline_currents_are_undecided():
    bl = [144.0] * 16
    blb = [0.0] * 16
    blb[7] = 144.0
    with pytest.raises(bench.BenchError, match="both bitlines"):
        bench.flipped_columns(bl, blb, "read")


def test_wrong_column_count_fails():
    with pytest.raises(bench.BenchError, match="expected 16 columns"):
        bench.flipped_columns([144.0] * 15, [0.0] * 15, "read")


# ground rise

def test_noise_drop_just_past_limit_is_met():
    lines, _ = bench.figures(synthetic_log(noise=0.989))
    assert figure(lines, "cell_noise_ua")[0] == pytest.approx(144.0 * 0.989)


def test_noise_drop_just_short_of_limit_fails():
    with pytest.raises(bench.BenchError, match="read current of column 0"):
        bench.figures(synthetic_log(noise=0.991))


def test_tracking_current_that_ignores_the_rise_fails():
    change = {"dbl_k6_noise": 866.0}
    with pytest.raises(bench.BenchError, match="k = 6"):
        bench.figures(synthetic_log(change=change))


# ngspice output

def test_garbled_measurement_fails():
    log = synthetic_log().replace("dbl_k5              =  -7.210000e-04", "dbl_k5              =  failed")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures(log)


def test_unparsed_line_in_measurements_fails():
    log = synthetic_log().replace("dbl_k5 ", "measure dbl_k5 ", 1)
    with pytest.raises(bench.BenchError, match="unparsed measurement line"):
        bench.figures(log)


def test_missing_measurement_fails():
    log = "\n".join(l for l in synthetic_log().splitlines() if not l.startswith("blb_read_noise_15"))
    with pytest.raises(bench.BenchError, match="1 measurements missing"):
        bench.figures(log)


def test_repeated_measurement_fails():
    log = synthetic_log()
    line = next(l for l in log.splitlines() if l.startswith("dbl_k4 "))
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.figures(log.replace(line, line + "\n" + line))


def test_two_measurement_sections_fail():
    log = synthetic_log()
    with pytest.raises(bench.BenchError, match="found 2"):
        bench.figures(log + log)


def test_window_past_the_end_of_the_run_fails():
    log = synthetic_log().replace("to=  1.230000e-09", "to=  1.080000e-09")
    with pytest.raises(bench.BenchError, match="covers"):
        bench.figures(log)


def test_window_one_step_late_is_read():
    log = synthetic_log().replace("to=  2.300000e-10", "to=  2.400000e-10")
    bench.figures(log)


def test_window_past_one_step_fails():
    log = synthetic_log().replace("to=  2.300000e-10", "to=  2.420000e-10")
    with pytest.raises(bench.BenchError, match="covers"):
        bench.figures(log)


def test_ngspice_error_fails():
    log = synthetic_log().replace("Note:", "Error: no such vector as 'i(vbl3)'\nNote:")
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.figures(log)


def test_timestep_too_small_fails():
    log = synthetic_log().replace("Note:", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\nNote:")
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.figures(log)


def test_missing_run_time_fails():
    log = synthetic_log().replace("Transient analysis time = 13.0", "")
    with pytest.raises(bench.BenchError, match="found 0"):
        bench.figures(log)


def test_zero_run_time_fails():
    with pytest.raises(bench.BenchError, match="cannot be a run"):
        bench.figures(synthetic_log(seconds=0))


def test_nan_current_fails():
    log = synthetic_log().replace("-1.440000e-04", "nan", 1)
    with pytest.raises(bench.BenchError, match="finite"):
        bench.figures(log)


# netlist ports

def subcircuit(ports):
    return f"* core\n.subckt core16 {' '.join(ports)}\nxr0c0 a b c bitcell\n.ends core16\n"


def test_ports_in_another_order_and_wrapped_are_read():
    ports = list(reversed(bench.port_names()))
    text = f".subckt core16 {' '.join(ports[:20])}\n+ {' '.join(ports[20:])}\n.ends\n"
    assert bench.read_ports(text) == ports


def test_missing_port_fails():
    ports = [p for p in bench.port_names() if p != "VSSC0"]
    with pytest.raises(bench.BenchError, match="missing \\['vssc0'\\]"):
        bench.read_ports(subcircuit(ports))


def test_unexpected_port_fails():
    with pytest.raises(bench.BenchError, match="unexpected \\['vsub'\\]"):
        bench.read_ports(subcircuit(bench.port_names() + ["VSUB"]))


def test_netlist_without_the_core_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit core16"):
        bench.read_ports(".subckt bitcell BL BLB WL VDD GND VSS\n.ends\n")


# deck

def test_deck_ends_at_last_measurement_and_saves_only_measured_sources():
    text = bench.deck("header.spice", "cells.spice", bench.port_names(), 1.8)
    last = max(end for _, (_, end) in bench.measures(bench.schedule()).values())
    assert f"tran {bench.MAX_STEP_PS}p {round(last * 1e12)}p 0 {bench.MAX_STEP_PS}p" in text
    saved = next(l for l in text.splitlines() if l.startswith(".save")).split()[1:]
    measured = {f"i({source})" for source, _ in bench.measures(bench.schedule()).values()}
    assert set(saved) == measured


def test_deck_raises_the_cluster_ground_before_the_second_read():
    text = bench.deck("header.spice", "cells.spice", bench.port_names(), 1.8)
    ground = next(l for l in text.splitlines() if l.startswith("vvssc0"))
    noise_read = next(p for p in bench.schedule() if p.name == "read_noise")
    rise_end = bench.ground_step_ps(bench.schedule()) + bench.RAMP_PS
    assert f"{rise_end}p 0.1)" in ground and rise_end < noise_read.start_ps


# command line and run

def test_missing_ngspice_output_fails(tmp_path, capsys):
    assert bench.main(["--log", str(tmp_path / "absent.log")]) == 1
    assert "cannot read the ngspice output" in capsys.readouterr().err


def test_empty_ngspice_output_fails(tmp_path, capsys):
    (tmp_path / "empty.log").write_text("")
    assert bench.main(["--log", str(tmp_path / "empty.log")]) == 1
    assert "found 0" in capsys.readouterr().err


def test_log_prints_each_value_under_its_name(tmp_path, capsys):
    (tmp_path / "run.log").write_text(synthetic_log())
    assert bench.main(["--log", str(tmp_path / "run.log")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert sum(l.startswith("cell_ua = ") for l in out) == 16
    assert "flips = 0" in out


# A small core16: each cell an access device on each side, each tracking
# cell one, and a coupling from every wordline and enable line to a bitline
# and from every storage node to its wordline.
def small_core():
    lines = [f".subckt core16 {' '.join(bench.port_names())}"]
    for r in range(bench.ROWS):
        for c in range(bench.COLUMNS):
            lines += [f"Xa{r}_{c} BL[{c}] WL[{r}] xr{r}c{c}_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                      f"Xb{r}_{c} BLB[{c}] WL[{r}] xr{r}c{c}_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                      f"Cq{r}_{c} xr{r}c{c}_q WL[{r}]__a 0.02f"]
        lines.append(f"Cw{r} WL[{r}]__a BL[{r}] 0.1f")
        lines.append(f"Rw{r} WL[{r}] WL[{r}]__a 40")
    for k in range(bench.CLUSTERS):
        for g in range(4):
            lines += [f"Xt{k}_{g} DBL EN{k}[{g}] xt{k}{g}_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                      f"Ce{k}_{g} EN{k}[{g}] BL[{8 + g}] 0.3f"]
    lines += ["Cs VDD DBL 1f", "Cg VSSC0 BL[0] 0.5f", ".ends core16"]
    return "* small core16\n" + "\n".join(lines) + "\n"


# in fF, because pytest.approx holds anything under 1e-12 equal to zero
def capacitors(path):
    netlist = parse(Path(path).read_text(), "core16")
    return {tuple(sorted((c.a, c.b))): c.value * 1e15 for c in netlist.capacitors}


def test_bench_grounds_the_quiet_nets_of_its_read(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(small_core())
    built = capacitors(bench.build_read_aware(source, tmp_path / "run", bench.bench_quiet_nets()))
    # row 3's cells and wordline and cluster 0's enables move, and the bitlines are held
    assert built[("WL[3]__a", "xr3c5_q")] == pytest.approx(0.02)
    assert ("BL[3]", "WL[3]__a") not in built and built[("0", "WL[3]__a")] == pytest.approx(0.1)
    assert ("WL[4]__a", "xr4c5_q") not in built and built[("0", "xr4c5_q")] == pytest.approx(0.02)
    assert built[("0", "WL[4]__a")] == pytest.approx(16 * 0.02 + 0.1)
    assert built[("0", "EN1[2]")] == pytest.approx(0.3) and built[("0", "EN0[2]")] == pytest.approx(0.3)
    # a held line is quiet, so VDD's coupling to the dummy bitline goes to ground too
    assert built[("0", "VDD")] == pytest.approx(1.0)
    assert built[("0", "VSSC0")] == pytest.approx(0.5)
    assert built[("0", "BL[3]")] == pytest.approx(0.1)


def test_quiet_nets_of_a_read_of_two_clusters():
    names, patterns = bench.quiet_nets({3, 12}, {0, 1})
    assert "WL[3]" not in names and "WL[12]" not in names and "WL[4]" in names
    assert not any(name.startswith("EN") for name in names)
    assert r"xr3c\d+_qb?" not in patterns and r"xr4c\d+_qb?" in patterns and len(patterns) == bench.ROWS - 2


def test_bench_without_a_quiet_net_fails(tmp_path, capsys, monkeypatch):
    source = tmp_path / "core.spice"
    source.write_text(small_core().replace("EN1[3]", "EN1_3"))
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(source))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main([]) == 1
    assert "no net EN1[3] in core16" in capsys.readouterr().err


def signoff_environment(tmp_path, monkeypatch, ngspice_script):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    if ngspice_script is not None:
        fake = binaries / "ngspice"
        fake.write_text("#!/bin/sh\n" + ngspice_script)
        fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(small_core())
    monkeypatch.setenv("PATH", str(binaries))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "echo 'Error: singular matrix'\nexit 1\n")
    assert bench.main([]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_bench_simulates_its_read_aware_netlist_in_its_run_folder(tmp_path, monkeypatch):
    signoff_environment(tmp_path, monkeypatch, "exit 0\n")
    assert bench.main([]) == 1
    built = tmp_path / "run" / bench.READ_AWARE
    assert f".include {built}" in (tmp_path / "run" / "bench.spice").read_text().splitlines()
    assert ("BL[3]", "WL[3]__a") in capacitors(tmp_path / "cells.spice")
    assert ("BL[3]", "WL[3]__a") not in capacitors(built)


def test_silent_simulation_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "exit 0\n")
    assert bench.main([]) == 1
    assert "measurement section" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, None)
    assert bench.main([]) == 1
    assert "not on the PATH" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert bench.main([]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
