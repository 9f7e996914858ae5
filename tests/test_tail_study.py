import os
from pathlib import Path

import pytest

from aketrack.study import tail_study

FIXTURES = Path(__file__).resolve().parent / "fixtures"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"


def test_header_repeats_signoffs_mismatch_header():
    # the fixture is the header that signoff wrote for its tt sample 1 on this machine, under /opt/pdk
    # and ends its seed line with a space
    written = tail_study.header("tt", "tt", 1.8, 27, 1, COMBINED).replace(str(PDK_ROOT), "/opt/pdk")
    expected = (FIXTURES / "signoff_header_tt_sample_1.spice").read_text()
    assert [line.rstrip() for line in written.splitlines()] == [line.rstrip() for line in expected.splitlines()]


def test_header_names_the_corner_seed_and_supply():
    text = tail_study.header("ss_1v62_125", "ss", 1.62, 125, 7, COMBINED)
    assert text.splitlines()[0] == "* ss_1v62_125 sample 7"
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert ".option seed=7\n.temp 125\n.param vdd=1.62\n" in text


def test_header_of_a_missing_model_fails(tmp_path):
    with pytest.raises(tail_study.StudyError, match="missing"):
        tail_study.header("tt", "tt", 1.8, 27, 1, tmp_path)


def test_unknown_corner_fails(tmp_path, capsys):
    code = tail_study.main(["--corners", "nokit_corner", "--samples", "1", "--folder", str(tmp_path)])
    assert code == 1
    assert "has no corner nokit_corner" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    code = tail_study.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_failed_bench_is_reported(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "header.spice").write_text("* empty\n")
    problem = tail_study.run_sample(folder, tmp_path / "absent.spice", 1.8)
    assert "the cells bench failed" in problem
