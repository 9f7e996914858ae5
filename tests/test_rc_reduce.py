import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack.extract import rc_reduce as rc  # noqa: E402

PORTS = "BL[0] BLB[0] WL[0] VDD VSS VSSC0"


def netlist(*lines, ports=PORTS):
    body = [f".subckt core {ports}",
            "X0 xr0c0_q WL[0]__g BL[0]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            *lines,
            ".ends core"]
    return "\n".join(body) + "\n"


def reduced(*lines, **options):
    return rc.reduce(rc.parse(netlist(*lines), "core"), **options)


def capacitors(net):
    return {tuple(sorted((c.a, c.b))): c.value for c in net.capacitors}


# couplings

def test_coupling_between_two_bitlines_is_kept():
    net = reduced("R1 BL[0] BL[0]__d 300", "R2 BLB[0] BLB[0]__d 300", "C1 BL[0]__d BLB[0]__d 1.5f")
    assert capacitors(net) == {("BLB[0]__d", "BL[0]__d"): pytest.approx(1.5e-15)}


def test_coupling_to_vdd_stays_on_its_supply_node():
    net = reduced("R1 VDD VDD__far 2900", "C1 BL[0] VDD__far 1.3f")
    assert capacitors(net) == {("BL[0]", "VDD__far"): pytest.approx(1.3e-15)}


def test_couplings_of_a_storage_node_are_gathered_per_net():
    net = reduced("R1 xr0c0_q xr0c0_q__a 80", "R2 xr0c0_q__a xr0c0_q__b 700",
                  "C1 xr0c0_q WL[0] 0.1f", "C2 xr0c0_q__a WL[0] 0.2f", "C3 xr0c0_q__b WL[0] 0.4f",
                  "C4 xr0c0_q__b VSS 0.5f")
    # the far node carries the most capacitance, so it holds both couplings
    assert capacitors(net) == {("WL[0]", "xr0c0_q__b"): pytest.approx(0.7e-15),
                               ("VSS", "xr0c0_q__b"): pytest.approx(0.5e-15)}
    assert len(net.resistors) == 2


def test_gathered_coupling_lands_on_the_larger_share_of_the_other_net():
    first = ("C1 xr0c0_q WL[0]__a 0.1f", "C2 xr0c0_q WL[0]__b 0.3f")
    for lines in (first, first[::-1]):
        net = reduced("R1 WL[0] WL[0]__a 400", "R2 WL[0] WL[0]__b 400", *lines)
        assert capacitors(net) == {("WL[0]__b", "xr0c0_q"): pytest.approx(0.4e-15)}


def test_a_storage_node_beyond_the_segment_keeps_two_seats():
    net = reduced("R1 xr0c0_q xr0c0_q__b 2500", "C1 xr0c0_q WL[0] 0.1f", "C2 xr0c0_q__b WL[0] 0.4f")
    assert capacitors(net) == {("WL[0]", "xr0c0_q"): pytest.approx(0.1e-15),
                               ("WL[0]", "xr0c0_q__b"): pytest.approx(0.4e-15)}


def test_nets_named_as_kept_keep_their_nodes():
    text = netlist("R1 xr0c0_q xr0c0_q__a 80", "C1 xr0c0_q WL[0] 0.1f", "C2 xr0c0_q__a WL[0] 0.3f")
    net = rc.reduce(rc.parse(text, "core"), kept=["xr0c0_q", "WL[0]"])
    assert len(net.capacitors) == 2


def test_kept_net_that_is_not_a_port_keeps_its_nodes(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist("R1 SAE SAE__a 400", "R2 SAE__a SAE__b 400",
                              "C1 SAE__a BL[0] 0.2f", "C2 SAE__b BL[0] 0.3f"))
    assert rc.main([str(source), str(tmp_path / "kept.spice"), "--cell", "core", "--keep", "SAE"]) == 0
    kept = rc.parse((tmp_path / "kept.spice").read_text(), "core")
    assert capacitors(kept) == {("BL[0]", "SAE__a"): pytest.approx(0.2e-15), ("BL[0]", "SAE__b"): pytest.approx(0.3e-15)}
    assert rc.main([str(source), str(tmp_path / "plain.spice"), "--cell", "core"]) == 0
    plain = rc.parse((tmp_path / "plain.spice").read_text(), "core")
    assert capacitors(plain) == {("BL[0]", "SAE__b"): pytest.approx(0.5e-15)}


def test_nets_kept_by_expression(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist("R1 xt3_q xt3_q__a 80", "C1 xt3_q BL[0] 0.1f", "C2 xt3_q__a BL[0] 0.3f"))
    assert rc.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--keep-matching", r"xt\d+_q"]) == 0
    assert len(rc.parse((tmp_path / "out.spice").read_text(), "core").capacitors) == 2


def test_joined_nets_become_one_node():
    net = reduced("R1 VDD VDD__far 2900", "R2 xr0c0_q xr0c0_q__b 2500", "C1 BL[0] VDD__far 1.3f",
                  "C2 xr0c0_q WL[0] 0.1f", "C3 xr0c0_q__b WL[0] 0.4f", joined={"VDD", "xr0c0_q"})
    assert net.resistors == []
    assert capacitors(net) == {("BL[0]", "VDD"): pytest.approx(1.3e-15), ("WL[0]", "xr0c0_q"): pytest.approx(0.5e-15)}


def test_kept_net_that_is_missing_fails(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 BL[0] VSS 1f"))
    assert rc.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--keep", "SAE"]) == 1
    assert "no net SAE in core" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_expression_that_matches_nothing_fails(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 BL[0] VSS 1f"))
    assert rc.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--join-matching", r"xt\d+_q"]) == 1
    assert "no net of core matches" in capsys.readouterr().err


def test_garbled_expression_fails(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(netlist("C1 BL[0] VSS 1f"))
    assert rc.main([str(source), str(tmp_path / "out.spice"), "--cell", "core", "--keep-matching", "BL[0"]) == 1
    assert "not a regular expression" in capsys.readouterr().err


# resistors

def test_short_vdd_segments_merge_and_devices_follow():
    text = netlist("R1 VDD VDD__n 0.4", "R2 VDD__n VDD__s 1300", "C1 VDD__n BL[0] 1f")
    text = text.replace("BL[0]__d VSS sky130", "VDD__n VSS sky130")
    net = rc.reduce(rc.parse(text, "core"))
    assert [(r.a, r.b) for r in net.resistors] == [("VDD", "VDD__s")]
    assert net.devices[0].nodes == ["xr0c0_q", "WL[0]__g", "VDD", "VSS"]
    assert capacitors(net) == {("BL[0]", "VDD"): pytest.approx(1e-15)}


def test_bitline_spine_keeps_its_short_segments():
    net = reduced("R1 BL[0] BL[0]__n 5.3", "R2 BL[0]__n BL[0]__d 240", "C1 BL[0]__n VSS 1f")
    assert sorted(r.value for r in net.resistors) == [5.3, 240]
    assert capacitors(net) == {("BL[0]__n", "VSS"): pytest.approx(1e-15)}


def test_cluster_ground_keeps_even_its_shortest_resistor():
    net = reduced("R1 VSSC0 VSSC0__a 1.6", "R2 VSSC0__a VSSC0__b 0.5")
    assert sorted(r.value for r in net.resistors) == [0.5, 1.6]


def test_resistor_just_under_the_short_limit_merges_and_one_at_it_stays():
    net = reduced("R1 VDD VDD__a 19.99", "R2 VDD VDD__b 20")
    assert [(r.a, r.b) for r in net.resistors] == [("VDD", "VDD__b")]


def test_parallel_resistors_become_one():
    net = reduced("R1 VDD VDD__g 600", "R2 VDD__n VDD__g 300", "R3 VDD VDD__n 1")
    assert len(net.resistors) == 1 and net.resistors[0].value == pytest.approx(200)


# totals

def test_net_just_inside_the_tolerance_passes():
    original = rc.parse(netlist("R1 xr0c0_q xr0c0_q__a 80", "C1 xr0c0_q WL[0] 100f",
                                "C2 xr0c0_q xr0c0_q__a 1.01f"), "core")
    worst, _, _ = rc.check(original, rc.reduce(original))
    assert worst[1] == "xr0c0_q" and worst[0] == pytest.approx(1.01 / 101.01)


def test_net_just_past_the_tolerance_fails():
    original = rc.parse(netlist("R1 xr0c0_q xr0c0_q__a 80", "C1 xr0c0_q WL[0] 100f",
                                "C2 xr0c0_q xr0c0_q__a 1.03f"), "core")
    with pytest.raises(rc.ReduceError, match="xr0c0_q .* 1.02% off"):
        rc.check(original, rc.reduce(original))


def test_whole_just_under_the_share_fails():
    original = rc.parse(netlist("C1 BL[0] VSS 100f"), "core")
    smaller = rc.parse(netlist("C1 BL[0] VSS 96.9f"), "core")
    with pytest.raises(rc.ReduceError, match="under the 97% required"):
        rc.check(original, smaller, tolerance=1.0)
    rc.check(original, rc.parse(netlist("C1 BL[0] VSS 97.1f"), "core"), tolerance=1.0)


def test_largest_deviation_in_either_order():
    small = (0.002, "BL[0]", 1e-15, 1.002e-15)
    large = (0.008, "WL[0]", 1e-15, 1.008e-15)
    assert rc.largest([small, large]) == large
    assert rc.largest([large, small]) == large


def test_net_that_appears_from_nowhere_fails():
    original = rc.parse(netlist("C1 BL[0] VSS 1f"), "core")
    grown = rc.parse(netlist("C1 BL[0] VSS 1f", "C2 WL[0] VSS 1f"), "core")
    with pytest.raises(rc.ReduceError, match="net WL\\[0\\]"):
        rc.check(original, grown)


# input

def test_garbled_capacitor_fails():
    with pytest.raises(rc.ReduceError, match="line 3: 'five' is not a value"):
        rc.parse(netlist("C1 BL[0] VSS five"), "core")


def test_short_resistor_line_fails():
    with pytest.raises(rc.ReduceError, match="unparsed resistor"):
        rc.parse(netlist("R1 BL[0] 300"), "core")


def test_resistor_between_two_nets_fails():
    with pytest.raises(rc.ReduceError, match="joins two nets"):
        rc.parse(netlist("R1 BL[0] BLB[0]__a 300"), "core")


def test_missing_ends_fails():
    with pytest.raises(rc.ReduceError, match="no .ends"):
        rc.parse(netlist().replace(".ends core\n", ""), "core")


def test_other_subcircuit_fails():
    with pytest.raises(rc.ReduceError, match="is not core16"):
        rc.parse(netlist(), "core16")


def test_missing_input_fails(tmp_path, capsys):
    assert rc.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--cell", "core"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_written_netlist_reads_back(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist("R1 BL[0] BL[0]__d 300", "C1 BL[0]__d VSS 1f"))
    assert rc.main([str(source), str(tmp_path / "out.spice"), "--cell", "core"]) == 0
    again = rc.parse((tmp_path / "out.spice").read_text(), "core")
    assert again.ports == PORTS.split()
    assert capacitors(again) == {("BL[0]__d", "VSS"): pytest.approx(1e-15)}


def test_short_vdd_segments_stay_when_asked(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist("R1 VDD VDD__n 0.4", "R2 VDD__n VDD__s 1300", "C1 VDD__n BL[0] 1f"))
    assert rc.main([str(source), str(tmp_path / "merged.spice"), "--cell", "core"]) == 0
    merged = rc.parse((tmp_path / "merged.spice").read_text(), "core")
    assert [(r.a, r.b) for r in merged.resistors] == [("VDD", "VDD__s")]
    assert rc.main([str(source), str(tmp_path / "kept.spice"), "--cell", "core", "--keep-short"]) == 0
    kept = rc.parse((tmp_path / "kept.spice").read_text(), "core")
    assert sorted(r.value for r in kept.resistors) == [0.4, 1300]
