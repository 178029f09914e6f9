from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path
from typing import Sequence

import numpy as np
import pytest

from eritile import loop_gain
from eritile.bench_post import Array, PostError, read_rows
from eritile.loop_gain import (
    CURRENT_FILE,
    RETURN_NODE,
    VOLTAGE_FILE,
    LoopError,
    double_injection,
    loop_folder,
    margin_figures,
    open_loop,
)
from eritile.netlist import spice_deck
from eritile.pdk import kit_root
from eritile.spice import run_ngspice
from eritile.tiles.cgm_bias import cgm_bias

ROOT = Path(__file__).resolve().parents[1]


# opening the loop

def test_opened_schematic_moves_the_amplifier_drains() -> None:
    text = open_loop(spice_deck(cgm_bias()))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XMP4"][1] == RETURN_NODE
    assert lines["XMA2"][1] == RETURN_NODE
    assert lines["XMS"][1] == RETURN_NODE
    moved = [name for name, words in lines.items() if RETURN_NODE in words]
    assert sorted(moved) == ["XMA2", "XMP4", "XMS"]
    assert lines["XMP1_0"][2] == "VBP"
    assert lines["XCC"][1:3] == ["VDD", "VBP"]
    assert lines["XCM"][1:3] == ["ND", "VBP"]


EXTRACTED = """* cgm_bias, extracted
.subckt cgm_bias VSS VBN VCM VDD
X0 VBP__label1xt3 AD__label0xt0 VDD__label2xt1 VDD__label2xt0 sg13_lv_pmos ad=0.38p
+ pd=2.38u w=0.8u l=2u
X1 VDD__label2xt4 AD__label0xt1 VBP VDD__label2xt0 sg13_lv_pmos w=0.8u l=2u
X2 NG VBP__label1xt2 VDD VDD sg13_lv_pmos w=10u l=2u
C0 VBP__label1xt3 VSS 1f
R0 VBP VBP__label1xt3 2.5
.ends cgm_bias
"""


def test_opened_extraction_takes_pieces_and_continuations() -> None:
    lines = open_loop(EXTRACTED).splitlines()
    assert lines[2].split()[1] == RETURN_NODE and lines[2].endswith("pd=2.38u w=0.8u l=2u")
    assert lines[3].split()[3] == RETURN_NODE
    assert lines[4].split()[2] == "VBP__label1xt2"
    assert "C0 VBP__label1xt3 VSS 1f" in lines
    assert not any(line.startswith("+") for line in lines)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "defines cgm_bias 0 times"),
    (EXTRACTED + EXTRACTED, "defines cgm_bias 2 times"),
    (EXTRACTED.replace(".ends cgm_bias\n", ""), "has no .ends"),
    (EXTRACTED.replace("VBP", "VBQ"), "no MOS drain or source"),
    (EXTRACTED.replace("C0 ", f"C0 {RETURN_NODE} "), "already has a net"),
    ("+ w=1u\n" + EXTRACTED, "starts with a continuation"),
])
def test_open_loop_refused(text: str, message: str) -> None:
    with pytest.raises(LoopError, match=message):
        open_loop(text)


# double injection

FREQUENCY = np.logspace(1, 9, 161)


def injection_rows(forward_admittance: Array, return_admittance: Array,
                   transfer: Array) -> tuple[Array, Array]:
    """Both runs' wrdata rows for a cut between a forward side Y_B and a return side Y_A + G v_B."""
    returned = -(forward_admittance + transfer) / return_admittance
    forward = 1 / (1 - returned)
    voltage = np.column_stack([FREQUENCY, forward.real, forward.imag, FREQUENCY, (forward * returned).real,
                               (forward * returned).imag])
    node = 1 / (forward_admittance + return_admittance + transfer)
    crossing = (return_admittance + transfer) * node
    current = np.column_stack([FREQUENCY, crossing.real, crossing.imag])
    return voltage, current


def admittances() -> tuple[Array, Array, Array]:
    s = 2j * np.pi * FREQUENCY
    forward = 1e-6 + s * 5e-12
    returned = 2e-7 + s * 0.2e-12
    transfer = 3e-3 / (1 + s / (2 * np.pi * 2e6))
    return forward, returned, transfer


def test_double_injection_closed_form() -> None:
    """With a cut between Y_B and Y_A + G v_B the loop gain is G/(Y_A + Y_B), whatever the two sides load."""
    forward, returned, transfer = admittances()
    frequency, gain = double_injection(*injection_rows(forward, returned, transfer))
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(gain, transfer / (forward + returned), rtol=1e-9)


def test_double_injection_needs_matching_sweeps() -> None:
    voltage, current = injection_rows(*admittances())
    current[5, 0] *= 1.01
    with pytest.raises(PostError, match="different frequencies"):
        double_injection(voltage, current)
    with pytest.raises(PostError, match="frequency columns disagree"):
        shifted = voltage.copy()
        shifted[3, 3] *= 1.01
        double_injection(shifted, injection_rows(*admittances())[1])


def test_double_injection_column_count() -> None:
    voltage, current = injection_rows(*admittances())
    with pytest.raises(PostError, match="expected 6 columns"):
        double_injection(voltage[:, :3], current)


KNOWN_LOOP = """* known loop: forward side RB CB, VCCS g1 into R1 C1, VCCS g2 back to the return side RA CA
RB b 0 1meg
CB b 0 5p
G1 0 n b 0 2m
R1 n 0 100k
C1 n 0 0.8p
G2 a 0 n 0 30u
RA a 0 5meg
CA a 0 0.2p
Vloop b a dc 0 ac 1
Iloop 0 b dc 0 ac 0
.control
ac dec 20 10 1e9
wrdata loop_voltage.txt v(b) v(a)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 10 1e9
wrdata loop_current.txt i(vloop)
.endc
.end
"""


def test_known_loop_in_ngspice(tmp_path: Path) -> None:
    """The bench's two runs on a loop of linear elements give g1 Z1 g2 (ZA || ZB) at every frequency."""
    run_ngspice(KNOWN_LOOP, tmp_path, kit_root())
    frequency, gain = double_injection(read_rows(tmp_path / VOLTAGE_FILE, 6), read_rows(tmp_path / CURRENT_FILE, 3))
    s = 2j * np.pi * frequency
    first = 2e-3 / (1 / 100e3 + s * 0.8e-12)
    both = 1 / (1 / 1e6 + s * 5e-12 + 1 / 5e6 + s * 0.2e-12)
    assert np.allclose(gain, first * 30e-6 * both, rtol=1e-4)
    figures = margin_figures(frequency, gain).values
    print(figures)
    assert figures["crossings"] == 1


# margins

def two_pole_loop(margin: float, frequency: Array = np.logspace(1, 9, 1601), crossing: float = 1e6,
                  dominant: float = 1e3) -> tuple[Array, Array]:
    """A loop of two poles whose phase margin at its single crossing is the one given."""
    second = crossing / math.tan(math.radians(180 - margin - math.degrees(math.atan(crossing / dominant))))
    at_crossing = abs(1 / ((1 + 1j * crossing / dominant) * (1 + 1j * crossing / second)))
    gain: Array = 1 / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / second)) / at_crossing
    return frequency, gain


@pytest.mark.parametrize("margin", [44.9, 45.1, 60.0, 20.0])
def test_two_pole_margin(margin: float) -> None:
    figures = margin_figures(*two_pole_loop(margin)).values
    assert figures["margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossing_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["crossings"] == 1
    assert (figures["margin_deg"] >= 45) == (margin >= 45)


def shaped(levels: Sequence[tuple[float, float]], phases: Sequence[tuple[float, float]]) -> tuple[Array, Array]:
    """A loop gain whose magnitude in dB and phase in degrees run straight between the given points on log f."""
    frequency = np.logspace(1, 9, 801)
    exponent = np.log10(frequency)
    decibels = np.interp(exponent, [point for point, _ in levels], [value for _, value in levels])
    degrees = np.interp(exponent, [point for point, _ in phases], [value for _, value in phases])
    gain: Array = 10 ** (decibels / 20) * np.exp(1j * np.radians(degrees))
    return frequency, gain


# three crossings at 1e5, 1e6 and 1e7 Hz
THREE_CROSSINGS: list[tuple[float, float]] = [(1, 40), (5, 0), (5.5, -5), (6, 0), (6.5, 5), (7, 0), (9, -40)]


@pytest.mark.parametrize("first, last, least", [(-160, -130, 20), (-130, -160, 20)])
def test_least_margin_over_three_crossings(first: float, last: float, least: float) -> None:
    phases = [(1, 0), (5, first), (6, -145), (7, last), (9, -200)]
    figures = margin_figures(*shaped(THREE_CROSSINGS, phases))
    assert figures.values["margin_deg"] == pytest.approx(least, abs=0.5)
    assert figures.values["crossings"] == 3
    expected = 0.1 if first < last else 10.0
    assert figures.values["crossing_mhz"] == pytest.approx(expected, rel=0.02)
    assert "crosses unity 3 times" in figures.notes[0]


def test_crossing_up_then_down_refused() -> None:
    """A loop gain under unity at the low end that rises through it and falls again is no working bias loop."""
    levels = [(1, -10), (4, 10), (7, 10), (9, -30)]
    phases = [(1, 0), (4, -150), (7, -100), (9, -180)]
    with pytest.raises(PostError, match="not above unity"):
        margin_figures(*shaped(levels, phases))


def test_crossing_down_then_up_refused() -> None:
    levels = [(1, 30), (4, -10), (8, 10), (9, 5)]
    phases = [(1, 0), (4, -120), (9, -150)]
    with pytest.raises(PostError, match="does not reach its crossing"):
        margin_figures(*shaped(levels, phases))


def test_never_reaches_unity() -> None:
    with pytest.raises(PostError, match="not above unity"):
        margin_figures(*shaped([(1, -1), (9, -60)], [(1, 0), (9, -90)]))


def test_never_falls_below_unity() -> None:
    with pytest.raises(PostError, match="does not reach its crossing"):
        margin_figures(*shaped([(1, 60), (9, 1)], [(1, 0), (9, -90)]))


def test_positive_feedback_refused() -> None:
    frequency, gain = two_pole_loop(60)
    with pytest.raises(PostError, match="feeds back positively"):
        margin_figures(frequency, -gain)


def test_zero_or_infinite_gain_refused() -> None:
    frequency, gain = two_pole_loop(60)
    gain[10] = 0
    with pytest.raises(PostError, match="zero or not finite"):
        margin_figures(frequency, gain)


def test_short_sweep_refused() -> None:
    frequency, gain = two_pole_loop(60, np.logspace(1, 9, 5))
    with pytest.raises(PostError, match="at least"):
        margin_figures(frequency, gain)


# run folder

def loop_run_folder(folder: Path, forward: Array, returned: Array, transfer: Array) -> None:
    voltage, current = injection_rows(forward, returned, transfer)
    np.savetxt(folder / VOLTAGE_FILE, voltage, fmt="%.12e")
    np.savetxt(folder / CURRENT_FILE, current, fmt="%.12e")
    (folder / "run.log").write_text("supply_ua = 1.388e+02\n")


def test_loop_folder(tmp_path: Path) -> None:
    forward, returned, transfer = admittances()
    loop_run_folder(tmp_path, forward, returned, transfer)
    figures = loop_folder(tmp_path).values
    assert figures["supply_ua"] == pytest.approx(138.8)
    expected = margin_figures(FREQUENCY, transfer / (forward + returned)).values["margin_deg"]
    assert figures["margin_deg"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", [VOLTAGE_FILE, CURRENT_FILE, "run.log"])
def test_loop_folder_missing_file(tmp_path: Path, name: str) -> None:
    loop_run_folder(tmp_path, *admittances())
    (tmp_path / name).unlink()
    with pytest.raises(PostError, match="missing"):
        loop_folder(tmp_path)


def test_loop_folder_garbled(tmp_path: Path) -> None:
    loop_run_folder(tmp_path, *admittances())
    lines = (tmp_path / CURRENT_FILE).read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    (tmp_path / CURRENT_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="not a finite number"):
        loop_folder(tmp_path)


def test_loop_folder_supply_not_printed(tmp_path: Path) -> None:
    loop_run_folder(tmp_path, *admittances())
    (tmp_path / "run.log").write_text("no figures\n")
    with pytest.raises(PostError, match="supply_ua"):
        loop_folder(tmp_path)


# command line

def command(environment: dict[str, str], *arguments: str) -> subprocess.CompletedProcess[str]:
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "eritile.loop_gain", *arguments], cwd=ROOT,
                          env=clean | environment, capture_output=True, text=True, check=False)


def test_command_needs_the_signoff_files() -> None:
    result = command({"SIGNOFF_DIR": "/tmp"})
    assert result.returncode == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in result.stderr


def test_command_takes_one_bench_at_most() -> None:
    result = command({}, "benches/bias_loop.sp", "extra")
    assert result.returncode == 2
    assert "at most one argument" in result.stderr


def test_command_on_a_missing_bench(tmp_path: Path) -> None:
    result = command({"SIGNOFF_DIR": str(tmp_path)}, str(tmp_path / "nothing.sp"))
    assert result.returncode == 1
    assert "there is no bench deck" in result.stderr


def test_command_on_a_netlist_without_the_cell(tmp_path: Path) -> None:
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    result = command({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "defines cgm_bias 0 times" in result.stderr
    assert result.stdout == ""


def test_bench_deck_needs_an_end(tmp_path: Path) -> None:
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nV1 a 0 1\n")
    with pytest.raises(LoopError, match="does not end with .end"):
        loop_gain.bench_deck(tmp_path / "h", tmp_path / "c", bench)
