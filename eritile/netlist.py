"""Subcircuits and instances, written as ngspice."""

from __future__ import annotations

from dataclasses import dataclass

from eritile.tile import Tile


class NetlistError(ValueError):
    """A subcircuit that ngspice would read wrongly or not at all."""


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple[str, ...]
    parameters: tuple[tuple[str, str], ...] = ()

    def line(self) -> str:
        for key, _ in self.parameters:
            if key.lower() == "m":
                raise NetlistError(f"{self.name}: m= is refused, repeat the instance instead")
        words = [f"X{self.name}", *self.nodes, self.model]
        words += [f"{key}={value}" for key, value in self.parameters]
        return " ".join(words)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    instances: tuple[Instance, ...]

    def spice(self) -> str:
        if len(set(self.ports)) != len(self.ports):
            raise NetlistError(f"{self.name}: a port is listed twice")
        names = [instance.name.lower() for instance in self.instances]
        if len(set(names)) != len(names):
            raise NetlistError(f"{self.name}: two instances share a name")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def subcircuit(tile: Tile) -> Subcircuit:
    """The tile's subcircuit, flat, with its port nets in order of first appearance."""
    ports: dict[str, None] = {}
    for port in tile.ports:
        ports.setdefault(port.net, None)
    instances = tuple(
        Instance(device.name, device.model, device.nodes, device.parameters) for device in tile.all_devices()
    )
    return Subcircuit(tile.name, tuple(ports), instances)


def spice_deck(tile: Tile) -> str:
    return f"* {tile.name}, written by eritile from its tile description\n" + subcircuit(tile).spice()
