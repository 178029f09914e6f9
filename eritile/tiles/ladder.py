"""ellip3's gm-C ladder at schematic level: seven OTAs on one cgm_bias, and a MIM capacitor for every array.

The assembly is a test cell of the bias configuration, not the filter. It
has no layout, and its arrays are single cap_cmim devices sized on the
kit's typical MIM model, so it shows how the seven OTAs and the bias cell
behave together before the tiles are placed.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eritile.kit_models import CmimModel, read_cmim_model
from eritile.pdk import METAL3, ngspice_models
from eritile.tile import Device, Edge, Port, Tile, TileError
from eritile.tiles.schematic import MIM
from eritile.units import um

ROOT = Path(__file__).resolve().parents[2]
NODES = ROOT / "eritile" / "filters" / "ellip3_nodes.toml"

# prototype values of the zero capacitor and the shunt capacitors at nodes 1 and 3
C2_OVER_C1 = 0.1404 / 1.4924

# the ladder's nodes as the node file names them
NODE_NAMES = {"1": "node_1", "L": "node_L", "3": "node_3"}

PORT_NETS = ("IN_P", "IN_N", "N1_P", "N1_N", "NL_P", "NL_N", "OUT_P", "OUT_N", "VCM", "VDD", "VSS")
PORT_PITCH = 2.0
PORT_WIDTH = 1.0
HEIGHT = 10.0

# each OTA: its input pair and output pair, a twist written as the pair swapped
OTAS: tuple[tuple[str, tuple[str, str], tuple[str, str]], ...] = (
    ("AIN", ("IN_P", "IN_N"), ("N1_P", "N1_N")),
    ("ARS", ("N1_P", "N1_N"), ("N1_N", "N1_P")),
    ("AB1", ("NL_P", "NL_N"), ("N1_N", "N1_P")),
    ("AL1", ("N1_P", "N1_N"), ("NL_P", "NL_N")),
    ("AL3", ("OUT_P", "OUT_N"), ("NL_N", "NL_P")),
    ("AB3", ("NL_P", "NL_N"), ("OUT_P", "OUT_N")),
    ("ARL", ("OUT_P", "OUT_N"), ("OUT_N", "OUT_P")),
)

# node sides of each floating array: node 1, node L, node 3, and the zero arrays on each side
ARRAYS: tuple[tuple[str, str, str], ...] = (
    ("C1", "N1_P", "N1_N"),
    ("CL", "NL_P", "NL_N"),
    ("C3", "OUT_P", "OUT_N"),
    ("CZP", "N1_P", "OUT_P"),
    ("CZN", "N1_N", "OUT_N"),
)


@dataclass(frozen=True)
class LadderNode:
    """A node of the node file: requested half-circuit capacitance and what the OTAs and the load already put on it, in F."""

    name: str
    requested: float
    ports: float

    @property
    def floating(self) -> float:
        """The array across the node pair, which counts twice in the half circuit."""
        return (self.requested - self.ports) / 2


def read_ladder_nodes(path: Path = NODES) -> dict[str, LadderNode]:
    try:
        record = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TileError(f"there is no node file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TileError(f"{path}: not a node file ({error})") from None
    if record.get("unit") != "fF":
        raise TileError(f"{path}: capacitances must be given in fF")
    ota = record.get("ota")
    entries = record.get("node")
    if not isinstance(ota, dict) or not isinstance(entries, list):
        raise TileError(f"{path}: the node file needs an [ota] table and [[node]] entries")
    found: dict[str, LadderNode] = {}
    for entry in entries:
        try:
            ports = entry["inputs"] * ota["input"] + entry["outputs"] * ota["output"] + entry["load"]
            node = LadderNode(entry["name"], entry["requested"] * 1e-15, ports * 1e-15)
        except (KeyError, TypeError) as error:
            raise TileError(f"{path}: node entry {entry!r} can't be read ({error})") from None
        found[node.name] = node
    missing = [name for name in NODE_NAMES.values() if name not in found]
    if missing:
        raise TileError(f"{path} has no {', '.join(missing)}")
    for node in found.values():
        if not node.floating > 0:
            raise TileError(f"{path}: {node.name} asks for less than its ports already hold")
    return found


def array_values(nodes: dict[str, LadderNode]) -> dict[str, float]:
    """Each array's capacitance in F."""
    node_1, node_l, node_3 = (nodes[NODE_NAMES[key]] for key in ("1", "L", "3"))
    zero = C2_OVER_C1 * node_1.requested
    return {"C1": node_1.floating, "CL": node_l.floating, "C3": node_3.floating, "CZP": zero, "CZN": zero}


def square_side(capacitance: float, model: CmimModel) -> float:
    """The side in um of a square cap_cmim of the given capacitance, on the 5 nm grid."""
    area, perimeter = model.area_capacitance, model.perimeter_capacitance
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side / 0.005) * 0.005


def ladder(name: str = "ladder", nodes: Path = NODES, model: CmimModel | None = None) -> Tile:
    """Seven OTAs on one cgm_bias with the ladder's arrays, IN at A_in and OUT at node 3.

    The twists follow the nodal model's signs: A_rs, A_b1, A_l3 and A_rl
    drive their nodes with -G. Every OTA's VBN and VCM are the bias
    cell's, because that sharing is what the assembly is for.
    """
    model = model or read_cmim_model(ngspice_models())
    values = array_values(read_ladder_nodes(nodes))

    devices = [Device("BIAS", "cgm_bias", ("VSS", "VBN", "VCM", "VDD"), (), "cgm_bias", (), um(0.0), um(0.0))]
    for label, inputs, outputs in OTAS:
        devices.append(Device(label, "ota", (*inputs, *outputs, "VSS", "VDD", "VBN", "VCM"), (), "ota", (),
                              um(0.0), um(0.0)))
    for label, top, bottom in ARRAYS:
        side = f"{square_side(values[label], model):g}u"
        parameters = (("w", side), ("l", side))
        devices.append(Device(label, MIM, (top, bottom), parameters, "cmim", parameters, um(0.0), um(0.0)))

    ports = tuple(
        Port(f"{net}_top", net, net, METAL3, Edge.TOP, um(PORT_PITCH * (index + 0.5)), um(PORT_WIDTH))
        for index, net in enumerate(PORT_NETS)
    )
    return Tile(
        name=name,
        width=um(PORT_PITCH * len(PORT_NETS)),
        height=um(HEIGHT),
        ports=ports,
        devices=tuple(devices),
        extra_nets=("VBN",),
    )
