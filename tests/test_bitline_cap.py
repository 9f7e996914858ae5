import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aketrack import models  # noqa: E402
from aketrack.extract import bitline_cap as cap  # noqa: E402

PROBE = ROOT / "tests" / "cases" / "cap_probe.spice"


def body(*lines):
    return "\n".join(lines) + "\n"


def test_wiring_counts_every_capacitor_on_the_net():
    _, text = cap.read_subckt(PROBE, "probe")
    assert cap.wiring_ff(text, "BL[0]") == pytest.approx(12.0)
    assert cap.wiring_ff(text, "BLB[0]") == pytest.approx(10.0)


def test_capacitor_inside_the_net_does_not_count():
    text = body("C1 BL[0] BL[0]__a 5f", "C2 BL[0]__a VSS 2e-15")
    assert cap.wiring_ff(text.replace("5f", "5e-15"), "BL[0]") == pytest.approx(2.0)


def test_net_name_prefix_of_another_net_is_not_the_net():
    text = body("C1 BL[1] VSS 5e-15", "C2 BL[10] VSS 2e-15", "C3 BL[1]__a VSS 1e-15")
    assert cap.wiring_ff(text, "BL[1]") == pytest.approx(6.0)


def test_garbled_capacitor_fails():
    with pytest.raises(cap.CapError, match="unparsed capacitor value"):
        cap.wiring_ff(body("C1 BL[0] VSS five"), "BL[0]")
    with pytest.raises(cap.CapError, match="unparsed capacitor line"):
        cap.wiring_ff(body("C1 BL[0]"), "BL[0]")


def test_net_without_capacitors_fails():
    with pytest.raises(cap.CapError, match="no extracted capacitor touches DBL"):
        cap.wiring_ff(body("C1 BL[0] VSS 1e-15"), "DBL")


def test_missing_subcircuit_and_missing_end_fail(tmp_path):
    with pytest.raises(cap.CapError, match="no subcircuit core16"):
        cap.read_subckt(PROBE, "core16")
    cut = tmp_path / "cut.spice"
    cut.write_text(PROBE.read_text().replace(".ends probe", ""))
    with pytest.raises(cap.CapError, match="has no .ends"):
        cap.read_subckt(cut, "probe")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        cap.read_subckt(tmp_path / "none.spice", "probe")
    assert cap.main([str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("small_signal, ramp", [(12.0, 9.9), (9.9, 12.0)])
def test_methods_apart_by_more_than_the_tolerance_fail(small_signal, ramp):
    with pytest.raises(cap.CapError, match="differ by more than 20%"):
        cap.agree([("BL[0]", 5.0, small_signal, ramp)])


@pytest.mark.parametrize("small_signal, ramp", [(11.9, 10.0), (10.0, 11.9)])
def test_methods_within_the_tolerance_pass(small_signal, ramp):
    cap.agree([("BL[0]", 5.0, small_signal, ramp)])


def test_total_below_the_wiring_fails():
    with pytest.raises(cap.CapError, match="below the wiring alone"):
        cap.agree([("BL[0]", 12.0, 10.0, 10.0)])


def test_negative_capacitance_fails():
    with pytest.raises(cap.CapError, match="non-positive"):
        cap.agree([("BL[0]", 1.0, -10.0, -10.0)])


# Both simulations of a 12 fF net must give 12 fF, which would catch a lost
# factor of 2 pi in the small-signal form or a wrong edge in the ramp.
def test_both_simulations_measure_a_known_net(tmp_path):
    rows = cap.measure(PROBE, "probe", ["BL[0]"], workdir=tmp_path)
    net, wiring, small_signal, ramp = rows[0]
    assert wiring == pytest.approx(12.0)
    assert small_signal == pytest.approx(12.0, rel=0.01)
    assert ramp == pytest.approx(12.0, rel=0.02)


def test_deck_loads_the_model_files_of_the_corner():
    ports, text = cap.read_subckt(PROBE, "probe")
    deck = cap.deck(PROBE, "probe", ports, text, "BL[0]", 1.8, "ss", "ac")
    assert models.header("ss", "ss", 1.8, 27).rstrip("\n") in deck
    assert ".lib" not in deck


def test_deck_without_model_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ports, text = cap.read_subckt(PROBE, "probe")
    with pytest.raises(cap.CapError, match="missing"):
        cap.deck(PROBE, "probe", ports, text, "BL[0]", 1.8, "tt", "ac")


def test_deck_of_an_unknown_process_fails():
    ports, text = cap.read_subckt(PROBE, "probe")
    with pytest.raises(cap.CapError, match="no models for process nokit"):
        cap.deck(PROBE, "probe", ports, text, "BL[0]", 1.8, "nokit", "ac")
