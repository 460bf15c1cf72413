import re
import subprocess

import pytest

from tests.conftest import ROOT


def run(bench, fixtures, parameters, tmp_path):
    deck = (ROOT / "benches" / bench).read_text().splitlines()
    lines = [deck[0], ".param vdd = 1.2"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
    for fixture in [fixtures] if isinstance(fixtures, str) else fixtures:
        lines += (ROOT / "tests" / "cases" / fixture).read_text().splitlines()
    lines += deck[1:]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))


@pytest.mark.parametrize("offset", [0.55e-3, -0.55e-3, 0.45e-3, -0.45e-3])
def test_pair_bench_reads_a_known_offset(offset, tmp_path):
    figures = run("pair.sp", "pair_with_offset.spice", {"offset": offset}, tmp_path)
    assert figures["offset_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.005)


@pytest.mark.parametrize("error", [0.011, -0.011, 0.009, -0.009])
def test_mirror_bench_reads_a_known_ratio_error(error, tmp_path):
    figures = run("mirror.sp", "mirror_with_error.spice", {"gm": 1e-4 * (1 + error)}, tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(abs(error) * 100, abs=0.01)


@pytest.mark.parametrize("boost", [9.9, 10.1, 40.0])
def test_cascode_bench_reads_a_known_boost(boost, tmp_path):
    figures = run("cascode.sp", ["kit_standins.spice", "cascode_with_boost.spice"],
                  {"gm": 1e-5, "gds": 1e-8, "boost": boost}, tmp_path)
    assert figures["boost"] == pytest.approx(boost, rel=1e-4)


STAGE = {"gm": 1e-5, "gds": 1e-8}


def test_stage_bench_reads_a_delay_that_rises_as_the_current_falls(tmp_path):
    figures = run("stage.sp", ["kit_standins.spice", "stage_with_slew.spice"],
                  {**STAGE, "gain": 1e-5, "knee": 0, "order": 1}, tmp_path)
    assert figures["monotonic"] == 1


def test_stage_bench_reads_a_delay_that_falls_at_one_step(tmp_path):
    # the bias runs from 0.8 V down to 0.2 V, so a knee at 0.48 V makes the slew fall and then rise
    figures = run("stage.sp", ["kit_standins.spice", "stage_with_slew.spice"],
                  {**STAGE, "gain": 1e-3, "knee": 0.48, "order": 2}, tmp_path)
    assert figures["monotonic"] == 0


def test_stage_bench_prints_no_figure_for_a_stage_that_never_switches(tmp_path):
    figures = run("stage.sp", ["kit_standins.spice", "stage_with_slew.spice"],
                  {**STAGE, "gain": 0, "knee": 0, "order": 1}, tmp_path)
    assert "monotonic" not in figures


@pytest.mark.parametrize("bench, figure", [("pair.sp", "offset_mv"), ("mirror.sp", "ratio_error_pct"),
                                           ("cascode.sp", "boost"), ("stage.sp", "monotonic")])
def test_bench_without_its_cell_prints_no_figure(bench, figure, tmp_path):
    (tmp_path / "empty.spice").write_text("* no cell\n")
    deck = (ROOT / "benches" / bench).read_text()
    lines = deck.splitlines()
    standins = (ROOT / "tests" / "cases" / "kit_standins.spice").read_text()
    text = "\n".join([lines[0], ".param vdd = 1.2 gm = 1e-5 gds = 1e-8", standins, *lines[1:]])
    (tmp_path / "run.sp").write_text(text.replace(".control", ".include empty.spice\n.control", 1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert f"{figure} = " not in result.stdout
