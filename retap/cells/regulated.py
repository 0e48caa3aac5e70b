"""Inverter pair on a local regulated supply.

Stage: two plain inverters supplied from ``vreg``; their PMOS bodies sit on vreg too (one
n-well for the whole line) so the threshold does not move with the supply they switch.
Delay falls as vctrl (hence vreg) rises: Kvcdl is negative.

Bias (one regulator for the whole line -- the 32 stages share vreg and its load current is
the line's): a flipped voltage follower. MF1, a PMOS with its gate on vctrl and its source
on vreg, senses vreg; its drain (node x) drives the gate of the pass PMOS. vreg too high ->
MF1 conducts more than the sink MFB -> x rises -> the pass device gives less current. The
loop has one high-impedance node (x) and a large cap on vreg, so it is stable without a
Miller network. vreg = vctrl + Vsg(MF1): the level shift is a PMOS threshold of the same
die, so vctrl sets the overdrive of the line's PMOS devices, which tracks the corners.
The sink MFB and the bleeder MBL mirror a bias branch: a kit poly resistor from vdd into an
NMOS diode, about 10 uA. A PMOS with its gate on vss moved this current threefold from
ss/1.62 V to ff/1.98 V, and with it the follower's level shift.
The decoupling cap is an NMOS gate (inverted over the whole vreg range): it holds vreg
steady while edges draw charge faster than the loop answers.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device
from retap.cells.sizes import resolve
from retap.kits import Kit

DIFFERENTIAL = False

# Device sizes in um. Why these values:
#  - inverters: lengths a little above minimum put the ff/-40 C lock above the bottom 10 % of
#    the vctrl window while ss/125 C still reaches 195.3 ps with vreg at the full supply (the
#    ss delay floor: 180 ps on SKY130). SG13G2 inverters are twice minimum width: at 1.08 V
#    the minimum ones could not drive the interpolator string fast enough.
#  - follower MF1 wide: small overdrive, so vreg - vctrl is close
#    to a threshold and the line's working vreg range maps inside the vctrl window.
#  - pass and bleeder: vreg can only go as low as vdd - Vsg(pass), because x (the pass gate)
#    must sit below vreg for MF1 to conduct; a narrow pass with a bleeder (m_bleed mirror
#    units of the bias current) raises that Vsg, so vreg reaches low enough for ff/-40 C.
#  - decap: m x (w x l) NMOS gate area, a few pF: an edge's charge moves vreg by a few mV.
DEFAULT_SIZES = {
    "sky130": dict(
        w_n=0.42, w_p=0.84, l_inv=0.15,
        w_f=40.0, l_f=0.5, w_fb=0.42, l_fb=4.0, w_sink=1.0, l_sink=1.0,
        w_rb=0.35, l_rb=120.0, w_bn=1.0, l_bn=1.0,
        w_pass=8.0, l_pass=0.15, m_bleed=2,
        w_cap=10.0, l_cap=10.0, m_cap=4,
    ),
    "sg13g2": dict(
        w_n=0.6, w_p=1.2, l_inv=0.13,
        w_f=12.0, l_f=0.5, w_fb=1.0, l_fb=1.0, w_sink=1.0, l_sink=1.0,
        w_rb=0.5, l_rb=140.0, w_bn=1.0, l_bn=1.0,
        w_pass=8.0, l_pass=0.13, m_bleed=3,
        w_cap=10.0, l_cap=10.0, m_cap=4,
    ),
}


# The regulator carries the whole line's current, so vreg (hence the delay) depends on how
# many stages hang on it: characterise this cell on the full line, never on a short one.
BIAS_CARRIES_LINE_CURRENT = True

VCTRL_HEADROOM_V = {"sky130": 0.2, "sg13g2": 0.15}


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "regulated")


def stage(kit: Kit, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    dev = (
        Device("MN1", "nmos", ("mid", "inp", "vss", "vss"), s["w_n"], s["l_inv"]),
        Device("MP1", "pmos", ("mid", "inp", "vreg", "vreg"), s["w_p"], s["l_inv"]),
        Device("MN2", "nmos", ("outp", "mid", "vss", "vss"), s["w_n"], s["l_inv"]),
        Device("MP2", "pmos", ("outp", "mid", "vreg", "vreg"), s["w_p"], s["l_inv"]),
    )
    # vctrl is a pin by the line interface; the stage itself only sees vreg.
    return Cell("reg_stage", ("inp", "outp", "vctrl", "vreg", "vdd", "vss"), dev, params=s)


def bias(kit: Kit, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    n, p = "nmos", "pmos"
    dev = (
        Device("RB", "res", ("vdd", "vb", "vss"), s["w_rb"], s["l_rb"]),
        Device("MBN", n, ("vb", "vb", "vss", "vss"), s["w_bn"], s["l_bn"]),
        Device("MFB", n, ("x", "vb", "vss", "vss"), s["w_fb"], s["l_fb"]),
        Device("MF1", p, ("x", "vctrl", "vreg", "vreg"), s["w_f"], s["l_f"]),
        # bleeder: the pass device always carries at least this current, so its gate (x, which
        # must sit below vreg for MF1 to conduct) can reach vreg's low end while the line is slow
        Device("MBL", n, ("vreg", "vb", "vss", "vss"), s["w_sink"], s["l_sink"], m=s["m_bleed"]),
        Device("MPASS", p, ("vreg", "x", "vdd", "vdd"), s["w_pass"], s["l_pass"]),
        Device("MCAP", n, ("vss", "vreg", "vss", "vss"), s["w_cap"], s["l_cap"], m=s["m_cap"]),
    )
    return Cell("reg_bias", ("vctrl", "vreg", "vdd", "vss"), dev, params=s)
