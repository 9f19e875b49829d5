import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import charge  # noqa: E402


def side(c1, c2, c3, center=0.5):
    v = np.linspace(0.0, 1.0, 401)
    u = v - center
    return v, 1e-15 + c1 * u + c2 * u**2 + c3 * u**3


def test_known_cubic_gives_known_hd3():
    # c3 (A/2)^2 / (4 c1) with A/2 = 0.5: 0.04 * 0.25 / 4 = 2.5e-3, -52.04 dBc
    plus = charge.odd_coefficients(*side(4e-12, 3e-13, 0.04 * 4e-12), 0.5, 0.5)
    minus = charge.odd_coefficients(*side(4e-12, -2e-13, 0.04 * 4e-12), 0.5, 0.5)
    assert plus[0] == pytest.approx(4e-12, rel=1e-6)
    assert plus[1] == pytest.approx(0.16e-12, rel=1e-6)
    assert charge.differential_hd3_dbc(plus, minus, 1.0) == pytest.approx(20 * math.log10(2.5e-3), abs=0.01)


def test_opposite_cubics_cancel_and_sign_matters():
    plus = charge.odd_coefficients(*side(4e-12, 0, 0.16e-12), 0.5, 0.5)
    same = charge.odd_coefficients(*side(4e-12, 0, 0.16e-12), 0.5, 0.5)
    opposite = charge.odd_coefficients(*side(4e-12, 0, -0.16e-12), 0.5, 0.5)
    assert charge.differential_hd3_dbc(plus, opposite, 1.0) < -150
    assert charge.differential_hd3_dbc(plus, same, 1.0) == pytest.approx(20 * math.log10(2.5e-3), abs=0.01)


def test_even_order_does_not_count():
    plus = charge.odd_coefficients(*side(4e-12, 1e-12, 0), 0.5, 0.5)
    assert abs(plus[1]) < 1e-20


def test_too_few_points_fail():
    with pytest.raises(charge.ChargeError):
        charge.odd_coefficients([0.4, 0.5, 0.6], [1, 2, 3], 0.5, 0.5)


def test_short_span_fails():
    v, q = side(4e-12, 0, 0)
    with pytest.raises(charge.ChargeError):
        charge.odd_coefficients(v[:150], q[:150], 0.5, 0.472)


def test_garbled_input_fails():
    v, q = side(4e-12, 0, 0)
    q[10] = np.nan
    with pytest.raises(charge.ChargeError):
        charge.odd_coefficients(v, q, 0.5, 0.472)
    with pytest.raises(charge.ChargeError):
        charge.odd_coefficients(v, q[:-1], 0.5, 0.472)
