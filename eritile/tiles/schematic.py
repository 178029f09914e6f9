"""Devices of a tile described at schematic level: MOS, rppd strips, MIM and the kit's HBT, unplaced."""

from __future__ import annotations

from dataclasses import dataclass

from eritile.tile import Device, TileError
from eritile.units import um

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"
MIM = "cap_cmim"
HBT = "npn13G2"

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


def _micrometres(value: float) -> str:
    return f"{value:g}u"


class Devices:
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

    def units(self, prefix: str, drain: str, count: int, gate: str = "VBN") -> None:
        width, length, fingers = TAIL_UNIT
        for index in range(count):
            self.mos(f"{prefix}{index}", NMOS, drain, gate, "VSS", "VSS", Mos(width, length, fingers))

    def repeated(self, prefix: str, model: str, drain: str, gate: str, source: str, bulk: str, size: Mos,
                 count: int) -> None:
        """count equal devices in parallel, each an instance of its own, as the layout draws them."""
        if count < 1:
            raise TileError(f"{prefix}: {count} devices")
        for index in range(count):
            self.mos(f"{prefix}{index}", model, drain, gate, source, bulk, size)

    def capacitor(self, name: str, top: str, bottom: str, side: float) -> None:
        """A square MIM capacitor, its top plate first."""
        parameters = (("w", _micrometres(side)), ("l", _micrometres(side)))
        self._add(Device(name, MIM, (top, bottom), parameters, "cmim", parameters, um(0.0), um(0.0)))

    def diode_hbt(self, name: str, anode: str, cathode: str) -> None:
        """The kit's npn13G2 with its collector on its base, the substrate at the emitter."""
        parameters = (("Nx", "1"),)
        self._add(Device(name, HBT, (anode, anode, cathode, cathode), parameters, HBT, parameters, um(0.0), um(0.0)))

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
