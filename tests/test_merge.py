"""Finger merging tests"""
import pytest

from haadelta.merge import NetlistError, main, merge

NETLIST = """* pair, extracted
.subckt pair a b g vss
X0 a g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.5u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u m=2 pre_layout=0
X3 b g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X4 a g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
C0 a b 1.5f
.ends pair
""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_join():
    merged = devices(merge(NETLIST))

    # four fingers of X0, X1 and X2 (m=2) become one device, with X1's junctions swapped back
    assert sorted(merged) == ["X0", "X3", "X4"]
    assert " m=4" in merged["X0"]
    assert "ad=2.5e-13" in merged["X0"] and "as=1.5e-13" in merged["X0"]
    assert "pd=2.5e-06" in merged["X0"] and "ps=1.5e-06" in merged["X0"]

    # keep another drain net and another width apart, leave out the shorted dummy, keep the capacitor
    assert " m=1" in merged["X3"] and " m=1" in merged["X4"]
    assert "C0 a b 1.5f" in merge(NETLIST)


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(NetlistError, match="not one"):
        merge(NETLIST + NETLIST)
    with pytest.raises(NetlistError, match="parameters"):
        merge([".subckt x a", "X0 a g s b sg13_lv_nmos w=1u l=0.5u junk", ".ends"])
    with pytest.raises(NetlistError, match="not a number"):
        merge([".subckt x a", "X0 a g s b sg13_lv_nmos w=1u l=0.5u m=two", ".ends"])
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
