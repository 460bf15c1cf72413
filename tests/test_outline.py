import pytest

from boxwell.checks.outline import OutlineError, gate_area, lef_area, main
from boxwell.views import gds
from tests.conftest import ROOT
from tests.test_ring_check import built

CASES = ROOT / "tests" / "cases"


def lef(path, cell, width, height):
    path.write_text(f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS BLOCK ;\n  SIZE {width} BY {height} ;\nEND {cell}\n"
                    "END LIBRARY\n")
    return path


def views(tmp_path, width, height, netlist="outline_line.spice"):
    (tmp_path / "lef").mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    lef(tmp_path / "lef" / "delay_line.lef", "delay_line", width, height)
    (tmp_path / "spice" / "delay_line.spice").write_text((CASES / netlist).read_text())
    return tmp_path


def test_line_gate_area_by_hand():
    # a stage: pstarve and nstarve 2 x 1, pinv and ninv 1 x 0.35, load 2 x 1, ramp cap 1 x 1, detector
    # 2 x 0.35, so 8.4 um2; the load bias 2 + 2 + 0.35 + 0.35; the shifter 0.35 + 0.42 + 0.35; the
    # nand and nor 2 x 1 x 0.25 + 2 x 0.5 x 0.35 each
    by_hand = 8 * 8.4 + 4.7 + 1.12 + 2 * 0.85
    assert gate_area(ROOT / "build" / "spice" / "delay_line.spice", "delay_line") == pytest.approx(by_hand)


def test_line_outline_by_hand():
    # height: the substrate ring with its implant (0.465), 0.27 to the nfets, 2 um of diffusion, the heads
    # (0.55) and 0.8 um of tracks, the rail ring's lower side (0.34), 0.27 to the pfets, 2 um of diffusion,
    # the heads and 0.6 um of tracks, the upper side, the well past it (0.18), 0.13 to the substrate ring
    height = 0.465 + 0.27 + 2 + 0.55 + 0.8 + 0.34 + 0.27 + 2 + 0.55 + 0.6 + 0.34 + 0.18 + 0.13 + 0.465
    # width: the first chain at 0.92 um inside the substrate ring, eight stages at a pitch of the nfet chain
    # (0.29 + 0.35 + 0.37 + 1 + 0.37 + 1 + 0.37 + 0.35 + 0.29) and 0.27; the load bias to 41.22 um; its pfet
    # chain ends at 39.78 um and the rail's ring 0.27 past it; 1.27 um of well spacing between the rings;
    # the logic pfet chain of 3.82 um 0.27 inside the vdd ring; 0.13 from that well to the substrate ring
    pitch = 0.29 + 0.35 + 0.37 + 1 + 0.37 + 1 + 0.37 + 0.35 + 0.29 + 0.27
    rail_right = 0.92 + 8 * pitch + 1.58 + 0.27
    supply_right = rail_right + 0.34 + 0.18 + 1.27 + 0.18 + 0.34 + 0.27 + 3.82 + 0.27
    width = supply_right + 0.34 + 0.18 + 0.13 + 2 * 0.465
    outline = lef_area(ROOT / "build" / "lef" / "delay_line.lef", "delay_line")
    assert (width, height) == pytest.approx((48.30, 8.96))
    assert outline == pytest.approx(width * height, abs=1e-3)


def test_line_outline_is_its_drawn_boundary():
    built("delay_line")
    layout = gds.new_layout()
    layout.read(str(ROOT / "build" / "gds" / "delay_line.gds"))
    box = gds.boundary(layout.cell("delay_line"))
    outline = lef_area(ROOT / "build" / "lef" / "delay_line.lef", "delay_line")
    assert outline == pytest.approx(box.width() * box.height(), abs=1e-3)


def test_two_level_netlist_by_hand(tmp_path):
    assert gate_area(CASES / "outline_line.spice", "delay_line") == pytest.approx(3.05)


def test_outline_just_past_its_share_fails(tmp_path, capsys):
    assert main([str(views(tmp_path / "a", 50, 9.9998)), "delay_line"]) == 0
    assert main([str(views(tmp_path / "b", 50, 10.0002)), "delay_line"]) == 1
    assert "over its share" in capsys.readouterr().out


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(OutlineError, match="no LEF"):
        lef_area(tmp_path / "none.lef", "delay_line")
    with pytest.raises(OutlineError, match="has no SIZE"):
        lef_area(lef(tmp_path / "a.lef", "delay_line", "", "").with_suffix(".lef"), "delay_line")
    with pytest.raises(OutlineError, match="no macro delay_line"):
        lef_area(lef(tmp_path / "b.lef", "other", 1, 1), "delay_line")
    with pytest.raises(OutlineError, match="an unread line: R1"):
        gate_area(CASES / "outline_garbled.spice", "delay_line")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "outline_garbled.spice").read_text().replace("R1 a b 1k\n", ""))
    with pytest.raises(OutlineError, match="not w and l"):
        gate_area(garbled, "delay_line")
    garbled.write_text(garbled.read_text().replace("w=2 nf=1", "w=2 l=1 nf=1"))
    with pytest.raises(OutlineError, match="calls nowhere"):
        gate_area(garbled, "delay_line")
    with pytest.raises(OutlineError, match="has no subcircuit other"):
        gate_area(CASES / "outline_line.spice", "other")
    assert main([str(views(tmp_path / "c", 50, 9)), "follower_x"]) == 2
    assert main([str(tmp_path / "missing"), "delay_line"]) == 2
