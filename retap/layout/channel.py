"""A one-sided channel router: every net gets a horizontal track above the device row, and each
terminal climbs to its track on a vertical riser.

Kit-free: it draws on generic layer names (riser metal, track metal, the via between) and
asks the kit only through the drawing. It relies on the generators' promise that risers stand
at distinct x, at least one pitch apart, and that nothing on the riser metal lies above the
row except risers.
"""
from __future__ import annotations

from collections import defaultdict

from retap.errors import InputError
from retap.layout.drawing import Access, Drawing


def route(dw: Drawing, accesses: list[Access], row_top: float, *, pins: tuple = (),
          riser: str = "metal3", track: str = "metal4", via: str = "via3",
          width: float = 0.3, via_size: float = 0.19, pad_h: float = 0.5,
          space: float = 0.21, pitch: float = 0.75, clearance: float = 0.8) -> dict:
    """Draw tracks and risers; label pin tracks. Returns {net: track y}."""
    xs = sorted(a.x for a in accesses)
    for a, b in zip(xs, xs[1:]):
        if b - a < width + space - 1e-9:
            raise InputError("layout", f"two risers {b - a:.3f} um apart at x={a:g}", "distinct access columns")
    by_net = defaultdict(list)
    for a in accesses:
        by_net[a.net].append(a)
    order = [p for p in pins if p in by_net] + sorted(n for n in by_net if n not in pins)
    missing = [p for p in pins if p not in by_net]
    if missing:
        raise InputError("layout", f"pin(s) {', '.join(missing)} touch no device", "pins that are device nets")
    tracks = {}
    for k, net in enumerate(order):
        y = dw.snap(row_top + clearance + k * pitch)
        tracks[net] = y
        pts = by_net[net]
        x0 = min(a.x for a in pts) - width / 2
        x1 = max(a.x for a in pts) + width / 2
        if x1 - x0 < 0.6:
            x1 = x0 + 0.6  # keeps a lone stub above the minimum area
        dw.rect(track, x0, y - width / 2, x1, y + width / 2)
        for a in pts:
            dw.rect(riser, a.x - width / 2, a.y - pad_h / 2, a.x + width / 2, y + width / 2)
            dw.square(via, a.x, y, via_size)
        if net in pins:  # the pin shape only at the port, not along the track (issue 37)
            dw.rect(f"{track}_pin", x0, y - width / 2, min(x1, x0 + 2 * width), y + width / 2)
            dw.label(f"{track}_label", net, x0 + width / 2, y)
    return tracks
