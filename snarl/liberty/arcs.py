"""Timing arcs of a logic cell, read from its rail-form functions.

An arc runs from an input to an output whose function depends on that input. Each
assignment of the other inputs that lets the input switch the output is a side state,
and every side state is simulated on its own, because the Liberty delay must be that
of the slowest one. The side states range over the inputs that reach the output's
fan-in through a gate or a channel, so a pass network's far half is included, and
inputs that touch no device of the fan-in are held low.
"""

import itertools
from dataclasses import dataclass

from snarl.netlist import Cell, NetlistError, evaluate, expression_names

SENSES = {frozenset({"positive"}): "positive_unate",
          frozenset({"negative"}): "negative_unate",
          frozenset({"positive", "negative"}): "non_unate"}


@dataclass(frozen=True)
class Family:
    """One ngspice run: an input switching an output in one side state."""
    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, bool], ...]
    sense: str

    @property
    def name(self) -> str:
        state = "_".join(f"{pin}{int(level)}" for pin, level in self.side) or "none"
        return f"{self.pin}-{self.output}-{state}"

    def levels(self, inputs) -> dict[str, bool]:
        levels = {pin: False for pin in inputs}
        levels.update(dict(self.side))
        return levels


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    families: tuple[Family, ...]

    @property
    def timing_sense(self) -> str:
        return SENSES[frozenset(family.sense for family in self.families)]


def fan_in(cell: Cell, output: str) -> list[str]:
    """Inputs that are a gate or a channel terminal of a device in the output's fan-in."""
    rails = {cell.power, cell.ground}
    reached = {output}
    frontier = [output]
    while frontier:
        net = frontier.pop()
        for device in cell.devices:
            if net not in (device.source, device.drain):
                continue
            for other in (device.source, device.drain, device.gate):
                if other not in rails and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    return [pin for pin in cell.inputs if pin in reached]


def arcs(cell: Cell) -> list[Arc]:
    if cell.kind != "logic":
        raise NetlistError(f"cell {cell.name}: only logic cells have combinational arcs")
    found = []
    for output in cell.outputs:
        names = expression_names(cell.functions[output])
        relevant = fan_in(cell, output)
        missing = sorted(names - set(relevant))
        if missing:
            raise NetlistError(f"cell {cell.name}: {output}'s function uses {missing[0]}, "
                               "which reaches no device of its fan-in")
        for pin in (pin for pin in relevant if pin in names):
            others = [other for other in relevant if other != pin]
            families = []
            for values in itertools.product((False, True), repeat=len(others)):
                side = tuple(zip(others, values))
                levels = {name: False for name in cell.inputs} | dict(side)
                low = evaluate(cell.functions[output], levels | {pin: False})
                high = evaluate(cell.functions[output], levels | {pin: True})
                if low != high:
                    sense = "positive" if high else "negative"
                    families.append(Family(cell.name, pin, output, side, sense))
            if not families:
                raise NetlistError(f"cell {cell.name}: {pin} never switches {output}")
            found.append(Arc(pin, output, tuple(families)))
    return found


def input_states(cell: Cell) -> list[dict[str, bool]]:
    """Every input word, for leakage; a tie cell has the one empty word."""
    return [dict(zip(cell.inputs, values))
            for values in itertools.product((False, True), repeat=len(cell.inputs))]


def when(levels: dict[str, bool]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())
