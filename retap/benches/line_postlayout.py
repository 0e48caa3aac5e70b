"""The compact line after extraction (issue 15): the 32-tap starved line drawn by the kit-free
tile (retap.layout.tile), signed off, extracted with each capacitance once and its supply
wiring kept (retap.signoff.magic, retap.signoff.reduce), and simulated beside its schematic.

What it answers: how much slower the drawn line is than its schematic, at the fastest setting
(vctrl = vdd) at the three short corners; that is where a line that cannot reach 195.3 ps a tap
fails the loop, whatever the loop does. One deck per corner and netlist: the rising edge
through the whole line (tap and output crossings by `.meas`); the full form adds
the falling edge and the supply current (deck_context).

Per-node capacitance (`node_caps`): the extracted netlist's capacitors summed per net (each
coupling on both its nets), every tap net and every stage's inner node (mid) by name: the
labels the tile puts on them.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from retap.benches import core_bench
from retap.benches import linebench as lb
from retap.benches import runner
from retap.cells import interp, line, starved
from retap.cells.base import Cell, netlist
from retap.errors import SimulationError
from retap.kits import Corner, Kit

N_TAPS = line.N_TAPS
TEMPLATE = lb.TEMPLATE


def line_cell(kit: Kit) -> Cell:
    return line.line(kit, starved)


def tap_nets(cell: Cell) -> list[str]:
    """Every node the tile labels as a tap net: the line's chain (input, dummies, taps, out)."""
    n = cell.params["n_dummy"]
    return line.node_names(cell.params["n_taps"], n)


def inner_nets(cell: Cell) -> list[str]:
    """Each stage's inner node (the first inverter's output), as the tile labels it."""
    return [f"{i.name}_mid" for i in cell.instances if {"inp", "outp"} <= set(i.cell.pins) and i.name != "BIAS"]


def signed_line(kit: Kit, outdir: Path | None = None) -> dict:
    """The tile line laid out, signed off and reduced for simulation, once per source tree
    (retap.benches.postlayout.cached_once). signoff.json's content plus 'sim' and 'pitch_um'."""
    from retap.benches.postlayout import cached_once
    from retap.layout.tile import draw_line
    from retap.signoff import sky130 as so
    from retap.util import BUILD
    if kit.name != "sky130":
        raise SimulationError("line_postlayout", "-", f"the tile line is signed off on sky130 only (not {kit.name})")
    cell = line_cell(kit)
    outdir = Path(outdir or BUILD / kit.name / "line_postlayout")

    def build() -> dict:
        lay = draw_line(kit, cell)
        rec = so.signoff(kit, cell, lay, outdir=outdir, raise_on_fail=True)
        rec["pitch_um"] = lay.pitch
        rec["sim"] = sim_netlist(rec, cell, outdir / f"{cell.name}_sim.spice")
        return rec

    return cached_once(outdir, build)


def sim_netlist(rec: dict, cell: Cell, out: Path) -> dict:
    """The extracted line with its quick RC nodes eliminated (the tap and inner nets kept by
    name) and its ports in the schematic's order."""
    from retap.signoff.reduce import reduce_rc
    src = Path(rec["pex_netlist"])
    text, stats = reduce_rc(src.read_text(), keep=(*tap_nets(cell), *inner_nets(cell)))
    text = core_bench.with_ports(text, cell.name, cell.pins)
    out.write_text(f"* {src.name} reduced for simulation (retap.signoff.reduce): {json.dumps(stats)}\n" + text)
    return {"path": str(out), "source": str(src), **stats}


def node_caps(text: str, nets) -> dict:
    """Capacitance (F) on each of `nets` in an extracted netlist: every capacitor card's value
    on both its nodes (extresist's points NET.nK fold into NET); device cards are not counted."""
    from retap.signoff.magic import netlist_c
    per = netlist_c(text)[0]
    return {n: per.get(n, 0.0) for n in nets}


def check_node_caps(caps: dict, limit_f: float) -> list[str]:
    """Nets over the limit (and nets with no capacitance at all: a label that named nothing)."""
    bad = [f"{n}: {c * 1e15:.3f} fF > {limit_f * 1e15:g} fF" for n, c in caps.items() if c > limit_f]
    bad += [f"{n}: no capacitance (not in the netlist)" for n, c in caps.items() if c <= 0]
    return bad


# -- the bench ------------------------------------------------------------------------------


MODES = ("rise", "full")


def deck_context(kit: Kit, corner: Corner, text: str, cell: Cell, *, vctrl: float | None = None,
                 mode: str = "rise") -> dict:
    """One run. 'rise': the first rising edge through the line, stopped once it has passed
    the first trailing dummy (the edge the detector compares). 'full': three reference
    periods: the first rising and falling edges, and the supply current averaged over the
    third period (every stage toggles once each way in it while the line is shorter than two
    periods; the slowest extracted corner's is about 1.5)."""
    if mode not in MODES:
        raise ValueError(mode)
    vdd = kit.vdd(corner.supply)
    v = vdd if vctrl is None else vctrl
    if mode == "full":
        point = dict(vctrl=round(v, 5), vdd=vdd, tstop=lb.T_FIRST_S + 3 * lb.T_REF_S,
                     i_from=lb.T_FIRST_S + 2 * lb.T_REF_S)
    else:
        point = lb.edge_point(v, vdd, lb.N_TAPS + 5, 0.6e-9)
    return dict(title=f"{cell.name}", netlist=text, line_cell=cell.name, n_sub=interp.SUBTAPS * N_TAPS,
                c_sub="2f", vctrl0=v, t_first=lb.T_FIRST_S, t_edge=50e-12, period=lb.T_REF_S,
                points=[point], seeds=None, tap_nodes=lb.tap_nodes(N_TAPS), sub_meas=[],
                tstep="20p", edge=1, both_edges=(mode == "full"), sub_edge="fall",
                # KLU where the kit's models run with it: the extracted line is ~27,000 resistors
                solver=" klu" if kit.model.get("klu") else "")


def run_taps(kit: Kit, corner: Corner, which: str, *, rec: dict | None = None, vctrl: float | None = None,
             mode: str = "rise") -> dict:
    """One corner's deck (deck_context's `mode`) on the schematic ('schematic') or the
    extracted line ('extracted')."""
    cell = line_cell(kit)
    if which == "schematic":
        text = netlist(kit, cell)
    elif which == "extracted":
        rec = rec or signed_line(kit)
        text = Path(rec["sim"]["path"]).read_text()
    else:
        raise ValueError(which)
    ctx = deck_context(kit, corner, text, cell, vctrl=vctrl, mode=mode)
    res = runner.run(kit, TEMPLATE, ctx, corner, name=f"line_tile_{which}_{mode}")
    return read_taps(res, corner)


def read_taps(res: runner.Result, corner: Corner) -> dict:
    """Tap crossing times and the mean tap delay (ps) of each edge the deck measured; the
    current (mA) where it averaged one."""
    p = res.points.get("0", {})
    out = {"corner": corner.name, "folder": res.folder, "wall_s": res.wall_s}
    for edge, key in (("rise", "tr_"), ("fall", "tf_")):
        if not any(k.startswith(key) for k in p):
            continue
        t = lb.tap_times(p, N_TAPS, edge)
        if not np.all(np.isfinite(t)):
            raise SimulationError("line_postlayout", corner.name, f"the {edge} edge did not reach every tap")
        out[f"{edge}_times_s"] = [float(x) for x in t]
        out[f"{edge}_tap_ps"] = round((t[-1] - t[0]) / N_TAPS * 1e12, 3)
    if "rise_tap_ps" not in out:
        raise SimulationError("line_postlayout", corner.name, "no rising edge measured")
    i = p.get("iavg", math.nan)
    out["current_ma"] = round(-i * 1e3, 4) if math.isfinite(i) else math.nan
    return out
