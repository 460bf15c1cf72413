import re
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import monitor_bench  # noqa: E402
import supply  # noqa: E402
from monitor_bench import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "copies_folded.spice"
TOP = "copies_folded"
FEEDING = "the group on vout dut_drain xmon.xextractor.s2 vdd"
RETURNING = "the group on vss vss vout vout"


def found_in(text):
    dut = monitor_bench.find_dut(text, "case", TOP)
    devices = monitor_bench.flatten(monitor_bench.parse(text, "case"), TOP, "case")
    return supply.copies(devices, dut), dut


def judge(text):
    found, dut = found_in(text)
    supply.check_copies(found, dut, "case")


def without(*instances):
    """The case with every line of the named instances, or of their fingers, left out."""
    lines = CASE.read_text().splitlines()
    pattern = re.compile(rf"({'|'.join(instances)})(_\d+)?", re.I)
    kept = [line for line in lines if not (line.split() and pattern.fullmatch(line.split()[0]))]
    assert len(kept) < len(lines)
    return "\n".join(kept) + "\n"


def sized(instance, token):
    """The case with the w= of the instances that a regular expression names replaced by token."""
    changed, count = re.subn(rf"^({instance} .*) w=\S+", rf"\g<1> {token}", CASE.read_text(), flags=re.I | re.M)
    assert count
    return changed


def resized(instance, width):
    return sized(instance, f"w={width}")


# the folded extractor

def test_copies_in_fingers_with_their_dummies_are_accepted():
    text = CASE.read_text()
    judge(text)
    found, _ = found_in(text)
    assert len(found) == 16
    assert sorted({supply.copy_of(device).split(".")[-1] for device in found}) == ["xm2", "xm3", "xm4", "xm5"]


def test_the_dummies_are_never_taken_as_copies():
    # without M3 and M4 their row's dummies are the only devices sourcing and bulked on vout
    with pytest.raises(BenchError, match="no copy"):
        judge(without("xm3", "xm4"))


def test_m5_missing_fails_with_the_feeding_group_named():
    with pytest.raises(BenchError) as raised:
        judge(without("xm5"))
    message = str(raised.value)
    assert FEEDING in message and "holds 23 um, not 2 copies of 23 um" in message
    assert all(f"xmon.xextractor.xm2_{finger}" in message for finger in range(4))


def test_m5_at_half_width_fails():
    with pytest.raises(BenchError, match=f"{FEEDING} .* holds 34.5 um"):
        judge(resized(r"xm5_\d", 2.875))


# the bounds: copies within 0.1 % of each other, exactly two of them a group

@pytest.mark.parametrize("instance, group", [("xm5_3", FEEDING), ("xm4_3", RETURNING)])
@pytest.mark.parametrize("width, passes", [(5.73, True), (5.725, False)])
def test_a_copy_just_past_the_width_tolerance_fails(instance, group, width, passes):
    text = resized(instance, width)
    if passes:
        judge(text)
    else:
        with pytest.raises(BenchError, match=f"the copies of {group} .* differ in width"):
            judge(text)


@pytest.mark.parametrize("group, line", [
    (FEEDING, "Xm6_{} vout dut_drain s2 vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1"),
    (RETURNING, "Xm6_{} vss vss vout vout sky130_fd_pr__pfet_01v8 w=5.75 l=0.35 nf=1"),
])
def test_a_third_copy_in_a_group_fails(group, line):
    extra = "\n".join(line.format(finger) for finger in range(4))
    text = CASE.read_text().replace("Xoff_vout", f"{extra}\nXoff_vout", 1)
    with pytest.raises(BenchError, match=f"{group} .* holds 69 um, not 2 copies of 23 um"):
        judge(text)


# unequal groups, a finger short on either side

@pytest.mark.parametrize("instance, group", [("xm5_3", FEEDING), ("xm4_3", RETURNING)],
                         ids=["feeding_narrower", "returning_narrower"])
def test_groups_of_unequal_width_fail_in_either_order(instance, group):
    with pytest.raises(BenchError, match=f"{group} .* holds 40.25 um, not 2 copies of 23 um"):
        judge(without(instance))


def test_a_finger_on_a_bulk_of_its_own_makes_a_second_group():
    text = CASE.read_text().replace("Xm5_3 vout dut_drain s2 vdd", "Xm5_3 vout dut_drain s2 s2", 1)
    with pytest.raises(BenchError, match=r"2 groups of copies feed vout, not one: .*xm5_3\)"):
        judge(text)


# missing or garbled input

@pytest.mark.parametrize("text, message", [
    (sized("xm2_0", ""), "xm2_0: no w="),
    (sized("xm5_0", "w=wide"), "not a number"),
    (sized("xm3_0", "w=0"), "xm3_0 has w=0, not a width"),
    (CASE.read_text().replace(".ends extractor_folded", ""), "no .ends"),
], ids=["no_width", "width_not_a_number", "zero_width", "no_ends"])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(BenchError, match=message):
        judge(text)


def test_a_netlist_without_copies_fails():
    with pytest.raises(BenchError, match="no copy of the DUT's Vsg is carried back"):
        judge(without("xm2", "xm5", "xm3", "xm4"))


def test_the_bench_without_its_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert monitor_bench.main(supply.bench, [TOP]) == 1
    out, err = capsys.readouterr()
    assert "cannot read the netlist" in err and not out


# an extracted netlist: the extraction's own device names, drain and source named either way round

def extracted(text, turned=("xm2_1", "xm5_2", "xm3_0", "xm4_3")):
    """The case as an extraction names it: every device X0, X1 and so on, and the named fingers with their
    drain and source exchanged."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "sky130_fd_pr__" in line:
            if words[0].lower() in turned:
                words[1], words[3] = words[3], words[1]
            words[0] = f"X{count}"
            count += 1
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def held_to_schematic(text):
    schematic, schematic_dut = found_in(CASE.read_text())
    found, dut = found_in(text)
    supply.check_against(found, dut, "extracted", schematic, schematic_dut, "schematic")


def test_an_extraction_with_turned_fingers_meets_the_schematic():
    held_to_schematic(extracted(CASE.read_text()))


@pytest.mark.parametrize("instance, which, width", [("xm5_3", "feeding", 40.25), ("xm4_3", "returning", 40.25)],
                         ids=["feeding_short", "returning_short"])
def test_an_extraction_a_finger_short_fails_in_either_group(instance, which, width):
    with pytest.raises(BenchError, match=f"holds {width:g} um of {which} copies, the schematic 46 um"):
        held_to_schematic(extracted(without(instance)))


def test_an_extraction_a_finger_wide_fails():
    # 0.1 % is 0.046 um of 46 um: 0.05 um more fails, 0.04 um more passes
    held_to_schematic(extracted(resized("xm2_0", 5.79)))
    with pytest.raises(BenchError, match="holds 46.05 um of feeding copies"):
        held_to_schematic(extracted(resized("xm2_0", 5.80)))


def test_an_extraction_without_copies_fails():
    with pytest.raises(BenchError, match="no copy of the DUT's Vsg is carried back"):
        held_to_schematic(extracted(without("xm2", "xm5", "xm3", "xm4")))
