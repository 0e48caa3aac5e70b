"""The line's control law after extraction (issue 28): delay against vctrl per corner on both
edges, the working range and the coverage of T/32 on it, Kvcdl at the lock point and its spread
over the corners, the line's current at lock (bias included), the two edges' mean taps there;
then the loop budget from those figures (retap.loop.budget) and the behavioural loop
(retap.loop.behavioural) on the extracted curve at each corner with the filter and pump
currents the budget picks.

    taskset -c 0-5 .venv/bin/python -m retap.benches.control_law       # about half an hour
    .venv/bin/python -m retap.benches.control_law --page-only           # the page from the JSON

Writes docs/img/line-control-law.png and docs/line-control-law.json; docs/line-layout.md shows
them (retap.benches.line_report.render_page reads the JSON).

What each figure is:
- *sweep*: the extracted line (Magic, each capacitance once, the corner's paired R/C
  extraction) at SWEEP_FRACS of vdd, one rising and one falling edge in the working range's
  probe window (line_postlayout.points_deck with PROBE_TSTOP_S); the mean tap of each edge.
- *coverage*: line_postlayout.coverage (the lock search to 0.15 ps, the working range with its
  probes, the delay at 10 and 90 % of it).
- *lock*: line_postlayout.lock_figures at the coverage's lock point.
- *budget*: loop_budget from the three corners' Kvcdl, lock vctrl and current; the rest of the
  core's current is the control blocks' (retap.benches.loop_current, schematic) and its area the
  last drawn core's logic rows (retap.layout, drawn here, not signed off).
- *loop*: the behavioural loop on each corner's extracted curve (the rising edge: the one the
  detector compares; the sweep and the coverage points merged), with the budget's C, Icp and
  acquisition current, from start-up at vdd.
"""
from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from retap.benches import line_postlayout as lp
from retap.benches import line_report
from retap.benches import linebench as lb
from retap.kits import get_kit
from retap.loop.budget import ICP_MIN_A  # noqa: F401  (the page and the tests read it here too)

ROOT = Path(__file__).resolve().parents[2]
DOCS = ROOT / "docs"
PNG = DOCS / "img" / "line-control-law.png"
JSON_OUT = DOCS / "line-control-law.json"
SWEEP_FRACS = tuple(round(0.05 * i, 2) for i in range(21))
JPP_MAX_S = 2e-12  # spec/table.csv tracking_jitter_pp
LOCK_MAX_S = 20e-6  # spec/table.csv lock_time
CURRENT_MAX_A = 1.5e-3  # spec/table.csv current
AREA_MAX_UM2 = 20000.0  # spec/table.csv core_area (0.02 mm2)


def sweep(kit, corner, rec) -> list[dict]:
    pts = lp.points_deck(kit, corner, list(SWEEP_FRACS), rec=rec, name="control_law", tstop_s=lp.PROBE_TSTOP_S)
    return [{"frac": p["frac"], "vctrl_v": p["vctrl_v"], "rise_tap_ps": _num(p["rise_tap_ps"]),
             "fall_tap_ps": _num(p["fall_tap_ps"])} for p in pts]


def _num(v):
    return None if v is None or not math.isfinite(v) else round(float(v), 3)


def curve(kit, corner, sw: list, cov: dict, lock: dict | None = None) -> tuple[np.ndarray, np.ndarray]:
    """The rising edge's whole-line delay (s) against vctrl (V) from the sweep and the coverage's
    own points, live levels only. `lock` (line_postlayout.lock_figures): its -+step levels
    replace every point between them, so that the model's slope across the lock point is the
    lock deck's central difference, the Kvcdl the loop budget is designed with. With the lock
    level itself a vertex, the slopes on its two sides differ (SKY130 extracted tt: 8.6 and 2.6
    ns/V with the coverage's points alone, 16.9 and 13.1 with the lock deck's). The noise-free
    loop's two-level limit cycle then straddled the vertex or not, by chance. Its jitter moved
    with where the cycle sat as well as with the filter: halving the filter raised it 1.32x to
    2.00x from one clean-clone run to the next."""
    vdd = kit.vdd(corner.supply)
    pts = {round(p["frac"], 6): p["rise_tap_ps"] for p in sw if p["rise_tap_ps"] is not None}
    for p in cov["points"] + cov["probe_points"]:
        if math.isfinite(p["rise_tap_ps"]):
            pts.setdefault(round(p["frac"], 6), p["rise_tap_ps"])
    if lock is not None:
        lo, hi = min(lock["points"], key=lambda p: p["frac"]), max(lock["points"], key=lambda p: p["frac"])
        pts = {x: d for x, d in pts.items() if not round(lo["frac"], 6) < x < round(hi["frac"], 6)}
        pts.update({round(p["frac"], 6): p["rise_tap_ps"] for p in (lo, hi)})
    f = np.array(sorted(pts))
    return f * vdd, np.array([pts[x] for x in f]) * 1e-12 * lp.N_TAPS


def other_area_um2(kit) -> dict:
    """The drawn core's area outside its filter: the core's bounding box, the line's ring box, and
    the logic rows between (where the filter lies over them)."""
    from retap.cells import core as core_mod
    from retap.layout import core as core_layout
    lay = core_layout.core_layout(kit, core_mod.core(kit))
    x0, y0, x1, y1 = lay.line_box
    line = (x1 - x0) * (y1 - y0)
    return {"core_um2": lay.area_um2, "line_um2": line, "logic_um2": lay.area_um2 - line,
            "filter_um2": getattr(lay, "filter_box", None) and (lay.filter_box[2] - lay.filter_box[0]) * (lay.filter_box[3] - lay.filter_box[1])}


def run(kit_name: str = "sky130") -> dict:
    from retap.benches import loop_current
    from retap.loop.behavioural import LineModel, LoopParams, simulate
    from retap.loop.budget import LineCorner, loop_budget
    kit = get_kit(kit_name)
    corners = kit.corner_set("short")
    rec = lp.signed_line(kit)
    t0 = time.monotonic()

    def one(c):
        sw = sweep(kit, c, rec)
        cov = lp.coverage(kit, c, rec=rec)
        if "lock_frac" not in cov:
            return c.name, {"sweep": sw, "coverage": cov, "lock": None}
        return c.name, {"sweep": sw, "coverage": cov, "lock": lp.lock_figures(kit, c, cov["lock_frac"], rec=rec)}

    with ThreadPoolExecutor(len(corners)) as ex:
        per = dict(ex.map(one, corners))
    ctl = {c.name: loop_current.measure(kit, c) for c in corners}
    area = other_area_um2(kit)
    locked = [c for c in corners if per[c.name]["lock"]]
    budget = None
    loop = {}
    if len(locked) == len(corners):
        lcs = [LineCorner(c.name, per[c.name]["lock"]["kvcdl_s_per_v"], per[c.name]["lock"]["vctrl_v"],
                          kit.vdd(c.supply), per[c.name]["lock"]["current_ma"] * 1e-3) for c in corners]
        other_i = max(v["i_supply_a"] for v in ctl.values())
        budget = loop_budget(kit, lcs, t_ref_s=lb.T_REF_S, jpp_max_s=JPP_MAX_S, lock_max_s=LOCK_MAX_S,
                             icp_min_a=ICP_MIN_A, current_max_a=CURRENT_MAX_A, area_max_um2=AREA_MAX_UM2,
                             other_current_a=other_i, other_area_um2=area["line_um2"] + area["logic_um2"],
                             filter_over_um2=area["logic_um2"]).as_dict()
        for c in corners:
            v, d = curve(kit, c, per[c.name]["sweep"], per[c.name]["coverage"], per[c.name]["lock"])
            m = LineModel(v, d, 0.0, kit.vdd(c.supply))
            p = LoopParams(budget["c_filter_f"], budget["icp_a"], budget["icp_acq_a"], kit.vdd(c.supply), lb.T_REF_S)
            f = simulate(m, p, cycles=int(round(4 * LOCK_MAX_S / lb.T_REF_S))).figures
            loop[c.name] = {k: f[k] for k in ("locked", "lock_time_s", "jitter_pp_s", "vctrl_v") if k in f}
    return {"kit": kit.name, "per_corner": per, "control_blocks": ctl, "area": area, "budget": budget, "loop": loop,
            "wall_s": round(time.monotonic() - t0, 1)}


# -- the picture and the page ------------------------------------------------------------------
def plot(fig: dict, png: Path = PNG) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, ax = plt.subplots(figsize=(7.0, 4.2))
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    for name, d in fig["per_corner"].items():
        col = colours.get(name.split("_")[0], "k")
        sw = d["sweep"]
        for edge, ls in (("rise", "-"), ("fall", "--")):
            pts = [(p["frac"], p[f"{edge}_tap_ps"]) for p in sw if p[f"{edge}_tap_ps"] is not None]
            ax.plot([a for a, _ in pts], [b for _, b in pts], ls, color=col, marker=".",
                    label=f"{name} {edge}")
        if d.get("lock"):
            ax.axvline(d["lock"]["lock_frac"], color=col, lw=0.6, ls=":")
    ax.axhline(lb.TAP_TARGET_S * 1e12, color="k", lw=0.8)
    ax.set(xlabel="vctrl / vdd", ylabel="mean tap delay (ps)", xlim=(0, 1),
           title="SKY130 extracted 32-tap line: tap delay against vctrl (dotted: lock point)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    png.parent.mkdir(parents=True, exist_ok=True)
    f.tight_layout()
    f.savefig(png, dpi=100)
    plt.close(f)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m retap.benches.control_law", description=__doc__.split("\n")[0])
    ap.add_argument("--page-only", action="store_true", help="the picture from docs/line-control-law.json")
    ap.add_argument("--tree-note", default="", help="what the work tree held beyond its commit")
    args = ap.parse_args(argv)
    if args.page_only:
        plot(json.loads(JSON_OUT.read_text()))
        line_report.MD_OUT.write_text(line_report.render_page(json.loads(line_report.JSON_OUT.read_text())))
        return 0
    cpus = sorted(os.sched_getaffinity(0))
    cmd = ((f"taskset -c {cpus[0]}-{cpus[-1]} " if len(cpus) < (os.cpu_count() or 0) else "")
           + ".venv/bin/python -m retap.benches.control_law" + "".join(f" {shlex.quote(a)}" for a in (argv or sys.argv[1:])))
    run_info = {"command": cmd, "commit": lp.tree_commit(), "tree_note": args.tree_note}
    fig = run()
    fig.update(run=run_info, generated=datetime.date.today().isoformat())
    locks = {n: d["lock"] for n, d in fig["per_corner"].items() if d.get("lock")}
    fig["spread"] = lp.kvcdl_spread(locks) if locks else None
    for d in fig["per_corner"].values():  # the JSON keeps figures, not every crossing time
        for key in ("rise_times_s",):
            d["coverage"].pop(key, None)
    JSON_OUT.write_text(json.dumps(fig, indent=1, default=float) + "\n")
    plot(fig)
    line_report.MD_OUT.write_text(line_report.render_page(json.loads(line_report.JSON_OUT.read_text())))
    print(f"wrote {JSON_OUT.relative_to(ROOT)}, {PNG.relative_to(ROOT)}; {fig['wall_s']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
