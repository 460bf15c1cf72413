from __future__ import annotations

from dataclasses import dataclass, field

from ..devices import Mosfet
from ..primitives.starved_inverter import StarvedInverter
from .logic import Nand2, Nor2
from .netlist import Block, Call, Device

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
STAGES = 8


@dataclass(frozen=True)
class DelayLine(Block):
    """Eight stages on the follower's rail, each a ramp that falls from the rail to a threshold referred to vss.

    In each stage the starved inverter discharges its ramp node from the rail at the current that nbias sets,
    and a detector, an nfet against a small current load from the rail, raises the tap once the ramp falls
    below its threshold. A stage's delay is therefore the ramp capacitance times the rail less that threshold,
    over the current, and only the falling edge of the ramp is slow. Both pfets of the starved inverter take
    the trigger on their gates, so the ramp is reset to the rail between pulses, and while it falls two off
    pfets in series hold their leakage well under the starving current at ff 125 C.

    The rail is the follower's output, so vdd reaches the delay only through the follower and the bias.
    Outside measure mode the rail is at vss, and every pfet of the stages and loads, n-wells included, sits
    at vss. The level shifter's load is cut there too, and delayed is the shifted tap gated with pulse and
    meas, so it stays low while the line settles after measure mode is entered.
    """

    stage: StarvedInverter
    ramp_cap: Mosfet          # nfet gate on the ramp node, the rest at vss
    detector: Mosfet
    detector_load: Mosfet     # also the rail-referenced diode that biases the loads
    load_feed: Mosfet         # nfet on nbias that sets the load current
    cut_nfet: Mosfet
    shift_nfet: Mosfet
    shift_load: Mosfet        # pfet_01v8 from vdd, on in measure mode
    name: str = "delay_line"
    arm: Nand2 = field(default_factory=Nand2)
    output: Nor2 = field(default_factory=Nor2)

    def __post_init__(self) -> None:
        for role in ("ramp_cap", "detector", "load_feed", "cut_nfet", "shift_nfet"):
            if getattr(self, role).model != NFET_LVT:
                raise ValueError(f"{self.name}: {role} must be a {NFET_LVT}")
        if self.detector_load.model != PFET_LVT:
            raise ValueError(f"{self.name}: the detector load must be a {PFET_LVT}")
        if self.shift_load.model != PFET:
            raise ValueError(f"{self.name}: the level shifter's load must be a {PFET}")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("rail", "pulse", "delayed", "nbias", "meas", "meas_b", "vdd", "vss")

    def parts(self) -> tuple[Device | Call, ...]:
        parts: list[Device | Call] = [
            # load bias, referred to the rail
            Device("load_ref", self.detector_load, "vbp", "vbp", "rail", "rail"),
            Device("feed", self.load_feed, "vbp", "nbias", "fed", "vss"),
            Device("cut_feed", self.cut_nfet, "fed", "meas", "vss", "vss"),
            Device("off_vbp", self.cut_nfet, "vbp", "meas_b", "vss", "vss"),
        ]
        for k in range(1, STAGES + 1):
            trigger = "pulse" if k == 1 else f"tap{k - 1}"
            ramp, tap = f"ramp{k}", f"tap{k}"
            parts += [Call(f"stage{k}", self.stage, (trigger, ramp, trigger, "nbias", "rail", "rail", "vss")),
                      Device(f"cap{k}", self.ramp_cap, "vss", ramp, "vss", "vss"),
                      Device(f"detect{k}", self.detector, tap, ramp, "vss", "vss"),
                      Device(f"load{k}", self.detector_load, tap, "vbp", "rail", "rail")]
        # level shifter to vdd, and the output gated with pulse and meas
        parts += [Device("shift_n", self.shift_nfet, "shifted", f"tap{STAGES}", "vss", "vss"),
                  Device("shift_load", self.shift_load, "shifted", "meas_b", "vdd", "vdd"),
                  Device("off_shifted", self.cut_nfet, "shifted", "meas_b", "vss", "vss"),
                  Call("arm", self.arm, ("pulse", "meas", "armed_b", "vdd", "vss")),
                  Call("out_nor", self.output, ("shifted", "armed_b", "delayed", "vdd", "vss"))]
        return tuple(parts)
