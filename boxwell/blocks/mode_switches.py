from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..layout.dense_rows import Chain, check_cover
from ..devices import Mosfet
from ..layout.draw import Canvas
from ..primitives.catalog import switch as catalog_switch
from ..primitives.cmos_switch import CmosSwitch
from .logic import LOGIC_PFET, Inverter, Nand2
from .netlist import Block, Call, Device
from ..layout.tiers import VERTICAL, Group, draw_tiers


@dataclass(frozen=True)
class ModeDecoder(Block):
    """meas = ms and not en_b; idle_b is low only for ms = 1 and en_b = 1."""

    name: str = "mode_decoder"
    inverter: Inverter = field(default_factory=Inverter)
    nand: Nand2 = field(default_factory=Nand2)

    @property
    def ports(self) -> tuple[str, ...]:
        return ("ms", "en_b", "meas", "meas_b", "ms_b", "idle_b", "vdd", "vss")

    def parts(self) -> tuple[Call, ...]:
        inv, nand = self.inverter, self.nand
        return (Call("ms_inv", inv, ("ms", "ms_b", "vdd", "vss")),
                Call("en_inv", inv, ("en_b", "en", "vdd", "vss")),
                Call("meas_nand", nand, ("ms", "en", "meas_b", "vdd", "vss")),
                Call("meas_inv", inv, ("meas_b", "meas", "vdd", "vss")),
                Call("idle_nand", nand, ("ms", "en_b", "idle_b", "vdd", "vss")))


@dataclass(frozen=True)
class ModeSwitches(Block):
    """Connects the DUT gate to stress_b in stress mode, to the DUT drain in measure mode and to vdd when idle.

    Outside measure mode the DUT drain is held at vdd, so the DUT carries no current and every
    device whose gate sits on the drain has its gate at its source potential.
    """

    name: str = "mode_switches"
    decoder: ModeDecoder = field(default_factory=ModeDecoder)
    switch: CmosSwitch = field(default_factory=catalog_switch)
    pull_up: Mosfet = LOGIC_PFET

    @property
    def ports(self) -> tuple[str, ...]:
        return ("ms", "en_b", "stress_b", "dut_gate", "dut_drain", "meas", "meas_b", "vdd", "vss")

    def parts(self) -> tuple[Device | Call, ...]:
        return (Call("decoder", self.decoder, ("ms", "en_b", "meas", "meas_b", "ms_b", "idle_b", "vdd", "vss")),
                Call("ms_switch", self.switch, ("stress_b", "dut_gate", "ms_b", "ms", "vdd", "vss")),
                Call("en_switch", self.switch, ("dut_drain", "dut_gate", "meas", "meas_b", "vdd", "vss")),
                Device("gate_up", self.pull_up, "dut_gate", "idle_b", "vdd", "vdd"),
                Device("drain_up", self.pull_up, "dut_drain", "meas", "vdd", "vdd"))

    # layout

    def chains(self) -> dict[str, list[Chain]]:
        """The switches' pfets with the pull-ups, and the decoder's, in one N-well on vdd; every nfet on the
        substrate. Each gate's pfets sit over its nfets, in the same order."""
        devices = {device.name: device for device in self.devices()}

        def run(*names: str) -> Chain:
            return Chain(tuple(devices[name] for name in names), VERTICAL)

        pfets = [run("ms_switch/p", "en_switch/p", "drain_up", "gate_up"),
                 run("decoder/ms_inv/p", "decoder/meas_nand/pb", "decoder/meas_nand/pa"),
                 run("decoder/en_inv/p", "decoder/idle_nand/pb", "decoder/idle_nand/pa"),
                 run("decoder/meas_inv/p")]
        nfets = [run("ms_switch/n", "en_switch/n"),
                 run("decoder/ms_inv/n", "decoder/meas_nand/nb", "decoder/meas_nand/na"),
                 run("decoder/en_inv/n", "decoder/idle_nand/nb", "decoder/idle_nand/na"),
                 run("decoder/meas_inv/n")]
        check_cover(self.name, self.devices(), [*pfets, *nfets])
        return {"vdd": pfets, "substrate": nfets}

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        rows = self.chains()
        draw_tiers(canvas, [Group("psub", tuple(rows["substrate"]))], [Group("nwell", tuple(rows["vdd"]))],
                   self.ports)
        return canvas.cell
