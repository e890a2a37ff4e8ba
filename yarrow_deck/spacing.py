import argparse
import heapq
import json
import sys
from itertools import count
from pathlib import Path

import gdstk
import numpy as np

from yarrow_deck import hardening
from yarrow_deck.errors import InputError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
LABEL = (8, 25)
CONDUCTORS = ("sd", "Cont", "GatPoly", "Metal1", "Via1", "Metal2")
JOINS = (("sd", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"))

# farthest tap search (tolerance in nm)
TOLERANCE = 0.05
PIECE_LIMIT = 20_000


def _load(gds_path, name: str):
    path = Path(gds_path)
    if not path.is_file():
        raise InputError(f"cannot read {path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except OSError:
        raise InputError(f"cannot read {path}: not a GDS stream") from None
    cell = next((item for item in library.cells if item.name == name), None)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")

    shapes = cell.get_polygons()
    layers = {}
    for layer, key in LAYERS.items():
        layers[layer] = gdstk.boolean([shape for shape in shapes if (shape.layer, shape.datatype) == key], [], "or")
    labels = [(label.text, label.origin) for label in cell.get_labels(layer=LABEL[0], texttype=LABEL[1])]
    return layers, labels


# geometry

def _points(polygon) -> np.ndarray:
    return polygon.points if isinstance(polygon, gdstk.Polygon) else np.asarray(polygon, dtype=float)


def _bounds(polygons) -> np.ndarray:
    boxes = np.empty((len(polygons), 4))
    for index, polygon in enumerate(polygons):
        points = _points(polygon)
        boxes[index, :2] = points.min(0)
        boxes[index, 2:] = points.max(0)
    return boxes


def _is_box(points) -> bool:
    if len(points) != 4:
        return False
    steps = np.roll(points, -1, axis=0) - points
    return bool(np.all((steps[:, 0] == 0) | (steps[:, 1] == 0)))


def _area(polygons) -> float:
    return sum(polygon.area() for polygon in polygons)


def _overlap_pairs(first, second) -> list:
    """Index pairs of polygons of first and second that overlap with positive area."""
    if not first or not second:
        return []
    bounds = _bounds(second)
    rectangles = [_is_box(_points(polygon)) for polygon in second]
    found = []
    for i, (polygon, box) in enumerate(zip(first, _bounds(first))):
        width = np.minimum(box[2], bounds[:, 2]) - np.maximum(box[0], bounds[:, 0])
        height = np.minimum(box[3], bounds[:, 3]) - np.maximum(box[1], bounds[:, 1])
        rectangle = _is_box(_points(polygon))
        for j in np.nonzero((width > 0) & (height > 0))[0]:
            if (rectangle and rectangles[j]) or _area(gdstk.boolean(polygon, second[j], "and")) > 0:
                found.append((i, int(j)))
    return found


def _edges(polygons) -> np.ndarray:
    """Every edge of the polygons as an (n, 2, 2) array of start and end points."""
    edges = []
    for polygon in polygons:
        points = _points(polygon)
        edges.append(np.stack([points, np.roll(points, -1, axis=0)], axis=1))
    return np.concatenate(edges) if edges else np.empty((0, 2, 2))


def _point_segment(points, starts, ends) -> np.ndarray:
    """Distances from k points to m segments, as a (k, m) array."""
    direction = ends - starts
    length = (direction ** 2).sum(1)
    offset = points[:, None, :] - starts[None, :, :]
    along = (offset * direction[None]).sum(2) / np.where(length > 0, length, 1.0)
    along = np.clip(along, 0.0, 1.0)
    gap = offset - along[..., None] * direction[None]
    return np.hypot(gap[..., 0], gap[..., 1])


def _segment_distance(first, second) -> float:
    """Least distance between any segment of first and any segment of second."""
    a, b = first[:, 0], first[:, 1]
    c, d = second[:, 0], second[:, 1]
    distances = np.minimum.reduce([
        _point_segment(a, c, d),
        _point_segment(b, c, d),
        _point_segment(c, a, b).T,
        _point_segment(d, a, b).T,
    ])

    # proper crossings, because touching and collinear segments are already zero above
    def side(origin, tip, point):
        return np.sign((tip[..., 0] - origin[..., 0]) * (point[..., 1] - origin[..., 1])
                       - (tip[..., 1] - origin[..., 1]) * (point[..., 0] - origin[..., 0]))

    a, b, c, d = a[:, None], b[:, None], c[None], d[None]
    crossing = (side(a, b, c) * side(a, b, d) < 0) & (side(c, d, a) * side(c, d, b) < 0)
    distances[crossing] = 0.0
    return float(distances.min())


def _holds(points, x: float, y: float) -> bool:
    """Point in polygon, with the boundary counted as inside."""
    starts = points
    ends = np.roll(points, -1, axis=0)
    if _point_segment(np.array([[x, y]]), starts, ends).min() <= 1e-9:
        return True
    y0, y1 = starts[:, 1], ends[:, 1]
    straddles = (y0 > y) != (y1 > y)
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = starts[:, 0] + (y - y0) * (ends[:, 0] - starts[:, 0]) / (y1 - y0)
    return bool(np.count_nonzero(straddles & (x < cross)) % 2)


# nets

def _find(parent: list, node: int) -> int:
    while parent[node] != node:
        parent[node] = parent[parent[node]]
        node = parent[node]
    return node


def _nets(layers: dict, labels: list):
    """Root of every sd polygon, and the roots that each label text names."""
    offset, total = {}, 0
    for layer in CONDUCTORS:
        offset[layer] = total
        total += len(layers[layer])
    parent = list(range(total))
    for first, second in JOINS:
        for i, j in _overlap_pairs(layers[first], layers[second]):
            root_i = _find(parent, offset[first] + i)
            root_j = _find(parent, offset[second] + j)
            parent[root_i] = root_j

    named = {}
    for text, (x, y) in labels:
        for index, polygon in enumerate(layers["Metal1"]):
            if _holds(polygon.points, x, y):
                named.setdefault(text, set()).add(_find(parent, offset["Metal1"] + index))
                break
    sd_roots = [_find(parent, offset["sd"] + index) for index in range(len(layers["sd"]))]
    return sd_roots, named


def _net_diffusion(net: str, cell: str, layers: dict, sd_roots: list, named: dict) -> list:
    roots = named.get(net)
    if not roots:
        raise InputError(f"cell {cell} holds no label {net} on Metal1")
    if len(roots) > 1:
        raise InputError(f"label {net} names {len(roots)} unconnected nets in cell {cell}")
    (root,) = roots
    diffusion = [polygon for polygon, owner in zip(layers["sd"], sd_roots) if owner == root]
    if not diffusion:
        raise InputError(f"net {net} in cell {cell} reaches no source/drain diffusion")
    return diffusion


def pair_distance(first, second) -> float:
    """Least edge-to-edge distance between two sets of polygons, 0 where they overlap."""
    if _area(gdstk.boolean(first, second, "and")) > 0:
        return 0.0
    return _segment_distance(_edges(first), _edges(second))


# taps

def _slices(polygons) -> list:
    """Vertex arrays of the polygons cut at their own vertex x positions, so Manhattan shapes become boxes."""
    pieces = []
    for polygon in polygons:
        cuts = np.unique(polygon.points[:, 0])[1:-1]
        for section in gdstk.slice(polygon, list(cuts), "x") if len(cuts) else [[polygon]]:
            pieces.extend(piece.points for piece in section)
    return pieces


def _split(points, axis: int) -> list:
    low, high = points[:, axis].min(), points[:, axis].max()
    middle = (low + high) / 2
    if _is_box(points):
        halves = []
        for start, end in ((low, middle), (middle, high)):
            half = points.copy()
            half[:, axis] = np.where(points[:, axis] == low, start, end)
            halves.append(half)
        return halves
    sections = gdstk.slice(gdstk.Polygon(points), middle, "xy"[axis])
    return [piece.points for section in sections for piece in section]


def farthest(area, taps) -> float:
    """Greatest over points of area of the least distance to a tap, found to within TOLERANCE below.

    The branch and bound bounds a piece by the least, over tap edges, of its greatest vertex distance to
    that edge, which is exact wherever one edge is nearest over the whole piece. Each piece is cut along
    the axis that lowers the bound more, because the ridge between two facing taps is flat and halving
    both ways would need a piece for every 0.05 nm of its length. The cuts are axis-parallel, so a flat
    ridge between two parallel slanted tap edges is not settled, and that raises an InputError.
    """
    area = gdstk.boolean(area, taps, "not")
    if not area:
        return 0.0
    sites = _edges(taps)

    # edges too far to be nearest anywhere in the area
    pieces = _slices(area)
    reach = max(_point_segment(piece, sites[:, 0], sites[:, 1]).max(0).min() for piece in pieces)
    boxes = _bounds(area)
    low, high = boxes[:, :2].min(0), boxes[:, 2:].max(0)
    site_low, site_high = sites.min(1), sites.max(1)
    gap = np.hypot(*np.maximum(np.maximum(site_low - high, low - site_high), 0).T)
    sites = sites[gap <= reach]
    starts, ends = sites[:, 0], sites[:, 1]

    best = 0.0
    order = count()
    queue = []
    cuts = 0

    def bound(points) -> float:
        nonlocal best
        distances = _point_segment(points, starts, ends)
        best = max(best, float(distances.min(1).max()))
        return float(distances.max(0).min())

    for piece in pieces:
        heapq.heappush(queue, (-bound(piece), next(order), piece))
    while queue:
        upper, _, points = heapq.heappop(queue)
        if -upper <= best + TOLERANCE:
            break
        cuts += 1
        if cuts > PIECE_LIMIT:
            raise InputError(f"farthest tap distance not settled after {PIECE_LIMIT} cuts")

        # keep the cut whose halves bound lower (worse half compared first), and never cut a sliver further
        size = points.max(0) - points.min(0)
        options = []
        for axis in (0, 1):
            if size[axis] >= TOLERANCE / 4:
                halves = [(bound(half), half) for half in _split(points, axis)]
                uppers = sorted((upper for upper, _ in halves), reverse=True)
                options.append((uppers, -size[axis], axis, halves))
        if not options:
            continue
        for upper, half in min(options)[3]:
            if upper > best + TOLERANCE:
                heapq.heappush(queue, (-upper, next(order), half))
    return best


def _diffusions(layers: dict):
    """Transistor Activ of each kind, with its taps, and the cell's taps of each kind."""
    activ, psd, nwell = layers["Activ"], layers["pSD"], layers["NWell"]
    nactiv = gdstk.boolean(activ, psd, "not")
    pactiv = gdstk.boolean(activ, psd, "and")
    gate = gdstk.boolean(layers["GatPoly"], activ, "and")

    def parted(polygons):
        gated = {i for i, _ in _overlap_pairs(polygons, gate)}
        return ([p for i, p in enumerate(polygons) if i in gated],
                [p for i, p in enumerate(polygons) if i not in gated])

    nmos, _ = parted(gdstk.boolean(nactiv, nwell, "not"))
    pmos, _ = parted(gdstk.boolean(pactiv, nwell, "and"))
    _, ntaps = parted(gdstk.boolean(nactiv, nwell, "and"))
    _, ptaps = parted(gdstk.boolean(pactiv, nwell, "not"))

    found = [("nmos", polygon, ptaps) for polygon in nmos]
    wells = {}
    for i, j in _overlap_pairs(pmos, nwell):
        wells.setdefault(i, []).append(j)
    for index, polygon in enumerate(pmos):
        # a pmos polygon lies in one merged NWell, barring wells that touch at a corner
        inside = set()
        if index in wells:
            well = max(wells[index], key=lambda j: _area(gdstk.boolean(polygon, nwell[j], "and")))
            inside = {i for i, _ in _overlap_pairs(ntaps, [nwell[well]])}
        found.append(("pmos", polygon, [tap for i, tap in enumerate(ntaps) if i in inside]))
    return found, len(ntaps) + len(ptaps)


def measure(gds_path, cell: str, pairs=()) -> dict:
    layers, labels = _load(gds_path, cell)
    layers["sd"] = gdstk.boolean(layers["Activ"], layers["GatPoly"], "not")

    measured = []
    if pairs:
        sd_roots, named = _nets(layers, labels)
        for pair in pairs:
            if len(pair) != 2 or not all(isinstance(net, str) for net in pair):
                raise InputError(f"pair {pair!r} for cell {cell} is not two net names")
            first, second = (_net_diffusion(net, cell, layers, sd_roots, named) for net in pair)
            measured.append({"nets": list(pair), "distance_nm": pair_distance(first, second)})

    diffusions, tap_count = _diffusions(layers)
    note = None
    if not diffusions:
        note = "holds no transistor"
    elif not tap_count:
        note = "holds no tap"

    # a cell that is not judged lists no rows
    taps = []
    if note is None:
        for kind, polygon, own_taps in diffusions:
            box = [round(value) for corner in polygon.bounding_box() for value in corner]
            distance = None
            if own_taps:
                try:
                    distance = round(farthest([polygon], own_taps), 3)
                except InputError as error:
                    raise InputError(f"cell {cell}, {kind} at {box}: {error}") from None
            taps.append({"kind": kind, "box": box, "farthest_nm": distance})
    taps.sort(key=lambda item: (item["box"], item["kind"]))
    return {"cell": cell, "pairs": measured, "taps": taps, "taps_note": note}


def read_pairs(path, cell: str) -> list:
    """The pairs of one cell's table in a pairs file."""
    cells = hardening.read_pairs(path)
    if cell not in cells:
        raise InputError(f"{path}: no table [{cell}]")
    return cells[cell]["pairs"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yarrow_deck.spacing")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pairs", metavar="FILE", help="pairs file (TOML), the cell's own table is measured")
    args = parser.parse_args(argv)

    try:
        pairs = read_pairs(args.pairs, args.cell) if args.pairs else []
        print(json.dumps(measure(args.gds, args.cell, pairs), indent=2))
        return 0
    except InputError as error:
        print(f"spacing: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
