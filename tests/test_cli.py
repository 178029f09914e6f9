from __future__ import annotations

import errno
import os
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import Any

import pytest

from eritile.catalogue import tiles
from eritile.cli import main

ROOT = Path(__file__).resolve().parents[1]

def refused(capsys: pytest.CaptureFixture[str], out: Path, folder: Path) -> str:
    assert main(["build", "cap_null", "--out", str(out)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    lines = printed.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("eritile build: ")
    assert str(folder) in lines[0]
    return lines[0]


# build folders

def test_build_into_a_new_folder(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    out = tmp_path / "nested" / "build"
    assert main(["build", "cap_null", "--out", str(out)]) == 0
    assert capsys.readouterr().out == "built cap_null\n"
    for name in ("gds/cap_null.gds", "netlist/cap_null.spice", "lef/cap_null.lef"):
        assert (out / name).is_file(), name


def test_build_under_a_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    refused(capsys, blocker / "build", blocker / "build")


def test_build_into_a_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    out = tmp_path / "build"
    out.write_text("")
    refused(capsys, out, out)


def test_build_where_gds_is_a_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    out = tmp_path / "build"
    out.mkdir()
    (out / "gds").write_text("")
    refused(capsys, out, out / "gds")


def refuse_writes_in(monkeypatch: pytest.MonkeyPatch, folder: Path) -> None:
    """The kernel's answer in a read-only folder, given to root as well, which the mode bits don't stop."""
    opened = tempfile.TemporaryFile

    def temporary(*arguments: Any, **options: Any) -> Any:
        if Path(options.get("dir", "")) == folder:
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(folder))
        return opened(*arguments, **options)

    monkeypatch.setattr(tempfile, "TemporaryFile", temporary)


def test_build_into_a_read_only_folder(tmp_path: Path, capsys: pytest.CaptureFixture[str],
                                       monkeypatch: pytest.MonkeyPatch) -> None:
    out = tmp_path / "build"
    refuse_writes_in(monkeypatch, out / "gds")
    refused(capsys, out, out / "gds")


def test_build_into_a_read_only_netlist_folder(tmp_path: Path, capsys: pytest.CaptureFixture[str],
                                               monkeypatch: pytest.MonkeyPatch) -> None:
    out = tmp_path / "build"
    refuse_writes_in(monkeypatch, out / "netlist")
    assert "Permission denied" in refused(capsys, out, out / "netlist")


def test_build_under_a_file_through_the_module(tmp_path: Path) -> None:
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = blocker / "build"
    result = subprocess.run([sys.executable, "-m", "eritile", "build", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, check=False, timeout=120)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("eritile build: ") and str(out) in lines[0]


# other subcommands

def test_tiles_lists_the_catalogue(capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["tiles"]) == 0
    assert capsys.readouterr().out.splitlines() == list(tiles())


def test_characterise_help(capsys: pytest.CaptureFixture[str]) -> None:
    with pytest.raises(SystemExit) as stopped:
        main(["characterise", "--help"])
    assert stopped.value.code == 0
    assert capsys.readouterr().out.startswith("usage: eritile characterise")


def test_characterise_without_a_configuration(capsys: pytest.CaptureFixture[str]) -> None:
    with pytest.raises(SystemExit) as stopped:
        main(["characterise"])
    assert stopped.value.code == 2


def test_characterise_missing_configuration(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    missing = tmp_path / "missing.toml"
    assert main(["characterise", str(missing), "--out", str(tmp_path / "tables")]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"characterise: {missing}: can't be read")
    assert not (tmp_path / "tables").exists()


# no cell of the configuration is built, so nothing is extracted and the fit has no cells
def test_characterise_nothing_built(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    config = tmp_path / "nokit.toml"
    config.write_text('[library]\ncells = ["nokit_cell"]\n')
    arguments = ["characterise", str(config), "--out", str(tmp_path / "tables"),
                 "--extracted", str(tmp_path / "extracted"), "--work", str(tmp_path / "work")]
    assert main(arguments) == 1
    assert "unit and array cells can't fit" in capsys.readouterr().err
