import math

import numpy as np
import pytest

from beicor.loopgain import LoopError, dc_gain_db, phase_margin, tian_gain

FREQS = np.logspace(0, 8, 801)


def two_pole(gain, first, second, freqs=FREQS):
    s = 1j * freqs
    return gain / ((1 + s / first) * (1 + s / second))


def brute_margin(loop, freqs):
    dense = np.logspace(math.log10(freqs[0]), math.log10(freqs[-1]), 400001)
    values = loop(dense)
    index = np.nonzero(np.abs(values) <= 1)[0][0]
    return 180 + math.degrees(np.unwrap(np.angle(values))[index]), dense[index]


def ideal_probe(loop):
    # ideal driver and an unloaded input: run 1 sees v(y) = 1/(1+T), no current; run 2 sees all of it
    return 1 / (1 + loop), np.zeros_like(loop), np.zeros_like(loop), np.ones_like(loop)


def test_tian_gives_back_the_loop():
    loop = two_pole(1e3, 1e2, 1e5)
    assert np.allclose(tian_gain(*ideal_probe(loop)), loop, rtol=1e-9)


def test_tian_runs_swapped_is_not_the_loop():
    vv, iv, vi, ii = ideal_probe(two_pole(1e3, 1e2, 1e5))
    assert not np.allclose(tian_gain(vi, ii, vv, iv), two_pole(1e3, 1e2, 1e5), rtol=1e-2)


@pytest.mark.parametrize("second", [3e4, 1e5, 1e6])
def test_two_pole_margin(second):
    expected, crossover = brute_margin(lambda f: two_pole(1e3, 1e2, second, f), FREQS)
    margin, found = phase_margin(FREQS, two_pole(1e3, 1e2, second))
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossover, rel=0.01)


def test_one_pole_is_near_ninety():
    margin, crossover = phase_margin(FREQS, two_pole(1e3, 1e2, 1e12))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossover == pytest.approx(1e5, rel=0.01)


def test_three_poles_go_negative():
    s = 1j * FREQS
    loop = 1e4 / ((1 + s / 1e2) * (1 + s / 1e4) * (1 + s / 2e4))
    margin, _ = phase_margin(FREQS, loop)
    assert margin < 0


def test_no_gain_fails():
    with pytest.raises(LoopError, match="no gain"):
        phase_margin(FREQS, two_pole(0.5, 1e2, 1e5))


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="not negative"):
        phase_margin(FREQS, -two_pole(1e3, 1e2, 1e5))


def test_no_crossover_fails():
    with pytest.raises(LoopError, match="stays above 1"):
        phase_margin(FREQS[:300], two_pole(1e3, 1e2, 1e5)[:300])


def test_garbled_input_fails():
    with pytest.raises(LoopError):
        phase_margin(FREQS[::-1], two_pole(1e3, 1e2, 1e5))
    with pytest.raises(LoopError):
        phase_margin(FREQS, two_pole(1e3, 1e2, 1e5)[:-1])
    with pytest.raises(LoopError):
        tian_gain([1, 2], [1], [1, 2], [1, 2])
    with pytest.raises(LoopError):
        tian_gain([1, np.nan], [0, 0], [0, 0], [1, 1])


def test_dc_gain_of_two_pole():
    freqs = np.logspace(-3, 8, 1101)
    assert dc_gain_db(freqs, two_pole(1e3, 1e2, 1e5, freqs)) == pytest.approx(60.0, abs=1e-3)
    assert dc_gain_db(freqs, two_pole(31.6, 1e2, 1e5, freqs)) == pytest.approx(30.0, abs=0.01)


def test_dc_gain_starting_on_the_slope_fails():
    # dominant pole at 1 Hz and a sweep from 10 Hz: the first point is 20 dB under the DC gain
    with pytest.raises(LoopError, match="dominant pole"):
        dc_gain_db(FREQS * 10, two_pole(1e3, 1.0, 1e5, FREQS * 10))


def test_dc_gain_garbled_input_fails():
    with pytest.raises(LoopError):
        dc_gain_db(FREQS[::-1], two_pole(1e3, 1e2, 1e5))
    with pytest.raises(LoopError):
        dc_gain_db(FREQS[:5], two_pole(1e3, 1e2, 1e5)[:5])
    with pytest.raises(LoopError):
        dc_gain_db(FREQS, np.zeros_like(FREQS))
