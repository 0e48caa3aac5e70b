"""Substrate and well taps, and the p-tap guard ring that closes around a block.

A tap is tap diffusion under a row of contacts and an li strip; its implant (psdm for a
substrate tap, nsdm for an n-well tap) follows from the tap's type, sized from kit.rules.
"""
from __future__ import annotations

from retap.layout.vias import cut_array


def tap_width(kit) -> float:
    """Narrowest tap that holds a contact with the isolated-tap enclosure on both sides."""
    return kit.rules["licon.1"] + 2 * kit.rules["licon.7"]


def draw_tap(dw, kind: str, x0: float, y0: float, x1: float, y1: float, li: bool = True,
             end_margin: float | None = None) -> None:
    """A rectangular tap; kind 'p' (substrate, psdm) or 'n' (n-well, nsdm). Contacts run
    along the longer side; li covers them."""
    R = dw.kit.rules
    lic, enc = R["licon.1"], R["licon.7"]
    dw.rect("tap", x0, y0, x1, y1)
    imp = "psdm" if kind == "p" else "nsdm"
    e = R["psd.5a"]
    dw.rect(imp, x0 - e, y0 - e, x1 + e, y1 + e)
    horizontal = (x1 - x0) >= (y1 - y0)
    along = enc if end_margin is None else end_margin
    li_half = lic / 2 + R["li.5"]
    if horizontal:
        yc = (y0 + y1) / 2
        xs = cut_array(dw.kit, x1 - x0, "licon", along)
        for x in xs:
            dw.square("licon", x0 + x, yc, lic)
        if xs and li:
            dw.rect("li", x0 + xs[0] - li_half, yc - lic / 2 - R["licon.5a"],
                    x0 + xs[-1] + li_half, yc + lic / 2 + R["licon.5a"])
    else:
        xc = (x0 + x1) / 2
        ys = cut_array(dw.kit, y1 - y0, "licon", along)
        for y in ys:
            dw.square("licon", xc, y0 + y, lic)
        if ys and li:
            dw.rect("li", xc - lic / 2 - R["licon.5a"], y0 + ys[0] - li_half,
                    xc + lic / 2 + R["licon.5a"], y0 + ys[-1] + li_half)


def draw_ring(dw, x0: float, y0: float, x1: float, y1: float, width: float | None = None) -> tuple:
    """A p-tap guard ring whose inner edge is the box (x0, y0)-(x1, y1). Returns the outer box."""
    t = width or tap_width(dw.kit)
    sides = [
        (x0 - t, y0 - t, x1 + t, y0),  # bottom
        (x0 - t, y1, x1 + t, y1 + t),  # top
        (x0 - t, y0 - t, x0, y1 + t),  # left
        (x1, y0 - t, x1 + t, y1 + t),  # right
    ]
    # no contact in a corner square: there the li loop cannot pass it by li.5 either way
    for s in sides:
        draw_tap(dw, "p", *s, li=False, end_margin=t + dw.kit.rules["licon.7"])
    # one continuous li loop, so the corners neither gap nor notch
    h = dw.kit.rules["licon.1"] / 2 + dw.kit.rules["licon.5a"]
    xa, xb, ya, yb = x0 - t / 2, x1 + t / 2, y0 - t / 2, y1 + t / 2
    dw.rect("li", xa - h, ya - h, xb + h, ya + h)
    dw.rect("li", xa - h, yb - h, xb + h, yb + h)
    dw.rect("li", xa - h, ya - h, xa + h, yb + h)
    dw.rect("li", xb - h, ya - h, xb + h, yb + h)
    return (x0 - t, y0 - t, x1 + t, y1 + t)

