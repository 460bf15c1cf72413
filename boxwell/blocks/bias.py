from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from .netlist import Block, Device

PORTS = ("out", "meas", "meas_b", "vdd", "vss")


@dataclass(frozen=True)
class SpecificCurrentBias(Block):
    """Sets the DUT current from a specific-current reference, with no resistor.

    Q3 and Q4 run in weak inversion at a 1:10 current density, so the voltage at x is PTAT. It is
    the drain voltage of C1, which sits in triode under C2 with the gate of both at g, and the
    loop settles where C1 and C2 carry the mirror's current at that voltage. The result follows
    mu Cox (kT/q)^2 and not the threshold voltage. P0 to P2 mirror the current into the three
    branches, and the sink M6 copies Q3 into the DUT. Each pfet branch is cut at its source, since an
    nfet cut at a node near 0.5 V barely conducts at ss -40 C.

    The loop has a zero-current state. SU_INJECT pulls the mirror's gate towards vss until
    SU_SENSE, a copy of Q3, carries more than the weak start load and turns it off. Outside
    measure mode every branch is cut and every pfet gate of the mirror is held at vdd.
    """

    mirror: Mosfet           # P0, P1, P2
    ptat_unit: Mosfet        # Q3
    ptat_wide: Mosfet        # Q4
    cascode: Mosfet          # C2
    triode: Mosfet           # C1
    sink: Mosfet
    start_load: Mosfet
    start_sense: Mosfet
    start_inject: Mosfet
    cut_pfet: Mosfet
    cut_nfet: Mosfet
    name: str = "dut_bias"

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def parts(self) -> tuple[Device, ...]:
        return (
            # mirror, each branch cut at its source by an equal switch so that the drops match
            *(Device(f"cut_p{k}", self.cut_pfet, f"s{k}", "meas_b", "vdd", "vdd") for k in range(3)),
            Device("p0", self.mirror, "d", "d", "s0", "vdd"),
            Device("p1", self.mirror, "h", "d", "s1", "vdd"),
            Device("p2", self.mirror, "g", "d", "s2", "vdd"),
            Device("up_d", self.cut_pfet, "d", "meas", "vdd", "vdd"),
            Device("off_h", self.cut_nfet, "h", "meas_b", "vss", "vss"),
            Device("off_g", self.cut_nfet, "g", "meas_b", "vss", "vss"),
            # PTAT pair and the self-cascode
            Device("q3", self.ptat_unit, "h", "h", "vss", "vss"),
            Device("q4", self.ptat_wide, "d", "h", "x", "vss"),
            Device("c2", self.cascode, "g", "g", "x", "vss"),
            Device("c1", self.triode, "x", "g", "vss", "vss"),
            # DUT current
            Device("m6", self.sink, "out", "h", "vss", "vss"),
            # start-up
            Device("su_load", self.start_load, "st", "meas_b", "vdd", "vdd"),
            Device("su_sense", self.start_sense, "st", "h", "vss", "vss"),
            Device("off_st", self.cut_nfet, "st", "meas_b", "vss", "vss"),
            Device("su_inject", self.start_inject, "d", "st", "vss", "vss"),
        )
