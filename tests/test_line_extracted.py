import os
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import extracted  # noqa: E402
import follower_extracted  # noqa: E402
import switches_extracted  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

PORTS = ("rail", "pulse", "delayed", "nbias", "meas", "meas_b", "vdd", "vss")
HEADER = ".subckt delay_line rail pulse delayed nbias meas meas_b vdd vss\n"
BODY = "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nC0 a b 1e-15\n.ends delay_line\n"


def renamed(text):
    return extracted.renamed(text, "case", "delay_line", PORTS)


def test_extracted_line_is_renamed_beside_the_schematic():
    text = renamed(HEADER + BODY)
    assert text.splitlines()[0] == ".subckt delay_line_extracted rail pulse delayed nbias meas meas_b vdd vss"
    assert text.splitlines()[-1] == ".ends delay_line_extracted"


def test_garbled_extracted_lines_fail():
    with pytest.raises(BenchError, match="no subcircuit delay_line"):
        renamed(BODY)
    with pytest.raises(BenchError, match="ports"):
        renamed(HEADER.replace("pulse delayed", "delayed pulse") + BODY)
    with pytest.raises(BenchError, match="no .ends"):
        renamed(HEADER + BODY.replace(".ends delay_line\n", ""))


def test_missing_extracted_netlist_fails(tmp_path):
    (tmp_path / "delay_line.gds").write_text("")
    with pytest.raises(BenchError, match="delay_line.spice cannot be read: run make extracted"):
        extracted.copy_beside("delay_line", PORTS, tmp_path, extracted=tmp_path / "none", layouts=tmp_path)


def test_extracted_netlist_older_than_its_layout_fails(tmp_path):
    netlist, layout = tmp_path / "delay_line.spice", tmp_path / "delay_line.gds"
    netlist.write_text(HEADER + BODY)
    layout.write_text("")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(BenchError, match="is older than"):
        extracted.copy_beside("delay_line", PORTS, tmp_path / "run", extracted=tmp_path, layouts=tmp_path)
    os.utime(layout, (900, 900))
    (tmp_path / "run").mkdir()
    copy = extracted.copy_beside("delay_line", PORTS, tmp_path / "run", extracted=tmp_path, layouts=tmp_path)
    assert copy.read_text().startswith(".subckt delay_line_extracted")


def levels(meas, meas_b, gate, drain):
    return {"meas": meas, "meas_b": meas_b, "gate": gate, "drain": drain}


def test_switch_states_as_they_should_be_pass():
    vdd, stress_b = 1.2, switches_extracted.STRESS_B_V
    assert switches_extracted.expected((0, 1), vdd, levels(0.0, vdd, stress_b, vdd)) == []
    assert switches_extracted.expected((1, 0), vdd, levels(vdd, 0.0, 0.545, 0.545)) == []
    assert switches_extracted.expected((1, 1), vdd, levels(0.0, vdd, vdd, vdd)) == []


def test_switch_states_just_past_each_limit_fail():
    vdd, step = 1.2, switches_extracted.SWITCH_V
    logic = switches_extracted.LOGIC_FRACTION * vdd
    # meas just short of vdd in measure, and just above vss in stress
    assert switches_extracted.expected((1, 0), vdd, levels(vdd - logic - 0.001, 0.0, 0.5, 0.5))
    assert switches_extracted.expected((0, 0), vdd, levels(logic + 0.001, vdd, 0.3, vdd))
    # gate and drain apart in measure, in either order
    assert switches_extracted.expected((1, 0), vdd, levels(vdd, 0.0, 0.5, 0.5 + step + 0.001))
    assert switches_extracted.expected((1, 0), vdd, levels(vdd, 0.0, 0.5 + step + 0.001, 0.5))
    # the gate off stress_b, or the drain off vdd
    assert switches_extracted.expected((0, 1), vdd, levels(0.0, vdd, 0.3 + step + 0.001, vdd))
    assert switches_extracted.expected((1, 1), vdd, levels(0.0, vdd, vdd, vdd - step - 0.001))
    assert switches_extracted.expected((1, 1), vdd, levels(0.0, vdd, vdd - step + 0.001, vdd)) == []


def test_rail_must_rise_with_vout():
    assert follower_extracted.rising([0.3, 0.4, 0.5])
    assert not follower_extracted.rising([0.5, 0.4, 0.3])
    assert not follower_extracted.rising([0.3, 0.3, 0.5])
    assert not follower_extracted.rising([0.3])


def test_extracted_levels_just_past_the_tolerance_fail():
    extracted.check_levels(extracted.LEVEL_TOLERANCE_MV, "case", "rail")
    with pytest.raises(BenchError, match="past 1.0 mV"):
        extracted.check_levels(extracted.LEVEL_TOLERANCE_MV + 0.001, "case", "rail")
    with pytest.raises(BenchError, match="past"):
        extracted.check_levels(float("nan"), "case", "rail")
