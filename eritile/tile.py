"""Tiles, their ports, and assembly by abutment."""

from __future__ import annotations

import bisect
import heapq
import json
import math
from dataclasses import dataclass, field
from enum import Enum
from pathlib import Path
from typing import Any, Iterator, Mapping

from eritile import records
from eritile.pdk import LAYERS, MANUFACTURING_GRID_NM, PLACEMENT_GRID_NM, ROUTING_LAYERS, Layer
from eritile.units import Micrometre, from_nanometres, to_nanometres, um


class TileError(ValueError):
    """A tile description that can't be drawn."""


class AbutmentError(ValueError):
    """Two tiles that do not fit edge to edge."""


class Edge(Enum):
    LEFT = "left"
    RIGHT = "right"
    BOTTOM = "bottom"
    TOP = "top"

    @property
    def vertical(self) -> bool:
        return self in (Edge.LEFT, Edge.RIGHT)


def _nanometres(value: Micrometre, what: str, grid: int = MANUFACTURING_GRID_NM) -> int:
    try:
        nanometres = to_nanometres(value)
    except ValueError as error:
        raise TileError(f"{what}: {error}") from None
    if nanometres % grid:
        raise TileError(f"{what}: {value} um is off the {grid} nm grid")
    return nanometres


@dataclass(frozen=True)
class Rect:
    layer: Layer
    x0: Micrometre
    y0: Micrometre
    x1: Micrometre
    y1: Micrometre

    def nanometres(self) -> tuple[int, int, int, int]:
        what = f"{self.layer.name} rectangle"
        box = tuple(_nanometres(value, what) for value in (self.x0, self.y0, self.x1, self.y1))
        if box[2] <= box[0] or box[3] <= box[1]:
            raise TileError(f"{what} ({self.x0}, {self.y0}; {self.x1}, {self.y1}) is empty")
        return box[0], box[1], box[2], box[3]


def rect(layer: Layer, x0: float, y0: float, x1: float, y1: float) -> Rect:
    """A rectangle from lengths in um, rounded to whole nanometres."""
    return Rect(layer, um(round(x0, 3)), um(round(y0, 3)), um(round(x1, 3)), um(round(y1, 3)))


def square(layer: Layer, x: float, y: float, side: float) -> Rect:
    return rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def round_up(value: float, step: float) -> float:
    """The next multiple of step at or above value, to the nanometre."""
    return round(math.ceil(value / step - 1e-9) * step, 3)


@dataclass(frozen=True)
class Port:
    """An abutment port: a wire that meets the tile's edge.

    The offset is the centre of the wire along the edge, from the tile's
    lower-left corner. Ports of the same net join inside the tile.
    """

    name: str
    net: str
    role: str
    layer: Layer
    edge: Edge
    offset: Micrometre
    width: Micrometre


@dataclass(frozen=True)
class Device:
    """One kit device: its netlist line and the PCell that draws it."""

    name: str
    model: str
    nodes: tuple[str, ...]
    parameters: tuple[tuple[str, str], ...]
    pcell: str
    pcell_parameters: tuple[tuple[str, str], ...]
    x: Micrometre
    y: Micrometre
    mirror: bool = False

    def moved(self, prefix: str, dx: Micrometre, dy: Micrometre, nets: Mapping[str, str]) -> Device:
        return Device(
            name=f"{prefix}_{self.name}",
            model=self.model,
            nodes=tuple(nets[node] for node in self.nodes),
            parameters=self.parameters,
            pcell=self.pcell,
            pcell_parameters=self.pcell_parameters,
            x=um(self.x + dx),
            y=um(self.y + dy),
            mirror=self.mirror,
        )


@dataclass(frozen=True)
class Child:
    """A tile placed inside an assembled tile, kept as a cell of its own in the GDS."""

    tile: Tile
    instance: str
    x: Micrometre
    y: Micrometre


@dataclass(frozen=True)
class Tile:
    name: str
    width: Micrometre
    height: Micrometre
    ports: tuple[Port, ...]
    shapes: tuple[Rect, ...] = ()
    devices: tuple[Device, ...] = ()
    children: tuple[Child, ...] = ()
    extra_nets: tuple[str, ...] = field(default=())

    def __post_init__(self) -> None:
        if not self.name or not self.name.replace("_", "").isalnum():
            raise TileError(f"tile name {self.name!r} must be letters, digits and underscores")
        width = _nanometres(self.width, f"{self.name} width", PLACEMENT_GRID_NM)
        height = _nanometres(self.height, f"{self.name} height", PLACEMENT_GRID_NM)
        if width <= 0 or height <= 0:
            raise TileError(f"{self.name}: boundary {self.width} x {self.height} um is empty")
        names: set[str] = set()
        for port in self.ports:
            self._check_port(port, width, height)
            if port.name in names:
                raise TileError(f"{self.name}: two ports are named {port.name}")
            names.add(port.name)
        for rect in self.shapes:
            box = rect.nanometres()
            if box[0] < 0 or box[1] < 0 or box[2] > width or box[3] > height:
                raise TileError(f"{self.name}: a {rect.layer.name} rectangle leaves the boundary")
        nets = set(self.nets)
        for device in self.devices:
            for node in device.nodes:
                if node not in nets:
                    raise TileError(f"{self.name}: device {device.name} uses net {node}, which no port carries")

    def _check_port(self, port: Port, width: int, height: int) -> None:
        what = f"{self.name}: port {port.name}"
        if port.layer.name not in ROUTING_LAYERS:
            raise TileError(f"{what} is on {port.layer.name}, which is no routing layer")
        if not port.net or not port.role:
            raise TileError(f"{what} has no net or role")
        offset = _nanometres(port.offset, what)
        wire = _nanometres(port.width, what)
        if wire <= 0:
            raise TileError(f"{what} has no width")
        if (2 * offset - wire) % (2 * MANUFACTURING_GRID_NM):
            raise TileError(f"{what}: its edges are off the {MANUFACTURING_GRID_NM} nm grid")
        length = height if port.edge.vertical else width
        if offset - wire / 2 < 0 or offset + wire / 2 > length:
            raise TileError(f"{what} reaches past the end of the {port.edge.value} edge")

    @property
    def nets(self) -> tuple[str, ...]:
        ordered: dict[str, None] = {}
        for port in self.ports:
            ordered.setdefault(port.net, None)
        for net in self.extra_nets:
            ordered.setdefault(net, None)
        return tuple(ordered)

    def all_devices(self) -> tuple[Device, ...]:
        return self.devices


# descriptions read from files

def _get(record: Mapping[str, Any], key: str, kind: type, where: str) -> Any:
    return records.field(record, key, kind, where, TileError)


def _layer(name: str, where: str) -> Layer:
    if name not in LAYERS:
        raise TileError(f"{where}: unknown layer {name!r}")
    return LAYERS[name]


def tile_from_mapping(record: Mapping[str, Any]) -> Tile:
    """A wiring tile from a plain description (ports and rectangles)."""
    if not isinstance(record, Mapping):
        raise TileError("a tile description must be a table")
    name = _get(record, "name", str, "tile")
    known = {"name", "width", "height", "ports", "shapes"}
    unknown = sorted(set(record) - known)
    if unknown:
        raise TileError(f"{name}: unknown key {', '.join(unknown)}")
    ports = []
    for index, entry in enumerate(_get(record, "ports", list, name)):
        where = f"{name}: port {index}"
        if not isinstance(entry, Mapping):
            raise TileError(f"{where} must be a table")
        edge = _get(entry, "edge", str, where)
        if edge not in {member.value for member in Edge}:
            raise TileError(f"{where}: unknown edge {edge!r}")
        ports.append(Port(
            name=_get(entry, "name", str, where),
            net=_get(entry, "net", str, where),
            role=_get(entry, "role", str, where),
            layer=_layer(_get(entry, "layer", str, where), where),
            edge=Edge(edge),
            offset=um(_get(entry, "offset", float, where)),
            width=um(_get(entry, "width", float, where)),
        ))
    shapes = []
    for index, entry in enumerate(_get(record, "shapes", list, name) if "shapes" in record else []):
        where = f"{name}: shape {index}"
        if not isinstance(entry, Mapping):
            raise TileError(f"{where} must be a table")
        box = _get(entry, "box", list, where)
        if len(box) != 4 or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box):
            raise TileError(f"{where}: box must hold four numbers")
        shapes.append(Rect(_layer(_get(entry, "layer", str, where), where), *(um(value) for value in box)))
    return Tile(
        name=name,
        width=um(_get(record, "width", float, name)),
        height=um(_get(record, "height", float, name)),
        ports=tuple(ports),
        shapes=tuple(shapes),
    )


def load_tile(path: Path) -> Tile:
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TileError(f"{path}: not a tile description ({error})") from None
    return tile_from_mapping(record)


# abutment

Box = tuple[int, int, int, int]

# a DC port's role is its net's name, but a wrapper can carry one on a net of
# its own (REFERENCE_VSS), so the assembler, not the tile, refuses two DC
# ports of different nets that meet
DC_ROLES = frozenset({"VDD", "VSS", "VBN", "VCM"})


@dataclass(frozen=True)
class Placement:
    tile: Tile
    instance: str
    x: Micrometre
    y: Micrometre

    def box(self) -> Box:
        x = to_nanometres(self.x)
        y = to_nanometres(self.y)
        return x, y, x + to_nanometres(self.tile.width), y + to_nanometres(self.tile.height)

    def describe(self) -> str:
        return f"{self.instance} ({self.tile.name})"


Joined = list[tuple[Placement, Port, Placement, Port]]
_FACING = {Edge.RIGHT: Edge.LEFT, Edge.LEFT: Edge.RIGHT, Edge.TOP: Edge.BOTTOM, Edge.BOTTOM: Edge.TOP}


class _TilePorts:
    """A tile's ports by edge and by span, with spans doubled so that a wire of odd width has whole ends."""

    def __init__(self, tile: Tile) -> None:
        self.spans: dict[str, tuple[int, int]] = {}
        self.on_edge: dict[Edge, list[tuple[Port, int, int]]] = {edge: [] for edge in Edge}
        self.by_span: dict[tuple[Edge, str, Layer, int, int], Port] = {}
        for port in tile.ports:
            centre, width = 2 * to_nanometres(port.offset), to_nanometres(port.width)
            low, high = centre - width, centre + width
            self.spans[port.name] = (low, high)
            self.on_edge[port.edge].append((port, low, high))
            self.by_span.setdefault((port.edge, port.role, port.layer, low, high), port)


class _Layout:
    """The boxes and port spans of every placement, in nanometres, worked out once."""

    def __init__(self, placements: list[Placement]) -> None:
        self.boxes = [placement.box() for placement in placements]
        tiles: dict[int, _TilePorts] = {}
        self.ports: list[_TilePorts] = []
        for placement in placements:
            if id(placement.tile) not in tiles:
                tiles[id(placement.tile)] = _TilePorts(placement.tile)
            self.ports.append(tiles[id(placement.tile)])

    def fixed(self, index: int, edge: Edge) -> int:
        x0, y0, x1, y1 = self.boxes[index]
        return {Edge.LEFT: x0, Edge.RIGHT: x1, Edge.BOTTOM: y0, Edge.TOP: y1}[edge]

    def base(self, index: int, edge: Edge) -> int:
        x0, y0, _, _ = self.boxes[index]
        return 2 * y0 if edge.vertical else 2 * x0

    def span(self, index: int, port: Port) -> tuple[int, int, int]:
        """The port's fixed coordinate and its doubled span along the edge."""
        low, high = self.ports[index].spans[port.name]
        base = self.base(index, port.edge)
        return self.fixed(index, port.edge), base + low, base + high


def _overlap(boxes: list[Box]) -> tuple[int, int] | None:
    """The first overlapping pair that a sweep from left to right meets, lower index first."""
    order = sorted(range(len(boxes)), key=lambda index: (boxes[index][0], index))
    ends: list[tuple[int, int]] = []
    starts: list[int] = []
    active: list[int] = []
    for index in order:
        x0, y0, x1, y1 = boxes[index]
        while ends and ends[0][0] <= x0:
            _, gone = heapq.heappop(ends)
            position = bisect.bisect_left(starts, boxes[gone][1])
            del starts[position], active[position]

        # the boxes that the sweep line crosses never overlap, so only the
        # nearest below and above can overlap the new one
        position = bisect.bisect_left(starts, y0)
        for other in active[max(position - 1, 0):position + 1]:
            if boxes[other][3] > y0 and boxes[other][1] < y1:
                return min(index, other), max(index, other)
        starts.insert(position, y0)
        active.insert(position, index)
        heapq.heappush(ends, (x1, index))
    return None


def _touching(first: list[int], second: list[int], boxes: list[Box], along: int) -> Iterator[tuple[int, int]]:
    """Pairs from two lists of boxes, neither of which holds an overlap, whose spans along one axis overlap."""
    first = sorted(first, key=lambda index: boxes[index][along])
    second = sorted(second, key=lambda index: boxes[index][along])
    i = j = 0
    while i < len(first) and j < len(second):
        first_box, second_box = boxes[first[i]], boxes[second[j]]
        if min(first_box[along + 2], second_box[along + 2]) > max(first_box[along], second_box[along]):
            yield first[i], second[j]
        if first_box[along + 2] <= second_box[along + 2]:
            i += 1
        else:
            j += 1


def _abutting(boxes: list[Box]) -> list[tuple[int, int, Edge]]:
    """Every pair of boxes that share part of an edge, in index order, with the edge of the lower index."""
    pairs: list[tuple[int, int, Edge]] = []
    for high_side, low_side, along, edge in ((2, 0, 1, Edge.RIGHT), (3, 1, 0, Edge.TOP)):
        ending: dict[int, list[int]] = {}
        starting: dict[int, list[int]] = {}
        for index, box in enumerate(boxes):
            ending.setdefault(box[high_side], []).append(index)
            starting.setdefault(box[low_side], []).append(index)
        for coordinate, before in ending.items():
            if coordinate not in starting:
                continue
            for lower, upper in _touching(before, starting[coordinate], boxes, along):
                pairs.append((lower, upper, edge) if lower < upper else (upper, lower, _FACING[edge]))
    pairs.sort(key=lambda pair: pair[:2])
    return pairs


class _Nets:
    def __init__(self) -> None:
        self.parent: dict[tuple[str, str], tuple[str, str]] = {}

    def find(self, key: tuple[str, str]) -> tuple[str, str]:
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first: tuple[str, str], second: tuple[str, str]) -> None:
        self.parent[self.find(first)] = self.find(second)


class Assembly:
    """Tiles placed edge to edge; build() checks every shared edge first."""

    def __init__(self, name: str) -> None:
        self.name = name
        self.placements: list[Placement] = []
        self._instances: set[str] = set()

    def place(self, tile: Tile, x: Micrometre, y: Micrometre, instance: str | None = None) -> Placement:
        instance = instance or f"{tile.name}_{len(self.placements)}"
        if instance in self._instances:
            raise AbutmentError(f"{self.name}: two tiles are placed as {instance}")
        placement = Placement(tile, instance, x, y)
        self.placements.append(placement)
        self._instances.add(instance)
        return placement

    def check(self) -> Joined:
        """Every pair of joined ports; an overlap or an unmatched port is an error."""
        return self._joined(self._layout())

    def _layout(self) -> _Layout:
        if not self.placements:
            raise AbutmentError(f"{self.name}: no tile is placed")
        for placement in self.placements:
            for value in (placement.x, placement.y):
                _nanometres(value, f"{self.name}: {placement.describe()} origin", PLACEMENT_GRID_NM)
        return _Layout(self.placements)

    def _joined(self, layout: _Layout) -> Joined:
        overlap = _overlap(layout.boxes)
        if overlap is not None:
            lower, upper = (self.placements[index].describe() for index in overlap)
            raise AbutmentError(f"{self.name}: {lower} and {upper} overlap")
        joined: Joined = []
        for first, second, facing in _abutting(layout.boxes):
            joined.extend(self._check_pair(layout, first, second, facing))
        return joined

    def _check_pair(self, layout: _Layout, first: int, second: int, facing: Edge) -> Joined:
        ax0, ay0, ax1, ay1 = layout.boxes[first]
        bx0, by0, bx1, by1 = layout.boxes[second]
        if facing.vertical:
            shared = (2 * max(ay0, by0), 2 * min(ay1, by1))
        else:
            shared = (2 * max(ax0, bx0), 2 * min(ax1, bx1))

        joined: Joined = []
        for owner, edge, other in ((first, facing, second), (second, _FACING[facing], first)):
            owner_base, other_base = layout.base(owner, edge), layout.base(other, edge)
            partners = layout.ports[other].by_span
            for port, low, high in layout.ports[owner].on_edge[edge]:
                low, high = low + owner_base, high + owner_base
                if high <= shared[0] or low >= shared[1]:
                    continue
                partner = None
                if shared[0] <= low and high <= shared[1]:
                    key = (_FACING[edge], port.role, port.layer, low - other_base, high - other_base)
                    partner = partners.get(key)
                if partner is None:
                    raise AbutmentError(self._unmatched(self.placements[owner], port, self.placements[other]))
                if port.role in DC_ROLES and port.net != partner.net:
                    raise AbutmentError(
                        f"{self.name}: DC port {port.name} ({port.role}) of {self.placements[owner].describe()} "
                        f"carries {port.net} but meets {partner.name} of {self.placements[other].describe()}, "
                        f"which carries {partner.net}"
                    )
                if owner == first:
                    joined.append((self.placements[first], port, self.placements[second], partner))
        return joined

    def _unmatched(self, owner: Placement, port: Port, other: Placement) -> str:
        return (
            f"{self.name}: port {port.name} ({port.role}, {port.layer.name}, offset {port.offset} um, "
            f"width {port.width} um) of {owner.describe()} has no partner on {other.describe()}"
        )

    def _facing(self, layout: _Layout, owner: int, port: Port) -> Placement | None:
        """The placement whose edge lies against the one that holds the port, nearest to the port."""
        fixed, low, high = layout.span(owner, port)
        ox0, oy0, ox1, oy1 = layout.boxes[owner]
        best: tuple[int, Placement] | None = None
        for index, other in enumerate(self.placements):
            if index == owner:
                continue
            bx0, by0, bx1, by1 = layout.boxes[index]
            edge = {Edge.LEFT: bx1, Edge.RIGHT: bx0, Edge.BOTTOM: by1, Edge.TOP: by0}[port.edge]
            span = (by0, by1, oy0, oy1) if port.edge.vertical else (bx0, bx1, ox0, ox1)
            if edge != fixed or min(span[1], span[3]) <= max(span[0], span[2]):
                continue
            distance = max(2 * span[0] - high, low - 2 * span[1], 0)
            if best is None or distance < best[0]:
                best = (distance, other)
        return best[1] if best else None

    def _inner_ports(self, layout: _Layout, joined: set[tuple[str, str]], box: Box) -> None:
        """Refuses a port that is joined to nothing and lies inside the assembly, naming the tile it faces."""
        x0, y0, x1, y1 = box
        outer = {Edge.LEFT: x0, Edge.RIGHT: x1, Edge.BOTTOM: y0, Edge.TOP: y1}
        for index, placement in enumerate(self.placements):
            for port in placement.tile.ports:
                if (placement.instance, port.name) in joined:
                    continue
                if layout.fixed(index, port.edge) == outer[port.edge]:
                    continue
                other = self._facing(layout, index, port)
                if other is not None:
                    raise AbutmentError(self._unmatched(placement, port, other))
                raise AbutmentError(
                    f"{self.name}: port {port.name} of {placement.describe()} faces no tile and is not on the outer edge"
                )

    def build(self) -> Tile:
        """The assembled tile, whose ports are those left on its outer edges."""
        layout = self._layout()
        joined = self._joined(layout)
        nets = _Nets()
        for placement in self.placements:
            for net in placement.tile.nets:
                nets.find((placement.instance, net))
        for first, first_port, second, second_port in joined:
            nets.join((first.instance, first_port.net), (second.instance, second_port.net))

        x0 = min(box[0] for box in layout.boxes)
        y0 = min(box[1] for box in layout.boxes)
        x1 = max(box[2] for box in layout.boxes)
        y1 = max(box[3] for box in layout.boxes)
        joined_ports = {(first.instance, port.name) for first, port, _, _ in joined}
        joined_ports |= {(second.instance, port.name) for _, _, second, port in joined}
        self._inner_ports(layout, joined_ports, (x0, y0, x1, y1))
        area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in layout.boxes)
        if area != (x1 - x0) * (y1 - y0):
            raise AbutmentError(f"{self.name}: the tiles do not fill a rectangle")

        roles: dict[tuple[str, str], set[str]] = {}
        for placement in self.placements:
            for port in placement.tile.ports:
                roles.setdefault(nets.find((placement.instance, port.net)), set()).add(port.role)
        names = self._net_names(nets, roles)

        ports: list[Port] = []
        for placement, (px, py, _, _) in zip(self.placements, layout.boxes):
            for port in placement.tile.ports:
                if (placement.instance, port.name) in joined_ports:
                    continue
                shift = (py - y0) if port.edge.vertical else (px - x0)
                ports.append(Port(
                    name=f"{port.name}_{placement.instance}",
                    net=names[nets.find((placement.instance, port.net))],
                    role=port.role,
                    layer=port.layer,
                    edge=port.edge,
                    offset=um(port.offset + from_nanometres(shift)),
                    width=port.width,
                ))

        devices: list[Device] = []
        children: list[Child] = []
        for placement, (px, py, _, _) in zip(self.placements, layout.boxes):
            dx, dy = from_nanometres(px - x0), from_nanometres(py - y0)
            mapping = {net: names[nets.find((placement.instance, net))] for net in placement.tile.nets}
            devices.extend(device.moved(placement.instance, dx, dy, mapping) for device in placement.tile.all_devices())
            children.append(Child(placement.tile, placement.instance, dx, dy))
        extra = tuple(sorted(set(names.values()) - {port.net for port in ports}))
        return AssembledTile(
            name=self.name,
            width=from_nanometres(x1 - x0),
            height=from_nanometres(y1 - y0),
            ports=tuple(ports),
            children=tuple(children),
            extra_nets=extra,
            flat_devices=tuple(devices),
        )

    def _net_names(self, nets: _Nets, roles: Mapping[tuple[str, str], set[str]]) -> dict[tuple[str, str], str]:
        """A group of joined nets takes its ports' role, or, where a twist mixes roles, the net name of
        its first placed tile."""
        first: dict[tuple[str, str], str] = {}
        for placement in self.placements:
            for net in placement.tile.nets:
                first.setdefault(nets.find((placement.instance, net)), net)
        groups = sorted({nets.find(key) for key in nets.parent})
        names: dict[tuple[str, str], str] = {}
        taken: set[str] = set()
        for group in groups:
            found = roles.get(group, set())
            role = next(iter(found)) if len(found) == 1 else first[group]
            name = role if role not in taken else f"{role}_{group[0]}"
            taken.add(name)
            names[group] = name
        return names


@dataclass(frozen=True)
class AssembledTile(Tile):
    flat_devices: tuple[Device, ...] = ()

    def all_devices(self) -> tuple[Device, ...]:
        return self.flat_devices
