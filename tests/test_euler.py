from types import SimpleNamespace

import pytest

from yarrow_deck import euler
from yarrow_deck.errors import InputError
from yarrow_deck.euler import Device, Step, choose, covers, diffusion_graph, pair, place, trail_cover


def device(name, kind, drain, gate, source):
    return Device(name, kind, drain, gate, source, 1.0, 0.5)


INV = [device("MN", "n", "Y", "A", "VSS"), device("MP", "p", "Y", "A", "VDD")]
NAND2 = [device("MN1", "n", "x", "A", "VSS"), device("MN2", "n", "Y", "B", "x"),
         device("MP1", "p", "Y", "A", "VDD"), device("MP2", "p", "Y", "B", "VDD")]
NOR2 = [device("MN1", "n", "Y", "A", "VSS"), device("MN2", "n", "Y", "B", "VSS"),
        device("MP1", "p", "x", "A", "VDD"), device("MP2", "p", "Y", "B", "x")]


def star(leaves):
    return diffusion_graph([device(f"M{index}", "n", "c", f"G{index}", f"l{index}") for index in range(leaves)])


def joined(steps):
    return all(left.right == right.left for left, right in zip(steps, steps[1:]))


# trails

def test_series_chain_is_one_trail():
    graph = diffusion_graph(NAND2[:2])
    cover = trail_cover(graph)
    assert len(cover) == 1 and len(cover[0]) == 2 and joined(cover[0])
    assert {cover[0][0].left, cover[0][-1].right} == {"VSS", "Y"}


@pytest.mark.parametrize("graph, trails", [
    (diffusion_graph(NAND2[:2]), 1),
    (diffusion_graph([device("M1", "n", "a", "A", "b"), device("M2", "n", "c", "B", "d")]), 2),
    (star(3), 2),
    (star(4), 2),
    (star(5), 3),
])
def test_fewest_trails(graph, trails):
    assert len(trail_cover(graph)) == trails
    assert all(len(cover) == trails for cover in covers(graph, 100))


def test_covers_respect_the_limit():
    graph = diffusion_graph(NOR2[:2])
    assert len(covers(graph, 3)) == 3
    assert len(covers(graph, 4)) == 4
    assert len(covers(graph, 5)) == 4

    parallel = diffusion_graph([device(f"M{index}", "n", "Y", f"G{index}", "VSS") for index in range(4)])
    assert len(covers(parallel, 3)) == 3
    assert covers(parallel, 3) == covers(parallel, 10)[:3]


# placement

def test_inverter_is_one_column():
    placement = place(INV)
    assert len(placement.columns) == 1
    column = placement.columns[0]
    assert column.n.device == "MN" and column.p.device == "MP"
    assert placement.cost[:3] == (0, 1, 0)


def test_star_needs_one_break():
    placement = place([device(f"M{index}", "n", "c", f"G{index}", f"l{index}") for index in range(3)])
    assert len(placement.columns) == 3
    assert len(placement.n_breaks) == 1 and not placement.p_breaks


@pytest.mark.parametrize("cell", [NAND2, NOR2], ids=["nand2", "nor2"])
def test_two_input_gates_align(cell):
    placement = place(cell)
    assert len(placement.columns) == 2
    assert not placement.n_breaks and not placement.p_breaks
    assert all(column.n and column.p and column.n.gate == column.p.gate for column in placement.columns)
    assert {column.n.gate for column in placement.columns} == {"A", "B"}
    assert joined([column.n for column in placement.columns])
    assert joined([column.p for column in placement.columns])


def test_device_order_does_not_matter():
    assert place(NAND2) == place(list(reversed(NAND2)))


def test_single_columns_sit_in_the_diffusion_break():
    n_cover = [[Step("N1", "VSS", "a", "A")], [Step("N2", "b", "VSS", "B")]]
    p_cover = [[Step("P1", "VDD", "a", "A"), Step("P3", "a", "c", "C"), Step("P2", "c", "VDD", "B")]]
    placement = pair(n_cover, p_cover)
    assert [(column.n and column.n.gate, column.p.gate) for column in placement.columns] == \
        [("A", "A"), (None, "C"), ("B", "B")]
    assert placement.n_breaks == {1} and not placement.p_breaks


def test_a_gap_is_a_break_so_rows_are_not_aligned():
    n_cover = [[Step("N1", "VSS", "a", "A"), Step("N2", "a", "VSS", "B")]]
    p_cover = [[Step("P1", "VDD", "a", "A"), Step("P3", "a", "c", "C"), Step("P2", "c", "VDD", "B")]]
    placement = pair(n_cover, p_cover)
    assert not placement.n_breaks and not placement.p_breaks
    assert len(placement.columns) == 5


# choice

def test_choose_takes_the_cheaper_in_either_order():
    cheap, dear = ("b", 1), ("a", 2)
    assert choose([cheap, dear], lambda item: item[1]) == cheap
    assert choose([dear, cheap], lambda item: item[1]) == cheap


def test_choose_breaks_ties_the_same_way_in_either_order():
    first, second = ("a", 1), ("b", 1)
    assert choose([first, second], lambda item: item[1]) == choose([second, first], lambda item: item[1])

    graph = diffusion_graph(NOR2[:2])
    placements = [pair(cover, []) for cover in covers(graph, 10)]
    placements = [placement for placement in placements if placement.cost == (0, 2, 2, 0)]
    assert len(placements) == 2
    chosen = choose(placements, lambda placement: placement.cost)
    assert choose(list(reversed(placements)), lambda placement: placement.cost) == chosen


# garbled input

@pytest.mark.parametrize("devices", [
    [Device("MN", "x", "Y", "A", "VSS", 1.0, 0.5)],
    [Device("MN", "n", "Y", "", "VSS", 1.0, 0.5)],
    [SimpleNamespace(name="MN", kind="n", drain="Y", source="VSS", width=1.0, length=0.5)],
    [Device("MN", "n", "Y", "A", "VSS", 0.0, 0.5)],
    [device("MN", "n", "Y", "A", "VSS"), device("MN", "p", "Y", "A", "VDD")],
    [],
], ids=["kind", "gate", "missing", "width", "repeated", "empty"])
def test_garbled_devices_are_refused(devices):
    with pytest.raises(InputError):
        place(devices)


def test_mixed_row_and_bad_limit_are_refused():
    with pytest.raises(InputError):
        diffusion_graph(INV)
    with pytest.raises(InputError):
        covers(diffusion_graph(INV[:1]), 0)
    with pytest.raises(InputError):
        pair([[Step("N1", "VSS", "Y")]], [])


def _inverter_placement(n_step, p_step):
    column = euler.Column(n_step, p_step)
    return euler.Placement((column,), frozenset(), frozenset(), ())


def test_orient_lines_up_the_output_from_either_side():
    for n_step in (euler.Step("N0", "VSS", "Y", "A"), euler.Step("N0", "Y", "VSS", "A")):
        for p_step in (euler.Step("P0", "VDD", "Y", "A"), euler.Step("P0", "Y", "VDD", "A")):
            placement = euler.orient(_inverter_placement(n_step, p_step))
            column = placement.columns[0]
            assert euler.misalignment(placement.columns) == 0
            assert (column.n.left == "Y") == (column.p.left == "Y")


def test_orient_keeps_gate_order_of_unequal_runs():
    n_steps = (euler.Step("N0", "VSS", "X", "A"), euler.Step("N1", "X", "Y", "B"))
    p_steps = (euler.Step("P0", "Y", "VDD", "A"), euler.Step("P1", "VDD", "Y", "B"))
    columns = tuple(euler.Column(n, p) for n, p in zip(n_steps, p_steps))
    placement = euler.orient(euler.Placement(columns, frozenset(), frozenset(), ()))
    assert [column.n.gate for column in placement.columns] == ["A", "B"]
    assert [column.n.device for column in placement.columns] == ["N0", "N1"]
