"""Matched-current charge pump: fine unit Icp and an acquisition pump of N x Icp.

Unit cell: a long-channel PMOS source and NMOS sink, each steered by a pair of switches
between the filter (`vctrl`) and `vfb`, the output of a unity-gain follower of vctrl. The
currents never stop (no switching transient of the sources themselves) and the idle switch
nodes sit at vctrl instead of a rail, so closing a switch dumps almost no charge onto the
filter: this is the charge-sharing control of "Picosecond TDC Design", slide "Charge Sharing
Control". ``control=False`` builds the plain switched pump (idle nodes drift to the rails) for
the bench that measures the kick.

The acquisition pump is ``n_acq - 1`` further copies of the unit cell on their own switch
inputs (upa/dna), so fine + acquisition = n_acq x Icp with a ratio set by matching.
Bias: an NMOS diode takes the reference current at `iref` (the block's current reference;
a bench supplies it) and mirrors it 1:1 to every sink, and through a PMOS diode to every
source. Switches are long-channel: the pump current is a few hundred nA and hot drain
leakage of minimum devices would be a visible fraction of it. PMOS switches are wider on
SKY130, whose |Vtp| near 1 V leaves them little overdrive at high vctrl.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device, Instance
from retap.cells.sizes import resolve
from retap.kits import Kit

DEFAULT_SIZES = {
    # um. Sources/sinks long for output resistance (match over vctrl) and matching;
    # follower tail = tail_mult x the unit current, so it can supply the whole acquisition
    # pump's current while the other half of the pump dumps into it. Follower pair and loads
    # wide (low overdrive) so its input range covers the line's lock-point vctrl at every
    # corner with >= 0.1 V to spare (sky130 0.91-0.99 V, sg13g2 0.51-0.73 V).
    "sky130": {"wps": 1.0, "lps": 4.0, "wns": 0.5, "lns": 4.0, "wsw": 0.42, "wswp": 1.5, "lsw": 0.5,
               "wfp": 6.0, "lfp": 1.0, "wfn": 6.0, "lfn": 1.0, "tail_mult": 16},
    "sg13g2": {"wps": 1.0, "lps": 4.0, "wns": 0.5, "lns": 4.0, "wsw": 0.3, "wswp": 0.6, "lsw": 0.5,
               "wfp": 6.0, "lfp": 1.0, "wfn": 6.0, "lfn": 1.0, "tail_mult": 16},
}
# Acquisition pump = 8 x Icp (the hand analysis, "The jitter / filter-area / lock-time triangle").
N_ACQ = 8


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "pump")


def unit(kit: Kit, s: dict, *, control: bool = True, name: str = "pump_unit") -> Cell:
    """One source/sink pair."""
    devs = [
        # whole multiples as extra fingers: a wider single finger is another model bin
        Device("MPS", "pmos", ("ps", "vbp", "vdd", "vdd"), s["wps"], s["lps"]),
        Device("MPU", "pmos", ("vctrl", "upb", "ps", "vdd"), s["wswp"], s["lsw"]),
        Device("MNU", "nmos", ("vctrl", "dn", "ns", "vss"), s["wsw"], s["lsw"]),
        Device("MNS", "nmos", ("ns", "vbn", "vss", "vss"), s["wns"], s["lns"]),
    ]
    if control:
        devs += [Device("MPD", "pmos", ("vfb", "up", "ps", "vdd"), s["wswp"], s["lsw"]),
                 Device("MND", "nmos", ("vfb", "dnb", "ns", "vss"), s["wsw"], s["lsw"])]
    return Cell(name, ("vctrl", "vfb", "vbp", "vbn", "up", "upb", "dn", "dnb", "vdd", "vss"), tuple(devs),
                params=dict(s, control=control))


def follower(s: dict) -> Cell:
    """NMOS-pair five-transistor amplifier wired as a unity-gain buffer (vfb follows vctrl)."""
    return Cell("pump_follower", ("vctrl", "vfb", "vbn", "vdd", "vss"), (
        Device("MT", "nmos", ("tail", "vbn", "vss", "vss"), s["wns"], s["lns"], nf=int(s["tail_mult"])),
        Device("MI1", "nmos", ("fm", "vctrl", "tail", "vss"), s["wfn"], s["lfn"]),
        Device("MI2", "nmos", ("vfb", "vfb", "tail", "vss"), s["wfn"], s["lfn"]),
        Device("ML1", "pmos", ("fm", "fm", "vdd", "vdd"), s["wfp"], s["lfp"]),
        Device("ML2", "pmos", ("vfb", "fm", "vdd", "vdd"), s["wfp"], s["lfp"]),
    ), params=dict(s))


def charge_pump(kit: Kit, *, control: bool = True, n_acq: int = N_ACQ, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    u = unit(kit, s, control=control, name="pump_unit" + ("" if control else "_nocs"))
    pins = ("vctrl", "iref", "up", "upb", "dn", "dnb", "upa", "upab", "dna", "dnab", "vdd", "vss")
    bias = (
        Device("MNR", "nmos", ("iref", "iref", "vss", "vss"), s["wns"], s["lns"]),
        Device("MNM", "nmos", ("vbp", "iref", "vss", "vss"), s["wns"], s["lns"]),
        Device("MPM", "pmos", ("vbp", "vbp", "vdd", "vdd"), s["wps"], s["lps"]),
    )
    sup = ("vdd", "vss")
    inst = [Instance("U0", u, ("vctrl", "vfb", "vbp", "iref", "up", "upb", "dn", "dnb", *sup))]
    inst += [Instance(f"U{k}", u, ("vctrl", "vfb", "vbp", "iref", "upa", "upab", "dna", "dnab", *sup))
             for k in range(1, n_acq)]
    inst.append(Instance("F", follower(s), ("vctrl", "vfb", "iref", *sup)))
    name = "rt_pump" + ("" if control else "_nocs")
    return Cell(name, pins, bias, tuple(inst), params=dict(s, control=control, n_acq=n_acq))
