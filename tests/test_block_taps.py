from pathlib import Path

import klayout.db as db
import pytest

from yarrow_deck import block_taps
from yarrow_deck.errors import CheckFailed, InputError

CASES = Path(__file__).resolve().parent / "cases/block_taps"
LEF = CASES / "cells.lef"
BLOCK = CASES / "block.def.txt"


def write_gds(path, inner_tap=14.40):
    """Outlines of the case cells, and rstsync_hv as two flip-flops with a tap at inner_tap (None for none)."""
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(189, 4)
    cells = {}
    for name, width in [("tap_hv", 0.96), ("inv_hv_1", 1.44), ("dfrbp_hv_1", 14.40), ("rstsync_hv", 29.76)]:
        cells[name] = layout.create_cell(name)
        cells[name].shapes(boundary).insert(db.DBox(0, 0, width, 6.72))
    composed = cells["rstsync_hv"]
    flop = cells["dfrbp_hv_1"].cell_index()
    composed.insert(db.DCellInstArray(flop, db.DTrans(0, 0)))
    composed.insert(db.DCellInstArray(flop, db.DTrans(15.36, 0)))
    if inner_tap is not None:
        composed.insert(db.DCellInstArray(cells["tap_hv"].cell_index(), db.DTrans(inner_tap, 0)))
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return write_gds(tmp_path / "cells.gds")


def run(def_path, gds, distance=10.08):
    return block_taps.main([str(def_path), "--lef", str(LEF), "--gds", str(gds), "--distance", str(distance)])


def edited(tmp_path, old, new, source=BLOCK):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.def"
    path.write_text(text.replace(old, new))
    return path


def test_each_row_reach(gds):
    units, found = block_taps.reach(BLOCK, [LEF], gds, "tap_hv")
    assert units == 1000
    assert [(item.row.name, item.taps, item.distance, item.cell) for item in found] == [
        ("ROW_0", 5, 7200, "sync"),
        ("ROW_1", 3, 10080, "ff0"),
        ("ROW_2", 3, 8160, "ff1"),
    ]


def test_at_the_distance_passes(gds, capsys):
    assert run(BLOCK, gds) == 0
    assert "farthest 10.08 um, ff0 in row ROW_1" in capsys.readouterr().out


def test_just_past_the_distance_fails(tmp_path, gds, capsys):
    path = edited(tmp_path, "tap_1 tap_hv + FIXED ( 21120 6720 )", "tap_1 tap_hv + FIXED ( 21122 6720 )")
    assert run(path, gds) == 1
    assert "ff0 in row ROW_1 reaches 10.081 um" in capsys.readouterr().err
    assert run(path, gds, distance=10.081) == 0
    half = edited(tmp_path, "tap_1 tap_hv + FIXED ( 21120 6720 )", "tap_1 tap_hv + FIXED ( 21121 6720 )")
    assert run(half, gds) == 1


def test_worst_row_and_cell_in_either_order(tmp_path, gds, capsys):
    lines = BLOCK.read_text().splitlines()
    rows = [i for i, line in enumerate(lines) if line.startswith("ROW ")]
    components = [i for i, line in enumerate(lines) if line.startswith("    - ")]
    for indexes in (rows, components):
        block = [lines[i] for i in indexes]
        for i, line in zip(indexes, reversed(block)):
            lines[i] = line
    path = tmp_path / "reversed.def"
    path.write_text("\n".join(lines) + "\n")

    _, found = block_taps.reach(path, [LEF], gds, "tap_hv")
    assert [(item.row.name, item.distance, item.cell) for item in found] == [
        ("ROW_2", 8160, "ff1"), ("ROW_1", 10080, "ff0"), ("ROW_0", 7200, "sync")]
    assert run(path, gds) == 0
    assert "farthest 10.08 um, ff0 in row ROW_1" in capsys.readouterr().out

    # the inverter made the farthest cell of its row
    path = edited(tmp_path, "inv0 inv_hv_1 + PLACED ( 23040 6720 )", "inv0 inv_hv_1 + PLACED ( 33600 6720 )")
    _, found = block_taps.reach(path, [LEF], gds, "tap_hv")
    assert (found[1].distance, found[1].cell) == (10080, "ff0")
    path = edited(tmp_path, "ff0 dfrbp_hv_1 + PLACED ( 3840 6720 )", "ff0 dfrbp_hv_1 + PLACED ( 960 6720 )")
    path = edited(tmp_path, "tap_1 tap_hv + FIXED ( 21120 6720 )", "tap_1 tap_hv + FIXED ( 15360 6720 )", path)
    _, found = block_taps.reach(path, [LEF], gds, "tap_hv")
    assert (found[1].distance, found[1].cell) == (8160, "inv0")


def test_composed_cell_counts_its_own_tap(tmp_path):
    assert run(BLOCK, write_gds(tmp_path / "untapped.gds", inner_tap=None)) == 1
    units, found = block_taps.reach(BLOCK, [LEF], write_gds(tmp_path / "untapped.gds", None), "tap_hv")
    assert (found[0].distance, found[0].cell) == (14880, "sync")


def test_mirrored_composed_cell(tmp_path):
    gds = write_gds(tmp_path / "offset.gds", inner_tap=4.80)
    mirrored = CASES / "mirrored.def.txt"
    _, found = block_taps.reach(mirrored, [LEF], gds, "tap_hv")
    assert (found[0].distance, found[0].x) == (12000, 18720)
    path = edited(tmp_path, "sync rstsync_hv + FIXED ( 960 0 ) N", "sync rstsync_hv + FIXED ( 960 0 ) FN", mirrored)
    _, found = block_taps.reach(path, [LEF], gds, "tap_hv")
    assert (found[0].distance, found[0].x) == (12000, 12960)


def test_composed_cell_needs_fixed_end_taps(tmp_path, gds):
    path = edited(tmp_path, "sync_tap_left tap_hv + FIXED ( 3360 0 )", "sync_tap_left tap_hv + FIXED ( 2880 0 )")
    with pytest.raises(CheckFailed, match="sync .rstsync_hv. has no tap_hv against its left end"):
        block_taps.reach(path, [LEF], gds, "tap_hv")
    path = edited(tmp_path, "sync_tap_right tap_hv + FIXED ( 34080 0 )", "sync_tap_right tap_hv + FIXED ( 34560 0 )")
    with pytest.raises(CheckFailed, match="against its right end"):
        block_taps.reach(path, [LEF], gds, "tap_hv")
    path = edited(tmp_path, "sync rstsync_hv + FIXED", "sync rstsync_hv + PLACED")
    with pytest.raises(CheckFailed, match="sync .rstsync_hv. is PLACED, not FIXED"):
        block_taps.reach(path, [LEF], gds, "tap_hv")
    assert run(path, gds) == 1


def test_overlap_fails(tmp_path, gds):
    path = edited(tmp_path, "inv1 inv_hv_1 + PLACED ( 960 13440 )", "inv1 inv_hv_1 + PLACED ( 480 13440 )")
    with pytest.raises(CheckFailed, match="end_2_left and inv1 overlap"):
        block_taps.reach(path, [LEF], gds, "tap_hv")
    assert run(path, gds) == 1


def test_row_without_taps_fails(tmp_path, gds):
    path = edited(tmp_path, "COMPONENTS 15 ;", "COMPONENTS 13 ;")
    text = path.read_text().replace("    - end_2_left tap_hv + FIXED ( 0 13440 ) N ;\n", "")
    path.write_text(text.replace("    - tap_2 tap_hv + FIXED ( 20160 13440 ) N ;\n", "").replace(
        "    - end_2_right tap_hv + FIXED ( 37440 13440 ) FN ;\n", "    - x inv_hv_1 + PLACED ( 36960 13440 ) N ;\n"))
    with pytest.raises(CheckFailed, match="row ROW_2 holds cells and no tap_hv"):
        block_taps.reach(path, [LEF], gds, "tap_hv")


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 15 ;", "COMPONENTS 16 ;", "declares 16 and lists 15"),
    ("+ PLACED ( 960 13440 ) N ;", "+ UNPLACED ;", "inv1 .inv_hv_1. is not placed"),
    ("inv1 inv_hv_1", "inv1 nand2_hv_1", "no LEF macro for nand2_hv_1"),
    ("( 22080 13440 )", "( 22080 13000 )", "ff1 .dfrbp_hv_1. at .22080, 13000. lies in no row"),
    ("( 22080 13440 )", "( 24480 13440 )", "lies in no row"),
    ("ROW ROW_1 site 0 6720 FS DO 80 BY 1", "ROW ROW_1 site 0 6720 FS DO 80 BY 2", "cannot read row"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("END COMPONENTS", "END COMPS", "no COMPONENTS section"),
    ("    - inv1 inv_hv_1", "    inv1 inv_hv_1", "cannot read component"),
])
def test_garbled_def_is_an_input_error(tmp_path, gds, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(InputError, match=message):
        block_taps.reach(path, [LEF], gds, "tap_hv")
    assert run(path, gds) == 2


def test_missing_or_wrong_inputs(tmp_path, gds):
    assert run(tmp_path / "none.def", gds) == 2
    assert run(BLOCK, tmp_path / "none.gds") == 2
    (tmp_path / "garbled.gds").write_bytes(b"not a stream")
    assert run(BLOCK, tmp_path / "garbled.gds") == 2

    layout = db.Layout()
    layout.create_cell("tap_hv")
    layout.write(str(tmp_path / "short.gds"))
    with pytest.raises(InputError, match="no cell dfrbp_hv_1"):
        block_taps.reach(BLOCK, [LEF], tmp_path / "short.gds", "tap_hv")

    lef = tmp_path / "sizeless.lef"
    lef.write_text(LEF.read_text().replace("  SIZE 1.440 BY 6.720 ;\n", ""))
    with pytest.raises(InputError, match="macro inv_hv_1 has no SIZE"):
        block_taps.reach(BLOCK, [lef], gds, "tap_hv")
    with pytest.raises(InputError, match="no LEF macro tap_hv"):
        block_taps.reach(BLOCK, [LEF], gds, "tap_hv_2")
