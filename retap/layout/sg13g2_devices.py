"""SG13G2 device generators: MOS, tap rings, rppd, cap_cmim, via stacks.

Kit-specific in topology (Cont lands on Activ and goes straight to Metal1; there is no local
interconnect), so they live apart from the kit-free drawing and routing code. Every dimension
comes from ``kit.rules`` by its rule-manual name.

Each generator draws at its own origin (through a ``Shifted`` view) and returns the
``Access`` points of its terminals: a Metal3 pad from which the channel router climbs.
Access points of one device sit at different x, at least ``ACCESS_PITCH`` apart, so the
vertical Metal3 risers never meet.
"""
from __future__ import annotations

import math

from retap.errors import InputError
from retap.layout.drawing import Access

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
VIAS = ("via1", "via2", "via3", "via4")
ACCESS_PITCH = 0.75  # um between risers: a 0.3 um Metal3 riser plus generous space


def _r(kit):
    return kit.rules


def pad_size(kit) -> tuple[float, float]:
    """Upper-metal landing pad: wide enough for the via endcaps, long enough for Mn_d (area)."""
    r = _r(kit)
    w = r["Vn_a"] + 2 * r["Vn_c1"] + 0.01
    h = max(w, math.ceil(r["Mn_d"] / w / 0.01) * 0.01 + 0.02)  # a margin over the area rule
    return round(w, 3), round(h, 3)


def via_stack(v, x: float, y: float, lo: int, hi: int, *, lo_pad: bool = False) -> None:
    """Vias from metal<lo> up to metal<hi> at (x, y), with pads on every metal above lo.

    The lowest metal's pad is left to the caller (it is usually a bar of the device)
    unless ``lo_pad``.
    """
    r = _r(v.kit)
    pw, ph = pad_size(v.kit)
    for k in range(lo, hi):
        size = r["V1_a"] if k == 1 else r["Vn_a"]
        v.square(VIAS[k - 1], x, y, size)
    for k in range(lo if lo_pad else lo + 1, hi + 1):
        v.rect(METALS[k - 1], x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)


def _cont_row(a: float, b: float, kit) -> list[float]:
    """Contact lower edges along [a, b] keeping the Activ/GatPoly enclosure at both ends."""
    r = _r(kit)
    c, s, enc = r["Cnt_a"], r["Cnt_b"], r["Cnt_c"]
    n = max(1, math.floor((b - a - 2 * enc + s) / (c + s) + 1e-9))
    span = n * c + (n - 1) * s
    g = r["grid"]
    slack = b - a - 2 * enc - span
    start = a + enc + math.floor(slack / 2 / g + 1e-9) * g  # on grid, so the pitch survives snapping
    return [round(start + i * (c + s), 6) for i in range(n)]


def mos(v, role: str, w: float, l: float, nf: int, nets: tuple) -> tuple[tuple, list[Access]]:
    """Multi-finger MOS: gates joined by a GatPoly bar above Activ, sources by a Metal1 bar
    below, drains by a Metal2 bar across the middle.

    Args:
        v: a ``Shifted`` view; the device's Activ starts at its (0, 0).
        role: 'nmos' or 'pmos' (pmos gets pSD; the tap ring adds NWell).
        w: width per finger (um); l: gate length (um); nf: fingers.
        nets: (d, g, s, b); b is left to the tap ring.
    Returns:
        (bbox of what was drawn, access points of d, g, s).
    """
    kit, r = v.kit, _r(v.kit)
    c, enc, cg = r["Cnt_a"], r["Cnt_c"], r["Cnt_f"]
    wmin = c + 2 * enc
    if w < wmin - 1e-9:
        raise InputError(f"{role}.w", f"{w:g} um is narrower than a contacted finger", f">= {wmin:g} um")
    if l < r["Gat_a"] - 1e-9:
        raise InputError(f"{role}.l", f"{l:g} um is shorter than Gat_a", f">= {r['Gat_a']:g} um")
    if nf < 1:
        raise InputError(f"{role}.nf", f"{nf}", ">= 1")
    d, g, s, _b = nets
    sd = cg + c + cg
    end = enc + c + cg
    X = 2 * end + nf * l + (nf - 1) * sd
    gx = [end + i * (l + sd) for i in range(nf)]
    cols = [enc + c / 2] + [x + l + cg + c / 2 for x in gx]
    ys = _cont_row(0.0, w, kit)
    cy0, cy1 = ys[0], ys[-1] + c
    m1e = r["M1_c1"]
    ym = w / 2
    pw, ph = pad_size(kit)
    vh = r["V1_a"] / 2 + r["V1_c1"]  # half height of a Metal1 bar holding Via1
    vw = r["V1_a"] / 2 + r["V1_c"]

    psd = max(r["pSD_c"], r["pSD_i"])  # pSD around pActiv, and around the PFET gate ends
    v.rect("activ", 0, 0, X, w)
    if role == "pmos":
        v.rect("psd", -psd, -psd, X + psd, w + psd)

    # drain Metal1: contacts + Via1 landing, stretched to the minimum area (M1_d)
    dy0, dy1 = min(cy0 - m1e, ym - vh), max(cy1 + m1e, ym + vh)
    grow = max(0.0, r["M1_d"] / (2 * vw) - (dy1 - dy0)) / 2 + 0.005
    dy0, dy1 = v.snap(dy0 - grow), v.snap(dy1 + grow)
    # source bar below Activ, one Metal1 space below the lowest drain shape
    low_d = dy0
    sb1 = low_d - r["M1_b"] - 0.02
    sb0 = sb1 - 2 * vh
    xs_acc = X + ACCESS_PITCH
    for j, xc in enumerate(cols):
        for y in ys:
            v.rect("cont", xc - c / 2, y, xc + c / 2, y + c)
        if j % 2 == 0:
            v.rect("metal1", xc - c / 2, sb0, xc + c / 2, cy1 + m1e)
        else:
            v.rect("metal1", xc - vw, dy0, xc + vw, dy1)
            v.square("via1", xc, ym, r["V1_a"])
    v.rect("metal1", cols[0] - c / 2, sb0, xs_acc + pw / 2, sb1)
    via_stack(v, xs_acc, (sb0 + sb1) / 2, 1, 3)

    drains = cols[1::2]
    mx0, mx1 = drains[0] - pw / 2, drains[-1] + pw / 2
    grow = max(0.0, r["Mn_d"] / pw - (mx1 - mx0)) / 2 + 0.005
    v.rect("metal2", mx0 - grow, ym - pw / 2, mx1 + grow, ym + pw / 2)
    xd_acc = drains[len(drains) // 2]
    via_stack(v, xd_acc, ym, 2, 3)

    # gate bar: its Metal1 one space above the highest drain shape, contacts Cnt_e off Activ
    top_d = dy1
    gm0 = top_d + r["M1_b"] + 0.005
    gc0 = v.snap(max(gm0 + vh - c / 2, w + r["Cnt_e"]) + 0.0025)
    gp0 = gc0 - r["Cnt_d"]
    gp1 = gc0 + c + r["Cnt_d"]
    for x in gx:
        v.rect("gatpoly", x, -r["Gat_c"], x + l, gp0 + 0.01)
    v.rect("gatpoly", 0, gp0, X, gp1)
    gxs = _cont_row(0.0, X, kit)
    for x in gxs:
        v.rect("cont", x, gc0, x + c, gc0 + c)
    gym = gc0 + c / 2
    xg_acc = -ACCESS_PITCH
    v.rect("metal1", xg_acc - pw / 2, gym - vh, gxs[-1] + c + m1e, gym + vh)
    via_stack(v, xg_acc, gym, 1, 3)

    acc = [v.access(d, xd_acc, ym), v.access(g, xg_acc, gym), v.access(s, xs_acc, (sb0 + sb1) / 2)]
    bbox = (xg_acc - pw / 2, min(sb0, (sb0 + sb1) / 2 - ph / 2), xs_acc + pw / 2, max(gp1, gym + ph / 2))
    if role == "pmos":
        p = psd
        bbox = (min(bbox[0], -p), min(bbox[1], -p), max(bbox[2], X + p), max(bbox[3], w + p))
    return bbox, acc


def tap_ring(v, inner: tuple, kind: str, net: str) -> tuple[tuple, Access]:
    """Closed Activ/Cont/Metal1 ring around ``inner`` (x0, y0, x1, y1).

    kind 'p': ptap (pSD, outside NWell), ties the substrate; kind 'n': ntap, and the NWell
    that covers the ring and all it holds. Returns the outer bbox (NWell included) and the
    access point at the top-left corner.
    """
    kit, r = v.kit, _r(v.kit)
    c = r["Cnt_a"]
    t = c + 2 * r["Cnt_c"]  # ring width
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - t, y0 - t, x1 + t, y1 + t
    for a in (("activ", 0.0), ("metal1", 0.005)):
        lay, k = a
        v.rect(lay, X0 + k, Y0 + k, X1 - k, y0 - k)
        v.rect(lay, X0 + k, y1 + k, X1 - k, Y1 - k)
        v.rect(lay, X0 + k, Y0 + k, x0 - k, Y1 - k)
        v.rect(lay, x1 + k, Y0 + k, X1 - k, Y1 - k)
    for yb in (Y0, y1):
        for x in _cont_row(X0, X1, kit):
            v.rect("cont", x, yb + r["Cnt_c"], x + c, yb + r["Cnt_c"] + c)
    for xb in (X0, x1):
        for y in _cont_row(y0 + r["Cnt_b"] - r["Cnt_c"], y1 - r["Cnt_b"] + r["Cnt_c"], kit):
            v.rect("cont", xb + r["Cnt_c"], y, xb + r["Cnt_c"] + c, y + c)
    if kind == "p":
        e = r["pSD_c1"] + 0.02
        v.rect("psd", X0 - e, Y0 - e, X1 + e, y0 + e)
        v.rect("psd", X0 - e, y1 - e, X1 + e, Y1 + e)
        v.rect("psd", X0 - e, Y0 - e, x0 + e, Y1 + e)
        v.rect("psd", x1 - e, Y0 - e, X1 + e, Y1 + e)
        outer = (X0 - e, Y0 - e, X1 + e, Y1 + e)
    elif kind == "n":
        e = r["NW_e"] + 0.01
        v.rect("nwell", X0 - e, Y0 - e, X1 + e, Y1 + e)
        outer = (X0 - e, Y0 - e, X1 + e, Y1 + e)
    else:
        raise InputError("tap_ring.kind", repr(kind), "p, n")
    ax, ay = X0 + t / 2, Y1 - t / 2
    via_stack(v, ax, ay, 1, 3)
    return outer, v.access(net, ax, ay)


def rppd(v, w: float, l: float, nets: tuple) -> tuple[tuple, list[Access]]:
    """Straight rppd: GatPoly body under SalBlock + PolyRes, contacted heads, pSD and EXTBlock over all.

    Terminal a at the bottom head, b at the top; the body terminal is the substrate, tied by
    the ptap ring the caller draws around it. PolyRes covers exactly the body so the deck
    measures w x l as drawn.
    """
    kit, r = v.kit, _r(v.kit)
    if w < r["Rppd_a"] - 1e-9:
        raise InputError("res.w", f"{w:g} um is narrower than Rppd_a", f">= {r['Rppd_a']:g} um")
    a, b, _body = nets
    c = r["Cnt_a"]
    gap = r["Sal_e"]  # contact to SalBlock
    head = gap + c + r["Cnt_d"]
    sal, psd = r["Sal_c"], r["Rppd_b"]
    vh = r["V1_a"] / 2 + r["V1_c1"]
    v.rect("gatpoly", 0, -head, w, l + head)
    v.rect("salblock", -sal, 0, w + sal, l)
    v.rect("polyres", 0, 0, w, l)
    v.rect("psd", -psd, -head - psd, w + psd, l + head + psd)
    v.rect("extblock", -sal, -head - psd, w + sal, l + head + psd)
    xs = _cont_row(0.0, w, kit)
    acc = []
    for net, cy0, xa in ((a, -gap - c, -ACCESS_PITCH), (b, l + gap, w + ACCESS_PITCH)):
        for x in xs:
            v.rect("cont", x, cy0, x + c, cy0 + c)
        ym = cy0 + c / 2
        # the head's Metal1 runs out to its access column, one side each, so the risers part
        pw = pad_size(kit)[0]
        lo = min(xa - pw / 2, xs[0] - r["M1_c1"])
        hi = max(xa + pw / 2, xs[-1] + c + r["M1_c1"])
        v.rect("metal1", lo, ym - vh, hi, ym + vh)
        via_stack(v, xa, ym, 1, 3)
        acc.append(v.access(net, xa, ym))
    pw, ph = pad_size(kit)
    bbox = (-ACCESS_PITCH - pw / 2, -head - psd, w + ACCESS_PITCH + pw / 2, l + head + psd)
    return bbox, acc


def cmim(v, w: float, l: float, nets: tuple) -> tuple[tuple, list[Access]]:
    """MiM: Metal5 bottom plate, MIM, Vmim array, TopMetal1 top plate led off to a Metal5 island.

    Both plates come down to Metal3 access pads through Via4/Via3 stacks beside the plate.
    """
    kit, r = v.kit, _r(v.kit)
    lo = max(r["Mim_a"], r["TM1_a"])
    if w < lo - 1e-9 or l < lo - 1e-9:
        raise InputError("mim.w/l", f"{w:g} x {l:g} um", f"sides >= {lo:g} um (Mim_a, TopMetal1 width)")
    top, bot = nets
    enc = r["Mim_c"]
    v.rect("mim", 0, 0, w, l)
    v.rect("metal5", -enc, -enc, w + enc, l + enc)
    vs, vsp, vin = r["TV1_a"], r["TV1_b"], r["Mim_d"]
    nx = max(1, math.floor((w - 2 * vin + vsp) / (vs + vsp)))
    ny = max(1, math.floor((l - 2 * vin + vsp) / (vs + vsp)))
    ox = (w - (nx * vs + (nx - 1) * vsp)) / 2
    oy = (l - (ny * vs + (ny - 1) * vsp)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (vs + vsp), oy + j * (vs + vsp)
            v.rect("vmim", x, y, x + vs, y + vs)
    # top plate: TopMetal1 over the MIM, running right to a TopVia1 on a Metal5 island
    isl0 = w + enc + r["Mn_b"] + 0.6
    isl1 = isl0 + r["TM1_a"]
    v.rect("topmetal1", 0, 0, isl1, l)
    v.rect("metal5", isl0, 0, isl1, l)
    tv = r["TV1_a"]
    txc, tyc = (isl0 + isl1) / 2, l / 2
    v.rect("topvia1", txc - tv / 2, tyc - tv / 2, txc + tv / 2, tyc + tv / 2)
    # both plates down to Metal3 at their left edges, one riser pitch apart
    xb = -enc / 2
    via_stack(v, xb, l / 2, 3, 5)
    xt = isl0 + 0.3
    via_stack(v, xt, l / 2 - 0.6, 3, 5)
    bbox = (-enc, -enc, isl1, l + enc)
    return bbox, [v.access(top, xt, l / 2 - 0.6), v.access(bot, xb, l / 2)]
