"""Figures that the sign-off tool takes from the OTA benches' data files, printed as name = number."""

from __future__ import annotations

import argparse
import cmath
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


def typical_phase(path: Path = TYPICAL) -> float:
    """phase22_deg of the typical corner, from the table that another module writes."""
    try:
        record = tomllib.loads(contents(path))
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} can't be read: {error}") from None
    table = record.get("ota_ac")
    if not isinstance(table, dict):
        raise PostError(f"{path} has no table [ota_ac]")
    if "phase22_deg" not in table:
        raise PostError(f"{path}: [ota_ac] has no phase22_deg")
    value = table["phase22_deg"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostError(f"{path}: [ota_ac] phase22_deg = {value!r} is not a finite number")
    return float(value)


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
    """G, its phase, go, the input capacitance and G R from the rows at 1, 10 and 22 MHz and the go row."""
    output_low, _ = phasors(low, AC_FREQUENCIES[0], 2, "the 1 MHz row")
    output_middle, input_middle = phasors(middle, AC_FREQUENCIES[1], 2, "the 10 MHz row")
    output_high, _ = phasors(high, AC_FREQUENCIES[2], 2, "the 22 MHz row")
    (output_go,) = phasors(go_row, GO_FREQUENCY, 1, "the go row")

    gain = output_low.real / DRIVE
    if not gain > 0:
        raise PostError(f"G at 1 MHz is {gain * 1e6:.4g} uS, and it must be positive")
    if not reference_ohm > 0:
        raise PostError(f"reference_ohm = {reference_ohm:.4g} is not a resistance")
    output_conductance = -output_go.real / DRIVE
    admittance = -input_middle / DRIVE
    phase22 = math.degrees(cmath.phase(output_high))

    values = {
        "g_us": gain * 1e6,
        "phase10_deg": math.degrees(cmath.phase(output_middle)),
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
    return finished(values, notes)


def post_ac(folder: Path, typical: Path = TYPICAL) -> Figures:
    return ac_folder(folder, typical_phase(typical))


def ac_folder(folder: Path, typical_phase22: float) -> Figures:
    """The ac figures of one run folder, the phase change taken from the given typical phase."""
    low, middle, high = (single_row(folder / name, 6) for name in AC_FILES)
    go_row = single_row(folder / GO_FILE, 3)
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


# command line

BENCHES: Mapping[str, Callable[[Path], Figures]] = {
    "ota_ac": post_ac,
    "ota_cm_step": post_cm_step,
    "ota_hd3": post_hd3,
}


def main(arguments: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m eritile.bench_post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    label = f"{options.bench} at {corner}" if corner else options.bench

    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{label}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[options.bench](Path(folder))
    except PostError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for note in figures.notes:
        print(f"{label}: {note}", file=sys.stderr)
    for name, value in figures.values.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
