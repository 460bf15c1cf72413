import pytest

from boxwell.configurations import configurations
from boxwell.layout.dense_rows import unfolded
from boxwell.devices import Mosfet
from boxwell.layout.matching import dummy
from boxwell.primitives.catalog import primitives
from boxwell.primitives.guard_ring import GuardRing
from boxwell.primitives.matched_pair import MatchedPair
from boxwell.primitives.ratioed_mirror import RatioedMirror

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def header(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


def test_pair_ports_and_devices():
    pair = MatchedPair(Mosfet(PFET, 5.75, 0.35), units=4)
    text = pair.spice()
    assert header(text) == [".subckt", "matched_pair", "d1", "d2", "g1", "g2", "s", "b"]
    lines = devices(text)
    side_a, side_b = ["d1", "g1", "s", "b"], ["d2", "g2", "s", "b"]
    assert [line[1:5] for line in lines[1:-1]] == [side_a, side_b, side_b, side_a] * 2
    assert lines[0][1:5] == lines[-1][1:5] == ["b", "b", "b", "b"]
    # under 1 um long, a dummy is of the unit's size
    assert {tuple(line[6:8]) for line in lines} == {("w=5.75", "l=0.35")}
    assert "m=" not in text


def test_mirror_ports_and_ratio():
    mirror = RatioedMirror(Mosfet(NFET_LVT, 5.0, 4.0), ratio=10)
    text = mirror.spice()
    assert header(text) == [".subckt", "ratioed_mirror", "in", "out", "s", "b"]
    lines = devices(text)
    assert sum(line[1:4] == ["out", "in", "s"] for line in lines) == 10
    assert sum(line[1:4] == ["in", "in", "s"] for line in lines) == 1
    assert sum(line[1:4] == ["b", "b", "b"] for line in lines) == 2
    # the input sits in the middle of the active devices
    active = [line[1] for line in lines[1:-1]]
    assert active.index("in") == 5
    assert {tuple(line[6:8]) for line in lines[1:-1]} == {("w=5", "l=4")}
    assert lines[0][6:8] == lines[-1][6:8] == ["w=5", "l=0.5"]


@pytest.mark.parametrize("ratio", [0, -1, 2.0, True])
def test_mirror_refuses_a_garbled_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        RatioedMirror(Mosfet(NFET_LVT, 5.0, 4.0), ratio=ratio)


@pytest.mark.parametrize("configuration", configurations(), ids=lambda configuration: configuration.variant)
def test_pair_and_mirror_are_the_extractors_groups(configuration):
    found = {device.name: device for device in configuration.monitor().extractor.devices()}

    def fingers(name):
        return [finger.device for finger in unfolded(found[name])]

    pair, mirror = catalog("matched_pair"), catalog("ratioed_mirror")
    for name in ("m2", "m5", "m3", "m4"):
        assert fingers(name) == [pair.device] * pair.units
    assert fingers("bias/q3") == [mirror.device]
    assert fingers("bias/q4") == [mirror.device] * mirror.ratio

    # the sign-off cells draw the dummies that the extractor draws
    for cell, names in ((pair, ("dummy_m2_left", "dummy_m3_right")),
                        (mirror, ("bias/dummy_q_left", "bias/dummy_q_right"))):
        ends = [unit.device for unit in cell.plan().units if unit.name.startswith("dummy")]
        assert ends == [dummy(cell.device)] * 2
        assert [found[name].device for name in names] == ends


def test_ring_ports_and_refusals():
    ring = GuardRing("nwell", 10.0, 6.0, "vdd", name="guard_ring_nwell")
    assert header(ring.spice()) == [".subckt", "guard_ring_nwell", "vdd"]
    assert devices(ring.spice()) == []
    with pytest.raises(ValueError, match="neither nwell nor psub"):
        GuardRing("pwell", 10.0, 6.0, "vss")
    with pytest.raises(ValueError, match="under 1 um"):
        GuardRing("psub", 0.5, 6.0, "vss")


def test_mixed_polarity_row_is_refused():
    from boxwell.primitives.device_row import DeviceRow, Unit
    units = (Unit(Mosfet(NFET_LVT, 2.0, 4.0), "a", "g", "s", "n1"), Unit(Mosfet(PFET_LVT, 2.0, 4.0), "a", "g", "s", "p1"))
    with pytest.raises(ValueError, match="one polarity"):
        DeviceRow("mixed", units, "b", ("a", "g", "s", "b"))


NFET_NATIVE = "sky130_fd_pr__nfet_03v3_nvt"


def catalog(cell_name):
    return next(item for item in primitives() if item.cell_name == cell_name)


def test_cascode_ports_and_series_devices():
    from boxwell.primitives.cascode import StackedCascode
    cascode = StackedCascode(Mosfet(NFET_LVT, 2.0, 4.0), Mosfet(NFET_LVT, 2.0, 1.0))
    text = cascode.spice()
    assert header(text) == [".subckt", "stacked_cascode", "d", "gc", "g", "s", "b"]
    lines = devices(text)
    assert [line[1:5] for line in lines] == [["mid", "g", "s", "b"], ["d", "gc", "mid", "b"]]
    assert [line[6:8] for line in lines] == [["w=2", "l=4"], ["w=2", "l=1"]]


def test_cascode_of_mixed_polarity_is_refused():
    from boxwell.primitives.cascode import StackedCascode
    with pytest.raises(ValueError, match="polarity"):
        StackedCascode(Mosfet(NFET_LVT, 2.0, 4.0), Mosfet(PFET_LVT, 2.0, 1.0))


def test_switch_ports_and_gates():
    from boxwell.primitives.cmos_switch import CmosSwitch
    switch = CmosSwitch(Mosfet(PFET, 1.0, 0.25), Mosfet(NFET_LVT, 1.0, 0.35))
    text = switch.spice()
    assert header(text) == [".subckt", "cmos_switch", "a", "b", "en", "en_b", "vdd", "vss"]
    assert sorted(line[1:6] for line in devices(text)) == [
        ["a", "en", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"], ["a", "en_b", "b", "vdd", PFET]]


def test_switch_refuses_a_short_pfet_and_swapped_devices():
    from boxwell.primitives.cmos_switch import CmosSwitch
    # design review R4: 0.245 um is one grid step under the shortest pfet_01v8 that may be switched off
    with pytest.raises(ValueError, match="at least 0.25 um"):
        CmosSwitch(Mosfet(PFET, 1.0, 0.245), Mosfet(NFET_LVT, 1.0, 0.35))
    with pytest.raises(ValueError, match="in that order"):
        CmosSwitch(Mosfet(NFET_LVT, 1.0, 0.35), Mosfet(PFET, 1.0, 0.25))


def test_stage_ports_and_devices():
    from boxwell.primitives.starved_inverter import StarvedInverter
    stage = catalog("starved_inverter")
    assert isinstance(stage, StarvedInverter)
    text = stage.spice()
    assert header(text) == [".subckt", "starved_inverter", "in", "out", "vbp", "vbn", "top", "vdd", "vss"]
    assert sorted(line[1:5] for line in devices(text)) == sorted([
        ["xp", "vbp", "top", "vdd"], ["out", "in", "xp", "vdd"], ["out", "in", "xn", "vss"],
        ["xn", "vbn", "vss", "vss"]])


def test_stage_refuses_a_device_of_the_wrong_polarity():
    from boxwell.primitives.starved_inverter import StarvedInverter
    device = Mosfet(NFET_LVT, 1.0, 0.35)
    with pytest.raises(ValueError, match="starve_p is not a pfet"):
        StarvedInverter(device, Mosfet(PFET_LVT, 1.0, 0.35), device, device)


def test_native_cell_and_its_refusals():
    from boxwell.primitives.native_device import NativeDevice
    from boxwell.tech import KitError
    native = catalog("native_nfet")
    assert header(native.spice()) == [".subckt", "native_nfet", "d", "g", "s", "b"]
    assert devices(native.spice())[0][5] == NFET_NATIVE
    with pytest.raises(ValueError, match="not a native device"):
        NativeDevice(Mosfet(NFET_LVT, 4.0, 0.5))
    # design review R6: the kit models the native device only from 0.5 um to 0.908 um
    for length in (0.45, 1.0):
        with pytest.raises(KitError, match="outside"):
            NativeDevice(Mosfet(NFET_NATIVE, 4.0, length))


def test_unmodelled_lvt_sizes_are_refused():
    from boxwell.tech import KitError
    # lvt devices stop at 0.35 um, one grid step under is refused
    with pytest.raises(KitError, match="outside"):
        Mosfet(NFET_LVT, 2.0, 0.345)
    with pytest.raises(KitError, match="under 0.42 um"):
        Mosfet(PFET_LVT, 0.4, 1.0)


def test_catalog_sizes_of_the_new_primitives():
    cascode, switch, stage = catalog("stacked_cascode"), catalog("cmos_switch"), catalog("starved_inverter")
    assert (cascode.lower.width, cascode.lower.length) == (2.0, 4.0)
    assert switch.pfet.model == PFET and switch.pfet.length >= 0.25
    for device in (stage.starve_p, stage.invert_p, stage.invert_n, stage.starve_n, switch.nfet):
        assert device.model in (PFET_LVT, NFET_LVT) and device.length >= 0.35


def test_bench_devices_match_the_catalog():
    from tests.conftest import ROOT
    cascode, stage = catalog("stacked_cascode"), catalog("starved_inverter")
    lone = f"{cascode.lower.model} w={cascode.lower.width:g} l={cascode.lower.length:g} nf=1"
    assert (ROOT / "benches" / "cascode.sp").read_text().count(lone) == 2
    deck = (ROOT / "benches" / "stage.sp").read_text()
    for device in (stage.starve_n, stage.starve_p):
        assert f"{device.model} w={device.width:g} l={device.length:g} nf=1" in deck
    mirror = catalog("ratioed_mirror")
    assert f".param ratio = {mirror.ratio}\n" in (ROOT / "benches" / "mirror.sp").read_text()


def test_row_net_rules():
    from boxwell.primitives.device_row import DeviceRow, Unit
    device = Mosfet(NFET_LVT, 2.0, 4.0)
    units = (Unit(device, "d", "g", "x", "n1"), Unit(device, "x", "g", "s", "n2"))
    DeviceRow("ok", units, "b", ("d", "g", "s", "b"), internal=("x",))
    with pytest.raises(ValueError, match="neither ports nor internal"):
        DeviceRow("lost", units, "b", ("d", "g", "s", "b"))
    with pytest.raises(ValueError, match="both ports and internal"):
        DeviceRow("twice", units, "b", ("d", "g", "s", "b", "x"), internal=("x",))
    with pytest.raises(ValueError, match="reach no device"):
        DeviceRow("unused", units, "b", ("d", "g", "s", "b", "spare"), internal=("x",))
    with pytest.raises(ValueError, match="bulk"):
        DeviceRow("nobulk", units, "b", ("d", "g", "s"), internal=("x",))


def test_stack_net_rules():
    from boxwell.primitives.device_row import DeviceRow, Unit
    from boxwell.primitives.device_stack import DeviceStack
    n, p = Mosfet(NFET_LVT, 1.0, 0.35), Mosfet(PFET_LVT, 1.0, 0.35)
    lower = DeviceRow("n", (Unit(n, "a", "g", "x", "n1"),), "vss", ("a", "g", "vss"), internal=("x",))
    upper = DeviceRow("p", (Unit(p, "a", "g", "vdd", "p1"),), "vdd", ("a", "g", "vdd"))
    assert DeviceStack("ok", (lower, upper), ("g", "vdd", "vss")).joined() == ["a", "g"]
    with pytest.raises(ValueError, match="neither a port nor shared"):
        DeviceStack("dangling", (lower, DeviceRow("p", (Unit(p, "c", "g", "vdd", "p1"),), "vdd",
                                                  ("c", "g", "vdd"))), ("g", "vdd", "vss"))
    with pytest.raises(ValueError, match="appears in another row"):
        DeviceStack("leak", (lower, DeviceRow("p", (Unit(p, "a", "g", "x", "p1"),), "vdd",
                                              ("a", "g", "x", "vdd"))), ("g", "x", "vdd", "vss"))
    with pytest.raises(ValueError, match="bulk in one row"):
        DeviceStack("bulk", (lower, DeviceRow("p", (Unit(p, "a", "vss", "vdd", "p1"),), "vdd",
                                              ("a", "vss", "vdd"))), ("g", "vdd", "vss"))
    with pytest.raises(ValueError, match="repeat across rows"):
        DeviceStack("names", (lower, DeviceRow("p", (Unit(p, "a", "g", "vdd", "n1"),), "vdd",
                                               ("a", "g", "vdd"))), ("g", "vdd", "vss"))
    with pytest.raises(ValueError, match="reach no row"):
        DeviceStack("spare", (lower, upper), ("g", "vdd", "vss", "spare"))


@pytest.mark.parametrize("width", [3.07, 3.1, 3.135, 10.0])
def test_ring_tap_passes_each_contact_along_its_side(width):
    # licon.7: the tap passes a tap contact by 0.12 um in one direction, and across the ring it passes by less
    import klayout.db as db
    from boxwell import tech
    ring = GuardRing("nwell", width, 2.0, "vdd")
    layout = db.Layout()
    cell = ring.layout(layout)
    outer = ring.outer
    index = layout.layer(tech.LICON.number, tech.LICON.datatype)
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        if box.bottom < ring.inner.y0 or box.top > ring.inner.y1:
            assert box.left - outer.x0 >= 0.12 - 1e-9 and outer.x1 - box.right >= 0.12 - 1e-9
