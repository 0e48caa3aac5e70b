"""Phase-detector bench: offset, hysteresis and dead zone of the decision threshold.

``measure`` (short form): bisection inside one ngspice run, each trial two cycles (the first
sets the previous decision), so the model loads once and each threshold costs ~10 short
transients. ``measure_sweep`` (long form): one transient per sweep; the line's edge moves by a
set step each reference cycle, first upwards (early -> late), then back (late -> early). The
threshold of each direction is the midpoint between the last decision of one kind and the first of the other; the offset is
their mean, the hysteresis their difference. A decision whose output has not reached a rail
at the sampling time (metastable) counts into the dead zone. A coarse sweep finds the
threshold, a fine one (sub-ps steps) measures it.
"""
from __future__ import annotations

import numpy as np

from retap.benches import runner
from retap.cells.base import netlist
from retap.cells.pd import phase_detector
from retap.errors import SimulationError
from retap.kits import Corner, Kit

WARMUP = 3


def _sweep(kit: Kit, corner: Corner, dts_ps, *, name: str, period: float, t_edge: float, cell, folder=None):
    toff = period / 4
    dts = list(dts_ps)
    n = len(dts)
    pwl = []
    for k, dt in enumerate(dts):  # change dt while the line is low (3/4 of the period)
        t = k * period + toff + 0.75 * period - period if k else 0.0
        if k:
            pwl += [(f"{t:.6e}", f"{dts[k - 1]:.6g}"), (f"{t + 1e-12:.6e}", f"{dt:.6g}")]
        else:
            pwl += [("0", f"{dt:.6g}")]
    pwl.append((f"{n * period + period:.6e}", f"{dts[-1]:.6g}"))
    t_sample = [k * period + toff + 0.45 * period for k in range(n)]
    ctx = dict(netlist=netlist(kit, cell), dt_pwl=pwl, period=period, toff=toff, t_edge=t_edge,
               t_sample=[f"{t:.6e}" for t in t_sample], tstep="1p", tstop=f"{n * period:.6e}",
               tmax="0.5p", c_load="5f")
    res = runner.run(kit, "pd_sweep.spice.j2", ctx, corner, name=name, folder=folder,
                     expect=tuple(f"e{k}" for k in range(n)))
    vdd = kit.vdd(corner.supply)
    e = np.array([res.scalar(f"e{k}") for k in range(n)]) / vdd
    return np.array(dts), e, res


def _threshold(dts, e, rising: bool):
    """dt where the decision changes: early (1) -> late (0) going up, late -> early going down."""
    dec = e > 0.5
    idx = np.nonzero(dec[:-1] != dec[1:])[0]
    if idx.size == 0:
        return float("nan"), 0
    k = idx[-1] if rising else idx[0]
    return float((dts[k] + dts[k + 1]) / 2), int(idx.size)


def measure_sweep(kit: Kit, corner: Corner, *, period: float = 1e-9, t_edge: float = 30e-12,
            coarse_ps: float = 24.0, coarse_step_ps: float = 4.0, fine_ps: float = 4.0,
            fine_step_ps: float = 0.2, name: str = "pd", cell=None) -> dict:
    """Offset and hysteresis from dense sweeps (long form: each decision also follows the one
    before it by a fraction of a ps, the way the loop's dither approaches the threshold)."""
    cell = cell or phase_detector(kit)
    up = np.arange(-coarse_ps, coarse_ps + 1e-9, coarse_step_ps)
    up = np.concatenate([np.full(WARMUP, up[0]), up])
    dts, e, r0 = _sweep(kit, corner, up, name=f"{name}_coarse", period=period, t_edge=t_edge, cell=cell)
    c, _ = _threshold(dts[WARMUP:], e[WARMUP:], True)
    if not np.isfinite(c):
        raise SimulationError(name, corner.name, f"no decision change over +-{coarse_ps} ps")
    fine = np.round(np.arange(-fine_ps, fine_ps + 1e-9, fine_step_ps) + round(c / fine_step_ps) * fine_step_ps, 4)
    # warm-up cycles well on the early side: the first cycles after the operating point are
    # not yet in the periodic steady state
    warm = np.full(WARMUP, fine[0] - 2 * coarse_step_ps)
    seq = np.concatenate([warm, fine, fine[::-1]])
    dts, e, r1 = _sweep(kit, corner, seq, name=f"{name}_fine", period=period, t_edge=t_edge, cell=cell)
    dts, e = dts[WARMUP:], e[WARMUP:]
    half = fine.size
    t_up, flips_up = _threshold(dts[:half], e[:half], True)
    t_dn, flips_dn = _threshold(dts[half:], e[half:], False)
    unresolved = (e > 0.2) & (e < 0.8)
    dz = float(np.ptp(dts[unresolved])) + fine_step_ps if unresolved.any() else 0.0
    return {"corner": corner.name, "coarse_threshold_s": c * 1e-12,
            "threshold_up_s": t_up * 1e-12, "threshold_down_s": t_dn * 1e-12,
            "offset_s": (t_up + t_dn) / 2 * 1e-12, "hysteresis_s": (t_up - t_dn) * 1e-12,
            "dead_zone_s": dz * 1e-12, "step_s": fine_step_ps * 1e-12,
            "flips": flips_up + flips_dn, "early_in_window": e.tolist(),
            "wall_s": r0.wall_s + r1.wall_s}


def measure(kit: Kit, corner: Corner, *, period: float = 1e-9, t_edge: float = 30e-12, window_ps: float = 60.0,
            n_iter: int = 11, tmax: str = "2p", name: str = "pd", cell=None, folder=None) -> dict:
    """Offset and hysteresis of the detector's threshold (line minus reference), s, by bisection.

    Two bisections in one ngspice run (the model loads once): one with the previous decision
    early, one with it late; their thresholds differ by the hysteresis. Resolution
    2 * window / 2**n_iter (0.06 ps by default). The window is wide enough for the slow corner.
    """
    cell = cell or phase_detector(kit)
    far = window_ps + 40.0
    dirs = [dict(key="up", dprev_ps=-far), dict(key="down", dprev_ps=far)]
    toff = period / 4
    ctx = dict(netlist=netlist(kit, cell), period=period, toff=toff, t_edge=t_edge, pw=period / 2 - t_edge,
               lo_ps=-window_ps, hi_ps=window_ps, n_iter=n_iter, dirs=dirs, tstep="1p",
               tstop=f"{period + toff + 0.5 * period:.6e}", tmax=tmax,
               t_sample=f"{period + toff + 0.45 * period:.6e}", c_load="5f")
    res = runner.run(kit, "pd_bisect.spice.j2", ctx, corner, name=name, folder=folder, expect=("lo", "hi"))
    res_ps = 2 * window_ps / 2 ** n_iter
    th, dz = {}, []
    for d in dirs:
        pt = res.points[d["key"]]
        lo, hi = pt["lo"], pt["hi"]
        if lo <= -window_ps + res_ps or hi >= window_ps - res_ps:
            raise SimulationError(name, corner.name, f"threshold ({d['key']}) outside +-{window_ps} ps")
        th[d["key"]] = (lo + hi) / 2
        if pt["nmeta"] > 0:
            dz.append(pt["mhi"] - pt["mlo"] + res_ps)
    t_up, t_dn = th["up"], th["down"]
    return {"corner": corner.name, "threshold_up_s": t_up * 1e-12, "threshold_down_s": t_dn * 1e-12,
            "offset_s": (t_up + t_dn) / 2 * 1e-12, "hysteresis_s": (t_up - t_dn) * 1e-12,
            "dead_zone_s": max(dz, default=0.0) * 1e-12, "resolution_s": res_ps * 1e-12, "tmax": tmax,
            "wall_s": res.wall_s}
