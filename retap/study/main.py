"""The main job (``python -m retap run``, ``make study``): characterise the run's delay cell at
the run's corners on real ngspice, design the filter and pump from the measured line, close the
loop in the calibrated behavioural model at every corner, and hold the figures against the table.

Figures carry their source: "schematic" (ngspice on the cell netlists) or "behavioural"
(the cycle model calibrated from those runs). Rows that need layout (area, DRC, LVS) are left
to sign-off and show as not measured here.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from retap.errors import RetapError
from retap.loop import period_step_relocks
from retap.loop.behavioural import LineModel, LoopParams, period_step, simulate
from retap.loop.design import design_filter, icp_for_area
from retap.runcfg import Run
from retap.spec.check import check, passed, render
from retap.util import BUILD, write_atomic, write_json

# Area given to the filter capacitor (hand analysis, section 6).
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


def close_loop(char: dict, t_ref: float, *, cycles: int | None = None, steps=PERIOD_STEPS) -> dict:
    """Design the filter/pump for the worst-case Kvcdl and run the loop at every corner."""
    kit_name = char["kit"]
    from retap.kits import get_kit
    kit = get_kit(kit_name)
    corners = {n: c for n, c in char["corners"].items() if "kvcdl_s_per_v" in c}
    if not corners:
        raise RetapError(f"no corner of {kit_name} {char['cell']} reached a lock point; see char.json")
    models = {n: line_model(c) for n, c in corners.items()}
    kv_worst = max(c["kvcdl_s_per_v"] for c in corners.values())  # jitter is worst where the line is steepest
    span = max(t_ref - m.delay_s.min() for m in models.values())  # start-up span at the fastest corner
    # the ramp starts at the top rail; its length in volts decides the acquisition time
    v_span = max(c["vdd_v"] - c["vctrl_lock_v"] for c in corners.values())
    icp = icp_for_area(kit, kv_worst, FILTER_AREA_UM2, t_ref=t_ref, jpp_max=JPP_MAX_S)
    design = design_filter(kit, kv_worst, icp, t_ref=t_ref, jpp_max=JPP_MAX_S, lock_max=LOCK_MAX_S,
                           delay_span=span, vctrl_span=v_span)
    cycles = cycles or int(round(1.5 * LOCK_MAX_S / t_ref))
    per = {}
    for n, m in models.items():
        p = LoopParams(design.c_filter_f, design.icp_a, design.icp_acq_a, corners[n]["vdd_v"], t_ref)
        f = simulate(m, p, cycles=cycles).figures
        st = [period_step(m, p, r, cycles_before=cycles, cycles_after=step_cycles(m, p, f["vctrl_v"], r, cycles))
              for r in steps]
        # relocked inside 2/3 T..2 T, lost outside; the lost flag is 'not relocked' at the end
        ok = all(s["relocked"] == period_step_relocks(1.0, s["ratio"]) for s in st)
        per[n] = {**f, "period_steps": st, "period_step_ok": bool(ok)}
    return {"design": design.as_dict(), "corners": per}


def results(run: Run, char: dict, loop: dict) -> dict:
    figs = [{"quantity": "ref_frequency", "corner": "-", "value": run.f_ref_hz / 1e6, "source": "run"}]
    vdds = []
    for n, c in char["corners"].items():
        vdds.append(c["vdd_v"])
        sch = {"corner": n, "source": "schematic"}
        if "line_delay_ps" in c:  # the line at its lock-point vctrl, all 32 taps
            figs.append({"quantity": "tap_delay", "value": c["line_delay_ps"] / N_TAPS, **sch})
        if "subtap_spacing_ps" in c:
            figs.append({"quantity": "bin_width", "value": c["subtap_spacing_ps"], **sch})
        if "current_a" in c:
            figs.append({"quantity": "current", "value": c["current_a"] * 1e3, **sch,
                         "note": "line with interpolator and tap buffers only"})
        if "headroom_low_frac" in c:
            figs.append({"quantity": "tap_delay_headroom",
                         "value": min(c["headroom_low_frac"], c["headroom_high_frac"]), **sch})
        else:
            figs.append({"quantity": "tap_delay_headroom", "value": None, **sch,
                         "note": "195.3 ps not reached at this corner"})
        if "mc" in c:
            figs.append({"quantity": "tap_dnl_rms", "value": c["mc"]["tap_dnl_rms_taps"],
                         "corner": f"{n} ({len(c['mc']['seeds'])} seeds)", "source": "schematic MC"})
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
        summary = (f"# {run.kit.name} {cell}: main job\n\n"
                   f"Filter {d['c_filter_f']*1e12:.3g} pF ({d['mim_units']} x {d['mim_side_um']:g} um {d['mim_device']}), "
                   f"Icp {d['icp_a']*1e9:.3g} nA, acquisition {d['icp_acq_a']*1e9:.3g} nA; "
                   f"Kvcdl (worst) {d['kvcdl_s_per_v']*1e9:.3g} ns/V.\n\n```\n{table}\n```\n")
        write_atomic(out / "summary.md", summary)
        print(table)
        ok = passed(verdicts, only_measured=True) and not char.get("failed")
        print(f"[{run.kit.name} {cell}] {'PASS' if ok else 'FAIL'} on the rows measured here; results in {out}/")
        status |= 0 if ok else 1
    print(f"main job: wall time {time.monotonic() - t0:.0f} s")
    return status
