from __future__ import annotations

from pathlib import Path

import pytest

from eritile.pdk import kit_root
from eritile import spice
from eritile.spice import SpiceError, parse_number, printed_value, run_ngspice, simulate

DIVIDER = """resistive divider
R1 top middle 1k
R2 middle 0 3k
V1 top 0 DC 2
.control
op
let half = v(middle)
print half
.endc
.end
"""


# numbers

@pytest.mark.parametrize(
    "text, value",
    [("2.5u", 2.5e-6), ("40E-18", 40e-18), ("1meg", 1e6), ("1m", 1e-3), ("-3", -3.0), (".5f", 0.5e-15)],
)
def test_number(text: str, value: float) -> None:
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5E-1x5", "2.5um", "", "u", "1e"])
def test_garbled_number(text: str) -> None:
    with pytest.raises(ValueError):
        parse_number(text)


# printed values

def test_printed_value() -> None:
    assert printed_value("No. of Data Rows : 1\ncapacitance = 9.775000e-15\n", "capacitance") == 9.775e-15


def test_value_missing() -> None:
    with pytest.raises(SpiceError, match="no printed value"):
        printed_value("No. of Data Rows : 1\n", "capacitance")


@pytest.mark.parametrize("text", ["9.7x5e-15", "1.0e-15,2.0e-15", "nan", ""])
def test_garbled_value(text: str) -> None:
    with pytest.raises(SpiceError):
        printed_value(f"capacitance = {text}\n", "capacitance")


def test_value_printed_twice() -> None:
    with pytest.raises(SpiceError, match="2 times"):
        printed_value("capacitance = 1e-15\ncapacitance = 2e-15\n", "capacitance")


# ngspice runs

def test_divider(tmp_path: Path) -> None:
    assert simulate(DIVIDER, tmp_path, kit_root(), ["half"]) == {"half": pytest.approx(1.5, rel=1e-9)}
    assert (tmp_path / ".spiceinit").is_file()


THREADS = """thread count
R1 top 0 1k
V1 top 0 DC 1
.control
op
if $?num_threads
  echo threads = $num_threads
else
  echo threads = unset
end
.endc
.end
"""


def threads(output: str) -> str:
    lines = [line.split("=", 1)[1].strip() for line in output.splitlines() if line.startswith("threads =")]
    assert len(lines) == 1, output
    return lines[0]


def test_one_thread(tmp_path: Path) -> None:
    run = run_ngspice(THREADS, tmp_path, kit_root())
    assert threads(run.output) == "1"
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


def test_thread_line_removed(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(spice, "SINGLE_THREAD", "* no thread setting")
    run = run_ngspice(THREADS, tmp_path, kit_root())
    assert threads(run.output) != "1"


def test_deck_that_errors(tmp_path: Path) -> None:
    deck = DIVIDER.replace("R2 middle 0 3k", "X2 middle 0 nosuchcell")
    with pytest.raises(SpiceError, match="exited with"):
        simulate(deck, tmp_path, kit_root(), ["half"])


def test_error_in_control_section(tmp_path: Path) -> None:
    deck = DIVIDER.replace("let half = v(middle)", "let half = v(middle)/0")
    with pytest.raises(SpiceError, match="errors"):
        simulate(deck, tmp_path, kit_root(), ["half"])


def test_value_not_printed(tmp_path: Path) -> None:
    with pytest.raises(SpiceError, match="no printed value of quarter"):
        simulate(DIVIDER, tmp_path, kit_root(), ["quarter"])


def test_missing_kit(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        simulate(DIVIDER, tmp_path / "run", tmp_path / "nokit", ["half"])
