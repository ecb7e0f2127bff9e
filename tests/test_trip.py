import math

import numpy as np
import pytest

from beicor.trip import TripError, trip_point, unit_at

SUPPLY = 1.2
LINE = np.linspace(0.6, 1.2, 601)
UNIT = 250e-9 * np.exp(-(LINE - 0.7) / 0.05)


def hold_falling_at(voltage):
    return np.where(LINE < voltage, SUPPLY, 0.0)


def test_known_trip():
    line, unit = trip_point(LINE, hold_falling_at(0.75), UNIT, SUPPLY)
    assert line == pytest.approx(0.7495, abs=1e-4)
    assert unit == pytest.approx(250e-9 * math.exp(-0.0495 / 0.05), rel=2e-2)


def test_smooth_edge_interpolates():
    hold = SUPPLY / (1 + np.exp((LINE - 0.8) / 0.005))
    line, _ = trip_point(LINE, hold, UNIT, SUPPLY)
    assert line == pytest.approx(0.8, abs=1e-4)


def test_first_fall_counts():
    hold = hold_falling_at(0.75)
    hold[(LINE > 0.9) & (LINE < 0.95)] = SUPPLY
    line, _ = trip_point(LINE, hold, UNIT, SUPPLY)
    assert line == pytest.approx(0.7495, abs=1e-4)


def test_held_at_start_fails():
    with pytest.raises(TripError, match="first point"):
        trip_point(LINE, SUPPLY - hold_falling_at(0.75), UNIT, SUPPLY)


def test_never_held_fails():
    with pytest.raises(TripError, match="never"):
        trip_point(LINE, np.full_like(LINE, SUPPLY), UNIT, SUPPLY)


def test_falling_line_fails():
    with pytest.raises(TripError, match="rise"):
        trip_point(LINE[::-1], hold_falling_at(0.75), UNIT, SUPPLY)


def test_garbled_sweep_fails():
    unit = UNIT.copy()
    unit[10] = math.nan
    with pytest.raises(TripError, match="finite"):
        trip_point(LINE, hold_falling_at(0.75), unit, SUPPLY)
    with pytest.raises(TripError, match="equal-length"):
        trip_point(LINE, hold_falling_at(0.75)[:-1], UNIT, SUPPLY)
    with pytest.raises(TripError, match="equal-length"):
        trip_point([], [], [], SUPPLY)


def test_unit_at_known_and_outside():
    assert unit_at(LINE, UNIT, 0.7) == pytest.approx(250e-9, rel=1e-6)
    assert unit_at(LINE, UNIT, 0.75) == pytest.approx(250e-9 * math.exp(-1), rel=1e-3)
    with pytest.raises(TripError, match="outside"):
        unit_at(LINE, UNIT, 0.55)


def test_ratio_follows_the_trip_not_its_inverse():
    _, trip = trip_point(LINE, hold_falling_at(0.75), UNIT, SUPPLY)
    ratio = trip / unit_at(LINE, UNIT, 0.7)
    assert ratio == pytest.approx(math.exp(-0.0495 / 0.05), rel=2e-2)
    assert ratio < 1
