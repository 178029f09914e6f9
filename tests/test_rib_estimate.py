from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse
import scipy.sparse.linalg

from eritile.characterise import read_family
from eritile.extraction import GROUND
from eritile.pdk import kit_root
from eritile.tiles.capacitor import RIB_N, RIB_P, SPINE_N, SPINE_P, UNIT_HEIGHT, UNIT_WIDTH

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "characterisation" / "cap_array.toml"
VACUUM = 8.854  # aF/um
STEP = 0.02
CEILING = 12.0
SUBSTRATE_SIDE = "fox"
AGREEMENT = (0.7, 1.3)


@dataclass(frozen=True)
class Stack:
    slabs: tuple[tuple[float, float, float], ...]
    conductors: dict[str, tuple[float, float]]

    def permittivity(self, heights: np.ndarray) -> np.ndarray:
        relative = np.full(heights.shape, self.slabs[-1][2])
        for bottom, top, value in self.slabs:
            relative[(heights >= bottom) & (heights < top)] = value
        return relative

    def plate(self, layer: str) -> float:
        """Parallel-plate capacitance per um^2 from a conductor's bottom face to the substrate."""
        bottom = self.conductors[layer][0]
        series = sum((min(top, bottom) - low) / value for low, top, value in self.slabs if low < bottom)
        return VACUUM / series


def read_stack(path: Path) -> Stack:
    """Dielectrics and conductors of an ITF file, from the bottom of the field oxide up.

    A conductor sits at the bottom of the dielectric listed just above it.
    """
    assert path.is_file(), f"the kit's layer stack {path} is missing"
    layers = re.findall(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", path.read_text(), re.MULTILINE)
    names = [name for _, name, _ in layers]
    assert SUBSTRATE_SIDE in names, f"{path} has no {SUBSTRATE_SIDE} dielectric"
    height = 0.0
    slabs: list[tuple[float, float, float]] = []
    conductors: dict[str, tuple[float, float]] = {}
    for kind, name, body in reversed(layers[: names.index(SUBSTRATE_SIDE) + 1]):
        fields = dict(re.findall(r"(\w+)\s*=\s*([\d.]+)", body))
        thickness = float(fields["THICKNESS"])
        if kind == "DIELECTRIC":
            slabs.append((height, height + thickness, float(fields["ER"])))
            height += thickness
        else:
            conductors[name] = (height, height + thickness)
    return Stack(tuple(slabs), conductors)


def line_to_ground(
    stack: Stack, layer: str, period: float, wires: dict[str, tuple[float, float]], driven: str, step: float = STEP
) -> float:
    """Capacitance per um from the driven wire to the substrate, all other wires grounded.

    A finite-difference solution of the cross-section, periodic across the
    wires, with the substrate at the bottom and no flux through the ceiling.
    """
    columns = int(round(period / step))
    rows = int(round(CEILING / step))
    heights = (np.arange(rows) + 0.5) * step
    across = (np.arange(columns) + 0.5) * step
    relative = stack.permittivity(heights)
    bottom, top = stack.conductors[layer]

    potential = np.full((rows, columns), np.nan)
    inside = (heights >= bottom) & (heights <= top)
    for name, (left, right) in wires.items():
        mask = np.outer(inside, (across >= left) & (across <= right))
        potential[mask] = 1.0 if name == driven else 0.0
    fixed = ~np.isnan(potential.ravel())

    index = np.arange(rows * columns).reshape(rows, columns)
    vertical = 2 * relative[:-1] * relative[1:] / (relative[:-1] + relative[1:])
    first: list[np.ndarray] = []
    second: list[np.ndarray] = []
    weight: list[np.ndarray] = []
    for shift in (1, -1):
        first.append(index.ravel())
        second.append(np.roll(index, shift, axis=1).ravel())
        weight.append(np.repeat(relative, columns))
    first += [index[:-1].ravel(), index[1:].ravel()]
    second += [index[1:].ravel(), index[:-1].ravel()]
    weight += [np.repeat(vertical, columns)] * 2
    rows_of = np.concatenate(first)
    columns_of = np.concatenate(second)
    values = np.concatenate(weight)
    diagonal = np.bincount(rows_of, weights=values, minlength=rows * columns)
    diagonal[index[0]] += 2 * relative[0]

    laplacian = scipy.sparse.csr_matrix((-values, (rows_of, columns_of)), shape=(rows * columns, rows * columns))
    laplacian = (laplacian + scipy.sparse.diags(diagonal)).tocsr()
    free = np.flatnonzero(~fixed)
    held = np.flatnonzero(fixed)
    solution = potential.ravel().copy()
    load = -laplacian[free][:, held] @ solution[held]
    solution[free] = scipy.sparse.linalg.spsolve(laplacian[free][:, free].tocsc(), load)
    floor = solution.reshape(rows, columns)[0]
    return float(VACUUM * np.sum(2 * relative[0] * floor))


def site_estimate(stack: Stack, driven: str) -> tuple[float, float]:
    """Spine and rib of one null site to the substrate, in fF, and its parallel-plate part.

    The rib's length over the two spines is left out, because its field
    ends on the spines there.
    """
    spine = line_to_ground(stack, "Metal3", float(UNIT_WIDTH), {"P": SPINE_P, "N": SPINE_N}, driven)
    rib = line_to_ground(stack, "Metal4", float(UNIT_HEIGHT), {"P": RIB_P, "N": RIB_N}, driven)
    spine_width = SPINE_P[1] - SPINE_P[0]
    rib_width = RIB_P[1] - RIB_P[0]
    rib_length = float(UNIT_WIDTH) - 2 * spine_width
    total = spine * float(UNIT_HEIGHT) + rib * rib_length
    plate = (stack.plate("Metal3") * spine_width * float(UNIT_HEIGHT)
             + stack.plate("Metal4") * rib_width * rib_length)
    return total / 1000, plate / 1000


def agrees(table: float, estimate: float) -> bool:
    return AGREEMENT[0] <= table / estimate <= AGREEMENT[1]


@pytest.fixture(scope="module")
def stack() -> Stack:
    return read_stack(kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf")


def test_stack_heights(stack: Stack) -> None:
    assert stack.conductors["Metal3"][0] == pytest.approx(3.03, abs=1e-9)
    assert stack.conductors["Metal4"][0] == pytest.approx(4.06, abs=1e-9)
    assert stack.plate("Metal4") == pytest.approx(8.94, abs=0.01)


def test_isolated_line(stack: Stack) -> None:
    """A lone 0.42 um Metal4 line against Sakurai and Tamaru's closed form, 1.15 w/h + 2.80 (t/h)^0.222."""
    solved = line_to_ground(stack, "Metal4", 30.0, {"P": (14.79, 15.21)}, "P", step=0.04)
    bottom, top = stack.conductors["Metal4"]
    permittivity = stack.plate("Metal4") * bottom
    closed = permittivity * (1.15 * 0.42 / bottom + 2.80 * ((top - bottom) / bottom) ** 0.222)
    print(f"lone Metal4 line: field solution {solved:.1f} aF/um, closed form {closed:.1f} aF/um")
    assert solved == pytest.approx(closed, rel=0.15)


def test_site_against_table(stack: Stack) -> None:
    family = read_family(TABLE)
    for net in ("P", "N"):
        estimate, plate = site_estimate(stack, net)
        table = family.coefficient(net, GROUND, "per_site")
        print(f"{net} to VSS per site: table {table:.4f} fF, estimate {estimate:.4f} fF "
              f"(parallel plate {plate:.4f} fF), ratio {table / estimate:.3f}")
        assert agrees(table, estimate), f"{net} to VSS per site: table {table:.4f} fF against {estimate:.4f} fF"


def test_agreement_bar() -> None:
    assert agrees(0.70, 1.0) and agrees(1.30, 1.0)
    assert not agrees(0.6999, 1.0) and not agrees(1.3001, 1.0)
    for factor in (2.0, 0.5):
        assert not agrees(0.745 * factor, 1.0)
