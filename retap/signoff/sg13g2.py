"""SG13G2 sign-off of one block: the kit's KLayout DRC (full rule set, no density) and LVS,
R/C extraction by the engine the kit's table names for the block (``Kit.pex_engines``:
klayout-pex, or the klayout.db wire-RC estimate) and the guard-ring check, with the verdict in
build/sg13g2/<block>/signoff.json (``pex_engine`` and ``pex_level``: "extracted" or "estimate").

A failing block raises SignoffFailed (exit status 1); a missing tool (kpex included) raises
ToolMissing: no engine stands in for another, and no run is stopped by the clock.
DRC and extraction run side by side: they only read the GDS.
"""
from __future__ import annotations

import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from retap.cells.base import Cell
from retap.errors import InputError, RetapError
from retap.kits.base import PEX_LEVELS
from retap.layout import sg13g2_cell
from retap.layout.flatten import flatten
from retap.signoff import cdl, guard_ring_sg13g2, klayout_ihp, kpex, pin_bridges, wire_rc

from retap.errors import SignoffFailed  # noqa: E402,F401  (re-exported for callers)
from retap.util import BUILD  # noqa: E402


def area_um2(drawing) -> float:
    x0, y0, x1, y1 = drawing.bbox()
    return round((x1 - x0) * (y1 - y0), 3)


def core_area_limit_um2() -> float:
    """The core_area row of retap/spec/table.csv, in um2."""
    from retap.spec import table
    (row,) = [r for r in table.load() if r["quantity"] == "core_area"]
    lim = table.row_limit(row, "sg13g2")
    if row["unit"] != "mm2" or lim.op != "<=":
        raise RetapError(f"core_area row reads {row['limit']} {row['unit']}: expected '<= x' mm2")
    return lim.a * 1e6


ENGINES = ("kpex", "wire_rc")  # what this flow runs (the kit's table names one per block)
LOOP = ("pd", "pump", "startup", "filter", "core")  # the loop's blocks; their Cells are rt_<name>


def table_name(cell_name: str) -> str:
    """A block's name in the kit's extraction table: the loop's Cells rt_<name> go by <name>
    (as ``signoff --block`` names them), every other block by its Cell's name."""
    short = cell_name[3:] if cell_name.startswith("rt_") else None
    return short if short in LOOP else cell_name


def engine_for(kit, name: str, pex: str | None = None) -> dict:
    """{"engine", "level", "why"} of block `name`: the kit's table (Kit.pex_rule), or ``pex`` when
    a caller names the engine itself (a test's quick estimate); the record says which."""
    rule = kit.pex_rule(name)
    if pex is None or pex == rule["engine"]:
        return {"engine": rule["engine"], "level": rule["level"], "why": rule.get("why", "")}
    if pex not in ENGINES:
        raise InputError("pex", f"engine {pex!r} unknown", ", ".join(ENGINES))
    return {"engine": pex, "level": PEX_LEVELS[pex],
            "why": f"chosen by the caller (the {kit.name} kit's table names {rule['engine']} for {name})"}


def extract(kit, gds, netlist, top: str, outdir: Path, cell=None, *, engine: str = "kpex", why: str = "") -> dict:
    """R/C extraction by ``engine`` ("kpex" or "wire_rc"), run to its end. A missing kpex raises
    ToolMissing naming it: the estimate is never taken in its place."""
    if engine not in ENGINES:
        raise InputError("pex", f"engine {engine!r} unknown", ", ".join(ENGINES))
    t0 = time.monotonic()
    if engine == "kpex":
        p = kpex.extract(kit, gds, netlist, top, outdir / "pex")
        out = {"r_count": p.r_count, "c_count": p.c_count, "netlist": str(p.spice), "ports": list(p.ports),
               "tool": f"klayout-pex {kpex.KPEX_VERSION} 2.5D RC"}
    else:
        out = wire_rc.extract(kit, gds, top, outdir / "pex_wire_rc", cell)
        out["tool"] = "klayout.db wire RC from the kit's ITF"
    out.update(engine=engine, level=PEX_LEVELS[engine], why=why, seconds=round(time.monotonic() - t0, 2))
    return out


def signoff(kit, block: Cell, *, outdir=None, raise_on_fail: bool = True,
            layout=None, name: str | None = None, pex: str | None = None) -> dict:
    """Lay out, check and extract `block`; write signoff.json and return its content.

    ``layout(kit, block)`` draws it (default: the flat-cell generator); it returns an object
    with ``write(path)`` and ``bbox()``, e.g. ``retap.layout.sg13g2_line.draw``. LVS holds the
    block's ordered pin list too (``klayout_ihp.run_lvs(pins=)``).
    The extraction engine is the kit's table's for the block (``name``, default
    ``table_name(block.name)``); ``pex`` names one instead (see ``engine_for``). signoff.json
    carries it (``pex_engine``), the level of its netlist (``pex_level``) and why (``pex_why``)."""
    rule = engine_for(kit, name or table_name(block.name), pex)
    if rule["engine"] == "kpex":
        kpex.kpex_exe()  # a missing kpex stops here, naming it, before any tool runs
    outdir = Path(outdir or BUILD / kit.name / block.name)
    outdir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    dw = (layout or sg13g2_cell.draw)(kit, block)
    gds = outdir / f"{block.name}.gds"
    dw.write(gds)
    net = cdl.write(kit, block, outdir / f"{block.name}.cdl")
    t_gen = time.monotonic() - t0
    with ThreadPoolExecutor(3) as ex:
        fd = ex.submit(klayout_ihp.run_drc, kit, gds, block.name, outdir / "drc", full=True)
        fl = ex.submit(klayout_ihp.run_lvs, kit, gds, net, block.name, outdir / "lvs", pins=block.pins)
        # the wire-RC estimate reads a flat device list
        fp = ex.submit(extract, kit, gds, net, block.name, outdir, flatten(block) if block.instances else block,
                       engine=rule["engine"], why=rule["why"])
        d, v, p = fd.result(), fl.result(), fp.result()
    t1 = time.monotonic()
    g = guard_ring_sg13g2.check(kit, gds, block.name)
    if block.instances:  # a line: one ring around all of it as well (a refusal said once)
        g += [x for x in guard_ring_sg13g2.enclosing(kit, gds, block.name) if x not in g]
    t_guard = time.monotonic() - t1
    bridges = pin_bridges.check(kit, gds, block.name)  # every port label on drawn metal
    result = {
        "block": block.name, "kit": kit.name, "gds": str(gds), "cdl": str(net),
        "drc_errors": d.errors, "drc_by_rule": d.by_rule, "drc_rules": "full",
        "lvs_match": v.match, "lvs_outcome": v.outcome, "lvs_pins_ok": v.pins_ok,
        "lvs_pin_problems": v.pin_problems,
        "pex_r_count": p["r_count"], "pex_c_count": p["c_count"], "pex_netlist": p["netlist"],
        "pex_ports": p.get("ports"), "pex_engine": p["engine"], "pex_level": p["level"],
        "pex_corner": kit.pairing("tt")["extraction"],  # the ITF the kit ships (typ)
        "pex_tool": p["tool"], "pex_why": p["why"],
        "guard_ring": not g, "guard_ring_problems": g,
        "pin_bridges": bridges["problems"], "pins_checked": bridges["pins"],
        "area_um2": area_um2(dw),
        "seconds": {"layout": round(t_gen, 2), "drc": round(d.seconds, 2), "lvs": round(v.seconds, 2),
                    "pex": p["seconds"], "guard": round(t_guard, 2)},
    }
    reasons = []
    if block.name == "rt_core":  # the core is held against the specification's area row
        lim = core_area_limit_um2()
        result["area_limit_um2"] = lim
        result["area_within_spec"] = result["area_um2"] <= lim
        if not result["area_within_spec"]:
            reasons.append(f"core area {result['area_um2']} um2 over the core_area row's {lim:g} um2")
    if d.errors:
        reasons.append(f"{d.errors} DRC errors ({', '.join(f'{k}: {n}' for k, n in d.by_rule.items())})")
    if not v.match:
        reasons.append(f"LVS: {v.outcome}")
    if not (p["r_count"] > 0 and p["c_count"] > 0):
        reasons.append(f"PEX found R={p['r_count']} C={p['c_count']}")
    if g:
        reasons.append("guard ring: " + "; ".join(g))
    if bridges["problems"]:
        reasons.append(f"{len(bridges['problems'])} pin(s) over no drawn metal or bridging an open in it "
                       f"(first: {bridges['problems'][0]})")
    result["passed"] = not reasons
    result["failures"] = reasons
    path = outdir / "signoff.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    if reasons and raise_on_fail:
        raise SignoffFailed(block.name, reasons, path)
    return result


def _table_engines() -> dict:
    from retap.kits.sg13g2 import KIT
    return {b: r["engine"] for b, r in KIT.pex_engines.items() if b != "default"}


# The blocks the kit's table does not give the default engine (retap/kits/sg13g2.py says why),
# derived from that table for callers that name the engine; signoff() reads the table itself.
PEX_ENGINE = _table_engines()

# row length (um) per loop block alone: about square blocks
ROW_WIDTH = {"pd": 30.0, "pump": 90.0, "startup": 70.0}


def loop_blocks(kit) -> dict:
    """The loop's blocks under their short names: name -> (Cell, layout function)."""
    from functools import partial

    from retap.cells import core, pd, pump, startup
    from retap.layout import sg13g2_core, sg13g2_rows

    out = {n: (c, partial(sg13g2_rows.draw, width=ROW_WIDTH[n])) for n, c in
           (("pd", pd.phase_detector(kit)), ("pump", pump.charge_pump(kit)), ("startup", startup.startup(kit)))}
    out["filter"] = (core.default_filter(kit), None)
    out["core"] = (core.core(kit), sg13g2_core.draw)
    return out


def main(argv=None) -> int:
    """python -m retap.signoff.sg13g2 [BLOCK...]: sign off blocks of retap.layout.sg13g2_blocks
    and retap.layout.sg13g2_cells (the diff and regulated cells' blocks, the interpolator
    segment, the diff and regulated 32-tap lines), the loop's blocks (pd, pump, startup,
    filter, core; written to build/sg13g2/<name>/), or ``lineN`` (e.g. line32): the N-tap
    current-starved delay line. Without BLOCK: all of them, line32 included."""
    from retap.kits import get_kit
    from retap.layout import sg13g2_blocks, sg13g2_cells

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit("sg13g2")
    blocks = sg13g2_blocks.blocks(kit)
    cells = sg13g2_cells.blocks(kit)  # the diff and regulated cells' blocks and lines
    loop = LOOP
    status = 0
    t_all, times = time.monotonic(), []
    for n in argv or list(blocks) + list(cells) + ["line32"] + list(loop):
        layout = None
        outdir = None
        if n in cells:
            blocks[n], layout = cells[n]
        if n in loop:
            blocks[n], layout = loop_blocks(kit)[n]
            outdir = BUILD / kit.name / n
        if n.startswith("line") and n[4:].isdigit() and int(n[4:]) >= 1:
            # lineN: the starved-stage delay line with N taps, in the compact tiled layout
            from retap.cells import line, starved
            from retap.layout import sg13g2_line

            blocks[n] = line.line(kit, starved, n_taps=int(n[4:]))
            layout = sg13g2_line.draw
        if n not in blocks:
            print(f"block: {n!r} unknown (allowed: {', '.join(list(blocks) + [b for b in loop if b not in blocks])}, "
                  "lineN)", file=sys.stderr)
            return 2
        try:
            r = signoff(kit, blocks[n], layout=layout, outdir=outdir, name=n)
            print(f"{n}: passed, area {r['area_um2']} um2, R {r['pex_r_count']}, C {r['pex_c_count']}, "
                  f"seconds {r['seconds']}", flush=True)
            times.append((n, "passed", r["seconds"]))
        except RetapError as e:
            print(str(e), file=sys.stderr, flush=True)
            status = max(status, e.exit_status)
            p = Path(getattr(e, "path", "") or "/nonexistent")
            sec = json.loads(p.read_text()).get("seconds", {}) if p.is_file() else {}
            times.append((n, "FAILED", sec))
    steps = ("layout", "drc", "lvs", "pex", "guard")
    print(f"\n{'block':22s} {'verdict':7s} " + " ".join(f"{s_:>7s}" for s_ in steps) + "   (seconds; drc, lvs and pex run side by side)")
    for n, verdict, sec in times:
        print(f"{n:22s} {verdict:7s} " + " ".join(f"{sec.get(s_, float('nan')):7.1f}" for s_ in steps))
    print(f"total wall time {time.monotonic() - t_all:.1f} s for {len(times)} blocks")
    return status


if __name__ == "__main__":
    sys.exit(main())
