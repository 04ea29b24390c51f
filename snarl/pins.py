"""Via1 access to the signal pins of a drawn cell from the Metal2 router tracks.

A track reaches a pin where a Via1 with its Metal1 enclosure lands on the pin's Metal1,
centred on the track, and a vertical Metal2 wire can come to that via from the top or
the bottom edge clear of the cell's own Metal2. A track that reaches one pin only is
that pin's own. Every pin needs a track of its own, and a second track where the cell
has at least twice as many tracks as signal pins.
"""

import klayout.db as db

from snarl.layers import um


def via_pad_sizes(template):
    """Metal1 that holds a Via1 with its enclosure, in both orientations (x, y)."""
    return [(template.via1_pad, template.via1_pad_long),
            (template.via1_pad_long, template.via1_pad)]


def landing(region, template):
    """The region of via centres whose Via1 and enclosure lie inside the Metal1."""
    centres = db.Region()
    for x, y in via_pad_sizes(template):
        # one nanometre less, so that an exact fit leaves a thin line of centres
        centres += region.merged().sized(1 - um(x / 2), 1 - um(y / 2), 2)
    return centres.merged()


def corridor(template):
    """Half width of a track's Metal2 corridor, and how far past a via's centre along
    the track its Metal2 pad keeps other Metal2 away."""
    return (template.metal2_width / 2 + template.metal2_space,
            template.metal2_pad_long / 2 + template.metal2_space)


def _clear_heights(x, metal2, template):
    """Via heights at track x that a Metal2 wire from below or above reaches, as two
    bounds: the highest from below and the lowest from above (None where open)."""
    reach, margin = corridor(template)
    strip = db.Region(db.Box(um(x - reach) + 1, um(-10.0), um(x + reach) - 1,
                             um(template.height + 10.0)))
    blockers = metal2 & strip
    if blockers.is_empty():
        return None, None
    box = blockers.bbox()
    return box.bottom - um(margin), box.top + um(margin)


def tracks(metal, width, template, metal2=None):
    """Metal2 tracks from which a Via1 lands on the Metal1 and a wire can reach it."""
    centres = landing(metal, template)
    found = []
    for x in template.metal2_tracks(width):
        line = db.Region(db.Box(um(x) - 1, um(-1.0), um(x) + 1, um(template.height + 1.0)))
        hits = centres & line
        if hits.is_empty():
            continue
        below, above = (None, None) if metal2 is None else _clear_heights(x, metal2, template)
        if below is not None:
            heights = hits.bbox()
            if heights.bottom > below and heights.top < above:
                continue
        found.append(x)
    return found


def required_tracks(width, pins, template):
    """Two tracks per pin where the cell has twice as many tracks as signal pins, else one."""
    return 2 if len(template.metal2_tracks(width)) >= 2 * pins else 1


def access(drawing, template):
    """Per signal pin: the tracks that reach it and those of them that reach no other pin."""
    cell = drawing.cell
    metal2 = db.Region()
    for layers_of in drawing.nets.values():
        if "metal2" in layers_of:
            metal2 += layers_of["metal2"]
    metal2.merge()

    reached = {}
    for net in list(cell.inputs) + list(cell.outputs):
        metal = drawing.nets.get(net, {}).get("metal1")
        if metal is None or metal.is_empty():
            raise ValueError(f"{cell.name}: pin {net} has no Metal1")
        reached[net] = tracks(metal, drawing.width, template, metal2)

    result = {}
    for net, found in reached.items():
        others = {x for other, xs in reached.items() if other != net for x in xs}
        result[net] = (found, [x for x in found if x not in others])
    return result


def shortfalls(drawing, template, need=None):
    """Pins without a track of their own, or with fewer tracks than the cell asks for
    (or than need, where given)."""
    reach = access(drawing, template)
    if need is None:
        need = required_tracks(drawing.width, len(reach), template)
    return {net: found for net, (found, own) in reach.items()
            if (need and not own) or len(found) < need}
