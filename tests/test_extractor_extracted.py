import functools
import os
import re
import sys

import pytest

from boxwell.configurations import configurations
from tests.conftest import ROOT
from tests.test_monitor_bench import kit_header

sys.path.insert(0, str(ROOT / "benches"))

import extractor_extracted  # noqa: E402
import monitor_bench  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER = "tt_27"
VOUT = extractor_extracted.VOUT_LIMIT_MV
CURRENT = extractor_extracted.CURRENT_LIMIT_PCT


def stand_in(configuration, resize=None):
    """The schematic extractor flattened into Magic's form: renumbered devices, flat net names and wiring
    capacitance. resize maps a device's name to a new width."""
    extractor = configuration.monitor().extractor
    lines = []
    for device in reversed(extractor.devices()):
        for line in device.lines():
            words = line.split()
            nets = [net.replace("/", "_") for net in words[1:5]]
            if resize and device.name in resize:
                words = [f"w={resize[device.name]:g}" if word.startswith("w=") else word for word in words]
            lines.append(" ".join([f"X{len(lines)}", *nets, *words[5:]]))
    lines += [f"Cw{k} {net} vss 2e-15" for k, net in enumerate(("dut_gate", "dut_drain", "vout", "nbias"))]
    name = extractor.cell_name
    return "\n".join([f"* {name}, extracted by Magic", f".subckt {name} {' '.join(extractor.ports)}", *lines,
                      f".ends {name}", ""])


def prepare(folder, monkeypatch, configuration, extracted_text=None, stale=False):
    """The top's netlist, the kit header and a stand-in extraction with its layout in the test's own folder."""
    (folder / "extracted").mkdir(parents=True)
    (folder / "gds").mkdir()
    (folder / "run").mkdir()
    (folder / "cells.spice").write_text(configuration.monitor().netlist())
    cell = configuration.monitor().extractor.cell_name
    layout = folder / "gds" / f"{cell}.gds"
    layout.write_text("")
    if extracted_text is not None:
        netlist = folder / "extracted" / f"{cell}.spice"
        netlist.write_text(extracted_text)
        os.utime(layout, (1000, 1000))
        os.utime(netlist, (900, 900) if stale else (1100, 1100))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(folder)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)


def run_bench(folder, capsys, configuration):
    bench = functools.partial(extractor_extracted.bench, extracted=folder / "extracted", layouts=folder / "gds")
    status = monitor_bench.main(bench, [configuration.top])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return status, figures, out, err


# the cell from the top's name

def test_extractor_cell_follows_from_the_top():
    assert extractor_extracted.extractor_cell("nbti_monitor_core") == "extractor_core"
    assert extractor_extracted.extractor_cell("nbti_monitor_always_on") == "extractor_always_on"
    for top in ("delay_line", "nbti_monitor_"):
        with pytest.raises(BenchError, match="not a monitor top"):
            extractor_extracted.extractor_cell(top)


# the comparison

def copies(vout_mv, current_a):
    return {shift: (vout_mv + shift, current_a) for shift in extractor_extracted.SHIFTS_MV}


def test_copies_just_inside_both_bounds_pass_in_either_order():
    schematic = copies(500.0, 100e-9)
    for extracted in (copies(500.0 + 0.999 * VOUT, 100e-9 * (1 + 0.98 * CURRENT / 100)),
                      copies(500.0 - 0.999 * VOUT, 100e-9 * (1 - 0.98 * CURRENT / 100))):
        for first, second in ((schematic, extracted), (extracted, schematic)):
            vout_mv, current_pct = extractor_extracted.compare(first, second, CORNER)
            assert vout_mv == pytest.approx(0.999 * VOUT)
            assert 0.97 * CURRENT < current_pct <= CURRENT


def test_vout_just_past_its_bound_fails_in_either_order():
    schematic = copies(500.0, 100e-9)
    for extracted in (copies(500.0 + 1.001 * VOUT, 100e-9), copies(500.0 - 1.001 * VOUT, 100e-9)):
        for first, second in ((schematic, extracted), (extracted, schematic)):
            with pytest.raises(BenchError, match=rf"^{CORNER}: the extracted Vout is 1.001 mV .* past 1 mV"):
                extractor_extracted.compare(first, second, CORNER)


def test_dut_current_just_past_its_bound_fails_in_either_order():
    schematic = copies(500.0, 100e-9)
    for extracted in (copies(500.0, 100e-9 * (1 + 1.02 * CURRENT / 100)),
                      copies(500.0, 100e-9 * (1 - 1.02 * CURRENT / 100))):
        for first, second in ((schematic, extracted), (extracted, schematic)):
            with pytest.raises(BenchError, match=rf"^{CORNER}: the extracted DUT current is .* past 1 %"):
                extractor_extracted.compare(first, second, CORNER)


def test_a_difference_at_one_shift_only_fails():
    schematic, extracted = copies(500.0, 100e-9), copies(500.0, 100e-9)
    extracted[50.0] = (extracted[50.0][0] + 1.001 * VOUT, 100e-9)
    with pytest.raises(BenchError, match="shift of 50 mV"):
        extractor_extracted.compare(schematic, extracted, CORNER)


def test_unreadable_figures_fail():
    schematic = copies(500.0, 100e-9)
    with pytest.raises(BenchError, match="Vout"):
        extractor_extracted.compare(schematic, copies(float("nan"), 100e-9), CORNER)
    with pytest.raises(BenchError, match="DUT current"):
        extractor_extracted.compare(schematic, copies(500.0, float("nan")), CORNER)
    with pytest.raises(BenchError, match="schematic DUT carries"):
        extractor_extracted.compare(copies(500.0, 0.0), schematic, CORNER)
    with pytest.raises(BenchError, match="shifts"):
        extractor_extracted.compare(schematic, {0.0: schematic[0.0]}, CORNER)


# the extracted netlist

def test_dut_is_found_in_a_renumbered_extraction():
    text = (CASES / "extractor_flat.spice").read_text()
    dut = extractor_extracted.find_dut(text, "case", "extractor_core", "xextracted")
    assert dut.ngspice == "m.xextracted.x3.msky130_fd_pr__pfet_01v8"
    pieces = text.replace(" dut_gate vdd vdd", " dut_gate__n1 vdd vdd")
    assert extractor_extracted.find_dut(pieces, "case", "extractor_core", "xextracted").name == "xextracted.x3"
    with pytest.raises(BenchError, match="found 0"):
        extractor_extracted.find_dut(text.replace("dut_gate vdd vdd", "vss vdd vdd"), "case", "extractor_core",
                                     "xextracted")


def test_missing_extraction_fails(tmp_path, monkeypatch, capsys):
    core = configurations()[0]
    prepare(tmp_path, monkeypatch, core)
    status, figures, _, err = run_bench(tmp_path, capsys, core)
    assert status == 1 and figures == {}
    assert "extractor_core.spice cannot be read: run make extracted" in err


def test_extraction_older_than_its_layout_fails(tmp_path, monkeypatch, capsys):
    core = configurations()[0]
    prepare(tmp_path, monkeypatch, core, (CASES / "extractor_flat.spice").read_text(), stale=True)
    status, figures, _, err = run_bench(tmp_path, capsys, core)
    assert status == 1 and figures == {}
    assert "is older than" in err and "extractor_core.gds" in err


@pytest.mark.parametrize("old, new, says", [
    ("vout nbias meas", "nbias vout meas", "ports"),
    (".ends extractor_core", "", "no .ends"),
    (".subckt extractor_core", ".subckt extractor", "no subcircuit extractor_core"),
])
def test_garbled_extraction_fails(tmp_path, monkeypatch, capsys, old, new, says):
    core = configurations()[0]
    text = (CASES / "extractor_flat.spice").read_text().replace(old, new)
    prepare(tmp_path, monkeypatch, core, text)
    status, figures, _, err = run_bench(tmp_path, capsys, core)
    assert status == 1 and figures == {}
    assert says in err


# the bench on a stand-in extraction

@pytest.mark.parametrize("index", [0, 1], ids=["core", "always_on"])
def test_stand_in_extraction_matches_its_schematic(tmp_path, monkeypatch, capsys, index):
    configuration = configurations()[index]
    prepare(tmp_path, monkeypatch, configuration, stand_in(configuration))
    status, figures, out, err = run_bench(tmp_path, capsys, configuration)
    assert status == 0, err
    assert figures["difference_mv"] < 0.01 and figures["current_difference_pct"] < 0.01
    assert 400 < figures["schematic_vout_mv"] < 900
    assert figures["extracted_vout_mv"] == pytest.approx(figures["schematic_vout_mv"], abs=0.01)
    assert "shift 50 mV" in out


def test_stand_in_with_a_wider_dut_fails_on_vout(tmp_path, monkeypatch, capsys):
    core = configurations()[0]
    prepare(tmp_path, monkeypatch, core, stand_in(core, {"m1": 1.2 * core.dut.width}))
    status, figures, _, err = run_bench(tmp_path, capsys, core)
    assert status == 1 and figures == {}
    assert f"{CORNER}: extractor_core: the extracted Vout is" in err
