from __future__ import annotations

from dataclasses import replace
from pathlib import Path
from typing import Mapping, Sequence

import pytest

from eritile.characterise import Table, read_table
from eritile.extraction import GROUND, CharacterisationError
from eritile.records import unordered
from eritile.sense import SenseError, SenseFigure, judged, measure_sense, sense_deck
from eritile.spice import SpiceError
from eritile.tiles.wiring import ROUTE_HEIGHT, ROUTE_LINES
from eritile.tiles.wrappers import Lines, Load, Part, Sense, Wrapper, wrappers
from eritile.wiring_tables import (
    BALANCE_LIMIT,
    PartTable,
    balance,
    check_balance,
    derive,
    fit_columns,
    line_resistance,
    part_table,
    read_wiring,
    series_resistance,
)

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "characterisation"
CASES = ROOT / "tests" / "cases" / "characterisation"


def table(tile: str, values: Mapping[tuple[str, str], float], resistance: Mapping[str, float] | None = None) -> Table:
    nets = tuple(dict.fromkeys(net for pair in values for net in pair if net != GROUND))
    return Table(tile, "c" if resistance is None else "rc", "test", nets, dict(values), dict(resistance or {}))


# pin-to-unit resistances of a twist wrapper, in ohm
TWIST_RESISTANCE = {"P": 51.0, "N": 35.0, "REFERENCE_P": 15.0, "REFERENCE_N": 14.0}


def twist_table(p_to_ground: float, n_to_ground: float) -> Table:
    return table("twist", {("P", "N"): 0.8, ("P", GROUND): p_to_ground, ("N", GROUND): n_to_ground})


# the balance figure

def test_balance_equal_lines() -> None:
    found = balance(twist_table(0.5, 0.5), "P", "N")
    assert found.imbalance == 0.0
    check_balance(found, "twist")


@pytest.mark.parametrize("first, second", [(0.5, 0.51), (0.51, 0.5)], ids=["n_larger", "p_larger"])
def test_balance_either_order(first: float, second: float) -> None:
    found = balance(twist_table(first, second), "P", "N")
    assert found.imbalance == pytest.approx(0.01 / 0.505)
    assert found.neighbour == GROUND


def test_balance_just_past_the_limit() -> None:
    mean = 0.5
    half = mean * (BALANCE_LIMIT + 0.0005) / 2
    found = balance(twist_table(mean + half, mean - half), "P", "N")
    with pytest.raises(CharacterisationError, match="more than 2 %"):
        check_balance(found, "twist")


def test_balance_just_inside_the_limit() -> None:
    mean = 0.5
    half = mean * (BALANCE_LIMIT - 0.0005) / 2
    check_balance(balance(twist_table(mean + half, mean - half), "P", "N"), "twist")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_balance_takes_the_worst_neighbour(order: tuple[str, str]) -> None:
    values = {("P", "N"): 0.8, ("P", GROUND): 0.5, ("N", GROUND): 0.5}
    values.update({("P", order[0]): 0.10, ("N", order[0]): 0.10, ("P", order[1]): 0.10, ("N", order[1]): 0.13})
    found = balance(table("twist", values), "P", "N")
    assert found.neighbour == order[1]


def test_balance_table_missing_a_line() -> None:
    lone = table("twist", {("P", GROUND): 0.5})
    with pytest.raises(CharacterisationError, match="no line N"):
        balance(lone, "P", "N")


def test_committed_twist_balance_by_hand() -> None:
    found = read_table(COMMITTED / "twist.toml", ("P", "N"))
    p, n = found.between("P", GROUND), found.between("N", GROUND)
    text = (COMMITTED / "twist.toml").read_text()
    recorded = float(text.split("imbalance_percent = ")[1].split()[0])
    assert recorded == pytest.approx(abs(p - n) / ((p + n) / 2) * 100, abs=0.01)
    assert recorded <= BALANCE_LIMIT * 100


# a wrapper part less its loads

def wrapper_table() -> Table:
    return table("wrapper", {
        ("P", "N"): 3.0, ("P", "REFERENCE_P"): 0.01, ("N", "REFERENCE_N"): 0.02, ("REFERENCE_P", "REFERENCE_N"): 1.2,
        ("P", GROUND): 2.0, ("N", GROUND): 2.5, ("REFERENCE_P", GROUND): 1.4, ("REFERENCE_N", GROUND): 1.1,
    })


def test_part_less_its_reference() -> None:
    part = Part("twist", {"P": "P", "N": "N"}, (Load("wrapper", {"REFERENCE_P": "N", "REFERENCE_N": "P"}),))
    found = part_table("wrapper", wrapper_table(), part, {"wrapper": wrapper_table()})
    assert found.table.between("P", "N") == pytest.approx(1.8)
    assert found.table.between("P", GROUND) == pytest.approx(0.9)
    assert found.table.between("N", GROUND) == pytest.approx(1.1)
    assert found.elsewhere == pytest.approx(0.03)


def test_part_less_a_device_table() -> None:
    unit = table("cap_unit_p", {("P", "N"): 1.25, ("P", GROUND): 1.0, ("N", GROUND): 0.9})
    part = Part("twist", {"P": "P", "N": "N"}, (Load("cap_unit_p", {"P": "N", "N": "P"}),))
    found = part_table("wrapper", wrapper_table(), part, {"cap_unit_p": unit})
    assert found.table.between("P", GROUND) == pytest.approx(2.0 - 0.9)
    assert found.table.between("N", GROUND) == pytest.approx(2.5 - 1.0)


def test_part_with_a_device_net_left_unplaced() -> None:
    unit = table("cap_unit_p", {("P", "N"): 1.25, ("P", GROUND): 1.0, ("N", GROUND): 0.9})
    part = Part("twist", {"P": "P", "N": "N"}, (Load("cap_unit_p", {"P": "N"}),))
    with pytest.raises(CharacterisationError, match="leaves N unplaced"):
        part_table("wrapper", wrapper_table(), part, {"cap_unit_p": unit})


def test_part_with_a_load_that_has_no_table() -> None:
    part = Part("twist", {"P": "P", "N": "N"}, (Load("cap_unit_p", {"P": "N", "N": "P"}),))
    with pytest.raises(CharacterisationError, match="no table of cap_unit_p"):
        part_table("wrapper", wrapper_table(), part, {})


def test_part_net_missing_from_the_extraction() -> None:
    part = Part("twist", {"P": "P", "Q": "N"}, ())
    with pytest.raises(CharacterisationError, match="no capacitance"):
        part_table("wrapper", wrapper_table(), part, {})


# fits over row widths

def comb_part(columns: int, p_to_n: float) -> PartTable:
    values = {("P", "N"): p_to_n, ("P", GROUND): 0.3 * columns, ("N", GROUND): 0.2 * columns + 0.1}
    return PartTable(table("comb", values), columns, 0.0)


def test_fit_over_widths() -> None:
    fits = fit_columns("comb", [comb_part(8, 1.0 + 0.7 * 8), comb_part(4, 1.0 + 0.7 * 4)])
    assert fits[("P", "N")].coefficients["fixed"] == pytest.approx(1.0)
    assert fits[("P", "N")].coefficients["per_column"] == pytest.approx(0.7)
    assert fits[("N", GROUND)].coefficients["fixed"] == pytest.approx(0.1)


def test_fit_needs_two_widths() -> None:
    with pytest.raises(CharacterisationError, match="two or more row widths"):
        fit_columns("comb", [comb_part(4, 1.0), comb_part(4, 1.1)])


@pytest.mark.parametrize("name, says", [
    ("wiring_garbled.toml", "not a characterisation table"),
    ("wiring_missing_net.toml", "no capacitance from N to VSS"),
    ("wiring_no_term.toml", "per_column"),
])
def test_wiring_table_refused(name: str, says: str) -> None:
    with pytest.raises(CharacterisationError, match=says):
        read_wiring(CASES / name, ("P", "N"))


def test_committed_comb_tables_read() -> None:
    for direction in ("in", "out"):
        for sign in ("positive", "negative"):
            path = COMMITTED / f"comb_{direction}_{sign}.toml"
            assert path.read_text().startswith("# Generated by `make characterise`")
            fits = read_wiring(path, ("P", "N"))
            coupling = unordered(fits, "P", "N")
            assert coupling is not None and coupling.coefficients["per_column"] > 0


# the sense run

def test_sense_deck_needs_its_ports(tmp_path: Path) -> None:
    with pytest.raises(SenseError, match="no port OUT_N"):
        sense_deck("wrapper", tmp_path / "w.spice", ("IN_P", "IN_N", "OUT_P", "VSS"), ("IN_P", "IN_N"),
                   ("OUT_P", "OUT_N"))


@pytest.mark.parametrize("gain, expected", [(-1.0, -1), (1.0, 1), (-0.995, -1)])
def test_sense_accepted(gain: float, expected: int) -> None:
    assert judged("twist", gain, expected).gain == gain


@pytest.mark.parametrize("gain, expected", [(1.0, -1), (-1.0, 1), (-0.9895, -1), (0.0, 1), (float("nan"), -1)],
                         ids=["swapped_twist", "swapped_comb", "just_past", "open", "no_number"])
def test_sense_refused(gain: float, expected: int) -> None:
    with pytest.raises(SenseError):
        judged("twist", gain, expected)


def test_sense_garbled_output(tmp_path: Path) -> None:
    def run(deck: str, folder: Path, kit: Path, names: Sequence[str], name: str) -> Mapping[str, float]:
        raise SpiceError("the output has no printed value of gain")

    with pytest.raises(SenseError, match="no printed value"):
        measure_sense("wrapper", tmp_path / "w.spice", ("IN_P", "IN_N", "OUT_P", "OUT_N", "VSS"), "twist",
                      ("IN_P", "IN_N"), ("OUT_P", "OUT_N"), -1, tmp_path, run)


# the step

def test_derive_fails_without_the_extraction(tmp_path: Path) -> None:
    wrapper = wrappers()["twist_wrapper"]
    found = {"twist_wrapper": replace(wrapper_table(), parasitics="rc", resistance=TWIST_RESISTANCE)}
    with pytest.raises(CharacterisationError, match="wrote no"):
        derive({"twist_wrapper": wrapper}, found, tmp_path, tmp_path, tmp_path)


def test_derive_records_the_sense(tmp_path: Path) -> None:
    wrapper = wrappers()["twist_wrapper"]
    (tmp_path / "twist_wrapper.spice").write_text(
        ".subckt twist_wrapper P N REFERENCE_P REFERENCE_N IN_P IN_N OUT_P OUT_N VSS\n.ends twist_wrapper\n"
    )
    found = table("twist_wrapper", {
        ("P", "N"): 2.2, ("REFERENCE_P", "REFERENCE_N"): 1.4,
        ("P", GROUND): 1.68, ("N", GROUND): 1.86, ("REFERENCE_P", GROUND): 1.38, ("REFERENCE_N", GROUND): 1.2,
    }, TWIST_RESISTANCE)

    def sense(cell: str, netlist: Path, ports: Sequence[str], tile: str, inputs: tuple[str, str],
              outputs: tuple[str, str], expected: int, folder: Path) -> SenseFigure:
        return SenseFigure(tile, -1.0, expected)

    texts = derive({"twist_wrapper": wrapper}, {"twist_wrapper": found}, tmp_path, tmp_path, tmp_path, sense)
    text = texts[tmp_path / "twist.toml"]
    assert "gain = -1.0000" in text and "imbalance_percent = 0.00" in text
    (tmp_path / "twist.toml").write_text(text)
    assert read_table(tmp_path / "twist.toml", ("P", "N")).resistance == {"P": 37.0, "N": 20.0}


def test_derive_fails_on_an_unbalanced_twist(tmp_path: Path) -> None:
    wrapper = Wrapper(wrappers()["twist_wrapper"].tile, wrappers()["twist_wrapper"].parts, ())
    found = table("twist_wrapper", {
        ("P", "N"): 2.2, ("REFERENCE_P", "REFERENCE_N"): 1.4,
        ("P", GROUND): 1.68, ("N", GROUND): 1.92, ("REFERENCE_P", GROUND): 1.38, ("REFERENCE_N", GROUND): 1.2,
    }, TWIST_RESISTANCE)
    with pytest.raises(CharacterisationError, match="differ by"):
        derive({"twist_wrapper": wrapper}, {"twist_wrapper": found}, tmp_path, tmp_path, tmp_path)


def test_every_sense_part_expects_a_sign() -> None:
    expected = {"twist": -1, "comb_out_positive": 1, "comb_out_negative": -1}
    found: dict[str, int] = {}
    for wrapper in wrappers().values():
        for check in wrapper.senses:
            assert isinstance(check, Sense)
            found[check.table] = check.gain
    assert found == expected


# line resistance of the channel

LINES = Lines("dc_route", {"VSS": "SHORT_VSS", "VBN": "SHORT_VBN"}, {"VSS": "LONG_VSS", "VBN": "LONG_VBN"}, 1)


def line_table(resistance: Mapping[str, float], parasitics: str = "rc") -> Table:
    return Table("dc_route_line_wrapper", parasitics, "test", tuple(resistance), {}, dict(resistance))


def test_line_resistance() -> None:
    found = line_resistance("dc_route_line_wrapper", line_table(
        {"SHORT_VSS": 12.764, "LONG_VSS": 14.348, "SHORT_VBN": 20.1018, "LONG_VBN": 26.4378}), LINES)
    assert found.resistance["VSS"] == pytest.approx(1.584, abs=1e-9)
    assert found.resistance["VBN"] == pytest.approx(6.336, abs=1e-9)
    assert "LONG_VBN, LONG_VSS less SHORT_VBN, SHORT_VSS" in found.source


@pytest.mark.parametrize("short, long, passes", [(12.0, 12.001, True), (12.0, 12.0, False), (12.001, 12.0, False)])
def test_line_resistance_longer_is_larger(short: float, long: float, passes: bool) -> None:
    values = {"SHORT_VSS": short, "LONG_VSS": long, "SHORT_VBN": 20.0, "LONG_VBN": 26.0}
    if passes:
        line_resistance("dc_route_line_wrapper", line_table(values), LINES)
        return
    with pytest.raises(CharacterisationError, match="longer line is not the larger"):
        line_resistance("dc_route_line_wrapper", line_table(values), LINES)


def test_line_resistance_refused() -> None:
    values = {"SHORT_VSS": 12.0, "LONG_VSS": 14.0, "SHORT_VBN": 20.0, "LONG_VBN": 26.0}
    with pytest.raises(CharacterisationError, match="needs an rc extraction"):
        line_resistance("dc_route_line_wrapper", line_table(values, "c"), LINES)
    del values["LONG_VBN"]
    with pytest.raises(CharacterisationError, match="no resistance of LONG_VBN"):
        line_resistance("dc_route_line_wrapper", line_table(values), LINES)
    with pytest.raises(CharacterisationError, match="VBN has no line in the long stack"):
        line_resistance("dc_route_line_wrapper", line_table(values),
                        Lines("dc_route", LINES.short, {"VSS": "LONG_VSS"}, 1))


def test_line_resistance_without_its_table(tmp_path: Path) -> None:
    wrapper = wrappers()["dc_route_line_wrapper"]
    assert wrapper.lines is not None
    values = {net: 10.0 for net in wrapper.lines.short.values()} | {net: 12.0 for net in wrapper.lines.long.values()}
    with pytest.raises(CharacterisationError, match="no wrapper part gives its table"):
        derive({"dc_route_line_wrapper": wrapper}, {"dc_route_line_wrapper": line_table(values)}, tmp_path, tmp_path,
               tmp_path)


# sheet resistance of Metal3 in the kit's Magic extraction deck: 88 mohm/sq
# typical, which the extraction uses, and 103 mohm/sq at its high-end corner
METAL3_TYPICAL = 0.088
METAL3_HIGH = 0.103


def test_committed_line_resistance_by_hand() -> None:
    """Each line of one channel tile against sheet resistance * length / width.

    The former hand figure of 1.85 ohm a tile for the 2.0 um supply lines
    was taken at the high-end sheet resistance, 0.103 * 36 / 2.0 = 1.854.
    """
    found = read_table(COMMITTED / "dc_route.toml", ("VSS", "VBN", "VCM", "VDD"))
    assert found.parasitics == "rc"
    assert set(found.resistance) == {"VSS", "VBN", "VCM", "VDD"}
    widths = {net: width for net, _, width in ROUTE_LINES}
    for net, width in widths.items():
        hand = METAL3_TYPICAL * float(ROUTE_HEIGHT) / width
        assert found.resistance[net] == pytest.approx(hand, rel=0.02), net
    assert METAL3_HIGH * float(ROUTE_HEIGHT) / widths["VSS"] == pytest.approx(1.85, abs=0.01)
    assert found.resistance["VSS"] == pytest.approx(1.85 * METAL3_TYPICAL / METAL3_HIGH, rel=0.02)
    assert not found.resistance["VSS"] == pytest.approx(2 * 1.85, rel=0.25)


def test_committed_array_coupling_rc_against_c() -> None:
    """Node 1's array: the rc extraction's coupling and plate capacitances against the c extraction.

    Magic's extresist can fold a floating coupling into two capacitors to the
    substrate, which would take P to N down and both plates to VSS up.
    """
    rc = read_table(COMMITTED / "cap_array_n126_w12.toml", ("P", "N"))
    c = read_table(COMMITTED / "cap_array_n126_w12_c.toml", ("P", "N"))
    assert (rc.parasitics, c.parasitics) == ("rc", "c")
    assert c.between("P", "N") > 300
    for pair in (("P", "N"), ("P", GROUND), ("N", GROUND)):
        assert rc.between(*pair) == pytest.approx(c.between(*pair), abs=0.01), pair


def test_line_wrapper_pins_only_at_the_top() -> None:
    """One pin a net, at the top of its stack, so the extraction measures from there to the foot."""
    wrapper = wrappers()["dc_route_line_wrapper"]
    assert wrapper.lines is not None and not wrapper.parts
    ports = wrapper.tile.ports
    nets = [port.net for port in ports]
    assert sorted(nets) == sorted([*wrapper.lines.short.values(), *wrapper.lines.long.values()])
    assert {port.edge.value for port in ports} == {"top"}


# series resistance of the twist

def twist_part() -> Part:
    (part,) = wrappers()["twist_wrapper"].parts
    assert part.series
    return part


def series_table(values: Mapping[str, float], parasitics: str = "rc") -> Table:
    return Table("twist_wrapper", parasitics, "test", tuple(values), {}, dict(values))


def test_series_resistance() -> None:
    found = series_resistance("twist_wrapper", series_table(
        {"P": 51.2435, "N": 34.8745, "REFERENCE_P": 15.2377, "REFERENCE_N": 13.6066}), twist_part())
    assert found["P"] == pytest.approx(51.2435 - 13.6066, abs=1e-9)
    assert found["N"] == pytest.approx(34.8745 - 15.2377, abs=1e-9)


@pytest.mark.parametrize("line, reference, passes", [(13.61, 13.6, True), (13.6, 13.6, False), (13.6, 13.61, False)])
def test_series_resistance_part_adds(line: float, reference: float, passes: bool) -> None:
    values = {"P": line, "N": 34.0, "REFERENCE_P": 15.0, "REFERENCE_N": reference}
    if passes:
        series_resistance("twist_wrapper", series_table(values), twist_part())
        return
    with pytest.raises(CharacterisationError, match="adds no resistance"):
        series_resistance("twist_wrapper", series_table(values), twist_part())


def test_series_resistance_refused() -> None:
    values = {"P": 51.0, "N": 34.0, "REFERENCE_P": 15.0, "REFERENCE_N": 13.0}
    with pytest.raises(CharacterisationError, match="needs an rc extraction"):
        series_resistance("twist_wrapper", series_table(values, "c"), twist_part())
    del values["REFERENCE_N"]
    with pytest.raises(CharacterisationError, match="no resistance of REFERENCE_N"):
        series_resistance("twist_wrapper", series_table(values), twist_part())
    with pytest.raises(CharacterisationError, match="needs one reference part"):
        series_resistance("other_wrapper", series_table(values), twist_part())


def test_twist_pins_once() -> None:
    """The series part and its reference each have one pin a net, so the difference is the twist's."""
    nets = [port.net for port in wrappers()["twist_wrapper"].tile.ports]
    for net in ("P", "N", "REFERENCE_P", "REFERENCE_N"):
        assert nets.count(net) == 1, net


def test_committed_twist_resistance_by_hand() -> None:
    """Via3 cuts at 9 ohm and Metal3 and Metal4 at 88 mohm/sq (the kit's Magic extraction deck, typical).

    P jogs twice to the N position, through four single cuts and 11.3 um of
    0.5 um line: 36 + 0.088 * 22.6 = 38.0 ohm. N crosses once, through two
    cuts and 10.9 um of line: 18 + 0.088 * 21.8 = 19.9 ohm.
    """
    found = read_table(COMMITTED / "twist.toml", ("P", "N"))
    assert found.resistance["P"] == pytest.approx(38.0, rel=0.05)
    assert found.resistance["N"] == pytest.approx(19.9, rel=0.05)
