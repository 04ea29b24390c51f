from pathlib import Path

import pytest

import itertools

from snarl.layout import LayoutError, _Chain, _attempt, _recentre, rectangles, synthesise
from snarl.lef import write_lef
from snarl.netlist import Cell, Device, read_cell, read_library
from snarl.place import (arrange, build_units, crossings, diffusions, equivalents, orientations,
                         place, signature)
from snarl.route import RoutingError, build_grid, distance, route
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


def nmos(name, gate, source, drain, w):
    return Device(name, "nmos", "sg13_lv_nmos", w, 0.13, gate, source, drain, "VSS")


def pmos(name, gate, source, drain, w):
    return Device(name, "pmos", "sg13_lv_pmos", w, 0.13, gate, source, drain, "VDD")


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def dxor2():
    return read_cell("snarl_dxor2_1", cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))


def test_distance_both_orders():
    a, b = (0, 0, 1, 1), (1.18, 0, 2, 1)
    assert distance(a, b) == pytest.approx(0.18)
    assert distance(b, a) == pytest.approx(0.18)
    assert distance((0, 0, 1, 1), (1.3, 1.4, 2, 2)) == pytest.approx(0.5)
    assert distance((0, 0, 1, 1), (0.5, 0.5, 2, 2)) == 0.0


def test_least_width_placement_does_not_route(dxor2, template):
    placement = _recentre(place(dxor2, template), template)
    grid = build_grid(dxor2, placement, diffusions(placement, dxor2, template), template)
    with pytest.raises(RoutingError) as error:
        route(grid)
    assert error.value.hot_x


def test_routed_nets_hold_no_conflict(dxor2, template, dxor2_drawing):
    placement = dxor2_drawing.placement
    grid = build_grid(dxor2, placement, diffusions(placement, dxor2, template), template)
    routes = route(grid)
    owner = {}
    for net, used in routes.items():
        for index in used:
            assert owner.setdefault(index, net) == net
    for index, net in owner.items():
        for other in grid.conflicts[index]:
            assert owner.get(other, net) == net


def route_case(name):
    cases = ROOT / "tests" / "cases" / "route"
    return read_cell(name, cells_dir=cases, library=read_library(cases / "library.toml"))


def test_aoi22_routes_within_the_kit_area(template):
    drawing = synthesise(route_case("snarl_aoi22"), template)
    # sg13g2_a22oi_1 is 2.88 x 3.78 um
    assert drawing.width * template.height <= 2.88 * 3.78
    assert drawing.metal2_um2 == 0


# R19: one contact track under 0.64 um

def oai22(width):
    return Cell(name="oai22", kind="logic", ports=("A", "B", "C", "D", "Y", "VDD", "VSS"),
                inputs=("A", "B", "C", "D"), outputs=("Y",), devices=(
        nmos("NA", "A", "Y", "k", width), nmos("NB", "B", "Y", "k", width),
        nmos("NC", "C", "k", "VSS", width), nmos("ND", "D", "k", "VSS", width),
        pmos("PA", "A", "VDD", "j1", 1.12), pmos("PB", "B", "j1", "Y", 1.12),
        pmos("PC", "C", "VDD", "j2", 1.12), pmos("PD", "D", "j2", "Y", 1.12)))


def least_in_gate_order(cell, template):
    """The least-width orientations of the units in netlist order."""
    units = build_units(cell, template)
    return min((arrange(cell, list(states), template)
                for states in itertools.product(*(orientations(u) for u in units))),
               key=lambda p: (p.x[-1], str(p.sides)))


@pytest.mark.parametrize("width, routes", [(0.60, False), (0.70, True)])
def test_oai22_in_gate_order(template, width, routes):
    cell = oai22(width)
    assert [(u.nmos.gate, u.pmos.gate) for u in build_units(cell, template)] == \
        [("A", "A"), ("B", "B"), ("C", "C"), ("D", "D")]
    least = least_in_gate_order(cell, template)
    assert least.width == pytest.approx(3.36)
    assert routes_as_placed(cell, least, template) is routes


# R21: Metal2 once the poly and Metal1 count is spent

def test_metal2_route_when_the_count_is_zero(template):
    cell = route_case("snarl_crossed_tg")
    drawing = synthesise(cell, template, per_width=0)
    assert drawing.metal2_um2 > 0
    lef = write_lef(drawing, template)
    obs = lef[lef.index("  OBS"):]
    upper = obs[obs.index("LAYER Metal2 ;"):]
    boxes = [box for layers in drawing.nets.values() if "metal2" in layers
             for box in rectangles(layers["metal2"])]
    assert boxes
    for box in boxes:
        assert "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box) in upper


def test_crossed_split_gates_route_on_metal1_with_room(template):
    lines = []
    drawing = synthesise(route_case("snarl_crossed_tg"), template, report=lines.append)
    assert drawing.metal2_um2 == 0
    # Since pins sit on the Metal2 tracks, the Metal2 fallback needs the same room.
    assert drawing.width >= synthesise(route_case("snarl_crossed_tg"), template,
                                       per_width=0).width
    assert any("poly and Metal1," in line and line.endswith(": routed") for line in lines)
    assert sum("placement" in line for line in lines) > 1


def test_a_cell_that_routes_in_neither_is_named(template, monkeypatch):
    import snarl.route
    monkeypatch.setattr(snarl.route, "PASSES", 1)
    with pytest.raises(LayoutError, match="snarl_crossed_tg: no routing"):
        synthesise(route_case("snarl_crossed_tg"), template, per_width=1, widths=1)


# second review of the search

def test_unresolved_width_search_moves_on(template, monkeypatch):
    import snarl.layout
    import snarl.place
    real = snarl.layout.place

    def starved(cell, template, **options):
        if options.get("sites") is None:
            return real(cell, template, **options)
        saved = snarl.place.WIDTH_LIMIT
        snarl.place.WIDTH_LIMIT = 1e-9
        try:
            return real(cell, template, **options)
        finally:
            snarl.place.WIDTH_LIMIT = saved

    monkeypatch.setattr(snarl.layout, "place", starved)
    lines = []
    drawing = synthesise(route_case("snarl_crossed_tg"), template, report=lines.append)
    assert any("no further placement" in line and "status UNKNOWN" in line for line in lines)
    assert lines[-1].endswith(": routed")
    assert drawing.attempt == 1


@pytest.mark.parametrize("name", ["snarl_aoi22", "snarl_crossed_tg", "snarl_stack3"])
def test_every_chain_state_keeps_both_end_margins(template, name):
    cell = route_case(name)
    margin = template.end_margin
    chain = _Chain(1, place(cell, template), template)
    seen = 0
    while not chain.dead:
        state = chain.current
        assert state.x[0] >= margin - 1e-9
        assert state.width - state.x[-1] >= margin - 1e-9
        seen += 1
        chain.advance([state.x[0] + 0.1] if seen % 2 else [state.width])
    assert seen > 3


def test_gate_boxed_at_series_pitch_routes_after_a_gap(template):
    drawing = synthesise(route_case("snarl_stack3"), template)
    assert drawing.width == pytest.approx(2.40)
    assert drawing.metal2_um2 == 0


# R18: the boundary bound accepts placements that no router finishes

def checker_halves(cell, template):
    """The two AOI22 halves of the checker, each in its own least-width order, side by side."""
    halves = []
    for output, names in (("Z0", "1234"), ("Z1", "5678")):
        devices = tuple(d for d in cell.devices if d.name[1] in names)
        half = Cell(name=f"half_{output}", kind="logic", ports=cell.ports, devices=devices,
                    inputs=cell.inputs, outputs=(output,))
        halves.append(place(half, template))
    return arrange(cell, halves[0].units + halves[1].units, template)


def routes_as_placed(cell, placement, template):
    """Whether a placement routes on poly and Metal1 in any state of its own width."""
    chain = _Chain(1, placement, template)
    sites = chain.sites()
    while not chain.dead and chain.sites() == sites:
        result = _attempt(cell, chain, template, lambda line: None, metal2=False)
        if not isinstance(result, LayoutError):
            return True
        chain.advance(result.hot_x)
    return False


def test_checker_halves_are_refused_and_passed_over(template):
    cell = route_case("snarl_checker")
    halves = checker_halves(cell, template)
    assert halves.width == pytest.approx(5.28)
    assert crossings(halves, cell, template)
    assert not routes_as_placed(cell, halves, template)

    lines = []
    drawing = synthesise(cell, template, per_width=2, widths=1, report=lines.append)
    tried = [line for line in lines if line.endswith("from CP-SAT, 5.28 um")]
    assert len(tried) == 2
    assert signature(drawing.placement) not in equivalents(signature(halves), cell)
    # no placement of the count routes on poly and Metal1, so the checker takes Metal2
    assert not any("poly and Metal1," in line and line.endswith(": routed") for line in lines)
    assert drawing.metal2_um2 > 0


# one-row gate band

def test_one_row_band_refuses_a_split_gate_column():
    one_row = load_template("one-row")
    case = Cell(name="split", kind="logic", ports=("A", "c", "c_n", "Z", "VDD", "VSS"),
                devices=(nmos("N1", "c", "A", "Z", 0.5), pmos("P1", "c_n", "A", "Z", 0.8)),
                inputs=("A", "c", "c_n"), outputs=("Z",))
    unit = build_units(case, load_template())
    assert len(unit) == 1 and unit[0].nmos.gate != unit[0].pmos.gate
    placement = arrange(case, unit, one_row)
    with pytest.raises(RoutingError, match="one-row gate band"):
        build_grid(case, placement, diffusions(placement, case, one_row), one_row)


def test_one_row_band_routes_an_inverter_with_one_pad():
    one_row = load_template("one-row")
    case = Cell(name="inv", kind="logic", ports=("A", "Z", "VDD", "VSS"),
                devices=(nmos("N1", "A", "VSS", "Z", 0.75), pmos("P1", "A", "VDD", "Z", 1.37)),
                inputs=("A",), outputs=("Z",), functions={"Z": "!A"})
    drawing = synthesise(case, one_row)
    assert drawing.metal2_um2 == 0
    assert drawing.width == pytest.approx(1.44)


# Metal2 rows and the stored flip-flop placement

def test_metal2_rows_keep_their_spacing(template):
    from snarl.route import metal2_rows
    rows = metal2_rows(template)
    assert set(rows) <= set(template.metal_rows)
    assert len(rows) >= 4
    for low, high in zip(rows, rows[1:]):
        assert high - low >= template.metal2_width + template.metal2_space - 1e-9


def test_via_pad_alone_meets_metal1_area(dxor2, template):
    placement = _recentre(place(dxor2, template), template)
    grid = build_grid(dxor2, placement, diffusions(placement, dxor2, template), template,
                      metal2=True)
    vias = [r for r in grid.resources if r.kind == "via1"]
    assert vias
    for via in vias:
        (x0, y0, x1, y1), = [shape for layer, shape in via.shapes if layer == "metal1"]
        assert (x1 - x0) * (y1 - y0) >= template.metal_area - 1e-9


@pytest.fixture(scope="module")
def sdfrq():
    return read_cell("snarl_sdfrq_1", cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))


def test_stored_placement_reads_back(sdfrq, template):
    from snarl.place import read_placement, write_placement
    text = (ROOT / "cells" / "snarl_sdfrq_1.place").read_text()
    placement = read_placement(text, sdfrq, template)
    stored = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("#"))
    assert write_placement(placement) == stored
    assert placement.width <= 39 * template.site_width
    assert sorted(f.device for u in placement.units for f in (u.nmos, u.pmos) if f) == \
        sorted(d.name for d in sdfrq.devices)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("width 16.80\n", ""), "width"),
    (lambda text: text.replace("N3:VSS:SEN", "N3:VSS:X"), "N3:VSS:X"),
    (lambda text: text.replace("N3:VSS:SEN", "N1:CLKN:VSS"), "placed twice"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "leaves out N18, P18"),
    (lambda text: text.replace("1.245 N2", "0.995 N2"), "under their pitch"),
])
def test_stored_placement_refused(sdfrq, template, change, message):
    from snarl.place import read_placement
    from snarl.place import PlacementError
    text = (ROOT / "cells" / "snarl_sdfrq_1.place").read_text()
    with pytest.raises(PlacementError, match=message):
        read_placement(change(text), sdfrq, template)


def test_stored_flop_routes_in_its_width(sdfrq, template):
    from snarl.place import read_placement
    stored = read_placement((ROOT / "cells" / "snarl_sdfrq_1.place").read_text(), sdfrq,
                            template)
    drawing = synthesise(sdfrq, template, stored=stored)
    assert drawing.width == pytest.approx(stored.width)
    assert drawing.metal2_um2 > 0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("route metal2 patient 1", "route metal3 patient 1"),
     "route line"),
    (lambda text: text.replace("route metal2 patient 1", "route metal2 patient"),
     "route line"),
    (lambda text: text.replace("route metal2 patient 1", "route metal2 patient 3"),
     "route line"),
])
def test_garbled_route_line_is_refused(sdfrq, template, change, message):
    from snarl.place import PlacementError, read_placement
    text = (ROOT / "cells" / "snarl_sdfrq_1.place").read_text()
    assert "route metal2 patient 1" in text
    with pytest.raises(PlacementError, match=message):
        read_placement(change(text), sdfrq, template)


def test_recorded_route_is_taken_first(sdfrq, template):
    from snarl.place import read_placement
    stored = read_placement((ROOT / "cells" / "snarl_sdfrq_1.place").read_text(), sdfrq,
                            template)
    lines = []
    drawing = synthesise(sdfrq, template, stored=stored, report=lines.append)
    assert len(lines) == 1 and lines[0].endswith("1 pad tracks per pin: routed")
    assert drawing.route == stored.route


def test_recorded_route_that_fails_searches_again(template):
    from dataclasses import replace
    cell = read_cell("snarl_inv_1", cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))
    placement = _recentre(place(cell, template), template)
    # two pad tracks for each of two pins do not fit on the inverter's three tracks
    recorded = replace(placement, route=("metal1", "plain", "2"))
    lines = []
    drawing = synthesise(cell, template, stored=recorded, report=lines.append)
    assert drawing.route == ("metal1", "plain", "1")
    assert not drawing.pin_shortfall


def test_width_search_stops_at_the_goal(template):
    # snarl_crossed_tg places at 1.92 um and routes on Metal1 at 2.88 um
    cell = route_case("snarl_crossed_tg")
    lines = []
    synthesise(cell, template, per_width=1, widths=3, max_width=2.0, report=lines.append)
    assert any("1.92 um" in line for line in lines)
    assert not any("2.40 um" in line or "2.88 um" in line for line in lines)
    lines = []
    synthesise(cell, template, per_width=1, widths=3, max_width=2.40, report=lines.append)
    assert any("2.40 um" in line for line in lines)
    assert not any("2.88 um" in line for line in lines)


def test_cell_past_its_goal_searches_as_without_one(template):
    cell = route_case("snarl_crossed_tg")
    assert synthesise(cell, template, max_width=1.0).width == \
        synthesise(cell, template).width
