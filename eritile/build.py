"""Writes every tile's GDS, netlist and LEF into build/."""

from __future__ import annotations

import tempfile
from pathlib import Path
from typing import Sequence

from eritile.catalogue import tiles
from eritile.layout import Writer
from eritile.lef import lef_text
from eritile.netlist import spice_deck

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


def build(out: Path, names: Sequence[str] | None = None) -> list[str]:
    makers = tiles()
    chosen = list(names) if names else list(makers)
    unknown = [name for name in chosen if name not in makers]
    if unknown:
        raise KeyError(f"no tile is named {', '.join(unknown)}")
    for folder in FOLDERS:
        check_writable(out / folder)
    built = [makers[name]() for name in chosen]
    for tile in built:
        writer = Writer()
        cell = writer.write(tile, out / "gds" / f"{tile.name}.gds")
        for folder, suffix, text in (
            ("netlist", "spice", spice_deck(tile)),
            ("lef", "lef", lef_text(tile, writer.layout, cell)),
        ):
            path = out / folder / f"{tile.name}.{suffix}"
            try:
                path.write_text(text)
            except OSError as error:
                raise BuildError(f"can't write {path} ({error.strerror or error})") from None
    return [tile.name for tile in built]
