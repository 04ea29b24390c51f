"""Drawing of a synthesised cell: placement, routing and the shapes of the GDS.

A cell is placed, its diffusions and gate band are turned into a routing grid, and the
router runs. When it cannot finish, a contact-pitch gap is opened at the unit boundary
nearest the congestion and the cell is routed again, up to a fixed count. The routed
shapes are merged per net, notches and gaps under a net's own spacing are filled, and
any Metal1 piece under the area rule is lengthened where it has room.
"""

from dataclasses import dataclass, field, replace
import statistics

import klayout.db as db

from snarl import layers
from snarl.place import PlacementError, check_rail_spacing, diffusions, place, signature
from snarl.route import build_grid, route, net_shapes, RoutingError, distance

DBU = 0.001
MAX_GAPS = 4
MAX_PLACEMENTS = 24


class LayoutError(ValueError):
    def __init__(self, message, hot_x=()):
        super().__init__(message)
        self.hot_x = list(hot_x)


@dataclass
class Drawing:
    cell: object
    width: float
    nets: dict            # net -> layer name -> db.Region
    active: db.Region
    placement: object
    gaps: int
    attempt: int = 0
    implant_holes: list = field(default_factory=list)
    implant_islands: list = field(default_factory=list)


def um(value):
    return int(round(value / DBU))


def to_box(shape):
    x0, y0, x1, y1 = shape
    return db.Box(um(x0), um(y0), um(x1), um(y1))


# gap insertion

def widen(placement, hot_x, template):
    """Open one contact-pitch gap at the inner unit boundary nearest the congestion.

    A gap at a shared boundary lengthens that diffusion, which is legal and gives the
    band a free column beside each gate. Gaps at the cell's edges would only be
    centred away again, so a single column has nothing to open and None is returned.
    """
    step = template.gate_to_contact
    xs = placement.x
    if len(xs) < 2:
        return None
    target = statistics.median(hot_x) if hot_x else placement.width / 2
    middles = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    _, boundary = min((abs(target - m), k + 1) for k, m in enumerate(middles))
    x = [value + (step if k >= boundary else 0.0) for k, value in enumerate(xs)]
    return _recentre(replace(placement, x=x), template)


def _recentre(placement, template):
    left = placement.x[0] - template.end_margin
    x = [template.snap(value - left) for value in placement.x]
    used = x[-1] + template.end_margin
    width = template.sites(used) * template.site_width
    shift = template.snap((width - used) / 2)
    x = [template.snap(value + shift) for value in x]
    return replace(placement, x=x, width=round(width, 6))


# placing and routing

def synthesise(cell, template):
    """Place and route a cell, keeping the narrowest routed placement.

    Placements come from CP-SAT in order of width, each tried with up to MAX_GAPS
    gaps. The search stops once the next placement is no narrower than the best
    routed one, or after MAX_PLACEMENTS placements.
    """
    exclude = []
    best = None
    for attempt in range(MAX_PLACEMENTS):
        try:
            placement = _recentre(place(cell, template, exclude=exclude), template)
        except PlacementError:
            if best is None or not exclude:
                raise
            break
        if best is not None and placement.width >= best.width - 1e-9:
            break
        key = signature(placement)
        for gaps in range(MAX_GAPS + 1):
            if best is not None and placement.width >= best.width - 1e-9:
                break
            regions = diffusions(placement, cell, template)
            grid = build_grid(cell, placement, regions, template)
            try:
                routes = route(grid)
            except RoutingError as error:
                placement = widen(placement, error.hot_x, template)
                if placement is None:
                    break
                continue
            check_rail_spacing(placement, cell, template)
            try:
                drawing = _draw(cell, placement, regions, grid, routes, template, gaps, attempt)
            except LayoutError as error:
                if not error.hot_x:
                    raise
                placement = widen(placement, error.hot_x, template)
                if placement is None:
                    break
                continue
            if best is None or placement.width < best.width - 1e-9:
                best = drawing
            break
        exclude += [key, mirrored(key)]
    if best is None:
        raise LayoutError(f"{cell.name}: no routing in {MAX_PLACEMENTS} placements "
                          f"with up to {MAX_GAPS} gaps each")
    return best


def mirrored(key):
    """Signature of the same placement seen from the other side."""
    return tuple(tuple(None if f is None else (f[0], f[2], f[1]) for f in unit)
                 for unit in reversed(key))


# shapes

def _draw(cell, placement, regions, grid, routes, template, gaps, attempt):
    nets = {}
    for net, shapes in net_shapes(grid, routes).items():
        for layer, shape in shapes:
            nets.setdefault(net, {}).setdefault(layer, db.Region()).insert(to_box(shape))

    # rails
    half = template.rail_width / 2
    for net, y in ((cell.ground, 0.0), (cell.power, template.height)):
        rail = to_box((0.0, y - half, placement.width, y + half))
        nets.setdefault(net, {}).setdefault("metal1", db.Region()).insert(rail)

    # actives
    active = db.Region()
    for x, unit in zip(placement.x, placement.units):
        for finger in (unit.nmos, unit.pmos):
            if finger is not None:
                low, high = _finger_span(finger, template)
                active.insert(to_box((x - template.gate_length / 2, low,
                                      x + template.gate_length / 2, high)))
    for region in regions:
        for shape in region.boxes:
            active.insert(to_box(shape))
    active.merge()

    # per-net clean-up
    for layer, spacing in (("metal1", template.metal_space), ("poly", template.poly_space)):
        for net in nets:
            if layer in nets[net]:
                nets[net][layer] = close_gaps(nets[net][layer], spacing)
    add_via_pads(nets, list(cell.inputs) + list(cell.outputs), placement.width, template)
    fix_metal_area(nets, placement.width, template, protect={cell.power, cell.ground})
    for net in nets:
        if "metal1" in nets[net]:
            nets[net]["metal1"] = close_gaps(nets[net]["metal1"], template.metal_space)
    check_spacing(nets, "metal1", template.metal_space)
    check_spacing(nets, "poly", template.poly_space)
    return Drawing(cell, placement.width, nets, active, placement, gaps, attempt)


def _finger_span(finger, template):
    if finger.kind == "nmos":
        return template.n_active_bottom, template.n_active_bottom + finger.w
    return template.p_active_top - finger.w, template.p_active_top


def close_gaps(region, spacing):
    """Fill gaps and notches narrower than the spacing rule inside one net."""
    size = um(spacing / 2) - 1
    return region.merged().sized(size, size, 2).sized(-size, -size, 2).merged()


def via_pad_sizes(template):
    """Metal1 that holds a Via1 with its enclosure, in both orientations (x, y)."""
    return [(template.via1_pad, template.via1_pad_long),
            (template.via1_pad_long, template.via1_pad)]


def via_landing(region, template):
    """The region of via centres whose Via1 and enclosure lie inside the Metal1."""
    centres = db.Region()
    for x, y in via_pad_sizes(template):
        # one nanometre less, so that an exact fit leaves a thin line of centres
        centres += region.merged().sized(1 - um(x / 2), 1 - um(y / 2), 2)
    return centres.merged()


def holds_via(region, template):
    return not via_landing(region, template).is_empty()


def add_via_pads(nets, pins, width, template):
    """Give every pin somewhere a Via1 can land, where the pin has room for it."""
    keep = um(template.edge_keepout_metal)
    space = um(template.metal_space)
    steps = [0, 25, -25, 50, -50, 75, -75, 100, -100]
    for net in pins:
        metal = nets[net]["metal1"]
        if holds_via(metal, template):
            continue
        others = db.Region()
        for other, layers_of in nets.items():
            if other != net and "metal1" in layers_of:
                others += layers_of["metal1"]
        pad = _via_pad(metal, others, width, template, keep, space, steps)
        if pad is not None:
            nets[net]["metal1"] = (metal + db.Region(pad)).merged()


def _via_pad(metal, others, width, template, keep, space, steps):
    for polygon in metal.each():
        centre = polygon.bbox().center()
        for x, y in via_pad_sizes(template):
            half_x, half_y = um(x / 2), um(y / 2)
            for dy in steps:
                for dx in steps:
                    pad = db.Box(centre.x + dx - half_x, centre.y + dy - half_y,
                                 centre.x + dx + half_x, centre.y + dy + half_y)
                    if pad.left < keep or pad.right > um(width) - keep:
                        continue
                    if (db.Region(pad) & metal).is_empty():
                        continue
                    if (db.Region(pad).sized(space - 1) & others).is_empty():
                        return pad
    return None


def fix_metal_area(nets, width, template, protect=()):
    least = template.metal_area
    others_of = {}
    for net in nets:
        metal = nets[net].get("metal1")
        if metal is None or net in protect:
            continue
        others = db.Region()
        for other, layers_of in nets.items():
            if other != net and "metal1" in layers_of:
                others += layers_of["metal1"]
        others_of[net] = others
        for polygon in list(metal.each()):
            area = polygon.area() * DBU * DBU
            if area >= least - 1e-9:
                continue
            grown = _lengthen(polygon, area, least, others, width, template)
            if grown is None:
                raise LayoutError(f"Metal1 of net {net} at {polygon.bbox().to_dtype(DBU)} "
                                  f"has {area:.4f} um2, under M1.d, and no room to grow",
                                  [polygon.bbox().center().x * DBU])
            metal.insert(grown)
        nets[net]["metal1"] = metal.merged()


def _lengthen(polygon, area, least, others, width, template):
    """A box that brings a small piece of Metal1 up to the area rule without new conflicts."""
    bbox = polygon.bbox()
    grid = um(template.grid)

    def rounded(value):
        return (int(value) + grid) // grid * grid

    along_x = rounded((least - area) / (bbox.height() * DBU) / DBU)
    along_y = rounded((least - area) / (bbox.width() * DBU) / DBU)
    half_x = rounded(along_x / 2)
    half_y = rounded(along_y / 2)
    options = [
        db.Box(bbox.left, bbox.bottom, bbox.right + along_x, bbox.top),
        db.Box(bbox.left - along_x, bbox.bottom, bbox.right, bbox.top),
        db.Box(bbox.left, bbox.bottom, bbox.right, bbox.top + along_y),
        db.Box(bbox.left, bbox.bottom - along_y, bbox.right, bbox.top),
        db.Box(bbox.left - half_x, bbox.bottom, bbox.right + half_x, bbox.top),
        db.Box(bbox.left, bbox.bottom - half_y, bbox.right, bbox.top + half_y),
    ]
    keep = um(template.edge_keepout_metal)
    space = um(template.metal_space)
    for option in options:
        if option.left < keep or option.right > um(width) - keep:
            continue
        probe = db.Region(option).sized(space - 1)
        if (probe & others).is_empty():
            return option
    return None


def check_spacing(nets, layer, spacing):
    """Own sanity check of the router's result before anything is written."""
    names = sorted(n for n in nets if layer in nets[n])
    for name in names:
        if not nets[name][layer].space_check(um(spacing)).is_empty():
            raise LayoutError(f"{layer} of {name} has a gap or notch under {spacing} um")
    for i, first in enumerate(names):
        grown = nets[first][layer].sized(um(spacing) - 1)
        for second in names[i + 1:]:
            if not (grown & nets[second][layer]).is_empty():
                raise LayoutError(f"{layer} of {first} and {second} closer than {spacing} um")


# GDS

def write_gds(drawing, template, path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(drawing.cell.name)
    index = {name: layout.layer(*spec) for name, spec in (
        ("activ", layers.ACTIV), ("poly", layers.GATPOLY), ("cont", layers.CONT),
        ("metal1", layers.METAL1), ("pin", layers.METAL1_PIN), ("text", layers.METAL1_TEXT),
        ("psd", layers.PSD), ("nwell", layers.NWELL), ("boundary", layers.PRBOUNDARY))}
    cell = drawing.cell
    width = drawing.width

    top.shapes(index["activ"]).insert(drawing.active)
    for net in sorted(drawing.nets):
        for layer in ("poly", "cont", "metal1"):
            if layer in drawing.nets[net]:
                top.shapes(index[layer]).insert(drawing.nets[net][layer])

    # wells and implant
    overhang = template.well_overhang
    top.shapes(index["nwell"]).insert(to_box((-overhang, template.well_edge,
                                              width + overhang, template.height)))
    implant = template.psd_enclosure - template.edge_keepout_active
    psd = db.Region(to_box((-implant, template.well_edge, width + implant, template.height)))
    for hole in drawing.implant_holes:
        psd -= db.Region(to_box(hole))
    for island in drawing.implant_islands:
        psd += db.Region(to_box(island))
    top.shapes(index["psd"]).insert(psd.merged())
    top.shapes(index["boundary"]).insert(to_box((0.0, 0.0, width, template.height)))

    # pins and labels
    for net in pin_nets(cell):
        metal = drawing.nets[net]["metal1"]
        top.shapes(index["pin"]).insert(metal)
        x, y = label_point(metal)
        top.shapes(index["text"]).insert(db.Text(net, db.Trans(db.Point(x, y))))
    for net in cell.labels:
        if net in drawing.nets and "metal1" in drawing.nets[net]:
            x, y = label_point(drawing.nets[net]["metal1"])
            top.shapes(index["text"]).insert(db.Text(net, db.Trans(db.Point(x, y))))

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def pin_nets(cell):
    return list(cell.inputs) + list(cell.outputs) + [cell.power, cell.ground]


def label_point(region):
    boxes = sorted((b for b in region.decompose_trapezoids_to_region().each()),
                   key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    centre = boxes[0].bbox().center()
    return centre.x, centre.y


def rectangles(region):
    """A region as rectangles in um, in a fixed order."""
    result = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        b = polygon.bbox()
        result.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(result)
