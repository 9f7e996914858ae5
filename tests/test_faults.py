import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


def test_every_fault_in_the_configuration_has_its_patch():
    faults = tomllib.loads((ROOT / "signoff" / "sram16.toml").read_text())["fault"]
    assert {fault["name"] for fault in faults} == {path.stem for path in PATCHES}
    for fault in faults:
        assert fault["patch"] == f"tests/faults/{fault['name']}.patch"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_cluster_ground_open_changes_the_layout_only():
    assert touched(ROOT / "tests" / "faults" / "cluster_ground_open.patch") == ["cells/clamp.tcl"]
