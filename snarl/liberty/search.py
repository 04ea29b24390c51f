"""Bracketed search for the point where a monotonic figure reaches a target.

Both ends of the bracket are evaluated first. When the target is not between their
values the search raises Outside with a sentence saying which way it missed, so an end
of the bracket is never returned as if it were the answer.
"""

from collections.abc import Callable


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
