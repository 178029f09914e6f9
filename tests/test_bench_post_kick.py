from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eritile.bench_post import (
    KICK_FILE,
    KICK_TIME,
    Array,
    PostError,
    kick_figures,
    margin_of_damping,
    post_kick,
    turning_points,
)

ROOT = Path(__file__).resolve().parents[1]
TIME = np.round(np.arange(0, 2e-6 + 1e-13, 0.5e-9) * 1e12) / 1e12
LEVEL = 0.6
RING = 12.5e6


def second_order(damping: float, final: float = 250e-6, time: Array = TIME) -> Array:
    """VBP after a current step into a loop of two poles: a rise that rings about its final value."""
    after = np.clip(time - KICK_TIME, 0, None)
    natural = 2 * math.pi * RING
    if damping < 1:
        ringing = natural * math.sqrt(1 - damping**2)
        shape = 1 - np.exp(-damping * natural * after) * (
            np.cos(ringing * after) + damping * natural / ringing * np.sin(ringing * after))
    else:
        shape = 1 - np.exp(-natural * after) * (1 + natural * after)
    return LEVEL + final * shape


def test_margin_of_damping_closed_form() -> None:
    """The loop wn^2 / (s (s + 2 zeta wn)) crosses unity at wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)."""
    for damping in (0.1, 0.42, 0.7, 1.0):
        crossing = math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)
        phase = -90 - math.degrees(math.atan(crossing / (2 * damping)))
        assert margin_of_damping(damping) == pytest.approx(180 + phase, abs=1e-9)
    assert margin_of_damping(1.0) == pytest.approx(76.3454, abs=1e-4)
    assert margin_of_damping(-0.1) < 0


@pytest.mark.parametrize("damping", [0.05, 0.2, 0.4, 0.6])
def test_damping_from_the_ringing(damping: float) -> None:
    found = kick_figures(TIME, second_order(damping)).values
    assert found["damping"] == pytest.approx(damping, rel=0.02)
    assert found["implied_margin_deg"] == pytest.approx(margin_of_damping(damping), abs=0.5)
    assert found["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2)),
                                                   rel=0.02)


@pytest.mark.parametrize("margin, passes", [(44.5, False), (45.5, True)])
def test_implied_margin_near_45(margin: float, passes: bool) -> None:
    damping = next(value for value in np.arange(0.3, 0.6, 1e-4) if margin_of_damping(value) >= margin)
    found = kick_figures(TIME, second_order(float(damping))).values
    assert found["implied_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert (found["implied_margin_deg"] >= 45) == passes


def test_no_ringing() -> None:
    figures = kick_figures(TIME, second_order(1.0))
    assert figures.values["ring_decay"] == 0
    assert figures.values["damping"] == 1
    assert figures.values["implied_margin_deg"] == pytest.approx(76.345, abs=1e-3)
    assert "no ringing" in figures.notes[0]


def test_growing_ring_gives_a_negative_margin() -> None:
    after = np.clip(TIME - KICK_TIME, 0, None)
    value = LEVEL + 20e-6 * np.exp(after / 1e-6) * np.sin(2 * math.pi * RING * after)
    found = kick_figures(TIME, value).values
    assert found["ring_decay"] > 1
    assert found["implied_margin_deg"] < 0


def test_response_that_falls() -> None:
    """A kick of the other sign rings the same way."""
    rising = kick_figures(TIME, second_order(0.3)).values
    falling = kick_figures(TIME, 2 * LEVEL - second_order(0.3)).values
    assert falling["damping"] == pytest.approx(rising["damping"], rel=1e-9)
    assert falling["overshoot_pct"] == pytest.approx(rising["overshoot_pct"], rel=1e-9)


def test_turning_points() -> None:
    value = np.array([0, 1, 3, 2.95, 3.1, 1, -2, -1.99, 0.5, 0.4])
    assert turning_points(value, 0.1) == [4, 6, 8]
    assert turning_points(np.array([0.0, 1, 2, 3]), 0.1) == [3]
    assert turning_points(value, 10) == []


def test_flat_response_refused() -> None:
    with pytest.raises(PostError, match="less than"):
        kick_figures(TIME, np.full_like(TIME, LEVEL))


def test_return_to_start() -> None:
    """A ring that decays back to VBP's level before the kick still gives its damping.

    Its overshoot is taken over a step of almost nothing and comes out
    meaningless and huge, stated here: no row reads the overshoot, and a
    current step into the bias loop, whose gain at DC is finite, leaves VBP a
    little off its level.
    """
    after = np.clip(TIME - KICK_TIME, 0, None)
    value = LEVEL + 20e-6 * np.exp(-after / 100e-9) * np.sin(2 * math.pi * RING * after)
    found = kick_figures(TIME, value).values
    decrement = 1 / (2 * RING * 100e-9)
    assert found["ring_decay"] == pytest.approx(math.exp(-decrement), rel=0.01)
    assert found["damping"] == pytest.approx(decrement / math.sqrt(math.pi**2 + decrement**2), rel=0.02)
    assert abs(found["overshoot_pct"]) > 1e6


def test_short_run_refused() -> None:
    with pytest.raises(PostError, match="short of 2 us"):
        kick_figures(TIME[:3000], second_order(0.3)[:3000])


def test_late_start_refused() -> None:
    with pytest.raises(PostError, match="after the quiet window"):
        kick_figures(TIME[300:], second_order(0.3)[300:])


def test_time_not_rising_refused() -> None:
    time = TIME.copy()
    time[100] = time[99]
    with pytest.raises(PostError, match="does not rise"):
        kick_figures(time, second_order(0.3))


def write_kick(folder: Path, value: Array) -> None:
    np.savetxt(folder / KICK_FILE, np.column_stack([TIME, value]), fmt="%.12e")


def test_kick_folder(tmp_path: Path) -> None:
    write_kick(tmp_path, second_order(0.2))
    assert post_kick(tmp_path).values["damping"] == pytest.approx(0.2, rel=0.02)


def test_kick_file_missing(tmp_path: Path) -> None:
    with pytest.raises(PostError, match="missing"):
        post_kick(tmp_path)


def test_kick_file_garbled(tmp_path: Path) -> None:
    write_kick(tmp_path, second_order(0.2))
    lines = (tmp_path / KICK_FILE).read_text().splitlines()
    lines[50] = lines[50].split()[0]
    (tmp_path / KICK_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="expected 2 columns"):
        post_kick(tmp_path)


def test_kick_command_line(tmp_path: Path) -> None:
    write_kick(tmp_path, second_order(0.2))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="typical")
    result = subprocess.run([sys.executable, "-m", "eritile.bench_post", "bias_kick"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["kick_swing_uv", "overshoot_pct", "ring_decay", "damping", "implied_margin_deg"]
