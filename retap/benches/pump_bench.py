"""Charge-pump benches: up/down current match over vctrl, compliance, and the charge-sharing
kick with and without the follower's control.

Match: the pump drives a source that holds vctrl; each switch state is a DC sweep of vctrl.
Compliance: the vctrl range over which up and down currents both stay within 10 % of their
mid-range value and match within 10 %. Kick: vctrl on the real filter capacitance, sampled
just before a switch closes and t_win after, minus the pump's own charge I*t_win/C; taken at
two vctrl values, so the switch-node capacitance Cd follows from the slope and the formula
Cd/(C+Cd)*(Vdd-Vcont) is checked against the measured kick at each.
"""
from __future__ import annotations

import numpy as np

from retap.benches import runner
from retap.cells.base import netlist
from retap.cells.pump import N_ACQ, charge_pump
from retap.kits import Corner, Kit
from retap.loop import charge_sharing_step

# vctrl at which the current-starved line locks (line characterisation, `retap characterize
# --cell starved --corners short`, 2026-12-16): the pump's follower must track there.
LOCK_VCTRL = {"sky130": {"tt_nom_27C": 0.929, "ss_low_125C": 0.986, "ff_high_-40C": 0.908},
              "sg13g2": {"tt_nom_27C": 0.558, "ss_low_125C": 0.725, "ff_high_-40C": 0.506}}

# Peak unit current of the pulsed pump (A): Icp (hand analysis: 64 nA sky130, 48 nA sg13g2)
# times T/tp with tp about T/5.
IREF = {"sky130": 320e-9, "sg13g2": 240e-9}
STATES = (
    dict(key="up", up=1, dn=0, upa=0, dna=0), dict(key="dn", up=0, dn=1, upa=0, dna=0),
    dict(key="upacq", up=1, dn=0, upa=1, dna=0), dict(key="dnacq", up=0, dn=1, upa=0, dna=1),
    dict(key="idle", up=0, dn=0, upa=0, dna=0),
)


def dc_currents(kit: Kit, corner: Corner, *, cell=None, iref: float | None = None,
                v_step: float = 0.05, name: str = "pump_dc", **overrides) -> dict:
    """The pump's currents over vctrl in every switch state: the drawn pump (charge_pump with
    `overrides`), or `cell`, a pump Cell with the same pins (a test's damaged copy)."""
    vdd = kit.vdd(corner.supply)
    cell = cell or charge_pump(kit, **overrides)
    v = np.round(np.arange(0.1, vdd - 0.1 + 1e-9, v_step), 4)
    ctx = dict(netlist=netlist(kit, cell), cell=cell.name, iref=iref or IREF[kit.name], states=STATES,
               v_lo=float(v[0]), v_hi=float(v[-1]), v_step=v_step, v_points=[float(x) for x in v])
    res = runner.run(kit, "pump_dc.spice.j2", ctx, corner, name=name, expect=("i0",))
    cur = {st["key"]: np.array([res.points[st["key"]][f"i{k}"] for k in range(v.size)]) for st in STATES}
    # follower error: vfb minus vctrl (the idle switch nodes sit there)
    vfb_err = {st["key"]: np.array([res.points[st["key"]][f"f{k}"] for k in range(v.size)]) - v for st in STATES}
    return {"vctrl": v, "cur": cur, "vfb_err": vfb_err,
            "isup": {st["key"]: -res.points[st["key"]]["isup"] for st in STATES},
            "wall_s": res.wall_s, "vdd": vdd, "shunted": res.shunted}


def match(d: dict, tol: float = 0.10) -> dict:
    """Figures of a dc_currents result."""
    v, c, vdd = d["vctrl"], d["cur"], d["vdd"]
    iu, idn = c["up"], -c["dn"]
    mid = int(np.argmin(abs(v - vdd / 2)))
    ok = (abs(iu / iu[mid] - 1) <= tol) & (abs(idn / idn[mid] - 1) <= tol) & (abs(iu / idn - 1) <= tol)
    # the contiguous stretch around mid-supply
    lo = hi = mid
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < v.size - 1 and ok[hi + 1]:
        hi += 1
    win = slice(lo, hi + 1)
    ratio = iu / idn
    return {"i_up_mid_a": float(iu[mid]), "i_dn_mid_a": float(idn[mid]),
            "ratio_mid": float(ratio[mid]),
            "ratio_worst_in_range": float(ratio[win][np.argmax(abs(ratio[win] - 1))]) if ok[mid] else float("nan"),
            "compliance_v": (float(v[lo]), float(v[hi])) if ok[mid] else (float("nan"), float("nan")),
            "acq_ratio_up": float(c["upacq"][mid] / iu[mid]), "acq_ratio_dn": float(c["dnacq"][mid] / c["dn"][mid]),
            "idle_a": float(c["idle"][mid]), "i_supply_a": float(d["isup"]["idle"]),
            "follower_v": follower_range(d)}


def follower_range(d: dict, tol: float = 0.03) -> tuple:
    """vctrl range around mid-supply where the follower tracks vctrl in every switch state: its
    error stays within tol of the error at mid-supply. A constant offset (tens of mV while the
    acquisition pump dumps into it) only shifts the idle nodes' precharge; outside this range
    the follower leaves its linear region, the idle nodes run to a rail and the kick returns."""
    v, vdd = d["vctrl"], d["vdd"]
    mid = int(np.argmin(abs(v - vdd / 2)))
    ok = np.all([abs(e - e[mid]) <= tol for e in d["vfb_err"].values()], axis=0)
    lo = hi = mid
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < v.size - 1 and ok[hi + 1]:
        hi += 1
    return (float(v[lo]), float(v[hi]))


def kick(kit: Kit, corner: Corner, *, control: bool, c_filter: float, vconts=None, tp: float = 0.5e-9,
         t_win: float = 100e-12, iref: float | None = None, name: str = "pump_kick") -> dict:
    """vctrl step when the up switch (ku) and the down switch (kd) close, pump charge removed."""
    vdd = kit.vdd(corner.supply)
    vconts = vconts or [round(0.5 * vdd, 3), round(0.7 * vdd, 3)]
    cell = charge_pump(kit, control=control)
    ctx = dict(netlist=netlist(kit, cell), cell=cell.name, iref=iref or IREF[kit.name], c_filter=c_filter,
               vconts=vconts, t_up=1e-9, t_dn=2.5e-9, tp=tp, t_edge=20e-12, t_win=t_win,
               tstep="1p", tstop="3.5e-9", tmax="2p", vcont=vconts[0])
    res = runner.run(kit, "pump_kick.spice.j2", ctx, corner, name=name + ("_cs" if control else "_nocs"),
                     expect=("ku", "kd"))
    i_unit = iref or IREF[kit.name]
    own = i_unit * (t_win - 20e-12 / 2) / c_filter  # pump charge inside the window
    ku = np.array([res.points[str(k)]["ku"] for k in range(len(vconts))]) - own
    kd = np.array([res.points[str(k)]["kd"] for k in range(len(vconts))]) + own
    # kick = Cd/(C+Cd)*(Vdd - Vc): the slope over two vctrl values gives Cd
    vc = np.array(vconts)
    slope = (ku[1] - ku[0]) / (vc[1] - vc[0])  # = -Cd/(C+Cd)
    cd = -slope * c_filter / (1 + slope) if slope < 0 else float("nan")
    formula = [charge_sharing_step(c_filter, cd, vdd, x) if np.isfinite(cd) else float("nan") for x in vc]
    return {"vcont": vc.tolist(), "kick_up_v": ku.tolist(), "kick_dn_v": kd.tolist(), "cd_f": float(cd),
            "formula_v": formula, "own_v": own, "wall_s": res.wall_s}
