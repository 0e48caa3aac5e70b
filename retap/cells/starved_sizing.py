"""Quick sizing loop for the current-starved stage: the 4-tap sweep line of the characterisation
at the three short corners, and one weak starver (a starving device of the middle stage at half width)
at typical, for a candidate set of sizes.

Answers, per candidate: the fastest stage at each corner (vctrl = vdd: it must reach 2/3 T/32,
0.75 T/32 with margin, for a 0.75 T period step to relock), the lock vctrl for 195.3 ps and its
headroom to each rail, and how far the halved starver moves its own edge (in taps) at the
typical lock point: the tap DNL a halved starver shows is that shift, diluted by nothing but
mismatch, so it must sit clearly above the 0.3 tap limit.

    python -m retap.cells.starved_sizing sg13g2 wns=6 wps=12 lns=0.2 lps=0.2
    python -m retap.cells.starved_sizing sg13g2 --full ...   (every corner, no faults)
"""
from __future__ import annotations

import math
import sys

import numpy as np

from retap.benches import linebench as lb
from retap.benches import runner
from retap.cells import starved
from retap.kits import get_kit
from retap.util import BUILD

N = lb.SWEEP_TAPS
FAULT_STAGE = 2  # a middle stage of the 4-tap line (both neighbours are active stages)
FRACS = np.round(np.arange(0.30, 1.0001, 0.05), 4)
FAULT_EDGE = {"MNS1": "rise", "MPS2": "rise", "MPS1": "fall", "MNS2": "fall"}


def _sweep(kit, corner, sizes, tag):
    vdd = kit.vdd(corner.supply)
    pts = [lb.edge_point(f * vdd, vdd, N + 5, lb.SWEEP_MAX_STAGE_S) for f in FRACS]
    ctx = lb.context(kit, starved, pts, n_taps=N, sizes=sizes)
    return (f"sweep {corner.name}", kit, lb.TEMPLATE, ctx, corner,
            dict(name="starved_sizing", folder=BUILD / "helperC" / "sizing" / tag / corner.name))


def _fault(kit, corner, sizes, v, device, tag):
    """Both edges through the 4-tap line at v, clean and with `device` of stage 2 halved."""
    vdd = kit.vdd(corner.supply)
    pts = [dict(vctrl=round(v, 5), vdd=vdd, tstop=lb.T_FIRST_S + lb.T_REF_S / 2 + (N + 5) * 0.6e-9)]
    jobs = []
    for name, tr in (("clean", None), (device, lambda t: starved.scale_starving(t, FAULT_STAGE, device, 0.5))):
        ctx = lb.context(kit, starved, pts, n_taps=N, sizes=sizes, transform=tr)
        ctx["both_edges"] = True
        jobs.append((f"fault {name}", kit, lb.TEMPLATE, ctx, corner,
                     dict(name="starved_sizing_fault", folder=BUILD / "helperC" / "sizing" / tag / f"fault_{name}")))
    return jobs


def measure(kit_name: str, sizes: dict, devices=("MNS1", "MPS1", "MNS2", "MPS2"), tag: str = "cand",
            corners: str = "short") -> dict:
    kit = get_kit(kit_name)
    cs = kit.corner_set(corners)
    done, failed = runner.run_jobs([_sweep(kit, c, sizes, tag) for c in cs], title="sizing", quiet=True, max_workers=3)
    out = {"sizes": sizes, "corners": {}}
    tgt = lb.TAP_TARGET_S * 1e12
    for c in cs:
        res = done.get(f"sweep {c.name}")
        if res is None:
            out["corners"][c.name] = {"failed": str(failed.get(f"sweep {c.name}"))}
            continue
        vdd = kit.vdd(c.supply)
        d = [(res.points.get(str(i), {}), f * vdd) for i, f in enumerate(FRACS)]
        v = [x for _, x in d]
        dl = [(lambda t: None if math.isnan(t[-1] - t[0]) else (t[-1] - t[0]) / N * 1e12)(lb.tap_times(p, N)) for p, _ in d]
        vl = lb.crossing(v, dl, tgt)
        out["corners"][c.name] = {"fastest_ps": dl[-1], "slowest_ps": max(x for x in dl if x),
                                  "vlock": vl, "hr_low": vl / vdd if vl else None,
                                  "hr_high": 1 - vl / vdd if vl else None,
                                  "curve": [(round(a, 3), b and round(b, 1)) for a, b in zip(v, dl)]}
    tt = kit.typical().name
    vl = out["corners"].get(tt, {}).get("vlock")
    if vl and devices:
        jobs = []
        for dev in devices:
            jobs += [j for j in _fault(kit, kit.typical(), sizes, vl, dev, tag) if j[0] != "fault clean" or dev == devices[0]]
        done, failed = runner.run_jobs(jobs, title="fault", quiet=True, max_workers=3)
        clean = done["fault clean"].points["0"]
        shifts = {}
        for dev in devices:
            e = FAULT_EDGE[dev]
            t0 = np.diff(lb.tap_times(clean, N, e))
            t1 = np.diff(lb.tap_times(done[f"fault {dev}"].points["0"], N, e))
            # taps: the faulted stage drives tap FAULT_STAGE+1, i.e. delay index FAULT_STAGE
            shifts[dev] = round(float((t1[FAULT_STAGE] - t0[FAULT_STAGE]) / t0.mean()), 3)
        out["fault_shift_taps"] = shifts
    return out


def report(r: dict) -> str:
    lines = [f"sizes {r['sizes']}"]
    for c, d in r["corners"].items():
        if "failed" in d:
            lines.append(f"  {c}: FAILED {d['failed']}")
            continue
        lines.append(f"  {c}: fastest {d['fastest_ps']:.1f} ps, slowest {d['slowest_ps']:.1f} ps, "
                     f"vlock {d['vlock'] and round(d['vlock'], 3)} (headroom {d['hr_low'] and round(d['hr_low'], 3)}"
                     f"/{d['hr_high'] and round(d['hr_high'], 3)})")
    if "fault_shift_taps" in r:
        lines.append(f"  fault shift at tt lock (taps): {r['fault_shift_taps']}")
    return "\n".join(lines)


def main(argv) -> int:
    kit, corners = argv[0], "short"
    if "--full" in argv:  # every corner of the kit, sweeps only (coverage and headroom)
        argv, corners = [a for a in argv if a != "--full"], "full"
    sizes = {k: float(v) for k, v in (a.split("=") for a in argv[1:])}
    print(report(measure(kit, sizes, tag="_".join(f"{k}{v:g}" for k, v in sizes.items()) or "default",
                         corners=corners, devices=() if corners == "full" else ("MNS1", "MPS1", "MNS2", "MPS2"))))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
