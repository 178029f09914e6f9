from __future__ import annotations

import math
from pathlib import Path

import pytest

from eritile.ota_study import TYPICAL
from eritile.tiles.ota import CHOSEN, ota
from eritile.vss_offset import (
    OFFSETS_MV, OTA_VSS, OffsetError, current_exponent, degeneration, fitted_slope, hand_slope, moved_vss,
    read_sweep, step_slope, sweep_deck,
)


def printed(offsets_mv: tuple[float, ...], gains: list[str]) -> str:
    """ngspice's print lines of a sweep, G given as text for each offset."""
    lines = ["strip_ohm = 1.620886e+04"]
    for index, (offset, gain) in enumerate(zip(offsets_mv, gains)):
        lines += [
            f"vss_{index} = {offset * 1e-3:e}",
            f"pair_gm_{index} = {5.5e-4 * (1 - 0.013 * offset):e}",
            f"pair_ids_{index} = {3.1e-5 * (1 - 0.018 * offset):e}",
            f"tail_gds_{index} = {2.0e-5 * (1 - 0.013 * offset):e}",
            "",
            f"g_{index} = {gain}",
        ]
    return "\n".join(lines) + "\n"


GOOD = ["1.008791e-04", "1.004803e-04", "1.000801e-04", "9.967860e-05", "9.927572e-05"]


# slopes

def test_known_slope_on_unequal_steps() -> None:
    offsets = [0.0, 0.5, 1.5, 4.0]
    gains = [100e-6 * (1 - 0.004 * offset) for offset in offsets]
    assert fitted_slope(offsets, gains) == pytest.approx(-0.4)
    assert step_slope(offsets, gains) == pytest.approx(-0.4)


def test_fit_against_first_step() -> None:
    # changes of 0, -0.5, -0.8, -1.2 and -1.6 % give a fit of -3.9/10 by hand
    changes = [0.0, -0.5, -0.8, -1.2, -1.6]
    gains = [90e-6 * (1 + change / 100) for change in changes]
    assert fitted_slope(OFFSETS_MV, gains) == pytest.approx(-0.39)
    assert step_slope(OFFSETS_MV, gains) == pytest.approx(-0.5)


@pytest.mark.parametrize("offsets, gains", [
    ([0.0], [1e-4]),
    ([1.0, 1.0], [1e-4, 0.99e-4]),
    ([0.0, 1.0], [1e-4, -1e-4]),
    ([0.0, 1.0], [1e-4, math.nan]),
    ([0.0, 1.0, 2.0], [1e-4, 0.99e-4]),
], ids=["one value", "one offset", "negative", "nan", "uneven lengths"])
def test_slope_refused(offsets: list[float], gains: list[float]) -> None:
    with pytest.raises(OffsetError):
        fitted_slope(offsets, gains)


# reading a run

def test_sweep_read() -> None:
    sweep = read_sweep(printed(OFFSETS_MV, GOOD))
    assert sweep.gains == tuple(float(gain) for gain in GOOD)
    assert sweep.pair_ids[1] == pytest.approx(3.1e-5 * 0.982, rel=1e-6)


@pytest.mark.parametrize("gain", ["1.0048x3e-04", "nan", "inf", ""], ids=["garbled", "nan", "inf", "empty"])
def test_bad_value_of_g_fails(gain: str) -> None:
    gains = list(GOOD)
    gains[2] = gain
    with pytest.raises(OffsetError, match="g_2"):
        read_sweep(printed(OFFSETS_MV, gains))


def test_missing_value_of_g_fails() -> None:
    output = "\n".join(line for line in printed(OFFSETS_MV, GOOD).splitlines() if not line.startswith("g_3 "))
    with pytest.raises(OffsetError, match=r"offsets \[0, 1, 2, 4\]"):
        read_sweep(output)


def test_fewer_offsets_than_asked_fail() -> None:
    output = printed(OFFSETS_MV[:3], GOOD[:3])
    with pytest.raises(OffsetError, match="not for the 5 asked"):
        read_sweep(output, OFFSETS_MV)


def test_offset_not_applied_fails() -> None:
    output = printed(OFFSETS_MV, GOOD).replace("vss_1 = 1.000000e-03", "vss_1 = 0.000000e+00")
    with pytest.raises(OffsetError, match="offset 1 sits at 0 mV"):
        read_sweep(output)


# hand figure

def test_hand_figure() -> None:
    # gm 500, gmb 60 and gds 40 uS against 2/R = 100 uS and 20 uS of tails
    x = degeneration(500e-6, 60e-6, 40e-6, 20e3, 20e-6)
    assert x == pytest.approx(5.0)

    # -0.1 * 20 * 0.7 / 6, and with the tails -0.1 * 20 * (0.7 + 5 * 0.1 * 0.8) / 6
    assert hand_slope(0.7, 20.0, x) == pytest.approx(-0.233333, rel=1e-5)
    assert hand_slope(0.7, 20.0, x, 0.1, 0.8) == pytest.approx(-0.366667, rel=1e-5)


def test_current_exponent() -> None:
    assert current_exponent([1.0, 0.98], [10.0, 9.8]) == pytest.approx(1.0)
    assert current_exponent([1.0, math.sqrt(0.98)], [10.0, 9.8]) == pytest.approx(0.5)
    with pytest.raises(OffsetError):
        current_exponent([1.0, 0.98], [10.0, 10.0])


# deck

def test_only_the_ota_vss_moves(tmp_path: Path) -> None:
    tile = ota(CHOSEN)
    deck = sweep_deck(TYPICAL, [tmp_path / "ota.spice", tmp_path / "cgm_bias.spice"], tile)
    lines = deck.splitlines()
    assert "Xdut in_p in_n out_p out_n vss_ota vdd vbn vcm ota" in lines
    assert "Ecm cm_in 0 vcm 0 1" in lines
    assert "Xbias 0 vbn vcm_cell bias_vdd cgm_bias" in lines
    assert f"Vss_offset {OTA_VSS} 0 dc 0" in lines
    assert [line for line in lines if line.startswith("alter vss_offset")] == [
        f"alter vss_offset dc = {offset * 1e-3:.6g}" for offset in OFFSETS_MV
    ]


def test_ota_off_ground_is_refused() -> None:
    with pytest.raises(OffsetError, match="VSS on node 0"):
        moved_vss("* title\nXdut in_p in_n out_p out_n vss vdd vbn vcm ota\n", ota(CHOSEN))
    with pytest.raises(OffsetError, match="2 times"):
        moved_vss("* title\nXdut a b c d 0 e f g ota\nXdut a b c d 0 e f g ota\n", ota(CHOSEN))
