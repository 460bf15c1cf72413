"""Matched groups of a block: units of one size in the order that a primitive of the library gives them."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..primitives.device_row import DeviceRow

# a dummy keeps the diffusion and the poly beside the end units like those inside the group, which a gate of
# this length does as well as a longer one, so a dummy is as long as its unit up to this length
DUMMY_LENGTH = 0.5


def dummy(unit: Mosfet) -> Mosfet:
    """The dummy of a group of units: the unit's model and width, one finger, at most DUMMY_LENGTH long."""
    return Mosfet(unit.model, unit.width, min(unit.length, DUMMY_LENGTH))


def unit_order(plan: DeviceRow, sides: dict[str, tuple[str, ...]]) -> tuple[str, ...]:
    """The names of a block's fingers in the order of a primitive's row: a unit named SIDE + k (a1, b2, in1,
    out3) takes the k-th name of that side. The primitive's dummies are left out, since a block draws its
    own with the nets of its row's ends."""
    order = []
    for unit in plan.units:
        if unit.name.startswith("dummy"):
            continue
        side = unit.name.rstrip("0123456789")
        if side not in sides:
            raise ValueError(f"{plan.name}: no devices are given for the side {side!r}")
        names = sides[side]
        k = int(unit.name[len(side):])
        if k > len(names):
            raise ValueError(f"{plan.name}: the side {side!r} has {len(names)} devices, not {k}")
        order.append(names[k - 1])
    used = sorted(set(order))
    given = sorted(name for names in sides.values() for name in names)
    if used != given:
        raise ValueError(f"{plan.name}: the row places {used}, not {given}")
    return tuple(order)


@dataclass(frozen=True)
class Placement:
    """Where a finger is drawn: its device and the facing of its row, "up" when its poly head lies above
    its diffusion and "down" when the row is drawn upside down."""

    name: str
    device: Mosfet
    facing: str


def check_matched(group: str, placed: list[Placement]) -> None:
    """Refuses a matched group whose units differ in model, size or orientation, naming the units."""
    if len(placed) < 2:
        raise ValueError(f"matched group {group}: {len(placed)} unit, not two or more")
    first = placed[0]
    for unit in placed[1:]:
        for what, mine, theirs in (("model", unit.device.model, first.device.model),
                                   ("width", unit.device.width, first.device.width),
                                   ("length", unit.device.length, first.device.length),
                                   ("fingers", unit.device.fingers, first.device.fingers),
                                   ("orientation", unit.facing, first.facing)):
            if mine != theirs:
                raise ValueError(f"matched group {group}: {unit.name} differs from {first.name} in {what} "
                                 f"({mine} against {theirs})")
