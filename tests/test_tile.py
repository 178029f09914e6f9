from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from eritile.layout import write_gds
from eritile.netlist import Instance, NetlistError, spice_deck, subcircuit
from eritile.pdk import METAL3, METAL4, Layer
from eritile.tile import AbutmentError, Assembly, Device, Edge, Port, Rect, Tile, TileError, _abutting, load_tile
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


# neighbours and overlaps

def block(name: str, width: float, height: float, shift: float = 0.0) -> Tile:
    """P and N ports every 2 um along each edge, with a cap_cmim across them."""
    ports = []
    for edge in Edge:
        layer = METAL4 if edge.vertical else METAL3
        for step in range(round((height if edge.vertical else width) / 2)):
            for net, offset in (("P", 0.5), ("N", 1.5)):
                centre = um(round(2 * step + offset + (shift if edge is Edge.TOP else 0.0), 3))
                ports.append(Port(f"{net}_{edge.value}_{step}", net, net, layer, edge, centre, um(0.2)))
    device = Device("C1", "cap_cmim", ("P", "N"), (), "cmim", (), um(0.5), um(0.5))
    return Tile(name, um(width), um(height), tuple(ports), devices=(device,))


def mixed(right: Tile | None = None) -> Assembly:
    """A wide tile over two units, beside a tall one, placed out of geometric order."""
    unit = block("unit", 2.0, 2.0)
    assembly = Assembly("mixed")
    assembly.place(block("wide", 4.0, 2.0), um(0.0), um(2.0), "wide")
    assembly.place(block("tall", 2.0, 4.0), um(4.0), um(0.0), "tall")
    assembly.place(unit, um(0.0), um(0.0), "left")
    assembly.place(right or unit, um(2.0), um(0.0), "right")
    return assembly


def test_mixed_assembly_joins() -> None:
    joined = [(first.instance, port.name, second.instance, partner.name) for first, port, second, partner in
              mixed().check()]
    assert joined == [
        ("wide", "P_right_0", "tall", "P_left_1"), ("wide", "N_right_0", "tall", "N_left_1"),
        ("wide", "P_bottom_0", "left", "P_top_0"), ("wide", "N_bottom_0", "left", "N_top_0"),
        ("wide", "P_bottom_1", "right", "P_top_0"), ("wide", "N_bottom_1", "right", "N_top_0"),
        ("tall", "P_left_0", "right", "P_right_0"), ("tall", "N_left_0", "right", "N_right_0"),
        ("left", "P_right_0", "right", "P_left_0"), ("left", "N_right_0", "right", "N_left_0"),
    ]


def test_mixed_assembly_builds() -> None:
    tile = mixed().build()
    assert (tile.width, tile.height, tile.nets) == (6.0, 4.0, ("P", "N"))
    assert [port.name for port in tile.ports] == [
        f"{net}_{side}_{instance}" for instance, sides in (
            ("wide", ("left_0", "top_0", "top_1")),
            ("tall", ("right_0", "right_1", "bottom_0", "top_0")),
            ("left", ("left_0", "bottom_0")),
            ("right", ("bottom_0",)),
        ) for side in sides for net in ("P", "N")
    ]
    assert {port.net for port in tile.ports if port.role == "P"} == {"P"}
    assert [(device.name, device.nodes, device.x, device.y) for device in tile.all_devices()] == [
        ("wide_C1", ("P", "N"), 0.5, 2.5), ("tall_C1", ("P", "N"), 4.5, 0.5),
        ("left_C1", ("P", "N"), 0.5, 0.5), ("right_C1", ("P", "N"), 2.5, 0.5),
    ]


def test_second_tile_on_one_edge_is_checked() -> None:
    with pytest.raises(AbutmentError) as error:
        mixed(block("unit_shifted", 2.0, 2.0, shift=0.1)).build()
    message = str(error.value)
    assert "port P_bottom_1" in message and "wide (wide)" in message and "right (unit_shifted)" in message


@pytest.mark.parametrize("boxes, pairs", [
    ([(0, 0, 2000, 2000), (2000, 2000, 4000, 4000)], []),
    ([(2000, 2000, 4000, 4000), (0, 0, 2000, 2000)], []),
    ([(0, 2000, 2000, 4000), (2000, 0, 4000, 2000)], []),
    ([(0, 0, 2000, 2000), (2000, 1900, 4000, 3900)], [(0, 1, Edge.RIGHT)]),
    ([(0, 0, 2000, 2000), (2100, 0, 4100, 2000)], []),
    ([(2000, 0, 4000, 2000), (0, 0, 2000, 2000)], [(0, 1, Edge.LEFT)]),
    ([(0, 2000, 4000, 4000), (0, 0, 2000, 2000), (2000, 0, 4000, 2000)],
     [(0, 1, Edge.BOTTOM), (0, 2, Edge.BOTTOM), (1, 2, Edge.RIGHT)]),
], ids=["corner", "corner_reversed", "corner_rising", "one_step_of_edge", "gap_of_one_step", "left",
        "two_on_one_edge"])
def test_neighbours(boxes: list[tuple[int, int, int, int]], pairs: list[tuple[int, int, Edge]]) -> None:
    assert _abutting(boxes) == pairs


def test_corner_only_is_no_abutment() -> None:
    assembly = Assembly("corner")
    assembly.place(block("unit", 2.0, 2.0), um(0.0), um(0.0), "low")
    assembly.place(block("unit", 2.0, 2.0), um(2.0), um(2.0), "high")
    assert assembly.check() == []


@pytest.mark.parametrize("placements, overlapping", [
    ([(2.0, 0.0, 0.0), (2.0, 0.0, 0.0)], ("T0", "T1")),
    ([(4.0, 0.0, 0.0), (2.0, 1.0, 1.0)], ("T0", "T1")),
    ([(2.0, 1.0, 1.0), (4.0, 0.0, 0.0)], ("T0", "T1")),
    ([(2.0, 0.0, 0.0), (2.0, 1.9, 1.9)], ("T0", "T1")),
    ([(2.0, 0.0, 0.0), (2.0, 2.0, 0.0), (2.0, 4.0, 0.0), (2.0, 0.0, 1.0)], ("T0", "T3")),
    ([(2.0, 0.0, 4.0), (2.0, 2.0, 0.0), (2.0, 4.0, 0.0), (2.0, 3.0, 3.0), (2.0, 0.0, 2.1)], ("T0", "T4")),
], ids=["same_origin", "inside", "inside_placed_first", "corner_by_one_step", "apart_in_order", "above_and_apart"])
def test_overlaps(placements: list[tuple[float, float, float]], overlapping: tuple[str, str]) -> None:
    assembly = Assembly("overlaps")
    for index, (size, x, y) in enumerate(placements):
        assembly.place(rib(f"rib_{size:g}".replace(".", "p"), size=size), um(x), um(y), f"T{index}")
    with pytest.raises(AbutmentError, match="overlap") as error:
        assembly.check()
    message = str(error.value)
    assert all(f"{instance} (rib_" in message for instance in overlapping), message


# DC ports

def test_ac_ports_of_different_nets_join() -> None:
    left = rib()
    right = dataclasses.replace(left, ports=tuple(dataclasses.replace(port, net="Q") for port in left.ports))
    assert pair(left, right).build().nets == ("P",)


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
