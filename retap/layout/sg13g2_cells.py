"""SG13G2 layouts of the differential and regulated delay cells' blocks and of their 32-tap
lines, all drawn by the row-pair placer (retap.layout.sg13g2_rows) from the same ``Cell`` the
CDL comes from.

Lines: the placer takes devices in instance order, so the line's instances are reordered for
locality (CDL and LVS do not depend on the order): bias and splitter first, then stage k, its
tap converter and the segment k joining its output to the next, in chain order with the
dummies where ``retap.cells.line`` puts them. The regulated line's stages sit on vreg
(their pMOS bodies too) and the segments' buffers on vdd; a pair's P row is one NWell on one
body net, so stages and segments go in alternating chunks (``REG_CHUNK`` stages, then their
segments). A ptap ring on vss closes around each block (its guard ring).
"""
from __future__ import annotations

from functools import partial

from retap.cells.base import Cell
from retap.layout import sg13g2_rows

# row length (um) of each block alone: about square blocks
WIDTH = {"diff_stage": 12.0, "diff_bias": 20.0, "diff_tap": 12.0, "diff_split": 12.0,
         "reg_stage": 8.0, "reg_bias": 160.0, "interp_segment": 45.0}
# nets the lines share along their whole length: Metal4 spines left of the rows
LINE_SPINES = {"diff": ("vdd", "vss", "vctrl", "vbn"), "regulated": ("vdd", "vss", "vreg")}
LINE_WIDTH = {"diff": 60.0, "regulated": 145.0}  # the regulated bias resistor alone is 142 um long
REG_CHUNK = 12


def _chain_order(cell: Cell, chunk: int | None = None) -> Cell:
    """The line's instances with each stage followed by its converter and its segment (or, with
    ``chunk``, ``chunk`` stages then their segments)."""
    insts = list(cell.instances)
    segs = {dict(zip(i.cell.pins, i.nets))["a"]: i for i in insts if i.cell.name == "interp_segment"}
    stages = [i for i in insts if i.cell.name.endswith("_stage")]
    convs = {dict(zip(i.cell.pins, i.nets))["inp"]: i for i in insts if i.cell.name == "diff_tap"}
    used = set(map(id, stages)) | set(map(id, convs.values())) | set(map(id, segs.values()))
    head = [i for i in insts if id(i) not in used]
    order, segs_chunk = list(head), []
    for k, st in enumerate(stages):
        nets = dict(zip(st.cell.pins, st.nets))
        node = nets["outp"]
        conv = convs.get(node)
        if conv is not None:
            node = dict(zip(conv.cell.pins, conv.nets))["out"]
        seg = segs.get(node)
        order.append(st)
        if conv is not None:
            order.append(conv)
        if seg is not None:
            (segs_chunk if chunk else order).append(seg)
        if chunk and ((k + 1) % chunk == 0 or k == len(stages) - 1):
            order += segs_chunk
            segs_chunk = []
    if sorted(i.name for i in order) != sorted(i.name for i in insts):
        missing = {i.name for i in insts} - {i.name for i in order}
        raise AssertionError(f"{cell.name}: instances left out of the chain order: {sorted(missing)}")
    return Cell(cell.name, cell.pins, cell.devices, tuple(order), params=cell.params)


def draw_line(kit, cell: Cell, *, family: str, **kw):
    """Row-pair layout of a diff or regulated line ``cell`` (``family``: 'diff' | 'regulated')."""
    ordered = _chain_order(cell, REG_CHUNK if family == "regulated" else None)
    kw = {"width": LINE_WIDTH[family], "spines": LINE_SPINES[family], "spread": True, **kw}
    return sg13g2_rows.draw(kit, ordered, **kw)


def draw_block(kit, cell: Cell, **kw):
    spines = ("vdd", "vss", "vreg") if "vreg" in {n for d in cell.devices for n in d.nets} else ("vdd", "vss")
    kw = {"width": WIDTH.get(cell.name, 20.0), "spines": spines, "spread": True, **kw}
    return sg13g2_rows.draw(kit, cell, **kw)


def blocks(kit, *, lines: bool = True) -> dict:
    """name -> (Cell, layout function): the diff cell's stage, bias, tap converter and
    splitter, the regulated cell's stage and bias, the interpolator segment alone, and
    (``lines``) the diff and regulated 32-tap lines."""
    from retap.cells import diff, interp, line, regulated

    cells = [diff.stage(kit), diff.bias(kit), diff.tap(kit), diff.splitter(kit),
             regulated.stage(kit), regulated.bias(kit), interp.segment(kit)]
    out = {c.name: (c, draw_block) for c in cells}
    if lines:
        for fam, mod in (("diff", diff), ("regulated", regulated)):
            c = line.line(kit, mod)
            out[c.name] = (c, partial(draw_line, family=fam))
    return out
