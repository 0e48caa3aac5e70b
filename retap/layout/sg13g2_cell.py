"""Layout of a flat ``Cell`` on SG13G2: its devices in one row, each in its own tap ring,
wired by the channel router. The netlist comes from the same ``Cell``, so LVS compares two
views of one description.
"""
from __future__ import annotations

from pathlib import Path

from retap.cells.base import Cell
from retap.errors import InputError
from retap.layout import sg13g2_devices as dev
from retap.layout.channel import route
from retap.layout.drawing import Drawing, Shifted

RING_MARGIN = 0.45  # um from a device's outline to the inner edge of its tap ring
SLOT_GAP = 1.3  # um between neighbouring rings: clears NWell-to-NWell (NW_b) and NWell-to-ptap
# um between devices sharing a ring: risers of neighbours stay one ACCESS_PITCH apart, and
# pSD, EXTBlock and Metal spacings are met with room
DEVICE_GAP = 0.45


def _ring_kind(role: str) -> str | None:
    return {"nmos": "p", "pmos": "n", "res": "p"}.get(role)


def _draw_device(v, d) -> tuple[tuple, list]:
    if d.role in ("nmos", "pmos"):
        return dev.mos(v, d.role, d.w, d.l, d.nf, d.nets)
    if d.role == "res":
        return dev.rppd(v, d.w, d.l, d.nets)
    if d.role == "mim":
        return dev.cmim(v, d.w, d.l, d.nets)
    raise InputError("device.role", f"{d.role!r} has no SG13G2 generator", "nmos, pmos, res, mim")


def _body_net(d) -> str | None:
    i = {"nmos": 3, "pmos": 3, "res": 2}.get(d.role)
    return None if i is None else d.nets[i]


def _groups(cell: Cell, share: bool) -> list[tuple]:
    """[(ring kind or None, body net, [devices])]: one ring per kind and body net when shared."""
    out, index = [], {}
    for d in cell.devices:
        kind = _ring_kind(d.role)
        key = (kind, _body_net(d))
        if share and kind and key in index:
            out[index[key]][2].append(d)
            continue
        index[key] = len(out)
        out.append((kind, _body_net(d), [d]))
    return out


def draw(kit, cell: Cell, *, share_rings: bool = True) -> Drawing:
    """Draw a flat cell: devices side by side, one tap ring per kind and body net
    (``share_rings=False``: one ring per device), the router's channel above.

    Devices with m > 1 are not laid out (use nf)."""
    if cell.instances:
        raise InputError("layout", f"{cell.name} has instances; this generator draws flat cells", "a flat Cell")
    subs = {d.nets[3] for d in cell.devices if d.role == "nmos"} | {d.nets[2] for d in cell.devices if d.role == "res"}
    if len(subs) > 1:
        raise InputError("layout", f"{cell.name}: nmos/res bodies on {sorted(subs)} share one substrate", "one body net")
    for d in cell.devices:
        if d.m != 1:
            raise InputError(f"{d.name}.m", f"{d.m}", "1 (draw fingers with nf)")
    dw = Drawing(kit, cell.name)
    x = 0.0
    accesses, top = [], 0.0
    for kind, body, devs in _groups(cell, share_rings):
        # place the group's devices bottom-aligned, DEVICE_GAP apart, in group coordinates
        places, gx, gh = [], 0.0, 0.0
        for d in devs:
            bbox, _ = _draw_device(Shifted(Drawing(kit, "scratch"), 0, 0), d)
            places.append((d, gx - bbox[0], -bbox[1]))
            gx += bbox[2] - bbox[0] + DEVICE_GAP
            gh = max(gh, bbox[3] - bbox[1])
        content = (0.0, 0.0, gx - DEVICE_GAP, gh)
        if kind:
            inner = (content[0] - RING_MARGIN, content[1] - RING_MARGIN,
                     content[2] + RING_MARGIN, content[3] + RING_MARGIN)
            outer, _ = dev.tap_ring(Shifted(Drawing(kit, "scratch"), 0, 0), inner, kind, body)
        else:
            outer = content
        ox, oy = x - outer[0], -outer[1]
        for d, dx, dy in places:
            _, acc = _draw_device(Shifted(dw, ox + dx, oy + dy), d)
            accesses += acc
        if kind:
            _, ring_acc = dev.tap_ring(Shifted(dw, ox, oy), inner, kind, body)
            accesses.append(ring_acc)
        top = max(top, outer[3] - outer[1])
        x += outer[2] - outer[0] + SLOT_GAP
    r = kit.rules
    pw, ph = dev.pad_size(kit)
    dw.tracks = route(dw, accesses, top, pins=cell.pins, space=r["Mn_b"], via_size=r["Vn_a"],
                      width=pw, pad_h=ph)  # net -> track y, for probes and tests
    dw.accesses = accesses
    return dw


def write(kit, cell: Cell, path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(kit, cell, **kw).write(path)
    return path
