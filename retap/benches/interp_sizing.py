"""Where to split the interpolator string (retap.cells.interp.WEIGHTED), from simulation.

The stage output does not ramp linearly, so four equal resistors put the sub-tap crossings
out of step. One pass: run the short sub-tap bench (8-tap line, middle taps, rising edge) at the
typical and both extreme corners, each at its lock vctrl from a characterisation; take each
corner's crossing time along the string, t(x) at the five nodes (x: fraction of the string's
resistance from a, t: fraction of the tap), average the corners, and put node k where that
curve reaches k/4 (monotone interpolation). The total length, hence the string's load on the
stage, stays the same. A pass or two converges; the split to keep is the pass with the smallest
worst |DNL| over the three corners.

    python -m retap.benches.interp_sizing KIT CHAR.json [--passes 2]

CHAR.json is a starved-line characterisation (``vctrl_lock_v`` per corner); when the stage is
re-sized, characterise it again and re-run this, then copy the split into interp.WEIGHTED.
"""
from __future__ import annotations

import argparse
import json
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from retap.benches import linebench as lb
from retap.benches import runner
from retap.cells import interp, starved
from retap.kits import get_kit


def measure(kit, locks: dict, rls) -> dict:
    """corner name -> read_subtaps result for the string R0..R3 = rls (um)."""
    corners = [kit.typical(), *kit.extremes()]
    jobs = [lb.subtap_job(kit, starved, c, locks[c.name], interp_sizes={"rls": tuple(rls)}) for c in corners]
    done, failed = runner.run_jobs(jobs, title="interp split", quiet=True)
    if failed:
        raise RuntimeError(f"sub-tap bench failed at {sorted(failed)}")
    return {c.name: lb.read_subtaps(done[c.name]) for c in corners}


def next_split(rls, got: dict, grid: float = 0.01) -> tuple:
    """The split that puts each node where the corners' mean crossing curve reaches k/4."""
    total = sum(rls)
    x = np.concatenate([[0.0], np.cumsum(rls)]) / total
    ts = [np.concatenate([[0.0], np.cumsum(g["in_tap_ps"])]) / sum(g["in_tap_ps"]) for g in got.values()]
    xk = PchipInterpolator(np.mean(ts, axis=0), x)(np.linspace(0.0, 1.0, interp.SUBTAPS + 1))
    out = [round(float(v) * total / grid) * grid for v in np.diff(xk)]
    out[-1] = total - sum(out[:-1])  # the total (the stage's load) unchanged
    return tuple(round(v, 6) for v in out)


def derive(kit, locks: dict, rls, passes: int = 2) -> list:
    """[(rls, worst |DNL| sub, per-corner results)] for the start split and each pass."""
    out = []
    for k in range(passes + 1):
        got = measure(kit, locks, rls)
        out.append((tuple(rls), max(g["dnl_max_sub"] for g in got.values()), got))
        if k < passes:
            rls = next_split(rls, got)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m retap.benches.interp_sizing", description=__doc__.split("\n\n")[0])
    ap.add_argument("kit")
    ap.add_argument("char", help="char.json of the starved line (lock vctrl per corner)")
    ap.add_argument("--passes", type=int, default=2)
    a = ap.parse_args(argv)
    kit = get_kit(a.kit)
    locks = {c: d["vctrl_lock_v"] for c, d in json.loads(open(a.char).read())["corners"].items()}
    start = interp.sizes(kit)["rls"] or (interp.sizes(kit)["rl"],) * interp.SUBTAPS
    runs = derive(kit, locks, start, a.passes)
    for rls, worst, got in runs:
        print(f"R0..R3 {'/'.join(f'{v:g}' for v in rls)} um: worst {worst:.3f} sub; "
              + "; ".join(f"{c} {'/'.join(f'{s:.1f}' for s in g['in_tap_ps'])}" for c, g in got.items()))
    best = min(runs, key=lambda r: r[1])
    print(f"best: {best[0]} (worst |DNL| {best[1]:.3f} sub)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
