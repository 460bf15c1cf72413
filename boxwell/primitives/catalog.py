from __future__ import annotations

from ..devices import Mosfet
from .cascode import StackedCascode
from .cmos_switch import CmosSwitch
from .guard_ring import GuardRing
from .matched_pair import MatchedPair
from .native_device import NativeDevice
from .ratioed_mirror import RatioedMirror
from .starved_inverter import StarvedInverter

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET_NATIVE = "sky130_fd_pr__nfet_03v3_nvt"


def switch() -> CmosSwitch:
    """The MS and En gates."""
    return CmosSwitch(Mosfet(PFET, 1.0, 0.25), Mosfet(NFET_LVT, 1.0, 0.35), name="cmos_switch")


def stage() -> StarvedInverter:
    """The delay line's stage, starved on both sides."""
    return StarvedInverter(Mosfet(PFET_LVT, 2.0, 1.0), Mosfet(PFET_LVT, 1.0, 0.35),
                           Mosfet(NFET_LVT, 1.0, 0.35), Mosfet(NFET_LVT, 2.0, 1.0), name="starved_inverter")


def primitives() -> list:
    # the extractor's copies, M2 with M5 and M3 with M4
    pair = MatchedPair(Mosfet(PFET, 5.75, 0.35), units=4, name="matched_pair")
    # the extractor's PTAT pair, Q3 with the ten units of Q4
    mirror = RatioedMirror(Mosfet(NFET_LVT, 5.0, 4.0), ratio=10, name="ratioed_mirror")
    # current sink
    cascode = StackedCascode(Mosfet(NFET_LVT, 2.0, 4.0), Mosfet(NFET_LVT, 2.0, 1.0), name="stacked_cascode")
    # follower
    native = NativeDevice(Mosfet(NFET_NATIVE, 4.0, 0.5), name="native_nfet")
    nwell_ring = GuardRing("nwell", 10.0, 6.0, "vdd", name="guard_ring_nwell")
    psub_ring = GuardRing("psub", 10.0, 6.0, "vss", name="guard_ring_psub")
    return [pair, mirror, cascode, switch(), stage(), native, nwell_ring, psub_ring]
