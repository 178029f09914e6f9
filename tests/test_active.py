from __future__ import annotations

import subprocess
from collections import Counter
from pathlib import Path

import pytest

from eritile.catalogue import DIFFPAIR_CASES, MIRROR_CASES, holds_mos, tiles
from eritile.checks.guard_rings import main as check_guard_rings
from eritile.layout import write_gds
from eritile.netlist import spice_deck, subcircuit
from eritile.pdk import ACTIV, METAL1, METAL3, METAL4, NWELL, PSD, kit_root
from eritile.spice import simulate
from eritile.tile import Edge, Port, Tile, TileError
from eritile.tiles.active import diffpair, guard_ring_wrapper, mirror
from eritile.tiles.guard_ring import MARGIN, guard_ring
from eritile.tiles.mos import arranged
from eritile.units import um


def centroid(tile: Tile, prefix: str) -> tuple[float, float]:
    units = [device for device in tile.all_devices() if device.name.startswith(prefix)]
    return sum(float(device.x) for device in units) / len(units), sum(float(device.y) for device in units) / len(units)


def edges(tile: Tile) -> dict[str, set[Edge]]:
    found: dict[str, set[Edge]] = {}
    for port in tile.ports:
        found.setdefault(port.net, set()).add(port.edge)
    return found


# input pair

@pytest.mark.parametrize("sources, nets", [("joined", {"S"}), ("split", {"SP", "SN"})])
def test_pair_netlist(sources: str, nets: set[str]) -> None:
    tile = diffpair(16.0, 0.5, 1.0, sources)  # type: ignore[arg-type]
    devices = tile.all_devices()
    sides = Counter((device.nodes[0], device.nodes[1]) for device in devices)
    assert sides[("DP", "GP")] == 4 and sides[("DN", "GN")] == 4
    assert sides[("VSS", "VSS")] == 4
    assert {device.nodes[2] for device in devices if device.nodes[0] != "VSS"} == nets
    assert all(device.nodes[3] == "VSS" for device in devices)
    assert all(dict(device.parameters)["ng"] == "4" for device in devices if device.nodes[0] != "VSS")
    assert "m=" not in spice_deck(tile)


def test_pair_common_centroid() -> None:
    tile = diffpair(8.0, 2.0, 1.0, "split")
    first, second = centroid(tile, "MA"), centroid(tile, "MB")
    assert first == pytest.approx(second, abs=1e-6)
    rows = Counter(float(device.y) for device in tile.all_devices() if device.name.startswith("MA"))
    assert sorted(rows.values()) == [2, 2]


def test_pair_dummies_end_every_row() -> None:
    tile = diffpair(16.0, 0.5, 1.0, "joined")
    for row in sorted({float(device.y) for device in tile.all_devices()}):
        line = sorted((device for device in tile.all_devices() if float(device.y) == row), key=lambda device: float(device.x))
        assert line[0].name.startswith("MD") and line[-1].name.startswith("MD")
        assert not any(device.name.startswith("MD") for device in line[1:-1])


def test_pair_ports() -> None:
    found = edges(diffpair(40.0, 1.0, 2.5, "split"))
    assert found["GP"] == found["GN"] == {Edge.BOTTOM}
    assert found["DP"] == found["DN"] == {Edge.TOP}
    assert found["SP"] == found["SN"] == found["VSS"] == {Edge.RIGHT}


@pytest.mark.parametrize(
    "width, length, finger, sources, says",
    [
        (16.0, 0.5, 0.29, "joined", "below 0.3"),
        (16.0, 0.5, 0.305, "joined", "10 nm"),
        (16.0, 0.29, 1.0, "joined", "too short"),
        (15.0, 0.5, 1.0, "joined", "four equal units"),
        (16.0, 0.5, 3.0, "joined", "whole number"),
        (16.0, 0.5, 1.0, "both", "joined or split"),
        (float("nan"), 0.5, 1.0, "joined", "whole number"),
    ],
)
def test_pair_refused(width: float, length: float, finger: float, sources: str, says: str) -> None:
    with pytest.raises(TileError, match=says):
        diffpair(width, length, finger, sources)  # type: ignore[arg-type]


def test_pair_just_inside() -> None:
    tile = diffpair(4.8, 0.3, 0.3, "joined")
    assert len(tile.all_devices()) == 12


# mirror

@pytest.mark.parametrize("inputs, outputs", [(1, 2), (2, 1), (1, 1), (3, 4), (4, 3)])
def test_mirror_ratio(inputs: int, outputs: int) -> None:
    tile = mirror("nmos", (inputs, outputs), 4.0, 1.0, 1.0)
    devices = tile.all_devices()
    bottom = Counter(device.nodes[0] for device in devices if device.nodes[1] == "IN")
    cascode = Counter(device.nodes[0] for device in devices if device.nodes[1] == "VC")
    assert bottom == {"XA": inputs, "XB": outputs}
    assert cascode == {"IN": inputs, "OUT": outputs}
    assert "m=" not in spice_deck(tile)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1), (2, 4), (4, 2), (3, 3)])
def test_arranged_centroid(first: int, second: int) -> None:
    order = arranged(first, second)
    assert order.count(True) == first and order.count(False) == second
    middle = (len(order) - 1) / 2
    for group in (True, False):
        positions = [index for index, value in enumerate(order) if value == group]
        offset = abs(sum(positions) / len(positions) - middle)
        assert offset == pytest.approx(0.0) if max(first, second) % 2 == 0 else offset <= 0.5


def test_mirror_rails() -> None:
    nmos = mirror("nmos", (1, 2), 8.0, 2.0, 2.0)
    pmos = mirror("pmos", (1, 1), 16.0, 1.0, 2.0)
    assert {device.nodes[3] for device in nmos.all_devices()} == {"VSS"}
    assert {device.nodes[3] for device in pmos.all_devices()} == {"VDD"}
    assert edges(pmos)["VDD"] == {Edge.RIGHT} and edges(pmos)["VSS"] == {Edge.RIGHT}
    assert edges(pmos)["IN"] == {Edge.BOTTOM} and edges(pmos)["OUT"] == {Edge.TOP}


def test_pmos_well_tie() -> None:
    tile = mirror("pmos", (1, 1), 16.0, 1.0, 2.0)
    well = [rect for rect in tile.shapes if rect.layer == NWELL]
    implant = [rect for rect in tile.shapes if rect.layer == PSD]
    ties = []
    for rect in tile.shapes:
        if rect.layer != ACTIV:
            continue
        inside = any(w.x0 <= rect.x0 and w.y0 <= rect.y0 and rect.x1 <= w.x1 and rect.y1 <= w.y1 for w in well)
        doped = any(not (p.x1 <= rect.x0 or rect.x1 <= p.x0 or p.y1 <= rect.y0 or rect.y1 <= p.y0) for p in implant)
        if inside and not doped:
            ties.append(rect)
    assert len(ties) == 1
    assert float(ties[0].y1) - float(ties[0].y0) >= 1.0


@pytest.mark.parametrize(
    "kind, ratio, says",
    [
        ("nmos", (0, 2), "at least one unit"),
        ("nmos", (True, 2), "whole unit counts"),
        ("nmos", (1.0, 2), "whole unit counts"),
        ("cmos", (1, 2), "nmos or pmos"),
    ],
)
def test_mirror_refused(kind: str, ratio: tuple[object, object], says: str) -> None:
    with pytest.raises(TileError, match=says):
        mirror(kind, ratio, 4.0, 1.0, 1.0)  # type: ignore[arg-type]


# guard ring

def test_ring_carries_ports() -> None:
    wrapper = guard_ring_wrapper()
    found = edges(wrapper)
    assert found["G"] == {Edge.BOTTOM} and found["D"] == {Edge.TOP} and found["VSS"] == {Edge.RIGHT}
    assert all(port.layer in (METAL3, METAL4) for port in wrapper.ports)


def test_ring_refuses_low_metal() -> None:
    core = Tile("core", um(2.0), um(2.0), (Port("A", "A", "A", METAL1, Edge.LEFT, um(1.0), um(0.2)),))
    with pytest.raises(TileError, match="can't cross the ring"):
        guard_ring(core, "ringed")


def test_ring_margin_on_grid() -> None:
    core = Tile("core", um(2.0), um(3.0), (Port("A", "A", "A", METAL3, Edge.TOP, um(1.0), um(0.3)),))
    ringed = guard_ring(core, "ringed")
    assert float(ringed.width) == pytest.approx(2.0 + 2 * MARGIN)
    assert float(ringed.ports[0].offset) == pytest.approx(1.0 + MARGIN)


def test_every_mos_tile_is_ringed(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    paths = []
    for name, maker in tiles().items():
        tile = maker()
        if holds_mos(tile):
            paths.append(tmp_path / f"{name}.gds")
            write_gds(tile, paths[-1])
    assert len(paths) == len(DIFFPAIR_CASES) + len(MIRROR_CASES) + 1
    assert check_guard_rings([str(path) for path in paths]) == 0
    assert capsys.readouterr().out.count(" pass") == len(paths)


def test_fault_patch_applies() -> None:
    root = Path(__file__).resolve().parents[1]
    patch = root / "tests" / "faults" / "guard_ring_removed.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=root, capture_output=True, text=True, check=False
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout


# mirror ratio from the tile's netlist, with the cascode gates about one VGS
# plus a saturation voltage from the rail and the output at 0.6 V

MIRROR_BENCH = """{cell} at {current:g} A into IN
.lib cornerMOSlv.lib mos_tt
.include {netlist}
Xdut {ports} {cell}
{supplies}
.control
op
let ratio = {output} / {reference:g}
print ratio
.endc
.end
"""


@pytest.mark.parametrize("case", MIRROR_CASES, ids=lambda case: f"{case[0]}_{case[1][0]}to{case[1][1]}")
def test_mirror_ratio_simulated(case: tuple[str, tuple[int, int], float, float, float], tmp_path: Path) -> None:
    kind, ratio, width, length, finger = case
    tile = mirror(kind, ratio, width, length, finger)  # type: ignore[arg-type]
    netlist = tmp_path / f"{tile.name}.spice"
    netlist.write_text(spice_deck(tile))
    ports = " ".join(subcircuit(tile).ports)
    current = 10e-6
    if kind == "nmos":
        supplies = "\n".join([f"Iin 0 IN {current:g}", "Vc VC 0 0.55", "Vout OUT 0 0.6", "Vss VSS 0 0"])
        output = "-i(vout)"
    else:
        supplies = "\n".join([f"Iin IN 0 {current:g}", "Vdd VDD 0 1.2", "Vc VC 0 0.65", "Vout OUT 0 0.6", "Vss VSS 0 0"])
        output = "i(vout)"
    deck = MIRROR_BENCH.format(cell=tile.name, current=current, netlist=netlist, ports=ports, supplies=supplies,
                               output=output, reference=current)
    measured = simulate(deck, tmp_path / "run", kit_root(), ["ratio"])["ratio"]
    assert measured == pytest.approx(ratio[1] / ratio[0], rel=0.03)
