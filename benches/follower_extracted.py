"""The follower's extracted layout against its schematic: the rail over a sweep of vout in measure mode."""

from __future__ import annotations

import os
import sys

from extracted import check_levels, copy_beside
from monitor_bench import BenchError, Monitor, main, one, run

CELL = "follower"
PORTS = ("vout", "rail", "nbias", "meas", "meas_b", "vdd", "vss")
VOUTS = (0.4, 0.5, 0.6, 0.7, 0.8)
# nbias from a diode of the sink's own size, at a round current
BIAS_A = 2e-6
COPIES = ("schematic", "extracted")


def rising(values: list[float]) -> bool:
    return len(values) > 1 and all(later > earlier for earlier, later in zip(values, values[1:]))


def bench(monitor: Monitor):
    copy = copy_beside(CELL, PORTS, monitor.setting.folder)
    lines = [f".include {copy}", "vdd vdd 0 {vdd}", "vss vss 0 0", "vmeas meas 0 {vdd}", "vmeas_b meas_b 0 0",
             f"vvout vout 0 {VOUTS[0]:g}", f"ibias vdd nbias {BIAS_A:g}",
             "xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1"]
    for name in COPIES:
        cell = CELL if name == "schematic" else f"{CELL}_extracted"
        lines.append(f"x{name} vout {name}_rail nbias meas meas_b vdd vss {cell}")
    step = VOUTS[1] - VOUTS[0]
    # the sweep runs half a step past the last point, which find at= needs inside it
    control = [f"dc vvout {VOUTS[0]:g} {VOUTS[-1] + step / 2:g} {step / 2:g}"]
    for name in COPIES:
        for k, vout in enumerate(VOUTS):
            control += [f"meas dc m_{name}_{k} find v({name}_rail) at={vout:g}", f"echo {name}_{k} $&m_{name}_{k}"]
    deck = "\n".join(["* extracted follower against its schematic", f".include {monitor.setting.header}",
                      f".include {monitor.setting.netlist}", *lines, ".control", "set noaskquit",
                      "set num_threads=1", *control, ".endc", ".end", ""])
    output = run(deck, monitor.setting.folder, "follower_extracted")
    source = os.environ.get("SIGNOFF_CORNER") or str(monitor.setting.header)
    rails = {name: [one(output, f"{name}_{k}", source) for k in range(len(VOUTS))] for name in COPIES}
    for name in COPIES:
        if not rising(rails[name]):
            raise BenchError(f"{source}: the {name} rail does not rise with vout: {rails[name]}")
    difference = max(abs(a - b) for a, b in zip(rails["schematic"], rails["extracted"]))
    check_levels(1000 * difference, source, "rail")
    middle = VOUTS.index(0.6)
    notes = [f"rail at vout = {vout:g} V: {a:.4f} V (schematic), {b:.4f} V (extracted)"
             for vout, a, b in zip(VOUTS, rails["schematic"], rails["extracted"])]
    return [("difference_mv", 1000 * difference), ("schematic_rail_v", rails["schematic"][middle]),
            ("extracted_rail_v", rails["extracted"][middle])], notes


if __name__ == "__main__":
    sys.exit(main(bench))
