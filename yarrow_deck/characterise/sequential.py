import itertools
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

from yarrow_deck import verilog
from yarrow_deck.characterise.search import bisect, deeper, search, table, widest
from yarrow_deck.characterise.stimulus import (QUIET, RAMP, Trial, Wave, measure_names, nodeset_lines, param_levels,
                                               param_sources, source_lines, subckt_nets)
from yarrow_deck.errors import CheckFailed, InputError

SETUP_HOLD = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
CONSTRAINTS = SETUP_HOLD + ("recovery", "removal")
PULSES = ("clock_high", "clock_low", "clear_low")


def data_time(fall: float, quiet: float) -> float:
    """The data of the next clock edge changes a quarter of the quiet spacing after the falling edge."""
    return fall + quiet / 4


def overrun(delays: dict, slew: float) -> float:
    """Time by which the slowest output, at no load, crosses its far threshold later than the spacing's
    0.5 ns and four slews allow: the delay at no load, from the line through each curve's two least
    loads, and one slew, against 0.5 ns and four slews."""
    late = 0.0
    for points in delays.values():
        (load_1, delay_1), (load_2, delay_2) = sorted(points)[:2]
        if load_1 == load_2:
            raise CheckFailed(f"the delay line needs two loads, got {load_1:g} F twice")
        unloaded = delay_1 - (delay_2 - delay_1) / (load_2 - load_1) * load_1
        late = max(late, unloaded + slew - 0.5e-9 - 4 * slew)
    return late


def next_rise(fall: float, quiet: float) -> float:
    """The clock stays low twice the quiet spacing, so that a master written through its own loop, as
    the DICE flop's, which needed 0.7 ns at slow, settles before the rising edge."""
    return fall + 2 * quiet


@dataclass
class Figures:
    """What the sequential characterisation adds to a cell's Liberty."""
    delays: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)
    clock_energy: dict = field(default_factory=dict)
    settled: dict = field(default_factory=dict)
    trials: int = 0
    # judged transients of each constraint point, keyed (kind, row, column)
    points: dict = field(default_factory=dict)



def _timing(found: dict, tag: str, edge: str, start: float) -> tuple:
    """Delay from start to the 50% crossing, and the 20% to 80% slew, in ns."""
    low, high = found[f"{tag}20"], found[f"{tag}80"]
    return (found[f"{tag}50"] - start) * 1e9, (high - low if edge == "rise" else low - high) * 1e9


class Model:
    """The ffs of a cell as a state machine: cleared together to 0, and at a clock edge every state takes
    its next state from the values before the edge."""

    def __init__(self, name: str, storage, inputs, functions: dict):
        clocks = {ff["clocked_on"] for ff in storage}
        clears = {ff["clear"].replace(" ", "") for ff in storage}
        clear = next(iter(clears)) if len(clears) == 1 else ""
        if len(clocks) != 1 or not clear.startswith("!") or not storage:
            raise InputError(f"{name}: only ffs on one clock with one active-low clear are characterised")
        self.clock, self.clear = clocks.pop(), clear[1:]
        if self.clock == self.clear or {self.clock, self.clear} - set(inputs):
            raise InputError(f"{name}: clocked_on {self.clock} and clear {self.clear} must be two inputs")
        self.data = [pin for pin in inputs if pin not in (self.clock, self.clear)]
        self.states = [ff["state"] for ff in storage]
        # a chain of ffs moves its last output at the edge of its own depth at the latest
        self.depth = len(self.states)
        self.next = [verilog.expression(ff["next_state"], self.data + self.states[:number], name).replace("1'b", "")
                     for number, ff in enumerate(storage)]
        self.outputs = {}
        for port, text in functions.items():
            text = text.replace(" ", "")
            state = text.lstrip("!")
            if state not in self.states or len(text) - len(state) > 1:
                raise InputError(f"{name}: output {port} must be a state or its inverse, not {text!r}")
            self.outputs[port] = (state, text != state)

    def vectors(self, first: int) -> list:
        """Every level vector of the data pins, all at first leading."""
        return list(itertools.product((first, 1 - first), repeat=len(self.data)))

    def edge(self, state: tuple, levels: tuple) -> tuple:
        scope = {**dict(zip(self.data, levels)), **dict(zip(self.states, state))}
        return tuple(eval(text, {"__builtins__": {}}, scope) & 1 for text in self.next)

    def run(self, sequence) -> list:
        """The states from the release, then after each edge of a sequence of data vectors."""
        states = [tuple(0 for _ in self.states)]
        for levels in sequence:
            states.append(self.edge(states[-1], levels))
        return states

    def seen(self, state: tuple) -> dict:
        return {port: state[self.states.index(name)] ^ inverted for port, (name, inverted) in self.outputs.items()}

    def moves(self, sequence, ports) -> list:
        """For each edge of a sequence, the outputs that it moves, in port order, with their edges."""
        levels = [self.seen(state) for state in self.run(sequence)]
        return [[(port, "rise" if after[port] else "fall") for port in ports if after[port] != before[port]]
                for before, after in zip(levels, levels[1:])]

    def setting(self, ports) -> tuple:
        """The shortest sequence after which the clear moves every output, or failing that the most."""
        reset = self.seen(self.run(())[0])
        best = (0, ())
        for length in range(1, self.depth + 1):
            for sequence in itertools.product(self.vectors(1), repeat=length):
                moved = sum(self.seen(self.run(sequence)[-1])[port] != reset[port] for port in ports)
                if moved == len(ports):
                    return sequence
                best = max(best, (moved, sequence), key=lambda item: item[0])
        if not best[0]:
            raise InputError(f"no output moves within {self.depth} clock edges of the release")
        return best[1]

    def resting(self) -> tuple:
        """The fewest edges, and the data vector held, after which a clock edge moves no state."""
        for count in range(self.depth + 1):
            for levels in self.vectors(0):
                state = self.run([levels] * count)[-1]
                if self.edge(state, levels) == state:
                    return count, levels
        raise InputError(f"no data vector holds the state still within {self.depth} clock edges")


class Sequential:
    """A cell of ffs on one rising clock with one asynchronous active-low clear, characterised on its
    extracted netlist. Every stimulus starts in reset and takes the edges that the model says move the
    outputs."""

    def __init__(self, cell):
        self.cell = cell
        spec = cell.spec
        self.model = Model(spec.name, spec.ff, cell.inputs, cell.figures.functions)
        if sorted(self.model.outputs) != sorted(cell.outputs):
            raise InputError(f"{spec.name}: functions are given for {sorted(self.model.outputs)}, outputs are "
                             f"{cell.outputs}")
        self.clock, self.clear = self.model.clock, self.model.clear
        self.pins = [self.clock, *self.model.data, self.clear]
        self.outputs = list(cell.outputs)
        try:
            self.setting = self.model.setting(self.outputs)
        except InputError as error:
            raise InputError(f"{spec.name}: {error}") from None
        extra = max(self.model.vectors(1), key=lambda levels: len(self.model.moves(self.setting + (levels,),
                                                                                   self.outputs)[-1]))
        self.sequence = self.setting + (extra,)
        if not self.model.moves(self.sequence, self.outputs)[-1]:
            self.sequence = self.setting
        self.moves = self.model.moves(self.sequence, self.outputs)
        set_levels = self.model.seen(self.model.run(self.setting)[-1])
        reset = self.model.seen(self.model.run(())[0])
        self.cleared = [(port, "rise" if reset[port] else "fall") for port in self.outputs
                        if set_levels[port] != reset[port]]
        # the output that the constraints and pulse widths watch
        self.watch = self.cleared[0][0]
        self.data = None
        if self.model.data:
            watched, _ = self.model.outputs[self.watch]
            ff = spec.ff[self.model.states.index(watched)]
            if len(self.model.data) > 1 or len(self.setting) > 1 or ff["next_state"].strip() != self.model.data[0]:
                raise InputError(f"{spec.name}: setup and hold are characterised only for one data pin that "
                                 "the watched output's ff takes at the first edge")
            self.data = self.model.data[0]
        self.values = cell.values
        self.vdd = cell.corner.vdd
        self.where = f"{spec.name} at {cell.corner.name}"
        self.result = Figures()
        self.fit = None
        self.overrun = 0.0
        self.operating = {}
        self.stored = {}
        self.lock = threading.Lock()

    def liberty_function(self, port: str) -> str:
        state, inverted = self.model.outputs[port]
        return f"{state}N" if inverted else state

    # decks and trials
    def step(self, table: bool = False) -> float:
        """The largest time step of a table run, or of a constraint, pulse or static run."""
        return self.values["max_step" if table else "constraint_step"] * 1e-12

    def spacing(self, load: float, *slews) -> float:
        """Time between stimulus events: the ramps, then four output slews expected at the load (before
        the max_capacitance search, 8 ns a pF, above the output inverter's slope), and the overrun of a
        cell whose outputs cross their far threshold later than that allows."""
        expected = 0.3e-9 + 8e3 * load if self.fit is None else self.fit[0] + self.fit[1] * load
        return 0.5e-9 + max(slews) / RAMP + 4 * expected + self.overrun

    def run(self, name: str, trials: dict, control=(), expected: int = 0, state=None, sources=None) -> dict:
        control = list(control)
        for label, trial in trials.items():
            control += trial.control(label, self.vdd, measure_names(trial.measures), self.outputs)
        sources = (sources or self.deck_sources()) + nodeset_lines(state or {})
        return self.cell.runner.run(self.cell.key, f"{self.cell.spec.name}.{self.cell.corner.name}.{name}",
                                    self.cell.deck(name, sources, control), len(trials) + expected)

    def deck_sources(self) -> list:
        return source_lines(self.pins) + [f"c_{port} {port} 0 1e-15" for port in self.outputs]

    def nodes(self) -> list:
        """Every net of the extracted cell that no source drives, as ngspice names it from the bench."""
        inside = subckt_nets(self.cell.netlist, self.cell.spec.name)
        return [port.lower() for port in self.outputs] + sorted(
            f"x1.{net.lower()}" for net in inside - set(self.cell.ports))

    def start_state(self, trial: Trial) -> dict:
        """The operating point, from the static run, of the input levels a trial starts at."""
        levels = tuple(trial.waves[pin].start for pin in self.pins)
        if levels not in self.operating:
            raise InputError(f"{self.where}: no operating point of the input levels {levels}")
        return self.operating[levels]

    def probe(self, trial: Trial, moments: dict) -> Trial:
        """A clocked trial that also records every undriven net at each named moment."""
        nodes = self.nodes()
        measures = [f"{label}_n{number} find v({node}) at={at:.6g}"
                    for label, at in moments.items() for number, node in enumerate(nodes)]
        probe = replace(trial, measures=trial.measures + measures, times=dict(trial.times))
        probe.times["moments"] = list(moments)
        return probe

    def states_of(self, trial: Trial, values: list) -> dict:
        """The states that a probe recorded, by moment, each as the voltage of every undriven net."""
        found = dict(zip(measure_names(trial.measures), values))
        nodes = self.nodes()
        return {label: {node: found[f"{label}_n{number}"] for number, node in enumerate(nodes)}
                for label in trial.times["moments"]}

    def stored_state(self, trial: Trial, at: float, name: str) -> dict:
        """The voltage of every undriven net at a time of a clocked trial, for a later start by .nodeset."""
        probe = self.probe(trial, {"s": at})
        return self.states_of(probe, self.run(name, {"s": probe})["s"])["s"]

    def levels(self, output: str, edge: str, tag: str, after: float) -> list:
        """when measures of an output edge at 50%, 20% and 80% of vdd, after a given time."""
        return [f"{tag}{int(share * 100)} when v({output})={share * self.vdd:.6g} {edge}=1 td={after:.6g}"
                for share in (0.5, 0.2, 0.8)]

    def data_waves(self, sequence, times) -> dict:
        """Data sources at the first vector of a sequence, each later vector taken at its time."""
        waves = {}
        for index, pin in enumerate(self.model.data):
            events = [(time, sequence[number + 1][index]) for number, time in enumerate(times)
                      if sequence[number + 1][index] != sequence[number][index]]
            waves[pin] = Wave(QUIET, sequence[0][index], events)
        return waves

    def ends(self, trial: Trial) -> list:
        return [f"end{number} find v({port}) at={trial.stop:.6g}" for number, port in enumerate(self.outputs)]

    def check_ends(self, trial: Trial, found: dict, what: str) -> None:
        levels = [found[f"end{number}"] for number in range(len(self.outputs))]
        wrong = [port for port, level in zip(self.outputs, levels)
                 if abs(level - trial.ends[port] * self.vdd) > 0.1 * self.vdd]
        if wrong:
            raise CheckFailed(f"{self.where}: the outputs end at "
                              + ", ".join(f"{port} {level:.3g} V" for port, level in zip(self.outputs, levels))
                              + f" {what}, where {', '.join(wrong)} should not")

    # clock to outputs, every output edge that the sequence shows
    def edges(self, clock_slew: float, load: float) -> Trial:
        gap = self.spacing(load, clock_slew)
        quiet = self.spacing(0.0, clock_slew, QUIET)
        release = 1e-9
        ramp = clock_slew / RAMP
        # an edge that moves only inner states needs no room for the output slews
        rises, falls = [release + quiet], []
        for moved in self.moves[:-1]:
            falls.append(rises[-1] + (gap if moved else quiet))
            rises.append(next_rise(falls[-1], quiet))
        stop = rises[-1] + gap
        events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
        waves = {self.clear: Wave(QUIET, 0, [(release, 1)]),
                 **self.data_waves(self.sequence, [data_time(fall, quiet) for fall in falls]),
                 self.clock: Wave(clock_slew, 0, events)}
        measures = []
        for number, moved in enumerate(self.moves):
            for port, edge in moved:
                measures += self.levels(port, edge, f"t{number}{port.lower()}{edge[0]}", rises[number] - ramp)
            end = falls[number] - ramp / 2 if number < len(falls) else stop
            measures.append(f"e{number} integ i(vvdd) from={rises[number] - ramp / 2:.6g} to={end:.6g}")
        trial = Trial(waves, load, stop, measures, self.step(True))
        measures += self.ends(trial)
        trial.times = {"rises": rises, "falls": falls, "stop": stop}
        trial.moves = self.moves
        trial.ends = self.model.seen(self.model.run(self.sequence)[-1])
        return trial

    def edge_figures(self, trial: Trial, values: list, leakage: float) -> dict:
        """Delay and slew of each output edge, keyed (output, edge), and the energy of each clock edge that
        moves an output, keyed ("energy", output, edge) by the first output it moves."""
        found = dict(zip(measure_names(trial.measures), values))
        self.check_ends(trial, found, "after the clock edges")
        rises, falls, stop = (trial.times[key] for key in ("rises", "falls", "stop"))
        ramp = trial.waves[self.clock].slew / RAMP
        vv = self.vdd * self.vdd
        figures = {}
        for number, moved in enumerate(trial.moves):
            if not moved:
                continue
            for port, edge in moved:
                figures[(port, edge)] = _timing(found, f"t{number}{port.lower()}{edge[0]}", edge, rises[number])
            window = falls[number] - rises[number] if number < len(falls) else stop - rises[number] + ramp / 2
            rising = sum(edge == "rise" for _, edge in moved)
            energy = -found[f"e{number}"] * self.vdd - trial.load * vv * rising - leakage * window
            figures.setdefault(("energy", *moved[0]), energy * 1e12)
        return figures

    # clear to outputs
    def clear_edge(self, clear_slew: float, load: float, clock_high: bool = False) -> Trial:
        gap = self.spacing(load, clear_slew)
        quiet = self.spacing(0.0, clear_slew, QUIET)
        release = 0.2e-9 + clear_slew / RAMP
        rises, falls = [], []
        for moved in self.moves[:len(self.setting)]:
            rises.append(release + quiet if not falls else next_rise(falls[-1], quiet))
            falls.append(rises[-1] + (gap if moved else quiet))
        clear = falls[-1] + quiet
        stop = clear + gap
        ramp = clear_slew / RAMP
        events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls[:-1 if clock_high else None]])
        waves = {self.clear: Wave(clear_slew, 0, [(release, 1), (clear, 0)]),
                 **self.data_waves(self.setting, [data_time(fall, quiet) for fall in falls[:-1]]),
                 self.clock: Wave(QUIET, 0, events)}
        measures = []
        for port, edge in self.cleared:
            measures += self.levels(port, edge, f"c{port.lower()}{edge[0]}", clear - ramp)
        trial = Trial(waves, load, stop, measures, self.step(True))
        measures += self.ends(trial)
        trial.times = {"clear": clear}
        trial.moves = [self.cleared]
        trial.ends = self.model.seen(self.model.run(())[0])
        return trial

    def stored_clear(self, clear_slew: float, load: float, clock_high: bool = False) -> Trial:
        """The clear from the state that the setting stores, started there by .nodeset."""
        gap = self.spacing(load, clear_slew)
        ramp = clear_slew / RAMP
        clear = 0.2e-9 + ramp
        stop = clear + gap
        waves = {self.clear: Wave(clear_slew, 1, [(clear, 0)]), **self.data_waves(self.setting[-1:], []),
                 self.clock: Wave(QUIET, int(clock_high), [])}
        measures = []
        for port, edge in self.cleared:
            measures += self.levels(port, edge, f"c{port.lower()}{edge[0]}", clear - ramp)
        trial = Trial(waves, load, stop, measures, self.step(True))
        measures += self.ends(trial)
        measures += [f"start{number} find v({port}) at={clear - ramp:.6g}"
                     for number, port in enumerate(self.outputs)]
        trial.times = {"clear": clear}
        trial.moves = [self.cleared]
        trial.ends = self.model.seen(self.model.run(())[0])
        trial.starts = self.model.seen(self.model.run(self.setting)[-1])
        return trial

    def check_start(self, trial: Trial, found: dict) -> None:
        stored = trial.starts
        levels = [found[f"start{number}"] for number in range(len(self.outputs))]
        wrong = [port for port, level in zip(self.outputs, levels)
                 if abs(level - stored[port] * self.vdd) > 0.1 * self.vdd]
        if wrong:
            raise CheckFailed(f"{self.where}: the stored state was lost before the clear ("
                              + ", ".join(f"{port} {level:.3g} V" for port, level in zip(self.outputs, levels)) + ")")

    def clear_figures(self, trial: Trial, values: list) -> dict:
        found = dict(zip(measure_names(trial.measures), values))
        if "start0" in found:
            self.check_start(trial, found)
        self.check_ends(trial, found, "after the clear")
        clear = trial.times["clear"]
        figures = {}
        for port, edge in trial.moves[0]:
            figures[(port, edge)] = _timing(found, f"c{port.lower()}{edge[0]}", edge, clear)
        return figures

    # constraints: a value passes when the watched edge stores the right level in time, or (removal) when
    # the first edge after the release does not count
    def constraint(self, kind: str, value: float, pin_slew: float, clock_slew: float, settled=None):
        load = self.values["capacitance_load"] * 1e-12
        gap = self.spacing(load, pin_slew, clock_slew)
        pin_ramp, clock_ramp = pin_slew / RAMP, clock_slew / RAMP
        release, slow = 1e-9, QUIET
        margin = pin_ramp + clock_ramp
        ahead = max(value, 0.0) + margin
        behind = max(-value, 0.0) + margin
        counted = None
        if kind in SETUP_HOLD and self.data is None:
            raise InputError(f"{self.where}: {kind} needs a data pin")
        if kind == "setup_rise":
            edge = release + gap + ahead
            waves = {self.clear: Wave(slow, 0, [(release, 1)]), self.data: Wave(pin_slew, 0, [(edge - value, 1)]),
                     self.clock: Wave(clock_slew, 0, [(edge, 1)])}
            stored = 1
        elif kind == "setup_fall":
            first = release + gap
            edge = first + 2 * gap + ahead
            waves = {self.clear: Wave(slow, 0, [(release, 1)]), self.data: Wave(pin_slew, 1, [(edge - value, 0)]),
                     self.clock: Wave(clock_slew, 0, [(first, 1), (first + gap, 0), (edge, 1)])}
            stored = 0
        elif kind == "hold_rise":
            first = release + gap
            edge = first + 2 * gap + behind
            waves = {self.clear: Wave(slow, 0, [(release, 1)]),
                     self.data: Wave(pin_slew, 1, [(first + 1.5 * gap, 0), (edge + value, 1)]),
                     self.clock: Wave(clock_slew, 0, [(first, 1), (first + gap, 0), (edge, 1)])}
            stored = 0
        elif kind == "hold_fall":
            edge = release + 2 * gap + behind
            waves = {self.clear: Wave(slow, 0, [(release, 1)]),
                     self.data: Wave(pin_slew, 0, [(release + gap, 1), (edge + value, 0)]),
                     self.clock: Wave(clock_slew, 0, [(edge, 1)])}
            stored = 1
        elif kind in ("recovery", "removal"):
            # the release is timed against the first edge, and the last edge of the setting shows whether
            # the first one counted. Recovery starts from the state that a clock running through the reset
            # leaves, with one edge ahead of the release, which needs the earlier release; removal keeps the
            # stopped clock, which needs the later one
            counted = release + gap + (ahead if kind == "recovery" else behind)
            during = []
            if kind == "recovery":
                counted += 2 * gap
                during = [counted - max(value, 0.0) - 2 * gap]
            rises = [counted + 2 * gap * number for number in range(len(self.setting))]
            falls = [rise + gap for rise in rises[:-1]]
            edge = rises[-1]
            waves = {self.clear: Wave(pin_slew, 0, [(counted - value if kind == "recovery" else counted + value, 1)]),
                     **self.data_waves(self.setting, [fall + gap / 2 for fall in falls]),
                     self.clock: Wave(clock_slew, 0, sorted([(time, 1) for time in during + rises]
                                                            + [(time, 0) for time in falls]
                                                            + [(time + gap, 0) for time in during]))}
            stored = self.model.seen(self.model.run(self.setting)[-1])[self.watch] if kind == "recovery" else None
        else:
            raise InputError(f"unknown constraint {kind}")
        # after a late release the master can still flip slowly, so a removal run watches longer
        stop = edge + max(value, 0.0) + (4 if stored is None else 1) * gap + clock_ramp
        half = self.vdd / 2
        watch = self.watch
        if stored is None:
            rest = self.model.seen(self.model.run(())[0])[watch]
            measures = [f"qmax {'min' if rest else 'max'} v({watch}) from={counted - clock_ramp:.6g} "
                        f"to={stop:.6g}"]
        elif settled is None:
            measures = [f"tq when v({watch})={half:.6g} {'rise' if stored else 'fall'}=1 td={edge - clock_ramp:.6g}",
                        f"qend find v({watch}) at={stop:.6g}"]
        else:
            # judged at the check alone, so the transient ends one step after it
            check = edge + (1 + self.values["pushout"]) * settled
            stop = float(f"{check:.6g}")
            measures = [f"qcheck find v({watch}) at={stop:.6g}"]
        trial = Trial(waves, load, stop, measures, self.step())
        if settled is not None:
            trial.tail = 1
        trial.times = {"edge": edge}
        trial.stored = stored
        if stored is None:
            trial.ends = {watch: rest}
        return trial

    def judge(self, trial: Trial, values: list) -> bool:
        if trial.stored is None:
            rest = trial.ends[self.watch]
            return values[0] > 0.9 * self.vdd if rest else values[0] < 0.1 * self.vdd
        (check,) = values
        return check > self.vdd / 2 if trial.stored else check < self.vdd / 2

    def constraint_table(self, kind: str) -> list:
        slews = [slew * 1e-9 for slew in self.values["constraint_slews"]]
        generous = self.values["first_bracket"][1] * 1e-9
        name = f"{self.cell.spec.name}.{self.cell.corner.name}.{kind}"
        settled = {}
        first = self.constraint(kind, generous, slews[0], slews[0])
        sources = self.deck_sources() + nodeset_lines(self.start_state(first))
        with self.cell.runner.session(self.cell.key, name, self.cell.deck(kind, sources, [])) as session:

            def ask(trial):
                with self.lock:
                    self.result.trials += 1
                names = measure_names(trial.measures)
                return session.ask(trial.control("t", self.vdd, names, self.outputs), 1)["t"]

            def passes_at(i, j, value):
                pin_slew, clock_slew = slews[i], slews[j]
                with self.lock:
                    self.result.points[(kind, i, j)] = self.result.points.get((kind, i, j), 0) + 1
                if kind != "removal" and (i, j) not in settled:
                    trial = self.constraint(kind, generous, pin_slew, clock_slew)
                    time, end = ask(trial)
                    if not self.judge_end(trial, end):
                        raise CheckFailed(f"{self.where}: {kind} at a generous {generous * 1e9:g} ns stores the "
                                          "wrong level")
                    settled[(i, j)] = time - trial.times["edge"]
                trial = self.constraint(kind, value, pin_slew, clock_slew, settled.get((i, j)))
                return self.judge(trial, ask(trial))

            found = table(passes_at, len(slews), len(slews),
                          tuple(value * 1e-9 for value in self.values["first_bracket"]),
                          self.values["neighbour_bracket"] * 1e-12, self.values["resolution"] * 1e-12,
                          self.values["widenings"], self.values["trials_per_point"], f"{self.where}: {kind}")
        self.result.settled[kind] = settled
        if kind in ("recovery", "removal") and len(self.setting) > 1:
            found = [[deeper(value, self.values["edge_margin"]) for value in row] for row in found]
        return [[value * 1e9 for value in row] for row in found]

    def judge_end(self, trial: Trial, end: float) -> bool:
        return end > 0.9 * self.vdd if trial.stored else end < 0.1 * self.vdd

    # least pulse widths
    def returning(self, base: tuple, port: str):
        """base and one more data vector whose edge moves port back from base's last edge, or None where
        the data allow none."""
        edge = dict(self.model.moves(base, self.outputs)[-1]).get(port)
        if edge is None:
            raise InputError(f"{self.where}: the last edge of {base} does not move {port}")
        for levels in self.model.vectors(1):
            moved = dict(self.model.moves(base + (levels,), self.outputs)[-1]).get(port)
            if moved is not None and moved != edge:
                return base + (levels,)
        return None

    def pulse_states(self, kind: str) -> list:
        """The variants of a pulse whose least widths are taken: the clear pulse with the clock held low
        and high, and a clock pulse that writes the watched output's level and, where the data allow,
        the other one."""
        if kind == "clear_low":
            return [{"clock_high": False}, {"clock_high": True}]
        port = self.watch if kind == "clock_high" else self.moves[-1][0][0]
        base = self.setting if kind == "clock_high" else self.sequence
        states = [{"sequence": base}]
        back = self.returning(base, port)
        if back is not None:
            states.append({"sequence": back})
        return states

    def pulse(self, kind: str, width: float, clock_high: bool = False, sequence: tuple | None = None) -> Trial:
        slew = self.values["pulse_slew"] * 1e-9
        load = self.values["capacitance_load"] * 1e-12
        gap = self.spacing(load, slew)
        release, slow = 1e-9, QUIET
        first = release + gap
        model = self.model
        if kind == "clock_high":
            # the setting's high phases are all the pulse; a longer sequence ends in the one pulse
            sequence = sequence or self.setting
            highs = [width] * len(sequence) if sequence == self.setting else [gap] * (len(sequence) - 1) + [width]
            rises = [first]
            for high in highs[:-1]:
                rises.append(rises[-1] + high + gap)
            falls = [rise + high for rise, high in zip(rises, highs)]
            waves = {self.clear: Wave(slow, 0, [(release, 1)]),
                     **self.data_waves(sequence, [fall + gap / 2 for fall in falls[:-1]]),
                     self.clock: Wave(slew, 0, sorted([(rise, 1) for rise in rises] + [(fall, 0) for fall in falls]))}
            watch = self.watch
            stored = model.seen(model.run(sequence)[-1])[watch]
        elif kind == "clock_low":
            # the low phase before the last edge of the sequence is the pulse
            sequence = sequence or self.sequence
            if len(sequence) < 2:
                raise InputError(f"{self.where}: the clock low pulse needs an edge before the one it watches")
            rises, falls = [first], []
            for _ in sequence[2:]:
                falls.append(rises[-1] + gap)
                rises.append(rises[-1] + 2 * gap)
            low = rises[-1] + 2 * gap
            changes = [fall + gap / 2 for fall in falls] + [rises[-1] + gap]
            waves = {self.clear: Wave(slow, 0, [(release, 1)]), **self.data_waves(sequence, changes),
                     self.clock: Wave(slew, 0, sorted([(rise, 1) for rise in rises] + [(fall, 0) for fall in falls]
                                                      + [(low, 0), (low + width, 1)]))}
            watch = self.moves[-1][0][0]
            stored = model.seen(model.run(sequence)[-1])[watch]
        elif kind == "clear_low":
            # after the pulse, the edges before the last of the setting must show every state cleared; with
            # the clock high, one more edge holding the last data comes before the pulse and the clock falls
            # after it
            rises = [first + 2 * gap * number for number in range(len(self.setting))]
            falls = [rise + gap for rise in rises]
            low = rises[-1] + (3 if clock_high else 2) * gap
            again = [low + width + gap + 2 * gap * number for number in range(len(self.setting) - 1)]
            after = list(self.setting[:len(again)])
            sequence = list(self.setting) + after
            changes = [fall + gap / 2 for fall in falls[:-1]] + ([low + width + gap / 2] if after else [])
            changes += [rise + 1.5 * gap for rise in again[:-1]]
            if clock_high:
                rises.append(low - gap)
                falls.append(low + width + gap / 2)
            waves = {self.clear: Wave(slew, 0, [(release, 1), (low, 0), (low + width, 1)]),
                     **self.data_waves(sequence, changes),
                     self.clock: Wave(slow, 0, sorted([(rise, 1) for rise in rises + again]
                                                      + [(fall, 0) for fall in falls + [rise + gap for rise in
                                                                                        again[:-1]]]))}
            watch = self.watch
            stored = model.seen(model.run(after)[-1])[watch]
            rises = rises + again
        else:
            raise InputError(f"unknown pulse {kind}")
        stop = max(rises[-1], low + width if kind == "clear_low" else 0.0) + 4 * gap + width
        trial = Trial(waves, load, stop, [f"qend find v({watch}) at={stop:.6g}"], self.step())
        trial.stored = stored
        return trial

    def pulses(self) -> dict:
        slew = self.values["pulse_slew"] * 1e-9
        name = f"{self.cell.spec.name}.{self.cell.corner.name}.pulses"
        found = {}
        # the pulses begin in reset with the clock low and the data at the setting's first vector
        sources = self.deck_sources() + nodeset_lines(self.start_state(self.pulse("clock_high", 1e-9)))
        with self.cell.runner.session(self.cell.key, name, self.cell.deck("pulses", sources, [])) as session:
            for kind in PULSES:
                # the widest of the pulse's states is written
                least = []
                for state in self.pulse_states(kind):

                    def passes(width, kind=kind, state=state):
                        # a pulse narrower than its own ramps never reaches the rail
                        if width < slew / RAMP:
                            return False
                        trial = self.pulse(kind, width, **state)
                        with self.lock:
                            self.result.trials += 1
                        control = trial.control("t", self.vdd, measure_names(trial.measures), self.outputs)
                        (end,) = session.ask(control, 1)["t"]
                        return self.judge_end(trial, end)

                    low = slew / RAMP
                    where = f"{self.where}: {kind} pulse" + (" with the clock high" if state.get("clock_high") else "")
                    if "sequence" in state:
                        where += f" after the data {state['sequence']}"
                    least.append(bisect(passes, low, low + self.values["first_bracket"][1] * 1e-9 * 2,
                                        self.values["resolution"] * 1e-12, self.values["widenings"],
                                        self.values["trials_per_point"], where))
                found[kind] = widest(least, self.values["pulse_margin"]) * 1e9
        return found

    # leakage, pin capacitance and clock energy
    def static(self) -> None:
        slow = QUIET
        slew = self.values["capacitance_slew"] * 1e-9
        load = self.values["capacitance_load"] * 1e-12
        gap = self.spacing(load, slew)
        release = 1e-9
        trials = {}
        states = list(itertools.product((0, 1), repeat=len(self.pins)))
        nodes = self.nodes()
        probes = " ".join(f"$&v({node})" for node in nodes)
        ramp = slew / RAMP
        first = release + gap
        second = first + gap
        stop = second + gap
        rise = f"from={first - ramp / 2 - 1e-12:.6g} to={second - ramp / 2 - 1e-12:.6g}"
        fall = f"from={second - ramp / 2 - 1e-12:.6g} to={stop:.6g}"
        quiet = {self.clear: Wave(slow, 0, [(release, 1)]), **{pin: Wave(slow, 0, []) for pin in self.model.data},
                 self.clock: Wave(slow, 0, [])}
        for pin in self.pins:
            waves = dict(quiet)
            if pin == self.clear:
                waves[pin] = Wave(slew, 0, [(release, 1), (first, 0), (second, 1)])
                edges = (fall, rise)
            else:
                waves[pin] = Wave(slew, 0, [(first, 1), (second, 0)])
                edges = (rise, fall)
            trials[f"cap_{pin}"] = Trial(waves, load, stop, [f"qup integ i(v_{pin}) {edges[0]}",
                                                             f"qdown integ i(v_{pin}) {edges[1]}"], self.step(True))

        # the clock's own energy, taken where an edge moves no state
        count, resting = self.model.resting()
        held = self.model.seen(self.model.run([resting] * count)[-1])
        for number, clock_slew in enumerate(self.values["slews"]):
            clock_slew *= 1e-9
            ramp = clock_slew / RAMP
            clock_gap = self.spacing(load, clock_slew)
            first = release + clock_gap * (1 + 2 * count)
            second = first + clock_gap
            stop = second + clock_gap
            before = [release + clock_gap * (1 + 2 * edge) for edge in range(count)]
            events = sorted([(time, 1) for time in before] + [(time + clock_gap, 0) for time in before]
                            + [(first, 1), (second, 0)])
            trial = Trial({self.clear: Wave(slow, 0, [(release, 1)]),
                           **self.data_waves([resting], []), self.clock: Wave(clock_slew, 0, events)}, load, stop,
                          [f"eup integ i(vvdd) from={first - ramp / 2:.6g} to={second - ramp / 2:.6g}",
                           f"edown integ i(vvdd) from={second - ramp / 2:.6g} to={stop:.6g}"], self.step(True))
            trial.measures += self.ends(trial)
            trial.times = {"first": first, "second": second, "stop": stop, "ramp": ramp}
            trial.ends = held
            trials[f"clock{number}"] = trial
        sources = param_sources(self.pins) + [f"c_{port} {port} 0 1e-15" for port in self.outputs]
        # clocked runs that record the state that the clear tables start from, with the clock low and high
        first = self.values["slews"][0] * 1e-9
        ramp = first / RAMP
        for high in (0, 1):
            reference = self.clear_edge(first, load, bool(high))
            trials[f"clear{high}"] = self.probe(reference, {f"clear{high}": reference.times["clear"] - ramp})
        results = self.run("static", trials, sources=sources)
        self.stored = {}
        for label in ("clear0", "clear1"):
            self.stored.update(self.states_of(trials[label], results[label]))

        # leakage at the operating point of each input state, started by .nodeset from the stored state
        # that the clear tables start from at that clock level: an operating point from no start found
        # dicesync_hv_plain's loops balanced between their states, drawing 0.8 mW at typ
        clock = self.pins.index(self.clock)
        for high in (0, 1):
            leak_control = []
            for number, levels in enumerate(states):
                if levels[clock] != high:
                    continue
                # a fresh operating point for each state, so that none starts from the last one's solution
                for pin, level in zip(self.pins, levels):
                    leak_control += param_levels(pin, level, self.vdd)
                leak_control += ["reset", "op", f"echo \"yd leak{number} $&i(vvdd)\"",
                                 f"echo \"yd node{number} {probes}\"", "destroy all"]
            results.update(self.run(f"leakage{high}", {}, leak_control, 2 * sum(
                levels[clock] == high for levels in states), state=self.stored[f"clear{high}"], sources=sources))
        # the operating point of each input state, a start for the transients that begin in it
        self.operating = {levels: dict(zip(nodes, results[f"node{number}"])) for number, levels in enumerate(states)}

        figures = self.cell.figures
        for number, levels in enumerate(states):
            power = -results[f"leak{number}"][0] * self.vdd * 1e12
            if power < 0:
                raise CheckFailed(f"{self.where}: VDD takes in {-power:.3g} pW in state {number}")
            when = "&".join(pin if level else f"!{pin}" for pin, level in zip(self.pins, levels))
            figures.leakage.append((when, power))
        for pin in self.pins:
            up, down = results[f"cap_{pin}"]
            rise, fall = -up / self.vdd * 1e12, down / self.vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CheckFailed(f"{self.where}: {pin} takes no charge")
            figures.capacitance[pin] = (rise, fall)
        leakage = sum(power for _, power in figures.leakage) / len(figures.leakage) * 1e-12
        rises, falls = [], []
        for number in range(len(self.values["slews"])):
            trial = trials[f"clock{number}"]
            found = dict(zip(measure_names(trial.measures), results[f"clock{number}"]))
            self.check_ends(trial, found, "while the clock toggled in a held state")
            times = trial.times
            rises.append((-found["eup"] * self.vdd - leakage * (times["second"] - times["first"])) * 1e12)
            falls.append((-found["edown"] * self.vdd - leakage * (times["stop"] - times["second"] + times["ramp"] / 2))
                         * 1e12)
        self.result.clock_energy = {"rise": rises, "fall": falls}

    # max_capacitance of each output at max_transition, from the clock where it moves the output and
    # otherwise from the clear
    def max_capacitance(self) -> dict:
        target = self.values["max_transition"] * 1e-9
        fanout = self.cell.fanout()
        curves = [("clock", *move) for moved in self.moves for move in moved]
        curves += [("clear", *move) for move in self.cleared if ("clock", *move) not in curves]
        rounds = iter(range(self.values["max_capacitance_rounds"]))

        def measure(loads: dict) -> dict:
            trials = {f"c{curve}l{number}": (self.edges(target, load) if curves[curve][0] == "clock"
                                             else self.clear_edge(target, load))
                      for curve in loads for number, load in enumerate(loads[curve])}
            for trial in trials.values():
                trial.step = self.step()
            results = self.run(f"maxcap{next(rounds)}", trials)
            found = {}
            for curve, loads_of in loads.items():
                found[curve] = []
                for number, _ in enumerate(loads_of):
                    label = f"c{curve}l{number}"
                    if curves[curve][0] == "clock":
                        figures = self.edge_figures(trials[label], results[label], 0.0)
                    else:
                        figures = self.clear_figures(trials[label], results[label])
                    delay, slew = figures[curves[curve][1:]]
                    found[curve].append(slew * 1e-9)
                    delays.setdefault(curve, []).append((loads_of[number], delay * 1e-9))
            return found

        delays = {}
        found = search(measure, {curve: [20 * fanout, 100 * fanout] for curve in range(len(curves))}, target,
                       self.values["max_capacitance_tolerance"], self.values["max_capacitance_rounds"], self.where)
        limits, slope, offset = {}, 0.0, 0.0
        for curve, (_, output, _) in enumerate(curves):
            load, curve_slope, curve_offset = found[curve]
            limits[output] = min(limits.get(output, math.inf), load)
            slope, offset = max(slope, curve_slope), max(offset, curve_offset)
        self.fit = (offset, slope)
        self.overrun = overrun(delays, offset)
        return {output: math.floor(value * 1e16) / 1e4 for output, value in limits.items()}

    # delay, slew and energy tables
    def delay_tables(self, loads: list) -> None:
        slews = [slew * 1e-9 for slew in self.values["slews"]]
        leakage = sum(power for _, power in self.cell.figures.leakage) / len(self.cell.figures.leakage) * 1e-12
        grid = [(i, j, slew, load * 1e-12) for i, slew in enumerate(slews) for j, load in enumerate(loads)]
        delays = {}

        def table(key):
            return delays.setdefault(key, [[None] * len(loads) for _ in slews])

        # every clock edge of the sequence in one transient, from reset: a start from a stored state
        # settles the flip-flop's inner stack nodes, which moved the second edge's energy at slow by 2.7%
        trials = {f"p{i}_{j}": self.edges(slew, load) for i, j, slew, load in grid}
        results = self.run("clock_to_outputs", trials)
        for i, j, _, _ in grid:
            for key, value in self.edge_figures(trials[f"p{i}_{j}"], results[f"p{i}_{j}"], leakage).items():
                table(("clock",) + key)[i][j] = value

        # the clear with the clock low and high from the stored state, each entry the slower
        found = {}
        for high in (0, 1):
            trials = {f"p{i}_{j}": self.stored_clear(slew, load, bool(high)) for i, j, slew, load in grid}
            results = self.run(f"clear_to_outputs_{high}", trials, state=self.stored[f"clear{high}"])
            found[high] = {(i, j): self.clear_figures(trials[f"p{i}_{j}"], results[f"p{i}_{j}"])
                           for i, j, _, _ in grid}
        for i, j, _, _ in grid:
            low, high = found[0][(i, j)], found[1][(i, j)]
            for key in low:
                table(("clear",) + key)[i][j] = (max(low[key][0], high[key][0]), max(low[key][1], high[key][1]))
        self.result.delays = delays

    def characterise(self) -> Figures:
        self.static()
        loads = self.max_capacitance()
        self.cell.figures.max_capacitance = loads
        fanout = self.cell.fanout() * 1e12
        limit = min(loads.values())
        if limit <= fanout:
            raise CheckFailed(f"{self.where}: max_capacitance ({limit:.4g} pF) is below a fanout of one")
        count = self.values["loads"]
        grid = [float(f"{fanout * (limit / fanout) ** (k / (count - 1)):.4g}") for k in range(count - 1)] + [limit]
        for output in self.outputs:
            self.cell.figures.loads[output] = grid
        kinds = CONSTRAINTS if self.data else tuple(kind for kind in CONSTRAINTS if kind not in SETUP_HOLD)
        jobs = [lambda: self.delay_tables(grid), lambda: setattr(self.result, "pulses", self.pulses())]
        jobs += [lambda kind=kind: self.result.constraints.__setitem__(kind, self.constraint_table(kind))
                 for kind in kinds]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            for done in [pool.submit(job) for job in jobs]:
                done.result()
        return self.result
