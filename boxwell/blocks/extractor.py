from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from .netlist import Block, Call, Cell, Device

PFET = "sky130_fd_pr__pfet_01v8"

BIAS_PORTS = ("out", "nbias", "meas", "meas_b", "vdd", "vss")


@dataclass(frozen=True)
class Extractor(Block):
    """Drives vout, referred to vss, to the |Vgs| of the diode-connected DUT at the bias block's current.

    M2 and M5 have their gates on the DUT's gate and drain and feed vout. M3 and M4, equal to them,
    carry that current from vout to vss with their gates at vss, so their Vsg, which is vout, equals
    the DUT's. M3 and M4 sit in an n-well of their own tied to vout, so their source-bulk voltage is
    zero. The bias block's sink, M6, sets the DUT current.
    """

    dut: Mosfet
    bias: Cell
    copy: Mosfet             # each of M2, M5, M3 and M4
    cut_nfet: Mosfet
    source_cut: Mosfet       # in series with the sources of M2 and M5, wide so that its drop is small
    name: str = "extractor"

    def __post_init__(self) -> None:
        if self.dut.model != PFET:
            raise ValueError(f"{self.name}: the DUT must be a {PFET}, not {self.dut.model}")
        if self.copy.model != PFET:
            raise ValueError(f"{self.name}: M2 to M5 are {PFET}, the DUT's own type, not {self.copy.model}")
        if self.source_cut.model != PFET:
            raise ValueError(f"{self.name}: the source cut is a {PFET}, not {self.source_cut.model}")
        if tuple(self.bias.ports) != BIAS_PORTS:
            raise ValueError(f"{self.name}: the bias block's ports must be {' '.join(BIAS_PORTS)}")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("dut_gate", "dut_drain", "vout", "nbias", "meas", "meas_b", "vdd", "vss")

    def parts(self) -> tuple[Device | Call, ...]:
        return (
            Device("m1", self.dut, "dut_drain", "dut_gate", "vdd", "vdd"),
            Call("bias", self.bias, ("dut_drain", "nbias", "meas", "meas_b", "vdd", "vss")),
            Device("cut_m2", self.source_cut, "s2", "meas_b", "vdd", "vdd"),
            Device("m2", self.copy, "vout", "dut_drain", "s2", "vdd"),
            Device("m5", self.copy, "vout", "dut_drain", "s2", "vdd"),
            Device("m3", self.copy, "vss", "vss", "vout", "vout"),
            Device("m4", self.copy, "vss", "vss", "vout", "vout"),
            Device("off_vout", self.cut_nfet, "vout", "meas_b", "vss", "vss"),
        )
