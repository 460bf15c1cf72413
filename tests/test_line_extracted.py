import os
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import line_extracted  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

HEADER = ".subckt delay_line rail pulse delayed nbias meas meas_b vdd vss\n"
BODY = "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nC0 a b 1e-15\n.ends delay_line\n"


def test_extracted_line_is_renamed_beside_the_schematic():
    text = line_extracted.renamed(HEADER + BODY, "case")
    assert text.splitlines()[0] == ".subckt delay_line_extracted rail pulse delayed nbias meas meas_b vdd vss"
    assert text.splitlines()[-1] == ".ends delay_line_extracted"


def test_garbled_extracted_lines_fail():
    with pytest.raises(BenchError, match="no subcircuit delay_line"):
        line_extracted.renamed(BODY, "case")
    with pytest.raises(BenchError, match="ports"):
        line_extracted.renamed(HEADER.replace("pulse delayed", "delayed pulse") + BODY, "case")
    with pytest.raises(BenchError, match="no .ends"):
        line_extracted.renamed(HEADER + BODY.replace(".ends delay_line\n", ""), "case")


def test_missing_extracted_line_fails(tmp_path, monkeypatch):
    layout = tmp_path / "delay_line.gds"
    layout.write_text("")
    monkeypatch.setattr(line_extracted, "LAYOUT", layout)
    monkeypatch.setattr(line_extracted, "EXTRACTED", tmp_path / "none.spice")
    with pytest.raises(BenchError, match="none.spice cannot be read: run make extracted"):
        line_extracted.bench(None)


def test_extracted_line_older_than_its_layout_fails(tmp_path, monkeypatch):
    extracted, layout = tmp_path / "delay_line.spice", tmp_path / "delay_line.gds"
    extracted.write_text(HEADER + BODY)
    layout.write_text("")
    os.utime(extracted, (1000, 1000))
    monkeypatch.setattr(line_extracted, "LAYOUT", layout)
    monkeypatch.setattr(line_extracted, "EXTRACTED", extracted)
    with pytest.raises(BenchError, match="is older than"):
        line_extracted.bench(None)
