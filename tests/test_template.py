import pytest

from snarl.rules import load_rules
from snarl.template import TemplateError, build_template, load_template, site_lef
from snarl.route import centred, distance


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def template():
    return load_template()


def test_plan_numbers(template):
    assert template.height == 3.36
    assert (template.n_active_bottom, template.n_active_top) == (0.31, 1.01)
    assert (template.p_active_bottom, template.p_active_top) == (1.93, 3.05)
    assert template.band_rows == (1.23, 1.71)
    assert template.well_edge == 1.47
    assert (template.pitch_contacted, template.pitch_series) == (0.51, 0.31)
    assert template.pitch_break == 1.02
    assert template.n_active_bottom - template.poly_endcap == pytest.approx(0.13)


def test_every_number_on_grid(template):
    for name, value in vars(template).items():
        if isinstance(value, float) and not name.endswith("_area"):
            assert round(value / template.grid, 6) == pytest.approx(round(value / template.grid)), name


def _band_contact(template, row):
    y = template.band_rows[row]
    return (centred(0, y, template.contact, template.contact),
            centred(0, y, template.poly_pad, template.poly_pad),
            centred(0, y, template.metal_pad_long, template.metal_width))


def test_contact_on_every_band_row(template, rules):
    active_n = (-1, template.n_active_bottom, 1, template.n_active_top)
    active_p = (-1, template.p_active_bottom, 1, template.p_active_top)
    stack_n = (-1, template.n_contact_top, 1, template.n_contact_top + template.metal_endcap)
    stack_p = (-1, template.p_contact_bottom - template.metal_endcap, 1, template.p_contact_bottom)
    pads = []
    for row in (0, 1):
        contact, poly, metal = _band_contact(template, row)
        for active in (active_n, active_p):
            assert distance(contact, active) >= rules.value("Cnt.e") - 1e-9
            assert distance(poly, active) >= rules.value("Gat.d") - 1e-9
        for stack in (stack_n, stack_p):
            assert distance(metal, stack) >= rules.value("M1.b") - 1e-9
        pads.append((contact, poly, metal))
    assert distance(pads[0][0], pads[1][0]) >= rules.value("Cnt.b") - 1e-9
    assert distance(pads[0][1], pads[1][1]) >= rules.value("Gat.b") - 1e-9
    assert distance(pads[0][2], pads[1][2]) >= rules.value("M1.b") - 1e-9


def test_contact_on_every_diffusion_row(template, rules):
    rails = [(-1, -template.rail_width / 2, 1, template.rail_width / 2),
             (-1, template.height - template.rail_width / 2, 1, template.height + template.rail_width / 2)]
    for low, high, active in ((template.n_contact_bottom, template.n_contact_top,
                               (template.n_active_bottom, template.n_active_top)),
                              (template.p_contact_bottom, template.p_contact_top,
                               (template.p_active_bottom, template.p_active_top))):
        centres = template.contacts(low, high)
        assert len(centres) >= 2
        for y in centres:
            assert y - template.contact / 2 >= active[0] + rules.value("Cnt.c") - 1e-9
            assert y + template.contact / 2 <= active[1] - rules.value("Cnt.c") + 1e-9
        for a, b in zip(centres, centres[1:]):
            assert b - a - template.contact >= rules.value("Cnt.b") - 1e-9
        strip = (-0.08, centres[0] - 0.08 - template.metal_endcap, 0.08, centres[-1] + 0.08 + template.metal_endcap)
        for rail in rails:
            assert distance(strip, rail) >= rules.value("M1.b") - 1e-9


def test_contact_on_every_column(template, rules):
    gate = (-template.gate_length / 2, template.n_active_bottom, template.gate_length / 2, template.n_active_top)
    contact = centred(template.gate_to_contact, 0.6, template.contact, template.contact)
    assert distance(gate, contact) >= rules.value("Cnt.f") - 1e-9
    neighbour = centred(template.pitch_contacted + template.gate_to_contact, 0.6, template.contact, template.contact)
    assert distance(contact, neighbour) >= rules.value("Cnt.b") - 1e-9
    series = (template.pitch_series - template.gate_length / 2, 0, template.pitch_series + template.gate_length / 2, 1)
    assert distance(gate, series) >= rules.value("Gat.b") - 1e-9
    end = template.end_margin - template.diffusion_end
    assert 2 * end >= rules.value("Act.b") - 1e-9


def test_cnt_e_raised_fails_naming_it(rules):
    with pytest.raises(TemplateError, match=r"Cnt\.e"):
        build_template(rules.with_values({"Cnt.e": 0.235}))


def test_cnt_e_just_inside_holds(rules):
    build_template(rules.with_values({"Cnt.e": 0.14}))
    with pytest.raises(TemplateError, match=r"Cnt\.e"):
        build_template(rules.with_values({"Cnt.e": 0.145}))


def test_wide_rail_rule_fails(rules):
    with pytest.raises(TemplateError, match=r"M1\.e"):
        build_template(rules.with_values({"M1.e_w": 0.295}))


def test_poly_endcap_too_long_fails(rules):
    with pytest.raises(TemplateError, match=r"Gat\.c"):
        build_template(rules.with_values({"Gat.c": 0.23}))


def test_well_rule_fails(rules):
    with pytest.raises(TemplateError, match=r"NW\.c"):
        build_template(rules.with_values({"NW.c": 0.47}))


def test_site_lef(template):
    text = site_lef(template)
    assert "SITE SnarlSite" in text and "SIZE 0.480 BY 3.360" in text and "SYMMETRY Y" in text


def test_contacts_fit(template):
    assert template.contacts(0.38, 0.54) == [0.46]
    assert template.contacts(0.38, 0.53) == []
    assert len(template.contacts(0.38, 0.88)) == 2
    assert len(template.contacts(0.38, 0.87)) == 1
