"""Contact and via stacks between li and met4, sized from the kit's rule table.

Each cut layer names its rules by the rule-manual entries the kit carries, so the same code
draws any stack the kit's rules describe; pads are square with the larger of the two
enclosure rules on every side, which satisfies both the all-round and the two-sided rule.
"""
from __future__ import annotations

import math

# cut layer -> (lower metal, upper metal, size, space, lower enclosures, upper enclosures,
#               lower min area, upper min area) as rule names
CUTS = {
    "mcon": ("li", "met1", "ct.1", "ct.2", ("ct.4",), ("m1.4", "m1.5"), "li.6", "m1.6"),
    "via1": ("met1", "met2", "via.1a", "via.2", ("via.4a", "via.5a"), ("m2.4", "m2.5"), "m1.6", "m2.6"),
    "via2": ("met2", "met3", "via2.1a", "via2.2", ("via2.4", "via2.5"), ("m3.4",), "m2.6", "m3.6"),
    "via3": ("met3", "met4", "via3.1", "via3.2", ("via3.4", "via3.5"), ("m4.3",), "m3.6", "m4.4a"),
}
STACK = ("li", "met1", "met2", "met3", "met4")
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}


def rule(kit, name: str) -> float:
    return kit.rules[name]


def cut_size(kit, cut: str) -> float:
    return rule(kit, CUTS[cut][2])


def pad_side(kit, cut: str, which: str) -> float:
    """Side of the square metal pad below ('lower') or above ('upper') one cut."""
    lo, up, size, _sp, enc_lo, enc_up, area_lo, area_up = CUTS[cut]
    encs, area = (enc_lo, area_lo) if which == "lower" else (enc_up, area_up)
    side = rule(kit, size) + 2 * max(rule(kit, e) for e in encs)
    if area:
        side = max(side, math.sqrt(rule(kit, area)))
    width_rule = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
    metal = lo if which == "lower" else up
    side = max(side, rule(kit, width_rule[metal]))
    return math.ceil(side / kit.rules["grid"] - 1e-6) * kit.rules["grid"]


def via(dw, cut: str, cx: float, cy: float) -> None:
    """One cut with its two pads, centred at (cx, cy)."""
    lo, up = CUTS[cut][0], CUTS[cut][1]
    dw.square(cut, cx, cy, cut_size(dw.kit, cut))
    dw.square(lo, cx, cy, pad_side(dw.kit, cut, "lower"))
    dw.square(up, cx, cy, pad_side(dw.kit, cut, "upper"))


def via_stack(dw, lower: str, upper: str, cx: float, cy: float) -> None:
    """Cuts from metal `lower` up to metal `upper` stacked at one point (li..met4)."""
    i, j = STACK.index(lower), STACK.index(upper)
    for metal in STACK[i:j]:
        via(dw, CUT_ABOVE[metal], cx, cy)


def cut_array(kit, length: float, cut: str, margin: float = 0.0) -> list[float]:
    """Centres of as many cuts of `cut` as fit in `length` less `margin` each end, centred."""
    size = kit.rules[CUTS[cut][2]] if cut in CUTS else kit.rules["licon.1"]
    space = kit.rules[CUTS[cut][3]] if cut in CUTS else kit.rules["licon.2"]
    avail = length - 2 * margin
    n = int((avail + space) // (size + space) + 1e-9)
    if n < 1:
        return []
    span = n * size + (n - 1) * space
    g = kit.rules["grid"]
    start = round((margin + (avail - span) / 2 + size / 2) / g) * g
    return [round(start + k * (size + space), 6) for k in range(n)]
