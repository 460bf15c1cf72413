from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..layout.dense_rows import Chain, check_cover, unfolded
from ..devices import Mosfet
from ..layout.draw import Canvas
from ..primitives.cmos_switch import OFF_PFET_MIN_LENGTH
from .netlist import Block, Device
from ..layout.tiers import VERTICAL, Group, draw_tiers

PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


@dataclass(frozen=True)
class Follower(Block):
    """Native source follower from vout onto the delay line's rail, with its own bias sink.

    A wider native cascode with its gate also on vout holds the follower's drain at the difference of the two
    Vgs above the rail, so vdd reaches the rail only through the cascode and the follower in turn.

    The native device conducts microamps with its gate at vss, so outside measure mode its drain is cut
    from vdd by a pfet and the rail is held at vss. An nfet cut at the drain or source would need its gate
    well above the rail, which sits near 0.8 V at ss -40 C. The sink is cut at vss.
    """

    follower: Mosfet
    cascode: Mosfet
    sink: Mosfet
    drain_cut: Mosfet
    cut_nfet: Mosfet
    name: str = "follower"

    def __post_init__(self) -> None:
        for role in ("follower", "cascode"):
            if not getattr(self, role).kind.native:
                raise ValueError(f"{self.name}: the {role} must be a native device, not {getattr(self, role).model}")
        if self.sink.model != NFET_LVT or self.cut_nfet.model != NFET_LVT:
            raise ValueError(f"{self.name}: the sink and the cut-off are {NFET_LVT}")
        if self.drain_cut.model != PFET or self.drain_cut.length < OFF_PFET_MIN_LENGTH:
            raise ValueError(f"{self.name}: the drain cut-off must be a {PFET} of L >= {OFF_PFET_MIN_LENGTH} um")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vout", "rail", "nbias", "meas", "meas_b", "vdd", "vss")

    def parts(self) -> tuple[Device, ...]:
        return (Device("cut_drain", self.drain_cut, "drain", "meas_b", "vdd", "vdd"),
                Device("cascode", self.cascode, "drain", "vout", "inner", "vss"),
                Device("mf", self.follower, "inner", "vout", "rail", "vss"),
                Device("sink", self.sink, "rail", "nbias", "sunk", "vss"),
                Device("cut_sink", self.cut_nfet, "sunk", "meas", "vss", "vss"),
                Device("off_rail", self.cut_nfet, "rail", "meas_b", "vss", "vss"))

    # layout

    def chains(self) -> dict[str, list[Chain]]:
        """The native pair on one thick-oxide diffusion, the sink with its cut-offs on another, and the drain
        cut-off in an N-well on vdd."""
        devices = {device.name: device for device in self.devices()}
        # the follower and its cascode on diffusions of their own, so that vout, their gates, runs through the
        # channel on met2, where the top reaches it from above; on one diffusion, the drains' met2 crossed its
        # one gate bar all along
        native = [Chain((devices["mf"],), VERTICAL), Chain(tuple(unfolded(devices["cascode"])), VERTICAL)]
        sink = Chain((devices["off_rail"], devices["sink"], devices["cut_sink"]), VERTICAL)
        cut = Chain((devices["cut_drain"],), VERTICAL)
        check_cover(self.name, self.devices(), [*native, sink, cut])
        return {"native": native, "substrate": [sink], "vdd": [cut]}

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        rows = self.chains()
        draw_tiers(canvas, [Group("psub", tuple(rows["native"])), Group("psub", tuple(rows["substrate"])),
                            Group("nwell", tuple(rows["vdd"]))], [], self.ports)
        return canvas.cell
