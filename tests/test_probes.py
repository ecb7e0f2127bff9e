import pytest

from beicor.probes import Probe, ProbeError, injected, insert

NETLIST = """* cells
.subckt cell vdd vss a b
xq1 a a vss vss npn13G2 selft=0
xq2 a a vss vss npn13G2 selft=0
xsw1 a g1 b vss sg13_lv_nmos w=1u l=0.5u $ switch
xsw2 b g2 a vss sg13_lv_nmos w=1u
+ l=0.5u
xr a b vss rhigh w=4u l=74u
xamp vdd vss a b out amp
.ends cell
.subckt other a
xdet d a vss vss sg13_lv_nmos w=1u l=20u
.ends other
"""


def sources(text):
    return [line for line in text.splitlines() if line.startswith("vprobe_")]


def test_rail_probe_shares_one_source():
    text, found = insert(NETLIST, [Probe("a", "sub", "cell", r"xq\d", 3, count=2, rail=True)])
    assert "xq1 a a vss probe_sub_vss npn13G2 selft=0" in text
    assert "xq2 a a vss probe_sub_vss npn13G2 selft=0" in text
    assert sources(text) == ["vprobe_sub_vss vss probe_sub_vss dc 0"]
    assert list(found.values()) == [[("vprobe_sub_vss", "vss")]]


def test_node_probe_gets_a_source_per_node_and_keeps_comments():
    text, found = insert(NETLIST, [Probe("b", "sw", "cell", r"xsw\d", 0)])
    assert "xsw1 probe_sw_a g1 b vss sg13_lv_nmos w=1u l=0.5u $ switch" in text
    assert "xsw2 probe_sw_b g2 a vss sg13_lv_nmos w=1u l=0.5u" in text
    assert sorted(sources(text)) == ["vprobe_sw_a a probe_sw_a dc 0", "vprobe_sw_b b probe_sw_b dc 0"]
    assert sorted(found[Probe("b", "sw", "cell", r"xsw\d", 0)]) == [("vprobe_sw_a", "a"), ("vprobe_sw_b", "b")]


def test_sources_sit_inside_their_subckt():
    text, _ = insert(NETLIST, [Probe("a", "det", "other", "xdet", 1)])
    lines = text.splitlines()
    assert lines.index("vprobe_det_a a probe_det_a dc 0") == lines.index(".ends other") - 1


def test_subckt_instance_and_negative_port():
    text, _ = insert(NETLIST, [Probe("a", "ampin", "cell", "xamp", 2), Probe("b", "amp_out", "cell", "xamp", -1)])
    assert "xamp vdd vss probe_ampin_a b probe_amp_out_out amp" in text


def test_unchanged_lines_stay_byte_equal():
    text, _ = insert(NETLIST, [Probe("a", "det", "other", "xdet", 1)])
    assert "xsw2 b g2 a vss sg13_lv_nmos w=1u l=0.5u" in text
    assert "xr a b vss rhigh w=4u l=74u" in text


def test_extra_lines_go_before_ends():
    text, _ = insert(NETLIST, [Probe("a", "det", "other", "xdet", 1)], {"cell": ["itest 0 a dc 0 ac 1"]})
    lines = text.splitlines()
    assert lines.index("itest 0 a dc 0 ac 1") == lines.index(".ends cell") - 1


def test_wrong_count_fails():
    with pytest.raises(ProbeError, match="expected 3"):
        insert(NETLIST, [Probe("a", "sub", "cell", r"xq\d", 3, count=3, rail=True)])


def test_no_match_fails():
    with pytest.raises(ProbeError, match="at least one"):
        insert(NETLIST, [Probe("a", "sub", "cell", "xq9", 3, rail=True)])


def test_missing_subckt_fails():
    with pytest.raises(ProbeError, match="no subckt"):
        insert(NETLIST, [Probe("a", "sub", "core", "xq1", 3, rail=True)])


def test_rail_probe_off_vss_fails():
    with pytest.raises(ProbeError, match="not on vss"):
        insert(NETLIST, [Probe("a", "sub", "cell", "xq1", 0, rail=True)])


def test_port_out_of_range_fails():
    with pytest.raises(ProbeError, match="no node"):
        insert(NETLIST, [Probe("a", "sub", "cell", "xq1", 4)])


def test_same_terminal_twice_fails():
    with pytest.raises(ProbeError, match="twice"):
        insert(NETLIST, [Probe("a", "one", "cell", "xq1", 0), Probe("a", "two", "cell", "xq1", 0)])


def test_injection_sign():
    rail = Probe("a", "sub", "cell", "xq1", 3, rail=True)
    node = Probe("a", "sw", "cell", "xsw1", 0)
    # a reverse-biased collector leaks out of its node through the substrate terminal
    assert injected(rail, -8e-12) == -8e-12
    # a gate current into the switch's channel comes out of its drain into the node
    assert injected(node, -3e-10) == 3e-10
