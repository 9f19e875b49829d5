import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import offset  # noqa: E402


def test_pelgrom_sigma_of_a_latch_input():
    # 3.9 mV um over the root of 2 um^2
    assert offset.pelgrom_sigma(0.0039, 2e-6, 1e-6) == pytest.approx(2.758e-3, rel=1e-3)


def test_pelgrom_sigma_counts_the_multiplier():
    assert offset.pelgrom_sigma(0.0022, 60e-6, 0.13e-6, 2) == pytest.approx(0.0022 / math.sqrt(15.6), rel=1e-9)


@pytest.mark.parametrize("width, length", [(0, 1e-6), (-2e-6, 1e-6), (2e-6, "long")])
def test_pelgrom_sigma_rejects_a_bad_size(width, length):
    with pytest.raises(offset.OffsetError):
        offset.pelgrom_sigma(0.0039, width, length)


def test_sensitivity_keeps_its_sign():
    assert offset.sensitivity(0.005, 0.002, -0.002) == pytest.approx(0.4)
    assert offset.sensitivity(0.005, -0.002, 0.002) == pytest.approx(-0.4)


def test_division_is_the_same_for_either_sign():
    assert offset.division(0.01, 0.0005, -0.0005) == pytest.approx(20)
    assert offset.division(0.01, -0.0005, 0.0005) == pytest.approx(20)


def test_division_without_a_shift_fails():
    with pytest.raises(offset.OffsetError):
        offset.division(0.01, 0.0003, 0.0003)


@pytest.mark.parametrize("injected", [0, -0.01, float("nan"), None, True])
def test_a_bad_injection_fails(injected):
    with pytest.raises(offset.OffsetError):
        offset.sensitivity(injected, 0.001, -0.001)


def test_combined_sigma_adds_in_quadrature():
    assert offset.combined_sigma([(1.0, 3e-3), (2.0, 2e-3)]) == pytest.approx(5e-3)
    assert offset.combined_sigma([(-2.0, 2e-3), (1.0, 3e-3)]) == pytest.approx(5e-3)


@pytest.mark.parametrize("terms", [[], [(1.0,)], [(1.0, -1e-3)], [("a", 1e-3)], [1.0]])
def test_combined_sigma_rejects_bad_terms(terms):
    with pytest.raises(offset.OffsetError):
        offset.combined_sigma(terms)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert offset.largest_magnitude([0.5e-3, -2.7e-3, 1.1e-3]) == -2.7e-3
    assert offset.largest_magnitude([1.1e-3, -2.7e-3, 0.5e-3]) == -2.7e-3
    assert offset.largest_magnitude([2.7e-3, -1.1e-3]) == 2.7e-3


@pytest.mark.parametrize("values", [[], [1e-3, "x"], [float("inf")]])
def test_largest_magnitude_rejects_bad_input(values):
    with pytest.raises(offset.OffsetError):
        offset.largest_magnitude(values)
