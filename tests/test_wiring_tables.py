from __future__ import annotations

from pathlib import Path
from typing import Mapping, Sequence

import pytest

from eritile.characterise import Table, read_table
from eritile.extraction import GROUND, CharacterisationError
from eritile.records import unordered
from eritile.sense import SenseError, SenseFigure, judged, measure_sense, sense_deck
from eritile.spice import SpiceError
from eritile.tiles.wrappers import Load, Part, Sense, Wrapper, wrappers
from eritile.wiring_tables import (
    BALANCE_LIMIT,
    PartTable,
    balance,
    check_balance,
    derive,
    fit_columns,
    part_table,
    read_wiring,
)

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "characterisation"
CASES = ROOT / "tests" / "cases" / "characterisation"


def table(tile: str, values: Mapping[tuple[str, str], float]) -> Table:
    nets = tuple(dict.fromkeys(net for pair in values for net in pair if net != GROUND))
    return Table(tile, "c", "test", nets, dict(values), {})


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
    found = {"twist_wrapper": wrapper_table()}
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
    })

    def sense(cell: str, netlist: Path, ports: Sequence[str], tile: str, inputs: tuple[str, str],
              outputs: tuple[str, str], expected: int, folder: Path) -> SenseFigure:
        return SenseFigure(tile, -1.0, expected)

    texts = derive({"twist_wrapper": wrapper}, {"twist_wrapper": found}, tmp_path, tmp_path, tmp_path, sense)
    text = texts[tmp_path / "twist.toml"]
    assert "gain = -1.0000" in text and "imbalance_percent = 0.00" in text


def test_derive_fails_on_an_unbalanced_twist(tmp_path: Path) -> None:
    wrapper = Wrapper(wrappers()["twist_wrapper"].tile, wrappers()["twist_wrapper"].parts, ())
    found = table("twist_wrapper", {
        ("P", "N"): 2.2, ("REFERENCE_P", "REFERENCE_N"): 1.4,
        ("P", GROUND): 1.68, ("N", GROUND): 1.92, ("REFERENCE_P", GROUND): 1.38, ("REFERENCE_N", GROUND): 1.2,
    })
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
