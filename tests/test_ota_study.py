from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from eritile import ota_study
from eritile.ota_study import StudyError, least_margin, operating_values, stacks, study_deck
from eritile.tiles.ota import CHOSEN, PLAIN, ota


def probe(name: str, model: str, quantity: str) -> str:
    return f"@n.xdut.x{name.lower()}.n{model}[{quantity}]"


def operating_point(margins: dict[str, float], saturation: float = 0.1) -> dict[str, float]:
    """Every MOS device of the chosen OTA 300 mV above VDS,sat, except those given."""
    values = {}
    for device in ota(CHOSEN).all_devices():
        if device.model.startswith("sg13_lv"):
            values[probe(device.name, device.model, "vds")] = saturation + margins.get(device.name, 0.3)
            values[probe(device.name, device.model, "vdss")] = saturation
    return values


def test_cancelling_tail_is_one_chain() -> None:
    chains = stacks(ota(CHOSEN))
    assert [f"MXT{index}" for index in range(6)] in chains
    assert all(len(chain) == 1 for chain in chains if not chain[0].startswith("MXT"))
    assert all(len(chain) == 1 for chain in stacks(ota(PLAIN)))


@pytest.mark.parametrize("first, second", [("MA", "MCB"), ("MCB", "MA")])
def test_least_margin_in_both_orders(first: str, second: str) -> None:
    for low, high, expected in ((first, second, first), (second, first, second)):
        margin = least_margin(operating_point({low: 0.041, high: 0.052}), ota(CHOSEN))
        assert margin.device == expected
        assert margin.value == pytest.approx(0.041)


def test_chain_is_judged_on_its_whole_drop() -> None:
    values = operating_point({})
    for index in range(6):
        values[probe(f"MXT{index}", "sg13_lv_nmos", "vds")] = 0.01
    values[probe("MXT0", "sg13_lv_nmos", "vdss")] = 0.1
    margin = least_margin(values, ota(CHOSEN))
    assert margin.device == " + ".join(f"MXT{index}" for index in range(6))
    assert margin.value == pytest.approx(-0.04)


def test_diode_connected_devices_are_left_out() -> None:
    values = operating_point({"MDC": -0.2, "MCD": -0.2})
    assert least_margin(values, ota(CHOSEN)).value == pytest.approx(0.3)


def test_missing_probe_fails() -> None:
    values = operating_point({})
    del values[probe("MA", "sg13_lv_nmos", "vds")]
    with pytest.raises(StudyError, match="no @n.xdut.xma"):
        least_margin(values, ota(CHOSEN))


def test_garbled_operating_point_fails() -> None:
    assert operating_values("@n.xdut.xma.nsg13_lv_nmos[vds] = 2.5e-01\n") == {"@n.xdut.xma.nsg13_lv_nmos[vds]": 0.25}
    with pytest.raises(StudyError, match="not a number"):
        operating_values("@n.xdut.xma.nsg13_lv_nmos[vds] = 2.5e-0x1\n")


def test_deck_carries_the_point(tmp_path: Path) -> None:
    point = ota_study.Point("ff", "bcs", 125.0, 1.08)
    deck = study_deck("ota_ac.sp", point, [tmp_path / "ota.spice", tmp_path / "cgm_bias.spice"], {"bias_ratio": 0.29})
    lines = deck.splitlines()
    assert lines[0].startswith("* OTA small-signal bench")
    assert any(line.endswith("cornerMOSlv.lib mos_ff") for line in lines)
    assert any(line.endswith("cornerRES.lib res_bcs") for line in lines)
    assert ".temp 125" in lines and ".param vdd=1.08" in lines
    assert "$ROOT" not in deck
    assert lines[-2:] == [".param bias_ratio=0.29", ".end"]


def test_deck_without_end_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    (tmp_path / "cut.sp").write_text("* a cut deck\nV1 a 0 1\n")
    monkeypatch.setattr(ota_study, "BENCHES", tmp_path)
    with pytest.raises(StudyError, match="does not end with .end"):
        study_deck("cut.sp", ota_study.TYPICAL, [tmp_path / "ota.spice"])


def test_grid_holds_every_crossing() -> None:
    points = {(point.process, point.passive, point.temperature, point.supply) for point in ota_study.POINTS}
    assert len(points) == 21
    for wanted in [("ss", "wcs", 125, 1.08), ("ff", "bcs", -40, 1.32), ("ff", "bcs", 125, 1.08),
                   ("ff", "bcs", 125, 1.32), ("ss", "wcs", -40, 1.08), ("ff", "wcs", 125, 1.08),
                   ("ss", "bcs", -40, 1.32)]:
        assert wanted in points
    assert dataclasses.astuple(ota_study.POINTS[0]) == ("tt", "typ", 27, 1.2)
