import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import defaultdict
from numbers import Real
from pathlib import Path

import pytest

from yarrow_deck import fo4, liberty
from yarrow_deck.characterise import ngspice, settings
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = str(ROOT / "lib/yarrow_hv_{corner}.lib")
EXTRACTED = ROOT / "build/extracted"
LIMITS = ROOT / "signoff/yarrow_hv.limits.toml"
SETTINGS = ROOT / "cells/characterisation.toml"
TIMES = ROOT / "build/second_simulation.txt"
CORNERS = ("typ", "slow")
NS = 1e-9
# a straight ramp spends 60% of its time between 20% and 80% of vdd
SPAN = 0.6
# the least widths and the recovery point found with these benches are the same at 10, 5 and 2 ps,
# and move by up to 3.4 ps at 50 ps
STEP = 10e-12
LOAD = 5e-15
ENERGY_BOUND = 0.02
# a constraint or width is disturbed this share of its distance from the edge short of its value
SHORT = 0.3
# a shift of under two time steps is not told apart from the step's own error
LEAST_SHIFT = 2 * STEP

seconds = defaultdict(float)
runs = defaultdict(int)


# judging

def disturbed(value: float) -> float:
    """The point SHORT of value's distance from the edge to the unsafe side, where larger is safer."""
    if not isinstance(value, Real) or isinstance(value, bool) or not math.isfinite(value):
        raise AssertionError(f"{value!r} is not a finite number")
    shift = SHORT * abs(value)
    assert shift >= LEAST_SHIFT, (f"{value / NS:.6g} ns lies too near the edge to be disturbed: a shift of "
                                  f"{shift / NS:.6g} ns is under {LEAST_SHIFT / NS:g} ns")
    return value - shift


def judge(name: str, at_value: dict, short: dict) -> None:
    """The cell works at the value in every state, and at least one state is disturbed short of it."""
    assert at_value and short, f"{name}: no state judged"
    failing = [state for state, works in at_value.items() if not works]
    assert not failing, f"{name}: fails at the Liberty value with {', '.join(failing)}"
    assert not all(short.values()), f"{name}: still works {SHORT:.0%} short of the Liberty value in every state"


# liberty figures

def library_cells(corner: str) -> dict:
    path = Path(LIBRARY.format(corner=corner))
    assert path.is_file(), f"no {path}"
    return liberty.cells(liberty.read(path))


def cell_pins(corner: str, name: str) -> dict:
    cells = library_cells(corner)
    assert name in cells, f"{LIBRARY.format(corner=corner)} has no cell {name}"
    return liberty.pins(cells[name])


def pulse_width(corner: str, cell: str, pin: str, level: str) -> float:
    text = cell_pins(corner, cell)[pin].value(f"min_pulse_width_{level}")
    assert text is not None, f"{cell} {pin} has no min_pulse_width_{level}"
    return float(text) * NS


def constraint(corner: str, kind: str):
    """recovery_rising or removal_rising of RESET_B against CLK in rstsync_hv."""
    found = [timing for timing in liberty.timings(cell_pins(corner, "rstsync_hv")["RESET_B"])
             if timing.related_pins == ("CLK",) and timing.type == kind]
    assert len(found) == 1, f"rstsync_hv RESET_B: {len(found)} {kind} groups related to CLK"
    table = liberty.table(found[0].group, "rise_constraint")
    assert table.variables == ("constrained_pin_transition", "related_pin_transition")
    return table


def rise_energy(corner: str):
    """rise_power of RST_B related to CLK in rstsync_hv."""
    found = [group for group in cell_pins(corner, "rstsync_hv")["RST_B"].subgroups("internal_power")
             if group.value("related_pin") == "CLK"]
    assert len(found) == 1, f"rstsync_hv RST_B: {len(found)} internal_power groups related to CLK"
    table = liberty.table(found[0], "rise_power")
    assert table.variables == ("input_transition_time", "total_output_net_capacitance")
    return table


# benches

def limits_corner(name: str):
    found = [corner for corner in settings.corners(LIMITS) if corner.name == name]
    assert len(found) == 1, f"{LIMITS} has no single {name} corner"
    return found[0]


def ramps(node: str, start: int, events: list, slew: float, vdd: float) -> str:
    """A source that starts at a level and ramps at each (50% crossing, level) event."""
    ramp = slew / SPAN
    points = [(0.0, start * vdd)]
    for moment, level in events:
        assert moment - ramp / 2 > points[-1][0], f"{node}: ramps overlap at {moment / NS:g} ns"
        points += [(moment - ramp / 2, points[-1][1]), (moment + ramp / 2, level * vdd)]
    return f"v_{node} {node} 0 pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def subckt_ports(path: Path, name: str) -> list:
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {name}")


class Bench:
    """Decks of one extracted cell at one corner, each run by ngspice in batch on one thread in its own
    folder."""

    def __init__(self, folder: Path, cell: str, corner: str):
        self.netlist = EXTRACTED / f"{cell}.spice"
        assert self.netlist.is_file(), f"no {self.netlist}: signoff extract writes it"
        self.cell = cell
        self.ports = subckt_ports(self.netlist, cell)
        self.corner = limits_corner(corner)
        self.vdd = self.corner.vdd
        self.folder = folder
        self.kit = ngspice.Runner(folder / "kit", 1, 1)

    def outputs(self) -> list:
        return [f"c_{port} {port} 0 {LOAD:g}" for port in self.ports if port in ("Q", "Q_N", "RST_B")]

    def run(self, name: str, sources: list, stop: float, measures: dict) -> dict:
        lines = self.kit.header(f"{self.cell}: {name}", self.corner, self.netlist)
        lines += [f"x1 {' '.join(self.ports)} {self.cell}", f"vvdd VDD 0 {self.vdd:g}", "vvss VSS 0 0", *sources]
        lines += [".control", "set num_threads=1", f"tran 1p {stop + 0.1 * NS:.6g} 0 {STEP:.6g}"]
        lines += [f"meas tran {key} {text}" for key, text in measures.items()]
        lines += ["echo \"results " + " ".join(f"{key}=$&{key}" for key in measures) + "\"", ".endc", ".end", ""]
        folder = self.folder / name
        folder.mkdir()
        shutil.copy(self.kit.models / ".spiceinit", folder / ".spiceinit")
        (folder / "deck.sp").write_text("\n".join(lines))
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        seconds[self.corner.name] += time.monotonic() - start
        runs[self.corner.name] += 1
        output = result.stdout + result.stderr
        assert result.returncode == 0, f"{name}: ngspice exited {result.returncode}\n{output[-2000:]}"
        bad = [line for line in output.splitlines() if re.search(r"\berror\b|\bfailed\b", line, re.I)]
        assert not bad, f"{name}: {bad[0].strip()}"
        found = [line for line in output.splitlines() if line.startswith("results ")]
        assert len(found) == 1, f"{name}: no result line\n{output[-2000:]}"
        values = dict(item.split("=", 1) for item in found[0].split()[1:])
        assert sorted(values) == sorted(measures), f"{name}: {found[0]}"
        return {key: float(value) for key, value in values.items()}


@pytest.fixture(scope="module", autouse=True)
def ngspice_time():
    yield
    if runs:
        TIMES.parent.mkdir(exist_ok=True)
        TIMES.write_text("".join(f"{corner} {runs[corner]} runs {seconds[corner]:.1f} s\n"
                                 for corner in CORNERS if corner in runs))


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def flop(tmp_path_factory, corner):
    return Bench(tmp_path_factory.mktemp(f"dfrbp_hv_1_{corner}"), "dfrbp_hv_1", corner)


@pytest.fixture(scope="module")
def synchroniser(tmp_path_factory, corner):
    return Bench(tmp_path_factory.mktemp(f"rstsync_hv_{corner}"), "rstsync_hv", corner)


@pytest.fixture(scope="module")
def dice(tmp_path_factory, corner):
    return Bench(tmp_path_factory.mktemp(f"dicesync_hv_plain_{corner}"), "dicesync_hv_plain", corner)


def pulse_slew() -> float:
    with SETTINGS.open("rb") as file:
        return float(tomllib.load(file)["pulse_slew"]["value"]) * NS


# pulse stimuli, each giving whether the cell did what the pulse is for

def clear_flop(bench: Bench, name: str, width: float, clock_high: bool) -> bool:
    """The flip-flop (dfrbp_hv_1 or dicesync_hv_plain) stores 1, then RESET_B is low for width with CLK held:
    Q must fall and stay low."""
    vdd, slew = bench.vdd, pulse_slew()
    fall = 6 * NS
    rise = fall + width
    stop = rise + 6 * NS
    clock = [(2 * NS, 1)] + ([] if clock_high else [(4 * NS, 0)])
    sources = [ramps("RESET_B", 0, [(1 * NS, 1), (fall, 0), (rise, 1)], slew, vdd),
               ramps("CLK", 0, clock, slew, vdd), ramps("D", 1, [], slew, vdd), *bench.outputs()]
    found = bench.run(name, sources, stop, {
        "before": f"find v(Q) at={fall - 0.3 * NS:.6g}",
        "highest": f"max v(Q) from={rise + 1 * NS:.6g} to={stop:.6g}"})
    assert found["before"] > 0.9 * vdd, f"{name}: Q at {found['before']:.3g} V before the pulse"
    return found["highest"] < 0.1 * vdd


def clear_synchroniser(bench: Bench, name: str, width: float, clock_high: bool) -> bool:
    """rstsync_hv is set by two edges, RESET_B is low for width with CLK held, and two more edges follow:
    RST_B must stay low until the second of them and then rise."""
    vdd, slew = bench.vdd, pulse_slew()
    fall = 8 * NS
    rise = fall + width
    first = rise + 3 * NS
    second = first + 3 * NS
    stop = second + 3 * NS
    clock = [(3 * NS, 1), (4.5 * NS, 0), (6 * NS, 1), (rise + 1.5 * NS if clock_high else 7 * NS, 0)]
    clock += [(first, 1), (first + 1.5 * NS, 0), (second, 1)]
    sources = [ramps("RESET_B", 0, [(1 * NS, 1), (fall, 0), (rise, 1)], slew, vdd),
               ramps("CLK", 0, clock, slew, vdd), *bench.outputs()]
    found = bench.run(name, sources, stop, {
        "before": f"find v(RST_B) at={fall - 0.3 * NS:.6g}",
        "highest": f"max v(RST_B) from={rise + 1 * NS:.6g} to={second - 0.2 * NS:.6g}",
        "end": f"find v(RST_B) at={stop:.6g}"})
    assert found["before"] > 0.9 * vdd, f"{name}: RST_B at {found['before']:.3g} V before the pulse"
    return found["highest"] < 0.1 * vdd and found["end"] > 0.9 * vdd


def flop_clock_high(bench: Bench, name: str, width: float, value: int) -> bool:
    """The flip-flop out of reset holding 1 - value, and one CLK high pulse of width with D at value: Q must
    store value. Holding 1 takes a first edge of its own."""
    vdd, slew = bench.vdd, pulse_slew()
    edge = 5 * NS
    stop = edge + width + 5 * NS
    clock = [(edge, 1), (edge + width, 0)]
    data = []
    if value == 0:
        clock = [(2 * NS, 1), (3.5 * NS, 0)] + clock
        data = [(3 * NS, 0)]
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], slew, vdd), ramps("D", 1, data, slew, vdd),
               ramps("CLK", 0, clock, slew, vdd), *bench.outputs()]
    found = bench.run(name, sources, stop, {"before": f"find v(Q) at={edge - 0.1 * NS:.6g}",
                                            "end": f"find v(Q) at={stop:.6g}"})
    assert abs(found["before"] - (1 - value) * vdd) < 0.1 * vdd, f"{name}: Q at {found['before']:.3g} V before the pulse"
    return abs(found["end"] - value * vdd) < 0.1 * vdd


def flop_clock_low(bench: Bench, name: str, width: float, value: int) -> bool:
    """The flip-flop stores 1 - value at a first edge, D moves to value while CLK is high, and CLK is low
    for width: Q must store value at the edge that ends the pulse."""
    vdd, slew = bench.vdd, pulse_slew()
    fall = 5 * NS
    stop = fall + width + 5 * NS
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], slew, vdd),
               ramps("D", 1 - value, [(3.5 * NS, value)], slew, vdd),
               ramps("CLK", 0, [(2 * NS, 1), (fall, 0), (fall + width, 1)], slew, vdd), *bench.outputs()]
    found = bench.run(name, sources, stop, {"before": f"find v(Q) at={fall - 0.1 * NS:.6g}",
                                            "end": f"find v(Q) at={stop:.6g}"})
    assert abs(found["before"] - (1 - value) * vdd) < 0.1 * vdd, f"{name}: Q at {found['before']:.3g} V before the pulse"
    return abs(found["end"] - value * vdd) < 0.1 * vdd


def synchroniser_clock_high(bench: Bench, name: str, width: float, _state=None) -> bool:
    """rstsync_hv out of reset, and two CLK high pulses of width: RST_B must rise on the second."""
    vdd, slew = bench.vdd, pulse_slew()
    edges = [3 * NS, 6 * NS]
    stop = edges[-1] + width + 4 * NS
    clock = sorted([(edge, 1) for edge in edges] + [(edge + width, 0) for edge in edges])
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], slew, vdd), ramps("CLK", 0, clock, slew, vdd),
               *bench.outputs()]
    found = bench.run(name, sources, stop, {"before": f"find v(RST_B) at={edges[0] - 0.1 * NS:.6g}",
                                            "end": f"find v(RST_B) at={stop:.6g}"})
    assert found["before"] < 0.1 * vdd, f"{name}: RST_B at {found['before']:.3g} V before the first edge"
    return found["end"] > 0.9 * vdd


def synchroniser_clock_low(bench: Bench, name: str, width: float, _state=None) -> bool:
    """rstsync_hv out of reset, a first edge, and CLK low for width before the second: RST_B must rise."""
    vdd, slew = bench.vdd, pulse_slew()
    first, fall = 3 * NS, 5 * NS
    stop = fall + width + 4 * NS
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], slew, vdd),
               ramps("CLK", 0, [(first, 1), (fall, 0), (fall + width, 1)], slew, vdd), *bench.outputs()]
    found = bench.run(name, sources, stop, {"before": f"find v(RST_B) at={fall - 0.1 * NS:.6g}",
                                            "end": f"find v(RST_B) at={stop:.6g}"})
    assert found["before"] < 0.1 * vdd, f"{name}: RST_B at {found['before']:.3g} V before the low pulse"
    return found["end"] > 0.9 * vdd


# every least pulse width of the library, none of which signoff's arcs check simulates. A clear pulse
# is judged with CLK held low and held high over it, because with CLK high the master is cleared only
# through its weak keeper, and a clock pulse of a flip-flop storing 1 and storing 0, because a write of
# 1 and of 0 take different paths; each Liberty width is the widest of its states.
STORES = {"stores_1": 1, "stores_0": 0}
PULSES = {
    ("dfrbp_hv_1", "RESET_B", "low"): (clear_flop, {"clock_low": False, "clock_high": True}),
    ("dfrbp_hv_1", "CLK", "high"): (flop_clock_high, STORES),
    ("dfrbp_hv_1", "CLK", "low"): (flop_clock_low, STORES),
    ("rstsync_hv", "RESET_B", "low"): (clear_synchroniser, {"clock_low": False, "clock_high": True}),
    ("rstsync_hv", "CLK", "high"): (synchroniser_clock_high, {"single": None}),
    ("rstsync_hv", "CLK", "low"): (synchroniser_clock_low, {"single": None}),
    ("dicesync_hv_plain", "RESET_B", "low"): (clear_flop, {"clock_low": False, "clock_high": True}),
    ("dicesync_hv_plain", "CLK", "high"): (flop_clock_high, STORES),
    ("dicesync_hv_plain", "CLK", "low"): (flop_clock_low, STORES),
}
BENCHES = {"dfrbp_hv_1": "flop", "rstsync_hv": "synchroniser", "dicesync_hv_plain": "dice"}
WIDTHS = list(PULSES)


def release(bench: Bench, name: str, after: float, reset_slew: float, clock_slew: float, running: bool) -> int:
    """The rising CLK edge on which RST_B rises, counted from the first after 5 ns, with RESET_B released
    after that edge (before it when negative). A running clock also rises and falls once during the reset."""
    vdd = bench.vdd
    edges = [8 * NS, 13 * NS, 18 * NS]
    stop = edges[-1] + 2 * NS
    clock = sorted([(edge, 1) for edge in edges] + [(edge + 2.5 * NS, 0) for edge in edges[:-1]])
    if running:
        clock = [(3 * NS, 1), (5.5 * NS, 0)] + clock
    sources = [ramps("RESET_B", 0, [(edges[0] + after, 1)], reset_slew, vdd),
               ramps("CLK", 0, clock, clock_slew, vdd), *bench.outputs()]
    samples = {"second": edges[1] - 0.4 * NS, "third": edges[2] - 0.4 * NS, "end": stop}
    found = bench.run(name, sources, stop, {key: f"find v(RST_B) at={moment:.6g}" for key, moment in samples.items()})
    levels = [found[key] for key in samples]
    assert all(min(level, vdd - level) < 0.1 * vdd for level in levels), f"{name}: RST_B at {levels} V"
    highs = [level > vdd / 2 for level in levels]
    assert highs in ([False, True, True], [False, False, True]), f"{name}: RST_B at {levels} V"
    return highs.index(True) + 1


def edge_energy(bench: Bench, name: str, slew: float, load: float) -> dict:
    """rstsync_hv out of reset: the VDD charge of the CLK edge that sets IQ1, of the next one, which raises
    RST_B, and the current of the quiet time before that one."""
    vdd = bench.vdd
    ramp = slew / SPAN
    first = 2 * NS + ramp
    fall = first + 2 * NS + ramp
    edge = fall + 6 * NS + ramp
    stop = edge + 5 * NS
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], 0.2 * NS, vdd),
               ramps("CLK", 0, [(first, 1), (fall, 0), (edge, 1)], slew, vdd), f"c_RST_B RST_B 0 {load:.6g}"]
    found = bench.run(name, sources, stop, {
        "first": f"integ i(vvdd) from={first - ramp / 2:.6g} to={fall - ramp / 2:.6g}",
        "quiet": f"avg i(vvdd) from={edge - ramp / 2 - 2 * NS:.6g} to={edge - ramp / 2:.6g}",
        "charge": f"integ i(vvdd) from={edge - ramp / 2:.6g} to={stop:.6g}",
        "before": f"find v(RST_B) at={edge - ramp / 2:.6g}",
        "end": f"find v(RST_B) at={stop:.6g}"})
    return {**found, "first_window": fall - first, "window": stop - edge + ramp / 2}


# least pulse widths

def least_widths(corner: str) -> set:
    """(cell, pin, level) of every min_pulse_width in the corner's Liberty."""
    found = set()
    for name, cell in library_cells(corner).items():
        for pin_name, pin in liberty.pins(cell).items():
            found |= {(name, pin_name, level) for level in ("high", "low")
                      if pin.value(f"min_pulse_width_{level}") is not None}
    return found


def test_every_least_pulse_width_has_a_bench(corner):
    found = least_widths(corner)
    assert found == set(WIDTHS), f"widths without a bench {sorted(found - set(WIDTHS))}, " \
                                 f"benches without a width {sorted(set(WIDTHS) - found)}"


@pytest.mark.parametrize("cell, pin, level", WIDTHS, ids=["-".join(item) for item in WIDTHS])
def test_least_pulse_width(request, corner, cell, pin, level):
    """The cell does what the pulse is for at the Liberty width in every state, and fails in at least one
    state 30% short of it."""
    bench = request.getfixturevalue(BENCHES[cell])
    stimulus, states = PULSES[(cell, pin, level)]
    width = pulse_width(corner, cell, pin, level)
    short = disturbed(width)
    at_value = {state: stimulus(bench, f"{pin}_{level}_{state}_value", width, held)
                for state, held in states.items()}
    at_short = {state: stimulus(bench, f"{pin}_{level}_{state}_short", short, held)
                for state, held in states.items()}
    judge(f"{cell} {pin} {level} at {corner} ({width / NS:.4g} ns, short {short / NS:.4g} ns)", at_value, at_short)


# recovery and removal of RESET_B at the specify point

@pytest.mark.parametrize("kind", ["recovery_rising", "removal_rising"], ids=["recovery", "removal"])
def test_release_against_the_clock(synchroniser, corner, kind):
    """RST_B rises on the second edge when the first one counts, and on the third when it does not, with the
    clock stopped and running during the reset. Recovery is the least time from the release to the edge,
    removal from the edge to the release."""
    table = constraint(corner, kind)
    value = table.values[1][1] * NS
    slews = table.index_1[1] * NS, table.index_2[1] * NS
    works = 2 if kind == "recovery_rising" else 3
    sign = -1 if kind == "recovery_rising" else 1
    states = {"stopped": False, "running": True}
    at_value = {state: release(synchroniser, f"{kind}_{state}_value", sign * value, *slews, running) == works
                for state, running in states.items()}
    short = {state: release(synchroniser, f"{kind}_{state}_short", sign * disturbed(value), *slews, running) == works
             for state, running in states.items()}
    judge(f"rstsync_hv {kind} at {corner} ({value / NS:.4g} ns)", at_value, short)


# internal energy of RST_B

def test_rise_energy_of_rst_b(synchroniser, corner):
    """values[4][5] of rise_power, the energy from VDD of the edge that raises RST_B, less C vdd squared and the
    quiet current over its window."""
    table = rise_energy(corner)
    slew, load = table.index_1[4] * NS, table.index_2[5] * 1e-12
    entry = table.values[4][5]
    vdd = synchroniser.vdd
    found = edge_energy(synchroniser, "energy", slew, load)
    assert found["before"] < 0.1 * vdd and found["end"] > 0.98 * vdd
    quiet = -found["quiet"] * vdd
    energy = (-found["charge"] * vdd - load * vdd * vdd - quiet * found["window"]) * 1e12
    first = (-found["first"] * vdd - quiet * found["first_window"]) * 1e12
    assert fo4.agrees(entry, energy, ENERGY_BOUND), f"Liberty {entry:.4g} pJ, second simulation {energy:.4g} pJ"
    # the edge that sets IQ1 alone lies outside the bound, so a figure of the wrong edge fails
    assert not fo4.agrees(first, entry, ENERGY_BOUND), f"Liberty {entry:.4g} pJ, first edge {first:.4g} pJ"


# the judging rules

def test_disturbed_point_of_a_positive_and_a_negative_value():
    assert disturbed(0.2 * NS) == pytest.approx(0.14 * NS)
    assert disturbed(-0.5 * NS) == pytest.approx(-0.65 * NS)


def test_disturbed_point_just_past_the_least_shift():
    edge = LEAST_SHIFT / SHORT
    assert disturbed(edge * 1.001) == pytest.approx(edge * 1.001 * (1 - SHORT))
    assert disturbed(-edge * 1.001) == pytest.approx(-edge * 1.001 * (1 + SHORT))
    for value in (edge * 0.999, -edge * 0.999, 0.0):
        with pytest.raises(AssertionError, match="too near the edge"):
            disturbed(value)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.2e-9"])
def test_disturbed_point_refuses_a_broken_number(value):
    with pytest.raises(AssertionError, match="not a finite number"):
        disturbed(value)


@pytest.mark.parametrize("short", [{"clock_low": True, "clock_high": False}, {"clock_low": False, "clock_high": True}],
                         ids=["high_disturbed", "low_disturbed"])
def test_one_disturbed_state_is_enough_in_either_order(short):
    judge("case", {"clock_low": True, "clock_high": True}, short)


@pytest.mark.parametrize("at_value", [{"clock_low": True, "clock_high": False},
                                      {"clock_low": False, "clock_high": True}], ids=["high_fails", "low_fails"])
def test_one_failing_state_at_the_value_fails_in_either_order(at_value):
    with pytest.raises(AssertionError, match="fails at the Liberty value"):
        judge("case", at_value, {"clock_low": False, "clock_high": False})


def test_working_in_every_state_short_of_the_value_fails():
    with pytest.raises(AssertionError, match="still works"):
        judge("case", {"edge": True}, {"edge": True})
    with pytest.raises(AssertionError, match="no state"):
        judge("case", {}, {})


# missing and garbled inputs

def test_a_missing_liberty_netlist_or_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LIBRARY", str(tmp_path / "none_{corner}.lib"))
    with pytest.raises(AssertionError, match="none_typ.lib"):
        pulse_width("typ", "dfrbp_hv_1", "RESET_B", "low")
    monkeypatch.undo()
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(AssertionError, match="signoff extract"):
        Bench(tmp_path / "runs", "dfrbp_hv_1", "typ")
    monkeypatch.undo()
    with pytest.raises(AssertionError, match="no single nokit corner"):
        Bench(tmp_path / "runs", "dfrbp_hv_1", "nokit")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(InputError, match="ngspice"):
        Bench(tmp_path / "runs", "dfrbp_hv_1", "typ")


@pytest.mark.parametrize("corner_name", CORNERS)
def test_a_garbled_liberty_or_a_missing_figure_fails(tmp_path, monkeypatch, corner_name):
    text = Path(LIBRARY.format(corner=corner_name)).read_text()
    (tmp_path / f"garbled_{corner_name}.lib").write_text(
        text.replace("min_pulse_width_low : ", "min_pulse_width_low  ", 1))
    monkeypatch.setattr(sys.modules[__name__], "LIBRARY", str(tmp_path / "garbled_{corner}.lib"))
    with pytest.raises(InputError):
        pulse_width(corner_name, "dfrbp_hv_1", "RESET_B", "low")
    (tmp_path / f"missing_{corner_name}.lib").write_text(re.sub(r"\n\s*min_pulse_width_high : [^;]*;", "", text))
    monkeypatch.setattr(sys.modules[__name__], "LIBRARY", str(tmp_path / "missing_{corner}.lib"))
    with pytest.raises(AssertionError, match="no min_pulse_width_high"):
        pulse_width(corner_name, "dfrbp_hv_1", "CLK", "high")
    assert ("dfrbp_hv_1", "CLK", "high") not in least_widths(corner_name)


def test_a_failed_measure_fails_the_run(tmp_path):
    bench = Bench(tmp_path, "dfrbp_hv_1", "typ")
    vdd = bench.vdd
    sources = [ramps("RESET_B", 0, [], 0.1 * NS, vdd), ramps("CLK", 0, [], 0.1 * NS, vdd),
               ramps("D", 0, [], 0.1 * NS, vdd), *bench.outputs()]
    with pytest.raises(AssertionError, match="failed"):
        bench.run("unmeasured", sources, 1 * NS, {"late": "find v(Q) at=5n"})


def test_a_broken_energy_figure_fails():
    with pytest.raises(CheckFailed):
        fo4.agrees(1.0, math.nan, ENERGY_BOUND)
    assert not fo4.agrees(1.0 * (1 + ENERGY_BOUND * 1.01), 1.0, ENERGY_BOUND)
    assert fo4.agrees(1.0 * (1 - ENERGY_BOUND * 0.99), 1.0, ENERGY_BOUND)


def test_ramps_cross_half_vdd_at_their_events_and_refuse_to_overlap():
    assert ramps("A", 0, [(1e-9, 1), (2e-9, 0)], 0.06e-9, 3.0) == "v_A A 0 pwl(0 0 9.5e-10 0 1.05e-09 3 1.95e-09 3 2.05e-09 0)"
    with pytest.raises(AssertionError, match="overlap"):
        ramps("A", 0, [(1e-9, 1), (1.09e-9, 0)], 0.06e-9, 3.0)
