"""Placement of a cell's transistors in one row of gate columns.

Devices are folded into fingers, and each PMOS finger shares a column (a unit) with an
NMOS finger on its gate net where there is one. CP-SAT orders and flips the units so that
no NMOS diffusion on one rail of a listed pair comes within RAIL_SPACING of a PMOS
diffusion on the other, then proves the least width and, with the width fixed, spreads
the nets over as few columns as it can. exact_width is a dynamic programme over the same
units and rules, against which the tests hold CP-SAT.
"""

from dataclasses import dataclass, replace
import math

from ortools.sat.python import cp_model

from snarl.netlist import fingers

RAIL_SPACING = 1.0
RANDOM_SEED = 1
WIDTH_LIMIT = 60.0
DENSITY_LIMIT = 5.0
EXACT_UNITS = 8

SHARED = ("series", "contacted")
ROWS = ("nmos", "pmos")


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    gate: str
    left: str
    right: str
    w: float


@dataclass(frozen=True)
class Unit:
    nmos: Finger | None
    pmos: Finger | None


@dataclass
class Placement:
    """Units in order from the left, each with its fingers already oriented.

    x holds the gate centre of every unit from the cell's left edge, and width is a
    whole number of sites. sides[i] names the kind of the boundary between units i and
    i + 1 on each row ("series", "contacted", "break", "empty" or "none"). Every gap
    x[i + 1] - x[i] must be at least the boundary's pitch. The placer leaves every gap at
    exactly its pitch. A gap can be opened later, after which diffusions() and
    check_rail_spacing() follow the new x. Opening a boundary with a shared side (series
    or contacted on either row) lengthens that diffusion rather than splitting it.
    """
    cell: str
    units: list
    x: list
    width: float
    sides: list
    crossed: bool = False
    whole: bool = True
    route: tuple = ()        # how a stored placement last routed, see ROUTE_WORDS


@dataclass(frozen=True)
class Diffusion:
    """One diffusion region on one row, in um.

    A region shared by two neighbouring fingers is one record. Its boxes hold the two
    fingers' rectangles, which span the same x and share the bottom (NMOS) or top (PMOS)
    edge, so x0, y0, x1, y1 is their union. contact_x is None for an uncontacted series
    node.
    """
    net: str
    kind: str
    units: tuple
    devices: tuple
    x0: float
    y0: float
    x1: float
    y1: float
    boxes: tuple
    contacted: bool
    contact_x: float | None


@dataclass(frozen=True)
class Spacing:
    nmos_net: str
    pmos_net: str
    distance: float
    nmos_devices: tuple
    pmos_devices: tuple


# integer geometry

def _nm(value):
    return int(round(value * 1000))


def _um(value):
    return round(value / 1000, 6)


@dataclass(frozen=True)
class _Rules:
    series: int
    contacted: int
    brk: int
    empty: int
    stepped: int
    pads: int
    poly_active: int
    margin: int
    half_gate: int
    to_contact: int
    diffusion_end: int
    n_bottom: int
    p_top: int
    grid: int


def _rules(template):
    return _Rules(
        series=_nm(template.pitch_series), contacted=_nm(template.pitch_contacted),
        brk=_nm(template.pitch_break), empty=_nm(template.pitch_empty),
        stepped=_nm(template.pitch_stepped), pads=_nm(template.pitch_pads),
        poly_active=_nm(template.poly_active_space),
        margin=_nm(template.end_margin), half_gate=_nm(template.gate_length) // 2,
        to_contact=_nm(template.gate_to_contact), diffusion_end=_nm(template.diffusion_end),
        n_bottom=_nm(template.n_active_bottom), p_top=_nm(template.p_active_top),
        grid=_nm(template.grid))


def _snap(value, grid):
    return grid * ((2 * value + grid) // (2 * grid))


@dataclass(frozen=True)
class _Nets:
    terminals: dict
    gates: frozenset
    fixed: frozenset
    pairs: frozenset
    listed: frozenset
    rails: frozenset


def _nets(cell, folded):
    terminals = {}
    for finger in folded:
        for net in (finger.left, finger.right):
            terminals[net] = terminals.get(net, 0) + 1
    gates = frozenset(finger.gate for finger in folded)
    rails = frozenset((cell.power, cell.ground))
    known = set(terminals) | gates | set(cell.ports) | rails

    pairs = set()
    for pair in cell.rail_pairs:
        if len(pair) != 2 or pair[0] == pair[1]:
            raise PlacementError(f"cell {cell.name}: rail pair {pair!r} is not two nets")
        for net in pair:
            if net not in known:
                raise PlacementError(f"cell {cell.name}: rail pair {pair!r} names net {net}, "
                                     "which no device or port of the cell has")
        pairs.add((pair[0], pair[1]))
        pairs.add((pair[1], pair[0]))

    return _Nets(terminals=terminals, gates=gates, fixed=frozenset(cell.ports) | rails,
                 pairs=frozenset(pairs),
                 listed=frozenset(net for pair in pairs for net in pair), rails=rails)


# fingers and units

def fold(cell, template):
    """Every finger of the cell, as the placer folds its devices."""
    folded = []
    for device in cell.devices:
        if device.kind not in ROWS:
            raise PlacementError(f"cell {cell.name}: device {device.name} is of kind "
                                 f"{device.kind!r}, not nmos or pmos")
        for k, w in enumerate(fingers(device, template)):
            if not w > 0:
                raise PlacementError(f"cell {cell.name}: device {device.name} has a finger "
                                     f"{w} um wide")
            left, right = (device.source, device.drain) if k % 2 == 0 else \
                (device.drain, device.source)
            folded.append(Finger(device.name, device.kind, device.gate, left, right, w))
    if not folded:
        raise PlacementError(f"cell {cell.name} has no devices to place")
    return folded


def _flip(finger):
    return Finger(finger.device, finger.kind, finger.gate, finger.right, finger.left, finger.w)


def orientations(unit):
    """Every distinct orientation of a unit, the unflipped one first."""
    def both(finger):
        if finger is None or finger.left == finger.right:
            return [finger]
        return [finger, _flip(finger)]
    return [Unit(n, p) for n in both(unit.nmos) for p in both(unit.pmos)]


def _stages(net_sets):
    """Channel-connected stage of each item, given the diffusion nets of each.

    Items that share a net are in one stage, and a stage is named by its first item.
    """
    parent = list(range(len(net_sets)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    seen = {}
    for i, nets in enumerate(net_sets):
        for net in sorted(nets):
            if net in seen:
                first, second = sorted((root(i), root(seen[net])))
                parent[second] = first
            else:
                seen[net] = i
    return tuple(root(i) for i in range(len(net_sets)))


def _pair(folded, rails=frozenset(), split_gates=True):
    """PMOS and NMOS fingers that share a column.

    Fingers that join the same two nets come first, as the halves of a transmission
    gate do, so that they share a split-gate column and their diffusions need not
    cross. Then fingers pair on their gate net within one channel-connected stage,
    those that share an output first. A clock device of a clocked inverter is left
    without a partner there, and pairs with the other clock device of its stage, which
    shares its output and touches no rail, in a split-gate column. Only then do gate
    nets pair across stages, which would pull two stages into one another. A one-row
    gate band cannot contact two gates in one column, so there only the gate net pairs.
    """
    stage = _stages([{f.left, f.right} - rails for f in folded])
    fingers_of = {id(f): i for i, f in enumerate(folded)}

    def shared(a, b):
        return bool(({a.left, a.right} & {b.left, b.right}) - rails)

    def together(a, b):
        return stage[fingers_of[id(a)]] == stage[fingers_of[id(b)]]

    rules = []
    if split_gates:
        rules.append(lambda a, b: {a.left, a.right} == {b.left, b.right})
    rules.append(lambda a, b: a.gate == b.gate and together(a, b) and shared(a, b))
    rules.append(lambda a, b: a.gate == b.gate and together(a, b))
    if split_gates:
        rules.append(lambda a, b: together(a, b) and shared(a, b)
                     and not {a.left, a.right, b.left, b.right} & rails)
    rules.append(lambda a, b: a.gate == b.gate)
    partner = {}
    for same in rules:
        for p, finger in enumerate(folded):
            if finger.kind != "pmos" or p in partner:
                continue
            for n, candidate in enumerate(folded):
                if candidate.kind == "nmos" and n not in partner.values() \
                        and same(candidate, finger):
                    partner[p] = n
                    break
    of_nmos = {n: p for p, n in partner.items()}

    units = []
    placed = set()
    for index, finger in enumerate(folded):
        if index in placed:
            continue
        if finger.kind == "nmos":
            other = of_nmos.get(index)
            units.append(Unit(finger, None if other is None else folded[other]))
        else:
            other = partner.get(index)
            units.append(Unit(None if other is None else folded[other], finger))
        placed.update((index, other))
    return units


def _split(units, nets, rules, listed):
    result = []
    for unit in units:
        if unit.nmos is None or unit.pmos is None:
            result.append(unit)
            continue
        on_listed = listed and nets.listed & {unit.nmos.left, unit.nmos.right,
                                              unit.pmos.left, unit.pmos.right}
        if on_listed or not any(_fits([state], nets, rules) for state in orientations(unit)):
            result.append(Unit(unit.nmos, None))
            result.append(Unit(None, unit.pmos))
        else:
            result.append(unit)
    return result


def _unit_lists(cell, template):
    rules = _rules(template)
    folded = fold(cell, template)
    nets = _nets(cell, folded)
    paired = _pair(folded, frozenset((cell.power, cell.ground)),
                   split_gates=len(template.band_rows) > 1)
    first = _split(paired, nets, rules, listed=False)
    lists = [first]
    second = _split(first, nets, rules, listed=True)
    if len(second) != len(first):
        lists.append(second)
    return lists, nets, rules


def build_units(cell, template):
    """Units in netlist order, paired and split as the placer first tries them."""
    lists, _, _ = _unit_lists(cell, template)
    return lists[0]


# pitch rule

def _side(left, right, nets, rules):
    if left is None and right is None:
        return "none", 0
    if left is None or right is None:
        return "empty", rules.empty
    if left.right != right.left:
        return "break", rules.brk
    net = left.right
    if nets.terminals.get(net) == 2 and net not in nets.gates and net not in nets.fixed:
        return "series", rules.series
    if left.w != right.w:
        return "contacted", rules.stepped
    return "contacted", rules.contacted


def _split_gate(unit):
    return unit.nmos is not None and unit.pmos is not None and unit.nmos.gate != unit.pmos.gate


def _boundary(left, right, nets, rules):
    n_kind, n_pitch = _side(left.nmos, right.nmos, nets, rules)
    p_kind, p_pitch = _side(left.pmos, right.pmos, nets, rules)
    least = rules.pads if _split_gate(left) or _split_gate(right) else rules.series
    return max(n_pitch, p_pitch, least), {"nmos": n_kind, "pmos": p_kind}


def boundary(left, right, cell, template):
    """Pitch (um) and side kinds between two oriented units placed side by side."""
    pitch, sides = _boundary(left, right, _nets(cell, fold(cell, template)), _rules(template))
    return _um(pitch), sides


def _unit_fingers(units):
    return [f for unit in units for f in (unit.nmos, unit.pmos) if f is not None]


# diffusion regions

def _rect(x0, x1, finger, rules):
    w = _nm(finger.w)
    if finger.kind == "nmos":
        return (x0, rules.n_bottom, x1, rules.n_bottom + w)
    return (x0, rules.p_top - w, x1, rules.p_top)


def _regions(units, x, sides, nets, rules):
    regions = []
    h = rules.half_gate
    for row in ROWS:
        for gap in range(-1, len(units)):
            left = getattr(units[gap], row) if gap >= 0 else None
            right = getattr(units[gap + 1], row) if gap + 1 < len(units) else None
            shared = 0 <= gap < len(units) - 1 and sides[gap][row] in SHARED

            if shared:
                x0, x1 = x[gap] + h, x[gap + 1] - h
                contacted = sides[gap][row] == "contacted"
                contact = _snap(x[gap] + x[gap + 1], 2 * rules.grid) // 2 if contacted else None
                if left.w == right.w:
                    boxes = tuple(_rect(x0, x1, f, rules) for f in (left, right))
                elif left.w > right.w:
                    boxes = (_rect(x0, x1 - rules.poly_active, left, rules),
                             _rect(x0, x1, right, rules))
                    if contacted:
                        contact = x[gap] + rules.to_contact
                else:
                    boxes = (_rect(x0, x1, left, rules),
                             _rect(x0 + rules.poly_active, x1, right, rules))
                    if contacted:
                        contact = x[gap + 1] - rules.to_contact
                regions.append((left.right, row, (gap, gap + 1), (left.device, right.device),
                                boxes, contacted, contact))
                continue

            if left is not None:
                x0, x1 = x[gap] + h, x[gap] + rules.diffusion_end
                regions.append((left.right, row, (gap,), (left.device,),
                                (_rect(x0, x1, left, rules),), True, x[gap] + rules.to_contact))
            if right is not None:
                x0, x1 = x[gap + 1] - rules.diffusion_end, x[gap + 1] - h
                regions.append((right.left, row, (gap + 1,), (right.device,),
                                (_rect(x0, x1, right, rules),), True,
                                x[gap + 1] - rules.to_contact))
    return [_Region(*r) for r in regions]


@dataclass(frozen=True)
class _Region:
    net: str
    kind: str
    units: tuple
    devices: tuple
    boxes: tuple
    contacted: bool
    contact_x: int | None

    @property
    def box(self):
        return (min(b[0] for b in self.boxes), min(b[1] for b in self.boxes),
                max(b[2] for b in self.boxes), max(b[3] for b in self.boxes))


def _distance2(a, b):
    ax0, ay0, ax1, ay1 = a
    bx0, by0, bx1, by1 = b
    dx = max(0, bx0 - ax1, ax0 - bx1)
    dy = max(0, by0 - ay1, ay0 - by1)
    return dx * dx + dy * dy


def _fits(units, nets, rules):
    """Rail spacing of one unit alone or of neighbours at their least pitch."""
    x = [0]
    sides = []
    for left, right in zip(units, units[1:]):
        pitch, side = _boundary(left, right, nets, rules)
        x.append(x[-1] + pitch)
        sides.append(side)
    regions = _regions(units, x, sides, nets, rules)
    bound = _nm(RAIL_SPACING) ** 2
    return not any(_distance2(n.box, p.box) < bound
                   for n in regions if n.kind == "nmos"
                   for p in regions if p.kind == "pmos" and (n.net, p.net) in nets.pairs)


def _checked(placement, cell, template):
    """Integer x and the facts of a placement, refusing one that breaks its own rules."""
    rules = _rules(template)
    units = list(placement.units)
    if not units:
        raise PlacementError(f"placement of {placement.cell} holds no units")
    if len(placement.x) != len(units) or len(placement.sides) != len(units) - 1:
        raise PlacementError(f"placement of {placement.cell} has {len(units)} units, "
                             f"{len(placement.x)} gate positions and {len(placement.sides)} sides")
    for i, unit in enumerate(units):
        if unit.nmos is None and unit.pmos is None:
            raise PlacementError(f"placement of {placement.cell}: unit {i} is empty")
        for row in ROWS:
            finger = getattr(unit, row)
            if finger is not None and finger.kind != row:
                raise PlacementError(f"placement of {placement.cell}: {finger.device} "
                                     f"({finger.kind}) sits in the {row} slot of unit {i}")

    nets = _nets(cell, _unit_fingers(units))
    try:
        x = [_nm(float(value)) for value in placement.x]
    except (TypeError, ValueError, OverflowError):
        raise PlacementError(f"placement of {placement.cell}: gate positions {placement.x!r} "
                             "are not all numbers") from None
    for i, (left, right) in enumerate(zip(units, units[1:])):
        pitch, sides = _boundary(left, right, nets, rules)
        given = placement.sides[i]
        if not isinstance(given, dict) or {row: given.get(row) for row in ROWS} != sides:
            raise PlacementError(f"placement of {placement.cell}: boundary {i} is given as "
                                 f"{given}, but its units make it {sides}")
        gap = x[i + 1] - x[i]
        if gap < pitch:
            raise PlacementError(f"placement of {placement.cell}: units {i} and {i + 1} are "
                                 f"{_um(gap)} um apart, under their pitch of {_um(pitch)} um")
    return units, x, nets, rules


def diffusions(placement, cell, template):
    units, x, nets, rules = _checked(placement, cell, template)
    result = []
    for region in _regions(units, x, placement.sides, nets, rules):
        x0, y0, x1, y1 = region.box
        result.append(Diffusion(
            net=region.net, kind=region.kind, units=region.units, devices=region.devices,
            x0=_um(x0), y0=_um(y0), x1=_um(x1), y1=_um(y1),
            boxes=tuple(tuple(_um(v) for v in b) for b in region.boxes),
            contacted=region.contacted,
            contact_x=None if region.contact_x is None else _um(region.contact_x)))
    return result


def check_rail_spacing(placement, cell, template, limit=RAIL_SPACING):
    """Closest approach of every bounded rail pair, or PlacementError if one is short."""
    if not limit > 0:
        raise PlacementError(f"rail spacing limit {limit!r} is not a length above 0 um")
    units, x, nets, rules = _checked(placement, cell, template)
    regions = _regions(units, x, placement.sides, nets, rules)

    closest = {}
    for n in regions:
        for p in regions:
            if n.kind == "nmos" and p.kind == "pmos" and (n.net, p.net) in nets.pairs:
                d2 = _distance2(n.box, p.box)
                key = (n.net, p.net)
                if key not in closest or d2 < closest[key][0]:
                    closest[key] = (d2, n, p)

    measured = [Spacing(n.net, p.net, _um(math.sqrt(d2)), n.devices, p.devices)
                for key, (d2, n, p) in sorted(closest.items())]
    bound = _nm(limit)
    short = [(d2, n, p) for d2, n, p in closest.values() if d2 < bound * bound]
    if short:
        text = "; ".join(
            f"NMOS {n.net} ({', '.join(n.devices)}) to PMOS {p.net} ({', '.join(p.devices)}) "
            f"is {math.sqrt(d2) / 1000:.3f} um"
            for d2, n, p in sorted(short, key=lambda s: (s[0], s[1].net, s[2].net)))
        raise PlacementError(f"cell {placement.cell}: rail pairs closer than {limit} um: {text}")
    return measured


# tables shared by CP-SAT and the exact programme

def _crossed(left, right):
    """Neighbouring split-gate columns whose gate nets change rows.

    Each gate's poly contact sits in its own column, so the two nets would have to
    swap band rows between contact pads one gate pitch apart, and no Metal1 column
    between them keeps M1.b from both pads.
    """
    units = (left, right)
    if any(u.nmos is None or u.pmos is None or u.nmos.gate == u.pmos.gate for u in units):
        return False
    return left.nmos.gate == right.pmos.gate and left.pmos.gate == right.nmos.gate


class _Tables:
    """Orientations that meet the rail spacing alone, and allowed neighbours with pitch."""

    def __init__(self, units, nets, rules, crossed=False, whole=False):
        self.units = units
        self.whole = whole
        self.nodes = []
        for i, unit in enumerate(units):
            for state in orientations(unit):
                if _fits([state], nets, rules):
                    self.nodes.append((i, state))
        self.arcs = {}
        for a, (i, left) in enumerate(self.nodes):
            for b, (j, right) in enumerate(self.nodes):
                if i != j and (crossed or not _crossed(left, right)) \
                        and _fits([left, right], nets, rules):
                    self.arcs[a, b] = _boundary(left, right, nets, rules)[0]

        self.groups = _groups(units, nets.rails)

    def placeable(self):
        return {i for i, _ in self.nodes} == set(range(len(self.units)))

    def entering(self):
        """Arcs (and starts, as ("start", b)) into each stage of two or more units."""
        sizes = {}
        for g in self.groups:
            sizes[g] = sizes.get(g, 0) + 1
        if len(sizes) < 2:
            return {}
        into = {g: [] for g, size in sizes.items() if size > 1}
        for b, (j, _) in enumerate(self.nodes):
            if self.groups[j] in into:
                into[self.groups[j]].append(("start", b))
        for a, b in self.arcs:
            g = self.groups[self.nodes[b][0]]
            if g in into and self.groups[self.nodes[a][0]] != g:
                into[g].append((a, b))
        return into


def _groups(units, rails):
    """Stage of each unit: units joined through a diffusion net other than a rail.

    Among the placements of least width, one that keeps every stage in one piece is
    taken, which keeps the nets of a flip-flop's latches within their latch.
    """
    return _stages([{net for finger in (u.nmos, u.pmos) if finger is not None
                     for net in (finger.left, finger.right)} - rails for u in units])


def _whole(units, rails):
    """Whether every stage of the units lies in one piece."""
    groups = _groups(units, rails)
    runs = [g for k, g in enumerate(groups) if k == 0 or groups[k - 1] != g]
    return len(runs) == len(set(runs))


def arrange(cell, units, template):
    """Placement of oriented units in the given order, each gap at its least pitch."""
    rules = _rules(template)
    nets = _nets(cell, _unit_fingers(units))
    x = [rules.margin]
    sides = []
    for left, right in zip(units, units[1:]):
        pitch, side = _boundary(left, right, nets, rules)
        x.append(x[-1] + pitch)
        sides.append(side)
    used = _um(x[-1] + rules.margin)
    width = round(template.sites(used) * template.site_width, 6)
    return Placement(cell=cell.name, units=list(units), x=[_um(v) for v in x],
                     width=width, sides=sides)


def _entry(unit):
    """A unit in terms of nets and widths, so that interchangeable devices look alike."""
    return tuple(None if f is None else (f.gate, f.left, f.right, _nm(f.w))
                 for f in (unit.nmos, unit.pmos))


def signature(placement):
    return tuple(_entry(unit) for unit in placement.units)


def _mirror(key):
    return tuple(tuple(None if f is None else (f[0], f[2], f[1], f[3]) for f in entry)
                 for entry in reversed(key))


def _swap_maps(cell):
    """Net maps that exchange the rails of some listed pairs and map the circuit onto
    itself, the identity left out."""
    pairs = sorted({tuple(sorted(pair)) for pair in cell.rail_pairs})

    def images(mapping):
        result = []
        for device in cell.devices:
            gate, source, drain = (mapping.get(n, n) for n in (device.gate, device.source,
                                                                device.drain))
            result.append((device.kind, gate, tuple(sorted((source, drain))), _nm(device.w)))
        return sorted(result)

    plain = images({})
    maps = []
    for mask in range(1, 1 << len(pairs)):
        swap = {}
        for k, (a, b) in enumerate(pairs):
            if mask >> k & 1:
                swap[a], swap[b] = b, a
        if images(swap) == plain:
            maps.append(swap)
    return maps


def equivalents(key, cell):
    """Every signature equal to key under a mirror or a swap of the listed rail pairs."""
    keys = {key, _mirror(key)}
    for swap in _swap_maps(cell):
        swapped = tuple(tuple(None if f is None else
                              (swap.get(f[0], f[0]), swap.get(f[1], f[1]), swap.get(f[2], f[2]), f[3])
                              for f in entry) for entry in key)
        keys |= {swapped, _mirror(swapped)}
    return sorted(keys, key=repr)


# CP-SAT

def _solver(limit, linearization=1):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = RANDOM_SEED
    solver.parameters.max_deterministic_time = limit
    solver.parameters.linearization_level = linearization
    return solver


def _solve(cell, tables, exclude, limits=None, crossing=None):
    """Ordered oriented units of least width, or None if no placement exists.

    limits bounds the sum of pitches (nm) from both sides, and crossing holds the
    track bound of each column boundary. The bound is added only when the placement
    found without it breaks it, because it doubles the solve time of a 16-unit cell.
    """
    order = _solve_once(cell, tables, exclude, limits, None)
    if order is None or crossing is None or crossing.holds(order, tables):
        return order
    return _solve_once(cell, tables, exclude, limits, crossing)


def _solve_once(cell, tables, exclude, limits, crossing):
    nodes = tables.nodes

    # width, on the circuit alone unless placements are excluded or bounded
    positions = bool(exclude) or crossing is not None
    model, _, _, _, arc_literals, total = _model(tables, exclude, positions, limits, crossing)
    model.Minimize(total)

    # The circuit's LP relaxation only comes in at linearization level 2, and without it
    # the proof of a 16-unit cell takes about twenty times longer. The density stage runs
    # better at the default level.
    solver = _solver(WIDTH_LIMIT, linearization=2)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        return None

    # Within a window of one site count every solution has the same width, so a
    # feasible one will do there.
    enough = (cp_model.OPTIMAL, cp_model.FEASIBLE) if limits is not None else (cp_model.OPTIMAL,)
    if status not in enough:
        what = "no placement found" if limits is not None else "least width not proven"
        raise PlacementError(f"cell {cell.name}: {what} within {WIDTH_LIMIT} deterministic "
                             f"seconds (status {solver.StatusName(status)})")
    best = round(solver.ObjectiveValue())
    first = _order(solver, arc_literals)

    # Routing density at that width, with every stage kept whole where the width
    # allows it. Otherwise, or when no better order is found in the deterministic
    # limit, the width solution stands.
    for whole in ((True, False) if tables.whole and tables.entering() else (False,)):
        model, active, at, place_of, arc_literals, total = _model(
            tables, exclude, True, limits, crossing, whole)
        model.Add(total == best)
        density = _density(model, cell, tables, place_of)
        if density is None:
            if not whole:
                return [nodes[k][1] for k in first]
            density = 0
        if not whole:
            _hint(model, tables, first, active, at, arc_literals)
        model.Minimize(density)
        solver = _solver(DENSITY_LIMIT)
        status = solver.Solve(model)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return [nodes[k][1] for k in _order(solver, arc_literals)]
    return [nodes[k][1] for k in first]


def _model(tables, exclude, positions, limits=None, crossing=None, whole=False):
    model = cp_model.CpModel()
    count = len(tables.units)
    nodes = tables.nodes

    # order as a circuit through a depot
    active = [model.NewBoolVar(f"active{k}") for k in range(len(nodes))]
    arcs = []
    terms = []
    arc_literals = {}
    for k in range(len(nodes)):
        start = model.NewBoolVar(f"start{k}")
        arcs.append((0, k + 1, start))
        arcs.append((k + 1, 0, model.NewBoolVar(f"end{k}")))
        arcs.append((k + 1, k + 1, active[k].Not()))
        arc_literals["start", k] = start
    for (a, b), pitch in sorted(tables.arcs.items()):
        literal = model.NewBoolVar(f"arc{a}_{b}")
        arcs.append((a + 1, b + 1, literal))
        arc_literals[a, b] = literal
        terms.append(pitch * literal)
    model.AddCircuit(arcs)
    for i in range(count):
        model.AddExactlyOne(active[k] for k, (j, _) in enumerate(nodes) if j == i)
    for entries in (tables.entering().values() if whole else ()):
        model.AddExactlyOne(arc_literals[key] for key in entries)
    total = sum(terms) if terms else 0
    if limits is not None:
        low, high = limits
        if low is not None:
            model.Add(total >= low)
        if high is not None:
            model.Add(total <= high)
    if not positions:
        return model, active, None, None, arc_literals, total

    # unit positions along the circuit
    at = {(i, p): model.NewBoolVar(f"at{i}_{p}") for i in range(count) for p in range(count)}
    for i in range(count):
        model.AddExactlyOne(at[i, p] for p in range(count))
    for p in range(count):
        model.AddExactlyOne(at[i, p] for i in range(count))
    for key, literal in arc_literals.items():
        if key[0] == "start":
            model.AddImplication(literal, at[nodes[key[1]][0], 0])
            continue
        i, j = nodes[key[0]][0], nodes[key[1]][0]
        for p in range(count - 1):
            model.AddBoolOr([literal.Not(), at[i, p].Not(), at[j, p + 1]])
        model.AddBoolOr([literal.Not(), at[i, count - 1].Not()])
    place_of = [model.NewIntVar(0, count - 1, f"unit{i}") for i in range(count)]
    for i in range(count):
        model.Add(place_of[i] == sum(p * at[i, p] for p in range(count)))
    model.AddAllDifferent(place_of)

    # excluded placements
    entries = [_entry(state) for _, state in nodes]
    for number, key in enumerate(exclude):
        if len(key) != count:
            continue
        matches = [[k for k, entry in enumerate(entries) if entry == key[p]] for p in range(count)]
        if not all(matches):
            continue
        held = []
        for p in range(count):
            literal = model.NewBoolVar(f"held{number}_{p}")
            for k in matches[p]:
                model.AddBoolOr([active[k].Not(), at[nodes[k][0], p].Not(), literal])
            held.append(literal.Not())
        model.AddBoolOr(held)

    if crossing is not None:
        crossing.constrain(model, tables, active, at, place_of)
    return model, active, at, place_of, arc_literals, total


def _order(solver, arc_literals):
    """Node indices in circuit order."""
    following = {}
    first = None
    for key, literal in arc_literals.items():
        if solver.Value(literal):
            if key[0] == "start":
                first = key[1]
            else:
                following[key[0]] = key[1]
    order = [first]
    while order[-1] in following:
        order.append(following[order[-1]])
    return order


def _hint(model, tables, order, active, at, arc_literals):
    used = set(zip(order, order[1:])) | {("start", order[0])}
    for k in range(len(tables.nodes)):
        model.AddHint(active[k], k in order)
    where = {tables.nodes[k][0]: p for p, k in enumerate(order)}
    for (i, p), literal in at.items():
        model.AddHint(literal, where[i] == p)
    for key, literal in arc_literals.items():
        model.AddHint(literal, key in used)


def _density(model, cell, tables, place_of):
    """Net spans, weighted above the spread of same-type diffusions of listed pairs."""
    count = len(tables.units)
    rails = {cell.power, cell.ground}

    # net spans in columns
    touching = {}
    for i, unit in enumerate(tables.units):
        for finger in _unit_fingers([unit]):
            for net in (finger.gate, finger.left, finger.right):
                if net not in rails:
                    touching.setdefault(net, set()).add(i)
    spans = []
    for net in sorted(touching):
        members = sorted(touching[net])
        if len(members) < 2:
            continue
        high = model.NewIntVar(0, count - 1, f"high_{net}")
        low = model.NewIntVar(0, count - 1, f"low_{net}")
        for i in members:
            model.Add(high >= place_of[i])
            model.Add(low <= place_of[i])
        model.Add(high - low >= len(members) - 1)
        spans.append(high - low)

    # same-type spread of listed pairs
    spreads = []
    seen = set()
    for a, b in cell.rail_pairs:
        if (b, a) in seen:
            continue
        seen.add((a, b))
        for row in ROWS:
            apart = [(i, j) for i in _on_row(tables.units, row, a)
                     for j in _on_row(tables.units, row, b) if i != j]
            if not apart:
                continue
            spread = model.NewIntVar(0, count, f"spread_{row}_{a}_{b}")
            for i, j in apart:
                distance = model.NewIntVar(0, count, f"apart_{row}_{i}_{j}")
                model.AddAbsEquality(distance, place_of[i] - place_of[j])
                model.Add(spread <= distance)
            spreads.append(spread)

    if not spans and not spreads:
        return None
    weight = count * len(spreads) + 1
    return weight * sum(spans) - sum(spreads)


def _on_row(units, row, net):
    return [i for i, unit in enumerate(units)
            if getattr(unit, row) is not None and net in (getattr(unit, row).left,
                                                          getattr(unit, row).right)]


class _Crossing:
    """Nets that cross each column boundary, bounded by the tracks it offers.

    A boundary offers every Metal1 row of the grid and the poly of both band rows.
    A rail strap takes the track beside its rail, so each diffusion end on a rail at
    the boundary takes one of them. The bound is necessary, not sufficient.
    Nets that may become uncontacted series nodes are left out, since they need no
    track where they are shared.
    """

    def __init__(self, members, capacity, right_rails, left_rails):
        self.members = members
        self.capacity = capacity
        self.right_rails = right_rails
        self.left_rails = left_rails

    def holds(self, states, tables):
        """Whether an order of oriented units, as _solve returns it, keeps the bound."""
        node_of = {id(state): k for k, (_, state) in enumerate(tables.nodes)}
        nodes = [node_of[id(state)] for state in states]
        where = {tables.nodes[k][0]: position for position, k in enumerate(nodes)}
        for p in range(len(nodes) - 1):
            held = max(self.right_rails[nodes[p]], self.left_rails[nodes[p + 1]])
            if len(self.across(where, p)) + held > self.capacity:
                return False
        return True

    def across(self, where, p):
        """Nets with units on both sides of the boundary after position p."""
        return sorted(net for net, members in self.members.items()
                      if min(where[i] for i in members) <= p < max(where[i] for i in members))

    def constrain(self, model, tables, active, at, place_of):
        count = len(tables.units)
        bounds = {}
        for net, members in sorted(self.members.items()):
            low = model.NewIntVar(0, count - 1, f"cross_low_{net}")
            high = model.NewIntVar(0, count - 1, f"cross_high_{net}")
            model.AddMinEquality(low, [place_of[i] for i in members])
            model.AddMaxEquality(high, [place_of[i] for i in members])
            bounds[net] = (low, high)

        held = {}
        for k, (i, _) in enumerate(tables.nodes):
            if not (self.right_rails[k] or self.left_rails[k]):
                continue
            for p in range(count):
                literal = model.NewBoolVar(f"held{k}_{p}")
                model.AddBoolAnd([active[k], at[i, p]]).OnlyEnforceIf(literal)
                model.AddBoolOr([active[k].Not(), at[i, p].Not(), literal])
                held[k, p] = literal

        for p in range(count - 1):
            crossing = []
            for net, (low, high) in bounds.items():
                starts = model.NewBoolVar(f"starts_{net}_{p}")
                model.Add(low <= p).OnlyEnforceIf(starts)
                model.Add(low >= p + 1).OnlyEnforceIf(starts.Not())
                ends = model.NewBoolVar(f"ends_{net}_{p}")
                model.Add(high >= p + 1).OnlyEnforceIf(ends)
                model.Add(high <= p).OnlyEnforceIf(ends.Not())
                crosses = model.NewBoolVar(f"crosses_{net}_{p}")
                model.AddBoolOr([starts.Not(), ends.Not(), crosses])
                crossing.append(crosses)
            right = sum(self.right_rails[k] * literal for (k, q), literal in held.items() if q == p)
            left = sum(self.left_rails[k] * literal for (k, q), literal in held.items() if q == p + 1)
            model.Add(sum(crossing) + right <= self.capacity)
            model.Add(sum(crossing) + left <= self.capacity)


def crossing_capacity(template):
    return len(template.metal_rows) + len(template.band_rows)


def _crossing(cell, units, nodes, nets, template, force=False):
    """The track bound of a unit list and its oriented nodes, or None where it cannot bind."""
    rails = {cell.power, cell.ground}
    touching = {}
    for i, unit in enumerate(units):
        for finger in _unit_fingers([unit]):
            for net in (finger.gate, finger.left, finger.right):
                touching.setdefault(net, set()).add(i)
    members = {}
    for net, units in touching.items():
        series = nets.terminals.get(net) == 2 and net not in nets.gates and net not in nets.fixed
        if net in rails or series or len(units) < 2:
            continue
        members[net] = sorted(units)

    right_rails, left_rails = [], []
    for _, state in nodes:
        fingers = _unit_fingers([state])
        right_rails.append(sum(1 for f in fingers if f.right in rails))
        left_rails.append(sum(1 for f in fingers if f.left in rails))
    capacity = crossing_capacity(template)
    if not force and len(members) + max(right_rails + left_rails + [0]) <= capacity:
        return None
    return _Crossing(members, capacity, right_rails, left_rails)


def crossings(placement, cell, template):
    """Nets counted across each unit boundary of a placement, as the bound counts them."""
    units = list(placement.units)
    nets = _nets(cell, _unit_fingers(units))
    bound = _crossing(cell, units, list(enumerate(units)), nets, template, force=True)
    where = {i: i for i in range(len(units))}
    return [bound.across(where, p) for p in range(len(units) - 1)]


def _site_limits(sites, rules, template):
    """Sum of pitches (nm) that gives exactly this many sites."""
    site = _nm(template.site_width)
    return (sites - 1) * site - 2 * rules.margin + 1, sites * site - 2 * rules.margin


def place(cell, template, exclude=(), sites=None, crossed=None, whole=None):
    """The least-width placement, or with sites the least one of exactly that width.

    With sites, None means that no placement outside exclude has that width. Neighbours
    with crossed split gates are kept apart unless nothing places that way, and stages
    are kept whole where the width allows. The placement says what it needed, and
    crossed fixes that choice for later calls; whole=False gives up whole stages.
    """
    lists, nets, rules = _unit_lists(cell, template)
    exclude = [tuple(key) for key in exclude]
    limits = None if sites is None else _site_limits(sites, rules, template)

    order = None
    for allowed in ((False, True) if crossed is None else (crossed,)):
        placeable = False
        for units in lists:
            tables = _Tables(units, nets, rules, allowed, whole is not False)
            if not tables.placeable():
                continue
            crossing = _crossing(cell, tables.units, tables.nodes, nets, template)
            order = _solve(cell, tables, exclude, limits, crossing)
            if order is not None:
                break
            if crossed is None and (exclude or limits) \
                    and _solve(cell, tables, (), None, crossing) is not None:
                placeable = True
                if sites is None:
                    raise PlacementError(f"cell {cell.name}: every placement is excluded")
        if order is not None or placeable:
            break
    if order is None:
        if sites is not None:
            return None
        raise PlacementError(f"cell {cell.name}: no placement keeps listed rail pairs "
                             f"{RAIL_SPACING} um apart")

    placement = arrange(cell, order, template)
    placement.crossed = allowed
    placement.whole = _whole(placement.units, nets.rails)
    check_rail_spacing(placement, cell, template)
    return placement


# exact reference

def _programme(tables):
    """Least sum of pitches over every order and orientation, or None."""
    count = len(tables.units)
    following = {}
    for (a, b), pitch in tables.arcs.items():
        following.setdefault(a, []).append((b, pitch))

    cost = [dict() for _ in range(1 << count)]
    for k, (i, _) in enumerate(tables.nodes):
        cost[1 << i][k] = 0
    for mask in range(1, 1 << count):
        for k, value in cost[mask].items():
            for b, pitch in following.get(k, ()):
                bit = 1 << tables.nodes[b][0]
                if mask & bit:
                    continue
                old = cost[mask | bit].get(b)
                if old is None or value + pitch < old:
                    cost[mask | bit][b] = value + pitch
    full = cost[(1 << count) - 1]
    return min(full.values()) if full else None


def exact_width(cell, template):
    """Least cell width in um, before rounding to sites, by a dynamic programme."""
    lists, nets, rules = _unit_lists(cell, template)
    for crossed in (False, True):
        for units in lists:
            if len(units) > EXACT_UNITS:
                raise PlacementError(f"cell {cell.name} has {len(units)} units, more than the "
                                     f"{EXACT_UNITS} the exact programme takes")
            tables = _Tables(units, nets, rules, crossed)
            if not tables.placeable():
                continue
            best = _programme(tables)
            if best is not None:
                return _um(2 * rules.margin + best)
    raise PlacementError(f"cell {cell.name}: no placement keeps listed rail pairs "
                         f"{RAIL_SPACING} um apart")


# stored placements

# layers, negotiation and pads of a stored route line
ROUTE_WORDS = (("metal1", "metal2"), ("plain", "patient"), ("1", "2", "off"))


def read_placement(text, cell, template):
    """A placement from its stored text.

    The first line gives the width in um, an optional line "route LAYERS NEGOTIATION
    PADS" says how the placement last routed, and every further line gives one unit
    from the left: its gate x, then its NMOS and its PMOS finger as device:left:right,
    or "-" where the unit has none. Lines from "#" on are comments.
    """
    folded = fold(cell, template)
    used = set()

    def take(word):
        key = tuple(word.split(":"))
        for k, f in enumerate(folded):
            if k in used or len(key) != 3 or f.device != key[0]:
                continue
            if (f.left, f.right) == key[1:]:
                used.add(k)
                return f
            if (f.right, f.left) == key[1:]:
                used.add(k)
                return replace(f, left=f.right, right=f.left)
        raise PlacementError(f"stored placement of {cell.name}: {word} is no finger of the "
                             "cell, or is placed twice")

    lines = [line.split("#")[0].split() for line in text.splitlines()]
    lines = [words for words in lines if words]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "width":
        raise PlacementError(f"stored placement of {cell.name} does not begin with its width")

    route = ()
    if len(lines) > 1 and lines[1][0] == "route":
        route = tuple(lines.pop(1)[1:])
        if len(route) != 3 or any(word not in allowed for word, allowed in zip(route, ROUTE_WORDS)):
            raise PlacementError(f"stored placement of {cell.name}: route line "
                                 f"{' '.join(route)!r} is not LAYERS NEGOTIATION PADS of "
                                 f"{' / '.join('|'.join(words) for words in ROUTE_WORDS)}")

    units, x = [], []
    for words in lines[1:]:
        if len(words) != 3:
            raise PlacementError(f"stored placement of {cell.name}: line {' '.join(words)!r} "
                                 "is not a gate x and two fingers")
        units.append(Unit(*(None if word == "-" else take(word) for word in words[1:])))
        x.append(float(words[0]))
    missing = sorted({f.device for k, f in enumerate(folded) if k not in used})
    if missing:
        raise PlacementError(f"stored placement of {cell.name} leaves out {', '.join(missing)}")

    sides = [boundary(left, right, cell, template)[1] for left, right in zip(units, units[1:])]
    placement = Placement(cell=cell.name, units=units, x=x, width=float(lines[0][1]),
                          sides=sides, route=route)
    diffusions(placement, cell, template)
    return placement


def write_placement(placement):
    """The stored text of a placement, as read_placement reads it."""
    def finger(f):
        return "-" if f is None else f"{f.device}:{f.left}:{f.right}"
    lines = [f"width {placement.width:.2f}"]
    if placement.route:
        lines.append("route " + " ".join(placement.route))
    for x, unit in zip(placement.x, placement.units):
        lines.append(f"{x:.3f} {finger(unit.nmos)} {finger(unit.pmos)}")
    return "\n".join(lines) + "\n"
