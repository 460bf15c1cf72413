from __future__ import annotations

from ..devices import Mosfet
from .guard_ring import GuardRing
from .matched_pair import MatchedPair
from .ratioed_mirror import RatioedMirror

PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def primitives() -> list:
    # loop pair: two units a side of W = 2 um, L = 4 um, so 16 um2 a side (design review R11)
    pair = MatchedPair(Mosfet(PFET_LVT, 2.0, 4.0), units=2, name="matched_pair")
    # the 1:4 mirror that sets the current densities of the extractor
    mirror = RatioedMirror(Mosfet(NFET_LVT, 2.0, 4.0), ratio=4, name="ratioed_mirror")
    nwell_ring = GuardRing("nwell", 10.0, 6.0, "vdd", name="guard_ring_nwell")
    psub_ring = GuardRing("psub", 10.0, 6.0, "vss", name="guard_ring_psub")
    return [pair, mirror, nwell_ring, psub_ring]
