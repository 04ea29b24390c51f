"""LEF abstracts of the cells, one file per cell."""

from snarl.antenna import antenna_areas
from snarl.layout import rectangles, pin_nets

CLASSES = {"logic": "CORE", "flop": "CORE", "tie": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _rect(box):
    return "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box)


def _area(value):
    # at most four decimals, trailing zeros dropped, as in the kit's LEF
    return "{:.4f}".format(value).rstrip("0").rstrip(".")


def _antenna_lines(antenna):
    lines = []
    if antenna.diffusion:
        lines.append(f"    ANTENNADIFFAREA {_area(antenna.diffusion)} LAYER Metal1 ;")
    if antenna.gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;",
                  f"      ANTENNAGATEAREA {_area(antenna.gate)} LAYER Metal1 ;"]
    return lines


def write_lef(drawing, template):
    cell = drawing.cell
    antennas = antenna_areas(drawing, template)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        f"  CLASS {CLASSES[cell.kind]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {drawing.width:.3f} BY {template.height:.3f} ;",
        "  SYMMETRY X Y ;",
        "  SITE SnarlSite ;",
    ]

    # pins
    for net in pin_nets(cell):
        if net == cell.power:
            direction, use = "INOUT", "POWER"
        elif net == cell.ground:
            direction, use = "INOUT", "GROUND"
        elif net in cell.inputs:
            direction, use = "INPUT", "SIGNAL"
        else:
            direction, use = "OUTPUT", "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += _antenna_lines(antennas[net])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [_rect(box) for box in rectangles(drawing.nets[net]["metal1"])]
        lines += ["    END", f"  END {net}"]

    # everything else on Metal1, and all of Metal2
    pins = set(pin_nets(cell))
    other = [box for net in sorted(drawing.nets) if net not in pins
             and "metal1" in drawing.nets[net] for box in rectangles(drawing.nets[net]["metal1"])]
    upper = [box for net in sorted(drawing.nets) if "metal2" in drawing.nets[net]
             for box in rectangles(drawing.nets[net]["metal2"])]
    if other or upper:
        lines.append("  OBS")
        for layer, boxes in (("Metal1", other), ("Metal2", upper)):
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [_rect(box).replace("        ", "      ", 1) for box in sorted(boxes)]
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
