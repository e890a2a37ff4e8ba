import argparse
import math
import sys
from bisect import bisect_left
from dataclasses import dataclass
from numbers import Real

from yarrow_deck import liberty
from yarrow_deck.errors import CheckFailed, InputError

DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
ENERGY_AXES = ("input_transition_time", "total_output_net_capacitance")
STEPS = 50


@dataclass(frozen=True)
class Fo4:
    cell: str
    voltage: float
    capacitance: float
    load: float
    rise: float
    fall: float
    rise_slew: float
    fall_slew: float
    internal: float
    total: float
    sense: str

    @property
    def delay(self) -> float:
        return (self.rise + self.fall) / 2


def _positive(group: liberty.Group, name: str) -> float:
    value = liberty.required(group, name)
    if value <= 0:
        line = group.attributes[name][0].line
        raise InputError(f"{group.path}, line {line}: {name} of {group.kind} {group.name} is {value:g}, not positive")
    return value


def agrees(value: float, reference: float, bound: float) -> bool:
    """Whether value lies within bound (0.12 for 12%) of reference, as a share of reference."""
    # raise rather than return False, so that a check of disagreement can't pass on a broken number
    for name, number in (("value", value), ("reference", reference), ("bound", bound)):
        if not isinstance(number, Real) or not math.isfinite(number):
            raise CheckFailed(f"the {name} {number!r} is not a finite number")
    if reference <= 0:
        raise CheckFailed(f"the reference {reference!r} is not positive")
    if bound <= 0:
        raise CheckFailed(f"the bound {bound!r} is not positive")
    return abs(value - reference) <= bound * reference


def _segment(axis, value):
    """The two grid points around value, or the last two on either side for extrapolation."""
    if len(axis) < 2:
        raise InputError("a table axis needs two points")
    upper = min(max(bisect_left(axis, value), 1), len(axis) - 1)
    return upper - 1, upper


def lookup(table: liberty.Table, slew: float, load: float, axes=DELAY_AXES) -> float:
    """Bilinear interpolation, linear extrapolation past the grid, as static timing does."""
    if tuple(table.variables) != axes:
        raise InputError(f"{table.kind} at line {table.line}: axes {table.variables}, expected {axes}")
    i0, i1 = _segment(table.index_1, slew)
    j0, j1 = _segment(table.index_2, load)
    x0, x1 = table.index_1[i0], table.index_1[i1]
    y0, y1 = table.index_2[j0], table.index_2[j1]
    u, v = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    values = table.values
    return ((1 - u) * (1 - v) * values[i0][j0] + u * (1 - v) * values[i1][j0]
            + (1 - u) * v * values[i0][j1] + u * v * values[i1][j1])


def _one_pin(pins: dict, direction: str, path, cell_name: str) -> str:
    found = [name for name, group in pins.items() if group.value("direction") == direction]
    if len(found) != 1:
        raise InputError(f"{path}: {cell_name} has {len(found)} {direction} pins, not one")
    return found[0]


def fo4(path, cell_name: str, input_pin: str | None = None, output_pin: str | None = None) -> Fo4:
    """An inverter or a buffer driving four of itself, its input slews equal to its own output slews.
    The pins are the cell's one input and one output unless given."""
    library = liberty.read(path)
    voltage = _positive(library, "nom_voltage")
    cells = liberty.cells(library)
    if cell_name not in cells:
        raise InputError(f"{path}: no cell {cell_name}")
    pins = liberty.pins(cells[cell_name])
    input_pin = input_pin or _one_pin(pins, "input", path, cell_name)
    output_pin = output_pin or _one_pin(pins, "output", path, cell_name)
    for name in (input_pin, output_pin):
        if name not in pins:
            raise InputError(f"{path}: {cell_name} has no pin {name}")
    capacitance = _positive(pins[input_pin], "capacitance")
    arcs = [timing for timing in liberty.timings(pins[output_pin]) if timing.related_pins == (input_pin,)]
    if len(arcs) != 1 or arcs[0].sense not in ("negative_unate", "positive_unate"):
        raise InputError(f"{path}: {cell_name} needs one negative_unate or positive_unate arc from {input_pin} "
                         f"to {output_pin}")
    timing = arcs[0].group
    sense = arcs[0].sense
    powers = [group for group in pins[output_pin].subgroups("internal_power")
              if group.value("related_pin") == input_pin]
    if len(powers) != 1:
        raise InputError(f"{path}: {cell_name} needs one internal_power group from {input_pin}")
    load = 4 * capacitance

    # an inverter's rising output follows the previous stage's falling one, a buffer's its rising one
    def inputs(rise_slew, fall_slew):
        return (fall_slew, rise_slew) if sense == "negative_unate" else (rise_slew, fall_slew)

    rise_slew = fall_slew = 0.1
    for _ in range(STEPS):
        rise_input, fall_input = inputs(rise_slew, fall_slew)
        new_rise = lookup(liberty.table(timing, "rise_transition"), rise_input, load)
        new_fall = lookup(liberty.table(timing, "fall_transition"), fall_input, load)
        if abs(new_rise - rise_slew) < 1e-7 and abs(new_fall - fall_slew) < 1e-7:
            break
        rise_slew, fall_slew = new_rise, new_fall
    else:
        raise CheckFailed(f"{cell_name}: the FO4 slews did not settle in {STEPS} steps")

    rise_input, fall_input = inputs(rise_slew, fall_slew)
    rise = lookup(liberty.table(timing, "cell_rise"), rise_input, load)
    fall = lookup(liberty.table(timing, "cell_fall"), fall_input, load)
    internal = (lookup(liberty.table(powers[0], "rise_power"), rise_input, load, ENERGY_AXES)
                + lookup(liberty.table(powers[0], "fall_power"), fall_input, load, ENERGY_AXES))
    return Fo4(cell_name, voltage, capacitance, load, rise, fall, rise_slew, fall_slew, internal,
               internal + load * voltage * voltage, sense)


CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")


@dataclass(frozen=True)
class Flop:
    cell: str
    area: float
    slew: float
    load: float
    rise: float
    fall: float
    setup: float
    hold: float


def _timing(pin, related: str, kind: str):
    found = [timing.group for timing in liberty.timings(pin)
             if timing.related_pins == (related,) and timing.type == kind]
    if len(found) != 1:
        raise InputError(f"{pin.where}: {len(found)} {kind} arcs from {related}, expected one")
    return found[0]


def flop(path, cell_name: str, inverter: str, clock: str = "CLK", data: str = "D", output: str = "Q") -> Flop:
    """Clock-to-Q, setup and hold at the library's own FO4 point: the clock and data slews those of its
    inverter in a fanout-of-four chain, and Q loaded by four of that inverter."""
    point = fo4(path, inverter)
    if point.sense != "negative_unate":
        raise InputError(f"{path}: {inverter} is not an inverter")
    slew = (point.rise_slew + point.fall_slew) / 2
    library = liberty.read(path)
    cells = liberty.cells(library)
    if cell_name not in cells:
        raise InputError(f"{path}: no cell {cell_name}")
    pins = liberty.pins(cells[cell_name])
    for name in (clock, data, output):
        if name not in pins:
            raise InputError(f"{path}: {cell_name} has no pin {name}")
    edge = _timing(pins[output], clock, "rising_edge")
    setup = _timing(pins[data], clock, "setup_rising")
    hold = _timing(pins[data], clock, "hold_rising")

    def worst(group):
        return max(lookup(liberty.table(group, kind), slew, slew, CONSTRAINT_AXES)
                   for kind in ("rise_constraint", "fall_constraint"))

    return Flop(cell_name, _positive(cells[cell_name], "area"), slew, point.load,
                lookup(liberty.table(edge, "cell_rise"), slew, point.load),
                lookup(liberty.table(edge, "cell_fall"), slew, point.load), worst(setup), worst(hold))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yarrow_deck.fo4")
    parser.add_argument("--flop", action="store_true",
                        help="each Liberty file is followed by a flip-flop and an inverter of it")
    parser.add_argument("pairs", nargs="+", metavar="LIBERTY CELL",
                        help="Liberty files, each followed by the name of an inverter or a buffer in it")
    args = parser.parse_args(argv)
    size = 3 if args.flop else 2
    if len(args.pairs) % size:
        print(f"fo4: error: give each Liberty file with {size - 1} cell names", file=sys.stderr)
        return 2
    groups = [args.pairs[k:k + size] for k in range(0, len(args.pairs), size)]
    try:
        if args.flop:
            flops = [flop(path, name, inverter) for path, name, inverter in groups]
            print(f"{'cell':16s} {'area um2':>9s} {'slew ps':>8s} {'load fF':>8s} {'CLK-Q rise ps':>14s} "
                  f"{'CLK-Q fall ps':>14s} {'setup ps':>9s} {'hold ps':>8s}")
            for item in flops:
                print(f"{item.cell:16s} {item.area:9.2f} {item.slew * 1e3:8.1f} {item.load * 1e3:8.2f} "
                      f"{item.rise * 1e3:14.1f} {item.fall * 1e3:14.1f} {item.setup * 1e3:9.1f} {item.hold * 1e3:8.1f}")
            return 0
        found = [fo4(path, cell) for path, cell in groups]
    except InputError as error:
        print(f"fo4: error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"fo4: failed: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':14s} {'V':>4s} {'Cin fF':>7s} {'rise ps':>8s} {'fall ps':>8s} {'mean ps':>8s} "
          f"{'slew ps':>8s} {'internal fJ':>11s} {'total fJ':>9s}")
    for item in found:
        print(f"{item.cell:14s} {item.voltage:4.2f} {item.capacitance * 1e3:7.2f} {item.rise * 1e3:8.1f} "
              f"{item.fall * 1e3:8.1f} {item.delay * 1e3:8.1f} {(item.rise_slew + item.fall_slew) / 2 * 1e3:8.1f} "
              f"{item.internal * 1e3:11.2f} {item.total * 1e3:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
