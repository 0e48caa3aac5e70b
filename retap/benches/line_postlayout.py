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

Coverage (issues 16 and 27, `coverage`): the line extracted at the R/C corner its process corner
pairs with (`extracted_path`), one rising and one falling edge through it at fractions of vdd on
vctrl, with either of the kit's model libraries (Corner.library): the working range (the vctrl
over which every tap propagates both edges, `working_range`), covered when the tap delay at 10
% of that range is no faster and at 90 % no slower than 195.3 ps, the headroom on it; the open-
loop lock point (secant on the rising edge) with the bin widths measured on the sub-tap edges of
both line edges (`bins_of`); the tap DNL with the mismatch models (`dnl_mc`, `dnl_of`; its
40-seed long form leaves a record, `dnl_record`, naming the netlist by `circuit_digest`) and the
brief's halved starving device in the extracted netlist (`tap_dnl_at` with tests/damage.py's
`halve_extracted`).
"""
from __future__ import annotations

import datetime
import functools
import json
import math
import subprocess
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
    """Nets over the limit (and nets with no capacitance at all: a label that named nothing); an
    empty reading is a finding too (no net read is no evidence)."""
    if not caps:
        return ["no net read: the reading is empty"]
    bad = [f"{n}: {c * 1e15:.3f} fF > {limit_f * 1e15:g} fF" for n, c in caps.items() if c > limit_f]
    bad += [f"{n}: no capacitance (not in the netlist)" for n, c in caps.items() if c <= 0]
    return bad


# -- the netlist's identity (issue 27) -----------------------------------------------------------
SUBSTRATE = ("0", "vss")


def circuit_form(text: str, substrate=SUBSTRATE) -> str:
    """The extracted line's circuit as one text whatever run of Magic wrote it. Magic 8.3 writes
    the .ext's capacitors in an order that changes from run to run (its hash tables follow heap
    addresses: the same GDS extracted twice, or under another environment, gives another order;
    the sorted .ext is the same), and extresist, which splits each net into points NET.tK in that
    order, numbers the points otherwise and moves the net's R values and its C to the substrate
    between them (by ~1e-4). What stays the same (held on three extractions of the 32-tap line in
    each R/C style, raw and reduced): every device card with the nets of its terminals, every
    capacitor between two nets that are not the substrate (one card with the .ext's value), and
    per pair of nets the number of resistors and of capacitors to the substrate. Those, sorted,
    are the form; the R values and the C to the substrate are not in it (a change there alone,
    with no device or coupling changed, is not seen)."""
    cards = []
    for ln in text.splitlines():  # continuation lines joined to their card
        s = ln.strip()
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            cards.append(s)
    from retap.signoff.magic import net_key
    out, counts = [], {}
    for c in cards:
        f = c.split()
        kind = f[0][0].upper()
        if kind == "X":
            model = next(i for i in range(len(f) - 1, 0, -1) if "=" not in f[i])
            out.append(" ".join(["X", *map(net_key, f[1:model]), *f[model:]]))
        elif kind in "CR" and len(f) >= 4:
            a, b = sorted(map(net_key, f[1:3]))
            if kind == "C" and a not in substrate and b not in substrate:
                out.append(f"C {a} {b} {f[3]}")
            else:
                counts[(kind, a, b)] = counts.get((kind, a, b), 0) + 1
        else:
            out.append(" ".join(f))
    out += [f"{k}n {a} {b} {n}" for (k, a, b), n in counts.items()]
    return "\n".join(sorted(out)) + "\n"


def circuit_digest(text: str) -> str:
    """retap.util.netlist_digest of the circuit_form: the extracted line's identity for the gate
    (`gate.netlist`) and the long-form records."""
    from retap.util import netlist_digest
    return netlist_digest(circuit_form(text))


def netlist_name(corner: Corner) -> str:
    """The gate's name of the extracted 32-tap line a corner simulates."""
    return f"line32_{corner.name}"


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
F_REF_MHZ = 1e-6 / lb.T_REF_S  # the condition every figure of this bench names
EDGES = lb.EDGES
# The first deck's levels (fractions of vdd): 10 % (the slow side for the secant), 90 % (where the
# libraries and the corners are held against each other) and vdd (the working range's top)
FIRST_FRACS = (0.1, 0.9, 1.0)
RANGE_ENDS = (0.1, 0.9)  # the ends of the working range the line must cover T/32 inside
# The first rising edge and the first falling one (half a period later), each through the whole
# line: 1.8 periods of simulated time, where three periods (two edges of each kind and a steady
# one for the current) cost 1.7x more. The first edges leave the bias node from its DC point;
# the second rising edge of the tt lock deck differs by < 0.1 % (measured on the 32-tap line).
EDGE = 1
T_STOP_PERIODS = 1.8
COVERAGE_TSTOP_S = lb.T_FIRST_S + T_STOP_PERIODS * lb.T_REF_S


def points_deck(kit: Kit, corner: Corner, vs, *, rec: dict | None = None, which: str = "extracted",
                subs: bool = False, current=False, transform=None, name: str = "line_cov",
                tstop_s: float | None = None) -> list[dict]:
    """One deck, one transient per vctrl in `vs` (fractions of vdd): both edges' tap times (the
    first edge of each kind), the sub-tap edges of both line edges if `subs`; `current` (True,
    or one flag a level): those levels run three periods and average the supply current over
    the third; `tstop_s`: a window of its own (the working range's probe). A deck without the
    current stops each level once both edges have left the line (lb.stop_when_empty); in a deck
    with it, a level without it runs the coverage window to its end, which reads the taps of
    the three periods step for step (ngspice's largest step is tstep while tstop/50 exceeds it:
    tests/test_line_coverage.py::test_a_deck_stopped_once_the_line_is_empty_reads_what_its_whole_window_reads).
    The extracted netlist is the corner's R/C extraction; `transform` (text -> text) edits the
    netlist first (a test's damaged copy)."""
    flags = [bool(current)] * len(vs) if isinstance(current, bool) else [bool(c) for c in current]
    if len(flags) != len(vs):
        raise ValueError(f"points_deck: {len(flags)} current flags for {len(vs)} levels")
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
    pers = [dict(tstop=lb.T_FIRST_S + 3 * lb.T_REF_S, i_from=lb.T_FIRST_S + 2 * lb.T_REF_S) if cur else
            dict(tstop=tstop_s or COVERAGE_TSTOP_S) for cur in flags]
    ctx["points"] = [dict(vctrl=round(f * vdd, 7), vdd=vdd, **per) for f, per in zip(vs, pers)]
    if not any(flags):
        ctx["points"] = [lb.stop_when_empty(p) for p in ctx["points"]]
    ctx["edge"] = EDGE
    if subs:
        ctx["sub_meas"] = list(range(interp.SUBTAPS * N_TAPS))
        ctx["sub_other_edge"] = True
    tag = "_".join(f"{f:.6g}" for f in vs)
    res = runner.run(kit, TEMPLATE, ctx, corner,
                     name=f"{name}_{which}_{tag}{'_subs' if subs else ''}{_current_tag(flags)}"
                          f"{'_probe' if tstop_s else ''}")
    out = []
    for k, f in enumerate(vs):
        p = res.points.get(str(k), {})
        d = {"frac": float(f), "vctrl_v": round(f * vdd, 7), "folder": res.folder, "tstop_s": pers[k]["tstop"],
             "shunted": res.shunted}
        for edge in ("rise", "fall"):
            t = lb.tap_times(p, N_TAPS, edge)
            d[f"{edge}_tap_ps"] = float((t[-1] - t[0]) / N_TAPS * 1e12) if np.all(np.isfinite(t)) else math.inf
            if np.all(np.isfinite(t)):
                d[f"{edge}_times_s"] = [float(x) for x in t]
        if subs:
            # ts_: the sub-tap outputs' edge of the line's rising edge (the bank inverts), tso_: its falling one
            for key, pre in (("sub_times_s", "ts_"), ("sub_other_times_s", "tso_")):
                d[key] = [p.get(f"{pre}{i}", math.nan) for i in range(interp.SUBTAPS * N_TAPS)]
        i = p.get("iavg", math.nan)
        d["current_ma"] = round(-i * 1e3, 4) if math.isfinite(i) else math.nan
        out.append(d)
    return out


def _current_tag(flags) -> str:
    """The deck name's mark of its current: '_i' on every level, '_i010' on some, '' on none."""
    if all(flags):
        return "_i"
    return "_i" + "".join("1" if c else "0" for c in flags) if any(flags) else ""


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


# -- the working range (issue 27): where every tap propagates both edges --------------------------
# A level is live when both edges cross every tap within the window the schematic bench's probe
# gives (linebench: half a period, then SWEEP_MAX_STAGE_S a stage over the line and five more
# stages), so both benches call the same line dead. The delay climbs steeply near the starvers'
# threshold (extracted tt: 295 ps a tap at 0.44 of vdd, 447 at 0.42, 758 at 0.40 with the falling
# edge gone): a window twice as long moves the low end by about 0.02 of vdd.
PROBE_TSTOP_S = lb.T_FIRST_S + lb.T_REF_S / 2 + (N_TAPS + 5) * lb.SWEEP_MAX_STAGE_S
WORKING_ROUNDS, WORKING_PER_ROUND = 3, 3  # lb.working_low: one deck of three levels a round


def works(p: dict) -> bool:
    """Both edges reached every tap at this point."""
    return all(math.isfinite(p[f"{e}_tap_ps"]) for e in EDGES)


def dead(p: dict) -> bool:
    """Not working in a window at least the probe's: a point dead in a shorter window (the
    coverage decks' 1.8 periods) may only be slow, and decides nothing."""
    return not works(p) and p["tstop_s"] >= PROBE_TSTOP_S * (1 - 1e-9)


def working_range(points, pts: list, *, rounds: int = WORKING_ROUNDS, per_round: int = WORKING_PER_ROUND) -> dict:
    """The working range (fractions of vdd) from the points run so far and probes of its own
    (`points(vs, tstop_s=PROBE_TSTOP_S)`, one deck a round): the low end by lb.working_low from
    the lowest live level run (a level that works in a shorter window works in the probe's) and
    the highest level found dead below it (or 0; a line alive at vctrl = 0, probed where no level
    below was seen dead, works from 0: `v_dead` None); the top is vdd where the line works there,
    else bracketed the same way from above. Each end is the last level seen live (the true end
    lies between it and `v_dead` / `v_dead_hi`)."""
    probed = []
    decks = 0

    def probe(vs):
        nonlocal decks
        got = points([round(v, 6) for v in vs], tstop_s=PROBE_TSTOP_S)
        decks += 1
        probed.extend(got)
        return [works(p) for p in got]

    def seen():
        return pts + probed

    if not any(works(p) for p in seen() if p["frac"] == 1.0):
        probe([1.0])
    if not any(works(p) for p in seen()):
        raise SimulationError("line_postlayout", "-", "no level works, vdd included: the line has no working range")

    # The line need not die once: near its low end the falling edge's pulse is swallowed (the
    # next rising edge catches it) at one level and not at a lower one where the two edges'
    # delays cross (extracted ff, direct law: live at 0.3664 of vdd, dead at 0.3729, live from
    # 0.3793). The range is the run of live levels up to the highest one: from the highest level
    # seen dead under it (bracketed once more where that leaves the end coarser than the first
    # bracket); with no level seen dead it starts at the lowest live one.
    def live_run():
        top = max(p["frac"] for p in seen() if works(p))
        v_dead = max([p["frac"] for p in seen() if dead(p) and p["frac"] < top], default=None)
        return v_dead, min(p["frac"] for p in seen() if works(p) and (v_dead is None or v_dead < p["frac"]))

    # A line with a floor current (the vi control law, retap.cells.starved) works down to vctrl
    # = 0: where nothing below the live run was seen dead, vctrl = 0 is probed first.
    v_dead, v_live = live_run()
    if v_dead is None and v_live > 0.0:
        probe([0.0])
        v_dead, v_live = live_run()
    if v_live > 0.0:
        lo = lb.working_low(probe, v_dead or 0.0, v_live, rounds=rounds, per_round=per_round)
        v_dead, v_lo = live_run()
        if v_dead is not None and v_dead > lo["v_dead"] + 1e-6 and v_lo - v_dead > lo["resolution"] + 1e-6:
            lb.working_low(probe, v_dead, v_lo, rounds=rounds, per_round=per_round)  # levels run are rounded to 1e-6
    v_dead, v_lo = live_run()
    out = {"v_lo": v_lo, "v_dead": v_dead, "resolution": 0.0 if v_dead is None else v_lo - v_dead, "v_hi": 1.0,
           "v_dead_hi": None}
    if not any(works(p) for p in seen() if p["frac"] == 1.0):
        # the top bracketed like the bottom, on the mirrored axis
        v_top = max(p["frac"] for p in seen() if works(p))
        v_off = min(p["frac"] for p in seen() if dead(p) and p["frac"] > v_top)
        hi = lb.working_low(lambda vs: probe([-v for v in vs]), -v_off, -v_top, rounds=rounds, per_round=per_round)
        out.update(v_hi=-hi["v_lo"], v_dead_hi=-hi["v_dead"])
    out.update(decks=decks, probe_points=sorted(probed, key=lambda p: p["frac"]))
    return out


def short_at_vdd(pts: list) -> list[str]:
    """The edges slower than T/32 at vdd, where the line works there (both edges through every
    tap); [] where vdd was not run or the line does not work there. With the delay falling as
    vctrl rises, such an edge reaches T/32 at no level."""
    top = [p for p in pts if p["frac"] == 1.0 and works(p)]
    t = TAP_TARGET_S * 1e12
    return [e for e in EDGES if top and all(p[f"{e}_tap_ps"] > t for p in top)]


def edge_headrooms(crossings: dict, v_lo: float, v_hi: float) -> dict:
    """Per edge the crossing's headroom on the working range (lb.working_headroom; None where
    the edge has no crossing)."""
    return {e: None if f is None else lb.working_headroom(f, v_lo, v_hi) for e, f in crossings.items()}


def smaller_headroom(per_edge: dict) -> float | None:
    """The row's figure: the smaller of the edges' headrooms (None when an edge has none)."""
    hs = list(per_edge.values())
    return None if None in hs else min(hs)


# Where the default library's lock point was last found (fraction of vdd), per corner: the
# first deck runs there (with the sub-taps), so a line unchanged since needs no secant deck; a
# changed one starts its secant from it. Only a starting point: the figures are the decks'.
# The vi law's extracted line (issue 28): tt and ss from the run of retap.benches.control_law; ff
# from its last two secant points (0.29302: 195.62 ps, 0.295067: 191.66 ps), where the rising tap
# falls 2 ps for 0.001 of vdd and the search ran out of decks from the direct law's 0.411
LOCK_GUESS = {"tt_nom_27C": 0.36416, "ss_low_125C": 0.541545, "ff_high_-40C": 0.29318}
TOL_PS = 0.15  # the lock deck's tap delay within this of T/32: the tap_delay row is +-0.31 ps, the bin_width row +-0.078 ps (a quarter of it, plus the sub-tap buffers' spread)


def range_end_points(points, pts: list, fracs) -> tuple[list, list]:
    """The points at `fracs` (the working range's 10 % and 90 %) in the coverage decks' window:
    a level the coverage has already run in that window is taken from it (a line working from 0
    to vdd has its ends at the first deck's 10 % and 90 % of vdd: the same transient, whose
    sub-tap reads only add measurements), the rest run in one deck. Returns (the points in the
    order of `fracs`, those newly run)."""
    ran = {round(p["frac"], 6): p for p in pts if p["tstop_s"] == COVERAGE_TSTOP_S}
    missing = [f for f in fracs if round(f, 6) not in ran]
    new = points(missing) if missing else []
    got = dict(zip(missing, new))
    return [ran.get(round(f, 6)) or got[f] for f in fracs], new


def coverage(kit: Kit, corner: Corner, *, rec: dict | None = None, which: str = "extracted",
             tol_ps: float = TOL_PS, max_decks: int = 6, guesses=None, find_lock: bool = True,
             name: str = "line_cov", points=None) -> dict:
    """Whether the line covers T/32 on both edges inside 10 .. 90 % of its working range, and
    where. The first deck runs 10 %, 90 % of vdd, vdd and the guesses; then secant steps on the
    rising edge (the one the detector compares) until a deck's tap delay is within tol_ps of
    T/32, which also measures the sub-tap edges of both line edges (the bin widths: an open-loop
    figure, the loop's own mean tap is T/32 plus its static phase error over 32); then the
    working range (`working_range`) and one deck at its 10 % and 90 % (covered: the line there
    no faster, there no slower than T/32). Each edge's crossing of T/32 is interpolated between
    the points run; headroom per edge: lb.working_headroom on the working range, the figure
    the smaller of the two; where an edge never reaches T/32, how far short (negative, a
    fraction of the tap). A line live at vdd and slower than T/32 there on an edge
    (short_at_vdd) gets no working range: that edge's headroom is how far short at vdd, below
    any headroom an edge crossing T/32 between live levels can have on the range, so it is the
    figure whatever the range; the other edge's headroom and coverage are then not measured
    (None). `points(vs, subs=, tstop_s=)`: the decks (points_deck by default; a test passes a
    line of its own)."""
    t0 = time.monotonic()
    if points is None:
        rec = rec or (signed_line(kit) if which == "extracted" else None)
        points = functools.partial(points_deck, kit, corner, rec=rec, which=which, name=name)
    if guesses is None:
        guesses = (LOCK_GUESS.get(corner.name, 0.5),)
    fr = sorted({*FIRST_FRACS, *(round(float(g), 6) for g in guesses)})
    pts = points(fr, subs=find_lock)
    decks = 1
    t = TAP_TARGET_S * 1e12
    out = {"kit": kit.name, "corner": corner.name, "library": corner.library or kit.libraries()[0],
           "netlist": which, "extraction": kit.pairing(corner.process)["extraction"] if which == "extracted" else None,
           "vdd_v": kit.vdd(corner.supply)}
    lock = next((p for p in pts if abs(p["rise_tap_ps"] - t) <= tol_ps), None) if find_lock else None
    if min(p["rise_tap_ps"] for p in pts) <= t and find_lock and lock is None:
        while decks < max_decks:
            # six decimals: at ff a step of 1e-4 of vdd moves the tap by more than the tolerance
            f = _secant(pts, "rise")
            (p,) = points([round(f, 6)], subs=True)
            decks += 1
            pts.append(p)
            if abs(p["rise_tap_ps"] - t) <= tol_ps:
                lock = p
                break
    t1 = time.monotonic()
    short = short_at_vdd(pts)
    if short:
        # live at vdd and slower than T/32 there on an edge: that edge's how-far-short (below)
        # is the figure, whatever the range; the range's probe decks would measure only the
        # other edge's detail (issue 31: the libs.tech/ngspice cross-check at ss, whose rising
        # edge is 210 ps a tap at vdd, a probe deck of about 125 s of CPU)
        wr = {"v_lo": None, "v_hi": None, "v_dead": None, "v_dead_hi": None, "resolution": None, "decks": 0,
              "probe_points": []}
        ends, new = [], []
    else:
        wr = working_range(points, pts)
        lo, hi = wr["v_lo"], wr["v_hi"]
        ends, new = range_end_points(points, pts, [round(lo + e * (hi - lo), 6) for e in RANGE_ENDS])
    out.update({k: wr[k] for k in ("v_lo", "v_hi", "v_dead", "v_dead_hi", "resolution")},
               range_ends=[p["frac"] for p in ends], working_decks=wr["decks"] + bool(new),
               working_wall_s=round(time.monotonic() - t1, 1))
    decks += wr["decks"] + bool(new)
    for edge in EDGES:
        out[f"covered_{edge}"] = (False if edge in short else None) if not ends else \
            covers(ends[0][f"{edge}_tap_ps"], ends[1][f"{edge}_tap_ps"])
    trim = ("rise_times_s", "fall_times_s", "sub_times_s", "sub_other_times_s")
    out["points"] = [{k: v for k, v in p.items() if k not in trim} for p in pts + new]
    out["probe_points"] = [{k: v for k, v in p.items() if k not in trim} for p in wr["probe_points"]]
    out["decks"] = decks
    every = pts + new + wr["probe_points"]
    cross = {edge: crossing(every, edge) for edge in EDGES}
    hr = edge_headrooms(cross, wr["v_lo"], wr["v_hi"]) if ends else {edge: None for edge in EDGES}
    for edge in EDGES:
        fastest = min(p[f"{edge}_tap_ps"] for p in every)
        if cross[edge] is None and fastest > t:
            # never reaches T/32, not even at the fastest point run: how far short, as a
            # (negative) fraction of the tap (the core bench's convention for a line slower than T)
            hr[edge] = -(fastest / t - 1)
        out[f"v_frac_{edge}"] = cross[edge]
        out[f"headroom_{edge}"] = None if hr[edge] is None else round(hr[edge], 4)
    out["headroom"] = smaller_headroom({e: out[f"headroom_{e}"] for e in (short or EDGES)})
    if lock is not None:
        rise, fall = bins_of(lock["sub_times_s"]), bins_of(lock["sub_other_times_s"])
        out.update(lock_frac=lock["frac"], tap_delay_ps=round(lock["rise_tap_ps"], 3),
                   fall_tap_ps_at_lock=round(lock["fall_tap_ps"], 3), rise_times_s=lock["rise_times_s"], **rise,
                   **{f"fall_{k}": v for k, v in fall.items()},
                   bin_spread=f"spacing {rise['bin_min_ps']:.1f}..{rise['bin_max_ps']:.1f} ps rise, "
                              f"{fall['bin_min_ps']:.1f}..{fall['bin_max_ps']:.1f} fall")
    # a deck retried with a shunt on every node (runner.Result.shunted): its figures are qualified
    out["shunted"] = any(p.get("shunted", False) for p in every)
    out["wall_s"] = round(time.monotonic() - t0, 1)
    return out


# -- the lock point's slope and current (issue 28) -------------------------------------------------
LOCK_STEP = 0.02  # fraction of vdd on each side of the lock point for Kvcdl (central difference)


def lock_figures(kit: Kit, corner: Corner, frac: float, *, rec: dict | None = None, which: str = "extracted",
                 step: float = LOCK_STEP, name: str = "line_lock", points=None) -> dict:
    """At the open-loop lock point `frac` (of vdd): Kvcdl of the whole line (s/V, each edge by a
    central difference over +-step of vdd; the rising edge is the detector's), the line's supply
    current there (bias included: the third period's average, both edges running), and the two
    edges' mean taps with their difference (max/min - 1). One deck of three levels, the current
    read at the lock level (the +-step levels in the coverage window: the same taps, issue 31).
    `points(vs, current=[...])` as points_deck (a test passes its own)."""
    if not 0.0 < frac - step and frac + step <= 1.0:
        raise SimulationError("line_postlayout", corner.name, f"lock point {frac} too near a rail for +-{step}")
    if points is None:
        rec = rec or (signed_line(kit) if which == "extracted" else None)
        points = functools.partial(points_deck, kit, corner, rec=rec, which=which, name=name)
    lo, mid, hi = points([round(frac - step, 6), round(frac, 6), round(frac + step, 6)], current=[False, True, False])
    vdd = kit.vdd(corner.supply)
    out = {"kit": kit.name, "corner": corner.name, "library": corner.library or kit.libraries()[0], "netlist": which,
           "lock_frac": frac, "vctrl_v": round(frac * vdd, 6), "vdd_v": vdd, "step_frac": step,
           "shunted": any(p.get("shunted", False) for p in (lo, mid, hi))}
    for edge in EDGES:
        taps = [p[f"{edge}_tap_ps"] for p in (lo, mid, hi)]
        if not all(math.isfinite(x) for x in taps):
            raise SimulationError("line_postlayout", corner.name, f"the {edge} edge missed a tap near the lock point")
        out[f"{edge}_tap_ps"] = taps[1]
        out[f"kvcdl_{edge}_s_per_v"] = N_TAPS * (taps[0] - taps[2]) * 1e-12 / (2 * step * vdd)
    out["kvcdl_s_per_v"] = out["kvcdl_rise_s_per_v"]
    out["edge_difference"] = max(out["rise_tap_ps"], out["fall_tap_ps"]) / min(out["rise_tap_ps"], out["fall_tap_ps"]) - 1
    if not math.isfinite(mid["current_ma"]):
        raise SimulationError("line_postlayout", corner.name, "no supply current at the lock point")
    out["current_ma"] = mid["current_ma"]
    out["points"] = [{k: v for k, v in p.items() if not k.endswith("times_s")} for p in (lo, mid, hi)]
    return out


def kvcdl_spread(per_corner: dict) -> dict:
    """The steepest and flattest corner by Kvcdl at lock, and their ratio (the target is <= 2)."""
    if not per_corner:
        raise ValueError("no corner")
    steep = max(per_corner, key=lambda c: per_corner[c]["kvcdl_s_per_v"])
    flat = min(per_corner, key=lambda c: per_corner[c]["kvcdl_s_per_v"])
    return {"steepest": steep, "flattest": flat,
            "spread": per_corner[steep]["kvcdl_s_per_v"] / per_corner[flat]["kvcdl_s_per_v"]}


def dnl_of(times: dict, seeds) -> dict:
    """The tap DNL over seeds from each edge's tap crossing times, {edge: [one row (t0 .. out) a
    seed]}: DNL[k] = tap k / mean tap - 1 per seed and edge, the rms over seeds per tap, the worst
    tap of each edge and the worst edge (the table's figure). A seed whose edge missed a tap
    fails the run: a figure over fewer seeds than asked would be labelled with seeds not used."""
    seeds = [int(s) for s in seeds]
    per_edge, per_seed = {}, {}
    for edge, rows in times.items():
        t = np.asarray(rows, float)
        if t.shape != (len(seeds), N_TAPS + 1):
            raise SimulationError("dnl_of", "-", f"{edge} edge: {t.shape[0]} rows of {t.shape[-1]} times for "
                                                 f"{len(seeds)} seeds of {N_TAPS + 1}")
        bad = [s for s, row in zip(seeds, t) if not np.all(np.isfinite(row))]
        if bad:
            raise SimulationError("dnl_of", "-", f"seed(s) {bad}: the {edge} edge did not reach every tap")
        d = np.diff(t, axis=1)
        a = d / d.mean(axis=1, keepdims=True) - 1
        rms = np.sqrt((a ** 2).mean(axis=0))
        per_edge[edge] = {"tap_dnl_rms": rms.tolist(), "worst_tap": int(rms.argmax()), "worst": float(rms.max())}
        per_seed[edge] = a.tolist()
    worst = max(per_edge, key=lambda e: per_edge[e]["worst"])
    return {"seeds": seeds, "edges": per_edge, "tap_dnl_rms_taps": per_edge[worst]["worst"], "worst_edge": worst,
            "worst_tap": per_edge[worst]["worst_tap"], "dnl_per_seed": per_seed}


def dnl_mc(kit: Kit, corner: Corner, frac: float, seeds, *, rec: dict | None = None, name: str = "line_dnl",
           decks: int = 1) -> dict:
    """Tap DNL of the extracted line with the kit's mismatch models (dnl_of): each seed redraws
    every transistor's mismatch (setseed, mc_source) and runs the first rising and falling edge
    through the line at vctrl = frac * vdd (the lock point). `decks` > 1 splits the seeds into
    that many decks run side by side (runner.run_jobs): a seed's draw depends on its setseed
    alone, so it gives the same DNL in any deck. Also returns the netlist's name and
    circuit_digest (what the gate and a long-form record name)."""
    rec = rec or signed_line(kit)
    cell = line_cell(kit)
    text = extracted_path(kit, corner, rec).read_text()
    seeds = [int(s) for s in seeds]
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"dnl_mc: a seed asked twice in {seeds}")
    vdd = kit.vdd(corner.supply)
    ctx = deck_context(kit, corner, text, cell, vctrl=frac * vdd, mode="full")
    # a seed's mismatch moves the whole line too (the bias's diodes): the window is longer than
    # the coverage decks' so its falling edge leaves the line (linebench.MC_WINDOW_TAPS)
    ctx["points"] = [dict(vctrl=round(frac * vdd, 7), vdd=vdd, tstop=lb.T_FIRST_S + lb.T_REF_S / 2
                          + (N_TAPS + 5) * lb.TAP_TARGET_S * lb.MC_WINDOW_TAPS)]
    chunks = [list(c) for c in np.array_split(np.array(seeds), decks) if len(c)]
    if len(chunks) == 1:
        ctx["seeds"] = seeds
        results = [runner.run(kit, TEMPLATE, ctx, corner, name=f"{name}_{frac:.4f}_{len(seeds)}", mismatch=True)]
    else:
        jobs = [(f"seeds {c[0]}..{c[-1]}", kit, TEMPLATE, {**ctx, "seeds": [int(s) for s in c]}, corner,
                 dict(name=f"{name}_{frac:.4f}_s{c[0]}-{c[-1]}", mismatch=True)) for c in chunks]
        done, failed = runner.run_jobs(jobs, title=f"{name} {corner.name}", quiet=True)
        if failed:
            raise SimulationError(name, corner.name, "; ".join(f"{k}: {e.line}" for k, e in failed.items()))
        results = [done[j[0]] for j in jobs]
    values = {}
    for res in results:
        for key, v in res.points.items():
            values[key] = v
    times = {e: [lb.tap_times(values.get(f"s{s}", {}), N_TAPS, e) for s in seeds] for e in EDGES}
    out = dnl_of(times, seeds)
    return {**out, "corner": corner.name, "frac": frac, "vctrl_v": round(frac * vdd, 7), "vdd_v": vdd,
            "library": corner.library or kit.libraries()[0], "netlist": netlist_name(corner),
            "netlist_digest": circuit_digest(text), "folders": [r.folder for r in results],
            "shunted": any(r.shunted for r in results),
            "wall_s": round(sum(r.wall_s for r in results), 1), "decks": len(results)}


# -- long-form records (issue 27) ----------------------------------------------------------------
LONG_RUNS = Path(__file__).resolve().parents[1] / "spec" / "long_runs"


def tree_commit() -> str:
    """HEAD of the work tree, with '+uncommitted' when the tree differs from it."""
    root = Path(__file__).resolve().parents[2]
    git = ["git", "-C", str(root)]
    head = subprocess.run([*git, "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run([*git, "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+uncommitted" if dirty else "")


def dnl_record(kit: Kit, corner: Corner, r: dict, *, command: str, commit: str, note: str = "",
               date: str | None = None) -> dict:
    """The long-form tap DNL record (retap/spec/long_runs/README.md) of a dnl_mc result: the
    netlist it ran (name and circuit_digest), its seeds, the per-tap rms of both edges. A run
    with a shunted deck makes none (its figure would not be the circuit's)."""
    if r.get("shunted"):
        raise SimulationError("dnl_record", corner.name, "a deck ran with a shunt on every node")
    return {"kit": kit.name, "quantity": "tap_dnl_rms", "corner": corner.name,
            "value": round(r["tap_dnl_rms_taps"], 5), "source": "extracted", "netlist": r["netlist"],
            "netlist_digest": r["netlist_digest"], "seeds": list(r["seeds"]), "f_ref_mhz": F_REF_MHZ,
            "vdd_v": r["vdd_v"], "command": command, "commit": commit,
            "date": date or datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"), "note": note,
            "library": r["library"], "vctrl_frac": r["frac"], "vctrl_v": r["vctrl_v"],
            "worst_tap": r["worst_tap"], "worst_edge": r["worst_edge"],
            "tap_dnl_rms": {e: [round(x, 5) for x in r["edges"][e]["tap_dnl_rms"]] for e in EDGES}}


def write_long_run(record: dict) -> Path:
    from retap.util import write_json
    return write_json(LONG_RUNS / f"{record['kit']}_{record['quantity']}.json", record)


def covers(slow_end_ps: float, fast_end_ps: float) -> bool:
    """T/32 covered between the control range's ends: the line at 10 % of vctrl no faster, at
    90 % no slower (one edge; ps a tap)."""
    t = TAP_TARGET_S * 1e12
    return bool(slow_end_ps >= t >= fast_end_ps)


def tap_dnl_at(kit: Kit, corner: Corner, frac: float, *, transform=None, rec: dict | None = None,
               name: str = "line_dnl") -> dict:
    """Each tap's DNL (tap / mean tap - 1) on both edges of the extracted line at vctrl = frac *
    vdd, no mismatch, on the netlist as extracted or as `transform` (text -> text) leaves it (a
    test's damaged copy: tests/damage.py); the worst. With every seed alike, the rms over
    seeds the table asks for is this tap's |DNL|."""
    (p,) = points_deck(kit, corner, [frac], rec=rec, transform=transform, name=name)
    for edge in EDGES:
        if f"{edge}_times_s" not in p:
            raise SimulationError(name, corner.name, f"the {edge} edge did not reach every tap")
    return {**worst_tap_dnl({e: p[f"{e}_times_s"] for e in EDGES}), "frac": frac,
            "folder": p["folder"], "shunted": p["shunted"]}


def worst_tap_dnl(times: dict) -> dict:
    """Each edge's tap DNL (tap / mean tap - 1) from its crossing times (t0 .. out); the tap and
    edge with the largest |DNL|."""
    best = {"tap_dnl_max": -1.0}
    for edge, t in times.items():
        d = np.diff(np.asarray(t, float))
        dnl = d / d.mean() - 1
        k = int(np.abs(dnl).argmax())
        if abs(dnl[k]) > best["tap_dnl_max"]:
            best = {"tap_dnl_max": float(abs(dnl[k])), "tap": k, "edge": edge, "dnl": dnl.tolist()}
    return best
