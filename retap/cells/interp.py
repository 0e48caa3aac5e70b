"""Resistive interpolator: four sub-taps between neighbouring taps, each with a tap buffer.

A segment divides the edge travelling from tap ``a`` to tap ``b`` with four equal resistors;
the buffers' thresholds turn the weighted node voltages into edges a quarter tap apart.

The division is linear only while both string ends ramp together: node k crosses threshold
k/4 of the way from a to b only if, over the whole tap interval, both end voltages are straight
ramps. The starved stage's own output cannot drive the string (high impedance: the neighbour's
string current bends its edge, and sub-taps came out ~102/52/24/11 ps instead of 4 x 49 ps on
SKY130). So every stage output drives its string ends through a tap driver: an inverter starved
by the line's own vctrl/vbp, so its edge (load * vdd / starved current) stays a few tap delays
long at every corner, and its gate is the only load the stage sees (the same for every stage).

Each sub-tap buffer sees the string node through a Thevenin resistance (0.75 R, R, 0.75 R for
n1..n3); the buffer on the end node ``a`` gets its own series resistor ``rl0`` (no DC current)
so its gate lags by about the same R*C as the inner ones, and the spacings stay even.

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
    # rl0: series resistor to the end node's buffer (0: none). wdn/wdp/ld: tap driver switches,
    # wdsn/wdsp/lds: its starving devices (wdn 0: no driver, the stage drives the string).
    # Defaults are still the driverless string the layout generators draw; see DRIVEN.
    "sky130": {"rw": 0.35, "rl": 5.0, "rl0": 0.0, "wbn": 0.42, "wbp": 0.84, "lb": 0.15,
               "wdn": 0.0, "wdp": 1.0, "ld": 0.15, "wdsn": 0.75, "wdsp": 1.5, "lds": 0.3},
    # rppd: ~260 ohm/sq at w 0.5.
    "sg13g2": {"rw": 0.5, "rl": 8.0, "rl0": 0.0, "wbn": 0.3, "wbp": 0.6, "lb": 0.13,
               "wdn": 0.0, "wdp": 1.0, "ld": 0.13, "wdsn": 0.75, "wdsp": 1.5, "lds": 0.3},
}

# Starved tap drivers + low-R string + matched end-buffer resistor (pass as interp_sizes).
# Inside the line the four sub-taps are within ~0.1 sub at tt on both kits, but the drivers are
# coupled through the low-R string and the first/last ~6 taps of the line settle slowly (worst
# sub DNL ~0.5 sub with 2 dummies, ~0.2-0.3 with 6). Neither layout generator draws the drivers
# or the fifth resistor yet, so this is not the default.
DRIVEN = {
    "sky130": {"rl": 2.0, "rl0": 2.0, "wdn": 0.5},
    "sg13g2": {"rl": 2.0, "rl0": 2.0, "wdn": 0.5},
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
    gates = nodes[:SUBTAPS]
    if s["rl0"] > 0:
        # Listed first and in series with R0 (n0 -> a): layouts draw the resistors as one strip.
        gates = ["n0", *gates[1:]]
        devs.insert(0, Device("RG", "res", ("n0", "a", "vss"), s["rw"], s["rl0"]))
    for i in range(SUBTAPS):
        devs += [Device(f"MBP{i}", "pmos", (f"s{i}", gates[i], "vdd", "vdd"), s["wbp"], s["lb"]),
                 Device(f"MBN{i}", "nmos", (f"s{i}", gates[i], "vss", "vss"), s["wbn"], s["lb"])]
    pins = ("a", "b", *[f"s{i}" for i in range(SUBTAPS)], "vdd", "vss")
    return Cell("interp_segment", pins, tuple(devs), params=s)


def resistance_ohm(kit: Kit, **overrides) -> float:
    """Rough body resistance of one interpolator resistor (sheet x squares), for reports."""
    s = sizes(kit, **overrides)
    return kit.res["sheet_ohm_per_sq"] * s["rl"] / s["rw"]


def driver(kit: Kit, **overrides) -> Cell | None:
    """Starved inverter between a tap and its string ends (pins inp, out, vctrl, vbp, vdd, vss),
    or None (wdn 0). Its starving devices are a quarter of the stage's: a slow, straight edge."""
    s = sizes(kit, **overrides)
    if s["wdn"] <= 0:
        return None
    devs = (Device("MDPS", "pmos", ("dp", "vbp", "vdd", "vdd"), s["wdsp"], s["lds"]),
            Device("MDP", "pmos", ("out", "inp", "dp", "vdd"), s["wdp"], s["ld"]),
            Device("MDN", "nmos", ("out", "inp", "dn", "vss"), s["wdn"], s["ld"]),
            Device("MDNS", "nmos", ("dn", "vctrl", "vss", "vss"), s["wdsn"], s["lds"]))
    return Cell("interp_driver", ("inp", "out", "vctrl", "vbp", "vdd", "vss"), devs, params=s)
