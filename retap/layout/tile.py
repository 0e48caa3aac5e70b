"""The compact line tile and the line built from it: kit-free, fed by ``kit.tile`` (layer roles
and rules under generic names, retap/kits). docs/line-layout.md has a picture and the figures.

Why this shape (issue 15): on the folded row placer's line every device had its own diffusion
and every terminal its own li strip, met1 column and via to one of six met2 rails; each tap net
carried 5-22 fF of wiring (median 16) against ~5.4 fF of gates, a stage's inner node 5 fF. Here
a tap net carries 2.7 fF and an inner node 1.0 fF (Magic, each capacitance once).

A row, left to right: the bias strip, then for every line node b after the input a *string
block* (the resistors of the segment ending at b and of the segment starting at b), the *bank*
of the starting segment's four sub-tap buffers, and the stage driven from b:

    [bias strip][stage 1][block dl1][bank][stage 2][block t0][bank][stage 3] ... [stage n][block]

Bands, top to bottom: p-tap and vss rail (the guard ring's top side) | vbn rail (vctrl on its
left stub) and the string's top heads | N band | gap (y = 0): gate contacts and the taps' met2
runs | P band (one n-well per stage and bank) | vbp rail (va on its left stub) | n-tap and vdd
rail | the ring's bottom side.

- Bias strip (the control law, retap.cells.starved 'vi', issue 28): the floor and degeneration
  resistors as vertical passes [RF ... RV ...], then columns of an NMOS over a PMOS [MNV | MPA]
  [MNB | MPM] [MNM | MPB] and the MOS capacitors [MCN | MCP], their gates on the two rails,
  which are split there: vctrl | vbn above, va | vbp below.

- Stage: its two starved inverters mirrored about one shared supply contact, each switch and
  starver abutted in one diffusion with no contact on the stack node:
  mid | switch(in) | stack | starver | supply | starver | stack | switch(mid) | out.
  The switch gates cross both bands with their contacts in the gap, centred on the gates; the
  starvers' diffusion starts a gate end cap beyond the gap, so their end caps stay out of it,
  and each starver gate is contacted beyond its band straight onto its met2 rail.
- Tap net b: the driving stage's output (met1 through the gap, a via) -> one met2 run along the
  gap's centre over the string block and the bank -> a via left of the next stage, local under
  its mid column to its input gate. On the way it lands on the node's one resistor head (pass A,
  centred on the gap) and on the bank's buffer on a. Nothing doubles back, nothing rises.
- String block, passes [P3 A2 A B]: A holds the node's head with R3 of the segment ending here
  below it and R0 of the one starting here above it; B runs n1 (top, joined to A's), R1, n2 (at
  the gap's height: met1 to its buffer), R2, n3 (bottom: met2 track B1 to its buffer and on to the
  next block's P3). R3 comes up P3 from that n3, turns, down A2, turns into A: three pieces of one
  length (netgen merges equal series pieces into one R3; unequal ones it does not). A keeps
  res_iso from its neighbours, whose heads lie beside its head.
- Supplies: met1 rails on the p-tap (vss, also the ring) and the n-taps (vdd); every supply
  contact column is met1 to its rail, so no source current crosses li or a tap ring.

Nets are labelled (plain labels; the block's pins on pin-purpose shapes), so an extracted
netlist names every tap net (``t5``) and stage-internal net (``S5_mid``) as retap.cells.line and
retap.layout.flatten do.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout.drawing import Drawing
from retap.layout.rowplace import RowLayout

SEGMENT = "interp_segment"


# -- kit data --------------------------------------------------------------------------------
class Tech:
    """The kit's tile data (``kit.tile``) with derived sizes; every number comes from there."""

    def __init__(self, kit):
        if not kit.tile:
            raise InputError("kit.tile", f"kit {kit.name} has no line-tile data", "a kit with 'tile' in retap/kits")
        self.kit = kit
        self.ly = kit.tile["layers"]
        r = self.r = dict(kit.tile["rules"])
        self.g = r["grid"]
        c = r["cont"]
        # contacted diffusion end beyond a gate, and between two gates
        self.sd_end = self.up(max(r["sd_ext"], r["cont_gate"] + c + r["diff_enc_cont"]))
        self.sd_in = self.up(2 * r["cont_gate"] + c)
        # stack node between two gates of different widths: the wide one's diffusion runs sd_ext
        # past it, then steps down; the narrow gate's poly keeps poly_diff from the step
        self.stack_jog = self.up(r["sd_ext"] + r["poly_diff"])
        lc = r["local_cut"]
        self.m1_col = self.up(max(lc + 2 * r["m1_enc_local_cut"], r["m1_w"], r["v1"] + 2 * r["m1_enc_v1"]))
        # gate contact pad (poly), 'pad_h' along y
        self.pad_w = self.up(c + 2 * r["poly_enc_cont_min"])
        self.pad_h = self.up(c + 2 * r["poly_enc_cont"])
        self.via_m1 = (self.up(r["v1"] + 2 * r["m1_enc_v1"]), self.up(r["v1"] + 2 * r["m1_enc_v1_2"]))
        self.via_m2 = (self.up(r["v1"] + 2 * r["m2_enc_v1"]), self.up(r["v1"] + 2 * r["m2_enc_v1_2"]))
        # a met1 landing that takes a local cut below and a via above, at least m1_area
        side = max(lc + 2 * r["m1_enc_local_cut2"], self.via_m1[1])
        self.land = (self.up(max(lc + 2 * r["m1_enc_local_cut"], self.via_m1[0])),
                     self.up(max(side, r["m1_area"] / max(lc + 2 * r["m1_enc_local_cut"], self.via_m1[0]))))
        self.track = self.up(r["m2_w"])

    def up(self, v: float) -> float:
        return round(math.ceil(v / self.g - 1e-6) * self.g, 6)

    def has(self, role: str) -> bool:
        return bool(self.ly.get(role))


class Pen:
    """Draws on layer roles, snapped to the kit grid, into one Drawing."""

    def __init__(self, tech: Tech, dw: Drawing):
        self.t, self.dw, self.r = tech, dw, tech.r

    def rect(self, role: str, x0, y0, x1, y1):
        if role in self.t.ly and self.t.ly[role]:
            names = self.t.ly[role]
            for name in (names if isinstance(names, tuple) else (names,)):
                self.dw.rect(name, x0, y0, x1, y1)

    def label(self, role: str, text: str, x, y):
        self.dw.label(self.t.ly[role], text, x, y)

    def cut_centres(self, a: float, b: float, size: float, space: float, enc: float) -> list[float]:
        """Centres of as many cuts as fit in [a + enc, b - enc], centred in it."""
        avail = b - a - 2 * enc
        n = int((avail + space + 1e-9) // (size + space))
        if n < 1:
            return []
        span = n * size + (n - 1) * space
        start = a + enc + (avail - span) / 2 + size / 2
        g = self.t.g
        start = round(round(start / g) * g, 6)
        return [round(start + k * (size + space), 6) for k in range(n)]

    # -- contacts ----------------------------------------------------------------
    def sd_column(self, xc: float, y0: float, y1: float, metal: bool = True, keep_out: tuple = ()) -> tuple:
        """Contacts in a diffusion column spanning y0..y1 at x xc, local strip over them and
        (metal) local cuts and a met1 column over the strip. keep_out (ya, yb): no met1 there
        (the gap's landings). Returns the met1 (y0, y1)."""
        r, t = self.r, self.t
        c = r["cont"]
        ys = self.cut_centres(y0, y1, c, r["cont_space"], r["diff_enc_cont"])
        if not ys:
            raise InputError("device width", f"{y1 - y0:g} um holds no contact", f">= {c + 2 * r['diff_enc_cont']:g}")
        for y in ys:
            self.dw.square(t.ly["cont"], xc, y, c)
        if not t.has("local"):
            top = (ys[0] - c / 2 - r["m1_enc_cont"], ys[-1] + c / 2 + r["m1_enc_cont"])
            self.rect("m1", xc - t.m1_col / 2, *top[:1], xc + t.m1_col / 2, top[1])
            return top
        ly0, ly1 = ys[0] - c / 2 - r["local_enc_cont"], ys[-1] + c / 2 + r["local_enc_cont"]
        self.rect("local", xc - c / 2, ly0, xc + c / 2, ly1)
        if not metal:
            return (ly0, ly1)
        lc = r["local_cut"]
        e2 = r["m1_enc_local_cut2"]
        a, b = ly0, ly1
        if keep_out:
            ka, kb = keep_out
            if ka <= a + lc + e2 and kb > a:
                a = kb + e2
            if kb >= b - lc - e2 and ka < b:
                b = ka - e2
        ms = self.cut_centres(a, b, lc, r["local_cut_space"], 0.0)
        if not ms:
            raise InputError("device width", f"{y1 - y0:g} um leaves no room for a local cut clear of the gap", "")
        for y in ms:
            self.dw.square(t.ly["local_cut"], xc, y, lc)
        m0, m1 = ms[0] - lc / 2 - r["m1_enc_local_cut2"], ms[-1] + lc / 2 + r["m1_enc_local_cut2"]
        self.rect("m1", xc - t.m1_col / 2, m0, xc + t.m1_col / 2, m1)
        return (m0, m1)

    def gate_pad(self, xg: float, lg: float, xp: float, yp: float, up_to: str = "local", horizontal: bool = True):
        """A contact pad on the gate line at xg (length lg) centred at (xp, yp), joined to the
        line, up to 'poly', 'local', 'm1' or 'm2'."""
        r, t = self.r, self.t
        c = r["cont"]
        hw, hh = t.pad_w / 2, t.pad_h / 2
        self.rect("poly", min(xg - lg / 2, xp - hw), yp - hh, max(xg + lg / 2, xp + hw), yp + hh)
        self.dw.square(t.ly["cont"], xp, yp, c)
        e = r["poly_cont_imp_enc"]
        self.rect("poly_cont_imp", xp - c / 2 - e, yp - c / 2 - e, xp + c / 2 + e, yp + c / 2 + e)
        if up_to == "poly":
            return
        le = r["local_enc_cont"]
        if horizontal:  # local's long enclosure along x: clear of strips ending above and below
            self.rect("local", xp - c / 2 - le, yp - c / 2, xp + c / 2 + le, yp + c / 2)
        else:
            self.rect("local", xp - c / 2, yp - c / 2 - le, xp + c / 2, yp + c / 2 + le)
        if up_to == "local":
            return
        self.land_at(xp, yp, via=(up_to == "m2"))

    def land_at(self, x: float, y: float, via: bool = False, joined: bool = False):
        """Local cut and a met1 landing at (x, y), and a via1 with its met2 pad when via.
        joined: the landing is part of a met1 wire (which holds the minimum area), so it is
        just the cut's enclosure."""
        r, t = self.r, self.t
        lc = r["local_cut"]
        if t.has("local"):
            self.dw.square(t.ly["local_cut"], x, y, lc)
        w, h = t.land
        if joined and not via:
            w, h = t.up(lc + 2 * r["m1_enc_local_cut"]), t.up(lc + 2 * r["m1_enc_local_cut2"])
        self.rect("m1", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        if via:
            self.via1(x, y)

    def via1(self, x: float, y: float, m1: bool = True):
        t = self.t
        self.dw.square(t.ly["v1"], x, y, self.r["v1"])
        if m1:
            self.rect("m1", x - t.via_m1[0] / 2, y - t.via_m1[1] / 2, x + t.via_m1[0] / 2, y + t.via_m1[1] / 2)
        self.rect("m2", x - t.via_m2[1] / 2, y - t.via_m2[0] / 2, x + t.via_m2[1] / 2, y + t.via_m2[0] / 2)

    def hwire(self, role: str, x0: float, x1: float, y: float, w: float | None = None):
        w = w or self.t.track
        self.rect(role, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vwire(self, role: str, x: float, y0: float, y1: float, w: float | None = None):
        w = w or self.t.track
        self.rect(role, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def tap(self, kind: str, x0: float, y0: float, x1: float, y1: float):
        """A tap strip with contacts along it under a local strip; kind 'p' (substrate) or 'n'."""
        r, t = self.r, self.t
        self.rect("tap", x0, y0, x1, y1)
        e = r["imp_enc"]
        self.rect("pimp" if kind == "p" else "nimp", x0 - e, y0 - e, x1 + e, y1 + e)
        c, enc = r["cont"], r["tap_enc_cont"]
        yc = (y0 + y1) / 2
        xs = self.cut_centres(x0, x1, c, r["cont_space"], enc)
        for x in xs:
            self.dw.square(t.ly["cont"], x, yc, c)
        if t.has("local") and xs:
            self.rect("local", xs[0] - c / 2 - r["local_enc_cont"], yc - c / 2, xs[-1] + c / 2 + r["local_enc_cont"], yc + c / 2)
            lc = r["local_cut"]
            ms = self.cut_centres(xs[0] - c / 2, xs[-1] + c / 2, lc, r["local_cut_space"], 0.0)
            for x in ms:
                self.dw.square(t.ly["local_cut"], x, yc, lc)


# -- the rows' vertical plan ----------------------------------------------------------------
@dataclass
class Bands:
    """y coordinates of a row (y = 0 at the gap's centre), from the sizes it must hold."""
    gap: float
    gn: float  # the N band's bottom edge (above the gap's centre line)
    gp: float  # the P band's top edge is at -gp
    n_top: float  # top of the N band
    p_bot: float  # bottom of the P band
    y_vctrl: float  # met2 rail and the starvers' pads above the N band
    t1: float  # met2 track on the top heads: n1 -> its buffer
    y_vbp: float  # met2 rail and bar contact
    b1: float  # met2 track on the bottom heads: n3 -> its buffer and the next block
    block_top: float
    block_bot: float
    ptap: tuple  # (y0, y1) of the vss p-tap (the ring's top side)
    ntap: tuple  # (y0, y1) of the vdd n-taps
    well_bot: float
    ring_bot: tuple  # (y0, y1) of the ring's bottom side


def r3_pieces(t: Tech, r3: float) -> list:
    """R3 as three series pieces (um) for P3, A2 and A: all equal, or all different by a grid
    step (netgen folds two equal series pieces into one 'S=2' device first and then fails to add
    a third of another length: a property error; three equal or three different ones it adds)."""
    g = t.g
    p = math.floor(r3 / 3 / g + 1e-9) * g
    rem = round((r3 - 3 * p) / g)
    out = {0: [p, p, p], 1: [p - g, p, p + 2 * g], 2: [p - g, p + g, p + 2 * g]}[rem]
    return [round(x, 6) for x in out]


def plan_bands(t: Tech, wn_max: float, wp_max: float, rls: tuple) -> Bands:
    """Rows around a gap just tall enough for gate contacts centred on their gates (pads and
    starver end caps keep their spacing sideways, see LineDrawer.stage), and a string block
    whose tap head is centred on the gap: the tap's met2 run lands on it where it passes."""
    r = t.r
    ext, ps, c = r["gate_ext"], r["poly_space"], r["cont"]
    # the gap's halves above (n) and below (p) the contacts' centre line: each keeps a gate
    # contact clear of its diffusion (p+ asks more: the contact's implant), together they hold
    # the well's edge and the starvers' end caps
    half = max(t.pad_h / 2 + r["poly_diff"], c / 2)
    gn = t.up(max(r["poly_cont_diff"] + c / 2, half))
    gp = t.up(max(r.get("poly_cont_pdiff", r["poly_cont_diff"]) + c / 2, half))
    extra = max(r["well_enc_pdiff"] + r["well_space_ndiff"], 2 * ext + ps) - (gn + gp)
    if extra > 0:
        gn, gp = t.up(gn + extra / 2), t.up(gp + extra / 2)
    gap = round(gn + gp, 6)
    n_top = gn + wn_max
    p_bot = -gp - wp_max
    # starver pads beyond the band, clear of the switches' end caps and of the diffusion
    beyond = max(ext + ps + t.pad_h / 2, r["poly_cont_diff"] + c / 2)
    y_vc = t.up(n_top + beyond)
    y_vbp = -t.up(-(p_bot - beyond))
    pitch = t.up(t.via_m2[0] / 2 + r["m2_space"] + t.track / 2 + 0.1)
    H = r["res_head"]
    R0, R1, R2, R3 = rls
    block_top = t.up(H / 2 + R0 + H)  # pass A above the tap head: R0, n1's head
    block_bot = round(block_top - (3 * H + R1 + R2), 6)  # pass B: n1, R1, n2, R2, n3
    land = t.land[1] / 2 + 0.02
    # T1: n1's track on the top heads, as low on them as a landing allows, clear of vctrl's rail
    t1 = t.up(block_top - H + land)
    if abs(t1 - y_vc) < pitch:
        t1 = t.up(y_vc + pitch)
    # B1: n3's track, on B's bottom head and on P3's (R3 in three pieces below the tap head)
    pieces = r3_pieces(t, R3)
    y_p3 = round(-H / 2 - pieces[0] - H, 6)  # P3's n3 head: its piece down from the turn at the tap head's height
    lo, hi = max(block_bot, y_p3) + land, min(block_bot, y_p3) + H - land
    cands = [y for y in (t.up(y_vbp + pitch), -t.up(-hi)) if lo <= y <= hi and abs(y - y_vbp) >= pitch - 1e-9]
    if not cands:
        raise InputError("line tile", f"no room for n3's track on its heads ({lo:g} .. {hi:g} um) clear of vbp's "
                         f"rail at {y_vbp:g} um", "other string lengths")
    b1 = cands[0]
    if not block_top - H + land - 0.02 <= t1 <= block_top - land + 0.02:
        raise InputError("line tile", f"track T1 {t1:g} um misses n1's heads", "")
    block_bot = min(block_bot, round(-H / 2 - pieces[2] - H, 6), y_p3)
    # the starvers' gate contacts keep their spacing from the supply taps beyond them (the p-tap
    # is p+ diffusion: a contact's implant asks more); the string's heads and tracks theirs
    pc_p = r.get("poly_cont_pdiff", r["poly_cont_diff"]) + c / 2
    top = max(block_top + r["res_diff"], t1 + t.via_m2[0] / 2 + r["m2_space"],
              y_vc + t.land[1] / 2 + r["m1_space"], y_vc + pc_p)
    ptap = (t.up(top), t.up(top + r["tap_w"]))
    low = min(y_vbp - t.land[1] / 2 - r["m1_space"], y_vbp - r["poly_cont_diff"] - c / 2)
    ntap1 = -t.up(-low)
    ntap = (round(ntap1 - r["tap_w"], 6), ntap1)
    well_bot = round(ntap[0] - r["well_enc_ntap"], 6)
    ring_top = -t.up(-min(well_bot - r["well_space_ptap"] - 0.2, block_bot - r["res_diff"]))
    ring_bot = (round(ring_top - r["tap_w"], 6), ring_top)
    return Bands(gap, gn, gp, n_top, p_bot, y_vc, t1, y_vbp, b1, block_top, block_bot, ptap, ntap, well_bot, ring_bot)


# -- the line's parts --------------------------------------------------------------------------
@dataclass
class Sizes:
    """Per-finger widths and lengths (um) the tile draws, read from the line Cell."""
    wn: float
    wp: float
    lsw: float
    wns: float
    wps: float
    lst: float
    wbn: float
    wbp: float
    lb: float
    rw: float
    rls: tuple  # R0..R3
    bias: dict  # the bias's devices (retap.cells.starved, vi law) -> (w, l)


def sizes_of(cell: Cell) -> Sizes:
    stage = next(i.cell for i in cell.instances if {"inp", "outp", "vbn", "vbp"} <= set(i.cell.pins))
    seg = next(i.cell for i in cell.instances if i.cell.name == SEGMENT)
    bias = next(i.cell for i in cell.instances if i.name == "BIAS")
    d = {x.name: x for x in stage.devices}
    sd = {x.name: x for x in seg.devices}
    for a, b in (("MN1", "MN2"), ("MP1", "MP2"), ("MNS1", "MNS2"), ("MPS1", "MPS2")):
        if (d[a].w, d[a].l, d[a].nf) != (d[b].w, d[b].l, d[b].nf):
            raise InputError("stage", f"{a} and {b} differ", "the two inverters of a stage alike (they are mirrored)")
    if d["MN1"].l != d["MP1"].l:
        raise InputError("stage", "switch lengths differ", "one gate line through both switches: ln == lp")
    if any(x.nf != 1 for x in stage.devices) or "RG" in sd:
        raise InputError("stage", "fingers or the end-buffer resistor", "nf 1, no rl0 (the tile draws one finger each)")
    if not {"MNV", "RV", "RF", "MPA", "MPM", "MNB", "MNM", "MPB", "MCN", "MCP"} <= {x.name for x in bias.devices}:
        raise InputError("bias", "not the vi control law", "retap.cells.starved with CONTROL_LAW 'vi'")
    st_l = max(d["MNS1"].l, d["MPS1"].l)
    return Sizes(d["MN1"].w, d["MP1"].w, d["MN1"].l, d["MNS1"].w, d["MPS1"].w, st_l,
                 sd["MBN0"].w, sd["MBP0"].w, sd["MBN0"].l, sd["R0"].w, tuple(sd[f"R{i}"].l for i in range(4)),
                 {x.name: (x.w, x.l) for x in bias.devices})


@dataclass
class Chain:
    """The line as the tile walks it: stage instances in order, the segment over each stage."""
    stages: list  # (instance name, inp node, out node)
    segs: dict  # a-node -> (instance name, b-node, [s0..s3 nets])


def chain_of(cell: Cell) -> Chain:
    st = [i for i in cell.instances if {"inp", "outp"} <= set(i.cell.pins) and i.name != "BIAS"]
    stages = []
    for i in st:
        n = dict(zip(i.cell.pins, i.nets))
        stages.append((i.name, n["inp"], n["outp"]))
    for a, b in zip(stages, stages[1:]):
        if a[2] != b[1]:
            raise InputError("line", f"stage {b[0]} does not follow {a[0]}", "a chain")
    segs = {}
    for i in cell.instances:
        if i.cell.name == SEGMENT:
            n = dict(zip(i.cell.pins, i.nets))
            segs[n["a"]] = (i.name, n["b"], [n[f"s{j}"] for j in range(4)])
    for a, (name, b, _) in segs.items():
        if not any(s[1] == a and s[2] == b for s in stages):
            raise InputError("line", f"segment {name} ({a} -> {b}) spans no stage", "a segment over each stage")
    return Chain(stages, segs)


@dataclass
class Line(RowLayout):
    """The drawn line (a RowLayout: its drawing, box and writer) and where its parts lie."""
    bands: Bands | None = None
    tiles: list = field(default_factory=list)  # each stage's parts' x (LineDrawer.stage), in line order
    runs: dict = field(default_factory=dict)  # tap net -> (x0, x1) of its met2 run along the gap
    blocks: dict = field(default_factory=dict)  # line node -> its string block's pass x
    pitch: float = 0.0
    tile_box: tuple | None = None  # one tile (a stage and what precedes it), for pictures


class LineDrawer:
    def __init__(self, kit, cell: Cell):
        self.t = Tech(kit)
        self.r = self.t.r
        self.cell = cell
        self.sz = sizes_of(cell)
        self.ch = chain_of(cell)
        self.dw = Drawing(kit, cell.name)
        self.pen = Pen(self.t, self.dw)
        s, r, t = self.sz, self.r, self.t
        bias_wn = max(s.bias[n][0] for n in ("MNV", "MNB", "MNM", "MCN"))
        bias_wp = max(s.bias[n][0] for n in ("MPA", "MPM", "MPB", "MCP"))
        ext = r["gate_ext"]
        self.B = plan_bands(self.t, max(s.wn, s.wns + ext, s.wbn, bias_wn), max(s.wp, s.wps + ext, s.wbp, bias_wp),
                            s.rls)
        # met1 of supply columns stays this far from the gap's centre line: landings sit there
        # mid's met1 runs this far above the gap's centre line, off the local pads of the gate
        # contacts there (the first switch's is the tap net's); supply columns' met1 stays out of
        # the gap's landings and of that run
        c = r["cont"]
        self.y_mid = 0.0
        small_h = r["local_cut"] + 2 * r["m1_enc_local_cut2"]
        self.gap_keep = (-(t.land[1] / 2 + r["m1_space"]), t.land[1] / 2 + r["m1_space"])
        # n2 leaves its head below the tap's met2 run (they coupled along the whole block) and
        # climbs to the gap's centre just before the bank
        self.y_n2r = -t.up(t.land[1] / 2 + r["m1_space"] + r["m1_w"] / 2 + 0.2)
        self.jog_in = t.up(r["m1_w"] / 2 + r["m1_space"] + t.m1_col / 2 + 0.05)
        self.stage_keep = (self.gap_keep[0], max(t.land[1] / 2, self.y_mid + small_h / 2) + r["m1_space"])
        self.wells: list = []  # (x0, x1) of n-well islands (diffusion extents)
        self.out_pins = set(cell.pins)
        self.runs: dict = {}
        self.blocks: dict = {}
        self.labels: list = []  # (role, text, x, y)

    # -- geometry functions -----------------------------------------------------------
    def band_y(self, band: str, w: float, off: float = 0.0) -> tuple:
        """y extent of a device of width w in a band, starting `off` beyond the gap's edge."""
        B = self.B
        return (B.gn + off, B.gn + off + w) if band == "n" else (-B.gp - off - w, -B.gp - off)

    def diff(self, band: str, x0: float, x1: float, w: float, off: float = 0.0):
        """Diffusion only: each island's implants are one rectangle per band (rows_and_ring),
        so neighbouring devices' implants neither notch nor come closer than their spacing."""
        y0, y1 = self.band_y(band, w, off)
        self.pen.rect("diff", x0, y0, x1, y1)

    def supply_column(self, band: str, xc: float, w: float, keep: tuple | None = None):
        """A supply contact column and its met1 to the rail (up to the p-tap, down to the n-tap);
        keep: where the gap's met1 lies, which the column's met1 stays out of."""
        y0, y1 = self.band_y(band, w)
        m0, m1 = self.pen.sd_column(xc, y0, y1, keep_out=keep or self.gap_keep)
        hw = self.t.m1_col / 2
        if band == "n":
            self.pen.rect("m1", xc - hw, m0, xc + hw, self.B.ptap[1])
        else:
            self.pen.rect("m1", xc - hw, self.B.ntap[0], xc + hw, m1)

    def cross_column(self, xc: float, wn: float, wp: float) -> tuple:
        """Drain contacts in both bands under local strips, joined through the gap by met1 that
        lands on one local cut at each strip's gap end: met1 only where the strips cannot go
        (the gap holds other nets' local pads), so the node carries little wiring. (y0, y1) of
        the met1."""
        t, r, pen = self.t, self.r, self.pen
        yn0, yn1 = self.band_y("n", wn)
        yp0, yp1 = self.band_y("p", wp)
        if not t.has("local"):
            a = pen.sd_column(xc, yn0, yn1)
            b = pen.sd_column(xc, yp0, yp1)
            pen.rect("m1", xc - t.m1_col / 2, b[0], xc + t.m1_col / 2, a[1])
            return (b[0], a[1])
        n0, _ = pen.sd_column(xc, yn0, yn1, metal=False)
        _, p1 = pen.sd_column(xc, yp0, yp1, metal=False)
        lc = r["local_cut"]
        yn, yp = n0 + lc / 2, p1 - lc / 2
        for y in (yn, yp):
            self.dw.square(t.ly["local_cut"], xc, y, lc)
        e2, e1 = r["m1_enc_local_cut2"], r["m1_enc_local_cut"]
        hw = lc / 2 + e1
        y0, y1 = yp - lc / 2 - e2, yn + lc / 2 + e2
        pen.rect("m1", xc - hw, y0, xc + hw, y1)
        return (y0, y1)

    def gate(self, x0: float, l: float, y0: float, y1: float):
        self.pen.rect("poly", x0, y0, x0 + l, y1)

    # -- parts ------------------------------------------------------------------------
    def stage(self, x0: float, name: str, inp: str, out: str) -> dict:
        """One stage with its left diffusion edge at x0. Returns x of its parts."""
        t, r, s, B, pen = self.t, self.r, self.sz, self.B, self.pen
        ext, c = r["gate_ext"], r["cont"]
        stack = t.stack_jog
        # the switch gates' pads sit on their gates in the gap, beside the starvers' end caps
        stack = max(stack, t.up(t.pad_w / 2 - s.lsw / 2 + r["poly_space"]))
        gl1 = x0 + t.sd_end
        gl2 = gl1 + s.lsw + stack
        xc1 = gl2 + s.lst + t.sd_in / 2
        gl3 = gl2 + s.lst + t.sd_in
        gl4 = gl3 + s.lst + stack
        x1 = gl4 + s.lsw + t.sd_end
        xc0 = gl1 - r["cont_gate"] - c / 2
        xc2 = gl4 + s.lsw + r["cont_gate"] + c / 2
        # The starvers' diffusion starts gate_ext beyond the gap's edge, so their gates' end caps
        # stay out of the gap (mid's and the tap's contacts lie there); the switches' diffusion
        # runs from the drain to poly_diff short of the starver's end cap, which leaves each
        # switch its sd_ext of stack diffusion over its whole width.
        so = ext
        if min(s.wn, s.wp) <= so:
            raise InputError("stage", "a switch no wider than the starver's offset", f"> {so:g} um")
        for band, wsw, wst in (("n", s.wn, s.wns), ("p", s.wp, s.wps)):
            self.diff(band, x0, gl2 - r["poly_diff"], wsw)
            self.diff(band, gl3 + s.lst + r["poly_diff"], x1, wsw)
            self.diff(band, gl2 - r["sd_ext"], gl3 + s.lst + r["sd_ext"], wst, so)
            y0, y1 = self.band_y(band, wst, so)
            m0, m1 = self.pen.sd_column(xc1, y0, y1)
            hw = t.m1_col / 2
            if band == "n":
                pen.rect("m1", xc1 - hw, m0, xc1 + hw, B.ptap[1])
            else:
                pen.rect("m1", xc1 - hw, B.ntap[0], xc1 + hw, m1)
        # switch gates through both bands, contacts in the gap
        ylo, yhi = -B.gp - s.wp - ext, B.gn + s.wn + ext
        for gl in (gl1, gl4):
            self.gate(gl, s.lsw, ylo, yhi)
        xg1, xg4 = gl1 + s.lsw / 2, gl4 + s.lsw / 2
        pen.gate_pad(xg1, s.lsw, xg1, 0.0, "local")
        # mid lands left of the second switch's pad (local between them), clear of the output
        # column's via landing
        pen.gate_pad(xg4, s.lsw, xg4, 0.0, "local")
        small = t.up(r["local_cut"] + 2 * r["m1_enc_local_cut"])
        x4 = -t.up(-(xc2 - t.via_m1[0] / 2 - r["m1_space"] - small / 2))
        x4 = min(x4, xg4)
        # mid runs above the gap's centre line, off the first switch's contact (the tap's)
        ym = self.y_mid
        lc = r["local_cut"]
        pen.rect("local", x4 - c / 2, -c / 2, xg4, c / 2)
        pen.rect("local", x4 - c / 2, -c / 2, x4 + c / 2, ym + lc / 2)
        pen.land_at(x4, ym, joined=True)
        # starver gates: each band's pair contacted beyond the band, straight onto its rail
        col_clear = t.m1_col / 2 + r["m1_space"] + t.land[0] / 2
        for band, w, y_rail in (("n", s.wns, B.y_vctrl), ("p", s.wps, B.y_vbp)):
            y0, y1 = self.band_y(band, w, so)
            for gl, side in ((gl2, -1), (gl3, +1)):
                xg = gl + s.lst / 2
                xp = xc1 + side * col_clear
                xp = t.up(xp) if side > 0 else -t.up(-xp)
                if band == "n":
                    self.gate(gl, s.lst, y0 - ext, y_rail)
                else:
                    self.gate(gl, s.lst, y_rail, y1 + ext)
                pen.gate_pad(xg, s.lst, xp, y_rail, "m2")
        # mid: the first inverter's drains, to the second's gate
        m = self.cross_column(xc0, s.wn, s.wp)
        pen.hwire("m1", xc0, x4, ym, r["m1_w"])
        self.label("m1", f"{name}_mid", xc0, ym)
        # output: drains through the gap, a via onto the tap's met2 run
        # output: drains through the gap, a via onto the tap's met2 run
        self.cross_column(xc2, s.wn, s.wp)
        pen.via1(xc2, 0.0)
        return {"x0": x0, "x1": x1, "xg1": xg1, "xc0": xc0, "xc1": xc1, "xc2": xc2, "xg4": xg4,
                "gates": (gl1, gl2, gl3, gl4), "inp": inp, "out": out, "name": name}

    def label(self, role: str, text: str, x: float, y: float):
        self.labels.append((role, text, x, y))

    def drop_to_input(self, st: dict, x_from: float, net: str):
        """The tap's met2 run from x_from to the stage's input: a via and a local cut left of
        the stage, then local under the mid column to the input gate's pad."""
        t, r, pen = self.t, self.r, self.pen
        xd = st["xc0"] - t.m1_col / 2 - r["m1_space"] - t.land[0] / 2 - 0.3
        xd = -t.up(-xd)
        pen.hwire("m2", x_from, xd, 0.0)
        pen.land_at(xd, 0.0, via=True)
        c = r["cont"]
        pen.rect("local", xd - c / 2, -c / 2, st["xg1"], c / 2)
        self.label("m2", net, (x_from + xd) / 2, 0.0)
        self.runs[net] = (min(x_from, xd), max(x_from, xd))
        return xd

    def bank(self, x0: float, seg: tuple, feeds: dict) -> dict:
        """Four one-buffer strips [supply | gate | output]; feeds: j -> where gate j takes its
        contact: 'gap' (met1 from the left along the gap: n2's route), 'gapm2' (a via from the
        tap's met2 run over the gap: the buffer on a), 'top' (track T1: n1), 'bottom' (track
        B1: n3). A gap pad sits on its gate with local out to a landing over the supply column
        (whose met1 keeps out of the gap); a top or bottom pad leans right, past the supply
        column that runs to its rail. Returns the landings by j."""
        t, r, s, B, pen = self.t, self.r, self.sz, self.B, self.pen
        ext, c = r["gate_ext"], r["cont"]
        name, _b, subs = seg
        w = 2 * t.sd_end + s.lb
        pads = {}
        g2c = r["cont_gate"] + c / 2 + s.lb / 2  # gate centre to a contact column's centre
        col = r["local_cut"] + 2 * r["m1_enc_local_cut"]  # the output column's met1 width
        off = t.up(t.m1_col / 2 + r["m1_space"] + t.land[0] / 2 - g2c)
        order = sorted(feeds, key=lambda j: ("gap", "gapm2", "top", "bottom").index(feeds[j]))
        x, prev = x0, None  # prev: (output column x, landing x, where, diffusion right edge)
        for j in order:
            where = feeds[j]
            if prev is not None:
                x = prev[3] + r["diff_space"]
                if where in ("gap", "gapm2"):  # this landing (over the supply) clear of the last output
                    need = prev[0] + col / 2 + r["m1_space"] + t.land[0] / 2 - (t.sd_end - g2c + s.lb / 2)
                    x = max(x, need)
                if prev[2] in ("top", "bottom"):  # the last landing clear of this supply column
                    need = prev[1] + t.land[0] / 2 + r["m1_space"] + t.m1_col / 2 - (t.sd_end - g2c + s.lb / 2)
                    x = max(x, need)
                x = t.up(x)
            gl = x + t.sd_end
            xg = gl + s.lb / 2
            xs_, xo = xg - g2c, xg + g2c
            self.diff("n", x, x + w, s.wbn)
            self.diff("p", x, x + w, s.wbp)
            self.supply_column("n", xs_, s.wbn)
            self.supply_column("p", xs_, s.wbp)
            y = {"gap": 0.0, "gapm2": 0.0, "top": B.t1, "bottom": B.b1}[where]
            ylo = min(-B.gp - s.wbp - ext, y - t.pad_h / 2)
            yhi = max(B.gn + s.wbn + ext, y + t.pad_h / 2)
            self.gate(gl, s.lb, ylo, yhi)
            if where in ("gap", "gapm2"):
                xp = xs_
                pen.gate_pad(xg, s.lb, xg, 0.0, "local")
                pen.rect("local", xp - c / 2, -c / 2, xg, c / 2)
                pen.land_at(xp, 0.0, via=(where == "gapm2"), joined=(where == "gap"))
            else:
                xp = xg + off
                pen.gate_pad(xg, s.lb, xp, y, "m2")
            pads[j] = (xp, y)
            self.cross_column(xo, s.wbn, s.wbp)
            net = subs[j]
            if net in self.out_pins:
                hw = col / 2
                pen.rect("m1_pin", xo - hw, -B.gp, xo + hw, B.gn)
                self.pin_labels.append(("m1_pin", net, xo, 0.0))
            else:
                self.label("m1", net, xo, 0.0)
            prev = (xo, xp, where, x + w)
        return {"x0": x0, "x1": prev[3], "pads": pads}

    def res_pass(self, x: float, parts: list) -> list:
        """A vertical pass of resistor bodies and heads at x (centre), parts bottom-up as
        ('head', y0[, y_land]) / ('body', y0, y1). A head is its contact under a local strip;
        y_land puts a local cut and a met1 landing on it there (only where a route leaves: met1
        along the whole head is wiring on the net). Returns head boxes (y0, y1) in order."""
        t, r, s, pen = self.t, self.r, self.sz, self.pen
        w = s.rw
        H = r["res_head"]
        heads = []
        for p in parts:
            if p[0] == "head":
                y0 = p[1]
                pen.rect("poly", x - w / 2, y0, x + w / 2, y0 + H)
                sw, sl = r["res_slot_w"], r["res_slot_l"]
                yc = y0 + H / 2
                self.dw.rect(t.ly["cont"], x - sw / 2, yc - sl / 2, x + sw / 2, yc + sl / 2)
                lw = max(sw, r["local_w"]) / 2
                pen.rect("local", x - lw, y0, x + lw, y0 + H)
                if len(p) > 2 and p[2] is not None:
                    yl = p[2]
                    if not y0 + t.land[1] / 2 - 1e-9 <= yl <= y0 + H - t.land[1] / 2 + 1e-9:
                        raise InputError("line tile", f"landing at {yl:g} um off its head ({y0:g} .. {y0 + H:g})", "")
                    pen.land_at(x, yl)
                heads.append((y0, y0 + H))
            else:
                pen.rect("poly", x - w / 2, p[1], x + w / 2, p[2])
                pen.rect("res_body", x - w / 2, p[1], x + w / 2, p[2])
        return heads

    def block(self, x0: float, ending: tuple | None, starting: tuple | None) -> dict:
        """The string block at a line node: passes [P3 A' A B] left to right (x0: the first
        pass's left poly edge). The node's one head sits on pass A, centred on the gap, with R3
        of the segment ending here below it and R0 of the one starting here above it, so the
        tap net carries a single head and no riser. Above: n1's head (A's top, joined to B's);
        B runs down R1, n2 (its head at the gap's height), R2, n3 (bottom head). R3 comes up
        from the previous segment's n3 on P3, turns, comes down A' and turns into A: three
        series pieces, one R3 in LVS."""
        t, r, s, B, pen = self.t, self.r, self.sz, self.B, self.pen
        H, w = r["res_head"], s.rw
        pitch = w + r["res_space"]
        R0, R1, R2, R3 = s.rls
        yt = B.block_top
        yb = round(yt - (3 * H + R1 + R2), 6)  # pass B's bottom
        names = (["P3", "A2"] if ending else []) + ["A"] + (["B"] if starting else [])
        # A's neighbours keep res_iso from it, not the minimum: their heads lie beside the tap
        # head (R3's turn, n2), and at the minimum spacing each coupled ~0.4 fF onto the tap
        xs, x = {}, x0 + w / 2
        for k, n in enumerate(names):
            if k:
                x += pitch if "A" not in (n, names[k - 1]) else w + r.get("res_iso", r["res_space"])
            xs[n] = round(x, 6)
        out = {"xs": xs}
        c = r["cont"]
        lw = max(r["res_slot_w"], r["local_w"]) / 2

        def bridge(a, b, y0):
            pen.rect("local", xs[a] - lw, y0 + H / 2 - c / 2, xs[b] + lw, y0 + H / 2 + c / 2)

        parts = []
        y_lo = -H / 2
        if ending:
            r3a, r3c, r3b = r3_pieces(t, R3)  # P3 (down from the turn), A2 (up to it), A (below the tap head)
            yx = round(-H / 2 - r3b - H, 6)  # A's and A2's bottom turn
            y_turn = round(yx + H + r3c, 6)  # A2's and P3's top turn
            y_p3 = round(y_turn - r3a - H, 6)
            parts += [("head", yx), ("body", yx + H, -H / 2)]
            self.res_pass(xs["A2"], [("head", yx), ("body", yx + H, y_turn), ("head", y_turn)])
            self.res_pass(xs["P3"], [("head", y_p3, B.b1), ("body", y_p3 + H, y_turn), ("head", y_turn)])
            bridge("P3", "A2", y_turn)
            bridge("A2", "A", yx)
            y_lo = min(yx, y_p3)
        parts += [("head", -H / 2, 0.0)]
        y_hi = H / 2
        if starting:
            parts += [("body", H / 2, H / 2 + R0), ("head", yt - H)]
            y_lo = min(y_lo, yb)
            y_n2 = yt - H - R1 - H
            self.res_pass(xs["B"], [("head", yb, B.b1), ("body", yb + H, y_n2), ("head", y_n2, self.y_n2r),
                                    ("body", y_n2 + H, yt - H), ("head", yt - H, B.t1)])
            if abs(yb + H + R2 - y_n2) > 1e-6 or abs(H / 2 + R0 + H - yt) > 1e-6:
                raise InputError("interp.rls", "the string's passes do not close", "")
            if not y_n2 + t.land[1] / 2 <= self.y_n2r <= y_n2 + H - t.land[1] / 2:
                raise InputError("line tile", f"n2's head ({y_n2:g} um up) misses its route at {self.y_n2r:g} um", "")
            bridge("A", "B", yt - H)
            y_hi = yt
        self.res_pass(xs["A"], parts)
        xl = min(xs.values()) - w / 2
        xr = max(xs.values()) + w / 2
        e = r["res_mark_enc"]
        xm1 = max(xr + e, xl - e + r["res_mark_min_w"])
        pen.rect("res_marks", xl - e, y_lo - e, xm1, y_hi + e)
        # its p implant runs on into the p-taps' above and below, so they neither notch nor sit
        # too close
        pen.rect("pimp", xl - e, y_hi + e, xm1, B.ptap[0])
        pen.rect("pimp", xl - e, B.ring_bot[1], xm1, y_lo - e)
        out["x1"] = xr
        return out

    def bias_resistors(self, x0: float) -> dict:
        """The bias's two resistors as one block of vertical passes (x0: the first pass's left
        poly edge): RF, the floor (vdd -> vbn), in an odd number of equal passes turned by local
        bridges at the heads, from its bottom head landed on the vdd rail up to a top head that
        takes vbn in met2 to MNB's drain column (``vbn_tap``); then RV, the degeneration (vs ->
        vss), in an odd number of equal passes whose last top head is vss and whose first bottom
        head carries vs up in met1 to MNV's source column. Equal pieces: netgen adds them into
        one resistor of the schematic's length."""
        t, r, s, B, pen = self.t, self.r, self.sz, self.B, self.pen
        H = r["res_head"]
        (w, rfl), (_, rvl) = s.bias["RF"], s.bias["RV"]
        if abs(s.bias["RV"][0] - w) > 1e-9:
            raise InputError("bias", "RV and RF of different widths", "one width: one block of passes")
        pitch = w + r["res_space"]
        y_bot = t.up(B.ring_bot[1] + r["res_diff"])
        y_top_max = B.ptap[0] - r["res_diff"]
        body_max = y_top_max - y_bot - 2 * H
        n = next((k for k in range(1, 61, 2) if rfl / k <= body_max + 1e-9
                  and abs(round(rfl / k / t.g) * t.g - rfl / k) < 1e-6), None)
        if n is None:
            raise InputError("bias.rfl", f"{rfl:g} um in no odd number of grid-exact passes of <= {body_max:g} um",
                             "a length that divides into equal passes")
        body = round(rfl / n, 6)
        y_t = round(y_bot + H + body, 6)  # the passes' top heads
        y_vdd = round((B.ntap[0] + B.ntap[1]) / 2, 6)
        if not y_bot + t.land[1] / 2 <= y_vdd <= y_bot + H - t.land[1] / 2:
            raise InputError("line tile", "RF's bottom head misses the vdd rail", "")
        c = r["cont"]
        lw = max(r["res_slot_w"], r["local_w"]) / 2
        y_land_top = round(y_t + H / 2, 6)
        xs = [round(x0 + w / 2 + k * pitch, 6) for k in range(n + 1)]
        for k in range(n):
            parts = [("head", y_bot, y_vdd if k == 0 else None), ("body", y_bot + H, y_t),
                     ("head", y_t, y_land_top if k == n - 1 else None)]
            self.res_pass(xs[k], parts)
            if k + 1 < n:  # the turn: top heads after an even pass, bottom heads after an odd one
                yh = y_t if k % 2 == 0 else y_bot
                pen.rect("local", xs[k] - lw, yh + H / 2 - c / 2, xs[k + 1] + lw, yh + H / 2 + c / 2)
        pen.via1(xs[n - 1], y_land_top, m1=False)  # vbn leaves in met2 (bias draws the run)
        self.vbn_tap = (xs[n - 1], y_land_top)
        hw = t.m1_col / 2
        # RV: right of RF, in an odd number of equal passes whose top heads sit as high as the
        # p-tap allows; its last pass's top head is vss (met1 up to the rail), its first pass's
        # bottom head vs, which leaves in met1 up to MNV's source column below the top heads
        y_tr = -t.up(-(y_top_max - H))
        m = next((k for k in range(1, 31, 2) if y_tr - rvl / k - H >= y_bot - 1e-9
                  and abs(round(rvl / k / t.g) * t.g - rvl / k) < 1e-6), None)
        if m is None:
            raise InputError("bias.rvl", f"{rvl:g} um in no odd number of grid-exact passes", "another length")
        rb = round(rvl / m, 6)
        y_rb = round(y_tr - rb - H, 6)
        y_vs = round(y_rb + H / 2, 6)
        y_land_rv = round(y_tr + H / 2, 6)
        xv = [round(xs[n] + k * pitch, 6) for k in range(m)]
        for k in range(m):
            self.res_pass(xv[k], [("head", y_rb, y_vs if k == 0 else None), ("body", y_rb + H, y_tr),
                                  ("head", y_tr, y_land_rv if k == m - 1 else None)])
            if k + 1 < m:
                yh = y_tr if k % 2 == 0 else y_rb
                pen.rect("local", xv[k] - lw, yh + H / 2 - c / 2, xv[k + 1] + lw, yh + H / 2 + c / 2)
        xr = xv[-1]
        pen.rect("m1", xr - hw, y_land_rv, xr + hw, B.ptap[1])
        self.rv_top = y_tr  # vs's met1 keeps below RV's top head
        xl, xrr = xs[0] - w / 2, xr + w / 2
        e = r["res_mark_enc"]
        xm1 = max(xrr + e, xl - e + r["res_mark_min_w"])
        y_lo, y_hi = min(y_bot, y_rb) - e, max(y_t, y_tr) + H + e
        pen.rect("res_marks", xl - e, y_lo, xm1, y_hi)
        pen.rect("pimp", xl - e, y_hi, xm1, B.ptap[0])
        pen.rect("pimp", xl - e, B.ring_bot[1], xm1, y_lo)
        # and back to the ring's left side, whose p implant would leave a sliver between them
        pen.rect("pimp", self.xL, B.ring_bot[0], xl - e, B.ptap[1])
        return {"x1": xrr, "x_vs": xv[0], "y_vs": y_vs, "n_rf": n, "n_rv": m}

    def bias_column(self, x0: float, n_dev: str, p_dev: str) -> dict:
        """An NMOS above a PMOS in one strip [source | gate | drain], drains joined through the
        gap (cross_column). Returns where its parts lie."""
        t, r, B = self.t, self.r, self.B
        c = r["cont"]
        (wn, ln), (wp, lp) = self.sz.bias[n_dev], self.sz.bias[p_dev]
        l = max(ln, lp)
        gl = x0 + t.sd_end
        xs_ = gl - r["cont_gate"] - c / 2
        xd = gl + l + r["cont_gate"] + c / 2
        x1 = gl + l + t.sd_end
        self.diff("n", x0, x1, wn)
        self.diff("p", x0, x1, wp)
        xg = gl + l / 2
        yn0, yn1 = self.band_y("n", wn)
        yp0, yp1 = self.band_y("p", wp)
        m0, m1 = self.cross_column(xd, wn, wp)
        off = t.up(t.m1_col / 2 + r["m1_space"] + t.land[0] / 2)
        return {"x0": x0, "x1": x1, "xs": xs_, "xd": xd, "xg": xg, "ln": ln, "lp": lp, "yn": (yn0, yn1),
                "yp": (yp0, yp1), "m": (m0, m1), "off": off, "wn": wn, "wp": wp}

    def bias(self, x0: float) -> dict:
        """The control law (retap.cells.starved, vi): [RF RV] [MNV | MPA] [MNB | MPM] [MNM | MPB]
        [MCN | MCP]. The rail above the N band is vctrl (a stub from the left edge to MNV's gate)
        then vbn (MNB's diode, MNM's gate, the capacitor and on to the stages' NMOS starvers); the
        rail below the P band is va (MPA's diode, MPM's gate) then vbp (MPB's diode,
        the capacitor and on to the stages' PMOS starvers). Returns x0/x1 of the transistors'
        island (one n-well with stage 1)."""
        t, r, B, pen = self.t, self.r, self.B, self.pen
        ext = r["gate_ext"]
        hw = t.m1_col / 2
        res = self.bias_resistors(x0)
        grown = max(0.0, (r["res_mark_min_w"] - self.sz.rw) / 2 - r["res_mark_enc"])
        gap_in = self.gap_in

        def gates(col, n_pad_x, p_pad_x):
            self.gate(col["xg"] - col["ln"] / 2, col["ln"], col["yn"][0] - ext, B.y_vctrl + t.pad_h / 2)
            self.gate(col["xg"] - col["lp"] / 2, col["lp"], B.y_vbp - t.pad_h / 2, col["yp"][1] + ext)
            pen.gate_pad(col["xg"], col["ln"], n_pad_x, B.y_vctrl, "m2")
            pen.gate_pad(col["xg"], col["lp"], p_pad_x, B.y_vbp, "m2")

        # A: MNV (vctrl over RV) and MPA (the va diode)
        xa = t.up(res["x1"] + max(r["res_ndiff"], r["res_poly"]) + grown + 0.15)
        a = self.bias_column(xa, "MNV", "MPA")
        mv0, mv1 = pen.sd_column(a["xs"], *a["yn"], keep_out=self.gap_keep)
        y_vs = t.up((mv0 + mv1) / 2)
        if y_vs + hw + r["m1_space"] + t.land[1] / 2 > self.rv_top + r["res_head"] / 2:
            raise InputError("line tile", "vs's route reaches RV's top head", "a shorter RV or a narrower MNV")
        pen.rect("m1", res["x_vs"] - hw, min(res["y_vs"], y_vs - hw), res["x_vs"] + hw, max(res["y_vs"], y_vs + hw))
        pen.rect("m1", res["x_vs"] - hw, y_vs - hw, a["xs"] + hw, y_vs + hw)
        self.label("m1", "BIAS_vs", a["xs"], y_vs)
        self.supply_column("p", a["xs"], a["wp"])
        x_vctrl = a["xs"] + a["off"]
        gates(a, x_vctrl, a["xd"])
        pen.rect("m1", a["xd"] - hw, B.y_vbp, a["xd"] + hw, a["m"][1])  # the diode: drain to its gate's pad
        self.label("m1", "BIAS_va", a["xd"], 0.0)
        # B: MNB (the vbn diode) and MPM (va's copy into it)
        b = self.bias_column(t.up(a["x1"] + gap_in), "MNB", "MPM")
        self.supply_column("n", b["xs"], b["wn"])
        self.supply_column("p", b["xs"], b["wp"])
        x_va = b["xs"] + b["off"]
        gates(b, b["xd"], x_va)
        pen.rect("m1", b["xd"] - hw, b["m"][0], b["xd"] + hw, B.y_vctrl)
        self.label("m1", "vbn", b["xd"], 0.0)
        xf, yf = self.vbn_tap  # RF's floor current into vbn: met2 over the resistors and column A
        if not b["m"][0] < yf < B.y_vctrl:
            raise InputError("line tile", "RF's vbn head beside MNB's drain column", "")
        pen.hwire("m2", xf, b["xd"], yf)
        pen.via1(b["xd"], yf)
        # C: MNM (vbn's copy) and MPB (the vbp diode)
        cc = self.bias_column(t.up(b["x1"] + gap_in), "MNM", "MPB")
        self.supply_column("n", cc["xs"], cc["wn"])
        self.supply_column("p", cc["xs"], cc["wp"])
        x_vbp = cc["xd"]
        gates(cc, cc["xs"] + cc["off"], x_vbp)
        pen.rect("m1", cc["xd"] - hw, B.y_vbp, cc["xd"] + hw, cc["m"][1])
        self.label("m1", "vbp", cc["xd"], 0.0)
        # D: the MOS capacitors, gates on the rails, sources and drains on the supplies
        x0c = t.up(cc["x1"] + gap_in)
        (wcn, lcn), (wcp, lcp) = self.sz.bias["MCN"], self.sz.bias["MCP"]
        l = max(lcn, lcp)
        c = r["cont"]
        gl = x0c + t.sd_end
        xs_, xd = gl - r["cont_gate"] - c / 2, gl + l + r["cont_gate"] + c / 2
        x1 = gl + l + t.sd_end
        xg = gl + l / 2
        self.diff("n", x0c, x1, wcn)
        self.diff("p", x0c, x1, wcp)
        for xc in (xs_, xd):
            self.supply_column("n", xc, wcn)
            self.supply_column("p", xc, wcp)
        yn0, _ = self.band_y("n", wcn)
        _, yp1 = self.band_y("p", wcp)
        self.gate(xg - lcn / 2, lcn, yn0 - ext, B.y_vctrl + t.pad_h / 2)
        self.gate(xg - lcp / 2, lcp, B.y_vbp - t.pad_h / 2, yp1 + ext)
        pen.gate_pad(xg, lcn, xg, B.y_vctrl, "m2")
        pen.gate_pad(xg, lcp, xg, B.y_vbp, "m2")
        # the rails' splits: vctrl | vbn above, va | vbp below
        self.rail_split = {"upper": (x_vctrl, b["xd"]), "lower": (x_va, x_vbp)}
        return {"x0": xa, "x1": x1}

    # -- the row ----------------------------------------------------------------------
    def draw(self) -> Line:
        t, r, B, pen, s = self.t, self.r, self.B, self.pen, self.sz
        self.pin_labels = []
        ch = self.ch
        ends = {b: (name, a, subs) for a, (name, b, subs) in ch.segs.items()}
        margin = t.up(max(r["diff_space"] + 2 * r["imp_enc"], r["well_enc_pdiff"] + r["well_space_ptap"] + 0.2,
                          2 * r["imp_enc"] + r["imp_space"]))
        gap_in = t.up(t.m1_col / 2 + r["m1_space"] + t.land[0] + r["m1_space"] + t.m1_col / 2 + 0.3)
        gap_in = self.gap_in = max(gap_in, r["diff_space"])
        # the bias's resistor block keeps its spacing from the ring's left side
        self.xL = -margin
        bias = self.bias(t.up(max(0.0, -margin + r["res_diff"] + r["res_mark_enc"])))
        island0 = bias["x0"]
        x = bias["x1"] + gap_in
        stages, prev = [], None
        x_inp_from = -margin
        out = Line(self.dw, self.cell.name, (0, 0, 0, 0), bands=B)
        next_n3 = None  # x where the last segment's n3 left its block (track B1)
        for k, (name, a_node, b_node) in enumerate(ch.stages):
            if prev is not None:
                blk = self.block(x, ends.get(a_node), ch.segs.get(a_node))
                xs = blk["xs"]
                self.blocks[a_node] = dict(xs)
                pen.via1(xs["A"], 0.0, m1=False)  # the node's head, under the tap's met2 run
                if "P3" in xs:  # the last segment's n3 comes in on track B1
                    pen.via1(xs["P3"], B.b1, m1=False)
                    pen.hwire("m2", next_n3, xs["P3"], B.b1)
                # Magic re-creates the resistor implant grown to its minimum width around a lone
                # pass (rpm_generate: grow-min rpm.1a), so a pass reaches that much further
                grown = max(0.0, (r["res_mark_min_w"] - s.rw) / 2 - r["res_mark_enc"])
                x = t.up(blk["x1"] + max(r["res_ndiff"], r["res_poly"]) + grown + 0.15)
                x_from = prev["xc2"]
                seg = ch.segs.get(a_node)
                island0 = x
                if seg is not None:
                    bk = self.bank(x, seg, {0: "gapm2", 1: "top", 2: "gap", 3: "bottom"})
                    pads = bk["pads"]
                    # a: its buffer's landing has a via up to the tap's run passing over it
                    # n1: track T1 from B's top head
                    pen.via1(xs["B"], B.t1, m1=False)
                    pen.hwire("m2", xs["B"], pads[1][0], B.t1)
                    # n2: met1 from B's middle head below the tap's run, up to the gap's centre
                    # only just before its buffer
                    xj = bk["x0"] - self.jog_in
                    pen.hwire("m1", xs["B"], xj, self.y_n2r, r["m1_w"])
                    pen.vwire("m1", xj, self.y_n2r, 0.0, r["m1_w"])
                    pen.hwire("m1", xj, pads[2][0], 0.0, r["m1_w"])
                    # n3: track B1 to its buffer and on to the next block's P3
                    pen.via1(xs["B"], B.b1, m1=False)
                    pen.hwire("m2", xs["B"], pads[3][0], B.b1)
                    next_n3 = xs["B"]
                    sname = seg[0]
                    for j, role in ((1, "m2"), (2, "m1"), (3, "m2")):
                        self.label(role, f"{sname}_n{j}", *pads[j])
                    x = bk["x1"] + gap_in
                st = self.stage(x, name, a_node, b_node)
                self.drop_to_input(st, x_from, a_node)
                if a_node in self.out_pins:
                    self.pin_labels.append(("m2_pin", a_node, (x_from + st["x0"]) / 2, 0.0))
            else:
                st = self.stage(x, name, a_node, b_node)
                self.drop_to_input(st, x_inp_from, a_node)
                self.pin_labels.append(("m2_pin", a_node, x_inp_from + 0.3, 0.0))
            self.wells.append((island0, st["x1"]))
            out.tiles.append(st)
            stages.append(st)
            prev = st
            # the band's p implant keeps its spacing from the string's (res_mark_enc past the poly)
            # (and the string keeps res_ndiff from this stage's n+ with Magic's grown implant)
            grown = max(0.0, (r["res_mark_min_w"] - s.rw) / 2 - r["res_mark_enc"])
            x = t.up(st["x1"] + max(r["res_ndiff"] + grown, r["imp_enc"] + r["res_mark_enc"] + r["imp_space"]))
        # the block at the line's last node: R3 of the last segment only
        last = ch.stages[-1][2]
        if last in ends:
            blk = self.block(x, ends[last], None)
            xs = blk["xs"]
            self.blocks[last] = dict(xs)
            pen.via1(xs["P3"], B.b1, m1=False)
            pen.hwire("m2", next_n3, xs["P3"], B.b1)
            pen.via1(xs["A"], 0.0, m1=False)
            pen.hwire("m2", prev["xc2"], xs["A"], 0.0)
            self.label("m2", last, xs["A"], 0.0)
            self.runs[last] = (prev["xc2"], xs["A"])
            x_end = blk["x1"]
        else:
            x_end = prev["x1"]
        xL, xR = -margin, t.up(x_end + max(margin, r["res_diff"] + 0.1, r["res_mark_enc"] + r["imp_space"] + r["imp_enc"]))
        self.rows_and_ring(xL, xR)
        for role, text, lx, ly in self.labels:
            pen.label(role + "_label", text, lx, ly)
        for role, text, lx, ly in self.pin_labels:
            if role == "m2_pin":
                pen.rect("m2_pin", lx - 0.1, ly - t.track / 2, lx + 0.1, ly + t.track / 2)
            pen.label(role, text, lx, ly)
        out.ring_box = (xL - r["tap_w"], B.ring_bot[0], xR + r["tap_w"], B.ptap[1])
        out.runs, out.blocks = dict(self.runs), dict(self.blocks)
        out.pitch = round(stages[3]["x0"] - stages[2]["x0"], 6) if len(stages) > 3 else 0.0
        out.tile_box = (stages[2]["x0"], B.ring_bot[0], stages[3]["x0"], B.ptap[1]) if len(stages) > 3 else None
        return out

    def rows_and_ring(self, xL: float, xR: float):
        t, r, B, pen = self.t, self.r, self.B, self.pen
        e = r["well_enc_pdiff"]
        ie = r["imp_enc"]
        for x0, x1 in self.wells:
            pen.rect("well", x0 - e, B.well_bot, x1 + e, -B.gp + e)
            pen.rect("nimp", x0 - ie, B.gn - ie, x1 + ie, B.n_top + ie)
            pen.rect("pimp", x0 - ie, B.p_bot - ie, x1 + ie, -B.gp + ie)
            pen.tap("n", x0, B.ntap[0], x1, B.ntap[1])
        # rails: vdd on the n-taps, vss on the p-tap (the ring's top side); on met2 above the N
        # band vctrl (the left stub, to the bias) and vbn (on to the stages), below the P band
        # va (the bias's) and vbp (on to the stages)
        pen.rect("m1", xL + r["m1_space"], B.ntap[0], xR - r["m1_space"], B.ntap[1])
        (xu0, xu1), (xl0, xl1) = self.rail_split["upper"], self.rail_split["lower"]
        pen.hwire("m2", xL, xu0, B.y_vctrl)
        pen.hwire("m2", xu1, xR, B.y_vctrl)
        pen.hwire("m2", xL, xl0, B.y_vbp)
        pen.hwire("m2", xl1, xR, B.y_vbp)
        tw = r["tap_w"]
        pen.tap("p", xL, B.ptap[0], xR, B.ptap[1])
        pen.tap("p", xL, B.ring_bot[0], xR, B.ring_bot[1])
        for xa in (xL - tw, xR):
            pen.rect("tap", xa, B.ring_bot[0], xa + tw, B.ptap[1])
            ee = r["imp_enc"]
            pen.rect("pimp", xa - ee, B.ring_bot[0] - ee, xa + tw + ee, B.ptap[1] + ee)
            xc = xa + tw / 2
            c = r["cont"]
            ys = pen.cut_centres(B.ring_bot[1], B.ptap[0], c, r["cont_space"], r["tap_enc_cont"])
            for y in ys:
                self.dw.square(t.ly["cont"], xc, y, c)
            if t.has("local"):
                pen.rect("local", xc - c / 2, B.ring_bot[0], xc + c / 2, B.ptap[1])
                lc = r["local_cut"]
                for y in pen.cut_centres(B.ring_bot[0], B.ptap[1], lc, r["local_cut_space"], 0.05):
                    self.dw.square(t.ly["local_cut"], xc, y, lc)
            pen.rect("m1", xa, B.ring_bot[0], xa + tw, B.ptap[1])
        pen.rect("m1", xL - tw, B.ptap[0], xR + tw, B.ptap[1])
        pen.rect("m1", xL - tw, B.ring_bot[0], xR + tw, B.ring_bot[1])
        if t.has("local"):
            c = r["cont"]
            for y0, y1 in (B.ptap, B.ring_bot):
                yc = (y0 + y1) / 2
                pen.rect("local", xL - tw, yc - c / 2, xR + tw, yc + c / 2)
        self.supply_straps(xL, xR)
        # pins on the rails
        w = 0.3
        pen.rect("m1_pin", xL, B.ptap[0], xL + w, B.ptap[1])
        self.pin_labels.append(("m1_pin", "vss", xL + w / 2, (B.ptap[0] + B.ptap[1]) / 2))
        xv = xL + r["m1_space"]
        pen.rect("m1_pin", xv, B.ntap[0], xv + w, B.ntap[1])
        self.pin_labels.append(("m1_pin", "vdd", xv + w / 2, (B.ntap[0] + B.ntap[1]) / 2))
        pen.rect("m2_pin", xL, B.y_vctrl - t.track / 2, xL + w, B.y_vctrl + t.track / 2)
        self.pin_labels.append(("m2_pin", "vctrl", xL + w / 2, B.y_vctrl))


    def supply_straps(self, xL: float, xR: float, every: float = 5.0):
        """met3 straps over the two supply rails, joined to them every `every` um by via1 and
        via2 stacks. Why: the rails are one tap wide (met1, ~130 ohm along a 424 um line); with
        the supplies fed at one end the far stages ran 6 % slower (32-tap line at tt, extracted
        with its supply wiring, against the same netlist with its supplies joined). Each strap
        lies over its rail and the DC nets beside it (the vctrl or vbp rail, the starvers' outer
        ends), clear of the switches, the string and its tracks, which carry the taps."""
        t, r, B, pen, s = self.t, self.r, self.B, self.pen, self.sz
        if not (t.has("m3") and t.has("v2")):
            return
        keep = 0.5  # um between a strap and the signal parts it stays off
        top = B.ptap[1]
        bot = t.up(max(B.gn + s.wn + 2 * keep, B.block_top + r["res_diff"] + keep, B.t1 + t.track / 2 + keep))
        lo = -t.up(-(B.ntap[0] - 0.3))
        hi = -t.up(min(B.gp + s.wp + 2 * keep, -B.block_bot + keep, -B.b1 + t.track / 2 + keep))
        v2, v1 = r["v2"], r["v1"]
        pad = t.up(max(v2 + 2 * r["m2_enc_v2_2"], t.via_m2[1]))
        for (y0, y1), yc in (((bot, top), (B.ptap[0] + B.ptap[1]) / 2), ((lo, hi), (B.ntap[0] + B.ntap[1]) / 2)):
            if y1 - y0 < r["m3_w"]:
                y0, y1 = yc - r["m3_w"] / 2, yc + r["m3_w"] / 2
            pen.rect("m3", xL, y0, xR, y1)
            x = xL + every / 2
            while x < xR - every / 4:
                xc = t.up(x)
                self.dw.square(t.ly["v1"], xc, yc, v1)
                self.dw.square(t.ly["v2"], xc, yc, v2)
                pen.rect("m2", xc - pad / 2, yc - pad / 2, xc + pad / 2, yc + pad / 2)
                x += every


def supports(kit, cell: Cell) -> bool:
    """Whether the tile draws this line: a kit with tile data, the starved stage (two inverters,
    one finger each), the resistive segment without its end-buffer resistor."""
    if not kit.tile:
        return False
    try:
        sizes_of(cell)
        chain_of(cell)
    except (InputError, StopIteration, KeyError):
        return False
    return True


def draw_line(kit, cell: Cell) -> Line:
    """The line Cell (retap.cells.line with the starved cell) drawn as one row of tiles."""
    return LineDrawer(kit, cell).draw()
