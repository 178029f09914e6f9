"""The constant-gm bias: a regulated beta multiplier, its start-up, the VBN diode and the VCM generator.

The cell is described here at schematic level. Its layout follows in a later
issue, so the tile carries only its ports, which meet the foot of the DC
channel on the channel's own lines, and the build writes only its netlist.
The sizes are the ones chosen by the study of doc/bias.rst.
"""

from __future__ import annotations

from dataclasses import dataclass

from eritile.pdk import METAL3
from eritile.tile import Edge, Port, Tile
from eritile.tiles.schematic import Devices, Mos, NMOS, PMOS, Strip
from eritile.tiles.wiring import ROUTE_HEIGHT, ROUTE_LINES, ROUTE_WIDTH
from eritile.units import um


@dataclass(frozen=True)
class BiasSizes:
    """Sizes of the bias cell; widths and lengths in um, counts of repeated devices."""

    reference: Mos = Mos(40.0, 2.0, 8)
    multiplier: int = 4
    source_resistor: Strip = Strip(1.0, 10.0, 1)
    mirror: Mos = Mos(10.0, 2.0, 4)
    mirror_units: int = 8
    amplifier: Mos = Mos(1.0, 5.0, 1)
    amplifier_load: Mos = Mos(0.8, 2.0, 1)
    compensation_side: float = 30.0
    miller_side: float = 18.0
    start_load: Mos = Mos(0.5, 20.0, 1)
    start_sense: Mos = Mos(10.0, 2.0, 2)
    # long and narrow, so that its leakage when hot stays small against the amplifier's 0.2 uA
    start_pull: Mos = Mos(0.5, 2.0, 1)
    output_units: int = 3
    diode_units: int = 4
    junction_units: int = 3
    vcm_units: int = 2
    divider_upper: Strip = Strip(0.5, 25.0, 4)
    divider_lower: Strip = Strip(0.5, 24.5, 6)
    vcm_decoupling_side: float = 20.0


CHOSEN = BiasSizes()


def cgm_bias(sizes: BiasSizes = CHOSEN, name: str = "cgm_bias") -> Tile:
    """The bias cell's ports on the channel's lines and its devices, unplaced.

    MN1 and the four copies MN2 in the source of the rppd unit R form the
    beta multiplier. Its two PMOS mirrors share VBP, which the amplifier MA1,
    MA2 with its PMOS mirror MP3, MP4 drives so that ND sits at NG and both
    mirrors work at the same VSD. The amplifier runs on a hundredth of the
    core current, and CM from ND to VBP splits the poles of VBP and ND, so
    the loop crosses unity near 1 MHz. The start-up inverter MSP, MSN pulls VBP
    low through MS while NG is near ground and lets go once the core
    carries current. VBN is a diode of tail units fed from VBP, and VCM is
    a share of an HBT's VBE across the divider R1, R2 plus a bias current
    through the same divider, which leaves it near 0.58 V over temperature
    and independent of VDD.
    """
    devices = Devices()

    # beta multiplier
    devices.mos("MN1", NMOS, "NG", "NG", "VSS", "VSS", sizes.reference)
    devices.repeated("MN2_", NMOS, "ND", "NG", "NS", "VSS", sizes.reference, sizes.multiplier)
    devices.strip("R", "NS", "VSS", sizes.source_resistor)
    devices.repeated("MP1_", PMOS, "NG", "VBP", "VDD", "VDD", sizes.mirror, sizes.mirror_units)
    devices.repeated("MP2_", PMOS, "ND", "VBP", "VDD", "VDD", sizes.mirror, sizes.mirror_units)

    # amplifier holding ND at NG
    devices.mos("MA1", NMOS, "AD", "ND", "VSS", "VSS", sizes.amplifier)
    devices.mos("MA2", NMOS, "VBP", "NG", "VSS", "VSS", sizes.amplifier)
    devices.mos("MP3", PMOS, "AD", "AD", "VDD", "VDD", sizes.amplifier_load)
    devices.mos("MP4", PMOS, "VBP", "AD", "VDD", "VDD", sizes.amplifier_load)
    devices.capacitor("CC", "VDD", "VBP", sizes.compensation_side)
    devices.capacitor("CM", "ND", "VBP", sizes.miller_side)

    # start-up
    devices.mos("MSP", PMOS, "SU", "VSS", "VDD", "VDD", sizes.start_load)
    devices.mos("MSN", NMOS, "SU", "NG", "VSS", "VSS", sizes.start_sense)
    devices.mos("MS", NMOS, "VBP", "SU", "VSS", "VSS", sizes.start_pull)

    # VBN
    devices.repeated("MPO_", PMOS, "VBN", "VBP", "VDD", "VDD", sizes.mirror, sizes.output_units)
    devices.units("MD", "VBN", sizes.diode_units)

    # VCM
    devices.repeated("MPB_", PMOS, "VB", "VBP", "VDD", "VDD", sizes.mirror, sizes.junction_units)
    devices.diode_hbt("Q1", "VB", "VSS")
    devices.strip("R1", "VB", "VCM", sizes.divider_upper)
    devices.strip("R2", "VCM", "VSS", sizes.divider_lower)
    devices.repeated("MPV_", PMOS, "VCM", "VBP", "VDD", "VDD", sizes.mirror, sizes.vcm_units)
    devices.capacitor("CV", "VCM", "VSS", sizes.vcm_decoupling_side)

    ports = tuple(
        Port(f"{net}_top", net, net, METAL3, Edge.TOP, um(centre), um(width))
        for net, centre, width in ROUTE_LINES
    )
    outer = {port.net for port in ports}
    return Tile(
        name=name,
        width=um(ROUTE_WIDTH),
        height=um(ROUTE_HEIGHT),
        ports=ports,
        devices=tuple(devices.devices),
        extra_nets=tuple(net for net in devices.nets if net not in outer),
    )
