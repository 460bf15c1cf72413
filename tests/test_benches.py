import re
import subprocess

import pytest

from tests.conftest import ROOT


def run(bench, fixture, parameters, tmp_path):
    deck = (ROOT / "benches" / bench).read_text().splitlines()
    lines = [deck[0], ".param vdd = 1.2"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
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
    figures = run("mirror.sp", "mirror_with_error.spice", {"gm": 4e-5 * (1 + error)}, tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(abs(error) * 100, abs=0.01)


def test_bench_without_its_cell_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no cell\n")
    deck = (ROOT / "benches" / "pair.sp").read_text()
    (tmp_path / "run.sp").write_text(deck.replace(".control", ".include empty.spice\n.control", 1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert "offset_mv = " not in result.stdout
