from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from eritile.kit_models import (
    CORNER_FILE,
    RESISTOR_CORNER_FILE,
    KitModelError,
    read_cmim_model,
    read_rppd_model,
    rppd_resistance,
    unit_capacitance,
)
from eritile.pdk import ngspice_models
from eritile.units import um

MODEL_FILE = "capacitors_mod.lib"
RESISTOR_FILE = "resistors_mod.lib"
TYPICAL_SECTION = """.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0

.include capacitors_mod.lib
.ENDL cap_typ
"""


@pytest.fixture
def models(tmp_path: Path) -> Path:
    for name in (CORNER_FILE, MODEL_FILE):
        shutil.copyfile(ngspice_models() / name, tmp_path / name)
    return tmp_path


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


# kit files

def test_typical_corner() -> None:
    model = read_cmim_model(ngspice_models())
    assert model.area_capacitance == pytest.approx(1.5e-15, rel=1e-12)
    assert model.perimeter_capacitance == pytest.approx(40e-18, rel=1e-12)


def test_best_case_corner() -> None:
    best = read_cmim_model(ngspice_models(), "cap_bcs")
    assert best.area_capacitance == pytest.approx(0.9 * 1.5e-15, rel=1e-12)
    assert best.perimeter_capacitance == pytest.approx(40e-18, rel=1e-12)


def test_copied_files_read_alike(models: Path) -> None:
    assert read_cmim_model(models) == read_cmim_model(ngspice_models())


# broken inputs

def test_missing_corner_file(models: Path) -> None:
    (models / CORNER_FILE).unlink()
    with pytest.raises(FileNotFoundError):
        read_cmim_model(models)


def test_missing_model_file(models: Path) -> None:
    (models / MODEL_FILE).unlink()
    with pytest.raises(FileNotFoundError):
        read_cmim_model(models)


def test_missing_corner_section(models: Path) -> None:
    edit(models / CORNER_FILE, TYPICAL_SECTION, "")
    with pytest.raises(KitModelError, match="no section"):
        read_cmim_model(models)


def test_unknown_corner() -> None:
    with pytest.raises(KitModelError, match="no section"):
        read_cmim_model(ngspice_models(), "cap_nocorner")


def test_garbled_area_capacitance(models: Path) -> None:
    edit(models / CORNER_FILE, "cap_carea = 1.5E-15", "cap_carea = 1.5E-1x5")
    with pytest.raises(KitModelError, match="not a number"):
        read_cmim_model(models)


def test_garbled_product(models: Path) -> None:
    edit(models / CORNER_FILE, "0.9*1.5E-15", "0.9*1.5E-1x5")
    with pytest.raises(KitModelError):
        read_cmim_model(models, "cap_bcs")


def test_missing_area_parameter(models: Path) -> None:
    edit(models / CORNER_FILE, TYPICAL_SECTION, TYPICAL_SECTION.replace(".param cap_carea = 1.5E-15\n", ""))
    with pytest.raises(KitModelError, match="cap_carea"):
        read_cmim_model(models)


def test_missing_perimeter_capacitance(models: Path) -> None:
    edit(models / MODEL_FILE, " CJSW=40E-18", "")
    with pytest.raises(KitModelError, match="CJSW"):
        read_cmim_model(models)


def test_zero_area_capacitance(models: Path) -> None:
    edit(models / CORNER_FILE, "cap_carea = 1.5E-15", "cap_carea = 0")
    with pytest.raises(KitModelError, match="not positive"):
        read_cmim_model(models)


def test_empty_plate() -> None:
    with pytest.raises(ValueError):
        unit_capacitance(read_cmim_model(ngspice_models()), um(0), um(2.5))


# rppd

@pytest.fixture
def resistor_models(tmp_path: Path) -> Path:
    for name in (RESISTOR_CORNER_FILE, RESISTOR_FILE):
        shutil.copyfile(ngspice_models() / name, tmp_path / name)
    return tmp_path


def test_rppd_corners() -> None:
    typical = read_rppd_model(ngspice_models())
    assert (typical.sheet, typical.head) == pytest.approx((260.0, 35.0), rel=1e-12)
    assert read_rppd_model(ngspice_models(), "res_wcs").sheet == pytest.approx(286.0, rel=1e-12)


def test_rppd_head_from_its_own_subcircuit(resistor_models: Path) -> None:
    edit(resistor_models / RESISTOR_FILE, "+rzspec=35e-6", "+rzspec=70e-6")
    assert read_rppd_model(resistor_models).head == pytest.approx(70.0, rel=1e-12)


def test_rppd_head_missing(resistor_models: Path) -> None:
    edit(resistor_models / RESISTOR_FILE, "+rzspec=35e-6\n", "")
    with pytest.raises(KitModelError, match="rzspec"):
        read_rppd_model(resistor_models)


def test_rppd_empty_strip() -> None:
    model = read_rppd_model(ngspice_models())
    with pytest.raises(ValueError):
        rppd_resistance(model, um(1.0), um(2.0), 0)
