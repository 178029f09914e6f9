"""Substrate guard ring around a tile core."""

from __future__ import annotations

import dataclasses
import math

from eritile.pdk import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, PSD, VIA1, VIA2, VIA3, Layer
from eritile.tile import Edge, Port, Rect, Tile, TileError, rect, square
from eritile.units import um

# core boundary to ring, ring diffusion, ring to tile boundary (um)
GAP = 0.5
RING = 0.78
OUTER = 0.32
MARGIN = GAP + RING + OUTER

PSD_ENCLOSURE = 0.1
METAL_INSET = 0.08
CONT_SIDE = 0.16
CONT_PITCH = 0.36
VIA_SIDE = 0.19
STACK_SIDE = 0.5

RING_NET = "VSS"


def _annulus(layer: Layer, x0: float, y0: float, x1: float, y1: float, width: float) -> list[Rect]:
    return [
        rect(layer, x0, y0, x1, y0 + width),
        rect(layer, x0, y1 - width, x1, y1),
        rect(layer, x0, y0 + width, x0 + width, y1 - width),
        rect(layer, x1 - width, y0 + width, x1, y1 - width),
    ]


def _positions(start: float, stop: float) -> list[float]:
    """Contact centres from start to stop at no less than the contact pitch."""
    count = int(math.floor((stop - start) / CONT_PITCH + 1e-9)) + 1
    if count < 2:
        return [round((start + stop) / 2, 3)]
    step = (stop - start) / (count - 1)
    # centres on the 5 nm grid, spacing never below the pitch
    return [round(round((start + index * step) / 0.005) * 0.005, 3) for index in range(count)]


def ring_shapes(width: float, height: float) -> list[Rect]:
    """A closed ptap ring of diffusion, contacts and Metal1 inside a width x height boundary."""
    x0, y0, x1, y1 = OUTER, OUTER, width - OUTER, height - OUTER
    shapes = _annulus(ACTIV, x0, y0, x1, y1, RING)
    shapes += _annulus(PSD, x0 - PSD_ENCLOSURE, y0 - PSD_ENCLOSURE, x1 + PSD_ENCLOSURE, y1 + PSD_ENCLOSURE, RING + 2 * PSD_ENCLOSURE)
    shapes += _annulus(METAL1, x0 + METAL_INSET, y0 + METAL_INSET, x1 - METAL_INSET, y1 - METAL_INSET, RING - 2 * METAL_INSET)

    # contacts on the ring's centre line
    left, right = x0 + RING / 2, x1 - RING / 2
    bottom, top = y0 + RING / 2, y1 - RING / 2
    horizontal = _positions(left, right)
    for x in horizontal:
        shapes += [square(CONT, x, bottom, CONT_SIDE), square(CONT, x, top, CONT_SIDE)]
    for y in _positions(bottom, top)[1:-1]:
        shapes += [square(CONT, left, y, CONT_SIDE), square(CONT, right, y, CONT_SIDE)]
    return shapes


def _stack(x: float, y: float, width: float) -> list[Rect]:
    """Metal1 ring to a Metal4 port on the right edge, at the ring's lower right corner."""
    half = STACK_SIDE / 2
    shapes = [square(VIA1, x, y, VIA_SIDE), square(METAL2, x, y, STACK_SIDE), square(VIA2, x, y, VIA_SIDE)]
    shapes += [square(METAL3, x, y, STACK_SIDE), square(VIA3, x, y, VIA_SIDE)]
    shapes.append(rect(METAL4, x - half, y - half, width, y + half))
    return shapes


def _extension(port: Port, core: Tile) -> tuple[Port, Rect]:
    """The core's port carried across the margin to the ring tile's edge."""
    centre = float(port.offset) + MARGIN
    half = float(port.width) / 2
    width, height = float(core.width) + 2 * MARGIN, float(core.height) + 2 * MARGIN
    if port.edge is Edge.LEFT:
        wire = rect(port.layer, 0, centre - half, MARGIN, centre + half)
    elif port.edge is Edge.RIGHT:
        wire = rect(port.layer, width - MARGIN, centre - half, width, centre + half)
    elif port.edge is Edge.BOTTOM:
        wire = rect(port.layer, centre - half, 0, centre + half, MARGIN)
    else:
        wire = rect(port.layer, centre - half, height - MARGIN, centre + half, height)
    return dataclasses.replace(port, offset=um(round(centre, 3))), wire


def _tie(port: Port, core: Tile) -> list[Rect]:
    """Vias from a core's VSS port down to the ring where the port crosses it."""
    centre = float(port.offset) + MARGIN
    width, height = float(core.width) + 2 * MARGIN, float(core.height) + 2 * MARGIN
    middle = OUTER + RING / 2
    x, y = {
        Edge.LEFT: (middle, centre),
        Edge.RIGHT: (width - middle, centre),
        Edge.BOTTOM: (centre, middle),
        Edge.TOP: (centre, height - middle),
    }[port.edge]
    levels = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)]
    depth = {"Metal2": 1, "Metal3": 2, "Metal4": 3}.get(port.layer.name)
    if depth is None:
        raise TileError(f"{core.name}: VSS port {port.name} on {port.layer.name} can't be tied to the ring")
    shapes = []
    for via, metal in levels[:depth]:
        shapes.append(square(via, x, y, VIA_SIDE))
        if metal != port.layer:
            shapes.append(square(metal, x, y, STACK_SIDE))
    return shapes


def guard_ring(core: Tile, name: str) -> Tile:
    """The core inside a closed ptap ring on VSS.

    The core's ports on Metal3 and Metal4 are carried to the new boundary,
    and those on VSS drop to the ring where they cross it, so the core's
    own VSS and the ring are one net.
    """
    width = um(round(float(core.width) + 2 * MARGIN, 3))
    height = um(round(float(core.height) + 2 * MARGIN, 3))
    shapes: list[Rect] = [
        dataclasses.replace(shape, x0=um(round(shape.x0 + MARGIN, 3)), y0=um(round(shape.y0 + MARGIN, 3)),
                            x1=um(round(shape.x1 + MARGIN, 3)), y1=um(round(shape.y1 + MARGIN, 3)))
        for shape in core.shapes
    ]
    devices = tuple(
        dataclasses.replace(device, x=um(round(device.x + MARGIN, 3)), y=um(round(device.y + MARGIN, 3)))
        for device in core.all_devices()
    )

    ports: list[Port] = []
    for port in core.ports:
        if port.layer not in (METAL3, METAL4):
            raise TileError(f"{name}: port {port.name} of {core.name} is on {port.layer.name}, which can't cross the ring")
        moved, wire = _extension(port, core)
        ports.append(moved)
        shapes.append(wire)
        if port.net == RING_NET:
            shapes += _tie(port, core)

    shapes += ring_shapes(float(width), float(height))
    corner = OUTER + RING / 2
    shapes += _stack(float(width) - corner, corner, float(width))
    ports.append(Port("VSS_ring", RING_NET, RING_NET, METAL4, Edge.RIGHT, um(corner), um(STACK_SIDE)))

    nets = {port.net for port in ports}
    extra = tuple(net for net in core.nets if net not in nets)
    return Tile(
        name=name,
        width=width,
        height=height,
        ports=tuple(ports),
        shapes=tuple(shapes),
        devices=devices,
        extra_nets=extra,
    )
