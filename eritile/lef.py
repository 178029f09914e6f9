"""LEF abstracts: pins on their port metal, every metal layer blocked."""

from __future__ import annotations

import klayout.db as db

from eritile import pdk
from eritile.layout import pin_box
from eritile.tile import Tile
from eritile.units import to_nanometres

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def _micrometres(nanometres: int) -> str:
    return f"{nanometres / 1000:.3f}"


def _rect(box: db.Box) -> str:
    return f"RECT {_micrometres(box.left)} {_micrometres(box.bottom)} {_micrometres(box.right)} {_micrometres(box.top)} ;"


def lef_text(tile: Tile, layout: db.Layout, cell: db.Cell) -> str:
    """The macro of a tile drawn in layout as cell.

    Each metal layer that the cell uses is blocked over the bounding box of
    its shapes, so the abstract never offers a route through a tile.
    """
    width, height = to_nanometres(tile.width), to_nanometres(tile.height)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {tile.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {tile.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_micrometres(width)} BY {_micrometres(height)} ;",
    ]

    nets: dict[str, list[str]] = {}
    for port in tile.ports:
        nets.setdefault(port.net, []).append(f"      LAYER {port.layer.name} ;\n        {_rect(pin_box(tile, port))}")
    for net, rects in nets.items():
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT", *rects, "    END", f"  END {net}"]

    blockages = []
    for name in METALS:
        index = layout.find_layer(pdk.LAYERS[name].number, 0)
        if index is None:
            continue
        box = cell.bbox(index)
        if not box.empty():
            blockages.append(f"    LAYER {name} ;\n      {_rect(box)}")
    if blockages:
        lines += ["  OBS", *blockages, "  END"]
    lines += [f"END {tile.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
