"""One tile of the compact SG13G2 delay line: a current-starved stage and the interpolator
segment that follows it, drawn as diffusion strips in shared bands.

Bands, top to bottom: ntap edge (vdd) | vbp poly bar + Metal2 rail | PMOS strips (NWell) |
gap (gate heads, output columns, ntap and ptap edges) | NMOS strips | vctrl poly bar + Metal2
rail | ptap stripe (vss) | rppd ladder | ptap edge (vss). Every tile has the same band heights,
so tiles abut into rows whose rails, well and tap edges merge; the row closes the rings.

A strip is [rail contact] starver [bare diffusion] switch [output contact], the switch gate
running into the gap where its head is contacted; the starver gate runs the other way into
the bias bar. P and N strips share x, so one Metal1 column joins the drains and one Metal2
riser joins the gates. Tile-to-tile nets ride two Metal4 tracks (T1: stage input/output,
T2: output/segment end b); Metal3 risers reach them and the buffer gates.

A folded strip ('invf') draws each device as two fingers, rail | S | ps | SW | out | SW | ps | S
| rail, the two ps contacts joined by Metal1 above the switches: half the band height.

Kit-specific in topology (Cont straight to Metal1, rppd with EXTBlock). Device sizes come from
the Cell; the band offsets below are SG13G2 rule values (Cont 0.16, Cnt_c 0.07, Cnt_f 0.11,
Gat_c 0.18, NW_e 0.24, NW_d 0.31, M1_b 0.18 ...) summed with small margins, fixed by the full
DRC deck over a sweep of sizes (tests/test_layout_sg13g2_line.py).
"""
from __future__ import annotations

import functools
import itertools
import math
from dataclasses import dataclass, field

from retap.errors import InputError
from retap.layout.drawing import Drawing

HEAD_NEAR, HEAD_FAR = 0.36, 0.66  # gate head poly, below the strip edge (clears starver endcaps)
BARE = 0.31  # bare diffusion between starver and switch: Act_c past the starver + Gat_d to the jog
COL_GAP = 0.45  # Activ to Activ between columns (Metal1 rail column to output column >= M1_b)
EDGE = 0.4  # tile edge to the first Activ: pSD enclosure at the row ends
RES_SPACE = 0.2  # between rppd rows: poly, head Metal1 and the Metal2 node lines keep their spacing
# between rows whose bodies do not line up: one row's SalBlock (0.2 past its poly, Sal.c) must
# stay 0.2 from the other's head poly (Sal.d); aligned rows' SalBlocks merge over the gap
RES_SPACE_OFFSET = 0.4
TRACK_W = 0.3
LADDER_ROWS = 4  # Bands reserves four rppd rows under the ptap stripe
NODES = ("a", "n1", "n2", "n3", "b")  # the segment's string, a -> b


def _cont_row(a, b, r):
    c, s, enc = r["Cnt_a"], r["Cnt_b"], r["Cnt_c"]
    n = max(1, math.floor((b - a - 2 * enc + s) / (c + s) + 1e-9))
    span = n * c + (n - 1) * s
    g = r["grid"]
    start = a + enc + math.floor((b - a - 2 * enc - span) / 2 / g + 1e-9) * g
    return [round(start + i * (c + s), 6) for i in range(n)]


@dataclass
class Column:
    """One P strip over one N strip. kind 'inv' (starver + switch), 'buf' (switch only),
    'diode' (starver only, drains joined: the bias branch)."""
    kind: str
    p: tuple  # (w, l) per device, outer device first: starver then switch
    n: tuple
    x0: float = 0.0

    def out_h(self, side):
        """Height of the output contact column (the switch finger)."""
        w = (self.p if side == "p" else self.n)[-1][0]
        return w / 2 if self.kind == "invf" else w

    def height(self, side):
        """How far the strip reaches from the gap edge (its band must be this tall)."""
        dev = self.p if side == "p" else self.n
        if self.kind == "invf":
            return max(dev[0][0] / 2, dev[1][0] / 2 + 0.34)  # the ps link runs above the switches
        return max(w for w, _ in dev)

    def xs(self):
        """x of: starver gate left, switch gate left, output contact left, Activ end, head centre."""
        ce, c, cg = 0.07, 0.16, 0.11
        x = ce + c + cg
        if self.kind == "invf":
            # folded: rail | S | ps | SW | out | SW | ps | S | rail, ps contacted both sides
            ls, l = self.p[0][1], self.p[1][1]
            ps_a = x + ls + cg
            g0 = ps_a + c + 0.14  # Activ jog Cnt_c past the ps contacts, then Gat_d to the gate
            xo = g0 + l + cg
            g2 = xo + c + cg
            ps_b = g2 + l + 0.14
            s2 = ps_b + c + cg
            rail2 = s2 + ls + cg
            X = rail2 + c + ce
            return {"s": x, "ls": ls, "g": g0, "l": l, "xo": xo, "X": X, "jx": ps_a + c + ce,
                    "jx2": ps_b - ce, "cx": round(xo - 0.29, 3), "ps": (ps_a, ps_b), "g2": g2,
                    "s2": s2, "rail2": rail2}
        if self.kind == "inv":
            ls, l = self.p[0][1], self.p[1][1]
            g0 = x + ls + BARE
            xo = g0 + l + cg
            jx = x + ls + 0.23
        else:
            ls = l = self.p[0][1]
            g0 = x
            xo = x + l + cg
            jx = None
        X = xo + c + ce
        return {"s": x, "ls": ls, "g": g0, "l": l, "xo": xo, "X": X, "jx": jx, "cx": round(xo - 0.29, 3)}


@dataclass
class Bands:
    """Band positions shared by every tile of a line (y of the P strip edge is 0)."""
    ptop: float  # tallest P strip
    nh: float  # tallest N strip
    res_w: float = 0.5  # rppd width: sets the ladder's row pitch
    res_gaps: tuple = (RES_SPACE,) * (LADDER_ROWS - 1)  # between ladder rows, top-down (LadderPlan.gaps)
    gap: float = 2.9
    y: dict = field(default_factory=dict)

    def __post_init__(self):
        y = self.y
        y["p_edge"], y["n_edge"] = 0.0, -self.gap
        y["p_head"], y["n_head"] = -0.51, -self.gap + 0.51
        y["ntap_gap"] = (-1.05, -0.75)
        y["nwell_bot"] = -1.30
        y["ptap_gap"] = (-1.93, -1.63)
        y["mid"] = -1.30
        y["bar_p"] = self.ptop + 0.33
        y["ntap_top"] = (self.ptop + 0.66, self.ptop + 0.96)
        y["nwell_top"] = self.ptop + 1.21
        nbot = -self.gap - self.nh
        y["n_bot"] = nbot
        y["bar_n"] = nbot - 0.33
        y["vss_stripe"] = (nbot - 0.96, nbot - 0.66)
        y["res_top"] = nbot - 1.52
        y["res_bot"] = y["res_top"] - LADDER_ROWS * self.res_w - sum(self.res_gaps)
        y["ptap_bot"] = (y["res_bot"] - 0.85, y["res_bot"] - 0.55)
        y["T1"] = -self.gap - 0.8  # Metal4 is free over the N band: fixed pitch, any strip height
        y["T2"] = -self.gap - 1.6
        y["via2_n"] = -self.gap + 0.9
        y["bottom"], y["top"] = y["ptap_bot"][0] - 0.03, y["nwell_top"]


@dataclass
class TileInfo:
    name: str
    width: float
    labels: list  # (role, x, y, layer): role 's0'..'s3' on the buffer outputs
    t1: tuple  # (inp piece end x, outp piece start x)
    t2: tuple  # (outp piece end x, b piece start x)


def m2_line(x_head: float, x_riser: float) -> tuple:
    """x extent of a node's Metal2 line from its head via to its riser via: 0.15 past both,
    and at least M2_d's 0.144 um2 at its 0.3 um width."""
    lo, hi = min(x_head, x_riser) - 0.15, max(x_head, x_riser) + 0.15
    grow = max(0.0, 0.5 - (hi - lo)) / 2
    return round(lo - grow, 6), round(hi + grow, 6)


@dataclass
class LadderPlan:
    """The interpolator string folded into the ladder's rows (top-down, the string running left
    to right on even rows, right to left on odd ones). A resistor longer than a row is cut into
    pieces on neighbouring rows, joined by the row-turn strap (the LVS deck merges resistors in
    series, so the pieces compare as one); resistors that share a row share the head between
    them (one contact between two salicide blocks, ``mid`` long)."""
    rows: list  # per row, in string order: [(resistor index, body length), ...]
    mid: float
    x0: list = field(default_factory=list)  # left end of each row's bodies (the leftmost at 0)

    def __post_init__(self):
        x, xs = 0.0, []
        for k, pieces in enumerate(self.rows):
            xs.append(x if k % 2 == 0 else x - self.row_len(pieces))  # x: where the row starts
            x = xs[-1] + self.row_len(pieces) if k % 2 == 0 else xs[-1]
        lo = min(xs)
        self.x0 = [round(v - lo, 6) for v in xs]

    def row_len(self, pieces) -> float:
        return sum(L for _, L in pieces) + self.mid * (len(pieces) - 1)

    @property
    def span(self) -> float:
        return max(x + self.row_len(p) for x, p in zip(self.x0, self.rows))

    def bodies(self, k: int) -> list:
        """Row k's body x ranges, left to right."""
        out, x = [], self.x0[k]
        for _, L in self.drawn(k):
            out.append((round(x, 6), round(x + L, 6)))
            x += L + self.mid
        return out

    def gaps(self) -> tuple:
        """Space between neighbouring rows: RES_SPACE where their bodies line up, else
        RES_SPACE_OFFSET; always LADDER_ROWS - 1 of them (unused rows keep the band's height)."""
        out = [RES_SPACE if k + 1 < len(self.rows) and self.bodies(k) == self.bodies(k + 1) else RES_SPACE_OFFSET
               for k in range(len(self.rows) - 1)]
        return tuple(out + [RES_SPACE] * (LADDER_ROWS - 1 - len(out)))

    def drawn(self, k: int) -> list:
        return self.rows[k] if k % 2 == 0 else self.rows[k][::-1]

    def contacts(self, k: int, x: float) -> list:
        """Contact left edges of row k's heads, left to right, its bodies starting at x."""
        out = [x - 0.36]
        for _, L in self.drawn(k):
            x += L
            out.append(x + 0.2)
            x += self.mid
        return out

    def heads(self, k: int) -> list:
        """Node of each head of row k, left to right: a resistor index i for the node before
        resistor i (n_res: the string's far end), or None for a cut inside a resistor."""
        pieces = self.rows[k]
        before = {i for row in self.rows[:k] for i, _ in row}
        after = {i for row in self.rows[k + 1:] for i, _ in row}
        nodes = [None if pieces[0][0] in before else pieces[0][0]]
        nodes += [i for i, _ in pieces[1:]]
        nodes.append(None if pieces[-1][0] in after else pieces[-1][0] + 1)
        return nodes if k % 2 == 0 else nodes[::-1]

    def turn_x(self, k: int) -> float:
        """Pad centre of the head where row k ends and row k + 1 begins."""
        x = self.x0[k]
        return x + self.row_len(self.rows[k]) + 0.28 if k % 2 == 0 else x - 0.28

    def node_rows(self, hx: float, xs: dict, names: tuple, space: float = 0.25) -> dict:
        """node -> (row, head pad x) for the string's nodes (names, a -> b; xs: each one's riser
        x): a head of that node whose Metal2 line to the riser crosses no other node's line on
        the same row, the shortest lines overall; None if there is none."""
        cands = {n: [] for n in names}
        for k in range(len(self.rows)):
            for node, xc in zip(self.heads(k), self.contacts(k, hx + self.x0[k])):
                if node is not None:
                    cands[names[node]].append((k, round(xc + 0.08, 6)))
        best = None
        for pick in itertools.product(*(cands[n] for n in names)):
            spans = [(k, *m2_line(x, xs[n])) for n, (k, x) in zip(names, pick)]
            if any(a[0] == b[0] and a[1] < b[2] + space and b[1] < a[2] + space
                   for a, b in itertools.combinations(spans, 2)):
                continue
            cost = sum(s[2] - s[1] for s in spans)
            if best is None or cost < best[0]:
                best = (cost, dict(zip(names, pick)))
        return best[1] if best else None


def place_columns(cols: list) -> float:
    """Set each column's x0 (left to right from EDGE); the columns' width with both edges."""
    x = EDGE
    for c in cols:
        c.x0 = x
        x += c.xs()["X"] + COL_GAP
    return x - COL_GAP + EDGE


def node_risers(cols: list) -> dict:
    """x of the Metal3 riser of each string node in a tile whose columns are placed: a between
    the stage's input riser and its output landing, b right of that landing, n1..n3 on the
    gate risers of buffers 1..3 (buffer 0's gate is the stage output, node a)."""
    inv, bufs = cols[:2], cols[2:]
    q, bq = inv[0].xs(), bufs[0].xs()
    cx1, cx2 = inv[0].x0 + q["cx"], inv[1].x0 + q["cx"]
    x_o = round((cx2 + bufs[0].x0 + bq["cx"]) / 2, 3)
    xs = {"a": round((cx1 + x_o) / 2, 3), "b": round((x_o + bufs[1].x0 + bufs[1].xs()["cx"]) / 2, 3)}
    for i, nn in ((1, "n1"), (2, "n2"), (3, "n3")):
        xs[nn] = bufs[i].x0 + bufs[i].xs()["cx"]
    return xs


def ladder_layout(kit, seg: dict, cols: list) -> tuple:
    """(plan, tile width, hx, node -> (row, head x)) of a segment's ladder (seg["rls"]: R0..R3,
    a -> b) under the placed columns: the first fold of plan_ladder's order whose node lines
    all find a row, the tile widened only if the ladder is longer than the columns."""
    head = kit.rules["Sal_e"] + 0.16 + kit.rules["Cnt_d"]
    margin = head + 0.18 + 0.2  # pSD/EXTBlock 0.2 from the tile edge: 0.4 between tiles
    W_cols = place_columns(cols)
    xs = node_risers(cols)
    mid = round(2 * kit.rules["Sal_e"] + 0.16, 6)
    for plan in plan_ladder(tuple(seg["rls"]), LADDER_ROWS, mid, room=round(W_cols - 2 * margin, 6)):
        W = max(W_cols, 2 * margin + plan.span)
        hx = math.floor((W - plan.span) / 2 / 0.005 + 1e-6) * 0.005  # on the grid: heads 0.2 from SalBlock
        lines = plan.node_rows(hx, xs, NODES)
        if lines is not None:
            return plan, math.ceil(W / 0.01 - 1e-6) * 0.01, hx, lines
    raise InputError("interp.rls", f"{seg['rls']}: no fold of the ladder lets every node's Metal2 line through",
                     "other resistor lengths")


@functools.lru_cache(maxsize=256)
def plan_ladder(lengths: tuple, n_rows: int, mid: float, min_piece: float = 2.0, grid: float = 0.005,
                room: float = 0.0) -> tuple:
    """Folds of the string into at most n_rows rows, best first. Each row holds up to T of
    bodies and shared heads; a resistor is cut only into pieces of at least min_piece (a short
    piece's heads would weigh in its value). Best: the shortest span beyond ``room`` (the rows
    line up end to end, so the span can exceed the longest row), then the fewest wide row gaps,
    then the fewest pieces."""
    def fold(T):
        rows, cur, used = [], [], 0.0
        for i, L in enumerate(lengths):
            rem = round(L, 6)
            while rem > 1e-9:
                need = mid if cur else 0.0
                cap = T - used - need
                if rem <= cap + 1e-9:
                    cur.append((i, rem))
                    used += need + rem
                    rem = 0.0
                elif cur:
                    if cap >= min_piece and rem - cap >= min_piece:
                        piece = round(math.floor(cap / grid + 1e-9) * grid, 6)
                        cur.append((i, piece))
                        rem = round(rem - piece, 6)
                    rows.append(cur)
                    cur, used = [], 0.0
                else:
                    piece = round(min(T, rem - min_piece), 6)
                    if piece < min_piece:
                        return None
                    rows.append([(i, piece)])
                    rem = round(rem - piece, 6)
            if len(rows) > n_rows:
                return None
        if cur:
            rows.append(cur)
        return rows if len(rows) <= n_rows else None

    lo = math.ceil(sum(lengths) / n_rows / grid - 1e-6)
    hi = math.ceil((sum(lengths) + mid * (len(lengths) - 1)) / grid + 1e-6)
    found = {}
    for k in range(lo, hi + 1):
        rows = fold(round(k * grid, 6))
        if rows is None:
            continue
        plan = LadderPlan(rows, mid)
        key = (round(max(plan.span, room), 6), round(sum(plan.gaps()), 6), sum(map(len, rows)), k)
        found.setdefault(repr(rows), (key, plan))
    return tuple(plan for _, plan in sorted(found.values(), key=lambda kp: kp[0]))


class Tile:
    def __init__(self, kit, name: str, bands: Bands):
        self.kit, self.r, self.b = kit, kit.rules, bands
        self.dw = Drawing(kit, name)
        self.labels = []

    # small functions -----------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        self.dw.rect(layer, x0, y0, x1, y1)

    def cont_col(self, x, ya, yb):
        for y in _cont_row(min(ya, yb), max(ya, yb), self.r):
            self.rect("cont", x, y, x + 0.16, y + 0.16)

    def via(self, name, x, y):
        self.dw.square(name, x, y, 0.19)

    def pad(self, metal, x, y, w=0.3, h=0.5):
        self.rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def stack(self, x, y, lo, hi):
        """Vias metal<lo> -> metal<hi> at (x, y) with landing pads on every metal above lo."""
        for k in range(lo, hi):
            self.via(f"via{k}", x, y)
            self.pad(f"metal{k + 1}", x, y)

    # devices -------------------------------------------------------------------
    def strip(self, col: Column, side: str, bar_y: float | None):
        """One strip: Activ, contacts, rail-side Metal1 column, gates, head."""
        b, x0 = self.b.y, col.x0
        sgn = 1 if side == "p" else -1
        e = b["p_edge"] if side == "p" else b["n_edge"]
        dev = col.p if side == "p" else col.n
        q = col.xs()

        def Y(a):
            return e + sgn * a

        if col.kind == "invf":
            return self._strip_folded(col, side, bar_y, dev, q, Y)
        ws = dev[0][0]
        w = dev[-1][0]
        if col.kind == "inv":
            self.rect("activ", x0, Y(0), x0 + q["jx"], Y(ws))
            self.rect("activ", x0, Y(0), x0 + q["X"], Y(w))
        else:
            self.rect("activ", x0, Y(0), x0 + q["X"], Y(ws))
        self.cont_col(x0 + 0.07, Y(0), Y(ws))
        self.cont_col(x0 + q["xo"], Y(0), Y(w))
        # rail-side Metal1 column runs out to the tap edge (vdd) or the ptap stripe (vss)
        rail = b["ntap_top"][0] + 0.05 if side == "p" else b["vss_stripe"][1] - 0.05
        self.rect("metal1", x0 + 0.07, Y(0.02), x0 + 0.23, rail)
        # output contacts' Metal1 (the column across the gap is drawn by the tile)
        self.rect("metal1", x0 + q["xo"], Y(0.02), x0 + q["xo"] + 0.16, Y(w - 0.02))
        endcap = self.r["Gat_c"]
        if col.kind in ("inv", "diode"):  # starver gate into the bias bar
            self.rect("gatpoly", x0 + q["s"], Y(-endcap), x0 + q["s"] + q["ls"], bar_y)
        if col.kind in ("inv", "buf"):  # switch gate into the gap, contacted on its head
            g0, l, cx = x0 + q["g"], q["l"], x0 + q["cx"]
            self.rect("gatpoly", g0, Y(-HEAD_FAR), g0 + l, Y(w + endcap))
            self.rect("gatpoly", cx - 0.15, Y(-HEAD_FAR), g0 + l, Y(-HEAD_NEAR))
            yh = Y(-0.51)
            self.rect("cont", cx - 0.08, yh - 0.08, cx + 0.08, yh + 0.08)
            self.rect("metal1", cx - 0.105, yh - 0.225, cx + 0.105, yh + 0.225)  # M1_d area
            self.via("via1", cx, yh)

    def _strip_folded(self, col, side, bar_y, dev, q, Y):
        """rail | S | ps | SW | out | SW | ps | S | rail: two fingers of each device."""
        b, x0 = self.b.y, col.x0
        hs, hw = dev[0][0] / 2, dev[1][0] / 2
        top = col.height(side)
        self.rect("activ", x0, Y(0), x0 + q["jx"], Y(hs))
        self.rect("activ", x0 + q["jx2"], Y(0), x0 + q["X"], Y(hs))
        self.rect("activ", x0, Y(0), x0 + q["X"], Y(hw))
        rail = b["ntap_top"][0] + 0.05 if side == "p" else b["vss_stripe"][1] - 0.05
        for xr in (0.07, q["rail2"]):
            self.cont_col(x0 + xr, Y(0), Y(hs))
            self.rect("metal1", x0 + xr, Y(0.02), x0 + xr + 0.16, rail)
        for xp in q["ps"]:
            self.cont_col(x0 + xp, Y(0), Y(hs))
            self.rect("metal1", x0 + xp, Y(0.02), x0 + xp + 0.16, Y(top))
        self.rect("metal1", x0 + q["ps"][0], Y(top - 0.16), x0 + q["ps"][1] + 0.16, Y(top))
        self.cont_col(x0 + q["xo"], Y(0), Y(hw))
        self.rect("metal1", x0 + q["xo"], Y(0.02), x0 + q["xo"] + 0.16, Y(hw - 0.02))
        endcap = self.r["Gat_c"]
        for xs in (q["s"], q["s2"]):
            self.rect("gatpoly", x0 + xs, Y(-endcap), x0 + xs + q["ls"], bar_y)
        l, cx = q["l"], x0 + q["cx"]
        for g in (q["g"], q["g2"]):
            self.rect("gatpoly", x0 + g, Y(-HEAD_FAR), x0 + g + l, Y(hw + endcap))
        self.rect("gatpoly", cx - 0.15, Y(-HEAD_FAR), x0 + q["g2"] + l, Y(-HEAD_NEAR))
        yh = Y(-0.51)
        self.rect("cont", cx - 0.08, yh - 0.08, cx + 0.08, yh + 0.08)
        self.rect("metal1", cx - 0.105, yh - 0.225, cx + 0.105, yh + 0.225)
        self.via("via1", cx, yh)

    def column(self, col: Column):
        b = self.b.y
        q = col.xs()
        self.strip(col, "p", b["bar_p"] + 0.15)
        self.strip(col, "n", b["bar_n"] - 0.15)
        xo = col.x0 + q["xo"]
        wp, wn = col.out_h("p"), col.out_h("n")
        self.rect("metal1", xo, b["n_edge"] - wn + 0.02, xo + 0.16, b["p_edge"] + wp - 0.02)
        if col.kind in ("inv", "invf", "buf"):  # the gate riser joins the P and N heads
            cx = col.x0 + q["cx"]
            self.rect("metal2", cx - 0.11, b["n_head"] - 0.15, cx + 0.11, b["p_head"] + 0.15)

    def bar(self, x0, x1, y, contacts):
        """Poly bar joining starver gates, contacted up to its Metal2 rail."""
        self.rect("gatpoly", x0, y - 0.15, x1, y + 0.15)
        for x in contacts:
            self.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            self.rect("metal1", x - 0.225, y - 0.105, x + 0.225, y + 0.105)  # M1_d area
            self.via("via1", x, y)

    def frame(self, W, gap_taps=None, ntap_taps=None):
        """Rails, wells, tap edges and implants across the full tile width (they merge).

        ``gap_taps``: x of the contacts on the ptap edge in the gap, between the output
        columns that cross it (LU.d1: a substrate tie reaches at most 6 um past a contact).
        ``ntap_taps``: the same for the ntap edge in the gap (LU.d), at x where no gate head or
        Metal1 link is near: its pad reaches up towards the P strips there."""
        b = self.b.y
        if gap_taps is None:
            n = max(1, math.ceil(W / 5.0))  # fillers: a contact every 5 um at most
            gap_taps = [W * (k + 0.5) / n for k in range(n)]
        if ntap_taps is None:
            ntap_taps = gap_taps
        y0, y1 = b["ntap_gap"]
        for x in ntap_taps:
            x = self.dw.snap(x)
            self.rect("cont", x - 0.08, y0 + 0.07, x + 0.08, y0 + 0.23)
            self.rect("metal1", x - 0.13, y0 + 0.02, x + 0.13, y1 + 0.15)
        y0, y1 = b["ptap_gap"]
        for x in gap_taps:
            x = self.dw.snap(x)
            self.rect("cont", x - 0.08, y0 + 0.07, x + 0.08, y0 + 0.23)
            self.rect("metal1", x - 0.2, y0 + 0.02, x + 0.2, y1 - 0.02)
        self.rect("metal2", 0, b["bar_p"] - 0.15, W, b["bar_p"] + 0.15)
        self.rect("metal2", 0, b["bar_n"] - 0.15, W, b["bar_n"] + 0.15)
        for (y0, y1), contacted in ((b["ntap_top"], True), (b["ntap_gap"], False), (b["ptap_gap"], False),
                                    (b["vss_stripe"], True), (b["ptap_bot"], True)):
            self.rect("activ", 0, y0, W, y1)
            if contacted:
                self.rect("metal1", 0, y0, W, y1)
                for x in _cont_row(0.03, W - 0.03, self.r):
                    self.rect("cont", x, y0 + 0.07, x + 0.16, y0 + 0.23)
        self.rect("nwell", 0, b["nwell_bot"], W, b["nwell_top"])
        self.rect("psd", 0, -0.3, W, self.b.ptop + 0.3)
        for y0, y1 in (b["ptap_gap"], b["vss_stripe"], b["ptap_bot"]):
            self.rect("psd", 0, y0 - 0.03, W, y1 + 0.03)

    def ladder(self, hx, plan: "LadderPlan", w, xs: dict, lines: dict):
        """The string as ``plan`` lays it out, rows top-down in a serpentine, from hx; xs: node ->
        riser x; lines: node -> (row, head x) its Metal2 line leaves from. Returns node -> y of
        that line."""
        b = self.b.y
        head = self.r["Sal_e"] + 0.16 + self.r["Cnt_d"]
        rows = [b["res_top"] - k * w - sum(self.b.res_gaps[:k]) - w for k in range(len(plan.rows))]  # body bottoms
        for k, y in enumerate(rows):
            x0, pieces = plan.x0[k], plan.drawn(k)
            x1 = x0 + plan.row_len(pieces)
            self.rect("gatpoly", hx + x0 - head, y, hx + x1 + head, y + w)
            # pSD 0.18 past the poly, and across a wide gap to the next row (no sliver between)
            g_up = self.b.res_gaps[k - 1] / 2 if k > 0 else 0.0
            g_dn = self.b.res_gaps[k] / 2 if k + 1 < len(rows) else 0.0
            self.rect("psd", hx + x0 - head - 0.18, y - max(0.18, g_dn), hx + x1 + head + 0.18, y + w + max(0.18, g_up))
            self.rect("extblock", hx + x0 - head - 0.18, y - 0.2, hx + x1 + head + 0.18, y + w + 0.2)
            x = hx + x0
            for j, (_, L) in enumerate(pieces):
                self.rect("salblock", x, y - 0.2, x + L, y + w + 0.2)
                self.rect("polyres", x, y, x + L, y + w)
                x += L + (plan.mid if j < len(pieces) - 1 else 0.0)
            for xc in plan.contacts(k, hx + x0):
                self.cont_col(xc, y, y + w)
                self.rect("metal1", xc - 0.05, y, xc + 0.21, y + w)
        # serpentine straps where one row ends and the next begins (right, left, right ...)
        for k in range(len(plan.rows) - 1):
            xc = hx + plan.turn_x(k)
            self.rect("metal1", xc - 0.13, rows[k + 1], xc + 0.13, rows[k] + w)
        for net, (k, xh) in lines.items():
            y = rows[k] + w / 2
            xe = xs[net]
            self.via("via1", xh, y)
            lo, hi = m2_line(xh, xe)
            self.rect("metal2", lo, y - 0.15, hi, y + 0.15)
            self.via("via2", xe, y)
        return {net: rows[k] + w / 2 for net, (k, _) in lines.items()}

    def riser(self, x, y0, y1):
        self.rect("metal3", x - 0.15, min(y0, y1) - 0.25, x + 0.15, max(y0, y1) + 0.25)

    def track_via(self, x, y):
        self.via("via3", x, y)
        self.pad("metal4", x, y, 0.5, TRACK_W)


def _check_sizes(kind, devs):
    for name, (w, l) in devs.items():
        if w < 0.3 - 1e-9:
            raise InputError(f"{name}.w", f"{w:g} um is narrower than a contacted strip", ">= 0.3 um")


def can_fold(st: dict) -> bool:
    """Two fingers per device need each finger at least a contacted strip wide."""
    return min(st["wps"], st["wp"], st["wn"], st["wns"]) / 2 >= 0.3 - 1e-9


def stage_columns(st: dict, seg: dict | None, fold: bool) -> list[Column]:
    """The tile's columns: two inverters (folded or not), then four tap buffers."""
    if abs(st["lps"] - st["lns"]) > 1e-9 or abs(st["lp"] - st["ln"]) > 1e-9:
        raise InputError("starved.sizes", "P and N strips share gate columns", "lps == lns and lp == ln")
    _check_sizes("stage", {"MPS": (st["wps"], st["lps"]), "MP": (st["wp"], st["lp"]),
                           "MN": (st["wn"], st["ln"]), "MNS": (st["wns"], st["lns"])})
    if fold and not can_fold(st):
        raise InputError("layout.fold", "a finger would be narrower than a contacted strip", "fold=False")
    cols = [Column("invf" if fold else "inv", ((st["wps"], st["lps"]), (st["wp"], st["lp"])),
                   ((st["wns"], st["lns"]), (st["wn"], st["ln"]))) for _ in range(2)]
    if seg:
        _check_sizes("interp", {"MBP": (seg["wbp"], seg["lb"]), "MBN": (seg["wbn"], seg["lb"])})
        cols += [Column("buf", ((seg["wbp"], seg["lb"]),), ((seg["wbn"], seg["lb"]),)) for _ in range(4)]
    return cols


def bias_column(s: dict) -> Column:
    return Column("diode", ((s["wpb"], s["lpb"]),), ((s["wnb"], s["lnb"]),), x0=EDGE)


def stage_tile(kit, name: str, bands: Bands, st: dict, seg: dict | None, fold: bool = False
               ) -> tuple[Drawing, TileInfo]:
    """st: stage sizes {wps, lps, wp, lp, wn, ln, wns, lns}; seg: interp sizes or None (stage only);
    fold: each starver and switch in two fingers (half the strip height, a wider column)."""
    t = Tile(kit, name, bands)
    b = bands.y
    cols = stage_columns(st, seg, fold)
    inv = cols[:2]
    if seg:
        plan, W, hx, lines = ladder_layout(kit, seg, cols)
        if plan.gaps() != tuple(bands.res_gaps):
            raise InputError("layout", f"bands leave {bands.res_gaps} between ladder rows, the string needs {plan.gaps()}",
                             "Bands(res_gaps=ladder_layout(...)[0].gaps())")
    else:
        W = math.ceil(place_columns(cols) / 0.01 - 1e-6) * 0.01
    for c in cols:
        t.column(c)
    q = inv[0].xs()
    # bias bars over both inverters, contacted above the short switch part (folded: the middle)
    if fold:
        bar_x = [c.x0 + q["xo"] + 0.08 for c in inv]
        bar_end = inv[1].x0 + q["s2"] + q["ls"]
    else:
        bar_x = [c.x0 + (q["jx"] + q["X"]) / 2 for c in inv]
        bar_end = inv[1].x0 + q["s"] + q["ls"]
    for yb in (b["bar_p"], b["bar_n"]):
        t.bar(inv[0].x0 + q["s"], max(bar_end, bar_x[-1] + 0.15), yb, bar_x)
    # ptap contacts in the gap, midway between neighbouring output columns
    taps, prev = [], -EDGE - 0.07
    for c in cols:
        cq = c.xs()
        taps.append((prev + c.x0 + cq["xo"]) / 2)
        prev = c.x0 + cq["xo"] + 0.16
    # ntap contacts left of inverter 1's head and between buffer columns (clear of heads and links)
    ntaps = [(inv[0].x0 + q["cx"] - 0.105 - 0.18 - 0.13) / 2 + 0.0]
    for c, nxt in zip(cols[2:], cols[3:]):
        ntaps.append((c.x0 + c.xs()["xo"] + 0.16 + nxt.x0 + nxt.xs()["cx"] - 0.105) / 2)
    t.frame(W, taps, ntaps)
    ym = b["mid"]
    # mid: inverter 1 output -> inverter 2 gate riser
    xo1, cx2 = inv[0].x0 + q["xo"], inv[1].x0 + q["cx"]
    t.rect("metal1", xo1, ym - 0.145, cx2 + 0.105, ym + 0.145)
    t.via("via1", cx2, ym)
    # outp: inverter 2 output column -> stub -> stack to Metal3, down to T1 and T2
    xo2 = inv[1].x0 + q["xo"]
    # the output's Metal2 landing sits between inverter 2's gate riser and buffer 0's
    x_o = round(cx2 + 0.5, 3)
    link_end = x_o + 0.15
    if seg:
        bq = cols[2].xs()
        x_o = round((cx2 + cols[2].x0 + bq["cx"]) / 2, 3)
        link_end = cols[2].x0 + bq["cx"] + 0.105  # buffer 0's input is the stage output (node a)
        t.via("via1", cols[2].x0 + bq["cx"], ym)
    t.rect("metal1", xo2, ym - 0.145, link_end, ym + 0.145)
    t.via("via1", x_o, ym)
    t.pad("metal2", x_o, ym)
    t.via("via2", x_o, ym)
    t.riser(x_o, ym, b["T2"])
    t.track_via(x_o, b["T1"])
    t.track_via(x_o, b["T2"])
    # inp: inverter 1 gate riser -> Metal3 -> T1
    cx1 = inv[0].x0 + q["cx"]
    t.via("via2", cx1, b["via2_n"])
    t.riser(cx1, b["via2_n"], b["T1"])
    t.track_via(cx1, b["T1"])
    labels = []
    if seg:
        bufs = cols[2:]
        xs = node_risers(cols)
        ys = t.ladder(hx, plan, seg["rw"], xs, lines)
        t.riser(xs["a"], ys["a"], b["T1"])
        t.track_via(xs["a"], b["T1"])
        t.riser(xs["b"], ys["b"], b["T2"])
        t.track_via(xs["b"], b["T2"])
        for nn in ("n1", "n2", "n3"):
            t.riser(xs[nn], ys[nn], b["via2_n"])
            t.via("via2", xs[nn], b["via2_n"])
        for i, c in enumerate(bufs):
            xo = c.x0 + c.xs()["xo"] + 0.08
            labels.append((f"s{i}", xo, (b["ptap_gap"][0] + b["n_edge"]) / 2, "metal1"))
        t1 = (cx1 + 0.25, xs["a"] - 0.25)
        t2 = (x_o + 0.25, xs["b"] - 0.25)
    else:
        t1 = (cx1 + 0.25, x_o - 0.25)
        t2 = (x_o + 0.25, None)
    # T1: [0, inp end] and [outp start, W]; T2: [0, outp end] and [b start, W]
    t.rect("metal4", 0, b["T1"] - TRACK_W / 2, t1[0], b["T1"] + TRACK_W / 2)
    t.rect("metal4", t1[1], b["T1"] - TRACK_W / 2, W, b["T1"] + TRACK_W / 2)
    t.rect("metal4", 0, b["T2"] - TRACK_W / 2, t2[0], b["T2"] + TRACK_W / 2)
    if t2[1] is not None:
        t.rect("metal4", t2[1], b["T2"] - TRACK_W / 2, W, b["T2"] + TRACK_W / 2)
    return t.dw, TileInfo(name, W, labels, t1, t2)


def bias_tile(kit, name: str, bands: Bands, s: dict) -> tuple[Drawing, TileInfo]:
    """The bias branch: diode-connected PMOS over the vctrl-gated NMOS; the drain (vbp) climbs
    on Metal3 to the vbp rail."""
    t = Tile(kit, name, bands)
    b = bands.y
    col = bias_column(s)
    q = col.xs()
    t.column(col)
    xb = col.x0 + q["X"] + 0.45
    t.bar(col.x0 + q["s"], xb + 0.15, b["bar_p"], [xb])
    t.bar(col.x0 + q["s"], xb + 0.15, b["bar_n"], [xb])
    xv = round(xb + 0.7, 3)
    W = math.ceil((xv + 0.15 + EDGE + 0.3) / 0.01) * 0.01
    t.frame(W, [(col.x0 + q["xo"] + 0.16 + xv) / 2], [col.x0 / 2 + 0.2])
    xo = col.x0 + q["xo"]
    t.rect("metal1", xo, b["mid"] - 0.145, xv + 0.15, b["mid"] + 0.145)
    t.via("via1", xv, b["mid"])
    t.pad("metal2", xv, b["mid"])
    t.via("via2", xv, b["mid"])
    t.riser(xv, b["mid"], b["bar_p"])
    t.via("via2", xv, b["bar_p"])
    return t.dw, TileInfo(name, W, [], (0, 0), (0, 0))
