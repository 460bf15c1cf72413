import shutil
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import coupling  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "coupling"
NETLIST = (CASE / "cells.spice").read_text()


def capacitors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def run_folder(tmp_path):
    folder = tmp_path / "spec" / "vcdl" / "ss_m40"
    shutil.copytree(CASE, folder)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_a_group_takes_out_its_pairs_in_either_order():
    # ramp-tap names the ramp first, and the netlist has the pair both ways round
    text, count, total = coupling.without(NETLIST, "ramp-tap")
    assert ("xline_ramp2", "xline_tap1") not in capacitors(text)
    assert count == 1 and total == pytest.approx(1e-15)
    text, count, total = coupling.without(NETLIST, "ramps-vss")
    assert ("xline_ramp2", "vss") not in capacitors(text)
    assert count == 1 and total == pytest.approx(3e-15)


def test_none_keeps_the_netlist_and_every_takes_every_capacitor():
    text, count, _ = coupling.without(NETLIST, "none")
    assert capacitors(text) == capacitors(NETLIST) and count == 0
    text, count, total = coupling.without(NETLIST, "every")
    assert capacitors(text) == {} and count == 4 and total == pytest.approx(10e-15)
    assert "rload xline_tap1 0 1k" in text


def test_a_factor_scales_and_joined_groups_take_the_smaller():
    text, count, total = coupling.without(NETLIST, "taps@0.5")
    assert capacitors(text)[("vss", "xline_tap1")] == pytest.approx(2e-15)
    assert count == 3 and total == pytest.approx(3.5e-15)
    # the tap's own capacitor to the ramp is in both groups, and ramp-tap takes it out
    text, _, _ = coupling.without(NETLIST, "taps@0.5+ramp-tap")
    assert ("xline_ramp2", "xline_tap1") not in capacitors(text)
    text, _, _ = coupling.without(NETLIST, "ramp-tap+taps@0.5")
    assert ("xline_ramp2", "xline_tap1") not in capacitors(text)


@pytest.mark.parametrize("name", ["taps@1", "taps@1.5", "taps@-0.1", "taps@half", "tapz", "taps+"])
def test_garbled_run_names_fail(name):
    with pytest.raises(BenchError):
        coupling.parts(name)


def test_garbled_capacitance_fails():
    with pytest.raises(BenchError, match="capacitance"):
        coupling.without("Cw0 pulse xline_tap1 2e-15x\n", "every")


def test_a_run_gives_the_bench_figures_and_names_netlist_and_corner(tmp_path):
    folder = run_folder(tmp_path)
    rows, netlist, corner = coupling.study(folder, ["none", "taps"], tmp_path / "scratch", 2)
    assert corner == "ss_m40" and netlist == "/elsewhere/cells.spice"
    assert [row["group"] for row in rows] == ["none", "taps"]
    assert rows[0]["removed"] == 0 and rows[1]["removed"] == 3
    assert rows[0]["ns_per_mv_shift"] == pytest.approx(0.2)
    assert rows[0]["line_mv_per_mv"] == pytest.approx(0.1)
    assert rows[0]["delay_1.14v_ns"] == pytest.approx(101.2)
    out = tmp_path / "coupling.csv"
    coupling.write(out, rows, netlist, NETLIST, corner)
    lines = out.read_text().splitlines()
    assert lines[0].startswith(f"# netlist {netlist} (sha256 ") and lines[1] == "# corner ss_m40"
    assert lines[2].startswith("group,removed,removed_ff,delay_ns")


def test_a_folder_without_the_deck_or_its_corner_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(BenchError, match="group"):
        coupling.study(folder, ["nothing"], tmp_path / "scratch", 1)
    (folder / "header.spice").write_text(".temp -40\n")
    with pytest.raises(BenchError, match="corner"):
        coupling.study(folder, ["none"], tmp_path / "scratch", 1)
    (folder / "delay.sp").unlink()
    with pytest.raises(BenchError, match="delay.sp"):
        coupling.study(folder, ["none"], tmp_path / "scratch", 1)


def test_a_run_without_its_delays_fails(tmp_path):
    folder = run_folder(tmp_path)
    deck = (folder / "delay.sp").read_text()
    (folder / "delay.sp").write_text(deck.replace("echo delay supply 1.26 98.8\n", ""))
    with pytest.raises(BenchError, match="read"):
        coupling.study(folder, ["none"], tmp_path / "scratch", 1)


def crossings(skip=()):
    names = ["pulse", *(f"tap{k}" for k in range(1, 9)), "shifted", "delayed"]
    lines = []
    for supply, stretch in ((1.14, 1.0), (1.26, 0.99)):
        for k, name in enumerate(names):
            if (supply, name) not in skip:
                lines.append(f"crossing {supply:g} {name} {10e-9 + k * 40e-9 * stretch:.6e}")
    return "\n".join(lines) + "\n"


def test_segments_run_from_the_pulse_to_delayed():
    rows = coupling.segments(crossings(), "case")
    assert [row["segment"] for row in rows][:2] == ["pulse-tap1", "tap1-tap2"]
    assert rows[-1]["segment"] == "shifted-delayed" and len(rows) == 10
    assert rows[0]["at_1.14v_ns"] == pytest.approx(40.0) and rows[0]["change_ns"] == pytest.approx(-0.4)


def test_segments_need_every_crossing_at_both_supplies():
    with pytest.raises(BenchError, match="tap5 at 1.26 V"):
        coupling.segments(crossings(skip={(1.26, "tap5")}), "case")
    with pytest.raises(BenchError, match="cannot read"):
        coupling.segments(crossings() + "crossing 1.14 tap1 never\n", "case")


def test_segment_deck_measures_the_line_inside_the_bench_instance():
    control = "\n".join(coupling.segment_control())
    assert "v(xmon.xline_tap8)" in control and "v(xmon.xline_shifted)" in control
    assert control.count("\ntran ") == 2 and control.endswith(".end")
