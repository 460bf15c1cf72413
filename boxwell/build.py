"""Builds every view of the primitive library into a folder."""

from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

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


def build(out: Path) -> list[Path]:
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

        # the monitors are schematics, with the layouts of the blocks drawn so far beside them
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
    args = parser.parse_args(argv)
    try:
        written = build(args.out)
    except (KitError, ValueError) as error:
        print(f"boxwell.build: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
