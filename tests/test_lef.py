from __future__ import annotations

import re

from eritile.layout import Writer
from eritile.lef import lef_text
from eritile.pdk import METAL4
from eritile.tile import Edge, Port, Rect, Tile
from eritile.tiles.capacitor import cap_null, cap_unit
from eritile.units import um


def abstract(tile: Tile) -> str:
    writer = Writer()
    cell = writer.cell(tile, labelled=True)
    return lef_text(tile, writer.layout, cell)


def pin_rects(text: str, net: str) -> list[str]:
    block = re.search(rf"  PIN {net}\n(.*?)\n  END {net}\n", text, re.DOTALL)
    assert block is not None, f"no PIN {net}"
    return re.findall(r"RECT [^;]*;", block[1])


def test_unit_abstract() -> None:
    text = abstract(cap_unit("P"))
    assert "SIZE 4.500 BY 6.000 ;" in text
    assert pin_rects(text, "P") == [
        "RECT 0.000 4.260 0.200 4.680 ;",
        "RECT 4.300 4.260 4.500 4.680 ;",
        "RECT 0.350 0.000 0.850 0.200 ;",
        "RECT 0.350 5.800 0.850 6.000 ;",
    ]
    assert len(pin_rects(text, "N")) == 4
    obstruction = text.split("  OBS\n", 1)[1]
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert f"LAYER {layer} ;" in obstruction


def test_null_tile_blocks_only_its_ribs() -> None:
    obstruction = abstract(cap_null()).split("  OBS\n", 1)[1]
    assert "LAYER Metal3 ;" in obstruction and "LAYER Metal4 ;" in obstruction
    assert "Metal5" not in obstruction and "TopMetal1" not in obstruction


def test_wire_without_ports_on_other_layers() -> None:
    port = Port("A_left", "A", "A", METAL4, Edge.LEFT, um(1.0), um(0.2))
    tile = Tile("wire", um(2.0), um(2.0), (port,), shapes=(Rect(METAL4, um(0), um(0.9), um(2.0), um(1.1)),))
    text = abstract(tile)
    assert "RECT 0.000 0.900 0.200 1.100 ;" in text
    assert "RECT 0.000 0.900 2.000 1.100 ;" in text.split("  OBS\n", 1)[1]
