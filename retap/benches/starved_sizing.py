"""Quick sizing loop for the current-starved stage: the 4-tap sweep line of the characterisation
at the three short corners (or every corner), for a candidate set of sizes.

Answers, per candidate: the fastest stage at each corner (vctrl = vdd: it must reach 2/3 T/32,
0.75 T/32 with margin, for a 0.75 T period step to relock), the lock vctrl for 195.3 ps and its
headroom to each rail. How a weak starver shows in the tap DNL is the tests' planted fault
(tests/test_starved.py, tests/damage.py), not a step of this loop.

    python -m retap.benches.starved_sizing sg13g2 wns=6 wps=12 lns=0.2 lps=0.2
    python -m retap.benches.starved_sizing sg13g2 --full ...   (every corner)

Decks run under build/<kit>/sizing/<candidate>/<corner>.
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
FRACS = np.round(np.arange(0.30, 1.0001, 0.05), 4)


def _sweep(kit, corner, sizes, tag):
    vdd = kit.vdd(corner.supply)
    pts = [lb.edge_point(f * vdd, vdd, N + 5, lb.SWEEP_MAX_STAGE_S) for f in FRACS]
    ctx = lb.context(kit, starved, pts, n_taps=N, sizes=sizes)
    return (f"sweep {corner.name}", kit, lb.TEMPLATE, ctx, corner,
            dict(name="starved_sizing", folder=BUILD / kit.name / "sizing" / tag / corner.name))


def measure(kit_name: str, sizes: dict, tag: str = "cand", corners: str = "short") -> dict:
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
    return "\n".join(lines)


def main(argv) -> int:
    kit, corners = argv[0], "short"
    if "--full" in argv:  # every corner of the kit
        argv, corners = [a for a in argv if a != "--full"], "full"
    sizes = {k: float(v) for k, v in (a.split("=") for a in argv[1:])}
    print(report(measure(kit, sizes, tag="_".join(f"{k}{v:g}" for k, v in sizes.items()) or "default",
                         corners=corners)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
