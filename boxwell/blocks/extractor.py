from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as db

from ..layout.dense_rows import Chain, chained, check_cover, unfolded
from ..devices import Mosfet
from ..layout.draw import Canvas
from ..layout.matching import Placement, check_matched, dummy, unit_order
from ..primitives.matched_pair import MatchedPair
from ..primitives.ratioed_mirror import RatioedMirror
from ..layout.stack import StackGroup, Tier, draw_stack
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
    # the order that the router's retries reach, given up front so that the block routes in one pass
    route_first: tuple[str, ...] = ()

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
            # dummies at the ends of the copies' rows, each on the net of the column that it shares
            Device("dummy_m2_left", dummy(self.copy), "s2", "dut_drain", "s2", "vdd"),
            Device("dummy_m2_right", dummy(self.copy), "s2", "dut_drain", "s2", "vdd"),
            Device("dummy_m3_left", dummy(self.copy), "vout", "vss", "vout", "vout"),
            Device("dummy_m3_right", dummy(self.copy), "vout", "vss", "vout", "vout"),
        )

    # layout

    def matched(self) -> dict[str, tuple[str, ...]]:
        """Each matched group's fingers in drawing order, from the primitive library's arrangements: the copies
        feeding vout and the copies carrying it back each as a matched pair, Q3 with Q4 as a 1:10 ratioed
        mirror and P0 with P1 and P2 as a 1:2 one."""
        devices = {device.name: device for device in self.devices()}

        def fingers(name: str) -> tuple[str, ...]:
            return tuple(finger.name for finger in unfolded(devices[name]))

        def single(name: str) -> Mosfet:
            return replace(devices[name].device, fingers=1)

        feed = MatchedPair(single("m2"), units=len(fingers("m2"))).plan()
        back = MatchedPair(single("m3"), units=len(fingers("m3"))).plan()
        ptat = RatioedMirror(single("bias/q3"), ratio=len(fingers("bias/q4"))).plan()
        mirror = RatioedMirror(single("bias/p0"), ratio=2).plan()
        return {
            "feed": unit_order(feed, {"a": fingers("m2"), "b": fingers("m5")}),
            "back": unit_order(back, {"a": fingers("m3"), "b": fingers("m4")}),
            "ptat": unit_order(ptat, {"in": fingers("bias/q3"), "out": fingers("bias/q4")}),
            "mirror": unit_order(mirror, {"in": fingers("bias/p0"), "out": ("bias/p1", "bias/p2")}),
        }

    def tiers(self) -> list[Tier]:
        """Three tiers: the PTAT row facing up; facing down to it, the vdd N-well with the branch cuts, the
        mirror, the start-up load and the DUT, and Q4C, the start-up's injector and three cut-offs on the
        substrate; and, back to back with it over a p-tap bar, the triode pair, the sink and the start-up's
        sense, then the copies that feed vout in
        a second N-well on vdd beside those that carry it back in the N-well on vout, all in one facing."""
        devices = {finger.name: finger for device in self.devices() for finger in unfolded(device)}
        matched = self.matched()

        def chain(*names: str) -> Chain:
            return Chain(tuple(devices[name] for name in names))

        def row(*names: str) -> list[Chain]:
            return chained([devices[name] for name in names])

        def idle(chains: list[Chain]) -> list[Chain]:
            return [replace(chain, strapped=False) for chain in chains]

        def run(prefix: str) -> tuple[str, ...]:
            return tuple(name for name in devices if name == prefix or name.startswith(prefix + "_"))

        ptat = matched["ptat"]
        half = len(ptat) // 2
        p1, p0, p2 = matched["mirror"]
        lower = Tier((StackGroup("psub", "vss", (
            chain("bias/dummy_q_left", *ptat[:half], "bias/dummy_q_inner_left"),
            chain("bias/dummy_q3_left", ptat[half], "bias/dummy_q3_right"),
            chain("bias/dummy_q_inner_right", *ptat[half + 1:], "bias/dummy_q_right"))),), "up")
        supply = Tier((
            StackGroup("nwell", "vdd", (
                *row(*run("bias/cut_p0"), *run("bias/cut_p1"), *run("bias/cut_p2"), *run("bias/up_d")),
                chain("bias/dummy_p_left", p1), chain(p0), chain(p2, "bias/dummy_p_right"),
                # the contacts of the DUT's source, 1 um tall, are most of its resistance to vdd, so it has two
                # columns of them
                Chain((devices["bias/su_load"], devices["m1"]), doubled=("vdd",)))),
            StackGroup("psub", "vss", (*row(*run("bias/q4c")), *idle(row("bias/off_nbias", "bias/off_g")),
                                       *idle(row("bias/su_inject", "off_vout"))))), "down")
        back = devices[matched["back"][0]].bulk
        upper = Tier((
            StackGroup("psub", "vss", (
                # the triode's source sets the PTAT current with the vss of Q3, so it has two columns of
                # contacts as well
                Chain((devices["bias/c2"], devices["bias/c1"]), doubled=("vss",)),
                *row("bias/m6", *run("bias/m6c")),
                *idle(row(*run("bias/su_sense"), "bias/off_st")))),
            StackGroup("nwell", "vdd", (*row(*run("cut_m2")),
                                        chain("dummy_m2_left", *matched["feed"], "dummy_m2_right"))),
            StackGroup("nwell", back, (chain("dummy_m3_left", *matched["back"], "dummy_m3_right"),))), "up")
        tiers = [lower, supply, upper]
        chains = [chain for tier in tiers for group in tier.groups for chain in group.chains]
        check_cover(self.name, self.devices(), chains)
        # the copies that feed vout and those that carry it back set Vout together, so they match as well
        checks = {**matched, "copies": matched["feed"] + matched["back"]}
        for group, names in checks.items():
            facing = {device.name: tier.facing for tier in tiers for stack in tier.groups
                      for line in stack.chains for device in line.devices}
            check_matched(f"{self.name} {group}", [Placement(name, devices[name].device, facing[name])
                                                   for name in names])
        return tiers

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        draw_stack(canvas, self.tiers(), self.ports, first=self.route_first)
        return canvas.cell
