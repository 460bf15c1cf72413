"""The extracted netlist of a laid-out block, renamed so that it sits beside the block's schematic."""

from __future__ import annotations

import re
from pathlib import Path

from monitor_bench import BenchError

EXTRACTED = Path("build/extracted")
LAYOUTS = Path("build/gds")
# pex adds wiring capacitance only, so a settled level of the extracted copy moves only with the devices'
# source and drain areas; the runs so far differ by at most 0.042 mV
LEVEL_TOLERANCE_MV = 1.0


def renamed(text: str, source: str, cell: str, ports: tuple[str, ...]) -> str:
    """The extracted subcircuit under the name CELL_extracted."""
    header = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise BenchError(f"{source}: no subcircuit {cell}")
    if tuple(header.group(1).split()) != ports:
        raise BenchError(f"{source}: ports {header.group(1).split()}, not {list(ports)}")
    if not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{source}: no .ends")
    text = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_extracted", text, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\.ends)\s+{cell}\b", rf"\g<1> {cell}_extracted", text, flags=re.MULTILINE | re.IGNORECASE)


def copy_beside(cell: str, ports: tuple[str, ...], folder: Path, extracted: Path = EXTRACTED,
                layouts: Path = LAYOUTS) -> Path:
    """Writes the renamed netlist into the bench's folder; a missing netlist, or one older than its
    layout, fails."""
    netlist, layout = extracted / f"{cell}.spice", layouts / f"{cell}.gds"
    try:
        text = netlist.read_text()
        stale = netlist.stat().st_mtime < layout.stat().st_mtime
    except OSError as error:
        raise BenchError(f"{error.filename} cannot be read: run make extracted") from None
    if stale:
        raise BenchError(f"{netlist} is older than {layout}: run make extracted")
    copy = folder / f"{cell}_extracted.spice"
    copy.write_text(renamed(text, str(netlist), cell, ports))
    return copy


def check_levels(difference_mv: float, source: str, what: str) -> None:
    """Refuses an extracted copy whose settled levels stray from the schematic's."""
    if not difference_mv <= LEVEL_TOLERANCE_MV:
        raise BenchError(f"{source}: the extracted {what} is {difference_mv:.3f} mV from the schematic's, "
                         f"past {LEVEL_TOLERANCE_MV} mV")
