"""Vout against the reference |Vth| at each DUT shift, and after release from stress mode."""

from __future__ import annotations

import os
import sys

from monitor_bench import (SHIFTS_MV, BenchError, Monitor, check_applied, check_reference, inputs, main, one,
                           values, worst)

RELEASE_S = 1e-6
WINDOW_S = 10e-6
# Vout must have stopped moving over the last microsecond of the window, to within a project bound
SETTLE_S = 1e-6
SETTLE_LIMIT_MV = 1.0
# a DUT under a tenth of its criterion current is a loop resting in its zero-current state, not a figure
STARTED_FRACTION = 0.1


def sources() -> list[str]:
    # ms is high for the operating points and rises at 1 us in the transient, from the stress state
    return inputs(ms=f"dc {{vdd}} pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 10e-9:g} {{vdd}})")


def check_settled(moving_mv: float, source: str) -> None:
    if not abs(moving_mv) <= SETTLE_LIMIT_MV:
        raise BenchError(f"{source}: vout moved {moving_mv:+.2f} mV over the last {SETTLE_S * 1e6:g} us of "
                         f"the window, so it had not settled")


def check_started(currents: dict[str, float], criterion: float, source: str) -> None:
    """Fails on a DUT current under STARTED_FRACTION of its criterion at any point, naming the corner."""
    corner = os.environ.get("SIGNOFF_CORNER", "a corner that signoff did not name")
    if not currents:
        raise BenchError(f"{source}: read no DUT current at {corner}")
    for point, current in currents.items():
        if not current >= STARTED_FRACTION * criterion:
            raise BenchError(f"{source}: the DUT carries {current * 1e9:.3g} nA {point} at {corner}, under "
                             f"{STARTED_FRACTION:g} of its criterion {criterion * 1e9:.1f} nA, so the loop rests "
                             f"at zero current")


def sweep_control(monitor: Monitor) -> list[str]:
    control = ["op", *monitor.read_delvto()]
    for shift in SHIFTS_MV:
        control += [*monitor.shift(shift), "op",
                    "let vout_mv = 1000 * v(vout)",
                    f"let ref_mv = {monitor.reference_vth()}",
                    f"let dut_id = @{monitor.dut.ngspice}[id]",
                    f"echo point {shift:g} $&vout_mv $&ref_mv $&dut_id"]
    return control


def read_sweep(monitor: Monitor, output: str) -> tuple[dict[float, float], dict[float, float]]:
    source = str(monitor.setting.netlist)
    points = [line.split()[1:] for line in output.splitlines() if line.startswith("point ")]
    if [float(point[0]) for point in points] != list(SHIFTS_MV):
        raise BenchError(f"{source}: read {len(points)} points of the shift sweep, not {len(SHIFTS_MV)}")
    vout = {float(shift): float(v) for shift, v, _, _ in points}
    reference = {float(shift): float(r) for shift, _, r, _ in points}
    # the kit's pfet gives its drain current with the sign of current into the drain
    check_started({f"at a shift of {shift} mV": abs(float(current)) for shift, _, _, current in points},
                  monitor.dut.criterion_current, source)
    applied = {float(words[1]): (float(words[2]), float(words[3]))
               for words in (line.split() for line in output.splitlines() if line.startswith("applied "))}
    if sorted(applied) != sorted(SHIFTS_MV):
        raise BenchError(f"{source}: read back {len(applied)} shifts, not {len(SHIFTS_MV)}")
    check_applied(applied, one(output, "dut_delvto", source), source, monitor.dut.name)
    check_reference(reference, source, monitor.dut.name)
    return vout, reference


def shift_sweep(monitor: Monitor, name: str, extra: list[str] | None = None):
    """Runs the shift sweep, then any further control lines, in one ngspice session."""
    control = sweep_control(monitor) + (extra or [])
    deck = monitor.deck(f"{name} bench: Vout and the reference |Vth| over the DUT shifts", sources(), control)
    output = monitor.run(deck, name)
    vout, reference = read_sweep(monitor, output)
    notes = [f"dut {monitor.dut.name} delvto {values(output, 'dut_delvto')[0]:.6g} V"]
    notes += [f"shift {shift:g} mV: vout {vout[shift]:.2f} mV, reference {reference[shift]:.2f} mV, "
              f"error {vout[shift] - reference[shift]:+.2f} mV" for shift in SHIFTS_MV]
    return vout, reference, notes, output


def bench(monitor: Monitor):
    release = [*monitor.shift(0.0),
               f"save all @{monitor.dut.ngspice}[id]",
               f"tran 10n {RELEASE_S + WINDOW_S + 0.1e-6:g}",
               f"meas tran released_id find @{monitor.dut.ngspice}[id] at={RELEASE_S + WINDOW_S:g}",
               "echo release_id $&released_id",
               f"meas tran released find v(vout) at={RELEASE_S + WINDOW_S:g}",
               f"meas tran before find v(vout) at={RELEASE_S + WINDOW_S - SETTLE_S:g}",
               "let released_mv = 1000 * released",
               "let moving_mv = 1000 * (released - before)",
               "echo release_mv $&released_mv",
               "echo moving_mv $&moving_mv"]
    vout, reference, notes, output = shift_sweep(monitor, "extract", release)
    source = str(monitor.setting.netlist)
    errors = {shift: vout[shift] - reference[shift] for shift in SHIFTS_MV}
    worst_shift, worst_error = worst(errors, "error")
    released = one(output, "release_mv", source)
    moving = one(output, "moving_mv", source)
    release_error = released - reference[0.0]
    check_started({"at the end of the window after release": abs(one(output, "release_id", source))},
                  monitor.dut.criterion_current, source)
    check_settled(moving, source)
    notes += [f"worst error at {worst_shift:g} mV: {worst_error:+.2f} mV",
              f"after release from stress mode: vout {released:.2f} mV, error {release_error:+.2f} mV, "
              f"moved {moving:+.2f} mV over the last {SETTLE_S * 1e6:g} us"]
    # worst_mv, release_mv and shift_error_mv, one at each shift in the sweep's order, keep the sign for the
    # study's tables; the row judges error_mv
    return [("error_mv", abs(worst_error)), ("error_mv", abs(release_error)), ("settle_mv", abs(moving)),
            ("worst_mv", worst_error), ("release_mv", release_error),
            *(("shift_error_mv", errors[shift]) for shift in SHIFTS_MV)], notes


if __name__ == "__main__":
    sys.exit(main(bench))
