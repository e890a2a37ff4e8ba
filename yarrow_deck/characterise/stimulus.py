from dataclasses import dataclass, field

from yarrow_deck.errors import InputError

RAMP = 0.6
# slew of the ramps that set a state but are not measured
QUIET = 0.2e-9
EVENTS = 8


@dataclass
class Wave:
    """An input's level at time 0 and its later ramps, each as (time of its 50% crossing, level)."""
    slew: float
    start: int
    events: list = field(default_factory=list)


def source_lines(pins) -> list:
    """A PWL source for each input, each trial sets its points with alter."""
    return [f"v_{pin} {pin} 0 pwl(0 0)" for pin in pins]


def param_sources(pins) -> list:
    """PWL sources whose points are parameters, for the leakage operating points, which are taken
    after a reset that re-reads the parameters."""
    lines = []
    for pin in pins:
        # ngspice keeps the netlist's names in lower case, and alterparam from a pipe is not folded
        name = pin.lower()
        names = ([f"{name}_r"] + [f"{name}_v{k}" for k in range(EVENTS + 1)]
                 + [f"{name}_t{k}" for k in range(1, EVENTS + 1)])
        lines.append(".param " + " ".join(f"{item}=0" for item in names))
        points = [f"0 {{{name}_v0}}"]
        for k in range(1, EVENTS + 1):
            points += [f"{{{name}_t{k}}} {{{name}_v{k - 1}}}", f"{{{name}_t{k}+{name}_r}} {{{name}_v{k}}}"]
        lines.append(f"v_{pin} {pin} 0 pwl({' '.join(points)})")
    return lines


def param_levels(pin: str, level: int, vdd: float) -> list:
    """alterparam lines that hold a parameter source at one level, its unused ramps a microsecond
    apart so that the PWL times rise."""
    name = pin.lower()
    lines = [f"alterparam {name}_r=1e-09"]
    lines += [f"alterparam {name}_v{k}={level * vdd:.6g}" for k in range(EVENTS + 1)]
    lines += [f"alterparam {name}_t{k}={k}e-06" for k in range(1, EVENTS + 1)]
    return lines


def _number(value: float) -> float:
    return float(f"{value:.6g}")


def wave_points(pin: str, wave: Wave, vdd: float, stop: float) -> list:
    """The PWL points of a wave; unused ramps wait past the stop time."""
    ramp = wave.slew / RAMP
    levels = [wave.start] + [level for _, level in wave.events]
    times = [time - ramp / 2 for time, _ in wave.events]
    for earlier, later in zip(times, times[1:]):
        if later < earlier + ramp - 1e-15:
            raise InputError(f"{pin}: ramps at {earlier * 1e9:g} and {later * 1e9:g} ns overlap")
    if len(times) > EVENTS or (times and times[0] < 0):
        raise InputError(f"{pin}: more than {EVENTS} ramps, or one before time 0")
    while len(times) < EVENTS:
        times.append(stop + (len(times) + 1) * (ramp + 1e-9))
        levels.append(levels[-1])
    ramp = _number(ramp)
    values = [_number(level * vdd) for level in levels]
    points = [0.0, values[0]]
    for k, time in enumerate(times, 1):
        time = _number(time)
        points += [time, values[k - 1], time + ramp, values[k]]
    return points


def wave_params(pin: str, wave: Wave, vdd: float, stop: float) -> list:
    """The alter line that sets a source to a wave, with no reset of the circuit."""
    points = " ".join(repr(value) for value in wave_points(pin, wave, vdd, stop))
    return [f"alter @v_{pin.lower()}[pwl] = [ {points} ]"]


def nodeset_lines(state: dict) -> list:
    return [f".nodeset v({node})={volts:.6g}" for node, volts in state.items()]


def subckt_nets(path, name: str) -> set:
    """Nets of the devices in a flat subcircuit (MOS, capacitor and resistor lines)."""
    nets, inside = set(), False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            nets.update(words[1:5])
        elif inside and head[0] in "cr":
            nets.update(words[1:3])
    if not nets:
        raise InputError(f"{path}: no devices in .subckt {name}")
    return nets


@dataclass
class Trial:
    waves: dict
    load: float
    stop: float
    measures: list
    step: float
    times: dict = field(default_factory=dict)
    stored: int | None = None
    moves: list = field(default_factory=list)
    ends: dict = field(default_factory=dict)
    starts: dict = field(default_factory=dict)
    tail: int = 2

    def control(self, label: str, vdd: float, names: list, ports) -> list:
        lines = []
        for pin, wave in self.waves.items():
            lines += wave_params(pin, wave, vdd, self.stop)
        lines += [f"alter c_{port.lower()} = {self.load:.6g}" for port in ports]
        lines += [f"tran 1p {self.stop + self.tail * self.step:.6g} 0 {self.step:.6g}"]
        lines += [f"meas tran {text}" for text in self.measures]
        lines += [f"echo \"yd {label} {' '.join(f'$&{name}' for name in names)}\"", "destroy all"]
        return lines


def measure_names(measures: list) -> list:
    return [text.split()[0] for text in measures]
