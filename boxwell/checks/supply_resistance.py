"""The wire resistance from a supply pin to every device terminal on that supply, read from a netlist that
signoff extracted with resistance (build/signoff/NAME/netlists/TOP.spice after a run with -D parasitics=rc).

Each figure is the effective resistance between the port's node and the terminal's node through the net's
resistors alone, so a terminal reached by many paths in parallel reads as low as it is. A device is named by its
model, width and length and the nets of its gate and drain, since the flat netlist numbers its devices.

    python -m boxwell.checks.supply_resistance NETLIST NET [NET ...] [--worst N] [--device W,L]
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TERMINALS = ("drain", "gate", "source", "bulk")
# the terminals that carry a device's current; a gate or a bulk carries none at DC
CARRYING = ("drain", "source")


class NetlistError(ValueError):
    """A netlist that does not hold what the figure needs; the message names the net or the line."""


@dataclass(frozen=True)
class Terminal:
    device: str              # the instance name in the netlist
    role: str                # drain, gate, source or bulk
    node: str
    model: str
    width: float
    length: float
    gate: str
    drain: str

    def describe(self) -> str:
        return (f"{self.device} {self.model.split('__')[-1]} w={self.width:g} l={self.length:g} "
                f"gate {self.gate} drain {self.drain}: {self.role}")


@dataclass(frozen=True)
class Netlist:
    ports: tuple[str, ...]
    resistors: tuple[tuple[str, str, float], ...]
    terminals: tuple[Terminal, ...]


def net_of(node: str) -> str:
    """The net a node of Magic's resistance extraction belongs to: the part before the first double underscore."""
    return node.split("__", 1)[0]


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def _parameter(words: list[str], name: str, line: str) -> float:
    for word in words:
        if word.lower().startswith(name + "="):
            return float(word.split("=", 1)[1])
    raise NetlistError(f"no {name}= on the device line: {line}")


def read_netlist(text: str) -> Netlist:
    """The one subcircuit's ports, resistors and MOS terminals."""
    lines = _joined(text)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise NetlistError(f"{len(headers)} subcircuits in the netlist, not 1")
    ports = tuple(headers[0][2:])
    resistors = []
    terminals = []
    for line in lines:
        words = line.split()
        head = words[0][0].upper()
        if head == "R":
            if len(words) < 4:
                raise NetlistError(f"a resistor without two nodes and a value: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError(f"a resistor whose value is not a number: {line}") from None
            if value <= 0:
                raise NetlistError(f"a resistor of {value} Ohm: {line}")
            resistors.append((words[1], words[2], value))
        elif head == "X" and len(words) >= 6 and "__" in words[5] and "fet" in words[5]:
            drain, gate, source, bulk = words[1:5]
            width, length = _parameter(words, "w", line), _parameter(words, "l", line)
            for role, node in zip(TERMINALS, (drain, gate, source, bulk)):
                terminals.append(Terminal(words[0], role, node, words[5], width, length, net_of(gate),
                                          net_of(drain)))
    if not resistors:
        raise NetlistError("no resistor in the netlist, so it was not extracted with resistance")
    return Netlist(ports, tuple(resistors), tuple(terminals))


def effective(resistors: tuple[tuple[str, str, float], ...], port: str, nodes: set[str]) -> dict[str, float]:
    """The effective resistance from the port's node to each of the nodes, through the resistors that the port
    reaches; a node that they do not reach is left out."""
    neighbours: dict[str, list[str]] = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    if port not in neighbours:
        raise NetlistError(f"no resistor touches the port {port}")
    reached, stack = {port}, [port]
    while stack:
        for other in neighbours[stack.pop()]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    inner = sorted(reached - {port})
    index = {node: k for k, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for a, b, value in resistors:
        if a not in reached or a == b:
            continue
        g = 1.0 / value
        for x, y in ((a, b), (b, a)):
            if x != port:
                conductance[index[x], index[x]] += g
                if y != port:
                    conductance[index[x], index[y]] -= g
    wanted = sorted(node for node in nodes if node in index)
    found = {node: 0.0 for node in nodes if node == port}
    if wanted:
        injected = np.zeros((len(inner), len(wanted)))
        for column, node in enumerate(wanted):
            injected[index[node], column] = 1.0
        voltages = np.linalg.solve(conductance, injected)
        for column, node in enumerate(wanted):
            found[node] = float(voltages[index[node], column])
    return found


def supply_figures(netlist: Netlist, net: str, roles: tuple[str, ...] = CARRYING) -> list[tuple[float, Terminal]]:
    """Every terminal of the given roles on the net with its resistance from the net's port, largest first;
    fails where such a terminal is not reached from the port."""
    if net not in netlist.ports:
        raise NetlistError(f"{net} is not a port of the netlist ({' '.join(netlist.ports)})")
    on_net = [terminal for terminal in netlist.terminals if net_of(terminal.node) == net and terminal.role in roles]
    if not on_net:
        raise NetlistError(f"no device terminal on {net}")
    resistance = effective(netlist.resistors, net, {terminal.node for terminal in on_net})
    missing = [terminal for terminal in on_net if terminal.node not in resistance]
    if missing:
        raise NetlistError(f"{missing[0].describe()} on {missing[0].node} is not reached from the port {net} "
                           f"through resistors")
    return sorted(((resistance[terminal.node], terminal) for terminal in on_net), key=lambda item: -item[0])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boxwell.checks.supply_resistance",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--worst", type=int, default=10, help="terminals printed for each net")
    parser.add_argument("--device", help="W,L of devices whose terminals on the net are printed as well")
    parser.add_argument("--every-terminal", action="store_true", help="gates and bulks as well")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist.read_text())
        shape = None
        if args.device:
            width, length = (float(part) for part in args.device.split(","))
            shape = (width, length)
        for net in args.nets:
            figures = supply_figures(netlist, net, TERMINALS if args.every_terminal else CARRYING)
            print(f"{net}: {len(figures)} terminals, greatest {figures[0][0]:.2f} Ohm")
            for value, terminal in figures[:args.worst]:
                print(f"  {value:10.2f} Ohm  {terminal.describe()}")
            if shape:
                for value, terminal in figures:
                    if abs(terminal.width - shape[0]) < 1e-9 and abs(terminal.length - shape[1]) < 1e-9:
                        print(f"  device {value:10.2f} Ohm  {terminal.describe()}")
    except (OSError, ValueError) as error:
        print(f"supply_resistance: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
