from __future__ import annotations

from pathlib import Path

import pytest

from eritile.layout import write_gds
from eritile.netlist import Instance, NetlistError, spice_deck, subcircuit
from eritile.pdk import METAL3, METAL4, Layer
from eritile.tile import AbutmentError, Assembly, Device, Edge, Port, Rect, Tile, TileError, load_tile
from eritile.units import um

CASES = Path(__file__).resolve().parent / "cases" / "tiles"


def rib(
    name: str = "rib",
    offset: float = 1.0,
    width: float = 0.2,
    layer: Layer = METAL4,
    role: str = "P",
    size: float = 2.0,
) -> Tile:
    ports = tuple(
        Port(f"P_{edge.value}", role, role, layer, edge, um(offset), um(width))
        for edge in (Edge.LEFT, Edge.RIGHT)
    )
    wire = Rect(layer, um(0), um(round(offset - width / 2, 3)), um(size), um(round(offset + width / 2, 3)))
    return Tile(name, um(size), um(size), ports, shapes=(wire,))


def pair(left: Tile, right: Tile, gap: float = 0.0) -> Assembly:
    assembly = Assembly("pair")
    assembly.place(left, um(0), um(0), "left")
    assembly.place(right, um(round(float(left.width) + gap, 3)), um(0), "right")
    return assembly


# abutment

def test_ribs_abut() -> None:
    tile = pair(rib(), rib()).build()
    assert (tile.width, tile.height) == (4.0, 2.0)
    assert tile.nets == ("P",)
    assert sorted(port.name for port in tile.ports) == ["P_left_left", "P_right_right"]


def test_port_one_step_off() -> None:
    with pytest.raises(AbutmentError) as error:
        pair(rib(), rib("rib_shifted", offset=1.005)).build()
    message = str(error.value)
    assert "left (rib)" in message and "right (rib_shifted)" in message and "port P_" in message


@pytest.mark.parametrize(
    "other",
    [rib("rib_wide", width=0.3), rib("rib_metal3", layer=METAL3), rib("rib_n", role="N")],
    ids=["width", "layer", "role"],
)
def test_port_mismatch(other: Tile) -> None:
    with pytest.raises(AbutmentError, match="no partner"):
        pair(rib(), other).build()


def test_overlap_by_one_step() -> None:
    with pytest.raises(AbutmentError, match="overlap") as error:
        pair(rib(), rib(), gap=-0.1).build()
    assert "left (rib)" in str(error.value) and "right (rib)" in str(error.value)


def test_port_off_grid() -> None:
    with pytest.raises(TileError, match="port P_left"):
        rib(offset=1.0025)


def test_size_off_placement_grid() -> None:
    with pytest.raises(TileError, match="100 nm grid"):
        Tile("odd", um(2.05), um(2.0), ())


# views of a failed assembly

def write_views(assembly: Assembly, folder: Path) -> None:
    tile = assembly.build()
    write_gds(tile, folder / f"{tile.name}.gds")
    (folder / f"{tile.name}.spice").write_text(spice_deck(tile))


def test_failed_assembly_writes_nothing(tmp_path: Path) -> None:
    with pytest.raises(AbutmentError):
        write_views(pair(rib(), rib("rib_shifted", offset=1.005)), tmp_path)
    assert list(tmp_path.iterdir()) == []


# rows of unequal length

def rows(lengths: list[int]) -> Assembly:
    assembly = Assembly("rows")
    for row, length in enumerate(lengths):
        for column in range(length):
            assembly.place(rib(), um(2.0 * column), um(2.0 * row), f"R{row}C{column}")
    return assembly


@pytest.mark.parametrize("lengths", [[2, 3], [3, 2]], ids=["long_above_short", "short_above_long"])
def test_unequal_rows(lengths: list[int]) -> None:
    with pytest.raises(AbutmentError, match="do not fill a rectangle|faces no tile"):
        rows(lengths).build()


# descriptions

def test_description_loads() -> None:
    tile = load_tile(CASES / "rib.json")
    assert tile.name == "rib" and tile.nets == ("P",)
    assert pair(tile, tile).build().width == 4.0


@pytest.mark.parametrize(
    "case, reason",
    [
        ("garbled_json", "not a tile description"),
        ("missing_height", "height is missing"),
        ("unknown_layer", "unknown layer 'Metal9'"),
        ("string_width", "width must be float"),
        ("unknown_edge", "unknown edge 'north'"),
        ("shapes_number", "shapes"),
        ("infinite_width", "width"),
    ],
)
def test_garbled_description(case: str, reason: str) -> None:
    with pytest.raises(TileError, match=reason):
        load_tile(CASES / f"{case}.json")


# netlist

def test_multiplier_refused() -> None:
    with pytest.raises(NetlistError, match="m="):
        Instance("C1", "cap_cmim", ("P", "N"), (("w", "2.5e-6"), ("m", "2"))).line()

    device = Device("C1", "cap_cmim", ("P", "N"), (("M", "4"),), "cmim", (), um(0), um(0))
    ports = (
        Port("P_left", "P", "P", METAL4, Edge.LEFT, um(0.5), um(0.2)),
        Port("N_left", "N", "N", METAL4, Edge.LEFT, um(1.5), um(0.2)),
    )
    with pytest.raises(NetlistError, match="m="):
        spice_deck(Tile("cap_m", um(2.0), um(2.0), ports, devices=(device,)))


def test_subcircuit_port_order() -> None:
    ports = (
        Port("OUT_left", "OUT", "OUT", METAL4, Edge.LEFT, um(0.5), um(0.2)),
        Port("IN_bottom", "IN", "IN", METAL3, Edge.BOTTOM, um(1.0), um(0.2)),
        Port("OUT_right", "OUT", "OUT", METAL4, Edge.RIGHT, um(0.5), um(0.2)),
        Port("VDD_top", "VDD", "VDD", METAL3, Edge.TOP, um(1.0), um(0.2)),
    )
    tile = Tile("buffer", um(2.0), um(2.0), ports)
    assert subcircuit(tile).ports == ("OUT", "IN", "VDD")
    assert ".subckt buffer OUT IN VDD\n" in spice_deck(tile)
