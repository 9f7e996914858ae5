import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.checks import strap_check as check  # noqa: E402

CORE16 = ROOT / "build" / "gds" / "core16.gds"
FAULT = ROOT / "tests" / "faults" / "strap_removed.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

HEIGHT = 3.105
WIDTHS = {"strap": 1.2, "bitcell": 2.33, "trackcell": 2.33, "clamp": 3.64}
ROW16 = "S 4 S 4 C 4 S 4 S"


def core16_path():
    assert CORE16.is_file(), f"{CORE16} is missing, make test builds it before the tests"
    return CORE16


def core16_layout():
    layout = db.Layout()
    layout.read(str(core16_path()))
    return layout


def row_of(inst):
    return round(inst.dbbox().center().y // HEIGHT)


def without(layout, row, names, x=None):
    top = layout.cell("core16")
    doomed = [inst for inst in top.each_inst()
              if inst.cell.name in names and row_of(inst) == row
              and (x is None or abs(inst.dbbox().left - x) < 1e-6)]
    assert doomed
    for inst in doomed:
        inst.delete()
    return layout


def write(layout, path):
    layout.write(str(path))
    return path


def synthetic(rows, name="core16", extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    cells = {}
    for cell_name, width in WIDTHS.items():
        cell = layout.create_cell(cell_name)
        bottom = 0.085 if cell_name == "clamp" else 0.0
        cell.shapes(layer).insert(db.DBox(0, bottom, width, HEIGHT))
        cells[cell_name] = cell
    top = layout.create_cell(name)

    def place(cell_name, x, row):
        if cell_name not in cells:
            cells[cell_name] = layout.create_cell(cell_name)
            cells[cell_name].shapes(layer).insert(db.DBox(0, 0, WIDTHS["bitcell"], HEIGHT))
        flipped = row % 2 == 1
        y = (row + 1) * HEIGHT if flipped else row * HEIGHT
        top.insert(db.DCellInstArray(cells[cell_name].cell_index(), db.DCplxTrans(1, 0, flipped, x, y)))

    # S a strap, C the cluster column, a number that many bitcells, - a gap of one strap width
    for row, spec in enumerate(rows):
        if spec is None:
            continue
        x = 0.0
        for word in spec.split():
            if word == "-":
                x += WIDTHS["strap"]
                continue
            names = {"S": ["strap"], "C": ["trackcell", "clamp"]}.get(word) or ["bitcell"] * int(word)
            for cell_name in names:
                place(cell_name, x, row)
                x += WIDTHS[cell_name]
    for cell_name, x, row in extra:
        place(cell_name, x, row)
    return layout


def report(layout, pitch=8, name="core16"):
    return check.check_core(check.read_core(layout, name), pitch)


def failures(layout, pitch=8):
    return report(layout, pitch).failures


# real core16

def test_clean_core16_passes(capsys):
    assert check.main([str(core16_path()), "--pitch", "8"]) == 0
    out, err = capsys.readouterr()
    assert len([line for line in out.splitlines() if line.startswith("row ")]) == 16
    assert "row 5: straps at x = 0.000 10.520 36.330 46.850 um, data columns 4 8* 4" in out
    assert "all 16 rows of core16 have a strap at each edge" in err


def test_strap_positions_of_core16_by_hand():
    core = check.read_core(core16_layout())
    straps = [0.0, 1.2 + 4 * 2.33, 10.52 + 1.2 + 8 * 2.33 + (2.33 + 3.64), 36.33 + 1.2 + 4 * 2.33]
    width = 46.85 + 1.2
    assert straps == pytest.approx([0.0, 10.52, 36.33, 46.85])
    assert (core.right - core.left) * core.dbu == pytest.approx(width)
    assert width == pytest.approx(48.05)
    for row in core.rows:
        found = [item.left * core.dbu for item in check.scan(row.items).straps]
        assert found == pytest.approx(straps)


def test_both_scan_orders_agree_on_core16():
    core = check.read_core(core16_layout())
    assert len(core.rows) == 16
    for row in core.rows:
        forward = check.scan(row.items)
        backward = check.scan(row.items, backwards=True)
        assert forward == backward
        assert list(map(check.data_columns, forward.groups)) == [0, 4, 8, 4, 0]


def test_scan_does_not_depend_on_the_order_of_the_instances():
    row = check.read_core(core16_layout()).rows[3]
    shuffled = list(row.items)
    random.Random(5).shuffle(shuffled)
    assert check.scan(shuffled) == check.scan(row.items) == check.scan(shuffled[::-1], backwards=True)


@pytest.mark.parametrize("row, x, message", [
    (5, 10.52, "row 5: 12 data columns between straps at x = 0.000 um and x = 36.330 um, "
               "more than the pitch of 8"),
    (5, 0.0, "row 5: no edge strap at the left edge x = 0.000 um, the leftmost cell is bitcell at x = 1.200 um"),
    (10, 46.85, "row 10: no edge strap at the right edge x = 48.050 um, "
                "the rightmost cell is bitcell at x = 44.520 um"),
])
def test_core16_with_one_strap_removed_fails_on_that_row(tmp_path, capsys, row, x, message):
    path = write(without(core16_layout(), row, {"strap"}, x), tmp_path / "core16.gds")
    assert check.main([str(path), "--pitch", "8"]) == 1
    err = capsys.readouterr().err
    assert message in err
    assert "1 of 16 rows of core16 fail" in err


def test_core16_with_its_top_row_removed_fails(tmp_path, capsys):
    layout = without(core16_layout(), 15, set(WIDTHS))
    path = write(layout, tmp_path / "core16.gds")
    assert check.main([str(path), "--pitch", "8"]) == 1
    assert "row 15: no cells between y = 46.575 um and y = 49.680 um" in capsys.readouterr().err


def test_planted_missing_strap_fails_after_a_build(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug:")
    tree = tmp_path / "tree"
    for folder in ("cells", "tiler"):
        shutil.copytree(ROOT / folder, tree / folder)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True, capture_output=True)
    build = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tiler/build.tcl"],
                           cwd=tree, env=dict(os.environ, AKETRACK_BUILD=str(tmp_path / "build")),
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([sys.executable, "-m", "aketrack.checks.strap_check", str(tmp_path / "build/gds/core16.gds"),
                          "--pitch", "8"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert ("row 5: 12 data columns between straps at x = 0.000 um and x = 36.330 um, more than the pitch of 8"
            in run.stderr)
    assert "1 of 16 rows of core16 fail" in run.stderr


# pitch

@pytest.mark.parametrize("spec, pitch", [
    (ROW16, 8),
    ("S 8 S 4 C 4 S 8 S", 8),
    ("S 2 S 2 C 2 S 2 S", 4),
    ("S 4 S 8 S 4 C 4 S 8 S 4 S", 8),
])
def test_segments_of_at_most_the_pitch_pass(spec, pitch):
    assert failures(synthetic([spec] * 4), pitch) == []


@pytest.mark.parametrize("spec, pitch, message", [
    (ROW16, 7, "row 2: 8 data columns between straps at x = 10.520 um and x = 36.330 um, "
               "more than the pitch of 7"),
    ("S 9 S 4 C 4 S 8 S", 8, "row 2: 9 data columns between straps at x = 0.000 um and x = 22.170 um, "
                             "more than the pitch of 8"),
    ("S 8 S 4 C 4 S 9 S", 8, "row 2: 9 data columns between straps at x = 45.650 um and x = 67.820 um, "
                             "more than the pitch of 8"),
    ("S 4 S 4 C 5 S 4 S", 8, "row 2: 9 data columns between straps at x = 10.520 um and x = 38.660 um, "
                             "more than the pitch of 8"),
])
def test_one_data_column_past_the_pitch_fails(spec, pitch, message):
    assert message in failures(synthetic([spec] * 4), pitch)


def test_row_without_inner_straps_counts_from_edge_to_edge():
    messages = failures(synthetic([ROW16, "- 4 - 4 C 4 - 4 -"]))
    assert ("row 1: 16 data columns between the left edge at x = 0.000 um and the right edge at x = 48.050 um "
            "with no strap, more than the pitch of 8") in messages


# edge straps

@pytest.mark.parametrize("spec, side, message", [
    ("- 4 S 4 C 4 S 4 S", "left", "row 3: no edge strap at the left edge x = 0.000 um, "
                                  "the leftmost cell is bitcell at x = 1.200 um"),
    ("S 4 S 4 C 4 S 4 -", "right", "row 3: no edge strap at the right edge x = 48.050 um, "
                                   "the rightmost cell is bitcell at x = 44.520 um"),
])
def test_missing_edge_strap_fails_on_either_side(spec, side, message):
    rows = [ROW16] * 6
    rows[3] = spec
    messages = failures(synthetic(rows))
    assert messages == [message]
    assert report(synthetic(rows)).failing_rows == {3}


@pytest.mark.parametrize("spec, message", [
    ("4 S 4 C 4 S 4 S", "no edge strap at the left edge x = 0.000 um, the leftmost cell is bitcell "
                        "at x = 0.000 um"),
    ("S 4 S 4 C 4 S 4", "no edge strap at the right edge x = 46.850 um, the rightmost cell is bitcell "
                        "at x = 44.520 um"),
])
def test_core_without_an_edge_strap_column_fails(spec, message):
    messages = failures(synthetic([spec] * 2))
    assert f"row 0: {message}" in messages
    assert f"row 1: {message}" in messages


@pytest.mark.parametrize("x, message", [
    (-1.2, "row 1: no edge strap at the left edge x = -1.200 um, the leftmost strap stands at x = 0.000 um"),
    (48.05, "row 1: no edge strap at the right edge x = 49.250 um, the rightmost strap at x = 46.850 um "
            "ends at x = 48.050 um"),
])
def test_edge_strap_set_in_from_the_edge_fails(x, message):
    layout = synthetic([ROW16] * 2, extra=[("strap", x, 0)])
    assert failures(layout) == [message]


def test_overlapping_cells_make_the_scans_disagree():
    layout = synthetic([ROW16] * 2, extra=[("strap", 1.5, 0)])
    core = check.read_core(layout)
    assert check.scan(core.rows[0].items) != check.scan(core.rows[0].items, backwards=True)
    assert ("row 0: the left-to-right scan finds bitcell at x = 1.200 um where the right-to-left scan finds "
            "strap at x = 1.500 um, the two scans must agree") in failures(layout)


# cluster column

@pytest.mark.parametrize("spec, message", [
    ("S 4 C 4 S 4 S 4 S", "row 1: the cluster column at x = 10.520 um has 0 segments to its left "
                          "and 2 to its right, not the centre segment"),
    ("S 4 S 4 S 4 C 4 S", "row 1: the cluster column at x = 31.560 um has 2 segments to its left "
                          "and 0 to its right, not the centre segment"),
    ("S 4 S 4 S 4 S 4 S C", "row 1: the cluster column at x = 43.280 um has 4 segments to its left "
                            "and 0 to its right, not the centre segment"),
])
def test_cluster_column_outside_the_centre_segment_fails(spec, message):
    assert message in failures(synthetic([ROW16, spec, ROW16]))


@pytest.mark.parametrize("spec, segments, message", [
    ("S 5 S 3 C 4 S 4 S", "5 7* 4", "row 1: the cluster column at x = 21.040 um has 3 data columns to its left "
                                    "and 4 to its right within its strap segment, not the middle of its segment"),
    ("S 4 S 4 C 3 S 5 S", "4 7* 5", "row 1: the cluster column at x = 21.040 um has 4 data columns to its left "
                                    "and 3 to its right within its strap segment, not the middle of its segment"),
])
def test_inner_strap_swapped_with_the_column_beside_it_fails(spec, segments, message):
    result = report(synthetic([ROW16, spec, ROW16]))
    assert result.failures == [message]
    assert result.failing_rows == {1}
    assert result.lines[1].endswith(f"data columns {segments}")


# A row one column short would leave the edge straps short of a full row's
# edge, so every row of these cores is the same.
@pytest.mark.parametrize("spec, message", [
    ("S 4 S 3 C 4 S 4 S", "the cluster column at x = 18.710 um has 3 data columns to its left "
                          "and 4 to its right within its strap segment, not the middle of its segment"),
    ("S 4 S 4 C 3 S 4 S", "the cluster column at x = 21.040 um has 4 data columns to its left "
                          "and 3 to its right within its strap segment, not the middle of its segment"),
])
def test_cluster_column_one_data_column_off_the_middle_fails(spec, message):
    assert failures(synthetic([spec] * 2)) == [f"row 0: {message}", f"row 1: {message}"]


def test_cluster_column_in_the_middle_of_a_short_segment_passes():
    result = report(synthetic(["S 4 S 3 C 3 S 4 S"] * 2))
    assert result.failures == []
    assert result.lines[0].endswith("data columns 4 6* 4")


def test_core16_with_an_inner_strap_swapped_fails(tmp_path, capsys):
    layout = core16_layout()
    top = layout.cell("core16")
    row5 = [inst for inst in top.each_inst() if row_of(inst) == 5]
    strap = next(inst for inst in row5 if inst.cell.name == "strap" and abs(inst.dbbox().left - 10.52) < 1e-6)
    bitcell = next(inst for inst in row5 if inst.cell.name == "bitcell" and abs(inst.dbbox().left - 11.72) < 1e-6)
    strap.transform(db.DTrans(2.33, 0))
    bitcell.transform(db.DTrans(-1.2, 0))
    path = write(layout, tmp_path / "core16.gds")
    assert check.main([str(path), "--pitch", "8"]) == 1
    out, err = capsys.readouterr()
    assert "row 5: straps at x = 0.000 12.850 36.330 46.850 um, data columns 5 7* 4" in out
    assert ("row 5: the cluster column at x = 21.040 um has 3 data columns to its left and 4 to its right "
            "within its strap segment, not the middle of its segment") in err
    assert "1 failure, 1 of 16 rows of core16 fail" in err


def test_row_without_a_cluster_column_fails():
    messages = failures(synthetic([ROW16, "S 4 S 4 4 S 4 S"]))
    assert "row 1: no cluster column, no trackcell between x = 0.000 um and x = 48.050 um" in messages


def test_trackcell_without_its_clamp_fails():
    layout = synthetic([ROW16] * 2)
    top = layout.cell("core16")
    clamp = next(inst for inst in top.each_inst() if inst.cell.name == "clamp" and row_of(inst) == 1)
    clamp.delete()
    assert ("row 1: the cluster column needs one clamp at x = 23.370 um beside its trackcell at x = 21.040 um, "
            "the row has no clamp") in failures(layout)


# rows

@pytest.mark.parametrize("missing, place", [
    (0, "y = 0.000 um and y = 3.105 um"),
    (7, "y = 21.735 um and y = 24.840 um"),
])
def test_missing_row_fails(missing, place):
    rows = [ROW16] * 16
    rows[missing] = None
    assert failures(synthetic(rows)) == [f"row {missing}: no cells between {place}, "
                                         f"the core's rows run from y = 0.000 um to y = 49.680 um"]


@pytest.mark.xfail(strict=True, reason="the row count comes from the core's bounding box, so a core of bare "
                                       "cell instances that lacks its top row reads as a whole core of 15 rows")
def test_missing_top_row_of_bare_cells_fails():
    rows = [ROW16] * 16
    rows[15] = None
    assert failures(synthetic(rows))


def test_core_height_off_the_row_grid_fails():
    layout = synthetic([ROW16] * 2)
    layout.cell("core16").shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 7.0))
    assert failures(layout) == ["the core's top edge at y = 7.000 um is not a whole number of 3.105 um rows",
                                "row 2: no cells between y = 6.210 um and y = 9.315 um, "
                                "the core's rows run from y = 0.000 um to y = 7.000 um"]


def test_cell_off_the_row_grid_fails():
    layout = synthetic([ROW16] * 2)
    top = layout.cell("core16")
    strap = next(inst for inst in top.each_inst()
                 if inst.cell.name == "strap" and row_of(inst) == 0 and inst.dbbox().left == 0)
    strap.transform(db.DTrans(0, 1.0))
    assert ("strap at x = 0.000 um, y = 1.000 to 4.105 um is off the 3.105 um row grid, whose rows start at y = 0"
            in failures(layout))


def test_arrayed_cells_count_one_by_one():
    layout = synthetic([ROW16] * 2)
    top = layout.cell("core16")
    bitcell = layout.cell("bitcell")
    for inst in [inst for inst in top.each_inst() if inst.cell.name == "bitcell" and inst.dbbox().left > 37]:
        inst.delete()
    for trans in (db.DCplxTrans(1, 0, False, 37.19, 0), db.DCplxTrans(1, 0, True, 37.19, 2 * HEIGHT)):
        top.insert(db.DCellInstArray(bitcell.cell_index(), trans, db.DVector(2.33, 0), db.DVector(0, 0), 4, 1))
    result = report(layout)
    assert result.failures == []
    assert result.lines == ["row 0: straps at x = 0.000 10.520 36.330 46.850 um, data columns 4 8* 4",
                            "row 1: straps at x = 0.000 10.520 36.330 46.850 um, data columns 4 8* 4"]


def test_unknown_cell_fails():
    layout = synthetic([ROW16] * 3, extra=[("dummy", 50.0, 2)])
    assert ("row 2: unknown cell dummy at x = 50.000 um, a core holds only bitcell, clamp, strap and trackcell"
            in failures(layout))


# inputs

def test_missing_file_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "core16.gds"), "--pitch", "8"]) == 1
    assert "no GDS file at" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "core16.gds"
    path.write_bytes(random.Random(16).randbytes(4096))
    assert check.main([str(path), "--pitch", "8"]) == 1
    assert "cannot be read as GDS" in capsys.readouterr().err


def test_truncated_gds_fails(tmp_path, capsys):
    path = tmp_path / "core16.gds"
    path.write_bytes(core16_path().read_bytes()[:20000])
    assert check.main([str(path), "--pitch", "8"]) == 1
    assert "cannot be read as GDS" in capsys.readouterr().err


def test_gds_without_the_cell_fails(tmp_path, capsys):
    path = write(synthetic([ROW16] * 2, name="core8"), tmp_path / "core8.gds")
    assert check.main([str(path), "--pitch", "8"]) == 1
    assert "the layout holds no cell core16" in capsys.readouterr().err
    assert check.main([str(path), "--pitch", "8", "--cell", "core8"]) == 0


def test_core_without_straps_fails(tmp_path, capsys):
    path = write(synthetic(["4 4 C 4 4"] * 2), tmp_path / "core16.gds")
    assert check.main([str(path), "--pitch", "8"]) == 1
    assert "core16 holds no strap instances" in capsys.readouterr().err


@pytest.mark.parametrize("pitch", ["0", "-8", "2.5", "eight", ""])
def test_bad_pitch_fails(capsys, pitch):
    assert check.main([str(CORE16), "--pitch", pitch]) == 1
    assert f"the pitch must be a positive whole number of data columns, got '{pitch}'" in capsys.readouterr().err
