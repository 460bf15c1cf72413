import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace

import pytest

from boxwell.blocks.extractor import Extractor
from boxwell.blocks.mode_switches import ModeSwitches
from boxwell.blocks.netlist import Block, Call, Device
from boxwell.configurations import candidates, configurations
from boxwell.devices import Mosfet
from tests.conftest import ROOT
from tests.test_monitor_bench import kit_header

sys.path.insert(0, str(ROOT / "benches"))

import monitor_bench  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
MONITOR_PORTS = ("vdd", "vss", "ms", "en_b", "stress_b", "pulse", "vout", "delayed")


@dataclass(frozen=True)
class Loose(Block):
    parts_given: tuple = ()
    ports_given: tuple = ("a", "b")
    name: str = "loose"

    @property
    def ports(self):
        return self.ports_given

    def parts(self):
        return self.parts_given


UNIT = Mosfet(NFET_LVT, 1.0, 0.35)


def test_block_refuses_a_port_that_nothing_uses():
    block = Loose((Device("n", UNIT, "a", "a", "a", "a"),))
    with pytest.raises(ValueError, match="ports that nothing uses: b"):
        block.spice()


def test_block_refuses_a_net_with_one_terminal():
    block = Loose((Device("n", UNIT, "a", "g", "b", "b"),))
    with pytest.raises(ValueError, match="one terminal only: g"):
        block.spice()


def test_block_refuses_a_repeated_instance_name():
    block = Loose((Device("n", UNIT, "a", "a", "b", "b"), Device("N", UNIT, "a", "a", "b", "b")))
    with pytest.raises(ValueError, match="used twice: n"):
        block.spice()


def test_block_refuses_a_call_with_the_wrong_number_of_nets():
    inner = Loose((Device("n", UNIT, "a", "a", "b", "b"),), name="inner")
    block = Loose((Call("x", inner, ("a",)), Device("n", UNIT, "a", "a", "b", "b")))
    with pytest.raises(ValueError, match="gives 1 nets to inner, which has 2 ports"):
        block.spice()


def test_netlist_refuses_two_different_cells_of_one_name():
    first = Loose((Device("n", UNIT, "a", "a", "b", "b"),), name="inner")
    second = Loose((Device("n", UNIT, "b", "b", "a", "a"),), name="inner")
    block = Loose((Call("x", first, ("a", "b")), Call("y", second, ("a", "b"))))
    with pytest.raises(ValueError, match="two different cells are named inner"):
        block.netlist()


def test_extractor_refuses_a_dut_of_another_model():
    extractor = configurations()[0].monitor().extractor
    with pytest.raises(ValueError, match="DUT must be"):
        replace(extractor, dut=Mosfet(PFET_LVT, 1.0, 0.35))


def test_follower_refuses_a_device_that_is_not_native():
    follower = configurations()[0].monitor().follower
    with pytest.raises(ValueError, match="follower must be a native device"):
        replace(follower, follower=Mosfet(NFET_LVT, 4.0, 0.5))


def test_follower_refuses_a_drain_cut_off_that_leaks():
    follower = configurations()[0].monitor().follower
    with pytest.raises(ValueError, match="drain cut-off"):
        replace(follower, drain_cut=Mosfet(PFET, 4.0, 0.15))


def test_native_follower_refuses_lengths_that_the_kit_does_not_model():
    for length in (0.45, 1.0):
        with pytest.raises(Exception, match="outside 0.5 to 0.9 um"):
            Mosfet("sky130_fd_pr__nfet_03v3_nvt", 4.0, length)


def test_delay_line_refuses_an_lvt_pfet_as_the_level_shifter_load():
    line = configurations()[0].monitor().line
    with pytest.raises(ValueError, match="level shifter's load"):
        replace(line, shift_load=Mosfet(PFET_LVT, 0.42, 1.0))


def test_delay_line_stages_sit_in_wells_on_the_rail():
    # the rail is at vss outside measure mode, so every pfet of the line, n-well included, is then at vss
    text = configurations()[0].monitor().line.spice()
    stages = [line.split() for line in text.splitlines() if line.startswith("Xstage")]
    assert len(stages) == 8
    for words in stages:
        assert words[-1] == "starved_inverter"
        # both pull-up pfets take the trigger, so two off devices stand in series while the ramp falls
        assert words[3] == words[1]
        assert words[4:8] == ["nbias", "rail", "rail", "vss"]
    for line in text.splitlines():
        if f" {PFET_LVT} " in line:
            assert line.split()[3:5] == ["rail", "rail"], line


def subtraction_line():
    [configuration] = [c for c in candidates() if c.line == "subtraction"]
    return configuration.monitor().line


def test_subtraction_line_takes_the_place_of_the_delay_line():
    assert subtraction_line().ports == configurations()[0].monitor().line.ports


def test_subtraction_line_refuses_a_native_converter_and_a_short_cut_off():
    line = subtraction_line()
    with pytest.raises(ValueError, match="converter must be a sky130_fd_pr__nfet_01v8_lvt"):
        replace(line, converter=Mosfet("sky130_fd_pr__nfet_03v3_nvt", 0.63, 0.5))
    with pytest.raises(ValueError, match="top_switch is off in a mode"):
        replace(line, top_switch=Mosfet(PFET, 4.0, 0.15))


def test_subtraction_line_stages_run_from_the_switched_top():
    text = subtraction_line().spice()
    stages = [line.split() for line in text.splitlines() if line.startswith("Xstage")]
    assert len(stages) == 9
    for words in stages:
        assert words[3:8] == ["vbp", "vbn", "top", "top", "vss"]
    assert stages[7][2] == "delayed"
    switches = [line.split() for line in text.splitlines() if line.split()[1:2] == ["top"]]
    assert sorted(words[2] for words in switches) == ["meas_b", "meas_b"]


def test_extractor_refuses_a_bias_block_with_other_ports():
    extractor = configurations()[0].monitor().extractor
    with pytest.raises(ValueError, match="bias block's ports"):
        replace(extractor, bias=ModeSwitches())


@pytest.mark.parametrize("configuration", configurations() + candidates(), ids=lambda c: c.variant)
def test_monitor_has_its_pins_and_exactly_one_dut(configuration):
    monitor = configuration.monitor()
    assert monitor.ports == MONITOR_PORTS
    text = monitor.netlist()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    dut = monitor_bench.find_dut(text, "built", monitor.cell_name)
    assert dut.name == "xmon.xextractor.xm1"
    assert (dut.size("w"), dut.size("l")) == (configuration.dut.width, configuration.dut.length)
    assert dut.source == "vdd" and dut.bulk == "vdd"


def test_configurations_differ_in_the_dut_and_its_current_only():
    core, always_on = configurations()
    assert (core.dut.width, core.dut.length) == (1.0, 0.15)
    assert always_on.dut.length in (0.18, 0.25)
    core_text = core.monitor().netlist().replace("core", "VARIANT").splitlines()
    other_text = always_on.monitor().netlist().replace("always_on", "VARIANT").splitlines()
    differ = [(a, b) for a, b in zip(core_text, other_text) if a != b]
    assert len(core_text) == len(other_text)
    assert [a.split()[0] for a, _ in differ] == ["Xm6", "Xm1"]


def test_every_off_pfet_01v8_is_at_least_a_quarter_micron_long():
    loops = [configuration for configuration in candidates() if configuration.loop is not None]
    for configuration in [*configurations(), *loops]:
        text = configuration.monitor().netlist()
        for line in text.splitlines():
            # the sensor loop's M2 units are of the DUT's length and sit under DEGEN, the cut-off of their branch
            if f" {PFET} " in line and not line.startswith(("Xm1 ", "Xm2_")):
                assert float(re.search(r"l=(\S+)", line).group(1)) >= 0.25, line


def test_the_sensor_loops_m2_units_are_cut_by_degen():
    for configuration in candidates():
        if configuration.loop is None:
            continue
        parts = configuration.monitor().extractor.parts()
        units = [part for part in parts if part.name.startswith("m2_")]
        feeding_sd = [part for part in parts if part.source == "sd" or part.drain == "sd"]
        assert {part.name for part in feeding_sd} - {part.name for part in units} == {"degen"}
        degen = next(part for part in parts if part.name == "degen")
        assert degen.gate == "meas_b" and degen.device.length >= 0.25


def test_mode_decoder_closes_en_only_for_ms_high_and_en_b_low(tmp_path):
    switches = ModeSwitches()
    lines = [f"* mode decoder truth table", f".include {kit_header(tmp_path)}", switches.netlist(),
             "vdd vdd 0 1.2", "vms ms 0 0", "ven en_b 0 0", "vstress stress_b 0 0",
             "xs ms en_b stress_b gate drain meas meas_b vdd 0 mode_switches",
             "cgate gate 0 10f", "cdrain drain 0 10f", ".control"]
    for ms in (0, 1):
        for en_b in (0, 1):
            lines += [f"alter vms dc = {1.2 * ms}", f"alter ven dc = {1.2 * en_b}", "op",
                      f"echo state {ms} {en_b} $&v(meas) $&v(meas_b) $&v(xs.idle_b) $&v(xs.ms_b)"]
    lines += [".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    states = {(int(w[1]), int(w[2])): [float(x) > 0.6 for x in w[3:7]]
              for w in (line.split() for line in result.stdout.splitlines() if line.startswith("state "))}
    assert len(states) == 4, result.stdout + result.stderr
    for (ms, en_b), (meas, meas_b, idle_b, ms_b) in states.items():
        assert meas == (ms == 1 and en_b == 0)
        assert meas_b == (not meas)
        assert idle_b == (not (ms == 1 and en_b == 1))
        assert ms_b == (ms == 0)
