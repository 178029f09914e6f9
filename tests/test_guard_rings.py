from __future__ import annotations

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from eritile.checks.guard_rings import main
from eritile.pdk import (
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2,
    VIA3, Layer, pcell,
)

ROOT = Path(__file__).resolve().parents[1]
GAP = 0.005


class Drawing:
    def __init__(self, name: str = "tile", layout: db.Layout | None = None) -> None:
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer: Layer, left: float, bottom: float, right: float, top: float) -> None:
        index = self.layout.layer(layer.number, layer.datatype)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer: Layer, text: str, x: float, y: float) -> None:
        index = self.layout.layer(layer.number, layer.datatype)
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def device(self, x: float, y: float, width: float = 2.0, height: float = 1.0, pmos: bool = False) -> str:
        self.box(ACTIV, x, y, x + width, y + height)
        middle = x + width / 2
        self.box(GATPOLY, middle - 0.25, y - 0.18, middle + 0.25, y + height + 0.18)
        if pmos:
            self.box(PSD, x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)
            self.box(NWELL, x - 1.0, y - 1.0, x + width + 1.0, y + height + 1.0)
        return f"({middle:.2f}, {y + height / 2:.2f}) um"

    def frame(
        self, layer: Layer, left: float, bottom: float, right: float, top: float,
        width: float, gap: float = 0.0, kiss: bool = False,
    ) -> None:
        self.box(layer, left, bottom, right, bottom + width)
        self.box(layer, left, top - width, right, top)
        self.box(layer, left, bottom + width, left + width, top - width)
        middle = round((bottom + top) / 2, 3)
        if kiss:
            self.box(layer, right, bottom + width, right + width, top - width)
        elif gap:
            self.box(layer, right - width, bottom + width, right, middle)
            self.box(layer, right - width, middle + gap, right, top - width)
        else:
            self.box(layer, right - width, bottom + width, right, top - width)

    def ring(
        self, left: float = 0.0, bottom: float = 0.0, right: float = 10.0, top: float = 8.0,
        net: str | None = "VSS", gap: Layer | None = None, kiss: bool = False,
    ) -> None:
        width = 0.5
        for layer in (ACTIV, METAL1):
            self.frame(layer, left, bottom, right, top, width, GAP if gap == layer else 0.0, kiss)
        self.frame(
            PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, width + 0.2,
            GAP if gap == PSD else 0.0, kiss,
        )
        for x, y in ((left + width / 2, (bottom + top) / 2), ((left + right) / 2, bottom + width / 2)):
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if net is not None:
            self.label(METAL1.text, net, left + width / 2, (bottom + top) / 2)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def run(capsys: pytest.CaptureFixture[str], *arguments: str | Path) -> tuple[int, str, str]:
    status = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def guarded(
    folder: Path, name: str = "tile.gds", net: str | None = "VSS", gap: Layer | None = None, kiss: bool = False,
) -> tuple[Path, str]:
    drawing = Drawing()
    drawing.ring(net=net, gap=gap, kiss=kiss)
    where = drawing.device(3.0, 3.0)
    return drawing.write(folder / name), where


# rings

def test_good_ring(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path, _ = guarded(tmp_path)
    assert run(capsys, path) == (0, "guard rings: 1 of 1 devices in tile pass\n", "")


@pytest.mark.parametrize("missing", [None, VIA2], ids=["stack", "no_via2"])
def test_label_through_via_stack(tmp_path: Path, capsys: pytest.CaptureFixture[str], missing: Layer | None) -> None:
    drawing = Drawing()
    drawing.ring(net=None)
    drawing.device(3.0, 3.0)
    x, y = 5.0, 0.25
    for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)):
        if via != missing:
            drawing.box(via, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.box(metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.label(METAL4.text, "VSS", x, y)
    status, out, _ = run(capsys, drawing.write(tmp_path / "tile.gds"))
    assert status == (0 if missing is None else 1)
    assert ("(on no labelled net)" in out) == (missing is not None)


def test_other_label_on_vss(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.ring()
    drawing.device(3.0, 3.0)
    drawing.label(METAL1.text, "GND", 5.0, 0.25)
    assert run(capsys, drawing.write(tmp_path / "tile.gds"))[0] == 0


def test_label_on_drawing_layer(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.ring(net=None)
    drawing.device(3.0, 3.0)
    drawing.label(METAL1, "VSS", 5.0, 7.75)
    assert run(capsys, drawing.write(tmp_path / "tile.gds"))[0] == 0


@pytest.mark.parametrize("layer", [ACTIV, METAL1, PSD], ids=lambda layer: layer.name)
def test_one_grid_gap(tmp_path: Path, capsys: pytest.CaptureFixture[str], layer: Layer) -> None:
    path, where = guarded(tmp_path, gap=layer)
    status, out, _ = run(capsys, path)
    assert status == 1
    assert out.splitlines() == [
        f"tile: no closed guard ring around the MOS device at {where}",
        "guard rings: 0 of 1 devices in tile pass",
    ]


def test_corner_touch_is_open(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path, _ = guarded(tmp_path, kiss=True)
    status, out, _ = run(capsys, path)
    assert status == 1 and "no closed guard ring" in out


@pytest.mark.parametrize("reach, status", [(10.0, 0), (10.005, 1)])
def test_distance(tmp_path: Path, capsys: pytest.CaptureFixture[str], reach: float, status: int) -> None:
    drawing = Drawing()
    drawing.ring(right=41.0, top=41.0)
    drawing.device(2.0, 10.5, width=round(reach - 1.5, 3), height=20.0)
    result, out, _ = run(capsys, drawing.write(tmp_path / "tile.gds"))
    assert result == status
    assert ("guard ring too far" in out) == bool(status)


def test_distance_option(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path, where = guarded(tmp_path)
    status, out, _ = run(capsys, path, "--distance", "2.0")
    assert status == 1
    assert out.splitlines()[0] == f"tile: guard ring too far from the MOS device at {where} (more than 2 um)"
    assert run(capsys, path, "--distance", "3.5")[0] == 0
    for refused in ("-1", "0", "nan", "1e9", "far"):
        with pytest.raises(SystemExit):
            main([str(path), "--distance", refused])


@pytest.mark.parametrize("distance, accepted", [("1000", True), ("1000.001", False)])
def test_largest_distance(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], distance: str, accepted: bool,
) -> None:
    path, _ = guarded(tmp_path)
    if accepted:
        assert run(capsys, path, "--distance", distance)[0] == 0
    else:
        with pytest.raises(SystemExit):
            main([str(path), "--distance", distance])
        assert "up to 1000 um" in capsys.readouterr().err


@pytest.mark.parametrize("unguarded_first", [True, False])
def test_one_of_two_unguarded(tmp_path: Path, capsys: pytest.CaptureFixture[str], unguarded_first: bool) -> None:
    drawing = Drawing()
    if unguarded_first:
        lost = drawing.device(1.0, 3.0)
        drawing.ring(left=5.0, right=15.0)
        kept = drawing.device(8.0, 3.0)
    else:
        drawing.ring()
        kept = drawing.device(3.0, 3.0)
        lost = drawing.device(12.0, 3.0)
    status, out, _ = run(capsys, drawing.write(tmp_path / "tile.gds"))
    assert status == 1
    assert out.splitlines() == [
        f"tile: no closed guard ring around the MOS device at {lost}",
        "guard rings: 1 of 2 devices in tile pass",
    ]
    assert kept not in out


@pytest.mark.parametrize("net, reason", [("GND", "on GND"), (None, "on no labelled net")])
def test_wrong_net(tmp_path: Path, capsys: pytest.CaptureFixture[str], net: str | None, reason: str) -> None:
    path, where = guarded(tmp_path, net=net)
    status, out, _ = run(capsys, path)
    assert status == 1
    assert out.splitlines()[0] == f"tile: guard ring not on VSS around the MOS device at {where} ({reason})"


def test_pmos_in_ptap_ring(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.ring()
    drawing.device(3.0, 3.0, pmos=True)
    assert run(capsys, drawing.write(tmp_path / "tile.gds"))[0] == 0


def test_ring_inside_nwell(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.ring()
    drawing.device(3.0, 3.0, pmos=True)
    drawing.box(NWELL, -1.0, -1.0, 11.0, 9.0)
    status, out, _ = run(capsys, drawing.write(tmp_path / "tile.gds"))
    assert status == 1 and "no closed guard ring" in out


# kit PCell

@pytest.mark.parametrize("ringed", [True, False])
def test_kit_nmos(tmp_path: Path, capsys: pytest.CaptureFixture[str], ringed: bool) -> None:
    drawing = Drawing()
    transistor = pcell(drawing.layout, "nmos", {"w": "2u", "l": "0.5u", "ng": "2"})
    drawing.cell.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(3.0, 3.0)))
    if ringed:
        ring = Drawing("ring", drawing.layout)
        ring.ring(net=None)
        drawing.cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
        drawing.label(METAL1.text, "VSS", 5.0, 0.25)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = tmp_path / "tile.gds"
    drawing.layout.write(str(path), options)

    status, out, _ = run(capsys, path)
    assert status == (0 if ringed else 1)
    assert out.splitlines()[-1] == f"guard rings: {2 if ringed else 0} of 2 devices in tile pass"
    assert out.count("no closed guard ring") == (0 if ringed else 2)


# files and cells that can't be checked

def one_error(status: int, out: str, err: str, reason: str) -> None:
    assert status == 1 and out == ""
    assert len(err.splitlines()) == 1 and reason in err
    assert "Traceback" not in err


def test_no_ring_layers(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.device(3.0, 3.0)
    one_error(*run(capsys, drawing.write(tmp_path / "tile.gds")), "none of the guard ring's layers")


def test_no_device(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.ring()
    one_error(*run(capsys, drawing.write(tmp_path / "tile.gds")), "no MOS device")


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_unreadable(tmp_path: Path, capsys: pytest.CaptureFixture[str], content: str) -> None:
    path, _ = guarded(tmp_path)
    data = path.read_bytes()
    garbled = {
        "random": random.Random(7).randbytes(4096),
        "truncated": data[: len(data) // 2],
        "empty": b"",
    }[content]
    path.write_bytes(garbled)
    one_error(*run(capsys, path), str(path))


def test_missing_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    one_error(*run(capsys, tmp_path / "missing.gds"), "can't be read")


def test_cell_choice(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.ring()
    drawing.device(3.0, 3.0)
    drawing.layout.create_cell("spare")
    path = drawing.write(tmp_path / "tile.gds")
    one_error(*run(capsys, path), "several top cells")
    one_error(*run(capsys, path, "--cell", "nocell"), "no cell is named nocell")
    assert run(capsys, path, "--cell", "tile")[0] == 0


def test_command_line(tmp_path: Path) -> None:
    good, _ = guarded(tmp_path, "good.gds")
    open_ring, _ = guarded(tmp_path, "open.gds", gap=METAL1)

    def status(*arguments: str | Path) -> int:
        command = [sys.executable, "-m", *map(str, arguments)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120).returncode

    assert status("eritile.checks.guard_rings", good) == 0
    assert status("eritile.checks.guard_rings", good, open_ring) == 1
    assert status("eritile", "check-guard-rings", good) == 0


def toothed() -> Drawing:
    # a tooth from the bottom of the ring, its tip at (11.0, 20.0) um
    drawing = Drawing()
    drawing.ring(right=40.0, top=40.0)
    for layer, grow in ((ACTIV, 0.0), (METAL1, 0.0), (PSD, 0.1)):
        drawing.box(layer, 10.0 - grow, 0.5, 11.0 + grow, 20.0 + grow)
    return drawing


# the far corner of the device lies 10.6 um (fails) or 9.9 um (passes)
# diagonally from the tip of a tooth that points into the opening
@pytest.mark.parametrize("corner, passes", [(18.3, False), (17.8, True)])
def test_distance_past_an_inner_corner(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], corner: float, passes: bool,
) -> None:
    drawing = toothed()
    drawing.device(corner, corner + 9.0, width=0.2, height=0.2)
    status, out, _ = run(capsys, drawing.write(tmp_path / "tooth.gds"))
    assert (status == 0) is passes
    assert ("too far" in out) is not passes


# the far corner of the device lies 3.535 um or 3.536 um along both axes
# from the tip of the tooth, 4.9992 um (passes) or 5.0007 um (fails) away
@pytest.mark.parametrize(
    "offset, passes",
    [
        (3.535, True),
        (3.536, False),
    ],
)
def test_distance_along_a_diagonal(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], offset: float, passes: bool,
) -> None:
    drawing = toothed()
    corner = round(11.0 + offset - 0.2, 3), round(20.0 + offset - 0.2, 3)
    drawing.device(*corner, width=0.2, height=0.2)
    status, out, _ = run(capsys, drawing.write(tmp_path / "tooth.gds"), "--distance", "5")
    assert (status == 0) is passes
    assert ("too far" in out) is not passes
