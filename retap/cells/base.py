"""One parameterised description per circuit: the device list that both the schematic
netlist and the layout generator read, so LVS compares two views of one source.

Devices name a *role* (nmos, pmos, res, mim) and the kit turns it into its own device.
Sizes are in micrometres.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from retap.kits import Kit


@dataclass(frozen=True)
class Device:
    name: str  # instance name without the SPICE letter, e.g. "MN1"
    role: str  # nmos | pmos | res | mim
    nets: tuple  # MOS: (d, g, s, b); res: (a, b, body); mim: (top, bottom)
    w: float = 0.0  # um (per finger for MOS; netlists write the total, wt = w*nf)
    l: float = 0.0  # um
    nf: int = 1
    m: int = 1


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    nets: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    devices: tuple = ()
    instances: tuple = ()
    params: dict = field(default_factory=dict, hash=False, compare=False)

    def subckts(self) -> list["Cell"]:
        """Every distinct child cell, deepest first, then this one."""
        seen, out = set(), []

        def walk(c: "Cell"):
            for inst in c.instances:
                walk(inst.cell)
            if c.name not in seen:
                seen.add(c.name)
                out.append(c)

        walk(self)
        return out


def device_line(kit: Kit, d: Device, *, mismatch: bool = False) -> str:
    """One SPICE line for a device, in the kit's own syntax (kit.instance_format)."""
    fmt = kit.instance_format[d.role]
    line = fmt.format(name=d.name, nets=" ".join(d.nets), model=kit.devices[d.role],
                      w=f"{d.w:g}", wt=f"{round(d.w * d.nf, 6):g}", l=f"{d.l:g}", nf=d.nf, m=d.m)
    if mismatch and d.role in ("nmos", "pmos") and kit.mismatch.get("instance_param"):
        line += " " + kit.mismatch["instance_param"]
    return line


def netlist(kit: Kit, top: Cell, *, mismatch: bool = False) -> str:
    """Hierarchical .subckt text of a cell and all its children."""
    out = []
    for c in top.subckts():
        out.append(f".subckt {c.name} {' '.join(c.pins)}")
        out += [device_line(kit, d, mismatch=mismatch) for d in c.devices]
        out += [f"X{i.name} {' '.join(i.nets)} {i.cell.name}" for i in c.instances]
        out.append(f".ends {c.name}\n")
    return "\n".join(out)
