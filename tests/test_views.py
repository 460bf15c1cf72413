import re

import klayout.db as db
import pytest

from boxwell.build import build
from boxwell.primitives.catalog import primitives
from boxwell.tech import KitError
from boxwell import tech
from boxwell.views import gds, lef


LAYOUTS = []


def built(item):
    layout = gds.new_layout()
    LAYOUTS.append(layout)   # a cell lives only as long as its layout
    cell = item.layout(layout)
    gds.normalise(cell)
    return cell


def test_lef_size_is_the_boundary_of_every_cell():
    for item in primitives():
        cell = built(item)
        text = lef.write_lef(cell)
        width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
        box = cell.dbbox()
        assert (width, height) == pytest.approx((box.width(), box.height()), abs=1e-6), item.cell_name


def test_nwell_ring_size_by_hand():
    # inner 10 x 6 um, ring 0.34 um a side, well 0.18 um past the ring: 11.04 x 7.04 um
    ring = next(item for item in primitives() if item.cell_name == "guard_ring_nwell")
    text = lef.write_lef(built(ring))
    assert "SIZE 11.040 BY 7.040 ;" in text


def test_lef_pins_are_the_ports():
    for item in primitives():
        text = lef.write_lef(built(item))
        assert sorted(re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)) == sorted(item.ports), item.cell_name


def test_a_label_without_its_pin_shape_is_refused():
    layout = gds.new_layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(68, 5)).insert(db.DText("a", db.DTrans(db.DVector(1, 1))))
    cell.shapes(layout.layer(*[tech.BOUNDARY.number, tech.BOUNDARY.datatype])).insert(db.DBox(0, 0, 2, 2))
    with pytest.raises(ValueError, match="label a has 0 pin shapes"):
        lef.write_lef(cell)


def test_build_writes_nothing_when_the_kit_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    tech.model_bins.cache_clear()
    try:
        with pytest.raises(KitError, match="model file is missing"):
            build(tmp_path / "out")
    finally:
        tech.model_bins.cache_clear()
    assert not (tmp_path / "out").exists()
    assert list(tmp_path.iterdir()) == []
