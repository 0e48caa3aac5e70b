"""SG13G2 guard-ring check: every transistor gate and every rppd body sits inside a closed,
contacted tap ring of the right kind.

nMOS gates and rppd bodies need a ptap ring (Activ in pSD, outside NWell): it ties the
substrate beside them (latch-up, and the resistor's third terminal). pMOS gates need an ntap
ring (Activ in NWell, no pSD). A ring is a tap polygon with a hole; an interrupted ring has
none, so a gap anywhere fails the check. Layers by the kit's generic names.

A block in which the check finds no device at all (no gate, rppd body or MiM capacitor) is
refused: an empty cell or a wrong layer map guards nothing and must not read as a pass. A
block of MiM capacitors alone (over the field, nothing in the substrate) has nothing to guard.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from retap.errors import InputError


def _region(layout, top, kit, name) -> kdb.Region:
    lay, dt = kit.layers[name]
    idx = layout.find_layer(lay, dt)
    if idx is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(idx)).merged()


def _regions(kit, gds, top_name: str):
    """(layout, the merged regions of the layers the checks read, by generic name)."""
    layout = kdb.Layout()
    layout.read(str(Path(gds)))
    top = layout.cell(top_name)
    if top is None:
        raise InputError("topcell", f"{top_name!r} not in {gds}")
    names = ("activ", "gatpoly", "psd", "nwell", "cont", "polyres", "mim")
    return layout, {n: _region(layout, top, kit, n) for n in names}


def _refused(R, top_name: str) -> list[str]:
    """The refusal of a block in which no device was found (see the module text)."""
    if (R["activ"] & R["gatpoly"]).is_empty() and R["polyres"].is_empty() and R["mim"].is_empty():
        return [f"refused: no device in {top_name} (no gate, rppd body or MiM capacitor)"]
    return []


def check(kit, gds, top_name: str) -> list[str]:
    """Problems found (an empty list: every device is guarded)."""
    layout, R = _regions(kit, gds, top_name)
    if refused := _refused(R, top_name):
        return refused
    dbu = layout.dbu
    gates = R["activ"] & R["gatpoly"]
    taps = R["activ"].not_interacting(R["gatpoly"])
    rings = []  # (filled ring region, kind)
    for poly in taps.each():
        if poly.holes() == 0:
            continue
        ring = kdb.Region(poly)
        if (ring & R["cont"]).is_empty():
            continue
        if (ring - R["psd"]).is_empty() and (ring & R["nwell"]).is_empty():
            kind = "ptap"
        elif (ring - R["nwell"]).is_empty() and (ring & R["psd"]).is_empty():
            kind = "ntap"
        else:
            continue
        rings.append((kdb.Region(kdb.Polygon(list(poly.each_point_hull()))), kind))

    def guarded(item: kdb.Region, kind: str) -> bool:
        return any(k == kind and (item - hull).is_empty() for hull, k in rings)

    problems = []
    for g in gates.each():
        reg = kdb.Region(g)
        kind = "ntap" if not (reg & R["psd"]).is_empty() else "ptap"
        if not guarded(reg, kind):
            b = g.bbox()
            problems.append(f"{'pMOS' if kind == 'ntap' else 'nMOS'} gate at ({b.left * dbu:.3f}, "
                            f"{b.bottom * dbu:.3f}) has no closed {kind} ring")
    for body in R["polyres"].each():
        if not guarded(kdb.Region(body), "ptap"):
            b = body.bbox()
            problems.append(f"resistor body at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) has no closed ptap ring")
    return problems


def enclosing(kit, gds, top_name: str) -> list[str]:
    """Problems unless one closed, contacted ptap ring surrounds every device of the block
    (the guard ring around a whole delay line, on top of each device's own ring)."""
    _, R = _regions(kit, gds, top_name)
    if refused := _refused(R, top_name):
        return refused
    devices = (R["activ"] & R["gatpoly"]) + R["polyres"]
    if devices.is_empty():  # MiM capacitors only
        return []
    taps = R["activ"].not_interacting(R["gatpoly"])
    for poly in taps.each():
        if poly.holes() == 0:
            continue
        ring = kdb.Region(poly)
        if (ring & R["cont"]).is_empty() or not (ring - R["psd"]).is_empty() or not (ring & R["nwell"]).is_empty():
            continue
        hull = kdb.Region(kdb.Polygon(list(poly.each_point_hull())))
        if (devices - hull).is_empty():
            return []
    return ["no closed ptap ring surrounds the whole block"]
