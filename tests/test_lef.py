import re

import klayout.db as db
import pytest

from yarrow_deck import lef
from yarrow_deck.errors import CheckFailed, InputError
from yarrow_deck.lef import Port

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4),
}
HEIGHT = 6.72
WIDTH = 1.92
SITE = "yarrow_hv_site"
RAILS = [Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]
INVERTER = [Port("A", "INPUT", "SIGNAL"), Port("Y", "OUTPUT", "SIGNAL"), *RAILS]


def nm(value):
    return round(value * 1000)


class Drawing:
    def __init__(self, width=WIDTH, boundary=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("yd_test")
        if boundary:
            self.box("prBoundary", 0, 0, width, HEIGHT)

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def polygon(self, layer, points):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.Polygon([db.Point(nm(x), nm(y)) for x, y in points]))

    def label(self, metal, text, x, y, pin=True):
        if pin:
            self.box(f"{metal}.pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[f"{metal}.text"]))
        shapes.insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))

    def macro(self, ports):
        return lef.macro(self.layout, "yd_test", LAYERS, ports, SITE)


def rails(width=WIDTH):
    drawing = Drawing(width)
    drawing.box("Metal1", 0, -0.22, width, 0.22)
    drawing.label("Metal1", "VSS", 0.10, 0)
    drawing.box("Metal1", 0, HEIGHT - 0.22, width, HEIGHT + 0.22)
    drawing.label("Metal1", "VDD", 0.10, HEIGHT)
    return drawing


def inverter():
    drawing = rails()

    # devices
    drawing.box("Activ", 0.20, 0.90, 1.50, 1.64)
    drawing.box("Activ", 0.20, 4.00, 1.50, 5.50)
    drawing.box("GatPoly", 0.60, 0.50, 1.00, 5.90)
    drawing.box("GatPoly", 0.20, 3.00, 0.60, 3.40)
    drawing.box("Cont", 0.30, 3.12, 0.46, 3.28)
    for bottom in (1.19, 4.67):
        drawing.box("Cont", 0.32, bottom, 0.48, bottom + 0.16)
        drawing.box("Cont", 1.17, bottom, 1.33, bottom + 0.16)

    # a gate on no port
    drawing.box("Activ", 1.55, 2.30, 1.85, 2.70)
    drawing.box("GatPoly", 1.65, 2.20, 1.75, 2.80)

    # wiring
    drawing.box("Metal1", 0.20, 2.90, 0.56, 3.50)
    drawing.label("Metal1", "A", 0.38, 3.20)
    drawing.box("Metal1", 1.10, 1.00, 1.40, 5.40)
    drawing.label("Metal1", "Y", 1.25, 3.20)
    drawing.box("Metal1", 0.25, 0.22, 0.55, 1.45)
    drawing.box("Metal1", 0.25, 4.55, 0.55, HEIGHT - 0.22)
    return drawing


def pins(text):
    return {match[0]: match[1] for match in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)}


def obstruction(text):
    match = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    return match[1] if match else ""


def rectangles(block):
    found = {}
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
            found.setdefault(layer, set())
        elif words[:1] == ["RECT"]:
            found[layer].add(tuple(float(word) for word in words[1:5]))
    return found


# macro frame

def test_macro_frame():
    text = inverter().macro(INVERTER)
    assert text.splitlines()[:7] == [
        "MACRO yd_test",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN yd_test 0 0 ;",
        "  SIZE 1.920 BY 6.720 ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    assert text.endswith("\nEND yd_test")


# rails

def test_rails_are_abutment_pins_with_their_stubs():
    found = pins(inverter().macro(INVERTER))
    vss = found["VSS"]
    assert "DIRECTION INOUT ;" in vss and "USE GROUND ;" in vss and "SHAPE ABUTMENT ;" in vss
    assert rectangles(vss) == {"Metal1": {(0.0, -0.22, 1.92, 0.22), (0.25, 0.22, 0.55, 1.45)}}
    vdd = found["VDD"]
    assert "USE POWER ;" in vdd and "SHAPE ABUTMENT ;" in vdd
    assert rectangles(vdd) == {"Metal1": {(0.0, 6.5, 1.92, 6.94), (0.25, 4.55, 0.55, 6.5)}}
    assert "ANTENNA" not in vss + vdd
    assert "SHAPE" not in found["A"] + found["Y"]


def test_stub_one_nm_off_the_rail_is_not_the_rail():
    drawing = rails()
    drawing.box("Metal1", 0.25, 0.221, 0.55, 1.45)
    text = drawing.macro(RAILS)
    assert rectangles(pins(text)["VSS"]) == {"Metal1": {(0.0, -0.22, 1.92, 0.22)}}
    assert rectangles(obstruction(text)) == {"Metal1": {(0.25, 0.221, 0.55, 1.45)}}


def test_stub_touching_the_rail_at_a_corner_joins_it():
    drawing = rails()
    drawing.box("Metal1", 1.92, 0.22, 2.20, 1.00)
    assert (1.92, 0.22, 2.2, 1.0) in rectangles(pins(drawing.macro(RAILS))["VSS"])["Metal1"]


def test_polygon_is_written_as_rectangles_covering_it():
    outline = [(0.25, 0.22), (0.90, 0.22), (0.90, 0.50), (0.55, 0.50), (0.55, 1.45), (0.25, 1.45)]
    drawing = rails()
    drawing.polygon("Metal1", outline)
    written = rectangles(pins(drawing.macro(RAILS))["VSS"])["Metal1"] - {(0.0, -0.22, 1.92, 0.22)}
    assert len(written) == 2
    covered = db.Region()
    for left, bottom, right, top in written:
        covered.insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
    drawn = db.Region(db.Polygon([db.Point(nm(x), nm(y)) for x, y in outline]))
    assert (covered ^ drawn).is_empty()


# metal2

def gate_under_metal1(drawing):
    # gate 0.10 x 0.30 contacted under the Metal1 at 0.70 to 0.98
    drawing.box("Metal1", 0.70, 2.00, 0.98, 3.00)
    drawing.box("GatPoly", 0.60, 2.05, 1.10, 2.35)
    drawing.box("Cont", 0.76, 2.12, 0.92, 2.28)
    drawing.box("Activ", 1.00, 1.90, 1.50, 2.50)


def metal2_pin():
    drawing = rails()
    gate_under_metal1(drawing)
    drawing.box("Via1", 0.745, 2.405, 0.935, 2.595)
    drawing.box("Metal2", 0.60, 2.30, 1.20, 2.70)
    drawing.label("Metal2", "B", 1.10, 2.50)
    return drawing


def test_metal2_pin_carries_its_metal1_and_via1():
    text = metal2_pin().macro([Port("B", "INPUT", "SIGNAL"), *RAILS])
    assert "ANTENNAGATEAREA 0.03 LAYER Metal1 ;" in pins(text)["B"]
    assert rectangles(pins(text)["B"]) == {
        "Metal1": {(0.7, 2.0, 0.98, 3.0)},
        "Via1": {(0.745, 2.405, 0.935, 2.595)},
        "Metal2": {(0.6, 2.3, 1.2, 2.7)},
    }
    assert "OBS" not in text


def test_layers_in_order_metal1_via1_metal2():
    block = pins(metal2_pin().macro([Port("B", "INPUT", "SIGNAL"), *RAILS]))["B"]
    assert re.findall(r"^ +LAYER (\S+) ;", block, re.M) == ["Metal1", "Via1", "Metal2"]


def test_metal2_over_metal1_without_via1_is_apart():
    drawing = rails()
    gate_under_metal1(drawing)
    drawing.box("Metal2", 0.60, 2.30, 1.20, 2.70)
    drawing.label("Metal2", "B", 1.10, 2.50)
    with pytest.raises(CheckFailed, match=r"yd_test: INPUT pin B reaches no gate"):
        drawing.macro([Port("B", "INPUT", "SIGNAL"), *RAILS])


# obstruction

def test_only_unlabelled_metal_is_obstruction():
    drawing = inverter()
    drawing.box("Metal1", 1.55, 4.00, 1.85, 4.60)
    drawing.box("Via1", 1.62, 4.205, 1.81, 4.395)
    drawing.box("Metal2", 1.00, 4.20, 1.85, 4.40)
    text = drawing.macro(INVERTER)
    blocked = rectangles(obstruction(text))
    assert blocked == {
        "Metal1": {(1.55, 4.0, 1.85, 4.6)},
        "Via1": {(1.62, 4.205, 1.81, 4.395)},
        "Metal2": {(1.0, 4.2, 1.85, 4.4)},
    }
    for block in pins(text).values():
        for layer, written in rectangles(block).items():
            assert not written & blocked.get(layer, set())
    assert "Metal2" not in pins(text)["Y"]


def test_no_obstruction_when_every_shape_is_labelled():
    assert "OBS" not in inverter().macro(INVERTER)


def test_via1_on_a_pin_and_on_an_internal_net():
    drawing = inverter()
    drawing.box("Via1", 1.155, 4.805, 1.345, 4.995)
    drawing.box("Metal2", 1.10, 4.75, 1.40, 5.05)
    drawing.box("Metal1", 1.55, 4.00, 1.85, 4.60)
    drawing.box("Via1", 1.605, 4.205, 1.795, 4.395)
    text = drawing.macro(INVERTER)
    assert rectangles(pins(text)["Y"])["Via1"] == {(1.155, 4.805, 1.345, 4.995)}
    assert rectangles(obstruction(text))["Via1"] == {(1.605, 4.205, 1.795, 4.395)}
    assert "Via1" not in pins(text)["A"] + pins(text)["VDD"] + pins(text)["VSS"]


def test_drawing_without_via1_writes_no_via1():
    assert "Via1" not in inverter().macro(INVERTER)


# antenna

def test_inverter_antenna_areas():
    text = inverter().macro(INVERTER)
    found = pins(text)

    # gate 0.40 x 0.74 + 0.40 x 1.50, the loose gate at 1.65 not counted
    assert found["A"] == (
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    ANTENNAMODEL OXIDE1 ;\n"
        "      ANTENNAGATEAREA 0.896 LAYER Metal1 ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.200 2.900 0.560 3.500 ;\n"
        "    END\n"
    )

    # drains 0.50 x 0.74 + 0.50 x 1.50, sources not counted
    assert "    ANTENNADIFFAREA 1.12 LAYER Metal1 ;\n" in found["Y"]
    assert "GATEAREA" not in found["Y"] and "DIFFAREA" not in found["A"]


def test_inout_on_a_gate_writes_no_diffusion_area():
    ports = [Port("A", "INOUT", "SIGNAL"), Port("Y", "OUTPUT", "SIGNAL"), *RAILS]
    found = pins(inverter().macro(ports))
    assert "ANTENNAGATEAREA 0.896 LAYER Metal1 ;" in found["A"] and "DIFFAREA" not in found["A"]


def test_inout_on_a_gate_and_a_drain_writes_both_areas():
    drawing = inverter()
    drawing.box("GatPoly", 1.15, 2.80, 1.75, 3.00)
    drawing.box("Cont", 1.20, 2.82, 1.36, 2.98)
    ports = [Port("A", "INPUT", "SIGNAL"), Port("Y", "INOUT", "SIGNAL"), *RAILS]
    found = pins(drawing.macro(ports))

    # the loose gate 0.10 x 0.40 now hangs on Y
    assert "ANTENNADIFFAREA 1.12 LAYER Metal1 ;" in found["Y"]
    assert "ANTENNAGATEAREA 0.04 LAYER Metal1 ;" in found["Y"]


@pytest.mark.parametrize("direction", ["INPUT", "INOUT"])
def test_pin_reaching_no_gate_fails(direction):
    ports = [Port("A", "INPUT", "SIGNAL"), Port("Y", direction, "SIGNAL"), *RAILS]
    with pytest.raises(CheckFailed, match=rf"yd_test: {direction} pin Y reaches no gate"):
        inverter().macro(ports)


def test_output_reaching_no_diffusion_fails():
    ports = [Port("A", "OUTPUT", "SIGNAL"), Port("Y", "OUTPUT", "SIGNAL"), *RAILS]
    with pytest.raises(CheckFailed, match=r"yd_test: OUTPUT pin A reaches no diffusion"):
        inverter().macro(ports)


def test_supply_pins_need_no_gate_or_diffusion():
    assert "PIN VSS" in rails().macro(RAILS)


def test_gate_reached_through_metal2():
    drawing = inverter()
    drawing.box("GatPoly", 1.60, 2.80, 1.80, 3.20)
    drawing.box("Cont", 1.62, 2.95, 1.78, 3.11)
    drawing.box("Metal1", 1.50, 2.90, 1.85, 3.40)
    drawing.box("Via1", 1.58, 3.105, 1.77, 3.295)
    drawing.box("Metal2", 0.20, 3.05, 1.80, 3.35)
    drawing.box("Via1", 0.285, 3.105, 0.475, 3.295)
    text = drawing.macro(INVERTER)

    # the loose gate joins, 0.896 + 0.10 x 0.40
    assert "ANTENNAGATEAREA 0.936 LAYER Metal1 ;" in pins(text)["A"]
    assert rectangles(pins(text)["A"]) == {
        "Metal1": {(0.2, 2.9, 0.56, 3.5), (1.5, 2.9, 1.85, 3.4)},
        "Via1": {(0.285, 3.105, 0.475, 3.295), (1.58, 3.105, 1.77, 3.295)},
        "Metal2": {(0.2, 3.05, 1.8, 3.35)},
    }


# pin order

@pytest.mark.parametrize("order", [["A", "Y", "VDD", "VSS"], ["VSS", "Y", "VDD", "A"]])
def test_pin_order_follows_ports(order):
    table = {port.name: port for port in INVERTER}
    text = inverter().macro([table[name] for name in order])
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == order


# failing inputs

def test_port_without_label():
    with pytest.raises(InputError, match=r"\bB\b"):
        inverter().macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def test_label_on_no_metal():
    drawing = inverter()
    drawing.label("Metal1", "B", 1.70, 3.80)
    with pytest.raises(InputError, match=r"\bB\b"):
        drawing.macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def gated_pad(drawing):
    # Metal1 pad on a contacted gate 0.10 x 0.30
    drawing.box("Metal1", 1.55, 3.60, 1.85, 4.00)
    drawing.box("GatPoly", 1.60, 3.65, 1.80, 3.95)
    drawing.box("Cont", 1.62, 3.72, 1.78, 3.88)
    drawing.box("Activ", 1.70, 3.40, 1.90, 4.20)


def test_label_on_the_metal_edge_counts():
    drawing = inverter()
    gated_pad(drawing)
    drawing.label("Metal1", "B", 1.85, 3.80)
    assert "PIN B" in drawing.macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def test_label_one_nm_off_the_metal_edge():
    drawing = inverter()
    drawing.box("Metal1", 1.55, 3.60, 1.85, 4.00)
    drawing.label("Metal1", "B", 1.851, 3.80)
    with pytest.raises(InputError, match=r"\bB\b"):
        drawing.macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def test_label_on_the_pin_edge_counts():
    drawing = inverter()
    gated_pad(drawing)
    drawing.box("Metal1.pin", 1.60, 3.70, 1.80, 3.90)
    drawing.label("Metal1", "B", 1.80, 3.80, pin=False)
    assert "PIN B" in drawing.macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def test_label_one_grid_step_off_the_pin_edge():
    drawing = inverter()
    gated_pad(drawing)
    drawing.box("Metal1.pin", 1.60, 3.70, 1.80, 3.90)
    drawing.label("Metal1", "B", 1.805, 3.80, pin=False)
    with pytest.raises(CheckFailed, match=r"yd_test: label of pin B at 1.805 3.800 lies outside every Metal1.pin"):
        drawing.macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def test_label_with_no_pin_shape():
    drawing = metal2_pin()
    drawing.cell.clear(drawing.layout.layer(*LAYERS["Metal2.pin"]))
    with pytest.raises(CheckFailed, match=r"yd_test: label of pin B .* Metal2.pin"):
        drawing.macro([Port("B", "INPUT", "SIGNAL"), *RAILS])


def test_label_in_a_pin_of_the_other_metal():
    drawing = metal2_pin()
    drawing.cell.clear(drawing.layout.layer(*LAYERS["Metal2.pin"]))
    drawing.box("Metal1.pin", 1.00, 2.40, 1.20, 2.60)
    with pytest.raises(CheckFailed, match=r"\bB\b.*Metal2.pin"):
        drawing.macro([Port("B", "INPUT", "SIGNAL"), *RAILS])


def test_metal2_label_on_metal1_only():
    drawing = inverter()
    drawing.label("Metal2", "B", 1.25, 2.00)
    with pytest.raises(InputError, match=r"\bB\b.*Metal2"):
        drawing.macro([*INVERTER, Port("B", "INPUT", "SIGNAL")])


def test_label_not_in_ports_on_a_pin_shape():
    drawing = inverter()
    drawing.box("Metal1", 1.55, 3.60, 1.85, 4.00)
    drawing.label("Metal1", "B", 1.70, 3.80)
    with pytest.raises(InputError, match=r"label B lies on a pin shape but is not a port"):
        drawing.macro(INVERTER)


def test_inner_label_keeps_its_metal_as_obstruction():
    drawing = inverter()
    drawing.box("Metal1", 1.55, 3.60, 1.85, 4.00)
    drawing.label("Metal1", "m0", 1.70, 3.80, pin=False)
    text = drawing.macro(INVERTER)
    assert "m0" not in pins(text)
    assert rectangles(obstruction(text)) == {"Metal1": {(1.55, 3.6, 1.85, 4.0)}}


def test_inner_label_on_a_port_net():
    drawing = inverter()
    drawing.label("Metal1", "m0", 1.25, 2.00, pin=False)
    with pytest.raises(InputError, match=r"inner label m0 .* port Y"):
        drawing.macro(INVERTER)


def test_inner_label_on_two_nets():
    drawing = inverter()
    drawing.box("Metal1", 1.55, 3.60, 1.85, 4.00)
    drawing.label("Metal1", "m0", 1.70, 3.80, pin=False)
    drawing.box("Metal1", 1.55, 2.00, 1.85, 2.40)
    drawing.label("Metal1", "m0", 1.70, 2.20, pin=False)
    with pytest.raises(InputError, match=r"inner net m0 .* two separate nets"):
        drawing.macro(INVERTER)


def test_inner_label_on_no_metal():
    drawing = inverter()
    drawing.label("Metal1", "m0", 1.70, 3.80, pin=False)
    with pytest.raises(InputError, match=r"label m0 .* on no Metal1"):
        drawing.macro(INVERTER)


def test_two_port_labels_on_one_net():
    drawing = inverter()
    drawing.label("Metal1", "B", 1.25, 2.00)
    with pytest.raises(InputError, match=r"\bY\b.*\bB\b|\bB\b.*\bY\b"):
        drawing.macro([*INVERTER, Port("B", "OUTPUT", "SIGNAL")])


def test_one_port_labelled_on_two_nets():
    drawing = inverter()
    drawing.box("Metal1", 1.55, 3.60, 1.85, 4.00)
    drawing.label("Metal1", "A", 1.70, 3.80)
    with pytest.raises(InputError, match=r"\bA\b"):
        drawing.macro(INVERTER)


def test_no_boundary():
    drawing = Drawing(boundary=False)
    drawing.box("Metal1", 0, -0.22, WIDTH, 0.22)
    drawing.label("Metal1", "VSS", 0.10, 0)
    with pytest.raises(InputError, match="prBoundary"):
        drawing.macro([Port("VSS", "INOUT", "GROUND")])


def test_two_boundaries():
    drawing = inverter()
    drawing.box("prBoundary", 0, 0, 0.48, HEIGHT)
    with pytest.raises(InputError, match="prBoundary"):
        drawing.macro(INVERTER)


def test_unknown_direction():
    with pytest.raises(InputError, match=r"\bA\b"):
        inverter().macro([Port("A", "IN", "SIGNAL"), *INVERTER[1:]])


def test_unknown_cell():
    with pytest.raises(InputError, match="yd_missing"):
        lef.macro(inverter().layout, "yd_missing", LAYERS, INVERTER, SITE)


# library file

def test_site_block():
    assert lef.site(SITE, 0.48, 6.72) == (
        f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 6.720 ;\nEND {SITE}"
    )


def test_library_file(tmp_path):
    header = "# generated by yarrow-deck cells from rules/sg13g2_hv.toml; do not edit"
    path = tmp_path / "yarrow.lef"
    lef.write(path, header, [lef.site(SITE, 0.48, 6.72), inverter().macro(INVERTER)])
    text = path.read_text()
    lines = text.splitlines()
    assert lines[:4] == [header, "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n" in text
    assert text.index(f"SITE {SITE}") < text.index("MACRO yd_test") < text.index("END yd_test")
    assert text.endswith("END yd_test\n\nEND LIBRARY\n")


def test_labels_and_boundary_of_a_part_are_not_the_cell_s():
    drawing = rails()
    part = drawing.layout.create_cell("yd_part")
    for layer, box in (("prBoundary", (0, 0, 960, 6720)), ("Metal1", (300, 2000, 600, 3000)),
                       ("Metal1.pin", (300, 2000, 600, 3000))):
        part.shapes(drawing.layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    part.shapes(drawing.layout.layer(*LAYERS["Metal1.text"])).insert(db.Text("Z", db.Trans(db.Vector(450, 2500))))
    drawing.cell.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Vector(480, 0))))
    text = drawing.macro(RAILS)
    assert "SIZE 1.920 BY 6.720" in text
    assert "OBS\n    LAYER Metal1 ;\n      RECT 0.780 2.000 1.080 3.000 ;" in text
