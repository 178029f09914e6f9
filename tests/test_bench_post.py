from __future__ import annotations

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eritile.bench_post import (
    AC_FILES,
    CM_FILE,
    DRIVE,
    GO_FILE,
    HD_FILE,
    RUN_LOG,
    Array,
    Figures,
    PostError,
    ac_figures,
    cm_figures,
    hd_figures,
    main,
    post_ac,
    post_cm_step,
    post_hd3,
    typical_phase,
)

ROOT = Path(__file__).resolve().parents[1]
TYPICAL_PHASE22 = 0.5
REFERENCE_OHM = 2639.2
LOG = (
    "let supply_ua = -i(vsupply) * 1e6\n"
    "No. of Data Rows : 1\n"
    "supply_ua = 7.797800e+01\n"
    "reference_ohm = 2.639200e+03\n"
)


def write_rows(path: Path, rows: Array) -> None:
    np.savetxt(path, np.atleast_2d(rows), fmt="%.10e")


# ota_ac rows

def columns(frequency: float, *currents: complex) -> Array:
    return np.array([value for current in currents for value in (frequency, current.real, current.imag)])


def ac_row(frequency: float, positive: complex, negative: complex, capacitance: float) -> Array:
    current = -DRIVE * 1j * 2 * math.pi * frequency * capacitance
    return columns(frequency, positive, negative, current)


def ac_rows(gain: float = 100e-6, go: float = 1e-6, phase10: float = 0.5, phase22: float = 0.5,
            capacitance: float = 50e-15, common: float = 0.0,
            go_common: float = 0.0) -> tuple[Array, Array, Array, Array]:
    """Rows of the bench, with common-mode currents of common and go_common (in S) on both outputs."""
    def sides(phase: float) -> tuple[complex, complex]:
        difference = DRIVE * gain * cmath.rect(1, math.radians(phase))
        return difference + DRIVE * common, -difference + DRIVE * common

    return (
        ac_row(1e6, *sides(0.0), capacitance),
        ac_row(10e6, *sides(phase10), capacitance),
        ac_row(22e6, *sides(phase22), capacitance),
        columns(1e6, -DRIVE * (go + go_common), DRIVE * (go - go_common)),
    )


def ac(rows: tuple[Array, Array, Array, Array], reference: float = REFERENCE_OHM) -> Figures:
    low, middle, high, go_row = rows
    return ac_figures(low, middle, high, go_row, reference, TYPICAL_PHASE22)


def ac_folder(folder: Path, log: str = LOG) -> Path:
    for name, row in zip(AC_FILES + (GO_FILE,), ac_rows()):
        write_rows(folder / name, row)
    (folder / RUN_LOG).write_text(log)
    typical = folder / "ota_typical.toml"
    typical.write_text(f"[ota_ac]\nphase22_deg = {TYPICAL_PHASE22}\n")
    return typical


# ota_ac figures

def test_ac_figures() -> None:
    found = ac(ac_rows()).values
    assert list(found) == ["g_us", "phase10_deg", "phase22_deg", "phase22_change_deg", "go_us", "go_pct",
                           "g_over_go", "cin_ff", "g_r", "g_one_side_us", "go_one_side_us", "go_one_side_pct",
                           "cm_conversion_pct", "go_cm_conversion_pct"]
    assert found["g_us"] == pytest.approx(100, rel=1e-12)
    assert found["go_us"] == pytest.approx(1, rel=1e-12)
    assert found["go_pct"] == pytest.approx(1, rel=1e-12)
    assert found["g_over_go"] == pytest.approx(100, rel=1e-12)
    assert found["cin_ff"] == pytest.approx(50, rel=1e-12)
    assert found["g_r"] == pytest.approx(0.26392, rel=1e-12)
    assert found["g_one_side_us"] == pytest.approx(100, rel=1e-12)
    assert found["go_one_side_pct"] == pytest.approx(1, rel=1e-12)
    assert found["cm_conversion_pct"] == pytest.approx(0, abs=1e-12)
    assert found["go_cm_conversion_pct"] == pytest.approx(0, abs=1e-12)


def test_unequal_sides() -> None:
    """53 and -47 uA out of the outputs, then -0.85 and +0.15 uA in the go run."""
    capacitance = -1e-7 * 1j
    lead = cmath.rect(1, math.radians(2))
    common = cmath.rect(3e-6, math.radians(40))
    low = columns(1e6, 53e-6, -47e-6, capacitance)
    middle = columns(10e6, 50e-6 * lead + common, -50e-6 * lead + common, capacitance)
    high = columns(22e6, 50e-6 * lead + common, -50e-6 * lead + common, capacitance)
    go_row = columns(1e6, -0.85e-6, 0.15e-6)
    found = ac_figures(low, middle, high, go_row, REFERENCE_OHM, 0.0).values
    assert found["g_us"] == pytest.approx(100, rel=1e-12)
    assert found["phase10_deg"] == pytest.approx(2, rel=1e-12)
    assert found["phase22_deg"] == pytest.approx(2, rel=1e-12)
    assert found["go_us"] == pytest.approx(1, rel=1e-12)
    assert found["go_pct"] == pytest.approx(1, rel=1e-12)
    assert found["g_over_go"] == pytest.approx(100, rel=1e-12)
    assert found["g_r"] == pytest.approx(0.26392, rel=1e-12)
    assert found["g_one_side_us"] == pytest.approx(106, rel=1e-12)
    assert found["go_one_side_us"] == pytest.approx(1.7, rel=1e-12)
    assert found["go_one_side_pct"] == pytest.approx(100 * 1.7 / 106, rel=1e-12)
    assert found["cm_conversion_pct"] == pytest.approx(6, rel=1e-12)
    assert found["go_cm_conversion_pct"] == pytest.approx(0.7, rel=1e-12)


@pytest.mark.parametrize("common, go_common", [(3e-6, 0.4e-6), (-3e-6, -0.4e-6)])
def test_one_side_is_difference_plus_common(common: float, go_common: float) -> None:
    found = ac(ac_rows(go=0.5e-6, common=common, go_common=go_common)).values
    assert found["g_us"] == pytest.approx(100, rel=1e-12)
    assert found["go_pct"] == pytest.approx(0.5, rel=1e-12)
    assert found["g_one_side_us"] == pytest.approx(100 + common * 1e6, rel=1e-12)
    assert found["go_one_side_us"] == pytest.approx(0.5 + go_common * 1e6, rel=1e-12)
    assert found["cm_conversion_pct"] == pytest.approx(common * 1e6, rel=1e-12)
    assert found["go_cm_conversion_pct"] == pytest.approx(go_common * 1e6, rel=1e-12)
    one_side = (0.5 + go_common * 1e6) / (100 + common * 1e6)
    assert found["go_one_side_pct"] == pytest.approx(100 * one_side, rel=1e-12)


def test_known_sine() -> None:
    """50 uA peak in phase at 1 MHz, then leading by 3 degrees at 10 MHz: G of 100 uS and a phase of +3."""
    amplitude, lead = 50e-6, math.radians(3)
    _, _, high, go_row = ac_rows()
    low = np.array([1e6, amplitude, 0.0, 1e6, -amplitude, 0.0, 1e6, 0.0, -1e-8])
    middle = np.array([1e7, amplitude * math.cos(lead), amplitude * math.sin(lead),
                       1e7, -amplitude * math.cos(lead), -amplitude * math.sin(lead), 1e7, 0.0, -1e-7])
    found = ac_figures(low, middle, high, go_row, REFERENCE_OHM, 0.0).values
    assert found["g_us"] == pytest.approx(100, rel=1e-12)
    assert found["phase10_deg"] == pytest.approx(3, rel=1e-12)
    assert found["cin_ff"] == pytest.approx(1e-7 / DRIVE / (2 * math.pi * 1e7) * 1e15, rel=1e-12)


@pytest.mark.parametrize("go, outside", [(1.01e-6, True), (0.99e-6, False), (-1.01e-6, True), (-0.99e-6, False)])
def test_go_pct_bound(go: float, outside: bool) -> None:
    found = ac(ac_rows(go=go)).values["go_pct"]
    assert found == pytest.approx(go * 1e6, rel=1e-9)
    assert (abs(found) > 1) is outside


@pytest.mark.parametrize("phase22, outside", [(1.01, True), (0.99, False), (-0.01, True), (0.01, False)])
def test_phase22_change_bound(phase22: float, outside: bool) -> None:
    found = ac(ac_rows(phase22=phase22)).values["phase22_change_deg"]
    assert found == pytest.approx(phase22 - TYPICAL_PHASE22, abs=1e-9)
    assert (abs(found) > 0.5) is outside


@pytest.mark.parametrize("capacitance, outside", [(100.5e-15, True), (99.5e-15, False)])
def test_cin_bound(capacitance: float, outside: bool) -> None:
    found = ac(ac_rows(capacitance=capacitance)).values["cin_ff"]
    assert found == pytest.approx(capacitance * 1e15, rel=1e-9)
    assert (found > 100) is outside


def test_ratio_left_out_for_small_go() -> None:
    kept = ac(ac_rows(go=1.01e-4 * 100e-6))
    assert kept.values["g_over_go"] == pytest.approx(1 / 1.01e-4, rel=1e-9)
    assert kept.notes == ()
    dropped = ac(ac_rows(go=0.99e-4 * 100e-6))
    assert "g_over_go" not in dropped.values
    assert dropped.values["go_pct"] == pytest.approx(0.0099, rel=1e-9)
    assert "g_over_go" in dropped.notes[0]


def test_negative_go_kept_signed() -> None:
    found = ac(ac_rows(go=-0.5e-6)).values
    assert found["go_us"] == pytest.approx(-0.5, rel=1e-12)
    assert found["g_over_go"] == pytest.approx(-200, rel=1e-12)


@pytest.mark.parametrize("gain", [0.0, -100e-6])
def test_gain_not_positive(gain: float) -> None:
    with pytest.raises(PostError, match="must be positive"):
        ac(ac_rows(gain=gain))


def test_one_side_gain_not_positive() -> None:
    with pytest.raises(PostError, match="OUT_P alone .* must be positive"):
        ac(ac_rows(common=-100e-6))


def test_reference_not_positive() -> None:
    with pytest.raises(PostError, match="not a resistance"):
        ac(ac_rows(), reference=0.0)


@pytest.mark.parametrize("error, passes", [(0.5e-6, True), (2e-6, False)])
@pytest.mark.parametrize("column", [0, 3, 6])
def test_frequency_column(column: int, error: float, passes: bool) -> None:
    rows = ac_rows()
    rows[1][column] *= 1 + error
    if passes:
        ac(rows)
        return
    with pytest.raises(PostError, match="the 10 MHz row: the frequency column"):
        ac(rows)


@pytest.mark.parametrize("column", [0, 3])
def test_go_frequency(column: int) -> None:
    rows = ac_rows()
    rows[3][column] = 10e6
    with pytest.raises(PostError, match="the go row"):
        ac(rows)


def test_short_ac_row() -> None:
    low, middle, high, go_row = ac_rows()
    with pytest.raises(PostError, match="expected 9 columns, found 8"):
        ac((low[:8], middle, high, go_row))


def test_one_sided_rows() -> None:
    """Rows of the bench that wrote i(vout_p) alone."""
    low, middle, high, go_row = ac_rows()
    kept = [0, 1, 2, 6, 7, 8]
    with pytest.raises(PostError, match="the 1 MHz row: expected 9 columns, found 6"):
        ac((low[kept], middle[kept], high[kept], go_row))
    with pytest.raises(PostError, match="the go row: expected 6 columns, found 3"):
        ac((low, middle, high, go_row[:3]))


# ota_ac run folder

def test_ac_folder(tmp_path: Path) -> None:
    typical = ac_folder(tmp_path)
    assert post_ac(tmp_path, typical).values["g_us"] == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("name", AC_FILES + (GO_FILE, RUN_LOG))
def test_ac_file_missing(tmp_path: Path, name: str) -> None:
    typical = ac_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PostError, match="is missing"):
        post_ac(tmp_path, typical)


@pytest.mark.parametrize("name", ["supply_ua", "reference_ohm"])
def test_log_line_missing(tmp_path: Path, name: str) -> None:
    log = "".join(line for line in LOG.splitlines(keepends=True) if not line.startswith(name))
    typical = ac_folder(tmp_path, log)
    with pytest.raises(PostError, match=f"no printed value of {name}"):
        post_ac(tmp_path, typical)


@pytest.mark.parametrize("line", ["supply_ua = 7.797800e+01\n", "reference_ohm = 2.639200e+03\n"])
def test_log_line_twice(tmp_path: Path, line: str) -> None:
    typical = ac_folder(tmp_path, LOG + line)
    with pytest.raises(PostError, match="2 times"):
        post_ac(tmp_path, typical)


def test_log_value_garbled(tmp_path: Path) -> None:
    typical = ac_folder(tmp_path, LOG.replace("2.639200e+03", "2.639200e+03 ohm"))
    with pytest.raises(PostError, match="is not a number"):
        post_ac(tmp_path, typical)


@pytest.mark.parametrize("entry", ["2.2e+07x", "nan", "inf", "--1e6"])
def test_ac_number_garbled(tmp_path: Path, entry: str) -> None:
    typical = ac_folder(tmp_path)
    path = tmp_path / AC_FILES[2]
    fields = path.read_text().split()
    path.write_text(" ".join([entry] + fields[1:]) + "\n")
    with pytest.raises(PostError, match="not a finite number"):
        post_ac(tmp_path, typical)


@pytest.mark.parametrize("entry", ["-4.7e-05uA", "-4.7e--05", "nan"])
@pytest.mark.parametrize("name", [AC_FILES[0], GO_FILE])
def test_negative_side_garbled(tmp_path: Path, name: str, entry: str) -> None:
    typical = ac_folder(tmp_path)
    path = tmp_path / name
    fields = path.read_text().split()
    fields[4] = entry
    path.write_text(" ".join(fields) + "\n")
    with pytest.raises(PostError, match="not a finite number"):
        post_ac(tmp_path, typical)


def test_ac_short_row_in_file(tmp_path: Path) -> None:
    typical = ac_folder(tmp_path)
    path = tmp_path / AC_FILES[0]
    path.write_text(" ".join(path.read_text().split()[:8]) + "\n")
    with pytest.raises(PostError, match="expected 9 columns, found 8"):
        post_ac(tmp_path, typical)


@pytest.mark.parametrize("name, found", [(AC_FILES[0], 6), (AC_FILES[1], 6), (AC_FILES[2], 6), (GO_FILE, 3)])
def test_ac_file_of_one_side(tmp_path: Path, name: str, found: int) -> None:
    """A run folder of the bench that wrote i(vout_p) alone."""
    typical = ac_folder(tmp_path)
    path = tmp_path / name
    fields = path.read_text().split()
    kept = fields[:3] + fields[6:]
    path.write_text(" ".join(kept) + "\n")
    with pytest.raises(PostError, match=f"expected {found + 3} columns, found {found}"):
        post_ac(tmp_path, typical)


def test_ac_two_rows(tmp_path: Path) -> None:
    typical = ac_folder(tmp_path)
    path = tmp_path / GO_FILE
    path.write_text(path.read_text() * 2)
    with pytest.raises(PostError, match="2 rows, not one"):
        post_ac(tmp_path, typical)


def test_ac_empty_file(tmp_path: Path) -> None:
    typical = ac_folder(tmp_path)
    (tmp_path / AC_FILES[1]).write_text("")
    with pytest.raises(PostError, match="no rows"):
        post_ac(tmp_path, typical)


# typical phase

def test_typical_phase(tmp_path: Path) -> None:
    path = tmp_path / "ota_typical.toml"
    path.write_text("[ota_ac]\nphase22_deg = 0.47\n")
    assert typical_phase(path) == 0.47


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[ota_hd3]\nphase22_deg = 0.47\n", r"no table \[ota_ac\]"),
    ("[ota_ac]\nphase10_deg = 0.47\n", "has no phase22_deg"),
    ("[ota_ac]\nphase22_deg = \"0.47\"\n", "not a finite number"),
    ("[ota_ac]\nphase22_deg = nan\n", "not a finite number"),
    ("[ota_ac\nphase22_deg = 0.47\n", "can't be read"),
])
def test_typical_phase_refused(tmp_path: Path, text: str | None, message: str) -> None:
    path = tmp_path / "ota_typical.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PostError, match=message):
        typical_phase(path)


# ota_cm_step waveforms

# steps of 0.2 to 0.5 ns in whole picoseconds, so knots and window edges fall on the grid exactly
STEPS_PS = (500, 200, 350, 450)


def cm_time(end_ps: int = 3_000_000, knots_ps: tuple[int, ...] = ()) -> Array:
    count = end_ps // sum(STEPS_PS) * len(STEPS_PS) + 1
    grid = np.concatenate(([0], np.cumsum(np.resize(STEPS_PS, count))))
    grid = np.union1d(grid[grid < end_ps], (end_ps,) + knots_ps)
    return grid.astype(np.float64) / 1e12


def second_order(overshoot_pct: float, size: float = 0.01, initial: float = 0.6,
                 end_ps: int = 3_000_000) -> tuple[Array, Array]:
    """A damped second-order step at 100 ns with the given overshoot, at 5 MHz natural frequency."""
    logarithm = math.log(overshoot_pct / 100)
    damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    natural = 2 * math.pi * 5e6
    damped = natural * math.sqrt(1 - damping ** 2)
    time = cm_time(end_ps)
    since = np.maximum(time - 100e-9, 0.0)
    envelope = np.exp(-damping * natural * since)
    response = 1 - envelope * (np.cos(damped * since) + damping / math.sqrt(1 - damping ** 2)
                               * np.sin(damped * since))
    return time, initial + size * response


def two_peaks(first: float, second: float, size: float = 0.01) -> tuple[Array, Array]:
    """A step at 100 ns with two bumps past the final value, and a larger one before the step."""
    initial, final = 0.6, 0.6 + size
    knots_ps = (0, 50_000, 60_000, 100_000, 150_000, 200_000, 300_000, 350_000, 3_000_000)
    levels = (initial, initial + 3 * size, initial, initial, final + first, final, final + second, final, final)
    time = cm_time(knots_ps=knots_ps)
    return time, np.interp(time, np.array(knots_ps) / 1e12, levels)


# ota_cm_step figures

@pytest.mark.parametrize("overshoot, outside", [(25.5, True), (24.5, False)])
@pytest.mark.parametrize("size", [0.01, -0.01])
def test_overshoot_bound(overshoot: float, outside: bool, size: float) -> None:
    found = cm_figures(*second_order(overshoot, size)).values
    assert found["cm_initial_v"] == pytest.approx(0.6, abs=1e-12)
    assert found["cm_final_v"] == pytest.approx(0.6 + size, abs=1e-9)
    assert found["cm_overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert (found["cm_overshoot_pct"] > 25) is outside


@pytest.mark.parametrize("first, second", [(0.003, 0.002), (0.002, 0.003)])
def test_greatest_peak(first: float, second: float) -> None:
    found = cm_figures(*two_peaks(first, second)).values
    assert found["cm_overshoot_pct"] == pytest.approx(30, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-0.003, -0.002), (-0.002, -0.003)])
def test_least_peak_for_a_step_down(first: float, second: float) -> None:
    found = cm_figures(*two_peaks(first, second, size=-0.01)).values
    assert found["cm_overshoot_pct"] == pytest.approx(30, rel=1e-9)


def test_monotone_settling() -> None:
    time = cm_time()
    value = 0.6 + 0.01 * (1 - np.exp(-np.maximum(time - 100e-9, 0) / 20e-9))
    found = cm_figures(time, value).values
    assert found["cm_overshoot_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("size, passes", [(1.1e-3, True), (0.9e-3, False), (-1.1e-3, True), (-0.9e-3, False)])
def test_smallest_step(size: float, passes: bool) -> None:
    waveform = second_order(10, size)
    if passes:
        cm_figures(*waveform)
        return
    with pytest.raises(PostError, match="did not follow"):
        cm_figures(*waveform)


@pytest.mark.parametrize("count, passes", [(10, True), (9, False)])
def test_window_points(count: int, passes: bool) -> None:
    time, value = second_order(10)
    kept = (time < 80e-9) | (time > 99e-9)
    sparse = np.linspace(80e-9, 99e-9, count)
    time = np.sort(np.concatenate((time[kept], sparse)))
    value = np.interp(time, *second_order(10))
    if passes:
        cm_figures(time, value)
        return
    with pytest.raises(PostError, match=f"holds {count} points"):
        cm_figures(time, value)


@pytest.mark.parametrize("end_ps, passes", [(2_990_000, True), (2_989_000, False)])
def test_cm_stops_early(end_ps: int, passes: bool) -> None:
    waveform = second_order(10, end_ps=end_ps)
    if passes:
        cm_figures(*waveform)
        return
    with pytest.raises(PostError, match="short of 2.99 us"):
        cm_figures(*waveform)


def test_cm_starts_late() -> None:
    time, value = second_order(10)
    kept = time > 81e-9
    with pytest.raises(PostError, match="after the initial window opens"):
        cm_figures(time[kept], value[kept])


def test_cm_time_not_rising() -> None:
    time, value = second_order(10)
    time[500] = time[499]
    with pytest.raises(PostError, match="does not rise"):
        cm_figures(time, value)


def test_cm_folder(tmp_path: Path) -> None:
    write_rows(tmp_path / CM_FILE, np.column_stack(second_order(20)))
    assert post_cm_step(tmp_path).values["cm_overshoot_pct"] == pytest.approx(20, abs=0.05)


def test_cm_file_missing(tmp_path: Path) -> None:
    with pytest.raises(PostError, match="is missing"):
        post_cm_step(tmp_path)


def test_cm_short_row(tmp_path: Path) -> None:
    write_rows(tmp_path / CM_FILE, np.column_stack(second_order(20)))
    with (tmp_path / CM_FILE).open("a") as file:
        file.write("3.0000000000e-06\n")
    with pytest.raises(PostError, match="expected 2 columns, found 1"):
        post_cm_step(tmp_path)


# ota_hd3 waveforms

def hd_wave(hd3: float, hd2: float = -60.0, step: float = 1e-9, end: float = 7e-6) -> tuple[Array, Array]:
    """A 1 MHz sine with its second and third harmonics at the given levels, disturbed before 2 us."""
    time = np.arange(round(end / step) + 1, dtype=np.float64) * step
    omega = 2 * math.pi * 1e6
    value = (
        4e-6
        + 20e-6 * np.sin(omega * time + 0.3)
        + 20e-6 * 10 ** (hd2 / 20) * np.sin(2 * omega * time + 0.7)
        + 20e-6 * 10 ** (hd3 / 20) * np.sin(3 * omega * time + 1.1)
        + np.where(time < 2e-6 - step / 2, 5e-6, 0.0)
    )
    return time, value


# ota_hd3 figures

@pytest.mark.parametrize("hd3, outside", [(-39.9, True), (-40.1, False)])
def test_hd3_bound(hd3: float, outside: bool) -> None:
    found = hd_figures(*hd_wave(hd3)).values
    assert list(found) == ["hd3_dbc", "hd2_dbc"]
    assert found["hd3_dbc"] == pytest.approx(hd3, abs=1e-6)
    assert found["hd2_dbc"] == pytest.approx(-60, abs=1e-6)
    assert (found["hd3_dbc"] > -40) is outside


@pytest.mark.parametrize("shift, passes", [(0.5e-12, True), (2e-12, False)])
def test_hd_grid_uniform(shift: float, passes: bool) -> None:
    time, value = hd_wave(-50)
    time[3000] += shift
    if passes:
        hd_figures(time, value)
        return
    with pytest.raises(PostError, match="not uniform"):
        hd_figures(time, value)


def test_hd_grid_step() -> None:
    with pytest.raises(PostError, match="steps by 1.002 ns"):
        hd_figures(*hd_wave(-50, step=1.002e-9))


@pytest.mark.parametrize("start, end", [(0.0, 6.9e-6), (2.5e-6, 7e-6)])
def test_hd_grid_short(start: float, end: float) -> None:
    time, value = hd_wave(-50)
    kept = (time > start - 0.5e-9) & (time < end + 0.5e-9)
    with pytest.raises(PostError, match="does not cover the window"):
        hd_figures(time[kept], value[kept])


def test_hd_no_fundamental() -> None:
    time, _ = hd_wave(-50)
    with pytest.raises(PostError, match="no fundamental"):
        hd_figures(time, np.zeros_like(time))


def test_hd_folder(tmp_path: Path) -> None:
    write_rows(tmp_path / HD_FILE, np.column_stack(hd_wave(-45)))
    assert post_hd3(tmp_path).values["hd3_dbc"] == pytest.approx(-45, abs=1e-3)


def test_hd_number_garbled(tmp_path: Path) -> None:
    write_rows(tmp_path / HD_FILE, np.column_stack(hd_wave(-45)))
    lines = (tmp_path / HD_FILE).read_text().splitlines()
    lines[10] = lines[10].replace("e-", "e--", 1)
    (tmp_path / HD_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="line 11"):
        post_hd3(tmp_path)


def test_hd_file_missing(tmp_path: Path) -> None:
    with pytest.raises(PostError, match="is missing"):
        post_hd3(tmp_path)


# command line

def test_no_run_folder(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["ota_hd3"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unknown_bench() -> None:
    with pytest.raises(SystemExit) as stopped:
        main(["ota_dc"])
    assert stopped.value.code != 0


def run_post(folder: Path, bench: str) -> subprocess.CompletedProcess[str]:
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typical")
    return subprocess.run([sys.executable, "-m", "eritile.bench_post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_command_line(tmp_path: Path) -> None:
    write_rows(tmp_path / CM_FILE, np.column_stack(second_order(20)))
    result = run_post(tmp_path, "ota_cm_step")
    assert result.returncode == 0, result.stderr
    printed = {name: value for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(printed) == ["cm_initial_v", "cm_final_v", "cm_overshoot_pct"]
    assert float(printed["cm_overshoot_pct"]) == pytest.approx(20, abs=0.05)


def test_command_line_failure(tmp_path: Path) -> None:
    write_rows(tmp_path / CM_FILE, np.column_stack(second_order(20, end_ps=2_500_000)))
    result = run_post(tmp_path, "ota_cm_step")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("ota_cm_step at typical: ")
