import os
import subprocess
from pathlib import Path

import pytest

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
    ("17 20 20 19 0 16 16 15", None, "at least 1, got '0'"),
    ("17 20 twenty 19 13 16 16 15", None, "at least 1, got 'twenty'"),
    (None, "-0.005", "must be zero or more um, got '-0.005'"),
    (None, "wide", "must be zero or more um, got 'wide'"),
    (None, "1.002", "off the 0.005 um grid"),
])
def test_bad_enable_arguments_stop_and_write_nothing(tmp_path, loads, gap, message):
    run = magic("tiler/build.tcl", tmp_path, loads=loads, gap=gap)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []
