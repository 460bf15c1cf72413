from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..devices import Mosfet
from .base import Primitive
from .device_row import DeviceRow, Unit
from .device_stack import DeviceStack

PORTS = ("in", "out", "vbp", "vbn", "top", "vdd", "vss")


@dataclass(frozen=True)
class StarvedInverter(Primitive):
    """An inverter whose pull-up and pull-down currents are limited by the devices on vbp and vbn.

    The pull-up side runs from top, which may be vdd or a lower rail; the N-well is always on vdd.
    """

    starve_p: Mosfet
    invert_p: Mosfet
    invert_n: Mosfet
    starve_n: Mosfet
    name: str = "starved_inverter"

    def __post_init__(self) -> None:
        for field, polarity in (("starve_p", "p"), ("invert_p", "p"), ("invert_n", "n"), ("starve_n", "n")):
            if getattr(self, field).kind.polarity != polarity:
                raise ValueError(f"{self.name}: {field} is not a {polarity}fet")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def plan(self) -> DeviceStack:
        lower = DeviceRow(f"{self.name}_n",
                          (Unit(self.invert_n, "out", "in", "xn", "ninv"),
                           Unit(self.starve_n, "xn", "vbn", "vss", "nstarve")),
                          "vss", ("in", "out", "vbn", "vss"), internal=("xn",))
        upper = DeviceRow(f"{self.name}_p",
                          (Unit(self.starve_p, "xp", "vbp", "top", "pstarve"),
                           Unit(self.invert_p, "out", "in", "xp", "pinv")),
                          "vdd", ("in", "out", "vbp", "top", "vdd"), internal=("xp",))
        return DeviceStack(self.name, (lower, upper), PORTS)

    def layout(self, layout: db.Layout) -> db.Cell:
        return self.dense_layout(layout)
