#!/usr/bin/env python3
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.bench import FLOAT, MEASURED, SimulationFailed, command, pwl, simulate as run_deck, time_unit  # noqa: E402
from yarrow_deck import liberty  # noqa: E402
from yarrow_deck.errors import InputError  # noqa: E402

NS = 1e-9
CELL = "rstsync_hv"
PERIOD = 10 * NS
SLEW = 0.1 * NS
# RST_B must be at its level this long after the second edge, about three slow clock-to-Q delays
SETTLE = PERIOD / 4
# ngspice stops with 'timestep too small' when steps of the largest size, taken from one ramp's corner,
# land a few zeptoseconds short of another corner a whole number of nanoseconds later, as 10 and 20 ps
# steps did here; 19.7 ps divides no whole number of nanoseconds below 197 ns, past STOP
STEP = 19.7e-12
LOADS = 4
STOP = 112 * NS
LEVELS = ("low", "high")
CLOCK_GROUPS = (5 * NS, 45 * NS, 85 * NS)
EDGES_PER_GROUP = 3
ASSERT = 33 * NS
RELEASE_AFTER_ASSERT = 38 * NS
PULSE = 73 * NS

@dataclass(frozen=True)
class Release:
    time: float
    first_edge: float
    end: float
    name: str | None

    @property
    def second_edge(self) -> float:
        return self.first_edge + PERIOD

    @property
    def low_from(self) -> float:
        # a pulse shorter than the assertion delay ends before RST_B has fallen
        return self.first_edge if self.name == "pulse" else self.time


@dataclass
class Schedule:
    level: str
    clock: list
    reset: list
    releases: list


@dataclass
class Result:
    level: str
    figures: list = field(default_factory=list)
    edges: dict = field(default_factory=dict)
    unmeasured: list = field(default_factory=list)


# least reset pulse from the liberty

def least_reset_pulse(path) -> float:
    """min_pulse_width_low of RESET_B of the cell, in seconds."""
    library = liberty.read(path)
    cell = liberty.cells(library).get(CELL)
    if cell is None:
        raise InputError(f"{path}: no cell {CELL}")
    pin = liberty.pins(cell).get("RESET_B")
    if pin is None:
        raise InputError(f"{cell.where}: {CELL} has no pin RESET_B")
    text = pin.value("min_pulse_width_low")
    if text is None:
        raise InputError(f"{pin.where}: RESET_B of {CELL} has no min_pulse_width_low")
    if not FLOAT.fullmatch(text) or not float(text) > 0:
        raise InputError(f"{pin.where}: min_pulse_width_low of RESET_B is {text!r}, not a positive number")
    return float(text) * time_unit(library)


def pulse_slew(settings) -> float:
    """The characteriser's slew for least pulse widths, in seconds."""
    try:
        value = tomllib.loads(Path(settings).read_text())["pulse_slew"]["value"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{settings}: no pulse_slew value ({error})") from None
    if not isinstance(value, (int, float)) or value <= 0:
        raise InputError(f"{settings}: pulse_slew {value!r} is not a positive number")
    return value * NS


# stimulus

def schedule(level: str, width: float, slew_of_pulse: float) -> Schedule:
    """CLK and RESET_B events (time of the 50% point, level, slew) with CLK stopped at one level."""
    if level not in LEVELS:
        raise InputError(f"CLK level {level!r} is neither low nor high")
    clock = []
    for group, start in enumerate(CLOCK_GROUPS):
        if level == "high" and group > 0:
            clock.append((start - PERIOD / 2, 0, SLEW))
        for edge in range(EDGES_PER_GROUP):
            rise = start + edge * PERIOD
            clock.append((rise, 1, SLEW))
            if level == "low" or edge < EDGES_PER_GROUP - 1:
                clock.append((rise + PERIOD / 2, 0, SLEW))
    reset = [(2 * NS, 1, SLEW), (ASSERT, 0, SLEW), (RELEASE_AFTER_ASSERT, 1, SLEW),
             (PULSE, 0, slew_of_pulse), (PULSE + width, 1, slew_of_pulse)]
    # the first release only sets RST_B high before the assertion, so it gives no figures
    releases = [Release(2 * NS, CLOCK_GROUPS[0], ASSERT, None),
                Release(RELEASE_AFTER_ASSERT, CLOCK_GROUPS[1], PULSE, "release"),
                Release(PULSE + width, CLOCK_GROUPS[2], STOP, "pulse")]
    return Schedule(level, sorted(clock), reset, releases)


# deck

def deck(plan: Schedule, vdd: float, header, netlist) -> str:
    half = vdd / 2
    loads = "\n".join(f"xload{index} rst_b load{index} vdd vss inv_hv_1" for index in range(1, LOADS + 1))
    measures = []
    for index in range(1, EDGES_PER_GROUP * len(CLOCK_GROUPS) + 1):
        measures.append(f"meas tran clock{index} when v(clk)={half:g} rise={index}")
    for index, release in enumerate(plan.releases):
        measures += [
            f"meas tran release{index} when v(reset_b)={half:g} rise={index + 1}",
            f"meas tran rise{index} when v(rst_b)={half:g} rise=1 td={release.time:.6g}",
            f"meas tran low{index} max v(rst_b) from={release.low_from:.6g} to={release.second_edge:.6g}",
            f"meas tran high{index} min v(rst_b) from={release.second_edge + SETTLE:.6g} to={release.end:.6g}",
        ]
    measures += [
        f"meas tran assertion trig v(reset_b) val={half:g} fall=1 "
        f"targ v(rst_b) val={half:g} fall=1 td={ASSERT - PERIOD / 4:.6g}",
        f"meas tran pulse min v(rst_b) from={PULSE:.6g} to={plan.releases[2].first_edge:.6g}",
    ]
    names = [line.split()[2] for line in measures]
    echoes = [f'echo "measured {name} $&{name}"' for name in names]
    return "\n".join([
        f"rstsync_hv testbench, CLK stopped {plan.level}",
        f".include {header}",
        f".include {netlist}",
        "xdut clk reset_b rst_b vdd vss rstsync_hv",
        loads,
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vclk clk 0 pwl({pwl(plan.clock, vdd)})",
        f"vreset reset_b 0 pwl({pwl(plan.reset, vdd)})",
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP:.6g} 0 {STEP:.6g}",
        *measures,
        *echoes,
        ".endc",
        ".end",
        "",
    ])


def simulate(plan: Schedule, vdd: float, header, netlist, folder: Path) -> dict:
    """Every measure of the deck that ngspice gave, by name."""
    name = f"clk_{plan.level}"
    text = run_deck(name, deck(plan, vdd, header, netlist), folder)
    return measured(text, plan, f"{folder / name}.out")


def measured(text: str, plan: Schedule, where: str) -> dict:
    """The measures that ngspice printed, which must hold every crossing of the stimulus."""
    found = {key: float(value) for key, value in MEASURED.findall(text) if FLOAT.fullmatch(value)}
    stimulus = [f"clock{index}" for index in range(1, EDGES_PER_GROUP * len(CLOCK_GROUPS) + 1)]
    stimulus += [f"release{index}" for index in range(len(plan.releases))]
    lost = [key for key in stimulus if key not in found]
    if lost:
        raise SimulationFailed(f"{where} lacks the stimulus' crossings {', '.join(lost)}")
    return found


# figures

def edge_of_rise(clock_rises, release: float, rise: float) -> int:
    """The number of the rising CLK edge after the release on which RST_B rose."""
    return sum(1 for edge in clock_rises if release < edge < rise)


def figures(plan: Schedule, found: dict, vdd: float) -> Result:
    """Each figure once: the release after the assertion and the release after the pulse, at this CLK level."""
    result = Result(plan.level)
    percent = 100 / vdd
    clock_rises = sorted(value for key, value in found.items() if key.startswith("clock"))

    def given(key, name, scale, what):
        if key in found:
            result.figures.append((name, found[key] * scale))
        else:
            result.unmeasured.append(f"{name}: {what}")

    given("assertion", f"assert_clk_{plan.level}", 1 / NS, "RST_B did not fall after RESET_B fell")
    given("pulse", f"pulse_clk_{plan.level}_lowest", percent, "no lowest level of RST_B after the pulse")
    for index, release in enumerate(plan.releases):
        rise = found.get(f"rise{index}")
        if rise is not None and rise <= release.end:
            result.edges[index] = edge_of_rise(clock_rises, found[f"release{index}"], rise)
        if release.name is None:
            continue
        prefix = f"{release.name}_clk_{plan.level}"
        given(f"low{index}", f"{prefix}_before_second", percent, "no highest level of RST_B before the second edge")
        given(f"high{index}", f"{prefix}_after_second", percent, "no level of RST_B after the second edge")
        if index in result.edges:
            result.figures.append((f"{prefix}_edge", result.edges[index]))
        else:
            result.unmeasured.append(f"{prefix}_edge: RST_B did not rise before {release.end / NS:g} ns")
    return result


def run(level: str, width: float, slew_of_pulse: float, vdd: float, header, netlist, folder: Path) -> Result:
    plan = schedule(level, width, slew_of_pulse)
    return figures(plan, simulate(plan, vdd, header, netlist, folder), vdd)


def measure(library, vdd: float, header, netlist, folder: Path) -> tuple:
    width = least_reset_pulse(library)
    slew_of_pulse = pulse_slew(ROOT / "cells/characterisation.toml")
    results = [run(level, width, slew_of_pulse, vdd, header, netlist, folder) for level in LEVELS]
    # each figure is printed once, so one that is missing leaves its row unmeasured, which fails it
    figures = [("pulse_width", width / NS)] + [item for result in results for item in result.figures]
    return figures, [note for result in results for note in result.unmeasured]


def main(argv=None) -> int:
    return command(CELL, "rstsync_hv testbench for signoff's spec rows", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
