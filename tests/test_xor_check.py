import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.checks import xor_check as check  # noqa: E402

CORE = ROOT / "build" / "gds" / "core16.gds"
PATCH = ROOT / "tests" / "faults" / "tracking_poly_shift.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
POLY = (66, 20)
DIFF = (65, 20)
NWELL = (64, 20)
STEP = 5


def core():
    layout = db.Layout()
    layout.read(str(CORE))
    assert layout.dbu == pytest.approx(0.001)
    return layout


def synthetic(poly, diff, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("bitcell", "trackcell"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*NWELL)).insert(db.Box(0, 0, 2000, 3000))
        for box in poly:
            cell.shapes(layout.layer(*POLY)).insert(box)
        for box in diff:
            cell.shapes(layout.layer(*DIFF)).insert(box)
    for box in extra:
        layout.cell("trackcell").shapes(layout.layer(*POLY)).insert(box)
    return layout


GATE = db.Box(400, 500, 550, 1500)
ACTIVE = db.Box(200, 800, 800, 1220)


def shift(layout, layer, dx, name="trackcell"):
    layout.cell(name).shapes(layout.layer(*layer)).transform(db.Trans(dx, 0))
    return layout


def write(layout, path):
    layout.write(str(path))
    return path


def areas(results):
    return {name: result.area for name, result in results.items()}


# real cells

def test_clean_pair_passes(capsys):
    assert areas(check.xor(CORE)) == {"poly": 0.0, "diff": 0.0}
    assert check.main([str(CORE)]) == 0
    captured = capsys.readouterr()
    assert "poly 66/20: xor area 0.000000 um2 in 0 polygons" in captured.out
    assert "diff 65/20: xor area 0.000000 um2 in 0 polygons" in captured.out
    assert "trackcell matches bitcell in poly and diff" in captured.err


def test_module_runs_on_the_default_gds():
    run = subprocess.run([sys.executable, "-m", "aketrack.checks.xor_check"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "outline (0,0;2.33,3.105) um" in run.stderr


def test_outline_is_the_bitcell_bounding_box():
    result = check.xor(CORE)["poly"]
    assert (result.outline.left, result.outline.bottom) == (0, 0)
    assert (result.outline.right, result.outline.top) == pytest.approx((2.33, 3.105))


@pytest.mark.parametrize("dx", [0, STEP])
def test_poly_in_a_child_cell_is_compared(dx):
    layout = core()
    rigid = check.xor(shift(core(), POLY, dx))["poly"].area
    trackcell = layout.cell("trackcell")
    child = layout.create_cell("trackcell_poly")
    index = layout.layer(*POLY)
    child.shapes(index).insert(trackcell.shapes(index))
    trackcell.shapes(index).clear()
    trackcell.insert(db.CellInstArray(child.cell_index(), db.Trans(dx, 0)))
    assert check.xor(layout)["poly"].area == rigid


def test_real_poly_shifted_by_one_grid_step_fails(tmp_path, capsys):
    gds = write(shift(core(), POLY, STEP), tmp_path / "shifted.gds")
    results = check.xor(gds)
    assert results["poly"].area > 0
    assert results["diff"].area == 0
    assert check.main([str(gds)]) == 1
    captured = capsys.readouterr()
    assert "poly differs from bitcell" in captured.err
    assert "diff differs" not in captured.err


def test_real_diffusion_edge_moved_out_by_one_grid_step_fails(tmp_path, capsys):
    layout = core()
    index = layout.layer(*DIFF)
    pdiff = max(db.Region(layout.cell("trackcell").begin_shapes_rec(index)).merged().each(),
                key=lambda polygon: polygon.bbox().top).bbox()
    layout.cell("trackcell").shapes(index).insert(db.Box(pdiff.right, pdiff.bottom, pdiff.right + STEP, pdiff.top))
    gds = write(layout, tmp_path / "wider.gds")

    results = check.xor(gds)
    assert results["poly"].area == 0
    assert results["diff"].area == pytest.approx(STEP * pdiff.height() * 1e-6, abs=1e-12)
    assert check.main([str(gds)]) == 1
    captured = capsys.readouterr()
    assert "diff differs from bitcell" in captured.err
    assert "poly differs" not in captured.err


def test_swapped_cell_and_reference_give_the_same_area(tmp_path):
    gds = write(shift(core(), POLY, STEP), tmp_path / "shifted.gds")
    forward = check.xor(gds)["poly"].area
    backward = check.xor(gds, cell="bitcell", reference="trackcell")["poly"].area
    assert forward == backward > 0


# hand calculation on a synthetic pair

def test_one_rectangle_shifted_by_5_nm_gives_twice_its_height_times_the_shift():
    # 2 x 0.005 um x 1.0 um
    layout = shift(synthetic([GATE], [ACTIVE]), POLY, STEP)
    results = check.xor(layout)
    assert results["poly"].area == pytest.approx(0.010, abs=1e-12)
    assert results["poly"].polygons == 2
    assert results["diff"].area == 0


def test_shift_to_the_left_gives_the_same_area():
    layout = shift(synthetic([GATE], [ACTIVE]), POLY, -STEP)
    assert check.xor(layout)["poly"].area == pytest.approx(0.010, abs=1e-12)


def test_gate_with_a_wider_pad_gives_the_shift_times_its_vertical_edges():
    # vertical edges 0.33 + 1.0 on each side, 0.005 um x 2.66 um
    pad = db.Box(340, 170, 610, 500)
    layout = shift(synthetic([GATE, pad], [ACTIVE]), POLY, STEP)
    assert check.xor(layout)["poly"].area == pytest.approx(0.0133, abs=1e-12)


def test_shift_of_one_database_unit_just_past_the_limit_fails(tmp_path, capsys):
    # 2 x 0.001 um x 1.0 um
    gds = write(shift(synthetic([GATE], [ACTIVE]), POLY, 1), tmp_path / "one.gds")
    assert check.xor(gds)["poly"].area == pytest.approx(0.002, abs=1e-12)
    assert check.main([str(gds)]) == 1
    assert "xor area 0.002000 um2 against a limit of 0" in capsys.readouterr().err


def test_difference_outside_the_outline_is_left_out():
    outside = db.Box(2100, 500, 2250, 1500)
    assert check.xor(synthetic([GATE], [ACTIVE], [outside]))["poly"].area == 0


def test_difference_across_the_outline_counts_inside_only():
    # 0.01 um of the 0.15 um wide box lies inside, 0.01 um x 1.0 um
    across = db.Box(1990, 500, 2140, 1500)
    results = check.xor(synthetic([GATE], [ACTIVE], [across]))
    assert results["poly"].area == pytest.approx(0.010, abs=1e-12)
    assert results["poly"].box == db.DBox(1.99, 0.5, 2.0, 1.5)


def test_difference_message_names_the_area_and_the_place(tmp_path, capsys):
    gds = write(shift(synthetic([GATE], [ACTIVE]), POLY, STEP), tmp_path / "shifted.gds")
    assert check.main([str(gds)]) == 1
    captured = capsys.readouterr()
    assert "poly 66/20: xor area 0.010000 um2 in 2 polygons" in captured.out
    assert "diff 65/20: xor area 0.000000 um2 in 0 polygons" in captured.out
    assert ("poly differs from bitcell in trackcell of " + str(gds) + ", xor area 0.010000 um2 against a limit "
            "of 0, over (0.4,0.5;0.555,1.5) um within the outline (0,0;2,3) um") in captured.err


# inputs that stop the check

def test_missing_gds_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "core16.gds")]) == 2
    assert "no GDS file at " + str(tmp_path / "core16.gds") in capsys.readouterr().err


@pytest.mark.parametrize("missing, other", [("trackcell", "bitcell"), ("bitcell", "trackcell")])
def test_gds_without_a_cell_fails(tmp_path, capsys, missing, other):
    layout = core()
    layout.delete_cell(layout.cell(missing).cell_index())
    gds = write(layout, tmp_path / "core16.gds")
    assert check.main([str(gds)]) == 2
    message = capsys.readouterr().err
    assert f"{gds} holds no cell {missing}" in message
    assert other in message


@pytest.mark.parametrize("content", [
    random.Random(66).randbytes(4096),
    b"",
    CORE.read_bytes()[:CORE.stat().st_size // 2],
], ids=["random bytes", "empty", "truncated"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    gds = tmp_path / "core16.gds"
    gds.write_bytes(content)
    assert check.main([str(gds)]) == 2
    assert f"{gds} cannot be read as GDS" in capsys.readouterr().err


@pytest.mark.parametrize("emptied", [("trackcell",), ("bitcell",), ("trackcell", "bitcell")])
def test_cell_without_poly_fails(tmp_path, capsys, emptied):
    layout = core()
    for name in emptied:
        layout.cell(name).shapes(layout.layer(*POLY)).clear()
    gds = write(layout, tmp_path / "core16.gds")
    assert check.main([str(gds)]) == 2
    assert f"{emptied[0]} in {gds} has no poly 66/20 within the outline (0,0;2.33,3.105) um" in capsys.readouterr().err


def test_gds_without_the_diffusion_layer_fails():
    layout = synthetic([GATE], [])
    with pytest.raises(check.CheckError, match="trackcell in the layout has no diff 65/20"):
        check.xor(layout)


def test_empty_reference_fails():
    layout = synthetic([GATE], [ACTIVE])
    layout.cell("bitcell").clear()
    with pytest.raises(check.CheckError, match="bitcell in the layout is empty and has no outline"):
        check.xor(layout)


def test_cell_against_itself_fails():
    with pytest.raises(check.CheckError, match="both bitcell"):
        check.xor(CORE, cell="bitcell", reference="bitcell")


# second method, counting 5 nm pixels

def raster(layout, name, layer, outline):
    columns, rows = outline.width() // STEP, outline.height() // STEP
    x = outline.left + STEP * (numpy.arange(columns) + 0.5)
    y = outline.bottom + STEP * (numpy.arange(rows) + 0.5)
    x, y = numpy.meshgrid(x, y)
    filled = numpy.zeros(x.shape, dtype=bool)
    shapes = layout.cell(name).begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        assert polygon.holes() == 0
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        assert all(v % STEP == 0 for point in points for v in point)

        # pixel centres lie off the grid, so no edge passes through one
        inside = numpy.zeros(x.shape, dtype=bool)
        for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
            if y1 != y2:
                inside ^= ((y1 > y) != (y2 > y)) & (x < x1 + (y - y1) * (x2 - x1) / (y2 - y1))
        filled |= inside
        shapes.next()
    return filled


def pixel_area(layout, layer):
    outline = layout.cell("bitcell").bbox()
    assert outline.left % STEP == outline.bottom % STEP == outline.right % STEP == outline.top % STEP == 0
    differing = raster(layout, "trackcell", layer, outline) ^ raster(layout, "bitcell", layer, outline)
    return int(differing.sum()) * (STEP * layout.dbu) ** 2


def test_pixel_count_of_the_synthetic_shift_gives_the_hand_figure():
    assert pixel_area(shift(synthetic([GATE], [ACTIVE]), POLY, STEP), POLY) == pytest.approx(0.010, abs=1e-12)


def test_pixel_count_of_the_clean_pair_is_zero():
    layout = core()
    assert pixel_area(layout, POLY) == 0
    assert pixel_area(layout, DIFF) == 0


def test_pixel_count_of_the_shifted_real_poly_equals_the_check():
    layout = shift(core(), POLY, STEP)
    area = pixel_area(layout, POLY)
    assert area > 0
    assert check.xor(layout)["poly"].area == pytest.approx(area, abs=1e-9)


# planted fault, built by Magic

def test_planted_poly_shift_fails_with_the_shift_of_all_poly(tmp_path):
    for folder in ("cells", "tiler"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    env = dict(os.environ, AKETRACK_BUILD=str(tmp_path / "build"))
    build = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tiler/build.tcl"],
                           cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr

    gds = tmp_path / "build" / "gds" / "core16.gds"
    run = subprocess.run([sys.executable, "-m", "aketrack.checks.xor_check", str(gds)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "poly differs from bitcell" in run.stderr
    assert "diff 65/20: xor area 0.000000 um2" in run.stdout
    rigid = check.xor(shift(core(), POLY, STEP))["poly"].area
    assert check.xor(gds)["poly"].area == pytest.approx(rigid, abs=1e-9)
