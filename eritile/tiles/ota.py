"""The filter's OTA: a degenerated NMOS pair with cascoded PMOS loads, go cancellation and its own CMFB.

The OTA is described here at schematic level: its devices, nets and the
ports that the tile keeps on its edges. The layout follows in a later issue,
so the tile has no shapes yet and the build writes only its netlist. The
sizes are the ones chosen by the schematic study of doc/ota.rst.
"""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from eritile.tile import Device, Tile, TileError
from eritile.tiles.wiring import ota_standin
from eritile.units import um

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"

# the tail unit: every current of the OTA is a whole number of these at VBN
TAIL_UNIT = (4.0, 2.0, 2)


@dataclass(frozen=True)
class Mos:
    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class Strip:
    """An rppd resistor of equal segments in series, as rppd_strip draws it."""

    width: float
    length: float
    segments: int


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


def _micrometres(value: float) -> str:
    return f"{value:g}u"


class _Devices:
    def __init__(self) -> None:
        self.devices: list[Device] = []
        self.nets: dict[str, None] = {}

    def mos(self, name: str, model: str, drain: str, gate: str, source: str, bulk: str, size: Mos) -> None:
        if size.fingers < 1:
            raise TileError(f"{name}: {size.fingers} fingers")
        finger = size.width / size.fingers
        if finger < 0.3 - 1e-9 or abs(round(finger * 100) - finger * 100) > 1e-6:
            raise TileError(f"{name}: {size.width:g} um in {size.fingers} fingers is no finger on the 10 nm grid")
        parameters = (("w", _micrometres(size.width)), ("l", _micrometres(size.length)), ("ng", str(size.fingers)))
        self._add(Device(name, model, (drain, gate, source, bulk), parameters, model.split("_")[-1], parameters,
                         um(0.0), um(0.0)))

    def units(self, prefix: str, drain: str, count: int) -> None:
        width, length, fingers = TAIL_UNIT
        for index in range(count):
            self.mos(f"{prefix}{index}", NMOS, drain, "VBN", "VSS", "VSS", Mos(width, length, fingers))

    def strip(self, prefix: str, first: str, last: str, strip: Strip) -> None:
        parameters = (("w", _micrometres(strip.width)), ("l", _micrometres(strip.length)), ("b", "0"), ("ps", "0.18u"))
        nets = [first] + [f"{prefix}_{index}" for index in range(1, strip.segments)] + [last]
        for index in range(strip.segments):
            self._add(Device(f"{prefix}{index}", RPPD, (nets[index], nets[index + 1], "VSS"), parameters, RPPD,
                             parameters, um(0.0), um(0.0)))

    def _add(self, device: Device) -> None:
        self.devices.append(device)
        for node in device.nodes:
            self.nets.setdefault(node, None)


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
    devices = _Devices()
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
