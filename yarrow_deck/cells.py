import datetime
import math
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
FLOP_KEYS = ("clocked_on", "next_state", "clear")


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    sites: int = 0
    functions: dict | None = None
    flop: dict | None = None


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise InputError(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None


def library(path: Path) -> list:
    data = read_toml(path, "cell list")
    specs = []
    for number, entry in enumerate(data.get("cell", []), 1):
        unknown = sorted(set(entry) - {"name", "kind", "sites", "function", *FLOP_KEYS})
        if unknown:
            raise InputError(f"{path}: cell {number} has unknown key {unknown[0]}")
        if "name" not in entry or entry.get("kind") not in KINDS:
            raise InputError(f"{path}: cell {number} needs a name and a kind of {sorted(KINDS)}")
        kind = entry["kind"]
        if kind == "fill" and not (isinstance(entry.get("sites"), int) and entry["sites"] > 0):
            raise InputError(f"{path}: fill cell {entry['name']} needs a positive whole number of sites")
        if kind in ("logic", "flop") and not isinstance(entry.get("function"), dict):
            raise InputError(f"{path}: {kind} cell {entry['name']} needs a function")
        flop = None
        if kind == "flop":
            if not all(isinstance(entry.get(key), str) for key in FLOP_KEYS):
                raise InputError(f"{path}: flop cell {entry['name']} needs clocked_on, next_state and clear")
            flop = {key: entry[key] for key in FLOP_KEYS}
        elif any(key in entry for key in FLOP_KEYS):
            raise InputError(f"{path}: only a flop cell has clocked_on, next_state or clear")
        specs.append(CellSpec(entry["name"], kind, entry.get("sites", 0), entry.get("function"), flop))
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
            parts = {name: (drawing, schematics[name].ports) for name, drawing in drawings.items()}
            drawing = draw.compose(plan, spec.name, schematics[spec.name], parts, drawings[tap_name])
            order = out / "order" / f"{spec.name}.txt"
            order.parent.mkdir(parents=True, exist_ok=True)
            order.write_text(_parts_text(drawing) + _routes_text(drawing))
            drawings[spec.name] = drawing
        else:
            devices = schematics[spec.name].devices
            hints = Path(library_path).parent / f"{spec.name}.toml"
            if hints.is_file():
                columns = read_toml(hints, "column order").get("columns")
                placement = euler.explicit(devices, columns if isinstance(columns, list) else [], str(hints))
            else:
                placement = euler.orient(euler.place(devices))
            drawing = draw.logic(plan, spec.name, schematics[spec.name], placement)
            order = out / "order" / f"{spec.name}.txt"
            order.parent.mkdir(parents=True, exist_ok=True)
            order.write_text(_order_text(spec.name, placement) + _routes_text(drawing))
            draw.route_nets(drawing)
            order.write_text(_order_text(spec.name, placement) + _routes_text(drawing))
            drawings[spec.name] = drawing
        if spec.kind not in ("logic", "flop") and schematics[spec.name].devices:
            raise InputError(f"{cdl}: a {spec.kind} cell holds no transistors")

    cells = {}
    for name, drawing in drawings.items():
        cells[name] = drawing.cell(layers, cells)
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
            f"// generated by yarrow-deck cells from {library_path} and {cdl_dir}/; do not edit", spec.flop))

    return [(spec.name, drawings[spec.name].width, plan.height, drawings[spec.name]) for spec in specs]
