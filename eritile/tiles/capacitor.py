"""MIM capacitor tiles: the unit, the null filler and the array."""

from __future__ import annotations

import math
import numbers
from typing import Literal

from eritile.pdk import METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA3, VIA4, Layer
from eritile.tile import Assembly, Device, Edge, Port, Rect, Tile, TileError, rect, square
from eritile.units import Micrometre, um

Side = Literal["P", "N"]

UNIT_WIDTH = um(4.5)
UNIT_HEIGHT = um(6.0)
MIM_SIDE = um(2.5)

# tile-local geometry, in um, for the top plate wired to P; the other
# orientation mirrors the capacitor stack about the tile's middle while the
# ribs stay put, so both orientations share every port
RIB_P = (4.26, 4.68)
RIB_N = (1.32, 1.74)
SPINE_P = (0.35, 0.85)
SPINE_N = (3.65, 4.15)
MIM_ORIGIN = (1.0, 0.85)
# the landing keeps 0.24 um from the bottom plate for rule M5.e, which the
# kit's deck misses between two wide lines, so it and its TopVia1 sit 0.03 um
# above the rib
LANDING = (1.2, 4.19, 3.3, 4.81)
TOP_PLATE_STRAP = (1.03, 3.3, 3.47, 5.13)
TOP_VIA_X = (1.75, 2.75)
TOP_VIA_Y = (4.29, 4.71)
VIA4_X = (1.6, 2.25, 2.9)
VIA_SIDE = 0.19


def _ribs() -> list[Rect]:
    width, height = float(UNIT_WIDTH), float(UNIT_HEIGHT)
    shapes = [
        rect(METAL4, 0, RIB_P[0], width, RIB_P[1]),
        rect(METAL4, 0, RIB_N[0], width, RIB_N[1]),
        rect(METAL3, SPINE_P[0], 0, SPINE_P[1], height),
        rect(METAL3, SPINE_N[0], 0, SPINE_N[1], height),
    ]
    shapes.append(square(VIA3, sum(SPINE_P) / 2, sum(RIB_P) / 2, VIA_SIDE))
    shapes.append(square(VIA3, sum(SPINE_N) / 2, sum(RIB_N) / 2, VIA_SIDE))
    return shapes


def _ports() -> tuple[Port, ...]:
    ports = []
    for net, rib, spine in (("P", RIB_P, SPINE_P), ("N", RIB_N, SPINE_N)):
        rib_centre, rib_width = um(round(sum(rib) / 2, 3)), um(round(rib[1] - rib[0], 3))
        spine_centre, spine_width = um(round(sum(spine) / 2, 3)), um(round(spine[1] - spine[0], 3))
        for edge in (Edge.LEFT, Edge.RIGHT):
            ports.append(Port(f"{net}_{edge.value}", net, net, METAL4, edge, rib_centre, rib_width))
        for edge in (Edge.BOTTOM, Edge.TOP):
            ports.append(Port(f"{net}_{edge.value}", net, net, METAL3, edge, spine_centre, spine_width))
    return tuple(ports)


def cap_unit(top_plate: Side) -> Tile:
    """One cap_cmim of 2.5 x 2.5 um between the P and N ribs."""
    if top_plate not in ("P", "N"):
        raise TileError(f"cap_unit: top plate must go to P or N, not {top_plate!r}")
    height = float(UNIT_HEIGHT)

    def vertical(y0: float, y1: float) -> tuple[float, float]:
        return (y0, y1) if top_plate == "P" else (height - y1, height - y0)

    shapes = _ribs()
    landing = vertical(LANDING[1], LANDING[3])
    shapes.append(rect(METAL5, LANDING[0], landing[0], LANDING[2], landing[1]))
    strap = vertical(TOP_PLATE_STRAP[1], TOP_PLATE_STRAP[3])
    shapes.append(rect(TOPMETAL1, TOP_PLATE_STRAP[0], strap[0], TOP_PLATE_STRAP[2], strap[1]))
    via = vertical(*TOP_VIA_Y)
    for x in TOP_VIA_X:
        shapes.append(rect(TOPVIA1, x - 0.21, via[0], x + 0.21, via[1]))
    top_rib, bottom_rib = (RIB_P, RIB_N) if top_plate == "P" else (RIB_N, RIB_P)
    for x in VIA4_X:
        shapes.append(square(VIA4, x, sum(top_rib) / 2, VIA_SIDE))
        shapes.append(square(VIA4, x, sum(bottom_rib) / 2, VIA_SIDE))

    bottom_plate: Side = "N" if top_plate == "P" else "P"
    mim_y = MIM_ORIGIN[1] if top_plate == "P" else height - MIM_ORIGIN[1]
    device = Device(
        name="C1",
        model="cap_cmim",
        nodes=(top_plate, bottom_plate),
        parameters=(("w", "2.5e-6"), ("l", "2.5e-6")),
        pcell="cmim",
        pcell_parameters=(("w", "2.5u"), ("l", "2.5u")),
        x=um(MIM_ORIGIN[0]),
        y=um(mim_y),
        mirror=top_plate == "N",
    )
    return Tile(
        name=f"cap_unit_{top_plate.lower()}",
        width=UNIT_WIDTH,
        height=UNIT_HEIGHT,
        ports=_ports(),
        shapes=tuple(shapes),
        devices=(device,),
    )


def cap_null() -> Tile:
    """The unit's ribs without a capacitor, to complete the last row of an array."""
    return Tile(name="cap_null", width=UNIT_WIDTH, height=UNIT_HEIGHT, ports=_ports(), shapes=tuple(_ribs()))


def _whole(value: object, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TileError(f"cap_array: {what} must be a whole number, not {value!r}")
    number = float(value)
    if not math.isfinite(number) or not number.is_integer():
        raise TileError(f"cap_array: {what} must be a whole number, not {value!r}")
    return int(number)


def array_layout(count: object, row_width: object) -> list[list[Side | None]]:
    """The top plate of every site, row by row from the bottom; None is a null tile.

    Orientations alternate in both directions, so each side of the node sees
    the same number of bottom plates to within one.
    """
    units = _whole(count, "the unit count")
    width = _whole(row_width, "the row width")
    if units <= 0:
        raise TileError(f"cap_array: the unit count must be positive, not {units}")
    if width <= 0:
        raise TileError(f"cap_array: the row width must be positive, not {width}")
    rows = -(-units // width)
    sites: list[list[Side | None]] = []
    for row in range(rows):
        line: list[Side | None] = []
        for column in range(width):
            if row * width + column < units:
                line.append("P" if (row + column) % 2 == 0 else "N")
            else:
                line.append(None)
        sites.append(line)
    return sites


def array_name(count: int, row_width: int) -> str:
    return f"cap_array_n{count}_w{row_width}"


def cap_array(count: object, row_width: object, name: str | None = None) -> Tile:
    """N units in rows of the given width, the last row completed with cap_null."""
    sites = array_layout(count, row_width)
    units = _whole(count, "the unit count")
    width = _whole(row_width, "the row width")
    tiles = {"P": cap_unit("P"), "N": cap_unit("N"), None: cap_null()}
    assembly = Assembly(name or array_name(units, width))
    for row, line in enumerate(sites):
        for column, side in enumerate(line):
            assembly.place(
                tiles[side],
                Micrometre(round(column * float(UNIT_WIDTH), 3)),
                Micrometre(round(row * float(UNIT_HEIGHT), 3)),
                instance=f"R{row}C{column}",
            )
    return assembly.build()
