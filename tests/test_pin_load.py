import pytest

from aketrack import models
from aketrack.extract import pin_load

CELL = ".subckt capcell A B\nc1 A 0 10f\nc2 A B 5f\n.ends\n"


@pytest.mark.parametrize("ties, expected", [(["A=pin", "B=vdd"], "15.000"), (["A=pin", "B=pin"], "10.000")])
def test_load_of_two_capacitors(tmp_path, capsys, ties, expected):
    netlist = tmp_path / "capcell.spice"
    netlist.write_text(CELL)
    code = pin_load.main(["--netlist", str(netlist), "--cell", "capcell", "--ports", "A B", "--tie", *ties,
                          "--folder", str(tmp_path / "run")])
    assert code == 0
    assert capsys.readouterr().out.strip() == f"capcell load = {expected} fF"


@pytest.mark.parametrize("ties, message", [
    (["A=pin"], "no level for B"),
    (["A=pin", "B=1.8"], "is not PORT=vdd"),
    (["A=vdd", "B=0"], "no port is the pin"),
    (["A=pin", "C=0", "B=0"], "C is not a port"),
])
def test_bad_ties_fail(ties, message):
    with pytest.raises(pin_load.LoadError, match=message):
        pin_load.parse_ties(["A", "B"], ties)


def test_missing_netlist_fails(tmp_path, capsys):
    code = pin_load.main(["--netlist", str(tmp_path / "absent.spice"), "--cell", "capcell", "--ports", "A B",
                          "--tie", "A=pin", "B=vdd", "--folder", str(tmp_path / "run")])
    assert code == 2
    assert "pin load" in capsys.readouterr().err


def test_missing_model_file_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "capcell.spice"
    netlist.write_text(CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    code = pin_load.main(["--netlist", str(netlist), "--cell", "capcell", "--ports", "A B", "--tie", "A=pin", "B=vdd",
                          "--folder", str(tmp_path / "run")])
    assert code == 2
    assert "missing" in capsys.readouterr().err


def test_header_is_the_nominal_tt_header(tmp_path):
    netlist = tmp_path / "capcell.spice"
    netlist.write_text(CELL)
    pin_load.main(["--netlist", str(netlist), "--cell", "capcell", "--ports", "A B", "--tie", "A=pin", "B=vdd",
                   "--folder", str(tmp_path / "run")])
    assert (tmp_path / "run" / "header.spice").read_text() == models.header("tt", "tt", 1.8, 27)
