"""Top-plate settling error at the moments the latches fire."""

import math

import numpy as np


OVERSHOOT_MARGIN = 3.0

# a tail that keeps more than this fraction over one spacing is a slow drift (droop), not settling,
# and the extrapolation would run away on it
RATIO_LIMIT = 0.8


class SettlingError(ValueError):
    pass


def _vectors(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise SettlingError("time and values must be equal vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettlingError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time does not increase")
    return time, values


def tail_error(time, values, fire, spacing):
    """Values at `fire` less the level their exponential tail is heading for.

    Three samples, at fire - 2 spacing, fire - spacing and fire, give the tail's ratio over one
    spacing (Aitken's extrapolation). A tail that turns back has overshot and is charged with three
    times its last change; one that grows, or drifts too slowly to be settling, with three times
    both changes. Returns (error, exponential).
    """
    time, values = _vectors(time, values)
    for value, name in ((fire, "fire"), (spacing, "spacing")):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SettlingError(f"{name} {value!r} is not a number")
    if not spacing > 0:
        raise SettlingError("spacing must be positive")
    if not (time[0] <= fire - 2 * spacing and fire <= time[-1]):
        raise SettlingError(f"samples around {fire:g} lie outside the waveform")
    early, middle, late = np.interp([fire - 2 * spacing, fire - spacing, fire], time, values)
    first, second = middle - early, late - middle
    if second == 0:
        return 0.0, True
    ratio = second / first if first != 0 else math.inf
    if 0 < ratio < RATIO_LIMIT:
        return float(-second * ratio / (1 - ratio)), True
    if ratio <= 0:
        return float(-OVERSHOOT_MARGIN * second), False
    return float(-math.copysign(OVERSHOOT_MARGIN * (abs(first) + abs(second)), second)), False


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise SettlingError("no firing edges")
    return max(errors, key=abs)


def worst_from(errors, first_latch):
    """The worst error, with its sign, among (latch, error) pairs of latch first_latch and later."""
    chosen = []
    for pair in errors:
        try:
            latch, error = pair
        except (TypeError, ValueError):
            raise SettlingError(f"{pair!r} is not a (latch, error) pair") from None
        if latch >= first_latch:
            chosen.append(error)
    if not chosen:
        raise SettlingError(f"no enable of latch {first_latch} or later")
    return worst(chosen)
