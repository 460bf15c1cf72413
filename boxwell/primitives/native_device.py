from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from .base import Primitive
from .device_row import DeviceRow, Unit

PORTS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class NativeDevice(Primitive):
    """One native nfet in its own P-substrate ring, with the kit's thick-oxide and native markers."""

    device: Mosfet
    name: str = "native_nfet"

    def __post_init__(self) -> None:
        if not self.device.kind.native:
            raise ValueError(f"{self.name}: {self.device.model} is not a native device")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def plan(self) -> DeviceRow:
        return DeviceRow(self.name, (Unit(self.device, "d", "g", "s", "native"),), "b", PORTS)
