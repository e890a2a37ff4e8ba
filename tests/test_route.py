import copy
import dataclasses
from pathlib import Path

import pytest

from yarrow_deck import route, rules, template
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parents[1]
SPACE = {"Metal1": 180, "Metal2": 210}


@pytest.fixture(scope="module")
def plan():
    return template.derive(rules.load(ROOT / "rules/sg13g2_hv.toml"))


def rails(width):
    return [("Metal1", 0, -220, width, 220, "VSS"), ("Metal1", 0, 6500, width, 6940, "VDD")]


def pad(x, y, net):
    return ("Metal1", x - 150, y - 150, x + 150, y + 150, net)


def strap(x, y0, y1, net):
    return ("Metal1", x - 80, y0, x + 80, y1, net)


def bar(x0, y0, x1, y1, net):
    return ("Metal1", x0, y0, x1, y1, net)


def track(k):
    return 420 * k


def gap2(a, b):
    dx = max(0, b[1] - a[3], a[1] - b[3])
    dy = max(0, b[2] - a[4], a[2] - b[4])
    return dx * dx + dy * dy


def joined(shapes):
    """Connected groups of shapes, Via1 joining the metal it overlaps."""
    parent = list(range(len(shapes)))

    def root(i):
        while parent[i] != i:
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j, b in enumerate(shapes[:i]):
            if a[0] == b[0]:
                link = gap2(a, b) == 0
            else:
                overlap = min(a[3], b[3]) > max(a[1], b[1]) and min(a[4], b[4]) > max(a[2], b[2])
                link = "Via1" in (a[0], b[0]) and overlap
            if link:
                parent[root(i)] = root(j)
    return len({root(i) for i in range(len(shapes))})


def union_area(boxes):
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    area = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= left and box[2] >= right)
        covered, top = 0, None
        for low, high in spans:
            if top is None or low > top:
                covered += high - low
                top = high
            elif high > top:
                covered += high - top
                top = high
        area += covered * (right - left)
    return area


def assert_clean(fixed, result):
    """Nets apart by M1.b and Mn.b, every net in one piece, every Metal2 piece at M2.d."""
    everything = fixed + result.shapes
    for shape in result.shapes:
        if shape[0] not in SPACE:
            continue
        for other in everything:
            if other[0] == shape[0] and other[5] != shape[5]:
                assert gap2(shape, other) >= SPACE[shape[0]] ** 2, (shape, other)
    for net in result.stats:
        assert joined([shape for shape in everything if shape[5] == net]) == 1, net
        metal2 = [shape for shape in everything if shape[5] == net and shape[0] == "Metal2"]
        for piece in metal2:
            merged = [piece]
            for _ in metal2:
                merged = [box for box in metal2 if any(gap2(box, other) == 0 for other in merged)]
            assert union_area([box[1:5] for box in merged]) >= 144000, piece


def layers(result, net):
    return sorted({shape[0] for shape in result.shapes if shape[5] == net})


def metal2_area(plan):
    return round(plan.rules.um("metal2_area") * 1e6)


def assert_metal2_area(result, least):
    for shape in result.shapes:
        if shape[0] == "Metal2":
            assert (shape[3] - shape[1]) * (shape[4] - shape[2]) >= least, shape


def assert_drops_apart(plan, result):
    vias = [((shape[1] + shape[3]) // 2, (shape[2] + shape[4]) // 2, shape[5])
            for shape in result.shapes if shape[0] == "Via1"]
    for x, y, net in vias:
        for other_x, other_y, other in vias:
            if other != net and other_x == x:
                assert abs(other_y - y) > plan.track_y, (x, y, net, other_y, other)


# cases

def two_pads_on_a_track():
    return 1920, rails(1920) + [pad(240, track(6), "A"), pad(1680, track(6), "A")], []


def wall_between_tracks():
    # B's bar keeps tracks 6 and 7 and the M1.e halo above track 5
    fixed = rails(1920) + [bar(0, 2400, 1920, 3000, "B"), pad(720, track(4), "A"), pad(720, track(9), "A")]
    return 1920, fixed, []


def one_free_column(left="A", right="B", right_top=11):
    # bars of C and D block tracks 5 to 8 except on the column at 1.68
    fixed = rails(3840) + [bar(0, 2300, 1420, 3100, "C"), bar(1940, 2300, 3840, 3100, "D")]
    fixed += [pad(720, track(3), left), pad(720, track(11), left)]
    fixed += [pad(2640, track(3), right), pad(2640, track(right_top), right)]
    return 3840, fixed, []


def strap_across_every_track():
    fixed = rails(2400) + [strap(1200, 600, 6100, "B"), pad(240, track(6), "A"), pad(2160, track(6), "A")]
    return 2400, fixed, []


def off_grid_row():
    """Twelve gate columns at a 0.83 pitch: straps of W, X below, Y, V above, Z pads on track 7."""
    width = 22 * 480
    fixed = rails(width)
    for i in range(13):
        x = 300 + 830 * i
        fixed.append(strap(x, 1100, 1840, "X" if i % 2 == 0 else "W"))
        fixed.append(strap(x, 4040, 4780, "V" if i % 2 == 0 else "Y"))
    for i in range(12):
        fixed.append(pad(715 + 830 * i, track(7), "Z"))
    return width, fixed, []


def one_column_for_two():
    # C's wall on track 7 is crossed on Metal2 only at 1.20, the other columns being reserved
    fixed = rails(2400) + [bar(0, 2800, 2400, 3080, "C")]
    fixed += [pad(240, track(4), "P"), pad(240, track(10), "P")]
    fixed += [pad(2160, track(4), "Q"), pad(2160, track(10), "Q")]
    reserved = [(x, track(7)) for x in (240, 720, 1680, 2160)]
    return 2400, fixed, reserved


def adjacent_drops():
    # P must rise over the wall on track 5 and Q drop over the wall on track 10, both at 1.20 only,
    # and tracks 7 and 8 are the only ones between the walls that hold a via
    fixed = rails(2400) + [bar(0, 1960, 2400, 2240, "C"), bar(0, 4060, 2400, 4340, "D")]
    fixed += [pad(240, track(3), "P"), bar(100, track(7) - 80, 500, track(7) + 80, "P")]
    fixed += [bar(1900, track(8) - 80, 2300, track(8) + 80, "Q"), pad(2160, track(12), "Q")]
    reserved = [(x, y) for x in (240, 720, 1680, 2160) for y in (track(5), track(10))]
    return 2400, fixed, reserved


def drops_at_one_site(rising="P", falling="Q"):
    # walls on tracks 5 and 10 are crossed on Metal2 only, and the straight way of each net drops on
    # the 1.20 column, one net on track 7 and the other on track 8
    fixed = rails(2400) + [bar(0, 1960, 2400, 2240, "C"), bar(0, 4060, 2400, 4340, "D")]
    fixed += [pad(1200, track(3), rising), bar(100, track(7) - 80, 2300, track(7) + 80, rising)]
    fixed += [bar(100, track(8) - 80, 2300, track(8) + 80, falling), pad(1200, track(12), falling)]
    return 2400, fixed, []


def turn_between_tracks():
    # B's strap parts the row, C keeps the left pad off track 7 and D keeps the right pad off track 6,
    # so Metal2 along a track turns through one track on a site column
    fixed = rails(2400) + [strap(1200, 600, 6100, "B"), pad(240, track(6), "A"), pad(2160, track(7), "A"),
                           bar(0, 2850, 940, 3300, "C"), bar(1460, 2100, 2400, 2610, "D")]
    return 2400, fixed, []


def run(plan, case, name="case"):
    width, fixed, reserved = case
    return route.route(name, plan, width, fixed, reserved)


# routing

def test_two_terminals_on_one_track_take_one_metal1_wire(plan):
    case = two_pads_on_a_track()
    result = run(plan, case)
    assert result.shapes == [("Metal1", 160, 2440, 1760, 2600, "A")]
    assert result.stats == {"A": {"Metal1": 1440, "Metal2": 0, "Via1": 0}}


def test_a_blocked_net_changes_layer(plan):
    case = wall_between_tracks()
    result = run(plan, case)
    assert layers(result, "A") == ["Metal1", "Metal2", "Via1"]
    assert result.stats["A"]["Via1"] == 2 and result.stats["A"]["Metal2"] == track(9) - track(4)
    assert_clean(case[1], result)


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_two_nets_share_out_the_one_free_column(plan, names):
    case = one_free_column(*names)
    result = run(plan, case)
    vias = sorted(result.stats[net]["Via1"] for net in "AB")
    assert vias == [0, 2]
    # the first net in order (equal spans, so A) keeps Metal1
    assert result.stats["A"]["Via1"] == 0 and result.stats["A"]["Metal2"] == 0
    assert_clean(case[1], result)


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_the_longer_net_takes_the_free_column(plan, names):
    case = one_free_column(*names, right_top=12)
    result = run(plan, case)
    assert result.stats[names[1]]["Via1"] == 0 and result.stats[names[0]]["Via1"] == 2
    assert_clean(case[1], result)


def test_the_first_net_gives_way(plan):
    # only A can reach Metal2, so it leaves the column to B after the first round
    width, fixed, _ = one_free_column()
    reserved = [(x, track(7)) for x in plan.track_xs(width) if x != 720]
    result = route.route("case", plan, width, fixed, reserved)
    assert result.stats["A"]["Via1"] == 2 and result.stats["B"]["Via1"] == 0
    assert_clean(fixed, result)


def test_no_route_names_the_net(plan):
    with pytest.raises(CheckFailed, match="case: net A has no route"):
        run(plan, strap_across_every_track())


def test_every_off_grid_strap_is_joined(plan):
    case = off_grid_row()
    straps = [shape for shape in case[1] if shape[3] - shape[1] == 160]
    off_grid = [shape for shape in straps if not any(shape[1] <= x <= shape[3] for x in plan.track_xs(case[0]))]
    assert len(off_grid) >= 14
    result = run(plan, case)
    assert sorted(result.stats) == ["V", "W", "X", "Y", "Z"]
    assert_clean(case[1], result)


def test_one_metal2_column_for_two_nets(plan):
    with pytest.raises(CheckFailed, match="case: nets P and Q still conflict"):
        run(plan, one_column_for_two())


def test_adjacent_drops_are_separated_or_refused(plan):
    case = adjacent_drops()
    try:
        result = run(plan, case)
    except CheckFailed as failure:
        assert "nets P and Q" in str(failure)
        return
    landings = sorted(shape for shape in result.shapes if shape[0] == "Metal2" and shape[1] == 1100)
    for low, high in zip(landings, landings[1:]):
        assert low[5] == high[5] or high[2] - low[4] >= 210
    assert_clean(case[1], result)


class Unclaimed(route.Router):
    # deliberate test bug: the adjacency is hidden while _near runs, so the via claim finds no crossing
    # to claim on the next tracks. The spacing pairs do not read the adjacency.
    def _near(self):
        adjacency, self.adjacency = self.adjacency, {}
        try:
            return super()._near()
        finally:
            self.adjacency = adjacency


class Unpaired(route.Router):
    # deliberate test bug: vias and Metal2 on one site column are paired only where they share a
    # crossing, so nothing keeps two nets from dropping on the next tracks there
    def _near(self):
        def column(edge):
            (layer, x0, _), (other, x1, _) = edge
            return x0 if x0 == x1 and route.METAL2 in (layer, other) else None

        return {edge: tuple(other for other in found
                            if column(edge) is None or column(edge) != column(other) or set(edge) & set(other))
                for edge, found in super()._near().items()}


@pytest.mark.parametrize("names", [("P", "Q"), ("Q", "P")])
def test_drops_at_one_site_keep_a_track_apart(plan, names):
    width, fixed, reserved = drops_at_one_site(*names)
    result = route.route("drops", plan, width, fixed, reserved)
    assert_clean(fixed, result)
    assert_drops_apart(plan, result)


@pytest.mark.parametrize("names", [("P", "Q"), ("Q", "P")])
def test_drops_at_one_site_short_when_next_tracks_are_not_paired(plan, names, monkeypatch):
    monkeypatch.setattr(route, "Router", Unpaired)
    width, fixed, reserved = drops_at_one_site(*names)
    with pytest.raises(CheckFailed, match=r"drops: Metal\d spacing short between nets P and Q"):
        route.route("drops", plan, width, fixed, reserved)


@pytest.mark.xfail(strict=True, reason=(
    "the via claim adds no pair that the spacing test lacks: landings on the next track at one site lie "
    "0.13 apart, under M1.b and Mn.b, and Metal2 leaving that crossing comes within 0.175 of the landing, "
    "under Mn.b, so the drops stay apart with the claim removed"))
@pytest.mark.parametrize("names", [("P", "Q"), ("Q", "P")])
def test_drops_at_one_site_short_without_the_via_claim(plan, names, monkeypatch):
    monkeypatch.setattr(route, "Router", Unclaimed)
    width, fixed, reserved = drops_at_one_site(*names)
    with pytest.raises(CheckFailed, match="drops: .*nets P and Q"):
        route.route("drops", plan, width, fixed, reserved)


def test_a_path_leaves_no_notch_against_its_own_metal(plan, monkeypatch):
    # B's strap keeps A's via off the site at 1.20 on tracks 4 and 5, so the shortest path climbs
    # beside it on the pad's own column and lands 0.015 from that wire
    fixed = rails(2400) + [pad(1000, track(4), "A"), strap(1450, 1100, 2150, "B"),
                           bar(0, 3300, 2400, 3900, "C"), pad(720, track(11), "A")]
    result = route.route("notch", plan, 2400, fixed, [])
    assert_clean(fixed, result)
    monkeypatch.setattr(route, "NOTCH_TRIES", 1)
    with pytest.raises(CheckFailed, match=r"notch: Metal1 spacing short in net A at \S+ \S+ um, under M1\.b"):
        route.route("notch", plan, 2400, fixed, [])


def test_a_metal2_shape_is_a_terminal(plan):
    fixed = rails(1920) + [pad(240, track(4), "A"), ("Metal2", 1100, track(8) - 145, 1300, track(10) + 145, "A"),
                           bar(0, 2300, 1920, 2900, "C")]
    result = route.route("case", plan, 1920, fixed, [])
    assert result.stats["A"]["Via1"] >= 2
    assert_clean(fixed, result)


def test_reserved_crossing_keeps_room_for_a_via(plan):
    width, fixed, _ = wall_between_tracks()
    result = route.route("case", plan, width, fixed, [(720, track(6))])
    assert result.stats["A"]["Via1"] == 2
    landing = ("Metal2", 620, track(6) - 145, 820, track(6) + 145)
    via = ("Via1", 625, track(6) - 95, 815, track(6) + 95)
    for shape in result.shapes:
        if shape[0] == "Metal2":
            assert gap2(shape, landing) >= 210 ** 2, shape
        if shape[0] == "Via1":
            assert gap2(shape, via) >= 220 ** 2 and not (shape[1] < 720 < shape[3]), shape


@pytest.mark.parametrize("case", [off_grid_row, one_free_column])
def test_two_runs_give_equal_shapes(plan, case):
    width, fixed, reserved = case()
    first = route.route("case", plan, width, fixed, reserved)
    second = route.route("case", plan, width, list(reversed(fixed)), reserved)
    assert first == second
    assert first == route.route("case", plan, width, fixed, reserved)


# final spacing check

@pytest.mark.parametrize("gap, passes", [(170, False), (175, False), (180, True)])
def test_metal1_spacing_between_nets(plan, gap, passes):
    fixed = rails(1920) + [pad(720, track(6), "A"), pad(720 + 300 + gap, track(6), "B")]
    if passes:
        assert route.route("short", plan, 1920, fixed, []).shapes == []
    else:
        with pytest.raises(CheckFailed, match="short: Metal1 spacing short between nets A and B .* in the fixed"):
            route.route("short", plan, 1920, fixed, [])


@pytest.mark.parametrize("gap, passes", [(205, False), (210, True)])
def test_metal2_spacing_between_nets(plan, gap, passes):
    fixed = rails(1920) + [("Metal2", 620, 1000, 820, 2000, "A"),
                           ("Metal2", 820 + gap, 1000, 1020 + gap, 2000, "B")]
    if passes:
        route.route("short", plan, 1920, fixed, [])
    else:
        with pytest.raises(CheckFailed, match="Metal2 spacing short between nets A and B"):
            route.route("short", plan, 1920, fixed, [])


@pytest.mark.parametrize("gap, passes", [(215, False), (220, True)])
def test_wide_metal1_spacing(plan, gap, passes):
    fixed = rails(2880) + [bar(200, 2000, 2600, 2400, "A"), bar(200, 2400 + gap, 2600, 2560 + gap, "B")]
    if passes:
        route.route("wide", plan, 2880, fixed, [])
    else:
        with pytest.raises(CheckFailed, match=r"between nets A and B .*M1\.e 0\.22"):
            route.route("wide", plan, 2880, fixed, [])


@pytest.mark.parametrize("gap, passes", [(175, False), (180, True)])
def test_notch_within_one_net(plan, gap, passes):
    fixed = rails(1920) + [strap(720, 1000, 3000, "A"), strap(720 + 160 + gap, 1000, 3000, "A"),
                           bar(640, 1000, 960 + gap, 1160, "A")]
    if passes:
        route.route("notch", plan, 1920, fixed, [])
    else:
        with pytest.raises(CheckFailed, match="Metal1 spacing short in net A"):
            route.route("notch", plan, 1920, fixed, [])


def test_two_nets_touching_are_a_short(plan):
    fixed = rails(1920) + [pad(720, track(6), "A"), pad(1020, track(6), "B")]
    with pytest.raises(CheckFailed, match="Metal1 shapes touch between nets A and B"):
        route.route("short", plan, 1920, fixed, [])


# inputs

@pytest.mark.parametrize("shape, message", [
    (("Metal3", 0, 0, 200, 200, "A"), "not a Metal1, Via1 or Metal2"),
    (("Metal1", 200, 0, 100, 200, "A"), "empty or not in whole nm"),
    (("Metal1", 0, 0, 100.5, 200, "A"), "empty or not in whole nm"),
])
def test_garbled_shape_is_refused(plan, shape, message):
    with pytest.raises(InputError, match=message):
        route.route("bad", plan, 1920, rails(1920) + [shape], [])


def test_missing_rule_is_refused(plan):
    table = copy.copy(plan.rules)
    table.kit_rules = {key: value for key, value in plan.rules.kit_rules.items() if key != "metal2_area"}
    with pytest.raises(InputError, match="no key metal2_area"):
        route.route("bad", dataclasses.replace(plan, rules=table), 1920, rails(1920), [])


def test_reserved_crossing_off_the_grid_is_refused(plan):
    with pytest.raises(InputError, match="not on a site centre"):
        route.route("bad", plan, 1920, rails(1920), [(250, track(6))])


def test_group_without_a_crossing_is_refused(plan):
    fixed = rails(1920) + [pad(240, track(6), "A"), strap(1200, 900, 1100, "A")]
    with pytest.raises(InputError, match=r"bad: net A has a Metal1 shape at \(1\.120, 0\.900\)"):
        route.route("bad", plan, 1920, fixed, [])


# metal2 along the tracks

def test_metal2_along_a_track_passes_a_strap_across_every_track(plan):
    width, fixed, reserved = strap_across_every_track()
    result = route.route("case", plan, width, fixed, reserved, across=True)
    assert_clean(fixed, result)
    along = [shape for shape in result.shapes if shape[0] == "Metal2" and shape[3] - shape[1] > shape[4] - shape[2]]
    assert along and all(shape[5] == "A" and shape[1] < 1200 < shape[3] for shape in along)
    assert result.stats["A"]["Via1"] == 2


def test_a_landing_turns_with_its_metal2(plan):
    width, fixed, reserved = strap_across_every_track()
    result = route.route("case", plan, width, fixed, reserved, across=True)
    metal2 = [shape for shape in result.shapes if shape[0] == "Metal2"]
    for via in (shape for shape in result.shapes if shape[0] == "Via1"):
        x = (via[1] + via[3]) // 2
        # the endcap of M2.c1 lies along the wire, the M2.c enclosure across it
        assert any(shape[1] <= x - 145 and x + 145 <= shape[3] or shape[2] <= via[2] - 50 and via[4] + 50 <= shape[4]
                   for shape in metal2 if gap2(shape, via) == 0)


@pytest.mark.parametrize("gap, passes", [(205, False), (210, True)])
def test_metal2_along_a_track_keeps_its_spacing(plan, gap, passes):
    fixed = rails(2400) + [("Metal2", 400, 2420, 2000, 2620, "A"),
                           ("Metal2", 400, 2620 + gap, 2000, 2820 + gap, "B")]
    if passes:
        assert route.route("short", plan, 2400, fixed, [], across=True).shapes == []
    else:
        with pytest.raises(CheckFailed, match="Metal2 spacing short between nets A and B"):
            route.route("short", plan, 2400, fixed, [], across=True)


# metal2 area

def test_a_one_track_metal2_piece_keeps_its_area(plan):
    width, fixed, reserved = turn_between_tracks()
    result = route.route("turn", plan, width, fixed, reserved, across=True)
    assert_clean(fixed, result)
    assert_metal2_area(result, metal2_area(plan))


def test_the_turn_needs_the_area_extension(plan, monkeypatch):
    # deliberate test bug: the sizes carry no Metal2 area, so _draw extends no segment. end2 is kept as
    # derived from the real area, so the clearances are unchanged.
    real = route.sizes
    monkeypatch.setattr(route, "sizes", lambda template: dataclasses.replace(real(template), area2=0))
    width, fixed, reserved = turn_between_tracks()
    result = route.route("turn", plan, width, fixed, reserved, across=True)
    with pytest.raises(AssertionError, match="'Metal2'"):
        assert_metal2_area(result, metal2_area(plan))
