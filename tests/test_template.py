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


# Metal1 tracks over the actives

def test_tracks_over_the_actives(template, rules):
    assert template.n_tracks == (0.46, 0.8)
    assert template.p_tracks == (2.22, 2.56, 2.9)
    assert template.metal_rows == (0.46, 0.8, 1.23, 1.71, 2.22, 2.56, 2.9)
    half = template.metal_width / 2
    reach = template.contact / 2 + rules.value("Cnt.c")
    assert template.n_tracks[0] - reach >= template.n_active_bottom - 1e-9
    assert template.n_tracks[-1] + reach <= template.n_active_top + 1e-9
    assert template.p_tracks[0] - reach >= template.p_active_bottom - 1e-9
    assert template.p_tracks[-1] + reach <= template.p_active_top + 1e-9
    for low, high in zip(template.metal_rows, template.metal_rows[1:]):
        assert high - low - 2 * half >= rules.value("M1.b") - 1e-9
        assert high - low - template.contact >= rules.value("Cnt.b") - 1e-9
    rail = template.rail_width / 2
    assert template.n_tracks[0] - half - rail >= rules.value("M1.b") - 1e-9
    assert template.height - rail - template.p_tracks[-1] - half >= rules.value("M1.b") - 1e-9


@pytest.mark.parametrize("kind, width, count", [
    ("nmos", 0.30, 1), ("nmos", 0.635, 1), ("nmos", 0.64, 2), ("nmos", 0.645, 2), ("nmos", 0.70, 2),
    ("pmos", 0.30, 1), ("pmos", 0.635, 1), ("pmos", 0.64, 2), ("pmos", 0.645, 2),
    ("pmos", 0.975, 2), ("pmos", 0.98, 3), ("pmos", 0.985, 3), ("pmos", 1.12, 3),
])
def test_contact_tracks_either_side_of_each_threshold(template, kind, width, count):
    tracks = template.contact_tracks(kind, width)
    assert len(tracks) == count
    rail_side = template.n_tracks[0] if kind == "nmos" else template.p_tracks[-1]
    assert rail_side in tracks


def test_track_thresholds(template):
    assert template.track_widths("nmos") == (0.3, 0.64)
    assert template.track_widths("pmos") == (0.3, 0.64, 0.98)


def test_tracks_follow_the_contact_space(rules):
    wider = build_template(rules.with_values({"Cnt.b": 0.25}))
    assert wider.track_pitch == pytest.approx(0.41)
    assert wider.n_tracks == (0.46,)
    assert wider.p_tracks == (2.08, 2.49, 2.9)


def test_stepped_pitch_keeps_cnt_c_and_gat_d(template, rules):
    # wide gate at 0, contact at gate_to_contact, wide active ends Gat.d before the narrow poly
    contact_right = template.gate_to_contact + template.contact / 2
    narrow_poly = template.pitch_stepped - template.gate_length / 2
    active_end = narrow_poly - rules.value("Gat.d")
    assert template.pitch_stepped == pytest.approx(0.54)
    assert active_end - contact_right == pytest.approx(rules.value("Cnt.c"))
    assert template.pitch_stepped - template.gate_to_contact - template.contact / 2 \
        - template.gate_length / 2 >= rules.value("Cnt.f") - 1e-9


# one-row gate band

@pytest.fixture(scope="module")
def one_row(rules):
    return build_template(rules, "one-row")


def test_one_row_band_numbers(one_row):
    assert (one_row.n_active_top, one_row.p_active_bottom) == (1.06, 1.68)
    assert round(one_row.p_active_bottom - one_row.n_active_top, 6) == 0.62
    assert (one_row.max_width_n, one_row.max_width_p) == (0.75, 1.37)
    assert one_row.band_rows == (1.37,)
    assert one_row.well_edge == 1.37
    assert one_row.n_tracks == (0.46, 0.80)
    assert one_row.p_tracks == (1.88, 2.22, 2.56, 2.90)
    assert one_row.track_widths("pmos") == (0.30, 0.64, 0.98, 1.32)
    assert (one_row.pitch_series, one_row.pitch_pads) == (0.48, 0.48)


def test_one_row_band_row_keeps_its_rules(one_row, rules):
    y = one_row.band_rows[0]
    contact = centred(0, y, one_row.contact, one_row.contact)
    poly = centred(0, y, one_row.poly_pad, one_row.poly_pad)
    metal = centred(0, y, one_row.metal_pad_long, one_row.metal_width)
    for active in ((-1, one_row.n_active_bottom, 1, one_row.n_active_top),
                   (-1, one_row.p_active_bottom, 1, one_row.p_active_top)):
        assert distance(contact, active) >= rules.value("Cnt.e") - 1e-9
        assert distance(poly, active) >= rules.value("Gat.d") - 1e-9
    for track in (one_row.n_tracks[-1], one_row.p_tracks[0]):
        wire = centred(0, track, one_row.metal_pad_long, one_row.metal_width)
        assert distance(metal, wire) >= rules.value("M1.b") - 1e-9
    assert one_row.well_edge - one_row.n_active_top >= rules.value("NW.d") - 1e-9
    assert one_row.p_active_bottom - one_row.well_edge >= rules.value("NW.c") - 1e-9


def test_one_row_band_needs_both_well_rules(rules):
    build_template(rules.with_values({"NW.d": 0.31}), "one-row")
    with pytest.raises(TemplateError, match=r"NW\.c"):
        build_template(rules.with_values({"NW.d": 0.315}), "one-row")
    build_template(rules.with_values({"NW.d": 0.315}), "two-row")


def test_unknown_band_is_refused(rules):
    with pytest.raises(TemplateError, match="three-row"):
        build_template(rules, "three-row")


def test_pad_pitch_keeps_gat_b_between_pads(template, rules):
    assert template.pitch_pads - template.poly_pad >= rules.value("Gat.b") - 1e-9
    assert template.pitch_pads - template.grid - template.poly_pad < rules.value("Gat.b")
