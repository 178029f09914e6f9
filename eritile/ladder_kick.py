"""Growth of the ladder nodes' common mode after the kick of benches/ladder_kick.sp, printed as name = number."""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from eritile.bench_post import Array, Figures, PostError, finished, read_rows, run_post

DATA_FILE = "ladder_kick.txt"
NODES = ("1", "l", "3")
KICK_START = 200e-9
KICK_SPAN = 200e-9
QUIET_WINDOW = (100e-9, 199e-9)
FIRST_WINDOW = 0.45e-6
WINDOW_LENGTH = 0.25e-6
WINDOWS = 7
FITTED_WINDOWS = 4
END_TOLERANCE = 1e-6
WINDOW_POINTS = 10
SMALLEST_KICK = 1e-3
QUIET_SHARE = 0.01
# ten times ngspice's default vntol: a swing under it is not resolved well enough to read a rate from
FLOOR = 1e-5


def window(time: Array, value: Array, span: tuple[float, float], what: str) -> Array:
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < WINDOW_POINTS:
        raise PostError(f"{what}: the window {span[0] * 1e6:g} to {span[1] * 1e6:g} us holds"
                        f" {np.count_nonzero(inside)} points, fewer than {WINDOW_POINTS}")
    picked: Array = value[inside]
    return picked


def swing(values: Array) -> float:
    return float(np.max(values) - np.min(values))


def log_slope(times: list[float], swings: list[float]) -> float:
    """Least-squares slope of ln(swing) against time in us."""
    slope, _ = np.polyfit(np.array(times) * 1e6, np.log(np.array(swings)), 1)
    return float(slope)


def node_growth(time: Array, value: Array, node: str) -> tuple[float, float, str]:
    """Growth of one node's common-mode envelope a microsecond, the kick's excursion, and a note or ''.

    The envelope is the peak-to-peak swing over consecutive windows after
    the kick. While the last windows stay above FLOOR their growth is fitted.
    Once the envelope has fallen under FLOOR for good, the figure is the
    bound that the fall from the kick's excursion sets, and the note says so.
    """
    what = f"node {node}"
    quiet = window(time, value, QUIET_WINDOW, what)
    rest = float(np.mean(quiet))
    kick = float(np.max(np.abs(window(time, value, (KICK_START, KICK_START + KICK_SPAN), what) - rest)))
    if kick < SMALLEST_KICK:
        raise PostError(f"{what}: the kick moves the common mode by {kick * 1e3:.3g} mV, less than"
                        f" {SMALLEST_KICK * 1e3:g} mV")
    if swing(quiet) > QUIET_SHARE * kick:
        raise PostError(f"{what}: the common mode swings {swing(quiet) * 1e3:.3g} mV before the kick, so the"
                        " bench did not start from its operating point")

    starts = [FIRST_WINDOW + index * WINDOW_LENGTH for index in range(WINDOWS)]
    swings = [swing(window(time, value, (start, start + WINDOW_LENGTH), what)) for start in starts]
    resolved = [value >= FLOOR for value in swings]
    if not resolved[-1]:
        first_quiet = len(resolved)
        while first_quiet > 0 and not resolved[first_quiet - 1]:
            first_quiet -= 1
        since_kick = (starts[first_quiet] - KICK_START) * 1e6
        note = (f"{what}: the swing stays under {FLOOR * 1e6:g} uV from {starts[first_quiet] * 1e6:g} us on,"
                " so its growth is the bound that the fall from the kick sets")
        return (FLOOR / kick) ** (1 / since_kick), kick, note

    block = len(resolved)
    while block > 0 and resolved[block - 1]:
        block -= 1
    if block == len(resolved) - 1:
        note = (f"{what}: the swing rises above {FLOOR * 1e6:g} uV only in the last window,"
                " so its growth is a bound from below")
        return (swings[-1] / FLOOR) ** (1e-6 / WINDOW_LENGTH), kick, note
    # the fit keeps to the last microsecond, where the kick's own decay has passed
    block = max(block, len(resolved) - FITTED_WINDOWS)
    return math.exp(log_slope(starts[block:], swings[block:])), kick, ""


def kick_figures(rows: Array) -> Figures:
    """The greatest growth of the three nodes' common mode, each node's growth and the least kick."""
    if rows.ndim != 2 or rows.shape[1] != 2 * len(NODES):
        raise PostError(f"{DATA_FILE} must hold {2 * len(NODES)} columns, a time and a value for each node")
    for index in range(1, len(NODES)):
        if not np.array_equal(rows[:, 2 * index], rows[:, 0]):
            raise PostError(f"{DATA_FILE}: the time columns disagree")
    time = rows[:, 0]
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise PostError(f"{DATA_FILE}: the time column does not rise at every row")
    if time[0] > QUIET_WINDOW[0]:
        raise PostError(f"{DATA_FILE} starts at {time[0] * 1e9:g} ns, after the quiet window opens")
    end = FIRST_WINDOW + WINDOWS * WINDOW_LENGTH
    if time[-1] < end * (1 - END_TOLERANCE):
        raise PostError(f"{DATA_FILE} stops at {time[-1] * 1e6:g} us, short of {end * 1e6:g} us")

    values: dict[str, float] = {}
    kicks: list[float] = []
    notes: list[str] = []
    for index, node in enumerate(NODES):
        growth, kick, note = node_growth(time, rows[:, 2 * index + 1], node)
        values[f"cm_growth_{node}_per_us"] = growth
        kicks.append(kick)
        if note:
            notes.append(note)
    worst = max(NODES, key=lambda node: values[f"cm_growth_{node}_per_us"])
    values = {"cm_growth_per_us": values[f"cm_growth_{worst}_per_us"], **values, "kick_mv": min(kicks) * 1e3}
    notes.append(f"the greatest growth is node {worst}'s")
    return finished(values, notes)


def post(folder: Path) -> Figures:
    return kick_figures(read_rows(folder / DATA_FILE, 2 * len(NODES)))


def main(arguments: Sequence[str] | None = None) -> int:
    if arguments:
        print("python -m eritile.ladder_kick takes no arguments; it reads SIGNOFF_DIR", file=sys.stderr)
        return 2
    return run_post("ladder_kick", post)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
