"""Effective series resistance of a capacitor array between P and N, from an ngspice AC run."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from eritile.pdk import kit_root
from eritile.spice import Simulate, SpiceError, simulate

FREQUENCY = 10e6
PLATES = ("P", "N")
GROUND = "VSS"


class SeriesError(RuntimeError):
    pass


@dataclass(frozen=True)
class SeriesFigures:
    cell: str
    netlist: str
    frequency: float
    resistance: float
    capacitance: float

    @property
    def phase(self) -> float:
        """omega * R * C in degrees, the phase that the array's resistance costs its node."""
        return math.degrees(2 * math.pi * self.frequency * self.resistance * self.capacitance)


def series_deck(cell: str, netlist: Path, ports: Sequence[str], frequency: float = FREQUENCY) -> str:
    """P driven, N held at AC ground; prints the real and imaginary parts of the impedance seen from P to N.

    The current is taken in the N source, so the plates' capacitance to the
    substrate, which returns through VSS, stays out of the figure.
    """
    missing = [net for net in PLATES if net not in ports]
    if missing:
        raise SeriesError(f"{cell}: the extracted netlist has no port {', '.join(missing)}")
    lines = [
        f"* {cell}, series resistance from P to N at {frequency / 1e6:g} MHz",
        ".lib cornerCAP.lib cap_typ",
        f".include {netlist.resolve()}",
        f"Xdut {' '.join(ports)} {cell}",
        "Vp P 0 dc 0 ac 1",
        "Vn N 0 dc 0",
    ]
    if GROUND in ports:
        lines.append(f"V{GROUND.lower()} {GROUND} 0 0")
    lines += [
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let impedance = 1 / i(vn)",
        "let resistance = real(impedance)",
        "let reactance = imag(impedance)",
        "print resistance",
        "print reactance",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judged(cell: str, netlist: Path, frequency: float, resistance: float, reactance: float) -> SeriesFigures:
    """The figures of one run, refused where no passive series R-C could give them."""
    if reactance >= 0:
        raise SeriesError(
            f"{cell}: the impedance from P to N has a reactance of {reactance:.4g} ohm, not a capacitor's,"
            " so P and N are swapped or the array is open"
        )
    if resistance <= 0:
        raise SeriesError(f"{cell}: the series resistance is {resistance:.4g} ohm, which no passive array has")
    capacitance = -1 / (2 * math.pi * frequency * reactance)
    return SeriesFigures(cell, str(netlist), frequency, resistance, capacitance)


def measure_series(cell: str, netlist: Path, ports: Sequence[str], folder: Path, frequency: float = FREQUENCY,
                   run: Simulate = simulate) -> SeriesFigures:
    try:
        found = run(series_deck(cell, netlist, ports, frequency), folder, kit_root(), ["resistance", "reactance"],
                    "series")
    except SpiceError as error:
        raise SeriesError(f"{cell}: {error}") from None
    return judged(cell, netlist, frequency, found["resistance"], found["reactance"])
