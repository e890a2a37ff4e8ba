from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from yarrow_deck.errors import CheckFailed, InputError

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
METALS = ("Metal1", "Metal2")
CONDUCTORS = ("Metal1", "Via1", "Metal2")
JOINS = {
    ("Metal1", "Metal1"), ("Via1", "Via1"), ("Metal2", "Metal2"),
    ("Metal1", "Via1"), ("Via1", "Metal1"), ("Via1", "Metal2"), ("Metal2", "Via1"),
}


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str


def site(name: str, width_um: float, height_um: float) -> str:
    if width_um <= 0 or height_um <= 0:
        raise InputError(f"site {name}: size {width_um} by {height_um} um is not positive")
    return "\n".join([
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {width_um:.3f} BY {height_um:.3f} ;",
        f"END {name}",
    ])


def write(path, header: str, blocks: list[str]) -> None:
    header = header.strip()
    lines = [
        header if header.startswith("#") else f"# {header}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
    ]
    for block in blocks:
        lines += [block.rstrip("\n"), ""]
    lines.append("END LIBRARY")
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise InputError(f"cannot write {path}: {error.strerror}") from None


def macro(layout: db.Layout, cell_name: str, layers: dict, ports: list[Port], site: str) -> str:
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"the layout has no cell {cell_name}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise InputError(f"{cell_name}: database unit is {layout.dbu} um, the LEF needs 0.001 um")
    _check_ports(cell_name, ports)

    width, height = _size(layout, cell, cell_name, layers)
    items = [(name, polygon.dup()) for name in CONDUCTORS
             for polygon in _region(layout, cell, layers, name).each()]
    nets = _connect(items)
    port_nets = _label_nets(layout, cell, cell_name, layers, ports, items, nets)

    activ = _region(layout, cell, layers, "Activ")
    poly = _region(layout, cell, layers, "GatPoly")
    cont = _region(layout, cell, layers, "Cont")

    lines = [
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    for port in ports:
        net = port_nets[port.name]
        shapes = [(name, polygon) for (name, polygon), owner in zip(items, nets) if owner == net]
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        if port.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        if port.use == "SIGNAL":
            metal1 = db.Region([polygon for name, polygon in shapes if name == "Metal1"])
            lines += _antenna(cell_name, port, metal1, activ, poly, cont)
        lines.append("    PORT")
        lines += _layers(cell_name, shapes, "      ")
        lines += ["    END", f"  END {port.name}"]

    labelled = set(port_nets.values())
    loose = [(name, polygon) for (name, polygon), owner in zip(items, nets) if owner not in labelled]
    obstruction = _layers(cell_name, loose, "    ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines.append(f"END {cell_name}")
    return "\n".join(lines)


def _check_ports(cell_name, ports):
    seen = set()
    for port in ports:
        if port.name in seen:
            raise InputError(f"{cell_name}: port {port.name} is listed twice")
        seen.add(port.name)
        if port.direction not in DIRECTIONS:
            raise InputError(f"{cell_name}: port {port.name} has direction {port.direction!r}")
        if port.use not in USES:
            raise InputError(f"{cell_name}: port {port.name} has use {port.use!r}")


def _layer_index(layout, layers, name):
    if name not in layers:
        raise InputError(f"the layer table has no {name}")
    layer, datatype = layers[name]
    return layout.find_layer(layer, datatype)


def _region(layout, cell, layers, name, top=False):
    index = _layer_index(layout, layers, name)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index) if top else cell.begin_shapes_rec(index))


def _texts(layout, cell, layers, name):
    # a composed cell's pins are those of its own top cell, not its parts'
    index = _layer_index(layout, layers, name)
    if index is None:
        return []
    return list(db.Texts(cell.shapes(index)).each())


def _size(layout, cell, cell_name, layers):
    boundaries = list(_region(layout, cell, layers, "prBoundary", top=True).each())
    if not boundaries:
        raise InputError(f"{cell_name}: no prBoundary")
    if len(boundaries) > 1:
        raise InputError(f"{cell_name}: {len(boundaries)} prBoundary shapes, expected one")
    boundary = boundaries[0]
    box = boundary.bbox()
    if not boundary.is_box() or box.left != 0 or box.bottom != 0:
        raise InputError(f"{cell_name}: prBoundary {box} is not a rectangle with its lower left corner at 0 0")
    return box.width(), box.height()


def _connect(items):
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    boxes = [polygon.bbox() for _, polygon in items]
    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            if (items[first][0], items[second][0]) not in JOINS:
                continue
            if not boxes[first].touches(boxes[second]):
                continue
            if items[first][1].touches(items[second][1]):
                parent[root(second)] = root(first)
    return [root(index) for index in range(len(items))]


def _label_nets(layout, cell, cell_name, layers, ports, items, nets):
    """The net of each port, from its label on a pin shape. A label that names no port marks an
    inner net, such as a storage node that the hardening deck measures; its metal stays OBS."""
    names = {port.name for port in ports}
    port_nets = {}
    net_ports = {}
    inner = {}

    for metal in METALS:
        pin_shapes = list(_region(layout, cell, layers, f"{metal}.pin", top=True).each())
        for text in _texts(layout, cell, layers, f"{metal}.text"):
            label = text.string
            point = text.position()
            under = [nets[index] for index, (name, polygon) in enumerate(items)
                     if name == metal and polygon.inside(point)]
            if not under:
                raise InputError(f"{cell_name}: label {label} at {_um(point.x)} {_um(point.y)} lies on no {metal}")
            if label not in names:
                if any(shape.inside(point) for shape in pin_shapes):
                    raise InputError(f"{cell_name}: label {label} lies on a pin shape but is not a port of the cell")
                if inner.get(label, under[0]) != under[0]:
                    raise InputError(f"{cell_name}: inner net {label} is labelled on two separate nets")
                inner[label] = under[0]
                continue
            if not any(shape.inside(point) for shape in pin_shapes):
                raise CheckFailed(f"{cell_name}: label of pin {label} at {_um(point.x)} {_um(point.y)} "
                                  f"lies outside every {metal}.pin shape")
            net = under[0]
            if port_nets.get(label, net) != net:
                raise InputError(f"{cell_name}: port {label} is labelled on two separate nets")
            if net_ports.get(net, label) != label:
                raise InputError(f"{cell_name}: ports {net_ports[net]} and {label} are labelled on one net")
            port_nets[label] = net
            net_ports[net] = label

    for port in ports:
        if port.name not in port_nets:
            raise InputError(f"{cell_name}: port {port.name} has no label on Metal1.text or Metal2.text")
    for label, net in sorted(inner.items()):
        if net in net_ports:
            raise InputError(f"{cell_name}: inner label {label} lies on the net of port {net_ports[net]}")
    return port_nets


def _antenna(cell_name, port, metal1, activ, poly, cont):
    # a poly contact takes the whole poly piece, and every gate on it
    contacts = cont.interacting(metal1)
    gate = (poly.overlapping(contacts) & activ).area()
    diffusion = (activ - poly).overlapping(contacts).area()
    if port.direction in ("INPUT", "INOUT") and not gate:
        raise CheckFailed(f"{cell_name}: {port.direction} pin {port.name} reaches no gate")
    if port.direction == "OUTPUT" and not diffusion:
        raise CheckFailed(f"{cell_name}: OUTPUT pin {port.name} reaches no diffusion")

    lines = []
    if port.direction == "OUTPUT" or (port.direction == "INOUT" and diffusion):
        lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} LAYER Metal1 ;")
    if port.direction in ("INPUT", "INOUT"):
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER Metal1 ;"]
    return lines


def _layers(cell_name, shapes, indent):
    lines = []
    for layer in CONDUCTORS:
        rectangles = set()
        for name, polygon in shapes:
            if name == layer:
                rectangles.update(_rectangles(cell_name, layer, polygon))
        if rectangles:
            lines.append(f"{indent}LAYER {layer} ;")
            for left, bottom, right, top in sorted(rectangles):
                lines.append(f"{indent}  RECT {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} ;")
    return lines


def _rectangles(cell_name, layer, polygon):
    if polygon.is_box():
        pieces = [polygon]
    elif polygon.is_rectilinear():
        pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    else:
        box = polygon.bbox()
        raise InputError(f"{cell_name}: {layer} shape in {_um(box.left)} {_um(box.bottom)} "
                         f"{_um(box.right)} {_um(box.top)} has an edge off the axes")
    boxes = [piece.bbox() for piece in pieces]
    return [(box.left, box.bottom, box.right, box.top) for box in boxes if box.area() > 0]


def _um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}"


def _area(value):
    # database units squared, 1 nm2 each, written exactly
    return format(Decimal(value).scaleb(-6).normalize(), "f")
