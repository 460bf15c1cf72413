"""The stage delay of the delay line's extracted layout against its schematic, both on the monitor's rail."""

from __future__ import annotations

import os
import sys

from delay import STEP_S, WINDOW_S, sources
from extracted import copy_beside
from monitor_bench import BenchError, Monitor, main, one

CELL = "delay_line"
PORTS = ("rail", "pulse", "delayed", "nbias", "meas", "meas_b", "vdd", "vss")
STAGES = 8


def bench(monitor: Monitor):
    copy = copy_beside(CELL, PORTS, monitor.setting.folder)

    # both copies run on the monitor's own rail, bias and mode nets, copied by ideal sources
    copied = ["brail rail_copy 0 v = v(xmon.rail)", "bnbias nbias_copy 0 v = v(xmon.nbias)",
              "bmeas meas_copy 0 v = v(xmon.meas)", "bmeas_b meas_b_copy 0 v = v(xmon.meas_b)",
              f".include {copy}"]
    for name, cell in (("xschematic", CELL), ("xextracted", f"{CELL}_extracted")):
        copied.append(f"{name} rail_copy pulse {name}_out nbias_copy meas_copy meas_b_copy vdd vss {cell}")
    control = ["op", *monitor.read_delvto(), "let rail_mv = 1000 * v(rail_copy)", "echo rail_mv $&rail_mv",
               f"tran {STEP_S:g} {WINDOW_S:g}", "let half = v(rail_copy)[0] / 2"]
    for name in ("xschematic", "xextracted"):
        control += [f"meas tran {name}_first when v({name}.tap1) = half rise=1",
                    f"meas tran {name}_last when v({name}.tap{STAGES}) = half rise=1",
                    f"let {name}_ns = 1e9 * ({name}_last - {name}_first) / {STAGES - 1}",
                    f"echo stage {name} $&{name}_ns"]
    deck = monitor.deck("extracted line bench: stage delay of the laid-out line against its schematic",
                        [*sources(), *copied], control)
    output = monitor.run(deck, "line_extracted")
    source = os.environ.get("SIGNOFF_CORNER") or str(monitor.setting.header)
    stages = {w[1]: float(w[2]) for w in (line.split() for line in output.splitlines())
              if w[:1] == ["stage"] and len(w) == 3}
    if sorted(stages) != ["xextracted", "xschematic"]:
        raise BenchError(f"{source}: read the stage delay of {sorted(stages)}, not of both lines")
    schematic, extracted = stages["xschematic"], stages["xextracted"]
    if schematic <= 0 or extracted <= 0:
        raise BenchError(f"{source}: stage delays {schematic} and {extracted} ns")
    rail = one(output, "rail_mv", source)
    notes = [f"rail {rail:.1f} mV; stage delay {schematic:.3f} ns from the schematic, "
             f"{extracted:.3f} ns from the extracted layout"]
    return [("schematic_ns", schematic), ("extracted_ns", extracted), ("ratio", extracted / schematic)], notes


if __name__ == "__main__":
    sys.exit(main(bench))
