import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from snarl.liberty import characterise as ch
from snarl.liberty import flop as fl
from snarl.liberty.deck import END_MARK, Corner, DeckError
from snarl.liberty.read import find_cell, read_liberty, table
from snarl.liberty.search import Bracket, Unbracketed, closing, least, least_figure, searching
from snarl.liberty.writer import liberty_expression, write_liberty
from snarl.netlist import Cell, read_cell

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
PS = 1e-12


def sdfrq():
    return read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells")


def search(probe, guess, width=3.2, steps=12, doublings=10, where="cell X setup of D rise at tt, point (0, 0)"):
    return least(probe, guess, width, 1.6, doublings, steps, where)


# Least passing value

def test_search_finds_a_known_edge():
    calls = []

    def probe(value):
        calls.append(value)
        return value >= 123.4

    found = search(probe, 100.0)
    assert found.low < 123.4 <= found.high and found.width == pytest.approx(1.6)
    assert found.probes == len(calls)
    # both ends first, then the half width doubles away from the side that agreed
    assert calls[:5] == pytest.approx([96.8, 103.2, 106.4, 112.8, 125.6])


def test_search_just_inside_and_outside_the_first_bracket():
    assert search(lambda value: value >= 103.1, 100.0).high == pytest.approx(103.2)
    calls = []

    def probe(edge):
        return lambda value: calls.append(value) or value >= edge

    inside = search(probe(96.9), 100.0)
    assert inside.low < 96.9 <= inside.high and min(calls) == pytest.approx(96.8)
    calls.clear()
    outside = search(probe(96.7), 100.0)
    assert outside.low < 96.7 <= outside.high and min(calls) == pytest.approx(93.6)


def test_search_that_never_closes_names_the_point():
    with pytest.raises(Unbracketed, match=r"setup of D rise at tt, point \(0, 0\): fails at both ends .* 10 doublings"):
        search(lambda value: False, 0.0)
    with pytest.raises(Unbracketed, match=r"point \(0, 0\): passes at both ends .* 10 doublings"):
        search(lambda value: True, 0.0)


def test_search_reaches_just_within_its_doublings():
    # 3.2 * 2**10 reaches 3276.8 on either side of the guess
    assert search(lambda value: value >= 3276.0, 0.0).high >= 3276.0
    with pytest.raises(Unbracketed):
        search(lambda value: value >= 3277.0, 0.0)


def test_search_stops_at_the_count_of_steps():
    calls = []

    def probe(value):
        calls.append(value)
        return value >= 1000.0

    found = search(probe, 0.0, steps=3)
    # 2 ends, 9 doublings to reach 1638.4, then 3 halvings of the last 819.2 wide bracket
    assert len(calls) == 2 + 9 + 3 == found.probes
    assert found.width == pytest.approx(819.2 / 8) and found.low < 1000.0 <= found.high


def test_search_passes_over_an_island_below_a_failing_end():
    # passes from 96 to 100 and above 110: the least value above which every probe passes is 110
    found = search(lambda value: 96.0 <= value < 100.0 or value >= 110.0, 100.0)
    assert found.low < 110.0 <= found.high


def test_search_refuses_an_empty_bracket_or_no_steps():
    with pytest.raises(ValueError):
        search(lambda value: True, 0.0, width=0.0)
    with pytest.raises(ValueError):
        search(lambda value: True, 0.0, steps=0)


def test_search_generator_asks_both_ends_at_once():
    walk = searching(10.0, 3.2, 1.6, 10, 12)
    assert next(walk) == (6.8, 13.2)
    assert walk.send((False, False)) == (16.4,)


def test_answer_that_jumps_past_200_ps_between_grid_points_is_found():
    slews = [0.0186e-9, 0.3294e-9, 1.263e-9]
    answers = [10 * PS, 260 * PS, 300 * PS]
    done = []
    for slew, answer in zip(slews, answers):
        guess = fl.extrapolated(done, slew)
        guess, width = (0.0, 20 * PS) if guess is None else (guess, 2 * fl.RESOLUTION)
        found = least(lambda value: value >= answer, guess, width, fl.RESOLUTION, fl.DOUBLINGS, fl.STEPS)
        assert found.low < answer <= found.high and found.width <= fl.RESOLUTION
        done.append((slew, found.high))


# Root finder on the push-out

def counted(figure, guess, width, resolution=1.6):
    calls = []
    found = least_figure(lambda value: calls.append(value) or figure(value), guess, width, resolution, 10,
                         "cell X setup of D rise at tt, point (0, 0)")
    return found, len(calls)


def bisection_probes(test, guess, width):
    return least(test, guess, width, 1.6, 10, 40).probes


def pushed(edge, criterion=0.1):
    """A push-out that grows without bound as the margin nears edge, crossing the
    criterion at edge + 20."""
    return lambda value: (20 * (1 + criterion) / (value - edge) - 1 - criterion) if value > edge else 5.0


@pytest.mark.parametrize("figure", [lambda value: math.exp((200.0 - value) / 30) - 1,
                                    lambda value: (200.0 - value) / 40, pushed(180.0)])
def test_root_finder_on_a_smooth_curve_takes_fewer_probes_than_bisection(figure):
    starts = [(180.0, 3.2), (195.0, 6.4), (198.0, 3.2), (203.0, 3.2), (230.0, 3.2), (150.0, 30.0)]
    total, bisected = 0, 0
    for guess, width in starts:
        found, count = counted(figure, guess, width)
        assert found.low < 200.0 <= found.high and found.width <= 1.6 + 1e-9
        assert found.probes == count
        total += count
        bisected += bisection_probes(lambda value: figure(value) <= 0, guess, width)
    assert total < bisected, f"{total} probes against {bisected} for bisection"


def test_root_finder_with_a_failure_just_past_the_crossing():
    # on time above 175, late from 153 to 175, and Q wrong below 153
    def figure(value):
        if value < 153.0:
            return 5.0
        return (175.0 - value) / 100
    found, _ = counted(figure, 160.0, 3.2)
    assert found.low < 175.0 <= found.high and found.width <= 1.6 + 1e-9


@pytest.mark.parametrize("fail, hold", [(1.0, -1e-6), (1e6, -1e-9), (1e-6, -1e6)])
@pytest.mark.parametrize("edge", [41.3, 77.7, 101.0, 118.9])
def test_root_finder_on_an_adversarial_curve_stays_within_twice_bisection(fail, hold, edge):
    # A step whose figures pull false position to one end every time.
    def figure(value):
        return fail if value < edge else hold
    found, count = counted(figure, 0.0, 40.0)
    bisected = bisection_probes(lambda value: value >= edge, 0.0, 40.0)
    assert found.low < edge <= found.high and found.width <= 1.6 + 1e-9
    # both searches widen alike; their closing probes are compared
    widened = 3
    assert count - widened <= 2 * (bisected - widened)


def test_root_finder_that_cannot_bracket_names_the_point():
    with pytest.raises(Unbracketed, match=r"setup of D rise at tt, point \(0, 0\): fails at both ends"):
        counted(lambda value: 0.3, 0.0, 3.2)
    with pytest.raises(Unbracketed, match=r"point \(0, 0\): passes at both ends"):
        counted(lambda value: -0.1, 0.0, 3.2)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf")])
def test_root_finder_refuses_a_garbled_figure(garbled):
    with pytest.raises(ValueError, match="figure"):
        counted(lambda value: garbled if value > 100 else 1.0, 90.0, 20.0)
    with pytest.raises(ValueError):
        next(closing(0.0, 0.0, 1.6, 10))


def test_point_that_never_holds_stops_naming_cell_pin_edge_and_point():
    def behaviour(gap, options):
        return True, 300 * PS if gap < 10e-9 else 220 * PS
    with pytest.raises(Unbracketed, match=r"snarl_sdfrq_1 setup of D rise \(SI0_SE0_RN1\) at tt_1p20V_25C, "
                                          r"point \(0, 0\)"):
        search_point(behaviour, edge=False)


# The criterion

def test_working_just_inside_and_past_the_push_out():
    reference = 200 * PS
    assert fl.working(219.9 * PS, reference)
    assert fl.working(reference * (1 + fl.PUSH_OUT), reference)
    assert not fl.working(220.1 * PS, reference)
    assert fl.standing(fl.GLITCH) and not fl.standing(fl.GLITCH + 0.001)


def test_push_out_just_inside_and_past_the_criterion():
    reference, whole = 200 * PS, 900 * PS
    inside = fl.Outcome(True, 219.0 * PS, 0.0)
    past = fl.Outcome(True, 221.0 * PS, 0.0)
    assert fl.push_out(inside, reference, whole) <= 0 < fl.push_out(past, reference, whole)
    assert fl.push_out(past, reference, whole) == pytest.approx(0.005)
    # a wrong Q counts as pushed out over the whole window, past any late Q
    wrong = fl.Outcome(False, None, 0.0)
    assert fl.push_out(wrong, reference, whole) == pytest.approx(900 / 200 - 1.1)
    assert fl.push_out(wrong, reference, whole) > fl.push_out(fl.Outcome(True, 800 * PS, 0.0), reference, whole)
    # a runt past the glitch fails however early Q is
    assert fl.push_out(fl.Outcome(True, 200 * PS, fl.GLITCH + 0.01), reference, whole) > 0
    # where Q stands, its excursion decides
    assert fl.push_out(fl.Outcome(True, None, 0.09), None, whole) <= 0
    assert fl.push_out(fl.Outcome(True, None, 0.11), None, whole) > 0
    assert fl.push_out(fl.Outcome(False, None, 0.0), None, whole) == pytest.approx(1 - fl.GLITCH)


def race(name):
    return next(found for found in fl.races(fl.read_flop(sdfrq())) if found.name == name)


def values(**given):
    base = {"w_initial": 0.0, "w_final": 1.2, "w_first": 400 * PS, "w_last": 400 * PS,
            "w_top": 1.2, "w_bottom": 0.0, "w_back": 1.2}
    return base | given


def test_outcome_of_a_switching_race():
    setup = race("setup of D rise (SI0_SE0_RN1)")
    found = fl.outcome(values(), setup, 1.2, 180 * PS, "probe")
    assert found.correct and found.delay == pytest.approx(220 * PS)
    assert fl.holds(found, 200 * PS) and not fl.holds(found, 199 * PS)
    # a second crossing, a wrong end or no crossing is not right, however quick
    assert not fl.outcome(values(w_last=450 * PS), setup, 1.2, 180 * PS, "probe").correct
    assert not fl.outcome(values(w_final=0.6), setup, 1.2, 180 * PS, "probe").correct
    missing = values()
    del missing["w_first"], missing["w_last"]
    assert not fl.outcome(missing, setup, 1.2, 180 * PS, "probe").correct


def test_outcome_of_a_standing_race():
    removal = race("removal of RN rise (capture 1)")
    quiet = fl.outcome(values(w_final=0.0, w_top=0.05 * 1.2, w_first=None, w_last=None), removal, 1.2, 0.0, "probe")
    assert quiet.correct and fl.holds(quiet, None)
    bump = fl.outcome(values(w_final=0.0, w_top=0.2 * 1.2, w_first=None, w_last=None), removal, 1.2, 0.0, "probe")
    assert bump.correct and not fl.holds(bump, None)
    crossed = fl.outcome(values(w_final=0.0, w_top=0.7 * 1.2), removal, 1.2, 0.0, "probe")
    assert not crossed.correct


def test_outcome_refuses_a_start_that_was_not_reached_or_not_measured():
    setup = race("setup of D rise (SI0_SE0_RN1)")
    with pytest.raises(fl.FlopError, match="state 0 was not reached"):
        fl.outcome(values(w_initial=1.0), setup, 1.2, 0.0, "probe")
    broken = values()
    del broken["w_final"]
    with pytest.raises(DeckError, match="not measured"):
        fl.outcome(broken, setup, 1.2, 0.0, "probe")
    unread = values()
    del unread["w_back"]
    with pytest.raises(DeckError, match="return after its crossing was not measured"):
        fl.outcome(unread, setup, 1.2, 0.0, "probe")


@pytest.mark.parametrize("stored", [False, True])
def test_runt_after_the_crossing_just_inside_and_past_the_glitch(stored):
    setup = race("setup of D rise (SI0_SE0_RN1)" if stored else "setup of D fall (SI0_SE0_RN1)")
    rail = 1.2 * stored

    def back(share):
        return rail - share * 1.2 if stored else rail + share * 1.2

    ended = values(w_initial=1.2 - rail, w_final=rail)
    inside = fl.outcome(ended | {"w_back": back(0.099)}, setup, 1.2, 180 * PS, "probe")
    assert inside.excursion == pytest.approx(0.099) and fl.holds(inside, 200 * PS)
    past = fl.outcome(ended | {"w_back": back(0.101)}, setup, 1.2, 180 * PS, "probe")
    # Q ended right and crossed once, so it is not wrong, but the race does not hold
    assert past.correct and not fl.holds(past, 200 * PS)


def test_runt_is_measured_from_the_arrival_on_the_rail():
    window = fl.Window("w", 1e-9, 2e-9, settles=False)
    lines = fl._measures(window, 1.2)
    assert "meas tran w_near when v(q_)=0.024 cross=1 from=1e-09 to=2e-09" in lines
    assert "meas tran w_back max v(q_) from=$&w_near to=2e-09" in lines
    # a missing arrival leaves the start of the window in its place
    assert lines.index("let w_near = 1e-09") < lines.index("meas tran w_near when v(q_)=0.024 cross=1 from=1e-09 to=2e-09")
    rising = fl._measures(fl.Window("w", 1e-9, 2e-9, settles=True), 1.2)
    assert "meas tran w_back min v(q_) from=$&w_near to=2e-09" in rising
    assert not any("w_back" in line for line in fl._measures(fl.Window("w", 1e-9, 2e-9), 1.2))


def test_switching_probe_is_judged_until_the_master_has_settled():
    settle = 300 * PS
    assert fl.judged_for(150 * PS, settle) == pytest.approx(settle)
    assert fl.judged_for(250 * PS, settle) == pytest.approx(375 * PS)
    assert fl.judged_for(None, settle) == pytest.approx(2 * settle)
    trial, _ = fl.race_trial(fl.read_flop(sdfrq()), TT, race("pulse of RN fall (CLK1)"), [1.86e-11] * 3, 0, 0,
                             220 * PS, settle, settle, 1e-15)
    assert trial.windows[0].settles is False and trial.step == fl.STEP and trial.options == fl.PROBE
    standing, _ = fl.race_trial(fl.read_flop(sdfrq()), TT, race("removal of RN rise (capture 1)"), [1.86e-11] * 3,
                                0, 0, 220 * PS, settle, settle, 1e-15)
    assert standing.windows[0].settles is None


# Histories before a race

def test_clock_pulse_in_the_clear_comes_before_the_race():
    flop = fl.read_flop(sdfrq())
    recovery = race("recovery of RN rise (capture 1)")
    plain = fl.reach(flop, recovery.state, 300 * PS, 1.86e-11)
    start, moves, ready = fl.reach(flop, replace(recovery.state, pulsed=True), 300 * PS, 1.86e-11)
    assert dict(start)["RN"] is False and dict(start)["CLK"] is False
    assert [(move.pin, move.level) for move in moves] == [("CLK", True), ("CLK", False)]
    assert moves[1].time - moves[0].time == pytest.approx(300 * PS)
    assert ready == pytest.approx(plain[2] + 600 * PS)


def test_level_shifted_in_before_the_race_is_captured_with_its_word():
    flop = fl.read_flop(sdfrq())
    hold = race("hold of SE rise (D0_SI1_RN1)")
    scan = (("D", False), ("SI", True), ("SE", True), ("RN", True))
    start, moves, _ = fl.reach(flop, replace(hold.state, captured=scan), 300 * PS, 1.86e-11)
    assert dict(start) == {"D": False, "SI": True, "SE": True, "RN": False, "CLK": False}
    assert [(move.pin, move.level) for move in moves] == [("RN", True), ("CLK", True), ("SE", False), ("CLK", False)]


def test_history_that_cannot_give_the_state_is_refused():
    flop = fl.read_flop(sdfrq())
    hold = race("hold of SE rise (D0_SI1_RN1)")
    # SE high and SI low store 0, and the race starts from a 1
    wrong = (("D", False), ("SI", False), ("SE", True), ("RN", True))
    with pytest.raises(fl.FlopError, match="does not store 1"):
        fl.reach(flop, replace(hold.state, captured=wrong), 300 * PS, 1.86e-11)
    with pytest.raises(fl.FlopError, match="clock pulse in the clear"):
        fl.reach(flop, replace(hold.state, pulsed=True), 300 * PS, 1.86e-11)
    clear_pulse = race("pulse of RN fall (CLK1)")
    with pytest.raises(fl.FlopError, match="clock pulse in the clear"):
        fl.reach(flop, replace(clear_pulse.state, stored=False, word=race("recovery of RN rise (capture 1)").state.word,
                                pulsed=True), 300 * PS, 1.86e-11)


# Races, guesses and tables

def test_races_of_the_scan_flop():
    found = fl.races(fl.read_flop(sdfrq()))
    groups = {}
    for item in found:
        groups.setdefault((item.pin, item.kind, item.edge), []).append(item)
    for pin in ("D", "SI", "SE"):
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                stakes = {item.stored for item in groups[pin, kind, edge]}
                assert stakes == ({False, True} if pin == "SE" else {edge == "rise" if kind == "setup" else edge != "rise"})
    assert [item.timed for item in groups["RN", "recovery", "rise"]] == [1, 1]
    assert [item.timed for item in groups["RN", "removal", "rise"]] == [None, None]
    assert [item.state.pulsed for item in groups["RN", "recovery", "rise"]] == [False, True]
    assert {item.stored for item in groups["CLK", "pulse", "rise"]} == {False, True}
    assert len(groups["RN", "pulse", "fall"]) == 2


def test_data_races_run_under_every_level_of_the_other_data_pin():
    found = fl.races(fl.read_flop(sdfrq()))
    for pin, other, select in (("D", "SI", False), ("SI", "D", True)):
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                words = [dict(item.state.word) for item in found if (item.pin, item.kind, item.edge) == (pin, kind, edge)]
                assert sorted(word[other] for word in words) == [False, True]
                assert all(word["SE"] is select for word in words)
        assert all(item.state.captured is None for item in found if item.pin == pin)


def test_select_pin_races_run_after_a_scan_phase_too():
    flop = fl.read_flop(sdfrq())
    assert fl.select_pins(flop) == {"SE"}
    found = [item for item in fl.races(flop) if item.pin == "SE"]
    assert len(found) == 16
    for item in found:
        if item.state.captured is None:
            continue
        # the level before the race was shifted in through SI, and the race's own word follows
        captured = dict(item.state.captured)
        assert captured["SE"] and captured["SI"] is (not item.stored)
        assert flop.next_state(item.state.captured) is (not item.stored)
        assert item.side.endswith(" after SE1")
    shifted = next(item for item in found if item.name == "hold of SE rise (D0_SI1_RN1 after SE1)")
    assert dict(shifted.state.captured) == {"D": False, "SI": True, "SE": True, "RN": True}


def test_nearest_word_that_stores_a_level_and_none_that_can():
    flop = fl.read_flop(sdfrq())
    word = (("D", True), ("SI", False), ("SE", False), ("RN", True))
    assert fl.nearest(flop, word, True, {"SE": True}) == (("D", True), ("SI", True), ("SE", True), ("RN", True))
    assert fl.nearest(flop, word, False, {"SE": True}) == (("D", True), ("SI", False), ("SE", True), ("RN", True))
    with pytest.raises(fl.FlopError, match="no word with SE1_SI0 stores 1"):
        fl.nearest(flop, word, True, {"SE": True, "SI": False})


def test_select_pin_is_guided_by_the_data_race_that_stores_the_same_level():
    found = fl.races(fl.read_flop(sdfrq()))
    guide = fl.leaders(found)
    for item in found:
        if item.kind in ("setup", "hold") and item.pin != "D":
            assert guide[item].pin == "D" and guide[item].stored == item.stored and guide[item].kind == item.kind
    assert guide[race("setup of D rise (SI0_SE0_RN1)")] is None
    assert guide[race("recovery of RN rise (capture 1)")] is None


def found(constraint, failing, edge=None):
    failure = Bracket(edge - 5, edge, 5) if edge is not None else None
    return fl.Found(Bracket(constraint - 1.6, constraint, 5), failure, 200.0, failing)


def test_guesses_follow_the_guide_and_the_row_before():
    slews = [1.0, 2.0, 4.0]
    guide = {(0, 0): found(100, 70), (0, 1): found(60, 40)}
    own = {(0, 0): found(110, 90)}
    start = fl.guesses((0, 1), [(0, 0)], 1, own, guide, slews)
    assert (start.guess, start.width, start.reference) == (70, 2 * fl.RESOLUTION, None)
    table = {(0, 0): found(100, 70), (0, 1): found(60, 40), (1, 0): found(200, 150)}
    assert fl.guesses((1, 1), [(1, 0)], 1, table, None, slews).guess == 160
    assert fl.guesses((2, 0), [(0, 0), (1, 0)], 0, table, None, slews).guess == 400
    assert fl.guesses((0, 0), [], 0, {}, None, slews) == fl.Start()


def test_guesses_from_another_corner_scale_by_its_delay():
    slews = [1.0, 2.0, 4.0]
    other = {(0, 0): found(100, 70), (0, 1): found(60, 40)}
    start = fl.guesses((0, 0), [], 0, {}, other, slews, across=True)
    assert (start.guess, start.reference) == (100, 200.0)
    own = {(0, 0): replace(found(150, 110), reference=300.0)}
    start = fl.guesses((0, 1), [(0, 0)], 1, own, other, slews, across=True)
    assert (start.guess, start.reference) == (110, None)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_greater_stake_at_every_point_in_both_orders(order):
    low = {(0, 0): found(100, 70, 60), (0, 1): found(60, 45)}
    high = {(0, 0): found(120, 50, 65), (0, 1): found(50, 40)}
    tables = [[low, high][k] for k in order]
    stated, failed = fl.worst(tables)
    assert stated == [[120, 60]]
    assert failed == [[70, 45]]
    assert fl.edge_of(tables) == ((0, 0), 60, 65)


def test_edge_of_failure_searched_at_different_points_is_refused():
    with pytest.raises(fl.FlopError, match="different points"):
        fl.edge_of([{(0, 0): found(100, 70, 60), (0, 1): found(60, 45)},
                    {(0, 0): found(120, 50), (0, 1): found(50, 40, 30)}])
    assert fl.edge_of([{(0, 0): found(100, 70)}]) is None


def test_worst_refuses_races_at_different_points():
    with pytest.raises(fl.FlopError, match="different points"):
        fl.worst([{(0, 0): found(1, 0)}, {(0, 1): found(1, 0)}])


def drive(task, behaviour):
    """Run a point's search of the setup of D rise against a made-up cell: behaviour(gap,
    options) gives (Q right, delay), and the reference is the trial with the widest gap."""
    trials = next(task)
    options = []
    try:
        while True:
            results = []
            for trial in trials:
                first, second = trial.moves[-2:]
                right, delay = behaviour(second.time - first.time, trial.options)
                cross = second.time + delay
                options.append(trial.options)
                results.append({"w_initial": 0.0, "w_final": 1.2 if right else 0.0, "w_first": cross,
                                "w_last": cross, "w_top": 1.2, "w_bottom": 0.0, "w_back": 1.2})
            trials = task.send(results)
    except StopIteration as stop:
        return stop.value, options


def made_up(edges, wrong=()):
    """A cell that is on time from edges[options] on, late below, and wrong within the spans
    of wrong and below 50 ps."""
    def behaviour(gap, options):
        if gap < 50 * PS or any(low <= gap < high for low, high in wrong):
            return False, 220 * PS
        return True, 220 * PS if gap >= edges[options] else 300 * PS
    return behaviour


def search_point(behaviour, edge=True):
    work = fl.Context(fl.read_flop(sdfrq()), Path("cell.spice"), "/pdk", Path("."), 1, (1.86e-11,) * 5, (1e-15,) * 5)
    return drive(fl.point_task(work, TT, race("setup of D rise (SI0_SE0_RN1)"), 0, 0, fl.Start(), edge), behaviour)


@pytest.mark.parametrize("probe, exact", [(140 * PS, 143.7 * PS), (140 * PS, 137 * PS), (140 * PS, 140 * PS)])
def test_stated_constraint_holds_with_the_tables_options_in_both_orders(probe, exact):
    found, options = search_point(made_up({fl.PROBE: probe, fl.FINE: exact}))
    assert fl.FINE in options
    # never below where the tables' options hold, and within one resolution of it where
    # the probes' options were too hopeful
    assert found.constraint.high >= exact and found.constraint.high >= probe - fl.RESOLUTION
    if exact > probe:
        assert found.constraint.low < exact <= found.constraint.high <= exact + fl.RESOLUTION
    else:
        assert probe - fl.RESOLUTION < found.constraint.high


def test_failure_edge_lies_above_every_margin_seen_wrong():
    found, _ = search_point(made_up({fl.PROBE: 140 * PS, fl.FINE: 140 * PS}, [(125 * PS, 139 * PS)]))
    assert found.failure.low >= 125 * PS and found.failure.high > found.failure.low
    assert found.failure.low < 139 * PS <= found.failure.high <= found.constraint.high + 1e-18


def test_failure_edge_of_a_plain_cell_is_found_within_the_resolution():
    found, _ = search_point(made_up({fl.PROBE: 140 * PS, fl.FINE: 140 * PS}))
    assert found.failure.low < 50 * PS <= found.failure.high <= found.failure.low + fl.EDGE_RESOLUTION


def test_point_without_the_edge_gives_the_greatest_margin_seen_failing():
    cell = made_up({fl.PROBE: 140 * PS, fl.FINE: 140 * PS})
    found, options = search_point(cell, edge=False)
    searched, more = search_point(cell)
    assert found.failure is None and searched.failure is not None and len(more) > len(options)
    assert found.constraint == searched.constraint
    assert found.constraint.low <= found.failing < 140 * PS <= found.constraint.high


def test_failure_edge_lies_above_a_margin_seen_wrong_with_the_tables_options():
    def behaviour(gap, options):
        if options == fl.FINE and gap < 150 * PS:
            return gap < 139 * PS and gap >= 50 * PS, 220 * PS
        return gap >= 50 * PS, 220 * PS if gap >= 140 * PS else 300 * PS

    found, _ = search_point(behaviour)
    assert found.constraint.low < 150 * PS <= found.constraint.high
    assert 139 * PS <= found.failure.low < found.constraint.high


# Races checked at the searched race's values

def check_point(behaviour, value, edge=False):
    work = fl.Context(fl.read_flop(sdfrq()), Path("cell.spice"), "/pdk", Path("."), 1, (1.86e-11,) * 5, (1e-15,) * 5)
    task = fl.point_task(work, TT, race("setup of D rise (SI0_SE0_RN1)"), 0, 0, fl.Start(), edge, value)
    return drive(task, behaviour)


def test_checked_race_that_holds_at_the_searched_value_takes_one_probe():
    found, options = check_point(made_up({fl.PROBE: 140 * PS, fl.FINE: 140 * PS}), 150 * PS)
    # the reference and the probe, both with the tables' options
    assert options == [fl.FINE, fl.FINE]
    assert found.constraint.high == 150 * PS and found.constraint.low == -math.inf
    assert found.failing is None and found.failure is None


@pytest.mark.parametrize("value", [139 * PS, 120 * PS])
def test_checked_race_that_fails_at_the_searched_value_is_searched_upward(value):
    found, options = check_point(made_up({fl.PROBE: 135 * PS, fl.FINE: 140 * PS}), value)
    assert set(options) == {fl.FINE}
    assert found.constraint.low < 140 * PS <= found.constraint.high <= 140 * PS + fl.RESOLUTION
    assert value <= found.failing < 140 * PS


def test_checked_race_at_the_edge_point_searches_its_edge_of_failure():
    found, options = check_point(made_up({fl.PROBE: 140 * PS, fl.FINE: 140 * PS}), 150 * PS, edge=True)
    assert fl.PROBE in options
    assert found.failure.low < 50 * PS <= found.failure.high <= found.failure.low + fl.EDGE_RESOLUTION


def test_worst_takes_the_failing_margin_of_the_races_that_saw_one():
    held = {(0, 0): fl.Found(Bracket(-math.inf, 120.0, 1), None, 200.0, None)}
    searched = {(0, 0): found(110, 90)}
    assert fl.worst([held, searched]) == ([[120.0]], [[90]])
    assert fl.worst([searched, held]) == ([[120.0]], [[90]])
    with pytest.raises(fl.FlopError, match=r"no race of the constraint was seen failing at point \(0, 0\)"):
        fl.worst([held])


# Roles of the races

def run_of(values):
    """Tables of one corner from {race name: [value at (0, 0), value at (0, 1)]}."""
    found = fl.races(fl.read_flop(sdfrq()))
    by_name = {item.name: item for item in found}
    return {by_name[name]: {(0, k): fl.Found(Bracket(value - 1.6 * PS, value, 4), None, 2e-10, value - 2 * PS)
                             for k, value in enumerate(row)}
            for name, row in values.items()}


RISE = ("setup of D rise (SI0_SE0_RN1)", "setup of D rise (SI1_SE0_RN1)")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_plan_searches_the_race_worst_at_most_points_in_both_orders(order):
    found = [race(RISE[k]) for k in order]
    values = {RISE[0]: [100 * PS, 90 * PS], RISE[1]: [101 * PS, 95 * PS]}
    roles, notes = fl.plan_roles(found, {"tt": run_of(values)})
    assert roles[race(RISE[1])] == fl.SEARCH and roles[race(RISE[0])] == fl.CHECK and not notes


def test_plan_leaves_out_a_race_just_past_the_margin_and_checks_one_just_inside():
    found = [race(name) for name in RISE]
    low = 100 * PS - fl.SKIP_MARGIN
    past = {RISE[0]: [low - 0.01 * PS, 50 * PS], RISE[1]: [100 * PS, 60 * PS]}
    roles, notes = fl.plan_roles(found, {"tt": run_of(past), "ss": run_of(past)})
    assert roles[race(RISE[0])] == fl.SKIP
    gap, corner, point = notes[race(RISE[0])]
    assert gap == pytest.approx(fl.SKIP_MARGIN + 0.01 * PS) and (corner, point) == ("tt", (0, 0))
    inside = {RISE[0]: [low + 0.01 * PS, 50 * PS], RISE[1]: [100 * PS, 60 * PS]}
    # close at one corner only is enough to keep it
    roles, _ = fl.plan_roles(found, {"tt": run_of(past), "ss": run_of(inside)})
    assert roles[race(RISE[0])] == fl.CHECK


def test_plan_refuses_a_run_without_a_race():
    found = [race(name) for name in RISE]
    with pytest.raises(fl.FlopError, match=r"no table of setup of D rise \(SI1_SE0_RN1\)"):
        fl.plan_roles(found, {"tt": run_of({RISE[0]: [1e-10, 1e-10]})})


CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"]
RACE_FILE = ROOT / "cells" / "snarl_sdfrq_1.races"


def planned_on(text):
    return next(line.split()[1] for line in text.splitlines() if line.startswith("fingerprint "))


def test_race_file_was_planned_on_this_netlist_and_search():
    # the netlist that signoff extract writes, which make lib builds before the tests
    netlist = ROOT / "build" / "extracted" / "snarl_sdfrq_1.spice"
    assert netlist.exists(), f"{netlist} is missing; signoff extract writes it"
    slews, loads = [s * 1e-9 for s in ch.SLEWS_NS], [c * 1e-12 for c in ch.LOADS_PF]
    found = fl.races(fl.read_flop(sdfrq()))
    roles = fl.read_roles(RACE_FILE, found, CORNERS, fl.fingerprint(netlist, slews, loads))
    assert set(roles) == set(found)
    # SI low stays well below SI high in the setup of D, and a clock pulse in the clear
    # lowers the removal
    assert roles[race("setup of D rise (SI0_SE0_RN1)")] == fl.SKIP
    assert roles[race("setup of D rise (SI1_SE0_RN1)")] == fl.SEARCH
    assert roles[race("removal of RN rise (capture 1 after CLK in the clear)")] == fl.SKIP


def test_fingerprint_follows_the_netlist_and_the_search_settings(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt cell a y\n.ends\n")
    slews, loads = [s * 1e-9 for s in ch.SLEWS_NS], [c * 1e-12 for c in ch.LOADS_PF]
    first = fl.fingerprint(netlist, slews, loads)
    assert fl.fingerprint(netlist, slews, loads) == first
    netlist.write_text("* cell\n.subckt cell a y\nc1 a y 1f\n.ends\n")
    assert fl.fingerprint(netlist, slews, loads) != first
    netlist.write_text("* cell\n.subckt cell a y\n.ends\n")
    monkeypatch.setattr(fl, "PUSH_OUT", 0.11)
    assert fl.fingerprint(netlist, slews, loads) != first


def test_race_file_round_trips(tmp_path):
    found = fl.races(fl.read_flop(sdfrq()))
    groups = fl.by_group(found)
    roles = {item: fl.SEARCH if item is members[0] else fl.CHECK for members in groups.values() for item in members}
    roles[found[1]] = fl.SKIP
    notes = {found[1]: (5e-12, "tt", (1, 2))}
    text = fl.roles_text("snarl_sdfrq_1", found, roles, notes, ["tt", "ss"], "0123abcd")
    assert "5.0 ps below at tt (1, 2)" in text
    path = tmp_path / "snarl_sdfrq_1.races"
    path.write_text(text)
    assert fl.read_roles(path, found, ["ss"], "0123abcd") == roles


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("search setup of D rise (SI1_SE0_RN1)", "seek   setup of D rise (SI1_SE0_RN1)"),
     "cannot read"),
    (lambda text: text.replace("(SI1_SE0_RN1)", "(SI2_SE0_RN1)", 1), "not a race of the cell"),
    (lambda text: text + "check  removal of RN rise (capture 1)\n", "given twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if "pulse of CLK fall (stores 0)" not in line),
     "has no role"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("corners")), "no corners line"),
    (lambda text: text.replace(" ff_1p32V_m40C\n", "\n", 1), "did not cover ff_1p32V_m40C"),
    (lambda text: text.replace("check  hold of D rise (SI1_SE0_RN1)", "search hold of D rise (SI1_SE0_RN1)"),
     "hold of D rise searches 2 races"),
    (lambda text: text.replace("search removal of RN rise (capture 1)", "check  removal of RN rise (capture 1)"),
     "removal of RN rise searches 0 races"),
    # a race left out must carry a distance past the margin, and no other race any
    (lambda text: text.replace("6.4 ps below at ff_1p32V_m40C (0, 0)", "3.2 ps below at ff_1p32V_m40C (0, 0)", 1),
     "left out without a distance"),
    (lambda text: text.replace("6.4 ps below at ff_1p32V_m40C (0, 0)", "", 1), "left out without a distance"),
    (lambda text: text.replace("6.4 ps below at ff_1p32V_m40C (0, 0)", "-6.4 ps below at ff_1p32V_m40C (0, 0)", 1),
     "left out without a distance"),
    (lambda text: text.replace("search setup of D rise (SI1_SE0_RN1)", "search setup of D rise (SI1_SE0_RN1) x"),
     "cannot read 'x'"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fingerprint")),
     "written for another netlist"),
])
def test_garbled_race_file_is_refused(tmp_path, edit, message):
    found, text = fl.races(fl.read_flop(sdfrq())), RACE_FILE.read_text()
    path = tmp_path / "snarl_sdfrq_1.races"
    path.write_text(edit(text))
    with pytest.raises(fl.FlopError, match=message):
        fl.read_roles(path, found, CORNERS, planned_on(text))
    with pytest.raises(fl.FlopError, match="no such race file"):
        fl.read_roles(tmp_path / "missing.races", found, CORNERS, planned_on(text))


def test_race_file_of_another_netlist_is_refused():
    found = fl.races(fl.read_flop(sdfrq()))
    with pytest.raises(fl.FlopError, match="written for another netlist or search settings"):
        fl.read_roles(RACE_FILE, found, CORNERS, "f" * 16)


def test_every_race_run_at_some_corners_is_refused(capsys):
    # it would write a race file that the other corners refuse
    assert ch.main(["snarl_sdfrq_1", "--every-race", "--corner", "tt_1p20V_25C"]) == 1
    assert "takes no --corner" in capsys.readouterr().err


def test_characterisation_without_a_race_file_stops(tmp_path, monkeypatch):
    # a missing file stops the run rather than searching every race
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "snarl_sdfrq_1.sp").write_text((ROOT / "cells" / "snarl_sdfrq_1.sp").read_text())
    monkeypatch.setattr(ch, "extract", lambda *args: None)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "snarl_sdfrq_1.lef").write_text("SIZE 16.8 BY 3.36 ;\n")
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "snarl_sdfrq_1.spice").write_text("* empty\n")
    with pytest.raises(ch.CharacteriseError, match="no race file"):
        ch.characterise(["snarl_sdfrq_1"], [TT], tmp_path / "out", "signoff/snarl.toml", 1,
                        ROOT / "cells" / "library.toml", cells, lef, netlists)


# Centres of the table cells

def grid_of(values):
    return {(i, j): found(values[i][j] * PS, 0.0) for i in range(3) for j in range(3)}


def centre_search(values, behaviour):
    item = race("setup of D rise (SI0_SE0_RN1)")
    work = fl.Context(fl.read_flop(sdfrq()), Path("cell.spice"), "/pdk", Path("."), 1, (1.86e-11,) * 5, (1e-15,) * 5)
    return drive(fl.centre_task(work, TT, [item], {item: grid_of(values)}), behaviour)


def pushed_below(edge, share):
    """On time from edge on, and pushed out by share below it down to 50 ps."""
    def behaviour(gap, options):
        if gap < 50 * PS:
            return False, 220 * PS
        return True, 220 * PS if gap >= edge else 220 * PS * (1 + share)
    return behaviour


def test_centre_that_holds_at_interpolation_is_not_raised():
    values = [[100, 120, 140], [110, 130, 150], [120, 140, 160]]
    shortfalls, options = centre_search(values, pushed_below(100 * PS, 0.3))
    assert shortfalls == {(0, 0): 0.0, (0, 1): 0.0, (1, 0): 0.0, (1, 1): 0.0}
    assert set(options) == {fl.FINE}


def test_centre_just_past_the_criterion_raises_its_corners():
    # At the centre of cell (0, 0) interpolation reads 115 ps, where Q is 10.5 % late.
    values = [[100, 120, 140], [110, 130, 150], [120, 140, 160]]
    shortfalls, _ = centre_search(values, pushed_below(118 * PS, fl.PUSH_OUT + 0.005))
    assert 3 * PS <= shortfalls[0, 0] <= 3 * PS + fl.RESOLUTION
    assert shortfalls[0, 1] == shortfalls[1, 0] == shortfalls[1, 1] == 0.0
    raised = fl.raise_corners([[value * PS for value in row] for row in values], shortfalls, False)
    assert fl.interpolated(raised, (0, 0), False) >= 118 * PS
    assert raised[2][2] == 160 * PS and raised[0][0] == 100 * PS + shortfalls[0, 0]
    # and where Q is 9.5 % late at the centre, the table stands
    shortfalls, _ = centre_search(values, pushed_below(118 * PS, fl.PUSH_OUT - 0.005))
    assert shortfalls[0, 0] == 0.0


def test_centre_moved_by_a_neighbours_raise_is_probed_again():
    # Cell (0, 0) needs about 4 ps more, which lifts the centre of cell (0, 1) from 135
    # to about 137 ps, where this made-up cell is late.
    values = [[100, 120, 140], [110, 130, 150], [120, 140, 160]]

    def behaviour(gap, options):
        if gap < 50 * PS:
            return False, 220 * PS
        late = gap < 118 * PS or 136 * PS <= gap < 138 * PS
        return True, 300 * PS if late else 220 * PS

    shortfalls, _ = centre_search(values, behaviour)
    assert shortfalls[0, 0] > 0 and shortfalls[0, 1] > 0
    raised = fl.raise_corners([[value * PS for value in row] for row in values], shortfalls, False)
    assert fl.interpolated(raised, (0, 1), False) >= 138 * PS
    assert fl.interpolated(raised, (0, 0), False) >= 118 * PS


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_raised_point_takes_the_greatest_shortfall_of_its_cells_in_both_orders(order):
    cells = [((0, 0), 2.0), ((0, 1), 5.0)]
    shortfalls = dict(cells[k] for k in order) | {(1, 0): 0.0, (1, 1): 0.0}
    raised = fl.raise_corners([[0.0] * 3 for _ in range(3)], shortfalls, False)
    assert raised == [[2.0, 5.0, 5.0], [2.0, 5.0, 5.0], [0.0, 0.0, 0.0]]
    assert fl.raise_corners([[1.0], [2.0], [3.0]], {(0, 0): 0.5, (1, 0): 1.0}, True) == [[1.5], [3.0], [4.0]]
    with pytest.raises(fl.FlopError, match="lower"):
        fl.raise_corners([[0.0] * 3 for _ in range(3)], {(0, 0): -1.0}, False)


def test_interpolation_at_a_centre_is_the_mean_of_its_corners():
    table = [[1.0, 2.0, 4.0], [3.0, 6.0, 8.0], [5.0, 7.0, 9.0]]
    assert fl.interpolated(table, (0, 1), False) == pytest.approx(5.0)
    assert fl.interpolated([[1.0], [3.0], [9.0]], (1, 0), True) == pytest.approx(6.0)
    assert fl.centres(True) == [(0, 0), (1, 0)] and len(fl.centres(False)) == 4


# Energy of a window

def clock_sequence():
    return fl.timing_sequence(fl.read_flop(sdfrq()), TT, 1.86e-11, 3e-13, 1.86e-11, fl.SETTLE, 1, True)


def test_window_leakage_comes_from_the_states_before_and_after_the_edge():
    sequence = clock_sequence()
    (before, stored_before), (after, stored_after) = sequence.states["rise"]
    assert (before["CLK"], stored_before, after["CLK"], stored_after) == (False, False, True, True)
    states = [(before, False, 1e-9), (after, True, 3e-9), (before, True, 7e-9)]
    assert fl.state_leakage(sequence, "rise", states, "cell") == (1e-9, 3e-9)
    # the clear that ends the sequence leaves Q low with RN low
    (_, _), (cleared, stored) = sequence.states["clear"]
    assert not cleared["RN"] and not stored


def test_window_leakage_refuses_a_state_that_was_not_walked():
    sequence = clock_sequence()
    (before, _), _ = sequence.states["rise"]
    with pytest.raises(fl.FlopError, match="no leakage state .*CLK=1.* storing 1 for window rise"):
        fl.state_leakage(sequence, "rise", [(before, False, 1e-9)], "cell")
    with pytest.raises(fl.FlopError, match="window low9 has no edge"):
        fl.state_leakage(sequence, "low9", [], "cell")


def test_window_energy_takes_the_given_leakage_over_the_currents_at_its_ends():
    sequence = clock_sequence()
    window = next(item for item in sequence.windows if item.name == "rise")
    middle = sequence.middles["rise"]
    # 10 fC from VDD, 0.3 pF charged by 1.2 V in part of the window, a tail still flowing at its end
    measures = {"rise_charge": -10e-15 - 0.36e-12, "rise_initial": 0.0, "rise_final": 1.2,
                "rise_begin": -1e-9, "rise_end": -8e-6}
    stated = fl.window_energy(measures, sequence, "rise", 1.2, 3e-13, "cell", (1e-9, 2e-9))
    idle = 1e-9 * (middle - window.start) + 2e-9 * (window.end - middle)
    assert stated == pytest.approx(1.2 * 10e-15 - idle)
    tail = fl.window_energy(measures, sequence, "rise", 1.2, 3e-13, "cell")
    assert tail < stated - 1.2 * 7e-6 * (window.end - middle)


# The flop and its netlist

def test_flop_needs_a_clear_and_no_preset():
    cell = sdfrq()
    with pytest.raises(fl.FlopError, match="snarl_sdfrq_1: a flop with a preset"):
        fl.read_flop(replace(cell, preset="!SE"))
    with pytest.raises(fl.FlopError, match="snarl_sdfrq_1: a flop needs a clear"):
        fl.read_flop(replace(cell, clear=""))
    with pytest.raises(fl.FlopError, match="never stores both levels"):
        fl.read_flop(replace(cell, next_state="D & !D"))
    with pytest.raises(fl.FlopError, match="is not a flop"):
        fl.read_flop(Cell("snarl_inv_1", "logic", ("A", "Y", "VDD", "VSS"), ()))


@pytest.mark.parametrize("clear, words", [
    ("!RN & !SE", "must be one pin"),
    ("!D", "uses D, which next_state uses too"),
    ("!RN & RN", "never both asserted and released"),
])
def test_clear_that_the_races_cannot_release_alone_is_refused(clear, words):
    with pytest.raises(fl.FlopError, match=f"snarl_sdfrq_1: clear .*{words}"):
        fl.read_flop(replace(sdfrq(), clear=clear))


def test_clear_asserted_high_is_read():
    found = fl.read_flop(replace(sdfrq(), clear="RN"))
    assert (found.clear, found.released) == ((("RN", True),), (("RN", False),))


def test_inner_nodes_and_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Q VDD VSS\nX0 m A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "X1 Q m VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 m VSS 1f\n.ends cell\n")
    assert fl.inner_nodes(netlist, "cell") == ["m"]
    netlist.write_text(".subckt cell A Q VDD VSS\nL0 A Q 1n\n.ends\n")
    with pytest.raises(fl.FlopError, match="L0, which is not a device"):
        fl.inner_nodes(netlist, "cell")
    netlist.write_text(".subckt cell A Q VDD VSS\nC0 a:b VSS 1f\n.ends\n")
    with pytest.raises(fl.FlopError, match="net a:b"):
        fl.inner_nodes(netlist, "cell")
    with pytest.raises(fl.FlopError, match="no .subckt other"):
        fl.inner_nodes(netlist, "other")


def test_waveform_of_edges_closer_than_their_ramps_is_a_runt():
    slew = 0.6e-9
    points = fl.waveform(False, [fl.Move("A", True, 2e-9, slew), fl.Move("A", False, 2.5e-9, slew)], 1.2)
    assert max(volts for _, volts in points) == pytest.approx(0.6)
    full = fl.waveform(False, [fl.Move("A", True, 2e-9, slew)], 1.2)
    assert full == [(0.0, 0.0), pytest.approx((1.5e-9, 0.0)), pytest.approx((2.5e-9, 1.2))]


# Reading what ngspice printed

def test_read_trials_refuses_a_short_or_reordered_output():
    assert fl.read_trials(f"trial 0\nw_final = 1.2\n{END_MARK}\n", 1, "cell") == [{"w_final": 1.2}]
    with pytest.raises(DeckError, match="printed 1 trials, the deck has 2"):
        fl.read_trials(f"trial 0\nw_final = 1.2\n{END_MARK}\n", 2, "cell")
    with pytest.raises(DeckError, match="printed trial 1 where the deck has 0"):
        fl.read_trials(f"trial 1\n{END_MARK}\n", 1, "cell")
    with pytest.raises(DeckError, match="stopped before the end"):
        fl.read_trials("trial 0\n", 1, "cell")


def test_read_states_refuses_a_lost_state_and_a_missing_current():
    states = [({"A": True}, True, {})]
    assert fl.read_states(f"state 0\nleak = -4e-10\nheld = 1.19\n{END_MARK}\n", states, 1.2, "cell") == [4e-10]
    with pytest.raises(fl.FlopError, match="lost the stored 1"):
        fl.read_states(f"state 0\nleak = -4e-10\nheld = 0.3\n{END_MARK}\n", states, 1.2, "cell")
    with pytest.raises(DeckError, match="no supply current"):
        fl.read_states(f"state 0\nheld = 1.2\n{END_MARK}\n", states, 1.2, "cell")


# Servers and the scheduler

def fake_ngspice(tmp_path, monkeypatch, body):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text("#!/bin/sh\n" + body)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


ECHO = 'while read line; do case "$line" in "echo "*) echo "${line#echo }";; esac; done\n'


def test_server_answers_and_stops_on_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ECHO)
    server = fl.Server(tmp_path / "run", ["* deck"], "/pdk")
    assert "trial 0" in server.send(["echo trial 0"])
    server.close()
    fake_ngspice(tmp_path, monkeypatch, 'read line\necho "Error: unknown parameter (wl)"\necho "${line#echo }"\n' + ECHO)
    with pytest.raises(DeckError, match="unknown parameter"):
        fl.Server(tmp_path / "run", ["* deck"], "/pdk")


def test_server_that_exits_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(DeckError, match="stopped"):
        fl.Server(tmp_path / "run", ["* deck"], "/pdk")


class Counting:
    """A stand-in for a server that gives every trial its index in the deck as w_final."""
    runs = []

    def __init__(self, folder, lines, pdk_root):
        self.folder = folder

    def send(self, lines):
        count = sum(line.startswith("tran ") for line in lines)
        Counting.runs.append(count)
        return "".join(f"trial {k}\nw_final = {k}\n" for k in range(count)) + END_MARK + "\n"

    def close(self):
        pass


def context(tmp_path, workers=2):
    flop = fl.read_flop(sdfrq())
    return fl.Context(flop, tmp_path / "cell.spice", "/pdk", tmp_path, workers, (1e-11,) * 5, (1e-15,) * 5, Counting)


def probe_trial(gap):
    return fl.Trial(TT, (("D", False), ("SI", False), ("SE", False), ("CLK", False), ("RN", False)),
                    (fl.Move("D", True, 1e-9 + gap, 1e-11),), 3e-9, 1e-15, (fl.Window("w", 0.5e-9, 2.9e-9),))


def test_tasks_share_a_trial_and_go_on_with_their_own_results(tmp_path):
    Counting.runs = []
    shared, own = probe_trial(0.0), probe_trial(1e-12)

    def task(trials):
        first = yield trials
        second = yield [shared]
        return [result["w_final"] for result in first + second]

    work = context(tmp_path)
    done = fl.run_tasks(work, {"a": task([shared]), "b": task([own, shared])})
    assert work.transients == 2 and sum(Counting.runs) == 2
    assert len(done["a"]) == 2 and len(done["b"]) == 3


def test_a_failing_task_stops_the_run(tmp_path):
    def task():
        yield [probe_trial(0.0)]
        raise fl.FlopError("cell X setup of D rise at tt, point (1, 2): wrong")

    def other():
        for gap in range(50):
            yield [probe_trial(gap * 1e-12)]

    with pytest.raises(fl.FlopError, match=r"point \(1, 2\)"):
        fl.run_tasks(context(tmp_path), {"a": task(), "b": other()})


def test_tasks_that_wait_on_each_other_fail(tmp_path):
    def task():
        while True:
            yield []

    with pytest.raises(fl.FlopError, match="wait on one another"):
        fl.run_tasks(context(tmp_path), {"a": task(), "b": task()})


def test_characteriser_refuses_a_flop_without_next_state(tmp_path, capsys):
    text = (ROOT / "cells" / "library.toml").read_text()
    garbled = tmp_path / "library.toml"
    garbled.write_text(text.replace('next_state = "(SE & SI) | (!SE & D)"\n', "", 1))
    assert ch.main(["snarl_sdfrq_1", "--library", str(garbled), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "cell snarl_sdfrq_1: a flop cell needs next_state" in error


# Liberty text

@pytest.mark.parametrize("expr, text", [
    ("(SE & SI) | (!SE & D)", "(SE&SI)|(!SE&D)"),
    ("!RN", "!RN"),
    ("!(A | B) & C", "!(A|B)&C"),
    ("A ^ B ^ C", "A^B^C"),
    ("~A & 1", "!A&1"),
])
def test_liberty_expression(expr, text):
    assert liberty_expression(expr) == text


def test_combinational_library_has_no_flop_templates():
    item = ch.CellData("snarl_tap", "tap", 2.0)
    text = write_liberty(TT, {"snarl_tap": item}, ch.SLEWS_NS, ch.LOADS_PF)
    assert "constraint_3x3" not in text and "energy_5 " not in text


# The written Liberty of every corner

FAILS = re.compile(r"(\w+_constraint) \((\w+)\) \{.*?values \((.*?)\);\s*\}\s*/\* \1 fails at: (.*?) \*/"
                   r"(?:\s*/\* \1 edge of failure at (.*?) ns: Q wrong at (\S+) ns, right at (\S+) ns \*/)?", re.DOTALL)


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+(?:\.\d*)?(?:e-?\d+)?", text)]


@pytest.mark.parametrize("corner", ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"])
def test_every_constraint_lies_above_where_the_flop_fails(corner):
    # Where the edge of failure was searched (one point of every table at the typical
    # corner), the stated value lies above the greatest margin at which Q was wrong, and
    # everywhere above the greatest margin at which the search saw the constraint fail.
    path = ROOT / "lib" / f"snarl_{corner}.lib"
    library = read_liberty(path)
    cell = find_cell(library, "snarl_sdfrq_1")
    text = path.read_text()
    body = text[text.index("cell (snarl_sdfrq_1)"):]
    body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
    found = FAILS.findall(body)
    kinds = {group.attributes["timing_type"] for pin in cell.children("pin") for group in pin.children("timing")}
    assert {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"} <= kinds
    # setup and hold of three pins, recovery, removal, two pulses of the clock and one of the clear
    assert len(found) == 12 + 2 + 3
    grid = [ch.SLEWS_NS[k] for k in fl.CONSTRAINT_POINTS]
    for name, template, stated, failed, at, wrong, right in found:
        stated, failed = numbers(stated), numbers(failed)
        assert len(stated) == len(failed) == (3 if template == "pulse_3" else 9)
        assert all(value > edge for value, edge in zip(stated, failed)), (corner, name, stated, failed)
        assert bool(at) == corner.startswith("tt"), (corner, name, at)
        if at:
            slews = numbers(at)
            point = grid.index(slews[0]) * (1 if template == "pulse_3" else 3) + \
                (grid.index(slews[1]) if template != "pulse_3" else 0)
            assert float(wrong) < float(right) <= float(wrong) + fl.EDGE_RESOLUTION * 1e9 + 1e-9
            assert stated[point] > float(wrong), (corner, name, stated[point], wrong)
    clock_to_q = table(next(group for group in cell.children("pin", "Q")[0].children("timing")
                            if group.attributes["related_pin"] == '"CLK"' or group.attributes["related_pin"] == "CLK"),
                       "cell_rise")
    assert len(clock_to_q.values) == 5 and all(len(row) == 5 for row in clock_to_q.values)


@pytest.mark.parametrize("corner", ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"])
def test_energy_of_every_clock_and_clear_arc_is_positive(corner):
    cell = find_cell(read_liberty(ROOT / "lib" / f"snarl_{corner}.lib"), "snarl_sdfrq_1")
    groups = cell.children("pin", "Q")[0].children("internal_power")
    assert len(groups) == 2
    for group in groups:
        for name in ("rise_power", "fall_power"):
            if group.children(name):
                values = [value for row in table(group, name).values for value in row]
                assert len(values) == 25 and min(values) > 0, (corner, group.attributes["related_pin"], name)
