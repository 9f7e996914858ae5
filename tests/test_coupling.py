import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.checks import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases"
HAND_SUM = CASES / "coupling_hand_sum.spice"
ABOVE = CASES / "coupling_above_limit.spice"
BELOW = CASES / "coupling_below_limit.spice"
LIMIT_FF = 0.1


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"dbl_coupling_ff = (\S+) (\S+)", line)
        if match:
            found[match[2]] = float(match[1])
    return found


def run(argv, capsys):
    code = coupling.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def netlist(*capacitors, ports="BL[0] BLB[0] DBL VDD VSS"):
    lines = [f".subckt core16 {ports}",
             "X0 xr0c0_qb WL[0] BLB[0] VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
             *capacitors,
             ".ends core16"]
    return "\n".join(lines) + "\n"


def measured(tmp_path, text):
    path = tmp_path / "core16.spice"
    path.write_text(text)
    return coupling.couplings(coupling.read_netlist(path, "core16"))


# the limit

def test_a_coupling_just_above_the_limit_prints_above_it(capsys):
    code, out, _ = run(["--netlist", str(ABOVE)], capsys)
    assert code == 0
    assert figures(out)["BLB[0]"] > LIMIT_FF
    assert "dbl_coupling_ff = 0.100100 BLB[0]" in out.splitlines()


def test_a_coupling_just_below_the_limit_prints_below_it(capsys):
    code, out, _ = run(["--netlist", str(BELOW)], capsys)
    assert code == 0
    assert figures(out)["BLB[0]"] < LIMIT_FF


# the sum

def test_coupling_matches_a_hand_sum(capsys):
    # DBL to BLB[1]: 1.25 fF + 0.31 fF + 0.22 fF + 0.45 fF, on four node pairs
    # and in both orders. DBL to BL[1], VDD, ground, WL[0] and itself, and
    # BLB[1] to VSS, BL[1] and a storage node do not count.
    hand_ff = 1.25 + 0.31 + 0.22 + 0.45
    values = coupling.couplings(coupling.read_netlist(HAND_SUM, "core16"))
    assert values["BLB[1]"] == pytest.approx(hand_ff, rel=1e-12)
    assert values == pytest.approx({"BL[0]": 0.0, "BL[1]": 0.5, "BLB[0]": 0.0, "BLB[1]": hand_ff}, rel=1e-12)

    code, out, _ = run(["--netlist", str(HAND_SUM)], capsys)
    assert code == 0
    assert figures(out) == pytest.approx({"BL[0]": 0.0, "BL[1]": 0.5, "BLB[0]": 0.0, "BLB[1]": 2.23})
    assert out.splitlines()[-1] == "largest coupling: 2.230000 fF from DBL to BLB[1]"


def test_every_bitline_port_gets_one_figure_line(capsys):
    code, out, _ = run(["--netlist", str(HAND_SUM)], capsys)
    assert code == 0
    names = [line.split()[-1] for line in out.splitlines() if line.startswith("dbl_coupling_ff = ")]
    assert names == ["BL[0]", "BL[1]", "BLB[0]", "BLB[1]"]


# the largest

@pytest.mark.parametrize("bl, blb, worst", [("0.3f", "0.7f", "BLB[0]"), ("0.7f", "0.3f", "BL[0]")])
def test_the_larger_of_two_couplings_is_named(tmp_path, bl, blb, worst):
    values = measured(tmp_path, netlist(f"C0 DBL BL[0] {bl}", f"C1 DBL BLB[0] {blb}"))
    assert coupling.largest(values) == (worst, pytest.approx(0.7))


@pytest.mark.parametrize("ports", ["BL[0] BLB[0] DBL VDD VSS", "BLB[0] BL[0] DBL VDD VSS"])
def test_the_largest_does_not_depend_on_the_port_order(tmp_path, ports):
    values = measured(tmp_path, netlist("C0 DBL BL[0] 0.3f", "C1 BLB[0] DBL 0.7f", ports=ports))
    assert coupling.largest(values) == ("BLB[0]", pytest.approx(0.7))


# inputs that must fail

def test_missing_netlist_fails(tmp_path, capsys):
    code, out, err = run(["--netlist", str(tmp_path / "absent.spice")], capsys)
    assert code == 1
    assert out == ""
    assert "cannot read the netlist" in err


def test_no_netlist_given_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code, _, err = run([], capsys)
    assert code == 1
    assert "SIGNOFF_NETLIST" in err


def test_signoff_netlist_is_read(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ABOVE))
    code, out, _ = run([], capsys)
    assert code == 0
    assert figures(out)["BLB[0]"] > LIMIT_FF


@pytest.mark.parametrize("old, new, message", [
    ("C1 BLB[0] DBL 0.04f", "C1 BLB[0] DBL", "unparsed capacitor"),
    ("C1 BLB[0] DBL 0.04f", "C1 BLB[0] DBL 0.04q", "is not a value"),
    ("R0 BLB[0] BLB[0]__d 6", "L0 BLB[0] BLB[0]__d 6", "unexpected line"),
    (".ends core16", "", "has no .ends"),
])
def test_garbled_line_fails(tmp_path, capsys, old, new, message):
    text = ABOVE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    code, out, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_netlist_without_dbl_fails(tmp_path, capsys):
    path = tmp_path / "no_dbl.spice"
    path.write_text(HAND_SUM.read_text().replace("DBL", "DUMMY"))
    code, out, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert out == ""
    assert "has no port DBL" in err


def test_netlist_without_a_data_bitline_fails(tmp_path, capsys):
    path = tmp_path / "no_bitline.spice"
    path.write_text(netlist("C0 DBL VSS 1f", ports="DBL VDD VSS"))
    code, _, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert "no data bitline" in err


def test_netlist_without_parasitics_fails(tmp_path, capsys):
    path = tmp_path / "schematic.spice"
    path.write_text(netlist())
    code, _, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert "not an extracted netlist" in err


def test_empty_netlist_fails(tmp_path, capsys):
    path = tmp_path / "empty.spice"
    path.write_text("")
    code, _, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert "no subcircuit core16" in err


def test_other_cell_fails(capsys):
    code, _, err = run(["--netlist", str(ABOVE), "--cell", "core32"], capsys)
    assert code == 1
    assert "is not core32" in err


def test_module_exit_codes():
    good = subprocess.run([sys.executable, "-m", "aketrack.checks.coupling", "--netlist", str(ABOVE)],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    bad = subprocess.run([sys.executable, "-m", "aketrack.checks.coupling", "--netlist", str(ROOT / "absent.spice")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stderr.startswith("coupling: ")
