"""Multi-finger MOS transistor with li straps, drawn so a channel router can reach every
terminal from below.

Layout (origin at the diffusion's lower-left corner): vertical poly fingers over a
horizontal diffusion; source and drain regions alternate (s, d, s, ...). Each region has a
column of contacts under an li strip, and a met1 column that leaves the device downwards.
The fingers join in a poly bar under the diffusion whose contact sits left of the
diffusion, with its own met1 column. All numbers come from kit.rules.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from retap.errors import InputError
from retap.layout.vias import cut_array


@dataclass
class Column:
    """A met1 column that must be extended down to the net's routing track."""

    terminal: str  # d | g | s | b
    x: float  # centre
    y_top: float  # where the device-side metal ends (the column is drawn from the track to here)


@dataclass
class Placed:
    columns: list = field(default_factory=list)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)  # all layers, device-local


def column_width(kit) -> float:
    """A met1 column wide enough to land a via1 with full enclosure at its foot."""
    R = kit.rules
    return max(R["via.1a"] + 2 * R["via.4a"], R["ct.1"] + 2 * R["m1.4"], R["m1.1"])


def geometry(kit, w: float, l: float, nf: int) -> dict:
    R = kit.rules
    lic, g2c = R["licon.1"], R["licon.11"]
    sd_in = lic + 2 * g2c
    sd_end = max(R["poly.7"], g2c + lic + R["licon.5c"])
    pitch = l + sd_in
    length = 2 * sd_end + nf * l + (nf - 1) * sd_in
    return {"sd_in": sd_in, "sd_end": sd_end, "pitch": pitch, "length": length,
            "gates": [sd_end + i * pitch for i in range(nf)],
            "contacts": [sd_end + j * pitch - g2c - lic for j in range(nf + 1)]}


def check_size(kit, role: str, w: float, l: float, nf: int) -> None:
    R = kit.rules
    if l < R["poly.1a"] - 1e-9:
        raise InputError(f"{role}.l", f"{l} um is below the minimum gate length", f">= {R['poly.1a']}")
    if w < R["licon.1"] + 2 * R["licon.5c"] - 1e-9:
        raise InputError(f"{role}.w", f"{w} um per finger is too narrow for a contact",
                         f">= {R['licon.1'] + 2 * R['licon.5c']:.2f}")
    if nf < 1:
        raise InputError(f"{role}.nf", f"{nf}", ">= 1")


def draw_fingers(dw, role: str, w: float, l: float, nf: int) -> Placed:
    """Draw an nmos or pmos at the origin of `dw` (a Drawing or Shifted). No well, no tap."""
    kit, R = dw.kit, dw.kit.rules
    check_size(kit, role, w, l, nf)
    g = geometry(kit, w, l, nf)
    lic, li_ext = R["licon.1"], R["li.5"] + kit.rules["grid"]
    colw = column_width(kit)
    out = Placed()

    dw.rect("diff", 0, 0, g["length"], w)
    imp = "nsdm" if role == "nmos" else "psdm"
    enc = R["nsd.5a"]
    dw.rect(imp, -enc, -enc, g["length"] + enc, w + enc)

    # source/drain contacts, li strips, mcons and met1 columns
    ys = cut_array(kit, w, "licon", R["licon.5c"])
    li_y0, li_y1 = ys[0] - lic / 2 - li_ext, ys[-1] + lic / 2 + li_ext
    mys = cut_array(kit, li_y1 - li_y0, "mcon", 0.0)
    top = 0.0
    for j, x0 in enumerate(g["contacts"]):
        xc = x0 + lic / 2
        for y in ys:
            dw.square("licon", xc, y, lic)
        dw.rect("li", x0, li_y0, x0 + lic, li_y1)
        for y in mys:
            dw.square("mcon", xc, li_y0 + y, R["ct.1"])
        top = li_y0 + mys[-1] + R["ct.1"] / 2 + R["m1.5"]
        dw.rect("met1", xc - colw / 2, li_y0 + mys[0] - R["ct.1"] / 2 - R["m1.5"], xc + colw / 2, top)
        out.columns.append(Column("s" if j % 2 == 0 else "d", xc, top))

    # gate fingers joined by a poly bar below the diffusion, contacted left of it
    bar_h = lic + 2 * R["licon.8a"]
    bar_top = -max(R["poly.8"], R["poly.4"]) - 0.07
    bar_bot = bar_top - bar_h
    bar_c = (bar_top + bar_bot) / 2
    sd0_left = g["contacts"][0]
    gc_right = min(-R["licon.14"], sd0_left - R["li.3"] - li_ext, sd0_left + lic - colw - R["m1.2"])
    gc_right = dw.snap(gc_right)
    gc_left = gc_right - lic
    gxc = (gc_left + gc_right) / 2
    for x in g["gates"]:
        dw.rect("poly", x, bar_top, x + l, w + R["poly.8"])
    dw.rect("poly", gc_left - R["licon.8"], bar_bot, g["gates"][-1] + l, bar_top)
    dw.square("licon", gxc, bar_c, lic)
    npc = R["npc.5"]
    dw.rect("npc", gc_left - npc, bar_c - lic / 2 - npc, gc_right + npc, bar_c + lic / 2 + npc)
    dw.rect("li", gc_left - li_ext, bar_c - lic / 2, gc_right + li_ext, bar_c + lic / 2)
    dw.square("mcon", gxc, bar_c, R["ct.1"])
    gtop = bar_c + R["ct.1"] / 2 + R["m1.5"]
    dw.rect("met1", gxc - colw / 2, bar_c - R["ct.1"] / 2 - R["m1.5"], gxc + colw / 2, gtop)
    out.columns.append(Column("g", gxc, gtop))

    x_lo = min(gc_left - npc, gxc - colw / 2, -enc)
    y_lo = bar_c - lic / 2 - npc
    out.bbox = (x_lo, y_lo, g["length"] + enc, w + max(R["poly.8"], enc))
    return out
