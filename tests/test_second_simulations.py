import os
import re
import subprocess
import sys

import pytest

from boxwell.configurations import configurations
from tests.conftest import ROOT
from tests.test_monitor_bench import kit_header

sys.path.insert(0, str(ROOT / "benches"))

import aging  # noqa: E402
import delay  # noqa: E402
import line  # noqa: E402
import monitor_bench  # noqa: E402
import tempco  # noqa: E402

TOP = "nbti_monitor_core"
SOURCES = ["vdd vdd 0 1.2", "vss vss 0 0", "vms ms 0 1.2", "ven en_b 0 0", "vstress stress_b 0 0",
           "vpulse pulse 0 0", f"xmon vdd vss ms en_b stress_b pulse vout delayed {TOP}"]


@pytest.fixture(scope="module")
def core_netlist():
    return configurations()[0].monitor().netlist()


def bench_figures(module, netlist_text, folder, monkeypatch, capsys, **header):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(folder, **header)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert monitor_bench.main(module.bench, [TOP]) == 0, capsys.readouterr().err
    out = capsys.readouterr().out
    return out, [float(v) for v in re.findall(r"^\w+ = (\S+)$", out, re.MULTILINE)]


def spice(folder, name, lines):
    (folder / f"{name}.sp").write_text("\n".join([f"* {name}", *lines, ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_aging_gain_agrees_with_a_shift_in_series_with_the_dut_gate(core_netlist, tmp_path, monkeypatch, capsys):
    out, gains = bench_figures(aging, core_netlist, tmp_path / "bench", monkeypatch, capsys)

    # a source in series with the DUT's gate raises the |Vgs| that the DUT needs; its diode node moves
    # by a little less, since the DUT's own Vsd rises with it, so the gain is taken against the node
    folder = tmp_path / "series"
    folder.mkdir()
    shifted = core_netlist.replace("Xm1 dut_drain dut_gate vdd vdd", "Xm1 dut_drain inner_gate vdd vdd")
    shifted = shifted.replace(".ends extractor_core", "vshift inner_gate dut_gate 0\n.ends extractor_core")
    assert shifted.count("inner_gate") == 2
    result = spice(folder, "series", [f".include {kit_header(folder)}", shifted, *SOURCES, ".control", "op",
                                      "let low = v(vout)", 'set low = "$&low"',
                                      "let node = v(xmon.dut_gate)", 'set node = "$&node"',
                                      "alter @v.xmon.xextractor.vshift[dc] = 0.01", "op",
                                      "let gain = (v(vout) - $low) / ($node - v(xmon.dut_gate))", "print gain",
                                      ".endc"])
    assert gains[0] == pytest.approx(result["gain"], rel=0.02)


def test_line_sensitivity_agrees_with_a_dc_sweep(core_netlist, tmp_path, monkeypatch, capsys):
    out, figures = bench_figures(line, core_netlist, tmp_path / "bench", monkeypatch, capsys)
    folder = tmp_path / "sweep"
    folder.mkdir()
    sweep = ["dc vdd 1.14 1.26 0.02"]
    sweep += [f"let s{k} = abs(v(vout)[{k + 1}] - v(vout)[{k}]) / 0.02" for k in range(6)]
    sweep += ["let worst = s0"]
    sweep += [f"if s{k} > worst\n let worst = s{k}\nend" for k in range(1, 6)]
    result = spice(folder, "sweep", [f".include {kit_header(folder)}", core_netlist, *SOURCES, ".control",
                                     *sweep, "print worst", ".endc"])
    assert figures[0] == pytest.approx(result["worst"], rel=0.01)


def test_tempco_agrees_with_runs_at_each_temperature(core_netlist, tmp_path, monkeypatch, capsys):
    out, figures = bench_figures(tempco, core_netlist, tmp_path / "bench", monkeypatch, capsys)
    errors = {}
    for temperature in tempco.TEMPERATURES_C:
        folder = tmp_path / f"t{temperature}"
        folder.mkdir()
        reference = "xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1"
        result = spice(folder, "run", [f".include {kit_header(folder, temperature=temperature)}", core_netlist,
                                       *SOURCES, "iref ref vss 666.667n", reference, ".control", "op",
                                       "let error = 1000 * (v(vout) - (v(vdd) - v(ref)))", "print error",
                                       ".endc"])
        errors[temperature] = result["error"]
    slopes = [abs(errors[b] - errors[a]) / (b - a) for a, b in zip(tempco.TEMPERATURES_C, tempco.TEMPERATURES_C[1:])]
    assert figures[0] == pytest.approx(max(slopes), abs=0.002)


def test_delay_line_figure_agrees_with_separate_runs_at_each_supply(core_netlist, tmp_path, monkeypatch, capsys):
    # at ss 125 C the supply moves the delay by about 0.8 ns, well clear of the time step
    corner = {"process": "ss", "temperature": 125}
    out, figures = bench_figures(delay, core_netlist, tmp_path / "bench", monkeypatch, capsys, **corner)
    sweep = {float(s): float(r) for s, r in
             re.findall(r"^shift (\S+) mV: delay \S+ ns, reference (\S+) mV", out, re.MULTILINE)}
    supplies = {float(v): float(d) for v, d in re.findall(r"^zero shift, vdd (\S+) V: delay (\S+) ns", out, re.MULTILINE)}
    bench_change = supplies[1.26] - supplies[1.14]
    reference_per_shift = (sweep[50.0] - sweep[0.0]) / 50

    # each supply in its own run, with the pulse from a plain source; the |Vth| step is a source in series
    # with the DUT's gate instead of a delvto
    series = core_netlist.replace("Xm1 dut_drain dut_gate vdd vdd", "Xm1 dut_drain inner_gate vdd vdd")
    series = series.replace(".ends extractor_core", "vshift inner_gate dut_gate {step}\n.ends extractor_core")
    assert series.count("inner_gate") == 2
    delays = {}
    for name, supply, step in (("low", 1.14, 0.0), ("high", 1.26, 0.0), ("base", 1.2, 0.0), ("step", 1.2, 0.04)):
        folder = tmp_path / name
        folder.mkdir()
        lines = [f".include {kit_header(folder, **corner)}", series.replace("{step}", f"{step:g}"),
                 f"vdd vdd 0 {supply}", "vss vss 0 0", f"vms ms 0 {supply}", "ven en_b 0 0", "vstress stress_b 0 0",
                 f"vpulse pulse 0 pulse(0 {supply} 10n 0.1n 0.1n 2u 4u)",
                 f"xmon vdd vss ms en_b stress_b pulse vout delayed {TOP}",
                 ".control", "set num_threads=1", "tran 0.2n 1u",
                 f"meas tran delay trig v(pulse) val={supply / 2} rise=1 targ v(delayed) val={supply / 2} rise=1",
                 "print delay",
                 ".endc"]
        delays[name] = spice(folder, "run", lines)["delay"] * 1e9
    # the source lowers the diode node by 40 mV below the gate that the DUT's current needs, as a |Vth| 40 mV
    # higher would
    per_vth = (delays["step"] - delays["base"]) / 40
    assert per_vth > 0
    second = (delays["high"] - delays["low"]) / 120 / (per_vth * reference_per_shift)
    assert delays["high"] - delays["low"] == pytest.approx(bench_change, rel=0.2)
    assert (delays["high"] - delays["low"]) * bench_change > 0
    assert dict(zip(["monotonic", "fit_residual_pct", "line_mv_per_mv", "taps_per_sweep"], figures))[
        "line_mv_per_mv"] == pytest.approx(abs(second), rel=0.25)
