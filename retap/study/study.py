"""``python -m retap study`` (``make study-full``, ``make study-short``): rank the three delay
cells on both kits.

Per kit and cell: the cell's characterisation (ngspice on the line at every corner, Monte Carlo
at typical), the loop closed in the calibrated behavioural model (lock time, static phase error,
jitter, period steps per corner), the core generated with that cell and signed off (area, DRC,
LVS), the core's current (the line's from the characterisation plus the control blocks' from
their own bench at the same corner), every table row held with its worst corner and margin.
Then the ranking: the smallest core meeting every row on both kits, and what each loser misses.

A cell whose core cannot be drawn or signed off on a kit fails on the layout rows with the
reason; nothing is skipped silently. Writes build/study/study.json and the report (docs/study.md
and its plots by default).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from retap.errors import InputError
from retap.spec import table
from retap.spec.check import check
from retap.util import BUILD, ROOT, write_atomic, write_json

KITS = ("sky130", "sg13g2")
CELLS = ("starved", "diff", "regulated")
CORNER_SETS = ("typical", "short", "full")
F_REF_HZ = 160e6
STUDY = BUILD / "study"
# Sources whose change makes an old characterisation stale (sizes, line, interpolator, benches).
CHAR_SOURCES = ("retap/cells/{cell}.py", "retap/cells/line.py", "retap/cells/interp.py", "retap/cells/sizes.py",
                "retap/benches/linebench.py", "retap/benches/characterize.py")


# ---- (1) characterisation ----------------------------------------------------------------------

def line_fingerprint(kit_name: str, cell_name: str) -> str:
    """Hash of the 32-tap line's netlist and of the model sections every process corner loads:
    the sizes, the interpolator, the wiring and the R/C corners paired with each process in one
    key (a change of pairing makes an older characterisation stale)."""
    from retap.benches.characterize import cell_module
    from retap.cells.base import netlist
    from retap.cells.line import line
    from retap.kits import get_kit
    kit = get_kit(kit_name)
    # file names and sections only: the folders differ from one checkout or machine to the next
    models = "".join(f"{Path(ln.split()[1]).name} {ln.split()[-1]};" for p in kit.processes
                     for ln in kit.model_lines(kit.corner(p)))
    return hashlib.sha256((netlist(kit, line(kit, cell_module(cell_name))) + models).encode()).hexdigest()[:16]


def char_matches(char: dict, corner_names: list[str], seeds: list[int], fingerprint: str | None,
                 path: Path | None = None) -> tuple[bool, str]:
    """Whether a char.json answers this study's question; the reason either way.

    Corners: those recorded plus those recorded as failed must be exactly the asked ones. Seeds:
    the Monte Carlo seeds at typical must be the asked ones. Sizes: char.json files written by
    the study carry the line's netlist hash; others do not record sizes, so they are taken only
    when newer than every source that sets them (the characterize verb has no size option)."""
    got = set(char.get("corners", {})) | {k for k in char.get("failed", {}) if k in corner_names}
    if got != set(corner_names):
        return False, f"corners {sorted(got)} differ from the {len(corner_names)} asked"
    to_rails = [n for n, c in char["corners"].items()
                if "vctrl_lock_v" in c and "working_range_v" not in c and n not in char.get("failed", {})]
    if to_rails:
        return False, f"headroom to the rails, no working range at {', '.join(to_rails)} (made before issue 27)"
    mc = [c["mc"]["seeds"] for c in char["corners"].values() if "mc" in c]
    have = mc[0] if mc else []
    if list(have) != list(seeds):
        return False, f"Monte Carlo seeds {len(have)} ({have[:3]}...) differ from the {len(seeds)} asked"
    prov = char.get("study", {})
    if prov.get("line_netlist_sha"):
        if fingerprint and prov["line_netlist_sha"] != fingerprint:
            return False, "line netlist (sizes) changed since it was made"
        return True, "same corners, seeds and line netlist"
    if path is not None:
        t = path.stat().st_mtime
        newer = [s for s in CHAR_SOURCES if (ROOT / s.format(cell=char["cell"])).stat().st_mtime > t]
        if newer:
            return False, f"sizes not recorded and {', '.join(newer)} changed after it was made"
    return True, "same corners and seeds; sizes not recorded in it, taken as the defaults (newer than the sources)"


def get_char(kit_name: str, cell_name: str, corners: str, seeds: list[int], out: Path, *, log=print,
             candidates: list[Path] | None = None) -> dict:
    """Reuse a matching characterisation (build/<kit>/cells/<cell>/, then the study's own);
    otherwise characterise into the study's folder (never over build/<kit>/cells/)."""
    from retap.benches.characterize import characterize
    from retap.kits import get_kit
    kit = get_kit(kit_name)
    names = [c.name for c in kit.corner_set(corners)]
    fp = line_fingerprint(kit_name, cell_name)
    tried = []
    for p in candidates or (BUILD / kit_name / "cells" / cell_name / "char.json", out / "char.json"):
        if not p.is_file():
            continue
        try:
            ch = json.loads(p.read_text())
        except json.JSONDecodeError:
            tried.append(f"{p}: unreadable (being written?)")
            continue
        ok, why = char_matches(ch, names, seeds, fp, p)
        if ok:
            log(f"[{kit_name} {cell_name}] reusing {p}: {why}")
            return {"char": ch, "path": str(p), "reused": True, "why": why, "not_reused": tried}
        tried.append(f"{p}: {why}")
    log(f"[{kit_name} {cell_name}] characterising: {len(names)} corner(s), {len(seeds)} seed(s) -> {out}")
    ch = characterize(kit_name, cell_name, corners=corners, seeds=seeds, out_dir=out, quiet=True)
    ch["study"] = {"corners": corners, "seeds": seeds, "line_netlist_sha": fp}
    write_json(out / "char.json", ch)
    return {"char": ch, "path": str(out / "char.json"), "reused": False, "why": "characterised by the study",
            "not_reused": tried}


# ---- control blocks' current (per kit and corner, shared by the cells) --------------------------

def control_current(kit_name: str, corner_names: list[str], out: Path, *, jobs: int = 3, log=print) -> dict:
    """Supply current of detector + sequencer + pump (A) per corner, cached in out/ctrl_current.json."""
    from retap.benches import loop_current
    from retap.kits import get_kit
    kit = get_kit(kit_name)
    path = out / "ctrl_current.json"
    have = json.loads(path.read_text()) if path.is_file() else {}
    todo = [c for c in kit.corner_set("full") + kit.corner_set("short") if c.name in corner_names and c.name not in have]
    todo = list({c.name: c for c in todo}.values())
    if todo:
        log(f"[{kit_name}] control blocks' current at {len(todo)} corner(s)")

        def one(c):
            try:
                return c.name, loop_current.measure(kit, c, name=f"study_ctrl_{c.name}")
            except Exception as e:  # a failed corner is reported, not dropped
                return c.name, {"error": f"{type(e).__name__}: {e}"}
        with ThreadPoolExecutor(jobs) as ex:
            for n, r in ex.map(one, todo):
                have[n] = r
        write_json(path, have)
    return {n: have[n] for n in corner_names if n in have}


def delay_rises_with_vctrl(char: dict) -> bool:
    """True when the cell's delay grows with vctrl at most corners (the diff cell): the core
    resets vctrl to vdd as its shortest delay and pumps up to speed the line, so with such a
    cell it runs away from lock."""
    votes = []
    for c in char["corners"].values():
        pts = [(v, d) for v, d in zip(c["delay_vs_vctrl"]["vctrl_v"], c["delay_vs_vctrl"]["delay_ps"]) if d is not None]
        if len(pts) >= 2:
            votes.append(pts[-1][1] > pts[0][1])
    return bool(votes) and sum(votes) > len(votes) / 2


def mirrored(char: dict) -> dict:
    """The characterisation with vctrl read as vdd - vctrl: the loop a core with the pump's
    polarity and reset level swapped would see. Not the generated core."""
    import copy
    ch = copy.deepcopy(char)
    for c in ch["corners"].values():
        vdd = c["vdd_v"]
        sw = c["delay_vs_vctrl"]
        sw["vctrl_v"] = [vdd - v for v in sw["vctrl_v"]][::-1]
        sw["delay_ps"] = sw["delay_ps"][::-1]
        if "vctrl_lock_v" in c:
            c["vctrl_lock_v"] = vdd - c["vctrl_lock_v"]
    return ch


def loop_worst(loop: dict) -> dict:
    cs = loop["corners"]
    return {"locked_all": all(c["locked"] for c in cs.values()),
            "lock_time_us": max((c["lock_time_s"] * 1e6 for c in cs.values() if c["locked"]), default=None),
            "static_phase_error_ps": max(abs(c["static_phase_error_s"]) * 1e12 for c in cs.values()),
            "jitter_pp_ps": max(c["jitter_pp_s"] * 1e12 for c in cs.values()),
            "period_step_ok": all(c["period_step_ok"] for c in cs.values())}


# ---- (3) the core with this cell, signed off ----------------------------------------------------

def signoff_core(kit_name: str, cell_name: str, design: dict | None, out: Path, *, log=print) -> dict:
    """Generate the core with this delay cell and the loop's filter, sign it off on the kit's decks.
    Never raises: a layout or sign-off that cannot run is a result with the reason."""
    from retap.benches.characterize import cell_module
    from retap.cells.core import core
    from retap.kits import get_kit
    kit = get_kit(kit_name)
    t0 = time.monotonic()
    rep: dict = {"kit": kit_name, "cell": cell_name, "outdir": str(out)}
    try:
        dsg = SimpleNamespace(**design) if design else None
        cell = core(kit, design=dsg, delay_cell=cell_module(cell_name))
        if kit_name == "sky130":
            from retap.layout.core import core_layout
            from retap.signoff import sky130 as flow
            lay = core_layout(kit, cell)
            rep["drawn_area_um2"] = round(lay.area_um2, 1)
            r = flow.signoff(kit, cell, lay, outdir=out, raise_on_fail=False)
            drc = (r["drc_errors"] or 0) + (r["klayout_drc_errors"] or 0)
            rep.update(drc_errors=drc, drc_detail={"magic": r["drc_errors"], "klayout": r["klayout_drc_errors"]},
                       lvs_match=bool(r["lvs_match"]), area_um2=r["area_um2"], guard_ring=r["guard_ring"],
                       pex=f"Magic, R {r['pex_r_count']}, C {r['pex_c_count']}")
        else:
            from retap.layout import sg13g2_core
            from retap.signoff import sg13g2 as flow
            lay = sg13g2_core.draw(kit, cell)
            rep["drawn_area_um2"] = round(lay.area_um2, 1)
            # the extraction engine is the kit's rule for the core (retap/kits: pex_engines)
            r = flow.signoff(kit, cell, outdir=out, raise_on_fail=False, layout=sg13g2_core.draw, name="core")
            rep.update(drc_errors=r["drc_errors"], drc_detail=r["drc_by_rule"], lvs_match=bool(r["lvs_match"]),
                       area_um2=r["area_um2"], guard_ring=r["guard_ring"],
                       pex=f"{r['pex_engine']}, R {r['pex_r_count']}, C {r['pex_c_count']}")
        rep["failures"] = r.get("failures", [])
        rep["ok"] = bool(rep["drc_errors"] == 0 and rep["lvs_match"])
    except Exception as e:
        rep["ok"] = False
        stage = "core layout generator" if "drawn_area_um2" not in rep else "sign-off"
        rep["error"] = f"{stage}: {type(e).__name__}: {e}"
        rep["traceback"] = traceback.format_exc(limit=4)
    rep["seconds"] = round(time.monotonic() - t0, 1)
    log(f"[{kit_name} {cell_name}] sign-off: " + (f"area {rep.get('area_um2')} um2, DRC {rep.get('drc_errors')}, "
                                                   f"LVS {rep.get('lvs_match')}" if "error" not in rep
                                                   else f"failed: {rep['error']}") + f" ({rep['seconds']} s)")
    return rep


# ---- (2)+(4) figures and verdicts ---------------------------------------------------------------

def figures(kit_name: str, char: dict, loop: dict | None, so: dict | None, ctrl: dict | None) -> dict:
    """The results file (retap check format) of one kit and cell."""
    from retap.kits import get_kit
    from retap.runcfg import Run
    from retap.study.main import results, schematic_source
    kit = get_kit(kit_name)
    run = Run(kit, char["cell"], F_REF_HZ, kit.vdd("nom"), 0.1)
    res = results(run, char, loop or {"corners": {}})
    figs = [f for f in res["figures"] if f["quantity"] != "current"]
    for f in figs:
        if f["quantity"] == "lock_time" and f["value"] is None and not f.get("note"):
            f["note"] = "no lock in the simulated cycles (1.5 x the 20 us limit)"
    for n, c in char["corners"].items():
        if "current_a" not in c:
            continue
        cc = (ctrl or {}).get(n)
        if cc and "i_supply_a" in cc:
            figs.append({"quantity": "current", "corner": n, "value": (c["current_a"] + cc["i_supply_a"]) * 1e3,
                         "source": schematic_source(c), "note": f"line {c['current_a']*1e3:.4g} mA + detector, sequencer "
                                                        f"and pump {cc['i_supply_a']*1e3:.4g} mA"})
        else:
            figs.append({"quantity": "current", "corner": n, "value": None, "source": "schematic",
                         "note": "control blocks' current not measured at this corner"
                                 + (f": {cc['error']}" if cc and "error" in cc else "")})
    for n in char["failed"]:  # a corner that never reached a lock point fails the loop rows there
        if n in char["corners"] and n not in (loop or {}).get("corners", {}):
            for q in ("lock_time", "static_phase_error", "tracking_jitter_pp", "period_step_relock"):
                figs.append({"quantity": q, "corner": n, "value": None, "source": "behavioural",
                             "note": f"no loop: {char['failed'][n]}"})
    lay = {"corner": "layout", "source": "layout"}
    if so and "error" not in so:
        figs.append({"quantity": "core_area", "value": so["area_um2"] * 1e-6, **lay})
        figs.append({"quantity": "drc_errors", "value": so["drc_errors"], **lay})
        figs.append({"quantity": "lvs_match", "value": so["lvs_match"], **lay})
    else:
        why = (so or {}).get("error", "sign-off not run")
        for q in ("core_area", "drc_errors", "lvs_match"):
            figs.append({"quantity": q, "value": None, **lay, "note": why})
    return {"kit": kit_name, "cell": char["cell"], "figures": figs}


def row_summary(res: dict) -> list[dict]:
    """Per table row: the worst corner (a failure first, then the least margin) and its margin."""
    rows = table.load()
    units = {r["quantity"]: r["unit"] for r in rows}
    vs = check(res, only_measured=False, rows=rows)
    notes = {(f["quantity"], f.get("corner", "-")): f.get("note") for f in res["figures"]}
    out = []
    for r in rows:
        mine = [v for v in vs if v.quantity == r["quantity"]]
        bad = [v for v in mine if v.status != "PASS"]
        if bad:
            w = min(bad, key=lambda v: (v.margin is not None, v.margin if v.margin is not None else 0))
        else:
            with_m = [v for v in mine if v.margin is not None]
            w = min(with_m, key=lambda v: v.margin) if with_m else mine[0]
        out.append({"quantity": r["quantity"], "unit": units[r["quantity"]], "limit": w.limit, "brief": w.brief,
                    "status": "PASS" if not bad else ("NOT MEASURED" if w.status == "NOT MEASURED" else "FAIL"),
                    "worst_corner": w.corner, "measured": w.measured, "margin": w.margin,
                    "corners": len(mine), "failing_corners": [v.corner for v in bad],
                    "note": notes.get((w.quantity, w.corner))})
    return out


def misses(rows: list[dict]) -> list[str]:
    """What a cell misses, in words: row, worst corner, figure against limit and by how much."""
    out = []
    for r in rows:
        if r["status"] == "PASS":
            continue
        if r["measured"] is None:
            why = r["note"] or "not measured"
            at = f" at {r['worst_corner']}" if r["worst_corner"] not in ("-", "") else ""
            out.append(f"{r['quantity']}: not measured{at} ({why})")
            continue
        by = f", by {abs(r['margin']):.4g} {r['unit']}" if r["margin"] is not None else ""
        n = len(r["failing_corners"])
        unit = "" if r["unit"] in ("bool", "count") else f" {r['unit']}"
        out.append(f"{r['quantity']}: {_fmt(r['measured'])}{unit} at {r['worst_corner']} against {r['limit']}"
                   f"{by} ({n} of {r['corners']} corner(s) fail)")
    return out


def _fmt(v) -> str:
    from retap.spec.check import _fmt as f
    return f(v)


# ---- (5) ranking ---------------------------------------------------------------------------------

def area_of(entry: dict) -> float | None:
    r = next((r for r in entry["rows"] if r["quantity"] == "core_area"), None)
    return r["measured"] * 1e6 if r and isinstance(r["measured"], (int, float)) else None


def rank(entries: dict) -> dict:
    """entries[kit][cell] = {"rows": row_summary(...), ...}. Per kit: cells meeting every row first,
    smallest core first; then the failing ones by fewest failing rows. Overall: the cells meeting
    every row on every kit, smallest summed core area first."""
    out = {"per_kit": {}, "winner": None, "best": None, "losers": {}}
    kits = list(entries)
    for k in kits:
        def key(c, k=k):
            e = entries[k][c]
            nfail = sum(r["status"] != "PASS" for r in e["rows"])
            a = area_of(e)
            return (nfail > 0, nfail, a if a is not None else math.inf)
        order = sorted(entries[k], key=key)
        out["per_kit"][k] = [{"cell": c, "meets_table": key(c)[1] == 0, "failing_rows": key(c)[1],
                              "core_area_um2": area_of(entries[k][c]), "misses": misses(entries[k][c]["rows"])}
                             for c in order]
    cells = sorted({c for k in kits for c in entries[k]})
    both = [c for c in cells if all(c in entries[k] and all(r["status"] == "PASS" for r in entries[k][c]["rows"])
                                    for k in kits)]

    def total_area(c):
        a = [area_of(entries[k][c]) if c in entries[k] else None for k in kits]
        return sum(a) if all(x is not None for x in a) else math.inf

    def total_fail(c):
        return sum(sum(r["status"] != "PASS" for r in entries[k][c]["rows"]) if c in entries[k] else 99 for k in kits)
    if both:
        out["winner"] = min(both, key=total_area)
        out["best"] = out["winner"]
    else:
        out["best"] = min(cells, key=lambda c: (total_fail(c), total_area(c))) if cells else None
    out["total_area_um2"] = {c: (None if math.isinf(total_area(c)) else round(total_area(c), 1)) for c in cells}
    for c in cells:
        if c == out["winner"]:
            continue
        out["losers"][c] = {k: misses(entries[k][c]["rows"]) if c in entries[k] else ["not studied on this kit"]
                            for k in kits}
        if out["winner"] and not any(out["losers"][c].values()):
            wa, ca = total_area(out["winner"]), total_area(c)
            out["losers"][c]["area"] = [f"meets the table, but its cores are {ca - wa:.0f} um2 larger in sum"]
    return out


# ---- the study ------------------------------------------------------------------------------------

def prepare(kit_name: str, cell_name: str, corners: str, seeds: list[int], out: Path, *, log=print,
            candidates: list[Path] | None = None, char: dict | None = None) -> dict:
    """The ngspice part of one kit and cell: characterisation and the loop closed on it.
    ``char``: a recorded characterisation to use as it is (tests)."""
    from retap.study.main import close_loop
    d = out / kit_name / cell_name
    e: dict = {"kit": kit_name, "cell": cell_name, "_t0": time.monotonic()}
    try:
        c = ({"char": char, "path": "(given)", "reused": True, "why": "given by the caller", "not_reused": []}
             if char is not None else get_char(kit_name, cell_name, corners, seeds, d, log=log, candidates=candidates))
    except Exception as ex:
        c = None
        e["char_error"] = f"{type(ex).__name__}: {ex}"
        log(f"[{kit_name} {cell_name}] characterisation failed: {e['char_error']}")
    e["_char"], e["_loop"] = (c["char"] if c else None), None
    if c:
        ch = c["char"]
        e["char"] = {"path": c["path"], "reused": c["reused"], "why": c["why"], "not_reused": c["not_reused"],
                     "corners": sorted(ch["corners"]), "failed": ch.get("failed", {}),
                     "seeds": next((x["mc"]["seeds"] for x in ch["corners"].values() if "mc" in x), []),
                     "wall_s": ch.get("wall_s")}
        try:
            loop = close_loop(ch, 1.0 / F_REF_HZ)
            write_json(d / "loop.json", loop)
            e["_loop"] = loop
            e["loop"] = {"design": loop["design"],
                         "corners": {n: {**{k: v for k, v in x.items() if k != "period_steps"},
                                         "period_steps": [{k: s[k] for k in ("ratio", "relocked") if k in s}
                                                          for s in x["period_steps"]]}
                                     for n, x in loop["corners"].items()}}
        except Exception as ex:
            e["loop_error"] = f"{type(ex).__name__}: {ex}"
            log(f"[{kit_name} {cell_name}] loop failed: {e['loop_error']}")
        if delay_rises_with_vctrl(ch):
            # what the cell would give in a loop wired for its polarity: said beside, not ranked
            try:
                e["loop_polarity_swapped"] = {
                    "why": "the cell's delay rises with vctrl; the generated core resets vctrl to vdd (meant as the "
                           "shortest delay) and its pump raises vctrl to speed the line up",
                    "worst": loop_worst(close_loop(mirrored(ch), 1.0 / F_REF_HZ))}
            except Exception as ex:
                e["loop_polarity_swapped"] = {"error": f"{type(ex).__name__}: {ex}"}
    return e


def finish(e: dict, corners: str, seeds: list[int], ctrl: dict, out: Path, *, signoff: bool = True,
           log=print) -> dict:
    """Sign the core off and hold every row against the table."""
    kit_name, cell_name = e["kit"], e["cell"]
    d = out / kit_name / cell_name
    char, loop = e.pop("_char"), e.pop("_loop")
    design = loop["design"] if loop else None
    if signoff:
        e["signoff"] = signoff_core(kit_name, cell_name, design, d / "signoff", log=log)
    else:
        e["signoff"] = {"ok": False, "error": "sign-off not run (--no-signoff)"}
    if char:
        res = figures(kit_name, char, loop, e["signoff"], ctrl)
    else:  # no characterisation: every row unmeasured, with the reason
        res = {"kit": kit_name, "cell": cell_name, "figures": []}
    res["study"] = {"corners": corners, "seeds": len(seeds)}
    write_json(d / "results.json", res)
    e["results"] = str(d / "results.json")
    e["rows"] = row_summary(res)
    if not char:
        for r in e["rows"]:
            r["note"] = e.get("char_error")
    e["meets_table"] = all(r["status"] == "PASS" for r in e["rows"])
    e["seconds"] = round(time.monotonic() - e.pop("_t0"), 1)
    log(f"[{kit_name} {cell_name}] {'meets the table' if e['meets_table'] else 'fails'}: "
        + ("; ".join(misses(e["rows"])) or "every row passes"))
    return e


def run_study(kits=KITS, cells=CELLS, corners: str = "short", seeds: int = 8, *, out: Path = STUDY,
              report: Path | None = ROOT / "docs" / "study.md", signoff: bool = True, jobs: int = 3,
              log=print) -> dict:
    from retap.kits import get_kit
    for k in kits:
        get_kit(k)
    for c in cells:
        if c not in CELLS:
            raise InputError("cells", f"{c!r} unknown", ", ".join(CELLS))
    if corners not in CORNER_SETS:
        raise InputError("corners", f"{corners!r} unknown", ", ".join(CORNER_SETS))
    os.environ["RETAP_WORKERS"] = str(jobs)  # ngspice processes side by side in each step
    seed_list = list(range(1, seeds + 1))
    t0 = time.monotonic()
    out = Path(out)
    entries: dict = {k: {} for k in kits}
    ctrl = {}
    for k in kits:
        names = [c.name for c in get_kit(k).corner_set(corners)]
        ctrl[k] = control_current(k, names, out / k, jobs=jobs, log=log)
    # ngspice work one cell at a time (at most `jobs` processes); each sign-off (Magic, KLayout,
    # no ngspice) runs beside the next cell's characterisation
    with ThreadPoolExecutor(1) as pool:
        futs = []
        for k in kits:
            for c in cells:
                e = prepare(k, c, corners, seed_list, out, log=log)
                futs.append(pool.submit(finish, e, corners, seed_list, ctrl[k], out, signoff=signoff, log=log))
        for f in futs:
            e = f.result()
            entries[e["kit"]][e["cell"]] = e
    ranking = rank(entries)
    data = {"command": command_line(kits, cells, corners, seeds), "corners": corners, "seeds": seeds,
            "corner_names": {k: [c.name for c in get_kit(k).corner_set(corners)] for k in kits},
            "control_current": ctrl, "entries": entries, "ranking": ranking,
            "wall_s": round(time.monotonic() - t0, 1)}
    write_json(out / "study.json", data)
    log(f"study: {out / 'study.json'} ({data['wall_s']} s)")
    if report:
        from retap.study import report as rep
        rep.write(data, Path(report))
        log(f"study: report {report}")
    return data


def command_line(kits, cells, corners, seeds) -> str:
    return (f"python -m retap study --kits {' '.join(kits)} --cells {' '.join(cells)} "
            f"--corners {corners} --seeds {seeds}")


def add_parser(subparsers) -> None:
    p = subparsers.add_parser("study", help="rank the delay cells on both kits: characterisation, loop, "
                                            "core sign-off, the table; writes build/study/study.json and docs/study.md")
    p.add_argument("--kits", nargs="+", default=list(KITS))
    p.add_argument("--cells", nargs="+", default=list(CELLS))
    p.add_argument("--corners", default="short", choices=CORNER_SETS)
    p.add_argument("--seeds", type=int, default=8, help="Monte Carlo seeds 1..N at typical (default 8)")
    p.add_argument("--jobs", type=int, default=3, help="ngspice processes side by side (default 3)")
    p.add_argument("--out", type=Path, default=STUDY)
    p.add_argument("--report", type=Path, default=ROOT / "docs" / "study.md",
                   help="report path; its plots go to img/ beside it (default docs/study.md)")
    p.add_argument("--no-signoff", action="store_true", help="skip the core sign-off (its rows then fail)")
    p.set_defaults(func=_main)


def _main(args) -> int:
    if args.seeds < 0:
        raise InputError("seeds", f"{args.seeds} is negative", "0 or more")
    d = run_study(args.kits, args.cells, args.corners, args.seeds, out=args.out, report=args.report,
                  signoff=not args.no_signoff, jobs=args.jobs)
    r = d["ranking"]
    print(f"winner: {r['winner'] or 'none meets the table on every kit'}; best: {r['best']}")
    return 0 if r["winner"] else 1


if __name__ == "__main__":
    ap = argparse.ArgumentParser(prog="retap.study.study")
    add_parser(ap.add_subparsers(required=True))
    a = ap.parse_args()
    raise SystemExit(a.func(a))
