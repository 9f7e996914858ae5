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
EN_ABOVE = CASES / "en_coupling_above_limit.spice"
EN_BELOW = CASES / "en_coupling_below_limit.spice"
LIMIT_FF = 0.1
ENABLES = [f"EN0[{g}]" for g in range(4)]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"dbl_coupling_ff = (\S+) (\S+)", line)
        if match:
            found[match[2]] = float(match[1])
    return found


# each enable line's largest coupling, as {line: (bitline, fF)}
def enable_figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"en_coupling_ff = (\S+) (\S+) (\S+)", line)
        if match:
            found[match[2]] = (match[3], float(match[1]))
    return found


def run(argv, capsys):
    code = coupling.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def netlist(*capacitors, ports="BL[0] BLB[0] DBL VDD VSS", cell="core16"):
    lines = [f".subckt {cell} {ports}",
             "X0 xr0c0_qb WL[0] BLB[0] VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
             *capacitors,
             f".ends {cell}"]
    return "\n".join(lines) + "\n"


def measured(tmp_path, text):
    path = tmp_path / "core16.spice"
    path.write_text(text)
    return coupling.couplings(coupling.read_netlist(path, "core16"))


# a netlist whose four enable lines each touch VSS, with more capacitors added
def enabled(*capacitors, lines=ENABLES, ports="BL[0] BLB[0] DBL VDD VSS", cell="core16"):
    grounded = [f"CG{i} {line} VSS 1f" for i, line in enumerate(lines)]
    return netlist("CD DBL VSS 2f", *grounded, *capacitors, ports=ports, cell=cell)


def enable_measured(tmp_path, text, cell="core16"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return coupling.enable_couplings(coupling.read_netlist(path, cell))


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
    assert "largest coupling: 2.230000 fF from DBL to BLB[1]" in out.splitlines()


def test_enable_coupling_matches_a_hand_sum(capsys):
    # EN0[1] to BL[0]: 0.012 fF + 0.03 fF + 0.004 fF, on three node pairs and
    # in both orders. EN0[1] to DBL, EN0[0], WL[0] and VDD do not count, and
    # its 0.007 fF to BLB[0] is not its largest.
    hand_ff = 0.012 + 0.03 + 0.004
    values = coupling.enable_couplings(coupling.read_netlist(HAND_SUM, "core16"))
    assert values["EN0[1]"] == pytest.approx({"BL[0]": hand_ff, "BL[1]": 0.0, "BLB[0]": 0.007, "BLB[1]": 0.0},
                                             rel=1e-12)
    assert values["EN0[3]"]["BLB[1]"] == pytest.approx(0.002, rel=1e-12)

    code, out, _ = run(["--netlist", str(HAND_SUM)], capsys)
    assert code == 0
    assert enable_figures(out)["EN0[1]"] == ("BL[0]", pytest.approx(0.046))
    assert enable_figures(out)["EN0[3]"] == ("BLB[1]", pytest.approx(0.002))
    assert out.splitlines()[-1] == "largest enable coupling: 0.046000 fF from EN0[1] to BL[0]"


def test_every_bitline_port_gets_one_figure_line(capsys):
    code, out, _ = run(["--netlist", str(HAND_SUM)], capsys)
    assert code == 0
    names = [line.split()[-1] for line in out.splitlines() if line.startswith("dbl_coupling_ff = ")]
    assert names == ["BL[0]", "BL[1]", "BLB[0]", "BLB[1]"]


def test_every_enable_line_gets_one_figure_line(capsys):
    code, out, _ = run(["--netlist", str(HAND_SUM)], capsys)
    assert code == 0
    names = [line.split()[3] for line in out.splitlines() if line.startswith("en_coupling_ff = ")]
    assert names == ENABLES


def test_an_enable_coupling_just_above_the_limit_prints_above_it(capsys):
    code, out, _ = run(["--netlist", str(EN_ABOVE)], capsys)
    assert code == 0
    assert enable_figures(out)["EN0[2]"][1] > LIMIT_FF
    assert "en_coupling_ff = 0.100100 EN0[2] BL[0]" in out.splitlines()
    assert out.splitlines()[-1] == "largest enable coupling: 0.100100 fF from EN0[2] to BL[0]"


def test_an_enable_coupling_just_below_the_limit_prints_below_it(capsys):
    code, out, _ = run(["--netlist", str(EN_BELOW)], capsys)
    assert code == 0
    assert enable_figures(out)["EN0[2]"] == ("BL[0]", pytest.approx(0.0999))
    assert max(value for _, value in enable_figures(out).values()) < LIMIT_FF


# The extraction of core16_rows names its enable lines, which are labels and
# not ports there, in lower case.
def test_enable_lines_of_core16_rows_are_found_by_name(tmp_path, capsys):
    lines = [f"en{k}[{g}]" for k in range(2) for g in range(4)]
    text = enabled("CE en1[3]__7 BL[0]__2 0.3f", "CR en1[3] BL[0] 0.2f", lines=lines, cell="core16_rows")
    text = text.replace("X0 ", "R0 en1[3] en1[3]__7 30\nR1 BL[0] BL[0]__2 6\nX0 ")
    path = tmp_path / "core16_rows.spice"
    path.write_text(text)
    code, out, err = run(["--netlist", str(path), "--cell", "core16_rows"], capsys)
    assert code == 0, err
    assert list(enable_figures(out)) == [f"EN{k}[{g}]" for k in range(2) for g in range(4)]
    assert enable_figures(out)["EN1[3]"] == ("BL[0]", pytest.approx(0.5))


# the largest

@pytest.mark.parametrize("bl, blb, worst", [("0.03f", "0.07f", "BLB[0]"), ("0.07f", "0.03f", "BL[0]")])
def test_the_larger_of_an_enable_lines_two_couplings_is_named(tmp_path, bl, blb, worst):
    values = enable_measured(tmp_path, enabled(f"C0 EN0[1] BL[0] {bl}", f"C1 BLB[0] EN0[1] {blb}"))
    assert coupling.largest(values["EN0[1]"]) == (worst, pytest.approx(0.07))


@pytest.mark.parametrize("first, last, worst", [("0.03f", "0.07f", "EN0[3]"), ("0.07f", "0.03f", "EN0[0]")])
def test_the_enable_line_with_the_larger_coupling_is_named(tmp_path, capsys, first, last, worst):
    text = enabled(f"C0 EN0[0] BLB[0] {first}", f"C1 BL[0] EN0[3] {last}")
    values = enable_measured(tmp_path, text)
    bitline = "BLB[0]" if worst == "EN0[0]" else "BL[0]"
    assert coupling.largest_enable(values) == (worst, bitline, pytest.approx(0.07))
    code, out, _ = run(["--netlist", str(tmp_path / "core16.spice")], capsys)
    assert code == 0
    assert out.splitlines()[-1] == f"largest enable coupling: 0.070000 fF from {worst} to {bitline}"


def test_no_enable_coupling_to_choose_from_fails():
    with pytest.raises(coupling.CouplingError, match="no enable coupling"):
        coupling.largest_enable({})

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


@pytest.mark.parametrize("old, new, message", [
    ("C1 BL[0] EN0[2] 0.04f", "C1 BL[0] EN0[2]", "unparsed capacitor"),
    ("C1 BL[0] EN0[2] 0.04f", "C1 BL[0] EN0[2] 0.04x", "is not a value"),
    ("R1 EN0[2] EN0[2]__e 20", "R1 EN0[2] BL[0]__d 20", "joins two nets"),
])
def test_garbled_enable_netlist_fails(tmp_path, capsys, old, new, message):
    text = EN_ABOVE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    code, out, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert out == ""
    assert message in err


@pytest.mark.parametrize("lines, message", [
    ([], "has no enable line EN<k>[g]"),
    (ENABLES[:3], "has no enable line EN0[3]"),
    (ENABLES[1:], "has no enable line EN0[0]"),
    ([f"EN1[{g}]" for g in range(4)], "has no enable line EN0[0]"),
    (ENABLES + ["EN1[0]", "EN1[1]", "EN1[2]"], "has no enable line EN1[3]"),
    (ENABLES + ["EN0[4]"], "an enable line EN0[4] beyond the 4 of a cluster"),
    (ENABLES + ["en0[2]"], "enable line EN0[2] of subcircuit core16 is 2 nets, EN0[2] and en0[2]"),
])
def test_netlist_with_missing_or_extra_enable_lines_fails(tmp_path, capsys, lines, message):
    path = tmp_path / "core16.spice"
    path.write_text(enabled(lines=lines))
    code, out, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_enable_line_without_a_capacitor_fails(tmp_path, capsys):
    text = enabled().replace("CG2 EN0[2] VSS 1f", "R9 EN0[2] EN0[2]__1 10")
    path = tmp_path / "core16.spice"
    path.write_text(text)
    code, out, err = run(["--netlist", str(path)], capsys)
    assert code == 1
    assert out == ""
    assert "touches the enable line EN0[2], so it is not an extracted netlist" in err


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
