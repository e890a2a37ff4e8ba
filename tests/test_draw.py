import dataclasses
from pathlib import Path

import pytest

from yarrow_deck import draw, euler, rules, schematic, template
from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cdl"


@pytest.fixture(scope="module")
def plan():
    return template.derive(rules.load(ROOT / "rules/sg13g2_hv.toml"))


def tgate(plan):
    cell = schematic.read(CASES / "tgate.cdl", "tgate")
    placement = euler.explicit(cell.devices, ["N0:X P0:X"], "tgate")
    return draw.logic(plan, "tgate", cell, placement)


def boxes(drawing, layer, net=None):
    return [r[1:5] for r in drawing.rects if r[0] == layer and (net is None or r[5] == net)]


# IR1: split gates
def test_split_column_cuts_the_poly_and_contacts_each_half(plan):
    drawing = tgate(plan)
    (low,) = [box for box in boxes(drawing, "Cont", "A")]
    (high,) = [box for box in boxes(drawing, "Cont", "B")]
    assert (low[1] + low[3]) // 2 == plan.gate_tracks[0] * plan.track_y
    # the pmos contact keeps Cnt.e from the pmos diffusion, and its pad reaches the track above the gate tracks
    pmos = min(box[1] for box in boxes(drawing, "Activ") if box[1] > plan.nwell_y)
    assert pmos - high[3] >= plan.nm("poly_cont_activ_space")
    pad = [box for box in boxes(drawing, "Metal1", "B") if box[1] <= high[1] and high[3] <= box[3]][0]
    assert pad[3] >= plan.gap_tracks[1] * plan.track_y
    poly_a = max(box[3] for box in boxes(drawing, "GatPoly", "A"))
    poly_b = min(box[1] for box in boxes(drawing, "GatPoly", "B"))
    assert poly_b - poly_a >= plan.nm("poly_space")
    # each half's poly runs unbroken from its diffusion to its contact
    for net, (low_y, high_y) in (("A", (plan.nmos_bottom + 1000, low[3])), ("B", (high[1], pmos))):
        covered = sorted(box[1:4:2] for box in boxes(drawing, "GatPoly", net))
        reach = covered[0][0]
        for bottom, top in covered:
            assert bottom <= reach
            reach = max(reach, top)
        assert covered[0][0] <= low_y and reach >= high_y


def test_split_column_one_grid_step_closer_than_gat_b_is_refused(plan):
    drawing = tgate(plan)
    cut = (min(box[1] for box in boxes(drawing, "GatPoly", "B"))
           - max(box[3] for box in boxes(drawing, "GatPoly", "A")))
    at_cut = dataclasses.replace(plan.rules, kit_rules={**plan.rules.kit_rules, "poly_space": cut / 1000})
    tgate(dataclasses.replace(plan, rules=at_cut))
    past = dataclasses.replace(plan.rules, kit_rules={**plan.rules.kit_rules, "poly_space": (cut + plan.grid) / 1000})
    with pytest.raises(InputError, match="poly cut under Gat.b"):
        tgate(dataclasses.replace(plan, rules=past))


# IR3: straps keep the gap tracks at every device width
def test_straps_keep_the_gap_tracks_at_every_width(plan):
    nm = plan.nm
    clear = nm("metal1_width") // 2 + nm("metal1_space")
    low, high = (track * plan.track_y for track in plan.gap_tracks)
    half, endcap = nm("cont_size") // 2, nm("metal1_endcap")
    floor = round(plan.rules.hardening["width_floor_um"].value * 1000)
    widths = {"n": range(floor, plan.nmos_top - plan.nmos_bottom + 1, plan.grid),
              "p": range(floor, plan.pmos_top - plan.pmos_bottom + 1, plan.grid)}
    count = 0
    for row, sweep in widths.items():
        for width in sweep:
            y0, y1 = (plan.nmos_bottom, plan.nmos_bottom + width) if row == "n" else (plan.pmos_top - width,
                                                                                        plan.pmos_top)
            for supply in (False, True):
                ys = draw.contact_stack(plan, y0, y1, row, supply)
                assert ys and y0 + nm("activ_enclose_cont") <= ys[0] - half
                assert ys[-1] + half <= y1 - nm("activ_enclose_cont")
                if row == "n":
                    assert ys[-1] + half + endcap <= low - clear
                else:
                    assert ys[0] - half - endcap >= high + clear
                if not supply:
                    # a signal strap keeps M1.b from the rail
                    assert ys[0] - half - endcap >= plan.rail // 2 + nm("metal1_space")
                    assert ys[-1] + half + endcap <= plan.height - plan.rail // 2 - nm("metal1_space")
                count += 1
    assert count > 1400


def test_contact_stack_refuses_a_diffusion_with_no_room(plan):
    with pytest.raises(InputError, match="no contact"):
        draw.contact_stack(plan, plan.nmos_bottom, plan.nmos_bottom + 250, "n")


# explicit column order
@pytest.mark.parametrize("order, message", [
    (["N0:X"], "is not 'NMOS:LEFT PMOS:LEFT'"),
    (["P0:X N0:X"], "not a nmos device"),
    (["N0:Q P0:X"], "puts 'Q' left of N0"),
    (["N0:X -", "N0:Y P0:X"], "placed twice"),
    (["N0:X -"], "P0 is not placed"),
    (["- -", "N0:X P0:X"], "column 0 is empty"),
])
def test_explicit_order_refused(order, message):
    cell = schematic.read(CASES / "tgate.cdl", "tgate")
    with pytest.raises(InputError, match=message):
        euler.explicit(cell.devices, order, "tgate")


def test_explicit_order_finds_its_breaks():
    cell = schematic.read(CASES / "tgate.cdl", "tgate")
    placement = euler.explicit(cell.devices, ["N0:X -", "- P0:Y"], "tgate")
    assert placement.columns[0].n.right == "Y" and placement.columns[1].p.right == "X"
    assert not placement.n_breaks and not placement.p_breaks


# composed cells
def parts(plan):
    inverter = schematic.read(ROOT / "cdl/inv_hv_1.cdl", "inv_hv_1")
    drawing = draw.logic(plan, "inv_hv_1", inverter, euler.orient(euler.place(inverter.devices)))
    return {"inv_hv_1": (drawing, inverter.ports)}, draw.tap(plan)


def composed(plan, name):
    found, tap = parts(plan)
    return draw.compose(plan, name, schematic.read(CASES / "pair.cdl", name), found, tap)


def test_composed_cell_puts_a_tap_between_its_parts(plan):
    drawing = composed(plan, "pair")
    assert drawing.instances == [("inv_hv_1", 0), ("tap_hv", 1440), ("inv_hv_1", 2400)]
    assert drawing.width == 2 * 1440 + plan.tap_width
    assert boxes(drawing, "prBoundary") == [(0, 0, drawing.width, plan.height)]


def test_composed_cell_joins_the_parts_and_labels_its_ports(plan):
    drawing = composed(plan, "pair")
    assert set(drawing.routes) == {"MID"} and drawing.routes["MID"]["Via1"] >= 0
    labels = {text: (x, y) for _, text, x, y in drawing.labels}
    assert set(labels) == {"A", "Y", "VDD", "VSS"}
    assert labels["Y"][0] > 2400 and labels["A"][0] < 1440
    # the parts' own pins are not pins of the composed cell
    assert all(net in ("A", "Y", "VDD", "VSS") for layer, *_, net in drawing.rects if layer == "Metal1.pin")


def test_composed_cell_of_one_part_is_refused(plan):
    with pytest.raises(InputError, match="two or more instances"):
        composed(plan, "pair_one")


def test_part_with_swapped_supplies_is_refused(plan):
    with pytest.raises(InputError, match="X1 has its VDD on VSS"):
        composed(plan, "pair_swapped")


def test_port_on_no_part_is_refused(plan):
    with pytest.raises(InputError, match="port B reaches no pin"):
        composed(plan, "pair_open")


def test_part_not_drawn_is_refused(plan):
    with pytest.raises(InputError, match="X2 is a nand_hv_1, which is not drawn"):
        composed(plan, "pair_unknown")
