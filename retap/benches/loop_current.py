"""Supply current of the loop's control blocks together (detector, pump, start-up sequencer)
at the reference frequency, against the hand analysis' 0.1 mA share of the current budget.

The three cells are wired as in the loop (detector -> sequencer -> pump switches); the line is
a bench source the reference shifted by dt early, so the sequencer counts every cycle (its
busiest state) and the acquisition pump runs. The pump's current reference comes from the bench.
"""
from __future__ import annotations

from retap.benches import runner
from retap.benches.pump_bench import IREF
from retap.cells.base import Cell, Instance, netlist
from retap.cells.pd import phase_detector
from retap.cells.pump import charge_pump
from retap.cells.startup import startup
from retap.kits import Corner, Kit

F_REF_HZ = 160e6
# The hand analysis, "Current ≤ 1.5 mA and core area ≤ 0.02 mm²" (detector, pump, start-up logic).
BUDGET_A = 0.1e-3


def control_blocks(kit: Kit) -> Cell:
    s = ("vdd", "vss")
    sw = ("up", "upb", "dn", "dnb", "upa", "upab", "dna", "dnab")
    inst = (
        Instance("PD", phase_detector(kit), ("ref", "line", "early", "late", *s)),
        Instance("SU", startup(kit), ("ref", "early", "late", "pe", "rstb", "vctrl", *sw, "locked", "lost", *s)),
        Instance("P", charge_pump(kit), ("vctrl", "iref", *sw, *s)),
    )
    return Cell("bench_ctrl", ("ref", "line", "pe", "rstb", "iref", "vctrl", "locked", "lost", *s), (), inst)


def measure(kit: Kit, corner: Corner, *, cycles: int = 6, dt: float = -50e-12, c_filter: float = 2e-12,
            name: str = "loop_current") -> dict:
    """Mean supply current over the cycles after reset (A), with the counter's state as proof
    that the logic switched."""
    period = 1 / F_REF_HZ
    cell = control_blocks(kit)
    tstop = (cycles + 2) * period
    ctx = dict(netlist=netlist(kit, cell), cell=cell.name, iref=IREF[kit.name], period=period, dt=dt,
               t_edge=50e-12, c_filter=c_filter, tstep="20p", tmax="20p", tstop=f"{tstop:.6e}",
               t_from=f"{2 * period:.6e}")
    res = runner.run(kit, "loop_current.spice.j2", ctx, corner, name=name, expect=("iavg",))
    vdd = kit.vdd(corner.supply)
    count = sum(int(res.scalar(f"c{i}") > vdd / 2) << i for i in range(5))
    return {"corner": corner.name, "i_supply_a": -res.scalar("iavg"), "f_hz": F_REF_HZ, "cycles": cycles,
            "count_end": count, "wall_s": res.wall_s}
