"""The 8-stage delay against the DUT shift, and its change over the supply range at zero shift."""

from __future__ import annotations

import os
import sys

from monitor_bench import SHIFTS_MV, BenchError, Monitor, inputs, main, one

SUPPLIES_V = (1.14, 1.26)
PULSE_AT_S = 10e-9
EDGE_S = 0.1e-9
WINDOW_S = 600e-9
# the output edge falls within one time step, so the step bounds the error of each delay
STEP_S = 0.2e-9
# the time base that the counter reads the delay against, one DLL tap
TAP_NS = 2.5
# a transient ends once delayed has passed this share of the supply, just after its half-supply crossing
STOP_SHARE = 0.8
# KLU factors the resistance extraction's matrix about three times as fast as Sparse 1.3. With its default
# pivrel of 1e-3 the loose pivots took up to 10 Newton iterations a step at ss -40 C and moved delays by up
# to 0.4 ns, while with 0.01 the delays match Sparse's. Every op of this deck ends in gmin stepping, so
# noopiter skips the plain Newton iterations that fail first.
OPTIONS = ".options klu pivrel=0.01 noopiter"


def sources() -> list[str]:
    # the pulse is a logic input, so it swings to the supply under test; the ramp's corners are breakpoints,
    # so the time step lands on both ends of the edge
    return [*inputs(pulse=None), f"vedge edge 0 pwl(0 0 {PULSE_AT_S:g} 0 {PULSE_AT_S + EDGE_S:g} 1)",
            "bpulse pulse 0 v = v(vdd) * v(edge)"]


def case(label: str, stop: str) -> list[str]:
    """A transient from the operating point that ends once delayed has risen past stop volts, the point read
    at its start, and the delay on the rising edge if the pulse got through."""
    return [f"stop when v(delayed) > {stop}",
            f"tran {STEP_S:g} {WINDOW_S:g}",
            "delete all",
            "let ref_mv = 1000 * (v(vdd_ref)[0] - v(ref)[0])",
            "let vout_mv = 1000 * v(vout)[0]",
            f"echo point {label} $&ref_mv $&vout_mv",
            "let half = v(vdd)[0] / 2",
            "if v(delayed)[length(v(delayed)) - 1] < half",
            f"  echo missed {label}",
            "else",
            "  meas tran delay_s trig v(pulse) val=half rise=1 targ v(delayed) val=half rise=1",
            "  let delay_ns = 1e9 * delay_s",
            f"  echo delay {label} $&delay_ns",
            "end"]


def least_squares(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """Slope and intercept of the straight line through the points."""
    n = len(xs)
    if n < 2 or len(ys) != n:
        raise BenchError(f"cannot fit a line through {n} points")
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("cannot fit a line through points at one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def figures(delay_ns: dict[float, float], vth_mv: dict[float, float], supply_ns: dict[float, float]):
    """The four delay figures from the shift sweep and the two supplies, and the delay at the least and the
    greatest shift."""
    shifts = sorted(delay_ns)
    if shifts != sorted(SHIFTS_MV) or sorted(vth_mv) != shifts:
        raise BenchError(f"need the delay and |Vth| at shifts {list(SHIFTS_MV)}, got {shifts} and {sorted(vth_mv)}")
    if sorted(supply_ns) != sorted(SUPPLIES_V):
        raise BenchError(f"need the delay at {list(SUPPLIES_V)} V, got {sorted(supply_ns)}")
    delays = [delay_ns[s] for s in shifts]
    monotonic = int(all(high > low for low, high in zip(delays, delays[1:])))
    span = delays[-1] - delays[0]
    if span == 0:
        raise BenchError("the delay does not move over the shift sweep")
    slope, intercept = least_squares([vth_mv[s] for s in shifts], delays)
    residual = max(abs(d - (slope * vth_mv[s] + intercept)) for s, d in zip(shifts, delays))
    per_shift, _ = least_squares(shifts, delays)
    low, high = min(SUPPLIES_V), max(SUPPLIES_V)
    supply_change = (supply_ns[high] - supply_ns[low]) / ((high - low) * 1000)
    if per_shift == 0:
        raise BenchError("the delay has no slope against the shift")
    return [("monotonic", monotonic),
            ("fit_residual_pct", 100 * residual / abs(span)),
            ("line_mv_per_mv", abs(supply_change / per_shift)),
            ("taps_per_sweep", span / TAP_NS),
            ("delay_zero_ns", delay_ns[shifts[0]]),
            ("delay_full_ns", delay_ns[shifts[-1]])]


def bench(monitor: Monitor):
    source = str(monitor.setting.netlist)
    where = os.environ.get("SIGNOFF_CORNER") or str(monitor.setting.header)
    # the stop level is carried on as a variable, since the first op's plot is left behind
    control = ["op", *monitor.read_delvto(), f"let stop_v = {STOP_SHARE:g} * v(vdd)", 'set stop_v = "$&stop_v"']
    for shift in SHIFTS_MV:
        control += [*monitor.shift(shift), *case(f"sweep {shift:g}", "$stop_v")]
    control += monitor.shift(0.0)
    for supply in SUPPLIES_V:
        control += [f"alter vdd dc = {supply}", *case(f"supply {supply:g}", f"{STOP_SHARE * supply:g}")]
    deck = monitor.deck("delay bench: the pulse through the delay line over the DUT shifts and the supply",
                        [OPTIONS, *sources()], control)
    output = monitor.run(deck, "delay")
    one(output, "dut_delvto", source)
    delay_ns, vth_mv, supply_ns, notes = readings(output, source, where)
    return figures(delay_ns, vth_mv, supply_ns), notes


def readings(output: str, source: str, where: str):
    """The delays over the shift sweep, the reference |Vth| at each shift and the delays at the two supplies
    that a run of the deck echoed, with a note for each."""
    rows = [line.split() for line in output.splitlines()]
    missed = [words for words in rows if words[:1] == ["missed"]]
    if missed:
        kind, value = missed[0][1], missed[0][2]
        case_name = f"a shift of {value} mV" if kind == "sweep" else f"zero shift and vdd {value} V"
        raise BenchError(f"{where}: the pulse did not reach delayed within {WINDOW_S * 1e9:g} ns at {case_name}")
    try:
        delays = {(w[1], float(w[2])): float(w[3]) for w in rows if w[:1] == ["delay"] and len(w) == 4}
        points = {(w[1], float(w[2])): (float(w[3]), float(w[4])) for w in rows if w[:1] == ["point"] and len(w) == 5}
    except ValueError as error:
        raise BenchError(f"{source}: cannot read the run's output: {error}") from None
    expected = [("sweep", s) for s in SHIFTS_MV] + [("supply", v) for v in SUPPLIES_V]
    if sorted(delays) != sorted(expected) or sorted(points) != sorted(expected):
        raise BenchError(f"{source}: read {len(delays)} delays and {len(points)} points, not {len(expected)}")
    delay_ns = {s: delays[("sweep", s)] for s in SHIFTS_MV}
    vth_mv = {s: points[("sweep", s)][0] for s in SHIFTS_MV}
    supply_ns = {v: delays[("supply", v)] for v in SUPPLIES_V}
    notes = [f"shift {s:g} mV: delay {delays[('sweep', s)]:.3f} ns, reference {points[('sweep', s)][0]:.2f} mV, "
             f"vout {points[('sweep', s)][1]:.2f} mV" for s in SHIFTS_MV]
    notes += [f"zero shift, vdd {v:g} V: delay {delays[('supply', v)]:.3f} ns, vout {points[('supply', v)][1]:.2f} mV"
              for v in SUPPLIES_V]
    return delay_ns, vth_mv, supply_ns, notes


if __name__ == "__main__":
    sys.exit(main(bench))
