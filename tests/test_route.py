from pathlib import Path

import pytest

from snarl.layout import _recentre
from snarl.netlist import read_cell, read_library
from snarl.place import diffusions, place
from snarl.route import RoutingError, build_grid, distance, route
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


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


@pytest.mark.xfail(strict=True, reason="known miss, listed in signoff/pending as synth:aoi22_routing")
def test_aoi22_routes_within_the_kit_area(template):
    from snarl.layout import synthesise
    cases = ROOT / "tests" / "cases" / "route"
    cell = read_cell("snarl_aoi22", cells_dir=cases, library=read_library(cases / "library.toml"))
    drawing = synthesise(cell, template)
    # sg13g2_a22oi_1 is 2.88 x 3.78 um
    assert drawing.width * template.height <= 2.88 * 3.78
