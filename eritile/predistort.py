"""The unit-count rule: how many units an array needs so that its node lands on the requested value.

Every capacitance here is a half-circuit value of a differential node. A
capacitor across the pair counts twice, and a capacitor to ground counts
once on each side, so the two sides are averaged.
"""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Any, Mapping, Sequence

from eritile.characterise import Family, Fit, fitted, layout_shape, read_family
from eritile.extraction import GROUND, CharacterisationError
from eritile.kit_models import read_cmim_model, unit_capacitance
from eritile.pdk import ngspice_models
from eritile.records import field
from eritile.tiles.capacitor import MIM_SIDE
from eritile.units import Farad

MAX_ITERATIONS = 20
HALF_TOLERANCE = 1e-9
FEMTO = 1e15


class PredistortionError(ValueError):
    """A node that the rule can't size."""


def floating(capacitance: float) -> Farad:
    return Farad(2 * capacitance)


def grounded(positive: float, negative: float) -> Farad:
    return Farad((positive + negative) / 2)


def half_circuit(across: float, positive: float, negative: float) -> Farad:
    return Farad(floating(across) + grounded(positive, negative))


@dataclass(frozen=True)
class RoutingPart:
    """Wiring on the node whose capacitance grows with the array's rows."""

    name: str
    fixed: Farad
    per_row: Farad

    def at(self, rows: int) -> Farad:
        return Farad(self.fixed + self.per_row * rows)


@dataclass(frozen=True)
class Unit:
    capacitance: Farad
    parasitic: Farad


@dataclass(frozen=True)
class Node:
    name: str
    requested: Farad
    io: Farad
    routing: tuple[RoutingPart, ...]
    unit: Unit
    row_width: int
    phase: Fit | None = None

    def __post_init__(self) -> None:
        if isinstance(self.row_width, bool) or not isinstance(self.row_width, int) or self.row_width <= 0:
            raise PredistortionError(f"{self.name}: the row width must be a positive whole number, not {self.row_width!r}")
        for label, value in (("requested", self.requested), ("io", self.io), ("unit", self.unit.capacitance),
                             ("unit parasitic", self.unit.parasitic)):
            if not math.isfinite(value):
                raise PredistortionError(f"{self.name}: the {label} capacitance is not finite")
        if self.unit.capacitance <= 0:
            raise PredistortionError(f"{self.name}: the unit capacitance must be positive")

    def rows(self, units: int) -> int:
        return max(0, -(-units // self.row_width))

    def routing_at(self, rows: int) -> Farad:
        return Farad(sum(part.at(rows) for part in self.routing))

    def parasitic_at(self, rows: int) -> Farad:
        return Farad(self.io + self.routing_at(rows))


@dataclass(frozen=True)
class Sizing:
    node: Node
    compensated: bool
    units: int
    rows: int
    parasitic: Farad
    realised: Farad
    iterations: int

    @property
    def error(self) -> Farad:
        return Farad(self.realised - self.node.requested)

    @property
    def error_share(self) -> float:
        return self.error / self.node.requested

    @property
    def phase(self) -> float:
        """omega * R * C of the node's array at 10 MHz in millidegrees, from the array table's series fit."""
        if self.node.phase is None:
            raise PredistortionError(f"{self.node.name}: the array table gives no series phase")
        return fitted(self.node.phase, layout_shape(self.units, self.node.row_width))


def round_half_up(value: float) -> int:
    lower = math.floor(value)
    if abs(value - lower - 0.5) <= HALF_TOLERANCE * max(1.0, abs(value)):
        return lower + 1
    return round(value)


def uncompensated(node: Node) -> Node:
    """The same node with C_io, C_routing and C_unit,parasitic taken as zero."""
    return replace(
        node,
        io=Farad(0.0),
        routing=tuple(RoutingPart(part.name, Farad(0.0), Farad(0.0)) for part in node.routing),
        unit=Unit(node.unit.capacitance, Farad(0.0)),
    )


def size(node: Node, compensated: bool = True, max_iterations: int = MAX_ITERATIONS) -> Sizing:
    """N = (C_requested - C_io - C_routing)/(C_unit + C_unit,parasitic), iterated over the rows it needs.

    The realised value always counts every parasitic, so an uncompensated
    sizing shows how far its node lands from the request.
    """
    rule = node if compensated else uncompensated(node)
    present = rule.parasitic_at(0)
    if rule.requested <= present:
        raise PredistortionError(
            f"{node.name}: {rule.requested * FEMTO:.3f} fF requested is at or below the "
            f"{present * FEMTO:.3f} fF of parasitics already on the node"
        )
    per_unit = rule.unit.capacitance + rule.unit.parasitic

    seen: list[int] = []
    units = round_half_up(rule.requested / per_unit)
    for iteration in range(1, max_iterations + 1):
        rows = rule.rows(units)
        following = round_half_up((rule.requested - rule.parasitic_at(rows)) / per_unit)
        seen.append(following)
        if following == units:
            rows = node.rows(units)
            parasitic = Farad(node.parasitic_at(rows) + units * node.unit.parasitic)
            realised = Farad(parasitic + units * node.unit.capacitance)
            return Sizing(node, compensated, units, rows, parasitic, realised, iteration)
        units = following
    raise PredistortionError(
        f"{node.name}: the unit count did not settle in {max_iterations} iterations "
        f"(last counts {', '.join(str(count) for count in seen[-4:])}); "
        "a row boundary that the routing moves across can cause this, so try another row width"
    )


# nodes from the array table and a node file

def family_term(family: Family, term: str) -> Farad:
    """One term of the array table as a half-circuit capacitance."""
    return Farad(half_circuit(
        family.coefficient("P", "N", term),
        family.coefficient("P", GROUND, term),
        family.coefficient("N", GROUND, term),
    ) / FEMTO)


def array_routing(family: Family, row_width: int) -> RoutingPart:
    """The array's ribs and spines, as a fixed part and a part per row of the given width."""
    return RoutingPart(
        family.name,
        Farad(family_term(family, "fixed") + family_term(family, "per_column") * row_width),
        Farad(family_term(family, "per_row") + family_term(family, "per_site") * row_width),
    )


def unit_parasitic(family: Family) -> Farad:
    """A unit's plate parasitics over a null site, averaged over both orientations."""
    return Farad((family_term(family, "per_unit_p") + family_term(family, "per_unit_n")) / 2)


def model_unit(models: Path | None = None) -> Farad:
    """C_unit: twice the model capacitance of one floating unit at the typical corner."""
    model = read_cmim_model(models or ngspice_models())
    return floating(unit_capacitance(model, MIM_SIDE, MIM_SIDE))


def _field(record: Mapping[str, Any], key: str, kind: type, where: str) -> Any:
    value = field(record, key, kind, where, PredistortionError)
    if isinstance(value, float) and value < 0:
        raise PredistortionError(f"{where}: {key} must be a capacitance of at least zero, not {value!r}")
    return value


NODE_KEYS = {"name", "requested", "row_width", "inputs", "outputs", "load"}


def read_nodes(path: Path, family: Family, unit: Farad) -> list[Node]:
    """Nodes from a TOML file of half-circuit values in fF."""
    if not path.is_file():
        raise PredistortionError(f"there is no node file {path}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PredistortionError(f"{path}: not a node file ({error})") from None
    where = str(path)
    if _field(record, "unit", str, where) != "fF":
        raise PredistortionError(f"{where}: capacitances must be given in fF")
    ota = _field(record, "ota", dict, where)
    port_input = _field(ota, "input", float, f"{where}: ota")
    port_output = _field(ota, "output", float, f"{where}: ota")
    entries = _field(record, "node", list, where)
    if not entries:
        raise PredistortionError(f"{where}: no node is given")
    parasitic = unit_parasitic(family)
    if "phase" not in family.series:
        raise PredistortionError(f"{where}: the array table {family.name} gives no series phase")
    nodes: list[Node] = []
    for index, entry in enumerate(entries):
        what = f"{where}: node {index}"
        if not isinstance(entry, dict):
            raise PredistortionError(f"{what} must be a table")
        unknown = sorted(set(entry) - NODE_KEYS)
        if unknown:
            raise PredistortionError(f"{what}: unknown key {', '.join(unknown)}")
        name = _field(entry, "name", str, what)
        counts = [_field(entry, key, int, f"{what} ({name})") for key in ("inputs", "outputs", "row_width")]
        if counts[0] < 0 or counts[1] < 0:
            raise PredistortionError(f"{what} ({name}): port counts can't be negative")
        io = counts[0] * port_input + counts[1] * port_output + _field(entry, "load", float, f"{what} ({name})")
        row_width = counts[2]
        nodes.append(Node(
            name=name,
            requested=Farad(_field(entry, "requested", float, f"{what} ({name})") / FEMTO),
            io=Farad(io / FEMTO),
            routing=(array_routing(family, row_width),),
            unit=Unit(unit, parasitic),
            row_width=row_width,
            phase=family.series["phase"],
        ))
    names = [node.name for node in nodes]
    if len(set(names)) != len(names):
        raise PredistortionError(f"{where}: two nodes share a name")
    return nodes


# build report

def report(sizings: Sequence[Sizing]) -> str:
    """Requested, parasitic, realised and error of every node, and the worst error."""
    if not sizings:
        raise PredistortionError("no node to report")
    compensated = {sizing.compensated for sizing in sizings}
    if len(compensated) != 1:
        raise PredistortionError("a report holds one build, predistorted or uncompensated")
    title = "predistorted" if compensated.pop() else "uncompensated"
    header = ("node", "units", "rows", "requested fF", "parasitic fF", "parasitic %", "realised fF", "error fF", "error %",
              "phase mdeg")
    rows = [header]
    for sizing in sizings:
        requested = sizing.node.requested
        rows.append((
            sizing.node.name,
            str(sizing.units),
            str(sizing.rows),
            f"{requested * FEMTO:.1f}",
            f"{sizing.parasitic * FEMTO:.1f}",
            f"{100 * sizing.parasitic / requested:.2f}",
            f"{sizing.realised * FEMTO:.1f}",
            f"{sizing.error * FEMTO:+.2f}",
            f"{100 * sizing.error_share:+.3f}",
            f"{sizing.phase:.1f}",
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = [f"unit-count rule, {title} build, half-circuit values"]
    for index, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(row, widths))).rstrip())
        if index == 0:
            lines.append("  ".join("-" * width for width in widths))
    worst = worst_error(sizings)
    lines.append(f"largest error: {worst.node.name}, {100 * worst.error_share:+.3f} %")
    return "\n".join(lines) + "\n"


def worst_error(sizings: Sequence[Sizing]) -> Sizing:
    if not sizings:
        raise PredistortionError("no node to compare")
    worst = sizings[0]
    for sizing in sizings[1:]:
        if abs(sizing.error_share) > abs(worst.error_share):
            worst = sizing
    return worst


def main(arguments: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="eritile size")
    parser.add_argument("nodes", type=Path, help="node file")
    parser.add_argument("--table", type=Path, default=Path("characterisation") / "cap_array.toml")
    parser.add_argument("--uncompensated", action="store_true", help="size without the parasitics, as ellip3_uncompensated")
    parser.add_argument("--out", type=Path, help="report file")
    options = parser.parse_args(arguments)
    try:
        family = read_family(options.table)
        nodes = read_nodes(options.nodes, family, model_unit())
        text = report([size(node, compensated=not options.uncompensated) for node in nodes])
    except (CharacterisationError, PredistortionError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    if options.out:
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
