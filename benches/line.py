"""|dVout/dVDD| on each 20 mV step from 1.14 V to 1.26 V, DUT unshifted."""

from __future__ import annotations

import sys

from monitor_bench import BenchError, Monitor, inputs, main, worst

SUPPLIES_V = (1.14, 1.16, 1.18, 1.20, 1.22, 1.24, 1.26)


def steps(vout_mv: dict[float, float]) -> dict[tuple[float, float], float]:
    supplies = sorted(vout_mv)
    return {(low, high): (vout_mv[high] - vout_mv[low]) / ((high - low) * 1000)
            for low, high in zip(supplies, supplies[1:])}


def bench(monitor: Monitor):
    control = ["op", *monitor.read_delvto()]
    for supply in SUPPLIES_V:
        control += [f"alter vdd dc = {supply}", "op", "let vout_mv = 1000 * v(vout)",
                    f"echo supply {supply} $&vout_mv"]
    deck = monitor.deck("line bench: Vout over the supply range", inputs(), control)
    output = monitor.run(deck, "line")
    points = {float(words[1]): float(words[2])
              for words in (line.split() for line in output.splitlines() if line.startswith("supply "))}
    if sorted(points) != list(SUPPLIES_V):
        raise BenchError(f"{monitor.setting.netlist}: read {len(points)} supply points, not {len(SUPPLIES_V)}")
    sensitivity = steps(points)
    (low, high), value = worst(sensitivity, "line sensitivity")
    notes = [f"vdd {supply:.2f} V: vout {points[supply]:.2f} mV" for supply in SUPPLIES_V]
    notes.append(f"worst step {low:.2f} to {high:.2f} V: {value:+.4f} mV/mV")
    return [("sensitivity", abs(value))], notes


if __name__ == "__main__":
    sys.exit(main(bench))
