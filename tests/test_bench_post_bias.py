from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path
from typing import Sequence

import numpy as np
import pytest

from eritile.bench_post import (
    RUN_LOG,
    START_DELAY,
    START_FILE,
    STARTUP_FILE,
    TRACK_FILE,
    Array,
    PostError,
    main,
    post_start,
    post_startup,
    post_track,
    startup_figures,
    track_figures,
    typical_value,
)

ROOT = Path(__file__).resolve().parents[1]


def write_rows(path: Path, rows: Array) -> None:
    np.savetxt(path, np.atleast_2d(rows), fmt="%.10e")


def run_post(folder: Path, *arguments: str) -> subprocess.CompletedProcess[str]:
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typical")
    return subprocess.run([sys.executable, "-m", "eritile.bench_post", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def printed(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# bias_track rows, in sweep order

DESIGN_G_R = 0.268

# temperature, supply, G, R, tail VDS, VDD - VBN, VCM
HEALTHY_TRACK = np.array([
    [-40, 1.08, 90e-6, 3000, 0.21, 0.40, 0.59],
    [-40, 1.20, 90e-6, 3010, 0.24, 0.46, 0.60],
    [-40, 1.32, 90e-6, 3020, 0.27, 0.52, 0.61],
    [27, 1.08, 100e-6, 2690, 0.20, 0.38, 0.58],
    [27, 1.20, 100e-6, 2700, 0.23, 0.44, 0.60],
    [27, 1.32, 100e-6, 2710, 0.26, 0.50, 0.62],
    [125, 1.08, 110e-6, 2400, 0.18, 0.35, 0.57],
    [125, 1.20, 110e-6, 2420, 0.21, 0.41, 0.60],
    [125, 1.32, 110e-6, 2440, 0.24, 0.47, 0.63],
])


def scaled_track(first: float = 1.0, last: float = 1.0, product: float = 0.27) -> Array:
    """G R equal to product at every point, times first at the first point and last at the last."""
    rows = HEALTHY_TRACK.copy()
    rows[:, 3] = product / rows[:, 2]
    rows[0, 3] *= first
    rows[-1, 3] *= last
    return rows


def track_folder(folder: Path, rows: Array = HEALTHY_TRACK, design: float = DESIGN_G_R) -> Path:
    write_rows(folder / TRACK_FILE, rows)
    typical = folder / "bias_typical.toml"
    typical.write_text(f"[track]\ng_r = {design}\n")
    return typical


# bias_track figures

def test_track_figures() -> None:
    found = track_figures(HEALTHY_TRACK, DESIGN_G_R).values
    assert list(found) == ["g_r_drift_pct", "gr_product", "g_us", "g_r", "tail_vds_min_v", "vbn_headroom_min_v",
                           "vcm_min_v", "vcm_max_v"]
    assert found["g_r_drift_pct"] == pytest.approx(100 * 0.006 / 0.27, rel=1e-9)
    assert found["gr_product"] == pytest.approx(0.264 / 0.268, rel=1e-9)
    assert found["g_us"] == pytest.approx(100, rel=1e-12)
    assert found["g_r"] == pytest.approx(0.27, rel=1e-12)
    assert found["tail_vds_min_v"] == 0.18
    assert found["vbn_headroom_min_v"] == 0.35
    assert found["vcm_min_v"] == 0.57
    assert found["vcm_max_v"] == 0.63


def test_track_order_of_lines() -> None:
    shuffled = HEALTHY_TRACK[[4, 8, 0, 3, 7, 1, 6, 2, 5]]
    assert track_figures(shuffled, DESIGN_G_R).values == track_figures(HEALTHY_TRACK, DESIGN_G_R).values


@pytest.mark.parametrize("scale, outside", [(1.0299, False), (1.0301, True), (0.9701, False), (0.9699, True)])
def test_drift_bound(scale: float, outside: bool) -> None:
    found = track_figures(scaled_track(last=scale), DESIGN_G_R).values["g_r_drift_pct"]
    assert found == pytest.approx(100 * abs(scale - 1), rel=1e-9)
    assert (found > 3) is outside


@pytest.mark.parametrize("first, last", [(1.025, 1.01), (1.01, 1.025), (0.975, 1.01), (1.01, 0.975)])
def test_largest_drift(first: float, last: float) -> None:
    found = track_figures(scaled_track(first, last), DESIGN_G_R).values
    assert found["g_r_drift_pct"] == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("ratio, outside", [(0.9801, False), (0.9799, True), (1.0199, False), (1.0201, True)])
def test_gr_product_bound(ratio: float, outside: bool) -> None:
    found = track_figures(scaled_track(last=ratio, product=0.27), 0.27).values["gr_product"]
    assert found == pytest.approx(ratio, rel=1e-12)
    assert (not 0.98 <= found <= 1.02) is outside


@pytest.mark.parametrize("first, last, worst", [
    (1.015, 0.99, 1.015),
    (0.99, 1.015, 1.015),
    (0.985, 1.01, 0.985),
    (1.01, 0.985, 0.985),
])
def test_worst_gr_product(first: float, last: float, worst: float) -> None:
    found = track_figures(scaled_track(first, last, product=0.27), 0.27).values["gr_product"]
    assert found == pytest.approx(worst, rel=1e-12)


@pytest.mark.parametrize("column, name, greatest", [
    (4, "tail_vds_min_v", False),
    (5, "vbn_headroom_min_v", False),
    (6, "vcm_min_v", False),
    (6, "vcm_max_v", True),
])
@pytest.mark.parametrize("first, last", [(0.61, 0.59), (0.59, 0.61)])
def test_track_extremes(column: int, name: str, greatest: bool, first: float, last: float) -> None:
    rows = HEALTHY_TRACK.copy()
    rows[:, column] = 0.60
    rows[0, column], rows[-1, column] = first, last
    assert track_figures(rows, DESIGN_G_R).values[name] == (max if greatest else min)(first, last)


# bias_track refusals

def test_point_missing() -> None:
    with pytest.raises(PostError, match="no line for 125 C, 1.32 V"):
        track_figures(HEALTHY_TRACK[:-1], DESIGN_G_R)


def test_point_twice() -> None:
    rows = np.vstack((HEALTHY_TRACK, HEALTHY_TRACK[4]))
    with pytest.raises(PostError, match="line 10 .* repeats line 5"):
        track_figures(rows, DESIGN_G_R)


@pytest.mark.parametrize("column, value", [(0, 85.0), (1, 1.25), (0, 0.0)])
def test_point_outside_sweep(column: int, value: float) -> None:
    rows = HEALTHY_TRACK.copy()
    rows[7, column] = value
    with pytest.raises(PostError, match="line 8 .* is not a point of the sweep"):
        track_figures(rows, DESIGN_G_R)


@pytest.mark.parametrize("error, passes", [(0.5e-6, True), (2e-6, False)])
@pytest.mark.parametrize("column", [0, 1])
def test_sweep_tolerance(column: int, error: float, passes: bool) -> None:
    rows = HEALTHY_TRACK.copy()
    rows[4, column] *= 1 + error
    if passes:
        track_figures(rows, DESIGN_G_R)
        return
    with pytest.raises(PostError, match="not a point of the sweep"):
        track_figures(rows, DESIGN_G_R)


@pytest.mark.parametrize("gain", [0.0, -100e-6])
def test_no_transconductance(gain: float) -> None:
    rows = HEALTHY_TRACK.copy()
    rows[2, 2] = gain
    with pytest.raises(PostError, match="line 3 .* no transconductance"):
        track_figures(rows, DESIGN_G_R)


@pytest.mark.parametrize("resistance", [0.0, -2700.0])
def test_no_resistance(resistance: float) -> None:
    rows = HEALTHY_TRACK.copy()
    rows[6, 3] = resistance
    with pytest.raises(PostError, match="line 7 .* not a resistance"):
        track_figures(rows, DESIGN_G_R)


@pytest.mark.parametrize("design", [0.0, -0.27])
def test_design_not_positive(design: float) -> None:
    with pytest.raises(PostError, match="not positive"):
        track_figures(HEALTHY_TRACK, design)


# bias_track run folder

def test_track_folder(tmp_path: Path) -> None:
    typical = track_folder(tmp_path)
    found = post_track(tmp_path, typical).values
    assert found["gr_product"] == pytest.approx(0.264 / 0.268, rel=1e-9)
    assert found["g_r_drift_pct"] == pytest.approx(100 * 0.006 / 0.27, rel=1e-9)


def test_track_echo_format(tmp_path: Path) -> None:
    """Numbers as ngspice's echo writes them, the lines out of sweep order."""
    typical = track_folder(tmp_path)
    lines = [" ".join(f"{value:g}" for value in row) for row in HEALTHY_TRACK[::-1]]
    (tmp_path / TRACK_FILE).write_text("\n".join(lines) + "\n")
    assert post_track(tmp_path, typical).values["g_r"] == pytest.approx(0.27, rel=1e-12)


@pytest.mark.parametrize("name", [TRACK_FILE, "bias_typical.toml"])
def test_track_file_missing(tmp_path: Path, name: str) -> None:
    typical = track_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PostError, match="is missing"):
        post_track(tmp_path, typical)


def test_track_empty_file(tmp_path: Path) -> None:
    typical = track_folder(tmp_path)
    (tmp_path / TRACK_FILE).write_text("")
    with pytest.raises(PostError, match="no rows"):
        post_track(tmp_path, typical)


@pytest.mark.parametrize("count", [6, 8])
def test_track_field_count(tmp_path: Path, count: int) -> None:
    typical = track_folder(tmp_path)
    lines = (tmp_path / TRACK_FILE).read_text().splitlines()
    lines[3] = " ".join((lines[3].split() + ["0.6"])[:count])
    (tmp_path / TRACK_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match=f"line 4: expected 7 columns, found {count}"):
        post_track(tmp_path, typical)


@pytest.mark.parametrize("entry", ["1.2V", "nan", "inf", "-"])
def test_track_number_garbled(tmp_path: Path, entry: str) -> None:
    typical = track_folder(tmp_path)
    lines = (tmp_path / TRACK_FILE).read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join(fields[:1] + [entry] + fields[2:])
    (tmp_path / TRACK_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="line 6: .* is not a finite number"):
        post_track(tmp_path, typical)


# typical figures

def test_typical_value(tmp_path: Path) -> None:
    path = tmp_path / "bias_typical.toml"
    path.write_text("[track]\ng_r = 0.268\n\n[startup]\ng_r = 0.5\n")
    assert typical_value(path, "track", "g_r") == 0.268


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[startup]\ng_r = 0.268\n", r"no table \[track\]"),
    ("[track]\ng_us = 100\n", r"\[track\] has no g_r"),
    ("[track]\ng_r = true\n", "not a finite number"),
    ("[track]\ng_r = inf\n", "not a finite number"),
    ("[track]\ng_r = 0.268 0.27\n", "can't be read"),
])
def test_typical_value_refused(tmp_path: Path, text: str | None, message: str) -> None:
    path = tmp_path / "bias_typical.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PostError, match=message):
        typical_value(path, "track", "g_r")


# bias_startup waveforms

RAMP = 1e-6
OPERATING_UA = 80.0
Knots = Sequence[tuple[float, float]]


def startup_rows(ramp: float = RAMP, current: Knots | None = None, node: Knots = (), stop: float | None = None,
                 step: float = 10e-9) -> Array:
    """Piecewise-linear waveforms with knots in seconds after the ramp ends, sampled on a grid of whole
    picoseconds that holds every knot, so no two printed times coincide."""
    stop = ramp + 20e-6 if stop is None else stop
    if current is None:
        current = ((0, 120e-6), (4e-6, 80e-6))
    waves = (
        ((-ramp, 0.0),) + tuple(current),
        ((-ramp, 0.0), (0, 1.2)),
        ((-ramp, 0.0), (0, 0.75)),
        ((-ramp, 0.0), (0, 0.6)),
        ((-ramp, 0.0), (0, 0.6), (2e-6, 0.603)) + tuple(node),
    )

    def picoseconds(time: float) -> int:
        return round(time * 1e12)

    stop_ps = picoseconds(stop)
    knots_ps = [picoseconds(ramp + time) for wave in waves for time, _ in wave]
    grid_ps = np.union1d(np.arange(0, stop_ps, picoseconds(step)), [knot for knot in knots_ps if knot <= stop_ps])
    time = np.union1d(grid_ps, [stop_ps]) / 1e12
    columns = []
    for wave in waves:
        times = np.array([picoseconds(ramp + knot) for knot, _ in wave]) / 1e12
        columns += [time, np.interp(time, times, np.array([value for _, value in wave]))]
    return np.column_stack(columns)


def startup(rows: Array, operating_ua: float = OPERATING_UA, ramp: float = RAMP) -> dict[str, float]:
    return startup_figures(rows, operating_ua, ramp).values


def startup_log(operating_ua: float = OPERATING_UA, ramp: float = RAMP) -> str:
    return f"No. of Data Rows : 1\nidd_op_ua = {operating_ua:.6e}\nramp_s = {ramp:.6e}\n"


def startup_folder(folder: Path, rows: Array | None = None, log: str | None = None) -> None:
    write_rows(folder / STARTUP_FILE, startup_rows() if rows is None else rows)
    (folder / RUN_LOG).write_text(startup_log() if log is None else log)


# bias_startup figures

@pytest.mark.parametrize("ramp", [1e-6, 1e-4])
def test_startup_figures(ramp: float) -> None:
    found = startup(startup_rows(ramp), ramp=ramp)
    assert list(found) == ["idd_ratio", "idd_end_ua", "idd_swing_pct", "settle_us", "vbn_headroom_v", "vcm_v",
                           "cm_offset_mv", "cm_swing_mv"]
    assert found["idd_ratio"] == pytest.approx(1, rel=1e-9)
    assert found["idd_end_ua"] == pytest.approx(80, rel=1e-9)
    assert found["settle_us"] == pytest.approx(3.6, rel=1e-6)
    assert found["vbn_headroom_v"] == pytest.approx(0.45, rel=1e-9)
    assert found["vcm_v"] == pytest.approx(0.6, rel=1e-9)
    assert found["cm_offset_mv"] == pytest.approx(3, rel=1e-6)
    assert found["cm_swing_mv"] == pytest.approx(0, abs=1e-9)


def test_startup_runs_past_the_end() -> None:
    found = startup(startup_rows(stop=30e-6, step=7e-9))
    assert found["idd_ratio"] == pytest.approx(1, rel=1e-9)
    assert found["settle_us"] == pytest.approx(3.6, rel=1e-6)


@pytest.mark.parametrize("ratio, outside", [(0.9499, True), (0.9501, False), (1.0499, False), (1.0501, True)])
def test_idd_ratio_bound(ratio: float, outside: bool) -> None:
    final = ratio * OPERATING_UA * 1e-6
    found = startup(startup_rows(current=((0, final),)))
    assert found["idd_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert (not 0.95 <= found["idd_ratio"] <= 1.05) is outside


def test_zero_current() -> None:
    found = startup(startup_rows(current=((0, 1e-12),)))
    assert found["idd_ratio"] == pytest.approx(1.25e-8, rel=1e-9)
    assert not 0.95 <= found["idd_ratio"] <= 1.05


def test_settled_at_ramp_end() -> None:
    found = startup(startup_rows(current=((0, 80e-6),)))
    assert found["settle_us"] == 0


def test_settle_takes_the_last_excursion() -> None:
    """Settled at 3.6 us, then a dip to 70 uA from 9 to 11 us that leaves the 76 uA edge until 10.6 us."""
    current = ((0, 120e-6), (4e-6, 80e-6), (9e-6, 80e-6), (10e-6, 70e-6), (11e-6, 80e-6))
    assert startup(startup_rows(current=current))["settle_us"] == pytest.approx(10.6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_cm_swing(first: float, second: float) -> None:
    """Two bumps in the last 5 us, and a larger spike just before the window that is left out."""
    node = (
        (13.5e-6, 0.603), (14e-6, 0.613), (14.5e-6, 0.603),
        (16e-6, 0.603), (16.5e-6, 0.603 + first), (17e-6, 0.603),
        (18e-6, 0.603), (18.5e-6, 0.603 + second), (19e-6, 0.603),
    )
    found = startup(startup_rows(node=node))
    assert found["cm_swing_mv"] == pytest.approx(3, rel=1e-6)
    assert found["cm_offset_mv"] == pytest.approx(3, rel=1e-6)


# bias_startup refusals

@pytest.mark.parametrize("operating_ua, passes", [(0.1001, True), (0.1, False), (0.0, False), (-80.0, False)])
def test_operating_point_at_zero(operating_ua: float, passes: bool) -> None:
    rows = startup_rows()
    if passes:
        startup(rows, operating_ua)
        return
    with pytest.raises(PostError, match="not biased"):
        startup(rows, operating_ua)


@pytest.mark.parametrize("stop, passes", [(RAMP + 20e-6, True), (RAMP + 19.9e-6, False)])
def test_transient_stops_early(stop: float, passes: bool) -> None:
    rows = startup_rows(stop=stop)
    if passes:
        startup(rows)
        return
    with pytest.raises(PostError, match="short of 21 us"):
        startup(rows)


@pytest.mark.parametrize("column", [2, 4, 6, 8])
def test_time_columns_disagree(column: int) -> None:
    rows = startup_rows()
    rows[300, column] += 1e-12
    with pytest.raises(PostError, match="line 301: the time columns disagree"):
        startup(rows)


@pytest.mark.parametrize("shift", [0.0, -20e-9])
def test_time_not_rising(shift: float) -> None:
    rows = startup_rows()
    rows[500, 0::2] = rows[499, 0] + shift
    with pytest.raises(PostError, match="line 501: the time column does not rise"):
        startup(rows)


def test_transient_starts_late() -> None:
    rows = startup_rows()
    with pytest.raises(PostError, match="after the ramp ends"):
        startup(rows[rows[:, 0] > 1.5e-6])


def test_ramp_not_positive() -> None:
    with pytest.raises(PostError, match="not a ramp length"):
        startup(startup_rows(), ramp=0.0)


# bias_startup run folder

def test_startup_folder(tmp_path: Path) -> None:
    startup_folder(tmp_path)
    found = post_startup(tmp_path).values
    assert found["idd_ratio"] == pytest.approx(1, rel=1e-9)
    assert found["settle_us"] == pytest.approx(3.6, rel=1e-6)


@pytest.mark.parametrize("name", [STARTUP_FILE, RUN_LOG])
def test_startup_file_missing(tmp_path: Path, name: str) -> None:
    startup_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PostError, match="is missing"):
        post_startup(tmp_path)


@pytest.mark.parametrize("count", [9, 11])
def test_startup_column_count(tmp_path: Path, count: int) -> None:
    startup_folder(tmp_path)
    lines = (tmp_path / STARTUP_FILE).read_text().splitlines()
    lines[40] = " ".join((lines[40].split() + ["0.6"])[:count])
    (tmp_path / STARTUP_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match=f"line 41: expected 10 columns, found {count}"):
        post_startup(tmp_path)


def test_startup_number_garbled(tmp_path: Path) -> None:
    startup_folder(tmp_path)
    lines = (tmp_path / STARTUP_FILE).read_text().splitlines()
    lines[40] = lines[40].replace("e-", "e--", 1)
    (tmp_path / STARTUP_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="line 41"):
        post_startup(tmp_path)


@pytest.mark.parametrize("name", ["idd_op_ua", "ramp_s"])
def test_startup_log_line_missing(tmp_path: Path, name: str) -> None:
    log = "".join(line for line in startup_log().splitlines(keepends=True) if not line.startswith(name))
    startup_folder(tmp_path, log=log)
    with pytest.raises(PostError, match=f"no printed value of {name}"):
        post_startup(tmp_path)


@pytest.mark.parametrize("line", ["idd_op_ua = 8.000000e+01\n", "ramp_s = 1.000000e-06\n"])
def test_startup_log_line_twice(tmp_path: Path, line: str) -> None:
    startup_folder(tmp_path, log=startup_log() + line)
    with pytest.raises(PostError, match="2 times"):
        post_startup(tmp_path)


# command line

def test_startup_command_line(tmp_path: Path) -> None:
    startup_folder(tmp_path)
    result = run_post(tmp_path, "bias_startup")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert list(found) == ["idd_ratio", "idd_end_ua", "idd_swing_pct", "settle_us", "vbn_headroom_v", "vcm_v",
                           "cm_offset_mv", "cm_swing_mv"]
    assert found["settle_us"] == pytest.approx(3.6, rel=1e-5)


def test_startup_command_line_zero_current(tmp_path: Path) -> None:
    startup_folder(tmp_path, startup_rows(current=((0, 1e-12),)))
    result = run_post(tmp_path, "bias_startup")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["idd_ratio"] == pytest.approx(1.25e-8, rel=1e-5)


def test_startup_command_line_failure(tmp_path: Path) -> None:
    startup_folder(tmp_path, log=startup_log(operating_ua=0.0))
    result = run_post(tmp_path, "bias_startup")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("bias_startup at typical: ")


def test_track_command_line(tmp_path: Path) -> None:
    typical = track_folder(tmp_path)
    result = run_post(tmp_path, "bias_track", "--typical", str(typical))
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert list(found) == ["g_r_drift_pct", "gr_product", "g_us", "g_r", "tail_vds_min_v", "vbn_headroom_min_v",
                           "vcm_min_v", "vcm_max_v"]
    assert found["gr_product"] == pytest.approx(0.264 / 0.268, rel=1e-5)


def test_track_command_line_failure(tmp_path: Path) -> None:
    typical = track_folder(tmp_path, HEALTHY_TRACK[1:])
    result = run_post(tmp_path, "bias_track", "--typical", str(typical))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no line for -40 C, 1.08 V" in result.stderr


def test_typical_for_a_bench_without_one(tmp_path: Path) -> None:
    with pytest.raises(SystemExit) as stopped:
        main(["bias_startup", "--typical", str(tmp_path / "bias_typical.toml")])
    assert stopped.value.code != 0



# supply swing over the last microsecond

def rippled(ripple_pct: float, start: float = 19.5e-6, ramp: float = RAMP, stop: float | None = None) -> Array:
    """Settled at the operating point, with a triangle of the given peak to peak from start after the ramp."""
    level = OPERATING_UA * 1e-6
    swing = ripple_pct / 100 * level
    end = 20e-6 if stop is None else stop - ramp
    knots = [(0.0, level), (start, level)]
    time = start
    while time + 100e-9 < end:
        knots += [(time + 50e-9, level + swing), (time + 100e-9, level)]
        time += 100e-9
    return startup_rows(ramp, current=tuple(knots), stop=stop)


@pytest.mark.parametrize("ripple, outside", [(0.99, False), (1.01, True)])
def test_swing_bound(ripple: float, outside: bool) -> None:
    found = startup(rippled(ripple))
    assert found["idd_swing_pct"] == pytest.approx(ripple, rel=1e-6)
    assert (found["idd_swing_pct"] > 1) == outside


def test_swing_before_the_last_microsecond_is_left_out() -> None:
    found = startup(startup_rows(current=((0, 80e-6), (18e-6, 80e-6), (18.5e-6, 90e-6), (18.9e-6, 80e-6))))
    assert found["idd_swing_pct"] == pytest.approx(0, abs=1e-9)


def test_swing_inside_the_window_is_taken() -> None:
    found = startup(startup_rows(current=((0, 80e-6), (19.2e-6, 80e-6), (19.5e-6, 84e-6), (19.8e-6, 80e-6))))
    assert found["idd_swing_pct"] == pytest.approx(5, rel=1e-6)


# bias_start, released with the supply up or on a 100 ns ramp

def start_rows(ramp: float, current: Knots) -> Array:
    """The start bench's ten columns, 10 us after the ramp, on a 5 ns grid."""
    time = np.round(np.arange(0, ramp + START_DELAY + 1e-12, 5e-9) * 1e12) / 1e12
    knots, values = zip(*((ramp + knot, value) for knot, value in current))
    columns = [time, np.interp(time, knots, values)]
    for level in (1.2, 0.75, 0.6, 0.6):
        columns += [time, np.full_like(time, level)]
    return np.column_stack(columns)


@pytest.mark.parametrize("ramp", [0.0, 1e-7])
def test_start_figures(ramp: float, tmp_path: Path) -> None:
    write_rows(tmp_path / START_FILE, start_rows(ramp, ((0, 300e-6), (2e-6, 80e-6))))
    (tmp_path / RUN_LOG).write_text(startup_log(ramp=ramp))
    found = post_start(tmp_path).values
    assert found["idd_ratio"] == pytest.approx(1, rel=1e-9)
    assert found["settle_us"] == pytest.approx(2e-6 * (1 - 4 / 220) * 1e6, rel=1e-3)
    assert found["idd_swing_pct"] == pytest.approx(0, abs=1e-9)


def test_start_relaxing_cell() -> None:
    """A current that toggles to the end, as the relaxation of the landed start-up did."""
    knots = [(0.0, 100e-6)]
    time = 0.0
    while time < START_DELAY:
        knots += [(time + 19e-9, 500e-6), (time + 38.5e-9, 120e-6)]
        time += 38.5e-9
    found = startup_figures(start_rows(0.0, knots), OPERATING_UA, 0.0, START_DELAY, released=True).values
    assert found["idd_swing_pct"] > 400


@pytest.mark.parametrize("ramp", [-1e-9, 0.0])
def test_startup_refuses_a_ramp_of_zero(ramp: float) -> None:
    with pytest.raises(PostError, match="not a ramp length"):
        startup_figures(start_rows(0.0, ((0, 80e-6),)), OPERATING_UA, ramp, START_DELAY)


def test_start_refuses_a_negative_ramp() -> None:
    with pytest.raises(PostError, match="not a ramp length"):
        startup_figures(start_rows(0.0, ((0, 80e-6),)), OPERATING_UA, -1e-9, START_DELAY, released=True)


def test_start_stops_early(tmp_path: Path) -> None:
    write_rows(tmp_path / START_FILE, start_rows(0.0, ((0, 80e-6),))[:-400])
    (tmp_path / RUN_LOG).write_text(startup_log(ramp=0.0))
    with pytest.raises(PostError, match="short of 10 us"):
        post_start(tmp_path)


def test_start_file_missing(tmp_path: Path) -> None:
    (tmp_path / RUN_LOG).write_text(startup_log(ramp=0.0))
    with pytest.raises(PostError, match="missing"):
        post_start(tmp_path)


def test_start_command_line(tmp_path: Path) -> None:
    write_rows(tmp_path / START_FILE, start_rows(0.0, ((0, 80e-6),)))
    (tmp_path / RUN_LOG).write_text(startup_log(ramp=0.0))
    result = run_post(tmp_path, "bias_start")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["idd_ratio"] == pytest.approx(1, rel=1e-5)
