from __future__ import annotations

from pathlib import Path
from typing import Mapping, Sequence

import pytest

from eritile.build import build
from eritile.catalogue import DIFFPAIR_CASES
from eritile.characterise import read_pair_point, read_table
from eritile.extraction import CharacterisationError
from eritile.small_signal import PairFigures, Point, SmallSignalError, ac_deck, bias_deck, measure_pair, source_nets
from eritile.spice import SpiceError
from eritile.tiles.active import diffpair_name

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "characterisation"
JOINED = ("DP", "GP", "S", "GN", "DN", "VSS")
SPLIT = ("DP", "GP", "SP", "SN", "GN", "DN", "VSS")


class Fake:
    """Answers the two ngspice runs with set values."""

    def __init__(self, **changes: float) -> None:
        self.values = {
            "source_s": 0.23,
            "current_dp": 34e-6,
            "current_dn": 34e-6,
            "gm": 570e-6,
            "capacitance_gp": 69e-15,
            "capacitance_gn": 69e-15,
            "capacitance_dp": 28e-15,
            "capacitance_dn": 28e-15,
            "capacitance_s": 88e-15,
        }
        self.values.update(changes)
        self.decks: list[str] = []

    def __call__(self, deck: str, folder: Path, kit: Path, names: Sequence[str], name: str) -> Mapping[str, float]:
        self.decks.append(deck)
        missing = [value for value in names if value not in self.values]
        if missing:
            raise SpiceError(f"the output has no printed value of {missing[0]}")
        return {value: self.values[value] for value in names}


def measure(fake: Fake) -> PairFigures:
    return measure_pair("pair", Path("pair.spice"), JOINED, Path("unused"), Point(), fake)


# ports

def test_source_forms() -> None:
    assert source_nets(JOINED) == ("S",)
    assert source_nets(SPLIT) == ("SP", "SN")
    assert source_nets(("P", "N")) is None
    assert source_nets(("DP", "GP", "S", "SP", "GN", "DN", "VSS")) is None


def test_decks() -> None:
    bias = bias_deck("pair", Path("pair.spice"), SPLIT, ("SP", "SN"), Point())
    assert "Isp SP 0 dc 3.4e-05" in bias and "Isn SN 0 dc 3.4e-05" in bias
    joined = bias_deck("pair", Path("pair.spice"), JOINED, ("S",), Point())
    assert "Is S 0 dc 6.8e-05" in joined
    ac = ac_deck("pair", Path("pair.spice"), JOINED, {"S": 0.2257}, Point())
    assert "Xdut DP GP S GN DN VSS pair" in ac
    assert "Vs S 0 dc 0.2257 ac 0" in ac
    assert "let gm = real(i(Vdn) - i(Vdp))" in ac


# measurement

def test_figures() -> None:
    figures = measure(Fake())
    assert figures.gm == pytest.approx(570e-6)
    assert figures.capacitance["S"] == pytest.approx(88e-15)


@pytest.mark.parametrize("drain", ["dp", "dn"])
@pytest.mark.parametrize("current, passes", [(34.33e-6, True), (33.67e-6, True), (34.35e-6, False), (33.65e-6, False)])
def test_current_tolerance(drain: str, current: float, passes: bool) -> None:
    if passes:
        measure(Fake(**{f"current_{drain}": current}))
    else:
        with pytest.raises(SmallSignalError, match=f"current into {drain.upper()}"):
            measure(Fake(**{f"current_{drain}": current}))


@pytest.mark.parametrize("gm", [-570e-6, 0.0])
def test_swapped_sense(gm: float) -> None:
    with pytest.raises(SmallSignalError, match="swapped"):
        measure(Fake(gm=gm))


@pytest.mark.parametrize("net", ["gp", "dn", "s"])
def test_negative_capacitance(net: str) -> None:
    with pytest.raises(SmallSignalError, match=net.upper()):
        measure(Fake(**{f"capacitance_{net}": -1e-15}))


def test_missing_value() -> None:
    fake = Fake()
    del fake.values["capacitance_dn"]
    with pytest.raises(SmallSignalError, match="capacitance_dn"):
        measure(fake)


def test_not_a_pair() -> None:
    with pytest.raises(SmallSignalError, match="not a pair"):
        measure_pair("cap", Path("cap.spice"), ("P", "N"), Path("unused"), Point(), Fake())


# committed point

def write_point(path: Path, body: str) -> Path:
    path.write_text('tile = "pair"\n' + body)
    return path


GOOD_POINT = """
[small_signal]
gm = 573.0
gm_unit = "uS"

[[port_capacitance]]
net = "GP"
value = 69.0
unit = "fF"

[[port_capacitance]]
net = "GN"
value = 69.0
unit = "fF"

[[port_capacitance]]
net = "DP"
value = 28.0
unit = "fF"

[[port_capacitance]]
net = "DN"
value = 28.0
unit = "fF"

[[port_capacitance]]
net = "S"
value = 88.0
unit = "fF"
"""


def test_point_read(tmp_path: Path) -> None:
    point = read_pair_point(write_point(tmp_path / "pair.toml", GOOD_POINT), JOINED)
    assert point.gm == 573.0 and point.capacitance["S"] == 88.0


@pytest.mark.parametrize(
    "change, says",
    [
        (('gm_unit = "uS"', 'gm_unit = "mS"'), "gm must be in"),
        (("gm = 573.0", 'gm = "573"'), "gm"),
        (('net = "S"', 'net = "SP"'), "no port"),
        (('net = "S"\nvalue = 88.0\nunit = "fF"', 'net = "S"\nvalue = 88.0\nunit = "pF"'), "is in pF"),
        (("[small_signal]", "[large_signal]"), "small_signal"),
    ],
)
def test_point_refused(tmp_path: Path, change: tuple[str, str], says: str) -> None:
    path = write_point(tmp_path / "pair.toml", GOOD_POINT.replace(*change))
    with pytest.raises(CharacterisationError, match=says):
        read_pair_point(path, JOINED)


def test_point_missing_port(tmp_path: Path) -> None:
    body = GOOD_POINT.split('[[port_capacitance]]\nnet = "S"')[0]
    with pytest.raises(CharacterisationError, match="no port capacitance for S"):
        read_pair_point(write_point(tmp_path / "pair.toml", body), JOINED)


# gm of the extraction against the schematic netlist

def test_gm_against_schematic(tmp_path: Path) -> None:
    cell = "diffpair_w16_l0p5_joined"
    build(tmp_path / "build", [cell])
    netlist = tmp_path / "build" / "netlist" / f"{cell}.spice"
    schematic = measure_pair(cell, netlist, JOINED, tmp_path / "run")
    extracted = read_pair_point(COMMITTED / f"{cell}.toml", JOINED)
    assert schematic.gm * 1e6 == pytest.approx(extracted.gm, rel=0.03)

    # each gate and drain port of the extraction is its devices plus the
    # table's wiring; the source's wire resistance in series with the devices'
    # conductance lowers what its admittance shows, so it is left out
    table = read_table(COMMITTED / f"{cell}.toml", JOINED)
    for net in ("GP", "GN", "DP", "DN"):
        wiring = sum(table.between(net, other) for other in JOINED if other != net)
        assert extracted.capacitance[net] == pytest.approx(schematic.capacitance[net] * 1e15 + wiring, rel=0.03)


# both sides of every committed pair alike

@pytest.mark.parametrize("cell", [diffpair_name(width, length, sources) for width, length, _, sources in DIFFPAIR_CASES])
def test_pair_tables_balanced(cell: str) -> None:
    ports = JOINED if cell.endswith("joined") else SPLIT
    point = read_pair_point(COMMITTED / f"{cell}.toml", ports)
    for first, second in (("GP", "GN"), ("DP", "DN")) + ((("SP", "SN"),) if ports == SPLIT else ()):
        assert point.capacitance[first] == pytest.approx(point.capacitance[second], rel=0.02)
