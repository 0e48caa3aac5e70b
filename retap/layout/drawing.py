"""A gdstk cell that takes shapes by the kit's generic layer names, snapped to the kit grid.

Kit-free: layer numbers and the grid come from the kit object, so generators never name a
GDS layer number themselves.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from retap.errors import InputError


@dataclass(frozen=True)
class Access:
    """Where a device terminal can be reached from above: an upper-metal pad centred at (x, y)."""

    net: str
    x: float
    y: float


class Drawing:
    def __init__(self, kit, name: str):
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.grid = kit.rules.get("grid", 0.005)

    def snap(self, v: float) -> float:
        return round(round(v / self.grid) * self.grid, 6)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.kit.layers[name]
        except KeyError:
            raise InputError("layer", f"{self.kit.name} has no layer {name!r}", ", ".join(self.kit.layers)) from None

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float):
        lay, dt = self.layer(layer)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        # snap the corner and the size, not both edges: a contact stays exactly Cnt_a wide
        w, h = self.snap(x1 - x0), self.snap(y1 - y0)
        x0, y0 = self.snap(x0), self.snap(y0)
        x1, y1 = round(x0 + w, 6), round(y0 + h, 6)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def square(self, layer: str, cx: float, cy: float, side: float):
        self.rect(layer, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)

    def label(self, layer: str, text: str, x: float, y: float):
        lay, dt = self.layer(layer)
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=lay, texttype=dt))

    def bbox(self, layers: tuple = ()) -> tuple[float, float, float, float]:
        """Bounding box of all shapes, or only of those on the given generic layers."""
        want = {self.layer(n) for n in layers}
        xs, ys = [], []
        for p in self.cell.polygons:
            if want and (p.layer, p.datatype) not in want:
                continue
            (a, b), (c, d) = p.bounding_box()
            xs += [a, c]
            ys += [b, d]
        if not xs:
            return (0.0, 0.0, 0.0, 0.0)
        return (min(xs), min(ys), max(xs), max(ys))

    def write(self, path) -> None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        lib.write_gds(str(path))


class Shifted:
    """The same drawing seen with its origin moved to (dx, dy): generators draw at (0, 0)."""

    def __init__(self, dw: Drawing, dx: float, dy: float):
        self.dw, self.dx, self.dy = dw, dx, dy
        self.kit, self.snap = dw.kit, dw.snap

    def rect(self, layer, x0, y0, x1, y1):
        self.dw.rect(layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def square(self, layer, cx, cy, side):
        self.dw.square(layer, cx + self.dx, cy + self.dy, side)

    def label(self, layer, text, x, y):
        self.dw.label(layer, text, x + self.dx, y + self.dy)

    def access(self, net, x, y) -> Access:
        return Access(net, round(x + self.dx, 6), round(y + self.dy, 6))
