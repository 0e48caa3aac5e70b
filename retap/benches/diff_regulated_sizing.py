"""Sizing measurements for the differential and the regulated cells on a whole 32-tap line.

Runs ``benches/templates/line_tran.spice.j2`` (the shared line deck) through the shared
runner, with the line built as the characterisation builds it (dummies, interpolator, tap
buffers), and reads back delay per stage, supply current and Kvcdl.

Delay per stage is taken between the buffered taps a quarter and three quarters down the
line (sub-tap 0 of each segment, so every tap is measured through the same buffer and the
dummies' end effects stay outside); the supply current is the average over the last period
of the run, i.e. once every stage toggles at the reference rate.

    python -m retap.benches.diff_regulated_sizing sky130 diff
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ProcessPoolExecutor
from types import ModuleType

import numpy as np

from retap.benches import runner
from retap.cells import base, diff, interp, line, regulated
from retap.kits import Corner, Kit, get_kit

PERIOD_S = 6.25e-9
N_TAPS = 32
TAP_PS = PERIOD_S / N_TAPS * 1e12
MODULES = {"diff": diff, "regulated": regulated}


def build_line(kit: Kit, module: ModuleType, sizes: dict | None = None, n_taps: int = N_TAPS) -> base.Cell:
    if getattr(module, "DIFFERENTIAL", False):
        return module.line(kit, sizes=sizes, n_taps=n_taps)
    return line.line(kit, module, sizes=sizes, n_taps=n_taps)


def control_window(kit: Kit, module: ModuleType, corner: Corner) -> tuple[float, float]:
    """vctrl the pump can deliver at this corner: headroom from each rail."""
    h = module.VCTRL_HEADROOM_V[kit.name]
    return h, kit.vdd(corner.supply) - h


def measure(kit: Kit, module: ModuleType, corner: Corner, vctrls, *, sizes: dict | None = None,
            n_taps: int = N_TAPS, tstop_s: float = 24e-9, tag: str = "", edge: int = 3) -> list[dict]:
    """Delay per stage (ps) and line supply current (uA) at each vctrl, one ngspice run."""
    cell = build_line(kit, module, sizes, n_taps)
    a, b = n_taps // 4, 3 * n_taps // 4
    vdd = kit.vdd(corner.supply)
    points = [{"vctrl": float(v), "vdd": vdd, "tstop": tstop_s, "i_from": tstop_s - PERIOD_S} for v in vctrls]
    ctx = {
        "title": f"{module.__name__.rsplit('.', 1)[-1]} line sizing", "netlist": base.netlist(kit, cell),
        "vctrl0": points[0]["vctrl"], "t_first": 0.3e-9, "t_edge": 50e-12, "period": PERIOD_S,
        "n_sub": interp.SUBTAPS * n_taps, "line_cell": cell.name, "c_sub": "2f",
        "tap_nodes": [], "sub_meas": [interp.SUBTAPS * a, interp.SUBTAPS * b], "both_edges": False,
        "edge": edge, "tstep": "10p", "seeds": None, "points": points,
    }
    name = f"{module.__name__.rsplit('.', 1)[-1]}_sizing{tag}"
    res = runner.run(kit, "line_tran.spice.j2", ctx, corner, name=name)
    out = []
    for i, p in enumerate(points):
        got = res.points.get(str(i), {})
        ta, tb = got.get(f"ts_{interp.SUBTAPS * a}"), got.get(f"ts_{interp.SUBTAPS * b}")
        d = (tb - ta) / (b - a) * 1e12 if ta is not None and tb is not None else math.nan
        # An edge that never reached tap b still bounds the delay from below.
        t0 = ta if ta is not None else ctx["t_first"] + (edge - 1) * PERIOD_S
        k = (b - a) if ta is not None else b
        bound = d if math.isfinite(d) else (tstop_s - t0) / k * 1e12
        i_ua = -got["iavg"] * 1e6 if "iavg" in got else math.nan
        out.append({"vctrl": p["vctrl"], "delay_ps": d, "min_delay_ps": bound, "i_ua": i_ua})
    return out


def lock_point(rows: list[dict], target_ps: float = TAP_PS) -> tuple[float, float] | None:
    """(vctrl, Kvcdl of the whole line in s/V) where the delay crosses the target.

    Interpolates log(delay) between the two sweep points around the crossing (delay is close
    to exponential in vctrl near the slow end, so this is far nearer than a straight line);
    Kvcdl is the local slope of that fit. None when the sweep does not cross the target.
    """
    # A point too slow to measure enters with its lower bound: the crossing found next to it
    # is then an estimate to refine, never a final figure.
    good = [r for r in rows if math.isfinite(r.get("min_delay_ps", r["delay_ps"]))]
    for r0, r1 in zip(good, good[1:]):
        d0, d1 = (r["delay_ps"] if math.isfinite(r["delay_ps"]) else r["min_delay_ps"] for r in (r0, r1))
        l0, l1, lt = (math.log(d0), math.log(d1), math.log(target_ps))
        if (l0 - lt) * (l1 - lt) <= 0 and l0 != l1:
            f = (lt - l0) / (l1 - l0)
            v = r0["vctrl"] + f * (r1["vctrl"] - r0["vctrl"])
            k = target_ps * 1e-12 * N_TAPS * (l1 - l0) / (r1["vctrl"] - r0["vctrl"])
            return v, k
    return None


def at_lock(rows: list[dict], key: str, vlock: float) -> float:
    """A quantity (e.g. i_ua) interpolated linearly to the lock vctrl."""
    xs = [r["vctrl"] for r in rows if math.isfinite(r[key])]
    ys = [r[key] for r in rows if math.isfinite(r[key])]
    return float(np.interp(vlock, xs, ys))


def short_taps(module: ModuleType) -> int:
    """Taps of the line a quick measurement may use: a short line, unless the bias also
    supplies the line (then its load, and so the delay, depends on the line's length)."""
    return N_TAPS if getattr(module, "BIAS_CARRIES_LINE_CURRENT", False) else 8


def _tstop(n_taps: int) -> float:
    return 26e-9 if n_taps == N_TAPS else 20e-9


def coverage_sweep(kit: Kit, module: ModuleType, corner: Corner, margin: float = 0.10,
                   n_points: int = 2) -> list[dict]:
    """Short line at n_points from one end of the window less ``margin`` of it each side to the
    other (first and last row: the two ends; more points make it a lock search's coarse sweep)."""
    lo, hi = control_window(kit, module, corner)
    m = margin * (hi - lo)
    n = short_taps(module)
    return measure(kit, module, corner, list(np.linspace(lo + m, hi - m, n_points)), n_taps=n, tstop_s=_tstop(n),
                   tag="_cov")


def coverage(kit: Kit, module: ModuleType, corner: Corner, margin: float = 0.10) -> tuple[dict, dict]:
    """Short line measured at the two ends of the window less ``margin`` of it each side:
    195.3 ps lies between them iff the lock point leaves that margin free on both sides."""
    rows = coverage_sweep(kit, module, corner, margin)
    return rows[0], rows[-1]


def lock(kit: Kit, module: ModuleType, corner: Corner, n_coarse: int = 5, tries: int = 3,
         coarse: list[dict] | None = None) -> dict | None:
    """Lock vctrl, Kvcdl (s/V) and supply current (uA) of the 32-tap line at one corner.

    A coarse sweep (short line when the cell allows; ``coarse``: rows already measured so, e.g.
    a coverage_sweep) gives a first guess; then a pair of points on the whole line, 50 mV apart.
    Until two neighbouring measured points bracket 195.3 ps, one more point 25 mV past the new
    estimate (a point costs as much as the deck's model load and one transient, so a miss costs
    half a pair): the lock, Kvcdl and current are read between the two bracketing points only.
    """
    lo, hi = control_window(kit, module, corner)
    if coarse is None:
        n = short_taps(module)
        coarse = measure(kit, module, corner, list(np.linspace(lo, hi, n_coarse)), n_taps=n, tstop_s=_tstop(n),
                         tag="_coarse")
    guess = lock_point(coarse)
    if guess is None:
        return None
    half = 0.025
    rows = measure(kit, module, corner, [guess[0] - half, guess[0] + half], tag="_lock", tstop_s=_tstop(N_TAPS))
    for _ in range(tries):
        rows.sort(key=lambda r: r["vctrl"])
        measured = [r for r in rows if math.isfinite(r["delay_ps"])]
        lk = lock_point(measured)
        if lk is not None:
            pair = next([r0, r1] for r0, r1 in zip(measured, measured[1:]) if r0["vctrl"] <= lk[0] <= r1["vctrl"])
            return {"vctrl": lk[0], "kvcdl_s_per_v": lk[1], "i_ua": at_lock(pair, "i_ua", lk[0]),
                    "window": (lo, hi), "rows": rows}
        est = lock_point(rows)  # one side too slow to measure: the crossing is next to it
        if est is not None:
            v = est[0]
        elif len(measured) >= 2:  # all on one side: step along the log slope of the nearest two
            near = sorted(measured, key=lambda r: abs(math.log(r["delay_ps"] / TAP_PS)))[:2]
            (v0, d0), (v1, d1) = ((r["vctrl"], math.log(r["delay_ps"])) for r in near)
            slope = (d1 - d0) / (v1 - v0) if v1 != v0 else 0.0
            step = (math.log(TAP_PS) - d0) / slope if slope else 0.1
            v = v0 + max(-0.15, min(0.15, step))
        else:
            return None
        # the new point goes 25 mV beyond the estimate, away from the nearest measured point
        nearest = min(measured or rows, key=lambda r: abs(r["vctrl"] - v))
        side = 1.0 if v >= nearest["vctrl"] else -1.0
        rows += measure(kit, module, corner, [v + side * half], tag="_lock", tstop_s=_tstop(N_TAPS))
    return None


def _job(args):
    kit_name, mod_name, corner, vctrls, sizes, n_taps, tstop_s = args
    kit = get_kit(kit_name)
    return corner, measure(kit, MODULES[mod_name], corner, vctrls, sizes=sizes, n_taps=n_taps,
                           tstop_s=tstop_s, tag=f"_n{n_taps}")


def characterise(kit_name: str, mod_name: str, n_points: int = 13, sizes: dict | None = None,
                 n_taps: int = N_TAPS, tstop_s: float = 24e-9) -> dict:
    """Sweep the whole control window at typical and the two extremes, side by side."""
    kit, mod = get_kit(kit_name), MODULES[mod_name]
    corners = [kit.typical(), *kit.extremes()]
    jobs = []
    for c in corners:
        lo, hi = control_window(kit, mod, c)
        jobs.append((kit_name, mod_name, c, list(np.linspace(lo, hi, n_points)), sizes, n_taps, tstop_s))
    with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        return {c.name: rows for c, rows in pool.map(_job, jobs)}


def _refine(args):
    kit_name, mod_name, corner, v, sizes = args
    kit = get_kit(kit_name)
    return corner, measure(kit, MODULES[mod_name], corner, [v - 0.03, v, v + 0.03], sizes=sizes,
                           tag="_lock", tstop_s=_tstop(N_TAPS))


def main(argv: list[str]) -> int:
    """Coarse sweep of the window on a short line, then the 32-tap line around each lock."""
    kit_name, mod_name = argv[0], argv[1]
    n = int(argv[2]) if len(argv) > 2 else 13
    kit, mod = get_kit(kit_name), MODULES[mod_name]
    n_short = short_taps(MODULES[mod_name])
    res = characterise(kit_name, mod_name, n, n_taps=n_short, tstop_s=_tstop(n_short))
    jobs = []
    for c in [kit.typical(), *kit.extremes()]:
        rows = res[c.name]
        lo, hi = control_window(kit, mod, c)
        print(f"== {kit_name} {mod_name} {c.name}: window {lo:.3f}..{hi:.3f} V", flush=True)
        for r in rows:
            print(f"  vctrl {r['vctrl']:.3f} V  delay {r['delay_ps']:8.1f} ps (>= {r['min_delay_ps']:.0f})", flush=True)
        lk = lock_point(rows)
        print(f"  {n_short}-tap line lock estimate: {lk}", flush=True)
        if lk:
            jobs.append((kit_name, mod_name, c, lk[0], None))
    with ProcessPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        for c, rows in pool.map(_refine, jobs):
            lo, hi = control_window(kit, mod, c)
            lk = lock_point(rows)
            print(f"== 32-tap line {kit_name} {mod_name} {c.name}", flush=True)
            for r in rows:
                print(f"  vctrl {r['vctrl']:.3f} V  delay {r['delay_ps']:8.1f} ps  I {r['i_ua']:7.1f} uA", flush=True)
            if lk:
                pos = (lk[0] - lo) / (hi - lo)
                print(f"  lock vctrl {lk[0]:.3f} V ({pos:.0%} of window), Kvcdl {lk[1] * 1e9:+.2f} ns/V, "
                      f"I at lock {at_lock(rows, 'i_ua', lk[0]):.0f} uA", flush=True)
            else:
                print("  32-tap line does not cross 195.3 ps in the refine window", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
