import pytest

from boxwell import tech
from boxwell.devices import Mosfet
from boxwell.layout.draw import cut_positions
from boxwell.tech import KitError, parse_bins
from tests.conftest import ROOT

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"


def test_spice_line_of_one_finger():
    line, = Mosfet(PFET_LVT, 2.0, 4.0).spice("m1", "d", "g", "s", "b")
    assert line == "Xm1 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1"


def test_fingers_are_repeated_lines_without_multiplier():
    lines = Mosfet(NFET_LVT, 1.0, 0.5, fingers=3).spice("m2", "d", "g", "s", "b")
    assert [line.split()[0] for line in lines] == ["Xm2_0", "Xm2_1", "Xm2_2"]
    assert all("m=" not in line and "w=1 l=0.5 nf=1" in line for line in lines)
    assert Mosfet(NFET_LVT, 1.0, 0.5, fingers=3).total_width == pytest.approx(3.0)


@pytest.mark.parametrize("model, length", [(PFET_LVT, 0.35), (NFET_LVT, 0.35), (NATIVE, 0.5), (NATIVE, 0.9),
                                           (PFET, 0.15)])
def test_sizes_at_the_limits_are_accepted(model, length):
    assert Mosfet(model, 1.0, length).length == length


@pytest.mark.parametrize("model, length", [(PFET_LVT, 0.345), (NFET_LVT, 0.3), (NATIVE, 0.45), (NATIVE, 0.495),
                                           (NATIVE, 0.905), (NATIVE, 1.0), (PFET, 0.145)])
def test_lengths_past_the_limits_are_refused(model, length):
    with pytest.raises(KitError, match=rf"{model}: L = {length:g} um is outside"):
        Mosfet(model, 1.0, length)


def test_width_outside_every_bin_is_refused():
    assert Mosfet(PFET_LVT, 1010.0, 4.0).width == 1010.0
    with pytest.raises(KitError, match=r"no model bin holds W = 1010.01 um, L = 4 um"):
        Mosfet(PFET_LVT, 1010.01, 4.0)
    with pytest.raises(KitError, match=r"W = 0.415 um is under 0.42 um"):
        Mosfet(PFET_LVT, 0.415, 4.0)


def test_unknown_model_is_refused():
    with pytest.raises(KitError, match="nokit: no such MOSFET"):
        Mosfet("nokit", 1.0, 1.0)


@pytest.mark.parametrize("field, value", [("width", -1.0), ("width", "2"), ("length", float("nan")),
                                          ("length", 0.1234), ("fingers", 0), ("fingers", 1.5)])
def test_garbled_parameters_are_refused(field, value):
    arguments = dict(model=PFET_LVT, width=2.0, length=4.0, fingers=1)
    arguments[field] = value
    with pytest.raises(KitError, match=PFET_LVT):
        Mosfet(**arguments)


def test_missing_model_file_names_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tech.model_bins.cache_clear()
    try:
        with pytest.raises(KitError, match="model file is missing: .*models_fet.spice"):
            Mosfet(PFET_LVT, 2.0, 4.0)
    finally:
        tech.model_bins.cache_clear()


def test_bin_parser_on_a_small_model_file():
    bins = parse_bins((ROOT / "tests" / "cases" / "models_small.spice").read_text())
    assert len(bins[PFET_LVT]) == 2
    assert bins[PFET_LVT][0].lmin == pytest.approx(3.5e-7)
    assert bins[PFET_LVT][0].wmax == pytest.approx(1e-6)   # rdswmin is not read as wmin
    assert bins[NATIVE][0].holds(0.5, 0.55)
    assert not bins[NATIVE][0].holds(0.5, 0.65)
    assert not bins[NATIVE][0].holds(0.8, 0.55)


def test_contact_rows_stay_inside_their_span():
    for start, stop in [(0.06, 1.94), (0.0, 0.17), (0.12, 0.5), (0.055, 3.91)]:
        centres = cut_positions(start, stop, 0.17, 0.17)
        assert centres[0] - 0.085 >= start - 1e-9
        assert centres[-1] + 0.085 <= stop + 1e-9
        assert all(b - a >= 0.34 - 1e-9 for a, b in zip(centres, centres[1:]))
    assert cut_positions(0.0, 0.165, 0.17, 0.17) == []
    assert len(cut_positions(0.06, 1.94, 0.17, 0.17)) == 6


def test_device_layout_holds_its_contacts_and_markers():
    import klayout.db as db
    layout = db.Layout()
    drawn = Mosfet(PFET_LVT, 2.0, 4.0).layout(layout)
    assert [terminal for terminal, _ in drawn.columns] == ["s", "d"]
    assert drawn.diffusion.width == pytest.approx(4.0 + 2 * 0.29)
    present = {layout.get_info(index).layer * 1000 + layout.get_info(index).datatype
               for index in layout.layer_indexes() if not drawn.cell.bbox_per_layer(index).empty()}
    assert {65020, 66020, 66044, 67020, 67044, 68020, 94020, 125044, 64020, 95020} <= present
    assert 93044 not in present
