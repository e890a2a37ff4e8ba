import math
import time
from collections import Counter
from dataclasses import dataclass, field

import gdstk

from yarrow_deck import route
from yarrow_deck.errors import InputError
from yarrow_deck.template import Template

SUPPLIES = ("VDD", "VSS")


@dataclass
class Drawing:
    name: str
    width: int
    template: Template
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    routes: dict = field(default_factory=dict)
    crossings: list = field(default_factory=list)
    access: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    unrouted: list = field(default_factory=list)
    route_seconds: float = 0.0

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise InputError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def pin(self, layer, net, x0, y0, x1, y1):
        self.rect(f"{layer}.pin", x0, y0, x1, y1, net)
        self.labels.append((f"{layer}.text", net, (x0 + x1) // 2, (y0 + y1) // 2))

    def cell(self, layers, parts=None) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for part, x in self.instances:
            cell.add(gdstk.Reference(parts[part], (x / 1000, 0)))
        for layer, x0, y0, x1, y1, _ in self.rects:
            number, datatype = layers[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, datatype = layers[layer]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell


def frame(drawing: Drawing, psd_hole=None) -> None:
    """Rails, wells, implant and boundary shared by every row cell."""
    t = drawing.template
    width, height = drawing.width, t.height
    drawing.rect("prBoundary", 0, 0, width, height)

    # rails on the cell edges
    half = t.rail // 2
    drawing.rect("Metal1", 0, -half, width, half, "VSS")
    drawing.pin("Metal1", "VSS", 0, -half, width, half)
    drawing.rect("Metal1", 0, height - half, width, height + half, "VDD")
    drawing.pin("Metal1", "VDD", 0, height - half, width, height + half)

    # wells and implants run past the sides, so a row end keeps its enclosures
    drawing.rect("NWell", -t.nwell_overhang, t.nwell_y, width + t.nwell_overhang, height)
    drawing.rect("ThickGateOx", -t.tgo_overhang, 0, width + t.tgo_overhang, height)
    left, right = -t.psd_overhang, width + t.psd_overhang
    if psd_hole is None:
        drawing.rect("pSD", left, t.nwell_y, right, height)
    else:
        drawing.rect("pSD", left, t.nwell_y, right, psd_hole[0])
        drawing.rect("pSD", left, psd_hole[1], right, height)


def contact_row(drawing, layer_net, xs, y):
    half = drawing.template.nm("cont_size") // 2
    for x in xs:
        drawing.rect("Cont", x - half, y - half, x + half, y + half, layer_net)


def strap_limits(template: Template):
    """Highest nmos and lowest pmos strap edge that keep M1.b from a wire on any gap track."""
    nm = template.nm
    clear = nm("metal1_width") // 2 + nm("metal1_space")
    low, high = template.gap_tracks
    return low * template.track_y - clear, high * template.track_y + clear


def contact_stack(template: Template, y0: int, y1: int, row: str, supply: bool = False):
    """Contact centres stacked from the far end of a diffusion (an nmos bottom, a pmos top) towards
    the well gap, as many as keep their strap clear of the gap tracks, and of the rail unless the
    strap joins it."""
    nm = template.nm
    size, space, enclose = nm("cont_size"), nm("cont_space"), nm("activ_enclose_cont")
    endcap = nm("metal1_endcap")
    top_limit, bottom_limit = strap_limits(template)
    rail_clear = 0 if supply else template.rail // 2 + nm("metal1_space") + endcap
    if row == "n":
        low, high = max(y0 + enclose, rail_clear), min(y1 - enclose, top_limit - endcap)
    else:
        low = max(y0 + enclose, bottom_limit + endcap)
        high = min(y1 - enclose, template.height - rail_clear) if rail_clear else y1 - enclose
    count = (high - low + space) // (size + space)
    if count < 1:
        raise InputError(f"no contact of a diffusion from {y0} to {y1} nm keeps its strap off the gap tracks"
                         + ("" if supply else " and the rail"))
    if row == "n":
        return [low + size // 2 + i * (size + space) for i in range(count)]
    return sorted(high - size // 2 - i * (size + space) for i in range(count))


def tap(template: Template, name: str = "tap_hv") -> Drawing:
    t = template
    nm = t.nm
    width = t.tap_width
    drawing = Drawing(name, width, t)
    size, space, enclose = nm("cont_size"), nm("cont_space"), nm("activ_enclose_cont")
    count = t.tie_contacts
    run = count * size + (count - 1) * space + 2 * enclose
    center = width // 2

    # ntap: NW.e1 below the NWell top, in a full-width hole of the pSD band
    ntap_top = t.height - nm("nwell_enclose_ntap")
    ntap_bottom = ntap_top - size - 2 * enclose
    hole = (ntap_bottom - nm("psd_space_nactiv_nwell"), ntap_top + nm("psd_space_nactiv_nwell"))
    if hole[1] - hole[0] < nm("psd_space") or t.height - hole[1] < nm("psd_width"):
        raise InputError(f"{name}: the pSD hole around the ntap breaks pSD.a or pSD.b")
    frame(drawing, psd_hole=hole)
    if center - run // 2 < t.activ_margin:
        raise InputError(f"{name}: {count} ntap contacts do not fit in {width} nm")
    drawing.rect("Activ", center - run // 2, ntap_bottom, center + run // 2, ntap_top, "VDD")
    xs = [center - run // 2 + enclose + size // 2 + i * (size + space) for i in range(count)]
    y = (ntap_bottom + ntap_top) // 2
    contact_row(drawing, "VDD", xs, y)
    drawing.rect("Metal1", xs[0] - size // 2, y - size // 2 - nm("metal1_endcap"),
                 xs[-1] + size // 2, t.height, "VDD")

    # ptap: its pSD keeps half of pSD.b inside each side, so two taps abut
    psd_inset = max(t.up(nm("psd_space") / 2), nm("psd_space_nactiv_pwell") - t.activ_margin)
    activ_inset = psd_inset + nm("psd_enclose_pactiv_pwell")
    if width - 2 * activ_inset < size + 2 * enclose:
        raise InputError(f"{name}: no ptap contact fits in {width} nm")
    ptap_bottom = nm("tgo_extension")
    ptap_top = ptap_bottom + run
    if t.nwell_y - ptap_top < nm("nwell_space_ptap"):
        raise InputError(f"{name}: the ptap lies closer than NW.f1 to the NWell")
    drawing.rect("Activ", activ_inset, ptap_bottom, width - activ_inset, ptap_top, "VSS")
    psd_pad = nm("psd_enclose_pactiv_pwell")
    drawing.rect("pSD", psd_inset, ptap_bottom - psd_pad, width - psd_inset, ptap_top + psd_pad)
    ys = [ptap_bottom + enclose + size // 2 + i * (size + space) for i in range(count)]
    for y in ys:
        contact_row(drawing, "VSS", [center], y)
    drawing.rect("Metal1", center - size // 2, -t.rail // 2, center + size // 2,
                 ys[-1] + size // 2 + nm("metal1_endcap"), "VSS")
    return drawing


def fill(template: Template, sites: int, name: str) -> Drawing:
    width = sites * template.site
    template.check_width(name, width)
    drawing = Drawing(name, width, template)
    frame(drawing)
    return drawing


@dataclass
class Node:
    """One diffusion piece of a row: its net, its slot and the side it takes there."""

    row: str
    slot: int
    side: str
    net: str
    contact: bool = False


def _row_slots(placement, row):
    columns = placement.columns
    breaks = placement.n_breaks if row == "n" else placement.p_breaks
    slots = []
    for i in range(len(columns) + 1):
        left = getattr(columns[i - 1], row) if i > 0 else None
        right = getattr(columns[i], row) if i < len(columns) else None
        if left and right and i not in breaks:
            if left.right != right.left:
                raise InputError(f"row {row}: nets {left.right} and {right.left} meet at slot {i} without a break")
            slots.append(("shared", left.right, None))
        elif left or right:
            slots.append(("split", left.right if left else None, right.left if right else None))
        else:
            slots.append(("empty", None, None))
    return slots


def _nodes(placement, slots, ports, gate_nets):
    nodes = []
    for row in ("n", "p"):
        for i, (kind, first, second) in enumerate(slots[row]):
            if kind == "shared":
                nodes.append(Node(row, i, "both", first))
            elif kind == "split":
                if first:
                    nodes.append(Node(row, i, "left", first))
                if second:
                    nodes.append(Node(row, i, "right", second))
    count = {}
    for node in nodes:
        count[node.net] = count.get(node.net, 0) + 1
    for node in nodes:
        node.contact = (node.net in SUPPLIES or node.net in ports or node.net in gate_nets
                        or count[node.net] > 1)
    return nodes


def logic(template: Template, name: str, schematic, placement, pinned=None, stubs=(), sites=0) -> Drawing:
    """A row of poly columns; every port but a supply gets a pin, or only those in pinned (the part
    of a larger cell leaves the nets that the cell joins across its parts without one). Each stub
    (net, side, track) is a Via1 landing of the net at the outer site of that side, which the
    router joins to the net, so that the cell above reaches it across the next tap. With sites, the
    row is centred in at least that many sites, which leaves the router room at both sides."""
    t = template
    nm = t.nm
    devices = {device.name: device for device in schematic.devices}
    size, gate_space = nm("cont_size"), nm("cont_gate_space")
    enclose, extension = nm("activ_enclose_cont"), nm("sd_extension")
    endcap = nm("poly_endcap")
    contacted_end = gate_space + size + enclose
    floor = round(t.rules.hardening["width_floor_um"].value * 1000)

    def size_of(step, row):
        device = devices[step.device]
        width, length = round(device.width * 1000), round(device.length * 1000)
        least = nm("nmos_length") if row == "n" else nm("pmos_length")
        most = t.nmos_top - t.nmos_bottom if row == "n" else t.pmos_top - t.pmos_bottom
        if length < least:
            raise InputError(f"{name}: {step.device} is {length} nm long, under the kit's {least} nm")
        if width < floor:
            raise InputError(f"{name}: {step.device} is {width} nm wide, under the width floor")
        if width > most:
            raise InputError(f"{name}: {step.device} is {width} nm wide; the template holds {most} nm")
        if width % t.grid or length % (2 * t.grid):
            raise InputError(f"{name}: {step.device} has a size off the drawing grid")
        return width, length

    ports = set(schematic.ports) - set(SUPPLIES)
    columns = placement.columns
    gate_nets = {devices[getattr(c, row).device].gate for c in columns for row in "np" if getattr(c, row)}
    slots = {row: _row_slots(placement, row) for row in "np"}
    nodes = _nodes(placement, slots, ports, gate_nets)
    contact_at = {(node.row, node.slot, node.side): node.contact for node in nodes}

    def end_room(row, slot, side):
        return contacted_end if contact_at[(row, slot, side)] else extension

    # gaps between gate edges, the wider of the two rows
    gaps = []
    for i in range(len(columns) + 1):
        need = [nm("hv_gate_space")] if 0 < i < len(columns) else [0]
        for row in "np":
            kind, first, second = slots[row][i]
            if kind == "shared":
                need.append(2 * gate_space + size if contact_at[(row, i, "both")] else nm("hv_gate_space"))
                # the wider of two unequal devices keeps Act.c past its gate where the other one ends
                widths = {size_of(getattr(columns[k], row), row)[0] for k in (i - 1, i)}
                if len(widths) > 1:
                    need.append(extension + nm("poly_activ_space"))
            elif kind == "split":
                room = 0
                if first:
                    room += end_room(row, i, "left")
                if second:
                    room += end_room(row, i, "right")
                if first and second:
                    room += nm("activ_space")
                elif 0 < i < len(columns):
                    room += nm("poly_activ_space")
                if i in (0, len(columns)):
                    room += t.activ_margin
                need.append(room)
        gaps.append(max(need))

    lengths = []
    for column in columns:
        lengths.append(max(size_of(getattr(column, row), row)[1] for row in "np" if getattr(column, row)))
    content = sum(gaps) + sum(lengths)
    width = max(-(-content // t.site), sites) * t.site
    t.check_width(name, width)
    offset = (width - content) // 2
    offset -= offset % t.grid

    lefts = []
    x = offset + gaps[0]
    for i, length in enumerate(lengths):
        lefts.append(x)
        x += length + gaps[i + 1]
    centers = [left + length // 2 for left, length in zip(lefts, lengths)]

    drawing = Drawing(name, width, t)
    frame(drawing)

    # diffusions sit against the rails, so the tracks between a narrow device and the well gap
    # stay open for routing
    def row_span(row, width_nm):
        if row == "n":
            return t.nmos_bottom, t.nmos_bottom + width_nm
        return t.pmos_top - width_nm, t.pmos_top

    # diffusion and gates
    for i, column in enumerate(columns):
        for row in "np":
            step = getattr(column, row)
            if not step:
                continue
            width_nm, length = size_of(step, row)
            y0, y1 = row_span(row, width_nm)
            half = length // 2
            left_kind = slots[row][i][0]
            right_kind = slots[row][i + 1][0]
            if left_kind == "shared":
                x0 = (lefts[i - 1] + lengths[i - 1] + lefts[i]) // 2
                if width_nm > size_of(getattr(columns[i - 1], row), row)[0]:
                    x0 = min(x0, centers[i] - half - extension)
            else:
                x0 = lefts[i] - end_room(row, i, "right")
            if right_kind == "shared":
                x1 = (lefts[i] + lengths[i] + lefts[i + 1]) // 2
                if width_nm > size_of(getattr(columns[i + 1], row), row)[0]:
                    x1 = max(x1, centers[i] + half + extension)
            else:
                x1 = lefts[i] + lengths[i] + end_room(row, i + 1, "left")
            drawing.rect("Activ", x0, y0, x1, y1)
            drawing.rect("GatPoly", centers[i] - half, y0 - endcap, centers[i] + half, y1 + endcap,
                         devices[step.device].gate)

    # contacts from the far end of each diffusion
    contact_columns = []
    for node in nodes:
        if not node.contact:
            continue
        i = node.slot
        if node.side == "both":
            x = (lefts[i - 1] + lengths[i - 1] + lefts[i]) // 2
            spans = [row_span(node.row, size_of(getattr(columns[k], node.row), node.row)[0]) for k in (i - 1, i)]
            y0, y1 = max(span[0] for span in spans), min(span[1] for span in spans)
        elif node.side == "left":
            x = lefts[i - 1] + lengths[i - 1] + gate_space + size // 2
            y0, y1 = row_span(node.row, size_of(getattr(columns[i - 1], node.row), node.row)[0])
        else:
            x = lefts[i] - gate_space - size // 2
            y0, y1 = row_span(node.row, size_of(getattr(columns[i], node.row), node.row)[0])
        ys = contact_stack(t, y0, y1, node.row, node.net in SUPPLIES)
        for y in ys:
            contact_row(drawing, node.net, [x], y)
        contact_columns.append((node, x, ys))

    # a cell whose nets the straps cannot all join is routed, and then every net keeps its straps
    # short, so the well gap stays open for the router
    xs_of = {}
    for node, x, _ in contact_columns:
        if node.net not in SUPPLIES:
            xs_of.setdefault(node.net, set()).add(x)
    joined = all(len(xs) == 1 and net not in gate_nets for net, xs in xs_of.items())
    _straps(drawing, name, contact_columns, joined)

    # gate contacts in the gap, split where the nmos and pmos halves differ
    spans = [{row: row_span(row, size_of(getattr(column, row), row)[0]) for row in "np" if getattr(column, row)}
             for column in columns]
    gate_pads = _gate_pads(drawing, name, columns, devices, centers, size_of, spans)
    pad_nets = {gate for gate, _, _ in gate_pads}

    # landings at the sides for the nets that the cell above joins across parts
    stub_at = []
    half_x = nm("via1_size") // 2 + nm("metal1_enclose_via1")
    half_y = nm("via1_size") // 2 + nm("metal1_endcap_via1")
    for net, side, track in stubs:
        xs = t.track_xs(width)
        x, y = (xs[0] if side == "left" else xs[-1]), track * t.track_y
        box = (x - half_x, y - half_y, x + half_x, y + half_y)
        if side not in ("left", "right") or y not in t.track_ys() or not _clear(drawing, box, net):
            raise InputError(f"{name}: no room for a landing of {net} on track {track} at the {side} side")
        drawing.rect("Metal1", *box, net)
        stub_at.append((x, y))

    # input pads reach both gate tracks where nothing else is near and nothing is routed
    routed = [net for net in sorted(set(pad_nets) | {node.net for node, _, _ in contact_columns}
                                    | {net for net, _, _ in stubs})
              if net not in SUPPLIES
              and len(route.groups([r for r in drawing.rects if r[0] == "Metal1" and r[5] == net])) > 1]
    pad = _pad_size(t)
    low, high = (track * t.track_y for track in t.gate_tracks)
    for gate, x, y in gate_pads:
        if gate not in ports or routed:
            continue
        shape = next(r for r in drawing.rects if r[0] == "Metal1" and r[5] == gate and r[1] < x < r[3]
                     and r[2] < y < r[4])
        grown = (shape[1], min(shape[2], low - pad // 2), shape[3], max(shape[4], high + pad // 2))
        if _clear(drawing, grown, gate):
            drawing.rects.remove(shape)
            drawing.rect("Metal1", *grown, gate)

    drawing.pins = {port: _pin(drawing, port, name) for port in sorted(ports)
                    if pinned is None or port in pinned}
    access = [drawing.pins[port] for port in sorted(drawing.pins)] + stub_at

    # nets that must cross each boundary between columns, against the tracks clear there
    reach = {}
    for net, x in [(node.net, x) for node, x, _ in contact_columns] + [(gate, x) for gate, x, _ in gate_pads]:
        if net not in SUPPLIES:
            low_x, high_x = reach.get(net, (x, x))
            reach[net] = (min(low_x, x), max(high_x, x))
    for i in range(1, len(columns)):
        x = (lefts[i - 1] + lengths[i - 1] + lefts[i]) // 2
        crossing = sorted(net for net, (low_x, high_x) in reach.items() if low_x < x < high_x)
        half = nm("metal1_width") // 2
        clear = [y for y in t.track_ys() if _clear(drawing, (x - half, y - half, x + half, y + half), None)]
        drawing.crossings.append((i, crossing, len(clear)))

    drawing.access = access
    drawing.unrouted = routed
    return drawing


def route_nets(drawing: Drawing, across: bool = False) -> None:
    """Join the nets that the straps left in pieces, with the in-cell router; across lets Metal2 run
    along the Metal1 tracks, as over a composed cell, for the parts of one."""
    if not drawing.unrouted:
        return
    fixed = [rect for rect in drawing.rects if rect[0] in ("Metal1", "Metal2", "Via1")]
    start = time.perf_counter()
    result = route.route(drawing.name, drawing.template, drawing.width, fixed, drawing.access, across)
    drawing.route_seconds = time.perf_counter() - start
    for shape in result.shapes:
        drawing.rect(*shape)
    drawing.routes = result.stats
    drawing.unrouted = []


def compose(template: Template, name: str, schematic, parts: dict, tap: Drawing, labels=()) -> Drawing:
    """A cell of instances of other cells, left to right in the order of the schematic with a tap
    between each two, and the wires that join them routed over their shapes. Each net in labels
    gets a Metal1 text label at a point of its own Metal1."""
    if schematic.devices or len(schematic.instances) < 2:
        raise InputError(f"{name}: a composed cell holds two or more instances and no transistors")
    order = []
    for number, instance in enumerate(schematic.instances):
        if instance.cell not in parts:
            raise InputError(f"{name}: instance X{instance.name} is a {instance.cell}, which is not drawn "
                             "before it in the library")
        part, ports = parts[instance.cell]
        if len(ports) != len(instance.nets):
            raise InputError(f"{name}: instance X{instance.name} has {len(instance.nets)} nets for the "
                             f"{len(ports)} ports of {instance.cell}")
        if number:
            order.append((tap, {net: net for net in SUPPLIES}, None))
        order.append((part, dict(zip(ports, instance.nets)), f"X{instance.name}"))

    t = template
    width = sum(part.width for part, _, _ in order)
    drawing = Drawing(name, width, t)
    drawing.rect("prBoundary", 0, 0, width, t.height)
    half = t.rail // 2
    drawing.pin("Metal1", "VSS", 0, -half, width, half)
    drawing.pin("Metal1", "VDD", 0, t.height - half, width, t.height + half)

    # the parts' metal as fixed shapes, on the nets of this cell
    fixed, x = [], 0
    for part, nets, prefix in order:
        for supply in SUPPLIES:
            if nets.get(supply, supply) != supply:
                raise InputError(f"{name}: {prefix} has its {supply} on {nets[supply]}")
        drawing.instances.append((part.name, x))
        for layer, x0, y0, x1, y1, net in part.rects:
            if layer in ("Metal1", "Via1", "Metal2"):
                fixed.append((layer, x0 + x, y0, x1 + x, y1, nets.get(net, f"{prefix}.{net}")))
        for port, (px, py) in part.pins.items():
            net = nets[port]
            if net in schematic.ports and net not in SUPPLIES and net not in drawing.pins:
                drawing.pins[net] = (px + x, py)
                for layer, x0, y0, x1, y1, owner in part.rects:
                    if layer == "Metal1.pin" and owner == port:
                        drawing.rect("Metal1.pin", x0 + x, y0, x1 + x, y1, net)
                drawing.labels.append(("Metal1.text", net, px + x, py))
        x += part.width
    missing = sorted(set(schematic.ports) - set(SUPPLIES) - set(drawing.pins))
    if missing:
        raise InputError(f"{name}: port {missing[0]} reaches no pin of an instance")

    # inner nets named for the hardening deck, on the largest Metal1 piece of the net
    for label in labels:
        names = {label.upper()} | {f"{prefix}.{label.upper()}" for _, _, prefix in order}
        shapes = [shape for shape in fixed if shape[0] == "Metal1" and shape[5] in names]
        if not shapes or label.upper() in {port.upper() for port in schematic.ports}:
            raise InputError(f"{name}: label {label} names no inner net with Metal1")
        _, x0, y0, x1, y1, _ = max(shapes, key=lambda s: ((s[3] - s[1]) * (s[4] - s[2]), -s[1], -s[2]))
        drawing.labels.append(("Metal1.text", label, (x0 + x1) // 2, (y0 + y1) // 2))

    # a port on one part keeps its crossing free for the block's via; one joined across parts
    # is reached on the Metal2 that joins it
    reached = Counter(nets[port] for _, nets, _ in order for port in nets if port not in SUPPLIES)
    reserved = sorted(crossing for port, crossing in drawing.pins.items() if reached[port] == 1)
    start = time.perf_counter()
    result = route.route(name, t, width, fixed, reserved, across=True)
    drawing.route_seconds = time.perf_counter() - start
    for shape in result.shapes:
        drawing.rect(*shape)
    drawing.routes = result.stats
    return drawing


def _pad_size(template: Template) -> int:
    """A square Metal1 pad that holds a contact and keeps M1.d."""
    poly_pad = template.nm("cont_size") + 2 * template.nm("poly_enclose_cont")
    return max(poly_pad, template.up(math.sqrt(template.rules.um("metal1_area")) * 1000))


def _gate_pads(drawing: Drawing, name: str, columns, devices, centers, size_of, spans) -> list:
    t = drawing.template
    nm = t.nm
    size = nm("cont_size")
    poly_pad = size + 2 * nm("poly_enclose_cont")
    pad = _pad_size(t)
    pads = []
    for i, column in enumerate(columns):
        steps = {row: getattr(column, row) for row in "np" if getattr(column, row)}
        gates = {row: devices[step.device].gate for row, step in steps.items()}
        x = centers[i]
        if len(set(gates.values())) == 1:
            gate = next(iter(gates.values()))
            clear = [track * t.track_y for track in t.gate_tracks
                     if _clear(drawing, (x - pad // 2, track * t.track_y - pad // 2,
                                         x + pad // 2, track * t.track_y + pad // 2), gate)]
            if not clear:
                raise InputError(f"{name}: no gate track is clear for the contact of column {i}")
            y = clear[0]
            half = max(min(size_of(step, row)[1] for row, step in steps.items()), poly_pad) // 2
            bottom = y - poly_pad // 2 if "n" not in steps else spans[i]["n"][1]
            top = y + poly_pad // 2 if "p" not in steps else spans[i]["p"][0]
            drawing.rect("GatPoly", x - half, bottom, x + half, top, gate)
            drawing.rect("GatPoly", x - poly_pad // 2, y - poly_pad // 2, x + poly_pad // 2, y + poly_pad // 2, gate)
            contact_row(drawing, gate, [x], y)
            drawing.rect("Metal1", x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2, gate)
            pads.append((gate, x, y))
            continue

        # split gate: the nmos half on the lowest gate track, the pmos half Cnt.e below the pmos
        # diffusion with a pad along the row that reaches the track above the gate tracks
        low = t.gate_tracks[0] * t.track_y
        high = t.pmos_bottom - nm("poly_cont_activ_space") - size // 2
        high -= high % t.grid
        if (high - poly_pad // 2) - (low + poly_pad // 2) < nm("poly_space"):
            raise InputError(f"{name}: the split gate of column {i} leaves a poly cut under Gat.b")
        half_n = max(size_of(steps["n"], "n")[1], poly_pad) // 2
        half_p = max(size_of(steps["p"], "p")[1], poly_pad) // 2
        drawing.rect("GatPoly", x - half_n, spans[i]["n"][1], x + half_n, low + poly_pad // 2, gates["n"])
        drawing.rect("GatPoly", x - poly_pad // 2, low - poly_pad // 2, x + poly_pad // 2, low + poly_pad // 2,
                     gates["n"])
        drawing.rect("GatPoly", x - half_p, high - poly_pad // 2, x + half_p, spans[i]["p"][0], gates["p"])
        drawing.rect("GatPoly", x - poly_pad // 2, high - poly_pad // 2, x + poly_pad // 2, high + poly_pad // 2,
                     gates["p"])
        contact_row(drawing, gates["n"], [x], low)
        contact_row(drawing, gates["p"], [x], high)
        drawing.rect("Metal1", x - pad // 2, low - pad // 2, x + pad // 2, low + pad // 2, gates["n"])
        along = t.up(t.rules.um("metal1_area") * 1e6 / size / 2) * 2
        top_track = t.gap_tracks[1] * t.track_y
        if high + size // 2 < top_track:
            raise InputError(f"{name}: the pmos gate contact of column {i} does not reach track "
                             f"{t.gap_tracks[1]}")
        drawing.rect("Metal1", x - along // 2, high - size // 2, x + along // 2, high + size // 2, gates["p"])
        pads += [(gates["n"], x, low), (gates["p"], x, high)]
    return pads


def _straps(drawing: Drawing, name: str, contact_columns, joined: bool) -> None:
    """Straps over contacts: supplies to their rail, and every other net as one strap across both
    rows where the straps join every net (joined), else as a strap per contact column for the router."""
    t = drawing.template
    nm = t.nm
    size, endcap = nm("cont_size"), nm("metal1_endcap")
    top_limit, bottom_limit = strap_limits(t)
    by_net = {}
    for node, x, ys in contact_columns:
        by_net.setdefault(node.net, []).append((node, x, ys))
    for net, places in by_net.items():
        if net in SUPPLIES:
            for node, x, ys in places:
                if node.row != ("n" if net == "VSS" else "p"):
                    raise InputError(f"{name}: {net} reaches the wrong diffusion row")
                if net == "VSS":
                    drawing.rect("Metal1", x - size // 2, 0, x + size // 2, ys[-1] + size // 2 + endcap, net)
                else:
                    drawing.rect("Metal1", x - size // 2, ys[0] - size // 2 - endcap, x + size // 2, t.height, net)
            continue
        if joined:
            x = places[0][1]
            bottom = min(ys[0] for _, _, ys in places) - size // 2 - endcap
            top = max(ys[-1] for _, _, ys in places) + size // 2 + endcap
            drawing.rect("Metal1", x - size // 2, bottom, x + size // 2, top, net)
            continue
        for node, x, ys in places:
            bottom, top = ys[0] - size // 2 - endcap, ys[-1] + size // 2 + endcap
            # reach the nearest track towards the gap, so the strap holds a router node
            if node.row == "n":
                track = min(y for y in t.track_ys() if y >= top - nm("metal1_width") // 2)
                top = max(top, min(track + nm("metal1_width") // 2, top_limit))
            else:
                track = max(y for y in t.track_ys() if y <= bottom + nm("metal1_width") // 2)
                bottom = min(bottom, max(track - nm("metal1_width") // 2, bottom_limit))
            drawing.rect("Metal1", x - size // 2, bottom, x + size // 2, top, net)


def _clear(drawing: Drawing, box, net) -> bool:
    """True when a Metal1 box keeps the spacing of M1.b, or M1.e beside wide metal, to other nets."""
    nm = drawing.template.nm
    x0, y0, x1, y1 = box
    for layer, a0, b0, a1, b1, other in drawing.rects:
        if layer != "Metal1" or other == net:
            continue
        wide = max(min(a1 - a0, b1 - b0), min(x1 - x0, y1 - y0)) >= nm("metal1_wide_width")
        run = max(min(b1, y1) - max(b0, y0), min(a1, x1) - max(a0, x0))
        space = nm("metal1_wide_space") if wide and run > nm("metal1_wide_run") else nm("metal1_space")
        if a0 < x1 + space and x0 < a1 + space and b0 < y1 + space and y0 < b1 + space:
            return False
    return True


def _pin(drawing: Drawing, net: str, name: str) -> tuple:
    """Give one Metal1 shape of the net a Via1 landing on a track crossing, mark them as the pin, and
    return that crossing. A landing off the shape is joined to it by a rectangle in line with it."""
    t = drawing.template
    nm = t.nm
    half_x = nm("via1_size") // 2 + nm("metal1_enclose_via1")
    half_y = nm("via1_size") // 2 + nm("metal1_endcap_via1")
    shapes = [r for r in drawing.rects if r[0] == "Metal1" and r[5] == net]
    if not shapes:
        raise InputError(f"{name}: port {net} has no metal")
    best = None
    for index, (_, x0, y0, x1, y1, _) in enumerate(shapes):
        for ty in t.track_ys():
            for tx in t.track_xs(drawing.width):
                landing = (tx - half_x, ty - half_y, tx + half_x, ty + half_y)
                if x0 <= landing[0] and landing[2] <= x1 and y0 <= landing[1] and landing[3] <= y1:
                    addition = None
                elif max(x0, landing[0]) < min(x1, landing[2]):
                    near = min(max(ty, y0), y1)
                    addition = (landing[0], min(landing[1], near), landing[2], max(landing[3], near))
                elif max(y0, landing[1]) < min(y1, landing[3]):
                    near = min(max(tx, x0), x1)
                    addition = (min(landing[0], near), landing[1], max(landing[2], near), landing[3])
                else:
                    continue
                if addition and not _clear(drawing, addition, net):
                    continue
                area = 0 if addition is None else (addition[2] - addition[0]) * (addition[3] - addition[1])
                key = (area, index, abs(ty - (y0 + y1) // 2), abs(tx - (x0 + x1) // 2), ty, tx)
                if best is None or key < best[0]:
                    best = (key, shapes[index], addition, tx, ty)
    if best is None:
        raise InputError(f"{name}: port {net} has no Metal1 shape that can hold a Via1 landing on a track crossing")
    _, shape, addition, tx, ty = best
    drawing.rect("Metal1.pin", *shape[1:5], net)
    if addition:
        drawing.rect("Metal1", *addition, net)
        drawing.rect("Metal1.pin", *addition, net)
    drawing.labels.append(("Metal1.text", net, tx, ty))
    return tx, ty
