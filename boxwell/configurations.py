from __future__ import annotations

from dataclasses import dataclass

from .blocks.bias import SpecificCurrentBias
from .blocks.extractor import Extractor
from .blocks.mode_switches import ModeSwitches
from .blocks.monitor import Monitor
from .devices import Mosfet

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

CORE_DUT = Mosfet(PFET, 1.0, 0.15)


@dataclass(frozen=True)
class Configuration:
    """One monitor variant: its DUT, which sets the DUT current through W/L (design review R8)."""

    variant: str
    dut: Mosfet
    # W of the bias sink at L = 8 um, which sets the DUT current (design review R9)
    sink_width: float

    @property
    def top(self) -> str:
        return f"nbti_monitor_{self.variant}"

    def monitor(self) -> Monitor:
        cut_pfet = Mosfet(PFET, 2.0, 0.25)
        cut_nfet = Mosfet(NFET_LVT, 1.0, 0.35)
        bias = SpecificCurrentBias(
            mirror=Mosfet(PFET_LVT, 4.0, 16.0), ptat_unit=Mosfet(NFET_LVT, 10.0, 8.0),
            ptat_wide=Mosfet(NFET_LVT, 10.0, 8.0, fingers=10), cascode=Mosfet(NFET_LVT, 20.0, 5.0),
            triode=Mosfet(NFET_LVT, 13.0, 10.4), sink=Mosfet(NFET_LVT, self.sink_width, 8.0),
            start_load=Mosfet(PFET, 0.42, 8.0), start_sense=Mosfet(NFET_LVT, 10.0, 1.0),
            start_inject=Mosfet(NFET_LVT, 1.0, 1.0), cut_pfet=cut_pfet, cut_nfet=cut_nfet,
            name=f"dut_bias_{self.variant}")
        extractor = Extractor(dut=self.dut, bias=bias, copy=Mosfet(PFET_LVT, 1.25, 20.0), cut_nfet=cut_nfet,
                              source_cut=Mosfet(PFET, 10.0, 0.25), name=f"extractor_{self.variant}")
        return Monitor(ModeSwitches(), extractor, name=self.top)


def configurations() -> list[Configuration]:
    # the sink widths centre the DUT current on its criterion, 100 nA x W/L, over the corners (c = 1)
    return [Configuration("core", CORE_DUT, 8.38),
            Configuration("always_on", Mosfet(PFET, 1.0, 0.18), 7.09)]


def candidates() -> list[Configuration]:
    """The always-on DUT lengths that the study tried (design review R8), built beside the products."""
    return [Configuration("always_on_l025", Mosfet(PFET, 1.0, 0.25), 5.54)]
