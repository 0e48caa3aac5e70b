"""Layout check: is every device of a block in the substrate inside a closed substrate-tap ring?

Read from the GDS alone, by the kit's generic layer names: the ring is tap diffusion with
p implant outside any n-well; the devices are the transistors (diffusion) and the poly
resistor bodies. The check subtracts the ring from a frame around the block and asks whether
the region holding the devices is cut off from the frame's edge. A block in which the check
finds no device at all is refused: an empty cell or a wrong layer map guards nothing and must
not read as a pass. MiM capacitors sit over the field, not in the substrate: a block of MiM
capacitors alone passes, and says so.
"""
from __future__ import annotations

import gdstk


def _layer(lib_cell, kit, name):
    lay, dt = kit.layers[name]
    return [p for p in lib_cell.get_polygons(layer=lay, datatype=dt)]


def check_guard_ring(kit, gds, top: str) -> dict:
    """{'enclosed': bool, 'ring_found': bool, 'why': text} for the cell `top` (flattened);
    `enclosed` is True only when the devices were found and each is held by a ring."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        return {"enclosed": False, "ring_found": False, "why": f"no cell {top} in {gds}"}
    cell = cells[top].copy(top + "_flat").flatten()
    diff = _layer(cell, kit, "diff")
    res = _layer(cell, kit, "poly_res")
    tap = _layer(cell, kit, "tap")
    psd = _layer(cell, kit, "psdm")
    well = _layer(cell, kit, "nwell")
    devices = diff + res
    if not devices:
        if _layer(cell, kit, "capm"):
            return {"enclosed": True, "ring_found": False,
                    "why": "MiM capacitors only: no device in the substrate to guard"}
        return {"enclosed": False, "ring_found": False,
                "why": f"refused: no device in {top} (no diffusion, poly resistor or MiM capacitor)"}
    ptap = gdstk.boolean(gdstk.boolean(tap, psd, "and"), well, "not") if well else gdstk.boolean(tap, psd, "and")
    if not ptap:
        return {"enclosed": False, "ring_found": False, "why": "no substrate tap at all"}
    pts = [p.bounding_box() for p in devices + tap + well]
    x0 = min(b[0][0] for b in pts) - 1.0
    y0 = min(b[0][1] for b in pts) - 1.0
    x1 = max(b[1][0] for b in pts) + 1.0
    y1 = max(b[1][1] for b in pts) + 1.0
    frame = gdstk.rectangle((x0, y0), (x1, y1))
    free = gdstk.boolean(frame, ptap, "not")
    # every device must sit in a free region that does not reach the frame's edge; a folded
    # block may have several such regions (rows split by ring dividers)
    inner = [r for r in free if _inside_frame(r, x0, y0, x1, y1)]
    outer = [r for r in free if not _inside_frame(r, x0, y0, x1, y1)]
    centres = [((a + c) / 2, (b + d) / 2) for (a, b), (c, d) in (p.bounding_box() for p in devices)]
    held = gdstk.inside(centres, inner) if inner else [False] * len(centres)
    loose = [c for c, ok in zip(centres, held) if not ok]
    if not loose:
        return {"enclosed": True, "ring_found": True,
                "why": f"devices enclosed by a substrate-tap ring ({len(inner)} enclosed region(s))"}
    if any(gdstk.inside([c], outer)[0] for c in loose[:50]):
        return {"enclosed": False, "ring_found": True, "why": "the substrate tap around the devices is open"}
    return {"enclosed": False, "ring_found": True,
            "why": "devices straddle the substrate tap: no single ring holds them all"}


def _inside_frame(region, x0, y0, x1, y1) -> bool:
    (rx0, ry0), (rx1, ry1) = region.bounding_box()
    return rx0 > x0 + 1e-6 and ry0 > y0 + 1e-6 and rx1 < x1 - 1e-6 and ry1 < y1 - 1e-6
