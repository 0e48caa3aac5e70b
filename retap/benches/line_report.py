"""One page on the compact line tile (issue 15) and the line's control law (issue 28): a picture
of one tile and the per-node wiring capacitance of the old folded line and of the tile line
(this run), and the control-law section from retap.benches.control_law's run (its JSON).

    taskset -c 6,7 .venv/bin/python -m retap.benches.line_report            # all steps
    .venv/bin/python -m retap.benches.line_report --page-only               # page from the JSON

Writes docs/img/line-tile.png, docs/line-layout.json and docs/line-layout.md. Steps:

- *Tile picture*: the 32-tap starved line drawn by retap.layout.tile, written to
  build/sky130/line_report/, rendered with KLayout's LayoutView in batch and the kit's
  sky130A.lyp, zoomed to ``Line.tile_box``.
- *Old line*: retap.layout.linefold.fold_line labels only the line's pins, so Magic would give
  the tap nets and the stages' inner nodes generated names. The same layout is drawn again by
  ``fold_groups`` with the nets as ``probes`` (plain met2 labels the row placer puts on the net's
  own column and track) and, for a net passed from one row to the next (no met2 track in its
  first row), a met3 label on its riser. The labelled layout is checked to be fold_line's shape
  for shape (labels only added), then extracted with retap.signoff.magic.pex in
  build/sky130/line_fold_pex (reused while the GDS is byte-identical).
- *New line*: retap.benches.line_postlayout.signed_line (sign-off and Magic extraction, cached).
- Capacitance per net: ``node_caps`` on the extracted netlist (every capacitor on both its
  nets, coupling included), tap nets (``tap_nets``) and stage inner nodes (``inner_nets``).

The line's coverage, lock point, Kvcdl, current and the loop budget are the control-law run's
(retap.benches.control_law), which this page shows in its own section. The page says at its top
what it holds and names the run behind each part: the command and the commit (``--tree-note``
says what the work tree held beyond that commit when it was not clean).
"""
from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import statistics
import sys
import time
from pathlib import Path

from retap.benches import line_postlayout as lp
from retap.errors import InputError
from retap.kits import get_kit
from retap.loop.budget import ICP_MIN_A
from retap.util import BUILD

ROOT = Path(__file__).resolve().parents[2]
DOCS = ROOT / "docs"
PNG = DOCS / "img" / "line-tile.png"
LAW_PNG = DOCS / "img" / "line-control-law.png"  # retap.benches.control_law's plot
JSON_OUT = DOCS / "line-layout.json"
MD_OUT = DOCS / "line-layout.md"
IMG_WIDTH_PX = 1400
IMG_MARGIN_UM = 0.3
PNG_MAX_BYTES = 300_000


def rel(p) -> str:
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def write_gds(cell, path: Path) -> Path:
    """The cell alone in a GDS with a fixed timestamp, so the same drawing gives the same bytes."""
    import gdstk
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))
    return path


# -- a. the tile picture ---------------------------------------------------------------------
def render_tile(kit, lay, gds: Path, png: Path, width: int = IMG_WIDTH_PX) -> dict:
    """One tile (``lay.tile_box``) of the drawn line as a PNG, `width` pixels wide."""
    import klayout.db as kdb
    import klayout.lay as klay
    if lay.tile_box is None:
        raise InputError("tile_box", "none", "a line with at least four stages")
    x0, y0, x1, y1 = lay.tile_box
    m = IMG_MARGIN_UM
    box = kdb.DBox(x0 - m, y0 - m, x1 + m, y1 + m)
    height = round(width * box.height() / box.width())
    lv = klay.LayoutView()
    lv.set_config("background-color", "#000000")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-font", "0")
    lv.load_layout(str(gds), True)
    lyp = kit.path("libs.tech/klayout/tech/sky130A.lyp")
    lv.load_layer_props(str(lyp))
    lv.max_hier()
    lv.zoom_box(box)
    png.parent.mkdir(parents=True, exist_ok=True)
    # linewidth 0, oversampling 1 (no antialiasing: a smaller file), resolution 0 (default)
    lv.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    size = png.stat().st_size
    if size > PNG_MAX_BYTES:
        raise InputError("png", f"{png.name} is {size} bytes", f"under {PNG_MAX_BYTES} bytes")
    return {"png": rel(png), "gds": rel(gds), "lyp": str(lyp), "px": [width, height], "bytes": size,
            "tile_box_um": [round(v, 4) for v in lay.tile_box], "margin_um": m}


# -- b. per-node capacitance -----------------------------------------------------------------
def _shapes(cell) -> list:
    return sorted((p.layer, p.datatype, tuple(tuple(round(c, 4) for c in pt) for pt in p.points))
                  for p in cell.polygons)


def labelled_fold(kit, cell, nets: list, ref) -> tuple:
    """fold_line's layout with `nets` labelled: (RowLayout, how each net was labelled).

    fold_line picks the smallest of LEFT_UNITS; the one whose drawing is fold_line's (`ref`)
    shape for shape is redrawn with the nets as probes (a net with no met2 track in its first
    row is dropped from the probes and labelled on its met3 riser instead)."""
    from retap.layout import linefold as lf
    want = [n for n in nets if n not in cell.pins]
    ref_shapes = _shapes(ref.drawing.cell)
    groups = lf.tiles(cell)
    for lu in lf.LEFT_UNITS:
        plain = lf.fold_groups(kit, cell, groups, left_units=lu)
        if _shapes(plain.drawing.cell) == ref_shapes:
            break
    else:
        raise InputError("fold_line", "no LEFT_UNITS choice redraws it", "one of linefold.LEFT_UNITS")
    probes, no_track = list(want), []
    while True:
        try:
            lay = lf.fold_groups(kit, cell, lf.tiles(cell), left_units=lu, probes=tuple(probes))
            break
        except InputError as e:
            m = re.search(r"net '([^']+)' has no met2 track", str(e))
            if not m or m.group(1) not in probes:
                raise
            probes.remove(m.group(1))
            no_track.append(m.group(1))
    how = {n: "pin label" for n in nets if n in cell.pins}
    how.update({n: "probe label (met2 track)" for n in probes})
    risers = getattr(lay, "risers", {})
    for n in no_track:
        pts = sorted((px, ys) for (net, px), ys in risers.items() if net == n)
        if pts:
            px, ys = pts[0]
            lay.drawing.label("met3_label", n, px, min(ys))
            how[n] = "met3 riser label"
        else:
            how[n] = "unlabelled"
    if _shapes(lay.drawing.cell) != ref_shapes:
        raise InputError("labelled fold_line", "its shapes differ from fold_line's", "labels only added")
    return lay, {"left_units": list(lu), "how": how}


def old_extraction(kit, cell, ref, nets: list, outdir: Path) -> dict:
    """The old (folded) line labelled and extracted; reused while its GDS is the same."""
    from retap.signoff import magic
    lay, info = labelled_fold(kit, cell, nets, ref)
    gds = write_gds(lay.drawing.cell, outdir / f"{cell.name}_fold.gds")
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()[:16]
    done = outdir / "pex.json"
    if done.is_file():
        rec = json.loads(done.read_text())
        if rec.get("gds_sha") == digest and Path(rec["path"]).is_file():
            return rec | {"reused": True}
    res = magic.pex(kit, gds, cell.name, outdir / "pex")
    rec = {"path": res["path"], "gds": str(gds), "gds_sha": digest, "r_count": res["r_count"],
           "c_count": res["c_count"], "pex_seconds": res["seconds"], "area_um2": lay.area_um2, **info}
    done.write_text(json.dumps(rec, indent=1) + "\n")
    return rec | {"reused": False}


def cap_stats(caps: dict) -> dict:
    """min / median / max (fF) over the nets present (C > 0); absent nets listed."""
    have = {n: c * 1e15 for n, c in caps.items() if c > 0}
    missing = sorted(n for n in caps if n not in have)
    if not have:
        return {"n": 0, "missing": missing}
    lo = min(have, key=have.get)
    hi = max(have, key=have.get)
    return {"n": len(have), "min_ff": round(have[lo], 3), "min_net": lo,
            "median_ff": round(statistics.median(have.values()), 3),
            "max_ff": round(have[hi], 3), "max_net": hi, "missing": missing}


def caps_of(netlist: Path, taps: list, inner: list) -> dict:
    text = Path(netlist).read_text()
    ct, ci = lp.node_caps(text, taps), lp.node_caps(text, inner)
    return {"netlist": rel(netlist), "tap": cap_stats(ct), "inner": cap_stats(ci),
            "per_net_ff": {n: round(c * 1e15, 3) for n, c in (ct | ci).items()}}


def _f(v, nd=2) -> str:
    return "-" if v is None else f"{v:.{nd}f}"


def _made(run: dict | None) -> str:
    """`command` at commit C (+ what the tree held beyond it), from a run record."""
    if not run:
        return "a run whose command and commit are not recorded"
    commit = run["commit"].split("+")[0]
    extra = (f" + {run.get('tree_note') or 'uncommitted changes'}" if run["commit"].endswith("+uncommitted") else "")
    return f"`{run['command']}` at commit {commit}{extra}"


def render_page(fig: dict) -> str:
    caps, old = fig["caps"], fig["old_layout"]
    how = old["labels"]
    n_probe = sum(1 for v in how.values() if v.startswith("probe"))
    riser = sorted((n for n, v in how.items() if v.startswith("met3")), key=_natural)
    pins = sorted((n for n, v in how.items() if v == "pin label"), key=_natural)
    unl = sorted((n for n, v in how.items() if v == "unlabelled"), key=_natural)
    img = fig["image"]
    law_path = DOCS / "line-control-law.json"
    law = json.loads(law_path.read_text()) if law_path.is_file() else None
    L = []
    L.append("# The compact line tile and the line's control law (issues 15, 16 and 28)\n")
    L.append(
        "What this page holds, and from which run. (1) The tile's structure, a picture of one tile "
        "and the wiring capacitance per node of the old folded line and of the tile line: "
        f"{_made(fig.get('run'))}, {fig['generated']}, on the line as that tree drew it (its control "
        f"law: `{fig.get('law', 'not recorded')}`). "
        + ("(2) The line with the `vi` control law (issue 28): its coverage, lock point, Kvcdl and "
           "current after extraction, the loop budget from them and the behavioural loop on its curves: "
           f"{_made(law.get('run'))}, {law.get('generated', 'date not recorded')} (section \"The control law "
           "(issue 28)\"); the line's coverage, tap delay and current are that section's only." if law else "")
        + "\n")
    L.append(
        "The 32-tap starved delay line is drawn as one row of identical tiles "
        "(`retap/layout/tile.py`). A tile is a stage and what precedes it: the *string block* of "
        "the interpolator resistors (vertical passes [P3 A2 A B]: R3 of the segment ending at the "
        "node comes up P3 and down A2 into A, so the tap net carries a single resistor head, on A, "
        "centred on the gap between the bands), the *bank* of the starting segment's four sub-tap "
        "buffers, and the stage. The stage's two starved inverters are mirrored about one shared "
        "supply contact, each with its switch and starver abutted in one diffusion, and their gate "
        "contacts lie in the gap. The tap "
        "net is one met2 run along the gap from the driving stage's output over the block's head "
        "and the bank to the next stage's input, so its load is the gates it drives and little more. "
        "The old layout (`retap/layout/linefold.py`) folded the line into four snaking rows with a "
        "met1 column and a via to a met2 track for every device terminal.\n")
    L.append(f"![One tile of the 32-tap line](img/{Path(img['png']).name})\n")
    bx = img["tile_box_um"]
    L.append(
        f"*One tile, x {bx[0]:g} to {bx[2]:g} um, y {bx[1]:g} to {bx[3]:g} um "
        f"({bx[2] - bx[0]:.2f} x {bx[3] - bx[1]:.2f} um, plus {img['margin_um']:g} um around; "
        f"pitch {fig['pitch_um']:g} um), rendered by KLayout with the kit's sky130A.lyp in the run of "
        "(1). Left to right: "
        "a stage, the string block (resistor poly), the bank of four buffers, and the start of the "
        "next stage.*\n")
    L.append("## Wiring capacitance per node\n")
    L.append(
        "From the run of (1). Everything Magic extracts on the net: every capacitor on it summed, "
        "coupling to any other net included (each coupling counted on both its nets), the gate and "
        "junction capacitance of the devices not included (`line_postlayout.node_caps`). fF over "
        f"{caps['new']['tap']['n']} tap nets (input, dummies, t0-t31, output) and "
        f"{caps['new']['inner']['n']} stage inner nodes (`S5_mid`, ...).\n")
    L.append("| nodes | layout | min (fF) | median (fF) | max (fF) | nets read |")
    L.append("|---|---|---|---|---|---|")
    for kind, label in (("tap", "tap nets"), ("inner", "stage inner nodes")):
        for key, name in (("old", "old (folded rows)"), ("new", "new (tile)")):
            s = caps[key][kind]
            n_all = s["n"] + len(s["missing"])
            L.append(f"| {label} | {name} | {_f(s.get('min_ff'))} ({s.get('min_net', '-')}) | "
                     f"{_f(s.get('median_ff'))} | {_f(s.get('max_ff'))} ({s.get('max_net', '-')}) | "
                     f"{s['n']} of {n_all} |")
    L.append("")
    miss = sorted({n for k in ("old", "new") for kind in ("tap", "inner") for n in caps[k][kind]["missing"]})
    L.append(
        "How the old numbers were read: `fold_line` labels only the line's pins "
        f"({', '.join(pins)} among these nets), so its extraction names the other nets itself. The "
        "same layout was drawn again with the nets labelled (`fold_groups(..., probes=...)`: a plain "
        f"met2 label on the net's own column and track, {n_probe} nets"
        + (f"; {', '.join(riser)}, passed from one row to the next and with no met2 track in "
           "their first row, got a met3 label on their riser" if riser else "")
        + "), checked shape for shape against `fold_line`'s drawing (labels are the only "
          f"difference) and extracted alone with `retap.signoff.magic.pex` ({old['r_count']} R, "
          f"{old['c_count']} C)."
        + (f" Not labelled, not counted: {', '.join(unl)}." if unl else "")
        + (f" Nets without capacitance in a netlist (not counted): {', '.join(miss)}." if miss else "")
        + "\n")
    L.append("## Conditions\n")
    L.append(f"- Sign-off of the tile line in the run of (1): DRC {fig['signoff']['drc_errors']} errors (Magic), "
             f"{fig['signoff']['klayout_drc_errors']} (KLayout), LVS "
             f"{'match' if fig['signoff']['lvs_match'] else 'MISMATCH'}; Magic extraction "
             f"{fig['signoff']['pex_r_count']} R, {fig['signoff']['pex_c_count']} C.")
    L.append(
        "- Held in CI (tests/test_line_tile.py, tests/test_line_coverage.py): the per-node "
        "budgets (tap net <= 3.5 fF, inner node <= 1.5 fF) and each net's total against Magic's "
        "`.ext`; the working range, coverage and headroom on it at the three corners with the "
        "combined library and at ss with libs.tech/ngspice (its tt and ff are the long form), the "
        "open-loop lock point's tap delay and bin width (in the gate as 'extracted, open loop': never "
        "counted), the corners' order, the two libraries against each other at ss, the "
        "tap DNL over 8 seeds ('extracted, 8 seeds', with the netlist's digest) and the halved "
        "starver; at tt the lock deck's tap and sub-tap edges (both line edges) against an "
        "independent deck (a plain transient of the same netlist read with spicelib). Long form: "
        "every corner of the 45 with both libraries, 40 seeds (the committed record).")
    L.append(f"- (1) generated {fig['generated']} by {_made(fig.get('run'))}, from sources {fig['sources']} "
             "(`retap.util.sources_key`).\n")
    if law:  # issue 28's page section, from its own run (retap.benches.control_law)
        L += control_law_section(law)
        L.append("")
    L.append("## Regenerate\n")
    L.append("```")
    L.append("taskset -c 6,7 .venv/bin/python -m retap.benches.line_report   # (1): all its steps")
    L.append(".venv/bin/python -m retap.benches.line_report --page-only      # this page from docs/line-layout.json")
    L.append("taskset -c 0-5 .venv/bin/python -m retap.benches.control_law    # (2): docs/line-control-law.json, this page")
    L.append("```\n")
    L.append("Step times of the run of (1) (s): " + ", ".join(f"{k} {v:.0f}" for k, v in fig["seconds"].items()) + ".")
    return "\n".join(L) + "\n"


def _fc(v, nd=1, scale=1.0):
    return "-" if v is None or (isinstance(v, float) and not math.isfinite(v)) else f"{v * scale:.{nd}f}"


def control_law_section(fig: dict) -> list[str]:
    """Markdown lines for docs/line-layout.md from retap.benches.control_law's run (its JSON)."""
    out = ["## The control law (issue 28)", "",
           "The line's bias turns vctrl into a current: a source-degenerated NMOS (MNV over the "
           "poly resistor RV) into a wide PMOS diode, a floor current beside it (RF), mirrored into "
           "the vbn and vbp diodes whose small widths give the starvers their gate drive "
           "(retap/cells/starved.py, law `vi`). Drawn by the tile as one strip left of the first stage "
           "(retap/layout/tile.py: `bias`).", "",
           f"![tap delay against vctrl]({LAW_PNG.relative_to(DOCS)})", "",
           f"Run: `{fig['run']['command']}` at commit {fig['run']['commit']}"
           + (f" ({fig['run']['tree_note']})" if fig['run'].get('tree_note') else "") + f", {fig['generated']}; "
           "extracted line (Magic, each capacitance once, each corner at its paired R/C extraction), the kit's "
           "`combined` library.", "",
           "| corner | working range (of vdd) | delay at 10 % / 90 % of it, rise (ps) | lock (of vdd) | "
           "headroom | Kvcdl at lock (ns/V, rise / fall) | rise / fall tap at lock (ps) | line current at lock (mA) |",
           "|---|---|---|---|---|---|---|---|"]
    for name, d in fig["per_corner"].items():
        cov, lk = d["coverage"], d.get("lock") or {}
        ends = [p for p in cov["points"] if p["frac"] in cov.get("range_ends", [])]
        e = {round(p["frac"], 6): p for p in ends}
        d10 = e.get(round(cov["range_ends"][0], 6), {}).get("rise_tap_ps") if cov.get("range_ends") else None
        d90 = e.get(round(cov["range_ends"][1], 6), {}).get("rise_tap_ps") if cov.get("range_ends") else None
        out.append(f"| {name} | {_fc(cov['v_lo'], 3)} .. {_fc(cov['v_hi'], 3)} | {_fc(d10)} / {_fc(d90)} | "
                   f"{_fc(lk.get('lock_frac'), 3)} | {_fc(cov['headroom'], 3)} | "
                   f"{_fc(lk.get('kvcdl_rise_s_per_v'), 2, 1e9)} / {_fc(lk.get('kvcdl_fall_s_per_v'), 2, 1e9)} | "
                   f"{_fc(lk.get('rise_tap_ps'))} / {_fc(lk.get('fall_tap_ps'))} | {_fc(lk.get('current_ma'), 3)} |")
    sp = fig.get("spread")
    if sp:
        out += ["", f"Kvcdl spread over the corners: {sp['spread']:.2f}x (steepest {sp['steepest']}, flattest "
                    f"{sp['flattest']}; the target is <= 2x)."]
    b = fig.get("budget")
    if b:
        out += ["", "### The loop budget from these figures", "",
                f"retap.loop.budget.loop_budget: Jpp <= 2 ps at the steepest corner fixes Icp/C <= "
                f"{b['ratio_max_a_per_f']:.0f} A/F; the least fine current {b.get('icp_min_a', ICP_MIN_A) * 1e9:.0f} nA gives "
                f"C = {b['c_filter_f'] * 1e12:.2f} pF ({b['mim_units']} x {b['mim_side_um']:g} um cap_mim_m3_1, "
                f"{b['filter_area_um2']:.0f} um2), Icp = {b['icp_a'] * 1e9:.1f} nA; the start-up ramp from vdd "
                f"to the lock point in half the 20 us needs N = {b['n_acq']} (acquisition {b['icp_acq_a'] * 1e9:.0f} nA).", "",
                "| corner | Kvcdl (ns/V) | Jpp (ps) | ramp span (V) | ramp (us) | current (mA) |", "|---|---|---|---|---|---|"]
        for name, p in b["per_corner"].items():
            out.append(f"| {name} | {_fc(p['kvcdl_s_per_v'], 2, 1e9)} | {_fc(p['jpp_s'], 2, 1e12)} | {_fc(p['span_v'], 3)} | "
                       f"{_fc(p['ramp_s'], 2, 1e6)} | {_fc(p['current_a'], 3, 1e3)} |")
        out += ["", f"Rows counted: " + ", ".join(f"{k} {'met' if v else 'not met'}" for k, v in b["meets"].items())
                + f" (area {b['area_um2']:.0f} um2: the drawn core's line and logic rows "
                  f"{fig['area']['line_um2'] + fig['area']['logic_um2']:.0f} um2 plus the filter beyond the logic rows; "
                  f"current: the line at lock, the pump's acquisition current and the control blocks' "
                  f"{max(v['i_supply_a'] for v in fig['control_blocks'].values()) * 1e3:.3f} mA, schematic)."]
    if fig.get("loop"):
        out += ["", "Behavioural loop on each corner's extracted curve (rising edge) with that C, Icp and acquisition "
                    "current, from start-up at vdd (a model: these are not sign-off figures):", "",
                "| corner | locked | lock time (us) | Jpp (ps) |", "|---|---|---|---|"]
        for name, f in fig["loop"].items():
            out.append(f"| {name} | {f['locked']} | {_fc(f.get('lock_time_s'), 2, 1e6)} | {_fc(f.get('jitter_pp_s'), 2, 1e12)} |")
    return out



def _natural(s: str):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m retap.benches.line_report", description=__doc__.split("\n")[0])
    ap.add_argument("--page-only", action="store_true", help="render docs/line-layout.md from docs/line-layout.json")
    ap.add_argument("--tree-note", default="", help="what the work tree held beyond its commit (printed with it)")
    args = ap.parse_args(argv)
    if args.page_only:
        MD_OUT.write_text(render_page(json.loads(JSON_OUT.read_text())))
        print(f"wrote {rel(MD_OUT)}")
        return 0

    from retap.util import sources_key
    from retap.cells import starved
    from retap.layout import tile
    from retap.layout.linefold import fold_line
    kit = get_kit("sky130")
    cell = lp.line_cell(kit)
    taps, inner = lp.tap_nets(cell), lp.inner_nets(cell)
    seconds = {}

    def step(name, fn, *a, **kw):
        t0 = time.monotonic()
        print(f"[line_report] {name} ...", flush=True)
        out = fn(*a, **kw)
        seconds[name] = round(time.monotonic() - t0, 1)
        print(f"[line_report] {name}: {seconds[name]} s", flush=True)
        return out

    key = sources_key()
    cpus = sorted(os.sched_getaffinity(0))
    run = {"command": (f"RETAP_WORKERS={os.environ['RETAP_WORKERS']} " if os.environ.get("RETAP_WORKERS") else "")
                      + (f"taskset -c {cpus[0]}-{cpus[-1]} " if len(cpus) < (os.cpu_count() or 0) else "")
                      + ".venv/bin/python -m retap.benches.line_report"
                      + "".join(f" {shlex.quote(a)}" for a in (argv or sys.argv[1:])),
           "commit": lp.tree_commit(), "tree_note": args.tree_note}  # the tree the run starts from
    lay = step("draw tile line", tile.draw_line, kit, cell)
    gds = write_gds(lay.drawing.cell, BUILD / kit.name / "line_report" / f"{cell.name}_tile.gds")
    image = step("render tile", render_tile, kit, lay, gds, PNG)
    old = step("draw old line", fold_line, kit, cell)
    old_rec = step("extract old line", old_extraction, kit, cell, old, taps + inner, BUILD / kit.name / "line_fold_pex")
    rec = step("sign off new line", lp.signed_line, kit)
    caps = {"old": caps_of(old_rec["path"], taps, inner), "new": caps_of(rec["pex_netlist"], taps, inner)}
    fig = {
        "generated": datetime.date.today().isoformat(), "sources": key, "kit": kit.name,
        "sources_at_end": sources_key(), "law": starved.law(kit),
        "image": image, "pitch_um": lay.pitch,
        "old_layout": {"pex_netlist": rel(old_rec["path"]), "gds": rel(old_rec["gds"]),
                       "r_count": old_rec["r_count"], "c_count": old_rec["c_count"],
                       "left_units": old_rec["left_units"], "labels": old_rec["how"],
                       "reused": old_rec["reused"]},
        "signoff": {k: rec.get(k) for k in ("drc_errors", "klayout_drc_errors", "lvs_match", "pex_r_count",
                                            "pex_c_count", "pex_netlist", "sources")},
        "caps": caps, "run": run, "seconds": seconds,
    }
    JSON_OUT.write_text(json.dumps(fig, indent=1) + "\n")
    MD_OUT.write_text(render_page(fig))
    print(f"wrote {rel(PNG)}, {rel(JSON_OUT)}, {rel(MD_OUT)}")
    if fig["sources_at_end"] != key:
        print("[line_report] note: the sources changed during the run (figures may mix two versions)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
