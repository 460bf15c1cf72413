"""The mode switches' extracted layout against their schematic, through the decoder's four input states."""

from __future__ import annotations

import os
import sys

from extracted import check_levels, copy_beside
from monitor_bench import BenchError, Monitor, main, one, run

CELL = "mode_switches"
PORTS = ("ms", "en_b", "stress_b", "dut_gate", "dut_drain", "meas", "meas_b", "vdd", "vss")
# (ms, en_b): stress with the extractor disabled, stress, measure, idle; each change moves one pin
STATES = ((0, 1), (0, 0), (1, 0), (1, 1))
MEASURE = 2
DWELL_S = 100e-9
EDGE_S = 1e-9
STRESS_B_V = 0.3
# the DUT's nodes are loaded so that each switch shows: the drain through 1 Mohm to 0.6 V, the gate
# through 10 Mohm to vss
DRAIN_LOAD = ("1meg", 0.6)
GATE_LOAD = "10meg"
COPIES = ("schematic", "extracted")
NODES = ("meas", "meas_b", "gate", "drain")
# a level that the logic must reach, and the largest step of a closed switch or an on pull-up
LOGIC_FRACTION = 0.1
SWITCH_V = 0.02


def pwl(levels: list[int]) -> str:
    points = ["0", "{%d*vdd}" % levels[0]]
    for k, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        start = k * DWELL_S
        points += [f"{start:g}", "{%d*vdd}" % before, f"{start + EDGE_S:g}", "{%d*vdd}" % after]
    return f"pwl({' '.join(points)})"


def expected(state: tuple[int, int], vdd: float, levels: dict[str, float]) -> list[str]:
    """What is wrong with one copy's levels in one state, if anything."""
    ms, en_b = state
    measure = ms == 1 and en_b == 0
    problems = []
    for node, high in (("meas", measure), ("meas_b", not measure)):
        target = vdd if high else 0.0
        if abs(levels[node] - target) > LOGIC_FRACTION * vdd:
            problems.append(f"{node} at {levels[node]:.3f} V, not {target:.2f} V")
    gate, drain = levels["gate"], levels["drain"]
    if measure:
        if abs(gate - drain) > SWITCH_V:
            problems.append(f"gate {gate:.3f} V and drain {drain:.3f} V not joined")
    else:
        if drain < vdd - SWITCH_V:
            problems.append(f"drain at {drain:.3f} V, not pulled to vdd")
        target = STRESS_B_V if ms == 0 else vdd
        if abs(gate - target) > SWITCH_V:
            problems.append(f"gate at {gate:.3f} V, not {target:.2f} V")
    return problems


def bench(monitor: Monitor):
    copy = copy_beside(CELL, PORTS, monitor.setting.folder)
    ms = pwl([state[0] for state in STATES])
    en_b = pwl([state[1] for state in STATES])
    lines = [f".include {copy}", "vdd vdd 0 {vdd}", "vss vss 0 0", f"vms ms 0 {ms}", f"ven en_b 0 {en_b}",
             f"vstress stress_b 0 {STRESS_B_V:g}", f"vbias bias 0 {DRAIN_LOAD[1]:g}"]
    for name in COPIES:
        cell = CELL if name == "schematic" else f"{CELL}_extracted"
        lines += [f"x{name} ms en_b stress_b {name}_gate {name}_drain {name}_meas {name}_meas_b vdd vss {cell}",
                  f"r{name}_drain {name}_drain bias {DRAIN_LOAD[0]}",
                  f"r{name}_gate {name}_gate 0 {GATE_LOAD}"]
    end = len(STATES) * DWELL_S
    control = [f"tran {EDGE_S / 10:g} {end:g}", "let half = v(vdd)[0] / 2", "let supply = v(vdd)[0]",
               "echo supply $&supply", f"meas tran ms_rise when v(ms) = half rise=1"]
    for name in COPIES:
        control += [f"meas tran {name}_rise when v({name}_meas) = half rise=1",
                    f"let {name}_delay_ns = 1e9 * ({name}_rise - ms_rise)",
                    f"echo {name}_delay_ns $&{name}_delay_ns"]
        for k in range(len(STATES)):
            at = (k + 0.9) * DWELL_S
            for node in NODES:
                control += [f"meas tran m_{name}_{node}_{k} find v({name}_{node}) at={at:g}",
                            f"echo {name}_{node}_{k} $&m_{name}_{node}_{k}"]
    deck = "\n".join([f"* extracted mode switches against their schematic",
                      f".include {monitor.setting.header}", f".include {monitor.setting.netlist}", *lines,
                      ".control", "set noaskquit", "set num_threads=1", *control, ".endc", ".end", ""])
    output = run(deck, monitor.setting.folder, "switches_extracted")
    source = os.environ.get("SIGNOFF_CORNER") or str(monitor.setting.header)
    vdd = one(output, "supply", source)
    read = {(name, node, k): one(output, f"{name}_{node}_{k}", source)
            for name in COPIES for node in NODES for k in range(len(STATES))}
    for name in COPIES:
        for k, state in enumerate(STATES):
            problems = expected(state, vdd, {node: read[(name, node, k)] for node in NODES})
            if problems:
                raise BenchError(f"{source}: the {name} copy at ms = {state[0]}, en_b = {state[1]}: "
                                 + "; ".join(problems))
    difference = max(abs(read[("schematic", node, k)] - read[("extracted", node, k)])
                     for node in NODES for k in range(len(STATES)))
    check_levels(1000 * difference, source, "switches' levels")
    delays = {name: one(output, f"{name}_delay_ns", source) for name in COPIES}
    if min(delays.values()) <= 0:
        raise BenchError(f"{source}: meas delays {delays}")
    notes = [f"vdd {vdd:.3f} V; the four states hold in both copies; meas rises {delays['schematic']:.3f} ns "
             f"(schematic) and {delays['extracted']:.3f} ns (extracted) after ms"]
    return [("difference_mv", 1000 * difference), ("schematic_delay_ns", delays["schematic"]),
            ("extracted_delay_ns", delays["extracted"]), ("ratio", delays["extracted"] / delays["schematic"])], notes


if __name__ == "__main__":
    sys.exit(main(bench))
