"""Resistive interpolator: four sub-taps between neighbouring taps, each with a tap buffer.

A segment divides the edge travelling from tap ``a`` to tap ``b`` with four equal resistors;
the buffers' thresholds turn the weighted node voltages into edges a quarter tap apart. The
string loads both taps, which is why the line builds it into every stage's load (dummies too).

Resistors are the kit's ``res`` device (res_high_po on SKY130 at one of its fixed widths,
rppd on SG13G2 with its substrate terminal) with the body on vss.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device
from retap.cells.sizes import resolve
from retap.errors import InputError
from retap.kits import Kit

SUBTAPS = 4

DEFAULT_SIZES = {
    # res_high_po: W must be a drawn width the kit models (0.35 ... 5.73); L sets R (~325 ohm/sq).
    # wdn/wdp/ld: optional tap driver between stage output and string (wdn 0: none, the string
    # loads the stage directly).
    "sky130": {"rw": 0.35, "rl": 5.0, "wbn": 0.42, "wbp": 0.84, "lb": 0.15, "wdn": 0.0, "wdp": 0.0, "ld": 0.15},
    # rppd: ~260 ohm/sq at w 0.5.
    "sg13g2": {"rw": 0.5, "rl": 8.0, "wbn": 0.3, "wbp": 0.6, "lb": 0.13, "wdn": 0.0, "wdp": 0.0, "ld": 0.13},
}


def sizes(kit: Kit, **overrides) -> dict:
    s = resolve(DEFAULT_SIZES, kit.name, overrides, "interp")
    widths = kit.res.get("widths_um")
    if widths and not any(abs(s["rw"] - w) < 1e-9 for w in widths):
        raise InputError("interp.rw", f"{s['rw']} um is not a width {kit.res['device']} is modelled at",
                         ", ".join(f"{w:g}" for w in widths))
    return s


def segment(kit: Kit, **overrides) -> Cell:
    """Pins (a, b, s0..s3, vdd, vss): s_k is the buffered (inverted) sub-tap k/4 of the way a->b."""
    s = sizes(kit, **overrides)
    nodes = ["a", "n1", "n2", "n3", "b"]
    devs = [Device(f"R{i}", "res", (nodes[i], nodes[i + 1], "vss"), s["rw"], s["rl"]) for i in range(SUBTAPS)]
    for i in range(SUBTAPS):
        devs += [Device(f"MBP{i}", "pmos", (f"s{i}", nodes[i], "vdd", "vdd"), s["wbp"], s["lb"]),
                 Device(f"MBN{i}", "nmos", (f"s{i}", nodes[i], "vss", "vss"), s["wbn"], s["lb"])]
    pins = ("a", "b", *[f"s{i}" for i in range(SUBTAPS)], "vdd", "vss")
    return Cell("interp_segment", pins, tuple(devs), params=s)


def resistance_ohm(kit: Kit, **overrides) -> float:
    """Rough body resistance of one interpolator resistor (sheet x squares), for reports."""
    s = sizes(kit, **overrides)
    return kit.res["sheet_ohm_per_sq"] * s["rl"] / s["rw"]


def driver(kit: Kit, **overrides) -> Cell | None:
    """Inverter between a tap and its string ends (pins inp, out, vdd, vss), or None.

    A starved stage has a high output impedance: the string to a neighbour still at the other
    level drags the tap's edge above mid-swing, and the sub-taps bunch up (about 102/52/24/11 ps
    instead of 4 x 49 ps on SKY130 at typical). A driver whose edge lasts about two tap delays
    restores the linear division."""
    s = sizes(kit, **overrides)
    if s["wdn"] <= 0:
        return None
    devs = (Device("MDP", "pmos", ("out", "inp", "vdd", "vdd"), s["wdp"], s["ld"]),
            Device("MDN", "nmos", ("out", "inp", "vss", "vss"), s["wdn"], s["ld"]))
    return Cell("interp_driver", ("inp", "out", "vdd", "vss"), devs, params=s)
