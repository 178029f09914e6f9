"""Time to describe capacitor arrays of three sizes, for make describe-time."""

from __future__ import annotations

import sys
import time
from typing import Sequence

from eritile.tiles.capacitor import cap_array

SIZES: tuple[tuple[int, int], ...] = ((126, 12), (504, 24), (2016, 48))


def describe_time(units: int, row_width: int) -> float:
    start = time.perf_counter()
    cap_array(units, row_width)
    return time.perf_counter() - start


def main(arguments: Sequence[str] | None = None) -> int:
    if list(sys.argv[1:] if arguments is None else arguments):
        print("usage: python -m eritile.describe_time", file=sys.stderr)
        return 2
    print(f"{'units':>6} {'row':>4} {'seconds':>8}")
    for units, row_width in SIZES:
        print(f"{units:>6} {row_width:>4} {describe_time(units, row_width):>8.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
