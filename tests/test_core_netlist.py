import pytest

from aketrack import core_netlist as cn


def instances(lines):
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}


def test_each_row_takes_its_predecoder_lines():
    rows = instances(cn.row_periphery(16))
    for r in range(16):
        assert rows[f"xw{r}"] == [f"PB[{r // 4}]", f"PA[{r % 4}]", f"WL[{r}]", "VDD", "VSS", "row_driver"]


@pytest.mark.parametrize("line, bits", [(0, ["RAB[0]", "RAB[1]"]), (1, ["RA[0]", "RAB[1]"]),
                                        (2, ["RAB[0]", "RA[1]"]), (3, ["RA[0]", "RA[1]"])])
def test_gated_predecoder_decodes_the_low_bits(line, bits):
    rows = instances(cn.row_periphery(16))
    assert rows[f"xpa{line}"][:3] == bits + ["WLEND"]
    assert rows[f"xpb{line}"][2] == "VDD"


def test_delay_stage_is_a_detector_copy_and_a_buffer():
    rows = instances(cn.row_periphery(16))
    assert rows["xd0"] == ["WLEN", "D1", "VDD", "VSS", "delay_inv"]
    assert rows["xd1"] == ["D1", "WLEND", "VDD", "VSS", "buffer_inv"]


def test_code_raises_groups_up_to_it_in_the_selected_cluster():
    drivers = instances(cn.enable_drivers(2, cn.DEFAULT_LOADS))
    assert [drivers[f"xe0{e}"][0] for e in range(4)] == ["VDD", "T1", "T2", "T3"]
    assert drivers["xg0"][:3] == ["SEL0", "VDD", "WLEN"]
    assert drivers["xg1"][:3] == ["SEL1", "VDD", "WLEN"]
    assert drivers["xs0"][:2] == ["RA[3]", "SEL0"]


@pytest.mark.parametrize("loads", [(1, 0, 3, 0, 0, 0, 0, 2), (2, 0, 0, 0, 0, 0, 0, 1)])
def test_each_line_gets_its_own_load_count(loads):
    drivers = cn.enable_drivers(2, loads)
    for j, count in enumerate(loads):
        line = f"EN{j // 4}[{j % 4}]"
        assert sum(1 for l in drivers if l.endswith("load_pair") and l.split()[1] == line) == count


@pytest.mark.parametrize("loads, message", [((1,) * 7, "need 8 counts"), ((1,) * 7 + (-1,), "zero or more")])
def test_bad_load_counts_fail(loads, message):
    with pytest.raises(cn.CoreError, match=message):
        cn.enable_drivers(2, loads)


def test_row_periphery_of_another_size_fails():
    with pytest.raises(cn.CoreError, match="not 15"):
        cn.row_periphery(15)


def test_block_netlist_holds_every_subcircuit(tmp_path):
    out = tmp_path / "rows.spice"
    assert cn.main(["--name", "core16_rows", "--core", "core16", "--rows", "16", "--columns", "16",
                    "--output", str(out)]) == 0
    text = out.read_text()
    for cell in cn.LEAVES + cn.PERIPHERY_LEAVES + ("core16", "row_periphery", "enable_drivers", "core16_rows"):
        assert f".subckt {cell} " in text


def test_missing_periphery_leaf_fails(tmp_path, capsys):
    for leaf in cn.LEAVES:
        (tmp_path / f"{leaf}.spice").write_text(f".subckt {leaf}\n.ends\n")
    assert cn.main(["--name", "x", "--core", "core16", "--rows", "16", "--columns", "16",
                    "--leaves", str(tmp_path), "--output", str(tmp_path / "x.spice")]) == 1
    assert "missing leaf schematic" in capsys.readouterr().err
