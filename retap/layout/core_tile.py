"""The DLL core (retap.cells.core) with its delay line drawn by the compact line tile
(retap.layout.tile.draw_line) and the logic in snaking rows of the row placer above it.

Floor plan, bottom up:

- the line, one row of tiles with its own p-tap guard ring (vss), exactly as draw_line draws
  it, copied flat into the core's one cell (its internal labels prefixed ``LINE_``, its pins
  renamed to the core's nets: inp -> ref, out -> lout, t0 -> tap0);
- the logic rows (detector, its dummy twin, tap buffers, sequencer, pump) inside a second ring
  that shares the line's top side (one p-tap, li and met1: vss joined by metal) and continues
  the line's left and right sides, so the core is as wide as the line. Row 0 draws every
  transistor beside the next (rowplace's plain style); the rows above draw the sequencer's
  gates stacked (retap.layout.stack: pmos over nmos on one poly per input, a third of the
  length) with up to STACK_LEVELS met2 tracks over them, and the pump's long devices plainly;
- the MiM filter as one row of plates over the logic rows between the two tap straps, its met3
  bottom plate starting on the line's top vss strap (capm.5 over its via2 stacks), never over
  the line's circuits. Its plates are as tall as that band allows (cells.core
  FILTER_MAX_SIDE_UM), and with 8,000 um2 of plate in the ~376 um between the straps the band
  (about 22.6 um) is what sets the core's height above the line.

Row 0 (the one on the line) is symmetric about its middle:
``TB0 | pair | 3 pump units | PD mirrored | PDD | 3 pump units | pair | TB32`` (the right half's
groups mirrored, their nmos left of the well), so TB0 stands over the line's tap 0 run and TB32
over its output run, each reached by one short met3 strap (tap wire = strap + the buffer's
input track); tap0_b and lout_b are met2 tracks of this row from the buffers to the detector
pair in the middle, whose two inputs each buffer drives one of (PD's reference, PDD's line
input and the other way round). Nets the line shares with the logic (ref, vctrl, vdd) ride the
leftmost met3 risers down into the line and land on its input run, vctrl rail and vdd rail.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout.drawing import Drawing
from retap.layout.flatten import flatten
from retap.layout.linefold import DEVICE_GAP, OVER_LEVELS, RISER_PITCH, _m3_half, _via2, arrange
from retap.layout.mimarray import array_shape, array_size, draw_mim_array
from retap.layout.rowplace import RowLayout, place_row
from retap.layout.taps import draw_tap, tap_width
from retap.layout.tile import draw_line, supports
from retap.layout.vias import via, via_stack

MAX_FINGER_W = 1.5
# nets the logic shares with the line, by the riser they ride down into it: ref outermost (it
# lands on the line's input run, which ends a few um inside the ring), then vctrl, then vdd
DOWN = ("vdd", "vctrl", "ref")
ROW_CAPS = tuple(range(448, 356, -8))  # row lengths tried (est. um), longest first
CP_UNITS_PER_SIDE = 3
MATCHED = ("tap0_b", "lout_b")  # the buffer routes: neighbouring levels, so their lengths differ little
STACK_LEVELS = 12  # met2 tracks over the stacked gates (as many as stay inside the ring)


@dataclass
class TileCore(RowLayout):
    """The core's layout with where its interface lies (for checks and reports)."""
    line_box: tuple | None = None  # the line's ring box
    logic_box: tuple | None = None  # outer box of the logic's ring
    filter_box: tuple | None = None  # met3 bottom plate of the filter
    straps: dict = field(default_factory=dict)  # tap net -> {x, y0, y1, offset (um from the buffer input)}
    routes: dict = field(default_factory=dict)  # tap0_b / lout_b -> {length, track_y, x0, x1, layer}
    row0: list = field(default_factory=list)  # group names of row 0, left to right


# -- groups ----------------------------------------------------------------------------------
def _named_groups(flat: Cell, prefix: str, child: Cell) -> dict:
    from retap.layout.groups import named_groups
    return named_groups(flat, prefix, child)


def _mirror(gs: list) -> list:
    return [g[::-1] for g in reversed(gs)]


def _signature(g) -> tuple:
    return tuple(sorted((d.role, d.w, d.l, d.nf, d.m) for d in g))


def logic_plan(kit, cell: Cell, cap: float, n_pairs: int = 1, lead: int = 0):
    """Row 0 (symmetric about its middle) and the other logic groups packed into rows of at
    most `cap` (estimated um). n_pairs: identical sequencer gates set one each side between
    the buffers and the pump units (they set the distance TB0 - TB32 to the line's); lead:
    sequencer gates before TB0 (they set TB0 over tap 0). Returns (rows, row-0 names,
    the nmos drawn left of their well)."""
    from retap.layout.groups import est_width as _est_width
    from retap.layout.groups import pack_rows as _pack
    flat = flatten(cell)
    inst = {i.name: i for i in cell.instances}
    G = {n: _named_groups(flat, n, inst[n].cell) for n in ("TB0", "TB32", "PD", "PDD", "SU", "CP")}
    pd_names = [f"PD_{i.name}" for i in inst["PD"].cell.instances]
    pdd_names = [f"PDD_{i.name}" for i in inst["PDD"].cell.instances]
    cp = list(G["CP"])
    units = [n for n in cp if G["CP"][n] and _signature(G["CP"][n]) == _signature(G["CP"]["CP_U1"])]
    if len(units) < 2 * CP_UNITS_PER_SIDE:
        raise InputError("pump", f"{len(units)} equal units", f">= {2 * CP_UNITS_PER_SIDE}")
    # the outermost units of each half stay in the other rows (the acquisition units first)
    k = CP_UNITS_PER_SIDE
    left_units, right_units = units[-2 * k:-k], units[-k:]
    su = list(G["SU"])
    by_sig: dict = {}
    for n in su:
        by_sig.setdefault(_signature(G["SU"][n]), []).append(n)
    # pairs of identical gates, smallest first (they fine-tune a length)
    cands = sorted((v for v in by_sig.values() if len(v) >= 2),
                   key=lambda v: _est_width(kit, G["SU"][v[0]]))
    pairs = []
    for v in cands:
        v = list(v)
        while len(v) >= 2 and len(pairs) < n_pairs:
            pairs.append((v.pop(0), v.pop(0)))
    used = {n for p in pairs for n in p}
    singles = [n for n in su if n not in used and n != "SU"][:lead]
    used |= set(singles)
    lefts = set()

    def grp(name):
        for d in G.values():
            if name in d:
                return d[name]
        raise KeyError(name)

    left = [*singles, "TB0_I1", "TB0_I2", *[a for a, _ in pairs], *left_units]
    left_groups = [grp(n) for n in left] + _mirror([grp(n) for n in pd_names])
    # the right half is the left half's mirror: PDD as it is and each further group reversed,
    # every nmos left of its well
    right_tail = [*reversed(right_units), *reversed([b for _, b in pairs]), "TB32_I2", "TB32_I1"]
    rh = [grp(n) for n in pdd_names] + [grp(n)[::-1] for n in right_tail]
    right_names = [*pdd_names, *right_tail]
    for g in rh:
        lefts |= {d.name for d in g if d.role == "nmos"}
    row0 = left_groups + rh
    names0 = left + [f"{n}~" for n in reversed(pd_names)] + right_names
    placed = {d.name for g in row0 for d in g}
    rest = []
    for name in ("SU", "CP"):
        rest += [g for g in G[name].values() if g and not {d.name for d in g} & placed]
    rows = [row0] + _pack(rest, [_row_width(kit, g) for g in rest], cap)
    return rows, names0, frozenset(lefts)


def _row_width(kit, g) -> float:
    """Row length of a group in the rows above row 0: stacked gates where they stack
    (retap.layout.stack), the plain style's estimate otherwise."""
    from retap.layout import stack
    from retap.layout.groups import est_width as _est_width
    if stack.stackable(g, kit.rules["poly.1a"]):
        units = stack.plan_units(kit, g)
        if units:
            return stack.group_width(kit, units)
    return _est_width(kit, g)


# -- the logic's rows ------------------------------------------------------------------------
@dataclass
class Folded:
    rows: list  # RowLayout per row (row coordinates)
    row_nets: list
    left_x: dict  # net -> x of its left riser
    ports: list  # per row {net: x}
    flat_cols: list  # row 0's columns (net, x, y_top) with every net (rails too)


def place_logic(kit, pins: tuple, rows: list, *, probes: tuple, lefts: frozenset,
                row0_ports: dict | None = None) -> Folded:
    """fold_groups' rows for the logic, with the DOWN nets given their own outermost left
    risers (they also reach the line below row 0) and extra ports in row 0."""
    ring_net = "vss"
    row_groups = [[g[::-1] for g in reversed(gs)] if r % 2 else list(gs) for r, gs in enumerate(rows)]
    for gs in row_groups:
        for k, g in enumerate(gs):
            gs[k], _ = arrange(g, ())
    row_nets = [{n for g in gs for d in g for n in d.nets} for gs in row_groups]
    where: dict = {}
    for r, nets in enumerate(row_nets):
        for n in nets:
            where.setdefault(n, []).append(r)
    down = [n for n in DOWN if n in where]
    for n in down:
        where[n] = [-1] + where[n]
    shared = {n: rs for n, rs in where.items() if len(rs) > 1 and n != ring_net}
    glob = sorted(n for n, rs in shared.items() if len(rs) > 2 or rs[1] - rs[0] > 1 or n in down)
    turns = {n: rs[0] for n, rs in shared.items() if n not in glob}
    # left columns (k = 0 nearest the rows): global nets and the turns of odd rows, packed by
    # row range; the DOWN nets outermost, ref last
    items = [(min(shared[n]), max(shared[n]), n) for n in glob if n not in down]
    items += [(r, r + 1, n) for n, r in turns.items() if r % 2 == 1]
    left_x, col_end = {}, []
    for lo, hi, n in sorted(items):
        k = next((k for k, end in enumerate(col_end) if end < lo), len(col_end))
        col_end[k:k + 1] = [hi]
        left_x[n] = -1.2 - k * RISER_PITCH
    for j, n in enumerate(down):
        left_x[n] = -1.2 - (len(col_end) + j) * RISER_PITCH
    right_slots: dict = {}
    for n in sorted(n for n, r in turns.items() if r % 2 == 0):
        right_slots.setdefault(turns[n], []).append(n)
    every = set().union(*row_nets)
    label_pins = {n for n in pins if n in every} - set(DOWN) - {ring_net}

    def layout_rows(right_edge: float):
        out, all_ports = [], []
        labelled, probed = set(), set()
        for r, gs in enumerate(row_groups):
            ports = {n: x for n, x in left_x.items() if n in row_nets[r]}
            for lower in (r - 1, r):
                for k, n in enumerate(right_slots.get(lower, [])):
                    if n in row_nets[r]:
                        ports[n] = right_edge + RISER_PITCH / 2 + k * RISER_PITCH
            if r == 0 and row0_ports:
                ports.update(row0_ports)
            labels = {n for n in row_nets[r] if n in label_pins and n not in labelled}
            labelled |= labels
            here = {n for n in probes if n in row_nets[r] and n not in probed}
            probed |= here
            sub = Cell(f"logic_row{r}", tuple(sorted(row_nets[r])), tuple(d for g in gs for d in g))
            out.append(place_row(kit, sub, groups=gs, res_strip=True, max_finger_w=MAX_FINGER_W,
                                 ports=ports, labels=labels, ring=False, left_nmos=lefts,
                                 body_to_ring=True, device_gap=DEVICE_GAP, thin_tracks=True,
                                 over_levels=STACK_LEVELS if r else OVER_LEVELS, probes=sorted(here), stacked=r > 0,
                                 over_first=() if r else MATCHED))
            all_ports.append(ports)
        return out, all_ports

    first, _ = layout_rows(0.0)
    right = max(row.inner_box[2] for row in first)
    placed, ports = layout_rows(right)
    # every net's column x, rails included (a row without rails places its devices alike)
    g0 = row_groups[0]
    sub = Cell("logic_row0_cols", tuple(sorted(row_nets[0])), tuple(d for g in g0 for d in g))
    cols = place_row(kit, sub, groups=g0, res_strip=True, max_finger_w=MAX_FINGER_W, ports={},
                     labels=set(), ring=False, left_nmos=lefts, body_to_ring=True,
                     device_gap=DEVICE_GAP, thin_tracks=True, over_levels=0).columns
    missing = label_pins - {lb.text for row in placed for lb in row.drawing.cell.labels}
    if missing:
        raise InputError("layout", f"pins {sorted(missing)[:5]} have no track", "pins that are device nets")
    return Folded(placed, row_nets, left_x, ports, cols)


# -- composition ------------------------------------------------------------------------------
def _copy(dw: Drawing, src: Drawing, dx: float, dy: float, rename=None, drop=()) -> None:
    for p in src.cell.polygons:
        if drop and any(p.layer == a and p.datatype == b and _contains(p, pt) for (a, b), pt in drop):
            continue
        q = p.copy()
        if dx or dy:
            q.translate(dx, dy)
        dw.cell.add(q)
    for lb in src.cell.labels:
        c = lb.copy()
        c.origin = (round(c.origin[0] + dx, 6), round(c.origin[1] + dy, 6))
        if rename is not None:
            new = rename(lb)
            if new is None:
                continue
            c.text, c.layer, c.texttype = new
        dw.cell.add(c)


def _contains(p, pt) -> bool:
    (a, b), (c, d) = p.bounding_box()
    return a - 1e-6 <= pt[0] <= c + 1e-6 and b - 1e-6 <= pt[1] <= d + 1e-6


def _shapes(dw: Drawing, layer: str, box=None) -> list:
    want = dw.layer(layer)
    out = []
    for p in dw.cell.polygons:
        if (p.layer, p.datatype) != want:
            continue
        (a, b), (c, d) = p.bounding_box()
        if box is None or (a < box[2] and c > box[0] and b < box[3] and d > box[1]):
            out.append((a, b, c, d))
    return out


def _clear(dw, layers, x0, y0, x1, y1) -> bool:
    return not any(_shapes(dw, n, (x0, y0, x1, y1)) for n in layers)


def _strap_spots(line_dw: Drawing, run: tuple, want: float, keep: float = 0.47) -> list:
    """x spots on a tap's met2 run (x0, x1 at y = 0) whose via2 pad keeps m2.2 from the pads
    of the run's via1 cuts, nearest `want` first."""
    vias = [((a + c) / 2) for a, b, c, d in _shapes(line_dw, "via1", (run[0] - 1, -0.5, run[1] + 1, 0.5))]
    g = line_dw.grid
    xs, x = [], run[0] + 0.3
    while x <= run[1] - 0.3 + 1e-9:
        if all(abs(x - v) >= keep for v in vias):
            xs.append(line_dw.snap(x))
        x = round(x + 4 * g, 6)
    if not xs:
        raise InputError("line", f"no via2 spot on the tap run {run}", "a run with room")
    return sorted(xs, key=lambda v: (abs(v - want), v))


def tile_core_layout(kit, cell: Cell) -> TileCore:
    """The core with the tile-drawn line (see the module text): of the row-0 variants (row
    cap, identical gate pairs, lead gates) that fit within the line's width and set both
    buffers over their taps (OFFSET_MAX), the one with the lowest logic rows."""
    inst = {i.name: i for i in cell.instances}
    ln = inst["LINE"]
    if not supports(kit, ln.cell):
        raise InputError("LINE", f"{ln.cell.name} is not a line the tile draws", "the starved line")
    line = draw_line(kit, ln.cell)
    # the search below draws up to 27 logic folds (about a minute); its choice depends only on
    # the sources and the cell, so it is kept on disk and the next call builds it directly
    memo, key = _variant_memo(kit, cell)
    if key in memo:
        try:
            return _build(kit, cell, line, *memo[key])
        except InputError:
            pass
    found = []
    for k, cap in enumerate(ROW_CAPS):
        for n_pairs in range(0, 3):
            for lead in range(0, 3):
                ok = _variant(kit, cell, line, cap, n_pairs, lead)
                if ok is not None:
                    found.append((ok, cap, n_pairs, lead))
        if found and k >= 2:
            break
    why = "no row-0 variant fits the line's width with both buffers over their taps"
    for _ok, cap, n_pairs, lead in sorted(found):
        try:
            out = _build(kit, cell, line, cap, n_pairs, lead)
        except InputError as e:  # no clear strap landing or no room for the matching tail
            why = str(e)
            continue
        _remember(kit, key, (cap, n_pairs, lead))
        return out
    raise InputError("core", why, "a logic that fits")


def _memo_path(kit):
    from retap.util import BUILD
    return BUILD / kit.name / "core_tile_variant.json"


def _read_memo(kit) -> dict:
    import json
    try:
        return json.loads(_memo_path(kit).read_text())
    except (OSError, ValueError):
        return {}


def _variant_memo(kit, cell: Cell) -> tuple:
    """(the choices made so far, this source tree's and cell's key)."""
    import hashlib
    from retap.util import sources_key
    from retap.cells.base import netlist
    key = sources_key() + "-" + hashlib.sha256(netlist(kit, cell).encode()).hexdigest()[:16]
    return {k: tuple(v) for k, v in _read_memo(kit).items()}, key


def _remember(kit, key: str, choice: tuple) -> None:
    import json
    from retap.util import write_atomic
    memo = _read_memo(kit)
    memo[key] = list(choice)
    write_atomic(_memo_path(kit), json.dumps(memo, indent=1) + "\n")


OFFSET_MAX = 2.0  # um a buffer's input may stand beside its tap's run


def _ctx(kit, cell, line):
    from retap.cells.core import probe_nets
    t = tap_width(kit)
    inst = {i.name: i for i in cell.instances}
    lmap = dict(zip(inst["LINE"].cell.pins, inst["LINE"].nets))
    xL, xR = line.ring_box[0] + t, line.ring_box[2] - t
    tr = {lmap[k]: v for k, v in line.runs.items() if k in ("t0", "out")}
    probes = tuple(p for p in probe_nets() if p not in ("tap0", "lout"))
    return lmap, xL, xR, tr, probes


def _fold(kit, cell, cap, n_pairs, lead, probes, ports=None):
    rows, names0, lefts = logic_plan(kit, cell, cap, n_pairs=n_pairs, lead=lead)
    return place_logic(kit, cell.pins, rows, probes=probes, lefts=lefts, row0_ports=ports), names0


def _offsets(fd, xL, xR, tr):
    """The logic's x shift and its columns there: the rows' left edge on the line's (xL), or,
    with the tap runs `tr` and the right edge xR, row 0's two buffers centred on the tap0 and
    lout runs' midpoint as far as the rows stay inside [xL, xR] (the line's bias strip at its
    left end moves the taps off the line's middle; the detector pair sits midway between the
    buffers, so centring keeps the two buffer routes alike)."""
    x_lo = min(r.inner_box[0] for r in fd.rows)
    dx = xL - x_lo
    if tr:
        cols0 = {}
        for n, x, _ in fd.flat_cols:
            cols0.setdefault(n, []).append(x)
        if "tap0" in cols0 and "lout" in cols0:
            c_row = (sum(cols0["tap0"]) / len(cols0["tap0"]) + sum(cols0["lout"]) / len(cols0["lout"])) / 2
            c_line = (sum(tr["tap0"]) + sum(tr["lout"])) / 4
            x_hi = max(r.inner_box[2] for r in fd.rows)
            dx = min(max(c_line - c_row, xL - x_lo), xR - 1.0 - x_hi)
            dx = round(round(dx / 0.005) * 0.005, 6)
    cols = {}
    for n, x, _ in fd.flat_cols:
        cols.setdefault(n, []).append(x + dx)
    return dx, cols


def _variant(kit, cell, line, cap, n_pairs, lead):
    """(logic height, buffer offset) of a variant, or None when it does not fit."""
    lmap, xL, xR, tr, probes = _ctx(kit, cell, line)
    try:
        fd, _ = _fold(kit, cell, cap, n_pairs, lead, probes)
    except InputError:
        return None
    dx, cols = _offsets(fd, xL, xR, tr)
    if max(r.inner_box[2] for r in fd.rows) + dx > xR - 1.0:
        return None
    off = max(_off(cols["tap0"], tr["tap0"]), _off(cols["lout"], tr["lout"]))
    if off > OFFSET_MAX:
        return None
    return (round(sum(r.inner_box[3] - r.inner_box[1] for r in fd.rows), 3), round(off, 3))


def _build(kit, cell: Cell, line, cap: float, n_pairs: int, lead: int) -> TileCore:
    R = kit.rules
    t = tap_width(kit)
    inst = {i.name: i for i in cell.instances}
    lmap, xL, xR, tr, probes = _ctx(kit, cell, line)
    B = line.bands
    y_base = B.ptap[1]  # the line ring's top side is the logic ring's bottom side
    pins = cell.pins
    fd, names0 = _fold(kit, cell, cap, n_pairs, lead, probes)
    dx, cols = _offsets(fd, xL, xR, tr)
    # each strap lands on its track where no other net's via pad stands on the tracks beside
    # it (the row placer packs those pads for its own columns, not for a via2 in between):
    # the spot of the tap's run nearest the buffer's input that is clear on the row drawn
    # without the port, checked again on the row drawn with it
    want = {n: sum(cols[n]) / len(cols[n]) for n in ("tap0", "lout")}
    cands = {n: _strap_spots(line.drawing, tr[n], want[n]) for n in want}
    skip: dict = {n: set() for n in want}
    for _try in range(8):
        sx = {}
        for n in want:
            ok = [x for x in cands[n] if x not in skip[n]
                  and _pad_clear(kit, fd.rows[0].drawing, x - dx, fd.rows[0].tracks[n])]
            if not ok:
                raise InputError("layout", f"no clear landing for the {n} strap on its track", "a clear track spot")
            sx[n] = ok[0]
        fd2, names0 = _fold(kit, cell, cap, n_pairs, lead, probes, ports={n: round(sx[n] - dx, 6) for n in sx})
        dx2, cols = _offsets(fd2, xL, xR, tr)
        if abs(dx2 - dx) > 1e-6:
            raise InputError("layout", "the strap ports moved the logic", "interior ports")
        bad = [n for n in sx if not _pad_clear(kit, fd2.rows[0].drawing, sx[n] - dx, fd2.rows[0].tracks[n])]
        if not bad:
            fd = fd2
            break
        for n in bad:
            skip[n].add(sx[n])
    else:
        raise InputError("layout", "no clear landing for the tap straps", "a clear track spot")
    dw = Drawing(kit, cell.name)
    # the line, its labels on the core's nets
    pin_rects = []
    line_pins = set(inst["LINE"].cell.pins)
    for lb in line.drawing.cell.labels:
        if lb.text in line_pins and lmap[lb.text] not in pins:
            pin_rects.append(((lb.layer, lb.texttype), lb.origin))

    label_layer = {dw.layer(n + "_pin"): dw.layer(n + "_label") for n in ("met1", "met2", "met3")}

    def rename(lb):
        if lb.text in line_pins:
            net = lmap[lb.text]
            if net in pins:
                return net, lb.layer, lb.texttype
            lay, dt = label_layer.get((lb.layer, lb.texttype), (lb.layer, lb.texttype))
            return net, lay, dt
        return f"LINE_{lb.text}", lb.layer, lb.texttype

    _copy(dw, line.drawing, 0.0, 0.0, rename=rename, drop=pin_rects)
    # the logic rows stacked on the line's top ring side, dividers between them
    y = y_base
    dys, inner = [], []
    for row in fd.rows:
        bx0, by0, bx1, by1 = row.inner_box
        dy = dw.snap(y - by0)
        dys.append(dy)
        inner.append((by0 + dy, by1 + dy))
        _copy(dw, row.drawing, dx, dy)
        y = by1 + dy + t
    y_top = inner[-1][1]
    h = R["licon.1"] / 2 + R["licon.5a"]
    em = t + R["licon.7"]
    yl = (B.ptap[0] + B.ptap[1]) / 2  # the shared side's centre line
    for xa in (xL - t, xR):
        draw_tap(dw, "p", xa, y_base, xa + t, y_top + t, li=False, end_margin=em)
        dw.rect("li", xa + t / 2 - h, yl - h, xa + t / 2 + h, y_top + t / 2 + h)
    draw_tap(dw, "p", xL - t, y_top, xR + t, y_top + t, li=False, end_margin=em)
    dw.rect("li", xL - t / 2 - h, y_top + t / 2 - h, xR + t / 2 + h, y_top + t / 2 + h)
    dividers = []
    for (_, top), _n in zip(inner, inner[1:]):
        draw_tap(dw, "p", xL, top, xR, top + t, li=False, end_margin=em)
        yc = top + t / 2
        dw.rect("li", xL - t / 2 - h, yc - h, xR + t / 2 + h, yc + h)
        dividers.append(yc)
    logic_box = (xL - t, y_base, xR + t, y_top + t)

    # risers: each (net, x) joins its rows' tracks
    half = _m3_half(kit)
    points: dict = {}
    for r, (row, dy) in enumerate(zip(fd.rows, dys)):
        for net, px in fd.ports[r].items():
            if r == 0 and net in sx:
                continue
            points.setdefault((net, round(px + dx, 6)), []).append(row.tracks[net] + dy)
    # The line's top band carries its vss met3 strap (over the ptap, y up to the shared side):
    # nothing of another net crosses it in met3. The DOWN nets leave their risers by a met4
    # jog (each at its own height, over the ring's left side) to a met3 riser outside the
    # rings, then enter the line in met2 (ref: its input run, vctrl: its rail) or met3 (vdd:
    # the line's vdd strap over its n-tap rail).
    y_jog = y_base + R["m3.2"] + 0.2
    outside = xL - t - 0.5
    land = {"ref": 0.0, "vctrl": B.y_vctrl, "vdd": None}
    down = [n for n in DOWN[::-1] if n in fd.left_x]  # ref, vctrl, vdd
    jogs = {}
    for k, n in enumerate(down):
        px = round(fd.left_x[n] + dx, 6)
        yj = dw.snap(y_jog + k * 0.8)
        X = dw.snap(outside - k * RISER_PITCH)
        jogs[n] = (px, yj, X)
        points.setdefault((n, px), [])
    risers = {}
    for (net, px), ys in points.items():
        ext = [jogs[net][1]] if net in jogs and jogs[net][0] == px else []
        if len(ys) + len(ext) < 2:
            continue
        for yv in ys:
            _via2(dw, px, yv)
        lo, hi = min(ys + ext), max(ys + ext)
        dw.rect("met3", px - half, lo - half, px + half, hi + half)
        risers[(net, px)] = ys
    for n, (px, yj, X) in jogs.items():
        _via3(kit, dw, px, yj)
        _via3(kit, dw, X, yj)
        hh = _m4_half(kit)
        dw.rect("met4", X - hh, yj - hh, px + hh, yj + hh)
        if n == "vdd":
            # down beside the rings to the line's vdd strap, into it in met3
            ys = [s for s in _shapes(line.drawing, "met3") if s[3] < 0]
            if not ys:
                raise InputError("line", "no vdd met3 strap", "the tile's supply straps")
            sy0, _, sy1 = ys[0][1], 0, ys[0][3]
            ym = dw.snap((sy0 + sy1) / 2)
            dw.rect("met3", X - half, ym - half, X + half, yj + half)
            dw.rect("met3", X - half, ym - half, xL + 0.5, ym + half)
        else:
            yl_ = land[n]
            dw.rect("met3", X - half, yl_ - half, X + half, yj + half)
            _via2(dw, X, yl_)
            w2 = kit.rules["m2.1"] / 2
            x_in = line.runs["inp"][0] + 0.3 if n == "ref" else xL + 0.3
            dw.rect("met2", X, yl_ - w2, x_in, yl_ + w2)
    # the tap straps: via2 + via3 on the line's run, met4 over the line's top band (its vss
    # strap) up to the buffer's input track, via3 + via2 down onto it
    straps = {}
    for n in ("tap0", "lout"):
        x = sx[n]
        yt = fd.rows[0].tracks[n] + dys[0]
        for yv in (0.0, yt):
            _via2(dw, x, yv)
            via(dw, "via3", x, yv)
        hh = _m4_half(kit)
        dw.rect("met4", x - hh, 0.0, x + hh, yt)
        xs = cols[n]
        span = (min(xs + [x]), max(xs + [x]))
        straps[n] = {"x": x, "y0": 0.0, "y1": round(yt, 4), "offset": round(_off(xs, tr[n]), 4),
                     "length": round(yt + (span[1] - span[0]), 3), "inputs": [round(v, 3) for v in xs]}
    routes = _routes(fd, dx, dys[0])
    _match(kit, dw, routes)
    lay = TileCore(dw, cell.name, None, line_box=line.ring_box, logic_box=logic_box, straps=straps,
                   routes=routes, row0=names0)
    lay.risers = risers
    # the filter's met3 bottom plate (vss) starts on the line's top vss strap and grows out of
    # it: the strap already shields the line below, so the plates add nothing to its nodes
    vss_strap = [s for s in _shapes(line.drawing, "met3") if s[1] > 0 and abs(s[3] - y_base) < 0.05]
    if not vss_strap:
        raise InputError("line", "no vss met3 strap on the line's top band", "the tile's supply straps")
    fb = _filter(kit, dw, [i.cell for i in cell.instances if i.name == "FLT"][0], logic_box,
                 y_base=y_base, risers=risers, y_min_strap=max(v["y1"] for v in straps.values()),
                 y_plate=min(s[1] for s in vss_strap))
    lay.filter_box = fb
    (x0, y0), (x1, y1) = dw.cell.bounding_box()
    lay.ring_box = (line.ring_box[0], line.ring_box[1], logic_box[2], logic_box[3])
    lay.inner_box = (x0, y0, x1, y1)
    return lay


def _m4_half(kit) -> float:
    R = kit.rules
    return max(R["m4.1"], R["via3.1"] + 2 * R["m4.3"]) / 2


def _via3(kit, dw, x: float, y: float) -> None:
    """A via3 on a met3 riser (pad within the riser's width, long along it) and its met4 pad."""
    R = kit.rules
    c = R["via3.1"]
    dw.square("via3", x, y, c)
    dw.rect("met3", x - c / 2 - R["via3.4"], y - c / 2 - R["via3.5"], x + c / 2 + R["via3.4"], y + c / 2 + R["via3.5"])
    h = _m4_half(kit)
    dw.rect("met4", x - h, y - h, x + h, y + h)


def _routes(fd, dx: float, dy0: float) -> dict:
    """tap0_b and lout_b in row 0: one met2 track each from its buffer's output to the
    detector pair, and the met1 columns down to it (length = track span + columns)."""
    out = {}
    for n in ("tap0_b", "lout_b"):
        yt = fd.rows[0].tracks[n]
        cs = [(x + dx, yc) for nn, x, yc in fd.flat_cols if nn == n]
        xs = [c[0] for c in cs]
        drops = sum(abs(yc - yt) for _, yc in cs)
        out[n] = {"layer": "met2", "x0": round(min(xs), 3), "x1": round(max(xs), 3),
                  "track_y": round(yt + dy0, 3), "track": round(max(xs) - min(xs), 3),
                  "columns_um": round(drops, 3), "n_columns": len(cs), "tail": 0.0,
                  "length": round(max(xs) - min(xs) + drops, 3)}
    return out


def _match(kit, dw, routes: dict) -> None:
    """The shorter of the two routes gets a met2 tail along its own track (on from its far
    end, or its near end) so both carry the same length of wire."""
    R = kit.rules
    a, b = sorted(routes, key=lambda n: routes[n]["length"])
    d = round(routes[b]["length"] - routes[a]["length"], 3)
    if d <= 1e-3:
        return
    r = routes[a]
    w = R["m2.1"] / 2
    ext = R["via.1a"] / 2 + R["m2.5"]
    y = r["track_y"]
    keep = R["m2.2"] + 0.02
    for sign, x_end in ((+1, r["x1"]), (-1, r["x0"])):
        x0 = x_end + sign * ext
        x1 = x0 + sign * d
        lo, hi = sorted((x0, x1))
        # clear of every other met2 on this track's level and of the ones beside it
        if _clear(dw, ("met2",), lo + (keep if sign > 0 else 0), y - w - keep,
                  hi + (keep if sign < 0 else 0), y + w + keep):
            dw.rect("met2", lo, y - w, hi, y + w)
            r["tail"] = d
            r["length"] = round(r["length"] + d, 3)
            return
    raise InputError("layout", f"no room for {a}'s {d} um matching tail", "a free track end")


def _pad_clear(kit, row_dw, x: float, y: float) -> bool:
    """Whether a via2's met2 pad on the track at (x, y) keeps m2.2 from every met2 shape but
    the track running through it (other levels, and pads on its own level: a notch)."""
    R = kit.rules
    hx, hy = R["via2.1a"] / 2 + R["via2.5"], R["via2.1a"] / 2 + R["via2.4"]
    sp = R["m2.2"] + 0.01
    for a, b, c, d in _shapes(row_dw, "met2", (x - hx - sp, y - hy - sp, x + hx + sp, y + hy + sp)):
        if abs((b + d) / 2 - y) < 1e-3 and a < x - hx and c > x + hx:
            continue  # the track itself, through the pad
        return False  # another level, or a pad beside it: a notch
    return True


def _off(xs: list, run: tuple) -> float:
    """How far the buffer's input columns stand outside the tap's run along x (0: over it)."""
    c = sum(xs) / len(xs)
    return max(0.0, run[0] - c, c - run[1])


# -- the filter ---------------------------------------------------------------------------------
def _filter(kit, dw, flt: Cell, box: tuple, *, y_base: float, risers: dict, y_min_strap: float,
            y_plate: float | None = None) -> tuple:
    """The MiM array over the logic rows, its met3 bottom plate starting at y_plate (default:
    the shared ring side) on the line's vss met3 strap (the bottom plate's vss), so no plate
    lies over the line's circuits; in the widest x interval its height leaves clear of other
    met3 and met4 (the tap straps). Its top plate reaches the vctrl riser by met4 and a via3,
    above the tap straps' met4."""
    R = kit.rules
    units, side = len(flt.devices), flt.devices[0].w
    m = R["capm.11"] - R["capm.3"] + 0.1
    ay0 = dw.snap(y_base if y_plate is None else y_plate)
    # capm keeps capm.5 from the strap's via2 stacks: the plates start just over them
    v2 = [s[3] for s in _shapes(dw, "via2", (box[0], ay0 - 1.0, box[2], y_base)) if s[3] <= y_base]
    if v2:
        ay0 = max(ay0, dw.snap(max(v2) + R["capm.5"] - R["capm.3"] + R["grid"]))
    for cols in range(units, 0, -1):
        w, hgt = array_size(kit, units, side, cols)
        band = (box[0], ay0 + 1e-3, box[2], ay0 + hgt + m)
        spans = sorted((a, c) for a, b, c, d in _shapes(dw, "met3", band) if d > y_base + 1e-6)
        spans = sorted(spans + [(a - R["m4.2"], c + R["m4.2"]) for a, b, c, d in _shapes(dw, "met4", band)])
        free, x = [], box[0] + tap_width(kit)
        for a, c in spans + [(box[2] - tap_width(kit), box[2])]:
            if a - x > 0:
                free.append((x, a))
            x = max(x, c)
        fit = [f for f in free if f[1] - f[0] >= w + 2 * m]
        if fit:
            break
    else:
        raise InputError("filter", f"{units} plates of {side} um", "room over the logic rows")
    fx0, fx1 = max(fit, key=lambda f: f[1] - f[0])
    ax0 = dw.snap((fx0 + fx1) / 2 - w / 2)
    arr = draw_mim_array(dw, units, side, ax0, ay0, cols)
    vr = [(px, ys) for (net, px), ys in risers.items() if net == "vctrl"]
    if not vr:
        raise InputError("layout", "vctrl has no met3 riser", "vctrl shared by the line and the logic")
    px, ys = min(vr, key=lambda r: abs(r[0] - arr.top[0]))
    lo = max(min(ys), arr.top[1] + 0.5, y_min_strap + 1.0)
    hi = min(max(ys), arr.top[3] - 0.5)
    inner = sorted(yv for yv in ys if lo <= yv <= hi)
    if len(inner) > 1:
        yc = dw.snap((inner[0] + inner[1]) / 2)
    elif lo <= hi - 0.6:
        yc = dw.snap((lo + hi) / 2)
    else:
        raise InputError("filter", f"vctrl riser ({min(ys):g} .. {max(ys):g} um) does not reach the filter "
                         f"above the tap straps ({y_min_strap:g} um)", "a longer riser")
    _via3(kit, dw, px, yc)
    hh = _m4_half(kit)
    a, b = sorted((px, arr.top[0] + 1.0))
    dw.rect("met4", a - hh, yc - hh, b, yc + hh)
    return arr.bottom
