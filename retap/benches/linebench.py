"""Delay-line benches: which deck answers which question, and how to read its answer.

Bench choices (each is the cheapest deck that still shows the real load):
* delay vs vctrl: a 4-tap line (2 dummies each end, interpolator on every node), one edge
  per vctrl point, stopped once the edge has passed; stage delay = (t_out - t_t0) / 4.
* lock point: the full 32-tap line at a few vctrl/vdd points (Kvcdl, supply sensitivity),
  one of them run for three reference periods for the supply current and the sub-taps.
* mismatch: the full line at the lock point, one edge per seed (setseed + mc_source).
* working range: the full line, both edges of one period, at three vctrl levels a deck, bracketing
  where it stops passing them (working_low, from the sweep's last dead level to the lock point).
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
                sub_edge="fall" if ln.params.get("sub_inverted", True) else "rise")


def edge_point(vctrl: float, vdd: float, n_stages: int, max_stage_s: float) -> dict:
    """A point that runs one edge through n_stages and stops when it reaches the first trailing dummy."""
    return dict(vctrl=round(vctrl, 5), vdd=round(vdd, 5), tstop=T_FIRST_S + n_stages * max_stage_s,
                stop_node="xline.dr1", stop_rise=True)


def tap_times(values: dict, n_taps: int, edge: str = "rise") -> np.ndarray:
    """Crossing times of t0 .. t{n-1}, out for the rising (tr_) or falling (tf_) edge (NaN where
    the edge never came)."""
    pre = "tr_" if edge == "rise" else "tf_"
    return np.array([values.get(pre + _key(n), math.nan) for n in tap_nodes(n_taps)], dtype=float)


# -- the working range: where the line propagates at all (issue 27) -----------------------------
def working_headroom(v_lock: float, v_lo: float, v_hi: float) -> float:
    """Control headroom on the working range [v_lo, v_hi] (the vctrl over which every tap
    propagates both edges at this corner, found by a bench, not assumed to be the rails): the
    smaller distance from the lock point to either end, as a fraction of that range. A lock
    point outside the range gives a negative figure; an empty range raises."""
    if not (math.isfinite(v_lo) and math.isfinite(v_hi) and v_hi > v_lo):
        raise ValueError(f"no working range: {v_lo} .. {v_hi}")
    return min(v_lock - v_lo, v_hi - v_lock) / (v_hi - v_lo)


def working_low(probe, v_dead: float, v_live: float, *, rounds: int = 3, per_round: int = 3) -> dict:
    """The low end of the working range by bracketing, bounded by count (rounds x per_round
    points, one probe call, i.e. one deck, per round): `probe(vs)` returns, for each vctrl in vs,
    whether every tap propagated both edges there. `v_dead` must be a level where the line does
    not work (or the rail) and `v_live` one where it does. Returns the lowest live level found
    (`v_lo`: conservative, the true end lies in [v_dead, v_lo]) and the bracket."""
    lo, hi = float(v_dead), float(v_live)
    if not hi > lo:
        raise ValueError(f"working_low: the live level {hi} must lie above the dead one {lo}")
    for _ in range(rounds):
        vs = [lo + (hi - lo) * (k + 1) / (per_round + 1) for k in range(per_round)]
        alive = list(probe(vs))
        if len(alive) != len(vs):
            raise ValueError(f"working_low: {len(alive)} answers for {len(vs)} levels")
        for v, ok in zip(vs, alive):
            if ok:
                hi = min(hi, v)
        dead = [v for v, ok in zip(vs, alive) if not ok and v < hi]
        if dead:
            lo = max(lo, max(dead))
    return {"v_lo": hi, "v_dead": lo, "resolution": hi - lo}


def is_live(delay) -> bool:
    """A sweep level where the edge came through (a delay was measured)."""
    return delay is not None and math.isfinite(delay)


def sweep_working_range(sw: dict, v_lock: float) -> dict | None:
    """The working range the delay sweep shows around the lock point: the run of live levels
    (an edge came through within the deck's window, SWEEP_MAX_STAGE_S a stage) that holds
    v_lock, i.e. from the lowest live level above the highest dead one below v_lock to the
    highest live level below the lowest dead one above it. Each end is the last level seen
    live (conservative: the true end lies between it and its dead neighbour, `dead_below` /
    `dead_above`, None where the sweep saw none on that side; a range that stops at the
    sweep's first or last level was not looked beyond). The starved and regulated lines die at
    low vctrl, the diff line (slower as vctrl rises) at the high end. None when no live level
    lies on either side of v_lock."""
    pts = sorted(zip(sw["vctrl_v"], sw["delay_ps"]))
    below = [v for v, d in pts if not is_live(d) and v < v_lock]
    above = [v for v, d in pts if not is_live(d) and v > v_lock]
    dead_lo, dead_hi = max(below, default=None), min(above, default=None)
    live = [v for v, d in pts if is_live(d) and (dead_lo is None or v > dead_lo) and (dead_hi is None or v < dead_hi)]
    if not live:
        return None
    return {"v_lo": float(min(live)), "v_hi": float(max(live)), "dead_below": dead_lo, "dead_above": dead_hi}


def working_range(sw: dict, v_lock: float, probe=None, *, rounds: int = 3, per_round: int = 3) -> dict | None:
    """The working range around the lock point: the sweep's (sweep_working_range), then each end
    that the sweep saw die refined by working_low with `probe` (the full line, both edges:
    probe_job), bracketed by the sweep's dead level and the lock point. The lock point is the
    live end of each bracket: the sweep's last live level is seen on a 4-tap line with one edge
    only, and the full line can die above it (SKY130 tt: live on the short line at 0.72 V, the
    32-tap line's falling edge lost at its last taps). The diff line's dead end is the high
    one: working_low runs on -vctrl there. A low end the sweep never saw die is probed at
    vctrl = 0 (one deck): the range starts at 0 where the line works there (a floor current),
    else it is bracketed from 0. A high end never seen dead stays the sweep's last level.
    `probe=None`: the sweep's range alone."""
    wr = sweep_working_range(sw, v_lock)
    if wr is None:
        return None
    out = {**wr, "sweep_v_lo": wr["v_lo"], "sweep_v_hi": wr["v_hi"], "probe_decks": 0}
    if probe is None:
        return out
    dead_below = wr["dead_below"]
    if dead_below is None and wr["v_lo"] > 0.0:
        # nothing seen dead below (a line with a floor current, the vi law): the full line at
        # vctrl = 0 decides whether the range starts at 0 or is bracketed from there
        out["probe_decks"] += 1
        if probe([0.0])[0]:
            out.update(v_lo=0.0, v_lo_bracket=[None, 0.0])
        else:
            dead_below = 0.0
    if dead_below is not None:
        r = working_low(probe, dead_below, v_lock, rounds=rounds, per_round=per_round)
        out.update(v_lo=r["v_lo"], v_lo_bracket=[r["v_dead"], r["v_lo"]], probe_decks=out["probe_decks"] + rounds)
    if wr["dead_above"] is not None:
        r = working_low(lambda vs: probe([-v for v in vs]), -wr["dead_above"], -v_lock, rounds=rounds,
                        per_round=per_round)
        out.update(v_hi=-r["v_lo"], v_hi_bracket=[-r["v_lo"], -r["v_dead"]], probe_decks=out["probe_decks"] + rounds)
    return out


def lock_headroom(v_lock: float, v_lo: float, v_hi: float) -> dict:
    """The lock point's headroom on the working range [v_lo, v_hi]: each side's distance as a
    fraction of the range, and the row's figure (working_headroom: the smaller of the two). A
    lock point outside the range gives a negative side."""
    span = v_hi - v_lo
    return {"working_range_v": [round(v_lo, 5), round(v_hi, 5)],
            "headroom_low_frac": (v_lock - v_lo) / span, "headroom_high_frac": (v_hi - v_lock) / span,
            "headroom_frac": working_headroom(v_lock, v_lo, v_hi)}


def probe_job(kit: Kit, cell: ModuleType, corner: Corner, vctrls: list[float], *, tag: str = "", sizes=None,
              interp_sizes=None, transform=None):
    """Both edges of one period through the whole 32-tap line at each vctrl (working_low's probe):
    a level is live when every tap saw both edges within SWEEP_MAX_STAGE_S a stage, the sweep's
    window, so the two benches call the same line dead."""
    vdd = kit.vdd(corner.supply)
    pts = [stop_when_empty(dict(vctrl=round(v, 5), vdd=round(vdd, 5),
                                tstop=T_FIRST_S + T_REF_S / 2 + (N_TAPS + 5) * SWEEP_MAX_STAGE_S)) for v in vctrls]
    ctx = context(kit, cell, pts, n_taps=N_TAPS, sizes=sizes, interp_sizes=interp_sizes, transform=transform)
    ctx["both_edges"] = True
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_probe{tag}"))


def read_probe(res: runner.Result, n_points: int) -> list[bool]:
    """For each probe level: did every tap see both edges. A level the deck did not report at all
    is an error, never a dead line."""
    out = []
    for i in range(n_points):
        vals = res.points.get(str(i))
        if vals is None:
            raise ValueError(f"probe deck {res.deck} ({res.corner}): no point {i} in its output")
        out.append(bool(all(np.all(np.isfinite(tap_times(vals, N_TAPS, e))) for e in EDGES)))
    return out


# -- delay vs vctrl -------------------------------------------------------------------------
def sweep_fracs() -> np.ndarray:
    # From 5 %: the headroom check reads the delay at 10 % and 90 % of vdd, for cells that slow
    # down at either end. 5 % steps: the lock point is refined on the full line (two Newton
    # steps); the curve itself is what the behavioural loop (retap.study) interpolates.
    return np.round(np.arange(0.05, 1.0001, 0.05), 4)


SWEEP_MAX_STAGE_S = 0.8e-9


def sweep_taps(cell: ModuleType) -> int:
    """A short line, unless the cell's bias also supplies the line (its delay then depends on
    how many stages hang on it)."""
    return N_TAPS if getattr(cell, "BIAS_CARRIES_LINE_CURRENT", False) else SWEEP_TAPS


def sweep_job(kit: Kit, cell: ModuleType, corner: Corner, *, sizes=None, interp_sizes=None, transform=None):
    vdd = kit.vdd(corner.supply)
    n = sweep_taps(cell)
    # Edges slower than ~4 taps a stage are not waited for (None): near threshold ngspice spends
    # most of the sweep on them, and the loop never needs more than 2 T (period steps).
    pts = [edge_point(f * vdd, vdd, n + 5, SWEEP_MAX_STAGE_S) for f in sweep_fracs()]
    ctx = context(kit, cell, pts, n_taps=n, sizes=sizes, interp_sizes=interp_sizes, transform=transform)
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_sweep"))


# The loop must relock period steps up to 2 T (table: period_step_relock), so the line model
# (the sweep curve) must reach 2 T/32 per stage at every corner, not stop below it. The 5 % grid
# misses it where the delay climbs steeply near threshold (SG13G2 ff: 285 ps, then no edge 5 %
# lower); each round puts REFINE_POINTS more points into the gap between the slowest measured
# point and its unmeasured neighbour, so the grid keeps its points and only the slow end is
# refined (5 % -> 1 % -> 0.2 % of vdd).
SLOW_END_S = 2 * TAP_TARGET_S
REFINE_POINTS = 4
REFINE_ROUNDS = 2


def slow_gap(sw: dict, slow_end_s: float = SLOW_END_S) -> tuple[float, float] | None:
    """(vctrl of the slowest measured point, vctrl of its neighbour whose edge never came) when
    the curve stops short of slow_end_s; None when it reaches it or has no such neighbour."""
    v, d = sw["vctrl_v"], sw["delay_ps"]
    fin = [i for i, x in enumerate(d) if x is not None]
    if not fin:
        return None
    i = max(fin, key=lambda k: d[k])
    if d[i] >= slow_end_s * 1e12:
        return None
    for j in (i - 1, i + 1):  # starved/regulated slow at low vctrl, the diff cell at high
        if 0 <= j < len(d) and d[j] is None:
            return v[i], v[j]
    return None


def refine_vctrls(gap: tuple[float, float], n: int = REFINE_POINTS) -> list[float]:
    a, b = gap
    return [round(a + (b - a) * k / (n + 1), 5) for k in range(1, n + 1)]


def refine_job(kit: Kit, cell: ModuleType, corner: Corner, vctrls: list[float], *, tag: str = "", sizes=None,
               interp_sizes=None, transform=None):
    vdd = kit.vdd(corner.supply)
    n = sweep_taps(cell)
    pts = [edge_point(v, vdd, n + 5, SWEEP_MAX_STAGE_S) for v in vctrls]
    ctx = context(kit, cell, pts, n_taps=n, sizes=sizes, interp_sizes=interp_sizes, transform=transform)
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_sweep_slow{tag}"))


def merge_sweep(sw: dict, res: runner.Result, vctrls: list[float], n_taps: int = SWEEP_TAPS) -> dict:
    """The sweep with a refinement deck's points added, in vctrl order."""
    pts = dict(zip(sw["vctrl_v"], sw["delay_ps"]))
    for i, v in enumerate(vctrls):
        pts.setdefault(v, point_stage_delay_ps(res, i, n_taps))
    v = sorted(pts)
    return {"vctrl_v": v, "delay_ps": [pts[x] for x in v]}


def point_stage_delay_ps(res: runner.Result, i: int, n_taps: int) -> float | None:
    """Delay per stage of sweep point i (None where the edge never came)."""
    t = tap_times(res.points.get(str(i), {}), n_taps)
    d = (t[-1] - t[0]) / n_taps * 1e12
    return None if math.isnan(d) else round(d, 3)


def read_sweep(res: runner.Result, kit: Kit, corner: Corner, n_taps: int = SWEEP_TAPS) -> dict:
    vdd = kit.vdd(corner.supply)
    fr = sweep_fracs()
    return {"vctrl_v": [round(f * vdd, 5) for f in fr],
            "delay_ps": [point_stage_delay_ps(res, i, n_taps) for i in range(len(fr))]}


def crossing(v, d, target: float) -> float | None:
    """vctrl where the (decreasing) delay curve crosses target; log-delay interpolation."""
    pts = [(a, b) for a, b in zip(v, d) if b is not None and b > 0]
    for (v0, d0), (v1, d1) in zip(pts, pts[1:]):
        if (d0 - target) * (d1 - target) <= 0 and d0 != d1:
            x = (math.log(target) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return v0 + x * (v1 - v0)
    # Near threshold the delay climbs by decades within one step: the edge of the slow side then
    # never arrives in the deck's time, so start from the last point that still propagated
    # (the slow side is low vctrl for starved/regulated cells, high vctrl for the diff cell).
    finite = [(a, b) for a, b in zip(v, d) if b is not None]
    if finite and len(finite) < len(v):
        if finite[0][1] < target and v.index(finite[0][0]) > 0:
            return finite[0][0]
        if finite[-1][1] < target and v.index(finite[-1][0]) < len(v) - 1:
            return finite[-1][0]
    return None


# -- lock point on the full line ------------------------------------------------------------
DV_CTRL = 0.01
DV_DD = 0.01


def lock_job(kit: Kit, cell: ModuleType, corner: Corner, v_lock: float, *, full: bool, sizes=None,
             interp_sizes=None, transform=None, slope_known: bool = False):
    """full=False: line delay at v_lock and v_lock +- DV_CTRL (to refine v_lock); only v_lock
    when slope_known (a second Newton step reuses the first one's slope).
    full=True: also vdd +- DV_DD, and a two-period run with current and sub-tap crossings (the
    line holds one period, so from the second period on every stage toggles once each way in
    any period-long window: the current averaged over it is the steady one)."""
    vdd = kit.vdd(corner.supply)
    n = N_TAPS + 5
    dvs = (0.0,) if slope_known and not full else (0.0, -DV_CTRL, DV_CTRL)
    pts = [edge_point(v_lock + dv, vdd, n, 0.6e-9) for dv in dvs]
    if full:
        pts += [edge_point(v_lock, vdd + dd, n, 0.6e-9) for dd in (-DV_DD, DV_DD)]
        pts.append(dict(vctrl=round(v_lock, 5), vdd=vdd, tstop=T_FIRST_S + 2 * T_REF_S, i_from=T_FIRST_S + T_REF_S))
    ctx = context(kit, cell, pts, n_taps=N_TAPS, sizes=sizes, interp_sizes=interp_sizes, transform=transform,
                  sub_meas=range(interp.SUBTAPS * N_TAPS) if full else ())
    tag = "_full" if full else ("_1pt" if slope_known else "")
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_lock{tag}"))


def line_delay_s(values: dict) -> float:
    t = tap_times(values, N_TAPS)
    return t[-1] - t[0]


def lock_slope(res: runner.Result) -> float:
    """d(line delay)/d(vctrl) from a three-point lock deck (s/V; NaN if an edge was missing)."""
    dm, dp = (line_delay_s(res.points.get(str(i), {})) for i in (1, 2))
    return (dp - dm) / (2 * DV_CTRL)


def refine_lock(res: runner.Result, v_lock: float, slope: float | None = None) -> float:
    """One Newton step towards 195.3 ps/tap from the deck's first point."""
    d0 = line_delay_s(res.points.get("0", {}))
    if slope is None:
        slope = lock_slope(res)
    # Either sign: the diff cell slows as vctrl rises, the other two speed up.
    if not (math.isfinite(slope) and slope != 0 and math.isfinite(d0)):
        return v_lock
    return v_lock + (T_REF_S - d0) / slope


def read_lock(res: runner.Result, kit: Kit, corner: Corner, v_lock: float) -> dict:
    """The line at its lock point. Its headroom needs the working range (working_range,
    lock_headroom): the lock deck alone does not show where the line stops working."""
    p = [res.points.get(str(i), {}) for i in range(6)]
    d0, dm, dp, dlo, dhi = (line_delay_s(x) for x in p[:5])
    taps = np.diff(tap_times(p[0], N_TAPS))
    subs = np.array([p[5].get(f"ts_{i}", math.nan) for i in range(interp.SUBTAPS * N_TAPS)])
    spacing = np.diff(subs)
    q = TAP_TARGET_S / interp.SUBTAPS
    out = {
        "vctrl_lock_v": round(v_lock, 5),
        "line_delay_ps": round(d0 * 1e12, 2),
        "delay_ps": round(d0 / N_TAPS * 1e12, 3),
        # The loop uses the magnitude; the sign tells the pump which way is "slower".
        "kvcdl_s_per_v": float(f"{abs(dp - dm) / (2 * DV_CTRL):.4g}"),
        "delay_slope_s_per_v": float(f"{(dp - dm) / (2 * DV_CTRL):.4g}"),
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
EDGES = ("rise", "fall")


# The window a seed's falling edge has to leave the line in, in nominal taps a stage: a seed's
# mismatch moves the whole line as well as its taps. With the vi law's minimum-width bias diodes
# (SKY130) one draw in eight ran the schematic line more than 25 % slower than the relocked mean
# and its last falling edges missed a 1.25-tap window; the DNL is taken on each seed's own mean.
# 1.5 lets a seed's line run about 60 % slower than T/32 a stage and still leave the window (the
# falling edge enters half a period after the first, 37 stages with the dummies); 2.0 (until
# issue 31) only simulated the second rising edge further. A shorter tstop reads the same taps:
# ngspice's largest step is tstep while tstop/50 exceeds it (283 ps here against 10-20 ps), so the
# transient up to the earlier tstop is the longer one's, step for step
# (tests/test_starved.py::test_a_monte_carlo_deck_reads_in_its_window_what_a_longer_one_read).
MC_WINDOW_TAPS = 1.5


# When the stop may first fire: past the input's falling edge and the two leading dummies at
# twice the probe's slowest live stage. By then the rising edge has reached t0 in any line that
# can pass an edge through 32 taps inside a window (a stage slower than that is dead in every
# window the benches use), so "every node back at rest" can only mean the pulse has left the line
# (or died in it, where the old window saw no edge either).
STOP_EMPTY_AFTER_S = T_FIRST_S + T_REF_S / 2 + 2 * 2 * SWEEP_MAX_STAGE_S


def stop_when_empty(point: dict) -> dict:
    """The point with its transient stopped once both edges have left every node it reads
    (line_meas.j2: `stop_empty_after`): the same transient up to there, so the same crossings,
    without the window's idle rest (a line at lock empties ~1.6 periods in; the Monte Carlo
    window is 2.8). A line that never empties runs to tstop, as before."""
    return {**point, "stop_empty_after": STOP_EMPTY_AFTER_S}


def mc_job(kit: Kit, cell: ModuleType, corner: Corner, v_lock: float, seeds, *, sizes=None, interp_sizes=None,
           transform=None, tag: str = ""):
    """Both edges of one reference period through the whole line, per seed.

    The line holds a whole period, so a hit samples one rising and one falling edge in it: the
    code bins come from both edges' tap delays. In a two-inverter stage they are set by
    different devices (rising tap edge: NMOS starver of the first inverter, PMOS starver of the
    second; falling: the other two), so a fault on one side is only seen on one edge.
    No stop condition: the deck runs until the falling edge has left the line (the line
    starts low, so a 'falls below' stop would fire at once). Nor stop_when_empty: after
    mc_source a `stop when` of ngspice 45 may never fire, and its time condition still moved
    the steps (a tap's crossing by 0.3 ps, measured on the schematic SKY130 line)."""
    vdd = kit.vdd(corner.supply)
    pts = [dict(vctrl=round(v_lock, 5), vdd=round(vdd, 5),
                tstop=T_FIRST_S + T_REF_S / 2 + (N_TAPS + 5) * TAP_TARGET_S * MC_WINDOW_TAPS)]
    ctx = context(kit, cell, pts, n_taps=N_TAPS, sizes=sizes, interp_sizes=interp_sizes, transform=transform,
                  seeds=seeds, mismatch=True)
    ctx["both_edges"] = True
    label = f"{corner.name} seeds {seeds[0]}..{seeds[-1]}"
    return (label, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_mc{tag}_{seeds[0]}",
                                                    mismatch=True))


def read_mc(results: list[runner.Result], seeds, edge: str | None = None):
    """Tap delays (s), one row per seed, in seed order: one array for ``edge``, or
    {"rise": ..., "fall": ...} when edge is None."""
    if edge is None:
        return {e: read_mc(results, seeds, e) for e in EDGES}
    rows = {}
    for res in results:
        for key, vals in res.points.items():
            rows[int(key.lstrip("s"))] = np.diff(tap_times(vals, N_TAPS, edge))
    return np.array([rows.get(s, np.full(N_TAPS, math.nan)) for s in seeds])


def mc_relock(rise_delays: np.ndarray, v: float, slope: float | None) -> float:
    """One Newton step of vctrl to 195.3 ps/tap from the mean line delay over a few seeds."""
    good = rise_delays[np.all(np.isfinite(rise_delays), axis=1)]
    if not len(good) or not slope or not math.isfinite(slope):
        return v
    return v + (T_REF_S - float(good.sum(axis=1).mean())) / slope


def _tap_dnl_one(delays: np.ndarray) -> dict:
    good = delays[np.all(np.isfinite(delays), axis=1)]
    if not len(good):  # no seed brought every edge through: a failure, never a figure
        return {"tap_dnl_rms_taps": math.nan, "tap_dnl_worst_tap": -1, "tap_dnl_rms_pooled_taps": math.nan,
                "tap_dnl_max_abs_taps": math.nan, "seeds_ok": 0, "seeds_failed": int(len(delays)),
                "dnl": np.empty((0, delays.shape[1]))}
    dnl = good / good.mean(axis=1, keepdims=True) - 1.0
    per_tap = np.sqrt((dnl ** 2).mean(axis=0))
    return {"tap_dnl_rms_taps": round(float(per_tap.max()), 4), "tap_dnl_worst_tap": int(per_tap.argmax()),
            "tap_dnl_rms_pooled_taps": round(float(np.sqrt((dnl ** 2).mean())), 4),
            "tap_dnl_max_abs_taps": round(float(np.abs(dnl).max()), 4), "seeds_ok": int(len(good)),
            "seeds_failed": int(len(delays) - len(good)), "dnl": dnl}


def tap_dnl(delays) -> dict:
    """DNL in taps per seed: each seed's tap delays over that seed's mean (the loop relocks each
    sample, so only the spread along the line counts). The checked figure is the worst tap's rms
    over seeds: a single bad stage must show, which a pool over all taps would dilute.

    ``delays``: one array (one edge), or {"rise": .., "fall": ..}: then the worst of the two
    edges is the figure (``tap_dnl_edge`` says which) and each edge's figures are kept."""
    if not isinstance(delays, dict):
        return _tap_dnl_one(delays)
    per = {e: _tap_dnl_one(d) for e, d in delays.items()}
    # an edge with no usable seed is the figure (NaN fails the check), never hidden by the other
    worst = next((e for e in per if not math.isfinite(per[e]["tap_dnl_rms_taps"])),
                 max(per, key=lambda e: per[e]["tap_dnl_rms_taps"]))
    out = dict(per[worst])
    out["tap_dnl_edge"] = worst
    out["seeds_ok"] = min(p["seeds_ok"] for p in per.values())
    out["seeds_failed"] = max(p["seeds_failed"] for p in per.values())
    for e, p in per.items():
        out[f"{e}_tap_dnl_rms_taps"] = p["tap_dnl_rms_taps"]
        out[f"{e}_tap_dnl_worst_tap"] = p["tap_dnl_worst_tap"]
    return out


# -- sub-taps on a short line ------------------------------------------------------------------
SUB_TAPS_SHORT = 8


def subtap_job(kit: Kit, cell: ModuleType, corner: Corner, v: float, *, interp_sizes=None, sizes=None,
               n_taps: int = SUB_TAPS_SHORT, tag: str = ""):
    """One edge through a short line with every sub-tap measured (interpolator sizing)."""
    vdd = kit.vdd(corner.supply)
    pts = [dict(vctrl=round(v, 5), vdd=round(vdd, 5), tstop=T_FIRST_S + (n_taps + 5) * 0.6e-9,
                stop_node="xline.dr2", stop_rise=True)]
    ctx = context(kit, cell, pts, n_taps=n_taps, sizes=sizes, interp_sizes=interp_sizes,
                  sub_meas=range(interp.SUBTAPS * n_taps))
    return (corner.name, kit, TEMPLATE, ctx, corner, dict(name=f"{cell.__name__.split('.')[-1]}_subtaps{tag}"))


def read_subtaps(res: runner.Result, n_taps: int = SUB_TAPS_SHORT) -> dict:
    """Sub-tap spacings of the middle taps (two taps left out at each end: the line's ends)."""
    p = res.points.get("0", {})
    t = tap_times(p, n_taps)
    tap = float(np.nanmean(np.diff(t[2:n_taps - 1])))
    subs = np.array([p.get(f"ts_{j}", math.nan) for j in range(interp.SUBTAPS * n_taps)])
    sp = np.diff(subs[2 * interp.SUBTAPS: interp.SUBTAPS * (n_taps - 2) + 1]).reshape(-1, interp.SUBTAPS)
    return {"tap_ps": round(tap * 1e12, 2),
            "in_tap_ps": [round(float(x) * 1e12, 2) for x in np.nanmean(sp, axis=0)],
            "dnl_max_sub": round(float(np.nanmax(np.abs(sp / (tap / interp.SUBTAPS) - 1))), 4)}
