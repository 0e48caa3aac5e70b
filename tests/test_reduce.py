"""The RC reduction that makes the extracted core simulable (retap.signoff.reduce): exact at DC
between every node it keeps, every capacitor's total kept, slow nodes and device terminals
left alone, supply nets never joined (their resistance kept); and the extracted core spliced
into a bench deck by its pin names."""
import re

import numpy as np
import pytest

from retap.benches import core_bench as cb
from retap.errors import SimulationError
from retap.signoff.reduce import reduce_rc, total_c_per_net


def _net(text):
    g, c = {}, 0.0
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0] == "R":
            g.setdefault((f[1], f[2]), 0.0)
            g[(f[1], f[2])] += 1 / float(f[3])
        if f and f[0][0] == "C":
            c += float(f[3].rstrip("f")) * (1e-15 if f[3].endswith("f") else 1)
    return g, c


def _r_eff(text, a, b):
    """Resistance between a and b of the R cards (Laplacian pseudo-inverse)."""
    g, _ = _net(text)
    nodes = sorted({n for e in g for n in e})
    ix = {n: i for i, n in enumerate(nodes)}
    L = np.zeros((len(nodes), len(nodes)))
    for (p, q), v in g.items():
        i, j = ix[p], ix[q]
        L[i, i] += v
        L[j, j] += v
        L[i, j] -= v
        L[j, i] -= v
    x = np.zeros(len(nodes))
    x[ix[a]], x[ix[b]] = 1, -1
    return float(x @ np.linalg.pinv(L) @ x)


def _mesh(seed=3, n=40):
    """A random resistive mesh between two device terminals with small node capacitances."""
    rng = np.random.default_rng(seed)
    lines = [".subckt blk a b vss", "X1 a.t0 g vss vss nfet w=1 l=0.15", "X2 b.t0 g vss vss nfet w=1 l=0.15"]
    nodes = ["a.t0"] + [f"a.n{i}" for i in range(n)] + ["b.t0"]
    k = 0
    for i in range(len(nodes) - 1):  # a chain, so everything is connected
        lines.append(f"R{k} {nodes[i]} {nodes[i + 1]} {rng.uniform(5, 200):.4f}")
        k += 1
    for _ in range(n):  # and cross links
        i, j = rng.choice(len(nodes), 2, replace=False)
        lines.append(f"R{k} {nodes[i]} {nodes[j]} {rng.uniform(5, 500):.4f}")
        k += 1
    for i, nd in enumerate(nodes):
        lines.append(f"C{i} {nd} vss {rng.uniform(0.01, 0.2):.4f}f")
    lines += ["R900 a a.t0 1.5", "R901 b b.t0 1.5", ".ends"]
    return "\n".join(lines) + "\n"


def test_reduction_is_exact_at_dc_and_keeps_every_capacitor():
    text = _mesh()
    red, stats = reduce_rc(text)
    assert stats["eliminated"] > 20 and stats["nodes_after"] < stats["nodes_before"]
    for a, b in (("a", "b"), ("a.t0", "b.t0"), ("a", "b.t0")):
        assert _r_eff(red, a, b) == pytest.approx(_r_eff(text, a, b), rel=1e-9)
    assert _net(red)[1] == pytest.approx(_net(text)[1], rel=1e-9)
    # device cards and the pins are untouched
    for keep in ("X1 a.t0 g vss vss", "X2 b.t0 g vss vss", ".subckt blk a b vss"):
        assert keep in red


def test_slow_nodes_and_named_nets_stay():
    text = _mesh()
    slow = text.replace("C5 a.n4 vss", "C5 a.n4 vss 5p\n*") # a node with picofarads: tau >> 1 ps
    red, _ = reduce_rc(slow)
    assert re.search(r"\ba\.n4\b", red)
    red, _ = reduce_rc(text, keep=("a.n7",))
    assert re.search(r"\ba\.n7\b", red) and not re.search(r"\ba\.n8\b", red)


def test_supply_nets_are_reduced_but_never_joined():
    """A vss rail of quick points between the pin and two device terminals: the points go, the
    rail's resistance from the pin to each terminal (its IR drop) and its capacitance stay."""
    text = "\n".join([".subckt s x vdd vss", "X1 x.t0 vdd.t3 vss.t1 vss.t2 nfet w=1 l=1",
                      "R1 vss.t1 vss.n2 50", "R2 vss.n2 vss 20", "R3 vss.t2 vss.n4 40", "R6 vss.n4 vss 15",
                      "C1 vss.n2 x.t0 1f", "C2 vss.n4 x 0.2f", "R4 x x.t0 10", "R5 vdd vdd.t3 30", ".ends"]) + "\n"
    red, stats = reduce_rc(text)
    assert "X1 x.t0 vdd.t3 vss.t1 vss.t2 nfet" in red
    assert stats["eliminated"] == 2 and not re.search(r"\bvss\.n[24]\b", red)
    assert total_c_per_net(red)["vss"] == pytest.approx(1.2e-15)
    assert total_c_per_net(red)["x"] == pytest.approx(1.2e-15)
    for a, b, ohm in (("vss", "vss.t1", 70), ("vss", "vss.t2", 55), ("vss.t1", "vss.t2", 125),
                      ("vdd", "vdd.t3", 30), ("x", "x.t0", 10)):
        assert _r_eff(red, a, b) == pytest.approx(ohm, rel=1e-9)


def _sch():
    return (".subckt rt_pump a b\nM1 a b 0 0 n\n.ends rt_pump\n"
            ".subckt rt_core ref vctrl vdd vss\nXCP vctrl ref vdd vss rt_pump\n.ends rt_core\n"
            ".subckt rt_other x\n.ends rt_other\n")


def test_extracted_core_is_spliced_in_by_pin_names():
    ext = "* magic\n.subckt rt_core vdd vctrl\n+ ref vss\nX0 vctrl.t1 ref vss vss nfet w=1 l=1\nR0 vctrl vctrl.t1 3\n.ends\n"
    out = cb.with_extracted_core(_sch(), ext, ("ref", "vctrl", "vdd", "vss"))
    assert ".subckt rt_core ref vctrl vdd vss\nX0 vctrl.t1" in out
    assert "XCP" not in out and ".subckt rt_other x" in out and ".subckt rt_pump a b" in out
    assert out.count(".ends rt_core") == 1


def test_extracted_core_with_other_pins_is_refused():
    ext = ".subckt rt_core vdd vctrl ref\nR0 vctrl ref 3\n.ends\n"
    with pytest.raises(SimulationError, match="pins differ"):
        cb.with_extracted_core(_sch(), ext, ("ref", "vctrl", "vdd", "vss"))
