import klayout.db as db
import pytest

from boxwell.blocks.netlist import Device
from boxwell.layout.channel import PAD, TRACK, VERTICAL, Channel, ChannelError, Pin, draw_wiring, tracks
from boxwell.layout.dense_rows import Chain, draw_row, unfolded
from boxwell.devices import Mosfet
from boxwell.layout.draw import Canvas, Rect
from boxwell.primitives.catalog import switch
from boxwell.tech import RULES
from boxwell.layout.tiers import Group, clearance, draw_primitive, draw_tiers, floorplan
from boxwell.views import gds

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"


def nfet(name, drain, gate, source, model=NFET, length=0.35):
    return Device(name, Mosfet(model, 1.0, length), drain, gate, source, "vss")


def by_net(assigned):
    found = {}
    for piece, track in assigned.items():
        found.setdefault(piece.net, set()).add(track)
    return found


def test_upper_pin_over_a_lower_pin_puts_its_net_above_in_either_order():
    pins = [Pin("a", 1.0, -1), Pin("a", 3.0, 1), Pin("b", 1.2, 1), Pin("b", 2.0, -1)]
    for order in (pins, pins[::-1]):
        found = by_net(tracks(order))
        assert max(found["a"]) < min(found["b"])
    # mirrored, b's upper pin over a's lower pin
    pins = [Pin("a", 1.0, 1), Pin("a", 3.0, -1), Pin("b", 1.2, -1), Pin("b", 2.0, 1)]
    for order in (pins, pins[::-1]):
        found = by_net(tracks(order))
        assert max(found["b"]) < min(found["a"])


def test_crossing_nets_just_out_of_reach_of_each_other_pass():
    def crossing(offset):
        return [Pin("a", 1.0, -1), Pin("a", 3.0, 1), Pin("b", 1.0 + offset, 1), Pin("b", 3.0 + offset, -1)]

    assert Channel(tuple(crossing(VERTICAL))).count == 2
    with pytest.raises(ChannelError, match="wait on one another"):
        Channel(tuple(crossing(VERTICAL - 0.005))).count


def test_pins_of_two_nets_on_one_edge_just_too_close_fail():
    assert tracks([Pin("a", 1.0, 1), Pin("a", 2.0, 1), Pin("b", 1.0 + VERTICAL, -1), Pin("b", 4.0, -1)])
    with pytest.raises(ChannelError, match="closer than"):
        tracks([Pin("a", 1.0, 1), Pin("a", 3.0, 1), Pin("b", 1.0 + VERTICAL - 0.005, 1), Pin("b", 4.0, 1)])


def test_a_net_doglegs_round_another():
    # a must pass over b at the left and under it at the right; cut at its middle pin, it can
    pins = [Pin("a", 1.0, -1), Pin("a", 3.0, 1), Pin("a", 5.0, 1), Pin("b", 1.1, 1), Pin("b", 5.1, -1)]
    assigned = tracks(pins)
    a = sorted((piece.left, track) for piece, track in assigned.items() if piece.net == "a")
    (b,) = [track for piece, track in assigned.items() if piece.net == "b"]
    assert a[0][1] < b < a[1][1]


def test_track_sharing_just_past_the_met2_space():
    # horizontals of two nets on one track need their via pads a met2 space apart
    left = [Pin("a", 1.0, 1), Pin("a", 2.0, 1)]
    gap = PAD + RULES.met2_space
    assert Channel(tuple(left + [Pin("b", 2.0 + gap, 1), Pin("b", 5.0, 1)])).count == 1
    assert Channel(tuple(left + [Pin("b", 2.0 + gap - 0.005, 1), Pin("b", 5.0, 1)])).count == 2


def test_garbled_pins_fail():
    with pytest.raises(ChannelError, match="side 0"):
        tracks([Pin("a", 1.0, 0), Pin("a", 2.0, 1)])
    channel = Channel((Pin("a", 1.0, 1), Pin("a", 2.0, -1)))
    with pytest.raises(ChannelError, match="needs"):
        channel.wires(0.0, channel.height() - 0.005)
    metal, vias = channel.wires(0.0, channel.height())
    assert len(vias) == 2 and channel.height() == pytest.approx(2 * TRACK)


def test_close_vias_of_one_net_on_a_track_are_joined():
    # a net's lower pin and upper pin 0.42 um apart meet on one track, their pads 0.1 um apart on met1
    channel = Channel((Pin("a", 1.0, 1), Pin("a", 1.42, -1)))
    metal, vias = channel.wires(0.0, channel.height())
    layout = gds.new_layout()
    draw_wiring(Canvas(layout, "joined"), metal, vias)


def test_clearances_by_hand():
    # row implant 0.125 past diffusion, ring n-implant 0.055 inside the well, 0.38 between: 0.45
    assert clearance("diffusion", "nwell") == pytest.approx(0.45)
    # lvtn bands 0.18 past diffusion on both sides, 0.38 between
    assert clearance("native", "diffusion") == pytest.approx(0.74)
    # thick oxide 0.33 past diffusion, then 0.70 to a low-voltage well
    assert clearance("nwell", "native") == pytest.approx(1.03)
    assert clearance("nwell", "nwell") == pytest.approx(1.27)


def test_groups_refuse_wrong_chains():
    with pytest.raises(ValueError, match="pitch"):
        Group("psub", (Chain((nfet("a", "x", "g", "y"),)),))
    with pytest.raises(ValueError, match="cannot sit on"):
        Group("nwell", (Chain((nfet("a", "x", "g", "y"),), VERTICAL),))
    lower = [Group("psub", (Chain((nfet("a", "x", "g", "y"),), VERTICAL),))]
    with pytest.raises(ValueError, match="upper tier holds N-well groups only"):
        floorplan(lower, lower, "vss", 1.0)
    with pytest.raises(ValueError, match="not on the ring's"):
        floorplan(lower, [], "gnd", 1.0)


def test_columns_leave_room_for_a_via_beside_each_gate():
    chain = Chain((nfet("a", "x", "g", "y", length=0.35), nfet("b", "y", "h", "z", length=0.35)), VERTICAL)
    centres = chain.column_centres()
    gates = [centres[0] + (centres[1] - centres[0]) / 2, centres[1] + (centres[2] - centres[1]) / 2]
    assert centres[1] - gates[0] >= VERTICAL - 1e-9
    assert gates[1] - centres[1] >= VERTICAL - 1e-9


def test_native_rows_carry_thick_oxide_and_mixed_rows_fail():
    layout = gds.new_layout()
    canvas = Canvas(layout, "rows")
    native = Chain((Device("n", Mosfet(NATIVE, 1.0, 0.5), "x", "g", "y", "vss"),))
    draw_row(canvas, [(native, 0.0)], 0.0, set(), {})
    for layer in ((75, 20), (81, 60), (125, 44)):
        assert not db.Region(canvas.cell.shapes(layout.layer(*layer))).is_empty()
    with pytest.raises(ValueError, match="one flavour"):
        draw_row(canvas, [(native, 0.0), (Chain((nfet("a", "x", "g", "y"),)), 3.0)], 0.0, set(), {})


def test_unfolded_fingers_take_the_netlist_names():
    device = Device("cascode", Mosfet(NATIVE, 4.0, 0.5, fingers=4), "d", "g", "s", "vss")
    fingers = unfolded(device)
    assert [finger.name for finger in fingers] == ["cascode_0", "cascode_1", "cascode_2", "cascode_3"]
    assert all(finger.device.fingers == 1 and finger.device.width == 4.0 for finger in fingers)
    names = [line.split()[0] for line in device.lines()]
    assert names == [f"X{finger.name}" for finger in fingers]


def test_upside_down_view_mirrors_about_its_origin():
    layout = gds.new_layout()
    canvas = Canvas(layout, "flip").moved(0.0, 5.0).flipped()
    assert canvas.placed(Rect(0.0, 1.0, 1.0, 2.0)) == Rect(0.0, 3.0, 1.0, 4.0)


def test_switch_in_the_tiers_is_smaller_than_its_share():
    layout = gds.new_layout()
    canvas = Canvas(layout, "cmos_switch")
    devices = [(Device(unit.name, unit.device, unit.drain, unit.gate, unit.source, bulk), bulk)
               for unit, bulk in switch().units()]
    outline = draw_primitive(canvas, devices, switch().ports)
    assert outline.width * outline.height < 30.0


def pfet(name, drain, gate, source, bulk="vdd"):
    return Device(name, Mosfet(PFET, 1.0, 0.25), drain, gate, source, bulk)


def test_close_pins_of_one_net_on_a_track_keep_one_via():
    channel = Channel((Pin("a", 1.0, 1), Pin("a", 1.2, -1), Pin("a", 3.0, 1)))
    metal, vias = channel.wires(0.0, channel.height())
    assert len([via for via in vias if abs(via[1] - 1.1) < 0.2]) == 1
    draw_wiring(Canvas(gds.new_layout(), "one_via"), metal, vias)


def test_overlapping_vias_are_refused():
    with pytest.raises(ValueError, match="via1 of 0.25 by 0.15"):
        draw_wiring(Canvas(gds.new_layout(), "two_vias"), [], [("a", 1.0, 1.0), ("a", 1.1, 1.0)])


def test_a_column_on_another_rings_supply_is_refused():
    lower = [Group("psub", (Chain((nfet("a", "vdd", "g", "vss"),), VERTICAL),))]
    upper = [Group("nwell", (Chain((pfet("p", "y", "g", "vdd"),), VERTICAL),))]
    with pytest.raises(ValueError, match="a column on vdd, which its ring on vss does not carry"):
        draw_tiers(Canvas(gds.new_layout(), "stray"), lower, upper, ("g", "y", "vdd", "vss"))


def test_two_wells_on_one_net_are_refused():
    lower = [Group("psub", (Chain((nfet("a", "y", "g", "vss"),), VERTICAL),))]
    upper = [Group("nwell", (Chain((pfet("p", "y", "g", "vdd"),), VERTICAL),)),
             Group("nwell", (Chain((pfet("q", "y", "h", "vdd"),), VERTICAL),))]
    with pytest.raises(ValueError, match="two N-well groups on vdd"):
        floorplan(lower, upper, "vss", 1.0)


def test_a_left_move_of_the_upper_tier_keeps_every_well_inside_its_clearance():
    lower = [Group("psub", (Chain((nfet("a", "y", "g", "vss"),), VERTICAL),
                            Chain((nfet("b", "z", "h", "vss"),), VERTICAL)))]
    upper = [Group("nwell", (Chain((pfet("p", "y", "g", "vdd"),), VERTICAL),)),
             Group("nwell", (Chain((pfet("q", "z", "h", "vcc", bulk="vcc"),), VERTICAL),))]
    for shift in (-0.5, 0.0, 0.5):
        plan = floorplan(lower, upper, "vss", 1.0, shift)
        assert plan.upper[0].well[0] >= clearance("ring", "nwell") - 1e-9
        assert plan.lower[0].xs[0] >= clearance("ring", "diffusion") - 1e-9


def test_a_head_over_two_gates_has_its_pin_over_a_gate():
    chain = Chain((nfet("a", "x", "g", "y"), nfet("b", "y", "g", "x")), VERTICAL)
    drawing = chain.draw(Canvas(gds.new_layout(), "head"), 0.0, 0.0, {"g", "x", "y"}, {})
    (head,) = [terminal for terminal in drawing.terminals if terminal.head]
    centres = chain.column_centres()
    assert min(abs(head.x - centre) for centre in centres) >= VERTICAL - 1e-9


def test_primitive_with_fingers_is_drawn():
    devices = [(Device("n", Mosfet(NFET, 1.0, 0.35, fingers=2), "a", "g", "b", "vss"), "vss"),
               (Device("p", Mosfet(PFET, 1.0, 0.25), "a", "h", "b", "vdd"), "vdd")]
    draw_primitive(Canvas(gds.new_layout(), "fingers"), devices, ("a", "b", "g", "h", "vdd", "vss"))


def test_paired_tiers_of_two_wells_keep_their_own_places():
    lower = [Group("nwell", (Chain((pfet("p", "y", "g", "vdd"),), VERTICAL),))]
    upper = [Group("nwell", (Chain((pfet("q", "y", "g", "vcc", bulk="vcc"),), VERTICAL),))]
    plan = floorplan(lower, upper, "vss", 1.0, 0.1)
    assert plan.upper[0].xs[0] == pytest.approx(plan.lower[0].xs[0] + 0.1)
    assert plan.lower[0].group.bulk == "vdd" and plan.upper[0].group.bulk == "vcc"


def test_an_upper_well_keeps_its_space_from_native_diffusion_under_a_short_channel():
    native = Device("m", Mosfet(NATIVE, 1.0, 0.5), "a", "g", "b", "vss")
    lower = [Group("psub", (Chain((native,), VERTICAL),))]
    upper = [Group("nwell", (Chain((pfet("p", "y", "h", "vdd"),), VERTICAL),))]
    plan = floorplan(lower, upper, "vss", 0.0)
    (ring, _, inner_bottom) = plan.rings[0]
    well_bottom = inner_bottom - RULES.ring_width - RULES.nwell_tap_enclosure
    assert well_bottom - plan.lower_top >= clearance("native", "nwell") - 1e-9
