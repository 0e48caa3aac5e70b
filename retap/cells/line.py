"""The tapped delay line built from any delay-cell module (interface in ``retap.cells``).

``n_taps`` active stages with ``n_dummy`` dummy stages at each end; an interpolator segment
joins every pair of neighbouring stage outputs (dummies included), so every active stage sees
the load the middle ones see; the bias cell once.

Nodes: ``t{k}`` (k = 0 .. n_taps-1) is tap k, the input of active stage k; ``out`` is the
output of the last active stage (tap n_taps, what the phase detector compares with the
reference one period later); ``sub{4k+j}`` is the buffered (inverted) sub-tap j of the segment
t{k} -> t{k+1}, so sub{4k} is tap k buffered. Leading dummies drive ``dl*``, trailing ``dr*``.
"""
from __future__ import annotations

from types import ModuleType

from retap.cells import interp
from retap.cells.base import Cell, Instance
from retap.kits import Kit

N_TAPS = 32
SIGNAL_PINS = ("inp", "outp", "vctrl", "vdd", "vss")


def node_names(n_taps: int, n_dummy: int) -> list[str]:
    """Signal nodes in order along the line: line input, then each stage's output."""
    lead = [f"dl{i}" for i in range(n_dummy - 1, 0, -1)]
    return ["inp", *lead, *[f"t{k}" for k in range(n_taps)], "out", *[f"dr{i}" for i in range(1, n_dummy + 1)]]


def line(kit: Kit, cell: ModuleType, *, sizes: dict | None = None, interp_sizes: dict | None = None,
         n_taps: int = N_TAPS, n_dummy: int = 2, name: str | None = None) -> Cell:
    if getattr(cell, "DIFFERENTIAL", False):
        # a differential cell builds its own line (converters at every tap) with this
        # function's pins and node names, so benches read it the same way
        return cell.line(kit, sizes=sizes, interp_sizes=interp_sizes, n_taps=n_taps, n_dummy=n_dummy, name=name)
    if n_dummy < 1:
        raise ValueError("a line needs at least one dummy at each end")
    st = cell.stage(kit, **(sizes or {}))
    bias = cell.bias(kit, **(sizes or {})) if hasattr(cell, "bias") else None
    seg = interp.segment(kit, **(interp_sizes or {}))
    conn = {p: p for p in st.pins if p not in ("inp", "outp")}
    nodes = node_names(n_taps, n_dummy)
    first_tap = nodes.index("t0")
    insts = [Instance("BIAS", bias, tuple(bias.pins))] if bias is not None else []
    for i in range(1, len(nodes)):
        k = i - first_tap - 1  # active stage k drives tap k+1
        label = f"S{k}" if 0 <= k < n_taps else f"D{i}"
        nets = {**conn, "inp": nodes[i - 1], "outp": nodes[i]}
        insts.append(Instance(label, st, tuple(nets[p] for p in st.pins)))
    drv = interp.driver(kit, **(interp_sizes or {}))
    gn = "vbn" if "vbn" in st.pins else "vctrl"  # the NMOS starvers' gate net (retap.cells.starved)
    if drv is not None and not {gn, "vbp"} <= set(st.pins):
        drv = None  # the tap driver is starved by the line's own bias; cells without one drive the string
    ends = {n: n for n in nodes}
    if drv is not None:
        for i in range(1, len(nodes)):
            ends[nodes[i]] = f"{nodes[i]}_d"
            insts.append(Instance(f"DRV{i}", drv, (nodes[i], ends[nodes[i]], gn, "vbp", "vdd", "vss")))
    # A segment between each pair of stage outputs (the ideal line input gets none).
    for i in range(1, len(nodes) - 1):
        k = i - first_tap
        subs = [f"sub{interp.SUBTAPS * k + j}" if 0 <= k < n_taps else f"xs{i}_{j}" for j in range(interp.SUBTAPS)]
        insts.append(Instance(f"I{k}" if 0 <= k < n_taps else f"ID{i}", seg,
                              (ends[nodes[i]], ends[nodes[i + 1]], *subs, "vdd", "vss")))
    pins = ("inp", "out", "vctrl", "vdd", "vss", *[f"sub{i}" for i in range(interp.SUBTAPS * n_taps)])
    return Cell(name or f"{st.name}_line{n_taps}", pins, (), tuple(insts),
                params={"n_taps": n_taps, "n_dummy": n_dummy, "stage": st.params, "interp": seg.params,
                        "sub_inverted": drv is None})
