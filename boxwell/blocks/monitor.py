from __future__ import annotations

from dataclasses import dataclass

from .extractor import Extractor
from .mode_switches import ModeSwitches
from .netlist import Block, Call


@dataclass(frozen=True)
class Monitor(Block):
    """The aging monitor: mode switches, the DUT and its extractor."""

    switches: ModeSwitches
    extractor: Extractor
    name: str = "nbti_monitor"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd", "vss", "ms", "en_b", "stress_b", "vout")

    def parts(self) -> tuple[Call, ...]:
        return (Call("switches", self.switches,
                     ("ms", "en_b", "stress_b", "dut_gate", "dut_drain", "meas", "meas_b", "vdd", "vss")),
                Call("extractor", self.extractor,
                     ("dut_gate", "dut_drain", "vout", "meas", "meas_b", "vdd", "vss")))
