"""The extractor's stacked tiers: matched groups and wells refused before anything is drawn."""

from dataclasses import replace

import pytest

from boxwell.blocks.extractor import Extractor
from boxwell.blocks.netlist import Device
from boxwell.configurations import configurations
from boxwell.layout.dense_rows import Chain
from boxwell.devices import Mosfet
from boxwell.layout.matching import DUMMY_LENGTH, Placement, check_matched, dummy, unit_order
from boxwell.primitives.matched_pair import MatchedPair
from boxwell.primitives.ratioed_mirror import RatioedMirror
from boxwell.layout.stack import StackGroup, Tier, plan_stack

PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
UNIT = Mosfet(PFET, 5.75, 0.35)


def extractor(variant: str = "core") -> Extractor:
    return next(c for c in configurations() if c.variant == variant).monitor().extractor


def test_matched_units_of_one_size_and_facing_pass():
    check_matched("copies", [Placement("a", UNIT, "up"), Placement("b", UNIT, "up")])


@pytest.mark.parametrize("other, what", [
    (Mosfet(PFET, 5.7, 0.35), "width"),
    (Mosfet(PFET, 5.75, 0.36), "length"),
    (Mosfet("sky130_fd_pr__pfet_01v8_lvt", 5.75, 0.35), "model"),
])
@pytest.mark.parametrize("first", [True, False])
def test_a_matched_unit_of_another_size_is_refused_in_either_order(other, what, first):
    units = [Placement("m2_0", UNIT, "up"), Placement("m5_0", other, "up")]
    if not first:
        units.reverse()
    with pytest.raises(ValueError, match=f"m5_0 differs from m2_0 in {what}|m2_0 differs from m5_0 in {what}"):
        check_matched("copies", units)


def test_a_matched_unit_in_a_row_of_the_other_facing_is_refused():
    with pytest.raises(ValueError, match="m5_0 differs from m2_0 in orientation"):
        check_matched("copies", [Placement("m2_0", UNIT, "up"), Placement("m5_0", UNIT, "down")])


def test_a_group_of_one_unit_is_refused():
    with pytest.raises(ValueError, match="1 unit"):
        check_matched("copies", [Placement("m2_0", UNIT, "up")])


def test_unit_order_follows_the_primitives():
    pair = MatchedPair(UNIT, units=4).plan()
    assert unit_order(pair, {"a": ("a0", "a1", "a2", "a3"), "b": ("b0", "b1", "b2", "b3")}) == (
        "a0", "b0", "b1", "a1", "a2", "b2", "b3", "a3")
    mirror = RatioedMirror(Mosfet(NFET_LVT, 5.0, 4.0), ratio=2).plan()
    assert unit_order(mirror, {"in": ("p0",), "out": ("p1", "p2")}) == ("p1", "p0", "p2")


def test_unit_order_refuses_a_missing_side_or_a_short_one():
    pair = MatchedPair(UNIT, units=2).plan()
    with pytest.raises(ValueError, match="side 'b'"):
        unit_order(pair, {"a": ("a0", "a1")})
    with pytest.raises(ValueError, match="has 1 devices, not 2"):
        unit_order(pair, {"a": ("a0", "a1"), "b": ("b0",)})


def test_a_dummy_is_the_unit_at_most_a_micron_long():
    assert dummy(UNIT) == Mosfet(PFET, 5.75, 0.35)
    assert dummy(Mosfet(NFET_LVT, 5.0, 4.0)) == Mosfet(NFET_LVT, 5.0, DUMMY_LENGTH)
    assert DUMMY_LENGTH == 0.5


def test_a_device_with_its_body_on_vout_is_refused_in_the_vdd_well():
    device = Device("m3_0", UNIT, "vss", "vss", "vout", "vout")
    with pytest.raises(ValueError, match="m3_0: body vout, but drawn in an N-well on vdd"):
        StackGroup("nwell", "vdd", (Chain((device,)),))


def test_the_tiers_face_up_and_down_in_turn():
    chain = Chain((Device("n", Mosfet(NFET_LVT, 1.0, 0.35), "a", "b", "vss", "vss"),))
    tier = StackGroup("psub", "vss", (chain,))
    with pytest.raises(ValueError, match="face up and down in turn"):
        plan_stack([Tier((tier,), "down")])


@pytest.mark.parametrize("variant", ["core", "always_on"])
def test_the_extractors_tiers_hold_every_device_once_with_matched_groups(variant):
    block = extractor(variant)
    tiers = block.tiers()
    names = [device.name for tier in tiers for group in tier.groups for chain in group.chains
             for device in chain.devices]
    assert len(names) == len(set(names))
    matched = block.matched()
    assert matched["feed"] == ("m2_0", "m5_0", "m5_1", "m2_1", "m2_2", "m5_2", "m5_3", "m2_3")
    assert matched["ptat"][5] == "bias/q3" and len(matched["ptat"]) == 11
    assert matched["mirror"] == ("bias/p1", "bias/p0", "bias/p2")
    # the copies that carry vout back sit in an N-well on vout, apart from the vdd well
    wells = {group.net for tier in tiers for group in tier.groups if group.well == "nwell"}
    assert wells == {"vdd", "vout"}


def test_an_m5_of_another_width_is_refused_before_drawing():
    block = extractor()

    class HalfM5(Extractor):
        def parts(self):
            return tuple(replace(part, device=replace(part.device, width=part.device.width / 2))
                         if part.name == "m5" else part for part in super().parts())

    fields = {name: getattr(block, name) for name in block.__dataclass_fields__}
    with pytest.raises(ValueError, match="matched group extractor_core feed: m5_0 differs from m2_0 in width"):
        HalfM5(**fields).tiers()


def test_copies_that_carry_vout_back_of_another_size_than_those_that_feed_it_are_refused():
    block = extractor()

    class ShortReturn(Extractor):
        def parts(self):
            return tuple(replace(part, device=replace(part.device, length=0.4)) if part.name in ("m3", "m4")
                         else part for part in super().parts())

    fields = {name: getattr(block, name) for name in block.__dataclass_fields__}
    with pytest.raises(ValueError, match="matched group extractor_core copies: m3_0 differs from m2_0 in length"):
        ShortReturn(**fields).tiers()


def test_the_copies_that_feed_and_carry_back_vout_share_one_tier_and_facing():
    tiers = extractor().tiers()
    where = {device.name: (k, tier.facing) for k, tier in enumerate(tiers) for group in tier.groups
             for chain in group.chains for device in chain.devices}
    assert {where[name] for name in ("m2_0", "m5_3", "m3_0", "m4_3")} == {(2, "up")}
