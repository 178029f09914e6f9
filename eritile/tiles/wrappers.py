"""Wrappers that sign off the wiring tiles, each with kit devices on every net.

signoff's lvs refuses a schematic without a device, so each wiring tile is
drawn here beside characterised device tiles that abut its ports, and its
table is the wrapper's extraction less theirs. Sense parts put an rppd
strip on each output line, so that a DC run of the extracted wrapper shows
which input reaches which output.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Mapping, Sequence

from eritile.pdk import METAL3, METAL4, VIA3
from eritile.tile import AssembledTile, Child, Device, Edge, Port, Rect, Tile, TileError, rect, round_up, square
from eritile.tiles.capacitor import cap_array, cap_unit
from eritile.tiles.resistor import rppd_strip
from eritile.tiles.wiring import (
    COLUMN,
    COMB_HEIGHT,
    DC_PORT_WIDTH,
    OTA_DC_PORTS,
    LINE_N,
    LINE_P,
    LINE_WIDTH,
    ROUTE_HEIGHT,
    ROW,
    Direction,
    Sign,
    comb,
    dc_route,
    extension,
    twist,
)
from eritile.units import um

PLACEMENT_STEP = 0.1
PART_GAP = 15.0
DC_STUB_LENGTH = 10.0
EDGE_MARGIN = 6.0
SENSE_GAP = 2.0
SENSE_JOG = 1.0
SENSE_STRIP = (1.0, 10.0, 1)
COMB_WIDTHS = (4, 8)


@dataclass(frozen=True)
class Piece:
    tile: Tile
    instance: str
    x: float
    y: float
    nets: Mapping[str, str]


@dataclass(frozen=True)
class Load:
    """A device tile of the wrapper, whose own table is taken off: its cell and its nets in the wrapper."""

    cell: str
    nets: Mapping[str, str]


@dataclass(frozen=True)
class Part:
    """One wiring tile inside a wrapper: its table's name, its nets in the wrapper, and its loads.

    A series part and its reference are pinned at the same place, each net
    once, so the difference of their resistances is the tile's own.
    """

    table: str
    nets: Mapping[str, str]
    loads: tuple[Load, ...]
    columns: int = 0
    balanced: tuple[str, str] | None = None
    series: bool = False


@dataclass(frozen=True)
class Sense:
    """A sense part: the tile it checks, the table that records it, and the gain from its inputs to its outputs."""

    tile: str
    table: str
    inputs: tuple[str, str]
    outputs: tuple[str, str]
    gain: int


@dataclass(frozen=True)
class Lines:
    """Two stacks of one tile, fed the same way at the foot: the table that records the difference, and each
    stack's nets in the wrapper by the tile's nets."""

    table: str
    short: Mapping[str, str]
    long: Mapping[str, str]
    tiles: int


@dataclass(frozen=True)
class Wrapper:
    tile: Tile
    parts: tuple[Part, ...]
    senses: tuple[Sense, ...] = field(default=())
    lines: Lines | None = None


def _grid(value: float) -> float:
    return round_up(value, PLACEMENT_STEP)


def compose(name: str, pieces: Sequence[Piece], shapes: Sequence[Rect] = (), height: float | None = None,
            width: float | None = None) -> AssembledTile:
    """Pieces at fixed places, joined by their drawn metal; ports on the boundary become the wrapper's."""
    right = width if width is not None else _grid(max(piece.x + float(piece.tile.width) for piece in pieces))
    top = height if height is not None else _grid(max(piece.y + float(piece.tile.height) for piece in pieces))
    ports: list[Port] = []
    devices: list[Device] = []
    children: list[Child] = []
    nets: dict[str, None] = {}
    for piece in pieces:
        missing = sorted(set(piece.tile.nets) - set(piece.nets))
        if missing:
            raise TileError(f"{name}: {piece.instance} leaves {', '.join(missing)} without a wrapper net")
        for net in piece.tile.nets:
            nets.setdefault(piece.nets[net], None)
        x0, y0 = piece.x, piece.y
        x1, y1 = x0 + float(piece.tile.width), y0 + float(piece.tile.height)
        outer = {Edge.LEFT: x0 == 0, Edge.RIGHT: math.isclose(x1, right), Edge.BOTTOM: y0 == 0,
                 Edge.TOP: math.isclose(y1, top)}
        for port in piece.tile.ports:
            if not outer[port.edge]:
                continue
            shift = y0 if port.edge.vertical else x0
            ports.append(Port(f"{port.name}_{piece.instance}", piece.nets[port.net], port.role, port.layer, port.edge,
                              um(round(port.offset + shift, 3)), port.width))
        devices += [device.moved(piece.instance, um(x0), um(y0), piece.nets) for device in piece.tile.all_devices()]
        children.append(Child(piece.tile, piece.instance, um(x0), um(y0)))
    carried = {port.net for port in ports}
    return AssembledTile(
        name=name,
        width=um(right),
        height=um(top),
        ports=tuple(ports),
        shapes=tuple(shapes),
        children=tuple(children),
        extra_nets=tuple(net for net in nets if net not in carried),
        flat_devices=tuple(devices),
    )


def _identity(tile: Tile, suffix: str = "") -> dict[str, str]:
    return {net: f"{net}_{suffix}" if suffix else net for net in tile.nets}


def _strip_column(strip: Tile) -> float:
    """Offset of a strip's A column along its bottom edge."""
    return next(float(port.offset) for port in strip.ports if port.net == "A")


def _sense(tile: Tile, table: str, x: float, top: float, suffix: str) -> tuple[list[Piece], list[Rect], Sense]:
    """The tile with an rppd strip above each of its top lines, the strips' far ends at the top edge."""
    bottom = {round(float(port.offset), 3): port.net for port in tile.ports if port.edge is Edge.BOTTOM}
    above = {round(float(port.offset), 3): port.net for port in tile.ports if port.edge is Edge.TOP}
    if not {LINE_P, LINE_N} <= set(bottom) or not {LINE_P, LINE_N} <= set(above):
        raise TileError(f"{tile.name}: a sense part needs the pair of column 0 at its bottom and top edges")
    names = {
        "IN_P": f"IN_P_{suffix}" if suffix else "IN_P",
        "IN_N": f"IN_N_{suffix}" if suffix else "IN_N",
        "OUT_P": f"OUT_P_{suffix}" if suffix else "OUT_P",
        "OUT_N": f"OUT_N_{suffix}" if suffix else "OUT_N",
    }
    nets = {bottom[LINE_P]: names["IN_P"], bottom[LINE_N]: names["IN_N"]}
    strip = rppd_strip(*SENSE_STRIP)
    column = _strip_column(strip)
    height = float(tile.height)
    y = round(top - float(strip.height), 3)
    left_x = round(x + LINE_P - column, 3)
    right_x = round(left_x + float(strip.width), 3)
    pieces = [
        Piece(tile, f"{tile.name}_{suffix or 'sense'}", x, 0.0, nets),
        Piece(strip, f"strip_p_{suffix or 'sense'}", left_x, y, {"A": nets[above[LINE_P]], "B": names["OUT_P"], "VSS": "VSS"}),
        Piece(strip, f"strip_n_{suffix or 'sense'}", right_x, y, {"A": nets[above[LINE_N]], "B": names["OUT_N"], "VSS": "VSS"}),
    ]
    half = LINE_WIDTH / 2
    narrow = 0.3
    jog = height + SENSE_JOG
    target = right_x + column
    shapes = [
        rect(METAL3, x + LINE_P - half, height, x + LINE_P + half, y),
        rect(METAL3, x + LINE_N - half, height, x + LINE_N + half, jog + half),
        rect(METAL4, x + LINE_N - half, jog - half, target + half, jog + half),
        rect(METAL3, target - narrow / 2, jog - half, target + narrow / 2, y),
        square(VIA3, x + LINE_N, jog, 0.19),
        square(VIA3, target, jog, 0.19),
    ]
    gain = 1 if above[LINE_P] == bottom[LINE_P] else -1
    return pieces, shapes, Sense(tile.name, table, (names["IN_P"], names["IN_N"]), (names["OUT_P"], names["OUT_N"]), gain)


def _sense_block(start: float, tiles: Sequence[tuple[Tile, str, str]]) -> tuple[list[Piece], list[Rect], list[Sense], float, float]:
    """Sense parts side by side from start, with one Metal4 VSS line through their strips' rings."""
    strip = rppd_strip(*SENSE_STRIP)
    top = _grid(max(float(tile.height) for tile, _, _ in tiles) + SENSE_GAP + float(strip.height))
    pieces: list[Piece] = []
    shapes: list[Rect] = []
    senses: list[Sense] = []
    x = start
    for tile, table, suffix in tiles:
        # the P strip stands left of the tile's P line, and must not reach back past x
        x = _grid(x + _strip_column(strip) - LINE_P)
        found, drawn, sense = _sense(tile, table, x, top, suffix)
        pieces += found
        shapes += drawn
        senses.append(sense)
        x = _grid(max(piece.x + float(piece.tile.width) for piece in found) + PART_GAP)
    ring = next(port for port in strip.ports if port.net == "VSS")
    first = pieces[1]
    right = _grid(max(piece.x + float(piece.tile.width) for piece in pieces))
    y = top - float(strip.height) + float(ring.offset)
    half = float(ring.width) / 2
    shapes.append(rect(METAL4, first.x + float(strip.width) - half, y - half, right, y + half))
    return pieces, shapes, senses, right, top


# combs

def _comb_part(direction: Direction, sign: Sign, columns: int, x: float) -> tuple[list[Piece], Part]:
    suffix = f"{sign.upper()}_W{columns}"
    tile = comb(direction, sign, columns)
    array = cap_array(columns, columns)
    nets = _identity(tile, suffix)
    if direction == "out":
        placed = [Piece(tile, f"comb_{suffix}", x, 0.0, nets), Piece(array, f"array_{suffix}", x, COMB_HEIGHT, nets)]
    else:
        placed = [Piece(array, f"array_{suffix}", x, 0.0, nets), Piece(tile, f"comb_{suffix}", x, ROW, nets)]
    part = Part(f"comb_{direction}_{sign}", {nets[net]: net for net in tile.nets},
                (Load(array.name, nets),), columns)
    return placed, part


def comb_wrapper(direction: Direction) -> Wrapper:
    """Both forms of a comb at two row widths, each with one array row on its spines."""
    name = f"comb_{direction}_wrapper"
    pieces: list[Piece] = []
    parts: list[Part] = []
    x = 0.0
    for sign in ("positive", "negative"):
        for columns in COMB_WIDTHS:
            placed, part = _comb_part(direction, sign, columns, x)
            pieces += placed
            parts.append(part)
            x = _grid(x + columns * COLUMN + PART_GAP)
    shapes: list[Rect] = []
    senses: list[Sense] = []
    if direction == "out":
        block = [(comb("out", sign, 1), f"comb_out_{sign}", sign.upper()) for sign in ("positive", "negative")]
        found, drawn, senses, _, _ = _sense_block(x, block)
        pieces += found
        shapes += drawn
    return Wrapper(compose(name, pieces, shapes), tuple(parts), tuple(senses))


# twist

def twist_wrapper() -> Wrapper:
    """The twist in a line that runs on into a unit capacitor, beside the same line without it.

    The second part is the first without its twist, and its table is taken
    off the first, so the twist's table holds what the twist adds to a line
    that continues on both sides. A third part has a strip on each output.
    """
    tile = twist()
    straight = extension()
    unit = cap_unit("P")
    crossed = {"P": "N", "N": "P"}
    reference = {"P": "REFERENCE_P", "N": "REFERENCE_N"}
    height = float(tile.height)
    left = EDGE_MARGIN
    beside = _grid(left + float(tile.width) + PART_GAP)

    # the unit stands clear of the left edge, which would give it a second pin
    pieces = [
        Piece(tile, "twist", left, 0.0, _identity(tile)),
        Piece(straight, "extension", left, height, crossed),
        Piece(unit, "unit", left, height + float(straight.height), crossed),
        Piece(straight, "reference_extension", beside, 0.0, reference),
        Piece(unit, "reference_unit", beside, float(straight.height), reference),
    ]
    found, shapes, senses, _, _ = _sense_block(_grid(beside + float(straight.width) + PART_GAP), [(tile, "twist", "")])
    part = Part("twist", {"P": "P", "N": "N"}, (Load("twist_wrapper", {"REFERENCE_P": "N", "REFERENCE_N": "P"}),),
                balanced=("P", "N"), series=True)
    return Wrapper(compose("twist_wrapper", pieces + found, shapes), (part,), tuple(senses))


# DC route

def dc_stubs(length: float = DC_STUB_LENGTH) -> Tile:
    """Straight Metal4 lines at an OTA's DC port heights, to keep the wrapper's units off the channel."""
    height = max(offset for _, offset in OTA_DC_PORTS) + ROW
    shapes = [rect(METAL4, 0.0, offset - DC_PORT_WIDTH / 2, length, offset + DC_PORT_WIDTH / 2)
              for _, offset in OTA_DC_PORTS]
    ports = [
        Port(f"{net}_{edge.value}", net, net, METAL4, edge, um(offset), um(DC_PORT_WIDTH))
        for net, offset in OTA_DC_PORTS for edge in (Edge.LEFT, Edge.RIGHT)
    ]
    return Tile(name="dc_stubs", width=um(length), height=um(_grid(height)), ports=tuple(ports), shapes=tuple(shapes))


def _dc_pieces(x: float, nets: Mapping[str, str], suffix: str) -> list[Piece]:
    """A unit capacitor across VDD and VSS, another across VBN and VCM, and their stubs."""
    unit = cap_unit("P")
    stubs = dc_stubs()
    return [
        Piece(unit, f"unit_supply{suffix}", x, 0.0, {"P": nets["VDD"], "N": nets["VSS"]}),
        Piece(unit, f"unit_reference{suffix}", x, 2 * ROW, {"P": nets["VCM"], "N": nets["VBN"]}),
        Piece(stubs, f"stubs{suffix}", x + COLUMN, 0.0, {net: nets[net] for net in stubs.nets}),
    ]


def dc_route_wrapper(load: bool = False) -> Wrapper:
    """The channel fed on its left edge through stubs from two unit capacitors, beside the same without it.

    The load form has a third unit on its feedback pair, through an
    extension, and the reference part repeats that unit and extension.
    """
    route = dc_route(load=load)
    unit = cap_unit("P")
    straight = extension()
    route_x = COLUMN + DC_STUB_LENGTH
    pieces = _dc_pieces(0.0, {net: net for net in route.nets}, "")
    pieces.append(Piece(route, "route", route_x, 0.0, _identity(route)))
    reference = {net: f"REFERENCE_{net}" for net in route.nets}
    start = _grid(route_x + float(route.width) + PART_GAP)
    if load:
        crossed = {"P": "N", "N": "P"}
        ends = {"P": reference["N"], "N": reference["P"]}
        pieces += [
            Piece(straight, "feedback_extension", route_x, float(route.height), crossed),
            Piece(unit, "unit_feedback", route_x, float(route.height) + float(straight.height), crossed),
            Piece(straight, "feedback_extension_reference", start, 0.0, ends),
            Piece(unit, "unit_feedback_reference", start, float(straight.height), ends),
        ]
        start = _grid(start + COLUMN + PART_GAP)

    # the reference stubs end on the wrapper's right edge, which gives each of their nets a pin
    pieces += _dc_pieces(start, reference, "_reference")
    name = "dc_route_load_wrapper" if load else "dc_route_wrapper"
    part = Part(route.name, {net: net for net in route.nets}, (Load(name, {value: key for key, value in reference.items()}),))
    return Wrapper(compose(name, pieces), (part,))


def dc_route_line_wrapper() -> Wrapper:
    """A channel of one tile beside a channel of two, both fed at the foot and pinned only at the top.

    Magic's rc extraction keeps a resistor only on a path from a pin to a
    device, so the line of a single tile is never measured end to end. Each
    net here has one pin, at the top of its stack, and one device, at the
    foot, so the long stack less the short one is the line of one whole
    tile. Every piece stands clear of the bottom, left and right edges,
    because a port there would become a second pin.
    """
    route = dc_route()
    height = float(route.height)
    short = {net: f"SHORT_{net}" for net in route.nets}
    long = {net: f"LONG_{net}" for net in route.nets}
    pieces: list[Piece] = []
    x = EDGE_MARGIN
    for nets, suffix, foot, tiles in ((short, "_short", EDGE_MARGIN + height, 1), (long, "_long", EDGE_MARGIN, 2)):
        feed = _dc_pieces(x, nets, suffix)
        pieces += [Piece(piece.tile, piece.instance, piece.x, foot + piece.y, piece.nets) for piece in feed]
        route_x = x + COLUMN + DC_STUB_LENGTH
        for index in range(tiles):
            pieces.append(Piece(route, f"route{suffix}_{index}", route_x, foot + index * height,
                                {net: nets[net] for net in route.nets}))
        x = _grid(route_x + float(route.width) + PART_GAP)
    right = _grid(x - PART_GAP + EDGE_MARGIN)
    lines = Lines(route.name, short, long, 1)
    return Wrapper(compose("dc_route_line_wrapper", pieces, width=right), (), lines=lines)


def wrappers() -> dict[str, Wrapper]:
    made = [comb_wrapper("in"), comb_wrapper("out"), twist_wrapper(), dc_route_wrapper(), dc_route_wrapper(load=True),
            dc_route_line_wrapper()]
    return {wrapper.tile.name: wrapper for wrapper in made}
