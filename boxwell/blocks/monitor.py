from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout.assembly import (KEEP_OUT, TOP_METALS, VIA2_MET3, Access, AssemblyError, PlacedBlock, Taken,
                               check_metal, check_nets)
from ..layout.draw import Canvas, Rect, centred
from ..layout.route import Router, dbu_box, span
from ..tech import RULES, snap
from ..views import gds
from .follower import Follower
from .mode_switches import ModeSwitches
from .netlist import Block, Call, Cell

# the floorplan's spacings: block to outline, and block to block, where the straps and crossings run
MARGIN = 1.0
GAP = 1.2
# a pin on the outline: its met3 along the edge and into the cell; a route joins its inner part, which lies
# further than a route's spacing from the edge
PIN_WIDTH = 0.5
PIN_DEPTH = 1.0
PIN_REACH = 0.45
# the outer ring of every block, from its boundary inwards, and the supply straps' via stacks along it
RING = (0.125, 0.465)
STRAP_PITCH = 3.0
# the band under a row's top edge where the blocks of the lower row have their vdd line
VDD_BAND = (0.6, 1.3)
CALLS = ("switches", "extractor", "follower", "line")
# how far outside the box round a net's ends its route may go
ROUTE_MARGIN = 5.0
# the room kept round delayed's route, against its coupling to the nets beside it
DELAYED_SPACE = 0.4
# the nets that the router's retries put in front of the supplies, given up front to save three failed passes
ROUTE_FIRST = ("dut_drain", "rail", "meas_b")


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

    # layout

    def layout(self, layout: db.Layout, drawn: dict[str, db.Cell] | None = None) -> db.Cell:
        """The top cell, drawn from the cells of its parts: those in `drawn` by cell name, the rest drawn here."""
        self.check()
        calls = {call.name: call for call in self.parts()}
        if set(calls) != set(CALLS):
            raise AssemblyError(f"{self.name}: the floorplan places {', '.join(CALLS)}, "
                                f"not {', '.join(sorted(calls))}")
        cells = {}
        for name, call in calls.items():
            cell = (drawn or {}).get(call.cell.cell_name)
            if cell is None:
                draw = getattr(call.cell, "layout", None)
                if draw is None:
                    raise AssemblyError(f"{self.name}: the part {name} ({call.cell.cell_name}) has no layout")
                cell = draw(layout)
                gds.normalise(cell)
            cells[name] = cell
        return Floorplan(self, calls, cells).draw(layout)


def draw_merged(canvas: Canvas, layer: tech.Layer, rects: list[Rect], space: float) -> None:
    """One net's rectangles on a layer as one region, with every gap and notch under the spacing filled."""
    close = int(round(space / 2 * 1000))
    region = db.Region()
    for rect in rects:
        region.insert(dbu_box(rect))
    canvas.cell.shapes(canvas.index(layer)).insert(region.merged().sized(close).sized(-close))


def stacks_of(stacks: list[Access], net: str) -> list[Access]:
    return [site for site in stacks if site.net == net]


def _size(cell: db.Cell) -> tuple[float, float]:
    box = gds.boundary(cell)
    return snap(box.width()), snap(box.height())


class Floorplan:
    """The plan of the architecture's Monitor assembly: the delay line and the mode switches in the lower row,
    the extractor above them with the follower beside it, their vout pins in one line."""

    def __init__(self, monitor: Monitor, calls: dict[str, Call], cells: dict[str, db.Cell]):
        self.monitor = monitor
        sizes = {name: _size(cell) for name, cell in cells.items()}
        line_w, line_h = sizes["line"]
        switches_w, switches_h = sizes["switches"]
        extractor_w, extractor_h = sizes["extractor"]
        follower_w, follower_h = sizes["follower"]
        row = snap(MARGIN + max(line_h, switches_h))
        origins = {"line": (MARGIN, MARGIN), "switches": (snap(MARGIN + line_w + GAP), MARGIN),
                   "extractor": (MARGIN, snap(row + GAP))}
        self.blocks: dict[str, PlacedBlock] = {}
        for name in ("line", "switches", "extractor"):
            call = calls[name]
            self.blocks[name] = PlacedBlock(name, cells[name], *origins[name], dict(zip(call.cell.ports, call.nets)))
        # the follower's vout label in line with the extractor's, inside the extractor's height
        extractor = self.blocks["extractor"]
        follower_call = calls["follower"]
        follower_nets = dict(zip(follower_call.cell.ports, follower_call.nets))
        probe = PlacedBlock("follower", cells["follower"], 0.0, 0.0, follower_nets)
        vout_port = next((port for port, net in follower_nets.items() if net == "vout"), None)
        extractor_port = next(port for port, net in extractor.nets.items() if net == "vout")
        y = extractor.box.y0
        if vout_port is not None:
            y = extractor.labels[extractor_port][2] - probe.labels[vout_port][2]
        y = min(max(y, extractor.box.y0), extractor.box.y1 - follower_h)
        self.blocks["follower"] = PlacedBlock("follower", cells["follower"], snap(extractor.box.x1 + GAP), y,
                                              follower_nets)
        self.width = snap(max(block.box.x1 for block in self.blocks.values()) + MARGIN)
        self.height = snap(max(block.box.y1 for block in self.blocks.values()) + MARGIN)
        self.outline = Rect(0.0, 0.0, self.width, self.height)

    # pins on the outline

    def pins(self) -> dict[str, tuple[str, float]]:
        """Each port's edge and place along it, clockwise from the top left corner in the pin table's order:
        vout and delayed on the top edge, vdd and vss on the right edge where their straps end, the mode inputs
        on the bottom edge under the switches, and the pulse under the line's start."""
        extractor, follower = self.blocks["extractor"], self.blocks["follower"]
        switches, line = self.blocks["switches"], self.blocks["line"]
        pulse = line.labels[next(port for port, net in line.nets.items() if net == "pulse")][1]
        step = snap(switches.box.width / 4)
        return {"vout": ("top", snap((extractor.box.x1 + follower.box.x0) / 2)),
                "delayed": ("top", snap(follower.box.x1 - 1.5)),
                "vdd": ("right", self.vdd_strap.centre[1]),
                "vss": ("right", self.vss_strap.centre[1]),
                "ms": ("bottom", snap(switches.box.x0 + 3 * step)),
                "en_b": ("bottom", snap(switches.box.x0 + 2 * step)),
                "stress_b": ("bottom", snap(switches.box.x0 + step)),
                "pulse": ("bottom", snap(pulse))}

    def pin_rect(self, edge: str, place: float, near: float = 0.0, far: float = PIN_DEPTH) -> Rect:
        """The pin's met3 between depths near and far from its edge."""
        half = PIN_WIDTH / 2
        w, h = self.width, self.height
        if edge == "top":
            return Rect(snap(place - half), snap(h - far), snap(place + half), snap(h - near))
        if edge == "bottom":
            return Rect(snap(place - half), snap(near), snap(place + half), snap(far))
        if edge == "right":
            return Rect(snap(w - far), snap(place - half), snap(w - near), snap(place + half))
        return Rect(snap(near), snap(place - half), snap(far), snap(place + half))

    def clockwise(self, edge: str, place: float) -> float:
        w, h = self.width, self.height
        return {"top": place, "right": w + (h - place), "bottom": w + h + (w - place),
                "left": 2 * w + h + place}[edge]

    def check_pin_order(self, pins: dict[str, tuple[str, float]]) -> None:
        ports = list(self.monitor.ports)
        if set(pins) != set(ports):
            raise AssemblyError(f"{self.monitor.name}: pins {sorted(pins)} for ports {sorted(ports)}")
        walk = sorted(ports, key=lambda port: self.clockwise(*pins[port]))
        start = walk.index(ports[0])
        if walk[start:] + walk[:start] != ports:
            raise AssemblyError(f"{self.monitor.name}: the pins lie clockwise as {' '.join(walk)}, "
                                f"not in the pin table's order {' '.join(ports)}")

    # drawing

    def draw(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.monitor.cell_name)
        for block in self.blocks.values():
            canvas.place(block.cell, block.x, block.y)
        taken = Taken()
        terminals: dict[str, list[Rect]] = {}
        probes: dict[str, list[tuple[tech.Layer, float, float]]] = {}
        stacks: list[Access] = []

        def reach(block: PlacedBlock, port: str, target: tuple[float, float]) -> Access:
            site = block.access(port, target, taken)
            stacks.append(site)
            terminals.setdefault(site.net, []).append(site.met3)
            return site

        # the supply straps first, since they take the most room
        straps = self._straps(taken, stacks)
        pins = self.pins()
        self.check_pin_order(pins)
        pin_places = {port: self.pin_rect(*pins[port]).centre for port in pins}

        # every other port of a block: one stack near the centre of the net's other ends
        ends: dict[str, list[tuple[float, float]]] = {}
        for block in self.blocks.values():
            for port, net in block.nets.items():
                if net not in ("vdd", "vss"):
                    ends.setdefault(net, []).append(block.labels[port][1:])
        for net in self.monitor.ports:
            if net not in ("vdd", "vss"):
                ends.setdefault(net, []).append(pin_places[net])

        def target(name: str, port: str) -> tuple[float, float]:
            block = self.blocks[name]
            own = block.labels[port][1:]
            others = [point for point in ends[block.nets[port]] if point != own] or [own]
            return sum(p[0] for p in others) / len(others), sum(p[1] for p in others) / len(others)

        signals = [(name, port) for name, block in self.blocks.items() for port, net in block.nets.items()
                   if net not in ("vdd", "vss")]
        for net, rects in straps.items():
            terminals.setdefault(net, []).extend(rects)
        for port, (edge, place) in pins.items():
            if port not in ("vdd", "vss"):
                terminals.setdefault(port, []).append(self.pin_rect(edge, place, near=PIN_REACH))

        # vout first, between the extractor, the follower and its pin: its stacks at the ends that face each
        # other and its route, which every other stack and route then keeps KEEP_OUT from
        first_ends = [(name, port) for name, port in signals
                      if self.blocks[name].nets[port] == "vout" and name in ("extractor", "follower")]
        for name, port in first_ends:
            reach(self.blocks[name], port, target(name, port))
        first = self._router(terminals, stacks, pins, only="vout")
        first.route(["vout"], margin=ROUTE_MARGIN)
        first.release()
        vout_metal = [wire.rect for wire in first.wires] + terminals["vout"]
        for rect in vout_metal:
            taken.keep_out.insert(dbu_box(rect))
        # a further end of vout, which only a fault that joins another port to vout makes, is routed last,
        # from the metal routed so far
        terminals["vout"] += [wire.rect for wire in first.wires if wire.layer == tech.MET3]

        # delayed next, on its own and clear of vout, because its capacitance slows the output gate's rising
        # edge by an amount that follows vdd, and the other nets then keep DELAYED_SPACE from it
        vout_keep_out = [(rect.grown(KEEP_OUT), "vout", (0, 1)) for rect in vout_metal]
        second_ends = [(name, port) for name, port in signals if self.blocks[name].nets[port] == "delayed"]
        for name, port in second_ends:
            reach(self.blocks[name], port, target(name, port))
        second = self._router(terminals, stacks, pins, only="delayed", keep_out=vout_keep_out)
        for wire in first.wires:
            second.obstacle(0 if wire.layer == tech.MET3 else 1, wire.rect, "vout")
        for _, x, y in first.via_centres:
            second.obstacle(2, centred(x, y, RULES.via2, RULES.via2), "vout's first vias")
        second.route(["delayed"], margin=ROUTE_MARGIN)
        second.release()
        delayed_metal = [(wire.rect, 0 if wire.layer == tech.MET3 else 1) for wire in second.wires]
        delayed_metal += [(rect, 0) for rect in terminals["delayed"]]
        for rect, _ in delayed_metal:
            taken.keep_out.insert(dbu_box(rect))

        for name, port in signals:
            if (name, port) not in first_ends + second_ends:
                reach(self.blocks[name], port, target(name, port))
        # the follower's supplies, which no strap passes over
        follower = self.blocks["follower"]
        for port, net in follower.nets.items():
            if net in ("vdd", "vss"):
                strap = self.vdd_strap if net == "vdd" else self.vss_strap
                reach(follower, port, (follower.box.centre[0], strap.centre[1]))

        extra = len(stacks_of(stacks, "vout")) > len(first_ends)
        # delayed's room is kept on the metal of each piece alone, so that other nets may cross it at right
        # angles on the other metal
        keep_out = vout_keep_out + [(rect.grown(DELAYED_SPACE), "delayed", (layer,))
                                    for rect, layer in delayed_metal]
        rest = self._router(terminals, stacks, pins, keep_out=keep_out,
                            skip={"delayed"} if extra else {"vout", "delayed"})
        for router, net in ((first, "vout"), (second, "delayed")):
            for wire in router.wires:
                rest.obstacle(0 if wire.layer == tech.MET3 else 1, wire.rect, net)
            # the vias routed so far, which every via keeps its spacing from, a further one of vout too
            for _, x, y in router.via_centres:
                rest.obstacle(2, centred(x, y, RULES.via2, RULES.via2), f"{net}'s first vias")
        # the supplies, then the shortest nets first, which have the least choice of way, and a further end
        # of vout last
        nets = sorted((net for net in terminals if net not in ("vout", "delayed")),
                      key=lambda net: (net not in ("vss", "vdd"), span(terminals[net])))
        nets = [net for net in ROUTE_FIRST if net in nets] + [net for net in nets if net not in ROUTE_FIRST]
        rest.route(nets + (["vout"] if extra else []), margin=ROUTE_MARGIN)
        wires = [first, second, rest]
        # each net's met2 and met3, stacks, straps, pins and routes together, with the notches between its
        # pieces filled, so that a route that ends beside a stack of its own net leaves no gap under the spacing
        metal: dict[tech.Layer, dict[str, list[Rect]]] = {tech.MET2: {}, tech.MET3: {}}
        for site in stacks:
            site.draw_below(canvas)
            metal[tech.MET2].setdefault(site.net, []).append(site.met2)
            metal[tech.MET3].setdefault(site.net, []).append(site.met3)
        for net, rects in straps.items():
            metal[tech.MET3].setdefault(net, []).extend(rects)
        for port, (edge, place) in pins.items():
            metal[tech.MET3].setdefault(port, []).append(self.pin_rect(edge, place))
            canvas.label(tech.MET3, port, self.pin_rect(edge, place))
        for router in wires:
            for wire in router.wires:
                metal[wire.layer].setdefault(wire.net, []).append(wire.rect)
            for _, x, y in router.via_centres:
                canvas.rect(tech.VIA2, centred(x, y, RULES.via2, RULES.via2))
        for layer, nets in metal.items():
            space = RULES.met2_space if layer == tech.MET2 else RULES.met3_space
            for rects in nets.values():
                draw_merged(canvas, layer, rects, space)
        # the nets between blocks are named on the top's metal too
        for net in sorted({site.net for site in stacks} - set(self.monitor.ports)):
            site = next(site for site in stacks if site.net == net)
            label_layer = tech.LABELS[tech.MET3][0]
            canvas.cell.shapes(canvas.index(label_layer)).insert(
                db.DText(net, db.DTrans(db.DVector(site.x, site.y))))
        canvas.boundary(self.outline)

        for site in stacks:
            probes.setdefault(site.net, []).append((tech.MET3, site.x, site.y))
        for net, rects in straps.items():
            for rect in rects:
                probes.setdefault(net, []).append((tech.MET3, *rect.centre))
        for port, (edge, place) in pins.items():
            probes.setdefault(port, []).append((tech.MET3, *self.pin_rect(edge, place).centre))
        for block in self.blocks.values():
            for port, net in block.nets.items():
                probes.setdefault(net, []).append(block.labels[port])
        check_metal(canvas.cell)
        check_nets(canvas.cell, probes)
        return canvas.cell

    def _straps(self, taken: Taken, stacks: list[Access]) -> dict[str, list[Rect]]:
        """vss along the channel between the rows, on the rings that face it; vdd over the lower row's vdd line
        and over the extractor's, each strap as wide as its via stacks need."""
        line, switches, extractor = self.blocks["line"], self.blocks["switches"], self.blocks["extractor"]

        def port_of(block: PlacedBlock, net: str) -> str:
            return next(port for port, name in block.nets.items() if name == net)

        def row(block: PlacedBlock, net: str, band: Rect) -> list[Access]:
            found = block.row_of_access(port_of(block, net), band, STRAP_PITCH, taken, VIA2_MET3)
            stacks.extend(found)
            return found

        vss = []
        for block in (line, switches):
            box = block.box
            vss += row(block, "vss", Rect(box.x0, snap(box.y1 - RING[1]), box.x1, snap(box.y1 - RING[0])))
        box = extractor.box
        vss += row(extractor, "vss", Rect(box.x0, snap(box.y0 + RING[0]), box.x1, snap(box.y0 + RING[1])))
        half = VIA2_MET3 / 2
        vss_bottom = snap(min(site.y for site in vss) - half)
        vdd_low = []
        for block in (line, switches):
            box = block.box
            # the stacks under the vss strap's spacing, so that the two straps keep it
            top = min(snap(box.y1 - VDD_BAND[0]), snap(vss_bottom - RULES.met3_space - half))
            vdd_low += row(block, "vdd", Rect(box.x0, snap(box.y1 - VDD_BAND[1]), box.x1, top))
        # the extractor's vdd line: the met1 under its vdd label
        _, _, label_y = extractor.labels[port_of(extractor, "vdd")]
        box = extractor.box
        vdd_high = row(extractor, "vdd", Rect(box.x0, snap(label_y - 0.3), box.x1, snap(label_y + 0.3)))

        def over(sites: list[Access], right: float | None = None) -> Rect:
            half = VIA2_MET3 / 2
            return Rect(snap(min(s.x for s in sites) - half), snap(min(s.y for s in sites) - half),
                        right if right is not None else snap(max(s.x for s in sites) + half),
                        snap(max(s.y for s in sites) + half))

        self.vss_strap = over(vss, self.width)
        self.vdd_strap = over(vdd_high, self.width)
        low = over(vdd_low)
        for rect in (self.vss_strap, self.vdd_strap, low):
            taken.block(tech.MET3, rect)
        return {"vss": [self.vss_strap], "vdd": [self.vdd_strap, low]}

    def _router(self, terminals: dict[str, list[Rect]], stacks: list[Access], pins: dict[str, tuple[str, float]],
                only: str | None = None, skip: set[str] = frozenset(),
                keep_out: list[tuple[Rect, str, tuple[int, ...]]] = ()) -> Router:
        """A router over the outline with the blocks' met2, the stacks and the pins in place; `only` limits the
        terminals to one net and `skip` leaves nets out, and each keep_out rectangle is kept clear on the
        metals given with it for all but its own net."""
        made = Router(self.outline, TOP_METALS)
        for block in self.blocks.values():
            for piece in block.met2.decompose_trapezoids_to_region().each():
                box = piece.bbox()
                made.obstacle(1, Rect(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000),
                              "block metal")
        for site in stacks:
            made.obstacle(1, site.met2, site.net)
            # a via of the router keeps its spacing from a stack's via2, even a stack of its own net
            made.obstacle(2, site.met2.grown(-RULES.met2_via2_enclosure), "stack vias")
            made.obstacle(0, site.met3, site.net)
        for port, (edge, place) in pins.items():
            made.obstacle(0, self.pin_rect(edge, place), port)
        # the room round vout and delayed belongs to them, so that no other net comes near and they may pass
        for rect, net, layers in keep_out:
            for layer in layers:
                made.obstacle(layer, rect, net)
        for net, rects in terminals.items():
            for rect in rects:
                if (only is None or net == only) and net not in skip:
                    made.terminal(net, rect)
                else:
                    made.obstacle(0, rect, net)
        return made
