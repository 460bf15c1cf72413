from __future__ import annotations

from dataclasses import dataclass

from .blocks.bias import SpecificCurrentBias
from .blocks.delay_line import DelayLine
from .blocks.extractor import Extractor
from .blocks.follower import Follower
from .blocks.mode_switches import ModeSwitches
from .blocks.monitor import Monitor
from .blocks.sensor_loop import SensorLoopExtractor
from .blocks.subtraction_line import SubtractionLine
from .devices import Mosfet
from .primitives.catalog import stage

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET_NATIVE = "sky130_fd_pr__nfet_03v3_nvt"

CORE_DUT = Mosfet(PFET, 1.0, 0.15)
SINK_LENGTH = 4.0


@dataclass(frozen=True)
class Loop:
    """Sizes of the reference sensor's loop: the triode pfet that sets its current, M5 and M6, and M3 and M4,
    whose width over M7 and M8 gives the correction k of the 1:4 difference."""

    degeneration: Mosfet
    mirror: Mosfet
    copy_return: Mosfet


@dataclass(frozen=True)
class Configuration:
    """One monitor variant: its DUT, which sets the DUT current through W/L (design review R8)."""

    variant: str
    dut: Mosfet
    # W of the bias sink at SINK_LENGTH, which sets the DUT current (design review R9)
    sink_width: float
    # each of M2 to M5, and the cut at the sources of M2 and M5 (design review R24, R25)
    copy: Mosfet
    source_cut: Mosfet
    # "rail" or "subtraction", the scheme of the delay line
    line: str = "rail"
    # the reference sensor's head-to-tail loop in place of the copy at the bias block's current
    loop: Loop | None = None

    @property
    def top(self) -> str:
        return f"nbti_monitor_{self.variant}"

    def monitor(self) -> Monitor:
        cut_pfet = Mosfet(PFET, 4.0, 0.25, fingers=2)
        cut_nfet = Mosfet(NFET_LVT, 1.0, 0.35)
        bias = SpecificCurrentBias(
            mirror=Mosfet(PFET_LVT, 8.0, 8.0), ptat_unit=Mosfet(NFET_LVT, 5.0, 4.0),
            ptat_wide=Mosfet(NFET_LVT, 5.0, 4.0, fingers=10), ptat_cascode=Mosfet(NFET_LVT, 4.0, 0.5, fingers=2),
            cascode=Mosfet(NFET_LVT, 2.5, 8.0), triode=Mosfet(NFET_LVT, 3.0, 8.0),
            sink=Mosfet(NFET_LVT, self.sink_width, SINK_LENGTH), sink_cascode=Mosfet(NFET_LVT, 4.8, 0.5, fingers=5),
            start_load=Mosfet(PFET, 0.42, 8.0), start_sense=Mosfet(NFET_LVT, 5.0, 1.0, fingers=2),
            start_inject=Mosfet(NFET_LVT, 1.0, 1.0), cut_pfet=cut_pfet, cut_nfet=cut_nfet,
            name=f"dut_bias_{self.variant}")
        if self.loop is None:
            extractor = Extractor(dut=self.dut, bias=bias, copy=self.copy, cut_nfet=cut_nfet,
                                  source_cut=self.source_cut, name=f"extractor_{self.variant}",
                                  route_first=ROUTE_FIRST.get(self.variant, ()))
        else:
            extractor = SensorLoopExtractor(
                dut=self.dut, degeneration=self.loop.degeneration, mirror=self.loop.mirror, copy=self.copy,
                copy_return=self.loop.copy_return, source_cut=self.source_cut, start_load=bias.start_load,
                start_sense=bias.start_sense, start_inject=bias.start_inject, cut_nfet=cut_nfet,
                name=f"sensor_loop_{self.variant}")
        follower = Follower(follower=Mosfet(NFET_NATIVE, 4.0, 0.5), cascode=Mosfet(NFET_NATIVE, 4.0, 0.5, fingers=4),
                            sink=Mosfet(NFET_LVT, 2.0, 1.0),
                            drain_cut=Mosfet(PFET, 4.0, 0.25), cut_nfet=cut_nfet)
        if self.line == "subtraction":
            line = SubtractionLine(
                replica=self.dut, replica_sink=bias.sink, replica_sink_cascode=bias.sink_cascode,
                copy=Mosfet(PFET_LVT, 1.25, 20.0), source_cut=Mosfet(PFET, 10.0, 0.25), follower=follower,
                converter=Mosfet(NFET_LVT, 0.63, 8.0), limiter=Mosfet(NFET_LVT, 0.63, 4.0),
                mirror=Mosfet(PFET_LVT, 2.0, 4.0), reference_n=Mosfet(NFET_LVT, 0.5, 4.0),
                reference_p=Mosfet(PFET_LVT, 0.63, 4.0), stage=stage(), stage_cap=Mosfet(NFET_LVT, 2.0, 1.0),
                top_switch=Mosfet(PFET, 4.0, 0.25), pull_up=Mosfet(PFET, 1.0, 0.25), cut_nfet=cut_nfet,
                name=f"subtraction_line_{self.variant}")
        elif self.line == "rail":
            line = DelayLine(stage=stage(), ramp_cap=Mosfet(NFET_LVT, 1.0, 1.0),
                             detector=Mosfet(NFET_LVT, 2.0, 0.35), detector_load=Mosfet(PFET_LVT, 2.0, 1.0),
                             load_feed=Mosfet(NFET_LVT, 2.0, 1.0), cut_nfet=cut_nfet,
                             shift_nfet=Mosfet(NFET_LVT, 1.0, 0.35), shift_load=Mosfet(PFET, 0.42, 1.0))
        else:
            raise ValueError(f"{self.variant}: no delay line scheme {self.line!r}")
        return Monitor(ModeSwitches(), extractor, follower, line, name=self.top)


# the extractors' routing orders that the router's retries reached, which save it three and six failed
# passes of about a minute each
ROUTE_FIRST = {
    "core": ("vdd", "bias/s2", "bias/st", "s2", "bias/dq", "bias/x", "nbias", "bias/d", "vout", "vss", "bias/g",
             "meas_b", "dut_drain", "bias/o6", "bias/s1", "bias/s0"),
    "always_on": ("meas_b", "bias/d", "dut_drain", "bias/g", "bias/st", "s2", "bias/dq", "bias/x", "nbias", "vout",
                  "vss", "bias/o6", "bias/s1", "bias/s0", "bias/s2", "vdd"),
}

# each copy is 23 um wide and the cut 40 um, folded so that the extractor's layout is near square
COPY = Mosfet(PFET, 5.75, 0.35, fingers=4)
SOURCE_CUT = Mosfet(PFET, 5.0, 0.25, fingers=8)


def configurations() -> list[Configuration]:
    # The sink widths were widened from the centre of the DUT current until the most negative error (ss -40 C,
    # 1.14 V, where the copy reads low) and the most positive (ff 125 C, 1.26 V) came out about equal over
    # the supply range. The current is then highest at ff -40 C, not at ss -40 C.
    return [Configuration("core", CORE_DUT, 5.15, COPY, SOURCE_CUT),
            Configuration("always_on", Mosfet(PFET, 1.0, 0.18), 4.62, COPY, SOURCE_CUT)]


# The degeneration's length puts the loop current where M3 and M4, 1.4 times as wide as M7 and M8, land Vout on
# the criterion at tt 27 C. 1.4 is 4 to the power k = 0.245 of the plan's correction.
LOOP_RETURN = Mosfet(PFET, 32.2, 0.35)
LOOP_MIRROR = Mosfet(NFET_LVT, 5.0, 4.0)


def candidates() -> list[Configuration]:
    """The always-on DUT lengths that the study tried (design review R8), the core monitor with the current
    subtraction line, and both DUTs in the reference sensor's head-to-tail loop, built beside the products."""
    return [Configuration("always_on_l025", Mosfet(PFET, 1.0, 0.25), 3.45, COPY, Mosfet(PFET, 80.0, 0.25)),
            Configuration("core_subtraction", CORE_DUT, 5.15, COPY, SOURCE_CUT, line="subtraction"),
            Configuration("core_loop", CORE_DUT, 5.15, COPY, SOURCE_CUT,
                          loop=Loop(Mosfet(PFET_LVT, 1.0, 4.5), LOOP_MIRROR, LOOP_RETURN)),
            Configuration("always_on_loop", Mosfet(PFET, 1.0, 0.18), 4.62, COPY, SOURCE_CUT,
                          loop=Loop(Mosfet(PFET_LVT, 1.0, 4.6), LOOP_MIRROR, LOOP_RETURN))]


def laid_out_blocks() -> list:
    """The blocks of the monitors that have a layout, each once: the variants share all but the extractor."""
    found: dict[str, object] = {}
    for configuration in configurations():
        monitor = configuration.monitor()
        for block in (monitor.switches, monitor.follower, monitor.line, monitor.extractor):
            if found.setdefault(block.cell_name, block) != block:
                raise ValueError(f"the variants hold two different cells named {block.cell_name}")
    return list(found.values())
