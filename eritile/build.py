"""Writes every tile's GDS and netlist into build/."""

from __future__ import annotations

import argparse
import functools
import sys
from pathlib import Path
from typing import Callable, Sequence

from eritile.layout import Writer
from eritile.lef import lef_text
from eritile.netlist import spice_deck
from eritile.tile import Tile
from eritile.tiles.active import Sources, diffpair, diffpair_name, guard_ring_wrapper, mirror, mirror_name
from eritile.tiles.capacitor import array_name, cap_array, cap_null, cap_unit
from eritile.tiles.mos import Kind
from eritile.tiles.resistor import rppd_strip, strip_name
from eritile.tiles.wiring import comb, comb_name, dc_route, twist
from eritile.tiles.wrappers import COMB_WIDTHS, wrappers

# arrays just below, at and just above a full row, the zero array and node 1,
# and three more sizes so that the characterisation fit has spare points
ARRAY_CASES: tuple[tuple[int, int], ...] = (
    (7, 4), (8, 4), (9, 4), (16, 4), (24, 6), (40, 8), (60, 12), (126, 12),
) + tuple((columns, columns) for columns in COMB_WIDTHS)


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
    for name in ("comb_in_wrapper", "comb_out_wrapper", "twist_wrapper", "dc_route_wrapper", "dc_route_load_wrapper"):
        makers[name] = functools.partial(_wrapper_tile, name)
    return makers


def _wrapper_tile(name: str) -> Tile:
    return wrappers()[name].tile


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def holds_mos(tile: Tile) -> bool:
    return any(device.model in MOS_MODELS for device in tile.all_devices())


def build(out: Path, names: Sequence[str] | None = None) -> list[str]:
    makers = tiles()
    chosen = list(names) if names else list(makers)
    unknown = [name for name in chosen if name not in makers]
    if unknown:
        raise KeyError(f"no tile is named {', '.join(unknown)}")
    built = [makers[name]() for name in chosen]
    for tile in built:
        writer = Writer()
        cell = writer.write(tile, out / "gds" / f"{tile.name}.gds")
        for folder, suffix, text in (
            ("netlist", "spice", spice_deck(tile)),
            ("lef", "lef", lef_text(tile, writer.layout, cell)),
        ):
            path = out / folder / f"{tile.name}.{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return [tile.name for tile in built]


def main(arguments: Sequence[str] | None = None) -> int:
    given = list(sys.argv[1:] if arguments is None else arguments)
    if given and given[0] in ("characterise", "size", "check-guard-rings"):
        from eritile import characterise, predistort
        from eritile.checks import guard_rings

        forwarded = {
            "characterise": characterise.main,
            "size": predistort.main,
            "check-guard-rings": guard_rings.main,
        }
        return forwarded[given[0]](given[1:])

    parser = argparse.ArgumentParser(prog="eritile")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write GDS and netlists")
    build_command.add_argument("tiles", nargs="*", help="tiles to build (default: all)")
    build_command.add_argument("--out", type=Path, default=Path("build"))
    commands.add_parser("characterise", help="characterisation tables from signoff extract")
    commands.add_parser("size", help="unit counts of a node file and the build report")
    commands.add_parser("check-guard-rings", help="closed VSS guard ring around every MOS device of a GDS")
    list_command = commands.add_parser("tiles", help="names of the tiles that the build makes")
    list_command.add_argument("--mos", action="store_true", help="only tiles that hold a MOS device")
    options = parser.parse_args(given)
    if options.command == "build":
        unknown = [name for name in options.tiles if name not in tiles()]
        if unknown:
            print(f"eritile build: no tile is named {', '.join(unknown)}", file=sys.stderr)
            return 2
        for name in build(options.out, options.tiles):
            print(f"built {name}")
    elif options.command == "tiles":
        for name, maker in tiles().items():
            if not options.mos or holds_mos(maker()):
                print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
