"""``python -m retap characterize --kit K --cell C``: a delay cell's line figures at every corner.

Generic over the delay-cell module interface (``retap.cells`` docstring). Steps, each a batch
of decks run side by side: delay vs vctrl on a short line -> lock vctrl (195.3 ps/tap) ->
refined on the full 32-tap line -> Kvcdl, supply sensitivity, current, sub-taps at lock ->
Monte Carlo tap DNL at the lock point. Writes build/<kit>/cells/<cell>/char.json and plots.

Headroom is measured on the working range, not to the rails (issue 27): the vctrl over which
every tap of the 32-tap line propagates both edges at that corner. The sweep shows where no
edge comes (linebench.sweep_working_range); each end it saw die is refined on the full line,
both edges (linebench.working_range: 3 decks of 3 levels per end, corners side by side). The
figure is the lock vctrl's smaller distance to either end as a fraction of that range; the
target is >= 10 % each side at every corner.
"""
from __future__ import annotations

import importlib
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from retap.benches import linebench as lb
from retap.benches import runner
from retap.errors import InputError, SimulationError
from retap.kits import get_kit

CELLS = ("starved", "diff", "regulated")
HEADROOM_MIN = 0.10
DNL_LIMIT_TAPS = 0.3
MC_SEEDS_PER_DECK = 5


def spec_limit(quantity: str, kit: str | None = None):
    """The table's limit for a row (retap/spec/table.csv)."""
    from retap.spec import table
    return table.row_limit(next(r for r in table.load() if r["quantity"] == quantity), kit)


def line_current_budget_a(kit: str | None = None) -> float:
    """What the table's core current leaves to the line (with interpolator and sub-tap buffers):
    the current row's limit less the control blocks' tested ceiling (1.2 x their 0.1 mA share,
    retap/benches/loop_current.py and tests/test_loop_current.py)."""
    from retap.benches.loop_current import BUDGET_A
    return spec_limit("current", kit).a * 1e-3 - 1.2 * BUDGET_A


def cell_module(name: str):
    if name not in CELLS:
        raise InputError("cell", f"{name!r} unknown", ", ".join(CELLS))
    try:
        return importlib.import_module(f"retap.cells.{name}")
    except ModuleNotFoundError:
        raise InputError("cell", f"{name!r} is not written yet", ", ".join(CELLS)) from None


def seed_list(seeds) -> list[int]:
    if seeds is None:
        return []
    if isinstance(seeds, int):
        return list(range(1, seeds + 1))
    return [int(s) for s in seeds]


def mc_corner_set(kit, corner_set: str):
    """Monte Carlo at typical, as the table's tap_dnl_rms row reads it (tt, MC): 40 seeds of the
    32-tap line cost about as much as the whole 45-corner sweep; ``mc_corners`` adds others."""
    return [kit.typical()]


def characterize(kit_name: str, cell_name: str, *, corners="short", seeds=8, sizes=None, interp_sizes=None,
                 transform=None, out_dir: Path | None = None, plots: bool = True, quiet: bool = False,
                 mc_corners=None, working_range: bool = True) -> dict:
    """Run every bench; return the result dict (also written as char.json). `working_range`
    False leaves out the full line's working range (linebench.working_range: three probe decks
    of the 32-tap line per end a corner, most of a schematic characterisation's cost) and with
    it the headroom on that range: what a check of coverage, lock, current and tap DNL alone
    runs. The headroom row then has no figure (retap.study.main.headroom_figure says why)."""
    kit = get_kit(kit_name)
    cell = cell_module(cell_name)
    cs = kit.corner_set(corners) if isinstance(corners, str) else list(corners)
    seeds = seed_list(seeds)
    t0 = time.monotonic()
    kw = dict(sizes=sizes, interp_sizes=interp_sizes, transform=transform)
    out_dir = Path(out_dir or runner.BUILD / kit.name / "cells" / cell_name)

    def jobs_in(jobs):
        # Each characterisation keeps its decks under its own folder: runs side by side never share one.
        return [(lab, k, t, ctx, c, {**rk, "folder": out_dir / "sim" / rk["name"] / lab.replace(" ", "_").replace(".", "")})
                for lab, k, t, ctx, c, rk in jobs]
    by_name = {c.name: c for c in cs}
    # corners any of whose decks ran with a shunt on every node (the runner's op-failure retry):
    # their figures say so ("schematic, rshunt")
    shunted: set[str] = set()

    def run_jobs(jobs, *, title):
        done, failed = runner.run_jobs(jobs, title=title, quiet=quiet)
        shunted.update(label.split(" ")[0] for label, r in done.items() if r.shunted)
        return done, failed
    report: dict = {"kit": kit.name, "cell": cell_name, "tap_target_ps": round(lb.TAP_TARGET_S * 1e12, 2),
                    "f_ref_hz": lb.F_REF_HZ, "models": {c.name: kit.model_lines(c) for c in cs[:1]},
                    "corners": {}, "failed": {}}
    per = report["corners"]

    done, failed = run_jobs(jobs_in([lb.sweep_job(kit, cell, c, **kw) for c in cs]), title="sweep")
    report["failed"].update({k: e.line for k, e in failed.items()})
    sweeps = {name: lb.read_sweep(res, kit, by_name[name], lb.sweep_taps(cell)) for name, res in done.items()}
    for rnd in range(lb.REFINE_ROUNDS):
        gaps = {n: lb.refine_vctrls(g) for n, sw in sweeps.items() if (g := lb.slow_gap(sw))}
        if not gaps:
            break
        done, failed = run_jobs(jobs_in([lb.refine_job(kit, cell, by_name[n], vs, tag=str(rnd + 1), **kw)
                                                for n, vs in gaps.items()]), title=f"sweep_slow{rnd + 1}")
        # a lost refinement deck only leaves the coarse curve: no corner fails on it
        report.setdefault("sweep_refine_failed", {}).update({k: e.line for k, e in failed.items()})
        for n, res in done.items():
            sweeps[n] = lb.merge_sweep(sweeps[n], res, gaps[n], lb.sweep_taps(cell))
    v0 = {}
    for name, sw in sweeps.items():
        vdd = kit.vdd(by_name[name].supply)
        v = lb.crossing(sw["vctrl_v"], sw["delay_ps"], lb.TAP_TARGET_S * 1e12)
        per[name] = {"vdd_v": vdd, "delay_vs_vctrl": sw, **coverage(sw, vdd, v)}
        if v is None:
            report["failed"][name] = "195.3 ps/tap not inside the swept vctrl range"
        else:
            v0[name] = v

    done, failed = run_jobs(jobs_in([lb.lock_job(kit, cell, by_name[n], v, full=False, **kw) for n, v in v0.items()]),
                                   title="lock")
    report["failed"].update({k: e.line for k, e in failed.items()})
    v1 = {n: lb.refine_lock(r, v0[n]) for n, r in done.items()}
    slopes = {n: lb.lock_slope(r) for n, r in done.items()}
    # Second Newton step (near threshold the curve bends too much for one): one point, the
    # slope from the first step (the deck's cost is the line, not the point count's model load).
    done, failed = run_jobs(jobs_in([lb.lock_job(kit, cell, by_name[n], v, full=False, slope_known=True, **kw)
                                            for n, v in v1.items()]), title="lock2")
    report["failed"].update({k: e.line for k, e in failed.items()})
    v1 = {n: lb.refine_lock(r, v1[n], slopes[n]) for n, r in done.items()}
    done, failed = run_jobs(jobs_in([lb.lock_job(kit, cell, by_name[n], v, full=True, **kw) for n, v in v1.items()]),
                                   title="lock_full")
    report["failed"].update({k: e.line for k, e in failed.items()})
    for n, r in done.items():
        per[n].update(lb.read_lock(r, kit, by_name[n], v1[n]))
    report["working_range_run"] = working_range
    if working_range:
        ranges, lost = working_ranges(kit, cell, by_name, sweeps, {n: v1[n] for n in done}, kw, jobs_in,
                                      quiet=quiet, shunted=shunted)
        report["failed"].update(lost)
        for n, w in ranges.items():
            per[n]["working_range"] = w
            per[n].update(lb.lock_headroom(v1[n], w["v_lo"], w["v_hi"]))

    mc = {}
    if seeds:
        mcs = [c for c in (mc_corners or mc_corner_set(kit, corners if isinstance(corners, str) else "short"))
               if c.name in v1]
        # The kit's mismatch sections do not reproduce the nominal section's mean (SKY130 tt_mm
        # ran the starved line ~10 % faster at the nominal lock vctrl): re-lock on the
        # mismatch models first (two seeds' mean line delay, one Newton step with the slope
        # measured on the nominal line), so the DNL is taken where the loop would sit.
        pre_seeds = seeds[:2]
        done, failed = run_jobs(jobs_in([lb.mc_job(kit, cell, c, v1[c.name], pre_seeds, tag="_pre", **kw)
                                                for c in mcs]), title="mc_lock")
        report["failed"].update({k: e.line for k, e in failed.items()})
        v_mc = {}
        for c in mcs:
            rs = [r for label, r in done.items() if label.startswith(c.name + " ")]
            v_mc[c.name] = lb.mc_relock(lb.read_mc(rs, pre_seeds, "rise"), v1[c.name],
                                        per[c.name].get("delay_slope_s_per_v"))
        # At most 5 seeds a deck: a seed whose transient fails takes its whole deck with it
        # (SG13G2 diff: "timestep too small" on one seed lost 20).
        chunk = max(1, min(MC_SEEDS_PER_DECK, math.ceil(len(seeds) * len(mcs) / runner.workers())))
        jobs = [lb.mc_job(kit, cell, c, v_mc[c.name], seeds[i:i + chunk], **kw)
                for c in mcs for i in range(0, len(seeds), chunk)]
        done, failed = run_jobs(jobs_in(jobs), title="mc")
        report["failed"].update({k: e.line for k, e in failed.items()})
        for c in mcs:
            rs = [r for label, r in done.items() if label.startswith(c.name + " ")]
            delays = lb.read_mc(rs, seeds)
            d = lb.tap_dnl(delays)
            mc[c.name] = d.pop("dnl")
            rise = delays["rise"]
            mean_tap = float(np.nanmean(rise[np.all(np.isfinite(rise), axis=1)])) if np.isfinite(rise).any() else math.nan
            per[c.name]["mc"] = {**d, "seeds": seeds, "vctrl_v": round(v_mc[c.name], 5),
                                 "vctrl_nominal_lock_v": round(v1[c.name], 5),
                                 "mean_tap_ps": round(mean_tap * 1e12, 2)}
    for n, d in per.items():
        d["shunted"] = n in shunted
    report["summary"] = summarize(report)
    report["figures"] = figures(report)
    report["wall_s"] = round(time.monotonic() - t0, 1)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "char.json").write_text(json.dumps(report, indent=1))
    if plots:
        _plots(report, mc, out_dir)
    if not quiet:
        print(f"characterize {kit.name} {cell_name}: wall {report['wall_s']} s -> {out_dir / 'char.json'}")
    return report


def coverage(sw: dict, vdd: float, v_cross: float | None) -> dict:
    """Whether the sweep covers 195.3 ps: the target lies between the delays at 10 % and 90 % of
    vdd, in either direction (an unmeasurably slow end counts as above the target), and the
    curve crosses it (v_cross). A coarse check to the rails; the headroom row is held on the
    working range (lock_headroom)."""
    d_lo, d_hi = _delay_at(sw, HEADROOM_MIN * vdd), _delay_at(sw, (1 - HEADROOM_MIN) * vdd)
    tgt = lb.TAP_TARGET_S * 1e12
    ends = [x if x is not None else math.inf for x in (d_lo, d_hi)]
    return {"delay_at_10pct_vctrl_ps": d_lo, "delay_at_90pct_vctrl_ps": d_hi,
            "tap_delay_coverage": bool(v_cross is not None and min(ends) < tgt < max(ends))}


def working_ranges(kit, cell, by_name: dict, sweeps: dict, locks: dict, kw: dict, jobs_in, *,
                   quiet: bool = False, shunted: set | None = None) -> tuple[dict, dict]:
    """linebench.working_range at each locked corner, the full 32-tap line as the probe: the
    corners side by side, one ngspice each (at most runner.workers()), the rounds of one corner
    one after the other. Returns ({corner: range}, {corner: why none was found})."""
    def one(name):
        decks = []

        def probe(vs):
            (job,) = jobs_in([lb.probe_job(kit, cell, by_name[name], vs, tag=str(len(decks) + 1), **kw)])
            _, k, template, ctx, corner, run_kw = job
            res = runner.run(k, template, ctx, corner, **run_kw)
            if res.shunted and shunted is not None:
                shunted.add(name)
            alive = lb.read_probe(res, len(vs))
            decks.append(res.wall_s)
            if not quiet:
                print(f"[working range] {name} deck {len(decks)}: "
                      + ", ".join(f"{v:.4f} V {'live' if a else 'dead'}" for v, a in zip(vs, alive))
                      + f" ({res.wall_s:.1f} s{', cached' if res.cached else ''})", flush=True)
            return alive
        w = lb.working_range(sweeps[name], locks[name], probe)
        if w is not None:
            w["probe_wall_s"] = round(sum(decks), 1)
        return w

    ranges, lost = {}, {}
    if not locks:
        return ranges, lost
    with ThreadPoolExecutor(min(runner.workers(), len(locks))) as ex:
        futs = {n: ex.submit(one, n) for n in locks}
        for n, f in futs.items():
            try:
                w = f.result()
            except SimulationError as e:
                lost[n] = f"working range: {e.line}"
                continue
            except ValueError as e:  # a probe deck without its points
                lost[n] = f"working range: {e}"
                continue
            if w is None:
                lost[n] = "working range: no live sweep level around the lock point"
            else:
                ranges[n] = w
    return ranges, lost


def _delay_at(sw: dict, v: float):
    """Delay at vctrl v (log interpolation); None where the edge did not come (too slow)."""
    pts = [(a, b) for a, b in zip(sw["vctrl_v"], sw["delay_ps"]) if b is not None]
    if len(pts) < 2 or v < pts[0][0] or v > pts[-1][0]:
        return None
    return round(float(np.exp(np.interp(v, [a for a, _ in pts], [math.log(b) for _, b in pts]))), 3)


def _worst(per: dict, key: str, pick) -> dict | None:
    vals = [(c, d[key]) for c, d in per.items() if isinstance(d.get(key), (int, float)) and math.isfinite(d[key])]
    if not vals:
        return None
    c, v = pick(vals, key=lambda cv: cv[1])
    return {"value": v, "corner": c}


def summarize(report: dict) -> dict:
    """Worst figure over corners, each with the corner it came from (what the spec table reads)."""
    per = report["corners"]
    s = {
        # on each corner's working range (lock_headroom); headroom_frac is the row's figure
        "headroom_low_frac": _worst(per, "headroom_low_frac", min),
        "headroom_high_frac": _worst(per, "headroom_high_frac", min),
        "headroom_frac": _worst(per, "headroom_frac", min),
        "kvcdl_s_per_v": _worst(per, "kvcdl_s_per_v", max),
        "kvcdl_min_s_per_v": _worst(per, "kvcdl_s_per_v", min),
        # worst by magnitude: the sign only says which way the delay moves with vdd
        "supply_sens_ps_per_mv": _worst(per, "supply_sens_ps_per_mv", lambda vals, key: max(vals, key=lambda cv: abs(cv[1]))),
        "current_a": _worst(per, "current_a", max),
        "subtap_dnl_max_sub": _worst(per, "subtap_dnl_max_sub", max),
    }
    if s["headroom_frac"]:
        s["headroom_frac"]["working_range_v"] = per[s["headroom_frac"]["corner"]]["working_range_v"]
    cov = [c for c, d in per.items() if not d.get("tap_delay_coverage")]
    # A lost Monte Carlo seed is a DNL matter, not a coverage one: only corner-level failures count.
    lost = [k for k in report["failed"] if k in per]
    s["tap_delay_coverage"] = {"value": bool(per) and not cov and not lost, "corners_missing": cov + lost,
                               "corners": len(per)}
    dnl = [(c, d["mc"]["tap_dnl_rms_taps"]) for c, d in per.items() if "mc" in d]
    if dnl:
        # a corner with no usable seed (NaN) is the figure, never hidden by the order of corners
        c, v = next(((c, v) for c, v in dnl if not math.isfinite(v)), max(dnl, key=lambda cv: cv[1]))
        s["tap_dnl_rms_taps"] = {"value": v, "corner": c, "limit": DNL_LIMIT_TAPS}
    measured = [d["headroom_frac"] for d in per.values() if isinstance(d.get("headroom_frac"), (int, float))]
    s["headroom_ok"] = bool(per) and len(measured) == len(per) and all(
        math.isfinite(h) and h >= HEADROOM_MIN for h in measured)
    return s


def figures(report: dict) -> list[dict]:
    """Rows for retap.spec.check (quantity names and units of retap/spec/table.csv).

    The line's supply current is kept out: the table's ``current`` is the whole core's."""
    out = []
    for c, d in report["corners"].items():
        if "headroom_frac" in d:
            lo, hi = d["working_range_v"]
            out.append({"quantity": "tap_delay_headroom", "corner": c, "value": d["headroom_frac"],
                        "note": f"on the working range {lo:.4g}..{hi:.4g} V"})
        else:
            why = report["failed"].get(c) or ("no working range run (characterize(working_range=False))"
                                              if report.get("working_range_run") is False else "no lock point")
            out.append({"quantity": "tap_delay_headroom", "corner": c, "value": None, "note": why})
        if "subtap_spacing_ps" in d:
            out.append({"quantity": "bin_width", "corner": c, "value": d["subtap_spacing_ps"],
                        "note": "open-loop line at the lock vctrl found by the bench"})
        if "mc" in d:
            m = d["mc"]
            # the seeds that gave a figure, not the seeds asked for
            out.append({"quantity": "tap_dnl_rms", "corner": c, "value": m["tap_dnl_rms_taps"],
                        "seeds": m["seeds_ok"], **({"note": f"{m['seeds_failed']} of {len(m['seeds'])} seeds failed"}
                                                   if m["seeds_failed"] else {})})
    return out


def _plots(report: dict, mc: dict, out_dir: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for c, d in report["corners"].items():
        sw = d["delay_vs_vctrl"]
        pts = [(a / d["vdd_v"], b) for a, b in zip(sw["vctrl_v"], sw["delay_ps"]) if b is not None]
        if pts:
            (ln,) = ax.plot(*zip(*pts), lw=0.8, label=c if len(report["corners"]) <= 6 else None)
            for v in d.get("working_range_v", ()):  # where the full line stops working
                ax.axvline(v / d["vdd_v"], color=ln.get_color(), ls=":", lw=0.8)
    ax.axhline(report["tap_target_ps"], color="k", ls="--", lw=1)
    ax.set(yscale="log", xlabel="vctrl / vdd", ylabel="stage delay (ps)",
           title=f"{report['kit']} {report['cell']}: delay per stage, {len(report['corners'])} corners")
    if len(report["corners"]) <= 6:
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_dir / "delay_vs_vctrl.png", dpi=110)
    plt.close(fig)
    if mc:
        fig, ax = plt.subplots(figsize=(6, 4))
        for c, dnl in mc.items():
            ax.hist(dnl.ravel(), bins=30, alpha=0.6, label=f"{c} ({dnl.shape[0]} seeds)")
        ax.set(xlabel="tap DNL (taps)", ylabel="count", title=f"{report['kit']} {report['cell']}: tap DNL at lock")
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out_dir / "dnl_hist.png", dpi=110)
        plt.close(fig)


def add_parser(subparsers) -> None:
    p = subparsers.add_parser("characterize", help="delay, Kvcdl, headroom, current and tap DNL of a delay cell")
    p.add_argument("--kit", required=True)
    p.add_argument("--cell", required=True, choices=CELLS)
    p.add_argument("--corners", default="short", choices=("typical", "short", "full"))
    p.add_argument("--seeds", nargs="*", type=int, default=None,
                   help="one number N: seeds 1..N; several: those seeds (default 8; 0: no Monte Carlo)")
    p.set_defaults(func=_main)


def _main(args) -> int:
    seeds = 8 if args.seeds is None else (args.seeds[0] if len(args.seeds) == 1 else args.seeds)
    rep = characterize(args.kit, args.cell, corners=args.corners, seeds=seeds)
    s = rep["summary"]
    for k, v in s.items():
        print(f"  {k}: {v}")
    if rep["failed"]:
        print(f"  failed: {rep['failed']}")
    return 0 if not rep["failed"] else 1


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(prog="retap.benches.characterize")
    add_parser(ap.add_subparsers(required=True))
    a = ap.parse_args()
    raise SystemExit(a.func(a))
