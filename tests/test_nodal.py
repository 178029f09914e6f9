from __future__ import annotations

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eritile.nodal import (
    RIPPLE_LIMIT,
    ComplexArray,
    FloatArray,
    NodalError,
    Ota,
    Reference,
    Transfer,
    dc_gain,
    ideal,
    ladder,
    main,
    measure,
    response,
)

ROOT = Path(__file__).resolve().parents[1]


def shaped(first: float, second: float) -> Transfer:
    """A steep low-pass with two stopband peaks, at omega 3 and 7, given in dB under the DC gain."""

    def transfer(omega: FloatArray) -> ComplexArray:
        bump = [10 ** (-height / 20) * np.exp(-(np.log(np.maximum(omega, 1e-9) / centre) / 0.05) ** 2)
                for height, centre in ((first, 3.0), (second, 7.0))]
        result: ComplexArray = (0.5 * (1 / np.sqrt(1 + omega ** 48) + bump[0] + bump[1])).astype(np.complex128)
        return result

    return transfer


def flat(omega: FloatArray) -> ComplexArray:
    return np.full(omega.shape, 0.5, dtype=np.complex128)


# ideal ladder

def test_ideal() -> None:
    figures = response(0.0, 0.0)
    assert figures.dc_gain == pytest.approx(0.5, abs=1e-12)
    assert figures.ripple_db == pytest.approx(0.25, abs=0.01)
    assert figures.f3db == pytest.approx(1.0, rel=0.005)
    assert figures.stopband_db == pytest.approx(35.0, abs=0.5)
    assert figures.f3db_shift == 0.0


def test_ideal_edge() -> None:
    reference = ideal()
    assert reference.edge == pytest.approx(0.8167, abs=1e-3)
    assert reference.f3db == pytest.approx(0.9995, abs=1e-4)


# plan figures measured again

def ideal_ripple() -> float:
    return response(0.0, 0.0).ripple_db


def test_go_hundred() -> None:
    figures = response(0.0, 0.01)
    assert figures.ripple_db - ideal_ripple() == pytest.approx(0.175, abs=0.003)
    assert figures.f3db_shift_pct == pytest.approx(-0.766, abs=0.005)
    assert round(figures.f3db_shift_pct, 1) == -0.8


@pytest.mark.xfail(strict=True, reason="the plan gives a ripple rise of 0.17 dB at G/go = +100")
def test_go_hundred_plan_ripple() -> None:
    assert round(response(0.0, 0.01).ripple_db - ideal_ripple(), 2) == 0.17


def test_lead_of_one_degree() -> None:
    figures = response(1.0, 0.0)
    assert figures.f3db_shift_pct == pytest.approx(-1.028, abs=0.005)
    assert round(figures.f3db_shift_pct) == -1


def test_lag_of_eleven_degrees() -> None:
    assert response(-11.0, 0.0).ripple_db == pytest.approx(1.957, abs=0.003)


@pytest.mark.xfail(strict=True, reason="the plan gives 1.9 dB of ripple for 11 degrees of lag at 22 MHz")
def test_lag_of_eleven_degrees_plan() -> None:
    assert round(response(-11.0, 0.0).ripple_db, 1) == 1.9


# sense

@pytest.mark.parametrize("phase, go_ratio, sign", [(1.0, 0.0, -1), (-1.0, 0.0, 1), (0.0, 0.01, -1), (0.0, -0.01, 1)])
def test_shift_sense(phase: float, go_ratio: float, sign: int) -> None:
    assert math.copysign(1, response(phase, go_ratio).f3db_shift) == sign


def test_reference_frequency() -> None:
    at_ten = response(1.0, 0.0, reference=10e6)
    at_twenty_two = response(2.2, 0.0)
    assert at_ten.f3db == pytest.approx(at_twenty_two.f3db, rel=1e-12)
    assert at_ten.ripple_db == pytest.approx(at_twenty_two.ripple_db, rel=1e-12)


@pytest.mark.parametrize("first, second", [(30.0, 36.0), (36.0, 30.0)])
def test_greatest_stopband_peak(first: float, second: float) -> None:
    figures = measure(shaped(first, second), Reference(1.0, 0.8))
    assert figures.stopband_db == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_ripple_takes_both_extremes(first: float, second: float) -> None:
    def transfer(omega: FloatArray) -> ComplexArray:
        wave = np.where(omega < 0.3, 10 ** (first / 20), 10 ** (-second / 20))
        result: ComplexArray = (0.5 * wave / np.sqrt(1 + omega ** 48)).astype(np.complex128)
        return result

    assert measure(transfer, Reference(1.0, 0.8)).ripple_db == pytest.approx(0.4, abs=0.01)


# the 0.6 dB limit

@pytest.mark.parametrize("phase, meets", [(3.00, True), (3.10, False), (-3.25, True), (-3.35, False)])
def test_ripple_limit(phase: float, meets: bool) -> None:
    figures = response(phase, 0.0)
    assert (figures.ripple_db <= RIPPLE_LIMIT) == meets
    assert figures.meets_ripple == meets
    assert abs(figures.ripple_db - RIPPLE_LIMIT) < 0.01


# refused input

@pytest.mark.parametrize("phase, go_ratio", [(math.nan, 0.0), (math.inf, 0.0), (0.0, math.nan), (0.0, -math.inf)])
def test_non_finite(phase: float, go_ratio: float) -> None:
    with pytest.raises(NodalError, match="finite"):
        response(phase, go_ratio)


@pytest.mark.parametrize("reference", [0.0, -22e6, math.nan])
def test_bad_reference(reference: float) -> None:
    with pytest.raises(NodalError, match="reference frequency"):
        Ota(1.0, 0.0, reference)


@pytest.mark.parametrize("go_ratio, stable", [(-0.18, True), (-0.19, False), (-0.3, False)])
def test_negative_go_oscillates(go_ratio: float, stable: bool) -> None:
    if stable:
        assert ladder(Ota(0.0, go_ratio))(np.ones(1)).shape == (1,)
        return
    with pytest.raises(NodalError, match="oscillates"):
        response(0.0, go_ratio)


def test_flat_response() -> None:
    with pytest.raises(NodalError, match="never falls"):
        measure(flat, Reference(1.0, 0.8))


def test_falls_before_sweep() -> None:
    def early(omega: FloatArray) -> ComplexArray:
        result: ComplexArray = np.where(omega > 0, 0.1, 0.5).astype(np.complex128)
        return result

    with pytest.raises(NodalError, match="already below"):
        measure(early, Reference(1.0, 0.8))


def test_non_finite_response() -> None:
    def broken(omega: FloatArray) -> ComplexArray:
        result: ComplexArray = np.where(omega > 2, np.nan, 0.5).astype(np.complex128)
        return result

    assert dc_gain(broken) == 0.5
    with pytest.raises(NodalError, match="not finite"):
        measure(broken, Reference(1.0, 0.8))


# command

def test_command(capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["--phase22", "0.42", "--go-ratio", "-0.0006"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "ripple_db = 0.2913"
    assert lines[1] == "f3db_shift_pct = -0.385"
    assert lines[2] == "stopband_db = 35.05"
    assert lines[3].endswith("(met)")


def test_command_over_limit(capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["--phase22", "3.1", "--go-ratio", "0"]) == 1
    assert "(exceeded)" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    ["--phase22", "abc", "--go-ratio", "0"],
    ["--phase22", "0.4"],
    ["--go-ratio", "0.001"],
])
def test_command_bad_argument(arguments: list[str]) -> None:
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code != 0


@pytest.mark.parametrize("arguments", [["--phase22", "nan", "--go-ratio", "0"], ["--phase22", "0", "--go-ratio", "-0.3"]])
def test_command_refused(arguments: list[str], capsys: pytest.CaptureFixture[str]) -> None:
    assert main(arguments) == 1
    assert capsys.readouterr().err.startswith("nodal: ")


def test_module_entry() -> None:
    run = subprocess.run([sys.executable, "-m", "eritile.nodal", "--phase22", "0.42", "--go-ratio", "-0.0006"],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("ripple_db = ")
    bad = subprocess.run([sys.executable, "-m", "eritile.nodal", "--phase22", "inf", "--go-ratio", "0"],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert bad.returncode != 0

