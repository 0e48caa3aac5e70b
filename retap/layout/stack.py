"""Logic gates drawn as stacked cells: the pmos of a gate over the row's n-tap rail, its nmos
above them on the same x slots, one vertical poly per input through both, so a gate takes a
few poly pitches of row instead of one transistor width per device (the row placer's plain
style, rowplace.place_row, draws every transistor beside the next with three columns each).

A group of transistors (one gate, or a flip-flop's complementary pairs) becomes *units*: a
pmos chain and an nmos chain on common slots, contacts on even slots and poly on odd ones,
SLOT apart (two met1 columns side by side). Neighbouring fingers share a diffusion where their
nets meet (a NAND's series node has no contact at all). An input's poly runs through both
tiers and is contacted once between them; where the two tiers' gates differ (a transmission
gate), the nmos gate is contacted above the pmos one and the pmos poly jogs to a slot beside
the unit. Every pin leaves as a met1 column straight down over the pmos tier and the rail to
the row's channel (rowplace routes the rest); pmos sources reach the rail in li, and nmos
sources climb to the ring above the row as the plain style's body columns do.

Kit-free: every number is a kit rule by its rule-manual name (kit.rules). All rows of a row
share one tier geometry (Tiers) so the slots line up from gate to gate.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from retap.cells.base import Device
from retap.errors import InputError
from retap.layout.fingers import column_width
from retap.layout.taps import draw_tap
from retap.layout.vias import cut_array

MAX_STACK_W = 1.68  # widest finger a tier holds (um): wider devices fold into fingers


def slot_pitch(kit) -> float:
    """Two met1 columns (with their via1 pads) side by side, on the grid."""
    R = kit.rules
    p = column_width(kit) + R["m1.2"] + 2 * R["grid"]
    return math.ceil(p / R["grid"] - 1e-6) * R["grid"]


def _end(kit) -> float:
    """Diffusion beyond the centre of its last contact."""
    R = kit.rules
    return R["licon.1"] / 2 + R["licon.5c"]


@dataclass(frozen=True)
class Finger:
    dev: Device
    s: str  # net on the left
    d: str  # net on the right
    w: float

    @property
    def g(self) -> str:
        return self.dev.nets[1]


@dataclass
class Unit:
    """One stacked unit: slot k of each tier is ('c', net, width) on even k, a Finger on odd
    k, or None; `split` is the gate slot whose two tiers' gates differ (its pmos contact sits
    at slot `extra`)."""
    p: list
    n: list
    split: int | None = None

    @property
    def chain_len(self) -> int:
        return max(len(self.p), len(self.n))

    @property
    def slots(self) -> int:
        return self.chain_len + (1 if self.split is not None else 0)


@dataclass
class Tiers:
    """The row's common vertical geometry (y = 0 at the n-tap rail's lower edge)."""
    tap: float  # rail height
    p0: float  # lower edge of the pmos tier's tallest finger
    p1: float  # pmos diffusions' upper edge (all top-aligned)
    yl: float  # lower gate-contact row
    yu: float  # upper gate-contact row (transmission gates' nmos gates)
    n0: float  # nmos diffusions' lower edge (all bottom-aligned)
    n1: float  # upper edge of the tallest nmos finger
    well_top: float


def stackable(group: list, lmin: float) -> bool:
    """Minimum-length transistors only (a long gate does not fit a slot)."""
    return bool(group) and all(d.role in ("pmos", "nmos") and d.l <= lmin + 1e-9 for d in group)


def _fingers(kit, d: Device, wmax: float) -> list:
    """The device as fingers of at most wmax, alternating so neighbours share a diffusion."""
    g = kit.rules["grid"]
    nf, w = d.nf * d.m, d.w
    if w > wmax + 1e-9:
        k = math.ceil(w / wmax - 1e-9)
        while abs(round(w / k / g) * g - w / k) > 1e-9:
            k += 1
        nf, w = nf * k, round(w / k, 6)
    dr, s = d.nets[0], d.nets[2]
    return [Finger(d, s, dr, w) if i % 2 == 0 else Finger(d, dr, s, w) for i in range(nf)]


def _flip(fs: list) -> list:
    return [Finger(f.dev, f.d, f.s, f.w) for f in reversed(fs)]


def _chain(order: list, inner: frozenset = frozenset()) -> list:
    """Slots of a tier from fingers in order: contact, gate, contact, ..., a diffusion break
    (an empty gate slot) where two neighbours do not share a net or a width. A shared node on
    an `inner` net (a series node that no other terminal uses) is ('n', net, w): diffusion
    without a contact."""
    out: list = []
    for f in order:
        if not out:
            out.append(("c", f.s, f.w))
        elif out[-1][1] != f.s or out[-1][2] != f.w:
            out += [None, ("c", f.s, f.w)]
        elif f.s in inner:
            out[-1] = ("n", f.s, f.w)
        out += [f, ("c", f.d, f.w)]
    return out


def _orders(devs: list, kit, wmax: float):
    """Every order and orientation of a tier's devices (fingers of one device stay together)."""
    if not devs:
        yield []
        return
    fs = {d.name: _fingers(kit, d, wmax) for d in devs}
    for perm in itertools.permutations(devs):
        for flips in itertools.product((False, True), repeat=len(perm)):
            seq = []
            for d, fl in zip(perm, flips):
                seq += _flip(fs[d.name]) if fl else fs[d.name]
            yield seq


def _check(u: Unit) -> tuple | None:
    """(cost, unit) if the two chains can share slots, else None."""
    L = u.chain_len
    p = u.p + [None] * (L - len(u.p))
    n = u.n + [None] * (L - len(u.n))
    split, rail = None, False
    for k in range(L):
        a, b = p[k], n[k]
        if k % 2:
            if a is not None and b is not None and a.g != b.g:
                if split is not None:
                    return None
                split = k
            continue
        pn = a[1] if a and a[0] == "c" else None
        nn = b[1] if b and b[0] == "c" else None
        pc = pn is not None and pn != "vdd"
        nc = nn is not None and nn != "vss"
        if pc and nc and pn != nn:
            return None  # two nets would need a column at one x
        if pn == "vdd" and not nc:
            rail = True
    if split is not None:
        # the pmos poly jogs along the lower contact row to the slot past the chain: no other
        # lower-row contact may stand on its way
        for k in range(split + 2, L, 2):
            if p[k] is not None or n[k] is not None:
                return None
    u = Unit(p, n, split)
    breaks = sum(1 for k in range(1, L, 2) if p[k] is None and n[k] is None)
    return (u.slots, breaks, not rail, u)


def plan_units(kit, group: list, outside=frozenset(), wmax: float = MAX_STACK_W) -> list:
    """The group as stacked units: whole if its chains fit one unit, else one unit per
    complementary pair (devices MP<tag>/MN<tag>), else None. outside: the nets something
    beyond the group uses (they keep their contacts)."""
    def best(devs):
        pm = [d for d in devs if d.role == "pmos"]
        nm = [d for d in devs if d.role == "nmos"]
        if len(pm) > 4 or len(nm) > 4:
            return None
        # series nodes: nets only these devices' diffusions touch, at two terminals
        count: dict = {}
        for d in devs:
            for t in (d.nets[0], d.nets[2]):
                count[t] = count.get(t, 0) + 1
        elsewhere = set(outside) | {n for d in group if d not in devs for n in d.nets}
        inner = frozenset(n for n, c in count.items() if c == 2 and n not in elsewhere
                          and all(n != d.nets[1] for d in devs))
        found = None
        for po in _orders(pm, kit, wmax):
            for no in _orders(nm, kit, wmax):
                r = _check(Unit(_chain(po, inner), _chain(no, inner)))
                if r and (found is None or r[:3] < found[:3]):
                    found = r
        return found[3] if found else None

    whole = best(group) if len(group) <= 4 else None
    if whole is not None:
        return [whole]
    tags: dict = {}
    for d in group:
        last = d.name.rsplit("_", 1)[-1]
        tag = last[2:] if last[:2] in ("MP", "MN") else last
        tags.setdefault(tag, []).append(d)
    out = []
    for devs in tags.values():
        u = best(devs)
        if u is None:
            return None
        out.append(u)
    return out


def tiers(kit, p_h: float, n_h: float, two_rows: bool) -> Tiers:
    R = kit.rules
    lic = R["licon.1"]
    tap = lic + 2 * R["licon.7"]
    p0 = tap + R["difftap.3"]
    p1 = p0 + p_h
    # a poly contact keeps licon.14 from the pmos diffusion and licon.9 from its psdm
    yl = p1 + max(R["licon.14"], R["psd.5a"] + R["licon.9"]) + lic / 2
    row = max(lic + 2 * R["licon.8a"] + R["poly.2"], lic + 2 * (R["li.5"] + R["grid"]) + R["li.3"],
              R["ct.1"] + 2 * R["m1.5"] + R["m1.2"])
    yu = yl + row if two_rows else yl
    well_top = p1 + R["difftap.8"]
    n0 = max(yu + lic / 2 + R["licon.14"], well_top + R["difftap.9"])
    g = R["grid"]
    snap = lambda v: round(math.ceil(v / g - 1e-6) * g, 6)  # noqa: E731
    return Tiers(tap, snap(p0), snap(p1), snap(yl), snap(yu), snap(n0), snap(n0 + n_h), snap(well_top))


def advance(kit, prev: Unit) -> float:
    """x from one unit's slot 0 to the next one's: diffusions difftap.3 apart, columns a slot."""
    P = slot_pitch(kit)
    return max(prev.slots * P, (prev.chain_len - 1) * P + 2 * _end(kit) + kit.rules["difftap.3"])


def group_width(kit, units: list) -> float:
    return sum(advance(kit, u) for u in units) if units else 0.0


@dataclass
class Drawn:
    columns: list = field(default_factory=list)  # (net, x, y_top) going down (vss: up)
    # (net, x) -> highest centre of a via1 its column may climb to over the gate: the next
    # met1 above it at that x (an nmos source's pad) less m1.2 and the via's pad
    ceil: dict = field(default_factory=dict)
    box: tuple = (0.0, 0.0, 0.0, 0.0)
    well: tuple = (0.0, 0.0, 0.0, 0.0)
    diff_right: float = 0.0


def draw_group(dw, units: list, x0: float, T: Tiers) -> Drawn:
    """Draw the units left to right from x0 (slot 0 of the first unit at x0 + the diffusion's
    end), with the group's rail, well and implants spanning it so neighbours abut."""
    kit, R = dw.kit, dw.kit.rules
    P, e = slot_pitch(kit), _end(kit)
    lic = R["licon.1"]
    half_gap = R["difftap.3"] / 2
    out = Drawn()
    x = x0 + half_gap + e  # slot 0 of the first unit
    x_left = x0
    used_x: set = set()
    for u in units:
        _draw_unit(dw, u, x, T, out, used_x)
        x += advance(kit, u)
    x_right = x - e - half_gap  # the next group's x0
    out.diff_right = x_right - half_gap
    # the rail: n-tap diffusion with its contacts, li along the whole group
    t = T.tap
    draw_tap(dw, "n", x_left, 0.0, x_right, t, li=False, end_margin=R["licon.2"] / 2 + R["licon.7"])
    h = lic / 2 + R["licon.5a"]
    dw.rect("li", x_left, t / 2 - h, x_right, t / 2 + h)
    if not any(c[0] == "vdd" for c in out.columns):
        # no pmos source to carry the rail's column: one from the rail itself, on a free slot
        xs = [x0 + half_gap + e + k * P for k in range(int((x_right - x0) / P) + 1)]
        free = [xv for xv in xs if all(abs(xv - u) > P / 2 for u in used_x) and xv + P / 2 <= x_right]
        if not free:
            raise InputError("stack", "no free slot for the rail's vdd column", "a wider group")
        xv = dw.snap(free[0])
        _mcon_pad(dw, xv, t / 2)
        out.columns.append(("vdd", xv, t / 2 + R["ct.1"] / 2 + R["m1.5"]))
        out.ceil[("vdd", xv)] = t / 2  # whatever stands above this slot is not its own
    # implants and well over the whole group
    imp = R["nsd.5a"]
    dw.rect("nsdm", x_left, -imp, x_right, t + imp)
    dw.rect("psdm", x_left, t + imp, x_right, T.p1 + imp)
    dw.rect("nsdm", x_left, T.n0 - imp, x_right, T.n1 + imp)
    wl = R["difftap.10"]
    # the well encloses the rail's tap by difftap.10 at the group's ends too (neighbours'
    # wells overlap: one well)
    dw.rect("nwell", x_left - wl, -wl, x_right + wl, T.well_top)
    out.well = (x_left - wl, -wl, x_right + wl, T.well_top)
    out.box = (x_left - wl, -wl, x_right + wl, T.n1 + max(R["poly.8"], imp))
    return out


def _mcon_pad(dw, x: float, y: float) -> float:
    """mcon with its met1 pad at (x, y) on li; returns the pad's top."""
    R = dw.kit.rules
    c = R["ct.1"]
    dw.square("mcon", x, y, c)
    dw.rect("met1", x - c / 2 - R["m1.4"], y - c / 2 - R["m1.5"], x + c / 2 + R["m1.4"], y + c / 2 + R["m1.5"])
    return y + c / 2 + R["m1.5"]


def _gate_contact(dw, x: float, y: float) -> float:
    """licon on a poly pad at (x, y), npc, li pad, mcon and met1 pad; returns the pad's top."""
    R = dw.kit.rules
    lic = R["licon.1"]
    dw.rect("poly", x - lic / 2 - R["licon.8"], y - lic / 2 - R["licon.8a"],
            x + lic / 2 + R["licon.8"], y + lic / 2 + R["licon.8a"])
    dw.square("licon", x, y, lic)
    npc = R["npc.5"]
    dw.square("npc", x, y, lic + 2 * npc)
    le = R["li.5"] + R["grid"]
    dw.rect("li", x - lic / 2, y - lic / 2 - le, x + lic / 2, y + lic / 2 + le)
    return _mcon_pad(dw, x, y)


def _draw_unit(dw, u: Unit, x0: float, T: Tiers, out: Drawn, used_x: set) -> None:
    kit, R = dw.kit, dw.kit.rules
    P, e = slot_pitch(kit), _end(kit)
    lic = R["licon.1"]
    le = R["li.5"] + R["grid"]
    L = u.chain_len
    xs = [dw.snap(x0 + k * P) for k in range(u.slots)]
    for tier, chain in (("pmos", u.p), ("nmos", u.n)):
        top_aligned = tier == "pmos"
        # diffusion runs: from a contact to the next break
        k = 0
        while k < len(chain):
            if chain[k] is None or chain[k][0] != "c":
                k += 1
                continue
            j = k
            while j + 2 < len(chain) and isinstance(chain[j + 1], Finger):
                j += 2
            w = chain[k][2]
            y0, y1 = (T.p1 - w, T.p1) if top_aligned else (T.n0, T.n0 + w)
            dw.rect("diff", xs[k] - e, y0, xs[j] + e, y1)
            k = j + 1
    # gates
    for k in range(1, L, 2):
        a, b = u.p[k] if k < len(u.p) else None, u.n[k] if k < len(u.n) else None
        x = xs[k]
        l = (a or b).dev.l if (a or b) else 0
        if a is None and b is None:
            continue
        ybot = T.p1 - a.w - R["poly.8"] if a else T.yl
        ytop = T.n0 + b.w + R["poly.8"] if b else T.yl
        if k == u.split:
            # pmos poly up to the lower row and along it to the extra slot; nmos from the upper row
            xe = xs[-1]
            dw.rect("poly", x - l / 2, ybot, x + l / 2, T.yl + l / 2)
            dw.rect("poly", x - l / 2, T.yl - l / 2, xe, T.yl + l / 2)
            top = _gate_contact(dw, xe, T.yl)
            out.columns.append((a.g, xe, top))
            used_x.add(xe)
            dw.rect("poly", x - l / 2, T.yu, x + l / 2, ytop)
            top = _gate_contact(dw, x, T.yu)
            out.columns.append((b.g, x, top))
            used_x.add(x)
            continue
        dw.rect("poly", x - l / 2, min(ybot, T.yl), x + l / 2, max(ytop, T.yl))
        top = _gate_contact(dw, x, T.yl)
        out.columns.append(((a or b).g, x, top))
        used_x.add(x)
    # contacts
    for k in range(0, L, 2):
        a = u.p[k] if k < len(u.p) else None
        b = u.n[k] if k < len(u.n) else None
        x = xs[k]
        pads = {}
        for tier, c in (("pmos", a), ("nmos", b)):
            if c is None or c[0] != "c":
                continue
            w = c[2]
            y0, y1 = (T.p1 - w, T.p1) if tier == "pmos" else (T.n0, T.n0 + w)
            ys = cut_array(kit, w, "licon", R["licon.5c"])
            for y in ys:
                dw.square("licon", x, y0 + y, lic)
            ly0, ly1 = y0 + ys[0] - lic / 2 - le, y0 + ys[-1] + lic / 2 + le
            if tier == "pmos" and c[1] == "vdd":
                ly0 = T.tap / 2  # down to the rail
            dw.rect("li", x - lic / 2, ly0, x + lic / 2, ly1)
            pads[tier] = (c[1], (y0 + y1) / 2)
        pn = pads.get("pmos", (None, 0))[0]
        nn = pads.get("nmos", (None, 0))[0]
        # a column from the pmos pad may climb up to the nmos source pad over it
        vh = R["via.1a"] / 2 + R["via.5a"]
        below_n = (pads["nmos"][1] - R["ct.1"] / 2 - R["m1.5"] - R["m1.2"] - vh) if nn == "vss" else math.inf
        if nn is not None and nn != "vss":
            if pn == nn:
                # the two drains joined in li through the gap (the gate contacts' li pads
                # stand a slot away), so the column may end at any level
                dw.rect("li", x - lic / 2, pads["pmos"][1], x + lic / 2, pads["nmos"][1])
            top = _mcon_pad(dw, x, pads["nmos"][1])
            out.columns.append((nn, x, top))
            used_x.add(x)
        elif pn is not None and pn != "vdd":
            top = _mcon_pad(dw, x, pads["pmos"][1])
            out.columns.append((pn, x, top))
            out.ceil[(pn, x)] = below_n
            used_x.add(x)
        elif pn == "vdd":
            # a column of the rail's own net where nothing else goes down
            top = _mcon_pad(dw, x, pads["pmos"][1])
            out.columns.append(("vdd", x, top))
            out.ceil[("vdd", x)] = below_n
            used_x.add(x)
        if nn == "vss":
            top = _mcon_pad(dw, x, pads["nmos"][1])
            out.columns.append(("vss", x, top))
