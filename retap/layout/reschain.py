"""Resistor chains in a row: which resistors form one series string, and where each head's
met1 riser climbs to its net's channel track without touching another net's column."""
from __future__ import annotations

from retap.errors import InputError
from retap.layout.polyres import res_rules


def series_chains(rs: list) -> list[list]:
    """Resistors split into runs where each one's b is the next one's a (a segment's string)."""
    out = []
    for d in rs:
        if out and out[-1][-1].nets[1] == d.nets[0] and out[-1][-1].w == d.w:
            out[-1].append(d)
        elif out and out[-1][0].nets[0] == d.nets[1] and out[-1][0].w == d.w:
            out[-1].insert(0, d)  # a mirrored cluster lists its string backwards
        else:
            out.append([d])
    return out


def head_columns(kit, chains: list, columns: list, colw: float) -> list:
    """A riser x for every chain head: on a same-net device column if one stands over the head,
    else the free x nearest the head's centre, clear of every other net's column."""
    R = kit.rules
    h = res_rules(kit)["head"]
    g = R["grid"]
    clear = colw + R["m1.2"]
    out = []
    # other nets' columns end at their tracks, which lie above the chains' nets' tracks
    low = {n for _, chain in chains for n in [chain[0].nets[0]] + [d.nets[1] for d in chain]}
    columns = [c for c in columns if c[0] in low]
    for xc, chain in chains:
        nets = [chain[0].nets[0]] + [d.nets[1] for d in chain]
        x = xc
        for i, net in enumerate(nets):
            lo, hi = x + colw / 2, x + h - colw / 2
            same = [cx for n, cx, _ in columns if n == net and lo - 1e-9 <= cx <= hi + 1e-9]
            if same:
                out.append((net, same[0]))
            else:
                others = [cx for n, cx, _ in columns if n != net and lo - clear < cx < hi + clear]
                others += [cx for _, cx in out if lo - clear < cx < hi + clear]
                cands = [lo + k * g for k in range(int((hi - lo) / g + 1e-6) + 1)]
                free = [c for c in cands if all(abs(c - o) >= clear - 1e-9 for o in others)]
                if not free:
                    raise InputError("layout", f"no room for a riser on {net}'s resistor head at x={x:.2f}",
                                     "longer resistor heads or wider device spacing")
                mid = x + h / 2
                out.append((net, round(min(free, key=lambda c: abs(c - mid)), 6)))
            if i < len(chain):
                x += h + chain[i].l
    return out
