"""Row-packing functions shared by the core's two layouts (retap.layout.core, the folded snake,
and retap.layout.core_tile, the tile line with its logic rows): a cluster's estimated row
length, the clusters of an instance, and the packing of clusters into rows."""
from __future__ import annotations

from retap.cells.base import Cell
from retap.layout.drawing import Drawing
from retap.layout.fingers import draw_fingers
from retap.layout.rowplace import fold_fingers

MAX_FINGER_W = 1.5
LOOKAHEAD = 8  # groups a row may skip to take a later one that fits


def est_width(kit, group) -> float:
    """Rough row length of a cluster: its transistors side by side (resistors lie under)."""
    w = 0.0
    for d in group:
        if d.role in ("nmos", "pmos"):
            d = fold_fingers(kit, d, MAX_FINGER_W)
            b = draw_fingers(Drawing(kit, "probe"), d.role, d.w, d.l, d.nf).bbox
            w += (b[2] - b[0]) * d.m + 0.3
    return w + 1.0


def named_groups(flat: Cell, prefix: str, child: Cell) -> dict:
    """{group name: devices} of instance `prefix`: its flat devices, one cluster per child
    instance (gate), in child order."""
    names = sorted((f"{prefix}_{i.name}" for i in child.instances), key=len, reverse=True)
    out: dict = {}
    for d in flat.devices:
        if not d.name.startswith(prefix + "_"):
            continue
        key = next((n for n in names if d.name.startswith(n + "_")), prefix)
        out.setdefault(key, []).append(d)
    return out


def pack_rows(groups: list, widths: list, cap: float, lookahead: int = LOOKAHEAD) -> list[list]:
    """Groups into rows of at most `cap` in order; a group that does not fit leaves room for
    the next few that do (at most `lookahead` skipped), so the rows end with little slack and
    the last one is not a nearly empty row of its own."""
    left = list(range(len(groups)))
    rows = []
    while left:
        row, acc, skipped, rest = [], 0.0, 0, []
        for i in left:
            if (not row or acc + widths[i] <= cap) and skipped <= lookahead:
                row.append(i)
                acc += widths[i]
            else:
                skipped += 1
                rest.append(i)
        rows.append([groups[i] for i in row])
        left = rest
    return rows
