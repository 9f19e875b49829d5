"""Third harmonic that a nonlinear top-plate charge puts on a sampled differential sine."""

import math

import numpy as np


class ChargeError(ValueError):
    pass


def odd_coefficients(voltage, charge, center, half_span):
    """c1 and c3 of Q(center + u) = c0 + c1 u + c2 u^2 + c3 u^3 + ..., fitted over |u| <= half_span."""
    v = np.asarray(voltage, dtype=float)
    q = np.asarray(charge, dtype=float)
    if v.ndim != 1 or v.shape != q.shape:
        raise ChargeError("voltage and charge must be two lists of equal length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(q))):
        raise ChargeError("a point is not finite")
    u = v - center
    inside = np.abs(u) <= half_span
    if np.sum(inside) < 20:
        raise ChargeError(f"{int(np.sum(inside))} points within {half_span:g} V of {center:g} V, at least 20 are needed")
    if u[inside].min() > -0.9 * half_span or u[inside].max() < 0.9 * half_span:
        raise ChargeError("the points do not span the fitted range")
    coefficients = np.polynomial.polynomial.polyfit(u[inside] / half_span, q[inside], 5)
    return coefficients[1] / half_span, coefficients[3] / half_span**3


def differential_hd3_dbc(positive, negative, amplitude):
    """HD3 of Qp(center + u) - Qn(center - u) for u = amplitude/2 * sin, from each side's (c1, c3)."""
    c1 = positive[0] + negative[0]
    c3 = positive[1] + negative[1]
    if c1 <= 0:
        raise ChargeError("the plates take no linear charge")
    half = amplitude / 2
    third = abs(c3) * half**3 / 4
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / (c1 * half))
