from pathlib import Path

import pytest

from aketrack.study import tracking
from aketrack.benches.run_figures import Figure

FIXTURES = Path(__file__).resolve().parent / "fixtures"
TABLES = {1: FIXTURES / "tracking_table1.csv", 2: FIXTURES / "tracking_table2.csv",
          3: FIXTURES / "tracking_table3.csv"}
KEEP = 1 - 19.6 / 79.5


@pytest.mark.parametrize("table", [1, 2, 3])
def test_paper_tables_reproduce(table):
    rows = tracking.read_paper_table(TABLES[table], table)
    assert len(rows) == (3 if table == 1 else 6)
    for row in rows:
        sense, passes = tracking.reproduce(row, table)
        assert sense == pytest.approx(row.printed_sense_ua, abs=0.2), row.case
        assert passes == row.printed_pass, row.case


def test_table_one_needs_the_rescaled_spread():
    rows = {row.case: row for row in tracking.read_paper_table(TABLES[1], 1)}
    high = rows["I_TRACK > I_TYP"].currents
    low = rows["I_TRACK < I_TYP"].currents
    plain = [tracking.sense_current_of_tail(c["i_tail_ua"], c["i_track_ua"], c["i_typ_ua"]) for c in (high, low)]
    assert plain == pytest.approx([66.0, 54.0], abs=1e-9)
    rescaled = [tracking.table_one_sense(c["i_typ_ua"], c["i_tail_ua"], c["i_track_ua"]) for c in (high, low)]
    assert rescaled == pytest.approx([85.6 * KEEP, 73.6 * KEEP], abs=1e-9)
    assert rescaled == pytest.approx([64.5, 55.5], abs=0.05)


def test_the_tie_passes_only_after_rounding():
    # the tie written as I_TRACK times I_TAIL over I_TYP, the rescaled form of equation 4
    sense = 79.5 * 59.9 / 79.5
    assert sense > 59.9
    assert tracking.senses_tail(sense, 59.9)


def test_equations_by_hand():
    assert tracking.track_current([70.0, 80.0, 90.0, 100.0]) == pytest.approx(85.0)
    assert tracking.noisy_spread(19.6, 59.6, 79.5) == pytest.approx(19.6 * 59.6 / 79.5)
    assert tracking.noisy_sense_current(59.6, 19.6, 79.5) == pytest.approx(59.6 - 19.6 * 59.6 / 79.5)
    with pytest.raises(tracking.TrackingError, match="no tracking cell currents"):
        tracking.track_current([])


@pytest.mark.parametrize("sense, tail, passes", [
    (59.9, 59.9, True),
    (60.0, 59.9, False),
    (59.8, 59.9, True),
    (59.94, 59.9, True),
    (59.96, 59.9, False),
])
def test_verdict_boundary(sense, tail, passes):
    assert tracking.senses_tail(sense, tail) == passes


@pytest.mark.parametrize("offset, passes", [(0.1, False), (0.0, True), (-0.1, True)])
def test_noise_row_just_past_the_boundary_from_the_tracking_side(offset, passes):
    tail = 51.6
    track_noise = (tail + offset) / KEEP
    sense = tracking.table_noise_sense(track_noise)
    assert sense == pytest.approx(tail + offset, abs=1e-9)
    assert tracking.senses_tail(sense, tail) == passes


@pytest.mark.parametrize("tail, passes", [(52.4, False), (52.5, True), (52.6, True)])
def test_noise_row_just_past_the_boundary_from_the_tail_side(tail, passes):
    row = tracking.PaperRow("VSS+", {"i_track_ua": 79.5, "i_tail_ua": tail, "i_track_noise_ua": 69.7}, 52.5, passes)
    assert tracking.reproduce(row, 2)[1] == passes


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


HEADING = "case,i_track_ua,i_tail_ua,i_track_noise_ua,i_sense_noise_ua,sensing\n"


@pytest.mark.parametrize("text, message", [
    ("", "holds no table"),
    ("# only a comment\n", "holds no table"),
    ("case,i_track_ua,i_tail_ua\nVSS+,79.5,51.6\n", "columns"),
    (HEADING, "no rows"),
    (HEADING + "VSS+,79.5,51.6,69.7,52.5\n", "5 fields, not 6"),
    (HEADING + "VSS+,79.5,fifty,69.7,52.5,Fail\n", "'fifty' is not a number"),
    (HEADING + "VSS+,79.5,51.6,69.7,52.5,Maybe\n", "neither Pass nor Fail"),
    (HEADING + "VSS+,79.5,-51.6,69.7,52.5,Fail\n", "not a cell current"),
    (HEADING + "VSS+,79.5,nan,69.7,52.5,Fail\n", "not a cell current"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(tracking.TrackingError, match=message):
        tracking.read_paper_table(write(tmp_path, text), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tracking.TrackingError, match="cannot read Table 2"):
        tracking.read_paper_table(tmp_path / "absent.csv", 2)


def test_noise_table_off_the_design_point_fails(tmp_path):
    path = write(tmp_path, HEADING + "VSS+,80.0,51.6,69.7,52.5,Fail\n")
    row = tracking.read_paper_table(path, 2)[0]
    with pytest.raises(tracking.TrackingError, match="not Table 1's 79.5 uA"):
        tracking.reproduce(row, 2)


def run(corner, sample, cells, cells_noise, tracks, tracks_noise):
    figures = [Figure("cell_ua", value, corner, sample) for value in cells]
    figures += [Figure(f"track_k{k}_ua", tracks[k], corner, sample) for k in tracking.STEPS]
    figures += [Figure("cell_noise_ua", value, corner, sample) for value in cells_noise]
    figures += [Figure(f"track_k{k}_noise_ua", tracks_noise[k], corner, sample) for k in tracking.STEPS]
    return figures


def nominal(corner, cell, cell_noise, per_track, per_track_noise):
    return run(corner, None, [cell] * 16, [cell_noise] * 16,
               {k: per_track[k] * k for k in tracking.STEPS},
               {k: per_track_noise[k] * k for k in tracking.STEPS})


def samples(count, weakest=None):
    figures = []
    for n in range(1, count + 1):
        cells = [100.0 + c for c in range(16)]
        noisy = [80.0 + c for c in range(16)]
        if weakest and n == weakest[0]:
            cells[3], noisy[3] = weakest[1], weakest[2]
        figures += run("tt", n, cells, noisy, {k: 100.0 * k for k in tracking.STEPS},
                       {k: 80.0 * k for k in tracking.STEPS})
    return figures


FLAT = {k: 100.0 for k in tracking.STEPS}


def test_own_table_by_hand():
    per_track_noise = {4: 84.0, 5: 84.5, 6: 85.0, 8: 83.0}
    figures = nominal("tt", 100.0, 85.0, FLAT, per_track_noise) + samples(3, weakest=(2, 75.0, 60.0))
    rows, tails = tracking.own_table(figures, ["tt"], samples=3)
    tail = tails["tt"]

    # 48 cells of 100 to 115 uA with one at 75 uA, median 107.5 uA; noisy 80 to 95 with one at 60, median 87.5
    assert tail.cells == 48
    assert tail.ratio == pytest.approx(75.0 / 107.5)
    assert tail.noise_ratio == pytest.approx(60.0 / 87.5)
    row = rows[0]
    tail_ua = 100.0 * 75.0 / 107.5
    tail_noise_ua = 85.0 * 60.0 / 87.5
    spread = 100.0 - tail_ua
    assert row.k == 6
    assert row.tail_ua == pytest.approx(tail_ua)
    assert row.sense_ua == pytest.approx(tail_ua)
    assert row.sense_noise_ua == pytest.approx(85.0 * (1 - spread / 100.0))
    assert row.tail_noise_ua == pytest.approx(tail_noise_ua)
    assert row.margin_noise_ua == pytest.approx(tail_noise_ua - 85.0 * tail_ua / 100.0)
    assert row.static_sense_noise_ua == pytest.approx(tail_ua)
    assert not tracking.senses_tail(row.static_sense_noise_ua, row.tail_noise_ua)
    assert row.share == pytest.approx(tail_noise_ua / (85.0 * tail_ua / 100.0))
    assert row.static_share == pytest.approx(tail_noise_ua / tail_ua)
    assert row.tail_corner == "tt"


def test_study_tail_serves_its_own_corner_only():
    figures = (nominal("tt", 100.0, 85.0, FLAT, FLAT) + nominal("ss", 50.0, 40.0, FLAT, FLAT)
               + nominal("ff", 200.0, 180.0, FLAT, FLAT) + samples(3, weakest=(2, 75.0, 60.0)))
    study = [Figure(f.name, f.value * 0.5, "ss", f.sample) for f in samples(3, weakest=(1, 70.0, 50.0))]
    rows, tails = tracking.own_table(figures, ["tt", "ss", "ff"], samples=3, study=study)
    by_corner = {row.corner: row for row in rows}
    assert [by_corner[c].tail_corner for c in ("tt", "ss", "ff")] == ["tt", "ss", "tt"]
    assert tails["ss"].ratio == pytest.approx(35.0 / 53.75)
    assert by_corner["ss"].tail_ua == pytest.approx(50.0 * 35.0 / 53.75)
    assert by_corner["ff"].tail_ua == pytest.approx(200.0 * 75.0 / 107.5)


def test_study_at_an_unnamed_corner_fails():
    figures = nominal("tt", 100.0, 85.0, FLAT, FLAT) + samples(3)
    study = [Figure(f.name, f.value, "nokit_corner", f.sample) for f in samples(3)]
    with pytest.raises(tracking.TrackingError, match="which the limits do not name"):
        tracking.own_table(figures, ["tt"], samples=3, study=study)


def test_short_study_fails():
    figures = nominal("tt", 100.0, 85.0, FLAT, FLAT) + nominal("ss", 50.0, 40.0, FLAT, FLAT) + samples(3)
    study = [Figure(f.name, f.value, "ss", f.sample) for f in samples(2)]
    with pytest.raises(tracking.TrackingError, match="2 mismatch samples at ss, not 3"):
        tracking.own_table(figures, ["tt", "ss"], samples=3, study=study)


def make_row(k, track_noise):
    return tracking.Row("tt", k, 100.0, 75.0, 100.0, 75.0, track_noise, 63.0, track_noise * 0.75, 75.0, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_margin_in_either_order(order):
    rows = [make_row(4, 84.0), make_row(6, 86.0)][::order]
    assert tracking.worst(rows).k == 6


def test_worst_of_nothing_fails():
    with pytest.raises(tracking.TrackingError, match="no rows"):
        tracking.worst([])


def test_missing_corner_fails():
    figures = nominal("tt", 100.0, 85.0, FLAT, FLAT) + samples(3)
    with pytest.raises(tracking.TrackingError, match="no nominal cells run at corner ss_1v62_125"):
        tracking.own_table(figures, ["tt", "ss_1v62_125"], samples=3)


def test_missing_sample_fails():
    figures = nominal("tt", 100.0, 85.0, FLAT, FLAT) + samples(2)
    with pytest.raises(tracking.TrackingError, match="2 mismatch samples at tt, not 3"):
        tracking.own_table(figures, ["tt"], samples=3)


def test_short_run_fails():
    figures = nominal("tt", 100.0, 85.0, FLAT, FLAT)[1:] + samples(3)
    with pytest.raises(tracking.TrackingError, match="15 values of cell_ua, not 16"):
        tracking.own_table(figures, ["tt"], samples=3)


def test_missing_tracking_figure_fails():
    figures = [f for f in nominal("tt", 100.0, 85.0, FLAT, FLAT) if f.name != "track_k5_noise_ua"] + samples(3)
    with pytest.raises(tracking.TrackingError, match="0 values of track_k5_noise_ua"):
        tracking.own_table(figures, ["tt"], samples=3)


def write_runs(folder, figures):
    runs = {}
    for figure in figures:
        name = figure.corner if figure.sample is None else f"{figure.corner}_sample_{figure.sample}"
        runs.setdefault(name, []).append(f"{figure.name} = {figure.value:.3f}")
    for name, lines in runs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "figures.txt").write_text("\n".join(lines) + "\n")


LIMITS = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


def test_main_writes_the_table(tmp_path, capsys):
    write_runs(tmp_path / "cells", nominal("tt", 100.0, 85.0, FLAT, FLAT) + samples(3, weakest=(1, 75.0, 60.0)))
    (tmp_path / "limits.toml").write_text(LIMITS)
    output = tmp_path / "table.rst"
    code = tracking.main(["--runs", str(tmp_path / "cells"), "--limits", str(tmp_path / "limits.toml"),
                          "--samples", "3", "--output", str(output)])
    assert code == 0
    assert "I_SENSE-NOISE" in output.read_text()
    assert capsys.readouterr().out.startswith("tt")


def test_main_fails_on_an_unparsed_line(tmp_path, capsys):
    write_runs(tmp_path / "cells", nominal("tt", 100.0, 85.0, FLAT, FLAT) + samples(3))
    with (tmp_path / "cells" / "tt" / "figures.txt").open("a") as handle:
        handle.write("cell_ua 101.0\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    code = tracking.main(["--runs", str(tmp_path / "cells"), "--limits", str(tmp_path / "limits.toml"),
                          "--samples", "3"])
    assert code == 1
    assert "unparsed line" in capsys.readouterr().err


def test_main_fails_without_corners(tmp_path, capsys):
    write_runs(tmp_path / "cells", nominal("tt", 100.0, 85.0, FLAT, FLAT) + samples(3))
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    code = tracking.main(["--runs", str(tmp_path / "cells"), "--limits", str(tmp_path / "limits.toml"),
                          "--samples", "3"])
    assert code == 1
    assert "names no corners" in capsys.readouterr().err
