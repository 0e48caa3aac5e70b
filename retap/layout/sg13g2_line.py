"""The compact SG13G2 delay line: tiles (stage + interpolator segment) in a serpentine of
mirrored rows, the bias tile at the head, dummies where ``retap.cells.line`` puts them.

Reads the line ``Cell`` only: stage and segment sizes from its children, the chain of nodes
from its instances, pin names from its nets, so LVS compares the layout with the same Cell's
CDL. Hierarchical GDS: one cell per tile kind, placed by reference (even rows left to right,
odd rows mirrored right to left), which keeps the deep-mode DRC and LVS fast.

Each row closes its ntap and ptap rings at both ends, and one more ptap ring (on vss) goes
around the whole line; the rails (vdd on the ntap edge, vss on the ptap edges, vctrl and vbp
on Metal2) meet Metal3 straps at the left; the two chain tracks turn between rows on Metal5
jumpers beyond the row ends. The stage devices are drawn as one finger each or folded into two
(half the band height, wider columns; LVS combines the parallel fingers); by default the
smaller of the two, with the row length that gives the smallest bounding box.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout import sg13g2_slice as sl
from retap.layout.drawing import Drawing

SIDE = (0.45, 0.75)  # ring side Activ, this far outside the row
STRAPS = {"vdd": 0.5, "vss": 1.05, "vctrl": 1.6, "vbp": 2.15}  # Metal3 straps left of the rows
JUMP = (0.5, 1.05)  # Metal5 jumpers (T1, T2) beyond the turning row end
ROW_GAP = 0.6
OUTER_GAP, OUTER_W = 0.45, 0.36  # the ring around the whole line: clearance, width
STAGE_DEVS = ("MPS1", "MP1", "MN1", "MNS1", "MPS2", "MP2", "MN2", "MNS2")


@dataclass
class Slot:
    stage: object  # Instance
    seg: object | None


def _chain(cell: Cell):
    """Stage instances in line order, each with the segment fed by its output."""
    stages = [i for i in cell.instances if {"inp", "outp"} <= set(i.cell.pins)]
    segs = {dict(zip(i.cell.pins, i.nets))["a"]: i for i in cell.instances if "a" in i.cell.pins}
    bias = [i for i in cell.instances if i not in stages and "a" not in i.cell.pins]
    out = [dict(zip(s.cell.pins, s.nets)) for s in stages]
    for k in range(1, len(stages)):
        if out[k]["inp"] != out[k - 1]["outp"]:
            raise InputError("line", f"stage {stages[k].name} does not follow {stages[k - 1].name}", "a chain")
    slots = []
    for k, s in enumerate(stages):
        seg = segs.get(out[k]["outp"])
        if seg is not None:
            b = dict(zip(seg.cell.pins, seg.nets))["b"]
            if k + 1 >= len(stages) or out[k + 1]["outp"] != b:
                raise InputError("line", f"segment {seg.name} does not span stage {s.name}'s output to the next", "")
        slots.append(Slot(s, seg))
    if len(bias) != 1:
        raise InputError("line", f"{len(bias)} bias instances", "exactly one")
    return slots, bias[0]


def _stage_sizes(st: Cell) -> dict:
    d = {x.name: x for x in st.devices}
    if set(d) != set(STAGE_DEVS) or any(x.nf != 1 or x.m != 1 for x in st.devices):
        raise InputError("layout", f"{st.name} is not the current-starved pair this tile draws",
                         "retap.cells.starved.stage (nf = m = 1)")
    return {"wps": d["MPS1"].w, "lps": d["MPS1"].l, "wp": d["MP1"].w, "lp": d["MP1"].l,
            "wn": d["MN1"].w, "ln": d["MN1"].l, "wns": d["MNS1"].w, "lns": d["MNS1"].l}


def _seg_sizes(seg: Cell) -> dict:
    d = {x.name: x for x in seg.devices}
    bp, bn = d["MBP0"], d["MBN0"]
    rs = [d.get(f"R{i}") for i in range(4)]
    if None in rs or len({x.w for x in rs}) != 1 or sum(x.role == "res" for x in seg.devices) != 4:
        raise InputError("layout", "the interpolator is not four rppd of one width in series",
                         "retap.cells.interp.segment without rl0")
    return {"rw": rs[0].w, "rls": [x.l for x in rs], "wbp": bp.w, "wbn": bn.w, "lb": bp.l}


def _bias_sizes(bi: Cell) -> dict:
    d = {x.name: x for x in bi.devices}
    return {"wpb": d["MPB"].w, "lpb": d["MPB"].l, "wnb": d["MNB"].w, "lnb": d["MNB"].l}


class LineLayout:
    def __init__(self, kit, name: str):
        self.kit = kit
        self.top = Drawing(kit, name)
        self.cells = {}
        self.rows = []

    def bbox(self, layers=()):
        (x0, y0), (x1, y1) = self.top.cell.bounding_box()
        return (x0, y0, x1, y1)

    @property
    def area_um2(self) -> float:
        x0, y0, x1, y1 = self.bbox()
        return round((x1 - x0) * (y1 - y0), 1)

    def write(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.top.cell, *self.top.cell.dependencies(True))
        lib.write_gds(str(path))
        return path


def draw(kit, cell: Cell, *, per_row: int | None = None, fold: bool | None = None) -> LineLayout:
    """Lay the line out. ``per_row``: tiles per row (default: the smallest bounding box whose
    sides differ by at most 2.5x); ``fold``: two fingers per stage device (default: whichever
    of folded and unfolded gives the smaller line)."""
    if fold is None or per_row is None:
        slots, bias = _chain(cell)
        st = _stage_sizes(slots[0].stage.cell)
        folds = [fold] if fold is not None else ([False, True] if sl.can_fold(st) else [False])
        best = None
        for f in folds:
            rows = [per_row] if per_row else range(1, len(slots) + 1)
            for pr in rows:
                L = _draw(kit, cell, per_row=pr, fold=f)
                x0, y0, x1, y1 = L.bbox()
                if per_row is None and max(x1 - x0, y1 - y0) > 2.5 * min(x1 - x0, y1 - y0):
                    continue
                if best is None or L.area_um2 < best.area_um2 - 1e-6:
                    best = L
        return best or _draw(kit, cell, per_row=per_row or len(slots), fold=folds[0])
    return _draw(kit, cell, per_row=per_row, fold=fold)


def _draw(kit, cell: Cell, *, per_row: int, fold: bool) -> LineLayout:
    slots, bias = _chain(cell)
    st = _stage_sizes(slots[0].stage.cell)
    seg_cell = next((s.seg.cell for s in slots if s.seg), None)
    sg = _seg_sizes(seg_cell) if seg_cell else None
    bs = _bias_sizes(bias.cell)
    cols = sl.stage_columns(st, sg, fold) + [sl.bias_column(bs)]
    ptop = max(c.height("p") for c in cols)
    nh = max(c.height("n") for c in cols)
    ladder = sl.ladder_layout(kit, sg, sl.stage_columns(st, sg, fold))[0] if sg else None
    gaps = ladder.gaps() if ladder else (sl.RES_SPACE,) * (sl.LADDER_ROWS - 1)
    bands = sl.Bands(ptop, nh, sg["rw"] if sg else 0.5, gaps)
    y = bands.y
    L = LineLayout(kit, cell.name)
    L.ladder = ladder  # the interpolator string's fold (sg13g2_slice.LadderPlan)
    L.fold = fold
    full, full_i = sl.stage_tile(kit, f"{cell.name}_tile", bands, st, sg, fold)
    last, last_i = sl.stage_tile(kit, f"{cell.name}_tile_end", bands, st, None, fold)
    bdw, b_i = sl.bias_tile(kit, f"{cell.name}_bias", bands, bs)
    W, Wb = full_i.width, b_i.width
    n = len(slots)
    per_row = min(per_row, n)
    nrows = math.ceil(n / per_row)
    # the bias tile closes the last row when it fits there, else it heads row 0 in a column of its own
    tail = sum(full_i.width if s.seg else last_i.width for s in slots[(nrows - 1) * per_row:])
    bias_at_end = per_row * W - tail >= Wb - 1e-9
    if bias_at_end:
        Wb = 0.0
    XR = Wb + per_row * W
    pitch = y["top"] - y["bottom"] + ROW_GAP
    top = L.top
    filler_cache = {}

    def filler(width):
        key = round(width, 3)
        if key not in filler_cache:
            t = sl.Tile(kit, f"{cell.name}_fill{len(filler_cache)}", bands)
            t.frame(width)
            filler_cache[key] = t.dw
        return filler_cache[key]

    def place(dw, x, oy, mirror, width):
        if mirror:
            top.cell.add(gdstk.Reference(dw.cell, (x + width, oy), rotation=math.pi, x_reflection=True))
        else:
            top.cell.add(gdstk.Reference(dw.cell, (x, oy)))

    def gx(x_local, x, mirror, width):
        return x + width - x_local if mirror else x + x_local

    labels = []  # (text, x, y, layer)
    pins = set(cell.pins)
    out_net = "out"
    for r in range(nrows):
        oy = r * pitch - y["bottom"]
        mirror = r % 2 == 1
        row_slots = slots[r * per_row:(r + 1) * per_row]
        # left filler / bias, then tiles
        if Wb and r == 0:
            place(bdw, 0, oy, False, Wb)
        elif Wb:
            place(filler(Wb), 0, oy, False, Wb)
        used = 0.0
        for j, s in enumerate(row_slots):
            dw, info = (full, full_i) if s.seg else (last, last_i)
            x = XR - used - info.width if mirror else Wb + used
            place(dw, x, oy, mirror, info.width)
            used += info.width
            nets = dict(zip(s.stage.cell.pins, s.stage.nets))
            if r == 0 and j == 0:
                labels.append((nets["inp"], gx(0.2, x, mirror, info.width), oy + y["T1"], "metal4"))
            if nets["outp"] == out_net:
                labels.append((out_net, gx(0.2, x, mirror, info.width), oy + y["T2"], "metal4"))
            if s.seg:
                snet = dict(zip(s.seg.cell.pins, s.seg.nets))
                for role, lx, ly, lay in info.labels:
                    if snet[role] in pins:
                        labels.append((snet[role], gx(lx, x, mirror, info.width), oy + ly, lay))
        if bias_at_end and r == nrows - 1:
            bw = b_i.width
            place(bdw, XR - used - bw if mirror else Wb + used, oy, mirror, bw)
            used += bw
        rest = per_row * W - used
        if rest > 1e-6:
            place(filler(rest), Wb + used if not mirror else Wb, oy, False, rest)
        L.rows.append(oy)
        _close_row(top, kit, y, oy, XR)
        _rails_to_straps(top, y, oy)
    # chain turns between rows
    for r in range(nrows - 1):
        right = r % 2 == 0
        for k, tname in enumerate(("T1", "T2")):
            ya, yb = r * pitch - y["bottom"] + y[tname], (r + 1) * pitch - y["bottom"] + y[tname]
            if right:
                xj = XR + SIDE[1] + JUMP[k]
                x_edge = XR
            else:
                xj = -SIDE[1] - JUMP[k]
                x_edge = Wb
            for yy in (ya, yb):
                top.rect("metal4", min(x_edge, xj) - 0.15 * (not right), yy - 0.15, max(x_edge, xj) + 0.15 * right, yy + 0.15)
                top.square("via4", xj, yy, 0.19)
            top.rect("metal5", xj - 0.15, ya - 0.25, xj + 0.15, yb + 0.25)
    # straps
    y0, y1 = L.rows[0], L.rows[-1]
    strap_y = {"vdd": y["ntap_top"][1] + 0.15, "vss": sum(y["ptap_bot"]) / 2,
               "vctrl": y["bar_n"], "vbp": y["bar_p"]}
    for net, dx in STRAPS.items():
        x = -SIDE[1] - dx
        top.rect("metal3", x - 0.15, y0 + strap_y[net] - 0.25, x + 0.15, y1 + strap_y[net] + 0.25)
        if net in pins:
            labels.append((net, x, y0 + strap_y[net], "metal3"))
    for text, lx, ly, lay in labels:
        top.label(f"{lay}_label", text, lx, ly)
    _outer_ring(top, kit, -SIDE[1] - STRAPS["vss"], y0 + strap_y["vss"])
    L.tiles = {"tile": full_i, "end": last_i, "bias": b_i}
    L.per_row, L.nrows, L.tile_w, L.tile_h = per_row, nrows, W, y["top"] - y["bottom"]
    return L


def _close_row(top, kit, y, oy, XR):
    """Ring sides at both row ends and the tap/well pieces that reach them."""
    a, b = SIDE
    for xs in ((-b, -a), (XR + a, XR + b)):
        x0, x1 = xs
        xe0, xe1 = (x0, 0.0) if x0 < 0 else (XR, x1)
        # ntap side inside the NWell, ptap side in pSD
        top.rect("activ", x0, oy + y["ntap_gap"][0], x1, oy + y["ntap_top"][1])
        top.rect("metal1", x0, oy + y["ntap_gap"][0], x1, oy + y["ntap_top"][1])
        top.rect("activ", x0, oy + y["ptap_bot"][0], x1, oy + y["ptap_gap"][1])
        top.rect("metal1", x0, oy + y["ptap_bot"][0], x1, oy + y["ptap_gap"][1])
        top.rect("psd", x0 - 0.03, oy + y["ptap_bot"][0] - 0.03, x1 + 0.03, oy + y["ptap_gap"][1] + 0.03)
        top.rect("nwell", min(x0 - 0.25, xe0), oy + y["nwell_bot"], max(x1 + 0.25, xe1), oy + y["nwell_top"])
        for yc0, yc1 in ((y["ntap_gap"][1] + 0.1, y["ntap_top"][0] - 0.1), (y["ptap_bot"][1] + 0.1, y["ptap_gap"][0] - 0.1)):
            for yy in sl._cont_row(oy + yc0, oy + yc1, kit.rules):
                top.rect("cont", x0 + 0.07, yy, x0 + 0.23, yy + 0.16)
        for key, contacted in (("ntap_top", True), ("ntap_gap", False), ("ptap_gap", False),
                               ("vss_stripe", True), ("ptap_bot", True)):
            e0, e1 = y[key]
            top.rect("activ", xe0, oy + e0, xe1, oy + e1)
            if contacted:
                top.rect("metal1", xe0, oy + e0, xe1, oy + e1)
            if key not in ("ntap_top", "ntap_gap"):
                top.rect("psd", xe0 - 0.03, oy + e0 - 0.03, xe1 + 0.03, oy + e1 + 0.03)


def _outer_ring(top, kit, x_vss, y_vss):
    """A ptap ring around the whole line, tied to the vss strap: the line's guard ring."""
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    g, t = OUTER_GAP, OUTER_W
    X0, Y0, X1, Y1 = x0 - g - t, y0 - g - t, x1 + g + t, y1 + g + t
    for a0, b0, a1, b1 in ((X0, Y0, X1, Y0 + t), (X0, Y1 - t, X1, Y1), (X0, Y0, X0 + t, Y1), (X1 - t, Y0, X1, Y1)):
        top.rect("activ", a0, b0, a1, b1)
        top.rect("metal1", a0, b0, a1, b1)
        top.rect("psd", a0 - 0.03, b0 - 0.03, a1 + 0.03, b1 + 0.03)
    r = kit.rules
    for yb in (Y0, Y1 - t):
        for x in sl._cont_row(X0, X1, r):
            top.rect("cont", x, yb + (t - 0.16) / 2, x + 0.16, yb + (t + 0.16) / 2)
    for xb in (X0, X1 - t):
        for yy in sl._cont_row(Y0 + t, Y1 - t, r):
            top.rect("cont", xb + (t - 0.16) / 2, yy, xb + (t + 0.16) / 2, yy + 0.16)
    # the vss strap runs down onto the ring's bottom edge
    yc = Y0 + t / 2
    top.rect("metal3", x_vss - 0.15, yc - 0.25, x_vss + 0.15, y_vss)
    top.square("via1", x_vss, yc, 0.19)
    top.rect("metal2", x_vss - 0.25, yc - 0.15, x_vss + 0.25, yc + 0.15)
    top.square("via2", x_vss, yc, 0.19)


def _rails_to_straps(top, y, oy):
    a, b = SIDE
    for net, dx in STRAPS.items():
        x = -b - dx
        if net == "vdd":
            e0, e1 = y["ntap_top"]
            top.rect("metal1", x - 0.15, oy + e0, -b, oy + e1)
            top.rect("metal1", x - 0.15, oy + e0, x + 0.15, oy + e1 + 0.4)
            yy = oy + e1 + 0.15
            top.square("via1", x, yy, 0.19)
            top.rect("metal2", x - 0.25, yy - 0.15, x + 0.25, yy + 0.15)
            top.square("via2", x, yy, 0.19)
        elif net == "vss":
            e0, e1 = y["ptap_bot"]
            top.rect("metal1", x - 0.15, oy + e0, -b, oy + e1)
            yy = oy + (e0 + e1) / 2
            top.square("via1", x, yy, 0.19)
            top.rect("metal2", x - 0.25, yy - 0.15, x + 0.25, yy + 0.15)
            top.square("via2", x, yy, 0.19)
        else:
            yy = oy + (y["bar_n"] if net == "vctrl" else y["bar_p"])
            top.rect("metal2", x - 0.15, yy - 0.15, 0.0, yy + 0.15)
            top.square("via2", x, yy, 0.19)


def write(kit, cell: Cell, path, **kw) -> Path:
    return draw(kit, cell, **kw).write(path)
