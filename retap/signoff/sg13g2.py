"""SG13G2 sign-off of one block: the kit's KLayout DRC (full rule set, no density) and LVS,
klayout-pex R/C extraction (klayout.db wire-RC estimate when kpex cannot be had) and the
guard-ring check, with the verdict in build/sg13g2/<block>/signoff.json.

A failing block raises SignoffFailed (exit status 1); a missing tool raises ToolMissing.
DRC and extraction run side by side: they only read the GDS.
"""
from __future__ import annotations

import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from retap.cells.base import Cell
from retap.errors import RetapError, ToolMissing
from retap.layout import sg13g2_cell
from retap.layout.flatten import flatten
from retap.signoff import cdl, guard_ring_sg13g2, klayout_ihp, kpex, wire_rc

from retap.errors import SignoffFailed  # noqa: E402,F401  (re-exported for callers)
from retap.util import BUILD  # noqa: E402


def area_um2(drawing) -> float:
    x0, y0, x1, y1 = drawing.bbox()
    return round((x1 - x0) * (y1 - y0), 3)


def extract(kit, gds, netlist, top: str, outdir: Path, cell=None) -> dict:
    """klayout-pex; its absence (no Python 3.12, no network for pip) falls back to wire_rc."""
    try:
        p = kpex.extract(kit, gds, netlist, top, outdir / "pex")
        return {"engine": f"klayout-pex {kpex.KPEX_VERSION} 2.5D RC", "r_count": p.r_count,
                "c_count": p.c_count, "netlist": str(p.spice), "ports": list(p.ports),
                "seconds": round(p.seconds, 2)}
    except ToolMissing as e:
        w = wire_rc.extract(kit, gds, top, outdir / "pex_wire_rc", cell)
        w["engine"] = f"klayout.db wire RC (kpex unavailable: {e})"
        return w


def signoff(kit, block: Cell, *, outdir=None, raise_on_fail: bool = True, full_drc: bool = True,
            rings: bool = True, layout=None) -> dict:
    """Lay out, check and extract `block`; write signoff.json and return its content.

    ``rings=False`` draws the devices without tap rings: a layout that must fail (tests).
    ``layout(kit, block, rings=...)`` draws it (default: the flat-cell generator); it returns
    an object with ``write(path)`` and ``bbox()``, e.g. ``retap.layout.sg13g2_line.draw``."""
    outdir = Path(outdir or BUILD / kit.name / block.name)
    outdir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    dw = (layout or sg13g2_cell.draw)(kit, block, rings=rings)
    gds = outdir / f"{block.name}.gds"
    dw.write(gds)
    net = cdl.write(kit, block, outdir / f"{block.name}.cdl")
    t_gen = time.monotonic() - t0
    with ThreadPoolExecutor(3) as ex:
        fd = ex.submit(klayout_ihp.run_drc, kit, gds, block.name, outdir / "drc", full=full_drc)
        fl = ex.submit(klayout_ihp.run_lvs, kit, gds, net, block.name, outdir / "lvs")
        # the wire-RC fallback reads a flat device list
        fp = ex.submit(extract, kit, gds, net, block.name, outdir, flatten(block) if block.instances else block)
        d, v, p = fd.result(), fl.result(), fp.result()
    t1 = time.monotonic()
    g = guard_ring_sg13g2.check(kit, gds, block.name)
    if block.instances:  # a line: one ring around all of it as well
        g += guard_ring_sg13g2.enclosing(kit, gds, block.name)
    t_guard = time.monotonic() - t1
    result = {
        "block": block.name, "kit": kit.name, "gds": str(gds), "cdl": str(net),
        "drc_errors": d.errors, "drc_by_rule": d.by_rule, "drc_rules": "full" if full_drc else "main only",
        "lvs_match": v.match, "lvs_outcome": v.outcome,
        "pex_r_count": p["r_count"], "pex_c_count": p["c_count"], "pex_netlist": p["netlist"],
        "pex_ports": p.get("ports"), "pex_engine": p["engine"],
        "guard_ring": not g, "guard_ring_problems": g,
        "area_um2": area_um2(dw),
        "seconds": {"layout": round(t_gen, 2), "drc": round(d.seconds, 2), "lvs": round(v.seconds, 2),
                    "pex": p["seconds"], "guard": round(t_guard, 2)},
    }
    reasons = []
    if d.errors:
        reasons.append(f"{d.errors} DRC errors ({', '.join(f'{k}: {n}' for k, n in d.by_rule.items())})")
    if not v.match:
        reasons.append(f"LVS: {v.outcome}")
    if not (p["r_count"] > 0 and p["c_count"] > 0):
        reasons.append(f"PEX found R={p['r_count']} C={p['c_count']}")
    if g:
        reasons.append("guard ring: " + "; ".join(g))
    result["passed"] = not reasons
    result["failures"] = reasons
    path = outdir / "signoff.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    if reasons and raise_on_fail:
        raise SignoffFailed(block.name, reasons, path)
    return result


def main(argv=None) -> int:
    """python -m retap.signoff.sg13g2 [BLOCK...]: sign off blocks of retap.layout.sg13g2_blocks,
    or ``lineN`` (e.g. line32): the N-tap current-starved delay line."""
    from retap.kits import get_kit
    from retap.layout import sg13g2_blocks

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit("sg13g2")
    blocks = sg13g2_blocks.blocks(kit)
    status = 0
    for n in argv or list(blocks):
        layout = None
        if n.startswith("line") and n[4:].isdigit() and int(n[4:]) >= 1:
            # lineN: the starved-stage delay line with N taps, in the compact tiled layout
            from retap.cells import line, starved
            from retap.layout import sg13g2_line

            blocks[n] = line.line(kit, starved, n_taps=int(n[4:]))
            layout = sg13g2_line.draw
        if n not in blocks:
            print(f"block: {n!r} unknown (allowed: {', '.join(blocks)}, lineN)", file=sys.stderr)
            return 2
        try:
            r = signoff(kit, blocks[n], layout=layout)
            print(f"{n}: passed, area {r['area_um2']} um2, R {r['pex_r_count']}, C {r['pex_c_count']}, "
                  f"seconds {r['seconds']}")
        except RetapError as e:
            print(str(e), file=sys.stderr)
            status = max(status, e.exit_status)
    return status


if __name__ == "__main__":
    sys.exit(main())
