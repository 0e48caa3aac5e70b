"""The small blocks the SG13G2 sign-off flow is proven on: an inverter, the current-starved
stage with its bias mirror (from ``retap.cells.starved``), and an rppd + cap_cmim pair."""
from __future__ import annotations

from retap.cells import starved
from retap.cells.base import Cell, Device


def inverter(kit, wn: float = 0.5, wp: float = 1.0, l: float = 0.13, nf: int = 2) -> Cell:
    return Cell("inv", ("a", "y", "vdd", "vss"),
                (Device("MN", "nmos", ("y", "a", "vss", "vss"), wn, l, nf),
                 Device("MP", "pmos", ("y", "a", "vdd", "vdd"), wp, l, nf)))


def starved_with_bias(kit, **sizes) -> Cell:
    """One delay stage and the mirror that makes its vbp from vctrl, as one flat block."""
    st, bi = starved.stage(kit, **sizes), starved.bias(kit, **sizes)
    pins = tuple(dict.fromkeys(st.pins + bi.pins))
    return Cell("starved_stage_bias", pins, st.devices + bi.devices, params=st.params)


def rc(kit, w: float = 0.5, l: float = 2.0, c_side: float = 5.0) -> Cell:
    """rppd (body on vss) in series with a cap_cmim."""
    return Cell("rc", ("a", "b", "t", "vss"),
                (Device("R1", "res", ("a", "b", "vss"), w, l),
                 Device("C1", "mim", ("t", "b"), c_side, c_side)))


def sweep(kit) -> Cell:
    """Every generator over a spread of sizes (minimum to wide, one to five fingers): one DRC run
    shows the generators keep the rules beyond the few sizes the DLL uses."""
    devs, i = [], 0
    for role, body in (("nmos", "vss"), ("pmos", "vdd")):
        for w, l, nf in [(0.3, 0.13, 1), (0.35, 0.13, 4), (1.0, 0.5, 3), (2.0, 1.0, 2), (0.55, 0.25, 5), (5.0, 0.13, 1)]:
            i += 1
            devs.append(Device(f"M{i}", role, (f"d{i}", f"g{i}", body, body), w, l, nf))
    for w, l in [(0.5, 0.5), (1.0, 3.0), (2.0, 10.0), (0.7, 1.3)]:
        i += 1
        devs.append(Device(f"R{i}", "res", (f"d{i}", f"g{i}", "vss"), w, l))
    for w, l in [(1.64, 1.64), (3.0, 7.0), (10.0, 4.0)]:
        i += 1
        devs.append(Device(f"C{i}", "mim", (f"d{i}", f"g{i}"), w, l))
    pins = tuple(sorted({n for d in devs for n in d.nets}))
    return Cell("sweep", pins, tuple(devs))


def blocks(kit) -> dict:
    return {c.name: c for c in (inverter(kit), starved_with_bias(kit), rc(kit))}
