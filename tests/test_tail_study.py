from aketrack import models
from aketrack.study import tail_study


def test_each_sample_gets_signoffs_mismatch_header(tmp_path, monkeypatch):
    monkeypatch.setattr(tail_study, "run_sample", lambda folder, netlist, vdd: None)
    netlist = tmp_path / "core16.spice"
    netlist.write_text("* core\n")
    code = tail_study.main(["--corners", "ss_1v62_125", "--samples", "2", "--netlist", str(netlist),
                            "--folder", str(tmp_path / "study")])
    assert code == 0
    for sample in (1, 2):
        written = (tmp_path / "study" / f"ss_1v62_125_sample_{sample}" / "header.spice").read_text()
        assert written == models.header("ss_1v62_125", "ss", 1.62, 125, sample)


def test_missing_model_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    netlist = tmp_path / "core16.spice"
    netlist.write_text("* core\n")
    code = tail_study.main(["--samples", "1", "--netlist", str(netlist), "--folder", str(tmp_path / "study")])
    assert code == 1
    assert "missing" in capsys.readouterr().err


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
