"""Physical quantities with their unit in the type.

Each unit is a distinct NewType over float, so mypy refuses a capacitance
where a length is expected. Arithmetic falls back to float, and the result
is given its unit again by the helpers below.
"""

from __future__ import annotations

import math
from typing import NewType

Micrometre = NewType("Micrometre", float)
Farad = NewType("Farad", float)
Ohm = NewType("Ohm", float)
Siemens = NewType("Siemens", float)
Ampere = NewType("Ampere", float)
Volt = NewType("Volt", float)
Hertz = NewType("Hertz", float)
FaradPerSquareMicrometre = NewType("FaradPerSquareMicrometre", float)
FaradPerMicrometre = NewType("FaradPerMicrometre", float)

NANOMETRES_PER_MICROMETRE = 1000


def um(value: float) -> Micrometre:
    return Micrometre(float(value))


def to_femtofarad(value: float) -> float:
    return float(value) * 1e15


def to_nanometres(length: Micrometre) -> int:
    """Integer nanometres of a length, refused unless it is whole."""
    scaled = float(length) * NANOMETRES_PER_MICROMETRE
    if not math.isfinite(scaled):
        raise ValueError(f"{length} um is not a finite length")
    whole = round(scaled)
    if not math.isclose(scaled, whole, abs_tol=1e-6):
        raise ValueError(f"{length} um is not a whole number of nanometres")
    return int(whole)


def from_nanometres(nanometres: int) -> Micrometre:
    return Micrometre(nanometres / NANOMETRES_PER_MICROMETRE)
