from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from .extractor import PFET
from .netlist import Block, Device

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PAIR_UNITS = 4


@dataclass(frozen=True)
class SensorLoopExtractor(Block):
    """The reference sensor's extractor: M1, M2, M5 and M6 head to tail in a closed-loop current mirror.

    M2 is four units of the DUT's own size with their gates on the DUT's, so at the one current that M5 and
    M6 force through both branches M2 runs at a quarter of the DUT's density. The difference of the two
    Vsg stands across DEGEN, a long pfet in triode between vdd and M2's sources with its gate at vss in
    measure mode, and sets the loop current, so the DUT's own parameters set its current. M2 sits in an n-well
    tied to its sources.

    The DUT's Vsg is copied to vout as in the product's extractor: M7 and M8, gates on the DUT, feed M3 and
    M4, whose n-well is tied to vout so that their body effect cancels. M3 and M4 are wider than M7 and M8,
    which lowers vout by k times the 1:4 difference and lands it on the criterion at the loop's current.

    nbias is the gate of M5 and M6, so the follower and the line copy the loop current. The loop has a
    state of zero current, from which SU_INJECT draws the DUT's drain down until SU_SENSE, on nbias, turns
    it off. Outside measure mode DEGEN and the copies' source cut are off, M5 and M6 are cut at their sources
    by equal switches, and nbias and the start node are at vss, so M2's sources float below vdd with its gates
    at vdd.
    """

    dut: Mosfet
    degeneration: Mosfet
    mirror: Mosfet           # M5 and M6
    copy: Mosfet             # M7 and M8
    copy_return: Mosfet      # M3 and M4
    source_cut: Mosfet
    start_load: Mosfet
    start_sense: Mosfet
    start_inject: Mosfet
    cut_nfet: Mosfet
    name: str = "sensor_loop"

    def __post_init__(self) -> None:
        if self.degeneration.model not in (PFET, PFET_LVT):
            raise ValueError(f"{self.name}: the degeneration is a {PFET} or {PFET_LVT}, "
                             f"not {self.degeneration.model}")
        for role in ("dut", "copy", "copy_return", "source_cut"):
            model = getattr(self, role).model
            if model != PFET:
                raise ValueError(f"{self.name}: {role} must be a {PFET}, not {model}")
        if self.mirror.model != NFET_LVT:
            raise ValueError(f"{self.name}: M5 and M6 are {NFET_LVT}, not {self.mirror.model}")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("dut_gate", "dut_drain", "vout", "nbias", "meas", "meas_b", "vdd", "vss")

    def parts(self) -> tuple[Device, ...]:
        return (
            Device("m1", self.dut, "dut_drain", "dut_gate", "vdd", "vdd"),
            # the loop
            Device("degen", self.degeneration, "sd", "meas_b", "vdd", "vdd"),
            *(Device(f"m2_{unit}", self.dut, "nbias", "dut_drain", "sd", "sd") for unit in range(PAIR_UNITS)),
            Device("m5", self.mirror, "nbias", "nbias", "s5", "vss"),
            Device("m6", self.mirror, "dut_drain", "nbias", "s6", "vss"),
            Device("cut_m5", self.cut_nfet, "s5", "meas", "vss", "vss"),
            Device("cut_m6", self.cut_nfet, "s6", "meas", "vss", "vss"),
            Device("off_nbias", self.cut_nfet, "nbias", "meas_b", "vss", "vss"),
            # start-up
            Device("su_load", self.start_load, "st", "meas_b", "vdd", "vdd"),
            Device("su_sense", self.start_sense, "st", "nbias", "vss", "vss"),
            Device("off_st", self.cut_nfet, "st", "meas_b", "vss", "vss"),
            Device("su_inject", self.start_inject, "dut_drain", "st", "vss", "vss"),
            # copy of the DUT's Vsg to vout
            Device("cut_m7", self.source_cut, "s7", "meas_b", "vdd", "vdd"),
            Device("m7", self.copy, "vout", "dut_drain", "s7", "vdd"),
            Device("m8", self.copy, "vout", "dut_drain", "s7", "vdd"),
            Device("m3", self.copy_return, "vss", "vss", "vout", "vout"),
            Device("m4", self.copy_return, "vss", "vss", "vout", "vout"),
            Device("off_vout", self.cut_nfet, "vout", "meas_b", "vss", "vss"),
        )
