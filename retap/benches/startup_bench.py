"""Start-up sequencer bench: a decision pattern from bench sources, the state read each cycle.

Decision k is applied after clock edge k (like the detector's output) and sampled by the
registers at edge k+1; the pump commands follow decision k during the pulse of cycle k.
"""
from __future__ import annotations

import numpy as np

from retap.benches import runner
from retap.cells.base import netlist
from retap.cells.startup import N_BITS, startup
from retap.kits import Corner, Kit

PROBES = tuple(f"xsu.c{i}" for i in range(N_BITS)) + ("xsu.h", "xsu.f", "locked", "lost")


def pattern_default() -> list[int]:
    """1 early, 0 late: 3 early, a late (run restarted), 32 early (the 32nd hands over), a late
    (first reversal: locked), an early, then 32 late in a row (lost, the late way)."""
    return [1] * 3 + [0] + [1] * 32 + [0, 1] + [0] * 32 + [1]


def pattern_long() -> list[int]:
    """10 early, a late, 40 early (the 32nd hands over), a late (locked), alternating, 31 early
    (not yet lost), a late, then 33 early (lost, the early way)."""
    return [1] * 10 + [0] + [1] * 40 + [0] + [1, 0] * 4 + [1] * 31 + [0] + [1] * 33


OPTIONS = "reltol=1e-3 trtol=10 method=gear"  # logic levels only: loose accuracy, few steps


def run(kit: Kit, corner: Corner, decisions=None, *, period: float = 1e-9, tstep: str = "50p",
        options: str = OPTIONS, name: str = "startup") -> dict:
    dec = list(decisions or pattern_default())
    vdd = kit.vdd(corner.supply)
    t_edge, t_dec = 50e-12, 150e-12
    e_pwl, l_pwl = [("0", f"{vdd * dec[0]}")], [("0", f"{vdd * (1 - dec[0])}")]
    for k in range(1, len(dec)):
        # after clock edge k+1 (edge 1 is decision 0's) by about the detector's clock-to-output
        # delay: a change right at the edge would break the registers' hold time
        t = (k + 1) * period + t_dec
        for pwl, v0, v1 in ((e_pwl, dec[k - 1], dec[k]), (l_pwl, 1 - dec[k - 1], 1 - dec[k])):
            pwl += [(f"{t:.6e}", f"{vdd * v0}"), (f"{t + t_edge:.6e}", f"{vdd * v1}")]
    n = len(dec)
    ctx = dict(netlist=netlist(kit, startup(kit)), period=period, t_edge=t_edge, early_pwl=e_pwl,
               late_pwl=l_pwl, t_rst=1.5 * period, n_cycles=n, probes=PROBES, tstep=tstep, options=options,
               tstop=f"{(n + 2) * period:.6e}")
    res = runner.run(kit, "startup_logic.spice.j2", ctx, corner, name=name, expect=("iavg",))
    bit = lambda key: np.array([res.points[str(k)][key] > vdd / 2 for k in range(n)], int)  # noqa: E731
    count = sum(bit(f"s_xsu_c{i}") << i for i in range(N_BITS))
    return {"decisions": dec, "count": count.tolist(), "h": bit("s_xsu_h").tolist(), "f": bit("s_xsu_f").tolist(),
            "locked": bit("s_locked").tolist(), "lost": bit("s_lost").tolist(), "dn": bit("dnp").tolist(),
            "up": bit("upp").tolist(), "dna": bit("dnap").tolist(), "upa": bit("upap").tolist(),
            "vctrl_reset_v": res.scalar("vrst"), "i_supply_a": -res.scalar("iavg"), "wall_s": res.wall_s}
