"""Bracketed searches over a monotonic figure.

bracketed() finds where a figure reaches a target inside a fixed bracket. Both ends are
evaluated first, and when the target is not between their values it raises Outside with
a sentence saying which way it missed, so an end is never returned as the answer.
least() finds the least value at which a pass-or-fail probe passes, widening a bracket
around a guess until its ends disagree and then bisecting it. closing() does the same for a
figure that is positive where a probe fails and at most zero where it passes, and closes
the bracket by false position, bisecting whenever two probes have not halved it.
"""

import math
from collections.abc import Callable
from dataclasses import dataclass


class Outside(ValueError):
    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def bracketed(figure: Callable[[float], float], low: float, high: float, target: float,
              steps: int, what: str = "the figure", unit: str = "", value_unit: str = "") -> float:
    """The x in [low, high] where figure(x) reaches target, after a fixed number of bisections."""
    if not low < high:
        raise ValueError(f"bracket [{low:g}, {high:g}] is empty")
    if steps < 1:
        raise ValueError("a search needs at least one step")
    at_low, at_high = figure(low), figure(high)
    rising = at_high >= at_low

    def below(value):
        return value < target if rising else value > target

    def past(value):
        return value > target if rising else value < target

    # the answer must lie strictly inside
    if not below(at_low):
        raise Outside(f"{what} is already {at_low:g}{value_unit} at {low:g}{unit}, "
                      f"so it does not cross {target:g}{value_unit} inside the bracket", "low")
    if not past(at_high):
        raise Outside(f"{what} is only {at_high:g}{value_unit} at {high:g}{unit}, "
                      f"so it does not cross {target:g}{value_unit} inside the bracket", "high")

    for _ in range(steps):
        middle = (low + high) / 2
        at_middle = figure(middle)
        if below(at_middle):
            low, at_low = middle, at_middle
        else:
            high, at_high = middle, at_middle

    # linear inverse inside the last bracket
    if at_high == at_low:
        return low
    return low + (target - at_low) * (high - low) / (at_high - at_low)


# Least passing value

class Unbracketed(RuntimeError):
    pass


class Garbled(ValueError):
    """A probe's figure that is not a number."""


@dataclass(frozen=True)
class Bracket:
    """The last value at which a probe failed and the first at which it passed."""
    low: float
    high: float
    probes: int

    @property
    def width(self) -> float:
        return self.high - self.low


def searching(guess: float, width: float, resolution: float, doublings: int, steps: int, where: str = ""):
    """Generator form of least(): yields a tuple of values to probe and is sent a tuple of
    whether each passed, so that many searches can share one simulator run per round.

    The bracket of width either side of guess is doubled away from the side that agrees
    until its ends disagree, at most doublings times, and then bisected until it is no
    wider than resolution or steps run out."""
    if width <= 0 or resolution <= 0:
        raise ValueError("a search needs a positive width and resolution")
    if doublings < 0 or steps < 1:
        raise ValueError("a search needs a count of doublings and at least one step")
    low, high = guess - width, guess + width
    passes_low, passes_high = yield (low, high)
    count = 2

    # Widen until the ends disagree. A pass below a failing upper end is taken as an island
    # and passed over, so the value found is one above which the probes pass.
    reach, doubled = width, 0
    while not (passes_high and not passes_low):
        if doubled == doublings:
            side = "passes" if passes_high else "fails"
            raise Unbracketed(f"{where}: {side} at both ends of {guess - reach:g} to {guess + reach:g}, "
                              f"{doublings} doublings of the bracket around {guess:g}")
        reach *= 2
        doubled += 1
        count += 1
        if passes_high:
            high, low = low, guess - reach
            passes_low, = yield (low,)
        else:
            low, high, passes_low = high, guess + reach, False
            passes_high, = yield (high,)

    # halve until fine enough
    for _ in range(steps):
        if high - low <= resolution * (1 + 1e-9):
            break
        middle = (low + high) / 2
        passes, = yield (middle,)
        count += 1
        if passes:
            high = middle
        else:
            low = middle
    return Bracket(low, high, count)


def least(probe: Callable[[float], bool], guess: float, width: float, resolution: float,
          doublings: int, steps: int, where: str = "") -> Bracket:
    """The least value at which probe passes, for a probe that fails below some value and
    passes above it, as the bracket that holds it."""
    return _drive(searching(guess, width, resolution, doublings, steps, where), lambda value: bool(probe(value)))


def _drive(search, probe):
    """Run a search generator with probe, one value at a time, to its answer."""
    try:
        values = next(search)
        while True:
            values = search.send(tuple(probe(value) for value in values))
    except StopIteration as stop:
        return stop.value


# Least value where a figure reaches zero

def _widen(guess, width, resolution, doublings, where, passes):
    """The widening of searching(), on figures: yields values, is sent their figures, and
    returns (low, figure there, high, figure there, probes) with the low end failing and
    the high end passing. The reach doubles with every probe. Where the two ends give
    different figures on the same side, the probe goes a resolution past where the line
    through them crosses zero instead, if that is short of the reach and at least half the
    bracket beyond it, since a push-out falls steadily towards its criterion. The last
    probe goes to the whole reach, so the search reaches as far as doubling does."""
    low, high = guess - width, guess + width
    at_low, at_high = yield (low, high)
    count, doubled = 2, 0
    while not (passes(at_high) and not passes(at_low)):
        if doubled == doublings:
            side = "passes" if passes(at_high) else "fails"
            raise Unbracketed(f"{where}: {side} at both ends of {low:g} to {high:g}, "
                              f"{doublings} doublings of the bracket around {guess:g}")
        doubled += 1
        count += 1
        reach = width * 2 ** doubled
        crossing = None
        if at_low != at_high and doubled < doublings:
            crossing = low + at_low * (high - low) / (at_low - at_high)
        if passes(at_high):
            step = guess - reach
            if crossing is not None and step < crossing - resolution < low - (high - low) / 2:
                step = crossing - resolution
            high, at_high, low = low, at_low, step
            at_low, = yield (low,)
        else:
            step = guess + reach
            if crossing is not None and high + (high - low) / 2 < crossing + resolution < step:
                step = crossing + resolution
            low, at_low, high = high, at_high, step
            at_high, = yield (high,)
    return low, at_low, high, at_high, count


def closing(guess: float, width: float, resolution: float, doublings: int, where: str = ""):
    """Generator form of a root finder: yields a tuple of values to probe and is sent a
    tuple of their figures, positive where a probe fails and at most zero where it passes.

    The bracket is widened as in searching() and then closed by false position with the
    Illinois step until it is no wider than resolution. A probe goes half a resolution
    above the estimate and at least a resolution inside the bracket, so that a good
    estimate closes the bracket in two probes, and the second probe of every pair bisects
    where the first has not halved the bracket, so the count of probes stays within twice
    that of bisection. A figure that is not a number stops the search."""
    if width <= 0 or resolution <= 0:
        raise ValueError("a search needs a positive width and resolution")
    if doublings < 0:
        raise ValueError("a search needs a count of doublings")

    def passes(figure):
        if not math.isfinite(figure):
            raise Garbled(f"{where}: a probe gave the figure {figure!r}")
        return figure <= 0

    low, at_low, high, at_high, count = yield from _widen(guess, width, resolution, doublings, where, passes)

    # Probes go in pairs, and the second of a pair bisects where the first has not halved
    # the bracket, so every pair at least halves it. Within four resolutions a probe a
    # resolution in from one end closes the bracket or takes it in by a resolution, which
    # costs at most one probe more than bisection there.
    limit = 2 * math.ceil(math.log2(max((high - low) / resolution, 1.0))) + 1
    taken, kept, paired = 0, None, high - low
    while high - low > resolution * (1 + 1e-9):
        if taken == limit:
            raise Unbracketed(f"{where}: the bracket {low:g} to {high:g} is still wider than "
                              f"{resolution:g} after {limit} probes")
        width = high - low
        if taken % 2 == 0:
            paired = width
        estimate = low + at_low * width / (at_low - at_high)
        if width <= 4 * resolution:
            if estimate >= high - resolution:
                middle = high - resolution
            elif estimate <= low + resolution:
                middle = low + resolution
            else:
                middle = min(estimate + resolution / 2, high - resolution)
        elif taken % 2 == 1 and width > paired / 2:
            middle = (low + high) / 2
        else:
            # just above the estimate, so that the next probe can close from below
            middle = min(max(estimate + resolution / 2, low + resolution), high - resolution)
        figure, = yield (middle,)
        count += 1
        taken += 1
        if passes(figure):
            high, at_high = middle, figure
            if kept == "low":
                at_low /= 2
            kept = "low"
        else:
            low, at_low = middle, figure
            if kept == "high":
                at_high /= 2
            kept = "high"
    return Bracket(low, high, count)


def least_figure(figure: Callable[[float], float], guess: float, width: float, resolution: float,
                 doublings: int, where: str = "") -> Bracket:
    """closing() driven by a function, one value at a time."""
    return _drive(closing(guess, width, resolution, doublings, where), lambda value: float(figure(value)))
