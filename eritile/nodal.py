"""Frequency-domain nodal model of ellip3's gm-C ladder on the half circuit, with the OTA's phase of G and go.

Frequencies are normalised to the design centre, so omega = 1 is 9.64 MHz.
Every OTA carries the same G(f) = G exp(j phi(f)), with phi proportional to
frequency, and adds its output conductance to the node its output lands on.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from functools import cache
from typing import Callable, Sequence

import numpy as np
from numpy.typing import NDArray

FloatArray = NDArray[np.float64]
ComplexArray = NDArray[np.complex128]
Transfer = Callable[[FloatArray], ComplexArray]

# prototype, Rs = RL = 1, -3 dB at 1 rad/s
C1 = 1.4924
C3 = 1.4924
L2 = 1.2695
C2 = 0.1404
RIPPLE = 0.25

CENTRE = 9.64e6
REFERENCE = 22e6
RIPPLE_LIMIT = 0.6

# nodes 1, L and 3; the inductor current is held as VL = I_L/G on CL = L2
CAPACITANCE = np.array([
    [C1 + C2, 0.0, -C2],
    [0.0, L2, 0.0],
    [-C2, 0.0, C3 + C2],
])
# A_rs, A_b1 / A_l1, A_l3 / A_b3, A_rl, twists included
COUPLING = np.array([
    [1.0, 1.0, 0.0],
    [-1.0, 0.0, 1.0],
    [0.0, -1.0, 1.0],
])
# OTA outputs landing on each node
OUTPUTS = np.diag([3.0, 2.0, 2.0])

SWEEP = np.logspace(-2, 1, 4000)
STOPBAND = (2.2, 10.0)
STOPBAND_POINTS = 2000


class NodalError(ValueError):
    """A ladder or response that the model can't judge."""


@dataclass(frozen=True)
class Ota:
    """Phase of G in degrees at the reference frequency (a lead positive) and go/G, the same for all seven OTAs."""

    phase: float = 0.0
    go_ratio: float = 0.0
    reference: float = REFERENCE

    def __post_init__(self) -> None:
        for label, value in (("phase", self.phase), ("go/G", self.go_ratio), ("reference frequency", self.reference)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise NodalError(f"the OTA's {label} must be a finite number, not {value!r}")
        if self.reference <= 0:
            raise NodalError(f"the reference frequency must be positive, not {self.reference!r}")

    def transconductance(self, omega: FloatArray) -> ComplexArray:
        """G(omega)/G, with the phase scaled linearly from the reference frequency."""
        phase = math.radians(self.phase) * omega * CENTRE / self.reference
        result: ComplexArray = np.exp(1j * phase)
        return result


def admittance(ota: Ota, omega: FloatArray) -> ComplexArray:
    s = 1j * omega[:, None, None]
    gain = ota.transconductance(omega)[:, None, None]
    matrix: ComplexArray = s * CAPACITANCE + gain * COUPLING + ota.go_ratio * OUTPUTS
    return matrix


def transfer(ota: Ota, omega: FloatArray) -> ComplexArray:
    """H = V3/Vin, with A_in driving node 1 from the input."""
    omega = np.asarray(omega, dtype=np.float64).reshape(-1)
    drive = np.zeros((omega.size, 3, 1), dtype=np.complex128)
    drive[:, 0, 0] = ota.transconductance(omega)
    try:
        voltages = np.linalg.solve(admittance(ota, omega), drive)
    except np.linalg.LinAlgError:
        raise NodalError(f"the ladder with go/G = {ota.go_ratio:g} has a singular node matrix") from None
    result: ComplexArray = voltages[:, 2, 0]
    return result


def poles(ota: Ota) -> ComplexArray:
    """Natural frequencies of the ladder with its go but without the phase of G."""
    conductance = COUPLING + ota.go_ratio * OUTPUTS
    found: ComplexArray = np.linalg.eigvals(-np.linalg.solve(CAPACITANCE, conductance)).astype(np.complex128)
    return found


def ladder(ota: Ota) -> Transfer:
    """The ladder's response, refused when its go puts a pole on or right of the imaginary axis.

    The check leaves out the phase of G, because a phase linear in frequency
    has no finite set of poles. Taken as a first-order Pade delay, a lag of
    30 degrees at 22 MHz still leaves every pole in the left half plane, far
    beyond what the ripple limit lets through.
    """
    unstable = [pole for pole in poles(ota) if pole.real >= 0]
    if unstable:
        raise NodalError(
            f"the ladder with go/G = {ota.go_ratio:g} has a pole at {unstable[0]:.4g}, so it oscillates"
            " and its steady-state response means nothing"
        )

    def response(omega: FloatArray) -> ComplexArray:
        return transfer(ota, omega)

    return response


def decibels(transfer: Transfer, omega: FloatArray) -> FloatArray:
    magnitude = np.abs(np.asarray(transfer(omega), dtype=np.complex128))
    if magnitude.shape != omega.shape or not np.all(np.isfinite(magnitude)):
        raise NodalError("the response is not finite over the sweep")
    if np.any(magnitude <= 0):
        raise NodalError("the response has a zero inside the sweep")
    result: FloatArray = 20 * np.log10(magnitude)
    return result


def downward_crossing(omega: FloatArray, gain: FloatArray, level: float, start: int) -> float:
    """Where the gain first falls below level after index start, interpolated on a log frequency axis."""
    below = np.nonzero(gain[start:] < level)[0]
    if below.size == 0:
        raise NodalError(f"the response never falls to {level:.3f} dB up to omega = {omega[-1]:g}")
    index = start + int(below[0])
    if index == 0:
        raise NodalError(f"the response is already below {level:.3f} dB at omega = {omega[0]:g}")
    share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return float(np.exp(np.log(omega[index - 1]) + share * np.log(omega[index] / omega[index - 1])))


def dc_gain(transfer: Transfer) -> float:
    return float(10 ** (decibels(transfer, np.zeros(1))[0] / 20))


def cutoff(transfer: Transfer) -> float:
    """f3db: the first frequency at which the gain is 3 dB under its DC value."""
    level = 20 * math.log10(dc_gain(transfer)) - 3
    return downward_crossing(SWEEP, decibels(transfer, SWEEP), level, 0)


def passband_edge(transfer: Transfer) -> float:
    """The highest omega under 1 at which the gain is still within RIPPLE of its passband maximum."""
    omega = SWEEP[SWEEP < 1]
    gain = decibels(transfer, omega)
    level = float(np.max(gain)) - RIPPLE
    inside = np.nonzero(gain >= level)[0]
    return downward_crossing(SWEEP, decibels(transfer, SWEEP), level, int(inside[-1]))


@dataclass(frozen=True)
class Reference:
    """The ideal ladder's f3db and ripple-band edge, against which every other ladder is measured."""

    f3db: float
    edge: float


@cache
def ideal() -> Reference:
    response = ladder(Ota())
    return Reference(cutoff(response), passband_edge(response))


@dataclass(frozen=True)
class Figures:
    dc_gain: float
    f3db: float
    f3db_shift: float
    edge: float
    ripple_db: float
    passband_db: float
    stopband_db: float

    @property
    def f3db_shift_pct(self) -> float:
        return 100 * self.f3db_shift

    @property
    def meets_ripple(self) -> bool:
        return self.ripple_db <= RIPPLE_LIMIT


def measure(transfer: Transfer, reference: Reference | None = None) -> Figures:
    """f3db, ripple up to the edge moved with f3db, and stopband from 2.2 to 10 f3db."""
    reference = reference or ideal()
    f3db = cutoff(transfer)
    edge = reference.edge * f3db / reference.f3db

    band = np.append(SWEEP[SWEEP < edge], edge)
    passband = decibels(transfer, band)
    low, high = STOPBAND
    window = np.logspace(math.log10(low * f3db), math.log10(high * f3db), STOPBAND_POINTS)
    stopband = decibels(transfer, window)
    highest = float(np.max(passband))

    return Figures(
        dc_gain=dc_gain(transfer),
        f3db=f3db,
        f3db_shift=f3db / reference.f3db - 1,
        edge=edge,
        ripple_db=highest - float(np.min(passband)),
        passband_db=highest,
        stopband_db=highest - float(np.max(stopband)),
    )


def response(phase22_deg: float, go_ratio: float, reference: float = REFERENCE) -> Figures:
    """Figures of the ladder whose OTAs have phase22_deg of phase at the reference frequency and go/G = go_ratio."""
    return measure(ladder(Ota(phase22_deg, go_ratio, reference)))


def report(figures: Figures) -> str:
    verdict = "met" if figures.meets_ripple else "exceeded"
    return (
        f"ripple_db = {figures.ripple_db:.4f}\n"
        f"f3db_shift_pct = {figures.f3db_shift_pct:+.3f}\n"
        f"stopband_db = {figures.stopband_db:.2f}\n"
        f"ripple_limit_db = {RIPPLE_LIMIT:g} ({verdict})\n"
    )


def main(arguments: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m eritile.nodal",
        description="Ripple, f3db shift and stopband of ellip3's ladder with the OTA's phase of G and go. "
                    "Exits 1 when the ripple exceeds the limit or the ladder can't be judged.",
    )
    parser.add_argument("--phase22", type=float, required=True, help="phase of G at 22 MHz in degrees, a lead positive")
    parser.add_argument("--go-ratio", type=float, required=True, help="go/G, signed")
    options = parser.parse_args(arguments)
    try:
        figures = response(options.phase22, options.go_ratio)
    except NodalError as error:
        print(f"nodal: {error}", file=sys.stderr)
        return 1
    print(report(figures), end="")
    return 0 if figures.meets_ripple else 1


if __name__ == "__main__":
    sys.exit(main())
