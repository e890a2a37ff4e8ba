#!/usr/bin/env python3
import itertools
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.bench import FLOAT, MEASURED, SimulationFailed, environment, simulate  # noqa: E402

NS = 1e-9
PS = 1e-12
FC = 1e-15
DICE = "dicesync_hv_plain"
PLAIN = "dfrbp_hv_1"
CHARGE = 200 * FC
RISE = 10 * PS
FALL = 100 * PS
# the least charges are bisected from no charge up to CHARGE, or up to TOP where CHARGE does not flip
TOP = 4 * CHARGE
TOLERANCE = 0.01
BAND = 0.1
LOAD = 5e-15
STEP = 5 * PS
STRIKE = 0.1 * NS
CHECK = STRIKE + 1.5 * NS
# two instances a deck ran fastest: a larger deck takes more Newton iterations a time point, and its
# operating point under .ic falls back to gmin stepping
BATCH = 2
PHASES = {"master": "high", "slave": "low"}
PORTS = {DICE: ["clk", "d", "reset_b", "q", "vdd", "vss"], PLAIN: ["clk", "d", "reset_b", "q", "q_n", "vdd", "vss"]}

# reset stimulus: CLK and RESET_B as (time, level) steps, D high throughout
EDGE = 0.1 * NS
CLOCK = [(1 * NS, 1), (2 * NS, 0), (4.5 * NS, 1), (5.5 * NS, 0), (7.5 * NS, 1), (11 * NS, 0), (12 * NS, 1)]
RESET = [(0.3 * NS, 1), (3 * NS, 0), (6.5 * NS, 1), (9.5 * NS, 0)]
# Q is given this long after RESET_B falls before its level counts, about three slow reset-to-Q delays
SETTLE = 1 * NS
RESET_STOP = 13.5 * NS
# (RESET_B falls, end of the window): with CLK low, then with CLK high
RESET_WINDOWS = [(3 * NS, 6.5 * NS), (9.5 * NS, RESET_STOP)]


class BracketFailed(Exception):
    """A case did not flip at the top of its bracket."""


class NetlistError(Exception):
    """The netlist lacks a cell or a node that the pulses need."""


@dataclass(frozen=True)
class Case:
    cell: str
    phase: str
    value: int
    nodes: tuple

    def level(self, node: str) -> int:
        """The stored level of a node: ma holds !D in the plain flop, even-numbered DICE nodes hold Q."""
        if self.cell == PLAIN:
            return {"ma": 1 - self.value, "mb": self.value}[node]
        return self.value if int(node[1]) % 2 == 0 else 1 - self.value

    @property
    def watched(self) -> str:
        return "q" if self.cell == DICE else "ma"

    @property
    def rail(self) -> int:
        return self.value if self.cell == DICE else self.level("ma")

    @property
    def holding(self) -> tuple:
        """The nodes of the latch that holds while the pulse comes."""
        if self.cell == PLAIN:
            return ("ma", "mb")
        return tuple(f"{self.phase[0]}{index}" for index in range(4))

    @property
    def data(self) -> int:
        # D is turned over in the slave phase, so the open master sits at the opposite value
        # across the slave's write gates
        return 1 - self.value if self.cell == DICE and self.phase == "slave" else self.value

    def __str__(self) -> str:
        return f"{self.cell} {'/'.join(self.nodes)} storing {self.value}"


@dataclass(frozen=True)
class Outcome:
    before: float
    end: float
    low: float
    high: float


def singles() -> list:
    return [Case(DICE, phase, value, (f"{phase[0]}{index}",))
            for value in (0, 1) for phase in PHASES for index in range(4)]


def pairs() -> list:
    return [Case(DICE, phase, value, (f"{phase[0]}{index}", f"{phase[0]}{index + 2}"))
            for value in (0, 1) for phase in PHASES for index in range(2)]


def plain() -> list:
    return [Case(PLAIN, "master", value, ("ma",)) for value in (0, 1)]


# judgement

def judge(level: float, rail: int, vdd: float) -> str:
    if abs(level - rail * vdd) <= BAND * vdd:
        return "held"
    if abs(level - (1 - rail) * vdd) <= BAND * vdd:
        return "flipped"
    return "between"


def excursion(case: Case, outcome: Outcome, vdd: float) -> float:
    """Largest deviation of the watched node from its stored rail, in % of VDD."""
    rail = case.rail * vdd
    return max(abs(outcome.low - rail), abs(outcome.high - rail)) * 100 / vdd


# bisection

def least_charges(flips, seen: dict, start: float, top: float = TOP, tolerance: float = TOLERANCE) -> dict:
    """Least charge flipping each case, within tolerance of its value.

    seen tells for each case whether it flipped at start, and flips(charges) simulates each case of
    charges at its own charge and tells which flipped.
    """
    low = {case: 0.0 if flipped else start for case, flipped in seen.items()}
    high = {case: start if flipped else top for case, flipped in seen.items()}

    unbounded = [case for case, flipped in seen.items() if not flipped]
    if unbounded:
        result = asked(flips, {case: top for case in unbounded})
        held = [str(case) for case in unbounded if not result[case]]
        if held:
            raise BracketFailed(f"no flip at {top / FC:g} fC: {', '.join(held)}")

    while True:
        middles = {case: (low[case] + high[case]) / 2 for case in seen
                   if high[case] - low[case] > tolerance * high[case]}
        if not middles:
            return high
        for case, flipped in asked(flips, middles).items():
            if flipped:
                high[case] = middles[case]
            else:
                low[case] = middles[case]


def asked(flips, charges: dict) -> dict:
    result = flips(charges)
    if set(result) != set(charges):
        raise SimulationFailed("the simulation did not judge every case it was given")
    return result


# decks

def strike_source(name: str, node: str, level: int, charge: float) -> str:
    """A current of the pulse's shape that pulls a node at 1 down, or pushes a node at 0 up."""
    amplitude = charge / (FALL - RISE)
    ends = f"{node} 0" if level else f"0 {node}"
    return f"{name} {ends} shape 0 {amplitude:.9g}"


def deck(strikes: list, vdd: float, header, netlist) -> str:
    """Every case of strikes, a list of (case, charge), as its own instance of the testbench."""
    parts, conditions, measures = [], [], []
    for index, (case, charge) in enumerate(strikes):
        clock = PHASES[case.phase]
        data = "high" if case.data else "low"
        if case.cell == DICE:
            parts.append(f"x{index} {clock} {data} vdd q{index} vdd vss {DICE}")
            watched = f"q{index}"
        else:
            parts.append(f"x{index} {clock} {data} vdd q{index} qn{index} vdd vss {PLAIN}")
            parts.append(f"cqn{index} qn{index} 0 {LOAD:g}")
            watched = f"x{index}.{case.watched}"
        parts.append(f"cq{index} q{index} 0 {LOAD:g}")
        for number, node in enumerate(case.nodes):
            parts.append(strike_source(f"g{index}_{number}", f"x{index}.{node}", case.level(node), charge))
        conditions += [f"v(x{index}.{node})={case.level(node) * vdd:g}" for node in case.holding]
        measures += [
            f"meas tran before{index} find v({watched}) at={STRIKE:.6g}",
            f"meas tran end{index} find v({watched}) at={CHECK:.6g}",
            f"meas tran low{index} min v({watched}) from={STRIKE:.6g} to={CHECK:.6g}",
            f"meas tran high{index} max v({watched}) from={STRIKE:.6g} to={CHECK:.6g}",
        ]
    echoes = [f'echo "measured {line.split()[2]} $&{line.split()[2]}"' for line in measures]
    # each holding latch starts from .ic, at which the operating point holds its nodes, rather than from a
    # clock edge, so a run lasts only from the pulse to the check
    return "\n".join([
        f"{DICE} and {PLAIN} charge strike testbench",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vhigh high 0 {vdd:g}",
        "vlow low 0 0",
        f"vshape shape 0 exp(0 1 {STRIKE:.6g} {RISE:.6g} {STRIKE:.6g} {FALL:.6g})",
        *parts,
        *(f".ic {condition}" for condition in conditions),
        ".control",
        "set num_threads=1",
        f"tran 1p {CHECK + 10 * PS:.6g} 0 {STEP:.6g}",
        *measures,
        *echoes,
        ".endc",
        ".end",
        "",
    ])


def pwl(steps, vdd: float) -> str:
    points, level = [(0.0, 0.0)], 0
    for moment, new in steps:
        points += [(moment, level * vdd), (moment + EDGE, new * vdd)]
        level = new
    return " ".join(f"{moment:.6g} {value:g}" for moment, value in points)


def reset_deck(vdd: float, header, netlist) -> str:
    measures = []
    for index, (fall, end) in enumerate(RESET_WINDOWS):
        measures += [f"meas tran stored{index} find v(q) at={fall - EDGE:.6g}",
                     f"meas tran highest{index} max v(q) from={fall + SETTLE:.6g} to={end:.6g}"]
    names = [line.split()[2] for line in measures]
    return "\n".join([
        f"{DICE} reset testbench",
        f".include {header}",
        f".include {netlist}",
        f"xdut clk vdd reset_b q vdd vss {DICE}",
        f"cq q 0 {LOAD:g}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vclk clk 0 pwl({pwl(CLOCK, vdd)})",
        f"vreset reset_b 0 pwl({pwl(RESET, vdd)})",
        ".control",
        "set num_threads=1",
        f"tran 1p {RESET_STOP:.6g} 0 {STEP:.6g}",
        *measures,
        *(f'echo "measured {name} $&{name}"' for name in names),
        ".endc",
        ".end",
        "",
    ])


# ngspice

def measured(text: str, names: list, where: str) -> dict:
    found = {key: float(value) for key, value in MEASURED.findall(text) if FLOAT.fullmatch(value)}
    lost = [name for name in names if name not in found]
    if lost:
        raise SimulationFailed(f"{where} lacks the measures {', '.join(lost)}")
    return found


def outcomes(text: str, cases: list, vdd: float, where: str) -> list:
    """The watched node of each case, which must have held its stored rail up to the pulse."""
    names = [f"{kind}{index}" for index in range(len(cases)) for kind in ("before", "end", "low", "high")]
    found = measured(text, names, where)
    result = []
    for index, case in enumerate(cases):
        outcome = Outcome(*(found[f"{kind}{index}"] for kind in ("before", "end", "low", "high")))
        if judge(outcome.before, case.rail, vdd) != "held":
            raise SimulationFailed(f"{where}: {case} is at {outcome.before:.3g} V before the pulse")
        result.append(outcome)
    return result


def strike(cases: list, charges: list, vdd: float, header, netlist, folder: Path, name: str) -> list:
    result = []
    for start in range(0, len(cases), BATCH):
        chosen = cases[start:start + BATCH]
        part = f"{name}_{start // BATCH + 1}"
        text = simulate(part, deck(list(zip(chosen, charges[start:start + BATCH])), vdd, header, netlist), folder)
        result += outcomes(text, chosen, vdd, f"{folder / part}.out")
    return result


def reset_levels(text: str, vdd: float, where: str) -> list:
    """The highest Q of each window, which must have stored 1 before RESET_B fell."""
    names = [f"{kind}{index}" for index in range(len(RESET_WINDOWS)) for kind in ("stored", "highest")]
    found = measured(text, names, where)
    for index in range(len(RESET_WINDOWS)):
        if judge(found[f"stored{index}"], 1, vdd) != "held":
            raise SimulationFailed(f"{where}: Q is at {found[f'stored{index}']:.3g} V, not 1, before RESET_B falls")
    return [found[f"highest{index}"] for index in range(len(RESET_WINDOWS))]


def check_nodes(text: str) -> None:
    """Both cells, with their ports in the order that the testbench connects and every node that the pulses
    strike or set."""
    cells, ports, name = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            ports[name] = [word.lower() for word in words[2:] if "=" not in word]
            cells[name] = set(ports[name])
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name].update(word.lower() for word in words[1:] if "=" not in word)
    for cell, cases in ((DICE, singles()), (PLAIN, plain())):
        if cell not in cells:
            raise NetlistError(f"the netlist has no {cell}")
        if ports[cell] != PORTS[cell]:
            raise NetlistError(f"{cell} of the netlist has ports {' '.join(ports[cell])}, not {' '.join(PORTS[cell])}")
        wanted = {node for case in cases for node in case.nodes + case.holding}
        lost = sorted(wanted - cells[cell])
        if lost:
            raise NetlistError(f"{cell} of the netlist has no node {', '.join(lost)}")


# figures

def single_flips(single: list, vdd: float) -> int:
    """Single-node pulses after which Q is not held, a level between the rails counting as a flip."""
    return sum(judge(outcome.end, case.rail, vdd) != "held" for case, outcome in single)


def pair_flips(pair: list, vdd: float) -> int:
    """Pair pulses after which Q is flipped, a level between the rails counting as held."""
    return sum(judge(outcome.end, case.rail, vdd) == "flipped" for case, outcome in pair)


def figures(vdd: float, single: list, pair: list, least: dict, highest: list) -> list:
    """single and pair hold (case, outcome) at CHARGE, least the least flipping charge of each case."""
    plain_least = min(charge for case, charge in least.items() if case.cell == PLAIN)
    pair_least = min(charge for case, charge in least.items() if case.cell == DICE)
    return [
        ("charge", CHARGE / FC),
        ("dfrbp_least", plain_least / FC),
        ("charge_ratio", CHARGE / plain_least),
        ("single_flips", single_flips(single, vdd)),
        ("single_excursion", max(excursion(case, outcome, vdd) for case, outcome in single)),
        ("pair_flips", pair_flips(pair, vdd)),
        ("reset_clk_high", max(highest) * 100 / vdd),
        ("pair_least", pair_least / FC),
    ]


def run(vdd: float, header, netlist, folder: Path) -> tuple:
    times = {}
    begun = time.monotonic()
    cases = singles() + pairs() + plain()
    found = dict(zip(cases, strike(cases, [CHARGE] * len(cases), vdd, header, netlist, folder, "charge")))
    single = [(case, found[case]) for case in singles()]
    pair = [(case, found[case]) for case in pairs()]
    times["charge"] = time.monotonic() - begun

    begun = time.monotonic()
    numbers = itertools.count(1)

    def flips(charges: dict) -> dict:
        chosen = list(charges)
        result = strike(chosen, [charges[case] for case in chosen], vdd, header, netlist, folder,
                        f"least{next(numbers)}")
        return {case: judge(outcome.end, case.rail, vdd) == "flipped" for case, outcome in zip(chosen, result)}

    seen = {case: judge(found[case].end, case.rail, vdd) == "flipped" for case in pairs() + plain()}
    least = least_charges(flips, seen, CHARGE)
    times["least"] = time.monotonic() - begun

    begun = time.monotonic()
    text = simulate("reset", reset_deck(vdd, header, netlist), folder)
    highest = reset_levels(text, vdd, f"{folder / 'reset'}.out")
    times["reset"] = time.monotonic() - begun
    return figures(vdd, single, pair, least, highest), times


def main() -> int:
    try:
        corner, vdd, header, netlist, folder = environment()
        header, netlist = Path(header), Path(netlist)
    except (KeyError, ValueError) as error:
        print(f"dicesync_hv bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise NetlistError(f"no file {path}")
        check_nodes(netlist.read_text())
    except NetlistError as error:
        print(f"dicesync_hv bench: {error}", file=sys.stderr)
        return 2
    try:
        # ngspice runs inside the folder, so the decks include by absolute path
        results, times = run(vdd, header.resolve(), netlist.resolve(), folder)
    except (SimulationFailed, BracketFailed) as error:
        print(f"dicesync_hv bench: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    spent = ", ".join(f"{group} {seconds:.1f} s" for group, seconds in times.items())
    print(f"dicesync_hv bench: {corner} ngspice time {spent}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
