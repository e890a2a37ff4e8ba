#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.bench import FLOAT, MEASURED, SimulationFailed, command, pwl, simulate as run_deck, time_unit  # noqa: E402
from yarrow_deck import fo4, liberty  # noqa: E402
from yarrow_deck.errors import InputError  # noqa: E402

NS = 1e-9
CELL = "dfrbp_hv_1"
LOAD_CELL = "inv_hv_1"
SLEW = 0.1 * NS
RELEASE = 1 * NS
EDGES = (3 * NS, 13 * NS)
D_FALL = 8 * NS
STOP = 23 * NS
# 9.7 ps divides no whole number of nanoseconds below 97 ns, past STOP, so no step lands a few
# zeptoseconds short of a ramp's corner
STEP = 9.7e-12
# Q_N's edge on each CLK edge: the first stores 1, the second 0
EDGE_TABLES = (("fall", "cell_fall"), ("rise", "cell_rise"))
Q_LOADS = ("open", "max")

@dataclass(frozen=True)
class Entries:
    """What the Liberty says for this bench: Q_N's delays at Q_N's load, and Q's max_capacitance."""
    load: float
    q_max: float
    fall: float
    rise: float


# liberty

def capacitance_unit(library) -> float:
    attribute = library.complex("capacitive_load_unit")
    words = [item.lower() for item in attribute.values] if attribute else []
    if words != ["1", "pf"]:
        raise InputError(f"{library.where}: capacitive_load_unit {words} is not (1, pf)")
    return 1e-12


def positive(group, name: str) -> float:
    text = group.value(name)
    if text is None:
        raise InputError(f"{group.where}: no {name}")
    if not FLOAT.fullmatch(text) or not float(text) > 0:
        raise InputError(f"{group.where}: {name} is {text!r}, not a positive number")
    return float(text)


def entries(path) -> Entries:
    """cell_fall and cell_rise of CLK to Q_N at the slew and at one inv_hv_1 input, in seconds."""
    library = liberty.read(path)
    unit, farad = time_unit(library), capacitance_unit(library)
    cells = liberty.cells(library)
    for name in (CELL, LOAD_CELL):
        if name not in cells:
            raise InputError(f"{path}: no cell {name}")
    flop, load_pins = liberty.pins(cells[CELL]), liberty.pins(cells[LOAD_CELL])
    for name in ("Q", "Q_N"):
        if name not in flop:
            raise InputError(f"{path}: {CELL} has no pin {name}")
    if "A" not in load_pins:
        raise InputError(f"{path}: {LOAD_CELL} has no pin A")
    load = positive(load_pins["A"], "capacitance")
    arc = fo4._timing(flop["Q_N"], "CLK", "rising_edge")
    delays = {edge: fo4.lookup(liberty.table(arc, kind), SLEW / unit, load) * unit for edge, kind in EDGE_TABLES}
    for edge, value in delays.items():
        if not value > 0:
            raise InputError(f"{path}: CLK to Q_N {edge} is {value:g} s at the bench's point, not positive")
    return Entries(load * farad, positive(flop["Q"], "max_capacitance") * farad, delays["fall"], delays["rise"])


# stimulus and deck

def deck(q_load: str, entries_: Entries, vdd: float, header, netlist) -> str:
    """Out of reset, the first CLK edge stores 1 and the second 0; Q_N drives one inv_hv_1, Q a
    capacitor of its max_capacitance or nothing."""
    if q_load not in Q_LOADS:
        raise InputError(f"load on Q {q_load!r} is neither open nor max")
    half = vdd / 2
    measures = [
        f"meas tran clock1 when v(clk)={half:g} rise=1",
        f"meas tran clock2 when v(clk)={half:g} rise=2",
        f"meas tran fall when v(q_n)={half:g} fall=1 td={EDGES[0] - SLEW:.6g}",
        f"meas tran rise when v(q_n)={half:g} rise=1 td={EDGES[1] - SLEW:.6g}",
        f"meas tran qn_before find v(q_n) at={EDGES[0] - SLEW:.6g}",
        f"meas tran qn_between find v(q_n) at={EDGES[1] - SLEW:.6g}",
        f"meas tran qn_end find v(q_n) at={STOP:.6g}",
        f"meas tran q_between find v(q) at={EDGES[1] - SLEW:.6g}",
        f"meas tran q_end find v(q) at={STOP:.6g}",
    ]
    names = [line.split()[2] for line in measures]
    capacitor = [f"cq q 0 {entries_.q_max:.6g}"] if q_load == "max" else []
    return "\n".join([
        f"{CELL} Q_N bench, Q {q_load}",
        f".include {header}",
        f".include {netlist}",
        f"xdut clk d reset_b q q_n vdd vss {CELL}",
        f"xload q_n load vdd vss {LOAD_CELL}",
        *capacitor,
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vclk clk 0 pwl({pwl([(EDGES[0], 1, SLEW), (D_FALL, 0, SLEW), (EDGES[1], 1, SLEW)], vdd)})",
        f"vd d 0 pwl({pwl([(D_FALL, 0, SLEW)], vdd, start=1)})",
        f"vreset reset_b 0 pwl({pwl([(RELEASE, 1, SLEW)], vdd)})",
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP:.6g} 0 {STEP:.6g}",
        *measures,
        *[f'echo "measured {name} $&{name}"' for name in names],
        ".endc",
        ".end",
        "",
    ])


def measured(text: str, vdd: float, where: str) -> dict:
    """The two delays, after each output has been seen at its rail around them."""
    found = {key: float(value) for key, value in MEASURED.findall(text) if FLOAT.fullmatch(value)}
    needed = ["clock1", "clock2", "fall", "rise", "qn_before", "qn_between", "qn_end", "q_between", "q_end"]
    lost = [key for key in needed if key not in found]
    if lost:
        raise SimulationFailed(f"{where} lacks the measures {', '.join(lost)}")
    levels = {"qn_before": 1, "qn_between": 0, "qn_end": 1, "q_between": 1, "q_end": 0}
    wrong = [key for key, level in levels.items() if abs(found[key] - level * vdd) > 0.1 * vdd]
    if wrong:
        raise SimulationFailed(f"{where}: " + ", ".join(f"{key} {found[key]:.3g} V" for key in wrong)
                               + " is not at its rail")
    return {"fall": found["fall"] - found["clock1"], "rise": found["rise"] - found["clock2"]}


def simulate(q_load: str, entries_: Entries, vdd: float, header, netlist, folder: Path) -> dict:
    name = f"q_{q_load}"
    text = run_deck(name, deck(q_load, entries_, vdd, header, netlist), folder)
    return measured(text, vdd, f"{folder / name}.out")


# figures

def error(delay: float, entry: float) -> float:
    """The simulated delay's distance from the Liberty entry, in % of the entry; positive where the
    Liberty is too short."""
    if not entry > 0:
        raise InputError(f"the Liberty entry {entry!r} is not positive")
    return 100 * (delay - entry) / entry


def measure(library, vdd: float, header, netlist, folder: Path) -> tuple:
    found = entries(library)
    figures, notes = [], []
    for q_load in Q_LOADS:
        delays = simulate(q_load, found, vdd, header, netlist, folder)
        for edge, _ in EDGE_TABLES:
            entry = getattr(found, edge)
            notes.append(f"Q {q_load}, Q_N {edge} {delays[edge] / NS:.4f} ns, Liberty {entry / NS:.4f} ns")
            figures.append(("qn_delay_error", error(delays[edge], entry)))
    return figures, notes


def main(argv=None) -> int:
    return command(CELL, f"{CELL} bench of Q_N's delay under a load on Q", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
