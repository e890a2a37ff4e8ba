import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from yarrow_deck import cells as cell_list
from yarrow_deck import liberty
from yarrow_deck.characterise.settings import corners as read_corners
from yarrow_deck.errors import CheckFailed, InputError

SLEW_ENTRY = 3
LOAD_ENTRIES = (1, 3, 5)
ENERGY_ENTRY = 3
CONSTRAINT_ENTRY = 2
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
ENERGY_AXES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
DELAYS = (("cell_rise", "rising delay"), ("cell_fall", "falling delay"),
          ("rise_transition", "rising slew"), ("fall_transition", "falling slew"))
EDGES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CONSTRAINTS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
               "recovery_falling", "removal_rising", "removal_falling")
PULSES = (("min_pulse_width_high", "high"), ("min_pulse_width_low", "low"))
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NAME = "python3 -m yarrow_deck.datasheet"


@dataclass(frozen=True)
class Size:
    width: Decimal
    height: Decimal
    sites: int

    @property
    def area(self) -> Decimal:
        return self.width * self.height


@dataclass(frozen=True)
class SpecRow:
    name: str
    about: str
    limit: str
    unit: str
    cell: str | None


@dataclass
class Spec:
    rows: list
    values: dict
    run: dict
    sources: list


@dataclass
class Table:
    title: str
    header: list
    rows: list


def figure(value: float) -> str:
    """Three significant figures, without an exponent."""
    if value == 0:
        return "0"
    decimals = 2 - math.floor(math.log10(abs(value)))
    return f"{round(value, decimals):.{max(decimals, 0)}f}"


def _volts(value: float) -> str:
    text = f"{value:g}"
    return text if "." in text else f"{text}.0"


def _plain(value: Decimal) -> str:
    return format(value.normalize(), "f")


# lef

def _lef_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise InputError(f"cannot read LEF {path}: {error.strerror}") from None


def _lef_block(path: Path, keyword: str, name: str):
    text = _lef_text(path)
    match = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise InputError(f"{path}: no {keyword} {name}")
    return match.group(1), text.count("\n", 0, match.start(1)) + 1


def _lef_statement(path: Path, block: str, first_line: int, keyword: str, owner: str) -> tuple:
    found = [(match.group(1).split(), first_line + block.count("\n", 0, match.start()))
             for match in re.finditer(rf"^\s*{keyword}\b(.*?);", block, re.M)]
    if len(found) != 1:
        raise InputError(f"{path}: {owner} has {len(found)} {keyword} statements, expected one")
    return found[0]


def _size(path: Path, block: str, first_line: int, owner: str) -> tuple:
    words, line = _lef_statement(path, block, first_line, "SIZE", owner)
    if len(words) != 3 or words[1] != "BY" or not all(liberty.NUMBER.fullmatch(word) for word in words[::2]):
        raise InputError(f"{path}, line {line}: SIZE {' '.join(words)} is not 'SIZE width BY height'")
    width, height = Decimal(words[0]), Decimal(words[2])
    if width <= 0 or height <= 0:
        raise InputError(f"{path}, line {line}: SIZE must be positive")
    return width, height


def lef_size(lef_dir: Path, name: str) -> tuple:
    """The macro's size and site count, and the LEF files that they came from."""
    path = lef_dir / f"{name}.lef"
    block, line = _lef_block(path, "MACRO", name)
    width, height = _size(path, block, line, f"MACRO {name}")
    (site,), _ = _lef_statement(path, block, line, "SITE", f"MACRO {name}")
    site_path = lef_dir / f"{site}.lef"
    site_block, site_line = _lef_block(site_path, "SITE", site)
    site_width, site_height = _size(site_path, site_block, site_line, f"SITE {site}")
    sites = width / site_width
    if sites != sites.to_integral_value() or height != site_height:
        raise InputError(f"{path}: {name} is {_plain(width)} x {_plain(height)} um, not whole sites of "
                         f"{_plain(site_width)} x {_plain(site_height)} um")
    return Size(width, height, int(sites)), [path, site_path]


# liberty

def open_library(path: Path, corner) -> dict:
    library = liberty.read(path)
    for name, expected in UNITS.items():
        if library.value(name) != expected:
            raise InputError(f"{path}: {name} is {library.value(name)!r}, expected {expected!r}")
    load_unit = library.complex("capacitive_load_unit")
    if load_unit is None or [item.lower() for item in load_unit.values] != ["1", "pf"]:
        raise InputError(f"{path}: capacitive_load_unit must be (1, pf)")
    for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = liberty.required(library, name)
        if abs(value - expected) > 1e-9:
            raise InputError(f"{path}: {name} is {value:g}, but corner {corner.name} has {expected:g}")
    return liberty.cells(library)


def _entry(axis: tuple, entry: int, what: str, table: liberty.Table, where: str) -> float:
    if len(axis) < entry:
        raise InputError(f"{where}, line {table.line}: {table.kind} has {len(axis)} {what} entries; "
                         f"the datasheet reads entry {entry}")
    return axis[entry - 1]


def _common(values: list, what: str, where: str) -> float:
    found = sorted(set(values))
    if len(found) > 1:
        raise InputError(f"{where}: the tables differ in {what} ({'; '.join(str(value) for value in found)})")
    return found[0]


def _table(group: liberty.Group, kind: str, axes: tuple) -> liberty.Table:
    table = liberty.table(group, kind)
    if tuple(table.variables[:len(axes)]) != axes[:len(table.variables)] or not table.variables:
        raise InputError(f"{group.path}, line {table.line}: {kind} has axes {table.variables}, expected {axes}")
    return table


def _label(timing, pin: str) -> str:
    text = f"{' '.join(timing.related_pins)} to {pin}"
    if timing.type != "combinational":
        text += f" ({timing.type})"
    if timing.when:
        text += f" when {timing.when}"
    return text


def _pins(cell: liberty.Group) -> list:
    found = []
    for name, pin in liberty.pins(cell).items():
        direction = pin.value("direction")
        if direction not in ("input", "output", "inout"):
            raise InputError(f"{pin.where}: pin {name} has direction {direction!r}")
        if pin.subgroups("min_pulse_width") or pin.subgroups("minimum_period"):
            raise InputError(f"{pin.where}: min_pulse_width and minimum_period groups are not tabulated")
        found.append((name, pin, direction))
    return found


def pin_rows(cell: liberty.Group) -> list:
    rows = []
    for name, pin, direction in _pins(cell):
        if direction != "output":
            rows.append((f"{name}, capacitance", f"{figure(liberty.required(pin, 'capacitance') * 1e3)} fF"))
            rows.append((f"{name}, max_transition", f"{figure(liberty.required(pin, 'max_transition') * 1e3)} ps"))
        if direction != "input":
            rows.append((f"{name}, max_capacitance", f"{figure(liberty.required(pin, 'max_capacitance') * 1e3)} fF"))
    return rows


def leakage_rows(cell: liberty.Group) -> list:
    rows = []
    for group in cell.subgroups("leakage_power"):
        when = group.value("when")
        rows.append((f"when {when}" if when else "every state", f"{figure(liberty.required(group, 'value'))} pW"))
    rows.append(("mean (cell_leakage_power)", f"{figure(liberty.required(cell, 'cell_leakage_power'))} pW"))
    return rows


def delay_rows(cell: liberty.Group) -> list:
    slews, rows = [], []
    for name, pin, direction in _pins(cell):
        timings = liberty.timings(pin)
        if direction == "input":
            odd = [timing for timing in timings if timing.type not in CONSTRAINTS]
            if odd:
                raise InputError(f"{odd[0].group.where}: {odd[0].type} timing on input {name} is not tabulated")
            continue
        arcs, loads = [], []
        for timing in timings:
            if timing.type not in EDGES:
                raise InputError(f"{timing.group.where}: timing_type {timing.type} is not tabulated")
            for kind, words in DELAYS:
                if not timing.group.subgroups(kind):
                    continue
                table = _table(timing.group, kind, DELAY_AXES)
                slews.append(_entry(table.index_1, SLEW_ENTRY, "slew", table, timing.group.path))
                loads.append(tuple(_entry(table.index_2, entry, "load", table, timing.group.path)
                                   for entry in LOAD_ENTRIES))
                values = table.values[SLEW_ENTRY - 1]
                arcs.append((f"{_label(timing, name)}, {words} ({kind})",
                             " / ".join(figure(values[entry - 1] * 1e3) for entry in LOAD_ENTRIES) + " ps"))
        if arcs:
            common = _common(loads, f"the loads of {name}", cell.where)
            entries = ", ".join(str(entry) for entry in LOAD_ENTRIES)
            rows.append((f"loads on {name}, index_2 entries {entries}",
                         " / ".join(figure(load * 1e3) for load in common) + " fF"))
            rows += arcs
    if not rows:
        return []
    slew = _common(slews, "the slew", cell.where)
    return [(f"slew of the related pin, index_1 entry {SLEW_ENTRY}", f"{figure(slew * 1e3)} ps")] + rows


def constraint_rows(cell: liberty.Group) -> list:
    slews, rows = [], []
    for name, pin, direction in _pins(cell):
        if direction == "output":
            continue
        for timing in liberty.timings(pin):
            kinds = [kind for kind in ("rise_constraint", "fall_constraint") if timing.group.subgroups(kind)]
            if not kinds:
                raise InputError(f"{timing.group.where}: {timing.type} of {name} has no constraint table")
            values = []
            for kind in kinds:
                table = _table(timing.group, kind, CONSTRAINT_AXES)
                point = tuple(_entry(axis, CONSTRAINT_ENTRY, "slew", table, timing.group.path)
                              for axis in (table.index_1, table.index_2))
                slews.append(point)
                values.append(table.values[CONSTRAINT_ENTRY - 1][CONSTRAINT_ENTRY - 1])
            edges = " / ".join({"rise_constraint": "rising", "fall_constraint": "falling"}[kind] for kind in kinds)
            rows.append((f"{name} to {' '.join(timing.related_pins)} ({timing.type}), {edges} {name} "
                         f"({' / '.join(kinds)})", " / ".join(figure(value * 1e3) for value in values) + " ps"))
    if not rows:
        return []
    constrained, related = _common(slews, "the constraint slews", cell.where)
    return [(f"slews of the constrained / related pin, index_1 / index_2 entry {CONSTRAINT_ENTRY}",
             f"{figure(constrained * 1e3)} / {figure(related * 1e3)} ps")] + rows


def pulse_rows(cell: liberty.Group) -> list:
    rows = []
    for name, pin, _ in _pins(cell):
        for attribute, level in PULSES:
            value = liberty.number(pin, attribute)
            if value is not None:
                rows.append((f"{name} {level} ({attribute})", f"{figure(value * 1e3)} ps"))
    return rows


def energy_rows(cell: liberty.Group) -> list:
    slews, rows = [], []
    for name, pin, _ in _pins(cell):
        loads, entries = [], []
        for group in pin.subgroups("internal_power"):
            kinds = [kind for kind in ("rise_power", "fall_power") if group.subgroups(kind)]
            if not kinds:
                raise InputError(f"{group.where}: internal_power of {name} has no rise_power or fall_power")
            values = []
            for kind in kinds:
                table = _table(group, kind, ENERGY_AXES)
                slews.append(_entry(table.index_1, SLEW_ENTRY, "slew", table, group.path))
                if table.index_2:
                    loads.append(_entry(table.index_2, ENERGY_ENTRY, "load", table, group.path))
                    values.append(table.values[SLEW_ENTRY - 1][ENERGY_ENTRY - 1])
                else:
                    values.append(table.values[0][SLEW_ENTRY - 1])
            label = name
            if group.value("related_pin"):
                label += f" from {group.value('related_pin')}"
            if group.value("when"):
                label += f" when {group.value('when')}"
            texts = [figure(value * 1e3) for value in values]
            edges = " / ".join({"rise_power": "rising", "fall_power": "falling"}[kind] for kind in kinds) + f" {name}"
            if len(values) == 2:
                texts.append(figure(sum(values) * 1e3))
                edges += " / sum"
            entries.append((f"{label}, {edges} ({' / '.join(kinds)})", " / ".join(texts) + " fJ"))
        if loads:
            load = _common(loads, f"the loads of {name}'s energy", cell.where)
            rows.append((f"load on {name}, index_2 entry {ENERGY_ENTRY}", f"{figure(load * 1e3)} fF"))
        rows += entries
    if not rows:
        return []
    slew = _common(slews, "the energy slew", cell.where)
    return [(f"slew, index_1 entry {SLEW_ENTRY}", f"{figure(slew * 1e3)} ps")] + rows


SECTIONS = (("pins", pin_rows), ("leakage", leakage_rows), ("delays and slews", delay_rows),
            ("constraints", constraint_rows), ("least pulse widths", pulse_rows), ("internal energy", energy_rows))


def corner_tables(name: str, corners: list, libraries: list) -> list:
    """One table per section and a column per corner. Every corner must hold the same rows."""
    groups = []
    for corner, (path, cells) in zip(corners, libraries):
        if name not in cells:
            raise InputError(f"{path}: no cell {name}")
        groups.append(cells[name])
    header = ["figure"] + [f"{corner.name} ({corner.process}, {_volts(corner.vdd)} V, {corner.temp:g} C)"
                           for corner in corners]
    tables = []
    for title, rows_of in SECTIONS:
        found = [rows_of(group) for group in groups]
        labels = [[label for label, _ in rows] for rows in found]
        for corner, other in zip(corners[1:], labels[1:]):
            if other != labels[0]:
                missing = next(iter([label for label in labels[0] if label not in other]
                                    or [label for label in other if label not in labels[0]] or [title]))
                raise InputError(f"{name}: the {title} of {corners[0].name} and {corner.name} differ "
                                 f"(first at {missing!r})")
        if labels[0]:
            rows = [[label] + [rows[number][1] for rows in found] for number, label in enumerate(labels[0])]
            tables.append(Table(f"{name} {title}", header, rows))
    return tables


# spec values

def _configuration(path: Path, seen=()) -> list:
    if path in seen:
        raise InputError(f"{path}: includes itself")
    data = cell_list.read_toml(path, "configuration")
    files = [(path, data)]
    include = data.get("include", [])
    for item in [include] if isinstance(include, str) else include:
        files += _configuration(Path(item), (*seen, path))
    return files


def _limit(row: dict, where: str) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    for key in ("min", "max"):
        if key in row and (isinstance(row[key], bool) or not isinstance(row[key], (int, float))):
            raise InputError(f"{where}: {key} of row {row['name']} is not a number")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        raise InputError(f"{where}: row {row['name']} has neither min nor max")
    return text + (" (stretch)" if row.get("stretch") else "")


def spec_rows(config: Path, names: set) -> tuple:
    files = _configuration(config)
    benches = {}
    for path, data in files:
        for bench in data.get("bench", []):
            if "name" not in bench:
                raise InputError(f"{path}: a bench has no name")
            benches[bench["name"]] = bench.get("cell")
    rows = []
    for path, data in files:
        for row in data.get("spec", []):
            if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
                raise InputError(f"{path}: a spec row needs a name and a figure")
            owner, _, part = row["figure"].partition(".")
            cell = row.get("cell")
            if cell is None and owner in benches:
                cell = benches[owner]
            elif cell is None and owner in names and part in LAYOUT_FIGURES:
                cell = owner
            rows.append(SpecRow(row["name"], row.get("about", ""), _limit(row, str(path)), row.get("unit", ""), cell))
    found = {}
    for row in rows:
        if row.name in found:
            raise InputError(f"{config}: spec row {row.name} is given twice")
        found[row.name] = row
    return found, [path for path, _ in files]


def _digest(data: bytes) -> str:
    # signoff writes CRLF; the digest ignores line endings so that a checkout may change them
    return hashlib.sha256(data.replace(b"\r\n", b"\n")).hexdigest()


def _run_record(path: Path) -> dict:
    data = cell_list.read_toml(path, "run record")
    for key in ("signoff", "verdict", "spec", "commit", "clean", "values_sha256"):
        if key not in data:
            raise InputError(f"{path}: no {key}")
    return data


def read_spec(values_path: Path, config: Path, names: set):
    """The committed copy of signoff's spec values, or None where there is none."""
    if not values_path.exists():
        return None
    record_path = values_path.with_name("run.toml")
    record = _run_record(record_path)
    try:
        data = values_path.read_bytes()
    except OSError as error:
        raise InputError(f"cannot read {values_path}: {error.strerror}") from None
    if _digest(data) != record["values_sha256"]:
        raise InputError(f"{values_path} is not the file that {record_path} records; run make spec-values again")
    rows, config_files = spec_rows(config, names)
    lines = list(csv.reader(data.decode().splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{values_path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise InputError(f"{values_path}, line {number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = line
        if name not in rows:
            raise InputError(f"{values_path}, line {number}: row {name} is not in {config}; run make spec-values again")
        if unit != rows[name].unit:
            raise InputError(f"{values_path}, line {number}: {name} is in {unit!r}, but {config} says {rows[name].unit!r}")
        if not liberty.NUMBER.fullmatch(value.strip()):
            raise InputError(f"{values_path}, line {number}: value {value!r} of {name} is not a number")
        values.setdefault(name, []).append((where, value.strip(), netlist))
    return Spec(list(rows.values()), values, record, [*config_files, values_path, record_path])


def spec_table(name: str, spec: Spec):
    rows = [row for row in spec.rows if row.cell == name]
    if not rows:
        return None
    run = spec.run
    state = "" if run["clean"] else " with uncommitted changes"
    title = (f"{name} specification, signoff {run['signoff']} at commit {run['commit']}{state} "
             f"(verdict {run['verdict']}, spec check {run['spec']})")
    lines = []
    for row in rows:
        label = f"{row.name} ({row.about})" if row.about else row.name
        measured = spec.values.get(row.name)
        if not measured:
            lines.append([label, row.limit, "not measured in this run", "", ""])
        for where, value, netlist in measured or ():
            lines.append([label, row.limit, where, f"{value} {row.unit}".strip(), netlist])
    return Table(title, ["row", "limit", "where", "value", "netlist"], lines)


def take_spec(run: Path, values_path: Path) -> dict:
    """Copy a green run's spec values beside a record of the run."""
    report_path = run / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise InputError(f"cannot read {report_path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{report_path}: not JSON: {error}") from None
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN"):
        raise InputError(f"{report_path}: verdict {verdict}; spec values are taken only from a PASS or OPEN run")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or "status" not in spec:
        raise InputError(f"{report_path}: the run has no spec check")
    source = run / "spec" / "values.csv"
    try:
        data = source.read_bytes()
    except OSError as error:
        raise InputError(f"cannot read {source}: {error.strerror}") from None

    def git(*words):
        result = subprocess.run(["git", *words], capture_output=True, text=True)
        if result.returncode:
            raise InputError(f"git {' '.join(words)}: {result.stderr.strip()}")
        return result.stdout.strip()

    record = {"signoff": str(report.get("version", "")), "verdict": verdict, "spec": spec["status"],
              "commit": git("rev-parse", "--short=12", "HEAD"),
              "clean": not git("status", "--porcelain", "--untracked-files=no"),
              "values_sha256": _digest(data)}
    values_path.parent.mkdir(parents=True, exist_ok=True)
    values_path.write_bytes(data)
    lines = [f"# written by {NAME} --take-spec from {run}; do not edit"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in record.items()]
    values_path.with_name("run.toml").write_text("\n".join(lines) + "\n")
    return record


# writer

def rst(tables: list, sources: list) -> str:
    names = [str(path) for path in sources]
    listed = ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]
    lines = textwrap.wrap(f".. generated by {NAME} from {listed}; do not edit", 100, subsequent_indent="   ",
                          break_on_hyphens=False) + [""]
    for table in tables:
        lines += [f".. list-table:: {table.title}", "   :header-rows: 1", ""]
        for row in [table.header] + table.rows:
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {text}".rstrip() for text in row[1:]]
        lines.append("")
    return "\n".join(lines)


def sheet(name: str, lef_dir: Path, corners: list, libraries: list, spec) -> str:
    size, lef_files = lef_size(lef_dir, name)
    tables = [Table(f"{name} size", ["figure", "value"], [
        ["width x height", f"{_plain(size.width)} x {_plain(size.height)} um"],
        ["sites", str(size.sites)],
        ["area", f"{_plain(size.area)} um2"],
    ])]
    tables += corner_tables(name, corners, libraries)
    sources = lef_files + [path for path, _ in libraries]
    found = spec_table(name, spec) if spec else None
    if found:
        tables.append(found)
        sources += spec.sources
    return rst(tables, sources)


def generate(library: Path, limits: Path, lib_dir: Path, lef_dir: Path, values: Path, config: Path,
             only=()) -> dict:
    specs = cell_list.library(library)
    names = [spec.name for spec in specs]
    unknown = sorted(set(only) - set(names))
    if unknown:
        raise InputError(f"{unknown[0]} is not in {library}")
    corners = read_corners(limits)
    libraries = []
    for corner in corners:
        path = lib_dir / f"yarrow_hv_{corner.name}.lib"
        libraries.append((path, open_library(path, corner)))
    spec = read_spec(values, config, set(names))
    return {name: sheet(name, lef_dir, corners, libraries, spec) for name in names if not only or name in only}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=NAME)
    parser.add_argument("--library", default="cells/library.toml")
    parser.add_argument("--limits", default="signoff/yarrow_hv.limits.toml")
    parser.add_argument("--config", default="signoff/yarrow_hv.toml")
    parser.add_argument("--lib", default="lib", help="folder of yarrow_hv_CORNER.lib")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--values", default="doc/cells/spec/values.csv",
                        help="committed copy of signoff's spec values; spec tables are written only where it exists")
    parser.add_argument("--out", default="doc/cells/tables")
    parser.add_argument("--check", action="store_true", help="compare with the files in --out and write nothing")
    parser.add_argument("--take-spec", metavar="RUN", help="copy RUN/spec/values.csv to --values, with a run record")
    parser.add_argument("cells", nargs="*", help="only these cells (default: every cell of the library)")
    args = parser.parse_args(argv)
    try:
        if args.take_spec:
            record = take_spec(Path(args.take_spec), Path(args.values))
            print(f"copied {args.take_spec}/spec/values.csv to {args.values} "
                  f"(signoff {record['signoff']}, verdict {record['verdict']}, commit {record['commit']})")
            return 0
        sheets = generate(Path(args.library), Path(args.limits), Path(args.lib), Path(args.lef),
                          Path(args.values), Path(args.config), args.cells)
        spec = read_spec(Path(args.values), Path(args.config), set(sheets))
        stray = [row.name for row in spec.rows if row.cell not in sheets] if spec and not args.cells else []
        if stray:
            print(f"spec rows of no cell, in no datasheet: {', '.join(stray)}")
        out = Path(args.out)
        if args.check:
            differ = [name for name, text in sheets.items()
                      if not (out / f"{name}.rst").is_file() or (out / f"{name}.rst").read_text() != text]
            extra = [] if args.cells else sorted(path.stem for path in out.glob("*.rst") if path.stem not in sheets)
            if differ or extra:
                raise CheckFailed(f"{out}: " + "; ".join(
                    ([f"differs from a fresh generation: {', '.join(differ)}"] if differ else [])
                    + ([f"no cell of the library: {', '.join(extra)}"] if extra else [])))
            print(f"{out}: {len(sheets)} tables equal a fresh generation")
            return 0
        out.mkdir(parents=True, exist_ok=True)
        for name, text in sheets.items():
            (out / f"{name}.rst").write_text(text)
        print(f"wrote {', '.join(f'{out}/{name}.rst' for name in sheets)}")
        return 0
    except InputError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
