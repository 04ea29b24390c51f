"""Tap and fill cells, which have no transistors and are drawn directly."""

import klayout.db as db

from snarl.layout import Drawing, to_box
from snarl.route import centred


def _rails(cell, width, template):
    half = template.rail_width / 2
    nets = {}
    for net, y in ((cell.ground, 0.0), (cell.power, template.height)):
        nets[net] = {"metal1": db.Region(to_box((0.0, y - half, width, y + half)))}
    return nets


def draw_fill(cell, template):
    width = round(cell.sites * template.site_width, 6)
    return Drawing(cell, width, _rails(cell, width, template), db.Region(), None, 0)


def draw_tap(cell, template):
    """A substrate tie under the NMOS row and an NWell tie in the PMOS row."""
    width = round(cell.sites * template.site_width, 6)
    nets = _rails(cell, width, template)
    active = db.Region()
    implant = template.psd_enclosure - template.edge_keepout_active
    margin = template.snap(template.psd_width - implant + template.psd_tie_space)
    left, right = margin, width - margin
    half = template.metal_width / 2

    # The NWell tie stops a pSD width under the top edge, so that its pSD hole stays
    # closed. A hole open at the edge leaves 0.01 um slivers (pSD.b) against the
    # same hole in a row above that is shifted by a site.
    hole_top = template.height - template.psd_width
    ntap_top = template.snap(hole_top - template.psd_tie_space)
    # Both ties keep their implant edges a pSD space or width from the well edge,
    # which a narrow gate band brings closer than the transistors' actives.
    space, enclosure = template.psd_tie_space, template.psd_tie_enclosure
    ntie_bottom = max(template.p_active_bottom,
                      template.snap(template.well_edge + template.psd_width + space))
    ptie_top = min(template.n_active_top,
                   template.snap(template.well_edge - template.psd_space - enclosure))
    reach = template.active_enclosure + template.contact / 2
    ties = ((cell.ground, template.n_active_bottom, ptie_top,
             tuple(y for y in template.n_tracks if y + reach <= ptie_top + 1e-9)),
            (cell.power, ntie_bottom, ntap_top,
             tuple(y for y in template.p_tracks
                   if ntie_bottom + 1e-9 <= y - reach and y + reach <= ntap_top + 1e-9)))
    for net, low, high, centres in ties:
        active.insert(to_box((left, low, right, high)))
        metal = nets[net]["metal1"]
        for x in _columns(left, right, template):
            for y in centres:
                nets[net].setdefault("cont", db.Region()).insert(
                    to_box(centred(x, y, template.contact, template.contact)))
            strip_low = centres[0] - template.contact / 2 - template.metal_endcap
            strip_high = centres[-1] + template.contact / 2 + template.metal_endcap
            if net == cell.ground:
                metal.insert(to_box((x - half, 0.0, x + half, strip_high)))
            else:
                metal.insert(to_box((x - half, strip_low, x + half, template.height)))
        nets[net]["metal1"] = metal.merged()

    drawing = Drawing(cell, width, nets, active.merged(), None, 0)
    drawing.implant_holes = [(left - space, ntie_bottom - space, right + space, hole_top)]
    drawing.implant_islands = [(left - enclosure, template.n_active_bottom - enclosure,
                                right + enclosure, ptie_top + enclosure)]
    return drawing


def _columns(left, right, template):
    """Contact columns across a tie, at the contact pitch."""
    pitch = template.contact + template.contact_space
    first = left + template.active_enclosure + template.contact / 2
    last = right - template.active_enclosure - template.contact / 2
    count = int((last - first) / pitch + 1e-9) + 1
    offset = ((last - first) - (count - 1) * pitch) / 2
    return [template.snap(first + offset + k * pitch) for k in range(count)]
