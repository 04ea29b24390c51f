"""In-cell router on poly and Metal1.

The routing graph has a column at every gate, every diffusion contact and every free
slot between them, and two rows in the gate band, each with a Metal1 and a poly node
joined by a contact. Every node and edge is a resource with drawn shapes, and two
resources conflict when their shapes would break a spacing rule of the rule table, so
negotiated congestion (PathFinder) with A* settles which net owns what. A net routed
onto a conflict after the last pass is an error, never a partial layout.
"""

from dataclasses import dataclass, field
import heapq
import math


class RoutingError(ValueError):
    def __init__(self, message, hot_x=()):
        super().__init__(message)
        self.hot_x = list(hot_x)


# negotiation settings, fixed so that every rebuild routes alike
PASSES = 40
PRESENT_START = 0.6
PRESENT_GROWTH = 1.6
HISTORY_STEP = 0.5
POLY_COST = 2.5
CONTACT_COST = 0.4
SAME_NET_CONTACT_PENALTY = 50.0


@dataclass
class Resource:
    index: int
    kind: str                 # metal, poly, contact, strip, gate, metal_edge, poly_edge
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
    metal: dict = field(default_factory=dict)     # (column, row) -> node
    poly: dict = field(default_factory=dict)
    fixed: dict = field(default_factory=dict)     # net -> list of shapes drawn anyway
    owned: dict = field(default_factory=dict)     # net -> shapes of its diffusion strips
    terminals: dict = field(default_factory=dict) # net -> list of node sets
    pins: set = field(default_factory=set)        # nets that need Metal1 of their own
    conflicts: list = field(default_factory=list)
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
            "cont": template.contact_space}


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


def strip_extent(diffusion, template):
    """Contact centres and the Metal1 strip over a contacted diffusion."""
    if diffusion.kind == "nmos":
        bottom = template.n_contact_bottom
        top = min(template.n_contact_top, diffusion.y1 - template.active_enclosure)
    else:
        bottom = max(template.p_contact_bottom, diffusion.y0 + template.active_enclosure)
        top = template.p_contact_top
    centres = template.contacts(bottom, top)
    if not centres:
        raise RoutingError(f"diffusion of {diffusion.net} at x = {diffusion.contact_x:.3f} "
                           "holds no contact")

    # The strip always spans the whole stack, so that it meets the Metal1 area rule
    # and gives a pin its full height even over a narrow device.
    if diffusion.kind == "nmos":
        low, high = template.n_contact_bottom, template.n_contact_top
    else:
        low, high = template.p_contact_bottom, template.p_contact_top
    return centres, low - template.metal_endcap, high + template.metal_endcap


def build_grid(cell, placement, diffusions, template):
    grid = Grid(width=placement.width)
    rows = template.band_rows
    half_metal = template.metal_width / 2
    half_poly = template.poly_width / 2
    rails = {cell.ground: -1, cell.power: 1}

    # columns
    gates = list(placement.x)
    contacts = [d.contact_x for d in diffusions if d.contacted]
    grid.columns = free_columns(set(gates) | set(contacts), placement.width, template)

    # band nodes and edges
    for c in grid.columns:
        for r, y in enumerate(rows):
            grid.metal[c, r] = grid.add("metal", [("metal1", centred(c, y, template.metal_width,
                                                                      template.metal_width))], x=c)
            grid.poly[c, r] = grid.add("poly", [("poly", centred(c, y, template.poly_width,
                                                                  template.poly_width))], x=c)
            pad = [("cont", centred(c, y, template.contact, template.contact)),
                   ("metal1", centred(c, y, template.metal_pad_long, template.metal_width)),
                   ("poly", centred(c, y, template.poly_pad, template.poly_pad))]
            grid.add("contact", pad, CONTACT_COST, (grid.poly[c, r], grid.metal[c, r]), x=c)
        grid.add("metal_edge", [("metal1", box(c - half_metal, rows[0], c + half_metal, rows[1]))],
                 rows[1] - rows[0], (grid.metal[c, 0], grid.metal[c, 1]), x=c)
        grid.add("poly_edge", [("poly", box(c - half_poly, rows[0], c + half_poly, rows[1]))],
                 POLY_COST * (rows[1] - rows[0]), (grid.poly[c, 0], grid.poly[c, 1]), x=c)
    for left, right in zip(grid.columns, grid.columns[1:]):
        for r, y in enumerate(rows):
            grid.add("metal_edge", [("metal1", box(left, y - half_metal, right, y + half_metal))],
                     right - left, (grid.metal[left, r], grid.metal[right, r]), x=(left + right) / 2)
            grid.add("poly_edge", [("poly", box(left, y - half_poly, right, y + half_poly))],
                     POLY_COST * (right - left), (grid.poly[left, r], grid.poly[right, r]),
                     x=(left + right) / 2)

    # diffusion strips
    pins = set(cell.inputs) | set(cell.outputs)
    for d in diffusions:
        if not d.contacted:
            continue
        centres, low, high = strip_extent(d, template)
        c = d.contact_x

        # A pin's strip is wide enough to hold a Via1 with its enclosure.
        half = half_metal
        if d.net in pins:
            half = max(half_metal, template.via1_pad / 2)
        strip = [("metal1", box(c - half, low, c + half, high))]
        strip += [("cont", centred(c, y, template.contact, template.contact)) for y in centres]
        if d.net in rails:
            rail = box(c - half_metal, 0.0 if rails[d.net] < 0 else high,
                       c + half_metal, low if rails[d.net] < 0 else template.height)
            grid.fixed.setdefault(d.net, []).extend(strip + [("metal1", rail)])
            continue
        node = grid.add("strip", strip, 0.0, x=c, owner=d.net)
        grid.owned.setdefault(d.net, []).extend(strip)
        row = 0 if d.kind == "nmos" else 1
        y = rows[row]
        reach = box(c - half_metal, high, c + half_metal, y) if row == 0 else \
            box(c - half_metal, y, c + half_metal, low)
        grid.add("metal_edge", [("metal1", reach)], abs(y - (high if row == 0 else low)),
                 (node, grid.metal[c, row]), x=c)
        grid.terminals.setdefault(d.net, []).append({node})

    # gate columns
    for x, unit in zip(placement.x, placement.units):
        nodes = {}
        for finger, row in ((unit.nmos, 0), (unit.pmos, 1)):
            if finger is None:
                continue
            if row == 0:
                line = box(x - half_poly, template.n_active_bottom - template.poly_endcap,
                           x + half_poly, rows[0] + half_poly)
            else:
                line = box(x - half_poly, rows[1] - half_poly,
                           x + half_poly, template.p_active_top + template.poly_endcap)
            grid.fixed.setdefault(finger.gate, []).append(("poly", line))
            node = grid.poly[x, row]
            grid.resources[node].owner = finger.gate
            nodes[row] = (finger.gate, node)
        if len(nodes) == 2 and nodes[0][0] == nodes[1][0]:
            edge = _edge_between(grid, nodes[0][1], nodes[1][1])
            grid.resources[edge].owner = nodes[0][0]
            grid.terminals.setdefault(nodes[0][0], []).append({nodes[0][1], nodes[1][1], edge})
        else:
            for net, node in nodes.values():
                grid.terminals.setdefault(net, []).append({node})

    # ports that reach only gates need Metal1 of their own
    for net in cell.inputs + cell.outputs:
        has_metal = any(grid.resources[n].kind == "strip"
                        for terminal in grid.terminals.get(net, []) for n in terminal)
        if not has_metal:
            grid.pins.add(net)

    _restrict(grid, template)
    return grid


def _edge_between(grid, a, b):
    for neighbour, edge in grid.adjacency[a]:
        if neighbour == b:
            return edge
    raise RoutingError("grid has no edge between two gate nodes")


def _restrict(grid, template):
    """Conflict lists, and which nets may use each resource at all."""
    spacing = _spacing(template)
    keepout = {"metal1": template.edge_keepout_metal, "poly": template.edge_keepout_poly,
               "cont": 0.0}
    resources = grid.resources
    grid.conflicts = [[] for _ in resources]

    # cell edges
    for resource in resources:
        for layer, shape in resource.shapes:
            if shape[0] < keepout[layer] - 1e-6 or shape[2] > grid.width - keepout[layer] + 1e-6:
                resource.allowed = ""

    # drawn shapes of one net block every other net
    for resource in resources:
        if resource.allowed == "":
            continue
        blockers = {net for drawn in (grid.fixed, grid.owned) for net, shapes in drawn.items()
                    if _shapes_conflict(resource.shapes, shapes, spacing)}
        if resource.owner:
            blockers.add(resource.owner)
        if len(blockers) > 1:
            resource.allowed = ""
        elif blockers:
            resource.allowed = blockers.pop()

    # pairwise conflicts, bucketed by x
    reach = 1.2
    ordered = sorted(range(len(resources)), key=lambda i: _span(resources[i])[0])
    for position, i in enumerate(ordered):
        first = resources[i]
        if first.allowed == "":
            continue
        left, right = _span(first)
        for j in ordered[position + 1:]:
            second = resources[j]
            if _span(second)[0] > right + reach:
                break
            if second.allowed == "" or second.index in first.ends or first.index in second.ends:
                continue
            if _shapes_conflict(first.shapes, second.shapes, spacing):
                grid.conflicts[i].append(j)
                grid.conflicts[j].append(i)


def _span(resource):
    return (min(s[1][0] for s in resource.shapes), max(s[1][2] for s in resource.shapes))


# negotiated congestion

def route(grid, order=None):
    """Route every net on the grid; returns net -> set of resources."""
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n)) if order is None \
        else list(order)
    nets = [n for n in nets if len(grid.terminals[n]) > 1 or n in grid.pins]
    history = [0.0] * len(grid.resources)
    users = [set() for _ in grid.resources]
    routes = {}
    present = PRESENT_START

    for number in range(PASSES):
        for net in nets:
            for index in routes.get(net, ()):
                users[index].discard(net)
            routes[net] = _route_net(grid, net, users, history, present)
            for index in routes[net]:
                users[index].add(net)

        clashes = _clashes(grid, routes, users)
        if not clashes:
            return routes
        for index in clashes:
            history[index] += HISTORY_STEP
        present *= PRESENT_GROWTH

    raise RoutingError(f"{len(clashes)} resources still shared after {PASSES} passes",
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
        contacts = [i for i in used if grid.resources[i].kind == "contact"]
        for a in contacts:
            if any(b in grid.conflicts[a] for b in contacts if b != a):
                clashes.add(a)
    return clashes


def _cost(grid, index, net, users, history, present):
    resource = grid.resources[index]
    if resource.allowed == "" or (resource.allowed is not None and resource.allowed != net):
        return None
    others = len(users[index] - {net})
    for other in grid.conflicts[index]:
        if users[other] - {net}:
            others += 1
    base = resource.cost + 0.01
    return base * (1.0 + history[index]) * (1.0 + present * others) + history[index]


def _route_net(grid, net, users, history, present):
    terminals = [set(t) for t in grid.terminals.get(net, [])]
    tree = set(terminals[0]) if terminals else set()
    remaining = terminals[1:]
    if net in grid.pins:
        remaining.append({"pin"})

    while remaining:
        targets = set().union(*remaining)
        path = _search(grid, net, tree, targets, users, history, present)
        if path is None:
            raise RoutingError(f"net {net} cannot reach all of its terminals",
                               [grid.resources[i].x for i in tree])
        tree |= path
        for terminal in remaining:
            if terminal & tree and "pin" not in terminal:
                tree |= terminal
        remaining = [t for t in remaining if not (t & tree) and not ("pin" in t and _has_metal(grid, tree))]
    return tree


def _has_metal(grid, tree):
    return any(grid.resources[i].kind == "metal" for i in tree)


def _search(grid, net, sources, targets, users, history, present):
    """A* from a tree to the nearest target; 'pin' stands for any Metal1 node."""
    want_pin = "pin" in targets
    target_x = [] if want_pin else [grid.resources[t].x for t in targets]
    nodes = [s for s in sources if not grid.resources[s].ends]

    def estimate(node):
        if not target_x:
            return 0.0
        x = grid.resources[node].x
        return min(abs(x - t) for t in target_x) * 0.99

    contacts_in_tree = [i for i in sources if grid.resources[i].kind == "contact"]
    frontier = []
    best = {}
    for node in nodes:
        best[node] = 0.0
        heapq.heappush(frontier, (estimate(node), 0.0, node, None))
    parent = {}
    while frontier:
        _, spent, node, came = heapq.heappop(frontier)
        if spent > best.get(node, math.inf) + 1e-12:
            continue
        reached = node in targets or (want_pin and grid.resources[node].kind == "metal")
        if reached and node not in sources:
            path = {node}
            while node in parent:
                node, edge = parent[node]
                path.add(edge)
                if node not in sources:
                    path.add(node)
            return path
        for neighbour, edge in grid.adjacency.get(node, ()):
            step = _cost(grid, edge, net, users, history, present)
            if step is None:
                continue
            through = _cost(grid, neighbour, net, users, history, present)
            if through is None:
                continue
            if grid.resources[edge].kind == "contact" and any(
                    c in grid.conflicts[edge] for c in contacts_in_tree):
                step += SAME_NET_CONTACT_PENALTY
            total = spent + step + through
            if total < best.get(neighbour, math.inf) - 1e-12:
                best[neighbour] = total
                parent[neighbour] = (node, edge)
                heapq.heappush(frontier, (total + estimate(neighbour), total, neighbour, edge))
    return None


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
