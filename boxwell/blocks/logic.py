from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from .netlist import Block, Device

PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

# every logic device is off in one mode or another, so pfets take L = 0.25 um and nfets
# the lvt device at 0.35 um, the two cut-offs of the leakage table (design review R4)
LOGIC_PFET = Mosfet(PFET, 1.0, 0.25)
LOGIC_NFET = Mosfet(NFET_LVT, 0.5, 0.35)


@dataclass(frozen=True)
class Inverter(Block):
    name: str = "logic_inv"
    pfet: Mosfet = LOGIC_PFET
    nfet: Mosfet = LOGIC_NFET

    @property
    def ports(self) -> tuple[str, ...]:
        return ("a", "y", "vdd", "vss")

    def parts(self) -> tuple[Device, ...]:
        return (Device("p", self.pfet, "y", "a", "vdd", "vdd"),
                Device("n", self.nfet, "y", "a", "vss", "vss"))


@dataclass(frozen=True)
class Nand2(Block):
    name: str = "logic_nand2"
    pfet: Mosfet = LOGIC_PFET
    nfet: Mosfet = LOGIC_NFET

    @property
    def ports(self) -> tuple[str, ...]:
        return ("a", "b", "y", "vdd", "vss")

    def parts(self) -> tuple[Device, ...]:
        return (Device("pa", self.pfet, "y", "a", "vdd", "vdd"),
                Device("pb", self.pfet, "y", "b", "vdd", "vdd"),
                Device("na", self.nfet, "y", "a", "mid", "vss"),
                Device("nb", self.nfet, "mid", "b", "vss", "vss"))


@dataclass(frozen=True)
class Nor2(Block):
    name: str = "logic_nor2"
    pfet: Mosfet = LOGIC_PFET
    nfet: Mosfet = LOGIC_NFET

    @property
    def ports(self) -> tuple[str, ...]:
        return ("a", "b", "y", "vdd", "vss")

    def parts(self) -> tuple[Device, ...]:
        return (Device("pa", self.pfet, "mid", "a", "vdd", "vdd"),
                Device("pb", self.pfet, "y", "b", "mid", "vdd"),
                Device("na", self.nfet, "y", "a", "vss", "vss"),
                Device("nb", self.nfet, "y", "b", "vss", "vss"))
