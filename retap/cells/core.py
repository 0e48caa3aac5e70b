"""The DLL core: tapped line, bang-bang detector, start-up sequencer, charge pump and MiM
filter wired as the loop.

The reference drives the line's input, the detector's reference input and the sequencer's
clock; the line's output (`lout`, tap 32) goes back to the detector; early/late go to the
sequencer, whose switch commands drive the fine and acquisition pumps; the pump, the filter's
top plate, the line and the sequencer's reset device share `vctrl`. Tap k leaves the core as
sub-tap `sub{4k}` (buffered); `sub{4k+j}` are the interpolated sub-taps.
"""
from __future__ import annotations

from types import SimpleNamespace

from retap.cells import line as line_mod, pd, pump, starved, startup
from retap.cells.base import Cell, Instance
from retap.cells.filter import filter_cap
from retap.kits import Kit
from retap.loop.design import mim_array

FILTER_AREA_UM2 = 8000.0  # the filter area the loop design is sized for (retap.study.main)

# switch commands from the sequencer to the pump, named alike on both
PUMP_CMDS = ("up", "upb", "dn", "dnb", "upa", "upab", "dna", "dnab")


def default_filter(kit: Kit) -> Cell:
    """The MiM array of FILTER_AREA_UM2 of plate, when no loop design is given."""
    units, side, c = mim_array(kit, FILTER_AREA_UM2 * kit.mim["density_f_per_um2"])
    return filter_cap(kit, SimpleNamespace(kit=kit.name, mim_side_um=side, mim_units=units, c_filter_f=c))


def core(kit: Kit, *, design=None, delay_cell=starved, n_taps: int = line_mod.N_TAPS) -> Cell:
    ln = line_mod.line(kit, delay_cell, n_taps=n_taps)
    det = pd.phase_detector(kit)
    su = startup.startup(kit)
    cp = pump.charge_pump(kit)
    flt = filter_cap(kit, design) if design is not None else default_filter(kit)
    subs = tuple(p for p in ln.pins if p.startswith("sub"))
    line_nets = {"inp": "ref", "out": "lout"}
    su_nets = {"clk": "ref"}
    pins = ("ref", "vctrl", "iref", "pe", "rstb", "locked", "lost", *subs, "vdd", "vss")
    inst = (
        Instance("LINE", ln, tuple(line_nets.get(p, p) for p in ln.pins)),
        Instance("PD", det, tuple({"line": "lout"}.get(p, p) for p in det.pins)),
        Instance("SU", su, tuple(su_nets.get(p, p) for p in su.pins)),
        Instance("CP", cp, cp.pins),
        Instance("FLT", flt, flt.pins),
    )
    return Cell("rt_core", pins, (), inst, params={"n_taps": n_taps, "filter": flt.params})
