from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.matching import dummy
from .netlist import Block, Device

PORTS = ("out", "nbias", "meas", "meas_b", "vdd", "vss")


@dataclass(frozen=True)
class SpecificCurrentBias(Block):
    """Sets the DUT current from a specific-current reference, with no resistor.

    Q3 and Q4 run in weak inversion at a 1:10 current density, so the voltage at x is PTAT. It is
    the drain voltage of C1, which sits in triode under C2 with the gate of both at g, and the
    loop settles where C1 and C2 carry the mirror's current at that voltage. The result follows
    mu Cox (kT/q)^2 and not the threshold voltage. P0 to P2 mirror the current into the three
    branches, and the sink M6 copies Q3 into the DUT. Each pfet branch is cut at its source, since an
    nfet cut at a node near 0.5 V barely conducts at ss -40 C.

    C1 and C2 are sized into strong inversion, where x rises with the current much faster than across
    the PTAT pair, so an offset at x moves the current by about 4 % per mV instead of 10 %. Q4C holds
    Q4's drain near g less its own Vgs, so the supply no longer reaches x through Q4's DIBL. M6C keeps
    M6's drain near 4 kT/q. Its gate is at nbias and not at g, because the always-on DUT's drain falls to
    about 0.17 V at ss -40 C and 1.14 V after a 50 mV shift. The branch cuts are wide, since the mismatch
    of their drops, which shrink as vdd rises, moved the current by up to 2 % over the supply range.

    The loop has a zero-current state. SU_INJECT pulls the mirror's gate towards vss until
    SU_SENSE, a copy of Q3, carries more than the weak start load and turns it off. Outside
    measure mode every branch is cut and every pfet gate of the mirror is held at vdd.

    nbias is Q3's gate, so that an nfet on it copies the reference current into the follower and the
    delay line. It is held at vss outside measure mode.

    P1, P0 and P2 are drawn in the order of a 1:2 ratioed mirror, and Q3 with the ten Q4 units in the order of
    a 1:10 one, each row with a dummy at each end.
    """

    mirror: Mosfet           # P0, P1, P2
    ptat_unit: Mosfet        # Q3
    ptat_wide: Mosfet        # Q4
    ptat_cascode: Mosfet     # Q4C
    cascode: Mosfet          # C2
    triode: Mosfet           # C1
    sink: Mosfet
    sink_cascode: Mosfet     # M6C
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
            Device("p1", self.mirror, "nbias", "d", "s1", "vdd"),
            Device("p2", self.mirror, "g", "d", "s2", "vdd"),
            Device("up_d", self.cut_pfet, "d", "meas", "vdd", "vdd"),
            Device("off_nbias", self.cut_nfet, "nbias", "meas_b", "vss", "vss"),
            Device("off_g", self.cut_nfet, "g", "meas_b", "vss", "vss"),
            # PTAT pair with Q4's cascode, and the self-cascode
            Device("q3", self.ptat_unit, "nbias", "nbias", "vss", "vss"),
            Device("q4", self.ptat_wide, "dq", "nbias", "x", "vss"),
            Device("q4c", self.ptat_cascode, "d", "g", "dq", "vss"),
            Device("c2", self.cascode, "g", "g", "x", "vss"),
            Device("c1", self.triode, "x", "g", "vss", "vss"),
            # DUT current
            Device("m6c", self.sink_cascode, "out", "nbias", "o6", "vss"),
            Device("m6", self.sink, "o6", "nbias", "vss", "vss"),
            # start-up
            Device("su_load", self.start_load, "st", "meas_b", "vdd", "vdd"),
            Device("su_sense", self.start_sense, "st", "nbias", "vss", "vss"),
            Device("off_st", self.cut_nfet, "st", "meas_b", "vss", "vss"),
            Device("su_inject", self.start_inject, "d", "st", "vss", "vss"),
            # dummies at the ends of the matched rows, each on the net of the column that it shares, so that
            # it carries no current
            Device("dummy_p_left", dummy(self.mirror), "s1", "d", "s1", "vdd"),
            Device("dummy_p_right", dummy(self.mirror), "g", "d", "g", "vdd"),
            Device("dummy_q_left", dummy(self.ptat_unit), "dq", "nbias", "dq", "vss"),
            Device("dummy_q_right", dummy(self.ptat_unit), "dq", "nbias", "dq", "vss"),
            # and at the inner ends of the two halves of Q4 and on both sides of Q3, which stands between them
            Device("dummy_q_inner_left", dummy(self.ptat_unit), "x", "nbias", "x", "vss"),
            Device("dummy_q_inner_right", dummy(self.ptat_unit), "x", "nbias", "x", "vss"),
            Device("dummy_q3_left", dummy(self.ptat_unit), "vss", "nbias", "vss", "vss"),
            Device("dummy_q3_right", dummy(self.ptat_unit), "nbias", "nbias", "nbias", "vss"),
        )
