import json
import math

import gdstk
import pytest

from yarrow_deck import spacing
from yarrow_deck.errors import InputError

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0)}


class Sketch:
    """Rectangles and Metal1 labels of one cell, in nm."""

    def __init__(self):
        self.shapes = []
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def contact(self, x, y, net=None, metal=True):
        self.add("Cont", x - 80, y - 80, x + 80, y + 80)
        if metal:
            self.add("Metal1", x - 200, y - 200, x + 200, y + 200)
        if net:
            self.labels.append((net, x, y))

    def terminal(self, net, x0, y0, x1, y1):
        self.add("Activ", x0, y0, x1, y1)
        self.contact((x0 + x1) // 2, (y0 + y1) // 2, net)

    def ptap(self, x0, y0, x1, y1):
        self.add("Activ", x0, y0, x1, y1)
        self.add("pSD", x0 - 100, y0 - 100, x1 + 100, y1 + 100)

    def write(self, path, name="cell", shapes=None):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in self.shapes if shapes is None else shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        for text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=8, texttype=25))
        library.write_gds(str(path))
        return path


def transistor(sketch):
    """An nmos strip from x 0 to 6000 with a 400 nm gate in the middle and the source labelled s."""
    sketch.add("Activ", 0, 0, 6000, 1000)
    sketch.add("GatPoly", 2800, -300, 3200, 1300)
    sketch.contact(1000, 500, "s")


def strip_between_taps(sketch):
    """An nmos strip from x 0 to 12000, with ptaps 2000 nm to its left and 4000 nm to its right."""
    sketch.add("Activ", 0, 0, 12000, 1000)
    sketch.add("GatPoly", 5000, -300, 5400, 1300)
    sketch.ptap(-2600, 0, -2000, 1000)
    sketch.ptap(16000, 0, 16600, 1000)


def test_pair_distances_by_hand(tmp_path):
    sketch = Sketch()
    sketch.terminal("a", -2000, -2000, 0, 0)
    sketch.terminal("b", 3000, 4000, 5000, 6000)
    sketch.add("Activ", 10000, 0, 16000, 1000)
    sketch.add("GatPoly", 12800, -300, 13200, 1300)
    sketch.contact(11000, 500, "s")
    sketch.contact(15000, 500, "d")

    found = spacing.measure(sketch.write(tmp_path / "pairs.gds"), "cell", [["a", "b"], ["d", "s"]])
    assert found["cell"] == "cell"
    assert [pair["nets"] for pair in found["pairs"]] == [["a", "b"], ["d", "s"]]
    diagonal, straight = (pair["distance_nm"] for pair in found["pairs"])
    assert diagonal == pytest.approx(math.hypot(3000 - 0, 4000 - 0), abs=1e-6)
    assert straight == pytest.approx(13200 - 12800, abs=1e-6)

    assert found["taps"] == []
    assert found["taps_note"] == "holds no tap"


def test_farthest_tap_by_hand(tmp_path):
    sketch = Sketch()
    strip_between_taps(sketch)

    # pmos with one ntap up and to the left, so its far corner counts
    sketch.add("NWell", -1000, 3000, 13000, 8000)
    sketch.add("Activ", 0, 5000, 12000, 6000)
    sketch.add("pSD", -500, 4500, 12500, 6500)
    sketch.add("GatPoly", 5000, 4700, 5400, 6300)
    sketch.add("Activ", -600, 7000, -200, 7400)

    found = spacing.measure(sketch.write(tmp_path / "taps.gds"), "cell")
    assert [(item["kind"], item["box"]) for item in found["taps"]] == [
        ("nmos", [0, 0, 12000, 1000]), ("pmos", [0, 5000, 12000, 6000])]
    ridge = (16000 - -2000) / 2
    corner = math.hypot(12000 - -200, 7000 - 5000)
    assert found["taps"][0]["farthest_nm"] == pytest.approx(ridge, abs=spacing.TOLERANCE)
    assert found["taps"][1]["farthest_nm"] == pytest.approx(corner, abs=spacing.TOLERANCE)
    assert found["taps_note"] is None


@pytest.mark.parametrize("nearer", ["first", "last"])
def test_least_pair_distance_in_either_order(tmp_path, nearer):
    sketch = Sketch()
    sketch.terminal("a", -2000, 0, -1000, 1000)
    sketch.terminal("b", 0, 0, 1000, 1000)
    sketch.terminal(None, 4000, 0, 5000, 1000)
    for box in [(-1700, 300, -1300, 2500), (4300, 300, 4700, 2500), (-1700, 2100, 4700, 2500)]:
        sketch.add("Metal1", *box)
    shapes = sketch.shapes if nearer == "first" else sketch.shapes[::-1]

    found = spacing.measure(sketch.write(tmp_path / "order.gds", shapes=shapes), "cell", [["a", "b"]])
    assert found["pairs"][0]["distance_nm"] == pytest.approx(0 - -1000, abs=1e-6)


@pytest.mark.parametrize("taps", ["left tap first", "right tap first"])
@pytest.mark.parametrize("diffusions", ["long strip first", "short strip first"])
def test_farthest_tap_in_either_order(tmp_path, taps, diffusions):
    sketch = Sketch()
    strip_between_taps(sketch)
    sketch.add("Activ", 13000, 0, 15000, 1000)
    sketch.add("GatPoly", 13800, -300, 14200, 1300)
    shapes = sketch.shapes
    strip, gate, left, left_psd, right, right_psd, short, short_gate = shapes
    if taps == "right tap first":
        shapes = [strip, gate, right, right_psd, left, left_psd, short, short_gate]
    if diffusions == "short strip first":
        shapes = [short, short_gate] + shapes[2:6] + [strip, gate]

    found = spacing.measure(sketch.write(tmp_path / "order.gds", shapes=shapes), "cell")
    assert [item["box"] for item in found["taps"]] == [[0, 0, 12000, 1000], [13000, 0, 15000, 1000]]
    assert [item["farthest_nm"] for item in found["taps"]] == pytest.approx(
        [(16000 - -2000) / 2, 16000 - 13000], abs=spacing.TOLERANCE)


def test_drain_joined_through_gatpoly(tmp_path):
    sketch = Sketch()
    transistor(sketch)

    # the drain contact straddles the Activ edge and lands on a poly strip, with no Metal1 of its own
    sketch.contact(5000, 1000, metal=False)
    sketch.add("GatPoly", 4800, 1000, 5200, 3000)
    sketch.contact(5000, 2800, "d")

    found = spacing.measure(sketch.write(tmp_path / "jumper.gds"), "cell", [["s", "d"]])
    assert found["pairs"][0]["distance_nm"] == pytest.approx(3200 - 2800, abs=1e-6)


def test_gate_does_not_join_its_diffusion(tmp_path):
    sketch = Sketch()
    transistor(sketch)
    sketch.add("GatPoly", 2800, 1300, 3200, 3000)
    sketch.contact(3000, 2800, "g")

    with pytest.raises(InputError, match="net g in cell cell reaches no source/drain diffusion"):
        spacing.measure(sketch.write(tmp_path / "gate.gds"), "cell", [["g", "s"]])


def test_via1_and_metal2_join(tmp_path):
    sketch = Sketch()
    sketch.terminal(None, -2000, 0, -1000, 1000)
    sketch.terminal("b", 0, 0, 1000, 1000)
    sketch.terminal("a", 4000, 0, 5000, 1000)
    sketch.add("Via1", -1580, 420, -1420, 580)
    sketch.add("Via1", 4420, 420, 4580, 580)
    sketch.add("Metal2", -1700, 300, 4700, 700)

    found = spacing.measure(sketch.write(tmp_path / "metal2.gds"), "cell", [["a", "b"]])
    assert found["pairs"][0]["distance_nm"] == pytest.approx(0 - -1000, abs=1e-6)
    assert found["taps"] == []
    assert found["taps_note"] == "holds no transistor"


@pytest.mark.parametrize("tap", ["ntap in another NWell", "ptap only"])
def test_pmos_without_its_own_tap(tmp_path, tap):
    sketch = Sketch()
    sketch.add("NWell", 0, 0, 6000, 3000)
    sketch.add("Activ", 1000, 1000, 5000, 2000)
    sketch.add("pSD", 500, 500, 5500, 2500)
    sketch.add("GatPoly", 2800, 700, 3200, 2300)
    if tap == "ntap in another NWell":
        sketch.add("NWell", 8000, 0, 12000, 3000)
        sketch.add("Activ", 9000, 1000, 9600, 2000)
    else:
        sketch.ptap(9000, 1000, 9600, 2000)

    found = spacing.measure(sketch.write(tmp_path / "well.gds"), "cell")
    assert found["taps"] == [{"kind": "pmos", "box": [1000, 1000, 5000, 2000], "farthest_nm": None}]
    assert found["taps_note"] is None


@pytest.fixture
def cell_gds(tmp_path):
    sketch = Sketch()
    transistor(sketch)
    sketch.contact(5000, 500, "d")
    return sketch.write(tmp_path / "cell.gds")


def test_command_line_measures_the_cell_pairs(tmp_path, cell_gds, capsys):
    pairs = tmp_path / "pairs.toml"
    pairs.write_text('[other]\nclass = "plain"\npairs = [["x", "y"]]\n\n'
                     '[cell]\nclass = "interleaved"\npairs = [["s", "d"]]\n')
    assert spacing.main([str(cell_gds), "--cell", "cell", "--pairs", str(pairs)]) == 0
    printed = json.loads(capsys.readouterr().out)
    assert printed == spacing.measure(cell_gds, "cell", [["s", "d"]])
    assert printed["pairs"] == [{"nets": ["s", "d"], "distance_nm": pytest.approx(400, abs=1e-6)}]


@pytest.mark.parametrize("case, message", [
    ("missing file", "cannot read .*none.gds: no such file"),
    ("not a GDS", "not a GDS stream"),
    ("missing cell", "no cell other"),
    ("unlabelled net", "cell cell holds no label x on Metal1"),
], ids=["missing file", "not a GDS", "missing cell", "unlabelled net"])
def test_bad_input_fails(tmp_path, cell_gds, capsys, case, message):
    gds, cell, pairs = cell_gds, "cell", []
    if case == "missing file":
        gds = tmp_path / "none.gds"
    elif case == "not a GDS":
        gds = tmp_path / "text.gds"
        gds.write_bytes(b"not a stream")
    elif case == "missing cell":
        cell = "other"
    else:
        pairs = [["s", "x"]]

    with pytest.raises(InputError, match=message):
        spacing.measure(gds, cell, pairs)
    if not pairs:
        assert spacing.main([str(gds), "--cell", cell]) == 2
        assert capsys.readouterr().err.startswith("spacing: error: ")


@pytest.mark.parametrize("text, message", [
    ('[cell]\nclass = interleaved\npairs = [["s", "d"]]\n', r"not valid TOML: Invalid value \(at line 2, column 9\)"),
    ('[other]\nclass = "interleaved"\npairs = [["s", "d"]]\n', r"no table \[cell\]"),
    ('[cell]\nclass = "interleaved"\npairs = [["s", "d", "x"]]\n', "pairs must be a list of two different net names each"),
], ids=["TOML error", "no table for the cell", "three names in a pair"])
def test_garbled_pairs_file_fails(tmp_path, cell_gds, capsys, text, message):
    path = tmp_path / "pairs.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        spacing.read_pairs(path, "cell")
    assert spacing.main([str(cell_gds), "--cell", "cell", "--pairs", str(path)]) == 2
    assert capsys.readouterr().err.startswith("spacing: error: ")
