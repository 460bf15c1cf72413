from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout.draw import Canvas, Rect
from ..tech import snap
from ..views import spice
from .device_row import CLEARANCE, COLUMN, PAD, PIN_LENGTH, TRACK_PITCH, DeviceRow

ROW_GAP = 1.0


@dataclass(frozen=True)
class DeviceStack:
    """Device rows stacked bottom first, each in its own ring, joined by met1 columns left of the rings.

    A net that is a port of two or more rows gets a column, and every signal port of the stack is pinned
    on met2 at the left edge.
    """

    name: str
    rows: tuple[DeviceRow, ...]
    ports: tuple[str, ...]

    def __post_init__(self) -> None:
        if len(self.rows) < 2:
            raise ValueError(f"{self.name}: a stack needs at least two rows")
        names = [unit.name for row in self.rows for unit in row.units]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: device names repeat across rows")
        bulks = {row.bulk for row in self.rows}
        for row in self.rows:
            others = [other for other in self.rows if other is not row]
            for net in row.internal:
                if any(net in other.ports or net in other.internal for other in others):
                    raise ValueError(f"{self.name}: internal net {net} of {row.name} appears in another row")
            for net in row.ports:
                if net in bulks and net != row.bulk:
                    raise ValueError(f"{self.name}: {net} is a bulk in one row and a signal in {row.name}")
                if net not in self.ports and not any(net in other.ports for other in others):
                    raise ValueError(f"{self.name}: {net} of {row.name} is neither a port nor shared")
        reached = {net for row in self.rows for net in row.ports}
        unused = set(self.ports) - reached
        if unused:
            raise ValueError(f"{self.name}: ports {sorted(unused)} reach no row")

    def spice(self) -> str:
        lines = []
        for row in self.rows:
            for unit in row.units:
                lines += unit.device.spice(unit.name, unit.drain, unit.gate, unit.source, row.bulk)
        return spice.subcircuit(self.name, self.ports, lines)

    def joined(self) -> list[str]:
        bulks = {row.bulk for row in self.rows}
        nets: list[str] = []
        for row in self.rows:
            for net in row.ports:
                if net in bulks or net in nets:
                    continue
                if sum(net in other.ports for other in self.rows) > 1:
                    nets.append(net)
        return nets

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)

        # rows bottom first, left edges aligned on x = 0
        tracks: dict[str, list[Rect]] = {}
        boundary: Rect | None = None
        y = 0.0
        for row in self.rows:
            outline = row.geometry().boundary
            dx, dy = -outline.x0, snap(y - outline.y0)
            drawn = row.draw(canvas.moved(dx, dy), pins=False)
            placed = drawn.boundary.moved(dx, dy)
            boundary = placed if boundary is None else boundary.union(placed)
            for net, rects in drawn.tracks.items():
                tracks.setdefault(net, []).extend(rect.moved(dx, dy) for rect in rects)
            y = snap(placed.y1 + ROW_GAP)

        # a met1 column for each net shared between rows
        joined = self.joined()
        column_x = {net: snap(-CLEARANCE - PAD / 2 - k * TRACK_PITCH) for k, net in enumerate(joined)}
        left = snap(min(column_x.values(), default=0.0) - PAD / 2 - CLEARANCE - PIN_LENGTH)
        for net, x in column_x.items():
            ys = [snap((rect.y0 + rect.y1) / 2) for rect in tracks[net]]
            canvas.rect(tech.MET1, Rect(snap(x - COLUMN / 2), min(ys), snap(x + COLUMN / 2), max(ys)))
            for track_y in ys:
                canvas.via1(x, track_y)

        # tracks out to the columns, and the first of each port out to the pin
        for net, rects in tracks.items():
            for k, rect in enumerate(rects):
                pinned = net in self.ports and k == 0
                if not pinned and net not in column_x:
                    continue
                start = left if pinned else snap(column_x[net] - PAD / 2)
                canvas.rect(tech.MET2, Rect(start, rect.y0, snap(rect.x0 + PAD), rect.y1))
                if pinned:
                    canvas.label(tech.MET2, net, Rect(left, rect.y0, snap(left + PIN_LENGTH), rect.y1))

        assert boundary is not None
        canvas.boundary(Rect(left, boundary.y0, boundary.x1, boundary.y1))
        return canvas.cell

