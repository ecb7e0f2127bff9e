"""Settling time of a waveform against a final value that comes from elsewhere."""

import math

import numpy as np


class SettleError(ValueError):
    pass


def sweep(times, values, final, what):
    """times and values as arrays, once they are one finite sweep in time order and final is usable."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size != values.size or times.size < 2:
        raise SettleError(f"{what}: times and values must be equal-length sweeps")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SettleError(f"{what}: a sample is not finite")
    if np.any(np.diff(times) < 0):
        raise SettleError(f"{what}: the times are not in order")
    if not (isinstance(final, (int, float)) and math.isfinite(final) and final != 0):
        raise SettleError(f"{what}: bad final value {final!r}")
    return times, values


def settle_time(times, values, final, start, tolerance=0.01):
    """Time from start until values stay within tolerance (relative) of final.

    Returns math.inf if the last sample is still outside, so a run that settles in a wrong state
    never reads as fast.
    """
    times, values = sweep(times, values, final, "settling")
    if not times[0] <= start <= times[-1]:
        raise SettleError(f"settling: start {start:g} s lies outside the run {times[0]:g} to {times[-1]:g} s")
    error = np.abs(values / final - 1.0)
    if error[-1] > tolerance:
        return math.inf
    outside = np.nonzero((error > tolerance) & (times >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return float(times[last + 1] - start)


def worst_error(times, values, final, start, stop):
    """Largest relative error against final from start to stop, ends interpolated.

    The samples inside the window and the two ends count, so a peak between the ends is read."""
    times, values = sweep(times, values, final, "worst error")
    if not times[0] <= start < stop <= times[-1]:
        raise SettleError(f"worst error: window {start:g} to {stop:g} s lies outside the run "
                          f"{times[0]:g} to {times[-1]:g} s")
    inside = values[(times > start) & (times < stop)]
    ends = np.interp([start, stop], times, values)
    return float(np.max(np.abs(np.concatenate([inside, ends]) / final - 1.0)))


def read_columns(path, columns):
    """A table written by ngspice's wrdata: returns the given number of numeric columns."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as problem:
        raise SettleError(f"cannot read {path}: {problem}") from None
    if not rows:
        raise SettleError(f"{path} is empty")
    table = []
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise SettleError(f"{path} line {number}: {len(row)} columns, expected {columns}")
        try:
            table.append([float(item) for item in row])
        except ValueError:
            raise SettleError(f"{path} line {number}: not a number: {' '.join(row)}") from None
    return np.array(table)
