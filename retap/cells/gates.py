"""Static CMOS gates and a flip-flop drawn from transistors, shared by the detector and the
start-up logic (no standard cells: the kits' libraries are not used).

Each gate is its own Cell so the flip-flop and the counter are built from identical copies,
and every gate's bodies sit on vdd/vss (the row placer needs one body net per device type).
Sizes are per kit: ``g`` = dict(wn, ln, wp, lp) in um.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device, Instance

PINS_SUPPLY = ("vdd", "vss")


def inv(g: dict, name: str = "rt_inv") -> Cell:
    return Cell(name, ("a", "y", "vdd", "vss"), (
        Device("MP", "pmos", ("y", "a", "vdd", "vdd"), g["wp"], g["lp"]),
        Device("MN", "nmos", ("y", "a", "vss", "vss"), g["wn"], g["ln"])), params=dict(g))


def nand2(g: dict, name: str = "rt_nand2") -> Cell:
    # series nmos doubled so the pull-down matches the inverter's
    return Cell(name, ("a", "b", "y", "vdd", "vss"), (
        Device("MPA", "pmos", ("y", "a", "vdd", "vdd"), g["wp"], g["lp"]),
        Device("MPB", "pmos", ("y", "b", "vdd", "vdd"), g["wp"], g["lp"]),
        Device("MNA", "nmos", ("y", "a", "n1", "vss"), 2 * g["wn"], g["ln"]),
        Device("MNB", "nmos", ("n1", "b", "vss", "vss"), 2 * g["wn"], g["ln"])), params=dict(g))


def nor2(g: dict, name: str = "rt_nor2") -> Cell:
    return Cell(name, ("a", "b", "y", "vdd", "vss"), (
        Device("MPA", "pmos", ("p1", "a", "vdd", "vdd"), 2 * g["wp"], g["lp"]),
        Device("MPB", "pmos", ("y", "b", "p1", "vdd"), 2 * g["wp"], g["lp"]),
        Device("MNA", "nmos", ("y", "a", "vss", "vss"), g["wn"], g["ln"]),
        Device("MNB", "nmos", ("y", "b", "vss", "vss"), g["wn"], g["ln"])), params=dict(g))


def sr_dff_core(g: dict, name: str = "rt_dffcore") -> Cell:
    """Master-slave flip-flop of two clocked NAND SR latches, all eight gates NAND2 (every
    latch's gates have the same fan-in, every internal node drives two gate inputs).

    Master transparent while ckb is high (clock low), slave while ck is high; the caller
    supplies ck/ckb and d/db so that the reference and data paths can be matched outside."""
    n2 = nand2(g, name + "_nand2")
    s = ("vdd", "vss")
    inst = (
        Instance("MS", n2, ("d", "ckb", "ms", *s)),     # master set (active low)
        Instance("MR", n2, ("db", "ckb", "mr", *s)),
        Instance("MQ", n2, ("ms", "mqb", "mq", *s)),    # master latch: first to resolve
        Instance("MQB", n2, ("mr", "mq", "mqb", *s)),
        Instance("SS", n2, ("mq", "ck", "ss", *s)),
        Instance("SR", n2, ("mqb", "ck", "sr", *s)),
        Instance("SQ", n2, ("ss", "qb", "q", *s)),
        Instance("SQB", n2, ("sr", "q", "qb", *s)),
    )
    return Cell(name, ("d", "db", "ck", "ckb", "q", "qb", *s), (), inst, params=dict(g))


def dff(g: dict, name: str = "rt_dff") -> Cell:
    """Rising-edge flip-flop with its own data and clock inverters (for the counter and flags).

    ckb is one inverter after clk and ck two: ckb falls (master closes) before ck rises (slave
    opens), so the two latches are never transparent together."""
    iv = inv(g, name + "_inv")
    core = sr_dff_core(g, name + "_core")
    s = ("vdd", "vss")
    inst = (
        Instance("ID", iv, ("d", "db", *s)),
        Instance("IC1", iv, ("clk", "ckb", *s)),
        Instance("IC2", iv, ("ckb", "ck", *s)),
        Instance("C", core, ("d", "db", "ck", "ckb", "q", "qb", *s)),
    )
    return Cell(name, ("d", "clk", "q", "qb", *s), (), inst, params=dict(g))


def tg(g: dict, name: str = "rt_tg") -> Cell:
    """Transmission gate held on: the non-inverting half of a phase splitter, sized (wt, lt)
    so its delay into the same load equals the inverter's."""
    return Cell(name, ("a", "y", "vdd", "vss"), (
        Device("MP", "pmos", ("y", "vss", "a", "vdd"), 2 * g["wt"], g["lt"]),
        Device("MN", "nmos", ("y", "vdd", "a", "vss"), g["wt"], g["lt"])), params=dict(g))
