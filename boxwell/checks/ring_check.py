"""Requires every device of a layout to sit inside a closed guard ring of its own well's tap."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import tech

# a ring whose contacts leave more than this much of it uncontacted is not tied all round
CONTACT_REACH = 1.0


class RingCheckError(ValueError):
    """A layout that cannot be checked at all."""


@dataclass(frozen=True)
class Ring:
    kind: str                  # "n" for n-tap, "p" for p-tap
    tap: db.Polygon
    holes: tuple[db.Region, ...]


def _region(layout: db.Layout, cell: db.Cell, layer: tech.Layer) -> db.Region:
    index = layout.find_layer(layer.number, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _name(kind: str, gate: db.Polygon, dbu: float) -> str:
    box = gate.bbox()
    return f"{kind}fet at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def _inner_point(polygon: db.Polygon, dbu: float) -> db.DPoint:
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    centre = piece.bbox().center()
    return db.DPoint(centre.x * dbu, centre.y * dbu)


def load(path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise RingCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path} cannot be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingCheckError(f"{path} holds no cell {cell_name}")
    return layout, cell


def _nets(layout: db.Layout, cell: db.Cell) -> tuple[db.LayoutToNetlist, db.Region]:
    """Connectivity from tap up to met2, with the labels of li, met1 and met2 naming the nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(source: tech.Layer, name: str) -> db.Region:
        index = layout.find_layer(source.number, source.datatype)
        if index is None:
            index = layout.layer(source.number, source.datatype)
        return l2n.make_layer(index, name)

    stack = [layer(tech.TAP, "tap"), layer(tech.LICON, "licon"), layer(tech.LI, "li"), layer(tech.MCON, "mcon"),
             layer(tech.MET1, "met1"), layer(tech.VIA1, "via1"), layer(tech.MET2, "met2")]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    for metal, label in ((stack[2], tech.LI_LABEL), (stack[4], tech.MET1_LABEL), (stack[6], tech.MET2_LABEL)):
        index = layout.find_layer(label.number, label.datatype)
        if index is not None:
            l2n.connect(metal, l2n.make_text_layer(index, f"{label.name}"))
    l2n.extract_netlist()
    return l2n, stack[0]


Supplies = dict[tuple[str, "str | None"], set[str]]


def check(path: Path, cell_name: str, supplies: Supplies) -> tuple[int, list[str]]:
    """Returns the number of devices and a problem for each device without a proper ring.

    `supplies` gives, for a device's polarity ("p" or "n") and flavour ("standard", "lvt" or "native"),
    the nets that its ring may carry; a flavour of None stands for every flavour of that polarity.
    """
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    diff = _region(layout, cell, tech.DIFF)
    poly = _region(layout, cell, tech.POLY)
    tap = _region(layout, cell, tech.TAP)
    nsdm = _region(layout, cell, tech.NSDM)
    psdm = _region(layout, cell, tech.PSDM)
    nwell = _region(layout, cell, tech.NWELL)
    li = _region(layout, cell, tech.LI)
    licon = _region(layout, cell, tech.LICON)
    lvtn = _region(layout, cell, tech.LVTN)
    lvid = _region(layout, cell, tech.LVID)

    gates = (diff & poly).merged()
    if gates.is_empty():
        raise RingCheckError(f"{cell_name} holds no device")

    rings: list[Ring] = []
    for kind, implant in (("n", nsdm), ("p", psdm)):
        for polygon in (tap & implant).merged().each():
            holes = tuple(db.Region(db.Polygon(list(polygon.each_point_hole(k)))) for k in range(polygon.holes()))
            rings.append(Ring(kind, polygon, holes))
    l2n, tap_layer = _nets(layout, cell)

    problems: list[str] = []
    for gate in gates.each():
        gate_region = db.Region(gate)
        if not (gate_region - psdm).is_empty() and not (gate_region - nsdm).is_empty():
            problems.append(f"{_name('?', gate, dbu)}: its gate is under neither implant")
            continue
        kind = "p" if (gate_region - psdm).is_empty() else "n"
        name = _name(kind, gate, dbu)
        wells = nwell.interacting(gate_region)
        if kind == "p" and not (gate_region - nwell).is_empty():
            problems.append(f"{name}: sits in no N-well")
            continue
        if kind == "n" and not wells.is_empty():
            problems.append(f"{name}: sits in an N-well, not on the substrate")
            continue
        marked = "native" if not gate_region.inside(lvid).is_empty() else (
            "lvt" if not gate_region.inside(lvtn).is_empty() else "standard")
        nets = supplies.get((kind, marked), supplies.get((kind, None)))
        if nets is None:
            problems.append(f"{name}: the block has no {marked} {kind}fet to take its ring's net from")
            continue
        found = _ring_problem(kind, gate_region, rings, wells, nwell, li, licon, l2n, tap_layer, nets, dbu)
        if found:
            problems.append(f"{name}: {found}")
    return gates.count(), problems


def _ring_problem(kind, gate, rings, wells, nwell, li, licon, l2n, tap_layer, nets, dbu) -> str | None:
    """None when a closed, contacted ring of the device's tap on one of its supplies encloses it."""
    wanted = "n" if kind == "p" else "p"
    around = [ring for ring in rings if any(not gate.inside(hole).is_empty() for hole in ring.holes)]
    own = [ring for ring in around if ring.kind == wanted]
    if not own:
        near = [ring for ring in rings if ring.kind == wanted and ring.tap.bbox().contains(gate.bbox().center())]
        if near:
            return f"its {wanted}-tap ring is open"
        article = "an" if around and around[0].kind == "n" else "a"
        other = f", only {article} {around[0].kind}-tap ring" if around else ""
        return f"no {wanted}-tap ring is drawn round it{other}"
    reasons = []
    for ring in own:
        tap = db.Region(ring.tap)
        if wanted == "n" and not (tap - wells).is_empty():
            reasons.append("its n-tap ring is not inside its N-well")
            continue
        if wanted == "p" and not (tap & nwell).is_empty():
            reasons.append("its p-tap ring lies in an N-well")
            continue
        covered = (li & tap).merged()
        closed = any(not gate.inside(db.Region(db.Polygon(list(p.each_point_hole(k))))).is_empty()
                     for p in covered.each() for k in range(p.holes()))
        if not closed:
            reasons.append("the li of its ring is open")
            continue
        contacts = licon & tap
        reach = int(round(CONTACT_REACH / dbu))
        if contacts.is_empty() or not (tap - contacts.sized(reach)).is_empty():
            reasons.append(f"its ring has stretches more than {CONTACT_REACH:g} um from a licon")
            continue
        net = l2n.probe_net(tap_layer, _inner_point(ring.tap, dbu))
        label = (net.name if net is not None else "") or ""
        names = set(label.split(",")) - {""}
        if len(names) > 1:
            reasons.append(f"its ring's net carries several labels, {sorted(names)}")
            continue
        if not names & nets:
            reasons.append(f"its ring carries {sorted(names) or 'no label'}, not one of {sorted(nets)}")
            continue
        return None
    return reasons[0]


def block_supplies(block) -> Supplies:
    """The bulk nets of a block's devices of each polarity and flavour, which their rings carry."""
    supplies: Supplies = {}
    for device in block.devices():
        kind = device.device.kind
        supplies.setdefault((kind.polarity, kind.flavour), set()).add(device.bulk)
    return supplies


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="a GDS file, or with --blocks the folder of the block GDS files")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--nwell", default="", help="nets that an N-well ring may carry, comma separated")
    parser.add_argument("--psub", default="", help="nets that a substrate ring may carry, comma separated")
    parser.add_argument("--blocks", action="store_true",
                        help="check every laid-out block of the monitors, its rings' nets taken from its devices")
    args = parser.parse_args(argv)
    if args.blocks:
        from ..configurations import laid_out_blocks
        jobs = [(args.gds / f"{block.cell_name}.gds", block.cell_name, block_supplies(block))
                for block in laid_out_blocks()]
    elif args.cell and args.nwell and args.psub:
        jobs = [(args.gds, args.cell, {("p", None): set(args.nwell.split(",")) - {""},
                                       ("n", None): set(args.psub.split(",")) - {""}})]
    else:
        parser.error("give a cell with --nwell and --psub, or --blocks")
    failed = False
    for path, cell, supplies in jobs:
        try:
            count, problems = check(path, cell, supplies)
        except RingCheckError as error:
            print(f"ring check: {error}", file=sys.stderr)
            return 2
        for problem in problems:
            print(f"{cell}: {problem}")
        print(f"ring check {cell}: {count} devices, {len(problems)} without a proper ring")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
