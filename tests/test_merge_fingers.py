import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell a b vdd vss
X0 vdd bp s1 vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
X1 s1 bp vdd vdd sg13_lv_pmos ad=0.5p pd=1u as=0.25p ps=0.5u w=5u l=0.5u pre_layout=0
X2 o1 inp s1 s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.15u pre_layout=0
X3 o1 inp s1 s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.15u pre_layout=0
X4 vdd bp s2 vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.5u pre_layout=0
Cw0 bp vdd 1e-15
.ends cell
"""


def devices(lines):
    return [line for line in lines if "sg13_lv" in line]


def test_fingers_on_the_named_gate_merge_with_their_areas():
    result, fingers, count = merge_fingers.merge(NETLIST.splitlines(keepends=True), {"bp"})
    assert (fingers, count) == (3, 2)
    merged = [line for line in devices(result) if "ng=2" in line]
    assert len(merged) == 1
    values = merge_fingers.parameters(merged[0].split("sg13_lv_pmos")[1])
    assert merge_fingers.number(values["w"]) == pytest.approx(10e-6)
    # the second finger is drawn the other way round, so its source area joins the drain's
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.25e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(3.5e-12)
    assert merged[0].split()[1:5] == ["vdd", "bp", "s1", "vdd"]
    assert any("s2" in line and "ng=1" in line for line in devices(result))
    # the pair fingers keep a device each, and the wiring capacitance stays
    assert sum("inp" in line for line in devices(result)) == 2
    assert any(line.startswith("Cw0") for line in result)
    assert result[-1].startswith(".ends")


def test_no_device_on_the_gate_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.splitlines(keepends=True), {"nogate"})


def test_garbled_values_fail():
    garbled = NETLIST.replace("w=5u l=0.5u pre_layout=0\nX1", "w=5x l=0.5u pre_layout=0\nX1")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(garbled.splitlines(keepends=True), {"bp"})


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
