"""The parts of a top cell that places block cells whole and joins them on met2 and met3 (architecture, Monitor
assembly): the via stacks that reach a block's port from above, the straps, the pins on the outline, and the
check that every top net came out as one piece of metal and touches no other."""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from .draw import Canvas, Rect, centred
from .route import Metals, dbu_box
from ..tech import RULES, snap

DBU = 0.001
VIA1_PAD = RULES.via + 2 * RULES.met_via_enclosure
VIA2_MET2 = RULES.via2 + 2 * RULES.met2_via2_enclosure
VIA2_MET3 = RULES.via2 + 2 * RULES.met3_via2_enclosure
# the met3 pad over a via stack that a route starts from, wide enough for the least area of met3 alone
TERMINAL = snap(math.sqrt(RULES.met3_area) + 0.02)
MET2_WIRE = 0.17
# vout, the one high-impedance net between blocks, and any other net's metal (architecture, Monitor assembly)
KEEP_OUT = 1.0

# met3 carries the top's nets and met2 only their crossings, since the blocks' own routes are on met2
TOP_METALS = Metals(layers=(tech.MET3, tech.MET2), wires=(RULES.met3_width, MET2_WIRE),
                    spaces=(RULES.met3_space, RULES.met2_space), pads=(VIA2_MET3, VIA2_MET2), via=tech.VIA2,
                    cut=RULES.via2, cut_space=RULES.via2_space, costs=(1.0, 4.0), via_cost=2.0, pitch=0.6,
                    grid=0.01, inset=True)


class AssemblyError(ValueError):
    """A top cell that cannot be drawn as asked; the message names the net or the port."""


def _rect(box: db.Box) -> Rect:
    return Rect(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def _grow(region: db.Region, half: float) -> db.Region:
    """The region swept by a square of side 2 * half centred on each of its points."""
    h = int(round(half / DBU))
    return region.minkowski_sum(db.Box(-h, -h, h, h)).merged() if not region.is_empty() else db.Region()


def _erode(region: db.Region, half: float) -> db.Region:
    """The centres of the squares of side 2 * half that lie inside the region."""
    if region.is_empty():
        return db.Region()
    frame = db.Region(region.bbox().enlarged(int(round(2 * half / DBU)) + 10))
    return region - _grow(frame - region, half)


@dataclass(frozen=True)
class Access:
    """A via stack from a block's net up to a met3 pad: via2 on a met2 pad, and a via1 on a met1 pad below it
    where the stack starts from the net's met1."""

    net: str
    x: float
    y: float
    from_met1: bool
    pad: float = TERMINAL
    # met1 that joins the via1 pad to the net's met1 where the stack stands beside it
    stub: Rect | None = None

    @property
    def met3(self) -> Rect:
        return centred(self.x, self.y, self.pad, self.pad)

    @property
    def met2(self) -> Rect:
        return centred(self.x, self.y, VIA2_MET2, VIA2_MET2)

    def draw(self, canvas: Canvas) -> None:
        canvas.rect(tech.MET2, self.met2)
        canvas.rect(tech.MET3, self.met3)
        self.draw_below(canvas)

    def draw_below(self, canvas: Canvas) -> None:
        """The stack but its met2 and met3 pads, which the top draws with the rest of the net's metal."""
        canvas.rect(tech.VIA2, centred(self.x, self.y, RULES.via2, RULES.via2))
        if self.from_met1:
            canvas.rect(tech.VIA1, centred(self.x, self.y, RULES.via, RULES.via))
            canvas.rect(tech.MET1, centred(self.x, self.y, VIA1_PAD, VIA1_PAD))
        if self.stub is not None:
            canvas.rect(tech.MET1, self.stub)


def _region(cell: db.Cell, layer: tech.Layer, dx: float, dy: float) -> db.Region:
    layout = cell.layout()
    index = layout.find_layer(layer.number, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).moved(int(round(dx / DBU)), int(round(dy / DBU))).merged()


class PlacedBlock:
    """A block cell placed at (x, y), its metal in the top's coordinates, and its port labels mapped to the
    top's nets through the call's net list."""

    def __init__(self, call: str, cell: db.Cell, x: float, y: float, nets: dict[str, str]):
        self.call, self.cell, self.x, self.y, self.nets = call, cell, snap(x), snap(y), nets
        bound = cell.dbbox_per_layer(cell.layout().find_layer(tech.BOUNDARY.number, tech.BOUNDARY.datatype))
        if bound.empty() or abs(bound.left) > 1e-6 or abs(bound.bottom) > 1e-6:
            raise AssemblyError(f"{call}: the cell {cell.name} has no boundary at its origin")
        self.box = Rect(self.x, self.y, snap(self.x + bound.width()), snap(self.y + bound.height()))
        self.met1 = _region(cell, tech.MET1, self.x, self.y)
        self.met2 = _region(cell, tech.MET2, self.x, self.y)
        self.via1 = _region(cell, tech.VIA1, self.x, self.y)
        self.labels: dict[str, tuple[tech.Layer, float, float]] = {}
        layout = cell.layout()
        for metal, (label, _) in tech.LABELS.items():
            index = layout.find_layer(label.number, label.datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.labels.setdefault(text.string, (metal, snap(self.x + text.x), snap(self.y + text.y)))
        missing = [port for port in nets if port not in self.labels]
        if missing:
            raise AssemblyError(f"{call}: the cell {cell.name} labels no port {', '.join(missing)}")

    def _pieces(self, port: str) -> tuple[db.Region, db.Region]:
        """The met1 and met2 under the port's label, joined through via1."""
        metal, x, y = self.labels[port]
        point = db.Point(int(round(x / DBU)), int(round(y / DBU)))
        start = self.met1 if metal == tech.MET1 else self.met2
        found = list(start.interacting(db.Region(db.Box(point, point).enlarged(1))).each())
        if len(found) != 1:
            raise AssemblyError(f"{self.call}: the label {port} lies on {len(found)} pieces of {metal.name}")
        own = db.Region(found[0])
        if metal == tech.MET1:
            met1 = own
            met2 = self.met2.interacting(self.via1.interacting(met1))
        else:
            met2 = own
            met1 = self.met1.interacting(self.via1.interacting(met2))
        return met1, met2

    def sites(self, port: str, taken: "Taken", band: Rect | None = None) -> tuple[db.Region, db.Region]:
        """Where the centre of an access stack to the port may lie: a via2 on the net's met2, with a met2 pad
        kept clear of the block's other met2, or a via1 on its met1 with both pads clear of other metal."""
        met1, met2 = self._pieces(port)
        others1 = self.met1 - met1
        others2 = self.met2 - met2
        on_met2 = (_erode(met2, VIA2_MET2 / 2) + (met2 - _grow(others2, VIA2_MET2 / 2 + RULES.met2_space))).merged()
        on_met1 = ((_erode(met1, VIA1_PAD / 2) + (met1 - _grow(others1, VIA1_PAD / 2 + RULES.met1_space)))
                   - _grow(self.met2, VIA2_MET2 / 2 + RULES.met2_space)
                   - _grow(self.via1, RULES.via / 2 + RULES.via_space)).merged()
        both = {"met2": on_met2, "met1": on_met1}
        for key in both:
            both[key] = taken.clear(both[key])
            if band is not None:
                both[key] &= db.Region(dbu_box(band))
        return both["met2"], both["met1"]

    def access(self, port: str, target: tuple[float, float], taken: "Taken", band: Rect | None = None,
               pad: float = TERMINAL) -> Access:
        """The access stack to the port nearest to target, on met2 where it can be."""
        net = self.nets[port]
        on_met2, on_met1 = self.sites(port, taken, band)
        met1, met2 = self._pieces(port)
        found = []
        for region, from_met1 in ((on_met2, False), (on_met1, True)):
            for _ in range(TRIES):
                point = nearest(region, target)
                if point is None:
                    break
                site = Access(net, point[0], point[1], from_met1, pad)
                if _clean(site, met1, met2):
                    # a stack from met1 adds a via1 and met1, so it is taken only where it is nearer by 1 um
                    far = math.hypot(point[0] - target[0], point[1] - target[1]) + (1.0 if from_met1 else 0.0)
                    found.append((far, site))
                    break
                # a pad that leaves a notch in the net's metal; the search goes on without the place
                region = region - db.Region(dbu_box(centred(point[0], point[1], 0.1, 0.1)))
        if found:
            site = min(found, key=lambda item: item[0])[1]
            taken.add(site)
            return site
        if band is None:
            site = self._beside(port, target, taken, pad)
            if site is not None:
                taken.add(site)
                return site
        raise AssemblyError(f"{net}: no place for a via stack on the port {port} of {self.call}"
                            + (f" inside {band}" if band else ""))

    def _beside(self, port: str, target: tuple[float, float], taken: "Taken", pad: float) -> Access | None:
        """A stack beside the end of the port's met1, joined to it by a stub along the met1's long side, for
        a port whose met1 is crossed by the block's met2 all along."""
        met1, _ = self._pieces(port)
        box = _rect(met1.bbox())
        others1 = self.met1 - met1
        forbidden1 = _grow(others1, RULES.met1_space) + _grow(taken.met1, RULES.met1_space)
        forbidden2 = _grow(self.met2, RULES.met2_space) + _grow(taken.met2, RULES.met2_space)
        cuts = _grow(self.via1, RULES.via_space)
        half = VIA1_PAD / 2
        found = []
        horizontal = box.width >= box.height
        for sign in (-1, 1):
            for k in range(1, 21):
                reach = snap(k * 0.05)
                if horizontal:
                    x = snap(box.x1 + reach if sign > 0 else box.x0 - reach)
                    y = snap(box.centre[1])
                    stub = Rect(min(box.x1 - 0.01, x) if sign > 0 else snap(x - half), snap(y - half),
                                snap(x + half) if sign > 0 else max(box.x0 + 0.01, x), snap(y + half))
                else:
                    x = snap(box.centre[0])
                    y = snap(box.y1 + reach if sign > 0 else box.y0 - reach)
                    stub = Rect(snap(x - half), min(box.y1 - 0.01, y) if sign > 0 else snap(y - half),
                                snap(x + half), snap(y + half) if sign > 0 else max(box.y0 + 0.01, y))
                metal = db.Region(dbu_box(stub)) + db.Region(dbu_box(centred(x, y, VIA1_PAD, VIA1_PAD)))
                if not (metal & forbidden1).is_empty():
                    continue
                if not (db.Region(dbu_box(centred(x, y, VIA2_MET2, VIA2_MET2))) & forbidden2).is_empty():
                    continue
                if not (db.Region(dbu_box(centred(x, y, RULES.via, RULES.via))) & cuts).is_empty():
                    continue
                if (taken.clear(db.Region(dbu_box(centred(x, y, 0.01, 0.01))))).is_empty():
                    continue
                if not _clean(Access(self.nets[port], x, y, True, pad, stub), met1, db.Region()):
                    continue
                found.append((math.hypot(x - target[0], y - target[1]), x, y, stub))
                break
        if not found:
            return None
        _, x, y, stub = min(found, key=lambda item: item[0])
        return Access(self.nets[port], x, y, True, pad, stub)

    def row_of_access(self, port: str, band: Rect, pitch: float, taken: "Taken", pad: float) -> list[Access]:
        """Stacks on the port inside the band, one near every `pitch` um along it."""
        found = []
        horizontal = band.width >= band.height
        length = band.width if horizontal else band.height
        count = max(1, int(length // pitch))
        for k in range(count):
            t = (k + 0.5) * length / count
            target = (band.x0 + t, band.centre[1]) if horizontal else (band.centre[0], band.y0 + t)
            try:
                found.append(self.access(port, target, taken, band, pad))
            except AssemblyError:
                continue
        if not found:
            raise AssemblyError(f"{self.nets[port]}: no place for a via stack on the port {port} of {self.call} "
                                f"inside {band}")
        return found


TRIES = 40


def _clean(site: Access, met1: db.Region, met2: db.Region) -> bool:
    """Whether the stack's pads leave no notch or neck in the net's metal that they join."""
    window = db.Region(dbu_box(centred(site.x, site.y, 2.0, 2.0)))
    layers = [(met2 + db.Region(dbu_box(site.met2)), RULES.met2_space, RULES.met2_width)]
    if site.from_met1:
        pad = db.Region(dbu_box(centred(site.x, site.y, VIA1_PAD, VIA1_PAD)))
        if site.stub is not None:
            pad += db.Region(dbu_box(site.stub))
        layers = [(met1 + pad, RULES.met1_space, RULES.met1_width),
                  (db.Region(dbu_box(site.met2)), RULES.met2_space, RULES.met2_width)]
    for region, space, width in layers:
        merged = (region & window.sized(500)).merged()
        for check in (merged.space_check(int(round(space / DBU))), merged.width_check(int(round(width / DBU)))):
            if not check.polygons().interacting(window).is_empty():
                return False
    return True


def nearest(region: db.Region, target: tuple[float, float]) -> tuple[float, float] | None:
    """The point of the region nearest to target, on the manufacturing grid and inside the region."""
    tx, ty = int(round(target[0] / DBU)), int(round(target[1] / DBU))
    step = int(round(tech.GRID / DBU))
    best = None
    for piece in region.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        left, right = -(-box.left // step) * step, box.right // step * step
        bottom, top = -(-box.bottom // step) * step, box.top // step * step
        if left > right or bottom > top:
            continue
        x = min(max(tx, left), right)
        y = min(max(ty, bottom), top)
        if not piece.is_box() and not region.interacting(db.Region(db.Box(x, y, x, y).enlarged(1))).count():
            continue
        distance = math.hypot(x - tx, y - ty)
        if best is None or distance < best[0]:
            best = (distance, x, y)
    return None if best is None else (best[1] * DBU, best[2] * DBU)


class Taken:
    """The met1, met2, met3 and via2 that the top has placed so far, for the spacing of what follows."""

    def __init__(self) -> None:
        self.met1 = db.Region()
        self.met2 = db.Region()
        self.met3 = db.Region()
        self.via2 = db.Region()
        # metal that no stack of another net may come near, such as vout's (KEEP_OUT)
        self.keep_out = db.Region()

    def add(self, site: Access) -> None:
        self.met2.insert(dbu_box(site.met2))
        self.met3.insert(dbu_box(site.met3))
        self.via2.insert(dbu_box(centred(site.x, site.y, RULES.via2, RULES.via2)))
        if site.from_met1:
            self.met1.insert(dbu_box(centred(site.x, site.y, VIA1_PAD, VIA1_PAD)))
        if site.stub is not None:
            self.met1.insert(dbu_box(site.stub))

    def block(self, layer: tech.Layer, rect: Rect) -> None:
        {tech.MET2: self.met2, tech.MET3: self.met3}[layer].insert(dbu_box(rect))

    def clear(self, centres: db.Region) -> db.Region:
        """The centres whose stack keeps its spacing to everything taken."""
        out = centres
        for region, half in ((self.met2, VIA2_MET2 / 2 + RULES.met2_space),
                             (self.via2, RULES.via2 / 2 + RULES.via2_space),
                             (self.met1, VIA1_PAD / 2 + RULES.met1_space),
                             (self.met3, TERMINAL / 2 + RULES.met3_space),
                             (self.keep_out, TERMINAL / 2 + KEEP_OUT)):
            if not region.is_empty():
                out = out - _grow(region.merged(), half)
        return out


# the layers that carry a net from a block's port to the top's pins, with the label layers that name them
CONDUCTORS = (tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3)


def check_nets(cell: db.Cell, probes: dict[str, list[tuple[tech.Layer, float, float]]]) -> None:
    """Every top net is one piece of metal through all its probe points, and no two nets share a piece.

    probes maps each top net to points on its metal: its via stacks, its pins and its block labels.
    """
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for layer in CONDUCTORS:
        index = layout.find_layer(layer.number, layer.datatype)
        layers[layer] = l2n.make_polygon_layer(index if index is not None else layout.layer(layer.number, layer.datatype),
                                               layer.name)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[CONDUCTORS[-1]])
    l2n.extract_netlist()

    owner: dict[tuple, str] = {}
    for net, points in probes.items():
        pieces = set()
        for layer, x, y in points:
            found = l2n.probe_net(layers[layer], db.DPoint(x, y))
            if found is None:
                raise AssemblyError(f"{net}: no {layer.name} at ({x:.3f}, {y:.3f})")
            pieces.add((found.circuit().name, found.cluster_id))
        if len(pieces) != 1:
            raise AssemblyError(f"{net}: left in {len(pieces)} pieces, not joined")
        piece = pieces.pop()
        if piece in owner:
            raise AssemblyError(f"{net}: joined to {owner[piece]}")
        owner[piece] = net


def check_metal(cell: db.Cell) -> None:
    """Refuses a spacing or width error on met2, met3 or via2 in the whole top, blocks included."""
    layout = cell.layout()
    for layer, width, space in ((tech.MET2, RULES.met2_width, RULES.met2_space),
                                (tech.MET3, RULES.met3_width, RULES.met3_space),
                                (tech.VIA2, RULES.via2, RULES.via2_space)):
        index = layout.find_layer(layer.number, layer.datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for check in (region.space_check(int(round(space / DBU))), region.width_check(int(round(width / DBU)))):
            for pair in check.each():
                centre = pair.bbox().center()
                raise AssemblyError(f"{layer.name} closer or narrower than its rule at "
                                    f"({centre.x * DBU:.3f}, {centre.y * DBU:.3f})")
        if layer == tech.MET3:
            for polygon in region.each():
                if polygon.area() * DBU * DBU < RULES.met3_area - 1e-9:
                    centre = polygon.bbox().center()
                    raise AssemblyError(f"met3 of less than {RULES.met3_area} um2 at "
                                        f"({centre.x * DBU:.3f}, {centre.y * DBU:.3f})")
