from pathlib import Path

import pytest

from aketrack.extract import rc_reduce
from aketrack.extract import read_aware as ra

PORTS = "BL[0] BLB[0] WL[0] WL[1] VDD VSS"


def netlist(*lines):
    body = [f".subckt core {PORTS}",
            "X0 xr0c0_q WL[0]__g BL[0]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            "X1 xr1c0_q WL[1] BL[0] VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            *lines,
            ".ends core"]
    return "\n".join(body) + "\n"


def parsed(*lines):
    return rc_reduce.parse(netlist(*lines), "core")


# in fF, because pytest.approx holds anything under 1e-12 equal to zero
def capacitors(net):
    found = {}
    for c in net.capacitors:
        key = tuple(sorted((c.a, c.b)))
        found[key] = found.get(key, 0.0) + c.value * 1e15
    return found


def aware(*lines, names=(), patterns=()):
    original = parsed(*lines)
    grounded, _ = ra.ground_quiet(original, ra.quiet_nets(original, names, patterns))
    ra.check(original, grounded)
    return capacitors(grounded)


# couplings

def test_coupling_between_two_quiet_nets_goes_to_ground_on_both():
    found = aware("C1 WL[1] xr1c0_q 0.3f", names=["WL[1]"], patterns=[r"xr1c\d+_qb?"])
    assert found == {("0", "WL[1]"): pytest.approx(0.3), ("0", "xr1c0_q"): pytest.approx(0.3)}


@pytest.mark.parametrize("line", ["C1 WL[1] BL[0]__d 0.4f", "C1 BL[0]__d WL[1] 0.4f"])
def test_coupling_between_a_quiet_net_and_a_moving_one_goes_to_ground_on_both(line):
    found = aware(line, names=["WL[1]"])
    assert found == {("0", "WL[1]"): pytest.approx(0.4), ("0", "BL[0]__d"): pytest.approx(0.4)}


def test_coupling_between_two_moving_nets_is_kept():
    found = aware("C1 WL[0]__g BL[0]__d 0.5f", "C2 WL[1] BL[0] 0.2f", names=["WL[1]"])
    assert found == {("BL[0]__d", "WL[0]__g"): pytest.approx(0.5), ("0", "WL[1]"): pytest.approx(0.2),
                     ("0", "BL[0]"): pytest.approx(0.2)}


def test_groundings_on_one_node_add_up():
    found = aware("C1 WL[1] BL[0] 0.2f", "C2 xr1c0_q BL[0] 0.1f", names=["WL[1]", "xr1c0_q"])
    assert found[("0", "BL[0]")] == pytest.approx(0.3)


def test_capacitor_within_a_quiet_net_stays():
    found = aware("R1 WL[1] WL[1]__a 40", "C1 WL[1] WL[1]__a 0.2f", names=["WL[1]"])
    assert found == {("WL[1]", "WL[1]__a"): pytest.approx(0.2)}


def test_vdd_keeps_its_coupling_to_a_moving_net():
    found = aware("R1 VDD VDD__far 2900", "C1 BL[0]__d VDD__far 1.3f", "C2 VDD__far WL[1] 0.1f", names=["WL[1]"])
    assert found[("BL[0]__d", "VDD__far")] == pytest.approx(1.3)
    assert found[("0", "VDD__far")] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["VDD", "vdd"])
def test_naming_vdd_quiet_fails(name):
    with pytest.raises(rc_reduce.ReduceError, match=f"{name} is never quiet"):
        aware("C1 BL[0] VDD 1f", names=[name])


@pytest.mark.parametrize("pattern", [".*", "V.*", "(?i)vdd"])
def test_pattern_that_matches_vdd_fails(pattern):
    with pytest.raises(rc_reduce.ReduceError, match="matches VDD, which is never quiet"):
        aware("C1 BL[0] VDD 1f", patterns=[pattern])


def test_pattern_that_finds_no_net_fails():
    with pytest.raises(rc_reduce.ReduceError, match=r"no net of core matches 'xr2c\\d\+_q'"):
        aware("C1 BL[0] VSS 1f", patterns=[r"xr2c\d+_q"])


def test_pattern_is_held_to_the_whole_name():
    with pytest.raises(rc_reduce.ReduceError, match="no net of core matches 'WL'"):
        aware("C1 BL[0] VSS 1f", patterns=["WL"])


def test_name_that_finds_no_net_fails():
    with pytest.raises(rc_reduce.ReduceError, match=r"no net WL\[2\] in core"):
        aware("C1 BL[0] VSS 1f", names=["WL[2]"])


def test_ground_is_not_a_net_to_name():
    with pytest.raises(rc_reduce.ReduceError, match="no net 0 in core"):
        aware("C1 BL[0] 0 1f", names=["0"])


def test_garbled_pattern_fails():
    with pytest.raises(rc_reduce.ReduceError, match="not a regular expression"):
        aware("C1 BL[0] VSS 1f", patterns=["WL[1"])


# totals

def test_every_net_keeps_its_total():
    original = parsed("C1 WL[1] BL[0] 0.2f", "C2 xr1c0_q WL[1] 0.1f", "C3 BL[0] VSS 2f", "C4 WL[1] 0 0.05f")
    grounded, moved = ra.ground_quiet(original, {"WL[1]"})
    assert moved == 2
    assert ra.check(original, grounded)[0] < 1e-12
    assert sum(c.value for c in grounded.capacitors) > sum(c.value for c in original.capacitors)


def net_total_moved(share, first="C1 WL[1] BL[0] 1f", second="C2 xr1c0_q BL[0]__d 1f"):
    original = parsed(first, second)
    changed = parsed(first.replace("1f", f"{1 + share}f"), second.replace("1f", f"{1 + share / 2}f"))
    return original, changed


def test_net_just_past_the_tolerance_fails_and_just_inside_passes():
    original, inside = net_total_moved(0.99 * ra.NET_TOLERANCE)
    assert ra.check(original, inside)[1] in ("WL[1]", "BL[0]")
    original, past = net_total_moved(1.01 * ra.NET_TOLERANCE)
    with pytest.raises(rc_reduce.ReduceError, match=r"net (WL\[1\]|BL\[0\]) holds"):
        ra.check(original, past)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_deviation_is_found_in_either_order(order):
    lines = ["C1 WL[1] VSS 1f", "C2 xr1c0_q VSS__a 1f"][::order]
    original = parsed(*lines)
    changed = parsed(*[line.replace("C1 WL[1] VSS 1f", "C1 WL[1] VSS 1.00005f")
                       .replace("C2 xr1c0_q VSS__a 1f", "C2 xr1c0_q VSS__a 1.00008f") for line in lines])
    deviation, net = ra.check(original, changed)
    assert net == "xr1c0_q" and deviation == pytest.approx(8e-5, rel=1e-3)


def test_net_that_loses_every_capacitor_fails():
    original = parsed("C1 WL[1] BL[0] 1f", "C2 VSS BL[0] 1f")
    with pytest.raises(rc_reduce.ReduceError, match=r"net WL\[1\] holds 0.0000 fF"):
        ra.check(original, parsed("C2 VSS BL[0] 2f"))


def test_net_that_appears_from_nowhere_fails():
    original = parsed("C1 WL[1] BL[0] 1f")
    with pytest.raises(rc_reduce.ReduceError, match="net VSS holds"):
        ra.check(original, parsed("C1 WL[1] BL[0] 1f", "C2 VSS 0 1f"))


# command line and input

def test_written_netlist_reads_back_with_its_devices_and_resistors(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist("R1 WL[1] WL[1]__a 40", "C1 WL[1]__a BL[0] 0.25f", "C2 WL[0]__g BL[0]__d 0.5f"))
    assert ra.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--quiet", "WL[1]"]) == 0
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* core, read-aware netlist written by aketrack/extract/read_aware.py")
    again = rc_reduce.parse(text, "core")
    assert again.ports == PORTS.split()
    assert [d.nodes for d in again.devices] == [d.nodes for d in parsed().devices]
    assert [(r.a, r.b, r.value) for r in again.resistors] == [("WL[1]", "WL[1]__a", 40.0)]
    assert capacitors(again) == {("BL[0]__d", "WL[0]__g"): pytest.approx(0.5), ("0", "WL[1]__a"): pytest.approx(0.25),
                                 ("0", "BL[0]"): pytest.approx(0.25)}


def test_quiet_nets_by_expression_on_the_command_line(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 xr1c0_q BL[0] 0.25f"))
    assert ra.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--quiet-matching", r"xr1c\d+_q"]) == 0
    assert "1 quiet nets, 1 of 1 capacitors moved to ground" in capsys.readouterr().out


def test_garbled_input_fails(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 WL[1] BL[0] 0.2", "C2 WL[1] BL[0] two"))
    assert ra.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--quiet", "WL[1]"]) == 1
    assert "'two' is not a value" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_unparsed_line_fails(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 WL[1] BL[0]"))
    assert ra.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--quiet", "WL[1]"]) == 1
    assert "unparsed capacitor" in capsys.readouterr().err


def test_missing_input_fails(tmp_path, capsys):
    assert ra.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--cell", "core"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_netlist_of_another_cell_fails(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 WL[1] BL[0] 0.2f"))
    assert ra.main([str(source), str(tmp_path / "out.spice"), "--cell", "core16", "--quiet", "WL[1]"]) == 1
    assert "is not core16" in capsys.readouterr().err


def test_unknown_quiet_net_writes_nothing(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 WL[1] BL[0] 0.2f"))
    assert ra.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--quiet", "WL[7]"]) == 1
    assert not Path(tmp_path / "out.spice").exists()
