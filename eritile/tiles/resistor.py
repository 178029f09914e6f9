"""The rppd strip: straight poly resistor segments in series, inside a guard ring."""

from __future__ import annotations

import math
import numbers

from eritile.pdk import METAL1, METAL2, METAL3, VIA1, VIA2, Layer
from eritile.tile import Device, Edge, Port, Rect, Tile, TileError, rect, round_up, square
from eritile.tiles.active import size_label
from eritile.tiles.guard_ring import guard_ring
from eritile.tiles.mos import micrometres
from eritile.units import um

MIN_WIDTH = 0.5
MIN_LENGTH = 0.5
WIDTH_STEP = 0.01
LENGTH_STEP = 0.005
POLY_SPACE = "0.18u"

# PCell geometry beyond the body
HEAD_METAL = (0.13, 0.43)
HEAD_INSET = 0.02
SALBLOCK_SIDE = 0.2
IMPLANT_END = 0.61

# SalBlock space (Sal.b) plus the SalBlock that each body carries on its sides
SEGMENT_GAP = 0.82

EDGE_MARGIN = 0.3
COLUMN_WIDTH = 0.3
COLUMN_OFFSET = 0.45
PAD_SIDE = 0.5
VIA_SIDE = 0.19


def _size(value: object, name: str, minimum: float, step: float, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TileError(f"{what}: the {name} must be a number of um, not {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise TileError(f"{what}: the {name} must be finite, not {number}")
    if number < minimum:
        raise TileError(f"{what}: the {name} {number} um is under the kit's {minimum} um")
    if abs(number / step - round(number / step)) > 1e-6:
        raise TileError(f"{what}: the {name} {number} um is off the {round(step * 1000)} nm grid")
    return round(number, 3)


def _segments(value: object, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise TileError(f"{what}: the segment count must be a whole number, not {value!r}")
    if value < 1:
        raise TileError(f"{what}: the segment count must be at least 1, not {value}")
    return value


def strip_name(width: float, length: float, segments: int) -> str:
    return f"rppd_strip_w{size_label(width)}_l{size_label(length)}_s{segments}"


def checked(width: object, length: object, segments: object, what: str) -> tuple[float, float, int]:
    """Width and length in um and the segment count, refused unless the PCell draws them whole."""
    return (
        _size(width, "width", MIN_WIDTH, WIDTH_STEP, what),
        _size(length, "length", MIN_LENGTH, LENGTH_STEP, what),
        _segments(segments, what),
    )


def strip_core(width: float, length: float, count: int, name: str) -> Tile:
    """Segments side by side, joined by Metal1 links between their heads.

    Links alternate between the top and bottom heads. A is the bottom head
    of the first segment and leaves by the bottom edge on Metal3. B leaves
    by the top edge on Metal3, straight up from the last segment's top head,
    or through a column beside that segment when its free head is at the
    bottom.
    """
    pitch = round(width + SEGMENT_GAP, 3)
    left = EDGE_MARGIN + SALBLOCK_SIDE
    bottom = EDGE_MARGIN + IMPLANT_END
    xs = [round(left + index * pitch, 3) for index in range(count)]
    bottom_head = round(bottom - sum(HEAD_METAL) / 2, 3)
    top_head = round(bottom + length + sum(HEAD_METAL) / 2, 3)

    last = xs[-1]
    beside = count % 2 == 0
    right = last + width + SALBLOCK_SIDE
    if beside:
        right = last + width + COLUMN_OFFSET + PAD_SIDE / 2
    tile_width = round_up(right + EDGE_MARGIN, 0.1)
    tile_height = round_up(bottom + length + IMPLANT_END + EDGE_MARGIN, 0.1)

    nets = ["A", *(f"N{index}" for index in range(1, count)), "B"]
    parameters = (("w", micrometres(width)), ("l", micrometres(length)), ("b", "0"), ("ps", POLY_SPACE))
    devices = tuple(
        Device(
            name=f"R{index + 1}",
            model="rppd",
            nodes=(nets[index], nets[index + 1], "VSS"),
            parameters=parameters,
            pcell="rppd",
            pcell_parameters=parameters,
            x=um(x),
            y=um(bottom),
        )
        for index, x in enumerate(xs)
    )

    # head links, top after even segments and bottom after odd ones
    shapes: list[Rect] = []
    half = (HEAD_METAL[1] - HEAD_METAL[0]) / 2
    for index in range(count - 1):
        y = top_head if index % 2 == 0 else bottom_head
        shapes.append(rect(METAL1, xs[index] + HEAD_INSET, y - half, xs[index + 1] + width - HEAD_INSET, y + half))

    # A down to the bottom edge
    centre = round(xs[0] + width / 2, 3)
    shapes += _lift(centre, bottom_head)
    shapes.append(rect(METAL3, centre - COLUMN_WIDTH / 2, 0, centre + COLUMN_WIDTH / 2, bottom_head))
    ports = [Port("A_bottom", "A", "A", METAL3, Edge.BOTTOM, um(centre), um(COLUMN_WIDTH))]

    # B up to the top edge
    centre = round(last + width / 2, 3)
    if beside:
        column = round(last + width + COLUMN_OFFSET, 3)
        shapes.append(square(VIA1, centre, bottom_head, VIA_SIDE))
        shapes.append(rect(METAL2, centre - PAD_SIDE / 2, bottom_head - PAD_SIDE / 2, column + PAD_SIDE / 2,
                            bottom_head + PAD_SIDE / 2))
        shapes += [square(VIA2, column, bottom_head, VIA_SIDE), square(METAL3, column, bottom_head, PAD_SIDE)]
        shapes.append(rect(METAL3, column - COLUMN_WIDTH / 2, bottom_head, column + COLUMN_WIDTH / 2, tile_height))
        centre = column
    else:
        shapes += _lift(centre, top_head)
        shapes.append(rect(METAL3, centre - COLUMN_WIDTH / 2, top_head, centre + COLUMN_WIDTH / 2, tile_height))
    ports.append(Port("B_top", "B", "B", METAL3, Edge.TOP, um(centre), um(COLUMN_WIDTH)))

    return Tile(
        name=f"{name}_core",
        width=um(tile_width),
        height=um(tile_height),
        ports=tuple(ports),
        shapes=tuple(shapes),
        devices=devices,
        extra_nets=(*nets[1:-1], "VSS"),
    )


def _lift(x: float, y: float) -> list[Rect]:
    """A head contact up to a Metal3 pad."""
    return [
        square(VIA1, x, y, VIA_SIDE),
        square(METAL2, x, y, PAD_SIDE),
        square(VIA2, x, y, VIA_SIDE),
        square(METAL3, x, y, PAD_SIDE),
    ]


def rppd_strip(width: object, length: object, segments: object, name: str | None = None) -> Tile:
    """An rppd strip of the given segment width and length (um) in a ptap guard ring on VSS."""
    sizes = checked(width, length, segments, name or "rppd_strip")
    name = name or strip_name(*sizes)
    return guard_ring(strip_core(*sizes, name), name)
