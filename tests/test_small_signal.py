"""The working-state check and the wrdata curves of the psrr and noise benches (beicor.bench)."""

import pytest

from beicor import bench

WORKING = """Note: optran
op_core_ua = 6.4
op_vref_v = 0.49861
op_released = 1
op_string_v = 0.0598
rejection_db = 66.0
"""


def log_with(**changes):
    lines = []
    for line in WORKING.splitlines():
        name = line.split(" =")[0].removeprefix("op_")
        lines.append(f"op_{name} = {changes[name]}" if name in changes else line)
    return "\n".join(lines) + "\n"


def test_working_state_values():
    state = bench.working_state(WORKING, "high")
    assert state == {"core_ua": 6.4, "vref_v": 0.49861, "released": 1.0, "string_v": 0.0598}


def test_low_range_takes_its_own_window():
    assert bench.working_state(log_with(vref_v=0.2493), "low")["vref_v"] == 0.2493
    with pytest.raises(bench.BenchError, match="not the working state"):
        bench.working_state(WORKING, "low")


@pytest.mark.parametrize("change", [{"string_v": 0.0004}, {"released": 0}, {"core_ua": 0.02},
                                    {"vref_v": 0.573}, {"vref_v": 0.42}])
def test_other_states_fail(change):
    with pytest.raises(bench.BenchError, match="not the working state"):
        bench.working_state(log_with(**change), "high")


def test_missing_or_repeated_line_fails():
    with pytest.raises(bench.BenchError, match="0 values of op_string_v"):
        bench.working_state(WORKING.replace("op_string_v", "string"), "high")
    with pytest.raises(bench.BenchError, match="2 values of op_vref_v"):
        bench.working_state(WORKING + "op_vref_v = 0.5\n", "high")


def test_unreadable_value_fails():
    with pytest.raises(bench.BenchError, match="unreadable value"):
        bench.working_state(log_with(core_ua="nan-ish"), "high")


def test_curve_rows(tmp_path):
    path = tmp_path / "psrr_high.txt"
    path.write_text("".join(f" {10 ** (1 + k / 10):.6e}  {60 + k / 10:.6e}\n" for k in range(51)))
    table = bench.curve(path, 51)
    assert len(table) == 51
    assert table[0] == pytest.approx((10.0, 60.0))
    assert table[-1] == pytest.approx((1e6, 65.0))


@pytest.mark.parametrize("text, problem", [
    (" 1.0e+01 6.0e+01\n", "1 rows of two numbers in 1, not 2"),
    (" 1.0e+01 6.0e+01\n 1.0e+02 6.0e+01 0.0e+00\n", "1 rows of two numbers in 2"),
    (" 1.0e+01 6.0e+01\n 1.0e+02 x\n", "not two numbers"),
    (" 1.0e+01 6.0e+01\n 1.0e+02 nan\n", "not finite"),
])
def test_bad_curve_fails(tmp_path, text, problem):
    path = tmp_path / "noise_low.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=problem):
        bench.curve(path, 2)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.curve(tmp_path / "psrr_low.txt", 51)
