import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from yarrow_deck.errors import InputError
from yarrow_deck.euler import Device

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
DEVICE_KINDS = {"SG13_HV_NMOS": "n", "SG13_HV_PMOS": "p"}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple[str, ...]
    directions: dict
    devices: tuple[Device, ...]
    instances: tuple[Instance, ...] = ()


def _structure(path: Path, text: str) -> dict:
    """Port directions per subcircuit from *.PININFO, and a check that every .SUBCKT ends."""
    directions = {}
    open_name = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if open_name:
                raise InputError(f"{path}, line {number}: .SUBCKT inside {open_name}")
            if len(words) < 2:
                raise InputError(f"{path}, line {number}: .SUBCKT without a name")
            open_name = words[1].upper()
            directions[open_name] = {}
        elif head == ".ENDS":
            if not open_name:
                raise InputError(f"{path}, line {number}: .ENDS without .SUBCKT")
            open_name = None
        elif head == "*.PININFO":
            if not open_name:
                raise InputError(f"{path}, line {number}: *.PININFO outside a subcircuit")
            for item in words[1:]:
                match = re.fullmatch(r"(\w+):([IOB])", item)
                if not match:
                    raise InputError(f"{path}, line {number}: cannot read pin direction {item!r}")
                directions[open_name][match.group(1).upper()] = DIRECTIONS[match.group(2)]
    if open_name:
        raise InputError(f"{path}: .SUBCKT {open_name} has no .ENDS")
    return directions


def read(path: str | Path, cell: str) -> Schematic:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read schematic {path}: {error.strerror}") from None
    directions = _structure(path, text)

    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader())
    except RuntimeError as error:
        raise InputError(f"{path}: {str(error).split(' in Netlist.read')[0]}") from None
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise InputError(f"{path}: no subcircuit {cell}")

    ports = tuple(circuit.net_for_pin(pin.id()).name for pin in circuit.each_pin())
    given = directions.get(cell.upper(), {})
    missing = [port for port in ports if port not in given]
    if missing:
        raise InputError(f"{path}: port {missing[0]} of {cell} has no *.PININFO direction")

    devices = []
    for device in circuit.each_device():
        model = device.device_class().name
        if model not in DEVICE_KINDS:
            raise InputError(f"{path}: device {device.name} of {cell} is a {model}, not an hv MOS")
        terminal = {t.name: device.net_for_terminal(t.id()) for t in device.device_class().terminal_definitions()}
        bulk = terminal["B"].name
        kind = DEVICE_KINDS[model]
        if bulk != ("VSS" if kind == "n" else "VDD"):
            raise InputError(f"{path}: device {device.name} of {cell} has its bulk on {bulk}")
        devices.append(Device(
            name=device.name, kind=kind, drain=terminal["D"].name, gate=terminal["G"].name,
            source=terminal["S"].name, width=device.parameter("W"), length=device.parameter("L")))

    # subcircuit calls, by position, for cells composed of other cells
    instances = []
    for call in circuit.each_subcircuit():
        reference = call.circuit_ref()
        nets = tuple(call.net_for_pin(pin).name for pin in range(reference.pin_count()))
        instances.append(Instance(call.name, reference.name.lower(), nets))
    return Schematic(cell, ports, {port: given[port] for port in ports}, tuple(devices), tuple(instances))
