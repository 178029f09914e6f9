"""Wiring tiles: the DC route channel, the AC combs and the twist."""

from __future__ import annotations

import dataclasses
from typing import Literal, Mapping, Sequence

from eritile.pdk import METAL3, METAL4, VIA3, Layer
from eritile.tile import Edge, Port, Rect, Tile, TileError, rect, square
from eritile.tiles.capacitor import RIB_N, RIB_P, SPINE_N, SPINE_P, UNIT_HEIGHT, UNIT_WIDTH
from eritile.units import um

Sign = Literal["positive", "negative"]
Direction = Literal["in", "out"]

COLUMN = float(UNIT_WIDTH)
ROW = float(UNIT_HEIGHT)

# an OTA's AC pair sits on the spines of one unit column, so that its lines
# continue straight into a comb or a twist
LINE_P = round(sum(SPINE_P) / 2, 3)
LINE_N = round(sum(SPINE_N) / 2, 3)
LINE_WIDTH = 0.5
JOG_PITCH = 1.1
STAYING_EXTRA = 0.3
VIA_SIDE = 0.19
EDGE_CLEARANCE = 0.2
M4_SPACE = 0.24

TWIST_HEIGHT = ROW
CROSSING_MIDDLE = 1.6
BUS_P = 3.6
BUS_N = 4.5
BUS_WIDTH = 0.5
COMB_HEIGHT = 5.4

# DC ports of an OTA on its right edge, on Metal4, at the rib heights of the
# first and third unit rows, so that a unit capacitor can tap each pair
DC_PORT_WIDTH = round(RIB_P[1] - RIB_P[0], 3)
OTA_DC_PORTS: tuple[tuple[str, float], ...] = (
    ("VSS", round(sum(RIB_N) / 2, 3)),
    ("VDD", round(sum(RIB_P) / 2, 3)),
    ("VBN", round(2 * ROW + sum(RIB_N) / 2, 3)),
    ("VCM", round(2 * ROW + sum(RIB_P) / 2, 3)),
)

# channel lines on Metal3: net, centre and width (um); the first unit
# column of the channel is kept for a termination's feedback pair
ROUTE_WIDTH = 3 * COLUMN
ROUTE_HEIGHT = 6 * ROW
FEEDBACK_COLUMN = 0.0
ROUTE_LINES: tuple[tuple[str, float, float], ...] = (
    ("VSS", 6.0, 2.0),
    ("VBN", 7.85, 0.5),
    ("VCM", 8.95, 0.5),
    ("VDD", 10.8, 2.0),
)
SUPPLY_VIA_PITCH = 0.5

STANDIN_COLUMNS = 8
STUB_LENGTH = 1.0


def _line(layer: Layer, x: float, y0: float, y1: float, width: float = LINE_WIDTH) -> Rect:
    return rect(layer, x - width / 2, y0, x + width / 2, y1)


def _jog(y: float, x0: float, x1: float, width: float = LINE_WIDTH) -> Rect:
    return rect(METAL4, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def crossing(first: float, second: float, bottom: float, top: float, middle: float) -> tuple[list[Rect], list[Rect]]:
    """Two Metal3 lines that swap places between bottom and top.

    The line entering at first leaves at second, through a middle track
    and two Metal4 jogs; the other line jogs once, across the middle track.
    Both lines carry the same area of each layer.
    """
    half = LINE_WIDTH / 2
    centre = round((first + second) / 2, 3)
    low, high = round(middle - JOG_PITCH, 3), round(middle + JOG_PITCH, 3)
    if low - half < bottom + EDGE_CLEARANCE or high + half > top - EDGE_CLEARANCE:
        raise TileError(f"a crossing at {middle} um needs more than {bottom} to {top} um")
    if abs(second - first) < 2 * (LINE_WIDTH + M4_SPACE):
        raise TileError(f"lines {first} and {second} um apart leave no room for the middle track")
    leaving = [
        _line(METAL3, first, bottom, low + half),
        _jog(low, first - half, centre + half),
        _line(METAL3, centre, low - half, high + half),
        _jog(high, centre - half, second + half),
        _line(METAL3, second, high - half, top),
    ]
    leaving += [square(VIA3, x, y, VIA_SIDE) for x, y in ((first, low), (centre, low), (centre, high), (second, high))]
    # the staying line turns two corners to the leaving line's four, so its
    # ends run on past its jog on both layers to see the same capacitance
    extra = STAYING_EXTRA
    staying = [
        _line(METAL3, second, bottom, middle + half + extra),
        _jog(middle, first - half, second + half),
        _line(METAL3, first, middle - half - extra, top),
        rect(METAL4, second - half, middle + half, second + half, middle + half + extra),
        rect(METAL4, first - half, middle - half - extra, first + half, middle - half),
    ]
    staying += [square(VIA3, x, middle, VIA_SIDE) for x in (second, first)]
    return leaving, staying


def _columns(value: object, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise TileError(f"{what}: the row width must be a whole number of unit columns, not {value!r}")
    return value


def _pair_column(column: object, columns: int, what: str) -> int:
    if isinstance(column, bool) or not isinstance(column, int) or not 0 <= column < columns:
        raise TileError(f"{what}: the pair's column must be one of 0 to {columns - 1}, not {column!r}")
    return column


def _pair_ports(nets: tuple[str, str], edge: Edge, origin: float, suffix: str = "") -> list[Port]:
    """The pair's two ports on one edge, nets in the order of the P and N positions."""
    return [
        Port(f"{net}_{edge.value}{suffix}", net, role, METAL3, edge, um(round(origin + offset, 3)), um(LINE_WIDTH))
        for net, role, offset in zip(nets, ("P", "N"), (LINE_P, LINE_N))
    ]


# twist

def twist_name(columns: int, column: int) -> str:
    return "twist" if (columns, column) == (1, 0) else f"twist_w{columns}_c{column}"


def twist(columns: int = 1, column: int = 0, name: str | None = None) -> Tile:
    """Crosses the pair of one unit column, multiplication by -1 for a balanced OTA.

    Nets are named at the bottom edge, so P leaves the top edge at the N position.
    """
    what = name or "twist"
    columns = _columns(columns, what)
    column = _pair_column(column, columns, what)
    name = name or twist_name(columns, column)
    origin = column * COLUMN
    leaving, staying = crossing(origin + LINE_P, origin + LINE_N, 0.0, TWIST_HEIGHT, TWIST_HEIGHT / 2)
    ports = _pair_ports(("P", "N"), Edge.BOTTOM, origin) + _pair_ports(("N", "P"), Edge.TOP, origin)
    return Tile(
        name=name,
        width=um(round(columns * COLUMN, 3)),
        height=um(TWIST_HEIGHT),
        ports=tuple(ports),
        shapes=tuple(leaving + staying),
    )


def extension(columns: int = 1, column: int = 0, height: float = TWIST_HEIGHT, name: str = "pair_extension") -> Tile:
    """The pair of one column carried straight through, as long as a twist by default."""
    columns = _columns(columns, name)
    column = _pair_column(column, columns, name)
    origin = column * COLUMN
    shapes = [_line(METAL3, origin + LINE_P, 0.0, height), _line(METAL3, origin + LINE_N, 0.0, height)]
    ports = _pair_ports(("P", "N"), Edge.BOTTOM, origin) + _pair_ports(("P", "N"), Edge.TOP, origin)
    return Tile(name=name, width=um(round(columns * COLUMN, 3)), height=um(height), ports=tuple(ports),
                shapes=tuple(shapes))


# combs

def comb_name(direction: Direction, sign: Sign, columns: int, column: int = 0) -> str:
    name = f"comb_{direction}_{sign}_w{columns}"
    return name if column == 0 else f"{name}_c{column}"


def _flipped(shape: Rect, height: float) -> Rect:
    return dataclasses.replace(shape, y0=um(round(height - shape.y1, 3)), y1=um(round(height - shape.y0, 3)))


def comb(direction: Direction, sign: Sign, columns: int, column: int = 0, name: str | None = None) -> Tile:
    """The interface between an OTA's pair and the spines of an array row.

    Two Metal4 buses run the width of the row, P nearer the OTA, and every
    column's spines drop onto them. The OTA's pair arrives at one column;
    the negative form crosses it first, so that the OTA's P line lands on
    the N bus. comb_out has the OTA below and the array above, and comb_in
    is its mirror image, with the array below.
    """
    if direction not in ("in", "out"):
        raise TileError(f"comb: direction must be in or out, not {direction!r}")
    if sign not in ("positive", "negative"):
        raise TileError(f"comb: sign must be positive or negative, not {sign!r}")
    what = name or f"comb_{direction}_{sign}"
    columns = _columns(columns, what)
    column = _pair_column(column, columns, what)
    name = name or comb_name(direction, sign, columns, column)
    origin = column * COLUMN
    half = LINE_WIDTH / 2

    shapes: list[Rect] = []
    if sign == "positive":
        shapes += [_line(METAL3, origin + LINE_P, 0.0, COMB_HEIGHT), _line(METAL3, origin + LINE_N, 0.0, COMB_HEIGHT)]
        ota_nets = ("P", "N")
    else:
        leaving, staying = crossing(origin + LINE_P, origin + LINE_N, 0.0, COMB_HEIGHT, CROSSING_MIDDLE)
        shapes += leaving + staying
        ota_nets = ("N", "P")

    left = LINE_P - half
    right = (columns - 1) * COLUMN + LINE_N + half
    shapes.append(rect(METAL4, left, BUS_P - BUS_WIDTH / 2, right, BUS_P + BUS_WIDTH / 2))
    shapes.append(rect(METAL4, left, BUS_N - BUS_WIDTH / 2, right, BUS_N + BUS_WIDTH / 2))
    for index in range(columns):
        x_p, x_n = index * COLUMN + LINE_P, index * COLUMN + LINE_N
        if index != column:
            shapes.append(_line(METAL3, x_p, BUS_P - half, COMB_HEIGHT))
            shapes.append(_line(METAL3, x_n, BUS_N - half, COMB_HEIGHT))
        shapes += [square(VIA3, x_p, BUS_P, VIA_SIDE), square(VIA3, x_n, BUS_N, VIA_SIDE)]

    ota_edge, array_edge = (Edge.BOTTOM, Edge.TOP) if direction == "out" else (Edge.TOP, Edge.BOTTOM)
    ports = _pair_ports(ota_nets, ota_edge, origin)
    for index in range(columns):
        ports += _pair_ports(("P", "N"), array_edge, index * COLUMN, f"_c{index}")
    if direction == "in":
        shapes = [_flipped(shape, COMB_HEIGHT) for shape in shapes]
    return Tile(
        name=name,
        width=um(round(columns * COLUMN, 3)),
        height=um(COMB_HEIGHT),
        ports=tuple(ports),
        shapes=tuple(shapes),
    )


# DC route

def _separated(nets: Mapping[str, list[Rect]], layer: Layer, space: float, what: str) -> None:
    """Refuses two shapes of different nets on one layer closer than space."""
    boxes = [(net, shape) for net, shapes in nets.items() for shape in shapes if shape.layer == layer]
    for index, (net, shape) in enumerate(boxes):
        for other, neighbour in boxes[index + 1:]:
            if other == net:
                continue
            gap_x = max(neighbour.x0 - shape.x1, shape.x0 - neighbour.x1)
            gap_y = max(neighbour.y0 - shape.y1, shape.y0 - neighbour.y1)
            if max(gap_x, gap_y) < space - 1e-9:
                raise TileError(f"{what}: {layer.name} of {net} and {other} come closer than {space} um")


def dc_route_name(height: float, load: bool) -> str:
    base = "dc_route_load" if load else "dc_route"
    return base if height == ROUTE_HEIGHT else f"{base}_h{height:g}".replace(".", "p")


def dc_route(
    height: float = ROUTE_HEIGHT,
    load: bool = False,
    dc_ports: Sequence[tuple[str, float]] = OTA_DC_PORTS,
    name: str | None = None,
) -> Tile:
    """The DC channel between a forward OTA and a backward OTA turned half a turn.

    VSS, VBN, VCM and VDD run up the channel on Metal3 and leave by its top
    and bottom edges. Each OTA's DC ports meet the channel on Metal4: the
    forward OTA's at the left edge and the backward OTA's at the right edge,
    at the mirrored heights. The load form adds a termination's feedback
    pair in the channel's first column, crossed so that each output drives
    the opposite input.
    """
    name = name or dc_route_name(height, load)
    lines = {net: (centre, width) for net, centre, width in ROUTE_LINES}
    given = [net for net, _ in dc_ports]
    if sorted(given) != sorted(lines):
        raise TileError(f"{name}: the DC ports must be {', '.join(sorted(lines))}, not {', '.join(given)}")

    half_port = DC_PORT_WIDTH / 2
    nets: dict[str, list[Rect]] = {net: [] for net in lines}
    ports: list[Port] = []
    for net, (centre, width) in lines.items():
        nets[net].append(_line(METAL3, centre, 0.0, height, width))
        ports.append(Port(f"{net}_bottom", net, net, METAL3, Edge.BOTTOM, um(centre), um(width)))
        ports.append(Port(f"{net}_top", net, net, METAL3, Edge.TOP, um(centre), um(width)))
    for net, offset in dc_ports:
        centre, width = lines[net]
        vias = [centre] if width < 2 * SUPPLY_VIA_PITCH else [centre - SUPPLY_VIA_PITCH / 2, centre + SUPPLY_VIA_PITCH / 2]
        for edge, y in ((Edge.LEFT, offset), (Edge.RIGHT, round(height - offset, 3))):
            if y - half_port < 0 or y + half_port > height:
                raise TileError(f"{name}: the {net} port at {offset} um does not fit a height of {height} um")
            reach = (0.0, centre + width / 2) if edge is Edge.LEFT else (centre - width / 2, ROUTE_WIDTH)
            nets[net].append(rect(METAL4, reach[0], y - half_port, reach[1], y + half_port))
            nets[net] += [square(VIA3, x, y, VIA_SIDE) for x in vias]
            ports.append(Port(f"{net}_{edge.value}", net, net, METAL4, edge, um(y), um(DC_PORT_WIDTH)))

    if load:
        middle = _free_middle([offset for _, offset in dc_ports], height)
        origin = FEEDBACK_COLUMN
        leaving, staying = crossing(origin + LINE_P, origin + LINE_N, 0.0, height, middle)
        nets["P"], nets["N"] = leaving, staying
        ports += _pair_ports(("P", "N"), Edge.BOTTOM, origin) + _pair_ports(("N", "P"), Edge.TOP, origin)

    for layer in (METAL3, METAL4):
        _separated(nets, layer, M4_SPACE, name)
    return Tile(
        name=name,
        width=um(ROUTE_WIDTH),
        height=um(height),
        ports=tuple(ports),
        shapes=tuple(shape for shapes in nets.values() for shape in shapes),
    )


def _free_middle(jogs: Sequence[float], height: float) -> float:
    """The middle of the tallest gap between the left jogs, for the feedback crossing."""
    edges = sorted([0.0, height, *jogs])
    low, high = max(zip(edges, edges[1:]), key=lambda gap: gap[1] - gap[0])
    return round(round((low + high) / 2 / 0.005) * 0.005, 3)


# stand-in for an OTA, for abutment cases

def ota_standin(columns: int = STANDIN_COLUMNS, height: float = ROUTE_HEIGHT, column: int = 0,
                name: str = "ota_standin") -> Tile:
    """An OTA's boundary and ports with short stubs and no devices."""
    columns = _columns(columns, name)
    column = _pair_column(column, columns, name)
    origin = column * COLUMN
    width = round(columns * COLUMN, 3)
    shapes: list[Rect] = []
    for x in (origin + LINE_P, origin + LINE_N):
        shapes += [_line(METAL3, x, 0.0, STUB_LENGTH), _line(METAL3, x, height - STUB_LENGTH, height)]
    ports = _pair_ports(("IN_P", "IN_N"), Edge.BOTTOM, origin) + _pair_ports(("OUT_P", "OUT_N"), Edge.TOP, origin)
    for net, offset in OTA_DC_PORTS:
        shapes.append(rect(METAL4, width - STUB_LENGTH, offset - DC_PORT_WIDTH / 2, width, offset + DC_PORT_WIDTH / 2))
        ports.append(Port(f"{net}_right", net, net, METAL4, Edge.RIGHT, um(offset), um(DC_PORT_WIDTH)))
    return Tile(name=name, width=um(width), height=um(height), ports=tuple(ports), shapes=tuple(shapes))


# quarter turns

_TURNED = {Edge.BOTTOM: Edge.RIGHT, Edge.RIGHT: Edge.TOP, Edge.TOP: Edge.LEFT, Edge.LEFT: Edge.BOTTOM}


def turned(tile: Tile, quarters: int, name: str | None = None) -> Tile:
    """A wiring tile turned anticlockwise by whole quarter turns."""
    if tile.devices or tile.children:
        raise TileError(f"{tile.name}: only a tile without devices or children can be turned")
    width, height = float(tile.width), float(tile.height)
    shapes, ports = list(tile.shapes), list(tile.ports)
    for _ in range(quarters % 4):
        shapes = [
            dataclasses.replace(shape, x0=um(round(height - shape.y1, 3)), y0=shape.x0,
                                x1=um(round(height - shape.y0, 3)), y1=shape.x1)
            for shape in shapes
        ]
        moved = []
        for port in ports:
            offset = port.offset if port.edge in (Edge.BOTTOM, Edge.TOP) else um(round(height - port.offset, 3))
            moved.append(dataclasses.replace(port, edge=_TURNED[port.edge], offset=offset))
        ports = moved
        width, height = height, width
    return Tile(
        name=name or f"{tile.name}_turned{quarters % 4}",
        width=um(width),
        height=um(height),
        ports=tuple(ports),
        shapes=tuple(shapes),
        extra_nets=tile.extra_nets,
    )
