import pytest

from boxwell.study_tables import read_values
from tests.conftest import ROOT

# the layout's target for the delay line sensitivity, under the specification's row of 0.4 mV/mV
TARGET = 0.1


def over_target(values, target=TARGET):
    """The corners where the extracted delay line sensitivity is over the target, at the corner's own supply."""
    found = {value.corner: value.value for value in values if value.row == "delay_line_sensitivity"
             and value.vdd is None and value.sample is None and value.sigma is None}
    if not found:
        raise ValueError("the run holds no delay_line_sensitivity")
    return sorted(corner for corner, value in found.items() if value > target)


def run(tmp_path, figures):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"delay_line_sensitivity,{corner},{value!r},mV/mV,layout\n" for corner, value in figures.items()))
    return read_values(path)


def test_a_figure_just_over_the_target_is_over_and_just_under_is_not(tmp_path):
    assert over_target(run(tmp_path, {"tt_27": 0.1001, "ss_m40": 0.0999})) == ["tt_27"]
    assert over_target(run(tmp_path, {"tt_27": 0.0999, "ss_m40": 0.1001})) == ["ss_m40"]


def test_a_run_without_the_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvth_error,tt_27,4.7,mV,layout\n")
    with pytest.raises(ValueError, match="no delay_line_sensitivity"):
        over_target(read_values(path))


# listed misses: the monitors whose sign-off run is over the target at a corner, with the corner and figure
MISSES = {"core": "0.172 mV/mV at ss -40 C (monitor study, the delay line's supply coupling)",
          "always_on": "0.113 mV/mV at ss -40 C (monitor study, the delay line's supply coupling)"}


@pytest.mark.parametrize("variant", [pytest.param(variant, marks=pytest.mark.xfail(reason=MISSES[variant], strict=True))
                                     if variant in MISSES else variant for variant in ("core", "always_on")])
def test_the_sign_off_run_meets_the_target_at_every_corner(variant):
    """The extracted run is the sign-off run of each monitor."""
    assert over_target(read_values(ROOT / "doc/runs/extracted" / f"{variant}.csv")) == []
