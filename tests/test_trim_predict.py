import math

import pytest

from beicor.trim import (CODES, TrimError, confirm_code, nearest_code, predict_outputs,
                         r1_figures_from_taps, tap_voltages)

STEP = 0.0059
SHARE = 0.51


def taps(step=STEP, foot=0.0538):
    """Tap k above the foot of a string whose R1 falls by step of nominal for each code."""
    return [foot * (1 + (15.5 - code) * step) for code in range(CODES)]


def outputs(table, untrimmed=0.4990, share=SHARE, code=16):
    return [untrimmed * (1 - share + share * table[code] / value) for value in table]


def measurer(truth, log=None):
    def measure(codes):
        if log is not None:
            log.append(list(codes))
        return {code: truth[code] for code in codes}
    return measure


def test_prediction_matches_its_model():
    table = taps()
    predicted = predict_outputs(table, 16, 0.4990)
    assert predicted[16] == pytest.approx(0.4990, rel=1e-12)
    assert predicted == pytest.approx(outputs(table), rel=1e-12)
    # a higher code selects a lower tap, so I_P and the output rise
    assert predicted[31] > predicted[0]
    assert predicted[31] / predicted[16] - 1 == pytest.approx(SHARE * (15 * STEP) / (1 - 15.5 * STEP), rel=1e-6)


def test_prediction_step_is_half_the_r1_step():
    predicted = predict_outputs(taps(), 16, 0.5)
    assert (predicted[17] / predicted[16] - 1) * 100 == pytest.approx(0.30, abs=0.01)


def test_span_and_step_from_taps():
    figures = r1_figures_from_taps(taps())
    assert figures["step_pct"] == pytest.approx(STEP * 100, rel=1e-9)
    assert figures["span_pct"] == pytest.approx(15.5 * STEP * 100, rel=1e-9)
    assert r1_figures_from_taps(taps(step=STEP / 2))["span_pct"] == pytest.approx(15.5 * STEP * 50, rel=1e-9)


@pytest.mark.parametrize("segment", [2, 29])
def test_one_wide_segment_is_the_largest_step(segment):
    table = taps()
    extra = 0.003 * 0.0538
    table[segment + 1:] = [value - extra for value in table[segment + 1:]]
    nominal = 0.5 * (table[15] + table[16])
    expected = (STEP * 0.0538 + extra) / nominal * 100
    assert r1_figures_from_taps(table)["step_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("table", [taps()[:-1], None, taps()[::-1], [0.0] + taps()[1:],
                                   taps()[:4] + [math.nan] + taps()[5:], taps()[:4] + ["0.05"] + taps()[5:],
                                   taps()[:7] + [taps()[6]] + taps()[8:]])
def test_garbled_taps_fail(table):
    with pytest.raises(TrimError):
        predict_outputs(table, 16, 0.5)
    with pytest.raises(TrimError):
        tap_voltages(table)


@pytest.mark.parametrize("code, output, share", [(32, 0.5, SHARE), (-1, 0.5, SHARE), (16, 0.0, SHARE),
                                                 (16, math.nan, SHARE), (16, 0.5, 1.0), (16, 0.5, 0.0)])
def test_bad_anchor_fails(code, output, share):
    with pytest.raises(TrimError):
        predict_outputs(taps(), code, output, share)


def test_confirm_picks_the_measured_nearest_when_the_model_is_off():
    table = taps()
    truth = outputs(table, share=0.56)
    predicted = predict_outputs(table, 16, truth[16])
    target = truth[27] + 0.2 * (truth[28] - truth[27])
    calls = []
    code, measured = confirm_code(predicted, target, measurer(truth, calls), {16: truth[16]})
    assert code == 27
    assert {26, 27, 28} <= set(measured)
    assert len(measured) < 8


def test_confirm_walks_from_a_prediction_two_codes_off():
    table = taps()
    truth = outputs(table, share=0.51)
    predicted = [value * (1 + 0.0063) for value in truth]
    target = truth[10]
    code, measured = confirm_code(predicted, target, measurer(truth))
    assert code == 10
    assert {9, 10, 11} <= set(measured)


def test_confirm_at_the_ends():
    truth = outputs(taps())
    assert confirm_code(truth, 0.1, measurer(truth))[0] == 0
    assert confirm_code(truth, 0.9, measurer(truth))[0] == 31


def test_tie_goes_to_the_lower_code_either_way():
    truth = [0.49 + 0.001 * code for code in range(CODES)]
    assert nearest_code({3: truth[3], 4: truth[4]}, 0.4935) == 3
    assert nearest_code({4: truth[4], 3: truth[3]}, 0.4935) == 3
    assert confirm_code(truth, 0.4935, measurer(truth))[0] == 3


def test_unequal_either_side():
    truth = [0.49 + 0.001 * code for code in range(CODES)]
    assert confirm_code(truth, 0.4934, measurer(truth))[0] == 3
    assert confirm_code(truth, 0.4936, measurer(truth))[0] == 4


def test_false_operating_point_fails():
    truth = outputs(taps())
    false = list(truth)
    false[21] = truth[19]
    with pytest.raises(TrimError, match="does not rise"):
        confirm_code(truth, truth[21], measurer(false))


def test_output_far_from_prediction_fails():
    truth = outputs(taps())
    shifted = [value * 1.02 for value in truth]
    with pytest.raises(TrimError, match="prediction"):
        confirm_code(truth, truth[12], measurer(shifted))


def test_measurer_that_drops_a_code_fails():
    truth = outputs(taps())
    with pytest.raises(TrimError, match="asked for"):
        confirm_code(truth, truth[12], lambda codes: {codes[0]: truth[codes[0]]})


def test_nothing_measured_fails():
    with pytest.raises(TrimError):
        nearest_code({}, 0.5)
