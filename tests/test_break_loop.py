"""Loop breaks for the Tian probe, on a schematic subckt and on an extracted, flat one."""

import pytest

from beicor import bench

SCHEMATIC = """.subckt core vdd vss pg pcas
xa1 vdd vss tap a_sense pg pcas nbias ncas loop_amp_ptat
xpa_src a_mid pg vdd vdd sg13_lv_pmos w=8u l=40u
.ends core
"""

EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss pg pcas
X3 pg pcas xa1_fold_o vdd sg13_lv_pmos ad=1.36p pd=8.68u w=4u l=1u
X4 pg ncas xa1_sink_o vss sg13_lv_nmos w=6u l=20u
X5 a_mid pg vdd vdd sg13_lv_pmos w=8u l=40u
X6 pg vdd cap_cmim l=70u w=70u
X7 xa2_out pcas xa2_fold_o vdd sg13_lv_pmos w=4u l=1u
Cw0 pg xa1_fold_o 1e-15
.ends core
"""


def test_schematic_port_moves_to_the_driver():
    text = bench.break_loop(SCHEMATIC, "core", "xa1", 5, "pg_drive", "pg", "pg_drive")
    assert "xa1 vdd vss tap a_sense pg_drive pcas nbias ncas loop_amp_ptat" in text
    assert "xpa_src a_mid pg vdd vdd" in text
    assert "vtian pg pg_drive dc 0 ac {tian_v}" in text


def test_extracted_output_devices_move_to_the_driver():
    text = bench.break_loop(EXTRACTED, "core", "xa1", 5, "pg_drive", "pg", "pg_drive")
    lines = text.splitlines()
    assert "X3 pg_drive pcas xa1_fold_o vdd sg13_lv_pmos ad=1.36p pd=8.68u w=4u l=1u" in lines
    assert "X4 pg_drive ncas xa1_sink_o vss sg13_lv_nmos w=6u l=20u" in lines
    assert "X5 a_mid pg vdd vdd sg13_lv_pmos w=8u l=40u" in lines
    assert "X6 pg vdd cap_cmim l=70u w=70u" in lines
    assert "Cw0 pg xa1_fold_o 1e-15" in lines
    assert "vtian pg pg_drive dc 0 ac {tian_v}" in lines


def test_no_amplifier_fails():
    with pytest.raises(bench.BenchError, match="no instance xa9"):
        bench.break_loop(EXTRACTED, "core", "xa9", 5, "pg_drive", "pg", "pg_drive")
