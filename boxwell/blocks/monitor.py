from __future__ import annotations

from dataclasses import dataclass

from .follower import Follower
from .mode_switches import ModeSwitches
from .netlist import Block, Call, Cell


@dataclass(frozen=True)
class Monitor(Block):
    """The aging monitor: mode switches, the DUT and its extractor, the follower and the delay line."""

    switches: ModeSwitches
    extractor: Cell
    follower: Follower
    line: Cell
    name: str = "nbti_monitor"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd", "vss", "ms", "en_b", "stress_b", "pulse", "vout", "delayed")

    def parts(self) -> tuple[Call, ...]:
        return (Call("switches", self.switches,
                     ("ms", "en_b", "stress_b", "dut_gate", "dut_drain", "meas", "meas_b", "vdd", "vss")),
                Call("extractor", self.extractor,
                     ("dut_gate", "dut_drain", "vout", "nbias", "meas", "meas_b", "vdd", "vss")),
                Call("follower", self.follower, ("vout", "rail", "nbias", "meas", "meas_b", "vdd", "vss")),
                Call("line", self.line, ("rail", "pulse", "delayed", "nbias", "meas", "meas_b", "vdd", "vss")))
