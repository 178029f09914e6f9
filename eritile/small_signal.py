"""Small-signal figures of a pair tile at one operating point, from ngspice."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from eritile.pdk import kit_root
from eritile.spice import Simulate, SpiceError, simulate

GATES = ("GP", "GN")
DRAINS = ("DP", "DN")
SOURCE_FORMS: Mapping[str, tuple[str, ...]] = {"joined": ("S",), "split": ("SP", "SN")}
GROUND = "VSS"

# a drain current this far from the bias that the tail sources set means the
# second run did not land on the first run's operating point
CURRENT_TOLERANCE = 0.01

class SmallSignalError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """Gates and drains at a common mode, each device on its share of the tail."""

    gates: float = 0.6
    drains: float = 0.6
    current: float = 34e-6
    frequency: float = 1e6
    corner: str = "mos_tt"
    temperature: float = 27.0

    def describe(self) -> str:
        return (
            f"{self.corner}, {self.temperature:g} C, gates and drains at {self.gates:g} V and {self.drains:g} V, "
            f"{self.current * 1e6:g} uA a device, {self.frequency / 1e6:g} MHz"
        )


@dataclass(frozen=True)
class PairFigures:
    cell: str
    netlist: str
    point: Point
    sources: Mapping[str, float]
    drain_current: float
    gm: float
    capacitance: Mapping[str, float]


def source_nets(ports: Sequence[str]) -> tuple[str, ...] | None:
    """The pair's source nets, or None when the ports are not a pair's."""
    for nets in SOURCE_FORMS.values():
        if set(ports) == {*GATES, *DRAINS, *nets, GROUND}:
            return nets
    return None


def _name(net: str) -> str:
    return f"V{net.lower()}"


def _instance(cell: str, ports: Sequence[str]) -> str:
    return f"Xdut {' '.join(ports)} {cell}"


def _head(cell: str, netlist: Path, point: Point, purpose: str) -> list[str]:
    return [
        f"* {cell}, {purpose}",
        f".lib cornerMOSlv.lib {point.corner}",
        f".include {netlist.resolve()}",
        f".temp {point.temperature:g}",
        f"V{GROUND.lower()} {GROUND} 0 0",
    ]


def bias_deck(cell: str, netlist: Path, ports: Sequence[str], sources: Sequence[str], point: Point) -> str:
    """Tail current sources on the source nets; prints each source voltage."""
    share = len(GATES) // len(sources)
    lines = _head(cell, netlist, point, "source voltages at the operating point")
    lines.append(_instance(cell, ports))
    lines += [f"{_name(net)} {net} 0 dc {point.gates:g}" for net in GATES]
    lines += [f"{_name(net)} {net} 0 dc {point.drains:g}" for net in DRAINS]
    lines += [f"I{net.lower()} {net} 0 dc {point.current * share:.6g}" for net in sources]
    lines += [".control", "op"]
    for net in sources:
        lines += [f"let source_{net.lower()} = v({net})", f"print source_{net.lower()}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(cell: str, netlist: Path, ports: Sequence[str], sources: Mapping[str, float], point: Point) -> str:
    """Every port on a voltage source: the drain current, gm, then each port driven alone."""
    driven = [*GATES, *DRAINS, *sources]
    lines = _head(cell, netlist, point, "small-signal figures")
    lines.append(_instance(cell, ports))
    values = {**{net: point.gates for net in GATES}, **{net: point.drains for net in DRAINS}, **sources}
    lines += [f"{_name(net)} {net} 0 dc {values[net]:.9g} ac 0" for net in driven]
    omega = 2 * math.pi * point.frequency
    lines += [".control", "op"]
    for net in DRAINS:
        lines += [f"let current_{net.lower()} = -i({_name(net)})", f"print current_{net.lower()}"]

    # differential drive, half on each gate
    lines += [
        f"alter @{_name(GATES[0])}[acmag] = 0.5",
        f"alter @{_name(GATES[1])}[acmag] = 0.5",
        f"alter @{_name(GATES[1])}[acphase] = 180",
        f"ac lin 1 {point.frequency:g} {point.frequency:g}",
        f"let gm = real(i({_name(DRAINS[1])}) - i({_name(DRAINS[0])}))",
        "print gm",
        f"alter @{_name(GATES[0])}[acmag] = 0",
        f"alter @{_name(GATES[1])}[acmag] = 0",
        f"alter @{_name(GATES[1])}[acphase] = 0",
    ]

    # one port at a time
    for net in driven:
        source = _name(net)
        lines += [
            f"alter @{source}[acmag] = 1",
            f"ac lin 1 {point.frequency:g} {point.frequency:g}",
            f"let capacitance_{net.lower()} = imag(-i({source})) / {omega:.9g}",
            f"print capacitance_{net.lower()}",
            f"alter @{source}[acmag] = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_pair(
    cell: str,
    netlist: Path,
    ports: Sequence[str],
    folder: Path,
    point: Point = Point(),
    run: Simulate = simulate,
) -> PairFigures:
    sources = source_nets(ports)
    if sources is None:
        raise SmallSignalError(f"{cell}: ports {' '.join(ports)} are not a pair's")
    kit = kit_root()
    try:
        found = run(bias_deck(cell, netlist, ports, sources, point), folder, kit,
                    [f"source_{net.lower()}" for net in sources], "bias")
        voltages = {net: found[f"source_{net.lower()}"] for net in sources}
        names = [*(f"current_{net.lower()}" for net in DRAINS), "gm"]
        names += [f"capacitance_{net.lower()}" for net in (*GATES, *DRAINS, *sources)]
        figures = run(ac_deck(cell, netlist, ports, voltages, point), folder, kit, names, "small_signal")
    except SpiceError as error:
        raise SmallSignalError(f"{cell}: {error}") from None

    for net in DRAINS:
        current = figures[f"current_{net.lower()}"]
        if abs(current / point.current - 1) > CURRENT_TOLERANCE:
            raise SmallSignalError(
                f"{cell}: the current into {net} is {current * 1e6:.3f} uA with the sources held, "
                f"not the {point.current * 1e6:g} uA that the tail set"
            )
    current = figures[f"current_{DRAINS[0].lower()}"]
    if figures["gm"] <= 0:
        raise SmallSignalError(f"{cell}: gm is {figures['gm']:.4g} S, so a drain or a gate is swapped")
    capacitance = {net: figures[f"capacitance_{net.lower()}"] for net in (*GATES, *DRAINS, *sources)}
    for net, value in capacitance.items():
        if value <= 0:
            raise SmallSignalError(f"{cell}: port {net} shows {value:.4g} F, which no passive port can")
    return PairFigures(cell, str(netlist), point, voltages, current, figures["gm"], capacitance)
