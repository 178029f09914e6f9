import dataclasses

import pytest

from eritile.netlist import spice_deck
from eritile.tile import Edge, TileError
from eritile.tiles.cgm_bias import CHOSEN, cgm_bias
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
