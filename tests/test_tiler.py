import os
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

from aketrack import core_netlist, gds

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def magic(script, build, cores=None, loads=None, gap=None):
    env = dict(os.environ, AKETRACK_BUILD=str(build))
    for name, value in (("AKETRACK_CORES", cores), ("AKETRACK_LOADS", loads), ("AKETRACK_GAP", gap)):
        if value is not None:
            env[name] = value
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def plan(*pairs):
    args = [str(v) for pair in pairs for v in pair]
    run = subprocess.run(["tclsh", "tests/cases/core_plan.tcl", *args], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    return run.stdout.splitlines()


def test_core16_row_order():
    row = plan((16, 8))[0].split()
    assert row == (["strap"] + ["bitcell"] * 4 + ["strap"] + ["bitcell"] * 4 + ["cluster"]
                   + ["bitcell"] * 4 + ["strap"] + ["bitcell"] * 4 + ["strap"])


def test_wider_row_keeps_the_pitch_outward():
    row = plan((32, 8))[0].split()
    straps = [i for i, name in enumerate(row) if name == "strap"]
    centre = row.index("cluster")
    gaps = [b - a - 1 for a, b in zip(straps, straps[1:])]
    assert gaps == [4, 8, 9, 8, 4]
    assert straps[2] < centre < straps[3]


@pytest.mark.parametrize("cores, message", [
    ("{bad 0 16 8 8}", "rows must be a positive whole number"),
    ("{bad 16 15 8 8}", "count must be even"),
    ("{bad 16 6 8 8}", "do not fit a strap pitch of 8"),
    ("{bad 16 16 7 8}", "pitch must be even"),
    ("{bad 12 16 8 8}", "not a whole number of clusters"),
    ("{bad 24 16 8 8}", "3 clusters need 12 enable lines, and the clamp strip carries 8"),
    ("{bad 16 16 8 8 {0 1 0 2 0 3 0}}", "name 7 rows for a cluster of 8"),
    ("{bad 16 16 8 8 {0 1 0 2 0 1 0 1}}", "no tracking cell of a cluster is on enable line 3"),
])
def test_bad_arguments_stop_and_write_nothing(tmp_path, cores, message):
    run = magic("tiler/build.tcl", tmp_path, cores)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_leaf_cell_stops_and_writes_nothing(tmp_path):
    run = magic("tests/cases/tiler_missing_cell.tcl", tmp_path)
    assert run.returncode != 0
    assert "the leaf cell strap is not loaded" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("loads, gap, message", [
    ("17 20 20 19 13 16 16", None, "need 8 counts, EN0[0] first, got 7"),
    ("17 20 20 19 13 16 16 15 14", None, "need 8 counts, EN0[0] first, got 9"),
    ("17 20 20 19 -1 16 16 15", None, "zero or more, got '-1'"),
    ("17 20 twenty 19 13 16 16 15", None, "zero or more, got 'twenty'"),
    ("17 20 20 19 1.5 16 16 15", None, "zero or more, got '1.5'"),
    (None, "-0.005", "must be zero or more um, got '-0.005'"),
    (None, "wide", "must be zero or more um, got 'wide'"),
    (None, "1.002", "off the 0.005 um grid"),
])
def test_bad_enable_arguments_stop_and_write_nothing(tmp_path, loads, gap, message):
    run = magic("tiler/build.tcl", tmp_path, loads=loads, gap=gap)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


def tcl(script, *args):
    return subprocess.run(["tclsh", script, *[str(a) for a in args]], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def gate_plan(tile, **sizes):
    run = tcl("tests/cases/gate_plan.tcl", tile, *[v for pair in sizes.items() for v in pair])
    lines = dict(line.split(" ", 1) for line in run.stdout.splitlines())
    return run, lines


def test_gate_levels_follow_the_sizes():
    run, plan = gate_plan("predecode", predecode_nand_n_w=0.65, predecode_nand_p_w=0.65)
    assert run.returncode == 0, run.stderr
    inputs = [line for line in run.stdout.splitlines() if line.startswith("input")]
    assert inputs == ["input A 1.160", "input B 1.530", "input C 1.900"]
    run, plan = gate_plan("predecode", predecode_nand_n_w=0.705, predecode_nand_p_w=0.65)
    inputs = [line for line in run.stdout.splitlines() if line.startswith("input")]
    assert inputs == ["input A 1.215", "input B 1.585", "input C 1.955"]


def test_gate_width_grows_by_one_column_a_finger():
    widths = [float(gate_plan("row_driver", row_driver_fingers=n)[1]["width"]) for n in (6, 7)]
    assert widths[1] - widths[0] == pytest.approx(0.43)


def test_row_driver_output_is_the_wordline_on_metal_3():
    run, plan = gate_plan("row_driver")
    assert plan["output"] == "WL 0.315 m3"


# sizes just inside each limit of the row pitch, and just past it
@pytest.mark.parametrize("tile, size, inside, past, message", [
    ("predecode", "predecode_nand_p_w", 0.76, 0.77, "leave room for 2 of its 3 input levels"),
    ("predecode", "predecode_nand_n_w", 0.705, 0.71, "leave room for 2 of its 3 input levels"),
    ("row_driver", "row_nand_p_w", 1.16, 1.17, "leave room for 1 of its 2 input levels"),
    ("logic_inv", "logic_inv_p_w", 1.39, 1.40, "leave no room for the gate contact"),
    ("logic_nand2", "logic_nand2_p_w", 0.85, 0.86, "leave no room to set its gate contacts apart"),
    ("delay_inv", "delay_n_w", 0.42, 0.415, "is not a transistor width of 0.42 um or more"),
])
def test_gate_sizes_at_the_limits_of_the_pitch(tile, size, inside, past, message):
    run, plan = gate_plan(tile, **{size: inside})
    assert run.returncode == 0, run.stderr
    assert float(plan["width"]) > 0
    run, plan = gate_plan(tile, **{size: past})
    assert run.returncode != 0
    assert message in run.stderr
    assert "width" not in plan


def test_well_edge_between_two_stages_at_its_limit():
    sizes = dict(predecode_nand_n_w=0.72, predecode_nand_p_w=0.42, predecode_out_n_w=0.42)
    run, plan = gate_plan("predecode", predecode_out_p_w=1.39, **sizes)
    assert run.returncode == 0, run.stderr
    run, plan = gate_plan("predecode", predecode_out_p_w=1.40, **sizes)
    assert run.returncode != 0
    assert "leave no room for the n-well edge" in run.stderr


@pytest.mark.parametrize("tile, sizes, message", [
    ("delay_inv", {"delay_n_w": "wide"}, "the n width 'wide' of delay_inv is not a transistor width"),
    ("delay_inv", {"delay_p_fingers": 0}, "the p finger count of delay_inv must be a positive whole number, got '0'"),
    ("row_driver", {"row_driver_fingers": 1.5}, "must be a positive whole number, got '1.5'"),
    ("row_driver", {"row_nand_stacks": 1, "row_nand_p_fingers": 1}, "leave no room to set its gate contacts apart"),
    ("row_driver", {"row_nand_p_fingers": 0}, "the p finger count of row_driver must be a positive whole number, got '0'"),
    ("nokit", {}, "no gate tile is named 'nokit'"),
])
def test_bad_gate_sizes_stop(tile, sizes, message):
    run, plan = gate_plan(tile, **sizes)
    assert run.returncode != 0
    assert message in run.stderr


def tracks(gap, pins, *points):
    run = tcl("tests/cases/rows_tracks.tcl", gap, pins, *[v for point in points for v in point])
    lines = run.stdout.splitlines()
    return run, {line.split()[0]: line.split()[1:] for line in lines}


@pytest.mark.parametrize("points", [
    [("A", 0), ("A", 1.0), ("B", 1.46), ("B", 3)],
    [("B", 3), ("B", 1.46), ("A", 1.0), ("A", 0)],
])
def test_line_a_gap_after_another_shares_its_track(points):
    run, lines = tracks(0.46, "", *points)
    assert run.returncode == 0, run.stderr
    assert lines["A"] == ["0", "1.0", "0"]
    assert lines["B"] == ["1.46", "3", "0"]
    assert lines["tracks"] == ["1"]


@pytest.mark.parametrize("points", [
    [("A", 0), ("A", 1.0), ("B", 1.455), ("B", 3)],
    [("B", 3), ("B", 1.455), ("A", 1.0), ("A", 0)],
])
def test_line_less_than_a_gap_after_another_takes_a_new_track(points):
    run, lines = tracks(0.46, "", *points)
    assert lines["A"][2] == "0"
    assert lines["B"][2] == "1"
    assert lines["tracks"] == ["2"]


@pytest.mark.parametrize("points", [
    [("A", 2.5), ("A", 4), ("A", 1.5)],
    [("A", 1.5), ("A", 4), ("A", 2.5)],
])
def test_line_spans_its_lowest_to_its_highest_point(points):
    run, lines = tracks(0.46, "", *points)
    assert lines["A"][:2] == ["1.5", "4"]


def test_pin_line_starts_at_the_foot():
    run, lines = tracks(0.46, "A", ("A", 2.5), ("A", 4))
    assert lines["A"][:2] == ["0", "4"]


def test_pin_without_a_point_stops():
    run, lines = tracks(0.46, "P", ("A", 2.5))
    assert run.returncode != 0
    assert "the pin P reaches no tile" in run.stderr


def rows_tiler(build, rows, skip="", sizes=""):
    env = dict(os.environ, AKETRACK_BUILD=str(build), AKETRACK_ROWS=str(rows), AKETRACK_SKIP=skip,
               AKETRACK_SIZES=sizes)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tests/cases/rows_tiler.tcl"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("rows, skip, sizes, message", [
    (15, "", "", "the decoder takes 4 address bits into 16 rows, not 15"),
    (32, "", "", "the decoder takes 4 address bits into 16 rows, not 32"),
    ("x", "", "", "16 rows, not x"),
    (16, "predecode", "", "the leaf cell predecode is not loaded"),
    (16, "", "delay_pairs 3", "the column holds 2 delay pairs beside the 12 other tiles, not 3"),
    (16, "", "delay_pairs 0", "the delay pair count must be a positive whole number, got '0'"),
    (16, "", "delay_pairs two", "the delay pair count must be a positive whole number, got 'two'"),
    (16, "buffer_inv", "", "the leaf cell buffer_inv is not loaded"),
])
def test_row_periphery_bad_arguments_stop_and_write_nothing(tmp_path, rows, skip, sizes, message):
    run = rows_tiler(tmp_path, rows, skip, sizes)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("sizes", ["", "delay_pairs 2"])
def test_row_periphery_builds_with_its_leaf_cells(tmp_path, sizes):
    run = rows_tiler(tmp_path, 16, sizes=sizes)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "mag" / "row_periphery.mag").is_file()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    run = magic("tiler/build.tcl", build)
    assert run.returncode == 0, run.stderr
    return build


def abutment(build, shift=0):
    env = dict(os.environ, AKETRACK_BUILD=str(build), AKETRACK_SHIFT=str(shift))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tests/cases/rows_abutment.tcl"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def test_row_periphery_abuts_core16_clean(built):
    run = abutment(built)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "rows_abutment: 0 DRC errors" in run.stdout


def test_core16_a_grid_step_away_fails(built):
    run = abutment(built, 0.005)
    assert run.returncode != 0
    assert "rows_abutment: 0 DRC errors" not in run.stdout
    assert "spacing" in run.stdout


@pytest.mark.parametrize("damage, message", [
    ("missing", "no layout of core16"),
    ("garbled", "row_periphery and core16 are not the same height"),
])
def test_abutment_without_a_readable_core_fails(built, tmp_path, damage, message):
    (tmp_path / "mag").mkdir()
    for cell in (built / "mag").iterdir():
        (tmp_path / "mag" / cell.name).write_bytes(cell.read_bytes())
    core = tmp_path / "mag" / "core16.mag"
    if damage == "missing":
        core.unlink()
    else:
        core.write_text("magic\nthis is not a layout\n")
    run = abutment(tmp_path)
    assert run.returncode != 0
    assert message in run.stderr


def wordline_labels(path):
    layout = gds.read(path)
    top = layout.top_cell()
    labels = {}
    for shape in top.shapes(layout.layer(70, 5)).each():
        if shape.is_text() and shape.text.string.startswith("WL["):
            labels[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return labels, top.bbox().width() * layout.dbu


def test_wordline_pins_meet_core16s(built):
    rows, width = wordline_labels(built / "gds" / "row_periphery.gds")
    core, _ = wordline_labels(built / "gds" / "core16.gds")
    assert sorted(rows) == sorted(core) == sorted(f"WL[{r}]" for r in range(16))
    for name, (x, y) in rows.items():
        assert y == pytest.approx(core[name][1], abs=1e-6)
        assert width - x == pytest.approx(core[name][0], abs=1e-6)


LOADS = (17, 20, 20, 19, 13, 16, 16, 15)
LINES = [f"EN{k}[{e}]" for k in range(2) for e in range(4)]


def enable_floor(*loads):
    run = tcl("tests/cases/enable_floor.tcl", *loads)
    values = {}
    for line in run.stdout.splitlines():
        key, value = line.rsplit(" ", 1) if line.startswith("load ") else line.split(" ", 1)
        values[key] = [float(v) for v in value.split()] if key in ("enable_x", "enable_y") else float(value)
    return run, values


@pytest.mark.parametrize("index", [0, 7])
def test_load_of_no_pairs_builds_and_one_below_stops(index):
    loads = list(LOADS)
    loads[index] = 0
    run, floor = enable_floor(*loads)
    assert run.returncode == 0, run.stderr
    assert floor["load 0"] == 0
    loads[index] = -1
    run, floor = enable_floor(*loads)
    assert run.returncode != 0
    assert "a dummy load count must be a whole number of pairs, zero or more, got '-1'" in run.stderr
    assert floor == {}


def test_block_width_follows_the_widest_load_in_either_order():
    run, first = enable_floor(20, 13, 13, 13, 13, 13, 13, 13)
    assert run.returncode == 0, run.stderr
    run, last = enable_floor(13, 13, 13, 13, 13, 13, 13, 20)
    assert run.returncode == 0, run.stderr
    assert first["width"] == last["width"] == pytest.approx(first["load_x"] + first["load 20"])


# The rails run on to the supply lines, so loads that stop short of them,
# or none at all, leave the block as wide as its rails.
@pytest.mark.parametrize("loads", [(0,) * 8, (1, 0, 0, 0, 0, 0, 0, 2), (2, 0, 0, 0, 0, 0, 0, 1)])
def test_short_loads_leave_the_block_as_wide_as_its_rails(loads):
    run, floor = enable_floor(*loads)
    assert run.returncode == 0, run.stderr
    assert floor["width"] == floor["rail_end"]
    assert floor["rail_end"] > floor["supply_line_x"] > floor["ground_x"] > floor["enable_x"][-1]
    assert floor["load_x"] + max(floor[f"load {n}"] for n in set(loads)) < floor["rail_end"]


def test_enable_tracks_keep_the_clamp_strip_pitch():
    run, floor = enable_floor(*LOADS)
    assert run.returncode == 0, run.stderr
    steps = [b - a for a, b in zip(floor["enable_x"], floor["enable_x"][1:])]
    assert steps == pytest.approx([0.34] * 7)


def enable_column(*rows):
    run = tcl("tests/cases/enable_column.tcl", *[v for row in rows for v in row])
    tracks = {}
    for line in run.stdout.splitlines():
        side, net, track = line.split()
        tracks[(side, net)] = int(track)
    return run, tracks


# G0 serves rows 0 to 3 and G1 rows 4 to 7, and each cluster's predecoder
# stands among its own rows, so the two share a track of the drivers' bus.
def test_cluster_lines_share_a_track_of_the_drivers_bus():
    run, tracks = enable_column()
    assert run.returncode == 0, run.stderr
    right = {net: track for (side, net), track in tracks.items() if side == "right"}
    assert sorted(right) == ["G0", "G1", "T1", "T2", "T3", "VDD"]
    assert right["G0"] == right["G1"]
    assert len(set(right.values())) == 5


def test_predecoder_in_the_other_clusters_rows_takes_a_track_of_its_own():
    predecoder = "{predecode {A SEL1 B VDD C WLEN Y G1}}"
    nand = "{logic_nand2 {A TB0 B TB1 Y T1}}"
    run, tracks = enable_column(("2", predecoder), ("6", nand))
    assert run.returncode == 0, run.stderr
    assert tracks[("right", "G0")] != tracks[("right", "G1")]


@pytest.mark.parametrize("row, tiles, message", [
    ("5", "{logic_nand2 {A RA[3] B VDD Y SEL0}}", "SEL0 leaves its tile only on the right"),
    ("3", "{logic_inv {A TRIM[1] Y TB1}} {logic_inv {A TB0 Y T2}}", "logic_inv takes TB0, which the tile beside it does not drive"),
    ("4", "{logic_nand2 {A TRIM[0] B TRIM[1] Y T3}} {logic_inv {A T3 Y T3B}}", "T3 is wanted by the drivers, and a tile beside it stands in the way"),
    ("0", "{logic_inv {A TRIM[0] Y TB0}} {logic_inv {A TB0 Y TB0B}}", "the decode output TB0B reaches no input"),
    ("2", "{logic_nand2 {A TB0 B TB2 Y T1}}", "nothing drives TB2"),
    ("7", "{}", "nothing drives SEL1"),
])
def test_column_that_cannot_be_wired_stops(row, tiles, message):
    run, tracks = enable_column((row, tiles))
    assert run.returncode != 0
    assert message in run.stderr
    assert tracks == {}


@pytest.mark.parametrize("skip, message", [
    ("logic_nand2", "enable_drivers: the leaf cell logic_nand2 is not loaded"),
    ("row_periphery", "core_rows: the cell row_periphery is not built"),
])
def test_enable_drivers_without_a_cell_stop_and_write_nothing(tmp_path, skip, message):
    env = dict(os.environ, AKETRACK_BUILD=str(tmp_path), AKETRACK_SKIP=skip)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tests/cases/enable_missing_cell.tcl"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


# labels of a cell as name: (layer, x, y, port), a port being a label over a pin shape
def cell_labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        pins = layout.find_layer(info.layer, 16)
        shapes = layout.cell(cell).shapes(pins) if pins is not None else []
        boxes = [s.dbox for s in shapes if not s.is_text()]
        for shape in layout.cell(cell).shapes(index).each():
            if shape.is_text():
                point = shape.dtext.trans.disp
                port = any(box.contains(point) for box in boxes)
                found[shape.dtext.string] = (info.layer, point.x, point.y, port)
    return found


def placements(layout, top):
    return {inst.cell.name: inst.dcplx_trans for inst in layout.cell(top).each_inst()}


def test_core16_rows_ports_and_labels(built):
    layout = gds.read(built / "gds" / "core16_rows.gds")
    found = cell_labels(layout, "core16_rows")
    ports = {name for name, label in found.items() if label[3]}
    plain = {name for name, label in found.items() if not label[3]}
    expected = ({f"BL[{c}]" for c in range(16)} | {f"BLB[{c}]" for c in range(16)}
                | {"DBL", "RA[0]", "RA[1]", "RA[2]", "RA[3]", "WLEN", "TRIM[0]", "TRIM[1]", "VDD", "VSS", "VSSC0", "VSSC1"})
    assert ports == expected
    assert plain == {f"WL[{r}]" for r in range(16)} | set(LINES)


def enable_placement(build):
    layout = gds.read(build / "gds" / "core16_rows.gds")
    place = placements(layout, "core16_rows")
    core = cell_labels(layout, "core16")
    drivers = cell_labels(layout, "enable_drivers")
    lines_x = []
    offsets = []
    for line in LINES:
        a = place["core16"] * db.DPoint(*core[line][1:3])
        b = place["enable_drivers"] * db.DPoint(*drivers[line][1:3])
        lines_x.append(a.x)
        offsets.append(b.x - a.x)
    core_foot = (place["core16"] * layout.cell("core16").dbbox()).bottom
    drivers_top = (place["enable_drivers"] * layout.cell("enable_drivers").dbbox()).top
    return layout, lines_x, offsets, core_foot - drivers_top


def test_enable_drivers_meet_core16_enable_pins(built):
    layout, lines_x, offsets, gap = enable_placement(built)
    assert offsets == pytest.approx([0] * 8)
    assert gap == pytest.approx(0)


def test_gap_sets_the_enable_drivers_down_and_the_tracks_cross_it(tmp_path):
    run = magic("tiler/build.tcl", tmp_path, gap="2.5")
    assert run.returncode == 0, run.stderr
    layout, lines_x, offsets, gap = enable_placement(tmp_path)
    assert offsets == pytest.approx([0] * 8)
    assert gap == pytest.approx(2.5)
    metal2 = db.Region(layout.cell("core16_rows").shapes(layout.find_layer(69, 20)))
    for x in lines_x:
        track = db.Region(db.DBox(x - 0.07, -2.5, x + 0.07, 0).to_itype(layout.dbu))
        assert (track - metal2).is_empty()
    assert shield_foot_neighbours(layout, 2.5).is_empty()


def clamp_plan():
    run = tcl("tests/cases/clamp_tracks.tcl")
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        key, value = line.split(" ", 1)
        values[key] = [float(v) for v in value.split()] if key == "tracks" else float(value)
    return values


def shield_x(layout, core="core16", top=None):
    top = top or core
    clamps = [inst.dbbox().left for inst in layout.cell(core).each_inst() if inst.cell.name == "clamp"]
    assert len(set(round(x, 3) for x in clamps)) == 1
    x = clamps[0] + clamp_plan()["shield"]
    if top != core:
        x = (placements(layout, top)[core] * db.DPoint(x, 0)).x
    return x


# metal 2 of core16_rows below the core's foot within a spacing of the shield
def shield_foot_neighbours(layout, gap):
    x = shield_x(layout, top="core16_rows")
    top = layout.cell("core16_rows")
    reach = 0.07 + clamp_plan()["m2_space"]
    near = db.Region(db.DBox(x - reach, -gap - 1.0, x + reach, 0).to_itype(layout.dbu))
    metal2 = db.Region(top.begin_shapes_rec(layout.find_layer(69, 20)))
    return metal2 & near


# The VDD shield runs the full height of the core between the last enable
# line and BL[8], and the metal 2 it is part of reaches neither.
def test_shield_stands_between_the_enable_lines_and_the_next_bitline(built):
    layout = gds.read(built / "gds" / "core16.gds")
    top = layout.cell("core16")
    labels = cell_labels(layout, "core16")
    x = shield_x(layout)
    height = top.dbbox().top
    assert max(labels[line][1] for line in LINES) < x < labels["BL[8]"][1]
    assert x - labels["EN1[3]"][1] == pytest.approx(0.34)
    metal2 = db.Region(top.begin_shapes_rec(layout.find_layer(69, 20))).merged()
    line = db.Region(db.DBox(x - 0.07, 0, x + 0.07, height).to_itype(layout.dbu))
    assert (line - metal2).is_empty()
    shield = metal2.interacting(line)
    for name in LINES + ["BL[8]", "DBL"]:
        point = db.DPoint(*labels[name][1:3]).to_itype(layout.dbu)
        assert not shield.interacting(db.Region(db.Box(point, point).enlarged(1))), name


def test_shield_foot_touches_nothing_of_the_enable_drivers(built):
    layout = gds.read(built / "gds" / "core16_rows.gds")
    assert shield_foot_neighbours(layout, 0).is_empty()


# The enable stub in metal 1 ends at the last enable track's via pad.
def test_enable_stub_ends_at_the_last_enable_via_pad(built):
    layout = gds.read(built / "gds" / "clamp.gds")
    plan = clamp_plan()
    end = plan["tracks"][-1] + plan["via_pad"]
    y = plan["wordline_y"]
    metal1 = db.Region(layout.cell("clamp").shapes(layout.find_layer(68, 20)))
    stub = db.Region(db.DBox(0, y - 0.1, end, y + 0.1).to_itype(layout.dbu))
    beyond = db.Region(db.DBox(end, y - 0.1, plan["width"], y + 0.1).to_itype(layout.dbu))
    assert (stub - metal1).is_empty()
    assert (beyond & metal1).is_empty()


# Where a load stops short of its enable track, or there is none, the
# line's metal 3 runs on from the driver to the via on its track.
@pytest.mark.parametrize("loads", ["0 0 0 0 0 0 0 0", "0 1 27 0 15 25 1 0"])
def test_enable_lines_run_on_to_their_tracks_past_short_loads(tmp_path, loads):
    run = magic("tiler/build.tcl", tmp_path, loads=loads)
    assert run.returncode == 0, run.stderr
    counts = [int(n) for n in loads.split()]
    layout = gds.read(tmp_path / "gds" / "enable_drivers.gds")
    top = layout.cell("enable_drivers")
    children = {inst.cell.name for inst in top.each_inst()}
    assert {name for name in children if name.startswith("enable_load")} == {f"enable_load_{n}" for n in counts if n}
    run, floor = enable_floor(*counts)
    assert run.returncode == 0, run.stderr
    metal3 = db.Region(top.begin_shapes_rec(layout.find_layer(70, 20))).merged()
    via2 = db.Region(top.begin_shapes_rec(layout.find_layer(69, 44)))
    for x, y in zip(floor["enable_x"], floor["enable_y"]):
        line = db.Region(db.DBox(floor["load_x"] - 0.1, y - 0.1, x + 0.2, y + 0.1).to_itype(layout.dbu))
        assert (line - metal3).is_empty()
        assert not (via2 & db.Region(db.DBox(x, y - 0.01, x + 0.14, y + 0.01).to_itype(layout.dbu))).is_empty()


@pytest.mark.parametrize("past, fails", [(0, False), (0.005, True)])
def test_routes_from_the_row_periphery_keep_clear_of_the_enable_drivers(tmp_path, past, fails):
    env = dict(os.environ, AKETRACK_BUILD=str(tmp_path), AKETRACK_PAST=str(past))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tests/cases/core_rows_routes.tcl"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    if fails:
        assert run.returncode != 0
        assert "would come within a metal 3 spacing of the routes from the row periphery's foot" in run.stderr
        assert list(tmp_path.iterdir()) == []
    else:
        assert run.returncode == 0, run.stderr
        assert (tmp_path / "mag" / "core16_rows.mag").is_file()


def test_tiler_loads_match_the_schematic():
    run = subprocess.run(["tclsh"], input="source tiler/enable.tcl\nputs $aketrack::enable_loads\n", cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert tuple(int(n) for n in run.stdout.split()) == core_netlist.DEFAULT_LOADS


# Where the enable drivers reach under the row periphery, nothing of theirs
# comes within a spacing of its foot, whose first row has its VSS rail there.
def test_enable_drivers_keep_clear_of_the_row_periphery_foot(built):
    layout = gds.read(built / "gds" / "core16_rows.gds")
    place = placements(layout, "core16_rows")
    foot = (place["row_periphery"] * layout.cell("row_periphery").dbbox()).left
    drivers = layout.cell("enable_drivers")
    for layer, space in ((67, 0.17), (68, 0.14), (69, 0.14), (70, 0.3)):
        index = layout.find_layer(layer, 20)
        shapes = db.Region(drivers.begin_shapes_rec(index)).transformed(place["enable_drivers"].to_itrans(layout.dbu))
        near = db.Region(db.DBox(foot, -space, 0, 0).to_itype(layout.dbu))
        assert (shapes & near).is_empty(), f"layer {layer}"
