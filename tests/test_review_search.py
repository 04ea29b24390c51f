"""Review cases against the root finder, the push-out and the centre searches."""

import math
import re
from pathlib import Path

from snarl.liberty import flop as fl
from snarl.liberty.deck import Corner
from snarl.liberty.search import Bracket, Unbracketed, least, least_figure
from snarl.liberty.writer import _constraint
from snarl.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
PS = 1e-12
SLEWS = (0.0186e-9, 0.1e-9, 0.3294e-9, 0.6e-9, 1.263e-9)


def flop():
    return fl.read_flop(read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells"))


def setup_race():
    return next(item for item in fl.races(flop()) if item.name == "setup of D rise (SI0_SE0_RN1)")


def context(slews=SLEWS):
    return fl.Context(flop(), Path("cell.spice"), "/pdk", Path("."), 1, slews, (1e-15,) * 5)


def drive(task, behaviour):
    """Run a task against a made-up cell: behaviour(gap, options, first slew, second slew)
    gives (Q right, delay from the second edge)."""
    trials = next(task)
    try:
        while True:
            results = []
            for trial in trials:
                first, second = trial.moves[-2:]
                right, delay = behaviour(second.time - first.time, trial.options, first.slew, second.slew)
                cross = second.time + delay
                results.append({"w_initial": 0.0, "w_final": 1.2 if right else 0.0, "w_first": cross,
                                "w_last": cross, "w_top": 1.2, "w_bottom": 0.0, "w_back": 1.2})
            trials = task.send(results)
    except StopIteration as stop:
        return stop.value


def grid(values):
    return {(i, j): fl.Found(Bracket((value - 1.6) * PS, value * PS, 5), None, 200 * PS, (value - 1.6) * PS)
            for i, row in enumerate(values) for j, value in enumerate(row)}


# Widening

def test_widening_reaches_as_far_as_doubling_on_a_convex_push_out():
    # least() brackets 30/x - 0.1 at 300 from 10 +- 3.2, closing() stops short at 275.5 to 296.2
    def figure(value):
        return 30 / value - 0.1 if value > 0 else 5.0

    doubled = least(lambda value: figure(value) <= 0, 10.0, 3.2, 1.6, 10, 40)
    assert doubled.low < 300.0 <= doubled.high
    try:
        found = least_figure(figure, 10.0, 3.2, 1.6, 10, "cell X setup of D rise at tt, point (0, 1)")
    except Unbracketed as error:
        raise AssertionError(f"doubling brackets 300 but the root finder stops: {error}") from None
    assert found.low < 300.0 <= found.high


# The push-out figure

def test_garbled_runt_stops_the_search():
    # a nan runt from 140 to 145 ps counts as a plain failure and the search returns 145.4 ps
    reference, whole = 200 * PS, 500 * PS

    def figure(value):
        runt = math.nan if 140 * PS <= value < 145 * PS else 0.0
        delay = reference * (1.05 if value >= 140 * PS else 1.3)
        return fl.push_out(fl.Outcome(True, delay, runt), reference, whole)

    try:
        found = least_figure(figure, 120 * PS, 3.2 * PS, fl.RESOLUTION, fl.DOUBLINGS, "garbled")
    except ValueError:
        return
    raise AssertionError(f"a nan runt gave a finite figure; the search returned {found.high / PS:.1f} ps")


def test_wrong_q_scores_at_least_a_right_q_with_a_runt():
    # Q wrong at 116 ps scores 0.45 and Q right but unsettled at 118 ps 0.92 (setup of D rise at tt)
    reference = 219.3 * PS
    whole = fl.LATE * reference + 11 * PS
    wrong = fl.push_out(fl.Outcome(False, None, 1.021), reference, whole)
    unsettled = fl.push_out(fl.Outcome(True, 300.7 * PS, 1.022), reference, whole)
    assert wrong >= unsettled, f"wrong Q {wrong:.2f}, right but unsettled Q {unsettled:.2f}"


# Centres

def cell_of(first, second):
    corners = [SLEWS[k] for k in fl.CONSTRAINT_POINTS]
    middles = [(corners[k] + corners[k + 1]) / 2 for k in range(2)]
    return (min(range(2), key=lambda k: abs(middles[k] - first)),
            min(range(2), key=lambda k: abs(middles[k] - second)))


def test_centres_that_hold_in_the_last_round_are_accepted():
    # raises cascade from (0, 0) to (0, 1) and (1, 1), and the task stops though round four all holds
    values = [[100, 120, 140], [110, 130, 150], [120, 140, 160]]
    late = {(0, 0): [(0, 120)], (0, 1): [(136, 141)], (1, 1): [(147, 151)]}

    def behaviour(gap, options, first, second):
        slow = any(low * PS <= gap < high * PS for low, high in late.get(cell_of(first, second), ()))
        return gap >= 50 * PS, 300 * PS if slow else 220 * PS

    item = setup_race()
    try:
        shortfalls = drive(fl.centre_task(context(), TT, [item], {item: grid(values)}), behaviour)
    except fl.FlopError as error:
        raise AssertionError(str(error)) from None
    raised = fl.raise_corners([[value * PS for value in row] for row in values], shortfalls, False)
    assert fl.interpolated(raised, (1, 1), False) >= 151 * PS


def test_written_raise_reads_at_least_the_centre_value():
    # cell (0, 0) holds from 119.345225 ps at its centre, its written corners read 119.345000 ps
    values = [[100.1231, 120.2342, 140.3453], [110.4564, 130.5672, 150.6783], [120.7894, 140.8911, 160.9122]]

    def behaviour(gap, options, first, second):
        if gap < 50 * PS:
            return False, 220 * PS
        return True, 220 * PS if gap >= 118 * PS else 286 * PS

    item = setup_race()
    shortfalls = drive(fl.centre_task(context((1.86e-11,) * 5), TT, [item], {item: grid(values)}), behaviour)
    stated = [[value * PS for value in row] for row in values]
    needed = fl.interpolated(stated, (0, 0), False) + shortfalls[0, 0]
    raised = fl.raise_corners(stated, shortfalls, False)
    lines = _constraint("rise_constraint", "constraint_3x3", [0.0186, 0.3294, 1.263], raised,
                        [[0.0] * 3] * 3, None, shortfalls, 8)
    block = "\n".join(lines).split("values")[1].split("}")[0]
    written = [[float(value) * 1e-9 for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]
    assert fl.interpolated(written, (0, 0), False) >= needed, \
        f"{fl.interpolated(written, (0, 0), False) / PS:.6f} ps written against {needed / PS:.6f} ps"
