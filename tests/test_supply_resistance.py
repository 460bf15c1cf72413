import pytest

from boxwell.checks.supply_resistance import NetlistError, effective, main, read_netlist, supply_figures

PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*lines, ports="vdd vss out"):
    return "\n".join(["* test", f".subckt top {ports}", *lines, ".ends top", ""])


# the DUT's source behind 10 Ohm and then two paths of 20 Ohm in parallel, a copy's source behind 4 Ohm
PLAIN = netlist(
    "Rw0 vdd vdd__n1 10",
    "Rw1 vdd__n1 vdd__t1 20",
    "Rw2 vdd__n1 vdd__t1 20",
    "Rw3 vdd vdd__t2 4",
    f"X0 out gate vdd__t1 vdd__t1 {PFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
    f"X1 out gate vdd__t2 vdd {PFET} w=5.75",
    "+ l=0.35",
)


def test_series_and_parallel_resistors_add_up():
    found = effective(read_netlist(PLAIN).resistors, "vdd", {"vdd__t1", "vdd__t2", "vdd"})
    assert found["vdd__t1"] == pytest.approx(20.0)
    assert found["vdd__t2"] == pytest.approx(4.0)
    assert found["vdd"] == 0.0


def test_terminals_are_sorted_largest_first_and_gates_and_bulks_left_out():
    figures = supply_figures(read_netlist(PLAIN), "vdd")
    assert [(round(value, 6), terminal.device, terminal.role) for value, terminal in figures] == [
        (20.0, "X0", "source"), (4.0, "X1", "source")]
    assert figures[1][1].length == 0.35


@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_the_worst_terminal_does_not_depend_on_the_order_of_the_lines(order):
    lines = PLAIN.splitlines()[2:-2]
    body = [line for line in lines if not line.startswith("+")]
    body = [line + " l=0.35" if line.startswith("X1") else line for line in body]
    figures = supply_figures(read_netlist(netlist(*body[::order])), "vdd")
    assert figures[0][1].device == "X0"
    assert figures[0][0] == pytest.approx(20.0)


def test_every_terminal_includes_the_bulk():
    figures = supply_figures(read_netlist(PLAIN), "vdd", ("drain", "gate", "source", "bulk"))
    assert sorted(terminal.role for _, terminal in figures) == ["bulk", "bulk", "source", "source"]


def test_a_terminal_that_no_resistor_reaches_fails():
    text = netlist("Rw0 vdd vdd__n1 10", f"X0 out gate vdd__t9 vdd {PFET} w=1 l=0.15")
    with pytest.raises(NetlistError, match="not reached"):
        supply_figures(read_netlist(text), "vdd")


def test_a_net_that_is_not_a_port_fails():
    with pytest.raises(NetlistError, match="not a port"):
        supply_figures(read_netlist(PLAIN), "rail")


@pytest.mark.parametrize("text, message", [
    (netlist(f"X0 out gate vdd vdd {PFET} w=1 l=0.15"), "no resistor"),
    (netlist("Rw0 vdd vdd__n1 ten"), "not a number"),
    (netlist("Rw0 vdd vdd__n1 0"), "0.0 Ohm"),
    (netlist("Rw0 vdd vdd__n1 10", f"X0 out gate vdd__n1 vdd {PFET} l=0.15"), "no w="),
    ("* test\nRw0 vdd vdd__n1 10\n", "0 subcircuits"),
], ids=["no resistor", "garbled value", "zero", "no width", "no subcircuit"])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(text)


def test_the_command_prints_each_net_and_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "top.spice"
    path.write_text(PLAIN)
    assert main([str(path), "vdd", "--device", "1,0.15"]) == 0
    out = capsys.readouterr().out
    assert "vdd: 2 terminals, greatest 20.00 Ohm" in out
    assert "device      20.00 Ohm  X0" in out
    assert main([str(tmp_path / "missing.spice"), "vdd"]) == 2
