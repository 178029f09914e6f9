import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from eritile import bench_post, ota_study
from eritile.netlist import spice_deck
from eritile.ota_study import TYPICAL, corner_lines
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


@pytest.mark.xfail(strict=True, reason="the cell starts on a 100 us ramp without its start-up device: near zero "
                   "current the four copies sink more than the reference, so the amplifier itself pulls VBP down")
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
