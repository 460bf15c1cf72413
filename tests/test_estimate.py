import re

import pytest

from boxwell.checks.estimate import GATE_LIMIT, LIMIT, SPARE, WIRING, Part, estimate, main, monitor_parts, nearest, report
from boxwell.checks.outline import OutlineError, gate_figures
from tests.conftest import ROOT
from tests.test_outline import lef

NETLIST = """* two blocks and a monitor
.subckt small a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
X2 a b a b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
.ends
.subckt big a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt w=10 l={length} nf=1
.ends
.subckt top a b
Xs a b small
Xb a b big
.ends
"""


def views(tmp_path, length=8, small=(10.0, 2.0)):
    (tmp_path / "lef").mkdir(exist_ok=True)
    (tmp_path / "spice").mkdir(exist_ok=True)
    lef(tmp_path / "lef" / "small.lef", "small", *small)
    (tmp_path / "spice" / "top.spice").write_text(NETLIST.format(length=length))
    return tmp_path


def test_estimate_by_hand(tmp_path):
    parts = monitor_parts(views(tmp_path), "top", ["small", "big"], {"small"})
    result = estimate(parts)
    # small: 20 um2 of outline for 1 um2 of gate; big takes that ratio on its 80 um2
    assert result.borrowed == {"big": "small"}
    assert result.total == pytest.approx((20 + 80 * 20) * (1 + WIRING))
    assert result.budget("big") == pytest.approx((LIMIT * (1 - SPARE) / (1 + WIRING) - 20) / 20)


def test_an_estimate_just_past_the_limit_fails_and_just_under_passes():
    # 20 um2 of laid-out block at a ratio of 20, and a second block sized to land the total on either side
    def result(total):
        gate = (total / (1 + WIRING) - 20.0) / 20.0
        return estimate([Part("small", 1.0, 2, 20.0), Part("big", gate, 1, None)])

    def estimate_line(lines):
        return next(line for line in lines if ": estimate" in line)

    lines, passed = report("core", result(LIMIT + 0.5), set())
    assert not passed and estimate_line(lines).endswith("OVER")
    assert estimate_line(report("core", result(LIMIT - 0.5), set())[0]).endswith("within")
    # the monitor's open area row holds an estimate over the limit open, narrowed to the variant or not
    assert report("core", result(LIMIT + 0.5), {"nbti_monitor:spec:area"})[1]
    assert report("core", result(LIMIT + 0.5), {"nbti_monitor-core:spec:area"})[1]
    assert not report("core", result(LIMIT + 0.5), {"nbti_monitor-always_on:spec:area"})[1]


def test_gate_area_just_past_its_limit_fails_even_with_the_area_row_open():
    def lines_and_verdict(gate):
        # the laid-out block's ratio of 1 keeps the outline well under the limit
        result = estimate([Part("small", 10.0, 2, 10.0), Part("big", gate - 10.0, 1, None)])
        return report("core", result, {"nbti_monitor:spec:area"})

    lines, passed = lines_and_verdict(GATE_LIMIT + 0.5)
    assert not passed and f"{GATE_LIMIT + 0.5:.2f}  limit 900, OVER" in lines[-1]
    lines, passed = lines_and_verdict(GATE_LIMIT - 0.5)
    assert passed and "within" in lines[-1]


def test_a_block_past_its_budget_fails_unless_the_area_row_is_open():
    # at a ratio of 10 the budget is a tenth of the room under the limit less the laid-out block's 10 um2
    room = (LIMIT * (1 - SPARE) / (1 + WIRING) - 10.0) / 10.0

    def verdict(gate, rows):
        return report("core", estimate([Part("small", 1.0, 2, 10.0), Part("big", gate, 1, None)]), rows)

    lines, passed = verdict(room + 0.5, set())
    assert not passed and "its gate" in lines[-2] and lines[-2].endswith("OVER")
    assert verdict(room - 0.5, set())[1]
    assert verdict(room + 0.5, {"nbti_monitor:spec:area"})[1]


def test_nearest_block_by_gate_per_device_in_either_order():
    fine = Part("fine", 1.0, 4, 30.0)
    coarse = Part("coarse", 40.0, 4, 200.0)
    large = Part("large", 100.0, 2, None)
    assert nearest(large, [fine, coarse]).name == "coarse"
    assert nearest(large, [coarse, fine]).name == "coarse"
    small = Part("small", 0.5, 2, None)
    assert nearest(small, [coarse, fine]).name == "fine"


def test_budget_taken_again_where_the_nearest_block_changes():
    # at 1000 um2 over 300 devices the block is nearest to coarse (3.3 against 10 um2 a device); at the
    # budget that coarse's ratio of 5 gives, 1.4 um2 a device, fine (0.25) is nearer than coarse (10)
    fine = Part("fine", 1.0, 4, 30.0)
    coarse = Part("coarse", 40.0, 4, 200.0)
    result = estimate([fine, coarse, Part("big", 1000.0, 300, None)])
    assert result.borrowed["big"] == "coarse"
    room = LIMIT * (1 - SPARE) / (1 + WIRING) - 230.0
    assert result.budget("big") == pytest.approx(room / 30.0)
    again = estimate([fine, coarse, Part("big", result.budget("big"), 300, None)])
    assert again.total <= LIMIT * (1 - SPARE) + 1e-6


def test_a_block_with_no_ratio_fails():
    with pytest.raises(OutlineError, match="big: no laid-out block gives a ratio"):
        estimate([Part("big", 80.0, 1, None)])
    with pytest.raises(OutlineError, match="big: not laid out"):
        Part("big", 80.0, 1, None).ratio


def test_missing_lef_fails_naming_the_block(tmp_path):
    views(tmp_path)
    (tmp_path / "lef" / "small.lef").unlink()
    with pytest.raises(OutlineError, match="small: no LEF"):
        monitor_parts(tmp_path, "top", ["small", "big"], {"small"})


def test_netlist_without_the_block_fails_naming_it(tmp_path):
    views(tmp_path)
    with pytest.raises(OutlineError, match="follower: .* has no subcircuit follower"):
        monitor_parts(tmp_path, "top", ["small", "follower"], {"small"})


def test_block_with_zero_gate_area_fails_naming_it(tmp_path):
    views(tmp_path, length=0)
    with pytest.raises(OutlineError, match="big: no gate area"):
        gate_figures(tmp_path / "spice" / "top.spice", "big")


def test_built_monitors_estimate_runs(capsys):
    code = main([str(ROOT / "build"), "--pending", str(ROOT / "signoff" / "pending")])
    out = capsys.readouterr().out
    assert code == 0, out
    for variant in ("core", "always_on"):
        # every block, the extractor too, is laid out, so no block borrows a ratio
        assert re.search(rf"^{variant}: extractor_{variant} +[0-9.]+ +[0-9.]+ +[0-9.]+  layout$", out, re.M), out
        assert "ratio of" not in out
