from dataclasses import replace
from pathlib import Path

import pytest

from snarl.antenna import antenna_areas, pin_diffusions
from snarl.layout import synthesise
from snarl.lef import write_lef
from snarl.netlist import read_cell, read_library
from snarl.physical import draw_fill, draw_tap
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def library():
    return read_library(ROOT / "cells" / "library.toml")


def cell_of(name, library):
    return read_cell(name, cells_dir=ROOT / "cells", library=library)


@pytest.fixture(scope="module")
def inverter(template, library):
    return synthesise(cell_of("snarl_inv_1", library), template)


def pin_block(text, pin):
    lines = text.splitlines()
    start = lines.index(f"  PIN {pin}")
    return lines[start:lines.index(f"  END {pin}", start) + 1]


# hand figures

def test_inverter_gate_area_by_hand(inverter, template):
    areas = antenna_areas(inverter, template)
    # N1 0.70 x 0.13 + P1 1.12 x 0.13
    assert areas["A"].gate == pytest.approx(0.2366, abs=1e-9)
    assert areas["A"].diffusion == 0


def test_inverter_output_diffusion_by_hand(inverter, template):
    # Drawn Activ is (0.315, 0.31)-(1.125, 1.01) for NMOS and (0.315, 1.93)-(1.125, 3.05)
    # for PMOS, with the gate at x 0.655-0.785 and Y's contacts at x 0.385-0.545.
    nmos_drain = (0.655 - 0.315) * (1.01 - 0.31)
    pmos_drain = (0.655 - 0.315) * (3.05 - 1.93)
    areas = antenna_areas(inverter, template)
    assert areas["Y"].diffusion == pytest.approx(nmos_drain + pmos_drain, abs=1e-6)
    assert areas["Y"].diffusion == pytest.approx(0.6188, abs=1e-6)
    assert areas["Y"].gate == 0


def test_output_diffusion_holds_its_own_contacts(inverter, template):
    region = pin_diffusions(inverter, template)["Y"]
    assert (inverter.nets["Y"]["cont"] - region).is_empty()
    assert (inverter.nets["VSS"]["cont"] & region).is_empty()
    assert (inverter.nets["VDD"]["cont"] & region).is_empty()


def test_shared_source_counted_once(dxor2_drawing, template):
    areas = antenna_areas(dxor2_drawing, template)
    # N1 and N2 share one source region on A, (1.73, 0.31)-(2.11, 0.91)
    assert areas["A"].diffusion == pytest.approx((2.11 - 1.73) * (0.91 - 0.31), abs=1e-6)
    # B drives N1 0.60 x 0.13 and P1 0.90 x 0.13
    assert areas["B"].gate == pytest.approx(0.195, abs=1e-9)


def test_folded_device_keeps_its_gate_area(template, library):
    drawing = synthesise(cell_of("snarl_inv_4", library), template)
    fingers = [unit.nmos for unit in drawing.placement.units if unit.nmos]
    assert len(fingers) > 1
    # N1 2.80 x 0.13 + P1 4.48 x 0.13
    assert antenna_areas(drawing, template)["A"].gate == pytest.approx(0.9464, abs=1e-9)


# refused inputs

def test_pin_without_gate_or_diffusion_is_named(inverter, template):
    cell = inverter.cell
    floating = replace(cell, ports=cell.ports + ("C",), inputs=cell.inputs + ("C",))
    with pytest.raises(ValueError, match="snarl_inv_1: pin C reaches no gate and no diffusion"):
        antenna_areas(replace(inverter, cell=floating), template)


def test_missing_placement_is_refused(inverter, template):
    with pytest.raises(ValueError, match="snarl_inv_1: pin A: the drawing has no placement"):
        antenna_areas(replace(inverter, placement=None), template)


def test_diffusion_just_outside_the_activ_is_refused(inverter, template):
    # the counted drains reach the Activ's edges, so 1 nm less is enough to fail
    assert antenna_areas(inverter, template)["Y"].diffusion
    with pytest.raises(ValueError, match="snarl_inv_1: pin Y: diffusion .* outside the drawn Activ"):
        antenna_areas(replace(inverter, active=inverter.active.sized(-1)), template)


# LEF text

def test_inverter_lef_puts_antenna_where_the_kit_does(inverter, template):
    text = write_lef(inverter, template)
    assert pin_block(text, "A")[1:6] == [
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;",
        "    PORT",
    ]
    assert pin_block(text, "Y")[1:5] == [
        "    DIRECTION OUTPUT ;",
        "    USE SIGNAL ;",
        "    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;",
        "    PORT",
    ]
    for pin in ("VDD", "VSS"):
        assert not any("ANTENNA" in line for line in pin_block(text, pin))


def test_pass_inputs_carry_diffusion_area(dxor2_drawing, template):
    text = write_lef(dxor2_drawing, template)
    assert "    ANTENNADIFFAREA 0.228 LAYER Metal1 ;" in pin_block(text, "A")
    assert not any("ANTENNAGATEAREA" in line for line in pin_block(text, "A"))


def test_tap_and_fill_have_no_antenna(template, library):
    for drawing in (draw_tap(cell_of("snarl_tap", library), template),
                    draw_fill(cell_of("snarl_fill_1", library), template)):
        assert drawing.placement is None
        assert antenna_areas(drawing, template) == {}
        text = write_lef(drawing, template)
        assert "ANTENNA" not in text
        assert f"END {drawing.cell.name}" in text
