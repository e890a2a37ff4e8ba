from pathlib import Path

import pytest

from yarrow_deck import draw, euler, rules, schematic, template
from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cdl"


@pytest.fixture(scope="module")
def plan():
    return template.derive(rules.load(ROOT / "rules/sg13g2_hv.toml"))


def drawn(plan, case):
    cell = schematic.read(CASES / case, "inv_hv_1")
    return draw.logic(plan, "inv_hv_1", cell, euler.orient(euler.place(cell.devices)))


def test_inverter_reads_with_directions_and_sizes():
    cell = schematic.read(ROOT / "cdl/inv_hv_1.cdl", "inv_hv_1")
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert cell.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    sizes = {device.kind: (device.width, device.length) for device in cell.devices}
    assert sizes == {"n": (1.0, 0.45), "p": (2.5, 0.4)}


@pytest.mark.parametrize("case, words", [
    ("no_ends.cdl", "no .ENDS"),
    ("no_direction.cdl", "port Y"),
    ("thin_device.cdl", "not an hv MOS"),
    ("body_on_signal.cdl", "bulk on Y"),
])
def test_bad_schematic_fails(case, words):
    with pytest.raises(InputError, match=words):
        schematic.read(CASES / case, "inv_hv_1")


def test_missing_schematic_and_cell_fail(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        schematic.read(tmp_path / "absent.cdl", "inv_hv_1")
    with pytest.raises(InputError, match="no subcircuit"):
        schematic.read(ROOT / "cdl/inv_hv_1.cdl", "nand_hv_1")


def test_device_under_the_width_floor_is_refused(plan):
    with pytest.raises(InputError, match="width floor"):
        drawn(plan, "under_floor.cdl")


def test_device_at_the_width_floor_is_drawn(plan):
    assert drawn(plan, "at_floor.cdl").width == 3 * plan.site


def test_pmos_wider_than_the_template_is_refused(plan):
    assert plan.pmos_top - plan.pmos_bottom == 2560
    drawn(plan, "at_most.cdl")
    with pytest.raises(InputError, match="template holds 2560"):
        drawn(plan, "too_wide.cdl")


def test_subcircuit_calls_are_read_by_position():
    cell = schematic.read(CASES / "pair.cdl", "pair")
    assert cell.devices == ()
    assert [(i.name, i.cell, i.nets) for i in cell.instances] == [
        ("1", "inv_hv_1", ("A", "MID", "VDD", "VSS")), ("2", "inv_hv_1", ("MID", "Y", "VDD", "VSS"))]
