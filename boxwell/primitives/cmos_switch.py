from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..devices import Mosfet
from .base import Primitive
from .device_row import DeviceRow, Unit
from .device_stack import DeviceStack

PORTS = ("a", "b", "en", "en_b", "vdd", "vss")
PFET = "sky130_fd_pr__pfet_01v8"
# a pfet_01v8 that is off in either mode leaks 50 nA per um at L = 0.15 um and ff 125 C
OFF_PFET_MIN_LENGTH = 0.25


@dataclass(frozen=True)
class CmosSwitch(Primitive):
    """A transmission gate between a and b, closed for en = 1 and en_b = 0."""

    pfet: Mosfet
    nfet: Mosfet
    name: str = "cmos_switch"

    def __post_init__(self) -> None:
        if self.pfet.kind.polarity != "p" or self.nfet.kind.polarity != "n":
            raise ValueError(f"{self.name}: needs a pfet and an nfet, in that order")
        if self.pfet.model == PFET and self.pfet.length < OFF_PFET_MIN_LENGTH:
            raise ValueError(f"{self.name}: a {PFET} that is switched off needs L of at least "
                             f"{OFF_PFET_MIN_LENGTH} um, not {self.pfet.length:g} um")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def plan(self) -> DeviceStack:
        lower = DeviceRow(f"{self.name}_n", (Unit(self.nfet, "a", "en", "b", "n"),), "vss", ("a", "b", "en", "vss"))
        upper = DeviceRow(f"{self.name}_p", (Unit(self.pfet, "a", "en_b", "b", "p"),), "vdd",
                          ("a", "b", "en_b", "vdd"))
        return DeviceStack(self.name, (lower, upper), PORTS)

    def layout(self, layout: db.Layout) -> db.Cell:
        return self.dense_layout(layout)
