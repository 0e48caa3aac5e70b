"""Code-density test ("Picosecond TDC Design", slide "Code Density Test"): uniformly distributed
hits over one period, binned by the locked line's tap and sub-tap edges; DNL and INL in LSB.

Edges come from measured tap delays (schematic or extracted line) and sub-tap fractions of
the interpolator; the loop closes the line on one period, so the edges are scaled to T.
"""
from __future__ import annotations

import numpy as np

from retap.errors import InputError


def edges(tap_delays_s, subtap_fractions=(0.0, 0.25, 0.5, 0.75), t_ref_s=None) -> np.ndarray:
    """Bin edges (s) of the locked line: for tap k of delay d_k, sub-tap edges at
    start_k + f_j*d_k. The loop scales the whole line to one period."""
    d = np.asarray(tap_delays_s, float)
    if d.ndim != 1 or d.size < 2 or np.any(d <= 0):
        raise InputError("tap_delays_s", "needs >= 2 positive tap delays", "positive seconds")
    f = np.asarray(subtap_fractions, float)
    if f[0] != 0 or np.any(np.diff(f) <= 0) or f[-1] >= 1:
        raise InputError("subtap_fractions", f"{list(f)} not increasing from 0 below 1", "e.g. 0, .25, .5, .75")
    if t_ref_s is not None:
        d = d * (t_ref_s / d.sum())
    start = np.concatenate([[0.0], np.cumsum(d)[:-1]])
    return (start[:, None] + f[None, :] * d[:, None]).ravel()


def code_density(bin_edges_s, t_ref_s: float, hits: int, seed: int = 1) -> dict:
    """Histogram `hits` uniform arrival times over [0, T) into the bins; DNL/INL in LSB."""
    e = np.asarray(bin_edges_s, float)
    rng = np.random.default_rng(seed)
    t = rng.uniform(0.0, t_ref_s, hits)
    codes = np.searchsorted(e, t, side="right") - 1
    counts = np.bincount(codes, minlength=e.size).astype(float)
    dnl = counts / counts.mean() - 1.0
    inl = np.cumsum(dnl) - dnl / 2.0  # at the bin centres
    return {"counts": counts, "dnl": dnl, "inl": inl,
            "dnl_max_lsb": float(np.max(np.abs(dnl))), "inl_max_lsb": float(np.max(np.abs(inl))),
            "dnl_rms_lsb": float(np.sqrt(np.mean(dnl**2)))}


def tap_dnl(tap_delays_s) -> np.ndarray:
    """DNL of each tap in taps: delay / mean - 1 (what the spec's tap_dnl_rms row uses)."""
    d = np.asarray(tap_delays_s, float)
    return d / d.mean() - 1.0


def tap_dnl_rms_worst(tap_delays_by_seed) -> float:
    """Rms over seeds per tap, worst tap (spec row tap_dnl_rms)."""
    dnl = np.array([tap_dnl(d) for d in tap_delays_by_seed])
    return float(np.sqrt(np.mean(dnl**2, axis=0)).max())


def plot(result: dict, path, title: str = "") -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    n = np.arange(result["dnl"].size)
    ax[0].bar(n, result["dnl"], width=1.0)
    ax[0].set_ylabel("DNL (LSB)")
    ax[1].plot(n, result["inl"], ".-")
    ax[1].set_ylabel("INL (LSB)")
    ax[1].set_xlabel("code (48.8 ps bins)")
    if title:
        ax[0].set_title(title)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
