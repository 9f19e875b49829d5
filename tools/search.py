"""Threshold searches over a monotone decision and over signed measurements."""

import math


class SearchError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool):
        raise SearchError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SearchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise SearchError(f"{name} is not finite: {value!r}")
    return number


def _decision(func, x):
    return _checked(func(x), x)


def _checked(result, x):
    try:
        if result in (0, 1):
            return int(result)
    except (TypeError, ValueError):
        pass
    raise SearchError(f"decision at {x:g} is {result!r}, expected 0 or 1")


def bisect(func, low, high, resolution, max_steps):
    """Input at which a monotone 0/1 decision changes, found to within resolution.

    The decision may rise or fall across [low, high]. It is called twice at the ends and at
    most max_steps times inside, and the midpoint of the last bracket is returned.
    """
    low = _number(low, "low")
    high = _number(high, "high")
    resolution = _number(resolution, "resolution")
    if not high > low:
        raise SearchError(f"empty bracket {low:g} .. {high:g}")
    if not resolution > 0:
        raise SearchError("resolution must be positive")
    if isinstance(max_steps, bool) or not isinstance(max_steps, int) or max_steps < 0:
        raise SearchError(f"max_steps must be a count, not {max_steps!r}")
    needed = max(0, math.ceil(math.log2((high - low) / resolution)))
    if needed > max_steps:
        raise SearchError(f"{needed} steps are needed for {resolution:g}, only {max_steps} allowed")

    at_low = _decision(func, low)
    at_high = _decision(func, high)
    if at_low == at_high:
        raise SearchError(f"decision is {at_low} at both {low:g} and {high:g}")

    for _ in range(needed):
        middle = 0.5 * (low + high)
        if _decision(func, middle) == at_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def zero_crossing(x1, y1, x2, y2, extrapolate=False):
    """Input at which a signed measurement crosses zero, on the line through two points.

    Unless extrapolate is set, the two measurements must have opposite signs.
    """
    x1, y1 = _number(x1, "x1"), _number(y1, "y1")
    x2, y2 = _number(x2, "x2"), _number(y2, "y2")
    if x1 == x2:
        raise SearchError("both measurements are at the same input")
    if y1 == y2:
        raise SearchError("both measurements are equal, so there is no slope")
    if y1 * y2 > 0 and not extrapolate:
        raise SearchError(f"measurements {y1:g} and {y2:g} have the same sign, the crossing is not between them")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def parallel_bisect(decide_many, low, high, resolution, points, max_rounds):
    """Like bisect, with `points` inputs decided together in each round.

    decide_many takes a list of inputs and returns their 0/1 decisions. The first round also
    decides both ends. The midpoint of the last bracket is returned.
    """
    low = _number(low, "low")
    high = _number(high, "high")
    resolution = _number(resolution, "resolution")
    if not high > low:
        raise SearchError(f"empty bracket {low:g} .. {high:g}")
    if not resolution > 0:
        raise SearchError("resolution must be positive")
    for value, name in ((points, "points"), (max_rounds, "max_rounds")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SearchError(f"{name} must be a positive count, not {value!r}")
    needed = max(1, math.ceil(math.log((high - low) / (2 * resolution)) / math.log(points + 1)))
    if needed > max_rounds:
        raise SearchError(f"{needed} rounds are needed for {resolution:g}, only {max_rounds} allowed")

    ends = True
    for _ in range(needed):
        step = (high - low) / (points + 1)
        inside = [low + step * index for index in range(1, points + 1)]
        asked = [low] + inside + [high] if ends else inside
        answers = list(decide_many(asked))
        if len(answers) != len(asked):
            raise SearchError(f"{len(answers)} decisions for {len(asked)} inputs")
        answers = [_checked(answer, x) for x, answer in zip(asked, answers)]
        if ends:
            at_low, at_high = answers[0], answers[-1]
            if at_low == at_high:
                raise SearchError(f"decision is {at_low} at both {low:g} and {high:g}")
            answers = answers[1:-1]
            ends = False
        grid = [low] + inside + [high]
        decisions = [at_low] + answers + [at_high]
        changes = [index for index in range(len(decisions) - 1) if decisions[index] != decisions[index + 1]]
        if len(changes) != 1:
            raise SearchError(f"the decision changes {len(changes)} times in {low:g} .. {high:g}, it is not monotone")
        low, high = grid[changes[0]], grid[changes[0] + 1]
    return 0.5 * (low + high)


class BracketSearch:
    """Thresholds of several monotone 0/1 decisions, searched together with one probe each a round.

    A decision of 1 means the probe lay above that threshold. Until a threshold is bracketed its
    probe walks away from the first one, two steps of first_step and then doubling steps, since the
    thresholds searched together mostly lie within two steps of the first probe; then the bracket is
    halved. The probe actually applied may differ from the one asked for, and is what the bracket
    takes.
    """

    def __init__(self, count, center, first_step, resolution):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SearchError(f"count must be a positive count, not {count!r}")
        self.center = _number(center, "center")
        self.first_step = _number(first_step, "first_step")
        self.resolution = _number(resolution, "resolution")
        if not (self.first_step > 0 and self.resolution > 0):
            raise SearchError("first_step and resolution must be positive")
        self.low = [None] * count
        self.high = [None] * count
        self.walked = [0] * count
        self.contradictions = 0

    def probes(self):
        asked = []
        for low, high, walked in zip(self.low, self.high, self.walked):
            step = self.first_step * 2 ** max(0, walked - 1)
            if low is not None and high is not None:
                asked.append(0.5 * (low + high))
            elif low is not None:
                asked.append(low + step)
            elif high is not None:
                asked.append(high - step)
            else:
                asked.append(self.center)
        return asked

    def record(self, applied, decisions):
        """Takes one round. A decision against the bracket moves that side to the new probe and
        opens the other side again by the old width; such contradictions are counted.
        """
        if len(applied) != len(self.low) or len(decisions) != len(self.low):
            raise SearchError(f"{len(applied)} probes and {len(decisions)} decisions for {len(self.low)} thresholds")
        for index, (value, decision) in enumerate(zip(applied, decisions)):
            value = _number(value, f"probe {index}")
            decision = _checked(decision, value)
            low, high = self.low[index], self.high[index]
            searched = low is not None or high is not None
            width = None if low is None or high is None else high - low
            if decision and low is not None and value <= low:
                self.contradictions += 1
                self.low[index] = value - width if width is not None else None
                self.high[index] = value
            elif not decision and high is not None and value >= high:
                self.contradictions += 1
                self.high[index] = value + width if width is not None else None
                self.low[index] = value
            elif decision:
                self.high[index] = value if high is None else min(high, value)
            else:
                self.low[index] = value if low is None else max(low, value)
            if searched and (self.low[index] is None or self.high[index] is None):
                self.walked[index] += 1

    def widths(self):
        return [None if low is None or high is None else high - low for low, high in zip(self.low, self.high)]

    def done(self):
        return all(width is not None and width <= self.resolution for width in self.widths())

    def thresholds(self):
        if not self.done():
            raise SearchError(f"brackets not yet within {self.resolution:g}: {self.widths()}")
        return [0.5 * (low + high) for low, high in zip(self.low, self.high)]
