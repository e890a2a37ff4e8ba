import json
import os
import shutil
import subprocess
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"hardening": ROOT / "decks/hardening.drc"}
CLASSES = ("plain", "ring", "interleaved")
CHECKS = ("pairs", "rings", "taps")


def read_pairs(path) -> dict:
    """Each cell's class and pairs from a pairs file, by cell name."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise InputError(f"cannot read pairs file {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"pairs file {path} is not UTF-8 text: bad byte at offset {error.start}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None

    cells = {}
    for cell, table in data.items():
        if not isinstance(table, dict):
            raise InputError(f"{path}: {cell} must be a table [{cell}] with class and pairs")
        unknown = sorted(set(table) - {"class", "pairs"})
        if unknown:
            raise InputError(f"{path}: [{cell}] has unknown keys {', '.join(unknown)}")
        if table.get("class") not in CLASSES:
            raise InputError(f"{path}: [{cell}] class must be one of {', '.join(CLASSES)}")
        pairs = table.get("pairs")
        if not isinstance(pairs, list) or not all(
                isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net.strip() == net
                                                                  and net for net in pair)
                and pair[0] != pair[1] for pair in pairs):
            raise InputError(f"{path}: [{cell}] pairs must be a list of two different net names each")
        cells[cell] = {"class": table["class"], "pairs": [list(pair) for pair in pairs]}
    return cells


def _cells(gds: Path) -> tuple[list, set]:
    """Top cells and every cell name of a GDS."""
    import klayout.db as db

    if not gds.is_file():
        raise InputError(f"cannot read GDS {gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {gds}: {str(error).splitlines()[0]}") from None
    tops = sorted(cell.name for cell in layout.top_cells())
    if not tops:
        raise InputError(f"GDS {gds} holds no cell")
    return tops, {layout.cell(index).name for index in range(layout.cells())}


def _limits(rules_path) -> dict:
    from yarrow_deck import rules

    table = rules.load(rules_path).hardening
    return {key: float(table[key].value) for key in ("pair_spacing_um", "tap_distance_um")}


def _run_deck(deck: Path, gds: Path, cell: str, declared: dict | None, limits: dict, folder: Path) -> Path:
    report = folder / f"{cell}.lyrdb"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}"]
    for key, value in limits.items():
        command += ["-rd", f"{key}={value!r}"]
    if declared:
        command += ["-rd", f"cell_class={declared['class']}",
                    "-rd", "pairs=" + ";".join(" ".join(pair) for pair in declared["pairs"])]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        lines = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
        cause = next((line for line in lines if "hardening deck:" in line), lines[0] if lines else "no output")
        raise InputError(f"the deck failed on {cell} (klayout exit {result.returncode}): {cause.strip()}")
    return report


def _fields(item, path) -> dict:
    values = {}
    for value in item.each_value():
        if value.is_string():
            key, equals, text = value.string().partition("=")
            if not equals:
                raise InputError(f"{path}: marker value {value.string()!r} is not key=value")
            values[key] = text
    return values


def _number(values: dict, key: str, path) -> float | None:
    text = values.get(key)
    if text is None:
        raise InputError(f"{path}: a marker lacks {key}")
    if text == "none":
        return None
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{path}: {key}={text} is not a number") from None


def _box(item) -> list:
    for value in item.each_value():
        if value.is_polygon():
            box = value.polygon().bbox()
            return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]
    return []


def read_markers(path: Path, cell: str) -> dict:
    """The measured values of one cell's marker database."""
    import klayout.rdb as rdb

    database = rdb.ReportDatabase()
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read marker database {path}: {str(error).splitlines()[0]}") from None
    names = {category.rdb_id(): category.name() for category in database.each_category()}
    missing = sorted({"notes", *CHECKS} - set(names.values()))
    if missing:
        raise InputError(f"marker database {path} has no category {', '.join(missing)}")

    found = {"pairs": [], "rings": [], "taps": [], "notes": {}}
    for item in database.each_item():
        values = _fields(item, path)
        category = names[item.category_id()]
        if category == "notes":
            found["notes"][values.get("check")] = values.get("note")
        elif category == "pairs":
            found["pairs"].append({"nets": values.get("nets", "").split(),
                                   "distance_um": _number(values, "distance_um", path),
                                   "limit_um": _number(values, "limit_um", path), "verdict": values.get("verdict")})
        elif category == "rings":
            found["rings"].append({"device": values.get("device"), "box_um": _box(item),
                                   "state": values.get("state"), "verdict": values.get("verdict")})
        elif category == "taps":
            entry = {"device": values.get("device"), "box_um": _box(item),
                     "farthest_um": _number(values, "farthest_um", path),
                     "limit_um": _number(values, "limit_um", path), "verdict": values.get("verdict")}
            if "why" in values:
                entry["why"] = values["why"]
            found["taps"].append(entry)
    for check in CHECKS:
        for entry in found[check]:
            if entry["verdict"] is None or not (entry["verdict"] in ("pass", "fail")
                                                or entry["verdict"].startswith("not judged")):
                raise InputError(f"{path}: a {check} marker of {cell} has no verdict")
    return found


def _verdict(check: str, entries: list, note: str | None) -> str:
    judged = [entry["verdict"] for entry in entries if entry["verdict"] in ("pass", "fail")]
    if judged:
        return "fail" if "fail" in judged else "pass"
    if note:
        return f"not judged: {note}"
    if entries:
        return entries[0]["verdict"]
    raise InputError(f"the marker database holds neither an item nor a note for the {check} check")


def judge(found: dict, declared: dict | None) -> dict:
    checks = {}
    for check in CHECKS:
        note = found["notes"].get(check)
        if check == "rings" and not found["rings"]:
            note = "holds no transistor"
        checks[check] = {"verdict": _verdict(check, found[check], note), "items": found[check]}
        if note:
            checks[check]["note"] = note
    if declared is None:
        checks["pairs"]["verdict"] = "not judged: not in the pairs file"
    return {"class": declared["class"] if declared else None, **checks}


def _merge(reports: dict, path: Path) -> None:
    import klayout.rdb as rdb

    merged = rdb.ReportDatabase("hardening")
    categories = {}
    for cell, report in reports.items():
        part = rdb.ReportDatabase()
        part.load(str(report))
        names = {category.rdb_id(): category.name() for category in part.each_category()}
        target = merged.create_cell(cell)
        for item in part.each_item():
            name = names[item.category_id()]
            if name not in categories:
                categories[name] = merged.create_category(name)
            copy = merged.create_item(target.rdb_id(), categories[name].rdb_id())
            for value in item.each_value():
                copy.add_value(value)
    merged.save(str(path))


def run(gds, report, pairs_path=None, rules_path="rules/sg13g2_hv.toml", deck="hardening", workers=None) -> dict:
    """Run the deck once for each top cell and each cell of the pairs file, and write the reports."""
    if deck not in DECKS:
        raise InputError(f"no deck {deck!r}: the decks are {', '.join(DECKS)}")
    if shutil.which("klayout") is None:
        raise InputError("klayout not found on PATH")
    gds = Path(gds).resolve()
    report = Path(report)
    limits = _limits(rules_path)
    declared = read_pairs(pairs_path) if pairs_path else {}
    tops, names = _cells(gds)
    absent = sorted(set(declared) - names)
    if absent:
        raise InputError(f"{pairs_path}: {', '.join(absent)} not in {gds}")
    judged = tops + sorted(set(declared) - set(tops))

    report.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="hardening.") as scratch:
        folders = {}
        for cell in judged:
            folders[cell] = Path(scratch) / cell
            folders[cell].mkdir()
        with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
            futures = {cell: pool.submit(_run_deck, DECKS[deck], gds, cell, declared.get(cell), limits,
                                         folders[cell]) for cell in judged}
            databases = {cell: future.result() for cell, future in futures.items()}
        cells = {cell: judge(read_markers(databases[cell], cell), declared.get(cell)) for cell in judged}
        _merge(databases, report.with_suffix(".lyrdb"))
    seconds = time.monotonic() - start

    failed = sorted(f"{cell} {check}" for cell, result in cells.items() for check in CHECKS
                    if result[check]["verdict"] == "fail")
    summary = {"gds": str(gds), "deck": deck, "limits": limits, "pairs_file": str(pairs_path) if pairs_path else None,
               "seconds": round(seconds, 1), "verdict": "fail" if failed else "pass", "failed": failed,
               "cells": cells}
    report.write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def print_summary(summary: dict) -> None:
    for cell, result in summary["cells"].items():
        parts = []
        for check in CHECKS:
            entries = result[check]["items"]
            verdict = result[check]["verdict"]
            if check == "pairs" and entries:
                least = min(entry["distance_um"] for entry in entries)
                parts.append(f"pairs {verdict} (least {least:.3f} um)")
            elif check == "taps" and any(entry["farthest_um"] is not None for entry in entries):
                greatest = max(entry["farthest_um"] for entry in entries if entry["farthest_um"] is not None)
                parts.append(f"taps {verdict} (farthest {greatest:.3f} um)")
            else:
                parts.append(f"{check} {verdict}")
        print(f"{cell}: " + ", ".join(parts))
    print(f"hardening deck: {summary['verdict'].upper()} in {summary['seconds']} s")


def main(args) -> int:
    summary = run(args.gds, args.report, args.pairs, args.rules, args.deck)
    print_summary(summary)
    if summary["failed"]:
        raise CheckFailed("; ".join(summary["failed"]))
    return 0
