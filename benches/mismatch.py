"""Signed Vout - |Vth| of one mismatch sample, DUT unshifted, the reference carrying the DUT's delvto."""

from __future__ import annotations

import sys

from monitor_bench import Monitor, inputs, main, one


def bench(monitor: Monitor):
    source = str(monitor.setting.netlist)
    control = ["op", *monitor.read_delvto(), *monitor.shift(0.0), "op",
               "let vout_mv = 1000 * v(vout)", f"let ref_mv = {monitor.reference_vth()}",
               "echo vout_mv $&vout_mv", "echo ref_mv $&ref_mv"]
    deck = monitor.deck("mismatch bench: one sample of Vout against the reference", inputs(), control)
    output = monitor.run(deck, "mismatch")
    delvto = one(output, "dut_delvto", source)
    vout, reference = one(output, "vout_mv", source), one(output, "ref_mv", source)
    notes = [f"dut {monitor.dut.name} delvto {delvto:.6g} V, vout {vout:.2f} mV, reference {reference:.2f} mV"]
    return [("offset_mv", vout - reference)], notes


if __name__ == "__main__":
    sys.exit(main(bench))
