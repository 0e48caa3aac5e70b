"""Verilog-A behavioural model of the locked line, written from characterisation data, compiled
with OpenVAF into an OSDI file and wrapped as a subcircuit with the core's own pin list.

Why it is built the way it is:
- No absdelay() (ngspice 45 crashed on it, shared/toolchain-notes.md) and no events or
  variables that keep a value between time points (OpenVAF-reloaded here rebuilds variables at
  every evaluation; @(cross) broke the operating point in a trial). Every piece of state is
  therefore a node integrated with ddt(): the model is a small analog state machine.
- A chain of first-order stages (one per sub-tap) was tried first: its stage delays locked to
  the simulator's time step (150.0 ps a tap whatever vctrl, at a 5 ps step). The line is
  therefore rebuilt from time stamps instead: two age nodes (time since the reference's last
  rising and falling edge, in ns; linear ramps, which the integrator follows exactly) and
  four track/hold nodes with the last high and low times. Sub-tap i is the reference rebuilt
  at age minus its delay, folded into one period: exact to the table at any time step, and
  free of the 256 edges a cycle that made the chain slow. The cost: the reference is taken as
  periodic over one cycle (a period step shows after one cycle).
- Delay: D(vctrl), the line's 32-tap delay, is the measured table interpolated linearly and
  clamped, as the calibrated behavioural model does (retap/loop/behavioural.py,
  LineModel.delay); tap k is k*D/32, and sub-tap 4k+j adds the measured shares of the tap.
- Loop as in the behavioural model and the sequencer (retap/cells/startup.py): reset (rstb
  low) holds vctrl at vmax (minimum delay); a forced ramp grows the delay on the acquisition
  pump until 32 consecutive early decisions; the detector then drives the acquisition pump
  until its first late decision (locked), then the fine pump alone. 32 equal decisions once
  locked raise `lost`. The detector is a master-slave pair of nodes: the master follows, during
  the reference's low phase, the line output predicted at the coming rising edge, the slave
  copies it while the reference is high. Run counters are nodes that gain one per early
  (late) cycle and are cleared fast by the other decision.
- The pump current is continuous over the cycle with the sign of the held decision: the charge
  per cycle is icp*T, as in the behavioural model (dv = i*T/C).
- Outputs are algebraic in time (no node behind them): the simulator does not place time
  points on their edges, so a bench reading sub-tap edges sets its maximum step to the
  resolution it needs (the tap bench here uses 2 ps); the loop itself runs at any step.

Not modelled: supply dependence of the delay (the table is one corner), insertion delay of
the tap buffers (tap 0 is the reference itself), the `iref` input (the pump currents are the
designed values), noise and mismatch.
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from retap.errors import InputError, RetapError, ToolMissing

EARLY_TO_HAND_OVER = 32  # retap/loop/behavioural.py, retap/cells/startup.py (5-bit counter)
SUBTAPS = 4


@dataclass
class ModelData:
    """Everything the model is written from; every number has a source (`source`)."""

    vctrl_v: list  # control voltages of the table
    line_delay_s: list  # delay of the whole n_taps line at each, s
    vdd_v: float
    t_ref_s: float
    c_filter_f: float
    icp_a: float
    icp_acq_a: float
    vmin_v: float = 0.0
    vmax_v: float | None = None
    n_taps: int = 32
    sub_share: tuple = (0.25, 0.25, 0.25, 0.25)  # each sub-tap's share of a tap
    idd_a: float = 0.0  # supply current drawn from vdd, A
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.vctrl_v) < 2 or len(self.vctrl_v) != len(self.line_delay_s):
            raise InputError("model data", "needs >= 2 (vctrl, delay) points of equal count", "a delay table")
        pts = sorted(zip(self.vctrl_v, self.line_delay_s))
        self.vctrl_v = [float(v) for v, _ in pts]
        self.line_delay_s = [float(d) for _, d in pts]
        if any(d <= 0 for d in self.line_delay_s):
            raise InputError("model data", "a non-positive delay in the table", "delays > 0")
        if len(self.sub_share) != SUBTAPS or abs(sum(self.sub_share) - 1) > 1e-6 or min(self.sub_share) <= 0:
            raise InputError("sub_share", f"{self.sub_share}", f"{SUBTAPS} positive shares summing to 1")
        if self.vmax_v is None:
            self.vmax_v = self.vdd_v


def from_char(char: dict, corner: str | None = None, design: dict | None = None) -> ModelData:
    """Model data from a characterisation report (retap.benches.characterize, char.json) at one
    corner (default: the typical one, else the first), with the loop design (retap.study.main
    close_loop()['design']) for the filter and pump."""
    corners = char["corners"]
    if not corners:
        raise InputError("char", "has no corners", "a characterisation report")
    name = corner or next((n for n in corners if n.startswith("tt")), next(iter(corners)))
    c = corners[name]
    sw = c["delay_vs_vctrl"]
    pts = [(v, d) for v, d in zip(sw["vctrl_v"], sw["delay_ps"]) if d is not None]
    if c.get("vctrl_lock_v") is not None and c.get("line_delay_ps"):
        # the refined lock point, measured on the whole line: the coarse sweep alone is off by a
        # few % there, where the curve is steepest and the loop spends its life
        v0 = float(c["vctrl_lock_v"])
        pts = [(v, d) for v, d in pts if abs(v - v0) > 1e-3] + [(v0, c["line_delay_ps"] / 32)]
    n_taps = 32
    share = (0.25,) * SUBTAPS
    if c.get("subtap_spacing_in_tap_ps"):
        s = [float(x) for x in c["subtap_spacing_in_tap_ps"]]
        if len(s) == SUBTAPS and all(x > 0 for x in s):
            share = tuple(x / sum(s) for x in s)
    if design is None:
        raise InputError("design", "missing", "the loop design (c_filter_f, icp_a, icp_acq_a)")
    return ModelData([v for v, _ in pts], [d * n_taps * 1e-12 for _, d in pts], vdd_v=c["vdd_v"],
                     t_ref_s=1.0 / char.get("f_ref_hz", 160e6), c_filter_f=design["c_filter_f"],
                     icp_a=design["icp_a"], icp_acq_a=design["icp_acq_a"], n_taps=n_taps, sub_share=share,
                     idd_a=float(c.get("current_a") or 0.0),
                     source={"kit": char.get("kit"), "cell": char.get("cell"), "corner": name})


def _ident(pin: str) -> str:
    return pin.replace("[", "_").replace("]", "")


def _delay_function(d: ModelData) -> list[str]:
    """D(vctrl) as clamped linear interpolation through the table."""
    v, t = d.vctrl_v, d.line_delay_s
    lines = [f"      if (vc <= {v[0]:.6g}) dline = {t[0]:.6e};"]
    for i in range(1, len(v)):
        slope = (t[i] - t[i - 1]) / (v[i] - v[i - 1])
        lines.append(f"      else if (vc <= {v[i]:.6g}) dline = {t[i - 1]:.6e} + ({slope:.6e}) * (vc - {v[i - 1]:.6g});")
    lines.append(f"      else dline = {t[-1]:.6e};")
    return lines


def render(d: ModelData, pin_names, *, module: str = "rt_core_va") -> str:
    pin_names = list(pin_names)
    n_sub = d.n_taps * SUBTAPS
    need = {"ref", "vctrl", "rstb", "pe", "locked", "lost", "vdd", "vss", *(f"sub{i}" for i in range(n_sub))}
    missing = sorted(need - set(pin_names))
    if missing:
        raise InputError("pins", f"the block has no {', '.join(missing[:6])}", "the core's pins (retap.cells.core)")
    ports = [_ident(p) for p in pin_names]
    src = ", ".join(f"{k} {v}" for k, v in d.source.items())
    t_ns = d.t_ref_s * 1e9
    o = [f"// {module}: behavioural model of the locked line, generated by retap.study.handover.veriloga",
         f"// data: {src or 'given'}; tap delay table of {len(d.vctrl_v)} points",
         "// internal time nodes are in ns; see the generator's docstring for the method",
         '`include "disciplines.vams"', '`include "constants.vams"', "",
         f"module {module}({', '.join(ports)});"]
    for p in pin_names:
        o.append(f"  inout {_ident(p)}; electrical {_ident(p)};")
    o.append("  electrical ar, af, hm, hs, lm, ls, m, q, ne, nl, hnd, lck, lst;")
    o += [f"  parameter real t_ref = {d.t_ref_s:.6e};  // nominal period: initial value of the period registers",
          f"  parameter real c_filter = {d.c_filter_f:.6e};",
          f"  parameter real icp = {d.icp_a:.6e};",
          f"  parameter real icp_acq = {d.icp_acq_a:.6e};",
          f"  parameter real vmin = {d.vmin_v:.6g};",
          f"  parameter real vmax = {d.vmax_v:.6g};",
          f"  parameter real idd = {d.idd_a:.6e};",
          *(f"  parameter real share{j} = {s:.6f};" for j, s in enumerate(d.sub_share)),
          "  parameter real tedge = 1e-13;  // track/hold and reset time constant, s",
          "  parameter real tw = 1e-3;  // output edge width, ns",
          "  parameter real cs = 1e-15;  // scales node equations to small currents",
          "  parameter real tleak = 1.0;  // slow pull that gives the operating point a solution, s",
          "  real run, vdd_, vc, dline, tap, u, clk, rst, pl, dd, lo, early, late, ecnt, lcnt, hsh, lsh, grow, i_cp, en;",
          "",
          "  analog function real sharp;",
          "    input x, g; real x, g;",
          "    sharp = 0.5 + 0.5 * tanh(g * (x - 0.5));",
          "  endfunction",
          "",
          "  analog function real gt;",
          "    input x, th; real x, th;",
          "    gt = 0.5 + 0.5 * tanh(200 * (x - th));",
          "  endfunction",
          "",
          "  // 1 while 0 <= s < h (ns) for a reference delayed by the caller: s is folded into one period",
          "  // with the fold in the middle of the low phase, so both edges are smooth steps of width w",
          "  analog function real level;",
          "    input s, h, p, w; real s, h, p, w, u;",
          "    begin",
          "      u = s - p * floor((s + 0.5 * (p - h)) / p);",
          "      level = (0.5 + 0.5 * tanh(u / w)) * (0.5 + 0.5 * tanh((h - u) / w));",
          "    end",
          "  endfunction",
          "",
          "  analog begin",
          "    vdd_ = max(V(vdd, vss), 0.1);",
          "    vc = V(vctrl, vss);",
          "    begin",
          *_delay_function(d),
          "    end",
          f"    tap = dline * 1e9 / {d.n_taps};  // ns",
          "    // time runs from the first time point on: the operating point sees ages held at zero",
          "    run = ($abstime > 0) ? 1.0 : 0.0;",
          "    u = V(ref, vss) / vdd_;",
          "    clk = gt(u, 0.5);",
          "    rst = 1.0 - gt(V(rstb, vss) / vdd_, 0.5);",
          "    // ages since the last rising (ar) and falling (af) edge in ns. Each runs in its own phase",
          "    // (threshold 0.5), holds across the edge and is cleared only well inside the other phase",
          "    // (0.4 / 0.6); hm/lm capture the phase length while the age has stopped (0.45 / 0.55),",
          "    // hs/ls copy them deep in the next phase (0.4 / 0.6): no gate overlaps another at an edge",
          "    I(ar) <+ cs * (ddt(V(ar)) - 1e9 * run * clk + (1.0 - gt(u, 0.4)) * V(ar) / tedge + V(ar) / tleak);",
          "    I(af) <+ cs * (ddt(V(af)) - 1e9 * run * (1.0 - clk) + gt(u, 0.6) * V(af) / tedge + V(af) / tleak);",
          f"    I(hm) <+ cs * (ddt(V(hm)) + gt(u, 0.45) * (V(hm) - V(ar)) / tedge + (V(hm) - {t_ns / 2:.6g}) / tleak);",
          f"    I(lm) <+ cs * (ddt(V(lm)) + (1.0 - gt(u, 0.55)) * (V(lm) - V(af)) / tedge + (V(lm) - {t_ns / 2:.6g}) / tleak);",
          f"    I(hs) <+ cs * (ddt(V(hs)) + (1.0 - gt(u, 0.4)) * (V(hs) - V(hm)) / tedge + (V(hs) - {t_ns / 2:.6g}) / tleak);",
          f"    I(ls) <+ cs * (ddt(V(ls)) + gt(u, 0.6) * (V(ls) - V(lm)) / tedge + (V(ls) - {t_ns / 2:.6g}) / tleak);",
          "    // the reference rebuilt from the age since its last rising edge, its last high time and",
          "    // period (hs, ls: valid through both edges of each phase). Each phase has its own age; the",
          "    // two rebuilt levels agree at the edges, so blending them (not the ages, which wrap) by clk",
          "    // leaves no glitch",
          "    pl = max(V(hs) + V(ls), 1e-3);",
          "    // sub-tap i: the reference delayed by its share of the taps before it"]
    for i in range(n_sub):
        j = i % SUBTAPS
        whole = i // SUBTAPS
        frac = "0" if j == 0 else " + ".join(f"share{k}" for k in range(j))
        o.append(f"    dd = tap * ({whole} + {frac});")
        o.append(f"    V({_ident(f'sub{i}')}, vss) <+ vdd_ * (clk * level(V(ar) - dd, V(hs), pl, tw)"
                 f" + (1.0 - clk) * level(V(hs) + V(af) - dd, V(hs), pl, tw));")
    o += ["    // detector: during the low phase predict the line output at the coming rising edge (age pl),",
          "    // the master follows the prediction while the reference is low, the slave copies the master",
          f"    // while it is high: q is the line output (tap {d.n_taps}) sampled at the rising edge",
          f"    dd = tap * {d.n_taps};",
          "    lo = level(pl - dd, V(hs), pl, tw);",
          "    I(m) <+ cs * (ddt(V(m)) + (V(m) - lo) * (1.0 - clk) / tedge + rst * V(m) / tedge + (V(m) - 0.5) / tleak);",
          "    I(q) <+ cs * (ddt(V(q)) + (V(q) - V(m)) * clk / tedge + rst * V(q) / tedge + (V(q) - 0.5) / tleak);",
          "    early = sharp(V(q), 40);",
          "    late = 1.0 - early;",
          "    // run counters: one per cycle of the same decision, cleared fast by the other",
          "    I(ne) <+ cs * (ddt(V(ne)) - 1e9 * run * early / pl + (late + rst) * V(ne) / tedge + V(ne) / tleak);",
          "    I(nl) <+ cs * (ddt(V(nl)) - 1e9 * run * late / pl + (early + rst) * V(nl) / tedge + V(nl) / tleak);",
          f"    ecnt = 0.5 + 0.5 * tanh(8 * (V(ne) - {EARLY_TO_HAND_OVER - 0.5}));",
          f"    lcnt = 0.5 + 0.5 * tanh(8 * (V(nl) - {EARLY_TO_HAND_OVER - 0.5}));",
          "    // hand-over after 32 early decisions; locked at the first late one after it; lost after",
          "    // 32 equal ones once locked. Each is a latch: set by its condition, cleared by reset",
          "    I(hnd) <+ cs * (ddt(V(hnd)) - ecnt * (1.0 - V(hnd)) / (10 * tedge) + rst * V(hnd) / tedge + V(hnd) / tleak);",
          "    hsh = sharp(V(hnd), 40);",
          "    I(lck) <+ cs * (ddt(V(lck)) - hsh * late * (1.0 - V(lck)) / (10 * tedge) + rst * V(lck) / tedge + V(lck) / tleak);",
          "    lsh = sharp(V(lck), 40);",
          "    I(lst) <+ cs * (ddt(V(lst)) - lsh * (ecnt + lcnt) * (1.0 - V(lst)) / (0.1 * t_ref) + rst * V(lst) / tedge "
          "+ V(lst) / tleak);",
          "    // pump: grow the delay (pull vctrl down) on the forced ramp or on an early decision",
          "    grow = (1.0 - hsh) + hsh * early;",
          "    en = sharp(V(pe, vss) / vdd_, 40) * (1.0 - rst);",
          "    i_cp = (lsh * icp + (1.0 - lsh) * icp_acq) * en;",
          "    i_cp = i_cp * ((1.0 - grow) * (0.5 + 0.5 * tanh((vmax - vc - 0.03) / 0.01))",
          "                   - grow * (0.5 + 0.5 * tanh((vc - vmin - 0.03) / 0.01)));",
          "    I(vctrl, vss) <+ c_filter * ddt(V(vctrl, vss)) - i_cp + rst * (V(vctrl, vss) - vmax) * 1e-2",
          "                     + c_filter * (V(vctrl, vss) - vmax) / tleak;",
          "    V(locked, vss) <+ vdd_ * lsh;",
          "    V(lost, vss) <+ vdd_ * sharp(V(lst), 40);",
          "    I(vdd, vss) <+ idd;",
          "  end",
          "endmodule", ""]
    return "\n".join(o)


def wrapper(pin_names, *, subckt: str, model: str = "rt_core_va") -> str:
    """A .subckt with the block's name and pins holding the OSDI device, so a bench written for
    the transistor netlist (or the symbol's netlist) takes the model unchanged."""
    pins = " ".join(pin_names)
    out = [f"* {subckt}: the Verilog-A model {model} behind the block's own pin list"]
    out += [f".subckt {subckt} {pins}", f"N1 {pins} {model}_m", f".model {model}_m {model}", f".ends {subckt}", ""]
    return "\n".join(out)


def compile_va(va_path, osdi_path=None) -> Path:
    """OpenVAF into an OSDI file; raises with OpenVAF's own message on failure."""
    exe = shutil.which("openvaf")
    if not exe:
        raise ToolMissing("openvaf", "it compiles the Verilog-A model")
    va_path = Path(va_path)
    osdi_path = Path(osdi_path or va_path.with_suffix(".osdi"))
    r = subprocess.run([exe, str(va_path), "-o", str(osdi_path)], capture_output=True, text=True)
    if r.returncode != 0 or not osdi_path.is_file():
        raise RetapError(f"openvaf failed on {va_path}: {(r.stderr or r.stdout).strip()[-800:]}")
    return osdi_path


def write(d: ModelData, pin_names, outdir, *, subckt: str, module: str = "rt_core_va", compile: bool = True) -> dict:
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    va = outdir / f"{module}.va"
    va.write_text(render(d, pin_names, module=module))
    out = {"va": va}
    (outdir / f"{module}_wrapper.spice").write_text(wrapper(pin_names, subckt=subckt, model=module))
    out["wrapper"] = outdir / f"{module}_wrapper.spice"
    if compile:
        out["osdi"] = compile_va(va, outdir / f"{module}.osdi")
    return out



# ---- benches: the compiled model in ngspice ------------------------------------------------

def _deck(paths: dict, pin_names, *, vdd: float, t_ref: float, t_stop: float, vctrl: float | None,
          pe: bool, t_reset: float, probes, data_file: str, tstep: float) -> str:
    nets = " ".join(pin_names)
    # the reference runs a few cycles first; reset is released half a period before the edge at
    # t_reset, so the loop's first decision is that edge's (cycle 0 of the behavioural model)
    t_start = t_reset - 3 * t_ref
    src = [f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
           f"Vref ref 0 pulse(0 {vdd:g} {t_start - 10e-12:.6e} 20p 20p {t_ref / 2 - 20e-12:.6e} {t_ref:.6e})",
           f"Vrst rstb 0 pwl(0 0 {t_reset - t_ref / 2:.6e} 0 {t_reset - t_ref / 2 + 20e-12:.6e} {vdd:g})",
           f"Vpe pe 0 {vdd if pe else 0:g}", "Iref iref 0 0"]
    if vctrl is not None:
        src.append(f"Vc vctrl 0 {vctrl:g}")
    return "\n".join([
        "* behavioural model bench (retap.study.handover.veriloga)",
        f".include {paths['wrapper'].resolve()}", *src,
        f"X1 {nets} {paths['subckt']}",
        ".control", "set num_threads=1", f"pre_osdi {paths['osdi'].resolve()}",
        ".options reltol=1e-4",
        f"tran {tstep:.3e} {t_stop:.6e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data_file} {' '.join(f'v({p})' for p in probes)}",
        ".endc", ".end", ""])


def run_bench(paths: dict, pin_names, outdir, name: str, **kw):
    """Write, run and read one bench (ngspice runs it to its end: no time limit); returns
    (time, {probe: values}) as numpy arrays."""
    import numpy as np
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    data = outdir / f"{name}.dat"
    deck = outdir / f"{name}.spice"
    deck.write_text(_deck(paths, pin_names, data_file=str(data.resolve()), **kw))
    if data.exists():
        data.unlink()
    exe = shutil.which("ngspice")
    if not exe:
        raise ToolMissing("ngspice", "it runs the Verilog-A model's benches")
    r = subprocess.run([exe, "-b", str(deck)], capture_output=True, text=True, cwd=outdir, stdin=subprocess.DEVNULL)
    (outdir / f"{name}.log").write_text(r.stdout + r.stderr)
    if not data.is_file():
        raise RetapError(f"ngspice wrote no data for {deck} (see {name}.log): "
                         f"{(r.stderr or r.stdout).strip().splitlines()[-1:]}")
    with data.open() as f:
        head = f.readline().split()
    arr = np.loadtxt(data, skiprows=1, ndmin=2)
    return arr[:, 0], {h: arr[:, i] for i, h in enumerate(head) if i}


def crossings(t, y, level: float, rising: bool = True):
    """Times where y crosses level in one direction, linearly interpolated."""
    import numpy as np
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def sub_delays(paths: dict, pin_names, d: ModelData, vctrl: float, outdir, subs) -> dict:
    """Delay of each sub-tap's rising edge after the reference's, with vctrl held by a source
    and the pump off: {sub index: seconds}."""
    import numpy as np
    line, _ = behavioural(d)
    t_reset = 4 * d.t_ref_s
    t_stop = t_reset + d.t_ref_s + max(d.line_delay_s)
    t, v = run_bench(paths, pin_names, outdir, f"subs_{vctrl:.4f}", vdd=d.vdd_v, t_ref=d.t_ref_s, t_stop=t_stop,
                     vctrl=vctrl, pe=False, t_reset=t_reset, tstep=2e-12, probes=["ref", *(f"sub{i}" for i in subs)])
    half = d.vdd_v / 2
    r0 = crossings(t, v["v(ref)"], half)
    edge = r0[r0 > t_reset - 1e-12][0]  # the line has run three cycles
    out = {}
    for i in subs:
        c = crossings(t, v[f"v(sub{i})"], half) - edge
        # past one period the edge of interest is not the first after `edge`: take the one nearest
        # the table's value (the tolerance held against it is far below half a period)
        k, j = divmod(i, SUBTAPS)
        want = line.delay(vctrl) / d.n_taps * (k + sum(d.sub_share[:j]))
        out[i] = float(c[np.argmin(np.abs(c - want))]) if c.size else float("nan")
    return out


def tap_delays(paths: dict, pin_names, d: ModelData, vctrl: float, outdir, *, taps=None) -> dict:
    """Delay of tap k (sub-tap 4k) after the reference edge: {k: seconds}."""
    taps = list(taps or range(1, d.n_taps))
    got = sub_delays(paths, pin_names, d, vctrl, outdir, [SUBTAPS * k for k in taps])
    return {k: got[SUBTAPS * k] for k in taps}


def lock_run(paths: dict, pin_names, d: ModelData, outdir, *, cycles: int, tstep: float = 50e-12,
             t_reset: float | None = None, pe: bool = True) -> dict:
    """Lock from reset release. Per reference edge: vctrl, and the line delay it sets (the
    model's table, which the tap bench holds the outputs to); the figures of
    retap.loop.behavioural.figures() on that trace; when the flag `locked` rose. With a fine
    step (<= 5 ps) the tap-31 edge of every cycle is returned too (`tap31_s`)."""
    import numpy as np
    from retap.loop.behavioural import Trace
    line, _ = behavioural(d)
    t_reset = t_reset or 4 * d.t_ref_s
    last = 4 * (d.n_taps - 1)
    t_stop = t_reset + cycles * d.t_ref_s
    t, v = run_bench(paths, pin_names, outdir, "lock", vdd=d.vdd_v, t_ref=d.t_ref_s, t_stop=t_stop, vctrl=None,
                     pe=pe, t_reset=t_reset, tstep=tstep, probes=["ref", f"sub{last}", "vctrl", "locked", "lost"])
    half = d.vdd_v / 2
    refs = crossings(t, v["v(ref)"], half)
    refs = refs[refs >= t_reset - 1e-12]  # edge 0: the first after reset release
    vc = np.interp(refs, t, v["v(vctrl)"])
    delay = np.array([line.delay(x) for x in vc])
    taps = crossings(t, v[f"v(sub{last})"], half)
    tap31 = np.array([(taps[taps > r][0] - r) if (taps > r).any() else np.nan for r in refs])
    # decision as the detector saw it: early while the line is shorter than the period
    tr = Trace(refs - refs[0], delay, np.full(refs.size, d.t_ref_s), vc,
               np.where(delay < d.t_ref_s, 1.0, -1.0), np.zeros(refs.size))
    locked_at = crossings(t, v["v(locked)"], half)
    return {"trace": tr, "tap31_s": tap31,
            "t_locked_flag_s": float(locked_at[0] - refs[0]) if locked_at.size else float("nan"),
            "lost_final": bool(v["v(lost)"][-1] > half)}


def behavioural(d: ModelData):
    """The calibrated cycle model (retap/loop/behavioural.py) with the same data: what the
    Verilog-A model is held against."""
    from retap.loop.behavioural import LineModel, LoopParams
    return (LineModel(d.vctrl_v, d.line_delay_s, vmin=d.vmin_v, vmax=d.vmax_v),
            LoopParams(d.c_filter_f, d.icp_a, d.icp_acq_a, d.vdd_v, d.t_ref_s))
