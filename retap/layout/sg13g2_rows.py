"""SG13G2 layout of a gate-level block (detector, pump, sequencer, the core's logic) from its
``Cell``: every transistor finger drawn as one unit in pairs of rows, routed over the rows.

Why this shape: the sequencer alone holds about 600 transistors, and one tap ring per device
(retap.layout.sg13g2_cell) would make it larger than the whole core budget. Here a pair of rows
shares two rings: an N row (ptap ring, vss) below and a P row (ntap ring and NWell, vdd)
above it. Every finger is a single-gate unit (source column | gate | drain column | gate
head), so any flat device list lays out the same way, and wide or multi-finger devices become
parallel units that LVS combines again (KLayout's netlist simplification).

Routing, one layer per direction and purpose:
- a terminal on its row's ring net (a pMOS source on vdd, an nMOS source on vss) is a Metal1
  strap to the ring on the rows' outer side; every other terminal is reached by a stub at its
  own x: Metal2 down from P units, a Via1-Via3 stack and Metal4 up from N units, so the two
  kinds never meet whatever their x;
- one Metal3 track per net and pair, left-edge packed, over the P row and the gap above the
  N ring (the P row has nothing on Metal3);
- nets in several pairs join their tracks by a vertical Metal4 trunk at an x that no N stub
  of the pairs it crosses uses (N rows leave feedthrough gaps every FT_EVERY um for them);
- vdd, vss (and any other ``spines``) run as Metal4 spines left of the rows, at the x of the
  delay line's Metal3 straps, so the core's line and logic meet them directly; the rings tie
  to them through via stacks.
Metal5 and above stay free (the core lays its MiM filter over the logic).
A ptap ring on vss closes around the whole block (the block's guard ring).
An rppd lies along an N row like a unit (its body is the substrate the N row's ptap ring
ties), with its two head columns reached like a transistor's. A pair's P row is one NWell on
one body net; a block whose pMOS bodies differ (the regulated cell: vreg and vdd) gets pairs
of each.

Unit geometry (um, from the rule values in kit.rules: Cont 0.16, Cnt_c 0.07, Cnt_f 0.11,
Cnt_e 0.14, Gat_c 0.18, Gat_d 0.07, M1_b 0.18, V1 0.19, Mn 0.2/0.21, Mn_d 0.144) is checked
by the full DRC deck over the blocks in tests/test_core_sg13g2.py.
"""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout.drawing import Drawing
from retap.layout.flatten import flatten
from retap.layout.sg13g2_slice import _cont_row

PITCH = 0.45  # centre spacing of stubs and trunks: 0.2 wide Metal2/Metal4 with Mn_b 0.21 and margin
TRACK = 0.42  # Metal3 track pitch: 0.2 + Mn_b 0.21 (+ grid)
PAD = 0.76  # Metal2/Metal3 via pad length: Mn_d / 0.2 = 0.72 and margin
MAX_FINGER = 2.0  # wider devices are split: the row is as tall as its widest finger
RAIL_M = 0.65  # unit Activ to the ring's inner edge (rail side and row ends): pSD/NWell/ptap spacing
CHAN_M = 0.7  # tallest finger to the ring's inner edge on the channel side: gate head Metal1 + M1_b
RING_T = 0.3  # ring Activ width: Cont + 2 Cnt_c
FT_EVERY = 9.0  # um of N row between feedthrough gaps
FT_GAP = 0.9  # extra gap: two free Metal4 columns for trunks
RING_GAP = 0.9  # N ring outer edge to the P ring (NWell 0.24 outside it) of the same pair
PAIR_GAP = 0.7  # P NWell to the next pair's ptap ring
SPINES = {"vdd": -1.25, "vss": -1.8, "vctrl": -2.35}  # the SG13G2 line's Metal3 straps (sg13g2_line.STRAPS)


@dataclass
class Unit:
    name: str
    role: str
    nets: tuple  # d, g, s, b
    w: float
    l: float
    x0: float = 0.0

    @property
    def xs(self):
        return self.x0 + 0.15

    @property
    def xd(self):
        return self.x0 + 0.53 + self.l

    @property
    def xg(self):
        return self.xd + PITCH

    @property
    def right(self):
        return self.xg + 0.15

    @property
    def advance(self):
        return 1.28 + self.l  # next unit's source column one PITCH past this gate head


# A resistor unit (rppd lying along the N row, body on the substrate): pSD/EXTBlock edge
# RES_SIDE past the footprint start, GatPoly RES_HEAD (Sal_e + Cnt_a + Cnt_d) past each body
# end, its terminals' contact columns RES_CONT from the body ends.
RES_SIDE, RES_PSD, RES_HEAD, RES_CONT = 0.1, 0.18, 0.43, 0.28
RES_NEXT = 0.45  # pSD edge to the next unit's footprint: pSD to nActiv spacing with margin


@dataclass
class ResUnit(Unit):
    """An rppd drawn horizontally in an N row: terminal a (nets[0]) at ``xs``, b at ``xd``."""

    @property
    def bx(self):
        return self.x0 + RES_SIDE + RES_PSD + RES_HEAD

    @property
    def xs(self):
        return self.bx - RES_CONT

    @property
    def xd(self):
        return self.bx + self.l + RES_CONT

    @property
    def xg(self):
        return math.nan  # no gate

    @property
    def right(self):
        return self.bx + self.l + RES_HEAD + RES_PSD

    @property
    def advance(self):
        return self.right - self.x0 + RES_NEXT


@dataclass
class Row:
    kind: str  # 'n' | 'p'
    ring_net: str
    units: list = field(default_factory=list)
    base: float = 0.0  # y of the Activ edge on the rail side

    @property
    def s(self):
        return 1 if self.kind == "n" else -1

    @property
    def wmax(self):
        return max((u.w for u in self.units), default=0.3)

    @property
    def x_hi(self):
        return max((u.right for u in self.units), default=1.0)

    def Y(self, a):
        return self.base + self.s * a


def units_of(cell: Cell) -> list[list[Unit]]:
    """Flat devices as units, clustered per gate instance (nets stay local), in cell order."""
    flat = flatten(cell)
    groups: dict = {}
    for d in flat.devices:
        if d.role not in ("nmos", "pmos", "res"):
            raise InputError("layout", f"{d.name} is a {d.role}; the row generator draws transistors "
                             "and rppd", "nmos, pmos, res")
        key = d.name.rsplit("_", 1)[0] if "_" in d.name else ""
        if d.role == "res":  # one straight rppd per parallel copy
            for i in range(d.m):
                groups.setdefault(key, []).append(ResUnit(f"{d.name}_{i}", "res", d.nets, d.w, d.l))
            continue
        n = d.nf * d.m
        w = d.w
        k = max(1, math.ceil(w / MAX_FINGER - 1e-9))
        while k < 64 and abs(round(w / k / 0.005) * 0.005 - w / k) > 1e-9:
            k += 1
        parts = [round(w / k, 4)] * k
        for i in range(n):
            for j, wf in enumerate(parts):
                groups.setdefault(key, []).append(Unit(f"{d.name}_{i}_{j}", d.role, d.nets, wf, d.l))
    return list(groups.values())


@dataclass
class Pair:
    n: Row
    p: Row
    tracks: dict = field(default_factory=dict)  # net -> y
    n_tracks: int = 0


@dataclass
class Stub:
    net: str
    x: float
    y: float  # where it starts (the via on the device)
    kind: str  # 'p' (Metal2) or 'n' (Metal4 from a via stack) or 'x' (external Metal4 from below)
    pair: int


class FlatLayout:
    """A drawn block in one flat cell: ``bbox()``, ``area_um2``, ``write(path)``."""

    def __init__(self, dw: Drawing):
        self.drawing = dw

    def bbox(self):
        return self.drawing.bbox()

    @property
    def area_um2(self):
        x0, y0, x1, y1 = self.bbox()
        return round((x1 - x0) * (y1 - y0), 1)

    def write(self, path):
        from pathlib import Path
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.drawing.write(path)
        return path


class RowsLayout(FlatLayout):
    """The drawn rows, and where its nets are (``spine_x``, ``spine_y``, ``trunks``, ``ext``)
    for the core to join."""

    def __init__(self, dw, pairs, spine_x, trunks, ext, ring_box, spine_y):
        super().__init__(dw)
        self.pairs, self.spine_x, self.trunks, self.ext = pairs, spine_x, trunks, ext
        self.ring_box, self.spine_y = ring_box, spine_y


def _pbody(g) -> str | None:
    nets = {u.nets[3] for u in g if u.role == "pmos"}
    return nets.pop() if len(nets) == 1 else None


def _chunks(units, width: float) -> list[list]:
    """One device's units in pieces that each fit a row of ``width`` (a device longer than a
    row, such as the regulated cell's decoupling gate, spreads over several pairs)."""
    out, cur, x = [], [], 0.0
    for u in units:
        a = u.advance * (1 + FT_GAP / FT_EVERY)
        if cur and x + a > width:
            out.append(cur)
            cur, x = [], 0.0
        cur.append(u)
        x += a
    return out + [cur] if cur else out


def _place(groups, width: float, body: dict, spread: bool = False) -> list[Pair]:
    """Groups into row pairs in order. A pair's P row sits in one NWell on one body net: a group
    whose pMOS bodies differ goes in per-device pieces, and a change of pMOS body starts a new
    pair (the regulated cell's vreg-bodied stages and vdd-bodied segments). ``spread``: a
    device longer than a row goes in row-long pieces (see _chunks)."""
    pairs = []
    cur = None
    split = []
    for g in groups:  # a gate wider than a row (the pump's follower) goes in per-device pieces
        wide = max(sum(u.advance for u in g if (u.role == "pmos") == (r == "pmos")) for r in ("nmos", "pmos")) \
            * (1 + FT_GAP / FT_EVERY)
        mixed = len({u.nets[3] for u in g if u.role == "pmos"}) > 1
        if wide > 0.8 * width or mixed:
            byname: dict = {}
            for u in g:
                byname.setdefault(u.name.rsplit("_", 2 if u.role != "res" else 1)[0], []).append(u)
            for piece in byname.values():
                split += _chunks(piece, width) if spread else [piece]
        else:
            split.append(g)
    for g in split:
        nu = [u for u in g if u.role != "pmos"]
        pu = [u for u in g if u.role == "pmos"]
        pb = _pbody(g)
        grow = sum(u.advance for u in nu) * (1 + FT_GAP / FT_EVERY) + FT_GAP  # with its feedthroughs
        if cur is None or (cur["xn"] + grow > width and cur["n"].units) or \
                (cur["xp"] + sum(u.advance for u in pu) > width and cur["p"].units) or \
                (pb is not None and cur["p"].units and pb != cur["p"].ring_net):
            cur = {"n": Row("n", body["nmos"]), "p": Row("p", pb or body["pmos"]), "xn": 0.0, "xp": 0.0,
                   "ft": FT_EVERY}
            pairs.append(Pair(cur["n"], cur["p"]))
        elif pb is not None and not cur["p"].units:
            cur["p"].ring_net = pb
        for u in pu:
            u.x0 = round(cur["xp"], 4)
            cur["p"].units.append(u)
            cur["xp"] += u.advance
        for u in nu:
            if cur["xn"] >= cur["ft"]:
                cur["xn"] += FT_GAP
                cur["ft"] = cur["xn"] + FT_EVERY
            u.x0 = round(cur["xn"], 4)
            cur["n"].units.append(u)
            cur["xn"] += u.advance
    return pairs


def _bodies(groups) -> dict:
    """Body nets: one for every nMOS (the substrate, as for every rppd); the pMOS default (the
    body of the first pMOS; pairs take their own, see _place)."""
    out = {}
    nets = {u.nets[3] for g in groups for u in g if u.role == "nmos"}
    if len(nets) > 1:
        raise InputError("nmos bodies", f"on several nets {sorted(nets)}", "one body net")
    out["nmos"] = nets.pop() if nets else "vss"
    p = [u.nets[3] for g in groups for u in g if u.role == "pmos"]
    out["pmos"] = p[0] if p else "vdd"
    return out


def _free_x(blocked: list, target: float, lo: float, hi: float, grid=0.005) -> float | None:
    """The x nearest ``target`` in [lo, hi] at least PITCH from every blocked x."""
    iv = sorted((b - PITCH + 1e-6, b + PITCH - 1e-6) for b in blocked)
    gaps, x = [], lo
    for a, b in iv:
        if a > x:
            gaps.append((x, min(a, hi)))
        x = max(x, b)
        if x >= hi:
            break
    if x < hi:
        gaps.append((x, hi))
    best = None
    for a, b in gaps:
        a = math.ceil(a / grid) * grid
        b = math.floor(b / grid) * grid
        if a > b:
            continue
        c = min(max(target, a), b)
        if best is None or abs(c - target) < abs(best - target):
            best = round(c, 4)
    return best


def draw(kit, cell: Cell, *, width: float = 60.0, spines: tuple = ("vdd", "vss"), right_spines: tuple = (),
         externals: tuple = (), outer_ring: bool = True, labels: bool = True,
         name: str | None = None, pins: tuple | None = None, spread: bool = False) -> RowsLayout:
    """Lay ``cell`` (transistors only) out in row pairs of about ``width`` um.

    ``spines``: nets joined by Metal4 spines left of the rows (at SPINES x, else further
    left); ``right_spines``: the same right of the rows. ``externals``: (net, x_hint, y_from
    [, x_lo, x_hi]) Metal4 stubs that rise from ``y_from`` (below the block) into the first pair's tracks, at
    a free x near ``x_hint`` (the core's line joins the logic this way). ``outer_ring=False``
    leaves out the ring around the whole block (the core draws its own around line and logic)."""
    r = kit.rules
    groups = units_of(cell)
    body = _bodies(groups)
    pairs = _place(groups, width, body, spread)
    pins = tuple(cell.pins if pins is None else pins)
    dw = Drawing(kit, name or cell.name)
    x_right = max(max(p.n.x_hi, p.p.x_hi) for p in pairs) + RAIL_M + RING_T + 0.24
    left = {n: SPINES.get(n) for n in spines}
    xl = min(SPINES.values()) - 0.55
    for n in spines:
        if left[n] is None:
            left[n] = round(xl, 3)
            xl -= 0.55
    right = {n: round(x_right + 0.55 * (k + 1), 3) for k, n in enumerate(right_spines)}
    spine_x = {**{n: [x] for n, x in left.items()}}
    for n, x in right.items():
        spine_x.setdefault(n, []).append(x)

    # stubs: every terminal not on its row's ring net
    stubs: list[Stub] = []
    for k, pr in enumerate(pairs):
        for row in (pr.n, pr.p):
            for u in row.units:
                if u.role == "res":
                    for net, x in ((u.nets[0], u.xs), (u.nets[1], u.xd)):
                        if net != row.ring_net:
                            stubs.append(Stub(net, x, 0.0, row.kind, k))
                    continue
                d, g, s_, _ = u.nets
                for net, x in ((s_, u.xs), (d, u.xd)):
                    if net != row.ring_net:
                        stubs.append(Stub(net, x, 0.0, row.kind, k))
                stubs.append(Stub(g, u.xg, 0.0, row.kind, k))
    ext_x = {}
    blocked0 = [s.x for s in stubs if s.kind == "n" and s.pair == 0] + [x for xs in spine_x.values() for x in xs]
    for e in externals:
        net, hint, y_from = e[:3]
        lo, hi = e[3:5] if len(e) >= 5 else (hint - 8.0, hint + 8.0)
        x = _free_x(blocked0, hint, lo, hi)
        if x is None:
            raise InputError("layout", f"no free column for the external net {net} near x={hint}", "room")
        blocked0.append(x)
        ext_x[net] = (x, y_from)
        stubs.append(Stub(net, x, y_from, "x", 0))
    # which pairs each net reaches; single-terminal non-pin nets are left unrouted
    where = defaultdict(set)
    count = defaultdict(int)
    for s in stubs:
        where[s.net].add(s.pair)
        count[s.net] += 1
    for n in list(spine_x) + [p for p in pins if p in where]:
        count[n] += 2
    routed = {n for n in where if count[n] >= 2}
    # trunks for nets in several pairs (spine nets use their spines)
    nstub = defaultdict(list)
    for s in stubs:
        if s.kind in ("n", "x"):
            nstub[s.pair].append(s.x)
    spine_all = [x for xs in spine_x.values() for x in xs]
    trunks = {}
    taken = []  # (x, lo, hi)
    xmax = max(max(p.n.x_hi, p.p.x_hi) for p in pairs)
    for net in sorted((n for n in routed if n not in spine_x and len(where[n]) > 1),
                      key=lambda n: (-(max(where[n]) - min(where[n])), n)):  # longest first; by name: reproducible
        lo, hi = min(where[net]), max(where[net])
        blocked = list(spine_all)
        for k in range(lo, hi + 1):
            blocked += nstub[k]
        blocked += [x for x, a, b in taken if a <= hi and b >= lo]
        xs = [s.x for s in stubs if s.net == net]
        target = sorted(xs)[len(xs) // 2]
        x = _free_x(blocked, target, min(spine_all) - 40.0, xmax + 0.5)
        if x is None:
            raise InputError("layout", f"no column for the trunk of {net}", "a wider block")
        trunks[net] = x
        taken.append((x, lo, hi))

    # tracks per pair: left-edge packing of each routed net's x span
    for k, pr in enumerate(pairs):
        span = {}
        for s in stubs:
            if s.pair == k and s.net in routed:
                a, b = span.get(s.net, (s.x, s.x))
                span[s.net] = (min(a, s.x), max(b, s.x))
        for net in list(span):
            a, b = span[net]
            if net in trunks:
                a, b = min(a, trunks[net]), max(b, trunks[net])
            for x in spine_x.get(net, []):
                a, b = min(a, x), max(b, x)
            if b - a < 0.45:
                b = a + 0.45  # Mn_d: a track of at least 0.75 um
            span[net] = (a, b)
        ends, assign = [], {}
        for net in sorted(span, key=lambda n: (span[n][0], n)):
            a, b = span[net]
            for t, e in enumerate(ends):
                if e + 0.15 + r["Mn_b"] + 0.02 <= a - 0.15:
                    ends[t] = b
                    assign[net] = t
                    break
            else:
                ends.append(b)
                assign[net] = len(ends) - 1
        pr.tracks = assign
        pr.n_tracks = len(ends)
        pr.span = span

    # vertical positions
    y = 0.0
    for pr in pairs:
        pr.n.base = y + RAIL_M + RING_T + 0.03
        n_top = pr.n.Y(pr.n.wmax + CHAN_M + RING_T)
        y_t0 = n_top + 0.35 + 0.1  # first track centre
        p_drop = pr.p.wmax + CHAN_M + RING_T  # P rail-side Activ edge down to its ring's outer edge
        base_rings = n_top + RING_GAP + 0.24 + p_drop
        base_tracks = y_t0 + (pr.n_tracks - 1) * TRACK - 0.05
        pr.p.base = dw.snap(max(base_rings, base_tracks))
        pr.track_y = {net: dw.snap(y_t0 + t * TRACK) for net, t in pr.tracks.items()}
        y = pr.p.base + RAIL_M + RING_T + 0.24 + PAIR_GAP

    # draw rows and rings
    for pr in pairs:
        for row in (pr.n, pr.p):
            _draw_row(dw, kit, row)
    # stubs
    for s in stubs:
        if s.net not in routed:
            continue
        pr = pairs[s.pair]
        yt = pr.track_y[s.net]
        if s.kind == "x":
            dw.rect("metal4", s.x - 0.1, s.y, s.x + 0.1, yt + 0.15)
            dw.square("via3", s.x, yt, r["Vn_a"])
            continue
        row = pr.n if s.kind == "n" else pr.p
        s.y = _stub_y(row, s)
        if s.kind == "p":
            dw.square("via1", s.x, s.y, r["V1_a"])
            lo, hi = min(s.y, yt) - 0.15, max(s.y, yt) + 0.15
            if hi - lo < PAD:  # Mn_d
                lo, hi = (lo + hi - PAD) / 2, (lo + hi + PAD) / 2
            dw.rect("metal2", s.x - 0.1, lo, s.x + 0.1, hi)
            dw.square("via2", s.x, yt, r["Vn_a"])
        else:
            dw.square("via1", s.x, s.y, r["V1_a"])
            dw.rect("metal2", s.x - 0.1, s.y - PAD / 2, s.x + 0.1, s.y + PAD / 2)
            dw.square("via2", s.x, s.y, r["Vn_a"])
            dw.rect("metal3", s.x - 0.1, s.y - PAD / 2, s.x + 0.1, s.y + PAD / 2)
            dw.square("via3", s.x, s.y, r["Vn_a"])
            dw.rect("metal4", s.x - 0.1, s.y - 0.15, s.x + 0.1, yt + 0.15)
            dw.square("via3", s.x, yt, r["Vn_a"])
    # tracks
    labelled = set()
    for pr in pairs:
        for net, yt in pr.track_y.items():
            a, b = pr.span[net]
            dw.rect("metal3", a - 0.15, yt - 0.1, b + 0.15, yt + 0.1)
            if labels and net in pins and net not in labelled and net not in spine_x:
                dw.label("metal3_label", net, (a + b) / 2, yt)
                labelled.add(net)
    # trunks
    for net, x in trunks.items():
        ys = [pr.track_y[net] for pr in pairs if net in pr.track_y]
        dw.rect("metal4", x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)
        for yy in ys:
            dw.square("via3", x, yy, r["Vn_a"])
    # spines: ring ties (vdd to P rings, vss to N rings) and tracks
    spine_y = {}
    for net, xs in spine_x.items():
        for x in xs:
            ys = []
            for pr in pairs:
                if net in pr.track_y:
                    ys.append(pr.track_y[net])
                    dw.square("via3", x, pr.track_y[net], r["Vn_a"])
                for row in (pr.n, pr.p):
                    if row.ring_net == net and x < 0:
                        ys.append(_ring_tie(dw, kit, row, x))
            if not ys:
                continue
            lo, hi = min(ys) - 0.4, max(ys) + 0.4
            spine_y[(net, x)] = (lo, hi)
            dw.rect("metal4", x - 0.1, lo, x + 0.1, hi)
            if labels and net in pins and net not in labelled:
                dw.label("metal4_label", net, x, (lo + hi) / 2)
                labelled.add(net)
    ring_box = None
    if outer_ring:
        ring_box = _outer_ring(dw, kit, spine_x.get("vss", [None])[0], spine_y)
    missing = [p for p in pins if p not in labelled and p not in ext_x and p in routed]
    if labels and missing:
        raise InputError("layout", f"pins {missing} got no label", "pins on routed nets")
    if labels:
        _unwired_pins(dw, kit, [p for p in pins if p not in labelled and p not in ext_x
                                and p not in {n for d in cell.devices for n in d.nets}])
    return RowsLayout(dw, pairs, spine_x, trunks, ext_x, ring_box, spine_y)


def _unwired_pins(dw, kit, nets) -> None:
    """A pin no device of the block touches (the regulated stage's vctrl and vdd, there for the
    line's interface) still gets a port: a lone Metal5 pad inside the block's top left corner,
    so the layout's pin list is the block's and LVS holds it (retap.signoff.pins). The rows use
    no Metal5."""
    if not nets:
        return
    r = kit.rules
    side = dw.snap(max(2 * r["Mn_a"], math.sqrt(r["Mn_d"])) + 0.02)
    x0, _, _, y1 = dw.bbox()
    x, y = x0 + 1.0, y1 - 1.0
    for n in nets:
        dw.rect("metal5", x, y - side, x + side, y)
        dw.rect("metal5_pin", x, y - side, x + side, y)
        dw.label("metal5_label", n, x + side / 2, y - side / 2)
        x += side + r["Mn_b"] + 0.1


def _stub_y(row: Row, s: Stub) -> float:
    for u in row.units:
        if abs(u.xg - s.x) < 1e-6:
            return row.Y(u.w + 0.25)
        if abs(u.xs - s.x) < 1e-6 or abs(u.xd - s.x) < 1e-6:
            return row.Y(u.w / 2)
    raise AssertionError(s)


def _draw_row(dw, kit, row: Row):
    r = kit.rules
    Y = row.Y
    for u in row.units:
        if u.role == "res":
            _draw_res(dw, kit, row, u)
            continue
        x0, w, l = u.x0, u.w, u.l
        dw.rect("activ", x0, Y(0), x0 + 0.68 + l, Y(w))
        cys = _cont_row(0.0, w, r)
        for xc in (u.xs, u.xd):
            for cy in cys:
                dw.rect("cont", xc - 0.08, Y(cy), xc + 0.08, Y(cy + 0.16))
            a0 = min(cys[0] - 0.05, w / 2 - 0.3)
            a1 = max(cys[-1] + 0.16 + 0.05, w / 2 + 0.3)
            dw.rect("metal1", xc - 0.105, Y(a0), xc + 0.105, Y(a1))
        d, g, s, _ = u.nets
        for net, xc in ((s, u.xs), (d, u.xd)):
            if net == row.ring_net:  # straight to the ring's rail side
                dw.rect("metal1", xc - 0.105, Y(-(RAIL_M + 0.1)), xc + 0.105, Y(w / 2))
        gx0 = x0 + 0.34
        dw.rect("gatpoly", gx0, Y(-r["Gat_c"]), gx0 + l, Y(w + 0.1))
        dw.rect("gatpoly", gx0, Y(w + 0.1), u.xg + 0.15, Y(w + 0.4))
        dw.square("cont", u.xg, Y(w + 0.25), r["Cnt_a"])
        dw.rect("metal1", u.xg - 0.13, Y(w + 0.07), u.xg + 0.13, Y(w + 0.43))
    if row.kind == "p" and row.units:
        dw.rect("psd", row.units[0].x0 - 0.3, Y(-0.3), max(u.x0 + 0.68 + u.l for u in row.units) + 0.3,
                Y(row.wmax + 0.3))
    _row_ring(dw, kit, row)


def _draw_res(dw, kit, row: Row, u: ResUnit):
    """rppd along the row: GatPoly body under SalBlock and PolyRes (exactly the body, so the
    deck measures w x l as drawn), contacted heads, pSD and EXTBlock over all (as
    sg13g2_devices.rppd, turned a quarter)."""
    r = kit.rules
    Y, w, bx, L = row.Y, u.w, u.bx, u.l
    if w < r["Rppd_a"] - 1e-9:
        raise InputError("res.w", f"{w:g} um is narrower than Rppd_a", f">= {r['Rppd_a']:g} um")
    sal = r["Sal_c"]
    dw.rect("gatpoly", bx - RES_HEAD, Y(0), bx + L + RES_HEAD, Y(w))
    dw.rect("salblock", bx, Y(-sal), bx + L, Y(w + sal))
    dw.rect("polyres", bx, Y(0), bx + L, Y(w))
    x0, x1 = bx - RES_HEAD - RES_PSD, bx + L + RES_HEAD + RES_PSD
    dw.rect("psd", x0, Y(-RES_PSD), x1, Y(w + RES_PSD))
    dw.rect("extblock", x0, Y(-sal), x1, Y(w + sal))
    cys = _cont_row(0.0, w, r)
    for net, xc in ((u.nets[0], u.xs), (u.nets[1], u.xd)):
        for cy in cys:
            dw.rect("cont", xc - 0.08, Y(cy), xc + 0.08, Y(cy + 0.16))
        a0 = min(cys[0] - 0.05, w / 2 - 0.3)
        a1 = max(cys[-1] + 0.16 + 0.05, w / 2 + 0.3)
        dw.rect("metal1", xc - 0.105, Y(a0), xc + 0.105, Y(a1))
        if net == row.ring_net:
            dw.rect("metal1", xc - 0.105, Y(-(RAIL_M + 0.1)), xc + 0.105, Y(w / 2))


def _ring_rects(x0, y0, x1, y1, t):
    return [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]


def ring(dw, kit, inner: tuple, kind: str) -> tuple:
    """Contacted tap ring of width RING_T around ``inner`` (x0, y0, x1, y1): 'p' a ptap in pSD,
    'n' an ntap in an NWell that covers the ring and what it holds. Returns the outer box."""
    r = kit.rules
    t = RING_T
    xi0, yi0, xi1, yi1 = inner
    for x0, y0, x1, y1 in _ring_rects(xi0, yi0, xi1, yi1, t):
        dw.rect("activ", x0, y0, x1, y1)
        dw.rect("metal1", x0, y0, x1, y1)
        if kind == "p":
            dw.rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    for yb in (yi0 - t, yi1):
        for x in _cont_row(xi0 - t, xi1 + t, r):
            dw.rect("cont", x, yb + 0.07, x + 0.16, yb + 0.23)
    for xb in (xi0 - t, xi1):
        for yy in _cont_row(yi0 + 0.11, yi1 - 0.11, r):
            dw.rect("cont", xb + 0.07, yy, xb + 0.23, yy + 0.16)
    if kind == "n":
        e = 0.24 + 0.01  # NW_e
        dw.rect("nwell", xi0 - t - e, yi0 - t - e, xi1 + t + e, yi1 + t + e)
    return (xi0 - t, yi0 - t, xi1 + t, yi1 + t)


def _row_ring(dw, kit, row: Row):
    yi0, yi1 = sorted((row.Y(-RAIL_M), row.Y(row.wmax + CHAN_M)))
    ring(dw, kit, (-RAIL_M, yi0, row.x_hi + RAIL_M, yi1), "p" if row.kind == "n" else "n")


def _ring_tie(dw, kit, row: Row, x: float) -> float:
    """Metal1 from the ring's rail side out to the spine at x, a via stack up to Metal4."""
    r = kit.rules
    yc = row.Y(-(RAIL_M + RING_T / 2))
    dw.rect("metal1", x - 0.15, yc - 0.15, -RAIL_M - RING_T + 0.01, yc + 0.15)
    dw.square("via1", x, yc, r["V1_a"])
    dw.rect("metal2", x - 0.1, yc - PAD / 2, x + 0.1, yc + PAD / 2)
    dw.square("via2", x, yc, r["Vn_a"])
    dw.rect("metal3", x - 0.1, yc - PAD / 2, x + 0.1, yc + PAD / 2)
    dw.square("via3", x, yc, r["Vn_a"])
    return yc


def _outer_ring(dw, kit, x_vss, spine_y) -> tuple:
    """ptap ring around everything drawn, tied to the vss spine at the bottom."""
    r = kit.rules
    x0, y0, x1, y1 = dw.bbox()
    g, t = 0.6, RING_T
    box = ring(dw, kit, (x0 - g, y0 - g, x1 + g, y1 + g), "p")
    if x_vss is not None:
        lo = min(v[0] for (n, x), v in spine_y.items() if n == "vss" and x == x_vss)
        yc = box[1] + t / 2
        dw.rect("metal4", x_vss - 0.1, yc - 0.15, x_vss + 0.1, lo + 0.01)
        dw.square("via3", x_vss, yc, r["Vn_a"])
        dw.rect("metal3", x_vss - 0.1, yc - PAD / 2, x_vss + 0.1, yc + PAD / 2)
        dw.square("via2", x_vss, yc, r["Vn_a"])
        dw.rect("metal2", x_vss - 0.1, yc - PAD / 2, x_vss + 0.1, yc + PAD / 2)
        dw.square("via1", x_vss, yc, r["V1_a"])
    return box
