import math
from pathlib import Path

import numpy as np
import pytest

from eritile.bench_post import Array, PostError
from eritile.ladder_kick import DATA_FILE, FLOOR, KICK_START, kick_figures, main, post

STEP = 0.5e-9
END = 2.2e-6
REST = 0.6
RING = 13e6


def waveform(time: Array, growth: float, ring: float = 1e-3, kick: float = 0.03, decay: float = 2e7) -> Array:
    """A rest level, the kick's own excursion decaying at decay per second, and a ring of growth a microsecond."""
    after = np.clip(time - KICK_START, 0, None)
    started = time >= KICK_START
    direct = kick * np.exp(-decay * after) * started
    mode = ring * growth ** (after * 1e6) * np.sin(2 * math.pi * RING * after) * started
    result: Array = REST + direct + mode
    return result


def rows(*nodes: Array, time: Array | None = None) -> Array:
    time = np.arange(0, END + STEP / 2, STEP) if time is None else time
    columns: list[Array] = []
    for node in nodes:
        columns += [time, node]
    return np.column_stack(columns)


def time_axis() -> Array:
    axis: Array = np.arange(0, END + STEP / 2, STEP)
    return axis


def figures_of(growths: tuple[float, float, float], ring: float = 1e-3) -> dict[str, float]:
    time = time_axis()
    return kick_figures(rows(*(waveform(time, growth, ring) for growth in growths))).values


# envelope growth

@pytest.mark.parametrize("growth", [0.3, 0.45, 0.55, 1.0, 1.02, 2.0, 7.7])
def test_growth_of_a_ringing_mode(growth: float) -> None:
    found = figures_of((growth, growth, growth))
    assert found["cm_growth_per_us"] == pytest.approx(growth, rel=0.03)


def test_envelope_just_past_decaying_is_not_under_the_row() -> None:
    assert figures_of((1.0, 1.0, 1.0))["cm_growth_per_us"] > 0.5


def test_quick_decay_gives_a_bound_with_a_note() -> None:
    time = time_axis()
    figures = kick_figures(rows(*(waveform(time, 0.01, ring=0.0) for _ in range(3))))
    assert figures.values["cm_growth_per_us"] < 1e-3
    assert any("bound that the fall from the kick sets" in note for note in figures.notes)


def test_mode_rising_out_of_the_floor_counts_as_growth() -> None:
    time = time_axis()
    node = waveform(time, 1.0, ring=0.0)
    late = time > 1.96e-6
    node[late] += 4 * FLOOR * np.sin(2 * math.pi * RING * time[late])
    figures = kick_figures(rows(node, node, node))
    assert figures.values["cm_growth_per_us"] > 1
    assert any("bound from below" in note for note in figures.notes)


@pytest.mark.parametrize("growths, worst", [((0.3, 0.6, 0.4), "l"), ((0.6, 0.3, 0.4), "1"),
                                             ((0.4, 0.3, 0.6), "3"), ((0.4, 0.6, 0.3), "l")])
def test_greatest_node_is_taken_in_any_order(growths: tuple[float, float, float], worst: str) -> None:
    time = time_axis()
    figures = kick_figures(rows(*(waveform(time, growth) for growth in growths)))
    assert figures.values["cm_growth_per_us"] == pytest.approx(0.6, rel=0.03)
    assert figures.values[f"cm_growth_{worst}_per_us"] == figures.values["cm_growth_per_us"]
    assert f"the greatest growth is node {worst}'s" in figures.notes


def test_least_kick_is_printed() -> None:
    time = time_axis()
    found = kick_figures(rows(waveform(time, 0.3, kick=0.03), waveform(time, 0.3, kick=0.02),
                              waveform(time, 0.3, kick=0.04))).values
    assert found["kick_mv"] == pytest.approx(20, rel=0.01)


# refused runs

def test_kick_that_did_not_land() -> None:
    time = time_axis()
    with pytest.raises(PostError, match="the kick moves the common mode"):
        kick_figures(rows(*(waveform(time, 0.3, ring=0.0, kick=1e-4) for _ in range(3))))


def test_nodes_not_at_rest_before_the_kick() -> None:
    time = time_axis()
    node = waveform(time, 0.3) + 2e-3 * np.sin(2 * math.pi * RING * time)
    with pytest.raises(PostError, match="before the kick"):
        kick_figures(rows(node, node, node))


def test_short_run() -> None:
    time = np.arange(0, 2.0e-6, STEP)
    with pytest.raises(PostError, match="short of"):
        kick_figures(rows(*(waveform(time, 0.3) for _ in range(3)), time=time))


def test_late_start() -> None:
    time = np.arange(150e-9, END + STEP / 2, STEP)
    with pytest.raises(PostError, match="after the quiet window opens"):
        kick_figures(rows(*(waveform(time, 0.3) for _ in range(3)), time=time))


def test_time_columns_that_disagree() -> None:
    time = time_axis()
    table = rows(*(waveform(time, 0.3) for _ in range(3)))
    table[5, 2] += STEP / 10
    with pytest.raises(PostError, match="time columns disagree"):
        kick_figures(table)


def test_time_that_does_not_rise() -> None:
    time = time_axis()
    table = rows(*(waveform(time, 0.3) for _ in range(3)))
    table[10, 0::2] = table[9, 0]
    with pytest.raises(PostError, match="does not rise"):
        kick_figures(table)


def test_two_nodes_only() -> None:
    time = time_axis()
    with pytest.raises(PostError, match="6 columns"):
        kick_figures(rows(waveform(time, 0.3), waveform(time, 0.3)))


# run folder

def write_folder(folder: Path, table: Array) -> Path:
    np.savetxt(folder / DATA_FILE, table, fmt="%.9e")
    return folder


def test_post_reads_the_folder(tmp_path: Path) -> None:
    time = time_axis()
    found = post(write_folder(tmp_path, rows(*(waveform(time, 2.0) for _ in range(3))))).values
    assert found["cm_growth_per_us"] == pytest.approx(2.0, rel=0.03)


def test_missing_file(tmp_path: Path) -> None:
    with pytest.raises(PostError, match="missing"):
        post(tmp_path)


def test_garbled_value(tmp_path: Path) -> None:
    time = time_axis()
    write_folder(tmp_path, rows(*(waveform(time, 0.3) for _ in range(3))))
    lines = (tmp_path / DATA_FILE).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / DATA_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="not a finite number"):
        post(tmp_path)


def test_command_without_folder(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_on_a_broken_folder(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                    capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    output = capsys.readouterr()
    assert "missing" in output.err
    assert output.out == ""


def test_command_prints_figures(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                capsys: pytest.CaptureFixture[str]) -> None:
    time = time_axis()
    write_folder(tmp_path, rows(*(waveform(time, 0.3) for _ in range(3))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "cm_growth_per_us = " in capsys.readouterr().out


def test_command_takes_no_arguments() -> None:
    assert main(["extra"]) == 2
