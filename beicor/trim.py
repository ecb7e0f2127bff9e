"""Trim search and the trim-range figures taken from the PTAT current."""

import math

CODES = 32
MID = (15, 16)


class TrimError(ValueError):
    pass


def _table(values, what):
    if values is None:
        raise TrimError(f"{what}: no values")
    values = list(values)
    if len(values) != CODES:
        raise TrimError(f"{what}: needs all {CODES} codes, got {len(values)}")
    for code, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{what}: code {code} has no usable value ({value!r})")
    return values


def best_code(outputs, target):
    """The code whose output lies closest to target. On a tie the lower code wins."""
    outputs = _table(outputs, "trim search")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise TrimError(f"trim search: bad target {target!r}")
    errors = [abs(value - target) for value in outputs]
    best = min(errors)
    # equal within 1 nV counts as a tie, so the rule, not rounding, decides
    return next(code for code, error in enumerate(errors) if error - best <= 1e-9)


def r1_figures(ptat_currents):
    """Span on the narrower side and largest step of R1, in % of nominal, from I_P at each code.

    R1(code) is taken as 1/I_P(code), and nominal R1 as the mean of codes 15 and 16.
    """
    currents = _table(ptat_currents, "trim span")
    if min(currents) <= 0:
        raise TrimError("trim span: a PTAT current is not positive, so the core did not start")
    resist = [1.0 / value for value in currents]
    nominal = 0.5 * (resist[MID[0]] + resist[MID[1]])
    up = (resist[0] - nominal) / nominal * 100
    down = (nominal - resist[-1]) / nominal * 100
    steps = [abs(resist[code] - resist[code + 1]) / nominal * 100 for code in range(CODES - 1)]
    return {"span_pct": min(up, down), "step_pct": max(steps), "up_pct": up, "down_pct": down}


# share of the output that follows I_P: a 0.585 % step of R1 moves vref by about 0.30 %,
# Q3's bias included
PTAT_SHARE = 0.51

# a confirmed output further than this from its prediction is a false operating point, not
# the predictor's error, which stays under a step at the end codes
PREDICTION_TOLERANCE = 0.01


def tap_voltages(taps):
    """Voltages of the 32 taps above the string's foot, code k at tap k. They fall with the code."""
    taps = _table(taps, "tap voltages")
    if min(taps) <= 0:
        raise TrimError("tap voltages: a tap is not above the string's foot, so the core did not start")
    rising = [code for code in range(1, CODES) if taps[code] >= taps[code - 1]]
    if rising:
        raise TrimError(f"tap voltages: the string does not fall at codes {rising}")
    return taps


def r1_figures_from_taps(taps):
    """Span and step of R1 from one operating point: R1 at code k is in proportion to tap k,
    so I_P at code k is in proportion to its inverse."""
    taps = tap_voltages(taps)
    return r1_figures([1.0 / value for value in taps])


def predict_outputs(taps, code, output, share=PTAT_SHARE):
    """Each code's output from the tap voltages and the output of one operating point at code.
    The PTAT part of the output scales with I_P, which goes as the inverse of the selected tap."""
    taps = tap_voltages(taps)
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise TrimError(f"prediction: bad code {code!r}")
    if not (isinstance(output, (int, float)) and math.isfinite(output) and output > 0):
        raise TrimError(f"prediction: bad output {output!r}")
    if not (isinstance(share, (int, float)) and 0 < share < 1):
        raise TrimError(f"prediction: bad PTAT share {share!r}")
    return [output * (1 - share + share * taps[code] / taps[other]) for other in range(CODES)]


def nearest_code(measured, target):
    """The measured code whose output lies closest to target; within 1 nV the lower code wins."""
    if not measured:
        raise TrimError("trim search: nothing measured")
    errors = {code: abs(measured[code] - target) for code in sorted(measured)}
    best = min(errors.values())
    return next(code for code, error in errors.items() if error - best <= 1e-9)


def confirm_code(predicted, target, measure, measured=None):
    """Picks the code closest to target by measurement, starting from the predicted best code.

    measure(codes) returns {code: output} for a list of codes. Neighbours are measured until the
    nearest measured code has both of its neighbours measured (or is an end code). The output
    rises with the code, so that code is the nearest of all 32. Returns (code, measured).
    """
    predicted = _table(predicted, "prediction")
    measured = dict(measured or {})
    start = best_code(predicted, target)
    wanted = [code for code in (start - 1, start, start + 1) if 0 <= code < CODES]
    while True:
        wanted = [code for code in wanted if code not in measured]
        if not wanted:
            break
        found = measure(wanted)
        if sorted(found) != sorted(wanted):
            raise TrimError(f"trim search: asked for codes {wanted}, got {sorted(found)}")
        measured.update(found)
        best = nearest_code(measured, target)
        wanted = [code for code in (best - 1, best + 1) if 0 <= code < CODES]

    ordered = sorted(measured)
    falls = [code for low, code in zip(ordered, ordered[1:]) if measured[code] <= measured[low]]
    if falls:
        raise TrimError(f"trim search: the output does not rise at codes {falls}")
    off = [code for code in ordered if abs(measured[code] / predicted[code] - 1) > PREDICTION_TOLERANCE]
    if off:
        raise TrimError(f"trim search: codes {off} are more than {PREDICTION_TOLERANCE:.0%} from their prediction")
    return nearest_code(measured, target), measured
