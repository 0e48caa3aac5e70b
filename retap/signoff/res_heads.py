"""Every poly-resistor head has its contact cut: a geometric rule of our own, run in every SKY130
sign-off.

Why: the kit's Magic tech file builds the precision-poly contact from the rpm and poly geometry
alone, without licon, so li over a head extracts as contacted whether the cut is drawn or not,
and neither DRC deck asks for it; with every head's cut of a 32-tap line deleted, Magic DRC,
the KLayout deck and netgen all passed (issue 30: a draw of damaged copies of the signed
blocks). On silicon each such resistor is open.

The rule: the resistor's poly beyond its body (poly not under the body marker, touching it) is
its heads; each head must hold at least one licon. A block with resistor bodies and no head
found is no verdict (the check would have looked at nothing).
"""
from __future__ import annotations

from pathlib import Path

from retap.errors import RetapError


def check(kit, gds, top: str) -> dict:
    """{'bodies': n, 'heads': n, 'open': [(x0, y0, x1, y1) of each head without a cut]}."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(Path(gds)))
    cells = [c for c in ly.top_cells() if c.name == top]
    if not cells:
        raise RetapError(f"resistor-head check: no top cell {top!r} in {gds}")
    cell = cells[0]

    def region(name: str):
        lay, dt = kit.layers[name]
        return kdb.Region(cell.begin_shapes_rec(ly.layer(lay, dt))).merged()

    poly, body, licon = region("poly"), region("poly_res"), region("licon")
    bodies = body.count()
    heads = (poly - body).interacting(body)
    open_ = heads.not_interacting(licon)
    dbu = ly.dbu
    out = {"bodies": bodies, "heads": heads.count(),
           "open": [tuple(round(v * dbu, 4) for v in (b.left, b.bottom, b.right, b.top))
                    for b in (p.bbox() for p in open_.each())]}
    if bodies and not out["heads"]:
        raise RetapError(f"resistor-head check of {top}: {bodies} resistor bodies and no head found")
    return out
