"""The DLL core: tapped line, bang-bang detector, start-up sequencer, charge pump and MiM
filter wired as the loop.

The reference drives the line's input and the sequencer's clock. The detector compares two
edges of the line itself: tap 0 (`tap0`, after the leading dummies) on its reference input and
the line's output (`lout`, tap 32) on its line input, so exactly the 32 active stages lie
between them and the loop locks 32 taps, not the leading dummies too, to one period. Both are
outputs of identical line stages with identical interpolator loads. (With the reference itself
on the detector, its ideal 30 ps edge against the line's ~400 ps one was a static phase error
of about -110 ps, and 34 stages shared the period.)
Each tap reaches the detector through its own identical two-inverter buffer (`TB0`, `TB32`):
the line's edges are ~400 ps slow, and on slow edges the detector's two input gates (a NAND
of the setup-time replica on the reference side, an inverter and a transmission gate on the
line side) switch at different thresholds, which left about -38 ps of static phase error
(SKY130 tt, pre-charged run); buffered, both inputs see the fast edges the detector was tuned
for (retap.benches.pd_bench, 30 ps), and tap 0 and tap 32 each carry one equal buffer input.
The detector's two inputs load their nets differently, so a second, dummy detector with its
inputs swapped (`PDD`, outputs unused) gives both buffers the same load: each drives one
reference input and one line input. Early/late go
to the sequencer, whose switch commands drive the fine and acquisition pumps; the pump, the filter's
top plate, the line and the sequencer's reset device share `vctrl`. Tap k leaves the core as
sub-tap `sub{4k}` (buffered); `sub{4k+j}` are the interpolated sub-taps.
"""
from __future__ import annotations

from types import SimpleNamespace

from retap.cells import line as line_mod, pd, pump, starved, startup
from retap.cells.base import Cell, Instance
from retap.cells.gates import inv
from retap.cells.filter import filter_cap
from retap.kits import Kit
from retap.loop.design import mim_array

FILTER_AREA_UM2 = 8000.0  # the filter area the loop design is sized for (retap.study.main)
# The SKY130 core draws its filter as one row of plates over the line's vss strap and the
# logic rows (retap.layout.core_tile): a plate is no taller than that band (about 22.6 um).
FILTER_MAX_SIDE_UM = {"sky130": 22.4}

# switch commands from the sequencer to the pump, named alike on both
PUMP_CMDS = ("up", "upb", "dn", "dnb", "upa", "upab", "dna", "dnab")


# what a closed-loop bench watches inside the core (tap 0, the line output, the detector's
# decision) and the sequencer's registers it presets for a start in lock; the layouts label
# these nets so that the extracted netlist keeps their names (flat: <instance>_<net>)
SEQ_REGISTERS = ("h", "f", "lq", "p", *(f"c{i}" for i in range(5)))
WATCHED = ("tap0", "lout", "early")


def probe_nets() -> tuple:
    """The core's internal nets a bench reads or presets, by their flat layout names."""
    return WATCHED + tuple(f"SU_{r}{b}" for r in SEQ_REGISTERS for b in ("", "b"))


def filter_plates(kit: Kit, c_f: float) -> tuple:
    """(units, side_um, c_f) of the core's filter array holding >= c_f: plates no larger than
    the core's floor plan takes (FILTER_MAX_SIDE_UM)."""
    return mim_array(kit, c_f, max_side=FILTER_MAX_SIDE_UM.get(kit.name))


def default_filter(kit: Kit) -> Cell:
    """The MiM array of FILTER_AREA_UM2 of plate, when no loop design is given."""
    units, side, c = filter_plates(kit, FILTER_AREA_UM2 * kit.mim["density_f_per_um2"])
    return filter_cap(kit, SimpleNamespace(kit=kit.name, mim_side_um=side, mim_units=units, c_filter_f=c))


def tap_buffer(kit: Kit) -> Cell:
    """Two inverters of the detector's own size: the line's slow tap edge in, a fast one out."""
    iv = inv(pd.sizes(kit), "tb_inv")
    s = ("vdd", "vss")
    return Cell("rt_tapbuf", ("a", "y", *s), (), (Instance("I1", iv, ("a", "ab", *s)), Instance("I2", iv, ("ab", "y", *s))))


def core(kit: Kit, *, design=None, delay_cell=starved, n_taps: int = line_mod.N_TAPS) -> Cell:
    ln = line_mod.line(kit, delay_cell, n_taps=n_taps)
    det = pd.phase_detector(kit)
    tb = tap_buffer(kit)
    su = startup.startup(kit)
    cp = pump.charge_pump(kit)
    flt = filter_cap(kit, design) if design is not None else default_filter(kit)
    subs = tuple(p for p in ln.pins if p.startswith("sub"))
    # tap 0 is internal to the line (its node t0): the core's view of the line has it as a pin
    if "t0" in ln.pins:
        raise ValueError(f"{ln.name} already has a pin t0")
    ln = Cell(f"{ln.name}_t0", (*ln.pins, "t0"), ln.devices, ln.instances, ln.params)
    line_nets = {"inp": "ref", "out": "lout", "t0": "tap0"}
    su_nets = {"clk": "ref"}
    pins = ("ref", "vctrl", "iref", "pe", "rstb", "locked", "lost", *subs, "vdd", "vss")
    inst = (
        Instance("LINE", ln, tuple(line_nets.get(p, p) for p in ln.pins)),
        Instance("TB0", tb, ("tap0", "tap0_b", "vdd", "vss")),
        Instance("TB32", tb, ("lout", "lout_b", "vdd", "vss")),
        Instance("PD", det, tuple({"ref": "tap0_b", "line": "lout_b"}.get(p, p) for p in det.pins)),
        # load balance only: the same inputs swapped, outputs left unused
        Instance("PDD", det, tuple({"ref": "lout_b", "line": "tap0_b", "early": "pdd_early",
                                    "late": "pdd_late"}.get(p, p) for p in det.pins)),
        Instance("SU", su, tuple(su_nets.get(p, p) for p in su.pins)),
        Instance("CP", cp, cp.pins),
        Instance("FLT", flt, flt.pins),
    )
    return Cell("rt_core", pins, (), inst, params={"n_taps": n_taps, "filter": flt.params})
