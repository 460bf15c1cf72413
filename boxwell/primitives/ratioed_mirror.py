from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.matching import dummy
from .base import Primitive
from .device_row import DeviceRow, Unit

PORTS = ("in", "out", "s", "b")


@dataclass(frozen=True)
class RatioedMirror(Primitive):
    """The input is one unit device with its gate on its drain; the output is `ratio` units in parallel."""

    device: Mosfet
    ratio: int = 4
    name: str = "ratioed_mirror"

    def __post_init__(self) -> None:
        if not isinstance(self.ratio, int) or isinstance(self.ratio, bool) or self.ratio < 1:
            raise ValueError(f"{self.name}: ratio {self.ratio!r} is not a whole number of at least 1")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def plan(self) -> DeviceRow:
        left = self.ratio // 2
        units = [Unit(dummy(self.device), "b", "b", "b", "dummy_left")]
        units += [Unit(self.device, "out", "in", "s", f"out{k + 1}") for k in range(left)]
        units.append(Unit(self.device, "in", "in", "s", "in1"))
        units += [Unit(self.device, "out", "in", "s", f"out{k + 1}") for k in range(left, self.ratio)]
        units.append(Unit(dummy(self.device), "b", "b", "b", "dummy_right"))
        return DeviceRow(self.name, tuple(units), "b", PORTS)
