import datetime
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as kdb

from yarrow_deck import draw, euler, lef, rules, schematic, template, verilog
from yarrow_deck.errors import InputError

SITE = "yarrow_hv_site"
STAMP = datetime.datetime(2026, 1, 1)
KINDS = {"logic", "flop", "composed", "tap", "fill"}
FF_KEYS = ("state", "clocked_on", "next_state", "clear")
NAME = re.compile(r"[A-Za-z_]\w*")


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    sites: int = 0
    functions: dict | None = None
    ff: tuple = ()


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise InputError(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None


def storage(table, where: str) -> tuple:
    """The ff tables of a cell, in order; a next_state may read only the states listed above its own."""
    if not isinstance(table, list) or not table:
        raise InputError(f"{where}: ff must be a list of tables, one for each ff")
    later = [entry.get("state") for entry in table if isinstance(entry, dict)]
    found = []
    for number, entry in enumerate(table, 1):
        if not isinstance(entry, dict):
            raise InputError(f"{where}: ff {number} is not a table")
        unknown = sorted(set(entry) - set(FF_KEYS))
        if unknown:
            raise InputError(f"{where}: ff {number} has unknown key {unknown[0]}")
        missing = [key for key in FF_KEYS if not isinstance(entry.get(key), str) or not entry[key].strip()]
        if missing:
            raise InputError(f"{where}: ff {number} needs {missing[0]}")
        state = entry["state"]
        if not NAME.fullmatch(state) or state in [item["state"] for item in found]:
            raise InputError(f"{where}: ff {number} state {state!r} is not a new name")
        early = [name for name in NAME.findall(entry["next_state"]) if name in later[number - 1:]]
        if early:
            raise InputError(f"{where}: ff {number} reads {early[0]} before it is defined")
        found.append({key: entry[key] for key in FF_KEYS})
    return tuple(found)


def library(path: Path) -> list:
    data = read_toml(path, "cell list")
    specs = []
    for number, entry in enumerate(data.get("cell", []), 1):
        unknown = sorted(set(entry) - {"name", "kind", "sites", "function", "ff"})
        if unknown:
            raise InputError(f"{path}: cell {number} has unknown key {unknown[0]}")
        if "name" not in entry or entry.get("kind") not in KINDS:
            raise InputError(f"{path}: cell {number} needs a name and a kind of {sorted(KINDS)}")
        kind = entry["kind"]
        if kind == "fill" and not (isinstance(entry.get("sites"), int) and entry["sites"] > 0):
            raise InputError(f"{path}: fill cell {entry['name']} needs a positive whole number of sites")
        if kind in ("logic", "flop", "composed") and not isinstance(entry.get("function"), dict):
            raise InputError(f"{path}: {kind} cell {entry['name']} needs a function")
        if kind == "flop" and "ff" not in entry:
            raise InputError(f"{path}: flop cell {entry['name']} needs ff")
        if "ff" in entry and kind not in ("flop", "composed"):
            raise InputError(f"{path}: only a flop or composed cell has ff")
        ff = storage(entry["ff"], f"{path}: cell {entry['name']}") if "ff" in entry else ()
        specs.append(CellSpec(entry["name"], kind, entry.get("sites", 0), entry.get("function"), ff))
    if not specs:
        raise InputError(f"{path}: no cells")
    if sum(spec.kind == "tap" for spec in specs) != 1:
        raise InputError(f"{path}: the library needs exactly one tap cell")
    return specs


def _order_text(drawing_name: str, placement) -> str:
    lines = [f"# {drawing_name}: poly columns left to right, written by yarrow-deck cells"]
    for index, column in enumerate(placement.columns):
        parts = []
        for row in "np":
            step = getattr(column, row)
            broken = index in (placement.n_breaks if row == "n" else placement.p_breaks)
            parts.append(f"{row} " + (f"{'| ' if broken else ''}{step.left} [{step.device}] {step.right}"
                                      if step else "-"))
        lines.append(f"{index}: " + "; ".join(parts))
    return "\n".join(lines) + "\n"


def _parts_text(drawing) -> str:
    lines = [f"# {drawing.name}: parts left to right, written by yarrow-deck cells"]
    lines += [f"{part} at {x / 1000:.2f} um" for part, x in drawing.instances]
    return "\n".join(lines) + "\n"


def _routes_text(drawing) -> str:
    lines = ["# boundary: nets that must cross it, and Metal1 tracks clear of every drawn shape there"]
    for boundary, nets, clear in drawing.crossings:
        lines.append(f"boundary {boundary}: {len(nets)} nets ({' '.join(nets) or '-'}), {clear} clear tracks")
    if drawing.routes:
        lines.append("# routed net: Metal1 and Metal2 length (um), Via1 count")
        for net, stats in sorted(drawing.routes.items()):
            lines.append(f"route {net}: Metal1 {stats['Metal1'] / 1000:.2f}, Metal2 {stats['Metal2'] / 1000:.2f}, "
                         f"Via1 {stats['Via1']}")
    return "\n".join(lines) + "\n"


def _write_gds(path: Path, cells) -> None:
    library = gdstk.Library("yarrow_hv", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so that two builds give equal bytes
    library.write_gds(path, timestamp=STAMP)


def _rows(tap_cell, cells, tap_width, height):
    """Each tapless cell between taps in both flips, in two rows sharing the VDD rail."""
    top = gdstk.Cell("yarrow_hv_rows")
    structures = []
    pitch = 4 * height
    for index, (cell, width) in enumerate(cells):
        structure = gdstk.Cell(f"rows_{cell.name}")
        for row in (0, 1):
            x = 0.0
            for item, flipped in ((tap_cell, False), (cell, False), (tap_cell, False), (cell, True),
                                  (tap_cell, False)):
                item_width = tap_width if item is tap_cell else width
                if row == 0:
                    if flipped:
                        reference = gdstk.Reference(item, (x + item_width, 0), rotation=math.pi, x_reflection=True)
                    else:
                        reference = gdstk.Reference(item, (x, 0))
                else:
                    if flipped:
                        reference = gdstk.Reference(item, (x + item_width, 2 * height), rotation=math.pi)
                    else:
                        reference = gdstk.Reference(item, (x, 2 * height), x_reflection=True)
                structure.add(reference)
                x += item_width
        top.add(gdstk.Reference(structure, (0, index * pitch)))
        structures.append(structure)
    return top, structures


def _logic_cell(plan, name, cell_schematic, columns, where, out, pinned=None, stubs=(), sites=0):
    """One row of poly columns, in the given order or the Euler order, with its nets routed."""
    devices = cell_schematic.devices
    if where is not None:
        placement = euler.explicit(devices, columns if isinstance(columns, list) else [], where)
    else:
        placement = euler.orient(euler.place(devices))
    drawing = draw.logic(plan, name, cell_schematic, placement, pinned, stubs, sites)
    order = out / "order" / f"{name}.txt"
    order.parent.mkdir(parents=True, exist_ok=True)
    order.write_text(_order_text(name, placement) + _routes_text(drawing))
    draw.route_nets(drawing, across=bool(stubs) or pinned is not None)
    order.write_text(_order_text(name, placement) + _routes_text(drawing))
    return drawing


def _split(plan, name, cell_schematic, hints, where, out, drawings, tap_name):
    """A cell wider than the tapless cap, drawn as parts of its own devices with a tap between each
    two; a part's ports are the cell's ports and the nets that it shares with another part."""
    parts = hints["part"]
    if not isinstance(parts, list) or len(parts) < 2:
        raise InputError(f"{where}: part must be a list of two or more tables")
    devices = {device.name: device for device in cell_schematic.devices}
    chosen = []
    for number, part in enumerate(parts, 1):
        keys = {"name", "columns", "edges", "sites"}
        unknown = sorted(set(part) - keys) if isinstance(part, dict) else ["?"]
        if unknown or not NAME.fullmatch(str(part.get("name", ""))) or not isinstance(part.get("columns"), list):
            raise InputError(f"{where}: part {number} needs a name and columns, and no key but {sorted(keys)}")
        names = set()
        for text in part["columns"]:
            for half in str(text).split():
                if half != "-":
                    names.add(half.upper().partition(":")[0])
        unknown = sorted(names - set(devices))
        if unknown:
            raise InputError(f"{where}: part {part['name']} names {unknown[0]}, not a device of {name}")
        chosen.append((part, names))
    placed = [device for _, names in chosen for device in names]
    twice = sorted({device for device in placed if placed.count(device) > 1})
    if twice:
        raise InputError(f"{where}: {twice[0]} is in two parts")
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise InputError(f"{where}: {missing[0]} is in no part")

    def nets_of(names):
        return {net for device in names for net in (devices[device].drain, devices[device].gate,
                                                      devices[device].source)}

    instances, part_drawings = [], {}
    for number, (part, names) in enumerate(chosen, 1):
        own = nets_of(names)
        others = set().union(*(nets_of(other) for _, other in chosen if other is not names))
        ports = [net for net in cell_schematic.ports if net in own or net in draw.SUPPLIES]
        ports += sorted(net for net in own & others if net not in cell_schematic.ports)
        directions = {net: cell_schematic.directions.get(net, "INOUT") for net in ports}
        part_name = f"{name}_{part['name']}"
        part_schematic = schematic.Schematic(part_name, tuple(ports), directions,
                                             tuple(devices[device] for device in sorted(names)))
        # only the cell's ports get pins; a shared net is reached at the part's edges
        pinned = [net for net in ports if net in cell_schematic.ports]
        stubs = []
        for entry in part.get("edges", []):
            words = str(entry).split()
            if len(words) != 3 or words[0].upper() not in ports or not words[2].isdigit():
                raise InputError(f"{where}: part {part['name']} edge {entry!r} is not 'NET SIDE TRACK' of its net")
            stubs.append((words[0].upper(), words[1], int(words[2])))
        sites = part.get("sites", 0)
        if not isinstance(sites, int) or sites < 0:
            raise InputError(f"{where}: part {part['name']} sites must be a whole number")
        drawing = _logic_cell(plan, part_name, part_schematic, part["columns"], where, out, pinned, stubs,
                              sites)
        drawings[part_name] = drawing
        part_drawings[part_name] = (drawing, part_schematic.ports)
        instances.append(schematic.Instance(str(number), part_name, tuple(ports)))

    top = schematic.Schematic(name, cell_schematic.ports, cell_schematic.directions, (), tuple(instances))
    labels = hints.get("labels", [])
    if not isinstance(labels, list) or not all(isinstance(label, str) for label in labels):
        raise InputError(f"{where}: labels must be a list of net names")
    drawing = draw.compose(plan, name, top, part_drawings, drawings[tap_name], labels)
    order = out / "order" / f"{name}.txt"
    order.write_text(_parts_text(drawing) + _routes_text(drawing))
    return drawing


def build(rules_path, out, library_path, cdl_dir) -> list:
    table = rules.load(rules_path)
    plan = template.derive(table)
    out, cdl_dir = Path(out), Path(cdl_dir)
    specs = library(Path(library_path))
    layers = table.layers

    drawings = {}
    schematics = {}
    tap_name = next(spec.name for spec in specs if spec.kind == "tap")
    for spec in specs:
        cdl = cdl_dir / f"{spec.name}.cdl"
        schematics[spec.name] = schematic.read(cdl, spec.name)
        if spec.kind == "tap":
            drawings[spec.name] = draw.tap(plan, spec.name)
        elif spec.kind == "fill":
            drawings[spec.name] = draw.fill(plan, spec.sites, spec.name)
        elif spec.kind == "composed":
            if tap_name not in drawings:
                raise InputError(f"{library_path}: the tap cell must be listed before {spec.name}")
            parts = {name: (drawing, schematics[name].ports) for name, drawing in drawings.items()
                     if name in schematics}
            drawing = draw.compose(plan, spec.name, schematics[spec.name], parts, drawings[tap_name])
            order = out / "order" / f"{spec.name}.txt"
            order.parent.mkdir(parents=True, exist_ok=True)
            order.write_text(_parts_text(drawing) + _routes_text(drawing))
            drawings[spec.name] = drawing
        else:
            hints_path = Path(library_path).parent / f"{spec.name}.toml"
            hints = read_toml(hints_path, "column order") if hints_path.is_file() else {}
            if "part" in hints:
                if tap_name not in drawings:
                    raise InputError(f"{library_path}: the tap cell must be listed before {spec.name}")
                drawing = _split(plan, spec.name, schematics[spec.name], hints, str(hints_path), out,
                                 drawings, tap_name)
            else:
                drawing = _logic_cell(plan, spec.name, schematics[spec.name], hints.get("columns"),
                                      str(hints_path) if hints_path.is_file() else None, out)
            drawings[spec.name] = drawing
        if spec.kind not in ("logic", "flop") and schematics[spec.name].devices:
            raise InputError(f"{cdl}: a {spec.kind} cell holds no transistors")

    # a file for each library cell; the parts of a cell drawn in parts are in its file only
    cells = {}
    for name, drawing in drawings.items():
        cells[name] = drawing.cell(layers, cells)
        if name in schematics:
            _write_gds(out / "gds" / f"{name}.gds", [cells[name], *cells[name].dependencies(True)])
    _write_gds(out / "cells.gds", list(cells.values()))

    tapless = [(cells[spec.name], drawings[spec.name].width / 1000) for spec in specs if spec.kind != "tap"]
    top, structures = _rows(cells[tap_name], tapless, plan.tap_width / 1000, plan.height / 1000)
    _write_gds(out / "rows.gds", [top, *structures, *cells.values()])

    # views from the drawn polygons
    source = f"{rules_path}, {library_path} and {cdl_dir}/"
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    lef.write(out / "lef" / f"{SITE}.lef", f"# generated by yarrow-deck cells from {rules_path}; do not edit",
              [lef.site(SITE, plan.site / 1000, plan.height / 1000)])
    layout = kdb.Layout()
    layout.read(str(out / "cells.gds"))
    for spec in specs:
        cell_schematic = schematics[spec.name]
        ports = [lef.Port(port, cell_schematic.directions[port],
                          {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL"))
                 for port in cell_schematic.ports]
        header = f"# generated by yarrow-deck cells from {source}; do not edit"
        lef.write(out / "lef" / f"{spec.name}.lef", header, [lef.macro(layout, spec.name, layers, ports, SITE)])
        (out / "verilog" / f"{spec.name}.v").write_text(verilog.module(
            spec.name, cell_schematic.ports, cell_schematic.directions, spec.functions or {},
            f"// generated by yarrow-deck cells from {library_path} and {cdl_dir}/; do not edit", spec.ff))

    return [(spec.name, drawings[spec.name].width, plan.height, drawings[spec.name]) for spec in specs]
