from __future__ import annotations

import dataclasses
import datetime
import re
from pathlib import Path

import pytest

from eritile import devices, spice
from eritile.devices import (
    CROSS_CHECK_TOLERANCE,
    DEVICES,
    HEADER,
    INPUT_PAIR,
    LOAD,
    POINTS,
    TAIL,
    Device,
    DeviceError,
    Headroom,
    Operating,
    Provenance,
    Result,
    ac_capacitance,
    characterise,
    check_bias,
    crossing,
    document,
    largest_deviation,
    least_margin,
    load_headroom,
    operating_deck,
    read_operating,
    read_sweep,
    single_version,
    spread,
    sweep_deck,
    tail_headroom,
)
from eritile.pdk import kit_root
from eritile.spice import SpiceError
from eritile.units import Ampere, Farad, Siemens, Volt, um

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
TYPICAL = POINTS[0]
SLOW_HOT = POINTS[1]


def case(name: str) -> str:
    return (CASES / name).read_text()


def microamps(value: float) -> Ampere:
    return Ampere(value / 1e6)


BASE = {"current": 34e-6, "gate": 0.4, "drain": 0.6, "gm": 500e-6, "gds": 20e-6, "saturation": 0.15,
        "capacitance": 40e-15}


def operating(**values: float) -> Operating:
    merged = {**BASE, **values}
    return Operating(
        Ampere(merged["current"]), Volt(merged["gate"]), Volt(merged["drain"]), Siemens(merged["gm"]),
        Siemens(merged["gds"]), Volt(merged["saturation"]), Farad(merged["capacitance"] * 0.75),
        Farad(merged["capacitance"] * 0.25), "ngspice-45",
    )


def result(
    device: Device = INPUT_PAIR,
    point: devices.Point = TYPICAL,
    gate: float = 0.4,
    slope: float = 500e-6,
    version: str = "ngspice-45",
    **values: float,
) -> Result:
    found = dataclasses.replace(operating(current=device.current, gate=gate, **values), version=version)
    return Result(device, point, Volt(gate), Siemens(slope), found)


# sizes and decks

def test_finger_widths() -> None:
    widths = {device.label: float(device.finger_width) for device in DEVICES}
    assert widths["NMOS 15/0.5"] == pytest.approx(2.5)
    assert widths["PMOS 1.31/2"] == pytest.approx(1.31)
    assert all(1.0 <= width <= 2.5 for width in widths.values())


def test_finger_off_grid() -> None:
    with pytest.raises(DeviceError, match="10 nm grid"):
        Device("nmos", um(32), um(2), 13, microamps(34))


def test_finger_too_narrow() -> None:
    with pytest.raises(DeviceError, match="below 0.3 um"):
        Device("nmos", um(1.2), um(2), 5, microamps(2))


def test_finger_at_minimum() -> None:
    assert float(Device("nmos", um(1.2), um(2), 4, microamps(2)).finger_width) == pytest.approx(0.3)


def test_unknown_kind() -> None:
    with pytest.raises(DeviceError, match="unknown kind"):
        Device("npn", um(1), um(1), 1, microamps(1))


def test_nmos_sweep_deck() -> None:
    lines = sweep_deck(INPUT_PAIR, TYPICAL).splitlines()
    assert lines[0] == "NMOS 15/0.5 gate sweep at typical"
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert ".temp 27" in lines
    assert "Vs s 0 DC 0" in lines
    assert "Vd d s DC 0.600000" in lines
    assert "Xm d g s s sg13_lv_nmos w=15u l=0.5u ng=6" in lines
    assert "dc vg 0 1.200000 0.001" in lines
    assert "let id = @n.xm.nsg13_lv_nmos[ids]" in lines


def test_pmos_operating_deck() -> None:
    lines = operating_deck(LOAD, SLOW_HOT, Volt(0.5)).splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert "Vs s 0 DC 1.080000" in lines
    assert "Vg s g DC 0.500000" in lines
    assert "Vd s d DC 0.540000" in lines
    assert "let gm = @n.xm.nsg13_lv_pmos[gm]" in lines


def test_no_multiplier() -> None:
    for device in DEVICES:
        instance = [line for line in sweep_deck(device, TYPICAL).splitlines() if line.startswith("Xm")]
        assert len(instance) == 1
        assert not re.search(r"\bm=", instance[0])


# sweeps and the crossing

def test_sweep() -> None:
    sweep = read_sweep(case("sweep_good.txt"))
    assert len(sweep.gate) == 6
    assert sweep.current[-1] == 60e-6


def test_crossing_between_samples() -> None:
    found = crossing(read_sweep(case("sweep_good.txt")), microamps(25))
    assert found.gate == pytest.approx(0.3315, abs=1e-9)
    assert found.slope == pytest.approx(10e-3, rel=1e-6)


def test_crossing_at_top() -> None:
    found = crossing(read_sweep(case("sweep_good.txt")), microamps(60))
    assert found.gate == pytest.approx(0.335, abs=1e-9)


def test_crossing_just_inside_top() -> None:
    found = crossing(read_sweep(case("sweep_good.txt")), Ampere(60e-6 * (1 - 1e-9)))
    assert found.gate == pytest.approx(0.335, abs=1e-9)


def test_crossing_just_above_top() -> None:
    with pytest.raises(DeviceError, match="outside the swept currents"):
        crossing(read_sweep(case("sweep_good.txt")), Ampere(60e-6 * (1 + 1e-9)))


def test_crossing_at_bottom() -> None:
    found = crossing(read_sweep(case("sweep_good.txt")), microamps(10))
    assert found.gate == pytest.approx(0.330, abs=1e-9)


def test_crossing_just_below_bottom() -> None:
    with pytest.raises(DeviceError, match="outside the swept currents"):
        crossing(read_sweep(case("sweep_good.txt")), Ampere(10e-6 * (1 - 1e-9)))


@pytest.mark.parametrize(
    "name, says",
    [
        ("sweep_empty.txt", "empty"),
        ("sweep_missing.txt", "1 values in a row of 2"),
        ("sweep_garbled.txt", "'4.0000x000e-05' is not a number"),
        ("sweep_nan.txt", "not finite"),
        ("sweep_falling.txt", "doesn't rise"),
        ("sweep_step.txt", "not by 0.001 V"),
        ("sweep_header.txt", "expected the columns v-sweep id"),
    ],
)
def test_sweep_refused(name: str, says: str) -> None:
    with pytest.raises(DeviceError, match=says):
        read_sweep(case(name), name)


def test_sweep_of_one_row() -> None:
    with pytest.raises(DeviceError, match="no sweep"):
        read_sweep("\n".join(case("sweep_good.txt").splitlines()[:2]))


# operating points

def test_operating() -> None:
    found = read_operating(case("operating_good.txt"))
    assert found.gm == pytest.approx(5.688077e-4)
    assert found.gds == pytest.approx(2.158007e-5)
    assert found.saturation == pytest.approx(0.1305916)
    assert found.capacitance == pytest.approx(3.214461e-14 + 6.844325e-15 + 6.336018e-15)
    assert found.version == "ngspice-45"


@pytest.mark.parametrize(
    "name, says",
    [
        ("operating_missing.txt", "no printed value of gm"),
        ("operating_garbled.txt", "gds = '2.15x007e-05' is not a number"),
        ("operating_empty.txt", "no printed value of ids"),
        ("operating_no_version.txt", "found 0"),
    ],
)
def test_operating_refused(name: str, says: str) -> None:
    with pytest.raises(DeviceError, match=says):
        read_operating(case(name), name)


def test_two_versions_in_one_output() -> None:
    with pytest.raises(DeviceError, match="found 2"):
        read_operating(case("operating_good.txt") + "** ngspice-44\n")


def test_bias_accepted() -> None:
    check_bias(INPUT_PAIR, TYPICAL, Volt(0.331227), read_operating(case("operating_good.txt")))


@pytest.mark.parametrize(
    "change, says",
    [
        ({"current": 34e-6 * 1.01}, "carries"),
        ({"current": 34e-6 * 0.99}, "carries"),
        ({"current": -34e-6}, "carries"),
        ({"gate": 0.4006}, "VGS"),
        ({"drain": 0.5994}, "VDS"),
        ({"gm": -500e-6}, "gm = "),
        ({"gds": 0.0}, "gds = "),
    ],
)
def test_bias_refused(change: dict[str, float], says: str) -> None:
    with pytest.raises(DeviceError, match=says):
        check_bias(INPUT_PAIR, TYPICAL, Volt(0.4), operating(**change))


# picks for the text

def test_spread_either_order() -> None:
    low, high = result(gm=400e-6), result(gm=600e-6)
    for order in ([low, high], [high, low]):
        least, greatest = spread(order, lambda item: item.efficiency)
        assert least is low and greatest is high


def test_largest_deviation_either_order() -> None:
    small, large = result(slope=505e-6), result(slope=480e-6)
    assert largest_deviation([small, large]) is large
    assert largest_deviation([large, small]) is large


def test_least_margin_either_order() -> None:
    wide = Headroom(SLOW_HOT, Volt(0.3), Volt(0.2))
    tight = Headroom(POINTS[2], Volt(0.2), Volt(0.19))
    assert least_margin([wide, tight]) is tight
    assert least_margin([tight, wide]) is tight


def test_nothing_to_pick() -> None:
    with pytest.raises(DeviceError):
        spread([], lambda item: item.gain)
    with pytest.raises(DeviceError):
        largest_deviation([])
    with pytest.raises(DeviceError):
        least_margin([])


def test_versions_must_agree() -> None:
    assert single_version([result(), result()]) == "ngspice-45"
    with pytest.raises(DeviceError, match="2 ngspice versions"):
        single_version([result(), result(version="ngspice-44")])


def every_result(saturation: float = 0.15) -> list[Result]:
    return [result(device, point, saturation=saturation) for point in POINTS for device in DEVICES]


def test_headroom() -> None:
    results = every_result(saturation=0.2)
    tail = tail_headroom(results)
    assert [headroom.point.name for headroom in tail] == ["slow hot", "slow cold", "fast hot"]
    assert tail[0].room == pytest.approx(0.2)
    assert tail[0].need == pytest.approx(0.25)
    assert load_headroom(results)[0].room == pytest.approx(0.48)


def test_headroom_missing_result() -> None:
    results = [item for item in every_result() if not (item.device == TAIL and item.point == SLOW_HOT)]
    with pytest.raises(DeviceError, match="no result for NMOS 32/2 at slow hot"):
        tail_headroom(results)


# the document

def test_document() -> None:
    provenance = Provenance("ngspice-45", Path("/kit/models"), datetime.date(2000, 1, 1))
    text = document(every_result(), provenance, result(), Farad(40e-15))
    lines = text.splitlines()
    assert lines[0] == HEADER
    assert "do not edit" in lines[0] and "make devices" in lines[0] and "eritile.devices" in lines[0]
    results = text[text.index("\nResults\n"):text.index("\nUse in the OTA study\n")]
    tables = results.split(".. list-table::")[:-1]
    assert len(tables) == len(POINTS)
    for before in tables:
        run = " ".join(before.strip().split("\n\n")[-1].split())
        assert "``make devices``" in run and "ngspice-45" in run and "/kit/models" in run


def test_committed_document() -> None:
    text = (ROOT / "doc" / "devices.rst").read_text()
    assert text.splitlines()[0] == HEADER
    assert " ".join(text.split()).count("Run: ``make devices`` (python -m eritile.devices) with ngspice-") == len(POINTS)


# ngspice runs

def test_gm_against_sweep(tmp_path: Path) -> None:
    found = characterise(INPUT_PAIR, TYPICAL, tmp_path, kit_root())
    assert 0.2 < found.gate < 0.6
    assert found.operating.gm > 0
    assert found.slope == pytest.approx(found.operating.gm, rel=CROSS_CHECK_TOLERANCE)
    capacitance = ac_capacitance(found, tmp_path / "ac", kit_root())
    assert capacitance == pytest.approx(found.operating.capacitance, rel=CROSS_CHECK_TOLERANCE)


def test_pmos_run(tmp_path: Path) -> None:
    found = characterise(LOAD, TYPICAL, tmp_path, kit_root())
    assert found.operating.current == pytest.approx(LOAD.current, rel=0.005)
    assert found.slope == pytest.approx(found.operating.gm, rel=CROSS_CHECK_TOLERANCE)


def test_current_out_of_reach(tmp_path: Path) -> None:
    device = dataclasses.replace(DEVICES[9], current=microamps(2000))
    with pytest.raises(DeviceError, match="outside the swept currents"):
        characterise(device, TYPICAL, tmp_path, kit_root())


def test_no_sweep_written(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    (tmp_path / "sweep.txt").write_text(case("sweep_good.txt"))
    deck = sweep_deck(INPUT_PAIR, TYPICAL).replace("wrdata sweep.txt id", "print id[0]")
    monkeypatch.setattr(devices, "sweep_deck", lambda device, point: deck)
    with pytest.raises(DeviceError, match="wrote no"):
        characterise(INPUT_PAIR, TYPICAL, tmp_path, kit_root())


def test_no_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(SpiceError, match="not on PATH"):
        characterise(INPUT_PAIR, TYPICAL, tmp_path, kit_root())


def test_main_fails_without_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-not-installed")
    out = tmp_path / "devices.rst"
    assert devices.main(["--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert not out.exists()


def test_list_table_with_widths_and_title() -> None:
    lines = devices.list_table([["a", "b"], ["1", "2"]], [30, 70], title="Two columns")
    assert lines == [".. list-table:: Two columns", "   :header-rows: 1", "   :widths: 30 70", "",
                     "   * - a", "     - b", "   * - 1", "     - 2", ""]


def test_list_table_without_title() -> None:
    assert devices.list_table([["a"]])[:3] == [".. list-table::", "   :header-rows: 1", ""]
