"""Reading the GDS file and top cell that a layout check runs on."""

from __future__ import annotations

from pathlib import Path
from typing import Any

import klayout.db as db

from eritile.pdk import Layer

GDS_HEADER = bytes((0x00, 0x06, 0x00, 0x02))


class LayoutFileError(ValueError):
    """A GDS file or cell that a check can't be run on."""


def read_layout(path: Path) -> Any:
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutFileError(f"{path}: can't be read ({error.strerror or error})") from None
    if header != GDS_HEADER:
        raise LayoutFileError(f"{path}: not a GDS file")

    # the reader's warnings are silenced because they go straight to the
    # terminal, and a file that reads only with warnings fails anyway
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0].removesuffix(" in Layout.read")
        raise LayoutFileError(f"{path}: not a readable GDS file ({reason or 'read error'})") from None
    return layout


def top_cell(layout: Any, path: Path, name: str | None) -> Any:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutFileError(f"{path}: no cell is named {name}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutFileError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutFileError(f"{path}: several top cells ({names}), so --cell must name one")
    return tops[0]


def shapes(layout: Any, cell: Any, layer: Layer) -> Any:
    """Every shape of the layer in the cell and below it, empty where the layout lacks the layer."""
    index = layout.find_layer(layer.number, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
