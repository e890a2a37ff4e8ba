from pathlib import Path

import pytest

from yarrow_deck import slack
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/block/sta_typ.txt"
CASES = ROOT / "tests/cases/sta"


def test_routed_block_has_no_negative_slack_at_typ():
    slack.check(slack.read(REPORT))


def test_report_times_the_registers():
    text = REPORT.read_text()
    assert "Startpoint:" in text and "(rising edge-triggered flip-flop clocked by clk)" in text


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
