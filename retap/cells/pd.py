"""DFF bang-bang phase detector with matched fan-in and fan-out.

The reference clocks a master-slave flip-flop that samples the line's output (`line`): high
at the reference's rising edge means the line's edge came first, i.e. the line is too fast
('early', the delay must grow).

Why a phase splitter on each input: the master latch's data fires on a rising input while its
clock closes it on a falling one, so the two paths need opposite parity; through plain
inverters one path would be an inverter longer (tens of ps of offset). Each input therefore
drives an inverter and a held-on transmission gate sized to the inverter's delay; reference
and line get identical splitters and identical loads (a dummy NAND on the line side gives its
nodes the load the reference's nodes see). The master latch needs its data a setup time
before the clock closes it; a replica of that delay (two NAND stages of the latch's kind) in
the reference path moves the threshold back to zero and tracks it over corners. How much of
the setup time two equal stages copy differs per kit (equal unit stages left +5 ps on sky130
and +12 ps on SG13G2), so the stage widths are per-kit data (``rd``), chosen with
``pd_bench.measure`` so that |offset| <= 5 ps at tt and both extremes. Every gate in both
latches is a NAND2: same fan-in for every pair. The master latch resolves the metastable case
and is the widest.
"""
from __future__ import annotations

from retap.cells.base import Cell, Instance
from retap.cells.gates import inv, nand2, sr_dff_core, tg
from retap.cells.sizes import resolve
from retap.kits import Kit

DEFAULT_SIZES = {
    # rd: width multiple of each setup-time replica stage (NAND2 of the latch's kind), in order
    # from the reference input; its length sets how much of the setup time is copied.
    "sky130": {"wn": 0.84, "ln": 0.15, "wp": 1.68, "lp": 0.15, "wt": 0.42, "lt": 0.15, "rd": (1, 3)},
    "sg13g2": {"wn": 0.6, "ln": 0.13, "wp": 1.2, "lp": 0.13, "wt": 0.3, "lt": 0.13, "rd": (2, 1)},
}


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "pd")


def phase_detector(kit: Kit, **overrides) -> Cell:
    g = sizes(kit, **overrides)
    iv, t = inv(g, "pd_inv"), tg(g, "pd_tg")
    n2 = nand2(g, "pd_dummy_nand2")
    core = sr_dff_core(g, "pd_dff")
    s = ("vdd", "vss")
    # setup-time replica: latch-type NAND stages delay the reference by about the master
    # latch's setup time, which would otherwise be a static phase error of tens of ps
    rd, node = [], "ref"
    for i, k in enumerate(g["rd"], 1):
        gk = dict(g, wn=round(g["wn"] * k, 3), wp=round(g["wp"] * k, 3))
        cell_k = n2 if k == 1 else nand2(gk, f"pd_rd{str(k).replace('.', 'p')}_nand2")
        out = "refd" if i == len(g["rd"]) else f"refd{i}"
        rd.append(Instance(f"RD{i}", cell_k, (node, "vdd", out, *s)))
        node = out
    inst = (
        *rd,
        Instance("IR", iv, (node, "refb", *s)),
        Instance("TR", t, (node, "reft", *s)),
        Instance("IL", iv, ("line", "lineb", *s)),
        Instance("TL", t, ("line", "linet", *s)),
        # refb and reft each drive two latch gates; lineb and linet one each, plus this dummy
        Instance("DUM", n2, ("linet", "lineb", "dum", *s)),
        Instance("FF", core, ("linet", "lineb", "reft", "refb", "q", "qb", *s)),
        # q high: the line's edge came first. Each output inverter loads q and qb alike.
        Instance("OE", iv, ("qb", "early", *s)),
        Instance("OL", iv, ("q", "late", *s)),
    )
    return Cell("rt_pd", ("ref", "line", "early", "late", *s), (), inst, params=g)
