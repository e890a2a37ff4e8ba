import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from yarrow_deck.errors import CheckFailed, InputError

MIRRORED_X = {"FN", "S"}
ROW_ORIENTS = {"N", "FS", "FN", "S"}


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    width: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str
    status: str


@dataclass(frozen=True)
class Reach:
    """The farthest point of a row's cells from its taps."""

    row: Row
    taps: int
    distance: float
    cell: str
    x: float


def _read(path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


def lef_widths(paths) -> dict:
    """Macro widths in microns, from the SIZE of every MACRO in the files."""
    widths = {}
    for path in paths:
        text = _read(path)
        for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2), re.M)
            if not size:
                raise InputError(f"{path}: macro {match.group(1)} has no SIZE")
            widths[match.group(1)] = float(size.group(1))
    return widths


def read_def(path):
    """Database units per micron, rows and placed components of a DEF."""
    text = _read(path)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise InputError(f"{path}: no UNITS DISTANCE MICRONS")

    rows = []
    for match in re.finditer(r"^\s*ROW\s+(.*?);", text, re.M | re.S):
        fields = match.group(1).split()
        try:
            name, _site, x, y, orient, do, count, by, one, step, step_x = fields[:11]
            if (do, by, one, step) != ("DO", "BY", "1", "STEP") or orient not in ROW_ORIENTS:
                raise ValueError
            rows.append(Row(name, int(x), int(y), int(count) * int(step_x)))
        except ValueError:
            raise InputError(f"{path}: cannot read row '{match.group(0).strip()}'") from None
    if not rows:
        raise InputError(f"{path}: no ROW")

    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not section:
        raise InputError(f"{path}: no COMPONENTS section")
    components = []
    for statement in section.group(2).split(";"):
        fields = statement.split()
        if not fields:
            continue
        if fields[0] != "-" or len(fields) < 3:
            raise InputError(f"{path}: cannot read component '{statement.strip()}'")
        name, master = fields[1], fields[2]
        placed = re.search(r"\+\s*(PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)", statement)
        if not placed:
            raise InputError(f"{path}: component {name} ({master}) is not placed")
        components.append(Component(name, master, int(placed.group(2)), int(placed.group(3)), placed.group(4),
                                    placed.group(1)))
    if len(components) != int(section.group(1)):
        raise InputError(f"{path}: COMPONENTS declares {section.group(1)} and lists {len(components)}")
    return int(units.group(1)), rows, components


def inner_taps(gds, tap: str, tap_width: float, masters) -> dict:
    """Spans of the tap cells inside each master, in the master's own frame and in microns."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"cannot read {gds}: {error}") from None
    tap_cell = layout.cell(tap)
    outline = db.Box(0, 0, round(tap_width / layout.dbu), 1)
    spans = {}
    for master in masters:
        cell = layout.cell(master)
        if cell is None:
            raise InputError(f"{gds}: no cell {master}")
        found = []
        if tap_cell is not None and master != tap:
            iterator = cell.begin_instances_rec()
            iterator.targets = [tap_cell.cell_index()]
            while not iterator.at_end():
                trans = iterator.trans() * iterator.current_inst_element().specific_trans()
                box = outline.transformed(trans)
                found.append((box.left * layout.dbu, box.right * layout.dbu))
                iterator.next()
        spans[master] = sorted(found)
    return spans


def _farthest(start: int, end: int, taps: list) -> tuple:
    """Largest distance from a point of [start, end] to the nearest tap span, and that point."""
    def gap(point):
        return min(max(low - point, point - high, 0) for low, high in taps)

    points = [start, end]
    for (_, left), (right, _) in zip(taps, taps[1:]):
        middle = (left + right) / 2
        if start < middle < end:
            points.append(middle)
    return max((gap(point), point) for point in points)


def reach(def_path, lef_paths, gds, tap: str) -> tuple:
    units, rows, components = read_def(def_path)
    widths = lef_widths(lef_paths)
    if tap not in widths:
        raise InputError(f"no LEF macro {tap}")
    unknown = sorted({c.master for c in components} - set(widths))
    if unknown:
        raise InputError(f"no LEF macro for {', '.join(unknown)}")
    inner = inner_taps(gds, tap, widths[tap], sorted({c.master for c in components}))

    # spans in DEF units, by row
    taps = {row: [] for row in rows}
    cells = {row: [] for row in rows}
    composed = []
    for component in components:
        width = round(widths[component.master] * units)
        row = next((r for r in rows if r.y == component.y and r.x <= component.x
                    and component.x + width <= r.x + r.width), None)
        if row is None:
            raise InputError(f"component {component.name} ({component.master}) at "
                             f"({component.x}, {component.y}) lies in no row")
        start = component.x
        if component.master == tap:
            taps[row].append((start, start + width, component.name))
            continue
        inside = [(round(low * units), round(high * units)) for low, high in inner[component.master]]
        if inside:
            composed.append((row, component, width))
        if component.orient in MIRRORED_X:
            inside = sorted((width - high, width - low) for low, high in inside)
        edge = 0
        for low, high in inside:
            taps[row].append((start + low, start + high, f"{component.name} (inner {tap})"))
            if low > edge:
                cells[row].append((start + edge, start + low, component.name))
            edge = high
        if width > edge:
            cells[row].append((start + edge, start + width, component.name))

    # a composed cell is fixed with a tap against each end
    tap_width = round(widths[tap] * units)
    for row, component, width in composed:
        name = f"composed cell {component.name} ({component.master})"
        if component.status != "FIXED":
            raise CheckFailed(f"{name} is {component.status}, not FIXED")
        ends = {(low, high) for low, high, _ in taps[row]}
        for side, span in [("left", (component.x - tap_width, component.x)),
                           ("right", (component.x + width, component.x + width + tap_width))]:
            if span not in ends:
                raise CheckFailed(f"{name} has no {tap} against its {side} end")

    found = []
    for row in rows:
        spans = sorted(taps[row] + cells[row])
        for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
            if start < end:
                raise CheckFailed(f"row {row.name}: {first} and {second} overlap")
        if not cells[row]:
            found.append(Reach(row, len(taps[row]), 0, "", row.x))
            continue
        if not taps[row]:
            raise CheckFailed(f"row {row.name} holds cells and no {tap}")
        tap_spans = sorted((low, high) for low, high, _ in taps[row])
        (distance, x), cell = max((_farthest(low, high, tap_spans), name) for low, high, name in cells[row])
        found.append(Reach(row, len(taps[row]), distance, cell, x))
    return units, found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yarrow_deck.block_taps")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", required=True, help="the block's GDS, for the taps inside composed cells")
    parser.add_argument("--tap", default="tap_hv")
    parser.add_argument("--distance", type=float, required=True, help="tap distance in microns")
    args = parser.parse_args(argv)

    try:
        units, found = reach(args.def_path, args.lef, args.gds, args.tap)
        limit = round(args.distance * units)
        print(f"{'row':10s} {'y':>8s} {'taps':>5s} {'farthest':>9s} {'at x':>8s}  cell")
        for item in found:
            print(f"{item.row.name:10s} {item.row.y / units:8.2f} {item.taps:5d} "
                  f"{item.distance / units:9.2f} {item.x / units:8.2f}  {item.cell}")
        worst = max(found, key=lambda item: item.distance)
        if worst.distance > limit:
            raise CheckFailed(f"{worst.cell} in row {worst.row.name} reaches {worst.distance / units:.3f} um "
                              f"from the nearest {args.tap}, past the tap distance of {args.distance:g} um")
        print(f"every cell lies within {args.distance:g} um of a {args.tap} in its row "
              f"(farthest {worst.distance / units:.2f} um, {worst.cell} in row {worst.row.name})")
        return 0
    except InputError as error:
        print(f"block taps: error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"block taps: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
