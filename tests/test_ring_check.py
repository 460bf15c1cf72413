import subprocess

import klayout.db as db
import pytest

from boxwell import tech
from boxwell.configurations import laid_out_blocks
from boxwell.checks.ring_check import RingCheckError, block_supplies, check, main
from tests.conftest import ROOT

SUPPLIES = {("p", None): {"vdd"}, ("n", None): {"vss"}}


def built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        subprocess.run(["make", "-C", str(ROOT), "views"], check=True)
    return path


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(layer.number, layer.datatype)).insert(db.DBox(x0, y0, x1, y1))


def ring_cell(path, implant=tech.PSDM, device=tech.NSDM, gap=None, li_cut=False, label="vss", well=None,
              licon_gap=None, second_label=None):
    """An nfet in a 10 by 6 um ring of tap, li and licon, labelled on li.

    gap cuts 1 um out of the left side, li_cut cuts the li alone, well draws an N-well over the
    given box, and licon_gap leaves that many um of the bottom side between two licons.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_cell")
    box(cell, tech.DIFF, 4.0, 2.5, 6.0, 3.5)
    box(cell, tech.POLY, 4.8, 2.3, 5.2, 3.7)
    box(cell, device, 3.8, 2.3, 6.2, 3.7)
    sides = [(0.0, 0.0, 10.0, 0.34), (0.0, 5.66, 10.0, 6.0), (0.0, 0.34, 0.34, 5.66), (9.66, 0.34, 10.0, 5.66)]
    for x0, y0, x1, y1 in sides:
        for layer in (tech.TAP, tech.LI):
            box(cell, layer, x0, y0, x1, y1)
        box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    region = db.Region(cell.begin_shapes_rec(layout.layer(tech.TAP.number, tech.TAP.datatype))).merged()
    if gap:
        region -= db.Region(db.Box(-100, 2500, 440, 3500))
    contacts = [(x, 0.085) for x in _steps(0.2, 9.8)] + [(x, 5.83) for x in _steps(0.2, 9.8)]
    contacts += [(0.17, y) for y in _steps(0.6, 5.4)] + [(9.83, y) for y in _steps(0.6, 5.4)]
    if licon_gap is not None:
        middle = 5.0
        contacts = [(x, y) for x, y in contacts
                    if not (y < 1 and middle - licon_gap / 2 - 0.17 < x < middle + licon_gap / 2)]
        contacts += [(middle - licon_gap / 2 - 0.17, 0.085), (middle + licon_gap / 2, 0.085)]
    for x, y in contacts:
        box(cell, tech.LICON, x, y - 0.085, x + 0.17, y + 0.085)
    for layer in (tech.TAP, tech.LI):
        shapes = cell.shapes(layout.layer(layer.number, layer.datatype))
        if layer == tech.TAP or not li_cut:
            kept = region
        else:
            kept = region - db.Region(db.Box(-100, 2500, 440, 3500))
        shapes.clear()
        shapes.insert(kept)
    if well:
        box(cell, tech.NWELL, *well)
    for text, x in ((label, 5.0), (second_label, 7.0)):
        if text:
            shapes = cell.shapes(layout.layer(tech.LI_LABEL.number, tech.LI_LABEL.datatype))
            shapes.insert(db.DText(text, db.DTrans(db.DVector(x, 0.17))))
    layout.write(str(path))
    return path


def _steps(start, stop, pitch=0.34):
    values, x = [], start
    while x < stop:
        values.append(round(x, 3))
        x += pitch
    return values


def test_every_laid_out_block_passes():
    for block in laid_out_blocks():
        count, problems = check(built(block.cell_name), block.cell_name, block_supplies(block))
        assert count == sum(device.device.fingers for device in block.devices()), block.cell_name
        assert problems == [], block.cell_name


def test_the_line_takes_its_ring_nets_from_its_devices():
    line = next(block for block in laid_out_blocks() if block.cell_name == "delay_line")
    assert block_supplies(line) == {("p", "lvt"): {"rail"}, ("p", "standard"): {"vdd"}, ("n", "lvt"): {"vss"}}


def test_closed_contacted_labelled_ring_passes(tmp_path):
    assert check(ring_cell(tmp_path / "a.gds"), "ring_cell", SUPPLIES) == (1, [])


def test_ring_of_the_wrong_tap_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", implant=tech.NSDM), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): no p-tap ring is drawn round it, only an n-tap ring"]


def test_open_ring_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", gap=True), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): its p-tap ring is open"]


def test_ring_with_open_li_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", li_cut=True), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): the li of its ring is open"]


def test_ring_on_another_net_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", label="vdd"), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): its ring carries ['vdd'], not one of ['vss']"]
    _, problems = check(ring_cell(tmp_path / "b.gds", label=None), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): its ring carries no label, not one of ['vss']"]


def test_ring_whose_net_carries_two_labels_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", second_label="vdd"), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): its ring's net carries several labels, ['vdd', 'vss']"]


def test_substrate_ring_in_an_nwell_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", well=(-1.0, -1.0, 11.0, 1.0)), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): its p-tap ring lies in an N-well"]


def test_line_with_its_two_well_rings_swapped_fails(tmp_path):
    # the stage pfets are lvt devices on rail and the logic pfets standard ones on vdd
    line = next(block for block in laid_out_blocks() if block.cell_name == "delay_line")
    layout = db.Layout()
    layout.read(str(built("delay_line")))
    top = layout.cell("delay_line")
    index = layout.find_layer(tech.MET1_LABEL.number, tech.MET1_LABEL.datatype)
    swapped = {"rail": "vdd", "vdd": "rail"}
    for shape in list(top.shapes(index).each()):
        if shape.is_text() and shape.text_string in swapped:
            shape.text_string = swapped[shape.text_string]
    copy = tmp_path / "delay_line.gds"
    layout.write(str(copy))
    count, problems = check(copy, "delay_line", block_supplies(line))
    assert sum("its ring carries ['vdd'], not one of ['rail']" in problem for problem in problems) == 25
    assert sum("its ring carries ['rail'], not one of ['vdd']" in problem for problem in problems) == 5
    assert len(problems) == 30


def test_uncontacted_stretch_just_past_its_reach_fails(tmp_path):
    # a stretch of 2 um between contacts leaves its middle 1 um from either
    assert check(ring_cell(tmp_path / "a.gds", licon_gap=1.95), "ring_cell", SUPPLIES)[1] == []
    _, problems = check(ring_cell(tmp_path / "b.gds", licon_gap=2.05), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): its ring has stretches more than 1 um from a licon"]


def test_device_in_no_well_of_its_kind_fails(tmp_path):
    _, problems = check(ring_cell(tmp_path / "a.gds", well=(3.0, 2.0, 7.0, 4.0)), "ring_cell", SUPPLIES)
    assert problems == ["nfet at (5.000, 3.000): sits in an N-well, not on the substrate"]
    _, problems = check(ring_cell(tmp_path / "b.gds", device=tech.PSDM), "ring_cell", SUPPLIES)
    assert problems == ["pfet at (5.000, 3.000): sits in no N-well"]


def test_missing_unreadable_and_empty_inputs_fail(tmp_path):
    with pytest.raises(RingCheckError, match="no GDS at"):
        check(tmp_path / "none.gds", "delay_line", SUPPLIES)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(RingCheckError, match="cannot be read"):
        check(garbled, "delay_line", SUPPLIES)
    with pytest.raises(RingCheckError, match="holds no cell other"):
        check(built("delay_line"), "other", SUPPLIES)
    with pytest.raises(RingCheckError, match="holds no device"):
        check(built("guard_ring_nwell"), "guard_ring_nwell", SUPPLIES)


def test_command_exit_codes(tmp_path, capsys):
    good = ring_cell(tmp_path / "a.gds")
    assert main([str(good), "ring_cell", "--nwell", "vdd", "--psub", "vss"]) == 0
    bad = ring_cell(tmp_path / "b.gds", gap=True)
    assert main([str(bad), "ring_cell", "--nwell", "vdd", "--psub", "vss"]) == 1
    assert "its p-tap ring is open" in capsys.readouterr().out
    assert main([str(tmp_path / "none.gds"), "ring_cell", "--nwell", "vdd", "--psub", "vss"]) == 2
    with pytest.raises(SystemExit):
        main([str(good), "ring_cell"])
