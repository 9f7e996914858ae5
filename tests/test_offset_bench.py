from pathlib import Path

import pytest

from aketrack import models
from aketrack.benches import offset_bench as bench
from aketrack.benches import offset_point

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "netlist" / "sense_amp.spice"


def line(polarity, early, late, right_early=0, right_late=1, margin_early=1.79, margin_late=1.78):
    return f"decision {polarity} {early} {late} {right_early} {right_late} {margin_early} {margin_late}"


def log(*lines):
    return "\n".join(["Circuit: sense amplifier offset and isolation lag", *lines, ""])


def test_figures_from_both_polarities():
    bl, blb = bench.decisions(log(line(1, 0.0299, 0.0301), line(-1, 0.0099, 0.0101)), 1.8)
    figures = bench.figures(bl, blb)
    assert figures["split_bl_mv"] == pytest.approx(30.0)
    assert figures["split_blb_mv"] == pytest.approx(10.0)
    assert figures["offset_mv"] == pytest.approx(10.0)
    assert figures["lag_mv"] == pytest.approx(20.0)


def test_offset_changes_sign_when_the_polarities_swap():
    bl, blb = bench.decisions(log(line(-1, 0.0299, 0.0301), line(1, 0.0099, 0.0101)), 1.8)
    figures = bench.figures(bl, blb)
    assert figures["offset_mv"] == pytest.approx(-10.0)
    assert figures["lag_mv"] == pytest.approx(20.0)


def test_negative_split_is_kept():
    bl, blb = bench.decisions(log(line(1, -0.0121, -0.0119), line(-1, 0.0399, 0.0401)), 1.8)
    assert bench.figures(bl, blb)["split_bl_mv"] == pytest.approx(-12.0)


def test_right_at_the_earliest_sae_fails():
    with pytest.raises(bench.BenchError, match="already right at the earliest SAE"):
        bench.decisions(log(line(1, 0.0299, 0.0301, right_early=1), line(-1, 0.0099, 0.0101)), 1.8)


def test_wrong_at_the_latest_sae_fails():
    with pytest.raises(bench.BenchError, match="BLB falling the decision is still wrong"):
        bench.decisions(log(line(1, 0.0299, 0.0301), line(-1, 0.0099, 0.0101, right_late=0)), 1.8)


def test_outputs_just_under_half_the_supply_apart_fail():
    with pytest.raises(bench.BenchError, match="within half the supply"):
        bench.decisions(log(line(1, 0.0299, 0.0301, margin_early=0.899), line(-1, 0.0099, 0.0101)), 1.8)
    bench.decisions(log(line(1, 0.0299, 0.0301, margin_early=0.901), line(-1, 0.0099, 0.0101)), 1.8)


def test_bracket_just_wider_than_the_resolution_fails():
    with pytest.raises(bench.BenchError, match="search ended with splits"):
        bench.decisions(log(line(1, 0.0290, 0.030001), line(-1, 0.0099, 0.0101)), 1.8)
    bench.decisions(log(line(1, 0.0290, 0.029999), line(-1, 0.0099, 0.0101)), 1.8)


def test_reversed_bracket_fails():
    with pytest.raises(bench.BenchError, match="search ended with splits"):
        bench.decisions(log(line(1, 0.0301, 0.0299), line(-1, 0.0099, 0.0101)), 1.8)


def test_missing_polarity_fails():
    with pytest.raises(bench.BenchError, match="no decision line for BLB falling"):
        bench.decisions(log(line(1, 0.0299, 0.0301)), 1.8)


def test_repeated_polarity_fails():
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.decisions(log(line(1, 0.0299, 0.0301), line(1, 0.0299, 0.0301), line(-1, 0.0099, 0.0101)), 1.8)


def test_garbled_number_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.decisions(log(line(1, "0.02x9", 0.0301), line(-1, 0.0099, 0.0101)), 1.8)


def test_ngspice_error_fails():
    text = log("Error: no such vector v(out)", line(1, 0.0299, 0.0301), line(-1, 0.0099, 0.0101))
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.decisions(text, 1.8)


def test_sink_of_the_corner(tmp_path):
    table = tmp_path / "sinks.csv"
    table.write_text("# made here\ncorner,median_ua\ntt,135.20\nss_1v62_m40,91.67\n")
    assert bench.sink_ua(table, "ss_1v62_m40") == pytest.approx(91.67)


@pytest.mark.parametrize("text, message", [
    ("corner,median_ua\ntt,135.20\n", "no row for corner nokit_tt"),
    ("corner,median_ua\nnokit_tt,0\n", "discharges nothing"),
    ("corner,median_ua\nnokit_tt,1x5\n", "is not a number"),
    ("corner,current\nnokit_tt,135\n", "columns corner and median_ua"),
    ("", "columns corner and median_ua"),
])
def test_bad_sink_table_fails(tmp_path, text, message):
    table = tmp_path / "sinks.csv"
    table.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.sink_ua(table, "nokit_tt")


def test_missing_sink_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.sink_ua(tmp_path / "absent.csv", "tt")


def test_committed_table_holds_every_corner():
    for corner in ("tt", "ss_1v62_m40", "ff_1v98_125"):
        assert bench.sink_ua(ROOT / bench.SINKS, corner) > 50


def test_deck_puts_the_corner_after_the_title(tmp_path):
    text = bench.deck("h.spice", "n.spice", 91.67, 20.19, ROOT / bench.DECK).splitlines()
    assert text[0] == "sense amplifier offset and isolation lag"
    assert text[1:4] == [".include h.spice", ".include n.spice", ".param isink=91.67u cbl=20.19f"]


def test_deck_without_title_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(".param x=1\n.end\n")
    with pytest.raises(bench.BenchError, match="no title line"):
        bench.deck("h.spice", "n.spice", 91.67, 20.19, template)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# The second simulation: plain runs 2 mV either side of the bench's split,
# on the schematic at tt sample 1, must change the decision with the right sense.
def test_plain_runs_change_the_decision_at_the_bench_split(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures, results = offset_point.study(SCHEMATIC, 1, tmp_path, 4)
    text, changes = offset_point.report(figures, results, 1)
    assert changes, text
    for (_, _, target, _), point, _ in results:
        assert point["split_mv"] == pytest.approx(target, abs=offset_point.AIM_MV)


def test_bench_on_the_schematic_at_tt(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    header = tmp_path / "header.spice"
    header.write_text(models.header("tt", "tt", 1.8, 27, 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    assert bench.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"offset_mv", "lag_mv", "split_bl_mv", "split_blb_mv"}
    assert float(printed["offset_mv"]) == pytest.approx((float(printed["split_bl_mv"]) - float(printed["split_blb_mv"])) / 2, abs=0.002)
    assert 0 < float(printed["lag_mv"]) < 60


def point_results(lags, rights=(True, False, True, False)):
    jobs = [(1, 1, 26.27, "bl_above"), (1, -1, 22.27, "bl_below"), (-1, 1, 14.65, "blb_above"), (-1, -1, 10.65, "blb_below")]
    results = []
    for job, lag, right in zip(jobs, lags, rights):
        split = job[2]
        results.append((job, {"split_mv": split, "latch_mv": split - lag, "out": 0.0, "outb": 1.8}, right))
    return results


FIGURES = {"offset_mv": 5.81, "lag_mv": 18.46, "split_bl_mv": 24.27, "split_blb_mv": 12.65}


def test_point_report_passes_with_the_lag_under_the_direct_one():
    text, ok = offset_point.report(FIGURES, point_results([30.6, 29.7, 32.2, 31.2]), 1)
    assert ok, text
    assert "from 29.70 to 32.20 mV" in text


@pytest.mark.parametrize("lags", [[18.45, 29.7, 32.2, 31.2], [30.6, 29.7, 32.2, 18.45]])
def test_point_report_fails_with_a_direct_lag_just_under_the_bench(lags):
    text, ok = offset_point.report(FIGURES, point_results(lags), 1)
    assert not ok
    assert "does NOT lie" in text


def test_point_report_passes_with_a_direct_lag_just_over_the_bench():
    _, ok = offset_point.report(FIGURES, point_results([18.47, 29.7, 32.2, 31.2]), 1)
    assert ok


def test_point_report_fails_with_a_negative_bench_lag():
    figures = dict(FIGURES, lag_mv=-0.01)
    _, ok = offset_point.report(figures, point_results([30.6, 29.7, 32.2, 31.2]), 1)
    assert not ok


@pytest.mark.parametrize("rights", [(True, True, True, False), (True, False, False, False), (False, True, True, False)])
def test_point_report_fails_when_the_decision_does_not_change(rights):
    text, ok = offset_point.report(FIGURES, point_results([30.6, 29.7, 32.2, 31.2], rights), 1)
    assert not ok
    assert "does NOT change" in text


@pytest.mark.parametrize("polarity, out, outb, right", [(1, 0.0, 1.8, True), (1, 1.8, 0.0, False),
                                                        (-1, 1.8, 0.0, True), (-1, 0.0, 1.8, False)])
def test_lower_line_reads_as_the_value_that_discharges_it(polarity, out, outb, right):
    assert offset_point.reads_falling_line({"out": out, "outb": outb}, polarity, 1.8) is right


@pytest.mark.parametrize("polarity, out, outb", [(1, 0.0, 0.899), (1, 0.901, 1.8), (-1, 0.899, 0.0), (-1, 1.8, 0.901)])
def test_outputs_just_under_half_the_supply_apart_do_not_read(polarity, out, outb):
    assert offset_point.reads_falling_line({"out": out, "outb": outb}, polarity, 1.8) is False


@pytest.mark.parametrize("polarity, out, outb", [(1, 0.0, 0.901), (-1, 0.901, 0.0)])
def test_outputs_just_over_half_the_supply_apart_read(polarity, out, outb):
    assert offset_point.reads_falling_line({"out": out, "outb": outb}, polarity, 1.8) is True


def test_point_deck_without_control_block_fails():
    with pytest.raises(offset_point.PointError, match="no control block"):
        offset_point.point_deck("title\n.end\n", 1, 410e-12)


def test_point_study_without_model_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert offset_point.main(["--netlist", str(SCHEMATIC), "--folder", str(tmp_path / "run")]) == 2
    assert "missing" in capsys.readouterr().err


def test_point_study_writes_the_samples_header(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(offset_point.ngspice, "run", lambda folder, name, text: "")
    with pytest.raises(bench.BenchError):
        offset_point.study(SCHEMATIC, 3, tmp_path, 1)
    assert (tmp_path / "header.spice").read_text() == models.header("tt", "tt", 1.8, 27, 3)
