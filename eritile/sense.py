"""Sense of a wiring tile, from a DC run of its wrapper's extracted netlist."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from eritile.pdk import kit_root
from eritile.spice import Simulate, SpiceError, simulate

COMMON_MODE = 0.6
DIFFERENCE = 0.1
GROUND = "VSS"

# the strips carry no current, so anything but a gain of exactly +1 or -1
# means a line reaches the wrong output or none
TOLERANCE = 0.01

# every node gets a leak to ground, because the capacitor-only nets of the
# other parts have no DC path
SHUNT = 1e12

class SenseError(RuntimeError):
    pass


@dataclass(frozen=True)
class SenseFigure:
    tile: str
    gain: float
    expected: int


def sense_deck(cell: str, netlist: Path, ports: Sequence[str], inputs: tuple[str, str], outputs: tuple[str, str]) -> str:
    """A differential voltage on the inputs; prints the outputs' difference over it."""
    missing = [net for net in (*inputs, *outputs, GROUND) if net not in ports]
    if missing:
        raise SenseError(f"{cell}: the extracted netlist has no port {', '.join(missing)}")
    plus, minus = inputs
    lines = [
        f"* {cell}, sense of {plus} and {minus} at {outputs[0]} and {outputs[1]}",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        f".include {netlist.resolve()}",
        f".option rshunt={SHUNT:g}",
        f"Xdut {' '.join(ports)} {cell}",
        f"V{GROUND.lower()} {GROUND} 0 0",
        f"Vplus {plus} 0 dc {COMMON_MODE + DIFFERENCE / 2:g}",
        f"Vminus {minus} 0 dc {COMMON_MODE - DIFFERENCE / 2:g}",
        ".control",
        "op",
        f"let gain = (v({outputs[0]}) - v({outputs[1]})) / (v({plus}) - v({minus}))",
        "print gain",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judged(tile: str, gain: float, expected: int) -> SenseFigure:
    """The figure, refused unless the gain is the expected +1 or -1."""
    if expected not in (1, -1):
        raise SenseError(f"{tile}: the expected gain must be +1 or -1, not {expected}")
    if not math.isfinite(gain):
        raise SenseError(f"{tile}: the sense run gave no finite gain")
    if abs(gain - expected) > TOLERANCE:
        raise SenseError(f"{tile}: a differential input reaches the outputs with gain {gain:+.4f}, not {expected:+d}")
    return SenseFigure(tile, gain, expected)


def measure_sense(
    cell: str,
    netlist: Path,
    ports: Sequence[str],
    tile: str,
    inputs: tuple[str, str],
    outputs: tuple[str, str],
    expected: int,
    folder: Path,
    run: Simulate = simulate,
) -> SenseFigure:
    deck = sense_deck(cell, netlist, ports, inputs, outputs)
    try:
        found = run(deck, folder, kit_root(), ["gain"], f"sense_{tile}")
    except SpiceError as error:
        raise SenseError(f"{cell}: {error}") from None
    return judged(tile, found["gain"], expected)
