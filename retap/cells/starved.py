"""Current-starved inverter pair: the delay stage and the shared bias mirror.

Each stage is two inverters whose pull-down is starved by an NMOS gated by ``vctrl`` and whose
pull-up is starved by a PMOS gated by ``vbp``; one bias branch per line turns ``vctrl`` into
``vbp`` so both edges are slowed alike (a line that slows only one edge drifts duty cycle).
Two inversions per stage keep every tap the same polarity.

Starving devices are long so that they, not the switches, limit the current across the whole
control range; very wide ones stop limiting (their channel charge feeds the edge).
"""
from __future__ import annotations

from retap.cells.base import Cell, Device
from retap.cells.sizes import resolve
from retap.kits import Kit

DIFFERENTIAL = False
STARVING = ("MNS1", "MPS1", "MNS2", "MPS2")

# um. Switches near minimum (their capacitance is the load), starving devices long.
DEFAULT_SIZES = {
    "sky130": {"wn": 1.0, "ln": 0.15, "wp": 2.0, "lp": 0.15,
               "wns": 3.0, "lns": 0.3, "wps": 6.0, "lps": 0.3,
               # bias branch a quarter of one starving device: less static current, same vbp
               "wnb": 0.75, "lnb": 0.3, "wpb": 1.5, "lpb": 0.3},
    # SG13G2 at 1.08 V, ss, 125 C is the slow end: wider switches than SKY130 for the same load.
    "sg13g2": {"wn": 1.2, "ln": 0.13, "wp": 2.4, "lp": 0.13,
               "wns": 4.0, "lns": 0.3, "wps": 8.0, "lps": 0.3,
               "wnb": 1.0, "lnb": 0.3, "wpb": 2.0, "lpb": 0.3},
}


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "starved")


def _starved_inverter(i: int, inp: str, out: str, s: dict) -> list[Device]:
    pn, nn = f"ps{i}", f"ns{i}"
    return [
        Device(f"MPS{i}", "pmos", (pn, "vbp", "vdd", "vdd"), s["wps"], s["lps"]),
        Device(f"MP{i}", "pmos", (out, inp, pn, "vdd"), s["wp"], s["lp"]),
        Device(f"MN{i}", "nmos", (out, inp, nn, "vss"), s["wn"], s["ln"]),
        Device(f"MNS{i}", "nmos", (nn, "vctrl", "vss", "vss"), s["wns"], s["lns"]),
    ]


def stage(kit: Kit, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    devs = _starved_inverter(1, "inp", "mid", s) + _starved_inverter(2, "mid", "outp", s)
    return Cell("starved_stage", ("inp", "outp", "vctrl", "vbp", "vdd", "vss"), tuple(devs), params=s)


def bias(kit: Kit, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    devs = (Device("MNB", "nmos", ("vbp", "vctrl", "vss", "vss"), s["wnb"], s["lnb"]),
            Device("MPB", "pmos", ("vbp", "vbp", "vdd", "vdd"), s["wpb"], s["lpb"]))
    return Cell("starved_bias", ("vctrl", "vbp", "vdd", "vss"), devs, params=s)
