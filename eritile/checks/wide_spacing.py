"""Space beside wide Metal1 to Metal5 lines (rules M1.e, M1.f, Mn.e and Mn.f of the kit)."""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Sequence

import klayout.db as db

from eritile.checks.layout_file import LayoutFileError, read_layout, shapes, top_cell
from eritile.pdk import METAL1, METAL2, METAL3, METAL4, METAL5, Layer, kit_root

RULE_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
LOWER_METALS: tuple[Layer, ...] = (METAL2, METAL3, METAL4, METAL5)


class RuleFileError(ValueError):
    """A rule file whose values can't be read."""


@dataclass(frozen=True)
class Rule:
    name: str
    layer: Layer
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Violation:
    cell: str
    rule: Rule
    gap: float
    run: float
    x: float
    y: float

    def __str__(self) -> str:
        return (
            f"{self.cell}: {self.rule.name} at ({self.x:.3f}, {self.y:.3f}) um: {self.gap:.3f} um of space "
            f"over a run of {self.run:.3f} um beside a line wider than {self.rule.width:g} um, "
            f"less than {self.rule.space:g} um"
        )


# rules

def default_rule_file() -> Path:
    return kit_root() / RULE_FILE


def read_rules(path: Path) -> tuple[Rule, ...]:
    """The kit's M1.e, M1.f, Mn.e and Mn.f values, Mn for each of Metal2 to Metal5."""
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise RuleFileError(f"{path}: can't be read ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleFileError(f"{path}: not a JSON rule file ({error})") from None
    values = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(values, dict):
        raise RuleFileError(f"{path}: no drc_rules table")

    def value(key: str) -> float:
        number = values.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)):
            raise RuleFileError(f"{path}: drc_rules has no number for {key}")
        if not math.isfinite(number) or number <= 0:
            raise RuleFileError(f"{path}: {key} is {number}, not a length above 0")
        return float(number)

    rules = []
    for prefix, layers in (("M1", (METAL1,)), ("Mn", LOWER_METALS)):
        for letter in ("e", "f"):
            key = f"{prefix}_{letter}"
            space, width, run = value(key), value(f"{key}_w"), value(f"{key}_cr")
            for layer in layers:
                name = f"M{layer.name.removeprefix('Metal')}.{letter}"
                rules.append(Rule(name, layer, space, width, run))
    return tuple(rules)


# geometry

def projected_overlap(piece: Any, other: Any) -> float:
    """Length, in database units, over which piece and the parallel edge other face each other."""
    direction = piece.d()
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0.0

    def along(point: Any) -> float:
        return float((point.x - piece.p1.x) * direction.x + (point.y - piece.p1.y) * direction.y) / length

    low, high = sorted((along(other.p1), along(other.p2)))
    return max(0.0, min(length, high) - max(0.0, low))


def layer_violations(cell: Any, region: Any, rule: Rule, dbu: float) -> list[Violation]:
    merged = region.merged()
    half = round(rule.width / 2 / dbu)
    space = round(rule.space / dbu)
    run = round(rule.run / dbu)

    # an opening by half the width keeps exactly the parts wider than the rule's width
    wide_edges = merged.sized(-half).sized(half).edges()
    if wide_edges.is_empty():
        return []
    pairs = merged.space_check(space, False, db.Metrics.Projection, None, run + 1, None)

    found = []
    for pair in pairs.each():
        longest = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges(edge) & wide_edges).each():
                longest = max(longest, projected_overlap(piece, other))
        if longest > run:
            centre = pair.bbox().center()
            found.append(Violation(
                cell.name, rule, pair.distance() * dbu, longest * dbu, centre.x * dbu, centre.y * dbu,
            ))
    found.sort(key=lambda violation: (violation.y, violation.x))
    return found


def check_cell(layout: Any, cell: Any, rules: Sequence[Rule]) -> list[Violation]:
    regions = {rule.layer: shapes(layout, cell, rule.layer) for rule in rules}
    if all(region.is_empty() for region in regions.values()):
        names = ", ".join(layer.name for layer in regions)
        raise LayoutFileError(f"{cell.name}: no shape on {names}")

    found = []
    for rule in rules:
        found.extend(layer_violations(cell, regions[rule.layer], rule, layout.dbu))
    return found


def check_file(path: Path, rules: Sequence[Rule], cell_name: str | None = None) -> tuple[str, list[Violation]]:
    layout = read_layout(path)
    cell = top_cell(layout, path, cell_name)
    try:
        return cell.name, check_cell(layout, cell, rules)
    except LayoutFileError as error:
        raise LayoutFileError(f"{path}: {error}") from None


# command line

def main(arguments: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="eritile check-wide-spacing")
    parser.add_argument("gds", type=Path, nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to check (default: the file's single top cell)")
    parser.add_argument("--rules", type=Path, help="the kit's DRC rule values (default: the kit's own file)")
    options = parser.parse_args(arguments)

    try:
        rules = read_rules(options.rules if options.rules is not None else default_rule_file())
    except (RuleFileError, RuntimeError) as error:
        print(f"check-wide-spacing: {error}", file=sys.stderr)
        return 1

    status = 0
    for path in options.gds:
        try:
            name, violations = check_file(path, rules, options.cell)
        except LayoutFileError as error:
            print(f"check-wide-spacing: {error}", file=sys.stderr)
            status = 1
            continue
        for violation in violations:
            print(violation)
        noun = "violation" if len(violations) == 1 else "violations"
        print(f"wide-line spacing: {len(violations)} {noun} in {name}")
        if violations:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
