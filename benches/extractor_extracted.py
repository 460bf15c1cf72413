"""The extractor's extracted layout against its schematic: Vout and the DUT current in measure mode."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

from extract import check_started
from extracted import EXTRACTED, LAYOUTS, copy_beside
from monitor_bench import (DELVTO_TOLERANCE_MV, DUT_GATE, DUT_MODEL, BenchError, Monitor, Placed, flatten, leaf,
                           main, parse, run)

TOP_PREFIX = "nbti_monitor_"
PORTS = ("dut_gate", "dut_drain", "vout", "nbias", "meas", "meas_b", "vdd", "vss")
SHIFTS_MV = (0.0, 50.0)
COPIES = ("schematic", "extracted")
VOUT_LIMIT_MV = 1.0
CURRENT_LIMIT_PCT = 1.0
# the transmission gate that joins the DUT's gate to its drain in measure mode (en_switch of mode_switches)
SWITCH = "cmos_switch"


def extractor_cell(top: str) -> str:
    variant = top.removeprefix(TOP_PREFIX)
    if variant in ("", top):
        raise BenchError(f"{top}: not a monitor top, so no extractor cell follows from its name")
    return f"extractor_{variant}"


def find_dut(text: str, source: str, cell: str, instance: str) -> Placed:
    """The DUT under one copy, found by its gate net, since the extraction renumbers the devices."""
    devices = flatten(parse(text, source), cell, source, instance)

    # with parasitics = "rc" a net's pieces are NET__*
    matches = [device for device in devices
               if device.model == DUT_MODEL and leaf(device.gate).split("__")[0] == DUT_GATE]
    if len(matches) != 1:
        found = ", ".join(device.name for device in matches) or "none"
        raise BenchError(f"{source}: needs exactly one {DUT_MODEL} with its gate on {DUT_GATE} in {cell}, "
                         f"found {len(matches)} ({found})")
    return matches[0]


def compare(schematic: dict[float, tuple[float, float]], extracted: dict[float, tuple[float, float]],
            corner: str) -> tuple[float, float]:
    """The largest Vout difference in mV and DUT current difference in % of the schematic's, over the shifts.

    Each copy gives (vout_mv, dut_current_a) at each shift. Past either bound the bench fails.
    """
    if sorted(schematic) != sorted(extracted) or not schematic:
        raise BenchError(f"{corner}: shifts {sorted(schematic)} of the schematic and {sorted(extracted)} of "
                         f"the extracted copy")
    vout_mv, current_pct = 0.0, 0.0
    for shift in sorted(schematic):
        (schematic_mv, schematic_a), (extracted_mv, extracted_a) = schematic[shift], extracted[shift]
        if not abs(schematic_a) > 0:
            raise BenchError(f"{corner}: the schematic DUT carries {schematic_a} A at a shift of {shift:g} mV")
        difference_mv = abs(extracted_mv - schematic_mv)
        difference_pct = 100 * abs(abs(extracted_a) - abs(schematic_a)) / abs(schematic_a)
        if not difference_mv <= VOUT_LIMIT_MV:
            raise BenchError(f"{corner}: the extracted Vout is {difference_mv:.3f} mV from the schematic's at a "
                             f"shift of {shift:g} mV, past {VOUT_LIMIT_MV:g} mV")
        if not difference_pct <= CURRENT_LIMIT_PCT:
            raise BenchError(f"{corner}: the extracted DUT current is {difference_pct:.3f} % from the "
                             f"schematic's at a shift of {shift:g} mV, past {CURRENT_LIMIT_PCT:g} %")
        vout_mv, current_pct = max(vout_mv, difference_mv), max(current_pct, difference_pct)
    return vout_mv, current_pct


def control(duts: dict[str, Placed]) -> list[str]:
    # each DUT is set to its own delvto minus the shift by alter, since the kit drops delvto on an instance
    # line (design review R1)
    lines = ["op"]
    for name, dut in duts.items():
        lines += [f"let {name}_delvto = @{dut.ngspice}[delvto]", f'set {name}_delvto = "$&{name}_delvto"',
                  f"echo delvto {name} ${name}_delvto"]
    for shift in SHIFTS_MV:
        for name, dut in duts.items():
            lines += [f"let target = ${name}_delvto - {shift / 1000:.6f}", f"alter @{dut.ngspice}[delvto] = $&target"]
        lines.append("op")
        for name, dut in duts.items():
            lines += [f"let vout_mv = 1000 * v({name}_vout)", f"let dut_id = @{dut.ngspice}[id]",
                      f"let dut_now = @{dut.ngspice}[delvto]",
                      f"echo point {shift:g} {name} $&vout_mv $&dut_id $&dut_now"]
    return lines


def read_points(output: str, source: str) -> tuple[dict[str, float], dict[str, dict[float, tuple[float, float]]]]:
    """Each copy's own delvto, and its (vout_mv, dut_current_a) at each shift after checking the shift took."""
    own = {words[1]: float(words[2]) for words in (line.split() for line in output.splitlines())
           if words[:1] == ["delvto"] and len(words) == 3}
    if sorted(own) != sorted(COPIES):
        raise BenchError(f"{source}: read the own delvto of {sorted(own)}, not of both copies")
    points: dict[str, dict[float, tuple[float, float]]] = {name: {} for name in COPIES}
    for words in (line.split() for line in output.splitlines()):
        if words[:1] != ["point"] or len(words) != 6 or words[2] not in points:
            continue
        shift, name, vout_mv, current, delvto = float(words[1]), words[2], *map(float, words[3:])
        target = own[name] - shift / 1000
        if not math.isfinite(delvto) or abs(delvto - target) * 1000 > DELVTO_TOLERANCE_MV:
            raise BenchError(f"{source}: the {name} DUT reads delvto {delvto:.6g} V at a shift of {shift:g} mV, "
                             f"not {target:.6g} V, so the shift was not applied")
        points[name][shift] = (vout_mv, current)
    for name in COPIES:
        if sorted(points[name]) != sorted(SHIFTS_MV):
            raise BenchError(f"{source}: read the {name} copy at shifts {sorted(points[name])}, not {list(SHIFTS_MV)}")
    return own, points


def bench(monitor: Monitor, extracted: Path = EXTRACTED, layouts: Path = LAYOUTS):
    cell = extractor_cell(monitor.setting.top)
    copy = copy_beside(cell, PORTS, monitor.setting.folder, extracted, layouts)
    schematic_text = monitor.setting.netlist_text()
    duts = {"schematic": find_dut(schematic_text, str(monitor.setting.netlist), cell, "xschematic"),
            "extracted": find_dut(schematic_text + "\n" + copy.read_text(), str(copy), f"{cell}_extracted",
                                  "xextracted")}

    # measure mode: each DUT's gate is joined to its drain by the schematic's transmission gate, closed by meas
    # and meas_b as the decoder closes it. The pull-ups and the stress switch are open in measure mode and are
    # left out.
    lines = [f".include {copy}", "vdd vdd 0 {vdd}", "vss vss 0 0", "vmeas meas 0 {vdd}", "vmeas_b meas_b 0 0"]
    for name in COPIES:
        subcircuit = cell if name == "schematic" else f"{cell}_extracted"
        lines += [f"x{name} {name}_gate {name}_drain {name}_vout {name}_nbias meas meas_b vdd vss {subcircuit}",
                  f"x{name}_switch {name}_drain {name}_gate meas meas_b vdd vss {SWITCH}"]
    deck = "\n".join([f"* extracted {cell} against its schematic", f".include {monitor.setting.header}",
                      f".include {monitor.setting.netlist}", *lines, ".control", "set noaskquit",
                      "set num_threads=1", *control(duts), ".endc", ".end", ""])
    output = run(deck, monitor.setting.folder, "extractor_extracted")

    corner = os.environ.get("SIGNOFF_CORNER", "a corner that signoff did not name")
    own, points = read_points(output, f"{corner}: {cell}")
    check_started({f"in the {name} copy at a shift of {shift:g} mV": abs(current)
                   for name in COPIES for shift, (_, current) in points[name].items()},
                  duts["schematic"].criterion_current, cell)
    vout_mv, current_pct = compare(points["schematic"], points["extracted"], f"{corner}: {cell}")

    notes = [f"{cell}: {name} DUT {duts[name].name}, delvto {own[name]:.6g} V" for name in COPIES]
    for shift in SHIFTS_MV:
        (schematic_mv, schematic_a), (extracted_mv, extracted_a) = (points[name][shift] for name in COPIES)
        notes.append(f"shift {shift:g} mV: vout {schematic_mv:.2f} mV (schematic), {extracted_mv:.2f} mV "
                     f"(extracted); DUT {abs(schematic_a) * 1e9:.2f} nA (schematic), "
                     f"{abs(extracted_a) * 1e9:.2f} nA (extracted)")
    figures = [("difference_mv", vout_mv), ("current_difference_pct", current_pct)]
    figures += [(f"{name}_vout_mv", points[name][0.0][0]) for name in COPIES]
    return figures, notes


if __name__ == "__main__":
    sys.exit(main(bench))
