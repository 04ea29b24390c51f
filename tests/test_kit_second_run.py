"""Second simulations behind figures that signoff does not simulate again: the kit's
inverter and scan flip-flop from their own CDL against the kit's Liberty at the points of
the comparison tables, and each max_capacitance against a hand estimate from the devices'
on-currents."""

import os
import re
from pathlib import Path

import pytest

from snarl.liberty import characterise as ch
from snarl.liberty import flop as fl
from snarl.liberty.arcs import arcs, input_states
from snarl.liberty.compare import CONSTRAINT_SLEW, FLOPS, LOAD, SLEW
from snarl.liberty.deck import (Corner, Point, leakage_deck, read_leakage, read_timing, spiceinit,
                                timing_deck, write_run)
from snarl.liberty.read import (arc_without_when, constraint_without_when, find_cell, find_pin, leakage_power,
                                pin_capacitance, read_liberty, table)
from snarl.netlist import Cell, Device, read_cell

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)

# The kit's pin capacitance reads about a quarter below the charge over swing that our
# bench (and signoff) takes, Miller charge included, so that ratio gets more room.
TOLERANCE = {"capacitance": 0.35}


def kit(*parts):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's cells cannot be read"
    path = Path(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    assert path.exists(), f"{path} is missing"
    return path


def kit_subcircuit(name, folder):
    """A kit cell from its CDL, with the devices called as ngspice subcircuits, as
    (netlist, ports, devices)."""
    text = kit("cdl", "sg13g2_stdcell.cdl").read_text()
    found = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.M | re.S)
    assert found, f"the kit's CDL has no .SUBCKT {name}"
    body = found.group(0)
    lines, devices = [], []
    for line in body.splitlines():
        if line.startswith("M"):
            device, drain, gate, source, bulk, model, *rest = line.split()
            values = dict(item.split("=") for item in rest)
            kind = "nmos" if "nmos" in model else "pmos"
            width = float(values["w"].rstrip("nu")) * (1e-3 if values["w"].endswith("n") else 1)
            devices.append(Device(device, kind, model, width, 0.13, gate, source, drain, bulk))
            line = "X" + line
        lines.append(line)
    netlist = folder / f"{name}.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist, tuple(body.splitlines()[0].split()[2:]), tuple(devices)


def kit_inverter(folder):
    netlist, ports, devices = kit_subcircuit("sg13g2_inv_1", folder)
    assert ports == ("Y", "A", "VDD", "VSS")
    cell = Cell(name="sg13g2_inv_1", kind="logic", ports=ports, devices=devices,
                inputs=("A",), outputs=("Y",), functions={"Y": "!A"})
    return cell, netlist


def kit_flop(folder):
    """The kit's scan flip-flop from its CDL, with our flop's function under the kit's pin names."""
    ours, name, pins = FLOPS[0]
    netlist, ports, devices = kit_subcircuit(name, folder)
    assert sorted(ports) == sorted([*pins.values(), "VDD", "VSS"])
    cell = read_cell(ours, cells_dir=ROOT / "cells")

    def renamed(expression):
        return re.sub(r"\w+", lambda word: pins.get(word.group(), word.group()), expression)

    kit_cell = Cell(name=name, kind="flop", ports=ports, devices=devices,
                    inputs=tuple(pins[pin] for pin in cell.inputs), outputs=tuple(pins[pin] for pin in cell.outputs),
                    functions={pins[pin]: function for pin, function in cell.functions.items()},
                    clock=pins[cell.clock], next_state=renamed(cell.next_state), clear=renamed(cell.clear))
    return fl.read_flop(kit_cell), netlist, pins


def kit_flop_liberty():
    return find_cell(read_liberty(kit("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")), FLOPS[0][1])


def test_kit_inverter_from_its_cdl_agrees_with_the_kit_liberty(tmp_path):
    pdk = os.environ["PDK_ROOT"]
    cell, netlist = kit_inverter(tmp_path)
    family = arcs(cell)[0].families[0]
    slews = [s * 1e-9 for s in ch.SLEWS_NS]
    loads = [c * 1e-12 for c in ch.LOADS_PF]
    assert (slews[1], loads[1]) == (SLEW * 1e-9, LOAD * 1e-12)
    stop = 6e-9
    points = [Point(1, 1, "rise", stop), Point(1, 1, "fall", stop)]
    write_run(tmp_path / "timing", timing_deck(cell, family, TT, netlist, pdk, slews, loads, points), pdk)
    (rise, problem), (fall, other) = read_timing(ch.run_ngspice(tmp_path / "timing"), points, ch.TIMING_NAMES,
                                                 "sg13g2_inv_1")
    assert problem is None and other is None, problem or other
    states = input_states(cell)
    write_run(tmp_path / "leakage", leakage_deck(cell, states, TT, netlist, pdk), pdk)
    leakage = read_leakage(ch.run_ngspice(tmp_path / "leakage"), len(states), "sg13g2_inv_1")

    # our bench's figures, input rising gives the output's fall
    simulated = {
        "cell_fall": rise["delay"] * 1e9, "fall_transition": rise["slew"] * 1e9,
        "cell_rise": fall["delay"] * 1e9, "rise_transition": fall["slew"] * 1e9,
        "capacitance": (abs(rise["input"]) + abs(fall["input"])) / 2 / 1.2 * 1e15,
        "leakage": sum(leakage) / len(leakage) * 1e12,
        "energy": (ch.energy(rise, points[0], 1.2, slews[1], loads[1], [], 0)
                   + ch.energy(fall, points[1], 1.2, slews[1], loads[1], [], 0)) / 2 * 1e15,
    }

    library = read_liberty(kit("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"))
    inverter = find_cell(library, "sg13g2_inv_1")
    timing = arc_without_when(inverter, "Y", "A")
    power = arc_without_when(inverter, "Y", "A", kind="internal_power")
    listed = {name: table(timing, name).at(SLEW, LOAD) for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    listed["capacitance"] = pin_capacitance(inverter, "A") * 1e3
    listed["leakage"] = leakage_power(inverter)
    listed["energy"] = (table(power, "rise_power").at(SLEW, LOAD) + table(power, "fall_power").at(SLEW, LOAD)) / 2 * 1e3

    # within a quarter, which a factor of 2 or a lost load would break
    for name, value in listed.items():
        print(f"{name}: kit Liberty {value:.5g}, kit CDL in our bench {simulated[name]:.5g}")
        assert simulated[name] == pytest.approx(value, rel=TOLERANCE.get(name, 0.25)), name

    # rise and fall in the same order in both, so a swapped edge fails
    assert (simulated["cell_rise"] > simulated["cell_fall"]) == (listed["cell_rise"] > listed["cell_fall"])
    assert (simulated["rise_transition"] > simulated["fall_transition"]) == \
        (listed["rise_transition"] > listed["fall_transition"])


def test_kit_flop_clock_to_q_from_its_cdl_agrees_with_the_kit_liberty(tmp_path):
    """Measured at 0.0966 ns and 0.0234 pF: Q rising 271 ps against the kit's 286 ps, falling
    267 ps against 286 ps, and transitions 109 and 86 ps against 110 and 87 ps."""
    pdk = os.environ["PDK_ROOT"]
    flop, netlist, pins = kit_flop(tmp_path)
    name = flop.cell.name
    slews = [s * 1e-9 for s in ch.SLEWS_NS]
    loads = [c * 1e-12 for c in ch.LOADS_PF]
    assert (slews[1], loads[1]) == (SLEW * 1e-9, LOAD * 1e-12)

    # one long transient that stores 1, then 0, as the characteriser runs it
    context = fl.Context(flop, netlist, pdk, tmp_path / "timing", 1, tuple(slews), tuple(loads), fl.Server)
    try:
        done = fl.run_tasks(context, {"timing": fl.timing_task(context, TT, 1, 1)})
    finally:
        context.close()
    sequence, values = done["timing"]
    simulated = {}
    for edge in ("rise", "fall"):
        delay, transition = fl.window_timing(values, sequence, edge, name)
        simulated[f"cell_{edge}"], simulated[f"{edge}_transition"] = delay * 1e9, transition * 1e9

    timing = arc_without_when(kit_flop_liberty(), pins["Q"], pins["CLK"])
    listed = {figure: table(timing, figure).at(SLEW, LOAD) for figure in simulated}
    for figure, value in listed.items():
        print(f"{figure}: kit Liberty {value:.5g} ns, kit CDL in our flop bench {simulated[figure]:.5g} ns")
        assert simulated[figure] == pytest.approx(value, rel=0.25), figure

    # The kit's two delays differ by 0.1 %, so only the transitions can show a swapped edge.
    assert listed["rise_transition"] > 1.1 * listed["fall_transition"]
    assert simulated["rise_transition"] > 1.1 * simulated["fall_transition"]


def test_kit_flop_setup_from_its_cdl_lies_between_our_failure_edge_and_our_constraint(tmp_path):
    """The kit's Liberty does not say by what criterion its setup was found, so we search
    the kit's cell in our own bench for D rising, with D and the clock at 0.0186 ns, and
    set both of our figures beside it. Measured: Q is wrong at 169 ps (our failure edge,
    searched to 5 ps) and pushed out by no more than 10 % from 198 ps (our constraint),
    against the kit's 191 ps. A probe at 191 ps gave Q 185 ps after the clock against 162 ps with ample
    margin, so the kit's value sits at about 15 % of push-out. The CDL has no wiring,
    and our bench gives the kit's clock-to-Q about 6 % fast, so each side has a margin of
    a tenth of the kit's value; a factor of 2 either way lies far outside."""
    pdk = os.environ["PDK_ROOT"]
    flop, netlist, pins = kit_flop(tmp_path)
    slews = [s * 1e-9 for s in ch.SLEWS_NS]
    loads = [c * 1e-12 for c in ch.LOADS_PF]
    assert slews[fl.CONSTRAINT_POINTS[0]] == CONSTRAINT_SLEW * 1e-9
    # the race with the scan pins low, from the clear, as the figures above were measured
    found = [race for race in fl.races(flop) if race.kind == "setup" and race.pin == pins["D"] and race.edge == "rise"
             and race.state.captured is None and not any(level for name, level in race.state.word
                                                         if name in flop.data and name != pins["D"])]
    assert len(found) == 1, found

    context = fl.Context(flop, netlist, pdk, tmp_path / "setup", 1, tuple(slews), tuple(loads), fl.Server)
    try:
        done = fl.run_tasks(context, {"setup": fl.point_task(context, TT, found[0], 0, 0, fl.Start(), True)})
    finally:
        context.close()
    result = done["setup"]
    failure, constraint = result.failure.low * 1e9, result.constraint.high * 1e9

    group = constraint_without_when(kit_flop_liberty(), pins["D"], pins["CLK"], "setup_rising")
    listed = table(group, "rise_constraint").at(CONSTRAINT_SLEW, CONSTRAINT_SLEW)
    print(f"setup of D rising: kit Liberty {listed:.4g} ns; kit CDL in our flop bench fails below "
          f"{failure:.4g} ns and holds within the push-out from {constraint:.4g} ns "
          f"(clock-to-Q {result.reference * 1e9:.4g} ns with ample margin)")
    margin = 0.1 * listed
    assert failure - margin <= listed <= constraint + margin


def on_current(corner, netlist, pdk, folder, input_level, output_level):
    """Current through the output of snarl_inv_1 held at a rail, with the input at the other."""
    deck = "\n".join([
        "* snarl_inv_1 on-current",
        f".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        "xdut a y vdd vss snarl_inv_1",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"va a 0 {input_level:g}",
        f"vy y 0 {output_level:g}",
        ".control", "op", "let on = abs(i(vy))", "print on", "echo characterisation done", "quit", ".endc", ".end",
    ]) + "\n"
    write_run(folder, deck, pdk)
    text = ch.run_ngspice(folder)
    return float(re.search(r"^on\s*=\s*(\S+)", text, re.M).group(1))


def test_max_capacitance_of_the_inverter_against_a_hand_estimate(tmp_path):
    """At the slow corner the search lands inside the table. The hand estimate: an
    output that swings from 20 to 80 % on the weaker device's on-current, of which
    about 0.85 is left on average over that swing, reaches the limit at
    C = t * 0.85 * I / (0.6 * VDD)."""
    pdk = os.environ["PDK_ROOT"]
    slow = next(corner for corner in ch.read_corners(ROOT / "signoff" / "snarl.limits.toml")
                if corner.process == "ss")
    netlist = ROOT / "cells" / "snarl_inv_1.sp"
    pull_up = on_current(slow, netlist, pdk, tmp_path / "up", 0.0, 0.0)
    pull_down = on_current(slow, netlist, pdk, tmp_path / "down", slow.vdd, slow.vdd)
    limit = ch.SLEWS_NS[-1] * 1e-9
    estimate = limit * 0.85 * min(pull_up, pull_down) / (0.6 * slow.vdd) * 1e12

    library = read_liberty(ROOT / "lib" / f"snarl_{slow.name}.lib")
    written = find_pin(find_cell(library, "snarl_inv_1"), "Y").number("max_capacitance")
    print(f"max_capacitance {written:.4g} pF, hand estimate {estimate:.4g} pF "
          f"(on-currents {pull_up * 1e6:.4g} and {pull_down * 1e6:.4g} uA)")
    assert written < 0.3, "the search did not land inside the table at the slow corner"
    assert written == pytest.approx(estimate, rel=0.35)
