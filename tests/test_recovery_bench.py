import importlib.util
from pathlib import Path

import pytest

from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/recovery"
NS = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("recovery_bench", ROOT / "benches/recovery_hv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def changed_case(tmp_path, old: str, new: str, count: int = 1) -> Path:
    """good.lib with a piece of text changed; the piece must be there."""
    text = (CASES / "good.lib").read_text()
    assert old in text, f"good.lib holds no {old!r}"
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, count))
    return path


# the liberty entry

def test_recovery_is_the_entry_at_the_least_slews_of_each_cell():
    assert bench.recovery(CASES / "good.lib", "dfrbp_hv_1") == pytest.approx((-0.25 * NS, 0.05 * NS, 0.05 * NS))
    assert bench.recovery(CASES / "good.lib", "rstsync_hv") == pytest.approx((-0.35 * NS, 0.05 * NS, 0.05 * NS))


def test_recovery_is_not_taken_from_removal(tmp_path):
    path = changed_case(tmp_path, "timing_type : recovery_rising;", "timing_type : setup_rising;")
    with pytest.raises(InputError, match="0 recovery_rising groups"):
        bench.recovery(path, "dfrbp_hv_1")


@pytest.mark.parametrize("old, new, message", [
    ("cell (rstsync_hv)", "cell (nokit_sync)", "no cell rstsync_hv"),
    ("pin (RESET_B) {\n      direction : input;\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : recovery_rising;\n        rise_constraint (constraint_3x3) {\n          index_1 (\"0.05, 0.4, 1.6\");\n          index_2 (\"0.05, 0.4, 1.6\");\n          values (\"-0.35",
     "pin (RST) {\n      direction : input;\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : recovery_rising;\n        rise_constraint (constraint_3x3) {\n          index_1 (\"0.05, 0.4, 1.6\");\n          index_2 (\"0.05, 0.4, 1.6\");\n          values (\"-0.35",
     "no pin RESET_B"),
    ("rise_constraint (constraint_3x3) {\n          index_1 (\"0.05, 0.4, 1.6\");\n          index_2 (\"0.05, 0.4, 1.6\");\n          values (\"-0.35",
     "fall_constraint (constraint_3x3) {\n          index_1 (\"0.05, 0.4, 1.6\");\n          index_2 (\"0.05, 0.4, 1.6\");\n          values (\"-0.35",
     "rise_constraint"),
    ("related_pin : \"CLK\";\n        timing_type : recovery_rising;\n        rise_constraint (constraint_3x3) {\n          index_1 (\"0.05, 0.4, 1.6\");\n          index_2 (\"0.05, 0.4, 1.6\");\n          values (\"-0.35",
     "related_pin : \"D\";\n        timing_type : recovery_rising;\n        rise_constraint (constraint_3x3) {\n          index_1 (\"0.05, 0.4, 1.6\");\n          index_2 (\"0.05, 0.4, 1.6\");\n          values (\"-0.35",
     "0 recovery_rising groups"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit"),
    ("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;", "indexed by"),
    ("  }\n}\n", "", "not closed"),
])
def test_a_missing_or_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        bench.recovery(changed_case(tmp_path, old, new), "rstsync_hv")


def test_two_recovery_groups_fail(tmp_path):
    path = changed_case(tmp_path, "timing_type : removal_rising;", "timing_type : recovery_rising;")
    with pytest.raises(InputError, match="2 recovery_rising groups"):
        bench.recovery(path, "dfrbp_hv_1")


def test_indices_that_do_not_start_at_the_least_slew_fail(tmp_path):
    path = changed_case(tmp_path, 'index_1 ("0.05, 0.4, 1.6");', 'index_1 ("0.4, 0.05, 1.6");')
    with pytest.raises(InputError, match="least slew"):
        bench.recovery(path, "dfrbp_hv_1")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        bench.recovery(tmp_path / "missing.lib", "dfrbp_hv_1")


def test_pushout_comes_from_the_characterisation_settings(tmp_path):
    assert bench.pushout(ROOT / "cells/characterisation.toml") == pytest.approx(0.1)
    for text in ("", "[pushout]\nunit = \"fraction\"\n", "[pushout]\nvalue = 1.0\n", "[pushout]\nvalue = 0\n",
                 "[pushout]\nvalue = true\n", "[pushout\n"):
        (tmp_path / "settings.toml").write_text(text)
        with pytest.raises(InputError, match="pushout"):
            bench.pushout(tmp_path / "settings.toml")


# judging

def test_check_time_lies_the_share_past_the_settled_clock_to_q():
    assert bench.check_time(15e-9, 0.5e-9, 0.1) == pytest.approx(15.55e-9)
    with pytest.raises(bench.SimulationFailed, match="not positive"):
        bench.check_time(15e-9, -0.1e-9, 0.1)


def test_edge_of_rise_counts_from_the_judged_edge():
    assert bench.edge_of_rise([0.0, 3.3], 3.3) == 2
    assert bench.edge_of_rise([0.0, 0.0], 3.3) == 3


@pytest.mark.parametrize("levels", [[3.3, 3.3], [3.3, 0.0], [0.0, 1.65], [0.34, 3.3]])
def test_edge_of_rise_refuses_a_high_start_a_fall_or_a_level_off_the_rails(levels):
    with pytest.raises(bench.SimulationFailed):
        bench.edge_of_rise(levels, 3.3)


def test_a_level_just_inside_a_tenth_of_vdd_is_a_rail():
    assert bench.edge_of_rise([0.329, 3.3 - 0.329], 3.3) == 2


def measured(**values):
    found = {"judged": 15e-9, "released": 15.2e-9, "during": 0.0, "end": 3.3, **values}
    return {key: value for key, value in found.items() if value is not None}


def test_checked_refuses_a_lost_measure_and_an_output_off_its_level():
    names = ["judged", "released", "during", "end"]
    assert bench.checked(measured(), names, 3.3, "case")["end"] == 3.3
    with pytest.raises(bench.SimulationFailed, match="lacks the measures released"):
        bench.checked(measured(released=None), names, 3.3, "case")
    with pytest.raises(bench.SimulationFailed, match="during the reset"):
        bench.checked(measured(during=0.331), names, 3.3, "case")
    with pytest.raises(bench.SimulationFailed, match="not high"):
        bench.checked(measured(end=2.96), names, 3.3, "case")


# the deck

def test_the_clock_rises_once_during_the_reset_and_the_release_follows_it():
    text = bench.deck("rstsync_hv", 15.3e-9, 0.05e-9, 0.05e-9, 3.3, "h.spice", "n.spice")
    assert "xdut clk reset_b rst_b vdd vss rstsync_hv" in text.splitlines()
    assert [level for _, level in bench.clock_events()] == [1, 0, 1, 0, 1, 0, 1]
    assert bench.clock_events()[0][0] < 15.3e-9 - bench.PERIOD / 2
    flop = bench.deck("dfrbp_hv_1", 15.3e-9, 0.05e-9, 0.05e-9, 3.3, "h.spice", "n.spice", check=15.6e-9)
    assert "vd d 0 3.3" in flop.splitlines() and "meas tran check find v(q) at=1.56e-08" in flop.splitlines()


@pytest.mark.parametrize("release", [10e-9, 20e-9])
def test_a_release_outside_its_window_is_refused(release):
    with pytest.raises(InputError, match="not between"):
        bench.deck("dfrbp_hv_1", release, 0.05e-9, 0.05e-9, 3.3, "h.spice", "n.spice")


def test_an_unknown_cell_and_overlapping_ramps_are_refused():
    with pytest.raises(InputError, match="no bench"):
        bench.deck("nokit_flop", 15e-9, 0.05e-9, 0.05e-9, 3.3, "h.spice", "n.spice")
    with pytest.raises(InputError, match="overlaps"):
        bench.pwl([(1e-9, 1, 0.05e-9), (1.05e-9, 0, 0.05e-9)], 3.3)


def test_largest_step_divides_no_whole_nanosecond_of_the_run():
    for nanoseconds in range(1, round(bench.STOP / NS) + 1):
        steps = nanoseconds * NS / bench.STEP
        assert abs(steps - round(steps)) > 1e-6, f"{nanoseconds} ns is {round(steps)} steps"


# the command as signoff starts it

def test_the_command_fails_without_its_netlist_liberty_or_environment(tmp_path, signoff_environment, capsys):
    for changes, argv, message in [
        ({"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}, [], "no file"),
        ({}, ["--liberty", "tests/cases/recovery/missing.lib"], "cannot read"),
        ({"SIGNOFF_DIR": None}, [], "environment"),
    ]:
        signoff_environment(**changes)
        assert bench.main(argv) == 2
        assert message in capsys.readouterr().err


def test_the_command_fails_without_ngspice(tmp_path, monkeypatch, signoff_environment, capsys):
    signoff_environment()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--liberty", "tests/cases/recovery/good.lib"]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err
