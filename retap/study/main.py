"""The main job (``python -m retap run``, ``make study``): characterise the run's delay cell at
the run's corners on real ngspice, measure the drawn pump there, close the loop in the
behavioural model calibrated on both with the drawn filter, and hold the figures against the
table.

Figures carry their level (``source``): "schematic" (ngspice on the cell netlists) or
"behavioural" (the cycle model calibrated from those runs). Neither can meet a row: the gate
(``retap.spec.gate``) counts only figures after extraction, and this job prints its rows the
same way, each figure's level beside it. Rows that need layout (area, DRC, LVS) are left to
sign-off and show as not measured here.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from retap.benches import runner
from retap.errors import RetapError
from retap.loop import jitter_pp, period_step_relocks
from retap.loop.behavioural import LineModel, LoopParams, period_step, simulate
from retap.loop.design import design_filter, icp_for_area
from retap.runcfg import Run
from retap.spec.check import check, passed, render
from retap.util import BUILD, write_atomic, write_json

# Area given to the filter capacitor (the hand analysis, "Current ≤ 1.5 mA and core area ≤ 0.02 mm²").
FILTER_AREA_UM2 = 8000.0
JPP_MAX_S, LOCK_MAX_S = 2e-12, 20e-6
N_TAPS = 32
# Period steps of the short form: two inside 2/3 T..2 T, two outside.
PERIOD_STEPS = (0.75, 1.5, 0.6, 2.2)


def line_model(corner_char: dict, n_taps: int = N_TAPS) -> LineModel:
    sw = corner_char["delay_vs_vctrl"]
    pts = [(v, d) for v, d in zip(sw["vctrl_v"], sw["delay_ps"]) if d is not None]
    if len(pts) < 2:
        raise RetapError("too few measured delay points to model the line")
    v, d = np.array(pts).T
    return LineModel(v, d * n_taps * 1e-12, vmin=0.0, vmax=corner_char["vdd_v"])


def step_cycles(m: LineModel, p: LoopParams, v_lock: float, ratio: float, cycles: int) -> int:
    """Cycles to watch after a period step: at least 8 lock times, and long enough for the fine
    pump alone (the sequencer hands back to Icp after the first lock and does not re-enter
    acquisition) to slew vctrl from the old lock point to the new one, 1.5x over, with the
    figures' settle window after it. Where the line flattens (SKY130 ss near the rail: a 0.75 T
    step moves vctrl by 0.56 V) that is ~140k cycles; a fixed 8 lock times would call a loop
    still slewing towards lock 'lost'."""
    v_new = m.vctrl_for(p.t_ref_s * ratio)
    if v_new is None:  # outside the line's range: nothing to slew to
        return 8 * cycles
    slew = abs(v_new - v_lock) * p.c_filter_f / (p.icp_a * p.t_ref_s * ratio)
    return max(8 * cycles, int(1.5 * slew) + 2 * 256)


def _corner(kit, name: str):
    """The kit's corner of this name (char.json keys corners by name)."""
    for c in kit.corner_set("full"):
        if c.name == name:
            return c
    raise RetapError(f"{name!r} is not a corner of {kit.name}")


def steepest(corners: dict) -> str:
    """The corner whose line is steepest (largest Kvcdl): the jitter is worst there."""
    return max(corners, key=lambda n: corners[n]["kvcdl_s_per_v"])


def design_spans(corners: dict, t_ref: float) -> tuple[float, float]:
    """What the design equations' start-up must cover over all corners: the largest gap from the
    line's fastest measured delay up to one period (s), and the largest vctrl distance from vdd
    (the reset level) down to the lock point (V)."""
    span = max(t_ref - line_model(c).delay_s.min() for c in corners.values())
    v_span = max(c["vdd_v"] - c["vctrl_lock_v"] for c in corners.values())
    return span, v_span


def slowest_lock_s(per: dict) -> float | None:
    """The slowest corner's lock time; None where any corner did not lock in the cycles run."""
    if not all(x["locked"] for x in per.values()):
        return None
    return max(x["lock_time_s"] for x in per.values())


def close_loop(char: dict, t_ref: float, *, cycles: int | None = None, steps=PERIOD_STEPS,
               pump_dc: dict | None = None) -> dict:
    """The behavioural loop at every characterised corner, with the loop as it is netlisted.

    The line is the characterised delay curve; the pump is the drawn one (``cells.pump``: the
    unit and the ``N_ACQ`` acquisition copies at the bench's IREF), its up, down, acquisition
    and idle currents measured over vctrl at each corner by ``pump_bench.dc_currents`` and pulsed
    for the sequencer's share of each cycle (``core_bench.calibrated_loop``); the filter is the
    one drawn in the core (``cells.core.default_filter``). The design equations' own choice
    (``design_filter`` with ``icp_for_area``) is kept beside it under ``design_model``, at the
    design level: it never sets a figure of the loop. Every parameter here comes from schematic
    runs, so the figures are at the behavioural level. ``pump_dc``: corner name -> a recorded
    ``dc_currents`` result (tests), else it is measured."""
    from retap.benches import core_bench as cb
    from retap.benches import pump_bench as pb
    from retap.cells import core as core_mod
    from retap.cells import pump as pump_mod
    from retap.kits import get_kit
    kit_name = char["kit"]
    kit = get_kit(kit_name)
    corners = {n: c for n, c in char["corners"].items() if "kvcdl_s_per_v" in c}
    if not corners:
        raise RetapError(f"no corner of {kit_name} {char['cell']} reached a lock point; see char.json")
    flt = core_mod.default_filter(kit)
    c_filter = float(flt.params["c_f"])
    dcs = {n: (pump_dc or {}).get(n) or pb.dc_currents(kit, _corner(kit, n), name="pump_dc_loop") for n in corners}
    cycles = cycles or int(round(4 * LOCK_MAX_S / t_ref))  # long enough to show a lock that misses the row
    per, params = {}, {}
    for n, cc in corners.items():
        m, p = cb.calibrated_loop(cc, dcs[n], c_filter, t_ref=t_ref)
        params[n] = p
        f = simulate(m, p, cycles=cycles).figures
        st = [period_step(m, p, r, cycles_before=cycles, cycles_after=step_cycles(m, p, f["vctrl_v"], r, cycles))
              for r in steps]
        # relocked inside 2/3 T..2 T, lost outside; the lost flag is 'not relocked' at the end
        ok = all(s["relocked"] == period_step_relocks(1.0, s["ratio"]) for s in st)
        per[n] = {**f, "period_steps": st, "period_step_ok": bool(ok),
                  "icp_a": p.icp_a, "icp_acq_a": p.icp_acq_a, "kvcdl_s_per_v": cc["kvcdl_s_per_v"]}
    worst = steepest(corners)
    kv_worst = corners[worst]["kvcdl_s_per_v"]
    span, v_span = design_spans(corners, t_ref)
    icp_model = icp_for_area(kit, kv_worst, FILTER_AREA_UM2, t_ref=t_ref, jpp_max=JPP_MAX_S)
    model = design_filter(kit, kv_worst, icp_model, t_ref=t_ref, jpp_max=JPP_MAX_S, lock_max=LOCK_MAX_S,
                          delay_span=span, vctrl_span=v_span)
    p = params[worst]
    design = {
        "kit": kit_name, "t_ref_s": t_ref, "source": "netlisted",
        "c_filter_f": c_filter, "mim_device": kit.mim["device"], "mim_units": flt.params["units"],
        "mim_side_um": flt.params["side_um"], "area_um2": c_filter / kit.mim["density_f_per_um2"],
        "icp_a": p.icp_a, "icp_acq_a": p.icp_acq_a, "n_acq": pump_mod.N_ACQ, "corner": worst,
        "kvcdl_s_per_v": kv_worst, "jpp_s": jitter_pp(t_ref, p.icp_a, c_filter, kv_worst),
        "lock_time_s": slowest_lock_s(per),
        "scheme": f"drawn pump: unit + {pump_mod.N_ACQ - 1} acquisition copies, pulsed {cb.PE_WIDTH:g} T a cycle; "
                  f"drawn filter {flt.params['units']} x {flt.params['side_um']:g} um {kit.mim['device']}",
        "design_model": model.as_dict(),
    }
    return {"design": design, "corners": per}


def schematic_source(c: dict) -> str:
    """'schematic', qualified where a deck of the corner ran with a shunt on every node (the
    runner's retry): such a figure is shown and never counted."""
    return runner.shunt_marked("schematic", bool(c.get("shunted")))


def headroom_figure(name: str, c: dict, failed: str | None = None, ranged: bool = True) -> dict:
    """The headroom row at one corner: on the working range the characterisation found
    (retap.benches.characterize), never to the rails; none without that range (`ranged` False:
    the characterisation left the range out)."""
    sch = {"quantity": "tap_delay_headroom", "corner": name, "source": schematic_source(c)}
    if "headroom_frac" not in c:
        why = failed or ("195.3 ps not reached at this corner" if "vctrl_lock_v" not in c
                         else "the characterisation ran no working range (characterize(working_range=False))"
                         if not ranged else "no working range in the characterisation (made before issue 27?)")
        return {**sch, "value": None, "note": why}
    lo, hi = c["working_range_v"]
    return {**sch, "value": c["headroom_frac"],
            "note": f"lock {c['vctrl_lock_v']:.4g} V on the working range {lo:.4g}..{hi:.4g} V"}


def working_range_lines(char: dict) -> list[str]:
    """One line per corner: the working range, the lock point and the headroom on that range."""
    out = []
    for n, c in char["corners"].items():
        if "headroom_frac" in c:
            lo, hi = c["working_range_v"]
            out.append(f"{n}: working range {lo:.4g}..{hi:.4g} V (vdd {c['vdd_v']:g} V), lock {c['vctrl_lock_v']:.4g} V, "
                       f"headroom {c['headroom_frac']:.3f} (low side {c['headroom_low_frac']:.3f}, "
                       f"high side {c['headroom_high_frac']:.3f})")
        else:
            out.append(f"{n}: no working range ({char.get('failed', {}).get(n, 'no lock point')})")
    return out


def results(run: Run, char: dict, loop: dict) -> dict:
    figs = [{"quantity": "ref_frequency", "corner": "-", "value": run.f_ref_hz / 1e6, "source": "run"}]
    vdds = []
    for n, c in char["corners"].items():
        vdds.append(c["vdd_v"])
        sch = {"corner": n, "source": schematic_source(c)}
        if "line_delay_ps" in c:  # the line at its lock-point vctrl, all 32 taps
            figs.append({"quantity": "tap_delay", "value": c["line_delay_ps"] / N_TAPS, **sch})
        if "subtap_spacing_ps" in c:
            figs.append({"quantity": "bin_width", "value": c["subtap_spacing_ps"], **sch})
        if "current_a" in c:
            figs.append({"quantity": "current", "value": c["current_a"] * 1e3, **sch,
                         "note": "line with interpolator and tap buffers only"})
        figs.append(headroom_figure(n, c, char.get("failed", {}).get(n), char.get("working_range_run", True)))
        if "mc" in c:
            m = c["mc"]
            # labelled with the seeds that gave a figure, not those asked for
            figs.append({"quantity": "tap_dnl_rms", "value": m["tap_dnl_rms_taps"],
                         "corner": f"{n} ({m['seeds_ok']} seeds)", "source": schematic_source(c),
                         "note": "Monte Carlo on the schematic line"
                                 + (f"; {m['seeds_failed']} of {len(m['seeds'])} seeds failed" if m["seeds_failed"] else "")})
        lc = loop["corners"].get(n)
        if lc:
            beh = {"corner": n, "source": "behavioural"}
            figs.append({"quantity": "lock_time", "value": lc["lock_time_s"] * 1e6 if lc["locked"] else None, **beh})
            figs.append({"quantity": "static_phase_error", "value": lc["static_phase_error_s"] * 1e12, **beh})
            figs.append({"quantity": "tracking_jitter_pp", "value": lc["jitter_pp_s"] * 1e12, **beh})
            figs.append({"quantity": "period_step_relock", "value": lc["period_step_ok"], **beh})
    if len(set(vdds)) > 1:  # a single-supply run measures no range; it is not claimed either way
        figs.append({"quantity": "supply_range", "corner": "run", "value": [min(vdds), max(vdds)], "source": "run"})
    return {"kit": run.kit.name, "cell": char["cell"], "figures": figs}


def signed_off_rows(verdicts) -> set[str]:
    """Rows met as the gate meets them: passing, and every figure at a sign-off level."""
    from retap.spec.gate import signs_off
    rows = {v.quantity for v in verdicts}
    return {q for q in rows if all(v.status == "PASS" and signs_off(q, v.level) for v in verdicts if v.quantity == q)}


def main_job(run: Run, cells=None) -> int:
    from retap.benches.characterize import characterize
    t0 = time.monotonic()
    cells = cells or [run.cell]
    status = 0
    for cell in cells:
        out = BUILD / run.kit.name / "run" / cell
        print(f"[{run.kit.name} {cell}] characterising at {len(run.corners)} corner(s), {len(run.seeds)} seed(s)")
        char = characterize(run.kit.name, cell, corners=run.corners, seeds=run.seeds, out_dir=out)
        loop = close_loop(char, run.t_ref_s)
        res = results(run, char, loop)
        res["loop_design"] = loop["design"]
        res["failed_points"] = char.get("failed", {})
        write_json(out / "loop.json", loop)
        write_json(out / "results.json", res)
        verdicts = check(res, only_measured=True)
        table = render(verdicts)
        d = loop["design"]
        m = d["design_model"]
        met = signed_off_rows(verdicts)
        summary = (f"# {run.kit.name} {cell}: main job\n\n"
                   f"Loop as netlisted: filter {d['c_filter_f']*1e12:.3g} pF ({d['mim_units']} x {d['mim_side_um']:g} um "
                   f"{d['mim_device']}), pump {d['icp_a']*1e9:.3g} nA fine, {d['icp_acq_a']*1e9:.3g} nA acquisition "
                   f"(cycle means at {d['corner']}); Kvcdl (worst) {d['kvcdl_s_per_v']*1e9:.3g} ns/V. "
                   f"Design equations' choice (design level, not used by the loop): {m['c_filter_f']*1e12:.3g} pF, "
                   f"Icp {m['icp_a']*1e9:.3g} nA, acquisition {m['icp_acq_a']*1e9:.3g} nA.\n\n```\n{table}\n```\n")
        ranges = working_range_lines(char)
        summary += "\nHeadroom on the working range (the vctrl over which the 32-tap line passes both edges):\n\n" \
            + "".join(f"- {x}\n" for x in ranges)
        write_atomic(out / "summary.md", summary)
        print(table)
        for x in ranges:
            print(f"[{run.kit.name} {cell}] {x}")
        ok = passed(verdicts, only_measured=True) and not char.get("failed")
        bad = sorted({v.quantity for v in verdicts if v.status != "PASS"})
        print(f"[{run.kit.name} {cell}] values: {'all within their limits' if ok else 'failing ' + ', '.join(bad)}; "
              f"rows met at a sign-off level (after extraction): {len(met)} of {len({v.quantity for v in verdicts})} "
              f"-- figures here are schematic and behavioural, so no row is met by this job; "
              f"`make test` and its gate hold the signed-off figures. Results in {out}/")
        status |= 0 if ok else 1
    print(f"main job: wall time {time.monotonic() - t0:.0f} s")
    return status
