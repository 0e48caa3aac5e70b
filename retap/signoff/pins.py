"""A block's pin list, held the same way on both kits: the schematic's `.subckt` line must list
exactly the block's pins in the block's order (the order its parents, its symbol and its
hand-over netlist instantiate it by), and the layout's extracted subcircuit the same set (a
layout orders its ports its own way). Neither LVS tool checks this by itself: netgen and the
IHP deck pair top-level pins by name, so two ports swapped in the schematic's `.subckt` line
pass, and a pin that reaches no device passes on either side.
"""
from __future__ import annotations

from retap.errors import RetapError


def subckt_ports(text: str, name: str) -> list:
    """The ports of `.subckt name ...` (`.SUBCKT` too; continuation lines included), in order.
    Parameters (`x=...`) are not ports. A netlist without that subcircuit raises RetapError."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            ports = f[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise RetapError(f"no .subckt {name} in the netlist")


def problems(schematic_ports: list, layout_ports: list, pins: tuple) -> list:
    """What is wrong with the two pin lists against the block's ordered `pins` (an empty list:
    nothing). Layout names are compared without case (an extractor may fold it)."""
    pins = list(pins)
    out = []
    if list(schematic_ports) != pins:
        extra = [p for p in schematic_ports if p not in pins]
        missing = [p for p in pins if p not in schematic_ports]
        if extra or missing or len(schematic_ports) != len(pins):
            out.append(f"schematic ports: {len(extra)} extra {extra[:5]}, {len(missing)} missing {missing[:5]}")
        else:
            moved = [f"{p} at {schematic_ports.index(p) + 1}" for k, p in enumerate(pins) if schematic_ports[k] != p]
            out.append(f"schematic ports out of the block's order ({', '.join(moved[:6])}; the block's order is "
                       f"{' '.join(pins[:12])}{' ...' if len(pins) > 12 else ''})")
    lay = [p.lower() for p in layout_ports]
    want = [p.lower() for p in pins]
    if sorted(lay) != sorted(want):
        extra = sorted(set(lay) - set(want)) + sorted(p for p in set(lay) if lay.count(p) > 1)
        missing = sorted(set(want) - set(lay))
        out.append(f"layout pins: {len(extra)} extra {extra[:5]}, {len(missing)} missing {missing[:5]}")
    return out
