"""Every tile that the build makes, by name."""

from __future__ import annotations

import functools
from typing import Callable

from eritile.tile import Tile
from eritile.tiles.active import Sources, diffpair, diffpair_name, guard_ring_wrapper, mirror, mirror_name
from eritile.tiles.capacitor import array_name, cap_array, cap_null, cap_unit
from eritile.tiles.mos import Kind
from eritile.tiles.cgm_bias import cgm_bias
from eritile.tiles.ladder import ladder
from eritile.tiles.ota import ota
from eritile.tiles.resistor import rppd_strip, strip_name
from eritile.tiles.wiring import comb, comb_name, dc_route, twist
from eritile.tiles.wrappers import COMB_WIDTHS, wrappers

# arrays just below, at and just above a full row, the zero array and node 1,
# and three more sizes so that the characterisation fit has spare points
ARRAY_CASES: tuple[tuple[int, int], ...] = (
    (7, 4), (8, 4), (9, 4), (16, 4), (24, 6), (40, 8), (60, 12), (126, 12),
) + tuple((columns, columns) for columns in COMB_WIDTHS)

# node 1's array once more under another name, extracted with c alone, so
# that its coupling can be held against the rc extraction
C_ONLY_ARRAY = (126, 12)
C_ONLY_SUFFIX = "_c"


# input pairs over the plan's lengths in both source forms: width and length
# per device in um, finger width in um
DIFFPAIR_CASES: tuple[tuple[float, float, float, Sources], ...] = (
    (16.0, 0.5, 1.0, "joined"),
    (15.0, 0.5, 1.25, "split"),
    (40.0, 1.0, 2.5, "split"),
    (8.0, 2.0, 1.0, "split"),
)

# mirrors: kind, input and output units, unit width, length and finger width in um
MIRROR_CASES: tuple[tuple[Kind, tuple[int, int], float, float, float], ...] = (
    ("nmos", (1, 2), 8.0, 2.0, 2.0),
    ("pmos", (1, 1), 16.0, 1.0, 2.0),
)

# rppd strips: segment width and length in um, segments; the first is signed
# off as rppd_strip, about 16 kohm for the OTA's degeneration, and the second
# is one 2.64 kohm unit of the bias core
RPPD_STRIP = (1.0, 15.5, 4)
RPPD_CASES: tuple[tuple[float, float, int], ...] = ((1.0, 10.0, 1),)


def tiles() -> dict[str, Callable[[], Tile]]:
    makers: dict[str, Callable[[], Tile]] = {
        "cap_unit_p": lambda: cap_unit("P"),
        "cap_unit_n": lambda: cap_unit("N"),
        "cap_null": cap_null,
    }
    for count, width in ARRAY_CASES:
        makers[array_name(count, width)] = functools.partial(cap_array, count, width)
    c_only = array_name(*C_ONLY_ARRAY) + C_ONLY_SUFFIX
    makers[c_only] = functools.partial(cap_array, *C_ONLY_ARRAY, name=c_only)
    for width_um, length, finger, sources in DIFFPAIR_CASES:
        makers[diffpair_name(width_um, length, sources)] = functools.partial(diffpair, width_um, length, finger, sources)
    for kind, ratio, width_um, length, finger in MIRROR_CASES:
        makers[mirror_name(kind, ratio, width_um, length)] = functools.partial(mirror, kind, ratio, width_um, length, finger)
    makers["rppd_strip"] = functools.partial(rppd_strip, *RPPD_STRIP, name="rppd_strip")
    for width_um, length, segments in RPPD_CASES:
        makers[strip_name(width_um, length, segments)] = functools.partial(rppd_strip, width_um, length, segments)
    makers["guard_ring_wrapper"] = guard_ring_wrapper
    makers["twist"] = twist
    makers["dc_route"] = dc_route
    makers["dc_route_load"] = functools.partial(dc_route, load=True)
    for direction in ("in", "out"):
        for sign in ("positive", "negative"):
            for columns in COMB_WIDTHS:
                makers[comb_name(direction, sign, columns)] = functools.partial(comb, direction, sign, columns)
    for name in ("comb_in_wrapper", "comb_out_wrapper", "twist_wrapper", "dc_route_wrapper", "dc_route_load_wrapper",
                 "dc_route_line_wrapper"):
        makers[name] = functools.partial(_wrapper_tile, name)
    return makers


def schematics() -> dict[str, Callable[[], Tile]]:
    """Tiles described at schematic level only, whose layout comes later: the build writes their netlists alone."""
    return {"ota": ota, "cgm_bias": cgm_bias, "ladder": ladder}


def schematic_parts() -> dict[str, tuple[str, ...]]:
    """Schematic tiles that instantiate other tiles, and the tiles whose subcircuits their netlist carries along."""
    return {"ladder": ("ota", "cgm_bias")}


def _wrapper_tile(name: str) -> Tile:
    return wrappers()[name].tile


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def holds_mos(tile: Tile) -> bool:
    return any(device.model in MOS_MODELS for device in tile.all_devices())
