import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import offset_split  # noqa: E402
from beicor import bench  # noqa: E402

NETLIST = """.subckt loop_amp_ptat vdd vss inp inn out pcas nbias ncas
xin_p fold_d inp tail vss sg13_lv_nmos w=60u l=30u as=17.4p ad=17.4p ps=120.58u pd=120.58u
xsrc_d1 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends loop_amp_ptat
"""


def test_threshold_sigma_from_area():
    sizes = offset_split.areas(NETLIST)
    kind, sigma = sizes[("loop_amp_ptat", "xin_p")]
    assert kind == "nmos" and sigma == pytest.approx(3.9e-3 / math.sqrt(1800))
    kind, sigma = sizes[("loop_amp_ptat", "xsrc_d1")]
    assert kind == "pmos" and sigma == pytest.approx(2.2e-3 / math.sqrt(160))


def test_current_error_sign():
    # a higher threshold takes current away, a higher mobility adds it
    draw = {"up": (1e-3, 1.0, 10e-6, 1e-6), "fast": (0.0, 1.02, 10e-6, -1e-6)}
    assert offset_split.relative("up", draw) == pytest.approx(-0.01)
    assert offset_split.relative("fast", draw) == pytest.approx(0.02)


def test_points_sorted_and_counted():
    log = "point 100 1 2\npoint -20 3 4\npoint 27 5 6\n"
    rows = offset_split.points(log, 2, 3)
    assert list(rows[:, 0]) == [-20, 27, 100]
    with pytest.raises(bench.BenchError):
        offset_split.points(log, 2, 4)


def test_missing_draw_fails():
    table = {"a1.xin_p": None, "a1.xin_n": None}
    with pytest.raises(bench.BenchError):
        offset_split.draws("draw a1.xin_p 1e-4 1.0 1e-6 1e-7\n", table)
    with pytest.raises(ValueError):
        offset_split.draws("draw a1.xin_p 1e-4 1.0 garbled 1e-7\ndraw a1.xin_n 0 1 1e-6 1e-7\n", table)
