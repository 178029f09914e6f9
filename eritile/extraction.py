"""Flat subcircuits that `signoff extract` writes, read into elements and device cards."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable, Sequence

from eritile.spice import parse_number
from eritile.tile import Device

GROUND = "VSS"
SUBSTRATE_NODES = ("0", "untied_substrate")
FLOATING_TIE = "rfloat"
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
PIECE = "__"


class CharacterisationError(ValueError):
    """An extraction or a table that can't be read whole."""


@dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass(frozen=True)
class DeviceCard:
    name: str
    nodes: tuple[str, ...]
    model: str


@dataclass(frozen=True)
class Extraction:
    cell: str
    ports: tuple[str, ...]
    capacitors: tuple[Element, ...]
    resistors: tuple[Element, ...]
    devices: tuple[DeviceCard, ...] = ()


def _cards(text: str, source: str) -> list[tuple[int, str]]:
    cards: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise CharacterisationError(f"{source}:{number}: a continuation line with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def _element(words: list[str], number: int, source: str) -> Element:
    where = f"{source}:{number}"
    if len(words) != 4:
        raise CharacterisationError(f"{where}: {words[0]} has {len(words) - 1} fields, not two nodes and a value")
    try:
        value = parse_number(words[3])
    except ValueError:
        raise CharacterisationError(f"{where}: {words[0]} has the value {words[3]!r}, which is no number") from None
    if not math.isfinite(value) or value < 0:
        raise CharacterisationError(f"{where}: {words[0]} has the value {words[3]}, which is not a finite positive number")
    return Element(words[0], words[1], words[2], value)


def read_extraction(text: str, cell: str, source: str = "extraction") -> Extraction:
    """One flat subcircuit of devices, wiring capacitors and wire resistors.

    Any other card, or a card outside the subcircuit, is refused.
    """
    ports: tuple[str, ...] | None = None
    ended = False
    capacitors: list[Element] = []
    resistors: list[Element] = []
    devices: list[DeviceCard] = []
    for number, line in _cards(text, source):
        words = line.split()
        head = words[0].lower()
        where = f"{source}:{number}"
        if head == ".subckt":
            if ports is not None:
                raise CharacterisationError(f"{where}: a second .subckt")
            if len(words) < 3 or words[1] != cell:
                raise CharacterisationError(f"{where}: expected .subckt {cell} with its ports, found {line!r}")
            ports = tuple(words[2:])
            continue
        if ports is None or ended:
            raise CharacterisationError(f"{where}: {line!r} lies outside the subcircuit")
        if head == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != cell):
                raise CharacterisationError(f"{where}: {line!r} does not end {cell}")
            ended = True
        elif head[0] == "x":
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise CharacterisationError(f"{where}: device {words[0]} has no nodes or model")
            devices.append(DeviceCard(words[0], tuple(fields[:-1]), fields[-1]))
        elif head[0] == "c":
            capacitors.append(_element(words, number, source))
        elif head[0] == "r":
            resistors.append(_element(words, number, source))
        else:
            raise CharacterisationError(f"{where}: can't parse {line!r}")
    if ports is None:
        raise CharacterisationError(f"{source}: no .subckt {cell}")
    if not ended:
        raise CharacterisationError(f"{source}: .subckt {cell} has no .ends")
    return Extraction(cell, ports, tuple(capacitors), tuple(resistors), tuple(devices))


def _base(node: str) -> str:
    """The net of a node, without the piece that an "rc" extraction appends."""
    return node.split(PIECE, 1)[0]


def _chain(ends: Sequence[tuple[str, str]], start: str) -> list[str] | None:
    """Nodes of a series chain of two-terminal devices from start, or None where it branches."""
    nodes = [start]
    left = list(ends)
    while True:
        touching = [pair for pair in left if nodes[-1] in pair]
        if not touching:
            return nodes
        if len(touching) > 1:
            return None
        left.remove(touching[0])
        first, second = touching[0]
        nodes.append(second if first == nodes[-1] else first)


def named_chains(extraction: Extraction, devices: Iterable[Device]) -> Extraction:
    """The extraction with the inner nodes of resistor chains given the tile's net names.

    The LVS match merges series resistors, so Magic's names for the nodes
    between segments come back unmatched. Both chains are walked from each
    port that ends one, and the nodes take the names of the tile's nets in
    the same places.
    """
    drawn = [(device.nodes[0], device.nodes[1]) for device in devices if device.model in RESISTOR_MODELS]
    found = [(_base(card.nodes[0]), _base(card.nodes[1])) for card in extraction.devices
             if card.model in RESISTOR_MODELS and len(card.nodes) >= 2]
    names: dict[str, str] = {}
    for port in extraction.ports:
        schematic, extracted = _chain(drawn, port), _chain(found, port)
        if schematic is None or extracted is None or len(schematic) < 3:
            continue
        if len(schematic) != len(extracted) or schematic[-1] != extracted[-1]:
            raise CharacterisationError(
                f"{extraction.cell}: the resistor chain from {port} runs {' '.join(extracted)} in the extraction"
                f" and {' '.join(schematic)} in the tile"
            )
        for net, node in zip(schematic[1:-1], extracted[1:-1]):
            if names.setdefault(node, net) != net:
                raise CharacterisationError(f"{extraction.cell}: node {node} is both {names[node]} and {net}")

    def renamed(node: str) -> str:
        base, piece, rest = node.partition(PIECE)
        return names.get(base, base) + piece + rest

    def rename(element: Element) -> Element:
        return Element(element.name, renamed(element.first), renamed(element.second), element.value)

    return Extraction(
        extraction.cell,
        extraction.ports,
        tuple(rename(element) for element in extraction.capacitors),
        tuple(rename(element) for element in extraction.resistors),
        extraction.devices,
    )


def floating_nodes(extraction: Extraction) -> set[str]:
    """Nodes that signoff ties to ground through an Rfloat card because nothing else reaches them."""
    return {
        element.first
        for element in extraction.resistors
        if element.name.lower().startswith(FLOATING_TIE) and element.second in SUBSTRATE_NODES
        and element.first not in SUBSTRATE_NODES
    }


def net_of(node: str, nets: Sequence[str]) -> str:
    """The tile net that an extracted node belongs to; substrate nodes are VSS."""
    if node in SUBSTRATE_NODES:
        return GROUND
    base = node.split(PIECE, 1)[0]
    if base in nets:
        return base

    # Magic writes unlabelled inner nets in lower case
    matches = [net for net in nets if net.lower() == base.lower()]
    if len(matches) > 1:
        raise CharacterisationError(f"node {node} matches {' and '.join(matches)}, which differ only in case")
    if matches:
        return matches[0]
    raise CharacterisationError(f"node {node} belongs to no net of the tile ({', '.join(nets)})")
