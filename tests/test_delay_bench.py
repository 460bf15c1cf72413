import re
import sys

import pytest

from boxwell.configurations import configurations
from tests.conftest import ROOT
from tests.test_monitor_bench import kit_header

sys.path.insert(0, str(ROOT / "benches"))

import delay  # noqa: E402
import monitor_bench  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

SHIFTS = (0.0, 10.0, 25.0, 40.0, 50.0)
# the core DUT's reference moves about 0.8 mV per mV of shift
VTH = {s: 650.0 + 0.8 * s for s in SHIFTS}


def straight(start=100.0, per_mv=0.2):
    return {s: start + per_mv * s for s in SHIFTS}


def figure(figures, name):
    return dict(figures)[name]


def test_straight_delay_has_no_residual_and_its_taps():
    figures = delay.figures(straight(), VTH, {1.14: 100.0, 1.26: 100.0})
    assert figure(figures, "monotonic") == 1
    assert figure(figures, "fit_residual_pct") == pytest.approx(0.0, abs=1e-9)
    assert figure(figures, "line_mv_per_mv") == pytest.approx(0.0, abs=1e-9)
    assert figure(figures, "taps_per_sweep") == pytest.approx(10.0 / 2.5)


def test_the_delays_are_those_at_zero_and_the_greatest_shift():
    # a sweep handed over in falling order of shift gives the same two delays
    sweep = dict(reversed(list(straight(start=40.0, per_mv=0.3).items())))
    figures = delay.figures(sweep, VTH, {1.14: 40.0, 1.26: 40.0})
    assert figure(figures, "delay_zero_ns") == pytest.approx(40.0)
    assert figure(figures, "delay_full_ns") == pytest.approx(55.0)


@pytest.mark.parametrize("supplies", [{1.14: 100.0, 1.26: 109.6}, {1.14: 109.6, 1.26: 100.0}])
def test_line_figure_is_the_supply_change_over_the_slope_against_the_shift(supplies):
    # 9.6 ns over 120 mV against 0.2 ns per mV of shift: 0.4 mV/mV in either sense
    figures = delay.figures(straight(), VTH, supplies)
    assert figure(figures, "line_mv_per_mv") == pytest.approx(0.4)


def test_line_figure_just_past_the_limit():
    figures = delay.figures(straight(), VTH, {1.14: 100.0, 1.26: 109.7})
    assert figure(figures, "line_mv_per_mv") > 0.4


def test_line_figure_grows_as_the_slope_falls():
    steep = delay.figures(straight(per_mv=0.2), VTH, {1.14: 100.0, 1.26: 104.0})
    shallow = delay.figures(straight(per_mv=0.1), VTH, {1.14: 100.0, 1.26: 104.0})
    assert figure(shallow, "line_mv_per_mv") == pytest.approx(2 * figure(steep, "line_mv_per_mv"))


@pytest.mark.parametrize("dip", [10.0, 25.0, 40.0])
def test_a_step_that_falls_is_not_monotonic(dip):
    delays = straight()
    before = SHIFTS[SHIFTS.index(dip) - 1]
    delays[dip] = delays[before] - 0.1
    assert figure(delay.figures(delays, VTH, {1.14: 100.0, 1.26: 100.0}), "monotonic") == 0


def test_a_flat_step_is_not_monotonic():
    delays = straight()
    delays[25.0] = delays[10.0]
    assert figure(delay.figures(delays, VTH, {1.14: 100.0, 1.26: 100.0}), "monotonic") == 0


def test_a_falling_delay_is_not_monotonic_and_keeps_its_figures():
    delays = {s: 100.0 - 0.2 * s for s in SHIFTS}
    figures = delay.figures(delays, VTH, {1.14: 100.0, 1.26: 100.0})
    assert figure(figures, "monotonic") == 0
    assert figure(figures, "taps_per_sweep") == pytest.approx(-4.0)


@pytest.mark.parametrize("where", [0.0, 25.0, 50.0])
def test_fit_residual_is_the_largest_in_percent_of_the_span(where):
    delays = straight()
    delays[where] += 0.3
    # a 0.3 ns bump on a 10 ns span; the fit takes part of it, so the residual is under 3 %
    residual = figure(delay.figures(delays, VTH, {1.14: 100.0, 1.26: 100.0}), "fit_residual_pct")
    assert 1.0 < residual < 3.0


def test_fit_residual_of_a_bent_delay_against_a_hand_calculation():
    # the line takes 0.1 ns/mV whole; the fit of 0.004 x^2 (0, 0.4, 2.5, 6.4, 10 ns) has a slope of
    # 340 / 1700 = 0.2 and an intercept of 3.86 - 0.2 x 25 = -1.14, so the largest residual is
    # 2.5 - 3.86 = -1.36 ns at 25 mV, on a span of 15 ns
    delays = {s: 100.0 + 0.1 * s + 0.004 * s * s for s in SHIFTS}
    residual = figure(delay.figures(delays, {s: s for s in SHIFTS}, {1.14: 100.0, 1.26: 100.0}),
                      "fit_residual_pct")
    assert residual == pytest.approx(100 * 1.36 / 15.0, rel=1e-6)


@pytest.mark.parametrize("missing", ["shift", "supply", "vth"])
def test_missing_points_fail(missing):
    delays, vth, supplies = straight(), dict(VTH), {1.14: 100.0, 1.26: 100.0}
    {"shift": delays, "supply": supplies, "vth": vth}[missing].popitem()
    with pytest.raises(BenchError):
        delay.figures(delays, vth, supplies)


def test_delay_that_does_not_move_fails():
    with pytest.raises(BenchError, match="does not move"):
        delay.figures({s: 100.0 for s in SHIFTS}, VTH, {1.14: 100.0, 1.26: 100.0})


def test_pulse_that_never_arrives_fails_with_the_corner_and_the_shift(tmp_path, monkeypatch, capsys):
    text = configurations()[0].monitor().netlist()
    # the level shifter's nfet is tied off, so delayed never rises
    broken = text.replace("Xshift_n shifted tap8 vss vss", "Xshift_n shifted vss vss vss")
    assert broken != text
    (tmp_path / "cells.spice").write_text(broken)
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    status = monitor_bench.main(delay.bench, ["nbti_monitor_core"])
    out, err = capsys.readouterr()
    assert status == 1 and " = " not in out
    assert "nokit_corner" in err and "a shift of 0 mV" in err and "did not reach delayed" in err


def edge_case(folder, level, stop="0.96"):
    """One case of the bench on sources alone: pulse at 10 ns, delayed rising at 100 ns to level volts and
    held there, vout moving after the start."""
    lines = ["vdd vdd 0 1.2", "vdd_ref vdd_ref 0 1.2", "vref ref 0 0.55", "vout vout 0 pwl(0 0.65 50n 0.9)",
             "vpulse pulse 0 pwl(0 0 10n 0 10.1n 1.2)", f"vdelayed delayed 0 pwl(0 0 100n 0 101n {level})",
             ".control", "set noaskquit", *delay.case("sweep 0", stop),
             "let end_ns = 1e9 * time[length(time) - 1]", "echo end $&end_ns", ".endc"]
    out = run_deck(folder, "edge", lines)
    end = float(re.search(r"^end (\S+)", out, re.M).group(1))
    return out, end


def echoed_delay(out):
    found = re.findall(r"^delay sweep 0 (\S+)", out, re.M)
    return float(found[0]) if found else None


@pytest.mark.parametrize("level", [0.97, 1.2])
def test_a_transient_ends_once_delayed_passes_the_stop_level(tmp_path, level):
    out, end = edge_case(tmp_path, level)
    assert end < 102.0
    # the half-supply crossing lies inside the ramp from 100 to 101 ns
    assert echoed_delay(out) == pytest.approx(100.0 + 0.6 / level - 10.05, abs=0.01)


def test_a_delayed_held_just_under_the_stop_level_runs_the_whole_window(tmp_path):
    out, end = edge_case(tmp_path, 0.95)
    assert end == pytest.approx(delay.WINDOW_S * 1e9)
    assert echoed_delay(out) == pytest.approx(100.0 + 0.6 / 0.95 - 10.05, abs=0.01)


@pytest.mark.parametrize("level, missed", [(0.59, True), (0.61, False)])
def test_a_delayed_that_stays_under_half_the_supply_is_missed(tmp_path, level, missed):
    out, end = edge_case(tmp_path, level)
    assert end == pytest.approx(delay.WINDOW_S * 1e9)
    assert bool(re.search(r"^missed sweep 0$", out, re.M)) == missed
    assert (echoed_delay(out) is None) == missed


def test_the_point_is_read_at_the_start_of_the_transient(tmp_path):
    out, _ = edge_case(tmp_path, 1.2)
    assert re.search(r"^point sweep 0 650 650$", out, re.M)


def test_each_supply_stops_at_its_own_share(tmp_path):
    # at 1.14 V the stop lies at 0.912 V, so delayed held at 0.95 V ends the transient that 0.96 V would not
    out, end = edge_case(tmp_path, 0.95, stop=f"{delay.STOP_SHARE * 1.14:g}")
    assert end < 102.0


def bench_output(shifts=SHIFTS, supplies=(1.14, 1.26)):
    lines = [f"point sweep {s:g} {650 + 0.8 * s} 649.5\ndelay sweep {s:g} {100 + 0.2 * s}" for s in shifts]
    lines += [f"point supply {v:g} 650 649.5\ndelay supply {v:g} 100.5" for v in supplies]
    return "\n".join(lines) + "\n"


def test_readings_of_a_whole_run():
    delays, vth, supplies, notes = delay.readings(bench_output(), "deck", "tt_27")
    assert delays[50.0] == pytest.approx(110.0) and vth[50.0] == pytest.approx(690.0)
    assert supplies == {1.14: 100.5, 1.26: 100.5} and len(notes) == 7


@pytest.mark.parametrize("output", [bench_output(shifts=SHIFTS[:-1]), bench_output(supplies=(1.14,)), "",
                                    bench_output().replace("delay sweep 25 105", "delay sweep 25"),
                                    bench_output().replace("delay sweep 25 105", "delay sweep 25 1o5")])
def test_readings_of_a_cut_or_garbled_run_fail(output):
    with pytest.raises(BenchError):
        delay.readings(output, "deck", "tt_27")


def test_readings_of_a_missed_case_name_it():
    with pytest.raises(BenchError, match="zero shift and vdd 1.26 V"):
        delay.readings(bench_output() + "missed supply 1.26\n", "deck", "tt_27")


def run_deck(folder, name, lines):
    import os
    import subprocess
    (folder / f"{name}.sp").write_text("\n".join([f"* {name}", *lines, ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_every_ramp_discharges_with_the_pulse_held_high_at_ff_125(tmp_path):
    # the pull-ups' leakage once held every ramp at 88 mV here, and with mismatch stalled the line
    text = configurations()[0].monitor().netlist()
    lines = [f".include {kit_header(tmp_path, process='ff', temperature=125)}", text,
             "vdd vdd 0 1.2", "vss vss 0 0", "vms ms 0 1.2", "ven en_b 0 0", "vstress stress_b 0 0",
             "vpulse pulse 0 1.2", "xmon vdd vss ms en_b stress_b pulse vout delayed nbti_monitor_core",
             ".control", "set num_threads=1", "op", "let rail = v(xmon.rail)", "echo rail $&rail"]
    lines += [f"echo level {k} $&v(xmon.xline.ramp{k}) $&v(xmon.xline.tap{k})" for k in range(1, 9)]
    lines += ["echo delayed $&v(delayed)", ".endc"]
    out = run_deck(tmp_path, "held", lines)
    rail = float(re.search(r"^rail (\S+)", out, re.M).group(1))
    levels = [tuple(map(float, m)) for m in re.findall(r"^level \d (\S+) (\S+)", out, re.M)]
    assert len(levels) == 8 and rail > 0.5
    assert max(ramp for ramp, _ in levels) < 0.02
    assert min(tap for _, tap in levels) > 0.95 * rail
    assert float(re.search(r"^delayed (\S+)", out, re.M).group(1)) > 1.1


@pytest.mark.parametrize("process, temperature", [("ss", -40), ("ff", -40)])
def test_no_false_pulse_on_entry_to_measure_mode(tmp_path, process, temperature):
    # the rail rises faster than the ramps' reset, so the taps rose through the line for up to 143 ns
    # after entry at ss -40 C and 1.14 V; delayed is gated with the pulse, which is held low here
    text = configurations()[0].monitor().netlist()
    lines = [f".include {kit_header(tmp_path, process=process, temperature=temperature)}", text,
             "vdd vdd 0 1.14", "vss vss 0 0", "vms ms 0 pwl(0 0 1u 0 1.01u 1.14)", "ven en_b 0 0",
             "vstress stress_b 0 0", "vpulse pulse 0 0",
             "xmon vdd vss ms en_b stress_b pulse vout delayed nbti_monitor_core",
             ".control", "set num_threads=1", "tran 5n 4u", "meas tran peak max v(delayed)",
             "meas tran tap_peak max v(xmon.xline.tap8)", "echo peaks $&peak $&tap_peak", ".endc"]
    out = run_deck(tmp_path, "entry", lines)
    peak, tap_peak = map(float, re.search(r"^peaks (\S+) (\S+)", out, re.M).groups())
    assert peak < 0.1, f"delayed rose to {peak:.3f} V with no pulse (tap8 peaked at {tap_peak:.3f} V)"
