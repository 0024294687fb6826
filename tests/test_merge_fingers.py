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
X5 o1 inp s1 s1 sg13_lv_pmos ad=2p pd=4u as=2p ps=4u w=5u l=0.15u pre_layout=0
X6 o1 inp s1 s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.15u pre_layout=0
X7 s1 s1 s1 s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.15u pre_layout=0
X8 s1 s1 s1 s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.15u pre_layout=0
Cw0 bp vdd 1e-15
.ends cell
"""

SCHEMATIC = """.subckt cell a b vdd vss
xmt s1 bp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2   ; tail
xmt2 s2 bp vdd vdd sg13_lv_pmos w=5u l=0.5u
xm1a0 o1 inp s1 s1 sg13_lv_pmos w=10u l=0.15u ng=2
xm1a1 o1 inp s1 s1 sg13_lv_pmos w=10u l=0.15u ng=2
.ends
"""


def devices(lines):
    return [line for line in lines if "sg13_lv" in line]


def merged(netlist=NETLIST, schematic=SCHEMATIC):
    return merge_fingers.merge(netlist.splitlines(keepends=True), merge_fingers.units(schematic.splitlines(keepends=True)))


def test_fingers_merge_into_the_schematic_units_with_their_areas():
    result, fingers, count, dummies = merged()
    assert (fingers, count, dummies) == (9, 5, 1)
    tail = [line for line in devices(result) if " bp " in line and "ng=2" in line]
    assert len(tail) == 1
    values = merge_fingers.parameters(tail[0].split("sg13_lv_pmos")[1])
    assert merge_fingers.number(values["w"]) == pytest.approx(10e-6)
    # the second finger is drawn the other way round, so its source area joins the drain's
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.25e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(3.5e-12)
    assert tail[0].split()[1:5] == ["vdd", "bp", "s1", "vdd"]
    assert any("s2" in line and "ng=1" in line for line in devices(result))
    assert any(line.startswith("Cw0") for line in result)
    assert result[-1].startswith(".ends")


def test_pair_fingers_become_one_device_a_unit_in_order():
    result, _, _, _ = merged()
    pair = [line for line in devices(result) if " inp " in line]
    assert [line.split()[0] for line in pair] == ["X2", "X5"]
    assert all("ng=2" in line for line in pair)
    # the first unit takes X2 and X3, the second X5 and X6
    first, second = (merge_fingers.parameters(line.split("sg13_lv_pmos")[1]) for line in pair)
    assert merge_fingers.number(first["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.number(second["ad"]) == pytest.approx(3e-12)


def test_dummies_merge_into_one_device():
    result, _, _, _ = merged()
    dummy = [line for line in devices(result) if line.split()[1:5] == ["s1"] * 4]
    assert len(dummy) == 1 and "ng=2" in dummy[0]


def test_finger_count_unlike_the_schematic_fails():
    with pytest.raises(merge_fingers.MergeError, match="fingers"):
        merged(NETLIST.replace("X6 o1 inp s1 s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.15u pre_layout=0\n", ""))


def test_device_missing_from_the_schematic_fails():
    with pytest.raises(merge_fingers.MergeError, match="no schematic device"):
        merged(schematic=SCHEMATIC.replace("xmt2 s2 bp vdd vdd sg13_lv_pmos w=5u l=0.5u\n", ""))


def test_other_length_does_not_match():
    with pytest.raises(merge_fingers.MergeError):
        merged(schematic=SCHEMATIC.replace("l=0.15u", "l=0.13u"))


def test_garbled_values_fail():
    garbled = NETLIST.replace("w=5u l=0.5u pre_layout=0\nX1", "w=5x l=0.5u pre_layout=0\nX1")
    with pytest.raises(merge_fingers.MergeError):
        merged(garbled)


def test_missing_file_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--schematic", str(schematic)]) == 1
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(NETLIST)
    assert merge_fingers.main([str(extracted), str(tmp_path / "out.spice"), "--schematic", str(tmp_path / "none.spice")]) == 1
    assert merge_fingers.main([str(extracted), str(tmp_path / "out.spice"), "--schematic", str(schematic)]) == 0
