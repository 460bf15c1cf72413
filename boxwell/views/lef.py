from __future__ import annotations

import klayout.db as db

from .. import tech
from .gds import boundary


def _number(value: float) -> str:
    return f"{value:.3f}"


def _rect(box: db.DBox) -> str:
    return f"RECT {_number(box.left)} {_number(box.bottom)} {_number(box.right)} {_number(box.top)} ;"


def pins(cell: db.Cell, ports: tuple[str, ...] | None = None) -> dict[str, list[tuple[tech.Layer, db.DBox]]]:
    """Each label's pin shape, found under the label's text on the same metal. Given the ports, a label of
    another name names a net and is passed over, and a port without a pin is an error."""
    layout = cell.layout()
    found: dict[str, list[tuple[tech.Layer, db.DBox]]] = {}
    for metal, (label_layer, pin_layer) in tech.LABELS.items():
        label_index = layout.find_layer(label_layer.number, label_layer.datatype)
        pin_index = layout.find_layer(pin_layer.number, pin_layer.datatype)
        if label_index is None:
            continue
        shapes = [] if pin_index is None else [s.dbbox() for s in cell.shapes(pin_index).each()]
        for text in cell.shapes(label_index).each():
            if not text.is_text():
                continue
            if ports is not None and text.dtext.string not in ports:
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            under = [box for box in shapes if box.contains(point)]
            if len(under) != 1:
                raise ValueError(f"{cell.name}: label {text.dtext.string} has {len(under)} pin shapes under it")
            found.setdefault(text.dtext.string, []).append((metal, under[0]))
    if not found:
        raise ValueError(f"{cell.name}: no labelled pins")
    missing = [port for port in ports or () if port not in found]
    if missing:
        raise ValueError(f"{cell.name}: no pin for the ports {', '.join(missing)}")
    return found


def write_lef(cell: db.Cell, supplies: dict[str, str] | None = None, ports: tuple[str, ...] | None = None) -> str:
    supplies = supplies or {}
    layout = cell.layout()
    box = boundary(cell)
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise ValueError(f"{cell.name}: the boundary does not start at the origin")
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_number(box.width())} BY {_number(box.height())} ;",
    ]
    found = pins(cell, ports)
    pin_region = {metal: db.Region() for metal in tech.LEF_NAMES}
    for name in sorted(found):
        use = supplies.get(name, "SIGNAL")
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal, rect in found[name]:
            lines += [f"      LAYER {tech.LEF_NAMES[metal]} ;", f"        {_rect(rect)}"]
            pin_region[metal].insert(rect.to_itype(layout.dbu))
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    for metal, lef_name in tech.LEF_NAMES.items():
        index = layout.find_layer(metal.number, metal.datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged() - pin_region[metal]
        rects = sorted(region.decompose_trapezoids_to_region().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
        if not rects:
            continue
        lines.append(f"    LAYER {lef_name} ;")
        for polygon in rects:
            lines.append(f"      {_rect(polygon.bbox().to_dtype(layout.dbu))}")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
