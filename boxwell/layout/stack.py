"""Tiers of device rows stacked inside one substrate ring and joined by the maze router.

The tiers face up and down in turn from the bottom: an upward tier has its poly heads above its diffusion and
its supply columns below, a downward tier the other way round. Each upward tier and the downward tier above it
face one routing channel, and each downward tier and the upward tier above it stand back to back on one p-tap
bar that runs across the ring. A group of a tier sits on the substrate or in an N-well ring of its own.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from .dense_rows import Chain, draw_row, head_top
from .draw import Canvas, Rect, centred, cut_positions
from ..primitives.guard_ring import GuardRing
from .route import Router, Wire, span
from ..tech import RULES, snap
from .tiers import RING_HEAD_SPACE, WELL_TO_INNER, check_well, clearance, group_edge

# room for the router between two facing tiers, and between the last tier and the ring
CHANNEL = 0.6
# between heads and the side of an N-well ring that faces them
WELL_CHANNEL = 0.3
# met1.6
MET1_AREA = 0.083


@dataclass(frozen=True)
class StackGroup:
    """Chains side by side on the substrate, or in an N-well ring on `net`. Runs of chains of one flavour are
    drawn as one row each, with the space of two threshold bands between runs."""

    well: str                # "psub" or "nwell"
    net: str
    chains: tuple[Chain, ...]

    def __post_init__(self) -> None:
        check_well(self.well, self.chains)
        strays = [device for chain in self.chains for device in chain.devices if device.bulk != self.net]
        if strays:
            bodies = sorted({device.bulk for device in strays})
            where = "the substrate on" if self.well == "psub" else "an N-well on"
            raise ValueError(f"{', '.join(device.name for device in strays)}: body {', '.join(bodies)}, "
                             f"but drawn in {where} {self.net}")

    @property
    def edge(self) -> str:
        return group_edge(self.well, self.chains)

    @property
    def height(self) -> float:
        return max(chain.height for chain in self.chains)

    def runs(self) -> list[list[int]]:
        """Indices of the chains, in runs of one flavour."""
        runs: list[list[int]] = []
        for k, chain in enumerate(self.chains):
            if runs and self.chains[runs[-1][-1]].kind.flavour == chain.kind.flavour:
                runs[-1].append(k)
            else:
                runs.append([k])
        return runs


@dataclass(frozen=True)
class Tier:
    groups: tuple[StackGroup, ...]
    facing: str              # "up" or "down"

    def __post_init__(self) -> None:
        if self.facing not in ("up", "down"):
            raise ValueError(f"a tier faces up or down, not {self.facing!r}")
        if not self.groups:
            raise ValueError("a tier needs at least one group")

    @property
    def height(self) -> float:
        return max(group.height for group in self.groups)

    def has_well(self) -> bool:
        return any(group.well == "nwell" for group in self.groups)


@dataclass(frozen=True)
class PlacedGroup:
    group: StackGroup
    xs: tuple[float, ...]
    well: tuple[float, float] | None       # x of the N-well's outer edges


def place_groups(tier: Tier) -> tuple[list[PlacedGroup], float]:
    """Chain x positions left to right from the substrate ring's inner edge, and the tier's right end."""
    placed = []
    cursor, previous = 0.0, "ring"
    for group in tier.groups:
        start = snap(cursor + clearance(previous, group.edge))
        x = snap(start + WELL_TO_INNER + RULES.diff_space) if group.well == "nwell" else start
        xs = []
        for k, chain in enumerate(group.chains):
            if k:
                before = group.chains[k - 1]
                same = before.kind.flavour == chain.kind.flavour
                gap = (RULES.thick_diff_space if chain.kind.thick_oxide else RULES.diff_space) if same \
                    else clearance("diffusion", "diffusion")
                x = snap(x + gap)
            xs.append(x)
            x = snap(x + chain.length)
        end = x
        well = None
        if group.well == "nwell":
            inner_right = snap(max(end + RULES.diff_space, start + WELL_TO_INNER + 1.0))
            end = snap(inner_right + WELL_TO_INNER)
            well = (start, end)
        placed.append(PlacedGroup(group, tuple(xs), well))
        cursor, previous = end, group.edge
    return placed, snap(cursor + clearance(previous, "ring"))


def _lift(group: StackGroup) -> float:
    """From the p-tap at a group's back to its tallest diffusion's far edge."""
    if group.well == "nwell":
        return snap(clearance("ring", "nwell") + WELL_TO_INNER + RULES.diff_space + group.height)
    return snap(clearance("ring", group.edge) + group.height)


def _extent(placed: PlacedGroup) -> tuple[float, float]:
    if placed.well is not None:
        return placed.well
    return placed.xs[0], snap(placed.xs[-1] + placed.group.chains[-1].length)


def _across(a: PlacedGroup, b: PlacedGroup) -> bool:
    """Whether two groups of neighbouring tiers lie within an N-well space of each other across."""
    (a0, a1), (b0, b1) = _extent(a), _extent(b)
    return a0 < b1 + RULES.nwell_space and b0 < a1 + RULES.nwell_space


def _channel(lower: StackGroup, upper: StackGroup) -> float:
    """The channel between two facing groups: room for the router between heads, less where one side is the
    side of an N-well ring, which carries no met1 so that the router crosses it, and the N-well space between
    two N-wells."""
    wells = (lower.well == "nwell") + (upper.well == "nwell")
    return (CHANNEL, WELL_CHANNEL, max(CHANNEL, RULES.nwell_space))[wells]


def _front(group: StackGroup) -> float:
    """From a group's diffusion edge at its heads to the far edge of the heads, or of its N-well."""
    if group.well == "nwell":
        return snap(head_top() + RING_HEAD_SPACE + WELL_TO_INNER)
    return head_top()


@dataclass(frozen=True)
class TierPlan:
    tier: Tier
    groups: tuple[PlacedGroup, ...]
    edge: float                  # y of the diffusion edge at the heads
    back: float                  # y of the p-tap at the back: the edge that faces the tier


@dataclass(frozen=True)
class StackPlan:
    tiers: tuple[TierPlan, ...]
    bars: tuple[Rect, ...]
    inner: Rect


def plan_stack(tiers: list[Tier]) -> StackPlan:
    """Places the tiers bottom up inside a substrate ring whose inner corner is the origin."""
    if not tiers:
        raise ValueError("a stack needs at least one tier")
    for k, tier in enumerate(tiers):
        wanted = "up" if k % 2 == 0 else "down"
        if tier.facing != wanted:
            raise ValueError(f"tier {k + 1} faces {tier.facing}; the tiers face up and down in turn from the bottom")
    plans: list[TierPlan] = []
    bars: list[Rect] = []
    right = 0.0
    base = 0.0              # top edge of the p-tap under an upward tier
    front = 0.0             # far edge of the heads or wells of the last upward tier
    for k, tier in enumerate(tiers):
        placed, end = place_groups(tier)
        right = max(right, end)
        fronts = max(_front(group) for group in tier.groups)
        if tier.facing == "up":
            lifts = []
            for group in placed:
                lift = _lift(group.group)
                # an N-well over a bar keeps its space from an N-well of the tier under the bar
                if k and group.well is not None and any(
                        other.well is not None and _across(group, other) for other in plans[-1].groups):
                    lift = snap(lift + RULES.nwell_space - 2 * clearance("ring", "nwell") - RULES.ring_width)
                lifts.append(lift)
            edge = snap(base + max(lifts))
            plans.append(TierPlan(tier, tuple(placed), edge, base))
            front = snap(edge + fronts)
            continue
        # each group keeps its channel from every group of the tier below that lies across from it
        edge = snap(front)
        for upper in placed:
            for lower in plans[-1].groups:
                gap = _channel(lower.group, upper.group) if _across(lower, upper) else 0.0
                edge = max(edge, snap(plans[-1].edge + _front(lower.group) + gap + _front(upper.group)))
        back = snap(edge + max(_lift(group) for group in tier.groups))
        plans.append(TierPlan(tier, tuple(placed), edge, back))
        if k + 1 < len(tiers):
            bars.append(Rect(0.0, back, 1.0, snap(back + RULES.ring_width)))
            base = snap(back + RULES.ring_width)
    last = plans[-1]
    if last.tier.facing == "down":
        top = last.back
    else:
        top = snap(max(last.edge + _front(group) + (CHANNEL if group.well == "psub" else clearance("nwell", "ring"))
                       for group in last.tier.groups))
    inner = Rect(0.0, 0.0, right, top)
    bars = [Rect(0.0, bar.y0, right, bar.y1) for bar in bars]
    return StackPlan(tuple(plans), tuple(bars), inner)


def _draw_bar(canvas: Canvas, bar: Rect) -> None:
    """A p-tap bar across the ring, joined to its sides, with li and met1 over its length."""
    canvas.rect(tech.TAP, bar)
    canvas.rect(tech.LI, bar)
    canvas.rect(tech.MET1, bar)
    y = snap((bar.y0 + bar.y1) / 2)
    for x in cut_positions(bar.x0 + RULES.tap_licon_end_enclosure, bar.x1 - RULES.tap_licon_end_enclosure,
                           RULES.licon, RULES.licon_space):
        canvas.rect(tech.LICON, centred(x, y, RULES.licon, RULES.licon))
    # the mcon of the ring's sides lie in the bar's ends
    margin = RULES.ring_width + RULES.mcon_space
    for x in cut_positions(bar.x0 + margin, bar.x1 - margin, RULES.mcon, RULES.mcon_space):
        canvas.rect(tech.MCON, centred(x, y, RULES.mcon, RULES.mcon))
    canvas.rect(tech.PSDM, bar.grown(RULES.implant_enclosure))


def signal_nets(chains: list[Chain], ports: set[str]) -> set[str]:
    """Nets that need metal: ports, gate nets and nets of more than one column."""
    columns: dict[str, int] = {}
    for chain in chains:
        for net in chain.columns():
            columns[net] = columns.get(net, 0) + 1
    nets = {device.gate for chain in chains for device in chain.devices}
    return nets | {net for net, count in columns.items() if count > 1} | ports


def draw_stack(canvas: Canvas, tiers: list[Tier], ports: tuple[str, ...], substrate: str = "vss",
               first: tuple[str, ...] = ()) -> Rect:
    """Draws the tiers in one substrate ring on `substrate`, routes every net that needs metal, labels the
    ports, and returns the outline. The nets of `first` are routed before the others, in that order."""
    plan = plan_stack(tiers)
    groups = [group for tier in tiers for group in tier.groups]
    for group in groups:
        if group.well == "psub" and group.net != substrate:
            raise ValueError(f"substrate chains on {group.net}, not on the ring's {substrate}")
    chains = [chain for group in groups for chain in group.chains]
    signals = signal_nets(chains, set(ports))

    outer = GuardRing("psub", plan.inner.x1, plan.inner.y1, substrate)
    outer.draw(canvas, label=substrate in ports)
    for bar in plan.bars:
        _draw_bar(canvas, bar)

    into = RULES.ring_width / 2
    rings: list[tuple[GuardRing, float, float]] = []
    terminals: list[tuple[str, Rect]] = []
    strips: list[tuple[str, Rect]] = []
    heads: list[tuple[str, Rect, float]] = []
    for tier_plan in plan.tiers:
        up = tier_plan.tier.facing == "up"
        sign = 1.0 if up else -1.0
        view = canvas if up else canvas.flipped()
        for placed in tier_plan.groups:
            group = placed.group
            if group.well == "nwell":
                left, right = placed.well
                back = snap(tier_plan.edge - sign * (group.height + RULES.diff_space))
                front = snap(tier_plan.edge + sign * (head_top() + RING_HEAD_SPACE))
                low, high = sorted((back, front))
                side = "bottom" if up else "top"
                ring = GuardRing("nwell", snap(right - left - 2 * WELL_TO_INNER), snap(high - low), group.net,
                                 metal=(side,), label_side=side)
                rings.append((ring, snap(left + WELL_TO_INNER), low))
                reach = snap(back - sign * into)
            else:
                reach = snap(tier_plan.back - sign * into)
            routed = signals - {group.net}
            for run in group.runs():
                row = draw_row(view, [(group.chains[k], placed.xs[k]) for k in run], sign * tier_plan.edge,
                               routed, {group.net: sign * reach}, supply_metal=True)
                for terminal in row.terminals:
                    if terminal.supply:
                        strips.append((terminal.net, view.placed(terminal.met1)))
                        continue
                    terminals.append((terminal.net, view.placed(terminal.met1)))
                    if terminal.head:
                        heads.append((terminal.net, view.placed(terminal.met1), sign))
    for ring, dx, dy in rings:
        ring.draw(canvas, label=False, dx=dx, dy=dy)

    # a supply that also has terminals, or more than one ring, is routed from its rings or bars as well
    islands: dict[str, list[Rect]] = {}
    for ring, dx, dy in rings:
        islands.setdefault(ring.net, []).extend(rect.moved(dx, dy) for rect in ring.metal_rects())
    islands.setdefault(substrate, []).extend(plan.bars)
    router = Router(plan.inner)
    for net, rects in islands.items():
        joined = len(rects) > 1 and net != substrate or any(name == net for name, _ in terminals)
        for rect in rects:
            if joined:
                router.terminal(net, rect)
            else:
                router.obstacle(0, rect, net)
    for net, rect in strips:
        router.obstacle(0, rect, net)
    for net, rect in terminals:
        router.terminal(net, rect)
    if substrate in {net for net, _ in terminals} and not plan.bars:
        raise ValueError(f"a terminal on {substrate} needs a p-tap bar to reach the ring")
    # the nets of many terminals first, since they have the least choice, then the shortest first
    nets = sorted({net for net, _ in terminals} | {net for net in islands if len(router.terminals.get(net, [])) > 1},
                  key=lambda net: (-len(router.terminals.get(net, [])), span(router.terminals.get(net, []))))
    router.route([net for net in first if net in nets] + [net for net in nets if net not in first])
    # a head that nothing joins, such as a port's only terminal, is lengthened into the channel to the least
    # area of met1
    for net, rect, sign in heads:
        if len(router.terminals.get(net, [])) == 1 and rect.width * rect.height < MET1_AREA:
            reach = snap(MET1_AREA / rect.width + 0.02 - rect.height)
            grown = Rect(rect.x0, rect.y1, rect.x1, snap(rect.y1 + reach)) if sign > 0 else \
                Rect(rect.x0, snap(rect.y0 - reach), rect.x1, rect.y0)
            router.wires.append(Wire(tech.MET1, net, grown))
    router.draw(canvas)

    for port in ports:
        if port == substrate:
            continue
        found = router.terminals.get(port, [])
        owned = [ring for ring, _, _ in rings if ring.net == port]
        if found:
            canvas.label(tech.MET1, port, found[0])
        elif owned:
            ring, dx, dy = next(item for item in rings if item[0].net == port)
            canvas.label(tech.MET1, port, ring.label_rect().moved(dx, dy))
        else:
            raise ValueError(f"the port {port} reaches no terminal and no ring")
    extent = outer.extent
    canvas.boundary(extent)
    return extent
