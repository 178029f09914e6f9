from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from eritile.catalogue import RPPD_CASES, RPPD_STRIP, tiles
from eritile.characterise import signoff_extract
from eritile.kit_models import read_rppd_model, rppd_resistance
from eritile.layout import Writer
from eritile.netlist import spice_deck, subcircuit
from eritile.pdk import METAL1, METAL3, METAL4, kit_root, ngspice_models
from eritile.spice import simulate
from eritile.tile import Edge, Tile, TileError
from eritile.tiles.guard_ring import MARGIN
from eritile.tiles.resistor import SEGMENT_GAP, rppd_strip, strip_name
from eritile.units import um

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tiles.toml"
EXTRACTED = ROOT / "build" / "extracted"

POLYRES = (128, 0)
SALBLOCK = (28, 0)
SALBLOCK_SPACE_NM = 420
DRIVE = 0.1
TOLERANCE = 0.03

SIGNED_OFF = {"rppd_strip": RPPD_STRIP, **{strip_name(*sizes): sizes for sizes in RPPD_CASES}}


def flat_region(tile: Tile, layer: tuple[int, int]) -> db.Region:
    writer = Writer()
    top = writer.cell(tile, labelled=True)
    index = writer.layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def chain(tile: Tile) -> list[str]:
    """Nets from A along the series devices."""
    pairs = [(device.nodes[0], device.nodes[1]) for device in tile.all_devices()]
    nets = ["A"]
    while pairs:
        touching = [pair for pair in pairs if nets[-1] in pair]
        assert len(touching) == 1, f"{nets[-1]} meets {len(touching)} segments"
        pairs.remove(touching[0])
        nets.append(touching[0][1] if touching[0][0] == nets[-1] else touching[0][0])
    return nets


# geometry

@pytest.mark.parametrize("segments", [1, 2, 3, 4, 5])
def test_segments_side_by_side(segments: int) -> None:
    tile = rppd_strip(0.5, 2.0, segments)
    devices = tile.all_devices()
    assert len(devices) == segments
    assert len({device.y for device in devices}) == 1
    xs = sorted(device.x for device in devices)
    for left, right in zip(xs, xs[1:]):
        assert right - left == pytest.approx(0.5 + SEGMENT_GAP)

    bodies = flat_region(tile, POLYRES)
    assert bodies.count() == segments
    salblock = flat_region(tile, SALBLOCK)
    assert salblock.count() == segments
    assert salblock.space_check(SALBLOCK_SPACE_NM).is_empty()

    # head metal: the links leave one piece per junction and one per end,
    # and the ring is one piece more
    assert flat_region(tile, (METAL1.number, METAL1.datatype)).count() == segments + 2


@pytest.mark.parametrize("segments", [1, 4])
def test_pcell_inside_ring(segments: int) -> None:
    tile = rppd_strip(1.0, 3.0, segments)
    for device in tile.all_devices():
        assert device.x - 0.2 >= MARGIN and device.y - 0.61 >= MARGIN
        assert device.x + 1.0 + 0.2 <= tile.width - MARGIN
        assert device.y + 3.0 + 0.61 <= tile.height - MARGIN


def test_ports() -> None:
    tile = rppd_strip(*RPPD_STRIP)
    found = {(port.net, port.layer, port.edge) for port in tile.ports}
    assert found == {("A", METAL3, Edge.BOTTOM), ("B", METAL3, Edge.TOP), ("VSS", METAL4, Edge.RIGHT)}


def test_names() -> None:
    makers = tiles()
    assert makers["rppd_strip"]().name == "rppd_strip"
    for width, length, segments in RPPD_CASES:
        name = strip_name(width, length, segments)
        assert makers[name]().name == name
    assert rppd_strip(0.5, 2.0, 3).name == "rppd_strip_w0p5_l2_s3"


# netlist

@pytest.mark.parametrize("segments", [1, 2, 4, 7])
def test_series_chain(segments: int) -> None:
    tile = rppd_strip(1.0, 15.5, segments)
    assert subcircuit(tile).ports == ("A", "B", "VSS")
    nets = chain(tile)
    assert len(nets) == segments + 1 and nets[-1] == "B"
    assert len(set(nets)) == len(nets)

    lines = [line.split() for line in spice_deck(tile).splitlines() if line.startswith("X")]
    assert len(lines) == segments
    for words in lines:
        assert words[3:] == ["VSS", "rppd", "w=1u", "l=15.5u", "b=0", "ps=0.18u"]
        assert not any(word.lower().startswith("m=") for word in words)


# refused values

@pytest.mark.parametrize(
    "width, length, segments, says",
    [
        (0.49, 2.0, 1, "under"),
        (0.505, 2.0, 1, "10 nm grid"),
        (math.nan, 2.0, 1, "finite"),
        (math.inf, 2.0, 1, "finite"),
        (True, 2.0, 1, "number"),
        ("1", 2.0, 1, "number"),
        (1.0, 0.495, 1, "under"),
        (1.0, 2.002, 1, "5 nm grid"),
        (1.0, -math.inf, 1, "finite"),
        (1.0, 2.0, 0, "at least 1"),
        (1.0, 2.0, -3, "at least 1"),
        (1.0, 2.0, 4.0, "whole number"),
        (1.0, 2.0, True, "whole number"),
        (1.0, 2.0, "4", "whole number"),
    ],
)
def test_refused(width: object, length: object, segments: object, says: str) -> None:
    with pytest.raises(TileError, match=says):
        rppd_strip(width, length, segments)


def test_smallest() -> None:
    assert len(rppd_strip(0.5, 0.5, 1).all_devices()) == 1


# resistance

def resistance_deck(title: str, cards: list[str], cell: str, ports: tuple[str, ...]) -> str:
    nodes = {"A": "a", "B": "0", "VSS": "0"}
    return "\n".join(
        [
            title,
            f".lib {ngspice_models() / 'cornerRES.lib'} res_typ",
            *cards,
            f"X1 {' '.join(nodes[port] for port in ports)} {cell}",
            f"Va a 0 DC {DRIVE}",
            ".control",
            "op",
            f"let resistance = {DRIVE}/abs(i(va))",
            "print resistance",
            ".endc",
            ".end",
            "",
        ]
    )


def formula(width: float, length: float, segments: int) -> float:
    return rppd_resistance(read_rppd_model(ngspice_models()), um(width), um(length), segments)


def check_resistance(measured: float, expected: float, what: str) -> None:
    error = measured / expected - 1
    assert abs(error) <= TOLERANCE, (
        f"{what} measures {measured:.1f} ohm, {error:+.1%} from {expected:.1f} ohm of the model's sheet and heads"
    )


def test_check_limits() -> None:
    check_resistance(16400 * 1.029, 16400, "strip")
    check_resistance(16400 * 0.971, 16400, "strip")
    for measured in (16400 * 0.75, 16400 * 2, 16400 / 2, 16400 * 1.031):
        with pytest.raises(AssertionError):
            check_resistance(measured, 16400, "strip")


def test_formula() -> None:
    assert formula(1.0, 15.5, 4) == pytest.approx(4 * (260.0 * 15.5 + 2 * 35.0), rel=1e-12)
    assert formula(0.5, 2.0, 1) == pytest.approx(260.0 * 4 + 2 * 70.0, rel=1e-12)


@pytest.mark.parametrize("cell", list(SIGNED_OFF))
def test_netlist_resistance(cell: str, tmp_path: Path) -> None:
    sizes = SIGNED_OFF[cell]
    tile = rppd_strip(*sizes, name=cell)
    circuit = subcircuit(tile)
    deck = resistance_deck(f"{tile.name} from A to B", [circuit.spice()], tile.name, circuit.ports)
    measured = simulate(deck, tmp_path, kit_root(), ["resistance"])["resistance"]
    expected = formula(*sizes)
    print(f"{tile.name}: netlist {measured:.1f} ohm, formula {expected:.1f} ohm")
    check_resistance(measured, expected, f"the netlist of {tile.name}")


@pytest.mark.parametrize("cell", list(SIGNED_OFF))
def test_extracted_resistance(cell: str, tmp_path: Path) -> None:
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    assert layout.is_file(), f"{layout} is missing, so make has not built the tiles"
    signoff_extract(CONFIG.relative_to(ROOT), [cell], ROOT)
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    text = netlist.read_text()
    header = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    assert header is not None, f"{netlist} has no subcircuit {cell}"
    ports = tuple(header[1].split())
    assert sorted(ports) == ["A", "B", "VSS"]
    sizes = SIGNED_OFF[cell]
    devices = [line for line in text.splitlines() if line.startswith("X") and " rppd " in line]
    assert len(devices) == sizes[2]

    deck = resistance_deck(f"{cell} extracted, from A to B", [f".include {netlist}"], cell, ports)
    measured = simulate(deck, tmp_path, kit_root(), ["resistance"])["resistance"]
    expected = formula(*sizes)
    print(f"{cell}: extracted {measured:.1f} ohm, formula {expected:.1f} ohm")
    check_resistance(measured, expected, f"the extracted {cell}")
