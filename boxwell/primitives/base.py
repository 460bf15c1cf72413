from __future__ import annotations

import klayout.db as db

from .device_row import DeviceRow, Unit
from .device_stack import DeviceStack


class Primitive:
    """A primitive drawn from a plan of device rows, named by its `name` field."""

    name: str

    def plan(self) -> DeviceRow | DeviceStack:
        raise NotImplementedError

    @property
    def cell_name(self) -> str:
        return self.name

    def spice(self) -> str:
        return self.plan().spice()

    def layout(self, layout: db.Layout) -> db.Cell:
        return self.plan().layout(layout)

    def dense_layout(self, layout: db.Layout) -> db.Cell:
        """The primitive's sign-off cell in the row style of the blocks, with one ring for each well."""
        from ..blocks.netlist import Device
        from ..layout.draw import Canvas
        from ..layout.tiers import draw_primitive

        canvas = Canvas(layout, self.cell_name)
        devices = [(Device(unit.name, unit.device, unit.drain, unit.gate, unit.source, bulk), bulk)
                   for unit, bulk in self.units()]
        draw_primitive(canvas, devices, self.ports)
        return canvas.cell

    def units(self) -> tuple[tuple[Unit, str], ...]:
        """Every device of the plan with its bulk net, for a block that draws them in rows of its own."""
        plan = self.plan()
        rows = plan.rows if isinstance(plan, DeviceStack) else (plan,)
        return tuple((unit, row.bulk) for row in rows for unit in row.units)
