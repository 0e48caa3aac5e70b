"""Reduction of an extracted RC network before it is simulated (TICER-style node elimination).

Why: Magic's `extresist all` on the SKY130 core gives ~65,000 resistors between ~44,000 nodes,
most of them points along li/poly/metal strips with a tenth of a femtofarad; ngspice then runs
the core more than ten times slower than its schematic, and a closed-loop bench of the
extracted core does not fit a test. Nodes whose own time constant (their capacitance over the
conductance that ties them to their neighbours) is far below the circuit's edges follow their
neighbours instantly: eliminating them changes the circuit's response only at that time scale.

The method is Sheehan's TICER (Time-Constant Equilibration Reduction, ICCAD 1999) for "quick"
nodes: Gaussian elimination of node n from the conductance matrix (star-mesh: neighbours i, j
get g_i*g_j/G_n, G_n the sum of n's conductances) and n's capacitors to any node k shared out
to its neighbours in proportion g_i/G_n. This is exact at DC (every resistance between the
remaining nodes is kept) and keeps every capacitor's total; the error is of the order of the
eliminated time constants (tau_max, 1 ps by default, against the 30-400 ps edges of the core).

Never eliminated: the subcircuit's pins, every device terminal, and nets named in `keep`
(a bench's probes). A node whose star would join more than `max_degree` neighbours stays
(its mesh would add more resistors than it removes).

Supply nets are reduced like any other net and never joined into one node: their points along
the rails and rings are eliminated where quick, and the DC resistance between each device's
supply terminal and the supply pins is kept. Why: the supply wiring's resistance (its IR drop)
is part of the result. An earlier version joined vdd and vss into one node each (on the core
they hold 35,000 of the 65,000 resistors), and that hid it: an li-only ring gave about 800 ohm
from the vss pin to each starver source, and the folded 32-tap starved line had 0.13 to 2.6 kohm
(median 1.4) between its one vss pin and its 145 starver source terminals, each in series with
the device that sets a stage's current. The price: the reduced core keeps about 44,000
resistors between 12,600 nodes (9,300 and 4,400 with the supplies joined).
"""
from __future__ import annotations

import heapq
from collections import defaultdict

from retap.signoff.magic import card_nodes, joined_lines, netlist_c, spice_value

TAU_MAX_S = 1e-12
MAX_DEGREE = 8
C_MIN_F = 1e-20  # capacitors below this after the redistribution are dropped (0.00001 fF)


def _logical_lines(text: str) -> list[str]:
    return joined_lines(text.splitlines())


def reduce_rc(text: str, *, keep=(), tau_max_s: float = TAU_MAX_S,
              max_degree: int = MAX_DEGREE, prune_rel: float = 0.0) -> tuple[str, dict]:
    """The netlist with its quick RC nodes eliminated, and counts before and after.

    `text` is one flat subcircuit as Magic writes it (R and C cards with two nodes and a value,
    X cards for devices). Every node keeps its name; no two nets are joined (supply nets
    included: see the module's docstring).

    prune_rel > 0: the stars' meshes leave many weak resistors in parallel with strong paths
    (on the 32-tap line 26,000 of its 28,000 resistors lay on the supplies, most of 0.1-100
    kohm beside paths of a few ohm). A resistor whose conductance is below prune_rel of both
    its nodes' total conductance is dropped, and the elimination runs again on what is left
    (nodes that were of too high a degree become quick); each node keeps its strongest
    resistor. The DC resistance between the remaining nodes moves by about prune_rel; stats
    give the largest share dropped at any node."""

    lines = _logical_lines(text)
    g: dict = defaultdict(dict)  # node -> {node: conductance S}
    c: dict = defaultdict(dict)  # node -> {node: capacitance F} (symmetric)
    fixed = set(keep)
    other: list[str] = []
    n_r = n_c = 0
    for ln in lines:
        f = ln.split()
        if not f or ln.startswith("*"):
            other.append(ln)
            continue
        head = f[0][0].upper()
        if f[0].lower() == ".subckt":
            fixed.update(f[2:])
            other.append(ln)
        elif head == "R" and len(f) >= 4 and "=" not in f[3]:
            a, b, v = f[1], f[2], spice_value(f[3])
            n_r += 1
            if a == b:
                continue
            if v <= 0:
                raise ValueError(f"non-positive resistor {ln!r}")
            g[a][b] = g[a].get(b, 0.0) + 1.0 / v
            g[b][a] = g[b].get(a, 0.0) + 1.0 / v
        elif head == "C" and len(f) >= 4 and "=" not in f[3]:
            a, b, v = f[1], f[2], spice_value(f[3])
            n_c += 1
            if a == b or v == 0:
                continue
            c[a][b] = c[a].get(b, 0.0) + v
            c[b][a] = c[b].get(a, 0.0) + v
        else:
            if head == "X":
                fixed.update(card_nodes(f))
            other.append(ln)
    nodes_before = len(set(g) | set(c))

    def quick(n) -> bool:
        nb = g.get(n)
        if not nb or n in fixed or len(nb) > max_degree:
            return False
        return sum(c[n].values()) <= tau_max_s * sum(nb.values()) if n in c else True

    eliminated = 0
    pruned, worst_share = 0, 0.0
    for rnd in range(3 if prune_rel > 0 else 1):
        if rnd:
            tot = {n: sum(nb.values()) for n, nb in g.items()}
            drop = [(a, b) for a, nb in g.items() for b, gv in nb.items()
                    if a < b and gv < prune_rel * min(tot[a], tot[b])]
            if not drop:
                break
            lost: dict = defaultdict(float)
            for a, b in drop:
                gv = g[a].pop(b)
                del g[b][a]
                lost[a] += gv
                lost[b] += gv
            pruned += len(drop)
            worst_share = max(worst_share, max(v / tot[n] for n, v in lost.items()))
        eliminated += _eliminate(g, c, quick)
    body_r, body_c = [], []
    seen = set()
    for a in g:
        for b, gv in g[a].items():
            if (b, a) in seen:
                continue
            seen.add((a, b))
            body_r.append(f"R{len(body_r)} {a} {b} {1.0 / gv:.9g}")
    seen = set()
    for a in c:
        for b, cv in c[a].items():
            if (b, a) in seen or cv < C_MIN_F:
                continue
            seen.add((a, b))
            body_c.append(f"C{len(body_c)} {a} {b} {cv:.9g}")
    ends = next((k for k in range(len(other) - 1, -1, -1) if other[k].strip().lower().startswith(".ends")), len(other))
    out = other[:ends] + body_r + body_c + other[ends:]
    stats = {"r_before": n_r, "c_before": n_c, "nodes_before": nodes_before, "eliminated": eliminated,
             "r_after": len(body_r), "c_after": len(body_c), "nodes_after": len(set(g) | set(c)),
             "tau_max_s": tau_max_s, "max_degree": max_degree, "prune_rel": prune_rel, "pruned": pruned,
             "pruned_worst_share": worst_share}
    return "\n".join(out) + "\n", stats


def total_c_per_net(text: str) -> dict:
    """Every capacitor's value summed per net (extresist's node suffixes .nK/.tK folded into
    the net), a coupling capacitor on both its nets: the invariant the reduction keeps."""
    return netlist_c(text)[0]


def _eliminate(g: dict, c: dict, quick) -> int:
    """Star-mesh elimination of every quick node, lowest degree first; the count eliminated."""
    heap = [(len(g[n]), n) for n in g if quick(n)]
    heapq.heapify(heap)
    eliminated = 0
    while heap:
        deg, n = heapq.heappop(heap)
        if n not in g or len(g[n]) != deg:
            if n in g and quick(n):
                heapq.heappush(heap, (len(g[n]), n))
            continue
        if not quick(n):
            continue
        nb = g.pop(n)
        G = sum(nb.values())
        for i in nb:
            del g[i][n]
        items = list(nb.items())
        for k, (i, gi) in enumerate(items):
            for j, gj in items[k + 1:]:
                add = gi * gj / G
                g[i][j] = g[i].get(j, 0.0) + add
                g[j][i] = g[j].get(i, 0.0) + add
        for other_node, cv in c.pop(n, {}).items():
            del c[other_node][n]
            for i, gi in items:
                if i == other_node:
                    continue
                share = cv * gi / G
                c[i][other_node] = c[i].get(other_node, 0.0) + share
                c[other_node][i] = c[other_node].get(i, 0.0) + share
        eliminated += 1
        for i, _ in items:
            if quick(i):
                heapq.heappush(heap, (len(g[i]), i))
    return eliminated
