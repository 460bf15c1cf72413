import pytest

from boxwell.checks.parasitics import BOUNDS, CORNERS, compare, greatest, main, pending_rows
from boxwell.study_tables import TableError, read_values
from tests.conftest import ROOT

UNITS = {"shift_error": "mV", "aging_gain": "V/V", "line_sensitivity": "mV/mV", "delay_zero": "ns",
         "delay_full": "ns"}
# one figure of each kind at every corner: five shifts, four steps, one line, one delay each
BASE = {"shift_error": [4.0, 3.5, 3.0, 2.5, 2.0], "aging_gain": [0.95, 0.96, 0.97, 0.98],
        "line_sensitivity": [0.03], "delay_zero": [200.0], "delay_full": [210.0]}


def run(path, changes=None, corners=CORNERS, drop=None):
    """A values.csv of the base figures at each corner; changes maps (row, corner, index) to a value."""
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for row, values in BASE.items():
            for index, value in enumerate(values, start=1):
                if drop == (row, corner, index):
                    continue
                value = (changes or {}).get((row, corner, index), value)
                lines.append(f"{row},{corner},{value!r},{UNITS[row]},layout")
    path.write_text("\n".join(lines) + "\n")
    return path


def moves(tmp_path, changes, corners=(CORNERS, CORNERS), drop=(None, None), swap=False):
    first = read_values(run(tmp_path / "c.csv", corners=corners[0], drop=drop[0]))
    second = read_values(run(tmp_path / "rc.csv", changes, corners=corners[1], drop=drop[1]))
    return compare(second, first) if swap else compare(first, second)


def test_equal_runs_move_nothing(tmp_path):
    found = moves(tmp_path, {})
    assert len(found) == len(CORNERS) * sum(len(values) for values in BASE.values())
    assert not any(move.over for move in found)
    assert all(move.moved == 0 for move in found)


@pytest.mark.parametrize("bound", BOUNDS, ids=[bound.row for bound in BOUNDS])
@pytest.mark.parametrize("sign", [1, -1], ids=["higher", "lower"])
def test_a_move_just_past_each_bound_is_over_and_just_inside_is_not(tmp_path, bound, sign):
    base = BASE[bound.row][-1]
    index = len(BASE[bound.row])
    step = base * bound.limit / 100 if bound.relative else bound.limit
    for factor, over in ((1.001, True), (0.999, False)):
        found = moves(tmp_path, {(bound.row, "ss_m40", index): base + sign * factor * step})
        picked = greatest(found, bound.row, "ss_m40")
        assert picked.over is over
        assert picked.index == index
        assert picked.moved == pytest.approx(factor * bound.limit)
        assert [move.over for move in found].count(True) == int(over)


@pytest.mark.parametrize("swap", [False, True], ids=["capacitance first", "resistance first"])
def test_the_greatest_move_is_found_in_both_orders_of_the_runs(tmp_path, swap):
    found = moves(tmp_path, {("shift_error", "ff_125", 2): 3.5 + 0.1, ("shift_error", "ff_125", 4): 2.5 - 0.4},
                  swap=swap)
    picked = greatest(found, "shift_error", "ff_125")
    assert picked.index == 4
    assert picked.moved == pytest.approx(0.4)
    assert picked.over
    assert greatest(found, "shift_error", "tt_27").moved == 0


@pytest.mark.parametrize("side", [0, 1], ids=["capacitance", "resistance"])
def test_a_figure_missing_from_either_run_fails_naming_the_corner_and_the_figure(tmp_path, side):
    drop = [None, None]
    drop[side] = ("aging_gain", "ff_125", 3)
    with pytest.raises(TableError, match="aging_gain at ff_125: (3 values in capacitance, 4|4 values in "
                                         "capacitance, 3) in resistance"):
        moves(tmp_path, {}, drop=tuple(drop))


@pytest.mark.parametrize("side", [0, 1], ids=["capacitance", "resistance"])
def test_runs_over_different_corners_fail_naming_the_corner(tmp_path, side):
    corners = [CORNERS, CORNERS]
    corners[side] = ("tt_27", "ss_m40")
    name = ("capacitance", "resistance")[side]
    with pytest.raises(TableError, match=f"{name}: no shift_error at ff_125"):
        moves(tmp_path, {}, corners=tuple(corners))
    corners[side] = (*CORNERS, "ss_27")
    with pytest.raises(TableError, match=f"{name}: shift_error at ss_27, which"):
        moves(tmp_path, {}, corners=tuple(corners))


def test_a_delay_of_zero_has_no_relative_move(tmp_path):
    first = read_values(run(tmp_path / "c.csv", {("delay_zero", "tt_27", 1): 0.0}))
    second = read_values(run(tmp_path / "rc.csv"))
    with pytest.raises(TableError, match="delay_zero 1 at tt_27 is zero"):
        compare(first, second)


def test_the_command_fails_on_a_move_over_a_bound_and_on_a_missing_or_garbled_run(tmp_path, capsys):
    first = run(tmp_path / "c.csv")
    assert main([str(first), str(run(tmp_path / "rc.csv"))]) == 0
    assert main([str(first), str(run(tmp_path / "rc.csv", {("delay_full", "tt_27", 1): 212.2}))]) == 1
    assert "delay_full 1 at tt_27" in capsys.readouterr().err
    assert main([str(first), str(tmp_path / "absent.csv")]) == 2
    assert "no such file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(first.read_text().replace("0.95", "0.9x5"))
    assert main([str(first), str(garbled)]) == 2
    assert "is not a number" in capsys.readouterr().err


def test_a_move_over_its_bound_calls_for_one_pending_row_for_each_row_and_corner(tmp_path):
    found = moves(tmp_path, {("shift_error", "ff_125", 2): 3.5 + 0.31, ("shift_error", "ff_125", 4): 2.5 - 0.4,
                             ("delay_zero", "tt_27", 1): 200.0 * 1.02})
    assert pending_rows(found, "core") == {"boxwell:parasitics:core:shift_error:ff_125",
                                           "boxwell:parasitics:core:delay_zero:tt_27"}
    assert pending_rows(moves(tmp_path, {}), "core") == set()


@pytest.mark.parametrize("variant", ["core", "always_on"])
def test_every_move_of_the_committed_runs_over_its_bound_stands_in_pending(variant):
    """The study's capacitance and resistance runs of each monitor; a move over its bound passes only while
    its row is listed in signoff/pending, and a listed row that the runs meet fails."""
    found = compare(read_values(ROOT / "doc/runs/capacitance" / f"{variant}.csv"),
                    read_values(ROOT / "doc/runs/resistance" / f"{variant}.csv"))
    listed = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines()
              if line.startswith(f"boxwell:parasitics:{variant}:")}
    assert pending_rows(found, variant) == listed
