"""Tiles that hold transistors: the input pair, the cascoded mirror and the ring's wrapper."""

from __future__ import annotations

import math
from typing import Literal

from eritile.tile import Edge, Tile, TileError
from eritile.tiles.guard_ring import guard_ring
from eritile.tiles.mos import Core, Kind, Unit, arranged, build_core, check_finger

Sources = Literal["joined", "split"]

DUMMY_FINGERS = 2


def _count(total: float, part: float, what: str) -> int:
    ratio = total / part
    if not math.isfinite(ratio) or ratio < 1 or abs(ratio - round(ratio)) > 1e-6:
        raise TileError(f"{what}: {total} um is no whole number of {part} um fingers")
    return int(round(ratio))


def _dummy(name: str, net: str) -> Unit:
    return Unit(name, net, net, net, DUMMY_FINGERS)


def size_label(value: float) -> str:
    return f"{value:g}".replace(".", "p")


def diffpair_name(width: float, length: float, sources: Sources) -> str:
    return f"diffpair_w{size_label(width)}_l{size_label(length)}_{sources}"


def diffpair(width: float, length: float, finger_width: float, sources: Sources, name: str | None = None) -> Tile:
    """An NMOS pair, common-centroid over two rows of four units with a dummy at each end.

    Row 0 is A B B A and row 1 is B A A B, so both devices have their
    centroid at the middle of the core. The width is per device, and it must
    be a whole number of fingers, four units of equal finger count. VSS runs
    between the two gate tracks and between the two drain tracks, to keep
    the input and output couplings small. The second row takes its tracks in
    the mirrored order, so each side sees the same neighbours over the tile.
    """
    name = name or diffpair_name(width, length, sources)
    if sources not in ("joined", "split"):
        raise TileError(f"{name}: sources must be joined or split, not {sources!r}")
    check_finger(finger_width, length, name)
    fingers = _count(width, finger_width, name)
    if fingers % 4:
        raise TileError(f"{name}: {fingers} fingers a device don't split into four equal units")
    per_unit = fingers // 4

    source = {"A": "S", "B": "S"} if sources == "joined" else {"A": "SP", "B": "SN"}
    drain = {"A": "DP", "B": "DN"}
    gate = {"A": "GP", "B": "GN"}
    rows = []
    for index, pattern in enumerate(("ABBA", "BAAB")):
        units = [_dummy(f"MD{index}L", "VSS")]
        for column, side in enumerate(pattern):
            units.append(Unit(f"M{side}{index}{column}", drain[side], gate[side], source[side], per_unit))
        units.append(_dummy(f"MD{index}R", "VSS"))
        rows.append(tuple(units))

    source_nets = ("S",) if sources == "joined" else ("SP", "SN")
    strips = ("S", "DP", "VSS", "DN") if sources == "joined" else ("SP", "DP", "VSS", "DN", "SN")
    swapped = {"DP": "DN", "DN": "DP", "SP": "SN", "SN": "SP"}
    exits = [("GP", Edge.BOTTOM), ("GN", Edge.BOTTOM), ("DP", Edge.TOP), ("DN", Edge.TOP), ("VSS", Edge.RIGHT)]
    exits += [(net, Edge.RIGHT) for net in source_nets]
    core = Core(
        name=name,
        kind="nmos",
        finger_width=finger_width,
        length=length,
        rows=tuple(rows),
        bulk="VSS",
        exits=tuple(exits),
        columns=("DP", "GP", *source_nets, "GN", "DN"),
        side_columns=("VSS",),
        gate_orders=(("GP", "VSS", "GN"), ("GN", "VSS", "GP")),
        strip_orders=(strips, tuple(swapped.get(net, net) for net in strips)),
    )
    return guard_ring(build_core(core), name)


def mirror_name(kind: Kind, ratio: tuple[int, int], width: float, length: float) -> str:
    return f"mirror_{kind[0]}_{ratio[0]}to{ratio[1]}_w{size_label(width)}_l{size_label(length)}"


def mirror(kind: Kind, ratio: tuple[int, int], width: float, length: float, finger_width: float, name: str | None = None) -> Tile:
    """A cascoded mirror of whole units, input and output interleaved in two rows.

    Row 0 holds the mirror devices, with their gates on IN, and row 1 the
    cascodes, with their gates on VC. The input cascode's drain is IN, so the
    input branch is self-biased and the cascode bias comes from outside. The
    ratio is the number of input units to output units, each unit the given
    width and length in both rows.
    """
    inputs, outputs = ratio
    name = name or mirror_name(kind, ratio, width, length)
    if kind not in ("nmos", "pmos"):
        raise TileError(f"{name}: kind must be nmos or pmos, not {kind!r}")
    if isinstance(inputs, bool) or isinstance(outputs, bool) or not isinstance(inputs, int) or not isinstance(outputs, int):
        raise TileError(f"{name}: the ratio must be two whole unit counts")
    if inputs < 1 or outputs < 1:
        raise TileError(f"{name}: the ratio {inputs}:{outputs} needs at least one unit each side")
    check_finger(finger_width, length, name)
    fingers = _count(width, finger_width, name)

    rail = "VSS" if kind == "nmos" else "VDD"
    order = arranged(inputs, outputs)
    bottom = [_dummy("MD0L", rail)]
    cascode = [_dummy("MD1L", rail)]
    counts = {True: 0, False: 0}
    for is_input in order:
        side, index = ("A", counts[True]) if is_input else ("B", counts[False])
        counts[is_input] += 1
        middle = "XA" if is_input else "XB"
        bottom.append(Unit(f"M{side}{index}", middle, "IN", rail, fingers))
        cascode.append(Unit(f"MC{side}{index}", "IN" if is_input else "OUT", "VC", middle, fingers))
    bottom.append(_dummy("MD0R", rail))
    cascode.append(_dummy("MD1R", rail))

    core = Core(
        name=name,
        kind=kind,
        finger_width=finger_width,
        length=length,
        rows=(tuple(bottom), tuple(cascode)),
        bulk=rail,
        exits=(("IN", Edge.BOTTOM), ("OUT", Edge.TOP), ("VC", Edge.RIGHT), (rail, Edge.RIGHT)),
        columns=("IN", "XA", "XB", "OUT"),
        side_columns=(rail, "VC"),
    )
    return guard_ring(build_core(core), name)


def guard_ring_wrapper() -> Tile:
    """The ring around one NMOS, because lvs refuses a tile without a device."""
    core = Core(
        name="guard_ring_wrapper",
        kind="nmos",
        finger_width=1.0,
        length=0.5,
        rows=((Unit("M1", "D", "G", "VSS", 2),),),
        bulk="VSS",
        exits=(("G", Edge.BOTTOM), ("D", Edge.TOP), ("VSS", Edge.RIGHT)),
        columns=("G", "D"),
        side_columns=("VSS",),
    )
    return guard_ring(build_core(core), "guard_ring_wrapper")
