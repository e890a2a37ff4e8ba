import json
import re
import shutil
from pathlib import Path

import pytest

from yarrow_deck import datasheet
from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "doc/cells/tables"
SPEC = ROOT / "tests/cases/datasheet/spec.toml"
# report.json and spec/values.csv as signoff 1.6c wrote them for the rows of SPEC
RUN = ROOT / "tests/fixtures/signoff_spec_run"


@pytest.fixture
def root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


@pytest.fixture
def views(tmp_path, root):
    """Copies of the committed Liberty and LEF files, to be spoilt one at a time."""
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    return tmp_path


def generate(lib=Path("lib"), lef=Path("lef"), values=Path("doc/cells/spec/values.csv"),
             config=Path("signoff/yarrow_hv.toml"), only=()):
    return datasheet.generate(Path("cells/library.toml"), Path("signoff/yarrow_hv.limits.toml"), lib, lef,
                              values, config, only)


def rows(text: str) -> dict:
    """Each table row's first cell and the cells after it."""
    found = {}
    for block in re.split(r"\n   \* - ", text)[1:]:
        cells = [cell.strip() for cell in re.split(r"\n     -(?: |(?=\n)|$)", block)]
        found[cells[0]] = [cell.split("\n\n")[0] for cell in cells[1:]]
    return found


def test_committed_tables_equal_a_fresh_generation(root):
    sheets = generate()
    assert sorted(path.stem for path in TABLES.glob("*.rst")) == sorted(sheets), "run make datasheets"
    for name, text in sheets.items():
        assert (TABLES / f"{name}.rst").read_text() == text, f"{name}: run make datasheets"


def test_check_mode_exit_codes(root, tmp_path):
    assert datasheet.main(["--check"]) == 0
    assert datasheet.main(["--check", "--out", str(tmp_path)]) == 1
    (tmp_path / "lib").mkdir()
    assert datasheet.main(["--check", "--lib", str(tmp_path / "lib")]) == 2


def test_a_point_read_by_hand(root):
    """lib/yarrow_hv_typ.lib, inv_hv_1, cell_rise: index_1 entry 3 is 0.1, index_2 entries 1, 3 and 5
    are 0.006261, 0.02417 and 0.09331, and row 3 of the values holds 0.061682, 0.116197 and 0.313578."""
    found = rows(generate(only=["inv_hv_1"])["inv_hv_1"])
    assert found["slew of the related pin, index_1 entry 3"][0] == "100 ps"
    assert found["loads on Y, index_2 entries 1, 3, 5"][0] == "6.26 / 24.2 / 93.3 fF"
    assert found["A to Y, rising delay (cell_rise)"][0] == "61.7 / 116 / 314 ps"


def test_a_constraint_read_by_hand(root):
    """lib/yarrow_hv_slow.lib, dfrbp_hv_1, setup_rising of D: both axes are 0.05, 0.4 and 1.6, and the
    middle of rise_constraint is 0.108828 and of fall_constraint 0.0246484."""
    found = rows(generate(only=["dfrbp_hv_1"])["dfrbp_hv_1"])
    assert found["slews of the constrained / related pin, index_1 / index_2 entry 2"][1] == "400 / 400 ps"
    setup = found["D to CLK (setup_rising), rising / falling D (rise_constraint / fall_constraint)"]
    assert setup[1] == "109 / 24.6 ps"


@pytest.mark.parametrize("value, text", [
    (116.197, "116"), (61.682, "61.7"), (0.393155, "0.393"), (-308.359, "-308"), (999.6, "1000"),
    (0.0, "0"), (1600.0, "1600"), (-10.911, "-10.9"),
])
def test_figure(value, text):
    assert datasheet.figure(value) == text


def test_missing_liberty(views):
    (views / "lib/yarrow_hv_slow.lib").unlink()
    with pytest.raises(InputError, match="cannot read Liberty .*yarrow_hv_slow.lib"):
        generate(lib=views / "lib", lef=views / "lef")


def test_cell_missing_from_a_liberty(views):
    path = views / "lib/yarrow_hv_slow.lib"
    text, count = re.subn(r"  cell \(tap_hv\) \{.*?\n  \}\n", "", path.read_text(), flags=re.S)
    assert count == 1
    path.write_text(text)
    with pytest.raises(InputError, match="yarrow_hv_slow.lib: no cell tap_hv"):
        generate(lib=views / "lib", lef=views / "lef")


def test_garbled_liberty_value(views):
    path = views / "lib/yarrow_hv_typ.lib"
    path.write_text(path.read_text().replace("capacitance : 0.00626133;", "capacitance : 0.0062x133;", 1))
    with pytest.raises(InputError, match=r"line 87: capacitance is '0.0062x133', not a number"):
        generate(lib=views / "lib", lef=views / "lef")


def test_garbled_liberty_table(views):
    path = views / "lib/yarrow_hv_typ.lib"
    text = path.read_text()
    row = re.search(r'values \( \\\n\s*"(\d\.\d+)', text)
    path.write_text(text[:row.end(1) - 1] + "?" + text[row.end(1):])
    with pytest.raises(InputError, match="not a number"):
        generate(lib=views / "lib", lef=views / "lef")


def test_missing_lef(views):
    (views / "lef/inv_hv_1.lef").unlink()
    with pytest.raises(InputError, match="cannot read LEF .*inv_hv_1.lef"):
        generate(lib=views / "lib", lef=views / "lef")


def test_garbled_lef_size(views):
    path = views / "lef/inv_hv_1.lef"
    path.write_text(path.read_text().replace("SIZE 1.440 BY 6.720", "SIZE 1.440 6.720", 1))
    with pytest.raises(InputError, match="SIZE 1.440 6.720 is not"):
        generate(lib=views / "lib", lef=views / "lef")


def test_lef_width_just_past_whole_sites(views):
    path = views / "lef/inv_hv_1.lef"
    path.write_text(path.read_text().replace("SIZE 1.440 BY 6.720", "SIZE 1.441 BY 6.720", 1))
    with pytest.raises(InputError, match="not whole sites"):
        generate(lib=views / "lib", lef=views / "lef")


def test_corners_with_different_rows(views):
    path = views / "lib/yarrow_hv_slow.lib"
    text = path.read_text()
    start = text.index("min_pulse_width_low : ", text.index("pin (RESET_B)"))
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(InputError, match="least pulse widths of typ and slow differ"):
        generate(lib=views / "lib", lef=views / "lef")


@pytest.mark.parametrize("first, second", [("0.1", "0.2"), ("0.2", "0.1")])
def test_tables_of_one_cell_at_different_slews(views, first, second):
    """The slew row stands for every table of the cell, so unequal entries fail in either order."""
    path = views / "lib/yarrow_hv_typ.lib"
    text = path.read_text()
    cell = text.index("cell (inv_hv_1)")
    axis = '"0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6"'
    rise = text.index(axis, text.index("cell_rise", cell))
    fall = text.index(axis, text.index("cell_fall", cell))
    text = (text[:rise] + axis.replace("0.1, 0.2", f"{first}, 0.3") + text[rise + len(axis):fall]
            + axis.replace("0.1, 0.2", f"{second}, 0.3") + text[fall + len(axis):])
    path.write_text(text)
    with pytest.raises(InputError, match="differ in the slew"):
        generate(lib=views / "lib", lef=views / "lef", only=["inv_hv_1"])


def test_arcs_of_one_output_at_different_loads(views):
    path = views / "lib/yarrow_hv_typ.lib"
    text = path.read_text()
    axis = '"0.006261, 0.0123, 0.02417, 0.04749, 0.09331, 0.1833, 0.3602"'
    fall = text.index(axis, text.index("cell_fall", text.index("cell (inv_hv_1)")))
    path.write_text(text[:fall] + axis.replace("0.02417", "0.02418") + text[fall + len(axis):])
    with pytest.raises(InputError, match="differ in the loads of Y"):
        generate(lib=views / "lib", lef=views / "lef", only=["inv_hv_1"])


def test_liberty_of_another_corner(views):
    path = views / "lib/yarrow_hv_slow.lib"
    path.write_text(path.read_text().replace("nom_voltage : 3;", "nom_voltage : 3.3;", 1))
    with pytest.raises(InputError, match="nom_voltage is 3.3, but corner slow has 3"):
        generate(lib=views / "lib", lef=views / "lef")


def test_liberty_in_other_units(views):
    path = views / "lib/yarrow_hv_typ.lib"
    path.write_text(path.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";', 1))
    with pytest.raises(InputError, match="time_unit is '1ps'"):
        generate(lib=views / "lib", lef=views / "lef")


# spec values

def green_run(tmp_path, verdict="OPEN", values=None) -> Path:
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    report = json.loads((RUN / "report.json").read_text())
    report["verdict"] = verdict
    (run / "report.json").write_text(json.dumps(report))
    (run / "spec/values.csv").write_bytes(values or (RUN / "spec/values.csv").read_bytes())
    return run


def test_spec_values_taken_and_tabulated(tmp_path, root):
    values = tmp_path / "spec/values.csv"
    record = datasheet.take_spec(green_run(tmp_path), values)
    assert (record["signoff"], record["verdict"], record["spec"]) == ("1.6c", "OPEN", "fail")
    assert re.fullmatch(r"[0-9a-f]{12}", record["commit"])
    sheets = generate(values=values, config=SPEC)

    inverter = sheets["inv_hv_1"]
    assert "specification, signoff 1.6c at commit" in inverter
    assert str(values) in inverter.split("\n\n")[0]
    table = inverter[inverter.index("specification"):]
    assert rows(table)["inv_area (area of inv_hv_1)"] == ["at most 10 um2", "the bounding box of inv_hv_1",
                                                          "17.6852 um2", "layout"]
    assert "slow cload=4p" in table and table.count("vdd_at") == 4
    flop = sheets["dfrbp_hv_1"]
    assert rows(flop[flop.index("specification"):])["flop_area"][:2] == ["90 to 100 um2", "not measured in this run"]
    assert "specification" not in sheets["tap_hv"]


def test_no_spec_table_without_a_committed_copy(tmp_path, root):
    sheets = generate(values=tmp_path / "none.csv", config=SPEC)
    assert not any("specification" in text for text in sheets.values())


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", "ERROR"])
def test_spec_values_refused_from_a_run_that_is_not_green(tmp_path, root, verdict):
    with pytest.raises(InputError, match=f"verdict {verdict}"):
        datasheet.take_spec(green_run(tmp_path, verdict), tmp_path / "values.csv")
    assert not (tmp_path / "values.csv").exists()


def test_spec_values_refused_without_a_report(tmp_path, root):
    (tmp_path / "run").mkdir()
    with pytest.raises(InputError, match="cannot read .*report.json"):
        datasheet.take_spec(tmp_path / "run", tmp_path / "values.csv")


def test_spec_copy_edited_after_it_was_taken(tmp_path, root):
    values = tmp_path / "values.csv"
    datasheet.take_spec(green_run(tmp_path), values)
    values.write_text(values.read_text().replace("17.6852", "7.6852"))
    with pytest.raises(InputError, match="not the file that .*run.toml records"):
        generate(values=values, config=SPEC)


@pytest.mark.parametrize("change, message", [
    (("17.6852", "17.68x2"), "value '17.68x2' of inv_area is not a number"),
    (("vdd_seen,typ", "vdd_gone,typ"), "row vdd_gone is not in"),
    (("3.3,V", "3.3,mV"), "vdd_seen is in 'mV'"),
    (("row,where", "name,where"), "the header is not"),
    ((",layout\r\n", ",layout,extra\r\n"), "6 fields, expected 5"),
])
def test_garbled_spec_values(tmp_path, root, change, message):
    text = (RUN / "spec/values.csv").read_bytes().replace(change[0].encode(), change[1].encode(), 1)
    values = tmp_path / "values.csv"
    datasheet.take_spec(green_run(tmp_path, values=text), values)
    with pytest.raises(InputError, match=message):
        generate(values=values, config=SPEC)
