"""Loop gain of the bias loop by double injection at VBP, and its phase margin.

The cell is a black box to a bench deck, so the loop is opened in a copy of
its netlist: every MOS drain or source on VBP moves to LOOP_RETURN, which
leaves the amplifier's output (MP4, MA2 and the start-up pull MS) on one
side and the mirror gates with CC and CM on the other. benches/bias_loop.sp
puts a voltage source and a current source at that cut, and the two AC runs
give the loop gain by Middlebrook's method.
"""

from __future__ import annotations

import cmath
import math
import os
import re
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from eritile.bench_post import Array, Figures, PostError, contents, finished, logged_value, read_rows, report
from eritile.pdk import kit_root
from eritile.spice import SpiceError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_loop.sp"
CELL = "cgm_bias"
LOOP_NODE = "VBP"
RETURN_NODE = "LOOP_RETURN"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"
OPENED_FILE = "loop_cells.spice"
FREQUENCY_TOLERANCE = 1e-6
SMALLEST_POINTS = 10
LOW_PHASE_LIMIT = 90.0


class LoopError(RuntimeError):
    pass


# opening the loop

def joined_lines(text: str) -> list[str]:
    """The netlist's lines with every + continuation joined to the line it continues."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise LoopError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(text: str, cell: str = CELL, node: str = LOOP_NODE, return_node: str = RETURN_NODE) -> str:
    """The netlist with every MOS drain and source on node, or on a piece node__*, moved to return_node in cell."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line.strip())]
    if len(starts) != 1:
        raise LoopError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index].strip())]
    if not ends:
        raise LoopError(f"the subcircuit {cell} has no .ends")
    end = ends[0]

    on_node = re.compile(rf"(?i){re.escape(node)}(__\S*)?")
    body = lines[start:end]
    if any(re.search(rf"(?i)(?<!\S){re.escape(return_node)}(?!\S)", line) for line in body):
        raise LoopError(f"{cell} already has a net {return_node}")

    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[5].lower() not in MOS_MODELS:
            continue
        for terminal in (1, 3):
            if on_node.fullmatch(words[terminal]):
                words[terminal] = return_node
                moved += 1
        lines[index] = " ".join(words)
    if moved == 0:
        raise LoopError(f"no MOS drain or source of {cell} lies on {node}, so the loop can't be opened there")
    return "\n".join(lines) + "\n"


# loop gain

def columns(rows: Array, vectors: int, where: str) -> tuple[Array, list[Array]]:
    """The frequency column and the complex vectors of an AC wrdata file."""
    if rows.shape[1] != 3 * vectors:
        raise PostError(f"{where}: expected {3 * vectors} columns, found {rows.shape[1]}")
    frequency = rows[:, 0]
    for index in range(1, vectors):
        if not np.allclose(rows[:, 3 * index], frequency, rtol=FREQUENCY_TOLERANCE, atol=0):
            raise PostError(f"{where}: the frequency columns disagree")
    return frequency, [rows[:, 3 * index + 1] + 1j * rows[:, 3 * index + 2] for index in range(vectors)]


def double_injection(voltage_rows: Array, current_rows: Array) -> tuple[Array, Array]:
    """Frequency and loop gain from the voltage run (v at the forward and return sides) and the current run.

    In the voltage run the source sits between the forward side B and the
    return side A, so Tv = -v(A)/v(B). In the current run 1 A goes into B, of
    which i(vloop) crosses to A, so Ti = i(A)/i(B). Middlebrook's rule joins
    them: T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    frequency, (forward, returned) = columns(voltage_rows, 2, VOLTAGE_FILE)
    current_frequency, (crossing,) = columns(current_rows, 1, CURRENT_FILE)
    if len(frequency) < SMALLEST_POINTS:
        raise PostError(f"the sweep holds {len(frequency)} points, fewer than {SMALLEST_POINTS}")
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency,
                                                                   rtol=FREQUENCY_TOLERANCE, atol=0):
        raise PostError("the voltage and current runs were swept over different frequencies")
    if not np.all(np.diff(frequency) > 0) or not frequency[0] > 0:
        raise PostError("the frequency column does not rise from above zero")
    if np.any(forward == 0) or np.any(crossing == 1):
        raise PostError("an injection leaves one side of the cut without signal")

    voltage_gain = -returned / forward
    current_gain = crossing / (1 - crossing)
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise PostError("the two injections give no loop gain at some frequency")
    gain: Array = (voltage_gain * current_gain - 1) / denominator
    return frequency, gain


def margin_figures(frequency: Array, gain: Array) -> Figures:
    """Phase margin at every crossing of unity, the least of them, its frequency and the low-frequency gain."""
    if len(frequency) != len(gain) or len(frequency) < SMALLEST_POINTS:
        raise PostError(f"the loop gain needs at least {SMALLEST_POINTS} points")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise PostError("the loop gain holds a point that is zero or not finite")

    # phase unwrapped from the lowest frequency, where a negative feedback loop starts near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low_phase = math.degrees(cmath.phase(complex(gain[0])))
    if abs(low_phase) > LOW_PHASE_LIMIT:
        raise PostError(f"the loop gain at {frequency[0]:g} Hz has a phase of {low_phase:.1f} degrees,"
                        " so the loop feeds back positively there")
    if magnitude[0] <= 1:
        raise PostError(f"the loop gain at {frequency[0]:g} Hz is {20 * math.log10(magnitude[0]):.2f} dB,"
                        " not above unity, so the loop does not hold its operating point")
    if magnitude[-1] >= 1:
        raise PostError(f"the loop gain is still {20 * math.log10(magnitude[-1]):.2f} dB at {frequency[-1]:g} Hz,"
                        " so the sweep does not reach its crossing")

    level = np.log(magnitude)
    crossings: list[tuple[float, float]] = []
    above = level > 0
    for found in np.flatnonzero(above[:-1] != above[1:]):
        index = int(found)
        low, high = level[index], level[index + 1]
        fraction = float(low / (low - high))
        scale = math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))
        angle = float(phase[index] + fraction * (phase[index + 1] - phase[index]))
        crossings.append((scale, 180.0 + angle))

    crossing, margin = min(crossings, key=lambda entry: entry[1])
    notes = []
    if len(crossings) > 1:
        listed = ", ".join(f"{value:.1f} deg at {scale / 1e6:.4g} MHz" for scale, value in sorted(crossings))
        notes.append(f"the loop gain crosses unity {len(crossings)} times ({listed}); margin_deg is the least")
    return finished({
        "margin_deg": margin,
        "crossing_mhz": crossing / 1e6,
        "crossings": float(len(crossings)),
        "low_gain_db": 20 * math.log10(float(magnitude[0])),
    }, notes)


def loop_folder(folder: Path) -> Figures:
    frequency, gain = double_injection(read_rows(folder / VOLTAGE_FILE, 6), read_rows(folder / CURRENT_FILE, 3))
    figures = margin_figures(frequency, gain)
    log = contents(folder / "run.log")
    values = dict(figures.values)
    values["supply_ua"] = logged_value(log, "supply_ua")
    return finished(values, figures.notes)


# the deck

def bench_deck(header: Path, cells: Path, bench: Path = BENCH) -> str:
    """The bench's title, the corner's header, the opened cells, and the bench's body."""
    title, body = bench.read_text().split("\n", 1)
    body = body.rstrip()
    if not body.lower().endswith(".end"):
        raise LoopError(f"{bench} does not end with .end")
    return "\n".join([title, f".include {header}", f".include {cells}", body]) + "\n"


def run_loop(header: Path, netlist: Path, folder: Path, bench: Path = BENCH) -> Figures:
    """Open the loop in a copy of the netlist, run the bench in folder and read its figures."""
    opened = folder / OPENED_FILE
    opened.write_text(open_loop(netlist.read_text()))
    for name in (VOLTAGE_FILE, CURRENT_FILE):
        (folder / name).unlink(missing_ok=True)
    run = run_ngspice(bench_deck(header, opened, bench), folder, kit_root(), "loop")
    (folder / "run.log").write_text(run.output)
    return loop_folder(folder)


def main(arguments: Sequence[str] | None = None) -> int:
    """The sign-off command: $SIGNOFF_HEADER and $SIGNOFF_NETLIST in, figures printed as name = number.

    The one optional argument is the bench deck, benches/bias_loop.sp unless given.
    """
    arguments = list(arguments or [])
    if len(arguments) > 1:
        print("python -m eritile.loop_gain takes at most one argument, the bench deck; it reads SIGNOFF_HEADER,"
              " SIGNOFF_NETLIST and SIGNOFF_DIR", file=sys.stderr)
        return 2
    bench = Path(arguments[0]) if arguments else BENCH
    if not bench.is_file():
        print(f"loop: there is no bench deck {bench}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    label = f"loop at {corner}" if corner else "loop"
    paths = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("HEADER", "NETLIST", "DIR")}
    unset = [f"SIGNOFF_{name}" for name, value in paths.items() if not value]
    if unset:
        print(f"{label}: {', '.join(unset)} not set", file=sys.stderr)
        return 1
    try:
        figures = run_loop(Path(paths["HEADER"]), Path(paths["NETLIST"]), Path(paths["DIR"]), bench)
    except (LoopError, PostError, SpiceError, OSError, RuntimeError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    report(label, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
