import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import settling  # noqa: E402

TAU = 200e-12
SPACING = 100e-12


def step_response(step_at, height, final=0.0):
    time = np.linspace(0, 5e-9, 5001)
    after = time >= step_at
    values = np.where(after, final - height * np.exp(-(time - step_at) / TAU), final - height)
    return time, values


def test_exponential_tail_gives_the_remaining_error():
    time, values = step_response(1e-9, 0.48)
    error, exponential = settling.tail_error(time, values, 2.2e-9, SPACING)
    assert exponential
    # the plate is still 0.48 exp(-1.2 ns / tau) below where it is going
    assert error == pytest.approx(-0.48 * math.exp(-1.2e-9 / TAU), rel=0.02)


def test_sign_follows_the_direction_of_the_step():
    time, values = step_response(1e-9, -0.48)
    error, _ = settling.tail_error(time, values, 2.2e-9, SPACING)
    assert error == pytest.approx(0.48 * math.exp(-1.2e-9 / TAU), rel=0.02)


def test_settled_tail_has_no_error():
    time = np.linspace(0, 5e-9, 501)
    error, exponential = settling.tail_error(time, np.full_like(time, 0.3), 3e-9, SPACING)
    assert error == 0.0 and exponential


def test_a_tail_that_turns_back_is_charged_with_three_times_its_last_change():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 0.1, 0.05])
    error, exponential = settling.tail_error(time, values, 3e-9, 1e-9)
    assert not exponential
    assert error == pytest.approx(0.15)
    error, _ = settling.tail_error(time, -values, 3e-9, 1e-9)
    assert error == pytest.approx(-0.15)


def test_a_growing_tail_is_not_exponential():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 0.1, 0.3])
    error, exponential = settling.tail_error(time, values, 3e-9, 1e-9)
    assert not exponential and error == pytest.approx(-0.9)


def test_a_slow_drift_is_charged_with_both_changes_not_extrapolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 0.004, 0.0077])
    error, exponential = settling.tail_error(time, values, 3e-9, 1e-9)
    assert not exponential
    assert error == pytest.approx(-3 * 0.0077)


def test_worst_keeps_sign_in_both_orders():
    assert settling.worst([0.1, -0.3, 0.2]) == -0.3
    assert settling.worst([-0.1, 0.3, -0.2]) == 0.3
    assert settling.worst([0.3, -0.1]) == settling.worst([-0.1, 0.3])


@pytest.mark.parametrize("fire, spacing", [(0.1e-9, SPACING), (6e-9, SPACING), (float("nan"), SPACING), ("2n", SPACING), (2e-9, 0.0)])
def test_bad_times_fail(fire, spacing):
    time, values = step_response(1e-9, 0.48)
    with pytest.raises(settling.SettlingError):
        settling.tail_error(time, values, fire, spacing)


def test_garbled_waveform_fails():
    time, values = step_response(1e-9, 0.48)
    values[10] = float("nan")
    with pytest.raises(settling.SettlingError):
        settling.tail_error(time, values, 2e-9, SPACING)
    with pytest.raises(settling.SettlingError):
        settling.tail_error(time[:-1], values, 2e-9, SPACING)
    with pytest.raises(settling.SettlingError):
        settling.tail_error(time[::-1], values, 2e-9, SPACING)


def test_no_edges_has_no_worst():
    with pytest.raises(settling.SettlingError):
        settling.worst([])


@pytest.mark.parametrize("errors", [
    [(2, 0.9), (7, 0.01), (8, -0.05), (10, 0.03)],
    [(10, 0.03), (8, -0.05), (7, 0.01), (2, 0.9)],
])
def test_worst_from_keeps_only_the_late_latches_with_sign(errors):
    assert settling.worst_from(errors, 7) == -0.05
    assert settling.worst_from(errors, 2) == 0.9


@pytest.mark.parametrize("errors", [[], [(2, 0.1), (6, 0.2)], [0.1, 0.2], [(7,)]])
def test_worst_from_without_late_pairs_fails(errors):
    with pytest.raises(settling.SettlingError):
        settling.worst_from(errors, 7)
