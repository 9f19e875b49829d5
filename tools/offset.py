"""Offset arithmetic: Pelgrom sigmas, injected-offset sensitivities and their combination."""

import math


class OffsetError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool):
        raise OffsetError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise OffsetError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise OffsetError(f"{name} is not finite: {value!r}")
    return number


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    numbers = [_number(value, "value") for value in values]
    if not numbers:
        raise OffsetError("no values")
    return max(numbers, key=abs)


def pelgrom_sigma(coefficient, width, length, multiplier=1):
    """Threshold sigma of one device, the kit's coefficient over the root of its gate area in um^2."""
    coefficient = _number(coefficient, "coefficient")
    area = _number(width, "width") * _number(length, "length") * _number(multiplier, "multiplier") * 1e12
    if not coefficient >= 0:
        raise OffsetError("the coefficient must not be negative")
    if not area > 0:
        raise OffsetError("the gate area must be positive")
    return coefficient / math.sqrt(area)


def sensitivity(injected, threshold_plus, threshold_minus):
    """Threshold shift per volt injected, from thresholds with +injected and -injected in series."""
    injected = _number(injected, "injected")
    if not injected > 0:
        raise OffsetError("the injected offset must be positive")
    return (_number(threshold_plus, "threshold_plus") - _number(threshold_minus, "threshold_minus")) / (2 * injected)


def division(injected, threshold_plus, threshold_minus):
    """How many times an offset injected at a latch is divided on its way to the input."""
    shift = sensitivity(injected, threshold_plus, threshold_minus)
    if shift == 0:
        raise OffsetError("the injected offset did not move the threshold")
    return 1 / abs(shift)


def combined_sigma(terms):
    """Input-referred sigma from (sensitivity, device sigma) pairs of independent devices."""
    terms = list(terms)
    if not terms:
        raise OffsetError("no devices")
    total = 0.0
    for pair in terms:
        try:
            gain, sigma = pair
        except (TypeError, ValueError):
            raise OffsetError(f"not a (sensitivity, sigma) pair: {pair!r}") from None
        gain, sigma = _number(gain, "sensitivity"), _number(sigma, "sigma")
        if sigma < 0:
            raise OffsetError("a sigma must not be negative")
        total += (gain * sigma) ** 2
    return math.sqrt(total)
