"""SKY130 sign-off of one block: Magic full DRC, Magic+netgen LVS, Magic R/C extraction and
the guard-ring check, with the verdict in build/sky130/<block>/signoff.json.

A failing block raises SignoffFailed (exit status 1); a missing tool raises ToolMissing.
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from retap.cells.base import Cell, netlist
from retap.layout.flatten import flatten
from retap.errors import RetapError
from retap.signoff import klayout_sky130, magic, netgen, pin_bridges, res_heads
from retap.signoff import pins as pins_mod
from retap.signoff.pins import subckt_ports
from retap.signoff.guard_ring import check_guard_ring

from retap.errors import SignoffFailed  # noqa: E402,F401  (re-exported for callers)
from retap.util import BUILD  # noqa: E402


def drc(kit, gds, top: str, rundir=None) -> dict:
    return magic.drc(kit, gds, top, rundir)


_FIXED_W = re.compile(r"(sky130_fd_pr__res_(?:x?high)_po)_(\d+)p(\d+)(\s)")


def generic_resistors(text: str) -> str:
    """Magic names poly resistors by their fixed width (..._res_high_po_0p35 l=2); the kit's
    0p35 subcircuit is the generic model with w=0.35, and the Cell's netlist uses the
    generic one with W, so the layout netlist is rewritten to the same form."""
    return _FIXED_W.sub(lambda m: f"{m.group(1)} w={m.group(2)}.{m.group(3)}{m.group(4)}", text)


def lvs(kit, gds, top: str, schematic_spice, rundir=None, pins: tuple | None = None) -> dict:
    """{'match', 'clean', 'property_errors', 'pins_ok', 'report', 'seconds'}. With `pins` (the
    block's ordered pin list) the comparison is of the two netlists each wrapped in a cell that
    instantiates the block by position in that order (pin_order_wrappers): a schematic whose
    .subckt line lists its ports in another order, or a layout with a pin more or less, fails."""
    rundir = Path(rundir or Path(gds).parent / "lvs")
    layout_spice, t_ext = magic.extract_lvs(kit, gds, top, rundir)
    layout_spice.write_text(generic_resistors(layout_spice.read_text()))
    if pins:
        out = compare_pinned(kit, layout_spice, Path(schematic_spice), top, tuple(pins), rundir)
    else:
        out = netgen.compare(kit, layout_spice, schematic_spice, top, rundir)
    out["layout_spice"] = str(layout_spice)
    out["seconds"] = round(out["seconds"] + t_ext, 2)
    return out


def compare_pinned(kit, layout_spice: Path, schematic_spice: Path, top: str, pins: tuple, rundir) -> dict:
    """netgen on the two netlists wrapped by position in `pins` (pin_order_wrappers), and the pin
    lists themselves: the schematic's .subckt line must list exactly `pins` in that order and
    the layout's the same set (a pin that reaches no device still counts: netgen lets an
    unconnected port pass). Any difference sets pins_ok False and is listed in
    'pin_list_problems'."""
    lay_w, sch_w, name = pin_order_wrappers(layout_spice, schematic_spice, top, pins, rundir)
    out = netgen.compare(kit, lay_w, sch_w, name, rundir)
    problems = pins_mod.problems(subckt_ports(schematic_spice.read_text(), top),
                                 subckt_ports(layout_spice.read_text(), top), pins)
    out["pin_list_problems"] = problems
    if problems:
        out["pins_ok"] = False
        out["clean"] = False
    return out


def pin_order_wrappers(layout_spice: Path, schematic_spice: Path, top: str, pins: tuple, rundir) -> tuple:
    """Both netlists with a wrapper cell `<top>_pinorder` whose ports are `pins`: the schematic's
    instantiates the block by position in that order (as a parent, the symbol and the hand-over
    netlist do), the layout's by name (Magic orders the extracted ports its own way). netgen then
    matches the block by name inside and the wrapper by its connections, so two ports swapped in
    the schematic's .subckt line, or a pin only one side has, leave the wrapper unmatched."""
    rundir = Path(rundir)
    name = f"{top}_pinorder"
    lay_text = layout_spice.read_text()
    sch_text = schematic_spice.read_text()
    lay_ports = subckt_ports(lay_text, top)
    subckt_ports(sch_text, top)  # the schematic must have the block at all
    lay_w = rundir / f"{top}_layout_pinorder.spice"
    sch_w = rundir / f"{top}_schematic_pinorder.spice"
    lay_w.write_text(lay_text + f"\n.subckt {name} {' '.join(pins)}\nXW {' '.join(lay_ports)} {top}\n.ends\n")
    sch_w.write_text(sch_text + f"\n.subckt {name} {' '.join(pins)}\nXW {' '.join(pins)} {top}\n.ends\n")
    return lay_w, sch_w, name


def pex(kit, gds, top: str, rundir=None, style: str | None = None) -> dict:
    return magic.pex(kit, gds, top, rundir, style)


def write_schematic(kit, cell: Cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell.name}: schematic from the Cell description\n" + netlist(kit, cell) + "\n")
    return path


def signoff(kit, block: Cell, layout=None, *, outdir=None, raise_on_fail: bool = True) -> dict:
    """Lay out (unless a layout is given), check and extract `block`; write signoff.json.

    `layout` is anything with .write(path) and .area_um2 (e.g. rowplace.RowLayout); by
    default the row placer's, or the folded tiling for a tapped line."""
    from retap.layout.demo_cells import layout_for

    outdir = Path(outdir or BUILD / kit.name / block.name)
    outdir.mkdir(parents=True, exist_ok=True)
    layout = layout or layout_for(kit, block)
    t0 = time.monotonic()
    gds = layout.write(outdir / f"{block.name}.gds")
    t_gen = time.monotonic() - t0
    sch = write_schematic(kit, block, outdir / f"{block.name}_schematic.spice")
    d = drc(kit, gds, block.name, outdir / "drc")
    k = klayout_sky130.drc(kit, gds, block.name, outdir / "drc_klayout")  # every sign-off runs both decks
    v = lvs(kit, gds, block.name, sch, outdir / "lvs", pins=block.pins)
    p = pex(kit, gds, block.name, outdir / "pex")
    t1 = time.monotonic()
    g = check_guard_ring(kit, gds, block.name)
    t_guard = time.monotonic() - t1
    heads = res_heads.check(kit, gds, block.name)
    bridges = pin_bridges.check(kit, gds, block.name)  # Magic reads pin shapes as metal
    result = {
        "block": block.name, "kit": kit.name, "gds": str(gds),
        "drc_errors": d["errors"], "drc_by_rule": d["by_rule"],
        "klayout_drc_errors": k["errors"], "klayout_drc_by_rule": k["by_rule"],
        "lvs_match": bool(v["match"] and v["property_errors"] == 0 and v["pins_ok"]),
        "lvs_property_errors": v["property_errors"], "lvs_pins_ok": v["pins_ok"],
        "lvs_report": v["report"],
        "pex_r_count": p["r_count"], "pex_c_count": p["c_count"], "pex_netlist": p["path"],
        "pex_c_per_pin_f": {n: p["c_per_net"].get(n, 0.0) for n in block.pins},
        "pex_note": p["note"],
        "guard_ring": g["enclosed"],
        "res_heads": heads["heads"], "res_heads_open": heads["open"],
        "pin_bridges": bridges["problems"], "pins_checked": bridges["pins"],
        "area_um2": layout.area_um2,
        "seconds": {"layout": round(t_gen, 2), "drc": d["seconds"],
                    "klayout_drc": k["seconds"], "lvs": v["seconds"],
                    "pex": p["seconds"], "guard": round(t_guard, 2)},
    }
    reasons = []
    if d["errors"]:
        reasons.append(f"{d['errors']} DRC errors (Magic)")
    if k["errors"]:
        reasons.append(f"{k['errors']} DRC errors (KLayout deck: {', '.join(k['by_rule'])})")
    if not result["lvs_match"]:
        reasons.append(f"LVS: match={v['match']} property_errors={v['property_errors']} pins_ok={v['pins_ok']}")
    if not (p["r_count"] > 0 and p["c_count"] > 0):
        reasons.append(f"PEX found R={p['r_count']} C={p['c_count']}")
    if g["enclosed"] is not True:  # an open ring, and a check that found no device (refused)
        reasons.append(f"guard ring: {g['why']}")
    if heads["open"]:
        reasons.append(f"{len(heads['open'])} poly-resistor head(s) without a contact cut (first at "
                       f"{heads['open'][0]})")
    if bridges["problems"]:
        reasons.append(f"{len(bridges['problems'])} pin(s) over no drawn metal or bridging an open in it "
                       f"(first: {bridges['problems'][0]})")
    n_res = sum(1 for d in flatten(block).devices if d.role == "res")
    if n_res and not heads["bodies"]:
        reasons.append(f"resistor-head check found no resistor body; the schematic has {n_res}")
    result["passed"] = not reasons
    result["failures"] = reasons
    # the extraction engine and its level, as the kit states them up front (retap/kits)
    rule = kit.pex_rule(block.name)
    result.update(pex_engine=rule["engine"], pex_level=rule["level"],
                  pex_corner=kit.pairing("tt")["extraction"])
    path = outdir / "signoff.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    if reasons and raise_on_fail:
        raise SignoffFailed(block.name, reasons, path)
    return result


def main(argv=None) -> int:
    """python -m retap.signoff.sky130 BLOCK: sign off a block from retap.layout.demo_cells."""
    from retap.kits import get_kit
    from retap.layout import demo_cells

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit("sky130")
    blocks = demo_cells.blocks(kit, whole_line=True)  # Cells only: cheap to build
    names = argv or list(blocks)
    unknown = [n for n in names if n not in blocks]
    if unknown:
        print(f"block: {', '.join(unknown)} unknown (allowed: {', '.join(blocks)})", file=sys.stderr)
        return 2
    status = 0
    for n in names:
        try:
            r = signoff(kit, blocks[n], demo_cells.layout_for(kit, blocks[n]), outdir=BUILD / kit.name / n)
            print(f"{n}: passed, DRC {r['drc_errors']} (KLayout {r['klayout_drc_errors']}), LVS match, "
                  f"PEX R {r['pex_r_count']} C {r['pex_c_count']}, area {r['area_um2']} um2, "
                  f"seconds {r['seconds']}", flush=True)
        except RetapError as e:
            print(str(e), file=sys.stderr)
            status = max(status, e.exit_status)
    return status


if __name__ == "__main__":
    sys.exit(main())
