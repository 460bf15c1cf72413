import pytest

from boxwell import configurations
from boxwell.blocks import monitor as monitor_module
from boxwell.blocks.delay_line import STAGES, join_tap
from boxwell.layout import route
from boxwell.layout.dense_rows import Terminal
from boxwell.layout.draw import Rect
from boxwell.layout.route import Router
from boxwell.tech import GRID
from boxwell.views import gds

# a tap as the rows draw it: the detector's drain and the next nfet gate, the load's drain and the pfet gates
DRAIN = Rect(1.0, 0.2, 1.23, 2.3)
GATE = Rect(1.9, 2.5, 2.22, 2.82)
LOAD = Rect(0.2, 4.2, 0.43, 6.3)
GATES = Rect(1.9, 6.46, 3.6, 6.78)


def tap(drain=DRAIN, gate=GATE, load=LOAD, gates=GATES):
    substrate = (Terminal("tap", drain), Terminal("tap", gate, head=True))
    rail = (Terminal("tap", load), Terminal("tap", gates, head=True))
    return substrate, rail


def router_for(substrate, rail, others=()):
    router = Router(Rect(0.0, 0.0, 5.0, 8.0))
    for terminal in (*substrate, *rail):
        router.terminal(terminal.net, terminal.met1)
    for net, rect in others:
        router.terminal(net, rect)
    return router


def test_a_tap_is_joined_on_met1_and_one_met2_spine():
    substrate, rail = tap()
    router = router_for(substrate, rail)
    join_tap(router, "tap", substrate, rail)
    assert len(router.via_centres) == 3
    met2 = [wire.rect for wire in router.wires if wire.layer.number == 69]
    spine = max(met2, key=lambda rect: rect.height)
    assert spine.y0 < DRAIN.y1 and spine.y1 > LOAD.y0


def test_a_tap_with_two_drains_in_a_row_is_refused():
    substrate, rail = tap()
    substrate += (Terminal("tap", Rect(3.0, 0.2, 3.23, 2.3)),)
    with pytest.raises(ValueError, match="2 drains in a row"):
        join_tap(router_for(substrate, rail), "tap", substrate, rail)


def test_a_tap_whose_drain_lies_right_of_its_gate_is_refused():
    substrate, rail = tap(drain=Rect(2.5, 0.2, 2.73, 2.3))
    with pytest.raises(ValueError, match="below and left"):
        join_tap(router_for(substrate, rail), "tap", substrate, rail)


@pytest.mark.parametrize("gap, fails", [(0.14, False), (0.14 - GRID, True)])
def test_a_tap_keeps_met1_spacing_from_another_net(gap, fails):
    # another net's pad right of the load's drain, below the met1 that runs over to the gates
    substrate, rail = tap()
    other = ("other", Rect(0.6, 4.2, 0.9, round(GATES.y0 - gap, 3)))
    router = router_for(substrate, rail, [other])
    if fails:
        with pytest.raises(ValueError, match="within spacing of other"):
            join_tap(router, "tap", substrate, rail)
    else:
        join_tap(router, "tap", substrate, rail)


def test_the_monitor_keeps_other_nets_clear_of_delayed(monkeypatch):
    routers = []
    original = route.Router.route

    def keep(self, order, margin=3.0, attempts=12):
        routers.append(self)
        return original(self, order, margin, attempts)

    monkeypatch.setattr(route.Router, "route", keep)
    configurations.configurations()[0].monitor().layout(gds.new_layout())
    top = [router for router in routers if router.metals is not route.BLOCK_METALS]
    delayed = [wire for wire in top[1].wires if wire.net == "delayed"]
    others = [wire for wire in top[2].wires if wire.net != "delayed"]
    assert delayed and others
    space = monitor_module.DELAYED_SPACE
    for mine in delayed:
        for other in others:
            if other.layer != mine.layer:
                continue
            dx = max(mine.rect.x0 - other.rect.x1, other.rect.x0 - mine.rect.x1)
            dy = max(mine.rect.y0 - other.rect.y1, other.rect.y0 - mine.rect.y1)
            assert max(dx, dy) >= space - 1e-6, (mine, other)


def test_the_line_joins_every_tap_but_the_last_by_hand(monkeypatch):
    routers = []
    original = route.Router.draw

    def keep(self, canvas, check=True):
        routers.append(self)
        return original(self, canvas, check)

    monkeypatch.setattr(route.Router, "draw", keep)
    configurations.configurations()[0].monitor().line.layout(gds.new_layout())
    drawn = {wire.net for wire in routers[-1].drawn}
    assert drawn == {f"tap{k}" for k in range(1, STAGES)}
