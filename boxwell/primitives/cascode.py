from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from .base import Primitive
from .device_row import DeviceRow, Unit

PORTS = ("d", "gc", "g", "s", "b")


@dataclass(frozen=True)
class StackedCascode(Primitive):
    """The lower device sets the current from g; the upper one, gated by gc, holds the lower drain still."""

    lower: Mosfet
    upper: Mosfet
    name: str = "stacked_cascode"

    def __post_init__(self) -> None:
        if self.lower.kind.polarity != self.upper.kind.polarity:
            raise ValueError(f"{self.name}: the lower and upper devices differ in polarity")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def plan(self) -> DeviceRow:
        units = (Unit(self.lower, "mid", "g", "s", "lower"), Unit(self.upper, "d", "gc", "mid", "upper"))
        return DeviceRow(self.name, units, "b", PORTS, internal=("mid",))
