"""Prints the outline estimate of each monitor against the area limit, and the extractor's gate budget."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .outline import OutlineError, gate_figures, lef_area

LIMIT = 3000.0
# the monitor's gate area, all blocks (design review R19)
GATE_LIMIT = 900.0
AREA_ROW = "area"
# the top joins four blocks by about fourteen nets, a channel of that many tracks along the monitor's long
# side, which is about a tenth of the limit; taken as 15 % of the blocks' outlines
WIRING = 0.15
SPARE = 0.10


@dataclass(frozen=True)
class Part:
    name: str
    gate: float
    devices: int
    outline: float | None        # from the LEF where the block is laid out

    @property
    def ratio(self) -> float:
        if self.outline is None:
            raise OutlineError(f"{self.name}: not laid out, so it has no ratio of its own")
        return self.outline / self.gate

    @property
    def device_gate(self) -> float:
        return self.gate / self.devices


def nearest(part: Part, laid_out: list[Part]) -> Part:
    """The laid-out block whose mean gate area per device is nearest on a log scale."""
    if not laid_out:
        raise OutlineError(f"{part.name}: no laid-out block gives a ratio")
    return min(laid_out, key=lambda other: (abs(math.log(other.device_gate / part.device_gate)), other.name))


@dataclass(frozen=True)
class Estimate:
    parts: tuple[Part, ...]
    borrowed: dict[str, str]     # block estimated, laid-out block whose ratio it takes

    def outline(self, part: Part) -> float:
        if part.outline is not None:
            return part.outline
        source = next(other for other in self.parts if other.name == self.borrowed[part.name])
        return part.gate * source.ratio

    @property
    def blocks(self) -> float:
        return sum(self.outline(part) for part in self.parts)

    @property
    def wiring(self) -> float:
        return WIRING * self.blocks

    @property
    def total(self) -> float:
        return self.blocks + self.wiring

    def budget(self, name: str) -> float:
        """The largest gate area of the named block that keeps the estimate within the limit with the spare.

        At that gate area another laid-out block may be the nearest, so the budget is taken again with that
        block's ratio until the nearest block stays; where the choice goes round, the least budget stands.
        """
        part = next(part for part in self.parts if part.name == name)
        laid_out = [other for other in self.parts if other.outline is not None]
        others = sum(self.outline(other) for other in self.parts if other.name != name)
        room = LIMIT * (1 - SPARE) / (1 + WIRING) - others
        source = next(other for other in laid_out if other.name == self.borrowed[name])
        seen: dict[str, float] = {}
        while source.name not in seen:
            seen[source.name] = room / source.ratio
            resized = Part(part.name, max(seen[source.name], 1e-9), part.devices, None)
            following = nearest(resized, laid_out)
            if following.name == source.name:
                return seen[source.name]
            source = following
        return min(seen.values())


def estimate(parts: list[Part]) -> Estimate:
    laid_out = [part for part in parts if part.outline is not None]
    borrowed = {part.name: nearest(part, laid_out).name for part in parts if part.outline is None}
    return Estimate(tuple(parts), borrowed)


def monitor_parts(build: Path, top: str, blocks: list[str], laid_out: set[str]) -> list[Part]:
    """Gate areas from the monitor's netlist, and outlines from the LEF of each laid-out block."""
    parts = []
    for name in blocks:
        gate, devices = gate_figures(build / "spice" / f"{top}.spice", name)
        outline = lef_area(build / "lef" / f"{name}.lef", name) if name in laid_out else None
        parts.append(Part(name, gate, devices, outline))
    return parts


def area_keys(variant: str) -> set[str]:
    """The keys of signoff/pending under which the monitor's area row stands open."""
    return {f"nbti_monitor:spec:{AREA_ROW}", f"nbti_monitor-{variant}:spec:{AREA_ROW}"}


def report(variant: str, result: Estimate, open_rows: set[str]) -> tuple[list[str], bool]:
    lines = [f"{variant}: {'block':20} {'outline_um2':>12} {'gate_um2':>9} {'ratio':>6}  from"]
    for part in result.parts:
        if part.outline is not None:
            lines.append(f"{variant}: {part.name:20} {part.outline:12.2f} {part.gate:9.2f} {part.ratio:6.2f}  layout")
        else:
            source = result.borrowed[part.name]
            ratio = result.outline(part) / part.gate
            lines.append(f"{variant}: {part.name:20} {result.outline(part):12.2f} {part.gate:9.2f} {ratio:6.2f}  "
                         f"ratio of {source}")
    lines.append(f"{variant}: {'top wiring':20} {result.wiring:12.2f}  {WIRING:.0%} of the blocks")
    over = result.total > LIMIT
    held = bool(area_keys(variant) & open_rows)
    verdict = "within" if not over else "over, with the area row open in signoff/pending" if held else "OVER"
    lines.append(f"{variant}: {'estimate':20} {result.total:12.2f}  limit {LIMIT:.0f}, {verdict}")

    # an unlaid block past its budget is the same estimate over the limit, held open by the same row
    past_budget = False
    for name in sorted(result.borrowed):
        gate = next(part.gate for part in result.parts if part.name == name)
        budget = result.budget(name)
        beyond = gate > budget
        past_budget = past_budget or beyond
        state = "within" if not beyond else "over, with the area row open in signoff/pending" if held else "OVER"
        lines.append(f"{variant}: gate budget of {name}: {budget:.1f} um2 ({SPARE:.0%} under the limit), "
                     f"its gate {gate:.2f} um2, {state}")

    gate = sum(part.gate for part in result.parts)
    gate_over = gate > GATE_LIMIT
    lines.append(f"{variant}: {'gate area':20} {gate:12.2f}  limit {GATE_LIMIT:.0f}, "
                 f"{'OVER' if gate_over else 'within'}")
    return lines, (not (over or past_budget) or held) and not gate_over


def pending_rows(path: Path | None) -> set[str]:
    if path is None:
        return set()
    if not path.is_file():
        raise OutlineError(f"no pending list at {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the build folder, with lef/ and spice/")
    parser.add_argument("--pending", type=Path, help="signoff/pending, whose open area row holds an estimate over "
                                                     "the limit open")
    args = parser.parse_args(argv)
    from ..configurations import configurations, laid_out_blocks

    laid_out = {block.cell_name for block in laid_out_blocks()}
    passed = True
    try:
        open_rows = pending_rows(args.pending)
        for configuration in configurations():
            monitor = configuration.monitor()
            blocks = [part.cell.cell_name for part in monitor.parts()]
            result = estimate(monitor_parts(args.build, monitor.cell_name, blocks, laid_out))
            lines, within = report(configuration.variant, result, open_rows)
            print("\n".join(lines))
            passed = passed and within
    except OutlineError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
