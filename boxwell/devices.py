from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from . import tech
from .layout.draw import Canvas, Rect, centred, cut_positions
from .tech import RULES, KitError, snap

SHORT_NAMES = {
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "plvt",
    "sky130_fd_pr__nfet_01v8_lvt": "nlvt",
    "sky130_fd_pr__nfet_03v3_nvt": "nnat",
}


def _size(value: float) -> str:
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class DeviceLayout:
    """A drawn device and where its terminals come out on met1."""

    cell: db.Cell
    columns: tuple[tuple[str, Rect], ...]   # ("s" or "d", met1 strip over the contacts)
    gate: Rect                              # met1 pad over the gate contacts
    diffusion: Rect
    implant: tuple[tech.Layer, Rect]
    extent: Rect                            # every drawn shape, wells and implants included


@dataclass(frozen=True)
class _Column:
    terminal: str
    x: float
    contacts: tuple[float, ...]
    li: Rect
    mcons: tuple[float, ...]
    met1: Rect


@dataclass(frozen=True)
class _Geometry:
    diffusion: Rect
    columns: tuple[_Column, ...]
    gates: tuple[Rect, ...]
    head: Rect
    contact_y: tuple[float, float]
    gate_contacts: tuple[float, ...]
    gate_li: Rect
    gate_mcons: tuple[float, ...]
    gate: Rect
    implant: Rect
    marker: Rect
    well: Rect | None
    oxide: Rect | None
    extent: Rect


@dataclass(frozen=True)
class Mosfet:
    """A kit MOSFET of W per finger and L in um, drawn with shared diffusion between fingers."""

    model: str
    width: float
    length: float
    fingers: int = 1

    def __post_init__(self) -> None:
        kind = tech.DEVICE_KINDS.get(self.model)
        if kind is None:
            raise KitError(f"{self.model}: no such MOSFET in the kit's device list")
        for field in ("width", "length"):
            value = getattr(self, field)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise KitError(f"{self.model}: {field} {value!r} is not a positive size in um")
            if abs(snap(value) - value) > 1e-9:
                raise KitError(f"{self.model}: {field} {value} um is off the 0.005 um grid")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise KitError(f"{self.model}: fingers {self.fingers!r} is not a whole number of at least 1")
        if not kind.min_length <= self.length <= kind.max_length:
            raise KitError(
                f"{self.model}: L = {self.length:g} um is outside {kind.min_length} to {kind.max_length} um")
        minimum_width = 0.29 if kind.thick_oxide else 0.42
        if self.width < minimum_width:
            raise KitError(f"{self.model}: W = {self.width:g} um is under {minimum_width} um")
        bins = tech.model_bins().get(self.model)
        if not bins:
            raise KitError(f"{self.model}: the kit's model file has no bins for this device")
        if not any(b.holds(self.width, self.length) for b in bins):
            raise KitError(f"{self.model}: no model bin holds W = {self.width:g} um, L = {self.length:g} um")

    @property
    def kind(self) -> tech.DeviceKind:
        return tech.DEVICE_KINDS[self.model]

    @property
    def name(self) -> str:
        return (f"mos_{SHORT_NAMES[self.model]}_w{_size(self.width)}_l{_size(self.length)}"
                f"_f{self.fingers}")

    @property
    def total_width(self) -> float:
        return self.width * self.fingers

    def spice(self, name: str, drain: str, gate: str, source: str, bulk: str) -> list[str]:
        """One line a finger, each with nf=1, as Magic extracts them."""
        names = [name] if self.fingers == 1 else [f"{name}_{k}" for k in range(self.fingers)]
        return [f"X{n} {drain} {gate} {source} {bulk} {self.model} w={self.width:g} l={self.length:g} nf=1"
                for n in names]

    # layout

    def layout(self, layout: db.Layout) -> DeviceLayout:
        g = self._geometry()
        cell = layout.cell(self.name)
        if cell is None:
            canvas = Canvas(layout, self.name)
            self._draw(canvas, g)
            cell = canvas.cell
        return DeviceLayout(cell, tuple((c.terminal, c.met1) for c in g.columns), g.gate, g.diffusion,
                            (self._implant_layer, g.implant), g.extent)

    @property
    def _implant_layer(self) -> tech.Layer:
        return tech.PSDM if self.kind.polarity == "p" else tech.NSDM

    def _geometry(self) -> _Geometry:
        sd = RULES.sd_extension
        pitch = self.length + sd
        diffusion = Rect(0.0, 0.0, snap(self.fingers * pitch + sd), self.width)

        columns = []
        for j in range(self.fingers + 1):
            x = snap(j * pitch + sd / 2)
            contacts = cut_positions(RULES.diff_licon_enclosure, self.width - RULES.diff_licon_enclosure,
                                     RULES.licon, RULES.licon_space)
            li = Rect(snap(x - RULES.licon / 2), snap(contacts[0] - RULES.licon / 2 - RULES.li_licon_enclosure),
                      snap(x + RULES.licon / 2), snap(contacts[-1] + RULES.licon / 2 + RULES.li_licon_enclosure))
            mcons = cut_positions(li.y0, li.y1, RULES.mcon, RULES.mcon_space)
            met1 = Rect(snap(x - RULES.mcon / 2 - 0.03), snap(mcons[0] - RULES.mcon / 2 - RULES.met1_mcon_enclosure),
                        snap(x + RULES.mcon / 2 + 0.03), snap(mcons[-1] + RULES.mcon / 2 + RULES.met1_mcon_enclosure))
            columns.append(_Column("s" if j % 2 == 0 else "d", x, tuple(contacts), li, tuple(mcons), met1))

        gates = [Rect(snap(sd + k * pitch), -RULES.poly_endcap, snap(sd + k * pitch + self.length), 0.0)
                 for k in range(self.fingers)]
        contact_y0 = snap(self.width + RULES.poly_licon_diff_space)
        contact_y1 = snap(contact_y0 + RULES.licon)
        head_y0 = snap(contact_y0 - RULES.poly_licon_enclosure)
        head_y1 = snap(contact_y1 + RULES.poly_licon_enclosure)
        head_x0, head_x1 = gates[0].x0, gates[-1].x1
        narrowest = RULES.licon + 2 * RULES.poly_licon_enclosure
        if head_x1 - head_x0 < narrowest:
            middle = (head_x0 + head_x1) / 2
            head_x0, head_x1 = snap(middle - narrowest / 2), snap(middle + narrowest / 2)
        head = Rect(head_x0, head_y0, head_x1, head_y1)
        gate_contacts = cut_positions(head_x0 + RULES.poly_licon_enclosure, head_x1 - RULES.poly_licon_enclosure,
                                      RULES.licon, RULES.licon_space)
        gate_li = Rect(snap(gate_contacts[0] - RULES.licon / 2 - RULES.li_licon_enclosure), snap(contact_y0 - 0.03),
                       snap(gate_contacts[-1] + RULES.licon / 2 + RULES.li_licon_enclosure), snap(contact_y1 + 0.03))
        gate_mcons = cut_positions(gate_li.x0, gate_li.x1, RULES.mcon, RULES.mcon_space)
        gate_met1 = Rect(snap(gate_mcons[0] - RULES.mcon / 2 - RULES.met1_mcon_enclosure), gate_li.y0,
                         snap(gate_mcons[-1] + RULES.mcon / 2 + RULES.met1_mcon_enclosure), gate_li.y1)

        kind = self.kind
        implant = diffusion.grown(RULES.implant_enclosure)
        marker = diffusion.grown(RULES.lvtn_gate_enclosure)
        well = diffusion.grown(RULES.nwell_pdiff_enclosure) if kind.polarity == "p" else None
        oxide = diffusion.grown(RULES.hvi_enclosure) if kind.thick_oxide else None
        extent = implant.union(marker).union(Rect(head.x0, gates[0].y0, head.x1, head.y1)).union(gate_met1)
        for extra in (well, oxide):
            if extra is not None:
                extent = extent.union(extra)

        return _Geometry(diffusion, tuple(columns), tuple(gates), head, (contact_y0, contact_y1),
                         tuple(gate_contacts), gate_li, tuple(gate_mcons), gate_met1, implant, marker, well,
                         oxide, extent)

    def _draw(self, canvas: Canvas, g: _Geometry) -> None:
        kind = self.kind
        canvas.rect(tech.DIFF, g.diffusion)

        # gates and the poly head that joins them
        for gate in g.gates:
            canvas.rect(tech.POLY, Rect(gate.x0, gate.y0, gate.x1, g.head.y0))
        canvas.rect(tech.POLY, g.head)
        contact_y0, contact_y1 = g.contact_y
        contact_middle = (contact_y0 + contact_y1) / 2
        for x in g.gate_contacts:
            canvas.rect(tech.LICON, centred(x, contact_middle, RULES.licon, RULES.licon))
        first, last = g.gate_contacts[0], g.gate_contacts[-1]
        canvas.rect(tech.NPC, Rect(snap(first - RULES.licon / 2 - RULES.npc_licon_enclosure),
                                   snap(contact_y0 - RULES.npc_licon_enclosure),
                                   snap(last + RULES.licon / 2 + RULES.npc_licon_enclosure),
                                   snap(contact_y1 + RULES.npc_licon_enclosure)))
        canvas.rect(tech.LI, g.gate_li)
        for x in g.gate_mcons:
            canvas.rect(tech.MCON, centred(x, contact_middle, RULES.mcon, RULES.mcon))
        canvas.rect(tech.MET1, g.gate)

        # source and drain columns
        for column in g.columns:
            for y in column.contacts:
                canvas.rect(tech.LICON, centred(column.x, y, RULES.licon, RULES.licon))
            canvas.rect(tech.LI, column.li)
            for y in column.mcons:
                canvas.rect(tech.MCON, centred(column.x, y, RULES.mcon, RULES.mcon))
            canvas.rect(tech.MET1, column.met1)

        # implants, threshold and oxide markers, well
        canvas.rect(self._implant_layer, g.implant)
        if kind.lvt or kind.native:
            canvas.rect(tech.LVTN, g.marker)
        if kind.native:
            canvas.rect(tech.LVID, g.marker)
        if g.oxide is not None:
            canvas.rect(tech.HVI, g.oxide)
        if g.well is not None:
            canvas.rect(tech.NWELL, g.well)
