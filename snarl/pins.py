"""Via1 access to the signal pins of a drawn cell."""

import klayout.db as db

from snarl.layout import um, via_landing as landing


def tracks(metal, width, template):
    """Metal2 track positions from which a Via1 can land on the Metal1."""
    centres = landing(metal, template)
    found = []
    k = 0
    while True:
        x = template.metal2_offset + k * template.metal2_pitch
        if x > width + 1e-9:
            return found
        line = db.Region(db.Box(um(x) - 1, um(-1.0), um(x) + 1, um(template.height + 1.0)))
        if not (centres & line).is_empty():
            found.append(round(x, 6))
        k += 1


def required_tracks(width, template):
    """Two tracks where the cell spans at least three, else one."""
    count = int(width / template.metal2_pitch + 1e-9)
    return 2 if count >= 3 else 1


def access(drawing, template):
    """Per signal pin: tracks that reach it, and whether a Via1 lands anywhere at all."""
    cell = drawing.cell
    result = {}
    for net in list(cell.inputs) + list(cell.outputs):
        metal = drawing.nets.get(net, {}).get("metal1")
        if metal is None or metal.is_empty():
            raise ValueError(f"{cell.name}: pin {net} has no Metal1")
        result[net] = (tracks(metal, drawing.width, template),
                       not landing(metal, template).is_empty())
    return result


def shortfalls(drawing, template):
    """Pins that fewer tracks reach than the template asks for."""
    need = required_tracks(drawing.width, template)
    return {net: found for net, (found, _) in access(drawing, template).items()
            if len(found) < need}
