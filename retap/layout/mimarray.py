"""An array of equal MiM plates on one shared met3 bottom plate, top plates joined by met4.

capm plates keep capm.2a between them; one met3 rectangle under all of them is the common
bottom plate (the filter's vss side), and one met4 rectangle over them joins the tops
through via3 on each plate. via3 sit on a coarse pitch: the capm plate itself spreads the
current, and tens of thousands of cuts only slow extraction.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from retap.layout.vias import cut_array

VIA_PITCH_UM = 2.0


@dataclass
class MimArray:
    top: tuple  # met4 box joining the top plates
    bottom: tuple  # met3 box (shared bottom plate)
    cols: int
    rows: int


def array_shape(kit, units: int, side: float, max_width: float | None = None) -> tuple[int, int]:
    """(columns, rows): as many columns as fit in max_width (default: square-ish)."""
    pitch = side + kit.rules["capm.2a"]
    cols = units if max_width is None else max(1, int((max_width - 2 * kit.rules["capm.3"] + kit.rules["capm.2a"]) // pitch))
    if max_width is None:
        cols = math.ceil(math.sqrt(units))
    cols = min(cols, units)
    return cols, math.ceil(units / cols)


def array_size(kit, units: int, side: float, cols: int) -> tuple[float, float]:
    R = kit.rules
    rows = math.ceil(units / cols)
    pitch = side + R["capm.2a"]
    return cols * pitch - R["capm.2a"] + 2 * R["capm.3"], rows * pitch - R["capm.2a"] + 2 * R["capm.3"]


def draw_mim_array(dw, units: int, side: float, x0: float, y0: float, cols: int) -> MimArray:
    """Plates row by row from the lower-left corner (x0, y0) of the met3 bottom plate."""
    R = dw.kit.rules
    e3, pitch = R["capm.3"], side + R["capm.2a"]
    rows = math.ceil(units / cols)
    w, h = array_size(dw.kit, units, side, cols)
    dw.rect("met3", x0, y0, x0 + w, y0 + h)
    m = R["capm.4"] + 0.06
    n_v = max(1, int(side // VIA_PITCH_UM))
    vx = cut_array(dw.kit, side, "via3", m)
    pick = vx[:: max(1, len(vx) // n_v)]
    for k in range(units):
        r, c = divmod(k, cols)
        cx, cy = x0 + e3 + c * pitch, y0 + e3 + r * pitch
        dw.rect("capm", cx, cy, cx + side, cy + side)
        for x in pick:
            for y in pick:
                dw.square("via3", cx + x, cy + y, R["via3.1"])
    # met4 over every plate and the gaps between them: one top net
    top = (x0 + e3, y0 + e3, x0 + e3 + (cols - 1) * pitch + side, y0 + e3 + (rows - 1) * pitch + side)
    dw.rect("met4", *top)
    return MimArray(top, (x0, y0, x0 + w, y0 + h), cols, rows)
