import json
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from yarrow_deck import cli, hardening, spacing
from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/hardening"
PAIRS = CASES / "pairs.toml"
EXPECTED = {case["cell"]: case for case in tomllib.loads((CASES / "cases.toml").read_text())["case"]}
ROWS = ROOT / "build/rows.gds"
ONE_DBU_UM = 0.001


def load_cases():
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("hardening") / "cases.gds"
    load_cases().write(path)
    return path


@pytest.fixture(scope="module")
def deck(cases_gds):
    report = cases_gds.parent / "hard.json"
    return hardening.run(cases_gds, report, PAIRS), report


def verdict(text):
    return "not judged" if text.startswith("not judged") else text


def test_cases_table_matches_the_generator():
    figures = load_cases().expected()
    assert sorted(figures) == sorted(EXPECTED)
    pairs = tomllib.loads(PAIRS.read_text())
    for cell, drawn in figures.items():
        assert drawn["class"] == pairs[cell]["class"]
        assert drawn["pairs"] == pairs[cell]["pairs"]
        assert drawn["pair_distance_um"] == EXPECTED[cell]["pair_distance_um"]
        assert drawn["farthest_tap_um"] == [None if value == "none" else value
                                            for value in EXPECTED[cell]["farthest_tap_um"]]


def test_every_case_is_drawn(cases_gds):
    layout = db.Layout()
    layout.read(str(cases_gds))
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(EXPECTED)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_case_verdicts_and_figures(deck, cell):
    summary, _ = deck
    result = summary["cells"][cell]
    case = EXPECTED[cell]
    for check in hardening.CHECKS:
        assert verdict(result[check]["verdict"]) == case[check], (cell, check, result[check]["verdict"])

    distances = [entry["distance_um"] for entry in result["pairs"]["items"]]
    assert distances == pytest.approx(case["pair_distance_um"], abs=0.0002)

    farthest = [entry["farthest_um"] for entry in result["taps"]["items"]]
    wanted = case["farthest_tap_um"]
    assert [value is None for value in farthest] == [value == "none" for value in wanted]
    assert [value for value in farthest if value is not None] == pytest.approx(
        [value for value in wanted if value != "none"], abs=0.0002)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_deck_agrees_with_spacing(deck, cases_gds, cell):
    summary, _ = deck
    result = summary["cells"][cell]
    pairs = spacing.read_pairs(PAIRS, cell)
    independent = spacing.measure(cases_gds, cell, pairs)
    assert_agree(result, independent)


def assert_agree(result, independent):
    deck_pairs = [entry["distance_um"] for entry in result["pairs"]["items"]]
    own_pairs = [entry["distance_nm"] / 1000 for entry in independent["pairs"]]
    assert deck_pairs == pytest.approx(own_pairs, abs=ONE_DBU_UM)

    deck_taps = result["taps"]["items"]
    own_taps = independent["taps"]
    assert len(deck_taps) == len(own_taps)
    for mine, theirs in zip(deck_taps, own_taps):
        assert mine["box_um"] == pytest.approx([value / 1000 for value in theirs["box"]], abs=1e-6)
        if theirs["farthest_nm"] is None:
            assert mine["farthest_um"] is None
        else:
            assert mine["farthest_um"] == pytest.approx(theirs["farthest_nm"] / 1000, abs=ONE_DBU_UM)


def test_deck_agrees_with_spacing_on_check_rows(tmp_path):
    assert ROWS.is_file(), "build/rows.gds is missing; run make first"
    summary = hardening.run(ROWS, tmp_path / "rows.json", None)
    for cell, result in summary["cells"].items():
        independent = spacing.measure(ROWS, cell)
        assert len(result["taps"]["items"]) > 0
        assert_agree(result, independent)
    assert summary["verdict"] == "pass"


DICE_PAIRS = ROOT / "pairs/dice_sync.toml"


@pytest.mark.parametrize("cell", sorted(tomllib.loads(DICE_PAIRS.read_text())))
def test_deck_agrees_with_spacing_on_the_dice_cells(tmp_path, cell):
    gds = ROOT / f"build/gds/{cell}.gds"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing; run make first"
    summary = hardening.run(gds, tmp_path / "dice.json", DICE_PAIRS)
    result = summary["cells"][cell]
    assert len(result["pairs"]["items"]) == 4
    assert_agree(result, spacing.measure(gds, cell, spacing.read_pairs(DICE_PAIRS, cell)))
    assert summary["verdict"] == "pass"


@pytest.mark.xfail(strict=True, reason="rstsync_hv alone fails the taps check, 15.91 um from its own tap_hv, "
                   "because a composed cell relies on the taps placed against its ends "
                   "(pending yarrow-deck:deck:composed_taps)")
def test_library_gds_passes(tmp_path):
    library = ROOT / "build/cells.gds"
    assert library.is_file(), "build/cells.gds is missing; run make first"
    summary = hardening.run(library, tmp_path / "cells.json")
    cells = summary["cells"]
    assert cells["inv_hv_1"]["taps"]["verdict"] == "not judged: holds no tap, judged in the check rows"
    for fill in ("fill_hv_1", "fill_hv_2", "fill_hv_4"):
        assert cells[fill]["taps"]["verdict"] == "not judged: holds no transistor"
    assert summary["failed"] == []


def test_report_gives_every_measured_value(deck):
    summary, report = deck
    assert json.loads(report.read_text()) == summary
    ring = summary["cells"]["ring_closed"]
    assert [entry["state"] for entry in ring["rings"]["items"]] == [
        "inside a closed ptap ring", "inside a closed ntap ring"]
    plain = summary["cells"]["pair_plain"]
    assert plain["pairs"]["items"][0]["verdict"] == "not judged: class plain"
    assert plain["rings"]["verdict"] == "not judged: not a ring cell"
    assert summary["cells"]["tap_none"]["taps"]["verdict"] == "not judged: holds no tap, judged in the check rows"
    assert summary["cells"]["tap_no_transistor"]["taps"]["verdict"] == "not judged: holds no transistor"
    assert summary["verdict"] == "fail"


def test_marker_database_holds_the_failing_shapes(deck):
    summary, report = deck
    database = rdb.ReportDatabase()
    database.load(str(report.with_suffix(".lyrdb")))
    cells = {cell.rdb_id(): cell.name() for cell in database.each_cell()}
    categories = {category.rdb_id(): category.name() for category in database.each_category()}
    shapes = {}
    for item in database.each_item():
        kinds = [value for value in item.each_value() if not value.is_string()]
        texts = [value.string() for value in item.each_value() if value.is_string()]
        shapes.setdefault((cells[item.cell_id()], categories[item.category_id()]), []).append((kinds, texts))

    pair = shapes[("pair_straight_4995", "pairs")]
    assert "verdict=fail" in pair[0][1]
    edge_pair = pair[0][0][0].edge_pair()
    assert edge_pair.distance() == pytest.approx(4.995, abs=1e-6)

    tap = shapes[("tap_single_10005", "taps")]
    assert "verdict=fail" in tap[0][1]
    outside = [value.polygon() for value in tap[0][0][1:]]
    assert outside, "no marker for the Activ beyond the limit"
    assert sum(polygon.area() for polygon in outside) > 0


def one_cell(cases_gds, cell, path):
    layout = db.Layout()
    layout.read(str(cases_gds))
    keep = layout.cell(cell).cell_index()
    for top in list(layout.top_cells()):
        if top.cell_index() != keep:
            layout.delete_cell_rec(top.cell_index())
    layout.write(str(path))
    return path


def test_exit_codes(cases_gds, tmp_path):
    # a pairs file of no cell, as the library's declares cells that these cases lack
    none = tmp_path / "none.toml"
    none.write_text("")
    assert run_cli(tmp_path, one_cell(cases_gds, "tap_single_9995", tmp_path / "pass.gds"), none) == 0
    assert run_cli(tmp_path, one_cell(cases_gds, "tap_single_10005", tmp_path / "fail.gds"), none) == 1


def test_default_pairs_file_needs_its_cells(cases_gds, tmp_path, capsys):
    assert run_cli(tmp_path, one_cell(cases_gds, "tap_single_9995", tmp_path / "pass.gds")) == 2
    assert "dicesync_hv_plain" in capsys.readouterr().err


def run_cli(tmp_path, gds, pairs=None):
    argv = ["drc", str(gds), "--deck", "hardening", "--report", str(tmp_path / "out.json")]
    if pairs:
        argv += ["--pairs", str(pairs)]
    return cli.main(argv)


def test_missing_gds_exits_2(tmp_path, capsys):
    assert run_cli(tmp_path, tmp_path / "none.gds") == 2
    assert "cannot read GDS" in capsys.readouterr().err


def test_unreadable_gds_exits_2(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is not a stream file\n" * 10)
    assert run_cli(tmp_path, path) == 2
    assert "cannot read GDS" in capsys.readouterr().err


def test_garbled_pairs_file_exits_2_with_line(cases_gds, tmp_path, capsys):
    path = tmp_path / "pairs.toml"
    path.write_text('[pair_plain]\nclass = "plain"\npairs = [["a", b]]\n')
    assert run_cli(tmp_path, cases_gds, path) == 2
    assert f"{path}: not valid TOML: Invalid value (at line 3, column 16)" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ('[pair_plain]\nclass = "lattice"\npairs = []\n', "class must be one of"),
    ('[pair_plain]\nclass = "plain"\npairs = [["a", "a"]]\n', "two different net names"),
    ('[pair_plain]\nclass = "plain"\npairs = []\nspacing = 3\n', "unknown keys spacing"),
])
def test_wrong_pairs_table_exits_2(cases_gds, tmp_path, capsys, text, message):
    path = tmp_path / "pairs.toml"
    path.write_text(text)
    assert run_cli(tmp_path, cases_gds, path) == 2
    assert message in capsys.readouterr().err


def test_pairs_cell_missing_from_gds_exits_2(cases_gds, tmp_path, capsys):
    path = tmp_path / "pairs.toml"
    path.write_text('[nokit_cell]\nclass = "interleaved"\npairs = [["a", "b"]]\n')
    assert run_cli(tmp_path, cases_gds, path) == 2
    assert "nokit_cell not in" in capsys.readouterr().err


def test_unlabelled_net_exits_2(cases_gds, tmp_path, capsys):
    path = tmp_path / "pairs.toml"
    path.write_text('[pair_plain]\nclass = "plain"\npairs = [["a", "q"]]\n')
    assert run_cli(tmp_path, one_cell(cases_gds, "pair_plain", tmp_path / "one.gds"), path) == 2
    assert "net q has no Metal1 label in cell pair_plain" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"<report-database><categories>", b"\x00\x01garbage"])
def test_unreadable_marker_database_fails(tmp_path, content):
    path = tmp_path / "cell.lyrdb"
    path.write_bytes(content)
    with pytest.raises(InputError, match="marker database"):
        hardening.read_markers(path, "cell")


def test_marker_database_without_a_category_fails(tmp_path):
    database = rdb.ReportDatabase("hardening")
    database.create_cell("cell")
    for name in ("pairs", "rings", "notes"):
        database.create_category(name)
    path = tmp_path / "cell.lyrdb"
    database.save(str(path))
    with pytest.raises(InputError, match="no category taps"):
        hardening.read_markers(path, "cell")


def test_garbled_marker_value_fails(tmp_path):
    database = rdb.ReportDatabase("hardening")
    cell = database.create_cell("cell")
    categories = {name: database.create_category(name) for name in ("pairs", "rings", "taps", "notes")}
    item = database.create_item(cell.rdb_id(), categories["taps"].rdb_id())
    item.add_value("device=nmos")
    item.add_value("farthest_um=9.9x")
    item.add_value("limit_um=10")
    item.add_value("verdict=pass")
    path = tmp_path / "cell.lyrdb"
    database.save(str(path))
    with pytest.raises(InputError, match="farthest_um=9.9x is not a number"):
        hardening.read_markers(path, "cell")


def test_check_with_neither_item_nor_note_fails():
    found = {"pairs": [], "rings": [], "taps": [], "notes": {"pairs": "no declared pairs"}}
    with pytest.raises(InputError, match="neither an item nor a note for the taps check"):
        hardening.judge(found, None)


def test_missing_klayout_exits_2(cases_gds, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_cli(tmp_path, cases_gds) == 2
    assert "klayout not found" in capsys.readouterr().err


def test_deck_without_a_limit_fails(cases_gds, tmp_path):
    with pytest.raises(InputError, match="tap_distance_um is not given"):
        hardening._run_deck(hardening.DECKS["hardening"], cases_gds, "tap_single_9995", None,
                            {"pair_spacing_um": 5.0}, tmp_path)


def test_limits_come_from_the_rule_table(cases_gds, tmp_path):
    table = (ROOT / "rules/sg13g2_hv.toml").read_text()
    assert "[hardening.tap_distance_um]\nvalue = 10.0\n" in table
    rules = tmp_path / "rules.toml"
    rules.write_text(table.replace("[hardening.tap_distance_um]\nvalue = 10.0\n",
                                   "[hardening.tap_distance_um]\nvalue = 10.01\n"))
    gds = one_cell(cases_gds, "tap_single_10005", tmp_path / "one.gds")
    summary = hardening.run(gds, tmp_path / "out.json", None, rules)
    assert summary["limits"]["tap_distance_um"] == 10.01
    assert summary["cells"]["tap_single_10005"]["taps"]["verdict"] == "pass"


def test_deck_stops_when_flag_and_distance_disagree(cases_gds, tmp_path, monkeypatch):
    # deliberate test bug on a copy of the deck: the bisected distance is halved
    deck = tmp_path / "hardening.drc"
    text = hardening.DECKS["hardening"].read_text()
    assert text.count("  high\nend\n") == 1
    deck.write_text(text.replace("  high\nend\n", "  high / 2\nend\n"))
    monkeypatch.setitem(hardening.DECKS, "hardening", deck)
    gds = one_cell(cases_gds, "tap_single_10005", tmp_path / "one.gds")
    with pytest.raises(InputError, match="the taps flag and the farthest distance .* disagree"):
        hardening.run(gds, tmp_path / "out.json")
