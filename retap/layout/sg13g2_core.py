"""SG13G2 layout of the DLL core (retap.cells.core.core): the compact 32-tap line at the bottom,
the detector, sequencer and pump above it as row pairs (retap.layout.sg13g2_rows), the MiM
filter laid over both, and one ptap guard ring around all of it.

How the parts meet, all on layers the other part leaves free:
- vdd, vss, vctrl: the line's Metal3 straps (left of its rows) continue up into the gap
  between line and logic and land on the logic's Metal4 spines, which stand at the same x;
- ref: the line's input (Metal4 track T1 of its first row) runs left out of the line, up a
  Metal5 riser beside it and into the logic's first pair of rows as an external stub;
- lout: the line's output (Metal4 track T2 in its last row) climbs by a Via4 and a Metal5 riser
  straight up into the gap, then into the logic the same way;
- tap0 (the detector's reference input, retap.cells.core): taken off the first row's Metal4
  track T1 where the second leading dummy hands over to stage 0, up a Metal5 riser over the
  line's rows (their Metal5 is only the jumpers beyond the row ends) into the gap and into the
  logic like lout, so the detector's two inputs arrive by risers of one kind;
- the filter: one Metal5 bottom plate (vss) spans a square MiM over the right part of the line
  (whose Metal5 is only the row-end jumpers) and one over the logic; TopMetal1 joins the two
  top plates and leads up to a Metal5 island over the logic's right vctrl spine. The bottom
  plate lands on the logic's right vss spine through Via4s.
The GDS is written flat (one cell), so the core's labels are the only pins LVS sees.
"""
from __future__ import annotations

import math
import gdstk

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout import sg13g2_line, sg13g2_rows
from retap.layout.drawing import Drawing
from retap.layout.flatten import flatten

GAP = 2.2  # line top to logic bottom: the strap vias and the Metal5 turns sit here
LOGIC_PARTS = ("TB0", "TB32", "PD", "PDD", "SU", "CP")
PLATE_MARGIN = 0.6  # Metal5 around MIM (Mim_c)
RIGHT_JUMPER_CLEAR = 0.8
SLIT_FREE = 28.0  # longest bare Metal5 plate between the MIMs (Slt.c.M5: 30 um)  # plate edge to the line's right-hand Metal5 jumpers


class CoreLayout(sg13g2_rows.FlatLayout):
    def __init__(self, dw: Drawing, info: dict):
        super().__init__(dw)
        self.info = info


def logic_cell(cell: Cell) -> Cell:
    """The core's transistors outside the line, flat, with the core's net names."""
    flat = flatten(cell)
    devs = tuple(d for d in flat.devices if d.name.split("_", 1)[0] in LOGIC_PARTS)
    nets = {n for d in devs for n in d.nets}
    pins = tuple(p for p in cell.pins if p in nets) + ("lout", "tap0")
    return Cell(cell.name + "_logic", pins, devs)


def _mim(dw: Drawing, kit, x0, y0, side):
    """MIM and its Vmim array (the plates are drawn by the caller)."""
    r = kit.rules
    dw.rect("mim", x0, y0, x0 + side, y0 + side)
    dw.rect("topmetal1", x0, y0, x0 + side, y0 + side)
    vs, vsp, vin = r["TV1_a"], r["TV1_b"], r["Mim_d"]
    n = max(1, math.floor((side - 2 * vin + vsp) / (vs + vsp)))
    o = (side - (n * vs + (n - 1) * vsp)) / 2
    for i in range(n):
        for j in range(n):
            x, y = x0 + o + i * (vs + vsp), y0 + o + j * (vs + vsp)
            dw.rect("vmim", x, y, x + vs, y + vs)


# Logic row lengths tried, widest first: the logic's right vctrl spine must end under the filter
# plate, which sits over the right part of the line, so a narrower line (e.g. shorter starvers:
# narrower tiles) needs narrower, taller logic.
LOGIC_WIDTHS = (101.0, 98.0, 95.0, 92.0, 89.0)


def draw(kit, cell: Cell, *, width: float | None = None) -> CoreLayout:
    """Lay the core out; ``width``: the logic's row length (default: the widest of
    LOGIC_WIDTHS that leaves the vctrl island under the plate)."""
    if width is not None:
        return _draw(kit, cell, width=width)
    for w in LOGIC_WIDTHS:
        try:
            return _draw(kit, cell, width=w)
        except InputError as e:
            if "no room under the plate" not in str(e) or w == LOGIC_WIDTHS[-1]:
                raise


def _draw(kit, cell: Cell, *, width: float) -> CoreLayout:
    inst = {i.name: i for i in cell.instances}
    if set(inst) != {"LINE", "TB0", "TB32", "PD", "PDD", "SU", "CP", "FLT"}:
        raise InputError("layout", f"{cell.name} is not retap.cells.core.core", "LINE, TB0, TB32, PD, PDD, SU, CP, FLT")
    r = kit.rules
    line_cell, flt = inst["LINE"].cell, inst["FLT"].cell
    line_nets = dict(zip(line_cell.pins, inst["LINE"].nets))
    if (line_nets["inp"], line_nets["out"], line_nets.get("t0")) != ("ref", "lout", "tap0"):
        raise InputError("layout", "the line's input/tap 0/output are not ref/tap0/lout", "retap.cells.core.core")
    sides = {d.w for d in flt.devices} | {d.l for d in flt.devices}
    if len(flt.devices) != 2 or len(sides) != 1:
        raise InputError("layout", f"filter of {len(flt.devices)} plates {sorted(sides)}",
                         "two equal square plates (core.default_filter)")
    side = sides.pop()
    L = sg13g2_line.draw(kit, line_cell)
    lx0, ly0, lx1, ly1 = L.bbox()
    labels = {lb.text: lb for lb in L.top.cell.labels}
    x_in, y_in = labels["inp"].origin
    x_out, y_out = labels["out"].origin
    dy = round(ly1 + GAP, 3)
    y_turn = ly1 + GAP / 2  # gap level of the strap vias and the Metal5 turns (core coordinates)

    # plate over the right part of the line: clear of its right-hand Metal5 jumpers and of lout
    m5 = [p.bounding_box() for p in L.top.cell.get_polygons(include_paths=False, depth=None)
          if (p.layer, p.datatype) == kit.layers["metal5"]]
    jump_x = min((b[0][0] for b in m5 if b[0][0] > x_out), default=lx1)
    xp1 = math.floor((jump_x - RIGHT_JUMPER_CLEAR) / 0.01) * 0.01
    xp0 = xp1 - side - 2 * PLATE_MARGIN
    if xp0 < x_out + 1.5:
        raise InputError("layout", "the filter plate does not fit over the line beside its output", "a wider line")

    logic = logic_cell(cell)
    lo_hint = (x_out, x_out - 6.0, min(x_out + 6.0, xp0 - 1.0))
    # tap 0: the T1 track where the second leading dummy's tile meets stage 0's (row 0 runs
    # left to right from the inp label, 0.2 into the first tile; every lead tile is a full one)
    slots, _ = sg13g2_line._chain(line_cell)
    nlead = 1 + next(k for k, sl in enumerate(slots) if dict(zip(sl.stage.cell.pins, sl.stage.nets))["outp"] == "t0")
    x_t0, y_t0 = round(x_in - 0.2 + nlead * L.tile_w, 3), y_in
    if nlead > L.per_row or x_t0 >= x_out - 1.0:
        raise InputError("layout", "tap 0 is not in the line's first row left of its output", "a wider row")
    ext = (("ref", -4.6, y_turn - dy - 0.15, -8.0, -2.9), ("lout", lo_hint[0], y_turn - dy - 0.15, lo_hint[1], lo_hint[2]),
           ("tap0", x_t0, y_turn - dy - 0.15, x_t0 - 4.0, min(x_t0 + 4.0, x_out - 1.0)))
    G = sg13g2_rows.draw(kit, logic, width=width, spines=("vdd", "vss", "vctrl"), right_spines=("vss", "vctrl"),
                         externals=ext, outer_ring=False, name=cell.name + "_logic",
                         pins=tuple(p for p in logic.pins if p not in ("lout", "tap0")))
    gx0, gy0, gx1, gy1 = G.bbox()
    x_rv, x_rc = G.spine_x["vss"][1], G.spine_x["vctrl"][1]
    if x_rc + 0.82 > xp1 - PLATE_MARGIN:
        raise InputError("layout", f"logic {gx1:.1f} um wide leaves no room under the plate for the vctrl island",
                         "a narrower logic width")

    top = Drawing(kit, cell.name)
    c = top.cell
    line_top = L.top.cell
    for p in line_top.polygons:
        c.add(p.copy())
    for ref in line_top.references:
        c.add(gdstk.Reference(ref.cell, ref.origin, ref.rotation, ref.magnification, ref.x_reflection))
    rename = {"inp": None, "out": None}
    for lb in line_top.labels:
        if lb.text in rename:
            continue
        c.add(lb.copy())
    for p in G.drawing.cell.polygons:
        c.add(p.copy().translate(0, dy))
    for lb in G.drawing.cell.labels:
        c.add(gdstk.Label(lb.text, (lb.origin[0], lb.origin[1] + dy), layer=lb.layer, texttype=lb.texttype))

    # supplies and vctrl: line straps up into the gap, onto the logic's left spines
    for net in ("vdd", "vss", "vctrl"):
        x = sg13g2_rows.SPINES[net]
        strap_top = max(b[1][1] for b in (p.bounding_box() for p in line_top.polygons
                                           if (p.layer, p.datatype) == kit.layers["metal3"])
                        if abs((b[0][0] + b[1][0]) / 2 - x) < 1e-3)
        top.rect("metal3", x - 0.15, strap_top - 0.3, x + 0.15, y_turn + 0.15)
        top.square("via3", x, y_turn, r["Vn_a"])
        lo = G.spine_y[(net, x)][0] + dy
        top.rect("metal4", x - 0.1, y_turn - 0.15, x + 0.1, lo + 0.05)
    # ref: out of the line's first row on Metal4, up a Metal5 riser, into the logic
    xr, _ = G.ext["ref"]
    top.rect("metal4", xr - 0.15, y_in - 0.15, x_in + 0.1, y_in + 0.15)
    top.square("via4", xr, y_in, r["Vn_a"])
    top.rect("metal5", xr - 0.15, y_in - 0.25, xr + 0.15, y_turn + 0.25)
    top.square("via4", xr, y_turn, r["Vn_a"])
    top.rect("metal4", xr - 0.1, y_turn - 0.15, xr + 0.1, y_turn + 0.15)
    # lout: Via4 on the output track, a Metal5 riser, a turn in the gap
    xo, _ = G.ext["lout"]
    top.square("via4", x_out, y_out, r["Vn_a"])
    top.rect("metal5", x_out - 0.15, y_out - 0.25, x_out + 0.15, y_turn + 0.15)
    top.rect("metal5", min(x_out, xo) - 0.15, y_turn - 0.15, max(x_out, xo) + 0.15, y_turn + 0.15)
    top.square("via4", xo, y_turn, r["Vn_a"])
    top.rect("metal4", xo - 0.1, y_turn - 0.15, xo + 0.1, y_turn + 0.15)
    # tap0: Via4 on row 0's T1 track, a Metal5 riser over the rows, a turn in the gap
    xt, _ = G.ext["tap0"]
    top.square("via4", x_t0, y_t0, r["Vn_a"])
    top.rect("metal5", x_t0 - 0.15, y_t0 - 0.25, x_t0 + 0.15, y_turn + 0.15)
    top.rect("metal5", min(x_t0, xt) - 0.15, y_turn - 0.15, max(x_t0, xt) + 0.15, y_turn + 0.15)
    top.square("via4", xt, y_turn, r["Vn_a"])
    top.rect("metal4", xt - 0.1, y_turn - 0.15, xt + 0.1, y_turn + 0.15)

    # filter: one bottom plate, one MIM over the line and one over the logic
    yp0 = round(ly0 - 0.3, 3)
    m1y = yp0 + PLATE_MARGIN
    logic_top = gy1 + dy
    # the bare plate between the two MIMs stays under the 30 um Metal5 width that needs a slit
    # (Slt.c.M5): the upper MIM tops the logic only while that gap allows
    m2y = max(m1y + side + PLATE_MARGIN + 1.0, min(logic_top - side, m1y + side + SLIT_FREE))
    yp1 = m2y + side + PLATE_MARGIN
    mx = xp0 + PLATE_MARGIN
    top.rect("metal5", xp0, yp0, xp1, yp1)
    _mim(top, kit, mx, m1y, side)
    _mim(top, kit, mx, m2y, side)
    # the two top plates joined across the gap, and led up to the island over the vctrl spine
    top.rect("topmetal1", mx + 1.0, m1y + side - 1.0, mx + 3.0, m2y + 1.0)
    isl = (x_rc - 0.82, yp1 + 0.8, x_rc + 0.82, yp1 + 0.8 + 2.6)
    top.rect("topmetal1", isl[0], m2y + side - 1.0, isl[2], isl[3])
    top.rect("metal5", *isl)
    tv = r["TV1_a"]
    yv = isl[3] - 0.85
    top.rect("topvia1", x_rc - tv / 2, yv - tv / 2, x_rc + tv / 2, yv + tv / 2)
    y4 = isl[1] + 0.5
    top.square("via4", x_rc, y4, r["Vn_a"])
    lo_c, hi_c = G.spine_y[("vctrl", x_rc)]
    top.rect("metal4", x_rc - 0.1, hi_c + dy - 0.05, x_rc + 0.1, y4 + 0.15)
    # bottom plate onto the right vss spine
    lo_s, hi_s = (v + dy for v in G.spine_y[("vss", x_rv)])
    n_v = 0
    yy = lo_s + 0.3
    while yy < min(hi_s, yp1) - 0.3:
        top.square("via4", x_rv, yy, r["Vn_a"])
        n_v += 1
        yy += 5.0
    if not n_v:
        raise InputError("layout", "the filter plate does not cover the vss spine", "overlap")
    ring = _ring(top, kit, ly0)
    info = {"line_bbox": (lx0, ly0, lx1, ly1), "logic_dy": dy, "logic_bbox": (gx0, gy0 + dy, gx1, gy1 + dy),
            "plate": (xp0, yp0, xp1, yp1), "island": isl, "island_via4": (x_rc, y4), "ring": ring,
            "pairs": len(G.pairs), "trunks": len(G.trunks), "ext": {k: v[0] for k, v in G.ext.items()}}
    c.flatten()
    return CoreLayout(top, info)


def _ring(top: Drawing, kit, line_y0) -> tuple:
    """ptap guard ring around the whole core, bridged on Metal1 to the line's own (vss) ring."""
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    g = 0.7
    box = sg13g2_rows.ring(top, kit, (x0 - g, y0 - g, x1 + g, y1 + g), "p")
    top.rect("metal1", 20.0, box[1] + 0.29, 20.6, line_y0 + 0.2)
    return box
