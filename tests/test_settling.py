import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import settling  # noqa: E402

TAU = 200e-12


def step_response(step_at, height):
    time = np.linspace(0, 5e-9, 5001)
    after = time >= step_at
    difference = np.where(after, -height * (1 - np.exp(-(time - step_at) / TAU)), 0.0)
    return time, difference


def test_exponential_tail_is_read_at_the_firing_edge():
    time, difference = step_response(1e-9, 0.48)
    (error,) = settling.errors_at(time, difference, [(2.2e-9, 4.9e-9)])
    expected = 0.48 * math.exp(-1.2e-9 / TAU)
    assert error == pytest.approx(expected, rel=0.01)


def test_sign_follows_the_direction_of_the_step():
    time, difference = step_response(1e-9, -0.48)
    (error,) = settling.errors_at(time, difference, [(2.2e-9, 4.9e-9)])
    assert error < 0


def test_worst_keeps_sign_in_both_orders():
    assert settling.worst([0.1, -0.3, 0.2]) == -0.3
    assert settling.worst([-0.1, 0.3, -0.2]) == 0.3
    assert settling.worst([0.3, -0.1]) == settling.worst([-0.1, 0.3])


def test_swapped_edges_fail():
    time, difference = step_response(1e-9, 0.48)
    with pytest.raises(settling.SettlingError):
        settling.errors_at(time, difference, [(4.9e-9, 2.2e-9)])


@pytest.mark.parametrize("edges", [[(2e-9, 6e-9)], [(float("nan"), 3e-9)], [("2n", 3e-9)]])
def test_bad_edges_fail(edges):
    time, difference = step_response(1e-9, 0.48)
    with pytest.raises(settling.SettlingError):
        settling.errors_at(time, difference, edges)


def test_garbled_waveform_fails():
    time, difference = step_response(1e-9, 0.48)
    difference[10] = float("nan")
    with pytest.raises(settling.SettlingError):
        settling.errors_at(time, difference, [(2e-9, 3e-9)])
    with pytest.raises(settling.SettlingError):
        settling.errors_at(time[:-1], difference, [(2e-9, 3e-9)])


def test_no_edges_has_no_worst():
    with pytest.raises(settling.SettlingError):
        settling.worst([])
