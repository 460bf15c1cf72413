from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..primitives.cmos_switch import OFF_PFET_MIN_LENGTH
from ..primitives.starved_inverter import StarvedInverter
from .follower import Follower
from .netlist import Block, Call, Device

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
STAGES = 8


@dataclass(frozen=True)
class SubtractionLine(Block):
    """Eight starved stages whose current is a tracking bias less a current that the follower's rail sets.

    A replica of the DUT, unstressed and sunk at the criterion current like the DUT, is copied to rvout by
    M2 to M5 as in the extractor, and a second follower takes rvout to rvf. The replica converter turns
    rvf into a current that the mirror scales by bias_units over replica_units into vbn. The main
    converter, its gate on the rail and its limiter's gate on rvf, takes its own current out of vbn, and
    what is left sets vbn and, through a copy, vbp. As the DUT ages the rail rises, the remainder falls
    and the delay grows, while the replica moves the bias with process and temperature.

    The stages, vbp's diode and their n-wells run from top, which is switched to vdd in measure mode and
    held at vss otherwise. The mirror is cut at its common source, since its lvt pfets leak about 2.5 nA
    each at ff 125 C with the gate at the source. Outside measure mode the mirror's gate and the replica's
    drain are pulled to their sources, and rvout, vbn and vbp are held at vss. The replica keeps the DUT's
    L = 0.15 um, which leaks nothing there because its drain is then at vdd.

    delayed is the eighth stage's output, loaded by a ninth stage like every other.
    """

    replica: Mosfet
    replica_sink: Mosfet
    replica_sink_cascode: Mosfet
    copy: Mosfet
    source_cut: Mosfet
    follower: Follower
    converter: Mosfet
    limiter: Mosfet
    mirror: Mosfet
    reference_n: Mosfet
    reference_p: Mosfet
    stage: StarvedInverter
    stage_cap: Mosfet
    top_switch: Mosfet
    pull_up: Mosfet
    cut_nfet: Mosfet
    replica_units: int = 5
    bias_units: int = 7
    name: str = "subtraction_line"

    def __post_init__(self) -> None:
        models = {"replica": PFET, "copy": PFET_LVT, "mirror": PFET_LVT, "reference_p": PFET_LVT,
                  "source_cut": PFET, "top_switch": PFET, "pull_up": PFET,
                  "replica_sink": NFET_LVT, "replica_sink_cascode": NFET_LVT, "converter": NFET_LVT,
                  "limiter": NFET_LVT, "reference_n": NFET_LVT, "stage_cap": NFET_LVT, "cut_nfet": NFET_LVT}
        for role, model in models.items():
            device = getattr(self, role)
            if device.model != model:
                raise ValueError(f"{self.name}: the {role} must be a {model}, not {device.model}")
        for role in ("source_cut", "top_switch", "pull_up"):
            if getattr(self, role).length < OFF_PFET_MIN_LENGTH:
                raise ValueError(f"{self.name}: the {role} is off in a mode, so L >= {OFF_PFET_MIN_LENGTH} um")
        if self.replica_units < 1 or self.bias_units < 1:
            raise ValueError(f"{self.name}: the mirror needs at least one unit a side")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("rail", "pulse", "delayed", "nbias", "meas", "meas_b", "vdd", "vss")

    def parts(self) -> tuple[Device | Call, ...]:
        parts: list[Device | Call] = [
            # replica of the DUT and its copy to rvout
            Device("replica", self.replica, "rd", "rd", "vdd", "vdd"),
            Device("replica_sink_cascode", self.replica_sink_cascode, "rd", "nbias", "rs", "vss"),
            Device("replica_sink", self.replica_sink, "rs", "nbias", "vss", "vss"),
            Device("up_rd", self.pull_up, "rd", "meas", "vdd", "vdd"),
            Device("cut_copy", self.source_cut, "sc", "meas_b", "vdd", "vdd"),
            Device("m2", self.copy, "rvout", "rd", "sc", "vdd"),
            Device("m5", self.copy, "rvout", "rd", "sc", "vdd"),
            Device("m3", self.copy, "vss", "vss", "rvout", "rvout"),
            Device("m4", self.copy, "vss", "vss", "rvout", "rvout"),
            Device("off_rvout", self.cut_nfet, "rvout", "meas_b", "vss", "vss"),
            Call("replica_follower", self.follower, ("rvout", "rvf", "nbias", "meas", "meas_b", "vdd", "vss")),

            # replica converter and the mirror that scales its current into vbn
            Device("conv_replica", self.converter, "rmid", "rvf", "vss", "vss"),
            Device("limit_replica", self.limiter, "pd", "rvf", "rmid", "vss"),
            Device("cut_mirror", self.source_cut, "sm", "meas_b", "vdd", "vdd"),
            # pulled to the mirror's source and not to vdd, so that the diodes feed no leakage past the cut
            Device("up_pd", self.pull_up, "pd", "meas", "sm", "vdd"),
        ]
        parts += [Device(f"diode{k}", self.mirror, "pd", "pd", "sm", "vdd") for k in range(self.replica_units)]
        parts += [Device(f"bias{k}", self.mirror, "vbn", "pd", "sm", "vdd") for k in range(self.bias_units)]
        parts += [
            # main converter
            Device("conv", self.converter, "mid", "rail", "vss", "vss"),
            Device("limit", self.limiter, "vbn", "rvf", "mid", "vss"),

            # starving gates
            Device("ref_n", self.reference_n, "vbn", "vbn", "vss", "vss"),
            Device("copy_n", self.reference_n, "vbp", "vbn", "vss", "vss"),
            Device("ref_p", self.reference_p, "vbp", "vbp", "top", "top"),
            Device("off_vbn", self.cut_nfet, "vbn", "meas_b", "vss", "vss"),
            Device("off_vbp", self.cut_nfet, "vbp", "meas_b", "vss", "vss"),

            # switched top rail
            Device("top_on", self.top_switch, "top", "meas_b", "vdd", "vdd"),
            Device("off_top", self.cut_nfet, "top", "meas_b", "vss", "vss"),
        ]
        # eight stages, and a ninth that loads the eighth like the others
        nodes = ["pulse", *(f"s{k}" for k in range(1, STAGES)), "delayed", "tail"]
        for k in range(1, STAGES + 2):
            parts += [Call(f"stage{k}", self.stage, (nodes[k - 1], nodes[k], "vbp", "vbn", "top", "top", "vss")),
                      Device(f"cap{k}", self.stage_cap, "vss", nodes[k], "vss", "vss")]
        return tuple(parts)
