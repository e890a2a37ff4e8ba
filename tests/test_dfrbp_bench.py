import importlib.util
from pathlib import Path

import pytest

from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/dfrbp"
NS = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("dfrbp_bench", ROOT / "benches/dfrbp_hv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def changed_case(tmp_path, old: str, new: str) -> Path:
    """good.lib with one piece of text changed; the piece must be there."""
    text = (CASES / "good.lib").read_text()
    assert old in text, f"good.lib holds no {old!r}"
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# the liberty entries

def test_entries_are_the_tables_at_the_slew_and_one_inverter_input():
    # by hand: slew 0.1 ns is the middle row, and 7.5 fF lies halfway between 5 and 10 fF
    found = bench.entries(CASES / "good.lib")
    assert found.rise == pytest.approx((0.4 + 0.5) / 2 * NS)
    assert found.fall == pytest.approx((0.3 + 0.36) / 2 * NS)
    assert found.load == pytest.approx(7.5e-15)
    assert found.q_max == pytest.approx(0.3e-12)


def test_rise_and_fall_come_from_their_own_tables(tmp_path):
    swapped = changed_case(tmp_path, "cell_rise (delay_3x3)", "cell_rose (delay_3x3)")
    swapped.write_text(swapped.read_text().replace("cell_fall (", "cell_rise (").replace("cell_rose (", "cell_fall ("))
    found = bench.entries(swapped)
    assert found.rise == pytest.approx(0.33 * NS)
    assert found.fall == pytest.approx(0.45 * NS)


def test_the_load_is_the_inverter_input_and_not_q_max(tmp_path):
    found = bench.entries(changed_case(tmp_path, "capacitance : 0.0075;", "capacitance : 0.015;"))
    assert found.rise == pytest.approx((0.5 + 0.7) / 2 * NS)
    assert found.q_max == pytest.approx(0.3e-12)


@pytest.mark.parametrize("old, new, message", [
    ("cell (inv_hv_1)", "cell (inv_hv_2)", "no cell inv_hv_1"),
    ("cell (dfrbp_hv_1)", "cell (dfrbp_hv_2)", "no cell dfrbp_hv_1"),
    ("pin (Q_N)", "pin (QN)", "no pin Q_N"),
    ("pin (A)", "pin (B)", "no pin A"),
    ("capacitance : 0.0075;", "capacitance : 0;", "not a positive number"),
    ("capacitance : 0.0075;", "", "no capacitance"),
    ("max_capacitance : 0.3;", "max_capacitance : big;", "not a positive number"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 rising_edge arcs"),
    ("related_pin : \"CLK\";", "related_pin : \"D\";", "0 rising_edge arcs"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("cell_rise (delay_3x3)", "cell_rose (delay_3x3)", "cell_rise"),
    ('"0.4, 0.5, 0.7"', '"0.4, -0.5, 0.7"', "not positive"),
    ("values (\"0.35", "values (\"0.35, 0.35", "3 rows of"),
    ("  }\n}\n", "", "not closed"),
])
def test_a_missing_or_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        bench.entries(changed_case(tmp_path, old, new))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        bench.entries(tmp_path / "missing.lib")


# the error figure

def test_error_is_positive_where_the_liberty_is_too_short_in_either_order():
    assert bench.error(0.6 * NS, 0.5 * NS) == pytest.approx(20)
    assert bench.error(0.5 * NS, 0.6 * NS) == pytest.approx(-100 / 6)


def test_error_just_past_five_percent_either_way():
    assert bench.error(0.5251 * NS, 0.5 * NS) > 5
    assert bench.error(0.4749 * NS, 0.5 * NS) < -5
    assert abs(bench.error(0.5249 * NS, 0.5 * NS)) < 5


@pytest.mark.parametrize("entry", [0.0, -0.5 * NS, float("nan")])
def test_error_refuses_an_entry_that_is_not_positive(entry):
    with pytest.raises(InputError, match="not positive"):
        bench.error(0.5 * NS, entry)


# measures

def printed(**values) -> str:
    found = {"clock1": 3e-9, "clock2": 13e-9, "fall": 3.5e-9, "rise": 13.6e-9, "qn_before": 3.3, "qn_between": 0.0,
             "qn_end": 3.3, "q_between": 3.3, "q_end": 0.0, **values}
    return "".join(f"measured {key} {value}\n" for key, value in found.items() if value is not None)


def test_delays_are_taken_from_their_own_clock_edges():
    found = bench.measured(printed(), 3.3, "case")
    assert found["fall"] == pytest.approx(0.5e-9)
    assert found["rise"] == pytest.approx(0.6e-9)


@pytest.mark.parametrize("key", ["clock1", "clock2", "fall", "rise", "qn_end", "q_between"])
def test_a_missing_measure_fails(key):
    with pytest.raises(bench.SimulationFailed, match=key):
        bench.measured(printed(**{key: None}), 3.3, "case")


def test_a_failed_measure_printed_as_a_word_fails():
    with pytest.raises(bench.SimulationFailed, match="rise"):
        bench.measured(printed(rise="failed"), 3.3, "case")


@pytest.mark.parametrize("key, level", [("qn_before", 1), ("qn_between", 0), ("q_between", 1), ("q_end", 0)])
def test_an_output_just_past_a_tenth_of_vdd_from_its_rail_fails(key, level):
    inside = 0.0999 * 3.3 if level == 0 else 3.3 - 0.0999 * 3.3
    outside = 0.1001 * 3.3 if level == 0 else 3.3 - 0.1001 * 3.3
    bench.measured(printed(**{key: inside}), 3.3, "case")
    with pytest.raises(bench.SimulationFailed, match="not at its rail"):
        bench.measured(printed(**{key: outside}), 3.3, "case")


# the deck

def test_q_is_open_or_at_its_max_capacitance_and_q_n_drives_one_inverter():
    found = bench.Entries(load=6e-15, q_max=0.37e-12, fall=0.5e-9, rise=0.5e-9)
    opened = bench.deck("open", found, 3.3, "h.spice", "n.spice")
    loaded = bench.deck("max", found, 3.3, "h.spice", "n.spice")
    assert "cq " not in opened
    assert "cq q 0 3.7e-13" in loaded.splitlines()
    for text in (opened, loaded):
        assert "xload q_n load vdd vss inv_hv_1" in text.splitlines()
    with pytest.raises(InputError, match="neither open nor max"):
        bench.deck("half", found, 3.3, "h.spice", "n.spice")


def test_ramps_are_the_slew_wide_and_refuse_to_overlap():
    assert bench.pwl([(1e-9, 1, bench.SLEW)], 3.0) == "0 0 9.16666666667e-10 0 1.08333333333e-09 3"
    with pytest.raises(InputError, match="overlaps"):
        bench.pwl([(1e-9, 1, bench.SLEW), (1.1e-9, 0, bench.SLEW)], 3.0)
    with pytest.raises(InputError, match="does not change"):
        bench.pwl([(1e-9, 0, bench.SLEW)], 3.0)


def test_largest_step_divides_no_whole_nanosecond_of_the_run():
    for nanoseconds in range(1, round(bench.STOP / NS) + 1):
        steps = nanoseconds * NS / bench.STEP
        assert abs(steps - round(steps)) > 1e-6, f"{nanoseconds} ns is {round(steps)} steps"


# the command as signoff starts it

def test_the_command_fails_without_its_netlist_liberty_or_environment(tmp_path, signoff_environment, capsys):
    for changes, argv, message in [
        ({"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}, [], "no file"),
        ({}, ["--liberty", "tests/cases/dfrbp/missing.lib"], "cannot read"),
        ({"SIGNOFF_VDD": "high"}, [], "environment"),
        ({"SIGNOFF_CORNER": None}, [], "environment"),
    ]:
        signoff_environment(**changes)
        assert bench.main(argv) == 2
        assert message in capsys.readouterr().err


def test_the_command_fails_without_ngspice(tmp_path, monkeypatch, signoff_environment, capsys):
    signoff_environment()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--liberty", "tests/cases/dfrbp/good.lib"]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err
