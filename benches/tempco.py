"""Largest |d(Vout - |Vth|)/dT| between adjacent temperatures, at the corner's process."""

from __future__ import annotations

import sys

from monitor_bench import BenchError, Monitor, inputs, main, worst

TEMPERATURES_C = (-40, 0, 27, 85, 125)


def slopes(error_mv: dict[float, float]) -> dict[tuple[float, float], float]:
    temperatures = sorted(error_mv)
    return {(low, high): (error_mv[high] - error_mv[low]) / (high - low)
            for low, high in zip(temperatures, temperatures[1:])}


def bench(monitor: Monitor):
    control = ["op", *monitor.read_delvto(), *monitor.shift(0.0)]
    for temperature in TEMPERATURES_C:
        control += [f"option temp = {temperature}", "op", "let vout_mv = 1000 * v(vout)",
                    f"let ref_mv = {monitor.reference_vth()}",
                    f"echo temperature {temperature} $&vout_mv $&ref_mv"]
    deck = monitor.deck("tempco bench: Vout against the reference over temperature", inputs(), control)
    output = monitor.run(deck, "tempco")
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("temperature ")]
    if [float(row[0]) for row in rows] != list(TEMPERATURES_C):
        raise BenchError(f"{monitor.setting.netlist}: read {len(rows)} temperatures, not {len(TEMPERATURES_C)}")
    error = {float(t): float(v) - float(r) for t, v, r in rows}
    (low, high), value = worst(slopes(error), "tempco")
    notes = [f"{float(t):g} C: vout {float(v):.2f} mV, reference {float(r):.2f} mV, error {error[float(t)]:+.2f} mV"
             for t, v, r in rows]
    notes.append(f"worst interval {low:g} to {high:g} C: {value:+.4f} mV/C")
    return [("error_mv_per_c", abs(value))], notes


if __name__ == "__main__":
    sys.exit(main(bench))
