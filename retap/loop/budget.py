"""The loop budget from the line's measured figures (issue 28): filter capacitor, fine pump
current and acquisition ratio chosen together, per corner, from the line's Kvcdl at its lock
point and the control-voltage span the start-up ramp crosses.

Why a budget of its own beside ``design.design_filter``: that one takes one Kvcdl and one delay
span. A line with the vi control law (retap.cells.starved) has a gentle, corner-dependent Kvcdl
and a flat top end, so the two limits bite at different corners:

- the dither Jpp = 4·Kvcdl·Icp·T/C (four slopes a period) is largest at the *steepest* corner:
  it fixes the ratio Icp/C <= Jpp_max / (4·Kvcdl_max·T);
- the start-up ramp runs vctrl from where the sequencer leaves it (vdd: minimum delay) down to
  the lock point at N·Icp/C volts a second, so it lasts (v_start - v_lock)·C/(N·Icp). The
  corner with the longest span, not the flattest gain, sets N; the flattest corner is where a
  delay error takes the most vctrl, reported beside it.

With Icp/C at its jitter limit the ramp needs N >= span_max·4·Kvcdl_max·T / (Jpp_max·share·
lock_max): the choice of C itself is then free, and is made by the pump: the smallest C whose
fine current is at least ``icp_min_a`` (leakage and matching of a pump of tens of nA), rounded up
to the kit's MiM array (retap.loop.design.mim_array), which only lowers Jpp. The current row
counts the line at its lock point (bias included), the pump's acquisition current and its
follower, and what the caller says the rest of the core draws; the area row the filter's plate
beyond what it may lie over, plus the rest. SI units throughout.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

from retap.errors import InputError
from retap.kits import Kit
from retap.loop.design import ACQUISITION_SHARE, mim_array
from retap.loop.equations import jitter_pp

ICP_MIN_A = 40e-9  # the fine pump's least current: its long-channel switches leak ~1 nA at 125 C


@dataclass(frozen=True)
class LineCorner:
    """One corner of the measured line."""
    corner: str
    kvcdl_s_per_v: float  # |dD/dvctrl| of the 32-tap line at its lock point
    v_lock_v: float
    v_start_v: float  # where the start-up leaves vctrl (the line's minimum delay)
    current_a: float  # the line's supply current at its lock point, bias included


@dataclass
class Budget:
    kit: str
    t_ref_s: float
    jpp_max_s: float
    lock_max_s: float
    acquisition_share: float
    steepest: str
    flattest: str
    kvcdl_max_s_per_v: float
    kvcdl_min_s_per_v: float
    kvcdl_spread: float
    ratio_max_a_per_f: float  # largest Icp/C that keeps Jpp at the steepest corner
    c_filter_f: float
    mim_units: int
    mim_side_um: float
    filter_area_um2: float
    icp_a: float
    n_acq: int
    icp_acq_a: float
    per_corner: dict = field(default_factory=dict)  # corner -> jpp_s, span_v, ramp_s, current_a
    jpp_worst_s: float = 0.0
    ramp_worst_s: float = 0.0
    current_worst_a: float = 0.0
    area_um2: float = 0.0
    meets: dict = field(default_factory=dict)  # row -> bool

    def as_dict(self) -> dict:
        return asdict(self)


def _positive(**kw):
    for name, v in kw.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise InputError(name, f"must be a positive number, got {v!r}", "> 0")


def steepest_and_flattest(corners) -> tuple:
    """(steepest, flattest) LineCorner by Kvcdl at lock; refuses an empty list."""
    corners = list(corners)
    if not corners:
        raise InputError("corners", "no corner of the line", "at least one LineCorner")
    return (max(corners, key=lambda c: c.kvcdl_s_per_v), min(corners, key=lambda c: c.kvcdl_s_per_v))


def loop_budget(kit: Kit, corners, *, t_ref_s: float, jpp_max_s: float, lock_max_s: float, icp_min_a: float,
                current_max_a: float, area_max_um2: float, other_current_a: float = 0.0,
                other_area_um2: float = 0.0, filter_over_um2: float = 0.0, follower_mult: float = 0.0,
                acquisition_share: float = ACQUISITION_SHARE) -> Budget:
    """C, Icp and the acquisition ratio N from the measured corners (module docstring).

    follower_mult: the pump's follower tail current in units of Icp (counted in the current
    row); other_current_a / other_area_um2: what the rest of the core draws and covers;
    filter_over_um2: how much of that the filter may lie over (the MiM plates over the logic
    rows): only the filter's plate beyond it adds to the area."""
    corners = list(corners)
    _positive(t_ref_s=t_ref_s, jpp_max_s=jpp_max_s, lock_max_s=lock_max_s, icp_min_a=icp_min_a,
              current_max_a=current_max_a, area_max_um2=area_max_um2, acquisition_share=acquisition_share)
    for c in corners:
        _positive(**{f"{c.corner}.kvcdl_s_per_v": c.kvcdl_s_per_v, f"{c.corner}.current_a": c.current_a})
        if not c.v_start_v >= c.v_lock_v:
            raise InputError(f"{c.corner}.v_start_v", f"{c.v_start_v} below the lock point {c.v_lock_v}",
                             "the start-up leaves vctrl at the line's minimum delay, above the lock point")
    steep, flat = steepest_and_flattest(corners)
    ratio = jpp_max_s / (4.0 * steep.kvcdl_s_per_v * t_ref_s)  # Icp/C, A/F
    units, side, c_filter = mim_array(kit, icp_min_a / ratio)
    icp = ratio * c_filter  # the largest fine current this C allows (>= icp_min_a)
    budget_s = acquisition_share * lock_max_s
    span_max = max(c.v_start_v - c.v_lock_v for c in corners)
    n_acq = max(1, math.ceil(span_max * c_filter / (icp * budget_s) - 1e-9))
    per = {}
    for c in corners:
        span = c.v_start_v - c.v_lock_v
        cur = c.current_a + n_acq * icp + follower_mult * icp + other_current_a
        per[c.corner] = {"jpp_s": jitter_pp(t_ref_s, icp, c_filter, c.kvcdl_s_per_v), "span_v": span,
                         "ramp_s": span * c_filter / (n_acq * icp), "ramp_fine_only_s": span * c_filter / icp,
                         "current_a": cur, "kvcdl_s_per_v": c.kvcdl_s_per_v}
    b = Budget(kit=kit.name, t_ref_s=t_ref_s, jpp_max_s=jpp_max_s, lock_max_s=lock_max_s,
               acquisition_share=acquisition_share, steepest=steep.corner, flattest=flat.corner,
               kvcdl_max_s_per_v=steep.kvcdl_s_per_v, kvcdl_min_s_per_v=flat.kvcdl_s_per_v,
               kvcdl_spread=steep.kvcdl_s_per_v / flat.kvcdl_s_per_v, ratio_max_a_per_f=ratio,
               c_filter_f=c_filter, mim_units=units, mim_side_um=side,
               filter_area_um2=c_filter / kit.mim["density_f_per_um2"], icp_a=icp, n_acq=n_acq,
               icp_acq_a=n_acq * icp, per_corner=per)
    b.jpp_worst_s = max(p["jpp_s"] for p in per.values())
    b.ramp_worst_s = max(p["ramp_s"] for p in per.values())
    b.current_worst_a = max(p["current_a"] for p in per.values())
    b.area_um2 = other_area_um2 + max(0.0, b.filter_area_um2 - filter_over_um2)
    b.meets = {"tracking_jitter_pp": b.jpp_worst_s <= jpp_max_s * (1 + 1e-9),
               "lock_time": b.ramp_worst_s <= budget_s * (1 + 1e-9),
               "current": b.current_worst_a <= current_max_a,
               "core_area": b.area_um2 <= area_max_um2}
    return b
