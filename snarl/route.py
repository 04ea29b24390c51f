"""In-cell router on poly and Metal1, with Metal2 as a last resort.

The routing graph has a column at every gate, every diffusion contact and every free
slot between them, and a Metal1 row on every track over the actives and on both rows of
the gate band, where poly runs too and a contact joins the two. A diffusion is a node
that reaches a Metal1 track through a contact on any track its width holds, so Metal1
can cross a diffusion on a track that the diffusion leaves free. Every node and edge is a
resource with drawn shapes, and two resources conflict when their shapes would break a
spacing rule of the rule table, so negotiated congestion (PathFinder) with A* settles
which net owns what. Every pin also reaches Via1 pads centred on Metal2 router tracks
of its own. A net routed onto a conflict after the last pass is an error, never a
partial layout.
"""

import bisect
from dataclasses import dataclass, field
import heapq
import math

from snarl.pins import corridor, required_tracks


class RoutingError(ValueError):
    def __init__(self, message, hot_x=()):
        super().__init__(message)
        self.hot_x = list(hot_x)


# negotiation settings, fixed so that every rebuild routes alike
PASSES = 40
STALL = 15
PRESENT_START = 0.6
PRESENT_GROWTH = 1.6
HISTORY_STEP = 0.5
POLY_COST = 2.5
CONTACT_COST = 0.4
DIFFUSION_CONTACT_COST = 0.2
VIA1_COST = 1.5
PAD_COST = 0.1
METAL2_COST = 3.0
SAME_NET_CONTACT_PENALTY = 50.0
CONTACTS = ("contact", "dcontact", "via1")
CUT_LAYERS = ("cont", "via1")


@dataclass(frozen=True)
class Negotiation:
    """Settings of one negotiated-congestion run."""
    passes: int
    stall: int
    present_start: float
    present_growth: float
    history_step: float


# A stored placement gets a longer negotiation, because there is no other placement to
# fall back on. The present factor grows slowly so that the history can settle the
# last few shared resources of a flip-flop.
PATIENT = Negotiation(passes=150, stall=60, present_start=0.5, present_growth=1.3,
                      history_step=1.0)


@dataclass
class Resource:
    index: int
    kind: str                 # metal, poly, contact, diffusion, dcontact, metal_edge, poly_edge,
                              # pad, pad_edge, metal2, via1, metal2_edge
    shapes: list              # (layer, (x0, y0, x1, y1))
    cost: float = 0.0
    ends: tuple = ()          # graph nodes joined by an edge resource
    x: float = 0.0
    owner: str | None = None  # net that owns it from the start
    allowed: object = None    # None: any net; a net name; or "" for no net


@dataclass
class Grid:
    resources: list = field(default_factory=list)
    adjacency: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    metal: dict = field(default_factory=dict)     # (column, y) -> node
    poly: dict = field(default_factory=dict)
    metal2: dict = field(default_factory=dict)
    diffusions: list = field(default_factory=list)     # (node, net, column, {y: contact})
    rail_contacts: dict = field(default_factory=dict)  # node -> its strapped contact
    fixed: dict = field(default_factory=dict)     # net -> list of shapes drawn anyway
    terminals: dict = field(default_factory=dict) # net -> list of node sets
    pins: set = field(default_factory=set)        # nets that need a Via1 pad of their own
    pin_tracks: int = 1                           # distinct tracks each pin's pads take
    pad_tracks: dict = field(default_factory=dict)  # pad -> its Metal2 track
    pad_sides: dict = field(default_factory=dict)   # pad -> (row, side its wire comes from)
    own_conflicts: list = field(default_factory=list)  # pads and Metal2 in their corridors
    conflicts: list = field(default_factory=list)
    cut_conflicts: list = field(default_factory=list)  # contacts and vias too close in one net
    width: float = 0.0

    def add(self, kind, shapes, cost=0.0, ends=(), x=0.0, owner=None):
        resource = Resource(len(self.resources), kind, shapes, cost, ends, x, owner)
        self.resources.append(resource)
        if ends:
            a, b = ends
            self.adjacency.setdefault(a, []).append((b, resource.index))
            self.adjacency.setdefault(b, []).append((a, resource.index))
        else:
            self.adjacency.setdefault(resource.index, [])
        return resource.index


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def _spacing(template):
    return {"metal1": template.metal_space, "poly": template.poly_space,
            "cont": template.contact_space, "metal2": template.metal2_space,
            "via1": template.via1_space}


def _shapes_conflict(first, second, spacing):
    for layer, a in first:
        for other_layer, b in second:
            if layer == other_layer and distance(a, b) < spacing[layer] - 1e-6:
                return True
    return False


# grid construction

def free_columns(occupied, width, template):
    """Free slots at contact-pitch steps between and beside the occupied columns."""
    step = template.gate_to_contact
    columns = set(occupied)
    ordered = sorted(occupied)
    for left, right in zip(ordered, ordered[1:]):
        position = left + step
        while position <= right - step + 1e-6:
            columns.add(template.snap(position))
            position += step
    if ordered:
        position = ordered[0] - step
        while position >= template.edge_keepout_poly + template.poly_pad / 2 - 1e-6:
            columns.add(template.snap(position))
            position -= step
        position = ordered[-1] + step
        while position <= width - template.edge_keepout_poly - template.poly_pad / 2 + 1e-6:
            columns.add(template.snap(position))
            position += step
    return sorted(columns)


def build_grid(cell, placement, diffusions, template, metal2=False, pin_tracks=None,
               on_tracks=True):
    grid = Grid(width=placement.width)
    rows = template.metal_rows
    band = template.band_rows
    half_metal = template.metal_width / 2
    half_poly = template.poly_width / 2
    rails = {cell.ground, cell.power}

    # rails
    half_rail = template.rail_width / 2
    for net, y in ((cell.ground, 0.0), (cell.power, template.height)):
        grid.fixed.setdefault(net, []).append(
            ("metal1", box(0.0, y - half_rail, placement.width, y + half_rail)))

    # columns
    gates = list(placement.x)
    contacts = [d.contact_x for d in diffusions if d.contacted]
    grid.columns = free_columns(set(gates) | set(contacts), placement.width, template)

    # Metal1 on every row and column
    for c in grid.columns:
        for y in rows:
            grid.metal[c, y] = grid.add("metal", [("metal1", centred(c, y, template.metal_width,
                                                                      template.metal_width))], x=c)
        for low, high in zip(rows, rows[1:]):
            grid.add("metal_edge", [("metal1", box(c - half_metal, low, c + half_metal, high))],
                     high - low, (grid.metal[c, low], grid.metal[c, high]), x=c)
    for left, right in zip(grid.columns, grid.columns[1:]):
        for y in rows:
            grid.add("metal_edge", [("metal1", box(left, y - half_metal, right, y + half_metal))],
                     right - left, (grid.metal[left, y], grid.metal[right, y]), x=(left + right) / 2)

    # poly and poly contacts in the gate band
    for c in grid.columns:
        for y in band:
            grid.poly[c, y] = grid.add("poly", [("poly", centred(c, y, template.poly_width,
                                                                  template.poly_width))], x=c)
            pad = [("cont", centred(c, y, template.contact, template.contact)),
                   ("metal1", centred(c, y, template.metal_pad_long, template.metal_width)),
                   ("poly", centred(c, y, template.poly_pad, template.poly_pad))]
            grid.add("contact", pad, CONTACT_COST, (grid.poly[c, y], grid.metal[c, y]), x=c)
        for low, high in zip(band, band[1:]):
            grid.add("poly_edge", [("poly", box(c - half_poly, low, c + half_poly, high))],
                     POLY_COST * (high - low), (grid.poly[c, low], grid.poly[c, high]), x=c)
    for left, right in zip(grid.columns, grid.columns[1:]):
        for y in band:
            grid.add("poly_edge", [("poly", box(left, y - half_poly, right, y + half_poly))],
                     POLY_COST * (right - left), (grid.poly[left, y], grid.poly[right, y]),
                     x=(left + right) / 2)

    if cell.inputs or cell.outputs:
        _add_pads(grid, template, metal2, on_tracks)

    if metal2:
        _add_metal2(grid, template)

    # diffusion terminals, contacted on any of the tracks their width holds
    for d in diffusions:
        if not d.contacted:
            continue
        c = d.contact_x
        tracks = template.contact_tracks(d.kind, round(d.y1 - d.y0, 6))
        if not tracks:
            raise RoutingError(f"diffusion of {d.net} at x = {c:.3f} holds no contact")
        node = grid.add("diffusion", [], 0.0, x=c, owner=d.net)
        edges = {}
        for y in tracks:
            shapes = [("cont", centred(c, y, template.contact, template.contact)),
                      ("metal1", centred(c, y, template.metal_pad_long, template.metal_width))]
            edges[y] = grid.add("dcontact", shapes, DIFFUSION_CONTACT_COST,
                                (node, grid.metal[c, y]), x=c)
        grid.diffusions.append((node, d.net, c, edges))
        if d.net in rails:
            # The strap runs from the rail to the contact on the track nearest it.
            y = tracks[0] if d.kind == "nmos" else tracks[-1]
            rail = box(c - half_metal, 0.0, c + half_metal, y) if d.kind == "nmos" else \
                box(c - half_metal, y, c + half_metal, template.height)
            grid.fixed.setdefault(d.net, []).extend(
                grid.resources[edges[y]].shapes + [("metal1", rail)])
            grid.rail_contacts[node] = edges[y]
            continue
        grid.terminals.setdefault(d.net, []).append({node})

    # gate columns
    for x, unit in zip(placement.x, placement.units):
        nodes = {}
        for finger, row in ((unit.nmos, 0), (unit.pmos, 1)):
            if finger is None:
                continue
            y = band[0] if row == 0 else band[-1]
            if row == 0:
                line = box(x - half_poly, template.n_active_bottom - template.poly_endcap,
                           x + half_poly, y + half_poly)
            else:
                line = box(x - half_poly, y - half_poly,
                           x + half_poly, template.p_active_top + template.poly_endcap)
            grid.fixed.setdefault(finger.gate, []).append(("poly", line))
            node = grid.poly[x, y]
            grid.resources[node].owner = finger.gate
            nodes[row] = (finger.gate, node)
        if len(nodes) == 2 and nodes[0][0] != nodes[1][0] and len(band) == 1:
            raise RoutingError(f"gates {nodes[0][0]} and {nodes[1][0]} share the column at "
                               f"x = {x:.3f}, and a one-row gate band cannot split it")
        if len(nodes) == 2 and nodes[0][1] == nodes[1][1]:
            grid.terminals.setdefault(nodes[0][0], []).append({nodes[0][1]})
        elif len(nodes) == 2 and nodes[0][0] == nodes[1][0]:
            edge = _edge_between(grid, nodes[0][1], nodes[1][1])
            grid.resources[edge].owner = nodes[0][0]
            grid.terminals.setdefault(nodes[0][0], []).append({nodes[0][1], nodes[1][1], edge})
        else:
            for net, node in nodes.values():
                grid.terminals.setdefault(net, []).append({node})

    # every port needs Via1 pads on tracks of its own, also one that reaches only gates
    grid.pins.update(cell.inputs + cell.outputs)
    grid.pin_tracks = pin_tracks or required_tracks(placement.width, len(grid.pins), template)

    _restrict(grid, template)
    return grid


def _add_pads(grid, template, metal2, on_tracks=True):
    """Via1 pads centred on the Metal2 router tracks, on every Metal1 row.

    A pad holds a Via1 with its Metal1 enclosure and joins a grid column on its row,
    with a Metal1 bar where the track lies beside the column. Its room is negotiated
    like any other wire. With Metal2 in the cell, each pad comes twice, once reached
    from below and once from above, so that routing can choose the side left clear.
    Off the tracks, the last resort of a cell that routes no other way, a pad sits on
    each grid column instead.
    """
    half = template.metal_width / 2
    sides = ("below", "above") if metal2 and on_tracks else (None,)
    centres = template.metal2_tracks(grid.width) if on_tracks else grid.columns
    for track in centres:
        near = [c for c in grid.columns if abs(c - track) <= template.metal2_pitch + 1e-9] \
            if on_tracks else [track]
        for y in template.metal_rows:
            for c in near:
                shapes = [("metal1", centred(track, y, template.via1_pad_long, template.via1_pad))]
                if abs(c - track) > 1e-9:
                    shapes.append(("metal1", box(c, y - half, track, y + half)))
                for side in sides:
                    pad = grid.add("pad", shapes, PAD_COST + abs(c - track), x=track)
                    grid.pad_tracks[pad] = track
                    grid.pad_sides[pad] = (y, side)
                    grid.add("pad_edge", [], 0.0, (grid.metal[c, y], pad), x=c)


def metal2_rows(template):
    """Metal1 rows that also carry a Metal2 line, from the bottom.

    Lines on neighbouring Metal1 rows would break Mn.b, so a row is taken only when it
    lies a Metal2 width and space above the last one taken.
    """
    rows = []
    for y in template.metal_rows:
        if not rows or y - rows[-1] >= template.metal2_width + template.metal2_space - 1e-9:
            rows.append(y)
    return tuple(rows)


def _add_metal2(grid, template):
    """Metal2 over the Metal1 grid on the rows of metal2_rows, reached by a Via1 from
    each Metal1 node there.

    Each via's Metal2 takes its M2.c1 endcap along the row, so a via stays within the
    line width and lines on neighbouring rows keep Mn.b.
    """
    rows = metal2_rows(template)
    half = template.metal2_width / 2

    # A via on a contact may be all the Metal1 there is, so its pad alone meets M1.d.
    # The longer pad blocks no column that the plain one leaves free.
    step = template.grid
    landing = max(template.via1_pad_long, template.metal_area / template.via1_pad)
    landing = round(math.ceil(round(landing / step, 6)) * step, 6)

    for c in grid.columns:
        for y in rows:
            grid.metal2[c, y] = grid.add("metal2", [("metal2", centred(
                c, y, template.metal2_pad_long, template.metal2_pad))], x=c)
            via = [("via1", centred(c, y, template.via1, template.via1)),
                   ("metal1", centred(c, y, landing, template.via1_pad))]
            grid.add("via1", via, VIA1_COST, (grid.metal[c, y], grid.metal2[c, y]), x=c)
        for low, high in zip(rows, rows[1:]):
            grid.add("metal2_edge", [("metal2", box(c - half, low, c + half, high))],
                     METAL2_COST * (high - low), (grid.metal2[c, low], grid.metal2[c, high]), x=c)
    for left, right in zip(grid.columns, grid.columns[1:]):
        for y in rows:
            grid.add("metal2_edge", [("metal2", box(left, y - half, right, y + half))],
                     METAL2_COST * (right - left), (grid.metal2[left, y], grid.metal2[right, y]),
                     x=(left + right) / 2)


def _edge_between(grid, a, b):
    for neighbour, edge in grid.adjacency[a]:
        if neighbour == b:
            return edge
    raise RoutingError("grid has no edge between two gate nodes")


def _restrict(grid, template):
    """Conflict lists, and which nets may use each resource at all."""
    spacing = _spacing(template)
    keepout = {"metal1": template.edge_keepout_metal, "poly": template.edge_keepout_poly,
               "cont": 0.0, "via1": 0.0,
               "metal2": template.edge_keepout_metal2}
    resources = grid.resources
    grid.conflicts = [[] for _ in resources]

    # cell edges
    for resource in resources:
        for layer, shape in resource.shapes:
            if shape[0] < keepout[layer] - 1e-6 or shape[2] > grid.width - keepout[layer] + 1e-6:
                resource.allowed = ""

    # drawn shapes of one net block every other net
    reach = max(spacing.values())
    bounds = [_bounds(resource.shapes, reach) for resource in resources]
    fixed = {net: (shapes, _bounds(shapes, 0.0)) for net, shapes in grid.fixed.items()}
    for resource in resources:
        if resource.allowed == "":
            continue
        near = bounds[resource.index]
        blockers = {net for net, (shapes, box_of) in fixed.items()
                    if near and _overlap(near, box_of)
                    and _shapes_conflict(resource.shapes, shapes, spacing)}
        if resource.owner:
            blockers.add(resource.owner)
        if len(blockers) > 1:
            resource.allowed = ""
        elif blockers:
            resource.allowed = blockers.pop()

    # pairwise conflicts, bucketed by x
    ordered = sorted((i for i, r in enumerate(resources) if r.allowed != "" and r.shapes),
                     key=lambda i: bounds[i][0])
    for position, i in enumerate(ordered):
        first = resources[i]
        near = bounds[i]
        for j in ordered[position + 1:]:
            second = resources[j]
            if bounds[j][0] > near[2] + reach:
                break
            if not _overlap(near, bounds[j]) or second.index in first.ends \
                    or first.index in second.ends:
                continue
            if _shapes_conflict(first.shapes, second.shapes, spacing):
                grid.conflicts[i].append(j)
                grid.conflicts[j].append(i)

    # Pads of one track on other rows would let that track reach two pins, so they
    # conflict between nets as overlapping wires do.
    by_track = {}
    for index, track in grid.pad_tracks.items():
        if resources[index].allowed != "":
            by_track.setdefault(track, []).append(index)
    for members in by_track.values():
        for position, i in enumerate(members):
            for j in members[position + 1:]:
                if j not in grid.conflicts[i]:
                    grid.conflicts[i].append(j)
                    grid.conflicts[j].append(i)

    _block_pad_corridors(grid, template)

    # Contacts and vias of one net may share metal, but not come closer than their
    # own spacing on the cut layer.
    grid.cut_conflicts = [[] for _ in resources]
    for i, first in enumerate(resources):
        if first.kind not in CONTACTS:
            continue
        cuts = [shape for shape in first.shapes if shape[0] in CUT_LAYERS]
        for j in grid.conflicts[i]:
            second = resources[j]
            if second.kind in CONTACTS and _shapes_conflict(
                    cuts, [shape for shape in second.shapes if shape[0] in CUT_LAYERS], spacing):
                grid.cut_conflicts[i].append(j)


def _block_pad_corridors(grid, template):
    """A pad conflicts with in-cell Metal2 between it and the edge its wire comes from.

    A router brings a vertical Metal2 wire along its track to the pad's via, so that
    corridor, a wire width and a Metal2 space either side of the track, must stay clear
    of the cell's own Metal2. The LEF covers all of it with OBS, so this holds for the
    pad's own net too.
    """
    grid.own_conflicts = [[] for _ in grid.resources]
    upper = [i for i, r in enumerate(grid.resources) if r.allowed != ""
             and any(layer == "metal2" for layer, _ in r.shapes)]
    if not upper:
        return
    reach, margin = corridor(template)
    column = {}
    for track in set(grid.pad_tracks.values()):
        strip = (track - reach, -math.inf, track + reach, math.inf)
        column[track] = []
        for index in upper:
            shapes = [shape for layer, shape in grid.resources[index].shapes
                      if layer == "metal2" and _inside(shape, strip)]
            if shapes:
                column[track].append((index, shapes))
    for pad, track in grid.pad_tracks.items():
        if grid.resources[pad].allowed == "":
            continue
        y, side = grid.pad_sides[pad]
        if side is None:
            continue
        if side == "below":
            span = (track - reach, -math.inf, track + reach, y + margin)
        else:
            span = (track - reach, y - margin, track + reach, math.inf)
        for index, shapes in column[track]:
            if any(_inside(shape, span) for shape in shapes):
                grid.own_conflicts[pad].append(index)
                grid.own_conflicts[index].append(pad)
                if index not in grid.conflicts[pad]:
                    grid.conflicts[pad].append(index)
                    grid.conflicts[index].append(pad)


def _inside(shape, span):
    """Whether a shape overlaps an open box (x0, y0, x1, y1)."""
    return shape[0] < span[2] - 1e-6 and span[0] < shape[2] - 1e-6 \
        and shape[1] < span[3] - 1e-6 and span[1] < shape[3] - 1e-6


def _bounds(shapes, margin):
    """Bounding box of shapes grown by margin, or None for no shapes."""
    if not shapes:
        return None
    return (min(b[0] for _, b in shapes) - margin, min(b[1] for _, b in shapes) - margin,
            max(b[2] for _, b in shapes) + margin, max(b[3] for _, b in shapes) + margin)


def _overlap(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


# negotiated congestion

class _Load:
    """Who uses each resource, and how many used resources conflict with it.

    A net is ripped up before it is routed again, so while it searches, every user
    and every used neighbour belongs to another net.
    """

    def __init__(self, grid, present):
        self.grid = grid
        self.users = [set() for _ in grid.resources]
        self.pressure = [0] * len(grid.resources)
        self.history = [0.0] * len(grid.resources)
        self.present = present

    def add(self, net, indices):
        for index in indices:
            if not self.users[index]:
                for other in self.grid.conflicts[index]:
                    self.pressure[other] += 1
            self.users[index].add(net)

    def remove(self, net, indices):
        for index in indices:
            self.users[index].discard(net)
            if not self.users[index]:
                for other in self.grid.conflicts[index]:
                    self.pressure[other] -= 1

    def cost(self, index, net):
        resource = self.grid.resources[index]
        allowed = resource.allowed
        if allowed is not None and allowed != net:
            return None
        others = len(self.users[index]) + self.pressure[index]
        history = self.history[index]
        return (resource.cost + 0.01) * (1.0 + history) * (1.0 + self.present * others) + history


def route(grid, order=None, negotiation=None):
    """Route every net on the grid; returns net -> set of resources.

    Without a negotiation the module's settings apply, read at the call.
    """
    settings = negotiation or Negotiation(PASSES, STALL, PRESENT_START, PRESENT_GROWTH,
                                          HISTORY_STEP)
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n)) if order is None \
        else list(order)
    nets = [n for n in nets if len(grid.terminals[n]) > 1 or n in grid.pins]
    load = _Load(grid, settings.present_start)
    routes = {}

    fewest, since = math.inf, 0
    for number in range(settings.passes):
        for net in nets:
            load.remove(net, routes.get(net, ()))
            routes[net] = _route_net(grid, net, load)
            load.add(net, routes[net])

        clashes = _clashes(grid, routes, load.users)
        if not clashes:
            return routes
        for index in clashes:
            load.history[index] += settings.history_step
        load.present *= settings.present_growth

        # A negotiation that has not improved for a stall of passes is given up.
        if len(clashes) < fewest:
            fewest, since = len(clashes), number
        elif number - since >= settings.stall:
            break

    raise RoutingError(f"{len(clashes)} resources still shared after {number + 1} passes",
                       sorted(grid.resources[i].x for i in clashes))


def _clashes(grid, routes, users):
    clashes = set()
    for net, used in routes.items():
        for index in used:
            if len(users[index]) > 1:
                clashes.add(index)
            for other in grid.conflicts[index]:
                if users[other] - {net}:
                    clashes.add(index)
        contacts = [i for i in used if grid.resources[i].kind in CONTACTS]
        for a in contacts:
            if any(b in grid.cut_conflicts[a] for b in contacts if b != a):
                clashes.add(a)
        for index in used:
            if grid.own_conflicts[index] and not used.isdisjoint(grid.own_conflicts[index]):
                clashes.add(index)
    return clashes


def _route_net(grid, net, load):
    terminals = [set(t) for t in grid.terminals.get(net, [])]
    tree = set(terminals[0]) if terminals else set()
    remaining = terminals[1:]
    if net in grid.pins:
        remaining.append({"pin"})

    while remaining:
        targets = set().union(*remaining)
        path = _search(grid, net, tree, targets, load)
        if path is None:
            raise RoutingError(f"net {net} cannot reach all of its terminals",
                               [grid.resources[i].x for i in tree])
        tree |= path
        for terminal in remaining:
            if terminal & tree and "pin" not in terminal:
                tree |= terminal
        remaining = [t for t in remaining
                     if not (t & tree)
                     and not ("pin" in t and len(_pad_tracks(grid, tree)) >= grid.pin_tracks)]
    return tree


def _pad_tracks(grid, tree):
    return {grid.pad_tracks[i] for i in tree if i in grid.pad_tracks}


def _search(grid, net, sources, targets, load):
    """A* from a tree to the nearest target; 'pin' stands for a Via1 pad on a track
    that the tree has no pad on yet."""
    resources = grid.resources
    want_pin = "pin" in targets
    taken = _pad_tracks(grid, sources) if want_pin else set()
    target_x = sorted({resources[t].x for t in targets if t != "pin"})

    def estimate(node):
        if want_pin or not target_x:
            return 0.0
        x = resources[node].x
        k = bisect.bisect_left(target_x, x)
        near = [abs(x - target_x[i]) for i in (k - 1, k) if 0 <= i < len(target_x)]
        return min(near) * 0.99

    contacts_in_tree = {i for i in sources if resources[i].kind in CONTACTS}
    frontier = []
    best = {}
    for node in sources:
        if resources[node].ends:
            continue
        best[node] = 0.0
        heapq.heappush(frontier, (estimate(node), 0.0, node, None))
    parent = {}
    while frontier:
        _, spent, node, came = heapq.heappop(frontier)
        if spent > best.get(node, math.inf) + 1e-12:
            continue
        reached = node in targets or (want_pin and node in grid.pad_tracks
                                      and grid.pad_tracks[node] not in taken)
        if reached and node not in sources:
            path = {node}
            while node in parent:
                node, edge = parent[node]
                path.add(edge)
                if node not in sources:
                    path.add(node)
            return path
        for neighbour, edge in grid.adjacency.get(node, ()):
            step = load.cost(edge, net)
            if step is None:
                continue
            through = load.cost(neighbour, net)
            if through is None:
                continue
            if contacts_in_tree and resources[edge].kind in CONTACTS and not \
                    contacts_in_tree.isdisjoint(grid.cut_conflicts[edge]):
                step += SAME_NET_CONTACT_PENALTY
            if (grid.own_conflicts[edge] and not sources.isdisjoint(grid.own_conflicts[edge])) \
                    or (grid.own_conflicts[neighbour]
                        and not sources.isdisjoint(grid.own_conflicts[neighbour])):
                continue
            total = spent + step + through
            if total < best.get(neighbour, math.inf) - 1e-12:
                best[neighbour] = total
                parent[neighbour] = (node, edge)
                heapq.heappush(frontier, (total + estimate(neighbour), total, neighbour, edge))
    return None


def add_contacts(grid, routes):
    """Contact every diffusion on each further track that no other net needs.

    A terminal is routed through one contact at least. Here each of its other tracks
    is taken in turn from the nearest one outwards, with the Metal1 that joins it to
    the contacts already there, whenever no resource of that path is used by another
    net or conflicts with one. Rails start from their strapped contact.
    """
    owner = {}
    for net, used in routes.items():
        for index in used:
            owner[index] = net
    extra = {}
    for node, net, column, edges in grid.diffusions:
        used = routes.get(net, set())
        if node in grid.rail_contacts:
            done = {y for y, edge in edges.items() if edge == grid.rail_contacts[node]}
        else:
            done = {y for y, edge in edges.items() if edge in used}
        if not done:
            continue
        for y in sorted(edges, key=lambda y: (min(abs(y - d) for d in done), y)):
            if y in done:
                continue
            nearest = min(done, key=lambda d: (abs(y - d), d))
            path = _column_path(grid, column, nearest, y) + [edges[y]]
            if all(_free_for(grid, index, net, owner) for index in path):
                for index in path:
                    owner[index] = net
                extra.setdefault(net, set()).update(path)
                done.add(y)
    for net, path in extra.items():
        routes.setdefault(net, set()).update(path)
    return extra


def _column_path(grid, column, start, end):
    """Metal1 nodes and edges along one column between two rows, both ends included."""
    rows = sorted(y for c, y in grid.metal if c == column)
    low, high = sorted((start, end))
    between = [y for y in rows if low - 1e-9 <= y <= high + 1e-9]
    path = [grid.metal[column, y] for y in between]
    for a, b in zip(between, between[1:]):
        path.append(_edge_between(grid, grid.metal[column, a], grid.metal[column, b]))
    return path


def _free_for(grid, index, net, owner):
    resource = grid.resources[index]
    if resource.allowed == "" or (resource.allowed is not None and resource.allowed != net):
        return False
    if owner.get(index, net) != net:
        return False
    return all(owner.get(other, net) == net for other in grid.conflicts[index])


def net_shapes(grid, routes):
    """Shapes of every net: drawn-anyway shapes plus the routed resources."""
    shapes = {net: list(fixed) for net, fixed in grid.fixed.items()}
    for net, used in routes.items():
        for index in used:
            shapes.setdefault(net, []).extend(grid.resources[index].shapes)
    for net, terminals in grid.terminals.items():
        for terminal in terminals:
            for index in terminal:
                shapes.setdefault(net, []).extend(grid.resources[index].shapes)
    return shapes
