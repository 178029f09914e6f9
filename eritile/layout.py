"""GDS of a tile, through klayout.db and the kit's PCells."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from eritile import pdk
from eritile.tile import Edge, Port, Tile
from eritile.units import to_nanometres

PIN_DEPTH_NM = 200


def _layer(layout: db.Layout, layer: pdk.Layer) -> int:
    return layout.layer(layer.number, layer.datatype)


def pin_box(tile: Tile, port: Port) -> db.Box:
    width = to_nanometres(tile.width)
    height = to_nanometres(tile.height)
    centre = to_nanometres(port.offset)
    half = to_nanometres(port.width) // 2
    depth = min(PIN_DEPTH_NM, to_nanometres(port.width))
    if port.edge is Edge.LEFT:
        return db.Box(0, centre - half, depth, centre + half)
    if port.edge is Edge.RIGHT:
        return db.Box(width - depth, centre - half, width, centre + half)
    if port.edge is Edge.BOTTOM:
        return db.Box(centre - half, 0, centre + half, depth)
    return db.Box(centre - half, height - depth, centre + half, height)


class Writer:
    """Draws tiles into one layout, each tile a cell of its own."""

    def __init__(self) -> None:
        self.layout = db.Layout()
        self.layout.dbu = pdk.DATABASE_UNIT_UM
        self.layout.technology_name = pdk.TECHNOLOGY
        self.cells: dict[str, db.Cell] = {}
        self.pcells: dict[tuple[str, tuple[tuple[str, str], ...]], db.Cell] = {}

    def cell(self, tile: Tile, labelled: bool) -> db.Cell:
        key = tile.name if labelled else tile.name + "_core"
        if key in self.cells:
            return self.cells[key]
        cell = self.layout.create_cell(key)
        self.cells[key] = cell
        for rect in tile.shapes:
            cell.shapes(_layer(self.layout, rect.layer)).insert(db.Box(*rect.nanometres()))
        for device in tile.devices:
            variant = (device.pcell, device.pcell_parameters)
            if variant not in self.pcells:
                self.pcells[variant] = pdk.pcell(self.layout, device.pcell, dict(device.pcell_parameters))
            mirror = db.Trans.M0 if device.mirror else db.Trans.R0
            transform = db.Trans(mirror, to_nanometres(device.x), to_nanometres(device.y))
            cell.insert(db.CellInstArray(self.pcells[variant].cell_index(), transform))
        for child in tile.children:
            inner = self.cell(child.tile, labelled=False)
            transform = db.Trans(to_nanometres(child.x), to_nanometres(child.y))
            cell.insert(db.CellInstArray(inner.cell_index(), transform))
        if labelled:
            for port in tile.ports:
                box = pin_box(tile, port)
                cell.shapes(_layer(self.layout, port.layer.pin)).insert(box)
                cell.shapes(_layer(self.layout, port.layer.text)).insert(db.Text(port.net, db.Trans(box.center().to_v())))
        return cell

    def write(self, tile: Tile, path: Path) -> db.Cell:
        top = self.cell(tile, labelled=True)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.add_cell(top.cell_index())
        self.layout.write(str(path), options)
        return top


def write_gds(tile: Tile, path: Path) -> None:
    Writer().write(tile, path)

