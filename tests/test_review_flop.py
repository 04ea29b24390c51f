"""Cases against the sequential Liberty and Verilog of snarl_sdfrq_1 that the characteriser
and its own tests do not cover."""

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from snarl.liberty import flop as fl
from snarl.liberty.characterise import LOADS_PF, SLEWS_NS
from snarl.liberty.deck import STEP, Corner
from snarl.liberty.read import find_cell, find_pin, line_table, read_liberty, table
from snarl.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SS = Corner("ss_1p08V_125C", "ss", 1.08, 125.0)
LIBERTY = ROOT / "lib" / "snarl_tt_1p20V_25C.lib"
MODEL = ROOT / "verilog" / "snarl_sdfrq_1.v"
PS = 1e-12


def netlist():
    path = ROOT / "build" / "extracted" / "snarl_sdfrq_1.spice"
    assert path.exists(), f"{path} is missing; signoff extract writes it"
    return path


def flop():
    return fl.read_flop(read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells"))


def race(name):
    return next(item for item in fl.races(flop()) if item.name == name)


def constraint(pin, timing_type, name, i, j, corner=TT):
    cell = find_cell(read_liberty(ROOT / "lib" / f"snarl_{corner.name}.lib"), "snarl_sdfrq_1")
    group = next(group for group in find_pin(cell, pin).children("timing")
                 if group.attributes["timing_type"] == timing_type)
    return table(group, name).values[i][j] * 1e-9


class Bench:
    """The characteriser's own trials of a race on one ngspice process."""

    def __init__(self, folder, options=fl.FINE, step=STEP, slews=None, corner=TT):
        self.flop, self.options, self.step, self.corner = flop(), options, step, corner
        self.settle = fl.SETTLE * fl.stretch(corner)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = fl.circuit(self.flop.cell, self.flop.output, corner, netlist(), pdk)
        self.server = fl.Server(folder, lines, pdk)
        self.slews = slews or [SLEWS_NS[k] * 1e-9 for k in fl.CONSTRAINT_POINTS]

    def run(self, trials):
        text = self.server.send(fl.commands(self.flop.cell, self.corner, trials))
        return fl.read_trials(text, len(trials), "review bench")

    def race(self, item, i, j, gaps, late=None):
        """The reference delay with ample margin and the outcome at each gap."""
        corner, settle, load = self.corner, self.settle, LOADS_PF[0] * 1e-12
        first = i if item.kind == "pulse" else 0
        ample = fl.ample(item, self.slews, first, j, settle)
        trial, trigger = fl.race_trial(self.flop, corner, item, self.slews, first, j, ample, 2 * settle, settle, load)
        result, = self.run([replace(trial, options=self.options, step=self.step)])
        reference = fl.outcome(result, item, corner.vdd, trigger, "reference").delay
        if late is None:
            late = fl.LATE * reference if reference is not None else 2 * settle
        outcomes = []
        for gap in gaps:
            probe, moment = fl.race_trial(self.flop, corner, item, self.slews, i, j, gap, late, settle, load)
            measured, = self.run([replace(probe, options=self.options, step=self.step)])
            outcomes.append(fl.outcome(measured, item, corner.vdd, moment, f"gap {gap * 1e12:.1f} ps"))
        return reference, outcomes

    def close(self):
        self.server.close()


# Constraints at the table's own simulator settings

@pytest.mark.parametrize("name, pin, timing_type, table_name", [
    ("setup of D rise (SI0_SE0_RN1)", "D", "setup_rising", "rise_constraint"),
    ("setup of D fall (SI0_SE0_RN1)", "D", "setup_rising", "fall_constraint"),
    ("hold of D fall (SI0_SE0_RN1)", "D", "hold_rising", "fall_constraint"),
    ("recovery of RN rise (capture 1)", "RN", "recovery_rising", "rise_constraint"),
])
def test_stated_constraint_holds_with_a_10_ps_step(tmp_path, name, pin, timing_type, table_name):
    # The probes once ran with reltol 3e-3, trtol 7 and a 50 ps largest step, and with the
    # options and the 10 ps step of the tables their stated values pushed Q out by 11 to 14 %.
    stated = constraint(pin, timing_type, table_name, 0, 0)
    bench = Bench(tmp_path / "fine")
    try:
        reference, (found,) = bench.race(race(name), 0, 0, [stated])
    finally:
        bench.close()
    assert found.correct
    push = found.delay / reference - 1
    assert fl.working(found.delay, reference), \
        f"{name} at {stated / PS:.1f} ps: Q {found.delay / PS:.1f} ps against {reference / PS:.1f} ps, {push:.1%}"


# Constraints in the input states and histories of ordinary use

def holds_at_stated(folder, item, stated, corner=TT):
    """Run a race at the table's value at point (0, 0) and hold it to the criterion."""
    bench = Bench(folder, corner=corner)
    try:
        reference, (found,) = bench.race(item, 0, 0, [stated])
    finally:
        bench.close()
    assert found.correct, f"{item.name}: Q stores the wrong level at the stated {stated / PS:.1f} ps"
    assert fl.working(found.delay, reference), \
        f"{item.name} at {stated / PS:.1f} ps: Q {found.delay / PS:.1f} ps against {reference / PS:.1f} ps, " \
        f"{found.delay / reference - 1:.1%}"


def test_stated_setup_of_d_falling_holds_with_si_high(tmp_path):
    # With SE low and SI high, N6 joins its stack node to the mux output, which then moves
    # more slowly than with SI low.
    item = race("setup of D fall (SI0_SE0_RN1)")
    word = tuple((pin, True if pin == "SI" else level) for pin, level in item.state.word)
    item = replace(item, side="SI1_SE0_RN1", state=replace(item.state, word=word))
    holds_at_stated(tmp_path / "si_high", item, constraint("D", "setup_rising", "fall_constraint", 0, 0))


def test_stated_recovery_holds_after_a_clock_pulse_in_reset(tmp_path):
    # A clock pulse with RN low leaves the stack nodes of the master keeper charged, where
    # the operating point with the clear asserted has them at ground.
    item = race("recovery of RN rise (capture 1)")
    item = replace(item, side="capture 1 after CLK in the clear", state=replace(item.state, pulsed=True))
    holds_at_stated(tmp_path / "pulsed", item, constraint("RN", "recovery_rising", "rise_constraint", 0, 0, SS), SS)


HISTORIES = pytest.mark.xfail(strict=True, reason="listed in signoff/pending as liberty:sdfrq_input_states")


@HISTORIES
def test_stated_hold_of_d_falling_holds_after_a_0_shifted_in(tmp_path):
    # The table's race starts from a 0 left by the clear. On a scan chain the 0 was shifted
    # in through SI with SE high before the capture.
    item = race("hold of D fall (SI0_SE0_RN1)")
    shifted = (("D", True), ("SI", False), ("SE", True), ("RN", True))
    item = replace(item, side="SI0_SE0_RN1 after SE1", state=replace(item.state, captured=shifted))
    holds_at_stated(tmp_path / "shifted", item, constraint("D", "hold_rising", "fall_constraint", 0, 0))


def test_stated_clear_pulse_clears_with_a_10_ps_step(tmp_path):
    # RN low for its stated 405.9 ps at 0.3294 ns with CLK high: with the tables' options
    # Q falls and comes back to 1, since the master was not yet cleared.
    cell = find_cell(read_liberty(LIBERTY), "snarl_sdfrq_1")
    group = next(group for group in find_pin(cell, "RN").children("timing")
                 if group.attributes["timing_type"] == "min_pulse_width")
    stated = line_table(group, "fall_constraint")[1][1] * 1e-9
    bench = Bench(tmp_path / "fine")
    try:
        _, (found,) = bench.race(race("pulse of RN fall (CLK1)"), 1, 0, [stated], late=3e-9)
    finally:
        bench.close()
    assert found.correct, f"RN low for {stated / PS:.1f} ps leaves Q at 1"


# A switching race that holds must leave no runt behind its crossing

def test_clear_pulse_that_holds_leaves_q_low(tmp_path):
    # At 217.5 ps with the probes' own settings a window that ends 1.5 clear delays after
    # RN rises sees Q low. Q then rises again by 17 % of the swing (30 % with a 10 ps step),
    # more than the 10 % that a standing output may move. Judged over the characteriser's
    # own window such a pulse must not hold, and at the stated width Q must stay low.
    cell = find_cell(read_liberty(LIBERTY), "snarl_sdfrq_1")
    group = next(group for group in find_pin(cell, "RN").children("timing")
                 if group.attributes["timing_type"] == "min_pulse_width")
    stated = line_table(group, "fall_constraint")[1][0] * 1e-9
    item, short = race("pulse of RN fall (CLK1)"), 217.5 * PS
    bench = Bench(tmp_path / "probe", fl.PROBE, fl.PROBE_STEP)
    try:
        reference, _ = bench.race(item, 0, 0, [])
        late = fl.judged_for(reference, fl.SETTLE)
        _, (runt, found) = bench.race(item, 0, 0, [short, stated], late=late)
        assert not fl.holds(runt, reference), f"RN low for {short / PS:.1f} ps holds"
        assert fl.holds(found, reference), f"RN low for the stated {stated / PS:.1f} ps does not hold"
        settle, load = fl.SETTLE, LOADS_PF[0] * 1e-12
        probe, moment = fl.race_trial(bench.flop, TT, item, bench.slews, 0, 0, stated, 3e-9, settle, load)
        after = fl.Window("w", moment + found.delay + 60 * PS, probe.stop - STEP)
        values, = bench.run([replace(probe, options=bench.options, step=bench.step, windows=(after,))])
    finally:
        bench.close()
    back = values["w_top"] / TT.vdd
    assert fl.standing(back), f"Q rises to {back:.1%} of the swing after the stated clear pulse"


# Constraints between the points of the grid

def interpolated(pin, timing_type, name, constrained, related):
    """What STA reads from a constraint table between its points, by linear interpolation."""
    cell = find_cell(read_liberty(LIBERTY), "snarl_sdfrq_1")
    group = next(group for group in find_pin(cell, pin).children("timing")
                 if group.attributes["timing_type"] == timing_type)
    grid = table(group, name)

    def between(axis, value):
        k = max(n for n in range(len(axis) - 1) if axis[n] <= value)
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    (i, u), (j, v) = between(grid.index_1, constrained), between(grid.index_2, related)
    rows = grid.values
    value = ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
             + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
    return value * 1e-9


# The centre searches raise a cell's corners for its centre only. On the edge of a
# cell, away from the centre, the chord can still read low.
BETWEEN_EDGE = pytest.mark.xfail(strict=True, reason="listed in signoff/pending as liberty:sdfrq_between_points")


@pytest.mark.parametrize("name, pin, timing_type, table_name, constrained, related", [
    ("hold of D fall (SI0_SE0_RN1)", "D", "hold_rising", "fall_constraint", 0.0186, 0.0966),
    pytest.param("hold of D rise (SI0_SE0_RN1)", "D", "hold_rising", "rise_constraint", 0.0186, 0.0966,
                 marks=BETWEEN_EDGE),
    # The table of D rising now takes SI high, which stays above SI low between the points.
    ("setup of D rise (SI0_SE0_RN1)", "D", "setup_rising", "rise_constraint", 0.6408, 0.0186),
    pytest.param("setup of D rise (SI1_SE0_RN1)", "D", "setup_rising", "rise_constraint", 0.6408, 0.0186,
                 marks=BETWEEN_EDGE),
])
def test_interpolated_constraint_holds_between_grid_points(tmp_path, name, pin, timing_type, table_name,
                                                           constrained, related):
    # With the probes' own options, so that only the 3 by 3 grid is at stake.
    value = interpolated(pin, timing_type, table_name, constrained, related)
    slews = [SLEWS_NS[0] * 1e-9, constrained * 1e-9, related * 1e-9]
    bench = Bench(tmp_path / "between", fl.PROBE, fl.PROBE_STEP, slews)
    try:
        reference, (found,) = bench.race(race(name), 1, 2, [value])
    finally:
        bench.close()
    assert found.correct
    assert fl.working(found.delay, reference), \
        f"{name} at {constrained} and {related} ns: table {value / PS:.1f} ps, Q {found.delay / PS:.1f} ps " \
        f"against {reference / PS:.1f} ps, {found.delay / reference - 1:.1%}"


# Energy of the clock arc into a large load

def test_clock_to_q_rise_energy_at_the_largest_load_is_that_of_a_settled_window(tmp_path):
    # The leakage after the edge is taken from the supply current at the window's end,
    # where Q is still charging a large load, so the tail of that charge is taken off too.
    cell = find_cell(read_liberty(LIBERTY), "snarl_sdfrq_1")
    group = next(group for group in find_pin(cell, "Q").children("internal_power")
                 if group.attributes.get("related_pin") in ("CLK", '"CLK"'))
    stated = table(group, "rise_power").values[0][4] * 1e-12

    item, load = flop(), LOADS_PF[4] * 1e-12
    bench = Bench(tmp_path / "energy")
    try:
        sequence = fl.timing_sequence(item, TT, SLEWS_NS[0] * 1e-9, load, SLEWS_NS[0] * 1e-9, fl.SETTLE, 4, True)
        values, = bench.run([sequence.trial(load)])
    finally:
        bench.close()
    idle = sum(fl.window_energy(values, sequence, name, TT.vdd, load, "idle") for name in ("idle1", "idle0")) / 2
    settled = fl.window_energy(values, sequence, "rise", TT.vdd, load, "rise") - idle
    assert stated == pytest.approx(settled, abs=2e-15), \
        f"Liberty {stated * 1e15:.2f} fJ, settled window {settled * 1e15:.2f} fJ"


# The Verilog model against the cell where the checks allow a negative limit

BENCH = """`timescale 1ns/1ps
module review_tb;
	reg D, SI, SE, CLK, RN;
	wire Q;
	snarl_sdfrq_1 dut (.D(D), .SI(SI), .SE(SE), .CLK(CLK), .RN(RN), .Q(Q));
	initial begin
		{{D, SI, SE, CLK, RN}} = 5'b00000;
		#1 RN = 1'b1;
		#1 {first};
		#{gap} {second};
		#2 $display("Q %b", Q);
		$finish;
	end
endmodule
"""


def model_stores(tmp_path, first, gap_ns, second, prelude=""):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not installed"
    bench = tmp_path / "review_tb.v"
    text = BENCH.format(first=first, gap=f"{gap_ns:.4f}", second=second)
    bench.write_text(text.replace("#1 RN = 1'b1;", prelude or "#1 RN = 1'b1;"))
    subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(bench), str(MODEL)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run([vvp, "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True,
                            text=True).stdout
    return re.search(r"Q (\S)", output).group(1)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as view:verilog_negative_checks")
def test_model_captures_as_the_cell_when_rn_is_released_after_the_clock(tmp_path):
    # Recovery at (0.3294, 0.3294) ns is -164 ps and removal 442 ps, so RN may rise 100 ps
    # after CLK with no violation. The cell then stores D; the model keeps the clear.
    assert constraint("RN", "recovery_rising", "rise_constraint", 1, 1) < -100 * PS
    bench = Bench(tmp_path / "cell")
    try:
        reference, (found,) = bench.race(race("recovery of RN rise (capture 1)"), 1, 1, [-100 * PS], late=2e-9)
    finally:
        bench.close()
    assert found.correct and fl.working(found.delay, reference)
    prelude = "D = 1'b1;"
    assert model_stores(tmp_path, "CLK = 1'b1", 0.1, "RN = 1'b1", prelude) == "1"


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as view:verilog_negative_checks")
def test_model_captures_as_the_cell_when_d_rises_inside_the_negative_hold(tmp_path):
    # Setup at (0.3294, 0.3294) ns is 186 ps and hold -122 ps, so D may rise 100 ps before
    # CLK with no violation. The cell then keeps the old level; the model takes the new.
    setup = constraint("D", "setup_rising", "rise_constraint", 1, 1)
    hold = constraint("D", "hold_rising", "rise_constraint", 1, 1)
    assert -hold > 100 * PS and setup > 100 * PS
    bench = Bench(tmp_path / "cell")
    try:
        _, (found,) = bench.race(race("setup of D rise (SI0_SE0_RN1)"), 1, 1, [100 * PS], late=2e-9)
    finally:
        bench.close()
    assert not found.correct
    assert model_stores(tmp_path, "D = 1'b1", 0.1, "CLK = 1'b1") == "0"


# The failure edge where the probes were not monotonic

def drive(task, behaviour):
    """Run a point's search against a made-up cell: behaviour(gap) gives (Q right, delay)
    of a setup race, and the reference is the trial with the widest gap."""
    trials = next(task)
    try:
        while True:
            results = []
            for trial in trials:
                first, second = trial.moves[-2:]
                gap = second.time - first.time
                right, delay = behaviour(gap)
                cross = second.time + delay
                results.append({"w_initial": 0.0, "w_final": 1.2 if right else 0.0, "w_first": cross,
                                "w_last": cross, "w_top": 1.2, "w_bottom": 0.0, "w_back": 1.2 if right else 0.0})
            trials = task.send(results)
    except StopIteration as stop:
        return stop.value


def test_failure_edge_is_not_below_a_margin_where_q_was_seen_wrong():
    # Q is wrong from 125 to 140 ps, right but late from 100 to 125 ps and on time above.
    def behaviour(gap):
        if gap >= 140 * PS:
            return True, 220 * PS
        if gap >= 125 * PS:
            return False, 220 * PS
        if gap >= 100 * PS:
            return True, 300 * PS
        return False, 220 * PS

    context = fl.Context(flop(), Path("cell.spice"), "/pdk", Path("."), 1,
                         tuple(value * 1e-9 for value in SLEWS_NS), tuple(value * 1e-12 for value in LOADS_PF))
    task = fl.point_task(context, TT, race("setup of D rise (SI0_SE0_RN1)"), 0, 0, fl.Start(), True)
    try:
        found = drive(task, behaviour)
    except fl.FlopError as error:
        assert "not monotonic" in str(error)
        return
    assert found.constraint.high >= 140 * PS
    assert found.failure.low >= 125 * PS, \
        f"Q was wrong up to 140 ps, and the failure edge is stated at {found.failure.low / PS:.1f} ps"


# Clears that the characteriser cannot serve

@pytest.mark.parametrize("clear", ["!RN & !SE", "!D"])
def test_clear_sharing_a_pin_with_next_state_is_refused_with_the_cell_named(clear):
    # cells/library.toml takes both. With "!RN & !SE" every trial holds RN low as the
    # released level and SE high, and with "!D" the races of D are left out.
    cell = replace(read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells"), clear=clear)
    with pytest.raises(fl.FlopError, match="snarl_sdfrq_1"):
        found = fl.read_flop(cell)
        print(f"clear {clear!r}: data {found.data}, released {found.released}")
