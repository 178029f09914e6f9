"""The filter's OTA: a degenerated NMOS pair with cascoded PMOS loads, go cancellation and its own CMFB.

The OTA is described here at schematic level: its devices, nets and the
ports that the tile keeps on its edges. The layout follows in a later issue,
so the tile has no shapes yet and the build writes only its netlist. The
sizes are the ones chosen by the schematic study of doc/ota.rst.
"""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from eritile.tile import Tile
from eritile.tiles.schematic import Devices, Mos, NMOS, PMOS, Strip
from eritile.tiles.wiring import ota_standin


@dataclass(frozen=True)
class OtaSizes:
    """Sizes of one OTA candidate; widths and lengths in um, counts of tail units."""

    pair: Mos = Mos(24.0, 0.75, 8)
    degeneration: Strip = Strip(1.0, 15.5, 4)
    tail_units: int = 16
    load_direct: Mos = Mos(36.0, 1.0, 12)
    load_filtered: Mos = Mos(264.0, 1.0, 48)
    filter_resistor: Strip = Strip(0.5, 20.0, 8)
    control_diode: Mos = Mos(36.0, 1.0, 12)
    cascode: Mos | None = Mos(192.0, 0.5, 48)
    cascode_diode: Mos = Mos(48.0, 0.5, 12)
    cascode_resistor: Strip = Strip(0.5, 23.0, 4)
    cascode_units: int = 2
    cross: Mos | None = Mos(0.8, 2.0, 1)
    cross_tail: Mos = Mos(4.0, 0.75, 1)
    cross_tail_stack: int = 6
    sense: Mos = Mos(4.0, 1.0, 2)
    sense_units: int = 2


# the chosen design and the plan's starting candidate, resized to about 34 uA
# a tail: the same pair, degeneration, tails and CMFB, but plain PMOS loads
# and no cancellation
CHOSEN = OtaSizes()
PLAIN = dataclasses.replace(CHOSEN, cascode=None, cross=None)


def ota(sizes: OtaSizes = CHOSEN, name: str = "ota") -> Tile:
    """The OTA's ports on the plan's edges and its devices, unplaced.

    The pair's gate on IN_P drives OUT_N, so a rise of IN_P raises OUT_P and
    G is positive from each input side to the output of the same side. The
    loads of each side are a direct part on the CMFB control CMC and a
    filtered part on CMF, behind an rppd low-pass, so that at high frequency
    each OTA of a node carries only the direct part of its loop gain. The
    sense pairs compare each output with VCM; the VCM side works into the
    control diode and the output side into a dummy diode of the same size,
    so both sense devices see the same drain voltage.
    """
    devices = Devices()
    for side, gate, drain, source in (("A", "IN_P", "OUT_N", "SP"), ("B", "IN_N", "OUT_P", "SN")):
        devices.mos(f"M{side}", NMOS, drain, gate, source, "VSS", sizes.pair)
        devices.units(f"MT{side}", source, sizes.tail_units)
    devices.strip("RD", "SP", "SN", sizes.degeneration)

    for side, output in (("A", "OUT_N"), ("B", "OUT_P")):
        top = f"X{side}" if sizes.cascode else output
        devices.mos(f"MP{side}", PMOS, top, "CMC", "VDD", "VDD", sizes.load_direct)
        devices.mos(f"MF{side}", PMOS, top, "CMF", "VDD", "VDD", sizes.load_filtered)
        if sizes.cascode:
            devices.mos(f"MC{side}", PMOS, output, "VCP", top, "VDD", sizes.cascode)
    devices.strip("RF", "CMC", "CMF", sizes.filter_resistor)

    if sizes.cascode:
        devices.strip("RB", "VDD", "VCS", sizes.cascode_resistor)
        devices.mos("MCD", PMOS, "VCP", "VCP", "VCS", "VDD", sizes.cascode_diode)
        devices.units("MCN", "VCP", sizes.cascode_units)

    if sizes.cross:
        devices.mos("MXA", NMOS, "OUT_P", "OUT_N", "SX", "VSS", sizes.cross)
        devices.mos("MXB", NMOS, "OUT_N", "OUT_P", "SX", "VSS", sizes.cross)
        nets = ["SX"] + [f"SX_{index}" for index in range(1, sizes.cross_tail_stack)] + ["VSS"]
        for index in range(sizes.cross_tail_stack):
            devices.mos(f"MXT{index}", NMOS, nets[index], "VBN", nets[index + 1], "VSS", sizes.cross_tail)

    for side, output, source in (("A", "OUT_P", "SSA"), ("B", "OUT_N", "SSB")):
        devices.mos(f"MS{side}O", NMOS, "DUM", output, source, "VSS", sizes.sense)
        devices.mos(f"MS{side}R", NMOS, "CMC", "VCM", source, "VSS", sizes.sense)
        devices.units(f"MST{side}", source, sizes.sense_units)
    devices.mos("MDC", PMOS, "CMC", "CMC", "VDD", "VDD", sizes.control_diode)
    devices.mos("MDD", PMOS, "DUM", "DUM", "VDD", "VDD", sizes.control_diode)

    frame = ota_standin(name=name)
    ports = frame.ports
    outer = {port.net for port in ports}
    return Tile(
        name=name,
        width=frame.width,
        height=frame.height,
        ports=ports,
        devices=tuple(devices.devices),
        extra_nets=tuple(net for net in devices.nets if net not in outer),
    )
