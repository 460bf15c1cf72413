"""Pictures of the monitors' top cells for the layout reference, drawn from the built GDS in the kit's layer
colours; `make pictures` writes doc/pictures/CELL.png."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .tech import KitError, pdk_root

# the metals, vias, wells and diffusion, so that the picture shows the placement, the straps and the routes
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "68/44", "69/20", "69/44", "70/20", "70/16",
         "235/4"}
WIDTH = 1200


def draw(gds: Path, cell: str, out: Path, width: int = WIDTH) -> None:
    properties = pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        raise KitError(f"the kit's layer properties are missing: {properties}")
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.active_cellview().layout()
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    view.active_cellview().cell = top
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    box = top.dbbox()
    view.zoom_box(box.enlarged(db.DVector(0.5, 0.5)))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, max(200, int(width * box.height() / box.width())))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            out = args.out_folder / f"{cell}.png"
            draw(args.gds_folder / f"{cell}.gds", cell, out)
            print(out)
    except (KitError, ValueError, FileNotFoundError) as error:
        print(f"boxwell.pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
