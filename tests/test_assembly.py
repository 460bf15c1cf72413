"""The top cell's own checks: every top net one piece, no two nets joined, the pins in the pin table's order,
and a route left out of the real monitor named by its net."""

import klayout.db as db
import pytest

from boxwell import tech
from boxwell.layout.assembly import AssemblyError, PlacedBlock, Taken, check_metal, check_nets
from boxwell.blocks.monitor import Floorplan
from boxwell.layout.draw import Canvas, Rect
from boxwell.views import gds

from tests.conftest import ROOT


def small_top(joined=True, short=False):
    """Two blocks, each with a met1 port 'a' and 'b' labelled in its own cell, and the top joining the two a
    ports on met3 through via stacks; short adds met3 from a's route to one b stack."""
    layout = gds.new_layout()
    blocks = []
    for name in ("left", "right"):
        canvas = Canvas(layout, name)
        canvas.rect(tech.MET1, Rect(0.5, 0.5, 2.5, 0.9))
        canvas.label(tech.MET1, "a", Rect(0.5, 0.5, 2.5, 0.9))
        canvas.rect(tech.MET1, Rect(0.5, 2.0, 2.5, 2.4))
        canvas.label(tech.MET1, "b", Rect(0.5, 2.0, 2.5, 2.4))
        canvas.boundary(Rect(0.0, 0.0, 3.0, 3.0))
        blocks.append(canvas.cell)
    top = Canvas(layout, "top")
    top.place(blocks[0], 0.0, 0.0)
    top.place(blocks[1], 5.0, 0.0)
    placed = [PlacedBlock("left", blocks[0], 0.0, 0.0, {"a": "a", "b": "b_left"}),
              PlacedBlock("right", blocks[1], 5.0, 0.0, {"a": "a", "b": "b_right"})]
    taken = Taken()
    sites = {}
    for block in placed:
        for port in ("a", "b"):
            site = block.access(port, (block.labels[port][1], block.labels[port][2]), taken)
            site.draw(top)
            sites[block.call, port] = site
    a_left, a_right = sites["left", "a"], sites["right", "a"]
    if joined:
        top.rect(tech.MET3, Rect(a_left.x, a_left.y - 0.15, a_right.x, a_left.y + 0.15))
    if short:
        b = sites["right", "b"]
        top.rect(tech.MET3, Rect(b.x - 0.15, a_right.y, b.x + 0.15, b.y))
    probes = {}
    for block in placed:
        for port, net in block.nets.items():
            probes.setdefault(net, []).append(block.labels[port])
            site = sites[block.call, port]
            probes[net].append((tech.MET3, site.x, site.y))
    # the layout goes with the cell, which klayout frees with it
    return layout, top.cell, probes


def test_a_joined_top_passes():
    _layout, cell, probes = small_top()
    check_nets(cell, probes)
    check_metal(cell)


def test_an_unrouted_net_is_named():
    _layout, cell, probes = small_top(joined=False)
    with pytest.raises(AssemblyError, match=r"^a: left in 2 pieces"):
        check_nets(cell, probes)


def test_a_net_joined_to_a_second_is_named():
    _layout, cell, probes = small_top(short=True)
    with pytest.raises(AssemblyError, match=r"joined to"):
        check_nets(cell, probes)


def test_a_probe_off_any_metal_fails():
    _layout, cell, probes = small_top()
    probes["a"].append((tech.MET3, 20.0, 20.0))
    with pytest.raises(AssemblyError, match=r"^a: no met3 at \(20.000, 20.000\)"):
        check_nets(cell, probes)


def test_met3_closer_than_its_spacing_fails():
    _layout, cell, _ = small_top()
    layout = cell.layout()
    cell.shapes(layout.layer(tech.MET3.number, tech.MET3.datatype)).insert(db.DBox(0.0, 5.0, 1.0, 5.5))
    cell.shapes(layout.layer(tech.MET3.number, tech.MET3.datatype)).insert(db.DBox(1.29, 5.0, 2.3, 5.5))
    with pytest.raises(AssemblyError, match=r"met3 closer or narrower than its rule at \(1.1"):
        check_metal(cell)


def test_a_port_without_a_label_fails():
    layout = gds.new_layout()
    canvas = Canvas(layout, "bare")
    canvas.rect(tech.MET1, Rect(0.5, 0.5, 2.5, 0.9))
    canvas.boundary(Rect(0.0, 0.0, 3.0, 3.0))
    with pytest.raises(AssemblyError, match="labels no port a"):
        PlacedBlock("bare", canvas.cell, 0.0, 0.0, {"a": "a"})


class _Monitor:
    name = "m"
    ports = ("vdd", "vss", "ms", "en_b", "stress_b", "pulse", "vout", "delayed")


def plan():
    floorplan = object.__new__(Floorplan)
    floorplan.monitor, floorplan.width, floorplan.height = _Monitor(), 70.0, 40.0
    return floorplan


PINS = {"vout": ("top", 50.0), "delayed": ("top", 65.0), "vdd": ("right", 30.0), "vss": ("right", 10.0),
        "ms": ("bottom", 60.0), "en_b": ("bottom", 57.0), "stress_b": ("bottom", 54.0), "pulse": ("bottom", 2.0)}


def test_the_pins_in_the_table_order_clockwise_pass():
    plan().check_pin_order(PINS)


@pytest.mark.parametrize("a, b", [("ms", "en_b"), ("vout", "delayed"), ("vdd", "vss")])
def test_two_pins_swapped_fail(a, b):
    pins = dict(PINS)
    pins[a], pins[b] = pins[b], pins[a]
    with pytest.raises(AssemblyError, match="not in the pin table's order"):
        plan().check_pin_order(pins)


def test_a_missing_pin_fails():
    pins = dict(PINS)
    del pins["pulse"]
    with pytest.raises(AssemblyError, match="pins"):
        plan().check_pin_order(pins)


def test_a_route_left_out_of_the_monitor_is_named(monkeypatch):
    """The core monitor drawn round the built blocks with the router's meas wires dropped once routed: the
    generator names meas, before any drc."""
    from boxwell.layout import route
    from boxwell.configurations import configurations

    built = ROOT / "build" / "gds"
    monitor = next(c for c in configurations() if c.variant == "core").monitor()
    layout = gds.new_layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    drawn = {}
    for call in monitor.parts():
        layout.read(str(built / f"{call.cell.cell_name}.gds"), options)
        drawn[call.cell.cell_name] = layout.cell(call.cell.cell_name)
    routed = route.Router.route

    def without_meas(self, order, *args, **kwargs):
        routed(self, order, *args, **kwargs)
        self.wires = [wire for wire in self.wires if wire.net != "meas"]
        self.via_centres = [via for via in self.via_centres if via[0] != "meas"]

    monkeypatch.setattr(route.Router, "route", without_meas)
    with pytest.raises(AssemblyError, match=r"^meas: left in \d+ pieces"):
        monitor.layout(layout, drawn)


def _bar_and_riser():
    """A met1 bar 0.34 um tall and a riser of the same net 0.2 um above its right end."""
    region = db.Region()
    region.insert(db.Box(0, 0, 3000, 340))
    region.insert(db.Box(2600, 540, 2900, 1500))
    return region


def test_a_stack_that_leaves_a_notch_in_its_own_net_is_refused():
    from boxwell.layout.assembly import Access, _clean
    # its met1 pad reaches 0.07 um above the bar, 0.13 um under the riser of the same net
    assert not _clean(Access("a", 2.7, 0.25, True), _bar_and_riser(), db.Region())


@pytest.mark.parametrize("x", [0.5, 1.5])
def test_a_stack_clear_of_the_riser_is_taken(x):
    from boxwell.layout.assembly import Access, _clean
    assert _clean(Access("a", x, 0.17, True), _bar_and_riser(), db.Region())
