"""Cycle-by-cycle behavioural model of the bang-bang DLL, calibrated from characterisation.

Why: a transistor-level lock transient of the extracted core costs minutes to hours per corner;
corners x seeds x period steps need something a thousand times faster. The model keeps what
decides the table: the line's delay-vs-vctrl curve at the corner (measured), the DFF detector
sampling a 50 % reference (so the 2/3 T..2 T period-step limits come out, not in), pump up/down
currents, charge-sharing kicks, leakage, detector offset and edge noise, and the start-up
sequence (minimum delay, forced ramp until 32 consecutive early decisions, then the detector).

Sign convention: raising vctrl shortens the line (every cell here). "Early" means the line's
edge arrived before the next reference edge (the line is too fast: the delay must grow).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from retap.errors import InputError

EARLY_TO_HAND_OVER = 32


@dataclass
class LineModel:
    """Whole-line delay (32 taps) versus vctrl at one corner, from characterisation points."""

    vctrl_v: np.ndarray
    delay_s: np.ndarray  # delay of the 32-tap line, s, decreasing with vctrl
    vmin: float = 0.0
    vmax: float = 1.8

    def __post_init__(self):
        v, d = np.asarray(self.vctrl_v, float), np.asarray(self.delay_s, float)
        if v.size < 2 or v.size != d.size:
            raise InputError("line model", "needs >= 2 (vctrl, delay) points of equal count", "arrays")
        order = np.argsort(v)
        self.vctrl_v, self.delay_s = v[order], d[order]

    def delay(self, v: float) -> float:
        return float(np.interp(v, self.vctrl_v, self.delay_s))

    def kvcdl(self, v: float, dv: float = 1e-3) -> float:
        """|dD/dvctrl| of the line at v, s/V."""
        return abs(self.delay(v + dv) - self.delay(v - dv)) / (2 * dv)

    def vctrl_for(self, delay: float) -> float | None:
        d = self.delay_s[::-1]
        if not d[0] <= delay <= d[-1]:
            return None
        return float(np.interp(delay, d, self.vctrl_v[::-1]))

    @classmethod
    def linear(cls, d_min: float, d_max: float, vmin: float, vmax: float) -> "LineModel":
        return cls(np.array([vmin, vmax]), np.array([d_max, d_min]), vmin, vmax)


@dataclass
class LoopParams:
    c_filter_f: float
    icp_a: float
    icp_acq_a: float
    vdd_v: float
    t_ref_s: float
    c_switch_f: float = 0.0  # pump switch-node capacitance (charge-sharing kick)
    charge_sharing_control: bool = True  # a follower holds the switch node at vctrl
    leak_a: float = 0.0  # net leakage onto vctrl (positive charges it)
    pd_offset_s: float = 0.0  # detector offset (line path minus reference path)
    edge_noise_s: float = 0.0  # rms noise on the sampled time difference
    seed: int = 1
    # Measured pump (optional): pump_curve(v, grow, acquisition) -> mean current into the
    # filter over a cycle, A, signed (+ charges vctrl), from the pump's own characterisation
    # (retap.benches.core_bench.calibrated_loop). Replaces icp_a/icp_acq_a when given.
    pump_curve: object = None


@dataclass
class Trace:
    t_s: np.ndarray
    delay_s: np.ndarray
    t_ref_s: np.ndarray
    vctrl_v: np.ndarray
    decision: np.ndarray  # +1 early, -1 late
    phase: np.ndarray  # 0 forced ramp, 1 detector + acquisition pump, 2 detector + Icp
    figures: dict = field(default_factory=dict)


def _early(delay: float, period: float, offset: float, noise: float) -> bool:
    """The DFF samples the line output (the reference delayed by `delay`, 50 % duty) at the
    next reference edge: high, i.e. 'early', when less than half a period has passed since
    the delayed rising edge."""
    x = (period - (delay + offset + noise)) % period
    return x < period / 2


def simulate(line: LineModel, p: LoopParams, *, cycles: int, periods=None, v_start=None) -> Trace:
    """Run `cycles` reference cycles. `periods` (array, s) sets the reference period per cycle
    for period-step benches; default p.t_ref_s throughout."""
    rng = np.random.default_rng(p.seed)
    per = np.full(cycles, p.t_ref_s) if periods is None else np.asarray(periods, float)
    if per.size != cycles:
        raise InputError("periods", f"has {per.size} entries for {cycles} cycles", "one period per cycle")
    v = line.vmax if v_start is None else v_start  # start-up: minimum delay
    phase, run_early = 0, 0
    out_d, out_v, out_dec, out_ph = (np.empty(cycles) for _ in range(4))
    for n in range(cycles):
        d = line.delay(v)
        early = _early(d, per[n], p.pd_offset_s, rng.normal(0, p.edge_noise_s) if p.edge_noise_s else 0.0)
        out_d[n], out_v[n], out_dec[n], out_ph[n] = d, v, 1 if early else -1, phase
        if phase == 0:
            run_early = run_early + 1 if early else 0
            grow = True  # forced: the delay grows whatever the detector says
            if run_early >= EARLY_TO_HAND_OVER:
                phase = 1
        else:
            grow = early
            if phase == 1 and not early:
                phase = 2  # first reversal: the lock point is crossed, drop to the fine pump
        if p.pump_curve is not None:
            i = p.pump_curve(v, grow, phase < 2)
        else:
            icp = p.icp_acq_a if phase < 2 else p.icp_a
            # growing the delay means pulling vctrl down (dn current), shrinking it pushing up
            i = -icp if grow else icp
        dv = i * per[n] / p.c_filter_f
        if p.c_switch_f and not p.charge_sharing_control:
            # the switch node rests at a rail and is dumped onto the filter when it closes
            rail = 0.0 if grow else p.vdd_v
            dv += p.c_switch_f / (p.c_filter_f + p.c_switch_f) * (rail - v)
        dv += p.leak_a * per[n] / p.c_filter_f
        v = min(max(v + dv, line.vmin), line.vmax)
    t = np.concatenate([[0.0], np.cumsum(per)[:-1]])
    tr = Trace(t, out_d, per, out_v, out_dec, out_ph)
    tr.figures = figures(tr)
    return tr


def figures(tr: Trace, *, settle_window: int = 256, lock_band_s: float = 10e-12) -> dict:
    """Lock time, static phase error and peak-to-peak tracking jitter of a trace.

    Locked from the first cycle after which |delay - period| stays inside lock_band_s to the
    end; figures over the last settle_window cycles."""
    err = tr.delay_s - tr.t_ref_s
    outside = np.nonzero(np.abs(err) > lock_band_s)[0]
    locked = outside.size == 0 or outside[-1] < err.size - settle_window
    first = 0 if outside.size == 0 else outside[-1] + 1
    tail = err[-settle_window:]
    dec = tr.decision[-settle_window:]
    return {
        "locked": bool(locked),
        "lock_time_s": float(tr.t_s[first]) if locked else float("nan"),
        "static_phase_error_s": float(abs(tail.mean())),
        "jitter_pp_s": float(tail.max() - tail.min()),
        "early_fraction": float((dec > 0).mean()),  # 0.5 when the pump is balanced
        "vctrl_v": float(tr.vctrl_v[-1]),
    }


def period_step(line: LineModel, p: LoopParams, ratio: float, *, cycles_before: int, cycles_after: int,
                lock_band_s: float = 10e-12) -> dict:
    """Lock, then step the reference period by `ratio`; report whether lock is regained."""
    per = np.concatenate([np.full(cycles_before, p.t_ref_s), np.full(cycles_after, p.t_ref_s * ratio)])
    tr = simulate(line, p, cycles=per.size, periods=per)
    after = Trace(tr.t_s[cycles_before:], tr.delay_s[cycles_before:], tr.t_ref_s[cycles_before:],
                  tr.vctrl_v[cycles_before:], tr.decision[cycles_before:], tr.phase[cycles_before:])
    f = figures(after, lock_band_s=lock_band_s)
    # reachable: the new period lies inside the line's range at this corner
    reachable = line.delay_s.min() <= p.t_ref_s * ratio <= line.delay_s.max()
    return {"ratio": ratio, "relocked": f["locked"], "reachable": bool(reachable),
            "relock_time_s": f["lock_time_s"] - after.t_s[0] if f["locked"] else float("nan"),
            "final_error_s": float(after.delay_s[-1] - after.t_ref_s[-1])}
