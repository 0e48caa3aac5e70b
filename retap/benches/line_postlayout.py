"""The compact line after extraction (issue 15): the 32-tap starved line drawn by the kit-free
tile (retap.layout.tile), signed off, extracted with each capacitance once and its supply
wiring kept (retap.signoff.magic, retap.signoff.reduce), and simulated beside its schematic.

What it answers: how much slower the drawn line is than its schematic, at the fastest setting
(vctrl = vdd) at the three short corners; that is where a line that cannot reach 195.3 ps a tap
fails the loop, whatever the loop does. One deck per corner and netlist: the rising edge
through the whole line (tap and output crossings by `.meas`); the full form adds
the falling edge and the supply current (deck_context).

Per-node capacitance (`node_caps`): the extracted netlist's capacitors summed per net (each
coupling on both its nets), every tap net and every stage's inner node (mid) by name: the
labels the tile puts on them.

Coverage (issue 16, `coverage`): the line extracted at the R/C corner its process corner pairs
with (`extracted_path`), one rising and one falling edge through it at fractions of vdd on
vctrl, with either of the kit's model libraries (Corner.library): covered when the tap delay at
10 % is no faster and at 90 % no slower than 195.3 ps; the lock point (secant on the rising
edge) with the bin widths measured on the sub-tap edges (`bins_of`); the tap DNL with the
mismatch models (`dnl_mc`) and the brief's halved starving device in the extracted netlist
(`halve_extracted`, `fault_dnl`).
"""
from __future__ import annotations

import json
import math
import re
import time
from pathlib import Path

import numpy as np

from retap.benches import core_bench
from retap.benches import linebench as lb
from retap.benches import runner
from retap.cells import interp, line, starved
from retap.cells.base import Cell, netlist
from retap.errors import SimulationError
from retap.kits import Corner, Kit

N_TAPS = line.N_TAPS
TEMPLATE = lb.TEMPLATE


def line_cell(kit: Kit) -> Cell:
    return line.line(kit, starved)


def tap_nets(cell: Cell) -> list[str]:
    """Every node the tile labels as a tap net: the line's chain (input, dummies, taps, out)."""
    n = cell.params["n_dummy"]
    return line.node_names(cell.params["n_taps"], n)


def inner_nets(cell: Cell) -> list[str]:
    """Each stage's inner node (the first inverter's output), as the tile labels it."""
    return [f"{i.name}_mid" for i in cell.instances if {"inp", "outp"} <= set(i.cell.pins) and i.name != "BIAS"]


def signed_line(kit: Kit, outdir: Path | None = None) -> dict:
    """The tile line laid out, signed off and reduced for simulation, once per source tree
    (retap.benches.postlayout.cached_once). signoff.json's content plus 'sim' and 'pitch_um'."""
    from retap.benches.postlayout import cached_once
    from retap.layout.tile import draw_line
    from retap.signoff import sky130 as so
    from retap.util import BUILD
    if kit.name != "sky130":
        raise SimulationError("line_postlayout", "-", f"the tile line is signed off on sky130 only (not {kit.name})")
    cell = line_cell(kit)
    outdir = Path(outdir or BUILD / kit.name / "line_postlayout")

    def build() -> dict:
        from retap.signoff import magic
        lay = draw_line(kit, cell)
        rec = so.signoff(kit, cell, lay, outdir=outdir, raise_on_fail=True)
        rec["pitch_um"] = lay.pitch
        rec["sim"] = sim_netlist(rec, cell, outdir / f"{cell.name}_sim.spice")
        # one extraction per R/C corner the process corners pair with (Magic's styles
        # ngspice(), ngspice(hrhc), ngspice(lrlc)): ss runs on the high-R/high-C netlist
        rec["sims"] = {rec["pex_corner"]: rec["sim"]}
        for style in extraction_styles(kit):
            if style not in rec["sims"]:
                tag = magic.style_tag(style)
                p = magic.pex(kit, rec["gds"], cell.name, outdir / f"pex_{tag}", style)
                rec["sims"][style] = sim_netlist({"pex_netlist": p["path"]}, cell, outdir / f"{cell.name}_sim_{tag}.spice")
        return rec

    return cached_once(outdir, build)


def extraction_styles(kit: Kit) -> list[str]:
    """The extraction styles of the kit's R/C corners, in the order the processes name them."""
    out = []
    for process in kit.processes:
        style = kit.pairing(process)["extraction"]
        if style not in out:
            out.append(style)
    return out


def extracted_path(kit: Kit, corner: Corner, rec: dict) -> Path:
    """The reduced extracted line of the R/C corner paired with the corner's process."""
    style = kit.pairing(corner.process)["extraction"]
    sims = rec.get("sims") or {rec["pex_corner"]: rec["sim"]}
    if style not in sims:
        raise SimulationError("line_postlayout", corner.name, f"no extraction in style {style}")
    return Path(sims[style]["path"])


def sim_netlist(rec: dict, cell: Cell, out: Path) -> dict:
    """The extracted line with its quick RC nodes eliminated (the tap and inner nets kept by
    name) and its ports in the schematic's order."""
    from retap.benches.postlayout import PRUNE_REL
    from retap.signoff.reduce import reduce_rc
    src = Path(rec["pex_netlist"])
    text, stats = reduce_rc(src.read_text(), keep=(*tap_nets(cell), *inner_nets(cell)), prune_rel=PRUNE_REL)
    text = core_bench.with_ports(text, cell.name, cell.pins)
    out.write_text(f"* {src.name} reduced for simulation (retap.signoff.reduce): {json.dumps(stats)}\n" + text)
    return {"path": str(out), "source": str(src), **stats}


def node_caps(text: str, nets) -> dict:
    """Capacitance (F) on each of `nets` in an extracted netlist: every capacitor card's value
    on both its nodes (extresist's points NET.nK fold into NET); device cards are not counted."""
    from retap.signoff.magic import netlist_c
    per = netlist_c(text)[0]
    return {n: per.get(n, 0.0) for n in nets}


def check_node_caps(caps: dict, limit_f: float) -> list[str]:
    """Nets over the limit (and nets with no capacitance at all: a label that named nothing)."""
    bad = [f"{n}: {c * 1e15:.3f} fF > {limit_f * 1e15:g} fF" for n, c in caps.items() if c > limit_f]
    bad += [f"{n}: no capacitance (not in the netlist)" for n, c in caps.items() if c <= 0]
    return bad


# -- the bench ------------------------------------------------------------------------------


MODES = ("rise", "full")


def deck_context(kit: Kit, corner: Corner, text: str, cell: Cell, *, vctrl: float | None = None,
                 mode: str = "rise") -> dict:
    """One run. 'rise': the first rising edge through the line, stopped once it has passed
    the first trailing dummy (the edge the detector compares). 'full': three reference
    periods: the first rising and falling edges, and the supply current averaged over the
    third period (every stage toggles once each way in it while the line is shorter than two
    periods; the slowest extracted corner's is about 1.5)."""
    if mode not in MODES:
        raise ValueError(mode)
    vdd = kit.vdd(corner.supply)
    v = vdd if vctrl is None else vctrl
    if mode == "full":
        point = dict(vctrl=round(v, 5), vdd=vdd, tstop=lb.T_FIRST_S + 3 * lb.T_REF_S,
                     i_from=lb.T_FIRST_S + 2 * lb.T_REF_S)
    else:
        point = lb.edge_point(v, vdd, lb.N_TAPS + 5, 0.6e-9)
    return dict(title=f"{cell.name}", netlist=text, line_cell=cell.name, n_sub=interp.SUBTAPS * N_TAPS,
                c_sub="2f", vctrl0=v, t_first=lb.T_FIRST_S, t_edge=50e-12, period=lb.T_REF_S,
                points=[point], seeds=None, tap_nodes=lb.tap_nodes(N_TAPS), sub_meas=[],
                tstep="20p", edge=1, both_edges=(mode == "full"), sub_edge="fall",
                # KLU where the kit's models run with it: the extracted line is ~27,000 resistors
                solver=" klu" if kit.model.get("klu") else "")


def run_taps(kit: Kit, corner: Corner, which: str, *, rec: dict | None = None, vctrl: float | None = None,
             mode: str = "rise") -> dict:
    """One corner's deck (deck_context's `mode`) on the schematic ('schematic') or the
    extracted line ('extracted')."""
    cell = line_cell(kit)
    if which == "schematic":
        text = netlist(kit, cell)
    elif which == "extracted":
        rec = rec or signed_line(kit)
        text = extracted_path(kit, corner, rec).read_text()
    else:
        raise ValueError(which)
    ctx = deck_context(kit, corner, text, cell, vctrl=vctrl, mode=mode)
    res = runner.run(kit, TEMPLATE, ctx, corner, name=f"line_tile_{which}_{mode}")
    return read_taps(res, corner)


def read_taps(res: runner.Result, corner: Corner) -> dict:
    """Tap crossing times and the mean tap delay (ps) of each edge the deck measured; the
    current (mA) where it averaged one."""
    p = res.points.get("0", {})
    out = {"corner": corner.name, "folder": res.folder, "wall_s": res.wall_s}
    for edge, key in (("rise", "tr_"), ("fall", "tf_")):
        if not any(k.startswith(key) for k in p):
            continue
        t = lb.tap_times(p, N_TAPS, edge)
        if not np.all(np.isfinite(t)):
            raise SimulationError("line_postlayout", corner.name, f"the {edge} edge did not reach every tap")
        out[f"{edge}_times_s"] = [float(x) for x in t]
        out[f"{edge}_tap_ps"] = round((t[-1] - t[0]) / N_TAPS * 1e12, 3)
    if "rise_tap_ps" not in out:
        raise SimulationError("line_postlayout", corner.name, "no rising edge measured")
    i = p.get("iavg", math.nan)
    out["current_ma"] = round(-i * 1e3, 4) if math.isfinite(i) else math.nan
    return out


# -- coverage: the extracted line against 195.3 ps with control headroom (issue 16) -------------
TAP_TARGET_S = lb.TAP_TARGET_S
HEADROOM_FRACS = (0.1, 0.9)  # the ends of the control range the line must cover T/32 inside
# The first rising edge and the first falling one (half a period later), each through the whole
# line: 1.8 periods of simulated time, where three periods (two edges of each kind and a steady
# one for the current) cost 1.7x more. The first edges leave the bias node from its DC point;
# the second rising edge of the tt lock deck differs by < 0.1 % (measured on the 32-tap line).
EDGE = 1
T_STOP_PERIODS = 1.8


def points_deck(kit: Kit, corner: Corner, vs, *, rec: dict | None = None, which: str = "extracted",
                subs: bool = False, current: bool = False, transform=None, name: str = "line_cov") -> list[dict]:
    """One deck, one transient per vctrl in `vs` (fractions of vdd): both edges' tap times (the
    first edge of each kind), the sub-tap edges if `subs`; `current`: three periods, the supply
    current averaged over the third. The extracted netlist is the corner's R/C extraction;
    `transform` (text -> text) edits the netlist first (a planted fault)."""
    cell = line_cell(kit)
    if which == "extracted":
        rec = rec or signed_line(kit)
        text = extracted_path(kit, corner, rec).read_text()
    elif which == "schematic":
        text = netlist(kit, cell)
    else:
        raise ValueError(which)
    if transform is not None:
        text = transform(text)
    vdd = kit.vdd(corner.supply)
    ctx = deck_context(kit, corner, text, cell, vctrl=vs[0] * vdd, mode="full")
    per = dict(tstop=lb.T_FIRST_S + 3 * lb.T_REF_S, i_from=lb.T_FIRST_S + 2 * lb.T_REF_S) if current else \
        dict(tstop=lb.T_FIRST_S + T_STOP_PERIODS * lb.T_REF_S)
    ctx["points"] = [dict(vctrl=round(f * vdd, 7), vdd=vdd, **per) for f in vs]
    ctx["edge"] = EDGE
    if subs:
        ctx["sub_meas"] = list(range(interp.SUBTAPS * N_TAPS))
    tag = "_".join(f"{f:.6g}" for f in vs)
    res = runner.run(kit, TEMPLATE, ctx, corner,
                     name=f"{name}_{which}_{tag}{'_subs' if subs else ''}{'_i' if current else ''}")
    out = []
    for k, f in enumerate(vs):
        p = res.points.get(str(k), {})
        d = {"frac": float(f), "vctrl_v": round(f * vdd, 7), "folder": res.folder}
        for edge in ("rise", "fall"):
            t = lb.tap_times(p, N_TAPS, edge)
            d[f"{edge}_tap_ps"] = float((t[-1] - t[0]) / N_TAPS * 1e12) if np.all(np.isfinite(t)) else math.inf
            if np.all(np.isfinite(t)):
                d[f"{edge}_times_s"] = [float(x) for x in t]
        if subs:
            ts = np.array([p.get(f"ts_{i}", math.nan) for i in range(interp.SUBTAPS * N_TAPS)], float)
            d["sub_times_s"] = ts.tolist()
        i = p.get("iavg", math.nan)
        d["current_ma"] = round(-i * 1e3, 4) if math.isfinite(i) else math.nan
        out.append(d)
    return out


def bins_of(sub_times_s) -> dict:
    """Bin widths from the sub-tap edges of one line edge (sub0 .. sub127 crossing times): the
    spacing of consecutive crossings (ps, 127 of them), min and max; the bin width is their mean
    over whole taps, sub0 to sub124 (124 bins, 31 taps: a tap's four bins are not equal, so a
    span that ends inside a tap would weigh its first bins twice)."""
    ts = np.asarray(sub_times_s, float)
    if ts.size != interp.SUBTAPS * N_TAPS or not np.all(np.isfinite(ts)):
        raise SimulationError("line_postlayout", "-", "a sub-tap edge is missing")
    d = np.diff(ts) * 1e12
    whole = interp.SUBTAPS * (N_TAPS - 1)
    return {"bin_width_ps": float((ts[whole] - ts[0]) / whole * 1e12), "bin_min_ps": float(d.min()),
            "bin_max_ps": float(d.max()), "bins_ps": [round(float(x), 3) for x in d],
            "bins_in_tap_ps": [round(float(x), 3) for x in d[:whole].reshape(-1, interp.SUBTAPS).mean(axis=0)]}


def _secant(pts: list, edge: str, vdd_frac_max: float = 1.0) -> float:
    """The next vctrl fraction towards T/32 for one edge, on 1/delay (regula falsi inside a
    bracket; a dead line is 1/delay = 0). Where the bracket's slow end is a dead line (its
    starvers off: 1/delay is not on the line through the others), the secant of the two
    switching points nearest T/32, kept inside the bracket: at ff the lock lies 0.3 % of vdd
    above a dead level, and halving from the dead end took four decks to get there."""
    from retap.benches.postlayout import _next_level
    t = TAP_TARGET_S * 1e12
    live = [p for p in pts if math.isfinite(p[f"{edge}_tap_ps"])]
    slow = [p for p in pts if p[f"{edge}_tap_ps"] > t]
    fast = [p for p in live if p[f"{edge}_tap_ps"] <= t]
    if fast and slow and not any(math.isfinite(p[f"{edge}_tap_ps"]) for p in slow) and len(live) >= 2:
        a, b = sorted(live, key=lambda p: abs(p[f"{edge}_tap_ps"] - t))[:2]
        ga, gb = 1 / a[f"{edge}_tap_ps"], 1 / b[f"{edge}_tap_ps"]
        if gb != ga:
            f = a["frac"] + (1 / t - ga) * (b["frac"] - a["frac"]) / (gb - ga)
            lo = max(p["frac"] for p in slow if p["frac"] < max(q["frac"] for q in fast))
            hi = min(q["frac"] for q in fast)
            return float(np.clip(f, lo + 0.25 * (hi - lo), hi))
    lv = [{"v": p["frac"], "delay_s": p[f"{edge}_tap_ps"] * 1e-12 * N_TAPS} for p in pts]
    return float(np.clip(_next_level(lv, max_step=0.2), 0.02, vdd_frac_max))


def crossing(pts: list, edge: str) -> float | None:
    """vctrl fraction where this edge's tap delay is T/32, interpolated on 1/delay between the
    nearest points on each side (None if the points do not bracket it)."""
    t = TAP_TARGET_S * 1e12
    fast = [p for p in pts if p[f"{edge}_tap_ps"] <= t]
    slow = [p for p in pts if p[f"{edge}_tap_ps"] > t]
    if not fast or not slow:
        return None
    a = max(fast, key=lambda p: p[f"{edge}_tap_ps"])
    b = min(slow, key=lambda p: p[f"{edge}_tap_ps"])
    ga, gb = 1 / a[f"{edge}_tap_ps"], 1 / b[f"{edge}_tap_ps"]
    return float(a["frac"] + (1 / t - ga) * (b["frac"] - a["frac"]) / (gb - ga))


# Where the default library's lock point was last found (fraction of vdd), per corner: the
# first deck runs there (with the sub-taps), so a line unchanged since needs no secant deck; a
# changed one starts its secant from it. Only a starting point: the figures are the decks'.
LOCK_GUESS = {"tt_nom_27C": 0.4684, "ss_low_125C": 0.580245, "ff_high_-40C": 0.411428}
TOL_PS = 0.15  # the lock deck's tap delay within this of T/32: the tap_delay row is +-0.31 ps, the bin_width row +-0.078 ps (a quarter of it, plus the sub-tap buffers' spread)


def coverage(kit: Kit, corner: Corner, *, rec: dict | None = None, which: str = "extracted",
             tol_ps: float = TOL_PS, max_decks: int = 6, guesses=None, find_lock: bool = True,
             name: str = "line_cov") -> dict:
    """Whether the line covers T/32 on both edges inside 10 .. 90 % of the control range, and
    where: the two ends first (one deck), then secant steps on the rising edge (the one the
    detector compares) until a deck's tap delay is within tol_ps of T/32; that deck also
    measures the sub-tap edges (the bin widths) and the current. The falling edge's crossing
    is interpolated between the points run. Headroom per edge: min(v, vdd - v) / vdd at its
    crossing; a line that does not cover T/32 inside the ends has headroom < 0.1 (or None
    where it never reaches T/32 at all)."""
    t0 = time.monotonic()
    rec = rec or (signed_line(kit) if which == "extracted" else None)
    if guesses is None:
        guesses = (LOCK_GUESS.get(corner.name, 0.5),)
    fr = sorted({*HEADROOM_FRACS, *(round(float(g), 6) for g in guesses)})
    pts = points_deck(kit, corner, fr, rec=rec, which=which, subs=find_lock, name=name)
    decks = 1
    t = TAP_TARGET_S * 1e12
    lo, hi = pts[0], pts[-1]
    out = {"kit": kit.name, "corner": corner.name, "library": corner.library or kit.libraries()[0],
           "netlist": which, "extraction": kit.pairing(corner.process)["extraction"] if which == "extracted" else None,
           "vdd_v": kit.vdd(corner.supply)}
    for edge in ("rise", "fall"):
        out[f"covered_{edge}"] = bool(lo[f"{edge}_tap_ps"] >= t >= hi[f"{edge}_tap_ps"])
    if max(hi["rise_tap_ps"], hi["fall_tap_ps"]) > t:
        # short at 90 %: where between there and vdd it reaches T/32 (the headroom it has), if at all
        pts += points_deck(kit, corner, [1.0], rec=rec, which=which, name=name)
        decks += 1
    lock = next((p for p in pts if abs(p["rise_tap_ps"] - t) <= tol_ps), None) if find_lock else None
    if min(p["rise_tap_ps"] for p in pts) <= t and find_lock and lock is None:
        while decks < max_decks:
            # six decimals: at ff a step of 1e-4 of vdd moves the tap by more than the tolerance
            f = _secant(pts, "rise")
            (p,) = points_deck(kit, corner, [round(f, 6)], rec=rec, which=which, subs=True, name=name)
            decks += 1
            pts.append(p)
            if abs(p["rise_tap_ps"] - t) <= tol_ps:
                lock = p
                break
    out["points"] = [{k: v for k, v in p.items() if k not in ("rise_times_s", "fall_times_s", "sub_times_s")}
                     for p in pts]
    out["decks"] = decks
    for edge in ("rise", "fall"):
        f = crossing(pts, edge)
        out[f"v_frac_{edge}"] = f
        out[f"headroom_{edge}"] = None if f is None else round(min(f, 1 - f), 4)
    for edge in ("rise", "fall"):
        fastest = min(p[f"{edge}_tap_ps"] for p in pts)
        if out[f"headroom_{edge}"] is None and fastest > t:
            # never reaches T/32, not even at the fastest point run: how far short, as a
            # (negative) fraction of the tap (the core bench's convention for a line slower than T)
            out[f"headroom_{edge}"] = round(-(fastest / t - 1), 4)
    hs = [out["headroom_rise"], out["headroom_fall"]]
    out["headroom"] = None if None in hs else min(hs)
    if lock is not None:
        out.update(lock_frac=lock["frac"], tap_delay_ps=round(lock["rise_tap_ps"], 3),
                   fall_tap_ps_at_lock=round(lock["fall_tap_ps"], 3), rise_times_s=lock["rise_times_s"], **bins_of(lock["sub_times_s"]))
    out["wall_s"] = round(time.monotonic() - t0, 1)
    return out


def dnl_mc(kit: Kit, corner: Corner, frac: float, seeds, *, rec: dict | None = None, name: str = "line_dnl") -> dict:
    """Tap DNL of the extracted line with the kit's mismatch models: one deck, each seed redraws
    every transistor's mismatch (setseed, mc_source) and runs the first rising and falling edge
    through the line at vctrl = frac * vdd (the lock point). DNL[k] = tap k / mean tap - 1 per
    seed and edge; the rms over seeds per tap; the worst tap of both edges (the table's
    definition)."""
    rec = rec or signed_line(kit)
    cell = line_cell(kit)
    text = extracted_path(kit, corner, rec).read_text()
    vdd = kit.vdd(corner.supply)
    ctx = deck_context(kit, corner, text, cell, vctrl=frac * vdd, mode="full")
    ctx["points"] = [dict(vctrl=round(frac * vdd, 7), vdd=vdd, tstop=lb.T_FIRST_S + T_STOP_PERIODS * lb.T_REF_S)]
    ctx["seeds"] = [int(s) for s in seeds]
    res = runner.run(kit, TEMPLATE, ctx, corner, name=f"{name}_{frac:.4f}_{len(ctx['seeds'])}", mismatch=True)
    per_edge = {}
    taps = {}
    for edge in ("rise", "fall"):
        rows = []
        for s in ctx["seeds"]:
            t = lb.tap_times(res.points.get(f"s{s}", {}), N_TAPS, edge)
            if not np.all(np.isfinite(t)):
                raise SimulationError(name, corner.name, f"seed {s}: the {edge} edge did not reach every tap")
            d = np.diff(t)
            rows.append(d / d.mean() - 1)
        a = np.array(rows)
        rms = np.sqrt((a ** 2).mean(axis=0))
        per_edge[edge] = {"tap_dnl_rms": rms.tolist(), "worst_tap": int(rms.argmax()), "worst": float(rms.max())}
        taps[edge] = a.tolist()
    worst = max(per_edge, key=lambda e: per_edge[e]["worst"])
    return {"corner": corner.name, "frac": frac, "seeds": ctx["seeds"], "edges": per_edge,
            "tap_dnl_rms_taps": per_edge[worst]["worst"], "worst_edge": worst,
            "worst_tap": per_edge[worst]["worst_tap"], "dnl_per_seed": taps, "folder": res.folder,
            "wall_s": res.wall_s}


def covers(slow_end_ps: float, fast_end_ps: float) -> bool:
    """T/32 covered between the control range's ends: the line at 10 % of vctrl no faster, at
    90 % no slower (one edge; ps a tap)."""
    t = TAP_TARGET_S * 1e12
    return bool(slow_end_ps >= t >= fast_end_ps)


def _base(net: str) -> str:
    return net.split(".")[0]


def halve_extracted(text: str, stage: int, device: str = "MNS2") -> str:
    """The brief's planted fault on the extracted line: stage `stage`'s starving device `device`
    (MNS1/MPS1: the first inverter's, MNS2/MPS2: the second's) at half its width. Found by its
    connections: the stage's switch of that type whose gate (inverter 2) or drain (inverter 1)
    is the stage's inner node S<k>_mid, then the other transistor of that type on the switch's
    stack node (the starver shares its diffusion)."""
    kind = {"N": "nfet", "P": "pfet"}[device[1]]
    inv = device[-1]
    mid = f"S{stage}_mid"
    cards = []
    for i, ln in enumerate(text.splitlines()):
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) >= 6 and kind in f[5]:
            cards.append((i, f))
    if inv == "2":
        sw = [c for c in cards if _base(c[1][2]) == mid]
    else:
        sw = [c for c in cards if _base(c[1][2]) != mid and mid in (_base(c[1][1]), _base(c[1][3]))]
    if len(sw) != 1:
        raise SimulationError("halve_extracted", "-", f"{len(sw)} {kind} switches on {mid} (inverter {inv})")
    d, s = _base(sw[0][1][1]), _base(sw[0][1][3])
    stack = [n for n in (d, s) if n.startswith("a_")]
    if len(stack) != 1:
        raise SimulationError("halve_extracted", "-", f"no unnamed stack node on {mid}'s switch: {d}, {s}")
    st = [c for c in cards if c[0] != sw[0][0] and stack[0] in (_base(c[1][1]), _base(c[1][3]))]
    if len(st) != 1:
        raise SimulationError("halve_extracted", "-", f"{len(st)} starvers on stack node {stack[0]}")
    lines = text.splitlines()
    i, f = st[0]
    lines[i] = " ".join(re.sub(r"^(w=)([0-9.eE+-]+)$", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}", x)
                        for x in f)
    if lines[i] == " ".join(f):
        raise SimulationError("halve_extracted", "-", f"no w= on {f[0]}")
    return "\n".join(lines) + "\n"


def fault_dnl(kit: Kit, corner: Corner, frac: float, stage: int, device: str, *, rec: dict | None = None,
              name: str = "line_fault") -> dict:
    """The extracted line with one starving device halved (halve_extracted), at vctrl = frac *
    vdd, no mismatch: each tap's DNL (tap / mean tap - 1) on both edges; the worst. With every
    seed alike, the rms over seeds the table asks for is this tap's |DNL|."""
    (p,) = points_deck(kit, corner, [frac], rec=rec, transform=lambda t: halve_extracted(t, stage, device),
                       name=f"{name}_{stage}_{device}")
    best = {"tap_dnl_max": -1.0}
    for edge in ("rise", "fall"):
        if f"{edge}_times_s" not in p:
            raise SimulationError(name, corner.name, f"the {edge} edge did not reach every tap")
        d = np.diff(p[f"{edge}_times_s"])
        dnl = d / d.mean() - 1
        k = int(np.abs(dnl).argmax())
        if abs(dnl[k]) > best["tap_dnl_max"]:
            best = {"tap_dnl_max": float(abs(dnl[k])), "tap": k, "edge": edge, "dnl": dnl.tolist()}
    return {**best, "stage": stage, "device": device, "frac": frac, "folder": p["folder"]}
