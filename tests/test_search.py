import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import search  # noqa: E402

THRESHOLD = 0.3217


class Counted:
    def __init__(self, decide):
        self.decide = decide
        self.calls = 0

    def __call__(self, x):
        self.calls += 1
        return self.decide(x)


@pytest.mark.parametrize("decide", [lambda x: int(x > THRESHOLD), lambda x: int(x < THRESHOLD)],
                         ids=["rising", "falling"])
def test_threshold_found_within_resolution(decide):
    counted = Counted(decide)
    found = search.bisect(counted, -1.0, 1.0, 1e-4, max_steps=20)
    assert abs(found - THRESHOLD) <= 1e-4
    assert counted.calls <= 2 + 15


def test_threshold_near_an_end_of_the_bracket():
    found = search.bisect(lambda x: x >= -0.9995, -1.0, 1.0, 1e-4, max_steps=20)
    assert abs(found + 0.9995) <= 1e-4


def test_too_few_steps_fail():
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: int(x > THRESHOLD), -1.0, 1.0, 1e-4, max_steps=10)


@pytest.mark.parametrize("constant", [0, 1])
def test_decision_that_never_changes_fails(constant):
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: constant, -1.0, 1.0, 1e-3, max_steps=20)


@pytest.mark.parametrize("answer", [0.5, None, "1", float("nan"), 2])
def test_garbled_decision_fails(answer):
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: answer if x > 0 else 0, -1.0, 1.0, 1e-3, max_steps=20)


@pytest.mark.parametrize("low, high, resolution, steps", [
    ("abc", 1.0, 1e-3, 20), (float("nan"), 1.0, 1e-3, 20), (1.0, -1.0, 1e-3, 20),
    (-1.0, 1.0, 0.0, 20), (-1.0, 1.0, -1e-3, 20), (-1.0, 1.0, 1e-3, 2.5), (-1.0, 1.0, 1e-3, None)])
def test_garbled_search_arguments_fail(low, high, resolution, steps):
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: int(x > 0), low, high, resolution, steps)


def test_zero_crossing_of_a_known_line():
    assert search.zero_crossing(0.0, -0.6, 1.0, 1.4) == pytest.approx(0.3, abs=1e-12)
    assert search.zero_crossing(-1.0, 3.75, 1.0, -2.25) == pytest.approx(0.25, abs=1e-12)


def test_zero_crossing_is_the_same_in_either_order():
    assert search.zero_crossing(1.0, 1.4, 0.0, -0.6) == pytest.approx(0.3, abs=1e-12)
    assert search.zero_crossing(1.0, -2.25, -1.0, 3.75) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("points", [
    (0.0, 0.6, 1.0, 1.4), (0.0, -0.6, 1.0, -1.4), (0.0, 0.5, 1.0, 0.5), (0.5, -1.0, 0.5, 1.0),
    (0.0, float("nan"), 1.0, 1.0), ("x", -1.0, 1.0, 1.0), (0.0, None, 1.0, 1.0)])
def test_zero_crossing_rejects_bad_pairs(points):
    with pytest.raises(search.SearchError):
        search.zero_crossing(*points)


class Batches:
    def __init__(self, decide):
        self.decide = decide
        self.rounds = 0

    def __call__(self, inputs):
        self.rounds += 1
        return [self.decide(x) for x in inputs]


@pytest.mark.parametrize("decide", [lambda x: int(x > THRESHOLD), lambda x: int(x < THRESHOLD)],
                         ids=["rising", "falling"])
def test_parallel_threshold_found_within_resolution(decide):
    batches = Batches(decide)
    found = search.parallel_bisect(batches, -16.0, 16.0, 0.01, points=7, max_rounds=8)
    assert abs(found - THRESHOLD) <= 0.01
    # 32 / 8**4 < 0.02, so four rounds suffice
    assert batches.rounds == 4


def test_parallel_threshold_not_halfway():
    # a factor of 2 in the step or a swapped bracket end would land far from 5.5
    found = search.parallel_bisect(Batches(lambda x: int(x >= 5.5)), -16.0, 16.0, 0.001, points=3, max_rounds=20)
    assert abs(found - 5.5) <= 0.001


def test_parallel_no_change_in_bracket_fails():
    with pytest.raises(search.SearchError):
        search.parallel_bisect(Batches(lambda x: 1), -1.0, 1.0, 0.01, points=7, max_rounds=8)


def test_parallel_non_monotone_fails():
    with pytest.raises(search.SearchError):
        search.parallel_bisect(Batches(lambda x: int(x > 0.5 or -0.2 < x < 0.1)), -1.0, 1.0, 0.01, points=7, max_rounds=8)


def test_parallel_garbled_decision_fails():
    with pytest.raises(search.SearchError):
        search.parallel_bisect(Batches(lambda x: "high"), -1.0, 1.0, 0.01, points=7, max_rounds=8)


def test_parallel_too_few_rounds_fail():
    with pytest.raises(search.SearchError):
        search.parallel_bisect(Batches(lambda x: int(x > 0.1)), -16.0, 16.0, 0.01, points=7, max_rounds=2)


def test_zero_crossing_extrapolates_only_when_asked():
    with pytest.raises(search.SearchError):
        search.zero_crossing(0.0, 1.0, 1.0, 2.0)
    assert search.zero_crossing(0.0, 1.0, 1.0, 2.0, extrapolate=True) == pytest.approx(-1.0, abs=1e-12)
    assert search.zero_crossing(1.0, 2.0, 0.0, 1.0, extrapolate=True) == pytest.approx(-1.0, abs=1e-12)
