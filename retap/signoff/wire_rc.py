"""Fallback extraction when klayout-pex is not available: a lumped wire R and C per pin net,
estimated with klayout.db from the drawn conductors and the kit's own interconnect stack (ITF).

Per polygon: R = sheet resistance x squares (length/width of the equivalent rectangle), and C to
the substrate by Sakurai-Tamaru's wire-over-plane formula,
C = eps * (1.15 * A / H + 2.80 * (T / H) ** 0.222 * P / 2), H the height of the conductor's
underside and T its thickness. No coupling between nets and nothing for unlabelled internal
nets: an estimate to keep the flow going, said so in signoff.json, not a sign-off extraction.
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import klayout.db as kdb

from retap.cells.base import Device
from retap.signoff import cdl

EPS0 = 8.854e-12  # F/m


def parse_itf(text: str) -> dict:
    """Conductor name -> (height of underside um, thickness um, ohm/sq, eps_r around it)."""
    rows = []
    for m in re.finditer(r"^(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        kv = dict(re.findall(r"(\w+)\s*=\s*([-\w.]+)", m.group(3)))
        rows.append((m.group(1), m.group(2), kv))
    z, out, er_below = 0.0, {}, 4.0
    for kind, name, kv in reversed(rows):  # the ITF lists the stack from the top down
        t = float(kv.get("THICKNESS", 0))
        if kind == "DIELECTRIC":
            z += t
            er_below = float(kv.get("ER", er_below))
        else:
            out[name] = (z, t, float(kv.get("RPSQ", 0)), er_below)
    return out


def _squares(area: float, perim: float) -> float:
    """Length/width of the rectangle with this area and perimeter (>= 1 for a square)."""
    half = perim / 2
    disc = max(half * half - 4 * area, 0.0)
    length = (half + math.sqrt(disc)) / 2
    width = max(half - length, 1e-3)
    return length / width


def net_rc(kit, gds, top: str) -> dict:
    """{pin net: (R ohm, C F)} for the nets named by labels on the kit's *_label layers."""
    stack = parse_itf(kit.path(kit.pex["itf"]).read_text())
    layout = kdb.Layout()
    layout.read(str(gds))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.cell(top), []))
    regs = {}
    for name in list(kit.pex["conductors"]) + list(kit.pex["vias"]):
        lay, dt = kit.layers[name]
        regs[name] = l2n.make_layer(layout.layer(lay, dt), name)
    for name in kit.pex["conductors"]:
        l2n.connect(regs[name])
        if f"{name}_label" in kit.layers:
            lay, dt = kit.layers[f"{name}_label"]
            txt = l2n.make_text_layer(layout.layer(lay, dt), name + "_label")
            l2n.connect(regs[name], txt)
    for via, (lo, hi) in kit.pex["vias"].items():
        l2n.connect(regs[lo], regs[via])
        l2n.connect(regs[via], regs[hi])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top) or next(l2n.netlist().each_circuit_top_down())
    dbu = layout.dbu
    out = {}
    for net in circuit.each_net():
        name = net.name
        if not name:
            continue
        r = c = 0.0
        for lname, itf_name in kit.pex["conductors"].items():
            h, t, rpsq, er = stack[itf_name]
            for poly in l2n.shapes_of_net(net, regs[lname], True).merged().each():
                a = poly.area() * dbu * dbu
                p = poly.perimeter() * dbu
                r += rpsq * _squares(a, p)
                c += EPS0 * er * (1.15 * a / h + 2.80 * (t / h) ** 0.222 * p / 2) * 1e-6
        out[name] = (r / 2, c)  # a wire's mean distance from its drive point: half its length
    return out


# supply nets keep their capacitance but get no series resistor: the polygon-sum R above is a
# wire's, and a supply is a mesh of rails and rings (the SG13G2 core's vdd came out at 1.6 kohm
# lumped in series with everything, which starved the whole core). Magic's SKY130 networks keep
# their supply R (retap.signoff.reduce no longer joins these nets); this estimate has no mesh
SUPPLY_NETS = ("vdd", "vss")


def extract(kit, gds, top: str, out_dir, cell=None) -> dict:
    """Write an ngspice subcircuit: the cell's devices, each pin net behind its wire R and C
    (a supply net with its C only)."""
    t0 = time.monotonic()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rc = net_rc(kit, gds, top)
    lines = [f"* wire-RC estimate (klayout.db + {kit.pex['itf']}), not a field-solver extraction"]
    if cell is not None:
        sub = next((d.nets[3] for d in cell.devices if d.role == "nmos"), cell.pins[-1])
        inner = {n: (f"{n}_w" if n in rc and n != sub and n not in SUPPLY_NETS else n)
                 for d in cell.devices for n in d.nets}
        lines.append(f".subckt {cell.name} {' '.join(cell.pins)}")
        for n, (r, c) in sorted(rc.items()):
            if n == sub or n not in inner:
                continue
            if n in SUPPLY_NETS:
                lines.append(f"Cw_{n} {n} {sub} {c:.6g}")
                continue
            lines.append(f"Rw_{n} {n} {n}_w {max(r, 1e-3):.6g}")
            lines.append(f"Cw_{n} {n}_w {sub} {c:.6g}")
        for d in cell.devices:
            nd = Device(d.name, d.role, tuple(inner[n] for n in d.nets), d.w, d.l, d.nf, d.m)
            lines.append(cdl.device_line(kit, nd))  # LVS form: total W and ng, as the deck checked it
        lines.append(f".ends {cell.name}")
    from retap.signoff.kpex import to_ngspice  # M/R/C cards of the kit's models -> X subcircuit calls

    text, _ = to_ngspice("\n".join(lines) + "\n", kit)
    path = out_dir / f"{top}_wire_rc.spice"
    path.write_text(text)
    nr = sum(1 for x in text.splitlines() if x.startswith("Rw_"))
    nc = sum(1 for x in text.splitlines() if x.startswith("Cw_") and float(x.split()[-1]) > 0)
    return {"r_count": nr, "c_count": nc, "netlist": str(path), "ports": list(cell.pins) if cell else None,
            "seconds": round(time.monotonic() - t0, 2), "by_net": {n: {"r_ohm": r, "c_f": c} for n, (r, c) in rc.items()}}
