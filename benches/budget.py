"""The error of Vout split into its causes at zero shift: the DUT current, leakage into the DUT's drain,
the DUT's own Vsd, and the copy from the DUT to vout."""

from __future__ import annotations

import sys

from monitor_bench import BenchError, Monitor, inputs, leaf, main, one

DIBL_MV_PER_MV = 0.16


def bench(monitor: Monitor):
    source = str(monitor.setting.netlist)
    dut = monitor.dut
    # the DUT current comes from the one nfet that joins the DUT's drain to vss, or to the drain of an nfet to vss
    # when the sink is cascoded
    nfets = [device for device in monitor.devices() if device.model.startswith("sky130_fd_pr__nfet")]
    grounded = {device.drain for device in nfets if device.source == "vss"}
    sinks = [device for device in nfets
             if device.drain == dut.drain and (device.source == "vss" or device.source in grounded)]
    # a folded sink is several fingers on the same four nets (design review R28); the sensor loop's start-up
    # injector also reaches the DUT's drain, and the sink is the one on nbias
    groups: dict[tuple[str, ...], list] = {}
    for device in sinks:
        groups.setdefault((device.drain, device.gate, device.source, device.bulk), []).append(device)
    if len(groups) > 1:
        groups = {nets: fingers for nets, fingers in groups.items() if leaf(nets[1]) == "nbias"}
    if len(groups) != 1:
        raise BenchError(f"{source}: needs one sink on {dut.drain}, found {len(groups)} groups of fingers")
    sink = " + ".join(f"@{device.ngspice}[id]" for device in next(iter(groups.values())))
    # a second reference at the DUT's own current, so the current's share is read on the kit device
    control = ["op", *monitor.read_delvto(), *monitor.shift(0.0),
               f"alter @m.xref2.m{dut.model}[delvto] = $&target", "op",
               f"let i_dut = @{dut.ngspice}[id]", f"let i_sink = {sink}",
               'set i_dut = "$&i_dut"', 'set i_sink = "$&i_sink"', "echo i_dut $i_dut", "echo i_sink $i_sink",
               "alter iref2 dc = $i_dut", "op",
               "let vout_mv = 1000 * v(vout)", f"let ref_mv = {monitor.reference_vth()}",
               "let at_dut_mv = 1000 * (v(vdd_ref) - v(ref2))",
               f"let vsg_mv = 1000 * (v({dut.source}) - v({dut.gate}))",
               f"let vsd_mv = 1000 * (v({dut.source}) - v({dut.drain}))",
               "echo vout_mv $&vout_mv", "echo ref_mv $&ref_mv",
               "echo at_dut_mv $&at_dut_mv", "echo vsg_mv $&vsg_mv", "echo vsd_mv $&vsd_mv"]
    deck = monitor.deck("budget bench: the error of vout split into its causes", inputs(), control)
    deck = deck.replace("\n.control\n", f"\niref2 ref2 vss {dut.criterion_current:.6e}\n"
                        f"{dut.line('xref2', 'ref2', 'ref2', 'vdd_ref', 'vdd_ref')}\n.control\n", 1)
    output = monitor.run(deck, "budget")
    read = {key: one(output, key, source) for key in
            ("i_dut", "i_sink", "vout_mv", "ref_mv", "at_dut_mv", "vsg_mv", "vsd_mv")}
    current = read["at_dut_mv"] - read["ref_mv"]
    copy = read["vout_mv"] - read["vsg_mv"]
    own_vsd = read["vsd_mv"] - read["vsg_mv"]
    leakage = read["i_dut"] - read["i_sink"]
    total = read["vout_mv"] - read["ref_mv"]
    notes = [f"dut current {read['i_dut'] * 1e9:.1f} nA against {dut.criterion_current * 1e9:.1f} nA "
             f"({(read['i_dut'] / dut.criterion_current - 1) * 100:+.1f} %), sink {read['i_sink'] * 1e9:.1f} nA",
             f"error {total:+.2f} mV: dut current {current:+.2f} mV, copy to vout {copy:+.2f} mV, "
             f"rest {total - current - copy:+.2f} mV",
             f"dut Vsd - Vsg {own_vsd:+.3f} mV, at most {abs(own_vsd) * DIBL_MV_PER_MV:.3f} mV through DIBL",
             f"leakage into the dut drain {leakage * 1e12:+.1f} pA"]
    figures = [("current_mv", current), ("copy_mv", copy), ("vsd_minus_vsg_mv", own_vsd),
               ("current_pct", (read["i_dut"] / dut.criterion_current - 1) * 100),
               ("leakage_pa", leakage * 1e12)]
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(bench))
