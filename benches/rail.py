"""The follower's rail, the ramp current of a stage and the split of the measure-mode supply current, at
shifts of 0 and 50 mV."""

from __future__ import annotations

import re
import sys

from delay import WINDOW_S, sources
from monitor_bench import BenchError, Monitor, main, one

RAIL = "xmon.rail"


def device(devices: list, suffix: str, source: str):
    found = [placed for placed in devices if placed.name.endswith(suffix)]
    if len(found) != 1:
        raise BenchError(f"{source}: needs one device named *{suffix}, found {len(found)}")
    return found[0]


def bench(monitor: Monitor):
    source = str(monitor.setting.netlist)
    devices = monitor.devices()
    follower = device(devices, ".xfollower.xmf", source)
    starve = device(devices, ".xline.xstage1.xnstarve", source)
    line = [placed for placed in devices if ".xline." in placed.name
            and re.search(r"\.x(feed|load\d)$", placed.name)]
    if len(line) != 9:
        raise BenchError(f"{source}: needs the load bias and eight detector loads, found {len(line)}")
    # the line's bias and detector loads hang on the rail, so their current is part of the follower's
    control = ["op", *monitor.read_delvto()]
    for shift in (0.0, 50.0):
        control += [*monitor.shift(shift), "op",
                    "let total = -i(vdd)", f"let follower = @{follower.ngspice}[id]",
                    "let line = " + " + ".join(f"abs(@{placed.ngspice}[id])" for placed in line),
                    f"echo point {shift:g} $&v(vout) $&v({RAIL}) $&total $&follower $&line"]
    # the ramp of the first stage halfway down, and the level at which its detector lets the tap rise
    control += [*monitor.shift(0.0), f"save v(pulse) v({RAIL}) v(xmon.xline.ramp1) v(xmon.xline.tap1) "
                f"@{starve.ngspice}[id]", f"tran 0.2n {WINDOW_S:g}",
                f"let tenth = v({RAIL})[0] / 10",
                "meas tran fired find v(xmon.xline.ramp1) when v(xmon.xline.tap1) = tenth rise=1",
                "let middle = (v(xmon.xline.ramp1)[0] + fired) / 2",
                f"meas tran ramp_a find @{starve.ngspice}[id] when v(xmon.xline.ramp1) = middle fall=1",
                "echo tap_fired $&fired", "echo ramp_current $&ramp_a"]
    deck = monitor.deck("rail bench: the follower's rail, the ramp current and the measure-mode current",
                        sources(), control)
    output = monitor.run(deck, "rail")
    points = {float(w[1]): [float(x) for x in w[2:]] for w in (l.split() for l in output.splitlines())
              if w[:1] == ["point"]}
    if sorted(points) != [0.0, 50.0]:
        raise BenchError(f"{source}: read {len(points)} operating points, not 2")
    (vout0, rail0, total, follower_a, line_a), (vout50, rail50, *_) = points[0.0], points[50.0]
    fired, ramp_a = one(output, "tap_fired", source), one(output, "ramp_current", source)
    notes = [f"shift {s:g} mV: vout {p[0] * 1000:.1f} mV, rail {p[1] * 1000:.1f} mV, supply {p[2] * 1e6:.3f} uA, "
             f"follower {p[3] * 1e6:.3f} uA, of which the line draws {p[4] * 1e6:.3f} uA"
             for s, p in sorted(points.items())]
    notes.append(f"tap 1 passes a tenth of the rail with its ramp at {fired * 1000:.1f} mV; "
                 f"ramp current {ramp_a * 1e6:.3f} uA")
    figures = [("vf_mv", rail0 * 1000), ("follower_gain", (rail50 - rail0) / (vout50 - vout0)),
               ("margin_mv", (rail0 - fired) * 1000), ("ramp_ua", ramp_a * 1e6),
               ("total_ua", total * 1e6), ("follower_ua", follower_a * 1e6), ("line_ua", line_a * 1e6),
               ("rest_ua", (total - follower_a) * 1e6)]
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(bench))
