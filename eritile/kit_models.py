"""Constants of the MIM capacitor and the rppd resistor, read from the kit's ngspice models."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

from eritile.spice import parse_number
from eritile.units import (
    Farad,
    FaradPerMicrometre,
    FaradPerSquareMicrometre,
    Micrometre,
    Ohm,
)

CORNER_FILE = "cornerCAP.lib"
CMIM_MODEL = "cmim_core"
RESISTOR_CORNER_FILE = "cornerRES.lib"
RPPD_SUBCIRCUIT = "rppd"
RPPD_SHEET = "rsh_rppd"
RPPD_HEAD = "rzspec"

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(.*?)\s*(?=\w+\s*=|$)")
PARAMETER_NAME = re.compile(r"[a-z_]\w*", re.IGNORECASE)


class KitModelError(ValueError):
    pass


@dataclass(frozen=True)
class CmimModel:
    corner: str
    area_capacitance: FaradPerSquareMicrometre
    perimeter_capacitance: FaradPerMicrometre


def read_cmim_model(models: Path, corner: str = "cap_typ") -> CmimModel:
    """CJ and CJSW of cmim_core at one corner of cornerCAP.lib.

    The cap_cmim subcircuit passes w/sf and l/sf with sf = 1e-6 to the
    model, so CJ is per square micrometre and CJSW per micrometre.
    """
    corners = models / CORNER_FILE
    section = corner_section(cards(corners), corner, corners)
    parameters = section_parameters(section)

    model = None
    for include in section_includes(section):
        model = find_model(cards(corners.parent / include), CMIM_MODEL)
        if model is not None:
            break
    if model is None:
        raise KitModelError(f"no file that corner {corner} of {corners} includes defines {CMIM_MODEL}")

    area = evaluate(model_parameter(model, "cj"), parameters, corner)
    perimeter = evaluate(model_parameter(model, "cjsw"), parameters, corner)
    for label, value in (("CJ", area), ("CJSW", perimeter)):
        if value <= 0:
            raise KitModelError(f"{label} of {CMIM_MODEL} at corner {corner} is {value}, not positive")
    return CmimModel(corner, FaradPerSquareMicrometre(area), FaradPerMicrometre(perimeter))


def unit_capacitance(model: CmimModel, width: Micrometre, length: Micrometre) -> Farad:
    if width <= 0 or length <= 0:
        raise ValueError(f"a MIM plate of {width} um by {length} um has no area")
    return Farad(model.area_capacitance * width * length + model.perimeter_capacitance * 2 * (width + length))


@dataclass(frozen=True)
class RppdModel:
    """Sheet resistance per square and the resistance of one head times the width (ohm um)."""

    corner: str
    sheet: Ohm
    head: float


def read_rppd_model(models: Path, corner: str = "res_typ") -> RppdModel:
    """rsh_rppd at one corner of cornerRES.lib and rzspec of the rppd subcircuit.

    The subcircuit gives each head rzspec/w in ohm, with rzspec in ohm m.
    """
    corners = models / RESISTOR_CORNER_FILE
    section = corner_section(cards(corners), corner, corners)
    parameters = section_parameters(section)
    sheet = evaluate(RPPD_SHEET, parameters, corner)

    head = None
    for include in section_includes(section):
        values = subcircuit_parameters(cards(corners.parent / include), RPPD_SUBCIRCUIT)
        if values is not None:
            if RPPD_HEAD not in values:
                raise KitModelError(f"the subcircuit {RPPD_SUBCIRCUIT} in {include} sets no {RPPD_HEAD}")
            head = evaluate(values[RPPD_HEAD], {}, corner) * 1e6
            break
    if head is None:
        raise KitModelError(f"no file that corner {corner} of {corners} includes defines {RPPD_SUBCIRCUIT}")
    for label, value in ((RPPD_SHEET, sheet), (RPPD_HEAD, head)):
        if value <= 0:
            raise KitModelError(f"{label} of {RPPD_SUBCIRCUIT} at corner {corner} is {value}, not positive")
    return RppdModel(corner, Ohm(sheet), head)


def rppd_resistance(model: RppdModel, width: Micrometre, length: Micrometre, segments: int = 1) -> Ohm:
    """Straight segments in series, each its body plus two heads."""
    if width <= 0 or length <= 0 or segments < 1:
        raise ValueError(f"{segments} segments of {width} um by {length} um make no resistor")
    return Ohm(segments * (model.sheet * length / width + 2 * model.head / width))


# spice cards

def cards(path: Path) -> list[str]:
    """Lines of a SPICE file with comments dropped and + continuations joined."""
    if not path.is_file():
        raise FileNotFoundError(f"the kit's model file {path} is missing")
    joined: list[str] = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise KitModelError(f"{path} starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def keyword(card: str) -> str:
    return card.split(maxsplit=1)[0].lower()


def corner_section(lines: list[str], corner: str, path: Path) -> list[str]:
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == corner.lower():
            start = index + 1
            break
    if start is None:
        raise KitModelError(f"{path} has no section .LIB {corner}")
    for index in range(start, len(lines)):
        if keyword(lines[index]) == ".endl":
            return lines[start:index]
    raise KitModelError(f"section {corner} of {path} has no .ENDL")


def section_parameters(section: list[str]) -> dict[str, str]:
    parameters: dict[str, str] = {}
    for line in section:
        words = line.split(maxsplit=1)
        if words[0].lower() == ".param" and len(words) == 2:
            for name, value in ASSIGNMENT.findall(words[1]):
                parameters[name.lower()] = value
    return parameters


def section_includes(section: list[str]) -> list[str]:
    includes: list[str] = []
    for line in section:
        if keyword(line) == ".include":
            words = line.split(maxsplit=1)
            if len(words) != 2:
                raise KitModelError(f"the card {line!r} names no file")
            includes.append(words[1].strip("'\""))
    return includes


def find_model(lines: list[str], name: str) -> str | None:
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() == name.lower():
            return line
    return None


def subcircuit_parameters(lines: list[str], name: str) -> dict[str, str] | None:
    """The .param values inside one .subckt, or None if the file does not define it."""
    inside = False
    values: dict[str, str] = {}
    for line in lines:
        words = line.split(maxsplit=2)
        if keyword(line) == ".subckt" and len(words) >= 2 and words[1].lower() == name.lower():
            inside = True
        elif inside and keyword(line) == ".ends":
            return values
        elif inside and keyword(line) == ".param":
            body = line.split(maxsplit=1)[1] if len(words) > 1 else ""
            values.update((key.lower(), value) for key, value in ASSIGNMENT.findall(body))
    return values if inside else None


def model_parameter(model: str, name: str) -> str:
    words = model.split(maxsplit=3)
    body = words[3].strip().removeprefix("(").removesuffix(")") if len(words) == 4 else ""
    values: dict[str, str] = {key.lower(): value for key, value in ASSIGNMENT.findall(body)}
    if name.lower() not in values:
        raise KitModelError(f"the card {model!r} gives no {name.upper()}")
    return values[name.lower()]


# parameter values

def evaluate(expression: str, parameters: Mapping[str, str], corner: str, depth: int = 0) -> float:
    """A number, a parameter, or a product of them, as the corner files write them."""
    if depth > len(parameters):
        raise KitModelError(f"the parameters of corner {corner} refer to each other in a loop")
    text = expression.strip().strip("{}'\"").strip()
    if not text:
        raise KitModelError(f"an empty value at corner {corner}")

    product = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        try:
            product *= parse_number(factor)
            continue
        except ValueError:
            pass
        if PARAMETER_NAME.fullmatch(factor) is None:
            raise KitModelError(f"{expression!r} at corner {corner} is not a number or a product")
        if factor.lower() not in parameters:
            raise KitModelError(f"corner {corner} sets no parameter {factor}")
        product *= evaluate(parameters[factor.lower()], parameters, corner, depth + 1)
    return product
