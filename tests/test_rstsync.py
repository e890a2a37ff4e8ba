import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/rstsync"
NETLIST = ROOT / "build/extracted/rstsync_hv.spice"
LOAD = ROOT / "build/extracted/inv_hv_1.spice"
NS = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("rstsync_bench", ROOT / "benches/rstsync_hv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
RAMP = sys.modules["benches.bench"].RAMP


# second simulation: a free-running clock, its edges counted sample by sample

def crossings(times, values, level):
    return [time for time, before, after in zip(times[1:], values, values[1:]) if before < level <= after]


def count_edges(text: str, vdd: float) -> int:
    lines = text.splitlines()
    names = lines[0].split()
    if names != ["time", "v(clk)", "v(rb)", "v(rst)"]:
        raise AssertionError(f"waves.txt has columns {names}")
    columns = list(zip(*[[float(value) for value in line.split()] for line in lines[1:] if line.strip()]))
    times, clock, reset, output = columns
    release = crossings(times, reset, vdd / 2)
    assert len(release) == 1, f"RESET_B rose {len(release)} times"
    rises = [time for time in crossings(times, output, vdd / 2) if time > release[0]]
    assert rises, "RST_B did not rise after the release"
    return sum(1 for edge in crossings(times, clock, vdd / 2) if release[0] < edge < rises[0])


def agree(bench_edge: int, counted: int) -> None:
    assert bench_edge == counted, f"the bench puts RST_B's rise on edge {bench_edge}, the count on edge {counted}"


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    """The bench's edge figure of its release after the assertion, CLK low, and the second simulation's count, at typ."""
    for path in (NETLIST, LOAD):
        assert path.is_file(), f"no {path.relative_to(ROOT)}: signoff extract writes it"
    folder = tmp_path_factory.mktemp("rstsync")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    header = folder / "header.spice"
    header.write_text(f".lib {models}/models/cornerMOShv.lib mos_tt\n.temp 25\n.param vdd=3.3\n")
    cells = folder / "cells.spice"
    cells.write_text(NETLIST.read_text() + LOAD.read_text())

    # the pulse comes after the release compared here, so its width does not bear on it
    result = bench.run("low", 1 * NS, 0.05 * NS, 3.3, header, cells, folder / "bench")
    assert ("release_clk_low_edge", result.edges.get(1)) in result.figures, result.unmeasured

    count = folder / "count"
    count.mkdir()
    shutil.copy(models / ".spiceinit", count / ".spiceinit")
    deck = (CASES / "count_edges.sp").read_text()
    deck = deck.replace("{models}", str(models / "models")).replace("{netlist}", str(NETLIST))
    (count / "count_edges.sp").write_text(deck.replace("{load}", str(LOAD)))
    run = subprocess.run(["ngspice", "-b", "count_edges.sp"], cwd=count, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return result.edges[1], count_edges((count / "waves.txt").read_text(), 3.3)


def test_edge_figure_agrees_with_a_count_on_a_free_running_clock(edges):
    agree(*edges)


@pytest.mark.parametrize("offset", [-1, 1])
def test_a_count_one_edge_off_fails(edges, offset):
    bench_edge, counted = edges
    with pytest.raises(AssertionError, match="on edge"):
        agree(bench_edge, counted + offset)


def test_counted_crossings_are_strictly_between_release_and_output():
    header = "time v(clk) v(rb) v(rst)"
    rows = [(0, 0, 0, 0), (1, 0, 3.3, 0), (2, 3.3, 3.3, 0), (3, 0, 3.3, 0), (4, 3.3, 3.3, 3.3), (5, 0, 3.3, 3.3)]
    text = "\n".join([header] + [" ".join(str(value) for value in row) for row in rows])
    assert count_edges(text, 3.3) == 1
    with pytest.raises(AssertionError, match="columns"):
        count_edges(text.replace("v(rst)", "v(q)"), 3.3)
    never = "\n".join([header] + [" ".join(str(value) for value in row[:3]) + " 0" for row in rows])
    with pytest.raises(AssertionError, match="did not rise"):
        count_edges(never, 3.3)


# edge figure of the bench

def test_edge_of_rise_counts_edges_just_inside_the_window():
    release, rise = 10 * NS, 30 * NS
    assert bench.edge_of_rise([release + 1e-12, 20 * NS, rise - 1e-12], release, rise) == 3
    assert bench.edge_of_rise([release - 1e-12, 20 * NS, rise + 1e-12], release, rise) == 1
    assert bench.edge_of_rise([], release, rise) == 0


def found_for(plan, **changes):
    found = {f"clock{index}": edge for index, edge in enumerate(sorted(t for t, level, _ in plan.clock if level), 1)}
    for index, release in enumerate(plan.releases):
        found |= {f"release{index}": release.time, f"rise{index}": release.second_edge + 0.5 * NS,
                  f"low{index}": 0.01, f"high{index}": 3.29}
    found |= {"assertion": 0.3 * NS, "pulse": 0.0}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_figures_are_named_by_release_and_clock_level_and_given_once():
    for level in bench.LEVELS:
        plan = bench.schedule(level, 0.3 * NS, 0.05 * NS)
        result = bench.figures(plan, found_for(plan), 3.3)
        assert result.unmeasured == []
        assert result.edges == {0: 2, 1: 2, 2: 2}
        names = [name for name, _ in result.figures]
        assert len(names) == len(set(names)) == 8
        named = dict(result.figures)
        assert named[f"assert_clk_{level}"] == pytest.approx(0.3)
        assert named[f"release_clk_{level}_after_second"] == pytest.approx(99.697, abs=1e-3)
        assert named[f"pulse_clk_{level}_edge"] == 2


def test_rise_on_the_first_or_third_edge_is_named_so():
    plan = bench.schedule("high", 0.3 * NS, 0.05 * NS)
    first = plan.releases[1].first_edge + 0.5 * NS
    third = plan.releases[2].second_edge + bench.PERIOD + 0.5 * NS
    named = dict(bench.figures(plan, found_for(plan, rise1=first, rise2=third), 3.3).figures)
    assert named["release_clk_high_edge"] == 1 and named["pulse_clk_high_edge"] == 3


def test_a_missing_rise_or_one_after_the_window_leaves_its_figure_out():
    plan = bench.schedule("low", 0.3 * NS, 0.05 * NS)
    late = plan.releases[1].end + 1e-12
    result = bench.figures(plan, found_for(plan, rise1=late, rise2=None, assertion=None, high2=None), 3.3)
    named = dict(result.figures)
    for name in ("release_clk_low_edge", "pulse_clk_low_edge", "assert_clk_low", "pulse_clk_low_after_second"):
        assert name not in named
        assert any(note.startswith(name) for note in result.unmeasured)
    assert len(result.unmeasured) == 4 and len(named) == 4


def test_the_release_before_the_assertion_gives_no_figure_but_its_edge():
    plan = bench.schedule("low", 0.3 * NS, 0.05 * NS)
    result = bench.figures(plan, found_for(plan, rise0=None, low0=99.0), 3.3)
    assert result.unmeasured == [] and 0 not in result.edges
    assert all(value < 10 for name, value in result.figures if name.endswith("before_second"))


def test_a_lost_stimulus_crossing_fails_the_run():
    plan = bench.schedule("low", 0.3 * NS, 0.05 * NS)
    text = "\n".join(f"measured {key} {value:g}" for key, value in found_for(plan).items())
    assert bench.measured(text, plan, "case")["clock9"] == pytest.approx(105 * NS)
    with pytest.raises(bench.SimulationFailed, match="clock9"):
        bench.measured(text.replace("measured clock9 ", "measured clock9 x"), plan, "case")
    with pytest.raises(bench.SimulationFailed, match="release2"):
        bench.measured(text.replace("measured release2 ", "measured release2\n"), plan, "case")


# stimulus

@pytest.mark.parametrize("level", bench.LEVELS)
def test_schedule_stops_the_clock_at_its_level_and_keeps_nine_rising_edges(level):
    plan = bench.schedule(level, 0.3 * NS, 0.05 * NS)
    rises = [time for time, value, _ in plan.clock if value]
    assert len(rises) == 9
    for stop in (bench.ASSERT, bench.PULSE):
        before = [value for time, value, _ in plan.clock if time < stop]
        assert before[-1] == (level == "high")
    with pytest.raises(InputError, match="neither"):
        bench.schedule("middle", 0.3 * NS, 0.05 * NS)


def test_a_pulse_narrower_than_its_ramps_is_refused():
    ramp = 0.05 * NS / RAMP
    bench.pwl(bench.schedule("low", ramp * 1.01, 0.05 * NS).reset, 3.3)
    with pytest.raises(InputError, match="overlaps"):
        bench.pwl(bench.schedule("low", ramp * 0.99, 0.05 * NS).reset, 3.3)
    with pytest.raises(InputError, match="does not change"):
        bench.pwl([(1 * NS, 0, 0.1 * NS)], 3.3)


# least reset pulse

def test_least_reset_pulse_is_read_in_seconds():
    assert bench.least_reset_pulse(CASES / "good.lib") == pytest.approx(0.25 * NS)
    assert bench.least_reset_pulse(CASES / "picoseconds.lib") == pytest.approx(0.25 * NS)


@pytest.mark.parametrize("case, message", [
    ("missing.lib", "cannot read"),
    ("unclosed.lib", "not closed"),
    ("no_cell.lib", "no cell rstsync_hv"),
    ("no_reset_pin.lib", "no pin RESET_B"),
    ("no_figure.lib", "no min_pulse_width_low"),
    ("word_figure.lib", "not a positive number"),
    ("zero_figure.lib", "not a positive number"),
    ("negative_figure.lib", "not a positive number"),
    ("second_unit.lib", "time_unit"),
])
def test_a_missing_or_garbled_liberty_fails(case, message):
    with pytest.raises(InputError, match=message):
        bench.least_reset_pulse(CASES / case)


def test_pulse_slew_comes_from_the_characterisation_settings(tmp_path):
    assert bench.pulse_slew(ROOT / "cells/characterisation.toml") == pytest.approx(0.05 * NS)
    for text in ("", "[pulse_slew]\nunit = \"ns\"\n", "[pulse_slew]\nvalue = \"fast\"\n", "[pulse_slew\n"):
        (tmp_path / "settings.toml").write_text(text)
        with pytest.raises(InputError, match="pulse_slew"):
            bench.pulse_slew(tmp_path / "settings.toml")


# the command as signoff starts it

def test_the_command_fails_without_its_netlist_liberty_or_environment(tmp_path, signoff_environment, capsys):
    for changes, argv, message in [
        ({"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}, [], "no file"),
        ({}, ["--liberty", "tests/cases/rstsync/no_figure.lib"], "min_pulse_width_low"),
        ({"SIGNOFF_VDD": None}, [], "environment"),
    ]:
        signoff_environment(**changes)
        assert bench.main(argv) == 2
        assert message in capsys.readouterr().err


def test_the_command_fails_without_ngspice(tmp_path, monkeypatch, signoff_environment, capsys):
    signoff_environment()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--liberty", "tests/cases/rstsync/good.lib"]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err


def test_largest_step_divides_no_whole_nanosecond_of_the_run():
    for nanoseconds in range(1, round(bench.STOP / NS) + 1):
        steps = nanoseconds * NS / bench.STEP
        assert abs(steps - round(steps)) > 1e-6, f"{nanoseconds} ns is {round(steps)} steps"
