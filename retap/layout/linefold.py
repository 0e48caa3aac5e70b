"""The tapped delay line folded into rows: tiles of one stage and the interpolator segment it
drives, rows snaking (odd rows run right to left, each tile mirrored), one guard ring whose
dividers separate and join the rows.

A tile is a cluster of the row placer (rowplace.place_row) with its four resistors lying
as one horizontal chain under the tile's channel, so a row is as tall as its transistors and
channel, not as a standing 10 um resistor. Nets no resistor head reaches (vdd, vctrl, vbp,
the stage's inner nodes, the sub-tap outputs) take met2 tracks laid over the transistors
themselves; the channel below keeps only the tap and divider nodes. vss climbs from each
nmos source to the ring divider above its row. Nets that leave a row (vctrl, vbp, vdd, and
the two tap nodes passed from the last tile of a row to the first of the next) reach a met3
riser outside the row through a via2 at the end of their met2 track: the global ones on the
left, the row-to-row ones on the side where the snake turns.

The line's dummies are the first and last tiles, so the dummy stages sit at both ends of
the snake. Kit-free except for the rule names the row placer already uses.
"""
from __future__ import annotations

import math
import re

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout.drawing import Drawing
from retap.layout.flatten import flatten
from retap.layout.rowplace import RowLayout, place_row
from retap.layout.taps import draw_ring, draw_tap, tap_width

# Which nmos stand left of their tile's n-well (the rest stand right), tried in turn; the
# smallest line wins. With the sizes of the time and before the over-device tracks, 32 taps:
# stage + buffer 1 left 10,165 um2, + buffer 2 10,311, + buffer 3 10,458, stage alone 10,750.
LEFT_UNITS = (
    (r"^BIAS_", r"_M[PN]S?[12]$", r"_MB[PN]1$"),
    (r"^BIAS_", r"_M[PN]S?[12]$", r"_MB[PN]2$"),
    (r"^BIAS_", r"_M[PN]S?[12]$", r"_MB[PN]3$"),
    (r"^BIAS_", r"_M[PN]S?[12]$"),
)
OVER_LEVELS = 6  # met2 tracks over the devices (as many as stay inside the ring)
DEVICE_GAP = 0.1  # implant edges of neighbouring transistors: 0 gave met1.2 and nsdm.1 errors
RISER_PITCH = 0.7  # met3 riser 0.33 wide (a via2 pad) + m3.2 0.3, on the grid


def tiles(cell: Cell) -> list[list]:
    """Device clusters in line order: [bias + first stage + its segment], [stage + segment]...

    Stage instance i (node i-1 -> node i) and segment instance i (node i -> node i+1) of
    retap.cells.line form tile i; the last stage has no segment of its own. A differential
    line's tap converter (instance C<stage>) joins its stage's tile, its input splitter
    (SPLIT) the first tile with the bias."""
    names = {i.name for i in cell.instances}
    once = ("BIAS", "SPLIT")
    conv = {i.name for i in cell.instances if i.name[:1] == "C" and i.name[1:] in names}
    stages = [i for i in cell.instances
              if i.cell.name != "interp_segment" and i.name not in once and i.name not in conv]
    segs = [i for i in cell.instances if i.cell.name == "interp_segment"]
    flat = flatten(cell)
    by_prefix: dict = {}
    for d in flat.devices:
        by_prefix.setdefault(d.name.split("_", 1)[0], []).append(d)
    out = []
    for k, st in enumerate(stages):
        group = list(by_prefix.get(st.name, [])) + list(by_prefix.get("C" + st.name, []))
        if k < len(segs):
            group += by_prefix.get(segs[k].name, [])
        out.append(group)
    for name in reversed(once):
        if name in by_prefix:
            out[0] = by_prefix[name] + out[0]
    return out


def arrange(group: list, left_units: tuple) -> tuple[list, set]:
    """The tile's devices in row order and the nmos drawn left of the well (those matching
    `left_units`), so each well edge carries part of the pmos-to-nmos nets and the channel
    needs fewer tracks than with every nmos on one side."""
    def left(d):
        return any(re.search(pat, d.name) for pat in left_units)
    pm = [d for d in group if d.role == "pmos"]
    nm = [d for d in group if d.role == "nmos"]
    rest = [d for d in group if d.role not in ("pmos", "nmos")]
    pm = [d for d in pm if left(d)] + [d for d in pm if not left(d)]
    return pm + nm + rest, {d.name for d in nm if left(d)}


def _split(n: int, rows: int) -> list[range]:
    q, r = divmod(n, rows)
    out, a = [], 0
    for k in range(rows):
        b = a + q + (1 if k < r else 0)
        out.append(range(a, b))
        a = b
    return out


def fold_line(kit, cell: Cell, *, n_rows: int | None = None, max_finger_w: float = 1.5,
              left_units: tuple | None = None) -> RowLayout:
    """The line in n_rows snaking rows (default: an even count, 4 for 32 taps);
    left_units picks the nmos split (default: the smallest of LEFT_UNITS)."""
    if left_units is None:
        return min((fold_line(kit, cell, n_rows=n_rows, max_finger_w=max_finger_w, left_units=lu)
                    for lu in LEFT_UNITS), key=lambda lay: lay.area_um2)
    return fold_groups(kit, cell, tiles(cell), n_rows=n_rows, max_finger_w=max_finger_w,
                       left_units=left_units)


def fold_groups(kit, cell: Cell, groups: list, *, n_rows: int | None = None,
                max_finger_w: float | None = 1.5, left_units: tuple = (),
                rows: list | None = None, probes: tuple = ()) -> RowLayout:
    """Any block as snaking rows of device clusters (`groups`, in order along the snake)
    inside one guard ring: the line's tiles, or the gates of a logic block. `rows` gives the
    split explicitly (lists of groups, bottom row first, each in snake order) instead. probes:
    internal nets labelled (plain label, first row they are routed in) for post-layout benches."""
    if rows is None:
        # an even row count brings the line's output back beside its input, where the phase
        # detector compares them; about 3 tiles along per row height keeps the block squarish
        n_rows = n_rows or 2 * max(1, round(math.sqrt(len(groups) / 3) / 2))
        if not 1 <= n_rows <= len(groups):
            raise InputError("n_rows", f"{n_rows}", f"1 .. {len(groups)} (the line has {len(groups)} tiles)")
        rows = [[groups[i] for i in idx] for idx in _split(len(groups), n_rows)]
    ring_net = "vss"
    row_groups = [[g[::-1] for g in reversed(gs)] if r % 2 else list(gs) for r, gs in enumerate(rows)]
    lefts = set()
    for gs in row_groups:
        for k, g in enumerate(gs):
            gs[k], ln = arrange(g, left_units)
            lefts |= ln
    row_nets = [{n for g in gs for d in g for n in d.nets} for gs in row_groups]
    # a net in more than two rows, or in two rows not next to each other, rides a left riser
    shared = {}
    for r, nets in enumerate(row_nets):
        for n in nets:
            shared.setdefault(n, []).append(r)
    shared = {n: rs for n, rs in shared.items() if len(rs) > 1 and n != ring_net}
    glob = sorted(n for n, rs in shared.items() if len(rs) > 2 or rs[1] - rs[0] > 1)
    turns = {n: rs[0] for n, rs in shared.items() if n not in glob}  # net -> lower row of the pair
    # riser columns shared by nets whose row ranges do not meet (interval packing)
    left_x, col_end = {}, []
    for n in sorted(glob, key=lambda n: (min(shared[n]), n)):
        lo, hi = min(shared[n]), max(shared[n])
        k = next((k for k, end in enumerate(col_end) if end < lo), len(col_end))
        col_end[k:k + 1] = [hi]
        left_x[n] = -1.2 - k * RISER_PITCH
    turn_slots: dict = {}
    for n in sorted(turns):
        turn_slots.setdefault(turns[n], []).append(n)
    pins = set(cell.pins)
    unknown = sorted(set(probes) - set().union(*row_nets))
    if unknown:
        raise InputError("probes", f"{unknown} are not nets of {cell.name}", "nets of the block")

    def layout_rows(right_edge: float) -> list:
        out = []
        labelled, probed = set(), set()
        for r, gs in enumerate(row_groups):
            ports = {n: x for n, x in left_x.items() if n in row_nets[r]}
            for lower in (r - 1, r):
                for k, n in enumerate(turn_slots.get(lower, [])):
                    if lower % 2 == 0:  # even row ends on the right: the snake turns there
                        ports[n] = right_edge + RISER_PITCH / 2 + k * RISER_PITCH
                    else:
                        ports[n] = left_x_end - k * RISER_PITCH
            labels = {n for n in row_nets[r] if n in pins and n not in labelled}
            labelled |= labels
            here = {n for n in probes if n in row_nets[r] and n not in probed}
            probed |= here
            sub = Cell(f"{cell.name}_row{r}", tuple(sorted(row_nets[r])),
                       tuple(d for g in gs for d in g))
            out.append(place_row(kit, sub, groups=gs, res_strip=True, max_finger_w=max_finger_w,
                                 ports=ports, labels=labels, ring=False,
                                 left_nmos=frozenset(lefts), body_to_ring=True,
                                 device_gap=DEVICE_GAP, thin_tracks=True,
                                 over_levels=OVER_LEVELS, probes=sorted(here)))
        return out

    left_x_end = min(left_x.values(), default=-1.2) - RISER_PITCH
    first = layout_rows(0.0)
    right = max(row.inner_box[2] for row in first)  # beyond devices, chains and their risers
    rows = layout_rows(right)
    missing = pins - {lb.text for row in rows for lb in row.drawing.cell.labels}
    if missing:
        raise InputError("layout", f"pins {sorted(missing)[:5]} have no track", "pins that are device nets")
    return _compose(kit, cell.name, rows)


def _compose(kit, name: str, rows: list) -> RowLayout:
    R = kit.rules
    t = tap_width(kit)
    dw = Drawing(kit, name)
    x0 = min(r.inner_box[0] for r in rows)
    x1 = max(r.inner_box[2] for r in rows)
    y = 0.0
    dys, inner = [], []
    for row in rows:
        bx0, by0, bx1, by1 = row.inner_box
        dy = dw.snap(y - by0)
        dys.append(dy)
        inner.append((by0 + dy, by1 + dy))
        for p in row.drawing.cell.polygons:
            dw.cell.add(p.copy().translate(0, dy))
        for lb in row.drawing.cell.labels:
            c = lb.copy()
            c.origin = (c.origin[0], c.origin[1] + dy)
            dw.cell.add(c)
        y = by1 + dy + t
    outer = draw_ring(dw, x0, inner[0][0], x1, inner[-1][1], t)
    h = R["licon.1"] / 2 + R["licon.5a"]
    for (_, top), _next in zip(inner, inner[1:]):
        draw_tap(dw, "p", x0, top, x1, top + t, li=False, end_margin=t + R["licon.7"])
        yc = top + t / 2
        dw.rect("li", x0 - t / 2 - h, yc - h, x1 + t / 2 + h, yc + h)
    # met3 risers joining each net's port points across rows
    points: dict = {}
    for row, dy in zip(rows, dys):
        for net, px in row.ports.items():
            points.setdefault((net, px), []).append(row.tracks[net] + dy)
    for (net, px), ys in points.items():
        if len(ys) < 2:
            continue
        for yv in ys:
            _via2(dw, px, yv)
        half = _m3_half(kit)
        dw.rect("met3", px - half, min(ys) - half, px + half, max(ys) + half)
    out = RowLayout(dw, name, outer)
    # (net, x) -> track ys each met3 riser joins: where a caller can land on a net from above
    out.risers = {k: ys for k, ys in points.items() if len(ys) > 1}
    return out


def _m3_half(kit) -> float:
    R = kit.rules
    return (R["via2.1a"] + 2 * R["m3.4"]) / 2


def _via2(dw, x: float, y: float) -> None:
    """via2 with a met2 pad long along the track (via2.5 on the two ends, via2.4 across), so it
    stays inside a track pitch."""
    R = dw.kit.rules
    c = R["via2.1a"]
    dw.square("via2", x, y, c)
    dw.rect("met2", x - c / 2 - R["via2.5"], y - c / 2 - R["via2.4"], x + c / 2 + R["via2.5"], y + c / 2 + R["via2.4"])
    dw.square("met3", x, y, c + 2 * R["m3.4"])
