from __future__ import annotations

from dataclasses import dataclass, replace
from typing import TYPE_CHECKING

from .. import tech
from .draw import Canvas, Rect, centred, cut_positions
from ..tech import RULES, snap

if TYPE_CHECKING:
    from ..blocks.netlist import Device

END_COLUMN = RULES.sd_extension
# a column between gates of two widths is widened so that the wide diffusion keeps 0.25 um past its gate
# and stays 0.08 um from the narrow gate's poly
STEP_COLUMN = 0.37
STEP_INSET = 0.08
HEAD_GAP = 0.30
HEAD_WIDTH = RULES.licon + 2 * RULES.poly_licon_enclosure
STRIP = RULES.mcon + 2 * 0.03
MCON_END = RULES.mcon / 2 + RULES.met1_mcon_enclosure
CONTACT_PITCH = RULES.licon + RULES.licon_space


@dataclass(frozen=True)
class Terminal:
    """Where a routed net comes out on met1; a head's pin sits over the middle gate under it, since a
    head over several gates spans the columns between them. A supply terminal is the met1 over a supply
    column, which already reaches its ring and is only kept clear by the router."""

    net: str
    met1: Rect
    head: bool = False
    pin: float | None = None
    supply: bool = False

    @property
    def x(self) -> float:
        return self.pin if self.pin is not None else snap(self.met1.centre[0])


@dataclass(frozen=True)
class ChainDrawing:
    """What a drawn chain exposes: met1 terminals of routed nets, and its diffusion."""

    terminals: tuple[Terminal, ...]
    diffusion: Rect


@dataclass(frozen=True)
class Chain:
    """Devices of one model in a row on one diffusion, each sharing a source or drain column with the next.

    The diffusion tops line up and the gate heads sit above them, with adjacent gates of one net under one
    poly head. Columns of a supply net come out on li, downwards; columns and heads of routed nets come out
    on met1.
    """

    devices: tuple[Device, ...]
    # the least distance from a column's contacts to the centre of a gate beside it, where routing needs it
    pitch: float = 0.0
    # nets whose columns hold two columns of contacts, which halves the contact resistance of a narrow source
    doubled: tuple[str, ...] = ()
    # met1 over the supply columns where the row asks for it; a chain that carries no current in measure mode
    # goes without, to leave the router its met1
    strapped: bool = True

    def __post_init__(self) -> None:
        if not self.devices:
            raise ValueError("a chain needs at least one device")
        models = {device.device.model for device in self.devices}
        if len(models) != 1:
            raise ValueError(f"a chain holds devices of one model, not {sorted(models)}")
        for device in self.devices:
            if device.device.fingers != 1:
                raise ValueError(f"{device.name}: a chain draws single fingers, not {device.device.fingers}")
        stray = sorted(set(self.doubled) - set(self.columns()))
        if stray:
            raise ValueError(f"chain {self.name}: no column on {stray[0]} to hold two columns of contacts")

    @property
    def name(self) -> str:
        return self.devices[0].name

    @property
    def kind(self) -> tech.DeviceKind:
        return self.devices[0].device.kind

    @property
    def bulk(self) -> str:
        bulks = {device.bulk for device in self.devices}
        if len(bulks) != 1:
            raise ValueError(f"chain {self.name}: bulks {sorted(bulks)} differ")
        return bulks.pop()

    def columns(self) -> tuple[str, ...]:
        """The net of each source or drain column, left to right."""
        first = self.devices[0]
        if len(self.devices) == 1:
            return (first.source, first.drain)
        following = {self.devices[1].source, self.devices[1].drain}
        if first.drain in following:
            nets = [first.source, first.drain]
        elif first.source in following:
            nets = [first.drain, first.source]
        else:
            raise ValueError(f"{first.name} and {self.devices[1].name} share no source or drain")
        for device in self.devices[1:]:
            if device.source == nets[-1]:
                nets.append(device.drain)
            elif device.drain == nets[-1]:
                nets.append(device.source)
            else:
                raise ValueError(f"{device.name} does not continue the diffusion at {nets[-1]}")
        return tuple(nets)

    def _layout(self) -> tuple[list[tuple[float, float]], list[tuple[float, float, float]]]:
        """Gate x ranges, and each column's x range with the centre of its contacts."""
        widths = [device.device.width for device in self.devices]
        nets = self.columns()
        gates, columns = [], []
        x = 0.0
        for k in range(len(self.devices) + 1):
            left = widths[k - 1] if k > 0 else None
            right = widths[k] if k < len(widths) else None
            stepped = left is not None and right is not None and abs(left - right) > 1e-9
            width = STEP_COLUMN if stepped else END_COLUMN
            if nets[k] in self.doubled:
                width = snap(width + CONTACT_PITCH)
            if self.pitch:
                shortest = min(self.devices[j].device.length for j in (k - 1, k) if 0 <= j < len(widths))
                width = max(width, snap(2 * self.pitch - shortest + (STEP_INSET if stepped else 0.0)))
            if 0 < k < len(widths) and self.devices[k - 1].gate != self.devices[k].gate:
                width = max(width, snap(RULES.poly_space + _widening(self.devices[k - 1])
                                        + _widening(self.devices[k])))
            x0, x1 = x, snap(x + width)
            if stepped and left < right:
                centre = (x0 + STEP_INSET + x1) / 2
            elif stepped:
                centre = (x0 + x1 - STEP_INSET) / 2
            else:
                centre = (x0 + x1) / 2
            columns.append((x0, x1, snap(centre)))
            x = x1
            if k < len(self.devices):
                gates.append((x, snap(x + self.devices[k].device.length)))
                x = gates[-1][1]
        return gates, columns

    @property
    def length(self) -> float:
        return self._layout()[1][-1][1]

    def column_centres(self) -> tuple[float, ...]:
        """The x of each column's contacts, from the chain's left edge."""
        return tuple(centre for _, _, centre in self._layout()[1])

    @property
    def height(self) -> float:
        return max(device.device.width for device in self.devices)

    def head_groups(self) -> list[tuple[int, int]]:
        """Runs of adjacent gates on one net, as first and last index."""
        groups: list[tuple[int, int]] = []
        for k, device in enumerate(self.devices):
            if groups and self.devices[groups[-1][1]].gate == device.gate:
                groups[-1] = (groups[-1][0], k)
            else:
                groups.append((k, k))
        return groups

    def draw(self, canvas: Canvas, x: float, top: float, routed: set[str],
             supplies: dict[str, float], supply_metal: bool = False) -> ChainDrawing:
        """Draws the chain with its left edge at x and its diffusion top at top.

        A column on a net of `supplies` gets li down to the y given for it, the middle of a ring side, and
        with `supply_metal` met1 over that li as well. A column or head on a net of `routed` gets met1, and
        any other net stays on diffusion and poly.
        """
        gates, columns = self._layout()
        nets = self.columns()
        widths = [device.device.width for device in self.devices]
        terminals: list[Terminal] = []

        def rect(layer: tech.Layer, shape: Rect) -> Rect:
            canvas.rect(layer, shape.moved(x, top))
            return shape

        # diffusion: gates, then columns at the height of their wider neighbour
        for (x0, x1), width in zip(gates, widths):
            rect(tech.DIFF, Rect(x0, -width, x1, 0.0))
        for k, (x0, x1, centre) in enumerate(columns):
            left = widths[k - 1] if k > 0 else widths[0]
            right = widths[k] if k < len(widths) else widths[-1]
            narrow, wide = min(left, right), max(left, right)
            rect(tech.DIFF, Rect(x0, -narrow, x1, 0.0))
            if wide > narrow:
                inset = Rect(x0 + STEP_INSET, -wide, x1, 0.0) if left < right else Rect(x0, -wide, x1 - STEP_INSET, 0.0)
                rect(tech.DIFF, Rect(snap(inset.x0), inset.y0, snap(inset.x1), inset.y1))

            contacts = cut_positions(-wide + RULES.diff_licon_enclosure, -RULES.diff_licon_enclosure,
                                     RULES.licon, RULES.licon_space)
            net = nets[k]
            half = CONTACT_PITCH / 2 if net in self.doubled else 0.0
            for cx in {snap(centre - half), snap(centre + half)}:
                for y in contacts:
                    rect(tech.LICON, centred(cx, y, RULES.licon, RULES.licon))
            li = Rect(snap(centre - half - RULES.licon / 2),
                      snap(contacts[0] - RULES.licon / 2 - RULES.li_licon_enclosure),
                      snap(centre + half + RULES.licon / 2),
                      snap(contacts[-1] + RULES.licon / 2 + RULES.li_licon_enclosure))
            if net in supplies:
                li = Rect(li.x0, snap(supplies[net] - top), li.x1, li.y1)
            rect(tech.LI, li)
            if net in supplies and supply_metal and self.strapped:
                terminals.append(Terminal(net, _supply_strip(rect, centre, contacts, li).moved(x, top),
                                          supply=True))
            if net in routed:
                mcons = cut_positions(li.y0, li.y1, RULES.mcon, RULES.mcon_space)
                for y in mcons:
                    rect(tech.MCON, centred(centre, y, RULES.mcon, RULES.mcon))
                strip = Rect(snap(centre - STRIP / 2), snap(mcons[0] - MCON_END), snap(centre + STRIP / 2),
                             snap(mcons[-1] + MCON_END))
                terminals.append(Terminal(net, rect(tech.MET1, strip).moved(x, top)))

        # poly: gates up to one head for each run of gates on one net
        contact_y0 = HEAD_GAP
        contact_y1 = snap(HEAD_GAP + RULES.licon)
        middle = (contact_y0 + contact_y1) / 2
        head_y0 = snap(contact_y0 - RULES.poly_licon_enclosure)
        head_y1 = snap(contact_y1 + RULES.poly_licon_enclosure)
        for (x0, x1), width in zip(gates, widths):
            rect(tech.POLY, Rect(x0, snap(-width - RULES.poly_endcap), x1, head_y0))
        head_contacts: list[float] = []
        for first, last in self.head_groups():
            x0, x1 = gates[first][0], gates[last][1]
            if x1 - x0 < HEAD_WIDTH:
                mid = (x0 + x1) / 2
                x0, x1 = snap(mid - HEAD_WIDTH / 2), snap(mid + HEAD_WIDTH / 2)
            rect(tech.POLY, Rect(x0, head_y0, x1, head_y1))
            contacts = cut_positions(x0 + RULES.poly_licon_enclosure, x1 - RULES.poly_licon_enclosure,
                                     RULES.licon, RULES.licon_space)
            head_contacts += contacts
            for cx in contacts:
                rect(tech.LICON, centred(cx, middle, RULES.licon, RULES.licon))
            li = rect(tech.LI, Rect(snap(contacts[0] - RULES.licon / 2 - RULES.li_licon_enclosure),
                                    snap(contact_y0 - 0.03),
                                    snap(contacts[-1] + RULES.licon / 2 + RULES.li_licon_enclosure),
                                    snap(contact_y1 + 0.03)))
            net = self.devices[first].gate
            if net in supplies:
                raise ValueError(f"chain {self.name}: a gate on the supply {net} is not drawn")
            if net in routed:
                mcons = cut_positions(li.x0, li.x1, RULES.mcon, RULES.mcon_space)
                for cx in mcons:
                    rect(tech.MCON, centred(cx, middle, RULES.mcon, RULES.mcon))
                pad = Rect(snap(mcons[0] - MCON_END), li.y0, snap(mcons[-1] + MCON_END), li.y1)
                gate = gates[(first + last) // 2]
                terminals.append(Terminal(net, rect(tech.MET1, pad).moved(x, top), head=True,
                                          pin=snap(x + (gate[0] + gate[1]) / 2)))
        rect(tech.NPC, Rect(snap(min(head_contacts) - RULES.licon / 2 - RULES.npc_licon_enclosure),
                            snap(contact_y0 - RULES.npc_licon_enclosure),
                            snap(max(head_contacts) + RULES.licon / 2 + RULES.npc_licon_enclosure),
                            snap(contact_y1 + RULES.npc_licon_enclosure)))

        return ChainDrawing(tuple(terminals), Rect(0.0, -self.height, self.length, 0.0).moved(x, top))


def _supply_strip(rect, centre: float, contacts: list[float], li: Rect) -> Rect:
    """Met1 over a supply column's li from its contacts into the middle of its ring side, with mcon over the
    contacts only."""
    mcons = cut_positions(snap(contacts[0] - RULES.licon / 2), li.y1, RULES.mcon, RULES.mcon_space)
    for y in mcons:
        rect(tech.MCON, centred(centre, y, RULES.mcon, RULES.mcon))
    return rect(tech.MET1, Rect(snap(centre - STRIP / 2), li.y0, snap(centre + STRIP / 2),
                                snap(mcons[-1] + MCON_END)))


def _widening(device: Device) -> float:
    """How far a gate's poly head reaches past the gate on each side, to hold its contact."""
    return max(0.0, (HEAD_WIDTH - device.device.length) / 2)


def head_top() -> float:
    """The top of a chain's poly heads above its diffusion."""
    return snap(HEAD_GAP + RULES.licon + RULES.poly_licon_enclosure)


@dataclass(frozen=True)
class RowDrawing:
    chains: tuple[ChainDrawing, ...]
    diffusion: Rect

    @property
    def terminals(self) -> tuple[Terminal, ...]:
        return tuple(terminal for chain in self.chains for terminal in chain.terminals)


def draw_row(canvas: Canvas, placed: list[tuple[Chain, float]], top: float, routed: set[str],
             supplies: dict[str, float], supply_metal: bool = False) -> RowDrawing:
    """Chains of one polarity, bulk and flavour at the given x, diffusion tops at top, under one implant and
    one band of each marker."""
    kinds = {chain.kind for chain, _ in placed}
    polarities = {kind.polarity for kind in kinds}
    if len(polarities) != 1:
        raise ValueError(f"a row holds chains of one polarity, not {sorted(polarities)}")
    bulks = {chain.bulk for chain, _ in placed}
    if len(bulks) != 1:
        raise ValueError(f"a row holds chains of one bulk, not {sorted(bulks)}")
    flavours = {kind.flavour for kind in kinds}
    if len(flavours) != 1:
        raise ValueError(f"a row holds devices of one flavour, not {sorted(flavours)}")

    drawn = tuple(chain.draw(canvas, x, top, routed, supplies, supply_metal) for chain, x in placed)
    diffusion = drawn[0].diffusion
    for chain in drawn[1:]:
        diffusion = diffusion.union(chain.diffusion)
    implant = tech.PSDM if polarities == {"p"} else tech.NSDM
    canvas.rect(implant, diffusion.grown(RULES.implant_enclosure))
    if flavours != {"standard"}:
        canvas.rect(tech.LVTN, diffusion.grown(RULES.lvtn_gate_enclosure))
    if flavours == {"native"}:
        canvas.rect(tech.LVID, diffusion.grown(RULES.lvtn_gate_enclosure))
        canvas.rect(tech.HVI, diffusion.grown(RULES.hvi_enclosure))
    return RowDrawing(drawn, diffusion)


def chain_gap(kind: tech.DeviceKind) -> float:
    """The diffusion space between two chains of a row."""
    return RULES.thick_diff_space if kind.thick_oxide else RULES.diff_space


def unfolded(device: Device) -> tuple[Device, ...]:
    """A device of several fingers as single fingers, named as its netlist names them."""
    if device.device.fingers == 1:
        return (device,)
    single = replace(device.device, fingers=1)
    return tuple(replace(device, name=f"{device.name}_{k}", device=single) for k in range(device.device.fingers))


def routed_nets(chains: list[Chain], supplies: set[str], ports: set[str]) -> set[str]:
    """Nets that leave the diffusion: ports, gate nets and nets of more than one column."""
    columns: dict[str, int] = {}
    for chain in chains:
        for net in chain.columns():
            columns[net] = columns.get(net, 0) + 1
    nets = {device.gate for chain in chains for device in chain.devices}
    nets |= {net for net, count in columns.items() if count > 1}
    return (nets | ports) - supplies


def chained(devices: list[Device], pitch: float = 0.0) -> list[Chain]:
    """The devices in the order given, each in the chain before it where it continues that diffusion."""
    chains: list[tuple[Device, ...]] = []
    for device in devices:
        if chains:
            try:
                Chain(chains[-1] + (device,), pitch)
                chains[-1] += (device,)
                continue
            except ValueError:
                pass
        chains.append((device,))
    return [Chain(devices, pitch) for devices in chains]


def check_cover(name: str, devices: tuple[Device, ...], chains: list[Chain]) -> None:
    """Refuses rows that do not hold each finger of each device exactly once."""
    wanted = sorted(finger.name for device in devices for finger in unfolded(device))
    drawn = sorted(device.name for chain in chains for device in chain.devices)
    if drawn != wanted:
        raise ValueError(f"{name}: the rows do not hold every device once")
