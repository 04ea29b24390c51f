"""The library's central cells: exact width and rail spacing on the drawn layout."""

from pathlib import Path
import math

import klayout.db as db
import pytest

from snarl import layers
from snarl.layout import synthesise, um, write_gds
from snarl.netlist import read_cell, read_library
from snarl.place import RAIL_SPACING, diffusions, exact_width, place, read_placement
from snarl.template import load_template

ROOT = Path(__file__).resolve().parents[1]
CENTRAL = ("snarl_dcarry_1", "snarl_trc_1")


@pytest.fixture(scope="module")
def template():
    return load_template()


def read(name):
    return read_cell(name, cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))


def gap(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def rail_gaps(regions, cell):
    """Least gap of each NMOS rail against the PMOS of its partner, both orders."""
    least = {}
    for a, b in cell.rail_pairs:
        for first, second in ((a, b), (b, a)):
            lower = [box for d in regions if d.kind == "nmos" and d.net == first for box in d.boxes]
            upper = [box for d in regions if d.kind == "pmos" and d.net == second for box in d.boxes]
            if lower and upper:
                least[first, second] = min(gap(n, p) for n in lower for p in upper)
    return least


# exact width

@pytest.mark.parametrize("name", CENTRAL)
def test_cp_sat_width_equals_exact(template, name):
    cell = read(name)
    placement = place(cell, template)
    assert len(placement.units) == 8
    used = round(placement.x[-1] - placement.x[0] + 2 * template.end_margin, 6)
    assert used == pytest.approx(exact_width(cell, template), abs=1e-9)


# rail spacing on the drawn layout

@pytest.fixture(scope="module")
def drawn(template, tmp_path_factory):
    folder = tmp_path_factory.mktemp("central")
    result = {}
    for name in CENTRAL:
        cell = read(name)
        # drawn as snarl build draws them, from the stored placement where there is one
        stored = ROOT / "cells" / f"{name}.place"
        placement = read_placement(stored.read_text(), cell, template) \
            if stored.exists() else None
        drawing = synthesise(cell, template, stored=placement)
        path = folder / f"{name}.gds"
        write_gds(drawing, template, path)
        result[name] = (cell, drawing, path)
    return result


@pytest.mark.parametrize("name", CENTRAL)
def test_rail_pairs_are_apart_on_the_drawn_layout(template, drawn, name):
    cell, drawing, path = drawn[name]
    regions = diffusions(drawing.placement, cell, template)

    # the diffusion records are exactly the drawn Activ outside the gates
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*layers.ACTIV)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
    recorded = db.Region()
    for d in regions:
        for box in d.boxes:
            recorded.insert(db.Box(um(box[0]), um(box[1]), um(box[2]), um(box[3])))
    assert not (activ - poly).is_empty()
    assert ((activ - poly) ^ (recorded - poly)).is_empty()

    least = rail_gaps(regions, cell)
    assert len(least) == 2
    for pair, distance in least.items():
        assert distance >= RAIL_SPACING - 1e-9, f"{name}: {pair} {distance:.3f} um"


def test_rail_gap_is_the_least_in_either_order():
    class Region:
        def __init__(self, net, kind, box):
            self.net, self.kind, self.boxes = net, kind, (box,)

    cell = type("Cell", (), {"rail_pairs": (("Z0", "Z1"),)})()
    near = [Region("Z0", "nmos", (0.0, 0.3, 0.4, 1.0)), Region("Z1", "pmos", (1.5, 2.0, 1.9, 3.0)),
            Region("Z1", "pmos", (0.0, 2.2, 0.4, 3.0))]
    for regions in (near, near[::-1]):
        assert rail_gaps(regions, cell)[("Z0", "Z1")] == pytest.approx(1.2)
    cell_far = [Region("Z0", "nmos", (0.0, 0.3, 0.4, 1.0)), Region("Z1", "pmos", (0.0, 1.99, 0.4, 3.0))]
    assert rail_gaps(cell_far, cell)[("Z0", "Z1")] == pytest.approx(0.99)
