"""Start-up sequencer and lock flags, from transistor-level gates and flip-flops.

Sequence (retap/loop/behavioural.py): reset pulls vctrl to vdd (minimum delay); then a forced
ramp, the delay grown every cycle with the acquisition pump, until 32 consecutive early
decisions (a 5-bit counter, cleared by any late decision, and its carry out sets `h`); then
the detector drives the acquisition pump until its first late decision, the first reversal
(`f`, locked), after which only the fine pump runs. 32 consecutive decisions of one kind (early
or late) once locked set `lost`: the line has slipped out of the detector's range, or the
reference period has stepped beyond what the loop can follow, in either direction.

Inputs: clk (the reference), early/late (the detector, valid after the clock edge), pe
(pump pulse enable: the pump runs a pulse of width tp each cycle), rstb (active low).
Outputs drive the pump's switches directly, each with its complement.
The registers sample the detector's previous decision; the pump acts on the present one.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device, Instance
from retap.cells.gates import dff, inv, nand2, nor2
from retap.cells.sizes import resolve
from retap.kits import Kit

N_BITS = 5  # 2**5 = 32 consecutive equal decisions: hand-over (early) and lost (either kind)

# ff: "tg" is a 20-transistor transmission-gate flip-flop, "nand" the 38-transistor NAND-latch
# one of gates.dff. The nine registers are the biggest part of the SKY130 core's logic: with
# the NAND flip-flop the core measured 20,628 um2, over the 0.02 mm2 row.
DEFAULT_SIZES = {
    "sky130": {"wn": 0.42, "ln": 0.15, "wp": 0.84, "lp": 0.15, "wr": 2.0, "lr": 0.15, "ff": "tg"},
    "sg13g2": {"wn": 0.3, "ln": 0.13, "wp": 0.6, "lp": 0.13, "wr": 2.0, "lr": 0.13, "ff": "nand"},
}

PINS = ("clk", "early", "late", "pe", "rstb", "vctrl", "up", "upb", "dn", "dnb", "upa", "upab",
        "dna", "dnab", "locked", "lost", "vdd", "vss")


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "startup")


def tg_dff(g: dict, name: str = "su_tgff") -> Cell:
    """Rising-edge master-slave flip-flop of clocked transmission gates, static (each latch
    closes through a feedback inverter and a gate on the opposite phase, so no node fights).

    Master follows d while the clock is low, the slave copies it while the clock is high.
    ckb falls one inverter after clk rises and ck rises two after: both latches' pmos gates
    are on for that one inverter delay, a hold window far shorter than any data path here
    (the registers feed each other through a clock-to-output and at least one gate, and the
    detector's decisions change a clock-to-output after the edge)."""
    n, p = "nmos", "pmos"
    wn, wp, ln, lp = g["wn"], g["wp"], g["ln"], g["lp"]

    def iv(tag, a, y):
        return (Device(f"MP{tag}", p, (y, a, "vdd", "vdd"), wp, lp),
                Device(f"MN{tag}", n, (y, a, "vss", "vss"), wn, ln))

    def tgate(tag, a, y, on_n, on_p):
        return (Device(f"MP{tag}", p, (y, on_p, a, "vdd"), wp, lp),
                Device(f"MN{tag}", n, (y, on_n, a, "vss"), wn, ln))

    devs = (
        *iv("C1", "clk", "ckb"), *iv("C2", "ckb", "ck"),
        *tgate("T1", "d", "m", "ckb", "ck"),     # master input: on while clk is low
        *iv("M1", "m", "mb"), *iv("M2", "mb", "mf"),
        *tgate("T2", "mf", "m", "ck", "ckb"),    # master hold: on while clk is high
        *tgate("T3", "mb", "s", "ck", "ckb"),    # slave input: on while clk is high
        *iv("S1", "s", "q"), *iv("S2", "q", "qb"),
        *tgate("T4", "qb", "s", "ckb", "ck"),    # slave hold: on while clk is low
    )
    return Cell(name, ("d", "clk", "q", "qb", "vdd", "vss"), devs, params=dict(g))


class _Net:
    """Collects gate instances and names their internal nets."""

    def __init__(self, g):
        self.iv, self.n2, self.nr = inv(g, "su_inv"), nand2(g, "su_nand2"), nor2(g, "su_nor2")
        if g.get("ff", "nand") not in ("tg", "nand"):
            from retap.errors import InputError
            raise InputError("startup.sizes.ff", repr(g["ff"]), "tg, nand")
        self.ff = tg_dff(g) if g.get("ff") == "tg" else dff(g, "su_dff")
        self.inst, self.k = [], 0

    def _new(self, hint):
        self.k += 1
        return f"{hint}{self.k}"

    def inv(self, a, y=None):
        y = y or self._new("n")
        self.inst.append(Instance(f"I{self.k}_{len(self.inst)}", self.iv, (a, y, "vdd", "vss")))
        return y

    def nand(self, a, b, y=None):
        y = y or self._new("n")
        self.inst.append(Instance(f"N{len(self.inst)}", self.n2, (a, b, y, "vdd", "vss")))
        return y

    def nor(self, a, b, y=None):
        y = y or self._new("n")
        self.inst.append(Instance(f"R{len(self.inst)}", self.nr, (a, b, y, "vdd", "vss")))
        return y

    def and2(self, a, b, y=None):
        return self.inv(self.nand(a, b), y)

    def or2(self, a, b, y=None):
        return self.inv(self.nor(a, b), y)

    def xor(self, a, b):
        m = self.nand(a, b)
        return self.nand(self.nand(a, m), self.nand(b, m))

    def reg(self, d, q):
        self.inst.append(Instance(f"F_{q}", self.ff, (d, "clk", q, q + "b", "vdd", "vss")))
        return q


def startup(kit: Kit, **overrides) -> Cell:
    g = sizes(kit, **overrides)
    n = _Net(g)
    # run counter: counts consecutive equal decisions (p holds the previous one; reset counts as
    # late). A change of kind restarts the run at 1, so `full` is the 32nd equal decision in a
    # row: with `early` it hands over to the detector, once locked it is `lost` either way.
    n.reg(n.and2("early", "rstb"), "p")
    same = n.inv(n.xor("early", "p"), "same")
    keep = n.and2("rstb", same, "keep")
    n.reg(n.and2("rstb", n.nand(same, "c0")), "c0")
    carry = "c0"
    for i in range(1, N_BITS):
        c = f"c{i}"
        n.reg(n.and2(keep, n.xor(c, carry)), c)
        carry = n.and2(carry, c, f"k{i + 1}")
    full = n.and2(same, carry, "full")
    n.reg(n.and2("rstb", n.or2("h", n.and2(full, "early"))), "h")
    n.reg(n.and2("rstb", n.or2("f", n.and2("h", "late"))), "f")
    n.reg(n.and2("rstb", n.or2("lq", n.and2("f", full))), "lq")
    # pump commands: forced ramp (grow) until h, then the detector's decision
    grow = n.nand("h", "late")  # forced ramp, or the detector says early
    go = n.and2("pe", "rstb")
    n.and2(go, grow, "dn")
    n.and2(go, n.and2("h", "late"), "up")
    n.inv("dn", "dnb")
    n.inv("up", "upb")
    n.and2("dn", "fb", "dna")
    n.and2("up", "fb", "upa")
    n.inv("dna", "dnab")
    n.inv("upa", "upab")
    n.and2("f", "lqb", "locked")
    n.inv("lqb", "lost")
    devs = (Device("MPR", "pmos", ("vctrl", "rstb", "vdd", "vdd"), g["wr"], g["lr"]),)
    return Cell("rt_startup", PINS, devs, tuple(n.inst), params=g)
