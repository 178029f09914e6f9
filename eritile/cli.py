"""The eritile command."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Callable, Mapping, Sequence

from eritile import characterise, predistort
from eritile.build import BuildError, build
from eritile.catalogue import holds_mos, schematics, tiles
from eritile.checks import guard_rings, wide_spacing
from eritile.extraction import CharacterisationError
from eritile.tiles.wrappers import wrappers
from eritile.wiring_tables import derive


def characterise_main(arguments: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="eritile characterise")
    parser.add_argument("configs", nargs="+", type=Path, help="sign-off configurations")
    parser.add_argument("--out", type=Path, default=Path("characterisation"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/small_signal"), help="ngspice folders")
    options = parser.parse_args(arguments)

    def wiring(tables: Mapping[str, characterise.Table]) -> dict[Path, str]:
        return derive(wrappers(), tables, options.extracted, options.out, options.work)

    try:
        written, unbuilt = characterise.characterise(
            options.configs, tiles(), options.out, characterise.signoff_extract, options.extracted,
            characterise.pair_point(options.work), wiring, characterise.array_series(options.work),
        )
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    if unbuilt:
        print(f"no table, because the build makes no such cell yet: {', '.join(unbuilt)}")
    return 0


# subcommands that parse their own arguments
FORWARDED: Mapping[str, Callable[[Sequence[str]], int]] = {
    "characterise": characterise_main,
    "size": predistort.main,
    "check-guard-rings": guard_rings.main,
    "check-wide-spacing": wide_spacing.main,
}


def main(arguments: Sequence[str] | None = None) -> int:
    given = list(sys.argv[1:] if arguments is None else arguments)
    if given and given[0] in FORWARDED:
        return FORWARDED[given[0]](given[1:])

    parser = argparse.ArgumentParser(prog="eritile")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write GDS and netlists")
    build_command.add_argument("tiles", nargs="*", help="tiles to build (default: all)")
    build_command.add_argument("--out", type=Path, default=Path("build"))
    commands.add_parser("characterise", help="characterisation tables from signoff extract")
    commands.add_parser("size", help="unit counts of a node file and the build report")
    commands.add_parser("check-guard-rings", help="closed VSS guard ring around every MOS device of a GDS")
    commands.add_parser("check-wide-spacing", help="space beside wide Metal1 to Metal5 lines of a GDS")
    list_command = commands.add_parser("tiles", help="names of the tiles that the build makes")
    list_command.add_argument("--mos", action="store_true", help="only tiles that hold a MOS device")
    options = parser.parse_args(given)
    if options.command == "build":
        unknown = [name for name in options.tiles if name not in tiles() and name not in schematics()]
        if unknown:
            print(f"eritile build: no tile is named {', '.join(unknown)}", file=sys.stderr)
            return 2
        try:
            built = build(options.out, options.tiles)
        except BuildError as error:
            print(f"eritile build: {error}", file=sys.stderr)
            return 2
        for name in built:
            print(f"built {name}")
    elif options.command == "tiles":
        for name, maker in tiles().items():
            if not options.mos or holds_mos(maker()):
                print(name)
    return 0

