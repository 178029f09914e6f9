from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LOAD = "from eritile.pdk import pcell_library; print(pcell_library().name())"


def load_in(temporary: Path) -> subprocess.CompletedProcess[str]:
    """Load the kit's PCell library in a fresh interpreter whose temporary folder is the given one."""
    environment = dict(os.environ, TMPDIR=str(temporary))
    return subprocess.run(
        [sys.executable, "-c", LOAD], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )


def test_pycells_load_beside_a_blocked_scratch_name(tmp_path: Path) -> None:
    """The kit writes its preprocessed pycells under fixed names in the temporary folder.

    A folder where the file of that name should go stands for another build's
    file, removed or written under this one: the load must not touch it.
    """
    (tmp_path / "bondpad_code_pre.py").mkdir()
    loaded = load_in(tmp_path)
    assert loaded.returncode == 0, loaded.stderr[-2000:]
    assert loaded.stdout.split()[-1] == "SG13_dev"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]


def test_pycells_load_leaves_no_scratch_file(tmp_path: Path) -> None:
    loaded = load_in(tmp_path)
    assert loaded.returncode == 0, loaded.stderr[-2000:]
    assert list(tmp_path.iterdir()) == []
