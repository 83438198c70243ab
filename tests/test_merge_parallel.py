import pytest

from layout.merge_parallel import NetlistError, merge

CELL = """* cell, extracted
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=4u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X3 a b g vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X4 a b vss cap_cmim l=10u w=10u
Cw0 a b 1.5e-16
.ends cell
"""


def device(lines, name):
    line = next(line for line in lines if line.split()[0] == name)
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_join_in_either_orientation():
    lines = merge(CELL.splitlines())
    nets, parameters = device(lines, "X0")
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "4u" and parameters["ng"] == "2" and parameters["l"] == "0.5u"
    # X1 runs from b to a, so its source terms join X0's drain terms
    assert parameters["ad"] == "0.9p" and parameters["as"] == "0.5p"
    assert parameters["pd"] == "7u" and parameters["ps"] == "3u"
    assert parameters["pre_layout"] == "0"
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_length_or_gate_stays_apart():
    lines = merge(CELL.splitlines())
    assert device(lines, "X2")[1]["w"] == "1u"
    assert device(lines, "X3")[0][1] == "b"


def test_other_lines_kept_in_place():
    lines = merge(CELL.splitlines())
    assert lines[0] == "* cell, extracted"
    assert "X4 a b vss cap_cmim l=10u w=10u" in lines
    assert "Cw0 a b 1.5e-16" in lines
    assert lines[-1] == ".ends cell"


def test_no_merge_across_subcircuits():
    text = CELL + CELL.replace(".subckt cell", ".subckt other").replace(".ends cell", ".ends other")
    lines = merge(text.splitlines())
    assert sum(1 for line in lines if line.startswith("X0 ")) == 2
    assert all(device([line], "X0")[1]["w"] == "4u" for line in lines if line.startswith("X0 "))


def test_missing_or_garbled_values_fail():
    with pytest.raises(NetlistError, match="no ad"):
        merge(CELL.replace("ad=0.5p ", "").splitlines())
    with pytest.raises(NetlistError, match="cannot read"):
        merge(CELL.replace("w=2u l=0.5u pre_layout=0\nX1", "w=2q l=0.5u pre_layout=0\nX1").splitlines())
    with pytest.raises(NetlistError, match="multiplier"):
        merge(CELL.replace("pre_layout=0\nX1", "m=2 pre_layout=0\nX1").splitlines())
