"""Resistive interpolator: four sub-taps between neighbouring taps, each with a tap buffer.

A segment divides the edge travelling from tap ``a`` to tap ``b`` with four resistors; the
buffers' thresholds turn the weighted node voltages into edges a quarter tap apart. With four
equal resistors that holds only for straight ramps (below); the default splits the string
unevenly (``WEIGHTED``) to match the stage's real edge.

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

Without drivers, an uneven split of the same string (``WEIGHTED``) puts each node where the
stage's real (non-linear) edge crosses at k/4 of a tap: within ~0.2 sub at typical and both
extremes on the schematic, with no device added.

Resistors are the kit's ``res`` device (res_high_po on SKY130 at one of its fixed widths,
rppd on SG13G2 with its substrate terminal) with the body on vss.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device
from retap.cells.sizes import resolve
from retap.errors import InputError
from retap.kits import Kit

SUBTAPS = 4

# Same topology and pins as four equal resistors (a -> b, a buffer on a, n1, n2, n3), about the
# same total string length, only the split changed.
# Why: the stage output a does not ramp linearly (the strings pull it towards its neighbours,
# so it creeps up to the rail), so equal division puts n1's crossing ~100 ps after a's and the
# last ones ~10 ps apart. The split places each node where the measured crossing-time curve
# t(x) along the string reaches k/4 of a tap (retap/benches/interp_sizing.py: the corners' mean
# curve, typical and both extremes; re-run it when the stage is re-sized).
# SKY130, issue 16 (5.3 / 8.5 / 12.4 / 73.8 %): split against the *extracted* line of the re-sized
# stage (retap/cells/starved.py), drawn by the tile and extracted at each corner's R/C pairing,
# 8-tap line, middle segments, rising edge, at the lock vctrl; sub-tap spacings within a tap (ps)
# and worst |bin / 48.83 - 1|: tt 37.7/48.8/53.8/54.0 (0.23), ss 55.5/63.7/52.0/24.6 (0.50),
# ff 30.6/40.7/52.0/72.3 (0.48); the 32-tap line near lock: tt 37.9/49.0/54.0/54.7 (0.22),
# ss 56.0/64.0/51.8/24.1 (0.51), ff 30.6/40.7/52.0/72.3 (0.48). The old split (9.6 / 11.1 / 23.2
# / 56.1 %, fitted to the old stage's schematic) gave tt 50.4/57.8/70.0/17.0 and ss
# 73.5/70.6/63.8/-12.6 on this line: n3's buffer fired after tap k+1's own. interp_sizing's
# passes proposed splits the tile cannot draw (n3's track needs R0+R1+R2 within ~5.15 +
# 1.5 (R0 - 1) .. +2.7 um of it; R3 a multiple of 0.03 um: three equal pieces), so the split is
# the drawable one with the smallest predicted worst bin, from curves fitted to every split
# run (predictions within 0.01-0.02 of the runs). About 0.5 is the floor for any split here: the
# last bin at ss and at ff lie ~0.97 bin apart whatever n3's place (the string's RC against the
# stage's edge differs between the corners); a different string total or buffers would be next.
# SG13G2 (11.8 / 10.8 / 17.7 / 59.6 %, one pass from the SKY130 split on the stage with 0.13 um
# starvers; that split gave 0.34 sub at ff there): 8-tap line, tt 46.8/50.3/48.8/47.7 (0.04),
#   ss 53.3/49.0/45.7/46.6 (0.10), ff 43.0/51.9/51.2/46.6 (0.11); the 32-tap line at lock:
#   tt 47.5/50.7/48.7/48.4 (0.04), ss 53.4/49.0/45.8/47.0 (0.10), ff 44.2/52.8/51.0/47.3 (0.11).
# The equal string: 100.5/51.0/27.2/13.6 (1.10) on sky130 tt, 109.2/50.2/23.2/8.8 (1.29) on
# sg13g2 tt (its stage of the time). The layouts draw R0..R3 with these lengths, same width,
# a -> b: on SKY130 one poly strip with shared heads (retap/layout/polyres.draw_res_chain); on
# SG13G2 the tile's four-row rppd ladder (retap/layout/sg13g2_slice.plan_ladder): R0 and R1
# share a row, R3, longer than a row, is cut into pieces on the next rows (the LVS deck merges
# series pieces back into one R3).
WEIGHTED = {
    "sky130": {"rls": (1.06, 1.70, 2.48, 14.76)},   # um at W 0.35 (total 20 = 4 x rl 5)
    "sg13g2": {"rls": (3.79, 3.46, 5.67, 19.07)},   # um at w 0.5 (total 31.99 ~ 4 x rl 8)
}

DEFAULT_SIZES = {
    # res_high_po: W must be a drawn width the kit models (0.35 ... 5.73); L sets R (~325 ohm/sq).
    # rl0: series resistor to the end node's buffer (0: none). wdn/wdp/ld: tap driver switches,
    # wdsn/wdsp/lds: its starving devices (wdn 0: no driver, the stage drives the string).
    # Default: the driverless string split as WEIGHTED (above); rl is the equal-split length
    # (rls None) the split was derived from, kept for reports and the DRIVEN variant.
    # rls: per-resistor lengths R0..R3 (a -> b); None: all rl.
    "sky130": {"rw": 0.35, "rl": 5.0, "rls": WEIGHTED["sky130"]["rls"], "rl0": 0.0, "wbn": 0.42, "wbp": 0.84, "lb": 0.15,
               "wdn": 0.0, "wdp": 1.0, "ld": 0.15, "wdsn": 0.75, "wdsp": 1.5, "lds": 0.3},
    # rppd: ~260 ohm/sq at w 0.5.
    "sg13g2": {"rw": 0.5, "rl": 8.0, "rls": WEIGHTED["sg13g2"]["rls"], "rl0": 0.0, "wbn": 0.3, "wbp": 0.6, "lb": 0.13,
               "wdn": 0.0, "wdp": 1.0, "ld": 0.13, "wdsn": 0.75, "wdsp": 1.5, "lds": 0.3},
}

# Starved tap drivers + low-R string + matched end-buffer resistor (pass as interp_sizes).
# Inside the line the four sub-taps are within ~0.1 sub at tt on both kits, but the drivers are
# coupled through the low-R string and the first/last ~6 taps of the line settle slowly (worst
# sub DNL ~0.5 sub with 2 dummies, ~0.2-0.3 with 6). Neither layout generator draws the drivers
# or the fifth resistor yet, so this is not the default.
DRIVEN = {
    "sky130": {"rl": 2.0, "rls": None, "rl0": 2.0, "wdn": 0.5},
    "sg13g2": {"rl": 2.0, "rls": None, "rl0": 2.0, "wdn": 0.5},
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
    lengths = list(s["rls"]) if s["rls"] else [s["rl"]] * SUBTAPS
    if len(lengths) != SUBTAPS or min(lengths) <= 0:
        raise InputError("interp.rls", f"{s['rls']!r}: need {SUBTAPS} positive lengths", "R0..R3 lengths in um")
    devs = [Device(f"R{i}", "res", (nodes[i], nodes[i + 1], "vss"), s["rw"], lengths[i]) for i in range(SUBTAPS)]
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
