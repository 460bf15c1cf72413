from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..layout.dense_rows import Chain, Terminal, check_cover, draw_row, head_top, routed_nets
from ..devices import Mosfet
from ..layout.draw import Canvas, Rect
from ..primitives.guard_ring import GuardRing
from ..primitives.starved_inverter import StarvedInverter
from ..layout.route import Router, span
from .. import tech
from ..tech import RULES, snap
from .logic import Nand2, Nor2
from .netlist import Block, Call, Device

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
STAGES = 8
# room above the substrate row's heads and above the rail row's heads, for met1 and met2 tracks
MIDDLE = 0.8
ABOVE = 0.6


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

    # layout

    def chains(self) -> dict[str, list[Chain]]:
        """The rows of the layout: stage pfets with the loads in the rail's N-well, every nfet on the
        substrate, and the level shifter's load with the logic pfets in an N-well on vdd."""
        devices = {device.name: device for device in self.devices()}

        def chain(*names: str) -> Chain:
            return Chain(tuple(devices[name] for name in names))

        rail = [chain(f"stage{k}/pinv", f"stage{k}/pstarve", f"load{k}") for k in range(1, STAGES + 1)]
        substrate = [chain(f"stage{k}/ninv", f"stage{k}/nstarve", f"cap{k}", f"detect{k}")
                     for k in range(1, STAGES + 1)]
        rail.append(chain("load_ref"))
        substrate.append(chain("cut_feed", "feed", "off_vbp"))
        substrate.append(chain("shift_n", "off_shifted", "out_nor/na", "out_nor/nb", "arm/nb", "arm/na"))
        supply = [chain("shift_load", "arm/pa", "arm/pb", "out_nor/pa", "out_nor/pb")]
        check_cover(self.name, self.devices(), [*rail, *substrate, *supply])
        return {"rail": rail, "substrate": substrate, "vdd": supply}

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        rows = self.chains()
        everything = [c for chains in rows.values() for c in chains]
        routed = routed_nets(everything, {"rail", "vdd", "vss"}, set(self.ports))
        gap = RULES.diff_space
        ring = RULES.ring_width
        well = RULES.nwell_tap_enclosure

        # heights, bottom up from the inner edge of the substrate ring
        n_top = snap(gap + max(c.height for c in rows["substrate"]))
        well_bottom = snap(n_top + head_top() + MIDDLE)
        p_top = snap(well_bottom + ring + gap + max(c.height for c in rows["rail"]))
        well_top = snap(p_top + head_top() + ABOVE)
        inner_top = snap(well_top + ring + well + RULES.nwell_ptap_space)

        # columns, left to right: the stages, the load bias, then the logic in its own well
        x0 = snap(RULES.nwell_ptap_space + well + ring + gap)
        pitch = snap(max(max(c.length for c in rows["substrate"][:STAGES]),
                         max(c.length for c in rows["rail"][:STAGES])) + gap)
        substrate = [(c, snap(x0 + k * pitch)) for k, c in enumerate(rows["substrate"][:STAGES])]
        rail = [(c, snap(x0 + k * pitch)) for k, c in enumerate(rows["rail"][:STAGES])]
        bias_x = snap(x0 + STAGES * pitch)
        rail.append((rows["rail"][STAGES], bias_x))
        substrate.append((rows["substrate"][STAGES], bias_x))
        rail_right = snap(max(x + c.length for c, x in rail) + gap)
        supply_left = snap(rail_right + ring + well + RULES.nwell_space + well + ring)
        supply = [(rows["vdd"][0], snap(supply_left + gap))]
        logic_x = snap(max(x + c.length for c, x in substrate) + gap)
        substrate.append((rows["substrate"][STAGES + 1], logic_x))
        supply_right = snap(max(x + c.length for c, x in supply) + gap)
        inner_right = snap(max(supply_right + ring + well + RULES.nwell_ptap_space,
                               max(x + c.length for c, x in substrate) + gap))

        # rings: substrate round everything, and one for each N-well, all with met1 on every side
        rings = [
            (GuardRing("psub", inner_right, inner_top, "vss"), 0.0, 0.0),
            (GuardRing("nwell", snap(rail_right - x0 + gap), snap(well_top - well_bottom - ring), "rail",
                       label_side="top"), snap(x0 - gap), snap(well_bottom + ring)),
            (GuardRing("nwell", snap(supply_right - supply_left), snap(well_top - well_bottom - ring), "vdd",
                       metal=("top",), label_side="top"), supply_left, snap(well_bottom + ring)),
        ]
        for guard, dx, dy in rings:
            guard.draw(canvas, label=True, dx=dx, dy=dy)

        # rows, with supply columns taken down on li into the ring below them
        into = ring / 2
        drawn = [draw_row(canvas, substrate, n_top, routed, {"vss": snap(-into)}, supply_metal=True),
                 draw_row(canvas, rail, p_top, routed, {"rail": snap(well_bottom + into)}, supply_metal=True),
                 draw_row(canvas, supply, p_top, routed, {"vdd": snap(well_bottom + into)})]

        # signal nets on met1 and met2 inside the substrate ring
        router = Router(Rect(0.0, 0.0, inner_right, inner_top))
        for guard, dx, dy in rings:
            for side in guard.metal_rects():
                router.obstacle(0, side.moved(dx, dy), guard.net)
        for row in drawn:
            for terminal in row.terminals:
                if terminal.supply:
                    router.obstacle(0, terminal.met1, terminal.net)
                else:
                    router.terminal(terminal.net, terminal.met1)
        joined = {f"tap{k}" for k in range(1, STAGES)}
        for net in sorted(joined):
            join_tap(router, net, drawn[0].terminals, drawn[1].terminals)
        router.route(sorted(routed - joined, key=lambda net: span(router.terminals.get(net, []))))
        router.draw(canvas)

        # signal ports on the met1 of their first terminal
        for port in self.ports:
            if port in ("rail", "vdd", "vss"):
                continue
            canvas.label(tech.MET1, port, router.terminals[port][0])
        canvas.boundary(rings[0][0].extent)
        return canvas.cell


def join_tap(router: Router, net: str, substrate: tuple[Terminal, ...], rail: tuple[Terminal, ...]) -> None:
    """A tap drawn short by hand: the load's drain to the next stage's pfet gates on met1, and a met2 spine
    from the detector's drain, with a branch to the next stage's nfet gate, up to the load's drain.

    Each femtofarad on a tap adds a stage delay that follows vdd, and the maze router's met2 doglegs were
    about twice as long.
    """
    def one(terminals: tuple[Terminal, ...], head: bool) -> Rect:
        found = [t.met1 for t in terminals if t.net == net and t.head == head]
        if len(found) != 1:
            raise ValueError(f"{net}: {len(found)} {'gate heads' if head else 'drains'} in a row, not one")
        return found[0]

    drain, gate = one(substrate, False), one(substrate, True)
    load, gates = one(rail, False), one(rail, True)
    if not (drain.x1 < gate.x0 and drain.y1 < gate.y1 and load.x1 < gates.x0 and load.y1 < gates.y1
            and gate.y1 < load.y0):
        raise ValueError(f"{net}: the drains do not lie below and left of the gates that they drive")

    # met1 from the top of the load's drain over to the gates
    others = [(other, rect.grown(RULES.met1_space)) for other, rects in router.terminals.items() if other != net
              for rect in rects]
    for piece in (Rect(load.x0, load.y0, load.x1, gates.y1), Rect(load.x0, gates.y0, gates.x1, gates.y1)):
        for other, rect in others:
            if piece.x0 < rect.x1 and rect.x0 < piece.x1 and piece.y0 < rect.y1 and rect.y0 < piece.y1:
                raise ValueError(f"{net}: its met1 at {piece} comes within spacing of {other}'s at {rect}")
        router.add(net, 0, piece)

    # the met2 spine, its branch and its top
    half = router.metals.pads[0] / 2
    wire = router.metals.wires[1] / 2
    x = snap(drain.centre[0])
    bottom, top = snap(drain.y1 - half), snap(load.y0 + half)
    branch = (snap(gate.centre[0]), snap(gate.centre[1]))
    end = (snap(load.centre[0]), top)
    for point in ((x, bottom), branch, end):
        router.add_via(net, *point)
    router.add(net, 1, Rect(snap(x - wire), bottom, snap(x + wire), top))
    for point in (branch, end):
        router.add(net, 1, Rect(snap(min(x, point[0]) - wire), snap(point[1] - wire),
                                snap(max(x, point[0]) + wire), snap(point[1] + wire)))
