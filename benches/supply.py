"""Static supply current in every mode and through both orders of the mode change, and the Vsg of the loop
and mirror pfets outside measure mode."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from monitor_bench import BenchError, Monitor, find_dut, flatten, inputs, main, one, parse

LOOP_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
LINE = "xline"
CUT_OFF_V = 0.6
# the project's own bounds outside measure mode, which no row of the specification holds: a loop or mirror
# pfet's gate at its source potential (design review R13), and the idle current of the mode table
LOOP_VSG_LIMIT_MV = 20.0
IDLE_LIMIT_NA = 50.0
DWELL_S = 10e-6
# copies drawn alike agree to the netlist's six digits, and a copy 0.1 % narrow moves vout by about 20 uV in
# weak inversion
COPIES = 2
WIDTH_TOLERANCE = 1e-3
SCHEMATIC = "build/spice/{top}.spice"
# (ms, en_b) at each dwell: en_b changes first into measure mode and back, then ms first
SEQUENCE = ((0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1))
STATIC = (("stress", 0, 1, 0), ("stress", 0, 1, 1), ("stress", 0, 0, 0), ("stress", 0, 0, 1),
          ("idle", 1, 1, 0), ("idle", 1, 1, 1))


def mode(ms: int, en_b: int) -> str:
    return "measure" if (ms, en_b) == (1, 0) else "idle" if ms else "stress"


def level(value: int) -> str:
    return "{vdd}" if value else "0"


def wave(levels: list[int]) -> str:
    points = [f"0 {level(levels[0])}"]
    for index in range(1, len(levels)):
        edge = index * DWELL_S
        points += [f"{edge:g} {level(levels[index - 1])}", f"{edge + 10e-9:g} {level(levels[index])}"]
    return "pwl(" + " ".join(points) + ")"


def stressing(vsg: list[tuple[str, str, float]]) -> tuple[tuple[str, str, float], tuple[str, str, float]]:
    """The largest Vsg in the sense that stresses a pfet (design review R13), and the largest in either sense."""
    if not vsg:
        raise BenchError("no Vsg to judge")
    return max(vsg, key=lambda item: item[2]), max(vsg, key=lambda item: abs(item[2]))


def copies(devices: list, dut) -> list:
    """M2 and M5, of the DUT's model with their gates on its drain, and M3 and M4, bulked on a net that M2 and
    M5 reach and with a terminal on it.

    A device's drain and source are the same diffusion turned round, and an extraction names them either way,
    so neither the search nor the grouping below reads which is which. A device with its drain on its own
    source carries no current, so the dummies at the ends of the copies' rows are left out.
    """
    kin = [device for device in devices if device.model == dut.model and device.name != dut.name
           and device.drain != device.source]
    feeding = [device for device in kin if device.gate == dut.drain]
    fed = {net for device in feeding for net in (device.drain, device.source)}
    returning = [device for device in kin if device.gate != dut.drain and device.bulk in fed
                 and device.bulk in (device.drain, device.source)]
    return feeding + returning


def copy_of(device) -> str:
    """The copy that an instance belongs to, its name without the _k that the generator gives each finger."""
    return re.sub(r"_\d+$", "", device.name)


def described(nets: tuple[str, ...], members: list) -> str:
    return f"the group on {' '.join(nets)} ({', '.join(device.name for device in members)})"


def copy_groups(found: list, dut, source: str) -> list[tuple[str, tuple[str, ...], list, tuple[str, ...], list]]:
    """For each net that copies with their gates on the DUT feed and that copies in its own well carry back:
    the net, the feeding group's four nets and devices, and the returning group's.

    A folded copy is several instances, and M2 and M5 share all four nets, as do M3 and M4, so the devices
    are grouped by their four nets (R28), drain and source taken as a pair. Each such net must be fed by exactly one group and carried back by
    exactly one. The sensor loop's M2 units also have their gates on the DUT but feed a net that no copy
    carries back, so they are judged with the loop and not counted here.
    """
    groups: dict[tuple, list] = {}
    for device in found:
        groups.setdefault((frozenset((device.drain, device.source)), device.gate, device.bulk), []).append(device)
    feeding = [key for key in groups if key[1] == dut.drain]
    carried = sorted({net for key in feeding for net in key[0]}
                     & {key[2] for key in groups if key[1] != dut.drain and key[2] in key[0]})
    if not carried:
        names = ", ".join(device.name for device in found) or "none"
        raise BenchError(f"{source}: no copy of the DUT's Vsg is carried back to a net of its own: {names}")

    def other(key: tuple, net: str) -> str:
        return next(name for name in key[0] if name != net)

    result = []
    for net in carried:
        into = [key for key in feeding if net in key[0]]
        back = [key for key in groups if key[1] != dut.drain and key[2] == net and net in key[0]]
        # each group is named drain, gate, source, bulk as the generator draws it: a feeding copy drains
        # into the net, and a returning one sources from it
        named = {key: (net, key[1], other(key, net), key[2]) for key in into}
        named.update({key: (other(key, net), key[1], net, key[2]) for key in back})
        for which, keys in (("feed", into), ("carry back", back)):
            if len(keys) != 1:
                listed = "; ".join(described(named[key], groups[key]) for key in keys)
                raise BenchError(f"{source}: {len(keys)} groups of copies {which} {net}, not one: {listed}")
        into_key, back_key = into[0], back[0]
        result.append((net, named[into_key], groups[into_key], named[back_key], groups[back_key]))
    return result


def check_copies(found: list, dut, source: str) -> None:
    """Each group that feeds or carries back a net holds exactly two copies' worth of width, its copies being
    equally wide.

    The copy width comes from the generator's own netlist, which names each finger after its copy (xm2_0 to
    xm2_3 for M2): the width summed over one name is that copy's width. The feeding group is not held equal
    to the returning one, because the loop candidates carry vout back on wider copies (32.2 um against 23 um).
    """
    for _, into, feeding, back, returning in copy_groups(found, dut, source):
        for nets, members in ((into, feeding), (back, returning)):
            check_group(nets, members, source)


def summed(members: list, source: str) -> float:
    total = 0.0
    for device in members:
        width = device.size("w")
        if not width > 0:
            raise BenchError(f"{source}: {device.name} has w={device.params['w']}, not a width")
        total += width
    return total


def check_against(found: list, dut, source: str, schematic: list, schematic_dut, schematic_source: str) -> None:
    """The copies of a netlist whose device names are not the generator's, such as Magic's extraction, held to
    the schematic's: as many carried nets, and each feeding and returning group of the same summed width
    within WIDTH_TOLERANCE, in the order of their widths. The schematic's groups are judged copy by copy."""
    check_copies(schematic, schematic_dut, schematic_source)
    want = sorted((summed(feeding, schematic_source), summed(returning, schematic_source))
                  for _, _, feeding, _, returning in copy_groups(schematic, schematic_dut, schematic_source))
    have = sorted(((summed(feeding, source), summed(returning, source)), (into, back, feeding, returning))
                  for _, into, feeding, back, returning in copy_groups(found, dut, source))
    if len(have) != len(want):
        raise BenchError(f"{source}: {len(have)} nets carried back by copies, the schematic has {len(want)}")
    for (widths, (into, back, feeding, returning)), expected in zip(have, want):
        for which, width, wanted, nets, members in (("feeding", widths[0], expected[0], into, feeding),
                                                    ("returning", widths[1], expected[1], back, returning)):
            if not math.isclose(width, wanted, rel_tol=WIDTH_TOLERANCE):
                raise BenchError(f"{source}: {described(nets, members)} holds {width:g} um of {which} copies, "
                                 f"the schematic {wanted:g} um")


def check_group(nets: tuple[str, ...], members: list, source: str) -> None:
    # the kit's w is the width of every finger of a line together, so nf adds nothing to the sum
    widths: dict[str, float] = {}
    for device in members:
        width = device.size("w")
        if not width > 0:
            raise BenchError(f"{source}: {device.name} has w={device.params['w']}, not a width")
        widths[copy_of(device)] = widths.get(copy_of(device), 0.0) + width
    copy = max(widths.values())
    total = sum(widths.values())
    listed = ", ".join(f"{name} {width:g} um" for name, width in widths.items())
    if not math.isclose(total, COPIES * copy, rel_tol=WIDTH_TOLERANCE):
        raise BenchError(f"{source}: {described(nets, members)} holds {total:g} um, not {COPIES} copies of "
                         f"{copy:g} um ({listed})")
    if not all(math.isclose(width, copy, rel_tol=WIDTH_TOLERANCE) for width in widths.values()):
        raise BenchError(f"{source}: the copies of {described(nets, members)} differ in width by more than "
                         f"{WIDTH_TOLERANCE:.1%}: {listed}")


def judge(loop_vsg_mv: float, idle_na: list[float]) -> None:
    """The project's own bounds outside measure mode; tests/test_outside_measure.py applies them."""
    if not loop_vsg_mv <= LOOP_VSG_LIMIT_MV:
        raise BenchError(f"a loop or mirror pfet has Vsg {loop_vsg_mv:.1f} mV outside measure mode, "
                         f"above {LOOP_VSG_LIMIT_MV:g} mV")
    if not idle_na or not max(idle_na) <= IDLE_LIMIT_NA:
        raise BenchError(f"idle current {max(idle_na, default=float('nan')):.1f} nA, above {IDLE_LIMIT_NA:g} nA")


def bench(monitor: Monitor):
    source = str(monitor.setting.netlist)
    devices = monitor.devices()
    # the copies are the DUT's own model, so the model alone does not find them
    found = copies(devices, monitor.dut)
    # the schematic that the generator wrote, by which an extracted netlist's copies are judged
    schematic_path = Path(SCHEMATIC.format(top=monitor.setting.top))
    try:
        schematic_text = schematic_path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the schematic {schematic_path}: {error}") from None
    schematic_dut = find_dut(schematic_text, str(schematic_path), monitor.setting.top)
    schematic = copies(flatten(parse(schematic_text, str(schematic_path)), monitor.setting.top,
                               str(schematic_path)), schematic_dut)
    check_against(found, monitor.dut, source, schematic, schematic_dut, str(schematic_path))
    loop = [device for device in devices if device.model == LOOP_MODEL] + found
    # the level shifter's load and the output gates are logic at vdd; their Vsg is printed and not judged
    logic = [device for device in devices if device.model != LOOP_MODEL and "pfet" in device.model
             and LINE in device.path]
    ms_levels = [ms for ms, _ in SEQUENCE]
    en_levels = [en_b for _, en_b in SEQUENCE]
    sources = inputs(ms=f"dc {{vdd}} {wave(ms_levels)}", en_b=f"dc 0 {wave(en_levels)}")

    control = ["op", "let vdd_now = v(vdd)", 'set vdd_now = "$&vdd_now"', *monitor.read_delvto()]
    for shift in (0.0, 50.0):
        control += [*monitor.shift(shift), "op", "let current = -i(vdd)", f"echo measure {shift:g} $&current"]
    control += monitor.shift(0.0)
    for name, ms, en_b, stress_b in STATIC:
        control += [f"alter vms dc = {'$vdd_now' if ms else 0}",
                    f"alter ven dc = {'$vdd_now' if en_b else 0}",
                    f"alter vstress dc = {'$vdd_now' if stress_b else 0}",
                    "op", "let current = -i(vdd)", f"echo static {name}_{ms}{en_b}{stress_b} $&current"]
        for device in loop:
            control += [f"let vsg = v({device.source}) - v({device.gate})",
                        f"echo vsg {name}_{ms}{en_b}{stress_b} {device.name} $&vsg"]
        for device in logic:
            control += [f"let vsg = v({device.source}) - v({device.gate})",
                        f"echo logic_vsg {name}_{ms}{en_b}{stress_b} {device.name} $&vsg"]
        for device in devices:
            control += [f"let id = @{device.ngspice}[id]", f"let vds = v({device.drain}) - v({device.source})",
                        f"echo leak {name}_{ms}{en_b}{stress_b} {device.name} $&id $&vds"]
    # the default tolerances leave hundreds of nA of solver noise in the supply current after a mode change
    control += ["alter vms dc = $vdd_now", "alter ven dc = 0", "alter vstress dc = 0",
                "option method=gear reltol=1e-5 abstol=1e-15",
                f"tran 20n {len(SEQUENCE) * DWELL_S:g}"]
    for index in range(len(SEQUENCE)):
        at = (index + 1) * DWELL_S - 0.1e-6
        control += [f"meas tran dwell_i find i(vdd) at={at:g}", "let current = -dwell_i",
                    f"meas tran dwell_v find v(vout) at={at:g}", "let vout_mv = 1000 * dwell_v",
                    f"echo dwell {index} $&current $&vout_mv"]
    deck = monitor.deck("supply bench: supply current in every mode and through both orders of change",
                        sources, control)
    output = monitor.run(deck, "supply")

    figures, notes = [], []
    measure = {float(words[1]): float(words[2]) for words in _lines(output, "measure")}
    if sorted(measure) != [0.0, 50.0]:
        raise BenchError(f"{source}: read {len(measure)} measure-mode currents, not 2")
    for shift, current in sorted(measure.items()):
        notes.append(f"measure mode, shift {shift:g} mV: {current * 1e6:.3f} uA")
        figures.append(("measure_ua", current * 1e6))
    static = {words[1]: float(words[2]) for words in _lines(output, "static")}
    if len(static) != len(STATIC):
        raise BenchError(f"{source}: read {len(static)} static states, not {len(STATIC)}")
    for state, current in static.items():
        notes.append(f"static {state} (ms en_b stress_b): {current * 1e9:.3f} nA")
        figures.append(("stress_na" if state.startswith("stress") else "idle_na", current * 1e9))
    dwells = [(int(words[1]), float(words[2]), float(words[3])) for words in _lines(output, "dwell")]
    if [index for index, _, _ in dwells] != list(range(len(SEQUENCE))):
        raise BenchError(f"{source}: read {len(dwells)} dwells of the mode sequence, not {len(SEQUENCE)}")
    # each dwell's current, 9.9 us after its change, is judged as well, so that an order of change that
    # leaves a path conducting fails
    measured = [vout for index, _, vout in dwells if mode(*SEQUENCE[index]) == "measure"]
    for index, current, vout in dwells:
        ms, en_b = SEQUENCE[index]
        which = mode(ms, en_b)
        notes.append(f"dwell {index} ms {ms} en_b {en_b} ({which}): {current * 1e9:.3f} nA at its end, "
                     f"vout {vout:.2f} mV")
        if which == "measure":
            figures.append(("measure_ua", current * 1e6))
        else:
            figures.append(("stress_na" if which == "stress" else "idle_na", current * 1e9))
    figures.append(("order_mv", max(measured) - min(measured)))
    vsg = [(words[1], words[2], float(words[3])) for words in _lines(output, "vsg")]
    if len(vsg) != len(STATIC) * len(loop):
        raise BenchError(f"{source}: read {len(vsg)} Vsg values, not {len(STATIC) * len(loop)}")
    stressed, farthest = stressing(vsg)
    notes += [f"vsg {state} {name}: {value * 1000:.3f} mV" for state, name, value in vsg]
    notes.append(f"largest Vsg of a loop or mirror pfet outside measure mode: {stressed[1]} in {stressed[0]}, "
                 f"{stressed[2] * 1000:.3f} mV; largest |Vsg|: {farthest[1]} in {farthest[0]}, "
                 f"{farthest[2] * 1000:.3f} mV")
    figures.append(("loop_vsg_mv", stressed[2] * 1000))
    logic_vsg = [(words[1], words[2], float(words[3])) for words in _lines(output, "logic_vsg")]
    if len(logic_vsg) != len(STATIC) * len(logic):
        raise BenchError(f"{source}: read {len(logic_vsg)} Vsg values of the line's logic, "
                         f"not {len(STATIC) * len(logic)}")
    notes += [f"vsg of line logic, not judged, {state} {name}: {value * 1000:.3f} mV"
              for state, name, value in logic_vsg]
    # the cut-offs, which hold at least half the supply across them outside measure mode (design review R4)
    leaks = [(words[1], words[2], float(words[3]), float(words[4])) for words in _lines(output, "leak")]
    if len(leaks) != len(STATIC) * len(devices):
        raise BenchError(f"{source}: read {len(leaks)} device currents, not {len(STATIC) * len(devices)}")
    for state in sorted({state for state, _, _, _ in leaks}):
        here = sorted((item for item in leaks if item[0] == state and abs(item[3]) >= CUT_OFF_V),
                      key=lambda item: -abs(item[2]))
        notes += [f"leak {state} {name}: {current * 1e12:+.1f} pA across {vds * 1000:+.1f} mV"
                  for _, name, current, vds in here]
    return figures, notes


def _lines(output: str, key: str) -> list[list[str]]:
    return [line.split() for line in output.splitlines() if line.split()[:1] == [key]]


if __name__ == "__main__":
    sys.exit(main(bench))
