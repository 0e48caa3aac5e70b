"""The core after extraction: the netlist the benches simulate, and an open-loop bench that
finds, in a few dozen reference cycles, where the loop locks and with what static phase error.

Why open loop: at the real filter one fine pump pulse moves vctrl by microvolts, so a closed
loop started near lock needs thousands of cycles to reach its own lock point, and a cold start
needs ~1,600 (10 us): hours of an extracted core per corner. A bang-bang loop settles where its
detector's call changes sign, whatever the pump and filter, so the bench holds vctrl itself (an
ideal source: a test-bench element, not part of the core; the pump idles, the sequencer is
preset to 'locked') and reads the line and the detector:

1. levels: the core at a constant vctrl (a ramped vctrl lags: the starving bias node has a
   ~10-20 ns time constant, and the line's own switching moves it, so a level's delay is read
   after five cycles) gives the settled line delay (tap 32 edge - tap 0 edge) there. vdd first
   and alone (the fastest line: if it is slower than T the loop cannot lock and the bench ends),
   then the guess, then secant steps on 1/delay, which is nearly linear in vctrl, until a level
   is within `near` of T. The lock point, the control headroom and the taps and sub-taps of the
   level nearest T (systematic DNL, code density) come from these levels.
2. flip (long form): at the level nearest T, the reference period of each cycle is the
   measured line delay plus a step that sweeps from +sweep to -sweep, so the phase error (tap
   32 edge - next tap 0 edge) sweeps through zero with nothing to settle; where the detector's
   call changes from early to late is the loop's static phase error: detector offset,
   tap-buffer and wiring mismatch included, which is what extraction adds.
"""
from __future__ import annotations

import fcntl
import json
import math
import os
import time
from pathlib import Path

import numpy as np

from retap.benches import code_density as cd
from retap.benches import core_bench as cb
from retap.cells.core import probe_nets
from retap.errors import SimulationError
from retap.kits import Corner, Kit
from retap.signoff.reduce import reduce_rc
from retap.util import sources_key  # noqa: F401  (callers read it here too)

N_SUB = 4 * cb.N_TAPS
SUB_PROBES = tuple(f"v(sub{i})" for i in range(N_SUB))


def cached_once(outdir: Path, build) -> dict:
    """build()'s record (a sign-off with its 'sim' netlist), made once per source tree:
    parallel callers (xdist workers, corners) wait on a file lock in `outdir` and reuse the first
    one's postlayout.json; a record made by other sources is made again."""
    from retap.util import write_atomic
    outdir.mkdir(parents=True, exist_ok=True)
    key = sources_key()
    fd = os.open(outdir / ".lock", os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        done = outdir / "postlayout.json"
        if done.is_file():
            rec = json.loads(done.read_text())
            if rec.get("sources") == key and Path(rec["sim"]["path"]).is_file():
                return rec
        rec = build()
        rec["sources"] = key
        write_atomic(done, json.dumps(rec, indent=1) + "\n")
        return rec
    finally:
        fcntl.flock(fd, fcntl.LOCK_UN)
        os.close(fd)


def signed_core(kit: Kit, outdir: Path | None = None) -> dict:
    """The core laid out, signed off (DRC, LVS, extraction) and reduced for simulation, once per
    source tree (cached_once). Returns signoff.json's content with 'sim' (sim_netlist's result);
    'pex_engine' and 'pex_level' ("extracted" or "estimate") say what the simulated netlist is."""
    from retap.util import BUILD
    outdir = Path(outdir or BUILD / kit.name / "core_postlayout")

    def build() -> dict:
        from retap.cells.core import core
        block = core(kit)
        if kit.name == "sky130":
            from retap.layout.core import core_layout
            from retap.signoff import sky130 as so
            lay = core_layout(kit, block)
            rec = so.signoff(kit, block, lay, outdir=outdir, raise_on_fail=True)
            rec["plan"] = layout_plan(lay)
        else:
            from retap.layout import sg13g2_core
            from retap.signoff import sg13g2 as so
            # the engine is the kit's table's for "core" (the wire-RC estimate: see retap/kits/sg13g2.py)
            rec = so.signoff(kit, block, outdir=outdir, layout=sg13g2_core.draw, name="core")
        rec["sim"] = sim_netlist(rec, outdir / "rt_core_sim.spice")
        return rec

    return cached_once(outdir, build)


def core_sim_at(kit: Kit, corner: Corner, rec: dict | None = None) -> dict:
    """The signed-off core extracted at the R/C corner paired with the corner's process (Magic's
    style, e.g. ngspice(hrhc) for ss) and reduced: the sign-off's own netlist where that is its
    style, else one more extraction of the same GDS, made once per source tree. SKY130 only
    (SG13G2's core has the wire-RC estimate)."""
    from retap.util import BUILD
    rec = rec or signed_core(kit)
    style = kit.pairing(corner.process)["extraction"]
    if kit.name != "sky130" or style == rec.get("pex_corner"):
        return rec["sim"]
    from retap.signoff import magic
    outdir = Path(rec["gds"]).parent / f"pex_{magic.style_tag(style)}"

    def build() -> dict:
        p = magic.pex(kit, rec["gds"], "rt_core", outdir / "run", style)
        sim = sim_netlist({**rec, "pex_netlist": p["path"]}, outdir / "rt_core_sim.spice")
        return {"sim": {**sim, "pex_corner": style}, "pex_corner": style}

    return cached_once(outdir, build)["sim"]


def layout_plan(lay) -> dict:
    """Where the core's parts lie (retap.layout.core_tile.TileCore: the line, the logic, the
    filter, the tap straps and the buffered taps' routes), kept with the sign-off so checks of
    the floor plan read the layout that was signed off without drawing it again."""
    out = {"kind": type(lay).__name__}
    for k in ("line_box", "logic_box", "filter_box", "straps", "routes", "row0"):
        if hasattr(lay, k):
            v = getattr(lay, k)
            out[k] = list(v) if isinstance(v, tuple) else v
    return out


def sim_netlist(signoff: dict, out: Path | None = None) -> dict:
    """The extracted core of a sign-off (signoff.json's content) as benches simulate it: quick
    RC nodes eliminated (retap.signoff.reduce), the nets the benches watch kept by name."""
    src = Path(signoff["pex_netlist"])
    if not signoff.get("passed", False):
        raise SimulationError("postlayout", "-", f"the core did not pass sign-off: {signoff.get('failures')}")
    text, stats = reduce_rc(src.read_text(), keep=probe_nets(), prune_rel=PRUNE_REL)
    out = Path(out or src.with_name("rt_core_sim.spice"))
    out.write_text(f"* {src.name} reduced for simulation (retap.signoff.reduce): {json.dumps(stats)}\n" + text)
    return {"path": str(out), "source": str(src), "engine": signoff.get("pex_engine", "magic extresist"), **stats}


# Weak resistors the reduction's meshes leave beside strong paths are dropped below this share of
# a node's conductance (retap.signoff.reduce): the 32-tap line's reduced netlist went from 28,400
# to 10,900 resistors and its deck ran 1.6x faster; the tap delay moved by 0.11 % (tt, 0.47 vdd:
# 188.78 -> 188.99 ps rising, 209.75 -> 210.05 falling) and no node lost more than 4.5 % of its
# conductance (7 % on the core, whose 59,000 resistors became 28,500).
PRUNE_REL = 1e-2

SETTLE = 5  # cycles before a level's delay is read: the starving bias settles over ~5 (30 ns)


def level_run(kit: Kit, corner: Corner, v: float, *, extracted=None, periods=None, settle: int = SETTLE,
              measure: int = 1, subs: bool = True, name: str, **kw) -> dict:
    """The core with vctrl held at v; `periods` per cycle (default: settle + measure cycles of T).
    The delay is the mean of the measured cycles (after `settle`: the line's switching moves the
    starving bias, which settles over ~5 cycles after the first edge; 58 ps on the SKY130 line at
    tt). Sub-tap edges of the last measured cycle give the taps."""
    # two more periods: the last measured cycle's tap 32 edge and the next tap 0 edge (D < 2 T)
    per = np.full(settle + measure + 2, cb.T_REF_S) if periods is None else np.asarray(periods, float)
    n = per.size - 2
    pwl = [(0.0, v), (float(cb.ref_edges(per)[-1]) + cb.T_REF_S, v)]
    r = cb.run(kit, corner, cycles=n, periods=per, vctrl_pwl=pwl, extracted=extracted, name=name,
               extra_probes=SUB_PROBES if subs else (), **kw)
    if r.n < settle + 1:
        # a line too slow for the run to see its settled edge (at a low level on a slow corner
        # it may not switch at all): infinitely slow, which the secant on 1/delay takes as 0
        return {"v": v, "delay_s": math.inf, "i_supply_a": r.i_supply_a, "run": r, "edges": int(r.lout_t.size)}
    meas = slice(settle, min(r.n, settle + measure))
    out = {"v": v, "delay_s": float(r.delay[meas].mean()), "delays_s": r.delay[: r.n], "error_s": r.error[: r.n],
           "early": r.early[: r.n], "i_supply_a": r.i_supply_a, "run": r}
    out["meas_cycle"] = meas.stop - 1
    return out


def level_taps(kit: Kit, corner: Corner, level: dict) -> tuple[np.ndarray, np.ndarray]:
    """Tap and sub-tap delays of a level's last measured cycle (its deck saved every sub-tap).

    The sub-tap outputs are inverted copies (one buffer inverter): they show the taps' other
    edge. The 31 taps and 124 sub-taps between sub0 and sub124 lie inside one edge of the line;
    the wrap to the next cycle also holds the line's rise/fall difference, so it is left out."""
    r = level["run"]
    w = cb.read_raw(Path(r.extra["raw"]))
    half = kit.vdd(corner.supply) / 2
    sub_t = [cb._crossings(w["time"], w[f"sub{i}"], half) for i in range(N_SUB)]
    sub = _sub_edges(sub_t, r.t0_t[level["meas_cycle"]])[: N_SUB - 3]
    return sub[4::4] - sub[:-4:4], np.diff(sub)


def _sub_edges(sub_t: list, t_from: float) -> np.ndarray:
    """The 128 sub-tap edges of the cycle whose sub0 edge comes first after t_from, and the
    next sub0 edge (129 times)."""
    s0 = sub_t[0][sub_t[0] > t_from]
    if s0.size < 2:
        raise SimulationError("postlayout", "-", "sub0 has no two edges after the chosen cycle")
    out = [s0[0]]
    for i in range(1, N_SUB):
        t = sub_t[i][sub_t[i] > out[-1] - 0.5 * cb.T_REF_S / N_SUB]
        if not t.size:
            raise SimulationError("postlayout", "-", f"sub{i} has no edge after sub{i - 1}")
        out.append(t[0])
    out.append(s0[1])
    return np.array(out)


def _next_level(levels: list, max_step: float = math.inf) -> float:
    """The next vctrl towards a line delay of T, on 1/delay (about linear in vctrl: the starving
    current; a line too slow to show an edge counts as 0). When levels lie on both sides of T,
    the step interpolates between the nearest one on each side (regula falsi: it stays inside the
    bracket; two levels on the fast side, where the line saturates, would throw it far out);
    otherwise it extrapolates from the two nearest, at most max_step from the nearer (towards
    the starving threshold 1/delay is far from linear: from 1.32 and 0.66 V the SG13G2 line at
    ff/high/-40 C extrapolated to a dead 0.23 V, its lock being at 0.56 V)."""
    t = cb.T_REF_S
    fast = [x for x in levels if x["delay_s"] <= t]
    slow = [x for x in levels if x["delay_s"] > t]
    if fast and slow:
        pts = [max(fast, key=lambda x: (x["delay_s"], -x["v"])), min(slow, key=lambda x: (x["delay_s"], -x["v"]))]
    else:
        pts = sorted(levels, key=lambda x: abs(x["delay_s"] - t))[:2]
    (v1, d1), (v2, d2) = ((p["v"], p["delay_s"]) for p in pts)
    if math.isinf(d2) and not math.isinf(d1):
        # a dead line is not on the 1/delay line (the starving current stops at a threshold):
        # halve the bracket instead
        return (v1 + v2) / 2
    g1, g2 = 1 / d1, 1 / d2
    if abs(g2 - g1) < 1e-6 * max(g1, g2):
        raise SimulationError("postlayout", "-", f"line delay does not change between {v1:.3f} and {v2:.3f} V")
    v = v1 + (1 / t - g1) * (v2 - v1) / (g2 - g1)
    if not (fast and slow):
        v = min(max(v, v1 - max_step), v1 + max_step)
    return v


def _flip(kit, corner, best: dict, *, extracted, sweep_s: float, step_s: float, name: str, **kw) -> dict:
    """At the level nearest T: settle, then reference periods = the level's delay + a step
    from +sweep to -sweep; the phase error where the detector's call changes."""
    steps = np.arange(sweep_s, -sweep_s - step_s / 2, -step_s)
    d0 = best["delay_s"]
    per = np.concatenate([np.full(SETTLE, d0), d0 + steps, [d0, d0]])
    f = level_run(kit, corner, best["v"], extracted=extracted, periods=per, subs=False, name=name, **kw)
    k = np.arange(SETTLE, SETTLE + steps.size)
    k = k[k < f["run"].n]
    early, err = f["early"][k], f["error_s"][k]
    flips = np.nonzero(early[1:] != early[:-1])[0]
    out = {"flip": {"error_s": err.tolist(), "early": early.astype(int).tolist(), "v": best["v"], "delay_s": d0},
           "shunted": f["run"].shunted}
    if flips.size == 0:
        out["spe_beyond_sweep"] = True
        out["static_phase_error_s"] = float(max(abs(err[0]), abs(err[-1])))
        out["calls"] = "early" if early[0] else "late"
        return out
    if flips.size > 1 or not early[flips[0]]:
        raise SimulationError(name, corner.name, f"detector calls {''.join('E' if e else 'L' for e in early)}: "
                              "expected early, then late, changing once")
    kf = int(flips[0])
    out["spe_beyond_sweep"] = False
    out["phase_error_at_flip_s"] = float((err[kf] + err[kf + 1]) / 2)
    out["static_phase_error_s"] = abs(out["phase_error_at_flip_s"])
    out["tap_delay_at_lock_s"] = float(cb.T_REF_S + out["phase_error_at_flip_s"]) / cb.N_TAPS
    return out


def lock_point(kit: Kit, corner: Corner, *, v_guess: float, extracted=None, near: float = 0.04,
               max_levels: int = 8, flip: bool = True, sweep_s: float = 20e-12, step_s: float = 2e-12,
               name: str = "lock_point", **kw) -> dict:
    """Lock point, headroom, static phase error and the taps near lock (see the module doc).

    Returns reaches_t False (and no flip) when the line at vctrl = vdd is slower than T. A
    detector that does not change its call inside +-sweep_s gives spe_beyond_sweep True and the
    sweep's edge as a lower bound of the static phase error. Every deck runs with the same
    settings (kw): the flip's periods are the level's delay, which a looser setting moves by
    ~1 % (SKY130 tt: 50 ps of 6.2 ns between reltol 1e-3/50p and 1e-4/20p)."""
    t_start = time.monotonic()
    tag = "pex" if extracted else "sch"
    vdd = kit.vdd(corner.supply)

    def lv(v, k):
        return level_run(kit, corner, v, extracted=extracted, name=f"{name}_{tag}_v{k}", **kw)

    # vdd first and alone: a line slower than T there ends the bench after one deck
    levels = [lv(vdd, 0)]
    res = {"kit": kit.name, "corner": corner.name, "netlist": "extracted" if extracted else "schematic",
           "vdd_v": vdd, "fastest_delay_s": levels[0]["delay_s"]}
    if levels[0]["delay_s"] <= cb.T_REF_S:
        levels.append(lv(v_guess, 1))
    while len(levels) < max_levels and min(abs(x["delay_s"] / cb.T_REF_S - 1) for x in levels) > near:
        if levels[0]["delay_s"] > cb.T_REF_S:
            break
        v = float(np.clip(_next_level(levels, max_step=0.2 * vdd), 0.05 * vdd, vdd))
        levels.append(lv(v, len(levels)))
    res["levels"] = [{"v": x["v"], "delay_s": x["delay_s"], "i_supply_a": x["i_supply_a"]} for x in levels]
    res["shunted"] = any(x["run"].shunted for x in levels)  # a deck with rshunt: figures qualified
    res["reaches_t"] = bool(levels[0]["delay_s"] <= cb.T_REF_S)
    best = min(levels, key=lambda x: abs(x["delay_s"] - cb.T_REF_S))
    res["i_supply_a"] = best["i_supply_a"]
    if not res["reaches_t"]:
        res["headroom"] = -(levels[0]["delay_s"] / cb.T_REF_S - 1)  # how far short, as a fraction of T
        res["wall_s"] = time.monotonic() - t_start
        return res
    if abs(best["delay_s"] / cb.T_REF_S - 1) > near:
        raise SimulationError(f"{name}_{tag}", corner.name, f"no level within {near:.0%} of T after {len(levels)}: "
                              + ", ".join(f"{x['v']:.3f} V {x['delay_s'] * 1e9:.3f} ns" for x in levels))
    v_lock = float(np.clip(_next_level(levels), 0.0, vdd))
    taps, sub_d = level_taps(kit, corner, best)
    # code density over the measured sub-tap bins (the four past sub124 at their mean), the line
    # scaled to one period as the loop holds it
    bins = np.append(sub_d, np.full(N_SUB - sub_d.size, sub_d.mean()))
    dens = cd.code_density(cd.edges(bins, t_ref_s=cb.T_REF_S, subtap_fractions=(0.0,)), cb.T_REF_S, hits=400_000)
    # headroom to the rails, not to the working range (the line's lowest working vctrl is not
    # searched here): its figure is qualified "to the rail" where it is recorded
    res.update({
        "v_lock_v": v_lock, "headroom": min(v_lock, vdd - v_lock) / vdd, "level_near_t": best["v"],
        "tap_delays_s": taps.tolist(), "sub_delays_s": sub_d.tolist(),
        "tap_dnl_max": float(np.abs(cd.tap_dnl(taps)).max()),
        "sub_dnl_max": float(np.abs(sub_d / sub_d.mean() - 1).max()),
        "code_density_dnl_max_lsb": dens["dnl_max_lsb"], "code_density_inl_max_lsb": dens["inl_max_lsb"],
        "speed_ns_per_s": best["run"].speed_ns_per_s,
    })
    if flip:
        fl = _flip(kit, corner, best, extracted=extracted, sweep_s=sweep_s, step_s=step_s, name=f"{name}_{tag}_flip",
                   **kw)
        res["shunted"] = res["shunted"] or fl.pop("shunted")
        res.update(fl)
    res["wall_s"] = time.monotonic() - t_start
    return res
