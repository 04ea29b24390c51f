"""The 3.36 um row template and the synthesiser's in-cell grid.

Every number here is derived from the kit's rule table, so a change of rules moves
the template or stops it with a TemplateError naming the rule that no longer holds.
Heights run from the VSS rail centre (y = 0) to the VDD rail centre; x runs from the
cell's left edge. All values are in um and lie on the kit's 5 nm grid.
"""

from dataclasses import dataclass
from functools import lru_cache
import math

from snarl.rules import load_rules


class TemplateError(ValueError):
    pass


# project choices, not kit rules
HEIGHT = 3.36
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.30
METAL1_PITCH = 0.42
METAL2_PITCH = 0.48
METAL2_OFFSET = 0.24
TAP_DISTANCE = 15.0

# Gate bands and the widest fingers they leave: two contact rows carry split gates,
# one row gives the height to the devices. BAND is the one the library is built on.
BANDS = {"two-row": (2, 0.70, 1.12), "one-row": (1, 0.75, 1.37)}
BAND = "two-row"


@dataclass(frozen=True)
class Template:
    band: str
    grid: float
    height: float
    site_width: float
    rail_width: float

    # actives
    n_active_bottom: float
    n_active_top: float
    p_active_bottom: float
    p_active_top: float
    min_width: float
    max_width_n: float
    max_width_p: float
    well_edge: float

    # gate band rows (centres of the poly contacts)
    band_rows: tuple
    poly_pad: float
    metal_pad_long: float
    metal_width: float
    poly_width: float
    poly_space: float
    metal_space: float
    poly_endcap: float
    contact: float
    contact_space: float
    active_enclosure: float
    metal_endcap: float

    # diffusion contact stacks and the Metal1 tracks over the actives
    n_contact_bottom: float
    n_contact_top: float
    p_contact_bottom: float
    p_contact_top: float
    track_pitch: float
    n_tracks: tuple
    p_tracks: tuple

    # column pitches between gate centres
    gate_length: float
    gate_to_contact: float
    pitch_series: float
    pitch_contacted: float
    pitch_break: float
    pitch_empty: float
    pitch_stepped: float
    pitch_pads: float
    end_margin: float
    diffusion_end: float
    active_space: float
    edge_keepout_active: float
    edge_keepout_poly: float
    edge_keepout_metal: float
    edge_keepout_metal2: float

    # rules used downstream
    metal_area: float
    well_overhang: float
    psd_enclosure: float
    psd_width: float
    psd_space: float
    psd_tie_enclosure: float
    psd_tie_space: float
    tap_distance: float
    metal1_pitch: float
    metal2_pitch: float
    metal2_offset: float
    via1: float
    via1_enclosure: float
    via1_endcap: float
    via1_pad: float
    via1_pad_long: float
    via1_space: float
    metal2_width: float
    metal2_space: float
    metal2_area: float
    metal2_pad: float
    metal2_pad_long: float
    poly_active_space: float

    def snap(self, value):
        return snap(value, self.grid)

    def sites(self, width):
        """Whole sites that hold a width."""
        return max(1, math.ceil(round(width / self.site_width, 6)))

    def metal2_tracks(self, width):
        """Centres of the vertical Metal2 router tracks that lie over a cell of this width."""
        # a track keeps its offset from both edges
        room = width - 2 * self.metal2_offset
        if room < -1e-9:
            return ()
        count = int(round(room / self.metal2_pitch, 6) + 1e-9) + 1
        return tuple(round(self.metal2_offset + k * self.metal2_pitch, 6) for k in range(count))

    @property
    def metal_rows(self):
        """Every horizontal Metal1 row of the in-cell grid, from the bottom."""
        return self.n_tracks + self.band_rows + self.p_tracks

    def contact_tracks(self, kind, w):
        """Tracks on which a device of this width holds a diffusion contact.

        Devices keep to the rail side of their row, so an NMOS of width w spans
        n_active_bottom to n_active_bottom + w and a PMOS the same below p_active_top.
        """
        reach = self.active_enclosure + self.contact / 2
        if kind == "nmos":
            top = self.n_active_bottom + w
            return tuple(y for y in self.n_tracks if y + reach <= top + 1e-9)
        bottom = self.p_active_top - w
        return tuple(y for y in self.p_tracks if y - reach >= bottom - 1e-9)

    def track_widths(self, kind):
        """Least device width that holds a contact on 1, 2, ... tracks."""
        reach = self.active_enclosure + self.contact / 2
        if kind == "nmos":
            return tuple(self.snap(y + reach - self.n_active_bottom) for y in self.n_tracks)
        return tuple(self.snap(self.p_active_top - (y - reach)) for y in reversed(self.p_tracks))

    def contacts(self, bottom, top):
        """Centres of the contacts that fit between two heights, spread evenly."""
        count = int((top - bottom + self.contact_space) // (self.contact + self.contact_space) + 1e-9)
        if count < 1:
            return []
        if count == 1:
            return [self.snap((bottom + top) / 2)]
        step = (top - bottom - self.contact) / (count - 1)
        return [self.snap(bottom + self.contact / 2 + k * step) for k in range(count)]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def _require(condition, rule, message):
    if not condition:
        raise TemplateError(f"template no longer holds under rule {rule}: {message}")


def build_template(rules, band=BAND):
    if band not in BANDS:
        raise TemplateError(f"gate band {band!r} is not one of {', '.join(BANDS)}")
    row_count, nmos_finger, pmos_finger = BANDS[band]
    r = rules.value
    grid = r("grid")
    half_rail = RAIL_WIDTH / 2

    # rail width against the wide-line rule
    _require(RAIL_WIDTH <= r("M1.e_w"), "M1.e",
             f"a {RAIL_WIDTH} um rail is wider than {r('M1.e_w')} um and needs the wide spacing")
    _require(RAIL_WIDTH >= r("M1.a"), "M1.a", "rail narrower than the Metal1 width")

    # NMOS active under the VSS rail
    n_contact_bottom = half_rail + r("M1.b") + r("M1.c1")
    n_active_bottom = n_contact_bottom - r("Cnt.c")
    poly_endcap_edge = n_active_bottom - r("Gat.c")
    _require(poly_endcap_edge >= r("Gat.b") / 2 - 1e-9, "Gat.c",
             f"poly endcap reaches {poly_endcap_edge:.3f} um from the cell edge, less than half of Gat.b")

    # gate band with one or two poly contact rows
    poly_pad = r("Cnt.a") + 2 * r("Cnt.d")
    band_need = row_count * poly_pad + (row_count - 1) * r("Gat.b") \
        + 2 * (r("Cnt.e") - r("Cnt.d"))
    _require(r("Cnt.e") >= r("Cnt.d") + r("Gat.d") - 1e-9, "Cnt.e",
             "a poly pad at the contact row would come closer to active than Gat.d")

    # actives at their widest, with the gate band between
    p_contact_top = HEIGHT - n_contact_bottom
    p_active_top = HEIGHT - n_active_bottom
    n_active_top = snap(n_active_bottom + nmos_finger, grid)
    p_active_bottom = snap(p_active_top - pmos_finger, grid)
    room = p_active_bottom - n_active_top
    _require(band_need <= room + 1e-9, "Cnt.e",
             f"the {band} gate band needs {band_need:.3f} um of Cnt.e, Cnt.a, Cnt.d and Gat.b "
             f"but the {nmos_finger} and {pmos_finger} um fingers leave {room:.3f} um")
    _require(r("NW.c") + r("NW.d") <= room + 1e-9, "NW.c",
             f"the {band} gate band is {room:.3f} um, less than NW.c + NW.d")
    if row_count == 2:
        band_rows = (snap(n_active_top + r("Cnt.e") + r("Cnt.a") / 2, grid),
                     snap(p_active_bottom - r("Cnt.e") - r("Cnt.a") / 2, grid))
    else:
        band_rows = (snap((n_active_top + p_active_bottom) / 2, grid),)

    # Metal1 rows in the band against the diffusion stacks
    metal_half = r("M1.a") / 2
    n_contact_top = snap(band_rows[0] - metal_half - r("M1.b") - r("M1.c1"), grid)
    p_contact_bottom = snap(band_rows[-1] + metal_half + r("M1.b") + r("M1.c1"), grid)
    if row_count == 2:
        _require(band_rows[1] - band_rows[0] >= r("M1.a") + r("M1.b") - 1e-9, "M1.b",
                 "the two band rows of Metal1 are closer than M1.b")
        _require(band_rows[1] - band_rows[0] >= poly_pad + r("Gat.b") - 1e-9, "Gat.b",
                 "the poly pads of the two band rows are closer than Gat.b")
        _require(band_rows[1] - band_rows[0] >= r("Cnt.a") + r("Cnt.b") - 1e-9, "Cnt.b",
                 "the contacts of the two band rows are closer than Cnt.b")

    # Metal1 tracks over the actives, one contact row each, from the rail side inwards
    track_pitch = snap(max(r("M1.a") + r("M1.b"), r("Cnt.a") + r("Cnt.b")), grid)
    n_tracks = _tracks(n_contact_bottom + r("Cnt.a") / 2,
                       min(n_active_top - r("Cnt.c") - r("Cnt.a") / 2,
                           band_rows[0] - metal_half - r("M1.b") - metal_half),
                       track_pitch, grid)
    p_tracks = tuple(sorted(_tracks(p_contact_top - r("Cnt.a") / 2,
                                    max(p_active_bottom + r("Cnt.c") + r("Cnt.a") / 2,
                                        band_rows[-1] + metal_half + r("M1.b") + metal_half),
                                    -track_pitch, grid)))
    _require(len(n_tracks) >= 1, "M1.b", "no Metal1 track fits over the NMOS active")
    _require(len(p_tracks) >= 1, "M1.b", "no Metal1 track fits over the PMOS active")

    # widest single fingers
    max_width_n = snap(n_active_top - n_active_bottom, grid)
    max_width_p = snap(p_active_top - p_active_bottom, grid)
    n_stack = n_contact_top - n_contact_bottom
    _require(n_stack >= r("Cnt.a") - 1e-9, "Cnt.e",
             f"the NMOS contact stack is {n_stack:.3f} um, shorter than one contact")

    # NWell and pSD edge in the middle of the band
    well_edge = snap((n_active_top + p_active_bottom) / 2, grid)
    _require(well_edge - n_active_top >= r("NW.d") - 1e-9, "NW.d",
             "NWell edge too close to the NMOS active")
    _require(p_active_bottom - well_edge >= r("NW.c") - 1e-9, "NW.c",
             "NWell edge too close to the PMOS active")
    _require(HEIGHT - p_active_top >= r("NW.c") - 1e-9, "NW.c",
             "NWell at the cell's top edge encloses the PMOS active by less than NW.c")
    _require(well_edge - n_active_top >= r("pSD.d") - 1e-9, "pSD.d",
             "pSD edge too close to the NMOS active")

    # column pitches
    gate = r("Gat.a")
    gate_to_contact = snap(gate / 2 + r("Cnt.f") + r("Cnt.a") / 2, grid)
    # Gates closer than pitch_pads cannot both hold a poly pad on one band row, so a
    # split-gate column, which needs both rows, keeps it from its neighbours, and with
    # one band row every gate does.
    pitch_pads = snap(poly_pad + r("Gat.b"), grid)
    pitch_series = snap(gate + r("Gat.b"), grid)
    if row_count == 1:
        pitch_series = max(pitch_series, pitch_pads)
    pitch_contacted = snap(2 * gate_to_contact, grid)
    diffusion_end = snap(gate_to_contact + r("Cnt.a") / 2 + r("Cnt.c"), grid)
    pitch_break = snap(2 * diffusion_end + r("Act.b"), grid)
    pitch_empty = snap(max(pitch_break / 2, pitch_series), grid)
    edge_active = snap(r("Act.b") / 2, grid)
    end_margin = snap(diffusion_end + edge_active, grid)
    _require(pitch_contacted >= pitch_series, "Cnt.f", "contacted pitch below the series pitch")

    # A shared diffusion between fingers of unequal width steps down to the narrow
    # width before the narrow gate, so that its poly keeps Gat.d from the wide part.
    pitch_stepped = snap(diffusion_end + r("Gat.d") + gate / 2, grid)
    _require(r("Gat.b") > r("Gat.d"), "Gat.d",
             "a series node between fingers of unequal width leaves no active beside the wide gate")
    _require(end_margin - gate_to_contact - r("Cnt.a") / 2 >= r("M1.b") / 2 - 1e-9, "M1.b",
             "an end contact's Metal1 comes closer than half of M1.b to the cell edge")
    _require(pitch_contacted - r("Cnt.a") >= r("M1.b") - 1e-9, "M1.b",
             "neighbouring diffusion stacks are closer than M1.b")

    return Template(
        band=band, grid=grid, height=HEIGHT, site_width=SITE_WIDTH, rail_width=RAIL_WIDTH,
        n_active_bottom=snap(n_active_bottom, grid), n_active_top=n_active_top,
        p_active_bottom=p_active_bottom, p_active_top=snap(p_active_top, grid),
        min_width=max(r("Act.a"), snap(r("Cnt.a") + 2 * r("Cnt.c"), grid)),
        max_width_n=max_width_n, max_width_p=max_width_p, well_edge=well_edge,
        band_rows=band_rows, poly_pad=snap(poly_pad, grid),
        metal_pad_long=snap(r("Cnt.a") + 2 * r("M1.c1"), grid),
        metal_width=r("M1.a"), poly_width=gate, poly_space=r("Gat.b"),
        metal_space=r("M1.b"), poly_endcap=r("Gat.c"), contact=r("Cnt.a"),
        contact_space=r("Cnt.b"), active_enclosure=r("Cnt.c"), metal_endcap=r("M1.c1"),
        n_contact_bottom=snap(n_contact_bottom, grid), n_contact_top=n_contact_top,
        p_contact_bottom=p_contact_bottom, p_contact_top=snap(p_contact_top, grid),
        track_pitch=track_pitch, n_tracks=n_tracks, p_tracks=p_tracks,
        gate_length=gate, gate_to_contact=gate_to_contact,
        pitch_series=pitch_series, pitch_contacted=pitch_contacted,
        pitch_break=pitch_break, pitch_empty=pitch_empty, pitch_stepped=pitch_stepped,
        pitch_pads=pitch_pads,
        end_margin=end_margin,
        diffusion_end=diffusion_end, active_space=r("Act.b"),
        edge_keepout_active=edge_active,
        edge_keepout_poly=snap(r("Gat.b") / 2, grid),
        edge_keepout_metal=snap(r("M1.b") / 2, grid),
        edge_keepout_metal2=snap(r("Mn.b") / 2, grid),
        metal_area=r("M1.d"),
        well_overhang=snap(max(r("NW.c") - edge_active, 0.0) + 0.0, grid),
        psd_enclosure=r("pSD.c"), psd_width=r("pSD.a"), psd_space=r("pSD.b"),
        psd_tie_enclosure=r("pSD.c1"), psd_tie_space=r("pSD.d1"),
        tap_distance=TAP_DISTANCE,
        metal1_pitch=METAL1_PITCH, metal2_pitch=METAL2_PITCH, metal2_offset=METAL2_OFFSET,
        via1=r("V1.a"), via1_enclosure=r("V1.c"), via1_endcap=r("V1.c1"),
        via1_pad=snap(r("V1.a") + 2 * r("V1.c"), grid),
        via1_pad_long=snap(r("V1.a") + 2 * r("V1.c1"), grid),
        via1_space=r("V1.b"),
        metal2_width=r("Mn.a"), metal2_space=r("Mn.b"), metal2_area=r("Mn.d"),
        metal2_pad=snap(max(r("Mn.a"), r("V1.a") + 2 * r("Mn.c")), grid),
        metal2_pad_long=snap(r("V1.a") + 2 * r("M2.c1"), grid),
        poly_active_space=r("Gat.d"),
    )


def _tracks(first, last, pitch, grid):
    """Centres from first towards last at the pitch (negative going down), none past last."""
    count = int((last - first) / pitch + 1e-9) + 1
    return tuple(snap(first + k * pitch, grid) for k in range(max(count, 0)))


@lru_cache(maxsize=None)
def load_template(band=BAND):
    return build_template(load_rules(), band)


def site_lef(template):
    """LEF text of SnarlSite."""
    return (
        "VERSION 5.8 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n\n"
        "SITE SnarlSite\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;\n"
        "END SnarlSite\n\n"
        "END LIBRARY\n"
    )
