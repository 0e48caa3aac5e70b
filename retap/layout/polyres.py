"""High-resistance poly resistor (rpm + poly.res + poly + psdm + npc), body vertical.

Each head is poly `head` long beyond the resistor body, carrying one long, narrow
resistor contact under li and a row of mcons to a met1 pad. Magic's extraction
recognises the device from these layers; its width must be one of the kit's fixed widths.
"""
from __future__ import annotations

from dataclasses import dataclass

from retap.errors import InputError
from retap.layout.vias import cut_array


@dataclass
class ResPlaced:
    pads: dict  # 'r0'/'r1' -> (x0, y0, x1, y1) met1 pad
    bbox: tuple


def res_rules(kit) -> dict:
    R = kit.rules
    cw, cl, enc = R["licon.1b"], R["licon.1c"], R["li.5"]
    return {"cw": cw, "cl": cl, "enc": enc, "head": cl + 2 * enc, "mark": max(R["rpm.3"], 0.2),
            "rpm_min": R["rpm.1a"]}


def draw_res(dw, w: float, l: float) -> ResPlaced:
    """Body from y=0 to y=l (the poly.res length), x from 0 to w."""
    kit, R = dw.kit, dw.kit.rules
    widths = kit.res.get("widths_um", ())
    if not any(abs(w - v) < 1e-6 for v in widths):
        raise InputError("res.w", f"{w} um is not a {kit.name} resistor width", ", ".join(map(str, widths)))
    if l <= 0:
        raise InputError("res.l", f"{l}", "> 0 um")
    r = res_rules(kit)
    h = r["head"]
    dw.rect("poly", 0, -h, w, l + h)
    dw.rect("poly_res", 0, 0, w, l)
    xc = w / 2
    pads = {}
    for name, (ya, yb) in {"r0": (-h, 0.0), "r1": (l, l + h)}.items():
        cy0, cy1 = ya + r["enc"], yb - r["enc"]
        dw.rect("licon", xc - r["cw"] / 2, cy0, xc + r["cw"] / 2, cy1)
        lw = max(r["cw"], R["li.1"]) / 2
        dw.rect("li", xc - lw, ya, xc + lw, yb)
        for y in cut_array(kit, yb - ya, "mcon", R["m1.5"]):
            dw.square("mcon", xc, ya + y, R["ct.1"])
        mw = max(R["ct.1"] + 2 * R["m1.4"], R["m1.1"]) / 2
        dw.rect("met1", xc - mw, ya, xc + mw, yb)
        pads[name] = (xc - mw, ya, xc + mw, yb)
    m = r["mark"]
    half = max(w / 2 + m, r["rpm_min"] / 2)
    for lay in ("rpm", "psdm", "npc"):
        dw.rect(lay, xc - half, -h - m, xc + half, l + h + m)
    return ResPlaced(pads, (xc - half, -h - m, xc + half, l + h + m))


@dataclass
class ChainPlaced:
    heads: list  # (net, x0, x1): each head's met1 pad spans x0..x1 at the chain's centre line
    bbox: tuple
    pad_half: float  # half-height of the head pads


def chain_length(kit, lengths: list) -> float:
    """Poly length of a chain of len(lengths) bodies between len(lengths)+1 shared heads."""
    return sum(lengths) + (len(lengths) + 1) * res_rules(kit)["head"]


def draw_res_chain(dw, w: float, devices: list) -> ChainPlaced:
    """Resistors in series lying horizontally along one poly strip, each inner head shared by
    its two neighbours (five heads, not eight, for four resistors: the heads' 2 um contacts
    are most of a short resistor's length). The strip starts at x=0, centred on y=0.
    `devices` are res Devices with nets (a, b, body) and devices[i].b == devices[i+1].a."""
    kit, R = dw.kit, dw.kit.rules
    if not any(abs(w - v) < 1e-6 for v in kit.res.get("widths_um", ())):
        raise InputError("res.w", f"{w} um is not a {kit.name} resistor width", "a modelled width")
    for a, b in zip(devices, devices[1:]):
        if a.nets[1] != b.nets[0]:
            raise InputError("res chain", f"{a.name} and {b.name} share no node", "resistors in series")
    r = res_rules(kit)
    h = r["head"]
    total = chain_length(kit, [d.l for d in devices])
    dw.rect("poly", 0, -w / 2, total, w / 2)
    nets = [devices[0].nets[0]] + [d.nets[1] for d in devices]
    heads, x = [], 0.0
    mw = max(R["ct.1"] + 2 * R["m1.4"], R["m1.1"]) / 2
    for i, net in enumerate(nets):
        hx0, hx1 = x, x + h
        dw.rect("licon", hx0 + r["enc"], -r["cw"] / 2, hx1 - r["enc"], r["cw"] / 2)
        lw = max(r["cw"], R["li.1"]) / 2
        dw.rect("li", hx0, -lw, hx1, lw)
        for xm in cut_array(kit, h, "mcon", R["m1.5"]):
            dw.square("mcon", hx0 + xm, 0.0, R["ct.1"])
        dw.rect("met1", hx0, -mw, hx1, mw)
        heads.append((net, hx0, hx1))
        if i < len(devices):
            dw.rect("poly_res", hx1, -w / 2, hx1 + devices[i].l, w / 2)
            x = hx1 + devices[i].l
    m = r["mark"]
    half = max(w / 2 + m, r["rpm_min"] / 2)
    for lay in ("rpm", "psdm", "npc"):
        dw.rect(lay, -m, -half, total + m, half)
    return ChainPlaced(heads, (-m, -half, total + m, half), mw)
