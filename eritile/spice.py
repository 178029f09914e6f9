"""Batch ngspice runs with the kit's models, and the values they print."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

NGSPICE = "ngspice"
SINGLE_THREAD = "set num_threads=1"

SCALE_FACTORS: Mapping[str, float] = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

NUMBER = re.compile(
    r"(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|[tgkmunpfa])?",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    deck: Path
    output: str


def parse_number(text: str) -> float:
    """A SPICE number such as 2.5u or 40E-18, refused if anything else is left over."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match["mantissa"])
    scale = match["scale"]
    if scale is not None:
        value *= SCALE_FACTORS[scale.lower()]
    return value


def write_spiceinit(source: Path, target: Path) -> None:
    """A copy of the kit's start-up file that holds ngspice to one thread."""
    text = source.read_text()
    if not text.endswith("\n"):
        text += "\n"
    target.write_text(text + SINGLE_THREAD + "\n")


def run_ngspice(deck: str, folder: Path, kit: Path, name: str = "deck") -> Run:
    """Write the deck into folder and run it there in batch mode.

    The kit's .spiceinit is copied beside the deck, because ngspice reads it
    from the working folder, and it loads the OSDI models from $PDK_ROOT/$PDK.
    The copy ends with `set num_threads=1`, because this ngspice starts two
    OpenMP threads otherwise, whatever OMP_NUM_THREADS says.
    ngspice exits with 0 after most errors of a .control section, so every
    line of output that starts with "error" fails the run as well.
    """
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise FileNotFoundError(f"the kit has no ngspice start-up file at {spiceinit}")
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(spiceinit, folder / ".spiceinit")
    path = folder / f"{name}.cir"
    path.write_text(deck)

    # the kit named for the .spiceinit in place of the machine's default
    environment = dict(os.environ)
    environment.update(PDK_ROOT=str(kit.parent), PDK=kit.name)
    result = subprocess.run(
        [NGSPICE, "-b", path.name],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        check=False,
    )
    output = result.stdout + result.stderr

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}:\n{output}")
    errors = [line.strip() for line in output.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise SpiceError(f"ngspice reported errors on {path}:\n" + "\n".join(errors))
    return Run(path, result.stdout)


def printed_value(output: str, name: str) -> float:
    """The value of one real vector as ngspice's print command writes it (name = value)."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(output)
    if not found:
        raise SpiceError(f"the output has no printed value of {name}")
    if len(found) > 1:
        raise SpiceError(f"the output prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise SpiceError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {found[0]} is not finite")
    return value


Simulate = Callable[[str, Path, Path, Sequence[str], str], Mapping[str, float]]


def simulate(deck: str, folder: Path, kit: Path, names: Sequence[str], name: str = "deck") -> dict[str, float]:
    run = run_ngspice(deck, folder, kit, name)
    try:
        return {value: printed_value(run.output, value) for value in names}
    except SpiceError as error:
        raise SpiceError(f"{error} in the run of {run.deck}:\n{run.output}") from None
