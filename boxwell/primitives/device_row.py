from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..devices import DeviceLayout, Mosfet
from ..layout.draw import Canvas, Rect
from ..tech import RULES, snap
from ..views import spice
from .guard_ring import GuardRing

TRACK_PITCH = 0.6
PAD = RULES.via + 2 * RULES.met_via_enclosure
COLUMN = RULES.mcon + 2 * 0.03
CLEARANCE = 0.6
PIN_LENGTH = 0.5


@dataclass(frozen=True)
class Unit:
    device: Mosfet
    drain: str
    gate: str
    source: str
    name: str


@dataclass(frozen=True)
class RowGeometry:
    """Where a drawn row lies, and the met2 tracks of its signal ports, which run out to its left edge."""

    boundary: Rect
    tracks: dict[str, tuple[Rect, ...]]


@dataclass(frozen=True)
class DeviceRow:
    """Devices in a row inside a guard ring, sources and drains wired below the row and gates above it.

    Nets named in `internal` are wired inside the row and get no pin.
    """

    name: str
    units: tuple[Unit, ...]
    bulk: str
    ports: tuple[str, ...]
    internal: tuple[str, ...] = ()
    gap: float = RULES.diff_space

    def __post_init__(self) -> None:
        if not self.units:
            raise ValueError(f"{self.name}: a row needs at least one device")
        polarities = {unit.device.kind.polarity for unit in self.units}
        if len(polarities) != 1:
            raise ValueError(f"{self.name}: a row holds devices of one polarity, not {sorted(polarities)}")
        nets = {net for unit in self.units for net in (unit.drain, unit.gate, unit.source)} | {self.bulk}
        missing = nets - set(self.ports) - set(self.internal)
        if missing:
            raise ValueError(f"{self.name}: nets {sorted(missing)} are neither ports nor internal")
        both = set(self.ports) & set(self.internal)
        if both:
            raise ValueError(f"{self.name}: nets {sorted(both)} are both ports and internal")
        if self.bulk not in self.ports:
            raise ValueError(f"{self.name}: the bulk {self.bulk} is not a port")
        unused = set(self.ports) - nets
        if unused:
            raise ValueError(f"{self.name}: ports {sorted(unused)} reach no device")
        names = [unit.name for unit in self.units]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: device names repeat")

    @property
    def polarity(self) -> str:
        return self.units[0].device.kind.polarity

    @property
    def well(self) -> str:
        return "nwell" if self.polarity == "p" else "psub"

    def spice(self) -> str:
        lines = []
        for unit in self.units:
            lines += unit.device.spice(unit.name, unit.drain, unit.gate, unit.source, self.bulk)
        return spice.subcircuit(self.name, self.ports, lines)

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        geometry = self.draw(canvas, pins=True)
        canvas.boundary(geometry.boundary)
        return canvas.cell

    def geometry(self) -> RowGeometry:
        """The row's outline and tracks, from a drawing into a scratch layout."""
        return self.draw(Canvas(db.Layout(), self.name), pins=False)

    def draw(self, canvas: Canvas, pins: bool) -> RowGeometry:
        """Draws the row with its first device at the origin; without pins, only the bulk is labelled."""

        # devices, left to right
        placed: list[tuple[Unit, DeviceLayout, float]] = []
        x = 0.0
        for unit in self.units:
            drawn = unit.device.layout(canvas.layout)
            canvas.place(drawn.cell, x, 0.0)
            placed.append((unit, drawn, x))
            x = snap(x + drawn.diffusion.width + self.gap)

        # one implant over the row, because the gaps between the devices' own are under the minimum space
        layer = placed[0][1].implant[0]
        implants = [drawn.implant[1].moved(dx, 0.0) for _, drawn, dx in placed]
        canvas.rect(layer, Rect(min(r.x0 for r in implants), min(r.y0 for r in implants),
                                max(r.x1 for r in implants), max(r.y1 for r in implants)))

        # channel tracks, nearest the row first, the bulk outermost
        lower: list[str] = []
        upper: list[str] = []
        for unit, drawn, _ in placed:
            for terminal, _ in drawn.columns:
                net = unit.source if terminal == "s" else unit.drain
                if net not in lower:
                    lower.append(net)
            if unit.gate not in upper:
                upper.append(unit.gate)
        for channel in (lower, upper):
            if self.bulk in channel:
                channel.remove(self.bulk)
                channel.append(self.bulk)

        lowest_metal = min(min(met1.y0 for _, met1 in drawn.columns) for _, drawn, _ in placed)
        highest_metal = max(drawn.gate.y1 for _, drawn, _ in placed)
        first_lower = snap(lowest_metal - RULES.met1_space - PAD / 2 - 0.1)
        first_upper = snap(highest_metal + RULES.met1_space + PAD / 2 + 0.1)
        track_y = {("lower", net): snap(first_lower - k * TRACK_PITCH) for k, net in enumerate(lower)}
        track_y.update({("upper", net): snap(first_upper + k * TRACK_PITCH) for k, net in enumerate(upper)})
        track_x: dict[tuple[str, str], list[float]] = {key: [] for key in track_y}

        # met1 from each terminal to its track
        for unit, drawn, dx in placed:
            for terminal, met1 in drawn.columns:
                net = unit.source if terminal == "s" else unit.drain
                column_x = snap((met1.x0 + met1.x1) / 2 + dx)
                y = track_y[("lower", net)]
                canvas.rect(tech.MET1, Rect(snap(column_x - COLUMN / 2), snap(y - PAD / 2),
                                            snap(column_x + COLUMN / 2), met1.y1))
                canvas.via1(column_x, y)
                track_x[("lower", net)].append(column_x)
            gate_x = snap((drawn.gate.x0 + drawn.gate.x1) / 2 + dx)
            y = track_y[("upper", unit.gate)]
            width = min(drawn.gate.width, PAD)
            canvas.rect(tech.MET1, Rect(snap(gate_x - width / 2), drawn.gate.y0, snap(gate_x + width / 2),
                                        snap(y + PAD / 2)))
            canvas.via1(gate_x, y)
            track_x[("upper", unit.gate)].append(gate_x)

        # risers for signal nets in both channels
        row_left = min(drawn.extent.x0 + dx for _, drawn, dx in placed)
        risers = [net for net in lower if net in upper and net != self.bulk]
        for k, net in enumerate(risers):
            riser_x = snap(row_left - CLEARANCE - PAD / 2 - k * TRACK_PITCH)
            low, high = track_y[("lower", net)], track_y[("upper", net)]
            canvas.rect(tech.MET1, Rect(snap(riser_x - COLUMN / 2), low, snap(riser_x + COLUMN / 2), high))
            canvas.via1(riser_x, low)
            canvas.via1(riser_x, high)
            track_x[("lower", net)].append(riser_x)
            track_x[("upper", net)].append(riser_x)

        # the guard ring around row, risers and channels
        left = snap(row_left - CLEARANCE - (TRACK_PITCH * len(risers)))
        right = snap(max(drawn.extent.x1 + dx for _, drawn, dx in placed) + CLEARANCE)
        bottom = snap(min(track_y.values()) - PAD / 2 - CLEARANCE)
        top = snap(max(track_y.values()) + PAD / 2 + CLEARANCE)
        lowest_device = min(drawn.extent.y0 for _, drawn, _ in placed)
        highest_device = max(drawn.extent.y1 for _, drawn, _ in placed)
        bottom = min(bottom, snap(lowest_device - CLEARANCE))
        top = max(top, snap(highest_device + CLEARANCE))
        ring = GuardRing(self.well, snap(right - left), snap(top - bottom), self.bulk)
        ring.draw(canvas, label=False, dx=left, dy=bottom)
        ring_outer = ring.outer.moved(left, bottom)
        extent = ring.extent.moved(left, bottom)
        boundary = Rect(snap(extent.x0 - PIN_LENGTH), extent.y0, extent.x1, extent.y1)

        # tracks on met2: port tracks out to the left edge, bulk tracks onto both sides of the ring
        tracks: dict[str, list[Rect]] = {}
        for (channel, net), y in track_y.items():
            xs = track_x[(channel, net)]
            if net == self.bulk:
                ring_left = snap(ring_outer.x0 + RULES.ring_width / 2)
                ring_right = snap(ring_outer.x1 - RULES.ring_width / 2)
                canvas.via1(ring_left, y)
                canvas.via1(ring_right, y)
                canvas.rect(tech.MET2, Rect(snap(ring_left - PAD / 2), snap(y - PAD / 2),
                                            snap(ring_right + PAD / 2), snap(y + PAD / 2)))
                continue
            start = boundary.x0 if net in self.ports else snap(min(xs) - PAD / 2)
            track = Rect(start, snap(y - PAD / 2), snap(max(xs) + PAD / 2), snap(y + PAD / 2))
            canvas.rect(tech.MET2, track)
            if net not in self.ports:
                continue
            tracks.setdefault(net, []).append(track)
            if pins:
                canvas.label(tech.MET2, net, Rect(track.x0, track.y0, snap(track.x0 + PIN_LENGTH), track.y1))

        label = ring.label_rect().moved(left, bottom)
        canvas.label(tech.MET1, self.bulk, label)
        return RowGeometry(boundary, {net: tuple(rects) for net, rects in tracks.items()})
