"""Antenna areas of a drawn cell's signal pins, for the LEF.

The gate area of a pin is W x L summed over every device whose gate is on its net, taken
from the schematic, so folding a device into fingers leaves it unchanged. The diffusion
area is the source and drain Activ on the net, as the placement lays it out, merged so
that a region shared by two fingers counts once. Every region counted must lie inside
the drawn Activ, and a pin with neither gates nor diffusion is refused.
"""

from dataclasses import dataclass

import klayout.db as db

from snarl.layout import DBU, to_box, um
from snarl.place import diffusions

# database units squared in one um2
UNITS_PER_UM2 = round(1 / DBU) ** 2


@dataclass(frozen=True)
class Antenna:
    gate: float        # um2
    diffusion: float   # um2


def signal_pins(cell):
    return list(cell.inputs) + list(cell.outputs)


def pin_diffusions(drawing, template):
    """Merged source and drain Activ of each signal pin that has some, in database units."""
    cell = drawing.cell
    pins = signal_pins(cell)
    if not pins or not cell.devices:
        return {}
    if drawing.placement is None:
        raise ValueError(f"cell {cell.name}: pin {pins[0]}: the drawing has no placement, "
                         "so the diffusion area is unknown")

    regions = {}
    for diffusion in diffusions(drawing.placement, cell, template):
        if diffusion.net in pins:
            region = regions.setdefault(diffusion.net, db.Region())
            for box in diffusion.boxes:
                region.insert(to_box(box))
    for net, region in regions.items():
        region.merge()
        outside = region - drawing.active
        if not outside.is_empty():
            box = outside.bbox()
            raise ValueError(f"cell {cell.name}: pin {net}: diffusion at "
                             f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) lies outside "
                             "the drawn Activ")
    return regions


def antenna_areas(drawing, template):
    """Gate and diffusion area in um2 of every signal pin, in pin order."""
    cell = drawing.cell
    regions = pin_diffusions(drawing, template)

    areas = {}
    for pin in signal_pins(cell):
        gate = sum(um(device.w) * um(device.l) for device in cell.devices if device.gate == pin)
        diffusion = regions[pin].area() if pin in regions else 0
        if not gate and not diffusion:
            raise ValueError(f"cell {cell.name}: pin {pin} reaches no gate and no diffusion")
        areas[pin] = Antenna(gate / UNITS_PER_UM2, diffusion / UNITS_PER_UM2)
    return areas
