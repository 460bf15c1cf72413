from __future__ import annotations

from dataclasses import dataclass
from typing import Protocol

from ..devices import Mosfet
from ..views import spice


class Cell(Protocol):
    @property
    def cell_name(self) -> str: ...

    @property
    def ports(self) -> tuple[str, ...]: ...

    def spice(self) -> str: ...


@dataclass(frozen=True)
class Device:
    """A kit MOSFET placed in a block."""

    name: str
    device: Mosfet
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.drain, self.gate, self.source, self.bulk)

    def lines(self) -> list[str]:
        return self.device.spice(self.name, *self.nets)


@dataclass(frozen=True)
class Call:
    """An instance of another cell, its nets in the order of that cell's ports."""

    name: str
    cell: Cell
    nets: tuple[str, ...]

    def lines(self) -> list[str]:
        return [f"X{self.name} {' '.join(self.nets)} {self.cell.cell_name}"]


class Block:
    """A cell made of kit devices and calls of other cells, emitted as SPICE."""

    name: str

    @property
    def ports(self) -> tuple[str, ...]:
        raise NotImplementedError

    def parts(self) -> tuple[Device | Call, ...]:
        raise NotImplementedError

    @property
    def cell_name(self) -> str:
        return self.name

    def check(self) -> None:
        parts = self.parts()
        names = [part.name.lower() for part in parts]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"{self.name}: instance names used twice: {', '.join(repeated)}")
        used: dict[str, int] = {}
        for part in parts:
            if isinstance(part, Call) and len(part.nets) != len(part.cell.ports):
                raise ValueError(f"{self.name}: {part.name} gives {len(part.nets)} nets to "
                                 f"{part.cell.cell_name}, which has {len(part.cell.ports)} ports")
            for net in part.nets:
                used[net] = used.get(net, 0) + 1
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise ValueError(f"{self.name}: ports that nothing uses: {', '.join(unused)}")
        dangling = sorted(net for net, count in used.items() if count == 1 and net not in self.ports)
        if dangling:
            raise ValueError(f"{self.name}: nets with one terminal only: {', '.join(dangling)}")

    def spice(self) -> str:
        self.check()
        lines = [line for part in self.parts() for line in part.lines()]
        return spice.subcircuit(self.cell_name, self.ports, lines)

    def netlist(self) -> str:
        """This block's subcircuit with every subcircuit below it."""
        texts: dict[str, str] = {}
        for cell in self._calls():
            text = cell.spice()
            if texts.setdefault(cell.cell_name, text) != text:
                raise ValueError(f"{self.name}: two different cells are named {cell.cell_name}")
        return "\n".join([*texts.values(), self.spice()])

    def devices(self) -> tuple[Device, ...]:
        """Every kit device below this block, named by its path, with inner nets of a call as call/net."""
        found: list[Device] = []
        for part in self.parts():
            if isinstance(part, Device):
                found.append(part)
                continue
            outer = dict(zip(part.cell.ports, part.nets))
            if isinstance(part.cell, Block):
                inner = list(part.cell.devices())
            else:
                inner = [Device(unit.name, unit.device, unit.drain, unit.gate, unit.source, bulk)
                         for unit, bulk in part.cell.units()]
            for device in inner:
                nets = [outer.get(net, f"{part.name}/{net}") for net in device.nets]
                found.append(Device(f"{part.name}/{device.name}", device.device, *nets))
        return tuple(found)

    def _calls(self) -> list[Cell]:
        """Every cell called below this block, deepest first, repeats included."""
        found: list[Cell] = []
        for part in self.parts():
            if isinstance(part, Call):
                found += [*(part.cell._calls() if isinstance(part.cell, Block) else []), part.cell]
        return found
