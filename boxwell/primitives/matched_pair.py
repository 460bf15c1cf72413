from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..layout.matching import dummy
from .base import Primitive
from .device_row import DeviceRow, Unit

PORTS = ("d1", "d2", "g1", "g2", "s", "b")


@dataclass(frozen=True)
class MatchedPair(Primitive):
    """Each side is `units` devices of the unit size; with an even count both sides share one centroid."""

    device: Mosfet
    units: int = 2
    name: str = "matched_pair"

    def __post_init__(self) -> None:
        if not isinstance(self.units, int) or isinstance(self.units, bool) or self.units < 1:
            raise ValueError(f"{self.name}: units {self.units!r} is not a whole number of at least 1")

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def plan(self) -> DeviceRow:
        sides = {"a": ("d1", "g1"), "b": ("d2", "g2")}
        order: list[str] = []
        for k in range(self.units):
            order += ["a", "b"] if k % 2 == 0 else ["b", "a"]
        units = [Unit(dummy(self.device), "b", "b", "b", "dummy_left")]
        for k, side in enumerate(order):
            drain, gate = sides[side]
            units.append(Unit(self.device, drain, gate, "s", f"{side}{order[:k + 1].count(side)}"))
        units.append(Unit(dummy(self.device), "b", "b", "b", "dummy_right"))
        return DeviceRow(self.name, tuple(units), "b", PORTS)
