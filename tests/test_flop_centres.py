"""The committed constraint tables of snarl_sdfrq_1 at the centre of every table cell, where
linear interpolation reads the mean of the cell's corners, simulated with the tables' options."""

import os
from pathlib import Path

import pytest

from snarl.liberty import flop as fl
from snarl.liberty.characterise import LOADS_PF, SLEWS_NS, TIMING_TYPES, read_corners
from snarl.liberty.read import find_cell, find_pin, line_table, read_liberty, table
from snarl.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12


def stated_table(cell, race):
    """The committed table of a race's group, as rows of seconds (one column for a pulse)."""
    group = next(group for group in find_pin(cell, race.pin).children("timing")
                 if group.attributes["timing_type"] == TIMING_TYPES[race.kind])
    name = f"{race.edge}_constraint"
    if race.kind == "pulse":
        _, values = line_table(group, name)
        return [[value * 1e-9] for value in values]
    return [[value * 1e-9 for value in row] for row in table(group, name).values]


def centre_probe(context, corner, race, value, slews, j):
    probing = fl.Probing(context, corner, race, slews, 1, j, f"{race.name} at {corner.name}")
    reference, = yield from probing.references((fl.FINE,))
    probe, = yield from probing.run([value], fl.FINE, reference)
    return probe.outcome, reference


def late_centres(corner_name):
    """Every race and table cell whose interpolated value does not hold, with its push-out."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    netlist = ROOT / "build" / "extracted" / "snarl_sdfrq_1.spice"
    assert netlist.exists(), f"{netlist} is missing; signoff extract writes it"
    corner = next(item for item in read_corners(ROOT / "signoff" / "snarl.limits.toml") if item.name == corner_name)
    cell = find_cell(read_liberty(ROOT / "lib" / f"snarl_{corner.name}.lib"), "snarl_sdfrq_1")
    flop = fl.read_flop(read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells"))
    slews = tuple(value * 1e-9 for value in SLEWS_NS)
    grid = [slews[k] for k in fl.CONSTRAINT_POINTS]
    folder = ROOT / "build" / "test_centres" / corner.name
    context = fl.Context(flop, netlist, pdk, folder, 2, slews, tuple(value * 1e-12 for value in LOADS_PF), fl.Server)
    tasks = {}
    for race in fl.races(flop):
        pulse = race.kind == "pulse"
        stated = stated_table(cell, race)
        for i, j in fl.centres(pulse):
            constrained, related = (grid[i] + grid[i + 1]) / 2, (grid[j] + grid[j + 1]) / 2
            value = fl.interpolated(stated, (i, j), pulse)
            at = [slews[0], constrained, constrained if pulse else related]
            tasks[race, (i, j), value] = centre_probe(context, corner, race, value, at, 1 if pulse else 2)
    try:
        done = fl.run_tasks(context, tasks)
    finally:
        context.close()
    late = []
    for (race, cell_index, value), (found, reference) in done.items():
        if not centre_holds(found, reference):
            share = f"{found.delay / reference - 1:.1%}" if found.delay and reference else "wrong"
            late.append(f"{race.name}, cell {cell_index}: {value / PS:.1f} ps, push-out {share}")
    return len(done), late


def centre_holds(found, reference):
    return fl.holds(found, reference)


def test_centre_judge_fails_just_past_the_criterion():
    reference = 200 * PS
    assert not centre_holds(fl.Outcome(True, reference * 1.105, 0.0), reference)
    assert centre_holds(fl.Outcome(True, reference * 1.095, 0.0), reference)


@pytest.mark.parametrize("corner", ["tt_1p20V_25C", "ss_1p08V_125C"])
def test_interpolation_holds_at_every_cell_centre(corner):
    count, late = late_centres(corner)
    # every race, left out of the search or not: 36 races with 4 cells and 6 pulse races with 2
    assert count == 36 * 4 + 6 * 2
    assert not late, "\n".join(late)
