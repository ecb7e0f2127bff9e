"""Loop gain from a Tian probe, and its phase margin."""

import math

import numpy as np


class LoopError(ValueError):
    pass


def tian_gain(vv, iv, vi, ii):
    """Loop gain T from the two probe runs.

    Run 1 drives the series voltage source: vv is the node voltage on the load side and iv the probe current.
    Run 2 drives the shunt current source: vi and ii likewise. T is positive at low frequency for negative feedback.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (vv, iv, vi, ii)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise LoopError("Tian probe: the four responses must be equal-length sweeps")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise LoopError("Tian probe: a response is not finite")
    vv, iv, vi, ii = arrays
    return -1.0 / (1.0 - 1.0 / (2.0 * (iv * vi - vv * ii) + vv + ii))


def sweep(freqs, gain, what):
    """freqs and gain as arrays, once they form one rising sweep."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.ndim != 1 or freqs.size != gain.size or freqs.size < 2:
        raise LoopError(f"{what}: frequencies and gains must be equal-length sweeps")
    if np.any(np.diff(freqs) <= 0):
        raise LoopError(f"{what}: frequencies must rise")
    return freqs, gain


def phase_margin(freqs, gain):
    """(phase margin in degrees, crossover in Hz) at the first fall of |T| through 1."""
    freqs, gain = sweep(freqs, gain, "phase margin")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise LoopError(f"phase margin: |T| is {magnitude[0]:.3g} at {freqs[0]:.3g} Hz, so the loop has no gain")
    if gain[0].real <= 0:
        raise LoopError("phase margin: T is not positive at the lowest frequency, so the feedback is not negative")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise LoopError(f"phase margin: |T| stays above 1 up to {freqs[-1]:.3g} Hz")
    index = below[0]

    # interpolate in log frequency and log magnitude, phase unwrapped from DC
    phase = np.unwrap(np.angle(gain))
    low, high = index - 1, index
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossover = math.exp(math.log(freqs[low]) + share * (math.log(freqs[high]) - math.log(freqs[low])))
    phase_at = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + math.degrees(phase_at), crossover


def dc_gain_db(freqs, gain, flat_db=0.1):
    """|T| at the lowest frequency in dB, once the sweep shows it has flattened there.

    The first decade of the sweep must move |T| by less than flat_db, or the lowest point is still
    on the dominant pole's slope and is no DC gain.
    """
    freqs, gain = sweep(freqs, gain, "dc gain")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("dc gain: a response is not finite or is zero")
    decade = np.nonzero(freqs >= 10 * freqs[0])[0]
    if decade.size == 0:
        raise LoopError("dc gain: the sweep spans less than a decade")
    magnitude = 20 * np.log10(np.abs(gain))
    drop = abs(magnitude[0] - magnitude[decade[0]])
    if drop > flat_db:
        raise LoopError(f"dc gain: |T| moves {drop:.2f} dB over the first decade from {freqs[0]:.3g} Hz, "
                        "so the sweep starts above the dominant pole")
    return float(magnitude[0])
