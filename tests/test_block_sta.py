from pathlib import Path

import re

import pytest

from yarrow_deck import slack
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/block/sta_typ.txt"
CASES = ROOT / "tests/cases/sta"
FINISH = ROOT / "build/block/reports/yarrow_hv/yarrow_block/base/6_finish.rpt"


def test_routed_block_has_no_negative_slack_at_typ():
    slack.check(slack.read(REPORT))


def test_report_times_the_registers():
    text = REPORT.read_text()
    assert "Startpoint:" in text and "(rising edge-triggered flip-flop clocked by clk)" in text


def test_slacks_agree_with_the_flows_final_report():
    """The flow's own report rounds to 10 ps and reads the same parasitics through OpenROAD."""
    slacks = slack.read(REPORT)
    text = FINISH.read_text()
    setup = re.search(r"^worst slack max (\S+)$", text, re.M)
    assert setup, f"{FINISH}: no worst slack max"
    section = text.split("finish report_checks -path_delay min\n", 1)
    assert len(section) == 2, f"{FINISH}: no report_checks -path_delay min"
    paths = section[1].split("\n=====", 1)[0]
    holds = [float(value) for value in re.findall(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", paths, re.M)]
    assert holds, f"{FINISH}: no slack in the min path report"
    assert abs(slacks["setup"] - float(setup[1])) <= 0.006
    assert abs(slacks["hold"] - min(holds)) <= 0.006


def write(tmp_path, setup, hold):
    path = tmp_path / "sta.txt"
    path.write_text(f"Startpoint: ff0\nsetup slack {setup} ns\nhold slack {hold} ns\n")
    return path


@pytest.mark.parametrize("setup, hold", [("0.000", "0.001"), ("0.001", "0.000")])
def test_zero_slack_passes(tmp_path, setup, hold):
    slack.check(slack.read(write(tmp_path, setup, hold)))


@pytest.mark.parametrize("setup, hold, message", [
    ("-0.001", "0.500", "setup -0.001"),
    ("0.500", "-0.001", "hold -0.001"),
    ("-0.002", "-0.001", "setup -0.002 ns, hold -0.001"),
])
def test_negative_slack_fails_in_either_check(tmp_path, setup, hold, message):
    with pytest.raises(CheckFailed, match=message):
        slack.check(slack.read(write(tmp_path, setup, hold)))


@pytest.mark.parametrize("name, message", [
    ("no_hold.txt", "no hold slack line"),
    ("garbled.txt", "not a number"),
    ("untimed.txt", "no path was timed"),
    ("twice.txt", "given twice"),
    ("unit.txt", "cannot read"),
])
def test_broken_reports_fail(name, message):
    with pytest.raises(InputError, match=message):
        slack.read(CASES / name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        slack.read(tmp_path / "sta.txt")
