"""Prints each laid-out block's outline, gate area and outline-to-gate ratio, from its LEF and netlist."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..tech import joined_lines

# the outline shares of the plan's area budget, in um2 (design review R22), and the extractor's of each
# configuration, which leave the top wiring 650 um2 of the limit
SHARES = {"delay_line": 500.0, "mode_switches": 150.0, "follower": 200.0, "extractor_core": 1500.0,
          "extractor_always_on": 1500.0}


class OutlineError(ValueError):
    """A view that cannot be read."""


def lef_area(path: Path, cell: str) -> float:
    if not path.is_file():
        raise OutlineError(f"{cell}: no LEF at {path}")
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise OutlineError(f"{cell}: {path} has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if size is None:
        raise OutlineError(f"{cell}: the macro in {path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError as error:
        raise OutlineError(f"{cell}: the SIZE in {path} is not two numbers") from error
    if width <= 0 or height <= 0:
        raise OutlineError(f"{cell}: the SIZE in {path} is empty")
    return width * height


def _subcircuits(text: str, source: str) -> dict[str, list[list[str]]]:
    lines = joined_lines(text)
    found: dict[str, list[list[str]]] = {}
    current: str | None = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise OutlineError(f"{source}: a .subckt that opens inside another or has no name")
            current = words[1]
            found[current] = []
        elif head == ".ends":
            if current is None:
                raise OutlineError(f"{source}: an .ends with no .subckt")
            current = None
        elif head.startswith("x") and current is not None:
            found[current].append(words)
        else:
            raise OutlineError(f"{source}: an unread line: {line}")
    if current is not None:
        raise OutlineError(f"{source}: subcircuit {current} has no .ends")
    return found


def gate_figures(path: Path, cell: str) -> tuple[float, int]:
    """The sum of W x L over every kit device below cell, in um2, and the number of those devices."""
    if not path.is_file():
        raise OutlineError(f"{cell}: no netlist at {path}")
    circuits = _subcircuits(path.read_text(), str(path))
    if cell not in circuits:
        raise OutlineError(f"{cell}: {path} has no subcircuit {cell}")

    def count(name: str, depth: int) -> tuple[float, int]:
        if depth > 20:
            raise OutlineError(f"{cell}: subcircuits call themselves below {name}")
        total, devices = 0.0, 0
        for words in circuits[name]:
            values = dict(re.findall(r"\b([wl])=([-+0-9.eE]+)", " ".join(words[1:])))
            if values:
                if set(values) != {"w", "l"}:
                    raise OutlineError(f"{cell}: {words[0]} gives {sorted(values)}, not w and l")
                total += float(values["w"]) * float(values["l"])
                devices += 1
            elif words[-1] in circuits:
                area, inner = count(words[-1], depth + 1)
                total, devices = total + area, devices + inner
            else:
                raise OutlineError(f"{cell}: {words[0]} calls {words[-1]}, which the netlist does not hold")
        return total, devices

    total, devices = count(cell, 0)
    if total <= 0:
        raise OutlineError(f"{cell}: no gate area")
    return total, devices


def gate_area(path: Path, cell: str) -> float:
    """The sum of W x L over every kit device below cell, in um2."""
    return gate_figures(path, cell)[0]


def report(build: Path, cells: list[str]) -> tuple[list[str], bool]:
    lines = [f"{'block':20} {'outline_um2':>12} {'gate_um2':>9} {'ratio':>6} {'share_um2':>10}"]
    within = True
    for cell in cells:
        outline = lef_area(build / "lef" / f"{cell}.lef", cell)
        gates = gate_area(build / "spice" / f"{cell}.spice", cell)
        share = SHARES.get(cell)
        if share is None:
            raise OutlineError(f"{cell}: the plan gives the block no outline share")
        over = outline > share
        within = within and not over
        lines.append(f"{cell:20} {outline:12.2f} {gates:9.2f} {outline / gates:6.2f} {share:10.0f}"
                     + ("  over its share" if over else ""))
    return lines, within


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the build folder, with lef/ and spice/")
    parser.add_argument("cells", nargs="*", help="default: every laid-out block of the monitors")
    args = parser.parse_args(argv)
    cells = args.cells
    if not cells:
        from ..configurations import laid_out_blocks
        cells = [block.cell_name for block in laid_out_blocks()]
    try:
        lines, within = report(args.build, cells)
    except OutlineError as error:
        print(f"outline: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
