"""A hierarchical Cell as one flat device list, so the row placer can lay a whole block out.

Device names carry their instance path (S3_MN1); nets inside an instance become
<instance>_<net> unless they are wired to the parent. netgen flattens the schematic's
subcircuits that have no layout counterpart, so the hierarchical netlist still compares.
"""
from __future__ import annotations

from dataclasses import replace

from retap.cells.base import Cell


def flatten(cell: Cell) -> Cell:
    devices = list(cell.devices)
    for inst in cell.instances:
        child = flatten(inst.cell)
        mapping = dict(zip(child.pins, inst.nets))

        def net(n, inst=inst, mapping=mapping):
            return mapping.get(n, f"{inst.name}_{n}")

        devices += [replace(d, name=f"{inst.name}_{d.name}", nets=tuple(net(n) for n in d.nets))
                    for d in child.devices]
    return Cell(cell.name, cell.pins, tuple(devices), (), cell.params)
