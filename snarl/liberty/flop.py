"""Characterisation of a flip-flop with a clear, on the netlist that signoff extract writes.

Every trial is a transient that starts from the clear, so no inner node of the cell has to
be named. The clock and clear tables and the energy of every pin come from long transients
with a window for each edge, and the leakage from a walk through the states. Setup, hold,
recovery, removal and pulse widths are searched point by point with the root finder of
search.closing on the push-out, then at the centre of every table cell, and the probes of
all open searches go to ngspice processes that keep the circuit loaded, one for each core
and corner. A table's races run under every word of the other data pins and from several
histories, and the cell's race file says which race each table searches, which it checks
at the searched race's values and which it leaves out.
"""

import hashlib
import itertools
import math
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from snarl.liberty.deck import (END_MARK, OPTIONS, PDK_MODELS, STEP, Corner, DeckError, _blocks, _header, _node,
                                window, write_run)
from snarl.liberty.search import Bracket, closing, searching
from snarl.netlist import STATE, Cell, evaluate, expression_names

# constraint grid and search
CONSTRAINT_POINTS = (0, 2, 4)
RESOLUTION = 1.6e-12
DOUBLINGS = 10
STEPS = 12
# what the trials of a flop are for, as its run prints them
PURPOSES = ("timing", "inputs", "leakage", "reference", "constraint", "re-check", "check", "edge", "centre")
# the edge of failure is searched at one point of every table, at the typical corner
EDGE_RESOLUTION = 5e-12
EDGE_POINT = (0, 0)
# rounds of probing the centres again after their corners were raised
CENTRE_ROUNDS = 4
# a constraint holds when Q is pushed out by no more than this share of its delay
PUSH_OUT = 0.10
# and when an output that must stand moves by no more than this share of the swing
GLITCH = 0.10
# a probe is judged this many reference delays after its last edge, and no sooner than the
# settling time, so that a master left short has settled and any runt it passes to Q is seen
LATE = 1.5
# share of the swing within which an output counts as at its rail, and as settled after a
# table's edge
SETTLED_SHARE = 0.1
SETTLED_TIMING = 0.02
# quiet time after an edge that leads up to a trial
SETTLE = 0.3e-9
LEAKAGE_SETTLE = 2e-9
# Probes take a looser tolerance than the tables and the same 10 ps largest step, which
# makes a probe at the fastest slews two to three times quicker and a slow one about a
# fifth. Their delays come within about 3 ps of the tables' options, and a push-out near
# 10 % within 0.5 % of the reference either way, so the upper end of every bracket is
# probed again with the tables' options (FINE) and searched upward from there where it
# fails. Options persist on a server, so each trial sets all three.
FINE = "reltol=1e-3 trtol=0.5 chgtol=1e-16"
PROBE = "reltol=3e-3 trtol=7 chgtol=1e-15"
PROBE_STEP = STEP
# The long transients of the tables run 5 ns or more and idle for most of their windows.
# Against 10 ps at tt, a 50 ps largest step moves their delays by under 1 ps, their slews
# by under 3 ps and their energies by under 0.5 fJ, as 25 ps did.
LONG_STEP = 50e-12
LEAKAGE_STEP = 100e-12
RETRIES = 3
STRETCH = 4


class FlopError(RuntimeError):
    pass


def working(clock_to_q: float, reference: float) -> bool:
    """Whether a clock-to-output delay is pushed out little enough for a constraint to hold,
    against the delay with ample margin."""
    return clock_to_q <= (1 + PUSH_OUT) * reference


def standing(excursion: float) -> bool:
    """Whether an output that must not switch moved little enough, as a share of the swing."""
    return excursion <= GLITCH


# Trials

@dataclass(frozen=True)
class Move:
    pin: str
    level: bool
    time: float
    slew: float


@dataclass(frozen=True)
class Window:
    """A span of a trial and what is measured in it. With settles set, Q's excursion back
    towards its old level is measured from when it first comes within SETTLED_TIMING of
    the rail it settles on (True for VDD)."""
    name: str
    start: float
    end: float
    energy: bool = False
    pins: tuple[str, ...] = ()
    nodes: tuple[str, ...] = ()
    settles: bool | None = None


@dataclass(frozen=True)
class Trial:
    """One transient: input levels at the operating point, input edges (at their 50 %
    times) and the windows that are measured."""
    corner: Corner
    start: tuple[tuple[str, bool], ...]
    moves: tuple[Move, ...]
    stop: float
    load: float
    windows: tuple[Window, ...]
    step: float = STEP
    options: str = FINE


def ramp(slew: float) -> float:
    return slew / 0.6


def waveform(level: bool, moves: list[Move], vdd: float) -> list[tuple[float, float]]:
    """PWL points of one input, as the sum of its ramps clipped to the rails, so that edges
    closer than their ramps make a runt pulse."""
    times = {0.0}
    for move in moves:
        times |= {move.time - ramp(move.slew) / 2, move.time + ramp(move.slew) / 2}
    points = []
    for time in sorted(times):
        share = float(level)
        for move in moves:
            start, length = move.time - ramp(move.slew) / 2, ramp(move.slew)
            done = min(max((time - start) / length, 0.0), 1.0)
            share += done if move.level else -done
        points.append((time, min(max(share, 0.0), 1.0) * vdd))
    return points


def _measures(window: Window, vdd: float) -> list[str]:
    name, start, end = window.name, window.start, window.end
    span = f"from={start:g} to={end:g}"
    lines = [
        f"meas tran {name}_first when v(q_)={vdd / 2:g} cross=1 {span}",
        f"meas tran {name}_last when v(q_)={vdd / 2:g} cross=last {span}",
        f"meas tran {name}_lower when v(q_)={0.2 * vdd:g} cross=last {span}",
        f"meas tran {name}_upper when v(q_)={0.8 * vdd:g} cross=last {span}",
        f"meas tran {name}_initial find v(q_) at={start:g}",
        f"meas tran {name}_final find v(q_) at={end:g}",
        f"meas tran {name}_top max v(q_) {span}",
        f"meas tran {name}_bottom min v(q_) {span}",
    ]
    if window.settles is not None:
        # The runt is measured from when Q has settled on its rail, a time that ngspice
        # substitutes from the measure before. Where Q never settles the whole window counts.
        rail = (1 - SETTLED_TIMING) * vdd if window.settles else SETTLED_TIMING * vdd
        lines += [f"let {name}_near = {start:g}",
                  f"meas tran {name}_near when v(q_)={rail:g} cross=1 {span}",
                  f"meas tran {name}_back {'min' if window.settles else 'max'} v(q_) from=$&{name}_near to={end:g}"]
    if window.energy:
        lines += [f"meas tran {name}_charge integ i(vvdd) {span}",
                  f"meas tran {name}_begin find i(vvdd) at={start:g}",
                  f"meas tran {name}_end find i(vvdd) at={end:g}"]
    lines += [f"meas tran {name}_in_{_node(pin)} integ i(v{_node(pin)}) {span}" for pin in window.pins]
    lines += [f"meas tran {name}_node{k} find v(xdut.{node}) at={end:g}" for k, node in enumerate(window.nodes)]
    return lines


def circuit(cell: Cell, output: str, corner: Corner, netlist, pdk_root: str) -> list[str]:
    """The cell, its supplies, a source on every input and a load on the output, which is
    named q_ so that no pin name can clash with it."""
    lines = _header(f"{cell.name} trials, {corner.name}", corner, netlist, pdk_root)
    ports = [("q_" if port == output else _node(port)) for port in cell.ports]
    lines += ["", "* cell under test", f"xdut {' '.join(ports)} {cell.name}"]
    lines += [f"v{_node(pin)} {_node(pin)} 0 pwl(0 0 1n 0)" for pin in cell.inputs]
    return lines + ["cload q_ 0 1f", "", OPTIONS]


def commands(cell: Cell, corner: Corner, trials: list[Trial]) -> list[str]:
    """Control lines that run the trials in their order."""
    vdd, lines = corner.vdd, []
    for k, trial in enumerate(trials):
        if trial.corner != corner:
            raise FlopError(f"trial {k} is for corner {trial.corner.name}, not {corner.name}")
        levels = dict(trial.start)
        for pin in cell.inputs:
            points = waveform(levels[pin], [move for move in trial.moves if move.pin == pin], vdd)
            points.append((trial.stop + 1e-9, points[-1][1]))
            text = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
            lines.append(f"alter @v{_node(pin)}[pwl] = [ {text} ]")
        lines += [f"option {trial.options}", f"alter cload = {trial.load:g}",
                  f"tran {STEP:g} {trial.stop:.9g} 0 {trial.step:g}", f"echo trial {k}"]
        for window in trial.windows:
            lines += _measures(window, vdd)
        lines.append("destroy all")
    return lines


class Server:
    """One ngspice process in pipe mode that keeps the circuit loaded between batches, since
    starting ngspice and reading the models costs as much as a few trials."""

    def __init__(self, folder: Path, lines: list[str], pdk_root: str):
        self.folder = folder
        write_run(folder, "\n".join(lines + [".end"]) + "\n", pdk_root)
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0
        self.send([])

    def send(self, lines: list[str]) -> str:
        """What ngspice printed for the lines. An error other than a measure's stops the run."""
        self.count += 1
        mark = f"{END_MARK} {self.count}"
        (self.folder / "last.sp").write_text("\n".join(lines) + "\n")

        # The lines are written from a thread of their own, because ngspice stops reading
        # once its output fills the pipe that we would only read afterwards.
        def write():
            try:
                self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass

        writer = threading.Thread(target=write)
        writer.start()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                writer.join()
                (self.folder / "last.log").write_text("".join(printed))
                raise DeckError(f"ngspice in {self.folder} stopped before the end of its trials; "
                                f"see {self.folder / 'last.log'}")
            if line.strip() == mark:
                break
            printed.append(line)
        writer.join()
        text = "".join(printed)
        (self.folder / "last.log").write_text(text)
        for line in printed:
            if line.lstrip().lower().startswith("error") and "measure" not in line.lower():
                raise DeckError(f"ngspice: {line.strip()}; see {self.folder / 'last.log'}")
        return text + END_MARK + "\n"

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()


def read_trials(text: str, count: int, where: str) -> list[dict]:
    """Measures of each trial; a measure that failed is left out, and the caller decides
    what its absence means."""
    blocks = _blocks(text, "trial", where)
    if len(blocks) != count:
        raise DeckError(f"{where}: ngspice printed {len(blocks)} trials, the deck has {count}")
    for k, (label, _, _) in enumerate(blocks):
        if label != str(k):
            raise DeckError(f"{where}: ngspice printed trial {label} where the deck has {k}")
    return [values for _, values, _ in blocks]


# The flop

@dataclass(frozen=True)
class State:
    """Input levels, the clock level and the stored level that a race starts from, and how
    the stored level was reached: captured is the data word whose clock edge stored it (by
    default the word of capture(True) for a 1, and the clear itself for a 0), and pulsed
    puts a clock pulse in while the clear is asserted, as a clock that runs during reset
    leaves it."""
    word: tuple[tuple[str, bool], ...]
    clock: bool
    stored: bool
    captured: tuple[tuple[str, bool], ...] | None = None
    pulsed: bool = False


@dataclass(frozen=True)
class Flop:
    cell: Cell
    output: str
    data: tuple[str, ...]
    clear: tuple[tuple[str, bool], ...]
    released: tuple[tuple[str, bool], ...]

    @property
    def clock(self) -> str:
        return self.cell.clock

    def next_state(self, word, stored=False) -> bool:
        return evaluate(self.cell.next_state, dict(word) | {STATE: stored})

    def words(self):
        """Every level of the data pins with the clear released, in a fixed order."""
        for levels in itertools.product((False, True), repeat=len(self.data)):
            yield tuple(zip(self.data, levels)) + self.released

    def capture(self, level: bool):
        """The data word that stores level, closest to all data low."""
        low = next(word for word in self.words() if not any(dict(word)[pin] for pin in self.data))
        if self.next_state(low) == level:
            return low
        for pin in self.data:
            word = tuple((name, name == pin if name in self.data else value) for name, value in low)
            if self.next_state(word) == level:
                return word
        return next(word for word in self.words() if self.next_state(word) == level)


def read_flop(cell: Cell) -> Flop:
    where = f"cell {cell.name}"
    if cell.kind != "flop":
        raise FlopError(f"{where} is not a flop")
    if cell.preset:
        raise FlopError(f"{where}: a flop with a preset has no Liberty yet")
    if not cell.clear:
        raise FlopError(f"{where}: a flop needs a clear, from which every trial starts")
    if len(cell.outputs) != 1 or cell.functions.get(cell.outputs[0]) != STATE:
        raise FlopError(f"{where}: the characteriser takes one output whose function is {STATE}")
    pins = sorted(expression_names(cell.clear))
    if len(pins) != 1:
        raise FlopError(f"{where}: clear {cell.clear!r} must be one pin, since every trial releases it alone")
    shared = expression_names(cell.next_state) & set(pins)
    if shared:
        raise FlopError(f"{where}: clear {cell.clear!r} uses {', '.join(sorted(shared))}, which next_state "
                        "uses too, so its races could not be run")
    data = tuple(pin for pin in cell.inputs if pin != cell.clock and pin not in pins)
    found = {}
    for levels in itertools.product((False, True), repeat=len(pins)):
        found.setdefault(evaluate(cell.clear, dict(zip(pins, levels))), tuple(zip(pins, levels)))
    if len(found) != 2:
        raise FlopError(f"{where}: clear {cell.clear!r} is never both asserted and released")
    flop = Flop(cell, cell.outputs[0], data, found[True], found[False])
    if not any(flop.next_state(word) for word in flop.words()) or all(flop.next_state(word) for word in flop.words()):
        raise FlopError(f"{where}: next_state {cell.next_state!r} never stores both levels")
    return flop


def reach(flop: Flop, state: State, settle: float, quick: float):
    """(levels at the operating point, moves, time when the state stands). Every trial
    starts with the clear asserted and the clock low or at the state's level.

    Releasing the clear moves no node while it stores 0, so it gets a quarter of the
    settling time. After a capture the data moves while the clock falls, since the master
    takes the new data only once the clock is low. The race's check of the output at its
    start fails loudly where this leaves the state short."""
    word = dict(state.word)
    clear = dict(flop.clear)
    asserted = all(word.get(pin) == level for pin, level in flop.clear)
    if state.stored and asserted:
        raise FlopError(f"cell {flop.cell.name}: the clear holds the state at 0, not 1")
    captured = state.captured
    if captured is None and state.stored:
        captured = flop.capture(True)
    if captured is not None and flop.next_state(captured) != state.stored:
        raise FlopError(f"cell {flop.cell.name}: word {_side(captured)} does not store {int(state.stored)}")
    if state.pulsed and not asserted:
        raise FlopError(f"cell {flop.cell.name}: a clock pulse in the clear needs a state that holds the clear")
    moves = []
    time = ramp(quick) / 2 + STEP
    start = (dict(captured) if captured is not None else word) | clear | {flop.clock: False}

    # the clock runs during reset
    if state.pulsed:
        moves += [Move(flop.clock, True, time, quick), Move(flop.clock, False, time + settle, quick)]
        time += 2 * settle

    if captured is not None:
        moves += [Move(pin, level, time, quick) for pin, level in flop.released]
        time += settle / 4
        moves.append(Move(flop.clock, True, time, quick))
        time += settle
        now = start | dict(flop.released)
        changed = [Move(pin, level, time, quick) for pin, level in word.items() if now.get(pin) != level]
        if not state.clock:
            changed.append(Move(flop.clock, False, time, quick))
        moves += changed
        if changed:
            time += settle
    else:
        if state.clock:
            if state.pulsed:
                raise FlopError(f"cell {flop.cell.name}: a clock pulse in the clear ends with the clock low")
            start[flop.clock] = True
        changed = [Move(pin, level, time, quick) for pin, level in word.items() if start.get(pin) != level]
        moves += changed
        if changed:
            time += settle / 4 if all(move.pin in clear for move in changed) else settle
    return tuple(start.items()), moves, time


# Races

@dataclass(frozen=True)
class Race:
    """Two edges whose order decides what the flop stores, and what it must store when the
    first comes ample time before the second."""
    kind: str
    pin: str
    related: str
    edge: str
    side: str
    state: State
    first: tuple[str, bool]
    second: tuple[str, bool]
    stored: bool
    timed: int | None
    constrained_first: bool

    @property
    def name(self) -> str:
        return f"{self.kind} of {self.pin} {self.edge} ({self.side})"

    @property
    def group(self) -> tuple:
        return (self.pin, self.related, self.kind, self.edge)


def _side(word, skip=()):
    return "_".join(f"{pin}{int(level)}" for pin, level in word if pin not in skip) or "none"


def select_pins(flop: Flop) -> set[str]:
    """Data pins whose edges can store either level, as a mux's select pin does."""
    found = set()
    for pin in flop.data:
        stakes = set()
        for word in flop.words():
            raised = tuple((name, True if name == pin else level) for name, level in word)
            if not dict(word)[pin] and flop.next_state(word) != flop.next_state(raised):
                stakes.add(flop.next_state(raised))
        if len(stakes) == 2:
            found.add(pin)
    return found


def nearest(flop: Flop, word, level: bool, fixed: dict):
    """The data word with the fixed levels that stores level and differs from word in the
    fewest pins, the first in order among equals."""
    levels = dict(word)
    candidates = [candidate for candidate in flop.words() if flop.next_state(candidate) == level
                  and all(dict(candidate)[pin] == value for pin, value in fixed.items())]
    if not candidates:
        raise FlopError(f"cell {flop.cell.name}: no word with {_side(tuple(fixed.items()))} stores {int(level)}")
    return min(candidates, key=lambda candidate: sum(dict(candidate)[pin] != levels[pin] for pin in flop.data))


def races(flop: Flop) -> list[Race]:
    """Every race the Liberty states: one for each word of the other data pins under which
    a race decides what is stored. A select pin's races run again after the level before
    them was shifted in with the select pin at its other level, and recovery and removal
    after a clock pulse in the clear."""
    clock, found = flop.clock, []
    clear_pin, released = flop.released[0] if len(flop.released) == 1 else (None, None)
    select = select_pins(flop)

    # setup and hold of each data pin under every side word where it decides
    for pin in flop.data:
        for kind, rising in itertools.product(("setup", "hold"), (True, False)):
            for word in flop.words():
                if dict(word)[pin] != (not rising):
                    continue
                after = tuple((name, rising if name == pin else level) for name, level in word)
                if flop.next_state(word) == flop.next_state(after):
                    continue
                stored = flop.next_state(after if kind == "setup" else word)
                state = State(word, False, not stored)
                edges = ((pin, rising), (clock, True)) if kind == "setup" else ((clock, True), (pin, rising))
                side = _side(word, (pin,))
                race = Race(kind, pin, clock, "rise" if rising else "fall", side, state, *edges, stored,
                            1 if kind == "setup" else 0, kind == "setup")
                found.append(race)

                # The level before a select pin's race may have been shifted in with the
                # pin at its other level, which leaves other charge on the mux's stacks.
                if pin in select:
                    other = not dict(flop.capture(True))[pin]
                    captured = nearest(flop, word, not stored, {pin: other})
                    found.append(replace(race, side=f"{side} after {pin}{int(other)}",
                                         state=replace(state, captured=captured)))

    # recovery and removal of the clear, and its own pulse at each clock level
    if clear_pin is not None:
        word = flop.capture(True)
        held = tuple((name, level if name != clear_pin else not released) for name, level in word)
        edge = "rise" if released else "fall"
        for pulsed in (False, True):
            side = f"capture 1 after {clock} in the clear" if pulsed else "capture 1"
            state = State(held, False, False, pulsed=pulsed)
            found.append(Race("recovery", clear_pin, clock, edge, side, state, (clear_pin, released), (clock, True),
                              True, 1, True))
            found.append(Race("removal", clear_pin, clock, edge, side, state, (clock, True), (clear_pin, released),
                              False, None, False))
        for level in (False, True):
            found.append(Race("pulse", clear_pin, clear_pin, "fall" if released else "rise", f"{clock}{int(level)}",
                              State(word, level, True), (clear_pin, not released), (clear_pin, released),
                              False, 0, True))

    # clock pulses, high and low, storing either level
    for high, stored in itertools.product((True, False), (True, False)):
        word = flop.capture(stored)
        state = State(word, not high, not stored)
        found.append(Race("pulse", clock, clock, "rise" if high else "fall", f"stores {int(stored)}", state,
                          (clock, high), (clock, not high), stored, 0 if high else 1, True))
    return found


# Probes

@dataclass(frozen=True)
class Outcome:
    correct: bool
    delay: float | None
    excursion: float


def race_slews(race: Race, slews, i: int, j: int) -> tuple[float, float]:
    """Slews of the first and second edge: the constrained pin's at index i, the related
    pin's at index j, and a pulse's both at i."""
    if race.kind == "pulse":
        return slews[i], slews[i]
    return (slews[i], slews[j]) if race.constrained_first else (slews[j], slews[i])


def ample(race: Race, slews, i: int, j: int, settle: float) -> float:
    first, second = race_slews(race, slews, i, j)
    return (ramp(first) + ramp(second)) / 2 + 2 * settle


def race_trial(flop: Flop, corner: Corner, race: Race, slews, i: int, j: int, gap: float,
               late: float, settle: float, load: float, options: str = PROBE) -> tuple[Trial, float]:
    """The trial of a race with its second edge gap after the first, judged for late after
    the last edge, and the time of the edge that Q's delay is taken from."""
    start, moves, ready = reach(flop, race.state, settle, slews[0])
    first, second = race_slews(race, slews, i, j)
    at = ready + max(ramp(first) / 2, ramp(second) / 2 - gap)
    moves += [Move(*race.first, at, first), Move(*race.second, at + gap, second)]
    last = max(at + ramp(first) / 2, at + gap + ramp(second) / 2)
    stop = last + late
    settles = race.stored if race.timed is not None else None
    window = Window("w", ready, stop - STEP, settles=settles)
    trial = Trial(corner, start, tuple(moves), stop, load, (window,), PROBE_STEP, options)
    return trial, (at, at + gap)[race.timed] if race.timed is not None else at


def judged_for(reference: float | None, settle: float) -> float:
    """How long after its last edge a probe runs: LATE reference delays and at least the
    settling time where Q switches, and twice the settling time where it stands."""
    if reference is None:
        return 2 * settle
    return max(LATE * reference, settle)


def outcome(values: dict, race: Race, vdd: float, trigger: float, where: str) -> Outcome:
    """How Q behaved in a probe: whether it ended right, crossing mid-rail once if it
    switches and never if it stands, its delay, and how far Q moved from the rail it must
    stay on, or came back from the rail it reached."""
    initial, final = values.get("w_initial"), values.get("w_final")
    if initial is None or final is None:
        raise DeckError(f"{where}: the output was not measured")
    switching = race.timed is not None
    was = race.stored != switching
    if abs(initial - vdd * was) > SETTLED_SHARE * vdd:
        raise FlopError(f"{where}: the output is at {initial:.3f} V when the race starts, "
                        f"so the state {int(was)} was not reached")
    right = abs(final - vdd * race.stored) <= SETTLED_SHARE * vdd
    first, last = values.get("w_first"), values.get("w_last")
    if switching:
        once = first is not None and last is not None and abs(last - first) < 1e-15
        back = values.get("w_back")
        if back is None:
            raise DeckError(f"{where}: the output's return after its crossing was not measured")
        runt = (vdd - back if race.stored else back) / vdd
        return Outcome(right and once, last - trigger if once else None, runt)
    top, bottom = values.get("w_top"), values.get("w_bottom")
    if top is None or bottom is None:
        raise DeckError(f"{where}: the output's extremes were not measured")
    excursion = (vdd - bottom if race.stored else top) / vdd
    return Outcome(right and first is None, None, excursion)


def holds(result: Outcome, reference: float | None) -> bool:
    """Whether a race holds: Q right, not moved or come back by more than GLITCH, and where
    it switches, not pushed out by more than PUSH_OUT."""
    if not result.correct or not standing(result.excursion):
        return False
    return result.delay is None or working(result.delay, reference)


def push_out(result: Outcome, reference: float | None, whole: float) -> float:
    """How far a probe is past the criterion, as the figure that the root finder closes on:
    the push-out over PUSH_OUT, or the runt or excursion over GLITCH where that is worse,
    and at most zero exactly where holds() is true. A probe at which Q is wrong counts as
    pushed out over the whole window after its trigger (whole) and moved by the whole
    swing, which no probe with Q right exceeds. A figure that is not a number is passed on
    as nan, for the search to refuse."""
    measured = [whole, result.excursion] + ([result.delay] if result.correct and result.delay is not None else [])
    if not all(math.isfinite(value) for value in measured):
        return math.nan
    moved = min(result.excursion, 1.0) - GLITCH
    if reference is None:
        value = moved if result.correct else 1.0 - GLITCH
    elif not result.correct:
        value = max(whole / reference - 1 - PUSH_OUT, 1.0 - GLITCH)
    else:
        value = max(result.delay / reference - 1 - PUSH_OUT, moved)
    if holds(result, reference):
        return min(value, 0.0)
    return max(value, 1e-9)


# Tables of a race

@dataclass
class Found:
    """A constraint at one point: the bracket of the least value at which the race holds,
    the bracket of the least at which Q is still right where that edge was searched, the
    reference delay, and the greatest margin at which a probe saw the race fail."""
    constraint: Bracket
    failure: Bracket | None
    reference: float | None
    failing: float | None = None


def extrapolated(done: list[tuple[float, float]], slew: float) -> float | None:
    """The value at slew from the (slew, value) pairs before it on its axis."""
    if not done:
        return None
    if len(done) == 1:
        return done[0][1]
    (s0, v0), (s1, v1) = done[-2:]
    return v1 + (v1 - v0) / (s1 - s0) * (slew - s1)


def coarse(race: Race, reference: float) -> float:
    """Starting value of the first point of a table, from the delay with ample margin."""
    return {"setup": 0.5, "recovery": 0.5, "pulse": 1.0}.get(race.kind, 0.0) * reference


def grid_order(pulse: bool):
    """Points in the order they are searched, each with the points before it on its axis:
    down the first column along the constrained slew, then along each row."""
    if pulse:
        return [((i, 0), [(k, 0) for k in range(i)], 0) for i in range(len(CONSTRAINT_POINTS))]
    order = [((i, 0), [(k, 0) for k in range(i)], 0) for i in range(len(CONSTRAINT_POINTS))]
    order += [((i, j), [(i, k) for k in range(j)], 1)
              for i in range(len(CONSTRAINT_POINTS)) for j in range(1, len(CONSTRAINT_POINTS))]
    return order


def worst(tables: list[dict]) -> tuple[list[list[float]], list[list[float]]]:
    """The stated constraint and the greatest margin seen failing at every point of a group
    of races: the greatest of the races, so that the table holds for every race of the group."""
    points = sorted(tables[0])
    if any(sorted(table) != points for table in tables):
        raise FlopError("the races of a constraint were searched at different points")
    rows, columns = max(i for i, _ in points) + 1, max(j for _, j in points) + 1
    stated = [[max(table[i, j].constraint.high for table in tables) for j in range(columns)] for i in range(rows)]
    failing = [[None] * columns for _ in range(rows)]
    for i, j in points:
        # a checked race that held where it was probed saw no failure
        seen = [table[i, j].failing for table in tables if table[i, j].failing is not None]
        if not seen:
            raise FlopError(f"no race of the constraint was seen failing at point ({i}, {j})")
        failing[i][j] = max(seen)
    return stated, failing


def edge_of(tables: list[dict]) -> tuple[tuple[int, int], float, float] | None:
    """The point where the edge of failure was searched, and the greatest bracket of it
    over the races of a group, or None where it was not searched."""
    found = [(point, item.failure) for table in tables for point, item in table.items() if item.failure]
    if not found:
        return None
    points = {point for point, _ in found}
    if len(points) != 1 or len(found) != len(tables):
        raise FlopError("the edge of failure of a constraint was searched at different points")
    return points.pop(), max(failure.low for _, failure in found), max(failure.high for _, failure in found)


def centres(pulse: bool) -> list[tuple[int, int]]:
    """The cells of a table, each named by its lower corner."""
    count = len(CONSTRAINT_POINTS) - 1
    return [(i, 0) for i in range(count)] if pulse else [(i, j) for i in range(count) for j in range(count)]


def corners_of(cell: tuple[int, int], pulse: bool) -> list[tuple[int, int]]:
    i, j = cell
    return [(i, 0), (i + 1, 0)] if pulse else [(i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)]


def interpolated(stated: list[list[float]], cell: tuple[int, int], pulse: bool) -> float:
    """What linear interpolation reads at the centre of a cell: the mean of its corners."""
    points = corners_of(cell, pulse)
    return sum(stated[i][j] for i, j in points) / len(points)


def raise_corners(stated: list[list[float]], shortfalls: dict, pulse: bool) -> list[list[float]]:
    """The table with every point raised by the greatest shortfall of the cells it bounds."""
    raised = [list(row) for row in stated]
    for point in {point for cell in shortfalls for point in corners_of(cell, pulse)}:
        lift = max(shortfall for cell, shortfall in shortfalls.items() if point in corners_of(cell, pulse))
        if lift < 0:
            raise FlopError(f"a shortfall of {lift:g} would lower the table")
        raised[point[0]][point[1]] += lift
    return raised


# Rounds

@dataclass
class Context:
    flop: Flop
    netlist: Path
    pdk_root: str
    folder: Path
    workers: int
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    start: object = None
    cache: dict = field(default_factory=dict)
    servers: dict = field(default_factory=dict)
    batches: int = 0
    transients: int = 0
    counts: dict = field(default_factory=dict)
    # what each trial is for, and the ngspice time spent on each purpose, a batch's time
    # shared among its trials by their count of largest steps
    labels: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    def settle(self, corner: Corner) -> float:
        return SETTLE * stretch(corner)

    def run(self, slot: int, corner: Corner, trials: list[Trial]) -> list[dict]:
        """Results of the trials on the server of this worker and corner."""
        cell = self.flop.cell
        key = (slot, corner.name)
        if key not in self.servers:
            lines = circuit(cell, self.flop.output, corner, self.netlist, self.pdk_root)
            self.servers[key] = self.start(self.folder / corner.name / cell.name / f"server{slot}", lines,
                                           self.pdk_root)
        where = f"{cell.name} trials at {corner.name} (server {slot})"
        return read_trials(self.servers[key].send(commands(cell, corner, trials)), len(trials), where)

    def close(self):
        for server in self.servers.values():
            server.close()


def stretch(corner: Corner) -> int:
    return 2 if corner.process == "ss" else 1


def run_tasks(context: Context, tasks: dict) -> dict:
    """Drive generator tasks that yield lists of trials and are sent their results, until
    each returns. Each worker takes a batch of the trials that wait at one corner, runs it on
    that corner's server of its own, and hands the results on, so that a task goes on as
    soon as its own trials are done and no worker waits for the others. The result of a
    trial does not depend on what ran before it on a server, so the outcome does not depend
    on the order either."""
    cache, queues = context.cache, {}
    waiters, asked, missing = {}, {}, {}
    parked, done, errors, busy = set(), {}, [], [0]
    lock = threading.Condition()

    def advance(key, results):
        while True:
            try:
                trials = tasks[key].send(results)
            except StopIteration as stop:
                done[key] = stop.value
                return
            asked[key] = trials
            if not trials:
                parked.add(key)
                return
            wanted = [trial for trial in dict.fromkeys(trials) if trial not in cache]
            if not wanted:
                results = [cache[trial] for trial in trials]
                continue
            missing[key] = set(wanted)
            for trial in wanted:
                if trial not in waiters:
                    waiters[trial] = []
                    queues.setdefault(trial.corner, []).append(trial)
                    label = context.labels.setdefault(trial, key[0] if isinstance(key, tuple) else key)
                    purpose = (trial.corner.name, label)
                    context.counts[purpose] = context.counts.get(purpose, 0) + 1
                waiters[trial].append(key)
            return

    def settle_parked():
        progress = True
        while progress and parked:
            progress = False
            for key in list(parked):
                parked.discard(key)
                before = len(done), len(missing)
                advance(key, [])
                if key not in parked or (len(done), len(missing)) != before:
                    progress = True

    def finished():
        return errors or not (any(queues.values()) or busy[0] or missing or parked)

    def work(slot):
        while True:
            with lock:
                while not finished() and not any(queues.values()):
                    if not busy[0] and parked:
                        errors.append(FlopError("the searches wait on one another and none can go on"))
                        lock.notify_all()
                        break
                    lock.wait()
                if finished():
                    lock.notify_all()
                    return
                corner = max(queues, key=lambda name: len(queues[name]))
                queue = queues[corner]
                count = max(1, -(-len(queue) // context.workers))
                batch, queues[corner] = queue[:count], queue[count:]
                busy[0] += 1
            started = time.monotonic()
            try:
                results = context.run(slot, corner, batch)
            except Exception as error:
                with lock:
                    errors.append(error)
                    busy[0] -= 1
                    lock.notify_all()
                return
            with lock:
                busy[0] -= 1
                context.batches += 1
                context.transients += len(batch)
                spent, steps = time.monotonic() - started, sum(trial.stop / trial.step for trial in batch)
                for trial in batch:
                    purpose = (corner.name, context.labels[trial])
                    context.seconds[purpose] = context.seconds.get(purpose, 0.0) + spent * trial.stop / trial.step / steps
                cache.update(zip(batch, results))
                try:
                    ready = []
                    for trial in batch:
                        for key in waiters.pop(trial):
                            missing[key].discard(trial)
                            if not missing[key]:
                                ready.append(key)
                    for key in ready:
                        del missing[key]
                        advance(key, [cache[trial] for trial in asked[key]])
                    settle_parked()
                except Exception as error:
                    errors.append(error)
                lock.notify_all()

    with lock:
        try:
            for key in tasks:
                advance(key, None)
            settle_parked()
        except Exception as error:
            errors.append(error)
    threads = [threading.Thread(target=work, args=(slot,)) for slot in range(context.workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    if len(done) != len(tasks):
        raise FlopError(f"{len(tasks) - len(done)} searches did not end")
    return done


def _near(seen: dict, value: float):
    return next((known for known in seen if abs(known - value) < 1e-18), None)


@dataclass(frozen=True)
class Probe:
    """A probe's outcome, and the span from its trigger to the end of its window."""
    outcome: Outcome
    whole: float


class Probing:
    """The trials of one race at one corner and one pair of slews, with the probes of each
    set of options kept by margin so that no margin is simulated twice."""

    def __init__(self, context: Context, corner: Corner, race: Race, slews, i: int, j: int, where: str):
        self.context, self.corner, self.race, self.slews, self.i, self.j = context, corner, race, slews, i, j
        self.where = where
        self.settle, self.load = context.settle(corner), context.loads[0]
        self.tables = {PROBE: {}, FINE: {}}
        self.purpose = "constraint"

    def references(self, options=(PROBE, FINE)):
        """Delays with ample margin with each set of options."""
        race, slews = self.race, self.slews
        first = self.i if race.kind == "pulse" else 0
        gap = ample(race, slews, first, self.j, self.settle)
        trial, trigger = race_trial(self.context.flop, self.corner, race, slews, first, self.j, gap,
                                    2 * self.settle, self.settle, self.load)
        trials = [replace(trial, options=chosen) for chosen in options]
        for chosen in trials:
            self.context.labels.setdefault(chosen, "reference")
        results = yield trials
        delays = []
        for measured in results:
            base = outcome(measured, race, self.corner.vdd, trigger, self.where)
            if not base.correct:
                raise FlopError(f"{self.where}: the output is wrong even {gap * 1e12:.0f} ps apart")
            delays.append(base.delay)
        return delays

    def run(self, values, options, delay):
        table = self.tables[options]
        fresh = [value for value in values if _near(table, value) is None]
        if fresh:
            late = judged_for(delay, self.settle)
            probes = [race_trial(self.context.flop, self.corner, self.race, self.slews, self.i, self.j, value, late,
                                 self.settle, self.load, options) for value in fresh]
            for probe, _ in probes:
                self.context.labels.setdefault(probe, self.purpose)
            results = yield [probe for probe, _ in probes]
            for value, (probe, moment), measured in zip(fresh, probes, results):
                found = outcome(measured, self.race, self.corner.vdd, moment, f"{self.where}, {value * 1e12:.1f} ps")
                table[value] = Probe(found, probe.stop - moment)
        return [table[_near(table, value)] for value in values]

    def judge(self, search, test, options, delay):
        """Drive a search generator, sending it test() of each probe."""
        values = next(search)
        while True:
            found = yield from self.run(values, options, delay)
            try:
                values = search.send(tuple(test(item) for item in found))
            except StopIteration as stop:
                return stop.value

    def least(self, guess, width, options, delay, where):
        """The bracket of the least margin at which the race holds, by the root finder on
        the push-out."""
        return (yield from self.judge(closing(guess, width, RESOLUTION, DOUBLINGS, where),
                                      lambda item: push_out(item.outcome, delay, item.whole), options, delay))

    def seen(self, delays):
        """(value, Probe, reference) of every probe so far."""
        return [(value, item, delays[options]) for options, table in self.tables.items()
                for value, item in table.items()]


def point_task(context: Context, corner: Corner, race: Race, i: int, j: int, start, edge=False,
               checked: float | None = None):
    """Search one grid point: the constraint with the probes' options and its upper end
    again with the tables' options, and with edge the edge of failure as well. With checked,
    the value that the searched race of the group found here, the race is probed there with
    the tables' options and searched upward only where it fails; where it holds, its
    constraint has no lower end."""
    cell = context.flop.cell
    slews = [context.slews[k] for k in CONSTRAINT_POINTS]
    scale = context.settle(corner)
    at = f"slew {slews[i] * 1e9:g} ns" if race.kind == "pulse" else \
        f"{race.pin} slew {slews[i] * 1e9:g} ns, {race.related} slew {slews[j] * 1e9:g} ns"
    where = f"{cell.name} {race.name} at {corner.name}, point ({i}, {j}): {at}"
    probing = Probing(context, corner, race, slews, i, j, where)
    if checked is None or edge:
        reference, exact_reference = yield from probing.references()
    else:
        exact_reference, = yield from probing.references((FINE,))
        reference = exact_reference
    delays = {PROBE: reference, FINE: exact_reference}
    if reference is not None:
        scale = reference

    # least value at which the race holds
    if checked is None:
        guess, width = start.guess, start.width
        if guess is None:
            guess, width = coarse(race, scale), 0.2 * scale
        elif start.reference is not None and reference is not None:
            guess *= reference / start.reference
        if width is None:
            width = 0.1 * scale
        constraint = yield from probing.least(guess, width, PROBE, reference, where)
        probing.purpose = "re-check"
    else:
        constraint = Bracket(-math.inf, checked, 0)
        probing.purpose = "check"

    # the upper end with the tables' options, and upward from there where it fails
    top, = yield from probing.run([constraint.high], FINE, exact_reference)
    if not holds(top.outcome, exact_reference):
        found = yield from probing.least(constraint.high + RESOLUTION / 2, RESOLUTION / 2, FINE, exact_reference,
                                         where + ", tables' options")
        constraint = Bracket(found.low, found.high, constraint.probes + found.probes)

    # least value at which Q is still right, above every probe that saw it wrong
    def wrong_and_right():
        probes = probing.seen(delays)
        wrong = {value for value, item, _ in probes if not item.outcome.correct}
        right = {value for value, item, _ in probes if item.outcome.correct}
        return max(wrong, default=None), sorted(right - wrong)

    def monotonic(value):
        if value is not None and value >= constraint.high:
            raise FlopError(f"{where}: Q is wrong at {value * 1e12:.1f} ps and the race holds at "
                            f"{constraint.high * 1e12:.1f} ps, so the outcome is not monotonic in the margin")

    low, right = wrong_and_right()
    monotonic(low)
    failure = None
    if edge:
        probing.purpose = "edge"
        high = min(value for value in right if low is None or value > low)
        if low is not None:
            guess, width = (low + high) / 2, (high - low) / 2
        else:
            width = 0.1 * scale
            guess = high - width
        failure = yield from probing.judge(
            searching(guess, width, EDGE_RESOLUTION, DOUBLINGS, STEPS, where + ", failure edge"),
            lambda item: item.outcome.correct, PROBE, reference)
        low, right = wrong_and_right()
        monotonic(failure.low)
        monotonic(low)
        if low is not None and low > failure.low:
            failure = Bracket(low, min(value for value in right if value > low), failure.probes)
    failing = max((value for value, item, delay in probing.seen(delays) if not holds(item.outcome, delay)),
                  default=None)
    return Found(constraint, failure, reference, failing)


def centre_task(context: Context, corner: Corner, group: list[Race], tables: dict):
    """Once every race of a group has its grid, the least working value at the centre of
    every cell of the group's table, with the tables' options, as the shortfall of linear
    interpolation there: {cell: shortfall}, zero where the interpolated value holds.

    The search at a centre starts at the interpolated value and goes upward only where
    that fails, since a least working value below interpolation leaves the table as it is.
    Raising a cell's corners raises its neighbours' centres too, so every centre whose
    value moved is probed again at its new value, a fixed number of rounds."""
    pulse = group[0].kind == "pulse"
    count = len(CONSTRAINT_POINTS) ** (1 if pulse else 2)
    while any(len(tables[race]) < count for race in group):
        yield []
    stated, _ = worst([tables[race] for race in group])
    grid = [context.slews[k] for k in CONSTRAINT_POINTS]
    shortfalls = {cell: 0.0 for cell in centres(pulse)}
    checked = {}
    for rounds in range(CENTRE_ROUNDS + 1):
        raised = raise_corners(stated, shortfalls, pulse)
        moved = [cell for cell in centres(pulse) if cell not in checked
                 or abs(interpolated(raised, cell, pulse) - checked[cell]) > 1e-18]
        if not moved:
            return shortfalls
        if rounds == CENTRE_ROUNDS:
            break
        for cell in moved:
            i, j = cell
            constrained, related = (grid[i] + grid[i + 1]) / 2, (grid[j] + grid[j + 1]) / 2
            slews = [context.slews[0], constrained, constrained if pulse else related]
            value = interpolated(raised, cell, pulse)
            least = value
            for race in group:
                at = f"slew {constrained * 1e9:g} ns" if pulse else \
                    f"{race.pin} slew {constrained * 1e9:g} ns, {race.related} slew {related * 1e9:g} ns"
                where = f"{context.flop.cell.name} {race.name} at {corner.name}, centre of cell ({i}, {j}): {at}"
                probing = Probing(context, corner, race, slews, 1, 1 if pulse else 2, where)
                probing.purpose = "centre"
                exact_reference, = yield from probing.references((FINE,))
                top, = yield from probing.run([value], FINE, exact_reference)
                if not holds(top.outcome, exact_reference):
                    found = yield from probing.least(value + RESOLUTION / 2, RESOLUTION / 2, FINE, exact_reference,
                                                     where)
                    least = max(least, found.high)
            checked[cell] = least
            if least > value:
                shortfalls[cell] = least - interpolated(stated, cell, pulse)
    raise FlopError(f"{context.flop.cell.name} {group[0].name} at {corner.name}: the centres still moved after "
                    f"{CENTRE_ROUNDS} rounds of raising")


def leaders(found: list[Race]) -> dict:
    """For each race, the race whose table guides its search, or None: the first race of the
    same kind that stores the same level, and of the same edge of the same pin where it is a
    pulse or a clear."""
    first, guide = {}, {}
    for race in found:
        key = (race.kind, race.stored) if race.kind in ("setup", "hold") else (race.kind, race.edge, race.pin)
        guide[race] = first.get(key)
        first.setdefault(key, race)
    return guide


@dataclass(frozen=True)
class Start:
    """Where a point's search begins: around guess +- width. A guess taken at another
    corner is scaled by the ratio of the delays with ample margin there and here, given as
    reference. guess is None where there is nothing to go by, and the search then starts
    from a coarse value; width is None where it is a share of the reference delay."""
    guess: float | None = None
    width: float | None = None
    reference: float | None = None


def guesses(point, before, axis, table: dict, guide: dict | None, slews, across=False) -> Start:
    """A point takes the value before it on its axis and adds the step that the guiding table
    makes between the same two points, where the guide is a race of the same kind at this
    corner or, with across, the same race at another corner. A race that has no guide takes
    the step of the row before it, and its first row and column are extrapolated along their
    own axis."""
    i, j = point
    last = before[-1] if before else None
    if guide is not None:
        found = guide[point]
        scaled = across and found.reference is not None
        if last is None:
            return Start(found.constraint.high, 4 * RESOLUTION, found.reference if scaled else None)
        step = found.constraint.high - guide[last].constraint.high
        # another corner's step is often a fifth to a half off here
        width = max(2 * RESOLUTION, abs(step) / 4) if across else 2 * RESOLUTION
        return Start(table[last].constraint.high + step, width)
    if last is None:
        return Start()
    if axis == 1 and i > 0:
        step = table[i - 1, j].constraint.high - table[i - 1, j - 1].constraint.high
        return Start(table[last].constraint.high + step, 2 * RESOLUTION)

    # Along the first row and column a guess is often 50 to 200 ps off, so its bracket is
    # a quarter of the step it extrapolates, or a share of the reference where there is
    # only one point before it.
    value = extrapolated([(slews[k[axis]], table[k].constraint.high) for k in before], slews[point[axis]])
    if len(before) == 1:
        return Start(value, None)
    return Start(value, max(2 * RESOLUTION, abs(value - table[last].constraint.high) / 4))


def _needs(point, before, axis, guided: bool):
    i, j = point
    if guided:
        return []
    if axis == 1 and i > 0:
        return [(i - 1, j), (i - 1, j - 1)]
    return []


def race_task(context: Context, corner: Corner, race: Race, points, table: dict, guide: dict | None,
              across=False, edge=False, searched: dict | None = None):
    """Search the points in order, each once the points it is guessed from are found, and
    with edge the edge of failure at EDGE_POINT too. With searched, the table of the race
    that the group searches, each point is checked at that race's value instead."""
    slews = [context.slews[k] for k in CONSTRAINT_POINTS]
    for point, before, axis in points:
        if searched is not None:
            while point not in searched:
                yield []
            table[point] = yield from point_task(context, corner, race, *point, Start(), edge and point == EDGE_POINT,
                                                 searched[point].constraint.high)
            continue
        waits = list(before) + _needs(point, before, axis, guide is not None)
        while any(other not in table for other in waits) or \
                guide is not None and any(other not in guide for other in [point, *before[-1:]]):
            yield []
        found = yield from point_task(context, corner, race, *point,
                                      guesses(point, before, axis, table, guide, slews, across),
                                      edge and point == EDGE_POINT)
        table[point] = found
    return table


# Which races a table searches

SEARCH, CHECK, SKIP = "search", "check", "skip"
# A race is left out of its table where a run of every race saw it this far below the
# table's worst value at every grid point of every corner.
SKIP_MARGIN = 2 * RESOLUTION
ROLE_LINE = re.compile(r"^(search|check|skip)\s+(.+?\))(?:\s+(.*))?$")
SKIP_NOTE = re.compile(r"^(\d+\.\d) ps below at \S+ \(\d, \d\)$")


def by_group(found: list[Race]) -> dict:
    """The races of each table, in their order."""
    groups = {}
    for race in found:
        groups.setdefault(race.group, []).append(race)
    return groups


def plan_roles(found: list[Race], tables: dict) -> tuple[dict, dict]:
    """The role of each race from a run of every race, tables being {corner name: {race:
    {point: Found}}}. In each group the race that is the worst at the most grid points is
    searched (the first in order among equals), a race that came within SKIP_MARGIN of the
    worst of the others anywhere is checked at the searched race's values, and any other is
    left out. Returns the roles and, for each race left out, (its least distance below the
    worst of the others, corner name, point)."""
    groups = by_group(found)
    roles, notes = {}, {}
    for members in groups.values():
        wins = dict.fromkeys(members, 0)
        nearest_gap = {race: (math.inf, None, None) for race in members}
        for corner, by_race in tables.items():
            missing = [race.name for race in members if race not in by_race]
            if missing:
                raise FlopError(f"the run at {corner} has no table of {missing[0]}")
            for point in sorted(by_race[members[0]]):
                values = {race: by_race[race][point].constraint.high for race in members}
                top = max(values.values())
                wins[next(race for race in members if values[race] == top)] += 1
                for race in members:
                    others = [values[other] for other in members if other != race]
                    gap = max(others) - values[race] if others else -math.inf
                    if gap < nearest_gap[race][0]:
                        nearest_gap[race] = (gap, corner, point)
        lead = max(members, key=lambda race: wins[race])
        for race in members:
            if race == lead:
                roles[race] = SEARCH
            elif nearest_gap[race][0] > SKIP_MARGIN:
                roles[race], notes[race] = SKIP, nearest_gap[race]
            else:
                roles[race] = CHECK
    return roles, notes


def fingerprint(netlist: Path, slews, loads) -> str:
    """What a race file was planned on: the extracted netlist, the slews and load of the
    tables, and the criteria and settings of the search."""
    settings = [CONSTRAINT_POINTS, [slews[k] for k in CONSTRAINT_POINTS], loads[0], PUSH_OUT, GLITCH, LATE,
                RESOLUTION, EDGE_RESOLUTION, SKIP_MARGIN, SETTLE, STEP, PROBE_STEP, FINE, PROBE]
    digest = hashlib.sha256(Path(netlist).read_bytes())
    digest.update(repr(settings).encode())
    return digest.hexdigest()[:16]


def roles_text(cell: str, found: list[Race], roles: dict, notes: dict, corners, planned_on: str) -> str:
    lines = [f"# Written by python3 -m snarl.liberty {cell} --every-race, which searched every constraint",
             "# race at these corners. Each table searches one race and checks the others at its values,",
             f"# except a race that stayed more than {SKIP_MARGIN * 1e12:.1f} ps below the worst of the others at every",
             "# grid point, which is left out with its least distance.",
             f"corners {' '.join(corners)}", f"fingerprint {planned_on}"]
    for race in found:
        line = f"{roles[race]:<7}{race.name}"
        if race in notes:
            gap, corner, (i, j) = notes[race]
            line += f"  {gap * 1e12:.1f} ps below at {corner} ({i}, {j})"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_roles(path: Path, found: list[Race], corners, planned_on: str) -> dict:
    """The role of every race from a file that roles_text wrote. The file must come from a
    run at every corner asked for, on the same netlist and search settings, give every race
    once with the distance of every race it leaves out, and search one race of each group."""
    by_name = {race.name: race for race in found}
    roles, covered, written_on = {}, None, None
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlopError(f"{path}: no such race file") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        if line.startswith("corners "):
            covered = set(line.split()[1:])
            continue
        if line.startswith("fingerprint "):
            written_on = line.split()[1]
            continue
        match = ROLE_LINE.match(line)
        if not match:
            raise FlopError(f"{where}: cannot read {line!r}")
        role, name, note = match.groups()
        if name not in by_name:
            raise FlopError(f"{where}: {name} is not a race of the cell; run --every-race again")
        if by_name[name] in roles:
            raise FlopError(f"{where}: {name} is given twice")
        if role == SKIP:
            distance = SKIP_NOTE.match(note or "")
            if not distance or float(distance.group(1)) * 1e-12 <= SKIP_MARGIN:
                raise FlopError(f"{where}: {name} is left out without a distance of more than "
                                f"{SKIP_MARGIN * 1e12:.1f} ps below the others")
        elif note:
            raise FlopError(f"{where}: cannot read {note!r} after {name}")
        roles[by_name[name]] = role
    if covered is None:
        raise FlopError(f"{path}: no corners line")
    missing = [corner for corner in corners if corner not in covered]
    if missing:
        raise FlopError(f"{path}: the run of every race did not cover {missing[0]}")
    if written_on != planned_on:
        raise FlopError(f"{path}: written for another netlist or search settings (fingerprint {written_on}, "
                        f"now {planned_on}); run --every-race again")
    for race in found:
        if race not in roles:
            raise FlopError(f"{path}: {race.name} has no role; run --every-race again")
    groups = by_group(found)
    for members in groups.values():
        searched = [race for race in members if roles[race] == SEARCH]
        if len(searched) != 1:
            raise FlopError(f"{path}: {members[0].kind} of {members[0].pin} {members[0].edge} searches "
                            f"{len(searched)} races, not one")
    return roles


# Long transients

class Sequence:
    """Input edges laid out one after another, each with a window that starts quiet."""

    def __init__(self, flop: Flop, corner: Corner, start: dict, quick: float, settle: float):
        self.flop, self.corner, self.quick, self.settle = flop, corner, quick, settle
        self.start, self.levels = dict(start), dict(start)
        self.moves, self.windows, self.expected = [], [], {}
        self.time = ramp(quick) / 2 + STEP
        self.middles = {}
        # every sequence starts with the clear asserted
        self.stored = False
        self.states = {}

    def set(self, levels: dict):
        """Quick edges to the given levels, and time to settle."""
        changed = [pin for pin, level in levels.items() if self.levels[pin] != level]
        for pin in changed:
            self.moves.append(Move(pin, levels[pin], self.time + ramp(self.quick) / 2, self.quick))
            self.levels[pin] = levels[pin]
        if changed:
            self.time += ramp(self.quick) + self.settle

    def edge(self, pin: str, level: bool, slew: float, name: str, length: float, stored: bool,
             energy=True, pins=()):
        """An edge of pin in a window of its own that runs on for length after the ramp."""
        begin = self.time
        middle = begin + STEP + ramp(slew) / 2
        self.moves.append(Move(pin, level, middle, slew))
        before = (dict(self.levels), self.stored)
        self.levels[pin], self.stored = level, stored
        end = middle + ramp(slew) / 2 + length
        self.windows.append(Window(name, begin, end, energy, pins))
        self.expected[name], self.middles[name] = stored, middle
        self.states[name] = (before, (dict(self.levels), stored))
        self.time = end + STEP

    def hold(self, name: str, length: float, stored: bool, nodes=()):
        self.windows.append(Window(name, self.time, self.time + length, nodes=tuple(nodes)))
        self.expected[name] = stored
        self.time += length + STEP

    def trial(self, load: float, step=STEP) -> Trial:
        return Trial(self.corner, tuple(self.start.items()), tuple(self.moves), self.time + STEP, load,
                     tuple(self.windows), step)


def _cleared(flop: Flop, word, clock=False) -> dict:
    return dict(word) | dict(flop.clear) | {flop.clock: clock}


def timing_sequence(flop: Flop, corner: Corner, slew: float, load: float, quick: float, settle: float,
                    lengthen: float, idle: bool) -> Sequence:
    """Clock edges that store 1 and 0, at slew into load, and the clear of a stored 1; with
    idle, clock edges that store what is held already, for the clock's own energy."""
    clock, ones, zeros = flop.clock, flop.capture(True), flop.capture(False)
    clear = dict(flop.clear)
    # Q comes within 2 % of its rail in under half the window of a combinational edge into
    # the same load, so a window here is half that; one that is still short is run again.
    switch = lengthen * stretch(corner) * window(load, 1) / 2 + settle
    sequence = Sequence(flop, corner, _cleared(flop, ones), quick, settle)
    sequence.set(dict(flop.released))
    sequence.edge(clock, True, slew, "rise", switch, True, pins=(clock,))
    sequence.edge(clock, False, slew, "low1", settle, True, pins=(clock,))
    if idle:
        sequence.edge(clock, True, slew, "idle1", settle, True, pins=(clock,))
        sequence.edge(clock, False, slew, "low2", settle, True, pins=(clock,))
    sequence.set(dict(zeros))
    sequence.edge(clock, True, slew, "fall", switch, False, pins=(clock,))
    sequence.edge(clock, False, slew, "low3", settle, False, pins=(clock,))
    if idle:
        sequence.edge(clock, True, slew, "idle0", settle, False, pins=(clock,))
        sequence.edge(clock, False, slew, "low4", settle, False, pins=(clock,))
    sequence.set(dict(ones))
    sequence.edge(clock, True, slew, "again", switch, True, pins=(clock,))
    sequence.edge(clock, False, slew, "low5", settle, True, pins=(clock,))
    for pin, level in clear.items():
        sequence.edge(pin, level, slew, "clear", switch, False, pins=(pin,))
    return sequence


def side_word(flop: Flop, pin: str):
    """The first data word with pin low under which pin decides what is stored."""
    for word in flop.words():
        levels = dict(word)
        if not levels[pin] and flop.next_state(word) != flop.next_state(tuple((levels | {pin: True}).items())):
            return word
    raise FlopError(f"cell {flop.cell.name}: {pin} never decides what is stored")


def input_sequence(flop: Flop, corner: Corner, slew: float, quick: float, settle: float) -> Sequence:
    """Edges of every data pin and of the clear that store nothing new, with the clock low
    and high."""
    clock, zeros = flop.clock, flop.capture(False)
    sequence = Sequence(flop, corner, _cleared(flop, zeros), quick, settle)
    sequence.set(dict(flop.released))
    for high in (False, True):
        if high:
            sequence.set(dict(zeros))
            sequence.edge(clock, True, quick, "clock", settle, False, energy=False)
        for pin in flop.data:
            sequence.set(dict(side_word(flop, pin)))
            sequence.edge(pin, True, slew, input_window(pin, True, high), settle, False, pins=(pin,))
            sequence.edge(pin, False, slew, input_window(pin, False, high), settle, False, pins=(pin,))
        for pin, level in flop.clear:
            sequence.edge(pin, level, slew, input_window(pin, level, high), settle, False, pins=(pin,))
            sequence.edge(pin, not level, slew, input_window(pin, not level, high), settle, False, pins=(pin,))
    return sequence


def inner_nodes(netlist: Path, name: str) -> list[str]:
    """Nets of the cell's netlist that are not its ports, which a state's operating point
    is started from."""
    lines = Path(netlist).read_text().splitlines()
    body, ports, found = False, [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body, ports = True, [word.lower() for word in words[2:]]
        elif words[0].lower().startswith(".ends"):
            body = False
        elif body:
            kind = words[0][0].lower()
            if kind in "xm":
                nets = words[1:5]
            elif kind in "cr":
                nets = words[1:3]
            else:
                raise FlopError(f"{netlist}: cell {name} holds {words[0]}, which is not a device, capacitor or resistor")
            for net in nets:
                if not net.replace("_", "").isalnum():
                    raise FlopError(f"{netlist}: net {net} of cell {name} cannot be named in ngspice")
                if net.lower() not in ports and net.lower() not in found:
                    found.append(net.lower())
    if not ports:
        raise FlopError(f"{netlist}: no .subckt {name}")
    return found


def leakage_sequences(flop: Flop, corner: Corner, quick: float, settle: float, nodes=()):
    """Walks through every input word and stored level, in Gray code so that one input
    moves at a time; each state is held for LEAKAGE_SETTLE and the voltage of every inner
    node is read at the end, to start the state's operating point from. Returns
    [(sequence, [(window name, levels of the inputs, stored)])]."""
    clear_pins = [pin for pin, _ in flop.clear]
    found = []
    for stored, clock in itertools.product((False, True), (False, True)):
        pins = list(flop.data) + ([] if stored else clear_pins)
        start = State(flop.capture(True) if stored else tuple(zip(pins, [False] * len(pins))), clock, stored)
        levels, moves, ready = reach(flop, start, settle, quick)
        sequence = Sequence(flop, corner, dict(levels), quick, settle)
        sequence.moves, sequence.time = list(moves), ready
        sequence.levels = dict(levels)
        for move in moves:
            sequence.levels[move.pin] = move.level
        states = []
        for k in range(2 ** len(pins)):
            gray = k ^ (k >> 1)
            word = {pin: bool(gray >> (len(pins) - 1 - n) & 1) for n, pin in enumerate(pins)}
            sequence.set(word)
            name = f"s{k}"
            held = stored and not all(sequence.levels[pin] == level for pin, level in flop.clear)
            sequence.hold(name, LEAKAGE_SETTLE * stretch(corner), held, nodes)
            states.append((name, dict(sequence.levels), held))
        found.append((sequence, states))
    return found


def leakage_deck(flop: Flop, corner: Corner, netlist, pdk_root: str, states, nodes) -> str:
    """One operating point of every state at once, each state a copy of the cell with its
    own sources, started from the node voltages that its walk reached. The power of a state
    is what every source delivers. states holds (levels, stored, {node: volts})."""
    cell, vdd = flop.cell, corner.vdd
    lines = [f"* {cell.name} leakage states, {corner.name}", "",
             f".lib {pdk_root}/ihp-sg13g2/{PDK_MODELS} mos_{corner.process}", f".temp {corner.temp:g}",
             f".include {netlist}", ""]
    ports = [("q_" if port == flop.output else _node(port)) for port in cell.ports]
    for k, (levels, stored, volts) in enumerate(states):
        lines += [f".subckt state{k}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"xdut {' '.join(ports)} {cell.name}"]
        lines += [f"v{_node(pin)} {_node(pin)} 0 {vdd if levels[pin] else 0:g}" for pin in cell.inputs]
        lines += [".ends", f"x{k} state{k}"]
        lines += [f".nodeset v(x{k}.xdut.{node})={volts[node]:.6g}" for node in nodes]
        lines.append(f".nodeset v(x{k}.q_)={vdd if stored else 0:g}")
    lines += ["", OPTIONS, ".control", "op"]
    for k, (levels, stored, _) in enumerate(states):
        drawn = "".join(f" + {vdd:g} * i(v.x{k}.v{_node(pin)})" for pin in cell.inputs if levels[pin])
        lines += [f"echo state {k}", f"let leak = {vdd:g} * i(v.x{k}.vvdd){drawn}", "print leak",
                  f"let held = v(x{k}.q_)", "print held"]
    lines += [f"echo {END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_states(text: str, states, vdd: float, where: str) -> list[float]:
    """Power of each state (watts). A state whose output is not at its level lost its
    stored value in the operating point, which stops the run."""
    blocks = _blocks(text, "state", where)
    if len(blocks) != len(states):
        raise DeckError(f"{where}: ngspice printed {len(blocks)} states, the deck has {len(states)}")
    powers = []
    for k, ((label, values, _), (levels, stored, _)) in enumerate(zip(blocks, states)):
        if label != str(k) or "leak" not in values or "held" not in values:
            raise DeckError(f"{where}: state {k} has no supply current or output")
        if abs(values["held"] - vdd * stored) > SETTLED_SHARE * vdd:
            raise FlopError(f"{where}: state {k} holds its output at {values['held']:.3f} V, "
                            f"so the operating point lost the stored {int(stored)}")
        powers.append(-values["leak"])
    return powers


# Reading the long transients

SWITCHING = ("rise", "fall", "again", "clear")


def measured(values: dict, name: str, where: str) -> float:
    if name not in values:
        raise DeckError(f"{where}: measure {name} did not resolve")
    return values[name]


def late_windows(sequence: Sequence, values: dict, vdd: float, where: str) -> list[str]:
    """Windows whose output has not settled, among those where it switches; an output at the
    wrong level anywhere stops the run."""
    late = []
    for window in sequence.windows:
        final = measured(values, f"{window.name}_final", where)
        target = vdd * sequence.expected[window.name]
        if window.name in SWITCHING and abs(final - target) > SETTLED_TIMING * vdd:
            if abs(final - target) <= vdd / 2:
                late.append(window.name)
                continue
        if abs(final - target) > SETTLED_SHARE * vdd:
            raise FlopError(f"{where}: the output ends window {window.name} at {final:.3f} V, "
                            f"where it should be {target:g} V")
    return late


def window_energy(values: dict, sequence: Sequence, name: str, vdd: float, load: float, where: str,
                  leakage: tuple[float, float] | None = None) -> float:
    """Energy (joules) from VDD over a window, less the leakage before and after its edge and
    the charge that went onto a load that rose. leakage gives the power (watts) of the
    states before and after the edge; without it the supply current at the window's two
    ends stands for it, which is right only where Q has settled by the end."""
    window = next(window for window in sequence.windows if window.name == name)
    middle = sequence.middles[name]
    charge = measured(values, f"{name}_charge", where)
    initial, final = (measured(values, f"{name}_{key}", where) for key in ("initial", "final"))
    if leakage is None:
        leakage = tuple(-vdd * measured(values, f"{name}_{key}", where) for key in ("begin", "end"))
    before, after = leakage
    idle = before * (middle - window.start) + after * (window.end - middle)
    return -vdd * charge - idle - vdd * load * max(final - initial, 0.0)


def state_leakage(sequence: Sequence, name: str, states, where: str) -> tuple[float, float]:
    """Leakage power of the states before and after the edge of a window, from states as
    [(levels, stored, watts)] of the operating points."""
    powers = {(tuple(sorted(levels.items())), stored): power for levels, stored, power in states}
    if name not in sequence.states:
        raise FlopError(f"{where}: window {name} has no edge")
    found = []
    for levels, stored in sequence.states[name]:
        key = (tuple(sorted(levels.items())), stored)
        if key not in powers:
            word = " ".join(f"{pin}={int(level)}" for pin, level in sorted(levels.items()))
            raise FlopError(f"{where}: no leakage state {word} storing {int(stored)} for window {name}")
        found.append(powers[key])
    return found[0], found[1]


def window_timing(values: dict, sequence: Sequence, name: str, where: str) -> tuple[float, float]:
    """Delay from the edge's middle to the output's last mid-rail crossing, and the output's
    20 to 80 % time."""
    last, lower, upper = (measured(values, f"{name}_{key}", where) for key in ("last", "lower", "upper"))
    return last - sequence.middles[name], abs(upper - lower)


def window_charge(values: dict, name: str, pin: str, where: str) -> float:
    return abs(measured(values, f"{name}_in_{_node(pin)}", where))


def held_current(values: dict, name: str, pin: str, where: str) -> float:
    return measured(values, f"{name}_held_{_node(pin)}", where)


def input_window(pin: str, rising: bool, high: bool) -> str:
    """Name of the window of an input edge that stores nothing, with the clock low or high."""
    return f"{_node(pin)}_{'r' if rising else 'f'}{int(high)}"


# Tasks

def timing_task(context: Context, corner: Corner, i: int, j: int):
    flop, slew, load = context.flop, context.slews[i], context.loads[j]
    where = f"{flop.cell.name} clock and clear arcs at {corner.name}, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF"
    lengthen = 1
    for attempt in range(RETRIES + 1):
        sequence = timing_sequence(flop, corner, slew, load, context.slews[0], context.settle(corner), lengthen, j == 0)
        values, = yield [sequence.trial(load, LONG_STEP)]
        late = late_windows(sequence, values, corner.vdd, where)
        if not late:
            return sequence, values
        if attempt == RETRIES:
            final = values[f"{late[0]}_final"]
            raise FlopError(f"{where}: the output ends window {late[0]} at {final:.3f} V, not settled")
        lengthen *= STRETCH


def plain_task(context: Context, sequence: Sequence, where: str, step=LONG_STEP):
    values, = yield [sequence.trial(context.loads[0], step)]
    late_windows(sequence, values, sequence.corner.vdd, where)
    return sequence, values


def characterise_flop(cell: Cell, corners, netlist: Path, pdk_root: str, folder: Path, workers: int,
                      slews, loads, run_deck, start=Server, roles: dict | None = None):
    """Every trial and search of the flop at every corner, as (flop, {corner name: results},
    context); the context counts the batches and transients. run_deck runs a batch deck in
    a folder and returns what ngspice printed. roles gives each race's role from its race
    file; without it every race is searched."""
    flop = read_flop(cell)
    context = Context(flop, netlist, pdk_root, folder, workers, tuple(slews), tuple(loads), start)
    nodes = inner_nodes(netlist, cell.name)
    found = races(flop)
    if roles is not None:
        found = [race for race in found if roles[race] != SKIP]
    checked = {race for race in found if roles is not None and roles[race] == CHECK}
    searched = {race.group: race for race in found if race not in checked}
    guide = leaders([race for race in found if race not in checked])
    tasks, tables, walks = {}, {}, {}
    groups = by_group(found)
    typical = next((corner for corner in corners if corner.process == "tt"), None)
    for corner in corners:
        quick, settle = slews[0], context.settle(corner)
        for i, j in itertools.product(range(len(slews)), range(len(loads))):
            tasks["timing", corner.name, i, j] = timing_task(context, corner, i, j)
        for i, slew in enumerate(slews):
            where = f"{cell.name} input edges at {corner.name}, slew {slew * 1e9:g} ns"
            tasks["inputs", corner.name, i] = plain_task(context, input_sequence(flop, corner, slew, quick, settle), where)
        walks[corner.name] = leakage_sequences(flop, corner, quick, settle, nodes)
        for k, (sequence, _) in enumerate(walks[corner.name]):
            where = f"{cell.name} leakage walk {k} at {corner.name}"
            tasks["leakage", corner.name, k] = plain_task(context, sequence, where, LEAKAGE_STEP)
        for race in found:
            tables[corner.name, race] = {}
        for race in found:
            order = grid_order(race.kind == "pulse")
            parts = [order[:len(CONSTRAINT_POINTS)]]
            parts += [[point for point in order[len(CONSTRAINT_POINTS):] if point[0][0] == i]
                      for i in range(len(CONSTRAINT_POINTS))]
            if race in checked:
                lead = tables[corner.name, searched[race.group]]
                for k, points in enumerate(part for part in parts if part):
                    tasks["race", corner.name, race, k] = race_task(context, corner, race, points,
                                                                    tables[corner.name, race], None,
                                                                    edge=corner == typical, searched=lead)
                continue
            # a race with no guide at its own corner follows itself at the first corner
            across = guide[race] is None and corner != corners[0]
            if across:
                leader = tables[corners[0].name, race]
            else:
                leader = tables[corner.name, guide[race]] if guide[race] else None
            for k, points in enumerate(part for part in parts if part):
                tasks["race", corner.name, race, k] = race_task(context, corner, race, points,
                                                                tables[corner.name, race], leader, across,
                                                                corner == typical)
        for key, members in groups.items():
            tasks["centre", corner.name, key] = centre_task(
                context, corner, members, {race: tables[corner.name, race] for race in members})
    try:
        done = run_tasks(context, tasks)
    finally:
        context.close()

    # operating point of every state, from where its walk left it
    results = {}
    for corner in corners:
        where = f"{cell.name} leakage at {corner.name}"
        states = []
        for k, (_, walk) in enumerate(walks[corner.name]):
            _, values = done["leakage", corner.name, k]
            for name, levels, stored in walk:
                volts = {node: measured(values, f"{name}_node{n}", where) for n, node in enumerate(nodes)}
                states.append((levels, stored, volts))
        run = folder / corner.name / cell.name / "leakage"
        write_run(run, leakage_deck(flop, corner, netlist, pdk_root, states, nodes), pdk_root)
        powers = read_states(run_deck(run), states, corner.vdd, where)
        results[corner.name] = {
            "timing": {(i, j): done["timing", corner.name, i, j]
                       for i, j in itertools.product(range(len(slews)), range(len(loads)))},
            "inputs": [done["inputs", corner.name, i] for i in range(len(slews))],
            "leakage": [(levels, stored, power) for (levels, stored, _), power in zip(states, powers)],
            "races": {race: tables[corner.name, race] for race in found},
            "centres": {key: done["centre", corner.name, key] for key in groups},
        }
    return flop, results, context
