"""Layout of the DLL core (retap.cells.core). The starved line, which the compact line tile
draws, goes through retap.layout.core_tile (the line as one row, the logic rows over it); any
other line (the rival delay cells) through folded_core_layout below: every transistor block
folded into one snake of rows inside one guard ring, the MiM filter laid over the rows.

Rows from the bottom: the line's four rows (row 0 starts at the line input on the left, row 3
ends with the line output back on the left), then the detector (left, beside the line's
output and the reference riser), then the pump and the sequencer's gates, each row filled
up to the line's row length. Nets joining rows ride the fold's met3 risers (left for nets in
several rows, at the turn for nets of neighbouring rows), so the detector's two inputs reach
it through risers of one kind and length class. The rows use li, met1 and met2 inside, and met3
only in the risers outside them; the filter (met3 bottom on vss, capm, via3, met4 top on
vctrl) lies over the rows between the risers: its top plate reaches the vctrl riser by a met4
strap and a via3, its bottom plate the ring's bottom side by a via stack.
"""
from __future__ import annotations

import math

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout.drawing import Drawing
from retap.layout.groups import LOOKAHEAD, MAX_FINGER_W, named_groups  # noqa: F401  (read here too)
from retap.layout.groups import est_width as _est_width
from retap.layout.groups import pack_rows as _pack
from retap.layout.flatten import flatten
from retap.layout.linefold import LEFT_UNITS, _split, fold_groups, tiles
from retap.layout.mimarray import array_shape, array_size, draw_mim_array
from retap.layout.rowplace import RowLayout
from retap.layout.taps import tap_width
from retap.layout.vias import via_stack

LINE_ROWS = 4
# detector next to the line's output (its load-balancing twin beside it: retap.cells.core),
# then the sequencer (early/late in), then the pump its switch commands drive: each hand-over
# between blocks stays between neighbouring rows
LOGIC_ORDER = ("TB0", "TB32", "PD", "PDD", "SU", "CP")
ROW_FILL = 1.02  # logic row length as a share of the line row length (estimated; swept: 1.02 smallest)


def _groups_under(flat: Cell, prefix: str, child: Cell) -> list[list]:
    """The flat devices of instance `prefix`, one cluster per child instance (gate)."""
    return list(named_groups(flat, prefix, child).values())


def core_rows(kit, cell: Cell) -> list[list]:
    flat = flatten(cell)
    by_name = {d.name: d for d in flat.devices}
    inst = {i.name: i for i in cell.instances}
    line_tiles = [[by_name[f"LINE_{d.name}"] for d in g] for g in tiles(inst["LINE"].cell)]
    rows = [[line_tiles[i] for i in idx] for idx in _split(len(line_tiles), LINE_ROWS)]
    cap = ROW_FILL * max(sum(_est_width(kit, g) for g in r) for r in rows)
    logic = []
    for name in LOGIC_ORDER:
        logic += _groups_under(flat, name, inst[name].cell)
    rows += _pack(logic, [_est_width(kit, g) for g in logic], cap)
    return rows


def _free_x(dw, box) -> tuple[float, float]:
    """Widest x interval inside `box` that no met3 shape crosses (between the risers)."""
    spans = sorted((p.bounding_box()[0][0], p.bounding_box()[1][0])
                   for p in dw.cell.polygons if (p.layer, p.datatype) == dw.layer("met3"))
    best, x = (box[0], box[0]), box[0]
    for a, b in spans + [(box[2], box[2])]:
        if a - x > best[1] - best[0]:
            best = (x, a)
        x = max(x, b)
    return best


def _clear(dw, layers, x0, y0, x1, y1) -> bool:
    want = {dw.layer(n) for n in layers}
    for p in dw.cell.polygons:
        if (p.layer, p.datatype) in want:
            (a, b), (c, d) = p.bounding_box()
            if a < x1 and c > x0 and b < y1 and d > y0:
                return False
    return True


def core_layout(kit, cell: Cell) -> RowLayout:
    """The core's layout: with the compact line tile when the tile draws the core's line
    (retap.layout.core_tile: the line as one row, the logic rows over it, the filter over
    those), else every block folded into one snake of rows (folded_core_layout)."""
    from retap.layout.tile import supports
    (line,) = [i.cell for i in cell.instances if i.name == "LINE"]
    if supports(kit, line):
        from retap.layout.core_tile import tile_core_layout
        return tile_core_layout(kit, cell)
    return folded_core_layout(kit, cell)


def folded_core_layout(kit, cell: Cell) -> RowLayout:
    """Line and logic folded into one snake of rows, the filter over them (see the module text):
    for the lines the tile does not draw (the rival delay cells)."""
    R = kit.rules
    (flt,) = [i.cell for i in cell.instances if i.name == "FLT"]
    units, side = len(flt.devices), flt.devices[0].w
    lu = (r"^LINE_BIAS_",) + tuple(r"^LINE_.*" + p for p in LEFT_UNITS[0][1:])
    from retap.cells.core import probe_nets
    lay = fold_groups(kit, cell, [], rows=core_rows(kit, cell), max_finger_w=MAX_FINGER_W, left_units=lu,
                      probes=probe_nets())
    dw = lay.drawing
    ox0, oy0, ox1, oy1 = lay.ring_box
    fx0, fx1 = _free_x(dw, lay.ring_box)
    # capm.11: capm keeps 1.34 um from unrelated met3 (the risers); the plate encloses capm by capm.3
    m = R["capm.11"] - R["capm.3"] + 0.1
    cols, _ = array_shape(kit, units, side, fx1 - fx0 - 2 * m)
    w, h = array_size(kit, units, side, cols)
    if w > fx1 - fx0 - 2 * m or h > oy1 - oy0:
        raise InputError("filter", f"{units} plates of {side} um ({w:.1f} x {h:.1f} um)",
                         f"an array inside the rows' {fx1 - fx0:.1f} x {oy1 - oy0:.1f} um")
    ax0 = dw.snap(fx0 + m)
    # the array starts above the ring's bottom side, so the via stack there stays clear of capm
    ay0 = dw.snap(oy0 + tap_width(kit) + R["capm.8"] + 0.5)
    arr = draw_mim_array(dw, units, side, ax0, ay0, cols)
    _bottom_to_ring(kit, dw, arr, lay.ring_box)
    _top_to_riser(kit, dw, arr, lay)
    return lay


def _bottom_to_ring(kit, dw, arr, ring_box) -> None:
    """A via stack from the ring's bottom side (li, vss) up to the filter's met3 bottom plate,
    where the ring has no met1/met2 nearby."""
    R = kit.rules
    t = ring_box and (R["licon.1"] + 2 * R["licon.7"])
    yc = dw.snap(ring_box[1] + t / 2)
    x = arr.bottom[0] + 1.0
    while x < arr.bottom[2] - 1.0:
        if _clear(dw, ("met1", "met2", "via1", "via2"), x - 0.6, yc - 0.6, x + 0.6, yc + 0.6):
            break
        x += 0.5
    else:
        raise InputError("filter", "no room on the ring for the bottom-plate via stack", "a clear ring side")
    via_stack(dw, "li", "met3", x, yc)
    half = (R["via2.1a"] + 2 * R["m3.4"]) / 2 + 0.1
    dw.rect("met3", x - half, yc - half, x + half, arr.bottom[1] + half)


def _top_to_riser(kit, dw, arr, lay) -> None:
    R = kit.rules
    risers = [(px, ys) for (net, px), ys in lay.risers.items() if net == "vctrl"]
    if not risers:
        raise InputError("layout", "vctrl has no met3 riser", "vctrl shared by several rows")
    px, ys = min(risers, key=lambda r: abs(r[0] - arr.top[0]))
    y_lo, y_hi = max(min(ys), arr.top[1] + 0.5), min(max(ys), arr.top[3] - 0.5)
    if y_lo > y_hi:
        raise InputError("filter", "vctrl riser does not reach the filter's height", "overlap")
    # between two of the riser's tracks, not at its end (via3.5 wants 0.09 of met3 along it)
    inner = sorted(y for y in ys if y_lo <= y <= y_hi)
    yc = dw.snap((inner[0] + inner[1]) / 2) if len(inner) > 1 else dw.snap((y_lo + y_hi) / 2)
    if not min(ys) + 0.3 <= yc <= max(ys) - 0.3:
        raise InputError("filter", "no room on the vctrl riser for the top plate's via3", "a longer riser")
    dw.square("via3", px, yc, R["via3.1"])
    a, b = sorted((px, arr.top[0] + 1.0))
    hh = max(R["m4.1"], R["via3.1"] + 2 * R["m4.3"]) / 2 + 0.05
    dw.rect("met4", a - hh, yc - hh, b, yc + hh)


def filter_layout(kit, cell: Cell) -> RowLayout:
    """The filter alone (its own sign-off): the array, square-ish, with pins."""
    units, side = len(cell.devices), cell.devices[0].w
    dw = Drawing(kit, cell.name)
    cols, _ = array_shape(kit, units, side)
    arr = draw_mim_array(dw, units, side, 0.0, 0.0, cols)
    top, bot = cell.devices[0].nets
    x0, y0, x1, y1 = arr.top
    dw.rect("met4_pin", x0, y0, x0 + 2, y0 + 2)
    dw.label("met4_pin", top, x0 + 1, y0 + 1)
    bx0, by0, _, _ = arr.bottom
    dw.rect("met3_pin", bx0, by0, bx0 + 0.1, by0 + 0.1)
    dw.label("met3_pin", bot, bx0 + 0.05, by0 + 0.05)
    return RowLayout(dw, cell.name, arr.bottom)


def fold_block(kit, cell: Cell, n_rows: int | None = None) -> RowLayout:
    """A gate-level block (the sequencer) alone as snaking rows of its gates."""
    flat = flatten(cell)
    groups = _groups_under(Cell(cell.name, cell.pins, tuple(
        d.__class__(**{**d.__dict__, "name": "B_" + d.name}) for d in flat.devices)), "B", cell)
    n_rows = n_rows or max(1, round(math.sqrt(sum(_est_width(kit, g) for g in groups) / 12)))
    n_rows = min(n_rows, len(groups))
    return fold_groups(kit, cell, groups, n_rows=n_rows, max_finger_w=MAX_FINGER_W)
