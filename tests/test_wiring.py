from __future__ import annotations

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from eritile.tile import AbutmentError, Assembly, Edge, Tile, TileError
from eritile.tiles.capacitor import cap_array
from eritile.tiles.wiring import (
    COLUMN,
    LINE_N,
    LINE_P,
    OTA_DC_PORTS,
    ROUTE_HEIGHT,
    ROUTE_LINES,
    Direction,
    Sign,
    comb,
    dc_route,
    extension,
    ota_standin,
    turned,
    twist,
)
from eritile.tiles.wrappers import wrappers
from eritile.units import um

ROOT = Path(__file__).resolve().parents[1]


def ports_at(tile: Tile, edge: Edge) -> dict[float, str]:
    return {round(float(port.offset), 3): port.net for port in tile.ports if port.edge is edge}


# the tiles

def test_twist_crosses() -> None:
    tile = twist()
    assert ports_at(tile, Edge.BOTTOM) == {LINE_P: "P", LINE_N: "N"}
    assert ports_at(tile, Edge.TOP) == {LINE_P: "N", LINE_N: "P"}


def test_twist_in_a_wider_row() -> None:
    tile = twist(4, 2)
    assert float(tile.width) == 4 * COLUMN
    assert ports_at(tile, Edge.BOTTOM) == {2 * COLUMN + LINE_P: "P", 2 * COLUMN + LINE_N: "N"}


@pytest.mark.parametrize("columns, column", [(0, 0), (2, 2), (2, -1), (1.5, 0)])
def test_twist_refused(columns: object, column: object) -> None:
    with pytest.raises(TileError):
        twist(columns, column)  # type: ignore[arg-type]


@pytest.mark.parametrize("direction, sign, kept", [
    ("out", "positive", True), ("out", "negative", False), ("in", "positive", True), ("in", "negative", False),
])
def test_comb_forms(direction: Direction, sign: Sign, kept: bool) -> None:
    tile = comb(direction, sign, 4)
    ota, array = (Edge.BOTTOM, Edge.TOP) if direction == "out" else (Edge.TOP, Edge.BOTTOM)
    assert ports_at(tile, ota) == ({LINE_P: "P", LINE_N: "N"} if kept else {LINE_P: "N", LINE_N: "P"})
    spines = ports_at(tile, array)
    assert len(spines) == 8
    assert all(net == ("P" if round(offset % COLUMN, 3) == LINE_P else "N") for offset, net in spines.items())


def test_comb_row_width() -> None:
    assert float(comb("out", "positive", 12).width) == 12 * COLUMN


@pytest.mark.parametrize("direction, sign", [("up", "positive"), ("out", "crossed")])
def test_comb_refused(direction: str, sign: str) -> None:
    with pytest.raises(TileError):
        comb(direction, sign, 4)  # type: ignore[arg-type]


def test_route_ports() -> None:
    tile = dc_route()
    left = {port.net: float(port.offset) for port in tile.ports if port.edge is Edge.LEFT}
    right = {port.net: float(port.offset) for port in tile.ports if port.edge is Edge.RIGHT}
    assert left == dict(OTA_DC_PORTS)
    assert right == {net: round(ROUTE_HEIGHT - offset, 3) for net, offset in OTA_DC_PORTS}
    widths = {port.net: float(port.width) for port in tile.ports if port.edge is Edge.TOP}
    assert widths == {net: width for net, _, width in ROUTE_LINES}


def test_supply_lines_carry_the_worst_current() -> None:
    # 1.3 mA at the hot fast point against the kit's 2 mA/um on Metal3, with twice that to spare
    for net, _, width in ROUTE_LINES:
        if net in ("VDD", "VSS"):
            assert width * 2.0 >= 2 * 1.3


def test_route_load_crosses_its_feedback_pair() -> None:
    tile = dc_route(load=True)
    assert ports_at(tile, Edge.BOTTOM)[LINE_P] == "P"
    assert ports_at(tile, Edge.TOP)[LINE_P] == "N"
    assert float(tile.width) == float(dc_route().width)


def test_route_too_short() -> None:
    with pytest.raises(TileError, match="does not fit|closer"):
        dc_route(height=18.0)


def test_route_needs_every_net() -> None:
    with pytest.raises(TileError, match="must be"):
        dc_route(dc_ports=OTA_DC_PORTS[:3])


def test_route_ports_that_collide() -> None:
    crowded = (("VSS", 1.53), ("VDD", 1.9), ("VBN", 13.53), ("VCM", 16.47))
    with pytest.raises(TileError, match="closer"):
        dc_route(dc_ports=crowded)


def test_turned_four_times_is_the_tile() -> None:
    tile = comb("out", "negative", 3)
    again = turned(tile, 4, name=tile.name)
    assert again.ports == tile.ports and set(again.shapes) == set(tile.shapes)


def test_turned_once() -> None:
    tile = turned(extension(), 1)
    assert (float(tile.width), float(tile.height)) == (6.0, COLUMN)
    assert ports_at(tile, Edge.RIGHT) == {LINE_P: "P", LINE_N: "N"}
    assert ports_at(tile, Edge.LEFT) == {LINE_P: "P", LINE_N: "N"}
    assert ports_at(tile, Edge.BOTTOM) == {}


# abutment cases

def stack(twist_tile: Tile, comb_tile: Tile, array: Tile) -> Assembly:
    assembly = Assembly("stack")
    standin = ota_standin()
    y = 0.0
    for tile, instance in ((standin, "ota"), (twist_tile, "twist"), (comb_tile, "comb"), (array, "array")):
        assembly.place(tile, um(0.0), um(round(y, 3)), instance)
        y += float(tile.height)
    return assembly


def test_stack_builds() -> None:
    built = stack(twist(8, 0), comb("out", "positive", 8), cap_array(16, 8)).build()
    assert len(built.all_devices()) == 16
    assert {port.net for port in built.ports if port.edge is Edge.BOTTOM} == {"P", "N"}

    # the OTA's P output reaches the array's N spines through the twist
    top = {port.name.split("_")[0]: port.net for port in built.ports if port.edge is Edge.TOP}
    assert top == {"P": "OUT_N", "N": "OUT_P"}


def test_stack_without_the_twist_keeps_the_sense() -> None:
    assembly = Assembly("straight")
    y = 0.0
    for tile in (ota_standin(), extension(8, 0), comb("out", "positive", 8), cap_array(16, 8)):
        assembly.place(tile, um(0.0), um(round(y, 3)))
        y += float(tile.height)
    # every joined group holds one role, so it is named by it
    top = {port.name.split("_")[0]: port.net for port in assembly.build().ports if port.edge is Edge.TOP}
    assert top == {"P": "P", "N": "N"}


def test_comb_of_the_wrong_row_width() -> None:
    with pytest.raises(AbutmentError) as error:
        stack(twist(8, 0), comb("out", "positive", 7), cap_array(16, 8)).build()
    text = str(error.value)
    assert "P_bottom_R0C7" in text and "(cap_array_n16_w8)" in text and "(comb_out_positive_w7)" in text


def test_twist_turned_the_wrong_way() -> None:
    with pytest.raises(AbutmentError) as error:
        stack(turned(twist(8, 0), 1), comb("out", "positive", 8), cap_array(16, 8)).build()
    text = str(error.value)
    assert "OUT_P_top" in text and "(ota_standin)" in text and "(twist_w8_c0_turned1)" in text


def beside(route: Tile) -> Assembly:
    assembly = Assembly("row")
    standin = ota_standin()
    assembly.place(standin, um(0.0), um(0.0), "ota")
    assembly.place(route, um(float(standin.width)), um(0.0), "route")
    return assembly


def test_route_abuts_an_ota() -> None:
    built = beside(dc_route()).build()
    assert {"VDD", "VSS", "VBN", "VCM"} <= set(built.nets)


@pytest.mark.parametrize("net", ["VBN", "VCM", "VSS", "VDD"])
def test_dc_port_of_another_net(net: str) -> None:
    route = dc_route()
    ports = tuple(dataclasses.replace(port, net="VXX") if port.name == f"{net}_left" else port for port in route.ports)
    with pytest.raises(AbutmentError) as error:
        beside(dataclasses.replace(route, ports=ports)).build()
    message = str(error.value)
    for part in (f"{net}_right", f"{net}_left", "ota (ota_standin)", "route (dc_route)", f"carries {net}", "carries VXX"):
        assert part in message, message


def test_route_whose_vbn_misses_its_partner() -> None:
    moved = tuple((net, offset + 1.0 if net == "VBN" else offset) for net, offset in OTA_DC_PORTS)
    with pytest.raises(AbutmentError) as error:
        beside(dc_route(dc_ports=moved, name="dc_route_moved")).build()
    text = str(error.value)
    assert "VBN" in text and "(ota_standin)" in text and "(dc_route_moved)" in text


# wrappers

def test_every_wrapper_net_has_a_device() -> None:
    for wrapper in wrappers().values():
        tile = wrapper.tile
        used = {node for device in tile.all_devices() for node in device.nodes}
        assert set(tile.nets) - {"VSS"} <= used, tile.name


def test_every_wrapper_part_net_has_a_pin() -> None:
    for wrapper in wrappers().values():
        pinned = {port.net for port in wrapper.tile.ports}
        for part in wrapper.parts:
            assert set(part.nets) <= pinned, (wrapper.tile.name, part.table)


# the build's command line

def test_unknown_tile_is_one_line_and_status_two() -> None:
    result = subprocess.run([sys.executable, "-m", "eritile", "build", "nosuch", "--out", "/nonexistent"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == ["eritile build: no tile is named nosuch"]
