import math
import os
from pathlib import Path
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from snarl.cli import main
from snarl.layout import DBU, synthesise, um
from snarl.netlist import read_cell, read_library
from snarl.place import RAIL_SPACING
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def dxor2(dxor2_drawing):
    return dxor2_drawing


def drawn_diffusions(drawing, template):
    """Diffusion pieces of the drawing (active less gate poly), each with its net and type."""
    poly = db.Region()
    for layers in drawing.nets.values():
        poly += layers.get("poly", db.Region())
    pieces = []
    for polygon in (drawing.active - poly).each():
        box = polygon.bbox()
        kind = "pmos" if box.bottom * DBU > template.well_edge else "nmos"
        net = None
        for name, layers in drawing.nets.items():
            if not (layers.get("cont", db.Region()) & db.Region(polygon)).is_empty():
                net = name
        pieces.append((net, kind, box))
    return pieces


def box_distance(a, b):
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return math.hypot(dx, dy) * DBU


def shortest_opposite(pieces, pairs):
    least = math.inf
    for a, b in pairs:
        for first, second in ((a, b), (b, a)):
            for net, kind, box in pieces:
                if net != first or kind != "nmos":
                    continue
                for other_net, other_kind, other in pieces:
                    if other_net == second and other_kind == "pmos":
                        least = min(least, box_distance(box, other))
    return least


def test_rail_pairs_apart_on_drawn_geometry(dxor2, template):
    cell = dxor2.cell
    pieces = drawn_diffusions(dxor2, template)
    nets = {net for net, _, _ in pieces}
    for a, b in cell.rail_pairs:
        assert a in nets and b in nets
    assert shortest_opposite(pieces, cell.rail_pairs) >= RAIL_SPACING - 1e-9


def test_drawn_check_refuses_just_short(template):
    nmos = db.Box(0, 0, um(0.3), um(1.01))
    near = db.Box(0, um(1.01 + 0.99), um(0.3), um(3.05))
    far = db.Box(0, um(1.01 + 1.00), um(0.3), um(3.05))
    assert shortest_opposite([("a", "nmos", nmos), ("b", "pmos", near)], [("a", "b")]) < RAIL_SPACING
    assert shortest_opposite([("a", "nmos", nmos), ("b", "pmos", far)], [("a", "b")]) >= RAIL_SPACING - 1e-9
    assert shortest_opposite([("b", "nmos", nmos), ("a", "pmos", near)], [("a", "b")]) < RAIL_SPACING


def test_area_under_goal(dxor2, template):
    assert dxor2.width * template.height <= 29.0304
    assert round(dxor2.width / template.site_width, 6) == round(dxor2.width / template.site_width)


def test_every_port_has_metal(dxor2):
    cell = dxor2.cell
    for net in list(cell.inputs) + list(cell.outputs) + [cell.power, cell.ground]:
        assert not dxor2.nets[net]["metal1"].is_empty(), net


def test_metal_area_rule(dxor2, template):
    for net, layers in dxor2.nets.items():
        for polygon in layers.get("metal1", db.Region()).each():
            assert polygon.area() * DBU * DBU >= template.metal_area - 1e-9, net


def test_build_is_byte_identical(tmp_path):
    for out in ("one", "two"):
        assert main(["build", "snarl_dxor2_1", "snarl_tap", "--out", str(tmp_path / out),
                     "--library", str(ROOT / "cells" / "library.toml"),
                     "--cells-dir", str(ROOT / "cells")]) == 0
    for folder, suffix in (("gds", ".gds"), ("lef", ".lef"), ("verilog", ".v")):
        for name in ("snarl_dxor2_1", "snarl_tap"):
            first = (tmp_path / "one" / folder / f"{name}{suffix}").read_bytes()
            second = (tmp_path / "two" / folder / f"{name}{suffix}").read_bytes()
            assert first == second, f"{folder}/{name}"


def _copy_cells(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    return cells


def test_build_without_n2(tmp_path, template):
    cells = _copy_cells(tmp_path)
    netlist = cells / "snarl_dxor2_1.sp"
    lines = [line for line in netlist.read_text().splitlines() if not line.startswith("XN2 ")]
    assert len(lines) == len(netlist.read_text().splitlines()) - 1
    netlist.write_text("\n".join(lines) + "\n")
    cell = read_cell("snarl_dxor2_1", cells_dir=cells, library=read_library(cells / "library.toml"))
    drawing = synthesise(cell, template)
    empty = [u for u in drawing.placement.units if u.pmos and u.pmos.device == "P2"]
    assert empty and empty[0].nmos is None


def test_garbled_netlist_fails(tmp_path, capsys):
    cells = _copy_cells(tmp_path)
    (cells / "snarl_dxor2_1.sp").write_text(".subckt snarl_dxor2_1 A A_N\nXN1 xpn B\n")
    status = main(["build", "snarl_dxor2_1", "--out", str(tmp_path / "out"),
                   "--library", str(cells / "library.toml"), "--cells-dir", str(cells)])
    assert status == 1
    assert "snarl_dxor2_1" in capsys.readouterr().err


def test_unknown_model_fails(tmp_path, capsys):
    cells = _copy_cells(tmp_path)
    netlist = cells / "snarl_dxor2_1.sp"
    netlist.write_text(netlist.read_text().replace("sg13_lv_nmos", "sg13_hv_nmos", 1))
    status = main(["build", "snarl_dxor2_1", "--out", str(tmp_path / "out"),
                   "--library", str(cells / "library.toml"), "--cells-dir", str(cells)])
    assert status == 1
    assert "sg13_hv_nmos" in capsys.readouterr().err


def _region(*boxes):
    return db.Region([db.Box(um(a), um(b), um(c), um(d)) for a, b, c, d in boxes])


def test_spacing_check_just_past_limit(template):
    from snarl.layout import LayoutError, check_spacing
    close = {"a": {"metal1": _region((0, 0, 0.16, 1))}, "b": {"metal1": _region((0.335, 0, 0.495, 1))}}
    apart = {"a": {"metal1": _region((0, 0, 0.16, 1))}, "b": {"metal1": _region((0.34, 0, 0.5, 1))}}
    with pytest.raises(LayoutError, match="a and b"):
        check_spacing(close, "metal1", template.metal_space)
    check_spacing(apart, "metal1", template.metal_space)
    swapped = {"b": close["a"], "a": close["b"]}
    with pytest.raises(LayoutError):
        check_spacing(swapped, "metal1", template.metal_space)


def test_close_gaps_fills_only_under_spacing(template):
    from snarl.layout import close_gaps
    narrow = close_gaps(_region((0, 0, 0.16, 1), (0.335, 0, 0.495, 1)), template.metal_space)
    wide = close_gaps(_region((0, 0, 0.16, 1), (0.34, 0, 0.5, 1)), template.metal_space)
    assert narrow.count() == 1
    assert wide.count() == 2


def test_metal_area_grown_or_refused(template):
    from snarl.layout import LayoutError, fix_metal_area
    small = {"a": {"metal1": _region((1.0, 1.0, 1.26, 1.16))}}
    fix_metal_area(small, 3.0, template)
    assert small["a"]["metal1"].area() * DBU * DBU >= template.metal_area - 1e-9
    enough = {"a": {"metal1": _region((1.0, 1.0, 1.2, 1.45))}}
    fix_metal_area(enough, 3.0, template)
    assert enough["a"]["metal1"].area() == _region((1.0, 1.0, 1.2, 1.45)).area()
    boxed = {"a": {"metal1": _region((1.0, 1.0, 1.26, 1.16))},
             "b": {"metal1": _region((0.5, 0.5, 1.76, 0.84), (0.5, 1.32, 1.76, 1.66),
                                     (0.5, 0.5, 0.82, 1.66), (1.44, 0.5, 1.76, 1.66))}}
    with pytest.raises(LayoutError, match="M1.d"):
        fix_metal_area(boxed, 3.0, template)


def test_spacing_check_finds_a_notch_in_one_net(template):
    from snarl.layout import LayoutError, check_spacing
    notched = {"a": {"metal1": _region((0, 0, 0.5, 0.16), (0, 0, 0.16, 1), (0.335, 0, 0.5, 1))}}
    with pytest.raises(LayoutError, match="notch"):
        check_spacing(notched, "metal1", template.metal_space)
    open_u = {"a": {"metal1": _region((0, 0, 0.5, 0.16), (0, 0, 0.16, 1), (0.34, 0, 0.5, 1))}}
    check_spacing(open_u, "metal1", template.metal_space)


def test_widen_opens_an_inner_boundary(dxor2, template):
    from dataclasses import replace
    from snarl.layout import widen
    placement = dxor2.placement
    left = widen(placement, [0.0], template)
    right = widen(placement, [placement.width], template)
    assert left.x != placement.x and right.x != placement.x
    assert left.x[1] - left.x[0] == pytest.approx(placement.x[1] - placement.x[0] + template.gate_to_contact)
    assert right.x[-1] - right.x[-2] == pytest.approx(placement.x[-1] - placement.x[-2] + template.gate_to_contact)
    single = replace(placement, units=placement.units[:1], x=placement.x[:1], sides=[])
    assert widen(single, [0.0], template) is None


# Gat.d

def test_poly_to_active_check_just_past_the_limit(template):
    from snarl.layout import LayoutError, check_poly_to_active
    active = _region((0, 0, 0.5, 0.7))
    for gap, fails in ((0.07, False), (0.065, True)):
        poly = {"g": {"poly": _region((0.5 + gap, -0.18, 0.63 + gap, 1.0))}}
        if fails:
            with pytest.raises(LayoutError, match="0.07"):
                check_poly_to_active(poly, active, template)
        else:
            check_poly_to_active(poly, active, template)
    gate = {"g": {"poly": _region((0.2, -0.18, 0.33, 0.88))}}
    check_poly_to_active(gate, active, template)


def gate_case(name):
    cases = ROOT / "tests" / "cases" / "gates"
    return read_cell(name, cells_dir=cases, library=read_library(cases / "library.toml"))


def test_narrow_gate_beside_a_wide_diffusion_keeps_gat_d(template):
    drawing = synthesise(gate_case("case_buf"), template)
    poly = db.Region()
    for layers_of in drawing.nets.values():
        poly += layers_of.get("poly", db.Region())
    near = poly.merged().separation_check(drawing.active, um(template.poly_active_space + 0.005))
    assert not near.is_empty()
    assert poly.merged().separation_check(drawing.active, um(template.poly_active_space)).is_empty()


# contacts on free tracks

def test_every_free_track_is_contacted(template):
    drawing = synthesise(gate_case("case_inv"), template)
    cuts = {net: layers_of["cont"].count() for net, layers_of in drawing.nets.items()
            if "cont" in layers_of}
    # two NMOS tracks and three PMOS tracks on Y and on each rail, one poly contact on A
    assert cuts == {"Y": 5, "VSS": 2, "VDD": 3, "A": 1}


# search

def test_progress_line_per_placement(template):
    lines = []
    drawing = synthesise(dxor2_cell(), template, report=lines.append)
    tried = [line for line in lines if line.startswith("snarl_dxor2_1: placement ")]
    assert len(tried) == len(lines) > 1
    assert tried[-1].endswith(": routed")
    assert f"placement {drawing.attempt}, {drawing.width:.2f} um" in tried[-1]


def dxor2_cell():
    return read_cell("snarl_dxor2_1", cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))


def test_every_case_builds_byte_identical(tmp_path):
    for library in ("gates", "route"):
        folder = ROOT / "tests" / "cases" / library
        names = [n for n in read_library(folder / "library.toml")["cell"] if n != "snarl_checker"]
        # the two builds run side by side, since the Metal2 cases search for minutes
        runs = [subprocess.Popen(
            [sys.executable, "-m", "snarl.cli", "build", *names,
             "--out", str(tmp_path / library / out), "--library", str(folder / "library.toml"),
             "--cells-dir", str(folder)],
            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
            for out in ("one", "two")]
        for run in runs:
            _, errors = run.communicate()
            assert run.returncode == 0, errors
        for name in names:
            for part, suffix in (("gds", ".gds"), ("lef", ".lef")):
                first = (tmp_path / library / "one" / part / f"{name}{suffix}").read_bytes()
                second = (tmp_path / library / "two" / part / f"{name}{suffix}").read_bytes()
                assert first == second, f"{part}/{name}"


def test_keep_going_names_the_cell_that_fails(tmp_path, capsys):
    cells = _copy_cells(tmp_path)
    netlist = cells / "snarl_dxor2_1.sp"
    out = tmp_path / "out"
    assert main(["build", "snarl_dxor2_1", "--out", str(out), "--library",
                 str(cells / "library.toml"), "--cells-dir", str(cells)]) == 0
    netlist.write_text(netlist.read_text().replace("sg13_lv_nmos", "sg13_hv_nmos", 1))
    status = main(["build", "snarl_dxor2_1", "snarl_tap", "--keep-going", "--out", str(out),
                   "--library", str(cells / "library.toml"), "--cells-dir", str(cells)])
    assert status == 0
    err = capsys.readouterr().err
    assert "sg13_hv_nmos" in err and "1 of 2 cells not built: snarl_dxor2_1" in err
    assert (out / "gds" / "snarl_tap.gds").is_file()
    assert not (out / "gds" / "snarl_dxor2_1.gds").exists()
    assert not (out / "lef" / "snarl_dxor2_1.lef").exists()
    assert main(["build", "snarl_dxor2_1", "--out", str(out), "--library",
                 str(cells / "library.toml"), "--cells-dir", str(cells)]) == 1


# the neck left where a pad overlaps a contact of its own net by 0.05 um
NECK = ((0.095, 0.355, 0.385, 0.565), (0.335, 0.565, 0.385, 0.72), (0.335, 0.72, 0.595, 0.88))


def test_narrow_neck_is_widened(template):
    from snarl.layout import fix_metal_width
    nets = {"a": {"metal1": _region(*NECK)}}
    assert not nets["a"]["metal1"].width_check(um(0.16)).is_empty()
    fix_metal_width(nets, "metal1", 0.16, 0.18, 0.09, 1.44)
    assert nets["a"]["metal1"].width_check(um(0.16)).is_empty()


def test_neck_just_wide_enough_is_left(template):
    from snarl.layout import fix_metal_width
    shapes = ((0.095, 0.355, 0.385, 0.565), (0.225, 0.565, 0.385, 0.72),
              (0.225, 0.72, 0.595, 0.88))
    nets = {"a": {"metal1": _region(*shapes)}}
    before = nets["a"]["metal1"].area()
    fix_metal_width(nets, "metal1", 0.16, 0.18, 0.09, 1.44)
    assert nets["a"]["metal1"].area() == before


def test_neck_without_room_fails_at_its_place(template):
    from snarl.layout import LayoutError, fix_metal_width
    # another net beside the neck leaves the widened neck under its spacing
    nets = {"a": {"metal1": _region(*NECK)},
            "c": {"metal1": _region((0.0, 0.60, 0.155, 0.70))}}
    with pytest.raises(LayoutError, match="narrower than 0.16 um") as error:
        fix_metal_width(nets, "metal1", 0.16, 0.18, 0.09, 1.44)
    assert 0.3 < error.value.hot_x[0] < 0.4


def test_widened_neck_stays_on_the_grid(template):
    from snarl.layout import fix_metal_width
    nets = {"a": {"metal1": _region(*NECK)}}
    fix_metal_width(nets, "metal1", 0.16, 0.18, 0.09, 1.44, 0.005)
    for polygon in nets["a"]["metal1"].each():
        assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())
