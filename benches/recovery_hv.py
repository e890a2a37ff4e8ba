#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.bench import SimulationFailed, command, measures, pwl, simulate, time_unit  # noqa: E402
from yarrow_deck import liberty  # noqa: E402
from yarrow_deck.errors import InputError  # noqa: E402

NS = 1e-9
FLOP = "dfrbp_hv_1"
SYNCHRONISER = "rstsync_hv"
PERIOD = 10 * NS
# the clock rises once during the reset, and the release is timed against the next rising edge
EDGES = (5 * NS, 15 * NS, 25 * NS, 35 * NS)
JUDGED = EDGES[1]
STOP = EDGES[-1] + 5 * NS
LOAD = 20e-15
# the release that sets the flop's settled clock-to-Q, as far ahead of the edge as the characteriser's
GENEROUS = 2 * NS
# 9.7 ps divides no whole number of nanoseconds below 97 ns, past STOP
STEP = 9.7e-12
PORTS = {FLOP: "clk d reset_b q q_n vdd vss", SYNCHRONISER: "clk reset_b rst_b vdd vss"}


# liberty and settings

def recovery(path, cell: str) -> tuple:
    """rise_constraint of recovery_rising of RESET_B against CLK at the table's least slews, as (value,
    RESET_B slew, CLK slew) in seconds."""
    library = liberty.read(path)
    unit = time_unit(library)
    cells = liberty.cells(library)
    if cell not in cells:
        raise InputError(f"{path}: no cell {cell}")
    pins = liberty.pins(cells[cell])
    if "RESET_B" not in pins:
        raise InputError(f"{path}: {cell} has no pin RESET_B")
    found = [timing for timing in liberty.timings(pins["RESET_B"])
             if timing.related_pins == ("CLK",) and timing.type == "recovery_rising"]
    if len(found) != 1:
        raise InputError(f"{pins['RESET_B'].where}: {len(found)} recovery_rising groups of RESET_B against CLK")
    table = liberty.table(found[0].group, "rise_constraint")
    if table.variables != ("constrained_pin_transition", "related_pin_transition"):
        raise InputError(f"{path}: the recovery of {cell} is indexed by {table.variables}")
    if min(table.index_1) != table.index_1[0] or min(table.index_2) != table.index_2[0]:
        raise InputError(f"{path}: the recovery indices of {cell} do not start at their least slew")
    return table.values[0][0] * unit, table.index_1[0] * unit, table.index_2[0] * unit


def pushout(settings) -> float:
    """The characteriser's share past the settled clock-to-Q by which a capture must have crossed 50%."""
    try:
        value = tomllib.loads(Path(settings).read_text())["pushout"]["value"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{settings}: no pushout value ({error})") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < 1:
        raise InputError(f"{settings}: pushout {value!r} is not a share between 0 and 1")
    return float(value)


# stimulus and decks

def clock_events() -> list:
    return sorted([(edge, 1) for edge in EDGES] + [(edge + PERIOD / 2, 0) for edge in EDGES[:-1]])


def deck(cell: str, release: float, reset_slew: float, clock_slew: float, vdd: float, header, netlist,
         check: float | None = None) -> str:
    """The cell in reset with CLK running and D high, RESET_B released at release; the flop's Q is also
    read at check."""
    if cell not in PORTS:
        raise InputError(f"no bench for {cell}")
    if not EDGES[0] + PERIOD / 2 < release < EDGES[2] - PERIOD / 2:
        raise InputError(f"a release at {release / NS:g} ns is not between the edge during reset and the next "
                         "falling edge")
    half = vdd / 2
    output = "q" if cell == FLOP else "rst_b"
    lines = [f"meas tran judged when v(clk)={half:g} rise=2",
             f"meas tran released when v(reset_b)={half:g} rise=1",
             f"meas tran during find v({output}) at={EDGES[1] - PERIOD / 4:.6g}",
             f"meas tran end find v({output}) at={STOP:.6g}"]
    if cell == FLOP:
        lines.append(f"meas tran tq when v(q)={half:g} rise=1 td={JUDGED - clock_slew:.6g}")
        if check is not None:
            lines.append(f"meas tran check find v(q) at={check:.6g}")
    else:
        lines += [f"meas tran before_second find v(rst_b) at={EDGES[2] - 0.4 * NS:.6g}",
                  f"meas tran before_third find v(rst_b) at={EDGES[3] - 0.4 * NS:.6g}"]
    names = [line.split()[2] for line in lines]
    data = [f"vd d 0 {vdd:g}"] if cell == FLOP else []
    return "\n".join([
        f"{cell} recovery bench, release at {release / NS:.6g} ns",
        f".include {header}",
        f".include {netlist}",
        f"xdut {PORTS[cell]} {cell}",
        f"cload {output} 0 {LOAD:g}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        *data,
        f"vclk clk 0 pwl({pwl([(time, level, clock_slew) for time, level in clock_events()], vdd)})",
        f"vreset reset_b 0 pwl({pwl([(release, 1, reset_slew)], vdd)})",
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP:.6g} 0 {STEP:.6g}",
        *lines,
        *[f'echo "measured {name} $&{name}"' for name in names],
        ".endc",
        ".end",
        "",
    ])


def checked(found: dict, names: list, vdd: float, where: str) -> dict:
    """The measures, after the output was seen low during the reset and high at the end."""
    lost = [name for name in names if name not in found]
    if lost:
        raise SimulationFailed(f"{where} lacks the measures {', '.join(lost)}")
    if found["during"] > 0.1 * vdd:
        raise SimulationFailed(f"{where}: the output is at {found['during']:.3g} V during the reset")
    if found["end"] < 0.9 * vdd:
        raise SimulationFailed(f"{where}: the output ends at {found['end']:.3g} V, not high")
    return found


# figures

def check_time(judged: float, settled: float, share: float) -> float:
    """The moment at which a capture must have crossed 50%: share past the settled clock-to-Q."""
    if not settled > 0:
        raise SimulationFailed(f"the settled clock-to-Q {settled!r} is not positive")
    return judged + (1 + share) * settled


def edge_of_rise(levels: list, vdd: float) -> int:
    """The rising edge, counted from the judged one, after which RST_B is first high."""
    if any(min(level, vdd - level) > 0.1 * vdd for level in levels):
        raise SimulationFailed(f"RST_B at {levels} V is not at a rail before the second or third edge")
    highs = [level > vdd / 2 for level in levels]
    if highs not in ([False, True], [False, False]):
        raise SimulationFailed(f"RST_B at {levels} V falls again or is high before the second edge")
    return 2 if highs[1] else 3


def run_flop(value, reset_slew, clock_slew, share, vdd, header, netlist, folder) -> float:
    """Q's level at the check, in % of VDD, with RESET_B released value ahead of the judged edge."""
    names = ["judged", "released", "during", "end", "tq"]
    settled = checked(measures(simulate("flop_settled", deck(FLOP, JUDGED - GENEROUS, reset_slew, clock_slew,
                                                                vdd, header, netlist), folder)),
                      names, vdd, f"{folder / 'flop_settled'}.out")
    at = check_time(settled["judged"], settled["tq"] - settled["judged"], share)
    text = deck(FLOP, JUDGED - value, reset_slew, clock_slew, vdd, header, netlist, check=at)
    found = checked(measures(simulate("flop_value", text, folder)), ["judged", "released", "during", "end", "check"],
                    vdd, f"{folder / 'flop_value'}.out")
    return 100 * found["check"] / vdd


def run_synchroniser(value, reset_slew, clock_slew, vdd, header, netlist, folder) -> int:
    names = ["judged", "released", "during", "end", "before_second", "before_third"]
    found = checked(measures(simulate("synchroniser_value", deck(SYNCHRONISER, JUDGED - value, reset_slew, clock_slew,
                                                                  vdd, header, netlist), folder)),
                    names, vdd, f"{folder / 'synchroniser_value'}.out")
    return edge_of_rise([found["before_second"], found["before_third"]], vdd)


def measure(library, vdd: float, header, netlist, folder: Path) -> tuple:
    share = pushout(ROOT / "cells/characterisation.toml")
    flop = recovery(library, FLOP)
    synchroniser = recovery(library, SYNCHRONISER)
    level = run_flop(*flop, share, vdd, header, netlist, folder)
    edge = run_synchroniser(*synchroniser, vdd, header, netlist, folder)
    notes = [f"{cell} released {value / NS:.4g} ns ahead of the edge, slews {reset_slew / NS:g} / "
             f"{clock_slew / NS:g} ns" for cell, (value, reset_slew, clock_slew) in ((FLOP, flop),
                                                                                 (SYNCHRONISER, synchroniser))]
    return [("flop_q_at_check", level), ("synchroniser_edge", edge)], notes


def main(argv=None) -> int:
    return command("recovery", "recovery of RESET_B after a clock edge during the reset", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
