from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from eritile.characterise import signoff_extract
from eritile.kit_models import read_cmim_model, unit_capacitance
from eritile.pdk import kit_root, ngspice_models
from eritile.spice import parse_number, simulate
from eritile.units import to_femtofarad, um

ROOT = Path(__file__).resolve().parents[1]
TILE = "cap_unit_p"
CONFIG = ROOT / "signoff" / "tiles.toml"
LAYOUT = ROOT / "build" / "gds" / f"{TILE}.gds"
NETLIST = ROOT / "build" / "extracted" / f"{TILE}.spice"

UNIT_SIDE = 2.5
HAND_VALUE = 1.5e-15 * 6.25 + 40e-18 * 10.0
FREQUENCY = 1e6
DEVICE_TOLERANCE = 0.02
WIRING_ALLOWANCE = 1.3

EXTRACTED = """* cap_unit_p, extracted by Magic
.subckt cap_unit_p P N
X0 P N cap_cmim l=2.5u w=2.5u
Cw0 N P 1.26363e-15
Cw1 N untied_substrate 9.2616e-16
Cw2 P untied_substrate 1.0884e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_unit_p
"""


# measurement

def capacitance_deck(title: str, cards: list[str]) -> str:
    """AC drive on node top, and the current of the 0 V source under node bottom.

    Only charge that flows from top to bottom passes the bottom source, so
    capacitance from either node to ground is left out.
    """
    return "\n".join(
        [
            title,
            f".lib {ngspice_models() / 'cornerCAP.lib'} cap_typ",
            *cards,
            "Vtop top 0 DC 0 AC 1",
            "Vbottom bottom 0 DC 0",
            ".control",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let capacitance = abs(i(vbottom))/(2*pi*{FREQUENCY:g}*1)",
            "print capacitance",
            ".endc",
            ".end",
            "",
        ]
    )


def measure(title: str, cards: list[str], folder: Path) -> float:
    return simulate(capacitance_deck(title, cards), folder, kit_root(), ["capacitance"])["capacitance"]


def check_device(measured: float, hand: float) -> None:
    error = measured / hand - 1
    assert abs(error) <= DEVICE_TOLERANCE, (
        f"cap_cmim simulates to {to_femtofarad(measured):.4f} fF, {error:+.1%} from the "
        f"hand value {to_femtofarad(hand):.4f} fF"
    )


def check_tile(measured: float, hand: float) -> None:
    assert hand <= measured <= WIRING_ALLOWANCE * hand, (
        f"{TILE} has {to_femtofarad(measured):.4f} fF from P to N, outside "
        f"{to_femtofarad(hand):.4f} fF to {WIRING_ALLOWANCE} times that"
    )


def cmim_size(netlist: str) -> tuple[float, float]:
    """Width and length in metres of the one cap_cmim instance of a netlist."""
    devices = [line for line in netlist.splitlines() if re.match(r"\s*x\S*\s.*\bcap_cmim\b", line, re.IGNORECASE)]
    assert len(devices) == 1, f"the netlist holds {len(devices)} cap_cmim instances, not 1"
    sizes = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", devices[0])}
    assert "w" in sizes and "l" in sizes, f"{devices[0].strip()!r} gives no w or l"
    return parse_number(sizes["w"]), parse_number(sizes["l"])


# limits of the checks

def test_device_limits() -> None:
    check_device(HAND_VALUE * 1.0199, HAND_VALUE)
    check_device(HAND_VALUE * 0.9801, HAND_VALUE)
    for measured in (HAND_VALUE * 1.0201, HAND_VALUE * 0.9799, HAND_VALUE * 2, HAND_VALUE / 2):
        with pytest.raises(AssertionError):
            check_device(measured, HAND_VALUE)


def test_tile_limits() -> None:
    check_tile(HAND_VALUE, HAND_VALUE)
    check_tile(HAND_VALUE * 1.2999, HAND_VALUE)
    for measured in (HAND_VALUE * 0.9999, HAND_VALUE * 1.3001, HAND_VALUE / 2):
        with pytest.raises(AssertionError):
            check_tile(measured, HAND_VALUE)


def test_cmim_size() -> None:
    width, length = cmim_size(EXTRACTED)
    assert width == pytest.approx(2.5e-6)
    assert length == pytest.approx(2.5e-6)


@pytest.mark.parametrize(
    "netlist",
    [
        EXTRACTED.replace("X0 P N cap_cmim l=2.5u w=2.5u\n", ""),
        EXTRACTED.replace("X0 P N cap_cmim l=2.5u w=2.5u\n", "X0 P N cap_cmim l=2.5u w=2.5u\nX1 P N cap_cmim l=2.5u w=2.5u\n"),
        EXTRACTED.replace(" w=2.5u", ""),
    ],
    ids=["none", "two", "no width"],
)
def test_cmim_size_refused(netlist: str) -> None:
    with pytest.raises(AssertionError):
        cmim_size(netlist)


def test_cmim_size_garbled() -> None:
    with pytest.raises(ValueError):
        cmim_size(EXTRACTED.replace("w=2.5u", "w=2.5x"))


# unit capacitance

def test_hand_value() -> None:
    assert HAND_VALUE == pytest.approx(9.775e-15, rel=1e-12)
    model = read_cmim_model(ngspice_models())
    assert unit_capacitance(model, um(UNIT_SIDE), um(UNIT_SIDE)) == pytest.approx(HAND_VALUE, rel=1e-9)


def test_device_simulation(tmp_path: Path) -> None:
    card = f"X1 top bottom cap_cmim w={UNIT_SIDE}u l={UNIT_SIDE}u"
    measured = measure("cap_cmim unit from P to N", [card], tmp_path)
    print(f"hand {to_femtofarad(HAND_VALUE):.4f} fF, cap_cmim in ngspice {to_femtofarad(measured):.4f} fF")
    check_device(measured, HAND_VALUE)


def test_extracted_tile(tmp_path: Path) -> None:
    assert LAYOUT.is_file(), f"{LAYOUT} is missing, so make has not built the tiles"
    assert CONFIG.is_file(), f"{CONFIG} is missing"

    signoff_extract(CONFIG.relative_to(ROOT), [TILE], ROOT)
    assert NETLIST.is_file(), f"signoff extract wrote no {NETLIST}"
    netlist = NETLIST.read_text()

    header = re.search(rf"^\.subckt\s+{TILE}\s+(.*)$", netlist, re.IGNORECASE | re.MULTILINE)
    assert header is not None, f"{NETLIST} has no subcircuit {TILE}"
    assert header[1].split() == ["P", "N"], f"{TILE} has the ports {header[1]}, not P N"

    width, length = cmim_size(netlist)
    assert math.isclose(width, UNIT_SIDE * 1e-6, rel_tol=1e-9), f"cap_cmim is {width} m wide"
    assert math.isclose(length, UNIT_SIDE * 1e-6, rel_tol=1e-9), f"cap_cmim is {length} m long"

    measured = measure(f"{TILE} extracted, from P to N", [f".include {NETLIST}", f"X1 top bottom {TILE}"], tmp_path)
    print(f"hand {to_femtofarad(HAND_VALUE):.4f} fF, extracted {TILE} {to_femtofarad(measured):.4f} fF from P to N")
    check_tile(measured, HAND_VALUE)
