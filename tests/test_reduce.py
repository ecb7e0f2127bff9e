"""The extracted core's reduction for simulation (beicor.reduce)."""

import pytest

from beicor.reduce import ReduceError, reduce

NETLIST = """* core, extracted by Magic
.subckt core vdd vss a b
X0 vss vss vss rhigh l=2u w=4u b=0
X1 a b vss rhigh l=74u w=4u b=0
X2 a a vss vss npn13G2
Cw0 a b 2e-15
Cw1 a vss 3e-15
Cw2 vss a 1e-15
Cw3 a b 4e-15
Cw4 b vdd 1f
Cw5 a c 6e-15
.ends core
"""


def test_shorted_device_goes_and_the_rest_stay():
    text, summary = reduce(NETLIST)
    assert "X0 vss vss vss" not in text
    assert "X1 a b vss rhigh l=74u w=4u b=0" in text
    assert "X2 a a vss vss npn13G2 selft=0" in text
    assert summary["dropped"] == 1


def test_couplings_merge_then_small_ones_go_to_ground():
    text, summary = reduce(NETLIST)
    lines = text.splitlines()
    # a-b: 2 + 4 fF, so 6 fF stays as a coupling; a-c 6 fF stays
    assert "cc0 a b 6e-15" in lines
    assert "cc1 a c 6e-15" in lines
    assert "cc2 a vss 4e-15" in lines
    assert "cc3 b vdd 1e-15" in lines
    assert not any(line.startswith("cg") for line in lines)
    assert summary["extracted_f"] == pytest.approx(17e-15)


def test_small_coupling_lands_on_both_nets():
    text, summary = reduce(NETLIST, limit=7e-15)
    lines = text.splitlines()
    assert "cg0 a vss 1.2e-14" in lines
    assert "cg1 b vss 6e-15" in lines
    assert "cg2 c vss 6e-15" in lines
    assert summary["grounded_f"] == pytest.approx(12e-15)


def test_unreadable_capacitor_fails():
    with pytest.raises(ReduceError, match="unreadable capacitance"):
        reduce(NETLIST.replace("Cw0 a b 2e-15", "Cw0 a b two"))


def test_missing_subckt_fails():
    with pytest.raises(ReduceError, match="0 definitions"):
        reduce(NETLIST, subckt="summer")


def test_unknown_line_fails():
    with pytest.raises(ReduceError, match="unexpected line"):
        reduce(NETLIST.replace("X2 a a", "L2 a a"))


def test_self_heating_stays_off():
    text, _ = reduce(NETLIST.replace("X2 a a vss vss npn13G2", "X2 a a vss vss npn13g2 nx=1"))
    assert "X2 a a vss vss npn13g2 nx=1 selft=0" in text.splitlines()
    text, _ = reduce(NETLIST.replace("X2 a a vss vss npn13G2", "X2 a a vss vss npn13G2 selft=1"))
    assert "X2 a a vss vss npn13G2 selft=1" in text.splitlines()
