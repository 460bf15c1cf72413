from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout.draw import Canvas, Rect, centred, cut_positions
from ..tech import RULES, snap
from ..views import spice

SIDES = ("bottom", "top", "left", "right")


@dataclass(frozen=True)
class GuardRing:
    """A ring of tap, licon, li, mcon and met1 around an inner area whose lower left corner is the origin.

    An N-well ring is n-tap in an N-well that covers the ring and all inside it. A P-substrate ring is
    p-tap on the substrate. Sides left out of `metal` have no mcon and met1, so met1 can cross them.
    """

    well: str               # "nwell" or "psub"
    inner_width: float
    inner_height: float
    net: str
    name: str = ""
    metal: tuple[str, ...] = SIDES
    label_side: str = "bottom"

    def __post_init__(self) -> None:
        if self.well not in ("nwell", "psub"):
            raise ValueError(f"guard ring: well {self.well!r} is neither nwell nor psub")
        for field in ("inner_width", "inner_height"):
            value = getattr(self, field)
            if not isinstance(value, (int, float)) or value < 1.0:
                raise ValueError(f"guard ring: {field} {value!r} is under 1 um")
        if not self.net:
            raise ValueError("guard ring: no supply net")
        if not set(self.metal) <= set(SIDES) or self.label_side not in self.metal:
            raise ValueError(f"guard ring: metal on {self.metal} and a label on {self.label_side!r}")

    @property
    def cell_name(self) -> str:
        return self.name or f"ring_{self.well}_{self.inner_width:g}x{self.inner_height:g}".replace(".", "p")

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.net,)

    @property
    def inner(self) -> Rect:
        return Rect(0.0, 0.0, snap(self.inner_width), snap(self.inner_height))

    @property
    def outer(self) -> Rect:
        return self.inner.grown(RULES.ring_width)

    @property
    def extent(self) -> Rect:
        """The ring with its implant and, for an N-well ring, its well."""
        if self.well == "nwell":
            return self.outer.grown(RULES.nwell_tap_enclosure)
        return self.outer.grown(RULES.implant_enclosure)

    def sides(self) -> list[Rect]:
        inner, outer = self.inner, self.outer
        return [
            Rect(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, outer.x1, inner.y1),
        ]

    def label_rect(self) -> Rect:
        side = self.sides()[SIDES.index(self.label_side)]
        x, y = side.centre
        if side.width > side.height:
            return Rect(snap(x - 0.3), side.y0, snap(x + 0.3), side.y1)
        return Rect(side.x0, snap(y - 0.3), side.x1, snap(y + 0.3))

    def metal_rects(self) -> list[Rect]:
        """The met1 of the ring, relative to its inner corner."""
        return [side for name, side in zip(SIDES, self.sides()) if name in self.metal]

    def spice(self) -> str:
        return spice.subcircuit(self.cell_name, self.ports, [])

    def draw(self, canvas: Canvas, label: bool, dx: float = 0.0, dy: float = 0.0) -> None:
        """Draws the ring into a canvas with its inner corner at (dx, dy)."""

        def rect(layer: tech.Layer, shape: Rect) -> None:
            canvas.rect(layer, shape.moved(dx, dy))

        inner, outer = self.inner, self.outer
        bottom, top, left, right = self.sides()
        for name, side in zip(SIDES, (bottom, top, left, right)):
            rect(tech.TAP, side)
            rect(tech.LI, side)
            if name in self.metal:
                rect(tech.MET1, side)

        # contacts run the full length on the horizontal sides and stop short of them on the vertical sides
        # the tap must pass each contact by 0.12 um along the side, since across it passes by less
        margin = (RULES.ring_width - RULES.licon) / 2
        end = RULES.tap_licon_end_enclosure
        for name, side in (("bottom", bottom), ("top", top)):
            y = snap((side.y0 + side.y1) / 2)
            for x in cut_positions(side.x0 + end, side.x1 - end, RULES.licon, RULES.licon_space):
                rect(tech.LICON, centred(x, y, RULES.licon, RULES.licon))
            if name in self.metal:
                for x in cut_positions(side.x0 + margin, side.x1 - margin, RULES.mcon, RULES.mcon_space):
                    rect(tech.MCON, centred(x, y, RULES.mcon, RULES.mcon))
        for name, side in (("left", left), ("right", right)):
            x = snap((side.x0 + side.x1) / 2)
            for y in cut_positions(side.y0 + RULES.licon_space, side.y1 - RULES.licon_space,
                                   RULES.licon, RULES.licon_space):
                rect(tech.LICON, centred(x, y, RULES.licon, RULES.licon))
            if name in self.metal:
                for y in cut_positions(side.y0 + RULES.mcon_space, side.y1 - RULES.mcon_space,
                                       RULES.mcon, RULES.mcon_space):
                    rect(tech.MCON, centred(x, y, RULES.mcon, RULES.mcon))

        implant = tech.NSDM if self.well == "nwell" else tech.PSDM
        e = RULES.implant_enclosure
        grown, shrunk = outer.grown(e), inner.grown(-e)
        rect(implant, Rect(grown.x0, grown.y0, grown.x1, shrunk.y0))
        rect(implant, Rect(grown.x0, shrunk.y1, grown.x1, grown.y1))
        rect(implant, Rect(grown.x0, shrunk.y0, shrunk.x0, shrunk.y1))
        rect(implant, Rect(shrunk.x1, shrunk.y0, grown.x1, shrunk.y1))
        if self.well == "nwell":
            rect(tech.NWELL, outer.grown(RULES.nwell_tap_enclosure))
        if label:
            canvas.label(tech.MET1, self.net, self.label_rect().moved(dx, dy))

    def layout(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.cell_name)
        self.draw(canvas, label=True)
        canvas.boundary(self.extent)
        return canvas.cell
