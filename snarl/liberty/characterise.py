"""Characterise the library at each corner and write one Liberty file per corner.

The netlists are the ones `signoff extract` writes, so that we simulate what signoff
re-simulates. Every arc family and every cell's leakage is one ngspice process with
one thread, run from a folder of its own, and the processes are shared over the
cores. A run that fails or a measure that does not resolve stops the whole run with
the cell, arc and point named, and no Liberty file is written.
"""

import argparse
import itertools
import os
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from snarl.liberty import flop as flop_module
from snarl.liberty.arcs import arcs, input_states, when
from snarl.liberty.deck import (LEAD, SIDE_LOAD, TIMING_NAMES, Corner, DeckError, grid, leakage_deck,
                                read_leakage, read_timing, timing_deck, write_run)
from snarl.liberty.search import Garbled, Outside, Unbracketed, bracketed
from snarl.liberty.writer import write_liberty
from snarl.netlist import STATE, NetlistError, read_cell, read_library

SLEWS_NS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)
SHARED_POINT = (1, 1)
SEARCH_STEPS = 8
SETTLED = 0.02
RETRIES = 3
STRETCH = 4
SLOW_CORNER_STRETCH = 2


class CharacteriseError(RuntimeError):
    pass


@dataclass
class ArcData:
    pin: str
    output: str
    sense: str
    tables: dict[str, list[list[float]]] = field(default_factory=dict)
    timing_type: str = "combinational"


@dataclass
class ConstraintData:
    """A constraint of pin against related. Beside each table: the greatest margin at which
    the search saw the cell fail at each point, the edge of failure where it was searched
    as (point, low, high), and the amount that each cell's corners were raised by."""
    pin: str
    related: str
    timing_type: str
    tables: dict[str, list] = field(default_factory=dict)
    failures: dict[str, list] = field(default_factory=dict)
    edges: dict[str, tuple | None] = field(default_factory=dict)
    raised: dict[str, dict] = field(default_factory=dict)


@dataclass
class CellData:
    name: str
    kind: str
    area: float
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    functions: dict = field(default_factory=dict)
    drive: int = 1
    pass_inputs: tuple[str, ...] = ()
    loads: tuple[float, ...] = ()
    arcs: list[ArcData] = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list[tuple[str, float]] = field(default_factory=list)
    max_capacitance: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    storage: dict = field(default_factory=dict)
    clock: str = ""
    constraints: list[ConstraintData] = field(default_factory=list)
    pin_power: dict = field(default_factory=dict)


# Corners and views

def read_corners(path="signoff/snarl.limits.toml") -> list[Corner]:
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such limits file, so there are no corners") from None
    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise CharacteriseError(f"{path}: a corner has no {error.args[0]}") from None
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]] entries")
    return corners


def lef_area(path: Path) -> float:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no LEF, so the cell has no area") from None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 6)
    raise CharacteriseError(f"{path}: no SIZE line")


def extraction_config(config: str, out: Path) -> Path:
    """The sign-off configuration without its extracted key, which names the very netlists
    that signoff extract is to write."""
    try:
        with open(config, "rb") as stream:
            settings = tomllib.load(stream)
    except FileNotFoundError:
        raise CharacteriseError(f"{config}: no such configuration") from None
    library = settings.get("library", {})
    if "layout" not in library or "schematic" not in library:
        raise CharacteriseError(f"{config}: [library] names no layout or schematic")

    # cells not drawn yet are left out, or signoff extract fails on them
    drawn = [cell for cell in library.get("cells", [])
             if Path(library["layout"].format(cell=cell)).exists()
             and Path(library["schematic"].format(cell=cell)).exists()]
    lines = [f"# Written by snarl/liberty from {config} for signoff extract.",
             f"include = {_toml(settings['include'])}" if "include" in settings else "", "[library]",
             f"cells = {_toml(drawn)}"]
    for key in ("layout", "schematic", "tap"):
        if key in library:
            lines.append(f"{key} = {_toml(library[key])}")
    out.mkdir(parents=True, exist_ok=True)
    path = out / "extract.toml"
    path.write_text("\n".join(line for line in lines if line) + "\n")
    return path


def _toml(value):
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def extract(config: str, cells: list[str], out: Path, netlists: Path):
    """Extract every cell of the configuration that has a layout, so that signoff finds each
    netlist it is told to simulate, and check that the characterised cells are among them."""
    command = ["signoff", "extract", str(extraction_config(config, out)), "--out", str(out / "extract"),
               "--to", str(netlists)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacteriseError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    for cell in cells:
        if not (netlists / f"{cell}.spice").exists():
            raise CharacteriseError(f"signoff extract wrote no netlist for {cell}")


# Running

def run_ngspice(folder: Path) -> str:
    """What ngspice printed on stdout. An error on stderr stops the run, except a measure's
    own complaint, which stdout repeats as a failed measure of its point."""
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    for line in result.stderr.splitlines():
        if line.lstrip().lower().startswith("error") and "measure" not in line.lower():
            raise DeckError(f"ngspice: {line.strip()}; see {folder / 'ngspice.log'}")
    return result.stdout


@dataclass(frozen=True)
class Job:
    cell: str
    corner: Corner
    family: object = None


def _run_job(job, context):
    cell = context["cells"][job.cell]
    corner, pdk_root = job.corner, context["pdk_root"]
    netlist = (context["netlists"] / f"{job.cell}.spice").resolve()
    runs = context["out"] / "runs" / corner.name / job.cell
    if job.family is None:
        states = input_states(cell)
        folder = runs / "leakage"
        write_run(folder, leakage_deck(cell, states, corner, netlist, pdk_root), pdk_root)
        where = f"{job.cell} leakage at {corner.name}"
        return read_leakage(run_ngspice(folder), len(states), where)

    # A point whose output has not settled is run again with a longer window, a fixed
    # number of times. Any other failure stops the run at once.
    family = job.family
    drive = context["drives"][job.cell]
    slews = [s * 1e-9 for s in SLEWS_NS]
    loads = [c * drive * 1e-12 for c in LOADS_PF]
    where = f"{job.cell} arc {family.pin} to {family.output} ({family.name}) at {corner.name}"
    sides = [o.lower() for o in cell.outputs if o != family.output]
    names = TIMING_NAMES + tuple(f"side_{o}" for o in sides) + tuple(f"start_{o}" for o in sides)
    done = {}
    planned = grid(slews, loads, drive, SLOW_CORNER_STRETCH if corner.process == "ss" else 1)
    todo = planned
    for attempt in range(RETRIES + 1):
        folder = runs / family.name / f"try{attempt}"
        write_run(folder, timing_deck(cell, family, corner, netlist, pdk_root, slews, loads, todo), pdk_root)
        results = read_timing(run_ngspice(folder), todo, names, where)
        again = []
        for point, (values, problem) in zip(todo, results):
            at = f"{where}, slew {point.slew}, load {point.load}, input {point.edge}"
            late = unsettled(family, point, values, corner) if "final" in values else None
            if late and attempt < RETRIES:
                edge_end = LEAD + slews[point.slew] / 0.6
                again.append(replace(point, stop=edge_end + STRETCH * (point.stop - edge_end)))
            elif late or problem:
                raise DeckError(f"{at}: {late or problem}")
            else:
                values = dict(values)
                values["energy"] = energy(values, point, corner.vdd, slews[point.slew], loads[point.load],
                                          sides, SIDE_LOAD)
                done[(point.slew, point.load, point.edge)] = (point, values)
        if not again:
            break
        todo = again
    chosen = [done[(p.slew, p.load, p.edge)] for p in planned]
    return [point for point, _ in chosen], [record for _, record in chosen]


def unsettled(family, point, record, corner):
    rising = (point.edge == "rise") == (family.sense == "positive")
    target = corner.vdd if rising else 0.0
    if abs(record["final"] - target) > SETTLED * corner.vdd:
        return f"the output ends at {record['final']:.3f} V, not settled"
    return None


def run_jobs(jobs, context, workers):
    results = {}
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_job, job, context): job for job in jobs}
        for future, job in futures.items():
            try:
                results[job] = future.result()
            except (DeckError, OSError) as error:
                errors.append(str(error))
                pool.shutdown(cancel_futures=True)
                break
    if errors:
        raise CharacteriseError(errors[0])
    return results


# Tables

def energy(record, point, vdd, slew, load, sides, side_load):
    """Energy (joules) from VDD over the transient, less the leakage of the states before and
    after the edge and the charge that VDD put on the loads, shared among the outputs that
    switched so that a power tool summing the arcs counts it once."""
    middle = LEAD + slew / 0.6 / 2
    leakage = -vdd * (record["begin"] * middle + record["held"] * (point.stop - middle))
    spent = -vdd * record["charge"] - leakage
    spent -= vdd * load * max(record["final"] - record["start"], 0.0)
    switched = 1
    for side in sides:
        swing = record[f"side_{side}"] - record[f"start_{side}"]
        spent -= vdd * side_load * max(swing, 0.0)
        if abs(swing) > vdd / 2:
            switched += 1
    return spent / switched


def slowest(candidates):
    """The record with the longest delay; ties keep the first."""
    best = None
    for candidate in candidates:
        if best is None or candidate["delay"] > best["delay"]:
            best = candidate
    return best


def arc_tables(arc, results, corner, where):
    vdd = corner.vdd
    shape = (len(SLEWS_NS), len(LOADS_PF))
    by_edge = {"rise": {}, "fall": {}}
    inputs = {"rise": [], "fall": []}
    for family in arc.families:
        points, records = results[family]
        for point, record in zip(points, records):
            rising = (point.edge == "rise") == (family.sense == "positive")
            edge = "rise" if rising else "fall"
            by_edge[edge].setdefault((point.slew, point.load), []).append(record)
            if (point.slew, point.load) == SHARED_POINT:
                inputs[point.edge].append(abs(record["input"]) / vdd)
    tables = {}
    for edge in ("rise", "fall"):
        if not by_edge[edge]:
            continue
        cell_table, slew_table, power_table = ([[0.0] * shape[1] for _ in range(shape[0])] for _ in range(3))
        for (i, j), records in by_edge[edge].items():
            worst = slowest(records)
            cell_table[i][j] = worst["delay"]
            slew_table[i][j] = worst["slew"]
            power_table[i][j] = statistics.fmean(r["energy"] for r in records)
        if len(by_edge[edge]) != shape[0] * shape[1]:
            raise CharacteriseError(f"{where}: the output {edge} table is not full")
        tables[f"cell_{edge}"] = cell_table
        tables[f"{edge}_transition"] = slew_table
        tables[f"{edge}_power"] = power_table
    return tables, inputs


def max_capacitance(transitions, loads, limit, where):
    """Load (pF) at which the output transition (ns) at the fastest input slew reaches the
    limit, and a note. transitions holds the rise and fall transition tables of the output.

    Where the transition stays below the limit up to the largest load, the largest load
    is the value, as in the kit's Liberty, because past the tables we know nothing, and
    the note says how far the transition got there."""
    def transition(load):
        return max(_interpolate(loads, table[0], load) for table in transitions)

    try:
        value = bracketed(transition, loads[0], loads[-1], limit, SEARCH_STEPS,
                          "the output transition at the fastest input", " pF", " ns")
        return value, f"the output transition reaches {limit:g} ns here"
    except Outside as miss:
        if miss.side == "high":
            return loads[-1], f"the largest load of the tables, where {miss}"
        raise CharacteriseError(f"{where}: {miss}") from None


def _interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            share = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + share * (ys[k + 1] - ys[k])
    raise ValueError(f"{x:g} lies outside the table")


# Whole library

def characterise(names, corners, out: Path, config: str, workers: int, library_path="cells/library.toml",
                 cells_dir="cells", lef_dir=Path("build/lef"), netlists=Path("build/extracted"), every_race=False):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = read_library(library_path)
    cells, flops = {}, {}
    data = {}
    for name in names:
        entry = library["cell"].get(name)
        if entry is None:
            raise CharacteriseError(f"cell {name} is not in {library_path}")
        kind = entry["kind"]
        area = lef_area(lef_dir / f"{name}.lef")
        if kind in ("tap", "fill"):
            data[name] = CellData(name, kind, area)
            continue
        if kind not in ("logic", "tie", "flop"):
            raise CharacteriseError(f"cell {name}: kind {kind} has no Liberty yet")
        cell = read_cell(name, cells_dir, library)
        if kind == "flop":
            flops[name] = cell
            storage = {"next_state": cell.next_state, "clocked_on": cell.clock, "clear": cell.clear}
            data[name] = CellData(name, kind, area, cell.inputs, cell.outputs, dict(cell.functions),
                                  storage={key: value for key, value in storage.items() if value},
                                  clock=cell.clock)
            continue
        cells[name] = cell
        # inputs that drive channels, which the Liberty says in a comment
        passing = tuple(pin for pin in cell.inputs
                        if any(pin in (device.source, device.drain) for device in cell.devices))
        data[name] = CellData(name, kind, area, cell.inputs, cell.outputs, dict(cell.functions),
                              entry.get("drive", 1), passing)

    # extraction and runs
    simulated = sorted(cells)
    if simulated or flops:
        extract(config, sorted(cells) + sorted(flops), out, netlists)
    drives = {name: data[name].drive for name in simulated}
    context = {"cells": cells, "pdk_root": pdk_root, "out": out, "drives": drives, "netlists": netlists}
    jobs = []
    cell_arcs = {name: arcs(cells[name]) if cells[name].kind == "logic" else [] for name in simulated}
    for corner in corners:
        for name in simulated:
            jobs.append(Job(name, corner))
            jobs += [Job(name, corner, family) for arc in cell_arcs[name] for family in arc.families]
    results = run_jobs(jobs, context, workers)

    # flip-flops, each searched at every corner at once
    stored = {}
    for name, cell in sorted(flops.items()):
        started = time.monotonic()
        netlist = (netlists / f"{name}.spice").resolve()
        race_file = Path(cells_dir) / f"{name}.races"
        slews, loads = [s * 1e-9 for s in SLEWS_NS], [c * 1e-12 for c in LOADS_PF]
        try:
            found = flop_module.races(flop_module.read_flop(cell))
            planned_on = flop_module.fingerprint(netlist, slews, loads)
            roles = None
            if not every_race:
                if not race_file.exists():
                    raise CharacteriseError(f"{race_file}: no race file; python3 -m snarl.liberty {name} "
                                            "--every-race writes it")
                roles = flop_module.read_roles(race_file, found, [corner.name for corner in corners], planned_on)
            stored[name] = flop_module.characterise_flop(
                cell, corners, netlist, pdk_root, out / "runs", workers, slews, loads,
                lambda folder: run_ngspice(folder), roles=roles)
            if every_race:
                tables = {corner.name: stored[name][1][corner.name]["races"] for corner in corners}
                planned, notes = flop_module.plan_roles(found, tables)
                race_file.write_text(flop_module.roles_text(name, found, planned, notes,
                                                            [corner.name for corner in corners], planned_on))
                print(f"wrote {race_file}", flush=True)
        except (flop_module.FlopError, Unbracketed, Garbled, DeckError, OSError) as error:
            raise CharacteriseError(str(error)) from None
        context = stored[name][2]
        print(f"{name}: {context.transients} transients in {context.batches} batches at {len(corners)} corners "
              f"on {workers} cores in {time.monotonic() - started:.0f} s", flush=True)
        for corner in corners:
            counts = ", ".join(f"{context.counts.get((corner.name, purpose), 0)} {purpose} "
                               f"({context.seconds.get((corner.name, purpose), 0.0):.0f} s)"
                               for purpose in flop_module.PURPOSES)
            print(f"{name} at {corner.name}: {counts}", flush=True)

    libraries = {}
    for corner in corners:
        view = {}
        for name in names:
            if name in cells:
                view[name] = corner_view(data[name], cells[name], cell_arcs[name], results, corner)
            elif name in stored:
                flop, found, _ = stored[name]
                view[name] = flop_view(data[name], flop, found[corner.name], corner)
            else:
                view[name] = data[name]
        libraries[corner.name] = view
    return libraries


def corner_view(cell_data, cell, cell_arcs, results, corner):
    """One cell's Liberty figures at one corner, from the runs of every corner."""
    name = cell.name
    item = replace(cell_data, arcs=[], capacitance={}, leakage=[], max_capacitance={}, notes={})
    item.loads = tuple(c * item.drive * 1e-12 for c in LOADS_PF)

    # leakage of every input word
    for state, power in zip(input_states(cell), results[Job(name, corner)]):
        if power < 0:
            raise CharacteriseError(f"{name} at {corner.name}: input state {when(state) or 'none'} "
                                    f"returns {-power:.3g} W to its sources")
        item.leakage.append((when(state), power))

    # arcs and the charge each input takes
    pin_charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for arc in cell_arcs:
        where = f"{name} arc {arc.pin} to {arc.output} at {corner.name}"
        arc_results = {family: results[Job(name, corner, family)] for family in arc.families}
        tables, charges = arc_tables(arc, arc_results, corner, where)
        item.arcs.append(ArcData(arc.pin, arc.output, arc.timing_sense, tables))
        for edge in ("rise", "fall"):
            pin_charges[arc.pin][edge] += charges[edge]
    for pin, charges in pin_charges.items():
        if not charges["rise"] or not charges["fall"]:
            raise CharacteriseError(f"{name} at {corner.name}: input {pin} has no arc to measure its charge")
        item.capacitance[pin] = (statistics.fmean(charges["rise"]), statistics.fmean(charges["fall"]))

    # load limit of each output
    for output in cell.outputs:
        transitions = [[[value * 1e9 for value in row] for row in arc.tables[key]]
                       for arc in item.arcs if arc.output == output
                       for key in ("rise_transition", "fall_transition") if key in arc.tables]
        if not transitions:
            continue
        value, note = max_capacitance(transitions, [c * item.drive for c in LOADS_PF], SLEWS_NS[-1],
                                      f"{name} output {output} at {corner.name}")
        item.max_capacitance[output] = value * 1e-12
        item.notes[output] = note
    return item


# Flip-flops

TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                "removal": "removal_rising", "pulse": "min_pulse_width"}


def flop_view(cell_data, flop, results, corner):
    """One flop's Liberty figures at one corner, from its trials and searches there."""
    cell, vdd = flop.cell, corner.vdd
    where = f"{cell.name} at {corner.name}"
    item = replace(cell_data, arcs=[], capacitance={}, leakage=[], max_capacitance={}, notes={},
                   constraints=[], pin_power={})
    item.loads = tuple(c * item.drive * 1e-12 for c in LOADS_PF)
    shape = range(len(SLEWS_NS)), range(len(LOADS_PF))
    timing, inputs = results["timing"], results["inputs"]
    clock = flop.clock
    clear_pin, level = flop.clear[0]

    # Leakage comes from the operating points of the states, since the supply current at
    # the end of a window into a large load still carries the tail of the load's charge.
    def energy(found, name, load=0.0):
        sequence, values = found
        leakage = flop_module.state_leakage(sequence, name, results["leakage"], where)
        return flop_module.window_energy(values, sequence, name, vdd, load, where, leakage)

    def charge(found, name, pin):
        return flop_module.window_charge(found[1], name, pin, where) / vdd

    def mean(values):
        return statistics.fmean(values)

    # clock and clear arcs
    clock_rise = [mean([energy(timing[i, 0], "idle1"), energy(timing[i, 0], "idle0")]) for i in shape[0]]
    clock_fall = [mean([energy(timing[i, 0], name) for name in ("low1", "low2", "low3", "low4", "low5")])
                  for i in shape[0]]
    clear_own = [mean([energy(inputs[i], flop_module.input_window(clear_pin, level, high)) for high in (False, True)])
                 for i in shape[0]]
    tables = {name: [[0.0] * len(LOADS_PF) for _ in shape[0]]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                           "fall_power", "clear_delay", "clear_transition", "clear_power")}
    named = {"rise": ("cell_rise", "rise_transition", "rise_power"),
             "fall": ("cell_fall", "fall_transition", "fall_power"),
             "clear": ("clear_delay", "clear_transition", "clear_power")}
    for i, j in itertools.product(*shape):
        found, load = timing[i, j], item.loads[j]
        for window, (delay_name, slew_name, power_name) in named.items():
            delay, transition = flop_module.window_timing(found[1], found[0], window, where)
            own = clear_own[i] if window == "clear" else clock_rise[i]
            tables[delay_name][i][j] = delay
            tables[slew_name][i][j] = transition
            tables[power_name][i][j] = energy(found, window, load) - own
    output = flop.output
    item.arcs.append(ArcData(clock, output, "non_unate",
                             {name: tables[name] for name in ("cell_rise", "rise_transition", "cell_fall",
                                                               "fall_transition", "rise_power", "fall_power")},
                             "rising_edge"))
    item.arcs.append(ArcData(clear_pin, output, "positive_unate",
                             {"cell_fall": tables["clear_delay"], "fall_transition": tables["clear_transition"],
                              "fall_power": tables["clear_power"]}, "clear"))

    # own energy and capacitance of each input
    item.pin_power[clock] = {"rise_power": clock_rise, "fall_power": clock_fall}
    for pin in flop.data + (clear_pin,):
        edges = {}
        for rising in (True, False):
            names = [flop_module.input_window(pin, rising, high) for high in (False, True)]
            edges[rising] = names
            item.pin_power[pin] = item.pin_power.get(pin, {}) | {
                f"{'rise' if rising else 'fall'}_power": [mean([energy(inputs[i], name) for name in names])
                                                          for i in shape[0]]}
        item.capacitance[pin] = tuple(mean([charge(inputs[1], name, pin) for name in edges[rising]])
                                      for rising in (True, False))
    item.capacitance[clock] = (mean([charge(timing[1, 1], name, clock) for name in ("rise", "fall", "again")]),
                               mean([charge(timing[1, 1], name, clock) for name in ("low1", "low3", "low5")]))

    # leakage of every state
    states = []
    for levels, stored, power in results["leakage"]:
        condition = when({pin: levels[pin] for pin in cell.inputs} | {STATE: stored})
        if power < 0:
            raise CharacteriseError(f"{where}: state {condition} returns {-power:.3g} W to its sources")
        states.append(((stored, tuple(levels[pin] for pin in cell.inputs)), condition, power))
    item.leakage = [(condition, power) for _, condition, power in sorted(states)]

    # constraints, the worse of the races of each group at every point, each table raised
    # where interpolation reads below the least working value at a cell's centre
    groups = {}
    for race, table in results["races"].items():
        groups.setdefault((race.pin, race.related, TIMING_TYPES[race.kind]), {}).setdefault(race.edge, []).append(race)
    order = list(cell.inputs)
    for (pin, related, timing_type), edges in sorted(groups.items(), key=lambda entry: (
            order.index(entry[0][0]), list(TIMING_TYPES.values()).index(entry[0][2]))):
        entry = ConstraintData(pin, related, timing_type)
        for edge in ("rise", "fall"):
            if edge not in edges:
                continue
            members = edges[edge]
            pulse = timing_type == "min_pulse_width"
            tables = [results["races"][race] for race in members]
            stated, failed = flop_module.worst(tables)
            shortfalls = results["centres"][members[0].group]
            stated = flop_module.raise_corners(stated, shortfalls, pulse)
            if pulse:
                stated, failed = [row[0] for row in stated], [row[0] for row in failed]
            name = f"{edge}_constraint"
            entry.tables[name], entry.failures[name] = stated, failed
            entry.edges[name] = flop_module.edge_of(tables)
            entry.raised[name] = shortfalls
        item.constraints.append(entry)

    # load limit of the output
    transitions = [[[value * 1e9 for value in row] for row in arc.tables[key]]
                   for arc in item.arcs for key in ("rise_transition", "fall_transition") if key in arc.tables]
    value, note = max_capacitance(transitions, [c * item.drive for c in LOADS_PF], SLEWS_NS[-1],
                                  f"{cell.name} output {output} at {corner.name}")
    item.max_capacitance[output] = value * 1e-12
    item.notes[output] = note
    return item


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snarl.liberty")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--all", action="store_true", help="every cell of the library that has a Liberty")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--out", default="build/liberty")
    parser.add_argument("--lib-dir", help="default build/lib with --all, else build/liberty/lib, "
                        "so that a run of some cells never stands in for the library")
    parser.add_argument("--config", default="signoff/snarl.toml")
    parser.add_argument("--limits", default="signoff/snarl.limits.toml")
    parser.add_argument("--library", default="cells/library.toml")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--every-race", action="store_true",
                        help="search every constraint race of a flip-flop and write its race file into the cells folder")
    args = parser.parse_args(argv)

    try:
        library = read_library(args.library)
        names = list(args.cells)
        if args.all:
            names += [name for name, entry in library["cell"].items()
                      if entry["kind"] in ("logic", "flop", "tie", "tap", "fill") and name not in names]
        if not names:
            parser.error("name at least one cell, or --all")
        corners = read_corners(args.limits)
        if args.corner:
            unknown = sorted(set(args.corner) - {corner.name for corner in corners})
            if unknown:
                raise CharacteriseError(f"corner {unknown[0]} is not in {args.limits}")
            corners = [corner for corner in corners if corner.name in args.corner]
            if args.every_race:
                raise CharacteriseError("--every-race writes the race file for every corner, so it takes no --corner")
        out = Path(args.out)
        started = time.monotonic()
        libraries = characterise(names, corners, out, args.config, args.jobs, args.library, args.cells_dir,
                                 every_race=args.every_race)
        print(f"characterised {len(names)} cells at {len(corners)} corners on {args.jobs} cores "
              f"in {time.monotonic() - started:.0f} s", flush=True)
        lib_dir = Path(args.lib_dir or ("build/lib" if args.all else "build/liberty/lib"))
        lib_dir.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            path = lib_dir / f"snarl_{corner.name}.lib"
            path.write_text(write_liberty(corner, libraries[corner.name], SLEWS_NS, LOADS_PF,
                                          flop_module.CONSTRAINT_POINTS))
            print(f"wrote {path}", flush=True)
    except (CharacteriseError, NetlistError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
