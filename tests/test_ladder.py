import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Callable

import numpy as np
import pytest

from eritile import bench_post, ladder_kick, ladder_study, nodal, ota_study
from eritile.bench_post import PostError
from eritile.build import netlist_text
from eritile.kit_models import CmimModel, read_cmim_model, unit_capacitance
from eritile.ota_study import TYPICAL, Point
from eritile.pdk import kit_root, ngspice_models
from eritile.tile import TileError
from eritile.tiles.ladder import ARRAYS, C2_OVER_C1, NODES, OTAS, array_values, ladder, read_ladder_nodes, square_side
from eritile.tiles.ota import ota
from eritile.units import Micrometre

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
FAST_COLD = Point("ff", "bcs", -40.0, 1.32)

# the ladder's node pairs by the nodal model's order: node 1, node L, node 3
PAIRS = (("N1_P", "N1_N"), ("NL_P", "NL_N"), ("OUT_P", "OUT_N"))


# assembly

def test_ports() -> None:
    assert netlist_text(ladder()).splitlines()[1] == (
        ".subckt ladder IN_P IN_N N1_P N1_N NL_P NL_N OUT_P OUT_N VCM VDD VSS"
    )


def test_netlist_carries_its_parts_once() -> None:
    text = netlist_text(ladder())
    for name in ("ladder", "ota", "cgm_bias"):
        assert text.count(f".subckt {name} ") == 1
    assert len(re.findall(r"(?m)^X\S+ .* ota$", text)) == 7
    assert len(re.findall(r"(?m)^X\S+ .* cgm_bias$", text)) == 1


def sign(pair: tuple[str, str]) -> tuple[int, int]:
    """The node index of a pair and +1 when it is taken straight, -1 when it is twisted."""
    for index, (positive, negative) in enumerate(PAIRS):
        if pair == (positive, negative):
            return index, 1
        if pair == (negative, positive):
            return index, -1
    raise AssertionError(f"{pair} is no node pair of the ladder")


def test_twists_give_the_nodal_model_signs() -> None:
    """Each OTA's current into its node for its node voltage equals minus the model's coupling term."""
    coupling = np.zeros((3, 3))
    drive = np.zeros(3)
    for label, inputs, outputs in OTAS:
        target, output_sign = sign(outputs)
        if inputs == ("IN_P", "IN_N"):
            drive[target] += output_sign
            continue
        source, input_sign = sign(inputs)
        coupling[target, source] -= output_sign * input_sign
    assert np.array_equal(coupling, nodal.COUPLING)
    assert np.array_equal(drive, [1.0, 0.0, 0.0])


def test_every_node_gets_the_ota_ports_the_node_file_counts() -> None:
    record = read_ladder_nodes()
    counts = {"node_1": (2, 3), "node_L": (2, 2), "node_3": (2, 2)}
    names = {"N1": "node_1", "NL": "node_L", "OUT": "node_3"}
    for prefix, name in names.items():
        inputs = sum(inputs[0].startswith(prefix + "_") for _, inputs, _ in OTAS)
        outputs = sum(outputs[0].startswith(prefix + "_") for _, _, outputs in OTAS)
        assert (inputs, outputs) == counts[name]
        assert record[name].requested > record[name].ports


def test_array_values_by_hand() -> None:
    values = array_values(read_ladder_nodes())
    assert values["C1"] == pytest.approx((2464.0 - 2 * 22.4 - 3 * 119.0) / 2 * 1e-15)
    assert values["CL"] == pytest.approx((2096.0 - 2 * 22.4 - 2 * 119.0) / 2 * 1e-15)
    assert values["C3"] == pytest.approx((2464.0 - 2 * 22.4 - 2 * 119.0 - 50.0) / 2 * 1e-15)
    assert values["CZP"] == values["CZN"] == pytest.approx(0.1404 / 1.4924 * 2464e-15)
    assert C2_OVER_C1 * nodal.C1 == pytest.approx(nodal.C2)
    assert {label for label, _, _ in ARRAYS} == set(values)


def test_square_side_gives_the_capacitance() -> None:
    model = read_cmim_model(ngspice_models())
    for value in array_values(read_ladder_nodes()).values():
        side = square_side(value, model)
        assert float(unit_capacitance(model, Micrometre(side), Micrometre(side))) == pytest.approx(value, abs=0.5e-15)


def test_square_side_by_hand() -> None:
    model = CmimModel("cap_typ", 1.5e-15, 4e-17)  # type: ignore[arg-type]
    assert square_side(1.5e-15 * 100 + 4e-17 * 40, model) == pytest.approx(10.0)


@pytest.mark.parametrize("text, message", [
    ("unit = 'pF'\n", "must be given in fF"),
    ("unit = 'fF'\n[[node]]\nname = 'node_1'\n", "needs an \\[ota\\] table"),
    ("unit = 'fF'\n[ota]\ninput = 1.0\noutput = 1.0\n[[node]]\nname = 'node_1'\n", "can't be read"),
    ("unit = 'fF'\nnode = [\n", "not a node file"),
])
def test_broken_node_file(tmp_path: Path, text: str, message: str) -> None:
    path = tmp_path / "nodes.toml"
    path.write_text(text)
    with pytest.raises(TileError, match=message):
        read_ladder_nodes(path)


def test_node_file_without_node_l(tmp_path: Path) -> None:
    text = NODES.read_text().replace('name = "node_L"', 'name = "node_X"')
    (tmp_path / "nodes.toml").write_text(text)
    with pytest.raises(TileError, match="has no node_L"):
        read_ladder_nodes(tmp_path / "nodes.toml")


def test_node_smaller_than_its_ports(tmp_path: Path) -> None:
    text = NODES.read_text().replace("requested = 2096.0", "requested = 200.0")
    (tmp_path / "nodes.toml").write_text(text)
    with pytest.raises(TileError, match="node_L asks for less"):
        read_ladder_nodes(tmp_path / "nodes.toml")


def test_missing_node_file(tmp_path: Path) -> None:
    with pytest.raises(TileError, match="there is no node file"):
        read_ladder_nodes(tmp_path / "nodes.toml")


# measured response

def pole_rows(corner: float, points: int = 400) -> np.ndarray:
    """A first-order low-pass of DC gain 0.5 with its -3 dB point at corner Hz, as wrdata writes it."""
    frequency = np.logspace(4, np.log10(2e8), points)
    gain = 0.5 / (1 + 1j * frequency / corner)
    return np.column_stack([frequency, gain.real, gain.imag])


def test_measured_transfer_finds_a_pole() -> None:
    figures = ladder_study.response_figures(pole_rows(9e6))
    # 3 dB down, a little short of the pole's 3.01 dB
    assert figures.f3db * nodal.CENTRE == pytest.approx(9e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-4)
    assert figures.dc_gain == pytest.approx(0.5, rel=1e-6)


def test_measured_transfer_refuses_a_short_sweep() -> None:
    rows = pole_rows(9e6)
    with pytest.raises(PostError, match="past the sweep"):
        ladder_study.response_figures(rows[rows[:, 0] < 5e7])


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:50], "fewer than"),
    (lambda rows: rows[:, :2], "three columns"),
    (lambda rows: rows[::-1], "does not rise"),
])
def test_measured_transfer_refuses_broken_rows(change: Callable[[np.ndarray], np.ndarray], message: str) -> None:
    with pytest.raises(PostError, match=message):
        ladder_study.response_figures(change(pole_rows(9e6)))


def test_response_against_the_nodal_model(tmp_path: Path) -> None:
    """The schematic ladder at typical against the nodal model given the OTA's measured G, phase and go.

    The model takes every node at its design value, while the OTAs' real
    port capacitance exceeds the node file's estimates (finding 36 of the
    design review), so the simulated f3db lies about 5 % below it, inside
    the 8 % allowed. A factor of two in G or in every capacitor moves f3db
    by a factor of two. In a scratch run, the ladder with the twist of
    A_b1 or of A_l3 left out gave a response that the measurement refuses.
    """
    folder = tmp_path / "ota"
    folder.mkdir()
    cells = ota_study.write_cells(folder, ota())
    ota_study.ngspice_runner(kit_root())(ota_study.study_deck("ota_ac.sp", TYPICAL, cells), folder)
    measured = bench_post.ac_folder(folder, 0.0).values
    model = nodal.response(measured["phase22_deg"], measured["go_pct"] / 100)
    expected = model.f3db * nodal.CENTRE * measured["g_us"] / 100.0

    netlist = tmp_path / "ladder.spice"
    netlist.write_text(netlist_text(ladder()))
    found = ladder_study.response_run(TYPICAL, netlist, tmp_path / "ladder", ota_study.ngspice_runner(kit_root()))
    print(f"ladder {found.f3db_mhz:.3f} MHz, model {expected / 1e6:.3f} MHz; ripple {found.ripple_db:.3f} against"
          f" {model.ripple_db:.3f} dB; DC gain {found.dc_gain:.4f} against {model.dc_gain:.4f}")
    assert found.f3db_mhz * 1e6 == pytest.approx(expected, rel=0.08)
    assert found.dc_gain == pytest.approx(model.dc_gain, rel=0.01)
    assert found.stopband_db == pytest.approx(model.stopband_db, abs=2)


# the kick bench on a broken bias loop

def patched_ladder(patch: str, folder: Path) -> Path:
    """The ladder's netlist written by a copy of the package with a deliberate test-bug patch applied."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "eritile", copy / "eritile", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    script = ("import sys; from eritile.build import netlist_text; from eritile.tiles.ladder import ladder; "
              "sys.stdout.write(netlist_text(ladder()))")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env=os.environ | {"PYTHONPATH": str(copy)},
                            capture_output=True, text=True, check=True)
    netlist = folder / "ladder.spice"
    netlist.write_text(result.stdout)
    return netlist


def test_kick_fails_on_the_undercompensated_bias(tmp_path: Path) -> None:
    """The bias loop as it first landed: the ladder's common mode grows at 12 to 15 MHz when cold."""
    netlist = patched_ladder("bias_loop_undercompensated.patch", tmp_path)
    assert "XCM " not in netlist.read_text()
    folder = tmp_path / "kick"
    folder.mkdir()
    ota_study.ngspice_runner(kit_root())(ota_study.study_deck("ladder_kick.sp", FAST_COLD, [netlist]), folder)
    figures = ladder_kick.post(folder).values
    print(figures)
    assert figures["cm_growth_per_us"] > row_limit("ladder_cm_decay")


def row_limit(name: str) -> float:
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "bias.toml").read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1
    return float(rows[0]["max"])


def test_row_limit_is_a_decay() -> None:
    assert 0 < row_limit("ladder_cm_decay") < 1


# the generated page

def responses(f3db: list[float], ripple: list[float], stopband: list[float]) -> list[ladder_study.Response]:
    """The study's points with the given figures, the typical point first."""
    return [ladder_study.Response(point, f, r, s, 0.5, 500.0)
            for point, f, r, s in zip(ladder_study.POINTS, f3db, ripple, stopband, strict=True)]


@pytest.mark.parametrize("order", [1, -1])
def test_page_summary_takes_the_grid_extremes_in_any_order(order: int) -> None:
    grid = len(ladder_study.POINTS) - 1
    f3db = [8.0 + 0.25 * index for index in range(grid)][::order]
    ripple = [0.30 + 0.01 * index for index in range(grid)][::order]
    stopband = [36.0 - 0.1 * index for index in range(grid)][::order]
    # the typical point lies outside every grid range, and must not enter the summary
    text = ladder_study.document(responses([20.0, *f3db], [0.9, *ripple], [30.0, *stopband]), "ngspice-45")
    assert "f−3dB runs from 8.000 to 10.750 MHz" in text
    assert "ripple reaches 0.410 dB" in text
    assert "stopband is at least 34.90 dB" in text
    assert text.count("   * - ") == len(ladder_study.POINTS) + 1


def test_page_refuses_a_point_of_no_corner() -> None:
    with pytest.raises(PostError, match="no corner of the study"):
        ladder_study.corner_name(Point("ff", "wcs", 27, 1.2))
