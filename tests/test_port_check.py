import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.checks import port_check as check  # noqa: E402

STRAP = ROOT / "build" / "gds" / "strap.gds"
SCHEMATIC = ROOT / "netlist" / "strap.spice"
CASES = ROOT / "tests" / "cases" / "port_check"


def strap_path():
    assert STRAP.is_file(), f"{STRAP} is missing, make test builds it before the tests"
    return STRAP


def run(tmp_path, gds=None, schematic=SCHEMATIC, cell="strap"):
    gds = strap_path() if gds is None else gds
    return check.main([str(gds), "--cell", cell, "--schematic", str(schematic), "--folder", str(tmp_path / "runs")])


def edited(tmp_path, edit):
    layout = db.Layout()
    layout.read(str(strap_path()))
    edit(layout, layout.cell("strap"))
    path = tmp_path / "strap.gds"
    layout.write(str(path))
    return path


def test_built_strap_matches(tmp_path, capsys):
    assert run(tmp_path) == 0
    assert "has the ports VDD VSS VSSC" in capsys.readouterr().err


def test_metal_between_rails_shorts_ports(tmp_path, capsys):
    def short(layout, cell):
        # metal 1 from the row ground to the VDD rail
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(0.0, 0.0, 0.2, 3.105))
    assert run(tmp_path, edited(tmp_path, short)) == 1
    err = capsys.readouterr().err
    assert "no net of its own for" in err and "VSSC" in err


def test_missing_label_fails(tmp_path, capsys):
    def unlabel(layout, cell):
        for layer in layout.layer_indexes():
            doomed = [shape for shape in cell.shapes(layer).each() if shape.is_text() and shape.text_string == "VSSC"]
            for shape in doomed:
                cell.shapes(layer).erase(shape)
    assert run(tmp_path, edited(tmp_path, unlabel)) == 1
    assert "no net of its own for VSSC" in capsys.readouterr().err


def test_port_the_schematic_lacks_fails(tmp_path, capsys):
    assert run(tmp_path, schematic=CASES / "strap_fewer_ports.spice") == 1
    assert "the port VSSC, which the schematic does not have" in capsys.readouterr().err


def test_port_the_layout_lacks_fails(tmp_path, capsys):
    assert run(tmp_path, schematic=CASES / "strap_extra_port.spice") == 1
    assert "no net of its own for VNB" in capsys.readouterr().err


def test_compare_is_symmetric_in_what_it_reports():
    assert check.compare(["VDD", "VSS"], ["VSS", "VDD"]) == []
    assert "VSSC" in check.compare(["VDD", "VSSC"], ["VDD"])[0]
    assert "VSSC" in check.compare(["VDD"], ["VDD", "VSSC"])[0]


def test_layout_with_device_fails(tmp_path, capsys, monkeypatch):
    netlist = ".subckt strap VDD VSS VSSC\nX0 VDD VSS VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    monkeypatch.setattr(check, "extract", lambda gds, cell, folder: netlist)
    assert run(tmp_path) == 1
    assert "the layout holds a device, which the schematic does not have: X0" in capsys.readouterr().err


@pytest.mark.parametrize("case, says", [
    ("strap_with_device.spice", "signoff's lvs judges"),
    ("strap_other_name.spice", "holds no .subckt strap"),
    ("strap_no_ends.spice", "does not end strap with .ends"),
    ("strap_garbled_line.spice", "that is no device"),
    ("strap_repeated_port.spice", "names the port VSS of strap more than once"),
    ("absent.spice", "is missing"),
])
def test_bad_schematic_fails(tmp_path, capsys, case, says):
    assert run(tmp_path, schematic=CASES / case) == 2
    assert says in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path, gds=tmp_path / "absent.gds") == 2
    assert "absent.gds is missing" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(strap_path()))
    layout.cell("strap").name = "other"
    path = tmp_path / "other.gds"
    layout.write(str(path))
    assert run(tmp_path, gds=path) == 2
    assert "holds no cell strap" in capsys.readouterr().err


def test_no_magic_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(tmp_path) == 2
    assert "magic is not on PATH" in capsys.readouterr().err


def test_no_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run(tmp_path) == 2
    assert "sky130A.magicrc is missing" in capsys.readouterr().err


def test_time_out_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(check, "TIMEOUT_S", 0.01)
    assert run(tmp_path) == 2
    assert "did not finish" in capsys.readouterr().err


def test_garbled_extraction_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(check, "extract", lambda gds, cell, folder: "* netlist cut short\n.subckt strap VDD VSS\n")
    assert run(tmp_path) == 2
    assert "does not end strap with .ends" in capsys.readouterr().err
