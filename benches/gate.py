"""Gate area of the extractor, its bias included, and of the whole monitor, from the netlist under test."""

from __future__ import annotations

import sys
from pathlib import Path

from monitor_bench import BenchError, Monitor, main, parse

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxwell.checks.outline import OutlineError, gate_figures  # noqa: E402

EXTRACTOR = "xextractor"


def extractor_cell(text: str, source: str, top: str) -> str:
    cells = parse(text, source)
    if top.lower() not in cells:
        raise BenchError(f"{source}: no subcircuit {top}")
    calls = [line.split() for line in cells[top.lower()].lines if line.split()[0].lower() == EXTRACTOR]
    if len(calls) != 1:
        raise BenchError(f"{source}: {top} calls {EXTRACTOR} {len(calls)} times, not once")
    return calls[0][-1].lower()


def bench(monitor: Monitor):
    source = str(monitor.setting.netlist)
    cell = extractor_cell(monitor.setting.netlist_text(), source, monitor.setting.top)
    try:
        extractor, devices = gate_figures(monitor.setting.netlist, cell)
        whole, _ = gate_figures(monitor.setting.netlist, monitor.setting.top.lower())
    except OutlineError as error:
        raise BenchError(str(error)) from None
    notes = [f"{cell}: {devices} devices, {extractor:.2f} um2 of gate; {monitor.setting.top}: {whole:.2f} um2"]
    return [("extractor_um2", extractor), ("monitor_um2", whole)], notes


if __name__ == "__main__":
    sys.exit(main(bench))
