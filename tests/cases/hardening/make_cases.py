import math
import sys
from dataclasses import dataclass, field

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# every length in nm
NMOS_WIDTH = 800
PMOS_WIDTH = 1000
NMOS_LENGTH = 450
PMOS_LENGTH = 400
END_CAP = 200
SOURCE_DRAIN = 600
CONTACT = 160
VIA = 190
PAD = 300
TAP_WIDTH = 600
RING_WIDTH = 600
PSD_MARGIN = 150
NWELL_MARGIN = 500
OXIDE_MARGIN = 300
HOLE_MARGIN = (1000, 1000)
RING_HOLE_MARGIN = (700, 1000)
PAIR = [["a", "b"]]

# shared strips of four gates: 600 + 3 * 665 + 600 + 4 * 450 = 4995, and so on
STRIP_4995 = [600, 665, 665, 665, 600]
STRIP_5005 = [600, 665, 670, 670, 600]
PMOS_STRIP_4995 = [600, 735, 730, 730, 600]
PMOS_STRIP_5005 = [600, 735, 735, 735, 600]


# boxes are (x0, y0, x1, y1)

def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def gap(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


def peak(low, high, start, end):
    """Greatest of min(t - low, high - t) for t in [start, end]."""
    t = min(max((low + high) / 2, start), end)
    return min(t - low, high - t)


def far_in_hole(activ, hole):
    # inside a closed hole the nearest tap point lies on one of its four sides
    return min(peak(hole[0], hole[2], activ[0], activ[2]), peak(hole[1], hole[3], activ[1], activ[3]))


def far_from(activ, tap):
    # distance to one box is convex, so a corner of the Activ is farthest
    corners = [(activ[0], activ[1], activ[0], activ[1]), (activ[2], activ[1], activ[2], activ[1]),
               (activ[0], activ[3], activ[0], activ[3]), (activ[2], activ[3], activ[2], activ[3])]
    return max(gap(corner, tap) for corner in corners)


@dataclass
class Sketch:
    name: str
    kind: str = "plain"
    pairs: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    pair_figures: list = field(default_factory=list)
    tap_figures: list = field(default_factory=list)

    def group(self):
        self.groups.append([])

    def rect(self, layer, box):
        assert box[0] < box[2] and box[1] < box[3], f"{self.name}: empty box {box}"
        assert all(isinstance(value, int) for value in box), f"{self.name}: box {box} off the nm grid"
        self.groups[-1].append(("rect", layer, box))

    def label(self, net, point):
        self.groups[-1].append(("label", net, point))

    def expect_pair(self, distance):
        self.pair_figures.append(distance)

    def expect_tap(self, activ, distance):
        self.tap_figures.append((activ, distance))


@dataclass
class Strip:
    activ: tuple
    extent: tuple
    pieces: list
    pads: list


def contact(sketch, point):
    x, y = point
    sketch.rect(CONT, (x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    pad = (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    sketch.rect(METAL1, pad)
    return pad


def via(sketch, point):
    x, y = point
    sketch.rect(VIA1, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def strip(sketch, x, y, kind, lengths, labels=None):
    """A diffusion strip of len(lengths) - 1 gates, with a contact on every source and drain."""
    sketch.group()
    width = NMOS_WIDTH if kind == "nmos" else PMOS_WIDTH
    length = NMOS_LENGTH if kind == "nmos" else PMOS_LENGTH
    end = x + sum(lengths) + length * (len(lengths) - 1)
    activ = (x, y, end, y + width)
    sketch.rect(ACTIV, activ)

    pieces, pads = [], []
    cursor = x
    for index, piece in enumerate(lengths):
        pieces.append((cursor, y, cursor + piece, y + width))
        cursor += piece
        if index < len(lengths) - 1:
            sketch.rect(GATPOLY, (cursor, y - END_CAP, cursor + length, y + width + END_CAP))
            cursor += length
    for index, piece in enumerate(pieces):
        pads.append(contact(sketch, centre(piece)))
        if labels and index in labels:
            sketch.label(labels[index], centre(piece))

    extent = (x, y - END_CAP, end, y + width + END_CAP)
    sketch.rect(THICK_OXIDE, grow(extent, OXIDE_MARGIN))
    if kind == "pmos":
        sketch.rect(PSD, grow(activ, PSD_MARGIN))
    return Strip(activ, extent, pieces, pads)


def tap(sketch, box, kind):
    sketch.group()
    sketch.rect(ACTIV, box)
    if kind == "ptap":
        sketch.rect(PSD, grow(box, PSD_MARGIN))
    contact(sketch, centre(box))
    return box


def frame(sketch, layer, outer, inner, cut=None):
    """Four bars between outer and inner; cut = (x0, x1) splits the top bar."""
    top = [(outer[0], inner[3], outer[2], outer[3])]
    if cut:
        top = [(outer[0], inner[3], cut[0], outer[3]), (cut[1], inner[3], outer[2], outer[3])]
    for bar in [(outer[0], outer[1], outer[2], inner[1]), *top,
                (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])]:
        sketch.rect(layer, bar)


def ring(sketch, hole, kind, cut=None):
    sketch.group()
    outer = grow(hole, RING_WIDTH)
    frame(sketch, ACTIV, outer, hole, cut)
    if kind == "ptap":
        frame(sketch, PSD, grow(outer, PSD_MARGIN), grow(hole, -PSD_MARGIN))

    # contacts on the bottom and side bars only, so no metal crosses a cut in the top bar
    half = RING_WIDTH // 2
    contact(sketch, ((hole[0] + hole[2]) // 2, hole[1] - half))
    contact(sketch, (hole[0] - half, (hole[1] + hole[3]) // 2))
    contact(sketch, (hole[2] + half, (hole[1] + hole[3]) // 2))
    return outer


def guard(sketch, strips, kind="ptap", margin=HOLE_MARGIN, cut=None, poly=()):
    """A ring around the strips and any other poly, and each strip's farthest tap distance to it."""
    hole = grow(bounds([item.extent for item in strips] + list(poly)), *margin)
    outer = ring(sketch, hole, kind, cut)
    for item in strips:
        sketch.expect_tap(item.activ, far_in_hole(item.activ, hole))
    return hole, outer


def mirrored(sketch, name):
    """The sketch mirrored in x and drawn in reverse order."""
    def flip(item):
        if item[0] == "rect":
            box = item[2]
            return ("rect", item[1], (-box[2], box[1], -box[0], box[3]))
        return ("label", item[1], (-item[2][0], item[2][1]))

    copy = Sketch(name, sketch.kind, sketch.pairs, pair_figures=list(sketch.pair_figures))
    copy.groups = [[flip(item) for item in reversed(group)] for group in reversed(sketch.groups)]
    copy.tap_figures = [((-box[2], box[1], -box[0], box[3]), distance) for box, distance in sketch.tap_figures]
    return copy


# pairs

def pair_straight(name, spacing):
    sketch = Sketch(name, "interleaved", PAIR)
    first = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    second = strip(sketch, first.activ[2] + spacing, 0, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})
    # drains face each other across the gap, 4995 or 5005
    sketch.expect_pair(gap(first.pieces[1], second.pieces[0]))
    # hole y -1200..2000 around y 0..800: 1600 to the hole's top and bottom
    guard(sketch, [first, second])
    return [sketch]


def pair_diagonal(name, dx, dy):
    sketch = Sketch(name, "interleaved", PAIR)
    first = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    second = strip(sketch, first.activ[2] + dx, first.activ[3] + dy, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})
    # corner to corner: hypot(2997, 3996) = 4995, hypot(3003, 4004) = 5005, hypot(3103, 3920) = 4999.5009
    sketch.expect_pair(gap(first.pieces[1], second.pieces[0]))
    # each strip's outer long edge lies 1200 + 800 = 2000 from the hole
    guard(sketch, [first, second])
    return [sketch]


def pair_poly_jumper(name):
    sketch = Sketch(name, "interleaved", PAIR)
    labelled = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    near = strip(sketch, 5350, 0, "nmos", [SOURCE_DRAIN] * 2)
    other = strip(sketch, near.activ[2] + 1000, 0, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})

    # drain to metal, poly, metal of the labelled drain
    sketch.group()
    far_x, near_x = centre(labelled.pieces[1])[0], centre(near.pieces[1])[0]
    jumper = (far_x - 200, -1300, near_x + 200, -900)
    sketch.rect(GATPOLY, jumper)
    for x, drain in ((far_x, labelled.pieces[1]), (near_x, near.pieces[1])):
        contact(sketch, (x, -1100))
        sketch.rect(METAL1, (x - PAD // 2, -1100 - PAD // 2, x + PAD // 2, centre(drain)[1] + PAD // 2))

    # near drain 1000 from b, labelled drain 8000 - 1650 = 6350 from b
    assert gap(labelled.pieces[1], other.pieces[0]) > 5000
    sketch.expect_pair(min(gap(piece, other.pieces[0]) for piece in (labelled.pieces[1], near.pieces[1])))
    # hole y -2300..2000: the bottom edges of the strips lie 2000 from its top
    guard(sketch, [labelled, near, other], poly=[jumper])
    return [sketch]


def pair_via_join(name):
    sketch = Sketch(name, "interleaved", PAIR)
    labelled = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    near = strip(sketch, 5350, 0, "nmos", [SOURCE_DRAIN] * 2)
    other = strip(sketch, near.activ[2] + 1500, 0, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})

    # two Metal1 pads joined only by Metal2
    sketch.group()
    far_point, near_point = centre(labelled.pieces[1]), centre(near.pieces[1])
    via(sketch, far_point)
    via(sketch, near_point)
    sketch.rect(METAL2, (far_point[0] - PAD // 2, far_point[1] - PAD // 2,
                         near_point[0] + PAD // 2, near_point[1] + PAD // 2))

    # near drain 1500 from b, labelled drain 8500 - 1650 = 6850 from b
    assert gap(labelled.pieces[1], other.pieces[0]) > 5000
    sketch.expect_pair(min(gap(piece, other.pieces[0]) for piece in (labelled.pieces[1], near.pieces[1])))
    guard(sketch, [labelled, near, other])
    return [sketch]


def pair_both_orders(name):
    sketch = Sketch(name, "interleaved", [["a", "b"], ["b", "a"]])
    first = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    # b's far drain is drawn before its near one
    far = strip(sketch, first.activ[2] + 7000, 0, "nmos", [SOURCE_DRAIN] * 2)
    near = strip(sketch, first.activ[2] + 4000, 0, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})

    # b's drains strapped above the gates
    sketch.group()
    left, right = near.pads[0], far.pads[0]
    sketch.rect(METAL1, (left[0], left[1], left[2], 1650))
    sketch.rect(METAL1, (right[0], right[1], right[2], 1650))
    sketch.rect(METAL1, (left[0], 1350, right[2], 1650))

    # 4000 and 7000, the least twice
    distance = min(gap(first.pieces[1], piece) for piece in (near.pieces[0], far.pieces[0]))
    sketch.expect_pair(distance)
    sketch.expect_pair(distance)
    guard(sketch, [first, far, near])
    return [sketch]


def pair_least(name_first, name_last):
    sketch = Sketch(name_first, "interleaved", PAIR)
    near = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    other_x = near.activ[2] + 4900
    far = strip(sketch, other_x, -6000 - NMOS_WIDTH, "nmos", [SOURCE_DRAIN] * 2)
    other = strip(sketch, other_x, 0, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})

    # a's drains strapped below the row
    sketch.group()
    top, bottom = near.pads[1], far.pads[0]
    sketch.rect(METAL1, (top[0], bottom[1], top[2], top[3]))
    sketch.rect(METAL1, (top[0], bottom[1], bottom[2], bottom[3]))

    # 4900 along x, 6000 along y
    sketch.expect_pair(min(gap(piece, other.pieces[0]) for piece in (near.pieces[1], far.pieces[0])))
    # hole -1000..9200 by -8000..2000: every strip has a long edge 2000 from it
    guard(sketch, [near, far, other])
    return [sketch, mirrored(sketch, name_last)]


def pair_plain(name):
    sketch = Sketch(name, "plain", PAIR)
    first = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    second = strip(sketch, first.activ[2] + 1000, 0, "nmos", [SOURCE_DRAIN] * 2, {0: "b"})
    sketch.expect_pair(gap(first.pieces[1], second.pieces[0]))

    # strip tap below both: top corners 800 + 1400 = 2200 from it
    below = tap(sketch, (0, -2000, second.activ[2], -2000 + TAP_WIDTH), "ptap")
    for item in (first, second):
        sketch.expect_tap(item.activ, far_from(item.activ, below))
    return [sketch]


# rings

def nmos_in_ring(name, cut=None):
    sketch = Sketch(name, "ring")
    device = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2)
    # a cut left of the Activ leaves every Activ point its top point straight above, so 1525 holds
    hole, outer = guard(sketch, [device], margin=RING_HOLE_MARGIN, cut=cut)
    return sketch, hole, outer


def ring_closed(name):
    sketch = Sketch(name, "ring", PAIR)
    nmos = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2, {1: "a"})
    _, nmos_outer = guard(sketch, [nmos], margin=RING_HOLE_MARGIN)

    # pmos ring in its own NWell, 750 clear of the ptap ring
    pmos_x = nmos_outer[2] + PSD_MARGIN + 600 + NWELL_MARGIN + RING_WIDTH + RING_HOLE_MARGIN[0]
    pmos = strip(sketch, pmos_x, 0, "pmos", [SOURCE_DRAIN] * 2, {0: "b"})
    _, pmos_outer = guard(sketch, [pmos], "ntap", margin=RING_HOLE_MARGIN)
    sketch.rect(NWELL, grow(pmos_outer, NWELL_MARGIN))

    # 5500 - 1650, reported only
    sketch.expect_pair(gap(nmos.pieces[1], pmos.pieces[0]))
    return [sketch]


def ring_cut_step(name):
    sketch, _, _ = nmos_in_ring(name, cut=(-400, -395))
    return [sketch]


def ring_cut_bridged(name):
    cut = (-600, -100)
    sketch, hole, outer = nmos_in_ring(name, cut=cut)

    # Metal1 across the cut, a contact on each side
    sketch.group()
    y = (hole[3] + outer[3]) // 2
    left = contact(sketch, (cut[0] - 250, y))
    right = contact(sketch, (cut[1] + 250, y))
    sketch.rect(METAL1, (left[0], left[1], right[2], right[3]))
    return [sketch]


def ring_wrong_type(name):
    sketch = Sketch(name, "ring")
    device = strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2)

    # ntap ring on an NWell frame that leaves the nmos in substrate
    hole = grow(device.extent, *HOLE_MARGIN)
    outer = ring(sketch, hole, "ntap")
    frame(sketch, NWELL, grow(outer, NWELL_MARGIN), grow(hole, -NWELL_MARGIN))

    # ptap outside the well, level with the nmos: 1650 + 3000
    substrate = tap(sketch, (-3000 - TAP_WIDTH, 0, -3000, NMOS_WIDTH), "ptap")
    sketch.expect_tap(device.activ, far_from(device.activ, substrate))
    return [sketch]


def ring_outside(name):
    sketch, hole, outer = nmos_in_ring(name)
    outside = strip(sketch, outer[2] + 1500, 0, "nmos", [SOURCE_DRAIN] * 2)
    # the right bar is nearest: 4450 + 1650 - 2950
    right_bar = (hole[2], outer[1], outer[2], outer[3])
    sketch.expect_tap(outside.activ, far_from(outside.activ, right_bar))
    return [sketch]


# taps

def tap_single(name, distance):
    sketch = Sketch(name)
    substrate = tap(sketch, (0, 0, TAP_WIDTH, NMOS_WIDTH), "ptap")
    end = substrate[2] + distance
    device = strip(sketch, end - 2 * SOURCE_DRAIN - NMOS_LENGTH, 0, "nmos", [SOURCE_DRAIN] * 2)
    # same y span, so the far end is distance along x
    sketch.expect_tap(device.activ, far_from(device.activ, substrate))
    return [sketch]


def tap_strip(name, kind, lengths):
    sketch = Sketch(name)
    width = NMOS_WIDTH if kind == "nmos" else PMOS_WIDTH
    own = tap(sketch, (0, 0, TAP_WIDTH, width), "ptap" if kind == "nmos" else "ntap")
    # near end 5000 from the tap, far end 5000 + strip length
    device = strip(sketch, own[2] + 5000, 0, kind, lengths)
    if kind == "pmos":
        sketch.group()
        sketch.rect(NWELL, grow(bounds([own, device.extent]), NWELL_MARGIN))
    sketch.expect_tap(device.activ, far_from(device.activ, own))
    return [sketch]


def tap_pmos_ptap_only(name):
    sketch = Sketch(name)
    device = strip(sketch, 2000, 0, "pmos", [SOURCE_DRAIN] * 2)
    sketch.rect(NWELL, grow(device.extent, NWELL_MARGIN))
    tap(sketch, (-1000, 0, -1000 + TAP_WIDTH, PMOS_WIDTH), "ptap")
    sketch.expect_tap(device.activ, None)
    return [sketch]


def tap_pmos_other_well(name):
    sketch = Sketch(name)
    device = strip(sketch, 0, 0, "pmos", [SOURCE_DRAIN] * 2)
    well = grow(device.extent, NWELL_MARGIN)
    sketch.rect(NWELL, well)

    # ntap 2000 from the pmos, in a well of its own 1000 away
    own = tap(sketch, (device.activ[2] + 2000, 0, device.activ[2] + 2000 + TAP_WIDTH, PMOS_WIDTH), "ntap")
    sketch.rect(NWELL, grow(own, NWELL_MARGIN))
    assert own[0] - NWELL_MARGIN - well[2] == 1000
    sketch.expect_tap(device.activ, None)
    return [sketch]


def tap_between(name_first, name_last):
    sketch = Sketch(name_first)
    near = tap(sketch, (0, 0, TAP_WIDTH, NMOS_WIDTH), "ptap")
    device = strip(sketch, near[2] + 3000, 0, "nmos", STRIP_4995)
    far = tap(sketch, (device.activ[2] + 6005, 0, device.activ[2] + 6005 + TAP_WIDTH, NMOS_WIDTH), "ptap")
    # taps at 600 and 14600: the midpoint x = 7600 lies on the strip (3600..8595), 7000 from both
    sketch.expect_tap(device.activ, peak(near[2], far[0], device.activ[0], device.activ[2]))
    return [sketch, mirrored(sketch, name_last)]


def tap_two(name_first, name_last):
    sketch = Sketch(name_first)
    # left strip's far end 6000 from the tap, right strip's 10005
    near = strip(sketch, -6000, 0, "nmos", [SOURCE_DRAIN] * 2)
    substrate = tap(sketch, (0, 0, TAP_WIDTH, NMOS_WIDTH), "ptap")
    far = strip(sketch, TAP_WIDTH + 10005 - 2 * SOURCE_DRAIN - NMOS_LENGTH, 0, "nmos", [SOURCE_DRAIN] * 2)
    for item in (near, far):
        sketch.expect_tap(item.activ, far_from(item.activ, substrate))
    return [sketch, mirrored(sketch, name_last)]


def tap_none(name):
    sketch = Sketch(name)
    strip(sketch, 0, 0, "nmos", [SOURCE_DRAIN] * 2)
    device = strip(sketch, 4000, 0, "pmos", [SOURCE_DRAIN] * 2)
    sketch.rect(NWELL, grow(device.extent, NWELL_MARGIN))
    return [sketch]


def tap_no_transistor(name):
    sketch = Sketch(name)
    tap(sketch, (0, 0, TAP_WIDTH, NMOS_WIDTH), "ptap")
    own = tap(sketch, (3000, 0, 3000 + TAP_WIDTH, PMOS_WIDTH), "ntap")
    sketch.rect(NWELL, grow(own, NWELL_MARGIN))
    return [sketch]


def sketches():
    found = [
        *pair_straight("pair_straight_4995", 4995),
        *pair_straight("pair_straight_5005", 5005),
        *pair_diagonal("pair_diagonal_4995", 2997, 3996),
        *pair_diagonal("pair_diagonal_5005", 3003, 4004),
        *pair_diagonal("pair_diagonal_off_grid", 3103, 3920),
        *pair_poly_jumper("pair_poly_jumper"),
        *pair_via_join("pair_via_join"),
        *pair_both_orders("pair_both_orders"),
        *pair_least("pair_least_near_first", "pair_least_near_last"),
        *pair_plain("pair_plain"),
        *ring_closed("ring_closed"),
        *ring_cut_step("ring_cut_step"),
        *ring_cut_bridged("ring_cut_bridged"),
        *ring_wrong_type("ring_wrong_type"),
        *ring_outside("ring_outside"),
        *tap_single("tap_single_9995", 9995),
        *tap_single("tap_single_10005", 10005),
        *tap_strip("tap_strip_9995", "nmos", STRIP_4995),
        *tap_strip("tap_strip_10005", "nmos", STRIP_5005),
        *tap_strip("tap_pmos_9995", "pmos", PMOS_STRIP_4995),
        *tap_strip("tap_pmos_10005", "pmos", PMOS_STRIP_5005),
        *tap_pmos_ptap_only("tap_pmos_ptap_only"),
        *tap_pmos_other_well("tap_pmos_other_well"),
        *tap_between("tap_between_near_first", "tap_between_near_last"),
        *tap_two("tap_two_near_first", "tap_two_near_last"),
        *tap_none("tap_none"),
        *tap_no_transistor("tap_no_transistor"),
    ]
    names = [sketch.name for sketch in found]
    assert len(names) == len(set(names)), "duplicate cell name"
    return found


def um(distance):
    if distance is None:
        return None
    if abs(distance - round(distance)) < 1e-9:
        return round(distance) / 1000
    return round(distance / 1000, 7)


def expected():
    """Figures of every cell in um: pair distances in pairs-file order, tap distances by lower-left corner."""
    figures = {}
    for sketch in sketches():
        taps = sorted(sketch.tap_figures, key=lambda item: (item[0][0], item[0][1]))
        figures[sketch.name] = {
            "class": sketch.kind,
            "pairs": sketch.pairs,
            "pair_distance_um": [um(distance) for distance in sketch.pair_figures],
            "farthest_tap_um": [um(distance) for _, distance in taps],
        }
    return figures


def write(path):
    library = gdstk.Library("hardening_cases", unit=1e-6, precision=1e-9)
    for sketch in sketches():
        cell = library.new_cell(sketch.name)
        for group in sketch.groups:
            for item in group:
                if item[0] == "rect":
                    _, (layer, datatype), box = item
                    cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                             layer=layer, datatype=datatype))
                else:
                    _, text, (x, y) = item
                    cell.add(gdstk.Label(text, (x / 1000, y / 1000),
                                         layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    library.write_gds(str(path))
    return expected()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUT.gds")
    write(sys.argv[1])
