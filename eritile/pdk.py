"""IHP SG13G2: layers, grids, the rules the generators draw to, and PCells."""

from __future__ import annotations

import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

import klayout.db as db

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

MANUFACTURING_GRID_NM = 5
FINGER_STEP_NM = 10
MIN_FINGER_NM = 300
PLACEMENT_GRID_NM = 100
DATABASE_UNIT_UM = 0.001


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int = 0

    @property
    def pin(self) -> "Layer":
        return Layer(self.name + ".pin", self.number, 2)

    @property
    def text(self) -> "Layer":
        return Layer(self.name + ".text", self.number, 25)


ACTIV = Layer("Activ", 1)
GATPOLY = Layer("GatPoly", 5)
PSD = Layer("pSD", 14)
CONT = Layer("Cont", 6)
NWELL = Layer("NWell", 31)
METAL1 = Layer("Metal1", 8)
VIA1 = Layer("Via1", 19)
METAL2 = Layer("Metal2", 10)
VIA2 = Layer("Via2", 29)
METAL3 = Layer("Metal3", 30)
VIA3 = Layer("Via3", 49)
METAL4 = Layer("Metal4", 50)
VIA4 = Layer("Via4", 66)
METAL5 = Layer("Metal5", 67)
MIM = Layer("MIM", 36)
VMIM = Layer("Vmim", 129)
TOPVIA1 = Layer("TopVia1", 125)
TOPMETAL1 = Layer("TopMetal1", 126)
TOPVIA2 = Layer("TopVia2", 133)
TOPMETAL2 = Layer("TopMetal2", 134)

LAYERS: Mapping[str, Layer] = {
    layer.name: layer
    for layer in (
        ACTIV, GATPOLY, PSD, CONT, NWELL, METAL1, VIA1, METAL2, VIA2, METAL3,
        VIA3, METAL4, VIA4, METAL5, MIM, VMIM, TOPVIA1, TOPMETAL1, TOPVIA2,
        TOPMETAL2,
    )
}

ROUTING_LAYERS: Mapping[str, Layer] = {
    layer.name: layer for layer in (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
}


def finger_fault(width_nm: float) -> str | None:
    """Why the MOS PCells would draw a finger of this width broken, or None."""
    steps = width_nm / FINGER_STEP_NM
    if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-6:
        return f"is off the {FINGER_STEP_NM} nm grid that the PCell draws correctly"
    if width_nm < MIN_FINGER_NM:
        return f"is below {MIN_FINGER_NM / 1000:g} um, where the PCell breaks"
    return None


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the IHP SG13G2 kit can't be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"the kit {KIT} is not installed under {root}")
    return path


def ngspice_models() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


def pcell_library() -> db.Library:
    """The kit's SG13_dev PCell library, loaded into the pip klayout module.

    The kit's pycells import pya, which the pip module does not provide, so
    klayout.db stands in for it before they are imported.

    On import the kit writes each preprocessed pycell module under a fixed
    name in the temporary folder (bondpad_code_pre.py among them), imports it
    and removes it. Two builds at once, such as the fault copies of one
    signoff run, then remove each other's files and one fails with
    FileNotFoundError, so each import gets a temporary folder of its own.
    """
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if isinstance(library, db.Library):
        return library
    python = kit_root() / "libs.tech" / "klayout" / "python"
    sys.modules.setdefault("pya", db)
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="eritile-pycells-") as scratch:
        tempfile.tempdir = scratch
        try:
            __import__("sg13g2_pycell_lib")
        finally:
            tempfile.tempdir = previous
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if not isinstance(library, db.Library):
        raise RuntimeError(f"the kit's pycells did not register the library {PCELL_LIBRARY}")
    return library


def pcell(layout: db.Layout, name: str, parameters: Mapping[str, str]) -> db.Cell:
    """A static copy of one of the kit's PCells, drawn in the given layout."""
    library = pcell_library()
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KeyError(f"{PCELL_LIBRARY} has no PCell named {name}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise KeyError(f"PCell {name} has no parameter {', '.join(unknown)}")
    cell = layout.create_cell(name, PCELL_LIBRARY, dict(parameters))
    if cell is None:
        raise RuntimeError(f"PCell {name} could not be drawn with {dict(parameters)}")
    return cell
