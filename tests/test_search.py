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


def run_bracket(thresholds, center=0.0, resolution=0.08, rounds=20, error=0.0):
    found = search.BracketSearch(len(thresholds), center, 0.5, resolution)
    used = 0
    while not found.done():
        used += 1
        assert used <= rounds
        applied = [probe + error * (-1) ** index for index, probe in enumerate(found.probes())]
        found.record(applied, [int(probe > threshold) for probe, threshold in zip(applied, thresholds)])
    return found, used


def test_bracket_search_finds_each_threshold():
    thresholds = [0.45, 0.27, 0.33, 0.15, 0.09, 0.09, 0.08, 0.03, 0.10, 0.09]
    found, used = run_bracket(thresholds)
    for value, threshold in zip(found.thresholds(), thresholds):
        assert abs(value - threshold) <= 0.04
    # from 0.5 LSB brackets three halvings reach 0.0625
    assert used == 5


def test_bracket_search_walks_out_to_far_thresholds_both_ways():
    found, used = run_bracket([6.3, -6.3])
    low, high = found.thresholds()
    assert abs(low - 6.3) <= 0.04 and abs(high + 6.3) <= 0.04
    assert used <= 12


def test_bracket_search_takes_the_applied_probe():
    found, _ = run_bracket([0.2, -0.3], error=0.013)
    for value, threshold in zip(found.thresholds(), [0.2, -0.3]):
        assert abs(value - threshold) <= 0.04


def test_bracket_search_sign_of_decision():
    found = search.BracketSearch(1, 0.0, 0.5, 0.08)
    found.record([0.0], [1])
    assert found.probes() == [-0.5]
    found = search.BracketSearch(1, 0.0, 0.5, 0.08)
    found.record([0.0], [0])
    assert found.probes() == [0.5]


def walk(decision, rounds=5):
    found = search.BracketSearch(1, 0.0, 0.5, 0.08)
    asked = []
    for _ in range(rounds):
        (probe,) = found.probes()
        asked.append(probe)
        found.record([probe], [decision])
    return asked


def test_bracket_search_walks_two_first_steps_then_doubles():
    # a threshold above every probe: 0, then 0.5 and 1.0, then doubling steps to 2.0 and 4.0
    assert walk(0) == [0.0, 0.5, 1.0, 2.0, 4.0]
    # and below every probe
    assert walk(1) == [0.0, -0.5, -1.0, -2.0, -4.0]


def test_bracket_search_brackets_within_two_steps_in_three_rounds():
    found, used = run_bracket([0.7, -0.8], resolution=0.5, center=0.0, rounds=3)
    assert used == 3
    for value, threshold in zip(found.thresholds(), [0.7, -0.8]):
        assert abs(value - threshold) <= 0.25


def test_bracket_search_counts_a_contradiction_and_reopens():
    found = search.BracketSearch(1, 0.0, 0.5, 0.08)
    found.record([0.0], [0])
    found.record([0.5], [1])
    found.record([-0.1], [1])
    assert found.contradictions == 1
    assert found.low == [-0.6] and found.high == [-0.1]


def test_bracket_search_is_not_done_early():
    found = search.BracketSearch(2, 0.0, 0.5, 0.08)
    found.record([0.0, 0.0], [0, 1])
    with pytest.raises(search.SearchError):
        found.thresholds()


@pytest.mark.parametrize("applied, decisions", [([0.0], [1, 0]), ([0.0, "x"], [1, 0]), ([0.0, 0.1], [1, 2]), ([0.0, float("nan")], [1, 0])])
def test_bracket_search_garbled_round_fails(applied, decisions):
    found = search.BracketSearch(2, 0.0, 0.5, 0.08)
    with pytest.raises(search.SearchError):
        found.record(applied, decisions)
