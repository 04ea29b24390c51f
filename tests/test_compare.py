from pathlib import Path

import pytest

from snarl.liberty.compare import PAIRS, compare, main, render
from snarl.liberty.read import LibertyError, arc_without_when, find_cell, find_pin, read_liberty

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
OURS = CASES / "snarl_tt.lib"
KIT = CASES / "kit.lib"
CASE_PAIRS = [pair for pair in PAIRS if pair[0] in ("snarl_inv_1", "snarl_buf_2", "snarl_dxor2_1")]


def libraries():
    return read_liberty(OURS), read_liberty(KIT)


def figures(ours=None, kit=None):
    default_ours, default_kit = libraries()
    rows = compare(ours or default_ours, kit or default_kit, CASE_PAIRS)
    return {(row.cell, row.arc, row.figure): row for row in rows}


def test_pairs_cover_the_library():
    assert len(PAIRS) == 9
    assert ("snarl_buf_8", "sg13g2_buf_8", 8, (("A", "X", "A", "X"),)) in PAIRS
    assert PAIRS[-1] == ("snarl_dxor2_1", "sg13g2_xor2_1", 1,
                         (("A", "Z", "A", "X"), ("B", "Z", "B", "X")))


def test_ratio_of_known_numbers():
    rows = figures()
    rise = rows["snarl_inv_1", "A -> Y", "cell_rise"]
    assert (rise.ours, rise.kit, rise.unit) == (0.15, 0.12, "ns")
    assert rise.ratio == pytest.approx(1.25)

    energy = rows["snarl_inv_1", "A -> Y", "energy per transition"]
    assert (energy.ours, energy.kit, energy.unit) == (pytest.approx(1.9), pytest.approx(1.6), "fJ")
    capacitance = rows["snarl_inv_1", "A -> Y", "capacitance of A"]
    assert (capacitance.ours, capacitance.kit, capacitance.unit) == (3.0, 2.5, "fF")
    leakage = rows["snarl_inv_1", "", "cell_leakage_power"]
    assert (leakage.ours, leakage.kit, leakage.unit) == (60, 50, "pW")
    assert leakage.ratio == pytest.approx(1.2)


@pytest.mark.parametrize("cell, arc, ratios", [
    ("snarl_inv_1", "A -> Y", (1.25, 0.8, 0.12 / 0.11, 1.0)),
    ("snarl_buf_2", "A -> X", (0.8, 1.25, 1.25, 0.8)),
])
def test_rise_and_fall_are_not_swapped(cell, arc, ratios):
    rows = figures()
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    assert tuple(rows[cell, arc, name].ratio for name in names) == pytest.approx(ratios)


def test_dxor2_uses_the_kit_arcs_without_when():
    rows = figures()
    assert rows["snarl_dxor2_1", "A -> Z", "cell_rise"].kit == 0.25
    assert rows["snarl_dxor2_1", "A -> Z", "energy per transition"].kit == pytest.approx(4.0)
    assert rows["snarl_dxor2_1", "B -> Z", "cell_fall"].ratio == pytest.approx(0.8)
    assert rows["snarl_dxor2_1", "B -> Z", "capacitance of B"].ratio == pytest.approx(1.25)
    assert rows["snarl_dxor2_1", "B -> Z", "capacitance of B"].kit_arc == "B -> X"


def test_table_text():
    text = render(figures().values())
    lines = text.splitlines()
    assert lines[0].startswith(".. list-table:: ")
    assert lines[1] == "   :header-rows: 1"
    start = lines.index("     - cell_fall")
    assert lines[start - 4:start + 4] == [
        "   * - snarl_inv_1", "     - sg13g2_inv_1", "     - A -> Y", "     - A -> Y",
        "     - cell_fall", "     - 0.1 ns", "     - 0.125 ns", "     - 0.800"]


# Refusals

@pytest.mark.parametrize("side, cell, output, source, kind, message", [
    ("ours", "snarl_dxor2_1", "Z", "B", "timing", "timing arc B -> Z of cell snarl_dxor2_1"),
    ("kit", "sg13g2_xor2_1", "X", "A", "timing", "timing arc A -> X of cell sg13g2_xor2_1"),
    ("ours", "snarl_inv_1", "Y", "A", "internal_power", "internal_power arc A -> Y of cell snarl_inv_1"),
    ("kit", "sg13g2_buf_2", "X", "A", "internal_power", "internal_power arc A -> X of cell sg13g2_buf_2"),
])
def test_missing_arc_fails(side, cell, output, source, kind, message):
    ours, kit = libraries()
    library = ours if side == "ours" else kit
    group = find_cell(library, cell)
    find_pin(group, output).groups.remove(arc_without_when(group, output, source, kind))
    with pytest.raises(LibertyError, match=message):
        compare(ours, kit, CASE_PAIRS)


@pytest.mark.parametrize("side, cell, source, output, name, index, grid, point", [
    ("kit", "sg13g2_buf_2", "A", "X", "cell_fall", "index_2", "0.001, 0.047", "(0.0966, 0.0468)"),
    ("ours", "snarl_inv_1", "A", "Y", "fall_power", "index_1", "0.0186, 0.0967", "(0.0966, 0.0234)"),
])
def test_shared_point_missing_from_one_grid_fails(side, cell, source, output, name, index, grid,
                                                  point):
    ours, kit = libraries()
    library = ours if side == "ours" else kit
    kind = "internal_power" if name.endswith("power") else "timing"
    group = arc_without_when(find_cell(library, cell), output, source, kind).children(name)[0]
    group.complex[index] = [(grid,)]
    with pytest.raises(LibertyError, match=f"{point.replace('(', '.').replace(')', '.')} "
                                           f"is not a grid point of {name}"):
        compare(ours, kit, CASE_PAIRS)


def test_missing_pin_table_and_leakage_fail():
    ours, kit = libraries()
    xor = find_cell(kit, "sg13g2_xor2_1")
    xor.groups.remove(find_pin(xor, "B"))
    with pytest.raises(LibertyError, match="sg13g2_xor2_1.*no pin B"):
        compare(ours, kit, CASE_PAIRS)

    ours, kit = libraries()
    timing = arc_without_when(find_cell(ours, "snarl_buf_2"), "X", "A")
    timing.groups.remove(timing.children("rise_transition")[0])
    with pytest.raises(LibertyError, match="no table rise_transition"):
        compare(ours, kit, CASE_PAIRS)

    ours, kit = libraries()
    del find_cell(kit, "sg13g2_inv_1").attributes["cell_leakage_power"]
    with pytest.raises(LibertyError, match="sg13g2_inv_1.*has no cell_leakage_power"):
        compare(ours, kit, CASE_PAIRS)


@pytest.mark.parametrize("name, value, message", [
    ("time_unit", "1ps", "time_unit must be 1ns, found 1ps"),
    ("leakage_power_unit", "1nW", "leakage_power_unit must be 1pW, found 1nW"),
    ("voltage_unit", None, "voltage_unit must be 1V, found None"),
    ("nom_voltage", "1.08", "nom_voltage is 1.2 in snarl_tt_1p20V_25C but 1.08 in nokit_typ_1p20V_25C"),
    ("nom_temperature", "25.5", "nom_temperature is 25 in snarl_tt_1p20V_25C but 25.5 in nokit"),
    ("nom_temperature", None, "nokit_typ_1p20V_25C.* has no nom_temperature"),
])
def test_other_units_or_corner_fail(name, value, message):
    ours, kit = libraries()
    if value is None:
        del kit.attributes[name]
    else:
        kit.attributes[name] = value
    with pytest.raises(LibertyError, match=message):
        compare(ours, kit, CASE_PAIRS)


def test_other_load_unit_fails():
    ours, kit = libraries()
    ours.complex["capacitive_load_unit"] = [("1", "ff")]
    with pytest.raises(LibertyError, match="capacitive_load_unit must be 1,pf, found 1,ff"):
        compare(ours, kit, CASE_PAIRS)


def test_zero_kit_value_has_no_ratio():
    ours, kit = libraries()
    find_cell(kit, "sg13g2_inv_1").attributes["cell_leakage_power"] = "0"
    rows = compare(ours, kit, CASE_PAIRS)
    with pytest.raises(LibertyError, match="sg13g2_inv_1: cell_leakage_power is zero"):
        render(rows)


def test_command_names_the_missing_cell(capsys):
    assert main([str(OURS), str(KIT)]) == 1
    assert "no cell snarl_inv_2" in capsys.readouterr().err


def test_command_needs_two_files(capsys):
    assert main([str(OURS)]) == 2
    assert "usage" in capsys.readouterr().err
