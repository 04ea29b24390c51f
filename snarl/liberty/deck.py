"""ngspice decks of the characteriser and the reading of what they print.

A timing deck runs one arc family: the whole slew and load sweep, each point as two
transients (input rising, then falling), each started from its operating point 0.5 ns
before the edge. ngspice's own measure lines are the results. A measure that fails
prints no such line, and ngspice still exits 0, so every point is read back against
the list of names it must carry.
"""

import re
from dataclasses import dataclass
from pathlib import Path

PDK_MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=4e-10"
LEAD = 0.5e-9
STEP = 10e-12
# A table transient's largest step is a fiftieth of its span and at most 25 ps; the edge
# takes the far shorter steps that ngspice's truncation error asks for. Against 10 ps at
# the slowest slew into the largest load this moves delays and slews by under 1 ps and
# energies by at most 3.3 % (-0.035 fJ of snarl_dcarry_1). A 50 ps cap moved the small
# energies of edges whose output falls by up to 9.6 % (0.093 fJ of snarl_trc_1).
SPAN_STEPS = 50
LARGEST_STEP = 25e-12
# The buffers keep the 10 ps step. At 25 ps the rise energy of snarl_buf_2 at slew
# 0.6408 ns into 0.0468 pF came out at 7.29 fJ against 7.78 fJ, 6.2 % low.
FIXED_STEP_CELLS = ("snarl_buf_1", "snarl_buf_2", "snarl_buf_4", "snarl_buf_8")
SETTLE_BASE = 0.5e-9
SETTLE_PER_FARAD = 20e-9 / 1e-12
SIDE_LOAD = 1e-15
EDGES = ("rise", "fall")
TIMING_NAMES = ("delay", "slew", "charge", "input", "begin", "end", "start", "final", "held")
END_MARK = "characterisation done"


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    slew: int
    load: int
    edge: str
    stop: float


def spiceinit(pdk_root: str) -> str:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def _header(title, corner, netlist, pdk_root):
    return [
        f"* {title}",
        "",
        "* models and corner",
        f".lib {pdk_root}/ihp-sg13g2/{PDK_MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        "",
        "* supplies",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]


def _node(pin):
    return pin.lower()


def window(load: float, drive: int) -> float:
    """Transient length after the input's ramp ends, for a cell of inverter strength."""
    return SETTLE_BASE + SETTLE_PER_FARAD * load / drive


def grid(slews, loads, drive, stretch=1):
    return [Point(i, j, edge, LEAD + slew / 0.6 + stretch * window(load, drive))
            for i, slew in enumerate(slews) for j, load in enumerate(loads) for edge in EDGES]


def table_step(span: float, cell: str = "") -> float:
    """Largest step of a table transient of cell that runs from 0 for span."""
    if cell in FIXED_STEP_CELLS:
        return STEP
    return min(span / SPAN_STEPS, LARGEST_STEP)


def timing_deck(cell, family, corner, netlist, pdk_root, slews, loads, points):
    """Deck text that measures the given points, in their order."""
    vdd = corner.vdd
    pin, output = _node(family.pin), _node(family.output)
    levels = family.levels(cell.inputs)
    lines = _header(f"{cell.name} {family.pin} to {family.output}, {family.name}, {corner.name}",
                    corner, netlist, pdk_root)

    # cell and inputs
    lines += ["", "* cell under test", f"xdut {' '.join(_node(p) for p in cell.ports)} {cell.name}"]
    for name in cell.inputs:
        if name == family.pin:
            lines.append(f"v{_node(name)} {_node(name)} 0 pwl(0 0 1n 0)")
        else:
            lines.append(f"v{_node(name)} {_node(name)} 0 {vdd if levels[name] else 0:g}")
    for name in cell.outputs:
        load = loads[0] if name == family.output else SIDE_LOAD
        lines.append(f"cload_{_node(name)} {_node(name)} 0 {load:g}")

    # sweep
    lines += ["", OPTIONS, ".control"]
    low, high = 0.2 * vdd, 0.8 * vdd
    for point in points:
        ramp = slews[point.slew] / 0.6
        stop = point.stop
        step = table_step(stop, cell.name)
        start, end = (0, vdd) if point.edge == "rise" else (vdd, 0)
        rising = (point.edge == "rise") == (family.sense == "positive")
        out_edge = "rise" if rising else "fall"
        first, second = (low, high) if rising else (high, low)
        lines += [
            f"alter cload_{output} = {loads[point.load]:g}",
            f"alter @v{pin}[pwl] = [ 0 {start:g} {LEAD:g} {start:g} {LEAD + ramp:g} {end:g} ]",
            f"tran {step:g} {stop:g} 0 {step:g}",
            f"echo point {point.slew} {point.load} {point.edge}",
            f"meas tran delay trig v({pin}) val={vdd / 2:g} {point.edge}=1 "
            f"targ v({output}) val={vdd / 2:g} {out_edge}=last",
            f"meas tran slew trig v({output}) val={first:g} {out_edge}=last "
            f"targ v({output}) val={second:g} {out_edge}=last",
            f"meas tran charge integ i(vvdd) from=0 to={stop:g}",
            f"meas tran input integ i(v{pin}) from=0 to={stop:g}",
            f"meas tran begin find i(vvdd) at={STEP:g}",
            f"meas tran end find i(vvdd) at={stop - STEP:g}",
            f"meas tran start find v({output}) at={STEP:g}",
            f"meas tran final find v({output}) at={stop - STEP:g}",
        ]
        for other in cell.outputs:
            if other != family.output:
                lines += [
                    f"meas tran start_{_node(other)} find v({_node(other)}) at={STEP:g}",
                    f"meas tran side_{_node(other)} find v({_node(other)}) at={stop - STEP:g}",
                ]

        # supply current of the state the edge ends in, for its leakage
        lines += [
            f"alter @v{pin}[pwl] = [ 0 {end:g} 1 {end:g} ]",
            "op",
            "let held = i(vvdd)",
            "print held",
            "destroy all",
        ]
    lines += [f"echo {END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, states, corner, netlist, pdk_root):
    vdd = corner.vdd
    lines = _header(f"{cell.name} leakage, {corner.name}", corner, netlist, pdk_root)
    lines += ["", "* cell under test", f"xdut {' '.join(_node(p) for p in cell.ports)} {cell.name}"]
    lines += [f"v{_node(name)} {_node(name)} 0 0" for name in cell.inputs]
    lines += ["", OPTIONS, ".control"]
    for k, state in enumerate(states):
        lines += [f"alter v{_node(name)} dc = {vdd if level else 0:g}" for name, level in state.items()]
        drawn = " + ".join(f"v({_node(name)}) * i(v{_node(name)})" for name in state if state[name])
        lines += ["op", f"echo state {k}", f"let leak = {corner.vdd:g} * i(vvdd){' + ' + drawn if drawn else ''}",
                  "print leak", "destroy all"]
    lines += [f"echo {END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading the output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")
FAILURE = re.compile(r"failed|error|out of interval|no such vector", re.IGNORECASE)


def _blocks(text, marker, where):
    if END_MARK not in text:
        raise DeckError(f"{where}: ngspice stopped before the end of the deck")
    blocks = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(marker + " "):
            blocks.append((line[len(marker) + 1:], {}, []))
        elif line == END_MARK:
            break
        elif blocks:
            if FAILURE.search(line):
                blocks[-1][2].append(line)
            match = MEASURE.match(line)
            if match:
                blocks[-1][1][match.group(1).lower()] = float(match.group(2))
    return blocks


def read_timing(text: str, points: list, names: tuple, where: str) -> list:
    """For each point, its measures and the first problem with them (None when there is none).

    A deck that printed its points out of order, or stopped early, raises DeckError."""
    blocks = _blocks(text, "point", where)
    if len(blocks) != len(points):
        raise DeckError(f"{where}: ngspice printed {len(blocks)} points, the deck has {len(points)}")
    results = []
    for point, (label, values, failures) in zip(points, blocks):
        if label != f"{point.slew} {point.load} {point.edge}":
            raise DeckError(f"{where}: ngspice printed point {label} where the deck has "
                            f"{point.slew} {point.load} {point.edge}")
        missing = [name for name in names if name not in values]
        if failures:
            problem = failures[0]
        elif missing:
            problem = f"measure {missing[0]} did not resolve"
        else:
            problem = None
        results.append((values, problem))
    return results


def read_leakage(text: str, count: int, where: str) -> list[float]:
    """Power that every source delivers in each input state (watts)."""
    blocks = _blocks(text, "state", where)
    if len(blocks) != count:
        raise DeckError(f"{where}: ngspice printed {len(blocks)} leakage states, the deck has {count}")
    powers = []
    for k, (label, values, failures) in enumerate(blocks):
        if label != str(k) or failures or "leak" not in values:
            raise DeckError(f"{where}: leakage state {k} has no supply current")
        powers.append(-values["leak"])
    return powers


def write_run(folder: Path, deck: str, pdk_root: str):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "deck.sp").write_text(deck)
