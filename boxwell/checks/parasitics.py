"""How far wire resistance moves the monitor's figures: one run on the capacitance-only extraction against one on
the resistance-and-capacitance extraction of the same monitor, figure by figure and corner by corner.

Each bound is the largest move that the monitor study allows resistance (section "Resistance"): the error at
every DUT shift, every step's aging gain, the line sensitivity and the delay at the least and the greatest
shift. A figure present in one run and not in the other, or a corner that one run covers and the other does
not, is an error that names the corner and the figure, never a pass.

    python -m boxwell.checks.parasitics CAPACITANCE.csv RESISTANCE.csv
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..study_tables import TableError, Value, read_values


@dataclass(frozen=True)
class Bound:
    row: str                 # the study's row, as signoff's values.csv names it
    limit: float             # the move must stay below this
    unit: str
    relative: bool = False   # the move in percent of the capacitance-only figure


BOUNDS = (
    Bound("shift_error", 0.3, "mV"),
    Bound("aging_gain", 0.003, "V/V"),
    Bound("line_sensitivity", 0.01, "mV/mV"),
    Bound("delay_zero", 1.0, "%", relative=True),
    Bound("delay_full", 1.0, "%", relative=True),
)
CORNERS = ("tt_27", "ss_m40", "ff_125")


@dataclass(frozen=True)
class Moved:
    bound: Bound
    corner: str
    index: int               # the figure's place among the row's values at the corner, from 1
    capacitance: float
    resistance: float

    @property
    def moved(self) -> float:
        change = abs(self.resistance - self.capacitance)
        return 100 * change / abs(self.capacitance) if self.bound.relative else change

    @property
    def over(self) -> bool:
        return self.moved >= self.bound.limit

    def line(self) -> str:
        verdict = "over" if self.over else "within"
        return (f"{self.bound.row} {self.index} at {self.corner}: {self.capacitance:.6g} with capacitance, "
                f"{self.resistance:.6g} with resistance, moved {self.moved:.4g} {self.bound.unit}, "
                f"{verdict} {self.bound.limit:g} {self.bound.unit}")


def _plain(values: list[Value], row: str) -> dict[str, list[float]]:
    """The values of one row at each corner, in the order the bench printed them, at the corner's own supply."""
    found: dict[str, list[float]] = {}
    for value in values:
        if value.row == row and value.vdd is None and value.sample is None and value.sigma is None:
            found.setdefault(value.corner, []).append(value.value)
    return found


def compare(capacitance: list[Value], resistance: list[Value], names: tuple[str, str] = ("capacitance",
            "resistance"), corners: tuple[str, ...] = CORNERS, bounds: tuple[Bound, ...] = BOUNDS) -> list[Moved]:
    """Every figure of every bound's row at every corner, paired in order; fails where the runs differ in what
    they hold, or where either lacks one of the corners."""
    moves = []
    for bound in bounds:
        pair = (_plain(capacitance, bound.row), _plain(resistance, bound.row))
        for name, found in zip(names, pair):
            for corner in corners:
                if corner not in found:
                    raise TableError(f"{name}: no {bound.row} at {corner}")
        for side in (0, 1):
            name, found, other = names[side], pair[side], pair[1 - side]
            extra = sorted(set(found) - set(other))
            if extra:
                raise TableError(f"{name}: {bound.row} at {extra[0]}, which {names[1 - side]} does not cover")
        for corner in corners:
            low, high = pair[0][corner], pair[1][corner]
            if len(low) != len(high):
                raise TableError(f"{bound.row} at {corner}: {len(low)} values in {names[0]}, "
                                 f"{len(high)} in {names[1]}")
            for index, (c, r) in enumerate(zip(low, high), start=1):
                if bound.relative and c == 0:
                    raise TableError(f"{names[0]}: {bound.row} {index} at {corner} is zero, so a move in "
                                     f"{bound.unit} has no meaning")
                moves.append(Moved(bound, corner, index, c, r))
    return moves


def greatest(moves: list[Moved], row: str, corner: str) -> Moved:
    """The largest move of one row at one corner."""
    found = [move for move in moves if move.bound.row == row and move.corner == corner]
    if not found:
        raise TableError(f"no {row} at {corner}")
    return max(found, key=lambda move: move.moved)


def pending_rows(moves: list[Moved], variant: str) -> set[str]:
    """The signoff/pending rows that the moves over their bounds call for, one for each row and corner."""
    return {f"boxwell:parasitics:{variant}:{move.bound.row}:{move.corner}" for move in moves if move.over}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boxwell.checks.parasitics", description=__doc__.split("\n\n")[0])
    parser.add_argument("capacitance", type=Path, help="values.csv of the run on the capacitance-only extraction")
    parser.add_argument("resistance", type=Path, help="values.csv of the run on the extraction with resistance")
    args = parser.parse_args(argv)
    try:
        moves = compare(read_values(args.capacitance), read_values(args.resistance),
                        (str(args.capacitance), str(args.resistance)))
    except TableError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    for move in moves:
        print(move.line())
    over = [move for move in moves if move.over]
    for move in over:
        print(f"parasitics: {move.line()}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
