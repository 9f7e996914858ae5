import os
from pathlib import Path

import pytest

from aketrack import models
from aketrack.extract import rc_compare

FIXTURES = Path(__file__).resolve().parent / "fixtures"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def lines(text):
    return [line.rstrip() for line in text.splitlines()]


# The fixtures are the headers that signoff wrote for the coupling command
# at tt and for its tt sample 1, with the kit at /opt/pdk. signoff ends its
# seed line with a space.

def test_sample_header_repeats_signoffs():
    written = models.header("tt", "tt", 1.8, 27, 1).replace(str(PDK_ROOT), "/opt/pdk")
    assert lines(written) == lines((FIXTURES / "signoff_header_tt_sample_1.spice").read_text())


def test_nominal_header_repeats_signoffs():
    written = models.header("tt", "tt", 1.8, 27).replace(str(PDK_ROOT), "/opt/pdk")
    assert lines(written) == lines((FIXTURES / "signoff_header_tt.spice").read_text())


@pytest.mark.parametrize("corner, process, vdd, temp", [
    ("tt", "tt", 1.8, 27),
    ("ss", "ss", 1.8, 27),
    ("ff", "ff", 1.8, 27),
    ("sf", "sf", 1.8, 27),
    ("fs", "fs", 1.8, 27),
    ("ss_1v62_125", "ss", 1.62, 125),
    ("ff_1v98_m40", "ff", 1.98, -40),
])
def test_header_names_the_corners_parameter_files(corner, process, vdd, temp):
    text = models.header(corner, process, vdd, temp)
    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert [Path(path).name for path in included].count(f"parameters_fet_{process}.spice") == 1
    assert str(models.kit_folder() / "corners" / f"{process}.spice") in included
    assert str(models.kit_folder() / "corners" / process / "specialized_cells.spice") in included
    others = [p for p in models.PROCESSES if p != process]
    assert not [path for path in included for other in others
                if path.endswith((f"_{other}.spice", f"/{other}.spice")) or f"/{other}/" in path]
    assert text.splitlines()[-2:] == [f".temp {temp:g}", f".param vdd={vdd:g}"]


def test_mismatch_is_off_in_a_nominal_run():
    text = models.header("ss_1v62_125", "ss", 1.62, 125)
    assert text.splitlines()[0] == "* ss_1v62_125"
    assert ".param MC_MM_SWITCH=0" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" not in text


@pytest.mark.parametrize("sample", [1, 7])
def test_mismatch_is_on_with_the_sample_as_seed(sample):
    text = models.header("ss_1v62_125", "ss", 1.62, 125, sample)
    assert text.splitlines()[0] == f"* ss_1v62_125 sample {sample}"
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert [line for line in text.splitlines() if "seed" in line] == [f".option seed={sample}"]


@pytest.mark.parametrize("sample", [0, -1, 1.5, True, "1"])
def test_sample_that_is_no_sample_number_fails(sample):
    with pytest.raises(models.ModelError, match="not a sample number"):
        models.header("tt", "tt", 1.8, 27, sample)


def test_unknown_process_fails():
    with pytest.raises(models.ModelError, match="no models for process nokit"):
        models.header("nokit", "nokit", 1.8, 27)


@pytest.mark.parametrize("corner", ["typical", "tt_1v8", "tt_1.62_125", "TT", ""])
def test_unknown_corner_name_fails(corner):
    with pytest.raises(models.ModelError, match=f"unknown corner name {corner}"):
        models.header(corner, "tt", 1.8, 27)


@pytest.mark.parametrize("corner, process, vdd, temp", [
    ("ss_1v62_125", "ff", 1.62, 125),
    ("ss_1v62_125", "ss", 1.98, 125),
    ("ss_1v62_125", "ss", 1.62, -40),
    ("ss_1v62_125", "ss", 1.6201, 125),
    ("ss_1v62_125", "ss", 1.62, 125.5),
    ("ff_1v98_m40", "ff", 1.98, 40),
    ("tt", "tt", 1.62, 27),
    ("tt", "ss", 1.8, 27),
])
def test_corner_that_is_not_its_settings_fails(corner, process, vdd, temp):
    with pytest.raises(models.ModelError, match=f"corner {corner} is not process {process}"):
        models.header(corner, process, vdd, temp)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="missing .*parameters_fet_tt.spice"):
        models.header("tt", "tt", 1.8, 27)


def test_one_missing_model_file_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in models.MODEL_FILES:
        path = folder / name.format(process="tt")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* model\n")
    (folder / "corners" / "tt" / "specialized_cells.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="missing .*specialized_cells.spice"):
        models.header("tt", "tt", 1.8, 27)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.ModelError, match="PDK_ROOT is not set"):
        models.header("tt", "tt", 1.8, 27)


def test_read_probes_take_the_shared_header():
    settings = {"ff_1v98_m40": ("ff", 1.98, -40.0)}
    assert rc_compare.header("ff_1v98_m40", settings) == (models.header("ff_1v98_m40", "ff", 1.98, -40), 1.98)


def test_read_probe_header_of_an_unknown_process_fails():
    with pytest.raises(rc_compare.CompareError, match="no models for process nokit"):
        rc_compare.header("nokit", {"nokit": ("nokit", 1.8, 27.0)})
