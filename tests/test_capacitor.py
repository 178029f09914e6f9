from __future__ import annotations

from collections import Counter
from pathlib import Path

import gdstk
import numpy as np
import pytest

from eritile.layout import write_gds
from eritile.netlist import spice_deck
from eritile.tile import Assembly, TileError
from eritile.tiles.capacitor import array_layout, cap_array, cap_unit
from eritile.units import um

# site counts

@pytest.mark.parametrize("count, rows, nulls", [(7, 2, 1), (8, 2, 0), (9, 3, 3)])
def test_array_layout(count: int, rows: int, nulls: int) -> None:
    sites = array_layout(count, 4)
    flat = [side for line in sites for side in line]
    assert len(sites) == rows and all(len(line) == 4 for line in sites)
    assert flat.count(None) == nulls
    assert flat[len(flat) - nulls:] == [None] * nulls

    for row, line in enumerate(sites):
        for column, side in enumerate(line):
            if side is None:
                continue
            if column + 1 < 4 and line[column + 1] is not None:
                assert line[column + 1] != side
            if row + 1 < rows and sites[row + 1][column] is not None:
                assert sites[row + 1][column] != side
    assert abs(flat.count("P") - flat.count("N")) <= 1


@pytest.mark.parametrize(
    "count, width, reason",
    [
        (0, 4, "unit count"),
        (-1, 4, "unit count"),
        (7, 0, "row width"),
        (7.5, 4, "unit count"),
        (True, 4, "unit count"),
        ("7", 4, "unit count"),
    ],
)
def test_array_layout_refused(count: object, width: object, reason: str) -> None:
    with pytest.raises(TileError, match=reason):
        array_layout(count, width)


def test_array_layout_whole_float() -> None:
    assert array_layout(8.0, 4) == array_layout(8, 4)


# array netlist and boundary

def test_cap_array_netlist() -> None:
    tile = cap_array(7, 4)
    lines = [line.split() for line in spice_deck(tile).splitlines() if line.startswith("X")]
    assert len(lines) == 7
    for line in lines:
        assert line[3] == "cap_cmim"
        assert line[4:] == ["w=2.5e-6", "l=2.5e-6"]
        assert not any(word.lower().startswith("m=") for word in line)
    assert sorted(Counter(line[1] for line in lines).values()) == [3, 4]
    assert {line[1] for line in lines} == {"P", "N"}

    assert (tile.width, tile.height) == pytest.approx((4 * 4.5, 2 * 6.0))
    assert set(tile.nets) == {"P", "N"}


# unit orientations

def test_unit_orientations_abut() -> None:
    p_unit, n_unit = cap_unit("P"), cap_unit("N")
    assert p_unit.ports == n_unit.ports

    for first, second in ((p_unit, n_unit), (n_unit, p_unit)):
        assembly = Assembly("stack")
        assembly.place(first, um(0), um(0), "A")
        assembly.place(second, um(4.5), um(0), "B")
        assembly.place(second, um(0), um(6.0), "C")
        assembly.place(first, um(4.5), um(6.0), "D")
        assert assembly.build().nets == ("P", "N")

    with pytest.raises(TileError, match="'X'"):
        cap_unit("X")  # type: ignore[arg-type]


# GDS

def test_cap_array_gds(tmp_path: Path) -> None:
    tile = cap_array(9, 4)
    path = tmp_path / f"{tile.name}.gds"
    write_gds(tile, path)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells if isinstance(cell, gdstk.Cell)}
    top = cells[tile.name]

    polygons = top.get_polygons()
    assert polygons
    for polygon in polygons:
        steps = np.asarray(polygon.points) * 1000 / 5
        assert np.allclose(steps, np.round(steps), rtol=0, atol=1e-6 / 5), polygon.points

    labels = {(label.text, label.layer, label.texttype) for label in top.labels}
    for net in ("P", "N"):
        assert {(net, 50, 25), (net, 30, 25)} & labels

    mim = top.get_polygons(layer=36, datatype=0)
    assert len(mim) == 9
    for polygon in mim:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4
        assert polygon.area() == pytest.approx((x1 - x0) * (y1 - y0))
