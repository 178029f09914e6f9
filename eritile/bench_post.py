"""Figures that the sign-off tool takes from the OTA and bias benches' data files, printed as name = number."""

from __future__ import annotations

import argparse
import cmath
import itertools
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np
import numpy.typing as npt

from eritile.spice import SpiceError, printed_value

Array = npt.NDArray[np.float64]

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "benches" / "ota_typical.toml"
BIAS_TYPICAL = ROOT / "benches" / "bias_typical.toml"
RUN_LOG = "run.log"
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# ota_ac
DRIVE = 0.5
FREQUENCY_TOLERANCE = 1e-6
AC_FILES = ("ota_ac_1meg.txt", "ota_ac_10meg.txt", "ota_ac_22meg.txt")
AC_FREQUENCIES = (1e6, 10e6, 22e6)
GO_FILE = "ota_ac_go.txt"
GO_FREQUENCY = 1e6
CAPACITANCE_FREQUENCY = 10e6
RATIO_FLOOR = 1e-4

# ota_cm_step
CM_FILE = "ota_cm_step.txt"
STEP_TIME = 100e-9
INITIAL_WINDOW = (80e-9, 99e-9)
FINAL_WINDOW = (2.5e-6, 3.0e-6)
REQUIRED_END = 2.99e-6
WINDOW_POINTS = 10
SMALLEST_STEP = 1e-3

# ota_hd3
HD_FILE = "ota_hd3.txt"
GRID_STEP = 1e-9
GRID_TOLERANCE = 1e-3
FUNDAMENTAL = 1e6
HD_WINDOW = (2e-6, 7e-6)
WINDOW_SAMPLES = 5000

# bias_track
TRACK_FILE = "bias_track.txt"
TRACK_TEMPERATURES = (-40.0, 27.0, 125.0)
TRACK_SUPPLIES = (1.08, 1.2, 1.32)
TRACK_POINTS = tuple(itertools.product(TRACK_TEMPERATURES, TRACK_SUPPLIES))
TRACK_REFERENCE = (27.0, 1.2)
SWEEP_TOLERANCE = 1e-6

# bias_startup
STARTUP_FILE = "bias_startup.txt"
SETTLE_DELAY = 20e-6
SETTLE_BAND = 0.05
SWING_WINDOW = 5e-6
SUPPLY_WINDOW = 1e-6
END_TOLERANCE = 1e-6
SMALLEST_OPERATING_UA = 0.1

# bias_start
START_FILE = "bias_start.txt"
START_DELAY = 10e-6

# bias_kick
KICK_FILE = "bias_kick.txt"
KICK_TIME = 200e-9
KICK_END = 2e-6
QUIET_WINDOW = (100e-9, 199e-9)
FINAL_SPAN = 100e-9
RING_FLOOR = 1e-3
RING_RATIOS = 4
SMALLEST_KICK = 1e-6


class PostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figures:
    values: dict[str, float]
    notes: tuple[str, ...] = ()


def finished(values: dict[str, float], notes: Sequence[str] = ()) -> Figures:
    for name, value in values.items():
        if not math.isfinite(value):
            raise PostError(f"{name} comes out as {value}, not a finite number")
    return Figures(values, tuple(notes))


# reading the run folder

def number(text: str, where: str) -> float:
    if NUMBER.fullmatch(text) is None or not math.isfinite(value := float(text)):
        raise PostError(f"{where}: {text!r} is not a finite number")
    return value


def contents(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PostError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path} can't be read: {error}") from None


def read_rows(path: Path, columns: int) -> Array:
    """Every row of a wrdata file, refused unless each holds exactly columns numbers."""
    rows: list[list[float]] = []
    for index, line in enumerate(contents(path).splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise PostError(f"{path}, line {index}: expected {columns} columns, found {len(fields)}")
        rows.append([number(entry, f"{path}, line {index}") for entry in fields])
    if not rows:
        raise PostError(f"{path} holds no rows")
    return np.array(rows, dtype=np.float64)


def single_row(path: Path, columns: int) -> Array:
    rows = read_rows(path, columns)
    if len(rows) != 1:
        raise PostError(f"{path} holds {len(rows)} rows, not one")
    row: Array = rows[0]
    return row


def logged_value(log: str, name: str) -> float:
    try:
        return printed_value(log, name)
    except SpiceError as error:
        raise PostError(f"{RUN_LOG}: {error}") from None


def typical_value(path: Path, table: str, key: str) -> float:
    """One figure of the typical corner, from a table that another module writes."""
    try:
        record = tomllib.loads(contents(path))
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} can't be read: {error}") from None
    entries = record.get(table)
    if not isinstance(entries, dict):
        raise PostError(f"{path} has no table [{table}]")
    if key not in entries:
        raise PostError(f"{path}: [{table}] has no {key}")
    value = entries[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostError(f"{path}: [{table}] {key} = {value!r} is not a finite number")
    return float(value)


def typical_phase(path: Path = TYPICAL) -> float:
    return typical_value(path, "ota_ac", "phase22_deg")


# ota_ac

def phasors(row: Array, frequency: float, vectors: int, where: str) -> list[complex]:
    """The complex vectors of one wrdata row, each after its own frequency column."""
    if len(row) != 3 * vectors:
        raise PostError(f"{where}: expected {3 * vectors} columns, found {len(row)}")
    found = []
    for index in range(vectors):
        scale, real, imaginary = (float(value) for value in row[3 * index:3 * index + 3])
        if not math.isclose(scale, frequency, rel_tol=FREQUENCY_TOLERANCE):
            raise PostError(f"{where}: the frequency column reads {scale:g} Hz, not {frequency:g} Hz")
        found.append(complex(real, imaginary))
    return found


def ac_figures(low: Array, middle: Array, high: Array, go_row: Array, reference_ohm: float,
               typical_phase22: float) -> Figures:
    """G, its phase, go, the input capacitance and G R from the rows at 1, 10 and 22 MHz and the go row.

    ngspice's i(V) flows into the source's positive terminal, which is the OTA's port here, so
    i_p = i(vout_p) and i_n = i(vout_n) are the currents driven out of OUT_P and OUT_N. With +0.5 V on
    IN_P and -0.5 V on IN_N, G is (i_p - i_n)/2 and cm_conversion_pct is (i_p + i_n)/2, both over
    0.5 V and the latter as a share of G. With +0.5 V on OUT_P and -0.5 V on OUT_N, go is
    -(i_p - i_n)/2 and go_cm_conversion_pct is -(i_p + i_n)/2, in the same way. G and go of OUT_P
    alone are then the differential value plus its common-mode part. The input capacitance is IN_P's.
    """
    positive_low, negative_low, _ = phasors(low, AC_FREQUENCIES[0], 3, "the 1 MHz row")
    positive_middle, negative_middle, input_middle = phasors(middle, AC_FREQUENCIES[1], 3, "the 10 MHz row")
    positive_high, negative_high, _ = phasors(high, AC_FREQUENCIES[2], 3, "the 22 MHz row")
    positive_go, negative_go = phasors(go_row, GO_FREQUENCY, 2, "the go row")

    gain = (positive_low - negative_low).real / 2 / DRIVE
    if not gain > 0:
        raise PostError(f"G at 1 MHz is {gain * 1e6:.4g} uS, and it must be positive")
    one_side_gain = positive_low.real / DRIVE
    if not one_side_gain > 0:
        raise PostError(f"G of OUT_P alone at 1 MHz is {one_side_gain * 1e6:.4g} uS, and it must be positive")
    if not reference_ohm > 0:
        raise PostError(f"reference_ohm = {reference_ohm:.4g} is not a resistance")
    output_conductance = -(positive_go - negative_go).real / 2 / DRIVE
    one_side_conductance = -positive_go.real / DRIVE
    admittance = -input_middle / DRIVE
    phase22 = math.degrees(cmath.phase(positive_high - negative_high))

    values = {
        "g_us": gain * 1e6,
        "phase10_deg": math.degrees(cmath.phase(positive_middle - negative_middle)),
        "phase22_deg": phase22,
        "phase22_change_deg": phase22 - typical_phase22,
        "go_us": output_conductance * 1e6,
        "go_pct": 100 * output_conductance / gain,
    }
    notes = []
    if abs(output_conductance) >= RATIO_FLOOR * gain:
        values["g_over_go"] = gain / output_conductance
    else:
        notes.append(f"g_over_go is not printed, because |go| is below {RATIO_FLOOR:g} of G")
    values["cin_ff"] = admittance.imag / (2 * math.pi * CAPACITANCE_FREQUENCY) * 1e15
    values["g_r"] = gain * reference_ohm
    values["g_one_side_us"] = one_side_gain * 1e6
    values["go_one_side_us"] = one_side_conductance * 1e6
    values["go_one_side_pct"] = 100 * one_side_conductance / one_side_gain
    values["cm_conversion_pct"] = 100 * (positive_low + negative_low).real / 2 / DRIVE / gain
    values["go_cm_conversion_pct"] = -100 * (positive_go + negative_go).real / 2 / DRIVE / gain
    return finished(values, notes)


def post_ac(folder: Path, typical: Path = TYPICAL) -> Figures:
    return ac_folder(folder, typical_phase(typical))


def ac_folder(folder: Path, typical_phase22: float) -> Figures:
    """The ac figures of one run folder, the phase change taken from the given typical phase."""
    low, middle, high = (single_row(folder / name, 9) for name in AC_FILES)
    go_row = single_row(folder / GO_FILE, 6)
    log = contents(folder / RUN_LOG)

    # supply_ua is the deck's own figure, checked here only for being printed once
    logged_value(log, "supply_ua")
    reference_ohm = logged_value(log, "reference_ohm")
    return ac_figures(low, middle, high, go_row, reference_ohm, typical_phase22)


# ota_cm_step

def window_mean(time: Array, value: Array, window: tuple[float, float]) -> float:
    """Trapezoidal mean over the points that fall in the window."""
    start, end = window
    inside = (time >= start) & (time <= end)
    count = int(np.count_nonzero(inside))
    if count < WINDOW_POINTS:
        raise PostError(
            f"the window from {start * 1e9:g} to {end * 1e9:g} ns holds {count} points, fewer than {WINDOW_POINTS}"
        )
    times, values = time[inside], value[inside]
    area = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)
    return area / float(times[-1] - times[0])


def cm_figures(time: Array, value: Array) -> Figures:
    """Initial and final common mode around the reference step, and the overshoot between them."""
    if len(time) != len(value) or len(time) < 2:
        raise PostError("the common-mode waveform needs matching time and value columns of two points or more")
    if not np.all(np.diff(time) > 0):
        raise PostError("the common-mode waveform's time column does not rise at every row")
    if time[0] > INITIAL_WINDOW[0]:
        raise PostError(f"the common-mode waveform starts at {time[0] * 1e9:g} ns, after the initial window opens")
    if time[-1] < REQUIRED_END:
        raise PostError(f"the common-mode waveform stops at {time[-1] * 1e6:g} us, short of {REQUIRED_END * 1e6:g} us")

    initial = window_mean(time, value, INITIAL_WINDOW)
    final = window_mean(time, value, FINAL_WINDOW)
    step = final - initial
    if abs(step) < SMALLEST_STEP:
        raise PostError(
            f"the common mode moves {step * 1e3:.3g} mV, less than {SMALLEST_STEP * 1e3:g} mV,"
            " so the loop did not follow the reference"
        )
    after = value[time > STEP_TIME]
    peak = float(np.max(after)) if step > 0 else float(np.min(after))
    return finished({
        "cm_initial_v": initial,
        "cm_final_v": final,
        "cm_overshoot_pct": 100 * (peak - final) / step,
    })


def post_cm_step(folder: Path) -> Figures:
    rows = read_rows(folder / CM_FILE, 2)
    return cm_figures(rows[:, 0], rows[:, 1])


# ota_hd3

def harmonic(samples: Array, order: int) -> complex:
    """Single-bin DFT at order times the fundamental, on the nominal grid."""
    phase = 2 * math.pi * order * FUNDAMENTAL * GRID_STEP * np.arange(len(samples))
    return complex(np.sum(samples * np.exp(-1j * phase)))


def hd_figures(time: Array, value: Array) -> Figures:
    """Second and third harmonic against the fundamental over the window's whole periods."""
    if len(time) != len(value) or len(time) < 2:
        raise PostError("the HD3 waveform needs matching time and value columns of two points or more")
    steps = np.diff(time)
    mean_step = float(time[-1] - time[0]) / (len(time) - 1)
    if not math.isclose(mean_step, GRID_STEP, rel_tol=GRID_TOLERANCE):
        raise PostError(f"the HD3 grid steps by {mean_step * 1e9:.6g} ns, not {GRID_STEP * 1e9:g} ns")
    worst = float(np.max(np.abs(steps - mean_step)))
    if worst > GRID_TOLERANCE * mean_step:
        raise PostError(f"the HD3 grid is not uniform: a step differs from the mean by {worst * 1e9:.3g} ns")

    # half a step of margin, so rounding in the time column can't move a sample across an edge
    start, end = HD_WINDOW
    inside = (time >= start - GRID_STEP / 2) & (time < end - GRID_STEP / 2)
    count = int(np.count_nonzero(inside))
    if count != WINDOW_SAMPLES:
        raise PostError(
            f"the HD3 waveform holds {count} samples from {start * 1e6:g} to {end * 1e6:g} us,"
            f" not {WINDOW_SAMPLES}, so it does not cover the window"
        )

    samples = value[inside]
    fundamental = abs(harmonic(samples, 1))
    if fundamental == 0:
        raise PostError("the HD3 waveform has no fundamental")
    values: dict[str, float] = {}
    for order in (3, 2):
        level = abs(harmonic(samples, order))
        if level == 0:
            raise PostError(f"harmonic {order} is exactly zero, so it has no level in dBc")
        values[f"hd{order}_dbc"] = 20 * math.log10(level / fundamental)
    return finished(values)


def post_hd3(folder: Path) -> Figures:
    rows = read_rows(folder / HD_FILE, 2)
    return hd_figures(rows[:, 0], rows[:, 1])


# bias_track

def sweep_index(temperature: float, supply: float) -> int | None:
    for index, (nominal_temperature, nominal_supply) in enumerate(TRACK_POINTS):
        if (math.isclose(temperature, nominal_temperature, rel_tol=SWEEP_TOLERANCE)
                and math.isclose(supply, nominal_supply, rel_tol=SWEEP_TOLERANCE)):
            return index
    return None


def track_figures(rows: Array, design_g_r: float) -> Figures:
    """Drift of G R over the sweep and the bias voltages' extremes, from one row per sweep point."""
    if len(rows) == 0 or rows.shape[1] != 7:
        raise PostError("the tracking sweep needs rows of seven columns")
    if not design_g_r > 0:
        raise PostError(f"the design G R of {design_g_r:.4g} is not positive")

    # rows may come in any order; they are placed in sweep order
    placed: dict[int, int] = {}
    for line, row in enumerate(rows, start=1):
        temperature, supply, gain, resistance = (float(value) for value in row[:4])
        where = f"line {line} ({temperature:g} C, {supply:g} V)"
        index = sweep_index(temperature, supply)
        if index is None:
            raise PostError(f"{where} is not a point of the sweep")
        if index in placed:
            raise PostError(f"{where} repeats line {placed[index]}")
        if not gain > 0:
            raise PostError(f"{where}: G = {gain:.4g} S, so the bias gives no transconductance")
        if not resistance > 0:
            raise PostError(f"{where}: R = {resistance:.4g} ohm is not a resistance")
        placed[index] = line
    missing = [f"{temperature:g} C, {supply:g} V" for index, (temperature, supply) in enumerate(TRACK_POINTS)
               if index not in placed]
    if missing:
        raise PostError(f"the tracking sweep has no line for {'; '.join(missing)}")

    ordered = rows[[placed[index] - 1 for index in range(len(TRACK_POINTS))]]
    products = ordered[:, 2] * ordered[:, 3]
    reference = TRACK_POINTS.index(TRACK_REFERENCE)
    ratios = products / design_g_r
    worst = int(np.argmax(np.abs(ratios - 1)))
    return finished({
        "g_r_drift_pct": 100 * float(np.max(np.abs(products / products[reference] - 1))),
        "gr_product": float(ratios[worst]),
        "g_us": float(ordered[reference, 2]) * 1e6,
        "g_r": float(products[reference]),
        "tail_vds_min_v": float(np.min(ordered[:, 4])),
        "vbn_headroom_min_v": float(np.min(ordered[:, 5])),
        "vcm_min_v": float(np.min(ordered[:, 6])),
        "vcm_max_v": float(np.max(ordered[:, 6])),
    })


def post_track(folder: Path, typical: Path = BIAS_TYPICAL) -> Figures:
    design = typical_value(typical, "track", "g_r")
    return track_figures(read_rows(folder / TRACK_FILE, 7), design)


# bias_startup

def settle_time(time: Array, current: Array, ramp: float, end: float, final: float) -> float:
    """Time after the ramp at which the current last lies outside the band around its final value."""
    inside = (time > ramp) & (time < end)
    times = np.concatenate(([ramp], time[inside], [end]))
    values = np.concatenate(([np.interp(ramp, time, current)], current[inside], [final]))
    band = SETTLE_BAND * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if len(outside) == 0:
        return 0.0

    # the final point lies inside the band, so the last point outside always has a successor
    last = int(outside[-1])
    edge = final + math.copysign(band, float(values[last] - final))
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last])) - ramp


def startup_figures(rows: Array, operating_ua: float, ramp: float, delay: float = SETTLE_DELAY,
                    released: bool = False) -> Figures:
    """Supply current and bias voltages a delay after the supply ramp, against the preset operating point.

    released allows a ramp of zero, the supply already up when the cell is let go.
    """
    if len(rows) < 2 or rows.shape[1] != 10:
        raise PostError("the startup waveforms need two rows or more of ten columns")
    if not operating_ua > SMALLEST_OPERATING_UA:
        raise PostError(
            f"idd_op_ua = {operating_ua:.4g} uA, not above {SMALLEST_OPERATING_UA:g} uA,"
            " so the preset operating point is not biased"
        )
    if not (ramp >= 0 if released else ramp > 0):
        raise PostError(f"ramp_s = {ramp:.4g} is not a ramp length")

    time = rows[:, 0]
    disagreeing = np.flatnonzero(np.any(rows[:, 2::2] != time[:, np.newaxis], axis=1))
    if len(disagreeing):
        raise PostError(f"line {disagreeing[0] + 1}: the time columns disagree")
    falling = np.flatnonzero(np.diff(time) <= 0)
    if len(falling):
        raise PostError(f"line {falling[0] + 2}: the time column does not rise")
    current, supply, bias, reference, node = (rows[:, column] for column in (1, 3, 5, 7, 9))

    # the deck stops at ramp_s plus the delay, which its printed time column can round a little short of
    end = ramp + delay
    if time[0] > ramp:
        raise PostError(f"the transient starts at {time[0] * 1e6:g} us, after the ramp ends")
    if time[-1] < end * (1 - END_TOLERANCE):
        raise PostError(f"the transient stops at {time[-1] * 1e6:g} us, short of {end * 1e6:g} us")
    end = min(end, float(time[-1]))

    def at_end(values: Array) -> float:
        return float(np.interp(end, time, values))

    def window(values: Array, span: float) -> Array:
        start = end - span
        inside = (time > start) & (time < end)
        return np.concatenate(([np.interp(start, time, values)], values[inside], [at_end(values)]))

    final = at_end(current)
    common = window(node, SWING_WINDOW)
    drawn = window(current, SUPPLY_WINDOW)
    return finished({
        "idd_ratio": final / (operating_ua * 1e-6),
        "idd_end_ua": final * 1e6,
        "idd_swing_pct": 100 * float(np.max(drawn) - np.min(drawn)) / (operating_ua * 1e-6),
        "settle_us": settle_time(time, current, ramp, end, final) * 1e6,
        "vbn_headroom_v": at_end(supply) - at_end(bias),
        "vcm_v": at_end(reference),
        "cm_offset_mv": (at_end(node) - at_end(reference)) * 1e3,
        "cm_swing_mv": float(np.max(common) - np.min(common)) * 1e3,
    })


def post_startup(folder: Path) -> Figures:
    rows = read_rows(folder / STARTUP_FILE, 10)
    log = contents(folder / RUN_LOG)
    return startup_figures(rows, logged_value(log, "idd_op_ua"), logged_value(log, "ramp_s"))


def post_start(folder: Path) -> Figures:
    rows = read_rows(folder / START_FILE, 10)
    log = contents(folder / RUN_LOG)
    return startup_figures(rows, logged_value(log, "idd_op_ua"), logged_value(log, "ramp_s"), START_DELAY,
                           released=True)


# bias_kick

def turning_points(value: Array, threshold: float) -> list[int]:
    """Indices of the extrema of a waveform, a reversal counted only once it retreats by more than threshold.

    The last extremum is kept without that retreat, so a waveform that only rises ends with its highest point.
    """
    points: list[int] = []
    extreme, direction = 0, 0
    for index in range(1, len(value)):
        change = float(value[index] - value[extreme])
        if direction == 0:
            if abs(change) > threshold:
                extreme, direction = index, 1 if change > 0 else -1
        elif change * direction >= 0:
            extreme = index
        elif abs(change) > threshold:
            points.append(extreme)
            extreme, direction = index, -direction

    # the last excursion counts once it has left the previous extremum by the threshold
    anchor = value[points[-1]] if points else value[0]
    if direction != 0 and abs(float(value[extreme] - anchor)) > threshold:
        points.append(extreme)
    return points


def margin_of_damping(damping: float) -> float:
    """Phase margin of the loop s(s + 2 zeta wn) over wn squared that has this damping."""
    square = damping * damping
    return math.degrees(math.atan2(2 * damping, math.sqrt(math.sqrt(1 + 4 * square * square) - 2 * square)))


def kick_figures(time: Array, value: Array) -> Figures:
    """Overshoot, the decay of the ringing each half period, and the phase margin that the decay implies.

    The first swing is the kick itself. Each later swing between turning
    points is a half period of the ringing, so the geometric mean of the
    ratios of successive swings is exp(-pi zeta / sqrt(1 - zeta^2)) of the
    dominant pair of poles, whatever zeros the path to VBP adds.
    """
    if len(time) != len(value) or len(time) < 2:
        raise PostError("the kick waveform needs matching time and value columns of two points or more")
    if not np.all(np.diff(time) > 0):
        raise PostError("the kick waveform's time column does not rise at every row")
    if time[0] > QUIET_WINDOW[0]:
        raise PostError(f"the kick waveform starts at {time[0] * 1e9:g} ns, after the quiet window opens")
    if time[-1] < KICK_END * (1 - END_TOLERANCE):
        raise PostError(f"the kick waveform stops at {time[-1] * 1e6:g} us, short of {KICK_END * 1e6:g} us")

    initial = window_mean(time, value, QUIET_WINDOW)
    final = window_mean(time, value, (float(time[-1]) - FINAL_SPAN, float(time[-1])))
    response = np.concatenate(([initial], value[time > KICK_TIME]))
    span = float(np.max(response) - np.min(response))
    if span < SMALLEST_KICK:
        raise PostError(f"VBP moves {span * 1e6:.3g} uV after the kick, less than {SMALLEST_KICK * 1e6:g} uV")

    points = [0] + turning_points(response, RING_FLOOR * span) + [len(response) - 1]
    swings = np.abs(np.diff(response[points]))
    ringing = swings[1:-1]
    notes = []
    if len(ringing) >= 2:
        used = ringing[:RING_RATIOS + 1]
        ratios = used[1:] / used[:-1]
        decay = float(np.exp(np.mean(np.log(ratios))))
        decrement = -math.log(decay)
        damping = decrement / math.sqrt(math.pi**2 + decrement**2)
    else:
        decay, damping = 0.0, 1.0
        notes.append(f"no ringing above {RING_FLOOR:g} of the kick's swing, so the damping is taken as 1,"
                     " that of a critically damped loop")

    step = final - initial
    peak = float(np.max(response)) if step >= 0 else float(np.min(response))
    overshoot = 100 * (peak - final) / step if step != 0 else math.inf
    return finished({
        "kick_swing_uv": span * 1e6,
        "overshoot_pct": overshoot,
        "ring_decay": decay,
        "damping": damping,
        "implied_margin_deg": margin_of_damping(damping),
    }, notes)


def post_kick(folder: Path) -> Figures:
    rows = read_rows(folder / KICK_FILE, 2)
    return kick_figures(rows[:, 0], rows[:, 1])


# command line

def report(label: str, figures: Figures) -> None:
    """Notes to standard error under the label, and every figure as name = number for the sign-off tool."""
    for note in figures.notes:
        print(f"{label}: {note}", file=sys.stderr)
    for name, value in figures.values.items():
        print(f"{name} = {value:.6e}")


BENCHES: Mapping[str, Callable[[Path], Figures]] = {
    "ota_ac": post_ac,
    "ota_cm_step": post_cm_step,
    "ota_hd3": post_hd3,
    "bias_track": post_track,
    "bias_startup": post_startup,
    "bias_start": post_start,
    "bias_kick": post_kick,
}
COMPARED: Mapping[str, Callable[[Path, Path], Figures]] = {
    "ota_ac": post_ac,
    "bias_track": post_track,
}


def main(arguments: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m eritile.bench_post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--typical", type=Path,
                        help=f"typical figures in place of the committed file ({', '.join(sorted(COMPARED))})")
    options = parser.parse_args(arguments)
    if options.typical is not None and options.bench not in COMPARED:
        parser.error(f"{options.bench} compares with no typical figures")
    if options.typical is None:
        return run_post(options.bench, BENCHES[options.bench])
    typical: Path = options.typical
    return run_post(options.bench, lambda folder: COMPARED[options.bench](folder, typical))


def run_post(bench: str, post: Callable[[Path], Figures]) -> int:
    """A sign-off post: the run folder $SIGNOFF_DIR read by post, its figures printed as name = number."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    label = f"{bench} at {corner}" if corner else bench
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{label}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = post(Path(folder))
    except PostError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    report(label, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
