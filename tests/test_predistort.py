from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import pytest

from eritile.characterise import ARRAY_TERMS, Fit, read_family
from eritile.predistort import (
    Node,
    PredistortionError,
    RoutingPart,
    Sizing,
    Unit,
    array_routing,
    model_unit,
    read_nodes,
    report,
    round_half_up,
    size,
    unit_parasitic,
    worst_error,
)
from eritile.units import Farad

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAMILY = CASES / "characterisation" / "family_good.toml"
NODE_1 = CASES / "predistortion" / "node_1.toml"
FEMTO = 1e-15


def femto(value: float) -> Farad:
    return Farad(value * FEMTO)


def plain_node(requested: float, io: float = 0.0, fixed: float = 0.0, per_row: float = 0.0,
               unit: float = 20.0, parasitic: float = 0.0, row_width: int = 10, name: str = "test") -> Node:
    return Node(
        name=name,
        requested=femto(requested),
        io=femto(io),
        routing=(RoutingPart("wiring", femto(fixed), femto(per_row)),),
        unit=Unit(femto(unit), femto(parasitic)),
        row_width=row_width,
    )


# hand calculation

def test_node_1_hand_calculation() -> None:
    """Node 1 from the test case, as a hand calculation from the array table's coefficients (fF).

    Half circuit: 2 * (P to N) + ((P to VSS) + (N to VSS)) / 2
      fixed       2 * -0.0328 + (-0.0216 - 0.0230) / 2 = -0.0879
      per_row     2 * -0.7720 + (0.4685 + 0.4672) / 2  = -1.07615
      per_column  2 * -0.5279 + (0.3055 + 0.3093) / 2  = -0.7484
      per_site    2 *  0.8036 + (0.1701 + 0.1801) / 2  =  1.7823
      unit, P     2 *  1.8447 + (0.1683 - 0.0121) / 2  =  3.7675
      unit, N     2 *  1.7067 + (0.0084 + 0.1678) / 2  =  3.5015
    C_unit,parasitic = (3.7675 + 3.5015) / 2 = 3.6345
    C_unit = 2 * (1.5 * 6.25 + 0.04 * 10) = 19.55
    rows of 12: fixed -0.0879 + 12 * -0.7484 = -9.0687, per row -1.07615 + 12 * 1.7823 = 20.31145
    C_io = 2 * 22.4 + 3 * 119.0 = 401.8
    N0 = round(2464 / 23.1845) = 106, 9 rows, routing 173.734
    N1 = round((2464 - 401.8 - 173.734) / 23.1845) = round(81.454) = 81, 7 rows, routing 133.112
    N2 = round((2464 - 401.8 - 133.112) / 23.1845) = round(83.206) = 83, 7 rows, settled
    realised = 401.8 + 133.112 + 83 * 23.1845 = 2459.225
    """
    family = read_family(FAMILY)
    unit = model_unit()
    assert unit / FEMTO == pytest.approx(19.55, abs=1e-9)
    assert unit_parasitic(family) / FEMTO == pytest.approx(3.6345, abs=1e-9)
    routing = array_routing(family, 12)
    assert routing.fixed / FEMTO == pytest.approx(-9.0687, abs=1e-9)
    assert routing.per_row / FEMTO == pytest.approx(20.31145, abs=1e-9)

    (node,) = read_nodes(NODE_1, family, unit)
    assert node.io / FEMTO == pytest.approx(401.8, abs=1e-9)
    sizing = size(node)
    assert (sizing.units, sizing.rows, sizing.iterations) == (83, 7, 3)
    assert sizing.realised / FEMTO == pytest.approx(2459.225, abs=0.01)
    assert sizing.parasitic / FEMTO == pytest.approx(401.8 + 133.112 + 83 * 3.6345, abs=0.01)


def test_node_1_uncompensated_hand_calculation() -> None:
    """N = round(2464 / 19.55) = round(126.04) = 126, in 11 rows; the node then holds
    401.8 + (-9.0687 + 11 * 20.31145) + 126 * 23.1845 = 3537.40 fF, 43.6 % over."""
    family = read_family(FAMILY)
    (node,) = read_nodes(NODE_1, family, model_unit())
    sizing = size(node, compensated=False)
    assert (sizing.units, sizing.rows) == (126, 11)
    assert sizing.realised / FEMTO == pytest.approx(3537.40, abs=0.01)
    assert size(node).units == 83


# the rule

def test_threshold() -> None:
    present = 300.0 + 20.0
    assert size(plain_node(present + 1.0, io=300.0, fixed=20.0, per_row=10.0)).units == 0
    with pytest.raises(PredistortionError, match=r"test: 319\.000 fF requested is at or below the 320\.000 fF"):
        size(plain_node(present - 1.0, io=300.0, fixed=20.0, per_row=10.0))
    with pytest.raises(PredistortionError, match="at or below"):
        size(plain_node(present, io=300.0, fixed=20.0, per_row=10.0))


def test_uncompensated_threshold() -> None:
    node = plain_node(200.0, io=300.0)
    with pytest.raises(PredistortionError, match="at or below"):
        size(node)
    assert size(node, compensated=False).units == 10


@pytest.mark.parametrize("requested, units", [(50.0, 3), (49.99, 2), (50.01, 3), (70.0, 4), (30.0, 2), (10.0, 1)])
def test_rounding_at_half(requested: float, units: int) -> None:
    assert size(plain_node(requested, unit=20.0)).units == units


def test_round_half_up() -> None:
    assert round_half_up(2.5) == 3
    assert round_half_up(0.1 + 0.2 + 2.2) == 3
    assert round_half_up(2.4999) == 2
    assert round_half_up(-0.5) == 0


def test_iteration_bound() -> None:
    node = plain_node(2000.0, io=300.0, fixed=20.0, per_row=10.0, unit=19.55, parasitic=2.0)
    settled = size(node)
    assert settled.iterations == 3
    with pytest.raises(PredistortionError, match="did not settle in 2 iterations"):
        size(node, max_iterations=2)


def test_row_boundary_cycle() -> None:
    # with two rows the count rounds up to 13, which needs a third row, and
    # with three rows it rounds down to 12, which fits in two
    node = plain_node(12 * 20.0 + 2 * 10.0 + 10.0, per_row=10.0, unit=20.0, row_width=6)
    with pytest.raises(PredistortionError, match="did not settle"):
        size(node)


def test_node_refused() -> None:
    with pytest.raises(PredistortionError, match="row width"):
        plain_node(100.0, row_width=0)
    with pytest.raises(PredistortionError, match="not finite"):
        plain_node(math.inf)


# node files

@pytest.mark.parametrize(
    "name, says",
    [
        ("node_units.toml", "in fF"),
        ("node_garbled.toml", "requested must be float"),
        ("node_missing_width.toml", "row_width is missing"),
        ("node_unknown_key.toml", "unknown key spare"),
        ("node_broken_toml.toml", "not a node file"),
        ("node_negative_load.toml", "at least zero"),
        ("node_negative_inputs.toml", "can't be negative"),
        ("no_such_node.toml", "no node file"),
    ],
)
def test_node_file_refused(name: str, says: str) -> None:
    with pytest.raises(PredistortionError, match=says):
        read_nodes(CASES / "predistortion" / name, read_family(FAMILY), model_unit())


@pytest.mark.parametrize(
    "change, io",
    [(("inputs = 2", "inputs = 0"), 3 * 119.0), (("outputs = 3", "outputs = 0"), 2 * 22.4)],
)
def test_node_file_idle_ports(tmp_path: Path, change: tuple[str, str], io: float) -> None:
    path = tmp_path / "node.toml"
    path.write_text(NODE_1.read_text().replace(*change))
    (node,) = read_nodes(path, read_family(FAMILY), model_unit())
    assert node.io / FEMTO == pytest.approx(io, abs=1e-9)


# report

# a phase of 2 mdeg a unit
PER_UNIT_PHASE = Fit({term: 2.0 if term.startswith("per_unit") else 0.0 for term in ARRAY_TERMS}, 0.0, "none")


def sizing_with_error(name: str, error: float) -> Sizing:
    node = replace(plain_node(1000.0, name=name), phase=PER_UNIT_PHASE)
    return Sizing(node, True, 50, 5, femto(0.0), femto(1000.0 + error), 1)


def test_worst_error_either_order() -> None:
    small, large = sizing_with_error("small", 3.0), sizing_with_error("large", -5.0)
    assert worst_error([small, large]).node.name == "large"
    assert worst_error([large, small]).node.name == "large"


def test_report_largest_error() -> None:
    small, large = sizing_with_error("small", 3.0), sizing_with_error("large", -5.0)
    for sizings in ([small, large], [large, small]):
        assert report(sizings).splitlines()[-1] == "largest error: large, -0.500 %"


def test_report_table() -> None:
    family = read_family(FAMILY)
    (node,) = read_nodes(NODE_1, family, model_unit())
    text = report([size(node)])
    lines = text.splitlines()
    assert lines[0] == "unit-count rule, predistorted build, half-circuit values"
    assert lines[1].split()[:3] == ["node", "units", "rows"]
    row = lines[3].split()
    assert row[:4] == ["node_1", "83", "7", "2464.0"]
    assert row[6] == "2459.2"
    assert float(row[-2]) == pytest.approx(100 * (2459.225 - 2464) / 2464, abs=1e-3)
    assert lines[1].split()[-2:] == ["phase", "mdeg"]

    # 83 units in 7 rows of 12, 42 P and 41 N: 0.4296 - 7 * 0.3538 - 12 * 0.1215
    # + 84 * 0.1307 + 42 * 0.2957 + 41 * 0.1538 = 26.20 mdeg
    assert float(row[-1]) == pytest.approx(26.2, abs=0.05)
    assert lines[-1].startswith("largest error: node_1,")
    assert "uncompensated build" in report([size(node, compensated=False)])


def test_report_phase() -> None:
    sizing = sizing_with_error("node", 1.0)
    assert sizing.phase == pytest.approx(100.0, abs=1e-9)
    assert report([sizing]).splitlines()[3].split()[-1] == "100.0"
    bare = replace(sizing, node=replace(sizing.node, phase=None))
    with pytest.raises(PredistortionError, match="no series phase"):
        report([bare])


def test_nodes_need_series_phase(tmp_path: Path) -> None:
    text = FAMILY.read_text()
    path = tmp_path / "cap_array.toml"
    path.write_text(text[:text.index("[[series]]")])
    with pytest.raises(PredistortionError, match="gives no series phase"):
        read_nodes(NODE_1, read_family(path), model_unit())


def test_report_refused() -> None:
    with pytest.raises(PredistortionError):
        report([])
    family = read_family(FAMILY)
    (node,) = read_nodes(NODE_1, family, model_unit())
    with pytest.raises(PredistortionError, match="one build"):
        report([size(node), size(node, compensated=False)])
