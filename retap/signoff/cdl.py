"""CDL for the IHP LVS deck, written from the same ``Cell`` as the simulation netlist.

The deck's SPICE reader wants native element letters (M, R, C) with the kit's model names,
total gate width in W and fingers in ng; the ngspice netlist wraps the same devices in X
subcircuits instead. Only the element syntax differs: nets and sizes come from one source.
"""
from __future__ import annotations

from pathlib import Path

from retap.cells.base import Cell, Device
from retap.errors import InputError

LETTER = {"nmos": "M", "pmos": "M", "res": "R", "mim": "C"}


def _name(d: Device) -> str:
    letter = LETTER[d.role]
    return d.name if d.name.upper().startswith(letter) else letter + d.name


def device_line(kit, d: Device) -> str:
    if d.role not in LETTER:
        raise InputError("device.role", f"{d.role!r} has no CDL form", ", ".join(LETTER))
    model = kit.devices[d.role]
    nets = " ".join(d.nets)
    if d.role in ("nmos", "pmos"):
        return f"{_name(d)} {nets} {model} W={d.w * d.nf:g}u L={d.l:g}u ng={d.nf} m={d.m}"
    return f"{_name(d)} {nets} {model} w={d.w:g}u l={d.l:g}u m={d.m}"


def cdl(kit, top: Cell) -> str:
    out = []
    for c in top.subckts():
        out.append(f".SUBCKT {c.name} {' '.join(c.pins)}")
        out += [device_line(kit, d) for d in c.devices]
        out += [f"X{i.name} {' '.join(i.nets)} {i.cell.name}" for i in c.instances]
        out.append(f".ENDS {c.name}\n")
    return "\n".join(out)


def write(kit, top: Cell, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl(kit, top))
    return path
