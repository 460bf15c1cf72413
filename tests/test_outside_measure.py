import re
import sys

import pytest

from boxwell.configurations import configurations
from tests.conftest import ROOT
from tests.test_monitor_bench import kit_header

sys.path.insert(0, str(ROOT / "benches"))

import monitor_bench  # noqa: E402
import supply  # noqa: E402

CORNERS = [("tt", 27), ("ss", -40), ("ff", 125)]


def copies_found(devices, dut):
    """The copies that the supply bench finds, each named once however many fingers it has."""
    return sorted({supply.copy_of(device).split(".")[-1] for device in supply.copies(devices, dut)})


@pytest.mark.parametrize("configuration", configurations(), ids=lambda c: c.variant)
def test_the_copies_are_judged_with_the_loop(configuration):
    monitor = configuration.monitor()
    text = monitor.netlist()
    dut = monitor_bench.find_dut(text, "netlist", monitor.cell_name)
    devices = monitor_bench.flatten(monitor_bench.parse(text, "netlist"), monitor.cell_name, "netlist")
    assert copies_found(devices, dut) == ["xm2", "xm3", "xm4", "xm5"]


def test_a_missing_copy_is_seen():
    monitor = configurations()[0].monitor()
    lines = monitor.netlist().splitlines()
    text = "\n".join(line for line in lines if not re.match(r"xm5(_\d+)? ", line, re.I))
    assert len(text.splitlines()) < len(lines)
    dut = monitor_bench.find_dut(text, "netlist", monitor.cell_name)
    devices = monitor_bench.flatten(monitor_bench.parse(text, "netlist"), monitor.cell_name, "netlist")
    assert copies_found(devices, dut) == ["xm2", "xm3", "xm4"]


@pytest.mark.parametrize("configuration", configurations(), ids=lambda c: c.variant)
@pytest.mark.parametrize("process, temperature", CORNERS, ids=lambda value: str(value))
def test_no_loop_pfet_is_stressed_and_idle_current_holds(configuration, process, temperature, tmp_path,
                                                        monkeypatch, capsys):
    monitor = configuration.monitor()
    (tmp_path / "cells.spice").write_text(monitor.netlist())
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path, process=process, temperature=temperature)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert monitor_bench.main(supply.bench, [monitor.cell_name]) == 0, capsys.readouterr().err
    out = capsys.readouterr().out
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    supply.judge(figures["loop_vsg_mv"][0], figures["idle_na"])
