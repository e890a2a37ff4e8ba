import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yarrow_deck import schematic, verilog
from yarrow_deck.characterise import sequential
from yarrow_deck.characterise.ngspice import Runner, spice
from yarrow_deck.characterise.search import search
from yarrow_deck.characterise.settings import Corner
from yarrow_deck.characterise.stimulus import RAMP, Wave, param_levels, param_sources, source_lines, wave_params
from yarrow_deck.errors import CheckFailed, InputError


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


def settled(levels, vdd: float, fraction: float) -> bool:
    """Every level within fraction of vdd from 0 or from vdd."""
    return all(min(abs(level), abs(level - vdd)) <= fraction * vdd for level in levels)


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

    # pin capacitance and leakage
    def static(self) -> None:
        vdd, start = self.corner.vdd, self.values["start"] * 1e-9
        slew = self.values["capacitance_slew"] * 1e-9
        ramp = slew / RAMP
        settle = 2e-9
        fall_at = start + ramp + settle
        stop = fall_at + ramp + settle
        sources = param_sources(self.inputs)
        sources += [f"c_{port} {port} 0 {self.values['capacitance_load']}p" for port in self.outputs]
        control, expected = [], 0
        states = list(itertools.product((0, 1), repeat=len(self.inputs)))
        for number, levels in enumerate(states):
            for pin, level in zip(self.inputs, levels):
                control += param_levels(pin, level, vdd)
            levels_out = " ".join(f"$&v({port})" for port in self.outputs)
            control += ["reset", "op", f"echo \"yd leak{number} $&i(vvdd) {levels_out}\"", "destroy all"]
            expected += 1
        arcs_found = arcs(self.spec.name, self.inputs, self.outputs, self.figures.functions)
        for pin in self.inputs:
            side = next((dict(arc.states[0]) for arc in arcs_found if arc.pin == pin), {})
            for other in self.inputs:
                if other == pin:
                    wave = Wave(slew, 0, [(start + ramp / 2, 1), (fall_at + ramp / 2, 0)])
                else:
                    wave = Wave(slew, side.get(other, 0), [])
                control += wave_params(other, wave, vdd, stop)
            step = self.values["max_step"] * 1e-12
            control += [f"tran 1p {spice(stop + 2 * step)} 0 {spice(step)}",
                        f"meas tran qrise integ i(v_{pin}) from=0 to={spice(fall_at)}",
                        f"meas tran qfall integ i(v_{pin}) from={spice(fall_at)} to={spice(stop)}"]
            for port in self.outputs:
                control += [f"meas tran {port.lower()}high find v({port}) at={spice(fall_at)}",
                            f"meas tran {port.lower()}low find v({port}) at={spice(stop)}"]
            ends = " ".join(f"$&{port.lower()}high $&{port.lower()}low" for port in self.outputs)
            control += [f"echo \"yd cap_{pin} $&qrise $&qfall {ends}\"", "destroy all"]
            expected += 1
        if not expected:
            return
        results = self.runner.run(self.key, f"{self.spec.name}.{self.corner.name}.static",
                                  self.deck("pin capacitance and leakage", sources, control), expected)
        for number, levels in enumerate(states):
            current, *ends = results[f"leak{number}"]
            if not self.inputs:
                self._constant(ends)
            power = -current * vdd * 1e12
            if abs(power) < self.values["leakage_floor"]:
                power = 0.0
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

    def _constant(self, levels) -> None:
        """A cell with no input: each output at the rail of its constant function."""
        vdd = self.corner.vdd
        if len(levels) != len(self.outputs):
            raise CheckFailed(f"{self.spec.name} at {self.corner.name}: {len(levels)} output levels for the "
                              f"outputs {', '.join(self.outputs)}")
        for port, level in zip(self.outputs, levels):
            function = self.figures.functions.get(port, "").strip()
            if function not in ("0", "1"):
                raise InputError(f"{self.spec.name}: output {port} of a cell with no input has the function "
                                 f"{function!r}, not 0 or 1")
            rail = vdd if function == "1" else 0.0
            if abs(level - rail) > self.values["settle"] * vdd:
                raise CheckFailed(f"{self.spec.name} at {self.corner.name}: {port} rests at {level:.4g} V, not "
                                  f"within {self.values['settle']:.0%} of vdd from {rail:g} V")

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
        control = []
        for pin in self.inputs:
            if pin == arc.pin:
                first, last = (0, 1) if input_edge == "rise" else (1, 0)
                wave = Wave(slew, first, [(start + slew / RAMP / 2, last)])
            else:
                wave = Wave(slew, dict(state)[pin], [])
            control += wave_params(pin, wave, vdd, stop)
        output = arc.output
        control += [
            f"alter c_load_{output.lower()} = {spice(load)}", f"tran 1p {spice(stop + 2 * step)} 0 {spice(step)}",
            f"meas tran tin when v({arc.pin})={spice(vdd / 2)} {input_edge}=1",
            f"meas tran tout when v({output})={spice(vdd / 2)} {output_edge}=1",
            f"meas tran tlow when v({output})={spice(0.2 * vdd)} {output_edge}=1",
            f"meas tran thigh when v({output})={spice(0.8 * vdd)} {output_edge}=1",
            f"meas tran charge integ i(vvdd) from={spice(start)} to={spice(stop)}",
            f"meas tran vend find v({output}) at={spice(stop)}",
            f"echo \"yd {label} $&tin $&tout $&tlow $&thigh $&charge $&vend\"", "destroy all"]
        return control

    def _edge_sources(self, arc: Arc) -> list:
        return source_lines(self.inputs) + [f"c_load_{arc.output} {arc.output} 0 1e-15"]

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
        if not self.inputs:
            # a tie cell: its constant, its leakage and a stated load limit, and no arc
            self.figures.max_capacitance = {port: self.values["tie_max_capacitance"] for port in self.outputs}
            return self.figures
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
