import math
import os
import re
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import aging  # noqa: E402
import budget  # noqa: E402
import extract  # noqa: E402
import line  # noqa: E402
import mismatch  # noqa: E402
import monitor_bench  # noqa: E402
import shares  # noqa: E402
import supply  # noqa: E402
import tempco  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = "libs.tech/combined"


def kit_header(folder, process="tt", temperature=27, mismatch_on=False, seed=1):
    # the same corner files that signoff includes for a run at tt
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), KIT)
    lines = [f".param MC_MM_SWITCH={int(mismatch_on)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global",
               "models_fet")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_typical__cap_typical.spice",
              f".option seed={seed}", f".temp {temperature}", ".param vdd=1.2"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(folder, case, replace=()):
    text = (CASES / case).read_text()
    for old, new in replace:
        text = text.replace(old, new)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def run_bench(module, top, folder, monkeypatch, capsys, case, replace=(), **header):
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(folder, **header)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(folder, case, replace)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = monitor_bench.main(module.bench, [top])
    out, err = capsys.readouterr()
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return status, figures, out, err


# finding the DUT

def test_netlist_without_the_dut_fails_and_names_it(tmp_path, monkeypatch, capsys):
    status, figures, _, err = run_bench(extract, "no_dut", tmp_path, monkeypatch, capsys, "monitor_without_dut.spice")
    assert status == 1 and figures == {}
    assert "cells.spice" in err and "sky130_fd_pr__pfet_01v8" in err and "found 0" in err


def test_netlist_with_two_matching_devices_fails_and_names_both(tmp_path, monkeypatch, capsys):
    status, figures, _, err = run_bench(extract, "two_duts", tmp_path, monkeypatch, capsys, "monitor_two_duts.spice")
    assert status == 1 and figures == {}
    assert "xmon.xdut" in err and "xmon.xtwin" in err and "found 2" in err


def test_dut_is_found_through_the_hierarchy_by_its_gate_net():
    text = """
.subckt top vdd vout
xblock vdd dut_gate vout block
.ends top
.subckt block vdd g out
xa out g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
xb out out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
.ends block
"""
    dut = monitor_bench.find_dut(text, "inline", "top")
    assert dut.name == "xmon.xblock.xa"
    assert dut.ngspice == "m.xmon.xblock.xa.msky130_fd_pr__pfet_01v8"
    assert dut.gate == "xmon.dut_gate" and dut.drain == "vout" and dut.source == "vdd"
    assert dut.criterion_current == pytest.approx(100e-9 / 0.15)


# an extraction with resistance names the pieces of a net NET__ and a suffix
RC = """
.subckt top dut_gate vdd vout
X0 vout dut_gate__label9xt5 vdd__label2xt70 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 vout dut_gatex vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 dut_gate dut_gate__label9xt5 12.5
.ends top
"""


def test_the_dut_is_found_on_a_piece_of_its_gate_net():
    assert monitor_bench.find_dut(RC, "inline", "top").name == "xmon.x0"


def test_two_duts_on_pieces_of_the_gate_net_fail():
    text = RC.replace("dut_gatex", "dut_gate__label9xt4")
    with pytest.raises(BenchError, match="found 2"):
        monitor_bench.find_dut(text, "inline", "top")


def test_a_net_that_only_begins_like_the_gate_net_is_not_it():
    text = RC.replace("dut_gate__label9xt5", "dut_gate_b")
    with pytest.raises(BenchError, match="found 0"):
        monitor_bench.find_dut(text, "inline", "top")


def test_criterion_current_takes_w_as_the_width_of_all_fingers():
    text = ".subckt top g\nxa g g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2\n.ends top\n"
    text = text.replace("g g", "dut_gate dut_gate").replace("top g", "top dut_gate vdd")
    assert monitor_bench.find_dut(text, "inline", "top").criterion_current == pytest.approx(400e-9)


@pytest.mark.parametrize("text", [
    ".subckt top a\nxa a a a a sky130_fd_pr__pfet_01v8 w=1 l=1\n",
    ".ends top\n",
    ".subckt top a\nxa a a a sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends top\n",
    ".subckt top a\nxa a a missing_cell\n.ends top\n",
    ".subckt other a\n.ends other\n",
])
def test_garbled_netlists_are_refused(text):
    with pytest.raises(BenchError):
        monitor_bench.find_dut(text, "inline", "top")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert monitor_bench.main(extract.bench, ["ideal_monitor"]) == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "absent.spice" in err


def test_device_sizes_are_read_with_their_suffixes():
    assert monitor_bench.spice_number("150n") == pytest.approx(150e-9)
    assert monitor_bench.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert monitor_bench.spice_number("2meg") == pytest.approx(2e6)
    assert monitor_bench.spice_number("0.25") == pytest.approx(0.25)
    with pytest.raises(BenchError):
        monitor_bench.spice_number("w")


# the reference and the shift

def test_extract_on_an_ideal_monitor_reads_no_error(tmp_path, monkeypatch, capsys):
    status, figures, out, err = run_bench(extract, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                          "monitor_ideal.spice")
    assert status == 0, err
    assert len(figures["error_mv"]) == 2
    assert max(figures["error_mv"]) < 0.01


@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_extract_keeps_the_sign_of_an_offset_in_its_study_figures(offset_mv, tmp_path, monkeypatch, capsys):
    source = "voffset vout vx dc 5m" if offset_mv > 0 else "voffset vx vout dc 5m"
    replace = (("evout vout vss vdd d 1", f"evout vx vss vdd d 1\n{source}"),)
    status, figures, _, err = run_bench(extract, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                        "monitor_ideal.spice", replace)
    assert status == 0, err
    assert figures["worst_mv"] == [pytest.approx(offset_mv, abs=0.05)]
    assert figures["release_mv"] == [pytest.approx(offset_mv, abs=0.05)]
    assert figures["error_mv"] == [pytest.approx(abs(offset_mv), abs=0.05)] * 2
    # one error at each of the five shifts, in the sweep's order
    assert figures["shift_error_mv"] == [pytest.approx(offset_mv, abs=0.05)] * 5


def test_reference_of_a_half_micron_device_moves_by_the_shift(tmp_path, monkeypatch, capsys):
    status, _, out, err = run_bench(extract, "ideal_monitor", tmp_path, monkeypatch, capsys, "monitor_ideal.spice")
    assert status == 0, err
    reference = {float(s): float(r) for s, r in re.findall(r"^shift (\S+) mV: .* reference (\S+) mV", out, re.M)}
    assert sorted(reference) == list(monitor_bench.SHIFTS_MV)
    for shift, value in reference.items():
        assert value - reference[0.0] == pytest.approx(shift, abs=monitor_bench.DELVTO_TOLERANCE_MV)


def test_reference_of_the_core_dut_moves_by_four_fifths_of_the_shift(tmp_path, monkeypatch, capsys):
    status, figures, out, err = run_bench(aging, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                          "monitor_ideal.spice", (("l=0.5", "l=0.15"), ("200n", "666.667n")))
    assert status == 0, err
    reference = {float(s): float(r) for s, r in re.findall(r"^shift (\S+) mV: .* reference (\S+) mV", out, re.M)}
    assert 0.75 * 50 < reference[50.0] - reference[0.0] < 0.9 * 50
    assert figures["gain"] == pytest.approx([1.0] * 4, abs=1e-3)


def test_shift_that_was_not_applied_fails(tmp_path, monkeypatch, capsys):
    original = monitor_bench.Monitor.shift

    def without_alter(self, shift_mv):
        return [line for line in original(self, shift_mv) if not line.startswith("alter")]

    monkeypatch.setattr(monitor_bench.Monitor, "shift", without_alter)
    status, figures, _, err = run_bench(extract, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                        "monitor_ideal.spice")
    assert status == 1 and figures == {}
    assert "was not applied" in err and "xmon.xdut" in err


def test_dut_whose_delvto_cannot_be_read_fails_and_names_it(tmp_path, monkeypatch, capsys):
    # as if the netlist had renamed the device after it was found
    monkeypatch.setattr(monitor_bench.Placed, "ngspice", property(lambda self: f"m.{self.name}.mmissing"))
    status, figures, _, err = run_bench(mismatch, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                        "monitor_ideal.spice")
    assert status == 1 and figures == {}
    assert "cells.spice" in err and "xmon.xdut" in err


def test_shift_applied_to_the_dut_alone_fails():
    applied = {0.0: (-0.01, -0.01), 10.0: (-0.02, -0.01)}
    with pytest.raises(BenchError, match="the reference reads delvto"):
        monitor_bench.check_applied(applied, -0.01, "inline", "xmon.xdut")


@pytest.mark.parametrize("moved", [0.49 * 40, 1.51 * 40, -40.0, math.nan])
def test_reference_that_moves_too_little_or_too_much_fails(moved):
    with pytest.raises(BenchError, match="did not reach"):
        monitor_bench.check_reference({0.0: 600.0, 40.0: 600.0 + moved}, "inline", "xmon.xdut")


def test_reference_that_moves_within_the_band_passes():
    monitor_bench.check_reference({0.0: 600.0, 40.0: 600.0 + 0.51 * 40, 50.0: 600.0 + 1.49 * 50}, "inline", "dut")


def test_mismatch_sample_gives_the_reference_the_duts_delvto(tmp_path, monkeypatch, capsys):
    status, figures, out, err = run_bench(mismatch, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                          "monitor_ideal.spice", mismatch_on=True, seed=7)
    assert status == 0, err
    delvto = float(re.search(r"delvto (\S+) V", out).group(1))
    assert delvto != 0
    assert abs(figures["offset_mv"][0]) < 0.01


# worst-case picks

@pytest.mark.parametrize("errors", [{10.0: 3.0, 40.0: -12.0}, {40.0: -12.0, 10.0: 3.0}])
def test_worst_case_error_is_the_greatest_in_either_order(errors):
    assert monitor_bench.worst(errors) == (40.0, -12.0)


@pytest.mark.parametrize("errors", [{10.0: -12.0, 40.0: 3.0}, {40.0: 3.0, 10.0: -12.0}])
def test_worst_case_error_is_the_greatest_when_the_small_shift_is_worse(errors):
    assert monitor_bench.worst(errors) == (10.0, -12.0)


@pytest.mark.parametrize("errors", [{}, {10.0: math.nan, 40.0: 1.0}, {10.0: "3", 40.0: 1.0}])
def test_worst_case_of_missing_or_garbled_errors_fails(errors):
    with pytest.raises(BenchError):
        monitor_bench.worst(errors)


@pytest.mark.parametrize("order", [1, -1])
def test_line_sensitivity_takes_the_steepest_step(order):
    supplies = list(line.SUPPLIES_V)[::order]
    vout = {supply: 600.0 for supply in supplies}
    vout[1.26] = 600.0 + 0.41 * 20
    steps = line.steps(vout)
    assert monitor_bench.worst(steps)[1] == pytest.approx(0.41)
    vout[1.14] = 600.0 - 0.39 * 20
    assert monitor_bench.worst(line.steps(vout))[1] == pytest.approx(0.41)


@pytest.mark.parametrize("order", [1, -1])
def test_tempco_takes_the_steepest_interval(order):
    errors = {t: 0.0 for t in list(tempco.TEMPERATURES_C)[::order]}
    errors[125] = 0.31 * 40
    errors[-40] = -0.29 * 40
    (low, high), value = monitor_bench.worst(tempco.slopes(errors))
    assert (low, high) == (85, 125) and value == pytest.approx(0.31)


def test_aging_gain_is_taken_against_the_reference():
    vout = {0.0: 600.0, 10.0: 609.0, 25.0: 622.0}
    reference = {0.0: 650.0, 10.0: 658.0, 25.0: 670.0}
    gains = [(vout[b] - vout[a]) / (reference[b] - reference[a]) for a, b in ((0.0, 10.0), (10.0, 25.0))]
    assert gains == pytest.approx([9 / 8, 13 / 12])


# the supply bench's own parts


def test_mode_of_each_input_state():
    assert [supply.mode(ms, en_b) for ms, en_b in ((0, 1), (0, 0), (1, 0), (1, 1))] == \
        ["stress", "stress", "measure", "idle"]


def test_mode_sequence_changes_one_input_at_a_time_and_visits_each_order():
    steps = list(zip(supply.SEQUENCE, supply.SEQUENCE[1:]))
    assert all(sum(a != b for a, b in zip(before, after)) == 1 for before, after in steps)
    into_measure = [before for before, after in steps if supply.mode(*after) == "measure"]
    assert sorted(into_measure) == [(0, 0), (1, 1)]


def test_input_wave_holds_each_level_for_its_dwell():
    assert supply.wave([0, 1, 1]) == "pwl(0 0 1e-05 0 1.001e-05 {vdd} 2e-05 {vdd} 2.001e-05 {vdd})"


@pytest.mark.parametrize("order", [1, -1])
def test_vsg_pick_takes_the_stressing_sense_in_either_order(order):
    vsg = [("stress_010", "xmon.xa", -0.164), ("stress_010", "xmon.xb", 0.002)][::order]
    stressed, farthest = supply.stressing(vsg)
    assert stressed[1] == "xmon.xb" and farthest[1] == "xmon.xa"


def test_vsg_pick_of_nothing_fails():
    with pytest.raises(BenchError):
        supply.stressing([])



def test_budget_without_a_sink_on_the_dut_drain_fails(tmp_path, monkeypatch, capsys):
    status, figures, _, err = run_bench(budget, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                        "monitor_ideal.spice")
    assert status == 1 and figures == {} and "needs one sink" in err


def test_shares_of_a_monitor_with_no_device_but_the_dut_fails(tmp_path, monkeypatch, capsys):
    status, figures, _, err = run_bench(shares, "ideal_monitor", tmp_path, monkeypatch, capsys,
                                        "monitor_ideal.spice")
    assert status == 1 and figures == {} and "besides the DUT" in err


@pytest.mark.parametrize("vsg_mv, idle_na", [(20.1, [1.0]), (1.0, [50.1, 1.0]), (1.0, [1.0, 50.1]), (1.0, []),
                                             (math.nan, [1.0])])
def test_supply_bench_fails_just_past_its_own_bounds(vsg_mv, idle_na):
    with pytest.raises(BenchError):
        supply.judge(vsg_mv, idle_na)


def test_supply_bench_passes_just_inside_its_own_bounds():
    supply.judge(19.9, [49.9, 1.0])


@pytest.mark.parametrize("moving", [1.01, -1.01, math.nan])
def test_extract_bench_fails_when_vout_still_moves(moving):
    with pytest.raises(BenchError, match="not settled"):
        extract.check_settled(moving, "inline")


def test_extract_bench_passes_when_vout_has_settled():
    extract.check_settled(-0.99, "inline")
