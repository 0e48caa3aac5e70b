"""Filter and pump choice: the jitter / filter-area / lock-time triangle.

The bang-bang dither Jpp = 4*Kvcdl*Icp*T/C fixes the ratio Icp/C; the MiM density turns C
into area; the tracking slope Kvcdl*Icp/C then fixes how long the start-up ramp takes. When
one pump current cannot meet jitter and lock time together, the start-up ramp runs on a
stronger acquisition pump ("Picosecond TDC Design", slide "Tracking jitter", trade-offs: 'a
large Icp during lock-acquisition') and the detector-driven loop keeps the small one.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

from retap.errors import InputError
from retap.kits import Kit
from retap.loop.equations import acquisition_time, c_for_jitter, jitter_pp, tau

# Share of the peak-to-peak jitter limit given to the bang-bang dither; the rest is left
# to thermal, supply and substrate noise, which "Picosecond TDC Design", slide "Bang-Bang
# Tracking Jitter", says are likely to dominate.
DITHER_SHARE = 0.5
# Start-up must finish inside this share of the lock-time limit; the rest covers the
# 32-decision hand-over and the detector-driven settling.
ACQUISITION_SHARE = 0.5
# Capacitor plate side is drawn on this grid (um).
GRID_UM = 0.01


@dataclass
class FilterDesign:
    kit: str
    t_ref_s: float
    kvcdl_s_per_v: float
    icp_a: float
    c_filter_f: float
    c_min_f: float
    mim_device: str
    mim_units: int
    mim_side_um: float
    area_um2: float
    jpp_s: float
    tau_s: float
    delay_span_s: float
    lock_time_fine_s: float
    icp_acq_a: float
    lock_time_s: float
    scheme: str

    def as_dict(self) -> dict:
        return asdict(self)


def mim_array(kit: Kit, c_min: float, max_side: float | None = None) -> tuple[int, float, float]:
    """Smallest array of equal square MiM plates of the kit's device holding >= c_min.

    Returns (units, side_um, capacitance_f). Plates stay inside the device's side limits,
    and no larger than max_side (um) when a floor plan asks for smaller plates."""
    dens = kit.mim["density_f_per_um2"]
    smax, smin = kit.mim["max_side_um"], kit.mim["min_side_um"]
    if max_side is not None:
        smax = max(smin, min(smax, max_side))
    area = c_min / dens
    units = max(1, math.ceil(area / smax**2))
    side = math.sqrt(area / units)
    side = max(smin, math.ceil(side / GRID_UM - 1e-9) * GRID_UM)
    return units, round(side, 4), units * side * side * dens


def design_filter(kit: Kit, kvcdl: float, icp: float, *, t_ref: float, jpp_max: float,
                  lock_max: float, delay_span: float, dither_share: float = DITHER_SHARE,
                  acquisition_share: float = ACQUISITION_SHARE, vctrl_span: float | None = None) -> FilterDesign:
    """Smallest MiM filter capacitor that meets the jitter limit with this pump, and the
    acquisition current that meets the lock-time limit from the start-up delay.

    Args:
        kit: the kit whose MiM device and density are used.
        kvcdl: line gain at the lock point, s/V (magnitude).
        icp: pump current of the detector-driven loop, A (on for the whole period, as in
            the documents' Jpp; a pulsed pump of width tp acts as icp*tp/T).
        t_ref: reference period, s.
        jpp_max: peak-to-peak tracking-jitter limit, s.
        lock_max: lock-time limit, s.
        delay_span: delay the start-up must ramp through, from the line's minimum delay
            to one period, s.
        vctrl_span: control-voltage swing of that ramp, V, when known from a measured
            curve. A real line is far from linear (flat near its minimum delay), so the ramp
            time is vctrl_span*C/Icp rather than delay_span/(Kvcdl*Icp/C).
    """
    for name, v in (("kvcdl", kvcdl), ("icp", icp), ("t_ref", t_ref), ("jpp_max", jpp_max),
                    ("lock_max", lock_max)):
        if not (v > 0 and math.isfinite(v)):
            raise InputError(name, f"must be a positive number, got {v!r}", "> 0")
    if delay_span < 0:
        raise InputError("delay_span", f"must be >= 0, got {delay_span!r}", ">= 0")
    c_min = c_for_jitter(t_ref, icp, kvcdl, dither_share * jpp_max)
    units, side, c = mim_array(kit, c_min)
    def ramp(i: float) -> float:
        if vctrl_span is not None:
            return vctrl_span * c / i
        return acquisition_time(delay_span, i, c, kvcdl) if delay_span else 0.0

    t_fine = ramp(icp)
    budget = acquisition_share * lock_max
    if t_fine <= budget:
        icp_acq, t_lock, scheme = icp, t_fine, "single pump: detector-driven loop meets lock time"
    else:
        # Round the acquisition pump up to a whole multiple of Icp: it is built as
        # parallel copies of the pump's unit cell, so its ratio is matched.
        ratio = math.ceil(t_fine / budget)
        icp_acq = ratio * icp
        t_lock = ramp(icp_acq)
        scheme = (f"acquisition pump {ratio}x Icp from start-up (forced ramp until 32 consecutive "
                  f"early decisions, then detector-driven) until the detector's first reversal, then Icp")
    return FilterDesign(kit=kit.name, t_ref_s=t_ref, kvcdl_s_per_v=kvcdl, icp_a=icp, c_filter_f=c,
                        c_min_f=c_min, mim_device=kit.mim["device"], mim_units=units,
                        mim_side_um=side, area_um2=c / kit.mim["density_f_per_um2"],
                        jpp_s=jitter_pp(t_ref, icp, c, kvcdl), tau_s=tau(t_ref, icp, c, kvcdl),
                        delay_span_s=delay_span, lock_time_fine_s=t_fine, icp_acq_a=icp_acq,
                        lock_time_s=t_lock, scheme=scheme)


def icp_for_area(kit: Kit, kvcdl: float, area_um2: float, *, t_ref: float, jpp_max: float,
                 dither_share: float = DITHER_SHARE) -> float:
    """Largest pump current whose jitter-limited capacitor fits in area_um2 (A)."""
    c = area_um2 * kit.mim["density_f_per_um2"]
    return dither_share * jpp_max * c / (4.0 * kvcdl * t_ref)
