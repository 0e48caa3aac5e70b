"""Closed-loop transistor-level benches of the whole core (schematic netlist of ``core(kit)``).

One deck (``core_tran.spice.j2``) serves every bench: the core with ideal sources only (supply,
pump current reference, reference clock, pump pulse, reset), a transient, and a binary .raw of
the few nodes the figures need (reference, tap 0, line output, detector's early output, lock
flags, vctrl, supply current). Everything per cycle is read from that file with numpy:

* delay_k  = lout edge k - tap 0 edge k (the 32 stages the loop locks to one period)
* error_k  = lout edge k - tap 0 edge k+1 (what the detector compares: the phase error)
* tap_k    = (lout edge k - t0 edge k) / 32 (the mean tap delay of the 32 active stages)
* early/locked/lost read 0.3 T after reference edge k+1 (the detector's decision on error_k,
  before the pump pulse).

Lock time and static phase error come from ``behavioural.figures`` applied to this trace, so
the transistor-level and behavioural numbers share one definition.

Benches that start near lock pre-charge vctrl with ``.ic`` (a short reset pulse clears the
sequencer without pulling vctrl far): they say so in their result (``precharged_v``).

Cost: the line dominates (every stage switches every cycle); ``tstep`` caps the internal
step, ``reltol`` sets its accuracy; each deck runs single-threaded (.spiceinit).
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from retap.benches import runner
from retap.benches.pump_bench import IREF
from retap.cells.base import netlist
from retap.cells.core import core
from retap.errors import SimulationError
from retap.kits import Corner, Kit
from retap.loop.behavioural import Trace, figures

F_REF_HZ = 160e6
T_REF_S = 1.0 / F_REF_HZ
N_TAPS = 32
T_EDGE_S = 50e-12
PE_START, PE_WIDTH = 0.3, 0.2  # pump pulse: from 0.3 T to 0.5 T after each reference edge
SAMPLE_AT = 0.3  # decision and flags read 0.3 T after the edge (just as the pump starts)
C_SUB_F = 2e-15  # the load of each sub-tap output, as in the line characterisation
# Accuracy/speed settings (measured in `make bench-speed`): 20 ps cap on the step with reltol
# 1e-4 was within about 1 % of a 2 ps step on the line alone (toolchain notes).
# No rshunt (a shunt on every node is not the circuit): the schematic core's operating point
# converged without it on both kits at the three short corners, a level at 0.5 vdd and a cold
# start, but for SG13G2's cold start at ff/high/-40 C ("Transient op failed"; issue 27). Such a
# deck is retried with it by the runner, and its figures are qualified (runner.shunt_marked).
OPTIONS = "reltol=1e-4 method=gear"
FAST_OPTIONS = "reltol=1e-3 method=gear"
TSTEP = "20p"
# sequencer registers (retap.cells.startup) in the locked state: handed over (h), first
# reversal seen (f), not lost (lq), run counter and previous decision cleared
PRESET_LOCKED = tuple((q, b) for r, v in (("h", 1), ("f", 1), ("lq", 0), ("p", 0), *((f"c{i}", 0) for i in range(5)))
                      for q, b in ((r, v), (r + "b", 1 - v)))
PROBES = ("v(ref)", "v(xcore.tap0)", "v(xcore.lout)", "v(xcore.early)", "v(locked)", "v(lost)",
          "v(vctrl)", "i(vvdd)")


def solver(kit: Kit) -> str:
    """The ngspice solver option the kit's models are known to run with (kit data)."""
    return " klu" if kit.model.get("klu") else ""


def core_cell(kit: Kit, c_filter_f: float | None = None):
    """The core with the default filter, or a MiM array of about c_filter_f (short forms)."""
    if c_filter_f is None:
        return core(kit)
    from retap.cells.core import filter_plates
    units, side, c = filter_plates(kit, c_filter_f)
    return core(kit, design=SimpleNamespace(kit=kit.name, mim_side_um=side, mim_units=units, c_filter_f=c))


def filter_c(cell) -> float:
    return float(cell.params["filter"]["c_f"])


def ref_edges(periods) -> np.ndarray:
    """Rising-edge times (start of each ramp) of a reference with the given periods."""
    return T_FIRST + np.concatenate([[0.0], np.cumsum(periods)])


T_FIRST = 2e-9  # first reference edge; reset is released after it


def _pwl_clock(edges: np.ndarray, periods: np.ndarray, vdd: float, *, start: float, width: float) -> list:
    """A 0/vdd pulse train: high from start*T_k to (start+width)*T_k after each edge."""
    pts = [("0", "0")]
    for t, p in zip(edges[:-1], periods):
        a, b = t + start * p, t + (start + width) * p
        pts += [(f"{a:.6e}", "0"), (f"{a + T_EDGE_S:.6e}", f"{vdd}"), (f"{b:.6e}", f"{vdd}"),
                (f"{b + T_EDGE_S:.6e}", "0")]
    return pts


@dataclass
class CoreRun:
    kit: str
    corner: str
    c_filter_f: float
    iref_a: float
    ref_t: np.ndarray  # reference edges (crossings), s
    lout_t: np.ndarray
    t0_t: np.ndarray
    early: np.ndarray  # per cycle k: decision on error_k (True early)
    locked: np.ndarray
    lost: np.ndarray
    vctrl: np.ndarray
    t_release: float
    i_supply_a: float
    sim_s: float
    wall_s: float
    analysis_s: float
    extra: dict = field(default_factory=dict)
    shunted: bool = False  # the deck had rshunt (runner.Result.shunted): its figures are qualified

    @property
    def n(self) -> int:
        return min(self.lout_t.size, self.ref_t.size - 1, self.t0_t.size - 1)

    @property
    def delay(self) -> np.ndarray:
        return self.lout_t[: self.n] - self.t0_t[: self.n]

    @property
    def error(self) -> np.ndarray:
        return self.lout_t[: self.n] - self.t0_t[1: self.n + 1]

    @property
    def period(self) -> np.ndarray:
        return np.diff(self.ref_t)[: self.n]

    @property
    def tap(self) -> np.ndarray:
        m = min(self.n, self.t0_t.size)
        return (self.lout_t[:m] - self.t0_t[:m]) / N_TAPS

    @property
    def speed_ns_per_s(self) -> float:
        return self.sim_s * 1e9 / self.wall_s

    def trace(self, first: int = 0) -> Trace:
        """Cycles from `first` on, timed from reset release, in the behavioural model's form."""
        n = self.n
        dec = np.where(self.early[:n], 1, -1)
        t = self.ref_t[:n] - self.t_release
        return Trace(t[first:], self.delay[first:], self.period[first:], self.vctrl[:n][first:], dec[first:],
                     np.zeros(n - first))


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Rising crossings of level, linearly interpolated."""
    a, b = v[:-1] < level, v[1:] >= level
    k = np.nonzero(a & b)[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def read_raw(path: Path) -> dict:
    """A real, binary ngspice .raw (one plot) as {name: array}; v(x) is named x.

    The data must be exactly the header's points times its variables: a file cut short (fewer
    points, a record cut in the middle), an empty one or one with more after its plot fails."""
    data = Path(path).read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        raise SimulationError(str(path), "-", f"not a binary raw file ({len(data)} bytes, no 'Binary:' line)")
    head = data[:k].decode("latin-1").splitlines()
    try:
        nvar = int(next(ln for ln in head if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in head if ln.startswith("No. Points:")).split(":")[1])
        i = head.index("Variables:")
        names = [ln.split()[1].lower() for ln in head[i + 1: i + 1 + nvar]]
    except (StopIteration, ValueError, IndexError) as exc:
        raise SimulationError(str(path), "-", f"raw file header unreadable: {exc!r}") from None
    if not any(ln.startswith("Flags:") and "real" in ln for ln in head):
        raise SimulationError(str(path), "-", "expected a real (not complex) raw file")
    if nvar < 1 or len(names) != nvar or "time" not in names:
        raise SimulationError(str(path), "-", f"raw file names {len(names)} of {nvar} variables, time among them: "
                              f"{names[:4]}")
    body = len(data) - (k + len(b"Binary:\n"))
    if npts < 1:
        raise SimulationError(str(path), "-", "raw file has no points")
    if body != npts * nvar * 8:
        raise SimulationError(str(path), "-", f"raw file holds {body} bytes of data, its header says {npts} points "
                              f"of {nvar} variables ({npts * nvar * 8} bytes): truncated or garbled")
    arr = np.frombuffer(data, dtype="<f8", offset=k + len(b"Binary:\n")).reshape(npts, nvar)
    out = {}
    for j, n in enumerate(names):
        n = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        out[n] = arr[:, j].copy()
    out["time"] = np.abs(out["time"])
    return out


def _at(t: np.ndarray, v: np.ndarray, when: np.ndarray) -> np.ndarray:
    return np.interp(when, t, v)


def with_ports(text: str, name: str, pins) -> str:
    """An extracted netlist whose one flat subcircuit `name` has its .subckt line rewritten to
    the order `pins` (Magic orders ports its own way; a bench's instance line follows the
    schematic's); its ports must be the pins, in any order and case."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise SimulationError(name, "-", f"the extracted netlist has no .subckt {name}")
    ports = m.group(1).replace("\n+", " ").split()
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in pins):
        extra = sorted(set(map(str.lower, ports)) ^ set(map(str.lower, pins)))
        raise SimulationError(name, "-", f"extracted pins differ from the schematic's: {extra[:6]}")
    return text[:m.start()] + f".subckt {name} {' '.join(pins)}" + text[m.end():]


def with_extracted_core(text: str, extracted: str, pins) -> str:
    """The core's netlist with its rt_core subcircuit replaced by an extracted one (one flat
    subcircuit named rt_core, its pins the schematic's in any order: with_ports)."""
    extracted = with_ports(extracted, "rt_core", pins)
    m = re.search(r"^\.subckt\s+rt_core\b[^\n]*\n", extracted, re.M | re.I)
    end = re.search(r"^\.ends\b[^\n]*", extracted[m.end():], re.M | re.I)
    body = extracted[m.start(): m.end() + end.start()]
    a, b = _subckt_span(text, "rt_core")
    b = text.index("\n", b) + 1 if "\n" in text[b:] else len(text)
    return text[:a] + body + ".ends rt_core\n" + text[b:]


def register_node(q: str, extracted: bool) -> str:
    """A sequencer register's node in the deck: hierarchical in the schematic, flat (its
    layout label, retap.cells.core.probe_nets) in the extracted core."""
    return f"xcore.su_{q}" if extracted else f"xcore.xsu.{q}"


def run(kit: Kit, corner: Corner, *, cycles: int, c_filter_f: float | None = None, periods=None,
        transform=None, ic_vctrl: float | None = None, supply_step: tuple | None = None,
        tstep: str = TSTEP, options: str = OPTIONS, iref: float | None = None, name: str = "core",
        extra_lines: tuple = (), pump_idle: bool = False, extracted: Path | None = None,
        vctrl_pwl: list | None = None, extra_probes: tuple = (), folder: Path | None = None) -> CoreRun:
    """One closed-loop transient of the core.

    cycles: reference cycles after reset release. periods: per-cycle reference period (s).
    transform: str -> str applied to the generated netlist first (a test's damaged copy). ic_vctrl: start
    near lock (vctrl pre-charged; the reset pulse is shortened so it clears the sequencer
    without pulling vctrl up). supply_step: (t_s, dv_v, t_rise_s) on the supply.
    extracted: an extracted (and reduced) rt_core netlist simulated in place of the schematic
    (retap.benches.postlayout). vctrl_pwl: vctrl driven by the bench, [(t, v), ...] (open
    loop: the pump idles into a held node). extra_probes: more vectors written to core.raw
    (read back from r.extra["raw"]).
    """
    cell = core_cell(kit, c_filter_f)
    vdd = kit.vdd(corner.supply)
    per = np.full(cycles + 3, T_REF_S) if periods is None else np.asarray(periods, float)
    edges = ref_edges(per)
    text = netlist(kit, cell)
    if extracted is not None:
        if c_filter_f is not None:
            raise SimulationError(name, corner.name, "an extracted core has its drawn filter: no c_filter_f")
        text = with_extracted_core(text, Path(extracted).read_text(), cell.pins)
    if transform is not None:
        text = transform(text)
    # a cold start holds reset over one reference edge (the registers reset synchronously);
    # a pre-charged start has no reset (its device would pull vctrl to the rail): the
    # sequencer's registers are preset to the locked state instead
    t_rst = edges[0] + 0.5 * per[0] if (ic_vctrl is None and vctrl_pwl is None) else 0.0
    ic = []
    if vctrl_pwl is not None:
        extra_lines = (*extra_lines, "Vvctrl vctrl 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in vctrl_pwl) + ")")
        pump_idle = True
    if ic_vctrl is not None or vctrl_pwl is not None:
        ic = [(register_node(q, extracted is not None), f"{vdd * b:g}") for q, b in PRESET_LOCKED]
    if ic_vctrl is not None:
        ic = [("vctrl", f"{ic_vctrl:.6g}")] + ic
    supply_pwl = None
    if supply_step is not None:
        ts, dv, tr = supply_step
        supply_pwl = [("0", f"{vdd}"), (f"{ts:.6e}", f"{vdd}"), (f"{ts + tr:.6e}", f"{vdd + dv}")]
    subs = [p for p in cell.pins if p.startswith("sub")]
    nets = " ".join("0" if p == "vss" else p for p in cell.pins)
    tstop = edges[-1]
    ref_pwl = _pwl_clock(edges, per, vdd, start=0.0, width=0.5)
    ctx = dict(title=name, netlist=text, options=options, supply_pwl=supply_pwl, iref=iref or IREF[kit.name],
               ref_pwl=ref_pwl, pe_pwl=[] if pump_idle else _pwl_clock(edges, per, vdd, start=PE_START, width=PE_WIDTH),
               extra_lines=list(extra_lines),
               t_rst=float(f"{t_rst:.6e}"), t_edge=T_EDGE_S, core_nets=nets, core_cell=cell.name, sub_loads=subs,
               c_sub=f"{C_SUB_F:g}", ic=ic, probes=PROBES + tuple(extra_probes), line_only=False, tstep=tstep, tmax=tstep,
               tstop=f"{tstop:.6e}", raw="core.raw")
    folder = runner.sim_folder(kit, corner, name, folder)
    rawp = folder / "core.raw"
    rawp.unlink(missing_ok=True)  # an earlier run's file is never read as this one's
    res = runner.run(kit, "core_tran.spice.j2", ctx, corner, name=name, folder=folder)
    if not rawp.is_file():
        raise SimulationError(name, corner.name, "no core.raw written (transient did not finish)")
    r = analyse(rawp, vdd=vdd, t_rst=t_rst, kit=kit.name, corner=corner.name, c_filter_f=filter_c(cell),
                iref_a=iref or IREF[kit.name], wall_s=res.wall_s)
    r.analysis_s = float(res.values.get("analysis_s", math.nan))
    r.shunted = res.shunted
    r.extra = {"folder": res.folder, "raw": str(rawp), "precharged_v": ic_vctrl,
               "extracted": str(extracted) if extracted else None}
    return r


def analyse(rawp: Path, *, vdd: float, t_rst: float, kit: str, corner: str, c_filter_f: float, iref_a: float,
            wall_s: float = math.nan) -> CoreRun:
    """Per-cycle figures from a core bench's .raw (see the module docstring)."""
    w = read_raw(rawp)
    t = w["time"]
    half = vdd / 2
    ref_t = _crossings(t, w["ref"], half)
    lout_t = _crossings(t, w["xcore.lout"], half)
    t0_t = _crossings(t, w["xcore.tap0"], half)
    n = min(lout_t.size, ref_t.size - 1)
    when = ref_t[1: n + 1] + SAMPLE_AT * np.diff(ref_t)[:n]
    rel = t >= t_rst
    i_sup = -float(np.trapezoid(w["i(vvdd)"][rel], t[rel]) / (t[rel][-1] - t[rel][0])) if rel.sum() > 2 else math.nan
    return CoreRun(kit, corner, c_filter_f, iref_a, ref_t, lout_t, t0_t,
                   _at(t, w["xcore.early"], when) > half, _at(t, w["locked"], when) > half,
                   _at(t, w["lost"], when) > half, _at(t, w["vctrl"], when), t_rst, i_sup, float(t[-1]),
                   wall_s, math.nan)


def without_filter(text: str) -> str:
    """The core with its filter's plates removed (the subcircuit left empty)."""
    a, b = _subckt_span(text, "rt_filter")
    head = text[a:b].splitlines()[0]
    return text[:a] + head + "\n" + text[b:]


def vctrl_capacitance(kit: Kit, corner: Corner, v0: float, *, i_test: float = -2e-6, cycles: int = 4,
                      name: str = "core_cvctrl", **kw) -> dict:
    """Capacitance on vctrl besides the filter (the line's starving gates, the bias branch, the
    pump's switches and follower input), averaged over the line's switching as the loop sees
    it: the core without its filter, the pump idle, a test current into vctrl from v0; C is
    the current over the slope of vctrl. A characterisation of the circuit, no loop closed."""
    r = run(kit, corner, cycles=cycles, ic_vctrl=v0, transform=without_filter, pump_idle=True,
            extra_lines=(f"Itest 0 vctrl {i_test:g}",), name=name, **kw)
    t = r.ref_t[1: r.n + 1] + SAMPLE_AT * np.diff(r.ref_t)[: r.n]
    slope = np.polyfit(t[1:], r.vctrl[1: r.n], 1)[0]
    return {"c_f": float(i_test / slope), "v_from": float(r.vctrl[1]), "v_to": float(r.vctrl[r.n - 1]),
            "wall_s": r.wall_s, "shunted": r.shunted}


def lock_figures(r: CoreRun, *, settle_window: int = 256, lock_band_s: float = 10e-12) -> dict:
    """Lock time (from reset release), static phase error, jitter and tap delay of a cold start.

    Locked: the behavioural definition holds (error inside the band to the end, over at least
    the settle window) and the sequencer's `locked` flag is up at the end."""
    tr = r.trace()
    f = figures(tr, settle_window=settle_window, lock_band_s=lock_band_s)
    err = r.error[-settle_window:]
    tap = r.tap[-settle_window:]
    flag = bool(r.locked[r.n - 1]) and not bool(r.lost[r.n - 1])
    return {"locked": bool(f["locked"] and flag), "locked_flag": flag, "band_locked": bool(f["locked"]),
            "lock_time_s": f["lock_time_s"] if f["locked"] else math.nan,
            "static_phase_error_s": float(abs(err.mean())), "phase_error_mean_s": float(err.mean()),
            "jitter_pp_s": float(err.max() - err.min()), "tap_delay_s": float(tap.mean()),
            "line_delay_s": float(r.delay[-settle_window:].mean()),
            "early_fraction": float(r.early[: r.n][-settle_window:].mean()),
            "vctrl_v": float(r.vctrl[r.n - 1]), "i_supply_a": r.i_supply_a, "cycles": r.n,
            "flag_rise_s": _first_true_time(r, r.locked), "wall_s": r.wall_s,
            "speed_ns_per_s": r.speed_ns_per_s}


def _first_true_time(r: CoreRun, flags: np.ndarray) -> float:
    k = np.nonzero(flags[: r.n])[0]
    return float(r.ref_t[k[0]] - r.t_release) if k.size else math.nan


def cold_start(kit: Kit, corner: Corner, *, cycles: int, c_filter_f: float | None = None,
               settle_window: int = 256, transform=None, name: str = "core_lock", **kw) -> dict:
    t0 = time.monotonic()
    r = run(kit, corner, cycles=cycles, c_filter_f=c_filter_f, transform=transform, name=name, **kw)
    f = lock_figures(r, settle_window=settle_window)
    f.update(kit=kit.name, corner=corner.name, c_filter_f=r.c_filter_f, iref_a=r.iref_a,
             bench_wall_s=time.monotonic() - t0)
    return {"figures": f, "run": r}


def _subckt_span(text: str, name: str) -> tuple[int, int]:
    """Where `.subckt name` starts and its `.ends name` line begins in a generated netlist."""
    a = text.index(f".subckt {name} ")
    return a, text.index(f".ends {name}", a)


# -- the behavioural loop calibrated from characterisation -----------------------------------
N_LEAD = 0  # stages the detector sees besides the 32 taps: none (it compares tap 0 with tap 32, retap.cells.core)


def loop_line_model(char_corner: dict, *, n_taps: int = N_TAPS, n_lead: int = N_LEAD):
    """What the detector locks: the delay from the line input to its output, n_lead + n_taps
    stages, from the characterised stage delay vs vctrl (per-tap, 4-tap line with the
    interpolator's load). The core's reference drives the leading dummies too."""
    from retap.loop.behavioural import LineModel
    sw = char_corner["delay_vs_vctrl"]
    pts = [(v, d) for v, d in zip(sw["vctrl_v"], sw["delay_ps"]) if d is not None]
    v, d = np.array(pts, float).T
    return LineModel(v, d * (n_taps + n_lead) * 1e-12, vmin=0.0, vmax=char_corner["vdd_v"])


def pump_curve(pump_dc: dict, *, duty: float = PE_WIDTH):
    """Mean current into the filter per cycle, from the pump's DC characterisation
    (pump_bench.dc_currents): the switched state's current for the pulse, idle leakage for the
    rest of the cycle."""
    vv, cur = np.asarray(pump_dc["vctrl"], float), {k: np.asarray(x, float) for k, x in pump_dc["cur"].items()}

    def curve(v: float, grow: bool, acq: bool) -> float:
        key = ("dnacq" if acq else "dn") if grow else ("upacq" if acq else "up")
        return float(np.interp(v, vv, cur[key]) * duty + np.interp(v, vv, cur["idle"]) * (1 - duty))
    return curve


def calibrated_loop(char_corner: dict, pump_dc: dict, c_filter_f: float, *, t_ref: float = T_REF_S,
                    pd_offset_s: float = 0.0, c_vctrl_f: float = 0.0, **kw):
    """(LineModel, LoopParams) of the core at one corner, from the line's and the pump's
    characterisation, the filter's drawn capacitance and the rest of vctrl's capacitance
    (c_vctrl_f, from vctrl_capacitance: about 0.6 pF of starving gates on SKY130, which
    doubles the loop's time constant at a 0.5 pF short-form filter and adds ~4 % at 16 pF);
    nothing from a closed-loop run."""
    from retap.loop.behavioural import LoopParams
    line = loop_line_model(char_corner)
    curve = pump_curve(pump_dc)
    vl = char_corner["vctrl_lock_v"]
    icp = abs(curve(vl, False, False))
    p = LoopParams(c_filter_f=c_filter_f + c_vctrl_f, icp_a=icp, icp_acq_a=abs(curve(vl, False, True)),
                   vdd_v=char_corner["vdd_v"], t_ref_s=t_ref, pd_offset_s=pd_offset_s, pump_curve=curve, **kw)
    return line, p


def behavioural_lock(char_corner: dict, pump_dc: dict, c_filter_f: float, *, cycles: int,
                     settle_window: int, lock_band_s: float, **kw) -> dict:
    """The behavioural twin of cold_start: same figures, same definitions."""
    from retap.loop.behavioural import simulate
    line, p = calibrated_loop(char_corner, pump_dc, c_filter_f, **kw)
    tr = simulate(line, p, cycles=cycles)
    f = figures(tr, settle_window=settle_window, lock_band_s=lock_band_s)
    v_end = float(tr.vctrl_v[-settle_window:].mean())
    # tap delay at the loop's lock point: the stage delay there (the lead dummies share it)
    f["tap_delay_s"] = float(np.mean(tr.delay_s[-settle_window:])) / (N_TAPS + N_LEAD)
    # the sequencer's 'locked' flag: the detector's first reversal after the hand-over
    rev = np.nonzero(tr.phase == 2)[0]
    f["flag_rise_s"] = float(tr.t_s[rev[0]]) if rev.size else math.nan
    f["vctrl_v"] = v_end
    return f


# -- benches that start from a pre-charged vctrl, the sequencer preset to locked -------------
def lock_vctrl(char_corner: dict, t_ref: float = T_REF_S) -> float:
    """vctrl where the loop's whole line (lead dummies + 32 taps) is one period, from the
    characterisation of the full 32-tap line (its lock point and Kvcdl): the lead stages
    take n_lead/(n_lead+32) of the period, which the line gives back by running faster.
    The pre-charge of the benches below (SKY130 tt: 0.941 V; the loop settled near 0.945 V)."""
    v = char_corner["vctrl_lock_v"] + N_LEAD / (N_TAPS + N_LEAD) * t_ref / char_corner["kvcdl_s_per_v"]
    if not 0 < v < char_corner["vdd_v"]:
        raise SimulationError("core", "-", f"the characterised line does not reach {t_ref * 1e12:.0f} ps")
    return v


def fine_step_s(char_corner: dict, pump_dc: dict, c_filter_f: float, t_ref: float = T_REF_S,
                c_vctrl_f: float = 0.0) -> float:
    """Delay moved by one fine pump pulse at the lock point (the bang-bang dither's step)."""
    line, p = calibrated_loop(char_corner, pump_dc, c_filter_f, t_ref=t_ref, c_vctrl_f=c_vctrl_f)
    v = lock_vctrl(char_corner, t_ref)
    return line.kvcdl(v, 5e-3) * abs(p.pump_curve(v, False, False)) * t_ref / p.c_filter_f


def locked_window(r: CoreRun, a: int, b: int) -> dict:
    """Figures of cycles a..b-1 of a run (phase error = lout edge - next reference edge)."""
    e, d = r.error[a:b], r.delay[a:b]
    return {"static_phase_error_s": float(abs(e.mean())), "phase_error_mean_s": float(e.mean()),
            "jitter_pp_s": float(d.max() - d.min()), "error_pp_s": float(e.max() - e.min()),
            "tap_delay_s": float(r.tap[a:b].mean()), "early_fraction": float(r.early[a:b].mean()),
            "cycles": int(b - a), "i_supply_a": r.i_supply_a}


def supply_step(kit: Kit, corner: Corner, char_corner: dict, *, cycles_before: int, cycles_after: int,
                dv: float = -0.05, t_rise: float = 1e-9, c_filter_f: float | None = None, settle: int = 8,
                band_s: float | None = None, name: str = "core_supply_step", **kw) -> dict:
    """Locked loop (pre-charged), then the supply steps by dv in t_rise: peak disturbance of
    the line delay (against its mean before the step) and the time until the phase error is
    back inside the band it kept before the step."""
    n = settle + cycles_before + cycles_after
    edges = ref_edges(np.full(n + 3, T_REF_S))
    k0 = settle + cycles_before
    t_step = edges[k0] + 0.6 * T_REF_S  # after the pump pulse of cycle k0
    r = run(kit, corner, cycles=n, c_filter_f=c_filter_f, ic_vctrl=lock_vctrl(char_corner),
            supply_step=(t_step, dv, t_rise), name=name, **kw)
    out = supply_figures(r, settle=settle, k0=k0, band_s=band_s)
    out.update(kit=kit.name, corner=corner.name, dv_v=dv, t_rise_s=t_rise)
    return out


def supply_figures(r: CoreRun, *, settle: int, k0: int, band_s: float | None = None) -> dict:
    """Figures of a supply-step run: cycles settle..k0-1 locked before the step (in cycle k0)."""
    before = locked_window(r, settle, k0)
    base = r.delay[settle:k0].mean()
    e_base = r.error[settle:k0]
    band = band_s if band_s is not None else max(abs(e_base - e_base.mean()).max(), 1e-12)
    dist = r.delay[k0 + 1:] - base
    k_pk = int(np.argmax(abs(dist)))
    err_after = r.error[k0 + 1:] - e_base.mean()
    outside = np.nonzero(abs(err_after) > band)[0]
    recovered = outside.size == 0 or outside[-1] < err_after.size - 4
    rec_t = float((outside[-1] + 1) * T_REF_S) if outside.size else 0.0
    return {"before": before, "peak_delay_disturbance_s": float(dist[k_pk]), "peak_at_cycle": k_pk + 1,
            "recovered": bool(recovered), "recovery_time_s": rec_t if recovered else math.nan, "band_s": band,
            "c_filter_f": r.c_filter_f, "precharged_v": r.extra.get("precharged_v"), "wall_s": r.wall_s,
            "speed_ns_per_s": r.speed_ns_per_s, "lost_flag": bool(r.lost[r.n - 1]), "run": r}


def period_step(kit: Kit, corner: Corner, char_corner: dict, ratio: float, *, cycles_before: int,
                cycles_after: int, band_s: float, c_filter_f: float | None = None, tail: int = 16,
                name: str = "core_period_step", **kw) -> dict:
    """Locked loop (pre-charged), then the reference period steps by `ratio`. Relocked: over
    the last `tail` cycles the detector's decisions alternate (bang-bang dither, early
    fraction 0.25..0.75), the phase error stays within 2*band_s of its mean and that mean is
    within a tenth of the new period (a lock to the wrong edge, 2 T, sits a whole period
    away). `in_band` also holds the mean error to band_s: a static offset after the step
    shows there, not in `relocked`. Lost: the sequencer's flag at the end."""
    per = np.concatenate([np.full(cycles_before, T_REF_S), np.full(cycles_after + 3, T_REF_S * ratio)])
    r = run(kit, corner, cycles=cycles_before + cycles_after, c_filter_f=c_filter_f, periods=per,
            ic_vctrl=lock_vctrl(char_corner), name=f"{name}_{ratio:g}", **kw)
    return period_step_figures(r, ratio, band_s=band_s, tail=tail)


def period_step_figures(r: CoreRun, ratio: float, *, band_s: float, tail: int = 16) -> dict:
    e = r.error[r.n - tail: r.n]
    d = r.delay[r.n - tail: r.n]
    t_new = T_REF_S * ratio
    ef = float(r.early[r.n - tail: r.n].mean())
    relocked = bool(0.25 <= ef <= 0.75 and np.all(abs(e - e.mean()) <= 2 * band_s) and abs(e.mean()) < 0.1 * t_new
                    and abs(d.mean() - t_new) < 0.1 * t_new)
    lost = bool(r.lost[r.n - 1])
    return {"ratio": ratio, "relocked": relocked, "in_band": bool(relocked and abs(e.mean()) <= band_s),
            "early_fraction_tail": ef, "lost_flag": lost, "locked_flag": bool(r.locked[r.n - 1]),
            "final_error_s": float(e.mean()), "final_delay_s": float(d.mean()), "band_s": band_s,
            "expected_relock": bool(2 / 3 < ratio < 2), "c_filter_f": r.c_filter_f,
            "precharged_v": r.extra.get("precharged_v"), "wall_s": r.wall_s, "speed_ns_per_s": r.speed_ns_per_s,
            "run": r}


def results_path(kit_name: str) -> Path:
    return runner.BUILD / kit_name / "core_bench" / "results.json"


def record_results(kit_name: str, figures: list[dict]) -> Path:
    """Merge figures into build/<kit>/core_bench/results.json (retap.spec.check's format); a
    figure replaces an earlier one of the same quantity, corner and source."""
    import json
    from retap.util import write_atomic
    p = results_path(kit_name)
    p.parent.mkdir(parents=True, exist_ok=True)
    data = json.loads(p.read_text()) if p.is_file() else {"kit": kit_name, "cell": "starved", "figures": []}
    keys = {(f["quantity"], f["corner"], f.get("source")) for f in figures}
    data["figures"] = [f for f in data["figures"] if (f["quantity"], f["corner"], f.get("source")) not in keys]
    data["figures"] += figures
    write_atomic(p, json.dumps(data, indent=1) + "\n")
    return p
