import math
import re
import sys

import pytest

from boxwell.blocks.extractor import Extractor
from boxwell.blocks.sensor_loop import PAIR_UNITS, SensorLoopExtractor
from boxwell.configurations import candidates, configurations
from boxwell.devices import Mosfet
from tests.conftest import ROOT
from tests.test_monitor_bench import kit_header

sys.path.insert(0, str(ROOT / "benches"))

import budget  # noqa: E402
import extract  # noqa: E402
import gate  # noqa: E402
import monitor_bench  # noqa: E402
import supply  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
LOOPS = [configuration for configuration in candidates() if configuration.loop is not None]


def loop(variant="core_loop"):
    return next(configuration for configuration in LOOPS if configuration.variant == variant)


def devices_of(text, top):
    return monitor_bench.flatten(monitor_bench.parse(text, "netlist"), top, "netlist")


def run_on(module, monitor, folder, monkeypatch, capsys, text=None, **header):
    """Runs a bench on a monitor's netlist, or on text in its place, and returns its status, output and errors."""
    (folder / "cells.spice").write_text(text or monitor.netlist())
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(folder, **header)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = monitor_bench.main(module.bench, [monitor.cell_name])
    out, err = capsys.readouterr()
    return status, out, err


def without(text, instance):
    """The netlist with one instance left out, or every finger of it."""
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(rf"{instance}(_\d+)? ", line, re.I)]
    assert len(kept) < len(lines)
    return "\n".join(kept)


# the block

def test_both_dut_lengths_have_a_loop_candidate():
    assert sorted(configuration.variant for configuration in LOOPS) == ["always_on_loop", "core_loop"]
    products = {configuration.dut for configuration in configurations()}
    assert {configuration.dut for configuration in LOOPS} == products


def test_the_loop_takes_the_product_extractors_place():
    monitor = loop().monitor()
    assert isinstance(monitor.extractor, SensorLoopExtractor)
    product = configurations()[0].monitor().extractor
    assert isinstance(product, Extractor)
    assert monitor.extractor.ports == product.ports


@pytest.mark.parametrize("variant", ["core_loop", "always_on_loop"])
def test_the_pair_is_four_units_of_the_duts_size_and_m3_m4_carry_k(variant):
    block = loop(variant).monitor().extractor
    parts = {part.name: part for part in block.parts()}
    pair = [part for name, part in parts.items() if name.startswith("m2_")]
    assert len(pair) == PAIR_UNITS == 4
    assert {part.device for part in pair} == {block.dut}
    # every unit has its gate on the DUT and its n-well on its own source
    assert {(part.gate, part.source, part.bulk) for part in pair} == {("dut_drain", "sd", "sd")}
    ratio = parts["m3"].device.total_width / parts["m7"].device.total_width
    assert math.log(ratio) / math.log(4) == pytest.approx(0.245, abs=0.005)
    assert parts["m3"].device.length == parts["m7"].device.length


@pytest.mark.parametrize("role, device", [
    ("dut", Mosfet(NFET_LVT, 1.0, 0.35)),
    ("copy", Mosfet("sky130_fd_pr__pfet_01v8_lvt", 23.0, 0.35)),
    ("degeneration", Mosfet(NFET_LVT, 1.0, 4.5)),
    ("mirror", Mosfet(PFET, 5.0, 4.0)),
])
def test_the_loop_refuses_a_device_of_the_wrong_kind(role, device):
    block = loop().monitor().extractor
    fields = {name: getattr(block, name) for name in block.__dataclass_fields__}
    fields[role] = device
    with pytest.raises(ValueError, match=block.name):
        SensorLoopExtractor(**fields)


@pytest.mark.parametrize("configuration", LOOPS, ids=lambda configuration: configuration.variant)
def test_no_subcircuit_of_the_loop_carries_m(configuration):
    assert not re.search(r"\bm=\d", configuration.monitor().netlist())


# the zero-current state

@pytest.mark.parametrize("started, passes", [(0.1, True), (0.0999, False)])
def test_a_dut_just_under_a_tenth_of_its_criterion_fails(started, passes, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_m40")
    currents = {"at a shift of 0 mV": started * 1e-6}
    if passes:
        extract.check_started(currents, 1e-6, "inline")
    else:
        with pytest.raises(BenchError, match="ss_m40"):
            extract.check_started(currents, 1e-6, "inline")


@pytest.mark.parametrize("order", [0, 1])
def test_one_point_at_zero_current_fails_in_either_order(order, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_m40")
    points = [("at a shift of 0 mV", 1e-6), ("after release", 1e-15)]
    with pytest.raises(BenchError, match="after release at ff_m40"):
        extract.check_started(dict(points if order else points[::-1]), 1e-6, "inline")


@pytest.mark.parametrize("currents", [{}, {"at a shift of 0 mV": math.nan}])
def test_missing_or_garbled_dut_current_fails(currents):
    with pytest.raises(BenchError):
        extract.check_started(currents, 1e-6, "inline")


@pytest.mark.parametrize("start_up, passes", [(True, True), (False, False)], ids=["with", "without"])
def test_a_loop_resting_at_zero_current_is_a_failed_bench_at_its_corner(start_up, passes, tmp_path,
                                                                         monkeypatch, capsys):
    monitor = loop().monitor()
    text = monitor.netlist() if start_up else without(monitor.netlist(), "xsu_inject")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_m40")
    status, out, err = run_on(extract, monitor, tmp_path, monkeypatch, capsys, text, process="ss", temperature=-40)
    if passes:
        assert status == 0, err
        assert "error_mv = " in out
    else:
        assert status == 1 and "error_mv" not in out
        assert "after release at ss_m40" in err and "zero current" in err


# the copies that the supply bench judges

def copies_of(text, top):
    dut = monitor_bench.find_dut(text, "netlist", top)
    return supply.copies(devices_of(text, top), dut), dut


@pytest.mark.parametrize("configuration", [*configurations(), *LOOPS], ids=lambda configuration: configuration.variant)
def test_the_copies_of_each_extractor_are_accepted(configuration):
    monitor = configuration.monitor()
    found, dut = copies_of(monitor.netlist(), monitor.cell_name)
    supply.check_copies(found, dut, "netlist")


@pytest.mark.parametrize("variant, instance", [("core", "xm5"), ("core", "xm3"), ("core_loop", "xm7"),
                                               ("core_loop", "xm4")])
def test_a_copy_left_out_is_refused(variant, instance):
    configuration = next(item for item in [*configurations(), *LOOPS] if item.variant == variant)
    monitor = configuration.monitor()
    found, dut = copies_of(without(monitor.netlist(), instance), monitor.cell_name)
    with pytest.raises(BenchError, match="not 2 copies"):
        supply.check_copies(found, dut, "netlist")


def test_an_extractor_with_no_copy_carried_back_is_refused():
    monitor = loop().monitor()
    text = without(without(monitor.netlist(), "xm3"), "xm4")
    found, dut = copies_of(text, monitor.cell_name)
    with pytest.raises(BenchError, match="no copy"):
        supply.check_copies(found, dut, "netlist")


def test_the_loops_pair_is_judged_for_its_vsg_outside_measure_mode():
    monitor = loop().monitor()
    found, _ = copies_of(monitor.netlist(), monitor.cell_name)
    stems = sorted({supply.copy_of(device).split(".")[-1] for device in found})
    assert stems == ["xm2", "xm3", "xm4", "xm7", "xm8"]
    assert sorted(device.path[-1] for device in found if device.path[-1].startswith("xm2")) == [
        "xm2_0", "xm2_1", "xm2_2", "xm2_3"]


# gate area, against a count of W x L from the generator's sizes

@pytest.mark.parametrize("variant, extractor_um2", [
    # m1, bias (cuts 6, mirror 192, up_d 2, two offs 0.7, q3 20, q4 200, q4c 4, c2 20, c1 24, m6c 12, m6 20.6,
    # start-up 3.36 + 10 + 0.35 + 1), cut_m2 10, four copies 32.2, off_vout 0.35, and the dummies (mirror
    # 2 x 8 x 0.5, PTAT pair 6 x 5 x 0.5, copies 4 x 5.75 x 0.35)
    ("core", 0.15 + 6 + 192 + 2 + 0.7 + 20 + 200 + 4 + 20 + 24 + 12 + 20.6 + 3.36 + 10 + 0.35 + 1 + 10 + 32.2
     + 0.35 + 8 + 15 + 8.05),
    # m1, degen, four pair units, m5 and m6, three cuts, start-up, cut_m7, m7 and m8, m3 and m4, off_vout
    ("core_loop", 0.15 + 4.5 + 0.6 + 40 + 1.05 + 3.36 + 10 + 0.35 + 1 + 10 + 16.1 + 22.54 + 0.35),
])
def test_gate_bench_counts_the_extractor_as_a_hand_count(variant, extractor_um2, tmp_path, monkeypatch, capsys):
    configuration = next(item for item in [*configurations(), *LOOPS] if item.variant == variant)
    status, out, err = run_on(gate, configuration.monitor(), tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert float(re.search(r"^extractor_um2 = (\S+)$", out, re.M)[1]) == pytest.approx(extractor_um2, abs=0.01)


def test_gate_bench_without_an_extractor_call_fails():
    with pytest.raises(BenchError, match="0 times"):
        gate.extractor_cell(".subckt top a b\nXdut a b a a sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n",
                            "inline", "top")


def test_budget_sums_the_fingers_of_the_products_folded_sink(tmp_path, monkeypatch, capsys):
    configuration = next(item for item in configurations() if item.variant == "core")
    status, out, err = run_on(budget, configuration.monitor(), tmp_path, monkeypatch, capsys)
    assert status == 0, err
    # the five fingers of M6C carry the DUT's current together, so the leakage into its drain is small
    assert abs(float(re.search(r"^leakage_pa = (\S+)$", out, re.M)[1])) < 100


def test_budget_takes_m6_and_not_the_start_up_as_the_loops_sink(tmp_path, monkeypatch, capsys):
    status, out, err = run_on(budget, loop().monitor(), tmp_path, monkeypatch, capsys)
    assert status == 0, err
    # the start-up injector is off once the loop runs, so M6 carries the DUT's whole current
    assert abs(float(re.search(r"^leakage_pa = (\S+)$", out, re.M)[1])) < 100
    assert 20 < float(re.search(r"^current_pct = (\S+)$", out, re.M)[1]) < 40
