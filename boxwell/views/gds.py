from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import tech


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def boundary(cell: db.Cell) -> db.DBox:
    index = cell.layout().find_layer(tech.BOUNDARY.number, tech.BOUNDARY.datatype)
    if index is None:
        raise ValueError(f"{cell.name}: no boundary drawn")
    box = cell.dbbox_per_layer(index)
    if box.empty():
        raise ValueError(f"{cell.name}: no boundary drawn")
    return box


def normalise(cell: db.Cell) -> None:
    box = boundary(cell)
    cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))


def write(cell: db.Cell, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)
