import argparse
import itertools
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from yarrow_deck import cells as cell_list
from yarrow_deck import liberty, schematic, sequential, verilog
from yarrow_deck.errors import CheckFailed, InputError

MODELS = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
          ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
          ("cornerDIO.lib", "dio_{process}"))
SETTINGS = {
    "max_transition": float, "slews": list, "loads": int, "max_step": float, "start": float,
    "capacitance_slew": float, "capacitance_load": float, "max_capacitance_rounds": int,
    "max_capacitance_tolerance": float, "settle": float, "runs_per_cell": int,
    "constraint_slews": list, "first_bracket": list, "neighbour_bracket": float, "widenings": int,
    "resolution": float, "trials_per_point": int, "pushout": float, "pulse_slew": float, "pulse_margin": float,
    "edge_margin": float, "constraint_step": float,
}
RAMP = 0.6
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple

    def input_edge(self, output_edge: str) -> str:
        same = self.sense == "positive_unate"
        return output_edge if same else {"rise": "fall", "fall": "rise"}[output_edge]


@dataclass
class Tables:
    delay: list
    transition: list
    energy: list


@dataclass
class Figures:
    name: str
    kind: str
    area: float
    ports: tuple = ()
    directions: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    max_capacitance: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    storage: dict | None = None
    sequential: object = None


def settings(path: Path) -> dict:
    data = cell_list.read_toml(path, "characterisation settings")
    values = {}
    for key, kind in SETTINGS.items():
        entry = data.get(key)
        if not isinstance(entry, dict) or "value" not in entry:
            raise InputError(f"{path}: no value for {key}")
        value = entry["value"]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise InputError(f"{path}: {key} must be a {kind.__name__}")
        values[key] = value
    unknown = sorted(set(data) - set(SETTINGS))
    if unknown:
        raise InputError(f"{path}: unknown setting {unknown[0]}")
    slews = values["slews"]
    if (len(slews) < 2 or any(not isinstance(s, (int, float)) or s <= 0 for s in slews)
            or slews != sorted(set(slews))):
        raise InputError(f"{path}: slews must rise strictly and be positive")
    if slews[-1] != values["max_transition"]:
        raise InputError(f"{path}: the last slew must be max_transition")
    constraint_slews = values["constraint_slews"]
    if (len(constraint_slews) < 2 or any(not isinstance(s, (int, float)) or s <= 0 for s in constraint_slews)
            or constraint_slews != sorted(set(constraint_slews))):
        raise InputError(f"{path}: constraint_slews must rise strictly and be positive")
    bracket = values["first_bracket"]
    if len(bracket) != 2 or not all(isinstance(end, (int, float)) for end in bracket) or bracket[0] >= bracket[1]:
        raise InputError(f"{path}: first_bracket must be two rising numbers")
    if values["resolution"] <= 0 or values["neighbour_bracket"] <= values["resolution"]:
        raise InputError(f"{path}: resolution must be positive and under neighbour_bracket")
    if (values["widenings"] < 0 or values["trials_per_point"] < 3 or values["pushout"] <= 0
            or values["pulse_slew"] <= 0 or values["pulse_margin"] < 0 or values["edge_margin"] < 0
            or values["constraint_step"] <= 0):
        raise InputError(f"{path}: widenings, trials_per_point, pushout, pulse_slew, pulse_margin, edge_margin "
                         "or constraint_step out of range")
    for key in ("loads", "max_capacitance_rounds", "runs_per_cell"):
        if values[key] < 2:
            raise InputError(f"{path}: {key} must be at least 2")
    return values


def corners(path: Path) -> list:
    data = cell_list.read_toml(path, "limits file")
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: a corner needs name, process, vdd and temp") from None
    if not found:
        raise InputError(f"{path}: no corners")
    return found


def arcs(name: str, inputs, outputs, functions: dict) -> list:
    """Unate arcs of a combinational cell, each with the side states that let it switch."""
    found = []
    for output in outputs:
        expression = verilog.expression(functions[output], inputs, name).replace("1'b", "")
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = eval(expression, {"__builtins__": {}}, {**side, pin: 0}) & 1
                high = eval(expression, {"__builtins__": {}}, {**side, pin: 1}) & 1
                if low != high:
                    states.append(tuple(sorted(side.items())))
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            if len(senses) > 1:
                raise InputError(f"{name}: {pin} to {output} is not unate; such arcs are not characterised yet")
            found.append(Arc(pin, output, senses.pop(), tuple(states)))
    return found


def search(measure, starts: dict, target: float, tolerance: float, rounds: int, where: str) -> dict:
    """Secant search for the load at which each curve's slew reaches target.

    measure takes {curve: [loads]} and returns {curve: [slews]}, one ngspice run a call. A curve is done
    when a measured slew lies within tolerance of target; the load returned is the secant through the two
    points nearest target, with that secant's slope and offset.
    """
    tried = {curve: [] for curve in starts}
    loads = dict(starts)
    for _ in range(rounds):
        slews = measure(loads)
        for curve in loads:
            tried[curve] += list(zip(loads[curve], slews[curve]))
        done = True
        estimates = {}
        for curve, points in tried.items():
            nearest = sorted(points, key=lambda point: abs(point[1] - target))
            if abs(nearest[0][1] - target) > tolerance * target:
                done = False
            if len(nearest) < 2:
                raise InputError(f"{where}: the search needs two starting loads")
            (load_1, slew_1), (load_2, slew_2) = nearest[:2]
            if slew_1 == slew_2 or load_1 == load_2:
                raise CheckFailed(f"{where}: the output slew does not move with the load")
            slope = (slew_2 - slew_1) / (load_2 - load_1)
            estimate = load_1 + (target - slew_1) / slope
            if estimate <= 0 or slope <= 0:
                raise CheckFailed(f"{where}: no positive load gives a slew of {target * 1e9:g} ns")
            estimates[curve] = (estimate, slope, slew_1 - slope * load_1)
        if done:
            return estimates
        loads = {curve: [estimates[curve][0]] for curve in tried}
    raise CheckFailed(f"{where}: the max_capacitance search did not converge in {rounds} runs")


def settled(levels, vdd: float, fraction: float) -> bool:
    """Every level within fraction of vdd from 0 or from vdd."""
    return all(min(abs(level), abs(level - vdd)) <= fraction * vdd for level in levels)


def _spice(value: float) -> str:
    return f"{value:.6g}"


class Runner:
    """ngspice in batch, one single-threaded run at a time in each worker folder."""

    def __init__(self, folder: Path, workers: int, limit: int):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise InputError("PDK_ROOT is not set")
        self.models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        if not (self.models / ".spiceinit").is_file():
            raise InputError(f"no ngspice set-up in {self.models}")
        if not shutil.which("ngspice"):
            raise InputError("ngspice is not on PATH")
        self.environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        self.limit = limit
        self.lock = threading.Lock()
        self.counts = defaultdict(int)
        self.seconds = defaultdict(float)
        self.free = queue.Queue()
        shutil.rmtree(folder, ignore_errors=True)
        for index in range(workers):
            worker = folder / f"worker{index}"
            worker.mkdir(parents=True)
            shutil.copy(self.models / ".spiceinit", worker / ".spiceinit")
            self.free.put(worker)

    def header(self, title: str, corner: Corner, netlist: Path) -> list:
        lines = [f"* {title}"]
        for file, section in MODELS:
            lines.append(f".lib {self.models / 'models' / file} {section.format(process=corner.process)}")
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f'.include "{netlist.resolve()}"']
        return lines

    def run(self, key: tuple, name: str, deck: str, expected: int) -> dict:
        with self.lock:
            if self.counts[key] >= self.limit:
                raise CheckFailed(f"{key[0]} at {key[1]}: more than {self.limit} ngspice runs")
            self.counts[key] += 1
        worker = self.free.get()
        try:
            (worker / f"{name}.sp").write_text(deck)
            start = time.monotonic()
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=worker, env=self.environment,
                                    capture_output=True, text=True)
            elapsed = time.monotonic() - start
            log = worker / f"{name}.log"
            log.write_text(result.stdout + result.stderr)
        finally:
            self.free.put(worker)
        with self.lock:
            self.seconds[key] += elapsed
        return parse(result.returncode, result.stdout + result.stderr, expected, f"{name} ({log})")


    @contextmanager
    def session(self, key: tuple, name: str, deck: str):
        """One ngspice process in pipe mode, asked for one trial after another (a bisection)."""
        with self.lock:
            if self.counts[key] >= self.limit:
                raise CheckFailed(f"{key[0]} at {key[1]}: more than {self.limit} ngspice runs")
            self.counts[key] += 1
        worker = self.free.get()
        start = time.monotonic()
        (worker / f"{name}.sp").write_text(deck)
        log = (worker / f"{name}.log").open("w")
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=worker,
                                   env=self.environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            session = Session(process, log, f"{name} ({worker / f'{name}.log'})")
            session.ask(["set num_threads=1"], 0)
            yield session
        finally:
            if process.poll() is None:
                process.stdin.write("quit\n")
                process.stdin.close()
                process.wait()
            log.close()
            self.free.put(worker)
            with self.lock:
                self.seconds[key] += time.monotonic() - start


class Session:
    def __init__(self, process, log, where: str):
        self.process = process
        self.log = log
        self.where = where
        self.asked = 0

    def ask(self, control: list, expected: int) -> dict:
        """Run control lines and read their results, to a marker echoed after them."""
        self.asked += 1
        marker = f"yd_done_{self.asked}"
        try:
            self.process.stdin.write("\n".join(control + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CheckFailed(f"{self.where}: ngspice stopped") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CheckFailed(f"{self.where}: ngspice stopped before trial {self.asked} ended")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        return parse(0, "".join(lines), expected, self.where)


def parse(returncode: int, text: str, expected: int, where: str) -> dict:
    """Result lines 'yd KEY number ...'; any error, failed measure or short line fails the run."""
    if returncode:
        raise CheckFailed(f"{where}: ngspice exited {returncode}")
    for line in text.splitlines():
        if re.search(r"\berror\b|\bfailed\b|\bnan\b|\binf\b", line, re.IGNORECASE):
            raise CheckFailed(f"{where}: {line.strip()}")
    results = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "yd":
            continue
        if len(words) < 3 or not all(NUMBER.match(word) for word in words[2:]):
            raise CheckFailed(f"{where}: cannot read result {line.strip()!r}")
        if words[1] in results:
            raise CheckFailed(f"{where}: result {words[1]} given twice")
        results[words[1]] = [float(word) for word in words[2:]]
    if len(results) != expected:
        raise CheckFailed(f"{where}: {len(results)} results, {expected} expected")
    return results


class Cell:
    def __init__(self, spec, corner: Corner, values: dict, runner: Runner, extracted: Path, cdl: Path, lef: Path):
        self.spec = spec
        self.corner = corner
        self.values = values
        self.runner = runner
        self.key = (spec.name, corner.name)
        self.netlist = extracted / f"{spec.name}.spice"
        found = schematic.read(cdl / f"{spec.name}.cdl", spec.name)
        self.ports = _subckt_ports(self.netlist, spec.name)
        if sorted(self.ports) != sorted(found.ports):
            raise InputError(f"{self.netlist}: ports {self.ports} differ from the schematic's {list(found.ports)}")
        self.directions = found.directions
        self.inputs = [port for port in self.ports if self.directions.get(port) == "INPUT"]
        self.outputs = [port for port in self.ports if self.directions.get(port) == "OUTPUT"]
        self.figures = Figures(spec.name, spec.kind, _area(lef / f"{spec.name}.lef", spec.name),
                               tuple(self.ports), self.directions, dict(spec.functions or {}))

    def deck(self, title: str, sources: list, control: list) -> str:
        vdd = self.corner.vdd
        lines = self.runner.header(f"{self.spec.name} at {self.corner.name}: {title}", self.corner, self.netlist)
        lines.append(f"x1 {' '.join(self.ports)} {self.spec.name}")
        lines += [f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", *sources]
        lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def _level(self, value: int) -> str:
        return _spice(self.corner.vdd * value)

    # pin capacitance and leakage
    def static(self) -> None:
        vdd, start = self.corner.vdd, self.values["start"] * 1e-9
        ramp = self.values["capacitance_slew"] * 1e-9 / RAMP
        settle = 2e-9
        fall_at = start + ramp + settle
        stop = fall_at + ramp + settle
        params = [f"lo_{pin}=0 hi_{pin}=0" for pin in self.inputs]
        sources = [f".param {' '.join(params)}"] if params else []
        for pin in self.inputs:
            sources.append(f"v_{pin} {pin} 0 pwl(0 {{lo_{pin}}} {_spice(start)} {{lo_{pin}}} "
                           f"{_spice(start + ramp)} {{hi_{pin}}} {_spice(fall_at)} {{hi_{pin}}} "
                           f"{_spice(fall_at + ramp)} {{lo_{pin}}})")
        sources += [f"c_{port} {port} 0 {self.values['capacitance_load']}p" for port in self.outputs]
        control, expected = [], 0
        states = list(itertools.product((0, 1), repeat=len(self.inputs)))
        for number, levels in enumerate(states):
            for pin, level in zip(self.inputs, levels):
                control.append(f"alterparam lo_{pin}={self._level(level)}")
                control.append(f"alterparam hi_{pin}={self._level(level)}")
            control += ["reset", "op", f"echo \"yd leak{number} $&i(vvdd)\"", "destroy all"]
            expected += 1
        arcs_found = arcs(self.spec.name, self.inputs, self.outputs, self.figures.functions)
        for pin in self.inputs:
            side = next((dict(arc.states[0]) for arc in arcs_found if arc.pin == pin), {})
            for other in self.inputs:
                low, high = (0, 1) if other == pin else (side.get(other, 0),) * 2
                control.append(f"alterparam lo_{other}={self._level(low)}")
                control.append(f"alterparam hi_{other}={self._level(high)}")
            step = self.values["max_step"] * 1e-12
            control += ["reset", f"tran 1p {_spice(stop + 2 * step)} 0 {_spice(step)}",
                        f"meas tran qrise integ i(v_{pin}) from=0 to={_spice(fall_at)}",
                        f"meas tran qfall integ i(v_{pin}) from={_spice(fall_at)} to={_spice(stop)}"]
            for port in self.outputs:
                control += [f"meas tran {port.lower()}high find v({port}) at={_spice(fall_at)}",
                            f"meas tran {port.lower()}low find v({port}) at={_spice(stop)}"]
            ends = " ".join(f"$&{port.lower()}high $&{port.lower()}low" for port in self.outputs)
            control += [f"echo \"yd cap_{pin} $&qrise $&qfall {ends}\"", "destroy all"]
            expected += 1
        if not expected:
            return
        results = self.runner.run(self.key, f"{self.spec.name}.{self.corner.name}.static",
                                  self.deck("pin capacitance and leakage", sources, control), expected)
        for number, levels in enumerate(states):
            power = -results[f"leak{number}"][0] * vdd * 1e12
            if power < 0:
                raise CheckFailed(f"{self.spec.name} at {self.corner.name}: VDD takes in {-power:.3g} pW in state {number}")
            when = "&".join(pin if level else f"!{pin}" for pin, level in zip(self.inputs, levels))
            self.figures.leakage.append((when, power))
        for pin in self.inputs:
            rise, fall, *ends = results[f"cap_{pin}"]
            self._settled(ends, f"pin capacitance run of {pin}")
            rise, fall = -rise / vdd * 1e12, fall / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CheckFailed(f"{self.spec.name} at {self.corner.name}: {pin} takes no charge")
            self.figures.capacitance[pin] = (rise, fall)

    def _settled(self, levels, what: str) -> None:
        if not settled(levels, self.corner.vdd, self.values["settle"]):
            raise CheckFailed(f"{self.spec.name} at {self.corner.name}: an output ends away from its rail in the "
                              f"{what} ({', '.join(f'{level:.3g} V' for level in levels)}), not within "
                              f"{self.values['settle']:.0%} of vdd")

    def _edge_control(self, arc: Arc, state, output_edge: str, label: str, slew: float, load: float,
                      stop: float) -> list:
        vdd, start = self.corner.vdd, self.values["start"] * 1e-9
        step = self.values["max_step"] * 1e-12
        input_edge = arc.input_edge(output_edge)
        control = [f"alterparam slew={_spice(slew)}", f"alterparam load={_spice(load)}"]
        for pin in self.inputs:
            if pin == arc.pin:
                first, last = (0, 1) if input_edge == "rise" else (1, 0)
            else:
                first = last = dict(state)[pin]
            control += [f"alterparam lo_{pin}={self._level(first)}", f"alterparam hi_{pin}={self._level(last)}"]
        output = arc.output
        control += [
            "reset", f"tran 1p {_spice(stop + 2 * step)} 0 {_spice(step)}",
            f"meas tran tin when v({arc.pin})={_spice(vdd / 2)} {input_edge}=1",
            f"meas tran tout when v({output})={_spice(vdd / 2)} {output_edge}=1",
            f"meas tran tlow when v({output})={_spice(0.2 * vdd)} {output_edge}=1",
            f"meas tran thigh when v({output})={_spice(0.8 * vdd)} {output_edge}=1",
            f"meas tran charge integ i(vvdd) from={_spice(start)} to={_spice(stop)}",
            f"meas tran vend find v({output}) at={_spice(stop)}",
            f"echo \"yd {label} $&tin $&tout $&tlow $&thigh $&charge $&vend\"", "destroy all"]
        return control

    def _edge_sources(self, arc: Arc) -> list:
        start = self.values["start"] * 1e-9
        params = ["slew=1e-10", "load=1e-15"] + [f"lo_{pin}=0 hi_{pin}=0" for pin in self.inputs]
        sources = [f".param {' '.join(params)}"]
        for pin in self.inputs:
            sources.append(f"v_{pin} {pin} 0 pwl(0 {{lo_{pin}}} {_spice(start)} {{lo_{pin}}} "
                           f"{{{_spice(start)}+slew/{RAMP}}} {{hi_{pin}}})")
        sources.append(f"c_load_{arc.output} {arc.output} 0 {{load}}")
        return sources

    def _measure(self, arc: Arc, output_edge: str, values: list, slew: float, load: float) -> tuple:
        """Delay, slew and internal energy of one edge, from the measured times and VDD charge."""
        vdd = self.corner.vdd
        tin, tout, tlow, thigh, charge, vend = values
        self._settled([vend], f"{arc.pin} to {arc.output} {output_edge} at {slew * 1e9:g} ns and {load * 1e12:g} pF")
        transition = abs(thigh - tlow)
        energy = -charge * vdd - (load * vdd * vdd if output_edge == "rise" else 0.0)
        return (tout - tin) * 1e9, transition * 1e9, energy * 1e12

    # max_capacitance of each output
    def max_capacitance(self, arcs_found: list) -> dict:
        target = self.values["max_transition"] * 1e-9
        slew = target
        fanout = self.fanout()
        edges = [(arc, output_edge) for arc in arcs_found for output_edge in ("rise", "fall")]
        stop = self.values["start"] * 1e-9 + slew / RAMP + 25 * target
        sources = []
        for arc in arcs_found:
            sources += [line for line in self._edge_sources(arc) if line not in sources]
        rounds = iter(range(self.values["max_capacitance_rounds"]))

        def measure(loads: dict) -> dict:
            control = []
            for index, (arc, output_edge) in enumerate(edges):
                for number, load in enumerate(loads[index]):
                    control += self._edge_control(arc, arc.states[0], output_edge, f"e{index}l{number}", slew,
                                                  load, stop)
            name = f"{self.spec.name}.{self.corner.name}.maxcap{next(rounds)}"
            expected = sum(len(loads[index]) for index in loads)
            results = self.runner.run(self.key, name, self.deck("max_capacitance", sources, control), expected)
            return {index: [self._measure(arc, output_edge, results[f"e{index}l{number}"], slew, load)[1] * 1e-9
                            for number, load in enumerate(loads[index])]
                    for index, (arc, output_edge) in enumerate(edges)}

        where = f"{self.spec.name} at {self.corner.name}"
        found = search(measure, {index: [20 * fanout, 100 * fanout] for index in range(len(edges))}, target,
                       self.values["max_capacitance_tolerance"], self.values["max_capacitance_rounds"], where)
        limits = {}
        for index, (arc, _) in enumerate(edges):
            load, slope, offset = found[index]
            limits[arc.output] = min(limits.get(arc.output, math.inf), load)
            self._slope[arc.output] = max(self._slope.get(arc.output, 0.0), slope)
            self._offset[arc.output] = max(self._offset.get(arc.output, 0.0), offset)
        return {output: math.floor(value * 1e16) / 1e4 for output, value in limits.items()}

    def fanout(self) -> float:
        caps = [sum(self.figures.capacitance[pin]) / 2 for pin in self.inputs]
        return sum(caps) / len(caps) * 1e-12

    # delay, slew and energy tables
    def _stop(self, output: str, slew: float, load: float) -> float:
        """End of a table transient: the ramp, then six of the slowest output slew expected at this load."""
        expected = self._offset[output] + self._slope[output] * load
        return self.values["start"] * 1e-9 + slew / RAMP + 6 * expected + 0.5e-9

    def table(self, arc: Arc, state, output_edge: str) -> Tables:
        slews = [slew * 1e-9 for slew in self.values["slews"]]
        loads = [load * 1e-12 for load in self.figures.loads[arc.output]]
        control = []
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                control += self._edge_control(arc, state, output_edge, f"p{i}_{j}", slew, load,
                                              self._stop(arc.output, slew, load))
        side = "_".join(f"{pin}{level}" for pin, level in state) or "alone"
        name = f"{self.spec.name}.{self.corner.name}.{arc.pin}_{arc.output}_{output_edge}_{side}"
        deck = self.deck(f"{arc.pin} to {arc.output}, {arc.output} {output_edge}", self._edge_sources(arc), control)
        results = self.runner.run(self.key, name, deck, len(slews) * len(loads))
        leakage = self._leakage_watts()
        tables = Tables([], [], [])
        for i, slew in enumerate(slews):
            row_delay, row_transition, row_energy = [], [], []
            for j, load in enumerate(loads):
                delay, transition, energy = self._measure(arc, output_edge, results[f"p{i}_{j}"], slew, load)
                window = self._stop(arc.output, slew, load) - self.values["start"] * 1e-9
                row_delay.append(delay)
                row_transition.append(transition)
                row_energy.append(energy - leakage * window * 1e12)
            tables.delay.append(row_delay)
            tables.transition.append(row_transition)
            tables.energy.append(row_energy)
        return tables

    def _leakage_watts(self) -> float:
        return sum(power for _, power in self.figures.leakage) / len(self.figures.leakage) * 1e-12

    def characterise(self) -> Figures:
        self._slope, self._offset = {}, {}
        if not self.outputs:
            return self.figures
        if self.spec.ff:
            cell = sequential.Sequential(self)
            self.figures.storage = {"clock": cell.clock, "clear": cell.clear, "data": cell.model.data,
                                    "ff": self.spec.ff,
                                    "functions": {port: cell.liberty_function(port) for port in cell.outputs}}
            self.figures.sequential = cell.characterise()
            return self.figures
        self.static()
        found = arcs(self.spec.name, self.inputs, self.outputs, self.figures.functions)
        self.figures.arcs = found
        self.figures.max_capacitance = self.max_capacitance(found)
        fanout = self.fanout() * 1e12
        for output, limit in self.figures.max_capacitance.items():
            if limit <= fanout:
                raise CheckFailed(f"{self.spec.name} at {self.corner.name}: max_capacitance of {output} "
                                  f"({limit:.4g} pF) is below a fanout of one ({fanout:.4g} pF)")
            count = self.values["loads"]
            steps = [fanout * (limit / fanout) ** (k / (count - 1)) for k in range(count - 1)]
            self.figures.loads[output] = [float(f"{load:.4g}") for load in steps] + [limit]
        jobs = [(arc, state, edge) for arc in found for state in arc.states for edge in ("rise", "fall")]
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
            done = list(pool.map(lambda job: (job, self.table(*job)), jobs))
        for arc in found:
            for edge in ("rise", "fall"):
                parts = [tables for (job_arc, _, job_edge), tables in done if job_arc == arc and job_edge == edge]
                self.figures.tables[(arc.pin, arc.output, edge)] = _worst(parts)
        return self.figures


def _worst(parts: list) -> Tables:
    """Each entry the greatest over the side states."""
    first = parts[0]
    merged = Tables([], [], [])
    for name in ("delay", "transition", "energy"):
        rows = getattr(first, name)
        setattr(merged, name, [[max(getattr(part, name)[i][j] for part in parts) for j in range(len(rows[i]))]
                               for i in range(len(rows))])
    return merged


def _subckt_ports(path: Path, name: str) -> list:
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read extracted netlist {path}: {error.strerror}; run signoff extract") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise InputError(f"{path}: no .subckt {name}")


def _area(path: Path, name: str) -> float:
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"MACRO {re.escape(name)}\b.*?\n\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S)
    if not match:
        raise InputError(f"{path}: no SIZE for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yarrow_deck.characterise")
    parser.add_argument("--library", default="cells/library.toml")
    parser.add_argument("--settings", default="cells/characterisation.toml")
    parser.add_argument("--limits", default="signoff/yarrow_hv.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cdl", default="cdl")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="*", help="only these cells (default: all of the library)")
    args = parser.parse_args(argv)
    try:
        return _main(args)
    except InputError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"characterise: failed: {error}", file=sys.stderr)
        return 1


def _main(args) -> int:
    values = settings(Path(args.settings))
    found_corners = corners(Path(args.limits))
    specs = cell_list.library(Path(args.library))
    left_out = []
    if args.cells:
        unknown = sorted(set(args.cells) - {spec.name for spec in specs})
        if unknown:
            raise InputError(f"{unknown[0]} is not in {args.library}")
        left_out = [spec.name for spec in specs if spec.name not in args.cells]
        specs = [spec for spec in specs if spec.name in args.cells]
    if args.workers < 1:
        raise InputError("--workers must be at least 1")
    out = Path(args.out)
    runner = Runner(out / "characterise", args.workers, values["runs_per_cell"])
    jobs = [Cell(spec, corner, values, runner, Path(args.extracted), Path(args.cdl), Path(args.lef))
            for corner in found_corners for spec in specs]

    def work(job):
        try:
            return job.characterise(), None
        except CheckFailed as error:
            return None, str(error)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        outcomes = list(pool.map(work, jobs))
    wall = time.monotonic() - start

    failed = [message for _, message in outcomes if message]
    failed_cells = {job.spec.name for job, (_, message) in zip(jobs, outcomes) if message}
    (out / "lib").mkdir(parents=True, exist_ok=True)
    source = f"{args.library}, {args.settings}, {args.limits} and {args.extracted}/"
    for corner in found_corners:
        figures = [result for job, (result, _) in zip(jobs, outcomes)
                   if result and job.corner == corner and job.spec.name not in failed_cells]
        (out / "lib" / f"yarrow_hv_{corner.name}.lib").write_text(liberty.text(corner, values, figures, source))

    typical = next((corner for corner in found_corners if corner.process == "tt"), None)
    if typical is None:
        raise InputError(f"{args.limits}: no corner of process tt for the specify blocks")
    if not failed:
        # models of cells left out of a partial run keep their specify blocks as they are
        counts = verilog.add_specify(out / "verilog", out / "lib" / f"yarrow_hv_{typical.name}.lib", left_out)
        print(f"specify blocks from yarrow_hv_{typical.name}.lib: "
              + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())))

    print(f"{'cell':14s} {'corner':6s} {'runs':>4s} {'seconds':>8s}")
    for corner in found_corners:
        for spec in specs:
            key = (spec.name, corner.name)
            print(f"{spec.name:14s} {corner.name:6s} {runner.counts[key]:4d} {runner.seconds[key]:8.1f}")
    for job, (result, _) in zip(jobs, outcomes):
        if result and result.sequential:
            print(f"{job.spec.name} at {job.corner.name}: {result.sequential.trials} constraint and pulse width "
                  "transients")
    for corner in found_corners:
        runs = sum(count for (_, name), count in runner.counts.items() if name == corner.name)
        seconds = sum(value for (_, name), value in runner.seconds.items() if name == corner.name)
        print(f"{corner.name}: {runs} ngspice runs, {seconds:.1f} s of ngspice time")
    print(f"{sum(runner.counts.values())} ngspice runs on {args.workers} workers in {wall:.1f} s; "
          f"wrote {out}/lib/" + ", ".join(f"yarrow_hv_{corner.name}.lib" for corner in found_corners))
    for message in failed:
        print(f"characterise: failed: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
