"""One page on the compact line tile (issue 15): a picture of one tile, the per-node wiring
capacitance of the old folded line and of the tile line, the tap delay of the tile line at the
three short corners (schematic and extracted) and the area and current of both.

    taskset -c 6,7 .venv/bin/python -m retap.benches.line_report            # all, several minutes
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
- Tap delay and current: ``run_taps`` at vctrl = vdd, schematic and extracted, per corner.
- Coverage: ``coverage`` per short corner and library (the working range, the headroom on it,
  the open-loop lock point with both edges' bin widths), the tap DNL over 8 seeds, and the
  40-seed long-form record (retap/spec/long_runs/sky130_tap_dnl_rms.json) as it stands.

The page names the run that made it: the command and the commit (``--tree-note`` says what the
work tree held beyond that commit when it was not clean).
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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from retap.benches import line_postlayout as lp
from retap.benches import linebench as lb
from retap.benches import runner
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


# -- c. tap delay and current ------------------------------------------------------------------
def tap_runs(kit, rec: dict) -> list:
    """run_taps at vctrl = vdd per short corner, schematic and extracted, side by side."""
    corners = kit.corner_set("short")
    jobs = [(c, w) for c in corners for w in ("schematic", "extracted")]
    # both edges and the current: run_taps' 'full' deck (its default measures the rising edge)
    def one(job):
        c, w = job
        t0 = time.monotonic()
        r = lp.run_taps(kit, c, w, rec=rec, mode="full")
        return job, r, time.monotonic() - t0

    with ThreadPoolExecutor(max_workers=min(runner.workers(), len(jobs))) as pool:
        got = {(c.name, w): (r, dt) for (c, w), r, dt in pool.map(one, jobs)}
    out = []
    for c in corners:
        row = {"corner": c.name, "deck": "full"}
        for w in ("schematic", "extracted"):
            r, dt = got[(c.name, w)]
            row[w] = {"rise_tap_ps": r["rise_tap_ps"], "fall_tap_ps": r["fall_tap_ps"],
                      "current_ma": r["current_ma"], "ngspice_s": round(r["wall_s"], 1),
                      "wall_s": round(dt, 1), "folder": rel(r["folder"])}
        s, x = row["schematic"], row["extracted"]
        row["ratio_rise"] = round(x["rise_tap_ps"] / s["rise_tap_ps"], 3)
        row["ratio_fall"] = round(x["fall_tap_ps"] / s["fall_tap_ps"], 3)
        out.append(row)
    return out


# -- e. coverage after extraction (issue 16) ---------------------------------------------------
DNL_SEEDS = list(range(1, 9))


def coverage_runs(kit, rec: dict, corners=None) -> list:
    """Per corner: the default library's coverage with its lock point (tap delay, bin widths), the
    ngspice library's at 10 %, the lock point and 90 % (line_postlayout.coverage), and the supply
    current at the lock point (three periods, the third averaged)."""
    corners = list(corners or kit.corner_set("short"))

    def one(c):
        t0 = time.monotonic()
        r = lp.coverage(kit, c, rec=rec)
        rn = lp.coverage(kit, c.with_library("ngspice"), rec=rec, guesses=(r.get("lock_frac", 0.5),),
                         find_lock=False)
        cur = None
        if r.get("lock_frac") is not None:
            (p,) = lp.points_deck(kit, c, [r["lock_frac"]], rec=rec, current=True, name="line_cur")
            cur = p["current_ma"]
        return c, r, rn, cur, time.monotonic() - t0

    keep = ("corner", "library", "extraction", "vdd_v", "covered_rise", "covered_fall", "v_frac_rise",
            "v_frac_fall", "headroom_rise", "headroom_fall", "headroom", "v_lo", "v_hi", "v_dead", "resolution",
            "range_ends", "lock_frac", "tap_delay_ps", "fall_tap_ps_at_lock", "bin_width_ps", "bin_min_ps",
            "bin_max_ps", "fall_bin_width_ps", "fall_bin_min_ps", "fall_bin_max_ps", "bin_spread", "decks",
            "working_decks", "working_wall_s", "wall_s")
    out = []
    with ThreadPoolExecutor(max_workers=min(runner.workers(), len(corners))) as pool:
        for c, r, rn, cur, dt in pool.map(one, corners):
            for x, i in ((r, cur), (rn, None)):
                row = {k: x.get(k) for k in keep}
                for key in ("points", "probe_points"):
                    row[key] = [{"frac": p["frac"], "rise_tap_ps": _num(p["rise_tap_ps"]),
                                 "fall_tap_ps": _num(p["fall_tap_ps"])} for p in sorted(x[key], key=lambda p: p["frac"])]
                row["current_ma_at_lock"] = i
                out.append(row)
    return out


def _num(v):
    return None if v is None or not math.isfinite(v) else round(v, 2)


def dnl_run(kit, rec: dict, cov: list) -> dict:
    c = kit.typical()
    lock = next(r["lock_frac"] for r in cov if r["corner"] == c.name)
    r = lp.dnl_mc(kit, c, lock, DNL_SEEDS, rec=rec)
    return {"corner": c.name, "frac": lock, "seeds": r["seeds"], "tap_dnl_rms_taps": round(r["tap_dnl_rms_taps"], 4),
            "worst_tap": r["worst_tap"], "worst_edge": r["worst_edge"], "wall_s": round(r["wall_s"], 1),
            "netlist": r["netlist"], "netlist_digest": r["netlist_digest"]}


def long_dnl() -> dict | None:
    """The committed 40-seed record, as it stands (None where there is none)."""
    p = lp.LONG_RUNS / "sky130_tap_dnl_rms.json"
    if not p.is_file():
        return None
    r = json.loads(p.read_text())
    return {k: r[k] for k in ("corner", "value", "seeds", "worst_tap", "worst_edge", "netlist", "netlist_digest",
                              "command", "commit", "date", "vctrl_frac")} | {"path": rel(p)}


# -- d. the page -------------------------------------------------------------------------------
def coverage_section(fig: dict) -> list:
    """The sized line after extraction (issues 16 and 27): working range, coverage, headroom on
    it, open-loop lock point, bin widths, tap DNL."""
    sz = fig.get("sizes", {})
    L = ["## The sized line after extraction (issues 16 and 27)\n"]
    L.append(
        "Stage sizes (um, W/L): switches n " + f"{sz.get('wn')}/{sz.get('ln')}, p {sz.get('wp')}/{sz.get('lp')}; "
        f"starvers n {sz.get('wns')}/{sz.get('lns')}, p {sz.get('wps')}/{sz.get('lps')}; bias n "
        f"{sz.get('wnb')}/{sz.get('lnb')}, p {sz.get('wpb')}/{sz.get('lpb')} (retap/cells/starved.py says "
        "how they were found: the 8-tap line drawn, extracted and simulated per candidate). met3 "
        "straps over the supply rails, joined to them every 5 um (retap/layout/tile.py: with the "
        "one-tap-wide rails alone the far stages ran 6 % slow).\n")
    L.append(
        "Per corner and library: the 32-tap line, extracted at its paired R/C corner, one rising "
        "and one falling edge through it at fractions of vdd on vctrl (`line_postlayout.coverage`). "
        "Working range: the vctrl over which every tap sees both edges (within the schematic "
        "bench's probe window, half a period and 0.8 ns a stage), its low end bracketed by three "
        "decks of three levels from a level seen dead (`linebench.working_low`: the end lies "
        "between 'dead' and the range's first figure), its top vdd where the line works there. "
        "Covered: at 10 % of that range no faster and at 90 % no slower than 195.3 ps a tap (one "
        "deck at the two). Crossing: the fraction of vdd where the edge's tap delay is 195.3 ps "
        "(on 1/delay between the points run); headroom: its distance to the nearer end of the "
        "working range over the range (`linebench.working_headroom`), the smaller edge's. Lock "
        "(default library, open loop: the locked loop's mean tap adds its static phase error): the "
        "secant on the rising edge until the tap delay is 195.31 +- 0.15 ps; the bin width is the "
        "mean spacing of the 128 sub-tap edges of the rising line edge in that deck, beside it the "
        "spacings' min .. max on each line edge; the current the mean over the third period of a "
        "deck at that point.\n")
    L.append("| corner | library | extraction | working range (of vdd; dead at) | 10 % / 90 % of it: rise / fall (ps a tap) | crossing rise / fall | headroom | tap at lock (ps) | bin width (ps; spacing min .. max rise, fall) | current at lock (mA) |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for r in fig["coverage"]:
        ends = [p for p in r["points"] if p["frac"] in r["range_ends"]]
        ends_txt = "; ".join(f"{p['frac']:.3f}: {_tap(p['rise_tap_ps'])} / {_tap(p['fall_tap_ps'])}" for p in ends)
        cr = f"{_f(r['v_frac_rise'], 3)} / {_f(r['v_frac_fall'], 3)}"
        hd = "-" if r["headroom"] is None else f"{r['headroom']:.3f}" + ("" if r["headroom"] >= 0.1 else " (short)")
        tap = "-" if r.get("tap_delay_ps") is None else f"{r['tap_delay_ps']:.2f}"
        bw = "-" if r.get("bin_width_ps") is None else (
            f"{r['bin_width_ps']:.3f} ({r['bin_min_ps']:.1f} .. {r['bin_max_ps']:.1f}; "
            f"{r['fall_bin_min_ps']:.1f} .. {r['fall_bin_max_ps']:.1f})")
        cur = "-" if r.get("current_ma_at_lock") is None else f"{r['current_ma_at_lock']:.3f}"
        L.append(f"| {r['corner']} | {r['library']} | {r['extraction']} | {r['v_lo']:.4f} .. {r['v_hi']:.3f} "
                 f"({r['v_dead']:.4f}) | {ends_txt} | {cr} | {hd} | {tap} | {bw} | {cur} |")
    L.append("")
    L.append("Points run (fraction of vdd: rise / fall ps a tap; 'dead': the edge missed a tap in the deck's "
             "window, 1.8 periods for the coverage decks, the probe's for the range's): "
             + " ".join(f"{r['corner']}: " + ", ".join(f"{p['frac']:g}: {_tap(p['rise_tap_ps'])} / {_tap(p['fall_tap_ps'])}"
                                                  for p in sorted(r["points"] + r.get("probe_points", []),
                                                                  key=lambda p: p["frac"])) + "."
                       for r in fig["coverage"]) + "\n")
    short = [r for r in fig["coverage"] if r["headroom"] is None or r["headroom"] < 0.1]
    if short:
        def why(r):
            return "never reaches 195.3 ps" if r["headroom"] is None else f"headroom {r['headroom']:.3f}"
        L.append("Short of 10 % headroom on the working range: " + ", ".join(f"{r['corner']} ({r['library']}: {why(r)})" for r in short)
                 + ". The row stays on the unmet list with these figures (retap/spec/known_gaps.csv).\n")
    wd = [r["working_decks"] for r in fig["coverage"]]
    ws = [r["working_wall_s"] for r in fig["coverage"]]
    L.append(f"The working range costs {_span(wd, '{:d}')} decks a corner and library ({_span(ws, '{:.0f}')} s each, "
             "one deck after another, three corners side by side).\n")
    d = fig.get("dnl")
    if d:
        L.append(f"Tap DNL with the kit's mismatch models on the extracted line ({d['corner']}, vctrl at the lock "
                 f"point {d['frac']:.4f} of vdd, seeds {d['seeds'][0]}-{d['seeds'][-1]}, both edges; CI's short form): "
                 f"worst tap {d['worst_tap']} ({d['worst_edge']} edge), {d['tap_dnl_rms_taps']:.4f} tap rms (limit 0.3); "
                 f"netlist {d.get('netlist', '-')}, digest {d.get('netlist_digest', '-')[:16]} "
                 "(`line_postlayout.circuit_digest`).\n")
    g = fig.get("dnl_long")
    if g:
        same = d and g["netlist_digest"] == d.get("netlist_digest")
        L.append(f"Long form ({g['path']}): {len(g['seeds'])} seeds ({g['seeds'][0]}-{g['seeds'][-1]}), worst tap "
                 f"{g['worst_tap']} ({g['worst_edge']} edge), {g['value']:.4f} tap rms, on netlist {g['netlist']} "
                 f"digest {g['netlist_digest'][:16]} ({'the one above' if same else 'NOT the one this page ran'}); "
                 f"run {g['date']} by `{g['command']}` at commit {g['commit']}.\n")
    so = fig.get("signoff_line")
    if so:
        bx = so["box_um"]
        L.append(f"Area of the sized 32-tap line: {so['area_um2']:.0f} um2 ({bx[2] - bx[0]:.1f} x {bx[3] - bx[1]:.1f} um).\n")
    return L


def _span(xs, fmt: str) -> str:
    lo, hi = fmt.format(min(xs)), fmt.format(max(xs))
    return lo if lo == hi else f"{lo}-{hi}"


def _tap(v) -> str:
    return "dead" if v is None else f"{v:.1f}"


def _f(v, nd=2) -> str:
    return "-" if v is None else f"{v:.{nd}f}"


def render_page(fig: dict) -> str:
    caps, old = fig["caps"], fig["old_layout"]
    how = old["labels"]
    n_probe = sum(1 for v in how.values() if v.startswith("probe"))
    riser = sorted((n for n, v in how.items() if v.startswith("met3")), key=_natural)
    pins = sorted((n for n, v in how.items() if v == "pin label"), key=_natural)
    unl = sorted((n for n, v in how.items() if v == "unlabelled"), key=_natural)
    img = fig["image"]
    a = fig["area_um2"]
    lib = fig["models"]
    L = []
    L.append("# The compact line tile (issues 15 and 16)\n")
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
        f"pitch {fig['pitch_um']:g} um), rendered by KLayout with the kit's sky130A.lyp. Left to right: "
        "a stage, the string block (resistor poly), the bank of four buffers, and the start of the "
        "next stage.*\n")
    L.append("## Wiring capacitance per node\n")
    L.append(
        "Everything Magic extracts on the net: every capacitor on it summed, coupling to any "
        "other net included (each coupling counted on both its nets), the gate and junction "
        "capacitance of the devices not included (`line_postlayout.node_caps`). fF over "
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
    L.append("## Tap delay at vctrl = vdd\n")
    L.append(
        "ps a tap: from the crossing at t0 to the one at the output, over 32; one rising and one "
        "falling edge through the whole line (`line_postlayout.run_taps`, "
        f"'{fig['taps'][0].get('deck', 'default')}' deck). Extracted: the Magic R+C netlist of the "
        "signed-off tile line, reduced for simulation (`line_postlayout.sim_netlist`).\n")
    L.append("| corner | schematic rise / fall (ps) | extracted rise / fall (ps) | extracted / schematic rise / fall |")
    L.append("|---|---|---|---|")
    for r in fig["taps"]:
        s, x = r["schematic"], r["extracted"]
        L.append(f"| {r['corner']} | {s['rise_tap_ps']:.1f} / {s['fall_tap_ps']:.1f} | "
                 f"{x['rise_tap_ps']:.1f} / {x['fall_tap_ps']:.1f} | "
                 f"{r['ratio_rise']:.2f} / {r['ratio_fall']:.2f} |")
    L.append("")
    target = fig.get("target_tap_ps") or round(lb.T_REF_S / lp.N_TAPS * 1e12, 1)
    slow = [f"{r['corner']} {e}" for r in fig["taps"] for e in ("rise", "fall")
            if r["extracted"][f"{e}_tap_ps"] > target]
    L.append(f"The loop needs {target:g} ps a tap (the {lb.T_REF_S * 1e9:g} ns reference period over "
             f"{lp.N_TAPS} taps) at some vctrl up to vdd; "
             + (f"the extracted line is slower than that even at vctrl = vdd at: {', '.join(slow)}.\n" if slow
                else "the extracted line is faster than that at every corner and edge here.\n"))
    j = fig.get("junctions")
    if j and j["schematic"] != j["extracted"]:
        L.append(
            "The ratio is not the wiring alone: the extracted transistors carry their drawn drain "
            f"and source areas and perimeters (ad/as/pd/ps on {j['extracted']} of "
            f"{j['extracted_devices']}), the schematic's cards "
            + ("give none (the models' defaults apply)" if j["schematic"] == 0
               else f"on {j['schematic']} of {j['schematic_devices']}")
            + ", so the two netlists also differ in junction capacitance.\n")
    if fig.get("coverage"):
        L += coverage_section(fig)
    L.append("## Area and current\n")
    L.append("| | old (folded rows) | new (tile) |")
    L.append("|---|---|---|")
    L.append(f"| area of the 32-tap line (um2, drawn box) | {a['old_fold']:.0f} | {a['new_tile']:.0f} "
             f"({a['new_tile'] / a['old_fold']:.2f}x) |")
    L.append("")
    L.append("Supply current of the tile line (mA, mean over the third reference period, vctrl = vdd):\n")
    L.append("| corner | schematic | extracted |")
    L.append("|---|---|---|")
    for r in fig["taps"]:
        L.append(f"| {r['corner']} | {r['schematic']['current_ma']:.3f} | {r['extracted']['current_ma']:.3f} |")
    L.append("")
    L.append("## Conditions\n")
    L.append(
        f"- Models: the SKY130 combined library (`{lib['file']}`), process section per corner as "
        f"the kit sets it; corners {', '.join(f'{c} (vdd {v:g} V)' for c, v in lib['vdd'].items())} "
        "(process_supply_temperature); ngspice, one thread a deck.")
    L.append(
        "- All delays and currents at vctrl = vdd, the fastest setting of the line, with the line "
        "alone (not in the locked loop): they say whether the drawn line can be as fast as the loop "
        "needs, not where the loop locks.")
    L.append(f"- Sign-off of the tile line: DRC {fig['signoff']['drc_errors']} errors (Magic), "
             f"{fig['signoff']['klayout_drc_errors']} (KLayout), LVS "
             f"{'match' if fig['signoff']['lvs_match'] else 'MISMATCH'}; Magic extraction "
             f"{fig['signoff']['pex_r_count']} R, {fig['signoff']['pex_c_count']} C.")
    L.append(
        "- One extraction per R/C corner, as the kit pairs them (retap/kits): tt with Magic's "
        "`ngspice()` style, ss with `ngspice(hrhc)`, ff with `ngspice(lrlc)`; each corner runs on "
        "its own (`line_postlayout.extracted_path`).")
    L.append(
        "- Held in CI (tests/test_line_tile.py, tests/test_line_coverage.py): the per-node "
        "budgets (tap net <= 3.5 fF, inner node <= 1.5 fF) and each net's total against Magic's "
        "`.ext`; the working range, coverage and headroom on it at the three corners with both "
        "libraries, the open-loop lock point's tap delay and bin width (in the gate as 'extracted, "
        "open loop': never counted), the corners' order, the two libraries against each other, the "
        "tap DNL over 8 seeds ('extracted, 8 seeds', with the netlist's digest) and the halved "
        "starver; at tt the lock deck's tap and sub-tap edges (both line edges) against an "
        "independent deck (a plain transient of the same netlist read with spicelib). Long form: "
        "every corner of the 45 with both libraries, 40 seeds (the committed record).")
    run = fig.get("run")
    made = (f" by `{run['command']}` at commit {run['commit'].split('+')[0]}"
            + (f" + {run['tree_note'] or 'uncommitted changes'}" if run["commit"].endswith("+uncommitted") else "")
            if run else "")
    L.append(f"- Generated {fig['generated']}{made}, from sources {fig['sources']} "
             "(`retap.util.sources_key`).\n")
    law = DOCS / "line-control-law.json"
    if law.is_file():  # issue 28's page section, from its own run (retap.benches.control_law)
        L += control_law_section(json.loads(law.read_text()))
        L.append("")
    L.append("## Regenerate\n")
    L.append("```")
    L.append("taskset -c 6,7 .venv/bin/python -m retap.benches.line_report   # all steps, several minutes")
    L.append(".venv/bin/python -m retap.benches.line_report --page-only      # this page from docs/line-layout.json")
    L.append("```\n")
    L.append("Step times of the last full run (s): " + ", ".join(f"{k} {v:.0f}" for k, v in fig["seconds"].items()) + ".")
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



def _with_areas(text: str) -> tuple:
    """(MOS device cards with ad= or as=, MOS device cards) in a netlist."""
    cards = [ln for ln in text.splitlines() if re.search(r"sky130_fd_pr__[np]fet", ln) and ln[:1] in "XxMm"]
    return sum(1 for ln in cards if re.search(r"\ba[ds]=", ln, re.I)), len(cards)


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
    from retap.cells.base import netlist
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
    rows = step("tap delay runs", tap_runs, kit, rec)
    cov = step("coverage runs", coverage_runs, kit, rec)
    dnl = step("tap DNL (8 seeds)", dnl_run, kit, rec, cov)
    lib = kit.model["libs"][0]
    # device cards with drain/source areas (junction C) in each simulated netlist
    sch, ext = _with_areas(netlist(kit, cell)), _with_areas(Path(rec["sim"]["path"]).read_text())
    fig = {
        "generated": datetime.date.today().isoformat(), "sources": key, "kit": kit.name,
        "sources_at_end": sources_key(),
        "models": {"file": lib["file"], "corners": [c.name for c in kit.corner_set("short")],
                   "vdd": {c.name: kit.vdd(c.supply) for c in kit.corner_set("short")}},
        "junctions": {"schematic": sch[0], "schematic_devices": sch[1],
                      "extracted": ext[0], "extracted_devices": ext[1]},
        "vctrl": "vdd", "target_tap_ps": round(lb.T_REF_S / lp.N_TAPS * 1e12, 1), "image": image, "pitch_um": lay.pitch,
        "area_um2": {"old_fold": old.area_um2, "new_tile": rec["area_um2"], "new_drawn_now": lay.area_um2},
        "old_layout": {"pex_netlist": rel(old_rec["path"]), "gds": rel(old_rec["gds"]),
                       "r_count": old_rec["r_count"], "c_count": old_rec["c_count"],
                       "left_units": old_rec["left_units"], "labels": old_rec["how"],
                       "reused": old_rec["reused"]},
        "signoff": {k: rec.get(k) for k in ("drc_errors", "klayout_drc_errors", "lvs_match", "pex_r_count",
                                            "pex_c_count", "pex_netlist", "sources")},
        "caps": caps, "taps": rows, "coverage": cov, "dnl": dnl, "dnl_long": long_dnl(), "run": run,
        "seconds": seconds,
        "sizes": dict(cell.params["stage"]), "signoff_line": {"area_um2": rec["area_um2"],
                                                              "box_um": list(lay.ring_box)},
    }
    JSON_OUT.write_text(json.dumps(fig, indent=1) + "\n")
    MD_OUT.write_text(render_page(fig))
    print(f"wrote {rel(PNG)}, {rel(JSON_OUT)}, {rel(MD_OUT)}")
    if fig["sources_at_end"] != key:
        print("[line_report] note: the sources changed during the run (figures may mix two versions)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
