import heapq
from collections import Counter, defaultdict
from dataclasses import dataclass

import klayout.db as kdb

from yarrow_deck.errors import CheckFailed, InputError
from yarrow_deck.template import Template

LAYERS = ("Metal1", "Via1", "Metal2")
METAL1, METAL2 = 1, 2
LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2"}

# fixed Metal1 narrower than this gets a column of Metal1 nodes at its centre
NARROW = 350

# path costs, in nm of horizontal Metal1
HORIZONTAL = 1
VERTICAL = 2
METAL2_COST = 3
VIA = 2000

# negotiated congestion
ROUNDS = 20
PRESENT = 1000
HISTORY = 250

# paths tried for one join before a notch is left to the final check
NOTCH_TRIES = 8

# stands in for the block router's via on a pin access crossing
RESERVED = object()


@dataclass(frozen=True)
class Routed:
    shapes: list
    stats: dict


@dataclass(frozen=True)
class Sizes:
    grid: int
    pitch: int
    wire1: int
    wire2: int
    landing1: tuple
    landing2: tuple
    via: int
    space1: int
    wide: int
    wide_space: int
    wide_run: int
    space2: int
    via_space: int
    cap2: int
    end2: int
    area2: int
    names: dict

    def space(self, layer):
        return {"Metal1": self.space1, "Metal2": self.space2, "Via1": self.via_space}[layer]


def sizes(template: Template) -> Sizes:
    try:
        nm = template.nm
        grid, pitch = template.grid, template.track_y
        via = nm("via1_size") // 2
        wire1 = nm("metal1_width") // 2
        wire2 = max(nm("metal2_width") // 2, via + nm("metal2_enclose_via1"))
        landing1 = (via + nm("metal1_enclose_via1"), via + nm("metal1_endcap_via1"))
        cap2 = via + nm("metal2_endcap_via1")
        area2 = round(template.rules.um("metal2_area") * 1e6)
        space1, wide = nm("metal1_space"), nm("metal1_wide_width")
        wide_space, wide_run = nm("metal1_wide_space"), nm("metal1_wide_run")
        space2, via_space = nm("metal2_space"), nm("via1_space")
    except KeyError as error:
        raise InputError(f"the rule table has no key {error.args[0]}, which the router needs") from None

    # a one-track Metal2 segment is extended to keep M2.d, so clearance assumes that end everywhere
    least = -(-area2 // (2 * wire2))
    end2 = max(cap2, _up(max(0, least - pitch) / 2, grid))
    names = {key: template.rules.kit_rule_names.get(key, key)
             for key in ("metal1_space", "metal1_wide_space", "metal2_space")}
    return Sizes(grid, pitch, wire1, wire2, landing1, (wire2, cap2), via, space1, wide, wide_space,
                 wide_run, space2, via_space, cap2, end2, area2, names)


def route(cell: str, template: Template, width: int, fixed: list, reserved: list,
          across: bool = False) -> Routed:
    """Join every net of more than one fixed group. With across, Metal2 also runs along the Metal1
    tracks, which a composed cell needs to pass over the vertical straps of its parts."""
    size = sizes(template)
    if width <= 0 or width % template.site:
        raise InputError(f"{cell}: width {width} nm is not a whole number of sites")
    shapes = _read(cell, fixed)
    sites, tracks = template.track_xs(width), template.track_ys()
    for point in reserved:
        if len(point) != 2 or point[0] not in sites or point[1] not in tracks:
            raise InputError(f"{cell}: reserved crossing {point} is not on a site centre and a Metal1 track")

    router = Router(cell, size, sites, tracks, shapes, sorted(set(map(tuple, reserved))), across)
    router.negotiate()
    routed, stats = router.draw()
    check_spacing(cell, size, shapes, routed)
    return Routed(routed, stats)


def _read(cell, fixed):
    shapes = []
    for shape in fixed:
        if len(shape) != 6 or shape[0] not in LAYERS:
            raise InputError(f"{cell}: fixed shape {shape!r} is not a Metal1, Via1 or Metal2 rectangle")
        layer, x0, y0, x1, y1, net = shape
        if not all(isinstance(value, int) for value in (x0, y0, x1, y1)) or x1 <= x0 or y1 <= y0:
            raise InputError(f"{cell}: fixed {layer} rectangle {shape[1:5]} is empty or not in whole nm")
        shapes.append((layer, x0, y0, x1, y1, net))
    return shapes


def _up(value, grid):
    return -(-int(round(value * 1000)) // (grid * 1000)) * grid


def _gap2(a, b):
    """Squared distance between two closed boxes, 0 where they touch or overlap."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _where(box):
    return f"({box[0] / 1000:.3f}, {box[1] / 1000:.3f})-({box[2] / 1000:.3f}, {box[3] / 1000:.3f}) um"


def _label(net):
    return "(no net)" if net is None else str(net)


def groups(shapes) -> dict:
    """Shapes of one net that touch, on one layer or through a Via1, gathered under a key."""
    parent = list(range(len(shapes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i):
            b = shapes[j]
            if a[5] is None or a[5] != b[5]:
                continue
            if a[0] == b[0]:
                joined = _gap2(a[1:5], b[1:5]) == 0
            elif "Via1" in (a[0], b[0]):
                joined = min(a[3], b[3]) > max(a[1], b[1]) and min(a[4], b[4]) > max(a[2], b[2])
            else:
                joined = False
            if joined:
                parent[root(i)] = root(j)
    found = defaultdict(list)
    for i, shape in enumerate(shapes):
        found[root(i)].append(shape)
    return {key: sorted(members, key=lambda shape: (LAYERS.index(shape[0]), shape[1:5]))
            for key, members in found.items()}


class Index:
    """Boxes bucketed on a coarse grid, for neighbour queries."""

    def __init__(self, boxes, size=1000):
        self.size = size
        self.buckets = defaultdict(list)
        for number, box in enumerate(boxes):
            for key in self._keys(box, 0):
                self.buckets[key].append(number)

    def _keys(self, box, margin):
        size = self.size
        for i in range((box[0] - margin) // size, (box[2] + margin) // size + 1):
            for j in range((box[1] - margin) // size, (box[3] + margin) // size + 1):
                yield i, j

    def near(self, box, margin):
        found = set()
        for key in self._keys(box, margin):
            found.update(self.buckets.get(key, ()))
        return sorted(found)


class Router:
    def __init__(self, cell, size, sites, tracks, shapes, reserved, across=False):
        self.cell, self.size, self.across = cell, size, across
        self.sites, self.tracks = sites, tracks

        # fixed shapes with their connected group, and the block router's vias
        self.fixed = {layer: [] for layer in LAYERS}
        self.groups = self._group(shapes)
        for x, y in reserved:
            self.fixed["Metal2"].append((_box(x, y, *size.landing2), RESERVED, None))
            self.fixed["Via1"].append((_box(x, y, size.via, size.via), RESERVED, None))
        self.index = {layer: Index([box for box, _, _ in items]) for layer, items in self.fixed.items()}

        # graph: Metal1 columns at the site centres and at every narrow shape
        columns = set(sites)
        for layer, x0, y0, x1, y1, _ in shapes:
            centre = round((x0 + x1) / 2 / size.grid) * size.grid
            holds_site = any(x0 <= x <= x1 for x in sites)
            if layer == "Metal1" and (x1 - x0 < NARROW or not holds_site) and 0 < centre < sites[-1] + sites[0]:
                columns.add(centre)
        self.columns = sorted(columns)
        self.edges = {}
        for y in tracks:
            for left, right in zip(self.columns, self.columns[1:]):
                self.edges[((METAL1, left, y), (METAL1, right, y))] = (right - left) * HORIZONTAL
        for low, high in zip(tracks, tracks[1:]):
            for x in self.columns:
                self.edges[((METAL1, x, low), (METAL1, x, high))] = (high - low) * VERTICAL
            for x in sites:
                self.edges[((METAL2, x, low), (METAL2, x, high))] = (high - low) * METAL2_COST
        if across:
            for y in tracks:
                for left, right in zip(sites, sites[1:]):
                    self.edges[((METAL2, left, y), (METAL2, right, y))] = (right - left) * METAL2_COST
        for x in sites:
            for y in tracks:
                self.edges[((METAL1, x, y), (METAL2, x, y))] = VIA
        self.adjacency = defaultdict(list)
        for edge, cost in sorted(self.edges.items()):
            self.adjacency[edge[0]].append((edge[1], edge, cost))
            self.adjacency[edge[1]].append((edge[0], edge, cost))

        # what each item comes near among fixed shapes and among other edges
        self.shapes = {edge: self._shapes(edge) for edge in self.edges}
        self.relations = {edge: self._relations(edge) for edge in self.edges}
        self.near = self._near()

        # a via may neither sit on a reserved crossing nor claim one
        self.claimed = set()
        for x, y in reserved:
            for track in (y - size.pitch, y, y + size.pitch):
                self.claimed.add(((METAL1, x, track), (METAL2, x, track)))

        self.order = self._order()
        self.usable = {net: self._usable(net) for net in self.order}
        self.terminals = {net: self._terminals(net) for net in self.order}

    # fixed groups

    def _group(self, shapes):
        found = groups(shapes)
        for key, members in found.items():
            for shape in members:
                self.fixed[shape[0]].append((shape[1:5], shape[5], key))
        return found

    def _order(self):
        """Nets of more than one group, longest span first, then by name."""
        self.net_groups = defaultdict(list)
        for key, members in self.groups.items():
            if members[0][5] is not None:
                self.net_groups[members[0][5]].append(key)
        spans = {}
        for net, keys in self.net_groups.items():
            if len(keys) > 1:
                boxes = [shape[1:5] for key in keys for shape in self.groups[key]]
                spans[net] = (max(box[2] for box in boxes) - min(box[0] for box in boxes)
                              + max(box[3] for box in boxes) - min(box[1] for box in boxes))
        return sorted(spans, key=lambda net: (-spans[net], str(net)))

    # geometry of graph items

    def _shapes(self, edge):
        size = self.size
        (layer, x0, y0), (other, x1, y1) = edge
        if layer != other:
            # a landing may turn either way where Metal2 runs along the tracks too
            landing2 = (size.cap2, size.cap2) if self.across else size.landing2
            return [("Metal1", _box(x0, y0, *size.landing1)), ("Via1", _box(x0, y0, size.via, size.via)),
                    ("Metal2", _box(x0, y0, *landing2))]
        if layer == METAL1:
            half = size.wire1
            return [("Metal1", (x0 - half, y0 - half, x1 + half, y1 + half))]
        if y0 == y1:
            return [("Metal2", (x0 - size.cap2, y0 - size.wire2, x1 + size.cap2, y1 + size.wire2))]
        return [("Metal2", (x0 - size.wire2, y0 - size.end2, x1 + size.wire2, y1 + size.end2))]

    def _space(self, layer, fixed, box):
        """Spacing that a drawn box must keep from a fixed one, M1.e beside long wide metal."""
        size = self.size
        if layer == "Metal1" and min(fixed[2] - fixed[0], fixed[3] - fixed[1]) >= size.wide:
            beside = box[0] >= fixed[2] or box[2] <= fixed[0]
            above = box[1] >= fixed[3] or box[3] <= fixed[1]
            run = 0
            if beside != above:
                run = fixed[3] - fixed[1] if beside else fixed[2] - fixed[0]
            if run > size.wide_run:
                return size.wide_space
        return size.space(layer)

    def _relations(self, edge):
        """Fixed shapes that touch the edge's shapes (True) or lie within spacing of them (False)."""
        found = []
        for layer, box in self.shapes[edge]:
            items = self.fixed[layer]
            for number in self.index[layer].near(box, self.size.wide_space + self.size.space2):
                fixed, net, group = items[number]
                gap = _gap2(box, fixed)
                if gap == 0:
                    found.append((net, group, True))
                elif gap < self._space(layer, fixed, box) ** 2:
                    found.append((net, group, False))
        return found

    def _near(self):
        """Edges whose shapes lie within spacing of each other, and the crossings a via claims."""
        near = defaultdict(set)
        for layer in LAYERS:
            items = [(box, edge) for edge in self.edges for shape_layer, box in self.shapes[edge]
                     if shape_layer == layer]
            index = Index([box for box, _ in items], 500)
            space = self.size.space(layer)
            for position, (box, edge) in enumerate(items):
                for number in index.near(box, space):
                    other_box, other = items[number]
                    if number > position and other != edge and _gap2(box, other_box) < space * space:
                        near[edge].add(other)
                        near[other].add(edge)

        # a via claims the crossings on the next tracks above and below from the vias and Metal2 of
        # other nets, because two landings there break Mn.b. Metal1 is left to the spacing test, so
        # another net's wire may still pass on the next track.
        for edge in self.edges:
            (layer, x, y), (other_layer, _, _) = edge
            if layer == other_layer:
                continue
            for track in (y - self.size.pitch, y + self.size.pitch):
                for _, other, _ in self.adjacency.get((METAL2, x, track), ()):
                    near[edge].add(other)
                    near[other].add(edge)
        return {edge: tuple(sorted(near[edge])) for edge in self.edges}

    # per-net view of the graph

    def _clear(self, relations, net):
        touched = {group for other, group, touching in relations if touching and other == net}
        return all(other == net and (touching or group in touched) for other, group, touching in relations)

    def _usable(self, net):
        return {edge for edge in self.edges
                if edge not in self.claimed and self._clear(self.relations[edge], net)}

    def _terminals(self, net):
        """Usable crossings on each fixed group of the net, with the group's first shape."""
        usable_nodes = {node for edge in self.usable[net] for node in edge}
        terminals = []
        for key in sorted(self.net_groups[net], key=lambda key: self.groups[key][0][:5]):
            held = set()
            for layer, x0, y0, x1, y1, _ in self.groups[key]:
                number = {"Metal1": METAL1, "Metal2": METAL2}.get(layer)
                for x in (self.columns if number == METAL1 else self.sites if number else ()):
                    for y in self.tracks:
                        if x0 <= x <= x1 and y0 <= y <= y1:
                            held.add((number, x, y))
            first = self.groups[key][0]
            if not held:
                raise InputError(f"{self.cell}: net {net} has a {first[0]} shape at {_where(first[1:5])} "
                                 "that holds no crossing of the routing graph")
            terminals.append((sorted(held & usable_nodes), first))
        return terminals

    # negotiated congestion

    def negotiate(self):
        self.history = Counter()
        self.crowd = defaultdict(Counter)
        self.routes = {}
        shared = []
        for number in range(ROUNDS):
            present = PRESENT << number
            for net in self.order:
                if net in self.routes:
                    self._commit(net, -1)
                self.routes[net] = self._grow(net, present)
                self._commit(net, 1)
            shared = self._shared()
            if not shared:
                return
            for edge in {edge for edge, _, _ in shared}:
                self.history[edge] += HISTORY
        edge, first, second = shared[0]
        (layer, x0, y0), (other, x1, y1) = edge
        start = f"({x0 / 1000:.3f}, {y0 / 1000:.3f})"
        where = (f"the Via1 at {start}" if layer != other else
                 f"the {LAYER_NAMES[layer]} edge {start}-({x1 / 1000:.3f}, {y1 / 1000:.3f})")
        raise CheckFailed(f"{self.cell}: nets {first} and {second} still conflict at {where} um "
                          f"after {ROUNDS} rounds")

    def _commit(self, net, sign):
        for edge in self.routes[net]:
            for other in (edge, *self.near[edge]):
                self.crowd[other][net] += sign
                if not self.crowd[other][net]:
                    del self.crowd[other][net]

    def _shared(self):
        found = set()
        for net in self.order:
            for edge in self.routes[net]:
                for other in self.crowd.get(edge, ()):
                    if other != net:
                        found.add((edge, *sorted((str(net), str(other)))))
        return sorted(found)

    def _grow(self, net, present):
        """Join the net's groups into one tree, nearest group first."""
        terminals = self.terminals[net]
        for free, first in terminals:
            if not free:
                raise CheckFailed(f"{self.cell}: net {net} has no route to its {first[0]} shape at "
                                  f"{_where(first[1:5])}, every crossing on it is blocked")
        tree = set(terminals[0][0])
        left = list(range(1, len(terminals)))
        edges = set()
        while left:
            targets = {node: number for number in left for node in terminals[number][0]}

            # a path that leaves a notch against the net's own metal is tried again without the
            # edge nearest the notch, because the clearance test cannot see the path being built
            found, banned = None, set()
            for _ in range(NOTCH_TRIES):
                attempt = self._shortest(tree, targets, self.usable[net], banned, present)
                if attempt is None:
                    break
                found = attempt
                notch = self._notch(net, edges, found[1])
                if notch is None:
                    break
                banned.add(min(found[1], key=lambda edge: (
                    min(_gap2(box, notch) for _, box in self.shapes[edge]), edge)))
            if found is None:
                first = terminals[left[0]][1]
                raise CheckFailed(f"{self.cell}: net {net} has no route to its {first[0]} shape at "
                                  f"{_where(first[1:5])}")
            end, path = found
            edges.update(path)
            tree.update(node for edge in path for node in edge)
            tree.update(terminals[targets[end]][0])
            left.remove(targets[end])
        return edges

    def _shortest(self, sources, targets, usable, banned, present):
        distance = {node: 0 for node in sources}
        previous = {}
        heap = [(0, node) for node in sorted(sources)]
        done = set()
        while heap:
            cost, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            if node in targets:
                end, path = node, []
                while node in previous:
                    node, edge = previous[node]
                    path.append(edge)
                return end, path
            for other, edge, base in self.adjacency[node]:
                if other in done or edge not in usable or edge in banned:
                    continue
                step = cost + base + self.history[edge] + present * len(self.crowd.get(edge, ()))
                if step < distance.get(other, step + 1):
                    distance[other] = step
                    previous[other] = (node, edge)
                    heapq.heappush(heap, (step, other))
        return None

    def _notch(self, net, edges, path):
        """Box of the first Metal1 space short that the path makes against the net's own metal."""
        own = [shape[1:5] for group in self.net_groups[net] for shape in self.groups[group]
               if shape[0] == "Metal1"]
        drawn = [box for layer, box in self._draw(net, edges | set(path)) if layer == "Metal1"]
        new = [box for layer, box in self._draw(net, set(path)) if layer == "Metal1"]
        region = kdb.Region()
        for box in own + drawn:
            region.insert(kdb.Box(*box))
        faults = []
        for pair in region.space_check(self.size.space1, False, kdb.Metrics.Euclidian):
            box = pair.bbox()
            middles = [_middle(edge) for edge in (pair.first, pair.second)]
            if any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for x, y in middles for b in new):
                faults.append((box.left, box.bottom, box.right, box.top))
        return min(faults) if faults else None

    # drawing

    def _draw(self, net, edges):
        """Merged wires, landings, vias and Metal2 segments of a set of edges."""
        size = self.size
        own = [box for box, other, _ in self.fixed["Metal2"] if other == net]
        runs = defaultdict(list)
        vias = set()
        for (layer, x0, y0), (other, x1, y1) in edges:
            if layer != other:
                vias.add((x0, y0))
            elif y0 == y1:
                runs[(layer, "h", y0)].append((x0, x1))
            else:
                runs[(layer, "v", x0)].append((y0, y1))
        along = {(x, y0) for (layer, x0, y0), (other, x1, y1) in edges if layer == other == METAL2 and y0 == y1
                 for x in (x0, x1)}
        for x, y in vias:
            if (x, y) in along:
                runs[(METAL2, "h", y)].append((x, x))
            if (x, y) not in along or any(key == (METAL2, "v", x) and any(low <= y <= high for low, high in spans)
                                         for key, spans in runs.items()):
                runs[(METAL2, "v", x)].append((y, y))

        drawn = []
        for (layer, direction, at), spans in sorted(runs.items()):
            for low, high in _merge(spans):
                if layer == METAL1:
                    half = size.wire1
                    box = ((low - half, at - half, high + half, at + half) if direction == "h"
                           else (at - half, low - half, at + half, high + half))
                    drawn.append(("Metal1", box))
                    continue

                # metal2 is extended equally at both ends until it keeps its area, unless it
                # lands on the net's own Metal2
                end = size.cap2
                length = high - low + 2 * end
                box = _run(direction, at, low - end, high + end, size.wire2)
                if length * 2 * size.wire2 < size.area2 and not any(_gap2(box, other) == 0 for other in own):
                    end += _up((-(-size.area2 // (2 * size.wire2)) - length) / 2, size.grid)
                drawn.append(("Metal2", _run(direction, at, low - end, high + end, size.wire2)))
        for x, y in sorted(vias):
            drawn.append(("Metal1", _box(x, y, *size.landing1)))
            drawn.append(("Via1", _box(x, y, size.via, size.via)))
        return sorted(drawn, key=lambda shape: (LAYERS.index(shape[0]), shape[1]))

    def draw(self):
        shapes, stats = [], {}
        for net in self.order:
            edges = self.routes[net]
            shapes += [(layer, *box, net) for layer, box in self._draw(net, edges)]
            length = {METAL1: 0, METAL2: 0}
            for (layer, x0, y0), (other, x1, y1) in edges:
                if layer == other:
                    length[layer] += x1 - x0 + y1 - y0
            vias = sum(1 for edge in edges if edge[0][0] != edge[1][0])
            stats[net] = {"Metal1": length[METAL1], "Metal2": length[METAL2], "Via1": vias}
        return shapes, stats


def _run(direction, at, low, high, half):
    return (low, at - half, high, at + half) if direction == "h" else (at - half, low, at + half, high)


def _merge(spans):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def check_spacing(cell: str, size: Sizes, fixed: list, routed: list) -> None:
    """Metal1 and Metal2 spacing over fixed and routed shapes, between nets and within one net."""
    faults = []
    for layer in ("Metal1", "Metal2"):
        boxes = [(shape[1:5], shape[5]) for shape in fixed + routed if shape[0] == layer]
        new = [shape[1:5] for shape in routed if shape[0] == layer]
        index = Index([box for box, _ in boxes])

        # shapes of two nets that touch
        for number, (box, net) in enumerate(boxes):
            for other in index.near(box, 0):
                if other < number and boxes[other][1] != net and _gap2(box, boxes[other][0]) == 0:
                    names = sorted((_label(net), _label(boxes[other][1])))
                    drawn = any(_gap2(box, shape) == 0 or _gap2(boxes[other][0], shape) == 0 for shape in new)
                    faults.append((layer, names, box[0], box[1], None, drawn))

        region = kdb.Region()
        for box, _ in boxes:
            region.insert(kdb.Box(*box))
        key = "metal2_space" if layer == "Metal2" else "metal1_space"
        space = size.space(layer)
        checks = [(size.names[key], space, region.space_check(space, False, kdb.Metrics.Euclidian))]
        if layer == "Metal1":
            wide = region.sized(-(size.wide // 2)).sized(size.wide // 2)
            checks.append((size.names["metal1_wide_space"], size.wide_space,
                           region.separation_check(wide, size.wide_space, False, kdb.Metrics.Euclidian,
                                                   min_projection=size.wide_run + 1)))
        for rule, space, pairs in checks:
            for pair in pairs:
                names = sorted(set(_owners(boxes, pair.first) + _owners(boxes, pair.second)))
                point = pair.first.p1
                middles = [_middle(edge) for edge in (pair.first, pair.second)]
                drawn = any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for x, y in middles for b in new)
                faults.append((layer, names, point.x, point.y, f"{rule} {space / 1000:.2f} um", drawn))
    if faults:
        layer, names, x, y, rule, drawn = sorted(faults, key=lambda fault: fault[:4])[0]
        who = f"in net {names[0]}" if len(names) == 1 else "between nets " + " and ".join(names)
        what = "shapes touch" if rule is None else "spacing short"
        under = "" if rule is None else f", under {rule}"
        source = "" if drawn else " in the fixed shapes"
        more = f" ({len(faults) - 1} more)" if len(faults) > 1 else ""
        raise CheckFailed(f"{cell}: {layer} {what} {who} at ({x / 1000:.3f}, {y / 1000:.3f}) um"
                          f"{source}{under}{more}")


def _middle(edge):
    return (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2


def _owners(boxes, edge):
    x, y = _middle(edge)
    return sorted({_label(net) for box, net in boxes if box[0] <= x <= box[2] and box[1] <= y <= box[3]})
