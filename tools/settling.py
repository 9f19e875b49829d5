"""Top-plate settling error at the moments the latches fire."""

import math

import numpy as np


class SettlingError(ValueError):
    pass


def errors_at(time, difference, edges):
    """Difference at each firing time minus its settled value, for (fire, settled) time pairs.

    The settled value is read at the second time of a pair, which must come after the first, while
    nothing else moves the plates (before the next decision's step).
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or len(time) < 2:
        raise SettlingError("time and difference must be equal vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise SettlingError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time does not increase")
    result = []
    for fire, settled in edges:
        for value in (fire, settled):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SettlingError(f"edge time {value!r} is not a number")
            if not time[0] <= value <= time[-1]:
                raise SettlingError(f"edge time {value:g} lies outside the waveform")
        if not settled > fire:
            raise SettlingError(f"settled time {settled:g} does not follow the firing time {fire:g}")
        result.append(float(np.interp(fire, time, difference) - np.interp(settled, time, difference)))
    return result


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise SettlingError("no firing edges")
    return max(errors, key=abs)
