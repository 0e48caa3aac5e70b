"""Bang-bang DLL loop equations ("Picosecond TDC Design", "DLL: linear analysis" and
"Bang-Bang DLL Nonlinear Analysis"). SI units throughout: seconds, amperes, farads, volts, s/V.
"""
from __future__ import annotations


def omega_n(t_ref: float, icp: float, c_filter: float, kvcdl: float) -> float:
    """Loop natural frequency wn = Icp*Kvcdl/(T*C), rad/s."""
    return icp * kvcdl / (t_ref * c_filter)


def tau(t_ref: float, icp: float, c_filter: float, kvcdl: float) -> float:
    """Loop time constant 1/wn, s."""
    return 1.0 / omega_n(t_ref, icp, c_filter, kvcdl)


def tracking_slope(icp: float, c_filter: float, kvcdl: float) -> float:
    """|dD/dt| = Kvcdl*Icp/C, seconds of delay per second: how fast the line follows a step."""
    return kvcdl * icp / c_filter


def jitter_pp(t_ref: float, icp: float, c_filter: float, kvcdl: float) -> float:
    """Minimum peak-to-peak bang-bang tracking jitter Jpp = 4*Kvcdl*Icp*T/C, s.

    Four slopes per period because the detector's decision is often held two cycles
    to either side (pump imbalance, noise)."""
    return 4.0 * tracking_slope(icp, c_filter, kvcdl) * t_ref


def charge_sharing_step(c_filter: float, cd: float, vdd: float, vcont: float) -> float:
    """Control-voltage jump when a pump switch closes onto a node precharged to vdd:
    Cd/(C+Cd)*(Vdd-Vcont), V."""
    return cd / (c_filter + cd) * (vdd - vcont)


def period_step_relocks(t_initial: float, t_final: float) -> bool:
    """A DFF detector regains lock only for 2/3*T < T' < 2*T; outside it reads the wrong
    edge and drives the delay the wrong way."""
    return (2.0 / 3.0) * t_initial < t_final < 2.0 * t_initial


def c_for_jitter(t_ref: float, icp: float, kvcdl: float, jpp_max: float) -> float:
    """Smallest C that keeps Jpp <= jpp_max (inverse of jitter_pp)."""
    return 4.0 * kvcdl * icp * t_ref / jpp_max


def acquisition_time(delay_span: float, icp: float, c_filter: float, kvcdl: float) -> float:
    """Time to ramp the line's delay across delay_span at the tracking slope, s."""
    return delay_span / tracking_slope(icp, c_filter, kvcdl)
