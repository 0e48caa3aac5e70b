"""Pin shapes that hold a net together, checked on the drawing layers alone (issue 37).

A pin shape (`<metal>_pin`) marks a port; on silicon only the drawing layer is made. Magic reads
SKY130's pin shapes as metal, so a gap in a rail's drawing layer under its pin shape is bridged
in Magic's extraction: neither its DRC nor its LVS sees the open. This check traces the
connectivity of the kit's routing stack (``Kit.wiring``: conductors and the cuts between them,
drawing layers only) with klayout.db and, for every pin shape, finds the drawing-layer nets it
touches: a pin shape over two or more of them bridges an open, one over none marks a port with
no metal under it; a port label (on the pin or the label purpose) with no drawn metal of its
layer under it is a finding too. SG13G2's deck connects the drawing layers only (its pin shapes
do not conduct) and the blocks label their ports without pin shapes: there the labels are what
is checked. A layout with no pin shape and no label at all is no verdict: a problem.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from retap.errors import InputError, RetapError


def check(kit, gds, top: str) -> dict:
    """{"pins": pin shapes and labels checked, "problems": [text]}; a layout with none of them
    has a problem too (no verdict). Raises RetapError for a layout whose top cell is missing and
    InputError for a kit without its wiring stack."""
    if len(kit.wiring) < 1 or len(kit.wiring) % 2 != 1:
        raise InputError("wiring", f"{kit.name}: {kit.wiring!r}", "conductors and cuts alternating, a conductor at each end")
    ly = kdb.Layout()
    ly.read(str(Path(gds)))
    cell = ly.cell(top)
    if cell is None:
        raise RetapError(f"pin bridges: no top cell {top} in {gds}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    layers = {}
    for name in kit.wiring:
        idx = ly.find_layer(*kit.layers[name])
        layers[name] = l2n.make_polygon_layer(idx if idx is not None else ly.layer(*kit.layers[name]), name)
    for i, name in enumerate(kit.wiring):
        l2n.connect(layers[name])
        if i % 2 == 1:  # a cut joins the conductors below and above it
            l2n.connect(layers[kit.wiring[i - 1]], layers[name])
            l2n.connect(layers[name], layers[kit.wiring[i + 1]])
    l2n.extract_netlist()
    dbu = ly.dbu
    pins, problems = 0, []
    # every port label (on the pin or the label purpose) must sit on drawn metal of its layer
    for text, layer, p, on_metal in port_labels(kit, ly, cell):
        pins += 1
        if not on_metal:
            problems.append(f"label {text!r} on {layer} at ({p.x * dbu:.3f}, {p.y * dbu:.3f}): no "
                            f"{layer.rsplit('_', 1)[0]} drawn under it")
    for name in kit.wiring[::2]:
        di = ly.find_layer(*kit.layers[name])
        drawn = kdb.Region(cell.begin_shapes_rec(di)).merged() if di is not None else kdb.Region()
        pin_key = f"{name}_pin"
        pi = ly.find_layer(*kit.layers[pin_key]) if pin_key in kit.layers else None
        if pi is None:
            continue
        for shape in kdb.Region(cell.begin_shapes_rec(pi)).merged().each():
            pins += 1
            under = (drawn & kdb.Region(shape)).merged()
            nets = set()
            for piece in under.each():
                p = _inside(piece)
                net = l2n.probe_net(layers[name], kdb.DPoint(p.x * dbu, p.y * dbu))
                nets.add(net.cluster_id if net is not None else None)
            b = shape.bbox()
            where = f"{pin_key} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})"
            if not nets:
                problems.append(f"{where}: no {name} drawn under it (a port with no metal on silicon)")
            elif len(nets) > 1:
                problems.append(f"{where}: joins {len(nets)} {name} nets that only the pin shape connects "
                                f"(an open in the drawing layer under the pin)")
    if pins == 0:  # nothing to hold: a finding, never a pass
        problems.append(f"{top} has no pin shape or label on any of {', '.join(kit.wiring[::2])}: no verdict")
    return {"pins": pins, "problems": problems}


def port_labels(kit, ly: kdb.Layout, cell: kdb.Cell, purposes=("pin", "label")) -> list[tuple]:
    """[(text, its layer's name, position, on drawn metal of its conductor)] of the top cell's
    labels on the `purposes` of the kit's conductors (``Kit.wiring``)."""
    out = []
    for name in kit.wiring[::2]:
        di = ly.find_layer(*kit.layers[name])
        drawn = kdb.Region(cell.begin_shapes_rec(di)).merged() if di is not None else kdb.Region()
        for purpose in purposes:
            key = f"{name}_{purpose}"
            ti = ly.find_layer(*kit.layers[key]) if key in kit.layers else None
            for sh in cell.shapes(ti).each() if ti is not None else ():
                if sh.is_text():
                    p = sh.text.trans.disp
                    on = not drawn.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()
                    out.append((sh.text.string, key, p, on))
    return out


def _inside(poly: kdb.Polygon) -> kdb.Point:
    """A point inside a polygon (its bbox centre when that lies inside, else the centre of the
    first of its trapezoids)."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    for t in kdb.Region(poly).decompose_trapezoids_to_region().each():
        c = t.bbox().center()
        if poly.inside(c):
            return c
    return poly.bbox().center()
