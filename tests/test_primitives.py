import pytest

from boxwell.devices import Mosfet
from boxwell.primitives.catalog import primitives
from boxwell.primitives.guard_ring import GuardRing
from boxwell.primitives.matched_pair import MatchedPair
from boxwell.primitives.ratioed_mirror import RatioedMirror

PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def header(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


def test_pair_ports_and_devices():
    pair = MatchedPair(Mosfet(PFET_LVT, 2.0, 4.0), units=2)
    text = pair.spice()
    assert header(text) == [".subckt", "matched_pair", "d1", "d2", "g1", "g2", "s", "b"]
    lines = devices(text)
    assert [line[1:5] for line in lines[1:-1]] == [["d1", "g1", "s", "b"], ["d2", "g2", "s", "b"],
                                                    ["d2", "g2", "s", "b"], ["d1", "g1", "s", "b"]]
    assert lines[0][1:5] == lines[-1][1:5] == ["b", "b", "b", "b"]
    assert "m=" not in text


def test_pair_sides_are_at_least_16_um2():
    pair = next(item for item in primitives() if isinstance(item, MatchedPair))
    area = pair.units * pair.device.total_width * pair.device.length
    assert pair.device.model == PFET_LVT and area >= 16.0


def test_mirror_ports_and_ratio():
    mirror = RatioedMirror(Mosfet(NFET_LVT, 2.0, 4.0), ratio=4)
    text = mirror.spice()
    assert header(text) == [".subckt", "ratioed_mirror", "in", "out", "s", "b"]
    lines = devices(text)
    assert sum(line[1:4] == ["out", "in", "s"] for line in lines) == 4
    assert sum(line[1:4] == ["in", "in", "s"] for line in lines) == 1
    assert sum(line[1:4] == ["b", "b", "b"] for line in lines) == 2
    # the input sits in the middle of the active devices
    active = [line[1] for line in lines[1:-1]]
    assert active.index("in") == 2


@pytest.mark.parametrize("ratio", [0, -1, 2.0, True])
def test_mirror_refuses_a_garbled_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        RatioedMirror(Mosfet(NFET_LVT, 2.0, 4.0), ratio=ratio)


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
