"""Builds every view of the primitive library into a folder."""

from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from .configurations import candidates, configurations, laid_out_blocks
from .primitives.catalog import primitives
from .tech import KitError
from .views import gds, lef, spice


SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}


def _views(item, netlist: str, staging: Path) -> None:
    """GDS, SPICE and LEF of one laid-out cell."""
    name = item.cell_name
    layout = gds.new_layout()
    cell = item.layout(layout)
    gds.normalise(cell)
    gds.write(cell, staging / "gds" / f"{name}.gds")
    (staging / "spice").mkdir(parents=True, exist_ok=True)
    (staging / "spice" / f"{name}.spice").write_text(spice.library(name, [netlist]))
    (staging / "lef").mkdir(parents=True, exist_ok=True)
    (staging / "lef" / f"{name}.lef").write_text(lef.write_lef(cell, SUPPLIES))


def _top(configuration, staging: Path) -> None:
    """GDS and LEF of a monitor's top cell, drawn round the block cells already written to staging."""
    monitor = configuration.monitor()
    layout = gds.new_layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    drawn = {}
    for call in monitor.parts():
        name = call.cell.cell_name
        path = staging / "gds" / f"{name}.gds"
        if path.is_file() and name not in drawn:
            layout.read(str(path), options)
            drawn[name] = layout.cell(name)
    cell = monitor.layout(layout, drawn)
    gds.normalise(cell)
    gds.write(cell, staging / "gds" / f"{monitor.cell_name}.gds")
    (staging / "lef" / f"{monitor.cell_name}.lef").write_text(lef.write_lef(cell, SUPPLIES, monitor.ports))


def build(out: Path, tops: bool = True) -> list[Path]:
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out.parent if out.parent.exists() else None))
    written = []
    try:
        subcircuits = []
        for item in primitives():
            text = item.spice()
            _views(item, text, staging)
            subcircuits.append(text)
        (staging / "spice" / "primitives.spice").write_text(
            spice.library("primitive library", subcircuits))
        # the extractors take most of a minute each in the router, so the blocks are drawn side by side
        blocks = laid_out_blocks()
        with ProcessPoolExecutor(max_workers=min(len(blocks), os.cpu_count() or 1)) as pool:
            for done in [pool.submit(_views, block, block.netlist(), staging) for block in blocks]:
                done.result()
            # each monitor's top, round the blocks just drawn
            for done in [pool.submit(_top, configuration, staging) for configuration in configurations()
                         if tops]:
                done.result()

        # the monitors' subcircuits; the candidates of the study have no layout
        for configuration in [*configurations(), *candidates()]:
            monitor = configuration.monitor()
            (staging / "spice" / f"{monitor.cell_name}.spice").write_text(
                spice.library(f"{monitor.cell_name}, the {configuration.variant} monitor", [monitor.netlist()]))

        # nothing lands in the output folder unless every view was made
        out.mkdir(parents=True, exist_ok=True)
        for folder in ("gds", "spice", "lef"):
            target = out / folder
            if target.exists():
                shutil.rmtree(target)
            shutil.move(str(staging / folder), str(target))
            written += sorted(target.iterdir())
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--blocks", action="store_true",
                        help="the primitives and the blocks alone, without the monitors' tops")
    args = parser.parse_args(argv)
    try:
        written = build(args.out, tops=not args.blocks)
    except (KitError, ValueError) as error:
        # an AssemblyError or a RoutingError names the net or the port
        print(f"boxwell.build: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
