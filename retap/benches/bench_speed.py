"""``make bench-speed``: simulated ns per wall second of the line alone and of the whole core
(schematic netlist), per kit, and what each accuracy setting buys.

A benchmark, not a test: numbers depend on the machine and its load (printed beside them).
Each deck runs single-threaded (the runner's .spiceinit), decks side by side up to --jobs.
Speed is given two ways: over the transient alone (ngspice's analysis time) and over the
whole wall time including model loading, which is what a short bench pays.
"""
from __future__ import annotations

import argparse
import os
import time

import numpy as np

from retap.benches import core_bench as cb
from retap.benches import runner
from retap.cells import line as line_mod, starved
from retap.cells.base import netlist
from retap.kits import get_kit

# (label, tstep, options): the project's accurate setting, then the relaxed one long benches use,
# each with ngspice's default sparse solver and with KLU (3.3x on the extracted SKY130 core, 1.4x
# on its schematic: measured 2026-12-16, 3 cycles at tt on a loaded machine)
SETTINGS = (("reltol=1e-4, step cap 20p", "20p", cb.OPTIONS), ("reltol=1e-3, step cap 50p", "50p", cb.FAST_OPTIONS),
            ("reltol=1e-4, 20p, klu", "20p", cb.OPTIONS + " klu"), ("reltol=1e-3, 50p, klu", "50p", cb.FAST_OPTIONS + " klu"))


def _line_job(kit, corner, cycles, tstep, options, name):
    ln = line_mod.line(kit, starved)
    vdd = kit.vdd(corner.supply)
    per = np.full(cycles + 1, cb.T_REF_S)
    edges = cb.ref_edges(per)
    subs = [p for p in ln.pins if p.startswith("sub")]
    nets = " ".join({"inp": "ref", "out": "lout", "vss": "0"}.get(p, p) for p in ln.pins)
    ctx = dict(title=name, netlist=netlist(kit, ln), options=options, supply_pwl=None, iref=0,
               ref_pwl=cb._pwl_clock(edges, per, vdd, start=0.0, width=0.5), pe_pwl=[], t_rst=0.0,
               t_edge=cb.T_EDGE_S, core_nets=nets, core_cell=ln.name, sub_loads=subs, c_sub=f"{cb.C_SUB_F:g}",
               ic=[], probes=("v(ref)", "v(lout)"), tstep=tstep, tmax=tstep, tstop=f"{edges[-1]:.6e}",
               raw="line.raw", line_only=LOCK_V[kit.name], extra_lines=[])
    return (name, kit, "core_tran.spice.j2", ctx, corner, dict(name=name)), float(edges[-1])


# vctrl of the starved line's lock point at tt (retap characterize, 2026-12-16)
LOCK_V = {"sky130": 0.929, "sg13g2": 0.558}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="bench_speed")
    ap.add_argument("--kits", nargs="+", default=["sky130", "sg13g2"])
    ap.add_argument("--cycles", type=int, default=2, help="reference cycles simulated per deck")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--extracted", choices=("reduced", "all"), default=None,
                    help="also the extracted core (signed off first): as the benches run it, or also unreduced")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    jobs, sims = [], {}
    for k in a.kits:
        kit = get_kit(k)
        c = kit.typical()
        for i, (lab, tstep, opt) in enumerate(SETTINGS):
            j, tsim = _line_job(kit, c, a.cycles, tstep, opt, f"speed_line_{i}")
            jobs.append((f"{k}|line|{lab}",) + j[1:])
            sims[f"{k}|line|{lab}"] = tsim
    results, failed = runner.run_jobs(jobs, title="bench-speed line", max_workers=a.jobs, quiet=True)
    rows = []
    for label, r in results.items():
        rows.append((label, sims[label], r.wall_s, r.values.get("analysis_s", float("nan"))))
    # the core: one run per kit and setting, side by side
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        futs = {}
        for k in a.kits:
            for i, (lab, tstep, opt) in enumerate(SETTINGS):
                futs[f"{k}|core|{lab}"] = pool.submit(_core, k, a.cycles, tstep, opt, f"speed_core_{i}")
            if a.extracted:
                # the extracted core as the post-layout benches run it (reduced), and unreduced
                for i, (lab, tstep, opt) in enumerate(SETTINGS[1::2]):
                    futs[f"{k}|core-pex|{lab}"] = pool.submit(_core, k, a.cycles, tstep, opt, f"speed_pex_{i}", "sim")
                if a.extracted == "all":
                    lab, tstep, opt = SETTINGS[3]
                    futs[f"{k}|pex-raw|{lab}"] = pool.submit(_core, k, a.cycles, tstep, opt, "speed_pexraw", "raw")
        for label, f in futs.items():
            try:
                sim, wall, an = f.result()
                rows.append((label, sim, wall, an))
            except Exception as e:  # noqa: BLE001 - a benchmark reports and goes on
                failed[label] = e
    print(f"bench-speed: {a.cycles} reference cycles per deck, load average {os.getloadavg()[0]:.1f} "
          f"on {os.cpu_count()} CPUs")
    print(f"{'kit':8} {'netlist':8} {'setting':28} {'sim ns':>7} {'wall s':>7} {'analysis s':>10} "
          f"{'ns/wall s':>9} {'ns/analysis s':>13}")
    for label, sim, wall, an in sorted(rows):
        k, what, lab = label.split("|")
        print(f"{k:8} {what:8} {lab:28} {sim * 1e9:7.1f} {wall:7.1f} {an:10.1f} {sim * 1e9 / wall:9.3f} "
              f"{sim * 1e9 / an:13.3f}")
    for label, e in failed.items():
        print(f"{label}: FAILED {e}")
    print(f"bench-speed: wall {time.monotonic() - t0:.0f} s")
    return 1 if failed else 0


def _core(k, cycles, tstep, opt, name, extracted=None):
    kit = get_kit(k)
    try:
        ex = None
        if extracted:
            from retap.benches import postlayout
            rec = postlayout.signed_core(kit)
            ex = rec["sim"]["path"] if extracted == "sim" else rec["pex_netlist"]
        v = LOCK_V[k] if extracted else None
        r = cb.run(kit, kit.typical(), cycles=cycles, tstep=tstep, options=opt, name=name, extracted=ex,
                   ic_vctrl=v)
    except Exception as e:  # noqa: BLE001 - SimulationError does not cross the process pool
        raise RuntimeError(str(e)) from None
    return r.sim_s, r.wall_s, r.analysis_s


if __name__ == "__main__":
    raise SystemExit(main())
