"""Drawing of a synthesised cell: placement, routing and the shapes of the GDS.

A cell is placed, its diffusions, tracks and gate band are turned into a routing grid,
and the router runs. When it cannot finish, a contact-pitch gap is opened at the unit
boundary nearest the congestion, and further placements come from CP-SAT in order of
width. The routed shapes are merged per net, notches and gaps under a net's own spacing
are filled, and any metal piece under its area rule is lengthened where it has room.
"""

from dataclasses import dataclass, field, replace
import statistics

import klayout.db as db

from snarl import layers, pins
from snarl.layers import DBU, um
from snarl.place import (PlacementError, check_rail_spacing, diffusions, equivalents, place,
                         signature)
from snarl.route import PATIENT, RoutingError, add_contacts, build_grid, net_shapes, route

MAX_GAPS = 4
PER_WIDTH = 4
WIDTHS = 3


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
    metal2_um2: float = 0.0
    pin_shortfall: dict = field(default_factory=dict)   # pin -> tracks that reach it
    route: tuple = ()     # layers, negotiation and pads it routed with, as ROUTE_WORDS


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

class _Chain:
    """One placement and the gaps opened in it, one at a time, where routing failed.

    Each gap state is tried centred in its sites and then with all of its slack on
    the left and on the right, because a free column beside an end gate often takes
    the poly contact that a net crossing the band pushes out of the gate's own column.
    """

    def __init__(self, number, placement, template):
        self.number = number
        self.template = template
        self.first = _recentre(placement, template)
        self.gaps = 0
        self.dead = False
        self._start(self.first)

    def _start(self, base):
        self.base = base
        margin = self.template.end_margin
        left = self.template.snap(base.x[0] - margin)
        right = self.template.snap(base.width - margin - base.x[-1])
        self.alignments = [base]
        if left + right >= self.template.gate_to_contact - 1e-9:
            self.alignments += [_shifted(base, right, self.template),
                                _shifted(base, -left, self.template)]
        self.current = self.alignments.pop(0)

    def sites(self):
        return self.template.sites(self.current.width)

    def advance(self, hot_x):
        if self.alignments:
            self.current = self.alignments.pop(0)
            return
        wider = widen(self.base, hot_x, self.template)
        self.gaps += 1
        if wider is None or self.gaps > MAX_GAPS:
            self.dead = True
        else:
            self._start(wider)


def _shifted(placement, shift, template):
    return replace(placement, x=[template.snap(value + shift) for value in placement.x])


def synthesise(cell, template, per_width=None, widths=None, report=None, stored=None,
               max_width=None):
    """Place and route a cell at the least width that routes and gives every pin its tracks.

    Widths are taken in whole sites from the least placement upwards, never past
    max_width (the area goal) unless the least placement is wider. At each width the
    placements found so far are tried with the gaps that now fit, and then up to
    per_width new placements of exactly that width come from CP-SAT, one at a time,
    with placements equal under a mirror or a rail-pair swap counted once. When the
    widths run out, the placements are routed again with Metal2 as well. A stored
    placement is routed as it stands and replaces the search.

    Every pin must have a track of its own. Each state is routed with one pad track per
    pin, and where it routes and its width asks two, again with two. A drawing
    that routes but leaves a pin without its own track is kept, and returned with its
    shortfall when nothing else routes. Where nothing routes with pads on the Metal2
    tracks, the search runs once more with pads off the tracks.
    """
    per_width = PER_WIDTH if per_width is None else per_width
    widths = WIDTHS if widths is None else widths
    search = _Search(cell, template, report or (lambda line: None))
    for on_tracks in (True, False):
        if not on_tracks:
            if search.short is not None:
                return search.settle()
            search.report(f"{cell.name}: no routing with pads on the Metal2 tracks; "
                          f"pads go off the tracks")
        search.on_tracks = on_tracks
        if stored is not None and on_tracks and stored.route:
            drawing = search.recorded(stored)
            if drawing is not None:
                return drawing
        if stored is not None:
            drawing = search.stored(stored, widths, max_width)
        else:
            drawing = search.widths(per_width, widths, max_width)
        if drawing is not None:
            return drawing
    where = "the stored placement" if stored is not None else \
        f"{search.placements} placements over {search.count} widths"
    raise LayoutError(f"{cell.name}: no routing of {where}, on poly and Metal1 or with Metal2")


class _Search:
    """Routing attempts of one cell, and the first drawing that routed short of pins."""

    def __init__(self, cell, template, report):
        self.cell = cell
        self.template = template
        self.report = report
        self.short = None
        self.placements = 0
        self.count = 0
        self.on_tracks = True
        self.found = []       # (sites, placement) in the order CP-SAT gave them

    def widths(self, per_width, widths, max_width):
        """The width search. A second run, with pads off the tracks, takes the
        placements of the first in the same order instead of asking CP-SAT again."""
        cell, template = self.cell, self.template
        replay = bool(self.found)
        least = self.found[0][1] if replay else place(cell, template)
        first = None if replay else least
        smallest = template.sites(_recentre(least, template).width)
        last = _last_sites(smallest, widths, max_width, template)
        self.count = last - smallest + 1
        chains = []
        exclude = []
        for sites in range(smallest, last + 1):
            for chain in chains:
                drawing = self.chain(chain, sites)
                if drawing is not None:
                    return drawing
            known = [placement for at, placement in self.found if at == sites]
            for _ in range(per_width):
                if replay:
                    placement = known.pop(0) if known else None
                else:
                    placement = first or _next_placement(cell, template, exclude, sites, least,
                                                         self.report)
                first = None
                if placement is None:
                    break
                if not replay:
                    self.found.append((sites, placement))
                    exclude += equivalents(signature(placement), cell)
                chain = _Chain(len(chains) + 1, placement, template)
                chains.append(chain)
                source = "again" if replay else "from CP-SAT"
                self.report(f"{cell.name}: placement {chain.number} {source}, "
                            f"{chain.first.width:.2f} um")
                drawing = self.chain(chain, sites)
                if drawing is not None:
                    return drawing

        # the same placements and widths once more, with Metal2
        if not chains:
            chains.append(_Chain(1, least, template))
        self.placements = len(chains)
        chains = [_Chain(chain.number, chain.first, template) for chain in chains]
        for sites in range(smallest, last + 1):
            for chain in chains:
                drawing = self.chain(chain, sites, metal2=True)
                if drawing is not None:
                    return drawing
        return None

    def stored(self, placement, widths, max_width):
        """A stored placement on poly and Metal1, then with Metal2, then with Metal2
        and the patient negotiation, each with gaps opened up to the widths and the goal."""
        last = _last_sites(self.template.sites(placement.width), widths, max_width,
                           self.template)
        for metal2, negotiation in ((False, None), (True, None), (True, PATIENT)):
            chain = _Chain(0, placement, self.template)
            drawing = self.chain(chain, last, metal2, negotiation)
            if drawing is not None:
                return drawing
        return None

    def recorded(self, placement):
        """A stored placement routed exactly as its route line says, or None."""
        layers_used, negotiation, pads = placement.route
        chain = _Chain(0, placement, self.template)
        chain.current = placement
        result = _attempt(self.cell, chain, self.template, self.report,
                          metal2=layers_used == "metal2",
                          negotiation=PATIENT if negotiation == "patient" else None,
                          pin_tracks=1 if pads == "off" else int(pads),
                          on_tracks=pads != "off")
        if isinstance(result, LayoutError):
            return None
        if pads != "off" and pins.shortfalls(result, self.template, 1):
            return None
        return result

    def chain(self, chain, sites, metal2=False, negotiation=None):
        while not chain.dead and chain.sites() <= sites:
            result = self.attempt(chain, metal2, negotiation)
            if not isinstance(result, LayoutError):
                return result
            chain.advance(result.hot_x)
        return None

    def attempt(self, chain, metal2, negotiation=None):
        """A drawing whose pins have tracks of their own, or the LayoutError that says
        where it failed."""
        if not self.on_tracks:
            return _attempt(self.cell, chain, self.template, self.report, metal2, negotiation,
                            pin_tracks=1, on_tracks=False)
        # The own track first, since most states fail and each costs a routing run; a
        # state that routes is routed again for the second track where the width asks it.
        pin_count = len(self.cell.inputs) + len(self.cell.outputs)
        asked = pins.required_tracks(chain.current.width, pin_count, self.template)
        result = _attempt(self.cell, chain, self.template, self.report, metal2, negotiation,
                          pin_tracks=1)
        if isinstance(result, LayoutError):
            return result
        if asked > 1:
            better = _attempt(self.cell, chain, self.template, self.report, metal2,
                              negotiation, pin_tracks=asked)
            if not isinstance(better, LayoutError) and \
                    len(better.pin_shortfall) < len(result.pin_shortfall):
                result = better
        short = pins.shortfalls(result, self.template, 1)
        if not short:
            return result
        if self.short is None:
            self.short = result
        self.report(f"{self.cell.name}: placement {chain.number}, {result.width:.2f} um: "
                    f"pins {' '.join(sorted(short))} without a track of their own")
        return LayoutError("pins without their own tracks", _pin_x(result, short))

    def settle(self):
        drawing = self.short
        self.report(f"{self.cell.name}: no drawing gives every pin a track of its own; kept "
                    f"placement {drawing.attempt} at {drawing.width:.2f} um with pins "
                    f"{' '.join(sorted(drawing.pin_shortfall))} short")
        return drawing


def _last_sites(smallest, widths, max_width, template):
    """The widest cell in sites that a search may try. A cell already past its area
    goal at the least width searches as one without a goal."""
    last = smallest + widths - 1
    if max_width is not None:
        goal = int(round(max_width / template.site_width, 6) + 1e-9)
        if goal >= smallest:
            last = min(last, goal)
    return last


def _pin_x(drawing, nets):
    return [drawing.nets[net]["metal1"].bbox().center().x * DBU for net in sorted(nets)]


def _next_placement(cell, template, exclude, sites, least, report):
    """The next placement of exactly this many sites, or None when CP-SAT has none."""
    try:
        return place(cell, template, exclude=exclude, sites=sites, crossed=least.crossed,
                     whole=least.whole)
    except PlacementError as error:
        report(f"{cell.name}: no further placement at {sites * template.site_width:.2f} um: "
               f"{error}")
        return None


def _attempt(cell, chain, template, report, metal2, negotiation=None, pin_tracks=None,
             on_tracks=True):
    """A drawing, or the LayoutError that says where routing failed."""
    placement = chain.current
    layers_used = "poly, Metal1 and Metal2" if metal2 else "poly and Metal1"
    pads = ", pads off the tracks" if not on_tracks else \
        f", {pin_tracks} pad tracks per pin" if pin_tracks else ""
    regions = diffusions(placement, cell, template)
    try:
        grid = build_grid(cell, placement, regions, template, metal2=metal2,
                          pin_tracks=pin_tracks, on_tracks=on_tracks)
        routes = route(grid, negotiation=negotiation)
        check_rail_spacing(placement, cell, template)
        drawing = _draw(cell, placement, regions, grid, routes, template, chain.gaps,
                        chain.number)
    except (RoutingError, LayoutError) as error:
        if isinstance(error, LayoutError) and not error.hot_x:
            raise
        report(f"{cell.name}: placement {chain.number}, {placement.width:.2f} um, "
               f"{chain.gaps} gaps, {layers_used}{pads}: {error}")
        return LayoutError(str(error), error.hot_x or [placement.width / 2])
    report(f"{cell.name}: placement {chain.number}, {placement.width:.2f} um, "
           f"{chain.gaps} gaps, {layers_used}{pads}: routed")
    drawing.pin_shortfall = pins.shortfalls(drawing, template)
    drawing.route = ("metal2" if metal2 else "metal1",
                     "patient" if negotiation is PATIENT else "plain",
                     str(grid.pin_tracks) if on_tracks else "off")
    return drawing


# shapes

def _draw(cell, placement, regions, grid, routes, template, gaps, attempt):
    add_contacts(grid, routes)
    nets = {}
    for net, shapes in net_shapes(grid, routes).items():
        for layer, shape in shapes:
            nets.setdefault(net, {}).setdefault(layer, db.Region()).insert(to_box(shape))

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
    spacing = {"metal1": template.metal_space, "poly": template.poly_space,
               "metal2": template.metal2_space}
    for layer, space in spacing.items():
        for net in nets:
            if layer in nets[net]:
                nets[net][layer] = close_gaps(nets[net][layer], space)
    fix_metal_area(nets, placement.width, template, protect={cell.power, cell.ground})
    fix_metal_area(nets, placement.width, template, layer="metal2")
    for layer in ("metal1", "metal2"):
        for net in nets:
            if layer in nets[net]:
                nets[net][layer] = close_gaps(nets[net][layer], spacing[layer])
    widths = {"metal1": (template.metal_width, template.edge_keepout_metal),
              "metal2": (template.metal2_width, template.edge_keepout_metal2)}
    for layer, (least, keep) in widths.items():
        fix_metal_width(nets, layer, least, spacing[layer], keep, placement.width,
                        template.grid)
        for net in nets:
            if layer in nets[net]:
                nets[net][layer] = close_gaps(nets[net][layer], spacing[layer])
                check_width(net, nets[net][layer], layer, least)
    for layer, space in spacing.items():
        check_spacing(nets, layer, space)
    check_spacing(nets, "via1", template.via1_space)
    check_poly_to_active(nets, active, template)
    drawing = Drawing(cell, placement.width, nets, active, placement, gaps, attempt)
    drawing.metal2_um2 = round(sum(layers_of["metal2"].area() for layers_of in nets.values()
                                   if "metal2" in layers_of) * DBU * DBU, 6)
    return drawing


def _finger_span(finger, template):
    if finger.kind == "nmos":
        return template.n_active_bottom, template.n_active_bottom + finger.w
    return template.p_active_top - finger.w, template.p_active_top


def close_gaps(region, spacing):
    """Fill gaps and notches narrower than the spacing rule inside one net."""
    size = um(spacing / 2) - 1
    return region.merged().sized(size, size, 2).sized(-size, -size, 2).merged()


def fix_metal_width(nets, layer, least, space, keep, width, grid=0.005):
    """Widen a piece of one net's metal that is narrower than the width rule.

    A pad beside a contact of its own net can leave a gap under the spacing, which
    close_gaps fills only as wide as the two shapes overlap. Each such neck is grown
    to the least width where that keeps the spacing to other nets, and a neck with no
    room fails the attempt at its place.
    """
    for net in nets:
        metal = nets[net].get(layer)
        if metal is None:
            continue
        errors = metal.width_check(um(least), False, db.Metrics.Projection)
        if errors.is_empty():
            continue
        others = db.Region()
        for other, layers_of in nets.items():
            if other != net and layer in layers_of:
                others += layers_of[layer]
        for pair in errors.each():
            neck = pair.bbox()
            # across the neck up to the least width, along it a least width into the
            # shapes it joins, so that no stair of the join is narrower either
            if neck.width() <= neck.height():
                grow_x = max(0, um(least) - neck.width())
                grow_y = 2 * um(least)
            else:
                grow_x = 2 * um(least)
                grow_y = max(0, um(least) - neck.height())
            step = um(grid)
            patch = db.Box(
                (neck.left - (grow_x + 1) // 2) // step * step,
                (neck.bottom - (grow_y + 1) // 2) // step * step,
                -(-(neck.right + (grow_x + 1) // 2) // step) * step,
                -(-(neck.top + (grow_y + 1) // 2) // step) * step)
            if patch.left >= um(keep) and patch.right <= um(width) - um(keep) and \
                    (db.Region(patch).sized(um(space) - 1) & others).is_empty():
                metal.insert(patch)
        metal.merge()
        check_width(net, metal, layer, least)
        nets[net][layer] = metal


def check_width(net, metal, layer, least):
    """Own check of the width rule on one net's metal, failing the attempt where it breaks."""
    errors = metal.width_check(um(least))
    if not errors.is_empty():
        where = errors.bbox()
        raise LayoutError(f"{layer} of net {net} at {where.to_dtype(DBU)} is narrower than "
                          f"{least} um", [where.center().x * DBU])


AREA_RULES = {"metal1": ("Metal1", "M1.d"), "metal2": ("Metal2", "M2.d")}


def fix_metal_area(nets, width, template, protect=(), layer="metal1"):
    if layer == "metal1":
        least, space, keep = template.metal_area, template.metal_space, template.edge_keepout_metal
    else:
        least, space = template.metal2_area, template.metal2_space
        keep = template.edge_keepout_metal2
    name, rule = AREA_RULES[layer]
    for net in nets:
        metal = nets[net].get(layer)
        if metal is None or net in protect:
            continue
        others = db.Region()
        for other, layers_of in nets.items():
            if other != net and layer in layers_of:
                others += layers_of[layer]
        for polygon in list(metal.each()):
            area = polygon.area() * DBU * DBU
            if area >= least - 1e-9:
                continue
            grown = _lengthen(polygon, area, least, others, width, template, space, keep)
            if grown is None:
                raise LayoutError(f"{name} of net {net} at {polygon.bbox().to_dtype(DBU)} "
                                  f"has {area:.4f} um2, under {rule}, and no room to grow",
                                  [polygon.bbox().center().x * DBU])
            metal.insert(grown)
        nets[net][layer] = metal.merged()


def _lengthen(polygon, area, least, others, width, template, space, keep):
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
    keep = um(keep)
    space = um(space)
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
        notches = nets[name][layer].space_check(um(spacing))
        if not notches.is_empty():
            raise LayoutError(f"{layer} of {name} has a gap or notch under {spacing} um",
                              [notches.bbox().center().x * DBU])
    # Corners are measured as the kit's deck measures them, on a circle, because an
    # octagonal sizing refuses diagonal neighbours that the router rightly leaves.
    for i, first in enumerate(names):
        metal = nets[first][layer]
        for second in names[i + 1:]:
            other = nets[second][layer]
            if not (metal & other).is_empty() \
                    or not metal.separation_check(other, um(spacing)).is_empty():
                raise LayoutError(f"{layer} of {first} and {second} closer than {spacing} um")


def check_poly_to_active(nets, active, template):
    """Own check of Gat.d: poly keeps its space from every active it does not cross."""
    poly = db.Region()
    for layers_of in nets.values():
        if "poly" in layers_of:
            poly += layers_of["poly"]
    errors = poly.merged().separation_check(active, um(template.poly_active_space))
    if not errors.is_empty():
        where = errors.bbox().to_dtype(DBU)
        raise LayoutError(f"poly comes closer than {template.poly_active_space} um to an active "
                          f"it does not gate, at {where}")


# GDS

def write_gds(drawing, template, path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(drawing.cell.name)
    index = {name: layout.layer(*spec) for name, spec in (
        ("activ", layers.ACTIV), ("poly", layers.GATPOLY), ("cont", layers.CONT),
        ("metal1", layers.METAL1), ("pin", layers.METAL1_PIN), ("text", layers.METAL1_TEXT),
        ("via1", layers.VIA1), ("metal2", layers.METAL2),
        ("psd", layers.PSD), ("nwell", layers.NWELL), ("boundary", layers.PRBOUNDARY))}
    cell = drawing.cell
    width = drawing.width

    top.shapes(index["activ"]).insert(drawing.active)
    for net in sorted(drawing.nets):
        for layer in ("poly", "cont", "metal1", "via1", "metal2"):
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
