import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eritile import bench_post, loop_gain, ota_study
from eritile.netlist import spice_deck
from eritile.ota_study import TYPICAL, Point, corner_lines
from eritile.pdk import kit_root
from eritile.spice import printed_value, run_ngspice
from eritile.tile import Edge, TileError
from eritile.tiles.cgm_bias import CHOSEN, cgm_bias
from eritile.tiles.ota import ota
from eritile.tiles.schematic import HBT, MIM, NMOS, PMOS, RPPD, Mos
from eritile.tiles.wiring import ROUTE_LINES


def test_ports_meet_the_channel_lines() -> None:
    tile = cgm_bias()
    assert [(port.net, port.edge, float(port.offset), float(port.width)) for port in tile.ports] == [
        (net, Edge.TOP, centre, width) for net, centre, width in ROUTE_LINES
    ]
    assert spice_deck(tile).splitlines()[1] == ".subckt cgm_bias VSS VBN VCM VDD"


def test_multiplier_holds_four_copies_of_the_reference() -> None:
    devices = {device.name: device for device in cgm_bias().all_devices()}
    reference = devices["MN1"]
    copies = [device for name, device in devices.items() if name.startswith("MN2_")]
    assert len(copies) == CHOSEN.multiplier == 4
    assert all(copy.parameters == reference.parameters and copy.nodes == ("ND", "NG", "NS", "VSS") for copy in copies)
    assert devices["R0"].model == RPPD and devices["R0"].nodes == ("NS", "VSS", "VSS")


def test_mirrors_share_vbp_in_whole_units() -> None:
    tile = cgm_bias()
    drains: dict[str, int] = {}
    for device in tile.all_devices():
        if device.model == PMOS and device.nodes[1] == "VBP":
            assert device.parameters == (("w", "10u"), ("l", "2u"), ("ng", "4"))
            drains[device.nodes[0]] = drains.get(device.nodes[0], 0) + 1
    assert drains == {"NG": 8, "ND": 8, "VBN": 3, "VB": 3, "VCM": 2}


def test_only_kit_devices() -> None:
    models = {device.model for device in cgm_bias().all_devices()}
    assert models == {NMOS, PMOS, RPPD, MIM, HBT}
    text = spice_deck(cgm_bias())
    assert "XQ1 VB VB VSS VSS npn13G2 Nx=1" in text
    assert "XCC VDD VBP cap_cmim w=30u l=30u" in text
    assert " m=" not in text


def test_no_repeated_device_of_no_count() -> None:
    with pytest.raises(TileError, match="MP1_: 0 devices"):
        cgm_bias(dataclasses.replace(CHOSEN, mirror_units=0))
    with pytest.raises(TileError, match="no finger on the 10 nm grid"):
        cgm_bias(dataclasses.replace(CHOSEN, mirror=Mos(1.0, 2.0, 4)))


# simulations at typical

GATE_STEP = 0.001


def bias_deck(netlist: Path, body: list[str]) -> str:
    return "\n".join(["* cgm_bias at typical"] + corner_lines(TYPICAL) + [f".include {netlist}"] + body
                     + [".end"]) + "\n"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return ota_study.write_bias(tmp_path_factory.mktemp("cell") / "cgm_bias.spice")


@pytest.fixture(scope="module")
def core(netlist: Path, tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    """The cell's operating point at typical, alone on its supply."""
    body = [
        "Vsupply vdd 0 {vdd}",
        "Xbias 0 vbn vcm vdd cgm_bias",
        ".nodeset v(xbias.ng)=0.3",
        ".control",
        "op",
        "print @n.xbias.xmn1.nsg13_lv_nmos[ids] v(xbias.ng) v(xbias.nd) v(vcm) v(vbn)",
        ".endc",
    ]
    output = run_ngspice(bias_deck(netlist, body), tmp_path_factory.mktemp("core"), kit_root()).output
    names = {"current": "@n.xbias.xmn1.nsg13_lv_nmos[ids]", "ng": "v(xbias.ng)", "nd": "v(xbias.nd)",
             "vcm": "v(vcm)", "vbn": "v(vbn)"}
    return {key: printed_value(output, name) for key, name in names.items()}


def test_core_current_by_hand(netlist: Path, core: dict[str, float], tmp_path: Path) -> None:
    """The multiplier sets gm of its reference device to 2 (1 - 1/sqrt K) / R.

    A lone diode-connected copy of the reference device is swept, and the
    current at which its gm reaches that value is the hand figure, with R
    the rppd unit alone. The square law, 2 / (beta R^2) (1 - 1/sqrt K)^2 with
    beta fitted between 0.45 and 0.55 V, is printed beside it: the core sits
    in moderate inversion, where it reads about half the current.
    """
    sizes = CHOSEN.reference
    resistor = CHOSEN.source_resistor
    body = [
        f"XMlone gate gate 0 0 sg13_lv_nmos w={sizes.width:g}u l={sizes.length:g}u ng={sizes.fingers}",
        "Vgate gate 0 0.3",
        f"XRlone top 0 0 rppd w={resistor.width:g}u l={resistor.length:g}u b=0 ps=0.18u",
        "Vtop top 0 0.1",
        ".control",
        "op",
        "let resistance = 0.1 / (-i(vtop))",
        "print resistance",
        f"dc vgate 0.2 0.6 {GATE_STEP:g}",
        "wrdata sweep.txt -i(vgate)",
        ".endc",
    ]
    output = run_ngspice(bias_deck(netlist, body), tmp_path, kit_root()).output
    resistance = printed_value(output, "resistance")
    sweep = np.loadtxt(tmp_path / "sweep.txt")
    gate, current = sweep[:, 0], sweep[:, 1]
    conductance = np.gradient(current, gate)
    target = 2 * (1 - 1 / math.sqrt(CHOSEN.multiplier)) / resistance
    hand = float(np.interp(target, conductance, current))

    root = np.sqrt(current)
    upper, lower = np.interp([0.55, 0.45], gate, root)
    beta = 2 * ((upper - lower) / 0.1) ** 2
    square_law = 2 / (beta * resistance**2) * (1 - 1 / math.sqrt(CHOSEN.multiplier)) ** 2
    print(f"core {core['current'] * 1e6:.2f} uA, by gm R {hand * 1e6:.2f} uA, square law {square_law * 1e6:.2f} uA, "
          f"R {resistance:.1f} ohm")

    assert core["current"] == pytest.approx(hand, rel=0.05)
    assert square_law < 0.75 * core["current"]


def test_reference_point_holds_the_design_values(core: dict[str, float]) -> None:
    print(f"NG {core['ng']:.4f} V, ND {core['nd']:.4f} V, VCM {core['vcm']:.4f} V, VBN {core['vbn']:.4f} V")
    assert abs(core["nd"] - core["ng"]) < 0.002
    assert core["vcm"] == pytest.approx(0.58, abs=0.02)
    assert 0.2 < core["vbn"] < 0.35


@pytest.mark.xfail(strict=True, reason="without its start-up device the core has no stable zero state on the "
                   "nominal models: opened at VBP it pulls VBP down at every level between VDD and the operating "
                   "point, and from zero it leaves within 28 us to about 1 ms, so a zero state needs an offset of "
                   "8 to 30 mV at the amplifier's input; test_start_up_needed_with_offset shows the device at work")
def test_cell_without_start_up_stays_at_zero(tmp_path: Path) -> None:
    """With the pull device gone the cell was expected to keep its zero-current state and fail the start-up figure."""
    text = spice_deck(cgm_bias())
    lines = [line for line in text.splitlines() if not line.startswith("XMS ")]
    assert len(lines) == len(text.splitlines()) - 1
    cut = "\n".join(lines)
    netlist = tmp_path / "cgm_bias.spice"
    netlist.write_text(cut + "\n")
    cells = [ota_study.write_cells(tmp_path, ota())[0], netlist]
    folder = tmp_path / "run"
    deck = ota_study.study_deck("bias_startup.sp", TYPICAL, cells).replace(".param ramp=1e-6", ".param ramp=1e-4")
    ota_study.ngspice_runner(kit_root())(deck, folder)
    figures = bench_post.post_startup(folder).values
    print(figures)
    assert figures["idd_ratio"] < 0.05


# the repaired loop and start-up

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
SLOW = Point("ss", "wcs", 125, 1.08)
FAST = Point("ff", "bcs", -40, 1.32)
# finding 35: where the landed start-up relaxed when let go from zero
RELAXED = (Point("tt", "typ", -40, 1.32), Point("ss", "wcs", -40, 1.32), FAST, Point("ff", "wcs", -40, 1.32),
           Point("ss", "bcs", -40, 1.32), Point("ff", "wcs", -40, 1.08))
OFFSET = 0.03


def patched_bias(patch: str, folder: Path) -> Path:
    """The bias cell's netlist written by a copy of the package with a deliberate test-bug patch applied."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "eritile", copy / "eritile", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    netlist = folder / "cgm_bias.spice"
    script = ("import sys; from eritile.netlist import spice_deck; from eritile.tiles.cgm_bias import cgm_bias; "
              "sys.stdout.write(spice_deck(cgm_bias()))")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env={"PYTHONPATH": str(copy)},
                            capture_output=True, text=True, check=True)
    netlist.write_text(result.stdout)
    return netlist


def with_offset(netlist: Path, offset: float) -> Path:
    """A copy of the cell whose amplifier sees ND lower by offset, a source in series with MA1's gate."""
    text = netlist.read_text()
    patched, count = re.subn(r"(?m)^(XMA1 AD) ND ", r"\1 ND_OFFSET ", text)
    assert count == 1
    patched = patched.replace(".ends cgm_bias", f"Voffset ND_OFFSET ND dc {-offset:g}\n.ends cgm_bias")
    target = netlist.with_name("cgm_bias_offset.spice")
    target.write_text(patched)
    return target


def bench_run(bench: str, point: Point, bias: Path, folder: Path, parameters: dict[str, float] = {}) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    cells = [ota_study.write_cells(folder, ota())[0], bias]
    deck = ota_study.study_deck(bench, point, cells, parameters)
    ota_study.ngspice_runner(kit_root())(deck, folder)
    return folder


def start(point: Point, bias: Path, folder: Path, ramp: float = 0.0) -> dict[str, float]:
    run = bench_run("bias_start.sp", point, bias, folder, {"ramp": ramp})
    return bench_post.post_start(run).values


def loop_margin(point: Point, bias: Path, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner_lines(point)) + "\n")
    cells = folder / "cells.spice"
    cells.write_text(bias.read_text() + ota_study.write_cells(folder, ota())[0].read_text())
    return loop_gain.run_loop(header, cells, folder).values


def kick_margin(point: Point, bias: Path, folder: Path) -> dict[str, float]:
    return bench_post.post_kick(bench_run("bias_kick.sp", point, bias, folder)).values


@pytest.fixture(scope="module")
def undercompensated(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return patched_bias("bias_loop_undercompensated.patch", tmp_path_factory.mktemp("undercompensated"))


@pytest.fixture(scope="module")
def landed(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return patched_bias("landed_bias.patch", tmp_path_factory.mktemp("landed"))


def test_fault_patches_apply() -> None:
    for patch in ("bias_loop_undercompensated.patch", "landed_bias.patch", "start_up_removed.patch"):
        path = FAULTS / patch
        assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
        result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                                capture_output=True, text=True, check=False)
        assert result.returncode == 0, result.stdout


def test_undercompensated_copy_is_the_landed_amplifier(undercompensated: Path, landed: Path) -> None:
    for text in (undercompensated.read_text(), landed.read_text()):
        assert "XMA1 AD ND VSS VSS sg13_lv_nmos w=5u l=2u ng=1" in text
        assert "XMP4 VBP AD VDD VDD sg13_lv_pmos w=10u l=2u ng=4" in text
        assert "XCM " not in text
    assert "XMS VBP SU VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1" in undercompensated.read_text()
    assert "XMS VBP SU VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1" in landed.read_text()


def test_kick_against_loop_margin(netlist: Path, undercompensated: Path, tmp_path: Path) -> None:
    """The kick's ringing and the double injection, two simulations of one margin, at typical.

    The repaired loop does not ring, so the kick says only that its damping
    is near 1 (76 degrees); the landed compensation rings for microseconds
    and the two must agree to a few degrees.
    """
    repaired = (loop_margin(TYPICAL, netlist, tmp_path / "loop"), kick_margin(TYPICAL, netlist, tmp_path / "kick"))
    landed = (loop_margin(TYPICAL, undercompensated, tmp_path / "landed_loop"),
              kick_margin(TYPICAL, undercompensated, tmp_path / "landed_kick"))
    print(f"repaired: loop {repaired[0]['margin_deg']:.2f} deg, kick {repaired[1]['implied_margin_deg']:.2f} deg; "
          f"landed: loop {landed[0]['margin_deg']:.2f} deg, kick {landed[1]['implied_margin_deg']:.2f} deg")

    assert repaired[0]["margin_deg"] > 70
    assert repaired[1]["implied_margin_deg"] > 70
    assert landed[0]["margin_deg"] < 20
    assert landed[1]["implied_margin_deg"] == pytest.approx(landed[0]["margin_deg"], abs=3)


@pytest.mark.parametrize("point", [TYPICAL, SLOW, FAST], ids=["typical", "slow", "fast"])
def test_start_up_needed_with_offset(point: Point, netlist: Path, tmp_path: Path) -> None:
    """30 mV at the amplifier's input gives the core a zero state: only the start-up device leaves it."""
    without = with_offset(patched_bias("start_up_removed.patch", tmp_path / "without"), OFFSET)
    assert "XMS " not in without.read_text()
    stays = start(point, without, tmp_path / "without_run")
    starts = start(point, with_offset(netlist, OFFSET), tmp_path / "with_run")
    print(f"{point.label}: without MS {stays['idd_ratio']:.4f}, with MS {starts['idd_ratio']:.4f}")
    assert stays["idd_ratio"] < 0.05
    assert starts["idd_ratio"] == pytest.approx(1, abs=0.05)
    assert starts["idd_swing_pct"] < 1


@pytest.mark.parametrize("point", RELAXED, ids=[point.folder for point in RELAXED])
def test_starts_where_the_landed_start_up_relaxed(point: Point, netlist: Path, tmp_path: Path) -> None:
    found = start(point, netlist, tmp_path)
    assert found["idd_ratio"] == pytest.approx(1, abs=0.05)
    assert found["idd_swing_pct"] < 1


def test_start_bench_fails_on_the_relaxing_cell(landed: Path, tmp_path: Path) -> None:
    """The cell as it first landed relaxes when let go from zero, and gear integration shows it."""
    found = start(FAST, landed, tmp_path)
    print(found)
    assert found["idd_swing_pct"] > 1


def test_startup_bench_fails_on_the_relaxing_cell(landed: Path, tmp_path: Path) -> None:
    """The locked bench on a 100 ns ramp, a stimulus its rows don't use, with the cell as it first landed."""
    folder = bench_run("bias_startup.sp", FAST, landed, tmp_path, {"ramp": 1e-7})
    found = bench_post.post_startup(folder).values
    print(found)
    assert found["idd_swing_pct"] > 1
