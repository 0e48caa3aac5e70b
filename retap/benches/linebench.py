"""Delay-line benches: which deck answers which question, and how to read its answer.

Bench choices (each is the cheapest deck that still shows the real load):
* delay vs vctrl: a 4-tap line (2 dummies each end, interpolator on every node), one edge
  per vctrl point, stopped once the edge has passed; stage delay = (t_out - t_t0) / 4.
* lock point: the full 32-tap line at a few vctrl/vdd points (Kvcdl, supply sensitivity),
  one of them run for three reference periods for the supply current and the sub-taps.
* mismatch: the full line at the lock point, one edge per seed (setseed + mc_source).
"""
from __future__ import annotations

import math
from types import ModuleType

import numpy as np

from retap.benches import runner
from retap.cells import interp, line
from retap.cells.base import netlist
from retap.kits import Corner, Kit

F_REF_HZ = 160e6
T_REF_S = 1.0 / F_REF_HZ
N_TAPS = line.N_TAPS
TAP_TARGET_S = T_REF_S / N_TAPS  # 195.3 ps
T_FIRST_S = 0.2e-9
SWEEP_TAPS = 4
TEMPLATE = "line_tran.spice.j2"


def tap_nodes(n_taps: int) -> list[str]:
    return [f"xline.t{k}" for k in range(n_taps)] + ["out"]


def _key(node: str) -> str:
    return node.replace(".", "_")


def context(kit: Kit, cell: ModuleType, points: list[dict], *, n_taps: int, sizes=None, interp_sizes=None,
            seeds=None, sub_meas=(), vctrl0: float | None = None, transform=None, mismatch=False,
            tstep: str = "10p") -> dict:
    ln = line.line(kit, cell, sizes=sizes, interp_sizes=interp_sizes, n_taps=n_taps)
    text = netlist(kit, ln, mismatch=mismatch)
    if transform is not None:
        text = transform(text)
    return dict(title=f"{ln.name} {n_taps} taps", netlist=text, line_cell=ln.name, n_sub=interp.SUBTAPS * n_taps,
                c_sub="2f", vctrl0=vctrl0 if vctrl0 is not None else points[0]["vctrl"], t_first=T_FIRST_S,
                t_edge=50e-12, period=T_REF_S, points=points, seeds=list(seeds) if seeds else None,
                tap_nodes=tap_nodes(n_taps), sub_meas=list(sub_meas), tstep=tstep, edge=1, both_edges=False,
                sub_edge="fall" if ln.params["sub_inverted"] else "rise")


def edge_point(vctrl: float, vdd: float, n_stages: int, max_stage_s: float) -> dict:
    """A point that runs one edge through n_stages and stops when it reaches the first trailing dummy."""
    return dict(vctrl=round(vctrl, 5), vdd=round(vdd, 5), tstop=T_FIRST_S + n_stages * max_stage_s,
                stop_node="xline.dr1", stop_rise=True)


def tap_times(values: dict, n_taps: int) -> np.ndarray:
    """Rising crossing times of t0 .. t{n-1}, out (NaN where the edge never came)."""
    return np.array([values.get("tr_" + _key(n), math.nan) for n in tap_nodes(n_taps)], dtype=float)


# -- delay vs vctrl -------------------------------------------------------------------------
def sweep_fracs() -> np.ndarray:
    return np.round(np.arange(0.20, 1.0001, 0.025), 4)


def sweep_job(kit: Kit, cell: ModuleType, corner: Corner, *, sizes=None, interp_sizes=None, transform=None):
    vdd = kit.vdd(corner.supply)
    pts = [edge_point(f * vdd, vdd, SWEEP_TAPS + 5, 2e-9) for f in sweep_fracs()]
    ctx = context(kit, cell, pts, n_taps=SWEEP_TAPS, sizes=sizes, interp_sizes=interp_sizes, transform=transform)
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_sweep"))


def read_sweep(res: runner.Result, kit: Kit, corner: Corner) -> dict:
    vdd = kit.vdd(corner.supply)
    v, d = [], []
    for i, f in enumerate(sweep_fracs()):
        t = tap_times(res.points.get(str(i), {}), SWEEP_TAPS)
        v.append(round(f * vdd, 5))
        d.append((t[-1] - t[0]) / SWEEP_TAPS * 1e12)
    return {"vctrl_v": v, "delay_ps": [None if math.isnan(x) else round(x, 3) for x in d]}


def crossing(v, d, target: float) -> float | None:
    """vctrl where the (decreasing) delay curve crosses target; log-delay interpolation."""
    pts = [(a, b) for a, b in zip(v, d) if b is not None and b > 0]
    for (v0, d0), (v1, d1) in zip(pts, pts[1:]):
        if (d0 - target) * (d1 - target) <= 0 and d0 != d1:
            x = (math.log(target) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return v0 + x * (v1 - v0)
    # Near threshold the delay climbs by decades within one step: the edge of the slow side then
    # never arrives in the deck's time, so start from the last point that still propagated.
    finite = [(a, b) for a, b in zip(v, d) if b is not None]
    if finite and finite[0][1] < target and len(finite) < len(v) and v.index(finite[0][0]) > 0:
        return finite[0][0]
    return None


# -- lock point on the full line ------------------------------------------------------------
DV_CTRL = 0.01
DV_DD = 0.01


def lock_job(kit: Kit, cell: ModuleType, corner: Corner, v_lock: float, *, full: bool, sizes=None,
             interp_sizes=None, transform=None):
    """full=False: line delay at v_lock and v_lock +- DV_CTRL (to refine v_lock).
    full=True: also vdd +- DV_DD, and a three-period run with current and sub-tap crossings."""
    vdd = kit.vdd(corner.supply)
    n = N_TAPS + 5
    pts = [edge_point(v_lock + dv, vdd, n, 0.6e-9) for dv in (0.0, -DV_CTRL, DV_CTRL)]
    if full:
        pts += [edge_point(v_lock, vdd + dd, n, 0.6e-9) for dd in (-DV_DD, DV_DD)]
        pts.append(dict(vctrl=round(v_lock, 5), vdd=vdd, tstop=T_FIRST_S + 3 * T_REF_S, i_from=T_FIRST_S + 2 * T_REF_S))
    ctx = context(kit, cell, pts, n_taps=N_TAPS, sizes=sizes, interp_sizes=interp_sizes, transform=transform,
                  sub_meas=range(interp.SUBTAPS * N_TAPS) if full else ())
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_lock{'_full' if full else ''}"))


def line_delay_s(values: dict) -> float:
    t = tap_times(values, N_TAPS)
    return t[-1] - t[0]


def refine_lock(res: runner.Result, v_lock: float) -> float:
    d0, dm, dp = (line_delay_s(res.points.get(str(i), {})) for i in range(3))
    slope = (dp - dm) / (2 * DV_CTRL)
    if not (math.isfinite(slope) and slope < 0 and math.isfinite(d0)):
        return v_lock
    return v_lock + (T_REF_S - d0) / slope


def read_lock(res: runner.Result, kit: Kit, corner: Corner, v_lock: float) -> dict:
    vdd = kit.vdd(corner.supply)
    p = [res.points.get(str(i), {}) for i in range(6)]
    d0, dm, dp, dlo, dhi = (line_delay_s(x) for x in p[:5])
    taps = np.diff(tap_times(p[0], N_TAPS))
    subs = np.array([p[5].get(f"ts_{i}", math.nan) for i in range(interp.SUBTAPS * N_TAPS)])
    spacing = np.diff(subs)
    q = TAP_TARGET_S / interp.SUBTAPS
    out = {
        "vctrl_lock_v": round(v_lock, 5),
        "headroom_low_frac": round(v_lock / vdd, 4),
        "headroom_high_frac": round(1 - v_lock / vdd, 4),
        "line_delay_ps": round(d0 * 1e12, 2),
        "delay_ps": round(d0 / N_TAPS * 1e12, 3),
        "kvcdl_s_per_v": float(f"{-(dp - dm) / (2 * DV_CTRL):.4g}"),
        "supply_sens_ps_per_mv": round((dhi - dlo) / (2 * DV_DD * 1e3) / N_TAPS * 1e12, 4),
        "supply_sens_line_ps_per_mv": round((dhi - dlo) / (2 * DV_DD * 1e3) * 1e12, 3),
        "current_a": float(f"{-p[5].get('iavg', math.nan):.4g}"),
        "tap_delays_ps": [round(x * 1e12, 2) for x in taps],
        # Over whole taps only: sub-taps are not evenly spaced inside a tap, so a partial tap biases it.
        "subtap_spacing_ps": round(float((subs[-interp.SUBTAPS] - subs[0]) / (len(subs) - interp.SUBTAPS)) * 1e12, 3),
        "subtap_spacing_in_tap_ps": [round(float(x) * 1e12, 2) for x in np.nanmean(
            np.diff(subs[: (N_TAPS - 1) * interp.SUBTAPS + 1]).reshape(-1, interp.SUBTAPS), axis=0)],
        "subtap_dnl_rms_sub": round(float(np.sqrt(np.nanmean((spacing / np.nanmean(spacing) - 1) ** 2))), 4),
        "subtap_dnl_max_sub": round(float(np.nanmax(np.abs(spacing / np.nanmean(spacing) - 1))), 4),
        "subtap_target_ps": round(q * 1e12, 2),
    }
    return out


# -- mismatch -----------------------------------------------------------------------------
def mc_job(kit: Kit, cell: ModuleType, corner: Corner, v_lock: float, seeds, *, sizes=None, interp_sizes=None,
           transform=None, tag: str = ""):
    vdd = kit.vdd(corner.supply)
    pts = [edge_point(v_lock, vdd, N_TAPS + 5, 0.6e-9)]
    ctx = context(kit, cell, pts, n_taps=N_TAPS, sizes=sizes, interp_sizes=interp_sizes, transform=transform,
                  seeds=seeds, mismatch=True)
    label = f"{corner.name} seeds {seeds[0]}..{seeds[-1]}"
    return (label, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_mc{tag}_{seeds[0]}",
                                                    mismatch=True))


def read_mc(results: list[runner.Result], seeds) -> np.ndarray:
    """Tap delays (s), one row per seed, in seed order."""
    rows = {}
    for res in results:
        for key, vals in res.points.items():
            rows[int(key.lstrip("s"))] = np.diff(tap_times(vals, N_TAPS))
    return np.array([rows.get(s, np.full(N_TAPS, math.nan)) for s in seeds])


def tap_dnl(delays: np.ndarray) -> dict:
    """DNL in taps per seed: each seed's tap delays over that seed's mean (the loop relocks each
    sample, so only the spread along the line counts). The checked figure is the worst tap's rms
    over seeds: a single bad stage must show, which a pool over all taps would dilute."""
    good = delays[np.all(np.isfinite(delays), axis=1)]
    dnl = good / good.mean(axis=1, keepdims=True) - 1.0
    per_tap = np.sqrt((dnl ** 2).mean(axis=0))
    return {"tap_dnl_rms_taps": round(float(per_tap.max()), 4), "tap_dnl_worst_tap": int(per_tap.argmax()),
            "tap_dnl_rms_pooled_taps": round(float(np.sqrt((dnl ** 2).mean())), 4),
            "tap_dnl_max_abs_taps": round(float(np.abs(dnl).max()), 4), "seeds_ok": int(len(good)),
            "seeds_failed": int(len(delays) - len(good)), "dnl": dnl}
