"""Closed substrate-contact ring on VSS around every MOS device of a GDS cell."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Sequence

import klayout.db as db

from eritile.checks.layout_file import LayoutFileError, read_layout, shapes, top_cell
from eritile.pdk import (
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,
    TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Layer,
)

MAX_DISTANCE_UM = 10.0
LARGEST_DISTANCE_UM = 1000.0
DISC_VERTICES = 64
NET = "VSS"

METAL_STACK: tuple[Layer, ...] = (
    METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1,
)
METALS: tuple[Layer, ...] = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)
LABEL_DATATYPES = (25, 0)
RING_LAYERS: tuple[Layer, ...] = (PSD, CONT, METAL1)


class GuardRingError(LayoutFileError):
    """A cell that the guard-ring check can't be run on."""


@dataclass(frozen=True)
class Device:
    x: float
    y: float

    def __str__(self) -> str:
        return f"the MOS device at ({self.x:.2f}, {self.y:.2f}) um"


@dataclass(frozen=True)
class Verdict:
    cell: str
    devices: int
    failures: tuple[str, ...]

    @property
    def passed(self) -> int:
        return self.devices - len(self.failures)

    def summary(self) -> str:
        return f"guard rings: {self.passed} of {self.devices} devices in {self.cell} pass"


@dataclass
class Ring:
    region: Any
    holes: list[Any]
    nets: frozenset[str]
    grown: dict[int, Any] = field(default_factory=dict)

    def encloses(self, diffusion: Any) -> bool:
        return any(bool((diffusion - hole).is_empty()) for hole in self.holes)

    def reaches(self, diffusion: Any, distance: int) -> bool:
        if distance not in self.grown:
            self.grown[distance] = self.region.minkowski_sum(disc(distance))
        return bool((diffusion - self.grown[distance]).is_empty())


def disc(radius: int) -> Any:
    """A polygon inscribed in a circle, with vertices on both axes and both diagonals.

    Sizing would square or chamfer a ring corner that points into the
    opening and let a device through up to 41 % past the distance. The
    inscribed polygon is exact along straight edges and never reaches past
    the circle, so elsewhere the check is too strict by at most
    1 - cos(pi / 64) of the distance, about 0.12 %.

    A vertex that rounds to a grid point outside the circle is truncated
    toward the centre instead, because at 5 um the nearest grid point of the
    diagonal vertex lies 0.66 nm past the radius.
    """
    points = []
    for index in range(DISC_VERTICES):
        angle = 2 * math.pi * index / DISC_VERTICES
        x, y = radius * math.cos(angle), radius * math.sin(angle)
        nearest = round(x), round(y)
        if nearest[0] ** 2 + nearest[1] ** 2 > radius ** 2:
            nearest = math.trunc(x), math.trunc(y)
        points.append(db.Point(*nearest))
    return db.Polygon(points)


# reading

def labels(layout: Any, cell: Any, metal: Layer) -> Any:
    texts = db.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(metal.number, datatype)
        if index is not None:
            texts += db.Texts(cell.begin_shapes_rec(index))
    return texts


# nets

def net_labels(layout: Any, cell: Any, tap: Any, contacts: Any, probes: list[Any]) -> list[frozenset[str]]:
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    stack = {layer.name: shapes(layout, cell, layer) for layer in METAL_STACK}
    conductors = [tap, contacts, *stack.values()]
    for name, region in zip(["tap", CONT.name, *stack], conductors):
        extractor.register(region, name)
        extractor.connect(region)
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower, upper)

    texts_of_metals = []
    for metal in METALS:
        texts = labels(layout, cell, metal)
        extractor.register(texts, f"{metal.name}.label")
        extractor.connect(stack[metal.name], texts)
        texts_of_metals.append(texts)
    extractor.extract_netlist()

    found = []
    for point in probes:
        net = extractor.probe_net(stack[METAL1.name], point)
        names: set[str] = set()
        if net is not None:
            for texts in texts_of_metals:
                attached = db.Shapes()
                extractor.shapes_of_net(net, texts, True, attached)
                names.update(shape.text_string for shape in attached.each())
        found.append(frozenset(names))
    return found


def inner_point(polygon: Any) -> Any:
    # the bounding box centre of a trapezoid always lies on the trapezoid
    return polygon.decompose_trapezoids()[0].bbox().center()


# rings and devices

def guard_rings(layout: Any, cell: Any) -> list[Ring]:
    activ = shapes(layout, cell, ACTIV)
    contacts = shapes(layout, cell, CONT)
    metal1 = shapes(layout, cell, METAL1)
    tap = activ & shapes(layout, cell, PSD)
    tap -= shapes(layout, cell, NWELL)
    tap -= shapes(layout, cell, GATPOLY)

    # rings that meet only at a corner point are kept apart, so a corner
    # touch does not close a ring
    overlap = tap & metal1
    overlap.min_coherence = True
    candidates = [
        polygon
        for polygon in overlap.merged().interacting(contacts).each()
        if polygon.holes() > 0
    ]
    if not candidates:
        return []

    nets = net_labels(layout, cell, tap, contacts, [inner_point(polygon) for polygon in candidates])
    rings = []
    for polygon, names in zip(candidates, nets):
        holes = [
            db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            for hole in range(polygon.holes())
        ]
        rings.append(Ring(db.Region(polygon), holes, names))
    return rings


def devices(layout: Any, cell: Any) -> list[tuple[Device, Any]]:
    activ = shapes(layout, cell, ACTIV).merged()
    gates = (shapes(layout, cell, GATPOLY) & activ).merged()
    found = []
    for gate in gates.each():
        centre = gate.bbox().center()
        device = Device(centre.x * layout.dbu, centre.y * layout.dbu)
        found.append((device, activ.interacting(db.Region(gate))))
    found.sort(key=lambda pair: (pair[0].y, pair[0].x))
    return found


def check_cell(layout: Any, cell: Any, distance_um: float = MAX_DISTANCE_UM) -> Verdict:
    placed = devices(layout, cell)
    if not placed:
        raise GuardRingError(f"{cell.name}: no MOS device")
    if all(shapes(layout, cell, layer).is_empty() for layer in RING_LAYERS):
        names = ", ".join(layer.name for layer in RING_LAYERS)
        raise GuardRingError(f"{cell.name}: MOS devices and none of the guard ring's layers ({names})")

    rings = guard_rings(layout, cell)
    distance = round(distance_um / layout.dbu)
    failures = []
    for device, diffusion in placed:
        enclosing = [ring for ring in rings if ring.encloses(diffusion)]
        on_net = [ring for ring in enclosing if NET in ring.nets]
        if not enclosing:
            failures.append(f"{cell.name}: no closed guard ring around {device}")
        elif not on_net:
            nets = sorted(set().union(*(ring.nets for ring in enclosing)))
            where = f"on {', '.join(nets)}" if nets else "on no labelled net"
            failures.append(f"{cell.name}: guard ring not on {NET} around {device} ({where})")
        elif not any(ring.reaches(diffusion, distance) for ring in on_net):
            failures.append(
                f"{cell.name}: guard ring too far from {device} (more than {distance_um:g} um)"
            )
    return Verdict(cell.name, len(placed), tuple(failures))


def check_file(path: Path, cell_name: str | None = None, distance_um: float = MAX_DISTANCE_UM) -> Verdict:
    layout = read_layout(path)
    cell = top_cell(layout, path, cell_name)
    try:
        return check_cell(layout, cell, distance_um)
    except GuardRingError as error:
        raise GuardRingError(f"{path}: {error}") from None


# command line

def distance_option(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a distance in um") from None
    # sizing takes 32-bit coordinates, so the distance is bounded well below that
    if not math.isfinite(value) or not 0 < value <= LARGEST_DISTANCE_UM:
        raise argparse.ArgumentTypeError(f"{text!r} is not a distance above 0 and up to {LARGEST_DISTANCE_UM:g} um")
    return value


def main(arguments: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="eritile check-guard-rings")
    parser.add_argument("gds", type=Path, nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to check (default: the file's single top cell)")
    parser.add_argument(
        "--distance", type=distance_option, default=MAX_DISTANCE_UM,
        help=f"largest distance from the ring to any point of a device's Activ in um (default {MAX_DISTANCE_UM:g})",
    )
    options = parser.parse_args(arguments)

    status = 0
    for path in options.gds:
        try:
            verdict = check_file(path, options.cell, options.distance)
        except LayoutFileError as error:
            print(f"check-guard-rings: {error}", file=sys.stderr)
            status = 1
            continue
        for line in verdict.failures:
            print(line)
        print(verdict.summary())
        if verdict.failures:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
