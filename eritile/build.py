"""Writes every tile's GDS, netlist and LEF into build/."""

from __future__ import annotations

import tempfile
from pathlib import Path
from typing import Sequence

from eritile.catalogue import schematic_parts, schematics, tiles
from eritile.layout import Writer
from eritile.lef import lef_text
from eritile.netlist import spice_deck, subcircuit
from eritile.tile import Tile

FOLDERS = ("gds", "netlist", "lef")


class BuildError(Exception):
    """A build folder that can't be written."""


def check_writable(folder: Path) -> None:
    """Make the folder and write a scratch file in it, before any tile is drawn.

    klayout reports a GDS it can't open only as a RuntimeError, so a read-only
    folder is found here instead.
    """
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise BuildError(f"can't write into {folder} ({error.strerror or error})") from None


def _write(path: Path, text: str) -> None:
    try:
        path.write_text(text)
    except OSError as error:
        raise BuildError(f"can't write {path} ({error.strerror or error})") from None


def netlist_text(tile: Tile) -> str:
    """The tile's deck, followed by the subcircuits of the schematic tiles that it instantiates.

    An assembly's netlist carries its parts along, so that a bench on it
    needs only the one cell.
    """
    drafts = schematics()
    parts = schematic_parts().get(tile.name, ())
    return spice_deck(tile) + "".join(subcircuit(drafts[part]()).spice() for part in parts)


def build(out: Path, names: Sequence[str] | None = None) -> list[str]:
    """Every named tile's GDS, netlist and LEF, and the netlist alone of a tile with no layout yet."""
    makers = tiles()
    drafts = schematics()
    chosen = list(names) if names else [*makers, *drafts]
    unknown = [name for name in chosen if name not in makers and name not in drafts]
    if unknown:
        raise KeyError(f"no tile is named {', '.join(unknown)}")
    for folder in FOLDERS:
        check_writable(out / folder)
    built = []
    for name in chosen:
        tile = makers[name]() if name in makers else drafts[name]()
        built.append(tile.name)
        _write(out / "netlist" / f"{tile.name}.spice", netlist_text(tile))
        if name in drafts:
            continue
        writer = Writer()
        cell = writer.write(tile, out / "gds" / f"{tile.name}.gds")
        _write(out / "lef" / f"{tile.name}.lef", lef_text(tile, writer.layout, cell))
    return built
