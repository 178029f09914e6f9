from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from eritile.catalogue import tiles
from eritile.checks.wide_spacing import default_rule_file, main, read_rules
from eritile.pdk import METAL1, METAL3, METAL5, Layer

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "landing_too_close.patch"


class Drawing:
    def __init__(self, names: tuple[str, ...] = ("tile",)) -> None:
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = [self.layout.create_cell(name) for name in names]

    def box(self, layer: Layer, left: float, bottom: float, right: float, top: float, cell: int = 0) -> None:
        index = self.layout.layer(layer.number, layer.datatype)
        self.cells[cell].shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def lines(path: Path, gap: float, lower: float = 1.0, upper: float = 0.2, run: float = 2.0,
          layer: Layer = METAL5, vertical: bool = False) -> Path:
    """Two parallel lines of the given widths, the lower one first, gap apart over the run."""
    drawing = Drawing()
    boxes = [(0.0, 0.0, run, lower), (0.0, lower + gap, run, lower + gap + upper)]
    for left, bottom, right, top in boxes:
        if vertical:
            drawing.box(layer, bottom, left, top, right)
        else:
            drawing.box(layer, left, bottom, right, top)
    return drawing.write(path)


def drawn(path: Path, layer: Layer, *boxes: tuple[float, float, float, float]) -> Path:
    drawing = Drawing()
    for box in boxes:
        drawing.box(layer, *box)
    return drawing.write(path)


def run_check(capsys: pytest.CaptureFixture[str], *arguments: object) -> tuple[int, str, str]:
    status = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# limits

@pytest.mark.parametrize("gap, passes", [(0.235, False), (0.24, True)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_space_beside_a_wide_line(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], gap: float, passes: bool, wide_first: bool,
) -> None:
    lower, upper = (1.0, 0.2) if wide_first else (0.2, 1.0)
    status, out, _ = run_check(capsys, lines(tmp_path / "tile.gds", gap, lower, upper))
    assert status == (0 if passes else 1)
    assert ("M5.e" in out) is not passes


@pytest.mark.parametrize("vertical", [False, True])
def test_violation_gives_the_space_and_the_run(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], vertical: bool,
) -> None:
    status, out, _ = run_check(capsys, lines(tmp_path / "tile.gds", 0.22, run=2.5, vertical=vertical))
    assert status == 1
    assert "0.220 um of space over a run of 2.500 um" in out
    where = "(1.110, 1.250)" if vertical else "(1.250, 1.110)"
    assert f"M5.e at {where} um" in out


@pytest.mark.parametrize("width, passes", [(0.39, True), (0.395, False)])
def test_width_just_past_the_rule(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], width: float, passes: bool,
) -> None:
    status, _, _ = run_check(capsys, lines(tmp_path / "tile.gds", 0.22, width, width))
    assert status == (0 if passes else 1)


@pytest.mark.parametrize("run, passes", [(1.0, True), (1.005, False)])
def test_run_just_past_the_rule(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], run: float, passes: bool,
) -> None:
    status, _, _ = run_check(capsys, lines(tmp_path / "tile.gds", 0.22, run=run))
    assert status == (0 if passes else 1)


@pytest.mark.parametrize("stub, passes", [(0.5, True), (1.05, False)])
def test_only_the_wide_part_counts_toward_the_run(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], stub: float, passes: bool,
) -> None:
    # a narrow line widened by a stub on its far side faces its neighbour
    # along one straight edge, wide only where the stub is
    path = drawn(tmp_path / "tile.gds", METAL5, (0.0, 0.0, 5.0, 0.2), (0.0, 0.42, 5.0, 0.62), (2.0, 0.42, 2.0 + stub, 1.5))
    status, _, _ = run_check(capsys, path)
    assert status == (0 if passes else 1)


@pytest.mark.xfail(strict=True, reason="the run is judged edge by edge, so a 5 nm jog in the facing edge splits "
                   "1.8 um of run into two of 0.9 um, as in the kit's deck")
def test_run_across_a_jog(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path = drawn(tmp_path / "tile.gds", METAL5, (0.0, 0.0, 1.8, 1.0), (0.0, 1.22, 0.9, 1.52), (0.9, 1.225, 1.8, 1.525))
    status, _, _ = run_check(capsys, path)
    assert status == 1


def test_notch_inside_one_polygon(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path = drawn(tmp_path / "tile.gds", METAL3, (0.0, 0.0, 1.0, 3.0), (1.22, 0.0, 2.22, 3.0), (0.0, 0.0, 2.22, 0.5))
    status, out, _ = run_check(capsys, path)
    assert status == 1
    assert "M3.e" in out


@pytest.mark.parametrize("gap, passes", [(0.215, False), (0.22, True)])
def test_metal1_rule(tmp_path: Path, capsys: pytest.CaptureFixture[str], gap: float, passes: bool) -> None:
    status, out, _ = run_check(capsys, lines(tmp_path / "tile.gds", gap, 0.305, 0.16, layer=METAL1))
    assert status == (0 if passes else 1)
    assert ("M1.e" in out) is not passes


@pytest.mark.parametrize("width, passes", [(0.3, True), (0.305, False)])
def test_metal1_width_just_past_the_rule(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], width: float, passes: bool,
) -> None:
    status, out, _ = run_check(capsys, lines(tmp_path / "tile.gds", 0.2, width, width, layer=METAL1))
    assert status == (0 if passes else 1)
    assert ("M1.e" in out) is not passes


@pytest.mark.parametrize("gap, passes", [(0.595, False), (0.6, True)])
def test_space_beside_a_line_wider_than_ten(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], gap: float, passes: bool,
) -> None:
    status, out, _ = run_check(capsys, lines(tmp_path / "tile.gds", gap, 10.005, 0.2, run=10.005))
    assert status == (0 if passes else 1)
    assert ("M5.f" in out) is not passes
    assert "M5.e" not in out


def test_rules_are_the_kits() -> None:
    rules = {rule.name: (rule.layer.name, rule.space, rule.width, rule.run) for rule in read_rules(default_rule_file())}
    assert rules["M1.e"] == ("Metal1", 0.22, 0.3, 1.0)
    assert rules["M1.f"] == ("Metal1", 0.6, 10.0, 10.0)
    for metal in range(2, 6):
        assert rules[f"M{metal}.e"] == (f"Metal{metal}", 0.24, 0.39, 1.0)
        assert rules[f"M{metal}.f"] == (f"Metal{metal}", 0.6, 10.0, 10.0)
    assert len(rules) == 10


# the product

def test_every_built_tile_passes(capsys: pytest.CaptureFixture[str]) -> None:
    paths = [ROOT / "build" / "gds" / f"{name}.gds" for name in tiles()]
    status, out, err = run_check(capsys, *paths)
    assert status == 0, out + err
    assert out.count("wide-line spacing: 0 violations in") == len(paths)


def test_landing_too_close_is_caught(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "eritile", copy / "eritile", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    subprocess.run(
        [sys.executable, "-m", "eritile", "build", "cap_unit_p", "cap_unit_n", "--out", str(tmp_path / "build")],
        cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
        capture_output=True, text=True, check=True,
    )
    units = [tmp_path / "build" / "gds" / f"cap_unit_{side}.gds" for side in ("p", "n")]
    status, out, _ = run_check(capsys, *units)
    assert status == 1
    assert "cap_unit_p: M5.e at (2.250, 4.055) um: 0.210 um of space over a run of 2.100 um" in out
    assert "cap_unit_n: M5.e at (2.250, 1.945) um" in out


# inputs that can't be checked

def test_missing_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, _, err = run_check(capsys, tmp_path / "absent.gds")
    assert status == 1
    assert "can't be read" in err


def test_garbled_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path = tmp_path / "tile.gds"
    path.write_bytes(bytes((0x00, 0x06, 0x00, 0x02)) + b"garbled")
    status, _, err = run_check(capsys, path)
    assert status == 1
    assert "not a readable GDS file" in err


def test_text_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path = tmp_path / "tile.gds"
    path.write_text("not a layout\n")
    status, _, err = run_check(capsys, path)
    assert status == 1
    assert "not a GDS file" in err


def test_several_top_cells(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing(("first", "second"))
    drawing.box(METAL5, 0, 0, 1, 1, cell=0)
    drawing.box(METAL5, 0, 0, 1, 1, cell=1)
    path = drawing.write(tmp_path / "tile.gds")
    status, _, err = run_check(capsys, path)
    assert status == 1
    assert "several top cells" in err
    status, out, _ = run_check(capsys, path, "--cell", "second")
    assert status == 0
    assert "0 violations in second" in out


def test_unknown_cell(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, _, err = run_check(capsys, lines(tmp_path / "tile.gds", 0.3), "--cell", "other")
    assert status == 1
    assert "no cell is named other" in err


def test_cell_without_metal(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, _, err = run_check(capsys, drawn(tmp_path / "tile.gds", Layer("Activ", 1), (0, 0, 1, 1)))
    assert status == 1
    assert "no shape on Metal1" in err


def test_one_bad_file_fails_the_run(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, out, err = run_check(capsys, lines(tmp_path / "tile.gds", 0.3), tmp_path / "absent.gds")
    assert status == 1
    assert "0 violations in tile" in out
    assert "absent.gds" in err


def rule_file(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("{", "not a JSON rule file"),
    ("[]", "no drc_rules table"),
    (json.dumps({"drc_rules": {"M1_e": 0.22}}), "no number for M1_e_w"),
    (json.dumps({"drc_rules": {"M1_e": "0.22"}}), "no number for M1_e\n"),
    (json.dumps({"drc_rules": {"M1_e": -0.22}}), "not a length above 0"),
])
def test_garbled_rule_file(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], text: str, message: str,
) -> None:
    rules = rule_file(tmp_path / "rules.json", text)
    status, out, err = run_check(capsys, lines(tmp_path / "tile.gds", 0.3), "--rules", rules)
    assert status == 1
    assert message in err
    assert out == ""


def test_missing_rule_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, _, err = run_check(capsys, lines(tmp_path / "tile.gds", 0.3), "--rules", tmp_path / "absent.json")
    assert status == 1
    assert "can't be read" in err


def test_no_kit(tmp_path: Path, capsys: pytest.CaptureFixture[str], monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status, _, err = run_check(capsys, lines(tmp_path / "tile.gds", 0.3))
    assert status == 1
    assert "ihp-sg13g2 is not installed" in err
