"""Rows of MOS units on shared tracks, the core of the pair and mirror tiles."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Literal, Mapping, Sequence

from eritile.pdk import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2, VIA3, Layer, finger_fault
from eritile.tile import Device, Edge, Port, Rect, Tile, TileError, rect, round_up
from eritile.units import um

Kind = Literal["nmos", "pmos"]
MODELS: Mapping[str, str] = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# PCell geometry
CONTACT_DIFFUSION = 0.30
GATE_CLEARANCE = 0.04
STRIP_INSET = 0.07
STRIP_WIDTH = 0.16

# gate strap beneath the diffusion
STRAP = (-0.58, -0.18)
GATE_CONT = (-0.46, -0.30)
GATE_METAL = (-0.48, -0.28)

# tracks, columns and margins
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.5
GATE_TRACK = -0.95
SOURCE_TRACK = 0.85
ROW_MARGIN = 0.35
UNIT_GAP = 0.5
EDGE_MARGIN = 0.5
COLUMN_WIDTH = 0.3
COLUMN_PITCH = 1.0
EXIT_WIDTH = 0.2
TRACK_END = 0.1
SIDE_COLUMN = 0.35
MIN_COLUMN = 0.6
VIA_SIDE = 0.19
PAD = (0.21, 0.29)

# well and its tie (pmos)
WELL_TIE_HEIGHT = 1.0
WELL_TIE_SPACE = 0.6
PSD_ENCLOSURE = (0.18, 0.30)

MIN_LENGTH = 0.3
GRID = 0.005


@dataclass(frozen=True)
class Unit:
    """One PCell of a row; a dummy has every terminal on its tie net."""

    name: str
    drain: str
    gate: str
    source: str
    fingers: int


@dataclass(frozen=True)
class Core:
    name: str
    kind: Kind
    finger_width: float
    length: float
    rows: tuple[tuple[Unit, ...], ...]
    bulk: str
    exits: tuple[tuple[str, Edge], ...]
    columns: tuple[str, ...]
    side_columns: tuple[str, ...] = ()
    gate_orders: tuple[tuple[str, ...], ...] = ()
    strip_orders: tuple[tuple[str, ...], ...] = ()


def _snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def check_finger(finger_width: float, length: float, what: str) -> None:
    for value, name in ((finger_width, "finger width"), (length, "length")):
        if not math.isfinite(value):
            raise TileError(f"{what}: the {name} must be finite")
    fault = finger_fault(finger_width * 1000)
    if fault is not None:
        raise TileError(f"{what}: a finger width of {finger_width:g} um {fault}")
    if abs(length * 100 - round(length * 100)) > 1e-6:
        raise TileError(f"{what}: the length {length} um is off the 10 nm steps")
    if length < MIN_LENGTH:
        raise TileError(f"{what}: the length {length} um is under {MIN_LENGTH} um, too short for a contact on each gate")


def strip_pitch(length: float) -> float:
    return round(length + 2 * GATE_CLEARANCE + CONTACT_DIFFUSION, 3)


def unit_width(fingers: int, length: float) -> float:
    return round(fingers * strip_pitch(length) + CONTACT_DIFFUSION, 3)


def micrometres(value: float) -> str:
    return f"{round(value, 3):g}u"


class _Drawing:
    def __init__(self) -> None:
        self.shapes: list[Rect] = []

    def rect(self, layer: Layer, x0: float, y0: float, x1: float, y1: float) -> None:
        self.shapes.append(rect(layer, _snap(x0), _snap(y0), _snap(x1), _snap(y1)))

    def centred(self, layer: Layer, x: float, y: float, width: float, height: float) -> None:
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def _row_nets(row: Sequence[Unit], gate_order: Sequence[str], strip_order: Sequence[str]) -> tuple[list[str], list[str]]:
    """Gate and strip tracks of a row, nearest the diffusion first, in the given orders where they name them."""
    gates: dict[str, None] = {}
    strips: dict[str, None] = {}
    for unit in row:
        gates.setdefault(unit.gate, None)
        strips.setdefault(unit.source, None)
        strips.setdefault(unit.drain, None)

    def ordered(nets: Sequence[str], order: Sequence[str]) -> list[str]:
        rank = {net: index for index, net in enumerate(order)}
        return sorted(nets, key=lambda net: (rank.get(net, len(order)), list(nets).index(net)))

    return ordered(list(gates), gate_order), ordered(list(strips), strip_order)


def build_core(core: Core) -> Tile:
    """The core tile, without its guard ring."""
    check_finger(core.finger_width, core.length, core.name)
    if not 1 <= len(core.rows) <= 2:
        raise TileError(f"{core.name}: a core holds one or two rows, not {len(core.rows)}")
    for row in core.rows:
        if not row:
            raise TileError(f"{core.name}: a row holds no unit")
        for unit in row:
            if unit.fingers < 1:
                raise TileError(f"{core.name}: unit {unit.name} has {unit.fingers} fingers")

    finger, length = core.finger_width, core.length
    pitch = strip_pitch(length)
    drawing = _Drawing()
    devices: list[Device] = []

    # row extents in the row's own frame, diffusion from 0 to the finger width
    for orders in (core.gate_orders, core.strip_orders):
        if orders and len(orders) != len(core.rows):
            raise TileError(f"{core.name}: {len(orders)} track orders for {len(core.rows)} rows")
    track_nets = [
        _row_nets(row, core.gate_orders[index] if core.gate_orders else (), core.strip_orders[index] if core.strip_orders else ())
        for index, row in enumerate(core.rows)
    ]
    lows = [GATE_TRACK - (len(gates) - 1) * TRACK_PITCH - TRACK_WIDTH / 2 - ROW_MARGIN for gates, _ in track_nets]
    highs = [finger + SOURCE_TRACK + (len(strips) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + ROW_MARGIN for _, strips in track_nets]

    tie_room = WELL_TIE_SPACE + WELL_TIE_HEIGHT + WELL_TIE_SPACE if core.kind == "pmos" else 0.0
    origins = [_snap(tie_room - lows[0])]
    if len(core.rows) == 2:
        origins.append(_snap(origins[0] + highs[0] + highs[1]))
    top = origins[-1] - lows[-1] if len(core.rows) == 2 else origins[0] + highs[0]

    widths = [sum(unit_width(unit.fingers, length) for unit in row) + UNIT_GAP * (len(row) - 1) for row in core.rows]
    columns_room = 2 * (SIDE_COLUMN + len(core.side_columns) * COLUMN_PITCH + (len(core.columns) - 1) / 2 * COLUMN_PITCH)
    width = round_up(max(max(widths) + 2 * EDGE_MARGIN, columns_room), 0.1)
    height = round_up(top, 0.1)

    def frame(row: int, y: float) -> float:
        return origins[row] + y if row == 0 else origins[row] - y

    def span(row: int, y0: float, y1: float) -> tuple[float, float]:
        a, b = frame(row, y0), frame(row, y1)
        return min(a, b), max(a, b)

    tracks: dict[str, list[float]] = {}
    for index, row in enumerate(core.rows):
        gates, strips = track_nets[index]
        gate_y = {net: frame(index, GATE_TRACK - k * TRACK_PITCH) for k, net in enumerate(gates)}
        strip_y = {net: frame(index, finger + SOURCE_TRACK + k * TRACK_PITCH) for k, net in enumerate(strips)}
        for net, y in list(gate_y.items()) + list(strip_y.items()):
            tracks.setdefault(net, []).append(y)
            drawing.rect(METAL2, TRACK_END, y - TRACK_WIDTH / 2, width - TRACK_END, y + TRACK_WIDTH / 2)

        x = (width - widths[index]) / 2
        for unit in row:
            x = _snap(x)
            fingers = unit.fingers
            total = round(finger * fingers, 3)
            devices.append(Device(
                name=unit.name,
                model=MODELS[core.kind],
                nodes=(unit.drain, unit.gate, unit.source, core.bulk),
                parameters=(("w", micrometres(total)), ("l", micrometres(length)), ("ng", str(fingers))),
                pcell=core.kind,
                pcell_parameters=(("w", micrometres(total)), ("l", micrometres(length)), ("ng", str(fingers))),
                x=um(x),
                y=um(origins[index]),
                mirror=index == 1,
            ))

            # gate strap, contacts and stub to the gate track
            first_gate = x + CONTACT_DIFFUSION + GATE_CLEARANCE
            last_gate = first_gate + (fingers - 1) * pitch + length
            y0, y1 = span(index, *STRAP)
            drawing.rect(GATPOLY, first_gate, y0, last_gate, y1)
            centres = [first_gate + k * pitch + length / 2 for k in range(fingers)]
            y0, y1 = span(index, *GATE_CONT)
            for centre in centres:
                drawing.rect(CONT, centre - 0.08, y0, centre + 0.08, y1)
            y0, y1 = span(index, *GATE_METAL)
            drawing.rect(METAL1, centres[0] - 0.13, y0, centres[-1] + 0.13, y1)
            stub = _snap(x + unit_width(fingers, length) / 2)
            target = gate_y[unit.gate]
            y0, y1 = span(index, GATE_METAL[1], GATE_TRACK)
            low, high = min(y0, target - PAD[1] / 2), max(y1, target + PAD[1] / 2)
            drawing.rect(METAL1, stub - PAD[0] / 2, low, stub + PAD[0] / 2, high)
            drawing.centred(VIA1, stub, target, VIA_SIDE, VIA_SIDE)

            # source and drain strips up to their tracks
            for strip in range(fingers + 1):
                net = unit.source if strip % 2 == 0 else unit.drain
                left = x + STRIP_INSET + strip * pitch
                centre = left + STRIP_WIDTH / 2
                target = strip_y[net]
                base = frame(index, finger - 0.1)
                drawing.rect(METAL1, left, min(base, target), left + STRIP_WIDTH, max(base, target))
                drawing.centred(METAL1, centre, target, PAD[0], PAD[1])
                drawing.centred(VIA1, centre, target, VIA_SIDE, VIA_SIDE)
            x += unit_width(fingers, length) + UNIT_GAP

        if core.kind == "pmos":
            first = (width - widths[index]) / 2
            y0, y1 = span(index, STRAP[0] - 0.12, finger + PSD_ENCLOSURE[1])
            drawing.rect(PSD, first - PSD_ENCLOSURE[0], y0, first + widths[index] + PSD_ENCLOSURE[0], y1)

    # well with its tie along the bottom
    if core.kind == "pmos":
        drawing.rect(NWELL, 0, 0, width, height)
        tie = (EDGE_MARGIN, WELL_TIE_SPACE, width - EDGE_MARGIN, WELL_TIE_SPACE + WELL_TIE_HEIGHT)
        drawing.rect(ACTIV, *tie)
        drawing.rect(METAL1, tie[0] + 0.08, tie[1] + 0.18, tie[2] - 0.08, tie[3] - 0.18)
        middle = (tie[1] + tie[3]) / 2
        count = int((tie[2] - tie[0] - 0.3) / 0.36) + 1
        start = (tie[0] + tie[2]) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            drawing.centred(CONT, start + index * 0.36, middle, 0.16, 0.16)
        tracks.setdefault(core.bulk, []).append(_snap(middle))

    # columns and exits
    exits = dict(core.exits)
    ports: list[Port] = []
    count = len(core.columns)
    places = {net: _snap(width / 2 + (index - (count - 1) / 2) * COLUMN_PITCH) for index, net in enumerate(core.columns)}
    for index, net in enumerate(core.side_columns):
        places[net] = _snap(width - SIDE_COLUMN - index * COLUMN_PITCH)
    if len(places) != count + len(core.side_columns):
        raise TileError(f"{core.name}: a net has two columns")
    for net, x in places.items():
        if net not in tracks:
            raise TileError(f"{core.name}: column {net} meets no track")
        ys = sorted(tracks[net])
        extent = max(0.4, MIN_COLUMN - (ys[-1] - ys[0])) / 2
        low, high = ys[0] - extent, ys[-1] + extent
        edge = exits.get(net)
        if edge is Edge.BOTTOM:
            low = 0.0
        elif edge is Edge.TOP:
            high = height
        drawing.rect(METAL3, x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)
        for y in ys:
            drawing.centred(VIA2, x, y, VIA_SIDE, VIA_SIDE)
        if edge in (Edge.BOTTOM, Edge.TOP):
            assert edge is not None
            ports.append(Port(f"{net}_{edge.value}", net, net, METAL3, edge, um(x), um(COLUMN_WIDTH)))
        elif edge is Edge.RIGHT:
            y = ys[0]
            drawing.centred(VIA3, x, y, VIA_SIDE, VIA_SIDE)
            drawing.rect(METAL4, x - COLUMN_WIDTH / 2, y - EXIT_WIDTH / 2, width, y + EXIT_WIDTH / 2)
            ports.append(Port(f"{net}_right", net, net, METAL4, Edge.RIGHT, um(y), um(EXIT_WIDTH)))
        elif edge is not None:
            raise TileError(f"{core.name}: net {net} can't leave by the {edge.value} edge")

    # the well tie meets its column through a pad on Metal2
    if core.kind == "pmos":
        if core.bulk not in places:
            raise TileError(f"{core.name}: the well net {core.bulk} needs a column")
        x = places[core.bulk]
        y = _snap(WELL_TIE_SPACE + WELL_TIE_HEIGHT / 2)
        inside = min(x, width - EDGE_MARGIN - 0.35)
        drawing.centred(VIA1, inside, y, VIA_SIDE, VIA_SIDE)
        drawing.rect(METAL2, inside - 0.25, y - 0.25, x + 0.25, y + 0.25)

    unplaced = sorted(set(exits) - set(places))
    if unplaced:
        raise TileError(f"{core.name}: {', '.join(unplaced)} leave the core but have no column")

    nets = {port.net for port in ports}
    extra: dict[str, None] = {}
    for device in devices:
        for node in device.nodes:
            if node not in nets:
                extra.setdefault(node, None)
    return Tile(
        name=f"{core.name}_core",
        width=um(width),
        height=um(height),
        ports=tuple(ports),
        shapes=tuple(drawing.shapes),
        devices=tuple(devices),
        extra_nets=tuple(extra),
    )


def arranged(first: int, second: int) -> list[bool]:
    """Positions of a row holding two groups of units, True for the first group.

    The smaller group sits in the middle and the larger is split on both
    sides. Both centroids are at the row's centre when the larger count is
    even, and within half a unit of it otherwise.
    """
    if first < 0 or second < 0 or first + second == 0:
        raise TileError(f"a row needs units, not {first} and {second}")
    inner, outer, inner_is_first = (first, second, True) if first <= second else (second, first, False)
    left = outer // 2
    return [not inner_is_first] * left + [inner_is_first] * inner + [not inner_is_first] * (outer - left)

