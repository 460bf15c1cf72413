from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING

import klayout.db as db

from .. import tech
from .dense_rows import HEAD_GAP, Chain, Terminal, chain_gap, chained, draw_row, head_top, routed_nets, unfolded
from .channel import PAD, VERTICAL, WIRE, Channel, ChannelError, Pin, Wiring, draw_wiring
from .draw import Canvas, Rect
from ..primitives.guard_ring import GuardRing
from ..tech import RULES, snap

if TYPE_CHECKING:
    from ..blocks.netlist import Device

# room between a tier's poly heads and the side of an N-well ring beyond them
RING_HEAD_SPACE = 0.15
# a column's met2 ends in the channel where a via clears the met1 of the heads beside it
ESCAPE = snap(HEAD_GAP + RULES.licon + 0.03 + RULES.met1_space + PAD / 2)
# sideways moves of the upper tier tried for the channel
SHIFT_STEP = 0.05
SHIFTS = 20
# an N-well ring's inner edge, from its well's outer edge
WELL_TO_INNER = snap(RULES.nwell_tap_enclosure + RULES.ring_width)


@dataclass(frozen=True)
class Group:
    """Chains side by side in a tier: on the substrate, or in an N-well ring on their bulk net."""

    well: str                # "psub" or "nwell"
    chains: tuple[Chain, ...]

    def __post_init__(self) -> None:
        check_well(self.well, self.chains)
        for chain in self.chains:
            if chain.pitch < VERTICAL:
                raise ValueError(f"chain {chain.name}: its pins need a pitch of {VERTICAL} um, not {chain.pitch}")
        bulks = {chain.bulk for chain in self.chains}
        if len(bulks) != 1:
            raise ValueError(f"a group holds chains of one bulk, not {sorted(bulks)}")

    @property
    def bulk(self) -> str:
        return self.chains[0].bulk

    @property
    def edge(self) -> str:
        return group_edge(self.well, self.chains)

    @property
    def height(self) -> float:
        return max(chain.height for chain in self.chains)


def check_well(well: str, chains: tuple[Chain, ...]) -> None:
    """Refuses a group on neither psub nor an N-well, an empty one, and a chain of the other polarity."""
    if well not in ("psub", "nwell"):
        raise ValueError(f"a group is on psub or in an nwell, not {well!r}")
    if not chains:
        raise ValueError("a group needs at least one chain")
    polarity = "n" if well == "psub" else "p"
    for chain in chains:
        if chain.kind.polarity != polarity:
            raise ValueError(f"chain {chain.name}: a {chain.kind.polarity}fet cannot sit on {well}")


def group_edge(well: str, chains: tuple[Chain, ...]) -> str:
    """What a group shows its neighbours: native or low-voltage diffusion, or an N-well."""
    if well == "nwell":
        return "nwell"
    return "native" if chains[0].kind.thick_oxide else "diffusion"


def clearance(a: str, b: str) -> float:
    """Least space between two edges of a tier: the substrate ring's tap, diffusion, native diffusion
    with its thick-oxide layer, or an N-well.

    Two rows keep their implant and threshold bands apart, and a row's implant band keeps its space from
    the n-implant of an N-well ring's tap.
    """
    bands = snap(2 * RULES.lvtn_gate_enclosure + RULES.lvtn_space)
    well_implant = snap(RULES.implant_enclosure + RULES.implant_space
                        - (RULES.nwell_tap_enclosure - RULES.implant_enclosure))
    table = {
        frozenset(["ring", "diffusion"]): RULES.diff_space,
        frozenset(["ring", "native"]): snap(RULES.hvi_enclosure + RULES.diff_space),
        frozenset(["ring", "nwell"]): RULES.nwell_ptap_space,
        frozenset(["diffusion"]): bands,
        frozenset(["diffusion", "native"]): max(bands, snap(RULES.hvi_enclosure + RULES.diff_space)),
        frozenset(["native"]): max(bands, snap(2 * RULES.hvi_enclosure + RULES.hvi_space)),
        frozenset(["diffusion", "nwell"]): max(RULES.ndiff_nwell_space, well_implant),
        frozenset(["native", "nwell"]): max(RULES.thick_diff_nwell_space,
                                            snap(RULES.hvi_enclosure + RULES.hvi_space), well_implant),
        frozenset(["nwell"]): RULES.nwell_space,
    }
    return table[frozenset([a, b])]


@dataclass(frozen=True)
class Placed:
    group: Group
    xs: tuple[float, ...]
    well: tuple[float, float] | None     # x of an N-well's outer edges


def place_across(tier: list[Group], shift: float = 0.0) -> tuple[list[Placed], float]:
    """Chain x positions left to right from the substrate ring's inner edge, and the tier's right end."""
    placed = []
    cursor, previous = shift, "ring"
    for group in tier:
        start = snap(cursor + clearance(previous, group.edge))
        x = snap(start + WELL_TO_INNER + RULES.diff_space) if group.well == "nwell" else start
        gap = chain_gap(group.chains[0].kind)
        xs = []
        for chain in group.chains:
            xs.append(x)
            x = snap(x + chain.length + gap)
        end = snap(x - gap)
        well = None
        if group.well == "nwell":
            inner_right = snap(max(end + RULES.diff_space, start + WELL_TO_INNER + 1.0))
            end = snap(inner_right + WELL_TO_INNER)
            well = (start, end)
        placed.append(Placed(group, tuple(xs), well))
        cursor, previous = end, group.edge
    return placed, snap(cursor + clearance(previous, "ring"))


def place_pairs(lower: Group, upper: Group, shift: float) -> tuple[tuple[list[Placed], float], ...]:
    """Each chain of the upper group over the chain of the same place in the lower, at one x where both
    fit; the upper chains are moved right by `shift` from there."""
    groups = (lower, upper)
    cursors = [snap(clearance("ring", group.edge) + (WELL_TO_INNER + RULES.diff_space
                                                     if group.well == "nwell" else 0.0)) for group in groups]
    xs: tuple[list[float], list[float]] = ([], [])
    for below, over in zip(lower.chains, upper.chains):
        x = max(cursors[0], snap(cursors[1] - shift))
        xs[0].append(x)
        xs[1].append(snap(x + shift))
        cursors = [snap(x + below.length + chain_gap(below.kind)),
                   snap(x + shift + over.length + chain_gap(over.kind))]
    results = []
    for group, placed in zip(groups, xs):
        end = snap(placed[-1] + group.chains[-1].length)
        well = None
        if group.well == "nwell":
            start = snap(placed[0] - RULES.diff_space - WELL_TO_INNER)
            end = snap(end + RULES.diff_space + WELL_TO_INNER)
            well = (start, end)
        results.append(([Placed(group, tuple(placed), well)], snap(end + clearance(group.edge, "ring"))))
    return tuple(results)


@dataclass(frozen=True)
class Floorplan:
    """The lower tier faces up and the upper tier, N-wells only, faces down, so that the poly heads of both
    face the routing channel between them."""

    lower: tuple[Placed, ...]
    upper: tuple[Placed, ...]
    lower_top: float                    # diffusion tops of the lower tier
    upper_bottom: float                 # diffusion bottoms of the upper tier
    low: float                          # the channel's edges, where the pins are
    high: float
    rings: tuple[tuple[GuardRing, float, float], ...]
    inner: Rect


def floorplan(lower: list[Group], upper: list[Group], substrate: str, channel: float,
              shift: float = 0.0) -> Floorplan:
    """Places both tiers inside a substrate ring whose inner corner is the origin, with `channel` um
    between the pin lines."""
    if not lower:
        raise ValueError("the lower tier needs at least one group")
    for group in upper:
        if group.well != "nwell":
            raise ValueError("the upper tier holds N-well groups only, since substrate columns reach the ring "
                             "from the lower tier alone")
    for group in lower:
        if group.well == "psub" and group.bulk != substrate:
            raise ValueError(f"substrate chains on {group.bulk}, not on the ring's {substrate}")
    wells = [group.bulk for group in [*lower, *upper] if group.well == "nwell"]
    for net in sorted(set(wells)):
        if wells.count(net) > 1:
            raise ValueError(f"two N-well groups on {net}, whose rings nothing inside the cell would join")
    if len(lower) == 1 and len(upper) == 1 and len(lower[0].chains) == len(upper[0].chains):
        (low_tier, low_right), (high_tier, high_right) = place_pairs(lower[0], upper[0], shift)
    else:
        # a move to the left moves the lower tier to the right, so that no tier crosses the ring's clearance
        low_tier, low_right = place_across(lower, max(0.0, -shift))
        high_tier, high_right = place_across(upper, max(0.0, shift)) if upper else ([], 0.0)
    rings = []

    # lower tier, diffusion tops aligned
    lifts = []
    for group in lower:
        lift = clearance("ring", group.edge)
        if group.well == "nwell":
            lift = lift + WELL_TO_INNER + RULES.diff_space
        lifts.append(lift + group.height)
    lower_top = snap(max(lifts))
    low = snap(lower_top + ESCAPE)
    well_top = None
    for placed in low_tier:
        if placed.well is None:
            continue
        left, right = placed.well
        inner_bottom = snap(clearance("ring", "nwell") + WELL_TO_INNER)
        inner_top = snap(lower_top + head_top() + RING_HEAD_SPACE)
        ring = GuardRing("nwell", snap(right - left - 2 * WELL_TO_INNER), snap(inner_top - inner_bottom),
                         placed.group.bulk, metal=("bottom",), label_side="bottom")
        rings.append((ring, snap(left + WELL_TO_INNER), inner_bottom))
        well_top = snap(inner_top + WELL_TO_INNER)

    # upper tier, diffusion bottoms aligned, heads down
    if upper:
        high = snap(low + channel)
        # the upper well's lower edge lies this far under the upper pin line
        drop = snap(head_top() + RING_HEAD_SPACE + WELL_TO_INNER - ESCAPE)
        if well_top is not None:
            high = max(high, snap(well_top + RULES.nwell_space + drop))
        for group in lower:
            if group.well == "psub":
                high = max(high, snap(lower_top + clearance(group.edge, "nwell") + drop))
        upper_bottom = snap(high + ESCAPE)
        well_bottom = snap(high - drop)
        inner_top = snap(upper_bottom + max(group.height for group in upper) + RULES.diff_space)
        for placed in high_tier:
            left, right = placed.well
            inner_bottom = snap(well_bottom + WELL_TO_INNER)
            ring = GuardRing("nwell", snap(right - left - 2 * WELL_TO_INNER), snap(inner_top - inner_bottom),
                             placed.group.bulk, metal=("top",), label_side="top")
            rings.append((ring, snap(left + WELL_TO_INNER), inner_bottom))
        top = snap(inner_top + WELL_TO_INNER + clearance("nwell", "ring"))
    else:
        high = snap(low + channel)
        upper_bottom = high
        top = max(high, snap(lower_top + head_top() + RING_HEAD_SPACE))
        if well_top is not None:
            top = max(top, snap(well_top + clearance("nwell", "ring")))
    return Floorplan(tuple(low_tier), tuple(high_tier), lower_top, upper_bottom, low, high, tuple(rings),
                     Rect(0.0, 0.0, max(low_right, high_right), top))


def _check_supplies(groups: list[Group], substrate: str, supplies: set[str]) -> None:
    """Refuses a column on a supply other than the one its group's ring carries, which nothing would join."""
    for group in groups:
        own = substrate if group.well == "psub" else group.bulk
        for chain in group.chains:
            stray = sorted(set(chain.columns()) & supplies - {own})
            if stray:
                raise ValueError(f"chain {chain.name}: a column on {stray[0]}, which its ring on {own} does not "
                                 "carry")


def _draw_rows(canvas: Canvas, plan: Floorplan, substrate: str, routed: set[str]) -> list[tuple[Terminal, int]]:
    """Draws both tiers; returns each terminal in cell coordinates with the side of the channel that it
    faces, 1 for the lower tier and -1 for the upper."""
    into = RULES.ring_width / 2
    wells = iter(plan.rings)
    terminals: list[tuple[Terminal, int]] = []
    for placed in plan.lower:
        if placed.well is not None:
            _, _, inner_bottom = next(wells)
            reach = {placed.group.bulk: snap(inner_bottom - into)}
        else:
            reach = {substrate: snap(-into)}
        row = draw_row(canvas, list(zip(placed.group.chains, placed.xs)), plan.lower_top, routed, reach,
                       supply_metal=True)
        terminals += [(terminal, 1) for terminal in row.terminals if not terminal.supply]
    flipped = canvas.flipped()
    for placed in plan.upper:
        ring, _, inner_bottom = next(wells)
        reach = {placed.group.bulk: snap(-(inner_bottom + ring.inner_height + into))}
        row = draw_row(flipped, list(zip(placed.group.chains, placed.xs)), -plan.upper_bottom, routed, reach,
                       supply_metal=True)
        terminals += [(Terminal(t.net, flipped.placed(t.met1), t.head, t.pin), -1) for t in row.terminals
                      if not t.supply]
    return terminals


def _entries(terminals: list[tuple[Terminal, int]], low: float,
             high: float) -> tuple[list[Pin], list[Wiring], list[tuple[str, float, float]]]:
    """A pin on the channel's edge for each terminal, with the metal that takes the terminal there.

    Heads go straight out on met1. A column goes out on met1 between the heads beside it where they leave
    room, and otherwise on met2 from a via on its strip to a via at the edge.
    """
    pins: list[Pin] = []
    metal: list[Wiring] = []
    vias: list[tuple[str, float, float]] = []
    heads = [(terminal.net, terminal.met1, side) for terminal, side in terminals if terminal.head]
    for terminal, side in terminals:
        edge = low if side == 1 else high
        rect = terminal.met1
        x = terminal.x
        pins.append(Pin(terminal.net, x, side))
        reach = Rect(snap(x - WIRE / 2), min(rect.y0, edge), snap(x + WIRE / 2), max(rect.y1, edge))
        if terminal.head:
            metal.append((tech.MET1, terminal.net, reach))
            continue
        blocked = any(net != terminal.net and other == side and _near(reach, pad, RULES.met1_space)
                      for net, pad, other in heads)
        if not blocked:
            metal.append((tech.MET1, terminal.net, reach))
            continue
        if rect.height >= PAD:
            y = snap(rect.y1 - PAD / 2) if side == 1 else snap(rect.y0 + PAD / 2)
        else:
            y = snap(rect.centre[1])
        low_y, high_y = sorted((y, edge))
        metal.append((tech.MET2, terminal.net, Rect(snap(x - WIRE / 2), low_y, snap(x + WIRE / 2), high_y)))
        vias += [(terminal.net, x, y), (terminal.net, x, edge)]
    return pins, metal, vias


def _near(a: Rect, b: Rect, space: float) -> bool:
    return a.x0 < b.x1 + space and b.x0 < a.x1 + space and a.y0 < b.y1 + space and b.y0 < a.y1 + space


def draw_tiers(canvas: Canvas, lower: list[Group], upper: list[Group], ports: tuple[str, ...],
               substrate: str = "vss") -> Rect:
    """Draws the tiers in one substrate ring on `substrate` with an N-well ring for each N-well group, wires
    every signal through the channel between the tiers, labels the ports, and returns the outline."""
    chains = [chain for group in [*lower, *upper] for chain in group.chains]
    wells = {group.bulk for group in [*lower, *upper] if group.well == "nwell"}
    supplies = {substrate} | wells
    routed = routed_nets(chains, supplies, set(ports))
    _check_supplies([*lower, *upper], substrate, supplies)

    # the channel's height from a sketch, since pins lie where they do whatever the height; the upper tier
    # is moved sideways until no two nets cross with their pins over one another
    aligned = 0.0
    if upper:
        aligned = snap(lower[0].chains[0].column_centres()[0] - upper[0].chains[0].column_centres()[0])
    moves = [aligned] + [snap(aligned + sign * k * SHIFT_STEP) for k in range(1, SHIFTS + 1) for sign in (1, -1)]
    for shift in moves if upper else [0.0]:
        sketch = floorplan(lower, upper, substrate, 0.0, shift)
        pins, _, _ = _entries(_draw_rows(Canvas(db.Layout(), "sketch"), sketch, substrate, routed),
                              sketch.low, sketch.high)
        channel = Channel(tuple(pins))
        try:
            height = channel.height()
            break
        except ChannelError as error:
            if not upper:
                raise
            crossing = error
    else:
        raise ChannelError(f"no move of the upper tier clears the channel: {crossing}")
    plan = floorplan(lower, upper, substrate, height, shift)

    outer = GuardRing("psub", plan.inner.x1, plan.inner.y1, substrate)
    rings = [(outer, 0.0, 0.0), *plan.rings]
    for guard, dx, dy in rings:
        guard.draw(canvas, label=guard.net in ports, dx=dx, dy=dy)
    terminals = _draw_rows(canvas, plan, substrate, routed)
    pins, metal, vias = _entries(terminals, plan.low, plan.high)
    if pins != list(channel.pins):
        raise ValueError("the pins moved between the sketch and the drawing")
    wires, joints = channel.wires(plan.low, plan.high)
    draw_wiring(canvas, metal + wires, vias + joints)

    for port in ports:
        if port in supplies:
            if not any(guard.net == port for guard, _, _ in rings):
                raise ValueError(f"the supply port {port} has no ring")
            continue
        found = [terminal for terminal, _ in terminals if terminal.net == port]
        if not found:
            raise ValueError(f"the port {port} reaches no terminal")
        canvas.label(tech.MET1, port, found[0].met1)
    extent = outer.extent
    canvas.boundary(extent)
    return extent


def draw_primitive(canvas: Canvas, units: list[tuple[Device, str]], ports: tuple[str, ...]) -> Rect:
    """A primitive's devices in the tiers: nfets on the substrate of their bulk below, pfets in an N-well
    above, each polarity along as few diffusions as the order of the units allows."""
    fingers = [finger for device, _ in units for finger in unfolded(device)]
    nfets = [device for device in fingers if device.device.kind.polarity == "n"]
    pfets = [device for device in fingers if device.device.kind.polarity == "p"]
    if not nfets:
        raise ValueError("a primitive in the tiers needs an nfet for its substrate ring")
    lower = [Group("psub", tuple(chained(nfets, VERTICAL)))]
    upper = [Group("nwell", tuple(chained(pfets, VERTICAL)))] if pfets else []
    return draw_tiers(canvas, lower, upper, ports, substrate=nfets[0].bulk)
