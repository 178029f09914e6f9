from __future__ import annotations

import math
import tomllib
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
import pytest

from eritile.characterise import array_shape
from eritile.series_resistance import FREQUENCY, SeriesError, judged, measure_series, series_deck
from eritile.spice import SpiceError
from eritile.tiles.capacitor import RIB_N, RIB_P, SPINE_N, SPINE_P, UNIT_HEIGHT, UNIT_WIDTH, VIA4_X, array_layout

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "characterisation"
OMEGA = 2 * math.pi * FREQUENCY


def reactance(capacitance: float) -> float:
    return -1 / (OMEGA * capacitance)


# deck

def test_deck() -> None:
    deck = series_deck("cap_unit_p", Path("unit.spice"), ("P", "N"))
    assert "Xdut P N cap_unit_p" in deck
    assert "Vp P 0 dc 0 ac 1" in deck
    assert "let impedance = 1 / i(vn)" in deck
    assert f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}" in deck
    assert "Vvss" not in deck
    assert "Vvss VSS 0 0" in series_deck("wrapped", Path("w.spice"), ("P", "N", "VSS"))


def test_deck_missing_plate() -> None:
    with pytest.raises(SeriesError, match="no port N"):
        series_deck("cap_unit_p", Path("unit.spice"), ("P", "VSS"))


# judging one run

def test_figures() -> None:
    found = judged("array", Path("a.spice"), FREQUENCY, 7.0, reactance(1.5e-12))
    assert found.resistance == 7.0
    assert found.capacitance == pytest.approx(1.5e-12, rel=1e-12)
    assert found.phase == pytest.approx(math.degrees(OMEGA * 7.0 * 1.5e-12), rel=1e-12)
    assert found.phase == pytest.approx(0.0378, abs=1e-4)


@pytest.mark.parametrize("value, passes", [(-1e-3, True), (0.0, False), (1e-3, False)])
def test_reactance_sign(value: float, passes: bool) -> None:
    if passes:
        judged("array", Path("a.spice"), FREQUENCY, 7.0, value)
        return
    with pytest.raises(SeriesError, match="swapped"):
        judged("array", Path("a.spice"), FREQUENCY, 7.0, value)


@pytest.mark.parametrize("value, passes", [(1e-6, True), (0.0, False), (-1.0, False)])
def test_resistance_sign(value: float, passes: bool) -> None:
    if passes:
        judged("array", Path("a.spice"), FREQUENCY, value, reactance(1e-12))
        return
    with pytest.raises(SeriesError, match="no passive array"):
        judged("array", Path("a.spice"), FREQUENCY, value, reactance(1e-12))


def test_missing_output(tmp_path: Path) -> None:
    def run(deck: str, folder: Path, kit: Path, names: Sequence[str], name: str) -> Mapping[str, float]:
        raise SpiceError("the output has no printed value of reactance")

    with pytest.raises(SeriesError, match="no printed value of reactance"):
        measure_series("array", tmp_path / "a.spice", ("P", "N"), tmp_path, run=run)


# a known R-C on the real simulator

def test_known_network(tmp_path: Path) -> None:
    netlist = tmp_path / "known.spice"
    netlist.write_text(".subckt known P N\nR1 P middle 10\nC1 middle N 1p\nC2 P 0 0.5p\n.ends known\n")
    found = measure_series("known", netlist, ("P", "N"), tmp_path / "run")
    assert found.resistance == pytest.approx(10.0, rel=1e-6)
    assert found.capacitance == pytest.approx(1e-12, rel=1e-6)


def test_garbled_netlist(tmp_path: Path) -> None:
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt garbled P N\nR1 P\n.ends garbled\n")
    with pytest.raises(SeriesError):
        measure_series("garbled", netlist, ("P", "N"), tmp_path / "run")


# second estimate: a resistor mesh of the ribs, spines and vias

# sheet and via resistances of the kit's Magic extraction deck, typical style
METAL_SHEET = 0.088
TOP_METAL_SHEET = 0.018
VIA_RESISTANCE = 9.0
TOP_VIA_RESISTANCE = 2.2
RIB_WIDTH = RIB_P[1] - RIB_P[0]
SPINE_WIDTH = SPINE_P[1] - SPINE_P[0]


def mesh_estimate(count: int, row_width: int) -> float:
    """Series resistance of the array from a resistor mesh of its ribs, spines and vias.

    Each net is fed at the label of its rib at the lower-left corner, every
    unit is a sink at the middle of its Via4 row, and the effective series
    resistance is w' K w with K the mesh's resistance matrix to the feed
    and w each unit's share of the capacitance.
    """
    sites = array_layout(count, row_width)
    width, height = float(UNIT_WIDTH), float(UNIT_HEIGHT)
    tap = sum(VIA4_X) / len(VIA4_X)
    total = 0.0
    for net, rib, spine in (("P", RIB_P, SPINE_P), ("N", RIB_N, SPINE_N)):
        spine_x = sum(spine) / 2
        nodes: dict[tuple[object, ...], int] = {}

        def node(key: tuple[object, ...]) -> int:
            return nodes.setdefault(key, len(nodes))

        links: list[tuple[int, int, float]] = []
        for row, line in enumerate(sites):
            along = [(0.0, node(("feed", row)))]
            for column in range(len(line)):
                along.append((spine_x + width * column, node(("via", row, column))))
                along.append((tap + width * column, node(("tap", row, column))))
            along.sort()
            for (x0, first), (x1, second) in zip(along, along[1:]):
                links.append((first, second, METAL_SHEET * (x1 - x0) / RIB_WIDTH))
            for column, side in enumerate(line):
                links.append((node(("via", row, column)), node(("spine", row, column)), VIA_RESISTANCE))
                if row + 1 < len(sites):
                    links.append((node(("spine", row, column)), node(("spine", row + 1, column)),
                                  METAL_SHEET * height / SPINE_WIDTH))
                if side is None:
                    continue

                # three Via4 to either plate, then two TopVia1 and a strap to the top plate
                device = VIA_RESISTANCE / 3 + (TOP_VIA_RESISTANCE / 2 + 15 * TOP_METAL_SHEET if side == net else 0.0)
                links.append((node(("tap", row, column)), node(("sink", row, column)), device))
        conductance = np.zeros((len(nodes), len(nodes)))
        for first, second, resistance in links:
            conductance[first, first] += 1 / resistance
            conductance[second, second] += 1 / resistance
            conductance[first, second] -= 1 / resistance
            conductance[second, first] -= 1 / resistance
        feed = nodes[("feed", 0)]
        keep = [index for index in range(len(nodes)) if index != feed]
        matrix = np.linalg.inv(conductance[np.ix_(keep, keep)])
        position = {index: place for place, index in enumerate(keep)}
        sinks = [index for key, index in nodes.items() if key[0] == "sink"]
        weights = np.zeros(len(keep))
        for sink in sinks:
            weights[position[sink]] = 1 / len(sinks)
        total += float(weights @ matrix @ weights)
    return total


def committed_series(cell: str) -> float:
    record = tomllib.loads((COMMITTED / f"{cell}.toml").read_text())
    assert record["series"]["resistance_unit"] == "ohm"
    value: float = record["series"]["resistance"]
    return value


ARRAYS = [(1, 1, "cap_unit_p"), (4, 4, "cap_array_n4_w4"), (8, 4, "cap_array_n8_w4"),
          (24, 6, "cap_array_n24_w6"), (126, 12, "cap_array_n126_w12")]


@pytest.mark.parametrize("count, row_width, cell", ARRAYS)
def test_series_against_mesh(count: int, row_width: int, cell: str) -> None:
    """The extracted figure within 15 % of the mesh estimate, which a factor of two or a lost net can't meet."""
    assert array_shape(cell) is not None
    estimate, extracted = mesh_estimate(count, row_width), committed_series(cell)
    assert extracted == pytest.approx(estimate, rel=0.15)
    assert not extracted / 2 == pytest.approx(estimate, rel=0.15)


def test_phase_of_node_array() -> None:
    """omega * R * C of the 126-unit array: about 7.3 ohm and 1.55 pF give 0.041 degrees."""
    record = tomllib.loads((COMMITTED / "cap_array_n126_w12.toml").read_text())["series"]
    expected = math.degrees(OMEGA * record["resistance"] * record["capacitance"] * 1e-15) * 1e3
    assert record["phase_unit"] == "mdeg"
    assert record["phase"] == pytest.approx(expected, abs=1e-3)
    assert record["phase"] == pytest.approx(41, abs=2)
