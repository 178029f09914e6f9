from __future__ import annotations

from pathlib import Path
from typing import Callable, Sequence

import pytest

from eritile.catalogue import tiles
from eritile.small_signal import PairFigures, Point
from eritile.tiles.resistor import rppd_strip
from eritile.characterise import (
    ARRAY_TERMS,
    Table,
    array_shape,
    characterise,
    family_text,
    fit_arrays,
    pair_lines,
    read_family,
    read_table,
    fitted,
    listed_cells,
    series_lines,
    table_text,
    tabulate,
)
from eritile.series_resistance import FREQUENCY, SeriesFigures
from eritile.extraction import GROUND, CharacterisationError, named_chains, read_extraction

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterisation"
COMMITTED = ROOT / "characterisation"


def case(name: str) -> str:
    return (CASES / name).read_text()


def table_of(name: str, cell: str, parasitics: str = "c") -> Table:
    return tabulate(read_extraction(case(name), cell, name), (), parasitics, f"case {name}")


# extracted netlists

def test_unit_table() -> None:
    table = table_of("cap_unit_p.spice", "cap_unit_p")
    assert table.nets == ("P", "N")
    assert table.between("P", "N") == pytest.approx(1.26363)
    assert table.between("N", "P") == pytest.approx(1.26363)
    assert table.between("P", GROUND) == pytest.approx(1.0884)
    assert table.between("N", GROUND) == pytest.approx(0.92616)
    assert table.resistance == {}


@pytest.mark.parametrize(
    "name, says",
    [
        ("field_count.spice", "fields"),
        ("bad_value.spice", "no number"),
        ("unknown_net.spice", "belongs to no net"),
        ("unknown_card.spice", "can't parse"),
        ("no_ends.spice", "no .ends"),
        ("resistor_between_nets.spice", "joins"),
    ],
)
def test_garbled_extraction(name: str, says: str) -> None:
    with pytest.raises(CharacterisationError, match=says):
        table_of(name, "cap_unit_p")


def test_wrong_cell() -> None:
    with pytest.raises(CharacterisationError, match="expected .subckt cap_unit_n"):
        read_extraction(case("cap_unit_p.spice"), "cap_unit_n")


def test_card_before_subcircuit() -> None:
    with pytest.raises(CharacterisationError, match="outside the subcircuit"):
        read_extraction("Cw0 N P 1e-15\n" + case("cap_unit_p.spice"), "cap_unit_p")


def test_resistors_refused_in_c() -> None:
    with pytest.raises(CharacterisationError, match="configured for c alone"):
        table_of("rc_two_branches.spice", "rc_two_branches", "c")


def test_rc_table() -> None:
    table = table_of("rc_two_branches.spice", "rc_two_branches", "rc")
    assert table.between("P", "N") == pytest.approx(1.0)
    assert table.between("P", GROUND) == pytest.approx(0.75)
    assert table.between("N", GROUND) == pytest.approx(2.0)
    assert table.resistance["P"] == pytest.approx(30.0)
    assert table.resistance["N"] == 0.0


def test_rc_largest_either_order() -> None:
    swapped = case("rc_two_branches.spice")
    swapped = swapped.replace("Rw0 P P__1 10", "Rw0 P P__1 5").replace(" 50\n", " 60\n")
    table = tabulate(read_extraction(swapped, "rc_two_branches"), (), "rc", "swapped")
    assert table.resistance["P"] == pytest.approx(30.0)
    lower = swapped.replace(" 60\n", " 40\n")
    table = tabulate(read_extraction(lower, "rc_two_branches"), (), "rc", "lower")
    assert table.resistance["P"] == pytest.approx(25.0)


def test_rc_port_node_missing() -> None:
    text = case("rc_two_branches.spice").replace("Rw0 P P__1", "Rw0 P__4 P__1").replace("Rw2 P P__3", "Rw2 P__4 P__3")
    text = text.replace("Rw3 P P__3", "Rw3 P__4 P__3")
    with pytest.raises(CharacterisationError, match="never reaches its port node"):
        tabulate(read_extraction(text, "rc_two_branches"), (), "rc", "no port")


INNER = """.subckt pair A B
X0 A G xa VSS sg13_lv_nmos w=2u l=1u
Cw0 xa A 1e-15
Cw1 xa__2 untied_substrate 2e-15
Cw2 B A 3e-15
.ends pair
"""


def test_inner_net_lower_case() -> None:
    table = tabulate(read_extraction(INNER, "pair"), ("XA",), "c", "inner")
    assert table.between("XA", "A") == pytest.approx(1.0)
    assert table.between("XA", GROUND) == pytest.approx(2.0)
    assert table.between("A", "B") == pytest.approx(3.0)


def test_inner_net_resistance() -> None:
    text = INNER.replace("Cw0 xa A 1e-15", "Cw0 xa A 1e-15\nRw0 xa xa__2 40\nRw1 xa__2 xa__3 10")
    table = tabulate(read_extraction(text, "pair"), ("XA",), "rc", "inner")
    assert table.resistance["XA"] == pytest.approx(50.0)


def test_inner_net_ambiguous_case() -> None:
    with pytest.raises(CharacterisationError, match="differ only in case"):
        tabulate(read_extraction(INNER, "pair"), ("XA", "Xa"), "c", "inner")


STRIP = """.subckt strip A B VSS
X0 net_2_1_18_01 A VSS rppd l=2u w=1u b=0
X1 net_2_1_18_01 B VSS rppd l=2u w=1u b=0
Cw0 A net_2_1_18_01 1e-15
Cw1 net_2_1_18_01 VSS 2e-15
Cw2 net_2_1_2_51 VSS 3e-15
Cw3 net_2_1_2_51 A 4e-15
Rfloat0 net_2_1_2_51 0 1e15
.ends strip
"""


def test_resistor_chain_named() -> None:
    devices = rppd_strip(1.0, 2.0, 2).all_devices()
    table = tabulate(named_chains(read_extraction(STRIP, "strip"), devices), ("N1",), "c", "strip")
    assert table.between("A", "N1") == pytest.approx(1.0)
    assert table.between("N1", GROUND) == pytest.approx(2.0)
    assert table.between("A", GROUND) == 0.0
    assert table.between("A", "B") == 0.0


STRIP_RC = """.subckt strip A B VSS
X0 net_2_1_18_01__a_420_3602t0 A__label0xt0 VSS rppd l=2u w=1u b=0 postsim=1
X1 net_2_1_18_01 B__label1xt0 VSS rppd l=2u w=1u b=0 postsim=1
Rw0 A A__label0xt0 20
Rw1 B B__label1xt0 30
Rw2 net_2_1_18_01 net_2_1_18_01__a_420_3602t0 10
Cw0 A net_2_1_18_01__a_420_3602t0 1e-15
Cw1 net_2_1_18_01 VSS 2e-15
Rfloat0 net_2_1_2_51 0 1e15
Cw2 net_2_1_2_51 A 4e-15
.ends strip
"""


def test_resistor_chain_named_in_pieces() -> None:
    devices = rppd_strip(1.0, 2.0, 2).all_devices()
    table = tabulate(named_chains(read_extraction(STRIP_RC, "strip"), devices), ("N1",), "rc", "strip")
    assert table.between("A", "N1") == pytest.approx(1.0)
    assert table.between("N1", GROUND) == pytest.approx(2.0)
    assert table.resistance == {"A": pytest.approx(20.0), "B": pytest.approx(30.0), "N1": pytest.approx(10.0)}


def test_resistor_chain_too_short() -> None:
    devices = rppd_strip(1.0, 2.0, 3).all_devices()
    with pytest.raises(CharacterisationError, match="resistor chain from A"):
        named_chains(read_extraction(STRIP, "strip"), devices)


def test_floating_node_needs_its_tie() -> None:
    devices = rppd_strip(1.0, 2.0, 2).all_devices()
    text = STRIP.replace("Rfloat0 net_2_1_2_51 0 1e15\n", "")
    with pytest.raises(CharacterisationError, match="belongs to no net"):
        tabulate(named_chains(read_extraction(text, "strip"), devices), ("N1",), "c", "strip")


# tables read back

def test_table_round_trip(tmp_path: Path) -> None:
    table = table_of("cap_unit_p.spice", "cap_unit_p")
    path = tmp_path / "cap_unit_p.toml"
    path.write_text(table_text(table))
    assert path.read_text().splitlines()[0].startswith("# Generated by `make characterise`")
    again = read_table(path, ("P", "N"))
    for pair, value in table.capacitance.items():
        assert again.between(*pair) == pytest.approx(value, abs=5e-5)


def test_table_case() -> None:
    table = read_table(CASES / "table_good.toml", ("P", "N"))
    assert table.between("N", "P") == 1.2636


@pytest.mark.parametrize(
    "name, says",
    [
        ("table_garbled.toml", "not a characterisation table"),
        ("table_missing_net.toml", "no capacitance from N to VSS"),
        ("table_units.toml", "in aF"),
        ("table_unknown_net.toml", "unknown net GND"),
        ("no_such_table.toml", "no characterisation table"),
    ],
)
def test_table_refused(name: str, says: str) -> None:
    with pytest.raises(CharacterisationError, match=says):
        read_table(CASES / name, ("P", "N"))


@pytest.mark.parametrize(
    "name, says",
    [
        ("family_garbled.toml", "per_site must be float"),
        ("family_missing_net.toml", "no capacitance from N to VSS"),
        ("family_units.toml", "in pF"),
    ],
)
def test_family_refused(name: str, says: str) -> None:
    with pytest.raises(CharacterisationError, match=says):
        read_family(CASES / name)


def test_pair_entry() -> None:
    figures = PairFigures("pair", "pair.spice", Point(), {"S": 0.2257}, 33.9871e-6, 573.2e-6, {"GP": 69.1e-15})
    lines = pair_lines(figures)
    assert "drain_current = 33.9871" in lines and 'current_unit = "uA"' in lines
    assert "gm = 573.2000" in lines and 'gm_unit = "uS"' in lines
    assert "value = 69.1000" in lines


# the array fit

def synthetic(coefficients: dict[str, float], cells: Sequence[str], bump: dict[str, float]) -> dict[str, Table]:
    tables = {}
    for cell in cells:
        shape = array_shape(cell)
        assert shape is not None
        value = sum(coefficients[term] * weight for term, weight in zip(ARRAY_TERMS, shape.terms()))
        value += bump.get(cell, 0.0)
        capacitance = {("P", "N"): value, ("P", GROUND): value / 4, ("N", GROUND): value / 5}
        tables[cell] = Table(cell, "c", "synthetic", ("P", "N"), capacitance, {})
    return tables


CELLS = ("cap_unit_p", "cap_unit_n", "cap_array_n7_w4", "cap_array_n8_w4", "cap_array_n9_w4",
         "cap_array_n16_w4", "cap_array_n24_w6", "cap_array_n40_w8", "cap_array_n60_w12")
KNOWN = {"fixed": 0.1, "per_row": 0.5, "per_column": 0.3, "per_site": 0.8, "per_unit_p": 1.8, "per_unit_n": 1.7}


def test_fit_recovers_model() -> None:
    family = fit_arrays(synthetic(KNOWN, CELLS, {}))
    for term, value in KNOWN.items():
        assert family.coefficient("P", "N", term) == pytest.approx(value, abs=1e-9)
        assert family.coefficient("N", "P", term) == pytest.approx(value, abs=1e-9)
        assert family.coefficient("P", GROUND, term) == pytest.approx(value / 4, abs=1e-9)
    assert abs(family.fits[("P", "N")].worst_residual) < 1e-9


@pytest.mark.parametrize("first, second", [("cap_array_n7_w4", "cap_array_n24_w6"), ("cap_array_n24_w6", "cap_array_n7_w4")])
def test_fit_worst_residual(first: str, second: str) -> None:
    family = fit_arrays(synthetic(KNOWN, CELLS, {first: 0.4, second: 0.1}))
    assert family.fits[("P", "N")].worst_cell == first


def test_fit_too_few_cells() -> None:
    with pytest.raises(CharacterisationError, match="can't fit"):
        fit_arrays(synthetic(KNOWN, CELLS[:6], {}))


def test_family_round_trip(tmp_path: Path) -> None:
    family = fit_arrays(synthetic(KNOWN, CELLS, {"cap_array_n9_w4": 0.05}))
    path = tmp_path / "cap_array.toml"
    path.write_text(family_text(family))
    again = read_family(path)
    for term in ARRAY_TERMS:
        assert again.coefficient("P", "N", term) == pytest.approx(family.coefficient("P", "N", term), abs=5e-5)


# series resistance in the array fit

def series_of(cells: Sequence[str], bump: dict[str, float]) -> dict[str, SeriesFigures]:
    """Resistance of 5 ohm plus 0.1 ohm a row, on capacitance of 10 fF a unit."""
    found = {}
    for cell in cells:
        shape = array_shape(cell)
        assert shape is not None
        resistance = 5.0 + 0.1 * shape.rows + bump.get(cell, 0.0)
        found[cell] = SeriesFigures(cell, f"{cell}.spice", FREQUENCY, resistance,
                                    10e-15 * (shape.units_p + shape.units_n))
    return found


def test_series_fit() -> None:
    family = fit_arrays(synthetic(KNOWN, CELLS, {}), series_of(CELLS, {}))
    resistance = family.series["resistance"].coefficients
    assert resistance["fixed"] == pytest.approx(5.0, abs=1e-9)
    assert resistance["per_row"] == pytest.approx(0.1, abs=1e-9)
    assert abs(family.series["resistance"].worst_residual) < 1e-9
    (cell,) = [name for name in CELLS if name == "cap_array_n60_w12"]
    shape = array_shape(cell)
    assert shape is not None
    expected = series_of(CELLS, {})[cell].phase * 1e3
    assert fitted(family.series["phase"], shape) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("first, second", [("cap_array_n7_w4", "cap_array_n24_w6"), ("cap_array_n24_w6", "cap_array_n7_w4")])
def test_series_worst_residual(first: str, second: str) -> None:
    family = fit_arrays(synthetic(KNOWN, CELLS, {}), series_of(CELLS, {first: 0.4, second: 0.1}))
    assert family.series["resistance"].worst_cell == first


def test_series_fit_missing_cell() -> None:
    with pytest.raises(CharacterisationError, match="no series resistance of cap_unit_n"):
        fit_arrays(synthetic(KNOWN, CELLS, {}), series_of([cell for cell in CELLS if cell != "cap_unit_n"], {}))


def test_series_entry() -> None:
    lines = series_lines(SeriesFigures("cap_array_n126_w12", "a.spice", FREQUENCY, 7.3125, 1546.6051e-15))
    assert "resistance = 7.3125" in lines and 'resistance_unit = "ohm"' in lines
    assert "capacitance = 1546.6051" in lines and "frequency = 10.0000" in lines
    # 2 pi 10 MHz * 7.3125 ohm * 1546.6 fF = 0.71060 mrad = 40.714 mdeg
    (phase,) = [line for line in lines if line.startswith("phase =")]
    assert float(phase.split("=")[1]) == pytest.approx(40.714, abs=1e-3)
    assert 'phase_unit = "mdeg"' in lines


def test_series_round_trip(tmp_path: Path) -> None:
    family = fit_arrays(synthetic(KNOWN, CELLS, {}), series_of(CELLS, {"cap_array_n9_w4": 0.3}))
    path = tmp_path / "cap_array.toml"
    path.write_text(family_text(family))
    again = read_family(path)
    for quantity in ("resistance", "phase"):
        for term in ARRAY_TERMS:
            assert again.series[quantity].coefficients[term] == pytest.approx(
                family.series[quantity].coefficients[term], abs=5e-5)


@pytest.mark.parametrize(
    "change, says",
    [
        (('unit = "mdeg"', 'unit = "deg"'), "phase must be in mdeg"),
        (("frequency = 10.0000", "frequency = 1.0000"), "not given at 10 MHz"),
        (('quantity = "phase"', 'quantity = "resistance"'), "unknown or given twice"),
        (('quantity = "phase"', 'quantity = "delay"'), "unknown or given twice"),
        (("per_site = ", "per_place = "), "per_site is missing"),
    ],
)
def test_series_refused(tmp_path: Path, change: tuple[str, str], says: str) -> None:
    text = family_text(fit_arrays(synthetic(KNOWN, CELLS, {}), series_of(CELLS, {})))
    head, series = text.split("[[series]]", 1)
    series = "[[series]]" + series
    last = series.rindex("[[series]]")
    series = series[:last] + series[last:].replace(*change, 1)
    path = tmp_path / "cap_array.toml"
    path.write_text(head + series)
    with pytest.raises(CharacterisationError, match=says):
        read_family(path)


def test_series_needs_both(tmp_path: Path) -> None:
    text = family_text(fit_arrays(synthetic(KNOWN, CELLS, {}), series_of(CELLS, {})))
    path = tmp_path / "cap_array.toml"
    path.write_text(text[:text.rindex("[[series]]")])
    with pytest.raises(CharacterisationError, match="must give resistance and phase"):
        read_family(path)


def test_every_tile_extracted_rc() -> None:
    listed = listed_cells([ROOT / "signoff" / "tiles.toml"])
    assert len(listed) > 20
    assert {entry.cell for entry in listed if entry.parasitics != "rc"} == {"cap_array_n126_w12_c"}


# the step

def fake_extract(writes: dict[str, str], folder: Path) -> Callable[[Path, Sequence[str]], None]:
    def extract(config: Path, cells: Sequence[str]) -> None:
        for cell in cells:
            if cell in writes:
                (folder / f"{cell}.spice").write_text(writes[cell])
    return extract


def unit_text(cell: str) -> str:
    return case("cap_unit_p.spice").replace("cap_unit_p", cell)


def config(tmp_path: Path, cells: Sequence[str]) -> Path:
    path = tmp_path / "tiles.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'[library]\ncells = [{listed}, "not_built_yet"]\n')
    return path


def run_step(tmp_path: Path, writes: dict[str, str], cells: Sequence[str]) -> tuple[list[Path], list[str]]:
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    return characterise([config(tmp_path, cells)], tiles(), tmp_path / "tables", fake_extract(writes, extracted), extracted)


def test_step_missing_extraction(tmp_path: Path) -> None:
    writes = {cell: unit_text(cell) for cell in ("cap_unit_p",)}
    with pytest.raises(CharacterisationError, match="wrote no"):
        run_step(tmp_path, writes, ["cap_unit_p", "cap_unit_n"])
    assert not (tmp_path / "tables").exists()


def test_step_stale_extraction_removed(tmp_path: Path) -> None:
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "cap_unit_n.spice").write_text(unit_text("cap_unit_n"))
    with pytest.raises(CharacterisationError, match="wrote no"):
        run_step(tmp_path, {"cap_unit_p": unit_text("cap_unit_p")}, ["cap_unit_p", "cap_unit_n"])


def test_step_partial_read(tmp_path: Path) -> None:
    writes = {"cap_unit_p": unit_text("cap_unit_p"), "cap_unit_n": case("unknown_net.spice").replace("cap_unit_p", "cap_unit_n")}
    with pytest.raises(CharacterisationError, match="belongs to no net"):
        run_step(tmp_path, writes, ["cap_unit_p", "cap_unit_n"])
    assert not (tmp_path / "tables").exists()


def test_step_too_few_arrays(tmp_path: Path) -> None:
    writes = {"cap_unit_p": unit_text("cap_unit_p"), "cap_unit_n": unit_text("cap_unit_n")}
    with pytest.raises(CharacterisationError, match="can't fit"):
        run_step(tmp_path, writes, ["cap_unit_p", "cap_unit_n"])
    assert not (tmp_path / "tables").exists()


# committed tables

def test_committed_tables_read() -> None:
    makers = tiles()
    combs = {f"comb_{direction}_{sign}" for direction in ("in", "out") for sign in ("positive", "negative")}
    names = sorted(path.stem for path in COMMITTED.glob("*.toml") if path.stem not in {"cap_array", *combs})
    assert "cap_unit_p" in names and "cap_array_n126_w12" in names
    for name in names:
        assert name in makers, f"{name}.toml has no tile in the build"
        table = read_table(COMMITTED / f"{name}.toml", makers[name]().nets)
        assert (COMMITTED / f"{name}.toml").read_text().startswith("# Generated by `make characterise`")
        assert table.tile == name
    family = read_family(COMMITTED / "cap_array.toml")
    assert len(family.cells) >= len(ARRAY_TERMS) + 1
    for fit in family.fits.values():
        assert abs(fit.worst_residual) < 0.5, "the array model leaves more than 0.5 fF unexplained"


def test_step_writes_every_table(tmp_path: Path) -> None:
    writes = {}
    for cell, table in synthetic(KNOWN, CELLS, {}).items():
        writes[cell] = "\n".join([
            f".subckt {cell} P N",
            "X0 P N cap_cmim l=2.5u w=2.5u",
            f"Cw0 N P {table.between('P', 'N') * 1e-15:.6e}",
            f"Cw1 P untied_substrate {table.between('P', GROUND) * 1e-15:.6e}",
            f"Cw2 N untied_substrate {table.between('N', GROUND) * 1e-15:.6e}",
            f".ends {cell}",
            "",
        ])
    written, unbuilt = run_step(tmp_path, writes, CELLS)
    assert unbuilt == ["not_built_yet"]
    assert sorted(path.name for path in written) == sorted([f"{cell}.toml" for cell in CELLS] + ["cap_array.toml"])
    family = read_family(tmp_path / "tables" / "cap_array.toml")
    assert family.coefficient("P", "N", "per_site") == pytest.approx(KNOWN["per_site"], abs=1e-3)


def test_step_series_needs_rc(tmp_path: Path) -> None:
    writes = {"cap_unit_p": unit_text("cap_unit_p")}
    extracted = tmp_path / "extracted"
    extracted.mkdir()

    def series(cell: str, netlist: Path, ports: Sequence[str]) -> SeriesFigures:
        return SeriesFigures(cell, str(netlist), FREQUENCY, 8.7, 11e-15)

    with pytest.raises(CharacterisationError, match="needs an rc extraction"):
        characterise([config(tmp_path, ["cap_unit_p"])], tiles(), tmp_path / "tables",
                     fake_extract(writes, extracted), extracted, series=series)
