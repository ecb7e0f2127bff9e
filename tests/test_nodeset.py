"""The nodeset that later operating points start Newton from (beicor.bench.nodeset)."""

import pytest

from beicor import bench
from conftest import CASES


def test_every_instance_net_but_the_open_emitter():
    text = bench.nodeset(CASES / "print_all_op.txt")
    lines = text.splitlines()
    assert len(lines) == 120
    assert ".nodeset v(xdut.xcore.n0)=0.5" in lines
    assert ".nodeset v(xdut.xcore.n119)=0.619" in lines
    assert "dum_e" not in text
    assert "#" not in text
    assert "v(vdd)" not in text and "v(vref)" not in text


def test_another_prefix_takes_the_nets_outside_the_instance():
    with pytest.raises(bench.BenchError, match="only 2 node voltages"):
        bench.nodeset(CASES / "print_all_op.txt", prefix="v")


def test_garbled_voltage_fails():
    with pytest.raises(bench.BenchError, match="unreadable voltage"):
        bench.nodeset(CASES / "print_all_garbled.txt")


def test_too_few_nets_fails():
    with pytest.raises(bench.BenchError, match="only 37 node voltages"):
        bench.nodeset(CASES / "print_all_short.txt")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        bench.nodeset(CASES / "no_such_print_all.txt")


def test_device_nodes_and_positional_nets_are_left_out():
    lines = bench.nodeset(CASES / "print_all_devices.txt").splitlines()
    assert len(lines) == 102
    assert ".nodeset v(xdut.xcore.t)=0.6" in lines
    assert ".nodeset v(xdut.xcore.net_a)=0.61" in lines
    text = "\n".join(lines)
    for left_out in ("x720.s1", "x720.t", "xrz.dt", "net_598", "net_12_5"):
        assert left_out not in text


def test_raw_point_takes_the_same_nets():
    voltages = {"xdut.xcore.a%d" % i: 0.4 for i in range(100)}
    voltages.update({"xdut.xcore.x1.t": 0.0, "xdut.xcore.net_1_2": 0.3, "xdut.xcore.dum_e": 0.5})
    lines = bench.nodeset_lines(voltages).splitlines()
    assert len(lines) == 100
