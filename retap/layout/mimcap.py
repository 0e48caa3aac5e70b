"""MiM capacitor between met3 (bottom plate) and met4 (top plate) through the capm layer.

The top plate is reached by an array of via3 on capm; the bottom plate's met3 runs out
on one side (`bottom_tab`) so a connection or pin can land outside the capm area.
"""
from __future__ import annotations

from dataclasses import dataclass

from retap.errors import InputError
from retap.layout.vias import cut_array


@dataclass
class MimPlaced:
    top: tuple  # met4 plate box
    bottom_tab: tuple  # met3 box outside capm
    bbox: tuple


def draw_mim(dw, w: float, l: float, tab: float = 1.0) -> MimPlaced:
    """capm from (0, 0) to (w, l); met3 bottom plate encloses it and extends `tab` to the left."""
    kit, R = dw.kit, dw.kit.rules
    lo, hi = kit.mim.get("min_side_um", R["capm.1"]), kit.mim.get("max_side_um", 1e9)
    for name, v in (("w", w), ("l", l)):
        if not lo - 1e-9 <= v <= hi + 1e-9:
            raise InputError(f"mim.{name}", f"{v} um", f"{lo} .. {hi} um")
    e3 = R["capm.3"]
    dw.rect("met3", -e3 - tab, -e3, w + e3, l + e3)
    dw.rect("capm", 0, 0, w, l)
    dw.rect("met4", 0, 0, w, l)
    m = R["capm.4"] + 0.06
    for x in cut_array(kit, w, "via3", m):
        for y in cut_array(kit, l, "via3", m):
            dw.square("via3", x, y, R["via3.1"])
    return MimPlaced((0, 0, w, l), (-e3 - tab, -e3, -e3 - R["capm.2a"] / 2, l + e3),
                     (-e3 - tab, -e3, w + e3, l + e3))
