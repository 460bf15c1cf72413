import klayout.db as db
import pytest

from boxwell.blocks.netlist import Device
from boxwell.layout.dense_rows import END_COLUMN, STEP_COLUMN, Chain, draw_row
from boxwell.devices import Mosfet
from boxwell.layout.draw import Canvas, Rect
from boxwell.layout.route import Router, RoutingError
from boxwell.views import gds

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def nfet(name, drain, gate, source, width=1.0, length=0.35):
    return Device(name, Mosfet(NFET, width, length), drain, gate, source, "vss")


def test_chain_turns_each_device_to_share_a_column():
    chain = Chain((nfet("a", "x", "g", "out"), nfet("b", "x", "h", "vss"), nfet("c", "y", "k", "vss")))
    assert chain.columns() == ("out", "x", "vss", "y")


def test_chain_refuses_neighbours_with_no_common_net():
    with pytest.raises(ValueError, match="does not continue the diffusion"):
        Chain((nfet("a", "x", "g", "out"), nfet("b", "x", "h", "y"), nfet("c", "p", "k", "q")))
    with pytest.raises(ValueError, match="share no source or drain"):
        Chain((nfet("a", "x", "g", "out"), nfet("b", "p", "h", "q")))


def test_chain_refuses_two_models():
    with pytest.raises(ValueError, match="one model"):
        Chain((nfet("a", "x", "g", "out"), Device("b", Mosfet(PFET, 1.0, 0.35), "x", "h", "y", "vdd")))


def test_chain_length_by_hand():
    # end columns of 0.29 um, a stepped column of 0.37 um between widths 1 and 2, gates of 0.35 and 1 um
    chain = Chain((nfet("a", "out", "g", "x"), nfet("b", "x", "h", "vss", width=2.0, length=1.0)))
    assert chain.length == pytest.approx(2 * END_COLUMN + STEP_COLUMN + 0.35 + 1.0)


def test_router_joins_two_terminals_and_keeps_its_spacing():
    router = Router(Rect(0.0, 0.0, 10.0, 6.0))
    router.terminal("a", Rect(1.0, 1.0, 1.29, 1.23))
    router.terminal("a", Rect(8.0, 4.0, 8.29, 4.23))
    blocker = Rect(4.0, 0.0, 4.3, 6.0)
    router.obstacle(0, blocker, "b")
    router.route(["a"])
    assert {wire.net for wire in router.wires} == {"a"}
    for wire in router.wires:
        if wire.layer.number == 68 and wire.layer.datatype == 20:
            gap = max(blocker.x0 - wire.rect.x1, wire.rect.x0 - blocker.x1)
            assert gap >= 0.14 - 1e-9
    layout = gds.new_layout()
    canvas = Canvas(layout, "routed")
    router.draw(canvas)
    assert not db.Region(canvas.cell.shapes(layout.layer(69, 20))).is_empty()


def test_router_fails_on_a_walled_terminal():
    router = Router(Rect(0.0, 0.0, 10.0, 6.0))
    router.terminal("a", Rect(1.0, 1.0, 1.29, 1.23))
    router.terminal("a", Rect(8.0, 4.0, 8.29, 4.23))
    for layer in (0, 1):
        router.obstacle(layer, Rect(5.0, 0.0, 5.5, 6.0), "b")
    with pytest.raises(RoutingError, match="a: no path"):
        router.route(["a"], attempts=1)


def test_router_sees_two_pads_of_one_net_too_close():
    # up at (1, 1), along met2 to (1.325, 1.325), down again: the met1 pads miss each other by 0.005 um
    router = Router(Rect(0.0, 0.0, 5.0, 5.0))
    xs, ys = [1.0, 1.325], [1.0, 1.325]
    path = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1), (0, 1, 1)]
    conflicts = router._own_conflicts("a", path, xs, ys)
    assert conflicts and {layer for layer, _, _ in conflicts} == {0}
    apart = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0)]
    assert router._own_conflicts("a", apart, [1.0, 1.46], [1.0]) == []


@pytest.mark.parametrize("length", [0.15, 0.18, 0.25, 0.35])
def test_short_gates_on_two_nets_keep_poly_li_and_met1_spacing(length):
    pfet = "sky130_fd_pr__pfet_01v8"
    chain = Chain((Device("m0", Mosfet(pfet, 1.0, length), "x", "a", "s", "vdd"),
                   Device("m1", Mosfet(pfet, 1.0, length), "d", "b", "x", "vdd")))
    layout = gds.new_layout()
    canvas = Canvas(layout, "chain")
    chain.draw(canvas, 0.0, 0.0, {"a", "b", "s", "d"}, {})
    for layer, space in ((66, 0.21), (67, 0.17), (68, 0.14)):
        region = db.Region(canvas.cell.shapes(layout.layer(layer, 20))).merged()
        assert region.space_check(int(round(space / layout.dbu))).is_empty(), (layer, length)


def test_row_refuses_chains_of_two_bulks():
    on_vss = Chain((nfet("a", "x", "g", "out"),))
    on_other = Chain((Device("b", Mosfet(NFET, 1.0, 0.35), "y", "h", "z", "sub2"),))
    canvas = Canvas(gds.new_layout(), "row")
    with pytest.raises(ValueError, match="one bulk"):
        draw_row(canvas, [(on_vss, 0.0), (on_other, 2.0)], 0.0, {"g", "h"}, {})


def _contact_columns(canvas, layout):
    """The x of each column of licon on the diffusion, which lies under the chain's top at y = 0."""
    boxes = [polygon.bbox() for polygon in db.Region(canvas.cell.shapes(layout.layer(66, 44))).each()]
    return sorted({round(box.center().x * layout.dbu, 3) for box in boxes if box.center().y < 0})


def test_a_doubled_column_holds_two_columns_of_contacts_and_is_wider_by_their_pitch():
    devices = (nfet("a", "out", "g", "x"), nfet("b", "x", "h", "vss", width=2.0, length=1.0))
    plain, doubled = Chain(devices), Chain(devices, doubled=("vss",))
    assert doubled.length == pytest.approx(plain.length + 0.34)
    counts = []
    for chain in (plain, doubled):
        layout = gds.new_layout()
        canvas = Canvas(layout, "chain")
        drawing = chain.draw(canvas, 0.0, 0.0, {"g", "h", "out", "x"}, {"vss": -1.0}, supply_metal=True)
        counts.append(len(_contact_columns(canvas, layout)))
        for layer, datatype, space in ((66, 44, 0.17), (67, 20, 0.17), (68, 20, 0.14)):
            region = db.Region(canvas.cell.shapes(layout.layer(layer, datatype))).merged()
            assert region.space_check(int(round(space / layout.dbu))).is_empty(), (layer, datatype)
        strips = [terminal for terminal in drawing.terminals if terminal.supply]
        assert [terminal.net for terminal in strips] == ["vss"]
        assert strips[0].met1.y0 == pytest.approx(-1.0)
    assert counts == [3, 4]


def test_a_doubled_net_with_no_column_in_the_chain_is_refused():
    with pytest.raises(ValueError, match="no column on vdd"):
        Chain((nfet("a", "out", "g", "vss"),), doubled=("vdd",))


def test_hand_drawn_metal_stays_when_routing_starts_again():
    router = Router(Rect(0.0, 0.0, 10.0, 6.0))
    router.add("a", 0, Rect(1.0, 1.0, 3.0, 1.23))
    router.add_via("a", 2.0, 3.0)
    router._clear()
    assert [wire.net for wire in router.wires] == ["a", "a", "a"]
    assert router.via_centres == [("a", 2.0, 3.0)]


def test_a_routed_net_keeps_its_spacing_from_hand_drawn_metal():
    router = Router(Rect(0.0, 0.0, 10.0, 6.0))
    drawn = Rect(4.0, 0.0, 4.3, 6.0)
    router.add("b", 0, drawn)
    router.terminal("a", Rect(1.0, 1.0, 1.29, 1.23))
    router.terminal("a", Rect(8.0, 4.0, 8.29, 4.23))
    router.route(["a"])
    for wire in router.wires:
        if wire.net == "a" and wire.layer.number == 68 and wire.layer.datatype == 20:
            assert max(drawn.x0 - wire.rect.x1, wire.rect.x0 - drawn.x1) >= 0.14 - 1e-9
