"""The largest step of a table transient against a 10 ps step, on the extracted netlists at
the typical corner. Each cell kind is run at the point where the step is largest: the
slowest slew (1.263 ns) into the largest load (0.3 pF times the drive), both edges. The
buffers keep the 10 ps step."""

import os
from dataclasses import replace
from pathlib import Path

import pytest

from snarl.liberty import characterise as ch
from snarl.liberty import deck
from snarl.liberty import flop as fl
from snarl.liberty.arcs import arcs
from snarl.liberty.deck import LEAD, SIDE_LOAD, STEP, Corner, grid, read_timing, timing_deck, write_run
from snarl.netlist import read_cell, read_library

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [s * 1e-9 for s in ch.SLEWS_NS]
SLOWEST, LARGEST = len(ch.SLEWS_NS) - 1, len(ch.LOADS_PF) - 1
PS, FJ = 1e-12, 1e-15


def pdk_root():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    return pdk


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.exists(), f"{path} is missing; signoff extract writes it"
    return path


def assert_close(ours, fine, where):
    """Delay and slew within 2 % or 2 ps, whichever is larger, and energy within 5 %."""
    for name in ("delay", "slew"):
        assert abs(ours[name] - fine[name]) <= max(0.02 * abs(fine[name]), 2 * PS), \
            f"{where}: {name} {ours[name] / PS:.2f} ps against {fine[name] / PS:.2f} ps with 10 ps"
    assert abs(ours["energy"] - fine["energy"]) <= 0.05 * abs(fine["energy"]), \
        f"{where}: energy {ours['energy'] / FJ:.4f} fJ against {fine['energy'] / FJ:.4f} fJ with 10 ps"


# Combinational cells

def slowest_point(folder, name, family_name):
    """Delay, slew and energy of both edges at slew 1.263 ns into 0.3 pF times the drive, as
    the characteriser takes them, with an edge that has not settled run again on a longer
    window; and the largest steps of the transients."""
    pdk = pdk_root()
    view = read_cell(name, cells_dir=ROOT / "cells")
    drive = read_library(ROOT / "cells" / "library.toml")["cell"][name].get("drive", 1)
    loads = [c * drive * 1e-12 for c in ch.LOADS_PF]
    family = next(found for arc in arcs(view) for found in arc.families if found.name == family_name)
    sides = [o.lower() for o in view.outputs if o != family.output]
    names = ch.TIMING_NAMES + tuple(f"side_{o}" for o in sides) + tuple(f"start_{o}" for o in sides)
    todo = [point for point in grid(SLEWS, loads, drive) if (point.slew, point.load) == (SLOWEST, LARGEST)]
    found, steps = {}, set()
    for attempt in range(ch.RETRIES + 1):
        run = folder / f"try{attempt}"
        write_run(run, timing_deck(view, family, TT, extracted(name), pdk, SLEWS, loads, todo), pdk)
        steps |= {deck.table_step(point.stop, name) for point in todo}
        again = []
        for point, (values, problem) in zip(todo, read_timing(ch.run_ngspice(run), todo, names, name)):
            assert problem is None, (point, problem)
            if ch.unsettled(family, point, values, TT):
                edge_end = LEAD + SLEWS[point.slew] / 0.6
                again.append(replace(point, stop=edge_end + ch.STRETCH * (point.stop - edge_end)))
                continue
            found[point.edge] = values | {"energy": ch.energy(values, point, TT.vdd, SLEWS[point.slew],
                                                              loads[point.load], sides, SIDE_LOAD)}
        todo = again
        if not todo:
            break
    assert not todo, f"{name} {family_name}: {todo} never settled"
    return found, steps


# the side state whose energy moves most at that point with the table's own step
@pytest.mark.parametrize("name, family", [
    ("snarl_inv_1", "A-Y-none"),
    ("snarl_dxor2_1", "A_N-Z_N-A1_B0_B_N0"),
    ("snarl_dcarry_1", "C_N-CO-A_N0_B_N1_P_N0"),
    ("snarl_trc_1", "X0-Z1-X10_Y00_Y11"),
])
def test_table_step_at_the_slowest_slew_into_the_largest_load(tmp_path, monkeypatch, name, family):
    ours, steps = slowest_point(tmp_path / "table", name, family)
    assert steps == {deck.LARGEST_STEP} and deck.LARGEST_STEP > STEP
    monkeypatch.setattr(deck, "table_step", lambda span, cell="": STEP)
    fine, steps = slowest_point(tmp_path / "fine", name, family)
    assert steps == {STEP}
    for edge in ("rise", "fall"):
        assert_close(ours[edge], fine[edge], f"{name} {family}, input {edge}")


@pytest.mark.parametrize("name", deck.FIXED_STEP_CELLS)
def test_buffers_keep_the_10_ps_step(name):
    assert deck.table_step(6.5e-9, name) == STEP
    assert deck.table_step(6.5e-9, "snarl_inv_1") == deck.LARGEST_STEP


# The flip-flop's clock arc

def test_flop_long_step_at_the_slowest_slew_into_the_largest_load(tmp_path):
    """CLK to Q of snarl_sdfrq_1 in the timing sequence of slew 1.263 ns into 0.3 pF, with
    energies less the leakage of the walked states, as the characteriser takes them."""
    pdk, netlist = pdk_root(), extracted("snarl_sdfrq_1")
    cell = read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells")
    flop, load, quick = fl.read_flop(cell), ch.LOADS_PF[LARGEST] * 1e-12, SLEWS[0]
    sequence = fl.timing_sequence(flop, TT, SLEWS[SLOWEST], load, quick, fl.SETTLE, 1, False)
    nodes = fl.inner_nodes(netlist, cell.name)
    walks = fl.leakage_sequences(flop, TT, quick, fl.SETTLE, nodes)
    trials = [sequence.trial(load, fl.LONG_STEP), sequence.trial(load, STEP)]
    trials += [walk.trial(ch.LOADS_PF[0] * 1e-12, fl.LEAKAGE_STEP) for walk, _ in walks]
    server = fl.Server(tmp_path / "trials", fl.circuit(cell, flop.output, TT, netlist, pdk), pdk)
    try:
        ours, fine, *walked = fl.read_trials(server.send(fl.commands(cell, TT, trials)), len(trials), "sdfrq")
    finally:
        server.close()

    states = [(levels, stored, {node: fl.measured(values, f"{name}_node{k}", "walk") for k, node in enumerate(nodes)})
              for (_, walk), values in zip(walks, walked) for name, levels, stored in walk]
    write_run(tmp_path / "leakage", fl.leakage_deck(flop, TT, netlist, pdk, states, nodes), pdk)
    powers = fl.read_states(ch.run_ngspice(tmp_path / "leakage"), states, TT.vdd, "sdfrq leakage")
    leakage = [(levels, stored, power) for (levels, stored, _), power in zip(states, powers)]

    def figures(values, window):
        assert not fl.late_windows(sequence, values, TT.vdd, "sdfrq")
        delay, slew = fl.window_timing(values, sequence, window, "sdfrq")
        spent = fl.window_energy(values, sequence, window, TT.vdd, load, "sdfrq",
                                 fl.state_leakage(sequence, window, leakage, "sdfrq"))
        return {"delay": delay, "slew": slew, "energy": spent}

    assert fl.LONG_STEP > STEP
    for window in ("rise", "fall"):
        assert_close(figures(ours, window), figures(fine, window), f"snarl_sdfrq_1 CLK to Q, window {window}")
