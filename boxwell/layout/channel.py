from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from .draw import Canvas, Rect
from ..tech import RULES, snap

WIRE = 0.17
PAD = RULES.via + 2 * RULES.met_via_enclosure
# horizontal tracks on met2, one via pad and one space apart
TRACK = snap(PAD + RULES.met2_space)
# two met1 verticals closer than this cannot pass each other, since one of them may carry a via
VERTICAL = snap(PAD / 2 + RULES.met1_space + WIRE / 2)


# a piece of metal: its layer, its net and its shape
Wiring = tuple[tech.Layer, str, Rect]


@dataclass(frozen=True)
class Pin:
    """Where a net enters the channel on met1: from the lower edge (side 1) or the upper edge (side -1)."""

    net: str
    x: float
    side: int


class ChannelError(ValueError):
    """Pins that the channel cannot join."""


@dataclass(frozen=True)
class Segment:
    """A net's stretch between two neighbouring pin places, which may sit on a track of its own."""

    net: str
    pins: tuple[Pin, ...]

    @property
    def left(self) -> float:
        return min(pin.x for pin in self.pins)

    @property
    def right(self) -> float:
        return max(pin.x for pin in self.pins)


def segments(pins: list[Pin]) -> list[Segment]:
    """Each net with pins at more than one place, cut at every pin place, so that a net can dogleg."""
    by_net: dict[str, list[Pin]] = {}
    for pin in pins:
        if pin.side not in (1, -1):
            raise ChannelError(f"{pin.net}: a pin on side {pin.side}")
        by_net.setdefault(pin.net, []).append(pin)
    for a in pins:
        for b in pins:
            if a.net < b.net and a.side == b.side and abs(a.x - b.x) < VERTICAL - 1e-6:
                raise ChannelError(f"pins of {a.net} and {b.net} on one edge are closer than {VERTICAL} um")
    found = []
    for net in sorted(by_net):
        places = sorted({pin.x for pin in by_net[net]})
        if len(by_net[net]) < 2:
            continue
        columns = [tuple(pin for pin in by_net[net] if pin.x == x) for x in places]
        if len(columns) == 1:
            found.append(Segment(net, columns[0]))
        for first, second in zip(columns, columns[1:]):
            found.append(Segment(net, first + second))
    return found


def tracks(pins: list[Pin]) -> dict[Segment, int]:
    """Track of each segment, track 0 nearest the upper edge.

    Segments go on the tracks by the left-edge rule. A segment with an upper pin within VERTICAL of another
    net's lower pin must sit above that pin's segments, so that their verticals never overlap.
    """
    pieces = sorted(segments(pins), key=lambda piece: (piece.left, piece.net, piece.right))
    above: dict[Segment, set[Segment]] = {piece: set() for piece in pieces}
    for upper in pieces:
        for lower in pieces:
            if upper.net != lower.net and any(
                    a.side == -1 and b.side == 1 and abs(a.x - b.x) < VERTICAL - 1e-6
                    for a in upper.pins for b in lower.pins):
                above[lower].add(upper)

    placed: dict[Segment, int] = {}
    track = 0
    while len(placed) < len(pieces):
        last: Segment | None = None
        for piece in pieces:
            if piece in placed or any(other not in placed or placed[other] >= track for other in above[piece]):
                continue
            if last is not None:
                touching = last.net == piece.net and piece.left >= last.right - 1e-9
                if not touching and piece.left - PAD / 2 < last.right + PAD / 2 + RULES.met2_space - 1e-9:
                    continue
            placed[piece] = track
            last = piece
        if last is None:
            waiting = sorted({piece.net for piece in pieces if piece not in placed})
            raise ChannelError(f"the nets {', '.join(waiting)} wait on one another for a track")
        track += 1
    return placed


@dataclass(frozen=True)
class Channel:
    """Met1 verticals from each pin to met2 tracks that join the pins of each net."""

    pins: tuple[Pin, ...]

    @property
    def count(self) -> int:
        return max(tracks(list(self.pins)).values(), default=-1) + 1

    def height(self) -> float:
        """Edge to edge, with a track pitch at each side."""
        return snap((self.count + 1) * TRACK)

    def wires(self, low: float, high: float) -> tuple[list[Wiring], list[tuple[str, float, float]]]:
        """Metal and vias between a lower edge at `low` and an upper edge at `high`."""
        assigned = tracks(list(self.pins))
        if assigned and high - low < self.height() - 1e-9:
            raise ChannelError(f"the channel needs {self.height():g} um, not {high - low:g} um")
        metal: list[Wiring] = []
        vias: set[tuple[str, float, float]] = set()
        for piece, track in assigned.items():
            y = snap(high - (track + 1) * TRACK)
            metal.append((tech.MET2, piece.net, Rect(snap(piece.left - WIRE / 2), snap(y - WIRE / 2),
                                                     snap(piece.right + WIRE / 2), snap(y + WIRE / 2))))
            for pin in piece.pins:
                edge = low if pin.side == 1 else high
                metal.append((tech.MET1, piece.net, Rect(snap(pin.x - WIRE / 2), snap(min(edge, y) - WIRE / 2),
                                                         snap(pin.x + WIRE / 2), snap(max(edge, y) + WIRE / 2))))
                vias.add((piece.net, pin.x, y))

        # pads of one net closer than a pad and a space on one track are joined on both metals, so that no
        # notch is left, and keep only the vias a via space apart
        joined: set[tuple[str, float, float]] = set()
        for net, y in sorted({(net, y) for net, _, y in vias}):
            xs = sorted(x for other, x, at in vias if other == net and at == y)
            clusters = [[xs[0]]]
            for x in xs[1:]:
                if x - clusters[-1][-1] < PAD + RULES.met1_space - 1e-9:
                    clusters[-1].append(x)
                else:
                    clusters.append([x])
            for cluster in clusters:
                if len(cluster) > 1:
                    bar = Rect(snap(cluster[0] - PAD / 2), snap(y - PAD / 2), snap(cluster[-1] + PAD / 2),
                               snap(y + PAD / 2))
                    metal += [(tech.MET1, net, bar), (tech.MET2, net, bar)]
                kept = [cluster[0]]
                for x in cluster[1:]:
                    if x - kept[-1] >= RULES.via + RULES.via_space - 1e-9:
                        kept.append(x)
                joined |= {(net, x, y) for x in kept}
        vias = joined
        return metal, sorted(vias)


def draw_wiring(canvas: Canvas, metal: list[Wiring], vias: list[tuple[str, float, float]]) -> None:
    """Draws metal and vias with their pads, then checks the cell's metal."""
    for layer, _, rect in metal:
        canvas.rect(layer, rect)
    for _, x, y in vias:
        canvas.via1(x, y)
    check_metal(canvas)


def check_metal(canvas: Canvas) -> None:
    """Refuses any via1 that is not one cut of its size at its spacing, and any met1 or met2 spacing or width
    error, among everything on those layers of the cell."""
    dbu = canvas.layout.dbu
    cuts = db.Region(canvas.cell.shapes(canvas.index(tech.VIA1))).merged()
    size = int(round(RULES.via / dbu))
    for cut in cuts.each():
        box = cut.bbox()
        if not cut.is_box() or box.width() != size or box.height() != size:
            raise ValueError(f"via1 of {box.width() * dbu:g} by {box.height() * dbu:g} um at "
                             f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    for pair in cuts.space_check(int(round(RULES.via_space / dbu))).each():
        centre = pair.bbox().center()
        raise ValueError(f"via1 closer than {RULES.via_space} um at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    for layer, space in ((tech.MET1, RULES.met1_space), (tech.MET2, RULES.met2_space)):
        region = db.Region(canvas.cell.shapes(canvas.index(layer))).merged()
        limit = int(round(space / dbu))
        for pair in [*region.space_check(limit).each(), *region.width_check(limit).each()]:
            centre = pair.bbox().center()
            raise ValueError(f"{layer.name} closer or narrower than {space} um at "
                             f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
