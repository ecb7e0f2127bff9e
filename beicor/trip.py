"""Trip point of the start-up from a DC sweep of one gate line."""

import math

import numpy as np


class TripError(ValueError):
    pass


def _sweep(line, *columns):
    arrays = [np.asarray(values, dtype=float) for values in (line, *columns)]
    if any(array.ndim != 1 or array.size != arrays[0].size for array in arrays) or arrays[0].size < 2:
        raise TripError("trip: the sweep's columns must be equal-length vectors of two or more points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise TripError("trip: a sample is not finite")
    if not np.all(np.diff(arrays[0]) > 0):
        raise TripError("trip: the line voltage must rise through the sweep")
    return arrays


def trip_point(line, hold, unit, supply):
    """Line voltage and unit current where hold first falls through supply/2.

    The sweep lifts the gate line from the working state, so the unit current falls and hold
    must start released (above 0.9 supply). A hold that starts low or never falls raises.
    """
    line, hold, unit = _sweep(line, hold, unit)
    if not (math.isfinite(supply) and supply > 0):
        raise TripError(f"trip: bad supply {supply!r}")
    if hold[0] < 0.9 * supply:
        raise TripError(f"trip: the start-up holds its line at the first point ({hold[0]:g} V)")
    below = np.nonzero(hold < supply / 2)[0]
    if below.size == 0:
        raise TripError("trip: the start-up never takes hold of its line in the sweep")
    k = below[0]
    fraction = (hold[k - 1] - supply / 2) / (hold[k - 1] - hold[k])
    return (float(line[k - 1] + fraction * (line[k] - line[k - 1])),
            float(unit[k - 1] + fraction * (unit[k] - unit[k - 1])))


def unit_at(line, unit, voltage):
    """Unit current at a line voltage inside the sweep."""
    line, unit = _sweep(line, unit)
    if not line[0] <= voltage <= line[-1]:
        raise TripError(f"trip: line voltage {voltage:g} V lies outside the sweep {line[0]:g} to {line[-1]:g} V")
    return float(np.interp(voltage, line, unit))
