import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from boxwell.checks.ring_extraction import extract, problems
from tests.conftest import ROOT

RINGS = [("guard_ring_nwell", "vdd"), ("guard_ring_psub", "vss")]


def built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        subprocess.run(["make", "-C", str(ROOT), "views"], check=True)
    return path


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


@pytest.mark.parametrize("cell, supply", RINGS)
def test_built_ring_is_one_net_with_its_port(cell, supply):
    assert problems(extract(built(cell), cell), cell, supply) == []


@pytest.mark.parametrize("cell, supply", RINGS)
def test_ring_without_its_label_fails(cell, supply, tmp_path):
    def unlabel(layout, top):
        for datatype in (5, 16):
            index = layout.find_layer(68, datatype)
            if index is not None:
                top.shapes(index).clear()
    copy = edited(built(cell), tmp_path / f"{cell}.gds", unlabel)
    # with no port Magic writes no subcircuit at all
    assert problems(extract(copy, cell), cell, supply) == ["0 subcircuits in the extracted netlist, not 1"]


@pytest.mark.parametrize("cell, supply", RINGS)
def test_ring_with_a_loose_piece_of_metal_fails(cell, supply, tmp_path):
    def loose_metal(layout, top):
        top.shapes(layout.layer(68, 20)).insert(db.DBox(4.0, 3.0, 6.0, 3.5))
    copy = edited(built(cell), tmp_path / f"{cell}.gds", loose_metal)
    assert any("more than one net" in problem for problem in problems(extract(copy, cell), cell, supply))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract(tmp_path / "none.gds", "guard_ring_nwell")


def test_garbled_netlists_fail():
    assert problems("", "guard_ring_nwell", "vdd") == ["0 subcircuits in the extracted netlist, not 1"]
    text = ".subckt guard_ring_nwell vdd\nX0 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1\nfoo bar\n.ends\n"
    found = problems(text, "guard_ring_nwell", "vdd")
    assert any("a device in the ring" in problem for problem in found)
    assert any("an unread line" in problem for problem in found)
    assert problems(".subckt other vss\n.ends\n", "guard_ring_nwell", "vdd") == [
        "the extracted cell is other, not guard_ring_nwell", "the extracted ports are ['vss'], not ['vdd']"]
