from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..tech import RULES, snap


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self) -> None:
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[float, float]:
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def grown(self, dx: float, dy: float | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def centred(x: float, y: float, width: float, height: float) -> Rect:
    return Rect(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


def cut_positions(start: float, stop: float, size: float, space: float) -> list[float]:
    """Centres of as many cuts as fit between start and stop, centred in the span."""
    span = stop - start
    if span + 1e-9 < size:
        return []
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    # the offset is rounded down, so the last cut never passes stop
    first = snap(start + tech.snap_down((span - used) / 2) + size / 2)
    return [snap(first + k * (size + space)) for k in range(count)]


class Canvas:
    """A cell being drawn, with the layer indices of its layout and an origin for the shapes that follow."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.origin = (0.0, 0.0)
        self.upside_down = False

    def moved(self, dx: float, dy: float) -> "Canvas":
        """The same cell, drawn into with its origin moved by (dx, dy)."""
        view = object.__new__(Canvas)
        view.layout, view.cell, view.upside_down = self.layout, self.cell, self.upside_down
        view.origin = (snap(self.origin[0] + dx), snap(self.origin[1] + dy))
        return view

    def flipped(self) -> "Canvas":
        """The same cell, drawn into upside down about the origin's x axis."""
        view = self.moved(0.0, 0.0)
        view.upside_down = not self.upside_down
        return view

    def placed(self, rect: Rect) -> Rect:
        """Where a rectangle drawn into this view lies in the cell."""
        if self.upside_down:
            rect = Rect(rect.x0, -rect.y1, rect.x1, -rect.y0)
        return rect.moved(*self.origin)

    def index(self, layer: tech.Layer) -> int:
        return self.layout.layer(layer.number, layer.datatype)

    def rect(self, layer: tech.Layer, rect: Rect) -> Rect:
        shape = self.placed(rect)
        self.cell.shapes(self.index(layer)).insert(db.DBox(shape.x0, shape.y0, shape.x1, shape.y1))
        return rect

    def label(self, layer: tech.Layer, text: str, rect: Rect) -> None:
        """A port: its text on the label purpose and its shape on the pin purpose."""
        label_layer, pin_layer = tech.LABELS[layer]
        x, y = self.placed(rect).centre
        self.cell.shapes(self.index(label_layer)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.rect(pin_layer, rect)

    def place(self, child: db.Cell, dx: float, dy: float) -> None:
        if self.upside_down:
            raise ValueError("cells are not placed into an upside-down view")
        x, y = snap(dx + self.origin[0]), snap(dy + self.origin[1])
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    def via1(self, x: float, y: float) -> None:
        """One via between met1 and met2, with its landing pads on both metals."""
        pad = RULES.via + 2 * RULES.met_via_enclosure
        self.rect(tech.VIA1, centred(x, y, RULES.via, RULES.via))
        self.rect(tech.MET1, centred(x, y, pad, pad))
        self.rect(tech.MET2, centred(x, y, pad, pad))

    def boundary(self, rect: Rect) -> None:
        self.rect(tech.BOUNDARY, rect)
