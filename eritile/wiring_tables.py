"""Tables of the wiring tiles: each wrapper's extraction less its device tiles' tables."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np

from eritile.characterise import (
    CAPACITANCE_UNIT,
    RESISTANCE_UNIT,
    HEADER,
    Pair,
    Table,
    capacitance_entries,
    pairs,
    table_number,
    table_record,
)
from eritile.extraction import GROUND, CharacterisationError, read_extraction
from eritile.records import field
from eritile.sense import SenseError, SenseFigure, measure_sense
from eritile.tiles.wrappers import Lines, Part, Wrapper

WIRING_TERMS = ("fixed", "per_column")
WIRING_MODEL = "fixed + per_column * columns"

# the twist's two lines must see the same capacitance of every other net
BALANCE_LIMIT = 0.02

@dataclass(frozen=True)
class Balance:
    first: str
    second: str
    neighbour: str
    imbalance: float


def balance(table: Table, first: str, second: str) -> Balance:
    """The largest relative difference between the two lines' capacitance to any other net."""
    for net in (first, second):
        if net not in table.nets:
            raise CharacterisationError(f"{table.tile}: the table has no line {net}")
    others = [net for net in table.nets if net not in (first, second, GROUND)] + [GROUND]
    worst: Balance | None = None
    for net in others:
        one, other = table.between(first, net), table.between(second, net)
        mean = (one + other) / 2
        if mean <= 0:
            raise CharacterisationError(f"{table.tile}: {first} and {second} see no capacitance to {net}")
        found = Balance(first, second, net, abs(one - other) / mean)
        if worst is None or found.imbalance > worst.imbalance:
            worst = found
    assert worst is not None
    return worst


def check_balance(found: Balance, table: str, limit: float = BALANCE_LIMIT) -> None:
    if found.imbalance > limit:
        raise CharacterisationError(
            f"{table}: {found.first} and {found.second} differ by {found.imbalance * 100:.2f} % in their capacitance"
            f" to {found.neighbour}, more than {limit * 100:g} %"
        )


# wrapper parts

def _contribution(load_table: Table, nets: Mapping[str, str]) -> dict[frozenset[str], float]:
    """A load's capacitances, on the wrapper's nets; pairs with a net outside the mapping are left out."""
    found: dict[frozenset[str], float] = {}
    for (first, second), value in load_table.capacitance.items():
        mapped = [nets.get(net, GROUND if net == GROUND else "") for net in (first, second)]
        if "" in mapped or mapped[0] == mapped[1]:
            continue
        key = frozenset(mapped)
        found[key] = found.get(key, 0.0) + value
    return found


@dataclass(frozen=True)
class PartTable:
    table: Table
    columns: int
    elsewhere: float


def part_table(wrapper: str, found: Table, part: Part, tables: Mapping[str, Table]) -> PartTable:
    """The part's table on the tile's own nets, and its coupling to the wrapper's other parts."""
    tile_nets = tuple(part.nets.values())
    wrapper_of = {tile: wrapped for wrapped, tile in part.nets.items()}
    wrapper_of[GROUND] = GROUND
    loads: dict[frozenset[str], float] = {}
    for load in part.loads:
        if load.cell not in tables:
            raise CharacterisationError(f"{wrapper}: there is no table of {load.cell}, the load of {part.table}")

        # a device tile is taken off whole; only the wrapper's own reference part is taken off in part
        unmapped = sorted(set(tables[load.cell].nets) - set(load.nets) - {GROUND})
        if load.cell != wrapper and unmapped:
            raise CharacterisationError(f"{wrapper}: the load {load.cell} of {part.table} leaves {', '.join(unmapped)} unplaced")
        for key, value in _contribution(tables[load.cell], load.nets).items():
            loads[key] = loads.get(key, 0.0) + value
    capacitance: dict[Pair, float] = {}
    for first, second in pairs(tile_nets):
        key = frozenset((wrapper_of[first], wrapper_of[second]))
        capacitance[(first, second)] = found.between(wrapper_of[first], wrapper_of[second]) - loads.get(key, 0.0)
    inside = set(part.nets)
    elsewhere = sum(
        value for (first, second), value in found.capacitance.items()
        if (first in inside) != (second in inside) and GROUND not in (first, second)
    )
    resistance = series_resistance(wrapper, found, part) if part.series else {}
    return PartTable(Table(part.table, found.parasitics, found.source, tile_nets, capacitance, resistance),
                     part.columns, elsewhere)


def series_resistance(wrapper: str, found: Table, part: Part) -> dict[str, float]:
    """Each tile net's resistance from the pin to the unit, less its reference net's over the same path."""
    if found.parasitics != "rc":
        raise CharacterisationError(f"{wrapper}: the series resistance of {part.table} needs an rc extraction")
    references = [load for load in part.loads if load.cell == wrapper]
    if len(references) != 1:
        raise CharacterisationError(f"{wrapper}: the series part {part.table} needs one reference part")
    reference_of = {wrapped: net for net, wrapped in references[0].nets.items()}
    resistance: dict[str, float] = {}
    for wrapped, tile_net in part.nets.items():
        if wrapped == GROUND:
            continue
        if wrapped not in reference_of:
            raise CharacterisationError(f"{wrapper}: {wrapped} of {part.table} has no reference net")
        values = []
        for net in (wrapped, reference_of[wrapped]):
            if net not in found.resistance:
                raise CharacterisationError(f"{wrapper}: the extraction gives no resistance of {net}")
            values.append(found.resistance[net])
        if values[0] <= values[1]:
            raise CharacterisationError(
                f"{wrapper}: {wrapped} shows {values[0]:.4f} ohm and its reference {reference_of[wrapped]}"
                f" {values[1]:.4f} ohm, so the part adds no resistance"
            )
        resistance[tile_net] = values[0] - values[1]
    return resistance


@dataclass(frozen=True)
class WiringFit:
    coefficients: Mapping[str, float]


def fit_columns(name: str, found: Sequence[PartTable]) -> dict[Pair, WiringFit]:
    """fixed + per_column * columns through the tables of one form at each row width."""
    widths = sorted({part.columns for part in found})
    if len(widths) < 2 or len(widths) != len(found):
        raise CharacterisationError(f"{name}: a fit needs one table at each of two or more row widths, not {widths}")
    ordered = sorted(found, key=lambda part: part.columns)
    matrix = np.array([[1.0, float(part.columns)] for part in ordered])
    fits: dict[Pair, WiringFit] = {}
    for pair in pairs(ordered[0].table.nets):
        values = np.array([part.table.between(*pair) for part in ordered])
        solution, _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
        fits[pair] = WiringFit(dict(zip(WIRING_TERMS, (float(value) for value in solution))))
    return fits


@dataclass(frozen=True)
class LineResistance:
    resistance: Mapping[str, float]
    source: str


def line_resistance(wrapper: str, found: Table, lines: Lines) -> LineResistance:
    """Each line's resistance over one tile: the long stack's pin-to-device resistance less the short stack's."""
    if found.parasitics != "rc":
        raise CharacterisationError(f"{wrapper}: the line resistance needs an rc extraction, not {found.parasitics}")
    extra = lines.tiles
    if extra <= 0:
        raise CharacterisationError(f"{wrapper}: the long stack must hold more tiles than the short one")
    resistance: dict[str, float] = {}
    for net in lines.short:
        if net not in lines.long:
            raise CharacterisationError(f"{wrapper}: {net} has no line in the long stack")
        measured = []
        for stack in (lines.short, lines.long):
            if stack[net] not in found.resistance:
                raise CharacterisationError(f"{wrapper}: the extraction gives no resistance of {stack[net]}")
            measured.append(found.resistance[stack[net]])
        difference = (measured[1] - measured[0]) / extra
        if difference <= 0:
            raise CharacterisationError(
                f"{wrapper}: {lines.long[net]} shows {measured[1]:.4f} ohm and {lines.short[net]} {measured[0]:.4f} ohm,"
                " so the longer line is not the larger"
            )
        resistance[net] = difference
    shorts = ", ".join(sorted(lines.short.values()))
    longs = ", ".join(sorted(lines.long.values()))
    return LineResistance(resistance, f"{wrapper}: {longs} less {shorts}, over {extra} tile")


def _resistance_lines(values: Mapping[str, float]) -> list[str]:
    lines: list[str] = []
    for net, value in values.items():
        lines += ["", "[[resistance]]", f'net = "{net}"', f"value = {table_number(value)}", f'unit = "{RESISTANCE_UNIT}"']
    return lines


def _sense_lines(figure: SenseFigure | None, netlist: str) -> list[str]:
    if figure is None:
        return []
    return ["", "[sense]", f'netlist = "{netlist}"', f"gain = {figure.gain:.4f}", f"expected = {figure.expected}"]


def single_text(found: PartTable, loads: str, balanced: Balance | None, figure: SenseFigure | None,
                netlist: str, resistance: LineResistance | None = None) -> str:
    table = found.table
    lines = [HEADER, f'tile = "{table.tile}"', f'extraction = "{table.source}"', f'parasitics = "{table.parasitics}"',
             f'less = "{loads}"', f"other_parts = {table_number(found.elsewhere)}"]
    if resistance is not None:
        lines.append(f'line_resistance = "{resistance.source}"')
    for (first, second), value in table.capacitance.items():
        lines += ["", "[[capacitance]]", f'nets = ["{first}", "{second}"]', f"value = {table_number(value)}",
                  f'unit = "{CAPACITANCE_UNIT}"']
    if balanced is not None:
        lines += ["", "[balance]", f'lines = ["{balanced.first}", "{balanced.second}"]',
                  f'worst_neighbour = "{balanced.neighbour}"', f"imbalance_percent = {balanced.imbalance * 100:.2f}",
                  f"limit_percent = {BALANCE_LIMIT * 100:g}"]
    if resistance is not None and table.resistance:
        raise CharacterisationError(f"{table.tile}: both a series part and a line wrapper give its resistance")
    lines += _resistance_lines(resistance.resistance if resistance is not None else table.resistance)
    lines += _sense_lines(figure, netlist)
    return "\n".join(lines) + "\n"


def family_text(name: str, found: Sequence[PartTable], loads: str, figure: SenseFigure | None, netlist: str) -> str:
    fits = fit_columns(name, found)
    widths = ", ".join(str(part.columns) for part in sorted(found, key=lambda part: part.columns))
    lines = [HEADER, f'tile = "{name}"', f'extraction = "{found[0].table.source}"',
             f'parasitics = "{found[0].table.parasitics}"', f'less = "{loads}"', f'model = "{WIRING_MODEL}"',
             f"columns = [{widths}]", f"other_parts = {table_number(max(part.elsewhere for part in found))}"]
    for (first, second), fit in fits.items():
        lines += ["", "[[capacitance]]", f'nets = ["{first}", "{second}"]']
        lines += [f"{term} = {table_number(fit.coefficients[term])}" for term in WIRING_TERMS]
        lines.append(f'unit = "{CAPACITANCE_UNIT}"')
    lines += _sense_lines(figure, netlist)
    return "\n".join(lines) + "\n"


def read_wiring(path: Path, nets: Sequence[str]) -> dict[Pair, WiringFit]:
    """A comb's table, refused unless every pair of the given nets has both terms, in fF."""
    record = table_record(path)
    where = str(path)
    if field(record, "model", str, where, CharacterisationError) != WIRING_MODEL:
        raise CharacterisationError(f"{where}: the model is not {WIRING_MODEL}")
    return capacitance_entries(record, where, nets, lambda entry, what: WiringFit(
        {term: field(entry, term, float, what, CharacterisationError) for term in WIRING_TERMS}
    ))


# the step

def derive(
    wrappers: Mapping[str, Wrapper],
    tables: Mapping[str, Table],
    extracted: Path,
    out: Path,
    work: Path,
    sense: Callable[..., SenseFigure] = measure_sense,
) -> dict[Path, str]:
    """Table texts of every wiring tile whose wrapper has a table."""
    grouped: dict[str, list[tuple[str, PartTable, str]]] = {}
    figures: dict[str, tuple[SenseFigure, str]] = {}
    resistances: dict[str, LineResistance] = {}
    for name, wrapper in wrappers.items():
        if name not in tables:
            continue
        if wrapper.lines is not None:
            resistances[wrapper.lines.table] = line_resistance(name, tables[name], wrapper.lines)
        for part in wrapper.parts:
            loads = ", ".join(sorted(
                f"the reference part of {load.cell} ({', '.join(sorted(load.nets))})" if load.cell == name else load.cell
                for load in part.loads
            ))
            grouped.setdefault(part.table, []).append((name, part_table(name, tables[name], part, tables), loads))
        netlist = extracted / f"{name}.spice"
        ports: tuple[str, ...] = ()
        if wrapper.senses:
            if not netlist.is_file():
                raise CharacterisationError(f"signoff extract wrote no {netlist} for {name}")
            ports = read_extraction(netlist.read_text(), name, str(netlist)).ports
        for check in wrapper.senses:
            try:
                figure = sense(name, netlist, ports, check.tile, check.inputs, check.outputs, check.gain,
                               work / name)
            except SenseError as error:
                raise CharacterisationError(str(error)) from None
            figures[check.table] = (figure, f"{netlist} ({name})")

    texts: dict[Path, str] = {}
    orphans = sorted(set(resistances) - set(grouped))
    if orphans:
        raise CharacterisationError(f"{', '.join(orphans)}: a line resistance but no wrapper part gives its table")
    for table, found in grouped.items():
        loads = ", ".join(dict.fromkeys(entry for _, _, entry in found))
        recorded, source = figures.get(table, (None, ""))
        tables_found = [entry for _, entry, _ in found]
        if all(entry.columns for entry in tables_found):
            if table in resistances:
                raise CharacterisationError(f"{table}: a family table holds no line resistance")
            texts[out / f"{table}.toml"] = family_text(table, tables_found, loads, recorded, source)
            continue
        if len(found) != 1:
            raise CharacterisationError(f"{table}: {len(found)} wrapper parts give its table")
        owner = wrappers[found[0][0]]
        lines = next(entry.balanced for entry in owner.parts if entry.table == table)
        balanced = None
        if lines is not None:
            balanced = balance(tables_found[0].table, *lines)
            check_balance(balanced, table)
        texts[out / f"{table}.toml"] = single_text(tables_found[0], loads, balanced, recorded, source,
                                                   resistances.get(table))
    return texts
