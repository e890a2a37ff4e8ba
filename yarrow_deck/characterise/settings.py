from dataclasses import dataclass
from pathlib import Path

from yarrow_deck import cells as cell_list
from yarrow_deck.errors import InputError

SETTINGS = {
    "max_transition": float, "slews": list, "loads": int, "max_step": float, "start": float,
    "capacitance_slew": float, "capacitance_load": float, "max_capacitance_rounds": int,
    "max_capacitance_tolerance": float, "settle": float, "runs_per_cell": int,
    "constraint_slews": list, "first_bracket": list, "neighbour_bracket": float, "widenings": int,
    "resolution": float, "trials_per_point": int, "pushout": float, "pulse_slew": float, "pulse_margin": float,
    "edge_margin": float, "constraint_step": float, "tie_max_capacitance": float,
    "leakage_floor": float,
}

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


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
            or values["constraint_step"] <= 0 or values["tie_max_capacitance"] <= 0
            or values["leakage_floor"] <= 0):
        raise InputError(f"{path}: widenings, trials_per_point, pushout, pulse_slew, pulse_margin, edge_margin, "
                         "constraint_step, tie_max_capacitance or leakage_floor out of range")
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
