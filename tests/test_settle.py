import math

import numpy as np
import pytest

from beicor.settle import SettleError, read_columns, settle_time, worst_error

TIMES = np.linspace(0, 100e-6, 100001)
START = 10e-6


def approach(final, start_value, tau):
    values = np.full_like(TIMES, start_value)
    after = TIMES >= START
    values[after] = final + (start_value - final) * np.exp(-(TIMES[after] - START) / tau)
    return values


def test_exponential_known_time():
    values = approach(1.0, 0.0, 5e-6)
    assert settle_time(TIMES, values, 1.0, START) == pytest.approx(5e-6 * math.log(100), rel=1e-3)


def test_from_above_and_below_read_the_same():
    rising = settle_time(TIMES, approach(1.0, 0.5, 5e-6), 1.0, START)
    falling = settle_time(TIMES, approach(1.0, 1.5, 5e-6), 1.0, START)
    assert rising == pytest.approx(falling, rel=1e-6)
    assert rising == pytest.approx(5e-6 * math.log(50), rel=1e-3)


def test_tolerance_twice_as_loose():
    values = approach(1.0, 0.0, 5e-6)
    assert settle_time(TIMES, values, 1.0, START, tolerance=0.02) == pytest.approx(5e-6 * math.log(50), rel=1e-3)


def test_steady_wrong_state_never_settles():
    values = np.full_like(TIMES, 0.004)
    assert settle_time(TIMES, values, 1.0, START) == math.inf


def test_low_by_a_fifth_never_settles():
    values = approach(0.8, 0.0, 5e-6)
    assert settle_time(TIMES, values, 1.0, START) == math.inf


def test_already_there_reads_zero():
    values = np.full_like(TIMES, 1.004)
    assert settle_time(TIMES, values, 1.0, START) == 0.0


def test_bad_input_fails(tmp_path):
    with pytest.raises(SettleError):
        settle_time(TIMES, np.ones(10), 1.0, START)
    with pytest.raises(SettleError):
        settle_time(TIMES, np.ones_like(TIMES), 0.0, START)
    with pytest.raises(SettleError):
        settle_time(TIMES, np.ones_like(TIMES), 1.0, 1.0)
    with pytest.raises(SettleError, match="empty"):
        empty = tmp_path / "empty.txt"
        empty.write_text("")
        read_columns(empty, 2)
    with pytest.raises(SettleError, match="cannot read"):
        read_columns(tmp_path / "missing.txt", 2)


def test_read_columns(tmp_path):
    table = read_columns("tests/cases/wrdata_two.txt", 4)
    assert table.shape == (3, 4)
    assert table[2, 3] == pytest.approx(0.2501)
    with pytest.raises(SettleError, match="columns"):
        read_columns("tests/cases/wrdata_ragged.txt", 4)
    with pytest.raises(SettleError, match="not a number"):
        read_columns("tests/cases/wrdata_garbled.txt", 4)


def test_worst_error_reads_a_peak_between_the_ends():
    values = np.full_like(TIMES, 1.0)
    values[(TIMES > 40e-6) & (TIMES < 41e-6)] = 1.02
    assert worst_error(TIMES, values, 1.0, 20e-6, 90e-6) == pytest.approx(0.02)
    assert worst_error(TIMES, values, 1.0, 50e-6, 90e-6) == pytest.approx(0.0)


def test_worst_error_interpolates_the_window_ends():
    times = np.array([0.0, 1.0, 2.0])
    values = np.array([1.2, 1.0, 1.0])
    # 1.1 at 0.5, the window's start, and nothing worse after it
    assert worst_error(times, values, 1.0, 0.5, 2.0) == pytest.approx(0.1)
    assert worst_error(times, values, 1.0, 1.0, 2.0) == pytest.approx(0.0)


def test_worst_error_of_an_exponential_is_its_start():
    values = approach(1.0, 0.0, 5e-6)
    assert worst_error(TIMES, values, 1.0, 20e-6, 100e-6) == pytest.approx(math.exp(-2), rel=1e-6)


def test_worst_error_bad_input_fails():
    with pytest.raises(SettleError, match="outside"):
        worst_error(TIMES, np.ones_like(TIMES), 1.0, 50e-6, 200e-6)
    with pytest.raises(SettleError, match="outside"):
        worst_error(TIMES, np.ones_like(TIMES), 1.0, 60e-6, 50e-6)
    with pytest.raises(SettleError, match="final"):
        worst_error(TIMES, np.ones_like(TIMES), 0.0, 10e-6, 50e-6)
    with pytest.raises(SettleError, match="finite"):
        values = np.ones_like(TIMES)
        values[5] = np.nan
        worst_error(TIMES, values, 1.0, 10e-6, 50e-6)
    with pytest.raises(SettleError, match="order"):
        worst_error(TIMES[::-1], np.ones_like(TIMES), 1.0, 10e-6, 50e-6)
