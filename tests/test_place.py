from dataclasses import replace
import itertools
import math
from pathlib import Path
import shutil

import pytest

import snarl.place
from snarl.netlist import Cell, Device, read_cell, read_library
from snarl.place import (
    RAIL_SPACING, Finger, PlacementError, Unit, arrange, boundary, build_units,
    check_rail_spacing, crossing_capacity, crossings, diffusions, equivalents, exact_width,
    orientations, place, signature,
)
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template():
    return load_template()


def nmos(name, gate, source, drain, w):
    return Device(name, "nmos", "sg13_lv_nmos", w, 0.13, gate, source, drain, "VSS")


def pmos(name, gate, source, drain, w):
    return Device(name, "pmos", "sg13_lv_pmos", w, 0.13, gate, source, drain, "VDD")


def cell(name, devices, ports=(), rail_pairs=()):
    return Cell(name=name, kind="logic", ports=tuple(ports) + ("VDD", "VSS"),
                devices=tuple(devices), rail_pairs=tuple(rail_pairs))


def read_dxor2(cells_dir=ROOT / "cells"):
    return read_cell("snarl_dxor2_1", cells_dir=cells_dir,
                     library=read_library(Path(cells_dir) / "library.toml"))


def used_width(placement, template):
    return round(placement.x[-1] - placement.x[0] + 2 * template.end_margin, 6)


def centred_on_grid(value, centre, template):
    steps = value / template.grid
    return abs(steps - round(steps)) < 1e-6 and abs(value - centre) <= template.grid / 2 + 1e-9


def gap(a, b):
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


# cases

def crossed_pair():
    """Two pass pairs on X and X_N that cannot share both rows at once, with inverters."""
    return cell("crossed", [
        nmos("N1", "a", "X", "VSS", 0.7), pmos("P1", "a", "X_N", "VDD", 0.5),
        nmos("N2", "b", "X", "VSS", 0.3), pmos("P2", "b", "X_N", "VDD", 1.12),
        nmos("N3", "X", "VSS", "Q", 0.6), pmos("P3", "X", "VDD", "Q", 0.9),
        nmos("N4", "X_N", "VSS", "Q_N", 0.6), pmos("P4", "X_N", "VDD", "Q_N", 0.9),
        nmos("N5", "c", "Q", "X_N", 0.5), pmos("P5", "c", "Q_N", "X", 0.6),
    ], ports=("a", "b", "c", "Q", "Q_N"), rail_pairs=[("X", "X_N"), ("Q", "Q_N")])


def carry_gate():
    """AOI22 on the true rails and OAI22 on the complement rails, 8 units."""
    wn, wp = 0.7, 1.12
    return cell("carry", [
        nmos("N1", "A", "CO_N", "n1", wn), nmos("N2", "B", "n1", "VSS", wn),
        nmos("N3", "P", "CO_N", "n2", wn), nmos("N4", "C", "n2", "VSS", wn),
        pmos("P1", "A", "VDD", "m", wp), pmos("P2", "B", "VDD", "m", wp),
        pmos("P3", "P", "m", "CO_N", wp), pmos("P4", "C", "m", "CO_N", wp),
        nmos("N5", "A_N", "CO", "k", wn), nmos("N6", "B_N", "CO", "k", wn),
        nmos("N7", "P_N", "k", "VSS", wn), nmos("N8", "C_N", "k", "VSS", wn),
        pmos("P5", "A_N", "VDD", "j1", wp), pmos("P6", "B_N", "j1", "CO", wp),
        pmos("P7", "P_N", "VDD", "j2", wp), pmos("P8", "C_N", "j2", "CO", wp),
    ], ports=("A", "B", "P", "C", "A_N", "B_N", "P_N", "C_N", "CO", "CO_N"),
        rail_pairs=[("A", "A_N"), ("B", "B_N"), ("P", "P_N"), ("C", "C_N"), ("CO", "CO_N")])


def inverter():
    return cell("inverter", [nmos("N1", "A", "VSS", "Z", 0.5), pmos("P1", "A", "VDD", "Z", 0.8)],
                ports=("A", "Z"))


# exact reference

def brute_force(case, template):
    units = build_units(case, template)
    nodes = [(i, state) for i, unit in enumerate(units) for state in orientations(unit)]
    pitch = {(a, b): boundary(a[1], b[1], case, template)[0]
             for a in nodes for b in nodes if a[0] != b[0]}
    sequences = []
    for order in itertools.permutations(range(len(units))):
        for states in itertools.product(*(orientations(units[i]) for i in order)):
            chain = list(zip(order, states))
            sequences.append((sum(pitch[a, b] for a, b in zip(chain, chain[1:])), states))
    sequences.sort(key=lambda item: item[0])
    free = sequences[0][0] + 2 * template.end_margin
    for total, states in sequences:
        try:
            check_rail_spacing(arrange(case, list(states), template), case, template)
        except PlacementError:
            continue
        return round(total + 2 * template.end_margin, 6), round(free, 6)
    raise AssertionError("brute force found no placement")


def test_exact_width_equals_brute_force(template):
    case = crossed_pair()
    assert len(build_units(case, template)) == 5
    best, free = brute_force(case, template)
    assert free < best
    assert exact_width(case, template) == pytest.approx(best, abs=1e-9)
    assert used_width(place(case, template), template) == pytest.approx(best, abs=1e-9)


def test_cp_sat_width_equals_exact_on_dxor2(template):
    dxor2 = read_dxor2()
    assert used_width(place(dxor2, template), template) == \
        pytest.approx(exact_width(dxor2, template), abs=1e-9)


def test_cp_sat_width_equals_exact_on_eight_units(template):
    case = carry_gate()
    assert len(build_units(case, template)) == 8
    assert used_width(place(case, template), template) == \
        pytest.approx(exact_width(case, template), abs=1e-9)


def test_exact_refuses_more_than_eight_units(template):
    chain = [nmos(f"N{k}", f"g{k}", f"n{k}", f"n{k + 1}", 0.5) for k in range(9)]
    with pytest.raises(PlacementError, match="9 units"):
        exact_width(cell("chain", chain, ports=("n0", "n9")), template)


def test_placement_is_repeatable(template):
    dxor2 = read_dxor2()
    first, second = place(dxor2, template), place(dxor2, template)
    assert signature(first) == signature(second)
    assert first.x == second.x


# R8

def test_dxor2_without_n2_places(template, tmp_path):
    for name in ("snarl_dxor2_1.sp", "library.toml"):
        shutil.copy(ROOT / "cells" / name, tmp_path / name)
    schematic = tmp_path / "snarl_dxor2_1.sp"
    lines = schematic.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.upper().startswith("XN2 ")]
    assert len(kept) == len(lines) - 1
    schematic.write_text("".join(kept))

    faulty = read_dxor2(tmp_path)
    placement = place(faulty, template)
    devices = [(u.nmos and u.nmos.device, u.pmos and u.pmos.device) for u in placement.units]
    assert (None, "P2") in devices
    assert not any(n == "N2" for n, _ in devices)


# R2

def test_dxor2_rail_pairs_keep_their_distance(template):
    dxor2 = read_dxor2()
    placement = place(dxor2, template)
    measured = {(s.nmos_net, s.pmos_net): s.distance
                for s in check_rail_spacing(placement, dxor2, template)}

    regions = diffusions(placement, dxor2, template)
    checked = 0
    for a, b in dxor2.rail_pairs:
        for first, second in ((a, b), (b, a)):
            lower = [d for d in regions if d.kind == "nmos" and d.net == first]
            upper = [d for d in regions if d.kind == "pmos" and d.net == second]
            for n in lower:
                for p in upper:
                    assert gap(n, p) >= RAIL_SPACING - 1e-9
                    checked += 1
            if lower and upper:
                assert measured[first, second] == pytest.approx(
                    min(gap(n, p) for n in lower for p in upper), abs=1e-6)
    assert checked >= 5
    assert set(measured) == {("A", "A_N"), ("xp", "xpn"), ("xpn", "xp"), ("Z", "Z_N"),
                             ("Z_N", "Z")}


def stacked(nmos_width, nmos_net="a", pmos_net="b", name="1"):
    """A unit whose NMOS and PMOS left diffusions sit one above the other."""
    return Unit(Finger(f"N{name}", "nmos", f"g{name}", nmos_net, "VSS", nmos_width),
                Finger(f"P{name}", "pmos", f"g{name}", pmos_net, "VDD", 1.12))


def stacked_cell(*units):
    devices = []
    for unit in units:
        n, p = unit.nmos, unit.pmos
        devices += [nmos(n.device, n.gate, n.left, n.right, n.w),
                    pmos(p.device, p.gate, p.left, p.right, p.w)]
    return cell("stacked", devices, ports=("a", "b"), rail_pairs=[("a", "b")])


def test_rail_spacing_just_under_the_limit_is_refused(template):
    # the actives leave 1.93 - 0.31 = 1.62 um, so a 1.12 um PMOS over a 0.63 um NMOS is 0.99 apart
    unit = stacked(0.63)
    with pytest.raises(PlacementError, match=r"NMOS a \(N1\) to PMOS b \(P1\) is 0\.990 um"):
        check_rail_spacing(arrange(stacked_cell(unit), [unit], template),
                           stacked_cell(unit), template)


def test_rail_spacing_at_the_limit_passes(template):
    unit = stacked(0.62)
    [spacing] = check_rail_spacing(arrange(stacked_cell(unit), [unit], template),
                                   stacked_cell(unit), template)
    assert (spacing.nmos_net, spacing.pmos_net) == ("a", "b")
    assert spacing.distance == pytest.approx(1.0, abs=1e-9)


def test_rail_spacing_holds_the_pair_in_both_orders(template):
    unit = stacked(0.63, nmos_net="b", pmos_net="a")
    with pytest.raises(PlacementError, match=r"NMOS b \(N1\) to PMOS a \(P1\) is 0\.990 um"):
        check_rail_spacing(arrange(stacked_cell(unit), [unit], template),
                           stacked_cell(unit), template)


@pytest.mark.parametrize("widths", [(0.63, 0.55), (0.55, 0.63)])
def test_rail_spacing_names_the_closest_unit_in_either_order(template, widths):
    units = [stacked(w, name=str(k)) for k, w in enumerate(widths)]
    short = [u for u in units if u.nmos.w == 0.63][0]
    with pytest.raises(PlacementError, match=rf"\({short.nmos.device}\) .* is 0\.990 um"):
        check_rail_spacing(arrange(stacked_cell(*units), units, template),
                           stacked_cell(*units), template)


@pytest.mark.parametrize("widths", [(0.62, 0.55), (0.55, 0.62)])
def test_rail_spacing_reports_the_least_in_either_order(template, widths):
    units = [stacked(w, name=str(k)) for k, w in enumerate(widths)]
    [spacing] = check_rail_spacing(arrange(stacked_cell(*units), units, template),
                                   stacked_cell(*units), template)
    assert spacing.distance == pytest.approx(1.0, abs=1e-9)
    assert spacing.nmos_devices == (units[widths.index(0.62)].nmos.device,)


def test_rail_spacing_refuses_garbled_placements(template):
    case = read_dxor2()
    good = place(case, template)
    shared = next(i for i, side in enumerate(good.sides) if "contacted" in side.values())

    short_x = arrange(case, good.units, template)
    short_x.x = short_x.x[:-1]
    wrong_side = arrange(case, good.units, template)
    wrong_side.sides[0] = {"nmos": "none", "pmos": "none"}
    squeezed = arrange(case, good.units, template)
    squeezed.x = [x - 0.01 if i > shared else x for i, x in enumerate(squeezed.x)]
    not_numbers = arrange(case, good.units, template)
    not_numbers.x = ["left"] + not_numbers.x[1:]
    messages = ["4 units, 3 gate positions", "boundary 0 is given", "under their pitch",
                "not all numbers"]
    for placement, message in zip((short_x, wrong_side, squeezed, not_numbers), messages):
        with pytest.raises(PlacementError, match=message):
            check_rail_spacing(placement, case, template)
        with pytest.raises(PlacementError, match=message):
            diffusions(placement, case, template)

    with pytest.raises(PlacementError, match="not a length"):
        check_rail_spacing(good, case, template, limit=0)


@pytest.mark.parametrize("shared", [False, True])
def test_widened_boundary_is_followed(template, shared):
    dxor2 = read_dxor2()
    placement = place(dxor2, template)
    boundary_index = next(i for i, side in enumerate(placement.sides)
                          if bool({"series", "contacted"} & set(side.values())) == shared)
    wider = arrange(dxor2, placement.units, template)
    wider.x = [x + 0.255 if i > boundary_index else x for i, x in enumerate(wider.x)]

    before = {(d.net, d.kind, d.units): d for d in diffusions(placement, dxor2, template)}
    after = {(d.net, d.kind, d.units): d for d in diffusions(wider, dxor2, template)}
    assert before.keys() == after.keys()
    for key, region in after.items():
        start_shift = 0.255 if min(key[2]) > boundary_index else 0.0
        end_shift = 0.255 if max(key[2]) > boundary_index else 0.0
        assert region.x0 == pytest.approx(before[key].x0 + start_shift)
        assert region.x1 == pytest.approx(before[key].x1 + end_shift)
        if region.contacted and len(key[2]) == 2:
            assert centred_on_grid(region.contact_x, sum(wider.x[i] for i in key[2]) / 2,
                                   template)
    assert check_rail_spacing(wider, dxor2, template)


# splitting

def test_pair_short_in_every_orientation_is_split(template):
    case = cell("split", [nmos("N1", "g", "a", "c", 0.7), pmos("P1", "g", "b", "d", 1.12)],
                ports=("g", "a", "b", "c", "d"), rail_pairs=[("a", "b")])
    units = build_units(case, template)
    assert units == [Unit(units[0].nmos, None), Unit(None, units[1].pmos)]
    placement = place(case, template)
    assert len(placement.units) == 2
    assert min(s.distance for s in check_rail_spacing(placement, case, template)) >= RAIL_SPACING


def test_pairs_on_listed_nets_split_when_no_order_fits(template):
    # each unit fits alone, but side by side a and b are 0.944 um apart in any order
    case = cell("listed", [
        nmos("N1", "g1", "a", "a", 0.7), pmos("P1", "g1", "VDD", "x", 0.5),
        nmos("N2", "g2", "VSS", "y", 0.3), pmos("P2", "g2", "b", "b", 1.12),
    ], ports=("g1", "g2", "a", "b", "x", "y"), rail_pairs=[("a", "b")])
    assert len(build_units(case, template)) == 2
    placement = place(case, template)
    assert len(placement.units) == 4
    assert used_width(placement, template) == pytest.approx(exact_width(case, template), abs=1e-9)


# bad input

def test_exclusions_that_forbid_every_placement_are_refused(template):
    case = inverter()
    [unit] = build_units(case, template)
    keys = [signature(arrange(case, [state], template)) for state in orientations(unit)]
    assert len(set(keys)) == 4

    assert signature(place(case, template, exclude=keys[:3])) == keys[3]
    with pytest.raises(PlacementError, match="inverter: every placement is excluded"):
        place(case, template, exclude=keys)


def test_exclusion_moves_the_placement(template):
    dxor2 = read_dxor2()
    first = place(dxor2, template)
    second = place(dxor2, template, exclude=[signature(first)])
    assert signature(second) != signature(first)
    assert check_rail_spacing(second, dxor2, template)


def test_unproven_width_is_refused(template, monkeypatch):
    monkeypatch.setattr(snarl.place, "WIDTH_LIMIT", 1e-6)
    with pytest.raises(PlacementError, match="carry: least width not proven"):
        place(carry_gate(), template)


@pytest.mark.parametrize("case, message", [
    (cell("bjt", [Device("Q1", "npn", "npn13g2", 0.5, 0.13, "A", "VSS", "Z", "VSS")], ("A", "Z")),
     "not nmos or pmos"),
    (cell("empty", [], ("A",)), "no devices"),
    (cell("stray", inverter().devices, ("A", "Z"), rail_pairs=[("Z", "Q")]), "names net Q"),
    (cell("self", inverter().devices, ("A", "Z"), rail_pairs=[("Z", "Z")]), "not two nets"),
])
def test_bad_cells_are_refused(template, case, message):
    with pytest.raises(PlacementError, match=message):
        place(case, template)
    with pytest.raises(PlacementError, match=message):
        exact_width(case, template)


# pitch rule

@pytest.mark.parametrize("devices, ports, kinds, pitch", [
    ([nmos("N1", "a", "Z", "m", 0.5), nmos("N2", "b", "m", "VSS", 0.5)], ("a", "b", "Z"),
     {"nmos": "series", "pmos": "none"}, 0.31),
    ([nmos("N1", "a", "Z", "m", 0.5), nmos("N2", "b", "m", "VSS", 0.5)], ("a", "b", "Z", "m"),
     {"nmos": "contacted", "pmos": "none"}, 0.51),
    ([nmos("N1", "a", "Z", "m", 0.5), pmos("P1", "a", "VDD", "m", 0.5),
      nmos("N2", "b", "m", "VSS", 0.5)], ("a", "b", "Z"),
     {"nmos": "contacted", "pmos": "empty"}, 0.51),
    ([nmos("N1", "a", "Z", "m", 0.5), nmos("N2", "b", "VSS", "Y", 0.5)], ("a", "b", "Z", "Y", "m"),
     {"nmos": "break", "pmos": "none"}, 1.02),
    ([nmos("N1", "a", "Z", "VSS", 0.5), pmos("P2", "b", "VDD", "Y", 0.5)], ("a", "b", "Z", "Y"),
     {"nmos": "empty", "pmos": "empty"}, 0.51),
    ([nmos("N1", "a", "Z", "m", 0.5), pmos("P1", "a", "VDD", "Z", 0.5),
      nmos("N2", "b", "m", "VSS", 0.5), pmos("P2", "b", "VDD", "Y", 0.5)], ("a", "b", "Z", "Y"),
     {"nmos": "series", "pmos": "break"}, 1.02),
])
def test_side_pitch(template, devices, ports, kinds, pitch):
    case = cell("sides", devices, ports=ports)
    units = build_units(case, template)
    assert len(units) == 2
    got, sides = boundary(units[0], units[1], case, template)
    assert sides == kinds
    assert got == pytest.approx(pitch, abs=1e-9)


def test_series_node_is_uncontacted_and_shared_contact_centred(template):
    case = cell("stack", [nmos("N1", "a", "Z", "m", 0.5), nmos("N2", "b", "m", "Y", 0.6),
                          nmos("N3", "c", "Y", "VSS", 0.6)], ports=("a", "b", "c", "Z", "Y"))
    placement = arrange(case, build_units(case, template), template)
    assert [s["nmos"] for s in placement.sides] == ["series", "contacted"]
    regions = {d.net: d for d in diffusions(placement, case, template)}
    x = placement.x
    half = template.gate_length / 2
    assert regions["m"].contacted is False and regions["m"].contact_x is None
    assert (regions["m"].x0, regions["m"].x1) == pytest.approx((x[0] + half, x[1] - half))
    assert regions["m"].y1 == pytest.approx(template.n_active_bottom + 0.6)
    assert x[2] - x[1] == pytest.approx(template.pitch_contacted)
    assert centred_on_grid(regions["Y"].contact_x, (x[1] + x[2]) / 2, template)
    assert regions["Z"].contact_x == pytest.approx(x[0] - template.gate_to_contact)
    assert regions["Z"].x0 == pytest.approx(x[0] - template.diffusion_end)
    assert regions["VSS"].x1 == pytest.approx(x[2] + template.diffusion_end)
    assert placement.width == pytest.approx(template.sites(used_width(placement, template))
                                            * template.site_width)



# unequal widths on a shared diffusion

@pytest.mark.parametrize("wide_first", [True, False])
def test_contacted_step_keeps_gat_d_in_both_orders(template, wide_first):
    widths = (0.7, 0.4) if wide_first else (0.4, 0.7)
    case = cell("step", [nmos("N1", "a", "Z", "Y", widths[0]), nmos("N2", "b", "Y", "VSS", widths[1])],
                ports=("a", "b", "Z", "Y"))
    placement = arrange(case, build_units(case, template), template)
    x = placement.x
    assert x[1] - x[0] == pytest.approx(template.pitch_stepped)
    region = next(d for d in diffusions(placement, case, template) if d.net == "Y")
    wide_gate = x[0] if wide_first else x[1]
    narrow_gate = x[1] if wide_first else x[0]
    toward = 1 if wide_first else -1
    assert region.contact_x == pytest.approx(wide_gate + toward * template.gate_to_contact)
    wide_box = max(region.boxes, key=lambda b: b[3])
    narrow_poly = narrow_gate - toward * template.gate_length / 2
    wide_end = wide_box[2] if wide_first else wide_box[0]
    assert abs(narrow_poly - wide_end) == pytest.approx(template.poly_active_space)
    assert abs(wide_end - region.contact_x) - template.contact / 2 >= 0.07 - 1e-9


@pytest.mark.parametrize("wide_first", [True, False])
def test_series_step_keeps_gat_d_in_both_orders(template, wide_first):
    widths = (0.7, 0.4) if wide_first else (0.4, 0.7)
    case = cell("step", [nmos("N1", "a", "Z", "m", widths[0]), nmos("N2", "b", "m", "VSS", widths[1])],
                ports=("a", "b", "Z"))
    placement = arrange(case, build_units(case, template), template)
    assert placement.x[1] - placement.x[0] == pytest.approx(template.pitch_series)
    region = next(d for d in diffusions(placement, case, template) if d.net == "m")
    assert not region.contacted
    wide_box = max(region.boxes, key=lambda b: b[3])
    assert wide_box[2] - wide_box[0] == pytest.approx(template.pitch_series - template.gate_length
                                                      - template.poly_active_space)


# search

def two_inverters(pairs):
    return cell("inverters", [
        nmos("N1", "A", "VSS", "Z", 0.7), pmos("P1", "A", "VDD", "Z", 1.12),
        nmos("N2", "A_N", "VSS", "Z_N", 0.7), pmos("P2", "A_N", "VDD", "Z_N", 1.12),
    ], ports=("A", "A_N", "Z", "Z_N"), rail_pairs=pairs)


@pytest.mark.parametrize("pairs", [
    [("A", "A_N"), ("Z", "Z_N")], [("A_N", "A"), ("Z_N", "Z")],
])
def test_mirror_and_rail_swap_count_once(template, pairs):
    case = two_inverters(pairs)
    first = place(case, template)
    key = signature(first)
    swapped = tuple(tuple(None if f is None else tuple(
        {"A": "A_N", "A_N": "A", "Z": "Z_N", "Z_N": "Z"}.get(v, v) for v in f[:3]) + (f[3],)
        for f in entry) for entry in key)
    mirrored = tuple(tuple(None if f is None else (f[0], f[2], f[1], f[3]) for f in entry)
                     for entry in reversed(key))
    assert swapped != key and mirrored != key
    same = equivalents(key, case)
    assert key in same and swapped in same and mirrored in same
    assert equivalents(swapped, case) == same
    assert equivalents(mirrored, case) == same
    second = place(case, template, exclude=same)
    assert signature(second) not in same


def test_swap_that_does_not_map_the_circuit_counts_apart(template):
    case = two_inverters([("A", "A_N"), ("Z", "Z_N")])
    lopsided = cell("lopsided", case.devices[:3] + (pmos("P2", "A_N", "VDD", "Z_N", 0.9),),
                    ports=("A", "A_N", "Z", "Z_N"), rail_pairs=case.rail_pairs)
    key = signature(place(lopsided, template))
    assert len(equivalents(key, lopsided)) == 2


def test_placements_of_an_exact_width(template):
    dxor2 = read_dxor2()
    least = template.sites(used_width(place(dxor2, template), template))
    wider = place(dxor2, template, sites=least + 1)
    assert template.sites(used_width(wider, template)) == least + 1
    assert place(dxor2, template, sites=least - 1) is None


def test_crossing_bound_moves_the_placement(template):
    dxor2 = read_dxor2()
    free = crossings(place(dxor2, template), dxor2, template)
    narrow = replace(template, n_tracks=(), p_tracks=(), band_rows=(template.band_rows[0],))
    assert crossing_capacity(narrow) == 2
    assert max(len(nets) for nets in free) > 2
    bounded = place(dxor2, narrow)
    assert max(len(nets) for nets in crossings(bounded, dxor2, narrow)) <= 2
    assert used_width(bounded, narrow) > used_width(place(dxor2, template), template)


def crossed_gates():
    return cell("crossed_tg", [
        nmos("N1", "S_N", "A", "Z", 0.6), pmos("P1", "S", "A", "Z", 0.9),
        nmos("N2", "S", "B", "Z", 0.6), pmos("P2", "S_N", "B", "Z", 0.9),
        nmos("N3", "S", "VSS", "S_N", 0.5), pmos("P3", "S", "VDD", "S_N", 0.8),
    ], ports=("A", "B", "S", "Z"))


def test_transmission_gates_share_split_columns(template):
    units = build_units(crossed_gates(), template)
    split = [u for u in units if u.nmos and u.pmos and u.nmos.gate != u.pmos.gate]
    assert len(split) == 2
    for unit in split:
        assert {unit.nmos.left, unit.nmos.right} == {unit.pmos.left, unit.pmos.right}


def test_crossed_split_gates_are_kept_apart(template):
    placement = place(crossed_gates(), template)
    for left, right in zip(placement.units, placement.units[1:]):
        assert not snarl.place._crossed(left, right)


def test_crossed_split_gates_neighbour_when_nothing_else_places(template):
    alone = cell("crossed_only", crossed_gates().devices[:4], ports=("A", "B", "S", "S_N", "Z"))
    placement = place(alone, template)
    assert len(placement.units) == 2
    assert snarl.place._crossed(*placement.units)


# stages, clocked inverters and the one-row band

def clocked_latch():
    """A transmission gate into a node held by a clocked inverter, with its inverter."""
    return cell("latch", [
        nmos("N1", "c", "D", "m", 0.5), pmos("P1", "c_n", "D", "m", 0.8),
        nmos("N2", "m", "VSS", "q", 0.5), pmos("P2", "m", "VDD", "q", 0.8),
        nmos("N3", "c_n", "m", "k", 0.4), nmos("N4", "q", "k", "VSS", 0.4),
        pmos("P3", "c", "m", "j", 0.4), pmos("P4", "q", "j", "VDD", 0.4),
        nmos("N5", "c", "VSS", "c_n", 0.5), pmos("P5", "c", "VDD", "c_n", 0.8),
    ], ports=("D", "c", "q"))


def pairs_of(units):
    return {(u.nmos.device if u.nmos else None, u.pmos.device if u.pmos else None) for u in units}


def test_clock_devices_of_a_clocked_inverter_share_a_column(template):
    assert pairs_of(build_units(clocked_latch(), template)) == {
        ("N1", "P1"), ("N2", "P2"), ("N3", "P3"), ("N4", "P4"), ("N5", "P5")}


def test_one_row_band_pairs_only_on_the_gate_net(template):
    one_row = load_template("one-row")
    units = build_units(clocked_latch(), one_row)
    for unit in units:
        if unit.nmos and unit.pmos:
            assert unit.nmos.gate == unit.pmos.gate
    assert ("N2", "P2") in pairs_of(units) and ("N5", "P5") in pairs_of(units)


def test_split_gate_column_keeps_the_pad_pitch(template):
    placement = place(clocked_latch(), template)
    for i, (left, right) in enumerate(zip(placement.units, placement.units[1:])):
        split = [u.nmos and u.pmos and u.nmos.gate != u.pmos.gate for u in (left, right)]
        if any(split):
            assert placement.x[i + 1] - placement.x[i] >= template.pitch_pads - 1e-9


def test_stages_are_placed_whole(template):
    case = clocked_latch()
    placement = place(case, template)
    assert placement.whole
    groups = snarl.place._groups(placement.units, frozenset(("VDD", "VSS")))
    runs = [g for k, g in enumerate(groups) if k == 0 or groups[k - 1] != g]
    assert len(runs) == len(set(runs))


def test_stages_give_way_when_nothing_else_places(template):
    placement = place(crossed_gates(), template)
    assert not placement.crossed and not placement.whole


def test_whole_stages_never_cost_width(template):
    """A mirror carry with a two-finger inverter, whose columns share both rails."""
    case = cell("mirror_carry_x2", [
        nmos("N1", "A", "CO_N", "n1", 0.7), nmos("N2", "B", "n1", "VSS", 0.7),
        nmos("N3", "C", "CO_N", "n2", 0.7), nmos("N4", "A", "n2", "VSS", 0.7),
        nmos("N5", "B", "n2", "VSS", 0.7),
        pmos("P1", "A", "VDD", "p1", 1.12), pmos("P2", "B", "p1", "CO_N", 1.12),
        pmos("P3", "A", "VDD", "p2", 1.12), pmos("P4", "B", "VDD", "p2", 1.12),
        pmos("P5", "C", "p2", "CO_N", 1.12),
        nmos("N6", "CO_N", "CO", "VSS", 1.4), pmos("P6", "CO_N", "CO", "VDD", 2.24),
    ], ports=("A", "B", "C", "CO"))
    assert used_width(place(case, template), template) == pytest.approx(4.39, abs=1e-9)
    assert exact_width(case, template) == pytest.approx(4.39, abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as synth:pairing_width")
def test_shared_net_pairing_costs_no_width(template):
    """Review case: a one-stage gate whose shared-output pairing splits two gate nets."""
    case = cell("random_26", [
        nmos("N1", "A", "Y0", "x1", 0.7), nmos("N2", "B", "x1", "VSS", 0.7),
        nmos("N3", "D", "Y0", "x2", 1.4), nmos("N4", "B", "x2", "x3", 0.7),
        nmos("N5", "A", "x3", "VSS", 0.7), nmos("N6", "B", "Y0", "x4", 0.7),
        nmos("N7", "B", "x4", "VSS", 0.7),
        pmos("P8", "A", "Y0", "x5", 1.12), pmos("P9", "B", "Y0", "x5", 1.12),
        pmos("P10", "D", "x5", "x6", 1.5), pmos("P11", "B", "x5", "x6", 1.12),
        pmos("P12", "A", "x5", "x6", 1.12), pmos("P13", "B", "x6", "VDD", 1.12),
        pmos("P14", "B", "x6", "VDD", 1.12),
    ], ports=("A", "B", "D", "Y0"))
    assert used_width(place(case, template), template) <= 4.68 + 1e-9
