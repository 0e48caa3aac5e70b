"""Current-starved inverter pair: the delay stage and the line's bias (its control law).

Each stage is two inverters whose pull-down is starved by an NMOS and whose pull-up is starved
by a PMOS; one bias branch per line turns ``vctrl`` into the starvers' gate voltages so both
edges are slowed alike (a line that slows only one edge drifts duty cycle). Two inversions per
stage keep every tap the same polarity.

Two control laws (``CONTROL_LAW``):
* ``direct``: the NMOS starvers' gates are ``vctrl`` itself, mirrored once to ``vbp``. The stage
  current goes as vctrl's overdrive and dies near threshold: the lock point sits in the knee just
  above it, Kvcdl there is steep and differs ~2x over corners (issue 28, measured on 355c30a).
* ``vi``: a linear voltage-to-current converter. vctrl drives a source-degenerated NMOS (MNV
  over the poly resistor RV), whose current flows in a wide PMOS diode MPA (``va``: its drain
  stays high, so MNV stays saturated up to the top of the range); MPM copies it into the NMOS
  diode MNB (``vbn``), where the floor current through RF (from vdd) joins it, and MNM copies
  MNB into the PMOS diode MPB (``vbp``); the stages' starvers mirror vbn and vbp. Small diodes
  give the mirrors their gain: the starvers reach the gate drive they need at the top of the
  range. The current rises about as (vctrl - Vgs) / RV above the floor; the floor flows
  through both diodes, so both starvers keep a balanced current at vctrl = 0 and the line
  propagates over the whole control range. MOS capacitors MCN/MCP hold vbn/vbp against the
  stages' switching kicks. After extraction the lock point still sits where MNV turns on at tt
  and ff and near the stage's fastest at ss (docs/line-layout.md): the extracted stage at
  ss/1.62 V/125 C is within 15 % of T/32 with its starvers fully on, so the slow corner needs
  near the most current the law gives while the others need little.

Starving devices are long so that they, not the switches, limit the current across the whole
control range; very wide ones stop limiting (their channel charge feeds the edge).
"""
from __future__ import annotations


from retap.cells.base import Cell, Device
from retap.cells.sizes import resolve
from retap.kits import Kit

DIFFERENTIAL = False

# um. Switches near minimum (their capacitance is the load), starving devices long.
DEFAULT_SIZES = {
    # SKY130: sized against the extracted line (issue 16: draw with retap.layout.tile, extract
    # with Magic at the paired R/C corner, simulate the 8-tap line, size, again). The slow end is
    # ss/1.62 V/125 C with the kit's libs.tech/ngspice library (13-19 % slower there than
    # combined), at vctrl = 90 % of vdd, the rising tap edge. At the old sizes (1/2 um switches,
    # 3/6 um starvers at L 0.3) it took 307 ps there (242 with combined). Starvers at minimum
    # length gave the most for nothing (247 ps); beyond that the stage loads itself: switches
    # 2/4 um and starvers 3.25x/2.25x them (6.5/9 um) 195 ps (163 with combined). Wider still
    # helps little (8/12 um starvers 187 ps) and costs height: each um of wns + wps is about
    # 430 um2 of the 32-tap line, and the core holds 20,000 um2; pMOS starvers past ~12 um
    # break the latch-up rule (p diffusion within 15 um of an n-tap). The bias pMOS is half
    # the stage's NMOS-to-PMOS ratio (wpb/wps = 0.8/9 against wnb/wns = 1.6/6.5): vbp sits
    # lower, the pull-ups carry more than the pull-downs, and the rising edge (the tap's
    # pull-up on the heavier tap node) catches up (197 -> 195 ps).
    "sky130": {"wn": 2.0, "ln": 0.15, "wp": 4.0, "lp": 0.15,
               "wns": 6.5, "lns": 0.15, "wps": 9.0, "lps": 0.15,
               # The vi law (issue 28), sized on the extracted stages (the drawn line's netlist with
               # its bias cut out and this one put in, three short corners, both edges): MNV over RV
               # the converter into the wide PMOS diode MPA; MPM copies it 2:1 into the vbn diode MNB,
               # where RF adds the floor current from vdd; MNM copies MNB into the vbp diode MPB. The
               # diodes are at minimum width so the starvers (15x/21x them) reach the gate drive the
               # slow corner needs: the extracted stage at ss/1.62 V/125 C is 166 ps a tap with its
               # starvers fully on and 180 here at 90 % of vdd (a 1:1 copy and RV 18 um: 196, no
               # coverage). RF sets the floor: 240 um (about 220 kohm) gives 300-360 ps a tap at vctrl
               # = 0, slower than T/32 at ff, alive at ss (130 um: 236 ps at tt). wnm 0.7 against wnb
               # 0.42 gives the pull-ups 1.7x: the two edges within 4 % at mid-range (0.42: 9 %).
               "wnv": 4.0, "lnv": 0.5, "rw": 0.35, "rvl": 30.0, "rfl": 240.0, "wpa": 4.0,
               "wpm": 8.0, "wnb": 0.42, "lnb": 0.15, "wnm": 0.7, "wpb": 0.42, "lpb": 0.15,
               "wc": 5.0, "lc": 10.0},
    # SG13G2 at 1.08 V, ss, 125 C is the slow end: wider switches than SKY130 for the same load.
    # Starvers at minimum length (0.13): with L 0.3 the fastest stage at ss/low/125C was 170 ps
    # (4-tap sweep; 168.6 on the 32-tap line), slower than 0.75 T/32 = 146.5 ps, so a 0.75 T
    # period step could not relock; L 0.13 gives 137 ps there (retap.benches.starved_sizing),
    # where widening (W 8/16 at L 0.3: 140 ps) costs 35 % more line area. Wider switches only
    # add self-load (W 2/4: 184 ps). The bias mirror takes the starvers' length (a mirror of
    # unequal L does not copy the current) and its PMOS is half the NMOS-to-PMOS ratio of the
    # stage (wpb/wps = 1/16 against wnb/wns = 1/8): the pull-ups carry twice the pull-downs'
    # current, so the NMOS starvers set both tap edges (each tap edge is one pull-down and one
    # pull-up). With the two sides balanced, halving any one starver moved its edge by only
    # 0.29-0.31 tap, inside the 0.3 tap DNL limit a halved starver must exceed; now MNS1/MNS2
    # halved move it by 0.54/0.41 tap (4-tap line, tt lock point; MPS1/MPS2 0.20).
    # Bias devices 1.0 um, not 0.5 (same ratios, the bias branch's static current ~doubles): at
    # 0.5/0.13 one mismatch draw in 16 (tt seed 7 with a halved starver) left ngspice without an
    # operating point at vbp ("timestep too small"); at 1.0 it converges.
    "sg13g2": {"wn": 1.2, "ln": 0.13, "wp": 2.4, "lp": 0.13,
               "wns": 4.0, "lns": 0.13, "wps": 8.0, "lps": 0.13,
               "wnb": 1.0, "lnb": 0.13, "wpb": 1.0, "lpb": 0.13},
}


# Which law each kit's line is drawn with. SG13G2 keeps the direct law until its line is drawn
# by the kit-free tile (issue 17), which then takes the vi law too.
CONTROL_LAW = {"sky130": "vi", "sg13g2": "direct"}


def law(kit: Kit, override: str | None = None) -> str:
    if override is not None and override not in ("vi", "direct"):
        raise ValueError(f"control law {override!r}: 'vi' or 'direct'")
    return override or CONTROL_LAW[kit.name]


def nmos_gate(kit: Kit, override: str | None = None) -> str:
    """The net on the NMOS starvers' gates: vctrl itself (direct) or the bias's vbn (vi)."""
    return "vbn" if law(kit, override) == "vi" else "vctrl"


def with_law(name: str):
    """This module as a delay cell of the given control law (retap.cells.line reads stage, bias
    and DIFFERENTIAL): the fold tiler's tests draw the direct law's two-device bias on SKY130."""
    import functools
    import types
    return types.SimpleNamespace(__name__=__name__, DIFFERENTIAL=False,
                                 stage=functools.partial(stage, law_override=name),
                                 bias=functools.partial(bias, law_override=name))


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "starved")


def _starved_inverter(i: int, inp: str, out: str, s: dict, gn: str) -> list[Device]:
    pn, nn = f"ps{i}", f"ns{i}"
    return [
        Device(f"MPS{i}", "pmos", (pn, "vbp", "vdd", "vdd"), s["wps"], s["lps"]),
        Device(f"MP{i}", "pmos", (out, inp, pn, "vdd"), s["wp"], s["lp"]),
        Device(f"MN{i}", "nmos", (out, inp, nn, "vss"), s["wn"], s["ln"]),
        Device(f"MNS{i}", "nmos", (nn, gn, "vss", "vss"), s["wns"], s["lns"]),
    ]


def stage(kit: Kit, law_override: str | None = None, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    gn = nmos_gate(kit, law_override)
    devs = _starved_inverter(1, "inp", "mid", s, gn) + _starved_inverter(2, "mid", "outp", s, gn)
    return Cell("starved_stage", ("inp", "outp", gn, "vbp", "vdd", "vss"), tuple(devs), params=s)


def bias(kit: Kit, law_override: str | None = None, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    if law(kit, law_override) == "direct":
        devs = (Device("MNB", "nmos", ("vbp", "vctrl", "vss", "vss"), s["wnb"], s["lnb"]),
                Device("MPB", "pmos", ("vbp", "vbp", "vdd", "vdd"), s["wpb"], s["lpb"]))
        return Cell("starved_bias", ("vctrl", "vbp", "vdd", "vss"), devs, params=s)
    devs = (Device("MNV", "nmos", ("va", "vctrl", "vs", "vss"), s["wnv"], s["lnv"]),
            Device("RV", "res", ("vs", "vss", "vss"), s["rw"], s["rvl"]),
            Device("RF", "res", ("vbn", "vdd", "vss"), s["rw"], s["rfl"]),
            Device("MPA", "pmos", ("va", "va", "vdd", "vdd"), s["wpa"], s["lpb"]),
            Device("MPM", "pmos", ("vbn", "va", "vdd", "vdd"), s["wpm"], s["lpb"]),
            Device("MNB", "nmos", ("vbn", "vbn", "vss", "vss"), s["wnb"], s["lnb"]),
            Device("MNM", "nmos", ("vbp", "vbn", "vss", "vss"), s["wnm"], s["lnb"]),
            Device("MPB", "pmos", ("vbp", "vbp", "vdd", "vdd"), s["wpb"], s["lpb"]),
            Device("MCN", "nmos", ("vss", "vbn", "vss", "vss"), s["wc"], s["lc"]),
            Device("MCP", "pmos", ("vdd", "vbp", "vdd", "vdd"), s["wc"], s["lc"]))
    return Cell("starved_bias", ("vctrl", "vbn", "vbp", "vdd", "vss"), devs, params=s)
